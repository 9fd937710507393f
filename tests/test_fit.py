import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bumtbf.fit import (FitError, SideFit, cell_tau, cell_window, edge_window, fit_side,
                        log_region, predict, side_window, sweep_distances, unseen_distances,
                        unseen_error)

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
    return SideFit(a, tau, 17, d_min, d_max, tau, tau, True, 0.0)


def test_limits_are_the_ones_these_cases_straddle():
    assert SETTINGS["region_slope_tolerance"] == 0.03
    assert SETTINGS["region_min_points"] == 8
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
    d, t = log_region(D[order], law(D)[order], SETTINGS)
    assert len(d) == 17 and np.all(np.diff(d) < 0)

    fit = fit_side(D[order], law(D)[order], SETTINGS)
    assert fit.tau == near(TAU, rel=1e-6)
    assert fit.a == near(A, rel=1e-6)
    assert fit.points == 17 and fit.converged
    assert fit.d_min == near(1e-19) and fit.d_max == near(1e-11)
    assert fit.residual_max < 1e-15


def bent(law_points):
    # a curved head of 4 steps, the law, then a collapsing tail
    head = [0.2, 0.4, 0.6, 0.8]
    tail = [0.6, 0.4, 0.25, 0.15, 0.1, 0.06, 0.04][:16 - len(head) - (law_points - 1)]
    return from_slopes(head + [1.0] * (law_points - 1) + tail)


def test_region_of_eight_points_passes():
    fit = fit_side(D, bent(8), SETTINGS)
    assert fit.points == 8
    assert fit.d_max == near(1e-13) and fit.d_min == near(10 ** -16.5)
    assert fit.tau == near(TAU, rel=1e-9)


def test_region_of_seven_points_fails():
    with pytest.raises(FitError, match="holds 7 points"):
        fit_side(D, bent(7), SETTINGS)


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_within_tolerance_stays(sign):
    slopes = [1.0] * 16
    slopes[8] = 1 + sign * 0.029
    d, t = log_region(D, from_slopes(slopes), SETTINGS)
    assert len(d) == 17


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_past_tolerance_splits(sign):
    slopes = [1.0] * 16
    slopes[8] = 1 + sign * 0.031
    d, t = log_region(D, from_slopes(slopes), SETTINGS)
    assert len(d) == 9
    assert d[0] == near(1e-11) and d[-1] == near(1e-15)


@pytest.mark.parametrize("first, second", [(1.0, 1.2), (1.2, 1.0)])
def test_tied_runs_go_to_the_deeper(first, second):
    d, t = log_region(D, from_slopes([first] * 7 + [3.0, 2.0] + [second] * 7), SETTINGS)
    assert len(d) == 8 and d[-1] == near(1e-19)
    assert np.diff(t) / np.diff(-np.log(d)) == near(second * TAU)


@pytest.mark.parametrize("shallow, deep", [(8, 7), (7, 8)])
def test_longer_run_wins_on_either_side(shallow, deep):
    d, t = log_region(D, from_slopes([1.0] * shallow + [3.0] + [1.2] * deep), SETTINGS)
    assert len(d) == 9
    assert d[-1] == near(1e-19 if deep > shallow else 1e-15)


def test_flattened_tail_is_left_out():
    # falling-edge shape: the law holds from 1e-12 s and flattens below 1e-16 s
    t = from_slopes([0.3, 0.7] + [1.0] * 8 + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    fit = fit_side(D, t, SETTINGS)
    assert fit.points == 9
    assert fit.d_max == near(1e-12) and fit.d_min == near(1e-16)
    assert fit.tau == near(TAU, rel=1e-9)


@pytest.mark.parametrize("slope", [0.0, -1.0])
def test_flat_or_falling_slopes_make_no_region(slope):
    with pytest.raises(FitError, match="holds 0 points"):
        log_region(D, from_slopes([slope] * 16, start=2e-9), SETTINGS)


# half agreement

def halves(spread):
    # the upper half rises at tau (1 + s/2) and the lower at tau (1 - s/2), so the whole fit keeps TAU
    return from_slopes([1 + spread / 2] * 8 + [1 - spread / 2] * 8)


@pytest.mark.parametrize("sign", [1, -1])
def test_halves_within_agreement_converge(sign):
    fit = fit_side(D, halves(sign * 0.019), SETTINGS)
    assert fit.converged and fit.points == 17
    assert fit.tau == near(TAU, rel=1e-9)
    assert abs(fit.tau_upper - fit.tau_lower) / fit.tau == near(0.019, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_halves_past_agreement_raise(sign):
    with pytest.raises(FitError) as raised:
        fit_side(D, halves(sign * 0.021), SETTINGS)
    upper, lower = (float(x) for x in re.findall(r"([\d.]+) ps", str(raised.value)))
    assert upper == pytest.approx(TAU * (1 + sign * 0.0105) * 1e12, abs=0.01)
    assert lower == pytest.approx(TAU * (1 - sign * 0.0105) * 1e12, abs=0.01)


def test_odd_region_shares_its_middle_point():
    # nine points; only the step on each side of the middle point departs from TAU
    t = from_slopes([0.3, 0.7] + [1.0] * 3 + [1.01, 0.99] + [1.0] * 3
                    + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    fit = fit_side(D, t, SETTINGS)
    assert fit.points == 9

    # five points at unit spacing rising 0, 1, 2, 3, 4.01 have a least-squares slope of 10.02 / 10
    assert fit.tau_upper == near(1.002 * TAU, rel=1e-9)
    assert fit.tau_lower == near(0.998 * TAU, rel=1e-9)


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
    fit = fit_side(D, law(D), SETTINGS)
    unseen = unseen_distances(22, 38)
    worst, relative, passed = unseen_error(fit, unseen, law(unseen), SETTINGS)
    assert passed and worst < 1e-15 and relative < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_unseen_percent_bound(sign):
    fit = fit_side(D, law(D), SETTINGS)
    d = [10 ** -16.25]
    expected = predict(fit, d[0])

    # error = 4.9 or 5.1 percent of the measured time
    inside = expected / (1 - sign * 0.049)
    worst, relative, passed = unseen_error(fit, d, [inside], SETTINGS)
    assert passed and relative == near(0.049, rel=1e-9)

    past = expected / (1 - sign * 0.051)
    worst, relative, passed = unseen_error(fit, d, [past], SETTINGS)
    assert not passed and relative == near(0.051, rel=1e-9)


def test_unseen_floor_of_two_ps():
    # a short resolution time, where 5 percent is under 2 ps
    fit = made_fit(a=30e-12 + TAU * math.log(1e-15))
    assert predict(fit, 1e-15) == near(30e-12)
    worst, relative, passed = unseen_error(fit, [1e-15], [31.9e-12], SETTINGS)
    assert passed and worst == near(1.9e-12)
    worst, relative, passed = unseen_error(fit, [1e-15], [32.1e-12], SETTINGS)
    assert not passed and worst == near(2.1e-12)


@pytest.mark.parametrize("errors", [(1e-12, 60e-12), (60e-12, 1e-12)])
def test_unseen_reports_the_worst_point_either_way(errors):
    fit = fit_side(D, law(D), SETTINGS)
    d = np.array([10 ** -15.25, 10 ** -17.25])
    worst, relative, passed = unseen_error(fit, d, law(d) + np.array(errors), SETTINGS)
    assert worst == near(60e-12)
    assert not passed


def test_unseen_refuses_offsets_outside_the_fitted_range():
    t = from_slopes([0.3, 0.7] + [1.0] * 8 + [0.5, 0.2, 0.1, 0.05, 0.03, 0.02])
    fit = fit_side(D, t, SETTINGS)
    for d in [fit.d_max * 1.01, fit.d_min * 0.99, 10 ** -11.25, 10 ** -17.25]:
        with pytest.raises(FitError, match="outside the fitted range"):
            unseen_error(fit, [d], predict(fit, [d]), SETTINGS)
    worst, relative, passed = unseen_error(fit, [fit.d_min, fit.d_max],
                                           predict(fit, [fit.d_min, fit.d_max]), SETTINGS)
    assert passed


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
        fit_side(distances, times, SETTINGS)


def test_garbled_unseen_raises():
    fit = made_fit()
    with pytest.raises(FitError):
        unseen_error(fit, [1e-15], [math.nan], SETTINGS)
    with pytest.raises(FitError):
        unseen_error(fit, [1e-15, 1e-16], [300e-12], SETTINGS)
    with pytest.raises(FitError):
        unseen_error(fit, [], [], SETTINGS)
