from dataclasses import dataclass

import numpy as np

from .. import logic
from .waveform import MeasureError, first_crossing, last_crossing

GAP = 300e-12

# data levels (d0 stored by the precondition edge, d1 before the move, d2 after it)
# for each criterion and data edge
LEVELS = {
    ("setup", "rise"): (0, 0, 1),
    ("setup", "fall"): (1, 1, 0),
    ("hold", "rise"): (1, 0, 1),
    ("hold", "fall"): (0, 1, 0),
    ("disturb", "rise"): (0, 0, 1),
    ("disturb", "fall"): (1, 1, 0),
}


@dataclass
class Capture:
    """One run of the capture deck: data levels d0, d1, d2 and the offset of the d1-to-d2 move.

    The offset is the clock's 50 percent time minus the data's, so a positive
    offset is data ahead of the capturing edge.
    """

    clock_edge: float       # 50 percent time of the capturing edge
    stop: float
    time: np.ndarray
    output: np.ndarray
    vdd: float
    # difference of the master-latch pair, where the run recorded it
    master: np.ndarray = None
    # start and 50 percent time of the data's move from d1 to d2
    data_start: float = None
    data_edge: float = None

    def delay(self, level):
        """Time from the clock edge to the output's first 50 percent crossing towards level."""
        direction = 1 if level else -1
        try:
            found = first_crossing(self.time, self.output, 0.5 * self.vdd, direction,
                                   self.clock_edge - 1e-12)
        except RuntimeError:
            return None
        return found - self.clock_edge

    def data_delay(self, level):
        """Time from the data's 50 percent point to the output's first 50 percent crossing
        towards level after the data starts to move, or None."""
        direction = 1 if level else -1
        try:
            found = first_crossing(self.time, self.output, 0.5 * self.vdd, direction,
                                   self.data_start)
        except RuntimeError:
            return None
        return found - self.data_edge

    def resolution(self):
        """Time from the clock edge to the output's last 50 percent crossing, or None."""
        at = last_crossing(self.time, self.output, 0.5 * self.vdd, self.clock_edge)
        return None if at is None else at - self.clock_edge

    def master_resolution(self):
        """Time from the clock edge to the last crossing of half VDD by the master pair's
        difference, or None."""
        if self.master is None:
            return None
        at = last_crossing(self.time, np.abs(self.master), 0.5 * self.vdd, self.clock_edge)
        return None if at is None else at - self.clock_edge

    def peak(self, level):
        """Largest excursion of the output away from level after the clock edge."""
        after = self.output[self.time >= self.clock_edge]
        return float(np.max(np.abs(after - level * self.vdd)))

    def final(self):
        return float(self.output[-1])

    def master_final(self):
        """Difference of the master pair at the end of the run, or None where not recorded."""
        return None if self.master is None else float(self.master[-1])


def capturing_levels(cell):
    """Clock levels before and after the capturing edge: the ff's rising clock, the latch's
    closing enable."""
    if cell.kind == "ff":
        return 0, 1
    for level in (0, 1):
        if logic.evaluate(cell.storage["enable"], {cell.clock_pin: level}) == 1:
            return level, 1 - level
    raise MeasureError(f"{cell.name}: enable {cell.storage['enable']!r} does not follow "
                       f"{cell.clock_pin}")


def load_deck(bench):
    # a latch is transparent from the start, closes at e1 to store d0 and opens again at f1
    before, after = capturing_levels(bench.cell)
    bench.load("capture.sp", off=f"{before * bench.vdd:.6g}", on=f"{after * bench.vdd:.6g}")


def output_pin(bench):
    """The output that carries the stored state (function IQ)."""
    for pin in bench.cell.outputs:
        if logic.output_level(bench.cell, pin.name, 1) == 1:
            return pin.name
    raise RuntimeError(f"{bench.cell.name} has no output that follows the stored state")


def run(bench, levels, transition_data, transition_clock, offset, window, load,
        family="constraint", pair=None):
    """Run the capture deck; window is the time kept after the capturing edge starts."""
    ramp_clock = bench.ramp(transition_clock)
    ramp_data = bench.ramp(transition_data)
    ramp_fast = bench.ramp(bench.settings["simulation"]["precondition_transition_ps"] * 1e-12)
    settle = bench.settings["simulation"]["settle_ps"] * 1e-12
    e1 = 100e-12
    f1 = e1 + ramp_fast + settle
    dp = f1 + ramp_fast + GAP
    lead = max(offset + 0.5 * ramp_data, 0.0) + ramp_data + GAP
    e2 = dp + ramp_data + lead
    clock_edge = e2 + 0.5 * ramp_clock
    dc = clock_edge - offset - 0.5 * ramp_data
    stop = max(e2 + ramp_clock + window, dc + ramp_data + settle)

    output = output_pin(bench)
    params = {"rc": ramp_clock, "rd": ramp_data, "rp": ramp_fast, "d0": levels[0], "d1": levels[1], "d2": levels[2],
              "e1": e1, "f1": f1, "dp": dp, "e2": e2, "dc": dc}
    params.update({f"cl_{name.lower()}": value
                   for name, value in bench.load_params({output: load}).items()})
    time = bench.run(params, stop, bench.step(family, load))
    master = None
    if pair is not None:
        master = bench.vector(f"x1.{pair[0]}") - bench.vector(f"x1.{pair[1]}")
    return Capture(clock_edge, stop, time, bench.vector(output), bench.vdd, master, dc,
                   dc + 0.5 * ramp_data)
