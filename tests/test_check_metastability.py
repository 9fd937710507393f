import copy
import inspect
import signal

import pytest

from bumtbf import cli, kit, model, store
from bumtbf.check import metastability
from bumtbf.check.metastability import (ATTRIBUTE_LIMIT, MetastabilityCheckError,
                                        attribute_items, item, judge_cell, listed,
                                        window_items)
from bumtbf.liberty import number, write_library
from bumtbf.model import ATTRIBUTES, cell_model, read_model
from conftest import make_results
from test_check_constraints import refused, signalled
from test_model import BALANCE, CELL, LAG, SETTINGS, TAU, edge, result, write_family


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


# a signed figure is compared relative to its size, so a flipped sign is far off
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("measured", [-12.6, 47.14])
def test_signed_item_just_inside_and_past_its_limit(sign, measured):
    inside = measured * (1 + sign * ATTRIBUTE_LIMIT * 0.99)
    past = measured * (1 + sign * ATTRIBUTE_LIMIT * 1.01)
    assert item("lag", inside, measured, ATTRIBUTE_LIMIT, signed=True)["passed"]
    assert not item("lag", past, measured, ATTRIBUTE_LIMIT, signed=True)["passed"]
    flipped = item("lag", -measured, measured, ATTRIBUTE_LIMIT, signed=True)
    assert not flipped["passed"] and abs(flipped["difference"]) == 2.0


@pytest.mark.parametrize("written, measured", [(None, -12.6), (-12.6, float("nan")),
                                               ("-12.6", -12.6), (-12.6, True),
                                               (float("inf"), -12.6)])
def test_garbled_signed_item_fails(written, measured):
    with pytest.raises(MetastabilityCheckError, match="not a finite number"):
        item("lag", written, measured, ATTRIBUTE_LIMIT, signed=True)


@pytest.mark.parametrize("written, passed", [(0.0, True), (1e-9, False), (-1e-9, False)])
def test_signed_item_of_a_measured_zero_passes_only_a_written_zero(written, passed):
    assert item("lag", written, 0.0, ATTRIBUTE_LIMIT, signed=True)["passed"] is passed
    assert not item("lag", 0.0, -12.6, ATTRIBUTE_LIMIT, signed=True)["passed"]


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
    assert failures == [] and len(lines) == 12 + len(ATTRIBUTES)
    for name in ATTRIBUTES:
        assert any(line.startswith(f"{CELL} {name}: written ") for line in lines), name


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
    missed["edges"]["fall"]["unseen"].update(error=3.1e-12, error_relative=0.061)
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


@pytest.mark.parametrize("rows", [
    [(1, f"open:metastability:{CELL}/fall", "unseen points 3.10 ps")],
    [],
])
def test_miss_still_written_fails_with_its_cause(clean, rows):
    found, _, path = clean
    lines, failures = judge_cell(path, CELL, missing(found), BALANCE, rows, SETTINGS)
    cause = f"{CELL} data fall: unseen points missed the fit by up to 3.10 ps or 6.10 percent"
    assert lines[0].startswith(f"{cause}: NOT left out, its model stands in {path.name}")
    assert not any("left out, listed" in line for line in lines)
    assert failures == [lines[0]]


@pytest.mark.parametrize("attributes", [{"metastability_tcq0_ps": 203.4}, None])
def test_miss_with_a_model_partly_written_or_no_cell_cannot_run(tmp_path, clean, attributes):
    found, _, _ = clean
    path = write(tmp_path / "partly.lib", attributes or {})
    if attributes is None:
        path.write_text(path.read_text().replace(f"cell ({CELL})", "cell (sg13g2_other_1)"))
    rows = [(1, f"open:metastability:{CELL}/fall", "unseen points 3.10 ps")]
    with pytest.raises(MetastabilityCheckError, match="refused"):
        judge_cell(path, CELL, missing(found), BALANCE, rows, SETTINGS)


def test_model_without_a_miss_must_be_written(tmp_path, clean):
    found, _, _ = clean
    with pytest.raises(MetastabilityCheckError, match="refused"):
        judge_cell(write(tmp_path / "without.lib", {}), CELL, found, BALANCE, [], SETTINGS)


def test_listed_needs_the_exact_key_and_a_figure():
    rows = [(1, f"open:metastability:{CELL}", "balance tau 0 ps"),
            (2, f"open:metastability:{CELL}/rise", "no figure here")]
    assert listed(rows, CELL, None) == f"open:metastability:{CELL}"
    assert listed(rows, CELL, "rise") is None
    assert listed(rows, CELL, "fall") is None


# pending rows of a cell that no longer misses

@pytest.mark.parametrize("key", [f"open:metastability:{CELL}/fall",
                                 f"open:metastability:{CELL}/rise",
                                 f"open:metastability:{CELL}"])
def test_row_for_a_cell_or_edge_that_passes_fails(clean, key):
    found, _, path = clean
    rows = [(7, key, "unseen points 3.10 ps")]
    lines, failures = judge_cell(path, CELL, found, BALANCE, rows, SETTINGS)
    assert len(failures) == 1 and failures[0] in lines
    assert f"line 7 {key}" in failures[0] and "must be removed" in failures[0]


def test_row_for_the_edge_that_passes_beside_one_that_misses_fails(tmp_path, clean):
    found, _, _ = clean
    path = write(tmp_path / "without.lib", {})
    rows = [(3, f"open:metastability:{CELL}/fall", "unseen points 3.10 ps, 6.10 percent"),
            (4, f"open:metastability:{CELL}/rise", "unseen points 3.10 ps, 6.10 percent")]
    lines, failures = judge_cell(path, CELL, missing(found), BALANCE, rows, SETTINGS)
    assert len(failures) == 1
    assert f"line 4 open:metastability:{CELL}/rise" in failures[0]
    assert "left out, listed as" in lines[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_row_holds_just_past_the_tau_limit_and_is_stale_just_inside(tmp_path, sign):
    limit = SETTINGS["metastability"]["tau_agreement"]
    key = f"open:metastability:{CELL}/rise"
    rows = [(2, key, "tau 10.1 percent off the balance tau")]

    outside = result()
    outside["edges"]["rise"]["tau"] = outside["edges"]["rise"]["window_check"]["tau"] = \
        TAU * (1 + sign * (limit + 0.001))
    path = write(tmp_path / "without.lib", {})
    assert judge_cell(path, CELL, outside, BALANCE, rows, SETTINGS)[1] == []

    inside = result()
    inside["edges"]["rise"]["tau"] = inside["edges"]["rise"]["window_check"]["tau"] = \
        TAU * (1 + sign * (limit - 0.001))
    attributes, misses = cell_model(inside, BALANCE, SETTINGS)
    assert misses == []
    path = write(tmp_path / "with.lib", attributes)
    failures = judge_cell(path, CELL, inside, BALANCE, rows, SETTINGS)[1]
    assert len(failures) == 1 and key in failures[0]


def test_row_naming_no_edge_of_the_cell_fails(clean):
    found, _, path = clean
    rows = [(5, f"open:metastability:{CELL}/sideways", "tau 3 ps")]
    failures = judge_cell(path, CELL, found, BALANCE, rows, SETTINGS)[1]
    assert len(failures) == 1 and "names no edge" in failures[0]


def test_rows_of_other_cells_are_left_to_their_own_check(clean):
    found, _, path = clean
    rows = [(1, f"open:metastability:{CELL}x/fall", "tau 3 ps"),
            (2, "open:metastability:sg13g2_dlhq_1", "tau 3 ps"),
            (3, f"open:check:{CELL}", "not built")]
    assert judge_cell(path, CELL, found, BALANCE, rows, SETTINGS)[1] == []


# every written attribute against the family that made it

def written_with(tmp_path, attributes, name, value):
    changed = dict(attributes)
    changed[name] = value
    return write(tmp_path / "changed.lib", changed)


@pytest.mark.parametrize("name", ATTRIBUTES)
@pytest.mark.parametrize("factor", [1e3, 1e-3])
def test_attribute_a_thousand_times_off_fails(clean, tmp_path, name, factor):
    found, attributes, _ = clean
    changed = dict(attributes)
    changed[name] *= factor
    path = write(tmp_path / "changed.lib", changed)

    # an offset pair turned over is refused as it is read
    edge_name = name.rsplit("_", 2)[-2]
    if name.startswith(("metastability_min_offset_", "metastability_max_offset_")) and not (
            changed[f"metastability_max_offset_{edge_name}_ps"]
            > changed[f"metastability_min_offset_{edge_name}_ps"]):
        with pytest.raises(MetastabilityCheckError, match="not above its min offset"):
            judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
        return

    lines, failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
    assert any(failure.startswith(f"{CELL} {name}: written ") and "FAILED" in failure
               for failure in failures), lines


@pytest.mark.parametrize("written, passed", [("203.402", True), ("203.403", False),
                                             ("203.398", True), ("203.397", False)])
def test_attribute_holds_to_the_last_written_digits(clean, tmp_path, written, passed):
    found, attributes, _ = clean
    assert attributes["metastability_tcq0_ps"] == pytest.approx(203.4)
    path = written_with(tmp_path, attributes, "metastability_tcq0_ps", float(written))
    failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)[1]
    assert (failures == []) == passed, failures


@pytest.mark.parametrize("sign", [1, -1])
def test_attribute_limit_just_inside_and_past(sign):
    assert item("x", 1 + sign * ATTRIBUTE_LIMIT * 0.99, 1.0, ATTRIBUTE_LIMIT)["passed"]
    assert not item("x", 1 + sign * ATTRIBUTE_LIMIT * 1.01, 1.0, ATTRIBUTE_LIMIT)["passed"]


@pytest.mark.parametrize("value", [100.0005, 1.0000049999, 9.999995, 3.1622776601683793e-4,
                                   203.4, 1e-7])
def test_attribute_limit_holds_the_writer_rounding(value):
    written = float(number(value))
    assert abs(written - value) / value <= 5e-6 < ATTRIBUTE_LIMIT


@pytest.mark.parametrize("written, passed", [
    (-12.6, True), (-12.6 * (1 + 0.99e-5), True), (-12.6 * (1 - 0.99e-5), True),
    (-12.6 * (1 + 1e-4), False), (-12.6 * (1 - 1e-4), False), (12.6, False),
])
def test_negative_lag_is_compared_with_its_sign(tmp_path, written, passed):
    found = copy.deepcopy(NEGATIVE)
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    assert misses == [] and attributes["metastability_lag_rise_ps"] == pytest.approx(-12.6)
    path = written_with(tmp_path, attributes, "metastability_lag_rise_ps", written)
    assert read_model(path, CELL).rise.lag == pytest.approx(written * 1e-12, rel=5e-6)
    lines, failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
    line = [text for text in lines
            if text.startswith(f"{CELL} metastability_lag_rise_ps: written ")]
    assert len(line) == 1 and line[0].endswith("passed" if passed else "FAILED"), line
    assert failures == ([] if passed else line)


@pytest.mark.parametrize("smaller", ["rise", "fall"])
def test_offsets_swapped_between_edges_fail(tmp_path, smaller):
    larger = "fall" if smaller == "rise" else "rise"
    found = result(**{smaller: edge(d_min=1e-19), larger: edge(d_min=1e-17)})
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    assert misses == []
    changed = dict(attributes)
    changed[f"metastability_min_offset_{smaller}_ps"] = \
        attributes[f"metastability_min_offset_{larger}_ps"]
    changed[f"metastability_min_offset_{larger}_ps"] = \
        attributes[f"metastability_min_offset_{smaller}_ps"]
    path = write(tmp_path / "swapped.lib", changed)
    failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)[1]
    assert sorted(failure.split(":")[0] for failure in failures) == [
        f"{CELL} metastability_min_offset_fall_ps", f"{CELL} metastability_min_offset_rise_ps"]


def faulty_writer(original, fault):
    """A copy of the writer's cell_model with one expression replaced."""
    source = inspect.getsource(model.cell_model)
    assert source.count(original) == 1, original
    namespace = dict(vars(model))
    exec(compile(source.replace(original, fault), model.__file__, "exec"), namespace)
    return namespace["cell_model"]


STEEPER_RISE = result()
STEEPER_FALL = result(rise=edge(60e-12, 12e-12, 1e-16), fall=edge())
# the output of sg13g2_dlhq_1 crosses ahead of its master pair
NEGATIVE = result(rise=edge(lag=-12.6e-12), fall=edge(60e-12, 12e-12, 1e-16, lag=-3.2e-12))


# The cell pair faults stay inside the window check's limits, so only the families show them.
@pytest.mark.parametrize("original, fault, name, found", [
    ('metastability["tcq0"],', 'metastability["tcq0"] * 1000,', "metastability_tcq0_ps",
     STEEPER_RISE),
    ('rise["d_min"],', 'rise["d_min"] * 1000,', "metastability_min_offset_rise_ps",
     STEEPER_RISE),
    ('fall["d_max"],', 'fall["d_max"] * 1000,', "metastability_max_offset_fall_ps",
     STEEPER_RISE),
    ('rise["lag"], fall["lag"]]', 'rise["lag"], fall["lag"] * 1000]',
     "metastability_lag_fall_ps", STEEPER_RISE),
    ('rise["lag"], fall["lag"]]', '-rise["lag"], fall["lag"]]', "metastability_lag_rise_ps",
     NEGATIVE),
    ('rise["lag"], fall["lag"]]', 'abs(rise["lag"]), fall["lag"]]',
     "metastability_lag_rise_ps", NEGATIVE),
    ('fit.cell_tau(rise["tau"], fall["tau"])', 'min(rise["tau"], fall["tau"])',
     "metastability_tau_ps", STEEPER_RISE),
    ('fit.cell_tau(rise["tau"], fall["tau"])', 'min(rise["tau"], fall["tau"])',
     "metastability_tau_ps", STEEPER_FALL),
    ('fit.cell_window(rise["window"], fall["window"])',
     'fit.cell_window(rise["window"], rise["window"])', "metastability_window_ps", STEEPER_RISE),
    ('fit.cell_window(rise["window"], fall["window"])',
     'fit.cell_window(fall["window"], fall["window"])', "metastability_window_ps", STEEPER_FALL),
], ids=["tcq0", "min_offset_rise", "max_offset_fall", "lag_fall", "lag_rise_sign",
        "lag_rise_abs", "tau_rise_steeper", "tau_fall_steeper", "window_rise_only",
        "window_fall_only"])
def test_fault_in_the_writer_is_caught_against_the_families(characterised, monkeypatch,
                                                            capsys, original, fault, name,
                                                            found):
    found = copy.deepcopy(found)
    write_family(characterised, "metastability", found)
    balance = dict(make_results()["balance"], tau=TAU)
    write_family(characterised, "balance", balance)
    monkeypatch.setattr(model, "cell_model", faulty_writer(original, fault))
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    liberty = characterised / "lib" / "typ" / "bumtbf_typ.lib"
    capsys.readouterr()

    # the check alone
    items = attribute_items(read_model(liberty, CELL), found, balance, SETTINGS)
    assert [entry["name"] for entry in items if not entry["passed"]] == [name]

    # the whole check on the emitted library and the stored families
    pending = characterised / "pending"
    pending.write_text("open:sdf  not written\n")
    assert metastability.main([str(liberty), "--cells", CELL, "--build", str(characterised),
                               "--pending", str(pending)]) == 1
    failed = [line for line in capsys.readouterr().out.splitlines() if "FAILED" in line]
    assert len(failed) == 2 and failed[0].startswith(f"{CELL} {name}: written ")
    assert failed[1] == "metastability checks: FAILED"


def test_attribute_items_refuse_a_family_that_misses(clean):
    found, _, path = clean
    written = read_model(path, CELL)
    garbled = copy.deepcopy(found)
    garbled["tcq0"] = "203.4e-12"
    with pytest.raises(MetastabilityCheckError, match="tcq0"):
        attribute_items(written, garbled, BALANCE, SETTINGS)
    with pytest.raises(MetastabilityCheckError):
        attribute_items(None, found, BALANCE, SETTINGS)


# garbled families, refused by the store on the check's read

def run_on_stored(found, tmp_path, monkeypatch, capsys, path):
    build = tmp_path / "build"
    monkeypatch.setattr(store, "inputs_hash", lambda cell, corner, family: "hash")
    for family, result in (("metastability", found), ("balance", BALANCE)):
        store.write(store.family_path(build, "typ", CELL, family),
                    {"cell": CELL, "corner": "typ", "family": family, "hash": "hash",
                     "result": result})
    pending = tmp_path / "pending"
    pending.write_text("open:sdf  not written\n")
    status = metastability.main([str(path), "--cells", CELL, "--build", str(build),
                                 "--pending", str(pending)])
    error = capsys.readouterr().err
    assert status == 2 and error.startswith("metastability: cannot run: "), error
    assert error.count("\n") == 1 and "Traceback" not in error
    return error


@pytest.mark.parametrize("block", [
    {},
    {"error": 0.354e-12},
    {"error": "0.354e-12", "error_relative": 0.000327},
    {"error": True, "error_relative": 0.000327},
    {"error": 0.354e-12, "error_relative": float("nan")},
    {"error": -0.354e-12, "error_relative": 0.000327},
    {"error": 0.354e-12, "error_relative": -1e-9},
])
@pytest.mark.parametrize("group", ["unseen", "q_check"])
def test_check_block_without_its_figures_cannot_run(clean, tmp_path, monkeypatch, capsys,
                                                    group, block):
    found, _, path = clean
    found["edges"]["fall"][group] = block
    error = run_on_stored(found, tmp_path, monkeypatch, capsys, path)
    assert f"data fall has no {group} " in error or f"data fall {group} " in error, error


@pytest.mark.parametrize("garble, message", [
    (lambda edge: edge.pop("lag"), "data rise has no lag"),
    (lambda edge: edge.update(lag=-LAG), "data rise lag -4.714e-11 s is not the capture side's"),
    (lambda edge: edge["sides"]["capture"].update(fails=False), "data rise has no failing side"),
    (lambda edge: edge["sides"]["capture"].update(lag=float("nan")),
     "data rise capture side lag is nan"),
    (lambda edge: edge["sides"]["other"].update(bound=-1e-12),
     "data rise other side bound is -1e-12, not a positive number"),
])
def test_garbled_sides_cannot_run(clean, tmp_path, monkeypatch, capsys, garble, message):
    found, _, path = clean
    garble(found["edges"]["rise"])
    assert message in run_on_stored(found, tmp_path, monkeypatch, capsys, path)


def test_missing_window_check_cannot_run(clean, tmp_path, monkeypatch, capsys):
    found, _, path = clean
    del found["edges"]["rise"]["window_check"]
    error = run_on_stored(found, tmp_path, monkeypatch, capsys, path)
    assert "data rise has no window_check" in error


@pytest.mark.parametrize("garble, message", [
    (lambda found: found.update(edges=[found["edges"]["rise"], found["edges"]["fall"]]),
     "no rise and fall edges"),
    (lambda found: found.clear() or found.update(cell=CELL, tcq0=203.4e-12, edges="none"),
     "no rise and fall edges"),
    (lambda found: found.update(cell="sg13g2_dfrbp_2"), "figures of sg13g2_dfrbp_2"),
])
def test_garbled_family_cannot_run(clean, tmp_path, monkeypatch, capsys, garble, message):
    found, _, path = clean
    garble(found)
    assert message in run_on_stored(found, tmp_path, monkeypatch, capsys, path)


def test_family_that_is_not_a_record_cannot_run(clean, tmp_path, monkeypatch, capsys):
    _, _, path = clean
    error = run_on_stored(["not", "a", "record"], tmp_path, monkeypatch, capsys, path)
    assert "not an object" in error


def test_main_fails_on_a_stale_row(clean, tmp_path, monkeypatch, capsys):
    found, _, path = clean
    families = {"metastability": found, "balance": BALANCE}
    monkeypatch.setattr(store, "inputs_hash", lambda cell, corner, family: "hash")
    monkeypatch.setattr(store, "read", lambda family_path, expected: {
        "result": families[family_path.stem]})
    pending = tmp_path / "pending"
    pending.write_text(f"open:sdf  not written\nopen:metastability:{CELL}/fall  tau 3 ps\n")
    arguments = [str(path), "--cells", CELL, "--build", str(tmp_path / "build"),
                 "--pending", str(pending)]
    assert metastability.main(arguments) == 1
    output = capsys.readouterr().out
    assert f"pending line 2 open:metastability:{CELL}/fall" in output
    assert output.endswith("metastability checks: FAILED\n")

    pending.write_text("open:sdf  not written\n")
    assert metastability.main(arguments) == 0


# unseen points and the output's own crossing, judged by their figures

def at_300_percent(found, group):
    judged = copy.deepcopy(found)
    judged["edges"]["rise"][group].update(error=5e-9, error_relative=3.0)
    return judged


CAUSES = {"unseen": "unseen points missed the fit by up to 5000.00 ps or 300.00 percent",
          "q_check": "the output's last crossing missed t_master plus the lag by up to "
                     "5000.00 ps or 300.00 percent at the deepest runs"}


@pytest.mark.parametrize("group", ["unseen", "q_check"])
@pytest.mark.parametrize("written", [True, False])
def test_model_at_300_percent_fails(clean, tmp_path, monkeypatch, capsys, written, group):
    found, _, path = clean
    if not written:
        path = write(tmp_path / "without.lib", {})
    families = {"metastability": at_300_percent(found, group), "balance": BALANCE}
    monkeypatch.setattr(store, "inputs_hash", lambda cell, corner, family: "hash")
    monkeypatch.setattr(store, "read", lambda family_path, expected: {
        "result": families[family_path.stem]})
    pending = tmp_path / "pending"
    pending.write_text("open:sdf  not written\n")
    assert metastability.main([str(path), "--cells", CELL, "--build", str(tmp_path / "build"),
                               "--pending", str(pending)]) == 1
    output = capsys.readouterr().out.splitlines()
    cause = f"{CELL} data rise: {CAUSES[group]}"
    assert output[0].startswith(f"{cause}: {'NOT ' if written else ''}left out")
    assert output[-1] == "metastability checks: FAILED"
    assert not any("unseen points worst" in line or "deepest runs worst" in line
                   for line in output)


LINES = {"unseen": "unseen points worst", "q_check": "output crossing at the deepest runs worst"}


@pytest.mark.parametrize("error, relative, passes", [
    (2.01e-12, 2.01 / 20, False), (1.99e-12, 1.99 / 20, True),
    (50.1e-12, 0.0501, False), (49.9e-12, 0.0499, True),
])
@pytest.mark.parametrize("group", ["unseen", "q_check"])
def test_check_holds_each_check_to_both_parts_of_the_bound(clean, group, error, relative,
                                                           passes):
    found, _, path = clean
    judged = copy.deepcopy(found)
    judged["edges"]["fall"][group].update(error=error, error_relative=relative)
    lines, failures = judge_cell(path, CELL, judged, BALANCE, [], SETTINGS)
    assert (failures == []) == passes, failures
    if passes:
        line = [text for text in lines if text.startswith(f"{CELL} data fall: {LINES[group]}")]
        assert len(line) == 1 and ", passed" in line[0], line


def test_check_lines_give_the_bound_and_the_verdict(clean):
    found, _, path = clean
    lines, failures = judge_cell(path, CELL, found, BALANCE, [], SETTINGS)
    assert failures == []
    assert f"{CELL} data rise: unseen points worst 0.35 ps (0.03 percent, limit 5 percent or " \
           f"2 ps), passed, tau 65.00 ps against the balance tau 65.00 ps (+0.00 percent)" in lines
    assert f"{CELL} data rise: output crossing at the deepest runs worst 6.01 ps (0.46 " \
           f"percent) off t_master plus the lag 47.14 ps, passed" in lines
    assert f"{CELL} data rise: output crossing at the unseen points worst 11.50 ps (1.29 " \
           f"percent), no crossing at 0 of 7 points, passed" in lines


@pytest.mark.parametrize("error, relative, passes", [
    (2.01e-12, 2.01 / 20, False), (1.99e-12, 1.99 / 20, True),
    (50.1e-12, 0.0501, False), (49.9e-12, 0.0499, True),
])
def test_check_holds_the_output_at_the_unseen_points_to_both_parts_of_the_bound(
        clean, error, relative, passes):
    found, _, path = clean
    judged = copy.deepcopy(found)
    judged["edges"]["fall"]["unseen"].update(output_error=error, output_error_relative=relative)
    lines, failures = judge_cell(path, CELL, judged, BALANCE, [], SETTINGS)
    if passes:
        assert failures == []
        assert f"{CELL} data fall: output crossing at the unseen points worst " \
               f"{error * 1e12:.2f} ps ({relative * 100:.2f} percent), no crossing at 0 of 7 " \
               f"points, passed" in lines
    else:
        assert failures == lines[:1] and lines[0] == (
            f"{CELL} data fall: the output's last crossing missed the fit at the unseen points "
            f"by up to {error * 1e12:.2f} ps or {relative * 100:.2f} percent: NOT left out, its "
            f"model stands in clean.lib and is NOT on signoff/pending with its figure")


@pytest.mark.parametrize("written", [True, False])
def test_unseen_point_without_an_output_crossing_fails_unless_left_out_and_listed(
        clean, tmp_path, written):
    found, _, path = clean
    judged = copy.deepcopy(found)
    judged["edges"]["fall"]["unseen"].update(output_missing=1)
    if not written:
        path = write(tmp_path / "without.lib", {})
    cause = (f"{CELL} data fall: the output makes no crossing at 1 of 7 unseen points and "
             f"misses the fit by up to 11.50 ps or 1.29 percent where it crosses")
    lines, failures = judge_cell(path, CELL, judged, BALANCE, [], SETTINGS)
    assert len(failures) == 1 and failures[0].startswith(f"{cause}: ")
    assert ("NOT left out" in failures[0]) is written

    rows = [(5, f"open:metastability:{CELL}/fall",
             "no Q crossing at 1 of 7 unseen points, 11.50 ps where it crosses")]
    lines, failures = judge_cell(path, CELL, judged, BALANCE, rows, SETTINGS)
    assert (failures == []) is not written
    assert lines[0].startswith(cause)


def test_q_check_line_of_a_miss_written_in_the_model_fails(clean):
    # the model judges the same figures, so a written model whose q_check misses fails twice
    found, _, path = clean
    judged = copy.deepcopy(found)
    judged["edges"]["rise"]["q_check"] = {"error": 120e-12, "error_relative": 0.07}
    lines, failures = judge_cell(path, CELL, judged, BALANCE, [], SETTINGS)
    assert failures == lines[:1] and lines[0].startswith(
        f"{CELL} data rise: the output's last crossing missed t_master plus the lag by up to "
        f"120.00 ps or 7.00 percent at the deepest runs: NOT left out")


# bad arguments, refused before the families are read

def stored(monkeypatch, clean):
    """Families of every corner, as the store would give them."""
    found, _, _ = clean
    families = {"metastability": found, "balance": BALANCE}
    monkeypatch.setattr(store, "inputs_hash", lambda cell, corner, family: "hash")
    monkeypatch.setattr(store, "read", lambda family_path, expected: {
        "result": families[family_path.stem]})


def pending_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("open:sdf  not written\n")
    return pending


@pytest.mark.parametrize("corner, old, new, message", [
    ("slow", None, None, "has nom_voltage 1.2, corner slow has 1.08"),
    ("fast", None, None, "has nom_voltage 1.2, corner fast has 1.32"),
    ("typ", "nom_voltage : 1.2;", "nom_voltage : 1.08;", "has nom_voltage 1.08, corner typ has 1.2"),
    ("typ", "nom_temperature : 25;", "nom_temperature : 125;",
     "has nom_temperature 125, corner typ has 25"),
])
def test_liberty_of_another_corner_refused(clean, tmp_path, monkeypatch, capsys, corner, old, new,
                                           message):
    _, _, path = clean
    if old is not None:
        text = path.read_text()
        assert old in text
        path = tmp_path / "other.lib"
        path.write_text(text.replace(old, new, 1))
    stored(monkeypatch, clean)
    arguments = [str(path), "--cells", CELL, "--corner", corner, "--build",
                 str(tmp_path / "build"), "--pending", str(pending_file(tmp_path))]
    error = refused(metastability.main, arguments, capsys)
    assert error.startswith("metastability: cannot run: ") and message in error, error


def test_liberty_of_its_corner_passes(clean, tmp_path, monkeypatch, capsys):
    _, _, path = clean
    stored(monkeypatch, clean)
    assert metastability.main([str(path), "--cells", CELL, "--corner", "typ", "--build",
                               str(tmp_path / "build"), "--pending",
                               str(pending_file(tmp_path))]) == 0
    assert capsys.readouterr().out.endswith("metastability checks: passed\n")


@pytest.mark.parametrize("cells, message", [
    ("", "--cells '' is empty, a comma-separated list of cell names is expected"),
    (f"{CELL},,{CELL}", f"--cells '{CELL},,{CELL}' holds an empty name, "
                        f"a comma-separated list of cell names is expected"),
    (f",{CELL}", f"--cells ',{CELL}' holds an empty name"),
    ("sg13g2_nocell_1", "unknown cell 'sg13g2_nocell_1', not in the kit's netlist "),
])
def test_cells_refused_by_name(clean, tmp_path, monkeypatch, capsys, cells, message):
    _, _, path = clean
    stored(monkeypatch, clean)
    error = refused(metastability.main, [str(path), "--cells", cells, "--build",
                                         str(tmp_path / "build"), "--pending",
                                         str(pending_file(tmp_path))], capsys)
    assert message in error, error


BLOCKED = """
import sys, time
from pathlib import Path
from bumtbf import store
from bumtbf.check import metastability

def blocked(path, expected):
    Path(sys.argv[1]).touch()
    while True:
        time.sleep(0.01)

store.read = blocked
store.inputs_hash = lambda cell, corner, family: "hash"
sys.exit(metastability.main(sys.argv[2:]))
"""


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM, signal.SIGHUP],
                         ids=["sigint", "sigterm", "sighup"])
def test_signal_ends_the_check_in_one_line(clean, tmp_path, number):
    _, _, path = clean
    code = BLOCKED.replace("sys.argv[1]", repr(str(tmp_path / "tmp" / "reading"))).replace(
        "sys.argv[2:]", repr([str(path), "--cells", CELL, "--build", str(tmp_path / "build"),
                              "--pending", str(pending_file(tmp_path))]))
    status, lines, _ = signalled(tmp_path, None, "reading", number, code=code)
    assert status == 128 + number, lines
    assert lines == [f"metastability: interrupted by {signal.Signals(number).name}"]
