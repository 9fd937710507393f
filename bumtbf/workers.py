import importlib
import multiprocessing
import os
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import kit, store
from .bench import Bench
from .spice import Session

_worker = {}


def _start(slots, build):
    # one folder, one libngspice instance and one thread for each worker
    index = slots.get()
    run_dir = Path(build) / "runs" / f"worker{index}"
    _worker["session"] = Session(run_dir, kit.pdk_root(), kit.kit_path("spiceinit"))
    _worker["run_dir"] = run_dir


def _unit(cell, corner, family, build, expected_hash):
    started = time.time()
    bench = Bench.create(cell, corner, _worker["run_dir"], session=_worker["session"])
    result = importlib.import_module(f"bumtbf.measure.{family}").run(bench)
    record = {"cell": cell, "corner": corner, "family": family, "hash": expected_hash,
              "runs": bench.runs, "seconds": round(time.time() - started, 1), "result": result}
    store.write(store.family_path(build, corner, cell, family), record)
    return record


def run_units(units, build, jobs):
    """Run (cell, corner, family, hash) units; a failed unit is reported, never replaced."""
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("spawn")
    slots = context.Manager().Queue()
    for index in range(jobs):
        slots.put(index)
    failures = []
    done = []
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context, initializer=_start,
                             initargs=(slots, str(Path(build).resolve()))) as pool:
        futures = {pool.submit(_unit, *unit[:3], str(Path(build).resolve()), unit[3]): unit
                   for unit in units}
        for future in as_completed(futures):
            cell, corner, family, _ = futures[future]
            try:
                record = future.result()
                done.append(record)
                print(f"{cell} {corner} {family}: {record['runs']} runs, {record['seconds']} s",
                      flush=True)
            except Exception as error:
                failures.append((cell, corner, family, error))
                print(f"{cell} {corner} {family}: FAILED: {error}", flush=True)
                traceback.print_exception(error)
    return done, failures
