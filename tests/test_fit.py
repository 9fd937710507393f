import math
import re
import tomllib
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

from bumtbf.fit import (FitError, SideFit, cell_tau, cell_window, edge_window, fit_on, fit_side,
                        following, law_error, log_region, predict, side_window,
                        sweep_distances, unseen_distances, unseen_error, unseen_within)

with open(Path(__file__).resolve().parents[1] / "bumtbf" / "settings.toml", "rb") as handle:
    SETTINGS = tomllib.load(handle)["metastability"]

TAU = 65e-12
A = -1.5e-9
TCQ0 = 150e-12
D = sweep_distances(22, 38)
STEP = math.log(10) / 2


def near(expected, rel=1e-6):
    # pytest.approx adds an absolute 1e-12, which is most of a value in seconds
    return pytest.approx(expected, rel=rel, abs=0)


def law(d, a=A, tau=TAU):
    return a - tau * np.log(d)


def from_slopes(relative_slopes, start=300e-12):
    # points at the sweep offsets, deepest last, with each step's slope given in units of TAU
    steps = np.asarray(relative_slopes) * TAU * STEP
    return np.concatenate([[start], start + np.cumsum(steps)])


def made_fit(a=A, tau=TAU, d_min=1e-19, d_max=1e-11):
    return SideFit(a, tau, 17, d_min, d_max, tau, tau, 0.0, 17, d_min, d_max)


def region(distances, times, settings):
    return log_region(distances, times, settings)


# the output crossing at each resolution time, so that the region decides the fit


def side(distances, times, settings):
    return fit_side(distances, times, list(times), settings)


def test_limits_are_the_ones_these_cases_straddle():
    assert SETTINGS["region_slope_tolerance"] == 0.03
    assert SETTINGS["region_min_points"] == 8
    assert SETTINGS["claim_min_points"] == 3
    assert SETTINGS["half_agreement"] == 0.02
    assert SETTINGS["unseen_error_pct"] == 5.0
    assert SETTINGS["unseen_error_ps"] == 2.0


# offset grids

def test_sweep_and_unseen_offsets():
    unseen = unseen_distances(22, 38)
    assert len(D) == 17 and len(unseen) == 16
    assert D[0] == near(1e-11) and D[-1] == near(1e-19)
    assert np.all(D[:-1] > unseen) and np.all(unseen > D[1:])
    assert unseen == near(np.sqrt(D[:-1] * D[1:]))


# region detection

def test_clean_law_is_taken_whole_in_any_order():
    order = np.random.default_rng(7).permutation(len(D))
    d, t = region(D[order], law(D)[order], SETTINGS)
    assert len(d) == 17 and np.all(np.diff(d) < 0)

    fit = side(D[order], law(D)[order], SETTINGS)
    assert fit.tau == near(TAU, rel=1e-6)
    assert fit.a == near(A, rel=1e-6)
    assert fit.points == fit.region_points == 17
    assert fit.d_min == near(1e-19) and fit.d_max == near(1e-11)
    assert fit.region_d_min == near(1e-19) and fit.region_d_max == near(1e-11)
    assert fit.tau_upper == near(TAU, rel=1e-6) and fit.tau_lower == near(TAU, rel=1e-6)
    assert fit.residual_max < 1e-15


def test_side_fit_holds_only_figures_that_are_stored():
    assert [field.name for field in fields(SideFit)] == [
        "a", "tau", "points", "d_min", "d_max", "tau_upper", "tau_lower", "residual_max",
        "region_points", "region_d_min", "region_d_max"]


def bent(law_points):
    # a curved head of 4 steps, the law, then a collapsing tail
    head = [0.2, 0.4, 0.6, 0.8]
    tail = [0.6, 0.4, 0.25, 0.15, 0.1, 0.06, 0.04][:16 - len(head) - (law_points - 1)]
    return from_slopes(head + [1.0] * (law_points - 1) + tail)


def test_region_of_eight_points_passes():
    fit = side(D, bent(8), SETTINGS)
    assert fit.region_points == 8
    assert fit.region_d_max == near(1e-13) and fit.region_d_min == near(10 ** -16.5)
    assert fit.tau == near(TAU, rel=1e-9)


def test_region_of_seven_points_fails():
    with pytest.raises(FitError, match="holds 7 points"):
        side(D, bent(7), SETTINGS)


def framed(run_slopes):
    # a run between a curved head and a collapsing tail, whose slopes no run shares
    head = [0.2, 0.4, 0.6, 0.8][:16 - len(run_slopes)]
    tail = [0.6, 0.4, 0.25, 0.15, 0.1, 0.06, 0.04][:16 - len(head) - len(run_slopes)]
    return from_slopes(head + list(run_slopes) + tail)


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_within_tolerance_stays(sign):
    d, t = region(D, framed([1, 1, 1, 1 + sign * 0.029, 1, 1, 1]), SETTINGS)
    assert len(d) == 8
    assert d[0] == near(1e-13) and d[-1] == near(10 ** -16.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_past_tolerance_splits(sign):
    with pytest.raises(FitError, match="holds 4 points"):
        region(D, framed([1, 1, 1, 1 + sign * 0.031, 1, 1, 1]), SETTINGS)


PER_DECADE = TAU * math.log(10)


@pytest.mark.parametrize("shallow, deep", [(139, 150), (150, 139)])
def test_two_plateaus_give_the_larger_tau_in_either_order(shallow, deep):
    # 9 points at one slope per decade and 8 at the other, apart by a steep step
    slopes = [shallow / 150] * 8 + [3.0] + [deep / 150] * 7
    fit = side(D, from_slopes(slopes) * 150 / 150, dict(SETTINGS))
    steep = 150 / 150 * TAU
    assert fit.tau == near(steep, rel=1e-9)
    assert fit.region_points == (8 if deep == 150 else 9)
    assert fit.region_d_min == near(1e-19 if deep == 150 else 1e-15)


@pytest.mark.parametrize("first, second", [(8, 7), (7, 8)])
def test_equal_taus_go_to_the_longer_run(first, second):
    d, t = region(D, from_slopes([1.0] * first + [3.0] + [1.0] * second), SETTINGS)
    assert len(d) == 9
    assert d[-1] == near(1e-19 if second > first else 1e-15)


def test_equal_taus_and_lengths_go_to_the_deeper_run():
    d, t = region(D, from_slopes([1.0] * 7 + [3.0, 2.0] + [1.0] * 7), SETTINGS)
    assert len(d) == 8 and d[-1] == near(1e-19)


def longest_slope_run(d, t):
    """Halves' spread of the longest run within the slope tolerance, the rule used before."""
    slopes = np.diff(t) / np.diff(-np.log(d))
    best = (0, 0)
    for start in range(len(slopes)):
        for stop in range(start + 1, len(slopes) + 1):
            run = slopes[start:stop]
            if np.all(np.abs(run - np.median(run)) <= 0.03 * np.median(run)) \
                    and stop - start > best[1] - best[0]:
                best = (start, stop)
    points = slice(best[0], best[1] + 1)
    x, y = -np.log(d[points]), t[points]
    half = (len(x) + 1) // 2
    upper, lower = np.polyfit(x[:half], y[:half], 1)[0], np.polyfit(x[-half:], y[-half:], 1)[0]
    return len(x), abs(upper - lower) / np.polyfit(x, y, 1)[0]


def test_creeping_slope_takes_the_deepest_run_that_converges():
    # the slope creeps from 134 to 145 ps per decade: the run within 3 percent of its median
    # spans both ends and its halves disagree, while the deepest 8 points converge
    k = np.arange(22, 38) + 0.5
    per_decade = 149.6 - 100 / (k - 16)
    t = from_slopes(per_decade / (TAU * 1e12 * math.log(10)))
    fit = side(D, t, SETTINGS)
    assert fit.region_points == 8 and fit.region_d_min == near(1e-19)
    assert abs(fit.tau_upper - fit.tau_lower) / fit.tau < 0.02

    count, spread = longest_slope_run(D, t)
    assert count > 8 and spread > 0.02


def test_sg13g2_dfrbp_1_rising_capture_converges_in_its_deepest_points():
    # the rising edge that the longest-run rule rejected (halves 63.46 and 64.75 ps)
    d, t = np.loadtxt(Path(__file__).parent / "cases" / "sg13g2_dfrbp_1_typ_rise_capture.txt",
                      unpack=True)
    fit = side(d, t, SETTINGS)
    assert fit.region_points == 8
    assert fit.region_d_max == near(10 ** -15.5) and fit.region_d_min == near(1e-19)
    assert fit.tau * 1e12 == pytest.approx(64.625, abs=0.005)

    count, spread = longest_slope_run(d, t)
    assert count == 12 and spread == pytest.approx(0.0201, abs=5e-4)


def test_slope_that_creeps_everywhere_gives_no_region():
    # 0.6 percent more slope at every step: any 8 points hold the slope rule, no halves agree
    slopes = 1.006 ** np.arange(16)
    with pytest.raises(FitError, match="no run of at least 8 points meets both rules"):
        side(D, from_slopes(slopes), SETTINGS)


def test_flattened_tail_is_left_out():
    # falling-edge shape: the law holds from 1e-12 s and flattens below 1e-16 s
    t = from_slopes([0.3, 0.7] + [1.0] * 8 + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    fit = side(D, t, SETTINGS)
    assert fit.region_points == 9
    assert fit.region_d_max == near(1e-12) and fit.region_d_min == near(1e-16)
    assert fit.tau == near(TAU, rel=1e-9)


@pytest.mark.parametrize("slope", [0.0, -1.0])
def test_flat_or_falling_slopes_make_no_region(slope):
    with pytest.raises(FitError, match="holds 0 points"):
        region(D, from_slopes([slope] * 16, start=2e-9), SETTINGS)


# half agreement

def halves(spread):
    # 8 points whose upper half rises at tau (1 + s/2) and lower half at tau (1 - s/2)
    return framed([1 + spread / 2] * 3 + [1.0] + [1 - spread / 2] * 3)


@pytest.mark.parametrize("sign", [1, -1])
def test_halves_within_agreement_converge(sign):
    fit = side(D, halves(sign * 0.019), SETTINGS)
    assert fit.region_points == 8
    assert fit.region_d_max == near(1e-13) and fit.region_d_min == near(10 ** -16.5)
    assert fit.tau_upper == near(TAU * (1 + sign * 0.0095), rel=1e-9)
    assert fit.tau_lower == near(TAU * (1 - sign * 0.0095), rel=1e-9)
    assert abs(fit.tau_upper - fit.tau_lower) / fit.tau == pytest.approx(0.019, rel=1e-2)


@pytest.mark.parametrize("sign", [1, -1])
def test_halves_past_agreement_raise(sign):
    with pytest.raises(FitError) as raised:
        side(D, halves(sign * 0.021), SETTINGS)
    upper, lower = (float(x) for x in re.findall(r"([\d.]+) ps", str(raised.value)))
    assert upper == pytest.approx(TAU * (1 + sign * 0.0105) * 1e12, abs=0.01)
    assert lower == pytest.approx(TAU * (1 - sign * 0.0105) * 1e12, abs=0.01)


def test_odd_region_shares_its_middle_point():
    # nine points, of which only the steps beside the middle point depart from TAU
    t = from_slopes([0.3, 0.7] + [1.0] * 3 + [1.01, 0.99] + [1.0] * 3
                    + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    fit = side(D, t, dict(SETTINGS, region_min_points=9))
    assert fit.region_points == 9

    # five points at unit spacing rising 0, 1, 2, 3, 4.01 have a least-squares slope of 10.02 / 10
    assert fit.tau_upper == near(1.002 * TAU, rel=1e-9)
    assert fit.tau_lower == near(0.998 * TAU, rel=1e-9)


# the claimed range, where the output's own crossing follows the fitted law

def off_at(index, times, shift=None, share=None):
    """The output crossing at each time, the one at index moved by shift (s) or off by share
    of the crossing itself, or None there."""
    outputs = list(times)
    if shift is not None:
        outputs[index] = times[index] + shift
    elif share is not None:
        outputs[index] = times[index] / (1 - share)
    else:
        outputs[index] = None
    return outputs


def crossing_at(indices, times):
    """The output crossing on its resolution time at the given points only."""
    return [time if index in indices else None for index, time in enumerate(times)]


@pytest.mark.parametrize("share, points", [(0.049, 17), (-0.049, 17), (0.051, 8), (-0.051, 8)])
def test_output_off_its_resolution_time_by_five_percent(share, points):
    # the middle point breaks the claim into two runs of 8, and the deeper is taken, while
    # the law is fitted on every point
    t = law(D)
    fit = fit_side(D, t, off_at(8, t, share=share), SETTINGS)
    assert fit.points == points and fit.region_points == 17
    assert fit.d_max == near(1e-11 if points == 17 else 10 ** -15.5)
    assert fit.d_min == near(1e-19)
    assert following(t, off_at(8, t, share=share), SETTINGS).tolist() == \
        [True] * 8 + [points == 17] + [True] * 8


@pytest.mark.parametrize("shift, points", [(1.9e-12, 17), (-1.9e-12, 17), (2.1e-12, 8),
                                           (-2.1e-12, 8)])
def test_output_off_a_short_resolution_time_by_two_ps(shift, points):
    # 20 to 36 ps, where 5 percent is under 2 ps
    t = 20e-12 + 1e-12 * np.arange(17)
    fit = fit_side(D, t, off_at(8, t, shift=shift), SETTINGS)
    assert fit.points == points and fit.d_min == near(1e-19)


@pytest.mark.parametrize("index, d_max, d_min", [(8, 10 ** -15.5, 1e-19), (7, 1e-15, 1e-19),
                                                 (9, 1e-11, 1e-15)])
def test_run_without_an_output_crossing_breaks_the_claim(index, d_max, d_min):
    t = law(D)
    fit = fit_side(D, t, off_at(index, t), SETTINGS)
    assert fit.d_max == near(d_max) and fit.d_min == near(d_min)
    assert fit.region_points == 17


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_longer_of_two_claims_wins_either_way(first, second):
    # two following runs apart by a point without a crossing
    t = law(D)
    outputs = crossing_at(set(range(first)) | set(range(first + 1, first + 1 + second)), t)
    fit = fit_side(D, t, outputs, SETTINGS)
    assert fit.points == max(first, second)
    assert fit.d_max == near(D[0] if first > second else D[first + 1])


def test_deeper_of_two_equal_claims_wins():
    t = law(D)
    fit = fit_side(D, t, crossing_at({2, 3, 4, 10, 11, 12}, t), SETTINGS)
    assert fit.points == 3
    assert fit.d_max == near(D[10]) and fit.d_min == near(D[12])


def test_claim_of_three_points_passes():
    # one decade at the deep end, where only the output crosses, with the law fitted on all
    t = law(D)
    fit = fit_side(D, t, crossing_at({14, 15, 16}, t), SETTINGS)
    assert fit.points == 3 and fit.region_points == 17
    assert fit.d_max == near(1e-18) and fit.d_min == near(1e-19)
    assert fit.tau == near(TAU, rel=1e-9)
    assert len([d for d in unseen_distances(22, 38) if fit.d_min < d < fit.d_max]) == 2


def test_claim_of_two_points_fails_with_its_figures():
    t = law(D)
    with pytest.raises(FitError) as raised:
        fit_side(D, t, crossing_at({15, 16}, t), SETTINGS)
    assert str(raised.value) == (
        "the output crosses within 5 percent or 2 ps of the law fitted on t_master plus the lag "
        "(tau 65.00 ps, 1e-11 to 1e-19 s) at 2 consecutive points (3.16e-19 to 1e-19 s), at "
        "least 3 needed; it makes no crossing at 15 of 17 points and misses by up to 0.00 ps or "
        "0.00 percent where it crosses")


def test_claim_may_lie_past_the_log_region():
    # the law holds from 1e-12 s and flattens below 1e-16 s, and the output follows the law,
    # not the flattened resolution times, at the deepest three points
    t = from_slopes([0.3, 0.7] + [1.0] * 8 + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    first = side(D, t, SETTINGS)
    outputs = crossing_at({14, 15, 16}, predict(first, D))
    fit = fit_side(D, t, outputs, SETTINGS)
    assert fit.region_points == 9
    assert fit.region_d_max == near(1e-12) and fit.region_d_min == near(1e-16)
    assert fit.points == 3 and fit.d_max == near(1e-18) and fit.d_min == near(1e-19)


@pytest.mark.parametrize("order", [1, -1])
def test_no_claim_gives_the_worst_miss_of_each_figure_either_way(order):
    # 80 ps off at 1e-18 s (6.28 percent) and 30 ps off at 1e-12 s (9.20 percent), no
    # crossing elsewhere
    t = law(D)
    outputs = [None] * 17
    outputs[2], outputs[14] = t[2] + 30e-12, t[14] + 80e-12
    assert 30e-12 / outputs[2] == pytest.approx(0.0920, abs=1e-4)
    assert 80e-12 / outputs[14] == pytest.approx(0.0628, abs=1e-4)
    with pytest.raises(FitError) as raised:
        fit_side(D[::order], t[::order], outputs[::order], SETTINGS)
    assert str(raised.value) == (
        "the output crosses within 5 percent or 2 ps of the law fitted on t_master plus the lag "
        "(tau 65.00 ps, 1e-11 to 1e-19 s) at 0 consecutive points, at least 3 needed; it makes "
        "no crossing at 15 of 17 points and misses by up to 80.00 ps or 9.20 percent where it "
        "crosses")


def test_region_is_chosen_on_the_resolution_times_alone():
    # the output crosses nowhere but at the deepest three points, and the law is still
    # fitted on the whole log region of t_master plus the lag
    t = from_slopes([0.3, 0.7] + [1.0] * 8 + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    d, _ = region(D, t, SETTINGS)
    assert len(d) == 9 and d[0] == near(1e-12) and d[-1] == near(1e-16)


@pytest.mark.parametrize("outputs", [
    [math.nan] + list(law(D)[1:]), [-1e-12] + list(law(D)[1:]), [0.0] + list(law(D)[1:]),
    [math.inf] + list(law(D)[1:]), ["3e-10"] + list(law(D)[1:]), [True] + list(law(D)[1:]),
    list(law(D)[1:]), list(law(D)) + [3e-10], None, 3e-10,
])
def test_garbled_output_crossings_raise(outputs):
    with pytest.raises(FitError):
        fit_side(D, law(D), outputs, SETTINGS)
    with pytest.raises(FitError):
        following(law(D), outputs, SETTINGS)


# the law fitted again on other times over the log region

def test_fit_on_takes_the_log_region_not_the_claim():
    t = law(D)
    fit = fit_side(D, t, crossing_at({14, 15, 16}, t), SETTINGS)
    a, tau = fit_on(D, law(D, a=A + 10e-12, tau=1.01 * TAU), fit)
    assert a == near(A + 10e-12, rel=1e-9) and tau == near(1.01 * TAU, rel=1e-9)
    with pytest.raises(FitError, match="16 points lie in the fitted region"):
        fit_on(D[:-1], t[:-1], fit)


# windows

def test_side_window_by_hand():
    # exp((-1500 ps - 150 ps) / 65 ps) = exp(-25.384615) = 9.45370e-12 s
    expected = 9.45370e-12
    rise = side_window(made_fit(), TCQ0)
    assert rise == near(expected, rel=1e-5)

    # exp((-1400 ps - 150 ps) / 60 ps) = exp(-25.833333) = 6.03568e-12 s
    fall = side_window(made_fit(a=-1.4e-9, tau=60e-12), TCQ0)
    assert fall == near(6.03568e-12, rel=1e-5)

    # one capture side per edge, and the cell takes the mean of the edges
    mean = (9.45370e-12 + 6.03568e-12) / 2
    window = cell_window(edge_window([rise]), edge_window([fall]))
    assert window == near(mean, rel=1e-5)
    assert rise + fall != near(mean, rel=1e-5)
    assert 2 * rise != near(expected, rel=1e-5)


@pytest.mark.parametrize("tcq0", [0.0, -150e-12, math.nan])
def test_side_window_refuses_bad_tcq0(tcq0):
    with pytest.raises(FitError, match="tcq0"):
        side_window(made_fit(), tcq0)


def test_edge_window_sums_its_sides():
    assert edge_window([3e-12, 5e-12]) == near(8e-12)
    with pytest.raises(FitError, match="no side"):
        edge_window([])
    with pytest.raises(FitError):
        edge_window([3e-12, math.nan])


@pytest.mark.parametrize("rise, fall", [(3e-12, 5e-12), (5e-12, 3e-12)])
def test_cell_window_is_the_mean_either_way(rise, fall):
    assert cell_window(rise, fall) == near(4e-12)


@pytest.mark.parametrize("rise, fall", [(60e-12, 65e-12), (65e-12, 60e-12)])
def test_cell_tau_is_the_larger_either_way(rise, fall):
    assert cell_tau(rise, fall) == 65e-12


def test_cell_figures_refuse_garbled_values():
    with pytest.raises(FitError):
        cell_window(3e-12, None)
    with pytest.raises(FitError):
        cell_tau(-65e-12, 60e-12)


# unseen points

def test_unseen_points_on_the_law_pass():
    fit = side(D, law(D), SETTINGS)
    unseen = unseen_distances(22, 38)
    worst, relative = unseen_error(fit, unseen, law(unseen))
    assert worst < 1e-15 and relative < 1e-6
    assert unseen_within(worst, relative, SETTINGS)


@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_percent_bound(sign):
    fit = side(D, law(D), SETTINGS)
    d = [10 ** -16.25]
    expected = predict(fit, d[0])

    # error = 4.9 or 5.1 percent of the measured time
    inside = expected / (1 - sign * 0.049)
    worst, relative = unseen_error(fit, d, [inside])
    assert unseen_within(worst, relative, SETTINGS) and relative == near(0.049, rel=1e-9)

    past = expected / (1 - sign * 0.051)
    worst, relative = unseen_error(fit, d, [past])
    assert not unseen_within(worst, relative, SETTINGS) and relative == near(0.051, rel=1e-9)


def test_unseen_floor_of_two_ps():
    # a short resolution time, where 5 percent is under 2 ps
    fit = made_fit(a=30e-12 + TAU * math.log(1e-15))
    assert predict(fit, 1e-15) == near(30e-12)
    worst, relative = unseen_error(fit, [1e-15], [31.9e-12])
    assert unseen_within(worst, relative, SETTINGS) and worst == near(1.9e-12)
    worst, relative = unseen_error(fit, [1e-15], [32.1e-12])
    assert not unseen_within(worst, relative, SETTINGS) and worst == near(2.1e-12)


@pytest.mark.parametrize("errors", [(1e-12, 60e-12), (60e-12, 1e-12)])
def test_unseen_reports_the_worst_point_either_way(errors):
    fit = side(D, law(D), SETTINGS)
    d = np.array([10 ** -15.25, 10 ** -17.25])
    times = law(d) + np.array(errors)
    worst, relative = unseen_error(fit, d, times)
    assert worst == near(60e-12)
    assert relative == near(max(np.array(errors) / times))
    assert not unseen_within(worst, relative, SETTINGS)


def test_unseen_refuses_offsets_outside_the_claimed_range():
    fit = made_fit(d_min=1e-16, d_max=1e-12)
    for d in [fit.d_max * 1.01, fit.d_min * 0.99, 10 ** -11.25, 10 ** -17.25]:
        with pytest.raises(FitError, match="outside the claimed range"):
            unseen_error(fit, [d], predict(fit, [d]))
    worst, relative = unseen_error(fit, [fit.d_min, fit.d_max],
                                   predict(fit, [fit.d_min, fit.d_max]))
    assert worst < 1e-15 and unseen_within(worst, relative, SETTINGS)


# any times against the fitted law, inside its range or past it

def test_law_error_by_hand():
    # A - TAU ln(1e-15) = -1500 ps + 65 ps * 34.538776 = 745.020466 ps, so 750 ps misses it
    # by 4.979534 ps, 0.663938 percent of 750 ps
    fit = made_fit()
    error, relative = law_error(fit, [1e-15], [750e-12])
    assert error == near(4.979534e-12) and relative == near(0.00663938)


@pytest.mark.parametrize("order", [1, -1])
def test_law_error_takes_the_worst_of_each_figure_either_way(order):
    # the larger error in ps and the larger share come from two points
    fit = made_fit()
    d = np.array([1e-13, 1e-21])[::order]
    times = law(d) + np.array([-20e-12, 30e-12])[::order]
    error, relative = law_error(fit, d, times)
    assert error == near(30e-12)
    assert relative == near(20e-12 / float(law(1e-13) - 20e-12))


def test_law_error_reaches_past_the_fitted_range():
    # the output's own crossing is held to the law at the deepest runs, which may lie
    # deeper than the claimed range, and the error sign does not matter
    fit = made_fit(d_min=1e-19, d_max=1e-16)
    d = [1e-22, 1e-12]
    error, relative = law_error(fit, d, law(d) - 1e-12)
    assert error == near(1e-12) and relative > 0
    with pytest.raises(FitError, match="outside the claimed range"):
        unseen_error(fit, d, law(d))


@pytest.mark.parametrize("distances, times", [
    ([1e-15], [math.nan]), ([1e-15], [-750e-12]), ([1e-15], [0.0]), ([0.0], [750e-12]),
    ([math.inf], [750e-12]), ([1e-15, 1e-16], [750e-12]), ([], []), ([[1e-15]], [[750e-12]]),
])
def test_garbled_law_error_raises(distances, times):
    with pytest.raises(FitError):
        law_error(made_fit(), distances, times)


# garbled input

@pytest.mark.parametrize("distances, times", [
    ([1e-12, math.nan] + list(D[2:]), law(D)),
    (D, [math.nan] + list(law(D)[1:])),
    (D, [math.inf] + list(law(D)[1:])),
    ([-1e-12] + list(D[1:]), law(D)),
    ([0.0] + list(D[1:]), law(D)),
    (D[:-1], law(D)),
    ([], []),
    ([1e-12], [300e-12]),
    (list(D[:8]) + [D[7]] + list(D[9:]), law(D)),
])
def test_garbled_side_raises(distances, times):
    with pytest.raises(FitError):
        log_region(distances, times, SETTINGS)
    with pytest.raises(FitError):
        fit_side(distances, times, list(times), SETTINGS)


def test_garbled_unseen_raises():
    fit = made_fit()
    with pytest.raises(FitError):
        unseen_error(fit, [1e-15], [math.nan])
    with pytest.raises(FitError):
        unseen_error(fit, [1e-15, 1e-16], [300e-12])
    with pytest.raises(FitError):
        unseen_error(fit, [], [])


# the one rule of the unseen bound, for each point and for a family's worst figures

@pytest.mark.parametrize("error, relative, within", [
    (2.01e-12, 2.01 / 20, False), (1.99e-12, 1.99 / 20, True), (2e-12, 0.1, True),
    (50.1e-12, 0.0501, False), (49.9e-12, 0.0499, True), (60e-12, 0.05, True),
    (5e-9, 3.0, False), (0.0, 0.0, True),
])
def test_unseen_bound_is_the_larger_of_its_two_parts(error, relative, within):
    assert unseen_within(error, relative, SETTINGS) is within
    assert unseen_within(np.array([0.0, error]), np.array([0.0, relative]),
                         SETTINGS).tolist() == [True, within]


@pytest.mark.parametrize("error, relative", [(math.nan, 0.0), (0.0, math.nan),
                                             (math.nan, math.nan), (-1e-12, 0.0),
                                             (0.0, -0.01), (math.inf, math.inf)])
def test_unseen_bound_refuses_figures_that_are_no_error(error, relative):
    assert unseen_within(error, relative, SETTINGS) is False


@pytest.mark.parametrize("error, relative", [("5e-9", 3.0), (5e-9, "3.0"), (None, 0.0)])
def test_unseen_bound_refuses_figures_that_are_not_numbers(error, relative):
    with pytest.raises(TypeError):
        unseen_within(error, relative, SETTINGS)


def test_unseen_bound_needs_both_limits():
    for name in ("unseen_error_pct", "unseen_error_ps"):
        settings = {key: value for key, value in SETTINGS.items() if key != name}
        with pytest.raises(KeyError):
            unseen_within(0.0, 0.0, settings)
