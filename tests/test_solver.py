# ------------------------------------------------------------------
# test_solver.py : bracket ends judged with a second solver
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from utcorr.measure import solver
from utcorr.measure.constraint import MeasureError


def entry(**brackets):
    found = {"s_ind": [10.0, 10.04], "h_ind": [-5.0, -4.97], "point": [1.0, 1.05]}
    found.update(brackets)
    return {"contour": "rise", "data_slew_ps": 40, "clock_slew_ps": 40, "generous_ps": 300.0,
            "s_ind_ps": 10.04, "h_ind_ps": -4.97, "t0_ps": 50.0, "brackets": found}


def end(search, side, outcome, simulated=True, seconds=3.0, value=1.0):
    return {"data_slew_ps": 40, "search": search, "end": side, "value_ps": value,
            "outcome": outcome, "delay_ps": 55.0 if outcome != "not captured" else None,
            "simulated": simulated, "seconds": seconds if simulated else 0.0}


def outcome(sparse_ends, klu_ends, t0_sparse=50.0, t0_klu=50.01, clock_slew=40):
    return {"contour": "rise", "clock_slew_ps": clock_slew, "recorded_t0_ps": t0_sparse,
            "solvers": {"sparse": {"t0_ps": t0_sparse, "t0_seconds": 3.0, "ends": sparse_ends},
                        "klu": {"t0_ps": t0_klu, "t0_seconds": 1.0, "ends": klu_ends}}}


# ------------------------------------------------------------------
# bracket ends
# ------------------------------------------------------------------
def test_bracket_ends_in_search_order():
    ends = solver.bracket_ends(entry())
    assert [(search, side) for search, side, _ in ends] == [
        ("s_ind", "fail"), ("s_ind", "pass"), ("h_ind", "fail"), ("h_ind", "pass"),
        ("point", "fail"), ("point", "pass")]
    assert ends[1][2] == 10.04


def test_skews_of_each_search():
    found = entry()
    assert solver.skews(found, "s_ind", 12.0) == (12.0, 300.0)
    assert solver.skews(found, "h_ind", -3.0) == (300.0, -3.0)
    assert solver.skews(found, "point", 2.0) == pytest.approx((12.04, -2.97))


@pytest.mark.parametrize("bracket", [[10.0, 10.06], [10.04, 10.0], [10.0, float("nan")],
                                     [10.0], "10 to 10.04"])
def test_bracket_wider_than_the_resolution_or_garbled_is_refused(bracket):
    with pytest.raises(MeasureError, match="bracket of s_ind"):
        solver.bracket_ends(entry(s_ind=bracket))


def test_entry_without_brackets_is_refused():
    found = entry()
    del found["brackets"]
    with pytest.raises(MeasureError, match="keeps no final brackets"):
        solver.bracket_ends(found)


# ------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------
def test_an_end_that_changes_outcome_is_listed():
    sparse = [end("s_ind", "fail", "late"), end("s_ind", "pass", "pass")]
    klu = [end("s_ind", "fail", "pass", seconds=1.0), end("s_ind", "pass", "pass", seconds=1.0)]
    rows = solver.compare([outcome(sparse, klu)], "klu")
    assert rows["kept"] == 1
    assert len(rows["changed"]) == 1 and "s_ind fail end" in rows["changed"][0]


def test_a_pass_end_that_fails_is_listed():
    sparse = [end("h_ind", "pass", "pass")]
    klu = [end("h_ind", "pass", "not captured", seconds=1.0)]
    rows = solver.compare([outcome(sparse, klu)], "klu")
    assert rows["kept"] == 0 and "expected pass" in rows["changed"][0]


def test_ends_decided_without_a_run_are_counted_apart():
    sparse = [end("point", "fail", "not captured", simulated=False), end("point", "pass", "pass")]
    klu = [end("point", "fail", "not captured", simulated=False),
           end("point", "pass", "pass", seconds=1.0)]
    rows = solver.compare([outcome(sparse, klu)], "klu")
    assert (rows["ends"], rows["no_run"], rows["kept"]) == (2, 1, 1)
    assert rows["seconds"]["sparse"] == [3.0, 3.0]
    assert rows["seconds"]["klu"] == [1.0, 1.0]


def test_sparse_rerun_that_differs_from_the_search_is_reported():
    sparse = [end("s_ind", "fail", "pass")]
    klu = [end("s_ind", "fail", "late", seconds=1.0)]
    rows = solver.compare([outcome(sparse, klu, t0_sparse=50.0)], "klu")
    assert rows["kept"] == 1
    assert rows["unreproduced"] and "sparse rerun pass" in rows["unreproduced"][0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_t0_difference_in_both_orders(order):
    found = [outcome([], [], t0_sparse=50.0, t0_klu=50.02, clock_slew=10),
             outcome([], [], t0_sparse=60.0, t0_klu=59.95, clock_slew=160)]
    rows = solver.compare([found[i] for i in order], "klu")
    lines = solver.report_lines(dict(rows, ends=1, no_run=0, kept=1), "klu", "ci-x", "here")
    text = "\n".join(lines)
    assert "largest t0 difference              0.0500 ps (rise c160" in text


def test_report_gives_seconds_per_run_of_both_solvers():
    sparse = [end("s_ind", "fail", "late"), end("s_ind", "pass", "pass")]
    klu = [end("s_ind", "fail", "late", seconds=1.5), end("s_ind", "pass", "pass", seconds=1.5)]
    rows = solver.compare([outcome(sparse, klu)], "klu")
    text = "\n".join(solver.report_lines(rows, "klu", "ci-x", "here"))
    assert "kept their outcome with klu        2 of 2" in text
    assert "sparse    3.000 s" in text and "klu       1.333 s  (0.44 of sparse)" in text


# ------------------------------------------------------------------
# bracket ends that change outcome with KLU
# ------------------------------------------------------------------
SPARSE_RESULTS = Path(__file__).parent / "cases" / "results_dffhqnx2_tt_sparse.json"

# Fail ends of the sparse searches of run ci-20261220T171808Z that pass with .options klu
# (reports/solver.txt), each with the tight reference's outcome there (reports/transient.txt);
# each stands on signoff/pending under tests:solver_klu
KLU_CHANGED = [("rise", 160, 10, "s_ind", "late"), ("rise", 40, 40, "s_ind", "pass"),
               ("rise", 10, 160, "s_ind", "late"), ("rise", 10, 160, "point", "late"),
               ("rise", 40, 160, "s_ind", "late")]


@pytest.mark.parametrize("contour, data_slew, clock_slew, search", [
    pytest.param(*case[:4], marks=pytest.mark.xfail(
        strict=True, reason=f"tests:solver_klu: KLU passes this fail end of the first landing's "
                            f"sparse search, where the reference is {case[4]}"))
    for case in KLU_CHANGED])
def test_klu_keeps_the_fail_end_of_the_sparse_search(contour, data_slew, clock_slew, search,
                                                    tmp_path):
    from utcorr import kit
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import local_context

    results = json.loads(SPARSE_RESULTS.read_text())
    found = next(e for e in results["constraints"] if e["contour"] == contour
                 and e["data_slew_ps"] == data_slew and e["clock_slew_ps"] == clock_slew)
    cell = kit.load_catalogue().cell(results["cell"])
    bench = FlopBench(cell, results["corner"], contour, local_context(tmp_path), None,
                      pushout=results["pushout_fraction"],
                      setting=solver.SOLVER_SETTINGS["klu"])
    limit = (1 + results["pushout_fraction"]) * found["t0_ps"]
    setup, hold = solver.skews(found, search, found["brackets"][search][0])

    run = bench.run(setup, hold, data_slew, clock_slew, limit, found["generous_ps"])
    assert run.simulated and run.outcome != "pass"
