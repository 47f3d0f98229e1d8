# ------------------------------------------------------------------
# test_contour_record.py : contour records, shape and written point
# ------------------------------------------------------------------
import math
import re

import pytest

from contour_cases import made_monotone, restamped, stored, with_batch
from utcorr.measure.search import RESOLUTION_PS as SEARCH_RESOLUTION_PS
from utcorr.views.contour_record import (BATCH_BOUND_PS, FINE_PS, RESOLUTION_PS, RecordError,
                                         check_record, contour_key, deepest_dip, greatest, judge,
                                         missed, overshoot, point_excess, rises, worst)

# ------------------------------------------------------------------
# Rises
# ------------------------------------------------------------------
def test_resolution_is_the_searches():
    assert RESOLUTION_PS == SEARCH_RESOLUTION_PS


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
@pytest.mark.parametrize("points", [
    [(10.0, 20.0), (10.0 + 40.0, 20.0 + RESOLUTION_PS)],
    [(10.0, 20.0), (10.0 + RESOLUTION_PS, 20.0 + 40.0)],
    [(10.0, 20.0), (10.0 + 40.0, 20.0 + 0.04)],
    [(10.0, 20.0), (10.0 + 0.04, 20.0 + 40.0)],
], ids=["flat hold tail", "flat setup tail", "hold tail under", "setup tail under"])
def test_flat_tail_in_either_skew_is_not_a_rise(points, reverse):
    assert rises(points[::-1] if reverse else points) == []


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_rise_of_six_hundredths_in_both_skews_is_a_rise(reverse):
    points = [(10.0, 20.0), (10.06, 20.06)]
    found = rises(points[::-1] if reverse else points)

    assert len(found) == 1
    assert found[0]["lower"] == [10.0, 20.0]
    assert found[0]["upper"] == [10.06, 20.06]
    assert found[0]["rise_ps"] == pytest.approx(0.06, abs=1e-12)


def test_rise_is_the_lesser_excess():
    found = rises([(10.0, 20.0), (30.0, 20.7)])

    assert found[0]["setup_rise_ps"] == pytest.approx(20.0)
    assert found[0]["hold_rise_ps"] == pytest.approx(0.7)
    assert found[0]["rise_ps"] == pytest.approx(0.7)


@pytest.mark.parametrize("values", [(0.3, 0.8), (0.8, 0.3)])
def test_greatest_rise_is_found_in_either_order(values):
    found = rises([(10.0, 20.0), (20.0, 20.0 + values[0]), (100.0, 5.0),
                   (110.0, 5.0 + values[1])])
    top = greatest(found, "rise_ps")

    assert len(found) == 2
    assert top["rise_ps"] == pytest.approx(0.8)
    assert top["upper"][1] == pytest.approx((20.0 if values[0] == 0.8 else 5.0) + 0.8)


# ------------------------------------------------------------------
# Overshoot and dip
# ------------------------------------------------------------------
def test_overshoot_past_the_point_that_reaches_the_anchor():
    # setup arm of the rising contour at 40/40 ps in a probe: down to h_ind, up 0.33 ps, back
    arm = [(10.9, 25.1), (22.9, 15.54), (38.4, 16.03), (73.2, 15.93), (325.0, 15.70)]
    found = overshoot(arm, 15.70, 0, 1)

    assert found["excess_ps"] == pytest.approx(0.33)
    assert (found["setup_ps"], found["hold_ps"]) == (38.4, 16.03)


def test_arm_that_reaches_its_anchor_only_at_the_end_has_no_overshoot():
    arm = [(10.9, 25.1), (22.9, 17.0), (73.2, 15.9), (325.0, 15.70)]
    found = overshoot(arm, 15.70, 0, 1)

    assert found == {"excess_ps": 0.0, "setup_ps": 325.0, "hold_ps": 15.70}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deepest_dip_in_either_order(edge):
    record = stored(edge)
    arm = record["setup_arm"]
    for point, depth in ((arm[-2], 0.4), (arm[-1], 0.9)):
        point["hold_ps"] = record["h_ind_ps"] - depth
    first = deepest_dip(record)
    arm[-2]["hold_ps"], arm[-1]["hold_ps"] = arm[-1]["hold_ps"], arm[-2]["hold_ps"]
    second = deepest_dip(record)

    for dip, setup in ((first, arm[-1]["setup_ps"]), (second, arm[-2]["setup_ps"])):
        assert dip["arm"] == "setup_arm"
        assert dip["depth_ps"] == pytest.approx(0.9)
        assert dip["setup_ps"] == setup
        assert dip["run_at"] == pytest.approx([setup, record["h_ind_ps"] - 0.45])


def test_dip_on_the_hold_arm_is_run_at_half_its_depth_under_s_ind():
    record = stored("rise")
    for point in record["setup_arm"]:
        point["hold_ps"] = max(point["hold_ps"], record["h_ind_ps"])
    point = record["hold_arm"][3]
    point["setup_ps"] = record["s_ind_ps"] - 0.6
    dip = deepest_dip(record)

    assert dip["arm"] == "hold_arm"
    assert dip["run_at"] == pytest.approx([record["s_ind_ps"] - 0.3, point["hold_ps"]])


def test_contour_ending_under_h_ind_is_reported():
    # the last setup of the arm lies 0.6 ps under h_ind, and the anchor rises back to it
    record = stored("rise")
    for point in record["setup_arm"]:
        point["hold_ps"] = max(point["hold_ps"], record["h_ind_ps"] + 0.2)
        point["fail_ps"] = point["hold_ps"] - point["resolution_ps"]
    last = record["setup_arm"][-1]
    last["hold_ps"] = record["h_ind_ps"] - 0.6
    last["fail_ps"] = last["hold_ps"] - last["resolution_ps"]
    for point in record["hold_arm"]:
        point["setup_ps"] = max(point["setup_ps"], record["s_ind_ps"])
        point["fail_ps"] = point["setup_ps"] - point["resolution_ps"]
    judged = judge(restamped(record))

    assert not judged["monotone"]
    top = judged["greatest_rise"]
    assert top["rise_ps"] == pytest.approx(0.6)
    assert top["lower"] == [last["setup_ps"], last["hold_ps"]]
    assert top["upper"] == [record["generous_ps"], record["h_ind_ps"]]
    assert judged["dip_found"]["depth_ps"] == pytest.approx(0.6)
    assert judged["reasons"] == []


def test_failed_dip_run_is_a_reason():
    record = stored("rise")
    last = record["setup_arm"][-1]
    last["hold_ps"] = record["h_ind_ps"] - 0.6
    last["fail_ps"] = last["hold_ps"] - last["resolution_ps"]
    judged = judge(restamped(record, dip_outcome="late"))

    assert any("is not confirmed" in reason and "is late" in reason
               for reason in judged["reasons"])


# ------------------------------------------------------------------
# Written point over the span
# ------------------------------------------------------------------
def with_excess(edge, excess):
    """A record whose written hold lies the given excess under the greatest hold that the
    setup arm needs at s >= S."""
    record = stored(edge)
    setup = record["point"]["setup_ps"]
    worst_hold = max(p["hold_ps"] for p in record["setup_arm"] if p["setup_ps"] >= setup)
    record["point"]["hold_ps"] = worst_hold - excess
    return record


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_written_point_traced_six_hundredths_over_fails_without_a_run(edge):
    record = restamped(with_excess(edge, 0.06))
    judged = judge(record)

    assert judged["excess"]["setup_arm"]["excess_ps"] == pytest.approx(0.06)
    assert record["point_runs"]["setup_arm"] is None
    assert any("needs hold +0.060 ps over H" in reason for reason in judged["reasons"])


@pytest.mark.parametrize("outcome, passed", [("pass", True), ("late", False),
                                             ("not captured", False)])
def test_written_point_four_hundredths_over_is_decided_by_its_run(outcome, passed):
    record = restamped(with_excess("rise", 0.04), point_outcome=outcome)
    judged = judge(record)

    assert judged["excess"]["setup_arm"]["excess_ps"] == pytest.approx(0.04)
    assert record["point_runs"]["setup_arm"]["hold_ps"] == record["point"]["hold_ps"]
    assert (not any("written point" in reason for reason in judged["reasons"])) is passed


def test_written_point_under_its_bound_passes():
    record = restamped(with_excess("rise", -0.3))
    judged = judge(record)

    assert judged["excess"]["setup_arm"]["excess_ps"] == pytest.approx(-0.3)
    assert not any("written point" in reason for reason in judged["reasons"])


@pytest.mark.parametrize("values", [(0.02, 0.07), (0.07, 0.02)])
def test_worst_setup_of_the_hold_arm_in_either_order(values):
    record = stored("rise")
    setup, hold = record["point"]["setup_ps"], record["point"]["hold_ps"]
    upper = [p for p in record["hold_arm"] if p["hold_ps"] >= hold][:2]
    for point, excess in zip(upper, values):
        point["setup_ps"] = setup + excess
    found = point_excess(record)["hold_arm"]

    assert found["excess_ps"] == pytest.approx(0.07)
    assert found["hold_ps"] == upper[values.index(0.07)]["hold_ps"]
    assert found["run_at"] is None


def test_stored_point_run_away_from_the_worst_point_is_refused():
    record = restamped(stored("rise"))
    record["point_runs"]["setup_arm"]["setup_ps"] += 1.0

    with pytest.raises(RecordError, match="point_runs.setup_arm its run at"):
        check_record(record, "case")


# ------------------------------------------------------------------
# Replay and the batch deck's true hold
# ------------------------------------------------------------------
@pytest.mark.parametrize("apart, passed", [(0.21, False), (-0.21, False), (0.19, True),
                                           (-0.19, True)])
def test_batch_true_hold_against_the_session(apart, passed):
    record = stored("rise")
    item = [r for r in record["replay"] if "batch_true" in r][0]
    item["batch_true"]["hold_ps"] = item["true_hold_ps"] + apart
    item["batch_true"]["fail_ps"] = item["batch_true"]["hold_ps"] - 0.1
    judged = judge(check_record(record, "case"))

    assert judged["batch_apart_ps"] == pytest.approx(apart)
    assert (not any("batch deck's true hold" in reason for reason in judged["reasons"])) is passed
    assert BATCH_BOUND_PS == 0.2


def test_batch_true_hold_at_another_unseen_setup_is_refused():
    record = stored("rise")
    item = [r for r in record["replay"] if "batch_true" in r][0]
    other = [r for r in record["replay"] if "batch_true" not in r][0]
    other["batch_true"] = item.pop("batch_true")

    with pytest.raises(RecordError, match="the batch deck's true hold is stored at"):
        check_record(record, "case")


@pytest.mark.parametrize("errors", [(-1.5, 1.2), (1.2, -1.5)])
def test_worst_replay_is_by_magnitude_with_its_sign(errors):
    replays = [{"setup_ps": 11.0, "error_ps": errors[0]}, {"setup_ps": 12.0, "error_ps": errors[1]}]

    assert worst(replays)["error_ps"] == -1.5
    assert worst(replays[::-1])["error_ps"] == -1.5


@pytest.mark.parametrize("error, passed", [(2.001, False), (-2.001, False), (2.0, True),
                                           (-2.0, True)])
def test_replay_error_against_its_bound(error, passed):
    record = stored("rise")
    item = record["replay"][1]
    item["true_hold_ps"] = item["hold_ps"] - error
    item["true_fail_ps"] = item["true_hold_ps"] - FINE_PS
    item["error_ps"] = error
    judged = judge(check_record(with_batch(record), "case"))

    assert (not any("over 2 ps" in reason for reason in judged["reasons"])) is passed



@pytest.mark.parametrize("inside, outside, reason", [
    ("late", "late", "h\\* \\+ 2 ps is late"),
    ("not captured", "late", "h\\* \\+ 2 ps is not captured"),
    ("pass", "pass", "h\\* - 2 ps passes"),
])
def test_replay_runs_on_the_wrong_side_fail(inside, outside, reason):
    record = stored("rise")
    record["replay"][0].update(inside=inside, outside=outside)
    judged = judge(check_record(record, "case"))

    assert any(re.search(reason, text) for text in judged["reasons"])


# ------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------
def cut_setup_arm(record):
    del record["setup_arm"][7:]


def infinite_hold(record):
    record["setup_arm"][3]["hold_ps"] = math.inf


def swapped_setups(record):
    arm = record["setup_arm"]
    arm[3], arm[4] = arm[4], arm[3]


def swapped_holds(record):
    arm = record["hold_arm"]
    arm[2], arm[3] = arm[3], arm[2]


def foreign_outcome(record):
    record["replay"][1]["outside"] = "fail"


def shifted_true_hold(record):
    for key in ("true_hold_ps", "true_fail_ps"):
        record["replay"][1][key] -= 5.6


@pytest.mark.parametrize("garble, message", [
    (lambda r: None if r.pop("setup_arm") else None, "setup_arm holds no points"),
    (cut_setup_arm, "setup_arm holds 7 points, fewer than 8"),
    (infinite_hold, r"setup_arm\[3\] lacks a finite"),
    (swapped_setups, "setup_arm setups are not in rising order"),
    (swapped_holds, "hold_arm holds are not in rising order"),
    (foreign_outcome, r"replay\[1\].outside 'fail' is not an outcome"),
    (shifted_true_hold, r"replay\[1\]: error .* is not h\* less the true hold"),
    (lambda r: r["setup_arm"][3].update(fail_ps=r["setup_arm"][3]["hold_ps"] + 0.01),
     r"setup_arm\[3\]: bracket .* is not a fail end under a pass end"),
    (lambda r: r["hold_arm"][2].update(fail_ps=r["hold_arm"][2]["setup_ps"]
                                       - r["hold_arm"][2]["resolution_ps"] - 0.03),
     r"hold_arm\[2\]: bracket .* not a fail end under a pass end within"),
    (lambda r: r.update(limit_ps=500.0), r"limit 500.0 ps is not \(1 \+ f\) t0"),
    (lambda r: r.update(s_ind_ps=r["s_ind_ps"] - 0.1),
     "the first setup of the setup arm lies 0.6000 ps over s_ind"),
    (lambda r: r["hold_arm"][0].update(hold_ps=r["setup_arm"][0]["hold_ps"] - 1.0),
     "the hold arm spans"),
    (lambda r: r.pop("point_runs"), "point_runs None does not name both arms"),
    (lambda r: r.pop("dip_run"), "holds no dip_run"),
    (lambda r: r["setup_arm"][2].pop("runs"), r"setup_arm\[2\] holds no whole runs"),
    (lambda r: r.pop("point"), "chosen point None"),
], ids=["no setup arm", "setup arm cut", "infinite hold", "setups swapped", "holds swapped",
        "foreign outcome", "true hold moved", "inverted bracket", "bracket over resolution",
        "limit", "first setup", "hold arm under the meeting point", "no point runs",
        "no dip run", "no run count", "no chosen point"])
def test_garbled_record_is_refused(garble, message):
    record = stored("rise")
    check_record(record, "case")
    garble(record)

    with pytest.raises(RecordError, match=message):
        check_record(record, "case")


def test_missing_record_is_refused():
    with pytest.raises(RecordError, match="is not an object"):
        check_record(None, "case")


def test_missed_names_a_contour_whose_arc_fails():
    bad = restamped(with_excess("rise", 0.06))
    results = {"contours": [bad, stored("fall")]}

    assert [record["contour"] for record in missed(results)] == ["rise"]


def test_made_monotone_case_has_no_rise():
    judged = judge(made_monotone(stored("rise")))

    assert judged["monotone"]
    assert judged["reasons"] == []


def test_contour_key():
    assert contour_key(stored("rise")) == "contour:DFFHQNx2_ASAP7_75t_R/tt/rise/d40/c40"
