import numpy as np

from .. import kit, logic, table
from .waveform import MeasureError, edge

DATA_TRANSITION = 100e-12
DATA_GAP = 500e-12


def _times(bench, ramp_clock, load):
    hold = bench.settle_time(load)
    ramp_data = bench.ramp(DATA_TRANSITION)
    ramp_fast = bench.ramp(bench.settings["simulation"]["precondition_transition_ps"] * 1e-12)
    times = {"e1": 100e-12}
    times["f1"] = times["e1"] + ramp_fast + hold
    times["dr"] = times["f1"] + ramp_fast + DATA_GAP
    times["e2"] = times["dr"] + ramp_data + DATA_GAP
    times["f2"] = times["e2"] + ramp_clock + hold
    times["df"] = times["f2"] + ramp_fast + DATA_GAP
    times["e3"] = times["df"] + ramp_data + DATA_GAP
    stop = times["e3"] + ramp_clock + hold
    return times, stop, ramp_data, ramp_fast


def load_deck(bench):
    bench.load("delay.sp")


def measure_point(bench, transition, load, output):
    """Delays and transitions of one output for one clock transition and load.

    Edge e2 stores a 1 and e3 a 0; the output's level follows its function.
    """
    ramp_clock = bench.ramp(transition)
    times, stop, ramp_data, ramp_fast = _times(bench, ramp_clock, load)
    params = dict(times, rc=ramp_clock, rd=ramp_data, rp=ramp_fast)
    params.update({f"cl_{name.lower()}": value
                   for name, value in bench.load_params({output: load}).items()})
    time = bench.run(params, stop, bench.step("delay", load))
    values = bench.vector(output)

    result = {}
    for edge_name, state in (("e2", 1), ("e3", 0)):
        level = logic.output_level(bench.cell, output, state)
        sense = "rise" if level else "fall"
        clock_at = times[edge_name] + 0.5 * ramp_clock
        end = times[edge_name] + (stop - times["e3"])
        at, slope = edge(time, values, bench.vdd, 1 if level else -1, times[edge_name],
                         bench.thresholds, end)
        result[f"cell_{sense}"] = at - clock_at
        result[f"{sense}_transition"] = slope
    return result


def measure_arc(bench, output, index_1, index_2, measured, point=None):
    """Tables on the grid; points already in measured are not run again.

    point(bench, transition, load, output) measures one point, the clock edges by default.
    """
    point = point or measure_point
    tables = {key: np.full((len(index_1), len(index_2)), np.nan)
              for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for i, transition in enumerate(index_1):
        for j, load in enumerate(index_2):
            if (transition, load) not in measured:
                measured[(transition, load)] = point(bench, transition, load, output)
            for key, value in measured[(transition, load)].items():
                tables[key][i, j] = value
    return tables


def refine(bench, output, index_1, index_2, tables, measured, point=None):
    """Add index points where a cell centre misses its interpolation.

    Each centre is run once. Where it misses, the midpoints of the cell's lower edges
    along each axis are run too, and the midpoint of the axis that misses more is added.
    Added rows and columns are then run whole.
    """
    settings = bench.settings["delay"]
    point = point or measure_point
    added = 0

    # points run once
    def run_point(x, y):
        if (x, y) not in measured:
            measured[(x, y)] = point(bench, x, y, output)
        return measured[(x, y)]

    # error bound
    def bound(value):
        return max(settings["refine_error_pct"] / 100 * abs(value),
                   settings["refine_error_ps"] * 1e-12)

    for _ in range(settings["refine_rounds"]):
        new_1, new_2 = set(), set()
        misses = []

        # cell centres against the interpolation
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                x = 0.5 * (index_1[i] + index_1[i + 1])
                y = 0.5 * (index_2[j] + index_2[j + 1])
                centre = run_point(x, y)
                errors = {key: value - table.interpolate(index_1, index_2, tables[key].tolist(),
                                                         x, y)
                          for key, value in centre.items()}
                missed = [key for key, error in errors.items() if abs(error) > bound(centre[key])]
                if not missed:
                    continue

                # axis that misses more
                along_1, along_2 = run_point(x, index_2[j]), run_point(index_1[i], y)
                for key in missed:
                    misses.append(f"{key} at {x * 1e12:.1f} ps, {y * 1e15:.2f} fF: "
                                  f"{errors[key] * 1e12:+.2f} ps")
                    if table.wider_miss(tables[key], i, j, along_1[key], along_2[key]) == 0:
                        new_1.add(x)
                    else:
                        new_2.add(y)

        # no point added
        if not new_1 and not new_2:
            return index_1, index_2, tables, added

        # added rows and columns
        index_1 = sorted(set(index_1) | new_1)
        index_2 = sorted(set(index_2) | new_2)
        tables = measure_arc(bench, output, index_1, index_2, measured, point)
        added += len(new_1) + len(new_2)
    raise MeasureError(f"{bench.cell.name} {output}: tables still miss after "
                       f"{settings['refine_rounds']} refinement rounds: " + "; ".join(misses))


def clock_arcs(cell, output):
    """(when, sdf_cond) of each clock arc that the kit's Liberty has for an output, or one arc
    without a condition where it has none."""
    found = [(when, sdf_cond) for pin, related, timing_type, when, sdf_cond in cell.arcs
             if pin == output and related == cell.clock_pin and timing_type == "rising_edge"]
    return found or [(None, None)]


def slowest(tables):
    """Per entry, the delay and transition of the side state whose delay is the longest."""
    first = next(iter(tables.values()))
    merged = {key: np.array(value, dtype=float) for key, value in first.items()}
    for other in tables.values():
        for delay_key, transition_key in (("cell_rise", "rise_transition"),
                                          ("cell_fall", "fall_transition")):
            later = np.asarray(other[delay_key]) > merged[delay_key]
            merged[delay_key] = np.where(later, other[delay_key], merged[delay_key])
            merged[transition_key] = np.where(later, other[transition_key],
                                              merged[transition_key])
    return merged


def run(bench):
    """The family: every launching arc of the cell on the kit's delay index, refined.

    A cell whose data can come through more than one input (D and SCD of a scan cell) is run
    through each, on one index, and each of the kit's clock arcs takes the tables of the
    input that its condition selects, or the slowest of those it allows.
    """
    index_1, index_2 = kit.index_values(bench.header, bench.settings["delay"]["template"])
    cell = bench.cell
    benches = {pin: bench.through(pin) for pin in logic.data_inputs(cell)}

    arcs = []
    for output in cell.outputs:
        measured = {pin: {} for pin in benches}
        axis_1, axis_2 = set(index_1), set(index_2)
        for pin, through in benches.items():
            load_deck(through)
            tables = measure_arc(through, output.name, index_1, index_2, measured[pin])
            found_1, found_2, _, _ = refine(through, output.name, index_1, index_2, tables,
                                            measured[pin])
            axis_1.update(found_1)
            axis_2.update(found_2)

        # every input on the joint index
        axis_1, axis_2 = sorted(axis_1), sorted(axis_2)
        tables = {}
        for pin, through in benches.items():
            load_deck(through)
            tables[pin] = measure_arc(through, output.name, axis_1, axis_2, measured[pin])
        added = len(axis_1) + len(axis_2) - len(index_1) - len(index_2)

        for when, sdf_cond in clock_arcs(cell, output.name):
            allowed = [pin for pin in benches if logic.allows(cell, when, pin)]
            if not allowed:
                raise MeasureError(f"{cell.name}: no input is allowed by the condition "
                                   f"{when!r} of the clock arc to {output.name}")
            chosen = slowest({pin: tables[pin] for pin in allowed})
            arc = {"pin": output.name, "related_pin": cell.clock_pin,
                   "timing_type": "rising_edge", "timing_sense": "non_unate",
                   "template": bench.settings["delay"]["template"], "index_1": list(axis_1),
                   "index_2": list(axis_2), "points_added": added,
                   "tables": {key: value.tolist() for key, value in chosen.items()}}
            if when is not None:
                arc.update(when=when, sdf_cond=sdf_cond, inputs=allowed)
            arcs.append(arc)
    if not arcs:
        raise MeasureError(f"{cell.name} has no output")
    return {"arcs": arcs}
