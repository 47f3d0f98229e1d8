# ------------------------------------------------------------------
# constraint_grid.py : constraint tables between grid points
# ------------------------------------------------------------------
from utcorr.measure import constraint, refine
from utcorr.measure.constraint import MeasureError
from utcorr.spice.executor import progress_printer, run_jobs
from utcorr.views.lookup import lookup
from utcorr.views.mapping import CONTOURS, constraint_positions, timing_type

QUANTITIES    = ("s_ind", "h_ind", "setup", "hold")
REFINE_PCT    = 2.5
REFINE_FLOOR  = 1.0          # ps
GATE_PCT      = 5.0
GATE_FLOOR    = 2.0          # ps
SEED_HALF_PS  = 1.5          # bilinear values miss the direct ones by under 2 ps
AXES          = ("data {:g} ps", "clock {:g} ps")


def value(entry, quantity):
    if quantity in ("s_ind", "h_ind"):
        return entry[f"{quantity}_ps"]
    return entry["point"][f"{quantity}_ps"]


def name(contour, quantity):
    return f"{contour}/{quantity}"


def liberty_label(table_name, reference_edge):
    """The written Liberty entry that a table feeds, such as
    'independent setup_rising rise_constraint'."""
    contour, quantity = table_name.split("/")
    kind = "setup" if quantity in ("s_ind", "setup") else "hold"
    variant = "independent" if quantity in ("s_ind", "h_ind") else "contour"
    return (f"{variant} {timing_type(kind, reference_edge)} "
            f"{constraint_positions(contour)[kind]}")


def keyed(entries):
    found = {}
    for entry in entries:
        key = (entry["contour"], float(entry["data_slew_ps"]), float(entry["clock_slew_ps"]))
        if key in found:
            raise MeasureError(f"two entries for {key[0]} data {key[1]:g} ps, "
                               f"clock {key[2]:g} ps")
        found[key] = entry
    return found


def tables(entries, data_slews, clock_slews):
    """Every written constraint as a table over data slew (index_1) and clock slew (index_2)."""
    found = keyed(entries)
    result = {}
    for contour in CONTOURS:
        for quantity in QUANTITIES:
            rows = []
            for data_slew in data_slews:
                row = []
                for clock_slew in clock_slews:
                    entry = found.get((contour, float(data_slew), float(clock_slew)))
                    if entry is None:
                        raise MeasureError(f"constraint grid has no {contour} entry at data "
                                           f"{data_slew:g} ps, clock {clock_slew:g} ps")
                    row.append(value(entry, quantity))
                rows.append(row)
            result[name(contour, quantity)] = rows
    return result


def direct(entry):
    return {name(entry["contour"], quantity): value(entry, quantity) for quantity in QUANTITIES}


def seed(written, data_slews, clock_slews, contour, data_slew, clock_slew):
    """Search brackets for an off-grid pair, centred on the written tables' bilinear values."""
    def at(quantity):
        return lookup(data_slews, clock_slews, written[name(contour, quantity)],
                      data_slew, clock_slew)
    return {"s_ind_ps": at("s_ind"), "h_ind_ps": at("h_ind"),
            "margin_ps": at("setup") - at("s_ind"), "half_width_ps": SEED_HALF_PS,
            "source": "grid"}


def cell_text(data_slews, clock_slews, data_slew, clock_slew):
    i = max(k for k in range(len(data_slews) - 1) if data_slews[k] <= data_slew)
    j = max(k for k in range(len(clock_slews) - 1) if clock_slews[k] <= clock_slew)
    return (f"data {data_slews[i]:g}-{data_slews[i + 1]:g} ps, "
            f"clock {clock_slews[j]:g}-{clock_slews[j + 1]:g} ps")


# ------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------
def pair_jobs(base, pairs, grid, settings, t0_slew):
    """One constraint job for each pair of data and clock slew and each contour.

    grid is (data slews, clock slews, tables) of the written grid around the pairs, whose
    bilinear values seed each search. Short jobs keep both workers busy to the end of a pass.
    Jobs of one clock slew and contour are spread apart in the list, so that its t0, found by the
    first of them, is read from the cache by the others rather than run twice at once.
    """
    data_slews, clock_slews, written = grid
    groups = {}
    for data_slew, clock_slew in sorted(set(pairs)):
        for contour in CONTOURS:
            groups.setdefault((contour, clock_slew), []).append(data_slew)
    jobs = []
    for rank in range(max((len(slews) for slews in groups.values()), default=0)):
        for (contour, clock_slew), slews in sorted(groups.items()):
            if rank >= len(slews):
                continue
            data_slew = slews[rank]
            jobs.append(dict(base, contour=contour, clock_slew_ps=clock_slew,
                             data_slews_ps=[data_slew], pushout=settings["pushout_fraction"],
                             t0_data_slew_ps=t0_slew,
                             seeds={f"{data_slew:g}": seed(written, data_slews, clock_slews,
                                                           contour, data_slew, clock_slew)}))
    return jobs


def measure(jobs, stage, workers, runs, label):
    if not jobs:
        return []
    entries = []
    for result in run_jobs(constraint.clock_slew_job, jobs, workers=workers, root=runs,
                           progress=progress_printer(label)):
        stage.add(result)
        entries.extend(result["entries"])
    return entries


# ------------------------------------------------------------------
# refinement and gate stage
# ------------------------------------------------------------------
def refine_and_gate(base, settings, entries, workers, runs, stage_class):
    """Centres, refinement and the off-grid gate of one cell and corner.

    Returns the grid entries, now on the refined grid, and the record of the stage.
    """
    grid = settings["constraint_grid"]
    data_slews = sorted({float(e["data_slew_ps"]) for e in entries})
    clock_slews = sorted({float(e["clock_slew_ps"]) for e in entries})
    t0_slew = constraint.t0_data_slew(data_slews)
    entries = list(entries)
    record = {"refine_pct": REFINE_PCT, "refine_floor_ps": REFINE_FLOOR,
              "gate_pct": GATE_PCT, "gate_floor_ps": GATE_FLOOR,
              "refine_passes": grid["refine_passes"], "centres_measured": grid["centres"],
              "grid_found_by": grid["grid_found_by"], "passes": [], "centres": [],
              "would_refine": []}
    if grid["centres"]:
        entries, data_slews, clock_slews = refine_grid(base, settings, entries, record,
                                                       workers, runs, stage_class)
    else:
        print(f"  constraint grid {len(data_slews)}x{len(clock_slews)} from run "
              f"{grid['grid_found_by']}: centres not measured in this configuration",
              flush=True)

    # off-grid gate
    stage = stage_class(f"off-grid gate {base['corner']}")
    pairs = [tuple(float(x) for x in pair) for pair in grid["gate_pairs_ps"]]
    written = tables(entries, data_slews, clock_slews)
    inside = [(d, c) for d, c in pairs
              if data_slews[0] <= d <= data_slews[-1] and clock_slews[0] <= c <= clock_slews[-1]]
    record["gate"] = measure(pair_jobs(base, inside, (data_slews, clock_slews, written),
                                       settings, t0_slew),
                             stage, workers, runs, "gate jobs")
    record["gate_pairs_ps"] = [list(pair) for pair in pairs]
    stage.close()
    return entries, record


def refine_grid(base, settings, entries, record, workers, runs, stage_class):
    """Centres and refinement passes, which fill the record's passes, centres and would_refine.

    Returns the entries and the data and clock slews of the refined grid.
    """
    passes = settings["constraint_grid"]["refine_passes"]
    data_slews = sorted({float(e["data_slew_ps"]) for e in entries})
    clock_slews = sorted({float(e["clock_slew_ps"]) for e in entries})
    t0_slew = constraint.t0_data_slew(data_slews)
    entries = list(entries)
    centre_entries = []

    stage = stage_class(f"grid centres {base['corner']}")
    for refined in range(passes + 1):
        written = tables(entries, data_slews, clock_slews)
        pairs = [(x1, x2) for _, x1, x2 in refine.centre_pairs(data_slews, clock_slews)]
        known = keyed(centre_entries)
        missing = [pair for pair in pairs
                   if any((contour, *pair) not in known for contour in CONTOURS)]
        centre_entries += measure(pair_jobs(base, missing, (data_slews, clock_slews, written),
                                            settings, t0_slew),
                                  stage, workers, runs, "centre jobs")
        known = keyed(centre_entries)
        centres = {cell: {k: v for contour in CONTOURS
                          for k, v in direct(known[(contour, x1, x2)]).items()}
                   for cell, x1, x2 in refine.centre_pairs(data_slews, clock_slews)}
        add_data, add_clock, rows, worst = refine.refinements(
            data_slews, clock_slews, written, centres, REFINE_PCT, REFINE_FLOOR, axes=AXES)
        missed = sorted({cell_text(data_slews, clock_slews, row.x1, row.x2)
                         for row in rows if row.misses})
        last = refined == passes
        record["passes"].append({"data_slews_ps": data_slews, "clock_slews_ps": clock_slews,
                                 "worst": _row(worst), "cells_missed": missed,
                                 "added_data_slews_ps": [] if last else add_data,
                                 "added_clock_slews_ps": [] if last else add_clock})
        print(f"  constraint grid {len(data_slews)}x{len(clock_slews)}: worst centre "
              f"{_row_text(worst)}; cells that miss: {len(missed)}", flush=True)
        if not missed:
            break
        if last:
            record["would_refine"] = missed
            print(f"  refinement stops at its {passes} allowed pass(es); cells that would take "
                  f"another: {'; '.join(missed)}", flush=True)
            break
        stage.close()

        # new grid points
        stage = stage_class(f"grid refinement {base['corner']} pass {refined + 1}")
        previous = (data_slews, clock_slews, written)
        data_slews = sorted(set(data_slews) | set(add_data))
        clock_slews = sorted(set(clock_slews) | set(add_clock))
        print(f"  refinement adds data slews {add_data} ps and clock slews {add_clock} ps",
              flush=True)
        # a centre of the old grid that is now a grid point is taken as measured
        known_grid = keyed(entries)
        for key, found in keyed(centre_entries).items():
            if key[1] in data_slews and key[2] in clock_slews and key not in known_grid:
                entries.append(found)
        known_grid = keyed(entries)
        new_pairs = [(d, c) for d in data_slews for c in clock_slews
                     if any((contour, d, c) not in known_grid for contour in CONTOURS)]
        entries += measure(pair_jobs(base, new_pairs, previous, settings, t0_slew),
                           stage, workers, runs, "refinement jobs")
        stage.close()
        stage = stage_class(f"grid centres {base['corner']} pass {refined + 1}")
    stage.close()
    record["centres"] = centre_entries
    return entries, data_slews, clock_slews


def _row(row):
    if row is None:
        return None
    return {"name": row.name, "data_slew_ps": row.x1, "clock_slew_ps": row.x2,
            "table": row.table, "direct": row.direct, "error": row.error,
            "bound": row.bound, "ratio": row.ratio, "misses": row.misses}


def _row_text(row):
    if row is None:
        return "none"
    return (f"{row.name} at data {row.x1:g} ps, clock {row.x2:g} ps: table {row.table:.3f} ps, "
            f"direct {row.direct:.3f} ps, error {row.error:+.3f} ps "
            f"({row.ratio:.2f} of its bound)")


# ------------------------------------------------------------------
# gate judged from stored results
# ------------------------------------------------------------------
def coverage(stored, pairs):
    """Problems of the gate pairs stored in a results file against the configured pairs."""
    wanted = {(float(d), float(c)) for d, c in pairs}
    problems = [f"gate pair data {d:g} ps, clock {c:g} ps is configured but not in the results"
                for d, c in sorted(wanted - set(stored))]
    problems += [f"gate pair data {d:g} ps, clock {c:g} ps in the results is not configured"
                 for d, c in sorted(set(stored) - wanted)]
    problems += [f"gate pair data {d:g} ps, clock {c:g} ps is stored twice"
                 for d, c in sorted({pair for pair in stored if stored.count(pair) > 1})]
    return problems


def judge(results, pairs):
    """Rows, worst row, problems and verdict of the off-grid gate of one results file, whose
    gate pairs must be exactly the configured pairs."""
    pairs = [(float(d), float(c)) for d, c in pairs]
    try:
        return _judge(results, pairs)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"results of {results.get('cell')} {results.get('corner')}: garbled "
                           f"constraint grid record ({type(error).__name__}: {error})") from None


def _judge(results, pairs):
    record = results.get("constraint_grid")
    if not isinstance(record, dict) or "gate" not in record or "gate_pairs_ps" not in record:
        raise MeasureError(f"results of {results.get('cell')} {results.get('corner')} hold no "
                           f"off-grid gate")
    entries = results["constraints"]
    data_slews = sorted({float(e["data_slew_ps"]) for e in entries})
    clock_slews = sorted({float(e["clock_slew_ps"]) for e in entries})
    written = tables(entries, data_slews, clock_slews)
    measured = keyed(record["gate"])
    stored = [(float(d), float(c)) for d, c in record["gate_pairs_ps"]]
    points = []
    problems = coverage(stored, pairs)
    for data_slew, clock_slew in dict.fromkeys(stored):
        values = {}
        for contour in CONTOURS:
            entry = measured.get((contour, float(data_slew), float(clock_slew)))
            if entry is not None:
                values.update(direct(entry))
        inside = (data_slews[0] <= data_slew <= data_slews[-1]
                  and clock_slews[0] <= clock_slew <= clock_slews[-1])
        if inside and len(values) != len(written):
            problems.append(f"gate pair data {data_slew:g} ps, clock {clock_slew:g} ps was not "
                            f"measured for both contours")
            continue
        points.append((data_slew, clock_slew, values))
    rows, worst, found, _ = refine.gate(data_slews, clock_slews, written, points, GATE_PCT,
                                        GATE_FLOOR, axes=AXES)
    problems += found
    return rows, worst, problems, not problems


def report_lines(results, pairs):
    """Origin of the grid, refinement passes, and each gate pair and written constraint with its
    error, the worst last, judged against the configured gate pairs."""
    record = results.get("constraint_grid")
    if not isinstance(record, dict) or not isinstance(record.get("passes"), list):
        raise MeasureError(f"results of {results.get('cell')} {results.get('corner')} hold no "
                           f"constraint grid record")
    prefix = f"{results['cell']}.{results['corner']}"
    reference_edge = results["constraints"][0]["reference_edge"]
    out = [f"{prefix}.grid = {_origin(results, record)}"]
    for number, found in enumerate(record["passes"]):
        out.append(f"{prefix}.grid_pass{number} = {len(found['data_slews_ps'])}x"
                   f"{len(found['clock_slews_ps'])}, worst centre "
                   f"{_stored_text(found['worst'])}, "
                   f"cells over {REFINE_PCT}% or {REFINE_FLOOR:g} ps: {len(found['cells_missed'])}")
        if found["added_data_slews_ps"] or found["added_clock_slews_ps"]:
            out.append(f"{prefix}.grid_pass{number}.added = data slews "
                       f"{_slews(found['added_data_slews_ps'])}, clock slews "
                       f"{_slews(found['added_clock_slews_ps'])}")
    if record["centres_measured"]:
        would = record.get("would_refine") or []
        out.append(f"{prefix}.grid_would_refine = "
                   + ("; ".join(would) if would else "none"))

    rows, worst, problems, passed = judge(results, pairs)
    for row in rows:
        out.append(f"{prefix}.gate.d{row.x1:g}.c{row.x2:g}.{row.name.replace('/', '.')} = "
                   f"{liberty_label(row.name, reference_edge)}: direct {row.direct:.3f} ps, "
                   f"table {row.table:.3f} ps, error {row.error:+.3f} ps, "
                   f"bound {row.bound:.3f} ps")
    out += [f"{prefix}.gate.problem = {text}" for text in problems]
    out.append(f"{prefix}.gate.worst = " + ("none" if worst is None else
               f"{worst.name} at data {worst.x1:g} ps, clock {worst.x2:g} ps "
               f"({liberty_label(worst.name, reference_edge)}): error {worst.error:+.3f} ps "
               f"against {worst.bound:.3f} ps, {worst.ratio:.2f} of the bound"))
    out.append(f"{prefix}.gate = " + ("pass" if passed else "FAIL") +
               f" (larger of {GATE_PCT:g}% and {GATE_FLOOR:g} ps)")
    return out, passed


def _origin(results, record):
    """Size of the starting grid and the run that found it."""
    where = f"results of {results.get('cell')} {results.get('corner')}"
    for key, kind in (("centres_measured", bool), ("grid_found_by", str)):
        if not isinstance(record.get(key), kind):
            raise MeasureError(f"{where}: garbled constraint grid record ({key} missing or not "
                               f"a {kind.__name__})")
    if record["centres_measured"] != bool(record["passes"]):
        raise MeasureError(f"{where}: garbled constraint grid record (centres_measured is "
                           f"{record['centres_measured']}, with {len(record['passes'])} passes)")

    if record["centres_measured"]:
        first = record["passes"][0]
        data_slews, clock_slews = first["data_slews_ps"], first["clock_slews_ps"]
    else:
        data_slews = {float(e["data_slew_ps"]) for e in results["constraints"]}
        clock_slews = {float(e["clock_slew_ps"]) for e in results["constraints"]}
    text = f"{len(data_slews)}x{len(clock_slews)} from run {record['grid_found_by']}"
    if not record["centres_measured"]:
        text += ", centres not measured in this configuration"
    return text


def _slews(values):
    return "[" + ", ".join(f"{value:g}" for value in values) + "] ps" if values else "none"


def _stored_text(row):
    if row is None:
        return "none"
    return (f"{row['name']} at data {row['data_slew_ps']:g} ps, clock {row['clock_slew_ps']:g} "
            f"ps: error {row['error']:+.3f} ps, {row['ratio']:.2f} of its bound")
