import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bumtbf.measure import metastability
from bumtbf.measure.metastability import (SIDES, MetastabilityError, Unresolved, balance_point,
                                          expected_resolution, launching_delays, measure_edge,
                                          outcome, resolve)
from bumtbf.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
with open(ROOT / "bumtbf" / "settings.toml", "rb") as handle:
    SETTINGS = tomllib.load(handle)["metastability"]

VDD = 1.2
TAU = 65e-12
A = -1.5e-9
LAUNCH = 150e-12
TCQ0 = 170e-12
DELTA0 = 136.123456789e-12


def law(d, a=A, tau=TAU):
    return a - tau * np.log(d)


LAG = 40e-12


@dataclass
class Fake:
    final_value: float
    t_q: float = None
    vdd: float = VDD
    t_master: float = None
    master_difference: float = None

    def final(self):
        return self.final_value

    def resolution(self):
        return self.t_q

    def master_resolution(self):
        return self.t_master

    def master_final(self):
        return self.master_difference


def lagged(lag=LAG, master=law):
    return lambda d: master(d) + lag


class Flop:
    """A capture with a balance point at threshold whose master pair resolves as master(distance).

    The output's last crossing follows capture(distance) on the capture side and
    other(distance) on the other side, each None for no crossing, and a run whose window ends
    before the later of the two crossings ends unresolved.
    """

    def __init__(self, level=1, threshold=DELTA0, master=law, floor=LAUNCH, capture=lagged(),
                 other=None):
        self.level, self.threshold, self.floor = level, threshold, floor
        self.master, self.capture, self.other = master, capture, other
        self.runs = []

    def __call__(self, offset, window):
        self.runs.append((offset, window))
        distance = abs(offset - self.threshold)
        captured = offset > self.threshold
        if not distance:
            return Fake(0.5 * VDD)
        t_master = self.master(distance)
        t_master = None if t_master is None else max(self.floor, float(t_master))
        crossing = self.capture if captured else self.other
        t_q = None if crossing is None or crossing(distance) is None \
            else max(self.floor, float(crossing(distance)))
        if max(value for value in (t_master, t_q, 0.0) if value is not None) > window:
            return Fake(0.5 * VDD)
        final = self.level if captured else 1 - self.level
        return Fake(final * VDD, t_q, t_master=t_master)


# outcome of one run

@pytest.mark.parametrize("fraction, level, captured", [
    (0.09, 1, False), (0.91, 1, True), (0.09, 0, True), (0.91, 0, False)])
def test_outcome_just_outside_the_unresolved_band(fraction, level, captured):
    assert outcome(Fake(fraction * VDD), level, SETTINGS) is captured


@pytest.mark.parametrize("fraction", [0.11, 0.5, 0.89])
def test_outcome_inside_the_unresolved_band_raises(fraction):
    with pytest.raises(Unresolved):
        outcome(Fake(fraction * VDD), 1, SETTINGS)


def test_garbled_output_raises():
    with pytest.raises(MetastabilityError):
        outcome(Fake(math.nan), 1, SETTINGS)
    with pytest.raises(MetastabilityError):
        outcome(Fake(VDD, master_difference=math.nan), 1, SETTINGS)


@pytest.mark.parametrize("sign", [1, -1])
def test_master_pair_just_resolved_decides(sign):
    assert outcome(Fake(VDD, master_difference=sign * 0.51 * VDD), 1, SETTINGS) is True
    assert outcome(Fake(0.0, master_difference=sign * 0.51 * VDD), 1, SETTINGS) is False


@pytest.mark.parametrize("sign", [1, -1])
def test_output_across_while_the_master_hovers_is_unresolved(sign):
    # the slave has pulled the output through 50 percent, the master is still 0.49 VDD apart
    with pytest.raises(Unresolved, match="master pair"):
        outcome(Fake(0.0, master_difference=sign * 0.49 * VDD), 0, SETTINGS)


# expected resolution time

def test_extrapolation_follows_the_law_beyond_the_points():
    points = [(d, law(d)) for d in (1e-12, 1e-13, 1e-14)]
    assert expected_resolution(points, 1e-16, LAUNCH) == pytest.approx(law(1e-16), rel=1e-9)
    assert expected_resolution(points[::-1], 1e-16, LAUNCH) == pytest.approx(law(1e-16), rel=1e-9)


def test_extrapolation_never_falls_below_the_floor_or_a_farther_point():
    assert expected_resolution([], 1e-15, LAUNCH) == LAUNCH
    assert expected_resolution([(1e-12, 1e-9)], 1e-15, LAUNCH) == 1e-9
    # a late point farther out holds the expectation up against a falling line
    points = [(1e-12, 900e-12), (1e-13, 700e-12), (1e-14, 500e-12)]
    assert expected_resolution(points, 1e-15, LAUNCH) == 900e-12
    assert expected_resolution(points[::-1], 1e-15, LAUNCH) == 900e-12
    assert expected_resolution([(1e-13, 100e-12)], 1e-15, LAUNCH) == LAUNCH


def test_extrapolation_uses_the_nearest_points():
    # a flat far region does not drag down the expectation in the log region
    points = [(1e-11, 200e-12), (1e-12, 201e-12)] + [(d, law(d)) for d in (1e-15, 1e-16, 1e-17)]
    assert expected_resolution(points, 1e-18, LAUNCH) == pytest.approx(law(1e-18), rel=1e-9)


# balance point

def test_bisection_converges_in_the_fixed_steps():
    flop = Flop()
    delta0, (low, high), runs = balance_point(flop, 1, SETTINGS, LAUNCH)
    steps = SETTINGS["bisection_steps"]
    assert len(runs) == len(flop.runs) == steps + 2
    assert high - low == pytest.approx(2 * SETTINGS["bracket_ps"] * 1e-12 / 2 ** steps, rel=1e-6)
    assert low <= DELTA0 <= high
    assert abs(delta0 - DELTA0) < 1e-21
    assert all(run["captured"] == (run["offset"] > DELTA0) for run in runs)


def test_bisection_of_a_falling_edge():
    flop = Flop(level=0, threshold=-42e-12)
    delta0, _, _ = balance_point(flop, 0, SETTINGS, LAUNCH)
    assert abs(delta0 + 42e-12) < 1e-21


def test_bisection_windows_grow_with_the_resolution_time():
    flop = Flop()
    balance_point(flop, 1, SETTINGS, LAUNCH)
    windows = [window for _, window in flop.runs]
    assert windows[0] == pytest.approx(LAUNCH + SETTINGS["window_margin_ps"] * 1e-12)
    assert windows[-1] > law(2e-21)


@pytest.mark.parametrize("threshold", [501e-12, -501e-12])
def test_bracket_without_the_change_raises(threshold):
    with pytest.raises(MetastabilityError, match="bracket"):
        balance_point(Flop(threshold=threshold), 1, SETTINGS, LAUNCH)


@pytest.mark.parametrize("threshold", [499e-12, -499e-12])
def test_bracket_just_holding_the_change_converges(threshold):
    delta0, _, _ = balance_point(Flop(threshold=threshold), 1, SETTINGS, LAUNCH)
    assert abs(delta0 - threshold) < 1e-21


def test_unresolved_bisection_run_is_repeated_once_with_a_doubled_window():
    # a hover 800 ps longer than the earlier points foretell: the doubled window holds it
    def slow(d):
        return law(d) if d > 1e-15 else law(d) + 800e-12

    flop = Flop(master=slow, capture=lagged(master=slow))
    delta0, _, runs = balance_point(flop, 1, SETTINGS, LAUNCH)
    assert abs(delta0 - DELTA0) < 1e-21
    assert len(runs) == SETTINGS["bisection_steps"] + 2
    assert len(flop.runs) == len(runs) + sum(run["reruns"] for run in runs)
    repeated = [run for run in runs if run["reruns"]]
    assert repeated and all(run["t_q"] is None or run["t_q"] <= run["window"]
                            for run in repeated)


def test_unresolved_run_stops_the_bisection_when_the_doubled_window_is_short():
    # a hover far longer than the earlier points foretell
    def stuck(d):
        return law(d) if d > 1e-15 else 10e-9

    flop = Flop(master=stuck, capture=lagged(master=stuck))
    with pytest.raises(Unresolved, match="bisection.*and again"):
        balance_point(flop, 1, SETTINGS, LAUNCH)
    assert len(flop.runs) < SETTINGS["bisection_steps"] + 2
    assert flop.runs[-1][1] == pytest.approx(2 * flop.runs[-2][1])


def test_stopped_transient_stops_the_bisection():
    def stopped(offset, window):
        raise SpiceError("analysis ended at 1.2e-09 before 3.4e-09")
    with pytest.raises(MetastabilityError, match="stopped"):
        balance_point(stopped, 1, SETTINGS, LAUNCH)


# runs on a known side

def test_unresolved_sweep_run_is_repeated_once_with_a_doubled_window():
    flop = Flop()
    offset = DELTA0 + 1e-15
    result, window, attempt = resolve(flop, offset, 0.6 * law(1e-15), 1, True, SETTINGS)
    assert attempt == 1 and window == pytest.approx(1.2 * law(1e-15))
    assert result.resolution() == pytest.approx(law(1e-15) + LAG)
    assert result.master_resolution() == pytest.approx(law(1e-15))
    with pytest.raises(Unresolved):
        resolve(flop, offset, 0.4 * law(1e-15), 1, True, SETTINGS)
    assert len(flop.runs) == 4


def test_run_on_the_wrong_side_raises():
    with pytest.raises(MetastabilityError, match="other side"):
        resolve(Flop(), DELTA0 - 1e-15, 1e-8, 1, True, SETTINGS)


# failing sides from the hold-and-release runs

def release(fails_high, fails_low, lag_high=47e-12, lag_low=-40e-12):
    runs = [{"value": 1, "fails": fails_high, "lag": lag_high if fails_high else None},
            {"value": 0, "fails": fails_low, "lag": lag_low if fails_low else None}]
    return {"runs": runs}


@pytest.mark.parametrize("fails_high, fails_low, level, expected", [
    (True, False, 1, {"capture": 47e-12}),
    (True, False, 0, {"other": 47e-12}),
    (False, True, 1, {"other": -40e-12}),
    (False, True, 0, {"capture": -40e-12}),
    (True, True, 1, {"capture": 47e-12, "other": -40e-12}),
    (True, True, 0, {"capture": -40e-12, "other": 47e-12}),
])
def test_failing_sides_follow_the_failing_final_value(fails_high, fails_low, level, expected):
    found = metastability.failing_sides(level, release(fails_high, fails_low))
    assert found == expected


@pytest.mark.parametrize("level", [0, 1])
def test_release_in_which_neither_value_fails_raises(level):
    with pytest.raises(MetastabilityError, match="neither final value"):
        metastability.failing_sides(level, release(False, False))


def test_release_runs_ending_on_one_value_raise():
    runs = {"runs": [{"value": 1, "fails": True, "lag": 1e-12},
                     {"value": 1, "fails": False, "lag": None}]}
    with pytest.raises(MetastabilityError, match="0 and 1"):
        metastability.failing_sides(1, runs)


RELEASE = 2.6e-9


def release_waveform(final, hover, lag, t_master=3.6e-9, stop=5.2e-9):
    """Output and master difference of a hold-and-release run: the output sits at hover until
    the release and moves to its final rail lag after the master pair passes half VDD."""
    time = np.linspace(0.0, stop, 10401)
    master = np.where(time < RELEASE, 0.0,
                      np.clip((time - t_master) / 100e-12 * 0.5 * VDD + 0.5 * VDD, 0.0, VDD))
    at = t_master + lag
    output = np.where(time < at - 50e-12, hover,
                      np.where(time > at + 50e-12, final,
                               hover + (final - hover) * (time - at + 50e-12) / 100e-12))
    sign = 1 if final > 0.5 * VDD else -1
    return time, output, sign * master


@pytest.mark.parametrize("final, hover, lag", [(VDD, 0.0003, 47.14e-12), (0.0, 0.9613, -40.39e-12),
                                               (VDD, 0.5052, -79.8e-12)])
def test_release_whose_output_crosses_fails_with_its_lag(final, hover, lag):
    found = metastability.release_outcome(*release_waveform(final, hover, lag), RELEASE, VDD,
                                          SETTINGS)
    assert found["value"] == (1 if final else 0) and found["fails"] is True
    assert found["t_master"] == pytest.approx(3.6e-9, abs=1e-15)
    # the output's ramp passes half VDD this far from its middle
    early = 100e-12 * ((0.5 * VDD - hover) / (final - hover) - 0.5)
    assert found["lag"] == pytest.approx(lag + early, abs=1e-15)
    assert found["hover"] == pytest.approx(hover)


@pytest.mark.parametrize("final, hover", [(0.0, 0.0003), (VDD, 0.9613), (0.0, 0.5052)])
def test_release_whose_output_does_not_cross_holds(final, hover):
    found = metastability.release_outcome(*release_waveform(final, hover, 47e-12), RELEASE, VDD,
                                          SETTINGS)
    assert found["fails"] is False and found["lag"] is None and found["t_q"] is None


def test_release_run_with_no_master_crossing_raises():
    time, output, master = release_waveform(VDD, 0.0003, 47e-12)
    # the pair is already apart at the release and never crosses half VDD after it
    master = np.full_like(master, VDD)
    with pytest.raises(MetastabilityError, match="no crossing after the release"):
        metastability.release_outcome(time, output, master, RELEASE, VDD, SETTINGS)


@pytest.mark.parametrize("garble, message", [
    (lambda t, q, m: (t, np.where(t > 5e-9, 0.5 * VDD, q), m), "between"),
    (lambda t, q, m: (t, q, m * 0.4), "apart at the end"),
    (lambda t, q, m: (t, q, np.where(t > 4e-9, np.nan, m)), "non-finite"),
    (lambda t, q, m: (t, q[:-1], m), "points"),
    (lambda t, q, m: (t[t < 2e-9], q[t < 2e-9], m[t < 2e-9]), "outside the run"),
])
def test_garbled_release_run_raises(garble, message):
    waveform = garble(*release_waveform(VDD, 0.0003, 47e-12))
    with pytest.raises(MetastabilityError, match=message):
        metastability.release_outcome(*waveform, RELEASE, VDD, SETTINGS)


class StoppedBench:
    """A bench whose transients stop early, with the balance steps before them faked."""

    def __init__(self):
        self.cell = SimpleNamespace(name="sg13g2_dfrbp_1")
        self.vdd = VDD
        self.settings = {"balance": {"start_v": 1e-8, "step_ps": 0.5}}

    def load_params(self, loads):
        return {"Q": loads.get("Q", 1e-15)}

    def run(self, params, stop, step):
        raise SpiceError(f"analysis ended at 3.1e-09 before {stop:.4e}")


def test_release_run_that_ends_early_raises(monkeypatch):
    monkeypatch.setattr(metastability.balance, "load_deck", lambda bench, pair: 1)
    monkeypatch.setattr(metastability.balance, "find_equilibrium",
                        lambda bench, params, pair: (0.6004, 0.5891))
    monkeypatch.setattr(metastability.balance, "release",
                        lambda bench, params, pair, forced, offset: {"tau": 65.6e-12})
    with pytest.raises(MetastabilityError, match="release .* analysis ended"):
        metastability.release_runs(StoppedBench(), ("net6", "net4"), "Q", 4e-15, SETTINGS)


# one edge end to end

CAPTURE_FAILS = {"capture": LAG}


def test_edge_whose_capture_side_fails():
    flop = Flop()
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["rejected"] is None and result["deep"] == []
    assert set(fits) == {"capture"}
    assert result["sides"]["other"] == {"fails": False, "events": False}
    assert all(row["t_q"] is None for row in result["sweep"]["other"])
    assert result["sides"]["capture"]["lag"] == result["lag"] == LAG
    assert fits["capture"].tau == pytest.approx(TAU, rel=1e-9)
    assert fits["capture"].a == pytest.approx(A + LAG, rel=1e-9)
    assert all(row["t_res"] == pytest.approx(row["t_master"] + LAG)
               for row in result["sweep"]["capture"])
    assert result["windows"] == {"capture": pytest.approx(math.exp((A + LAG - TCQ0) / TAU),
                                                          rel=1e-9)}
    assert result["window"] == result["windows"]["capture"]
    assert result["unseen"]["error"] < 0.1e-12
    assert result["q_check"]["error"] < 0.1e-12
    assert [point["d"] for point in result["q_check"]["sides"]["capture"]["points"]] == \
        pytest.approx([10 ** -19, 10 ** -18.5])
    assert all(fits["capture"].d_min < row["d"] < fits["capture"].d_max
               for row in result["unseen"]["sides"]["capture"]["points"])
    json.dumps(result)


def test_edge_whose_other_side_fails_with_late_returns_only_when_deep():
    # the output returns through 50 percent on the other side only from 2e-19 s, so the
    # claim needs the deeper sweep, and the capture side goes as deep for its bound
    def returns(d):
        return law(d) + LAG if d < 2e-19 else None

    flop = Flop(capture=lambda d: np.minimum(law(d), 1266e-12), other=returns)
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, {"other": LAG})
    assert result["rejected"] is None and result["deep"] == ["other", "capture"]
    assert set(fits) == {"other"}
    assert fits["other"].d_max == pytest.approx(1e-19, rel=1e-2)
    assert fits["other"].d_min == pytest.approx(1e-22, rel=1e-2)
    assert fits["other"].points == 7 and fits["other"].region_points >= 8
    assert result["sides"]["capture"] == {"fails": False, "events": True,
                                          "bound": pytest.approx(1266e-12)}
    for side in SIDES:
        assert min(row["d"] for row in result["sweep"][side]) == pytest.approx(1e-22, rel=1e-2)
    points = result["q_check"]["sides"]["other"]["points"]
    assert [point["d"] for point in points] == pytest.approx([1e-22, 10 ** -21.5], rel=1e-2)
    assert len(result["bisection"]) == SETTINGS["bisection_steps_deep"] + 2


def returning(first):
    """The output on the failing side crosses on t_master plus the lag from first down."""
    return lambda d: law(d) + LAG if d < first * 1.01 else None


def test_edge_whose_output_returns_at_too_few_points_is_rejected_with_its_figures():
    # Q on the failing side crosses only at the two deepest runs, while Q on the capture side
    # keeps moving later down to the deepest run
    flop = Flop(capture=lambda d: law(d) - 100e-12, other=returning(10 ** -21.5))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, {"other": LAG})
    assert not fits and "unseen" not in result and "q_check" not in result
    assert re.fullmatch(
        r"other side: the output crosses within 5 percent or 2 ps of the law fitted on t_master "
        r"plus the lag \(tau 65\.\d\d ps, [-.e\d]+ to 1e-22 s\) at 2 consecutive points "
        r"\(3\.16e-22 to 1e-22 s\), at least 3 needed; it makes no crossing at 21 of 23 "
        r"points and misses by up to 0\.\d\d ps or 0\.\d\d percent where it crosses",
        result["rejected"]), result["rejected"]
    deepest = min(row["d"] for row in result["sweep"]["capture"])
    assert deepest == pytest.approx(1e-22, rel=1e-2)
    assert result["sides"]["capture"]["bound"] == pytest.approx(law(deepest) - 100e-12)


def test_edge_whose_output_returns_at_three_points_claims_them():
    # one decade, which holds two unseen offsets
    flop = Flop(capture=lambda d: law(d) - 100e-12, other=returning(1e-21))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, {"other": LAG})
    assert result["rejected"] is None
    claim = fits["other"]
    assert claim.points == 3 and claim.region_points >= 8
    assert (claim.d_min, claim.d_max) == (pytest.approx(1e-22, rel=1e-2),
                                          pytest.approx(1e-21, rel=1e-2))
    assert (result["d_min"], result["d_max"]) == (claim.d_min, claim.d_max)
    unseen = result["unseen"]
    assert [row["d"] for row in unseen["sides"]["other"]["points"]] == \
        pytest.approx([10 ** -21.25, 10 ** -21.75], rel=1e-6)
    assert unseen["output_missing"] == 0 and unseen["output_error"] < 0.1e-12
    assert [point["d"] for point in result["q_check"]["sides"]["other"]["points"]] == \
        pytest.approx([1e-22, 10 ** -21.5], rel=1e-2)

    # the window check measures the law on its region, not on the claim
    check = result["window_check"]
    shortest, longest = law(claim.region_d_max) + LAG, law(claim.region_d_min) + LAG
    assert check["t1"] == pytest.approx(shortest + 0.25 * (longest - shortest), rel=1e-3)
    assert check["t2"] == pytest.approx(shortest + 0.75 * (longest - shortest), rel=1e-3)


def test_edge_whose_output_never_crosses_on_its_failing_side_is_rejected():
    flop = Flop(capture=lambda d: None)
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["deep"] == ["capture", "other"]
    assert re.fullmatch(
        r"capture side: the output crosses within 5 percent or 2 ps of the law fitted on "
        r"t_master plus the lag \(tau 65\.\d\d ps, [-.e\d]+ to [-.e\d]+ s\) at 0 "
        r"consecutive points, at least 3 needed; it makes no crossing at 23 of 23 points",
        result["rejected"]), result["rejected"]
    assert "q_check" not in result and "unseen" not in result


@pytest.mark.parametrize("shift, follows", [(-4e-12, True), (4e-12, True), (80e-12, False),
                                            (-80e-12, False)])
def test_output_off_the_lag_at_the_deepest_runs_ends_the_claim(shift, follows):
    # the output's crossing moves by shift at the two deepest runs only; at about 1.35 ns the
    # bound is 5 percent, 67 ps, so an output that misses leaves those runs out of the claim
    def output(d):
        return law(d) + LAG + (shift if d < 4e-19 else 0.0)

    result, fits = measure_edge(Flop(capture=output), 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert fits["capture"].d_min == pytest.approx(1e-19 if follows else 1e-18, rel=1e-2)
    check = result["q_check"]
    assert check["error"] == pytest.approx(abs(shift) if follows else 0.0, abs=0.2e-12)
    assert metastability.fit.unseen_within(check["error"], check["error_relative"], SETTINGS)


def test_check_of_the_output_needs_a_crossing_at_the_deepest_runs_of_the_claim():
    side_fit = metastability.fit.SideFit(A + LAG, TAU, 3, 1e-21, 1e-20, TAU, TAU, 0.0, 8,
                                         1e-19, 1e-15)
    rows = [{"d": d, "t_q": law(d) + LAG, "t_master": law(d)}
            for d in (1e-19, 10 ** -19.5, 1e-20, 10 ** -20.5, 1e-21, 10 ** -21.5)]
    check = metastability.q_check(side_fit, rows, 2)
    assert [point["d"] for point in check["points"]] == pytest.approx([1e-21, 10 ** -20.5])
    assert check["error"] < 1e-15

    # a run of the claim without a crossing, or a claim of fewer runs
    rows[4]["t_q"] = None
    assert metastability.q_check(side_fit, rows, 2) is None
    assert metastability.q_check(side_fit, rows[:3] + rows[4:], 2) is None


@pytest.mark.parametrize("failing, bounded", [("capture", "other"), ("other", "capture")])
def test_bounded_side_is_swept_as_deep_as_the_failing_side(failing, bounded):
    # the failing side's output follows only from 2e-19 s, so that side is swept to 1e-22 s,
    # and the bounded side's output keeps moving later down to there
    def follows(d):
        return law(d) + LAG if d < 2e-19 else None

    outputs = {failing: follows, bounded: lambda d: law(d) - 100e-12}
    flop = Flop(capture=outputs["capture"], other=outputs["other"])
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, {failing: LAG})
    assert result["rejected"] is None and set(fits) == {failing}
    assert result["deep"] == [failing, bounded]
    depths = {side: min(row["d"] for row in result["sweep"][side]) for side in SIDES}
    assert depths == {side: pytest.approx(1e-22, rel=1e-2) for side in SIDES}
    assert result["sides"][bounded]["bound"] == pytest.approx(law(depths[bounded]) - 100e-12)


def test_bounded_side_of_an_edge_fitted_at_the_usual_depth_stays_there():
    flop = Flop(capture=lagged(), other=lambda d: law(d) - 100e-12)
    result, _ = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["deep"] == []
    deepest = min(row["d"] for row in result["sweep"]["other"])
    assert deepest == pytest.approx(1e-19, rel=1e-2)
    assert result["sides"]["other"]["bound"] == pytest.approx(law(deepest) - 100e-12)


def unseen_offset(d):
    """Whether d lies between two sweep offsets, at 10^(-k/2 - 1/4) s."""
    return 0.4 < (-2 * math.log10(d)) % 1 < 0.6


def edge_misses(result):
    from bumtbf import kit, model

    found = {"cell": "sg13g2_dfrbp_1", "tcq0": TCQ0, "edges": {"rise": result, "fall": result}}
    return model.judge(found, {"tau": TAU}, kit.load_settings())["rise"]


def test_unseen_offset_without_an_output_crossing_fails_the_gate_with_its_figure():
    # the output crosses at every sweep offset, and at no unseen offset deeper than 1e-17 s
    def output(d):
        return None if unseen_offset(d) and d < 1e-17 else law(d) + LAG

    result, fits = measure_edge(Flop(capture=output), 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["rejected"] is None
    unseen = result["unseen"]
    assert unseen["offsets"] == len(unseen["sides"]["capture"]["points"]) == 16
    assert unseen["output_missing"] == 4
    assert unseen["error"] < 0.2e-12 and unseen["output_error"] < 0.2e-12
    assert edge_misses(result) == [
        f"sg13g2_dfrbp_1 data rise: the output makes no crossing at 4 of 16 unseen points and "
        f"misses the fit by up to {unseen['output_error'] * 1e12:.2f} ps or "
        f"{unseen['output_error_relative'] * 100:.2f} percent where "
        f"it crosses"]


@pytest.mark.parametrize("share, passes", [(0.049, True), (0.051, False)])
def test_output_off_the_law_at_the_unseen_offsets_only(share, passes):
    # t_master plus the lag stays on the law, the output's own crossing moves at the unseen
    # offsets only
    def output(d):
        time = law(d) + LAG
        return time / (1 - share) if unseen_offset(d) else time

    result, _ = measure_edge(Flop(capture=output), 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    # the law is fitted on the deepest 8 points and claimed over all 17, so the shallow
    # unseen offsets lie a little off it
    unseen = result["unseen"]
    assert unseen["error"] < 0.2e-12 and unseen["output_missing"] == 0
    assert unseen["output_error_relative"] == pytest.approx(share, abs=5e-4)
    misses = edge_misses(result)
    assert (misses == []) is passes
    if not passes:
        assert misses == [
            f"sg13g2_dfrbp_1 data rise: the output's last crossing missed the fit at the unseen "
            f"points by up to {unseen['output_error'] * 1e12:.2f} ps or "
            f"{unseen['output_error_relative'] * 100:.2f} percent"]


def side_check(error, relative, missing, offsets):
    return {"output_error": error, "output_error_relative": relative,
            "output_missing": missing, "offsets": offsets}


@pytest.mark.parametrize("order", [1, -1])
def test_output_figures_of_an_edge_take_the_worst_of_its_sides_either_way(order):
    # the larger error in ps and the larger share come from two sides, and a side that never
    # crosses adds only its count
    checks = [side_check(30e-12, 0.021, 0, 7), side_check(12e-12, 0.043, 1, 6),
              side_check(None, None, 5, 5)][::order]
    assert metastability.worst_output(checks) == {
        "output_error": 30e-12, "output_error_relative": 0.043, "output_missing": 6,
        "offsets": 18}
    assert metastability.worst_output(checks[-1:] if order == 1 else checks[:1]) == \
        side_check(None, None, 5, 5)


def test_run_with_no_master_crossing_stops_the_edge():
    flop = Flop(master=lambda d: None if 1e-14 > d > 1e-16 else law(d))
    with pytest.raises(MetastabilityError, match="master pair makes no crossing"):
        measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)


def curving(settle, amplitude, length, start=300e-12):
    """Resolution times whose slope per decade, settle + amplitude exp(-(x - 11) / length)
    at x decades below 1 s, curves down to settle with depth."""
    def resolution(d):
        x = np.log10(1 / np.asarray(d)) - 11
        return start + (settle * x + amplitude * length * (1 - np.exp(-x / length))) * 1e-12
    return resolution


def test_edge_with_no_region_even_when_swept_deeper_is_rejected_with_its_figures():
    # the slope keeps curving: no 8 points lie within 3 percent of their median even at 1e-22 s
    master = curving(135, 105, 6)
    flop = Flop(master=master, capture=lagged(master=master))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert not fits
    assert result["deep"] == ["capture", "other"]
    assert "log region holds" in result["rejected"] and "capture side" in result["rejected"]
    assert "unseen" not in result and "tau" not in result
    for side in SIDES:
        assert len(result["sweep"][side]) == SETTINGS["k_deep"] - SETTINGS["k_first"] + 1
        assert min(row["d"] for row in result["sweep"][side]) == pytest.approx(1e-22, rel=1e-2)
    assert len(result["bisection"]) == SETTINGS["bisection_steps_deep"] + 2


def test_side_that_converges_only_when_swept_deeper():
    # 240 ps per decade at 1e-11 s, 137 at 1e-19 s and 135 below: the law holds only deep
    master = curving(135, 105, 2)
    flop = Flop(master=master, capture=lagged(master=master))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["rejected"] is None and result["deep"] == ["capture", "other"]
    # the steepest run that qualifies reaches past the usual depth
    assert fits["capture"].d_min < 1e-19
    assert result["tau"] == pytest.approx(135e-12 / math.log(10), rel=3e-2)
    assert len(result["bisection"]) == SETTINGS["bisection_steps_deep"] + 2
    assert abs(result["delta0"] - DELTA0) < 1e-24
    # the rows of the first sweep are measured again from the finer balance point
    assert all(row["d"] == pytest.approx(abs(row["offset"] - result["delta0"]), rel=1e-9)
               for row in result["sweep"]["capture"])
    assert min(row["d"] for row in result["unseen"]["sides"]["capture"]["points"]) < 1e-19


def test_edge_fitted_at_the_usual_depth_is_not_swept_deeper():
    result, fits = measure_edge(Flop(), 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["deep"] == []
    assert len(result["bisection"]) == SETTINGS["bisection_steps"] + 2
    assert len(result["sweep"]["capture"]) == SETTINGS["k_last"] - SETTINGS["k_first"] + 1


def test_bounded_side_is_judged_on_its_output():
    # the output makes its move 411 ps after the edge whatever the offset, from 1e-15 s down,
    # while the master pair follows its law
    flop = Flop(capture=lambda d: np.minimum(law(d, a=-1.9e-9), 411e-12), other=lagged())
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, {"other": LAG})
    assert result["sides"]["capture"] == {"fails": False, "events": True,
                                          "bound": pytest.approx(411e-12)}
    assert set(fits) == {"other"} and set(result["windows"]) == {"other"}
    assert result["window"] == pytest.approx(math.exp((A + LAG - TCQ0) / TAU), rel=1e-9)


def test_output_law_that_curves_is_fitted_at_its_steepest_run():
    # the slope shrinks by 0.35 percent at each half decade: 8 points agree, and the
    # shallowest 8 are the steepest
    rate = math.log(0.9965) / (math.log(10) / 2)

    def curved(d):
        x = -np.log(d) - 22 * math.log(10) / 2
        return LAUNCH + TAU * np.expm1(rate * x) / rate

    flop = Flop(master=curved, capture=lagged(master=curved))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    assert result["rejected"] is None
    assert fits["capture"].region_points == 8
    assert fits["capture"].region_d_max == pytest.approx(1e-11, rel=1e-6)


@pytest.mark.parametrize("taus, lags", [((65e-12, 60e-12), (47e-12, -40e-12)),
                                        ((60e-12, 65e-12), (-40e-12, 47e-12))])
def test_edge_whose_both_sides_fail_takes_the_larger_tau_and_sums_windows(taus, lags):
    masters = [lambda d, tau=tau: law(d, tau=tau) for tau in taus]
    flop = Flop(master=lambda d: None, capture=lagged(lags[0], masters[0]),
                other=lagged(lags[1], masters[1]))
    # each side's master pair follows its own law
    flop.master = lambda d, flop=flop: None
    sides = {"capture": lags[0], "other": lags[1]}

    def run(offset, window):
        captured = offset > DELTA0
        flop.master = masters[0] if captured else masters[1]
        return Flop.__call__(flop, offset, window)

    result, fits = measure_edge(run, 1, SETTINGS, LAUNCH, TCQ0, sides)
    assert result["rejected"] is None and set(fits) == {"capture", "other"}
    assert result["tau"] == pytest.approx(65e-12, rel=1e-9)
    steeper = "capture" if taus[0] > taus[1] else "other"
    assert result["side"] == steeper and result["lag"] == 47e-12
    windows = {side: math.exp((A + lag - TCQ0) / tau)
               for side, tau, lag in zip(("capture", "other"), taus, lags)}
    assert result["windows"] == {side: pytest.approx(value, rel=1e-9)
                                 for side, value in windows.items()}
    assert result["window"] == pytest.approx(sum(windows.values()), rel=1e-9)
    assert set(result["unseen"]["sides"]) == set(result["q_check"]["sides"]) == {"capture", "other"}
    assert (result["d_min"], result["d_max"]) == (fits[steeper].d_min, fits[steeper].d_max)


# launching delay

CELL = SimpleNamespace(name="sg13g2_dfrbp_1", state=("IQ", "IQN"),
                       pins={"Q": SimpleNamespace(function="IQ"),
                             "Q_N": SimpleNamespace(function="IQN")})


@pytest.mark.parametrize("output, rise, fall", [("Q", 203e-12, 182e-12), ("Q_N", 182e-12, 203e-12)])
def test_launching_delay_follows_the_output_edge(monkeypatch, output, rise, fall):
    monkeypatch.setattr(metastability.delay, "load_deck", lambda bench: None)
    monkeypatch.setattr(metastability.delay, "measure_point",
                        lambda bench, transition, load, pin: {"cell_rise": 203e-12,
                                                              "cell_fall": 182e-12})
    bench = SimpleNamespace(cell=CELL)
    assert launching_delays(bench, 50e-12, 4e-15, output) == {"rise": rise, "fall": fall}


@pytest.mark.parametrize("value", [-1e-12, 0.0, math.nan])
def test_launching_delay_that_is_not_positive_raises(monkeypatch, value):
    monkeypatch.setattr(metastability.delay, "load_deck", lambda bench: None)
    monkeypatch.setattr(metastability.delay, "measure_point",
                        lambda bench, transition, load, pin: {"cell_rise": 203e-12,
                                                              "cell_fall": value})
    with pytest.raises(MetastabilityError, match="not positive"):
        launching_delays(SimpleNamespace(cell=CELL), 50e-12, 4e-15, "Q")


# the bisection on the cell

BISECTION = """
import json, sys
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure import capture, metastability
from bumtbf.spice import Session

session = Session(sys.argv[1], kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", sys.argv[1], session=session)
settings = bench.settings["metastability"]
transition, load = settings["transition_ps"] * 1e-12, settings["load_ff"] * 1e-15
capture.load_deck(bench)

def run_offset(offset, window):
    return capture.run(bench, (0, 0, 1), transition, transition, offset, window, load,
                       family="metastability")

launch = run_offset(1.5e-9, 1e-9).delay(1)
delta0, bracket, runs = metastability.balance_point(run_offset, 1, settings, launch)
print(json.dumps({"launch": launch, "delta0": delta0, "bracket": bracket, "runs": runs}))
"""


@pytest.fixture(scope="module")
def rising_bisection(tmp_path_factory):
    # libngspice loads once per process, so the cell runs in a process of its own
    run_dir = tmp_path_factory.mktemp("metastability")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", BISECTION, str(run_dir)], env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.splitlines()[-1])


def test_bisection_on_sg13g2_dfrbp_1_rising_data(rising_bisection):
    result = rising_bisection
    low, high = result["bracket"]
    assert high - low < 1e-21
    assert len(result["runs"]) == SETTINGS["bisection_steps"] + 2
    assert result["launch"] > 0

    # the deepest captures hover: the search closed in on the balance point itself
    latest = max(run["t_q"] for run in result["runs"] if run["captured"])
    assert latest > result["launch"] + 20 * TAU


def test_rising_balance_point_matches_the_trial_figure(rising_bisection):
    # 136.2 ps was read with the data ramp placed half a clock ramp (41.7 ps) late, which is
    # 94.5 ps in this offset (clock 50 percent minus data 50 percent)
    assert abs(rising_bisection["delta0"] - 94.5e-12) < 2e-12


# window check

def test_window_check_measures_the_law_by_hand():
    result, fits = measure_edge(Flop(), 1, SETTINGS, LAUNCH, TCQ0, CAPTURE_FAILS)
    check = result["window_check"]
    region = fits["capture"]
    shortest, longest = law(region.region_d_max) + LAG, law(region.region_d_min) + LAG
    assert check["t1"] == pytest.approx(shortest + 0.25 * (longest - shortest), rel=1e-12)
    assert check["t2"] == pytest.approx(shortest + 0.75 * (longest - shortest), rel=1e-12)

    # the offset that resolves at t is exp((A + LAG - t) / TAU) from the balance point
    for width, time in zip(check["widths"], (check["t1"], check["t2"])):
        assert width == pytest.approx(math.exp((A + LAG - time) / TAU), rel=2e-3)
    assert check["tau"] == pytest.approx(TAU, rel=1e-3)
    assert check["window"] == pytest.approx(math.exp((A + LAG - TCQ0) / TAU), rel=1e-2)
    assert check["window"] == pytest.approx(result["window"], rel=1e-2)


@pytest.mark.parametrize("lags", [(47e-12, -40e-12), (-40e-12, 47e-12)])
def test_window_check_sums_the_sides(lags):
    flop = Flop(capture=lagged(lags[0]), other=lagged(lags[1]))
    sides = {"capture": lags[0], "other": lags[1]}
    result, _ = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0, sides)
    check = result["window_check"]
    for width, time in zip(check["widths"], (check["t1"], check["t2"])):
        expected = sum(math.exp((A + lag - time) / TAU) for lag in lags)
        assert width == pytest.approx(expected, rel=2e-3)


def test_window_search_without_a_bracket_raises():
    flop = Flop(master=lambda d: np.minimum(law(d), 411e-12))
    side_fit = metastability.fit.SideFit(A + LAG, TAU, 8, 1e-19, 1e-16, TAU, TAU, 0.0, 8,
                                         1e-19, 1e-16)
    with pytest.raises(MetastabilityError, match="no bracket"):
        metastability.width_at(flop, 1, DELTA0, "capture", side_fit, LAG, 600e-12, [], LAUNCH,
                               SETTINGS)


def test_window_search_past_its_cap_raises():
    side_fit = metastability.fit.SideFit(A + LAG, TAU, 8, 1e-19, 1e-16, TAU, TAU, 0.0, 8,
                                         1e-19, 1e-16)
    capped = dict(SETTINGS, window_check_max_evaluations=3)
    with pytest.raises(MetastabilityError, match="cap of 3"):
        metastability.width_at(Flop(), 1, DELTA0, "capture", side_fit, LAG, 800e-12, [], LAUNCH,
                               capped)
    found, count = metastability.width_at(Flop(), 1, DELTA0, "capture", side_fit, LAG, 800e-12,
                                          [], LAUNCH, SETTINGS)
    assert found == pytest.approx(math.exp((A + LAG - 800e-12) / TAU), rel=2e-3)
    assert 3 < count <= SETTINGS["window_check_max_evaluations"]


def test_bisection_windows_follow_the_pair_where_the_output_stops():
    # a latch's output makes its move at 411 ps on the capture side while its pair hovers,
    # and returns late on the other side: the pair's times must draw the windows
    flop = Flop(capture=lambda d: np.minimum(law(d, a=-1.9e-9), 411e-12), other=lagged())
    bracket = SETTINGS["bracket_ps"] * 1e-12
    delta0, _, runs = metastability.bisect(flop, 1, SETTINGS, LAUNCH, -bracket, bracket,
                                           SETTINGS["bisection_steps_deep"], [])
    assert abs(delta0 - DELTA0) < 1e-24
    assert max(run["t_q"] for run in runs if run["captured"]) == pytest.approx(411e-12)
    assert max(run["window"] for run in runs) > law(1e-22)


# the hold-and-release runs on the cell

RELEASE_RUNS = """
import json, sys
from bumtbf import kit, netlist
from bumtbf.bench import Bench
from bumtbf.measure import capture, metastability
from bumtbf.spice import Session

session = Session(sys.argv[1], kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", sys.argv[1], session=session)
settings = bench.settings["metastability"]
pair = netlist.latch_pair(bench.netlist, bench.data_pin)
found = metastability.release_runs(bench, pair, capture.output_pin(bench),
                                   settings["load_ff"] * 1e-15, settings)
print(json.dumps(found))
"""

# Read from the samples of the release towards a final high, 0.5 ps apart: Q passes 0.6 V
# between 3644.4885 ps (0.591837 V) and 3644.9885 ps (0.602370 V), and the pair difference
# between 3597.4885 ps (0.598221 V) and 3597.9885 ps (0.601845 V).
HAND_Q = 3644.4885e-12 + 0.5e-12 * (0.6 - 0.591837) / (0.602370 - 0.591837)
HAND_MASTER = 3597.4885e-12 + 0.5e-12 * (0.6 - 0.598221) / (0.601845 - 0.598221)


@pytest.fixture(scope="module")
def dfrbp_release(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("release")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PDK="ihp-sg13g2")
    done = subprocess.run([sys.executable, "-c", RELEASE_RUNS, str(run_dir)], env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.splitlines()[-1])


def test_release_of_sg13g2_dfrbp_1_fails_high(dfrbp_release):
    values = {run["value"]: run for run in dfrbp_release["runs"]}
    assert values[1]["fails"] and not values[0]["fails"]
    # the hover reads as a low at Q
    assert max(run["hover"] for run in dfrbp_release["runs"]) < 0.01
    assert dfrbp_release["hold"] == pytest.approx(40 * dfrbp_release["tau"])
    assert metastability.failing_sides(1, dfrbp_release) == {"capture": values[1]["lag"]}
    assert metastability.failing_sides(0, dfrbp_release) == {"other": values[1]["lag"]}


def test_lag_of_sg13g2_dfrbp_1_matches_a_hand_reading(dfrbp_release):
    high = next(run for run in dfrbp_release["runs"] if run["value"] == 1)
    assert abs(high["t_q"] - HAND_Q) < 1e-12
    assert abs(high["t_master"] - HAND_MASTER) < 1e-12
    assert abs(high["lag"] - (HAND_Q - HAND_MASTER)) < 1e-12


# a lag 50 ps off, planted in a copy of the package

LAG_FAULT = ROOT / "tests" / "faults" / "lag_plus_50ps.patch"
PLANTED = """
import json, sys
sys.path.append(sys.argv[1])
import test_metastability as case
from bumtbf import fit
from bumtbf.measure import metastability

tau, a = float(sys.argv[2]), float(sys.argv[3])
lag = 47.14e-12
found = metastability.release_outcome(*case.release_waveform(case.VDD, 0.0003, lag),
                                      case.RELEASE, case.VDD, case.SETTINGS)
release = {"runs": [found, {"value": 0, "fails": False, "lag": None}]}
lags = metastability.failing_sides(1, release)


def master(d):
    return case.law(d, a=a, tau=tau)


flop = case.Flop(master=master, capture=case.lagged(lag, master))
result, _ = metastability.measure_edge(flop, 1, case.SETTINGS, case.LAUNCH, case.TCQ0, lags)
found = {"lag": lags["capture"], "rejected": result["rejected"]}
if result["rejected"] is None:
    check = result["q_check"]
    found.update(error=check["error"],
                 within=fit.unseen_within(check["error"], check["error_relative"],
                                          case.SETTINGS),
                 deepest=max(point["t_q"] for point in check["sides"]["capture"]["points"]))
print(json.dumps(found))
"""


def planted_q_check(tmp_path, patch, tau, a):
    """The edge's rejection, or its check of the output at the deepest runs, run by a copy of
    the package with patch applied, on a flop whose output lags its master pair by 47.14 ps."""
    shutil.copytree(ROOT / "bumtbf", tmp_path / "bumtbf",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", PLANTED, str(ROOT / "tests"), repr(tau),
                           repr(a)], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.splitlines()[-1])


# 20 ps of tau puts the deepest runs near 0.6 ns, where 5 percent is 30 ps
SHORT = (20e-12, 200e-12 - 20e-12 * math.log(1e11))


def test_lag_50_ps_off_fails_the_check_of_the_output(tmp_path):
    found = planted_q_check(tmp_path, None, *SHORT)
    assert found["rejected"] is None and found["within"] is True
    assert found["deepest"] < 0.65e-9

    # with the fault the output follows the law of t_master plus the lag nowhere, so nothing
    # is claimed
    found = planted_q_check(tmp_path / "planted", LAG_FAULT, *SHORT)
    assert re.match(r"capture side: the output crosses within 5 percent or 2 ps of the law "
                    r"fitted on t_master plus the lag \(tau [\d.]+ ps, [-.e\d]+ to [-.e\d]+ s\) "
                    r"at 0 consecutive points", found["rejected"]), found["rejected"]
    worst = re.search(r"misses by up to ([\d.]+) ps", found["rejected"])
    assert float(worst[1]) == pytest.approx(50, abs=0.1)


@pytest.mark.xfail(strict=True, reason="listed on signoff/pending as "
                                       "open:check:q_check_lag_resolution")
def test_lag_50_ps_off_fails_the_check_at_the_resolution_times_of_the_cells(tmp_path):
    # the cells' deepest runs end 1.3 to 1.8 ns after the edge, where 5 percent is 65 to 90 ps
    found = planted_q_check(tmp_path, LAG_FAULT, TAU, A)
    assert found["rejected"] is not None or not found["within"]
