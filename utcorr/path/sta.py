# ------------------------------------------------------------------
# sta.py : OpenSTA timing of a pipeline's register paths
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from utcorr import read_json
from utcorr.path import own_point
from utcorr.path.design import Design, read_design
from utcorr.path.timing import EDGES, PathError, PathPoint, SetupPath

REPOSITORY = Path(__file__).resolve().parents[2]
STA_SCRIPT = REPOSITORY / "sta" / "correlate.tcl"

# A safety net against a hung tool, never a measure of a result.
TOOL_TIMEOUT_S = 600

STA_PROBLEM   = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
NUMBER        = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PATH_LINE     = re.compile(rf"^path (path\d+) (\S+) (max|min) (rise|fall) (setup|hold) "
                           rf"(rise|fall) (rise|fall) ({NUMBER}) ({NUMBER}) ({NUMBER}) "
                           rf"({NUMBER}) ({NUMBER}) ({NUMBER})$")
POINT_LINE    = re.compile(rf"^point (\S+) (rise|fall) ({NUMBER}) ({NUMBER})$")
NONE_LINE     = re.compile(r"^none (\S+) (max|min) (rise|fall)$")
END_LINE      = re.compile(r"^end (path\d+)$")
DONE_LINE     = re.compile(r"^done (\d+)$")
ROLES         = {"max": "setup", "min": "hold"}
TIMINGS       = ("independent", "library", "own")
JSON_KEYS     = ("type", "path_type", "startpoint", "endpoint", "source_clock_edge",
                 "target_clock_edge", "source_path", "data_arrival_time", "required_time",
                 "slack", "margin")
POINT_KEYS    = ("instance", "cell", "pin", "arrival", "slew")
JSON_DIGITS   = 4          # significant digits of every time in OpenSTA 3.1's JSON report
POINTS_UNIT_PS = 1e-6      # last digit of every time in points.txt
MATCH_PS      = 1e-3       # agreement of one quantity between two runs of the same delays


# ------------------------------------------------------------------
# records of one run
# ------------------------------------------------------------------
@dataclass(frozen=True)
class PathRecord:
    """One worst path into one data pin for one delay (max or min) and data edge, in ps."""
    name:             str
    endpoint:         str
    delay:            str      # max or min
    data_edge:        str
    role:             str      # setup or hold
    launch_edge:      str      # clock edge at the launching register
    capture_edge:     str      # clock edge at the capturing register
    data_arrival_ps:  float
    required_ps:      float
    slack_ps:         float
    check_ps:         float    # library setup or hold of the check
    capture_delay_ps: float    # clock network delay to the capturing register
    points:           tuple
    cells:            tuple    # cell of each point, from the JSON report

    @property
    def launch(self):
        return self.points[0].instance

    @property
    def capture(self):
        return self.points[-1].instance

    @property
    def capture_cell(self):
        return self.cells[-1]

    @property
    def clock_arrival_ps(self):
        """Clock arrival at the capturing register for this check."""
        if self.role == "setup":
            return self.required_ps + self.check_ps
        return self.required_ps - self.check_ps

    @property
    def hold_margin_ps(self):
        """The hold that the data leaves: its arrival less the clock's at the register."""
        if self.role != "hold":
            raise PathError(f"{self.name} into {self.endpoint} is a {self.role} check, which "
                            "has no hold margin")
        return self.data_arrival_ps - self.clock_arrival_ps


@dataclass(frozen=True)
class StaRun:
    folder:  Path
    log:     Path
    records: tuple
    without: tuple     # data pins that no register reaches


# ------------------------------------------------------------------
# running sta
# ------------------------------------------------------------------
def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{what} {path} does not exist")
    resolved = path.resolve()
    if any(character.isspace() for character in str(resolved)):
        raise PathError(f"{what} {resolved} holds white space, which the space-separated "
                        "lists of the STA script cannot carry")
    return resolved


def run_sta(design, netlist, libraries, out_dir, sdf=None):
    """Time every register-to-register path of the design in OpenSTA and read the reports."""
    libraries = [_existing(path, "Liberty file") for path in libraries]
    if not libraries:
        raise PathError("STA needs at least one Liberty file")
    netlist = _existing(netlist, "netlist")
    sdf = _existing(sdf, "SDF file") if sdf is not None else None
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("sta not found on PATH")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in [*out_dir.glob("path*.json"), out_dir / "points.txt"]:
        stale.unlink(missing_ok=True)
    log = out_dir / "sta.log"

    loads = " ".join(f"{port} {load:.6g}" for port, load in design.loads_ff.items())
    environment = dict(os.environ,
                       UTCORR_LIBERTY=" ".join(map(str, libraries)),
                       UTCORR_NETLIST=str(netlist), UTCORR_TOP=design.top,
                       UTCORR_CLOCK=design.clock, UTCORR_PERIOD=f"{design.period_ps:.6g}",
                       UTCORR_CLOCK_SLEW=f"{design.clock_slew_ps:.6g}",
                       UTCORR_INPUT_DELAY=f"{design.input_delay_ps:.6g}",
                       UTCORR_INPUT_SLEW=f"{design.input_slew_ps:.6g}",
                       UTCORR_LOADS=loads, UTCORR_SDF=str(sdf or ""), UTCORR_OUT=str(out_dir))
    command = [sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                cwd=out_dir, timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta on {netlist.name} did not finish within {TOOL_TIMEOUT_S} s, "
                        f"see {out_dir}") from None
    output = result.stdout + result.stderr
    log.write_text(output)

    # tool messages
    problems = [f"{log} line {number}: {line.strip()}"
                for number, line in enumerate(output.splitlines(), 1)
                if STA_PROBLEM.search(line)]
    if problems:
        raise PathError(f"sta on {netlist.name} printed warnings or errors:\n"
                        + "\n".join(problems))
    if result.returncode != 0:
        raise PathError(f"sta on {netlist.name} exited with {result.returncode}, see {log}")

    records, without = read_run(out_dir)
    return StaRun(out_dir, log, records, without)


# ------------------------------------------------------------------
# reading the reports
# ------------------------------------------------------------------
def _float(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_points(path):
    """Path and point lines of points.txt: {name: (fields, points)} and the unreached pins."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"STA points file {path} does not exist")
    paths, without, current, done = {}, [], None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number}"
        if done is not None:
            raise PathError(f"{where}: {line!r} follows the done line")
        if current is None:
            if match := PATH_LINE.match(line):
                name = match.group(1)
                if name in paths:
                    raise PathError(f"{where}: {name} is given twice")
                words = match.groups()[1:]
                try:
                    current = (name, (*words[:6], *map(_float, words[6:])), [])
                except ValueError:
                    raise PathError(f"{where}: cannot read the numbers of {line!r}") from None
            elif match := NONE_LINE.match(line):
                without.append(match.groups())
            elif match := DONE_LINE.match(line):
                done = int(match.group(1))
            else:
                raise PathError(f"{where}: cannot read {line!r} as a path, none or done line")
            continue
        if match := POINT_LINE.match(line):
            pin, edge, arrival, slew = match.groups()
            try:
                current[2].append(PathPoint(pin, edge, _float(arrival), _float(slew)))
            except ValueError:
                raise PathError(f"{where}: cannot read the numbers of {line!r}") from None
        elif match := END_LINE.match(line):
            if match.group(1) != current[0]:
                raise PathError(f"{where}: end of {match.group(1)} inside {current[0]}")
            if len(current[2]) < 2:
                raise PathError(f"{where}: {current[0]} has {len(current[2])} points")
            paths[current[0]] = (current[1], tuple(current[2]))
            current = None
        else:
            raise PathError(f"{where}: cannot read {line!r} as a point or end line")
    if current is not None or done is None:
        raise PathError(f"{path} ends before its done line")
    if done != len(paths):
        raise PathError(f"{path}: the done line counts {done} paths, the file holds "
                        f"{len(paths)}")
    return paths, without


def _agrees(printed, precise):
    """Whether a JSON time printed to four digits is the points file's value (six decimals of
    a ps) rounded."""
    largest = max(abs(printed), abs(precise))
    if largest == 0:
        return True
    unit = 10 ** (math.floor(math.log10(largest)) - (JSON_DIGITS - 1))
    return abs(printed - precise) <= 0.51 * (unit + POINTS_UNIT_PS)


def read_report(path, fields, points):
    """The JSON report of one path, held against the same path's points line by line."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"STA report {path} does not exist")
    data = read_json(path, "STA report", PathError)
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, list) or len(checks) != 1 or not isinstance(checks[0], dict):
        raise PathError(f"STA report {path} does not hold exactly one check")
    check = checks[0]
    missing = [key for key in JSON_KEYS if key not in check]
    if missing:
        raise PathError(f"STA report {path} has no {', '.join(missing)}")
    endpoint, delay, data_edge, role, end_edge, capture_edge, arrival, required, slack, \
        margin, capture_delay, _ = fields
    source = check["source_path"]
    if not isinstance(source, list) or any(not isinstance(point, dict) for point in source):
        raise PathError(f"STA report {path}: source_path is not a list of points")
    for index, point in enumerate(source):
        absent = [key for key in POINT_KEYS if key not in point]
        if absent:
            raise PathError(f"STA report {path}: point {index} of source_path has no "
                            f"{', '.join(absent)}")

    # the same path in both files
    pins = [point["pin"] for point in source]
    if pins != [point.pin for point in points]:
        raise PathError(f"STA report {path} runs through {pins}, its points file through "
                        f"{[point.pin for point in points]}")
    expected = {"type": "check", "path_type": delay, "endpoint": endpoint,
                "startpoint": points[0].pin, "target_clock_edge": capture_edge}
    for key, value in expected.items():
        if check[key] != value:
            raise PathError(f"STA report {path}: {key} is {check[key]!r}, the points file "
                            f"gives {value!r}")
    if check["source_clock_edge"] not in EDGES:
        raise PathError(f"STA report {path}: source_clock_edge {check['source_clock_edge']!r}")
    if data_edge != end_edge or data_edge != points[-1].edge or role != ROLES[delay]:
        raise PathError(f"STA report {path}: a {delay} path to the {data_edge} edge ends on "
                        f"{end_edge} and {points[-1].edge} as a {role} check")

    # the same numbers, to the report's four digits
    pairs = [("data_arrival_time", check["data_arrival_time"], arrival),
             ("required_time", check["required_time"], required),
             ("slack", check["slack"], slack), ("margin", check["margin"], margin)]
    for point, entry in zip(points, source):
        pairs += [(f"arrival at {point.pin}", entry["arrival"], point.arrival_ps),
                  (f"slew at {point.pin}", entry["slew"], point.slew_ps)]
    for what, printed, precise in pairs:
        if isinstance(printed, bool) or not isinstance(printed, (int, float)) \
                or not _agrees(printed * 1e12, precise):
            raise PathError(f"STA report {path}: {what} is {printed!r} s, the points file "
                            f"gives {precise} ps")
    cells = []
    for point, entry in zip(points, source):
        if entry["instance"] != point.instance or not isinstance(entry["cell"], str):
            raise PathError(f"STA report {path}: {point.pin} is on instance "
                            f"{entry['instance']!r} of cell {entry['cell']!r}")
        cells.append(entry["cell"])
    return check["source_clock_edge"], tuple(cells)


def read_run(folder):
    """Every path record of one STA run folder, each checked against its JSON report."""
    folder = Path(folder)
    paths, without = read_points(folder / "points.txt")
    records = []
    for name, (fields, points) in paths.items():
        launch_edge, cells = read_report(folder / f"{name}.json", fields, points)
        endpoint, delay, data_edge, role, _, capture_edge, arrival, required, slack, margin, \
            capture_delay, _ = fields
        records.append(PathRecord(name, endpoint, delay, data_edge, role, launch_edge,
                                  capture_edge, arrival, required, slack, margin,
                                  capture_delay, points, cells))
    reached = {record.endpoint for record in records}
    for endpoint, delay, edge in without:
        if endpoint in reached:
            raise PathError(f"{folder / 'points.txt'}: {endpoint} has register paths, yet "
                            f"none at {delay} for the {edge} edge")
    expected = {(endpoint, delay, edge) for endpoint in reached for delay in ROLES
                for edge in EDGES}
    found = {(record.endpoint, record.delay, record.data_edge) for record in records}
    if found != expected:
        raise PathError(f"{folder}: paths {sorted(expected - found)} are missing")
    return tuple(records), tuple(sorted({endpoint for endpoint, _, _ in without}))


# ------------------------------------------------------------------
# worst paths and periods
# ------------------------------------------------------------------
def least_slack(records):
    """The record of least slack; the first of equal ones."""
    records = list(records)
    if not records:
        raise PathError("no path to pick a worst from")
    worst = records[0]
    for record in records[1:]:
        if record.slack_ps < worst.slack_ps:
            worst = record
    return worst


def by_register(records):
    """Records grouped by capturing register, in the order the run lists them."""
    groups = {}
    for record in records:
        groups.setdefault(record.capture, []).append(record)
    return groups


def worst_setup(records):
    return least_slack(record for record in records if record.delay == "max")


def trailing_hold(records, data_edge):
    """The hold check of the data's trailing edge, whose hold is the contour's."""
    other = "fall" if data_edge == "rise" else "rise"
    found = [record for record in records if record.delay == "min" and record.data_edge == other]
    if len(found) != 1:
        raise PathError(f"{len(found)} hold paths of the {other} edge, expected one")
    return found[0]


def edge_time(edge, period):
    """Time of a clock edge in the first period of the waveform {0, T/2} that the script sets."""
    return 0.0 if edge == "rise" else period / 2


def period_share(record, period):
    """Share of the period between the launch edge and the capture edge of a setup path.

    The capture time is taken from the required time and the setup, whose last digits are
    rounded, so it is placed on the clock edge next to it; one more than a thousandth of a ps
    away is an error.
    """
    if record.role != "setup":
        raise PathError(f"{record.name} into {record.endpoint} is not a setup check")
    launch = edge_time(record.launch_edge, period)
    capture = record.clock_arrival_ps - record.capture_delay_ps
    edge = round(capture / (period / 2)) * (period / 2)
    share = (edge - launch) / period
    if abs(capture - edge) > MATCH_PS or not 0 < share <= 1:
        raise PathError(f"{record.name} into {record.endpoint}: capture at {capture:.6f} ps "
                        f"after a launch at {launch:.3f} ps is not a clock edge within one "
                        f"period of {period:g} ps")
    return share


def minimum_period(period, slack, share):
    """The period at which the path's setup slack reaches zero. Only the interval between the
    launch and the capture edge shrinks with the period, so the slack is divided by its share."""
    if not 0 < share <= 1:
        raise PathError(f"period share {share} is not within (0, 1]")
    return period - slack / share


# ------------------------------------------------------------------
# SetupPath objects
# ------------------------------------------------------------------
def setup_path(record):
    return SetupPath(launch=record.launch, capture=record.capture,
                     launch_edge=record.launch_edge, capture_edge=record.capture_edge,
                     points=record.points, data_arrival_ps=record.data_arrival_ps,
                     required_ps=record.required_ps, slack_ps=record.slack_ps,
                     setup_ps=record.check_ps)


def _design(design):
    return design if isinstance(design, Design) else read_design(design)


def _registers(design, run):
    groups = by_register(run.records)
    unknown = sorted(set(groups) - set(design.registers))
    if unknown:
        raise PathError(f"design {design.name}: registers {unknown} of the netlist are not in "
                        f"its register list {list(design.registers)}")
    if not groups:
        raise PathError(f"design {design.name}: no register-to-register path")
    return groups


def setup_paths(design, netlist_v, libraries, out_dir):
    """OpenSTA's worst setup path into each capturing register, as SetupPath objects."""
    design = _design(design)
    run = run_sta(design, netlist_v, libraries, out_dir)
    return {register: setup_path(worst_setup(records))
            for register, records in _registers(design, run).items()}


# ------------------------------------------------------------------
# three timings per capturing register
# ------------------------------------------------------------------
def _at(records, endpoint):
    return [record for record in records if record.endpoint == endpoint]


def _edge_setup(records, endpoint, edge):
    found = [record for record in _at(records, endpoint)
             if record.delay == "max" and record.data_edge == edge]
    if len(found) != 1:
        raise PathError(f"{len(found)} setup paths of the {edge} edge into {endpoint}, "
                        f"expected one")
    return found[0]


def _timing(records, endpoint, data_edge, period):
    """The register's setup path of the simulated data edge, with its minimum period, and the
    worst setup path of the timing where another edge limits it."""
    worst = worst_setup(records)
    setup = _edge_setup(records, endpoint, data_edge)
    hold = trailing_hold(_at(records, endpoint), data_edge)
    worst_hold = least_slack(record for record in records if record.delay == "min")
    share = period_share(setup, period)
    worst_share = period_share(worst, period)
    return {
        "launch":            setup.launch,
        "data_edge":         setup.data_edge,
        "slack_ps":          setup.slack_ps,
        "data_arrival_ps":   setup.data_arrival_ps,
        "required_ps":       setup.required_ps,
        "period_share":      share,
        "min_period_ps":     minimum_period(period, setup.slack_ps, share),
        "setup_ps":          setup.check_ps,
        "hold_ps":           hold.check_ps,
        "hold_margin_ps":    hold.hold_margin_ps,
        "hold_slack_ps":     hold.slack_ps,
        "worst_edge":        worst.data_edge,
        "worst_setup_ps":    worst.check_ps,
        "worst_slack_ps":    worst.slack_ps,
        "worst_min_period_ps": minimum_period(period, worst.slack_ps, worst_share),
        "worst_hold_edge":   worst_hold.data_edge,
        "worst_hold_slack_ps": worst_hold.slack_ps,
        "worst_hold_ps":     worst_hold.check_ps,
        "worst_hold_margin_ps": worst_hold.hold_margin_ps,
    }


def _same_delays(first, second, register):
    """The variants share their delay tables, so every path and arrival must agree."""
    def key(record):
        return record.endpoint, record.delay, record.data_edge

    others = {key(record): record for record in second}
    if sorted(others) != sorted(map(key, first)):
        raise PathError(f"register {register}: paths {sorted(map(key, first))} in one timing "
                        f"and {sorted(others)} in another")
    for one in first:
        other = others[key(one)]
        pins = ([point.pin for point in one.points], [point.pin for point in other.points])
        if pins[0] != pins[1]:
            raise PathError(f"register {register}: {one.delay} {one.data_edge} path runs through "
                            f"{pins[0]} in one timing and {pins[1]} in another")
        if abs(one.data_arrival_ps - other.data_arrival_ps) > MATCH_PS:
            raise PathError(f"register {register}: {one.delay} {one.data_edge} arrival "
                            f"{one.data_arrival_ps:.6f} ps in one timing, "
                            f"{other.data_arrival_ps:.6f} ps in another")


def time_design(design, netlist_v, libraries, corner, out_dir, workers=1, cache=None,
                pushout=own_point.PUSHOUT):
    """Independent, library point and own point timing of every capturing register.

    libraries maps independent and library to [sequential Liberty, combinational Liberty]. The
    own point is searched in ngspice for each register at its own hold margin and annotated by
    SDF on the contour variant.
    """
    design = _design(design)
    if set(libraries) != {"independent", "library"}:
        raise PathError(f"libraries must give independent and library, not {sorted(libraries)}")
    out_dir = Path(out_dir).resolve()
    runs = {name: run_sta(design, netlist_v, libraries[name], out_dir / name)
            for name in ("independent", "library")}
    groups = {name: _registers(design, run) for name, run in runs.items()}
    if set(groups["independent"]) != set(groups["library"]):
        raise PathError(f"design {design.name}: the variants find register paths into "
                        f"{sorted(groups['independent'])} and {sorted(groups['library'])}")
    period = design.period_ps

    # own point searches, one for each data edge of each register
    searches = []
    for register, records in groups["library"].items():
        _same_delays(records, groups["independent"][register], register)
        endpoint = worst_setup(records).endpoint
        for edge in EDGES:
            setup = _edge_setup(records, endpoint, edge)
            hold = trailing_hold(_at(records, endpoint), edge)
            independent = _edge_setup(groups["independent"][register], endpoint, edge)
            searches.append(own_point.search_job(
                register=register, endpoint=endpoint, cell=setup.capture_cell, corner=corner,
                data_edge=edge, data_slew_ps=setup.points[-1].slew_ps,
                clock_slew_ps=design.clock_slew_ps, hold_ps=hold.hold_margin_ps,
                library_setup_ps=setup.check_ps, independent_setup_ps=independent.check_ps,
                library_hold_ps=hold.check_ps, cache=cache, pushout=pushout))
    found = own_point.search(searches, workers, out_dir / "runs")
    searched = {}
    for job, point in zip(searches, found):
        searched.setdefault(job["register"], []).append((job, point))

    # own point timing, one run a register
    results = {}
    for register, pairs in searched.items():
        first = pairs[0][0]
        folder = out_dir / "own" / register
        folder.mkdir(parents=True, exist_ok=True)
        sdf = folder / f"{design.name}_{register}.sdf"
        sdf.write_text(own_point.sdf_text(
            design.name, register, first["cell"],
            [(job["data_edge"], point["setup_ps"], job["hold_ps"]) for job, point in pairs]))
        run = run_sta(design, netlist_v, libraries["library"], folder, sdf=sdf)
        records = _registers(design, run)[register]
        _same_delays(records, groups["library"][register], register)
        for job, point in pairs:
            own_point.check_annotation(register, job, point, _at(records, job["endpoint"]))

        # figures at the library point's worst edge
        worst = worst_setup(groups["library"][register])
        job, point = next((job, point) for job, point in pairs
                          if job["data_edge"] == worst.data_edge)
        timings = {name: _timing(groups[name][register], job["endpoint"], job["data_edge"],
                                 period)
                   for name in ("independent", "library")}
        timings["own"] = _timing(records, job["endpoint"], job["data_edge"], period)
        library_hold, margin = job["library_hold_ps"], job["hold_ps"]
        removes = margin > library_hold
        results[register] = {
            "cell":            job["cell"],
            "corner":          corner,
            "pushout_fraction": pushout,
            "period_ps":       period,
            "endpoint":        job["endpoint"],
            "data_edge":       job["data_edge"],
            "data_slew_ps":    job["data_slew_ps"],
            "clock_slew_ps":   job["clock_slew_ps"],
            "hold_margin_ps":  margin,
            "library_hold_ps": library_hold,
            "timings":         timings,
            "own_point":       {other["data_edge"]: {**found_point,
                                                     "hold_ps": other["hold_ps"],
                                                     "data_slew_ps": other["data_slew_ps"],
                                                     "library_setup_ps": other["library_setup_ps"],
                                                     "library_hold_ps": other["library_hold_ps"]}
                                for other, found_point in pairs},
            "sdf":             str(sdf),
            "removes_pessimism": removes,
            "removed_ps":      timings["library"]["min_period_ps"]
                               - timings["own"]["min_period_ps"],
            "note":            (f"hold margin {margin:.3f} ps exceeds the library point's hold "
                                f"{library_hold:.3f} ps" if removes else
                                f"removes no pessimism: hold margin {margin:.3f} ps is no "
                                f"larger than the library point's hold {library_hold:.3f} ps"),
            "folders":         {name: str(runs[name].folder) for name in runs}
                               | {"own": str(folder)},
        }
    return results
