# ------------------------------------------------------------------
# design.py : clock, ports and registers of a pipeline
# ------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from utcorr import read_toml

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TABLES = {
    "design":  {"name", "verilog", "top", "registers"},
    "clock":   {"port", "period_ps", "slew_ps"},
    "inputs":  {"delay_ps", "slew_ps"},
    "outputs": {"load_ff"},
    "pattern": {"seed", "cycles"},
}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    name:           str
    verilog:        str       # relative to the project root
    top:            str
    registers:      tuple     # instance names of the registers after mapping
    clock:          str
    period_ps:      float
    clock_slew_ps:  float
    input_delay_ps: float
    input_slew_ps:  float
    loads_ff:       dict      # output port -> load (fF)
    seed:           int
    cycles:         int
    source:         str


def _number(value, where, least=0.0, inclusive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < least or (value == least and not inclusive):
        relation = "at least" if inclusive else "above"
        raise DesignError(f"{where} must be a number {relation} {least:g}, not {value!r}")
    return float(value)


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where} must be a whole number of at least 1, not {value!r}")
    return value


def _name(value, where):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise DesignError(f"{where} is not a Verilog name: {value!r}")
    return value


def read_design(path):
    path = Path(path)
    data = read_toml(path, "design", DesignError)
    where = f"design {path}"
    if set(data) != set(TABLES):
        raise DesignError(f"{where}: tables {sorted(data)}, expected {sorted(TABLES)}")
    for table, keys in TABLES.items():
        if not isinstance(data[table], dict) or set(data[table]) != keys:
            got = sorted(data[table]) if isinstance(data[table], dict) else data[table]
            raise DesignError(f"{where}: [{table}] holds {got}, expected {sorted(keys)}")

    # design
    design = data["design"]
    registers = design["registers"]
    if not isinstance(registers, list) or not registers:
        raise DesignError(f"{where}: [design] registers must list the register instances")
    registers = tuple(_name(name, f"{where}: register") for name in registers)
    if len(set(registers)) != len(registers):
        raise DesignError(f"{where}: [design] registers repeats a name: {list(registers)}")
    if not isinstance(design["verilog"], str) or not design["verilog"].endswith(".v"):
        raise DesignError(f"{where}: [design] verilog must name a .v file, not "
                          f"{design['verilog']!r}")

    # outputs
    loads = data["outputs"]["load_ff"]
    if not isinstance(loads, dict) or not loads:
        raise DesignError(f"{where}: [outputs] load_ff must give each output port a load")
    loads = {_name(port, f"{where}: output"): _number(load, f"{where}: load of {port} (fF)",
                                                       inclusive=True)
             for port, load in loads.items()}

    clock, inputs, pattern = data["clock"], data["inputs"], data["pattern"]
    return Design(
        name=_name(design["name"], f"{where}: [design] name"),
        verilog=design["verilog"],
        top=_name(design["top"], f"{where}: [design] top"),
        registers=registers,
        clock=_name(clock["port"], f"{where}: [clock] port"),
        period_ps=_number(clock["period_ps"], f"{where}: [clock] period_ps"),
        clock_slew_ps=_number(clock["slew_ps"], f"{where}: [clock] slew_ps"),
        input_delay_ps=_number(inputs["delay_ps"], f"{where}: [inputs] delay_ps",
                               inclusive=True),
        input_slew_ps=_number(inputs["slew_ps"], f"{where}: [inputs] slew_ps"),
        loads_ff=loads,
        seed=_count(pattern["seed"], f"{where}: [pattern] seed"),
        cycles=_count(pattern["cycles"], f"{where}: [pattern] cycles"),
        source=str(path),
    )
