# ------------------------------------------------------------------
# sample.py : short report of the CI sample
# ------------------------------------------------------------------
import json
import math
from pathlib import Path

SIGNOFF_FIGURES = ("kit_median_error_{corner}_constraints_pct",
                   "kit_median_error_{corner}_plain_pct")
SEARCHES = ("s_ind", "h_ind", "point")


class ReportError(RuntimeError):
    """A report input that is missing or cannot be read."""


def _read_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{what} {path} cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not valid JSON ({error.msg})") from None


def signoff_figure(report, name):
    """A figure of signoff's report.json, wherever signoff puts its figures."""
    figures = report.get("figures")
    if isinstance(figures, dict) and name in figures:
        value = figures[name]
        if isinstance(value, dict):
            value = value.get("value")
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return float(value)
    raise ReportError(f"signoff report holds no figure {name}")


def search_counts(entries):
    counts = [entry["runs"][name] for entry in entries for name in SEARCHES]
    if not counts:
        raise ReportError("results hold no searches")
    return sum(counts) / len(counts), max(counts)


def lines(config, build):
    from utcorr.views.liberty import read_results

    build = Path(build)
    stages = _read_json(build / "stages.json", "stage log")
    run = config["run"]
    config_path = Path(config["path"]).resolve()
    root = Path(__file__).resolve().parents[2]
    if config_path.is_relative_to(root):
        config_path = config_path.relative_to(root)
    out = [f"run {stages['run_id']} : {stages['command']} (configuration {config_path}); "
           f"written by utcorr report"]

    results = []
    for corner in run["corners"]:
        for cell in run["cells"]:
            results.append(read_results(build / "results" / corner / f"{cell}.json"))
    entries = [entry for result in results for entry in result["constraints"]]
    mean, most = search_counts(entries)
    simulated = sum(stage["runs"] for stage in stages["stages"])
    seconds = sum(stage["sim_seconds"] for stage in stages["stages"])
    if not simulated:
        raise ReportError("the stage log counts no ngspice runs")
    out.append(f"pushout_fraction = {results[0]['pushout_fraction']:.2f}")
    out.append(f"runs_per_search_mean = {mean:.2f}")
    out.append(f"runs_per_search_max = {most}")
    out.append(f"seconds_per_run_mean = {seconds / simulated:.3f}")
    for stage in stages["stages"]:
        key = stage["stage"].replace(" ", "_")
        out.append(f"stage_{key}_runs = {stage['runs']}")
        out.append(f"stage_{key}_minutes = {stage['minutes']:.2f}")

    for result in results:
        for entry in sorted(result["constraints"], key=lambda e: (e["contour"], e["data_slew_ps"],
                                                                  e["clock_slew_ps"])):
            key = (f"{result['cell']}.{result['corner']}.{entry['contour']}"
                   f".d{entry['data_slew_ps']:g}.c{entry['clock_slew_ps']:g}")
            point = entry["point"]
            out.append(f"{key}.t0_ps = {entry['t0_ps']:.3f}")
            out.append(f"{key}.s_ind_ps = {entry['s_ind_ps']:.3f}")
            out.append(f"{key}.h_ind_ps = {entry['h_ind_ps']:.3f}")
            out.append(f"{key}.diagonal_point_ps = {point['setup_ps']:.3f}, {point['hold_ps']:.3f}")

    crosscheck = build / "check" / "crosscheck.json"
    for item in _read_json(crosscheck, "crosscheck report"):
        key = (f"crosscheck.{item['cell']}.{item['corner']}.{item['contour']}"
               f".d{item['data_slew_ps']:g}.c{item['clock_slew_ps']:g}")
        out.append(f"{key} = s_ind {item['s_ind_ps']:.3f} ps, batch deck {item['above']} at "
                   f"+{item['tolerance_ps']} ps and {item['below']} at -{item['tolerance_ps']} ps")

    report = _read_json(build / "signoff" / "utcorr-independent" / "report.json",
                        "signoff report")
    for corner in run["corners"]:
        for pattern in SIGNOFF_FIGURES:
            name = pattern.format(corner=corner)
            value = signoff_figure(report, name)
            if not math.isfinite(value):
                raise ReportError(f"signoff figure {name} is not finite")
            out.append(f"{name} = {value:.2f}")
    return out


def write(config, build, path):
    text = "\n".join(lines(config, build)) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
