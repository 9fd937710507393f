import math
import time
from dataclasses import asdict

import numpy as np
from scipy.optimize import brentq

from .. import fit, logic, netlist
from ..spice import SpiceError
from . import capture, delay
from .waveform import MeasureError

# data levels of each edge
LEVELS = {edge: capture.LEVELS[("setup", edge)] for edge in ("rise", "fall")}
SIDES = {"capture": 1, "other": -1}
# points of the expected resolution line
NEIGHBOURS = 3


class MetastabilityError(MeasureError):
    pass


class Unresolved(MetastabilityError):
    pass


def outcome(result, level, settings):
    """True where the output has passed 50 percent towards level at the end of the run.

    An output still between the unresolved limits raises Unresolved, and so does a master
    pair whose difference is still under its share of VDD, because the slave can pull the
    output through 50 percent while the master hovers.
    """
    final = result.final()
    low = settings["unresolved_low"] * result.vdd
    high = settings["unresolved_high"] * result.vdd
    if not math.isfinite(final):
        raise MetastabilityError(f"output ends at {final!r}")
    if low < final < high:
        raise Unresolved(f"output at {final:.3f} V, between {low:.3f} and {high:.3f} V, "
                         f"at the end of the window")
    master = result.master_final()
    if master is not None:
        if not math.isfinite(master):
            raise MetastabilityError(f"master pair ends {master!r} V apart")
        if abs(master) < settings["master_resolved"] * result.vdd:
            raise Unresolved(f"master pair {abs(master):.3f} V apart at the end of the window, "
                             f"under {settings['master_resolved']:.0%} of VDD")
    return (final > 0.5 * result.vdd) == bool(level)


def expected_resolution(points, distance, floor):
    """Resolution time expected at a distance from the balance point.

    points are (distance, resolution time) pairs already run. The line in -ln(distance)
    through the points nearest to distance is evaluated there, and the result is never
    less than floor or than the resolution time of a point at least as far out.
    """
    known = [(float(d), float(t)) for d, t in points if t is not None]
    expected = max([floor] + [t for d, t in known if d >= distance])
    nearest = sorted(known, key=lambda point: abs(math.log(point[0] / distance)))[:NEIGHBOURS]
    x = np.array([-math.log(d) for d, _ in nearest])
    if len(nearest) >= 2 and np.ptp(x) > 0:
        slope, intercept = np.polyfit(x, [t for _, t in nearest], 1)
        expected = max(expected, float(slope * -math.log(distance) + intercept))
    return expected


def _attempt(run_offset, offset, window):
    try:
        return run_offset(offset, window)
    except SpiceError as error:
        raise MetastabilityError(f"run at offset {offset * 1e12:.6f} ps stopped: {error}") \
            from error


def bisect(run_offset, level, settings, floor, low, high, steps, runs):
    """Bisection steps from the bracket (low, high), whose upper end captures level.

    runs holds the runs already made and grows with each step. The window of a run is the
    resolution time expected at the half width of the bracket plus the margin, drawn from
    the runs already made, each at the later of its output's and its master pair's last
    crossing. A run still unresolved at the end of its window is repeated once with the
    window doubled before it raises.
    """
    margin = settings["window_margin_ps"] * 1e-12

    def captures(offset, distance):
        # the pair must resolve inside the window, and a latch's output stops following it
        # on the capture side, so the pair's times of both sides draw the window too
        points = [(run["distance"], max(t for t in (run["t_res"], run.get("t_master"))
                                         if t is not None))
                  for run in runs if run["t_res"] is not None or run.get("t_master") is not None]
        window = expected_resolution(points, distance, floor) + margin
        try:
            result, captured, length, attempt = settled(run_offset, offset, window, level,
                                                        settings)
        except Unresolved as error:
            raise Unresolved(f"bisection: {error}") from None
        resolution = result.resolution() if captured else None
        runs.append({"offset": offset, "distance": distance, "window": length,
                     "captured": captured, "t_res": resolution,
                     "t_master": result.master_resolution(), "reruns": attempt})
        return captured

    if not runs:
        if not captures(high, high):
            raise MetastabilityError(f"no capture with data {high * 1e12:.0f} ps ahead of the "
                                     f"clock: the bracket does not hold the balance point")
        if captures(low, -low):
            raise MetastabilityError(f"capture with data {-low * 1e12:.0f} ps after the "
                                     f"clock: the bracket does not hold the balance point")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        if captures(middle, 0.5 * (high - low)):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), (low, high), runs


def balance_point(run_offset, level, settings, floor):
    """Offset at which the captured value changes, by a fixed number of bisection steps.

    run_offset(offset, window) returns a Capture-like run. A run above the balance point
    captures level.
    """
    bracket = settings["bracket_ps"] * 1e-12
    return bisect(run_offset, level, settings, floor, -bracket, bracket,
                  settings["bisection_steps"], [])


def settled(run_offset, offset, window, level, settings, wanted=None):
    """A run that has resolved, with its outcome, its window and its repeat count.

    An output still unresolved, or on another value than wanted, at the end of the window
    may be a master latch that has not settled yet, so the run is repeated once with the
    window doubled before it raises.
    """
    problem = None
    for attempt, length in enumerate((window, 2 * window)):
        result = _attempt(run_offset, offset, length)
        try:
            captured = outcome(result, level, settings)
        except Unresolved as error:
            problem = error
            continue
        if wanted is None or captured == wanted:
            return result, captured, length, attempt
        problem = MetastabilityError("output ends on the value of the other side")
    raise type(problem)(f"offset {offset * 1e12:.9f} ps, window {window * 1e12:.1f} ps and "
                        f"again {2 * window * 1e12:.1f} ps: {problem}")


def resolve(run_offset, offset, window, level, capture_side, settings):
    """One run on a known side of the balance point."""
    result, _, length, attempt = settled(run_offset, offset, window, level, settings,
                                         capture_side)
    return result, length, attempt


def sweep(run_offset, level, delta0, distances, side, points, floor, settings):
    """Resolution times at delta0 + sign * d for each distance d, deepest last.

    points holds (distance, resolution time) pairs already run, and grows with each event.
    """
    margin = settings["window_margin_ps"] * 1e-12
    sign = SIDES[side]
    rows = []
    reruns = 0
    for distance in distances:
        offset = delta0 + sign * distance
        window = expected_resolution(points, distance, floor) + margin
        result, window, attempt = resolve(run_offset, offset, window, level, side == "capture",
                                          settings)
        resolution = result.resolution()
        rows.append({"d": float(distance), "offset": float(offset), "window": float(window),
                     "t_res": resolution, "t_master": result.master_resolution()})
        reruns += attempt
        if resolution is not None:
            points.append((distance, resolution))
    return rows, reruns


def unseen(run_offset, level, delta0, side_fit, side, points, floor, settings):
    """Resolution times at the unseen offsets inside a side's fitted range."""
    distances = [d for d in fit.unseen_distances(settings["k_first"], settings["k_deep"])
                 if side_fit.d_min < d < side_fit.d_max]
    if not distances:
        raise MetastabilityError(f"no unseen offset inside the fitted range "
                                 f"{side_fit.d_min:.3g} to {side_fit.d_max:.3g} s")
    rows, reruns = sweep(run_offset, level, delta0, distances, side, points, floor, settings)
    missing = [row["d"] for row in rows if row["t_res"] is None]
    if missing:
        raise MetastabilityError(f"no late transition at unseen offsets "
                                 f"{', '.join(f'{d:.3g}' for d in missing)} s of the {side} side")
    error, relative, passed = fit.unseen_error(side_fit, [row["d"] for row in rows],
                                               [row["t_res"] for row in rows], settings)
    for row in rows:
        row["predicted"] = float(fit.predict(side_fit, row["d"]))
    return {"points": rows, "error": error, "error_relative": relative, "passed": passed}, reruns


def width_at(run_offset, level, delta0, side, side_fit, target, points, floor, settings):
    """Distance from delta0 on one side at which the resolution ends at target, by Brent's method
    on the log of the distance, bracketed around the fit's prediction."""
    sign = SIDES[side]
    margin = settings["window_margin_ps"] * 1e-12
    cap = settings["window_check_max_evaluations"]
    cache = {}

    def excess(u):
        if u not in cache:
            if len(cache) >= cap:
                raise MetastabilityError(f"window search on the {side} side reached its cap of "
                                         f"{cap} evaluations")
            distance = math.exp(u)
            window = max(target, expected_resolution(points, distance, floor)) + margin
            result, _, _ = resolve(run_offset, delta0 + sign * distance, window, level,
                                   side == "capture", settings)
            resolution = result.resolution()
            if resolution is None:
                raise MetastabilityError(f"no late transition at {distance:.3g} s on the "
                                         f"{side} side during the window search")
            cache[u] = resolution - target
        return cache[u]

    # resolution falls as the distance grows, so the bracket is [u - w, u + w] with the
    # excess positive at its lower end
    centre = (side_fit.a - target) / side_fit.tau
    width = math.log(3)
    for _ in range(settings["window_check_max_doublings"] + 1):
        low, high = centre - width, centre + width
        if excess(low) > 0 > excess(high):
            break
        width *= 2
    else:
        raise MetastabilityError(f"no bracket for a {target * 1e12:.1f} ps resolution on the "
                                 f"{side} side")
    u = brentq(excess, low, high, xtol=settings["window_check_xtol_log"], maxiter=cap)
    return math.exp(u), len(cache)


def window_check(run_offset, level, delta0, fits, steepest, tcq0, points, floor, settings):
    """Unresolved width of the edge measured at two resolution times inside its fitted range,
    and the tau and window that they give."""
    region = fits[steepest]
    shortest = float(fit.predict(region, region.d_max))
    longest = float(fit.predict(region, region.d_min))
    times = [shortest + share * (longest - shortest)
             for share in settings["window_check_shares"]]
    widths, runs = [], 0
    for target in times:
        total = 0.0
        for side, side_fit in fits.items():
            width, count = width_at(run_offset, level, delta0, side, side_fit, target, points,
                                    floor, settings)
            total += width
            runs += count
        widths.append(total)
    tau = (times[1] - times[0]) / math.log(widths[0] / widths[1])
    window = widths[0] * math.exp((times[0] - tcq0) / tau)
    return {"t1": times[0], "t2": times[1], "widths": widths, "tau": tau, "window": window,
            "runs": runs}


def judge_side(rows, settings):
    """The entry of one side and its fit, or None where the side has no fit."""
    events = [row for row in rows if row["t_res"] is not None]
    if not events:
        return {"events": False}, None
    d = [row["d"] for row in events]
    t = [row["t_res"] for row in events]
    try:
        bound = fit.bounded(d, t, settings)
        if bound is not None:
            return {"events": True, "bounded": bound}, None
        side_fit = fit.fit_side(d, t, settings)
    except fit.FitError as error:
        return {"events": True, "rejected": str(error)}, None

    figures = asdict(side_fit)
    entry = {"events": True, "fit": figures}

    # the master pair's divergence over the same region, where the runs recorded it
    masters = [row.get("t_master") for row in events]
    if all(value is not None for value in masters):
        try:
            a, tau = fit.fit_on(d, masters, side_fit)
            entry["master"] = {"a": a, "tau": tau}
        except fit.FitError as error:
            entry["master"] = {"rejected": str(error)}
    return entry, side_fit


def _distances(rows, delta0):
    for row in rows:
        row["d"] = abs(row["offset"] - delta0)


def measure_edge(run_offset, level, settings, launch, tcq0):
    """Balance point, sweeps, fits and windows of one data edge.

    launch is the edge's own launching delay, which floors the expected resolution times,
    and tcq0 the cell's, which the windows refer to.
    """
    # balance point
    bracket = settings["bracket_ps"] * 1e-12
    bisection = []
    delta0, (low, high), _ = bisect(run_offset, level, settings, launch, -bracket, bracket,
                                    settings["bisection_steps"], bisection)

    # bisection captures by distance
    points = [(abs(run["offset"] - delta0), run["t_res"]) for run in bisection
              if run["t_res"] is not None and run["offset"] != delta0]

    # both sides to the usual depth
    distances = fit.sweep_distances(settings["k_first"], settings["k_last"])
    sweeps = {}
    reruns = sum(run["reruns"] for run in bisection)
    for side in SIDES:
        sweeps[side], count = sweep(run_offset, level, delta0, distances, side, points, launch,
                                    settings)
        reruns += count
    judged = {side: judge_side(rows, settings) for side, rows in sweeps.items()}

    # deeper sweeps of rejected sides
    deep = [side for side, (entry, _) in judged.items() if "rejected" in entry]
    if deep:
        before = len(bisection)
        delta0, (low, high), _ = bisect(run_offset, level, settings, launch, low, high,
                                        settings["bisection_steps_deep"]
                                        - settings["bisection_steps"], bisection)
        reruns += sum(run["reruns"] for run in bisection[before:])
        for rows in sweeps.values():
            _distances(rows, delta0)
        deeper = fit.sweep_distances(settings["k_last"], settings["k_deep"])[1:]
        for side in deep:
            rows, count = sweep(run_offset, level, delta0, deeper, side, points, launch,
                                settings)
            sweeps[side] += rows
            reruns += count
        judged = {side: judge_side(rows, settings) for side, rows in sweeps.items()}

    # sides, fits and rejections
    sides = {side: entry for side, (entry, _) in judged.items()}
    fits = {side: side_fit for side, (_, side_fit) in judged.items() if side_fit is not None}
    result = {"level": level, "delta0": delta0, "bracket": [low, high], "bisection": bisection,
              "deep": deep, "sweep": sweeps, "sides": sides}
    rejected = [f"{side} side: {entry['rejected']}" for side, entry in sides.items()
                if "rejected" in entry]
    if not fits and not rejected:
        rejected.append("no side has a late transition that is not bounded")
    result["rejected"] = "; ".join(rejected) or None
    if result["rejected"]:
        result["reruns"] = reruns
        return result, fits

    # unseen points in each range
    checks = {}
    for side, side_fit in fits.items():
        checks[side], count = unseen(run_offset, level, delta0, side_fit, side, points, launch,
                                     settings)
        reruns += count
    result["unseen"] = {
        "sides": checks,
        "error": max(check["error"] for check in checks.values()),
        "error_relative": max(check["error_relative"] for check in checks.values()),
        "passed": all(check["passed"] for check in checks.values()),
    }
    # steepest side's tau and range
    steepest = max(fits, key=lambda side: fits[side].tau)
    result["side"] = steepest
    result["tau"] = fits[steepest].tau
    result["tau_master"] = sides[steepest].get("master", {}).get("tau")
    result["d_min"], result["d_max"] = fits[steepest].d_min, fits[steepest].d_max
    result["windows"] = {side: fit.side_window(side_fit, tcq0) for side, side_fit in fits.items()}
    result["window"] = fit.edge_window(list(result["windows"].values()))

    # window check
    result["window_check"] = window_check(run_offset, level, delta0, fits, steepest, tcq0,
                                          points, launch, settings)
    result["reruns"] = reruns
    return result, fits


def launching_delays(bench, transition, load, output):
    """Clock-to-Q of the output for each data edge, as the delay family measures it."""
    delay.load_deck(bench)
    point = delay.measure_point(bench, transition, load, output)
    delays = {}
    for edge, levels in LEVELS.items():
        sense = "rise" if logic.output_level(bench.cell, output, levels[2]) else "fall"
        delays[edge] = float(point[f"cell_{sense}"])
        if not (math.isfinite(delays[edge]) and delays[edge] > 0):
            raise MetastabilityError(f"{bench.cell.name}: launching delay of {output} for data "
                                     f"{edge} is {delays[edge]!r} s, not positive")
    return delays


def run(bench):
    """The family: balance point, resolution sweeps, fits and windows of both data edges."""
    settings = bench.settings["metastability"]
    cell = bench.cell
    transition = settings["transition_ps"] * 1e-12
    load = settings["load_ff"] * 1e-15
    output = capture.output_pin(bench)

    # the cell's tcq0 is the later of the two launching delays, so Tw refers to one value
    launch = launching_delays(bench, transition, load, output)
    tcq0 = max(launch.values())
    pair = netlist.latch_pair(bench.netlist, bench.data_pin)
    capture.load_deck(bench)

    edges = {}
    for edge, levels in LEVELS.items():
        started, runs = time.time(), bench.runs

        def run_offset(offset, window, levels=levels):
            return capture.run(bench, levels, transition, transition, offset, window, load,
                               family="metastability", pair=pair)

        edges[edge], _ = measure_edge(run_offset, levels[2], settings, launch[edge], tcq0)
        edges[edge]["launch_delay"] = launch[edge]
        edges[edge]["tcq0"] = tcq0
        edges[edge]["runs"] = bench.runs - runs
        edges[edge]["seconds"] = time.time() - started

    result = {"cell": cell.name, "corner": bench.corner.name, "output": output,
              "pair": list(pair), "transition": transition, "load": load,
              "launch_delay": launch, "tcq0": tcq0,
              "edges": edges, "rejected": [f"{cell.name} data {edge}: {entry['rejected']}"
                                           for edge, entry in edges.items() if entry["rejected"]]}
    fitted = not result["rejected"]
    result["tau"] = fit.cell_tau(edges["rise"]["tau"], edges["fall"]["tau"]) if fitted else None
    result["tw"] = fit.cell_window(edges["rise"]["window"], edges["fall"]["window"]) \
        if fitted else None
    return _plain(result)


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, np.bool_):
        return bool(value)
    return value
