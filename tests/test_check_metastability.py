import copy

import pytest

from bumtbf import kit, store
from bumtbf.check.metastability import (MetastabilityCheckError, item, judge_cell, listed,
                                        window_items)
from bumtbf.liberty import write_library
from bumtbf.model import cell_model, read_model
from conftest import make_results
from test_model import BALANCE, CELL, SETTINGS, edge, result



def write(path, attributes):
    results = make_results()
    families = {"delay": results["delay"], "capacitance": results["capacitance"],
                "constraint": store.merge_constraint(
                    {name: results[name] for name in store.CONSTRAINT_PARTS}),
                "attributes": attributes}
    corner = kit.corner("typ")
    write_library(path, kit.read_header(corner), corner, [(kit.read_cell(CELL, corner), families)])
    return path


@pytest.fixture
def clean(tmp_path):
    found = result()
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    assert misses == []
    return found, attributes, write(tmp_path / "clean.lib", attributes)


# one comparison

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("limit", [0.10, 0.20])
def test_item_just_inside_and_past_its_limit(sign, limit):
    assert item("x", 1 + sign * (limit - 0.001), 1.0, limit)["passed"]
    assert not item("x", 1 + sign * (limit + 0.001), 1.0, limit)["passed"]


@pytest.mark.parametrize("written, measured", [(None, 1.0), (1.0, "1"), (float("nan"), 1.0),
                                               (1.0, 0.0), (-1.0, 1.0)])
def test_garbled_item_fails(written, measured):
    with pytest.raises(MetastabilityCheckError):
        item("x", written, measured, 0.1)


# the written model against the window check

@pytest.mark.parametrize("steeper", ["rise", "fall"])
def test_cell_pair_is_held_to_the_larger_tau_and_the_mean_window(tmp_path, steeper):
    other = "fall" if steeper == "rise" else "rise"
    found = result(**{steeper: edge(66e-12, 8e-12), other: edge(60e-12, 12e-12, 1e-16)})
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    written = read_model(write(tmp_path / "pair.lib", attributes), CELL)
    items = {entry["name"]: entry for entry in window_items(written, found, SETTINGS)}
    assert all(entry["passed"] for entry in items.values())
    assert items["cell tau"]["measured"] == pytest.approx(66e-12)
    assert items["cell window"]["measured"] == pytest.approx(10e-12)


def test_clean_cell_passes(clean):
    found, _, path = clean
    lines, failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
    assert failures == [] and len(lines) == 8


@pytest.mark.parametrize("change", [
    # tau written in ns, and tau and window swapped, in the cell pair
    lambda values: values.update(metastability_tau_ps=values["metastability_tau_ps"] * 1e-3),
    lambda values: values.update(metastability_tau_ps=values["metastability_window_ps"],
                                 metastability_window_ps=values["metastability_tau_ps"]),
    lambda values: values.update(metastability_window_ps=values["metastability_window_ps"] * 2),
    lambda values: values.update(metastability_tau_fall_ps=values["metastability_tau_rise_ps"]
                                 * 1.2),
])
def test_written_model_off_its_measurement_fails(clean, tmp_path, change):
    found, attributes, _ = clean
    changed = dict(attributes)
    change(changed)
    path = write(tmp_path / "changed.lib", changed)
    lines, failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
    assert failures and any("FAILED" in line for line in lines)


# a model that misses

def missing(found):
    missed = copy.deepcopy(found)
    missed["edges"]["fall"]["unseen"] = {"error": 3.1e-12, "error_relative": 0.061,
                                         "passed": False}
    return missed


def test_miss_left_out_and_listed_passes(tmp_path, clean):
    found, _, _ = clean
    path = write(tmp_path / "without.lib", {})
    rows = [(1, f"open:metastability:{CELL}/fall", "unseen points 3.10 ps, 6.10 percent")]
    lines, failures = judge_cell(path, CELL, missing(found), BALANCE, rows, SETTINGS)
    assert failures == [] and "left out" in lines[0]


@pytest.mark.parametrize("rows", [
    [],
    [(1, f"open:metastability:{CELL}/rise", "unseen points 3.10 ps")],
    [(1, f"open:metastability:{CELL}/fall", "unseen points missed")],
])
def test_miss_not_listed_by_name_with_its_figure_fails(tmp_path, clean, rows):
    found, _, _ = clean
    path = write(tmp_path / "without.lib", {})
    lines, failures = judge_cell(path, CELL, missing(found), BALANCE, rows, SETTINGS)
    assert failures and "NOT on signoff/pending" in lines[0]


def test_miss_still_written_fails(clean):
    found, _, path = clean
    rows = [(1, f"open:metastability:{CELL}/fall", "unseen points 3.10 ps")]
    lines, failures = judge_cell(path, CELL, missing(found), BALANCE, rows, SETTINGS)
    assert any("stands in" in failure for failure in failures)


def test_model_without_a_miss_must_be_written(tmp_path, clean):
    found, _, _ = clean
    with pytest.raises(MetastabilityCheckError, match="refused"):
        judge_cell(write(tmp_path / "without.lib", {}), CELL, found, BALANCE, [], SETTINGS)


def test_missing_window_check_fails(clean):
    found, _, path = clean
    del found["edges"]["rise"]["window_check"]
    lines, failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
    assert failures and "no window check" in lines[0]


def test_listed_needs_the_exact_key_and_a_figure():
    rows = [(1, f"open:metastability:{CELL}", "balance tau 0 ps"),
            (2, f"open:metastability:{CELL}/rise", "no figure here")]
    assert listed(rows, CELL, None) == f"open:metastability:{CELL}"
    assert listed(rows, CELL, "rise") is None
    assert listed(rows, CELL, "fall") is None
