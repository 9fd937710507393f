import numpy as np

from .waveform import MeasureError

GAP = 2e-9


def measure_pin(bench, pin):
    """Rise and fall capacitance of an input as charge over swing."""
    transition = bench.settings["capacitance"]["transition_ps"] * 1e-12
    ramp = bench.ramp(transition)
    side = {name: level for name, level in bench.side.items() if name != pin}
    fixed = {bench.cell.data_pin: 0, bench.cell.clock_pin: 0} | side
    fixed.pop(pin, None)
    sources = "\n".join(f"v_{name} {name} 0 {level * bench.vdd:.6g}"
                        for name, level in fixed.items())
    bench.load("capacitance.sp", pin=pin, side_sources=sources)

    t1 = GAP
    t2 = t1 + ramp + GAP
    stop = t2 + ramp + GAP
    time = bench.run({"rp": ramp, "t1": t1, "t2": t2}, stop, bench.step("capacitance", 0.0))
    current = bench.vector("vpin#branch")

    # leakage before each edge is taken off so that only the charge moved by the edge counts
    result = {}
    for name, start, end in (("rise_capacitance", t1, t2), ("fall_capacitance", t2, stop)):
        before = current[(time > start - 0.5 * GAP) & (time < start)]
        if not len(before):
            raise MeasureError(f"{bench.cell.name} {pin}: no quiet interval before the edge")
        window = (time >= start) & (time <= end)
        charge = np.trapezoid(current[window] - before.mean(), time[window])
        value = abs(charge) / bench.vdd
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{bench.cell.name} {pin}: {name} is {value}")
        result[name] = float(value)
    return result


def run(bench):
    pins = {}
    for name, pin in bench.cell.pins.items():
        if pin.direction == "input":
            pins[name] = measure_pin(bench, name)
    return {"pins": pins, "transition": bench.settings["capacitance"]["transition_ps"] * 1e-12}
