import importlib
import multiprocessing
import os
import signal
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import kit, store
from .bench import Bench
from .measure import constraint, latch
from .spice import Session

SIGNALS = (signal.SIGINT, signal.SIGTERM)

_worker = {}


class Interrupted(RuntimeError):
    def __init__(self, signal_number):
        super().__init__(f"interrupted by {signal.Signals(signal_number).name}")
        self.signal_number = signal_number


def _start(slots, build):
    # ignore ctrl-c, which a terminal sends to the whole process group: the main process
    # alone acts on it and ends the workers
    signal.signal(signal.SIGINT, signal.SIG_IGN)

    # one folder, one libngspice instance and one thread for each worker
    index = slots.get()
    run_dir = Path(build) / "runs" / f"worker{index}"
    _worker["session"] = Session(run_dir, kit.pdk_root(), kit.kit_path("spiceinit"))
    _worker["run_dir"] = run_dir


def measure(bench, family):
    """The family's result for the bench's cell and corner; a latch is timed at its enable."""
    is_latch = bench.cell.kind == "latch"
    if family in store.CONSTRAINT_PARTS:
        run_part = latch.run_part if is_latch else constraint.run_part
        return run_part(bench, *store.CONSTRAINT_PARTS[family])
    if family == "delay" and is_latch:
        return latch.run_delay(bench)
    if family in store.RELEASES:
        return constraint.run_release(bench, store.RELEASES[family])
    return importlib.import_module(f"bumtbf.measure.{family}").run(bench)


def _unit(cell, corner, family, build, expected_hash):
    started = time.time()
    bench = Bench.create(cell, corner, _worker["run_dir"], session=_worker["session"])
    result = measure(bench, family)
    record = {"cell": cell, "corner": corner, "family": family, "hash": expected_hash,
              "runs": bench.runs, "seconds": round(time.time() - started, 1), "result": result}
    store.write(store.family_path(build, corner, cell, family), record)
    return record


def _interrupt(signal_number, frame):
    # a second signal must not break into the teardown
    for number in SIGNALS:
        signal.signal(number, signal.SIG_IGN)
    raise Interrupted(signal_number)


def _stop(pool, units, build):
    # take the processes first: shutdown forgets them
    processes = list((pool._processes or {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.terminate()
    for process in processes:
        process.join()

    # a worker ended between writing and renaming leaves its partial file
    for cell, corner, family, _ in units:
        path = store.family_path(build, corner, cell, family)
        path.with_name(path.name + ".partial").unlink(missing_ok=True)


def run_units(units, build, jobs):
    """Run (cell, corner, family, hash) units; a failed unit is reported, never replaced.

    SIGINT or SIGTERM cancels the queued units, ends the workers and raises Interrupted.
    """
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    build = str(Path(build).resolve())
    context = multiprocessing.get_context("spawn")
    slots = context.SimpleQueue()
    for index in range(jobs):
        slots.put(index)
    failures = []
    done = []

    previous = {number: signal.signal(number, _interrupt) for number in SIGNALS}
    try:
        with ProcessPoolExecutor(max_workers=jobs, mp_context=context, initializer=_start,
                                 initargs=(slots, build)) as pool:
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
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
    return done, failures
