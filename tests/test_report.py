# ------------------------------------------------------------------
# test_report.py : short report of the CI sample
# ------------------------------------------------------------------
import copy
import json
import re
import shutil
from pathlib import Path

import pytest

from utcorr.measure.characterise import write_results
from utcorr.report import sample
from utcorr.report.sample import ReportError
from utcorr.views.liberty import read_results

TESTS   = Path(__file__).parent
RESULTS = TESTS / "cases" / "results_dffhqnx2_tt.json"
SIGNOFF = TESTS / "fixtures" / "signoff_report_min.json"
CELL    = "DFFHQNx2_ASAP7_75t_R"

CONFIG = {"run": {"cells": [CELL], "corners": ["tt"]}, "path": "configs/ci.toml"}

STAGES = {
    "run_id": "ci-20260101T000000Z",
    "command": "utcorr run --workers 2",
    "stages": [
        {"stage": "capacitance tt", "runs": 12, "minutes": 0.5, "seconds_per_run": 0.6,
         "sim_seconds": 7.2},
        {"stage": "constraints tt", "runs": 48, "minutes": 2.25, "seconds_per_run": 1.75,
         "sim_seconds": 84.0},
    ],
}

CROSSCHECK = [{"cell": CELL, "corner": "tt", "contour": "rise", "data_slew_ps": 40,
               "clock_slew_ps": 40, "s_ind_ps": 9.3, "tolerance_ps": 0.5, "above": "pass",
               "below": "late", "agrees": True}]


@pytest.fixture
def signoff_report():
    return json.loads(SIGNOFF.read_text())


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    (folder / "results" / "tt").mkdir(parents=True)
    (folder / "check").mkdir()
    (folder / "signoff" / "utcorr-independent").mkdir(parents=True)
    (folder / "stages.json").write_text(json.dumps(STAGES))
    shutil.copy(RESULTS, folder / "results" / "tt" / f"{CELL}.json")
    (folder / "check" / "crosscheck.json").write_text(json.dumps(CROSSCHECK))
    shutil.copy(SIGNOFF, folder / "signoff" / "utcorr-independent" / "report.json")
    return folder


def entry(s_ind, h_ind, point):
    return {"runs": {"t0": 2, "s_ind": s_ind, "h_ind": h_ind, "point": point}}


# ------------------------------------------------------------------
# Signoff figures
# ------------------------------------------------------------------

def test_signoff_figure_from_report(signoff_report):
    assert sample.signoff_figure(signoff_report, "kit_median_error_tt_constraints_pct") == \
        pytest.approx(16.194543973438417)
    assert sample.signoff_figure(signoff_report, "kit_median_error_tt_plain_pct") == \
        pytest.approx(4.257729342903436)


def test_signoff_figure_held_with_its_value(signoff_report):
    report = {"figures": signoff_report["checks"]["reference"]["figures"]}
    assert sample.signoff_figure(report, "kit_median_error_tt_plain_pct") == \
        pytest.approx(4.257729342903436)


def test_signoff_figure_missing(signoff_report):
    with pytest.raises(ReportError, match="kit_median_error_ss_plain_pct"):
        sample.signoff_figure(signoff_report, "kit_median_error_ss_plain_pct")
    with pytest.raises(ReportError, match="kit_median_error_tt_plain_pct"):
        sample.signoff_figure({"verdict": "OPEN"}, "kit_median_error_tt_plain_pct")


@pytest.mark.parametrize("value", ["4.26", None, True, [4.26], {"recorded": False}])
def test_signoff_figure_not_a_number(signoff_report, value):
    report = copy.deepcopy(signoff_report)
    report["figures"]["kit_median_error_tt_plain_pct"] = value
    with pytest.raises(ReportError, match="kit_median_error_tt_plain_pct"):
        sample.signoff_figure(report, "kit_median_error_tt_plain_pct")


# ------------------------------------------------------------------
# Search counts
# ------------------------------------------------------------------

def test_search_counts_in_both_orders():
    # (4 + 6 + 5 + 11 + 7 + 9) / 6 = 42 / 6 = 7.0, greatest 11
    first, second = entry(4, 6, 5), entry(11, 7, 9)
    assert sample.search_counts([first, second]) == (7.0, 11)
    assert sample.search_counts([second, first]) == (7.0, 11)


def test_search_counts_greatest_in_each_search():
    for position in range(3):
        counts = [3, 3, 3]
        counts[position] = 10
        # (3 + 3 + 10 + 3 + 3 + 3) / 6 = 25 / 6
        mean, most = sample.search_counts([entry(*counts), entry(3, 3, 3)])
        assert mean == pytest.approx(25 / 6)
        assert most == 10


def test_search_counts_of_nothing():
    with pytest.raises(ReportError, match="no searches"):
        sample.search_counts([])


# ------------------------------------------------------------------
# Report lines
# ------------------------------------------------------------------

def test_lines(build):
    lines = sample.lines(CONFIG, build)
    assert lines[0] == ("run ci-20260101T000000Z : utcorr run --workers 2 "
                        "(configuration configs/ci.toml); written by utcorr report")
    pattern = re.compile(r"^[\w.]+ = \S.*$")
    assert all(pattern.match(line) for line in lines[1:]), \
        [line for line in lines[1:] if not pattern.match(line)]
    values = dict(line.split(" = ", 1) for line in lines[1:])
    assert len(values) == len(lines) - 1

    # 54 searches of the results case hold 351 runs, the greatest 8
    assert values["pushout_fraction"] == "0.10"
    assert values["runs_per_search_mean"] == "6.50"
    assert values["runs_per_search_max"] == "8"

    # (7.2 + 84.0) s / (12 + 48) runs = 1.520 s
    assert values["seconds_per_run_mean"] == "1.520"
    assert values["stage_capacitance_tt_runs"] == "12"
    assert values["stage_capacitance_tt_minutes"] == "0.50"
    assert values["stage_constraints_tt_runs"] == "48"
    assert values["stage_constraints_tt_minutes"] == "2.25"

    key = f"{CELL}.tt.rise.d40.c40"
    assert values[f"{key}.t0_ps"] == "67.550"
    assert values[f"{key}.s_ind_ps"] == "9.300"
    assert values[f"{key}.h_ind_ps"] == "15.220"
    assert values[f"{key}.diagonal_point_ps"] == "11.250, 17.010"
    assert sum(line.endswith(".t0_ps = 66.700") for line in lines) == 1
    assert sum(".diagonal_point_ps = " in line for line in lines) == 18

    assert values[f"crosscheck.{key}"] == ("s_ind 9.300 ps, batch deck pass at +0.5 ps and "
                                           "late at -0.5 ps")
    assert values["kit_median_error_tt_constraints_pct"] == "16.19"
    assert values["kit_median_error_tt_plain_pct"] == "4.26"


def test_write(build, tmp_path):
    path = sample.write(CONFIG, build, tmp_path / "reports" / "ci-sample.txt")
    text = path.read_text()
    assert text.endswith("\n")
    assert text.splitlines() == sample.lines(CONFIG, build)


@pytest.mark.parametrize("name, what", [
    ("stages.json", "stage log"),
    ("check/crosscheck.json", "crosscheck report"),
    ("signoff/utcorr-independent/report.json", "signoff report"),
])
def test_missing_input(build, name, what):
    path = build / name
    path.unlink()
    with pytest.raises(ReportError, match=f"{what} .* cannot be read") as caught:
        sample.lines(CONFIG, build)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("name, what", [
    ("stages.json", "stage log"),
    ("signoff/utcorr-independent/report.json", "signoff report"),
])
def test_garbled_input(build, name, what):
    path = build / name
    path.write_text(path.read_text()[:-3])
    with pytest.raises(ReportError, match=f"{what} .* is not valid JSON"):
        sample.lines(CONFIG, build)


def test_stage_log_without_runs(build):
    stages = copy.deepcopy(STAGES)
    for stage in stages["stages"]:
        stage["runs"] = 0
    (build / "stages.json").write_text(json.dumps(stages))
    with pytest.raises(ReportError, match="no ngspice runs"):
        sample.lines(CONFIG, build)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_signoff_figure_not_finite(build, signoff_report, value):
    signoff_report["figures"]["kit_median_error_tt_plain_pct"] = value
    (build / "signoff" / "utcorr-independent" / "report.json").write_text(
        json.dumps(signoff_report))
    with pytest.raises(ReportError, match="kit_median_error_tt_plain_pct is not finite"):
        sample.lines(CONFIG, build)


def test_signoff_report_without_the_corner(build):
    config = copy.deepcopy(CONFIG)
    config["run"]["corners"] = ["tt", "ss"]
    results = json.loads(RESULTS.read_text())
    results["corner"] = "ss"
    (build / "results" / "ss").mkdir()
    (build / "results" / "ss" / f"{CELL}.json").write_text(json.dumps(results))
    with pytest.raises(ReportError, match="kit_median_error_ss_constraints_pct"):
        sample.lines(config, build)


# ------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------

def test_write_results_names_the_run(tmp_path):
    results = json.loads(RESULTS.read_text())
    path = write_results(results, tmp_path / "results" / "tt" / f"{CELL}.json",
                         "ci-20260101T000000Z", "utcorr run --workers 2")
    written = read_results(path)
    assert written["run_id"] == "ci-20260101T000000Z"
    assert written["command"] == "utcorr run --workers 2"
    assert written["constraints"] == results["constraints"]


@pytest.mark.parametrize("key", ["s_ind_ps", "h_ind_ps", "t0_ps"])
def test_write_results_refuses_non_finite(tmp_path, key):
    results = json.loads(RESULTS.read_text())
    results["constraints"][-1][key] = float("nan")
    path = tmp_path / f"{CELL}.json"
    with pytest.raises(ValueError, match=f"{key} of fall is not finite"):
        write_results(results, path, "ci-20260101T000000Z", "utcorr run")
    assert not path.exists()
