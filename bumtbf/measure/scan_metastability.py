from .. import logic
from . import balance, metastability
from .waveform import MeasureError


def scan_pin(cell):
    """The scan data input: the second input through which the clock launches data."""
    inputs = logic.data_inputs(cell)
    if len(inputs) < 2:
        raise MeasureError(f"{cell.name} has no scan data input")
    return inputs[1]


def run(bench):
    """The metastability family and the balance-point run once more, with data through the
    scan input (SCD with SCE high). The written model stays that of the data pin."""
    through = bench.through(scan_pin(bench.cell))
    return {"pin": through.data_pin, "side": through.side,
            "metastability": metastability.run(through), "balance": balance.run(through)}
