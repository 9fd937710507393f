import contextlib
import ctypes
import importlib
import multiprocessing
import os
import signal
import threading
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import kit, store
from .bench import Bench
from .measure import constraint, latch
from .spice import Session

SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
PR_SET_PDEATHSIG = 1

_worker = {}


class Interrupted(RuntimeError):
    def __init__(self, signal_number):
        super().__init__(f"interrupted by {signal.Signals(signal_number).name}")
        self.signal_number = signal_number


def _poll(parent):
    while os.getppid() == parent:
        time.sleep(1)
    os._exit(1)


def end_with_parent(parent):
    """Ask the kernel to kill this process when the thread of the parent that started it ends."""
    libc = ctypes.CDLL(None, use_errno=True)
    libc.prctl.argtypes = [ctypes.c_int] + [ctypes.c_ulong] * 4
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

    # the parent may have ended before the signal was asked for
    if os.getppid() != parent:
        os._exit(1)


def _watch(parent):
    """End this worker when the main process ends, however it ends."""
    end_with_parent(parent)

    # The kernel sends the signal when the thread that started the worker ends. That is the
    # main thread here (submit starts the workers with the spawn method), and the poll covers
    # a worker started by any other thread.
    threading.Thread(target=_poll, args=(parent,), daemon=True).start()


def _start(slots, build, parent):
    _watch(parent)

    # a terminal sends ctrl-c and hang-up to the whole process group, and the main process
    # alone acts on them and ends the workers
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGHUP, signal.SIG_IGN)

    # one folder, one libngspice instance and one thread for each worker
    _worker["run_dir"] = Path(build) / "runs" / f"worker{slots.get()}"
    _worker["parent"] = parent


def _session():
    if "session" not in _worker:
        _worker["session"] = Session(_worker["run_dir"], kit.pdk_root(),
                                     kit.kit_path("spiceinit"))
    return _worker["session"]


def measure(bench, family):
    """The family's result for the bench's cell and corner. A latch is timed at its enable."""
    is_latch = bench.cell.kind == "latch"
    if family in store.CONSTRAINT_PARTS:
        run_part = latch.run_part if is_latch else constraint.run_part
        return run_part(bench, *store.CONSTRAINT_PARTS[family])
    if family == "delay" and is_latch:
        return latch.run_delay(bench)
    if family in store.RELEASES:
        return constraint.run_release(bench, store.RELEASES[family])
    return importlib.import_module(f"bumtbf.measure.{family}").run(bench)


def _save(path, record):
    # a worker that outlived its main process must leave no file for the next char to take
    parent = _worker["parent"]
    if os.getppid() != parent:
        raise RuntimeError(f"main process {parent} is gone, {path} not written")
    return store.write(path, record)


def _unit(cell, corner, family, build, expected_hash):
    started = time.time()
    bench = Bench.create(cell, corner, _worker["run_dir"], session=_session())
    result = measure(bench, family)
    record = {"cell": cell, "corner": corner, "family": family, "hash": expected_hash,
              "runs": bench.runs, "seconds": round(time.time() - started, 1), "result": result}
    _save(store.family_path(build, corner, cell, family), record)
    return record


def _interrupt(signal_number, frame):
    # a second signal must not break into the teardown
    for number in SIGNALS:
        signal.signal(number, signal.SIG_IGN)
    raise Interrupted(signal_number)


@contextlib.contextmanager
def interruptible():
    """SIGINT, SIGTERM and SIGHUP raise Interrupted within, and their handlers are put back."""
    previous = {number: signal.signal(number, _interrupt) for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


@contextlib.contextmanager
def held():
    """Hold SIGINT, SIGTERM and SIGHUP back until the block has run."""
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


def _stop(pool, units, build):
    # shutdown forgets the processes and the manager thread, so they are taken first
    processes = list((pool._processes or {}).values())
    manager = pool._executor_manager_thread
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.terminate()
    for process in processes:
        process.join()

    # Python 3.11 wakes a manager thread at exit, and one still closing its pipe then raises
    # "handle is closed", so it is joined here once its workers are gone
    if manager is not None:
        manager.join()

    # a worker ended between writing and renaming leaves its partial file
    for cell, corner, family, _ in units:
        path = store.family_path(build, corner, cell, family)
        path.with_name(path.name + ".partial").unlink(missing_ok=True)


def run_units(units, build, jobs):
    """Run (cell, corner, family, hash) units on at most one worker for each unit.

    A failed unit is reported, never replaced. SIGINT, SIGTERM or SIGHUP cancels the queued
    units, ends the workers and raises Interrupted.
    """
    if not units:
        return [], []
    jobs = min(jobs, len(units))
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    build = str(Path(build).resolve())
    context = multiprocessing.get_context("spawn")
    slots = context.SimpleQueue()
    for index in range(jobs):
        slots.put(index)
    failures = []
    done = []

    with interruptible(), ProcessPoolExecutor(max_workers=jobs, mp_context=context,
                                              initializer=_start,
                                              initargs=(slots, build, os.getpid())) as pool:
        try:
            futures = {pool.submit(_unit, *unit[:3], build, unit[3]): unit for unit in units}
            for future in as_completed(futures):
                cell, corner, family, _ = futures[future]
                try:
                    record = future.result()
                    done.append(record)
                    print(f"{cell} {corner} {family}: {record['runs']} runs, "
                          f"{record['seconds']} s", flush=True)
                except Exception as error:
                    failures.append((cell, corner, family, error))
                    print(f"{cell} {corner} {family}: FAILED: {error}", flush=True)
                    traceback.print_exception(error)
        except BaseException:
            _stop(pool, units, build)
            raise
    return done, failures
