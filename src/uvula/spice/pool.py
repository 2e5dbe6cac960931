# ---------------------------------------------------------------------------
# pool.py: parallel ngspice jobs with progress lines
# ---------------------------------------------------------------------------

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait

from . import session


def default_workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


class Runner:
    """Runs sessions from many threads, at most `workers` ngspice processes at once."""

    def __init__(self, run_root, workers=None, out=sys.stdout):
        self.run_root = run_root
        self.workers = default_workers() if workers is None else workers
        if self.workers < 1:
            raise ValueError("need at least one worker")
        self.out = out
        self.slots = threading.Semaphore(self.workers)
        self.lock = threading.Lock()
        self.failed = threading.Event()
        self.done = 0
        self.cpu_seconds = 0.0
        self.start = time.monotonic()
        self.sessions = []

    def _one(self, item):
        with self.slots:
            if self.failed.is_set():
                raise RuntimeError("stopped after another job failed")
            try:
                session.run(item, self.run_root)
            except BaseException:
                self.failed.set()
                raise
        with self.lock:
            self.done += 1
            self.cpu_seconds += item.cpu_seconds
            self.sessions.append(item)
            print(f"[{self.done}] {item.label} done, {item.cpu_seconds:.1f} CPU s, "
                  f"{time.monotonic() - self.start:.0f} s elapsed", file=self.out, flush=True)
        return item

    def run_many(self, items):
        """Runs the sessions and returns them in order; the first failure is raised."""
        if len(items) == 1:
            return [self._one(items[0])]
        with ThreadPoolExecutor(max_workers=len(items)) as executor:
            futures = [executor.submit(self._one, item) for item in items]
            wait(futures)
        for future in futures:
            if future.exception() is not None and not isinstance(future.exception(), RuntimeError):
                raise future.exception()
        for future in futures:
            if future.exception() is not None:
                raise future.exception()
        return [future.result() for future in futures]
