import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bumtbf import kit
from bumtbf.check import constraints
from bumtbf.check.constraints import CheckError, bisect, entries, judge, widest_entry
from bumtbf.liberty import write_library

CELL = "sg13g2_dfrbp_1"
ROOT = Path(__file__).resolve().parent.parent
CHECK = {"error_pct": 5.0, "error_ps": 2.0}

# the kit's constraint index in seconds, and made-up setup and hold surfaces
INDEX = [18.6e-12, 516.36e-12, 1.263e-9, 2.5074e-9]
SETUP = {"rise_constraint": lambda x, y: 100e-12 + 0.2 * x - 0.05 * y,
         "fall_constraint": lambda x, y: 120e-12 + 0.25 * x - 0.08 * y}
HOLD = {"rise_constraint": lambda x, y: -50e-12 - 0.1 * x + 0.04 * y,
        "fall_constraint": lambda x, y: -30e-12 - 0.12 * x + 0.05 * y}


def arc(timing_type, functions):
    return {"pin": "D", "related_pin": "CLK", "timing_type": timing_type,
            "template": "CONSTRAINT_4x4", "index_1": list(INDEX), "index_2": list(INDEX),
            "tables": {name: [[function(x, y) for y in INDEX] for x in INDEX]
                       for name, function in functions.items()}}


def families(arcs):
    return {"delay": {"arcs": []}, "constraint": {"arcs": arcs},
            "capacitance": {"pins": {
                "CLK": {"rise_capacitance": 3.1e-15, "fall_capacitance": 2.5e-15},
                "D": {"rise_capacitance": 1.4e-15, "fall_capacitance": 1.7e-15},
                "RESET_B": {"rise_capacitance": 5.2e-15, "fall_capacitance": 5.0e-15}}}}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    corner = kit.corner("typ")
    header = kit.read_header(corner)
    cell = kit.read_cell(CELL, corner)
    folder = tmp_path_factory.mktemp("check")
    both = write_library(folder / "both.lib", header, corner,
                         [(cell, families([arc("setup_rising", SETUP),
                                           arc("hold_rising", HOLD)]))])
    hold_only = write_library(folder / "hold_only.lib", header, corner,
                              [(cell, families([arc("hold_rising", HOLD)]))])
    rise_only = write_library(folder / "rise_only.lib", header, corner,
                              [(cell, families([arc("setup_rising",
                                                    {"rise_constraint": SETUP["rise_constraint"]}),
                                                arc("hold_rising", HOLD)]))])
    return {"both": both, "hold_only": hold_only, "rise_only": rise_only, "folder": folder}


# choice of the widest entry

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


# bound: 5 percent of the measured value or 2 ps, whichever is larger

@pytest.mark.parametrize("measured, published, passed", [
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),
    (200.0, 209.99, True), (200.0, 210.01, False), (200.0, 190.01, True),
    (200.0, 189.99, False), (-200.0, -190.01, True), (-200.0, -189.99, False),
])
def test_bound(measured, published, passed):
    limit, verdict = judge(published, measured, CHECK)
    assert limit == max(0.05 * abs(measured), 2.0)
    assert verdict is passed


# bisection on a pass or fail outcome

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


# outcome from the characteriser's criteria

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
    measured = constraints.measure(searches, "hold", "fall", 0.0, 0.0, -25e-12, 0.05e-12)
    assert abs(measured - expected) <= 0.025e-12


def test_setup_measured_from_published():
    searches = FakeSearches(137e-12, 0.0, 0.0)
    measured = constraints.measure(searches, "setup", "rise", 0.0, 0.0, 100e-12, 0.05e-12)
    assert abs(measured - 137e-12) <= 0.025e-12


# reading the written Liberty

def test_tables_read_in_seconds(written):
    tables = constraints.read_tables(written["both"], CELL, "D", "CLK")
    assert tables["setup"]["index_1"] == pytest.approx(INDEX, rel=1e-5)
    assert tables["setup"]["rise"][1][2] == pytest.approx(
        SETUP["rise_constraint"](INDEX[1], INDEX[2]), rel=1e-5)
    assert tables["hold"]["fall"][3][0] == pytest.approx(
        HOLD["fall_constraint"](INDEX[3], INDEX[0]), rel=1e-5)


def test_time_unit_followed(written):
    text = written["both"].read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    path = written["folder"] / "picoseconds.lib"
    path.write_text(text)
    tables = constraints.read_tables(path, CELL, "D", "CLK")
    assert tables["setup"]["rise"][0][0] == pytest.approx(
        1e-3 * SETUP["rise_constraint"](INDEX[0], INDEX[0]), rel=1e-5)


def garble(written, name, old, new):
    text = written["both"].read_text()
    assert old in text
    path = written["folder"] / name
    path.write_text(text.replace(old, new, 1))
    return path


def failing_inputs(written):
    text = written["both"].read_text()
    row = re.search(r'values \( \\\n\s*"([^"]+)"', text).group(1)
    return {
        "missing": (written["folder"] / "absent.lib", "no Liberty file"),
        "no setup": (written["hold_only"], "no setup_rising arc"),
        "no setup fall": (written["rise_only"], "no sg13g2_dfrbp_1 setup_rising fall_constraint"),
        "short row": (garble(written, "short.lib", row, row.rsplit(",", 1)[0]), "3 values"),
        "not a number": (garble(written, "word.lib", row, row.replace(",", ", x", 1)),
                         "not a number"),
        "unparsed": (garble(written, "cut.lib", "cell (", "cell "), "not readable"),
    }


@pytest.mark.parametrize("case", ["missing", "no setup", "no setup fall", "short row",
                                  "not a number", "unparsed"])
def test_bad_liberty_fails(written, case, capsys):
    path, message = failing_inputs(written)[case]
    with pytest.raises(CheckError, match=message):
        constraints.remeasure(path, CELL, "typ", written["folder"] / "run")
    assert constraints.main([str(path), "--cell", CELL, "--corner", "typ"]) != 0
    assert message in capsys.readouterr().err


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
