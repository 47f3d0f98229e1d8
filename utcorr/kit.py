# ------------------------------------------------------------------
# kit.py : ASAP7 kit paths, Liberty headers and cell catalogue
# ------------------------------------------------------------------
import functools
import gzip
import os
import re
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

KIT_NAME        = "asap7"
KITS            = (KIT_NAME,)
FLAVOURS        = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
LIBERTY_RELEASE = "220123"
CATALOGUE_PATH  = Path(__file__).resolve().parent.parent / "cells.toml"

# Shipped combinational libraries, each at the release that the flow's platform
# config names. At ff the SIMPLE 211120 file is a link to the 250407 release.
COMB_LIBRARIES  = (("INVBUF", "220122"), ("SIMPLE", "211120"))


class KitError(Exception):
    """A kit name, kit file or catalogue entry that cannot be used."""


class UnknownCell(KitError):
    """A cell name that the catalogue or a kit netlist does not hold."""

    def __init__(self, name, known=(), where=""):
        self.name  = name
        self.known = list(known)
        self.where = where
        place = f" ({where})" if where else ""
        cells = ", ".join(self.known) if self.known else "none"
        super().__init__(f"unknown cell {name!r}{place}; the catalogue holds: {cells}")

    def __reduce__(self):
        return (self.__class__, (self.name, self.known, self.where))


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:                 str
    model:                str      # file in models/ngspice
    vdd:                  float    # V
    temperature:          float    # degC
    operating_conditions: str


# The shipped headers are the authority for these values. The test suite compares
# them with the header of every flavour, so a kit update that moves one fails.
CORNERS = {
    "tt": Corner("tt", "7nm_TT.pm", 0.70,  25.0, "PVT_0P7V_25C"),
    "ff": Corner("ff", "7nm_FF.pm", 0.77,   0.0, "PVT_0P77V_0C"),
    "ss": Corner("ss", "7nm_SS.pm", 0.63, 100.0, "PVT_0P63V_100C"),
}


# ------------------------------------------------------------------
# Kit paths
# ------------------------------------------------------------------

def check_kit(name):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not on this machine; the kits here are: {', '.join(KITS)}")


def _environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"environment variable {variable} is not set")
    return Path(value)


def _existing(path, what):
    if not path.exists():
        raise KitError(f"{what} {path} does not exist")
    return path


def kit_root():
    return _existing(_environment_path("PDK_ROOT") / KIT_NAME, "kit folder")


def _corner(corner):
    if corner not in CORNERS:
        raise KitError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def _flavour(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"threshold flavour {flavour!r} is not one of {', '.join(FLAVOURS)}")
    return flavour


def model_file(corner):
    return _existing(kit_root() / "models" / "ngspice" / _corner(corner).model, "model file")


def osdi_library():
    return _existing(kit_root() / "models" / "osdi" / "bsimcmg.osdi", "OSDI library")


def netlist_file(flavour):
    name = f"asap7sc7p5t_28_{_flavour(flavour)}.sp"
    return _existing(kit_root() / "netlist" / name, "cell netlist")


def _suffix(cell_name):
    return cell_name.rsplit("_", 1)[-1] if "_" in cell_name else ""


def flavour_of(cell_name):
    suffix = _suffix(cell_name)
    if suffix not in FLAVOURS:
        raise UnknownCell(cell_name, _catalogue_names(), "its name does not end in _R, _L or _SL")
    return suffix


def threshold_name(flavour):
    return FLAVOURS[_flavour(flavour)]


def _liberty_folder():
    return _environment_path("FLOW_HOME") / "platforms" / KIT_NAME / "lib" / "NLDM"


def seq_liberty(flavour, corner):
    _corner(corner)
    name = (f"asap7sc7p5t_SEQ_{threshold_name(flavour)}_{corner.upper()}"
            f"_nldm_{LIBERTY_RELEASE}.lib")
    return _existing(_liberty_folder() / name, "Liberty file")


def comb_liberty(cell_name, corner):
    """The shipped library that holds a combinational cell at one corner."""
    _corner(corner)
    flavour = threshold_name(flavour_of(cell_name))
    searched, holding = [], []
    for family, release in COMB_LIBRARIES:
        name = f"asap7sc7p5t_{family}_{flavour}_{corner.upper()}_nldm_{release}.lib.gz"
        path = _existing(_liberty_folder() / name, "Liberty file")
        searched.append(name)
        if cell_name in _cell_names(str(path)):
            holding.append(path)
    if len(holding) != 1:
        raise KitError(f"{len(holding)} shipped libraries hold cell {cell_name} at {corner}, "
                       f"not one (searched {', '.join(searched)})")
    return holding[0]


@functools.lru_cache(maxsize=None)
def _cell_names(path):
    return frozenset(CELL_GROUP.findall(liberty_text(path)))


def liberty_cells(path):
    """Names of the cell groups of a Liberty file."""
    return _cell_names(str(path))


# ------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Header:
    library:                       str
    time_unit:                     str
    capacitive_load_unit:          tuple
    voltage_unit:                  str
    current_unit:                  str
    leakage_power_unit:            str
    pulling_resistance_unit:       str
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    nom_process:                   float
    nom_temperature:               float
    nom_voltage:                   float
    operating_conditions:          str
    process:                       float
    temperature:                   float
    voltage:                       float
    voltage_map:                   dict


UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                   "pulling_resistance_unit")
NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")
CONDITION_ATTRIBUTES = ("process", "temperature", "voltage")
UNIT_FORM = re.compile(r"^\d+(\.\d+)?[A-Za-z]+$")
CELL_GROUP = re.compile(r"^\s*cell\s*\(\s*\"?([^)\"\s]+)\"?\s*\)", re.MULTILINE)

LIBERTY_TOKEN = re.compile(r"""
      (?P<space>[ \t\r\f]+|\\\r?\n)
    | (?P<newline>\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>[^\s(){}:;,"\\]+)
    | (?P<other>.)
    """, re.VERBOSE | re.DOTALL)


@dataclass
class _Group:
    name:               str
    args:               list
    simple:             dict
    complex_attributes: list
    groups:             list


class _LibertyReader:
    """Library-level statements of a Liberty file, up to its first cell group."""

    def __init__(self, path, text):
        self.path   = path
        self.tokens = self._tokens(text)
        self.ahead  = None

    def _tokens(self, text):
        line = 1
        for match in LIBERTY_TOKEN.finditer(text):
            kind, value = match.lastgroup, match.group()
            if kind == "other":
                raise self.error(line, f"unexpected character {value!r}")
            if kind in ("word", "string", "punct"):
                yield kind, value, line
            line += value.count("\n")

    def error(self, line, text):
        return KitError(f"{self.path} line {line}: {text}")

    def peek(self):
        if self.ahead is None:
            self.ahead = next(self.tokens, ("end", "", -1))
        return self.ahead

    def take(self):
        token = self.peek()
        self.ahead = None
        return token

    def expect(self, value):
        kind, text, line = self.take()
        if text != value or kind != "punct":
            raise self.error(line, f"expected {value!r}, found {text or 'end of file'!r}")
        return line

    def value(self):
        kind, text, line = self.take()
        if kind not in ("word", "string"):
            raise self.error(line, f"expected a value, found {text or 'end of file'!r}")
        return text.strip('"') if kind == "string" else text

    def arguments(self):
        self.expect("(")
        args = []
        if self.peek()[1] == ")":
            self.take()
            return args
        while True:
            args.append(self.value())
            kind, text, line = self.take()
            if text == ")":
                return args
            if text != ",":
                raise self.error(line, f"expected ',' or ')', found {text or 'end of file'!r}")

    def body(self, group, stop_at_cell):
        while True:
            kind, text, line = self.take()
            if text == "}" and kind == "punct":
                return True
            if kind == "end":
                return False
            if kind != "word":
                raise self.error(line, f"expected an attribute name, found {text!r}")
            if stop_at_cell and text == "cell" and self.peek()[1] == "(":
                return True
            following = self.peek()[1]
            if following == ":":
                self.take()
                value = self.value()
                self.expect(";")
                if text in group.simple:
                    raise self.error(line, f"attribute {text} is given twice")
                group.simple[text] = (value, line)
            elif following == "(":
                args = self.arguments()
                if self.peek()[1] == "{":
                    self.take()
                    inner = _Group(text, args, {}, [], [])
                    if not self.body(inner, False):
                        raise self.error(line, f"file ends inside group {text}")
                    group.groups.append(inner)
                else:
                    self.expect(";")
                    group.complex_attributes.append((text, args, line))
            else:
                raise self.error(line, f"expected ':' or '(' after {text}, found {following!r}")

    def library(self):
        kind, text, line = self.take()
        if text != "library":
            raise self.error(line, f"expected 'library', found {text or 'end of file'!r}")
        args = self.arguments()
        if len(args) != 1:
            raise self.error(line, "library group needs exactly one name")
        self.expect("{")
        group = _Group("library", args, {}, [], [])
        if not self.body(group, True):
            raise self.error(line, "file ends inside the library group")
        return group


def _number(path, name, raw, line):
    try:
        return float(raw)
    except ValueError:
        raise KitError(f"{path} line {line}: {name} value {raw!r} is not a number") from None


def liberty_text(path):
    """Text of a Liberty file, plain or gzip-compressed (.gz)."""
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as handle:
                return handle.read()
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read Liberty file {path}: {error.strerror or error}") from None
    except (EOFError, zlib.error, UnicodeDecodeError) as error:
        raise KitError(f"cannot read Liberty file {path}: {error}") from None


def read_header(path):
    path = Path(path)
    text = liberty_text(path)
    library = _LibertyReader(path, text).library()

    def simple(name, group=library):
        if name not in group.simple:
            where = "library" if group is library else f"{group.name} ({', '.join(group.args)})"
            raise KitError(f"{path}: attribute {name} is missing from {where}")
        return group.simple[name]

    fields = {"library": library.args[0]}
    for name in UNIT_ATTRIBUTES:
        value, line = simple(name)
        if not UNIT_FORM.match(value):
            raise KitError(f"{path} line {line}: {name} value {value!r} is not a unit")
        fields[name] = value
    for name in NUMBER_ATTRIBUTES:
        fields[name] = _number(path, name, *simple(name))

    # capacitance unit
    loads = [(args, line) for name, args, line in library.complex_attributes
             if name == "capacitive_load_unit"]
    if len(loads) != 1:
        raise KitError(f"{path}: capacitive_load_unit must appear once, found {len(loads)}")
    args, line = loads[0]
    if len(args) != 2 or not args[1].isalpha():
        raise KitError(f"{path} line {line}: capacitive_load_unit {args} is not (number, unit)")
    fields["capacitive_load_unit"] = (_number(path, "capacitive_load_unit", args[0], line),
                                      args[1])

    # supply map
    supplies = {}
    for name, args, line in library.complex_attributes:
        if name != "voltage_map":
            continue
        if len(args) != 2 or args[0] in supplies:
            raise KitError(f"{path} line {line}: voltage_map {args} is not a new (supply, volts)")
        supplies[args[0]] = _number(path, f"voltage_map ({args[0]})", args[1], line)
    for supply in ("VDD", "VSS"):
        if supply not in supplies:
            raise KitError(f"{path}: attribute voltage_map ({supply}) is missing from library")
    fields["voltage_map"] = supplies

    # default operating conditions
    condition_name, line = simple("default_operating_conditions")
    matches = [group for group in library.groups
               if group.name == "operating_conditions" and group.args == [condition_name]]
    if len(matches) != 1:
        raise KitError(f"{path} line {line}: default_operating_conditions {condition_name} "
                       f"names {len(matches)} operating_conditions groups, not one")
    fields["operating_conditions"] = condition_name
    for name in CONDITION_ATTRIBUTES:
        fields[name] = _number(path, name, *simple(name, matches[0]))

    return Header(**fields)


@functools.lru_cache(maxsize=None)
def header(flavour, corner):
    return read_header(seq_liberty(flavour, corner))


@functools.lru_cache(maxsize=None)
def _header_of(path):
    return read_header(path)


def comb_header(cell_name, corner):
    return _header_of(str(comb_liberty(cell_name, corner)))


# ------------------------------------------------------------------
# Netlist cutting
# ------------------------------------------------------------------

def _logical_lines(path):
    """Numbered netlist lines with comments dropped and continuations joined."""
    try:
        raw_lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read cell netlist {path}: {error.strerror}") from None
    pending = None
    for number, line in enumerate(raw_lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise KitError(f"{path} line {number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + stripped[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def _cell_subcircuits(cell, netlist_path):
    """The PM_ parasitic subcircuits of a cell in netlist order, then the cell itself."""
    path = Path(netlist_path)
    prefix = f"PM_{cell}%"
    found = {}
    current = None
    for number, line in _logical_lines(path):
        keyword = line.split(None, 1)[0].lower()
        if keyword == ".subckt":
            words = line.split()
            if current is not None:
                raise KitError(f"{path} line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise KitError(f"{path} line {number}: .subckt without a name")
            current = words[1]
            if current == cell or current.startswith(prefix):
                if current in found:
                    raise KitError(f"{path} line {number}: .subckt {current} is defined twice")
                found[current] = []
        if current is None:
            continue
        if current in found:
            found[current].append(line)
        if keyword == ".ends":
            current = None
    if current is not None:
        raise KitError(f"{path}: .subckt {current} has no .ends")

    if cell not in found:
        raise UnknownCell(cell, _catalogue_names(), f"no .subckt of that name in {path}")
    return [lines for name, lines in found.items() if name != cell] + [found[cell]]


# OSDI devices are N instances, and BSIM-CMG sizes a device by nfin, so
# transistors are renamed from M to N and their W= is dropped.
def _clean(line):
    words = [word for word in line.split() if not word.startswith("$")]
    if words and words[0][0] in "Mm":
        words[0] = "N" + words[0][1:]
        words = [word for word in words if not word.lower().startswith("w=")]
    return " ".join(words)


def cut_cell(cell, netlist_path):
    lines = [_clean(line) for block in _cell_subcircuits(cell, netlist_path) for line in block]
    return "\n".join(line for line in lines if line) + "\n"


def write_cut(cell, dest_dir):
    dest_dir = Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    target = dest_dir / f"{cell}.sp"
    target.write_text(cut_cell(cell, netlist_file(flavour_of(cell))))
    return target


@functools.lru_cache(maxsize=None)
def _ports(cell):
    block = _cell_subcircuits(cell, netlist_file(flavour_of(cell)))[-1]
    return tuple(block[0].split()[2:])


def subckt_ports(cell):
    return list(_ports(cell))


# ------------------------------------------------------------------
# DC netlist
# ------------------------------------------------------------------

@dataclass(frozen=True)
class DcNetlist:
    cell:  str
    ports: tuple     # cell ports followed by every inner net
    inner: tuple     # merged nets that are not cell ports
    text:  str


class _UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def _terminals(path, words):
    """The four terminals of a cleaned BSIM-CMG transistor line."""
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    terminals = words[1:first_parameter - 1]
    if len(terminals) != 4:
        raise KitError(f"{path}: transistor line {' '.join(words)!r} does not have four "
                       f"terminals")
    return terminals


def _parasitic_resistors(path, block):
    """Pins and resistor ends of one PM_ subcircuit, whose capacitors are dropped."""
    header = block[0].split()
    resistors = []
    for line in block[1:-1]:
        words = _clean(line).split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "r" and len(words) >= 4:
            resistors.append((words[1].lower(), words[2].lower()))
        elif kind != "c":
            raise KitError(f"{path}: {header[1]}: line {line!r} is neither a resistor nor a "
                           f"capacitor")
    return [pin.lower() for pin in header[2:]], resistors


def merge_cell(cell, netlist_path):
    """The cell with each net's resistor network merged into one node and no capacitor.

    A resistor network is joined by a union-find over its resistors rather than taken whole,
    so a PM_ subcircuit that holds two separate nets gives two nodes. Each node is named after
    the cell port it holds or else after its PM_ suffix (N_8), with a letter added when one
    subcircuit holds several nets (N_8a, N_8b).
    """
    path = Path(netlist_path)
    blocks = _cell_subcircuits(cell, path)
    parasitics = {block[0].split()[1]: _parasitic_resistors(path, block) for block in blocks[:-1]}
    header, *body = blocks[-1]
    ports = header.split()[2:]
    nodes = _UnionFind()

    # cell body
    transistors, instances = [], []
    for line in body[:-1]:
        words = _clean(line).split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "n":
            terminals = _terminals(path, words)
            transistors.append((words[0], terminals, words[1 + len(terminals):]))
            for terminal in terminals:
                nodes.find(("", terminal.lower()))
        elif kind == "x":
            name = words[-1]
            if name not in parasitics:
                raise KitError(f"{path}: {cell}: instance {words[0]} is of {name}, which is "
                               f"not a PM_ subcircuit of the cell")
            pins, resistors = parasitics[name]
            outer = words[1:-1]
            if len(outer) != len(pins):
                raise KitError(f"{path}: {cell}: instance {words[0]} has {len(outer)} nets "
                               f"for the {len(pins)} pins of {name}")
            scope = words[0].lower()
            for pin, net in zip(pins, outer):
                nodes.join((scope, pin), ("", net.lower()))
            for first, second in resistors:
                nodes.join((scope, first), (scope, second))
            instances.append((name, scope, pins))
        elif kind == "r" and len(words) >= 4:
            nodes.join(("", words[1].lower()), ("", words[2].lower()))
        elif kind != "c":
            raise KitError(f"{path}: {cell}: line {line!r} is not a transistor, resistor, "
                           f"capacitor or PM_ instance")

    # port nets
    names = {}
    for port in ports:
        root = nodes.find(("", port.lower()))
        if root in names:
            raise KitError(f"{path}: {cell}: ports {names[root]} and {port} are one net "
                           f"through the parasitic resistors")
        names[root] = port

    # inner nets, in netlist order of their PM_ subcircuits
    inner = []
    for name, scope, pins in instances:
        suffix = name.rsplit("%", 1)[-1]
        roots = list(dict.fromkeys(nodes.find((scope, pin)) for pin in pins))
        new = [root for root in roots if root not in names]
        for number, root in enumerate(new):
            names[root] = f"N_{suffix}" + (chr(ord("a") + number) if len(new) > 1 else "")
            inner.append(names[root])
    for _, terminals, _ in transistors:
        for terminal in terminals:
            root = nodes.find(("", terminal.lower()))
            if root not in names:
                names[root] = terminal
                inner.append(terminal)
    folded = [net.lower() for net in ports + inner]
    if len(set(folded)) != len(folded):
        raise KitError(f"{path}: {cell}: merged net names are not unique: {ports + inner}")

    # transistors on merged nets
    lines = [f".subckt {cell} {' '.join(ports + inner)}"]
    for instance, terminals, rest in transistors:
        merged = [names[nodes.find(("", terminal.lower()))] for terminal in terminals]
        lines.append(" ".join([instance, *merged, *rest]))
    lines.append(".ends")
    return DcNetlist(cell, tuple(ports + inner), tuple(inner), "\n".join(lines) + "\n")


@functools.lru_cache(maxsize=None)
def merged_cell(cell):
    return merge_cell(cell, netlist_file(flavour_of(cell)))


def write_dc(cell, dest_dir):
    dest_dir = Path(dest_dir)
    dest_dir.mkdir(parents=True, exist_ok=True)
    target = dest_dir / f"{cell}_dc.sp"
    target.write_text(merged_cell(cell).text)
    return target


# ------------------------------------------------------------------
# Function strings
# ------------------------------------------------------------------
FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])"
                            r"|(?P<operator>[!&*|+^()]))")


class Function:
    """A Liberty function string over input pins, evaluated at given levels.

    Inversion binds first, then XOR, then AND, then OR, as the Liberty format defines.
    """

    def __init__(self, text, pins, where):
        self.text = text
        self.where = where
        self.tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = FUNCTION_TOKEN.match(text, position)
            if not match:
                raise self.error(f"cannot read {text[position:]!r}")
            kind = match.lastgroup
            value = match.group(kind)
            if kind == "name" and value not in pins:
                raise self.error(f"names {value}, which is not an input ({', '.join(pins)})")
            self.tokens.append((kind, value))
            position = match.end()
        if not self.tokens:
            raise self.error("is empty")
        self.value({pin: 0 for pin in pins})

    def error(self, text):
        return KitError(f"{self.where}: function {self.text!r} {text}")

    def value(self, levels):
        self.levels = levels
        self.position = 0
        result = self._or()
        if self.position != len(self.tokens):
            raise self.error(f"has {self.tokens[self.position][1]!r} where it should end")
        return result

    def _peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def _or(self):
        result = self._and()
        while self._peek() in ("|", "+"):
            self.position += 1
            result |= self._and()
        return result

    def _and(self):
        result = self._xor()
        while self._peek() in ("&", "*"):
            self.position += 1
            result &= self._xor()
        return result

    def _xor(self):
        result = self._not()
        while self._peek() == "^":
            self.position += 1
            result ^= self._not()
        return result

    def _not(self):
        if self._peek() == "!":
            self.position += 1
            return 1 - self._not()
        return self._atom()

    def _atom(self):
        if self.position >= len(self.tokens):
            raise self.error("ends early")
        kind, value = self.tokens[self.position]
        self.position += 1
        if kind == "name":
            return self.levels[value]
        if kind == "constant":
            return int(value)
        if value == "(":
            result = self._or()
            if self._peek() != ")":
                raise self.error("has an unclosed parenthesis")
            self.position += 1
            return result
        raise self.error(f"has {value!r} where a pin or '(' should be")


# ------------------------------------------------------------------
# Cell catalogue
# ------------------------------------------------------------------

CLASSES        = ("flip-flop", "latch", "clock-gate", "scan-flip-flop", "flip-flop-async",
                  "combinational")
FLIP_FLOPS     = ("flip-flop", "scan-flip-flop", "flip-flop-async")
LATCHES        = ("latch", "clock-gate")
NETLISTS       = ("R", "L", "SL", "none")
EDGES          = ("rise", "fall")
CELL_KEYS      = {"name", "netlist", "class", "built", "reason", "reference_pin",
                  "reference_edge", "output", "inputs", "outputs", "ff", "latch", "function",
                  "arc", "stand_in", "stands_in_for", "clock_gating", "forced"}
FF_REQUIRED    = {"state", "clocked_on", "next_state"}
FF_OPTIONAL    = {"clear", "preset", "clear_preset_var1", "clear_preset_var2"}
LATCH_REQUIRED = {"state", "enable", "data_in"}
ARC_KEYS       = {"pin", "related_pin", "side", "when"}
FORCED_LEVELS  = ("low", "high")
FORCED_KEYS    = {"node", "stored_one"}


@dataclass(frozen=True)
class Cell:
    name:           str
    netlist:        str
    klass:          str
    built:          bool
    reason:         str
    reference_pin:  str | None
    reference_edge: str | None
    output:         str | None
    inputs:         list
    outputs:        list
    ff:             dict | None
    latch:          dict | None
    function:       dict
    arcs:           list
    stand_in:       str | None = None
    stands_in_for:  str | None = None
    clock_gating:   str | None = None
    forced:         dict | None = None


class Catalogue:
    def __init__(self, cells):
        self.cells = {}
        for cell in cells:
            if cell.name in self.cells:
                raise KitError(f"cell {cell.name} appears twice in the catalogue")
            self.cells[cell.name] = cell
        for cell in self.cells.values():
            if cell.stand_in is not None:
                partner = self.cells.get(cell.stand_in)
                if partner is None or partner.stands_in_for != cell.name:
                    raise KitError(f"cell {cell.name}: stand-in {cell.stand_in} is not in the "
                                   f"catalogue with stands_in_for = {cell.name!r}")
            if cell.stands_in_for is not None:
                partner = self.cells.get(cell.stands_in_for)
                if partner is None or partner.stand_in != cell.name:
                    raise KitError(f"cell {cell.name}: stands_in_for {cell.stands_in_for} does "
                                   f"not name it as stand_in")

    def cell(self, name):
        if name not in self.cells:
            raise UnknownCell(name, self.names())
        return self.cells[name]

    def names(self):
        return list(self.cells)

    def built(self):
        return [cell for cell in self.cells.values() if cell.built]

    def split(self, names):
        """Sequential and combinational cells among the names, each in their order."""
        gates = [name for name in names if self.cell(name).klass == "combinational"]
        return [name for name in names if name not in gates], gates


class _Entry:
    """One [[cell]] table, read with errors that name the cell and the key."""

    def __init__(self, path, table, index):
        if not isinstance(table, dict):
            raise KitError(f"{path}: cell #{index + 1} is not a table")
        self.path  = path
        self.table = table
        self.name  = table.get("name") if isinstance(table.get("name"), str) else f"#{index + 1}"

    def error(self, key, text):
        return KitError(f"{self.path}: cell {self.name}: key {key} {text}")

    def get(self, key, kind, required=True, table=None, where=""):
        table = self.table if table is None else table
        label = f"{where}.{key}" if where else key
        if key not in table:
            if required:
                raise self.error(label, "is missing")
            return None
        value = table[key]
        if not isinstance(value, kind):
            raise self.error(label, f"has {value!r}, expected a {kind.__name__}")
        if kind is str and required and not value:
            raise self.error(label, "is empty")
        return value

    def names(self, key, table=None, where=""):
        value = self.get(key, list, table=table, where=where)
        if not all(isinstance(item, str) and item for item in value):
            raise self.error(f"{where}.{key}" if where else key, f"has {value!r}, expected names")
        return value

    def level(self, key, table, where):
        if key not in table:
            raise self.error(f"{where}.{key}", "is missing")
        value = table[key]
        if value not in (0, 1) or isinstance(value, bool):
            raise self.error(f"{where}.{key}", f"has {value!r}, expected 0 or 1")
        return value

    def strings(self, key, required, optional=set()):
        table = self.get(key, dict)
        for name in set(table) - required - optional:
            raise self.error(f"{key}.{name}", "is not a known key")
        result = {}
        for name in sorted(required | (optional & set(table))):
            if name == "state":
                state = self.names(name, table, key)
                if len(state) != 2:
                    raise self.error(f"{key}.state", f"has {state!r}, expected two names")
                result[name] = state
            else:
                result[name] = self.get(name, str, table=table, where=key)
        return result


def _read_cell(path, table, index):
    entry = _Entry(path, table, index)
    for key in set(table) - CELL_KEYS:
        raise entry.error(key, "is not a known key")

    name    = entry.get("name", str)
    netlist = entry.get("netlist", str)
    klass   = entry.get("class", str)
    built   = entry.get("built", bool)
    if netlist not in NETLISTS:
        raise entry.error("netlist", f"has {netlist!r}, expected one of {', '.join(NETLISTS)}")
    if klass not in CLASSES:
        raise entry.error("class", f"has {klass!r}, expected one of {', '.join(CLASSES)}")
    if _suffix(name) not in FLAVOURS:
        raise entry.error("name", "does not end in _R, _L or _SL")
    if netlist != "none" and _suffix(name) != netlist:
        raise entry.error("netlist", f"has {netlist!r}, but the name ends in _{_suffix(name)}")
    reason = entry.get("reason", str, required=not built) or ""

    stand_in      = entry.get("stand_in", str, required=False)
    stands_in_for = entry.get("stands_in_for", str, required=False)
    if netlist == "none":
        if built:
            raise entry.error("built", "is true, but the cell has no netlist")
        if stand_in is None:
            raise entry.error("stand_in", "is missing for a cell without a netlist")

    sequential = klass != "combinational"
    reference_pin  = entry.get("reference_pin", str, required=sequential)
    reference_edge = entry.get("reference_edge", str, required=sequential)
    if reference_edge is not None and reference_edge not in EDGES:
        raise entry.error("reference_edge", f"has {reference_edge!r}, expected rise or fall")

    has_pins = netlist != "none"
    output   = entry.get("output", str, required=has_pins)
    inputs   = entry.names("inputs") if has_pins or "inputs" in table else []
    outputs  = entry.names("outputs") if has_pins or "outputs" in table else []
    function = entry.strings("function", set(outputs)) if has_pins else {}
    if output is not None and output not in outputs:
        raise entry.error("output", f"has {output!r}, which is not among the outputs {outputs}")
    if has_pins and reference_pin is not None and reference_pin not in inputs:
        raise entry.error("reference_pin", f"has {reference_pin!r}, not among the inputs {inputs}")

    ff = latch = None
    if has_pins and klass in FLIP_FLOPS:
        ff = entry.strings("ff", FF_REQUIRED, FF_OPTIONAL)
    elif "ff" in table:
        raise entry.error("ff", f"is not expected for class {klass}")
    if has_pins and klass in LATCHES:
        latch = entry.strings("latch", LATCH_REQUIRED)
    elif "latch" in table:
        raise entry.error("latch", f"is not expected for class {klass}")
    clock_gating = entry.get("clock_gating", str, required=has_pins and klass == "clock-gate")

    arcs = []
    for number, arc in enumerate(entry.get("arc", list, required=False) or []):
        where = f"arc[{number}]"
        if not isinstance(arc, dict):
            raise entry.error(where, "is not a table")
        for key in set(arc) - ARC_KEYS:
            raise entry.error(f"{where}.{key}", "is not a known key")
        pin     = entry.get("pin", str, table=arc, where=where)
        related = entry.get("related_pin", str, table=arc, where=where)
        side    = entry.get("side", dict, table=arc, where=where)
        when    = entry.get("when", str, required=False, table=arc, where=where)
        if when is None:
            raise entry.error(f"{where}.when", "is missing")
        for pin_name in [pin, related, *side]:
            if pin_name not in inputs:
                raise entry.error(where, f"names pin {pin_name!r}, not among the inputs {inputs}")
        for pin_name in side:
            entry.level(pin_name, side, f"{where}.side")
        arcs.append({"pin": pin, "related_pin": related, "side": dict(side), "when": when})

    forced = None
    if has_pins and klass in FLIP_FLOPS:
        forced = _read_forced(entry, inputs)
    elif "forced" in table:
        raise entry.error("forced", f"is not expected for class {klass}")

    return Cell(name, netlist, klass, built, reason, reference_pin, reference_edge, output,
                inputs, outputs, ff, latch, function, arcs, stand_in, stands_in_for,
                clock_gating, forced)


def _read_forced(entry, inputs):
    """Storage node forced for leakage at each reference level, and its level for a stored one."""
    table = entry.get("forced", dict)
    for level in set(table) - set(FORCED_LEVELS):
        raise entry.error(f"forced.{level}", "is not a known key")
    nets = {net.lower(): net for net in merged_cell(entry.name).ports}
    driven = {pin.lower() for pin in ["VDD", "VSS", *inputs]}
    forced = {}
    for level in FORCED_LEVELS:
        where = f"forced.{level}"
        item = entry.get(level, dict, table=table, where="forced")
        for key in set(item) - FORCED_KEYS:
            raise entry.error(f"{where}.{key}", "is not a known key")
        node = entry.get("node", str, table=item, where=where)
        if node.lower() not in nets:
            raise entry.error(f"{where}.node", f"has {node!r}, which is not a net of the "
                                                f"merged netlist ({', '.join(nets.values())})")
        if node.lower() in driven:
            raise entry.error(f"{where}.node", f"has {node!r}, which is a supply or input pin")
        forced[level] = {"node": nets[node.lower()],
                         "stored_one": entry.level("stored_one", item, where)}
    return forced


def load_catalogue(path=None):
    path = Path(path) if path is not None else CATALOGUE_PATH
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise KitError(f"cannot read cell catalogue {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"cell catalogue {path} is not valid TOML: {error}") from None
    tables = data.get("cell")
    if not isinstance(tables, list) or not tables:
        raise KitError(f"cell catalogue {path} has no [[cell]] tables")
    return Catalogue([_read_cell(path, table, index) for index, table in enumerate(tables)])


def _catalogue_names():
    """Catalogue names for an UnknownCell message, or none when the catalogue cannot be read.

    The names are taken from the TOML without checking the entries, because a check of a
    flip-flop's forced nodes cuts its netlist and can itself raise UnknownCell.
    """
    try:
        with open(CATALOGUE_PATH, "rb") as handle:
            tables = tomllib.load(handle).get("cell")
    except (OSError, tomllib.TOMLDecodeError):
        return []
    if not isinstance(tables, list):
        return []
    return [table["name"] for table in tables
            if isinstance(table, dict) and isinstance(table.get("name"), str)]
