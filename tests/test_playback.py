import math
import signal
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from bumtbf.check import playback
from bumtbf.check.playback import PlaybackError, distances, judge, predicted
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
    status, lines, left = signalled(tmp_path, ["bumtbf.check.playback", str(SAMPLE), "--cells",
                                               CELL], "bumtbf_playback_*/capture.sp",
                                    signal.SIGTERM)
    assert status == 128 + signal.SIGTERM, lines
    assert lines == ["playback: interrupted by SIGTERM, its temporary run folder removed"]
    assert left == []
