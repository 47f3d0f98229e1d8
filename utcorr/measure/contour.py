# ------------------------------------------------------------------
# contour.py : traced setup and hold contour and its replay
# ------------------------------------------------------------------
import functools
import json
import math
import subprocess
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from utcorr import kit
from utcorr.measure import constraint, crosscheck
from utcorr.measure.bench import MEASURES_VERSION
from utcorr.measure.constraint import FlopBench, MeasureError, constraint_sources
from utcorr.measure.outcome import NOT_CAPTURED
from utcorr.measure.search import RESOLUTION_PS, SearchError, least_passing
from utcorr.spice.cache import Cache

START_OFFSET_PS   = 0.5      # first setup above s_ind
END_WITHIN_PS     = 0.5      # the last setup's hold lies within this of h_ind
END_TARGET_PS     = 0.45     # hold over h_ind at which the last setup is searched
LEAST_STEPS       = 8
MOST_POINTS       = 16
BEND_PS           = 0.5      # sagitta over which an interval is split
LEAST_INTERVAL_PS = 0.25     # never split an interval narrower than this
NEAR_HALF_PS      = 0.25     # least half width of a predicted bracket
UNSEEN_POINTS     = 4
REPLAY_OFFSET_PS  = 2.0      # replay runs at h* + 2 ps and h* - 2 ps
REPLAY_BOUND_PS   = 2.0      # worst error over unseen points
TRUE_HALF_PS      = 0.5      # first half width of the true hold search at s*
MONOTONE_SLACK_PS = RESOLUTION_PS
FINE_PS           = 0.01     # resolution of true holds and of points searched again
ULP_PS            = 1e-9     # a rise of exactly the slack reads a few ulp over it


@dataclass(frozen=True)
class Pair:
    data_slew:  float
    clock_slew: float
    limit:      float
    generous:   float


def pair_of(bench, anchors):
    """Limit and generous skew of a slew pair, as the constraint searches of the grid set them."""
    return Pair(anchors["data_slew_ps"], anchors["clock_slew_ps"],
                (1 + bench.pushout) * anchors["t0_ps"], anchors["generous_ps"])


# ------------------------------------------------------------------
# searches at one setup or one hold
# ------------------------------------------------------------------
def hold_at(bench, pair, setup, bracket, label, resolution=RESOLUTION_PS):
    return least_passing(
        lambda hold: bench.run(setup, hold, pair.data_slew, pair.clock_slew, pair.limit,
                               pair.generous),
        *bracket, pair.limit, ceiling=pair.generous, resolution=resolution,
        label=f"{label} hold at s = {setup:.3f}")


def setup_at(bench, pair, hold, bracket, label):
    return least_passing(
        lambda setup: bench.run(setup, hold, pair.data_slew, pair.clock_slew, pair.limit,
                                pair.generous),
        *bracket, pair.limit, ceiling=pair.generous, label=f"{label} setup at h = {hold:.3f}")


def point_record(setup, found, bracket, how, resolution=RESOLUTION_PS):
    return {"setup_ps": setup, "hold_ps": found.value_ps, "fail_ps": found.fail_ps,
            "resolution_ps": resolution, "bracket_ps": list(bracket), "runs": found.runs,
            "hits": found.hits, "widenings": found.widenings, "found_by": how}


# ------------------------------------------------------------------
# shape of a traced contour
# ------------------------------------------------------------------
def curve(points):
    """Monotone piecewise cubic hold as a function of setup through the swept points."""
    setups = [p["setup_ps"] for p in points]
    if len(setups) < 2 or any(b - a <= 0 for a, b in zip(setups, setups[1:])):
        raise MeasureError(f"a contour needs at least two swept setups in rising order, got "
                           f"{[round(s, 3) for s in setups]}")
    return PchipInterpolator(np.array(setups), np.array([p["hold_ps"] for p in points]))


def bends(points):
    """Sagitta of each interval: the cubic's distance from the chord at the interval's middle."""
    shape = curve(points)
    out = []
    for left, right in zip(points, points[1:]):
        middle = (left["setup_ps"] + right["setup_ps"]) / 2
        chord = (left["hold_ps"] + right["hold_ps"]) / 2
        out.append(abs(float(shape(middle)) - chord))
    return out


def predicted(points, setup):
    """Bracket of the hold at a new setup, from the cubic through the measured neighbours.

    The half width is a quarter of the neighbours' hold span, at least 0.25 ps, and the bracket
    lies inside the span that a monotone contour allows. The search confirms it before use.
    """
    ordered = sorted(points, key=lambda p: p["setup_ps"])
    left = [p for p in ordered if p["setup_ps"] < setup]
    right = [p for p in ordered if p["setup_ps"] > setup]
    if not left or not right:
        raise MeasureError(f"setup {setup:.3f} ps lies outside the swept span")
    centre = float(curve(ordered)(setup))
    high, low = left[-1]["hold_ps"], right[0]["hold_ps"]
    half = max(NEAR_HALF_PS, (high - low) / 4)
    fail = max(centre - half, low - RESOLUTION_PS)
    passing = min(centre + half, high)
    if not fail < passing:
        fail, passing = centre - NEAR_HALF_PS, centre + NEAR_HALF_PS
    return fail, passing


def offending(points, slack=MONOTONE_SLACK_PS):
    """Pairs of points whose hold may rise with setup by more than the resolution.

    Each hold is the pass end of a bracket whose fail end lies below the true edge. A pair is
    cleared when even the upper point's pass end less the lower point's fail end is within the
    slack, and certain when the upper fail end lies more than the slack over the lower pass end.
    Any other pair is undecided and counts as offending.
    """
    ordered = sorted(points, key=lambda p: p["setup_ps"])
    found = []
    for i, lower in enumerate(ordered):
        for upper in ordered[i + 1:]:
            most = upper["hold_ps"] - lower["fail_ps"]
            least = upper["fail_ps"] - lower["hold_ps"]
            if most <= slack + ULP_PS:
                continue
            found.append({"lower": [lower["setup_ps"], lower["hold_ps"]],
                          "upper": [upper["setup_ps"], upper["hold_ps"]],
                          "rise_ps": upper["hold_ps"] - lower["hold_ps"],
                          "certain": least > slack + ULP_PS})
    return found


def measured_points(record):
    """Swept points and the true holds found at unseen setups, as one list of brackets."""
    replayed = [{"setup_ps": r["setup_ps"], "hold_ps": r["true_hold_ps"],
                 "fail_ps": r["true_fail_ps"]} for r in record["replay"]]
    return record["points"] + replayed


def sweep_setups(s_ind, s_end, steps=LEAST_STEPS):
    """Setups from s_ind + 0.5 ps to s_end, spaced evenly in the logarithm of s - s_ind + c so
    that they lie closer where the hold falls fastest. c is the least offset, found by
    bisection, that makes the first step at least the least interval; it is zero on a long sweep
    and large on a short one, whose setups are then nearly evenly spaced. A sweep too short for
    any offset is spaced evenly in s."""
    first, last = START_OFFSET_PS, s_end - s_ind
    if not last > first:
        raise MeasureError(f"the sweep ends at {s_end:.3f} ps, not above its start "
                           f"{s_ind + first:.3f} ps")

    def step(offset):
        return (first + offset) * (((last + offset) / (first + offset)) ** (1 / steps) - 1)

    offset = 0.0
    if step(1e4) < LEAST_INTERVAL_PS:
        return [s_ind + first + (last - first) * k / steps for k in range(steps + 1)]
    if step(0.0) < LEAST_INTERVAL_PS:
        low, high = 0.0, 1e4
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (low, middle) if step(middle) >= LEAST_INTERVAL_PS else (middle, high)
        offset = high
    ratio = (last + offset) / (first + offset)
    return [s_ind + (first + offset) * ratio ** (k / steps) - offset for k in range(steps + 1)]


def unseen_setups(points, count=UNSEEN_POINTS):
    """One unseen setup in each quarter of the swept span: the middle of the interval, among
    those whose middle falls in that quarter, whose holds differ most. A quarter that holds no
    such middle lies inside one long interval and takes its own centre."""
    ordered = sorted(points, key=lambda p: p["setup_ps"])
    if len(ordered) - 1 < count:
        raise MeasureError(f"a contour of {len(ordered)} points has fewer than {count} intervals "
                           f"for its unseen points")
    first, last = ordered[0]["setup_ps"], ordered[-1]["setup_ps"]
    quarter = (last - first) / count
    intervals = list(zip(ordered, ordered[1:]))
    chosen = []
    for group in range(count):
        low, high = first + group * quarter, first + (group + 1) * quarter
        inside = [(left, right) for left, right in intervals
                  if low <= (left["setup_ps"] + right["setup_ps"]) / 2 < high
                  or (group == count - 1 and (left["setup_ps"] + right["setup_ps"]) / 2 == high)]
        if inside:
            left, right = max(inside, key=lambda pair: pair[0]["hold_ps"] - pair[1]["hold_ps"])
            chosen.append((left["setup_ps"] + right["setup_ps"]) / 2)
        else:
            chosen.append((low + high) / 2)
    check_unseen(ordered, chosen)
    return chosen


def check_unseen(points, setups):
    swept = sorted(p["setup_ps"] for p in points)
    for number, setup in enumerate(setups):
        if any(abs(setup - other) <= RESOLUTION_PS for other in setups[:number]):
            raise MeasureError(f"unseen setup {setup:.3f} ps is given twice")
        near = min(swept, key=lambda s: abs(s - setup))
        if abs(near - setup) <= RESOLUTION_PS:
            raise MeasureError(f"unseen setup {setup:.3f} ps coincides with the swept setup "
                               f"{near:.3f} ps")
        if not swept[0] < setup < swept[-1]:
            raise MeasureError(f"unseen setup {setup:.3f} ps lies outside the swept span "
                               f"{swept[0]:.3f} to {swept[-1]:.3f} ps")


# ------------------------------------------------------------------
# trace
# ------------------------------------------------------------------
def trace(bench, pair, anchors, label, progress=None):
    """Swept points of one contour, from s_ind + 0.5 ps to the setup whose hold lies within
    0.5 ps of h_ind.

    The last setup is the least passing setup at hold h_ind + 0.45 ps, or 2 ps past the first
    where that lies closer. The setups of sweep_setups between the two ends are swept first, and
    the interval that bends most is then halved until every sagitta is within 0.5 ps or the
    contour holds 16 points.
    """
    s_ind, h_ind = anchors["s_ind_ps"], anchors["h_ind_ps"]
    s_point, h_point = anchors["point"]["setup_ps"], anchors["point"]["hold_ps"]
    margin = max(h_point - h_ind, 0.0)
    points = []

    def add(setup, bracket, how="hold search"):
        found = hold_at(bench, pair, setup, bracket, label)
        newest = point_record(setup, found, bracket, how)
        points.append(newest)
        points.sort(key=lambda p: p["setup_ps"])
        if progress:
            progress(points, newest)
        return found

    # first setup, bracketed from the chosen point
    start = s_ind + START_OFFSET_PS
    floor = h_point if s_point > start else h_ind
    add(start, (floor - RESOLUTION_PS, floor + 2 * margin + 2.0))

    # last setup, from one search on setup at a fixed hold, and never short of eight least
    # intervals, which a contour whose margins are under a picosecond would otherwise be
    end_hold = h_ind + END_TARGET_PS
    shortest = start + LEAST_STEPS * LEAST_INTERVAL_PS
    last = None
    if points[0]["hold_ps"] > end_hold:
        low = s_point if margin > END_TARGET_PS and s_point > start else start
        bracket = (low, low + 3 * margin + 2.0)
        last = setup_at(bench, pair, end_hold, bracket, label)
    if last is not None and last.value_ps >= shortest:
        end = last.value_ps
        found = add(end, (end_hold - NEAR_HALF_PS, end_hold))
    else:
        # the first hold may already lie under h_ind, which was measured at s = G
        end = shortest
        high = min(end_hold, points[0]["hold_ps"])
        found = add(end, (min(h_ind, high) - NEAR_HALF_PS, high))
    if last is not None:
        points[-1]["end_search"] = {"hold_ps": end_hold, "setup_ps": last.value_ps,
                                    "fail_ps": last.fail_ps, "bracket_ps": list(bracket),
                                    "runs": last.runs, "hits": last.hits,
                                    "widenings": last.widenings}
    if found.value_ps - h_ind > END_WITHIN_PS:
        raise MeasureError(f"{label}: the hold at the last setup {end:.3f} ps is "
                           f"{found.value_ps - h_ind:.3f} ps over h_ind, not within "
                           f"{END_WITHIN_PS} ps")

    # chosen point and sweep setups
    wanted = sweep_setups(s_ind, end)[1:-1]
    if start < s_point < end:
        wanted.append(s_point)
    for setup in sorted(wanted):
        if min(abs(setup - p["setup_ps"]) for p in points) < LEAST_INTERVAL_PS - ULP_PS:
            continue
        add(setup, (h_point - NEAR_HALF_PS, h_point) if setup == s_point
            else predicted(points, setup))

    # halve where the contour bends
    while len(points) < MOST_POINTS:
        sagitta = bends(points)
        open_intervals = [i for i in range(len(points) - 1)
                          if points[i + 1]["setup_ps"] - points[i]["setup_ps"]
                          >= 2 * LEAST_INTERVAL_PS - ULP_PS]
        if not open_intervals:
            break
        worst = max(open_intervals, key=lambda i: sagitta[i])
        if sagitta[worst] <= BEND_PS and len(points) > LEAST_STEPS:
            break
        setup = (points[worst]["setup_ps"] + points[worst + 1]["setup_ps"]) / 2
        add(setup, predicted(points, setup), "hold search, halving")
    if len(points) < LEAST_STEPS + 1:
        raise MeasureError(f"{label}: the contour holds {len(points)} points, fewer than the "
                           f"{LEAST_STEPS + 1} of {LEAST_STEPS} steps")

    # points of an undecided pair are searched again inside their own brackets
    undecided = {tuple(item[side]) for item in offending(points) if not item["certain"]
                 for side in ("lower", "upper")}
    for index, point in enumerate(points):
        if (point["setup_ps"], point["hold_ps"]) not in undecided:
            continue
        bracket = (point["fail_ps"], point["hold_ps"])
        found = hold_at(bench, pair, point["setup_ps"], bracket, label, FINE_PS)
        points[index] = dict(point_record(point["setup_ps"], found, bracket,
                                          point["found_by"] + ", searched again", FINE_PS),
                             **({"end_search": point["end_search"]}
                                if "end_search" in point else {}))
        points[index]["runs"] += point["runs"]
        points[index]["hits"] += point["hits"]
    return points


# ------------------------------------------------------------------
# replay
# ------------------------------------------------------------------
@functools.lru_cache(maxsize=1)
def batch_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    text = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or not text:
        raise MeasureError(f"ngspice -v exited {done.returncode} and printed {text[:200]!r}")
    return text.splitlines()[0]


def replay_run(bench, pair, anchors, setup, hold, run_dir, cache, name):
    """One run of a deck written afresh from the template, in its own ngspice batch process."""
    cell, corner = bench.cell, bench.corner
    data_width, clock_width = bench.widths(pair.data_slew, pair.clock_slew)
    sources, _ = constraint_sources(bench.timeline, bench.levels, setup, hold, data_width,
                                    clock_width, pair.limit, pair.generous)
    if sources is None:
        return {"outcome": NOT_CAPTURED, "setup_ps": setup, "hold_ps": hold,
                "labels": "none, the pulse never crosses 50%", "simulated": False,
                "seconds": 0.0}
    deck = crosscheck.batch_deck(
        cell, corner, bench.contour, setup, hold, pair.data_slew, pair.clock_slew,
        anchors["t0_ps"], pair.generous, bench.pushout, bench.netlist, bench.setting)
    included = [corner.model, bench.netlist, kit.osdi_library()]
    key = Cache.key(deck.text, included, batch_version(), "batch " + bench.setting.options,
                    measures=str(MEASURES_VERSION))
    if cache is not None:
        stored = cache.get(key)
        if stored is not None:
            return dict(stored, simulated=False, cached=True, seconds=0.0)
    # the leading ramp reaches its upper threshold only where the ramps do not overlap
    whole = setup + hold >= data_width
    transition = pair.data_slew * corner.header.slew_derate_from_library if whole else None
    started = clock.perf_counter()
    values = crosscheck.batch_run(deck.text, Path(run_dir) / f"{name}.sp",
                                  crosscheck.required_values(deck, whole))
    seconds = clock.perf_counter() - started
    crosscheck.check_labels(values, setup, hold if deck.trailing else None, transition)
    outcome = crosscheck.judge(values, deck.limit, deck.levels, bench.glitch)
    result = {"outcome": outcome, "setup_ps": setup, "hold_ps": hold,
              "labels": "setup, hold, transition" if whole else "setup, hold"}
    if cache is not None:
        cache.put(key, result)
    return dict(result, simulated=True, seconds=seconds)


def replay_point(bench, pair, anchors, points, setup, label, cache):
    """h* from the cubic, the batch runs at h* + 2 ps and h* - 2 ps, and the true hold at s*."""
    check_unseen(points, [setup])
    hold = float(curve(points)(setup))
    run_dir = bench.context.run_dir
    tag = f"replay_{bench.contour}_{setup:.3f}".replace("-", "m").replace(".", "p")
    inside = replay_run(bench, pair, anchors, setup, hold + REPLAY_OFFSET_PS, run_dir, cache,
                        tag + "_inside")
    outside = replay_run(bench, pair, anchors, setup, hold - REPLAY_OFFSET_PS, run_dir, cache,
                         tag + "_outside")
    bracket = (hold - TRUE_HALF_PS, hold + TRUE_HALF_PS)
    found = hold_at(bench, pair, setup, bracket, label + " unseen", FINE_PS)
    error = hold - found.value_ps
    ordered = sorted(points, key=lambda p: p["setup_ps"])
    left = [p for p in ordered if p["setup_ps"] < setup][-1]
    right = [p for p in ordered if p["setup_ps"] > setup][0]
    return {"setup_ps": setup, "hold_ps": hold,
            "inside": inside["outcome"], "outside": outside["outcome"],
            "labels": inside["labels"] + "; " + outside["labels"],
            "neighbours_ps": [left["hold_ps"], right["hold_ps"]],
            "true_hold_ps": found.value_ps, "true_fail_ps": found.fail_ps,
            "resolution_ps": FINE_PS, "error_ps": error, "runs": found.runs, "hits": found.hits,
            "batch_runs": inside["simulated"] + outside["simulated"],
            "batch_hits": inside.get("cached", False) + outside.get("cached", False),
            "batch_seconds": inside["seconds"] + outside["seconds"]}


# ------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------
def worst(replays):
    """The replay of greatest error magnitude; the first of equal ones in setup order."""
    if not replays:
        raise MeasureError("a contour holds no replayed point")
    return max(sorted(replays, key=lambda r: r["setup_ps"]), key=lambda r: abs(r["error_ps"]))


def verdict(record, bound=REPLAY_BOUND_PS):
    """Reasons that a contour fails its arc; none when it is monotone and every unseen point
    replays within the bound, passing inside and failing outside."""
    reasons = []
    for item in record["non_monotone"]:
        how = "rises" if item["certain"] else "may rise, undecided at the resolution,"
        reasons.append(f"hold {how} by {item['rise_ps']:.3f} ps from ({item['lower'][0]:.3f}, "
                       f"{item['lower'][1]:.3f}) to ({item['upper'][0]:.3f}, "
                       f"{item['upper'][1]:.3f}) ps")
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
    return reasons


def summary(record):
    """Runs a swept point, simulated or read from the cache, with the last setup's search, so
    that a rerun from the cache reports the cost of the first."""
    runs = sum(p["runs"] + p["hits"] for p in record["points"])
    runs += sum(p["end_search"]["runs"] + p["end_search"]["hits"]
                for p in record["points"] if "end_search" in p)
    return runs / len(record["points"])


# ------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------
def _bench(job, context):
    catalogue = kit.load_catalogue()
    cell = catalogue.cell(job["cell"])
    if job.get("pin") not in (None, cell.arcs[0]["pin"]):
        raise MeasureError(f"{cell.name}: pin {job['pin']} is not its constrained data pin "
                           f"({cell.arcs[0]['pin']})")
    cache = Cache(job["cache"]) if job.get("cache") else None
    bench = FlopBench(cell, job["corner"], job["contour"], context, cache,
                      pushout=job["pushout"])
    return bench, cache


def anchors_of(bench, job):
    """t0, G, the independent values and the chosen point of the contour's slew pair: from the
    grid's results where given, else measured here."""
    if job.get("anchors"):
        return job["anchors"]
    data_slew, clock_slew = job["data_slew_ps"], job["clock_slew_ps"]
    found = constraint.nominal(bench, clock_slew, job["t0_data_slew_ps"])
    values = constraint.slew_pair(bench, data_slew, clock_slew, found["t0_ps"],
                                  found["generous_ps"])
    return {"data_slew_ps": data_slew, "clock_slew_ps": clock_slew, "t0_ps": found["t0_ps"],
            "generous_ps": found["generous_ps"], "s_ind_ps": values["s_ind_ps"],
            "h_ind_ps": values["h_ind_ps"], "point": values["point"]}


def label_of(job):
    return (f"{job['cell']} {job['corner']} {job['contour']} d{job['data_slew_ps']:g} "
            f"c{job['clock_slew_ps']:g}")


def trace_job(job, context, progress=None):
    """The swept points of one contour and slew pair, and the unseen setups chosen from them."""
    bench, _ = _bench(job, context)
    started = clock.perf_counter()
    anchors = anchors_of(bench, job)
    pair = pair_of(bench, anchors)
    try:
        points = trace(bench, pair, anchors, label_of(job), progress)
    except SearchError as error:
        raise MeasureError(str(error)) from None
    return {"anchors": anchors, "points": points, "unseen_ps": unseen_setups(points),
            "simulated": bench.runs, "hits": bench.hits, "sim_seconds": bench.seconds,
            "seconds": clock.perf_counter() - started}


def replay_job(job, context):
    """Replay of one unseen setup of a traced contour."""
    bench, cache = _bench(job, context)
    started = clock.perf_counter()
    anchors = job["anchors"]
    pair = pair_of(bench, anchors)
    try:
        item = replay_point(bench, pair, anchors, job["points"], job["setup_ps"],
                            label_of(job), cache)
    except SearchError as error:
        raise MeasureError(str(error)) from None
    return {"replay": item, "simulated": bench.runs + item["batch_runs"],
            "hits": bench.hits + item["batch_hits"],
            "sim_seconds": bench.seconds + item["batch_seconds"],
            "seconds": clock.perf_counter() - started}


def record_of(job, traced, replays):
    """The stored record of one contour: measured values only, judged again whenever read."""
    anchors = traced["anchors"]
    return {
        "cell": job["cell"], "corner": job["corner"], "pin": job["pin"],
        "contour": job["contour"], "data_slew_ps": anchors["data_slew_ps"],
        "clock_slew_ps": anchors["clock_slew_ps"], "pushout_fraction": job["pushout"],
        "t0_ps": anchors["t0_ps"], "generous_ps": anchors["generous_ps"],
        "limit_ps": (1 + job["pushout"]) * anchors["t0_ps"],
        "s_ind_ps": anchors["s_ind_ps"], "h_ind_ps": anchors["h_ind_ps"],
        "point": anchors["point"], "points": traced["points"],
        "replay": sorted(replays, key=lambda r: r["setup_ps"]),
    }


def jobs_for(base, entries, pairs, settings, contours=("rise", "fall")):
    """One trace job for each contour at each slew pair, anchored on the grid's entries."""
    t0_slew = max(settings["data_slews_ps"])
    found = {(e["contour"], float(e["data_slew_ps"]), float(e["clock_slew_ps"])): e
             for e in entries}
    jobs = []
    for data_slew, clock_slew in pairs:
        for contour in contours:
            entry = found.get((contour, float(data_slew), float(clock_slew)))
            if entry is None:
                raise MeasureError(f"no grid entry of the {contour} contour at data "
                                   f"{data_slew:g} ps, clock {clock_slew:g} ps to trace from")
            anchors = {key: entry[key] for key in ("data_slew_ps", "clock_slew_ps", "t0_ps",
                                                   "generous_ps", "s_ind_ps", "h_ind_ps",
                                                   "point")}
            jobs.append(dict(base, contour=contour, pin=entry["pin"],
                             data_slew_ps=data_slew, clock_slew_ps=clock_slew,
                             pushout=settings["pushout_fraction"], t0_data_slew_ps=t0_slew,
                             anchors=anchors))
    return jobs


def measure(base, entries, pairs, settings, workers, runs, stage_class):
    """Trace and replay every contour of the configured slew pairs; one record each."""
    from utcorr.measure.characterise import progress_printer
    from utcorr.spice.executor import run_jobs

    jobs = jobs_for(base, entries, pairs, settings)
    if not jobs:
        return []
    stage = stage_class(f"contours {base['corner']}")
    traced = run_jobs(trace_job, jobs, workers=workers, root=runs,
                      progress=progress_printer("contour traces"))
    for result in traced:
        stage.add(result)
    stage.close()

    stage = stage_class(f"contour replay {base['corner']}")
    replay_jobs = [dict(job, anchors=result["anchors"], points=result["points"], setup_ps=setup)
                   for job, result in zip(jobs, traced) for setup in result["unseen_ps"]]
    replayed = run_jobs(replay_job, replay_jobs, workers=workers, root=runs,
                        progress=progress_printer("replay jobs"))
    for result in replayed:
        stage.add(result)
    stage.close()

    records = []
    for job, result in zip(jobs, traced):
        replays = [r["replay"] for j, r in zip(replay_jobs, replayed)
                   if (j["contour"], j["data_slew_ps"], j["clock_slew_ps"])
                   == (job["contour"], job["data_slew_ps"], job["clock_slew_ps"])]
        records.append(record_of(job, result, replays))
    return records


# ------------------------------------------------------------------
# gate judged from stored results
# ------------------------------------------------------------------
RECORD_NUMBERS = ("data_slew_ps", "clock_slew_ps", "t0_ps", "limit_ps", "s_ind_ps", "h_ind_ps")
REPLAY_NUMBERS = ("setup_ps", "hold_ps", "true_hold_ps", "true_fail_ps", "resolution_ps",
                  "error_ps")


def _finite(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def check_record(record, where):
    """A stored contour record whose fields the gate reads; garbled ones raise MeasureError."""
    def fail(text):
        raise MeasureError(f"{where}: {text}")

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
    point = record.get("point")
    if (not isinstance(point, dict) or not isinstance(point.get("policy"), str)
            or not all(_finite(point.get(key)) for key in ("setup_ps", "hold_ps"))):
        fail(f"chosen point {point!r} is not a policy with a finite setup and hold")
    points = record.get("points")
    if not isinstance(points, list) or len(points) < LEAST_STEPS + 1:
        fail(f"holds {len(points) if isinstance(points, list) else 'no'} swept points, fewer "
             f"than {LEAST_STEPS + 1}")
    for number, point in enumerate(points):
        if not isinstance(point, dict) or not all(_finite(point.get(key))
                                                  for key in ("setup_ps", "hold_ps")):
            fail(f"points[{number}] is not a pair of finite setup and hold")
        if not _finite(point.get("fail_ps")) or not _finite(point.get("resolution_ps")):
            fail(f"points[{number}] holds no finite fail end and resolution")
        if not (point["fail_ps"] < point["hold_ps"]
                <= point["fail_ps"] + point["resolution_ps"] + ULP_PS):
            fail(f"points[{number}]: bracket {point['fail_ps']:.4f} to {point['hold_ps']:.4f} ps "
                 f"is not a fail end under a pass end within {point['resolution_ps']:g} ps")
        searches = [point] + ([point["end_search"]] if "end_search" in point else [])
        for search in searches:
            if not isinstance(search, dict) or not all(_count(search.get(key))
                                                       for key in ("runs", "hits")):
                fail(f"points[{number}] holds no whole runs and hits of its search")
    setups = [point["setup_ps"] for point in points]
    if any(b <= a for a, b in zip(setups, setups[1:])):
        fail("swept setups are not in rising order")
    replays = record.get("replay")
    if not isinstance(replays, list):
        fail("holds no replay list")
    for number, item in enumerate(replays):
        if not isinstance(item, dict) or not all(_finite(item.get(key))
                                                 for key in REPLAY_NUMBERS):
            fail(f"replay[{number}] lacks a finite {', '.join(REPLAY_NUMBERS)}")
        for key in ("inside", "outside"):
            if item.get(key) not in ("pass", "late", "not captured"):
                fail(f"replay[{number}].{key} {item.get(key)!r} is not an outcome")
        if not (item["true_fail_ps"] < item["true_hold_ps"]
                <= item["true_fail_ps"] + item["resolution_ps"] + ULP_PS):
            fail(f"replay[{number}]: true hold bracket {item['true_fail_ps']:.4f} to "
                 f"{item['true_hold_ps']:.4f} ps is not a fail end under a pass end")

    # the sweep's ends and limit as the trace sets them
    first = points[0]["setup_ps"] - record["s_ind_ps"]
    if abs(first - START_OFFSET_PS) > 1e-6:
        fail(f"the first swept setup lies {first:.4f} ps over s_ind, not {START_OFFSET_PS} ps")
    last = points[-1]["hold_ps"] - record["h_ind_ps"]
    if last > END_WITHIN_PS + ULP_PS:
        fail(f"the last swept hold lies {last:.4f} ps over h_ind, not within {END_WITHIN_PS} ps")
    limit = (1 + record["pushout_fraction"]) * record["t0_ps"]
    if not _finite(record.get("limit_ps")) or abs(record["limit_ps"] - limit) > 1e-9 * limit:
        fail(f"limit {record.get('limit_ps')!r} ps is not (1 + f) t0 = {limit:.4f} ps")

    # interpolated holds and errors as the cubic gives them
    try:
        check_unseen(points, [item["setup_ps"] for item in replays])
    except MeasureError as error:
        fail(str(error))
    shape = curve(points)
    for number, item in enumerate(replays):
        hold = float(shape(item["setup_ps"]))
        if abs(item["hold_ps"] - hold) > 1e-6:
            fail(f"replay[{number}]: h* {item['hold_ps']:.4f} ps is not the cubic's "
                 f"{hold:.4f} ps at s* {item['setup_ps']:.4f} ps")
        if abs(item["error_ps"] - (hold - item["true_hold_ps"])) > 1e-6:
            fail(f"replay[{number}]: error {item['error_ps']:+.4f} ps is not h* less the true "
                 f"hold, {hold - item['true_hold_ps']:+.4f} ps")
    return record


def records(results):
    """The stored contour records of one results file, checked; none is an error."""
    found = results.get("contours")
    where = f"results of {results.get('cell')} {results.get('corner')}"
    if not isinstance(found, list) or not found:
        raise MeasureError(f"{where} hold no traced contour")
    return [check_record(record, f"{where}: contours[{number}]")
            for number, record in enumerate(found)]


def judge(record, bound=REPLAY_BOUND_PS):
    """Offending points, reasons, worst replay and cost recomputed from the stored measured
    values of a checked record."""
    judged = dict(record, non_monotone=offending(measured_points(record)))
    judged["reasons"] = verdict(judged, bound)
    judged["passed"] = not judged["reasons"]
    judged["worst"] = worst(record["replay"]) if record["replay"] else None
    judged["runs_per_point"] = summary(record)
    return judged


def coverage(found, pairs):
    """Problems of a set of records against the configured slew pairs and both data edges."""
    wanted = {(edge, float(d), float(c)) for d, c in pairs for edge in ("rise", "fall")}
    keys = [(r["contour"], float(r["data_slew_ps"]), float(r["clock_slew_ps"])) for r in found]
    problems = [f"no traced {edge} contour at data {d:g} ps, clock {c:g} ps"
                for edge, d, c in sorted(wanted - set(keys))]
    problems += [f"a {edge} contour at data {d:g} ps, clock {c:g} ps is not configured"
                 for edge, d, c in sorted(set(keys) - wanted)]
    problems += [f"the {edge} contour at data {d:g} ps, clock {c:g} ps is stored twice"
                 for edge, d, c in sorted({k for k in keys if keys.count(k) > 1})]
    return problems


def report_lines(results, pairs=None, bound=REPLAY_BOUND_PS):
    """Each contour's points, replays, worst error and shape, and the verdict of both gates,
    judged against the configured slew pairs where given."""
    prefix = f"{results['cell']}.{results['corner']}"
    found = records(results)
    out = []
    passed = True
    every = []
    for record in found:
        judged = judge(record, bound)
        key = (f"{prefix}.contour.{record['contour']}.d{record['data_slew_ps']:g}"
               f".c{record['clock_slew_ps']:g}")
        points = "; ".join(f"({p['setup_ps']:.3f}, {p['hold_ps']:.3f})"
                           for p in record["points"])
        out.append(f"{key}.points = {len(record['points'])} (setup, hold) ps: {points}")
        for item in record["replay"]:
            out.append(f"{key}.replay.s{item['setup_ps']:.3f} = h* {item['hold_ps']:.3f} ps, "
                       f"h* + {REPLAY_OFFSET_PS:g} ps {item['inside']}, h* - "
                       f"{REPLAY_OFFSET_PS:g} ps {item['outside']}, true hold "
                       f"{item['true_hold_ps']:.3f} ps, error {item['error_ps']:+.3f} ps")
        top = judged["worst"]
        if top is not None:
            every.append((record, top))
            out.append(f"{key}.replay_worst_error_ps = {top['error_ps']:+.3f} at s* "
                       f"{top['setup_ps']:.3f} ps")
        out.append(f"{key}.non_monotone_points = {len(judged['non_monotone'])}")
        out.append(f"{key}.runs_per_contour_point_mean = {judged['runs_per_point']:.2f}")
        out.append(f"{key}.chosen_point_ps = {record['point']['setup_ps']:.3f}, "
                   f"{record['point']['hold_ps']:.3f}")
        out += [f"{key}.problem = {text}" for text in judged["reasons"]]
        out.append(f"{key} = " + ("pass" if judged["passed"] else "FAIL"))
        passed &= judged["passed"]
    if pairs is not None:
        problems = coverage(found, pairs)
        out += [f"{prefix}.contour.problem = {text}" for text in problems]
        passed &= not problems
    if every:
        record, top = max(every, key=lambda pair: abs(pair[1]["error_ps"]))
        out.append(f"{prefix}.contour.replay_worst_error_ps = {top['error_ps']:+.3f} "
                   f"({record['contour']} d{record['data_slew_ps']:g} "
                   f"c{record['clock_slew_ps']:g} at s* {top['setup_ps']:.3f} ps) against "
                   f"{bound:g} ps")
    out.append(f"{prefix}.contour = " + ("pass" if passed else "FAIL")
               + f" (monotone, replay within {bound:g} ps)")
    return out, passed


def missed(results):
    """Judged contours that fail their arc, from the stored records."""
    judged = [judge(check_record(record, f"contours[{number}]"))
              for number, record in enumerate(results.get("contours") or [])]
    return [record for record in judged if record["reasons"]]


# ------------------------------------------------------------------
# contour files
# ------------------------------------------------------------------
CONTOUR_FORMAT = 1


def write_record(record, path, run_id, command):
    check_record(record, f"contour file {path}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"format": CONTOUR_FORMAT, "run_id": run_id, "command": command, "contour": record}
    path.write_text(json.dumps(data, indent=1, sort_keys=True, allow_nan=False))
    return path


def read_record(path):
    """A contour file written by utcorr contour; a missing or garbled one raises MeasureError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"contour file {path} cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"contour file {path} is not valid JSON ({error.msg} at line "
                           f"{error.lineno})") from None
    found = data.get("format") if isinstance(data, dict) else None
    if type(found) is not int or found != CONTOUR_FORMAT:
        raise MeasureError(f"contour file {path} is not of format {CONTOUR_FORMAT}")
    for key in ("run_id", "command"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise MeasureError(f"contour file {path} names no {key}")
    check_record(data.get("contour"), f"contour file {path}")
    return data
