# ------------------------------------------------------------------
# transient.py : transient settings measured against a tight reference
# ------------------------------------------------------------------
import json
import math
import time as clock
from dataclasses import replace
from pathlib import Path

import numpy as np

from utcorr import kit, read_json
from utcorr.measure.bench import CANDIDATES, FINE, REFERENCE, SETTING, SETTINGS
from utcorr.measure.constraint import FlopBench, MeasureError
from utcorr.measure.search import SearchError, least_passing
from utcorr.measure.timeline import TIMELINES
from utcorr.spice.session import NgspiceError
from utcorr.spice.stimulus import Ramp, pulse_points

STUDY_FORMAT   = 1
CELL           = "DFFHQNx2_ASAP7_75t_R"
CORNER         = "tt"
EDGES          = ("rise", "fall")
PUSHOUT        = 0.10
T0_DATA_SLEW   = 160.0
T0_CLOCK_SLEWS = (10.0, 40.0, 160.0)
PAIRS          = ((40.0, 40.0), (10.0, 160.0), (160.0, 10.0), (160.0, 160.0))
QUANTITIES     = ("t0", "s_ind", "h_ind")
RESOLUTION_PS  = 0.01
SEED_HALF_PS   = 1.0

# G of each clock slew, 100 ps plus the 160 ps data ramp plus half the clock ramp, as the first
# landing's grid found it without a doubling
GENEROUS_PS = {10.0: 306.25, 40.0: 325.0, 160.0: 400.0}

# s_ind and h_ind of the first landing (run ci-20261220T171808Z), the middles of the brackets
SEEDS_PS = {
    ("rise", 40.0, 40.0):    (10.35, 15.68),
    ("rise", 10.0, 160.0):   (-3.77, 39.57),
    ("rise", 160.0, 10.0):   (29.11, -1.61),
    ("rise", 160.0, 160.0):  (11.15, 30.72),
    ("fall", 40.0, 40.0):    (-0.61, -4.73),
    ("fall", 10.0, 160.0):   (-29.35, 8.33),
    ("fall", 160.0, 10.0):   (26.31, -18.61),
    ("fall", 160.0, 160.0):  (-7.41, -4.61),
}
NEGATIVE_SETUP = ("fall", 10.0, 160.0)

# Worst differences from the reference that a setting may show: the sparse 2 ps setting's
# planning figures plus the 0.05 ps search resolution. They are fixed, so that successive
# changes cannot drift from the reference.
LIMITS_PS = {"t0": 0.080, "s_ind": 0.097, "h_ind": 0.174}

# The reference may move t0 by at most the study's resolution against a 0.125 ps step
STEP_CHECK_PS = RESOLUTION_PS

# Store pulse: its clock must stay high for at least this many times the least high time that
# stores the old value at any corner, and the output must have settled before the first ramp.
STORE_MARGIN       = 2.0
STORE_SETTLED_PCT  = 1.0       # of VDD
STORE_HIGH_MOST_PS = 200.0
STORE_BISECTIONS   = 8         # 200 ps to under 1 ps

# Settle: at every corner s_ind of both data edges at 40/40 ps may move by at most the search
# resolution of the engine when the settle time grows by 500 ps, and at ss the falling edge's
# s_ind is traced over the settle times below.
SETTLE_PAIR        = (40.0, 40.0)
SETTLE_LONGER_PS   = 500.0
SETTLE_BOUND_PS    = 0.05
SETTLE_SCAN_PS     = (60.0, 100.0, 140.0, 200.0, 560.0)
FIRST_SETTLE_BRACKET = (-20.0, 40.0)

# Fail ends of the first landing's sparse searches (run ci-20261220T171808Z) that KLU passes
# (tests:solver_klu), as (contour, data slew, clock slew, search, setup, hold, t0) in ps; the
# diagonal's end lies its margin over the pass ends of s_ind and h_ind
KLU_FLIPPED_ENDS = (
    ("rise", 160.0, 10.0, "s_ind", 29.091359457119516, 306.25, 62.100555588458164),
    ("rise", 40.0, 40.0, "s_ind", 10.329854770991338, 325.0, 70.9723467132199),
    ("rise", 10.0, 160.0, "s_ind", -3.794249493471995, 400.0, 92.71717329485836),
    ("rise", 10.0, 160.0, "point", -3.4435263817842565, 39.89585611742404, 92.71717329485836),
    ("rise", 40.0, 160.0, "s_ind", 1.5007505065280053, 400.0, 92.71717329485836),
)


class StudyError(RuntimeError):
    """A study file or study result that cannot be judged."""


# ------------------------------------------------------------------
# items of the study set
# ------------------------------------------------------------------
def t0_items():
    return [f"t0/{edge}/c{clock:g}" for edge in EDGES for clock in T0_CLOCK_SLEWS]


def search_items():
    return [f"{quantity}/{edge}/d{data:g}/c{clock:g}" for quantity in ("s_ind", "h_ind")
            for edge in EDGES for data, clock in PAIRS]


def items():
    return t0_items() + search_items()


def parse_item(item):
    """(quantity, edge, data slew, clock slew) of an item name."""
    parts = item.split("/")
    if parts[0] == "t0" and len(parts) == 3:
        return "t0", parts[1], T0_DATA_SLEW, float(parts[2][1:])
    if parts[0] in ("s_ind", "h_ind") and len(parts) == 4:
        return parts[0], parts[1], float(parts[2][1:]), float(parts[3][1:])
    raise StudyError(f"study item {item!r} is not of the study set")


# ------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------
def _bench(setting_name, edge, context):
    cell = kit.load_catalogue().cell(CELL)
    return FlopBench(cell, CORNER, edge, context, None, pushout=PUSHOUT,
                     setting=SETTINGS[setting_name])


def split_of(profile, timeline):
    """Wall seconds of one run in its operating point, store pulse, wait before the reference
    and time after it."""
    stamps, time = profile["stamps"], profile["time"] * 1e12
    reference = profile["placement"].reference
    parts = {"op": 0.0, "store": 0.0, "before": 0.0, "after": 0.0}
    if len(stamps) < 2:
        return parts
    parts["op"] = stamps[1] - stamps[0]
    for index in range(1, min(len(stamps) - 1, len(time))):
        spent = stamps[index + 1] - stamps[index]
        at = time[index]
        if at <= timeline.store_end_ps:
            parts["store"] += spent
        elif at <= reference:
            parts["before"] += spent
        else:
            parts["after"] += spent
    return parts


class Counter:
    """Runs, aborted runs, CPU seconds, points and the split of every simulated run of a job."""

    def __init__(self, bench):
        self.bench = bench
        self.runs = 0
        self.aborted = 0
        self.cpu = 0.0
        self.points = 0
        self.split = {"op": 0.0, "store": 0.0, "before": 0.0, "after": 0.0}
        self.error = None

    def run(self, *args):
        profile = {}
        started = clock.process_time()
        try:
            result = self.bench.run(*args, profile=profile)
        except (NgspiceError, MeasureError) as error:
            self.aborted += 1
            self.cpu += clock.process_time() - started
            messages = getattr(error, "messages", None)
            self.error = ("; ".join(messages[-2:]) if messages else str(error))[:300]
            raise
        if result.simulated:
            self.runs += 1
            self.cpu += clock.process_time() - started
            self.points += len(profile["time"])
            for key, value in split_of(profile, self.bench.timeline).items():
                self.split[key] += value
        return result

    def record(self, **values):
        return dict(values, runs=self.runs, aborted=self.aborted, cpu_seconds=self.cpu,
                    points=self.points, split_seconds=self.split, error=self.error)


def t0_job(job, context):
    """t0 of one setting, edge and clock slew: the delay of a run at s = h = G."""
    bench = _bench(job["setting"], job["edge"], context)
    clock_slew = job["clock_slew_ps"]
    generous = GENEROUS_PS[clock_slew]
    counter = Counter(bench)
    try:
        run = counter.run(generous, generous, T0_DATA_SLEW, clock_slew, math.inf, generous)
    except (NgspiceError, MeasureError):
        return counter.record(value_ps=None)
    if not run.passed:
        counter.error = f"the run at s = h = G is {run.outcome}"
        return counter.record(value_ps=None)
    return counter.record(value_ps=run.delay_ps)


def search_job(job, context):
    """s_ind or h_ind of one setting, edge and slew pair, searched to 0.01 ps from the seed."""
    bench = _bench(job["setting"], job["edge"], context)
    data_slew, clock_slew = job["data_slew_ps"], job["clock_slew_ps"]
    generous = GENEROUS_PS[clock_slew]
    limit = (1 + PUSHOUT) * job["t0_ps"]
    counter = Counter(bench)
    seed = SEEDS_PS[(job["edge"], data_slew, clock_slew)][job["quantity"] == "h_ind"]
    if job["quantity"] == "s_ind":
        def evaluate(skew):
            return counter.run(skew, generous, data_slew, clock_slew, limit, generous)
    else:
        def evaluate(skew):
            return counter.run(generous, skew, data_slew, clock_slew, limit, generous)
    try:
        found = least_passing(evaluate, seed - SEED_HALF_PS, seed + SEED_HALF_PS, limit,
                              resolution=RESOLUTION_PS, ceiling=generous,
                              label=f"{job['setting']} {job['item']}")
    except (NgspiceError, MeasureError):
        return counter.record(value_ps=None)
    except SearchError as error:
        counter.error = str(error)[:300]
        return counter.record(value_ps=None)
    return counter.record(value_ps=found.value_ps, fail_ps=found.fail_ps)


def end_job(job, context):
    """Outcome and delay of the reference at one flipped bracket end of the first landing."""
    contour, data_slew, clock_slew, search, setup, hold, t0 = job["end"]
    bench = _bench(job["setting"], contour, context)
    run = bench.run(setup, hold, data_slew, clock_slew, (1 + PUSHOUT) * t0,
                    GENEROUS_PS[clock_slew])
    return {"end": list(job["end"]), "outcome": run.outcome, "delay_ps": run.delay_ps,
            "limit_ps": (1 + PUSHOUT) * t0}


def store_run(bench, high):
    """One store pulse with its clock high for the given time (ps) and nothing after it.

    Returns whether the output ends within 1% of VDD of the old value, how long after the store
    end it last lay further away (negative infinity where it never did), and whether it already
    held the old value at the operating point.
    """
    timeline, lv = bench.timeline, bench.levels
    near = STORE_SETTLED_PCT / 100 * bench.corner.vdd
    ps = 1e-12
    rise = timeline.store_rise_ps
    fall = rise + timeline.store_ramp_ps + high
    end = fall + timeline.store_ramp_ps / 2
    stop = end + timeline.settle_ps + 100.0
    clock_points = pulse_points([(Ramp(rise * ps, timeline.store_ramp_ps * ps), 1.0),
                                 (Ramp(fall * ps, timeline.store_ramp_ps * ps), -1.0)],
                                lv.clock_from, lv.clock_to, stop * ps)
    output = bench.cell.output.lower()
    waves, halted = bench.deck.tran({"vclk": clock_points, "vdat": bench.data_wave([], stop)},
                                    stop * ps, [output])
    if halted:
        raise MeasureError(f"store run at high time {high:.2f} ps was cut")
    time, out = waves["time"] / ps, waves[output]
    away = np.nonzero(np.abs(out - lv.out_old) > near)[0]
    settled = float(time[away[-1]]) - end if len(away) else -math.inf
    return (bool(abs(out[-1] - lv.out_old) <= near), settled,
            bool(abs(out[0] - lv.out_old) <= near))


def store_job(job, context):
    """Least clock-high time of the engine's store pulse that stores the old value at one
    corner, by bisection, and the time after the store end at which the output has settled."""
    cell = kit.load_catalogue().cell(CELL)
    bench = FlopBench(cell, job["corner"], job["edge"], context, None, pushout=PUSHOUT,
                      setting=SETTINGS[job["setting"]])
    stored, _, _ = store_run(bench, STORE_HIGH_MOST_PS)
    if not stored:
        raise MeasureError(f"{job['corner']} {job['edge']}: a store pulse high for "
                           f"{STORE_HIGH_MOST_PS:g} ps does not store the old value")
    least_ok, _, held = store_run(bench, 0.0)
    low, high = 0.0, STORE_HIGH_MOST_PS
    if least_ok:
        high = 0.0
    else:
        for _ in range(STORE_BISECTIONS):
            middle = (low + high) / 2
            if store_run(bench, middle)[0]:
                high = middle
            else:
                low = middle
    chosen_high = bench.timeline.store_high_ps
    chosen, settled, _ = store_run(bench, chosen_high)
    return {"corner": job["corner"], "edge": job["edge"], "least_high_ps": high,
            "held_by_operating_point": held and least_ok, "chosen_high_ps": chosen_high,
            "chosen_stores": chosen, "settled_after_end_ps": max(settled, 0.0),
            "settle_ps": bench.timeline.settle_ps}


def settle_job(job, context):
    """s_ind at 40/40 ps of one corner and edge with the engine's timeline at the given settle
    times, each searched to 0.01 ps."""
    cell = kit.load_catalogue().cell(CELL)
    bench = FlopBench(cell, job["corner"], job["edge"], context, None, pushout=PUSHOUT,
                      setting=SETTINGS[job["setting"]])
    data_slew, clock_slew = SETTLE_PAIR
    generous = GENEROUS_PS[clock_slew]
    run = bench.run(generous, generous, T0_DATA_SLEW, clock_slew, math.inf, generous)
    if not run.passed:
        raise MeasureError(f"{job['corner']} {job['edge']}: the run at s = h = G is "
                           f"{run.outcome}")
    limit = (1 + PUSHOUT) * run.delay_ps
    engine = bench.timeline
    found = []
    for settle in job["settles_ps"]:
        bench.timeline = replace(engine, settle_ps=settle)
        search = least_passing(
            lambda skew: bench.run(skew, generous, data_slew, clock_slew, limit, generous),
            *FIRST_SETTLE_BRACKET, limit, resolution=RESOLUTION_PS, ceiling=generous,
            label=f"settle {job['corner']} {job['edge']} {settle:g} ps")
        found.append({"settle_ps": settle, "s_ind_ps": search.value_ps})
    return {"corner": job["corner"], "edge": job["edge"], "t0_ps": run.delay_ps,
            "values": found}


# ------------------------------------------------------------------
# the study
# ------------------------------------------------------------------
def study_settings():
    return [REFERENCE] + list(CANDIDATES)


def run_study(run_jobs, workers, root, progress=None):
    """Every setting on the study set, the reference's step check, the flipped ends and the
    store pulse; returns the study record."""
    settings = study_settings()

    # t0 of every setting, the finer step among them; jobs interleaved so that all settings
    # run under the same load
    t0_jobs = [{"setting": setting.name, "edge": edge, "clock_slew_ps": clock,
                "item": f"t0/{edge}/c{clock:g}"}
               for edge in EDGES for clock in T0_CLOCK_SLEWS
               for setting in settings + [FINE]]
    t0_results = run_jobs(t0_job, t0_jobs, workers=workers, root=root,
                          progress=progress("t0 jobs") if progress else None)
    found = {setting.name: {} for setting in settings + [FINE]}
    for job, result in zip(t0_jobs, t0_results):
        found[job["setting"]][job["item"]] = result

    # searches with each setting's own t0
    search = []
    for item in search_items():
        quantity, edge, data, clock = parse_item(item)
        for setting in settings:
            t0 = found[setting.name][f"t0/{edge}/c{clock:g}"]["value_ps"]
            if t0 is None:
                found[setting.name][item] = {"value_ps": None, "runs": 0, "aborted": 0,
                                             "cpu_seconds": 0.0, "points": 0,
                                             "split_seconds": {}, "error": "no t0"}
                continue
            search.append({"setting": setting.name, "item": item, "quantity": quantity,
                           "edge": edge, "data_slew_ps": data, "clock_slew_ps": clock,
                           "t0_ps": t0})
    searched = run_jobs(search_job, search, workers=workers, root=root,
                        progress=progress("search jobs") if progress else None)
    for job, result in zip(search, searched):
        found[job["setting"]][job["item"]] = result

    ends = run_jobs(end_job, [{"setting": REFERENCE.name, "end": end}
                              for end in KLU_FLIPPED_ENDS],
                    workers=workers, root=root)
    stores = run_jobs(store_job, [{"setting": SETTING.name, "corner": corner, "edge": edge}
                                  for corner in kit.CORNERS for edge in EDGES],
                      workers=workers, root=root)
    engine = SETTING.layout.settle_ps
    settle_jobs = [{"setting": SETTING.name, "corner": corner, "edge": edge,
                    "settles_ps": [engine, engine + SETTLE_LONGER_PS]}
                   for corner in kit.CORNERS for edge in EDGES]
    settle_jobs.append({"setting": SETTING.name, "corner": "ss", "edge": "fall",
                        "settles_ps": list(SETTLE_SCAN_PS)})
    settles = run_jobs(settle_job, settle_jobs, workers=workers, root=root,
                       progress=progress("settle jobs") if progress else None)

    fine = found.pop(FINE.name)
    return {
        "format": STUDY_FORMAT, "cell": CELL, "corner": CORNER, "pushout_fraction": PUSHOUT,
        "resolution_ps": RESOLUTION_PS, "limits_ps": dict(LIMITS_PS),
        "reference": REFERENCE.name, "engine_setting": SETTING.name,
        "settings": {setting.name: {"solver": setting.solver, "step_ps": setting.step_ps,
                                    "trtol": setting.trtol, "timeline": setting.timeline,
                                    "items": found[setting.name]}
                     for setting in settings},
        "step_check": {"setting": FINE.name, "step_ps": FINE.step_ps, "items": fine},
        "flipped_ends": ends,
        "store": stores,
        "settle": settles[:-1],
        "settle_scan": settles[-1],
    }


# ------------------------------------------------------------------
# reading and judging a study
# ------------------------------------------------------------------
def _number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise StudyError(f"{where} is not a finite number ({value!r})")
    return float(value)


def _count(value, where):
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise StudyError(f"{where} is not a whole count ({value!r})")
    return value


def check_item(item, where):
    if not isinstance(item, dict):
        raise StudyError(f"{where} is not a record")
    runs = _count(item.get("runs"), f"{where}.runs")
    aborted = _count(item.get("aborted"), f"{where}.aborted")
    _number(item.get("cpu_seconds"), f"{where}.cpu_seconds")
    value = item.get("value_ps")
    if value is not None:
        _number(value, f"{where}.value_ps")
        if runs == 0:
            raise StudyError(f"{where} has a value but no simulated run")
    elif aborted == 0 and not item.get("error"):
        raise StudyError(f"{where} has no value, no aborted run and no reason")
    return item


def check_study(study):
    """A study record whose settings each hold every item of the study set; anything missing or
    garbled raises StudyError."""
    if not isinstance(study, dict) or study.get("format") != STUDY_FORMAT:
        raise StudyError(f"study is not of format {STUDY_FORMAT}")
    settings = study.get("settings")
    if not isinstance(settings, dict):
        raise StudyError("study holds no settings")
    reference = study.get("reference")
    wanted = {setting.name for setting in study_settings()}
    missing = sorted(wanted - set(settings))
    if missing:
        raise StudyError(f"study lacks the setting(s) {', '.join(missing)}")
    if reference not in settings:
        raise StudyError(f"study's reference {reference!r} is not among its settings")
    limits = study.get("limits_ps")
    if limits != LIMITS_PS:
        raise StudyError(f"study's limits {limits!r} are not the fixed limits {LIMITS_PS}")
    for name, setting in settings.items():
        found = setting.get("items") if isinstance(setting, dict) else None
        if not isinstance(found, dict):
            raise StudyError(f"setting {name} holds no items")
        absent = [item for item in items() if item not in found]
        if absent:
            raise StudyError(f"setting {name} lacks {', '.join(absent)}")
        for item in items():
            check_item(found[item], f"{name} {item}")
    for item in items():
        if settings[reference]["items"][item].get("value_ps") is None:
            raise StudyError(f"the reference has no value for {item}")
    step = study.get("step_check")
    if not isinstance(step, dict) or not isinstance(step.get("items"), dict):
        raise StudyError("study holds no step check of the reference")
    for item in t0_items():
        if item not in step["items"]:
            raise StudyError(f"step check lacks {item}")
        check_item(step["items"][item], f"step check {item}")
        if step["items"][item].get("value_ps") is None:
            raise StudyError(f"step check has no value for {item}")
    return study


def seconds_per_run(setting):
    runs = sum(item["runs"] for item in setting["items"].values())
    cpu = sum(item["cpu_seconds"] for item in setting["items"].values())
    if runs == 0:
        raise StudyError("a setting ran no simulation")
    return cpu / runs


def worst(study, name):
    """Worst difference from the reference of each quantity, with its item, and the count of
    aborted runs and of items without a value."""
    reference = study["settings"][study["reference"]]["items"]
    found = study["settings"][name]["items"]
    result = {quantity: (0.0, None) for quantity in QUANTITIES}
    aborted = sum(item["aborted"] for item in found.values())
    missing = []
    for item in items():
        quantity = parse_item(item)[0]
        value = found[item].get("value_ps")
        if value is None:
            missing.append(item)
            continue
        difference = abs(value - reference[item]["value_ps"])
        if result[quantity][1] is None or difference > result[quantity][0]:
            result[quantity] = (difference, item)
    return result, aborted, missing


def verdict(study, name):
    """Reasons that a candidate fails the rule; none when it passes."""
    result, aborted, missing = worst(study, name)
    reasons = []
    for quantity in QUANTITIES:
        difference, item = result[quantity]
        if difference > LIMITS_PS[quantity] + 1e-9:
            reasons.append(f"{quantity} {difference:.3f} ps at {item} over {LIMITS_PS[quantity]:.3f}"
                           f" ps")
    if aborted:
        reasons.append(f"{aborted} aborted run(s)")
    if missing:
        reasons.append(f"no value for {', '.join(missing)}")
    return reasons


def step_difference(study):
    """Greatest t0 difference between the reference and its finer step, with its item."""
    reference = study["settings"][study["reference"]]["items"]
    fine = study["step_check"]["items"]
    return max((abs(fine[item]["value_ps"] - reference[item]["value_ps"]), item)
               for item in t0_items())


def adopt(study):
    """The cheapest candidate that passes the rule, by CPU seconds a run; None when none does.
    The reference itself is no candidate."""
    check_study(study)
    difference, item = step_difference(study)
    if difference > STEP_CHECK_PS + 1e-9:
        raise StudyError(f"the reference moves t0 by {difference:.4f} ps at {item} against a "
                         f"{study['step_check']['step_ps']:g} ps step, over {STEP_CHECK_PS} ps")
    passing = [(seconds_per_run(study["settings"][name]), name)
               for name in study["settings"] if name != study["reference"]
               and not verdict(study, name)]
    return min(passing)[1] if passing else None


def store_verdict(study):
    """Reasons that the engine's store pulse fails its margin or settle at some corner."""
    stores = study.get("store")
    if not isinstance(stores, list) or not stores:
        raise StudyError("study holds no store pulse check")
    reasons = []
    least = max(_number(item.get("least_high_ps"), "store least_high_ps") for item in stores)
    for item in stores:
        where = f"{item.get('corner')} {item.get('edge')}"
        if item.get("chosen_stores") is not True:
            reasons.append(f"{where}: the store pulse does not store the old value")
        if _number(item.get("settled_after_end_ps"), f"store {where}") > item["settle_ps"]:
            reasons.append(f"{where}: the output settles {item['settled_after_end_ps']:.1f} ps "
                           f"after the store end, past the {item['settle_ps']:g} ps settle")
    chosen = stores[0]["chosen_high_ps"]
    if chosen < STORE_MARGIN * least:
        reasons.append(f"the store clock is high {chosen:g} ps, under {STORE_MARGIN:g} times the "
                       f"least {least:.1f} ps")
    settles = study.get("settle")
    if not isinstance(settles, list) or not settles:
        raise StudyError("study holds no settle check")
    for item in settles:
        where = f"{item.get('corner')} {item.get('edge')}"
        values = item.get("values")
        if not isinstance(values, list) or len(values) != 2:
            raise StudyError(f"settle check {where} holds no pair of settle times")
        engine, longer = (_number(value.get("s_ind_ps"), f"settle {where}") for value in values)
        if abs(longer - engine) > SETTLE_BOUND_PS + 1e-9:
            reasons.append(f"{where}: s_ind moves by {longer - engine:+.3f} ps when the settle "
                           f"grows from {values[0]['settle_ps']:g} to {values[1]['settle_ps']:g} ps,"
                           f" over {SETTLE_BOUND_PS} ps")
    corners = {(item.get("corner"), item.get("edge")) for item in settles}
    missing = sorted({(corner, edge) for corner in kit.CORNERS for edge in EDGES} - corners)
    if missing:
        reasons.append(f"no settle check at {', '.join(' '.join(pair) for pair in missing)}")
    return reasons


def read_study(path):
    return check_study(read_json(path, "study file", StudyError))


def write_study(study, path, run_id, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(study, run_id=run_id, command=command), indent=1,
                               sort_keys=True, allow_nan=False) + "\n")
    return path


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------
def _value(item):
    return "aborted" if item.get("value_ps") is None else f"{item['value_ps']:9.3f}"


def split_text(setting):
    """Mean wall seconds a run in each part, over every simulated run of a setting."""
    runs = sum(item["runs"] for item in setting["items"].values())
    parts = {"op": 0.0, "store": 0.0, "before": 0.0, "after": 0.0}
    for item in setting["items"].values():
        for key, value in (item.get("split_seconds") or {}).items():
            parts[key] += value
    total = sum(parts.values())
    if not runs or not total:
        return "no simulated run"
    return "  ".join(f"{key} {value / runs:.3f} s ({value / total:.0%})"
                     for key, value in parts.items())


def report_lines(study):
    """The study as committed: the rule, every setting's every value and its difference from
    the reference, seconds and split of a run, the step check, the flipped ends and the store
    pulse."""
    reference = study["reference"]
    settings = study["settings"]
    adopted = adopt(study)
    lines = [
        f"Transient settings against a tight reference, {study['cell']} at {study['corner']}",
        f"run {study['run_id']}: {study['command']}",
        f"pushout fraction f = {study['pushout_fraction']:.2f}, every search to "
        f"{study['resolution_ps']:g} ps",
        "",
        "1 Rule",
        "",
        f"A candidate is adopted when its worst differences from the reference ({reference}) lie "
        f"within t0 {LIMITS_PS['t0']:.3f} ps, s_ind {LIMITS_PS['s_ind']:.3f} ps and h_ind "
        f"{LIMITS_PS['h_ind']:.3f} ps and none of its runs aborts. The cheapest such candidate, "
        f"by CPU seconds a simulated run in this study, is used.",
        "",
        "2 Settings",
        "",
        f"{'setting':<18} {'solver':<7} {'step':>6} {'trtol':>6} {'timeline':<8} "
        f"{'runs':>5} {'s/run':>7} {'t0':>7} {'s_ind':>7} {'h_ind':>7} {'aborted':>7}  verdict",
    ]
    for name, setting in settings.items():
        per_run = seconds_per_run(setting)
        trtol = "7" if setting["trtol"] is None else f"{setting['trtol']:g}"
        runs = sum(item["runs"] for item in setting["items"].values())
        if name == reference:
            lines.append(f"{name:<18} {setting['solver']:<7} {setting['step_ps']:>5g}p "
                         f"{trtol:>6} {setting['timeline']:<8} {runs:>5} {per_run:>7.3f} "
                         f"{'':>7} {'':>7} {'':>7} {'':>7}  reference")
            continue
        result, aborted, _ = worst(study, name)
        reasons = verdict(study, name)
        text = "passes" if not reasons else "refused: " + "; ".join(reasons)
        if name == adopted:
            text = "passes, adopted"
        lines.append(f"{name:<18} {setting['solver']:<7} {setting['step_ps']:>5g}p {trtol:>6} "
                     f"{setting['timeline']:<8} {runs:>5} {per_run:>7.3f} "
                     f"{result['t0'][0]:>7.3f} {result['s_ind'][0]:>7.3f} "
                     f"{result['h_ind'][0]:>7.3f} {aborted:>7}  {text}")
    lines += ["", f"Decision: {adopted or 'none passes; the engine keeps its setting'}. The "
              f"engine runs {study['engine_setting']}.", "",
              "The timelines of the settings are given below in ps. A preset of none solves the "
              "operating point with the data at its old value. An earliest timeline places each "
              "run's earliest ramp the settle time after the store end and ends the window the "
              "after time past the later of the bound and the trailing edge. The others place the "
              "reference the settle time plus G after the store end and end the window the bound "
              "plus the after time past the later of the bound and the trailing edge.", "",
              f"{'timeline':<10} {'preset':>6} {'ramps':>6} {'rise':>6} {'fall':>6} {'end':>6} "
              f"{'high':>6} {'settle':>6} {'after':>6}  placement"]
    for name in sorted({setting["timeline"] for setting in settings.values()}):
        line = TIMELINES[name]
        preset = "none" if line.preset_ps is None else f"{line.preset_ps:g}"
        lines.append(f"{name:<10} {preset:>6} {line.store_ramp_ps:>6g} {line.store_rise_ps:>6g} "
                     f"{line.store_fall_ps:>6g} {line.store_end_ps:>6g} {line.store_high_ps:>6g} "
                     f"{line.settle_ps:>6g} {line.after_ps:>6g}  "
                     f"{'earliest ramp' if line.earliest else 'reference after G'}")
    lines.append("")

    lines += ["3 Values (ps), each setting's value and its difference from the reference", ""]
    names = list(settings)
    lines.append(f"{'item':<24}" + "".join(f" {name:>18}" for name in names))
    for item in items():
        base = settings[reference]["items"][item]["value_ps"]
        row = f"{item:<24}"
        for name in names:
            found = settings[name]["items"][item]
            if name == reference:
                row += f" {_value(found):>18}"
            elif found.get("value_ps") is None:
                row += f" {'aborted':>18}"
            else:
                row += f" {found['value_ps']:>9.3f} ({found['value_ps'] - base:+.3f})"
        lines.append(row)
    negative = f"s_ind/{NEGATIVE_SETUP[0]}/d{NEGATIVE_SETUP[1]:g}/c{NEGATIVE_SETUP[2]:g}"
    lines += ["", f"The negative setup of the set is {negative}, "
              f"{settings[reference]['items'][negative]['value_ps']:.3f} ps with the reference.",
              ""]

    lines += ["4 Where the time of a run goes (wall seconds a run, mean over the study's runs)",
              ""]
    for name, setting in settings.items():
        lines.append(f"{name:<18} {split_text(setting)}")
    lines += ["", "op is the operating point, store the store pulse up to the timeline's store "
              "end, before the time from there to the reference edge, after the rest.", ""]

    difference, item = step_difference(study)
    fine = study["step_check"]
    lines += ["5 Reference against a finer step", "",
              f"{'item':<24} {reference:>12} {fine['setting']:>18} {'difference':>11}"]
    for name in t0_items():
        base = settings[reference]["items"][name]["value_ps"]
        value = fine["items"][name]["value_ps"]
        lines.append(f"{name:<24} {base:>12.4f} {value:>18.4f} {value - base:>+11.4f}")
    lines += ["", f"Greatest t0 difference {difference:.4f} ps ({item}), bound "
              f"{STEP_CHECK_PS:g} ps: {'pass' if difference <= STEP_CHECK_PS + 1e-9 else 'FAIL'}",
              ""]

    lines += ["6 Fail ends of the first landing's sparse searches that KLU passes", "",
              "Each is a strict expected failure in tests/test_solver.py and a tests:solver_klu "
              "row of signoff/pending. The reference's outcome at each end:", ""]
    for end in study["flipped_ends"]:
        contour, data, clock_slew, search, setup, hold, _ = end["end"]
        delay = "no crossing" if end["delay_ps"] is None else f"delay {end['delay_ps']:.3f} ps"
        lines.append(f"{contour} d{data:g} c{clock_slew:g} {search}: s {setup:.4f} ps, h "
                     f"{hold:.4f} ps: reference {end['outcome']}, {delay} against "
                     f"{end['limit_ps']:.3f} ps")
    lines.append("")

    lines += ["7 Store pulse of the engine's timeline", ""]
    for item in study["store"]:
        held = " (the operating point already holds it)" if item["held_by_operating_point"] \
            else ""
        lines.append(f"{item['corner']} {item['edge']:<4}: least high time {item['least_high_ps']:6.2f}"
                     f" ps{held}; high {item['chosen_high_ps']:g} ps stores it "
                     f"{'yes' if item['chosen_stores'] else 'NO'}, output settled "
                     f"{item['settled_after_end_ps']:.1f} ps after the store end (settle "
                     f"{item['settle_ps']:g} ps)")
    lines += ["", "8 Settle time of the engine's timeline", "",
              f"s_ind at data and clock slews of {SETTLE_PAIR[0]:g} ps, each searched to "
              f"{RESOLUTION_PS:g} ps, with the engine's settle time and with it "
              f"{SETTLE_LONGER_PS:g} ps longer:", ""]
    for item in study["settle"]:
        (first, longer) = item["values"]
        lines.append(f"{item['corner']} {item['edge']:<4}: t0 {item['t0_ps']:8.3f} ps, s_ind "
                     f"{first['s_ind_ps']:8.3f} ps at {first['settle_ps']:g} ps, "
                     f"{longer['s_ind_ps']:8.3f} ps at {longer['settle_ps']:g} ps, moved "
                     f"{longer['s_ind_ps'] - first['s_ind_ps']:+.3f} ps")
    scan = study["settle_scan"]
    lines += ["", f"At {scan['corner']} the {scan['edge']} data edge's s_ind over the settle time:"
              , ""]
    lines += [f"  settle {value['settle_ps']:5g} ps: s_ind {value['s_ind_ps']:7.3f} ps"
              for value in scan["values"]]
    reasons = store_verdict(study)
    lines += ["", f"The clock must stay high at least {STORE_MARGIN:g} times the greatest least "
              f"time, the output must settle within the settle time, and no s_ind may move by "
              f"more than {SETTLE_BOUND_PS:g} ps with a settle {SETTLE_LONGER_PS:g} ps longer: "
              + ("pass" if not reasons else "FAIL: " + "; ".join(reasons))]
    return lines
