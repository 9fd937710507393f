from dataclasses import dataclass

import numpy as np

from .. import kit, logic
from . import capture, clear
from .waveform import MeasureError, first_crossing


class SearchError(MeasureError):
    pass


# the run that measures the cell's delay holds its pulse this much past the full ramp
WIDE_MARGIN = 1e-9


@dataclass(frozen=True)
class Pulse:
    """One pulse of a pin: its level during the pulse, the state stored before it and the
    state that the cell must hold after it."""

    pin: str
    level: int
    before: int
    after: int
    clock: tuple            # clock levels at the start, after e1 and after f1


def pulses(cell):
    """The pulses that a cell's minimum pulse widths are measured with, by pin and table.

    The clock is pulsed to its active level, and a flip-flop's clock to the other level
    too; each clear or preset pin is pulsed to its active level. A clock pulse is run
    storing each state and a clear or preset pulse at each clock level, and the table
    takes the widest.
    """
    found = {}
    for state in (1, 0):
        found.setdefault((cell.clock_pin, "rise_constraint"), []).append(
            Pulse(cell.clock_pin, 1, 1 - state, state, (0, 1, 0)))
        if cell.kind == "ff":
            found.setdefault((cell.clock_pin, "fall_constraint"), []).append(
                Pulse(cell.clock_pin, 0, 1 - state, state, (0, 1, 1)))
    for key, pin, active in clear.asynchronous_pins(cell):
        held = clear.STATES[key]
        table = "rise_constraint" if active else "fall_constraint"
        found[(pin, table)] = [Pulse(pin, active, 1 - held, held, (0, 1, level))
                               for level in (0, 1)]
    return found


def bound(ramp, delay):
    """Widest pulse searched: the full input ramp plus the cell's delay."""
    return ramp + delay


def bisect_width(passes, narrowest, widest, settings):
    """Narrowest passing width by bisection on pass or fail, to the tolerance.

    The widest pulse must pass. Where the narrowest passes too, it is the width. Every run
    counts against the cap, those two included.
    """
    cap = settings["max_evaluations"]
    tolerance = settings["tolerance_ps"] * 1e-12
    count = 0

    def evaluate(width):
        nonlocal count
        if count >= cap:
            raise SearchError(f"search reached its cap of {cap} evaluations")
        count += 1
        return passes(width)

    if not evaluate(widest):
        raise SearchError(f"fails at {widest * 1e12:.1f} ps, the full ramp plus the cell's delay")
    if evaluate(narrowest):
        return narrowest
    low, high = narrowest, widest
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if evaluate(middle):
            high = middle
        else:
            low = middle
    return high


def shape(ramp, width, start):
    """Corners p1 to p4 of a full-swing pulse whose edges cross 50 percent at
    start + ramp/2 and width later; width is at least the full ramp."""
    if width < ramp * (1 - 1e-12):
        raise SearchError(f"a {width * 1e12:.1f} ps pulse does not reach the far rail of a "
                          f"{ramp * 1e12:.1f} ps ramp")
    top = start + ramp
    # ngspice takes no two corners at one time
    back = max(start + width, top + 1e-15)
    return {"p1": start, "p2": top, "p3": back, "p4": start + width + ramp}


class PulseBench:
    """Pulse runs of one cell; the deck is loaded once with every clear and preset pin."""

    def __init__(self, bench):
        self.bench = bench
        self.settings = bench.settings["pulse"]
        self.load = self.settings["load_ff"] * 1e-15
        self.output = capture.output_pin(bench)
        self.asynchronous = {pin: active for _, pin, active in clear.asynchronous_pins(bench.cell)}
        names = {pin: pin.lower() for pin in self.asynchronous}
        params = " ".join(f"a_{name}=0 h_{name}=0" for name in names.values())
        sources = "\n".join(
            f"v_{pin} {pin} 0 pwl(0 {{a_{name}*vdd}} {{p1}} {{a_{name}*vdd}} {{p2}} "
            f"{{h_{name}*vdd}} {{p3}} {{h_{name}*vdd}} {{p4}} {{a_{name}*vdd}})"
            for pin, name in names.items())
        pulsed = ", ".join([bench.cell.clock_pin, *self.asynchronous])
        bench.load("pulse.sp", pulsed=pulsed,
                   async_params=f".param {params}" if params else "", async_sources=sources,
                   side_sources=clear.side_sources(bench, tuple(self.asynchronous)))

    def run(self, pulse, transition, width):
        """One run: its time points, the output and the times of its events."""
        bench = self.bench
        cell = bench.cell
        settle = bench.settings["simulation"]["settle_ps"] * 1e-12
        hold = bench.settle_time(self.load)
        ramp = bench.ramp(transition)
        ramp_fast = bench.ramp(bench.settings["simulation"]["precondition_transition_ps"] * 1e-12)
        times = {"e1": 100e-12}
        times["f1"] = times["e1"] + ramp_fast + hold
        times["dn"] = times["f1"] + ramp_fast + hold
        corners = shape(ramp, width, times["dn"] + ramp_fast + settle)
        times.update(corners)
        stop = times["p4"] + hold

        c0, c1, c2 = pulse.clock
        params = dict(times, rp=ramp_fast, c0=c0, c1=c1, c2=c2, cp=c2,
                      d0=clear.data_level(cell, pulse.before),
                      d1=clear.data_level(cell, pulse.after if pulse.pin == cell.clock_pin
                                          else pulse.before))
        for pin, active in self.asynchronous.items():
            params[f"a_{pin.lower()}"] = params[f"h_{pin.lower()}"] = 1 - active
        params["cp" if pulse.pin == cell.clock_pin else f"h_{pulse.pin.lower()}"] = pulse.level
        params.update({f"cl_{name.lower()}": value
                       for name, value in bench.load_params({self.output: self.load}).items()})
        time = bench.run(params, stop, bench.step("constraint", self.load))
        values = bench.vector(self.output)
        return time, values, times

    def passes(self, pulse, transition, width):
        """Whether the output ends at the state that the pulse must leave, within the rail
        share of VDD; an output still between the rails counts as a fail."""
        time, values, times = self.run(pulse, transition, width)
        cell = self.bench.cell
        vdd = self.bench.vdd
        share = self.settings["rail_share"]
        before = logic.output_level(cell, self.output, pulse.before)
        at_start = float(np.interp(times["p1"], time, values)) / vdd
        if abs(at_start - before) > share:
            raise MeasureError(f"{cell.name}: {self.output} is at {at_start:.2f} VDD before the "
                               f"{pulse.pin} pulse, not at {before}")
        after = logic.output_level(cell, self.output, pulse.after)
        return abs(values[-1] / vdd - after) <= share

    def delay(self, pulse, transition):
        """Delay of the output from the pulse edge that moves it, in a pulse held past the
        full ramp."""
        ramp = self.bench.ramp(transition)
        width = ramp + WIDE_MARGIN
        time, values, times = self.run(pulse, transition, width)
        after = logic.output_level(self.bench.cell, self.output, pulse.after)
        vdd = self.bench.vdd
        if abs(values[-1] / vdd - after) > self.settings["rail_share"]:
            raise MeasureError(f"{self.bench.cell.name}: {self.output} does not reach {after} "
                               f"after a {width * 1e12:.0f} ps {pulse.pin} pulse")
        at = first_crossing(time, values, 0.5 * vdd, 1 if after else -1, times["p1"])
        leading = times["p1"] + 0.5 * ramp
        return at - (leading if at < leading + width else leading + width)

    def width(self, pulse, transition):
        """Narrowest pulse that the cell takes. A pulse must reach the far rail to keep the
        table's transition on both edges, so none is narrower than the full ramp."""
        ramp = self.bench.ramp(transition)
        widest = bound(ramp, self.delay(pulse, transition))
        try:
            return bisect_width(lambda width: self.passes(pulse, transition, width), ramp,
                                widest, self.settings)
        except SearchError as error:
            raise SearchError(f"{self.bench.cell.name} {pulse.pin} pulse to {pulse.level} "
                              f"storing {pulse.after} at {transition * 1e12:.1f} ps: "
                              f"{error}") from None


def run(bench):
    """The family: minimum pulse widths of the clock and of each clear and preset pin, on
    the kit's index (the pulsed pin's transition)."""
    settings = bench.settings["pulse"]
    index_1, = kit.index_values(bench.header, settings["template"])
    searches = PulseBench(bench)

    arcs = {}
    widths = []
    for (pin, table), chosen in pulses(bench.cell).items():
        values = []
        for transition in index_1:
            found = [searches.width(pulse, transition) for pulse in chosen]
            widths += [[pin, table, pulse.after, pulse.clock[2], transition, value]
                       for pulse, value in zip(chosen, found)]
            values.append(max(found))
        arc = arcs.setdefault(pin, {
            "pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
            "template": settings["template"], "index_1": index_1, "index_2": None,
            "tables": {}})
        arc["tables"][table] = values
    return {"arcs": list(arcs.values()), "widths": widths}
