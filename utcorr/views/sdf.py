# ------------------------------------------------------------------
# sdf.py : SDF of the harness from stored results
# ------------------------------------------------------------------
from pathlib import Path

from utcorr import kit
from utcorr.views.lookup import lookup
from utcorr.views.mapping import (CLOCKED_EDGE, DELAY_TABLES, EDGES, KINDS, SDF_EDGE,
                                  check_key)

SDF_VERSION = "3.0"
PROGRAM     = "utcorr write"
VERSION     = "0.1.0"
TIMESCALE   = "1ps"
DECIMALS    = 3         # 1 fs, the precision of the Icarus harness

# A triple's positions are min, typ and max, which hold these corners.
SDF_CORNERS = ("ff", "tt", "ss")


class ViewError(ValueError):
    pass


def number(value):
    text = f"{value:.{DECIMALS}f}"
    return text.lstrip("-") if float(text) == 0.0 else text


def triple(values):
    return "(" + ":".join(number(values[corner]) for corner in SDF_CORNERS) + ")"


# ------------------------------------------------------------------
# Entries of one instance
# ------------------------------------------------------------------

def _corner_tables(tables, cell):
    missing = [corner for corner in SDF_CORNERS if cell.name not in tables.get(corner, {})]
    if missing:
        raise ViewError(f"SDF triples of {cell.name} need the corners "
                        f"{', '.join(SDF_CORNERS)}; no results at {', '.join(missing)}")
    corners = {corner: tables[corner][cell.name] for corner in SDF_CORNERS}
    delays = {corner: {key for key in found if key[3] in DELAY_TABLES.values()}
              for corner, found in corners.items()}
    for corner in SDF_CORNERS:
        if delays[corner] != delays["tt"]:
            raise ViewError(f"{cell.name}: the delay tables at {corner} and tt differ in "
                            f"{sorted(delays[corner] ^ delays['tt'])}")
    return corners


def held_everywhere(corners):
    """Tables that every corner holds. A contour traced and missed at one corner only leaves
    its tables out of that corner's library, so its checks cannot form a triple."""
    keys = [set(tables) for tables in corners.values()]
    return {key: corners["tt"][key] for key in set.intersection(*keys)}


def delay_arcs(cell, tables):
    """Output pin, related pin, timing type, SDF edge and sdf_cond ("" for none) of each delay
    arc, edges from the catalogue."""
    arcs = sorted({(*key[:3], key[4]) for key in tables if key[3] in DELAY_TABLES.values()},
                  key=lambda arc: ((cell.outputs + cell.inputs).index(arc[0]),
                                   (cell.inputs).index(arc[1]), arc[3]))
    found = []
    for pin, related_pin, timing_type, condition in arcs:
        if condition and timing_type != "combinational":
            raise ViewError(f"{cell.name}: the {related_pin} to {pin} {timing_type} arc has the "
                            f"sdf_cond {condition!r}, and only gate arcs carry one in SDF and "
                            f"Verilog")
        if timing_type == "combinational":
            if cell.klass != "combinational":
                raise ViewError(f"{cell.name}: the {related_pin} to {pin} combinational arc of "
                                f"a {cell.klass} is not built in SDF and Verilog yet")
            edge = None
        elif timing_type in CLOCKED_EDGE:
            if related_pin != cell.reference_pin:
                raise ViewError(f"{cell.name}: delay arc from {related_pin}, the catalogue's "
                                f"reference pin is {cell.reference_pin}")
            edge = cell.reference_edge
        else:
            raise ViewError(f"{cell.name}: timing type {timing_type} of the {related_pin} to "
                            f"{pin} arc is not a delay arc")
        for name in DELAY_TABLES.values():
            if (pin, related_pin, timing_type, name, condition) not in tables:
                raise ViewError(f"{cell.name}: the {related_pin} to {pin} arc "
                                f"{condition or 'without a condition'} has no {name}")
        found.append((pin, related_pin, timing_type, edge, condition))
    return found


def check_arcs(cell, tables):
    """Each data edge of each catalogue arc with the keys of its setup and hold tables, and
    the notes of parts left out of the library. tables holds the keys written at every corner
    that the view takes values from."""
    found, notes = [], []
    for arc in cell.arcs:
        if arc["when"]:
            raise ViewError(f"{cell.name}: the {arc['pin']} arc needs the condition "
                            f"{arc['when']!r}, which SDF and Verilog do not carry yet")
        for data_edge in EDGES:
            keys = {kind: check_key(kind, arc["pin"], arc["related_pin"], cell.reference_edge,
                                    data_edge) for kind in KINDS}
            held = [kind for kind in KINDS if keys[kind] in tables]
            if len(held) == len(KINDS):
                found.append((arc["pin"], arc["related_pin"], data_edge, keys))
            else:
                lost = [f"{keys[kind][2]} {keys[kind][3]}" for kind in KINDS if kind not in held]
                notes.append(f"{cell.name} {arc['pin']} {SDF_EDGE[data_edge]} check not "
                             f"written, because {' and '.join(lost)} is left out of the library")
    return found, notes


def value(table, first, second):
    return lookup(table.index_1, table.index_2, table.values, first, second)


# ------------------------------------------------------------------
# File
# ------------------------------------------------------------------

def sdf_text(harness, tables, catalogue):
    """tables maps corner to cell to the written tables of that cell."""
    header = [f'(SDFVERSION "{SDF_VERSION}")',
              f'(DESIGN "{harness.name}")',
              '(VENDOR "utcorr")',
              f'(PROGRAM "{PROGRAM}")',
              f'(VERSION "{VERSION}")',
              "(DIVIDER /)",
              "(VOLTAGE " + ":".join(f"{kit.CORNERS[c].vdd:.2f}" for c in SDF_CORNERS) + ")",
              "(TEMPERATURE " + ":".join(f"{kit.CORNERS[c].temperature:g}"
                                         for c in SDF_CORNERS) + ")",
              f"(TIMESCALE {TIMESCALE})"]
    lines = ["(DELAYFILE"] + ["  " + line for line in header]
    notes = []
    for instance in harness.instances:
        cell = catalogue.cell(instance.cell)
        corners = _corner_tables(tables, cell)
        everywhere = held_everywhere(corners)

        # Delays
        paths = []
        for pin, related_pin, timing_type, edge, condition in delay_arcs(cell, everywhere):
            source = related_pin if edge is None else f"({SDF_EDGE[edge]} {related_pin})"
            delays = []
            for name in DELAY_TABLES.values():
                key = (pin, related_pin, timing_type, name, condition)
                delays.append(triple({corner: value(corners[corner][key],
                                                    instance.slews[related_pin],
                                                    instance.loads[pin])
                                      for corner in SDF_CORNERS}))
            path = f"(IOPATH {source} {pin} {' '.join(delays)})"
            paths.append(f"(COND {condition} {path})" if condition else path)

        # Setup and hold
        checks = []
        arcs, left = check_arcs(cell, everywhere)
        notes += left
        for pin, related_pin, data_edge, keys in arcs:
            limits = [triple({corner: value(corners[corner][keys[kind]],
                                            instance.slews[pin], instance.slews[related_pin])
                              for corner in SDF_CORNERS}) for kind in KINDS]
            checks.append(f"(SETUPHOLD ({SDF_EDGE[data_edge]} {pin}) "
                          f"({SDF_EDGE[cell.reference_edge]} {related_pin}) {' '.join(limits)})")

        lines += ["  (CELL", f'    (CELLTYPE "{cell.name}")', f"    (INSTANCE {instance.name})"]
        if paths:
            lines += ["    (DELAY", "      (ABSOLUTE"]
            lines += ["        " + path for path in paths]
            lines += ["      )", "    )"]
        if checks:
            lines += ["    (TIMINGCHECK"] + ["      " + check for check in checks] + ["    )"]
        lines.append("  )")
    lines.append(")")
    return "\n".join(lines) + "\n", notes


def write_sdf(harness, tables, catalogue, out_path):
    text, notes = sdf_text(harness, tables, catalogue)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path, notes
