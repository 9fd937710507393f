import math

from .. import kit, logic
from . import capture, constraint, delay
from .waveform import MeasureError, edge


def check_latch(cell):
    """The latch must open on a rising enable and close on a falling one, as the decks drive
    it."""
    if cell.kind != "latch":
        raise MeasureError(f"{cell.name} is no latch")
    if capture.capturing_levels(cell) != (1, 0):
        raise MeasureError(f"{cell.name}: enable {cell.storage['enable']!r} is not transparent "
                           f"high; only such latches are measured so far")


# delay family

def load_transparent(bench):
    bench.load("transparent.sp", open=f"{bench.vdd:.6g}")


def transparent_point(bench, transition, load, output):
    """Data-to-output delays and transitions of one output with the enable held open."""
    hold = bench.settle_time(load)
    ramp = bench.ramp(transition)
    t1 = 100e-12
    t2 = t1 + ramp + hold
    stop = t2 + ramp + hold
    params = {"rd": ramp, "t1": t1, "t2": t2}
    params.update({f"cl_{name.lower()}": value
                   for name, value in bench.load_params({output: load}).items()})
    time = bench.run(params, stop, bench.step("delay", load))
    values = bench.vector(output)

    result = {}
    for start, end, state in ((t1, t2, 1), (t2, stop, 0)):
        level = logic.output_level(bench.cell, output, state)
        sense = "rise" if level else "fall"
        at, slope = edge(time, values, bench.vdd, 1 if level else -1, start, bench.thresholds,
                         end)
        result[f"cell_{sense}"] = at - (start + 0.5 * ramp)
        result[f"{sense}_transition"] = slope
    return result


def run_delay(bench):
    """The opening arcs of the enable, as a flip-flop's clock arcs, and the transparent arcs of
    the data input."""
    check_latch(bench.cell)
    result = delay.run(bench)
    template = bench.settings["delay"]["template"]
    index_1, index_2 = kit.index_values(bench.header, template)
    load_transparent(bench)

    for output in bench.cell.outputs:
        measured = {}
        tables = delay.measure_arc(bench, output.name, index_1, index_2, measured,
                                   transparent_point)
        axis_1, axis_2, tables, added = delay.refine(bench, output.name, index_1, index_2,
                                                     tables, measured, transparent_point)
        follows = logic.output_level(bench.cell, output.name, 1) == 1
        result["arcs"].append({
            "pin": output.name, "related_pin": bench.cell.data_pin,
            "timing_type": "combinational",
            "timing_sense": "positive_unate" if follows else "negative_unate",
            "template": template, "index_1": list(axis_1), "index_2": list(axis_2),
            "points_added": added,
            "tables": {key: value.tolist() for key, value in tables.items()},
        })
    return result


# constraint family

def setup_criterion(delay_value, window, limit):
    """Setup criterion of one run: positive while data to output is pushed out past its limit.

    A run whose output does not follow the data counts as pushed out to the window end.
    """
    return math.log((window if delay_value is None else delay_value) / limit)


# data levels of the hold by the value that the previous closing edge stored
HISTORIES = {"same": "disturb", "opposite": "hold"}


class LatchConstraints(constraint.ConstraintBench):
    """Setup and hold of a latch at its closing edge."""

    def __init__(self, bench):
        check_latch(bench.cell)
        super().__init__(bench)
        self.transparent = {}

    def transparent_delay(self, edge_name, transition_data, transition_clock):
        """Data to output with the data's ramp ending the relaxed offset before the closing
        edge starts, so that the enable is fully open throughout."""
        key = (edge_name, transition_data)
        if key not in self.transparent:
            levels = capture.LEVELS[("setup", edge_name)]
            ramp_data = self.bench.ramp(transition_data)
            ramp_clock = self.bench.ramp(transition_clock)
            offset = self.settings["relaxed_offset_ps"] * 1e-12 + 0.5 * (ramp_data + ramp_clock)
            run = capture.run(self.bench, levels, transition_data, transition_clock, offset,
                              self.window(), self.load)
            found = run.data_delay(levels[2])
            if found is None or found <= 0:
                raise MeasureError(f"{self.bench.cell.name}: no transparent delay for data "
                                   f"{edge_name} at {transition_data * 1e12:.1f} ps, "
                                   f"found {found!r}")
            self.transparent[key] = found
        return self.transparent[key]

    def data_pushout(self, edge_name, transition_data, transition_clock):
        levels = capture.LEVELS[("setup", edge_name)]
        limit = (1 + self.settings["pushout"]) * self.transparent_delay(
            edge_name, transition_data, transition_clock)
        window = self.window() + 2 * limit

        def criterion(offset):
            run = capture.run(self.bench, levels, transition_data, transition_clock, offset,
                              window, self.load)
            return setup_criterion(run.data_delay(levels[2]), window, limit)
        return criterion

    def disturbance(self, edge_name, transition_data, transition_clock, history="same"):
        """Criterion for hold: the kept output's peak against its limit, in log.

        history "same" stores the kept value at the previous closing edge too, "opposite"
        stores the other one. Within a picosecond of the balance point the peak grows by
        decades, so the criterion is taken in log as the pushout's is; in volts Brent's method
        ran past its cap.
        """
        levels = capture.LEVELS[(HISTORIES[history], edge_name)]
        limit = self.settings["disturbance"] * self.bench.vdd

        def criterion(offset):
            run = capture.run(self.bench, levels, transition_data, transition_clock, offset,
                              self.window(), self.load)
            return -math.log(run.peak(levels[1]) / limit)
        return criterion

    def criteria(self, kind, edge_name, transition_data, transition_clock):
        """The criteria whose lowest root is the boundary offset."""
        if kind == "setup":
            return [self.data_pushout(edge_name, transition_data, transition_clock)]
        return [self.disturbance(edge_name, transition_data, transition_clock, history)
                for history in HISTORIES]

    def setup(self, edge_name, transition_data, transition_clock, guess, width=None):
        return constraint.search(self.data_pushout(edge_name, transition_data, transition_clock),
                                 guess, self.settings, width)

    def hold(self, edge_name, transition_data, transition_clock, guess, width=None):
        """Hold time and the disturbance of the kept output at it.

        The output follows the old data while the latch is open, so at the closing edge it
        always holds the old value and only the disturbance applies. The floating nodes of
        the clocked feedback inverter keep what the previous closing edge stored, so the
        boundary is searched with each stored value and the stricter one is kept. The
        second value is run once at the first boundary and searched only where it fails
        there, because its boundary otherwise lies above.
        """
        first, second = (self.disturbance(edge_name, transition_data, transition_clock,
                                          history) for history in HISTORIES)
        boundary = constraint.search(first, -guess, self.settings, width)
        disturbance = first
        if second(boundary) <= 0:
            other = constraint.search(second, boundary, self.settings, width)
            if other < boundary:
                boundary, disturbance = other, second
        limit = self.settings["disturbance"] * self.bench.vdd
        return -boundary, limit * math.exp(-disturbance(boundary))


def run_part(bench, kind, edge_name):
    """One part of the constraint family at the closing edge, on the kit's index, refined."""
    settings = bench.settings["constraint"]
    searches = LatchConstraints(bench)
    cell = bench.cell
    peaks = {}
    axis_1, axis_2, values, added = constraint.refined_table(
        bench, [constraint.part_state(searches, kind, edge_name, peaks)],
        100e-12 if kind == "setup" else 0.0, f"{cell.name} {cell.data_pin} {kind} {edge_name}")

    arc = {"pin": cell.data_pin, "related_pin": cell.clock_pin, "timing_type": f"{kind}_falling",
           "template": settings["template"], "index_1": axis_1, "index_2": axis_2,
           "points_added": added, "tables": {f"{edge_name}_constraint": values.tolist()}}
    result = {"arcs": [arc]}
    if kind == "setup":
        result["transparent_delay"] = [[*key, value]
                                       for key, value in searches.transparent.items()]
    else:
        result["hold_disturbance"] = [[x, y, peak] for (x, y), peak in peaks.items()
                                      if x in axis_1 and y in axis_2]
    return result
