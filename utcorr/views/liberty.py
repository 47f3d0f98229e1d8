# ------------------------------------------------------------------
# liberty.py : Liberty libraries written from stored results
# ------------------------------------------------------------------
import dataclasses
import functools
import json
import math
import re
from pathlib import Path

from utcorr import kit
from utcorr.views.conditions import ConditionError, judge_pin_arcs
from utcorr.views.contour_record import RecordError, check_record
from utcorr.views.contour_record import missed as missed_contours
from utcorr.views.mapping import CONTOURS, KINDS, constraint_positions, timing_type

RESULTS_FORMAT = 1
VARIANTS = {"contour":     "utcorr_seq_{corner}",
            "independent": "utcorr_seq_independent_{corner}",
            "comb":        "utcorr_comb_{corner}"}
SEQUENTIAL_VARIANTS = ("contour", "independent")
CONSTRAINT_SLEWS = 3
POWER_PIN = "VDD"
GROUND_PIN = "VSS"

POINT_RULES = {
    "diagonal": "equal margins over the independent values (s - s_ind = h - h_ind)",
    "knee":     "least s + h on the traced contour",
}
DIRECTIONS = ("input", "output")
DELAY_TIMING_TYPES = ("rising_edge", "falling_edge", "combinational")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RUN_COUNTS = ("t0", "s_ind", "h_ind", "point")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CONDITION = re.compile(r"[A-Za-z0-9_!&|*+^() ]+")
SDF_CONDITION = re.compile(r"[A-Za-z0-9_!&|~=' ()]+")

TIME_SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAPACITANCE_FARADS = {"ff": 1e-15, "pf": 1e-12}
POWER_WATTS = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}


class ResultsError(ValueError):
    pass


# ------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------

class _Checker:
    def __init__(self, source):
        self.source = source

    def fail(self, key, message):
        raise ResultsError(f"results {self.source}: {key}: {message}")

    def field(self, mapping, key, where):
        name = f"{where}.{key}" if where else key
        if not isinstance(mapping, dict):
            self.fail(where or "top level", "is not an object")
        if key not in mapping:
            self.fail(name, "missing")
        return name, mapping[key]

    def number(self, mapping, key, where, least=None, above=None):
        name, value = self.field(mapping, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(name, f"not a number: {value!r}")
        if not math.isfinite(value):
            self.fail(name, f"not finite: {value!r}")
        if least is not None and value < least:
            self.fail(name, f"{value} is below {least}")
        if above is not None and value <= above:
            self.fail(name, f"{value} is not above {above}")
        return value

    def text(self, mapping, key, where, allowed=None):
        name, value = self.field(mapping, key, where)
        if not isinstance(value, str) or not value.strip():
            self.fail(name, f"not a non-empty string: {value!r}")
        if allowed is not None and value not in allowed:
            self.fail(name, f"{value!r} is not one of {', '.join(allowed)}")
        return value

    def items(self, mapping, key, where, kind):
        name, value = self.field(mapping, key, where)
        if not isinstance(value, kind):
            self.fail(name, f"not a {'list' if kind is list else 'object'}")
        if not value:
            self.fail(name, "empty")
        return name, value

    def index(self, mapping, key, where):
        name, points = self.items(mapping, key, where, list)
        if len(points) < 2:
            self.fail(name, "needs at least 2 points")
        for position, point in enumerate(points):
            if isinstance(point, bool) or not isinstance(point, (int, float)) \
                    or not math.isfinite(point) or point <= 0.0:
                self.fail(f"{name}[{position}]", f"not a finite positive number: {point!r}")
            if position and point <= points[position - 1]:
                self.fail(f"{name}[{position}]", "index not strictly increasing")
        return points

    def table(self, mapping, key, where, rows, columns):
        name, table = self.field(mapping, key, where)
        if not isinstance(table, list) or len(table) != rows:
            self.fail(name, f"needs {rows} rows of {columns} values")
        for row_number, row in enumerate(table):
            if not isinstance(row, list) or len(row) != columns:
                self.fail(f"{name}[{row_number}]", f"needs {columns} values")
            for column, value in enumerate(row):
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    self.fail(f"{name}[{row_number}][{column}]", f"not a finite number: {value!r}")
        return table


def check_results(data, source):
    check = _Checker(source)
    if not isinstance(data, dict):
        check.fail("top level", "is not an object")

    # Run identity
    name, value = check.field(data, "format", "")
    if value != RESULTS_FORMAT or isinstance(value, bool):
        check.fail(name, f"format {value!r} is not {RESULTS_FORMAT}")
    for key in ("cell", "corner", "run_id", "command"):
        check.text(data, key, "")
    check.number(data, "pushout_fraction", "", above=0.0)
    check.number(data, "glitch_bound_v", "", above=0.0)
    policy = check.text(data, "point_policy", "", allowed=tuple(POINT_RULES))

    # Pins
    _, pins = check.items(data, "pins", "", dict)
    for pin, info in pins.items():
        where = f"pins.{pin}"
        if not PIN_NAME.fullmatch(pin):
            check.fail(where, "is not a pin name")
        direction = check.text(info, "direction", where, allowed=DIRECTIONS)
        if direction == "input":
            check.number(info, "rise_capacitance_ff", where, above=0.0)
            check.number(info, "fall_capacitance_ff", where, above=0.0)

    # Leakage
    _, states = check.items(data, "leakage", "", list)
    for number, state in enumerate(states):
        where = f"leakage[{number}]"
        if not CONDITION.fullmatch(check.text(state, "when", where)):
            check.fail(f"{where}.when", "is not a Liberty boolean expression")
        check.number(state, "value_pw", where, least=0.0)

    # Delay arcs
    _, arcs = check.items(data, "delay", "", list)
    for number, arc in enumerate(arcs):
        where = f"delay[{number}]"
        for key in ("pin", "related_pin"):
            check.text(arc, key, where, allowed=tuple(pins))
        check.text(arc, "timing_type", where, allowed=DELAY_TIMING_TYPES)
        check.text(arc, "timing_sense", where, allowed=TIMING_SENSES)
        if "when" in arc or "sdf_cond" in arc:
            if not CONDITION.fullmatch(check.text(arc, "when", where)):
                check.fail(f"{where}.when", "is not a Liberty boolean expression")
            if not SDF_CONDITION.fullmatch(check.text(arc, "sdf_cond", where)):
                check.fail(f"{where}.sdf_cond", "is not an SDF condition")
        rows = len(check.index(arc, "index_1", where))
        columns = len(check.index(arc, "index_2", where))
        for key in DELAY_TABLES:
            check.table(arc, key, where, rows, columns)

    # Constraint entries
    name, entries = check.field(data, "constraints", "")
    if not isinstance(entries, list):
        check.fail(name, "not a list")
    if not entries and any(arc["timing_type"] != "combinational" for arc in arcs):
        check.fail(name, "empty, and only results whose every delay arc is combinational may "
                         "hold no constraint")
    for number, entry in enumerate(entries):
        where = f"constraints[{number}]"
        for key in ("pin", "related_pin"):
            check.text(entry, key, where, allowed=tuple(pins))
        check.text(entry, "reference_edge", where, allowed=("rise", "fall"))
        check.text(entry, "contour", where, allowed=CONTOURS)
        for key in ("data_slew_ps", "clock_slew_ps", "t0_ps", "generous_ps"):
            check.number(entry, key, where, above=0.0)
        for key in ("s_ind_ps", "h_ind_ps"):
            check.number(entry, key, where)
        name, point = check.field(entry, "point", where)
        check.text(point, "policy", name, allowed=(policy,))
        check.number(point, "setup_ps", name)
        check.number(point, "hold_ps", name)
        name, runs = check.items(entry, "runs", where, dict)
        for key in RUN_COUNTS:
            count_name, count = check.field(runs, key, name)
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                check.fail(count_name, f"not a run count: {count!r}")

    # Traced contours
    if "contours" in data:
        _, records = check.items(data, "contours", "", list)
        for number, record in enumerate(records):
            try:
                check_record(record, f"contours[{number}]")
            except RecordError as error:
                raise ResultsError(f"results {source}: {error}") from None

            # the gates judge the point that the library writes
            where = f"contours[{number}]"
            entry = [e for e in entries if e["contour"] == record["contour"]
                     and float(e["data_slew_ps"]) == float(record["data_slew_ps"])
                     and float(e["clock_slew_ps"]) == float(record["clock_slew_ps"])]
            if len(entry) != 1:
                check.fail(where, f"has {len(entry)} constraint entries of its slew pair, not 1")
            for key in ("s_ind_ps", "h_ind_ps", "generous_ps", "t0_ps"):
                if entry and entry[0][key] != record[key]:
                    check.fail(where, f"{key} {record[key]!r} is not the constraint entry's "
                                      f"{entry[0][key]!r}")
            if entry and entry[0]["point"] != record["point"]:
                check.fail(where, f"point {record['point']!r} is not the written point "
                                  f"{entry[0]['point']!r}")
    return data


def read_results(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"results file {path}: cannot be read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResultsError(
            f"results file {path}: not valid JSON ({error.msg} at line {error.lineno})") from error
    return check_results(data, f"file {path}")


# ------------------------------------------------------------------
# Units
# ------------------------------------------------------------------

def unit_scale(text, units, what):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*", str(text))
    if not match or match.group(2).lower() not in units or float(match.group(1)) <= 0.0:
        raise ValueError(f"{what} {text!r} cannot be converted (known units: {', '.join(units)})")
    return float(match.group(1)) * units[match.group(2).lower()]


class _Quantity:
    # A header unit coarser than the stored one gets more decimals, so that
    # every value keeps the 4 decimals of its stored unit (ps, fF, pW).
    def __init__(self, stored, header_unit):
        self.factor = stored / header_unit
        self.decimals = 4 + max(0, math.ceil(-math.log10(self.factor) - 1e-9))

    def text(self, value):
        text = f"{value * self.factor:.{self.decimals}f}"
        return text.lstrip("-") if float(text) == 0.0 else text

    def row(self, values):
        return ", ".join(self.text(value) for value in values)


class _Units:
    def __init__(self, header):
        self.time = _Quantity(1e-12, unit_scale(header.time_unit, TIME_SECONDS, "time_unit"))
        load_scale, load_unit = header.capacitive_load_unit
        self.load = _Quantity(1e-15, unit_scale(f"{load_scale}{load_unit}", CAPACITANCE_FARADS,
                                                 "capacitive_load_unit"))
        self.power = _Quantity(1e-12, unit_scale(header.leakage_power_unit, POWER_WATTS,
                                                  "leakage_power_unit"))


# ------------------------------------------------------------------
# Text output
# ------------------------------------------------------------------

class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _plain(number):
    return f"{number:.10g}"


def _table(text, name, template, index_1, index_2, rows, quantity):
    text.open(f"{name} ({template})")
    text.line(f'index_1 ("{index_1}");')
    text.line(f'index_2 ("{index_2}");')
    text.line("values ( \\")
    for number, row in enumerate(rows):
        text.line(f'  "{quantity.row(row)}"' + (", \\" if number < len(rows) - 1 else " \\"))
    text.line(");")
    text.close()


# ------------------------------------------------------------------
# Shipped area
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _shipped_text(path):
    try:
        return kit.liberty_text(path)
    except kit.KitError as error:
        raise ValueError(f"shipped Liberty {error}") from error


def shipped_area(cell_name, corner):
    # Area is a scalar of the cell group, not a table, and no bench measures
    # it, so it is taken from the shipped library of the same flavour and corner.
    return _area_in(kit.seq_liberty(kit.flavour_of(cell_name), corner), cell_name)


def shipped_comb_area(cell_name, corner):
    return _area_in(kit.comb_liberty(cell_name, corner), cell_name)


def _area_in(path, cell_name):
    text = _shipped_text(str(path))
    library = re.search(r"^\s*library\s*\(\s*([^)\s]+)\s*\)", text, re.MULTILINE)
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell_name)}\"?\s*\)\s*\{{", text,
                      re.MULTILINE)
    if not library or not start:
        raise ValueError(f"shipped Liberty {path} has no cell ({cell_name})")
    following = re.search(r"^\s*cell\s*\(", text[start.end():], re.MULTILINE)
    group = text[start.end():start.end() + following.start()] if following else text[start.end():]
    # the INVBUF libraries end the area line without a semicolon
    area = re.search(r"^\s*area\s*:\s*([^;\n]*?)\s*(?:;|$)", group, re.MULTILINE)
    try:
        value = float(area.group(1)) if area else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"shipped Liberty {path}: cell ({cell_name}) has no usable area")
    return library.group(1), value


# ------------------------------------------------------------------
# Constraint arcs
# ------------------------------------------------------------------

def _constraint_value(entry, variant, kind):
    if variant == "contour":
        return entry["point"][f"{kind}_ps"]
    return entry["s_ind_ps" if kind == "setup" else "h_ind_ps"]


def _constraint_arcs(results, cell, variant, source, left_out=()):
    groups = {}
    for number, entry in enumerate(results["constraints"]):
        arc = (entry["pin"], entry["related_pin"], entry["reference_edge"])
        position = (entry["data_slew_ps"], entry["clock_slew_ps"], entry["contour"])
        group = groups.setdefault(arc, {})
        if position in group:
            raise ResultsError(f"results {source}: constraints[{number}]: repeats {arc[0]} "
                               f"data slew {position[0]} ps, clock slew {position[1]} ps, "
                               f"contour {position[2]}")
        group[position] = entry

    catalogue_arcs = {(arc["pin"], arc["related_pin"]): arc for arc in cell.arcs}
    arcs = []
    for (pin, related_pin, reference_edge), group in groups.items():
        name = f"arc {pin} to {related_pin} of {cell.name}"
        if (pin, related_pin) not in catalogue_arcs:
            raise ResultsError(f"results {source}: {name} is not in the cell catalogue")
        if catalogue_arcs[(pin, related_pin)].get("when"):
            raise ValueError(f"{name} needs a when condition, which the Liberty writer "
                             "does not write yet")
        if related_pin != cell.reference_pin or reference_edge != cell.reference_edge:
            raise ResultsError(f"results {source}: {name} is referenced to {related_pin} "
                               f"{reference_edge}, the catalogue gives {cell.reference_pin} "
                               f"{cell.reference_edge}")

        data_slews = sorted({position[0] for position in group})
        clock_slews = sorted({position[1] for position in group})
        if len(data_slews) < CONSTRAINT_SLEWS or len(clock_slews) < CONSTRAINT_SLEWS:
            raise ResultsError(
                f"results {source}: {name} has {len(data_slews)} data slews and "
                f"{len(clock_slews)} clock slews, at least {CONSTRAINT_SLEWS} of each are "
                "needed")
        for data_slew in data_slews:
            for clock_slew in clock_slews:
                for contour in CONTOURS:
                    if (data_slew, clock_slew, contour) not in group:
                        raise ResultsError(
                            f"results {source}: {name} has no entry for data slew {data_slew} "
                            f"ps, clock slew {clock_slew} ps, contour {contour}")

        # Table positions
        tables = {kind: {} for kind in KINDS}
        for contour in CONTOURS:
            if contour in left_out:
                continue
            for kind, position in constraint_positions(contour).items():
                tables[kind][position] = [
                    [_constraint_value(group[(data_slew, clock_slew, contour)], variant, kind)
                     for clock_slew in clock_slews]
                    for data_slew in data_slews]
        arcs.append({"pin": pin, "related_pin": related_pin, "reference_edge": reference_edge,
                     "data_slews": data_slews, "clock_slews": clock_slews, "tables": tables,
                     "group": group})
    return arcs


# ------------------------------------------------------------------
# Written tables
# ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values:  tuple


def written_tables(result, cell, variant):
    """Delay and constraint tables of one cell as the writer puts them into the library,
    keyed by pin, related pin, timing type, table name and sdf_cond ("" for none) (ps, fF)."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown Liberty variant {variant!r}")
    source = f"{result['cell']} at {result['corner']}"
    check_results(result, source)
    if result["cell"] != cell.name:
        raise ResultsError(f"results {source}: not of cell {cell.name}")
    missed = missed_contours(result) if variant == "contour" else []
    arcs = _constraint_arcs(result, cell, variant, source, {record["contour"] for record in missed})

    if cell.klass == "combinational":
        _comb_arcs(result, cell, source)
    tables = {}
    for arc in result["delay"]:
        for name in ("cell_rise", "cell_fall"):
            key = (arc["pin"], arc["related_pin"], arc["timing_type"], name,
                   arc.get("sdf_cond", ""))
            if key in tables:
                raise ResultsError(f"results {source}: the {arc['related_pin']} to "
                                   f"{arc['pin']} arc {key[4] or 'without a condition'} is "
                                   "given twice")
            tables[key] = Table(tuple(arc["index_1"]), tuple(arc["index_2"]),
                                tuple(tuple(row) for row in arc[name]))
    for arc in arcs:
        for kind in KINDS:
            for position, rows in arc["tables"][kind].items():
                key = (arc["pin"], arc["related_pin"], timing_type(kind, arc["reference_edge"]),
                       position, "")
                tables[key] = Table(tuple(arc["data_slews"]), tuple(arc["clock_slews"]),
                                    tuple(tuple(row) for row in rows))
    return tables


# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

def library_name(variant, corner):
    if variant not in VARIANTS:
        raise ValueError(f"unknown Liberty variant {variant!r}, expected one of "
                         f"{', '.join(VARIANTS)}")
    if corner not in kit.CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(kit.CORNERS)}")
    return VARIANTS[variant].format(corner=corner)


def _template_names(grids, prefix):
    names = {}
    for grid in grids:
        if grid in names:
            continue
        base = f"{prefix}_{len(grid[0])}x{len(grid[1])}"
        taken = sum(1 for name in names.values() if name == base or name.startswith(base + "_"))
        names[grid] = base if not taken else f"{base}_{taken + 1}"
    return names


def _shared(results, key):
    values = {result[key] for result in results}
    if len(values) != 1:
        listed = ", ".join(f"{result['cell']} {result[key]}" for result in results)
        raise ValueError(f"results of one library differ in {key}: {listed}")
    return values.pop()


def _checked(results, corner, catalogue):
    """Each results file of one library, checked against its corner and its catalogue pins,
    with its name in messages and its cell."""
    seen = set()
    for number, result in enumerate(results):
        check_results(result, f"entry {number}")
        source = f"entry {number} ({result['cell']})"
        if result["corner"] != corner:
            raise ResultsError(f"results {source}: corner {result['corner']} in library of "
                               f"corner {corner}")
        if result["cell"] in seen:
            raise ResultsError(f"results {source}: cell given twice")
        seen.add(result["cell"])
        cell = catalogue.cell(result["cell"])
        expected = {pin: "input" for pin in cell.inputs} | {pin: "output" for pin in cell.outputs}
        found = {pin: info["direction"] for pin, info in result["pins"].items()}
        if found != expected:
            raise ResultsError(f"results {source}: pins {found} differ from the catalogue's "
                               f"{expected}")
        yield source, result, cell


def write_library(results, variant, corner, header, catalogue, out_path, comment_lines):
    if variant not in SEQUENTIAL_VARIANTS:
        raise ValueError(f"variant {variant!r} is not a sequential variant "
                         f"({', '.join(SEQUENTIAL_VARIANTS)})")
    name = library_name(variant, corner)
    if not results:
        raise ValueError(f"library {name} has no cells")
    units = _Units(header)
    for power_name in (POWER_PIN, GROUND_PIN):
        if power_name not in header.voltage_map:
            raise ValueError(f"header of {header.library} has no voltage_map for {power_name}")

    # Cells and their results
    cells = []
    left = []
    for source, result, cell in _checked(results, corner, catalogue):
        if not cell.ff:
            raise ValueError(f"cell {cell.name} has no ff group in the catalogue, and this "
                             "writer holds flip-flops only")
        missed = missed_contours(result) if variant == "contour" else []
        arcs = _constraint_arcs(result, cell, variant, source,
                                {record["contour"] for record in missed})
        library, area = shipped_area(cell.name, corner)
        cells.append((result, cell, arcs, library, area))
        for record in missed:
            positions = constraint_positions(record["contour"])
            left.append(f"{cell.name}: left out, setup {positions['setup']} and hold "
                        f"{positions['hold']} of the {record['contour']} contour, which fails "
                        f"at data {_plain(record['data_slew_ps'])} ps, clock "
                        f"{_plain(record['clock_slew_ps'])} ps: "
                        + "; ".join(record["reasons"])
                        + ("" if record["worst"] is None else
                           f"; worst replay error {record['worst']['error_ps']:+.3f} ps at s* "
                           f"{record['worst']['setup_ps']:.3f} ps"))

    pushout = _shared(results, "pushout_fraction")
    glitch = _shared(results, "glitch_bound_v")
    policy = _shared(results, "point_policy")

    # Template names
    constraint_grids = [(tuple(arc["data_slews"]), tuple(arc["clock_slews"]))
                        for _, _, arcs, _, _ in cells for arc in arcs]
    delay_grids = [(tuple(arc["index_1"]), tuple(arc["index_2"]))
                   for result, _, _, _, _ in cells for arc in result["delay"]]
    constraint_templates = _template_names(constraint_grids, "constraint_template")
    delay_templates = _template_names(delay_grids, "delay_template")

    # Comment
    comment = [f"{name}: {variant} variant of the utcorr sequential cells",
               f"pushout fraction f {pushout:.4f}, glitch bound g {glitch:.4f} V"]
    if variant == "contour":
        comment.append(f"point policy {policy}: {POINT_RULES[policy]}")
    else:
        comment.append("independent values: s_ind is the least passing setup with hold G, "
                       "h_ind the least passing hold with setup G")
    for contour in CONTOURS:
        positions = constraint_positions(contour)
        comment.append(f"contour capturing a {'one' if contour == 'rise' else 'zero'}: setup to "
                       f"{positions['setup']}, hold to {positions['hold']}")
    for result, cell, arcs, _, _ in cells:
        comment.append(f"{cell.name}: run {result['run_id']}, command {result['command']}")
        if variant != "contour":
            continue
        for arc in arcs:
            for data_slew in arc["data_slews"]:
                for clock_slew in arc["clock_slews"]:
                    for contour in CONTOURS:
                        if not any(position in arc["tables"][kind]
                                   for kind, position in constraint_positions(contour).items()):
                            continue
                        entry = arc["group"][(data_slew, clock_slew, contour)]
                        comment.append(
                            f"{cell.name} {arc['pin']} data slew {_plain(data_slew)} ps, clock "
                            f"slew {_plain(clock_slew)} ps, contour {contour}: point setup "
                            f"{units.time.text(entry['point']['setup_ps'])} hold "
                            f"{units.time.text(entry['point']['hold_ps'])}, independent setup "
                            f"{units.time.text(entry['s_ind_ps'])} hold "
                            f"{units.time.text(entry['h_ind_ps'])} ({header.time_unit})")
    comment.extend(left)
    comment.extend(comment_lines)
    _check_comment(comment)

    # Header and templates
    text = _library_header(name, comment, header)
    for (data_slews, clock_slews), template in constraint_templates.items():
        text.open(f"lu_table_template ({template})")
        text.line("variable_1 : constrained_pin_transition;")
        text.line("variable_2 : related_pin_transition;")
        text.line(f'index_1 ("{units.time.row(data_slews)}");')
        text.line(f'index_2 ("{units.time.row(clock_slews)}");')
        text.close()
    _delay_template_groups(text, delay_templates, units)

    for result, cell, arcs, library, area in cells:
        _write_cell(text, result, cell, arcs, library, area, units,
                    constraint_templates, delay_templates)
    return _finish(text, out_path)


def _shared_header(cells, corner):
    """One header for cells whose shipped libraries agree in every value the file carries.

    The operating conditions take the corner's own name, because the SIMPLE library at ff
    names the same process, voltage and temperature FF_0.77_0 where the others say
    PVT_0P77V_0C.
    """
    first_result, _, first, first_library = cells[0][:4]
    for result, _, header, library in (entry[:4] for entry in cells[1:]):
        for field in dataclasses.fields(first):
            if field.name in ("library", "operating_conditions"):
                continue
            mine, theirs = getattr(first, field.name), getattr(header, field.name)
            if mine != theirs:
                raise ValueError(
                    f"shipped headers of the {corner} combinational cells differ in "
                    f"{field.name}: {first_result['cell']} in {first_library} has {mine!r}, "
                    f"{result['cell']} in {library} has {theirs!r}; one library cannot hold "
                    f"both")
    return dataclasses.replace(first,
                               operating_conditions=kit.CORNERS[corner].operating_conditions)


def _comb_arcs(result, cell, source):
    """Arcs of a gate by input pin. Two arcs from one pin are taken only when their whens are
    exclusive and together cover every side state in which the output follows the pin."""
    arcs = {}
    for number, arc in enumerate(result["delay"]):
        where = f"results {source}: delay[{number}]"
        if arc["timing_type"] != "combinational":
            raise ResultsError(f"{where}: timing_type {arc['timing_type']} in a "
                               "combinational cell")
        if arc["pin"] != cell.output or arc["related_pin"] not in cell.inputs:
            raise ResultsError(f"{where}: arc {arc['related_pin']} to {arc['pin']} is not an "
                               f"input to {cell.output}")
        sides = [pin for pin in cell.inputs if pin != arc["related_pin"]]
        states = arc.get("side_states", [])
        if not isinstance(states, list) or not all(
                isinstance(state, dict) and sorted(state) == sorted(sides)
                and all(level in (0, 1) and not isinstance(level, bool)
                        for level in state.values())
                for state in states):
            raise ResultsError(f"{where}: side_states {states!r} do not give each of "
                               f"{sides} a level of 0 or 1")
        arcs.setdefault(arc["related_pin"], []).append(arc)
    missing = [pin for pin in cell.inputs if pin not in arcs]
    if missing:
        raise ResultsError(f"results {source}: no delay arc from {', '.join(missing)}")

    # whens of each pin against the catalogue's function
    if cell.output not in cell.function:
        raise ResultsError(f"results {source}: the catalogue gives {cell.output} of {cell.name} "
                           "no function")
    try:
        function = kit.Function(cell.function[cell.output], cell.inputs, cell.name)
        for pin, found in arcs.items():
            judge_pin_arcs(function, cell.inputs, pin, found, f"results {source}")
    except (ConditionError, kit.KitError) as error:
        raise ResultsError(str(error)) from None
    return arcs


def write_comb_library(results, corner, catalogue, out_path, comment_lines):
    name = library_name("comb", corner)
    if not results:
        raise ValueError(f"library {name} has no cells")

    # Cells, their results and their shipped libraries
    cells = []
    for source, result, cell in _checked(results, corner, catalogue):
        if cell.klass != "combinational":
            raise ValueError(f"cell {cell.name} is of class {cell.klass}, and this writer holds "
                             "combinational cells only")
        if result["constraints"] or result.get("contours"):
            raise ResultsError(f"results {source}: a combinational cell has constraint "
                               "entries or contours")
        _comb_arcs(result, cell, source)
        header = kit.comb_header(cell.name, corner)
        library, area = shipped_comb_area(cell.name, corner)
        cells.append((result, cell, header, library, area))

    header = _shared_header(cells, corner)
    units = _Units(header)
    for power_name in (POWER_PIN, GROUND_PIN):
        if power_name not in header.voltage_map:
            raise ValueError(f"header of {header.library} has no voltage_map for {power_name}")
    delay_grids = [(tuple(arc["index_1"]), tuple(arc["index_2"]))
                   for result, *_ in cells for arc in result["delay"]]
    delay_templates = _template_names(delay_grids, "delay_template")

    # Comment
    libraries = sorted({header.library for _, _, header, _, _ in cells})
    comment = [f"{name}: utcorr combinational cells",
               f"header values as given by the shipped libraries {', '.join(libraries)}"]
    for result, cell, _, _, _ in cells:
        comment.append(f"{cell.name}: run {result['run_id']}, command {result['command']}")
        for arc in result["delay"]:
            states = arc.get("side_states") or []
            listed = ", ".join(" & ".join(("" if level else "!") + pin
                                          for pin, level in state.items())
                               for state in states)
            if arc.get("when"):
                comment.append(f"{cell.name} {arc['related_pin']} to {arc['pin']} when "
                               f"{arc['when']}: measured in the side state {listed} alone")
            elif any(states):
                comment.append(f"{cell.name} {arc['related_pin']} to {arc['pin']}: slowest of "
                               f"the side states {listed}")
    comment.extend(comment_lines)
    _check_comment(comment)

    text = _library_header(name, comment, header)
    _delay_template_groups(text, delay_templates, units)
    for result, cell, _, library, area in cells:
        _write_cell(text, result, cell, [], library, area, units, {}, delay_templates)
    return _finish(text, out_path)


def _check_comment(comment):
    for line in comment:
        if not isinstance(line, str) or "*/" in line or "\n" in line:
            raise ValueError(f"comment line {line!r} cannot go into a Liberty comment")


def _library_header(name, comment, header):
    text = _Text()
    text.open(f"library ({name})")
    text.line("/*")
    for line in comment:
        text.line("  " + line)
    text.line("*/")
    text.line("delay_model : table_lookup;")
    load_scale, load_unit = header.capacitive_load_unit
    text.line(f"capacitive_load_unit ({_plain(load_scale)},{load_unit});")
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
                "voltage_unit"):
        text.line(f'{key} : "{getattr(header, key)}";')
    for power_name, voltage in header.voltage_map.items():
        text.line(f"voltage_map ({power_name}, {_plain(voltage)});")
    for key in ("input_threshold_pct_fall", "input_threshold_pct_rise",
                "nom_process", "nom_temperature", "nom_voltage",
                "output_threshold_pct_fall", "output_threshold_pct_rise",
                "slew_derate_from_library",
                "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise"):
        text.line(f"{key} : {_plain(getattr(header, key))};")
    text.open(f"operating_conditions ({header.operating_conditions})")
    text.line(f"process : {_plain(header.process)};")
    text.line(f"temperature : {_plain(header.temperature)};")
    text.line(f"voltage : {_plain(header.voltage)};")
    text.close()
    text.line(f"default_operating_conditions : {header.operating_conditions};")
    return text


def _delay_template_groups(text, delay_templates, units):
    for (slews, loads), template in delay_templates.items():
        text.open(f"lu_table_template ({template})")
        text.line("variable_1 : input_net_transition;")
        text.line("variable_2 : total_output_net_capacitance;")
        text.line(f'index_1 ("{units.time.row(slews)}");')
        text.line(f'index_2 ("{units.load.row(loads)}");')
        text.close()


def _finish(text, out_path):
    text.close()
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(text.lines) + "\n")
    return out_path


# ------------------------------------------------------------------
# Cell group
# ------------------------------------------------------------------

def _write_cell(text, result, cell, arcs, library, area, units,
                constraint_templates, delay_templates):
    text.line()
    text.open(f"cell ({cell.name})")
    text.line(f"/* area as given by the shipped library {library} */")
    text.line(f"area : {_plain(area)};")

    # Supplies
    for power_name, power_type in ((POWER_PIN, "primary_power"), (GROUND_PIN, "primary_ground")):
        text.open(f"pg_pin ({power_name})")
        text.line(f"pg_type : {power_type};")
        text.line(f'voltage_name : "{power_name}";')
        text.close()

    # Leakage
    states = result["leakage"]
    mean = sum(state["value_pw"] for state in states) / len(states)
    text.line(f"cell_leakage_power : {units.power.text(mean)};")
    for state in states:
        text.open("leakage_power ()")
        text.line(f'when : "{state["when"]}";')
        text.line(f"value : {units.power.text(state['value_pw'])};")
        text.line(f"related_pg_pin : {POWER_PIN};")
        text.close()

    # State
    if cell.ff:
        first, second = cell.ff["state"]
        text.open(f"ff ({first},{second})")
        text.line(f'clocked_on : "{cell.ff["clocked_on"]}";')
        text.line(f'next_state : "{cell.ff["next_state"]}";')
        text.close()

    for pin, info in result["pins"].items():
        text.open(f"pin ({pin})")
        text.line(f"direction : {info['direction']};")
        if pin == cell.reference_pin:
            text.line("clock : true;")
        text.line(f"related_power_pin : {POWER_PIN};")
        text.line(f"related_ground_pin : {GROUND_PIN};")

        if info["direction"] == "input":
            rise = info["rise_capacitance_ff"]
            fall = info["fall_capacitance_ff"]
            text.line(f"capacitance : {units.load.text((rise + fall) / 2.0)};")
            text.line(f"rise_capacitance : {units.load.text(rise)};")
            text.line(f"fall_capacitance : {units.load.text(fall)};")
        else:
            if pin not in cell.function:
                raise ValueError(f"catalogue gives no function for output {pin} of {cell.name}")
            text.line(f'function : "{cell.function[pin]}";')

        # Delay arcs
        for arc in result["delay"]:
            if arc["pin"] != pin:
                continue
            template = delay_templates[(tuple(arc["index_1"]), tuple(arc["index_2"]))]
            slews = units.time.row(arc["index_1"])
            loads = units.load.row(arc["index_2"])
            text.open("timing ()")
            text.line(f'related_pin : "{arc["related_pin"]}";')
            text.line(f"timing_sense : {arc['timing_sense']};")
            text.line(f"timing_type : {arc['timing_type']};")
            if arc.get("when"):
                text.line(f'when : "{arc["when"]}";')
                text.line(f'sdf_cond : "{arc["sdf_cond"]}";')
            for table in DELAY_TABLES:
                _table(text, table, template, slews, loads, arc[table], units.time)
            text.close()

        # Constraint arcs
        for arc in arcs:
            if arc["pin"] != pin:
                continue
            template = constraint_templates[(tuple(arc["data_slews"]), tuple(arc["clock_slews"]))]
            data_slews = units.time.row(arc["data_slews"])
            clock_slews = units.time.row(arc["clock_slews"])
            for kind in KINDS:
                if not arc["tables"][kind]:
                    continue
                text.open("timing ()")
                text.line(f'related_pin : "{arc["related_pin"]}";')
                text.line(f"timing_type : {timing_type(kind, arc['reference_edge'])};")
                for position in ("rise_constraint", "fall_constraint"):
                    if position not in arc["tables"][kind]:
                        continue
                    _table(text, position, template, data_slews, clock_slews,
                           arc["tables"][kind][position], units.time)
                text.close()
        text.close()
    text.close()
