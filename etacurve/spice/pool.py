"""Worker processes, each with its own libngspice and run folder."""

import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

_worker_folder = None


def _start_worker(runs_root, counter):
    global _worker_folder
    os.environ["OMP_NUM_THREADS"] = "1"
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    _worker_folder = Path(runs_root) / f"w{number}"
    _worker_folder.mkdir(parents=True, exist_ok=True)
    os.chdir(_worker_folder)


def worker_folder():
    return _worker_folder


def _timed(function, unit):
    start = time.monotonic()
    result = function(unit)
    return result, time.monotonic() - start


def run_units(function, units, jobs, runs_root, describe=str, stream=sys.stderr):
    """Run function on every unit and return the results in the order of units.

    A unit that raises keeps its exception as its result, so one failed cell
    never stops the others and is never mistaken for a measurement.
    """
    units = list(units)
    results = [None] * len(units)
    if not units:
        return results

    runs_root = Path(runs_root).resolve()
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    # A fresh process per unit: libngspice loads the model library more slowly each time it is
    # loaded again in one process (13 s, then 33 s, then 55 s for the same deck).
    with ProcessPoolExecutor(
        max_workers=max(1, min(jobs, len(units))),
        mp_context=context,
        initializer=_start_worker,
        initargs=(str(runs_root), counter),
        max_tasks_per_child=1,
    ) as executor:
        futures = {executor.submit(_timed, function, unit): index for index, unit in enumerate(units)}
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            try:
                results[index], seconds = future.result()
                status = f"done in {seconds:.1f} s"
                if isinstance(results[index], dict):
                    results[index]["unit_seconds"] = seconds
            except Exception as error:
                results[index] = error
                status = f"failed: {error}"
            print(f"[{done}/{len(units)}] {describe(units[index])} {status}", file=stream, flush=True)
    return results
