# ------------------------------------------------------------------
# test_constraint_grid.py : centres, refinement and the off-grid gate
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from utcorr.cli import main
from utcorr.measure import constraint_grid
from utcorr.measure.constraint import MeasureError

GRID  = [10.0, 40.0, 160.0]
FOUND = [10.0, 25.0, 40.0, 100.0, 160.0]
PAIRS = [[20, 80], [80, 20], [30, 30], [120, 120]]
RUN   = "default-20261220T222013Z"


def entry(contour, data_slew, clock_slew, s_ind, h_ind, margin):
    return {"pin": "D", "related_pin": "CLK", "reference_edge": "rise", "contour": contour,
            "data_slew_ps": data_slew, "clock_slew_ps": clock_slew, "t0_ps": 60.0,
            "generous_ps": 300.0, "s_ind_ps": s_ind, "h_ind_ps": h_ind,
            "point": {"policy": "diagonal", "setup_ps": s_ind + margin,
                      "hold_ps": h_ind + margin}}


def planar(contour, d, c):
    """Values bilinear in the slews, so every table reads them exactly."""
    sign = 1.0 if contour == "rise" else -1.0
    return entry(contour, d, c, 5.0 + 0.2 * d - 0.1 * c, sign * 3.0 + 0.05 * c + 0.001 * d * c,
                 2.0 + 0.01 * d)


def curved(contour, d, c):
    """s_ind grows with the square of the data slew, which no bilinear table follows."""
    found = planar(contour, d, c)
    found["s_ind_ps"] += 0.002 * d * d
    found["point"]["setup_ps"] += 0.002 * d * d
    return found


def grid_entries(values, data_slews=GRID, clock_slews=GRID):
    return [values(contour, d, c) for contour in ("rise", "fall")
            for d in data_slews for c in clock_slews]


class Stage:
    log = []

    def __init__(self, name):
        self.name = name
        Stage.log.append(name)

    def add(self, result):
        pass

    def close(self):
        pass


@pytest.fixture
def measured(monkeypatch):
    """Replaces the ngspice jobs by a function of the slews, and records each job."""
    made = {"values": planar, "jobs": []}

    def measure(jobs, stage, workers, runs, label):
        made["jobs"].extend(jobs)
        return [made["values"](job["contour"], d, job["clock_slew_ps"])
                for job in jobs for d in job["data_slews_ps"]]

    monkeypatch.setattr(constraint_grid, "measure", measure)
    Stage.log = []
    return made


def settings(passes=1, pairs=PAIRS, centres=True):
    return {"pushout_fraction": 0.1,
            "constraint_grid": {"refine_passes": passes, "centres": centres,
                                "grid_found_by": RUN, "gate_pairs_ps": pairs}}


BASE = {"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt", "cache": None}


# ------------------------------------------------------------------
# tables and labels
# ------------------------------------------------------------------
def test_tables_hold_every_written_constraint():
    written = constraint_grid.tables(grid_entries(planar), GRID, GRID)
    assert sorted(written) == sorted(f"{c}/{q}" for c in ("rise", "fall")
                                     for q in ("s_ind", "h_ind", "setup", "hold"))
    # s_ind at data 40 ps, clock 160 ps: 5 + 8 - 16 = -3; its diagonal setup adds 2.4
    assert written["rise/s_ind"][1][2] == pytest.approx(-3.0)
    assert written["rise/setup"][1][2] == pytest.approx(-0.6)


def test_table_with_a_hole_is_refused():
    entries = [e for e in grid_entries(planar)
               if not (e["contour"] == "fall" and e["data_slew_ps"] == 40
                       and e["clock_slew_ps"] == 10)]
    with pytest.raises(MeasureError, match="no fall entry at data 40 ps, clock 10 ps"):
        constraint_grid.tables(entries, GRID, GRID)


def test_repeated_entry_is_refused():
    entries = grid_entries(planar)
    with pytest.raises(MeasureError, match="two entries for rise data 10 ps, clock 10 ps"):
        constraint_grid.tables(entries + entries[:1], GRID, GRID)


@pytest.mark.parametrize("name, edge, label", [
    ("rise/s_ind", "rise", "independent setup_rising rise_constraint"),
    ("rise/hold", "rise", "contour hold_rising fall_constraint"),
    ("fall/setup", "rise", "contour setup_rising fall_constraint"),
    ("fall/h_ind", "fall", "independent hold_falling rise_constraint"),
])
def test_liberty_label_names_edge_and_sense(name, edge, label):
    assert constraint_grid.liberty_label(name, edge) == label


def test_seed_is_the_bilinear_value():
    written = constraint_grid.tables(grid_entries(planar), GRID, GRID)
    seed = constraint_grid.seed(written, GRID, GRID, "rise", 20.0, 80.0)
    # planar values are bilinear, so the seed is exact: 5 + 4 - 8 = 1, 3 + 4 + 1.6 = 8.6
    assert seed["s_ind_ps"] == pytest.approx(1.0)
    assert seed["h_ind_ps"] == pytest.approx(8.6)
    assert seed["margin_ps"] == pytest.approx(2.2)
    assert seed["half_width_ps"] == constraint_grid.SEED_HALF_PS
    assert seed["source"] == "grid"


# ------------------------------------------------------------------
# refinement loop
# ------------------------------------------------------------------
def test_bilinear_values_take_no_refinement(measured):
    entries, record = constraint_grid.refine_and_gate(BASE, settings(), grid_entries(planar),
                                                      2, "runs", Stage)
    assert len(record["passes"]) == 1
    assert record["passes"][0]["cells_missed"] == []
    assert record["would_refine"] == []
    assert len(entries) == 18
    assert Stage.log == ["grid centres tt", "off-grid gate tt"]

    # centres of four cells and four gate pairs, one job each for both contours
    assert len(measured["jobs"]) == 2 * (4 + 4)
    assert all(len(job["data_slews_ps"]) == 1 for job in measured["jobs"])
    assert {job["t0_data_slew_ps"] for job in measured["jobs"]} == {160.0}

    # the first job of every contour and clock slew comes before any second one
    centres = [(job["contour"], job["clock_slew_ps"]) for job in measured["jobs"][:8]]
    assert centres[:4] == [("fall", 25.0), ("fall", 100.0), ("rise", 25.0), ("rise", 100.0)]
    assert centres[4:] == centres[:4]


def test_curved_values_refine_once_and_name_the_cells_of_a_second_pass(measured):
    measured["values"] = curved
    entries, record = constraint_grid.refine_and_gate(BASE, settings(passes=1),
                                                      grid_entries(curved), 2, "runs", Stage)
    first, second = record["passes"]
    assert first["added_data_slews_ps"] and first["added_clock_slews_ps"]
    assert second["added_data_slews_ps"] == second["added_clock_slews_ps"] == []
    assert Stage.log == ["grid centres tt", "grid refinement tt pass 1",
                         "grid centres tt pass 1", "off-grid gate tt"]
    assert second["data_slews_ps"] == sorted(set(GRID) | set(first["added_data_slews_ps"]))
    assert record["would_refine"] == second["cells_missed"] != []
    assert all(text.startswith("data ") for text in record["would_refine"])
    grid = {(e["data_slew_ps"], e["clock_slew_ps"]) for e in entries}
    assert len(grid) == len(second["data_slews_ps"]) * len(second["clock_slews_ps"])


def test_grid_without_centres_measures_only_the_gate_pairs(measured):
    start = grid_entries(planar, FOUND, FOUND)
    entries, record = constraint_grid.refine_and_gate(BASE, settings(0, centres=False), start,
                                                      2, "runs", Stage)
    assert entries == start
    assert Stage.log == ["off-grid gate tt"]
    assert {(job["data_slews_ps"][0], job["clock_slew_ps"]) for job in measured["jobs"]} == {
        tuple(pair) for pair in PAIRS}
    assert len(measured["jobs"]) == 2 * len(PAIRS)
    assert record["passes"] == record["centres"] == record["would_refine"] == []
    assert record["centres_measured"] is False
    assert record["grid_found_by"] == RUN
    assert len(record["gate"]) == 2 * len(PAIRS)


def test_grid_with_centres_says_so(measured):
    _, record = constraint_grid.refine_and_gate(BASE, settings(), grid_entries(planar), 2,
                                                "runs", Stage)
    assert record["centres_measured"] is True
    assert record["grid_found_by"] == RUN
    assert len(record["centres"]) == 2 * 4


def test_no_pass_allowed_names_the_cells_at_once(measured):
    measured["values"] = curved
    _, record = constraint_grid.refine_and_gate(BASE, settings(passes=0), grid_entries(curved),
                                                2, "runs", Stage)
    assert len(record["passes"]) == 1
    assert record["would_refine"] == record["passes"][0]["cells_missed"] != []


# ------------------------------------------------------------------
# gate from stored results
# ------------------------------------------------------------------
def results_of(values, passes=1, centres=True, slews=GRID):
    entries, record = constraint_grid.refine_and_gate(BASE, settings(passes, centres=centres),
                                                      grid_entries(values, slews, slews),
                                                      2, "runs", Stage)
    return {"cell": BASE["cell"], "corner": "tt", "constraints": entries,
            "constraint_grid": record}


def test_gate_of_bilinear_values_passes(measured):
    lines, passed = constraint_grid.report_lines(results_of(planar), PAIRS)
    assert passed
    assert lines[-1] == f"{BASE['cell']}.tt.gate = pass (larger of 5% and 2 ps)"
    assert sum(".gate.d" in line for line in lines) == 4 * 8


def test_report_without_centres_names_the_grid_in_one_line(measured):
    lines, passed = constraint_grid.report_lines(results_of(planar, 0, False, FOUND),
                                                PAIRS)
    assert passed
    assert lines[0] == (f"{BASE['cell']}.tt.grid = 5x5 from run {RUN}, centres not measured "
                        f"in this configuration")
    assert not any(".grid_" in line for line in lines)
    assert sum(".gate.d" in line for line in lines) == 4 * 8


def test_report_with_centres_names_the_grid_before_its_passes(measured):
    lines, passed = constraint_grid.report_lines(results_of(planar), PAIRS)
    assert passed
    assert lines[0] == f"{BASE['cell']}.tt.grid = 3x3 from run {RUN}"
    assert lines[1].startswith(f"{BASE['cell']}.tt.grid_pass0 = 3x3, worst centre ")
    assert lines[2] == f"{BASE['cell']}.tt.grid_would_refine = none"


@pytest.mark.parametrize("centres", [True, False])
@pytest.mark.parametrize("garble", [
    lambda record: record.pop("centres_measured"),
    lambda record: record.pop("grid_found_by"),
    lambda record: record.update(centres_measured="yes"),
    lambda record: record.update(centres_measured=not record["centres_measured"]),
])
def test_record_without_the_origin_of_its_grid_is_refused(measured, centres, garble):
    results = results_of(planar, 0, centres, FOUND)
    garble(results["constraint_grid"])
    with pytest.raises(MeasureError, match="garbled constraint grid record"):
        constraint_grid.report_lines(results, PAIRS)


def test_gate_pair_just_past_its_bound_fails(measured):
    results = results_of(planar)
    # h_ind of fall at (120, 120): -3 + 6 + 14.4 = 17.4, bound 2 ps; 2.01 ps past it fails
    gate = next(e for e in results["constraint_grid"]["gate"]
                if e["contour"] == "fall" and e["data_slew_ps"] == 120.0)
    assert gate["h_ind_ps"] == pytest.approx(17.4)
    gate["h_ind_ps"] += 2.01
    rows, worst, problems, passed = constraint_grid.judge(results, PAIRS)
    assert not passed and worst.name == "fall/h_ind" and worst.misses
    gate["h_ind_ps"] -= 0.02
    assert constraint_grid.judge(results, PAIRS)[3]


def test_gate_pair_left_unmeasured_fails(measured):
    results = results_of(planar)
    results["constraint_grid"]["gate"] = [e for e in results["constraint_grid"]["gate"]
                                          if e["data_slew_ps"] != 30.0]
    _, _, problems, passed = constraint_grid.judge(results, PAIRS)
    assert not passed
    assert problems == ["gate pair data 30 ps, clock 30 ps was not measured for both contours"]


def test_gate_pair_on_a_written_index_fails(measured):
    measured["values"] = curved
    results = results_of(curved)
    added = results["constraint_grid"]["passes"][0]["added_data_slews_ps"][0]
    results["constraint_grid"]["gate_pairs_ps"][0] = [added, 80]
    for found in results["constraint_grid"]["gate"]:
        if found["data_slew_ps"] == 20.0 and found["clock_slew_ps"] == 80.0:
            found["data_slew_ps"] = added
    pairs = results["constraint_grid"]["gate_pairs_ps"]
    _, _, problems, passed = constraint_grid.judge(results, pairs)
    assert not passed
    assert any("lies on a written index" in text for text in problems)


def trimmed(results, kept):
    """Results whose gate holds only the kept pairs, as if the file had been cut down."""
    record = results["constraint_grid"]
    record["gate_pairs_ps"] = [list(pair) for pair in kept]
    record["gate"] = [e for e in record["gate"]
                      if [e["data_slew_ps"], e["clock_slew_ps"]] in record["gate_pairs_ps"]]
    return results


def test_gate_passes_on_exactly_the_configured_pairs(measured):
    results = results_of(planar)
    assert constraint_grid.judge(results, PAIRS)[2:] == ([], True)
    lines, passed = constraint_grid.report_lines(results, [[float(d), float(c)]
                                                           for d, c in reversed(PAIRS)])
    assert passed
    assert not any(".gate.problem" in line for line in lines)


def test_gate_fails_on_a_configured_pair_missing_from_the_results(measured):
    results = trimmed(results_of(planar), PAIRS[:-1])
    lines, passed = constraint_grid.report_lines(results, PAIRS)
    assert not passed
    assert f"{BASE['cell']}.tt.gate.problem = gate pair data 120 ps, clock 120 ps is " \
           f"configured but not in the results" in lines
    assert lines[-1] == f"{BASE['cell']}.tt.gate = FAIL (larger of 5% and 2 ps)"


def test_gate_fails_on_a_pair_in_the_results_that_is_not_configured(measured):
    lines, passed = constraint_grid.report_lines(results_of(planar), PAIRS[:-1])
    assert not passed
    assert f"{BASE['cell']}.tt.gate.problem = gate pair data 120 ps, clock 120 ps in the " \
           f"results is not configured" in lines
    assert lines[-1] == f"{BASE['cell']}.tt.gate = FAIL (larger of 5% and 2 ps)"


def test_gate_fails_on_a_pair_stored_twice(measured):
    results = results_of(planar)
    results["constraint_grid"]["gate_pairs_ps"].append([30.0, 30.0])
    rows, _, problems, passed = constraint_grid.judge(results, PAIRS)
    assert not passed
    assert problems == ["gate pair data 30 ps, clock 30 ps is stored twice"]
    assert len(rows) == len(constraint_grid.judge(results_of(planar), PAIRS)[0])


def test_results_without_a_gate_are_refused():
    with pytest.raises(MeasureError, match="hold no off-grid gate"):
        constraint_grid.judge({"cell": "c", "corner": "tt", "constraints": []}, PAIRS)


def test_gate_command_fails_on_a_missed_gate(measured, tmp_path, monkeypatch):
    from utcorr.views import liberty

    results = results_of(planar)
    results["constraint_grid"]["gate"][0]["s_ind_ps"] += 5.0
    monkeypatch.setattr(liberty, "read_results", lambda path: results)
    config = str(Path(__file__).parents[1] / "configs" / "ci.toml")
    assert main(["--config", config, "--build", str(tmp_path), "gate", "--only", "grid"]) == 1
    results["constraint_grid"]["gate"][0]["s_ind_ps"] -= 5.0
    assert main(["--config", config, "--build", str(tmp_path), "gate", "--only", "grid"]) == 0


def test_gate_command_fails_on_results_cut_to_one_pair(measured, tmp_path, monkeypatch):
    from utcorr.views import liberty

    results = trimmed(results_of(planar), PAIRS[:1])
    monkeypatch.setattr(liberty, "read_results", lambda path: results)
    config = str(Path(__file__).parents[1] / "configs" / "ci.toml")
    assert main(["--config", config, "--build", str(tmp_path), "gate", "--only", "grid"]) == 1


def test_record_is_plain_json(measured):
    record = results_of(planar)["constraint_grid"]
    assert json.loads(json.dumps(record)) == record


def test_centres_that_become_grid_points_are_not_measured_again(measured):
    measured["values"] = curved
    entries, record = constraint_grid.refine_and_gate(BASE, settings(passes=1),
                                                      grid_entries(curved), 2, "runs", Stage)
    first = record["passes"][0]
    reused = [(d, c) for d in first["added_data_slews_ps"] for c in first["added_clock_slews_ps"]]
    assert reused == [(100.0, 25.0), (100.0, 100.0)]
    measured_pairs = [(d, job["clock_slew_ps"], job["contour"]) for job in measured["jobs"]
                      for d in job["data_slews_ps"]]
    assert len(measured_pairs) == len(set(measured_pairs))
    assert len(entries) == 2 * 4 * 5


@pytest.mark.parametrize("garble", [
    lambda record: record["gate"][0].pop("s_ind_ps"),
    lambda record: record["gate"][1].update(point="diagonal"),
    lambda record: record.update(gate_pairs_ps=[[20]]),
])
def test_garbled_gate_record_is_refused(measured, garble):
    results = results_of(planar)
    garble(results["constraint_grid"])
    with pytest.raises(MeasureError, match="garbled constraint grid record"):
        constraint_grid.judge(results, PAIRS)


# ------------------------------------------------------------------
# seeded brackets
# ------------------------------------------------------------------
class SeedBench:
    """A flop whose setup, hold and diagonal pass above fixed edges, recording each probe."""

    pushout = 0.1
    contour = "rise"
    cell = type("Cell", (), {"name": "fake"})
    corner = type("Corner", (), {"name": "tt"})

    def __init__(self):
        self.probes = []

    def widths(self, data_slew, clock_slew):
        return 50.0, 50.0

    def run(self, setup, hold, data_slew, clock_slew, limit, generous):
        from utcorr.measure.outcome import Run

        self.probes.append((setup, hold))
        passed = setup >= 9.3 and hold >= 15.2 and (setup - 9.3) * (hold - 15.2) >= 4.0
        return Run("pass" if passed else "late", 70.0 if passed else 80.0, 0.0)


@pytest.mark.parametrize("half, low_run", [(1.5, True), (3.0, False)])
def test_grid_seed_centres_each_search(half, low_run):
    from utcorr.measure.constraint import Predictor, slew_pair

    prior = {"s_ind_ps": 9.3, "h_ind_ps": 15.2, "margin_ps": 2.0, "half_width_ps": half,
             "source": "grid"}
    predicted = Predictor({40.0: prior}, 70.0).predict(40.0)
    assert predicted["s_ind_ps"] == (9.3, half, "grid")
    bench = SeedBench()
    found = slew_pair(bench, 40, 40, 70.0, 325.0, predicted)

    # the setup centre fails, so only the passing end is run after it
    assert [setup for setup, _ in bench.probes[:2]] == pytest.approx((9.3, 9.3 + half))
    assert found["s_ind_ps"] == pytest.approx(9.3, abs=0.05)
    assert found["margin_ps"] == pytest.approx(2.0, abs=0.05)

    # the diagonal centre passes; its failing end is a run only where it lies above the floor
    diagonal = [p for p in bench.probes if p[0] != 325.0 and p[1] != 325.0]
    assert diagonal[0][0] - found["s_ind_ps"] == pytest.approx(2.0)
    assert (diagonal[1][0] - found["s_ind_ps"] == pytest.approx(0.5)) == low_run


@pytest.mark.parametrize("plain", [False, True], ids=["no prediction", "plain"])
def test_search_without_a_prediction_starts_from_the_first_bracket(plain):
    from utcorr.measure.constraint import FIRST_BRACKET, PLAIN_MARGIN_PS, Predictor, slew_pair

    prior = {"s_ind_ps": 9.3, "h_ind_ps": 15.2, "margin_ps": 2.0, "source": "committed",
             "t0_ps": 70.0}
    predicted = Predictor({40.0: prior}, 70.0).predict(40.0) if plain else None
    bench = SeedBench()
    found = slew_pair(bench, 40, 40, 70.0, 325.0, predicted, plain=plain)

    assert [setup for setup, _ in bench.probes[:2]] == [FIRST_BRACKET[1], FIRST_BRACKET[0]]
    assert found["s_ind_ps"] == pytest.approx(9.3, abs=0.05)
    assert found["margin_ps"] == pytest.approx(2.0, abs=0.05)

    # the diagonal's passing end lies 2 ps above the floor, or 60 ps for plain bisection
    floor = max(0.0, (50.0 / 2 - found["s_ind_ps"] - found["h_ind_ps"]) / 2)
    diagonal = [p for p in bench.probes if p[0] != 325.0 and p[1] != 325.0]
    above = PLAIN_MARGIN_PS if plain else 2.0
    assert diagonal[0][0] - found["s_ind_ps"] == pytest.approx(floor + above)
