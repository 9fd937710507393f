import math
from dataclasses import dataclass

import numpy as np


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class SideFit:
    a: float
    tau: float
    points: int
    d_min: float
    d_max: float
    tau_upper: float
    tau_lower: float
    converged: bool
    residual_max: float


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


def log_region(distances, times, settings):
    d, t = _side(distances, times, 2)
    order = np.argsort(-d)
    d, t = d[order], t[order]
    if np.any(np.diff(d) == 0):
        raise FitError("an offset appears twice")

    # every run is tried, because a run's median moves as it grows and a run that fails
    # can still sit inside a longer one that holds
    slopes = np.diff(t) / np.diff(-np.log(d))
    tolerance = settings["region_slope_tolerance"]
    best = None
    for start in range(len(slopes)):
        for stop in range(start + 1, len(slopes) + 1):
            run = slopes[start:stop]
            median = np.median(run)
            if np.any(run <= 0) or np.any(np.abs(run - median) > tolerance * median):
                continue
            if best is None or (stop - start, start) > best:
                best = (stop - start, start)

    count = best[0] + 1 if best else 0
    if count < settings["region_min_points"]:
        raise FitError(f"log region holds {count} points, "
                       f"at least {settings['region_min_points']} needed")
    start = best[1]
    return d[start:start + count], t[start:start + count]


def fit_side(distances, times, settings):
    d, t = log_region(distances, times, settings)
    a, tau = _line(d, t)
    half = (len(d) + 1) // 2
    tau_upper = _line(d[:half], t[:half])[1]
    tau_lower = _line(d[-half:], t[-half:])[1]
    spread = abs(tau_upper - tau_lower) / tau
    if spread > settings["half_agreement"]:
        raise FitError(f"tau of the upper half {tau_upper * 1e12:.2f} ps and of the lower half "
                       f"{tau_lower * 1e12:.2f} ps differ by {spread:.2%}, "
                       f"more than {settings['half_agreement']:.0%}")
    residual = np.abs(t - (a - tau * np.log(d)))
    return SideFit(a, tau, len(d), float(d.min()), float(d.max()), tau_upper, tau_lower,
                   True, float(residual.max()))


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


def unseen_error(fit, distances, times, settings):
    d, t = _side(distances, times, 1)
    outside = d[(d < fit.d_min) | (d > fit.d_max)]
    if len(outside):
        raise FitError(f"offsets {', '.join(f'{x:.3g}' for x in outside)} s lie outside "
                       f"the fitted range {fit.d_min:.3g} to {fit.d_max:.3g} s")

    error = np.abs(t - predict(fit, d))
    bound = np.maximum(settings["unseen_error_pct"] / 100 * t, settings["unseen_error_ps"] * 1e-12)
    return float(error.max()), float((error / t).max()), bool(np.all(error <= bound))


def sweep_distances(k_first, k_last):
    if k_last <= k_first:
        raise FitError(f"empty offset sweep k = {k_first} to {k_last}")
    return np.array([10.0 ** (-k / 2) for k in range(k_first, k_last + 1)])


def unseen_distances(k_first, k_last):
    if k_last <= k_first:
        raise FitError(f"empty offset sweep k = {k_first} to {k_last}")
    return np.array([10.0 ** (-k / 2 - 0.25) for k in range(k_first, k_last)])
