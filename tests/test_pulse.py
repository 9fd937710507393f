import json

import numpy as np
import pytest

from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure import pulse
from bumtbf.measure.pulse import SearchError, bisect_width, bound, shape

SETTINGS = kit.load_settings()["pulse"]
SLOWEST = 2.5074e-9


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench.create("sg13g2_dfrbp_1", "typ", tmp_path_factory.mktemp("run"))


def narrowest(width):
    calls = []

    def passes(trial):
        calls.append(trial)
        return trial >= width
    return passes, calls


def test_bisection_to_a_tenth_of_a_ps():
    passes, calls = narrowest(111.84e-12)
    found = bisect_width(passes, 31e-12, 180e-12, SETTINGS)
    assert 0 <= found - 111.84e-12 <= 0.1e-12
    assert len(calls) <= SETTINGS["max_evaluations"]


def test_cap_just_past_its_evaluations():
    passes, calls = narrowest(4.1e-9)
    bisect_width(passes, 3e-9, 4.5e-9, SETTINGS)
    needed = len(calls)
    bisect_width(narrowest(4.1e-9)[0], 3e-9, 4.5e-9, dict(SETTINGS, max_evaluations=needed))
    with pytest.raises(SearchError, match="cap"):
        bisect_width(narrowest(4.1e-9)[0], 3e-9, 4.5e-9,
                     dict(SETTINGS, max_evaluations=needed - 1))


def test_bound_at_the_slowest_transition(bench):
    # at 2.5 ns a cell that takes a 4.1 ns pulse gets the full ramp of 4.179 ns, because a
    # narrower pulse would not reach the far rail
    ramp = bench.ramp(SLOWEST)
    assert ramp == pytest.approx(SLOWEST / 0.6)
    widest = bound(ramp, 0.3e-9)
    passes, calls = narrowest(4.1e-9)
    assert bisect_width(passes, ramp, widest, SETTINGS) == ramp
    assert len(calls) == 2

    # one that needs 4.3 ns is found by bisection inside the bound
    passes, calls = narrowest(4.3e-9)
    assert 0 <= bisect_width(passes, ramp, widest, SETTINGS) - 4.3e-9 <= 0.1e-12
    assert len(calls) <= SETTINGS["max_evaluations"]

    # a cell that needs more than the ramp plus its delay is refused, not clipped
    with pytest.raises(SearchError, match="full ramp plus the cell's delay"):
        bisect_width(narrowest(widest + 1e-12)[0], ramp, widest, SETTINGS)


@pytest.mark.parametrize("width", [4.179e-9, 4.4e-9, 6e-9])
def test_pulse_edges_cross_half_at_the_width(width):
    ramp = SLOWEST / 0.6
    corners = shape(ramp, width, 1e-9)
    times = [0.0, corners["p1"], corners["p2"], corners["p3"], corners["p4"], 20e-9]
    levels = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert np.all(np.diff(times) > 0)
    first = 1e-9 + 0.5 * ramp
    for at in (first, first + width):
        assert np.interp(at, times, levels) == pytest.approx(0.5, abs=1e-6)
    # the edges keep the table's slope
    assert (corners["p2"] - corners["p1"]) == pytest.approx(ramp)


def test_pulse_narrower_than_the_ramp_is_refused():
    with pytest.raises(SearchError, match="far rail"):
        shape(SLOWEST / 0.6, 4.0e-9, 1e-9)


def test_pulsed_pins_come_from_the_cell():
    corner = kit.corner("typ")
    flip_flop = pulse.pulses(kit.read_cell("sg13g2_dfrbp_1", corner))
    assert sorted(flip_flop) == [("CLK", "fall_constraint"), ("CLK", "rise_constraint"),
                                 ("RESET_B", "fall_constraint")]
    assert {(item.level, item.after) for item in flip_flop[("CLK", "rise_constraint")]} == \
        {(1, 0), (1, 1)}
    assert {(item.level, item.after) for item in flip_flop[("CLK", "fall_constraint")]} == \
        {(0, 0), (0, 1)}
    assert {(item.level, item.before, item.after, item.clock[2])
            for item in flip_flop[("RESET_B", "fall_constraint")]} == {(0, 1, 0, 0), (0, 1, 0, 1)}

    both = pulse.pulses(kit.read_cell("sg13g2_sdfbbp_1", corner))
    assert sorted(both) == [("CLK", "fall_constraint"), ("CLK", "rise_constraint"),
                            ("RESET_B", "fall_constraint"), ("SET_B", "fall_constraint")]
    assert {(item.level, item.before, item.after, item.clock[2])
            for item in both[("SET_B", "fall_constraint")]} == {(0, 0, 1, 0), (0, 0, 1, 1)}

    latch = pulse.pulses(kit.read_cell("sg13g2_dlhq_1", corner))
    assert list(latch) == [("GATE", "rise_constraint")]


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_table_takes_the_widest(bench, monkeypatch, order):
    # unequal widths for the two runs of each table, in both orders
    widths = {order[0]: 120e-12, order[1]: 90e-12}

    class Fake:
        def __init__(self, bench):
            pass

        def width(self, item, transition):
            key = item.after if item.pin == "CLK" else item.clock[2]
            return widths[key] + (5e-12 if item.level == 0 else 0.0)

    monkeypatch.setattr(pulse, "PulseBench", Fake)
    monkeypatch.setattr(kit, "template_index", lambda header, name: [[0.0186, 0.51636]])
    result = pulse.run(bench)
    tables = {arc["pin"]: arc["tables"] for arc in result["arcs"]}
    assert tables["CLK"]["rise_constraint"] == [120e-12, 120e-12]
    assert tables["CLK"]["fall_constraint"] == [125e-12, 125e-12]
    assert tables["RESET_B"]["fall_constraint"] == [125e-12, 125e-12]
    assert len(result["widths"]) == 12


def test_one_entry_of_a_flip_flop_and_a_latch(run_python):
    # the family as the workers run it, at the first transition of the kit's index alone
    result = run_python("""
import json
from bumtbf import kit, store, workers
from bumtbf.bench import Bench
from bumtbf.spice import Session
kit.template_index = lambda header, name: [[0.0186]]
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
found = {}
for cell in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1"):
    bench = Bench.create(cell, "typ", "run", session=session)
    found[cell] = workers.measure(bench, "pulse")
    store.check_result("pulse", found[cell])
print(json.dumps(found))
""")
    found = json.loads(result.stdout.splitlines()[-1])
    tables = {arc["pin"]: arc["tables"] for arc in found["sg13g2_dfrbp_1"]["arcs"]}
    assert sorted(tables) == ["CLK", "RESET_B"]
    for values in (*tables["CLK"].values(), *tables["RESET_B"].values()):
        assert 40e-12 < values[0] < 250e-12
    arc, = found["sg13g2_dlhq_1"]["arcs"]
    assert (arc["pin"], list(arc["tables"])) == ("GATE", ["rise_constraint"])
    assert 30e-12 < arc["tables"]["rise_constraint"][0] < 250e-12
