import numpy as np

from .. import kit, logic
from . import capture, clear
from .constraint import SearchError, predict, search
from .waveform import MeasureError, first_crossing

# letter of each pin's times and ramp in the deck
LETTERS = {"clear": "c", "preset": "p"}


def other(key):
    return "clear" if key == "preset" else "preset"


class NonSeqBench:
    """Runs of a cell whose clear and preset pins are both held active and then released.

    The pin whose function the cell follows while both are active is the dominant one.
    Released first, it hands the cell over to the other pin; released after the other, it
    keeps its own state.
    """

    def __init__(self, bench):
        self.bench = bench
        self.settings = bench.settings["non_seq"]
        self.load = self.settings["load_ff"] * 1e-15
        self.output = capture.output_pin(bench)
        cell = bench.cell
        found = clear.asynchronous_pins(cell)
        if sorted(key for key, _, _ in found) != sorted(clear.STATES):
            raise MeasureError(f"{cell.name} has no single pair of clear and preset pins")
        self.pins = {key: (pin, active) for key, pin, active in found}
        self.dominant = None
        self.finals = {}

        level = {0: "0", 1: f"{bench.vdd:.6g}"}
        fields = {}
        for key, (pin, active) in self.pins.items():
            fields.update({key: pin, f"{key}_on": level[active], f"{key}_off": level[1 - active]})
        drives = tuple(pin for pin, _ in self.pins.values())
        bench.load("non_seq.sp", side_sources=clear.side_sources(bench, drives), **fields)

    def window(self):
        return self.bench.settle_time(self.load)

    def run(self, first, clock, dominant, transition_dominant, transition_other, offset):
        """One run: the outputs as shares of VDD while both pins are active and at the end.

        The pin keyed first is asserted first, after a clock edge that stores the state its
        assertion changes. offset is the other pin's 50 percent release time minus the
        dominant pin's, so a positive offset releases the dominant pin first.
        """
        bench = self.bench
        cell = bench.cell
        window = self.window()
        ramp_fast = bench.ramp(bench.settings["simulation"]["precondition_transition_ps"] * 1e-12)
        ramp_dominant = bench.ramp(transition_dominant)
        ramp_other = bench.ramp(transition_other)
        mark, late = LETTERS[dominant], LETTERS[other(dominant)]

        times = {"e1": 100e-12}
        times["f1"] = times["e1"] + ramp_fast + window
        times[f"h{LETTERS[first]}"] = times["f1"] + ramp_fast + window
        times[f"h{LETTERS[other(first)]}"] = times[f"h{LETTERS[first]}"] + ramp_fast + window
        held = times[f"h{LETTERS[other(first)]}"] + ramp_fast + window
        times[f"u{mark}"] = held + max(0.0, 0.5 * (ramp_other - ramp_dominant) - offset)
        times[f"u{late}"] = times[f"u{mark}"] + 0.5 * (ramp_dominant - ramp_other) + offset
        stop = max(times[f"u{mark}"] + ramp_dominant, times[f"u{late}"] + ramp_other) + window

        params = dict(times, rf=ramp_fast, c2=clock,
                      d0=clear.data_level(cell, 1 - clear.STATES[first]))
        params.update({f"r{mark}": ramp_dominant, f"r{late}": ramp_other})
        params.update({f"cl_{name.lower()}": value
                       for name, value in bench.load_params({self.output: self.load}).items()})
        time = bench.run(params, stop, bench.step("constraint", self.load))

        both, final = {}, {}
        for pin in cell.outputs:
            values = bench.vector(pin.name) / bench.vdd
            both[pin.name] = float(np.interp(held, time, values))
            final[pin.name] = float(values[-1])

        # excursion and hand-over of the state output
        values = bench.vector(self.output) / bench.vdd
        released = min(times[f"u{mark}"], times[f"u{late}"])
        after = values[time >= released]
        held_level = round(both[self.output])
        peak = float(np.max(np.abs(after - held_level))) if after.size else 0.0
        start = times[f"u{mark}"] + 0.5 * ramp_dominant
        try:
            crossing = first_crossing(time, values, 0.5, -1 if held_level else 1, start) - start
        except RuntimeError:
            crossing = None
        return both, final, peak, crossing

    def level(self, share):
        """1 or 0 where a share of VDD lies within the rail share of that rail, else None."""
        limit = self.settings["rail_share"]
        if abs(share - 1) <= limit:
            return 1
        if abs(share) <= limit:
            return 0
        return None

    def both_active(self):
        """The outputs with both pins active, for each order of assertion and clock level."""
        transition = self.bench.settings["simulation"]["precondition_transition_ps"] * 1e-12
        found = []
        for first in clear.STATES:
            for clock in (0, 1):
                shares = self.run(first, clock, first, transition, transition, 0.0)[0]
                found.append({"first": self.pins[first][0], "clock": clock, "shares": shares,
                              "levels": {name: self.level(value)
                                         for name, value in shares.items()}})
        return found

    def choose_dominant(self, found):
        """The clear or preset whose state the cell holds with both pins active."""
        cell = self.bench.cell
        levels = {run["levels"][self.output] for run in found}
        if None in levels:
            raise MeasureError(f"{cell.name}: {self.output} ends between the rails with both "
                               f"clear and preset active")
        if len(levels) != 1:
            raise MeasureError(f"{cell.name}: with both clear and preset active, {self.output} "
                               f"depends on the order of assertion or the clock level")
        level, = levels
        self.dominant = next(key for key, state in clear.STATES.items()
                             if logic.output_level(cell, self.output, state) == level)
        return self.dominant

    def final(self, clock, transition_dominant, transition_other, offset):
        """The state output of a release run: its level at the end as a share of VDD, its
        largest excursion after the first release and its delay from the dominant pin's
        release. Runs are kept, because the setup and hold searches of an entry walk the
        same offsets."""
        key = (clock, transition_dominant, transition_other, offset)
        if key not in self.finals:
            both, final, peak, crossing = self.run(other(self.dominant), clock, self.dominant,
                                                   transition_dominant, transition_other,
                                                   offset)
            held = logic.output_level(self.bench.cell, self.output,
                                      clear.STATES[self.dominant])
            if self.level(both[self.output]) != held:
                raise MeasureError(f"{self.bench.cell.name}: {self.output} is at "
                                   f"{both[self.output]:.2f} VDD with both pins active, "
                                   f"not at {held}")
            self.finals[key] = (final[self.output], peak, crossing)
        return self.finals[key]

    def relaxed(self, clock, transition_dominant, transition_other):
        """Delay of the hand-over with the dominant pin released far ahead of the other."""
        far = self.bench.settings["constraint"]["relaxed_offset_ps"] * 1e-12
        _, _, crossing = self.final(clock, transition_dominant, transition_other, far)
        if crossing is None or crossing <= 0:
            raise MeasureError(f"{self.bench.cell.name}: {self.output} makes no hand-over with "
                               f"the dominant pin released {far * 1e12:.0f} ps ahead")
        return crossing

    def criterion(self, kind, clock, transition_dominant, transition_other):
        """Positive below the boundary offset, by the setup and hold rules of the data pin.

        Setup passes where the output ends at the other pin's state and its hand-over from
        the dominant pin's release has grown by no more than the pushout over its relaxed
        value. Hold passes where the output ends at the dominant pin's state and never moves
        by more than the disturbance limit. Near a boundary the outcome flips within a
        fraction of a picosecond, so Brent's method is given the side alone, as in removal.
        """
        settings = self.bench.settings["constraint"]
        state = clear.STATES[other(self.dominant) if kind == "setup" else self.dominant]
        target = logic.output_level(self.bench.cell, self.output, state)
        if kind == "setup":
            limit = (1 + settings["pushout"]) * self.relaxed(clock, transition_dominant,
                                                               transition_other)

            def criterion(offset):
                final, _, crossing = self.final(clock, transition_dominant, transition_other,
                                                offset)
                passes = self.level(final) == target and crossing is not None \
                    and crossing <= limit
                return -1.0 if passes else 1.0
            return criterion

        def criterion(offset):
            final, peak, _ = self.final(clock, transition_dominant, transition_other, offset)
            passes = self.level(final) == target and peak <= settings["disturbance"]
            return 1.0 if passes else -1.0
        return criterion

    def boundary(self, kind, clock, transition_dominant, transition_other, guess):
        # the outcome is a side alone, so Brent's method bisects, and the pushout rule can put
        # the setup boundary a few hundred ps from its neighbour's, so the family has a cap of
        # its own
        settings = dict(self.bench.settings["constraint"],
                        max_evaluations=self.settings["max_evaluations"])
        return search(self.criterion(kind, clock, transition_dominant, transition_other),
                      guess, settings)


def run(bench):
    """non_seq_setup and non_seq_hold of the dominant pin's release against the other pin's
    release, on the kit's constraint index (constrained by related transition), with the
    outputs measured while both pins are active.

    On sg13g2_sdfbbp_1 the preset holds Q high while both pins are low, so the constrained
    event is SET_B rising and the related event RESET_B rising. Setup is the time by which
    SET_B's release must lead for the cell to end cleared, and hold the time by which it
    must trail for the cell to stay preset, -(boundary offset). Each entry takes the larger
    value of the two clock levels.
    """
    settings = bench.settings["non_seq"]
    cell = bench.cell
    if cell.kind != "ff":
        raise MeasureError(f"{cell.name}: non_seq is built for flip-flops only")
    index_1, index_2 = kit.index_values(bench.header, settings["template"])
    searches = NonSeqBench(bench)
    both = searches.both_active()
    dominant = searches.choose_dominant(both)
    constrained, constrained_active = searches.pins[dominant]
    related, related_active = searches.pins[other(dominant)]

    shape = (len(index_1), len(index_2))
    setup = {clock: np.full(shape, np.nan) for clock in (0, 1)}
    hold = {clock: np.full(shape, np.nan) for clock in (0, 1)}
    entries = []
    for i, transition_constrained in enumerate(index_1):
        for j, transition_related in enumerate(index_2):
            for clock in (0, 1):
                # hold starts from the setup's guess, so that it reuses the setup's runs
                guess = predict(setup[clock], i, j, 100e-12)
                transitions = (transition_constrained, transition_related)
                try:
                    setup[clock][i, j] = searches.boundary("setup", clock, *transitions, guess)
                    hold[clock][i, j] = -searches.boundary("hold", clock, *transitions, guess)
                except SearchError as error:
                    raise SearchError(f"{cell.name} {constrained} against {related} at "
                                      f"{transition_constrained * 1e12:.1f} ps and "
                                      f"{transition_related * 1e12:.1f} ps, clock {clock}: "
                                      f"{error}") from None
                entries.append([i, j, clock, setup[clock][i, j], hold[clock][i, j]])

    table = "fall_constraint" if constrained_active else "rise_constraint"
    edge = "falling" if related_active else "rising"
    arcs = [{"pin": constrained, "related_pin": related, "timing_type": f"non_seq_{kind}_{edge}",
             "template": settings["template"], "index_1": index_1, "index_2": index_2,
             "tables": {table: np.maximum(values[0], values[1]).tolist()}}
            for kind, values in (("setup", setup), ("hold", hold))]
    return {"arcs": arcs, "both_active": both, "entries": entries}
