import itertools
import math
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from .. import kit, logic
from . import capture, clear
from .waveform import MeasureError


class SearchError(MeasureError):
    pass


def search(criterion, guess, settings, width=None):
    """Root of a criterion that is positive below the boundary offset and negative above it.

    The bracket starts at guess +/- width (the initial half width of the settings by default)
    and is widened by doubling. Every evaluation counts against the cap, the bracket's
    included.
    """
    cache = {}
    cap = settings["max_evaluations"]

    def evaluate(offset):
        if offset not in cache:
            if len(cache) >= cap:
                raise SearchError(f"search reached its cap of {cap} evaluations")
            cache[offset] = criterion(offset)
        return cache[offset]

    if width is None:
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


def sensitising_states(cell, pin):
    """The side states under which pin alone sets the next state, each with whether the
    state is the pin's level inverted.

    The side state of logic.side_states comes first. The pins of its condition are then
    tried at every other level, so that SCE of a scan cell is taken with D low and SCD high
    (a rising SCE stores a 1) and with D high and SCD low (a rising SCE stores a 0).
    """
    base = logic.side_states(cell, pin)
    condition = sorted(logic.condition(cell, pin))
    next_key = "next_state" if cell.kind == "ff" else "data_in"
    found = [(base, False)]
    for levels in itertools.product((1, 0), repeat=len(condition)):
        values = base | dict(zip(condition, levels))
        if values == base:
            continue
        if any(logic.evaluate(cell.storage[key], values | {pin: 0, cell.clock_pin: 0})
               for key in ("clear", "preset") if key in cell.storage):
            continue
        states = [logic.evaluate(cell.storage[next_key], values | {pin: level})
                  for level in (0, 1)]
        if states == [1, 0]:
            found.append((values, True))
    return found


class ConstraintBench:
    """Setup and hold searches of one cell; runs go through the capture deck.

    With inverted, the next state is the constrained pin's level inverted, so each pin edge
    is searched as the opposite edge of the stored state.
    """

    def __init__(self, bench, inverted=False):
        self.bench = bench
        self.settings = bench.settings["constraint"]
        self.load = self.settings["load_ff"] * 1e-15
        self.relaxed = {}
        self.inverted = inverted
        capture.load_deck(bench)

    def levels(self, kind, edge):
        """Levels of the constrained pin and of the stored state for a pin edge."""
        if not self.inverted:
            levels = capture.LEVELS[(kind, edge)]
            return levels, levels
        state = capture.LEVELS[(kind, "fall" if edge == "rise" else "rise")]
        return tuple(1 - level for level in state), state

    def window(self):
        return self.bench.settle_time(self.load)

    def relaxed_delay(self, kind, edge, transition_clock):
        key = (kind, edge, transition_clock)
        if key not in self.relaxed:
            pin_levels, levels = self.levels(kind, edge)
            far = self.settings["relaxed_offset_ps"] * 1e-12
            offset = far if kind == "setup" else -far
            run = capture.run(self.bench, pin_levels, transition_clock, transition_clock, offset,
                              self.window(), self.load)
            delay = run.delay(levels[2] if kind == "setup" else levels[1])
            if delay is None or delay <= 0:
                raise MeasureError(f"{self.bench.cell.name}: no relaxed {kind} capture "
                                   f"for data {edge}")
            self.relaxed[key] = delay
        return self.relaxed[key]

    def pushout(self, kind, edge, transition_data, transition_clock):
        """Criterion for setup or hold: clock-to-Q growth past the limit."""
        pin_levels, levels = self.levels(kind, edge)
        captured = levels[2] if kind == "setup" else levels[1]
        limit = (1 + self.settings["pushout"]) * self.relaxed_delay(kind, edge, transition_clock)
        window = self.window() + 2 * limit
        sign = 1 if kind == "setup" else -1

        def criterion(offset):
            run = capture.run(self.bench, pin_levels, transition_data, transition_clock, offset,
                              window, self.load)
            delay = run.delay(captured)
            # a run that does not capture in its window counts as pushed out to the window end,
            # and the log keeps that plateau from stalling the interpolation steps
            value = math.log((window if delay is None else delay) / limit)
            return sign * value
        return criterion

    def disturbance(self, edge, transition_data, transition_clock):
        """Criterion for hold: the kept output must move less than its limit."""
        pin_levels, levels = self.levels("disturb", edge)
        limit = self.settings["disturbance"] * self.bench.vdd

        def criterion(offset):
            run = capture.run(self.bench, pin_levels, transition_data, transition_clock, offset,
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


class ReleaseBench:
    """Recovery and removal searches of one clear or preset pin; runs go through the release
    deck, in which the pin holds the cell in its cleared or preset state until it is released
    near the capturing clock edge, with the data at the other state."""

    def __init__(self, bench, key, pin, active):
        self.bench = bench
        self.settings = bench.settings["constraint"]
        self.load = self.settings["load_ff"] * 1e-15
        self.output = capture.output_pin(bench)
        cell = bench.cell
        held = clear.STATES[key]
        self.kept = logic.output_level(cell, self.output, held)
        self.captured = logic.output_level(cell, self.output, 1 - held)
        self.relaxed = {}
        level = {0: "0", 1: f"{bench.vdd:.6g}"}
        bench.load("release.sp", key=key, pin=pin, active=level[active],
                   inactive=level[1 - active],
                   data_level=level[clear.data_level(cell, 1 - held)],
                   side_sources=clear.side_sources(bench, (pin,)))

    def window(self):
        return self.bench.settle_time(self.load)

    def run(self, transition_release, transition_clock, offset, window):
        """One run; offset is the clock's 50 percent time minus the release's."""
        bench = self.bench
        ramp_clock = bench.ramp(transition_clock)
        ramp_release = bench.ramp(transition_release)
        settle = bench.settings["simulation"]["settle_ps"] * 1e-12
        lead = max(offset + 0.5 * ramp_release, 0.0) + ramp_release + capture.GAP
        e2 = settle + lead
        clock_edge = e2 + 0.5 * ramp_clock
        dc = clock_edge - offset - 0.5 * ramp_release
        stop = max(e2 + ramp_clock + window, dc + ramp_release + settle)

        params = {"rc": ramp_clock, "rr": ramp_release, "e2": e2, "dc": dc}
        params.update({f"cl_{name.lower()}": value
                       for name, value in bench.load_params({self.output: self.load}).items()})
        time = bench.run(params, stop, bench.step("constraint", self.load))
        return capture.Capture(clock_edge, stop, time, bench.vector(self.output), bench.vdd)

    def relaxed_delay(self, transition_clock):
        if transition_clock not in self.relaxed:
            far = self.settings["relaxed_offset_ps"] * 1e-12
            delay = self.run(transition_clock, transition_clock, far,
                             self.window()).delay(self.captured)
            if delay is None or delay <= 0:
                raise MeasureError(f"{self.bench.cell.name}: no relaxed capture after the release")
            self.relaxed[transition_clock] = delay
        return self.relaxed[transition_clock]

    def recovery_criterion(self, transition_release, transition_clock):
        """Recovery by the setup rule: positive while clock-to-Q has grown by more than the
        pushout over its value with the release far ahead."""
        limit = (1 + self.settings["pushout"]) * self.relaxed_delay(transition_clock)
        window = self.window() + 2 * limit

        def criterion(offset):
            delay = self.run(transition_release, transition_clock, offset,
                             window).delay(self.captured)
            return math.log((window if delay is None else delay) / limit)
        return criterion

    def removal_criterion(self, transition_release, transition_clock):
        """Removal by the hold rule: positive while the kept output stays within the
        disturbance limit. The output cannot start opposite to the held state while the pin
        holds it, so only the disturbance applies."""
        limit = self.settings["disturbance"] * self.bench.vdd

        # the kept output either stays within a few mV or flips whole (1.3 mV against 1.2 V,
        # 0.1 ps apart, on sg13g2_dfrbp_1), so Brent's method gets the side alone, because
        # on the peak itself its secant steps crept along the flat side past the cap
        def criterion(offset):
            run = self.run(transition_release, transition_clock, offset, self.window())
            return 1.0 if run.peak(self.kept) <= limit else -1.0
        return criterion

    def recovery(self, transition_release, transition_clock, guess):
        return search(self.recovery_criterion(transition_release, transition_clock), guess,
                      self.settings)

    def removal(self, transition_release, transition_clock, guess):
        """Removal, -(boundary offset)."""
        return -search(self.removal_criterion(transition_release, transition_clock), -guess,
                       self.settings)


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


def search_table(bench, kind, edge, searches):
    """Setup or hold of one data edge on the kit's constraint index, each entry's guess
    predicted from the entries already found, with the hold disturbance at each entry."""
    settings = bench.settings["constraint"]
    index_1, index_2 = kit.index_values(bench.header, settings["template"])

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
    return index_1, index_2, values, disturbance


def run_part(bench, kind, edge):
    """One part of the family: setup or hold for one edge of each input that can set the
    next state (D, and SCD and SCE of a scan cell), each at its own side states."""
    settings = bench.settings["constraint"]
    cell = bench.cell
    result = {"arcs": [], "relaxed_delay": []}
    if kind == "hold":
        result["hold_disturbance"] = []
    for pin in logic.launch_pins(cell):
        # stricter entry over sensitising states
        tables = []
        for number, (side, inverted) in enumerate(sensitising_states(cell, pin)):
            through = replace(bench.through(pin), side=side)
            searches = ConstraintBench(through, inverted)
            index_1, index_2, values, disturbance = search_table(through, kind, edge, searches)
            tables.append(values)
            result["relaxed_delay"] += [[pin, number, *key, value]
                                        for key, value in searches.relaxed.items()]
            if kind == "hold":
                result["hold_disturbance"] += [[pin, number, *entry] for entry in disturbance]
        result["arcs"].append({
            "pin": pin, "related_pin": cell.clock_pin, "timing_type": f"{kind}_rising",
            "template": settings["template"], "index_1": index_1, "index_2": index_2,
            "tables": {f"{edge}_constraint": np.maximum.reduce(tables).tolist()}})
    return result


def run_release(bench, kind):
    """Recovery or removal of every clear and preset pin against the capturing clock edge,
    on the kit's index (release transition by clock transition)."""
    settings = bench.settings["constraint"]
    cell = bench.cell
    if cell.kind != "ff":
        raise MeasureError(f"{cell.name}: {kind} is built for flip-flops only")
    index_1, index_2 = kit.index_values(bench.header, settings["template"])
    pins = clear.asynchronous_pins(cell)
    if not pins:
        raise MeasureError(f"{cell.name} has no clear or preset pin")

    arcs, relaxed = [], []
    for key, pin, active in pins:
        searches = ReleaseBench(bench, key, pin, active)
        measure = searches.recovery if kind == "recovery" else searches.removal
        values = np.full((len(index_1), len(index_2)), np.nan)
        for i, transition_release in enumerate(index_1):
            for j, transition_clock in enumerate(index_2):
                guess = predict(values, i, j, 100e-12 if kind == "recovery" else 0.0)
                try:
                    values[i, j] = measure(transition_release, transition_clock, guess)
                except SearchError as error:
                    raise SearchError(f"{cell.name} {pin} {kind} at {transition_release * 1e12:.1f}"
                                      f" ps, clock {transition_clock * 1e12:.1f} ps: "
                                      f"{error}") from None
        edge = "fall" if active else "rise"
        arcs.append({"pin": pin, "related_pin": cell.clock_pin, "timing_type": f"{kind}_rising",
                     "template": settings["template"], "index_1": index_1, "index_2": index_2,
                     "tables": {f"{edge}_constraint": values.tolist()}})
        relaxed += [[pin, transition, value] for transition, value in searches.relaxed.items()]
    return {"arcs": arcs, "relaxed_delay": relaxed}
