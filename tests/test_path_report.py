# ------------------------------------------------------------------
# test_path_report.py : path delay gate and pessimism lines
# ------------------------------------------------------------------
import copy

import pytest

from utcorr.path import report
from utcorr.path.timing import PathError


def _timing(setup, hold, slack, period):
    return {"setup_ps": setup, "hold_ps": hold, "slack_ps": slack, "minimum_period_ps": period}


def _entry(register, ngspice, sta, margin=40.0):
    return {"register": register, "path": f"R1 to {register}", "ngspice_delay_ps": ngspice,
            "sta_delay_ps": sta, "failing_period_ps": 100.0, "period_runs": 12,
            "hold_margin_ps": margin,
            "timings": {"independent": _timing(10.0, 12.0, 890.0, 110.0),
                        "library":     _timing(16.0, 18.0, 884.0, 116.0),
                        "own":         _timing(12.0, 40.0, 888.0, 112.0)}}


def _record(*entries):
    return {"design": "pipeline3", "corner": "tt", "registers": list(entries),
            "timed_registers": [entry["register"] for entry in entries],
            "pattern": {"checked": 51, "cycles": 16, "seed": 1},
            "hand": {"register": "R3", "hand_period_ps": 103.0, "failing_period_ps": 100.0,
                     "hand_setup_ps": 10.0, "ngspice_delay_ps": 90.0}}


def test_error_just_under_the_bound_passes():
    lines, passed = report.gate_lines(_record(_entry("R2", 100.0, 109.9)))

    assert passed
    assert "pipeline3.tt.R2.delay = ngspice 100.000 ps, OpenSTA 109.900 ps, error +9.90% " \
           "against 10%: pass" in lines


@pytest.mark.parametrize("sta", [110.1, 89.9])
def test_error_just_over_the_bound_fails_on_either_side(sta):
    lines, passed = report.gate_lines(_record(_entry("R2", 100.0, sta), _entry("R3", 50, 50)))

    assert not passed
    assert lines[-1].startswith("pipeline3.tt.path = FAIL")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_path_is_the_furthest_in_either_order(order):
    entries = [_entry("R2", 100.0, 103.0), _entry("R3", 50.0, 47.0)]
    lines, _ = report.gate_lines(_record(*(entries[i] for i in order)))

    assert "pipeline3.tt.worst_delay = R3: error -6.00% against 10%" in lines


def test_pessimism_and_own_point_lines():
    lines, _ = report.gate_lines(_record(_entry("R2", 100.0, 101.0)))

    assert "pipeline3.tt.R2.library = library point: setup 16.000 ps, hold 18.000 ps, slack " \
           "884.000 ps, minimum period 116.000 ps, pessimism +16.000 ps" in lines
    assert any(line.startswith("pipeline3.tt.R2.own_point = removes 4.000 ps") for line in lines)
    assert "pipeline3.tt.R2.independent = not optimistic (10.000 ps of pessimism)" in lines


def test_own_point_at_a_small_hold_margin_removes_none():
    lines, _ = report.gate_lines(_record(_entry("R2", 100.0, 101.0, margin=18.0)))

    assert "pipeline3.tt.R2.own_point = removes none: hold margin 18.000 ps is no larger " \
           "than the library point's hold 18.000 ps" in lines


def test_optimistic_independent_timing_is_named():
    entry = _entry("R2", 100.0, 101.0)
    entry["timings"]["independent"]["minimum_period_ps"] = 97.5
    lines, _ = report.gate_lines(_record(entry))

    assert "pipeline3.tt.R2.independent = optimistic by 2.500 ps" in lines


@pytest.mark.parametrize("hand, passed", [(109.9, True), (110.1, False), (89.9, False)])
def test_hand_period_bound(hand, passed):
    record = _record(_entry("R2", 100.0, 101.0))
    record["hand"]["hand_period_ps"] = hand

    assert report.gate_lines(record)[1] is passed


@pytest.mark.parametrize("setup, passed", [(8.1, True), (7.9, False), (12.1, False),
                                           (11.9, True)])
def test_capture_part_just_inside_and_past_its_bound(setup, passed):
    # failing period 100 ps less the ngspice path delay 90 ps: a capture part of 10 ps
    record = _record(_entry("R2", 100.0, 101.0))
    record["hand"]["hand_setup_ps"] = setup

    lines, met = report.gate_lines(record)
    assert met is passed
    assert any(line.startswith("pipeline3.tt.hand.capture = R3: failing period less the "
                               "ngspice path delay 10.000 ps") for line in lines)


@pytest.mark.parametrize("damage", [
    lambda record: record["registers"][0].pop("sta_delay_ps"),
    lambda record: record["registers"][0].update(ngspice_delay_ps="85"),
    lambda record: record["registers"][0].update(ngspice_delay_ps=float("nan")),
    lambda record: record["registers"][0]["timings"].pop("own"),
    lambda record: record.pop("hand"),
    lambda record: record["hand"].pop("hand_setup_ps"),
    lambda record: record["hand"].pop("ngspice_delay_ps"),
    lambda record: record.update(registers=[]),
    lambda record: record.update(timed_registers=["R2", "R3"]),
    lambda record: record.pop("timed_registers"),
    lambda record: record.pop("pattern"),
    lambda record: record.update(pattern={"checked": 0}),
    lambda record: record["registers"][0].update(ngspice_delay_ps=0.0),
])
def test_missing_or_garbled_figure_fails(damage):
    record = copy.deepcopy(_record(_entry("R2", 100.0, 101.0)))
    damage(record)

    with pytest.raises(PathError):
        report.gate_lines(record)


@pytest.mark.parametrize("data, limit", [(100.0 - 16.0 - 2.1, "clock"),
                                         (100.0 - 16.0 - 1.9, "data")])
def test_limit_of_the_failing_period_just_past_the_margin(data, limit):
    entry = _entry("R2", 100.0, 101.0)
    entry["timings"]["independent"]["minimum_period_ps"] = 97.5
    entry["failing_data_ps"] = data
    lines, _ = report.gate_lines(_record(entry))

    line = next(line for line in lines if line.startswith("pipeline3.tt.R2.limit"))
    assert line.startswith(f"pipeline3.tt.R2.limit = {limit}:")
    cause = ", because the clock and not the data limits the failing period"
    assert ("pipeline3.tt.R2.independent = optimistic by 2.500 ps"
            + (cause if limit == "clock" else "")) in lines


def test_limit_when_the_data_never_arrives():
    entry = _entry("R2", 100.0, 101.0)
    entry["failing_data_ps"] = None
    lines, _ = report.gate_lines(_record(entry))

    assert any(line.startswith("pipeline3.tt.R2.limit = data: at the failing period the data "
                               "pin does not reach 50%") for line in lines)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hand_period_takes_the_first_data_limited_register(order):
    clock, data = _entry("R2", 100.0, 101.0), _entry("R3", 100.0, 101.0)
    clock["failing_data_ps"] = 60.0
    data["failing_data_ps"] = 90.0
    entries = [clock, data]
    record = _record(*(entries[index] for index in order))

    assert report.data_limited(record) == "R3"
    data["failing_data_ps"] = 60.0
    assert report.data_limited(record) is None


def test_timing_limited_by_another_edge_is_named():
    entry = _entry("R3", 100.0, 101.0)
    entry["timings"]["own"].update(data_edge="fall", worst_edge="rise",
                                   worst_min_period_ps=114.5)
    entry["timings"]["library"].update(data_edge="fall", worst_edge="fall",
                                       worst_min_period_ps=116.0)
    lines, _ = report.gate_lines(_record(entry))

    assert "pipeline3.tt.R3.own.worst_edge = the rise data edge limits the own point timing " \
           "at 114.500 ps, and ngspice times the fall edge" in lines
    assert not any(line.startswith("pipeline3.tt.R3.library.worst_edge") for line in lines)
