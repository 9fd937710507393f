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
LAG = 47.14e-12
BALANCE = {"tau": TAU}


def edge(tau=TAU, window=10e-12, d_min=1e-19, d_max=3.1622776601683793e-16, lag=LAG):
    return {"rejected": None, "delta0": 94.6667154e-12, "tau": tau, "lag": lag,
            "window": window, "tcq0": 203.4e-12, "d_min": d_min, "d_max": d_max,
            "side": "capture", "sides": {"capture": {"fails": True, "lag": lag,
                                                     "fit": {"points": 8, "region_points": 8,
                                                             "region_d_min": d_min,
                                                             "region_d_max": d_max}},
                                         "other": {"fails": False, "events": True,
                                                   "bound": 1265.9e-12}},
            "unseen": {"error": 0.354e-12, "error_relative": 0.000327,
                       "output_error": 11.50e-12, "output_error_relative": 0.01293,
                       "output_missing": 0, "offsets": 7},
            "q_check": {"error": 6.01e-12, "error_relative": 0.0046},
            "window_check": {"t1": 1.2e-9, "t2": 1.4e-9, "widths": [1e-17, 4.6e-19],
                             "tau": tau, "window": window}}


def rejected(reason, delta0, lag=LAG):
    """An edge whose failing capture side holds no fit, the other side bounded."""
    return {"rejected": f"capture side: {reason}", "delta0": delta0,
            "sides": {"capture": {"fails": True, "lag": lag, "rejected": reason},
                      "other": {"fails": False, "events": False}}}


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
    assert attributes["metastability_lag_rise_ps"] == pytest.approx(47.14)


@pytest.mark.parametrize("rise, fall", [(-12.6e-12, 47.14e-12), (47.14e-12, -12.6e-12),
                                        (0.0, 47.14e-12)])
def test_lag_of_either_sign_is_written_for_its_own_edge(rise, fall):
    found = result(rise=edge(lag=rise), fall=edge(60e-12, 12e-12, 1e-16, lag=fall))
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    assert misses == []
    assert attributes["metastability_lag_rise_ps"] == pytest.approx(rise * 1e12, abs=1e-9)
    assert attributes["metastability_lag_fall_ps"] == pytest.approx(fall * 1e12, abs=1e-9)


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
    failed["edges"]["fall"]["unseen"].update(error=3.1e-12, error_relative=0.061)
    assert cell_model(failed, BALANCE, SETTINGS) == (
        {}, [f"{CELL} data fall: unseen points missed the fit by up to 3.10 ps or 6.10 percent"])


def test_rejected_edge_misses_with_its_reason():
    found = result()
    found["edges"]["rise"] = rejected("log region holds 6 points", 94.6e-12)
    assert cell_model(found, BALANCE, SETTINGS) == (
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
        for name in ("tau", "window", "min_offset", "max_offset", "lag"):
            read[f"{name}_{edge}"] = getattr(getattr(found, edge), name)
    assert sorted(f"metastability_{name}_ps" for name in read) == sorted(ATTRIBUTES)
    for name, value in read.items():
        written_value = attributes[f"metastability_{name}_ps"]
        assert value == float(Decimal(number(written_value)).scaleb(-12)), name
        assert value == pytest.approx(written_value * 1e-12, rel=5e-6), name
    assert found.rise.min_offset == 1e-19 and found.tau == 65e-12
    assert found.fall.lag == 4.714e-11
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


# the output can cross ahead of the master pair, so a lag of either sign is read
@pytest.mark.parametrize("line, lag", [
    ("metastability_lag_rise_ps : -12.6;", -1.26e-11),
    ("metastability_lag_rise_ps : 0;", 0.0),
    ("metastability_lag_rise_ps : -0.0001;", -1e-16),
    ("metastability_lag_rise_ps : 47.14;", 4.714e-11),
])
def test_read_model_reads_a_lag_of_either_sign(written, tmp_path, line, lag):
    found = read_model(rewrite(written[0], tmp_path, "metastability_lag_rise_ps", line), CELL)
    assert found.rise.lag == lag and found.fall.lag == 4.714e-11


@pytest.mark.parametrize("line, message", [
    (None, "no metastability_lag_rise_ps"),
    ("metastability_lag_rise_ps : nan;", "metastability_lag_rise_ps is nan, not a finite "
                                         "number"),
    ("metastability_lag_rise_ps : -1e400;", "metastability_lag_rise_ps is -inf, not a finite "
                                            "number"),
    ("metastability_lag_rise_ps : abc;", "metastability_lag_rise_ps is abc, not a finite "
                                         "number"),
    ('metastability_lag_rise_ps : "-12.6";', "not a finite number"),
    ("metastability_lag_rise_ps : -12.6ps;", "not a finite number"),
    ("metastability_lag_rise_ps : true;", "not a finite number"),
    ("metastability_lag_rise_ps : 47.14; metastability_lag_rise_ps : 47.14;", "given twice"),
    ("metastability_lag_rise_ns : 0.04714;", "unknown attribute metastability_lag_rise_ns"),
])
def test_read_model_refuses_a_garbled_lag(written, tmp_path, line, message):
    with pytest.raises(ModelError, match=re.escape(message)):
        read_model(rewrite(written[0], tmp_path, "metastability_lag_rise_ps", line), CELL)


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
    latch = result(cell=LATCH)
    latch["edges"]["rise"] = rejected("no run, of 8 points", 81.23456e-12, lag=-12.6e-12)
    latch["edges"]["rise"]["sides"]["other"] = {"fails": False, "events": True,
                                                "bound": 912.44e-12}
    lines = report_lines([(latch, {"tau": 61e-12}), (result(), BALANCE)])
    assert lines[0] == ("# generated by bumtbf emit --liberty --corner typ from the ngspice "
                        "runs of bumtbf")
    comments = [line for line in lines if line.startswith("#")]
    assert lines[:len(comments)] == comments and len(comments) > 1
    assert lines[len(comments)] == ",".join(COLUMNS)

    rows = [line.split(",") for line in lines[len(comments) + 1:]]
    assert all(len(row) == len(COLUMNS) for row in rows)
    assert [row[:2] for row in rows] == [[CELL, "fall"], [CELL, "rise"], [LATCH, "fall"],
                                         [LATCH, "rise"]]
    assert rows[1] == [CELL, "rise", "94.667", "capture", "47.14", "1265.9", "65.00", "10",
                       "203.40", "1.000e-19", "3.162e-16", "8", "0.35", "0.03", "11.50", "1.29",
                       "0 of 7", "6.01", "0.46", "65.00", "0.00", "65.00", "10", "65.00", "11",
                       "ok"]
    columns = dict(zip(COLUMNS, rows[0]))
    assert columns["tau_difference_pct"] == "-7.69" and columns["window_ps"] == "12"

    # the other edge of a cell with a rejected edge keeps its figures but not the cell's
    assert rows[2][3:23] == ["capture", "47.14", "1265.9", "60.00", "12", "203.40",
                             "1.000e-16", "3.162e-16", "8", "0.35", "0.03", "11.50", "1.29",
                             "0 of 7", "6.01", "0.46", "61.00", "-1.64", "60.00", "12"]
    assert rows[2][23:] == ["", "", "ok"]

    # a rejected edge gives its failing side, lag and bound, and nothing of a fit
    assert rows[3] == [LATCH, "rise", "81.235", "capture", "-12.60", "912.4"] + [""] * 19 + [
        f"{LATCH} data rise: fit rejected: capture side: no run; of 8 points"]


def report_row(found, name):
    rows = [line.split(",") for line in report_lines([(found, BALANCE)])
            if line.startswith(f"{CELL},{name},")]
    assert len(rows) == 1
    return dict(zip(COLUMNS, rows[0]))


def test_report_row_of_a_fitted_edge_with_its_bound_on_the_other_side():
    found = result()
    found["edges"]["fall"]["side"] = "other"
    found["edges"]["fall"]["sides"] = {"capture": {"fails": False, "events": True,
                                                   "bound": 1265.94e-12},
                                       "other": {"fails": True, "lag": LAG,
                                                 "fit": {"points": 17}}}
    row = report_row(found, "fall")
    assert (row["failing_side"], row["lag_ps"], row["bound_ps"], row["points"]) == (
        "other", "47.14", "1265.9", "17")
    assert (row["q_check_error_ps"], row["q_check_error_pct"], row["status"]) == (
        "6.01", "0.46", "ok")


def test_report_leaves_the_bound_empty_where_the_side_never_crosses():
    found = result()
    found["edges"]["rise"]["sides"]["other"] = {"fails": False, "events": False}
    row = report_row(found, "rise")
    assert (row["failing_side"], row["lag_ps"], row["bound_ps"]) == ("capture", "47.14", "")


def test_report_names_both_failing_sides():
    found = result()
    found["edges"]["rise"]["sides"]["other"] = {"fails": True, "lag": 51.3e-12,
                                                "fit": {"points": 8}}
    found["edges"]["fall"] = rejected("log region holds 5 points", 96.5e-12)
    found["edges"]["fall"]["sides"]["other"] = {"fails": True, "lag": 51.3e-12,
                                                "rejected": "log region holds 3 points"}
    rise, fall = report_row(found, "rise"), report_row(found, "fall")
    assert (rise["failing_side"], rise["lag_ps"], rise["bound_ps"]) == (
        "capture+other", "47.14", "")
    assert (fall["failing_side"], fall["lag_ps"], fall["bound_ps"]) == (
        "capture+other", "47.14", "")
    assert fall["tau_ps"] == "" and fall["status"].startswith(f"{CELL} data fall: fit rejected")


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


@pytest.mark.parametrize("group", ["unseen", "q_check"])
def test_emit_refuses_a_check_without_its_figures(characterised, capsys, group):
    found = result()
    found["edges"]["rise"][group] = {"error_relative": 0.000327}
    write_family(characterised, "metastability", found)
    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    assert cli.main(["emit", "--build", str(characterised)]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith(f"emit: refused {CELL}: family file ")
    assert error[0].endswith(f"metastability.json: data rise has no {group} error")
    assert not (characterised / "lib").exists()
    assert not (characterised / "reports").exists()


@pytest.mark.parametrize("group", ["unseen", "q_check"])
def test_check_refuses_a_check_without_its_figures(characterised, capsys, group):
    from pathlib import Path

    from bumtbf.check import metastability

    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    write_family(characterised, "metastability", result())
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    liberty = characterised / "lib" / "typ" / "bumtbf_typ.lib"
    read_model(liberty, CELL)

    found = result()
    found["edges"]["rise"][group] = {"error_relative": 0.000327}
    write_family(characterised, "metastability", found)
    capsys.readouterr()
    pending = Path(__file__).resolve().parents[1] / "signoff" / "pending"
    assert metastability.main([str(liberty), "--cells", CELL, "--build", str(characterised),
                               "--pending", str(pending)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("metastability: cannot run: family file ")
    assert error[0].endswith(f"metastability.json: data rise has no {group} error")


# unseen points and the output's own crossing, judged by their figures

def judged(group, error, relative, name="rise"):
    found = result()
    found["edges"][name][group].update(error=error, error_relative=relative)
    return found


MISSES = {"unseen": "unseen points missed the fit by up to {error} ps or {relative} percent",
          "q_check": "the output's last crossing missed t_master plus the lag by up to {error} "
                     "ps or {relative} percent at the deepest runs"}


@pytest.mark.parametrize("group", ["unseen", "q_check"])
def test_check_at_300_percent_misses(group):
    attributes, misses = cell_model(judged(group, 5e-9, 3.0), BALANCE, SETTINGS)
    assert attributes == {}
    assert misses == [f"{CELL} data rise: "
                      + MISSES[group].format(error="5000.00", relative="300.00")]


# 2 ps on a resolution time of 20 ps, where 5 percent is 1 ps, and 5 percent of 1 ns
@pytest.mark.parametrize("error, relative, passes", [
    (2.01e-12, 2.01 / 20, False), (1.99e-12, 1.99 / 20, True),
    (50.1e-12, 0.0501, False), (49.9e-12, 0.0499, True),
])
@pytest.mark.parametrize("group", ["unseen", "q_check"])
@pytest.mark.parametrize("name", ["rise", "fall"])
def test_check_bound_holds_in_both_parts(group, name, error, relative, passes):
    attributes, misses = cell_model(judged(group, error, relative, name), BALANCE, SETTINGS)
    assert (misses == []) == passes, misses
    assert bool(attributes) == passes
    if not passes:
        assert misses == [f"{CELL} data {name}: " + MISSES[group].format(
            error=f"{error * 1e12:.2f}", relative=f"{relative * 100:.2f}")]


@pytest.mark.parametrize("error, relative", [(-1e-15, 0.0), (0.0, -1e-9),
                                             (float("nan"), 0.0), (0.0, float("nan"))])
def test_q_check_figures_that_are_no_error_miss(error, relative):
    assert cell_model(judged("q_check", error, relative), BALANCE, SETTINGS)[0] == {}


def test_unseen_and_q_check_miss_each_on_its_own():
    found = judged("q_check", 33.36e-12, 0.0192)
    found["edges"]["fall"]["unseen"].update(error=3.1e-12, error_relative=0.061)
    found["edges"]["fall"]["q_check"] = {"error": 120e-12, "error_relative": 0.07}
    assert cell_model(found, BALANCE, SETTINGS) == ({}, [
        f"{CELL} data fall: " + MISSES["unseen"].format(error="3.10", relative="6.10"),
        f"{CELL} data fall: " + MISSES["q_check"].format(error="120.00", relative="7.00")])


# the output's own crossing at the unseen points

def output_at_unseen(name="rise", **figures):
    found = result()
    found["edges"][name]["unseen"].update(figures)
    return found


OUTPUT_MISS = "the output's last crossing missed the fit at the unseen points by up to {}"


@pytest.mark.parametrize("error, relative, passes", [
    (2.01e-12, 2.01 / 20, False), (1.99e-12, 1.99 / 20, True),
    (50.1e-12, 0.0501, False), (49.9e-12, 0.0499, True),
])
@pytest.mark.parametrize("name", ["rise", "fall"])
def test_output_at_the_unseen_points_holds_to_both_parts_of_the_bound(name, error, relative,
                                                                      passes):
    found = output_at_unseen(name, output_error=error, output_error_relative=relative)
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    assert bool(attributes) == passes
    if passes:
        assert misses == []
    else:
        assert misses == [f"{CELL} data {name}: " + OUTPUT_MISS.format(
            f"{error * 1e12:.2f} ps or {relative * 100:.2f} percent")]


@pytest.mark.parametrize("missing, text", [
    (1, "the output makes no crossing at 1 of 7 unseen points and misses the fit by up to "
        "11.50 ps or 1.29 percent where it crosses"),
    (6, "the output makes no crossing at 6 of 7 unseen points and misses the fit by up to "
        "11.50 ps or 1.29 percent where it crosses"),
])
def test_unseen_point_without_an_output_crossing_misses_whatever_the_others_give(missing,
                                                                                  text):
    found = output_at_unseen(output_missing=missing)
    assert cell_model(found, BALANCE, SETTINGS) == ({}, [f"{CELL} data rise: {text}"])


def test_unseen_points_none_of_which_cross_miss_with_their_count():
    found = output_at_unseen(output_missing=7, output_error=None, output_error_relative=None)
    assert cell_model(found, BALANCE, SETTINGS) == (
        {}, [f"{CELL} data rise: the output makes no crossing at 7 of 7 unseen points"])


@pytest.mark.parametrize("figures, text", [
    ({"output_missing": None}, "unseen points give None without an output crossing of 7"),
    ({"output_missing": -1}, "unseen points give -1 without an output crossing of 7"),
    ({"output_missing": True}, "unseen points give True without an output crossing of 7"),
    ({"output_missing": 8}, "unseen points give 8 without an output crossing of 7"),
    ({"output_missing": 0.0}, "unseen points give 0.0 without an output crossing of 7"),
    ({"offsets": 0, "output_missing": 0}, "unseen points give 0 without an output crossing of 0"),
    ({"output_error": None}, OUTPUT_MISS.format("None ps or 1.29 percent")),
    ({"output_error_relative": "0.0129"}, OUTPUT_MISS.format("11.50 ps or '0.0129' percent")),
    ({"output_error": float("nan")}, OUTPUT_MISS.format("nan ps or 1.29 percent")),
    ({"output_error": -1e-15}, OUTPUT_MISS.format("-0.00 ps or 1.29 percent")),
])
def test_garbled_output_figures_at_the_unseen_points_miss(figures, text):
    attributes, misses = cell_model(output_at_unseen(**figures), BALANCE, SETTINGS)
    assert attributes == {}
    assert len(misses) == 1 and misses[0].startswith(f"{CELL} data rise: {text}"), misses


def test_output_figures_missing_from_the_unseen_block_miss():
    found = result()
    for key in ("output_error", "output_error_relative", "output_missing", "offsets"):
        del found["edges"]["fall"]["unseen"][key]
    attributes, misses = cell_model(found, BALANCE, SETTINGS)
    assert attributes == {} and misses == [
        f"{CELL} data fall: unseen points give None without an output crossing of None, not a "
        f"count of points"]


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


@pytest.mark.parametrize("group", ["unseen", "q_check"])
def test_emit_withholds_a_model_at_300_percent(characterised, capsys, group):
    write_family(characterised, "metastability", judged(group, 5e-9, 3.0))
    write_family(characterised, "balance", dict(make_results()["balance"], tau=TAU))
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    miss = MISSES[group].format(error="5000.00", relative="300.00")
    assert capsys.readouterr().err.splitlines() == [
        f"emit: {CELL}: no metastability model: {CELL} data rise: {miss}"]
    with pytest.raises(ModelError, match="no metastability_tau_ps"):
        read_model(characterised / "lib" / "typ" / "bumtbf_typ.lib", CELL)
    report = (characterised / "reports" / "metastability_typ.csv").read_text().splitlines()
    rise = [line for line in report if line.startswith(f"{CELL},rise,")]
    assert len(rise) == 1 and rise[0].endswith(miss.replace(",", ";"))
