# ------------------------------------------------------------------
# test_contour.py : traced setup and hold contour and its gate
# ------------------------------------------------------------------
import bisect
import json
import math
from pathlib import Path

import pytest

from utcorr.measure.constraint import MeasureError
from utcorr.measure.contour import (BEND_PS, END_WITHIN_PS, LEAST_STEPS, START_OFFSET_PS,
                                    UNSEEN_POINTS, Pair, bends, check_unseen, curve,
                                    sweep_setups, judge, offending, predicted,
                                    read_record, report_lines, trace, unseen_setups, verdict,
                                    worst, write_record)
from utcorr.measure.outcome import LATE, NOT_CAPTURED, PASS, Run
from utcorr.measure.search import RESOLUTION_PS

CASES     = Path(__file__).parent / "cases"
RISE_FILE = CASES / "contour_dffhqnx2_tt_rise_d40_c40.json"
FALL_FILE = CASES / "contour_dffhqnx2_tt_fall_d40_c40.json"


def stored(edge):
    """A fresh copy of one committed contour file, safe to alter."""
    return json.loads((RISE_FILE if edge == "rise" else FALL_FILE).read_text())


def contour_of(*pairs):
    return [{"setup_ps": setup, "hold_ps": hold} for setup, hold in pairs]


def replay(setup, error, inside=PASS, outside=LATE):
    return {"setup_ps": setup, "hold_ps": 20.0, "inside": inside, "outside": outside,
            "true_hold_ps": 20.0 - error, "error_ps": error}


def clean_record():
    return {"non_monotone": [],
            "replay": [replay(11.0, 0.3), replay(12.0, -0.2), replay(13.0, 0.1),
                       replay(14.0, -0.4)]}


# ------------------------------------------------------------------
# Monotonicity
# ------------------------------------------------------------------
def test_hold_rising_with_setup_is_named():
    points = contour_of((11.0, 24.0), (12.0, 22.0), (13.0, 22.6), (14.0, 20.0))
    found = offending(points)

    assert len(found) == 1
    assert found[0]["lower"] == [12.0, 22.0]
    assert found[0]["upper"] == [13.0, 22.6]
    assert found[0]["rise_ps"] == pytest.approx(0.6, abs=1e-12)
    assert verdict(dict(clean_record(), non_monotone=found)) == [
        "hold rises by 0.600 ps from (12.000, 22.000) to (13.000, 22.600) ps"]


def test_rise_of_exactly_the_slack_passes():
    # Holds about zero are used because 0.05 - 0.0 is exactly the slack, whereas 20.05 - 20.0
    # is 0.05000000000000071 in binary and would be reported.
    points = contour_of((30.0, 3.0), (35.0, 0.0), (40.0, 0.05))

    assert offending(points) == []


def test_rise_just_past_the_slack_is_reported():
    points = contour_of((30.0, 3.0), (35.0, 0.0), (40.0, 0.0501))
    found = offending(points)

    assert [(item["lower"], item["upper"]) for item in found] == [([35.0, 0.0], [40.0, 0.0501])]
    assert found[0]["rise_ps"] == pytest.approx(0.0501, abs=1e-12)


def test_rise_between_points_that_are_not_neighbours_is_caught():
    # each step rises 0.04 ps, inside the slack, but the two steps together rise 0.08 ps
    points = contour_of((11.0, 22.0), (12.0, 22.04), (13.0, 22.08), (14.0, 20.0))
    found = offending(points)

    assert [(item["lower"], item["upper"]) for item in found] == [([11.0, 22.0], [13.0, 22.08])]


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


@pytest.mark.parametrize("setup", [12.0, 12.04, 13.96])
def test_unseen_setup_on_a_swept_one_is_refused(setup):
    with pytest.raises(MeasureError, match="coincides with the swept setup"):
        check_unseen(SWEPT, [12.5, setup])


@pytest.mark.parametrize("setup", [10.5, 15.5])
def test_unseen_setup_outside_the_sweep_is_refused(setup):
    with pytest.raises(MeasureError, match="outside the swept span 11.000 to 15.000 ps"):
        check_unseen(SWEPT, [setup])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_unseen_setups_spread_one_in_each_quarter(edge):
    record = stored(edge)["contour"]
    swept = [p["setup_ps"] for p in record["points"]]
    intervals = len(swept) - 1
    setups = unseen_setups(record["points"])

    assert len(setups) == UNSEEN_POINTS
    for quarter, setup in enumerate(setups):
        index = bisect.bisect(swept, setup) - 1
        assert swept[index] < setup < swept[index + 1]
        assert min(abs(setup - s) for s in swept) >= RESOLUTION_PS
        assert quarter * intervals // 4 <= index < (quarter + 1) * intervals // 4

    # the committed replays were run at exactly these setups
    assert setups == [item["setup_ps"] for item in record["replay"]]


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
# Geometric setups
# ------------------------------------------------------------------
def test_sweep_setups_span_the_sweep_at_a_constant_ratio():
    record = stored("rise")["contour"]
    s_ind, s_end = record["s_ind_ps"], record["points"][-1]["setup_ps"]
    setups = sweep_setups(s_ind, s_end)
    ratios = [(b - s_ind) / (a - s_ind) for a, b in zip(setups, setups[1:])]

    assert len(setups) == LEAST_STEPS + 1
    assert setups[0] == pytest.approx(s_ind + START_OFFSET_PS, abs=1e-12)
    assert setups[-1] == pytest.approx(s_end, abs=1e-12)
    assert ratios == pytest.approx([ratios[0]] * LEAST_STEPS, rel=1e-12)
    assert ratios[0] ** LEAST_STEPS == pytest.approx((s_end - s_ind) / START_OFFSET_PS, rel=1e-12)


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

# the synthetic flop takes no reference time
PAIR = Pair(RISE["data_slew_ps"], RISE["clock_slew_ps"], 0.0, RISE["limit_ps"],
            RISE["generous_ps"])


def smooth(setup):
    return H_IND + SPREAD / (setup - S_IND + LEAN)


def bumped(setup):
    return smooth(setup) + BUMP_PS * math.exp(-((setup - BUMP_AT) / BUMP_WIDTH_PS) ** 2)


class Flop:
    """Synthetic capture whose least passing hold at setup s is edge(s).

    The delay is limit - 7 + 5 / (hold - edge(s) + 5/7) ps, so it meets the limit on the edge,
    rises toward it from above and is late below. Data more than 5/7 ps under the edge is not
    captured.
    """

    def __init__(self, edge):
        self.edge = edge

    def run(self, setup, hold, data_slew, clock_slew, reference, limit):
        edge = self.edge(setup)
        excess = hold - edge + 5 / 7
        if excess <= 0:
            return Run(NOT_CAPTURED, None, 0.7)
        return Run(PASS if hold >= edge else LATE, limit - 7 + 5 / excess, 0.0)


def anchors_on(edge):
    # diagonal point: s - s_ind = h - h_ind = x, where x (x + 0.3) = 4
    offset = (-LEAN + math.sqrt(LEAN ** 2 + 4 * SPREAD)) / 2
    setup = S_IND + offset
    return {"s_ind_ps": S_IND, "h_ind_ps": H_IND,
            "point": {"setup_ps": setup, "hold_ps": edge(setup)}}


def test_trace_follows_a_smooth_contour():
    points = trace(Flop(smooth), PAIR, anchors_on(smooth), "synthetic")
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
    points = trace(Flop(bumped), PAIR, anchors_on(bumped), "synthetic bump")
    found = offending(points)

    assert len(points) >= LEAST_STEPS + 1
    for point in points:
        assert 0.0 <= point["hold_ps"] - bumped(point["setup_ps"]) <= RESOLUTION_PS
    assert found
    for item in found:
        setup, hold = item["upper"]
        assert abs(setup - BUMP_AT) < BUMP_WIDTH_PS
        assert hold - smooth(setup) > BUMP_PS / 2


# ------------------------------------------------------------------
# Contour files
# ------------------------------------------------------------------
@pytest.mark.parametrize("edge, count", [("rise", 9), ("fall", 13)])
def test_committed_contour_files_read_back(edge, count):
    data = read_record(RISE_FILE if edge == "rise" else FALL_FILE)

    assert data["format"] == 1
    assert data["run_id"].startswith("contour-")
    assert data["contour"]["contour"] == edge
    assert len(data["contour"]["points"]) == count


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
# Gate from stored records
# ------------------------------------------------------------------
PREFIX = "DFFHQNx2_ASAP7_75t_R.tt"


def results_of(*records):
    return {"cell": records[0]["cell"], "corner": records[0]["corner"],
            "contours": list(records)}


def test_gate_recomputes_the_verdict_from_the_points():
    record = stored("rise")["contour"]
    points = record["points"]
    points[5]["hold_ps"] = points[4]["hold_ps"] + 0.2
    key = f"{PREFIX}.contour.rise.d40.c40"

    assert record["passed"] is True and record["reasons"] == []
    assert judge(record)["reasons"] == [
        "hold rises by 0.200 ps from (13.268, 20.603) to (14.181, 20.803) ps"]

    lines, passed = report_lines(results_of(record))
    assert not passed
    assert f"{key}.non_monotone_points = 1" in lines
    assert (f"{key}.problem = hold rises by 0.200 ps from (13.268, 20.603) to "
            f"(14.181, 20.803) ps") in lines
    assert lines[-3] == f"{key} = FAIL"
    assert lines[-1] == f"{PREFIX}.contour = FAIL (monotone, replay within 2 ps)"


def test_gate_passes_the_committed_contours():
    lines, passed = report_lines(results_of(stored("rise")["contour"],
                                            stored("fall")["contour"]))

    # runs and cache hits of every hold search and of the last setup's search: rise 46 + 9 over
    # 9 points, fall 90 + 6 over 13 points
    assert passed
    for edge, top, cost in (("rise", "-0.046 at s* 13.724", "6.11"),
                            ("fall", "+0.161 at s* 47.930", "7.38")):
        key = f"{PREFIX}.contour.{edge}.d40.c40"
        assert f"{key}.replay_worst_error_ps = {top} ps" in lines
        assert f"{key}.non_monotone_points = 0" in lines
        assert f"{key}.runs_per_contour_point_mean = {cost}" in lines
        assert f"{key} = pass" in lines
    assert lines[-2] == (f"{PREFIX}.contour.replay_worst_error_ps = +0.161 (fall d40 c40 at s* "
                         f"47.930 ps) against 2 ps")
    assert lines[-1] == f"{PREFIX}.contour = pass (monotone, replay within 2 ps)"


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
    # points[0] and points[1] and replay[0] of contour_dffhqnx2_tt_rise_d40_c40.json
    left_setup,  left_hold  = 10.866306263491365, 25.09803783058388
    right_setup, right_hold = 11.376610544509438, 23.72927301486591
    unseen_setup, unseen_hold = 11.121458404000402, 24.36328549767142

    record = stored("rise")["contour"]
    assert contour_of((left_setup, left_hold), (right_setup, right_hold)) == [
        {key: p[key] for key in ("setup_ps", "hold_ps")} for p in record["points"][:2]]
    assert (unseen_setup, unseen_hold) == (record["replay"][0]["setup_ps"],
                                           record["replay"][0]["hold_ps"])

    # s* is the middle of the interval, so the chord is the mean of the two holds (24.414 ps).
    # h* lies 0.050 ps under it because the contour is convex.
    chord = left_hold + ((unseen_setup - left_setup) / (right_setup - left_setup)
                         * (right_hold - left_hold))
    assert chord == pytest.approx((left_hold + right_hold) / 2, abs=1e-9)

    def plausible(hold):
        return right_hold <= hold <= left_hold and abs(hold - chord) <= 0.5

    assert plausible(unseen_hold)
    assert not plausible(2 * unseen_hold)

    # the fall contour at the same setup lies under both neighbours
    fall_hold = float(curve(stored("fall")["contour"]["points"])(unseen_setup))
    assert not plausible(fall_hold)
