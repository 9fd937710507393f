import numpy as np

from .. import kit, logic
from . import delay
from .waveform import MeasureError, edge

# state left by each function
STATES = {"clear": 0, "preset": 1}


def asynchronous_pins(cell):
    """(function, pin, active level) for each input that clears or presets the cell.

    Each pin is found in the ff or latch group's clear and preset functions, and its
    active level is the one that makes the function true with the side pins inactive.
    """
    side = logic.side_states(cell)
    found = []
    for key in STATES:
        if key not in cell.storage:
            continue
        function = cell.storage[key]
        names = set(logic.function_tokens(function))
        for name, pin in cell.pins.items():
            if name not in names or pin.direction != "input":
                continue
            if name in (cell.clock_pin, cell.data_pin):
                raise MeasureError(f"{cell.name}: {key} function {function!r} reads {name}")
            levels = dict(side, **{cell.clock_pin: 0, cell.data_pin: 0})
            values = [logic.evaluate(function, levels | {name: level}) for level in (0, 1)]
            if values not in ([1, 0], [0, 1]):
                raise MeasureError(f"{cell.name}: {name} alone does not switch the {key} "
                                   f"function {function!r}")
            found.append((key, name, values.index(1)))
    return found


def data_level(cell, state):
    """Level of the data pin that stores a state with the side pins inactive."""
    key = "next_state" if cell.kind == "ff" else "data_in"
    side = logic.side_states(cell)
    for level in (0, 1):
        if logic.evaluate(cell.storage[key], side | {cell.data_pin: level}) == state:
            return level
    raise MeasureError(f"{cell.name}: no level of {cell.data_pin} stores {state}")


def side_sources(bench, pins):
    """The side sources of the bench without the pins that a deck drives itself.

    Every clear or preset pin that the deck does not drive is held at its inactive level,
    whatever the bench's side states give it.
    """
    levels = dict(bench.side)
    levels.update({pin: 1 - active for _, pin, active in asynchronous_pins(bench.cell)})
    return "\n".join(f"v_{name} {name} 0 {level * bench.vdd:.6g}"
                     for name, level in levels.items() if name not in pins)


def load_deck(bench, key, pin, active):
    level = {0: "0", 1: f"{bench.vdd:.6g}"}
    bench.load("clear.sp", key=key, pin=pin, active=level[active], inactive=level[1 - active],
               side_sources=side_sources(bench, (pin,)))


def measure_point(bench, key, transition, load, output, clock_level):
    """Delay and transition of one output after its pin's active edge, for one transition
    of that edge, one load and one clock level."""
    cell = bench.cell
    after = STATES[key]
    settle = bench.settings["simulation"]["settle_ps"] * 1e-12
    hold = bench.settle_time(load)
    ramp = bench.ramp(transition)
    ramp_fast = bench.ramp(bench.settings["simulation"]["precondition_transition_ps"] * 1e-12)
    times = {"e1": 100e-12}
    times["f1"] = times["e1"] + ramp_fast + hold
    times["dr"] = times["f1"] + ramp_fast + settle
    times["a1"] = times["dr"] + ramp_fast + settle
    stop = times["a1"] + ramp + hold

    params = dict(times, ra=ramp, rp=ramp_fast, c2=clock_level, d0=data_level(cell, 1 - after),
                  d1=data_level(cell, after))
    params.update({f"cl_{name.lower()}": value
                   for name, value in bench.load_params({output: load}).items()})
    time = bench.run(params, stop, bench.step("delay", load))
    values = bench.vector(output)

    before = logic.output_level(cell, output, 1 - after)
    level = logic.output_level(cell, output, after)
    if level == before:
        raise MeasureError(f"{cell.name}: {output} does not follow the {key}")
    at_start = float(np.interp(times["a1"], time, values)) / bench.vdd
    if abs(at_start - before) > 0.1:
        raise MeasureError(f"{cell.name}: {output} is at {at_start:.2f} VDD before the {key}, "
                           f"not at {before}")
    sense = "rise" if level else "fall"
    at, slope = edge(time, values, bench.vdd, 1 if level else -1, times["a1"],
                     bench.thresholds)
    return {f"cell_{sense}": at - (times["a1"] + 0.5 * ramp), f"{sense}_transition": slope}


def worst(points):
    """The largest value of each table over runs of one point."""
    return {name: max(point[name] for point in points) for name in points[0]}


def worst_point(bench, key, transition, load, output):
    """A point at both clock levels, each table taking the larger value.

    The arc carries no condition, so it must hold at either level: on sg13g2_dfrbp_1 the
    clear is the slower with CLK low at an 18.6 ps transition and with CLK high at 2.5 ns.
    """
    return worst([measure_point(bench, key, transition, load, output, level)
                  for level in (0, 1)])


def refine(bench, output, index_1, index_2, tables, measured, point):
    """The delay family's refinement, with the clear family's own number of rounds.

    The worst of the two clock levels kinks wherever they swap, and on the SET_B to Q_N arc
    of sg13g2_sdfbbp_1 such a kink still missed by 2.45 ps after three rounds.
    """
    settings = bench.settings
    rounds = settings["clear"]["refine_rounds"]
    bench.settings = dict(settings, delay=dict(settings["delay"], refine_rounds=rounds))
    try:
        return delay.refine(bench, output, index_1, index_2, tables, measured, point)
    finally:
        bench.settings = settings


def arc_kind(active, level):
    """timing_type and timing_sense of the arc from a pin's active edge to an output level."""
    timing_type = "preset" if level else "clear"
    sense = "positive_unate" if level == active else "negative_unate"
    return timing_type, sense


def run(bench):
    """The family: every arc from an active clear or preset edge to each output, on the
    kit's delay index, refined as the delay family's."""
    settings = bench.settings["clear"]
    index_1, index_2 = kit.index_values(bench.header, settings["template"])
    pins = asynchronous_pins(bench.cell)
    if not pins:
        raise MeasureError(f"{bench.cell.name} has no clear or preset pin")

    arcs = []
    for key, pin, active in pins:
        load_deck(bench, key, pin, active)
        for output in bench.cell.outputs:
            def point(bench, transition, load, output, key=key):
                return worst_point(bench, key, transition, load, output)

            measured = {}
            tables = delay.measure_arc(bench, output.name, index_1, index_2, measured, point)
            axis_1, axis_2, tables, added = refine(bench, output.name, index_1, index_2,
                                                   tables, measured, point)
            # tables of the arc's edge
            tables = {name: values for name, values in tables.items()
                      if not np.isnan(values).all()}
            level = logic.output_level(bench.cell, output.name, STATES[key])
            timing_type, sense = arc_kind(active, level)
            arcs.append({
                "pin": output.name, "related_pin": pin, "timing_type": timing_type,
                "timing_sense": sense, "template": settings["template"],
                "index_1": list(axis_1), "index_2": list(axis_2), "points_added": added,
                "tables": {name: values.tolist() for name, values in tables.items()},
            })
    return {"arcs": arcs}
