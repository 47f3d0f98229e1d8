# ------------------------------------------------------------------
# contour.py : setup and hold contour traced in two arms
# ------------------------------------------------------------------
import functools
import json
import re
import subprocess
import time as clock
from dataclasses import dataclass
from pathlib import Path

from utcorr import kit, read_json
from utcorr.measure import constraint, crosscheck
from utcorr.measure.bench import MEASURES_VERSION
from utcorr.measure.constraint import FlopBench, MeasureError, constraint_sources
from utcorr.measure.outcome import NOT_CAPTURED, Run
from utcorr.measure.search import SearchError, least_passing
from utcorr.spice.cache import Cache
from utcorr.spice.executor import progress_printer, run_jobs
from utcorr.views.contour_record import (BATCH_BOUND_PS, BATCH_RESOLUTION_PS, FINE_PS,
                                         LEAST_STEPS, REPLAY_BOUND_PS, REPLAY_OFFSET_PS,
                                         RESOLUTION_PS, START_OFFSET_PS, ULP_PS, UNSEEN_POINTS,
                                         RecordError, batch_setup, check_record, check_unseen,
                                         contour_key, curve, deepest_dip, judge, measured,
                                         neighbours, point_excess, rises, setup_arm)

MOST_POINTS       = 16       # searched points of one arm
BEND_PS           = 0.5      # sagitta over which an interval is split
LEAST_INTERVAL_PS = 0.25     # never split an interval narrower than this
NEAR_HALF_PS      = 0.25     # least half width of a predicted bracket
TRUE_HALF_PS      = 0.5      # first half width of the true hold search at s*
BATCH_HALF_PS     = 0.5      # first half width of the batch deck's true hold search
CLOSE_CALL_PS     = RESOLUTION_PS   # a rise within this over the slack is searched again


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


def setup_at(bench, pair, hold, bracket, label, resolution=RESOLUTION_PS):
    return least_passing(
        lambda setup: bench.run(setup, hold, pair.data_slew, pair.clock_slew, pair.limit,
                                pair.generous),
        *bracket, pair.limit, ceiling=pair.generous, resolution=resolution,
        label=f"{label} setup at h = {hold:.3f}")


def arm_point(swept_key, swept, searched_key, found, bracket, how, resolution=RESOLUTION_PS):
    return {swept_key: swept, searched_key: found.value_ps, "fail_ps": found.fail_ps,
            "resolution_ps": resolution, "bracket_ps": list(bracket), "runs": found.runs,
            "hits": found.hits, "widenings": found.widenings, "found_by": how}


# ------------------------------------------------------------------
# shape of one arm, as the searched skew y over the swept skew x
# ------------------------------------------------------------------
def bends(xs, ys):
    """Sagitta of each interval: the cubic's distance from the chord at the interval's middle."""
    shape = curve(xs, ys)
    return [abs(float(shape((x0 + x1) / 2)) - (y0 + y1) / 2)
            for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:])]


def predicted(xs, ys, x):
    """Bracket of y at a new x, from the cubic through the measured neighbours.

    The half width is a quarter of the neighbours' span, at least 0.25 ps, and the bracket lies
    inside the span that a falling arm allows. The search confirms it before use and widens it
    where the arm does not fall.
    """
    left = [i for i, value in enumerate(xs) if value < x]
    right = [i for i, value in enumerate(xs) if value > x]
    if not left or not right:
        raise MeasureError(f"skew {x:.3f} ps lies outside the swept span")
    centre = float(curve(xs, ys)(x))
    high, low = ys[left[-1]], ys[right[0]]
    half = max(NEAR_HALF_PS, (high - low) / 4)
    fail = max(centre - half, low - RESOLUTION_PS)
    passing = min(centre + half, high)
    if not fail < passing:
        fail, passing = centre - NEAR_HALF_PS, centre + NEAR_HALF_PS
    return fail, passing


def sweep(base, end, steps=LEAST_STEPS):
    """Skews from base + 0.5 ps to end, spaced evenly in the logarithm of x - base + c so that
    they lie closer where the arm bends and spread toward G, where it flattens. c is the least
    offset, found by bisection, that makes the first step at least the least interval; it is
    zero on a long sweep. A sweep too short for any offset is spaced evenly."""
    first, last = START_OFFSET_PS, end - base
    if not last > first:
        raise MeasureError(f"the sweep ends at {end:.3f} ps, not above its start "
                           f"{base + first:.3f} ps")

    def step(offset):
        return (first + offset) * (((last + offset) / (first + offset)) ** (1 / steps) - 1)

    offset = 0.0
    if step(1e4) < LEAST_INTERVAL_PS:
        return [base + first + (last - first) * k / steps for k in range(steps + 1)]
    if step(0.0) < LEAST_INTERVAL_PS:
        low, high = 0.0, 1e4
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (low, middle) if step(middle) >= LEAST_INTERVAL_PS else (middle, high)
        offset = high
    ratio = (last + offset) / (first + offset)
    values = [base + (first + offset) * ratio ** (k / steps) - offset for k in range(steps + 1)]
    values[-1] = end
    return values


def unseen_setups(points, count=UNSEEN_POINTS):
    """Unseen setups of the setup arm, its anchor included: the intervals are cut into four
    groups in sweep order, and each group gives the middle of its interval whose holds differ
    most."""
    intervals = list(zip(points, points[1:]))
    if len(intervals) < count:
        raise MeasureError(f"a setup arm of {len(points)} points has fewer than {count} "
                           f"intervals for its unseen points")
    chosen = []
    for group in range(count):
        inside = intervals[group * len(intervals) // count:(group + 1) * len(intervals) // count]
        left, right = max(inside, key=lambda pair: abs(pair[0][1] - pair[1][1]))
        chosen.append((left[0] + right[0]) / 2)
    try:
        check_unseen(points, chosen)
    except RecordError as error:
        raise MeasureError(str(error)) from None
    return chosen


# ------------------------------------------------------------------
# trace
# ------------------------------------------------------------------
class Arm:
    """Searched points of one arm between its fixed ends, as x swept and y searched."""

    def __init__(self, name, swept_key, searched_key, start, end, search):
        self.name = name
        self.swept_key, self.searched_key = swept_key, searched_key
        self.start, self.end = start, end          # (x, y) ends, not searched here
        self.search = search
        self.points = []

    def xy(self):
        ordered = sorted(self.points, key=lambda p: p[self.swept_key])
        xs = [self.start[0]] + [p[self.swept_key] for p in ordered] + [self.end[0]]
        ys = [self.start[1]] + [p[self.searched_key] for p in ordered] + [self.end[1]]
        return xs, ys

    def crowded(self, x):
        xs, _ = self.xy()
        return min(abs(x - other) for other in xs) < LEAST_INTERVAL_PS - ULP_PS

    def add(self, x, bracket, how):
        found = self.search(x, bracket, RESOLUTION_PS)
        point = arm_point(self.swept_key, x, self.searched_key, found, bracket, how)
        self.points.append(point)
        self.points.sort(key=lambda p: p[self.swept_key])
        return point

    def sweep_and_halve(self, wanted, progress, fixed=None):
        fixed = fixed or {}
        for x in sorted(wanted):
            if self.crowded(x):
                continue
            xs, ys = self.xy()
            bracket = fixed.get(x) or predicted(xs, ys, x)
            newest = self.add(x, bracket, f"{self.name.replace('_', ' ')}, sweep")
            if progress:
                progress(self.name, newest)

        # halve where the arm bends
        while len(self.points) < MOST_POINTS:
            xs, ys = self.xy()
            sagitta = bends(xs, ys)
            open_intervals = [i for i in range(len(xs) - 1)
                              if xs[i + 1] - xs[i] >= 2 * LEAST_INTERVAL_PS - ULP_PS]
            if not open_intervals:
                break
            worst = max(open_intervals, key=lambda i: sagitta[i])
            if sagitta[worst] <= BEND_PS:
                break
            x = (xs[worst] + xs[worst + 1]) / 2
            newest = self.add(x, predicted(xs, ys, x), f"{self.name.replace('_', ' ')}, halving")
            if progress:
                progress(self.name, newest)

    def search_again(self, point):
        self.points[self.points.index(point)] = searched_again(
            point, self.swept_key, self.searched_key, self.search)


def searched_again(point, swept_key, searched_key, search):
    """One point searched again to 0.01 ps inside its own bracket, its runs added up."""
    bracket = (point["fail_ps"], point[searched_key])
    found = search(point[swept_key], bracket, FINE_PS)
    again = arm_point(swept_key, point[swept_key], searched_key, found, bracket,
                      point["found_by"] + ", searched again", FINE_PS)
    again["runs"] += point["runs"]
    again["hits"] += point["hits"]
    return again


def trace(bench, pair, anchors, label, progress=None):
    """Both arms of one contour, meeting at s_ind + 0.5 ps.

    The setup arm sweeps the setup from s_ind + 0.5 ps to G and searches the hold; the hold arm
    sweeps the hold from the first point's hold to G and searches the setup. Each arm takes eight
    geometric steps toward G, and then halves the interval that bends most until every sagitta
    is within 0.5 ps or it holds 16 points. Points of a rise within 0.05 ps over the slack are
    searched again to 0.01 ps.
    """
    s_ind, h_ind = anchors["s_ind_ps"], anchors["h_ind_ps"]
    generous = pair.generous
    s_point, h_point = anchors["point"]["setup_ps"], anchors["point"]["hold_ps"]
    margin = max(h_point - h_ind, 0.0)

    def search_hold(setup, bracket, resolution):
        return hold_at(bench, pair, setup, bracket, label, resolution)

    def search_setup(hold, bracket, resolution):
        return setup_at(bench, pair, hold, bracket, label, resolution)

    # first point, where the arms meet, bracketed from the chosen point
    start = s_ind + START_OFFSET_PS
    floor = h_point if s_point > start else h_ind
    bracket = (floor - RESOLUTION_PS, floor + 2 * margin + 2.0)
    found = search_hold(start, bracket, RESOLUTION_PS)
    first = arm_point("setup_ps", start, "hold_ps", found, bracket, "setup arm, first point")
    if progress:
        progress("setup_arm", first)

    # setup arm: chosen point and sweep to G
    setups = Arm("setup_arm", "setup_ps", "hold_ps", (start, first["hold_ps"]),
                 (generous, h_ind), search_hold)
    wanted = sweep(s_ind, generous)[1:-1]
    fixed = {}
    if start < s_point < generous and not any(abs(s_point - x) < LEAST_INTERVAL_PS - ULP_PS
                                              for x in [start, generous]):
        wanted = [x for x in wanted if abs(x - s_point) >= LEAST_INTERVAL_PS - ULP_PS]
        wanted.append(s_point)
        fixed[s_point] = (h_point - NEAR_HALF_PS, h_point)
    setups.sweep_and_halve(wanted, progress, fixed)

    # hold arm: sweep from the first point's hold to G
    holds = Arm("hold_arm", "hold_ps", "setup_ps", (first["hold_ps"], start),
                (generous, s_ind), search_setup)
    holds.sweep_and_halve(sweep(first["hold_ps"] - START_OFFSET_PS, generous)[1:-1], progress)

    # close calls searched again inside their own brackets
    partial = {"s_ind_ps": s_ind, "h_ind_ps": h_ind, "generous_ps": generous,
               "setup_arm": [first] + setups.points, "hold_arm": holds.points, "replay": []}
    close = [item for item in rises(measured(partial))
             if item["rise_ps"] <= RESOLUTION_PS + CLOSE_CALL_PS + ULP_PS]
    for arm in (setups, holds):
        for point in list(arm.points):
            at = (point["setup_ps"], point["hold_ps"])
            if any(at in (tuple(item["lower"]), tuple(item["upper"])) for item in close):
                arm.search_again(point)
    if any(tuple(item[side]) == (first["setup_ps"], first["hold_ps"])
           for item in close for side in ("lower", "upper")):
        first = searched_again(first, "setup_ps", "hold_ps", search_hold)

    traced = {"setup_arm": [first] + setups.points, "hold_arm": holds.points}
    if len(traced["setup_arm"]) < LEAST_STEPS or len(traced["hold_arm"]) < LEAST_STEPS - 1:
        raise MeasureError(f"{label}: the arms hold {len(traced['setup_arm'])} and "
                           f"{len(traced['hold_arm'])} points, fewer than {LEAST_STEPS} and "
                           f"{LEAST_STEPS - 1}")
    return traced


# ------------------------------------------------------------------
# batch runs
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


def tag_of(bench, kind, setup, hold):
    text = f"{kind}_{bench.contour}_{setup:.3f}_{hold:.3f}"
    return text.replace("-", "m").replace(".", "p")


class BatchCount:
    """Batch runs of one job: simulated, read from the cache, and their seconds."""

    def __init__(self):
        self.runs, self.hits, self.seconds = 0, 0, 0.0

    def add(self, result):
        self.runs += result["simulated"]
        self.hits += result.get("cached", False)
        self.seconds += result["seconds"]
        return result


def stored_run(result):
    return {key: result[key] for key in ("setup_ps", "hold_ps", "outcome", "labels")}


def point_checks(bench, pair, anchors, traced, cache, count):
    """Batch runs of the written point at each arm's worst traced value, and at the deepest
    dip, where the traced values call for them."""
    partial = {"s_ind_ps": anchors["s_ind_ps"], "h_ind_ps": anchors["h_ind_ps"],
               "generous_ps": pair.generous, "point": anchors["point"], **traced}
    run_dir = bench.context.run_dir
    runs = {}
    for arm, item in point_excess(partial).items():
        runs[arm] = None
        if item["run_at"] is not None:
            setup, hold = item["run_at"]
            runs[arm] = stored_run(count.add(replay_run(
                bench, pair, anchors, setup, hold, run_dir, cache,
                tag_of(bench, "point", setup, hold))))
    dip = deepest_dip(partial)
    dip_run = None
    if dip is not None:
        setup, hold = dip["run_at"]
        dip_run = stored_run(count.add(replay_run(bench, pair, anchors, setup, hold, run_dir,
                                                  cache, tag_of(bench, "dip", setup, hold))))
    return runs, dip_run


def batch_true_hold(bench, pair, anchors, setup, centre, cache, count):
    """True hold at one unseen setup searched in the batch deck to 0.1 ps, from a bracket about
    h*, so that the session's true hold does not seed it."""
    def evaluate(hold):
        result = count.add(replay_run(bench, pair, anchors, setup, hold, bench.context.run_dir,
                                      cache, tag_of(bench, "true", setup, hold)))
        return Run(result["outcome"], None, None, simulated=result["simulated"],
                   cached=result.get("cached", False))

    bracket = (centre - BATCH_HALF_PS, centre + BATCH_HALF_PS)
    found = least_passing(evaluate, *bracket, pair.limit, ceiling=pair.generous,
                          resolution=BATCH_RESOLUTION_PS,
                          label=f"batch true hold at s* = {setup:.3f}")
    return {"hold_ps": found.value_ps, "fail_ps": found.fail_ps,
            "resolution_ps": BATCH_RESOLUTION_PS, "bracket_ps": list(bracket),
            "runs": found.runs, "hits": found.hits}


def replay_point(bench, pair, anchors, traced, setup, label, cache, batch_search=False):
    """h* from the cubic, the batch runs at h* + 2 ps and h* - 2 ps, the true hold at s*, and
    where asked the true hold searched again in the batch deck."""
    record = {"generous_ps": pair.generous, "h_ind_ps": anchors["h_ind_ps"], **traced}
    points = setup_arm(record)
    check_unseen(points, [setup])
    hold = float(curve([s for s, _ in points], [h for _, h in points])(setup))
    run_dir = bench.context.run_dir
    count = BatchCount()
    inside = count.add(replay_run(bench, pair, anchors, setup, hold + REPLAY_OFFSET_PS, run_dir,
                                  cache, tag_of(bench, "replay", setup, hold + REPLAY_OFFSET_PS)))
    outside = count.add(replay_run(bench, pair, anchors, setup, hold - REPLAY_OFFSET_PS,
                                   run_dir, cache,
                                   tag_of(bench, "replay", setup, hold - REPLAY_OFFSET_PS)))
    bracket = (hold - TRUE_HALF_PS, hold + TRUE_HALF_PS)
    found = hold_at(bench, pair, setup, bracket, label + " unseen", FINE_PS)
    item = {"setup_ps": setup, "hold_ps": hold,
            "inside": inside["outcome"], "outside": outside["outcome"],
            "labels": inside["labels"] + "; " + outside["labels"],
            "neighbours_ps": neighbours(points, setup),
            "true_hold_ps": found.value_ps, "true_fail_ps": found.fail_ps,
            "resolution_ps": FINE_PS, "error_ps": hold - found.value_ps, "runs": found.runs,
            "hits": found.hits}
    if batch_search:
        item["batch_true"] = batch_true_hold(bench, pair, anchors, setup, hold, cache, count)
    item.update(batch_runs=count.runs, batch_hits=count.hits, batch_seconds=count.seconds)
    return item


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
    """Both arms of one contour, the batch runs of its written point and dip, and the unseen
    setups chosen from the setup arm."""
    bench, cache = _bench(job, context)
    started = clock.perf_counter()
    anchors = anchors_of(bench, job)
    pair = pair_of(bench, anchors)
    count = BatchCount()
    try:
        traced = trace(bench, pair, anchors, label_of(job), progress)
        point_runs, dip_run = point_checks(bench, pair, anchors, traced, cache, count)
    except SearchError as error:
        raise MeasureError(str(error)) from None
    points = setup_arm({"generous_ps": pair.generous, "h_ind_ps": anchors["h_ind_ps"], **traced})
    unseen = unseen_setups(points)
    batch = batch_setup(points, unseen)
    return {"anchors": anchors, **traced, "point_runs": point_runs, "dip_run": dip_run,
            "unseen_ps": unseen, "batch_ps": batch,
            "simulated": bench.runs + count.runs, "hits": bench.hits + count.hits,
            "sim_seconds": bench.seconds + count.seconds,
            "seconds": clock.perf_counter() - started}


def replay_job(job, context):
    """Replay of one unseen setup of a traced contour."""
    bench, cache = _bench(job, context)
    started = clock.perf_counter()
    anchors = job["anchors"]
    pair = pair_of(bench, anchors)
    try:
        item = replay_point(bench, pair, anchors, job["traced"], job["setup_ps"],
                            label_of(job), cache, job["batch_search"])
    except SearchError as error:
        raise MeasureError(str(error)) from None
    return {"replay": item, "simulated": bench.runs + item["batch_runs"],
            "hits": bench.hits + item["batch_hits"],
            "sim_seconds": bench.seconds + item["batch_seconds"],
            "seconds": clock.perf_counter() - started}


def replay_jobs(job, traced):
    """One replay job for each unseen setup of a traced contour."""
    arms = {arm: traced[arm] for arm in ("setup_arm", "hold_arm")}
    return [dict(job, anchors=traced["anchors"], traced=arms, setup_ps=setup,
                 batch_search=setup == traced["batch_ps"])
            for setup in traced["unseen_ps"]]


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
        "point": anchors["point"], "setup_arm": traced["setup_arm"],
        "hold_arm": traced["hold_arm"], "point_runs": traced["point_runs"],
        "dip_run": traced["dip_run"],
        "replay": sorted(replays, key=lambda r: r["setup_ps"]),
    }


def jobs_for(base, entries, pairs, settings, contours=("rise", "fall")):
    """One trace job for each contour at each slew pair, anchored on the grid's entries."""
    t0_slew = constraint.t0_data_slew(settings["data_slews_ps"])
    found = {(e["contour"], float(e["data_slew_ps"]), float(e["clock_slew_ps"])): e
             for e in entries}
    jobs = []
    for data_slew, clock_slew in pairs:
        for edge in contours:
            entry = found.get((edge, float(data_slew), float(clock_slew)))
            if entry is None:
                raise MeasureError(f"no grid entry of the {edge} contour at data "
                                   f"{data_slew:g} ps, clock {clock_slew:g} ps to trace from")
            if entry.get("generous_met") is False:
                raise MeasureError(f"the {edge} contour at data {data_slew:g} ps, clock "
                                   f"{clock_slew:g} ps has no G by its rule, and a contour is "
                                   f"traced only from one G")
            anchors = {key: entry[key] for key in ("data_slew_ps", "clock_slew_ps", "t0_ps",
                                                   "generous_ps", "s_ind_ps", "h_ind_ps",
                                                   "point")}
            jobs.append(dict(base, contour=edge, pin=entry["pin"],
                             data_slew_ps=data_slew, clock_slew_ps=clock_slew,
                             pushout=settings["pushout_fraction"], t0_data_slew_ps=t0_slew,
                             anchors=anchors))
    return jobs


def measure(base, entries, pairs, settings, workers, runs, stage_class):
    """Trace and replay every contour of the configured slew pairs; one record each."""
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
    replays = [replay_jobs(job, result) for job, result in zip(jobs, traced)]
    flat = [item for group in replays for item in group]
    replayed = iter(run_jobs(replay_job, flat, workers=workers, root=runs,
                             progress=progress_printer("replay jobs")))
    records = []
    for job, result, group in zip(jobs, traced, replays):
        done = [next(replayed) for _ in group]
        for item in done:
            stage.add(item)
        records.append(record_of(job, result, [item["replay"] for item in done]))
    stage.close()
    return records


# ------------------------------------------------------------------
# pending list
# ------------------------------------------------------------------
PENDING_CONTOUR = re.compile(r"contour:([^/\s]+)/([^/\s]+)/(rise|fall)/d(\d+(?:\.\d+)?)"
                             r"/c(\d+(?:\.\d+)?)")
LISTED_RISE = re.compile(r"greatest rise (\d+\.\d+) ps")


def listed_contours(path):
    """Contours that signoff/pending lists as not monotone, by key, with the greatest rise each
    row gives. A contour row that cannot be read is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"pending list {path} cannot be read ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not key.startswith("contour:") or "/" not in key:
            continue
        match = PENDING_CONTOUR.fullmatch(key)
        rise = LISTED_RISE.search(reason)
        if match is None or rise is None:
            raise MeasureError(f"pending list {path} line {number}: {key} is not "
                               f"contour:CELL/CORNER/EDGE/dD/cC with 'greatest rise X ps' in "
                               f"its reason")
        if key in found:
            raise MeasureError(f"pending list {path} line {number}: {key} is listed twice")
        found[key] = float(rise.group(1))
    return found


# ------------------------------------------------------------------
# gate judged from stored results
# ------------------------------------------------------------------
def records(results):
    """The stored contour records of one results file, checked; none is an error."""
    found = results.get("contours")
    where = f"results of {results.get('cell')} {results.get('corner')}"
    if not isinstance(found, list) or not found:
        raise MeasureError(f"{where} hold no traced contour")
    try:
        return [check_record(record, f"{where}: contours[{number}]")
                for number, record in enumerate(found)]
    except RecordError as error:
        raise MeasureError(str(error)) from None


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


def _at(pair):
    return f"({pair[0]:.3f}, {pair[1]:.3f}) ps"


def shape_lines(key, judged):
    """Greatest rise, overshoots over the anchors, deepest dip and the written point's excess."""
    out = []
    top = judged["greatest_rise"]
    out.append(f"{key}.greatest_rise_ps = " + (
        "none, monotone" if top is None else
        f"{top['rise_ps']:.3f} from {_at(top['lower'])} ({top['where'][0]}) to "
        f"{_at(top['upper'])} ({top['where'][1]}), setup {top['setup_rise_ps']:+.3f} ps, hold "
        f"{top['hold_rise_ps']:+.3f} ps; {len(judged['rises'])} pairs rise"))
    for name, item in judged["overshoots"].items():
        out.append(f"{key}.overshoot_{name}_ps = {item['excess_ps']:+.3f} at "
                   f"{_at((item['setup_ps'], item['hold_ps']))}")
    dip = judged["dip_found"]
    if dip is None:
        out.append(f"{key}.deepest_dip = none deeper than {RESOLUTION_PS:g} ps under an anchor")
    else:
        run = judged["dip_run"]
        out.append(f"{key}.deepest_dip = {dip['depth_ps']:.3f} ps on the "
                   f"{dip['arm'].replace('_', ' ')} at {_at((dip['setup_ps'], dip['hold_ps']))},"
                   f" batch run at {_at(dip['run_at'])} {run['outcome']}")
    point = judged["point"]
    for arm, item in judged["excess"].items():
        needed, bound = ("hold", "H") if arm == "setup_arm" else ("setup", "S")
        run = judged["point_runs"][arm]
        out.append(f"{key}.written_point.{arm} = greatest {needed} needed inside the promise of "
                   f"{_at((point['setup_ps'], point['hold_ps']))} at "
                   f"{_at((item['setup_ps'], item['hold_ps']))}, {item['excess_ps']:+.3f} ps "
                   f"over {bound}, " + ("no run, over by more than the resolution"
                                        if run is None else
                                        f"batch run at {_at(item['run_at'])} {run['outcome']}"))
    return out


def report_lines(results, pairs, listed, bound=REPLAY_BOUND_PS):
    """Each contour's arms, replays, shape and written point, and the verdict of the contour
    gate: replay, batch true hold and written point within their bounds, every contour that is
    not monotone listed on the pending list and every listed one still not monotone."""
    prefix = f"{results['cell']}.{results['corner']}"
    found = records(results)
    out = []
    passed = True
    every = []
    traced = set()
    for record in found:
        judged = judge(record, bound)
        f = record["pushout_fraction"]
        key = (f"{prefix}.contour.{record['contour']}.d{record['data_slew_ps']:g}"
               f".c{record['clock_slew_ps']:g}")
        name = contour_key(record)
        traced.add(name)
        for arm in ("setup_arm", "hold_arm"):
            points = "; ".join(f"({p['setup_ps']:.3f}, {p['hold_ps']:.3f})" for p in record[arm])
            out.append(f"{key}.{arm} = {len(record[arm])} (setup, hold) ps: {points}")
        out.append(f"{key}.anchors_ps = ({record['s_ind_ps']:.3f}, {record['generous_ps']:g}), "
                   f"({record['generous_ps']:g}, {record['h_ind_ps']:.3f})")
        for item in record["replay"]:
            out.append(f"{key}.replay.s{item['setup_ps']:.3f} = h* {item['hold_ps']:.3f} ps, "
                       f"h* + {REPLAY_OFFSET_PS:g} ps {item['inside']}, h* - "
                       f"{REPLAY_OFFSET_PS:g} ps {item['outside']}, true hold "
                       f"{item['true_hold_ps']:.3f} ps, error {item['error_ps']:+.3f} ps")
            if "batch_true" in item:
                batch = item["batch_true"]
                out.append(f"{key}.replay.s{item['setup_ps']:.3f}.batch_true_hold = "
                           f"{batch['hold_ps']:.3f} ps to {batch['resolution_ps']:g} ps in the "
                           f"batch deck, {batch['hold_ps'] - item['true_hold_ps']:+.3f} ps from "
                           f"the session's, bound {BATCH_BOUND_PS:g} ps")
        top = judged["worst"]
        if top is not None:
            every.append((record, top))
            out.append(f"{key}.replay_worst_error_ps = {top['error_ps']:+.3f} at s* "
                       f"{top['setup_ps']:.3f} ps")
        out += shape_lines(key, judged)
        out.append(f"{key}.runs_per_contour_point_mean = {judged['runs_per_point']:.2f}")

        # monotone against the pending list
        problems = list(judged["reasons"])
        if judged["monotone"]:
            status = "monotone"
            if name in listed:
                problems.append(f"{name} is listed on the pending list but is monotone")
        else:
            status = f"not monotone, greatest rise {judged['greatest_rise']['rise_ps']:.3f} ps"
            if name in listed:
                status += f", listed ({listed[name]:.3f} ps on the list)"
            else:
                problems.append(f"not monotone and not listed as {name} on the pending list")
        out.append(f"{key}.shape = {status}")
        out += [f"{key}.problem = {text}" for text in problems]
        out.append(f"{key} = " + ("pass" if not problems else "FAIL") + f" (f = {f:.2f})")
        passed &= not problems

    for name in sorted(listed):
        match = PENDING_CONTOUR.fullmatch(name)
        if (match.group(1), match.group(2)) == (results["cell"], results["corner"]) \
                and name not in traced:
            out.append(f"{prefix}.contour.listed = {name} is not traced in this configuration "
                       f"and is judged by the full run")
    problems = coverage(found, pairs)
    out += [f"{prefix}.contour.problem = {text}" for text in problems]
    passed &= not problems
    if every:
        record, top = max(every, key=lambda pair: abs(pair[1]["error_ps"]))
        out.append(f"{prefix}.contour.replay_worst_error_ps = {top['error_ps']:+.3f} "
                   f"({record['contour']} d{record['data_slew_ps']:g} "
                   f"c{record['clock_slew_ps']:g} at s* {top['setup_ps']:.3f} ps) against "
                   f"{bound:g} ps")
    fractions = sorted({record["pushout_fraction"] for record in found})
    out.append(f"{prefix}.contour = " + ("pass" if passed else "FAIL")
               + f" (f = {', '.join(f'{f:.2f}' for f in fractions)}; replay within {bound:g} ps,"
               f" batch true hold within {BATCH_BOUND_PS:g} ps, written point held over the "
               f"span, shape against the pending list)")
    return out, passed


# ------------------------------------------------------------------
# contour files
# ------------------------------------------------------------------
CONTOUR_FORMAT = 2


def write_record(record, path, run_id, command):
    try:
        check_record(record, f"contour file {path}")
    except RecordError as error:
        raise MeasureError(str(error)) from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"format": CONTOUR_FORMAT, "run_id": run_id, "command": command, "contour": record}
    path.write_text(json.dumps(data, indent=1, sort_keys=True, allow_nan=False))
    return path


def read_record(path):
    """A contour file written by utcorr contour; a missing or garbled one raises MeasureError."""
    path = Path(path)
    data = read_json(path, "contour file", MeasureError)
    found = data.get("format") if isinstance(data, dict) else None
    if type(found) is not int or found != CONTOUR_FORMAT:
        raise MeasureError(f"contour file {path} is not of format {CONTOUR_FORMAT}")
    for key in ("run_id", "command"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise MeasureError(f"contour file {path} names no {key}")
    try:
        check_record(data.get("contour"), f"contour file {path}")
    except RecordError as error:
        raise MeasureError(str(error)) from None
    return data
