# ------------------------------------------------------------------
# own_point.py : contour point at a register's own hold margin
# ------------------------------------------------------------------
import math
import re
import time as clock
from pathlib import Path

from utcorr import kit
from utcorr.measure import constraint
from utcorr.measure.constraint import FlopBench, MeasureError
from utcorr.measure.contour import RESOLUTION_PS, Pair, setup_at
from utcorr.measure.search import SearchError
from utcorr.path.timing import EDGES, PathError
from utcorr.spice.cache import Cache
from utcorr.spice.executor import JobError, progress_printer, run_jobs
from utcorr.views.mapping import SDF_EDGE

PUSHOUT       = constraint.PUSHOUT_DEFAULT
SDF_DECIMALS  = 6

# OpenSTA keeps an annotated check in single precision, so 74.313465 ps reads back as
# 74.313458 ps; four units of its last place are allowed.
STORED_RELATIVE = 4 * 2.0 ** -24
INSTANCE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# first bracket about the library's values, confirmed and widened by the search
BELOW_INDEPENDENT_PS = 1.0
ABOVE_POINT_PS       = 0.5
BEYOND_POINT_PS      = 5.0


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


# ------------------------------------------------------------------
# search
# ------------------------------------------------------------------
def search_job(register, endpoint, cell, corner, data_edge, data_slew_ps, clock_slew_ps, hold_ps,
               library_setup_ps, independent_setup_ps, library_hold_ps, cache=None,
               pushout=PUSHOUT):
    """One setup search at the register's hold margin, bracketed from the library's values."""
    if data_edge not in EDGES:
        raise PathError(f"register {register}: data edge {data_edge!r}")
    if hold_ps >= library_hold_ps:
        bracket = (independent_setup_ps - BELOW_INDEPENDENT_PS, library_setup_ps + ABOVE_POINT_PS)
    else:
        bracket = (library_setup_ps - ABOVE_POINT_PS, library_setup_ps + BEYOND_POINT_PS)
    if not bracket[0] < bracket[1]:
        bracket = (library_setup_ps - ABOVE_POINT_PS, library_setup_ps + ABOVE_POINT_PS)
    return {"register": register, "endpoint": endpoint, "cell": cell, "corner": corner,
            "data_edge": data_edge,
            "data_slew_ps": data_slew_ps, "clock_slew_ps": clock_slew_ps, "hold_ps": hold_ps,
            "library_setup_ps": library_setup_ps, "independent_setup_ps": independent_setup_ps,
            "library_hold_ps": library_hold_ps, "bracket_ps": list(bracket),
            "cache": str(cache) if cache else None, "pushout": pushout}


def search_point(job, context):
    """t0 and G at the register's slews, then the least passing setup at its hold margin."""
    cell = kit.load_catalogue().cell(job["cell"])
    cache = Cache(job["cache"]) if job["cache"] else None
    started = clock.perf_counter()
    bench = FlopBench(cell, job["corner"], job["data_edge"], context, cache,
                      pushout=job["pushout"])
    data_slew, clock_slew = job["data_slew_ps"], job["clock_slew_ps"]
    label = (f"{job['register']} {cell.name} {job['corner']} {job['data_edge']} "
             f"d{data_slew:.3f} c{clock_slew:g}")

    nominal = constraint.nominal(bench, clock_slew, constraint.t0_data_slew([data_slew]))
    nominal_runs, nominal_hits = bench.runs, bench.hits
    pair = Pair(data_slew, clock_slew, (1 + bench.pushout) * nominal["t0_ps"],
                nominal["generous_ps"])
    try:
        found = setup_at(bench, pair, job["hold_ps"], job["bracket_ps"], label)
    except SearchError as error:
        raise MeasureError(f"{label}: no setup found at the hold margin "
                           f"{job['hold_ps']:.3f} ps ({error})") from None
    return {"setup_ps": found.value_ps, "fail_ps": found.fail_ps,
            "resolution_ps": RESOLUTION_PS, "bracket_ps": job["bracket_ps"],
            "widenings": found.widenings, "t0_ps": nominal["t0_ps"],
            "generous_ps": nominal["generous_ps"], "generous_met": nominal["generous_met"],
            "nominal_runs": nominal_runs, "nominal_hits": nominal_hits,
            "search_runs": found.runs, "search_hits": found.hits,
            "simulated": bench.runs, "hits": bench.hits, "sim_seconds": bench.seconds,
            "seconds": clock.perf_counter() - started}


def search(jobs, workers, root):
    if not jobs:
        return []
    try:
        return run_jobs(search_point, jobs, workers=workers, root=Path(root),
                        progress=progress_printer("own point searches"))
    except JobError as error:
        raise PathError(f"own point search of register {error.job['register']}: "
                        f"{error.error}") from None


# ------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------
def written_values(setup_ps, hold_ps):
    """Setup rounded up, so the annotated setup is never below the searched one, and the hold
    margin as the points file gives it."""
    scale = 10 ** SDF_DECIMALS
    return math.ceil(round(setup_ps * scale, 3)) / scale, round(hold_ps, SDF_DECIMALS)


def _value(value):
    text = f"{value:.{SDF_DECIMALS}f}"
    text = text.lstrip("-") if float(text) == 0.0 else text
    return f"({text}:{text}:{text})"


def sdf_text(design_name, instance, cell_name, points):
    """SETUP of each data edge and HOLD of its trailing edge on one register.

    points holds (data edge, setup, hold) of each contour. A contour named by a rising data
    edge gives the setup of posedge D and the hold of negedge D, as the Liberty and SDF
    writers place them, so the two values go on different data edges and are written as
    SETUP and HOLD rather than one SETUPHOLD.
    """
    edges = [edge for edge, _, _ in points]
    if not edges or any(edge not in EDGES for edge in edges) or len(set(edges)) != len(edges):
        raise PathError(f"register {instance}: data edges {edges!r} are not distinct rise and "
                        f"fall edges")
    if not INSTANCE_NAME.match(instance):
        raise PathError(f"register {instance!r} is not a plain instance name for SDF")
    cell = kit.load_catalogue().cell(cell_name)
    if cell.reference_edge not in EDGES or not cell.arcs:
        raise PathError(f"cell {cell.name} has no reference edge and data pin in the catalogue")
    data_pin, reference = cell.arcs[0]["pin"], cell.reference_pin
    clock_event = f"({SDF_EDGE[cell.reference_edge]} {reference})"
    checks = []
    for data_edge, setup_ps, hold_ps in points:
        setup_ps, hold_ps = written_values(setup_ps, hold_ps)
        checks += [f"      (SETUP ({SDF_EDGE[data_edge]} {data_pin}) {clock_event} "
                   f"{_value(setup_ps)})",
                   f"      (HOLD ({SDF_EDGE[opposite(data_edge)]} {data_pin}) {clock_event} "
                   f"{_value(hold_ps)})"]
    lines = ["(DELAYFILE",
             '  (SDFVERSION "3.0")',
             f'  (DESIGN "{design_name}")',
             '  (VENDOR "utcorr")',
             '  (PROGRAM "utcorr path own point")',
             "  (DIVIDER /)",
             "  (TIMESCALE 1ps)",
             "  (CELL",
             f'    (CELLTYPE "{cell.name}")',
             f"    (INSTANCE {instance})",
             "    (TIMINGCHECK"] + checks + [
             "    )",
             "  )",
             ")"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# annotation check
# ------------------------------------------------------------------
def check_annotation(register, job, point, records):
    """The own point's setup and hold must be the values of the register's checks.

    report_annotated_check counts a check arc as annotated only when both data edges are, and
    the own point annotates one edge of each, so the values that the reports use are held
    against the SDF instead.
    """
    setup_ps, hold_ps = written_values(point["setup_ps"], job["hold_ps"])
    written = {"max": (job["data_edge"], setup_ps), "min": (opposite(job["data_edge"]), hold_ps)}
    for delay, (edge, value) in written.items():
        found = [record for record in records
                 if record.delay == delay and record.data_edge == edge]
        if len(found) != 1:
            raise PathError(f"register {register}: {len(found)} {delay} paths of the {edge} "
                            "edge, expected one")
        record = found[0]
        if abs(record.check_ps - value) > max(10 ** -SDF_DECIMALS, STORED_RELATIVE * abs(value)):
            raise PathError(f"register {register}: the {record.role} check of the {edge} edge "
                            f"uses {record.check_ps:.6f} ps, the own point's SDF gives "
                            f"{value:.{SDF_DECIMALS}f} ps")
