# ------------------------------------------------------------------
# contour_cases.py : committed contour records altered for tests
# ------------------------------------------------------------------
import json
from pathlib import Path

from utcorr.views.contour_record import (batch_setup, check_record, deepest_dip, hold_curve,
                                         neighbours, point_excess, setup_arm)

CASES     = Path(__file__).parent / "cases"
RISE_FILE = CASES / "contour_dffhqnx2_tt_rise_d40_c40.json"
FALL_FILE = CASES / "contour_dffhqnx2_tt_fall_d40_c40.json"


def stored_file(edge):
    """A fresh copy of one committed contour file, safe to alter."""
    return json.loads((RISE_FILE if edge == "rise" else FALL_FILE).read_text())


def stored(edge):
    return stored_file(edge)["contour"]


def with_batch(record):
    """The record with the batch deck's true hold at its unseen setup, equal to the session's,
    as after a test moved a true hold or a swept point."""
    chosen = batch_setup(setup_arm(record), [item["setup_ps"] for item in record["replay"]])
    for item in record["replay"]:
        item.pop("batch_true", None)
        if item["setup_ps"] == chosen:
            item["batch_true"] = {"hold_ps": item["true_hold_ps"],
                                  "fail_ps": item["true_hold_ps"] - 0.05, "resolution_ps": 0.1,
                                  "bracket_ps": [0.0, 1.0], "runs": 4, "hits": 0}
    return record


def restamped(record, point_outcome="pass", dip_outcome="pass"):
    """The record with every value that follows from its measured points written again: h* and
    errors of the replays, the replay whose true hold the batch deck searched, and the batch runs
    of the written point and the dip at the places the points give, with the outcomes given."""
    shape = hold_curve(record)
    points = setup_arm(record)
    for item in record["replay"]:
        item["hold_ps"] = float(shape(item["setup_ps"]))
        item["error_ps"] = item["hold_ps"] - item["true_hold_ps"]
        item["neighbours_ps"] = neighbours(points, item["setup_ps"])
    with_batch(record)
    for arm, item in point_excess(record).items():
        record["point_runs"][arm] = None if item["run_at"] is None else {
            "setup_ps": item["run_at"][0], "hold_ps": item["run_at"][1],
            "outcome": point_outcome, "labels": "setup, hold"}
    dip = deepest_dip(record)
    record["dip_run"] = None if dip is None else {
        "setup_ps": dip["run_at"][0], "hold_ps": dip["run_at"][1], "outcome": dip_outcome,
        "labels": "setup, hold"}
    return check_record(record, "restamped case")


def made_monotone(record):
    """The record with each arm lifted to the greatest value that follows it toward its anchor,
    and each true hold held between its neighbours, so that no pair of points rises."""
    floor = record["h_ind_ps"]
    for point in reversed(record["setup_arm"]):
        point["hold_ps"] = max(point["hold_ps"], floor)
        point["fail_ps"] = point["hold_ps"] - point["resolution_ps"]
        floor = point["hold_ps"]
    floor = record["s_ind_ps"]
    for point in reversed(record["hold_arm"]):
        point["setup_ps"] = max(point["setup_ps"], floor)
        point["fail_ps"] = point["setup_ps"] - point["resolution_ps"]
        floor = point["setup_ps"]
    points = setup_arm(record)
    for item in record["replay"]:
        high, low = neighbours(points, item["setup_ps"])
        item["true_hold_ps"] = min(max(item["true_hold_ps"], low), high)
        item["true_fail_ps"] = item["true_hold_ps"] - item["resolution_ps"]
    return restamped(record)


def anchored(results):
    """The results with the constraint entries of each traced slew pair set to the anchors and
    point of its contour, as the full run writes them."""
    for record in results["contours"]:
        for entry in results["constraints"]:
            if (entry["contour"], entry["data_slew_ps"], entry["clock_slew_ps"]) == (
                    record["contour"], record["data_slew_ps"], record["clock_slew_ps"]):
                entry.update({key: record[key] for key in ("s_ind_ps", "h_ind_ps", "generous_ps",
                                                           "t0_ps", "point")})
    return results


def with_contours(results, broken=None):
    """The results with both traced contours at data 40 ps, clock 40 ps. The contour of the
    edge broken, where given, is 2.001 ps wrong at one unseen point, just past the replay
    bound, so the contour library leaves it out."""
    records = {"rise": stored("rise"), "fall": stored("fall")}
    if broken:
        replay = records[broken]["replay"][1]
        replay["true_hold_ps"] = replay["hold_ps"] - 2.001
        replay["true_fail_ps"] = replay["true_hold_ps"] - replay["resolution_ps"]
        replay["error_ps"] = 2.001
    results["contours"] = [records["rise"], records["fall"]]
    return anchored(results)


def pending_rows(*records):
    """Pending rows that name each contour of the records that is not monotone."""
    from utcorr.views.contour_record import contour_key, greatest, measured, rises

    rows = []
    for record in records:
        top = greatest(rises(measured(record)), "rise_ps")
        if top is not None:
            rows.append(f"{contour_key(record)}  not monotone, greatest rise "
                        f"{top['rise_ps']:.3f} ps\n")
    return "".join(rows)
