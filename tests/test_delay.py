from types import SimpleNamespace

import numpy as np
import pytest

from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure import delay
from bumtbf.measure.waveform import MeasureError, edge

SETTINGS = kit.load_settings()


def fake_bench(rounds=None):
    settings = {key: dict(value) for key, value in SETTINGS.items()}
    if rounds is not None:
        settings["delay"]["refine_rounds"] = rounds
    return SimpleNamespace(settings=settings, cell=SimpleNamespace(name="sg13g2_dfrbp_1"))


def install(monkeypatch, function):
    calls = []

    def measure_point(bench, transition, load, output):
        calls.append((transition, load))
        value = function(transition, load)
        return {"cell_rise": value, "cell_fall": value, "rise_transition": value,
                "fall_transition": value}
    monkeypatch.setattr(delay, "measure_point", measure_point)
    return calls


def run_refine(bench, index_1, index_2):
    measured = {}
    tables = delay.measure_arc(bench, "Q", index_1, index_2, measured)
    return delay.refine(bench, "Q", index_1, index_2, tables, measured)


def bump(size):
    # 300 ps plus a bump on the load axis whose midpoint misses interpolation by size
    return lambda transition, load: 300e-12 + size * 4 * (load / 1e-12) * (1 - load / 1e-12)


def test_midpoint_just_inside_the_bound_adds_nothing(monkeypatch):
    # the bound at 300 ps is max(3 percent, 1.5 ps) = 9 ps
    install(monkeypatch, bump(8.9e-12))
    index_1, index_2, _, added = run_refine(fake_bench(), [0.0, 1e-9], [0.0, 1e-12])
    assert added == 0 and index_2 == [0.0, 1e-12]


def test_midpoint_just_past_the_bound_adds_a_load_point(monkeypatch):
    install(monkeypatch, bump(9.6e-12))
    index_1, index_2, tables, added = run_refine(fake_bench(), [0.0, 1e-9], [0.0, 1e-12])
    assert added >= 1 and 0.5e-12 in index_2 and index_1 == [0.0, 1e-9]


def test_points_already_run_are_not_run_again(monkeypatch):
    calls = install(monkeypatch, bump(9.6e-12))
    run_refine(fake_bench(), [0.0, 1e-9], [0.0, 1e-12])
    assert len(calls) == len(set(calls))


def test_refinement_that_never_settles_fails(monkeypatch):
    # a kink that interpolation keeps missing after one round
    install(monkeypatch, lambda transition, load: 300e-12 + 200e-12 * abs(load / 1e-12 - 0.3))
    with pytest.raises(MeasureError, match="still miss"):
        run_refine(fake_bench(rounds=1), [0.0, 1e-9], [0.0, 1e-12])


def test_edge_transition_by_hand():
    # a linear output ramp from 0 to 1.2 V over 100 ps: 20 to 80 percent takes 60 ps
    time = np.linspace(0, 200e-12, 2001)
    values = np.clip((time - 50e-12) / 100e-12, 0, 1) * 1.2
    header = kit.read_header(kit.corner("typ"))
    at, transition = edge(time, values, 1.2, 1, 0.0, header.thresholds)
    assert at == pytest.approx(100e-12, rel=1e-6)
    assert transition == pytest.approx(60e-12, rel=1e-6)


def test_edge_without_a_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    header = kit.read_header(kit.corner("typ"))
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge(time, np.zeros(11), 1.2, 1, 0.0, header.thresholds)


# the slowest side state, entry by entry, with its own transition

@pytest.mark.parametrize("order", [("D", "SCD"), ("SCD", "D")])
def test_slowest_takes_the_later_delay_in_both_orders(order):
    tables = {
        "D": {"cell_rise": [[100e-12, 200e-12]], "rise_transition": [[10e-12, 20e-12]],
              "cell_fall": [[150e-12, 140e-12]], "fall_transition": [[15e-12, 14e-12]]},
        "SCD": {"cell_rise": [[110e-12, 190e-12]], "rise_transition": [[11e-12, 19e-12]],
                "cell_fall": [[149e-12, 141e-12]], "fall_transition": [[16e-12, 13e-12]]},
    }
    merged = delay.slowest({name: tables[name] for name in order})
    assert merged["cell_rise"].tolist() == [[110e-12, 200e-12]]
    assert merged["rise_transition"].tolist() == [[11e-12, 20e-12]]
    assert merged["cell_fall"].tolist() == [[150e-12, 141e-12]]
    assert merged["fall_transition"].tolist() == [[15e-12, 13e-12]]


def settle_bench(**simulation):
    settings = {key: dict(value) for key, value in SETTINGS.items()}
    settings["simulation"].update(simulation)
    return SimpleNamespace(settings=settings)


def test_settle_time_is_the_written_window_at_every_load():
    settle = SETTINGS["simulation"]["settle_ps"] * 1e-12
    header = kit.read_header(kit.corner("typ"))
    loads = [x * header.capacitance_unit
             for x in kit.template_index(header, "TIMING_DELAY_7x7ds1")[1]]
    loads += [SETTINGS[section]["load_ff"] * 1e-15 for section in ("constraint", "pulse",
                                                                     "non_seq")]
    for load in loads:
        assert Bench.settle_time(settle_bench(), load) == settle + 8e3 * load


@pytest.mark.parametrize("value", [None, "8", True, 0.0, -8.0, float("nan"), float("inf")])
def test_settle_time_with_a_garbled_slope_fails(value):
    bench = settle_bench(settle_ps_per_ff=value)
    if value is None:
        del bench.settings["simulation"]["settle_ps_per_ff"]
    with pytest.raises(kit.KitError, match=r"\[simulation\] settle_ps_per_ff"):
        Bench.settle_time(bench, 1e-15)


def test_settle_time_just_above_zero_slope():
    bench = settle_bench(settle_ps_per_ff=1e-9)
    settle = SETTINGS["simulation"]["settle_ps"] * 1e-12
    assert Bench.settle_time(bench, 1e-15) == settle + 1e-9 * 1e3 * 1e-15


@pytest.mark.parametrize("value", [None, "1000"])
def test_settle_time_with_a_garbled_settle_fails(value):
    bench = settle_bench(settle_ps=value)
    if value is None:
        del bench.settings["simulation"]["settle_ps"]
    with pytest.raises(kit.KitError, match=r"\[simulation\] settle_ps"):
        Bench.settle_time(bench, 1e-15)
