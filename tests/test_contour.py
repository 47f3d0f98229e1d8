# ------------------------------------------------------------------
# test_contour.py : contour trace in two arms and its gate
# ------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from contour_cases import FALL_FILE, RISE_FILE, made_monotone, stored_file
from utcorr.measure.constraint import MeasureError
from utcorr.measure.contour import (BEND_PS, FINE_PS, LEAST_INTERVAL_PS, LEAST_STEPS,
                                    MOST_POINTS, START_OFFSET_PS, UNSEEN_POINTS, Pair, bends,
                                    listed_contours, predicted, read_record, report_lines, sweep,
                                    trace, unseen_setups, write_record)
from utcorr.measure.outcome import LATE, NOT_CAPTURED, PASS, Run
from utcorr.views.contour_record import (RESOLUTION_PS, contour_key, curve, hold_curve, measured,
                                         rises)

PREFIX    = "DFFHQNx2_ASAP7_75t_R.tt"
PAIRS     = [[40, 40]]
RISE_KEY  = "contour:DFFHQNx2_ASAP7_75t_R/tt/rise/d40/c40"
FALL_KEY  = "contour:DFFHQNx2_ASAP7_75t_R/tt/fall/d40/c40"


def stored(edge):
    return stored_file(edge)


# ------------------------------------------------------------------
# Sweep, cubic and brackets
# ------------------------------------------------------------------
def test_long_sweep_is_geometric():
    values = sweep(10.0, 325.0)
    offsets = [value - 10.0 for value in values]

    assert len(values) == LEAST_STEPS + 1
    assert values[0] == pytest.approx(10.0 + START_OFFSET_PS)
    assert values[-1] == 325.0
    ratios = [b / a for a, b in zip(offsets, offsets[1:])]
    assert ratios == pytest.approx([ratios[0]] * LEAST_STEPS, rel=1e-9)


def test_short_sweep_starts_with_the_least_interval():
    values = sweep(10.0, 13.0)

    assert values[1] - values[0] == pytest.approx(LEAST_INTERVAL_PS, abs=1e-6)
    assert all(b - a >= LEAST_INTERVAL_PS - 1e-6 for a, b in zip(values, values[1:]))


@pytest.mark.parametrize("end", [10.0 + START_OFFSET_PS, 10.0, 9.0])
def test_sweep_refuses_an_end_not_above_its_start(end):
    with pytest.raises(MeasureError, match="not above its start"):
        sweep(10.0, end)


# hold over setup on a table whose intervals all differ
XS = [10.5, 11.0, 12.0, 14.0, 18.0]
YS = [30.0, 26.0, 23.5, 21.0, 20.2]


@pytest.mark.parametrize("x", [10.75, 13.0, 17.0])
def test_cubic_passes_its_points_and_stays_between_neighbours(x):
    shape = curve(XS, YS)
    left = max(i for i, value in enumerate(XS) if value < x)

    assert [float(shape(value)) for value in XS] == pytest.approx(YS, abs=1e-12)
    assert YS[left + 1] < float(shape(x)) < YS[left]


@pytest.mark.parametrize("x", [10.75, 13.0, 17.0])
def test_predicted_bracket_lies_inside_the_falling_span(x):
    fail, passing = predicted(XS, YS, x)
    left = max(i for i, value in enumerate(XS) if value < x)

    assert fail < float(curve(XS, YS)(x)) < passing
    assert passing <= YS[left]
    assert fail >= YS[left + 1] - RESOLUTION_PS


@pytest.mark.parametrize("x", [10.0, 10.5, 18.5])
def test_predicted_bracket_outside_the_arm_is_refused(x):
    with pytest.raises(MeasureError, match="outside the swept span"):
        predicted(XS, YS, x)


def test_bends_are_the_sagitta_of_each_interval():
    sagitta = bends([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])

    assert sagitta == pytest.approx([0.0, 0.0], abs=1e-12)
    assert len(bends(XS, YS)) == len(XS) - 1


def test_unseen_setups_lie_one_in_each_quarter_of_the_intervals():
    points = [(10.5 + 2 ** k, 20.0 + 8.0 / (k + 1)) for k in range(9)] + [(325.0, 20.0)]
    setups = unseen_setups(points)
    intervals = list(zip(points, points[1:]))

    assert len(setups) == UNSEEN_POINTS
    for group, setup in enumerate(setups):
        inside = intervals[group * len(intervals) // 4:(group + 1) * len(intervals) // 4]
        assert any(left[0] < setup < right[0] for left, right in inside)


def test_unseen_setups_need_four_intervals():
    with pytest.raises(MeasureError, match="fewer than 4 intervals"):
        unseen_setups([(10.0, 30.0), (11.0, 25.0), (12.0, 22.0), (325.0, 20.0)])


# ------------------------------------------------------------------
# Trace on a synthetic flip-flop
# ------------------------------------------------------------------
S_IND    = 10.0
H_IND    = 15.0
GENEROUS = 325.0
SPREAD   = 4.0               # ps^2, hold over h_ind is SPREAD / (s - s_ind)
LIMIT    = 80.0
PAIR     = Pair(40.0, 40.0, LIMIT, GENEROUS)


def smooth(setup):
    return H_IND + SPREAD / (setup - S_IND) if setup > S_IND else math.inf


def bumped(setup, height=0.5, at=S_IND + 30.0, width=8.0):
    return smooth(setup) + height * math.exp(-((setup - at) / width) ** 2)


def dipped(setup, depth=1.5, at=S_IND + 25.0, width=15.0):
    return smooth(setup) - depth * math.exp(-((setup - at) / width) ** 2)


class Flop:
    """Synthetic capture that passes where the hold is at least edge(setup).

    The delay is limit - 7 + 5 / (e + 5/7) ps of the hold margin e = hold - edge(setup), so it
    meets the limit on the edge and is late under it. A margin under -5/7 ps is not captured.
    """

    def __init__(self, edge):
        self.edge = edge
        self.runs = 0

    def run(self, setup, hold, data_slew, clock_slew, limit, generous):
        self.runs += 1
        excess = hold - self.edge(setup) + 5 / 7
        if not excess > 0:
            return Run(NOT_CAPTURED, None, 0.7)
        return Run(PASS if hold >= self.edge(setup) else LATE, limit - 7 + 5 / excess, 0.0)


def anchors_on(edge):
    """Anchors as the grid measures them at G, and the diagonal point, by bisection."""
    low, high = 0.0, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if edge(S_IND + middle) - H_IND > middle else (low, middle)
    s_ind = S_IND + SPREAD / (GENEROUS - H_IND)
    return {"s_ind_ps": s_ind, "h_ind_ps": edge(GENEROUS), "generous_ps": GENEROUS,
            "point": {"setup_ps": S_IND + high, "hold_ps": edge(S_IND + high)}}


def traced(edge, label="synthetic"):
    anchors = anchors_on(edge)
    found = trace(Flop(edge), PAIR, anchors, label)
    return anchors, found


def record_of(anchors, found):
    return {"s_ind_ps": anchors["s_ind_ps"], "h_ind_ps": anchors["h_ind_ps"],
            "generous_ps": GENEROUS, "replay": [], **found}


def test_trace_follows_a_smooth_contour_over_its_whole_span():
    anchors, found = traced(smooth)
    setups = [p["setup_ps"] for p in found["setup_arm"]]
    holds = [p["hold_ps"] for p in found["hold_arm"]]

    assert setups[0] == pytest.approx(anchors["s_ind_ps"] + START_OFFSET_PS)
    assert GENEROUS / 3 < setups[-1] < GENEROUS
    assert found["setup_arm"][0]["hold_ps"] < holds[0]
    assert GENEROUS / 3 < holds[-1] < GENEROUS
    assert len(setups) >= LEAST_STEPS and len(holds) >= LEAST_STEPS - 1
    assert len(setups) <= MOST_POINTS + 1 and len(holds) <= MOST_POINTS
    for point in found["setup_arm"]:
        assert 0.0 <= point["hold_ps"] - smooth(point["setup_ps"]) <= point["resolution_ps"]
    for point in found["hold_arm"]:
        true = S_IND + SPREAD / (point["hold_ps"] - H_IND)
        assert 0.0 <= point["setup_ps"] - true <= point["resolution_ps"] + 1e-9
    xs = [anchors["s_ind_ps"] + START_OFFSET_PS] + setups[1:] + [GENEROUS]
    ys = [found["setup_arm"][0]["hold_ps"]] + [p["hold_ps"] for p in found["setup_arm"][1:]] \
        + [anchors["h_ind_ps"]]
    assert max(bends(xs, ys)) <= BEND_PS
    assert rises(measured(record_of(anchors, found))) == []


def test_trace_over_a_bump_names_its_rise():
    anchors, found = traced(bumped, "synthetic bump")
    top = max(rises(measured(record_of(anchors, found))), key=lambda item: item["rise_ps"])

    assert top["rise_ps"] > 0.25
    assert abs(top["upper"][0] - (S_IND + 30.0)) < 12.0
    for point in found["setup_arm"]:
        assert 0.0 <= point["hold_ps"] - bumped(point["setup_ps"]) <= point["resolution_ps"]


def test_trace_over_a_dip_under_h_ind_reaches_it():
    anchors, found = traced(dipped, "synthetic dip")
    deepest = min(p["hold_ps"] for p in found["setup_arm"])

    assert deepest < anchors["h_ind_ps"] - 0.5
    assert rises(measured(record_of(anchors, found)))


def test_trace_searches_a_close_call_again():
    # the true edge rises 0.07 ps between two swept setups of the flat tail, a rise of 0.05 to
    # 0.10 ps at the search's resolution, so both are searched again to 0.01 ps
    anchors, plain = traced(smooth)
    setups = [p["setup_ps"] for p in plain["setup_arm"]]
    lower, upper = setups[-2], setups[-1]
    step = smooth(lower) - smooth(upper) + 0.07

    def stepped(setup):
        return smooth(setup) + (step if abs(setup - upper) < 0.1 else 0.0)

    found = trace(Flop(stepped), PAIR, anchors, "synthetic step")
    again = [p["setup_ps"] for p in found["setup_arm"] if p["resolution_ps"] == FINE_PS]

    assert again == [lower, upper]
    for point in found["setup_arm"]:
        assert point["fail_ps"] < stepped(point["setup_ps"]) <= point["hold_ps"]


# ------------------------------------------------------------------
# Contour files
# ------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_committed_contour_files_read_back(edge):
    data = read_record(RISE_FILE if edge == "rise" else FALL_FILE)
    record = data["contour"]

    assert data["format"] == 2
    assert data["run_id"].startswith("contour-")
    assert record["contour"] == edge
    assert not {"rises", "reasons", "passed", "monotone", "excess"} & set(record)


def test_written_record_reads_back_unchanged(tmp_path):
    data = stored("fall")
    path = write_record(data["contour"], tmp_path / "fall.json", data["run_id"],
                        data["command"])

    assert read_record(path) == data


@pytest.mark.parametrize("garble, message", [
    (lambda data: data.update(format=1), "is not of format 2"),
    (lambda data: data.pop("run_id"), "names no run_id"),
    (lambda data: data["contour"].pop("hold_arm"), "hold_arm holds no points"),
], ids=["format", "run_id", "hold arm"])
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
# Pending list
# ------------------------------------------------------------------
def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("cells:INVx1_ASAP7_75t_R  not characterised yet\n"
                    "contour:full_run  the full run covers tt only\n" + "".join(
                        f"{row}\n" for row in rows))
    return path


def test_pending_list_names_its_contours(tmp_path):
    path = pending(tmp_path, f"{RISE_KEY}  not monotone, greatest rise 0.499 ps at tt")

    assert listed_contours(path) == {RISE_KEY: 0.499}


@pytest.mark.parametrize("row", [
    "contour:DFFHQNx2_ASAP7_75t_R/tt/rise/d40  not monotone, greatest rise 0.499 ps",
    "contour:DFFHQNx2_ASAP7_75t_R/tt/up/d40/c40  not monotone, greatest rise 0.499 ps",
    f"{RISE_KEY}  not monotone",
], ids=["no clock slew", "edge", "no figure"])
def test_garbled_contour_row_is_refused(tmp_path, row):
    with pytest.raises(MeasureError, match="is not contour:CELL/CORNER/EDGE/dD/cC"):
        listed_contours(pending(tmp_path, row))


def test_contour_listed_twice_is_refused(tmp_path):
    row = f"{RISE_KEY}  not monotone, greatest rise 0.499 ps"
    with pytest.raises(MeasureError, match="listed twice"):
        listed_contours(pending(tmp_path, row, row))


def test_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        listed_contours(tmp_path / "pending")


# ------------------------------------------------------------------
# Gate from stored records
# ------------------------------------------------------------------
def results_of(*records):
    return {"cell": records[0]["cell"], "corner": records[0]["corner"],
            "contours": list(records)}


def both():
    return stored("rise")["contour"], stored("fall")["contour"]


def shapes():
    """Whether each committed contour is monotone, from its measured points."""
    return {edge: not rises(measured(stored(edge)["contour"])) for edge in ("rise", "fall")}


def listing():
    """The pending rows that the committed contours call for."""
    out = {}
    for edge, key in (("rise", RISE_KEY), ("fall", FALL_KEY)):
        found = rises(measured(stored(edge)["contour"]))
        if found:
            out[key] = max(item["rise_ps"] for item in found)
    return out


def test_committed_contours_pass_when_their_shape_is_listed():
    lines, passed = report_lines(results_of(*both()), PAIRS, listing())

    assert passed
    assert lines[-1].startswith(f"{PREFIX}.contour = pass (f = 0.10; replay within 2 ps")
    for edge in ("rise", "fall"):
        key = f"{PREFIX}.contour.{edge}.d40.c40"
        assert f"{key} = pass (f = 0.10)" in lines
        assert any(line.startswith(f"{key}.greatest_rise_ps = ") for line in lines)
        assert any(line.startswith(f"{key}.overshoot_hold_over_h_ind_ps = ") for line in lines)
        assert any(line.startswith(f"{key}.overshoot_setup_over_s_ind_ps = ") for line in lines)
        assert any(line.startswith(f"{key}.written_point.setup_arm = ") for line in lines)
        assert any(line.startswith(f"{key}.written_point.hold_arm = ") for line in lines)


def test_contour_that_is_not_monotone_but_not_listed_fails():
    assert not shapes()["rise"]
    listed = {key: value for key, value in listing().items() if key != RISE_KEY}
    lines, passed = report_lines(results_of(*both()), PAIRS, listed)

    assert not passed
    assert (f"{PREFIX}.contour.rise.d40.c40.problem = not monotone and not listed as "
            f"{RISE_KEY} on the pending list") in lines
    assert f"{PREFIX}.contour.rise.d40.c40 = FAIL (f = 0.10)" in lines


@pytest.mark.parametrize("listed, passed", [(True, False), (False, True)],
                         ids=["listed fails", "not listed passes"])
def test_monotone_contour_against_the_pending_list(listed, passed):
    rise = made_monotone(stored("rise")["contour"])
    fall = stored("fall")["contour"]
    rows = {key: value for key, value in listing().items() if key != RISE_KEY}
    if listed:
        rows[RISE_KEY] = 0.5
    lines, result = report_lines(results_of(rise, fall), PAIRS, rows)
    key = f"{PREFIX}.contour.rise.d40.c40"

    assert result is passed
    assert f"{key}.shape = monotone" in lines
    assert ((f"{key}.problem = {RISE_KEY} is listed on the pending list but is monotone")
            in lines) is listed
    assert f"{key} = {'pass' if passed else 'FAIL'} (f = 0.10)" in lines


def test_listed_contour_at_a_pair_not_traced_is_named():
    other = "contour:DFFHQNx2_ASAP7_75t_R/tt/rise/d10/c160"
    lines, passed = report_lines(results_of(*both()), PAIRS, dict(listing(), **{other: 5.7}))

    assert passed
    assert (f"{PREFIX}.contour.listed = {other} is not traced in this configuration and is "
            f"judged by the full run") in lines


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
    found = cover(*both())
    listed = listing()
    listed.update({contour_key(record): 0.1 for record in found
                   if rises(measured(record))})
    lines, passed = report_lines(results_of(*found), PAIRS, listed)

    assert not passed
    assert [line for line in lines if line.startswith(f"{PREFIX}.contour.problem")] == [
        f"{PREFIX}.contour.problem = {text}" for text in problems]


@pytest.mark.parametrize("contours", [None, []])
def test_gate_refuses_results_without_contours(contours):
    results = {"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt"}
    if contours is not None:
        results["contours"] = contours

    with pytest.raises(MeasureError, match="hold no traced contour"):
        report_lines(results, PAIRS, {})


@pytest.mark.parametrize("garble", [lambda r: r.pop("point"),
                                    lambda r: r["setup_arm"][2].pop("runs"),
                                    lambda r: r.pop("dip_run")],
                         ids=["point", "runs", "dip run"])
def test_gate_refuses_a_garbled_record(garble):
    rise, fall = both()
    garble(rise)

    with pytest.raises(MeasureError):
        report_lines(results_of(rise, fall), PAIRS, listing())


# ------------------------------------------------------------------
# Hand reading of the committed rise contour
# ------------------------------------------------------------------
def test_hand_reading_of_an_unseen_rise_point():
    record = stored("rise")["contour"]
    points = [(p["setup_ps"], p["hold_ps"]) for p in record["setup_arm"]]
    item = record["replay"][0]
    left = [p for p in points if p[0] < item["setup_ps"]][-1]
    right = [p for p in points if p[0] > item["setup_ps"]][0]

    # s* is the middle of its interval, so the chord there is the mean of the two holds, and the
    # cubic lies within the two holds and within a fifth of their difference of the chord
    chord = (left[1] + right[1]) / 2
    assert item["setup_ps"] == pytest.approx((left[0] + right[0]) / 2, abs=1e-9)
    assert right[1] < item["hold_ps"] < left[1]
    assert abs(item["hold_ps"] - chord) < (left[1] - right[1]) / 5
    assert item["hold_ps"] == pytest.approx(float(hold_curve(record)(item["setup_ps"])),
                                            abs=1e-9)
    assert abs(item["hold_ps"] - 2 * chord) > (left[1] - right[1])


# ------------------------------------------------------------------
# Gate command
# ------------------------------------------------------------------
CONFIG = str(Path(__file__).parents[1] / "configs" / "ci.toml")


@pytest.mark.parametrize("rows, code", [
    (lambda: "".join(f"{key}  not monotone, greatest rise {value:.3f} ps\n"
                     for key, value in listing().items()), 0),
    (lambda: "", 1),
    (lambda: f"{RISE_KEY}  not monotone\n", 2),
], ids=["listed", "not listed", "garbled row"])
def test_gate_command_reads_the_pending_list(tmp_path, monkeypatch, rows, code):
    from utcorr.cli import main
    from utcorr.views import liberty

    results = results_of(*both())
    monkeypatch.setattr(liberty, "read_results", lambda path: results)
    path = tmp_path / "pending"
    path.write_text(rows())
    arguments = ["--config", CONFIG, "--build", str(tmp_path), "gate", "--only", "contour",
                 "--pending", str(path)]

    assert main(arguments) == code


def test_gate_command_without_a_pending_list_fails(tmp_path, monkeypatch):
    from utcorr.cli import main
    from utcorr.views import liberty

    results = results_of(*both())
    monkeypatch.setattr(liberty, "read_results", lambda path: results)

    assert main(["--config", CONFIG, "--build", str(tmp_path), "gate", "--only", "contour",
                 "--pending", str(tmp_path / "pending")]) == 2
