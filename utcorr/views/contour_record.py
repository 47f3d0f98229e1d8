# ------------------------------------------------------------------
# contour_record.py : stored contour records and their verdict
# ------------------------------------------------------------------
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

RESOLUTION_PS       = 0.05     # resolution of the trace's searches
FINE_PS             = 0.01     # resolution of true holds and of close calls searched again
BATCH_RESOLUTION_PS = 0.1      # true hold searched in the batch deck
START_OFFSET_PS     = 0.5      # first setup above s_ind, where the arms meet
LEAST_STEPS         = 8        # intervals of each arm between its ends
UNSEEN_POINTS       = 4
REPLAY_OFFSET_PS    = 2.0      # replay runs at h* + 2 ps and h* - 2 ps
REPLAY_BOUND_PS     = 2.0      # worst error over unseen points
BATCH_BOUND_PS      = 0.2      # batch true hold against the session's
ULP_PS              = 1e-9     # a difference of exactly a bound reads a few ulp over it
OUTCOMES            = ("pass", "late", "not captured")
ARMS                = ("setup_arm", "hold_arm")

RECORD_NUMBERS = ("data_slew_ps", "clock_slew_ps", "t0_ps", "generous_ps", "limit_ps", "s_ind_ps",
                  "h_ind_ps")
SEARCH_NUMBERS = ("setup_ps", "hold_ps", "fail_ps", "resolution_ps")
REPLAY_NUMBERS = ("setup_ps", "hold_ps", "true_hold_ps", "true_fail_ps", "resolution_ps",
                  "error_ps")


class RecordError(ValueError):
    """A stored contour record that is missing, garbled or disagrees with its own values."""


# ------------------------------------------------------------------
# shape
# ------------------------------------------------------------------
def curve(xs, ys):
    """Monotone piecewise cubic through points in rising x."""
    xs = [float(x) for x in xs]
    if len(xs) < 2 or any(b - a <= 0 for a, b in zip(xs, xs[1:])):
        raise RecordError(f"a contour arm needs at least two swept skews in rising order, got "
                          f"{[round(x, 3) for x in xs]}")
    return PchipInterpolator(np.array(xs), np.array([float(y) for y in ys]))


def setup_arm(record):
    """(setup, hold) of the setup arm in rising setup, ending on the anchor (G, h_ind)."""
    found = [(p["setup_ps"], p["hold_ps"]) for p in record["setup_arm"]]
    return found + [(record["generous_ps"], record["h_ind_ps"])]


def hold_arm(record):
    """(setup, hold) of the hold arm in rising hold, from the point where the arms meet to the
    anchor (s_ind, G)."""
    first = record["setup_arm"][0]
    found = [(p["setup_ps"], p["hold_ps"]) for p in record["hold_arm"]]
    return ([(first["setup_ps"], first["hold_ps"])] + found
            + [(record["s_ind_ps"], record["generous_ps"])])


def hold_curve(record):
    """Hold as a function of setup over the setup arm, the cubic that replay interpolates."""
    points = setup_arm(record)
    return curve([s for s, _ in points], [h for _, h in points])


def measured(record):
    """Every measured (setup, hold) of a contour with where it was found: both anchors, both
    arms and the true holds found at unseen setups."""
    found = [(record["s_ind_ps"], record["generous_ps"], "anchor (s_ind, G)"),
             (record["generous_ps"], record["h_ind_ps"], "anchor (G, h_ind)")]
    found += [(p["setup_ps"], p["hold_ps"], "setup arm") for p in record["setup_arm"]]
    found += [(p["setup_ps"], p["hold_ps"], "hold arm") for p in record["hold_arm"]]
    found += [(r["setup_ps"], r["true_hold_ps"], "true hold at s*") for r in record["replay"]]
    return found


def rises(points, slack=RESOLUTION_PS):
    """Pairs of points of which one needs both more setup and more hold than the other, each by
    more than the slack. The size of a rise is the lesser of the two excesses, so a rise in one
    skew alone, as on a flat tail, is never counted."""
    found = []
    for upper in points:
        for lower in points:
            setup_rise = upper[0] - lower[0]
            hold_rise = upper[1] - lower[1]
            if setup_rise > slack + ULP_PS and hold_rise > slack + ULP_PS:
                found.append({"lower": list(lower[:2]), "upper": list(upper[:2]),
                              "where": [lower[2] if len(lower) > 2 else "",
                                        upper[2] if len(upper) > 2 else ""],
                              "setup_rise_ps": setup_rise, "hold_rise_ps": hold_rise,
                              "rise_ps": min(setup_rise, hold_rise)})
    return found


def greatest(found, key):
    """The item of greatest key; the first of equal ones, None of none."""
    return max(found, key=lambda item: item[key], default=None)


def overshoot(points, anchor_value, along, across):
    """Greatest excess over the anchor's value on an arm, past the first point at which the arm
    comes within the resolution of that value; zero, at the anchor, on an arm that only reaches
    the value at its anchor. Before that point the excess is the contour's own margin."""
    reached = None
    for number, point in enumerate(points):
        if point[across] <= anchor_value + RESOLUTION_PS + ULP_PS:
            reached = number
            break
    best = {"excess_ps": 0.0, "setup_ps": points[-1][0], "hold_ps": points[-1][1]}
    for point in points[reached + 1:] if reached is not None else []:
        if point[across] - anchor_value > best["excess_ps"]:
            best = {"excess_ps": point[across] - anchor_value, "setup_ps": point[0],
                    "hold_ps": point[1]}
    return best


def overshoots(record):
    """Overshoot of the hold over h_ind on the setup arm and of the setup over s_ind on the hold
    arm: by how much each independent value is optimistic with the other skew relaxed."""
    return {"hold_over_h_ind": overshoot(setup_arm(record), record["h_ind_ps"], 0, 1),
            "setup_over_s_ind": overshoot(hold_arm(record), record["s_ind_ps"], 1, 0)}


def deepest_dip(record):
    """Deepest point of either arm under its anchor's value, with the run that confirms it at
    half its depth under that value; None where no dip is deeper than the resolution."""
    dips = [{"arm": "setup_arm", "setup_ps": p["setup_ps"], "hold_ps": p["hold_ps"],
             "depth_ps": record["h_ind_ps"] - p["hold_ps"]} for p in record["setup_arm"]]
    dips += [{"arm": "hold_arm", "setup_ps": p["setup_ps"], "hold_ps": p["hold_ps"],
              "depth_ps": record["s_ind_ps"] - p["setup_ps"]} for p in record["hold_arm"]]
    dip = greatest(dips, "depth_ps")
    if dip is None or not dip["depth_ps"] > RESOLUTION_PS + ULP_PS:
        return None
    if dip["arm"] == "setup_arm":
        run_at = (dip["setup_ps"], record["h_ind_ps"] - dip["depth_ps"] / 2)
    else:
        run_at = (record["s_ind_ps"] - dip["depth_ps"] / 2, dip["hold_ps"])
    return dict(dip, run_at=list(run_at))


def point_excess(record):
    """Worst traced value of each arm inside the written point's promise, against its bound.

    The setup arm gives the greatest hold needed at a setup s >= S, against H, and the hold arm
    the greatest setup needed at a hold h >= H, against S. A value within the resolution over
    its bound is decided by a run at the bound, and one further over fails without a run.
    """
    setup, hold = record["point"]["setup_ps"], record["point"]["hold_ps"]
    inside = [p for p in setup_arm(record) if p[0] >= setup - ULP_PS]
    worst_hold = max(inside, key=lambda p: p[1])
    inside = [p for p in hold_arm(record)[1:] if p[1] >= hold - ULP_PS]
    if not inside:
        raise RecordError(f"no traced hold lies at or over the written hold {hold:.3f} ps")
    worst_setup = max(inside, key=lambda p: p[0])
    out = {}
    for arm, (s, h), excess, run_at in (
            ("setup_arm", worst_hold, worst_hold[1] - hold, (worst_hold[0], hold)),
            ("hold_arm", worst_setup, worst_setup[0] - setup, (setup, worst_setup[1]))):
        out[arm] = {"setup_ps": s, "hold_ps": h, "excess_ps": excess,
                    "run_at": list(run_at) if excess <= RESOLUTION_PS + ULP_PS else None}
    return out


def neighbours(points, setup):
    """Holds of the swept setups on either side of a setup."""
    left = [p for p in points if p[0] < setup][-1]
    right = [p for p in points if p[0] > setup][0]
    return [left[1], right[1]]


def batch_setup(points, setups):
    """Unseen setup whose true hold is searched in the batch deck too: the one between the
    swept holds that differ most, the first of equal ones."""
    if not setups:
        raise RecordError("a contour holds no unseen setup")
    return max(sorted(setups), key=lambda setup: abs(neighbours(points, setup)[0]
                                                      - neighbours(points, setup)[1]))


def check_unseen(points, setups):
    """Unseen setups lie inside the setup arm, on no swept setup and apart from each other."""
    swept = sorted(s for s, _ in points)
    for number, setup in enumerate(setups):
        if any(abs(setup - other) <= RESOLUTION_PS for other in setups[:number]):
            raise RecordError(f"unseen setup {setup:.3f} ps is given twice")
        near = min(swept, key=lambda s: abs(s - setup))
        if abs(near - setup) <= RESOLUTION_PS:
            raise RecordError(f"unseen setup {setup:.3f} ps coincides with the swept setup "
                              f"{near:.3f} ps")
        if not swept[0] < setup < swept[-1]:
            raise RecordError(f"unseen setup {setup:.3f} ps lies outside the swept span "
                              f"{swept[0]:.3f} to {swept[-1]:.3f} ps")


# ------------------------------------------------------------------
# record checks
# ------------------------------------------------------------------
def _finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def _bracketed(item, value, fail, resolution):
    return item[fail] < item[value] <= item[fail] + item[resolution] + ULP_PS


def _run_at(stored, where, fail):
    """A stored batch run at its expected place, or None where none is expected."""
    if where is None:
        if stored is not None:
            fail("holds a run where its traced value is too far over the bound to need one")
        return
    if (not isinstance(stored, dict) or stored.get("outcome") not in OUTCOMES
            or not all(_finite(stored.get(key)) for key in ("setup_ps", "hold_ps"))):
        fail(f"holds no run with an outcome at ({where[0]:.3f}, {where[1]:.3f}) ps")
    if abs(stored["setup_ps"] - where[0]) > 1e-6 or abs(stored["hold_ps"] - where[1]) > 1e-6:
        fail(f"its run at ({stored['setup_ps']:.3f}, {stored['hold_ps']:.3f}) ps is not at "
             f"({where[0]:.3f}, {where[1]:.3f}) ps, where the traced values put it")


def check_record(record, where):
    """A stored contour record whose fields the writer and the gates read; a missing, garbled or
    inconsistent one raises RecordError."""
    def fail(text):
        raise RecordError(f"{where}: {text}")

    # names and numbers
    if not isinstance(record, dict):
        fail("is not an object")
    if record.get("contour") not in ("rise", "fall"):
        fail(f"contour {record.get('contour')!r} is not rise or fall")
    for key in RECORD_NUMBERS:
        if not _finite(record.get(key)):
            fail(f"{key} is not a finite number ({record.get(key)!r})")
    for key in ("cell", "corner", "pin"):
        if not isinstance(record.get(key), str) or not record[key]:
            fail(f"{key} is not named")
    if not _finite(record.get("pushout_fraction")) or not 0 < record["pushout_fraction"] < 1:
        fail(f"pushout_fraction {record.get('pushout_fraction')!r} does not lie between 0 and 1")
    limit = (1 + record["pushout_fraction"]) * record["t0_ps"]
    if abs(record["limit_ps"] - limit) > 1e-9 * limit:
        fail(f"limit {record['limit_ps']!r} ps is not (1 + f) t0 = {limit:.4f} ps")
    point = record.get("point")
    if (not isinstance(point, dict) or not isinstance(point.get("policy"), str)
            or not all(_finite(point.get(key)) for key in ("setup_ps", "hold_ps"))):
        fail(f"chosen point {point!r} is not a policy with a finite setup and hold")

    # arms
    least = {"setup_arm": LEAST_STEPS, "hold_arm": LEAST_STEPS - 1}
    searched = {"setup_arm": "hold_ps", "hold_arm": "setup_ps"}
    for arm in ARMS:
        points = record.get(arm)
        if not isinstance(points, list) or len(points) < least[arm]:
            fail(f"{arm} holds {len(points) if isinstance(points, list) else 'no'} points, "
                 f"fewer than {least[arm]}")
        for number, item in enumerate(points):
            name = f"{arm}[{number}]"
            if not isinstance(item, dict) or not all(_finite(item.get(key))
                                                     for key in SEARCH_NUMBERS):
                fail(f"{name} lacks a finite {', '.join(SEARCH_NUMBERS)}")
            if not _bracketed(item, searched[arm], "fail_ps", "resolution_ps"):
                fail(f"{name}: bracket {item['fail_ps']:.4f} to {item[searched[arm]]:.4f} ps is "
                     f"not a fail end under a pass end within {item['resolution_ps']:g} ps")
            if not all(_count(item.get(key)) for key in ("runs", "hits")):
                fail(f"{name} holds no whole runs and hits of its search")
    setups = [p["setup_ps"] for p in record["setup_arm"]]
    if any(b <= a for a, b in zip(setups, setups[1:])):
        fail("setup_arm setups are not in rising order")
    first = setups[0] - record["s_ind_ps"]
    if abs(first - START_OFFSET_PS) > 1e-6:
        fail(f"the first setup of the setup arm lies {first:.4f} ps over s_ind, not "
             f"{START_OFFSET_PS} ps")
    if not setups[-1] < record["generous_ps"]:
        fail(f"the setup arm reaches {setups[-1]:.3f} ps, not under G "
             f"{record['generous_ps']:.3f} ps")
    holds = [p["hold_ps"] for p in record["hold_arm"]]
    if any(b <= a for a, b in zip(holds, holds[1:])):
        fail("hold_arm holds are not in rising order")
    meeting = record["setup_arm"][0]["hold_ps"]
    if not meeting < holds[0] <= holds[-1] < record["generous_ps"]:
        fail(f"the hold arm spans {holds[0]:.3f} to {holds[-1]:.3f} ps, not inside the first "
             f"point's hold {meeting:.3f} ps to G {record['generous_ps']:.3f} ps")

    # replays
    replays = record.get("replay")
    if not isinstance(replays, list):
        fail("holds no replay list")
    for number, item in enumerate(replays):
        if not isinstance(item, dict) or not all(_finite(item.get(key))
                                                 for key in REPLAY_NUMBERS):
            fail(f"replay[{number}] lacks a finite {', '.join(REPLAY_NUMBERS)}")
        for key in ("inside", "outside"):
            if item.get(key) not in OUTCOMES:
                fail(f"replay[{number}].{key} {item.get(key)!r} is not an outcome")
        if not _bracketed(item, "true_hold_ps", "true_fail_ps", "resolution_ps"):
            fail(f"replay[{number}]: true hold bracket {item['true_fail_ps']:.4f} to "
                 f"{item['true_hold_ps']:.4f} ps is not a fail end under a pass end")
    try:
        check_unseen(setup_arm(record), [item["setup_ps"] for item in replays])
        shape = hold_curve(record)
    except RecordError as error:
        fail(str(error))
    for number, item in enumerate(replays):
        if item.get("neighbours_ps") != neighbours(setup_arm(record), item["setup_ps"]):
            fail(f"replay[{number}]: neighbouring holds {item.get('neighbours_ps')!r} are not "
                 f"the swept holds on either side of s*")
        hold = float(shape(item["setup_ps"]))
        if abs(item["hold_ps"] - hold) > 1e-6:
            fail(f"replay[{number}]: h* {item['hold_ps']:.4f} ps is not the cubic's "
                 f"{hold:.4f} ps at s* {item['setup_ps']:.4f} ps")
        if abs(item["error_ps"] - (hold - item["true_hold_ps"])) > 1e-6:
            fail(f"replay[{number}]: error {item['error_ps']:+.4f} ps is not h* less the true "
                 f"hold, {hold - item['true_hold_ps']:+.4f} ps")

    # the one true hold searched in the batch deck
    batched = [item for item in replays if "batch_true" in item]
    if replays:
        chosen = batch_setup(setup_arm(record), [item["setup_ps"] for item in replays])
        if [item["setup_ps"] for item in batched] != [chosen]:
            fail(f"the batch deck's true hold is stored at s* "
                 f"{[round(item['setup_ps'], 3) for item in batched]} ps, not at the one unseen "
                 f"setup {chosen:.3f} ps between the holds that differ most")
        found = batched[0]["batch_true"]
        if (not isinstance(found, dict)
                or not all(_finite(found.get(key)) for key in ("hold_ps", "fail_ps",
                                                                "resolution_ps"))
                or not _bracketed(found, "hold_ps", "fail_ps", "resolution_ps")
                or not _count(found.get("runs"))):
            fail(f"the batch deck's true hold {found!r} is not a bracket with its runs")

    # batch runs at the places the traced values put them
    try:
        excess = point_excess(record)
    except RecordError as error:
        fail(str(error))
    runs = record.get("point_runs")
    if not isinstance(runs, dict) or set(runs) != set(ARMS):
        fail(f"point_runs {runs!r} does not name both arms")
    for arm, item in excess.items():
        _run_at(runs[arm], item["run_at"], lambda text, arm=arm: fail(f"point_runs.{arm} {text}"))
    if "dip_run" not in record:
        fail("holds no dip_run")
    dip = deepest_dip(record)
    _run_at(record["dip_run"], None if dip is None else dip["run_at"],
            lambda text: fail(f"dip_run {text}"))
    return record


# ------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------
def worst(replays):
    """The replay of greatest error magnitude; the first of equal ones in setup order."""
    if not replays:
        raise RecordError("a contour holds no replayed point")
    return max(sorted(replays, key=lambda r: r["setup_ps"]), key=lambda r: abs(r["error_ps"]))


def runs_per_point(record):
    """Runs a searched point of both arms, simulated or read from the cache, so that a rerun
    from the cache reports the cost of the first."""
    points = record["setup_arm"] + record["hold_arm"]
    return sum(p["runs"] + p["hits"] for p in points) / len(points)


def judge(record, bound=REPLAY_BOUND_PS):
    """Shape figures and accuracy reasons recomputed from the measured values of a checked
    record. Reasons name accuracy misses only, since a contour that is not monotone is a
    property of the cell and stands on the pending list instead."""
    found = rises(measured(record))
    judged = dict(record, rises=found, greatest_rise=greatest(found, "rise_ps"),
                  monotone=not found, overshoots=overshoots(record),
                  dip_found=deepest_dip(record), excess=point_excess(record),
                  worst=worst(record["replay"]) if record["replay"] else None,
                  runs_per_point=runs_per_point(record))
    reasons = []
    replays = record["replay"]
    if len(replays) < UNSEEN_POINTS:
        reasons.append(f"{len(replays)} unseen points replayed, fewer than {UNSEEN_POINTS}")
    for item in replays:
        where = f"s* {item['setup_ps']:.3f} ps, h* {item['hold_ps']:.3f} ps"
        if item["inside"] != "pass":
            reasons.append(f"{where}: the run at h* + {REPLAY_OFFSET_PS:g} ps is "
                           f"{item['inside']}")
        if item["outside"] == "pass":
            reasons.append(f"{where}: the run at h* - {REPLAY_OFFSET_PS:g} ps passes")
        if not abs(item["error_ps"]) <= bound:
            reasons.append(f"{where}: error {item['error_ps']:+.3f} ps against the true hold "
                           f"{item['true_hold_ps']:.3f} ps, over {bound:g} ps")
        if "batch_true" in item:
            apart = item["batch_true"]["hold_ps"] - item["true_hold_ps"]
            judged["batch_apart_ps"] = apart
            if not abs(apart) <= BATCH_BOUND_PS + ULP_PS:
                reasons.append(f"{where}: the batch deck's true hold "
                               f"{item['batch_true']['hold_ps']:.3f} ps lies {apart:+.3f} ps "
                               f"from the session's {item['true_hold_ps']:.3f} ps, over "
                               f"{BATCH_BOUND_PS:g} ps")
    point = record["point"]
    for arm, item in judged["excess"].items():
        bound_name = "H" if arm == "setup_arm" else "S"
        needed = "hold" if arm == "setup_arm" else "setup"
        if item["run_at"] is None:
            reasons.append(f"written point ({point['setup_ps']:.3f}, {point['hold_ps']:.3f}) ps: "
                           f"the {arm.replace('_', ' ')} needs {needed} {item['excess_ps']:+.3f} "
                           f"ps over {bound_name} at ({item['setup_ps']:.3f}, "
                           f"{item['hold_ps']:.3f}) ps")
        elif record["point_runs"][arm]["outcome"] != "pass":
            run = record["point_runs"][arm]
            reasons.append(f"written point ({point['setup_ps']:.3f}, {point['hold_ps']:.3f}) ps: "
                           f"the batch run at ({run['setup_ps']:.3f}, {run['hold_ps']:.3f}) ps "
                           f"is {run['outcome']}")
    dip = judged["dip_found"]
    if dip is not None and record["dip_run"]["outcome"] != "pass":
        run = record["dip_run"]
        reasons.append(f"the dip of {dip['depth_ps']:.3f} ps on the {dip['arm'].replace('_', ' ')} "
                       f"is not confirmed: the batch run at ({run['setup_ps']:.3f}, "
                       f"{run['hold_ps']:.3f}) ps is {run['outcome']}")
    judged["reasons"] = reasons
    judged["passed"] = not reasons
    return judged


def contour_key(record):
    """Name of a contour on the pending list: contour:CELL/CORNER/EDGE/dD/cC."""
    return (f"contour:{record['cell']}/{record['corner']}/{record['contour']}"
            f"/d{record['data_slew_ps']:g}/c{record['clock_slew_ps']:g}")


def missed(results):
    """Judged contours whose arc misses an accuracy gate, from the stored records."""
    judged = [judge(check_record(record, f"contours[{number}]"))
              for number, record in enumerate(results.get("contours") or [])]
    return [record for record in judged if record["reasons"]]
