import json
import math

import pytest

from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure.constraint import ReleaseBench, SearchError

SETTINGS = kit.load_settings()["constraint"]
TRANSITION = 18.6e-12
RELAXED = 200e-12


class Run:
    def __init__(self, delay, peak):
        self._delay, self._peak = delay, peak

    def delay(self, level):
        return self._delay

    def peak(self, level):
        return self._peak


def searches(boundary, settings=SETTINGS):
    """A release bench without ngspice: clock-to-Q grows past the pushout at the boundary
    offset, and the kept output flips whole above it."""
    found = object.__new__(ReleaseBench)
    found.settings = dict(settings)
    simulation = {"settle_ps": 1e3, "settle_ps_per_ff": 8.0}
    found.bench = type("Bench", (), {"vdd": 1.2, "settings": {"simulation": simulation},
                                     "settle_time": Bench.settle_time})()
    found.load = 4e-15
    found.kept, found.captured = 0, 1
    found.relaxed = {TRANSITION: RELAXED}
    found.calls = []

    def run(transition_release, transition_clock, offset, window):
        found.calls.append(offset)
        delay = RELAXED * (1 + 0.1 * math.exp((boundary - offset) / 20e-12))
        return Run(delay, 1.2 if offset > boundary else 1e-3)
    found.run = run
    return found


@pytest.mark.parametrize("key, pin, kept, data", [
    ("clear", "RESET_B", 0, "1.2"), ("preset", "SET_B", 1, "0")])
def test_release_captures_the_other_state(key, pin, kept, data):
    # the clock edge after the release must store the state that the pin did not hold,
    # with the other pin inactive
    loaded = {}
    bench = type("Bench", (), {
        "cell": kit.read_cell("sg13g2_sdfbbp_1", kit.corner("typ")), "vdd": 1.2,
        "settings": kit.load_settings(), "side": {"RESET_B": 1, "SCD": 1, "SCE": 0, "SET_B": 1},
        "load": lambda deck, **fields: loaded.update(fields, deck=deck)})
    found = ReleaseBench(bench, key, pin, 0)
    assert (found.output, found.kept, found.captured) == ("Q", kept, 1 - kept)
    assert (loaded["deck"], loaded["pin"], loaded["data_level"]) == ("release.sp", pin, data)
    other = "SET_B" if pin == "RESET_B" else "RESET_B"
    assert f"v_{other} {other} 0 1.2" in loaded["side_sources"].splitlines()
    assert f"v_{pin} " not in loaded["side_sources"]


def test_recovery_finds_the_pushout_boundary():
    bench = searches(180e-12)
    assert bench.recovery(TRANSITION, TRANSITION, 100e-12) == pytest.approx(180e-12, abs=0.1e-12)


def test_removal_is_minus_the_boundary():
    # a boundary 101.8 ps after the release, as on the first entry of sg13g2_dfrbp_1
    bench = searches(101.8e-12)
    assert bench.removal(TRANSITION, TRANSITION, 0.0) == pytest.approx(-101.8e-12, abs=0.1e-12)
    bench = searches(-40e-12)
    assert bench.removal(TRANSITION, TRANSITION, 0.0) == pytest.approx(40e-12, abs=0.1e-12)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_no_bracket_just_past_six_doublings(kind):
    reach = SETTINGS["initial_half_width_ps"] * 2 ** SETTINGS["max_doublings"] * 1e-12
    wide = dict(SETTINGS, max_evaluations=60)
    sign = 1 if kind == "recovery" else -1
    inside = searches(sign * (reach - 1e-12), wide)
    assert getattr(inside, kind)(TRANSITION, TRANSITION, 0.0) == pytest.approx(
        reach - 1e-12, abs=0.1e-12)
    outside = searches(sign * (reach + 1e-12), wide)
    with pytest.raises(SearchError, match="no bracket"):
        getattr(outside, kind)(TRANSITION, TRANSITION, 0.0)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_cap_just_past_its_evaluations(kind):
    bench = searches(137.3e-12, dict(SETTINGS, max_evaluations=60))
    getattr(bench, kind)(TRANSITION, TRANSITION, 0.0)
    # the relaxed delay is given, so every run is one of the search
    needed = len(set(bench.calls))
    assert needed <= SETTINGS["max_evaluations"]

    enough = searches(137.3e-12, dict(SETTINGS, max_evaluations=needed))
    getattr(enough, kind)(TRANSITION, TRANSITION, 0.0)
    short = searches(137.3e-12, dict(SETTINGS, max_evaluations=needed - 1))
    with pytest.raises(SearchError, match="cap"):
        getattr(short, kind)(TRANSITION, TRANSITION, 0.0)


def test_recovery_and_removal_on_one_entry(run_python):
    # both families as the workers run them, on the first entry of the kit's index; the kit's
    # removal of sg13g2_dfrbp_1 there is -103 ps: the release may lead the clock edge by
    # that much and the edge still keeps the cell cleared
    result = run_python("""
import json
from bumtbf import kit, store, workers
from bumtbf.bench import Bench
from bumtbf.spice import Session
kit.template_index = lambda header, name: [[0.0186], [0.0186]]
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
found = {}
for family in ("constraint_recovery", "constraint_removal"):
    bench = Bench.create("sg13g2_dfrbp_1", "typ", "run", session=session)
    found[family] = workers.measure(bench, family)
    store.check_result(family, found[family])
print(json.dumps(found))
""")
    found = json.loads(result.stdout.splitlines()[-1])
    for family, kind in (("constraint_recovery", "recovery"), ("constraint_removal", "removal")):
        arc, = found[family]["arcs"]
        assert (arc["pin"], arc["related_pin"], arc["timing_type"]) == (
            "RESET_B", "CLK", f"{kind}_rising")
        assert list(arc["tables"]) == ["rise_constraint"]
    (recovery,), = found["constraint_recovery"]["arcs"][0]["tables"]["rise_constraint"]
    (removal,), = found["constraint_removal"]["arcs"][0]["tables"]["rise_constraint"]
    assert 60e-12 < recovery < 250e-12
    assert -150e-12 < removal < -60e-12
    # the window between the two boundaries is where the edge neither clears nor captures
    assert recovery + removal > 0
