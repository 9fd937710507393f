import math
from dataclasses import dataclass

import numpy as np


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class SideFit:
    """The law of one side, fitted on its log region, and the range that the model claims,
    where the output's own crossing follows that law."""
    a: float
    tau: float
    points: int
    d_min: float
    d_max: float
    tau_upper: float
    tau_lower: float
    residual_max: float
    region_points: int
    region_d_min: float
    region_d_max: float


def _side(distances, times, minimum):
    d = np.asarray(distances, dtype=float)
    t = np.asarray(times, dtype=float)
    if d.ndim != 1 or t.ndim != 1:
        raise FitError("offsets and resolution times must be flat lists")
    if len(d) != len(t):
        raise FitError(f"{len(d)} offsets against {len(t)} resolution times")
    if len(d) < minimum:
        raise FitError(f"{len(d)} points given, at least {minimum} needed")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(t))):
        raise FitError("offsets and resolution times must be finite")
    if np.any(d <= 0) or np.any(t <= 0):
        raise FitError("offsets and resolution times must be positive")
    return d, t


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not (math.isfinite(number) and number > 0):
        raise FitError(f"{name} must be a positive finite number, got {value!r}")
    return number


def _line(d, t):
    tau, a = np.polyfit(-np.log(d), t, 1)
    return float(a), float(tau)


# taus that differ by less than this share are equal to rounding, so the longer run wins
TIE = 1e-9


def _halves(d, t):
    half = (len(d) + 1) // 2
    return _line(d[:half], t[:half])[1], _line(d[-half:], t[-half:])[1]


def _slope_run(slopes, tolerance):
    median = np.median(slopes)
    return bool(np.all(slopes > 0) and np.all(np.abs(slopes - median) <= tolerance * median))


def _outputs(outputs, count):
    try:
        outputs = list(outputs)
    except TypeError:
        raise FitError(f"output crossings {outputs!r} are not a list") from None
    if len(outputs) != count:
        raise FitError(f"{count} offsets against {len(outputs)} output crossings")
    for value in outputs:
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value) or value <= 0):
            raise FitError(f"output crossing {value!r} is not a positive finite time")
    return outputs


def following(times, outputs, settings):
    """Whether the output's own crossing of each run lies within the unseen bound of the time
    given for it. A run whose output makes no crossing (None) does not follow."""
    t = np.asarray(times, dtype=float)
    if t.ndim != 1:
        raise FitError("times must be a flat list")
    outputs = _outputs(outputs, len(t))
    found = np.array([value is not None for value in outputs], dtype=bool)
    crossing = np.array([value if value is not None else 1.0 for value in outputs], dtype=float)
    error = np.abs(crossing - t)
    within = np.asarray(unseen_within(error, error / crossing, settings), dtype=bool)
    return found & within


def log_region(distances, times, settings):
    """The log region of one side: offsets and resolution times, deepest last.

    Of the runs of consecutive points that meet both rules (every slope within the tolerance
    of the run's median, tau of its halves in agreement), the one with the largest tau is
    taken, ties going to the longer and then the deeper run.
    """
    d, t = _side(distances, times, 2)
    order = np.argsort(-d)
    d, t = d[order], t[order]
    if np.any(np.diff(d) == 0):
        raise FitError("an offset appears twice")

    slopes = np.diff(t) / np.diff(-np.log(d))
    tolerance = settings["region_slope_tolerance"]
    minimum = settings["region_min_points"]

    # every run is tried, because a run's median moves as it grows and a run that fails
    # can still sit inside a longer one that holds
    candidates = []
    longest = None
    for start in range(len(d) - 1):
        for stop in range(start + 2, len(d) + 1):
            if not _slope_run(slopes[start:stop - 1], tolerance):
                continue
            if longest is None or stop - start > longest[1] - longest[0]:
                longest = (start, stop)
            if stop - start < minimum:
                continue
            tau = _line(d[start:stop], t[start:stop])[1]
            upper, lower = _halves(d[start:stop], t[start:stop])
            if abs(upper - lower) / tau <= settings["half_agreement"]:
                candidates.append((tau, stop - start, stop, start))

    if not candidates:
        raise FitError(_no_region(d, t, longest, settings))
    largest = max(tau for tau, *_ in candidates)
    tied = [entry for entry in candidates if entry[0] >= largest * (1 - TIE)]
    _, count, stop, start = max(tied, key=lambda entry: (entry[1], entry[2]))
    return d[start:stop], t[start:stop]


def _following_run(follows):
    """Start and stop of the longest run of consecutive following points, the deeper of two
    equal ones."""
    best, start = (0, 0), None
    for index, value in enumerate(list(follows) + [False]):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if index - start >= best[1] - best[0]:
                best = (start, index)
            start = None
    return best


def _no_region(d, t, longest, settings):
    minimum = settings["region_min_points"]
    count = 0 if longest is None else longest[1] - longest[0]
    if count < minimum:
        return f"log region holds {count} points, at least {minimum} needed"
    start, stop = longest
    tau = _line(d[start:stop], t[start:stop])[1]
    upper, lower = _halves(d[start:stop], t[start:stop])
    return (f"no run of at least {minimum} points meets both rules: the longest run within "
            f"the slope tolerance holds {count} points ({d[start]:.3g} to {d[stop - 1]:.3g} s), "
            f"and tau of its upper half {upper * 1e12:.2f} ps and of its lower half "
            f"{lower * 1e12:.2f} ps differ by {abs(upper - lower) / tau:.2%}, more than "
            f"{settings['half_agreement']:.0%}; no shorter run agrees")


def _no_claim(d, law, outputs, run, region, tau, settings):
    minimum = settings["claim_min_points"]
    start, stop = run
    missing = sum(value is None for value in outputs)
    errors = [(abs(value - time), abs(value - time) / value)
              for value, time in zip(outputs, law) if value is not None]
    where = f" ({d[start]:.3g} to {d[stop - 1]:.3g} s)" if stop > start else ""
    text = (f"the output crosses within {settings['unseen_error_pct']:g} percent or "
            f"{settings['unseen_error_ps']:g} ps of the law fitted on t_master plus the lag "
            f"(tau {tau * 1e12:.2f} ps, {region[0]:.3g} to {region[-1]:.3g} s) at "
            f"{stop - start} consecutive points{where}, at least {minimum} needed; "
            f"it makes no crossing at {missing} of {len(outputs)} points")
    if errors:
        text += (f" and misses by up to {max(error for error, _ in errors) * 1e12:.2f} ps "
                 f"or {max(share for _, share in errors) * 100:.2f} percent where it crosses")
    return text


def fit_side(distances, times, outputs, settings):
    """The law t = a - tau ln(d) fitted on the log region of the resolution times, and the
    range it claims: the longest run of consecutive points, the deeper of two equal ones, at
    which the output's own crossing lies within the unseen bound of the law."""
    d, t = _side(distances, times, 2)
    outputs = _outputs(outputs, len(d))
    order = np.argsort(-d)
    d, t = d[order], t[order]
    outputs = [outputs[index] for index in order]

    region_d, region_t = log_region(d, t, settings)
    a, tau = _line(region_d, region_t)
    tau_upper, tau_lower = _halves(region_d, region_t)
    residual = np.abs(region_t - (a - tau * np.log(region_d)))

    law = a - tau * np.log(d)
    start, stop = _following_run(following(law, outputs, settings))
    if stop - start < settings["claim_min_points"]:
        raise FitError(_no_claim(d, law, outputs, (start, stop), region_d, tau, settings))
    return SideFit(a, tau, stop - start, float(d[stop - 1]), float(d[start]), tau_upper,
                   tau_lower, float(residual.max()), len(region_d), float(region_d.min()),
                   float(region_d.max()))


def fit_on(distances, times, region):
    """The law t = a - tau ln(d) fitted to other times over a region already chosen."""
    d, t = _side(distances, times, 2)
    inside = (d >= region.region_d_min * (1 - 1e-9)) & (d <= region.region_d_max * (1 + 1e-9))
    if int(inside.sum()) != region.region_points:
        raise FitError(f"{int(inside.sum())} points lie in the fitted region "
                       f"{region.region_d_min:.3g} to {region.region_d_max:.3g} s, "
                       f"{region.region_points} expected")
    a, tau = _line(d[inside], t[inside])
    return a, tau


def side_window(fit, tcq0):
    tcq0 = _positive("tcq0", tcq0)
    return math.exp((fit.a - tcq0) / fit.tau)


def edge_window(side_windows):
    if len(side_windows) == 0:
        raise FitError("no side of this edge has events")
    return sum(_positive("side window", window) for window in side_windows)


def cell_window(rise_window, fall_window):
    return (_positive("rise window", rise_window) + _positive("fall window", fall_window)) / 2


def cell_tau(tau_rise, tau_fall):
    return max(_positive("rise tau", tau_rise), _positive("fall tau", tau_fall))


def predict(fit, d):
    return fit.a - fit.tau * np.log(d)


def law_error(fit, distances, times):
    """Worst error of times against the fitted law, in seconds and relative to the time."""
    d, t = _side(distances, times, 1)
    error = np.abs(t - predict(fit, d))
    return float(error.max()), float((error / t).max())


def unseen_error(fit, distances, times):
    d, t = _side(distances, times, 1)
    outside = d[(d < fit.d_min) | (d > fit.d_max)]
    if len(outside):
        raise FitError(f"offsets {', '.join(f'{x:.3g}' for x in outside)} s lie outside "
                       f"the claimed range {fit.d_min:.3g} to {fit.d_max:.3g} s")
    return law_error(fit, d, t)


def unseen_within(error, relative, settings):
    """Whether errors (s) lie within the larger of unseen_error_pct of their resolution times
    and unseen_error_ps, given each error and its share of its resolution time.

    The worst error and the worst share of a set can come from two points, and are then held
    to the rule more strictly than either point, never less.
    """
    error, relative = np.asarray(error), np.asarray(relative)
    within = (error >= 0) & (relative >= 0) \
        & ((error <= settings["unseen_error_ps"] * 1e-12)
           | (relative <= settings["unseen_error_pct"] / 100))
    return bool(within) if within.ndim == 0 else within


def sweep_distances(k_first, k_last):
    if k_last <= k_first:
        raise FitError(f"empty offset sweep k = {k_first} to {k_last}")
    return np.array([10.0 ** (-k / 2) for k in range(k_first, k_last + 1)])


def unseen_distances(k_first, k_last):
    if k_last <= k_first:
        raise FitError(f"empty offset sweep k = {k_first} to {k_last}")
    return np.array([10.0 ** (-k / 2 - 0.25) for k in range(k_first, k_last)])
