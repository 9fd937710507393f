import math
import time
from dataclasses import asdict

import numpy as np
from scipy.optimize import brentq

from .. import fit, logic, netlist
from ..spice import SpiceError
from . import balance, capture, delay
from .waveform import MeasureError, last_crossing, value_at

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
        points = [(run["distance"], max(t for t in (run["t_q"], run["t_master"])
                                         if t is not None))
                  for run in runs if run["t_q"] is not None or run["t_master"] is not None]
        window = expected_resolution(points, distance, floor) + margin
        try:
            result, captured, length, attempt = settled(run_offset, offset, window, level,
                                                        settings)
        except Unresolved as error:
            raise Unresolved(f"bisection: {error}") from None
        runs.append({"offset": offset, "distance": distance, "window": length,
                     "captured": captured, "t_q": result.resolution() if captured else None,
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


def latest(row):
    """The later of a run's output and master crossings, which the next window must hold."""
    found = [value for value in (row["t_q"], row["t_master"]) if value is not None]
    return max(found) if found else None


def sweep(run_offset, level, delta0, distances, side, points, floor, settings):
    """Output and master crossings at delta0 + sign * d for each distance d, deepest last.

    points holds (distance, time) pairs already run, and grows with each run.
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
        rows.append({"d": float(distance), "offset": float(offset), "window": float(window),
                     "t_q": result.resolution(), "t_master": result.master_resolution()})
        reruns += attempt
        if latest(rows[-1]) is not None:
            points.append((distance, latest(rows[-1])))
    return rows, reruns


def resolution_times(rows, lag, side):
    """t_res = t_master + lag of each row. A run whose master pair made no crossing after the
    clock edge has no resolution time, and stops the edge."""
    missing = [row["d"] for row in rows if row["t_master"] is None]
    if missing:
        raise MetastabilityError(f"the master pair makes no crossing after the clock edge at "
                                 f"{', '.join(f'{d:.3g}' for d in missing)} s of the {side} side")
    times = [row["t_master"] + lag for row in rows]
    short = [(row["d"], value) for row, value in zip(rows, times) if not value > 0]
    if short:
        raise MetastabilityError(f"resolution time {short[0][1] * 1e12:.2f} ps at "
                                 f"{short[0][0]:.3g} s of the {side} side is not positive")
    return times


def unseen(run_offset, level, delta0, side_fit, side, lag, points, floor, settings):
    """Resolution times and the output's own crossings at the unseen offsets inside a side's
    claimed range, each against the fitted law."""
    distances = [d for d in fit.unseen_distances(settings["k_first"], settings["k_deep"])
                 if side_fit.d_min < d < side_fit.d_max]
    if not distances:
        raise MetastabilityError(f"no unseen offset inside the claimed range "
                                 f"{side_fit.d_min:.3g} to {side_fit.d_max:.3g} s")
    rows, reruns = sweep(run_offset, level, delta0, distances, side, points, floor, settings)
    times = resolution_times(rows, lag, side)
    error, relative = fit.unseen_error(side_fit, [row["d"] for row in rows], times)
    for row, value in zip(rows, times):
        row["t_res"] = value
        row["predicted"] = float(fit.predict(side_fit, row["d"]))
    return dict({"points": rows, "error": error, "error_relative": relative},
                **output_error(side_fit, rows)), reruns


def output_error(side_fit, rows):
    """The output's own last crossing against the fitted law at the given runs: the worst
    error and share of the runs that cross (None where none does), the count of runs without a
    crossing and the count of runs."""
    crossing = [row for row in rows if row["t_q"] is not None]
    error = relative = None
    if crossing:
        error, relative = fit.unseen_error(side_fit, [row["d"] for row in crossing],
                                           [row["t_q"] for row in crossing])
    return {"output_error": error, "output_error_relative": relative,
            "output_missing": len(rows) - len(crossing), "offsets": len(rows)}


def worst_output(checks):
    """The output figures of an edge from those of its sides."""
    crossing = [check for check in checks if check["output_error"] is not None]
    return {"output_error": max((check["output_error"] for check in crossing), default=None),
            "output_error_relative": max((check["output_error_relative"] for check in crossing),
                                         default=None),
            "output_missing": sum(check["output_missing"] for check in checks),
            "offsets": sum(check["offsets"] for check in checks)}


def claimed_rows(side_fit, rows):
    """Runs of a failing side inside its claimed range, deepest first."""
    found = [row for row in rows
             if side_fit.d_min * (1 - 1e-9) <= row["d"] <= side_fit.d_max * (1 + 1e-9)]
    return sorted(found, key=lambda row: row["d"])


def q_check(side_fit, rows, count):
    """The output's own last crossing at the deepest runs of the claimed range, against the
    fitted law of t_res, or None where the range holds fewer than count runs or one of them
    has no output crossing."""
    chosen = claimed_rows(side_fit, rows)[:count]
    if len(chosen) < count or any(row["t_q"] is None for row in chosen):
        return None
    distances = [row["d"] for row in chosen]
    times = [row["t_q"] for row in chosen]
    error, relative = fit.law_error(side_fit, distances, times)
    points = [{"d": row["d"], "t_q": row["t_q"], "t_master": row["t_master"],
               "predicted": float(fit.predict(side_fit, row["d"]))} for row in chosen]
    return {"points": points, "error": error, "error_relative": relative}


def width_at(run_offset, level, delta0, side, side_fit, lag, target, points, floor, settings):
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
            master = result.master_resolution()
            if master is None:
                raise MetastabilityError(f"the master pair makes no crossing after the clock "
                                         f"edge at {distance:.3g} s on the {side} side during "
                                         f"the window search")
            cache[u] = master + lag - target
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


def window_check(run_offset, level, delta0, fits, lags, steepest, tcq0, points, floor,
                 settings):
    """Unresolved width of the edge measured at two resolution times inside the log region of
    its steepest side, and the tau and window that they give."""
    region = fits[steepest]
    shortest = float(fit.predict(region, region.region_d_max))
    longest = float(fit.predict(region, region.region_d_min))
    times = [shortest + share * (longest - shortest)
             for share in settings["window_check_shares"]]
    widths, runs = [], 0
    for target in times:
        total = 0.0
        for side, side_fit in fits.items():
            width, count = width_at(run_offset, level, delta0, side, side_fit, lags[side],
                                    target, points, floor, settings)
            total += width
            runs += count
        widths.append(total)
    tau = (times[1] - times[0]) / math.log(widths[0] / widths[1])
    window = widths[0] * math.exp((times[0] - tcq0) / tau)
    return {"t1": times[0], "t2": times[1], "widths": widths, "tau": tau, "window": window,
            "runs": runs}


def release_outcome(time, output, master, release, vdd, settings):
    """Final value of the output after a hold-and-release run, whether it crosses 50 percent
    after the release, and its lag behind the master pair's crossing where it does."""
    time, output, master = (np.asarray(values, dtype=float) for values in (time, output, master))
    if not (time.shape == output.shape == master.shape) or time.ndim != 1 or len(time) < 2:
        raise MetastabilityError(f"release run of {time.shape}, {output.shape} and "
                                 f"{master.shape} points")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(master))):
        raise MetastabilityError("non-finite value in the release run")
    if not time[0] < release < time[-1]:
        raise MetastabilityError(f"release at {release:.4e} s lies outside the run, "
                                 f"{time[0]:.4e} to {time[-1]:.4e} s")
    final = float(output[-1])
    low, high = settings["unresolved_low"] * vdd, settings["unresolved_high"] * vdd
    if low < final < high:
        raise MetastabilityError(f"output at {final:.3f} V, between {low:.3f} and {high:.3f} V, "
                                 f"at the end of the release run")
    if abs(master[-1]) < settings["master_resolved"] * vdd:
        raise MetastabilityError(f"master pair {abs(master[-1]):.3f} V apart at the end of the "
                                 f"release run")
    t_master = last_crossing(time, np.abs(master), 0.5 * vdd, release)
    if t_master is None:
        raise MetastabilityError("the master pair makes no crossing after the release")
    t_q = last_crossing(time, output, 0.5 * vdd, release)
    return {"value": int(final > 0.5 * vdd), "hover": value_at(time, output, release),
            "t_master": t_master, "t_q": t_q, "fails": t_q is not None,
            "lag": None if t_q is None else t_q - t_master}


def release_runs(bench, pair, output, load, settings):
    """Hold-and-release runs of the master pair: held at its equilibrium with the clock where
    it regenerates, long enough for the output to reach the level that the hover gives it,
    then released 10 nV towards each value."""
    balance.load_deck(bench, pair)
    params = {f"cl_{name.lower()}": value
              for name, value in bench.load_params({output: load}).items()}
    forced, _ = balance.find_equilibrium(bench, params, pair)
    start = bench.settings["balance"]["start_v"]
    step = bench.settings["balance"]["step_ps"] * 1e-12

    # the hold scales with the corner's own balance tau
    first = balance.release(bench, params, pair, forced, start)
    hold = settings["release_hold_taus"] * first["tau"]
    stop = hold + settings["release_stop_taus"] * first["tau"]
    runs = []
    for sign in (1, -1):
        where = f"{bench.cell.name} release {sign * start:+.1e} V after {hold * 1e12:.0f} ps"
        try:
            samples = bench.run(params | {"vf": forced + sign * start, "t0": hold}, stop, step)
        except SpiceError as error:
            raise MetastabilityError(f"{where}: {error}") from error
        master = bench.vector(f"x1.{pair[0]}") - bench.vector(f"x1.{pair[1]}")
        try:
            found = release_outcome(samples, bench.vector(output), master, hold, bench.vdd,
                                    settings)
        except MetastabilityError as error:
            raise MetastabilityError(f"{where}: {error}") from None
        runs.append(dict(found, start=sign * start))
    if runs[0]["value"] == runs[1]["value"]:
        raise MetastabilityError(f"{bench.cell.name}: both releases end with {output} at "
                                 f"{runs[0]['value']}")
    return {"forced": forced, "tau": first["tau"], "hold": hold, "runs": runs}


def failing_sides(level, release):
    """The lag of each failing side of an edge whose data moves to level. The capture side ends
    at level and the other side at the old value, and a side fails where its final value
    crosses 50 percent after the release."""
    values = {run["value"]: run for run in release["runs"]}
    if sorted(values) != [0, 1]:
        raise MetastabilityError(f"release runs end at {sorted(values)}, where 0 and 1 are "
                                 f"expected")
    ends = {"capture": level, "other": 1 - level}
    lags = {side: values[value]["lag"] for side, value in ends.items() if values[value]["fails"]}
    if not lags:
        raise MetastabilityError("neither final value crosses 50 percent after the release, so "
                                 "no side of the balance point fails")
    return lags


def judge_side(rows, lag, settings):
    """The entry of one side and its fit, or None where the side has no fit. A side without a
    lag does not fail and is reported with its bound, the latest crossing of its output."""
    crossings = [row["t_q"] for row in rows if row["t_q"] is not None]
    if lag is None:
        entry = {"fails": False, "events": bool(crossings)}
        if crossings:
            entry["bound"] = max(crossings)
        return entry, None

    d = [row["d"] for row in rows]
    t = resolution_times(rows, lag, "failing")
    for row, value in zip(rows, t):
        row["t_res"] = value
    try:
        side_fit = fit.fit_side(d, t, [row["t_q"] for row in rows], settings)
    except fit.FitError as error:
        return {"fails": True, "lag": lag, "rejected": str(error)}, None
    return {"fails": True, "lag": lag, "fit": asdict(side_fit)}, side_fit


def _distances(rows, delta0):
    for row in rows:
        row["d"] = abs(row["offset"] - delta0)


def measure_edge(run_offset, level, settings, launch, tcq0, lags):
    """Balance point, sweeps, fits, windows and checks of one data edge.

    launch is the edge's own launching delay, which floors the expected resolution times,
    tcq0 the cell's, which the windows refer to, and lags the lag of each failing side.
    """
    # balance point
    bracket = settings["bracket_ps"] * 1e-12
    bisection = []
    delta0, (low, high), _ = bisect(run_offset, level, settings, launch, -bracket, bracket,
                                    settings["bisection_steps"], bisection)

    # bisection runs by distance
    points = [(abs(run["offset"] - delta0), latest(run)) for run in bisection
              if latest(run) is not None and run["offset"] != delta0]

    # both sides to the usual depth
    distances = fit.sweep_distances(settings["k_first"], settings["k_last"])
    sweeps = {}
    reruns = sum(run["reruns"] for run in bisection)
    for side in SIDES:
        sweeps[side], count = sweep(run_offset, level, delta0, distances, side, points, launch,
                                    settings)
        reruns += count

    def judged():
        return {side: judge_side(rows, lags.get(side), settings)
                for side, rows in sweeps.items()}

    def deepen(sides):
        nonlocal delta0, low, high, reruns
        if not sides:
            return
        if not deep:
            before = len(bisection)
            delta0, (low, high), _ = bisect(run_offset, level, settings, launch, low, high,
                                            settings["bisection_steps_deep"]
                                            - settings["bisection_steps"], bisection)
            reruns += sum(run["reruns"] for run in bisection[before:])
            for rows in sweeps.values():
                _distances(rows, delta0)

        # a bounded side goes as deep as the failing side, so that its bound covers the sweep
        deeper = fit.sweep_distances(settings["k_last"], settings["k_deep"])[1:]
        bounded = [side for side in SIDES if side not in lags and side not in deep]
        for side in list(sides) + bounded:
            rows, count = sweep(run_offset, level, delta0, deeper, side, points, launch,
                                settings)
            sweeps[side] += rows
            reruns += count
            deep.append(side)

    # deeper sweeps of failing sides without a region
    deep = []
    judgement = judged()
    deepen([side for side, (entry, _) in judgement.items() if "rejected" in entry])
    if deep:
        judgement = judged()

    # the output itself at the deepest runs of the claimed range, swept deeper where the
    # usual depth has too few
    count = settings["q_check_points"]
    fits = {side: side_fit for side, (_, side_fit) in judgement.items() if side_fit is not None}
    short = [side for side, side_fit in fits.items()
             if q_check(side_fit, sweeps[side], count) is None and side not in deep]
    if short:
        deepen(short)
        judgement = judged()
        fits = {side: side_fit for side, (_, side_fit) in judgement.items()
                if side_fit is not None}

    # sides, fits and rejections
    sides = {side: entry for side, (entry, _) in judgement.items()}
    result = {"level": level, "delta0": delta0, "bracket": [low, high], "bisection": bisection,
              "deep": deep, "sweep": sweeps, "sides": sides}
    rejected = [f"{side} side: {entry['rejected']}" for side, entry in sides.items()
                if "rejected" in entry]
    checks = {side: q_check(side_fit, sweeps[side], count) for side, side_fit in fits.items()}
    rejected += [f"{side} side: the output does not cross 50 percent at the {count} deepest "
                 f"runs of the claimed range, even at {settings['k_deep']} half decades"
                 for side, check in checks.items() if check is None]
    result["rejected"] = "; ".join(rejected) or None
    if result["rejected"]:
        result["reruns"] = reruns
        return result, fits
    result["q_check"] = {"sides": checks,
                         "error": max(check["error"] for check in checks.values()),
                         "error_relative": max(check["error_relative"]
                                               for check in checks.values())}

    # unseen points in each range
    unseen_checks = {}
    for side, side_fit in fits.items():
        unseen_checks[side], repeated = unseen(run_offset, level, delta0, side_fit, side,
                                               lags[side], points, launch, settings)
        reruns += repeated
    result["unseen"] = {
        "sides": unseen_checks,
        "error": max(check["error"] for check in unseen_checks.values()),
        "error_relative": max(check["error_relative"] for check in unseen_checks.values()),
        **worst_output(list(unseen_checks.values())),
    }

    # steepest side's tau, lag and range
    steepest = max(fits, key=lambda side: fits[side].tau)
    result["side"] = steepest
    result["tau"] = fits[steepest].tau
    result["lag"] = lags[steepest]
    result["d_min"], result["d_max"] = fits[steepest].d_min, fits[steepest].d_max
    result["windows"] = {side: fit.side_window(side_fit, tcq0) for side, side_fit in fits.items()}
    result["window"] = fit.edge_window(list(result["windows"].values()))

    # window check
    result["window_check"] = window_check(run_offset, level, delta0, fits, lags, steepest, tcq0,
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
    """The family: hold-and-release runs, then the balance point, resolution sweeps, fits and
    windows of both data edges."""
    settings = bench.settings["metastability"]
    cell = bench.cell
    transition = settings["transition_ps"] * 1e-12
    load = settings["load_ff"] * 1e-15
    output = capture.output_pin(bench)

    # the cell's tcq0 is the later of the two launching delays, so Tw refers to one value
    launch = launching_delays(bench, transition, load, output)
    tcq0 = max(launch.values())
    try:
        pair = netlist.latch_pair(bench.netlist, bench.data_pin)
    except netlist.NetlistError as error:
        raise MetastabilityError(f"{cell.name}: no master pair for the resolution time: "
                                 f"{error}") from None

    # failing values and their lags
    started = time.time()
    release = release_runs(bench, pair, output, load, settings)
    release["seconds"] = time.time() - started
    capture.load_deck(bench)

    edges = {}
    for edge, levels in LEVELS.items():
        started, runs = time.time(), bench.runs

        def run_offset(offset, window, levels=levels):
            return capture.run(bench, levels, transition, transition, offset, window, load,
                               family="metastability", pair=pair)

        lags = failing_sides(levels[2], release)
        edges[edge], _ = measure_edge(run_offset, levels[2], settings, launch[edge], tcq0, lags)
        edges[edge]["launch_delay"] = launch[edge]
        edges[edge]["tcq0"] = tcq0
        edges[edge]["runs"] = bench.runs - runs
        edges[edge]["seconds"] = time.time() - started

    result = {"cell": cell.name, "corner": bench.corner.name, "output": output,
              "pair": list(pair), "transition": transition, "load": load,
              "launch_delay": launch, "tcq0": tcq0, "release": release,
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
