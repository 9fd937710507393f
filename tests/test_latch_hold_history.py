import json
import os
import subprocess
import sys

import pytest

from bumtbf import kit, table
from conftest import ROOT

LATCH = "sg13g2_dlhq_1"
LIBERTIES = ("liberty/bumtbf_library_typ.lib", "liberty/bumtbf_sample_typ.lib")

# entries of the hold of sg13g2_dlhq_1: data edge, D transition, GATE transition
ENTRIES = [("fall", 18.6e-12, 18.6e-12), ("fall", 516.36e-12, 1.263e-9),
           ("fall", 2.5074e-9, 2.5074e-9), ("rise", 18.6e-12, 2.5074e-9)]

# the hold boundary with the value opposite to the kept one stored at the previous closing
# edge of GATE (d0 apart from d1), by the manual's disturbance rule, run on the kit's netlist
OPPOSITE = """
import json, math, sys
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure import capture, constraint, latch
from bumtbf.spice import Session

folder, entries = sys.argv[1], json.loads(sys.argv[2])
session = Session(folder, kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dlhq_1", "typ", folder, session=session)
searches = latch.LatchConstraints(bench)
settings = bench.settings["constraint"]
limit = settings["disturbance"] * bench.vdd
found = []
for edge, transition_data, transition_clock, written in entries:
    levels = capture.LEVELS[("hold", edge)]

    def criterion(offset):
        run = capture.run(bench, levels, transition_data, transition_clock, offset,
                          searches.window(), searches.load)
        return -math.log(run.peak(levels[1]) / limit)

    found.append(-constraint.search(criterion, -written, settings))
print(json.dumps(found))
"""


def written_holds(path):
    tables = kit.read_constraint_tables(ROOT / path, LATCH)[("hold_falling", "D", "GATE")]
    holds = []
    for edge, transition_data, transition_clock in ENTRIES:
        index_1, index_2, rows = tables[edge]
        holds.append(table.interpolate(index_1, index_2, rows, transition_data,
                                       transition_clock))
    return holds


@pytest.fixture(scope="module")
def opposite(tmp_path_factory):
    written = written_holds(LIBERTIES[0])
    entries = [[*entry, value] for entry, value in zip(ENTRIES, written)]
    folder = tmp_path_factory.mktemp("history")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", OPPOSITE, str(folder), json.dumps(entries)],
                          cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(done.stdout.splitlines()[-1])


@pytest.mark.parametrize("path", LIBERTIES)
def test_written_hold_covers_the_opposite_history(opposite, path):
    short = []
    for (edge, transition_data, transition_clock), needed, written in zip(
            ENTRIES, opposite, written_holds(path)):
        bound = max(0.05 * abs(needed), 2e-12)
        if needed - written > bound:
            short.append(f"{edge} D {transition_data * 1e12:.1f} ps, GATE "
                         f"{transition_clock * 1e12:.1f} ps: needs {needed * 1e12:.2f} ps, "
                         f"written {written * 1e12:.2f} ps")
    assert not short, "; ".join(short)
