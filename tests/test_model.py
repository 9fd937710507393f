import copy
import re
from decimal import Decimal

import pytest
from conftest import make_results
from test_liberty import run_sta

from bumtbf import cli, kit, store
from bumtbf.liberty import number, write_library
from bumtbf.model import ATTRIBUTES, ModelError, cell_model, read_model
from bumtbf.report import COLUMNS, metastability_report

CELL = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"
GENERATOR = "bumtbf emit --liberty --corner typ"
SETTINGS = kit.load_settings()
TAU = 65e-12
BALANCE = {"tau": TAU}


def edge(tau=TAU, window=10e-12, d_min=1e-19, d_max=3.1622776601683793e-16):
    return {"rejected": None, "delta0": 94.6667154e-12, "tau": tau, "tau_master": 65.477e-12,
            "window": window, "tcq0": 203.4e-12, "d_min": d_min, "d_max": d_max,
            "side": "capture", "sides": {"capture": {"events": True, "fit": {"points": 8}},
                                         "other": {"events": False}},
            "unseen": {"error": 0.354e-12, "error_relative": 0.000327, "passed": True},
            "window_check": {"t1": 1.2e-9, "t2": 1.4e-9, "widths": [1e-17, 4.6e-19],
                             "tau": tau, "window": window}}


def result(rise=None, fall=None, cell=CELL):
    return {"cell": cell, "tcq0": 203.4e-12,
            "edges": {"rise": rise or edge(), "fall": fall or edge(60e-12, 12e-12, 1e-16)}}


# cell_model

def test_limits_are_the_ones_these_cases_straddle():
    section = SETTINGS["metastability"]
    assert (section["tau_agreement"], section["window_check_tau"],
            section["window_check_window"]) == (0.10, 0.10, 0.20)


def test_passing_cell_gets_every_attribute_in_order():
    attributes, misses = cell_model(result(), BALANCE, SETTINGS)
    assert misses == []
    assert list(attributes) == list(ATTRIBUTES)
    assert attributes["metastability_tcq0_ps"] == pytest.approx(203.4)
    assert attributes["metastability_tau_fall_ps"] == pytest.approx(60)
    assert attributes["metastability_window_rise_ps"] == pytest.approx(10)
    assert attributes["metastability_min_offset_fall_ps"] == pytest.approx(1e-4)
    assert attributes["metastability_max_offset_rise_ps"] == pytest.approx(3.1622776e-4)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_cell_tau_is_the_larger_and_window_the_mean(first, second):
    edges = {first: edge(60e-12, 8e-12), second: edge(66e-12, 12e-12)}
    attributes, misses = cell_model(result(**edges), BALANCE, SETTINGS)
    assert misses == []
    assert attributes["metastability_tau_ps"] == pytest.approx(66)
    assert attributes["metastability_window_ps"] == pytest.approx(10)


def tau_off_balance(entry, share):
    entry["tau"] = entry["window_check"]["tau"] = TAU * (1 + share)


# the fitted figure is judged against the window check's measured one
def check_tau_off(entry, share):
    entry["window_check"]["tau"] = entry["tau"] / (1 + share)


def check_window_off(entry, share):
    entry["window_check"]["window"] = entry["window"] / (1 + share)


@pytest.mark.parametrize("change, limit", [(tau_off_balance, 0.10), (check_tau_off, 0.10),
                                           (check_window_off, 0.20)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_gate_holds_to_its_limit(change, limit, sign):
    inside, outside = result(), result()
    change(inside["edges"]["rise"], sign * (limit - 0.001))
    change(outside["edges"]["rise"], sign * (limit + 0.001))
    assert cell_model(inside, BALANCE, SETTINGS)[1] == []

    attributes, misses = cell_model(outside, BALANCE, SETTINGS)
    assert attributes == {}
    assert len(misses) == 1 and misses[0].startswith(f"{CELL} data rise: ")
    assert f"{sign * (limit + 0.001) * 100:+.2f} percent" in misses[0], misses


def test_failed_unseen_points_miss_with_their_error():
    failed = result()
    failed["edges"]["fall"]["unseen"] = {"error": 3.1e-12, "error_relative": 0.061,
                                         "passed": False}
    assert cell_model(failed, BALANCE, SETTINGS) == (
        {}, [f"{CELL} data fall: unseen points missed the fit by up to 3.10 ps or 6.10 percent"])


def test_rejected_edge_misses_with_its_reason():
    rejected = result()
    rejected["edges"]["rise"] = {"rejected": "capture side: log region holds 6 points",
                                 "delta0": 94.6e-12}
    assert cell_model(rejected, BALANCE, SETTINGS) == (
        {}, [f"{CELL} data rise: fit rejected: capture side: log region holds 6 points"])


# a figure that the store holds but whose value no model can take

def set_figure(*path, value):
    def change(found):
        entry = found
        for key in path[:-1]:
            entry = entry[key]
        entry[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_figure("edges", "rise", "tau", value=0.0), f"{CELL} data rise: tau is 0.0, not a "
                                                    f"positive number"),
    (set_figure("edges", "fall", "window", value=float("inf")), f"{CELL} data fall: window is "
                                                                f"inf, not a positive number"),
    (set_figure("edges", "rise", "d_min", value=-1e-19), f"{CELL} data rise: min offset is "
                                                         f"-1e-19, not a positive number"),
    (set_figure("edges", "rise", "window_check", "tau", value=-3e-12),
     f"{CELL} data rise: window check tau is -3e-12, not a positive number"),
    (set_figure("tcq0", value=0), f"{CELL}: tcq0 is 0, not a positive number"),
])
def test_figure_that_is_not_positive_is_a_miss(change, message):
    found = result()
    change(found)
    assert cell_model(found, BALANCE, SETTINGS) == ({}, [message])


def test_missing_limit_is_an_error():
    settings = copy.deepcopy(SETTINGS)
    del settings["metastability"]["tau_agreement"]
    with pytest.raises(ModelError, match="tau_agreement"):
        cell_model(result(), BALANCE, settings)


# read_model

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    results = make_results()
    attributes, misses = cell_model(result(), BALANCE, SETTINGS)
    assert misses == []
    families = {"delay": results["delay"], "capacitance": results["capacitance"],
                "constraint": store.merge_constraint(
                    {name: results[name] for name in store.CONSTRAINT_PARTS}),
                "attributes": attributes}
    corner = kit.corner("typ")
    path = tmp_path_factory.mktemp("model") / "bumtbf_typ.lib"
    write_library(path, kit.read_header(corner), corner,
                  [(kit.read_cell(CELL, corner), families)], generator=GENERATOR)
    return path, attributes


def test_read_model_gives_what_was_written(written):
    path, attributes = written
    found = read_model(path, CELL)
    read = {"tau": found.tau, "window": found.window, "tcq0": found.tcq0}
    for edge in ("rise", "fall"):
        for name in ("tau", "window", "min_offset", "max_offset"):
            read[f"{name}_{edge}"] = getattr(getattr(found, edge), name)
    for name, value in read.items():
        written_value = attributes[f"metastability_{name}_ps"]
        assert value == float(Decimal(number(written_value)).scaleb(-12)), name
        assert value == pytest.approx(written_value * 1e-12, rel=5e-6), name
    assert found.rise.min_offset == 1e-19 and found.tau == 65e-12
    assert found.edges == {"rise": found.rise, "fall": found.fall}


def rewrite(path, tmp_path, name, line):
    """The written Liberty with the line of attribute name replaced, or removed for None."""
    text = path.read_text()
    pattern = re.compile(rf"^( *){name} : [^;]*;\n", re.MULTILINE)
    assert pattern.search(text), name
    text = pattern.sub("" if line is None else rf"\g<1>{line}\n", text, count=1)
    changed = tmp_path / "changed.lib"
    changed.write_text(text)
    return changed


@pytest.mark.parametrize("line, message", [
    (None, "no metastability_tcq0_ps"),
    ("metastability_tcq0_ps : abc;", "metastability_tcq0_ps is abc"),
    ("metastability_tcq0_ps : 0;", "not a finite positive number"),
    ("metastability_tcq0_ps : -203.4;", "not a finite positive number"),
    ("metastability_tcq0_ps : 1e400;", "not a finite positive number"),
    ('metastability_tcq0_ps : "203.4";', "not a finite positive number"),
    ("metastability_tcq0_ps : 203.4ps;", "not a finite positive number"),
    ("metastability_tcq0 : 203.4;", "attribute metastability_tcq0 names no unit"),
    ("metastability_tcq0_ns : 0.2034;", "unknown attribute metastability_tcq0_ns"),
    ("metastability_tcq0_ps : 203.4; metastability_tcq0_ps : 203.4;", "given twice"),
    ("metastability_tcq0_ps : 203.4; metastability_slack_ps : 1;",
     "unknown attribute metastability_slack_ps"),
])
def test_read_model_refuses(written, tmp_path, line, message):
    with pytest.raises(ModelError, match=re.escape(message)):
        read_model(rewrite(written[0], tmp_path, "metastability_tcq0_ps", line), CELL)


def test_read_model_refuses_an_empty_offset_range(written, tmp_path):
    path = rewrite(written[0], tmp_path, "metastability_min_offset_rise_ps",
                   "metastability_min_offset_rise_ps : 0.001;")
    with pytest.raises(ModelError, match="data rise is not above its min offset"):
        read_model(path, CELL)


def test_read_model_refuses_missing_file_and_cell(written, tmp_path):
    with pytest.raises(ModelError, match="missing Liberty file"):
        read_model(tmp_path / "none.lib", CELL)
    with pytest.raises(ModelError, match=f"has no cell {LATCH}"):
        read_model(written[0], LATCH)


def test_read_model_takes_the_file_at_its_word(written, tmp_path):
    path = rewrite(written[0], tmp_path, "metastability_tau_ps", "metastability_tau_ps : 6.5e-11;")
    assert read_model(path, CELL).tau == 6.5e-23


def test_opensta_reads_the_attributes_without_warning(written, tmp_path):
    assert "metastability_max_offset_fall_ps" in written[0].read_text()
    output = run_sta(tmp_path, f"read_liberty {written[0]}\n"
                               f"puts \"cells [llength [get_lib_cells bumtbf_typ/*]]\"\n")
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 1" in output, output


# report

def report_lines(cells):
    return metastability_report(cells, SETTINGS, GENERATOR).splitlines()


def test_report_rows_sorted_in_fixed_formats():
    rejected = result(cell=LATCH)
    rejected["edges"]["rise"] = {"rejected": "capture side: no run, of 8 points",
                                 "delta0": 81.23456e-12, "tcq0": 190e-12}
    lines = report_lines([(rejected, {"tau": 61e-12}), (result(), BALANCE)])
    assert lines[0] == ("# generated by bumtbf emit --liberty --corner typ from the ngspice "
                        "runs of bumtbf")
    comments = [line for line in lines if line.startswith("#")]
    assert lines[:len(comments)] == comments and len(comments) > 1
    assert lines[len(comments)] == ",".join(COLUMNS)

    rows = [line.split(",") for line in lines[len(comments) + 1:]]
    assert all(len(row) == len(COLUMNS) for row in rows)
    assert [row[:2] for row in rows] == [[CELL, "fall"], [CELL, "rise"], [LATCH, "fall"],
                                         [LATCH, "rise"]]
    assert rows[1] == [CELL, "rise", "94.667", "65.00", "65.48", "10", "203.40", "1.000e-19",
                       "3.162e-16", "8", "0.35", "0.03", "65.00", "0.00", "65.00", "10",
                       "65.00", "11", "ok"]
    assert rows[0][13] == "-7.69" and rows[0][5] == "12"

    # the other edge of a cell with a rejected edge keeps its figures but not the cell's
    assert rows[2][3:16] == ["60.00", "65.48", "12", "203.40", "1.000e-16", "3.162e-16", "8",
                             "0.35", "0.03", "61.00", "-1.64", "60.00", "12"]
    assert rows[2][16:] == ["", "", "ok"]
    assert rows[3] == [LATCH, "rise", "81.235"] + [""] * 15 + [
        f"{LATCH} data rise: fit rejected: capture side: no run; of 8 points"]


def test_report_leaves_tau_master_empty_where_none():
    found = result()
    found["edges"]["fall"]["tau_master"] = None
    row = report_lines([(found, BALANCE)])[-2].split(",")
    assert row[:2] == [CELL, "fall"] and row[4] == ""


# emit

def write_family(build, family, found):
    store.write(store.family_path(build, "typ", CELL, family),
                {"cell": CELL, "corner": "typ", "family": family, "runs": 1, "seconds": 0.1,
                 "hash": store.inputs_hash(CELL, "typ", family), "result": found})


def test_emit_writes_the_model_and_the_report(characterised, capsys):
    write_family(characterised, "metastability", result())
    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    assert capsys.readouterr().err == ""

    found = read_model(characterised / "lib" / "typ" / "bumtbf_typ.lib", CELL)
    assert found.tau == 65e-12 and found.window == 11e-12
    report = (characterised / "reports" / "metastability_typ.csv").read_text().splitlines()
    assert report[0].startswith(f"# generated by {GENERATOR} ")
    assert [line.split(",")[-1] for line in report[-2:]] == ["ok", "ok"]


def test_emit_keeps_the_timing_of_a_cell_without_a_model(characterised, capsys):
    failed = result()
    failed["edges"]["fall"]["unseen"].update(error=3.1e-12, error_relative=0.061)
    write_family(characterised, "metastability", failed)
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    assert capsys.readouterr().err.splitlines() == [
        f"emit: {CELL}: no metastability model: {CELL} data fall: unseen points missed the "
        f"fit by up to 3.10 ps or 6.10 percent"]

    text = (characterised / "lib" / "typ" / "bumtbf_typ.lib").read_text()
    assert "metastability_" not in text and "cell_rise" in text
    with pytest.raises(ModelError, match="no metastability_tau_ps"):
        read_model(characterised / "lib" / "typ" / "bumtbf_typ.lib", CELL)


def test_emit_refuses_an_unseen_check_without_its_figures(characterised, capsys):
    found = result()
    found["edges"]["rise"]["unseen"] = {"passed": True}
    write_family(characterised, "metastability", found)
    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    assert cli.main(["emit", "--build", str(characterised)]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith(f"emit: refused {CELL}: family file ")
    assert error[0].endswith("metastability.json: data rise has no unseen error")
    assert not (characterised / "lib").exists()
    assert not (characterised / "reports").exists()


def test_check_refuses_an_unseen_check_without_its_figures(characterised, capsys):
    from pathlib import Path

    from bumtbf.check import metastability

    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    write_family(characterised, "metastability", result())
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    liberty = characterised / "lib" / "typ" / "bumtbf_typ.lib"
    read_model(liberty, CELL)

    found = result()
    found["edges"]["rise"]["unseen"] = {"passed": True}
    write_family(characterised, "metastability", found)
    capsys.readouterr()
    pending = Path(__file__).resolve().parents[1] / "signoff" / "pending"
    assert metastability.main([str(liberty), "--cells", CELL, "--build", str(characterised),
                               "--pending", str(pending)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("metastability: cannot run: family file ")
    assert error[0].endswith("metastability.json: data rise has no unseen error")


# unseen points judged by their figures, never by the stored flag

def unseen(error, relative, passed):
    found = result()
    found["edges"]["rise"]["unseen"] = {"error": error, "error_relative": relative,
                                        "passed": passed}
    return found


def test_unseen_points_at_300_percent_miss_although_flagged_passed():
    attributes, misses = cell_model(unseen(5e-9, 3.0, True), BALANCE, SETTINGS)
    assert attributes == {}
    assert misses == [f"{CELL} data rise: unseen points missed the fit by up to 5000.00 ps or "
                      f"300.00 percent"]


# 2 ps on a resolution time of 20 ps, where 5 percent is 1 ps, and 5 percent of 1 ns
@pytest.mark.parametrize("error, relative, passes", [
    (2.01e-12, 2.01 / 20, False), (1.99e-12, 1.99 / 20, True),
    (50.1e-12, 0.0501, False), (49.9e-12, 0.0499, True),
])
def test_unseen_bound_holds_in_both_parts_whatever_the_flag(error, relative, passes):
    for flag in (True, False):
        attributes, misses = cell_model(unseen(error, relative, flag), BALANCE, SETTINGS)
        assert (misses == []) == passes, misses
        assert bool(attributes) == passes


def test_unseen_block_is_judged_without_its_flag():
    found = unseen(0.354e-12, 0.000327, True)
    del found["edges"]["rise"]["unseen"]["passed"]
    assert cell_model(found, BALANCE, SETTINGS)[1] == []
    del found["edges"]["fall"]["unseen"]["passed"]
    found["edges"]["fall"]["unseen"].update(error=3.1e-12, error_relative=0.061)
    assert cell_model(found, BALANCE, SETTINGS)[1] == [
        f"{CELL} data fall: unseen points missed the fit by up to 3.10 ps or 6.10 percent"]


@pytest.mark.parametrize("name", ["unseen_error_pct", "unseen_error_ps"])
@pytest.mark.parametrize("value", [None, 0.0, "5", float("nan")])
def test_missing_or_garbled_unseen_bound_is_an_error(name, value):
    settings = copy.deepcopy(SETTINGS)
    if value is None:
        del settings["metastability"][name]
    else:
        settings["metastability"][name] = value
    with pytest.raises(ModelError, match=name):
        cell_model(result(), BALANCE, settings)


def test_emit_withholds_a_model_at_300_percent_although_flagged_passed(characterised, capsys):
    write_family(characterised, "metastability", unseen(5e-9, 3.0, True))
    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    assert capsys.readouterr().err.splitlines() == [
        f"emit: {CELL}: no metastability model: {CELL} data rise: unseen points missed the "
        f"fit by up to 5000.00 ps or 300.00 percent"]
    with pytest.raises(ModelError, match="no metastability_tau_ps"):
        read_model(characterised / "lib" / "typ" / "bumtbf_typ.lib", CELL)
    report = (characterised / "reports" / "metastability_typ.csv").read_text().splitlines()
    rise = [line for line in report if line.startswith(f"{CELL},rise,")]
    assert len(rise) == 1 and rise[0].endswith("unseen points missed the fit by up to "
                                               "5000.00 ps or 300.00 percent")
