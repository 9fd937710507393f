import json

import pytest

from bumtbf import kit
from bumtbf.measure.constraint import SearchError, search

SETTINGS = kit.load_settings()["constraint"]


def linear(root):
    calls = []

    def criterion(offset):
        calls.append(offset)
        return root - offset
    return criterion, calls


def test_search_finds_root_from_a_far_guess():
    criterion, calls = linear(310e-12)
    found = search(criterion, 100e-12, SETTINGS)
    assert found == pytest.approx(310e-12, rel=0, abs=0.1e-12)
    assert len(calls) <= SETTINGS["max_evaluations"]


def test_search_below_the_guess():
    criterion, _ = linear(-250e-12)
    assert search(criterion, 0.0, SETTINGS) == pytest.approx(-250e-12, rel=0, abs=0.1e-12)


def test_no_bracket_after_six_doublings():
    # six doublings of the 64 ps half width reach guess +/- 4096 ps, and a root just past is not found
    reach = SETTINGS["initial_half_width_ps"] * 2 ** SETTINGS["max_doublings"] * 1e-12
    inside, _ = linear(reach - 1e-12)
    assert search(inside, 0.0, dict(SETTINGS, max_evaluations=40)) == pytest.approx(
        reach - 1e-12, rel=0, abs=0.1e-12)
    outside, _ = linear(reach + 1e-12)
    with pytest.raises(SearchError, match="no bracket"):
        search(outside, 0.0, dict(SETTINGS, max_evaluations=40))


def test_cap_reached():
    # a step criterion leaves Brent's method bisecting: 128 ps to 0.1 ps needs about 11 halvings
    def step(offset):
        return 1.0 if offset < 37.3e-12 else -1.0
    with pytest.raises(SearchError, match="cap"):
        search(step, 0.0, dict(SETTINGS, max_evaluations=8))
    assert search(step, 0.0, dict(SETTINGS, max_evaluations=16)) == pytest.approx(
        37.3e-12, rel=0, abs=0.1e-12)


def test_garbled_criterion_value_fails():
    with pytest.raises((SearchError, ValueError)):
        search(lambda offset: float("nan"), 0.0, SETTINGS)


def test_hold_sign_against_the_kit(run_python):
    # the kit's rising-D hold of sg13g2_dfrbp_1 at its first index is -56 ps
    result = run_python("""
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.spice import Session
from bumtbf.measure.constraint import ConstraintBench
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", "run", session=session)
hold, peak = ConstraintBench(bench).hold("rise", 18.6e-12, 18.6e-12, 0.0)
print(hold * 1e12, peak)
""")
    hold_ps, peak = (float(x) for x in result.stdout.split())
    assert -80 < hold_ps < -30
    assert peak < 0.1 * 1.2


def test_guess_from_entries_found():
    import numpy as np
    from bumtbf.measure.constraint import predict
    values = np.array([[10.0, 14.0, np.nan], [30.0, np.nan, np.nan], [np.nan] * 3])
    assert predict(values, 0, 0, 5.0) == 5.0
    assert predict(values, 0, 2, 5.0) == 14.0
    assert predict(values, 1, 1, 5.0) == 34.0
    values[1, 0], values[2, 0] = 30.0, np.nan
    assert predict(values, 2, 0, 5.0) == 50.0


def test_part_on_one_entry(run_python):
    # the part as the workers run it, on the first entry of the kit's index alone
    result = run_python("""
import json
from bumtbf import kit, store, workers
from bumtbf.bench import Bench
from bumtbf.spice import Session
kit.template_index = lambda header, name: [[0.0186], [0.0186]]
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", "run", session=session)
result = workers.measure(bench, "constraint_setup_rise")
store.check_result("constraint_setup_rise", result)
print(json.dumps(result))
""")
    result = json.loads(result.stdout.splitlines()[-1])
    arc, = result["arcs"]
    assert (arc["pin"], arc["related_pin"], arc["timing_type"]) == ("D", "CLK", "setup_rising")
    (value,), = arc["tables"]["rise_constraint"]
    assert 50e-12 < value < 300e-12
    assert [row[:4] for row in result["relaxed_delay"]] == [["D", 0, "setup", "rise"]]


# sensitising states of SCE: D and SCD apart, in both orders

def test_sce_is_taken_with_d_and_scd_apart_in_both_orders():
    from bumtbf.measure.constraint import sensitising_states
    cell = kit.read_cell("sg13g2_sdfrbpq_1", kit.corner("typ"))
    states = sensitising_states(cell, "SCE")
    assert [(side["D"], side["SCD"], inverted) for side, inverted in states] == [
        (0, 1, False), (1, 0, True)]
    assert sensitising_states(cell, "D") == [({"RESET_B": 1, "SCD": 1, "SCE": 0}, False)]


@pytest.mark.parametrize("inverted, kind, edge, pin, state", [
    (False, "setup", "rise", (0, 0, 1), (0, 0, 1)),
    (True, "setup", "rise", (0, 0, 1), (1, 1, 0)),
    (True, "hold", "fall", (0, 1, 0), (1, 0, 1)),
    (True, "disturb", "rise", (0, 0, 1), (1, 1, 0)),
])
def test_inverted_pin_searches_the_opposite_state_edge(inverted, kind, edge, pin, state):
    from bumtbf.measure.constraint import ConstraintBench
    searches = ConstraintBench.__new__(ConstraintBench)
    searches.inverted = inverted
    assert searches.levels(kind, edge) == (pin, state)
