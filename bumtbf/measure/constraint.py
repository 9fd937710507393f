import itertools
import math
from dataclasses import replace

import numpy as np
from scipy.optimize import brentq

from .. import kit, logic, table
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

    def criteria(self, kind, edge, transition_data, transition_clock):
        """The criteria whose lowest root is the boundary offset."""
        if kind == "setup":
            return [self.pushout("setup", edge, transition_data, transition_clock)]
        return [self.pushout("hold", edge, transition_data, transition_clock),
                self.disturbance(edge, transition_data, transition_clock)]

    def setup(self, edge, transition_data, transition_clock, guess, width=None):
        return search(self.pushout("setup", edge, transition_data, transition_clock), guess,
                      self.settings, width)

    def hold(self, edge, transition_data, transition_clock, guess, width=None):
        """Hold time and the disturbance of the kept output at it.

        The pushout boundary (output starting opposite to the kept value) is searched first.
        The kept output must then stay within its disturbance limit there, and where it does
        not, the disturbance boundary is searched and the stricter of the two is published.
        """
        boundary = search(self.pushout("hold", edge, transition_data, transition_clock),
                          -guess, self.settings, width)
        disturbance = self.disturbance(edge, transition_data, transition_clock)
        margin = disturbance(boundary)
        if margin <= 0:
            boundary = min(boundary, search(disturbance, boundary, self.settings, width))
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

    def recovery(self, transition_release, transition_clock, guess, width=None):
        return search(self.recovery_criterion(transition_release, transition_clock), guess,
                      self.settings, width)

    def removal(self, transition_release, transition_clock, guess, width=None):
        """Removal, -(boundary offset)."""
        return -search(self.removal_criterion(transition_release, transition_clock), -guess,
                       self.settings, width)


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


class TableState:
    """One state of a constraint table: find(x, y, guess, width) searches the entry at
    constrained transition x and related transition y, and criteria(x, y) gives the criteria
    whose lowest root is the boundary offset there. sign is +1 where the entry is the boundary
    (setup, recovery) and -1 where it is its negation (hold, removal)."""

    def __init__(self, find, criteria, sign):
        self.find, self.criteria, self.sign = find, criteria, sign

    def exceeds(self, x, y, value):
        """Whether the entry at (x, y) is larger than value, from one run of each criterion
        at most."""
        offset = self.sign * value
        criteria = self.criteria(x, y)
        if self.sign > 0:
            return all(criterion(offset) > 0 for criterion in criteria)
        return any(criterion(offset) <= 0 for criterion in criteria)


def refine_bound(settings, value):
    return max(settings["refine_error_pct"] / 100 * abs(value),
               settings["refine_error_ps"] * 1e-12)


def allowed(settings, value):
    """The entries that an interpolated value may stand for: within the bound of the value,
    and within the bound of the entry itself, the specification's form."""
    share, floor = settings["refine_error_pct"] / 100, settings["refine_error_ps"] * 1e-12
    bound = refine_bound(settings, value)
    if value >= 0:
        low, high = min(value - floor, value / (1 + share)), max(value + floor,
                                                                 value / (1 - share))
    else:
        low, high = min(value - floor, value / (1 - share)), max(value + floor,
                                                                 value / (1 + share))
    return max(low, value - bound), min(high, value + bound)


def refined_table(bench, states, first, what):
    """A constraint table on the kit's index, with index points added where bilinear
    interpolation misses the cell between its points.

    The table takes the largest entry over the states. The kit's grid is searched first,
    each guess predicted from the entries already found. The midpoint of every grid cell's
    edges and then its centre are run just inside and just outside the bound around the
    interpolated value, which tells whether the entry there lies within it. An edge that
    misses adds its midpoint to the index. A centre that misses in a cell that no edge
    splits gets the midpoint of the axis that misses more, found by searching the midpoints
    of the cell's lower edges, as in the delay tables. Added rows and columns are searched
    from their interpolated values. A point already decided or searched is not run again.
    """
    settings = bench.settings["constraint"]
    axis_1, axis_2 = (list(axis) for axis in kit.index_values(bench.header,
                                                              settings["template"]))
    narrow = settings["refine_half_width_ps"] * 1e-12
    found = [{} for _ in states]
    decided = {}

    def tables(index_1, index_2):
        return [np.array([[values[(x, y)] for y in index_2] for x in index_1])
                for values in found]

    # entries off the kit's grid, each state guessed from its own table
    def entry(x, y, index_1, index_2, previous):
        for number, state in enumerate(states):
            if (x, y) not in found[number]:
                guess = table.interpolate(index_1, index_2, previous[number].tolist(), x, y)
                found[number][(x, y)] = state.find(x, y, guess, narrow)
        return max(values[(x, y)] for values in found)

    # whether the table's entry at a point is larger than a value
    def exceeds(x, y, value):
        if all((x, y) in values for values in found):
            return max(values[(x, y)] for values in found) > value
        if (x, y, value) not in decided:
            decided[(x, y, value)] = any(state.exceeds(x, y, value) for state in states)
        return decided[(x, y, value)]

    def miss(x, y, expected):
        low, high = allowed(settings, expected)
        if exceeds(x, y, high):
            side = "above"
        elif not exceeds(x, y, low):
            side = "below"
        else:
            return None
        return (f"{x * 1e12:.1f} ps, {y * 1e12:.1f} ps: {side} {low * 1e12:.2f} to "
                f"{high * 1e12:.2f} ps")

    # the kit's grid
    for number, state in enumerate(states):
        values = np.full((len(axis_1), len(axis_2)), np.nan)
        for i, x in enumerate(axis_1):
            for j, y in enumerate(axis_2):
                values[i, j] = state.find(x, y, predict(values, i, j, first), None)
                found[number][(x, y)] = values[i, j]

    added = 0
    for round_number in range(settings["refine_rounds"] + 1):
        previous = tables(axis_1, axis_2)
        combined = np.maximum.reduce(previous)
        new_1, new_2, misses = set(), set(), []

        # edge midpoints against the two corners
        for i in range(len(axis_1) - 1):
            x = 0.5 * (axis_1[i] + axis_1[i + 1])
            for j, y in enumerate(axis_2):
                missed = miss(x, y, 0.5 * (combined[i, j] + combined[i + 1, j]))
                if missed:
                    misses.append(missed)
                    new_1.add(x)
        for j in range(len(axis_2) - 1):
            y = 0.5 * (axis_2[j] + axis_2[j + 1])
            for i, x in enumerate(axis_1):
                missed = miss(x, y, 0.5 * (combined[i, j] + combined[i, j + 1]))
                if missed:
                    misses.append(missed)
                    new_2.add(y)

        # centres of the cells that no added point splits
        for i in range(len(axis_1) - 1):
            for j in range(len(axis_2) - 1):
                x = 0.5 * (axis_1[i] + axis_1[i + 1])
                y = 0.5 * (axis_2[j] + axis_2[j + 1])
                if x in new_1 or y in new_2:
                    continue
                missed = miss(x, y, table.interpolate(axis_1, axis_2, combined.tolist(),
                                                      x, y))
                if not missed:
                    continue
                misses.append(missed)

                # axis that misses more
                along_1 = entry(x, axis_2[j], axis_1, axis_2, previous)
                along_2 = entry(axis_1[i], y, axis_1, axis_2, previous)
                if table.wider_miss(combined, i, j, along_1, along_2) == 0:
                    new_1.add(x)
                else:
                    new_2.add(y)

        if not new_1 and not new_2:
            return axis_1, axis_2, combined, added
        if round_number == settings["refine_rounds"]:
            break

        # added rows and columns
        index_1, index_2 = axis_1, axis_2
        axis_1, axis_2 = sorted(set(axis_1) | new_1), sorted(set(axis_2) | new_2)
        for x in axis_1:
            for y in axis_2:
                entry(x, y, index_1, index_2, previous)
        added += len(new_1) + len(new_2)
    raise MeasureError(f"{what}: table still misses after {settings['refine_rounds']} "
                       f"refinement rounds at " + "; ".join(misses))


def part_state(searches, kind, edge, peaks, key=()):
    """One state of a setup or hold table, recording the hold disturbance at each entry."""
    def find(x, y, guess, width):
        if kind == "setup":
            return searches.setup(edge, x, y, guess, width)
        value, peaks[(*key, x, y)] = searches.hold(edge, x, y, guess, width)
        return value

    return TableState(find, lambda x, y: searches.criteria(kind, edge, x, y),
                      1 if kind == "setup" else -1)


def run_part(bench, kind, edge):
    """One part of the family: setup or hold for one edge of each input that can set the
    next state (D, and SCD and SCE of a scan cell), each at its own side states and the
    table taking the stricter entry over them."""
    settings = bench.settings["constraint"]
    cell = bench.cell
    result = {"arcs": [], "relaxed_delay": []}
    if kind == "hold":
        result["hold_disturbance"] = []
    for pin in logic.launch_pins(cell):
        states = [(replace(bench.through(pin), side=side), inverted)
                  for side, inverted in sensitising_states(cell, pin)]
        searches = [ConstraintBench(through, inverted) for through, inverted in states]

        # the states' decks differ in their side sources, so a state's deck is loaded again
        # whenever the refinement turns to it
        loaded = [len(states) - 1]
        peaks = {}

        def loading(number, function):
            def run(*arguments):
                if loaded[0] != number:
                    capture.load_deck(states[number][0])
                    loaded[0] = number
                return function(*arguments)
            return run

        # a criterion runs the relaxed capture when it is made, so making it loads the deck
        # too
        table_states = []
        for number, state in enumerate(searches):
            plain = part_state(state, kind, edge, peaks, (number,))
            table_states.append(TableState(
                loading(number, plain.find),
                lambda x, y, plain=plain, number=number: [
                    loading(number, criterion)
                    for criterion in loading(number, plain.criteria)(x, y)],
                plain.sign))

        axis_1, axis_2, values, added = refined_table(
            bench, table_states, 100e-12 if kind == "setup" else 0.0,
            f"{cell.name} {pin} {kind} {edge}")
        for number, state in enumerate(searches):
            result["relaxed_delay"] += [[pin, number, *key, value]
                                        for key, value in state.relaxed.items()]
        if kind == "hold":
            result["hold_disturbance"] += [[pin, number, x, y, peak]
                                           for (number, x, y), peak in peaks.items()
                                           if x in axis_1 and y in axis_2]
        result["arcs"].append({
            "pin": pin, "related_pin": cell.clock_pin, "timing_type": f"{kind}_rising",
            "template": settings["template"], "index_1": axis_1, "index_2": axis_2,
            "points_added": added, "tables": {f"{edge}_constraint": values.tolist()}})
    return result


def run_release(bench, kind):
    """Recovery or removal of every clear and preset pin against the capturing clock edge,
    on the kit's index (release transition by clock transition), refined."""
    settings = bench.settings["constraint"]
    cell = bench.cell
    if cell.kind != "ff":
        raise MeasureError(f"{cell.name}: {kind} is built for flip-flops only")
    pins = clear.asynchronous_pins(cell)
    if not pins:
        raise MeasureError(f"{cell.name} has no clear or preset pin")

    arcs, relaxed = [], []
    for key, pin, active in pins:
        searches = ReleaseBench(bench, key, pin, active)
        measure = searches.recovery if kind == "recovery" else searches.removal
        what = f"{cell.name} {pin} {kind}"

        criterion = searches.recovery_criterion if kind == "recovery" \
            else searches.removal_criterion

        def find(x, y, guess, width, measure=measure, what=what):
            try:
                return measure(x, y, guess, width)
            except SearchError as error:
                raise SearchError(f"{what} at {x * 1e12:.1f} ps, clock {y * 1e12:.1f} ps: "
                                  f"{error}") from None

        state = TableState(find, lambda x, y, criterion=criterion: [criterion(x, y)],
                           1 if kind == "recovery" else -1)
        axis_1, axis_2, values, added = refined_table(
            bench, [state], 100e-12 if kind == "recovery" else 0.0, what)
        edge = "fall" if active else "rise"
        arcs.append({"pin": pin, "related_pin": cell.clock_pin, "timing_type": f"{kind}_rising",
                     "template": settings["template"], "index_1": axis_1, "index_2": axis_2,
                     "points_added": added, "tables": {f"{edge}_constraint": values.tolist()}})
        relaxed += [[pin, transition, value] for transition, value in searches.relaxed.items()]
    return {"arcs": arcs, "relaxed_delay": relaxed}
