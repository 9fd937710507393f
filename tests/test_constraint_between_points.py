import json
import os
import subprocess
import sys

import pytest

from bumtbf import kit, table
from conftest import ROOT, SAMPLE_TABLES as TABLES

LIBERTIES = ("liberty/bumtbf_library_typ.lib", "liberty/bumtbf_sample_typ.lib")

# the centre of one grid cell of the kit's constraint index: constrained pin midway between
# 18.6 and 516.36 ps, related pin midway between 516.36 ps and 1.263 ns
POINT = (0.5 * (18.6e-12 + 516.36e-12), 0.5 * (516.36e-12 + 1.263e-9))


# each table searched at the point by the family's own rules on the kit's netlist, starting
# from the written value
DIRECT = """
import json, sys
from dataclasses import replace
from bumtbf import kit, logic
from bumtbf.bench import Bench
from bumtbf.measure.clear import asynchronous_pins
from bumtbf.measure.constraint import ConstraintBench, ReleaseBench, sensitising_states
from bumtbf.measure.latch import LatchConstraints
from bumtbf.spice import Session

folder, name, items = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
session = Session(folder, kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create(name, "typ", folder, session=session, kit_netlist=True)
width = 16e-12
found = []
for timing_type, pin, related, edge, x, y, written in items:
    kind = timing_type.split("_")[0]
    if kind in ("recovery", "removal"):
        key, _, active = next(item for item in asynchronous_pins(bench.cell) if item[1] == pin)
        searches = ReleaseBench(bench, key, pin, active)
        found.append(getattr(searches, kind)(x, y, written, width))
        continue
    if bench.cell.kind == "latch":
        states = [LatchConstraints(bench)]
    else:
        states = []
        for side, inverted in sensitising_states(bench.cell, pin):
            through = replace(bench.through(pin), side=side)
            states.append((through, inverted))
    values = []
    for state in states:
        if isinstance(state, tuple):
            state = ConstraintBench(*state)
        value = getattr(state, kind)(edge, x, y, written, width)
        values.append(value if kind == "setup" else value[0])
    found.append(max(values))
print(json.dumps(found))
"""


def written_values(path, cell):
    arcs = kit.read_constraint_tables(ROOT / path, cell)
    values = []
    for timing_type, pin, related, edge in TABLES[cell]:
        index_1, index_2, rows = arcs[(timing_type, pin, related)][edge]
        values.append(table.interpolate(index_1, index_2, rows, *POINT))
    return values


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    # the two cells run at once, each in a process with its own libngspice
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    running = {}
    for cell in TABLES:
        items = [[*key, *POINT, value]
                 for key, value in zip(TABLES[cell], written_values(LIBERTIES[0], cell))]
        folder = tmp_path_factory.mktemp(cell)
        running[cell] = subprocess.Popen(
            [sys.executable, "-c", DIRECT, str(folder), cell, json.dumps(items)], cwd=folder,
            env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    found = {}
    for cell, process in running.items():
        stdout, stderr = process.communicate(timeout=1200)
        assert process.returncode == 0, stdout + stderr
        found[cell] = json.loads(stdout.splitlines()[-1])
    return found


@pytest.mark.parametrize("path", LIBERTIES)
@pytest.mark.parametrize("cell", list(TABLES))
def test_interpolated_constraint_within_the_bound_between_grid_points(direct, path, cell):
    misses = []
    for (timing_type, pin, related, edge), measured, written in zip(
            TABLES[cell], direct[cell], written_values(path, cell)):
        bound = max(0.05 * abs(measured), 2e-12)
        if abs(written - measured) > bound:
            misses.append(f"{timing_type} {pin} {edge}: direct {measured * 1e12:.2f} ps, "
                          f"interpolated {written * 1e12:.2f} ps, bound {bound * 1e12:.2f} ps")
    assert not misses, f"{cell} at {POINT[0] * 1e12:.1f} ps, {POINT[1] * 1e12:.1f} ps: " + \
        "; ".join(misses)
