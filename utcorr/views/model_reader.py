# ------------------------------------------------------------------
# model_reader.py : reader of the written Verilog models
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

# Yosys stops on specparams and on the notifier of $setuphold, so the models are read here.
# The reader takes exactly the forms that utcorr.views.verilog writes and refuses any other
# line.
NAME   = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"-?\d+(?:\.\d+)?"
EDGE   = r"(?:posedge|negedge)"

REFERENCE = re.compile(r"// specparams: tt values at input transition (?P<slew>" + NUMBER
                       + r") ps and load (?P<load>" + NUMBER + r") fF")
MODULE    = re.compile(rf"module (?P<name>{NAME}) \((?P<ports>{NAME}(?:, {NAME})*)\);")
PORT      = re.compile(rf"  (?P<direction>input|output) +(?P<name>{NAME});")
NET       = re.compile(rf"  (?P<kind>reg|wire) +(?P<name>{NAME});")
CLOCKED   = re.compile(rf"  always @\((?P<edge>{EDGE}) (?P<signal>{NAME})\) begin")
NOTIFIED  = re.compile(rf"  always @\((?P<signal>{NAME})\) begin")
ASSIGNED  = re.compile(rf"    (?P<target>{NAME}) +<= (?P<value>[^;]+);")
ASSIGN    = re.compile(rf"  assign (?P<target>{NAME}) = (?P<value>[^;]+);")
BUFFER    = re.compile(rf"  buf \((?P<output>{NAME}), (?P<source>{NAME})\);")
SPECPARAM = re.compile(rf"    specparam (?P<name>{NAME}) += (?P<value>{NUMBER});")
EDGE_PATH = re.compile(rf"    \((?P<edge>{EDGE}) (?P<source>{NAME}) => \((?P<output>{NAME}) : "
                       rf"(?P<data>{NAME})\)\) = \((?P<rise>{NAME}), (?P<fall>{NAME})\);")
PATH      = re.compile(rf"    \((?P<source>{NAME}) => (?P<output>{NAME})\) = "
                       rf"\((?P<rise>{NAME}), (?P<fall>{NAME})\);")
TERM      = rf"{NAME} == 1'b[01]"
COND_PATH = re.compile(rf"    if \((?P<condition>{TERM}(?: && {TERM})*)\) \((?P<source>{NAME}) => "
                       rf"(?P<output>{NAME})\) = \((?P<rise>{NAME}), (?P<fall>{NAME})\);")
SETUPHOLD = re.compile(r"    \$setuphold\((?P<arguments>[^;]*)\);")
EVENT     = re.compile(rf"(?P<edge>{EDGE}) (?P<signal>{NAME})(?: &&& (?P<condition>.+))?")
WORD      = re.compile(NAME)

# IEEE 1364 order of the $setuphold arguments
SETUPHOLD_ARGUMENTS = ("reference", "data", "setup", "hold", "notifier", "timestamp_condition",
                       "timecheck_condition", "delayed_reference", "delayed_data")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Event:
    edge:      str
    signal:    str
    condition: str | None


@dataclass(frozen=True)
class Check:
    reference:         Event
    data:              Event
    setup:             str
    hold:              str
    notifier:          str
    delayed_reference: str
    delayed_data:      str
    line:              int


@dataclass(frozen=True)
class ModulePath:
    edge:      str | None
    source:    str
    output:    str
    data:      str | None
    rise:      str
    fall:      str
    line:      int
    condition: str | None = None


@dataclass
class Model:
    name:       str = ""
    source:     str = ""
    reference:  dict = field(default_factory=dict)
    ports:      list = field(default_factory=list)
    inputs:     list = field(default_factory=list)
    outputs:    list = field(default_factory=list)
    nets:       dict = field(default_factory=dict)      # name -> reg or wire
    clocked:    list = field(default_factory=list)      # (edge, signal, {target: names}, line)
    notified:   list = field(default_factory=list)      # (signal, targets, line)
    assigns:    dict = field(default_factory=dict)      # net -> names read
    buffers:    dict = field(default_factory=dict)      # output -> source
    specparams: dict = field(default_factory=dict)      # name -> (value, line)
    paths:      list = field(default_factory=list)
    checks:     list = field(default_factory=list)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

TOKEN = re.compile(rf"\s*(?:(?P<operand>{NAME}|1'b[01])|(?P<unary>~)|(?P<binary>[&|^])"
                   r"|(?P<open>\()|(?P<close>\)))")


def well_formed(text):
    """An expression of operands, ~, &, |, ^ and balanced parentheses, as the writer emits."""
    position, depth, operand = 0, 0, False
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or not match.group(match.lastgroup):
            return False
        kind = match.lastgroup
        if kind == "operand" or kind in ("unary", "open"):
            if operand:
                return False
            depth += kind == "open"
            operand = kind == "operand"
        else:
            if not operand:
                return False
            if kind == "close":
                depth -= 1
                if depth < 0:
                    return False
            else:
                operand = False
        position = match.end()
    return operand and depth == 0


def _names(text):
    return [word for word in WORD.findall(text) if not re.fullmatch(r"b[01]", word)]


def _arguments(text):
    return [argument.strip() for argument in text.split(",")]


class _Reader:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.lines = self.path.read_text().split("\n")
        except (OSError, UnicodeDecodeError) as error:
            reason = getattr(error, "strerror", None) or str(error)
            raise ModelError(f"model {self.path}: cannot be read ({reason})") from None
        if self.lines and self.lines[-1] == "":
            self.lines.pop()
        self.position = 0
        self.model = Model(source=str(self.path))

    def fail(self, message, number=None):
        number = self.position if number is None else number
        raise ModelError(f"model {self.path} line {number + 1}: {message}")

    def peek(self):
        return self.lines[self.position] if self.position < len(self.lines) else None

    def take(self, pattern=None, text=None, what=""):
        line = self.peek()
        if line is None:
            self.fail(f"ends where {what or text} should follow")
        match = pattern.fullmatch(line) if pattern is not None else (line == text or None)
        if not match:
            self.fail(f"{line!r} is not {what or repr(text)}")
        self.position += 1
        return match

    def read(self):
        self.header()
        self.take(text="`timescale 1ps/1fs")
        self.take(text="`celldefine")
        module = self.take(MODULE, what="the module line")
        self.model.name = module["name"]
        self.model.ports = module["ports"].split(", ")
        self.body()
        self.specify()
        self.take(text="endmodule")
        self.take(text="`endcelldefine")
        if self.peek() is not None:
            self.fail(f"{self.peek()!r} follows `endcelldefine")
        declared = self.model.inputs + self.model.outputs
        if sorted(declared) != sorted(self.model.ports) or len(set(declared)) != len(declared):
            self.fail(f"declares ports {declared}, the module line lists {self.model.ports}", 0)
        return self.model

    def header(self):
        while self.peek() is not None and self.peek().startswith("//"):
            match = REFERENCE.fullmatch(self.peek())
            if match:
                if self.model.reference:
                    self.fail("states the specparams' reference twice")
                self.model.reference = {"slew_ps": float(match["slew"]),
                                        "load_ff": float(match["load"])}
            self.position += 1
        if not self.model.reference:
            self.fail("the header does not state the specparams' input transition and load")

    def body(self):
        while True:
            line = self.peek()
            if line is None:
                self.fail("ends before specify")
            if line == "  specify":
                return
            number = self.position
            self.position += 1
            if line == "":
                continue
            if match := PORT.fullmatch(line):
                direction = self.model.inputs if match["direction"] == "input" \
                    else self.model.outputs
                direction.append(match["name"])
            elif match := NET.fullmatch(line):
                if match["name"] in self.model.nets:
                    self.fail(f"declares {match['name']} twice", number)
                self.model.nets[match["name"]] = match["kind"]
            elif match := CLOCKED.fullmatch(line):
                targets = self.block(number)
                self.model.clocked.append((match["edge"], match["signal"], targets, number + 1))
            elif match := NOTIFIED.fullmatch(line):
                targets = self.block(number)
                if any(names for names in targets.values()):
                    self.fail("a notifier block may only set its state to 1'bx", number)
                self.model.notified.append((match["signal"], sorted(targets), number + 1))
            elif match := ASSIGN.fullmatch(line):
                if not well_formed(match["value"]):
                    self.fail(f"{match['value']!r} is not an expression of the writer", number)
                self.model.assigns[match["target"]] = _names(match["value"])
            elif match := BUFFER.fullmatch(line):
                self.model.buffers[match["output"]] = match["source"]
            else:
                self.fail(f"{line!r} is not a line the model writer emits", number)

    def block(self, opened):
        targets = {}
        while True:
            line = self.peek()
            if line is None:
                self.fail("an always block is not closed", opened)
            self.position += 1
            if line == "  end":
                if not targets:
                    self.fail("an always block assigns nothing", opened)
                return targets
            match = ASSIGNED.fullmatch(line)
            if not match:
                self.fail(f"{line!r} is not an assignment of the writer")
            value = match["value"].strip()
            if value != "1'bx" and not well_formed(value):
                self.fail(f"{value!r} is not an expression of the writer")
            targets[match["target"]] = [] if value == "1'bx" else _names(value)

    def specify(self):
        self.take(text="  specify")
        while True:
            line = self.peek()
            if line is None:
                self.fail("ends before endspecify")
            number = self.position
            self.position += 1
            if line == "  endspecify":
                return
            if match := SPECPARAM.fullmatch(line):
                if match["name"] in self.model.specparams:
                    self.fail(f"specparam {match['name']} is declared twice", number)
                self.model.specparams[match["name"]] = (float(match["value"]), number + 1)
            elif match := EDGE_PATH.fullmatch(line):
                self.model.paths.append(ModulePath(match["edge"], match["source"],
                                                   match["output"], match["data"], match["rise"],
                                                   match["fall"], number + 1))
            elif match := PATH.fullmatch(line):
                self.model.paths.append(ModulePath(None, match["source"], match["output"], None,
                                                   match["rise"], match["fall"], number + 1))
            elif match := COND_PATH.fullmatch(line):
                self.model.paths.append(ModulePath(None, match["source"], match["output"], None,
                                                   match["rise"], match["fall"], number + 1,
                                                   match["condition"]))
            elif match := SETUPHOLD.fullmatch(line):
                self.model.checks.append(self.setuphold(match["arguments"], number))
            else:
                self.fail(f"{line!r} is not a specify line the model writer emits", number)

    def setuphold(self, text, number):
        arguments = _arguments(text)
        if not 4 <= len(arguments) <= len(SETUPHOLD_ARGUMENTS):
            self.fail(f"$setuphold has {len(arguments)} arguments, IEEE 1364 allows 4 to "
                      f"{len(SETUPHOLD_ARGUMENTS)}", number)
        arguments += [""] * (len(SETUPHOLD_ARGUMENTS) - len(arguments))
        given = dict(zip(SETUPHOLD_ARGUMENTS, arguments))
        events = {}
        for key in ("reference", "data"):
            match = EVENT.fullmatch(given[key])
            if not match:
                self.fail(f"$setuphold {key} event {given[key]!r} is not an edge and a signal",
                          number)
            events[key] = Event(match["edge"], match["signal"], match["condition"])
        for key in ("setup", "hold", "notifier", "delayed_reference", "delayed_data"):
            if given[key] and not re.fullmatch(NAME, given[key]):
                self.fail(f"$setuphold {key} {given[key]!r} is not a name", number)
        for key in ("timestamp_condition", "timecheck_condition"):
            if given[key]:
                self.fail(f"$setuphold {key} {given[key]!r} is not written by the model writer",
                          number)
        return Check(events["reference"], events["data"], given["setup"], given["hold"],
                     given["notifier"], given["delayed_reference"], given["delayed_data"],
                     number + 1)


def read_model(path):
    return _Reader(path).read()
