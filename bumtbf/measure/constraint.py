import math

import numpy as np
from scipy.optimize import brentq

from .. import kit
from . import capture
from .waveform import MeasureError


class SearchError(MeasureError):
    pass


def search(criterion, guess, settings):
    """Root of a criterion that is positive below the boundary offset and negative above it.

    The bracket starts at guess +/- the initial half width and is widened by doubling.
    Every evaluation counts against the cap, the bracket's included.
    """
    cache = {}
    cap = settings["max_evaluations"]

    def evaluate(offset):
        if offset not in cache:
            if len(cache) >= cap:
                raise SearchError(f"search reached its cap of {cap} evaluations")
            cache[offset] = criterion(offset)
        return cache[offset]

    width = settings["initial_half_width_ps"] * 1e-12
    low, high = guess - width, guess + width
    for _ in range(settings["max_doublings"] + 1):
        low_value, high_value = evaluate(low), evaluate(high)
        if low_value > 0 and high_value < 0:
            break
        if low_value <= 0:
            low -= width
        if high_value >= 0:
            high += width
        width *= 2
    else:
        raise SearchError(f"no bracket after {settings['max_doublings']} doublings "
                          f"(from {guess * 1e12:.1f} ps)")

    return brentq(evaluate, low, high, xtol=settings["tolerance_ps"] * 1e-12, maxiter=cap)


class ConstraintBench:
    """Setup and hold searches of one cell; runs go through the capture deck."""

    def __init__(self, bench):
        self.bench = bench
        self.settings = bench.settings["constraint"]
        self.load = self.settings["load_ff"] * 1e-15
        self.relaxed = {}
        capture.load_deck(bench)

    def window(self):
        settle = self.bench.settings["simulation"]["settle_ps"] * 1e-12
        return settle + 8e3 * self.load

    def relaxed_delay(self, kind, edge, transition_clock):
        key = (kind, edge, transition_clock)
        if key not in self.relaxed:
            levels = capture.LEVELS[(kind, edge)]
            far = self.settings["relaxed_offset_ps"] * 1e-12
            offset = far if kind == "setup" else -far
            run = capture.run(self.bench, levels, transition_clock, transition_clock, offset,
                              self.window(), self.load)
            delay = run.delay(levels[2] if kind == "setup" else levels[1])
            if delay is None or delay <= 0:
                raise MeasureError(f"{self.bench.cell.name}: no relaxed {kind} capture "
                                   f"for data {edge}")
            self.relaxed[key] = delay
        return self.relaxed[key]

    def pushout(self, kind, edge, transition_data, transition_clock):
        """Criterion for setup or hold: clock-to-Q growth past the limit."""
        levels = capture.LEVELS[(kind, edge)]
        captured = levels[2] if kind == "setup" else levels[1]
        limit = (1 + self.settings["pushout"]) * self.relaxed_delay(kind, edge, transition_clock)
        window = self.window() + 2 * limit
        sign = 1 if kind == "setup" else -1

        def criterion(offset):
            run = capture.run(self.bench, levels, transition_data, transition_clock, offset,
                              window, self.load)
            delay = run.delay(captured)
            # a run that does not capture in its window counts as pushed out to the window end,
            # and the log keeps that plateau from stalling the interpolation steps
            value = math.log((window if delay is None else delay) / limit)
            return sign * value
        return criterion

    def disturbance(self, edge, transition_data, transition_clock):
        """Criterion for hold: the kept output must move less than its limit."""
        levels = capture.LEVELS[("disturb", edge)]
        limit = self.settings["disturbance"] * self.bench.vdd

        def criterion(offset):
            run = capture.run(self.bench, levels, transition_data, transition_clock, offset,
                              self.window(), self.load)
            return -(run.peak(levels[1]) - limit)
        return criterion

    def setup(self, edge, transition_data, transition_clock, guess):
        return search(self.pushout("setup", edge, transition_data, transition_clock), guess,
                      self.settings)

    def hold(self, edge, transition_data, transition_clock, guess):
        """Hold time and the disturbance of the kept output at it.

        The pushout boundary (output starting opposite to the kept value) is searched first.
        The kept output must then stay within its disturbance limit there, and where it does
        not, the disturbance boundary is searched and the stricter of the two is published.
        """
        boundary = search(self.pushout("hold", edge, transition_data, transition_clock),
                          -guess, self.settings)
        disturbance = self.disturbance(edge, transition_data, transition_clock)
        margin = disturbance(boundary)
        if margin <= 0:
            boundary = min(boundary, search(disturbance, boundary, self.settings))
        return -boundary, self.settings["disturbance"] * self.bench.vdd - margin


def predict(values, i, j, first):
    """Starting guess for entry (i, j) from the entries already found."""
    if j > 0 and i > 0:
        return values[i, j - 1] + values[i - 1, j] - values[i - 1, j - 1]
    if j > 0:
        return values[i, j - 1]
    if i > 1:
        return 2 * values[i - 1, 0] - values[i - 2, 0]
    if i > 0:
        return values[i - 1, 0]
    return first


def run_part(bench, kind, edge):
    """One part of the family: setup or hold of the data pin for one data edge, on the kit's
    index, each entry's guess predicted from the entries of this part already found."""
    settings = bench.settings["constraint"]
    index_1, index_2 = kit.template_index(bench.header, settings["template"])
    index_1 = [x * bench.header.time_unit for x in index_1]
    index_2 = [x * bench.header.time_unit for x in index_2]
    searches = ConstraintBench(bench)
    cell = bench.cell

    values = np.full((len(index_1), len(index_2)), np.nan)
    disturbance = []
    for i, transition_data in enumerate(index_1):
        for j, transition_clock in enumerate(index_2):
            if kind == "setup":
                values[i, j] = searches.setup(edge, transition_data, transition_clock,
                                              predict(values, i, j, 100e-12))
            else:
                values[i, j], peak = searches.hold(edge, transition_data, transition_clock,
                                                   predict(values, i, j, 0.0))
                disturbance.append([i, j, peak])

    arc = {"pin": cell.data_pin, "related_pin": cell.clock_pin, "timing_type": f"{kind}_rising",
           "template": settings["template"], "index_1": index_1, "index_2": index_2,
           "tables": {f"{edge}_constraint": values.tolist()}}
    result = {"arcs": [arc],
              "relaxed_delay": [[*key, value] for key, value in searches.relaxed.items()]}
    if kind == "hold":
        result["hold_disturbance"] = disturbance
    return result
