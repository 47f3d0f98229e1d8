# ------------------------------------------------------------------
# reference.py : own tables against the kit's and ngspice
# ------------------------------------------------------------------
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from utcorr.report.inputs import ReportError, signoff_figure

HEADER      = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
CONSTRAINTS = ("rise_constraint", "fall_constraint")
DELAYS      = ("cell_rise", "cell_fall")
SLEWS       = ("rise_transition", "fall_transition")
TABLES      = CONSTRAINTS + DELAYS + SLEWS
KINDS       = {"delay": DELAYS, "slew": SLEWS}
FIGURE      = "kit_median_error_{corner}_constraints_pct"
TABLE_NAME  = re.compile(r"reference\.(.+)\.csv")

# histogram bins, ps
BINS = {
    "rise_constraint": np.linspace(-10.0, 10.0, 41),
    "fall_constraint": np.linspace(-10.0, 10.0, 41),
    "delay":           np.linspace(-20.0, 20.0, 41),
    "slew":            np.linspace(-20.0, 20.0, 41),
    "ngspice_delay":   np.linspace(-5.0, 5.0, 41),
    "ngspice_slew":    np.linspace(-5.0, 5.0, 41),
}
COLOURS = {"rise_constraint": "tab:blue", "fall_constraint": "tab:orange",
           "delay": "tab:green", "slew": "tab:purple",
           "ngspice_delay": "tab:green", "ngspice_slew": "tab:purple"}
LABELS  = {"ngspice_delay": "delay", "ngspice_slew": "slew"}


@dataclass(frozen=True)
class Entry:
    cell:        str
    arc:         str
    timing_type: str
    table:       str
    index:       str
    own_ps:      float
    kit_ps:      float
    line:        int

    @property
    def error_ps(self):
        return self.own_ps - self.kit_ps


@dataclass(frozen=True)
class Comparison:
    lines:  list    # report lines, key = value
    errors: dict    # series to its errors, ps
    counts: dict    # series to its counts in BINS


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(text, field, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{where}: {field} {text!r} is not a finite number")
    return value


def _entry(row, where, line):
    if len(row) != len(HEADER):
        raise ReportError(f"{where}: {len(row)} fields, not {len(HEADER)}")
    fields = dict(zip(HEADER, row))
    for name in ("cell", "arc", "timing_type", "index"):
        if not fields[name].strip():
            raise ReportError(f"{where}: {name} is empty")
    if fields["table"] not in TABLES:
        raise ReportError(f"{where}: table {fields['table']!r} is not one of {', '.join(TABLES)}")
    own = _number(fields["own_ps"], "own_ps", where)
    kit = _number(fields["kit_ps"], "kit_ps", where)
    if not math.isfinite(own - kit):
        raise ReportError(f"{where}: own_ps less kit_ps is not a finite number")
    return Entry(fields["cell"], fields["arc"], fields["timing_type"], fields["table"],
                 fields["index"], own, kit, line)


def read_table(path):
    """Entries of signoff's reference.CORNER.csv, refused at the first row that is not whole."""
    path = Path(path)
    entries = []
    seen = {}
    try:
        with path.open(newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header != HEADER:
                found = ",".join(header) if header else "missing"
                raise ReportError(f"reference table {path} line 1: header {found} is not "
                                  f"{','.join(HEADER)}")
            for row in reader:
                line = reader.line_num
                entry = _entry(row, f"reference table {path} line {line}", line)
                key = (entry.cell, entry.arc, entry.timing_type, entry.table, entry.index)
                if key in seen:
                    raise ReportError(f"reference table {path} line {line}: repeats the entry "
                                      f"of line {seen[key]}")
                seen[key] = line
                entries.append(entry)
    except OSError as error:
        raise ReportError(f"reference table {path} cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise ReportError(f"reference table {path} is not text ({error.reason})") from None
    except csv.Error as error:
        raise ReportError(f"reference table {path} line {reader.line_num}: {error}") from None

    if not any(entry.table in CONSTRAINTS for entry in entries):
        raise ReportError(f"reference table {path} holds no {' or '.join(CONSTRAINTS)} row in "
                          f"its {len(entries) + 1} lines")
    return entries


def constraint_figure(report, corner):
    """signoff's median constraint error of a corner, in percent."""
    name = FIGURE.format(corner=corner)
    value = signoff_figure(report, name)
    if not math.isfinite(value):
        raise ReportError(f"signoff figure {name} is not finite")
    return name, value


def ngspice_errors(report, corner):
    """table_ps less ngspice_ps of every delay and slew item of signoff's arc check at a corner."""
    errors = {kind: [] for kind in KINDS}
    checks = report.get("checks")
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if arcs is None:
        raise ReportError("signoff report holds no arcs check, so delay and slew against "
                          "ngspice cannot be drawn")
    items = arcs.get("items") if isinstance(arcs, dict) else None
    if not isinstance(items, list):
        raise ReportError("signoff arc check holds no list of items")

    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise ReportError(f"signoff arc item {item!r} has no name")
        parts = name.split("/")
        kind = parts[2] if len(parts) >= 4 else None
        if kind not in KINDS:
            if "table_ps" in item or "ngspice_ps" in item:
                raise ReportError(f"signoff arc item {name} carries table_ps or ngspice_ps "
                                  f"but is no delay or slew item")
            continue
        if parts[1] != corner:
            continue

        table = item.get("table_ps")
        ngspice = item.get("ngspice_ps")
        if not _finite(table):
            raise ReportError(f"signoff arc item {name}: table_ps {table!r} is not a finite "
                              f"number")
        if not (isinstance(ngspice, list) and len(ngspice) == 2 and all(map(_finite, ngspice))):
            raise ReportError(f"signoff arc item {name}: ngspice_ps {ngspice!r} is not a list "
                              f"of two finite numbers")

        # signoff gives two ngspice results per item. The error against the further one is
        # kept so that a spread between them shows in the histogram.
        errors[kind].append(max((table - value for value in ngspice), key=abs))
    return errors


# ------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------

def histogram(errors, bins):
    """Counts in fixed bins. An error beyond the outer edges is counted in the end bin."""
    counts, _ = np.histogram(np.clip(np.asarray(errors, dtype=float), bins[0], bins[-1]), bins)
    return counts


def _median(errors):
    return float(np.median(np.abs(errors))) if errors else None


def _entries(errors):
    return "1 entry" if len(errors) == 1 else f"{len(errors)} entries"


def _median_text(errors):
    median = _median(errors)
    return "none" if median is None else f"{median:.3f} ps"


def _stacked(axes, series, counts, errors):
    bins = BINS[series[0]]
    bottom = np.zeros(len(bins) - 1)
    for name in series:
        axes.bar(bins[:-1], counts[name], width=np.diff(bins), bottom=bottom, align="edge",
                 color=COLOURS[name], edgecolor="white", linewidth=0.5,
                 label=f"{LABELS.get(name, name)} ({_entries(errors[name])})")
        bottom += counts[name]
    axes.axvline(0.0, color="black", linestyle="--", linewidth=1.0, label="zero error")
    axes.set_xlim(bins[0], bins[-1])
    axes.set_ylim(0.0, max(bottom.max(), 1.0) * 1.35)
    axes.set_ylabel("Table entries")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.legend(loc="best", fontsize="small")


def _save(figure, path):
    FigureCanvasAgg(figure)
    figure.savefig(path, dpi=100)
    return path


def draw_constraints(path, corner, errors, counts, percent):
    # Constraint errors are drawn in ps because the kit's constraint tables pass through zero,
    # where an error in percent is undefined.
    both = errors["rise_constraint"] + errors["fall_constraint"]
    figure = Figure(figsize=(7.0, 4.5))
    axes = figure.add_subplot()
    _stacked(axes, CONSTRAINTS, counts, errors)
    axes.set_xlabel("Error, own minus kit (ps)")
    axes.set_title(f"Constraint tables at {corner}, own against the kit's\n"
                   f"median error {percent:.2f} % (signoff), {_median_text(both)} over "
                   f"{_entries(both)}", fontsize="medium")
    figure.text(0.99, 0.01, f"errors beyond {BINS['rise_constraint'][-1]:g} ps either way are "
                f"counted in the end bins", ha="right", va="bottom", fontsize="x-small")
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    return _save(figure, path)


def draw_delay_slew(path, corner, errors, counts):
    figure = Figure(figsize=(7.0, 7.0))
    kit, ngspice = figure.subplots(2, 1)

    _stacked(kit, ("delay", "slew"), counts, errors)
    kit.set_xlabel("Error, own minus kit (ps)")
    kit.set_title(f"Own tables against the kit's: median {_median_text(errors['delay'])} "
                  f"delay, {_median_text(errors['slew'])} slew", fontsize="medium")

    _stacked(ngspice, ("ngspice_delay", "ngspice_slew"), counts, errors)
    ngspice.set_xlabel("Error, table minus ngspice (ps)")
    ngspice.set_title(f"Own tables against ngspice in signoff: median "
                      f"{_median_text(errors['ngspice_delay'])} delay, "
                      f"{_median_text(errors['ngspice_slew'])} slew", fontsize="medium")

    figure.suptitle(f"Delay and slew tables at {corner}")
    figure.text(0.99, 0.01, "errors beyond the outer edges are counted in the end bins",
                ha="right", va="bottom", fontsize="x-small")
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))
    return _save(figure, path)


# ------------------------------------------------------------------
# Report lines
# ------------------------------------------------------------------

def _median_line(key, errors, what):
    if not errors:
        raise ReportError(f"{key}: no entries to compare")
    return f"{key} = {_median(errors):.3f} over {_entries(errors)}, {what}"


def compare(csv_path, report, corner, out_dir):
    """Histograms of own tables against the kit's and ngspice, from signoff's reference table
    and its loaded report.json, and their report lines."""
    csv_path = Path(csv_path)
    named = TABLE_NAME.fullmatch(csv_path.name)
    if named and named.group(1) != corner:
        raise ReportError(f"reference table {csv_path} is not of corner {corner}")

    # every input checked before any file is written
    entries = read_table(csv_path)
    figure_name, percent = constraint_figure(report, corner)
    against_ngspice = ngspice_errors(report, corner)

    # errors of each series
    errors = {table: [entry.error_ps for entry in entries if entry.table == table]
              for table in CONSTRAINTS}
    for kind, tables in KINDS.items():
        errors[kind] = [entry.error_ps for entry in entries if entry.table in tables]
        errors[f"ngspice_{kind}"] = against_ngspice[kind]
    counts = {series: histogram(values, BINS[series]) for series, values in errors.items()}

    # pictures
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    constraints_png = draw_constraints(out_dir / f"reference_{corner}_constraints.png", corner,
                                       errors, counts, percent)
    delay_slew_png = draw_delay_slew(out_dir / f"reference_{corner}_delay_slew.png", corner,
                                     errors, counts)

    # report lines
    prefix = f"reference.{corner}"
    both = errors["rise_constraint"] + errors["fall_constraint"]
    lines = [
        f"{prefix}.constraints.median_error_pct = {percent:.2f} (signoff figure {figure_name})",
        _median_line(f"{prefix}.constraints.median_error_ps", both, "own minus kit"),
        f"{prefix}.constraints.histogram = {constraints_png.name}",
        _median_line(f"{prefix}.delay.median_error_ps", errors["delay"], "own minus kit"),
        _median_line(f"{prefix}.slew.median_error_ps", errors["slew"], "own minus kit"),
        _median_line(f"{prefix}.delay.ngspice_median_error_ps", errors["ngspice_delay"],
                     "table minus ngspice"),
        _median_line(f"{prefix}.slew.ngspice_median_error_ps", errors["ngspice_slew"],
                     "table minus ngspice"),
        f"{prefix}.delay_slew.histogram = {delay_slew_png.name}",
    ]
    return Comparison(lines, errors, counts)
