# ------------------------------------------------------------------
# test_executor.py : job order, run folders and failures of the pool
# ------------------------------------------------------------------
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import psutil
import pytest

from utcorr.spice import executor
from utcorr.spice.executor import JOBS_AHEAD, JobError, local_context, run_jobs


# ------------------------------------------------------------------
# Job functions
# ------------------------------------------------------------------
def square_late_first(job, context):
    # Earlier jobs sleep longer so that they finish after later ones.
    time.sleep(job["wait"])
    return job["value"] ** 2


def record(job, context):
    (context.run_dir / f"{job}.txt").write_text(f"{os.getpid()}\n")
    return os.getpid(), context.worker, str(context.run_dir)


def write_pid_and_wait(folder, context):
    (Path(folder) / f"{os.getpid()}.pid").touch()
    while True:
        time.sleep(0.05)


def fail_on_bad(job, context):
    if job["name"] == "bad":
        raise ValueError(f"no crossing after the reference edge in {job['deck']}")
    (context.run_dir / f"{job['name']}.txt").write_text("done\n")
    return job["name"]


# ------------------------------------------------------------------
# Submissions and collections seen by the parent
# ------------------------------------------------------------------
@pytest.fixture
def events(monkeypatch):
    log = []

    class LoggingPool(ProcessPoolExecutor):
        def submit(self, function, *args):
            log.append(("submit", args[1]))
            return super().submit(function, *args)

    monkeypatch.setattr(executor, "ProcessPoolExecutor", LoggingPool)
    return log


def in_flight(events):
    count, counts = 0, []
    for kind, _ in events:
        count += 1 if kind == "submit" else -1
        counts.append(count)
    return counts


def submitted(events):
    return [job for kind, job in events if kind == "submit"]


# ------------------------------------------------------------------
# Results and progress
# ------------------------------------------------------------------
def test_results_come_back_in_job_order(tmp_path):
    jobs  = [{"value": value, "wait": (7 - value) * 0.03} for value in range(8)]
    calls = []
    results = run_jobs(square_late_first, jobs, workers=4, root=tmp_path,
                       progress=lambda done, total: calls.append((done, total)))
    assert results == [0, 1, 4, 9, 16, 25, 36, 49]
    assert calls == [(done, 8) for done in range(1, 9)]


def test_no_jobs_gives_no_results(tmp_path):
    assert run_jobs(record, [], workers=2, root=tmp_path) == []


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------
def check_folders(root, jobs, results, workers):
    worker_of_pid = {}
    for job, (pid, worker, run_dir) in zip(jobs, results):
        assert 0 <= worker < workers
        assert Path(run_dir) == root.resolve() / f"worker-{worker}"
        assert worker_of_pid.setdefault(pid, worker) == worker
        assert (Path(run_dir) / f"{job}.txt").read_text() == f"{pid}\n"

    folders = {path.name for path in root.iterdir()}
    assert folders <= {f"worker-{number}" for number in range(workers)}
    written = sorted(path.relative_to(root).as_posix() for path in root.rglob("*")
                     if path.is_file())
    expected = sorted(f"worker-{worker}/{job}.txt" for job, (_, worker, _) in zip(jobs, results))
    assert written == expected
    assert len(set(worker_of_pid.values())) == len(worker_of_pid)
    return worker_of_pid


def test_each_worker_writes_only_in_its_own_folder(tmp_path):
    jobs   = [f"job{number}" for number in range(24)]
    result = run_jobs(record, jobs, workers=3, root=tmp_path)
    used   = check_folders(tmp_path, jobs, result, workers=3)
    assert 1 <= len(used) <= 3


def test_more_workers_than_jobs(tmp_path):
    jobs   = ["job0", "job1"]
    result = run_jobs(record, jobs, workers=8, root=tmp_path)
    used   = check_folders(tmp_path, jobs, result, workers=2)
    assert 1 <= len(used) <= 2


def test_one_worker_runs_in_a_child_process(tmp_path):
    jobs   = [f"job{number}" for number in range(5)]
    result = run_jobs(record, jobs, workers=1, root=tmp_path)
    used   = check_folders(tmp_path, jobs, result, workers=1)
    assert list(used.values()) == [0]
    assert os.getpid() not in used


def test_local_context(tmp_path):
    context = local_context(tmp_path)
    assert context.worker == 0
    assert context.run_dir == tmp_path / "worker-0"
    assert context.run_dir.is_dir()
    assert record("here", context)[1] == 0


# ------------------------------------------------------------------
# Failures and limits
# ------------------------------------------------------------------
def test_exception_names_the_job(tmp_path):
    jobs = [{"name": f"ok{number}", "deck": "constraint.sp"} for number in range(20)]
    jobs[2] = {"name": "bad", "deck": "constraint.sp"}

    with pytest.raises(JobError) as caught:
        run_jobs(fail_on_bad, jobs, workers=1, root=tmp_path)
    message = str(caught.value)
    assert "job 2 {'name': 'bad', 'deck': 'constraint.sp'}" in message
    assert "ValueError: no crossing after the reference edge in constraint.sp" in message
    assert isinstance(caught.value.__cause__, ValueError)
    assert caught.value.index == 2

    # One worker runs the jobs in order, so the parent has collected at most
    # jobs 0 and 1 when it sees the failure, and has submitted nothing past
    # index 1 + window.
    window   = 1 + JOBS_AHEAD
    finished = {int(path.stem[2:]) for path in tmp_path.rglob("*.txt")}
    assert {0, 1} <= finished
    assert max(finished) <= 1 + window
    assert 1 + window < len(jobs) - 1


def test_failure_of_the_first_job_submits_one_window(tmp_path, events):
    window = 1 + JOBS_AHEAD
    jobs = [{"name": f"ok{number}", "deck": "constraint.sp"} for number in range(4 * window)]
    jobs[0] = {"name": "bad", "deck": "constraint.sp"}

    with pytest.raises(JobError) as caught:
        run_jobs(fail_on_bad, jobs, workers=1, root=tmp_path,
                 progress=lambda done, total: events.append(("done", done)))
    assert caught.value.index == 0

    # Job 0 finishes first on the one worker, so the first collection raises
    # and the pool never sees job index window.
    assert events == [("submit", job) for job in jobs[:window]]
    finished = {path.stem for path in tmp_path.rglob("*.txt")}
    assert finished <= {job["name"] for job in jobs[1:window]}


def test_jobs_in_flight_never_exceed_the_window(tmp_path, events):
    workers = 2
    window  = workers + JOBS_AHEAD
    jobs    = [f"job{number}" for number in range(5 * window)]
    results = run_jobs(record, jobs, workers=workers, root=tmp_path,
                       progress=lambda done, total: events.append(("done", done)))

    check_folders(tmp_path, jobs, results, workers=workers)
    assert submitted(events) == jobs
    assert [done for kind, done in events if kind == "done"] == list(range(1, len(jobs) + 1))
    counts = in_flight(events)
    assert counts[:window] == list(range(1, window + 1))
    assert max(counts) == window
    assert counts[-1] == 0


def test_failure_leaves_unsubmitted_jobs_unstarted(tmp_path, events):
    workers = 2
    window  = workers + JOBS_AHEAD
    jobs = [{"name": f"ok{number}", "deck": "constraint.sp"} for number in range(6 * window)]
    jobs[window] = {"name": "bad", "deck": "constraint.sp"}

    with pytest.raises(JobError) as caught:
        run_jobs(fail_on_bad, jobs, workers=workers, root=tmp_path,
                 progress=lambda done, total: events.append(("done", done)))
    assert caught.value.index == window

    sent = [job["name"] for job in submitted(events)]
    assert sent == [job["name"] for job in jobs[:len(sent)]]
    assert max(in_flight(events)) <= window
    finished = {path.stem for path in tmp_path.rglob("*.txt")}
    assert finished <= set(sent) - {"bad"}


def test_worker_count_below_one_is_refused(tmp_path):
    with pytest.raises(ValueError, match="workers"):
        run_jobs(record, ["job0"], workers=0, root=tmp_path)
    with pytest.raises(ValueError, match="workers"):
        run_jobs(record, ["job0"], workers=1.5, root=tmp_path)


def test_local_function_is_refused(tmp_path):
    with pytest.raises(TypeError, match="module level"):
        run_jobs(lambda job, context: job, ["job0"], workers=1, root=tmp_path)


def test_modules_do_not_load_ngspice():
    script = ("import sys, utcorr.spice.executor, utcorr.spice.cache\n"
              "assert 'utcorr.spice.session' not in sys.modules\n"
              "assert 'ctypes' not in sys.modules\n")
    subprocess.run([sys.executable, "-c", script], check=True, cwd=Path(__file__).parents[1])


# ------------------------------------------------------------------
# Killed parent
# ------------------------------------------------------------------
POLLS   = 400
POLL_S  = 0.05
ORPHANS = 2


def running(process):
    # A zombie counts as ended, because a reparented worker stays one where
    # init does not reap it.
    try:
        return process.is_running() and process.status() != psutil.STATUS_ZOMBIE
    except psutil.NoSuchProcess:
        return False


def descendants(pid):
    try:
        return psutil.Process(pid).children(recursive=True)
    except psutil.NoSuchProcess:
        return []


def test_workers_end_when_the_parent_is_killed(tmp_path):
    folder = tmp_path / "pids"
    folder.mkdir()
    script = (f"import sys\n"
              f"sys.path.insert(0, {str(Path(__file__).parent)!r})\n"
              f"from test_executor import write_pid_and_wait\n"
              f"from utcorr.spice.executor import run_jobs\n"
              f"run_jobs(write_pid_and_wait, [{str(folder)!r}] * {ORPHANS}, workers={ORPHANS},\n"
              f"         root={str(tmp_path / 'runs')!r})\n")
    parent = subprocess.Popen([sys.executable, "-c", script], cwd=Path(__file__).parents[1],
                              stderr=subprocess.PIPE)
    family = []
    try:
        # every worker in its job
        for _ in range(POLLS):
            if len(list(folder.glob("*.pid"))) == ORPHANS or parent.poll() is not None:
                break
            time.sleep(POLL_S)
        family = descendants(parent.pid)
        workers = [process for process in family
                   if (folder / f"{process.pid}.pid").exists()]
        assert parent.poll() is None, parent.stderr.read().decode()
        assert len(workers) == ORPHANS

        parent.send_signal(signal.SIGKILL)
        parent.wait()

        # workers gone
        for _ in range(POLLS):
            alive = [process.pid for process in workers if running(process)]
            if not alive:
                break
            time.sleep(POLL_S)
        assert alive == [], f"workers {alive} outlived their killed parent"
    finally:
        if parent.poll() is None:
            family += descendants(parent.pid)
            parent.kill()
            parent.wait()
        for process in family:
            if running(process):
                process.kill()
        parent.stderr.close()
