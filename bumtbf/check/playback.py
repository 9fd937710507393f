import argparse
import math
import sys
from pathlib import Path

from .. import fit, kit, model, netlist
from ..bench import Bench
from ..measure import capture, metastability
from ..measure.waveform import MeasureError
from ..spice import Session, SpiceError
from .common import InputError, Stop, cell_names, check_corner, run_folder


class PlaybackError(RuntimeError):
    pass


def predicted(edge_model, tcq0, distance):
    """Resolution time that the written edge model gives at a distance from the balance point."""
    return tcq0 + edge_model.tau * math.log(edge_model.window / distance)


def distances(edge_model, settings):
    """The unseen offsets that lie inside the edge's written range."""
    found = [float(d) for d in fit.unseen_distances(settings["k_first"], settings["k_deep"])
             if edge_model.min_offset < d < edge_model.max_offset]
    if not found:
        raise PlaybackError(f"no unseen offset inside the written range "
                            f"{edge_model.min_offset:.3g} to {edge_model.max_offset:.3g} s")
    return found


def judge(points, settings):
    """Worst error of (distance, simulated, predicted) points against the bound.

    A point without a crossing after the clock edge (simulated None) misses by an infinite
    error, because the model predicts a resolution there.
    """
    if not points:
        raise PlaybackError("no point to judge")
    missing = [distance for distance, simulated, _ in points if simulated is None]
    if missing:
        return {"distance": missing[0], "error": math.inf, "bound": 0.0,
                "error_relative": math.inf, "passed": False,
                "missing": len(missing)}
    worst = None
    for distance, simulated, expected in points:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in (distance, simulated, expected)):
            raise PlaybackError(f"garbled point {distance!r}, {simulated!r}, {expected!r}")
        error = abs(simulated - expected)
        bound = max(settings["unseen_error_pct"] / 100 * simulated,
                    settings["unseen_error_ps"] * 1e-12)
        if worst is None or error / bound > worst[1] / worst[2]:
            worst = (distance, error, bound, simulated)
    distance, error, bound, simulated = worst
    return {"distance": distance, "error": error, "bound": bound,
            "error_relative": error / simulated,
            "passed": fit.unseen_within(error, error / simulated, settings)}


def failing_side(edge, release):
    """The one failing side of an edge by the hold-and-release runs on the kit's netlist."""
    lags = metastability.failing_sides(metastability.LEVELS[edge][2], release)
    if len(lags) != 1:
        raise PlaybackError(f"data {edge}: both sides fail, and the written model holds one "
                            f"lag for the edge")
    return next(iter(lags))


def play_edge(bench, edge, edge_model, tcq0, side, pair, settings):
    """Resolution times t_master plus the written lag, and the output's own last crossing, on
    the kit's own netlist at the unseen offsets of one edge, on its failing side, each judged
    against the written model."""
    transition = settings["transition_ps"] * 1e-12
    load = settings["load_ff"] * 1e-15
    levels = metastability.LEVELS[edge]
    floor = tcq0

    def run_offset(offset, window):
        return capture.run(bench, levels, transition, transition, offset, window, load,
                           family="metastability", pair=pair)

    # the deep step count, because a written range can reach 1e-22 s
    bracket = settings["bracket_ps"] * 1e-12
    bisection = []
    delta0, _, _ = metastability.bisect(run_offset, levels[2], settings, floor, -bracket, bracket,
                                        settings["bisection_steps_deep"], bisection)
    points = [(abs(run["offset"] - delta0), metastability.latest(run)) for run in bisection
              if metastability.latest(run) is not None and run["offset"] != delta0]
    chosen = distances(edge_model, settings)
    rows, _ = metastability.sweep(run_offset, levels[2], delta0, chosen, side, points, floor,
                                  settings)
    lagged = judge([(row["d"], None if row["t_master"] is None
                     else row["t_master"] + edge_model.lag,
                     predicted(edge_model, tcq0, row["d"])) for row in rows], settings)
    output = judge([(row["d"], row["t_q"], predicted(edge_model, tcq0, row["d"]))
                    for row in rows], settings)
    return {"edge": edge, "side": side, "delta0": delta0, "points": len(rows),
            "lagged": lagged, "output": output,
            "passed": bool(lagged["passed"] and output["passed"])}


def summary(result, timed, crossing):
    """One judged set of points as the check prints it: the time judged, and the node whose
    crossing it needs."""
    if "missing" in result:
        return (f"{crossing} makes no crossing at {result['missing']} of them, where the model "
                f"predicts a resolution")
    return (f"{timed} worst error {result['error'] * 1e12:.2f} ps "
            f"({result['error_relative'] * 100:.2f}%) at {result['distance']:.3g} s, bound "
            f"{result['bound'] * 1e12:.2f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bumtbf.check.playback")
    parser.add_argument("liberty")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--run-dir", help="folder kept for the decks (default: a temporary one)")
    arguments = parser.parse_args(argv)
    settings = kit.load_settings()["metastability"]
    liberty = Path(arguments.liberty).resolve()

    results = []
    with Stop("playback") as stop:
        try:
            # every argument before the first run
            cells = cell_names(arguments.cells)
            given = run_folder(arguments.run_dir)
            check_corner(liberty, arguments.corner)
            models = {cell: model.read_model(liberty, cell) for cell in cells}

            run_dir = stop.run_folder(given, "bumtbf_playback_")
            session = Session(run_dir, kit.pdk_root(), kit.kit_path("spiceinit"))
            for cell, cell_model in models.items():
                bench = Bench.create(cell, arguments.corner, run_dir, session=session,
                                     kit_netlist=True)
                pair = netlist.latch_pair(bench.netlist, bench.cell.data_pin)
                release = metastability.release_runs(bench, pair, capture.output_pin(bench),
                                                     settings["load_ff"] * 1e-15, settings)
                capture.load_deck(bench)
                for edge in ("rise", "fall"):
                    side = failing_side(edge, release)
                    result = play_edge(bench, edge, cell_model.edges[edge], cell_model.tcq0,
                                       side, pair, settings)
                    result["cell"] = cell
                    results.append(result)
                    lagged = summary(result["lagged"], "t_master plus the lag",
                                     "the master pair")
                    output = summary(result["output"], "the output", "the output")
                    print(f"{cell} data {edge}: {result['points']} points on the "
                          f"{result['side']} side, {lagged}, {output}, "
                          f"{'passed' if result['passed'] else 'FAILED'}", flush=True)
        except (PlaybackError, InputError, model.ModelError, MeasureError, SpiceError,
                kit.KitError, netlist.NetlistError, OSError) as error:
            print(f"playback: cannot run: {error}", file=sys.stderr)
            return 2
    failed = [result for result in results if not result["passed"]]
    print(f"playback: {'FAILED' if failed else 'passed'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
