import copy
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bumtbf import kit
from bumtbf.check import constraints
from bumtbf.check.constraints import (CheckError, bisect, common_grid, entries, judge, pulse_width,
                                     widest_entry)
from bumtbf.liberty import write_library
from bumtbf.measure.pulse import pulses
from conftest import make_results

CELL = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"
ROOT = Path(__file__).resolve().parent.parent
CHECK = {"error_pct": 5.0, "error_ps": 2.0}
TOLERANCE = 0.05e-12

# kit index in seconds, made-up setup and hold surfaces
INDEX = [18.6e-12, 516.36e-12, 1.263e-9, 2.5074e-9]
SETUP = {"rise_constraint": lambda x, y: 100e-12 + 0.2 * x - 0.05 * y,
         "fall_constraint": lambda x, y: 120e-12 + 0.25 * x - 0.08 * y}
HOLD = {"rise_constraint": lambda x, y: -50e-12 - 0.1 * x + 0.04 * y,
        "fall_constraint": lambda x, y: -30e-12 - 0.12 * x + 0.05 * y}


def arc(timing_type, functions, pin="D", related_pin="CLK"):
    return {"pin": pin, "related_pin": related_pin, "timing_type": timing_type,
            "template": "CONSTRAINT_4x4", "index_1": list(INDEX), "index_2": list(INDEX),
            "tables": {name: [[function(x, y) for y in INDEX] for x in INDEX]
                       for name, function in functions.items()}}


def families(setup_hold=None, drop=(), recovery=None, pulse=None, extra=()):
    """Every family of sg13g2_dfrbp_1 as emit hands them to the writer."""
    results = make_results()
    found = {"delay": results["delay"], "capacitance": results["capacitance"],
             "clear": results["clear"],
             "constraint": {"arcs": setup_hold if setup_hold is not None else
                            [arc("setup_rising", SETUP), arc("hold_rising", HOLD)]},
             "constraint_recovery": recovery or results["constraint_recovery"],
             "constraint_removal": results["constraint_removal"],
             "pulse": pulse or results["pulse"]}
    found["constraint"]["arcs"] += list(extra)
    for name in drop:
        del found[name]
    return found


def latch_families(setup_type="setup_falling"):
    return {"delay": {"arcs": []},
            "capacitance": {"pins": {
                "GATE": {"rise_capacitance": 2.1e-15, "fall_capacitance": 2.0e-15},
                "D": {"rise_capacitance": 1.4e-15, "fall_capacitance": 1.6e-15}}},
            "constraint": {"arcs": [arc(setup_type, SETUP, related_pin="GATE"),
                                    arc("hold_falling", HOLD, related_pin="GATE")]},
            "pulse": {"arcs": [{"pin": "GATE", "related_pin": "GATE",
                                "timing_type": "min_pulse_width",
                                "template": "mpw_CONSTRAINT_4x4", "index_1": list(INDEX),
                                "index_2": None,
                                "tables": {"rise_constraint": [90e-12 + 1.7 * x
                                                               for x in INDEX]}}]}}


def without_pulse(pin, table=None):
    result = copy.deepcopy(make_results()["pulse"])
    kept = []
    for entry in result["arcs"]:
        if entry["pin"] == pin and table is None:
            continue
        if entry["pin"] == pin:
            entry["tables"].pop(table)
        kept.append(entry)
    result["arcs"] = kept
    return result


def recovery_without_tables():
    result = copy.deepcopy(make_results()["constraint_recovery"])
    result["arcs"][0]["tables"] = {}
    return result


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    corner = kit.corner("typ")
    header = kit.read_header(corner)
    cell = kit.read_cell(CELL, corner)
    latch = kit.read_cell(LATCH, corner)
    folder = tmp_path_factory.mktemp("check")

    def write(name, cell_families, which=cell):
        return write_library(folder / f"{name}.lib", header, corner, [(which, cell_families)])

    rise_setup = arc("setup_rising", {"rise_constraint": SETUP["rise_constraint"]})
    return {
        "both": write("both", families()),
        "hold_only": write("hold_only", families([arc("hold_rising", HOLD)])),
        "rise_only": write("rise_only", families([rise_setup, arc("hold_rising", HOLD)])),
        "no_recovery": write("no_recovery", families(drop=("constraint_recovery",))),
        "recovery_bare": write("recovery_bare", families(recovery=recovery_without_tables())),
        "no_reset_pulse": write("no_reset_pulse", families(pulse=without_pulse("RESET_B"))),
        "no_clock_fall_pulse": write("no_clock_fall_pulse",
                                     families(pulse=without_pulse("CLK", "fall_constraint"))),
        "extra_arc": write("extra_arc", families(extra=[arc("setup_falling", SETUP)])),
        "latch": write("latch", latch_families(), latch),
        "latch_rising": write("latch_rising", latch_families("setup_rising"), latch),
        "folder": folder,
    }


# widest entry

def test_widest_entry_either_edge_larger():
    rise = [[100.0, 110.0], [120.0, 130.0]]
    fall = [[101.0, 110.0], [120.0, 190.0]]
    assert widest_entry(rise, fall) == (1, 1)
    assert widest_entry(fall, rise) == (1, 1)


def test_widest_entry_first_or_last_in_row_order():
    rise = [[100.0, 110.0], [120.0, 130.0]]
    assert widest_entry(rise, [[150.0, 110.0], [121.0, 135.0]]) == (0, 0)
    assert widest_entry(rise, [[101.0, 110.0], [121.0, 180.0]]) == (1, 1)


def test_widest_entry_tie_takes_first():
    rise = [[100.0, 110.0], [120.0, 130.0]]
    fall = [[100.0, 130.0], [100.0, 130.0]]
    assert widest_entry(rise, fall) == (0, 1)
    assert widest_entry(fall, rise) == (0, 1)


def test_entries_add_widest_once():
    table = {"rise": [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
             "fall": [[1.0, 2.0, 3.0], [4.0, 5.0, 9.0]]}
    assert entries([[0, 0], [1, 2]], table) == [(0, 0), (1, 2)]
    table["fall"][0][1] = 7.0
    assert entries([[0, 0], [1, 2]], table) == [(0, 0), (1, 2), (0, 1)]
    with pytest.raises(CheckError, match="outside"):
        entries([[2, 0]], table)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_common_grid_of_tables_refined_apart(first, second):
    # the first edge gained a row at 2 and a column at 15, the second a column at 25
    tables = {first: ([1.0, 2.0, 3.0], [10.0, 15.0, 20.0, 30.0],
                      [[1.0, 9.0, 2.0, 3.0], [4.0, 9.0, 5.0, 6.0], [7.0, 9.0, 8.0, 9.0]]),
              second: ([1.0, 3.0], [10.0, 20.0, 25.0, 30.0],
                       [[1.0, 2.0, 9.0, 3.0], [7.0, 8.0, 9.0, 12.0]])}
    axis_1, axis_2, common = common_grid(tables)
    assert (axis_1, axis_2) == ([1.0, 3.0], [10.0, 20.0, 30.0])
    assert common[first] == [[1.0, 2.0, 3.0], [7.0, 8.0, 9.0]]
    assert common[second] == [[1.0, 2.0, 3.0], [7.0, 8.0, 12.0]]
    assert widest_entry(common["rise"], common["fall"]) == (1, 2)


def test_tables_without_a_common_point_fail():
    tables = {"rise": ([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 4.0]]),
              "fall": ([1.5, 2.5], [10.0, 20.0], [[1.0, 2.0], [3.0, 4.0]])}
    with pytest.raises(CheckError, match="share no index point"):
        common_grid(tables)


def test_fixed_entries_alone_for_one_table():
    assert entries([[0, 0], [1, 2]], {"rise": [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]},
                   widest=False) == [(0, 0), (1, 2)]


@pytest.mark.parametrize("fixed, expected", [([0, 1], [(0,), (1,)]), ([[3]], [(3,)])])
def test_pulse_entries_bare_or_listed(fixed, expected):
    assert entries(fixed, {"rise": [1.0, 2.0, 3.0, 4.0]}, widest=False) == expected


@pytest.mark.parametrize("fixed, message", [([4], "outside"), ([[0, 1]], "not 1 indices"),
                                            ([True], "not 1 indices"), (["0"], "not 1 indices")])
def test_bad_pulse_entries_fail(fixed, message):
    with pytest.raises(CheckError, match=message):
        entries(fixed, {"rise": [1.0, 2.0, 3.0, 4.0]}, widest=False)


# bound

@pytest.mark.parametrize("measured, published, expected, passed", [
    (20.0, 22.0, 2.0, True), (200.0, 190.0, 10.0, True),
    (20.0, 21.99, 2.0, True), (20.0, 22.01, 2.0, False), (20.0, 18.01, 2.0, True),
    (20.0, 17.99, 2.0, False), (39.0, 41.01, 2.0, False), (-39.0, -41.01, 2.0, False),
    (41.0, 43.04, 2.05, True), (41.0, 38.94, 2.05, False),
    (200.0, 209.99, 10.0, True), (200.0, 210.01, 10.0, False), (200.0, 190.01, 10.0, True),
    (200.0, 189.99, 10.0, False), (-200.0, -190.01, 10.0, True), (-200.0, -189.99, 10.0, False),
])
def test_bound(measured, published, expected, passed):
    limit, verdict = judge(published, measured, CHECK)
    assert limit == pytest.approx(expected, rel=1e-12)
    assert verdict is passed


# bisection

@pytest.mark.parametrize("start", [-300.0, 12.0, 400.0])
def test_bisect_setup_side(start):
    boundary = 12.34
    found = bisect(lambda x: x >= boundary, start, 1, 0.05, 4.0, 9, 40)
    assert abs(found - boundary) <= 0.025


@pytest.mark.parametrize("start", [-500.0, -3.0, 250.0])
def test_bisect_hold_side(start):
    boundary = -3.21
    found = bisect(lambda x: x <= boundary, start, -1, 0.05, 4.0, 9, 40)
    assert abs(found - boundary) <= 0.025


def test_bisect_without_bracket_fails():
    with pytest.raises(CheckError, match="no change of outcome"):
        bisect(lambda x: True, 0.0, 1, 0.05, 4.0, 9, 40)
    with pytest.raises(CheckError, match="no change of outcome"):
        bisect(lambda x: x >= 2100.0, 0.0, 1, 0.05, 4.0, 9, 40)


def test_bisect_cap_fails():
    with pytest.raises(CheckError, match="cap of 8"):
        bisect(lambda x: x >= 12.34, 0.0, 1, 0.05, 4.0, 9, 8)


@pytest.mark.parametrize("start", [31.0, 40.0, 100.0])
def test_bisect_floor_passes(start):
    tried = []

    def passes(width):
        tried.append(width)
        return width >= 20.0
    assert bisect(passes, start, 1, 0.05, 4.0, 9, 40, floor=31.0) == 31.0
    assert min(tried) == 31.0


@pytest.mark.parametrize("start", [10.0, 31.0, 80.0])
def test_bisect_floor_just_failing(start):
    found = bisect(lambda width: width >= 31.3, start, 1, 0.05, 4.0, 9, 40, floor=31.0)
    assert abs(found - 31.3) <= 0.025


# outcome

class FakeSearches:
    """Criteria with the signs of ConstraintBench, linear in the offset."""

    def __init__(self, setup, hold, disturbance):
        self.boundaries = {"setup": setup, "hold": hold, "disturbance": disturbance}

    def pushout(self, kind, edge, transition_data, transition_clock):
        boundary = self.boundaries[kind]
        return lambda offset: boundary - offset

    def disturbance(self, edge, transition_data, transition_clock):
        boundary = self.boundaries["disturbance"]
        return lambda offset: boundary - offset


class FakeLatch:
    """Criteria with the signs of LatchConstraints; it has no clock-to-Q pushout, and its
    disturbance boundary may differ with the value stored at the previous closing edge."""

    def __init__(self, setup, disturbance, opposite=None):
        self.setup = setup
        self.holds = {"same": disturbance,
                      "opposite": disturbance if opposite is None else opposite}

    def data_pushout(self, edge, transition_data, transition_clock):
        return lambda offset: self.setup - offset

    def disturbance(self, edge, transition_data, transition_clock, history="same"):
        return lambda offset: self.holds[history] - offset


class FakeRelease:
    """Criteria with the signs of ReleaseBench: recovery pushout, removal as a step."""

    def __init__(self, recovery, removal):
        self.boundaries = {"recovery": recovery, "removal": removal}

    def recovery_criterion(self, transition_release, transition_clock):
        return lambda offset: self.boundaries["recovery"] - offset

    def removal_criterion(self, transition_release, transition_clock):
        return lambda offset: 1.0 if offset <= self.boundaries["removal"] else -1.0


def test_outcome_signs():
    searches = FakeSearches(100e-12, 30e-12, 40e-12)
    setup = constraints.outcome(searches, "setup", "rise", 0.0, 0.0)
    assert setup(101e-12) and not setup(99e-12)
    hold = constraints.outcome(searches, "hold", "rise", 0.0, 0.0)
    assert hold(29e-12) and not hold(31e-12)


@pytest.mark.parametrize("pushout, disturbance, expected", [
    (30e-12, 20e-12, -20e-12), (20e-12, 30e-12, -20e-12)])
def test_hold_takes_stricter_boundary(pushout, disturbance, expected):
    searches = FakeSearches(100e-12, pushout, disturbance)
    measured = constraints.measure(searches, "hold", "fall", 0.0, 0.0, -25e-12, TOLERANCE)
    assert abs(measured - expected) <= 0.025e-12


def test_setup_measured_from_published():
    searches = FakeSearches(137e-12, 0.0, 0.0)
    measured = constraints.measure(searches, "setup", "rise", 0.0, 0.0, 100e-12, TOLERANCE)
    assert abs(measured - 137e-12) <= 0.025e-12


@pytest.mark.parametrize("same, opposite", [(-12e-12, -5e-12), (-5e-12, -12e-12)])
def test_latch_hold_takes_the_stricter_stored_value(same, opposite):
    searches = FakeLatch(84e-12, same, opposite)
    measured = constraints.measure(searches, "hold", "fall", 0.0, 0.0, 0.0, TOLERANCE,
                                   latch=True)
    assert abs(measured - 12e-12) <= 0.025e-12


@pytest.mark.parametrize("kind, expected", [("setup", 84e-12), ("hold", 12e-12)])
def test_latch_setup_by_pushout_and_hold_by_disturbance_alone(kind, expected):
    # the disturbance boundary at offset -12 ps is a hold of +12 ps
    searches = FakeLatch(84e-12, -12e-12)
    measured = constraints.measure(searches, kind, "rise", 0.0, 0.0, 50e-12, TOLERANCE,
                                   latch=True)
    assert abs(measured - expected) <= 0.025e-12


@pytest.mark.parametrize("kind, expected", [("recovery", 131e-12), ("removal", 96e-12)])
def test_release_signs(kind, expected):
    # the kept output holds while the release comes at least 96 ps after the clock edge
    searches = FakeRelease(131e-12, -96e-12)
    measured = constraints.measure(searches, kind, "rise", 0.0, 0.0, 0.0, TOLERANCE)
    assert abs(measured - expected) <= 0.025e-12


# pulse widths

class FakePulses:
    """passes of PulseBench, each pulse with a width of its own."""

    def __init__(self, widths):
        self.widths = widths
        self.tried = []

    def passes(self, pulse, transition, width):
        self.tried.append(width)
        return width >= self.widths[pulse]


@pytest.mark.parametrize("first, second", [(140e-12, 118e-12), (118e-12, 140e-12)])
def test_pulse_width_is_the_widest_of_its_pulses(first, second):
    chosen = ["store 1", "store 0"]
    searches = FakePulses(dict(zip(chosen, (first, second))))
    found = pulse_width(searches, chosen, 18.6e-12, 31e-12, 130e-12, TOLERANCE)
    assert abs(found - 140e-12) <= 0.025e-12


def test_pulse_width_at_the_full_ramp():
    searches = FakePulses({"store 1": 700e-12, "store 0": 852e-12})
    ramp = 516.36e-12 / 0.6
    assert pulse_width(searches, ["store 1", "store 0"], 516.36e-12, ramp, ramp,
                       TOLERANCE) == ramp
    assert min(searches.tried) == ramp


def test_pulse_width_without_pulses_fails():
    with pytest.raises(CheckError, match="no pulse"):
        pulse_width(FakePulses({}), [], 18.6e-12, 31e-12, 130e-12, TOLERANCE)


# arcs and tables against the kit's Liberty

def test_arcs_and_tables_of_the_kit_required(written):
    corner = kit.corner("typ")
    cell = kit.read_cell(CELL, corner)
    arcs = kit.read_constraint_tables(written["both"], CELL)
    found = kit.kit_constraint_arcs(CELL, corner, kit.load_settings())
    assert set(constraints.coverage(cell, arcs, found)) == set(found)

    more = found | {("non_seq_setup_rising", "SET_B", "RESET_B"): {"rise"}}
    with pytest.raises(CheckError, match="no non_seq_setup_rising arc RESET_B->SET_B"):
        constraints.coverage(cell, arcs, more)

    # the check takes a recovery table of either edge, the kit's Liberty requires its own
    recovery = ("recovery_rising", "RESET_B", "CLK")
    moved = arcs | {recovery: {"fall": arcs[recovery]["rise"]}}
    assert recovery in constraints.coverage(cell, moved, {})
    with pytest.raises(CheckError, match="recovery_rising arc CLK->RESET_B has no "
                                         "rise_constraint"):
        constraints.coverage(cell, moved, found)


def garble(written, name, old, new):
    text = written["both"].read_text()
    assert old in text
    path = written["folder"] / name
    path.write_text(text.replace(old, new, 1))
    return path


def failing_inputs(written):
    text = written["both"].read_text()
    row = re.search(r'setup_rising;\s*rise_constraint[^}]*values \( \\\n\s*"([^"]+)"',
                    text).group(1)
    pulse_row = re.search(r'min_pulse_width;\s*rise_constraint[^}]*values \("([^"]+)"',
                          text).group(1)
    return {
        "missing": (written["folder"] / "absent.lib", "no Liberty file"),
        "no setup": (written["hold_only"], "no setup_rising arc CLK->D"),
        "no setup fall": (written["rise_only"], "setup_rising arc CLK->D has no fall_constraint"),
        "no recovery": (written["no_recovery"], "no recovery_rising arc CLK->RESET_B"),
        "recovery bare": (written["recovery_bare"],
                          "recovery_rising arc CLK->RESET_B has no rise_constraint"),
        "no reset pulse": (written["no_reset_pulse"], "no min_pulse_width arc RESET_B->RESET_B"),
        "no clock fall pulse": (written["no_clock_fall_pulse"],
                                "min_pulse_width arc CLK->CLK has no fall_constraint"),
        "unmeasured arc": (written["extra_arc"], "setup_falling arc CLK->D is not measured"),
        "short row": (garble(written, "short.lib", row, row.rsplit(",", 1)[0]), "3 values"),
        "not a number": (garble(written, "word.lib", row, row.replace(",", ", x", 1)),
                         "not a number"),
        "short pulse row": (garble(written, "short_pulse.lib", pulse_row,
                                   pulse_row.rsplit(",", 1)[0]), "2 values"),
        "pulse not a number": (garble(written, "word_pulse.lib", pulse_row,
                                      "nan" + pulse_row[pulse_row.index(","):]), "non-finite"),
        "unparsed": (garble(written, "cut.lib", "cell (", "cell "), "not readable"),
    }


def refuse_session(*args):
    raise AssertionError("a bad input reached the simulator")


@pytest.mark.parametrize("case", ["missing", "no setup", "no setup fall", "no recovery",
                                  "recovery bare", "no reset pulse", "no clock fall pulse",
                                  "unmeasured arc", "short row", "not a number",
                                  "short pulse row", "pulse not a number", "unparsed"])
def test_bad_liberty_fails(written, case, capsys, monkeypatch):
    path, message = failing_inputs(written)[case]
    monkeypatch.setattr(constraints, "Session", refuse_session)
    with pytest.raises(CheckError, match=message):
        constraints.remeasure(path, CELL, "typ", written["folder"] / "run")
    assert constraints.main([str(path), "--cell", CELL, "--corner", "typ"]) == 2
    assert message in capsys.readouterr().err


def test_latch_with_flip_flop_arcs_fails(written):
    with pytest.raises(CheckError, match="no setup_falling arc GATE->D.*setup_rising arc GATE->D "
                                         "is not measured"):
        constraints.remeasure(written["latch_rising"], LATCH, "typ", written["folder"] / "run")


def test_settings_without_pulse_entries_fail(written):
    settings = kit.load_settings()
    del settings["check"]["pulse_entries"]
    with pytest.raises(CheckError, match="no pulse_entries"):
        constraints.remeasure(written["both"], CELL, "typ", written["folder"] / "run", settings)


# whole check with fake benches

def published(path, cell):
    found = {}
    for (timing_type, pin, _), tables in kit.read_constraint_tables(path, cell).items():
        kind = constraints.kind_of(timing_type)
        for edge, (index_1, index_2, rows) in tables.items():
            for i, x in enumerate(index_1):
                if index_2 is None:
                    found[(kind, pin, edge, (x,))] = rows[i]
                    continue
                for j, y in enumerate(index_2):
                    found[(kind, pin, edge, (x, y))] = rows[i][j]
    return found


class Truth:
    """Fake benches of remeasure: the true value of an item is its published value plus the
    step of its kind, and the second pulse of a table is 15 ps narrower than the first.

    A flip-flop's hold by the disturbance of the kept output lies at the published value plus
    the disturbance step, which by default is 10 ps looser than the hold step.
    """

    def __init__(self, path, cell, steps):
        self.values = published(path, cell)
        self.steps = steps
        self.groups = []

    def value(self, kind, pin, edge, transitions):
        return self.values[(kind, pin, edge, tuple(transitions))] + self.steps.get(kind, 0.0)

    def disturbance(self, pin, edge, transitions):
        step = self.steps.get("disturbance", self.steps.get("hold", 0.0) - 10e-12)
        return self.values[("hold", pin, edge, tuple(transitions))] + step

    def __call__(self, bench, group):
        self.groups.append(group)
        cell = bench.cell
        truth = self

        class Data:
            def pushout(self, kind, edge, transition_data, transition_clock):
                value = truth.value(kind, cell.data_pin, edge, (transition_data, transition_clock))
                return (lambda offset: value - offset) if kind == "setup" \
                    else (lambda offset: -value - offset)

            def data_pushout(self, edge, transition_data, transition_clock):
                return self.pushout("setup", edge, transition_data, transition_clock)

            def disturbance(self, edge, transition_data, transition_clock, history="same"):
                if cell.kind == "latch":
                    return self.pushout("hold", edge, transition_data, transition_clock)
                value = truth.disturbance(cell.data_pin, edge, (transition_data, transition_clock))
                return lambda offset: -value - offset

        class Release:
            def recovery_criterion(self, transition_release, transition_clock):
                value = truth.value("recovery", group[2], "rise",
                                    (transition_release, transition_clock))
                return lambda offset: value - offset

            def removal_criterion(self, transition_release, transition_clock):
                value = truth.value("removal", group[2], "rise",
                                    (transition_release, transition_clock))
                return lambda offset: 1.0 if offset <= -value else -1.0

        class Pulses:
            def passes(self, pulse, transition, width):
                edge = "rise" if pulse.level else "fall"
                chosen = pulses(cell)[(pulse.pin, f"{edge}_constraint")]
                value = truth.value("min_pulse_width", pulse.pin, edge, (transition,))
                narrower = 15e-12 if chosen.index(pulse) == 1 else 0.0
                return width >= value - narrower

        if group[0] == "data":
            return Data()
        return Pulses() if group == "pulse" else Release()


def run_faked(monkeypatch, path, cell, steps, tmp_path, capsys):
    truth = Truth(path, cell, steps)
    monkeypatch.setattr(constraints, "open_searches", truth)
    monkeypatch.setattr(constraints, "Session", lambda *args: None)
    report = tmp_path / "report.json"
    code = constraints.main([str(path), "--cell", cell, "--corner", "typ", "--report",
                             str(report), "--run-dir", str(tmp_path / "run")])
    items = {constraints.item_name(item): item
             for item in json.loads(report.read_text())["items"]}
    return code, items, truth, capsys.readouterr()


STEPS = {"setup": 1e-12, "hold": -1.5e-12, "recovery": 3e-12, "removal": -2e-12,
         "min_pulse_width": 0.5e-12}


def test_every_kind_of_the_flip_flop_measured(written, monkeypatch, tmp_path, capsys):
    code, items, truth, output = run_faked(monkeypatch, written["both"], CELL, STEPS, tmp_path,
                                           capsys)
    assert code == 0, output.out + output.err
    assert truth.groups == [("data", "D"), ("release", "clear", "RESET_B", 0), "pulse"]

    # fixed entries, and the widest of setup and hold
    expected = [f"{kind} D {edge} [{entry}]"
                for kind, widest in (("setup", "3,0"), ("hold", "0,3"))
                for entry in ("0,0", "1,2", widest) for edge in ("rise", "fall")]
    expected += [f"{kind} RESET_B rise [{entry}]" for kind in ("recovery", "removal")
                 for entry in ("0,0", "1,2")]
    expected += [f"min_pulse_width {pin} {edge} [{entry}]"
                 for pin, edge in (("CLK", "rise"), ("CLK", "fall"), ("RESET_B", "fall"))
                 for entry in (0, 1)]
    assert sorted(items) == sorted(expected)
    for name, item in items.items():
        step = STEPS[item["kind"]] * 1e12
        assert item["measured_ps"] == pytest.approx(item["published_ps"] + step, abs=0.03), name
        assert item["passed"], name
    assert "recovery RESET_B rise [1,2]: published" in output.out
    assert "constraints: 22 passed, 0 failed" in output.out


def test_latch_kinds_measured(written, monkeypatch, tmp_path, capsys):
    code, items, truth, output = run_faked(monkeypatch, written["latch"], LATCH, STEPS,
                                           tmp_path, capsys)
    assert code == 0, output.out + output.err
    assert truth.groups == [("data", "D"), "pulse"]
    assert {name.split(" [")[0] for name in items} == {
        "setup D rise", "setup D fall", "hold D rise", "hold D fall",
        "min_pulse_width GATE rise"}
    for name, item in items.items():
        step = STEPS[item["kind"]] * 1e12
        assert item["measured_ps"] == pytest.approx(item["published_ps"] + step, abs=0.03), name


def step_to_bound(published_ps, side, margin):
    """Step from the published value to a measured one whose error is the bound plus margin."""
    low, high = 0.0, 1e4
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle - constraints.bound(published_ps + side * middle, CHECK) < margin:
            low = middle
        else:
            high = middle
    return side * low


@pytest.mark.parametrize("kind, item", [
    ("setup", "setup D fall [3,0]"), ("hold", "hold D fall [1,2]"),
    ("recovery", "recovery RESET_B rise [1,2]"), ("removal", "removal RESET_B rise [0,0]"),
    ("min_pulse_width", "min_pulse_width RESET_B fall [1]")])
@pytest.mark.parametrize("side", [1, -1])
def test_just_past_the_bound_fails(written, monkeypatch, tmp_path, capsys, kind, item, side):
    published_ps = run_faked(monkeypatch, written["both"], CELL, {}, tmp_path,
                             capsys)[1][item]["published_ps"]
    for margin in (-0.25, 0.25):
        step = step_to_bound(published_ps, side, margin)
        found = run_faked(monkeypatch, written["both"], CELL, {kind: step * 1e-12}, tmp_path,
                          capsys)[1][item]
        assert found["measured_ps"] == pytest.approx(published_ps + step, abs=0.03)
        assert found["passed"] is (margin < 0), (found, margin)


@pytest.mark.parametrize("hold, disturbance", [(-1.5e-12, 1.2e-12), (1.2e-12, -1.5e-12)])
def test_flip_flop_hold_is_the_stricter_of_pushout_and_disturbance(
        written, monkeypatch, tmp_path, capsys, hold, disturbance):
    steps = dict(STEPS, hold=hold, disturbance=disturbance)
    code, items, _, output = run_faked(monkeypatch, written["both"], CELL, steps, tmp_path,
                                       capsys)
    assert code == 0, output.out + output.err
    holds = {name: item for name, item in items.items() if item["kind"] == "hold"}
    assert len(holds) == 6
    for name, item in holds.items():
        assert item["measured_ps"] == pytest.approx(item["published_ps"] + 1.2, abs=0.03), name


@pytest.mark.parametrize("side", [1, -1])
def test_disturbance_just_past_the_bound_fails(written, monkeypatch, tmp_path, capsys, side):
    item = "hold D fall [1,2]"
    published_ps = run_faked(monkeypatch, written["both"], CELL, {}, tmp_path,
                             capsys)[1][item]["published_ps"]
    for margin in (-0.25, 0.25):
        step = step_to_bound(published_ps, side, margin)
        # the pushout's hold lies 50 ps below, so the disturbance alone sets the hold
        steps = {"hold": -50e-12, "disturbance": step * 1e-12}
        found = run_faked(monkeypatch, written["both"], CELL, steps, tmp_path, capsys)[1][item]
        assert found["measured_ps"] == pytest.approx(published_ps + step, abs=0.03)
        assert found["passed"] is (margin < 0), (found, margin)


def test_failed_item_exits_one(written, monkeypatch, tmp_path, capsys):
    code, items, _, output = run_faked(monkeypatch, written["both"], CELL,
                                       dict(STEPS, removal=-9e-12), tmp_path, capsys)
    assert code == 1
    failed = [name for name, item in items.items() if not item["passed"]]
    assert failed == ["removal RESET_B rise [0,0]", "removal RESET_B rise [1,2]"]
    assert "removal RESET_B rise [0,0]: published" in output.out
    assert "FAILED" in output.out
    assert "constraints: 20 passed, 2 failed" in output.out


# one real item, in a process of its own since libngspice loads once per process

REAL = """
import json, sys
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.check import constraints
from bumtbf.measure.constraint import ConstraintBench
from bumtbf.spice import Session

run_dir = sys.argv[1]
settings = kit.load_settings()
session = Session(run_dir, kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", run_dir, settings, session, kit_netlist=True)
searches = ConstraintBench(bench)
transition = 18.6e-12
searched = searches.setup("rise", transition, transition, 100e-12)
bisected = constraints.measure(searches, "setup", "rise", transition, transition, searched,
                               settings["check"]["tolerance_ps"] * 1e-12)
print(json.dumps({"bisected": bisected, "searched": searched, "runs": bench.runs}))
"""


def test_real_setup_item_matches_search(tmp_path):
    done = subprocess.run([sys.executable, "-c", REAL, str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    result = json.loads(done.stdout.strip().splitlines()[-1])
    settings = kit.load_settings()
    agreement = (settings["check"]["tolerance_ps"] + settings["constraint"]["tolerance_ps"]) * 1e-12
    assert 50e-12 < result["bisected"] < 300e-12
    assert abs(result["bisected"] - result["searched"]) <= agreement


def test_scan_cell_expects_setup_and_hold_of_every_launch_input():
    cell = kit.read_cell("sg13g2_sdfrbpq_1", kit.corner("typ"))
    expected = constraints.expected_arcs(cell)
    for pin in ("D", "SCD", "SCE"):
        for kind in ("setup_rising", "hold_rising"):
            assert expected[(kind, pin, "CLK")] == {"rise", "fall"}
    assert ("recovery_rising", "RESET_B", "CLK") in expected


def test_preset_cell_expects_non_seq_of_the_winning_release():
    cell = kit.read_cell("sg13g2_sdfbbp_1", kit.corner("typ"))
    expected = constraints.expected_arcs(cell)
    non_seq = sorted(key for key in expected if key[0].startswith("non_seq"))
    assert non_seq == [("non_seq_hold_rising", "SET_B", "RESET_B"),
                       ("non_seq_setup_rising", "SET_B", "RESET_B")]
    assert constraints.kind_of("non_seq_setup_rising") == "non_seq_setup"


def test_unknown_clear_preset_var_stops_the_check():
    cell = kit.read_cell("sg13g2_sdfbbp_1", kit.corner("typ"))
    cell.storage = dict(cell.storage, clear_preset_var1="X")
    with pytest.raises(CheckError, match="not H or L"):
        constraints.expected_arcs(cell)


@pytest.mark.parametrize("kind, levels, expected", [
    ("setup", (80e-12, 95e-12), 95e-12), ("setup", (95e-12, 80e-12), 95e-12),
    ("hold", (80e-12, 95e-12), -80e-12), ("hold", (95e-12, 80e-12), -80e-12)])
def test_non_seq_takes_the_larger_clock_level(kind, levels, expected):
    # the other kind's boundaries lie 40 ps off, so a criterion of the wrong kind shows
    boundaries = {"setup": (40e-12, 55e-12), "hold": (40e-12, 55e-12), kind: levels}

    class Searches:
        def criterion(self, kind_, clock, *transitions):
            boundary = boundaries[kind_][clock]
            return lambda offset: 1.0 if offset < boundary else -1.0

    published = expected + 3e-12
    found = constraints.non_seq_boundary(Searches(), kind, (18.6e-12, 18.6e-12), published,
                                         0.05e-12)
    assert found == pytest.approx(expected, abs=0.1e-12)


# bad arguments, refused before any run

SAMPLE = ROOT / "liberty" / "bumtbf_sample_typ.lib"


def refused(main, arguments, capsys):
    """The stderr line of a check that must refuse its arguments with status 2."""
    status = main(arguments)
    error = capsys.readouterr().err
    assert status == 2, error
    assert error.count("\n") == 1 and "Traceback" not in error, error
    return error


def making_session(run_dir, *args):
    # the real session makes its run folder first
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    raise AssertionError("a bad input reached the simulator")


@pytest.mark.parametrize("report, message", [
    ("afile/r.json", "afile is not a folder"),
    ("folder", "--report folder is a folder, a file path is expected"),
    ("", "--report '' names no file, a file path is expected"),
    ("copy.lib", "--report copy.lib is the Liberty"),
])
def test_report_path_refused_before_any_run(written, tmp_path, monkeypatch, capsys, report,
                                            message):
    (tmp_path / "afile").write_text("kept\n")
    (tmp_path / "folder").mkdir()
    liberty = tmp_path / "copy.lib"
    liberty.write_text(written["both"].read_text())
    monkeypatch.setattr(constraints, "Session", refuse_session)
    monkeypatch.setattr(constraints, "open_searches", refuse_session)
    monkeypatch.chdir(tmp_path)
    error = refused(constraints.main, [str(liberty), "--cell", CELL, "--corner", "typ",
                                       "--report", report], capsys)
    assert error.startswith("constraints: cannot run: ") and message in error, error
    assert sorted(path.name for path in tmp_path.iterdir()) == ["afile", "copy.lib", "folder"]
    assert (tmp_path / "afile").read_text() == "kept\n"
    assert liberty.read_text() == written["both"].read_text()
    assert not any((tmp_path / "folder").iterdir())


def test_report_written_whole_beside_the_summary(written, monkeypatch, tmp_path, capsys):
    code, items, _, output = run_faked(monkeypatch, written["both"], CELL, STEPS, tmp_path,
                                       capsys)
    assert code == 0 and len(items) == 22
    assert output.out.endswith("constraints: 22 passed, 0 failed\n")
    assert not list(tmp_path.glob("*.partial"))


@pytest.mark.parametrize("corner, old, new, message", [
    ("slow", None, None, "has nom_voltage 1.2, corner slow has 1.08"),
    ("fast", None, None, "has nom_voltage 1.2, corner fast has 1.32"),
    ("typ", "nom_voltage : 1.2;", "nom_voltage : 1.08;", "has nom_voltage 1.08, corner typ has 1.2"),
    ("typ", "nom_temperature : 25;", "nom_temperature : 125;",
     "has nom_temperature 125, corner typ has 25"),
    ("typ", "nom_voltage : 1.2;", "", "has no nom_voltage"),
])
def test_liberty_of_another_corner_refused(written, tmp_path, monkeypatch, capsys, corner, old,
                                           new, message):
    path = written["both"]
    if old is not None:
        path = garble(written, f"corner_{corner}_{len(new)}.lib", old, new)
    monkeypatch.setattr(constraints, "Session", refuse_session)
    with pytest.raises(CheckError, match=message):
        constraints.remeasure(path, CELL, corner, tmp_path / "run")
    error = refused(constraints.main, [str(path), "--cell", CELL, "--corner", corner], capsys)
    assert message in error


@pytest.mark.parametrize("cell, message", [
    ("", "--cell '' is empty, a cell name is expected"),
    (" ", "--cell ' ' is empty, a cell name is expected"),
    (f"{CELL},{LATCH}", f"--cell '{CELL},{LATCH}' names 2 cells, a cell name is expected"),
    (f"{CELL},", f"--cell '{CELL},' holds an empty name, a cell name is expected"),
    ("sg13g2_nocell_1", "unknown cell 'sg13g2_nocell_1', not in the kit's netlist "),
])
def test_cell_refused_by_name(written, monkeypatch, capsys, cell, message):
    monkeypatch.setattr(constraints, "Session", refuse_session)
    error = refused(constraints.main, [str(written["both"]), "--cell", cell, "--corner", "typ"],
                    capsys)
    assert message in error, error
    if message.startswith("unknown"):
        assert error.rstrip().endswith("sg13g2_stdcell.spice"), error


@pytest.mark.parametrize("run_dir, message", [
    ("afile", "--run-dir afile is a file, a folder is expected"),
    ("afile/run", "--run-dir afile/run cannot be made: "),
    ("", "--run-dir '' names no folder, a folder is expected"),
])
def test_run_dir_that_cannot_be_a_folder_refused(written, tmp_path, monkeypatch, capsys, run_dir,
                                                 message):
    (tmp_path / "afile").write_text("kept\n")
    monkeypatch.setattr(constraints, "Session", making_session)
    monkeypatch.chdir(tmp_path)
    error = refused(constraints.main, [str(written["both"]), "--cell", CELL, "--corner", "typ",
                                       "--run-dir", run_dir], capsys)
    assert message in error, error
    assert (tmp_path / "afile").read_text() == "kept\n"


# signals

def signalled(tmp_path, arguments, marker, number, code=None):
    """Status, stderr lines and the leftovers in TMPDIR of a check that is sent a signal once
    a file matching marker appears under TMPDIR."""
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch), PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       PYTHONPATH=str(ROOT))
    command = [sys.executable, "-c", code] if code else [sys.executable, "-m", *arguments]
    with (tmp_path / "stdout").open("w") as stdout, (tmp_path / "stderr").open("w") as stderr:
        process = subprocess.Popen(command, cwd=tmp_path, env=environment, stdout=stdout,
                                   stderr=stderr)
        try:
            deadline = time.monotonic() + 120
            while not list(scratch.glob(marker)) and process.poll() is None \
                    and time.monotonic() < deadline:
                time.sleep(0.02)
            assert process.poll() is None, (tmp_path / "stderr").read_text()
            assert list(scratch.glob(marker)), "the check did not start"
            process.send_signal(number)
            process.wait(timeout=60)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    lines = (tmp_path / "stderr").read_text().splitlines()
    return process.returncode, lines, sorted(path.name for path in scratch.iterdir())


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM, signal.SIGHUP],
                         ids=["sigint", "sigterm", "sighup"])
def test_signal_ends_the_check_and_removes_its_run_folder(tmp_path, number):
    status, lines, left = signalled(
        tmp_path, ["bumtbf.check.constraints", str(SAMPLE), "--cell", LATCH, "--corner", "typ"],
        "bumtbf_check_*/capture.sp", number)
    assert status == 128 + number, lines
    assert lines == [f"constraints: interrupted by {signal.Signals(number).name}, "
                     f"its temporary run folder removed"]
    assert left == []


def test_signal_keeps_a_given_run_folder(tmp_path):
    run_dir = tmp_path / "tmp" / "run"
    status, lines, left = signalled(
        tmp_path, ["bumtbf.check.constraints", str(SAMPLE), "--cell", LATCH, "--corner", "typ",
                   "--run-dir", str(run_dir)], "run/capture.sp", signal.SIGTERM)
    assert status == 128 + signal.SIGTERM, lines
    assert lines == [f"constraints: interrupted by SIGTERM, decks kept in {run_dir}"]
    assert left == ["run"] and (run_dir / "capture.sp").is_file()


# the kinds that --kinds names

def test_kinds_parsed_and_unknown_refused():
    from bumtbf.check.common import InputError
    assert constraints.parse_kinds(None) is None
    assert constraints.parse_kinds("setup, hold,setup") == ["setup", "hold"]
    for text in ("", ",", "setup,holds", "nokind"):
        with pytest.raises(InputError, match="--kinds"):
            constraints.parse_kinds(text)


def planned_items():
    def item(kind):
        return {"kind": kind, "pin": "D"}
    return [(("data", "D"), [item("setup"), item("hold"), item("setup")]),
            (("release", "clear", "RESET_B", 0), [item("recovery"), item("removal")]),
            ("pulse", [item("min_pulse_width")])]


def test_only_the_kinds_named_are_measured():
    planned = planned_items()
    assert constraints.only_kinds(planned, None, "cell") is planned
    chosen = constraints.only_kinds(planned, ["setup"], "cell")
    assert chosen == [(("data", "D"), [{"kind": "setup", "pin": "D"}] * 2)]
    chosen = constraints.only_kinds(planned, ["removal", "min_pulse_width"], "cell")
    assert [group for group, _ in chosen] == [("release", "clear", "RESET_B", 0), "pulse"]


def test_a_kind_without_a_table_fails():
    with pytest.raises(CheckError, match="sg13g2_dlhq_1 has no non_seq_hold table"):
        constraints.only_kinds(planned_items(), ["setup", "non_seq_hold"], "sg13g2_dlhq_1")

