# ------------------------------------------------------------------
# test_contour.py : traced setup and hold contour and its gate
# ------------------------------------------------------------------
import bisect
import json
import math
from pathlib import Path

import pytest

from utcorr.measure.constraint import MeasureError
from utcorr.measure.contour import (BEND_PS, END_TARGET_PS, END_WITHIN_PS, FINE_PS,
                                    LEAST_INTERVAL_PS, LEAST_STEPS, START_OFFSET_PS,
                                    UNSEEN_POINTS, Pair, bends, check_record, check_unseen,
                                    curve, judge, measured_points, offending, predicted,
                                    read_record, report_lines, sweep_setups, trace,
                                    unseen_setups, verdict, worst, write_record)
from utcorr.measure.outcome import LATE, NOT_CAPTURED, PASS, Run
from utcorr.measure.search import RESOLUTION_PS

CASES     = Path(__file__).parent / "cases"
RISE_FILE = CASES / "contour_dffhqnx2_tt_rise_d40_c40.json"
FALL_FILE = CASES / "contour_dffhqnx2_tt_fall_d40_c40.json"


def stored(edge):
    """A fresh copy of one committed contour file, safe to alter."""
    return json.loads((RISE_FILE if edge == "rise" else FALL_FILE).read_text())


def contour_of(*pairs, width=RESOLUTION_PS):
    return [{"setup_ps": setup, "hold_ps": hold, "fail_ps": hold - width, "resolution_ps": width}
            for setup, hold in pairs]


def replay(setup, error, inside=PASS, outside=LATE):
    return {"setup_ps": setup, "hold_ps": 20.0, "inside": inside, "outside": outside,
            "true_hold_ps": 20.0 - error, "error_ps": error}


def clean_record():
    return {"non_monotone": [],
            "replay": [replay(11.0, 0.3), replay(12.0, -0.2), replay(13.0, 0.1),
                       replay(14.0, -0.4)]}


# ------------------------------------------------------------------
# Monotonicity on bracket ends
# ------------------------------------------------------------------
def test_hold_rising_with_setup_is_named():
    points = contour_of((11.0, 24.0), (12.0, 22.0), (13.0, 22.6), (14.0, 20.0))
    found = offending(points)

    assert len(found) == 1
    assert found[0]["lower"] == [12.0, 22.0]
    assert found[0]["upper"] == [13.0, 22.6]
    assert found[0]["rise_ps"] == pytest.approx(0.6, abs=1e-12)
    assert found[0]["certain"] is True
    assert verdict(dict(clean_record(), non_monotone=found)) == [
        "hold rises by 0.600 ps from (12.000, 22.000) to (13.000, 22.600) ps"]


# Pass end and fail end of the point at 10 ps, then of the point at 11 ps. Holds about zero keep
# a difference of exactly 0.05 ps from reading a few ulp over it.
@pytest.mark.parametrize("lower, upper, expected", [
    ((0.0, -0.05),  (0.0, -0.05),       "cleared"),
    ((0.0, -0.05),  (0.0001, -0.0499),  "undecided"),
    ((0.0, -0.05),  (0.1, 0.05),        "undecided"),
    ((0.0, -0.05),  (0.1001, 0.0501),   "certain"),
    ((0.0, -0.05),  (-0.02, -0.07),     "cleared"),
    ((0.0, -0.01),  (0.04, -0.01),      "cleared"),
    ((0.0, -0.01),  (0.0401, -0.0099),  "undecided"),
    ((0.0, -0.05),  (0.0, -0.01),       "cleared"),
    ((0.0, -0.05),  (0.0001, -0.0099),  "undecided"),
], ids=["cleared on the limit", "undecided just past it", "undecided on the certain limit",
        "certain just past it", "falling", "fine under coarse cleared",
        "fine under coarse undecided", "coarse under fine cleared",
        "coarse under fine undecided"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_pair_is_judged_on_both_bracket_ends(lower, upper, expected, reverse):
    points = [{"setup_ps": setup, "hold_ps": hold, "fail_ps": fail}
              for setup, (hold, fail) in ((10.0, lower), (11.0, upper))]
    if reverse:
        points.reverse()
    found = offending(points)

    if expected == "cleared":
        assert found == []
    else:
        assert [(item["lower"], item["upper"]) for item in found] == [
            ([10.0, lower[0]], [11.0, upper[0]])]
        assert found[0]["certain"] is (expected == "certain")


def test_undecided_pair_is_named_as_such():
    points = [{"setup_ps": 10.0, "hold_ps": 0.0, "fail_ps": -0.05},
              {"setup_ps": 11.0, "hold_ps": 0.1, "fail_ps": 0.05}]

    assert verdict(dict(clean_record(), non_monotone=offending(points))) == [
        "hold may rise, undecided at the resolution, by 0.100 ps from (10.000, 0.000) to "
        "(11.000, 0.100) ps"]


def test_rise_between_points_that_are_not_neighbours_is_caught():
    # each step rises 0.04 ps, inside the slack on fine brackets, but the two together 0.08 ps
    points = contour_of((11.0, 22.0), (12.0, 22.04), (13.0, 22.08), (14.0, 20.0), width=FINE_PS)
    found = offending(points)

    assert [(item["lower"], item["upper"]) for item in found] == [([11.0, 22.0], [13.0, 22.08])]
    assert found[0]["certain"] is True


# ------------------------------------------------------------------
# Replay verdict
# ------------------------------------------------------------------
def test_clean_record_has_no_reasons():
    assert verdict(clean_record()) == []


@pytest.mark.parametrize("error", [2.001, -2.001])
def test_replay_error_just_past_the_bound_fails(error):
    record = clean_record()
    record["replay"][2] = replay(13.0, error)

    assert verdict(record) == [f"s* 13.000 ps, h* 20.000 ps: error {error:+.3f} ps against the "
                               f"true hold {20.0 - error:.3f} ps, over 2 ps"]


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_replay_error_on_the_bound_passes(error):
    record = clean_record()
    record["replay"][2] = replay(13.0, error)

    assert verdict(record) == []


@pytest.mark.parametrize("inside", [LATE, NOT_CAPTURED])
def test_inside_run_that_does_not_pass_fails(inside):
    record = clean_record()
    record["replay"][1] = replay(12.0, -0.2, inside=inside)

    assert verdict(record) == [f"s* 12.000 ps, h* 20.000 ps: the run at h* + 2 ps is {inside}"]


def test_outside_run_that_passes_fails():
    record = clean_record()
    record["replay"][0] = replay(11.0, 0.3, outside=PASS)

    assert verdict(record) == ["s* 11.000 ps, h* 20.000 ps: the run at h* - 2 ps passes"]


def test_fewer_than_four_replays_fails():
    record = clean_record()
    del record["replay"][3]

    assert verdict(record) == ["3 unseen points replayed, fewer than 4"]


@pytest.mark.parametrize("errors", [(-1.5, 1.2), (1.2, -1.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_replay_is_by_magnitude_with_its_sign(errors, reverse):
    replays = [replay(11.0, errors[0]), replay(12.0, errors[1])]
    if reverse:
        replays.reverse()

    assert worst(replays)["error_ps"] == -1.5


def test_worst_of_no_replay_raises():
    with pytest.raises(MeasureError, match="holds no replayed point"):
        worst([])


# ------------------------------------------------------------------
# Unseen setups
# ------------------------------------------------------------------
SWEPT = contour_of((11.0, 24.0), (12.0, 21.0), (13.0, 20.0), (14.0, 19.9), (15.0, 19.0))


def quarters(points, setups):
    """Quarter of the swept setup span that holds each setup, the last one closed."""
    first, last = points[0]["setup_ps"], points[-1]["setup_ps"]
    width = (last - first) / UNSEEN_POINTS
    return sorted(min(int((setup - first) // width), UNSEEN_POINTS - 1) for setup in setups)


@pytest.mark.parametrize("setup", [12.0, 12.04, 13.96])
def test_unseen_setup_on_a_swept_one_is_refused(setup):
    with pytest.raises(MeasureError, match="coincides with the swept setup"):
        check_unseen(SWEPT, [12.5, setup])


@pytest.mark.parametrize("setup", [10.5, 15.5])
def test_unseen_setup_outside_the_sweep_is_refused(setup):
    with pytest.raises(MeasureError, match="outside the swept span 11.000 to 15.000 ps"):
        check_unseen(SWEPT, [setup])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_unseen_setups_lie_one_in_each_quarter_of_the_span(edge):
    record = stored(edge)["contour"]
    points = record["points"]
    swept = [p["setup_ps"] for p in points]
    setups = unseen_setups(points)

    assert quarters(points, setups) == list(range(UNSEEN_POINTS))
    for setup in setups:
        index = bisect.bisect(swept, setup) - 1
        assert setup == pytest.approx((swept[index] + swept[index + 1]) / 2, abs=1e-12)

    # the committed replays were run at exactly these setups
    assert sorted(setups) == [item["setup_ps"] for item in record["replay"]]


def test_unseen_setup_lies_in_a_last_quarter_without_an_interval_middle():
    # span 0 to 20 ps, the last interval 9 to 20 ps has its middle at 14.5 ps, in the third
    points = contour_of(*[(float(s), 30.0 - 2 * s) for s in range(10)], (20.0, 11.0))

    assert quarters(points, unseen_setups(points)) == list(range(UNSEEN_POINTS))


def test_unseen_setups_need_four_intervals():
    with pytest.raises(MeasureError, match="fewer than 4 intervals"):
        unseen_setups(SWEPT[:4])


# ------------------------------------------------------------------
# Monotone cubic
# ------------------------------------------------------------------
# Setups 10, 11, 13 and 14 ps, holds 24, 20, 17 and 16 ps:
#   widths  h0 = 1, h1 = 2, h2 = 1
#   slopes  m0 = -4, m1 = -3/2, m2 = -1
# Interior derivatives, weighted harmonic mean with w1 = 2 h(k) + h(k-1), w2 = h(k) + 2 h(k-1)
# and (w1 + w2) / d(k) = w1 / m(k-1) + w2 / m(k):
#   d1 at 11: w1 = 5, w2 = 4, 9 / d1 = 5 / -4 + 4 / (-3/2) = -47/12, d1 = -108/47
#   d2 at 13: w1 = 4, w2 = 5, 9 / d2 = 4 / (-3/2) + 5 / -1 = -23/3,  d2 = -27/23
# End derivative, one-sided ((2 h2 + h1) m2 - h2 m1) / (h2 + h1), kept because it has the
# sign of m2 and m1 has that sign too:
#   d3 at 14: (4 (-1) - (-3/2)) / 3 = -5/6
# Hermite cubic on an interval of width h at t = (s - left) / h:
#   H(s) = h00 y(left) + h10 h d(left) + h01 y(right) + h11 h d(right)
#   t = 1/2: h00 = 1/2, h10 = 1/8, h01 = 1/2, h11 = -1/8
#   t = 1/4: h00 = 27/32, h10 = 9/64, h01 = 5/32, h11 = -3/64
CUBIC = contour_of((10.0, 24.0), (11.0, 20.0), (13.0, 17.0), (14.0, 16.0))


def test_cubic_in_an_interior_interval():
    # s = 12, t = 1/2 of [11, 13]: 10 + 2/8 (-108/47) + 8.5 - 2/8 (-27/23)
    expected = 18.5 - 27 / 47 + 27 / 92

    assert float(curve(CUBIC)(12.0)) == pytest.approx(expected, abs=1e-9)


def test_cubic_in_the_last_interval():
    # s = 13.25, t = 1/4 of [13, 14]
    expected = 27 / 32 * 17 + 9 / 64 * (-27 / 23) + 5 / 32 * 16 - 3 / 64 * (-5 / 6)

    assert float(curve(CUBIC)(13.25)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("points", [
    contour_of((11.0, 24.0)),
    contour_of((11.0, 24.0), (11.0, 22.0), (13.0, 20.0)),
    contour_of((11.0, 24.0), (13.0, 22.0), (12.0, 20.0)),
], ids=["one point", "equal setups", "falling setups"])
def test_cubic_refuses_too_few_or_unordered_setups(points):
    with pytest.raises(MeasureError, match="at least two swept setups in rising order"):
        curve(points)


# ------------------------------------------------------------------
# Predicted bracket
# ------------------------------------------------------------------
@pytest.mark.parametrize("setup", [11.25, 11.5, 12.5, 13.5, 14.5, 14.9])
def test_predicted_bracket_lies_inside_the_monotone_span(setup):
    index = bisect.bisect(SWEPT, setup, key=lambda p: p["setup_ps"])
    high, low = SWEPT[index - 1]["hold_ps"], SWEPT[index]["hold_ps"]
    centre = float(curve(SWEPT)(setup))
    fail, passing = predicted(SWEPT, setup)

    assert low - RESOLUTION_PS <= fail < centre < passing <= high
    if centre - 0.25 >= low - RESOLUTION_PS:
        assert centre - fail >= 0.25 - 1e-12
    if centre + 0.25 <= high:
        assert passing - centre >= 0.25 - 1e-12


def test_predicted_bracket_is_cut_where_there_is_no_room():
    # holds 20.0 and 19.9 ps about 13.5 ps leave less than 0.25 ps on either side
    assert predicted(SWEPT, 13.5) == pytest.approx((19.9 - RESOLUTION_PS, 20.0), abs=1e-12)


@pytest.mark.parametrize("setup", [10.5, 11.0, 15.5])
def test_predicted_bracket_outside_the_sweep_is_refused(setup):
    with pytest.raises(MeasureError, match="outside the swept span"):
        predicted(SWEPT, setup)


# ------------------------------------------------------------------
# Sweep setups
# ------------------------------------------------------------------
def steps_of(setups):
    return [b - a for a, b in zip(setups, setups[1:])]


def test_long_sweep_is_geometric():
    # 0.5 to 128 ps over s_ind is a ratio of 2 a step, whose first step of 0.5 ps needs no offset
    setups = sweep_setups(10.0, 138.0)

    assert setups == pytest.approx([10.0 + 0.5 * 2 ** k for k in range(LEAST_STEPS + 1)],
                                   abs=1e-9)


def test_middle_sweep_starts_with_the_least_interval():
    # with no offset the first step would be 0.5 (12^(1/8) - 1) = 0.182 ps
    setups = sweep_setups(10.0, 16.0)
    steps = steps_of(setups)

    assert len(setups) == LEAST_STEPS + 1
    assert setups[0] == pytest.approx(10.0 + START_OFFSET_PS, abs=1e-12)
    assert setups[-1] == pytest.approx(16.0, abs=1e-9)
    assert steps[0] == pytest.approx(LEAST_INTERVAL_PS, abs=1e-6)
    assert all(b > a for a, b in zip(steps, steps[1:]))


def test_sweep_of_two_picoseconds_is_evenly_spaced():
    # a geometric first step is always under the mean step of 0.25 ps here
    setups = sweep_setups(10.0, 12.5)

    assert setups == pytest.approx([10.5 + 0.25 * k for k in range(LEAST_STEPS + 1)], abs=1e-12)


@pytest.mark.parametrize("above", [START_OFFSET_PS, 0.0, -1.0])
def test_sweep_setups_refuse_an_end_not_above_the_start(above):
    with pytest.raises(MeasureError, match="not above its start"):
        sweep_setups(10.0, 10.0 + above)


# ------------------------------------------------------------------
# Trace on a synthetic flip-flop
# ------------------------------------------------------------------
RISE          = stored("rise")["contour"]
S_IND         = RISE["s_ind_ps"]
H_IND         = RISE["h_ind_ps"]
SPREAD        = 4.0              # ps^2, hold over h_ind is SPREAD / (s - s_ind + LEAN)
LEAN          = 0.3              # ps
BUMP_PS       = 1.0
BUMP_AT       = S_IND + 4.5
BUMP_WIDTH_PS = 1.5
TRUE_RISE_PS  = 0.04
SHORTEST_PS   = START_OFFSET_PS + LEAST_STEPS * LEAST_INTERVAL_PS

PAIR = Pair(RISE["data_slew_ps"], RISE["clock_slew_ps"], RISE["limit_ps"], RISE["generous_ps"])


def smooth(setup):
    return H_IND + SPREAD / (setup - S_IND + LEAN)


def bumped(setup):
    return smooth(setup) + BUMP_PS * math.exp(-((setup - BUMP_AT) / BUMP_WIDTH_PS) ** 2)


def narrow(spread):
    """Edge of a flop whose margins are under a picosecond."""
    return lambda setup: H_IND + spread / (setup - S_IND + 0.05)


class Flop:
    """Synthetic capture whose least passing hold at setup s is edge(s).

    The delay is limit - 7 + 5 / (hold - edge(s) + 5/7) ps, so it meets the limit on the edge,
    rises toward it from above and is late below. Data more than 5/7 ps under the edge is not
    captured.
    """

    def __init__(self, edge):
        self.edge = edge

    def run(self, setup, hold, data_slew, clock_slew, limit, generous):
        edge = self.edge(setup)
        excess = hold - edge + 5 / 7
        if excess <= 0:
            return Run(NOT_CAPTURED, None, 0.7)
        return Run(PASS if hold >= edge else LATE, limit - 7 + 5 / excess, 0.0)


def anchors_on(edge):
    # diagonal point s - s_ind = h - h_ind, by bisection
    low, high = 0.0, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if edge(S_IND + middle) - H_IND > middle else (low, middle)
    return {"s_ind_ps": S_IND, "h_ind_ps": H_IND,
            "point": {"setup_ps": S_IND + high, "hold_ps": edge(S_IND + high)}}


def traced(edge, label="synthetic"):
    return trace(Flop(edge), PAIR, anchors_on(edge), label)


def test_trace_follows_a_smooth_contour():
    points = traced(smooth)
    setups = [p["setup_ps"] for p in points]

    assert len(points) >= LEAST_STEPS + 1
    assert setups[0] == S_IND + START_OFFSET_PS
    assert points[-1]["hold_ps"] - H_IND <= END_WITHIN_PS
    assert all(b > a for a, b in zip(setups, setups[1:]))
    for point in points:
        assert 0.0 <= point["hold_ps"] - smooth(point["setup_ps"]) <= RESOLUTION_PS
    assert max(bends(points)) <= BEND_PS
    assert offending(points) == []

    # the second derivative 8 / (s - s_ind + 0.3)^3 falls by three decades over the sweep
    middle = (setups[0] + setups[-1]) / 2
    bent = sum(1 for setup in setups if setup < middle)
    assert bent >= 2 * (len(setups) - bent)


def test_trace_over_a_bump_names_it():
    points = traced(bumped, "synthetic bump")
    found = offending(points)

    assert len(points) >= LEAST_STEPS + 1
    for point in points:
        assert 0.0 <= point["hold_ps"] - bumped(point["setup_ps"]) <= RESOLUTION_PS
    assert found
    for item in found:
        setup, hold = item["upper"]
        assert abs(setup - BUMP_AT) < BUMP_WIDTH_PS
        assert hold - smooth(setup) > BUMP_PS / 2


def test_trace_searches_an_undecided_pair_again():
    # the true edge rises 0.04 ps between two swept setups of the flat part, inside the slack
    setups = [p["setup_ps"] for p in traced(smooth)]
    lower, upper = setups[-3], setups[-2]
    step = smooth(lower) - smooth(upper) + TRUE_RISE_PS

    def stepped(setup):
        return smooth(setup) + (step if abs(setup - upper) < 0.1 else 0.0)

    points = traced(stepped, "synthetic step")

    assert stepped(upper) - stepped(lower) == pytest.approx(TRUE_RISE_PS, abs=1e-12)
    assert [p["setup_ps"] for p in points] == setups
    assert [p["setup_ps"] for p in points if p["resolution_ps"] == FINE_PS] == [lower, upper]
    for point in points:
        assert point["fail_ps"] < stepped(point["setup_ps"]) <= point["hold_ps"]
        assert point["hold_ps"] - point["fail_ps"] <= point["resolution_ps"] + 1e-12
    assert offending(points) == []


@pytest.mark.parametrize("spread, searched", [(0.3, True), (0.2, False)])
def test_trace_of_margins_under_a_picosecond_runs_two_picoseconds(spread, searched):
    # the first hold lies 0.3 / 0.55 = 0.545 ps over h_ind, or 0.2 / 0.55 = 0.364 ps, which is
    # within 0.45 ps and needs no setup search
    edge = narrow(spread)
    points = traced(edge)
    setups = [p["setup_ps"] - S_IND for p in points]

    assert (edge(S_IND + START_OFFSET_PS) - H_IND > END_TARGET_PS) is searched
    assert setups == pytest.approx([START_OFFSET_PS + LEAST_INTERVAL_PS * k
                                    for k in range(LEAST_STEPS + 1)], abs=1e-9)
    assert setups[-1] == pytest.approx(SHORTEST_PS, abs=1e-9)
    assert ("end_search" in points[-1]) is searched
    if searched:
        assert points[-1]["end_search"]["setup_ps"] - S_IND < SHORTEST_PS


# ------------------------------------------------------------------
# Contour files
# ------------------------------------------------------------------
@pytest.mark.parametrize("edge, count", [("rise", 10), ("fall", 13)])
def test_committed_contour_files_read_back(edge, count):
    data = read_record(RISE_FILE if edge == "rise" else FALL_FILE)
    record = data["contour"]

    assert data["format"] == 1
    assert data["run_id"].startswith("contour-")
    assert record["contour"] == edge
    assert len(record["points"]) == count
    assert not {"non_monotone", "reasons", "passed", "runs_per_point_mean",
                "replay_worst_error_ps"} & set(record)


def test_written_record_reads_back_unchanged(tmp_path):
    data = stored("fall")
    path = write_record(data["contour"], tmp_path / "fall.json", data["run_id"],
                        data["command"])

    assert read_record(path) == data


def cut_points(data):
    del data["contour"]["points"][8:]


def infinite_hold(data):
    data["contour"]["points"][3]["hold_ps"] = math.inf


def swapped_setups(data):
    points = data["contour"]["points"]
    points[3], points[4] = points[4], points[3]


def foreign_outcome(data):
    data["contour"]["replay"][1]["outside"] = "fail"


@pytest.mark.parametrize("garble, message", [
    (lambda data: data.update(format=2), "is not of format 1"),
    (lambda data: data.pop("run_id"), "names no run_id"),
    (cut_points, "holds 8 swept points, fewer than 9"),
    (infinite_hold, r"points\[3\] is not a pair of finite setup and hold"),
    (swapped_setups, "swept setups are not in rising order"),
    (foreign_outcome, r"replay\[1\].outside 'fail' is not an outcome"),
], ids=["format", "run_id", "points", "hold", "order", "outcome"])
def test_garbled_contour_file_is_refused(tmp_path, garble, message):
    data = stored("rise")
    garble(data)
    path = tmp_path / RISE_FILE.name
    path.write_text(json.dumps(data))

    with pytest.raises(MeasureError, match=message):
        read_record(path)


def test_missing_contour_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        read_record(tmp_path / RISE_FILE.name)


def test_contour_file_that_is_not_json_is_refused(tmp_path):
    path = tmp_path / RISE_FILE.name
    path.write_text(RISE_FILE.read_text()[:-40])

    with pytest.raises(MeasureError, match="is not valid JSON"):
        read_record(path)


# ------------------------------------------------------------------
# Stored records that disagree with the trace
# ------------------------------------------------------------------
def shifted_true_hold(record):
    for key in ("true_hold_ps", "true_fail_ps"):
        record["replay"][1][key] -= 5.6


def copied_replay(record):
    record["replay"] = [dict(record["replay"][0]) for _ in range(UNSEEN_POINTS)]


def inverted_true_bracket(record):
    item = record["replay"][2]
    item["true_fail_ps"] = item["true_hold_ps"] + FINE_PS / 2


def first_nine(record):
    del record["points"][9:]


def unseen_near_swept(record):
    record["replay"][0]["setup_ps"] = record["points"][1]["setup_ps"] + 0.04


def unseen_past_the_span(record):
    record["replay"][3]["setup_ps"] = record["points"][-1]["setup_ps"] + 1.0


@pytest.mark.parametrize("edge, garble, message", [
    ("rise", shifted_true_hold, r"replay\[1\]: error .* is not h\* less the true hold"),
    ("rise", lambda r: r["replay"][1].update(hold_ps=r["replay"][1]["hold_ps"] + 0.5),
     r"replay\[1\]: h\* .* is not the cubic's"),
    ("rise", copied_replay, "is given twice"),
    ("fall", first_nine, "the last swept hold lies .* not within 0.5 ps"),
    ("rise", lambda r: r["points"][3].update(fail_ps=r["points"][3]["hold_ps"] + 0.01),
     r"points\[3\]: bracket .* is not a fail end under a pass end"),
    ("rise", lambda r: r["points"][3].update(fail_ps=r["points"][3]["hold_ps"] - 0.08),
     r"points\[3\]: bracket .* within 0.05 ps"),
    ("rise", inverted_true_bracket, r"replay\[2\]: true hold bracket"),
    ("rise", lambda r: r.update(limit_ps=500.0), r"limit 500.0 ps is not \(1 \+ f\) t0"),
    ("rise", lambda r: r.update(s_ind_ps=r["s_ind_ps"] - 0.1),
     "the first swept setup lies 0.6000 ps over s_ind"),
    ("rise", lambda r: r.update(h_ind_ps=r["h_ind_ps"] - 0.5),
     "the last swept hold lies .* over h_ind, not within 0.5 ps"),
    ("rise", unseen_near_swept, "coincides with the swept setup"),
    ("rise", unseen_past_the_span, "lies outside the swept span"),
], ids=["true hold changed with the error left", "h* changed", "four copies of one replay",
        "points cut to the first nine", "inverted bracket", "bracket over its resolution",
        "inverted true hold bracket", "limit 500 ps", "first setup", "last hold",
        "unseen setup on a swept one", "unseen setup past the span"])
def test_record_that_disagrees_with_the_trace_is_refused(edge, garble, message):
    record = stored(edge)["contour"]
    check_record(record, "case")
    garble(record)

    with pytest.raises(MeasureError, match=message):
        check_record(record, "case")


# ------------------------------------------------------------------
# Gate from stored records
# ------------------------------------------------------------------
PREFIX = "DFFHQNx2_ASAP7_75t_R.tt"
PAIRS  = [[40, 40]]


def results_of(*records):
    return {"cell": records[0]["cell"], "corner": records[0]["corner"],
            "contours": list(records)}


def restamped(record):
    """The record with h* read again from the cubic and each error recomputed."""
    shape = curve(record["points"])
    for item in record["replay"]:
        item["hold_ps"] = float(shape(item["setup_ps"]))
        item["error_ps"] = item["hold_ps"] - item["true_hold_ps"]
    return record


def test_gate_recomputes_the_verdict_from_the_points():
    record = stored("rise")["contour"]
    lower, upper = record["points"][6], record["points"][7]
    shift = lower["hold_ps"] + 0.2 - upper["hold_ps"]
    for key in ("hold_ps", "fail_ps"):
        upper[key] += shift
    restamped(record)
    reason = (f"hold rises by 0.200 ps from ({lower['setup_ps']:.3f}, {lower['hold_ps']:.3f}) "
              f"to ({upper['setup_ps']:.3f}, {upper['hold_ps']:.3f}) ps")
    key = f"{PREFIX}.contour.rise.d40.c40"

    assert judge(check_record(record, "case"))["reasons"] == [reason]

    lines, passed = report_lines(results_of(record))
    assert not passed
    assert f"{key}.non_monotone_points = 1" in lines
    assert f"{key}.problem = {reason}" in lines
    assert lines[-3] == f"{key} = FAIL"
    assert lines[-1] == f"{PREFIX}.contour = FAIL (monotone, replay within 2 ps)"


def test_true_hold_over_a_swept_point_is_not_monotone():
    record = stored("rise")["contour"]
    item = record["replay"][1]
    lower = [p for p in record["points"] if p["setup_ps"] < item["setup_ps"]][-1]
    item["true_hold_ps"] = lower["hold_ps"] + 0.07
    item["true_fail_ps"] = item["true_hold_ps"] - FINE_PS
    item["error_ps"] = item["hold_ps"] - item["true_hold_ps"]
    judged = judge(check_record(record, "case"))

    assert len(measured_points(record)) == len(record["points"]) + UNSEEN_POINTS
    assert [(entry["lower"], entry["upper"], entry["certain"])
            for entry in judged["non_monotone"]] == [
        ([lower["setup_ps"], lower["hold_ps"]], [item["setup_ps"], item["true_hold_ps"]], True)]
    assert not judged["passed"]
    assert not report_lines(results_of(record, stored("fall")["contour"]), PAIRS)[1]


def test_gate_passes_the_committed_contours():
    lines, passed = report_lines(results_of(stored("rise")["contour"],
                                            stored("fall")["contour"]), PAIRS)

    # runs and cache hits of every hold search and of the last setup's search: rise 51 + 9 over
    # 10 points, fall 90 + 6 over 13 points
    assert passed
    for edge, top, cost in (("rise", "+0.038 at s* 12.257", "6.00"),
                            ("fall", "+0.060 at s* 25.361", "7.38")):
        key = f"{PREFIX}.contour.{edge}.d40.c40"
        assert f"{key}.replay_worst_error_ps = {top} ps" in lines
        assert f"{key}.non_monotone_points = 0" in lines
        assert f"{key}.runs_per_contour_point_mean = {cost}" in lines
        assert f"{key} = pass" in lines
    assert lines[-2] == (f"{PREFIX}.contour.replay_worst_error_ps = +0.060 (fall d40 c40 at s* "
                         f"25.361 ps) against 2 ps")
    assert lines[-1] == f"{PREFIX}.contour = pass (monotone, replay within 2 ps)"


def one_edge(rise, fall):
    return [rise]


def relabelled(rise, fall):
    fall["data_slew_ps"] = 80.0
    return [rise, fall]


def repeated(rise, fall):
    return [rise, fall, rise]


@pytest.mark.parametrize("cover, problems", [
    (one_edge, ["no traced fall contour at data 40 ps, clock 40 ps"]),
    (relabelled, ["no traced fall contour at data 40 ps, clock 40 ps",
                  "a fall contour at data 80 ps, clock 40 ps is not configured"]),
    (repeated, ["the rise contour at data 40 ps, clock 40 ps is stored twice"]),
], ids=["one edge", "relabelled", "repeated"])
def test_records_that_miss_the_configured_pairs_fail(cover, problems):
    found = cover(stored("rise")["contour"], stored("fall")["contour"])
    lines, passed = report_lines(results_of(*found), PAIRS)

    assert not passed
    assert [line for line in lines if line.startswith(f"{PREFIX}.contour.problem")] == [
        f"{PREFIX}.contour.problem = {text}" for text in problems]
    assert lines[-1] == f"{PREFIX}.contour = FAIL (monotone, replay within 2 ps)"


@pytest.mark.parametrize("contours", [None, []])
def test_gate_refuses_results_without_contours(contours):
    results = {"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt"}
    if contours is not None:
        results["contours"] = contours

    with pytest.raises(MeasureError, match="hold no traced contour"):
        report_lines(results)


def no_chosen_point(record):
    del record["point"]


def no_run_count(record):
    del record["points"][2]["runs"]


@pytest.mark.parametrize("garble", [no_chosen_point, no_run_count], ids=["point", "runs"])
def test_gate_refuses_a_record_without_the_fields_it_reports(garble):
    record = stored("rise")["contour"]
    garble(record)

    with pytest.raises(MeasureError):
        report_lines(results_of(record))


# ------------------------------------------------------------------
# Hand reading of the rise contour
# ------------------------------------------------------------------
def test_hand_reading_of_an_unseen_rise_point():
    # points[8] and points[9] and replay[3] of contour_dffhqnx2_tt_rise_d40_c40.json
    left_setup,  left_hold  = 16.384865296037262, 17.51051109862741
    right_setup, right_hold = 18.701174911093297, 16.14926581764626
    unseen_setup, unseen_hold = 17.54302010356528, 16.74646548288422

    record = stored("rise")["contour"]
    assert [(left_setup, left_hold), (right_setup, right_hold)] == [
        (p["setup_ps"], p["hold_ps"]) for p in record["points"][8:10]]
    assert (unseen_setup, unseen_hold) == (record["replay"][3]["setup_ps"],
                                           record["replay"][3]["hold_ps"])

    # s* is the middle of the interval, so the chord is the mean of the two holds (16.830 ps).
    # h* lies 0.083 ps under it because the contour is convex.
    chord = left_hold + ((unseen_setup - left_setup) / (right_setup - left_setup)
                         * (right_hold - left_hold))
    assert chord == pytest.approx((left_hold + right_hold) / 2, abs=1e-9)
    assert chord - unseen_hold == pytest.approx(0.083, abs=5e-4)

    def plausible(hold):
        return right_hold <= hold <= left_hold and abs(hold - chord) <= 0.5

    assert plausible(unseen_hold)
    assert not plausible(2 * unseen_hold)

    # the fall contour at the same setup lies under both neighbours
    fall_hold = float(curve(stored("fall")["contour"]["points"])(unseen_setup))
    assert not plausible(fall_hold)
