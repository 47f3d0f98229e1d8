# ------------------------------------------------------------------
# compare.py : SDF and Verilog views against the written Liberty
# ------------------------------------------------------------------
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from utcorr import kit
from utcorr.views.liberty import CAPACITANCE_FARADS, TIME_SECONDS, Table, unit_scale
from utcorr.views.lookup import TableError, lookup
from utcorr.views.model_reader import ModelError, read_model
from utcorr.views.sdf import ViewError

# The comparison spells out the format's own names and orders, so that a fault in a constant
# of the writers cannot agree with itself here.
TOLERANCE_PS      = 0.01
VOLTAGE_TOLERANCE = 1e-6
CORNER_ORDER      = ("ff", "tt", "ss")      # min, typ and max positions of a triple
SDF_VERSION       = "3.0"
SDF_TIMESCALE     = "1ps"
KINDS             = ("setup", "hold")
EDGE_OF_WORD      = {"posedge": "rise", "negedge": "fall"}
WORD_OF_EDGE      = {"rise": "posedge", "fall": "negedge"}
CLOCKED_TYPES     = {"rising_edge": "rise", "falling_edge": "fall"}
CONSTRAINT_TYPES  = {"setup_rising":  ("setup", "rise"), "hold_rising":  ("hold", "rise"),
                     "setup_falling": ("setup", "fall"), "hold_falling": ("hold", "fall")}
DELAY_TABLES      = {"rise": "cell_rise", "fall": "cell_fall"}
TABLE_NAMES       = ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint")
TABLE_AXES        = {"cell": ("input_net_transition", "total_output_net_capacitance"),
                     "constraint": ("constrained_pin_transition", "related_pin_transition")}
COND_TERM         = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*")


def delay_specparam(related_pin, pin, edge, condition=""):
    return f"tpd_{related_pin}_{pin}_{edge}{_condition_suffix(condition)}"


def _condition_suffix(condition):
    """Specparam suffix of an sdf_cond such as B == 1'b0 (_B0); None where the sdf_cond is not
    a conjunction of such terms."""
    suffix = ""
    for term in condition.split("&&") if condition else []:
        match = COND_TERM.fullmatch(term)
        if not match:
            return None
        suffix += f"_{match.group(1)}{match.group(2)}"
    return suffix


def _spaced(text):
    return " ".join(str(text).split())


def _cond_text(condition):
    return repr(condition) if condition else "none"


def check_specparam(kind, pin, data_edge):
    return f"t{kind}_{pin}_{data_edge}"


@dataclass
class LibertyCell:
    name:       str
    source:     str
    clocked_on: str | None = None
    tables:     dict = field(default_factory=dict)   # (pin, related, type, table, sdf_cond)


@dataclass
class Verdict:
    """What one comparison found: failures, notes and the values it compared."""
    failures:   list = field(default_factory=list)
    notes:      list = field(default_factory=list)
    compared:   int = 0
    worst_ps:   float = 0.0
    worst_what: str = ""

    def fail(self, message):
        self.failures.append(message)

    def value(self, what, written, expected):
        self.compared += 1
        difference = abs(written - expected)
        if difference > self.worst_ps or not self.worst_what:
            self.worst_ps, self.worst_what = difference, what
        if difference > TOLERANCE_PS:
            self.fail(f"{what}: written {written:.4f} ps, Liberty {expected:.4f} ps, "
                      f"{difference:.4f} ps apart")


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

def _reason(error):
    return getattr(error, "strerror", None) or str(error)


def _text(value):
    return str(value).strip().strip('"')


def _index(group, name):
    try:
        values = group.get_array(name)
    except Exception:
        return None
    return None if values is None else [float(value) for value in values[0]]


def _templates(library, path):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        variables = tuple(_text(group[key]) if group[key] is not None else None
                          for key in ("variable_1", "variable_2"))
        templates[group.args[0]] = (variables, _index(group, "index_1"), _index(group, "index_2"))
    return templates


def _oriented(table, templates, axes, scales, where):
    """Index and values of a table in the order of axes, whatever the template's order."""
    if not table.args or table.args[0] not in templates:
        raise ViewError(f"{where}: template {table.args[:1]} is not defined in the library")
    variables, *indices = templates[table.args[0]]
    if sorted(variables, key=str) != sorted(axes):
        raise ViewError(f"{where}: template variables {variables}, not {axes}")
    first, second = [_index(table, name) or default
                     for name, default in zip(("index_1", "index_2"), indices)]
    if first is None or second is None:
        raise ViewError(f"{where}: no index_1 or index_2 in the table or its template")
    try:
        rows = table.get_array("values").tolist()
    except Exception as error:
        raise ViewError(f"{where}: values cannot be read ({error})") from None
    if variables != axes:
        first, second = second, first
        rows = [list(column) for column in zip(*rows)]
    scale_1, scale_2 = (scales[axis] for axis in axes)
    return Table(tuple(value * scale_1 for value in first),
                 tuple(value * scale_2 for value in second),
                 tuple(tuple(value * scales["time"] for value in row) for row in rows))


def read_liberty(paths):
    """Cells of the given Liberty files, their ff clock and their delay and constraint tables
    in ps and fF, each table ordered as its template's variables say."""
    cells = {}
    for path in paths:
        path = Path(path)
        try:
            library = parse_liberty(path.read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise ViewError(f"Liberty {path}: cannot be read ({_reason(error)})") from None
        except Exception as error:
            raise ViewError(f"Liberty {path}: cannot be parsed ({error})") from None
        try:
            time = unit_scale(_text(library["time_unit"]), TIME_SECONDS, "time_unit") / 1e-12
            (scale, unit), = library.get_attributes("capacitive_load_unit")
            load = unit_scale(f"{scale}{unit}", CAPACITANCE_FARADS, "capacitive_load_unit") \
                / 1e-15
        except (KeyError, TypeError, ValueError) as error:
            raise ViewError(f"Liberty {path}: units cannot be read ({error})") from None
        scales = {"time": time, "input_net_transition": time, "constrained_pin_transition": time,
                  "related_pin_transition": time, "total_output_net_capacitance": load}
        templates = _templates(library, path)

        for group in library.get_groups("cell"):
            name = group.args[0]
            if name in cells:
                raise ViewError(f"Liberty {path}: cell {name} is also in {cells[name].source}")
            cell = LibertyCell(name, str(path))
            flops = group.get_groups("ff")
            if flops:
                cell.clocked_on = _text(flops[0]["clocked_on"])
            for pin in group.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    kind = _text(timing["timing_type"])
                    related = _text(timing["related_pin"])
                    condition = _spaced(_text(timing["sdf_cond"])) \
                        if timing["sdf_cond"] is not None else ""
                    for table_name in TABLE_NAMES:
                        axes = TABLE_AXES["cell" if table_name.startswith("cell")
                                          else "constraint"]
                        for table in timing.get_groups(table_name):
                            key = (pin.args[0], related, kind, table_name, condition)
                            where = f"Liberty {path}: {name} pin {key[0]} {related} {kind} " \
                                    f"{table_name}" + (f" sdf_cond {condition!r}" if condition
                                                       else "")
                            if key in cell.tables:
                                raise ViewError(f"{where} is given twice")
                            cell.tables[key] = _oriented(table, templates, axes, scales, where)
            cells[name] = cell
    return cells


def _liberty_value(table, first, second, what):
    try:
        return lookup(table.index_1, table.index_2, table.values, first, second)
    except TableError as error:
        raise ViewError(f"{what}: {error}") from None


def check_catalogue(cells, catalogue, verdict, where):
    """Each constraint group's timing type and each ff group's clock against cells.toml."""
    for cell in cells.values():
        try:
            entry = catalogue.cell(cell.name)
        except kit.KitError as error:
            verdict.fail(f"{where} {cell.name}: {error}")
            continue
        if entry.klass == "combinational":
            continue
        if entry.ff:
            expected = entry.ff["clocked_on"]
            if cell.clocked_on != expected:
                verdict.fail(f"{where} {cell.name}: ff clocked_on {cell.clocked_on!r}, the "
                             f"catalogue gives {expected!r}")
        for pin, related, kind, table, _ in cell.tables:
            if kind not in CONSTRAINT_TYPES:
                continue
            constraint, edge = CONSTRAINT_TYPES[kind]
            if related != entry.reference_pin or edge != entry.reference_edge:
                verdict.fail(f"{where} {cell.name} pin {pin} arc {related} {kind} {table}: "
                             f"reference {related} {edge}, the catalogue gives "
                             f"{entry.reference_pin} {entry.reference_edge}")


def _expected_checks(cell):
    """Setup and hold tables of each (pin, related pin, data edge), by constraint kind."""
    checks = {}
    for pin, related, kind, table, condition in cell.tables:
        if kind in CONSTRAINT_TYPES:
            constraint, reference_edge = CONSTRAINT_TYPES[kind]
            data_edge = table.split("_")[0]
            checks.setdefault((pin, related, data_edge), {})[constraint] = \
                ((pin, related, kind, table, condition), reference_edge)
    return checks


def _checks_everywhere(cells):
    """Parts of each check that the Liberty of every corner holds."""
    found = [_expected_checks(cell) for cell in cells]
    checks = {}
    for key in dict.fromkeys(key for checks_of in found for key in checks_of):
        kinds = set.intersection(*(set(checks_of.get(key, {})) for checks_of in found))
        checks[key] = {kind: found[0][key][kind] for kind in kinds}
    return checks


def _expected_delays(cell):
    """Timing types of each delay arc, keyed by pin, related pin and sdf_cond."""
    delays = {}
    for pin, related, kind, table, condition in cell.tables:
        if table in DELAY_TABLES.values():
            delays.setdefault((pin, related, condition), set()).add(kind)
    return delays


def _conditions(cell, output, source):
    return sorted({key[4] for key in cell.tables
                   if key[0] == output and key[1] == source and key[3] in DELAY_TABLES.values()})


def _left_out(checks, verdict, where, view):
    """Checks whose setup or hold table is left out of the library, noted and removed."""
    complete = {}
    for key, parts in checks.items():
        if len(parts) == len(KINDS):
            complete[key] = parts
        else:
            held = ", ".join(parts[kind][0][2] for kind in parts) or "none of its tables"
            verdict.notes.append(f"{where}: {key[0]} {WORD_OF_EDGE[key[2]]} check not in the "
                                 f"{view}, because only {held} is in the library")
    return complete


# ------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------

SDF_GROUP  = re.compile(r"\(\s*(COND|CONDELSE|IOPATH)\b")
IOPATH     = re.compile(r"\(\s*IOPATH\b")
COND_CLOSE = re.compile(r"\s*\)")


def _closing(text, opening):
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "(":
            depth += 1
        elif text[position] == ")":
            depth -= 1
            if depth == 0:
                return position
    return None


def conditional_paths(text, where):
    """The SDF text with each (COND expression (IOPATH ...)) reduced to its IOPATH, and the
    condition of every IOPATH in text order ("" for none).

    sdf-timing keeps one condition for the whole file, so conditions are read here. A COND
    anywhere else, or a CONDELSE, fails.
    """
    kept, conditions, position = [], [], 0
    while match := SDF_GROUP.search(text, position):
        line = text.count("\n", 0, match.start()) + 1
        if match.group(1) == "IOPATH":
            conditions.append("")
            kept.append(text[position:match.end()])
            position = match.end()
            continue
        if match.group(1) == "CONDELSE":
            raise ViewError(f"{where} line {line}: a CONDELSE, which no Liberty arc of these "
                            f"cells asks for")
        opening = text.find("(", match.end())
        if opening < 0 or not IOPATH.match(text, opening):
            raise ViewError(f"{where} line {line}: a COND that holds no IOPATH; only the IOPATH "
                            f"of a gate arc carries its Liberty sdf_cond")
        condition = _spaced(text[match.end():opening])
        closing = _closing(text, opening)
        after = COND_CLOSE.match(text, closing + 1) if closing is not None else None
        if not condition or after is None:
            raise ViewError(f"{where} line {line}: a COND that is not one condition and one "
                            f"IOPATH")
        lines = text.count("\n", match.start(), after.end()) \
            - text.count("\n", opening, closing + 1)
        kept.append(text[position:match.start()] + text[opening:closing + 1] + "\n" * lines)
        conditions.append(condition)
        position = after.end()
    kept.append(text[position:])
    return "".join(kept), conditions


def read_sdf(path):
    """Header and every entry of an SDF file, through sdf-timing, each IOPATH with its
    condition ("" for none).

    sdf-timing keys the entries of an instance by type and pins, so the two SETUPHOLD checks
    of one pin would overwrite each other. Every entry is therefore collected as the parser
    hands it to its cell table.
    """
    from sdf_timing import sdfparse, sdfyacc

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"SDF {path}: cannot be read ({_reason(error)})") from None
    text, conditions = conditional_paths(text, f"SDF {path}")
    entries = []
    keep = sdfyacc.add_delays_to_cell

    def collect(cell_type, instance, delays):
        keep(cell_type, instance, delays)
        entries.extend((cell_type, instance, dict(delay)) for delay in delays or [])

    sdfyacc.add_delays_to_cell = collect
    try:
        timings = sdfparse.parse(text)
    except AttributeError:
        # sdf-timing's error rule reads the offending token, which is None at the end
        raise ViewError(f"SDF {path}: cannot be parsed (it ends before its last group is "
                        f"closed)") from None
    except Exception as error:
        raise ViewError(f"SDF {path}: cannot be parsed ({error})") from None
    finally:
        sdfyacc.add_delays_to_cell = keep

    paths = [entry for _, _, entry in entries if entry.get("type") == "iopath"]
    if len(paths) != len(conditions):
        raise ViewError(f"SDF {path}: sdf-timing read {len(paths)} IOPATH entries, the text "
                        f"holds {len(conditions)}")
    for entry, condition in zip(paths, conditions):
        entry["condition"] = condition
    return timings.get("header", {}), entries


def _triple(values, what):
    if not isinstance(values, dict) or any(
            not isinstance(values.get(key), (int, float)) for key in ("min", "avg", "max")):
        raise ViewError(f"{what}: {values!r} is not a full min:typ:max triple")
    return (values["min"], values["avg"], values["max"])


def judge_triple(verdict, what, written, expected):
    """A triple against the Liberty values of each corner, positions FF, TT and SS."""
    verdict.compared += 1
    differences = [abs(written[position] - expected[corner])
                   for position, corner in enumerate(CORNER_ORDER)]
    if max(differences) > verdict.worst_ps or not verdict.worst_what:
        verdict.worst_ps, verdict.worst_what = max(differences), what
    if max(differences) <= TOLERANCE_PS:
        return
    shown = ":".join(f"{value:.4f}" for value in written)
    liberty = ":".join(f"{expected[corner]:.4f}" for corner in CORNER_ORDER)
    order = ":".join(corner.upper() for corner in CORNER_ORDER)
    for corners in itertools.permutations(CORNER_ORDER):
        if corners != CORNER_ORDER and all(abs(written[position] - expected[corner])
                                          <= TOLERANCE_PS
                                          for position, corner in enumerate(corners)):
            verdict.fail(f"{what}: triple in {':'.join(c.upper() for c in corners)} order "
                         f"({shown}), Liberty gives ({liberty}) as {order}")
            return
    worst = max(range(len(CORNER_ORDER)), key=lambda position: differences[position])
    verdict.fail(f"{what}: triple ({shown}) against Liberty ({liberty}) as {order}, "
                 f"{CORNER_ORDER[worst]} {differences[worst]:.4f} ps apart")


def _header(verdict, header, harness, where):
    for key, wanted in (("sdfversion", SDF_VERSION), ("divider", "/")):
        if header.get(key) != wanted:
            verdict.fail(f"{where}: {key.upper()} {header.get(key)!r}, not {wanted!r}")
    if header.get("timescale") != SDF_TIMESCALE:
        verdict.fail(f"{where}: TIMESCALE {header.get('timescale')!r}, not {SDF_TIMESCALE}")
    if header.get("design") != harness.name:
        verdict.fail(f"{where}: DESIGN {header.get('design')!r}, not {harness.name}")
    for key, attribute in (("voltage", "vdd"), ("temperature", "temperature")):
        try:
            written = _triple(header.get(key), f"{where}: {key.upper()}")
        except ViewError as error:
            verdict.fail(str(error))
            continue
        expected = {corner: getattr(kit.CORNERS[corner], attribute) for corner in CORNER_ORDER}
        if any(abs(written[position] - expected[corner]) > VOLTAGE_TOLERANCE
               for position, corner in enumerate(CORNER_ORDER)):
            verdict.fail(f"{where}: {key.upper()} {':'.join(f'{v:g}' for v in written)} is not "
                         f"the corners {':'.join(f'{expected[c]:g}' for c in CORNER_ORDER)} in "
                         f"{':'.join(c.upper() for c in CORNER_ORDER)} order")


def compare_sdf(path, harness, libraries, catalogue):
    """libraries maps each SDF corner to the cells of its Liberty files."""
    verdict = Verdict()
    header, entries = read_sdf(path)
    where = f"SDF {path}"
    _header(verdict, header, harness, where)

    seen = set()
    for cell_type, instance_name, entry in entries:
        at = f"{where} instance {instance_name} ({cell_type})"
        try:
            instance = harness.instance(instance_name)
        except ValueError as error:
            verdict.fail(f"{at}: {error}")
            continue
        if cell_type != instance.cell:
            verdict.fail(f"{at}: CELLTYPE is not the harness cell {instance.cell}")
            continue
        cells = {corner: libraries[corner].get(cell_type) for corner in CORNER_ORDER}
        if any(cell is None for cell in cells.values()):
            verdict.fail(f"{at}: cell {cell_type} is not in the Liberty of every corner")
            continue
        entry_cell = catalogue.cell(cell_type)
        kind = entry["type"]
        if kind == "iopath":
            key = _iopath(verdict, at, entry, instance, cells, entry_cell)
        elif kind == "setuphold":
            key = _setuphold(verdict, at, entry, instance, cells, entry_cell)
        else:
            verdict.fail(f"{at}: {kind} entry, which the SDF writer does not emit")
            continue
        if key is None:
            continue
        if key in seen:
            verdict.fail(f"{at}: {key[1]} {key[2]} {key[3]}"
                         + (f" COND {key[4]!r}" if len(key) > 4 and key[4] else "")
                         + " is written twice")
        seen.add(key)

    # every Liberty entry of a harness cell is in the SDF
    for instance in harness.instances:
        cells = [libraries[corner].get(instance.cell) for corner in CORNER_ORDER]
        if any(cell is None for cell in cells):
            verdict.fail(f"{where}: harness cell {instance.cell} is not in the Liberty of every "
                         f"corner")
            continue
        at = f"{where} instance {instance.name} ({instance.cell})"
        for pin, related, condition in _expected_delays(cells[1]):
            if (instance.name, "iopath", related, pin, condition) not in seen:
                verdict.fail(f"{at}: no IOPATH for the Liberty arc {related} to {pin}"
                             + (f" under sdf_cond {condition!r}" if condition else ""))
        for pin, related, data_edge in _left_out(_checks_everywhere(cells), verdict, at, "SDF"):
            if (instance.name, "setuphold", pin, data_edge) not in seen:
                verdict.fail(f"{at}: no SETUPHOLD ({WORD_OF_EDGE[data_edge]} {pin}) for the "
                             f"Liberty checks of {pin} against {related}")
    return verdict


def _iopath(verdict, at, entry, instance, cells, catalogue_cell):
    source, output = entry["from_pin"], entry["to_pin"]
    condition = _spaced(entry.get("condition", ""))
    arc = f"{at} IOPATH {source} to {output}" + (f" COND {condition}" if condition else "")

    # a condition must name the sdf_cond of the Liberty arc whose tables give its values
    liberty_conditions = _conditions(cells["tt"], output, source)
    if condition not in liberty_conditions:
        listed = ", ".join(_cond_text(found) for found in liberty_conditions) or "no arc"
        verdict.fail(f"{arc}: condition {_cond_text(condition)}, the Liberty arcs from "
                     f"{source} to {output} carry the sdf_cond {listed}")
        return None
    kinds = {key[2] for key in cells["tt"].tables
             if key[0] == output and key[1] == source and key[3] in DELAY_TABLES.values()
             and key[4] == condition}
    if len(kinds) != 1:
        verdict.fail(f"{arc}: the Liberty holds {len(kinds)} delay arcs from {source} to "
                     f"{output} under sdf_cond {_cond_text(condition)}, not 1")
        return None
    timing_type = kinds.pop()
    edge = EDGE_OF_WORD.get(entry["from_pin_edge"]) if entry["from_pin_edge"] else None
    expected = CLOCKED_TYPES.get(timing_type)
    if edge != expected or (expected and expected != catalogue_cell.reference_edge):
        verdict.fail(f"{arc}: source edge {entry['from_pin_edge'] or 'none'}, the Liberty arc is "
                     f"{timing_type} and the catalogue's reference edge is "
                     f"{catalogue_cell.reference_edge or 'none'}")
        return None
    if entry.get("to_pin_edge") or entry.get("is_cond"):
        verdict.fail(f"{arc}: an output edge or a condition, which the SDF writer does not emit")
        return None
    if entry.get("is_absolute") is not True or entry.get("is_incremental"):
        verdict.fail(f"{arc}: an INCREMENT delay; the writer gives ABSOLUTE values")
        return None

    # sdf-timing names the rise and fall triples of a two-value list fast and slow.
    values = entry.get("delay_paths", {})
    if set(values) != {"fast", "slow"}:
        verdict.fail(f"{arc}: {sorted(values)} delays, not one rise and one fall triple")
        return None
    for name, edge_name in (("fast", "rise"), ("slow", "fall")):
        table = DELAY_TABLES[edge_name]
        key = (output, source, timing_type, table, condition)
        expected_values = _corner_values(verdict, arc, cells, key, instance.slews[source],
                                         instance.loads[output])
        if expected_values is None:
            return None
        written = _triple(values[name], arc)
        failed = len(verdict.failures)
        judge_triple(verdict, f"{arc} {edge_name} (Liberty {timing_type} {table}"
                     + (f" sdf_cond {condition!r})" if condition else ")"),
                     written, expected_values)
        if len(verdict.failures) == failed:
            continue

        # values of another condition's arc name a swapped COND
        for other in liberty_conditions:
            other_key = (output, source, timing_type, table, other)
            if other == condition or any(other_key not in cells[corner].tables
                                         for corner in CORNER_ORDER):
                continue
            others = {corner: _liberty_value(cells[corner].tables[other_key],
                                             instance.slews[source], instance.loads[output], arc)
                      for corner in CORNER_ORDER}
            if all(abs(written[position] - others[corner]) <= TOLERANCE_PS
                   for position, corner in enumerate(CORNER_ORDER)):
                verdict.fail(f"{arc} {edge_name}: the values are those of the Liberty arc "
                             f"under sdf_cond {_cond_text(other)}, not of the COND's "
                             f"{_cond_text(condition)}; the conditions are swapped")
    return (instance.name, "iopath", source, output, condition)


def _corner_values(verdict, arc, cells, key, first, second):
    missing = [corner for corner in CORNER_ORDER if key not in cells[corner].tables]
    if missing:
        verdict.fail(f"{arc}: the Liberty at {', '.join(missing)} has no {key[2]} {key[3]} of "
                     f"{key[0]} from {key[1]}")
        return None
    return {corner: _liberty_value(cells[corner].tables[key], first, second, arc)
            for corner in CORNER_ORDER}


def _setuphold(verdict, at, entry, instance, cells, catalogue_cell):
    reference, data = entry["from_pin"], entry["to_pin"]
    data_edge = EDGE_OF_WORD.get(entry["to_pin_edge"])
    reference_edge = EDGE_OF_WORD.get(entry["from_pin_edge"])
    arc = (f"{at} pin {data} SETUPHOLD ({entry['to_pin_edge']} {data}) "
           f"({entry['from_pin_edge']} {reference})")
    if entry.get("is_cond"):
        verdict.fail(f"{arc}: a COND, which no Liberty sdf_cond of this cell asks for")
        return None
    parts = _expected_checks(cells["tt"]).get((data, reference, data_edge))
    if data_edge is None or not parts:
        related = sorted({key[1] for key in cells["tt"].tables
                          if key[0] == data and key[2] in CONSTRAINT_TYPES}) or ["none"]
        verdict.fail(f"{arc}: the Liberty has no {data} check of that edge against "
                     f"{reference}; its related pin is {', '.join(related)}, so the reference "
                     f"event must be that pin's {catalogue_cell.reference_edge} edge")
        return None
    for kind in KINDS:
        if kind not in parts:
            verdict.fail(f"{arc}: the Liberty has no {kind} table for it")
            return None
        key, liberty_edge = parts[kind]
        if reference_edge != liberty_edge or reference_edge != catalogue_cell.reference_edge:
            verdict.fail(f"{arc}: reference event {entry['from_pin_edge']} {reference}, the "
                         f"Liberty {key[2]} and the catalogue give "
                         f"{WORD_OF_EDGE[liberty_edge]} and "
                         f"{WORD_OF_EDGE[catalogue_cell.reference_edge]}")
            return None
    values = entry.get("delay_paths", {})
    for kind in KINDS:
        key = parts[kind][0]
        expected_values = _corner_values(verdict, arc, cells, key, instance.slews[data],
                                         instance.slews[reference])
        if expected_values is None:
            return None
        judge_triple(verdict, f"{arc} {kind} (Liberty {key[2]} {key[3]})",
                     _triple(values.get(kind), arc), expected_values)
    return (instance.name, "setuphold", data, data_edge)


# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

def compare_model(path, cell, catalogue_cell, reference):
    """cell is the tt Liberty cell; reference the configured slew (ps) and load (fF)."""
    verdict = Verdict()
    try:
        model = read_model(path)
    except ModelError as error:
        verdict.fail(str(error))
        return verdict
    where = f"Verilog {path}"
    if model.name != cell.name:
        verdict.fail(f"{where}: module {model.name}, the file is of {cell.name}")
        return verdict
    expected_ports = catalogue_cell.inputs + catalogue_cell.outputs
    if sorted(model.ports) != sorted(expected_ports) \
            or sorted(model.outputs) != sorted(catalogue_cell.outputs):
        verdict.fail(f"{where}: ports {model.ports} (outputs {model.outputs}), the catalogue "
                     f"gives inputs {catalogue_cell.inputs} and outputs "
                     f"{catalogue_cell.outputs}")
    for key in ("slew_ps", "load_ff"):
        if not math.isclose(model.reference.get(key, math.nan), reference[key], abs_tol=1e-9):
            verdict.fail(f"{where}: header states {key} {model.reference.get(key)}, the "
                         f"configuration {reference[key]}")
    slew, load = reference["slew_ps"], reference["load_ff"]
    used = set()

    # Paths
    delays = _expected_delays(cell)
    found = set()
    for path_line in model.paths:
        condition = _spaced(path_line.condition or "")
        at = f"{where} line {path_line.line} path {path_line.source} to {path_line.output}" \
            + (f" if ({condition})" if condition else "")
        liberty_conditions = _conditions(cell, path_line.output, path_line.source)
        if condition not in liberty_conditions:
            listed = ", ".join(_cond_text(found) for found in liberty_conditions) or "no arc"
            verdict.fail(f"{at}: condition {_cond_text(condition)}, the Liberty arcs from "
                         f"{path_line.source} to {path_line.output} carry the sdf_cond {listed}")
            continue
        kinds = delays.get((path_line.output, path_line.source, condition), set())
        if len(kinds) != 1:
            verdict.fail(f"{at}: the Liberty holds {len(kinds)} delay arcs from "
                         f"{path_line.source} to {path_line.output}, not 1")
            continue
        timing_type = next(iter(kinds))
        expected = CLOCKED_TYPES.get(timing_type)
        edge = EDGE_OF_WORD.get(path_line.edge) if path_line.edge else None
        if edge != expected or (expected and expected != catalogue_cell.reference_edge):
            verdict.fail(f"{at}: edge {path_line.edge or 'none'}, the Liberty arc is "
                         f"{timing_type} and the catalogue's reference edge is "
                         f"{catalogue_cell.reference_edge or 'none'}")
        if edge is not None and catalogue_cell.ff \
                and path_line.data != catalogue_cell.ff["next_state"].strip():
            verdict.fail(f"{at}: data source {path_line.data}, the catalogue's next_state is "
                         f"{catalogue_cell.ff['next_state']}")
        if (path_line.output, path_line.source, condition) in found:
            verdict.fail(f"{at}: the arc has two paths")
        found.add((path_line.output, path_line.source, condition))
        if _condition_suffix(condition) is None:
            verdict.fail(f"{at}: the Liberty sdf_cond {condition!r} names no specparam")
            continue
        for output_edge, name in (("rise", path_line.rise), ("fall", path_line.fall)):
            wanted = delay_specparam(path_line.source, path_line.output, output_edge, condition)
            if name != wanted:
                verdict.fail(f"{at}: {output_edge} delay {name}, the arc's specparam is "
                             f"{wanted}")
        used.update((path_line.rise, path_line.fall))
    for output, source, condition in delays:
        if (output, source, condition) not in found:
            verdict.fail(f"{where}: no path for the Liberty arc {source} to {output}"
                         + (f" under sdf_cond {condition!r}" if condition else ""))

    # Checks
    checks = _left_out(_expected_checks(cell), verdict, where, "model")
    matched = set()
    for check in model.checks:
        written = (f"$setuphold({check.reference.edge} {check.reference.signal}, "
                   f"{check.data.edge} {check.data.signal}, ...)")
        data_edge = EDGE_OF_WORD[check.data.edge]
        key = (check.data.signal, check.reference.signal, data_edge)
        if key not in checks:
            swapped = (check.reference.signal, check.data.signal, EDGE_OF_WORD[
                check.reference.edge])
            if swapped in checks:
                types = " and ".join(checks[swapped][kind][0][2] for kind in KINDS)
                verdict.fail(f"{where} line {check.line} {cell.name} pin {swapped[0]} arc "
                             f"{swapped[1]} {types}: {written} gives the reference event "
                             f"{check.reference.edge} {check.reference.signal}, which is not "
                             f"the related pin's edge {WORD_OF_EDGE[checks[swapped]['setup'][1]]} "
                             f"{swapped[1]}; reference and data are swapped")
            else:
                related = sorted({entry[1] for entry in checks
                                  if entry[0] == check.data.signal}) or ["none"]
                verdict.fail(f"{where} line {check.line} {cell.name} pin {check.data.signal}: "
                             f"{written} gives the reference event {check.reference.edge} "
                             f"{check.reference.signal}, and the Liberty related pin of "
                             f"{check.data.signal} {WORD_OF_EDGE[data_edge]} is "
                             f"{', '.join(related)}")
            continue
        parts = checks[key]
        types = " and ".join(parts[kind][0][2] for kind in KINDS)
        arc = (f"{where} line {check.line} {cell.name} pin {check.data.signal} arc "
               f"{check.reference.signal} {types} {written}")
        reference_edge = EDGE_OF_WORD[check.reference.edge]
        liberty_edge = parts["setup"][1]
        if reference_edge != liberty_edge or reference_edge != catalogue_cell.reference_edge:
            verdict.fail(f"{arc}: reference event {check.reference.edge} "
                         f"{check.reference.signal}, the Liberty {parts['setup'][0][2]} and the "
                         f"catalogue give {WORD_OF_EDGE[liberty_edge]} and "
                         f"{WORD_OF_EDGE[catalogue_cell.reference_edge]}")
        for event in (check.reference, check.data):
            if event.condition is not None:
                verdict.fail(f"{arc}: condition {event.condition!r}, which no Liberty sdf_cond "
                             f"of this cell asks for")
        for kind, name in (("setup", check.setup), ("hold", check.hold)):
            wanted = check_specparam(kind, check.data.signal, data_edge)
            if name != wanted:
                verdict.fail(f"{arc}: {kind} limit {name or 'missing'}, the "
                             f"{parts[kind][0][2]} {parts[kind][0][3]} specparam is {wanted}")
        if not check.notifier:
            verdict.fail(f"{arc}: no notifier")
        for role, name in (("delayed_reference", check.delayed_reference),
                           ("delayed_data", check.delayed_data)):
            if not name:
                verdict.fail(f"{arc}: no {role} signal, so a negative setup or hold is not "
                             f"simulated as the cell captures")
            elif model.nets.get(name) != "wire":
                verdict.fail(f"{arc}: {role} {name} is not a declared wire")
        if key in matched:
            verdict.fail(f"{arc}: the check is written twice")
        matched.add(key)
        used.update((check.setup, check.hold))
    for key in checks:
        if key not in matched:
            verdict.fail(f"{where}: no $setuphold for the Liberty checks of {key[0]} "
                         f"{WORD_OF_EDGE[key[2]]} against {key[1]}")
    _delayed_function(verdict, where, model, catalogue_cell)

    # Specparams
    wanted = {}
    for (pin, related, kind, table, condition), _ in cell.tables.items():
        if table in DELAY_TABLES.values() and _condition_suffix(condition) is not None:
            edge = "rise" if table == "cell_rise" else "fall"
            wanted[delay_specparam(related, pin, edge, condition)] = (
                (pin, related, kind, table, condition), slew, load)
    for (pin, related, data_edge), parts in checks.items():
        for kind in KINDS:
            wanted[check_specparam(kind, pin, data_edge)] = (parts[kind][0], slew, slew)
    for name, (written, line) in model.specparams.items():
        if name not in wanted:
            verdict.fail(f"{where} line {line}: specparam {name} has no Liberty entry")
            continue
        key, first, second = wanted[name]
        expected = _liberty_value(cell.tables[key], first, second, f"{where} {name}")
        verdict.value(f"{where} line {line} {cell.name} pin {key[0]} arc {key[1]} {key[2]} "
                      f"{key[3]} specparam {name}", written, expected)
        if name not in used:
            verdict.fail(f"{where} line {line}: specparam {name} is used by no path or check")
    for name, (key, _, _) in wanted.items():
        if name not in model.specparams:
            verdict.fail(f"{where}: no specparam {name} for the Liberty {key[2]} {key[3]} of "
                         f"{key[0]} from {key[1]}")
    return verdict


def _delayed_function(verdict, where, model, catalogue_cell):
    """A clocked model must take its state from the delayed signals of its checks, and its
    notifier must set that state to x."""
    if catalogue_cell.klass == "combinational":
        if model.clocked or model.checks or model.notified:
            verdict.fail(f"{where}: a combinational cell with a clocked block or a check")
        for pin in catalogue_cell.outputs:
            source = model.buffers.get(pin)
            if source not in model.assigns or any(name not in model.inputs
                                                  for name in model.assigns[source]):
                verdict.fail(f"{where}: output {pin} is buffered from {source or 'nothing'}, "
                             f"which is not a net assigned from the inputs")
        return
    if not model.clocked:
        verdict.fail(f"{where}: no clocked always block")
        return

    # one delayed signal a pin, never shared between reference and data
    delayed = {}
    for check in model.checks:
        for pin, name in ((check.reference.signal, check.delayed_reference),
                          (check.data.signal, check.delayed_data)):
            if name and delayed.setdefault(pin, name) != name:
                verdict.fail(f"{where} line {check.line}: {pin} is delayed as {name} here and "
                             f"as {delayed[pin]} in another check")
    shared = [name for name in set(delayed.values()) if list(delayed.values()).count(name) > 1]
    if shared:
        verdict.fail(f"{where}: {', '.join(sorted(shared))} stands for more than one pin")
    reference = catalogue_cell.reference_pin
    clock = delayed.get(reference, reference)
    data = {pin: name for pin, name in delayed.items() if pin != reference}

    targets = set()
    unchecked = [pin for pin in model.inputs if pin != reference and pin not in data]
    for edge, signal, assigned, line in model.clocked:
        at = f"{where} line {line}"
        if signal != clock:
            verdict.fail(f"{at}: the state is clocked by {signal}, not by {clock}"
                         + (", the delayed reference of the checks, so a negative hold is not "
                            "simulated as the cell captures" if clock != reference else ""))
        if EDGE_OF_WORD[edge] != catalogue_cell.reference_edge:
            verdict.fail(f"{at}: the state is clocked on {edge}, the catalogue's reference edge "
                         f"is {WORD_OF_EDGE[catalogue_cell.reference_edge]}")
        for target, names in assigned.items():
            targets.add(target)
            undelayed = [name for name in names if name in data or name == reference
                         or name == clock]
            if undelayed:
                verdict.fail(f"{at}: {target} takes {', '.join(undelayed)} and not the delayed "
                             f"data {', '.join(sorted(data.values())) or '(none)'}, so a "
                             f"negative setup is not simulated as the cell captures")
            others = [name for name in names if name not in undelayed
                      and name not in data.values() and name not in unchecked]
            if others:
                verdict.fail(f"{at}: {target} takes {', '.join(others)}, which is neither the "
                             f"delayed data of a check nor an input without checks")

    # outputs from the state
    for pin in catalogue_cell.outputs:
        source = model.buffers.get(pin)
        wanted = catalogue_cell.function.get(pin, "").strip()
        if source != wanted or source not in targets:
            verdict.fail(f"{where}: output {pin} is buffered from {source or 'nothing'}, the "
                         f"catalogue's function gives the state {wanted}")

    # notifier
    notifiers = {check.notifier for check in model.checks}
    if len(notifiers) > 1:
        verdict.fail(f"{where}: the checks name the notifiers {', '.join(sorted(notifiers))}")
    for notifier in notifiers:
        if model.nets.get(notifier) != "reg":
            verdict.fail(f"{where}: notifier {notifier} is not a declared reg")
        blocks = [cleared for signal, cleared, _ in model.notified if signal == notifier]
        if not blocks or set(blocks[0]) != targets:
            verdict.fail(f"{where}: no always block on {notifier} sets the state "
                         f"{', '.join(sorted(targets))} to x")
