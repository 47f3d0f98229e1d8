# ------------------------------------------------------------------
# solver.py : final bracket ends rerun with each direct solver
# ------------------------------------------------------------------
import math
import time as clock
from pathlib import Path

from utcorr import kit
from utcorr.measure.bench import SETTINGS, SOLVERS
from utcorr.measure.constraint import FlopBench, MeasureError
from utcorr.measure.search import RESOLUTION_PS

SEARCH_ORDER = ("s_ind", "h_ind", "point")
REFERENCE    = "sparse"

# The bracket ends of the first landing's searches, rerun on its timeline with each solver
SOLVER_SETTINGS = {"sparse": SETTINGS["sparse_2ps"], "klu": SETTINGS["klu_2ps"]}


def skews(entry, search, value):
    """Setup and hold of one probe of a search at the given searched value."""
    generous = entry["generous_ps"]
    if search == "s_ind":
        return value, generous
    if search == "h_ind":
        return generous, value
    if search == "point":
        return entry["s_ind_ps"] + value, entry["h_ind_ps"] + value
    raise ValueError(f"unknown search {search!r}")


def bracket_ends(entry):
    """(search, end, value) of every final bracket of one results entry."""
    brackets = entry.get("brackets")
    if not isinstance(brackets, dict):
        raise MeasureError(f"entry {entry['contour']} d{entry['data_slew_ps']} "
                           f"c{entry['clock_slew_ps']} keeps no final brackets")
    ends = []
    for search in SEARCH_ORDER:
        bracket = brackets.get(search)
        if (not isinstance(bracket, list) or len(bracket) != 2
                or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in bracket)
                or not 0 < bracket[1] - bracket[0] <= RESOLUTION_PS + 1e-9):
            raise MeasureError(f"entry {entry['contour']} d{entry['data_slew_ps']} "
                               f"c{entry['clock_slew_ps']}: bracket of {search} is {bracket!r}")
        ends.append((search, "fail", bracket[0]))
        ends.append((search, "pass", bracket[1]))
    return ends


def solver_job(job, context):
    """t0 and every bracket end of one contour and clock slew, with each solver in turn.

    No cache is used, so that every figure is a run of this job. The solvers run one after the
    other in the same worker, each on its own loaded deck.
    """
    cell = kit.load_catalogue().cell(job["cell"])
    entries = sorted(job["entries"], key=lambda entry: entry["data_slew_ps"])
    clock_slew = job["clock_slew_ps"]
    t0_slew = max(entry["data_slew_ps"] for entry in entries)
    generous = {entry["generous_ps"] for entry in entries}
    if len(generous) != 1:
        raise MeasureError(f"{cell.name} {job['contour']} c{clock_slew}: entries disagree on G")
    generous = generous.pop()

    found = {}
    for solver in job["solvers"]:
        bench = FlopBench(cell, job["corner"], job["contour"], context, None,
                          pushout=job["pushout"], setting=SOLVER_SETTINGS[solver])

        # t0 at the recorded G
        started = clock.perf_counter()
        run = bench.run(generous, generous, t0_slew, clock_slew, math.inf, generous)
        seconds = clock.perf_counter() - started
        if not run.passed:
            raise MeasureError(f"{cell.name} {job['contour']} c{clock_slew} {solver}: the run at "
                               f"s = h = G is {run.outcome}")
        t0 = run.delay_ps
        limit = (1 + job["pushout"]) * t0
        ends = []
        for entry in entries:
            for search, end, value in bracket_ends(entry):
                setup, hold = skews(entry, search, value)
                started = clock.perf_counter()
                run = bench.run(setup, hold, entry["data_slew_ps"], clock_slew, limit, generous)
                ends.append({"data_slew_ps": entry["data_slew_ps"], "search": search, "end": end,
                             "value_ps": value, "outcome": run.outcome,
                             "delay_ps": run.delay_ps, "simulated": run.simulated,
                             "seconds": clock.perf_counter() - started if run.simulated else 0.0})
        found[solver] = {"t0_ps": t0, "t0_seconds": seconds, "ends": ends}
    return {"contour": job["contour"], "clock_slew_ps": clock_slew,
            "recorded_t0_ps": entries[0]["t0_ps"], "solvers": found}


def jobs(results, cell, corner, solvers=SOLVERS):
    grouped = {}
    for entry in results["constraints"]:
        grouped.setdefault((entry["contour"], entry["clock_slew_ps"]), []).append(entry)
    return [{"cell": cell, "corner": corner, "contour": contour, "clock_slew_ps": clock_slew,
             "entries": entries, "pushout": results["pushout_fraction"],
             "solvers": list(solvers)}
            for (contour, clock_slew), entries in sorted(grouped.items())]


# ------------------------------------------------------------------
# verdict and report
# ------------------------------------------------------------------
def compare(outcomes, other):
    """Bracket ends of the reference solver that change outcome with the other solver."""
    rows = {"kept": 0, "changed": [], "no_run": 0, "unreproduced": [], "ends": 0,
            "t0_differences": [], "seconds": {REFERENCE: [], other: []}}
    for found in outcomes:
        reference, candidate = found["solvers"][REFERENCE], found["solvers"][other]
        rows["t0_differences"].append((abs(candidate["t0_ps"] - reference["t0_ps"]),
                                       found["contour"], found["clock_slew_ps"],
                                       reference["t0_ps"], candidate["t0_ps"]))
        if abs(reference["t0_ps"] - found["recorded_t0_ps"]) > 1e-9:
            rows["unreproduced"].append(f"t0 {found['contour']} c{found['clock_slew_ps']}: "
                                        f"recorded {found['recorded_t0_ps']:.4f} ps, rerun "
                                        f"{reference['t0_ps']:.4f} ps")
        for solver in (REFERENCE, other):
            rows["seconds"][solver].append(found["solvers"][solver]["t0_seconds"])
        for base, new in zip(reference["ends"], candidate["ends"]):
            label = (f"{found['contour']} d{base['data_slew_ps']:g} c{found['clock_slew_ps']:g} "
                     f"{base['search']} {base['end']} end {base['value_ps']:.4f} ps")
            rows["ends"] += 1
            if not base["simulated"] and not new["simulated"]:
                rows["no_run"] += 1
                continue
            rows["seconds"][REFERENCE].append(base["seconds"])
            rows["seconds"][other].append(new["seconds"])
            expected = "pass" if base["end"] == "pass" else None
            if (base["outcome"] == "pass") != (base["end"] == "pass"):
                rows["unreproduced"].append(f"{label}: {REFERENCE} rerun {base['outcome']}")
            holds = (new["outcome"] == "pass") == (base["end"] == "pass")
            if holds:
                rows["kept"] += 1
            else:
                rows["changed"].append(f"{label}: {other} {new['outcome']}"
                                       + (f", delay {new['delay_ps']:.3f} ps against "
                                          f"{base['delay_ps']:.3f} ps"
                                          if new["delay_ps"] is not None
                                          and base["delay_ps"] is not None else "")
                                       + (f" (expected {expected})" if expected else ""))
    return rows


def report_lines(rows, other, run_id, machine):
    reference_seconds, other_seconds = rows["seconds"][REFERENCE], rows["seconds"][other]
    runs = len(reference_seconds)
    decided = rows["ends"] - rows["no_run"]
    worst_t0 = max(rows["t0_differences"])
    lines = [
        f"Direct solver of ngspice: {REFERENCE} against {other}",
        f"searches of run {run_id}, rerun by utcorr solver on {machine}",
        "",
        f"bracket ends                       {rows['ends']}",
        f"decided without a run              {rows['no_run']} (pulse below 50%, any solver)",
        f"kept their outcome with {other:<10} {rows['kept']} of {decided}",
        f"changed outcome with {other:<13} {len(rows['changed'])}",
    ]
    lines += [f"  {text}" for text in rows["changed"]]
    lines += [
        f"largest t0 difference              {worst_t0[0]:.4f} ps ({worst_t0[1]} c{worst_t0[2]:g}: "
        f"{REFERENCE} {worst_t0[3]:.4f} ps, {other} {worst_t0[4]:.4f} ps)",
        f"{REFERENCE} reruns that differ from the search   {len(rows['unreproduced'])}",
    ]
    lines += [f"  {text}" for text in rows["unreproduced"]]
    mean_reference = sum(reference_seconds) / runs
    mean_other = sum(other_seconds) / runs
    lines += [
        "",
        f"seconds per run over the same {runs} t0 and bracket runs, both solvers in one job",
        f"  {REFERENCE:<8} {mean_reference:6.3f} s",
        f"  {other:<8} {mean_other:6.3f} s  ({mean_other / mean_reference:.2f} of {REFERENCE})",
    ]
    return lines


def write_report(lines, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
