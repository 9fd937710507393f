import numpy as np
from scipy.optimize import brentq

from .. import logic, netlist
from .waveform import MeasureError

RELEASE = 10e-12
# least samples in each decade of the fit
MIN_POINTS = 3


def clock_level(cell):
    """Clock level at which the master latch holds: the ff's clocked_on high, the latch's
    enable low."""
    key = "clocked_on" if cell.kind == "ff" else "enable"
    holding = 1 if cell.kind == "ff" else 0
    for level in (0, 1):
        if logic.evaluate(cell.storage[key], {cell.clock_pin: level}) == holding:
            return level
    raise MeasureError(f"{cell.name}: {key} {cell.storage[key]!r} does not follow "
                       f"{cell.clock_pin}")


def bracket(sweep, current, low, high):
    """The one step of the sweep over which the forcing current changes sign."""
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    if sweep.shape != current.shape or sweep.ndim != 1 or len(sweep) < 2:
        raise MeasureError(f"sweep of {sweep.shape} points against current of {current.shape}")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite value in the sweep of the forcing current")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep is not strictly increasing")

    positive = current > 0
    steps = np.nonzero(positive[:-1] != positive[1:])[0]
    if len(steps) != 1:
        found = ", ".join(f"{sweep[k]:.4f} to {sweep[k + 1]:.4f} V" for k in steps) or "none"
        raise MeasureError(f"the forcing current changes sign {len(steps)} times between "
                           f"{low:.6g} and {high:.6g} V, where one is expected: {found}")
    return float(sweep[steps[0]]), float(sweep[steps[0] + 1])


def equilibrium(sweep, current, current_at, low, high, tolerance):
    """The forced voltage of zero forcing current, from the sweep and refined on current_at."""
    start, end = bracket(sweep, current, low, high)
    found = brentq(current_at, start, end, xtol=tolerance)
    if not low < found < high:
        raise MeasureError(f"the forcing current is zero at {found:.6g} V, at the edge of "
                           f"{low:.6g} to {high:.6g} V")
    return found


def slope_fit(time, deviation, after, fit_range):
    """Time constants of the first passage of deviation through fit_range after the release.

    tau is the inverse slope of ln(deviation) against time over the whole range, tau_low and
    tau_high the same over its lower and upper halves in log.
    """
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    low, high = fit_range
    if time.shape != deviation.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"time of {time.shape} points against deviation of {deviation.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(deviation))):
        raise MeasureError("non-finite value in the release")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the release time is not strictly increasing")
    if not 0 < low < high:
        raise MeasureError(f"fit range {low:g} to {high:g} V")

    # first passage
    released = time > after
    entered = np.nonzero(released & (deviation >= low))[0]
    if not len(entered):
        raise MeasureError(f"the release never reaches {low:g} V by {time[-1]:.4e} s")
    first = entered[0]
    passed = np.nonzero(deviation[first:] >= high)[0]
    if not len(passed):
        raise MeasureError(f"the release does not pass {high:g} V by {time[-1]:.4e} s")
    last = first + passed[0]
    time, deviation = time[first:last], deviation[first:last]

    middle = np.sqrt(low * high)
    parts = {"tau": deviation > 0, "tau_low": deviation < middle, "tau_high": deviation >= middle}
    result = {}
    for name, chosen in parts.items():
        if np.count_nonzero(chosen) < MIN_POINTS:
            raise MeasureError(f"{np.count_nonzero(chosen)} samples for {name} between "
                               f"{low:g} and {high:g} V")
        slope = np.polyfit(time[chosen], np.log(deviation[chosen]), 1)[0]
        if not np.isfinite(slope) or slope <= 0:
            raise MeasureError(f"the release does not grow over {name}: slope {slope:.4g}")
        result[name] = float(1 / slope)
    result["points"] = int(len(time))
    return result


def operating_point(bench, params, other):
    """Forcing current and the voltage of the pair's other node, with vf in params."""
    current = bench.session.run(params, "op", scale="vforce#branch")
    bench.runs += 1
    return float(current[0]), float(bench.vector(f"x1.{other}")[0])


def release(bench, params, pair, forced, offset):
    """Time constants of one release from the equilibrium plus offset."""
    where = f"{bench.cell.name} {pair[0]} release from {offset:+.1e} V"
    settings = bench.settings["balance"]
    stop = settings["stop_ps"] * 1e-12
    time = bench.run(params | {"vf": forced + offset, "t0": RELEASE}, stop,
                     settings["step_ps"] * 1e-12)
    node = bench.vector(f"x1.{pair[0]}")

    # each release must end at the rail it started towards
    rail = bench.vdd if offset > 0 else 0.0
    margin = settings["rail_share"] * bench.vdd
    if abs(node[-1] - rail) > margin:
        raise MeasureError(f"{where}: ends at {node[-1]:.4f} V, not within {margin:.4g} V "
                           f"of {rail:.4g} V at {time[-1]:.4e} s")
    try:
        return slope_fit(time, np.abs(node - forced), RELEASE, settings["fit_v"])
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None


def load_deck(bench, pair):
    """Load the balance deck with pair[0] forced and the clock where the master holds."""
    settings = bench.settings["balance"]
    level = clock_level(bench.cell)
    bench.load("balance.sp", forced=pair[0], hold=f"{level * bench.vdd:.6g}",
               half=f"{0.5 * bench.vdd:.6g}", reltol=settings["reltol"],
               abstol=settings["abstol"], vntol=settings["vntol"])
    return level


def find_equilibrium(bench, params, pair):
    """Forced and other node voltages of the pair at zero forcing current."""
    settings = bench.settings["balance"]

    # coarse sweep
    low, high = (share * bench.vdd for share in settings["sweep"])
    step = settings["sweep_step"] * bench.vdd
    sweep = bench.session.run(params, f"dc vforce {low:.12g} {high:.12g} {step:.12g}",
                              scale="v-sweep")
    bench.runs += 1
    current = bench.vector("vforce#branch")

    # refined on operating points; brentq stops at 1e-13 V, but the root is good to about
    # 1e-10 V alone: through the 1 mohm switch one rounding step of the node voltage is
    # about 1e-13 A, so the current near the root is a staircase
    def current_at(voltage):
        return operating_point(bench, params | {"vf": voltage}, pair[1])[0]

    try:
        forced = equilibrium(sweep, current, current_at, low, high,
                             settings["equilibrium_tolerance_v"])
    except MeasureError as error:
        raise MeasureError(f"{bench.cell.name} {pair[0]}: {error}") from None
    return forced, operating_point(bench, params | {"vf": forced}, pair[1])[1]


def run(bench):
    settings = bench.settings["balance"]
    pair = netlist.latch_pair(bench.netlist, bench.data_pin)
    level = load_deck(bench, pair)
    params = {f"cl_{name.lower()}": value for name, value in bench.load_params({}).items()}
    forced, other = find_equilibrium(bench, params, pair)

    start = settings["start_v"]
    directions = {name: release(bench, params, pair, forced, sign * start)
                  for name, sign in (("up", 1), ("down", -1))}
    up, down = directions["up"]["tau"], directions["down"]["tau"]
    tau = 0.5 * (up + down)
    return {"pair": list(pair), "clock_level": level,
            "equilibrium": {"forced": forced, "other": other}, "directions": directions,
            "tau": tau, "spread": abs(up - down) / tau}
