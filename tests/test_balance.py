import json
from types import SimpleNamespace

import numpy as np
import pytest

from bumtbf import kit
from bumtbf.measure.balance import clock_level, equilibrium, slope_fit
from bumtbf.measure.waveform import MeasureError

VDD = 1.2
LOW, HIGH = 0.1 * VDD, 0.9 * VDD
SWEEP = np.linspace(LOW, HIGH, 81)
TOLERANCE = 1e-13
TAU = 65e-12
RELEASE = 10e-12
FIT = (1e-4, 1e-2)


# clock level

@pytest.mark.parametrize("name, level", [("sg13g2_dfrbp_1", 1), ("sg13g2_dlhq_1", 0)])
def test_clock_level_of_a_kit_cell(name, level):
    assert clock_level(kit.read_cell(name, kit.corner("typ"))) == level


@pytest.mark.parametrize("kind, key, text, level", [
    ("ff", "clocked_on", "CLK", 1),
    ("ff", "clocked_on", "!CLK", 0),
    ("latch", "enable", "GATE", 0),
    ("latch", "enable", "!GATE", 1),
])
def test_a_leading_not_flips_the_clock_level(kind, key, text, level):
    pin = text.lstrip("!")
    cell = SimpleNamespace(name="made_up", kind=kind, storage={key: text}, clock_pin=pin)
    assert clock_level(cell) == level


# equilibrium search

def latch_current(root):
    """A forcing current with a single zero at root inside the sweep, like the latch's."""
    return lambda voltage: 1.6e-3 * (voltage - root) * (1 + 2 * (voltage - root) ** 2)


def search(current):
    return equilibrium(SWEEP, current(SWEEP), current, LOW, HIGH, TOLERANCE)


def test_one_crossing_is_found():
    root = 0.600433737
    assert search(latch_current(root)) == pytest.approx(root, abs=1e-12)


def test_no_crossing_raises():
    with pytest.raises(MeasureError, match="changes sign 0 times .* none"):
        search(lambda voltage: 1e-6 + 0 * voltage)


def test_two_crossings_raise_and_are_named():
    with pytest.raises(MeasureError, match="2 times .*0.3000 to 0.3120 V, 0.8040 to 0.8160 V"):
        search(lambda voltage: (voltage - 0.305) * (voltage - 0.81))


def test_crossing_just_inside_the_sweep_is_found():
    root = LOW + 1e-3
    assert search(latch_current(root)) == pytest.approx(root, abs=1e-12)


def test_crossing_just_outside_the_sweep_raises():
    with pytest.raises(MeasureError, match="0 times"):
        search(latch_current(LOW - 1e-3))


def test_garbled_sweep_raises():
    with pytest.raises(MeasureError, match="non-finite"):
        equilibrium(SWEEP, np.full_like(SWEEP, np.nan), latch_current(0.6), LOW, HIGH, TOLERANCE)


# slope fit

def release(tau=TAU, start=1e-8, step=0.5e-12, stop=3e-9):
    time = np.arange(0.0, stop, step)
    deviation = start * np.exp(np.maximum(time - RELEASE, 0.0) / tau)
    return time, np.minimum(deviation, 0.6)


def test_slope_fit_recovers_tau():
    found = slope_fit(*release(), RELEASE, FIT)
    for name in ("tau", "tau_low", "tau_high"):
        assert found[name] == pytest.approx(TAU, rel=1e-9)
    assert found["points"] == pytest.approx(TAU * np.log(100) / 0.5e-12, abs=2)


def test_slope_fit_takes_the_first_passage_alone():
    time, deviation = release()
    later = time > 1.5e-9
    deviation[later] = 1e-4 * np.exp((time[later] - 1.5e-9) / (3 * TAU))
    assert slope_fit(time, deviation, RELEASE, FIT)["tau"] == pytest.approx(TAU, rel=1e-9)


def test_release_that_never_passes_the_range_raises():
    with pytest.raises(MeasureError, match="does not pass 0.01 V"):
        slope_fit(*release(tau=250e-12), RELEASE, FIT)
    with pytest.raises(MeasureError, match="never reaches 0.0001 V"):
        slope_fit(*release(tau=400e-12), RELEASE, FIT)


def garble_nan(time, deviation):
    deviation[700] = np.nan
    return time, deviation


def garble_short(time, deviation):
    return time, deviation[:-1]


def garble_backwards(time, deviation):
    return time[::-1], deviation


def garble_two_dimensional(time, deviation):
    return time.reshape(2, -1), deviation.reshape(2, -1)


@pytest.mark.parametrize("garble, message", [
    (garble_nan, "non-finite"),
    (garble_short, "points against"),
    (garble_backwards, "not strictly increasing"),
    (garble_two_dimensional, "points against"),
])
def test_garbled_release_raises(garble, message):
    with pytest.raises(MeasureError, match=message):
        slope_fit(*garble(*release()), RELEASE, FIT)


# the run on a kit cell

def test_balance_run_on_the_sample(run_python):
    result = run_python("""
import json
from bumtbf import kit, store, workers
from bumtbf.bench import Bench
from bumtbf.spice import Session
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", "run", session=session)
result = workers.measure(bench, "balance")
store.check_result("balance", result)
print(json.dumps(result))
""")
    result = json.loads(result.stdout.splitlines()[-1])
    assert result["pair"] == ["net6", "net4"]
    assert result["clock_level"] == 1
    assert 0.5 < result["equilibrium"]["forced"] < 0.7
    up, down = (result["directions"][name]["tau"] for name in ("up", "down"))
    assert 60e-12 < up < 70e-12 and 60e-12 < down < 70e-12
    assert abs(up - down) / result["tau"] < 0.01
    assert result["spread"] == pytest.approx(abs(up - down) / result["tau"])
