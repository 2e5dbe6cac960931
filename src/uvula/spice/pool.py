# ---------------------------------------------------------------------------
# pool.py: parallel ngspice jobs with progress lines
# ---------------------------------------------------------------------------

import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait


def default_workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run_all(jobs, workers=None, out=sys.stdout):
    """Runs job() for each job, at most `workers` at once; the first failure stops the rest."""
    workers = default_workers() if workers is None else workers
    if workers < 1:
        raise ValueError("need at least one worker")
    total = len(jobs)
    done = 0
    start = time.monotonic()
    results = [None] * total
    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(job): i for i, job in enumerate(jobs)}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                i = futures[future]
                results[i] = future.result()
                done += 1
                label = getattr(jobs[i], "label", f"job {i}")
                cpu = getattr(results[i], "cpu_seconds", 0.0)
                print(f"[{done}/{total}] {label} done, {cpu:.1f} CPU s, "
                      f"{time.monotonic() - start:.0f} s elapsed", file=out, flush=True)
    return results
