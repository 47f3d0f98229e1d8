# ------------------------------------------------------------------
# characterise.py : measure stage of one cell and corner
# ------------------------------------------------------------------
import json
import math
import time as clock
from pathlib import Path

from utcorr import kit
from utcorr.measure import capacitance, constraint, constraint_grid, contour, delay, leakage, search
from utcorr.spice.executor import progress_printer, run_jobs

RESULTS_FORMAT = 1
EDGE_TIMING    = {"rise": "rising_edge", "fall": "falling_edge"}


class Stage:
    """Counts ngspice runs, cache hits and minutes of one stage and prints them."""

    log = []

    def __init__(self, name):
        self.name = name
        self.simulated = 0
        self.hits = 0
        self.sim_seconds = 0.0
        self.started = clock.perf_counter()

    def add(self, result):
        self.simulated += result["simulated"]
        self.hits += result["hits"]
        self.sim_seconds += result["sim_seconds"]

    def close(self):
        minutes = (clock.perf_counter() - self.started) / 60
        per_run = f"{self.sim_seconds / self.simulated:5.2f}" if self.simulated else " none"
        entry = {"stage": self.name, "runs": self.simulated, "hits": self.hits,
                 "minutes": minutes, "sim_seconds": self.sim_seconds}
        Stage.log.append(entry)
        print(f"stage {self.name:<24} runs {self.simulated:5d}  cache hits {self.hits:5d}  "
              f"minutes {minutes:6.2f}  s/run {per_run}", flush=True)
        return entry

    @classmethod
    def totals(cls):
        return (sum(entry["runs"] for entry in cls.log),
                sum(entry["hits"] for entry in cls.log))


def characterise(cell_name, corner, settings, build="build", workers=None, priors=None,
                 compare=False):
    """Every measurement of one flip-flop at one corner, written as a results file.

    priors seed the searches of each contour and clock slew (seeds.priors). compare searches
    every slew pair again by plain bisection and keeps both run counts.
    """
    catalogue = kit.load_catalogue()
    cell = catalogue.cell(cell_name)
    if not cell.built:
        raise kit.KitError(f"{cell_name} is not built yet: {cell.reason}")
    kit.model_file(corner)
    build = Path(build)
    cache = str(build / "cache.sqlite")
    runs = str(build / "runs")
    base = {"cell": cell_name, "corner": corner, "cache": cache}
    pushout = settings["pushout_fraction"]
    print(f"characterise {cell_name} at {corner}: pushout fraction f = {pushout:.2f}, "
          f"glitch bound g = {constraint.GLITCH_FRACTION:.0%} of VDD, "
          f"point policy {settings['point_policy']}", flush=True)

    # capacitance and leakage
    stage = Stage(f"capacitance {corner}")
    pins_result, leakage_result = run_jobs(
        _static_job, [dict(base, kind="capacitance"), dict(base, kind="leakage")],
        workers=workers, root=runs)
    stage.add(pins_result)
    stage.add(leakage_result)
    stage.close()

    # delay grid
    stage = Stage(f"delay {corner}")
    input_cap = pins_result["pins"][cell.arcs[0]["pin"]]
    c_in = (input_cap["rise_capacitance_ff"] + input_cap["fall_capacitance_ff"]) / 2
    slews, loads, tables = delay_grid(base, delay.load_grid(c_in), stage, workers, runs)
    stage.close()

    # constraints
    stage = Stage(f"constraints {corner}")
    priors = priors or {}
    jobs = [dict(base, contour=contour, clock_slew_ps=clock_slew,
                 data_slews_ps=settings["data_slews_ps"], pushout=pushout,
                 t0_data_slew_ps=constraint.t0_data_slew(settings["data_slews_ps"]),
                 seeds=priors.get((contour, float(clock_slew))))
            for contour in ("rise", "fall") for clock_slew in settings["clock_slews_ps"]]
    sources = sorted({prior["source"] for job in jobs for prior in (job["seeds"] or {}).values()})
    print(f"  searches seeded from: {', '.join(sources) if sources else 'nothing'}; "
          f"neighbouring slew pairs of each clock slew seed the rest", flush=True)
    outcomes = run_jobs(constraint.clock_slew_job, jobs, workers=workers, root=runs,
                        progress=progress_printer("constraint jobs"))
    entries = []
    for result in outcomes:
        stage.add(result)
        entries.extend(result["entries"])
    stage.close()
    comparison = compare_searches(jobs, entries, workers, runs) if compare else None

    # tables between grid points
    entries, grid_record = constraint_grid.refine_and_gate(base, settings, entries, workers,
                                                           runs, Stage)

    # traced contours and their replay
    contours = []
    if corner in settings["contour"]["corners"]:
        pairs = [tuple(pair) for pair in settings["contour"]["slew_pairs_ps"]]
        print(f"  contours traced and replayed at {len(pairs)} slew pair(s) (data, clock): "
              f"{', '.join(f'({d:g}, {c:g}) ps' for d, c in pairs)}", flush=True)
        contours = contour.measure(base, entries, pairs, settings, workers, runs, Stage)
    else:
        print(f"  contours are not traced at {corner} in this configuration", flush=True)

    output = cell.output
    return {
        "format": RESULTS_FORMAT,
        "cell": cell_name,
        "corner": corner,
        "pushout_fraction": pushout,
        "glitch_bound_v": constraint.GLITCH_FRACTION * kit.header(kit.flavour_of(cell_name),
                                                                  corner).nom_voltage,
        "point_policy": settings["point_policy"],
        "pins": pins_result["pins"],
        "leakage": leakage_result["leakage"],
        "delay": [dict({"pin": output, "related_pin": cell.reference_pin,
                        "timing_type": EDGE_TIMING[cell.reference_edge],
                        "timing_sense": "non_unate",
                        "index_1": slews, "index_2": loads}, **tables)],
        "constraints": entries,
        "constraint_grid": grid_record,
    } | ({"contours": contours} if contours else {}) \
      | ({"search_comparison": comparison} if comparison else {})


def compare_searches(jobs, entries, workers, runs):
    """Every search of the constraint grid again by plain bisection, side by side with the
    seeded searches just made.

    The seeded searches are read back from the cache, so only the plain ones run. Both search
    to the same resolution from the same t0 and G, the plain diagonal on the seeded s_ind and
    h_ind, and each counts its runs and cache hits together, which is its runs on a cold
    cache. The margin is compared as the diagonal's own search value.
    """
    corner = jobs[0]["corner"]
    stage = Stage(f"plain bisection {corner}")
    outcomes = run_jobs(constraint.clock_slew_job, [dict(job, plain=True) for job in jobs],
                        workers=workers, root=runs,
                        progress=progress_printer("plain bisection jobs"))
    found = {(e["contour"], float(e["data_slew_ps"]), float(e["clock_slew_ps"])): e
             for e in entries}
    arcs = []
    for job, result in zip(jobs, outcomes):
        stage.add({"simulated": result["plain_simulated"], "hits": result["plain_hits"],
                   "sim_seconds": result["plain_sim_seconds"]})
        if result["simulated"]:
            raise constraint.MeasureError(
                f"the seeded searches of {job['contour']} at clock {job['clock_slew_ps']:g} ps "
                f"ran {result['simulated']} times again instead of reading the cache")
        for plain in result["plain"]:
            entry = found[(job["contour"], float(plain["data_slew_ps"]),
                           float(job["clock_slew_ps"]))]
            values = {"s_ind": (entry["s_ind_ps"], plain["s_ind_ps"]),
                      "h_ind": (entry["h_ind_ps"], plain["h_ind_ps"]),
                      "point": (entry["point"]["setup_ps"] - entry["s_ind_ps"],
                                plain["margin_ps"])}
            for kind in ("s_ind", "h_ind", "point"):
                arcs.append({"contour": job["contour"], "data_slew_ps": plain["data_slew_ps"],
                             "clock_slew_ps": job["clock_slew_ps"], "search": kind,
                             "seeded_runs": entry["runs"][kind] + entry["hits"][kind],
                             "seeded_hits": entry["hits"][kind],
                             "seed": entry["seeds"][kind]["source"] if entry["seeds"]
                             else "none",
                             "plain_runs": plain["runs"][kind] + plain["hits"][kind],
                             "seeded_ps": values[kind][0], "plain_ps": values[kind][1]})
    stage.close()
    seeded = sum(arc["seeded_runs"] for arc in arcs) / len(arcs)
    plain = sum(arc["plain_runs"] for arc in arcs) / len(arcs)
    print(f"  searches at {corner}: seeded {seeded:.2f} runs a search, plain bisection "
          f"{plain:.2f}, ratio {seeded / plain:.3f} over {len(arcs)} searches", flush=True)
    return {"corner": corner, "resolution_ps": search.RESOLUTION_PS, "arcs": arcs,
            "seeded_runs_mean": seeded, "plain_runs_mean": plain, "ratio": seeded / plain}


def delay_grid(base, loads, stage, workers, runs):
    """Delay tables on the slew grid and the given loads, refined by the 2.5% rule."""
    slews = list(delay.SLEW_GRID_PS)
    loads = list(loads)
    measured = _grid(base, slews, loads, {}, stage, workers, runs)
    for refined in range(delay.REFINE_PASSES + 1):
        tables = delay.assemble(slews, loads, measured)
        centres = _centres(base, slews, loads, stage, workers, runs)
        add_slews, add_loads, worst = delay.refinements(slews, loads, tables, centres)
        print(f"  delay grid {len(slews)}x{len(loads)}: worst centre error "
              f"{worst[0]:.2f}% ({worst[1]} at {worst[2]:.1f} ps, {worst[3]:.3f} fF)",
              flush=True)
        if not add_slews and not add_loads:
            return slews, loads, tables

        # stop before a pass beyond the limit
        if refined == delay.REFINE_PASSES:
            raise constraint.MeasureError(
                f"{base['cell']} {base['corner']}: delay grid still misses the "
                f"{delay.REFINE_PCT}% rule after {delay.REFINE_PASSES} refinements "
                f"(worst {worst[0]:.2f}%)")

        slews = sorted(set(slews) | set(add_slews))
        loads = sorted(set(loads) | set(add_loads))
        measured = _grid(base, slews, loads, measured, stage, workers, runs)


def _static_job(job, context):
    if job["kind"] == "capacitance":
        return capacitance.capacitance_job(job, context)
    return leakage.leakage_job(job, context)


def _grid(base, slews, loads, measured, stage, workers, runs):
    missing = [(s, l) for s in slews for l in loads if (s, l) not in measured]
    jobs = [dict(base, points=[p for p in missing if p[0] == slew])
            for slew in slews if any(p[0] == slew for p in missing)]
    results = run_jobs(delay.grid_job, jobs, workers=workers, root=runs)
    measured = dict(measured)
    for job, result in zip(jobs, results):
        stage.add(result)
        for point, values in zip(job["points"], result["points"]):
            measured[point] = values
    return measured


def _centres(base, slews, loads, stage, workers, runs):
    jobs = []
    for i in range(len(slews) - 1):
        row = [(i, j) for j in range(len(loads) - 1)]
        jobs.append(dict(base, points=[((slews[i] + slews[i + 1]) / 2,
                                        (loads[j] + loads[j + 1]) / 2) for _, j in row]))
    results = run_jobs(delay.grid_job, jobs, workers=workers, root=runs)
    centres = {}
    for i, result in enumerate(results):
        stage.add(result)
        for j, values in enumerate(result["points"]):
            centres[(i, j)] = values
    return centres


def write_results(results, path, run_id, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = dict(results, run_id=run_id, command=command)
    for entry in data["constraints"]:
        for key in ("s_ind_ps", "h_ind_ps", "t0_ps"):
            if not math.isfinite(entry[key]):
                raise ValueError(f"{key} of {entry['contour']} is not finite")
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
    return path
