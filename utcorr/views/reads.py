# ------------------------------------------------------------------
# reads.py : OpenSTA and Icarus reads of the written views
# ------------------------------------------------------------------
import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from utcorr import kit
from utcorr.views.conditions import ConditionError
from utcorr.views.conditions import gate_arcs as conditional_arcs
from utcorr.views.model_reader import ModelError, read_model

REPOSITORY = Path(__file__).resolve().parents[2]
STA_SCRIPT = REPOSITORY / "sta" / "read_views.tcl"

TOOL_TIMEOUT_S  = 120
SELECTIONS      = ("min", "typ", "max")
EDGES           = ("rise", "fall")
TOLERANCE_PS    = 1e-3
MINIMUM_GAP_PS  = 1000
GAP_DELAY_RATIO = 4
BENCH_MODULE    = "utcorr_bench"

PROBLEM_LINE    = re.compile(r"\b(warning|error|sorry)\b", re.IGNORECASE)
STA_PROBLEM     = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
SECTION_MARKER  = re.compile(r"^utcorr section (\w+)$")
TABLE_TITLE     = re.compile(r"^(Delay|Check) type\s+Total\s+Annotated\s+Annotated$")
TABLE_RULE      = re.compile(r"^-+$")
TABLE_ROW       = re.compile(r"^(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)$")
TABLE_TOTAL     = re.compile(r"^(\d+)\s+(\d+)\s+(\d+)$")
ARC_ENTRY       = re.compile(r"^(\w+)\s+(\S+) -> (\S+)(?:\s+(\S.*))?$")

# Icarus 13 runs no timing check, so these two warnings come with every
# $setuphold of a model and every TIMINGCHECK block of an SDF.
COMPILE_EXPECTED = re.compile(
    r"^.+:\d+: warning: Timing checks are not supported\. Delayed reference and data "
    r"signals become copies of the original reference and data signals\.$")
RUN_EXPECTED     = re.compile(r"^SDF WARNING: .+:\d+: TIMINGCHECK not supported\.$")

# Icarus 13 parses a COND IOPATH and drops it, and says so only under -sdf-warn. Every run
# passes that flag, so each COND of the SDF must be named once, and a conditional path keeps
# the specparams of its if in the model.
COND_EXPECTED    = re.compile(r"^SDF WARNING: (.+):(\d+): COND not supported\.$")
COND_LINE        = re.compile(r"\(\s*COND\b")
SDF_WARN_FLAG    = "-sdf-warn"
ARRIVAL_LINE     = re.compile(r"^utcorr arc (\d+) before (\S+) (?:arrival (\S+)|(none))$")
DONE_LINE        = "utcorr done"

IDENTIFIER = re.compile(r"^[A-Za-z_]\w*$")
STATEMENT  = re.compile(r"[^;]*;")
INSTANCE   = re.compile(r"^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(r"\s*\.([A-Za-z_]\w*)\s*\(\s*([A-Za-z_]\w*)\s*\)\s*(,|$)")


TIMESCALE_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
TIMESCALE       = re.compile(r"\s*(1|10|100)(?:\.0*)?\s*(fs|ps|ns|us)\s*")


class ReadError(RuntimeError):
    """A tool refused a written view, or a read could not be made or checked."""


def timescale_ps(text):
    """Picoseconds of one SDF unit. Icarus reads SDF numbers in the design's time unit
    whatever TIMESCALE says, so expected arrivals are scaled by it here."""
    match = TIMESCALE.fullmatch(str(text or ""))
    if not match:
        raise ReadError(f"SDF TIMESCALE {text!r} is not 1, 10 or 100 of fs, ps, ns or us")
    return float(match.group(1)) * TIMESCALE_UNITS[match.group(2)]


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{what} {path} does not exist")
    return path.resolve()


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ReadError(f"{name} not found on PATH")
    return path


def _run(command, what, **options):
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT_S, **options)
    except subprocess.TimeoutExpired:
        raise ReadError(f"{what} did not finish within {TOOL_TIMEOUT_S} s") from None
    return result.returncode, result.stdout + result.stderr


def _numbered(text):
    return list(enumerate(text.splitlines(), 1))


# ------------------------------------------------------------------
# OpenSTA read
# ------------------------------------------------------------------

class _Report:
    """Lines of one annotation report between two section markers."""

    def __init__(self, log, kind, lines):
        self.log   = log
        self.kind  = kind
        self.lines = [(number, line.strip()) for number, line in lines if line.strip()]
        self.place = 0

    def error(self, number, text):
        return ReadError(f"{self.log} line {number}: {self.kind} report {text}")

    def next(self, pattern, what):
        if self.place >= len(self.lines):
            last = self.lines[-1][0] if self.lines else 0
            raise self.error(last, f"ends where {what} should follow")
        number, line = self.lines[self.place]
        match = pattern.match(line)
        if not match:
            raise self.error(number, f"has {line!r} where {what} should be")
        self.place += 1
        return number, match

    def peek(self):
        return self.lines[self.place][1] if self.place < len(self.lines) else None

    def read(self, rows_allowed, entry_kinds):
        self.next(re.compile(r"^Not$"), "the table heading")
        self.next(TABLE_TITLE, "the table heading")
        self.next(TABLE_RULE, "a rule")

        # count table
        counts = {}
        while self.peek() is not None and not TABLE_RULE.match(self.peek()):
            number, match = self.next(TABLE_ROW, "a count row")
            label = match.group(1)
            total, annotated, missing = (int(match.group(index)) for index in (2, 3, 4))
            if label not in rows_allowed or label in counts:
                raise self.error(number, f"has an unexpected row {label!r}")
            if total != annotated + missing:
                raise self.error(number, f"row {label!r} does not add up")
            counts[label] = (annotated, missing)
        self.next(TABLE_RULE, "a rule")
        number, match = self.next(TABLE_TOTAL, "the total row")
        total, annotated, missing = (int(match.group(index)) for index in (1, 2, 3))
        rows = (sum(row[0] for row in counts.values()), sum(row[1] for row in counts.values()))
        if (annotated, missing) != rows or total != annotated + missing:
            raise self.error(number, "total row does not match the rows above it")

        # arc lists
        self.next(re.compile(r"^Annotated Arcs$"), "the annotated list")
        annotated_arcs = self._entries(entry_kinds)
        self.next(re.compile(r"^Unannotated Arcs$"), "the unannotated list")
        missing_arcs = self._entries(entry_kinds)
        if self.place != len(self.lines):
            number, line = self.lines[self.place]
            raise self.error(number, f"has {line!r} after the unannotated list")

        for label, kind in entry_kinds.items():
            expected = counts.get(label, (0, 0))
            listed = (sum(1 for _, entry in annotated_arcs if entry[0] == kind),
                      sum(1 for _, entry in missing_arcs if entry[0] == kind))
            if listed != expected:
                last = self.lines[-1][0]
                raise self.error(last, f"lists {listed[0]} annotated and {listed[1]} "
                                       f"unannotated {kind} arcs, its table counts "
                                       f"{expected[0]} and {expected[1]}")
        return counts, annotated_arcs, missing_arcs

    def _entries(self, entry_kinds):
        kinds = set(entry_kinds.values())
        entries = []
        while self.peek() is not None and self.peek() != "Unannotated Arcs":
            number, match = self.next(ARC_ENTRY, "an arc")
            if match.group(1) not in kinds:
                raise self.error(number, f"lists an arc of kind {match.group(1)!r}")
            entries.append((number, match.groups()))
        return entries


def _sections(log, lines):
    sections, current = {}, None
    for number, line in lines:
        match = SECTION_MARKER.match(line.strip())
        if match:
            current = match.group(1)
            sections[current] = []
        elif current is not None:
            sections[current].append((number, line))
    for name in ("delay", "check", "end"):
        if name not in sections:
            raise ReadError(f"{log}: the {name} section of the annotation reports is missing")
    return sections


def _entry_text(entry):
    kind, source, sink, condition = entry
    return f"{kind} {source} -> {sink}" + (f" {condition}" if condition else "")


def opensta_read(libraries, netlist, top, sdf, work_dir):
    """Read the views into OpenSTA and check every cell arc and check is annotated."""
    libraries = [_existing(path, "Liberty file") for path in libraries]
    if not libraries:
        raise ReadError("OpenSTA read needs at least one Liberty file")
    netlist = _existing(netlist, "netlist")
    sdf     = _existing(sdf, "SDF file")
    for path in libraries:
        if any(character.isspace() for character in str(path)):
            raise ReadError(f"Liberty path {path} holds white space, which the space-separated "
                            "UTCORR_LIBERTY list cannot carry")
    sta = _tool("sta")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    log = work_dir / "opensta_read.log"

    command = [sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    environment = dict(os.environ, UTCORR_LIBERTY=" ".join(str(path) for path in libraries),
                       UTCORR_NETLIST=str(netlist), UTCORR_TOP=top, UTCORR_SDF=str(sdf))
    code, output = _run(command, f"OpenSTA read of {sdf}", env=environment, cwd=work_dir)
    log.write_text(output)
    lines = _numbered(output)

    # tool messages
    problems = [f"{log} line {number}: {line.strip()}" for number, line in lines
                if STA_PROBLEM.search(line)]
    if problems:
        raise ReadError(f"OpenSTA read of {sdf} printed warnings or errors:\n"
                        + "\n".join(problems))
    if code != 0:
        raise ReadError(f"OpenSTA read of {sdf} exited with {code}, see {log}")

    # annotation reports
    sections = _sections(log, lines)
    delay_counts, delay_annotated, delay_missing = _Report(log, "delay", sections["delay"]).read(
        {"cell arcs"}, {"cell arcs": "delay"})
    check_counts, check_annotated, check_missing = _Report(log, "check", sections["check"]).read(
        {"cell setup arcs", "cell hold arcs"},
        {"cell setup arcs": "setup", "cell hold arcs": "hold"})
    if "cell arcs" not in delay_counts or sum(delay_counts["cell arcs"]) == 0:
        raise ReadError(f"{log}: OpenSTA found no cell delay arc in {top} of {netlist}, so "
                        "nothing was checked")

    result = {
        "command":       command,
        "log":           str(log),
        "delay_arcs":    dict(zip(("annotated", "not_annotated"), delay_counts["cell arcs"])),
        "setup_checks":  dict(zip(("annotated", "not_annotated"),
                                  check_counts.get("cell setup arcs", (0, 0)))),
        "hold_checks":   dict(zip(("annotated", "not_annotated"),
                                  check_counts.get("cell hold arcs", (0, 0)))),
        "annotated":     [_entry_text(entry) for _, entry in delay_annotated + check_annotated],
        "not_annotated": [_entry_text(entry) for _, entry in delay_missing + check_missing],
    }

    missing = delay_missing + check_missing
    if missing:
        listed = "\n".join(f"{log} line {number}: {_entry_text(entry)}"
                           for number, entry in missing)
        raise ReadError(f"{sdf} leaves arcs of {top} not annotated ({len(missing)}):\n{listed}")
    return result


# ------------------------------------------------------------------
# Arcs of a catalogue cell
# ------------------------------------------------------------------

def _levels(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def _flop_arcs(cell, instance):
    reference = cell.reference_pin
    if cell.reference_edge not in EDGES or reference not in cell.inputs:
        raise ReadError(f"cell {cell.name}: reference pin {reference} and edge "
                        f"{cell.reference_edge} do not name a clock edge")
    idle   = 0 if cell.reference_edge == "rise" else 1
    data   = [pin for pin in cell.inputs if pin != reference]
    clock  = kit.Function(cell.ff["clocked_on"], cell.inputs, f"cell {cell.name} clocked_on")
    next_state = kit.Function(cell.ff["next_state"], cell.inputs,
                              f"cell {cell.name} next_state")
    state  = cell.ff["state"]

    # data levels that store each value
    stored = {}
    for levels in _levels(data):
        for value in (0, 1):
            after = {**levels, reference: 1 - idle}
            if value not in stored and next_state.value(after) == value:
                stored[value] = levels
        if clock.value({**levels, reference: idle}) != 0 \
                or clock.value({**levels, reference: 1 - idle}) != 1:
            raise ReadError(f"cell {cell.name}: clocked_on {cell.ff['clocked_on']} is not "
                            f"active at the {cell.reference_edge} edge of {reference}")
    if len(stored) != 2:
        raise ReadError(f"cell {cell.name}: next_state {cell.ff['next_state']} cannot store "
                        "both a zero and a one")

    arcs = []
    for output in cell.outputs:
        function = kit.Function(cell.function[output], state,
                                f"cell {cell.name} function of {output}")
        held = {value: function.value({state[0]: value, state[1]: 1 - value})
                for value in (0, 1)}
        if held[0] == held[1]:
            raise ReadError(f"cell {cell.name}: output {output} does not depend on the "
                            f"stored state, so {reference} has no arc to it")
        for to_edge in EDGES:
            target = 1 if to_edge == "rise" else 0
            after  = next(value for value in (0, 1) if held[value] == target)
            setup  = [{reference: idle, **stored[1 - after]},
                      {reference: 1 - idle},
                      {reference: idle},
                      dict(stored[after])]
            arcs.append({"instance": instance, "from_pin": reference,
                         "from_edge": cell.reference_edge, "to_pin": output,
                         "to_edge": to_edge, "condition": "", "setup": setup})
    return arcs


def _gate_arcs(cell, instance):
    """Each edge of every gate arc in its first side state, with the arc's sdf_cond."""
    arcs = []
    for output in cell.outputs:
        function = kit.Function(cell.function[output], cell.inputs,
                                f"cell {cell.name} function of {output}")
        try:
            found = conditional_arcs(function, cell.inputs, output, f"cell {cell.name}")
        except ConditionError as error:
            raise ReadError(f"{error}, so no side levels make an arc") from None
        for arc in found:
            pin, sensitising = arc["pin"], arc["sides"][0]
            for to_edge in EDGES:
                target = 1 if to_edge == "rise" else 0
                after  = next(level for level in (0, 1)
                              if function.value({**sensitising, pin: level}) == target)
                levels = {**sensitising, pin: 1 - after}
                arcs.append({"instance": instance, "from_pin": pin,
                             "from_edge": "rise" if after else "fall", "to_pin": output,
                             "to_edge": to_edge, "condition": arc["sdf_cond"],
                             "setup": [{name: levels[name] for name in cell.inputs}]})
    return arcs


def specparam_delays(model_path, arc):
    """Rise or fall specparam of the model path that an arc takes, in ps, for a path whose
    SDF value Icarus does not annotate."""
    try:
        model = read_model(model_path)
    except ModelError as error:
        raise ReadError(str(error)) from None
    paths = [path for path in model.paths
             if path.source == arc["from_pin"] and path.output == arc["to_pin"]
             and (path.condition or "") == arc.get("condition", "")]
    if len(paths) != 1:
        raise ReadError(f"model {model_path}: {len(paths)} paths from {arc['from_pin']} to "
                        f"{arc['to_pin']} under {arc.get('condition') or 'no condition'}, not 1")
    name = paths[0].rise if arc["to_edge"] == "rise" else paths[0].fall
    if name not in model.specparams:
        raise ReadError(f"model {model_path}: path line {paths[0].line} names the undeclared "
                        f"specparam {name}")
    value = model.specparams[name][0]
    return {selection: value for selection in SELECTIONS}


def arcs_for(cell, instance):
    """Delay arcs of one instance of a catalogue cell, each with the input levels that make it."""
    if isinstance(cell, str):
        cell = kit.load_catalogue().cell(cell)
    if cell.klass == "flip-flop":
        return _flop_arcs(cell, instance)
    if cell.klass == "combinational":
        return _gate_arcs(cell, instance)
    raise ReadError(f"cell {cell.name} is of class {cell.klass}, and arcs are built for "
                    "flip-flops and combinational cells only")


# ------------------------------------------------------------------
# Harness netlist
# ------------------------------------------------------------------

def _harness(netlist, top):
    """Port directions of the top module and the pin-to-net map of each instance."""
    raw = netlist.read_text()
    text = re.sub(r"//[^\n]*", "", raw)
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text,
                  flags=re.DOTALL)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if module is None:
        raise ReadError(f"netlist {netlist} has no module {top}")

    ports, instances = {}, {}
    for match in STATEMENT.finditer(module.group(1)):
        statement = match.group()[:-1].strip()
        indent = len(match.group()) - len(match.group().lstrip())
        line = text.count("\n", 0, module.start(1) + match.start() + indent) + 1
        words = statement.split(None, 1)
        if not words or statement.startswith("("):
            continue
        if words[0] in ("input", "output", "inout"):
            names = re.sub(r"^wire\b", "", words[1].strip() if len(words) > 1 else "").split(",")
            for name in (name.strip() for name in names):
                if not IDENTIFIER.match(name):
                    raise ReadError(f"{netlist} line {line}: port {name!r} is not a plain "
                                    "single-bit name")
                ports[name] = words[0]
            continue
        if words[0] in ("wire", "assign"):
            continue
        instance = INSTANCE.match(statement)
        if instance is None or not instance.group(3).strip().startswith("."):
            raise ReadError(f"{netlist} line {line}: cannot read {statement[:60]!r} as a "
                            "port declaration or a cell instance")
        body, connections, place = instance.group(3).strip(), {}, 0
        while place < len(body):
            connection = CONNECTION.match(body, place)
            if connection is None:
                raise ReadError(f"{netlist} line {line}: cannot read the connections of "
                                f"{instance.group(2)}")
            connections[connection.group(1)] = connection.group(2)
            place = connection.end()
        instances[instance.group(2)] = (instance.group(1), connections)
    return ports, instances


# ------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------

def _arc_name(arc):
    return (f"{arc['instance']} {arc['from_pin']} {arc['from_edge']} to "
            f"{arc['to_pin']} {arc['to_edge']}"
            + (f" if ({arc['condition']})" if arc.get("condition") else ""))


def _checked_arcs(arcs, ports, instances, netlist):
    checked = []
    for number, arc in enumerate(arcs):
        where = f"arc #{number}"
        for key in ("instance", "from_pin", "from_edge", "to_pin", "to_edge", "setup",
                    "expected_ps"):
            if key not in arc:
                raise ReadError(f"{where}: key {key} is missing")
        where = f"arc #{number} ({_arc_name(arc)})"
        if arc["instance"] not in instances:
            raise ReadError(f"{where}: {netlist} has no instance {arc['instance']}")
        connections = instances[arc["instance"]][1]

        def port(pin, direction):
            net = connections.get(pin)
            if net is None or ports.get(net) != direction:
                raise ReadError(f"{where}: pin {pin} of {arc['instance']} is not wired to "
                                f"an {direction} port of the harness")
            return net

        if arc["from_edge"] not in EDGES or arc["to_edge"] not in EDGES:
            raise ReadError(f"{where}: edges must be rise or fall")
        driven = {pin: net for pin, net in connections.items() if ports.get(net) == "input"}
        levels = {}
        for assignment in arc["setup"]:
            for pin, level in assignment.items():
                port(pin, "input")
                if level not in (0, 1):
                    raise ReadError(f"{where}: setup level {level!r} of {pin} is not 0 or 1")
                levels[pin] = level
        unknown = sorted(set(driven) - set(levels))
        if unknown:
            raise ReadError(f"{where}: setup leaves {', '.join(unknown)} of the instance at no "
                            "known level")
        start = 0 if arc["from_edge"] == "rise" else 1
        if levels.get(arc["from_pin"]) != start:
            raise ReadError(f"{where}: setup leaves {arc['from_pin']} at "
                            f"{levels.get(arc['from_pin'])}, so it cannot {arc['from_edge']}")

        expected = arc["expected_ps"]
        for selection in SELECTIONS:
            value = expected.get(selection) if isinstance(expected, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise ReadError(f"{where}: expected_ps {selection} {value!r} is not a delay")
        checked.append({**arc, "from_port": port(arc["from_pin"], "input"),
                        "to_port": port(arc["to_pin"], "output"),
                        "setup_ports": [{driven[pin]: level for pin, level in assignment.items()}
                                        for assignment in arc["setup"]]})
    if not checked:
        raise ReadError("Icarus run has no arc to measure")
    return checked


def _testbench(top, ports, sdf, arcs, gap):
    text = ["`timescale 1ps/1fs", f"module {BENCH_MODULE};"]
    for name, direction in ports.items():
        if direction == "input":
            text.append(f"  reg  {name} = 1'b0;")
        else:
            text.append(f"  wire {name};")
    text += ["  real utcorr_start;", "  reg  utcorr_before;", ""]
    connections = ", ".join(f".{name}({name})" for name in ports)
    text += [f"  {top} dut ({connections});", "",
             f'  initial $sdf_annotate("{sdf}", dut);', "", "  initial begin"]

    for number, arc in enumerate(arcs):
        target = "1'b1" if arc["to_edge"] == "rise" else "1'b0"
        edge   = "1'b1" if arc["from_edge"] == "rise" else "1'b0"
        output = arc["to_port"]
        text.append(f"    // arc {number}: {_arc_name(arc)}")
        for assignment in arc["setup_ports"]:
            steps = " ".join(f"{name} = 1'b{level};" for name, level in assignment.items())
            text.append(f"    #{gap} {steps}")
        text += [f"    #{gap} utcorr_before = {output};",
                 "    utcorr_start = $realtime;",
                 f"    {arc['from_port']} = {edge};",
                 f"    fork : arc_{number}",
                 "      begin",
                 f"        wait ({output} === {target});",
                 f'        $display("utcorr arc {number} before %b arrival %.6f", '
                 "utcorr_before, $realtime - utcorr_start);",
                 f"        disable arc_{number};",
                 "      end",
                 "      begin",
                 f"        #{gap};",
                 f'        $display("utcorr arc {number} before %b none", utcorr_before);',
                 f"        disable arc_{number};",
                 "      end",
                 "    join"]
    text += [f"    #{gap} $display(\"{DONE_LINE}\");", "    $finish;", "  end",
             "endmodule", ""]
    return "\n".join(text)


def _messages(output, log, offset, expected):
    """Expected warnings, and every other warning or error line with its log line."""
    seen, other = [], []
    for number, line in _numbered(output):
        if expected.match(line):
            seen.append(line)
        elif PROBLEM_LINE.search(line):
            other.append(f"{log} line {offset + number}: {line}")
    return seen, other


def _arrivals(output, log, offset, arcs, selection):
    found, done = {}, False
    for number, line in _numbered(output):
        if line == DONE_LINE:
            done = True
            continue
        if not line.startswith("utcorr"):
            continue
        match = ARRIVAL_LINE.match(line)
        index = int(match.group(1)) if match else -1
        if match is None or index >= len(arcs) or index in found:
            raise ReadError(f"{log} line {offset + number}: cannot read {line!r}")
        try:
            arrival = None if match.group(4) else float(match.group(3))
        except ValueError:
            raise ReadError(f"{log} line {offset + number}: cannot read {line!r}") from None
        found[index] = (match.group(2), arrival)
    if not done:
        raise ReadError(f"{log}: the run at -T {selection} ended before its last arc")
    return found


def _step(command, what, log, before, expected, warnings, work_dir):
    """One tool call whose output is added to the log; any message but the expected ones, or
    a non-zero exit, fails. Returns the whole log text."""
    code, output = _run(command, what, cwd=work_dir)
    log.write_text(before + output)
    seen, other = _messages(output, log, len(before.splitlines()), expected)
    warnings += [line for line in seen if line not in warnings]
    if other:
        raise ReadError(f"{what} printed warnings or errors:\n" + "\n".join(other))
    if code != 0:
        raise ReadError(f"{what} exited with {code}, see {log}")
    return before + output


def icarus_run(models, netlist, top, sdf, arcs, work_dir):
    """Simulate the SDF-annotated harness at each delay selection and check every arrival."""
    models  = [_existing(path, "Verilog model") for path in models]
    netlist = _existing(netlist, "netlist")
    sdf     = _existing(sdf, "SDF file")
    if any(character in str(sdf) for character in '"\\\n'):
        raise ReadError(f"SDF path {sdf} cannot go into a Verilog string")
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)

    ports, instances = _harness(netlist, top)
    arcs = _checked_arcs(arcs, ports, instances, netlist)
    conditions = [number for number, line in enumerate(sdf.read_text().splitlines(), 1)
                  if COND_LINE.search(line)]
    run_expected = re.compile(f"{RUN_EXPECTED.pattern}|{COND_EXPECTED.pattern}")
    largest = max(arc["expected_ps"][selection] for arc in arcs for selection in SELECTIONS)
    gap = MINIMUM_GAP_PS * max(1, math.ceil(GAP_DELAY_RATIO * largest / MINIMUM_GAP_PS))
    bench = work_dir / "icarus_bench.v"
    bench.write_text(_testbench(top, ports, sdf, arcs, gap))

    commands, logs, warnings, arrivals, failures, unnamed = {}, {}, [], [], [], []
    for selection in SELECTIONS:
        image = work_dir / f"icarus_{selection}.vvp"
        log   = work_dir / f"icarus_{selection}.log"
        # The testbench goes first, so a harness without a timescale directive
        # takes 1ps/1fs from it.
        compile_command = [iverilog, "-gspecify", "-T", selection, "-s", BENCH_MODULE,
                           "-o", str(image), str(bench), str(netlist), *map(str, models)]
        run_command = [vvp, "-n", str(image), SDF_WARN_FLAG]
        commands[selection] = [compile_command, run_command]
        logs[selection] = str(log)

        # compile, then simulate, into one log
        compiled = _step(compile_command, f"iverilog -T {selection}", log, "",
                         COMPILE_EXPECTED, warnings, work_dir)
        offset = len(compiled.splitlines())
        output = _step(run_command, f"vvp at -T {selection}", log, compiled, run_expected,
                       warnings, work_dir)[len(compiled):]

        # every COND dropped, and named
        named = sorted(int(match.group(2)) for match in map(COND_EXPECTED.match,
                                                             output.splitlines())
                       if match and Path(match.group(1)).resolve() == sdf)
        if named != conditions:
            unnamed.append(f"vvp at -T {selection}: Icarus names the COND lines {named} of "
                            f"{sdf.name} as not supported, the file holds COND on lines "
                            f"{conditions}")

        # arrivals
        found = _arrivals(output, log, offset, arcs, selection)
        for number, arc in enumerate(arcs):
            name = f"{_arc_name(arc)} at -T {selection}"
            expected = float(arc["expected_ps"][selection])
            if number not in found:
                failures.append(f"{name}: no arrival line, expected {expected:.6f} ps")
                continue
            before, arrival = found[number]
            start = "0" if arc["to_edge"] == "rise" else "1"
            if before != start:
                failures.append(f"{name}: {arc['to_pin']} was {before} before the edge, not "
                                f"{start}, expected {expected:.6f} ps")
                continue
            if arrival is None:
                failures.append(f"{name}: {arc['to_pin']} did not move within {gap} ps, "
                                f"expected {expected:.6f} ps")
                continue
            difference = round(arrival - expected, 6)
            arrivals.append({"instance": arc["instance"], "from_pin": arc["from_pin"],
                             "from_edge": arc["from_edge"], "to_pin": arc["to_pin"],
                             "to_edge": arc["to_edge"], "selection": selection,
                             "measured_ps": arrival, "expected_ps": expected,
                             "difference_ps": difference})
            if abs(difference) > TOLERANCE_PS:
                failures.append(f"{name}: arrival {arrival:.6f} ps, expected {expected:.6f} ps, "
                                f"difference {difference:+.6f} ps")

    if failures or unnamed:
        raise ReadError(f"Icarus run of {netlist.name} with {sdf.name}: {len(failures)} of "
                        f"{len(arcs) * len(SELECTIONS)} arrivals fail, limit {TOLERANCE_PS} ps"
                        + (f", and {len(unnamed)} runs leave a COND unnamed" if unnamed else "")
                        + ":\n" + "\n".join(failures + unnamed))
    conditional = sorted({_arc_name(arc) for arc in arcs if arc.get("condition")})
    return {
        "commands":            commands,
        "testbench":           str(bench),
        "logs":                logs,
        "arrivals":            arrivals,
        "worst_difference_ps": max(abs(entry["difference_ps"]) for entry in arrivals),
        "warnings":            warnings,
        "cond_lines":          conditions,
        "conditional_arcs":    conditional,
    }
