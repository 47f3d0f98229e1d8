# ------------------------------------------------------------------
# executor.py : map jobs over a pool of worker processes
# ------------------------------------------------------------------
import multiprocessing
import os
import pickle
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from itertools import islice
from pathlib import Path

# Keep at most this many jobs in flight beyond one per worker. A worker then
# finds its next job queued, and after a failure no job past the window has
# been handed to the pool.
JOBS_AHEAD = 2

# interval of the parent check in a worker
PARENT_POLL_S = 0.2


@dataclass(frozen=True)
class WorkerContext:
    run_dir: Path
    worker:  int


class JobError(RuntimeError):
    """A job raised in a worker; the original exception is the cause."""

    def __init__(self, index, job, error):
        self.index = index
        self.job   = job
        self.error = error
        super().__init__(f"job {index} {job!r} failed: {type(error).__name__}: {error}")


# ------------------------------------------------------------------
# Worker side
# ------------------------------------------------------------------
_context = None


def _make_context(root, worker):
    run_dir = Path(root) / f"worker-{worker}"
    run_dir.mkdir(parents=True, exist_ok=True)
    return WorkerContext(run_dir=run_dir, worker=worker)


def _watch_parent(parent):
    # Poll the parent pid rather than set PR_SET_PDEATHSIG, because that signal
    # follows the thread that spawned the worker, not the parent process.
    while os.getppid() == parent:
        time.sleep(PARENT_POLL_S)
    os._exit(1)


def _start_worker(root, numbers, parent):
    global _context
    threading.Thread(target=_watch_parent, args=(parent,), name="parent watch",
                     daemon=True).start()
    _context = _make_context(root, numbers.get())


def _run_one(function, job):
    return function(job, _context)


def local_context(root):
    return _make_context(root, 0)


# ------------------------------------------------------------------
# Parent side
# ------------------------------------------------------------------
def progress_printer(label):
    def report(done, total):
        print(f"  {label}: {done}/{total} jobs", flush=True)
    return report


def run_jobs(function, jobs, workers=None, root="build/runs", progress=None):
    jobs = list(jobs)
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise ValueError(f"workers must be a whole number of at least 1, got {workers!r}")
    try:
        pickle.dumps(function)
    except Exception as error:
        raise TypeError(f"job function {function!r} cannot be sent to a worker process "
                        f"(it must be defined at module level): {error}") from error
    if not jobs:
        return []

    workers = min(workers, len(jobs))
    root    = Path(root).resolve()
    total   = len(jobs)

    # Spawn, never fork, because a parent that loaded libngspice would hand
    # its one instance to every child.
    spawn   = multiprocessing.get_context("spawn")
    numbers = spawn.Queue()
    for number in range(workers):
        numbers.put(number)

    results = [None] * total
    window  = workers + JOBS_AHEAD
    waiting = iter(enumerate(jobs))
    pending = {}
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=spawn, initializer=_start_worker,
                               initargs=(str(root), numbers, os.getpid()))
    try:
        done = 0
        while True:
            # top up the window
            for index, job in islice(waiting, window - len(pending)):
                pending[pool.submit(_run_one, function, job)] = index
            if not pending:
                break

            # collect in job order
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in sorted(finished, key=pending.get):
                index = pending.pop(future)
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise JobError(index, jobs[index], error) from error
                results[index] = future.result()
                done += 1
                if progress is not None:
                    progress(done, total)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        numbers.close()
        numbers.join_thread()
    return results
