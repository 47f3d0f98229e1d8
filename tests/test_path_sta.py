# ------------------------------------------------------------------
# test_path_sta.py : OpenSTA timing of register paths and own points
# ------------------------------------------------------------------
import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from liberty.parser import parse_liberty

from utcorr.path import own_point, sta
from utcorr.path.design import read_design
from utcorr.path.timing import PathError, PathPoint
from utcorr.views import compare
from utcorr.views.compare import read_liberty
from utcorr.views.lookup import lookup

ROOT      = Path(__file__).parents[1]
CASES     = Path(__file__).parent / "cases" / "path_sta"
NETLIST   = CASES / "two_stage.v"
LIBRARIES = [ROOT / "samples" / "utcorr_seq_tt.lib", ROOT / "samples" / "utcorr_comb_tt.lib"]
FLOP      = "DFFHQNx2_ASAP7_75t_R"
HAND_LIMIT = 0.005


@pytest.fixture(scope="module")
def design():
    return read_design(CASES / "two_stage.toml")


@pytest.fixture(scope="module")
def timed(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    return sta.run_sta(design, NETLIST, LIBRARIES, folder)


def _copy(run, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(run.folder, folder)
    return folder


def _report(folder, endpoint, delay, edge):
    for line in (folder / "points.txt").read_text().splitlines():
        words = line.split()
        if words[0] == "path" and words[2:5] == [endpoint, delay, edge]:
            return folder / f"{words[1]}.json"
    raise AssertionError(f"no {delay} {edge} path to {endpoint}")


def _table(cell, pin, related, kind, name):
    found = [table for key, table in cell.tables.items() if key[:4] == (pin, related, kind, name)]
    assert len(found) == 1, (cell.name, pin, related, kind, name)
    return found[0]


def _record(name, delay, edge, slack, launch_edge="rise", required=990.0, check=10.0):
    points = (PathPoint("R1/QN", "fall", 60.0, 20.0), PathPoint("R2/D", edge, 100.0, 15.0))
    return sta.PathRecord(name, "R2/D", delay, edge, sta.ROLES[delay], launch_edge, "rise",
                          100.0, required, slack, check, 0.0, points, (FLOP, FLOP))


# ------------------------------------------------------------------
# second calculation
# ------------------------------------------------------------------
def _written():
    """Pin capacitances by (cell, pin, edge) and transition tables by (cell, pin, related pin,
    edge) of the sample libraries, in ps and fF."""
    capacitances, transitions = {}, {}
    unit = {"time": 1.0, "input_net_transition": 1.0, "total_output_net_capacitance": 1.0}
    for path in LIBRARIES:
        text = path.read_text()
        assert 'time_unit : "1ps";' in text and "capacitive_load_unit (1,ff);" in text
        library = parse_liberty(text)
        templates = compare._templates(library, path)
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for edge in ("rise", "fall"):
                    if pin[f"{edge}_capacitance"] is not None:
                        capacitances[(cell.args[0], pin.args[0], edge)] = \
                            float(pin[f"{edge}_capacitance"])
                    for timing in pin.get_groups("timing"):
                        for table in timing.get_groups(f"{edge}_transition"):
                            key = (cell.args[0], pin.args[0],
                                   str(timing["related_pin"]).strip('"'), edge)
                            transitions[key] = compare._oriented(
                                table, templates, compare.TABLE_AXES["cell"], unit, str(key))
    return capacitances, transitions


def test_arrival_is_the_sum_of_the_liberty_lookups(timed, design):
    # Loads come from the written pin capacitances and transitions are carried through the
    # transition tables, so a swapped table or capacitance changes the sum. Each net of the
    # netlist has one sink.
    cells = read_liberty(LIBRARIES)
    capacitances, transitions = _written()
    setups = [record for record in timed.records if record.delay == "max"]
    assert {record.capture for record in setups} == {"R2"}
    assert timed.without == ("R1/D",)
    for record in setups:
        report = json.loads(_report(timed.folder, "R2/D", "max", record.data_edge).read_text())
        source = report["checks"][0]["source_path"]
        cell_of = {item["pin"]: item["cell"] for item in source}
        reported = {entry["pin"]: entry["capacitance"] * 1e15 for entry in source
                    if "capacitance" in entry}

        def load(driver, sink):
            return capacitances[(cell_of[sink.pin], sink.port, sink.edge)]

        # clock to output
        launch, first = record.points[0], record.points[1]
        wanted = load(launch, first)
        assert reported[launch.pin] == pytest.approx(wanted, rel=1e-3)
        delay = _table(cells[FLOP], launch.port, "CLK", "rising_edge", f"cell_{launch.edge}")
        slew = transitions[(FLOP, launch.port, "CLK", launch.edge)]
        total = lookup(delay.index_1, delay.index_2, delay.values, design.clock_slew_ps, wanted)
        carried = lookup(slew.index_1, slew.index_2, slew.values, design.clock_slew_ps, wanted)
        assert launch.slew_ps == pytest.approx(carried, rel=HAND_LIMIT)

        # each cell arc at the carried transition and the written load
        for index in range(1, len(record.points) - 1, 2):
            entry, leaving, sink = record.points[index:index + 3]
            cell = cells[cell_of[leaving.pin]]
            wanted = load(leaving, sink)
            assert reported[leaving.pin] == pytest.approx(wanted, rel=1e-3)
            delay = _table(cell, leaving.port, entry.port, "combinational",
                           f"cell_{leaving.edge}")
            slew = transitions[(cell.name, leaving.port, entry.port, leaving.edge)]
            total += lookup(delay.index_1, delay.index_2, delay.values, carried, wanted)
            carried = lookup(slew.index_1, slew.index_2, slew.values, carried, wanted)
        assert abs(total - record.data_arrival_ps) <= HAND_LIMIT * record.data_arrival_ps, \
            (record.data_edge, total, record.data_arrival_ps)


def test_setup_paths_run_from_register_to_register(design, tmp_path):
    paths = sta.setup_paths(design, NETLIST, LIBRARIES, tmp_path)
    assert list(paths) == ["R2"]
    path = paths["R2"]
    assert (path.launch, path.capture, path.launch_edge, path.capture_edge) == \
        ("R1", "R2", "rise", "rise")
    assert [point.pin for point in path.points] == \
        ["R1/QN", "u_inv/A", "u_inv/Y", "u_nand/B", "u_nand/Y", "R2/D"]
    # OpenSTA subtracts in single precision
    assert path.slack_ps == pytest.approx(path.required_ps - path.data_arrival_ps, abs=1e-4)


# ------------------------------------------------------------------
# a run that cannot be read fails
# ------------------------------------------------------------------
def test_missing_liberty_fails(design, tmp_path):
    with pytest.raises(PathError, match="does not exist"):
        sta.run_sta(design, NETLIST, [tmp_path / "nokit.lib", LIBRARIES[1]], tmp_path)


def test_sta_warning_fails(design, tmp_path):
    wrong = dataclasses.replace(design, loads_ff={"nokit": 3.0})
    with pytest.raises(PathError, match="warnings or errors"):
        sta.run_sta(wrong, NETLIST, LIBRARIES, tmp_path)


def test_missing_points_file_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    (folder / "points.txt").unlink()
    with pytest.raises(PathError, match="does not exist"):
        sta.read_run(folder)


def test_points_file_without_done_line_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    text = (folder / "points.txt").read_text()
    (folder / "points.txt").write_text(text[:text.index("done")])
    with pytest.raises(PathError, match="done line"):
        sta.read_run(folder)


def test_garbled_points_line_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    text = (folder / "points.txt").read_text()
    (folder / "points.txt").write_text(text.replace("point u_inv/A", "point u_inv/A x", 1))
    with pytest.raises(PathError, match="cannot read"):
        sta.read_run(folder)


def test_missing_report_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    _report(folder, "R2/D", "min", "fall").unlink()
    with pytest.raises(PathError, match="does not exist"):
        sta.read_run(folder)


def test_garbled_report_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    _report(folder, "R2/D", "max", "rise").write_text('{"checks": [ {"type": ')
    with pytest.raises(PathError, match="not valid JSON"):
        sta.read_run(folder)


def test_report_without_a_section_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    path = _report(folder, "R2/D", "max", "fall")
    data = json.loads(path.read_text())
    del data["checks"][0]["source_path"]
    path.write_text(json.dumps(data))
    with pytest.raises(PathError, match="has no source_path"):
        sta.read_run(folder)


def test_pins_that_disagree_fail(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    path = _report(folder, "R2/D", "max", "rise")
    data = json.loads(path.read_text())
    data["checks"][0]["source_path"][1]["pin"] = "u_nand/A"
    path.write_text(json.dumps(data))
    with pytest.raises(PathError, match="runs through"):
        sta.read_run(folder)


def test_arrival_twice_the_points_file_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    path = _report(folder, "R2/D", "max", "rise")
    data = json.loads(path.read_text())
    data["checks"][0]["data_arrival_time"] *= 2
    path.write_text(json.dumps(data))
    with pytest.raises(PathError, match="data_arrival_time"):
        sta.read_run(folder)


def test_swapped_edge_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    path = _report(folder, "R2/D", "max", "rise")
    other = _report(folder, "R2/D", "max", "fall")
    shutil.copy(other, path)
    with pytest.raises(PathError):
        sta.read_run(folder)


def test_endpoint_with_a_missing_edge_fails(timed, tmp_path):
    folder = _copy(timed, tmp_path)
    lines = (folder / "points.txt").read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:5] == ["path", line.split()[1], "R2/D", "min", "fall"])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith("end "))
    kept = lines[:start] + ["none R2/D min fall"] + lines[end + 1:]
    kept[-1] = f"done {int(kept[-1].split()[1]) - 1}"
    (folder / "points.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(PathError, match="none at min"):
        sta.read_run(folder)


# ------------------------------------------------------------------
# worst paths and periods
# ------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_slack_in_both_orders(order):
    records = [_record("path1", "max", "rise", 40.0), _record("path2", "max", "fall", 39.0)]
    picked = sta.least_slack([records[index] for index in order])
    assert picked.name == "path2"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_setup_ignores_hold_paths(order):
    records = [_record("path1", "max", "rise", 40.0), _record("path2", "max", "fall", 41.0),
               _record("path3", "min", "rise", 5.0)]
    assert sta.worst_setup([records[index] for index in order]).name == "path1"


def test_trailing_hold_is_the_other_edge():
    records = [_record("path3", "min", "rise", 5.0), _record("path4", "min", "fall", 7.0)]
    assert sta.trailing_hold(records, "rise").name == "path4"
    assert sta.trailing_hold(records, "fall").name == "path3"
    with pytest.raises(PathError, match="expected one"):
        sta.trailing_hold(records[:1], "rise")


def test_minimum_period_of_a_half_cycle_path():
    assert sta.minimum_period(200.0, 40.0, 0.5) == pytest.approx(120.0)
    assert sta.minimum_period(200.0, 40.0, 1.0) == pytest.approx(160.0)
    with pytest.raises(PathError):
        sta.minimum_period(200.0, 40.0, 0.0)


def test_period_share_from_the_capture_edge():
    # a rising launch captured at the falling edge, T = 200 ps
    half = _record("path1", "max", "rise", 40.0, required=90.0, check=10.0)
    full = _record("path2", "max", "rise", 40.0, required=190.0, check=10.0)
    assert sta.period_share(half, 200.0) == 0.5
    assert sta.period_share(full, 200.0) == 1.0
    assert sta.minimum_period(200.0, 40.0, sta.period_share(half, 200.0)) == \
        pytest.approx(120.0)
    off_edge = _record("path3", "max", "rise", 40.0, required=140.0, check=10.0)
    with pytest.raises(PathError, match="not a clock edge"):
        sta.period_share(off_edge, 200.0)


def test_hold_margin_is_arrival_less_clock():
    record = dataclasses.replace(_record("path3", "min", "fall", 85.0), required_ps=15.0,
                                 check_ps=15.0)
    assert record.hold_margin_ps == pytest.approx(100.0)
    with pytest.raises(PathError):
        _record("path1", "max", "rise", 40.0).hold_margin_ps


# ------------------------------------------------------------------
# own point SDF
# ------------------------------------------------------------------
@pytest.mark.parametrize("edge, setup_line, hold_line", [
    ("rise", "(SETUP (posedge D) (posedge CLK) (10.123457:10.123457:10.123457))",
             "(HOLD (negedge D) (posedge CLK) (74.313465:74.313465:74.313465))"),
    ("fall", "(SETUP (negedge D) (posedge CLK) (10.123457:10.123457:10.123457))",
             "(HOLD (posedge D) (posedge CLK) (74.313465:74.313465:74.313465))"),
])
def test_own_point_sdf(edge, setup_line, hold_line):
    text = own_point.sdf_text("two_stage", "R2", FLOP, [(edge, 10.1234561, 74.313465)])
    lines = [line.strip() for line in text.splitlines()]
    assert "(TIMESCALE 1ps)" in lines and "(INSTANCE R2)" in lines
    assert lines[lines.index("(TIMINGCHECK") + 1:lines.index("(TIMINGCHECK") + 3] == \
        [setup_line, hold_line]


def test_own_point_sdf_refuses_an_escaped_name():
    with pytest.raises(PathError, match="plain instance name"):
        own_point.sdf_text("two_stage", "\\R2[0]", FLOP, [("rise", 10.0, 70.0)])


def test_own_point_sdf_of_both_edges():
    text = own_point.sdf_text("two_stage", "R2", FLOP, [("rise", 10.0, 70.0),
                                                         ("fall", -1.5, 60.0)])
    checks = [line.strip() for line in text.splitlines() if line.strip().startswith("(")
              and ("SETUP" in line or "HOLD" in line)]
    assert checks == ["(SETUP (posedge D) (posedge CLK) (10.000000:10.000000:10.000000))",
                      "(HOLD (negedge D) (posedge CLK) (70.000000:70.000000:70.000000))",
                      "(SETUP (negedge D) (posedge CLK) (-1.500000:-1.500000:-1.500000))",
                      "(HOLD (posedge D) (posedge CLK) (60.000000:60.000000:60.000000))"]


@pytest.mark.parametrize("points", [[], [("rise", 1.0, 2.0), ("rise", 1.0, 2.0)],
                                    [("up", 1.0, 2.0)]])
def test_own_point_sdf_refuses_bad_edges(points):
    with pytest.raises(PathError, match="data edges"):
        own_point.sdf_text("two_stage", "R2", FLOP, points)


def test_annotation_that_was_not_applied_fails():
    job = {"data_edge": "rise", "hold_ps": 74.313465}
    setup = dataclasses.replace(_record("path1", "max", "rise", 40.0), check_ps=10.123457)
    hold = dataclasses.replace(_record("path4", "min", "fall", 0.0), check_ps=74.313458)
    own_point.check_annotation("R2", job, {"setup_ps": 10.1234561}, [setup, hold])
    library = dataclasses.replace(setup, check_ps=12.308293)
    with pytest.raises(PathError, match="setup check of the rise edge"):
        own_point.check_annotation("R2", job, {"setup_ps": 10.1234561}, [library, hold])


@pytest.mark.parametrize("hold, bracket", [(14.704227, [9.269034, 12.808293]),
                                           (14.704226, [11.808293, 17.308293])])
def test_own_point_bracket_on_either_side_of_the_library_hold(hold, bracket):
    job = own_point.search_job("R2", "R2/D", FLOP, "tt", "rise", 21.9, 20.0, hold,
                               library_setup_ps=12.308293, independent_setup_ps=10.269034,
                               library_hold_ps=14.704227)
    assert job["bracket_ps"] == pytest.approx(bracket)
