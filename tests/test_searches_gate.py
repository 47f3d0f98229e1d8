# ------------------------------------------------------------------
# test_searches_gate.py : G range, seeded fallback, search comparison
# ------------------------------------------------------------------
import copy
from types import SimpleNamespace

import pytest

from utcorr.measure import constraint
from utcorr.measure.constraint import MeasureError, comparison_lines, generous_lines, over_range
from utcorr.measure.outcome import NOT_CAPTURED, PASS, Run

CELL = "DFFHQNx2_ASAP7_75t_R"


# ------------------------------------------------------------------
# G range
# ------------------------------------------------------------------
def point(setup, hold):
    return {"policy": "diagonal", "setup_ps": setup, "hold_ps": hold}


def side(generous, t0, s_ind, h_ind, setup, hold):
    return {"generous_ps": generous, "t0_ps": t0, "s_ind_ps": s_ind, "h_ind_ps": h_ind,
            "point": point(setup, hold), "runs": {"s_ind": 4, "h_ind": 5, "point": 6},
            "hits": {"s_ind": 0, "h_ind": 0, "point": 0}}


# trail of the rising data edge at ss, 40/40 ps, four doublings that never settle
TRAIL = [[325.0, 106.298], [650.0, 106.201], [1300.0, 106.094], [2600.0, 105.983],
         [5200.0, 105.875]]


def unsettled_entry():
    start = side(325.0, 106.298, 16.382, 21.868, 20.159, 25.646)
    end = side(5200.0, 105.875, 16.521, 21.064, 20.796, 25.338)
    written = over_range(start, end)
    return {"contour": "rise", "data_slew_ps": 40.0, "clock_slew_ps": 40.0,
            "generous_ps": 5200.0, "t0_ps": 105.875, "generous_met": False,
            "generous_moved_ps": 0.108, "generous_trail": copy.deepcopy(TRAIL),
            "s_ind_ps": written["s_ind_ps"], "h_ind_ps": written["h_ind_ps"],
            "point": written["point"], "generous_range": {"start": start, "end": end}}


def settled_entry():
    trail = [[325.0, 70.100], [650.0, 70.080]]
    return {"contour": "fall", "data_slew_ps": 40.0, "clock_slew_ps": 40.0,
            "generous_ps": 325.0, "t0_ps": 70.100, "generous_met": True,
            "generous_moved_ps": 0.02, "generous_trail": trail,
            "s_ind_ps": -0.4, "h_ind_ps": -4.7, "point": point(18.8, 14.5)}


def results(*entries):
    return {"cell": CELL, "corner": "ss", "constraints": list(entries)}


def test_over_range_takes_the_greater_of_each_in_both_orders():
    early = side(325.0, 106.3, 16.382, 21.868, 20.159, 25.646)
    late = side(5200.0, 105.9, 16.521, 21.064, 20.796, 25.338)
    for first, second in ((early, late), (late, early)):
        written = over_range(first, second)
        assert (written["s_ind_ps"], written["h_ind_ps"]) == (16.521, 21.868)
        assert written["point"] == point(20.796, 25.646)


def test_unsettled_g_written_over_its_range_passes():
    lines, passed = generous_lines(results(unsettled_entry(), settled_entry()))
    assert passed
    rise = next(line for line in lines if ".rise.c40 = " in line)
    assert "rule NOT met after 4 doublings" in rise
    assert "h_ind 21.868 to 21.064" in rise
    fall = next(line for line in lines if ".fall.c40 = " in line)
    assert fall.endswith("rule met")
    assert "G 325 ps, t0 70.100 ps" in fall


def test_unsettled_g_writing_the_last_g_alone_fails():
    entry = unsettled_entry()
    entry["h_ind_ps"] = entry["generous_range"]["end"]["h_ind_ps"]
    lines, passed = generous_lines(results(entry))
    assert not passed
    assert "does not write the greater values" in lines[0]


def test_unsettled_g_without_range_fails():
    entry = unsettled_entry()
    del entry["generous_range"]
    lines, passed = generous_lines(results(entry))
    assert not passed and "holds no G range" in lines[0]


def test_range_measured_at_another_g_fails():
    entry = unsettled_entry()
    entry["generous_range"]["start"]["generous_ps"] = 650.0
    lines, passed = generous_lines(results(entry))
    assert not passed and "other G than the trail's first and last" in lines[0]


def test_settled_g_with_a_range_fails():
    entry = settled_entry()
    entry["generous_range"] = unsettled_entry()["generous_range"]
    lines, passed = generous_lines(results(entry))
    assert not passed and "holds a G range although G is found" in lines[0]


@pytest.mark.parametrize("moved, met", [(0.049, True), (0.051, False)])
def test_recorded_rule_must_follow_the_trail(moved, met):
    entry = settled_entry()
    entry["generous_trail"] = [[325.0, 70.1], [650.0, 70.1 + moved]]
    entry["generous_met"] = not met
    lines, passed = generous_lines(results(entry))
    assert not passed and f"its trail says {met}" in lines[0]


def test_entry_at_the_wrong_step_of_its_trail_fails():
    entry = settled_entry()
    entry["generous_ps"], entry["t0_ps"] = 650.0, 70.080
    lines, passed = generous_lines(results(entry))
    assert not passed and "other than its trail gives" in lines[0]


def test_missing_trail_fails():
    entry = settled_entry()
    del entry["generous_trail"]
    with pytest.raises(MeasureError, match="hold no G trail"):
        generous_lines(results(entry))


def test_no_entries_fail():
    with pytest.raises(MeasureError, match="hold no constraint entry"):
        generous_lines(results())


# ------------------------------------------------------------------
# Search comparison
# ------------------------------------------------------------------
def arc(seeded, plain, search="s_ind"):
    return {"contour": "rise", "data_slew_ps": 25.0, "clock_slew_ps": 40.0, "search": search,
            "seeded_runs": 4, "seeded_hits": 0, "seed": "corner", "plain_runs": 12,
            "seeded_ps": seeded, "plain_ps": plain}


def compared(*arcs):
    return {"cell": CELL, "corner": "ff", "search_comparison": {"arcs": list(arcs)}}


@pytest.mark.parametrize("seeded, plain, passed", [(10.0, 10.049, True), (10.049, 10.0, True),
                                                   (10.0, 10.05, False), (10.05, 10.0, False)])
def test_comparison_just_inside_and_at_the_resolution(seeded, plain, passed):
    lines, found = comparison_lines(compared(arc(seeded, plain)))
    assert found is passed
    assert lines[-1].startswith(f"{CELL}.ff.search_comparison = {'pass' if passed else 'FAIL'}")


def test_comparison_names_the_greatest_difference_in_either_order():
    for first, second in ((arc(1.0, 1.01), arc(2.0, 2.03, "h_ind")),
                          (arc(2.0, 2.03, "h_ind"), arc(1.0, 1.01))):
        lines, _ = comparison_lines(compared(first, second))
        assert "greatest difference -0.030 ps" in lines[-1]
        assert "h_ind" in lines[-1]


def test_comparison_absent_gives_no_line():
    assert comparison_lines({"cell": CELL, "corner": "tt"}) == ([], True)


@pytest.mark.parametrize("garbled", [{"arcs": []}, {}, None])
def test_comparison_without_arcs_fails(garbled):
    results = {"cell": CELL, "corner": "ff", "search_comparison": garbled}
    if garbled is None:
        results["search_comparison"] = "garbled"
    with pytest.raises(MeasureError, match="holds no searches"):
        comparison_lines(results)


def test_comparison_arc_without_values_fails():
    broken = arc(1.0, 1.0)
    del broken["plain_ps"]
    with pytest.raises(MeasureError, match="holds no seeded and plain value"):
        comparison_lines(compared(broken))


# ------------------------------------------------------------------
# Seeded bracket that does not hold
# ------------------------------------------------------------------
class Bench:
    """Synthetic flop: passes where setup > 10.0 and hold > 20.0 and their sum > 35.0."""

    pushout = 0.10

    def __init__(self):
        self.cell = SimpleNamespace(name=CELL)
        self.corner = SimpleNamespace(name="tt")
        self.contour = "rise"
        self.calls = 0

    def widths(self, data_slew, clock_slew):
        return 50.0, 50.0

    def run(self, setup, hold, data_slew, clock_slew, limit, generous):
        self.calls += 1
        if setup > 10.0 and hold > 20.0 and setup + hold > 35.0:
            return Run(PASS, 70.0, 0.0)
        return Run(NOT_CAPTURED, None, 0.7)


def test_seed_far_off_falls_back_to_the_first_bracket():
    bench = Bench()
    wrong = {"s_ind_ps": (-15.0, 0.15, "committed"), "h_ind_ps": (20.02, 0.15, "committed"),
             "margin_ps": (2.5, 0.15, "committed")}
    found = constraint.slew_pair(bench, 40, 40, 70.0, 400.0, wrong)
    assert 10.0 < found["s_ind_ps"] <= 10.05
    assert 20.0 < found["h_ind_ps"] <= 20.05
    assert found["runs"]["s_ind"] > 5
    assert found["runs"]["s_ind"] <= constraint.MAX_RUNS


def test_plain_search_runs_more_than_a_good_seed():
    seeded, plain = Bench(), Bench()
    good = {"s_ind_ps": (10.02, 0.15, "committed"), "h_ind_ps": (20.02, 0.15, "committed"),
            "margin_ps": (2.49, 0.15, "committed")}
    first = constraint.slew_pair(seeded, 40, 40, 70.0, 400.0, good)
    second = constraint.slew_pair(plain, 40, 40, 70.0, 400.0, plain=True,
                                  anchors=(first["s_ind_ps"], first["h_ind_ps"]))
    assert seeded.calls < plain.calls
    assert abs(first["s_ind_ps"] - second["s_ind_ps"]) < 0.05
    assert abs(first["margin_ps"] - second["margin_ps"]) < 0.05
