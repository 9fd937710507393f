import math
import signal
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from bumtbf.check import playback
from bumtbf.check.playback import (PlaybackError, distances, failing_side, judge, play_edge,
                                   predicted)
from bumtbf.measure import metastability
from bumtbf.measure.metastability import MetastabilityError
from test_check_constraints import SAMPLE, making_session, refused, signalled

with open(Path(__file__).resolve().parents[1] / "bumtbf" / "settings.toml", "rb") as handle:
    SETTINGS = tomllib.load(handle)["metastability"]

EDGE = SimpleNamespace(tau=64.6e-12, window=7.19e-12, min_offset=1e-19, max_offset=3.16e-16)
TCQ0 = 203.5e-12


def test_prediction_by_hand():
    # 203.5 ps + 64.6 ps ln(7.19e-12 / 1e-17) = 203.5 + 64.6 * 13.4856 = 1074.67 ps
    assert predicted(EDGE, TCQ0, 1e-17) == pytest.approx(1074.67e-12, abs=0.01e-12)


def test_offsets_lie_inside_the_written_range():
    found = distances(EDGE, SETTINGS)
    assert found == sorted(found, reverse=True)
    assert all(EDGE.min_offset < d < EDGE.max_offset for d in found)
    assert len(found) == 7
    with pytest.raises(PlaybackError, match="no unseen offset"):
        distances(SimpleNamespace(tau=EDGE.tau, window=EDGE.window, min_offset=1.8e-16,
                                  max_offset=3.1e-16), SETTINGS)


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False)])
def test_percent_bound(share, passed):
    simulated = 1e-9
    result = judge([(1e-17, simulated, simulated * (1 + share))], SETTINGS)
    assert result["passed"] is passed
    assert result["error_relative"] == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("error, passed", [(1.9e-12, True), (2.1e-12, False)])
def test_floor_of_two_ps(error, passed):
    result = judge([(1e-17, 30e-12, 30e-12 - error)], SETTINGS)
    assert result["passed"] is passed
    assert result["bound"] == pytest.approx(2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_reported_in_either_order(order):
    points = [(1e-16, 1e-9, 1.01e-9), (1e-18, 1.2e-9, 1.3e-9)][::order]
    result = judge(points, SETTINGS)
    assert result["distance"] == 1e-18 and not result["passed"]
    assert result["error"] == pytest.approx(0.1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_point_without_a_late_transition_fails(order):
    points = [(1e-16, 1e-9, 1.0e-9), (1e-18, None, 1.3e-9)][::order]
    result = judge(points, SETTINGS)
    assert not result["passed"] and result["missing"] == 1 and result["distance"] == 1e-18


@pytest.mark.parametrize("points", [[], [(1e-17, math.nan, 1e-9)], [(1e-17, 1e-9, -1e-9)],
                                    [(0.0, 1e-9, 1e-9)], [(1e-17, "1e-9", 1e-9)]])
def test_garbled_points_fail(points):
    with pytest.raises(PlaybackError):
        judge(points, SETTINGS)


# the failing side of each edge, from the hold-and-release runs on the kit's netlist

def release(failing):
    """Release runs whose final values in failing cross 50 percent after the release."""
    return {"runs": [{"value": value, "fails": value in failing,
                      "lag": lag if value in failing else None}
                     for value, lag in ((1, 47.14e-12), (0, -12.6e-12))]}


@pytest.mark.parametrize("failing, rise, fall", [
    # capture ends at the new data level, the other side at the old one
    ((1,), "capture", "other"),
    ((0,), "other", "capture"),
])
def test_failing_side_of_each_edge(failing, rise, fall):
    found = release(failing)
    assert failing_side("rise", found) == rise
    assert failing_side("fall", found) == fall
    found["runs"].reverse()
    assert (failing_side("rise", found), failing_side("fall", found)) == (rise, fall)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_both_sides_failing_is_an_error(edge):
    with pytest.raises(PlaybackError, match=f"data {edge}: both sides fail"):
        failing_side(edge, release((0, 1)))


@pytest.mark.parametrize("runs", [
    release(())["runs"],
    [dict(run, value=1) for run in release((1,))["runs"]],
    release((1,))["runs"][:1],
])
def test_release_without_one_failing_side_of_two_values_is_an_error(runs):
    with pytest.raises(MetastabilityError):
        failing_side("rise", {"runs": runs})


# playback of one edge: t_master of the kit's netlist plus the written lag

class Played:
    """Stands in for the bisection and the sweep, which need a simulator."""

    def __init__(self, masters, outputs=None):
        self.masters = masters
        self.outputs = outputs
        self.sides = []

    def bisect(self, run_offset, level, settings, floor, low, high, steps, runs):
        runs.append({"offset": 1e-12, "distance": 1e-12, "t_q": 400e-12, "t_master": 350e-12,
                     "captured": True, "window": 1e-9, "reruns": 0})
        return 94.6e-12, (94.6e-12, 94.6e-12), runs

    def sweep(self, run_offset, level, delta0, distances, side, points, floor, settings):
        self.sides.append(side)
        outputs = self.outputs(distances) if self.outputs else [None] * len(distances)
        return [{"d": d, "t_q": output, "t_master": master}
                for d, master, output in zip(distances, self.masters(distances), outputs)], 0


LAGGED = SimpleNamespace(tau=EDGE.tau, window=EDGE.window, min_offset=EDGE.min_offset,
                         max_offset=EDGE.max_offset, lag=-12.6e-12)


def play(monkeypatch, masters, side="other", outputs=None):
    played = Played(masters, outputs or (lambda found: on_the_model(found, lag=0.0)))
    monkeypatch.setattr(metastability, "bisect", played.bisect)
    monkeypatch.setattr(metastability, "sweep", played.sweep)
    result = play_edge(None, "fall", LAGGED, TCQ0, side, ("net6", "net4"), SETTINGS)
    assert played.sides == [side]
    return result


def on_the_model(found, share=0.0, lag=LAGGED.lag):
    """Times that give the written model's time once lag is added, the deepest point off it
    by share of its simulated time."""
    times = [predicted(LAGGED, TCQ0, d) for d in found]
    deepest = found.index(min(found))
    times[deepest] /= 1 - share
    return [time - lag for time in times]


def test_playback_adds_the_written_lag_to_t_master(monkeypatch):
    result = play(monkeypatch, on_the_model)
    assert result["passed"] and result["lagged"]["error"] < 1e-18
    assert result["output"]["passed"] and result["output"]["error"] < 1e-18
    assert (result["edge"], result["side"], result["points"]) == ("fall", "other", 7)

    # t_master alone, the model's time, comes out one lag off
    result = play(monkeypatch, lambda found: [predicted(LAGGED, TCQ0, d) for d in found])
    assert result["lagged"]["error"] == pytest.approx(12.6e-12, rel=1e-6)


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_playback_holds_the_lagged_time_to_the_bound(monkeypatch, share, passed):
    result = play(monkeypatch, lambda found: on_the_model(found, share), "capture")
    assert result["passed"] is passed and result["lagged"]["passed"] is passed
    assert result["output"]["passed"]
    assert result["lagged"]["error_relative"] == pytest.approx(abs(share), rel=1e-6)
    assert result["lagged"]["distance"] == min(distances(LAGGED, SETTINGS))


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_playback_holds_the_output_to_the_bound(monkeypatch, share, passed):
    # t_master plus the lag on the model, the output's own crossing off it at the deepest point
    result = play(monkeypatch, on_the_model, "capture",
                  lambda found: on_the_model(found, share, lag=0.0))
    assert result["passed"] is passed and result["output"]["passed"] is passed
    assert result["lagged"]["passed"]
    assert result["output"]["error_relative"] == pytest.approx(abs(share), rel=1e-6)
    assert result["output"]["distance"] == min(distances(LAGGED, SETTINGS))


@pytest.mark.parametrize("missing", [0, -1])
def test_playback_without_a_master_crossing_fails(monkeypatch, missing):
    def masters(found):
        times = on_the_model(found)
        times[missing] = None
        return times
    result = play(monkeypatch, masters)
    assert not result["passed"] and result["lagged"]["missing"] == 1
    assert result["lagged"]["distance"] == distances(LAGGED, SETTINGS)[missing]


@pytest.mark.parametrize("missing", [0, -1])
def test_playback_without_an_output_crossing_fails(monkeypatch, missing):
    # t_master plus the lag follows the model, as on falling data of sg13g2_dfrbp_1
    def outputs(found):
        times = on_the_model(found, lag=0.0)
        times[missing] = None
        return times
    result = play(monkeypatch, on_the_model, outputs=outputs)
    assert result["lagged"]["passed"] and result["lagged"]["error"] < 1e-18
    assert not result["passed"] and result["output"]["missing"] == 1
    assert result["output"]["distance"] == distances(LAGGED, SETTINGS)[missing]


def test_playback_lines_name_both_times():
    passed = {"distance": 1e-17, "error": 1.2e-12, "bound": 45e-12, "error_relative": 0.0013,
              "passed": True}
    missing = {"distance": 1e-17, "error": math.inf, "bound": 0.0, "error_relative": math.inf,
               "passed": False, "missing": 2}
    assert playback.summary(passed, "the output", "the output") == (
        "the output worst error 1.20 ps (0.13%) at 1e-17 s, bound 45.00 ps")
    assert playback.summary(missing, "t_master plus the lag", "the master pair") == (
        "the master pair makes no crossing at 2 of them, where the model predicts a resolution")


# bad arguments, refused before any run

CELL = "sg13g2_dfrbp_1"


def refuse_session(*args):
    raise AssertionError("a bad input reached the simulator")


@pytest.mark.parametrize("cells, message", [
    ("", "--cells '' is empty, a comma-separated list of cell names is expected"),
    (f"{CELL},,sg13g2_dlhq_1", f"--cells '{CELL},,sg13g2_dlhq_1' holds an empty name, "
                               f"a comma-separated list of cell names is expected"),
    (f"{CELL},", f"--cells '{CELL},' holds an empty name"),
    ("sg13g2_nocell_1", "unknown cell 'sg13g2_nocell_1', not in the kit's netlist "),
])
def test_cells_refused_by_name(monkeypatch, capsys, cells, message):
    monkeypatch.setattr(playback, "Session", refuse_session)
    error = refused(playback.main, [str(SAMPLE), "--cells", cells], capsys)
    assert error.startswith("playback: cannot run: ") and message in error, error


@pytest.mark.parametrize("corner, message", [
    ("slow", "has nom_voltage 1.2, corner slow has 1.08"),
    ("fast", "has nom_voltage 1.2, corner fast has 1.32")])
def test_liberty_of_another_corner_refused(monkeypatch, capsys, corner, message):
    monkeypatch.setattr(playback, "Session", refuse_session)
    error = refused(playback.main, [str(SAMPLE), "--cells", CELL, "--corner", corner], capsys)
    assert message in error, error


@pytest.mark.parametrize("old, new, message", [
    ("nom_temperature : 25;", "nom_temperature : -40;", "has nom_temperature -40, corner typ "
                                                         "has 25"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.32;", "has nom_voltage 1.32, corner typ has 1.2")])
def test_liberty_of_another_corner_refused_at_typ(tmp_path, monkeypatch, capsys, old, new,
                                                  message):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / "other.lib"
    path.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(playback, "Session", refuse_session)
    error = refused(playback.main, [str(path), "--cells", CELL], capsys)
    assert message in error, error


def test_run_dir_that_is_a_file_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "afile").write_text("kept\n")
    monkeypatch.setattr(playback, "Session", making_session)
    monkeypatch.chdir(tmp_path)
    error = refused(playback.main, [str(SAMPLE), "--cells", CELL, "--run-dir", "afile"], capsys)
    assert "--run-dir afile is a file, a folder is expected" in error, error
    assert (tmp_path / "afile").read_text() == "kept\n"


def test_signal_ends_playback_and_removes_its_run_folder(tmp_path):
    # the sample cell that carries a model
    status, lines, left = signalled(tmp_path, ["bumtbf.check.playback", str(SAMPLE), "--cells",
                                               "sg13g2_dlhq_1"], "bumtbf_playback_*/capture.sp",
                                    signal.SIGTERM)
    assert status == 128 + signal.SIGTERM, lines
    assert lines == ["playback: interrupted by SIGTERM, its temporary run folder removed"]
    assert left == []
