# ------------------------------------------------------------------
# test_cache.py : result cache keys, rows and concurrent writers
# ------------------------------------------------------------------
import multiprocessing
import sqlite3

import pytest

from utcorr.spice.cache import Cache, CacheError
from utcorr.spice.executor import JobError, run_jobs

DECK    = "* constraint\n.include cut.sp\n.tran 1p 900p uic\n.end\n"
VERSION = "ngspice-45"
OPTIONS = "num_threads=1"


@pytest.fixture
def included(tmp_path):
    netlist = tmp_path / "cut.sp"
    model   = tmp_path / "model.pm"
    netlist.write_text(".subckt DFF D CLK QN VDD VSS\n.ends\n")
    model.write_text(".model nmos_rvt nmos level=72\n")
    return [netlist, model]


def make_key(files, version=VERSION, options=OPTIONS, stimulus=""):
    return Cache.key(DECK, files, version, options, stimulus)


def tamper(path, statement, values):
    connection = sqlite3.connect(path)
    connection.execute(statement, values)
    connection.commit()
    connection.close()


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
def test_round_trip(tmp_path, included):
    cache   = Cache(tmp_path / "cache.sqlite")
    key     = make_key(included)
    payload = {"outcome": "pass", "delay": 3.1e-11, "skews": [1.0e-11, -2.0e-12]}

    assert cache.get(key) is None
    cache.put(key, payload)
    assert cache.get(key) == payload
    assert len(cache) == 1
    assert (cache.hits, cache.misses, cache.discarded) == (1, 1, 0)


def test_payload_is_stored_with_sorted_keys(tmp_path, included):
    path  = tmp_path / "cache.sqlite"
    cache = Cache(path)
    key   = make_key(included)
    cache.put(key, {"outcome": "late", "delay": 5.0e-11})

    stored = sqlite3.connect(path).execute("SELECT payload FROM results").fetchone()[0]
    assert stored == '{"delay": 5e-11, "outcome": "late"}'


def test_tampered_payload_is_deleted(tmp_path, included):
    path  = tmp_path / "cache.sqlite"
    cache = Cache(path)
    key   = make_key(included)
    cache.put(key, {"outcome": "pass", "delay": 3.1e-11})

    tamper(path, "UPDATE results SET payload = ? WHERE key = ?",
           ('{"delay": 2.9e-11, "outcome": "pass"}', key))

    assert cache.get(key) is None
    assert cache.discarded == 1
    assert len(cache) == 0


def test_tampered_key_is_deleted(tmp_path, included):
    path  = tmp_path / "cache.sqlite"
    cache = Cache(path)
    key   = make_key(included)
    other = make_key(included, stimulus="alter vdata pwl")
    cache.put(key, {"outcome": "pass", "delay": 3.1e-11})

    tamper(path, "UPDATE results SET key = ? WHERE key = ?", (other, key))

    assert cache.get(key) is None
    assert cache.discarded == 0
    assert cache.get(other) is None
    assert cache.discarded == 1
    assert len(cache) == 0


def test_error_payload_is_refused(tmp_path, included):
    cache = Cache(tmp_path / "cache.sqlite")
    with pytest.raises(ValueError, match="outcome error"):
        cache.put(make_key(included), {"outcome": "error", "message": "timestep too small"})
    assert len(cache) == 0


def test_bad_key_and_payload_are_refused(tmp_path, included):
    cache = Cache(tmp_path / "cache.sqlite")
    with pytest.raises(ValueError, match="not a SHA-256"):
        cache.put("abc", {"outcome": "pass"})
    with pytest.raises(ValueError, match="not a dict"):
        cache.put(make_key(included), ["pass"])
    with pytest.raises(ValueError):
        cache.put(make_key(included), {"outcome": "pass", "delay": float("nan")})
    assert len(cache) == 0


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "cache.sqlite"
    path.write_bytes(b"this is not an SQLite database, only some text" * 40)
    with pytest.raises(CacheError, match="cache.sqlite"):
        Cache(path)


# ------------------------------------------------------------------
# Key
# ------------------------------------------------------------------
def test_key_is_stable(included):
    assert make_key(included) == make_key(included)
    assert len(make_key(included)) == 64


def test_key_follows_included_file_content(included):
    before = make_key(included)
    included[1].write_text(".model nmos_rvt nmos level=72 nfin=2\n")
    assert make_key(included) != before


def test_key_follows_version_options_and_stimulus(included):
    base = make_key(included)
    assert make_key(included, version="ngspice-44") != base
    assert make_key(included, options="num_threads=1 reltol=1e-4") != base
    assert make_key(included, stimulus="alter @vclk[pwl]") != base


def test_key_follows_the_measures_version(included):
    base = Cache.key(DECK, included, VERSION, OPTIONS, measures="2")
    assert Cache.key(DECK, included, VERSION, OPTIONS, measures="3") != base
    assert Cache.key(DECK, included, VERSION, OPTIONS, measures="2") == base


def include_deck(files):
    return "* constraint\n" + "".join(f".include {path}\n" for path in files) + ".end\n"


def test_key_is_the_same_in_every_run_folder(tmp_path, included):
    # the same netlist cut in another worker's folder
    other = tmp_path / "worker-1"
    other.mkdir()
    moved = [other / "cut.sp", included[1]]
    moved[0].write_text(included[0].read_text())

    first = Cache.key(include_deck(included), included, VERSION, OPTIONS)
    second = Cache.key(include_deck(moved), moved, VERSION, OPTIONS)
    assert include_deck(included) != include_deck(moved)
    assert first == second


def test_key_differs_for_other_content_at_the_same_path(tmp_path, included):
    before = Cache.key(include_deck(included), included, VERSION, OPTIONS)
    included[0].write_text(".subckt DFF D CLK QN VDD VSS\nr1 D QN 1\n.ends\n")
    assert Cache.key(include_deck(included), included, VERSION, OPTIONS) != before


def test_key_fields_do_not_run_together(included):
    assert make_key(included, options="ab", stimulus="c") != make_key(included, options="a",
                                                                      stimulus="bc")


def test_missing_included_file_raises(tmp_path, included):
    missing = tmp_path / "nokit" / "missing.pm"
    with pytest.raises(CacheError, match="missing.pm"):
        make_key([*included, missing])


def test_empty_version_raises(included):
    with pytest.raises(CacheError, match="version"):
        make_key(included, version="")


# ------------------------------------------------------------------
# Concurrent writers
# ------------------------------------------------------------------
def write_rows(path, writer, count, start):
    start.wait()
    cache = Cache(path)
    for number in range(count):
        key = Cache.key(f"deck {writer} {number}", [], VERSION, OPTIONS)
        cache.put(key, {"outcome": "pass", "writer": writer, "number": number})
    cache.close()


def test_two_processes_lose_no_rows(tmp_path):
    path    = tmp_path / "cache.sqlite"
    count   = 200
    spawn   = multiprocessing.get_context("spawn")
    start   = spawn.Event()
    writers = [spawn.Process(target=write_rows, args=(path, writer, count, start))
               for writer in range(2)]
    for process in writers:
        process.start()
    start.set()
    for process in writers:
        process.join()
    assert [process.exitcode for process in writers] == [0, 0]

    cache = Cache(path)
    assert len(cache) == 2 * count
    for writer in range(2):
        for number in range(count):
            key = Cache.key(f"deck {writer} {number}", [], VERSION, OPTIONS)
            assert cache.get(key) == {"outcome": "pass", "writer": writer, "number": number}
    assert cache.discarded == 0


# ------------------------------------------------------------------
# Resume after an interrupted run
# ------------------------------------------------------------------
def simulate_cached(job, context):
    cache = Cache(job["cache"])
    key   = Cache.key(job["deck"], [], VERSION, OPTIONS, job["stimulus"])
    found = cache.get(key)
    if found is not None:
        cache.close()
        return found

    if job.get("interrupt"):
        cache.close()
        raise RuntimeError(f"interrupted at {job['name']}")

    (context.run_dir / f"{job['name']}.raw").write_text(job["stimulus"])
    payload = {"outcome": "pass", "delay": job["skew"] * 2 + 7}
    cache.put(key, payload)
    cache.close()
    return payload


def resume_jobs(cache_path, interrupt_at=None):
    jobs = []
    for number in range(10):
        job = {"name": f"run{number}", "deck": DECK, "cache": str(cache_path),
               "stimulus": f"alter vdata skew={number}", "skew": number}
        if number == interrupt_at:
            job["interrupt"] = True
        jobs.append(job)
    return jobs


def simulated(root):
    return sorted(path.stem for path in root.glob("worker-*/*.raw"))


def test_interrupted_run_resumes_from_cache(tmp_path):
    cache_path = tmp_path / "cache.sqlite"
    first      = tmp_path / "first"
    second     = tmp_path / "second"

    with pytest.raises(JobError, match="interrupted at run5"):
        run_jobs(simulate_cached, resume_jobs(cache_path, interrupt_at=5), workers=1, root=first)
    before = simulated(first)
    assert {f"run{number}" for number in range(5)} <= set(before)
    assert "run5" not in before

    results = run_jobs(simulate_cached, resume_jobs(cache_path), workers=2, root=second)
    after   = simulated(second)
    assert not set(before) & set(after)
    assert sorted(before + after) == sorted(f"run{number}" for number in range(10))

    # delay = 2 * skew + 7 for skews 0 to 9
    whole = run_jobs(simulate_cached, resume_jobs(tmp_path / "whole.sqlite"), workers=2,
                     root=tmp_path / "whole")
    assert results == whole
    assert [result["delay"] for result in results] == [7, 9, 11, 13, 15, 17, 19, 21, 23, 25]


# ------------------------------------------------------------------
# One run in two workers
# ------------------------------------------------------------------
def test_run_in_a_second_worker_is_a_cache_hit(tmp_path):
    from utcorr import kit
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import WorkerContext

    cell = kit.load_catalogue().cell("DFFHQNx2_ASAP7_75t_R")
    cache = Cache(tmp_path / "cache.sqlite")
    benches = []
    for worker in (0, 1):
        run_dir = tmp_path / "runs" / f"worker-{worker}"
        run_dir.mkdir(parents=True)
        benches.append(FlopBench(cell, "tt", "rise", WorkerContext(run_dir, worker), cache))
    first, second = benches
    assert first.deck.text != second.deck.text

    runs = [bench.run(325.0, 325.0, 40, 40, 80.0, 325.0) for bench in benches]

    assert (first.runs, first.hits) == (1, 0)
    assert (second.runs, second.hits) == (0, 1)
    assert runs[0].simulated and not runs[0].cached
    assert runs[1].cached and not runs[1].simulated
    assert (runs[1].outcome, runs[1].delay_ps) == (runs[0].outcome, runs[0].delay_ps)


def test_key_names_the_loaded_libngspice():
    from utcorr.measure import bench
    from utcorr.spice.session import session

    assert bench.ngspice_version() == session().version()
    assert "ngspice-" in bench.ngspice_version()


# ------------------------------------------------------------------
# Measures version
# ------------------------------------------------------------------
# The fingerprint of the pass rule and the measures whose results the cache keeps. A change to
# any of them must raise MEASURES_VERSION in utcorr/measure/bench.py, and the new fingerprint
# is recorded here beside it.
MEASURES_FINGERPRINTS = {
    2: "f880c31bb9e013c97bf2b7af695a0e66ce13601fca9d6bf2bfee9f3918d8c589",
    3: "1ea0e2cb8b6e41b590bf0413109d69414d688d4fa0140853f0d52cb7492f5781",
    4: "076fd4e52b21d4537e9bb03e8e980713aa32736e0e2a4472d78a7b27c1b8d6e4",
    5: "03359b0157e1b77c57ce30ea5c8274f3a5d20e24a9196afb4b46b78676cc2ac9",
    6: "f3eb5b3f134bbad74509788ff162fe93ca4c80b89a5ae89e760f294db7eefcf0",
}


def measures_fingerprint():
    import hashlib
    import inspect

    from utcorr.measure import capacitance, combinational, constraint, delay, leakage, outcome

    parts = [outcome.crossing_times, outcome.judge_capture, constraint.FlopBench.run,
             delay.delay_point, capacitance.pin_charge, leakage.stored_bit, leakage.side_levels,
             leakage.when_text, leakage.judge_state, leakage.leakage_deck, leakage.release,
             leakage.leakage_job, combinational.input_pulse, combinational.settled_at,
             combinational.delay_point, combinational.pin_charge, combinational.leakage_job]
    text = "\n".join(inspect.getsource(part) for part in parts)
    return hashlib.sha256(text.encode()).hexdigest()


def test_measures_version_follows_the_measures():
    from utcorr.measure.bench import MEASURES_VERSION

    found = measures_fingerprint()
    assert MEASURES_FINGERPRINTS.get(MEASURES_VERSION) == found, (
        f"the pass rule or a measure changed: raise MEASURES_VERSION and record {found}")


# ------------------------------------------------------------------
# Keys of constraint runs
# ------------------------------------------------------------------
class KeyRecorder:
    """A cache that records the key of each lookup and stops the run before any simulation."""

    class Stop(Exception):
        pass

    def __init__(self):
        self.keys = []

    def get(self, key):
        self.keys.append(key)
        raise KeyRecorder.Stop


def test_runs_that_differ_only_in_the_pushout_fraction_take_different_keys(tmp_path):
    from utcorr import kit
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import local_context

    cell = kit.load_catalogue().cell("DFFHQNx2_ASAP7_75t_R")
    recorder = KeyRecorder()
    for pushout in (0.10, 0.20, 0.10):
        bench = FlopBench(cell, "tt", "rise", local_context(tmp_path), recorder,
                          pushout=pushout)
        with pytest.raises(KeyRecorder.Stop):
            bench.run(10.0, 325.0, 40, 40, (1 + pushout) * 70.97, 325.0)

    first, second, again = recorder.keys
    assert first != second
    assert first == again
