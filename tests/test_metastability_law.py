import csv
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bumtbf import fit, kit, model

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "liberty" / "bumtbf_sample_typ.lib"
REPORT = ROOT / "reports" / "metastability_typ.csv"
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
SETTINGS = kit.load_settings()["metastability"]

# the report gives delta0 to 0.001 ps, so the bracket is twice its rounding
BRACKET = 1e-15
# The bisection goes on until its bracket is this share of the deepest offset run. An offset
# 2.5 percent off moves the law by 1.6 ps, far under 5 percent of any resolution time here.
PRECISION = 0.05
# each edge runs in a process of its own, two at a time
WORKERS = 2

RUNS = """
import json, sys
from bumtbf import kit, netlist
from bumtbf.bench import Bench
from bumtbf.measure import capture, metastability
from bumtbf.spice import Session

run_dir, plan = sys.argv[1], json.loads(sys.argv[2])
session = Session(run_dir, kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create(plan["cell"], "typ", run_dir, session=session, kit_netlist=True)
settings = bench.settings["metastability"]
transition, load = settings["transition_ps"] * 1e-12, settings["load_ff"] * 1e-15
margin = settings["window_margin_ps"] * 1e-12
pair = netlist.latch_pair(bench.netlist, bench.data_pin)
capture.load_deck(bench)

found = {}
for edge, asked in plan["edges"].items():
    levels = metastability.LEVELS[edge]

    def run_offset(offset, window, levels=levels):
        return capture.run(bench, levels, transition, transition, offset, window, load,
                           family="metastability", pair=pair)

    # each end of the bracket must land on its own side
    low, high = asked["low"], asked["high"]
    runs = []
    for offset, wanted in ((high, True), (low, False)):
        result, captured, length, attempt = metastability.settled(
            run_offset, offset, asked["window"], levels[2], settings, wanted)
        runs.append({"offset": offset, "distance": 0.5 * (high - low), "window": length,
                     "captured": captured, "t_q": result.resolution() if captured else None,
                     "t_master": result.master_resolution(), "reruns": attempt})
    delta0, _, runs = metastability.bisect(run_offset, levels[2], settings, asked["floor"],
                                           low, high, asked["steps"], runs)

    points = [(abs(run["offset"] - delta0), metastability.latest(run)) for run in runs
              if metastability.latest(run) is not None and run["offset"] != delta0]
    rows = {}
    for side, distances in asked["sides"].items():
        rows[side], _ = metastability.sweep(run_offset, levels[2], delta0, distances, side,
                                            points, asked["floor"], settings)
    found[edge] = {"delta0": delta0, "bisection": len(runs), "rows": rows}
print(json.dumps({"edges": found, "runs": bench.runs}))
"""


def report_rows():
    with open(REPORT, encoding="utf-8") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {(row["cell"], row["edge"]): row for row in csv.DictReader(lines)}


def predicted(edge_model, tcq0, distance):
    return tcq0 + edge_model.tau * math.log(edge_model.window / distance)


def deepest_swept(edge_model):
    """The deepest offset of the family's sweep: the usual depth, or the deep one where the
    fitted range reaches past it."""
    usual = 10.0 ** (-SETTINGS["k_last"] / 2)
    if edge_model.min_offset >= usual * (1 - 1e-6):
        return usual
    return 10.0 ** (-SETTINGS["k_deep"] / 2)


def plan(cell, written, rows):
    """The offsets of each edge: the unseen ones of the written range on the failing side,
    and those down to the deepest offset swept on the other side."""
    edges = {}
    for edge, edge_model in written.edges.items():
        row = rows[(cell, edge)]
        failing = row["failing_side"]
        if failing not in ("capture", "other"):
            raise ValueError(f"{cell} data {edge}: failing side {failing!r}, where the model "
                             f"holds the law of one side")
        other = "other" if failing == "capture" else "capture"
        unseen = [float(d) for d in fit.unseen_distances(SETTINGS["k_first"],
                                                         SETTINGS["k_deep"])]
        sides = {failing: [d for d in unseen
                           if edge_model.min_offset < d < edge_model.max_offset],
                 other: [d for d in unseen
                         if deepest_swept(edge_model) < d < edge_model.max_offset]}
        deepest = min(min(distances) for distances in sides.values())
        centre = float(row["delta0_ps"]) * 1e-12
        steps = math.ceil(math.log2(2 * BRACKET / (PRECISION * deepest)))
        edges[edge] = {"low": centre - BRACKET, "high": centre + BRACKET, "steps": steps,
                       "floor": written.tcq0,
                       "window": predicted(edge_model, written.tcq0, BRACKET)
                       + SETTINGS["window_margin_ps"] * 1e-12,
                       "sides": sides}
    return {"cell": cell, "edges": edges}


def allowed(time):
    return max(SETTINGS["unseen_error_pct"] / 100 * time, SETTINGS["unseen_error_ps"] * 1e-12)


def misses(cell, edge, edge_model, tcq0, failing, bound, rows):
    """Each offset at which Q does not do what the written model says, as a line of text."""
    found = []
    for row in rows[failing]:
        law = predicted(edge_model, tcq0, row["d"])
        where = f"{cell} data {edge} {failing} side at {row['d']:.3g} s"
        if row["t_q"] is None:
            found.append(f"{where}: no Q crossing, law {law * 1e12:.1f} ps")
        elif abs(row["t_q"] - law) > allowed(row["t_q"]):
            found.append(f"{where}: Q at {row['t_q'] * 1e12:.1f} ps, law {law * 1e12:.1f} ps, "
                         f"{abs(row['t_q'] - law) / row['t_q'] * 100:.1f} percent")
    other = "other" if failing == "capture" else "capture"
    for row in rows[other]:
        where = f"{cell} data {edge} {other} side at {row['d']:.3g} s"
        if row["t_q"] is None:
            continue
        if bound is None:
            found.append(f"{where}: Q crosses at {row['t_q'] * 1e12:.1f} ps, and no bound is "
                         f"written")
        elif row["t_q"] > bound:
            found.append(f"{where}: Q crosses at {row['t_q'] * 1e12:.1f} ps, past the bound "
                         f"{bound * 1e12:.1f} ps")
    return found


def pending_keys():
    with open(ROOT / "signoff" / "pending", encoding="utf-8") as handle:
        return [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]


def modelled(rows):
    """The written model of each sample cell that carries one. A cell without a model must say
    why in the report and stand on signoff/pending, and one cell at least must carry a model."""
    written = {}
    for cell in CELLS:
        try:
            written[cell] = model.read_model(LIBERTY, cell)
        except model.ModelError:
            statuses = [row["status"] for (name, _), row in rows.items() if name == cell]
            listed = [key for key in pending_keys()
                      if key.startswith(f"open:metastability:{cell}/")]
            assert statuses and any(status != "ok" for status in statuses) and listed, \
                f"{cell} has no metastability model, and the report or the pending list does " \
                f"not say why"
    assert written, "no sample cell carries a metastability model"
    return written


def test_offsets_of_the_sample_edges():
    rows = report_rows()
    latch = plan("sg13g2_dlhq_1", model.read_model(LIBERTY, "sg13g2_dlhq_1"), rows)["edges"]
    flip_flop = plan("sg13g2_dfrbp_1", model.read_model(LIBERTY, "sg13g2_dfrbp_1"),
                     rows)["edges"]
    # the latch claims 1e-16 to 1e-19 s of rising data and 1e-13 to 1e-19 s of falling data,
    # both inside the usual sweep, so the side that does not fail is checked over the same
    # offsets
    assert len(latch["rise"]["sides"]["other"]) == len(latch["rise"]["sides"]["capture"]) == 6
    assert len(latch["fall"]["sides"]["capture"]) == len(latch["fall"]["sides"]["other"]) == 12
    assert latch["rise"]["steps"] == latch["fall"]["steps"]

    # falling data of the flip-flop claims 1e-21 to 1e-22 s, from the deep sweep, so its
    # bisection is the first to reach the precision at 10^-21.75 s
    assert len(flip_flop["fall"]["sides"]["other"]) == 2
    assert len(flip_flop["fall"]["sides"]["capture"]) == 2
    steps = flip_flop["fall"]["steps"]
    assert steps > max(latch["rise"]["steps"], flip_flop["rise"]["steps"])
    assert 2 * BRACKET / 2 ** steps < PRECISION * 10 ** -21.75
    assert 2 * BRACKET / 2 ** (steps - 1) > PRECISION * 10 ** -21.75


def test_sample_cells_with_a_model_or_listed():
    assert "sg13g2_dlhq_1" in modelled(report_rows())


def test_cell_without_a_model_and_unlisted_fails(monkeypatch):
    # sg13g2_dlhq_1 read as a cell without a model, the other cell with one
    def read(path, cell):
        if cell == "sg13g2_dlhq_1":
            raise model.ModelError(f"{cell}: no metastability_tau_ps")
        return cell

    monkeypatch.setattr(model, "read_model", read)
    rows = report_rows()
    failed = {key: dict(row, status="no fit") if key[0] == "sg13g2_dlhq_1" else row
              for key, row in rows.items()}
    here = sys.modules[__name__]
    monkeypatch.setattr(here, "pending_keys", lambda: ["open:metastability:sg13g2_dlhq_1/rise"])
    assert set(modelled(failed)) == {"sg13g2_dfrbp_1"}

    # not listed, or listed with every status ok
    monkeypatch.setattr(here, "pending_keys", lambda: [])
    with pytest.raises(AssertionError, match="does not say why"):
        modelled(failed)
    monkeypatch.setattr(here, "pending_keys", lambda: ["open:metastability:sg13g2_dlhq_1/rise"])
    ok = {key: dict(row, status="ok") for key, row in rows.items()}
    with pytest.raises(AssertionError, match="does not say why"):
        modelled(ok)

    # no cell with a model
    monkeypatch.setattr(model, "read_model", lambda path, cell: read(path, "sg13g2_dlhq_1"))
    monkeypatch.setattr(here, "pending_keys", lambda: [f"open:metastability:{cell}/rise"
                                                       for cell in CELLS])
    none = {key: dict(row, status="no fit") for key, row in rows.items()}
    with pytest.raises(AssertionError, match="no sample cell"):
        modelled(none)


def edge_runs(folder, cell, edge, asked):
    """The runs of one edge, in a process of its own because libngspice loads once per
    process."""
    folder.mkdir()
    plan_text = json.dumps({"cell": cell, "edges": {edge: asked}})
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", RUNS, str(folder), plan_text],
                          env=environment, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"{cell} data {edge}: runs stopped: {done.stderr[-2000:]}")
    return json.loads(done.stdout.splitlines()[-1])["edges"][edge]


def test_written_law_follows_q_at_every_unseen_offset(tmp_path):
    rows = report_rows()
    written = modelled(rows)
    jobs = [(cell, edge, asked) for cell in written
            for edge, asked in plan(cell, written[cell], rows)["edges"].items()]

    # the longest edges first
    jobs.sort(key=lambda job: -sum(map(len, job[2]["sides"].values())) - job[2]["steps"])
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = dict(zip([(cell, edge) for cell, edge, _ in jobs],
                            pool.map(lambda job: edge_runs(tmp_path / f"{job[0]}_{job[1]}",
                                                           *job), jobs)))

    found = []
    for (cell, edge), runs in sorted(measured.items()):
        row = rows[(cell, edge)]
        assert abs(runs["delta0"] - float(row["delta0_ps"]) * 1e-12) < BRACKET
        bound = float(row["bound_ps"]) * 1e-12 if row["bound_ps"] else None
        found += misses(cell, edge, written[cell].edges[edge], written[cell].tcq0,
                        row["failing_side"], bound, runs["rows"])
    assert not found, "\n".join(found)
