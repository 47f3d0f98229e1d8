# ------------------------------------------------------------------
# cli.py : the utcorr command
# ------------------------------------------------------------------
import argparse
import json
import sys
import time as clock
from datetime import datetime, timezone
from pathlib import Path

from utcorr import read_toml

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CONFIG = ROOT / "configs" / "default.toml"

RUN_KEYS = {"name": str, "kit": str, "cells": list, "corners": list, "pushout_fraction": float,
            "point_policy": str}
CROSSCHECK_KEYS = {"contour": str, "data_slew_ps": (int, float), "clock_slew_ps": (int, float)}
GRID_KEYS       = {"data_slews_ps": list, "clock_slews_ps": list, "refine_passes": int,
                   "gate_pairs_ps": list, "grid_found_by": str, "centres": bool}
CONTOUR_KEYS    = {"corners": list, "slew_pairs_ps": list}
SEEDS_KEYS      = {"file": str, "corners": list}
COMPARISON_KEYS = {"corner": str}
VIEWS_KEYS      = {"harness": str, "model_slew_ps": float, "model_load_ff": float}
PATH_KEYS       = {"design": str, "corners": list}
GATE_GRID_KEYS  = {"max_slew_ps": float, "first_loads": int}
TABLES          = ("run", "crosscheck", "constraint_grid", "contour", "seeds",
                   "search_comparison", "views", "path", "combinational")
VIEW_VARIANTS   = ("contour", "independent")
MAX_REFINE      = 2
LEAST_GATE      = 2


class ConfigError(ValueError):
    """A run configuration that cannot be used."""


# ------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------
def load_config(path):
    path = Path(path)
    data = read_toml(path, "", ConfigError)
    unknown = set(data) - set(TABLES)
    if unknown:
        raise ConfigError(f"{path}: unknown tables {sorted(unknown)}")
    run = _section(path, data, "run", RUN_KEYS)
    crosscheck = _section(path, data, "crosscheck", CROSSCHECK_KEYS)
    contour = _section(path, data, "contour", CONTOUR_KEYS)
    seeds = _section(path, data, "seeds", SEEDS_KEYS) if "seeds" in data else None
    comparison = (_section(path, data, "search_comparison", COMPARISON_KEYS)
                  if "search_comparison" in data else None)
    views = _section(path, data, "views", VIEWS_KEYS) if "views" in data else None
    timed = _section(path, data, "path", PATH_KEYS) if "path" in data else None
    gates = (_section(path, data, "combinational", GATE_GRID_KEYS)
             if "combinational" in data else None)
    if not 0 < run["pushout_fraction"] < 1:
        raise ConfigError(f"{path}: run.pushout_fraction must lie between 0 and 1")
    if run["point_policy"] != "diagonal":
        raise ConfigError(f"{path}: run.point_policy {run['point_policy']!r} is not built; "
                          f"only 'diagonal' is")
    for key in ("cells", "corners"):
        if not run[key] or not all(isinstance(name, str) for name in run[key]):
            raise ConfigError(f"{path}: run.{key} must name at least one {key[:-1]}")
        if len(set(run[key])) != len(run[key]):
            raise ConfigError(f"{path}: run.{key} names a {key[:-1]} twice")

    # one grid a corner
    grids = data.get("constraint_grid")
    if not isinstance(grids, dict):
        raise ConfigError(f"{path}: table [constraint_grid] is missing")
    unknown = set(grids) - set(run["corners"])
    if unknown:
        raise ConfigError(f"{path}: [constraint_grid] holds corners {sorted(unknown)} that "
                          f"run.corners does not name")
    for corner in run["corners"]:
        grid = _section(path, grids, corner, GRID_KEYS, f"constraint_grid.{corner}")
        _check_grid(path, grid, f"constraint_grid.{corner}")

    if crosscheck["contour"] not in ("rise", "fall"):
        raise ConfigError(f"{path}: crosscheck.contour must be 'rise' or 'fall'")
    for corner in run["corners"]:
        for key, slews in (("data_slew_ps", "data_slews_ps"),
                           ("clock_slew_ps", "clock_slews_ps")):
            if crosscheck[key] not in grids[corner][slews]:
                raise ConfigError(f"{path}: crosscheck.{key} {crosscheck[key]} is not one of "
                                  f"constraint_grid.{corner}.{slews}")
    _check_contour(path, contour, run, grids)
    if seeds is not None:
        if not seeds["file"].strip() or any(c not in run["corners"] for c in seeds["corners"]):
            raise ConfigError(f"{path}: seeds.file must name a file and seeds.corners only "
                              f"corners of run.corners")
    if comparison is not None and comparison["corner"] not in run["corners"]:
        raise ConfigError(f"{path}: search_comparison.corner {comparison['corner']!r} is not "
                          f"one of run.corners")

    if views is not None:
        from utcorr.views.sdf import SDF_CORNERS

        missing = [corner for corner in SDF_CORNERS if corner not in run["corners"]]
        if missing:
            raise ConfigError(f"{path}: [views] writes SDF triples of {', '.join(SDF_CORNERS)}, "
                              f"and run.corners lacks {', '.join(missing)}")
        for key in ("model_slew_ps", "model_load_ff"):
            if not views[key] > 0:
                raise ConfigError(f"{path}: views.{key} must be positive")

    if gates is not None:
        from utcorr.measure.combinational import sample_grid
        from utcorr.measure.constraint import MeasureError

        try:
            sample_grid(gates)
        except MeasureError as error:
            raise ConfigError(f"{path}: [combinational] {error}") from None

    if timed is not None:
        corners = timed["corners"]
        if not corners or len(set(corners)) != len(corners) \
                or any(corner not in run["corners"] for corner in corners):
            raise ConfigError(f"{path}: path.corners must name corners of run.corners, each "
                              f"once, got {corners!r}")
        if not (ROOT / timed["design"]).is_file():
            raise ConfigError(f"{path}: path.design {timed['design']} does not exist")

    from utcorr import kit
    try:
        kit.check_kit(run["kit"])
        catalogue = kit.load_catalogue()
        for cell in run["cells"]:
            catalogue.cell(cell)
        for corner in run["corners"]:
            kit.model_file(corner)
    except kit.KitError as error:
        raise ConfigError(f"{path}: {error}") from None
    if not catalogue.split(run["cells"])[0]:
        raise ConfigError(f"{path}: run.cells must name at least one sequential cell")
    run["constraint_grid"] = {corner: grids[corner] for corner in run["corners"]}
    run["contour"] = contour
    run["seeds"] = seeds
    run["search_comparison"] = comparison
    run["views"] = views
    run["path"] = timed
    run["combinational"] = gates
    return {"run": run, "crosscheck": crosscheck, "path": str(path)}


def corner_settings(run, corner):
    """The run's settings at one corner: its own grid, slews and gate pairs."""
    grid = run["constraint_grid"][corner]
    return dict(run, constraint_grid=grid, data_slews_ps=grid["data_slews_ps"],
                clock_slews_ps=grid["clock_slews_ps"])


def _check_grid(path, grid, name):
    for key in ("data_slews_ps", "clock_slews_ps"):
        slews = grid[key]
        if len(slews) < 2 or any(isinstance(s, bool) or not isinstance(s, (int, float))
                                 or s <= 0 for s in slews):
            raise ConfigError(f"{path}: {name}.{key} must hold at least two positive slews")
        if any(lower >= upper for lower, upper in zip(slews, slews[1:])):
            raise ConfigError(f"{path}: {name}.{key} must rise strictly, got {slews}")

    passes = grid["refine_passes"]
    if not 0 <= passes <= MAX_REFINE:
        raise ConfigError(f"{path}: {name}.refine_passes must lie between 0 and "
                          f"{MAX_REFINE}, got {passes}")

    # centres and origin of the grid
    if not grid["centres"] and passes:
        raise ConfigError(f"{path}: {name}.refine_passes must be 0 when "
                          f"{name}.centres is false, because refinement is judged at "
                          f"the centres")
    if not grid["grid_found_by"].strip():
        raise ConfigError(f"{path}: {name}.grid_found_by must name the run that "
                          f"found the grid")

    # gate pairs
    pairs = grid["gate_pairs_ps"]
    if len(pairs) < LEAST_GATE:
        raise ConfigError(f"{path}: {name}.gate_pairs_ps must hold at least "
                          f"{LEAST_GATE} pairs of data and clock slew")
    for (data_slew, clock_slew), where in _pairs(path, f"{name}.gate_pairs_ps", pairs):
        if data_slew in grid["data_slews_ps"] or clock_slew in grid["clock_slews_ps"]:
            raise ConfigError(f"{where} lies on a slew of the grid")
        if not (min(grid["data_slews_ps"]) < data_slew < max(grid["data_slews_ps"])
                and min(grid["clock_slews_ps"]) < clock_slew < max(grid["clock_slews_ps"])):
            raise ConfigError(f"{where} lies outside the grid")


def _pairs(path, key, pairs):
    """Each entry of a list of slew pairs with its place in messages; malformed or repeated
    pairs raise ConfigError."""
    seen = set()
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2
                or any(isinstance(s, bool) or not isinstance(s, (int, float)) for s in pair)):
            raise ConfigError(f"{path}: {key} entry {pair!r} is not a pair of data and clock "
                              f"slew in ps")
        where = f"{path}: {key} pair ({pair[0]}, {pair[1]})"
        if tuple(pair) in seen:
            raise ConfigError(f"{where} appears twice")
        seen.add(tuple(pair))
        yield pair, where


def _check_contour(path, contour, run, grids):
    corners = contour["corners"]
    if not corners or any(corner not in run["corners"] for corner in corners):
        raise ConfigError(f"{path}: contour.corners must name at least one corner, each of "
                          f"run.corners")
    pairs = contour["slew_pairs_ps"]
    if not pairs:
        raise ConfigError(f"{path}: contour.slew_pairs_ps must hold at least one pair of data "
                          f"and clock slew")
    for pair, where in _pairs(path, "contour.slew_pairs_ps", pairs):
        for corner in corners:
            grid = grids[corner]
            if pair[0] not in grid["data_slews_ps"] or pair[1] not in grid["clock_slews_ps"]:
                raise ConfigError(f"{where} is not a pair of constraint_grid.{corner}."
                                  f"data_slews_ps and clock_slews_ps")


def _section(path, data, key, keys, name=None):
    name = name or key
    section = data.get(key)
    if not isinstance(section, dict):
        raise ConfigError(f"{path}: table [{name}] is missing")
    unknown = set(section) - set(keys)
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)} in [{name}]")
    for key, kind in keys.items():
        if key not in section:
            raise ConfigError(f"{path}: {name}.{key} is missing")
        value = section[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = section[key] = float(value)
        if not isinstance(value, kind) or (isinstance(value, bool) and kind is not bool):
            raise ConfigError(f"{path}: {name}.{key} has the wrong type ({value!r})")
    return section


def run_identifier(config):
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{config['run']['name']}-{stamp}"


def results_path(build, corner, cell):
    return Path(build) / "results" / corner / f"{cell}.json"


# ------------------------------------------------------------------
# commands
# ------------------------------------------------------------------
def command_run(args):
    from utcorr import kit
    from utcorr.measure import characterise, seeds

    config = load_config(args.config)
    run = config["run"]
    run_id = run_identifier(config)
    command = "utcorr " + " ".join(sys.argv[1:]) if sys.argv[1:] else "utcorr run"
    build = Path(args.build)
    catalogue = kit.load_catalogue()
    committed = seeds.read_seeds(run["seeds"]["file"]) if run["seeds"] else None
    seeded_corners = run["seeds"]["corners"] if run["seeds"] else []
    started = clock.perf_counter()
    print(f"run {run_id}: {command}", flush=True)
    measured = {}
    for corner in run["corners"]:
        settings = corner_settings(run, corner)
        for cell in run["cells"]:
            if catalogue.cell(cell).klass == "combinational":
                from utcorr.measure import combinational

                results = combinational.characterise(cell, corner, settings, build,
                                                     args.workers, characterise.Stage)
            else:
                priors = seeds.priors(cell, corner,
                                      committed if corner in seeded_corners else None,
                                      measured.get(cell))
                comparison = run["search_comparison"]
                results = characterise.characterise(
                    cell, corner, settings, build, args.workers, priors,
                    compare=bool(comparison) and comparison["corner"] == corner)
                measured.setdefault(cell, results)
            path = characterise.write_results(results, results_path(build, corner, cell),
                                              run_id, command)
            print(f"results {path}", flush=True)
    stages = build / "stages.json"
    stages.write_text(json.dumps({"run_id": run_id, "command": command,
                                  "stages": characterise.Stage.log}, indent=1))
    runs, hits = characterise.Stage.totals()
    print(f"measure stage done in {(clock.perf_counter() - started) / 60:.2f} min: "
          f"{runs} ngspice runs, {hits} cache hits", flush=True)
    if runs == 0:
        print(f"no ngspice simulation in run {run_id}: every result came from the cache "
              f"({hits} hits)", flush=True)
    command_write(args, config)
    return 0


def split_cells(cells):
    """Sequential and combinational cells of a configuration, in its order."""
    from utcorr import kit

    return kit.load_catalogue().split(cells)


def command_write(args, config=None):
    from utcorr import kit
    from utcorr.views import liberty

    config = config or load_config(args.config)
    build = Path(args.build)
    catalogue = kit.load_catalogue()
    sequential, gates = split_cells(config["run"]["cells"])
    written = []
    measured = {}
    for corner in config["run"]["corners"]:
        results = [liberty.read_results(results_path(build, corner, cell))
                   for cell in sequential]
        measured[corner] = {result["cell"]: result for result in results}
        flavours = {kit.flavour_of(cell) for cell in sequential}
        headers = {flavour: kit.header(flavour, corner) for flavour in flavours}
        header = next(iter(headers.values()))
        if len({(h.time_unit, h.nom_voltage, h.slew_derate_from_library)
                for h in headers.values()}) > 1:
            raise ConfigError(f"cells of {corner} have headers that differ; one library "
                              f"cannot hold them")
        for variant in VIEW_VARIANTS:
            name = liberty.library_name(variant, corner)
            run_ids = ", ".join(sorted({result["run_id"] for result in results}))
            comments = [f"generated by utcorr write from {run_ids}",
                        f"measured by: {results[0]['command']}",
                        f"variant {variant}"]
            path = liberty.write_library(results, variant, corner, header, catalogue,
                                         build / "lib" / f"{name}.lib", comments)
            written.append(path)
            print(f"liberty {path}", flush=True)

        # combinational cells in a file of their own
        if gates:
            results = [liberty.read_results(results_path(build, corner, cell))
                       for cell in gates]
            measured[corner].update({result["cell"]: result for result in results})
            name = liberty.library_name("comb", corner)
            run_ids = ", ".join(sorted({result["run_id"] for result in results}))
            comments = [f"generated by utcorr write from {run_ids}",
                        f"measured by: {results[0]['command']}"]
            path = liberty.write_comb_library(results, corner, catalogue,
                                              build / "lib" / f"{name}.lib", comments)
            written.append(path)
            print(f"liberty {path}", flush=True)

    views = config["run"]["views"]
    if views is None:
        print(f"sdf and verilog: not written, {config['path']} has no [views] table",
              flush=True)
        return written
    return written + write_views(config, build, measured, catalogue)


def write_views(config, build, measured, catalogue):
    """SDF of the harness and Verilog models of every cell, in each variant."""
    from utcorr.views import harness as harnesses
    from utcorr.views import liberty, sdf, verilog

    views = config["run"]["views"]
    harness = harnesses.read_harness(ROOT / views["harness"], catalogue)
    cells = config["run"]["cells"]
    harnesses.covers(harness, cells)
    run_ids = sorted({result["run_id"] for corner in measured.values()
                      for result in corner.values()})
    reference = {"slew_ps": views["model_slew_ps"], "load_ff": views["model_load_ff"]}
    written = []
    for variant in VIEW_VARIANTS:
        tables = {corner: {cell: liberty.written_tables(result, catalogue.cell(cell), variant)
                           for cell, result in by_cell.items()}
                  for corner, by_cell in measured.items()}
        for corner, by_cell in tables.items():
            harnesses.check_between(harness, by_cell, corner)
        path, notes = sdf.write_sdf(harness, tables, catalogue,
                                    build / "sdf" / f"{harness.name}_{variant}.sdf")
        written.append(path)
        print(f"sdf {path}", flush=True)
        for note in notes:
            print(f"sdf {path}: {note}", flush=True)

        comments = [f"Generated by utcorr write from {', '.join(run_ids)}, {variant} variant.",
                    "Rewrite it with that command rather than by hand."]
        for cell in cells:
            path, notes = verilog.write_model(catalogue.cell(cell), tables["tt"][cell],
                                              reference, comments,
                                              build / "verilog" / variant / f"{cell}.v")
            written.append(path)
            print(f"verilog {path}", flush=True)
            for note in notes:
                print(f"verilog {path}: {note}", flush=True)
    return written


def command_harness(args):
    from utcorr import kit
    from utcorr.views import harness as harnesses

    config = load_config(args.config)
    views = config["run"]["views"]
    if views is None:
        raise ConfigError(f"{config['path']} has no [views] table naming a harness")
    catalogue = kit.load_catalogue()
    harness = harnesses.read_harness(ROOT / views["harness"], catalogue)
    text = harnesses.verilog_text(harness, catalogue, views["harness"])
    path = ROOT / harness.verilog
    path.write_text(text)
    print(f"harness {path}: {len(harness.instances)} instances", flush=True)
    return 0


def view_inputs(args, purpose):
    """Configuration, build folder, catalogue, harness and run identifier of the written views."""
    from utcorr import kit
    from utcorr.views import harness as harnesses
    from utcorr.views import liberty

    config = load_config(args.config)
    views = config["run"]["views"]
    if views is None:
        raise ConfigError(f"{config['path']} has no [views] table; there are no views to "
                          f"{purpose}")
    build = Path(args.build)
    catalogue = kit.load_catalogue()
    harness = harnesses.read_harness(ROOT / views["harness"], catalogue)
    cells = config["run"]["cells"]
    harnesses.covers(harness, cells)
    run_ids = sorted({liberty.read_results(results_path(build, corner, cell))["run_id"]
                      for corner in config["run"]["corners"] for cell in cells})
    if len(run_ids) != 1:
        raise ConfigError(f"the results come from {len(run_ids)} runs ({', '.join(run_ids)}); "
                          f"the views of one run are judged together")
    return config, build, catalogue, harness, run_ids[0]


def command_views(args):
    from utcorr.views import compare, liberty

    config, build, catalogue, harness, run_id = view_inputs(args, "compare")
    cells = config["run"]["cells"]
    _, gates = split_cells(cells)
    views = config["run"]["views"]
    reference = {"slew_ps": views["model_slew_ps"], "load_ff": views["model_load_ff"]}

    def judged(kind, path, verdict):
        passed = not verdict.failures
        if kind == "liberty":
            head = (f"views {variant} liberty: timing types and clocks against the catalogue at "
                    f"{', '.join(config['run']['corners'])}")
        else:
            unit = "triples" if kind == "sdf" else "specparams"
            head = (f"views {variant} {kind} {path}: {verdict.compared} {unit} compared, worst "
                    f"difference {verdict.worst_ps:.4f} ps against {compare.TOLERANCE_PS} ps"
                    + (f" ({verdict.worst_what})" if verdict.worst_what else ""))
        print(head + (": passes" if passed else f": FAILS ({len(verdict.failures)})"),
              flush=True)
        for note in verdict.notes:
            print(f"  note: {note}", flush=True)
        for failure in verdict.failures:
            print(f"  FAIL: {failure}", flush=True)
        figure = {"path": str(path), "compared": verdict.compared, "worst_ps": verdict.worst_ps,
                  "worst": verdict.worst_what, "failures": verdict.failures,
                  "notes": verdict.notes}
        if kind == "verilog":
            figures[variant].setdefault("verilog", {})[Path(path).stem] = figure
        else:
            figures[variant][kind] = figure
        return passed

    passed = True
    figures = {}
    for variant in VIEW_VARIANTS:
        figures[variant] = {}
        libraries, verdict = {}, compare.Verdict()
        for corner in config["run"]["corners"]:
            paths = [build / "lib" / f"{liberty.library_name(variant, corner)}.lib"]
            if gates:
                paths.append(build / "lib" / f"{liberty.library_name('comb', corner)}.lib")
            try:
                libraries[corner] = compare.read_liberty(paths)
            except compare.ViewError as error:
                verdict.fail(str(error))
                continue
            compare.check_catalogue(libraries[corner], catalogue, verdict,
                                    f"Liberty {variant} {corner}")
        passed &= judged("liberty", f"{variant} libraries", verdict)
        if verdict.failures:
            continue

        path = build / "sdf" / f"{harness.name}_{variant}.sdf"
        try:
            verdict = compare.compare_sdf(path, harness, libraries, catalogue)
        except compare.ViewError as error:
            verdict = compare.Verdict(failures=[str(error)])
        passed &= judged("sdf", path, verdict)

        for cell in cells:
            path = build / "verilog" / variant / f"{cell}.v"
            try:
                verdict = compare.compare_model(path, libraries["tt"][cell],
                                                catalogue.cell(cell), reference)
            except compare.ViewError as error:
                verdict = compare.Verdict(failures=[str(error)])
            passed &= judged("verilog", path, verdict)

    out = build / "check" / "views.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"run_id": run_id, "tolerance_ps": compare.TOLERANCE_PS,
                               "passed": bool(passed), "variants": figures}, indent=1))
    verdict = "every view agrees with its Liberty" if passed else "a view differs from its Liberty"
    print(f"views of run {run_id}: {verdict}; figures {out}", flush=True)
    return 0 if passed else 1


def command_reads(args):
    from utcorr.views import compare, liberty, reads

    config, build, catalogue, harness, run_id = view_inputs(args, "read")
    cells = config["run"]["cells"]
    _, gates = split_cells(cells)
    netlist = ROOT / harness.verilog
    started = clock.perf_counter()
    failures, figures = [], {"opensta": [], "icarus": []}
    for variant in VIEW_VARIANTS:
        sdf = build / "sdf" / f"{harness.name}_{variant}.sdf"

        # OpenSTA, one corner at a time
        for corner in config["run"]["corners"]:
            libraries = [build / "lib" / f"{liberty.library_name(variant, corner)}.lib"]
            if gates:
                libraries.append(build / "lib" / f"{liberty.library_name('comb', corner)}.lib")
            try:
                found = reads.opensta_read(libraries, netlist, harness.name, sdf,
                                           build / "check" / "opensta" / f"{variant}_{corner}")
            except reads.ReadError as error:
                failures.append(f"OpenSTA {variant} {corner}: {error}")
                print(f"reads {variant} opensta {corner}: FAILS\n  {error}", flush=True)
                continue
            found.update(variant=variant, corner=corner,
                         libraries=[str(path) for path in libraries], sdf=str(sdf))
            figures["opensta"].append(found)
            print(f"reads {variant} opensta {corner}: {', '.join(map(str, libraries))} with "
                  f"{netlist.name} and {sdf.name}, no warning; annotated "
                  f"{found['delay_arcs']['annotated']} delay arcs, "
                  f"{found['setup_checks']['annotated']} setup and "
                  f"{found['hold_checks']['annotated']} hold checks, none left out", flush=True)

        # Icarus at min, typ and max, against the written IOPATH triples
        try:
            header, entries = compare.read_sdf(sdf)
            unit = reads.timescale_ps(header.get("timescale"))
            written = {(instance, entry["from_pin"], entry["to_pin"], entry["condition"]):
                       entry["delay_paths"]
                       for _, instance, entry in entries if entry["type"] == "iopath"}
            arcs = []
            for instance in harness.instances:
                for arc in reads.arcs_for(catalogue.cell(instance.cell), instance.name):
                    condition = arc.get("condition", "")
                    key = (instance.name, arc["from_pin"], arc["to_pin"], condition)
                    if key not in written:
                        raise reads.ReadError(f"{sdf} has no IOPATH {arc['from_pin']} to "
                                              f"{arc['to_pin']} for instance {instance.name}"
                                              + (f" under COND {condition}" if condition else ""))
                    # sdf-timing names the rise and fall triples fast and slow
                    values = written[key]["fast" if arc["to_edge"] == "rise" else "slow"]
                    arc["sdf_ps"] = {"min": values["min"] * unit, "typ": values["avg"] * unit,
                                     "max": values["max"] * unit}
                    arc["expected_ps"] = arc["sdf_ps"]
                    if condition:
                        # Icarus 13 drops a COND IOPATH, so the path keeps its specparams
                        model = build / "verilog" / variant / f"{instance.cell}.v"
                        arc["expected_ps"] = reads.specparam_delays(model, arc)
                    arcs.append(arc)
            models = [build / "verilog" / variant / f"{cell}.v" for cell in cells]
            found = reads.icarus_run(models, netlist, harness.name, sdf, arcs,
                                     build / "check" / "icarus" / variant)
        except (reads.ReadError, compare.ViewError) as error:
            failures.append(f"Icarus {variant}: {error}")
            print(f"reads {variant} icarus: FAILS\n  {error}", flush=True)
            continue
        found.update(variant=variant, sdf=str(sdf))
        figures["icarus"].append(found)
        print(f"reads {variant} icarus: {len(found['arrivals'])} arrivals at -T min, typ and "
              f"max, worst difference {found['worst_difference_ps'] * 1000:.3f} fs against "
              f"{reads.TOLERANCE_PS * 1000:.0f} fs", flush=True)
        for warning in found["warnings"]:
            print(f"  Icarus warns: {warning}", flush=True)
        if found["conditional_arcs"]:
            print(f"  Icarus 13 drops every COND IOPATH ({len(found['cond_lines'])} in "
                  f"{sdf.name}, each named by its warning), so the "
                  f"{len(found['conditional_arcs'])} conditional arc edges keep the specparams "
                  f"of their if paths and their arrivals are compared with those; their SDF "
                  f"values are judged by OpenSTA and utcorr views alone", flush=True)
        print("  Icarus evaluates no timing check and does not delay the reference and data "
              "signals, so setup, hold and the negative limits are judged by utcorr views "
              "alone", flush=True)

    minutes = (clock.perf_counter() - started) / 60
    out = build / "check" / "reads.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"run_id": run_id, "minutes": minutes,
                               "passed": not failures, "failures": failures, **figures},
                              indent=1, default=str))
    print(f"reads of run {run_id}: {len(figures['opensta'])} OpenSTA reads and "
          f"{len(figures['icarus'])} Icarus runs passed, {len(failures)} failed, "
          f"{minutes:.2f} min; figures {out}", flush=True)
    return 1 if failures else 0


def path_design(config):
    from utcorr.path.design import read_design

    timed = config["run"]["path"]
    if timed is None:
        raise ConfigError(f"{config['path']} has no [path] table naming a design")
    return read_design(ROOT / timed["design"])


def command_map(args):
    """Yosys maps the path design with each sequential variant and the combinational library
    of every corner."""
    from utcorr import kit
    from utcorr.path import mapping
    from utcorr.views import liberty

    config = load_config(args.config)
    design = path_design(config)
    build = Path(args.build)
    catalogue = kit.load_catalogue()
    failed = 0
    for corner in config["run"]["corners"]:
        comb = build / "lib" / f"{liberty.library_name('comb', corner)}.lib"
        for variant in VIEW_VARIANTS:
            seq = build / "lib" / f"{liberty.library_name(variant, corner)}.lib"
            try:
                _, _, counts = mapping.map_design(design, seq, comb,
                                                  build / "path" / corner / variant, catalogue)
            except mapping.PathError as error:
                print(f"map {design.name} {corner} {variant}: FAIL {error}", flush=True)
                failed += 1
                continue
            cells = ", ".join(f"{cell} {count}" for cell, count in counts.items())
            print(f"map {design.name} {corner} {variant}: {seq.name} and {comb.name}, "
                  f"cells {cells}", flush=True)
    return 1 if failed else 0


def correlation_record(design, corner, run_id, counts, timings, paths, periods, hand):
    """One corner's figures of every capturing register, as utcorr gate --only path reads
    them."""
    if not set(paths) == set(timings) == set(periods["registers"]):
        raise ConfigError(f"{design.name} at {corner}: OpenSTA times registers "
                          f"{sorted(timings)}, its setup paths reach {sorted(paths)} and "
                          f"ngspice ran {sorted(periods['registers'])}")
    registers = []
    for register in design.registers:
        if register not in paths:
            continue
        path, timed, found = paths[register], timings[register], periods["registers"][register]
        registers.append({
            "register":          register,
            "launch":            path.launch,
            "path":              ", ".join(f"{point.pin} {point.edge}" for point in path.points),
            "ngspice_delay_ps":  found["path_delay_ps"],
            "sta_delay_ps":      path.data_arrival_ps,
            "failing_period_ps": found["failing_period_ps"],
            "failing_data_ps":   found["failing_data_ps"],
            "bracket_ps":        found["bracket_ps"],
            "period_runs":       found["runs"],
            "hold_margin_ps":    timed["hold_margin_ps"],
            "timings":           {name: dict(timing, minimum_period_ps=timing["min_period_ps"])
                                  for name, timing in timed["timings"].items()},
            "own_point":         timed["own_point"],
            "ngspice":           found,
        })
    return {"design": design.name, "corner": corner, "run_id": run_id, "cells": counts,
            "timed_registers": sorted(paths), "registers": registers, "hand": hand,
            "pattern": periods["pattern"]}


def command_path(args):
    """Map the path design, time it three ways with OpenSTA, and find each capturing register's
    failing period in ngspice."""
    from utcorr import kit
    from utcorr.path import mapping, period, report, sta
    from utcorr.path.netlist import Logic, read_netlist
    from utcorr.views import liberty

    config = load_config(args.config)
    design = path_design(config)
    design_file = ROOT / config["run"]["path"]["design"]
    build = Path(args.build)
    catalogue = kit.load_catalogue()
    cells = config["run"]["cells"]
    pushout = config["run"]["pushout_fraction"]
    cache = build / "cache.sqlite"
    out = []
    failed = 0
    for corner in config["run"]["path"]["corners"]:
        results = {cell: liberty.read_results(results_path(build, corner, cell))
                   for cell in cells}
        run_ids = sorted({result["run_id"] for result in results.values()})
        if len(run_ids) != 1:
            raise ConfigError(f"results at {corner} come from runs {', '.join(run_ids)}; one "
                              f"run's libraries are timed together")
        folder = build / "path" / corner
        correlation_path(build, corner).unlink(missing_ok=True)
        lib = {variant: build / "lib" / f"{liberty.library_name(variant, corner)}.lib"
               for variant in ("contour", "independent", "comb")}
        print(f"path {design.name} {corner}: mapping", flush=True)
        verilog, netlist, counts = mapping.map_design(design, lib["contour"], lib["comb"],
                                                      folder / "mapped", catalogue)

        print(f"path {design.name} {corner}: OpenSTA, three timings", flush=True)
        timings = sta.time_design(design, verilog,
                                  {"independent": [lib["independent"], lib["comb"]],
                                   "library": [lib["contour"], lib["comb"]]},
                                  corner, folder / "sta", workers=args.workers, cache=cache,
                                  pushout=pushout)
        paths = sta.setup_paths(design, verilog, [lib["contour"], lib["comb"]],
                                folder / "paths")

        print(f"path {design.name} {corner}: ngspice failing periods", flush=True)
        periods = period.failing_periods(
            netlist, design_file, corner, paths, args.workers, root=build / "runs",
            cache_path=cache, pushout=pushout,
            sta_periods={register: timings[register]["timings"]["library"]["min_period_ps"]
                         for register in paths})

        record = correlation_record(design, corner, run_ids[0], counts, timings, paths,
                                    periods, None)

        # hand period of the first register whose data limits its failing period
        chosen = report.data_limited(record)
        if chosen is None:
            raise report.PathError(f"{design.name} at {corner}: the clock limits the failing "
                                   f"period of every register, so no failing period can be "
                                   f"compared with a hand period")
        logic = Logic(read_netlist(netlist, design, catalogue), catalogue)
        found = period.hand_period(paths[chosen], logic, results, design)
        measured = periods["registers"][chosen]
        record["hand"] = {"register": chosen, "hand_period_ps": found["period_ps"],
                          "failing_period_ps": measured["failing_period_ps"],
                          "hand_setup_ps": found["setup_ps"],
                          "ngspice_delay_ps": measured["path_delay_ps"],
                          "setup": found["setup"], "terms": found["terms"]}
        path = correlation_path(build, corner)
        path.write_text(json.dumps(record, indent=1) + "\n")
        lines, passed = report.gate_lines(record)
        pattern = periods["pattern"]
        lines.insert(0, f"{design.name}.{corner}.cells = "
                        + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
        lines.insert(1, f"{design.name}.{corner}.pattern = {pattern['checked']} register "
                        f"values over {pattern['cycles']} cycles of seed {pattern['seed']} at "
                        f"{design.period_ps:g} ps agree with the zero-delay evaluation")
        print("\n".join(lines), flush=True)
        out += lines
        failed += not passed
        print(f"path {design.name} {corner}: record {path}", flush=True)

    if args.out:
        head = [f"run {run_ids[0]} : path correlation of {design.name} "
                f"({config['run']['path']['design']}) at "
                f"{', '.join(config['run']['path']['corners'])}, configuration {args.config}, "
                f"pushout fraction f = {pushout:.2f}; written by utcorr path"]
        target = Path(args.out)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(head + out) + "\n")
        print(f"report {target}", flush=True)
    return 1 if failed else 0


def command_write_status(args):
    command_write(args)
    return 0


def command_crosscheck(args):
    from utcorr.measure import crosscheck
    from utcorr.views import liberty

    config = load_config(args.config)
    wanted = config["crosscheck"]
    build = Path(args.build)
    failures = 0
    reports = []
    run_ids = set()
    started = clock.perf_counter()
    sequential, _ = split_cells(config["run"]["cells"])
    for corner in config["run"]["corners"]:
        for cell in sequential:
            results = liberty.read_results(results_path(build, corner, cell))
            run_ids.add(results["run_id"])
            entries = [e for e in results["constraints"]
                       if e["contour"] == wanted["contour"]
                       and e["data_slew_ps"] == wanted["data_slew_ps"]
                       and e["clock_slew_ps"] == wanted["clock_slew_ps"]]
            if len(entries) != 1:
                raise ConfigError(f"{cell} {corner}: {len(entries)} entries match the "
                                  f"crosscheck slew pair")
            report = crosscheck.independent_setup(results, entries[0],
                                                  build / "check" / "crosscheck")
            report.update(cell=cell, corner=corner)
            reports.append(report)
            verdict = "agrees" if report["agrees"] else "DISAGREES"
            print(f"crosscheck {cell} {corner} {report['contour']} "
                  f"d{report['data_slew_ps']} c{report['clock_slew_ps']} "
                  f"f = {results['pushout_fraction']:.2f}: s_ind "
                  f"{report['s_ind_ps']:.3f} ps; batch deck at +{report['tolerance_ps']} ps "
                  f"{report['above']}, at -{report['tolerance_ps']} ps {report['below']}: "
                  f"{verdict}", flush=True)
            failures += not report["agrees"]
    minutes = (clock.perf_counter() - started) / 60
    print(f"stage crosscheck               runs {2 * len(reports):5d}  minutes {minutes:6.2f}  "
          f"(ngspice -b)", flush=True)
    if len(run_ids) != 1:
        raise ConfigError(f"the results checked come from {len(run_ids)} runs "
                          f"({', '.join(sorted(run_ids))}); a cross-check belongs to one run")
    out = build / "check" / "crosscheck.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"run_id": run_ids.pop(), "checks": reports}, indent=1))
    return 1 if failures else 0


def command_solver(args):
    import platform

    from utcorr.measure import solver
    from utcorr.spice.executor import progress_printer, run_jobs
    from utcorr.views import liberty

    config = load_config(args.config)
    build = Path(args.build)
    outcomes, run_ids = [], set()
    sequential, _ = split_cells(config["run"]["cells"])
    for corner in config["run"]["corners"]:
        for cell in sequential:
            results = liberty.read_results(results_path(build, corner, cell))
            run_ids.add(results["run_id"])
            jobs = solver.jobs(results, cell, corner, (solver.REFERENCE, args.against))
            print(f"solver {cell} {corner}: {len(jobs)} jobs, {solver.REFERENCE} then "
                  f"{args.against} in each", flush=True)
            outcomes += run_jobs(solver.solver_job, jobs, workers=args.workers,
                                 root=str(build / "runs"),
                                 progress=progress_printer("solver jobs"))
    if len(run_ids) != 1:
        raise ConfigError(f"the results come from {len(run_ids)} runs; one run is compared")
    rows = solver.compare(outcomes, args.against)
    machine = f"{platform.node()}, {args.workers or 'nproc'} workers"
    lines = solver.report_lines(rows, args.against, run_ids.pop(), machine)
    print("\n".join(lines), flush=True)
    path = solver.write_report(lines, args.out)
    print(f"report {path}", flush=True)
    return 1 if rows["changed"] else 0


def command_transient(args):
    import platform

    from utcorr.measure import bench, transient
    from utcorr.spice.executor import progress_printer, run_jobs

    if args.judge:
        study = transient.read_study(args.study)
        lines = transient.report_lines(study)
    else:
        run_id = f"transient-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}"
        command = "utcorr " + " ".join(sys.argv[1:]) if sys.argv[1:] else "utcorr transient"
        print(f"run {run_id}: {command}", flush=True)
        started = clock.perf_counter()
        study = transient.run_study(run_jobs, args.workers, str(Path(args.build) / "runs"),
                                    progress_printer)
        study["machine"] = f"{platform.node()}, {args.workers or 'nproc'} workers"
        study["minutes"] = (clock.perf_counter() - started) / 60
        path = transient.write_study(study, args.study, run_id, command)
        print(f"study {path}", flush=True)
        study = transient.read_study(path)
        lines = transient.report_lines(study)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
        print(f"report {out}", flush=True)
    print("\n".join(lines), flush=True)
    adopted = transient.adopt(study)
    failed = transient.store_verdict(study)
    if adopted != bench.SETTING.name:
        failed.append(f"the rule adopts {adopted}, but the engine runs {bench.SETTING.name}")
    for reason in failed:
        print(f"utcorr transient: {reason}", file=sys.stderr)
    return 1 if failed else 0


def command_gate(args):
    from utcorr.measure import constraint, constraint_grid, contour
    from utcorr.views import liberty

    def searches(results):
        lines, met = constraint.generous_lines(results)
        compared, agreed = constraint.comparison_lines(results)
        return lines + compared, met and agreed

    config = load_config(args.config)
    build = Path(args.build)
    if args.only == "path":
        return path_gate(config, build, args)
    pairs = config["run"]["contour"]["slew_pairs_ps"]
    chosen = [args.only] if args.only else ["grid", "contour", "searches"]
    listed = contour.listed_contours(args.pending) if "contour" in chosen else {}
    grids = config["run"]["constraint_grid"]
    gates = {"grid": lambda results: constraint_grid.report_lines(
                 results, grids[results["corner"]]["gate_pairs_ps"]),
             "contour": lambda results: contour.report_lines(results, pairs, listed),
             "searches": searches}
    traced = config["run"]["contour"]["corners"]
    sequential, _ = split_cells(config["run"]["cells"])
    failed = 0
    out = []
    run_ids = set()
    corners = config["run"]["corners"]
    if args.corner:
        if args.corner not in corners:
            raise ConfigError(f"corner {args.corner} is not one of run.corners of {args.config}")
        corners = [args.corner]
    for corner in corners:
        for cell in sequential:
            results = liberty.read_results(results_path(build, corner, cell))
            run_ids.add(results.get("run_id"))
            for name in chosen:
                if name == "contour" and corner not in traced:
                    lines = [f"{cell}.{corner}.contour = not traced at {corner} in this "
                             f"configuration, left to the full run"]
                    passed = True
                else:
                    lines, passed = gates[name](results)
                print("\n".join(lines), flush=True)
                out += lines
                failed += not passed
    if args.out:
        path = Path(args.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        if len(run_ids) != 1 or None in run_ids:
            raise ConfigError(f"the gates judged results of runs {sorted(map(str, run_ids))}; "
                              f"a gate report belongs to one run")
        head = [f"run {run_ids.pop()} : own gates ({', '.join(chosen)}) of configuration "
                f"{args.config} at {', '.join(corners)}, pushout fraction f = "
                f"{config['run']['pushout_fraction']:.2f}, pending list {args.pending}; "
                f"written by utcorr gate"]
        path.write_text("\n".join(head + out) + "\n")
        print(f"report {path}", flush=True)
    return 1 if failed else 0


def correlation_path(build, corner):
    return Path(build) / "path" / corner / "correlation.json"


def path_gate(config, build, args):
    """Path delay of every timed path against ngspice, and the hand period, at every corner of
    the configuration's [path] table."""
    from utcorr import read_json
    from utcorr.path import report
    from utcorr.path.timing import PathError

    timed = config["run"]["path"]
    if timed is None:
        raise ConfigError(f"{config['path']} has no [path] table; no path was timed")
    corners = timed["corners"]
    if args.corner:
        if args.corner not in corners:
            raise ConfigError(f"corner {args.corner} is not one of path.corners of "
                              f"{args.config}")
        corners = [args.corner]
    from utcorr.views import liberty

    out, failed = [], 0
    for corner in corners:
        record = read_json(correlation_path(build, corner), "correlation record", PathError)
        if not isinstance(record, dict) or record.get("corner") != corner:
            raise PathError(f"correlation record of {corner} holds corner "
                            f"{record.get('corner') if isinstance(record, dict) else record!r}")
        run_ids = {liberty.read_results(results_path(build, corner, cell))["run_id"]
                   for cell in config["run"]["cells"]}
        if run_ids != {record.get("run_id")}:
            raise PathError(f"correlation record of {corner} comes from run "
                            f"{record.get('run_id')!r}, and the results of the build from "
                            f"{', '.join(sorted(run_ids))}")
        lines, passed = report.gate_lines(record)
        print("\n".join(lines), flush=True)
        out += lines
        failed += not passed
    if args.out:
        path = Path(args.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(out) + "\n")
        print(f"report {path}", flush=True)
    return 1 if failed else 0


def progress_bar(done, total, text, width=24):
    total = max(total, done, 1)
    filled = round(width * done / total)
    print(f"  [{'#' * filled}{'.' * (width - filled)}] {done}/{total} {text}", flush=True)


def command_contour(args):
    from utcorr import kit
    from utcorr.measure import constraint, contour
    from utcorr.report import contour_plot
    from utcorr.spice.executor import local_context
    from utcorr.views import contour_record, liberty

    config = load_config(args.config)
    listed = contour.listed_contours(args.pending)
    run = config["run"]
    cell = args.cell or run["cells"][0]
    catalogue = kit.load_catalogue()
    found = catalogue.cell(cell)
    if not found.built:
        raise ConfigError(f"{cell} is not built yet: {found.reason}")
    kit.model_file(args.corner)
    if args.corner not in run["constraint_grid"]:
        raise ConfigError(f"corner {args.corner} has no grid in {args.config}")
    grid = run["constraint_grid"][args.corner]
    build = Path(args.build)
    run_id = f"contour-{datetime.now(timezone.utc).strftime('%Y%m%dT%H%M%SZ')}"
    command = "utcorr " + " ".join(sys.argv[1:]) if sys.argv[1:] else "utcorr contour"
    job = {"cell": cell, "corner": args.corner, "contour": args.edge,
           "pin": args.pin or found.arcs[0]["pin"], "data_slew_ps": args.data_slew,
           "clock_slew_ps": args.clock_slew, "pushout": run["pushout_fraction"],
           "t0_data_slew_ps": constraint.t0_data_slew(grid["data_slews_ps"]),
           "cache": str(build / "cache.sqlite")}

    # anchors from this build's results where they hold the slew pair
    path = results_path(build, args.corner, cell)
    source = "measured here"
    if path.is_file():
        results = liberty.read_results(path)
        entries = [e for e in results["constraints"]
                   if e["contour"] == args.edge and float(e["data_slew_ps"]) == args.data_slew
                   and float(e["clock_slew_ps"]) == args.clock_slew]
        if entries:
            job = contour.jobs_for(job, entries, [(args.data_slew, args.clock_slew)],
                                   {"data_slews_ps": grid["data_slews_ps"],
                                    "pushout_fraction": run["pushout_fraction"]},
                                   contours=(args.edge,))[0]
            job["pin"] = args.pin or job["pin"]
            source = f"from results {path} of run {results['run_id']}"

    started = clock.perf_counter()
    print(f"run {run_id}: {command}", flush=True)
    print(f"contour {cell} {job['pin']} {args.edge} data edge at {args.corner}, data slew "
          f"{args.data_slew:g} ps, clock slew {args.clock_slew:g} ps: pushout fraction "
          f"f = {run['pushout_fraction']:.2f}; t0, s_ind, h_ind and the chosen point "
          f"{source}", flush=True)

    counts = {"setup_arm": 0, "hold_arm": 0}

    def traced(arm, newest):
        counts[arm] += 1
        done = sum(counts.values())
        estimate = max(2 * contour.LEAST_STEPS, done + 1)
        progress_bar(done, estimate, f"{arm.replace('_', ' ')}, newest s "
                     f"{newest['setup_ps']:.3f} ps, h {newest['hold_ps']:.3f} ps "
                     f"({newest['runs']} runs)")

    context = local_context(str(build / "runs" / run_id))
    result = contour.trace_job(job, context, progress=traced)
    replays = []
    for number, replay in enumerate(contour.replay_jobs(job, result), start=1):
        item = contour.replay_job(replay, context)["replay"]
        replays.append(item)
        progress_bar(number, len(result["unseen_ps"]),
                     f"unseen points replayed, s* {item['setup_ps']:.3f} ps error "
                     f"{item['error_ps']:+.3f} ps")
    stored = contour.record_of(job, result, replays)
    record = contour_record.judge(contour_record.check_record(stored, "contour just traced"))

    print(f"pushout fraction f = {record['pushout_fraction']:.2f}, t0 {record['t0_ps']:.3f} ps, "
          f"limit {record['limit_ps']:.3f} ps, G {record['generous_ps']:g} ps")
    print(f"independent values: s_ind {record['s_ind_ps']:.3f} ps, h_ind "
          f"{record['h_ind_ps']:.3f} ps")
    for arm in ("setup_arm", "hold_arm"):
        print(f"{arm.replace('_', ' ')} (setup, hold) ps, {len(record[arm])} points:")
        for point in record[arm]:
            print(f"  {point['setup_ps']:9.3f} {point['hold_ps']:9.3f}   {point['runs']:2d} runs "
                  f"{point['hits']:2d} cached  {point['found_by']}")
    print("replay of unseen points (s*, h*) ps, batch runs at h* + 2 ps and h* - 2 ps, true hold:")
    for item in record["replay"]:
        print(f"  {item['setup_ps']:9.3f} {item['hold_ps']:9.3f}   {item['inside']:<12} "
              f"{item['outside']:<12} {item['true_hold_ps']:9.3f}  error {item['error_ps']:+.3f}"
              + (f"  batch deck {item['batch_true']['hold_ps']:.3f}" if "batch_true" in item
                 else ""))
    key = (f"{cell}.{args.corner}.contour.{args.edge}.d{args.data_slew:g}"
           f".c{args.clock_slew:g}")
    for line in contour.shape_lines(key, record):
        print(line)
    name = contour_record.contour_key(record)
    if record["monotone"]:
        print("monotone" + (f", but {name} is listed on the pending list" if name in listed
                             else ""))
    else:
        print(f"not monotone, greatest rise {record['greatest_rise']['rise_ps']:.3f} ps, "
              + ("listed on the pending list" if name in listed
                 else f"not listed as {name} on the pending list"))
    for reason in record["reasons"]:
        print(f"  fails: {reason}")
    print(f"contour {'passes' if record['passed'] else 'FAILS'} its accuracy gates (f = "
          f"{record['pushout_fraction']:.2f}): {record['runs_per_point']:.2f} runs a point, "
          f"{(clock.perf_counter() - started) / 60:.2f} min", flush=True)

    name = (f"{cell}_{job['pin']}_{args.edge}_{args.corner}_d{args.data_slew:g}"
            f"_c{args.clock_slew:g}")
    out = Path(args.out_dir or build / "contours")
    written = contour.write_record(stored, out / f"{name}.json", run_id, command)
    picture = contour_plot.draw(stored, out / f"{name}.png")
    print(f"contour file {written}\nplot {picture}", flush=True)
    return 0 if record["passed"] else 1


def command_seeds(args):
    from utcorr.measure import seeds
    from utcorr.views import liberty

    config = load_config(args.config)
    build = Path(args.build)
    sequential, _ = split_cells(config["run"]["cells"])
    corners = args.corner or config["run"]["corners"]
    for corner in corners:
        if corner not in config["run"]["corners"]:
            raise ConfigError(f"corner {corner} is not one of run.corners of {args.config}")
    results = [liberty.read_results(results_path(build, corner, cell))
               for corner in corners for cell in sequential]
    run_ids = sorted({result["run_id"] for result in results})
    if len(run_ids) != 1:
        raise ConfigError(f"the results come from {len(run_ids)} runs; seeds come from one")
    command = "utcorr " + " ".join(sys.argv[1:]) if sys.argv[1:] else "utcorr seeds"
    path = seeds.write_seeds(results, args.out, run_ids[0], command)
    print(f"seeds {path}: {sum(len(r['constraints']) for r in results)} entries of run "
          f"{run_ids[0]}", flush=True)
    return 0


def command_report(args):
    from utcorr.report import sample

    config = load_config(args.config)
    path = sample.write(config, Path(args.build), Path(args.out), Path(args.pending))
    print(f"report {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utcorr", description="interdependent setup and hold "
                                     "of ASAP7 sequential cells")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="run configuration")
    parser.add_argument("--build", default="build", help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="measure and write the libraries")
    run.add_argument("--workers", type=int, default=None, help="worker processes (nproc)")
    commands.add_parser("write", help="write the libraries, SDF and Verilog models from stored "
                        "results")
    commands.add_parser("harness", help="write the harness design's Verilog from its TOML file")
    commands.add_parser("views", help="compare the SDF and Verilog views with the Liberty")
    commands.add_parser("reads", help="OpenSTA reads of every Liberty and SDF, and Icarus runs "
                        "of the SDF-annotated harness")
    commands.add_parser("map", help="Yosys maps the path design with every written library")
    timed = commands.add_parser("path", help="path correlation: OpenSTA's three timings and the "
                                "ngspice failing period of each capturing register")
    timed.add_argument("--workers", type=int, default=None, help="worker processes (nproc)")
    timed.add_argument("--out", help="also write the report lines to this file")
    commands.add_parser("crosscheck", help="independent setup again in a plain batch deck")
    gate = commands.add_parser("gate", help="own accuracy gates judged from the stored runs: "
                               "constraint tables between grid points, contour replay and shape, timed paths")
    gate.add_argument("--only", choices=("grid", "contour", "searches", "path"), help="one gate")
    gate.add_argument("--out", help="also write the gate lines to this file")
    gate.add_argument("--corner", help="judge this corner only (every corner of the run)")
    gate.add_argument("--pending", default="signoff/pending",
                      help="pending list that names the contours that are not monotone")
    check = commands.add_parser("solver", help="final bracket ends rerun with another solver")
    check.add_argument("--against", default="klu", help="solver compared with sparse")
    check.add_argument("--workers", type=int, default=None, help="worker processes (nproc)")
    check.add_argument("--out", default="reports/solver.txt")
    trace = commands.add_parser("contour", help="trace and replay one contour, with its plot")
    trace.add_argument("--cell", help="cell (the configuration's first)")
    trace.add_argument("--pin", help="constrained data pin (the cell's)")
    trace.add_argument("--edge", choices=("rise", "fall"), default="rise",
                       help="data edge, named by the value captured")
    trace.add_argument("--corner", default="tt")
    trace.add_argument("--data-slew", type=float, default=40.0, help="ps")
    trace.add_argument("--clock-slew", type=float, default=40.0, help="ps")
    trace.add_argument("--out-dir", help="folder of the contour file and plot (build/contours)")
    trace.add_argument("--pending", default="signoff/pending",
                       help="pending list that names the contours that are not monotone")
    study = commands.add_parser("transient", help="transient settings measured against a tight "
                                "reference, and the rule that adopts one")
    study.add_argument("--workers", type=int, default=None, help="worker processes (nproc)")
    study.add_argument("--study", default="reports/transient.json", help="study file")
    study.add_argument("--out", default="reports/transient.txt")
    study.add_argument("--judge", action="store_true",
                       help="judge the stored study file again without simulating")
    seeds = commands.add_parser("seeds", help="write the seeds file of the build's results")
    seeds.add_argument("--out", default="configs/seeds.json")
    seeds.add_argument("--corner", action="append", help="a corner to seed (every corner)")
    report = commands.add_parser("report", help="write the short sample report")
    report.add_argument("--out", default="reports/ci-sample.txt")
    report.add_argument("--pending", default="signoff/pending",
                        help="pending list that names the contours that are not monotone")
    args = parser.parse_args(argv)

    handlers = {"run": command_run, "write": command_write_status, "harness": command_harness,
                "views": command_views, "reads": command_reads, "map": command_map,
                "path": command_path,
                "crosscheck": command_crosscheck, "gate": command_gate,
                "solver": command_solver, "contour": command_contour,
                "transient": command_transient, "seeds": command_seeds,
                "report": command_report}
    try:
        return handlers[args.command](args)
    except Exception as error:
        print(f"utcorr {args.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
