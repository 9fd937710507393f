import contextlib
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from bumtbf import store, workers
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


# fake units, run by spawned workers that import this module

SLEEP = 4.0
# a worker ends at once by the kernel's signal, or within a second by its poll
GONE_POLLS = 40
TESTS = Path(__file__).resolve().parent


def fake_unit(cell, corner, family, build, expected_hash, seconds=0.0):
    """A unit without ngspice that marks its start, waits, and writes its family file."""
    marks = Path(build) / "started"
    marks.mkdir(parents=True, exist_ok=True)
    (marks / cell).touch()
    time.sleep(seconds)
    record = {"cell": cell, "corner": corner, "family": family, "hash": expected_hash,
              "runs": 0, "seconds": seconds, "result": {}}
    workers._save(store.family_path(build, corner, cell, family), record)
    return record


def sleeping_unit(*unit):
    return fake_unit(*unit, seconds=SLEEP)


def run_char(tmp_path, unit, argv, stdout=None, stderr=None,
             call="sys.exit(cli.main({argv!r}))"):
    """bumtbf char in a process of its own, with a fake unit in place of the measurement."""
    code = (f"import sys; sys.path.insert(0, {str(TESTS)!r})\n"
            "import test_workers\n"
            "from bumtbf import cli, workers\n"
            f"workers._unit = test_workers.{unit}\n"
            f"{call.format(argv=argv)}\n")
    return subprocess.Popen([sys.executable, "-c", code], cwd=tmp_path, env=environment(),
                            stdout=stdout or subprocess.PIPE, stderr=stderr or subprocess.PIPE,
                            text=True, start_new_session=True)


def finished(process):
    """The output of a run that must end well within a minute, its session ended anyway."""
    try:
        stdout, stderr = process.communicate(timeout=60)
    finally:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        process.wait()
    assert process.returncode == 0, stderr
    return stdout


def char_argv(build, cells, jobs):
    return ["--build", str(build), "char", "--cells", ",".join(cells), "--only", "capacitance",
            "--jobs", str(jobs)]


def test_many_jobs_start_as_many_workers_as_units(tmp_path):
    build = tmp_path / "build"
    process = run_char(tmp_path, "fake_unit", char_argv(build, CELLS[:2], 5000))
    stdout = finished(process)
    assert stdout.splitlines()[0] == "--jobs 5000 capped at 2, one worker for each unit"
    for cell in CELLS[:2]:
        assert store.family_path(build, "typ", cell, "capacitance").is_file()


def test_run_units_caps_its_workers(tmp_path):
    build = tmp_path / "build"
    call = (f"done, failures = workers.run_units(test_workers.units({CELLS[:2]!r}), "
            f"{str(build)!r}, 5000)\n"
            "print(len(done), len(failures))")
    process = run_char(tmp_path, "fake_unit", [], call=call)
    stdout = finished(process)
    assert stdout.splitlines()[-1] == "2 0"


def wait_for_start(process, build, cells):
    assert poll(lambda: process.poll() is not None
                or all((build / "started" / cell).exists() for cell in cells), START_POLLS)
    assert process.poll() is None, process.stderr.read()


@contextlib.contextmanager
def char_session(tmp_path, cells):
    build = tmp_path / "build"
    stderr = (tmp_path / "stderr").open("w")
    process = run_char(tmp_path, "sleeping_unit", char_argv(build, cells, len(cells)),
                       stdout=subprocess.DEVNULL, stderr=stderr)
    try:
        yield process, build
    finally:
        # the session holds every process of the run, orphaned or not
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        stderr.close()


def test_workers_end_with_a_killed_main_process(tmp_path):
    cells = CELLS[:2]
    with char_session(tmp_path, cells) as (process, build):
        wait_for_start(process, build, cells)
        spawned = children(process.pid)
        assert len(spawned) >= 2
        started = time.monotonic()

        process.kill()
        process.wait()
        assert poll(lambda: not any(alive(*child) for child in spawned), GONE_POLLS)

        # past the units' end: no family file appears
        time.sleep(max(0.0, SLEEP + 1 - (time.monotonic() - started)))
        assert not list((build / "char").rglob("*.json"))


def test_char_ends_on_hang_up(tmp_path):
    cells = CELLS[:2]
    with char_session(tmp_path, cells) as (process, build):
        wait_for_start(process, build, cells)
        spawned = children(process.pid)
        process.send_signal(signal.SIGHUP)
        assert poll(lambda: process.poll() is not None, END_POLLS)
        assert poll(lambda: not any(alive(*child) for child in spawned), END_POLLS)

        assert process.returncode == 128 + signal.SIGHUP
        lines = (tmp_path / "stderr").read_text().splitlines()
        assert lines == ["bumtbf char: interrupted by SIGHUP, queued units cancelled, "
                         "no partial family file left"]
        assert not list((build / "char").rglob("*.json"))
        assert not list((build / "char").rglob("*.partial"))


def test_worker_whose_parent_is_gone_writes_no_file(tmp_path, monkeypatch):
    monkeypatch.setitem(workers._worker, "parent", os.getpid())
    path = store.family_path(tmp_path, "typ", CELLS[0], "capacitance")
    with pytest.raises(RuntimeError, match="main process .* is gone"):
        workers._save(path, {"result": {}})
    assert not path.parent.exists()

    monkeypatch.setitem(workers._worker, "parent", os.getppid())
    assert workers._save(path, {"result": {}}) == path


@pytest.mark.parametrize("guard", ["_watch", "_poll"])
def test_worker_started_after_its_parent_ended_stops(guard):
    # a process is never its own parent, so its own pid stands for a parent that is gone
    code = (f"import os\nfrom bumtbf import workers\nworkers.{guard}(os.getpid())\n"
            "print('went on')\n")
    result = subprocess.run([sys.executable, "-c", code], env=environment(),
                            capture_output=True, text=True, timeout=30)
    assert (result.returncode, result.stdout, result.stderr) == (1, "", "")


def test_interrupted_run_leaves_no_manager_thread(tmp_path):
    # Python 3.11's exit hook wakes every live executor manager thread, and one that is still
    # closing its pipe then raises "handle is closed" at exit, which printed a traceback under
    # an interrupted char on a loaded machine
    build = tmp_path / "build"
    call = (f"import os, signal, threading, time\n"
            f"from concurrent.futures import process as pool_module\n"
            f"threading.Timer(2.0, os.kill, (os.getpid(), signal.SIGTERM)).start()\n"
            f"try:\n"
            f"    workers.run_units(test_workers.units({CELLS[:2]!r}), {str(build)!r}, 2)\n"
            f"except workers.Interrupted:\n"
            f"    pass\n"
            f"print(sum(isinstance(thread, pool_module._ExecutorManagerThread) and "
            f"thread.is_alive() for thread in threading.enumerate()))")
    process = run_char(tmp_path, "sleeping_unit", [], call=call)
    assert finished(process).splitlines()[-1] == "0"
