import numpy as np


class MeasureError(RuntimeError):
    pass


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), linearly interpolated."""
    if direction > 0:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, after, before=None):
    found = crossings(time, values, level, direction)
    found = found[found > after]
    if before is not None:
        found = found[found < before]
    if not len(found):
        sense = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after:.4e} s")
    return float(found[0])


def last_crossing(time, values, level, after, before=None):
    """Last crossing of level in either direction, or None where there is none."""
    found = np.concatenate([crossings(time, values, level, 1), crossings(time, values, level, -1)])
    found = found[found > after]
    if before is not None:
        found = found[found < before]
    return float(found.max()) if len(found) else None


def edge(time, values, vdd, direction, after, thresholds, before=None):
    """Delay crossing and 20-80 transition of one output edge."""
    sense = "rise" if direction > 0 else "fall"
    delay_level = vdd * thresholds[f"output_threshold_pct_{sense}"] / 100
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{sense}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{sense}"] / 100
    at = first_crossing(time, values, delay_level, direction, after, before)
    if direction > 0:
        start = first_crossing(time, values, lower, 1, after, at + 1e-15)
        end = first_crossing(time, values, upper, 1, at - 1e-15, before)
    else:
        start = first_crossing(time, values, upper, -1, after, at + 1e-15)
        end = first_crossing(time, values, lower, -1, at - 1e-15, before)
    transition = (end - start) / thresholds["slew_derate_from_library"]
    return at, transition


def value_at(time, values, at):
    return float(np.interp(at, time, values))
