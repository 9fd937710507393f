import json
import math

import pytest

from bumtbf import kit
from bumtbf.measure.constraint import SearchError, search
from bumtbf.measure.waveform import MeasureError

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


# refinement of the tables between the kit's index points

def table_bench():
    from types import SimpleNamespace
    settings = kit.load_settings()
    corner = kit.corner("typ", settings)
    return SimpleNamespace(settings=settings, header=kit.read_header(corner, settings))


# the kit's constraint index, 18.6 ps to 2.507 ns on both axes
KIT = list(kit.index_values(table_bench().header, SETTINGS["template"])[0])


def counted(function, sign=1):
    """A table state of a made-up cell whose entry is function(x, y), and the calls of its
    searches and of its criteria."""
    from bumtbf.measure.constraint import TableState
    calls, runs = [], []

    def find(x, y, guess, width):
        calls.append((x, y, width))
        return function(x, y)

    def criteria(x, y):
        def criterion(offset):
            runs.append((x, y, offset))
            return sign * function(x, y) - offset
        return [criterion]
    return TableState(find, criteria, sign), calls, runs


def centre_errors(axis_1, axis_2, values, function):
    from bumtbf import table
    errors = []
    for i in range(len(axis_1) - 1):
        for j in range(len(axis_2) - 1):
            x, y = 0.5 * (axis_1[i] + axis_1[i + 1]), 0.5 * (axis_2[j] + axis_2[j + 1])
            errors.append(abs(function(x, y) - table.interpolate(axis_1, axis_2,
                                                                 values.tolist(), x, y)))
    return errors


@pytest.mark.parametrize("sign", [1, -1])
def test_plane_needs_no_point(sign):
    from bumtbf.measure.constraint import refined_table
    state, calls, runs = counted(lambda x, y: 100e-12 + 0.2 * x - 0.05 * y, sign)
    axis_1, axis_2, values, added = refined_table(table_bench(), [state], 100e-12, "plane")
    assert (axis_1, axis_2, added) == (KIT, KIT, 0)
    # the grid is searched, and the 24 edge midpoints and nine centres are each run just
    # outside the bound around their interpolation on both sides
    assert len(calls) == 16 and all(width is None for _, _, width in calls)
    assert len(runs) == 66


@pytest.mark.parametrize("axis", [0, 1])
def test_bend_along_one_axis_adds_points_on_it_alone(axis):
    from bumtbf.measure.constraint import refine_bound, refined_table

    def bend(x, y):
        u = (x, y)[axis]
        return 300e-12 * math.sqrt(u / 2.5074e-9) + 0.01 * (y, x)[axis]

    state, calls, _ = counted(bend)
    axis_1, axis_2, values, added = refined_table(table_bench(), [state], 100e-12, "bend")
    bent, flat = (axis_1, axis_2) if axis == 0 else (axis_2, axis_1)
    assert flat == KIT
    assert len(bent) > len(KIT) and set(KIT) <= set(bent)
    assert added == len(bent) - len(KIT)
    assert all(width == SETTINGS["refine_half_width_ps"] * 1e-12 for _, _, width in calls[16:])
    for i, x in enumerate(axis_1):
        for j, y in enumerate(axis_2):
            assert values[i, j] == bend(x, y)
    interpolated = [value - error for value, error in zip(
        [bend(0.5 * (axis_1[i] + axis_1[i + 1]), 0.5 * (axis_2[j] + axis_2[j + 1]))
         for i in range(len(axis_1) - 1) for j in range(len(axis_2) - 1)],
        centre_errors(axis_1, axis_2, values, bend))]
    for error, value in zip(centre_errors(axis_1, axis_2, values, bend), interpolated):
        assert error <= refine_bound(SETTINGS, value)


def bumped(point, excess, sign):
    """The refined index of a flat table of zeros with excess at one point, and the count of
    points added."""
    from bumtbf.measure.constraint import refined_table
    state, _, _ = counted(lambda x, y: excess if (x, y) == point else 0.0, sign)
    axis_1, axis_2, _, found = refined_table(table_bench(), [state], 0.0, "bump")
    return axis_1, axis_2, found


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("excess, added", [(1.99e-12, 0), (2.01e-12, 2), (-1.99e-12, 0),
                                           (-2.01e-12, 2)])
def test_centre_just_inside_and_just_past_the_bound(sign, excess, added):
    centre = (0.5 * (KIT[1] + KIT[2]), 0.5 * (KIT[2] + KIT[3]))
    axis_1, axis_2, found = bumped(centre, excess, sign)
    assert found == added
    if added:
        # the two edge midpoints miss alike, so the related axis takes the point, and the
        # centre is then the midpoint of an added edge, which takes the other axis's point
        assert (axis_1, axis_2) == (sorted(KIT + [centre[0]]), sorted(KIT + [centre[1]]))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("excess, added", [(1.99e-12, 0), (2.01e-12, 1), (-1.99e-12, 0),
                                           (-2.01e-12, 1)])
@pytest.mark.parametrize("axis", [0, 1])
def test_edge_just_inside_and_just_past_the_bound(sign, excess, added, axis):
    middle = 0.5 * (KIT[1] + KIT[2])
    point = (middle, KIT[0]) if axis == 0 else (KIT[0], middle)
    axis_1, axis_2, found = bumped(point, excess, sign)
    assert found == added
    if added:
        assert (axis_1, axis_2) == ((sorted(KIT + [middle]), KIT) if axis == 0
                                    else (KIT, sorted(KIT + [middle])))


def test_bend_along_the_first_row_alone_adds_points():
    # the fastest data transition bends along the clock axis and the rows after it do not,
    # so the centres miss by half as much as the first row's edge: every centre passes and
    # the edge misses (3.0 ps against 2 ps between 18.6 and 516.36 ps)
    from bumtbf import table
    from bumtbf.measure.constraint import allowed, refined_table

    def first_row(x, y):
        weight = max(0.0, 1 - (x - KIT[0]) / (KIT[1] - KIT[0]))
        return 53e-12 * math.sqrt(y / 2.5074e-9) * weight

    kit_table = [[first_row(x, y) for y in KIT] for x in KIT]
    for i in range(len(KIT) - 1):
        for j in range(len(KIT) - 1):
            x, y = 0.5 * (KIT[i] + KIT[i + 1]), 0.5 * (KIT[j] + KIT[j + 1])
            low, high = allowed(SETTINGS, table.interpolate(KIT, KIT, kit_table, x, y))
            assert low <= first_row(x, y) <= high

    state, _, _ = counted(first_row)
    axis_1, axis_2, values, added = refined_table(table_bench(), [state], 0.0, "first row")
    assert (axis_1, axis_2, added) == (KIT, sorted(KIT + [0.5 * (KIT[0] + KIT[1])]), 1)
    for j in range(len(axis_2) - 1):
        y = 0.5 * (axis_2[j] + axis_2[j + 1])
        low, high = allowed(SETTINGS, 0.5 * (values[0, j] + values[0, j + 1]))
        assert low <= first_row(KIT[0], y) <= high


def test_points_decided_once_are_not_run_again():
    from bumtbf.measure.constraint import refined_table

    def bend(x, y):
        return 300e-12 * math.sqrt(x / 2.5074e-9) + 0.01 * y

    state, _, runs = counted(bend)
    refined_table(table_bench(), [state], 100e-12, "bend")
    assert len(runs) == len(set(runs))


@pytest.mark.parametrize("value, low, high", [
    (100e-12, 100e-12 / 1.05, 105e-12), (-100e-12, -105e-12, -100e-12 / 1.05),
    (10e-12, 8e-12, 12e-12), (-10e-12, -12e-12, -8e-12), (0.0, -2e-12, 2e-12)])
def test_allowed_entries_hold_the_bound_of_the_value_and_of_the_entry(value, low, high):
    from bumtbf.measure.constraint import allowed
    assert allowed(SETTINGS, value) == pytest.approx((low, high), rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_states_give_the_larger_entry_and_refine_on_it(order):
    from bumtbf.measure.constraint import refined_table

    def flat(x, y):
        return 50e-12 + 0.01 * x

    def bent(x, y):
        return 300e-12 * math.sqrt(x / 2.5074e-9)

    functions = [flat, bent] if order == 0 else [bent, flat]
    states = [counted(function)[0] for function in functions]
    axis_1, axis_2, values, added = refined_table(table_bench(), states, 100e-12, "states")
    assert added > 0 and axis_2 == KIT
    for i, x in enumerate(axis_1):
        for j, y in enumerate(axis_2):
            assert values[i, j] == max(flat(x, y), bent(x, y))


@pytest.mark.parametrize("sign", [1, -1])
def test_composite_boundary_is_the_lowest_root(sign):
    # a hold whose boundary is the lower of the pushout and disturbance roots
    from bumtbf.measure.constraint import TableState
    roots = [-30e-12, -42e-12]
    state = TableState(None, lambda x, y: [lambda offset, root=root: root - offset
                                           for root in roots], sign)
    value = -min(roots) if sign < 0 else min(roots)
    assert state.exceeds(0.0, 0.0, value - 0.5e-12)
    assert not state.exceeds(0.0, 0.0, value + 0.5e-12)


def test_table_that_still_misses_after_its_rounds_fails():
    from bumtbf.measure.constraint import refined_table
    bench = table_bench()
    bench.settings["constraint"] = dict(SETTINGS, refine_rounds=0)
    state, _, _ = counted(lambda x, y: 300e-12 * math.sqrt(x / 2.5074e-9))
    with pytest.raises(MeasureError, match="still misses after 0 refinement rounds at 267.5 ps"):
        refined_table(bench, [state], 100e-12, "sg13g2_dfrbp_1 D setup rise")


def test_failed_search_off_the_grid_is_no_entry():
    from bumtbf.measure.constraint import TableState, refined_table

    def find(x, y, guess, width):
        if width is not None:
            raise SearchError("no bracket after 6 doublings")
        return 300e-12 * math.sqrt(x / 2.5074e-9)

    state = TableState(find, lambda x, y: [lambda offset: 1.0], 1)
    with pytest.raises(SearchError, match="no bracket"):
        refined_table(table_bench(), [state], 0.0, "failing")


def test_guesses_off_the_grid_come_from_the_interpolation():
    from bumtbf import table
    from bumtbf.measure.constraint import TableState, refined_table
    guesses = []

    def bend(x, y):
        return 300e-12 * math.sqrt(x / 2.5074e-9)

    def find(x, y, guess, width):
        guesses.append((x, y, guess, width))
        return bend(x, y)

    kit_table = [[bend(x, y) for y in KIT] for x in KIT]
    state = TableState(find, lambda x, y: [lambda offset: bend(x, y) - offset], 1)
    refined_table(table_bench(), [state], 100e-12, "bend")
    first = [(x, y, guess) for x, y, guess, width in guesses[16:] if x < KIT[1]
             and y in KIT]
    assert first
    for x, y, guess in first[:4]:
        assert guess == pytest.approx(table.interpolate(KIT, KIT, kit_table, x, y), abs=1e-18)


def test_each_state_runs_on_its_own_deck(monkeypatch, tmp_path):
    # SCE of sg13g2_sdfrbpq_1 is searched at two side states, whose decks differ
    from bumtbf.bench import Bench
    from bumtbf.measure import capture, constraint
    loaded = []
    monkeypatch.setattr(capture, "load_deck", lambda bench: loaded.append(dict(bench.side)))

    class Searches:
        relaxed = {}

        def __init__(self, bench, inverted=False):
            self.side = dict(bench.side)
            capture.load_deck(bench)

        def on_own_deck(self):
            assert loaded[-1] == self.side

        def value(self, x, y):
            bend = 300e-12 * math.sqrt(x / 2.5074e-9)
            return bend + (10e-12 if self.side["D"] else 0.0)

        def setup(self, edge, x, y, guess, width=None):
            self.on_own_deck()
            return self.value(x, y)

        def criteria(self, kind, edge, x, y):
            self.on_own_deck()

            def criterion(offset):
                self.on_own_deck()
                return self.value(x, y) - offset
            return [criterion]

    monkeypatch.setattr(constraint, "ConstraintBench", Searches)
    monkeypatch.setattr(constraint.logic, "launch_pins", lambda cell: ["SCE"])
    bench = Bench.create("sg13g2_sdfrbpq_1", "typ", tmp_path)
    result = constraint.run_part(bench, "setup", "rise")
    arc, = result["arcs"]
    assert arc["points_added"] > 0
    assert len({json.dumps(side, sort_keys=True) for side in loaded}) == 2
