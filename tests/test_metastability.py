import json
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bumtbf.measure import metastability
from bumtbf.measure.metastability import (MetastabilityError, Unresolved, balance_point,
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


@dataclass
class Fake:
    final_value: float
    t_res: float = None
    vdd: float = VDD
    t_master: float = None
    master_difference: float = None

    def final(self):
        return self.final_value

    def resolution(self):
        return self.t_res

    def master_resolution(self):
        return self.t_master

    def master_final(self):
        return self.master_difference


class Flop:
    """A capture with a balance point at threshold, resolving as law(distance).

    A run whose window ends before its resolution time ends unresolved. The capture side
    makes a late transition, and the other side a late return where other is given.
    """

    def __init__(self, level=1, threshold=DELTA0, resolution=law, floor=LAUNCH, other=None,
                 master=None):
        self.level, self.threshold, self.floor = level, threshold, floor
        self.resolution, self.other, self.master = resolution, other, master
        self.runs = []

    def __call__(self, offset, window):
        self.runs.append((offset, window))
        distance = abs(offset - self.threshold)
        captured = offset > self.threshold
        law_of_side = self.resolution if captured or self.other is None else self.other
        t_res = max(self.floor, float(law_of_side(distance))) if distance else math.inf
        t_master = float(self.master(distance)) if self.master and distance else None
        if t_res > window:
            return Fake(0.5 * VDD)
        if captured:
            return Fake(self.level * VDD, t_res, t_master=t_master)
        return Fake((1 - self.level) * VDD, None if self.other is None else t_res,
                    t_master=t_master)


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
    flop = Flop(resolution=lambda d: law(d) if d > 1e-15 else law(d) + 800e-12)
    delta0, _, runs = balance_point(flop, 1, SETTINGS, LAUNCH)
    assert abs(delta0 - DELTA0) < 1e-21
    assert len(runs) == SETTINGS["bisection_steps"] + 2
    assert len(flop.runs) == len(runs) + sum(run["reruns"] for run in runs)
    repeated = [run for run in runs if run["reruns"]]
    assert repeated and all(run["t_res"] is None or run["t_res"] <= run["window"]
                            for run in repeated)


def test_unresolved_run_stops_the_bisection_when_the_doubled_window_is_short():
    # a hover far longer than the earlier points foretell
    flop = Flop(resolution=lambda d: law(d) if d > 1e-15 else 10e-9)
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
    assert result.resolution() == pytest.approx(law(1e-15))
    with pytest.raises(Unresolved):
        resolve(flop, offset, 0.4 * law(1e-15), 1, True, SETTINGS)
    assert len(flop.runs) == 4


def test_run_on_the_wrong_side_raises():
    with pytest.raises(MetastabilityError, match="other side"):
        resolve(Flop(), DELTA0 - 1e-15, 1e-8, 1, True, SETTINGS)


# one edge end to end

def test_edge_with_events_on_the_capture_side_only():
    flop = Flop()
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert result["rejected"] is None
    assert set(fits) == {"capture"}
    assert result["sides"]["other"] == {"events": False}
    assert all(row["t_res"] is None for row in result["sweep"]["other"])
    assert fits["capture"].tau == pytest.approx(TAU, rel=1e-3)
    assert result["windows"] == {"capture": pytest.approx(math.exp((A - TCQ0) / TAU), rel=1e-2)}
    assert result["window"] == result["windows"]["capture"]
    assert result["unseen"]["passed"]
    assert all(fits["capture"].d_min < row["d"] < fits["capture"].d_max
               for row in result["unseen"]["sides"]["capture"]["points"])
    json.dumps(result)


def curving(settle, amplitude, length, start=300e-12):
    """Resolution times whose slope per decade, settle + amplitude exp(-(x - 11) / length)
    at x decades below 1 s, curves down to settle with depth."""
    def resolution(d):
        x = np.log10(1 / np.asarray(d)) - 11
        return start + (settle * x + amplitude * length * (1 - np.exp(-x / length))) * 1e-12
    return resolution


def test_edge_with_no_region_even_when_swept_deeper_is_rejected_with_its_figures():
    # the slope keeps curving: no 8 points lie within 3 percent of their median even at 1e-22 s
    flop = Flop(resolution=curving(135, 105, 6))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert not fits
    assert result["deep"] == ["capture"]
    assert "log region holds" in result["rejected"] and "capture side" in result["rejected"]
    assert "unseen" not in result and "tau" not in result
    assert len(result["sweep"]["capture"]) == SETTINGS["k_deep"] - SETTINGS["k_first"] + 1
    assert len(result["bisection"]) == SETTINGS["bisection_steps_deep"] + 2
    assert min(row["d"] for row in result["sweep"]["capture"]) == pytest.approx(1e-22, rel=1e-2)


def test_side_that_converges_only_when_swept_deeper():
    # 240 ps per decade at 1e-11 s, 137 at 1e-19 s and 135 below: the law holds only deep
    flop = Flop(resolution=curving(135, 105, 2))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert result["rejected"] is None and result["deep"] == ["capture"]
    # the steepest run that qualifies reaches past the usual depth
    assert fits["capture"].d_min < 1e-19
    assert result["tau"] == pytest.approx(135e-12 / math.log(10), rel=3e-2)
    assert len(result["bisection"]) == SETTINGS["bisection_steps_deep"] + 2
    assert abs(result["delta0"] - DELTA0) < 1e-24
    # the rows of the first sweep are measured again from the finer balance point
    assert all(row["d"] == pytest.approx(abs(row["offset"] - result["delta0"]), rel=1e-9)
               for row in result["sweep"]["capture"])
    assert result["unseen"]["passed"]
    assert min(row["d"] for row in result["unseen"]["sides"]["capture"]["points"]) < 1e-19


def test_edge_fitted_at_the_usual_depth_is_not_swept_deeper():
    result, fits = measure_edge(Flop(), 1, SETTINGS, LAUNCH, TCQ0)
    assert result["deep"] == []
    assert len(result["bisection"]) == SETTINGS["bisection_steps"] + 2
    assert len(result["sweep"]["capture"]) == SETTINGS["k_last"] - SETTINGS["k_first"] + 1


@pytest.mark.parametrize("bounded_side", ["capture", "other"])
def test_saturating_side_is_bounded_beside_a_fitted_side(bounded_side):
    # the output makes its move 411 ps after the edge whatever the offset, from 1e-15 s down
    def saturating(d):
        return np.minimum(law(d, a=-1.9e-9), 411e-12)

    laws = {"capture": law, "other": law}
    laws[bounded_side] = saturating
    flop = Flop(resolution=laws["capture"], other=laws["other"])
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert result["rejected"] is None and result["deep"] == []
    assert result["sides"][bounded_side] == {"events": True, "bounded": pytest.approx(411e-12)}
    fitted = "other" if bounded_side == "capture" else "capture"
    assert set(fits) == {fitted} and set(result["windows"]) == {fitted}
    assert result["window"] == pytest.approx(math.exp((A - TCQ0) / TAU), rel=1e-2)


def test_edge_whose_sides_are_all_bounded_is_rejected():
    flop = Flop(resolution=lambda d: np.minimum(law(d), 411e-12))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert not fits and "bounded" in result["rejected"]


def test_master_pair_tau_is_fitted_on_the_region_of_the_output():
    # the master pair diverges with its own law; its tau is fitted over the output's region
    flop = Flop(master=lambda d: law(d, a=-1.6e-9, tau=70e-12))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert result["tau"] == pytest.approx(TAU, rel=1e-3)
    assert result["tau_master"] == pytest.approx(70e-12, rel=1e-3)
    assert result["sides"]["capture"]["master"]["tau"] == result["tau_master"]


def test_output_law_that_curves_is_fitted_at_its_steepest_run():
    # the slope shrinks by 0.35 percent at each half decade: 8 points agree, and the
    # shallowest 8 are the steepest
    rate = math.log(0.9965) / (math.log(10) / 2)

    def curved(d):
        x = -np.log(d) - 22 * math.log(10) / 2
        return LAUNCH + TAU * np.expm1(rate * x) / rate

    result, fits = measure_edge(Flop(resolution=curved), 1, SETTINGS, LAUNCH, TCQ0)
    assert result["rejected"] is None
    assert fits["capture"].points == 8
    assert fits["capture"].d_max == pytest.approx(1e-11, rel=1e-6)


@pytest.mark.parametrize("taus", [(65e-12, 60e-12), (60e-12, 65e-12)])
def test_edge_with_events_on_both_sides_takes_the_larger_tau_and_sums_windows(taus):
    flop = Flop(resolution=lambda d: law(d, tau=taus[0]), other=lambda d: law(d, tau=taus[1]))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    assert result["rejected"] is None and set(fits) == {"capture", "other"}
    assert result["tau"] == pytest.approx(65e-12, rel=1e-3)
    assert fits["capture"].tau == pytest.approx(taus[0], rel=1e-3)
    windows = [math.exp((A - TCQ0) / tau) for tau in taus]
    assert result["window"] == pytest.approx(sum(windows), rel=1e-2)
    assert set(result["unseen"]["sides"]) == {"capture", "other"}
    steeper = "capture" if taus[0] > taus[1] else "other"
    assert result["side"] == steeper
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
    latest = max(run["t_res"] for run in result["runs"] if run["captured"])
    assert latest > result["launch"] + 20 * TAU


def test_rising_balance_point_matches_the_trial_figure(rising_bisection):
    # 136.2 ps was read with the data ramp placed half a clock ramp (41.7 ps) late, which is
    # 94.5 ps in this offset (clock 50 percent minus data 50 percent)
    assert abs(rising_bisection["delta0"] - 94.5e-12) < 2e-12


# window check

def test_window_check_measures_the_law_by_hand():
    result, fits = measure_edge(Flop(), 1, SETTINGS, LAUNCH, TCQ0)
    check = result["window_check"]
    region = fits["capture"]
    shortest, longest = law(region.d_max), law(region.d_min)
    assert check["t1"] == pytest.approx(shortest + 0.25 * (longest - shortest), rel=1e-12)
    assert check["t2"] == pytest.approx(shortest + 0.75 * (longest - shortest), rel=1e-12)

    # the offset that resolves at t is exp((A - t) / TAU) from the balance point
    for width, time in zip(check["widths"], (check["t1"], check["t2"])):
        assert width == pytest.approx(math.exp((A - time) / TAU), rel=2e-3)
    assert check["tau"] == pytest.approx(TAU, rel=1e-3)
    assert check["window"] == pytest.approx(math.exp((A - TCQ0) / TAU), rel=1e-2)
    assert check["window"] == pytest.approx(result["window"], rel=1e-2)


@pytest.mark.parametrize("taus", [(65e-12, 60e-12), (60e-12, 65e-12)])
def test_window_check_sums_the_sides(taus):
    flop = Flop(resolution=lambda d: law(d, tau=taus[0]), other=lambda d: law(d, tau=taus[1]))
    result, fits = measure_edge(flop, 1, SETTINGS, LAUNCH, TCQ0)
    check = result["window_check"]
    for width, time in zip(check["widths"], (check["t1"], check["t2"])):
        expected = sum(math.exp((A - time) / tau) for tau in taus)
        assert width == pytest.approx(expected, rel=2e-3)


def test_window_search_without_a_bracket_raises():
    flop = Flop(resolution=lambda d: np.minimum(law(d), 411e-12))
    side_fit = metastability.fit.SideFit(A, TAU, 8, 1e-19, 1e-16, TAU, TAU, 0.0)
    with pytest.raises(MetastabilityError, match="no bracket"):
        metastability.width_at(flop, 1, DELTA0, "capture", side_fit, 600e-12, [], LAUNCH,
                               SETTINGS)


def test_window_search_past_its_cap_raises():
    side_fit = metastability.fit.SideFit(A, TAU, 8, 1e-19, 1e-16, TAU, TAU, 0.0)
    capped = dict(SETTINGS, window_check_max_evaluations=3)
    with pytest.raises(MetastabilityError, match="cap of 3"):
        metastability.width_at(Flop(), 1, DELTA0, "capture", side_fit, 800e-12, [], LAUNCH,
                               capped)
    found, count = metastability.width_at(Flop(), 1, DELTA0, "capture", side_fit, 800e-12, [],
                                          LAUNCH, SETTINGS)
    assert found == pytest.approx(math.exp((A - 800e-12) / TAU), rel=2e-3)
    assert 3 < count <= SETTINGS["window_check_max_evaluations"]


def test_bisection_windows_follow_the_pair_where_the_output_stops():
    # a latch's output makes its move at 411 ps on the capture side while its pair hovers,
    # and returns late on the other side: the pair's times must draw the windows
    flop = Flop(resolution=lambda d: np.minimum(law(d, a=-1.9e-9), 411e-12), other=law,
                master=law)
    bracket = SETTINGS["bracket_ps"] * 1e-12
    delta0, _, runs = metastability.bisect(flop, 1, SETTINGS, LAUNCH, -bracket, bracket,
                                           SETTINGS["bisection_steps_deep"], [])
    assert abs(delta0 - DELTA0) < 1e-24
    assert max(run["t_res"] for run in runs if run["captured"]) == pytest.approx(411e-12)
    assert max(run["window"] for run in runs) > law(1e-22)
