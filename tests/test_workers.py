import contextlib
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from bumtbf import store
from bumtbf.workers import Interrupted, run_units

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1"]
POLL = 0.05
# the first unit starts within about 2 s and an interrupted run ends within 0.2 s
START_POLLS = 600
END_POLLS = 100


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))


def started(build):
    # the first simulation of a unit writes the cell netlist into the worker's folder
    return (Path(build) / "runs" / "worker0" / "cell.sp").exists()


def stat(pid):
    # the fields after the command name: state first, parent second, start time 20th
    return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()


def children(pid):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = stat(entry.name)
        except OSError:
            continue
        if int(fields[1]) == pid:
            found.append((int(entry.name), fields[19]))
    return found + [child for parent, _ in found for child in children(parent)]


def alive(pid, start_time):
    try:
        fields = stat(pid)
    except OSError:
        return False
    return fields[19] == start_time and fields[0] != "Z"


def poll(condition, count):
    for _ in range(count):
        if condition():
            return True
        time.sleep(POLL)
    return condition()


def units(cells, family="capacitance"):
    return [(cell, "typ", family, store.inputs_hash(cell, "typ")) for cell in cells]


@pytest.mark.parametrize("number, group", [(signal.SIGINT, False), (signal.SIGTERM, False),
                                           (signal.SIGINT, True)],
                         ids=["sigint", "sigterm", "ctrl-c"])
def test_char_ends_on_signal(tmp_path, number, group):
    build = tmp_path / "build"
    stdout = (tmp_path / "stdout").open("w")
    stderr = (tmp_path / "stderr").open("w")
    command = [sys.executable, "-m", "bumtbf", "--build", str(build), "char",
               "--cells", ",".join(CELLS), "--only", "capacitance", "--jobs", "1"]
    process = subprocess.Popen(command, cwd=tmp_path, env=environment(), stdout=stdout,
                               stderr=stderr, start_new_session=True)
    try:
        assert poll(lambda: started(build) or process.poll() is not None, START_POLLS)
        assert process.poll() is None, (tmp_path / "stderr").read_text()
        spawned = children(process.pid)
        assert spawned

        # a terminal's ctrl-c reaches the workers too
        if group:
            os.killpg(process.pid, number)
        else:
            process.send_signal(number)
        assert poll(lambda: process.poll() is not None, END_POLLS)

        assert not list(build.rglob("*.partial"))
        for cell in CELLS[1:]:
            assert not store.family_path(build, "typ", cell, "capacitance").exists()
        assert poll(lambda: not any(alive(*child) for child in spawned), END_POLLS)

        # cli.char reports Interrupted
        lines = (tmp_path / "stderr").read_text().splitlines()
        assert process.returncode == 128 + number
        assert len(lines) == 1 and "interrupted" in lines[0].lower(), lines
    finally:
        # the session holds every process of the run, left over or not
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        stdout.close()
        stderr.close()


def test_run_units_raises_interrupted(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    before = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)}

    # the real window between store.write's two steps is too short to hit; a planted
    # partial file of the unit in flight stands in for it
    partial = store.family_path(tmp_path, "typ", CELLS[0], "capacitance")
    partial = partial.with_name(partial.name + ".partial")
    partial.parent.mkdir(parents=True)
    partial.write_text("{")

    # signal the main thread itself: a signal taken by another thread leaves the wait asleep
    main = threading.main_thread().ident

    def interrupt():
        if poll(lambda: started(tmp_path), START_POLLS):
            signal.pthread_kill(main, signal.SIGTERM)

    threading.Thread(target=interrupt, daemon=True).start()

    with pytest.raises(Interrupted) as caught:
        run_units(units(CELLS), tmp_path, 1)
    assert caught.value.signal_number == signal.SIGTERM
    assert before == {number: signal.getsignal(number) for number in before}
    assert not partial.exists()
    assert not list((tmp_path / "char").rglob("*.json"))


def test_failed_unit_leaves_the_others(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    done, failures = run_units(units(["sg13g2_dlhq_1"], "nosuch") + units(["sg13g2_dlhq_1"]),
                               tmp_path, 1)
    assert [record["family"] for record in done] == ["capacitance"]
    assert [failure[2] for failure in failures] == ["nosuch"]
    assert store.family_path(tmp_path, "typ", "sg13g2_dlhq_1", "capacitance").exists()
