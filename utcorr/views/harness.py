# ------------------------------------------------------------------
# harness.py : harness design of the cell-level views
# ------------------------------------------------------------------
import math
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path

from utcorr import read_toml

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DESIGN_KEYS = {"name", "verilog"}
INSTANCE_KEYS = {"name", "cell", "slew_ps", "load_ff"}


class HarnessError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    slews: dict     # input pin -> transition (ps)
    loads: dict     # output pin -> load (fF)


@dataclass(frozen=True)
class Harness:
    name:      str
    verilog:   str
    instances: tuple
    source:    str

    def instance_of(self, cell):
        found = [instance for instance in self.instances if instance.cell == cell]
        if len(found) != 1:
            raise HarnessError(f"harness {self.source} holds {len(found)} instances of {cell}, "
                               f"not 1")
        return found[0]

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise HarnessError(f"harness {self.source} has no instance {name}")


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0.0:
        raise HarnessError(f"{where} is not a positive number: {value!r}")
    return float(value)


def _table(data, key, where, keys):
    table = data.get(key)
    if not isinstance(table, dict):
        raise HarnessError(f"{where}: [{key}] is missing or not a table")
    unknown = set(table) - keys
    missing = keys - set(table)
    if unknown or missing:
        raise HarnessError(f"{where}: [{key}] has unknown keys {sorted(unknown)} and lacks "
                           f"{sorted(missing)}")
    return table


def read_harness(path, catalogue):
    path = Path(path)
    data = read_toml(path, "harness", HarnessError)
    unknown = set(data) - {"design", "instance"}
    if unknown:
        raise HarnessError(f"harness {path}: unknown tables {sorted(unknown)}")
    design = _table(data, "design", f"harness {path}", DESIGN_KEYS)
    if not isinstance(design["name"], str) or not NAME.fullmatch(design["name"]):
        raise HarnessError(f"harness {path}: design.name {design['name']!r} is not a module name")
    if not isinstance(design["verilog"], str) or not design["verilog"].strip():
        raise HarnessError(f"harness {path}: design.verilog must name a file")

    entries = data.get("instance")
    if not isinstance(entries, list) or not entries:
        raise HarnessError(f"harness {path}: no [[instance]]")
    instances = []
    for number, entry in enumerate(entries):
        where = f"harness {path}: instance #{number + 1}"
        if not isinstance(entry, dict) or set(entry) != INSTANCE_KEYS:
            raise HarnessError(f"{where} must hold exactly {sorted(INSTANCE_KEYS)}")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise HarnessError(f"{where}: name {name!r} is not an instance name")
        where = f"harness {path}: instance {name}"
        try:
            cell = catalogue.cell(entry["cell"])
        except Exception as error:
            raise HarnessError(f"{where}: {error}") from None
        if not cell.built:
            raise HarnessError(f"{where}: cell {cell.name} is not built ({cell.reason})")
        slews, loads = entry["slew_ps"], entry["load_ff"]
        if not isinstance(slews, dict) or sorted(slews) != sorted(cell.inputs):
            raise HarnessError(f"{where}: slew_ps must give each input of {cell.name} "
                               f"({', '.join(cell.inputs)}) a transition")
        if not isinstance(loads, dict) or sorted(loads) != sorted(cell.outputs):
            raise HarnessError(f"{where}: load_ff must give each output of {cell.name} "
                               f"({', '.join(cell.outputs)}) a load")
        instances.append(Instance(
            name, cell.name,
            {pin: _positive(value, f"{where}: slew_ps.{pin}") for pin, value in slews.items()},
            {pin: _positive(value, f"{where}: load_ff.{pin}") for pin, value in loads.items()}))

    names = [instance.name for instance in instances]
    cells = [instance.cell for instance in instances]
    ports = [port(instance, pin) for instance in instances
             for pin in list(instance.slews) + list(instance.loads)]
    for listed, what in ((names, "instance"), (cells, "cell"), (ports, "port")):
        repeated = sorted({item for item in listed if listed.count(item) > 1})
        if repeated:
            raise HarnessError(f"harness {path}: {what} {', '.join(repeated)} given twice")
    return Harness(design["name"], design["verilog"], tuple(instances), str(path))


def covers(harness, cells):
    """The harness must hold exactly one instance of each written cell and no other."""
    held = {instance.cell for instance in harness.instances}
    missing = [cell for cell in cells if cell not in held]
    extra = sorted(held - set(cells))
    if missing or extra:
        raise HarnessError(f"harness {harness.source} must hold one instance of each written "
                           f"cell: missing {missing or 'none'}, not written {extra or 'none'}")


def _inside(value, index):
    return index[0] < value < index[-1] and value not in index


def check_between(harness, tables, corner):
    """Every transition and load of the harness lies strictly between two points of each
    table it is looked up in, so each SDF value is interpolated in both axes.

    tables maps each cell to its written tables at the corner, keyed as written_tables gives
    them: (pin, related pin, timing type, table, sdf_cond). Delay tables take the related
    pin's transition and the pin's load, constraint tables the data and clock transitions.
    """
    for instance in harness.instances:
        for (pin, related, timing_type, name, _), table in tables[instance.cell].items():
            if name.startswith("cell_"):
                axes = ((related, instance.slews, table.index_1, "transition"),
                        (pin, instance.loads, table.index_2, "load"))
            else:
                axes = ((pin, instance.slews, table.index_1, "transition"),
                        (related, instance.slews, table.index_2, "transition"))
            for axis_pin, values, index, what in axes:
                if not _inside(values[axis_pin], index):
                    raise HarnessError(
                        f"harness {harness.source}: instance {instance.name} {what} of "
                        f"{axis_pin} {values[axis_pin]:g} is not between two points of "
                        f"{instance.cell} {related} to {pin} {timing_type} {name} at "
                        f"{corner} ({', '.join(f'{value:g}' for value in index)})")


# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

def port(instance, pin):
    return f"{instance.name}_{pin}"


def verilog_text(harness, catalogue, source):
    ports = []
    lines = []
    for instance in harness.instances:
        cell = catalogue.cell(instance.cell)
        for pin in cell.inputs:
            ports.append(("input", port(instance, pin)))
        for pin in cell.outputs:
            ports.append(("output", port(instance, pin)))
        connections = ", ".join(f".{pin}({port(instance, pin)})"
                                for pin in cell.inputs + cell.outputs)
        lines.append(f"  {cell.name} {instance.name} ({connections});")

    text = ["// ------------------------------------------------------------------",
            f"// {Path(harness.verilog).name} : one instance of each characterised cell",
            "// ------------------------------------------------------------------",
            f"// Generated by utcorr harness from {source}; rewrite it with that command.",
            *textwrap.wrap(f"module {harness.name} ({', '.join(name for _, name in ports)});",
                           width=96, subsequent_indent="    ", break_on_hyphens=False)]
    width = max(len(direction) for direction, _ in ports)
    text += [f"  {direction:<{width}} {name};" for direction, name in ports]
    text += [""] + lines + ["endmodule"]
    return "\n".join(text) + "\n"
