import json
import os
import subprocess
import sys

import pytest

from bumtbf import kit, table
from conftest import ROOT, SAMPLE_TABLES as TABLES

LIBERTIES = ("liberty/bumtbf_library_typ.lib", "liberty/bumtbf_sample_typ.lib")
ERROR_PCT, ERROR_PS = 5.0, 2.0

# each item is run on the kit's netlist at both ends of the values that the bound allows,
# with the criteria of the family's own rules, and searched from the written value where it
# lies outside
DIRECT = """
import json, sys
from dataclasses import replace
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure.clear import asynchronous_pins
from bumtbf.measure.constraint import ConstraintBench, ReleaseBench, sensitising_states
from bumtbf.measure.latch import LatchConstraints
from bumtbf.spice import Session

folder, name, items = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
session = Session(folder, kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create(name, "typ", folder, session=session, kit_netlist=True)
found, made = [], {}
for timing_type, pin, related, edge, x, y, written, low, high in items:
    kind = timing_type.split("_")[0]
    sign = 1 if kind in ("setup", "recovery") else -1

    # one search object a table, so that each deck is loaded once for it
    key = (timing_type, pin, edge)
    if key not in made:
        made.clear()
        if kind in ("recovery", "removal"):
            clear_key, _, active = next(item for item in asynchronous_pins(bench.cell)
                                        if item[1] == pin)
            made[key] = [ReleaseBench(bench, clear_key, pin, active)]
        elif bench.cell.kind == "latch":
            made[key] = [LatchConstraints(bench)]
        else:
            made[key] = [ConstraintBench(replace(bench.through(pin), side=side), inverted)
                         for side, inverted in sensitising_states(bench.cell, pin)]
    states = made[key]

    def criteria(state):
        if kind in ("recovery", "removal"):
            return [getattr(state, kind + "_criterion")(x, y)]
        return state.criteria(kind, edge, x, y)

    # the table takes the largest entry over the states
    def above(value):
        for state in states:
            runs = [criterion(sign * value) for criterion in criteria(state)]
            if sign > 0 and all(run > 0 for run in runs):
                return True
            if sign < 0 and any(run <= 0 for run in runs):
                return True
        return False

    entry = {"above_high": above(high), "above_low": above(low), "needed": None}
    if entry["above_high"] or not entry["above_low"]:
        values = []
        for state in states:
            arguments = (x, y, written, 16e-12)
            if kind not in ("recovery", "removal"):
                arguments = (edge, *arguments)
            value = getattr(state, kind)(*arguments)
            values.append(value[0] if isinstance(value, tuple) else value)
        entry["needed"] = max(values)
    found.append(entry)
print(json.dumps(found))
"""


def allowed(written):
    """The entries whose error against the written value is within 5 percent of the entry
    or 2 ps, whichever is larger."""
    share, floor = ERROR_PCT / 100, ERROR_PS * 1e-12
    if written >= 0:
        return min(written - floor, written / (1 + share)), max(written + floor,
                                                                 written / (1 - share))
    return min(written - floor, written / (1 - share)), max(written + floor,
                                                             written / (1 + share))


def midpoints(index_1, index_2):
    """Midpoints of the index intervals along the clock axis at the first data transition,
    and along the data axis at the first clock transition."""
    along_clock = [(index_1[0], 0.5 * (low + high)) for low, high in zip(index_2, index_2[1:])]
    along_data = [(0.5 * (low + high), index_2[0]) for low, high in zip(index_1, index_1[1:])]
    return along_clock + along_data


def items(path, cell):
    arcs = kit.read_constraint_tables(ROOT / path, cell)
    found = []
    for timing_type, pin, related, edge in TABLES[cell]:
        index_1, index_2, rows = arcs[(timing_type, pin, related)][edge]
        for x, y in midpoints(index_1, index_2):
            written = table.interpolate(index_1, index_2, rows, x, y)
            found.append((timing_type, pin, related, edge, x, y, written, *allowed(written)))
    return found


def test_allowed_values_hold_the_bound_at_their_ends():
    for written in (100e-12, -100e-12, 20e-12, -20e-12, 0.0):
        low, high = allowed(written)
        for value in (low, high):
            assert abs(written - value) == pytest.approx(
                max(ERROR_PCT / 100 * abs(value), ERROR_PS * 1e-12), rel=1e-9)
    assert allowed(100e-12) == pytest.approx((100e-12 / 1.05, 100e-12 / 0.95))
    assert allowed(-100e-12) == pytest.approx((-100e-12 / 0.95, -100e-12 / 1.05))
    assert allowed(10e-12) == pytest.approx((8e-12, 12e-12))


def test_midpoints_follow_each_axis_of_the_table():
    assert midpoints([1, 3, 7], [10, 20, 40]) == [(1, 15), (1, 30), (2, 10), (5, 10)]


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    # the two cells run at once, each in a process with its own libngspice
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    running, wanted = {}, {}
    for cell in TABLES:
        wanted[cell] = sorted({item for path in LIBERTIES for item in items(path, cell)},
                              key=lambda item: (TABLES[cell].index(item[:4]), item[4:6]))
        folder = tmp_path_factory.mktemp(cell)
        running[cell] = subprocess.Popen(
            [sys.executable, "-c", DIRECT, str(folder), cell, json.dumps(wanted[cell])],
            cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
            text=True)
    found = {}
    for cell, process in running.items():
        stdout, stderr = process.communicate()
        assert process.returncode == 0, stdout + stderr
        found[cell] = dict(zip(wanted[cell], json.loads(stdout.splitlines()[-1])))
    return found


@pytest.mark.parametrize("path", LIBERTIES)
@pytest.mark.parametrize("cell", list(TABLES))
def test_constraint_within_the_bound_at_the_midpoints_of_the_first_rows(direct, path, cell):
    misses = []
    for item in items(path, cell):
        timing_type, pin, _, edge, x, y, written, *_ = item
        entry = direct[cell][item]
        if entry["above_high"] or not entry["above_low"]:
            needed = entry["needed"]
            misses.append(f"{timing_type} {pin} {edge} at {x * 1e12:.1f} ps, "
                          f"{y * 1e12:.1f} ps: needed {needed * 1e12:.2f} ps, written "
                          f"{written * 1e12:.2f} ps")
    assert not misses, f"{cell} in {path}: " + "; ".join(misses)
