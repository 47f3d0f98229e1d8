# ------------------------------------------------------------------
# period.py : failing period of each capturing register
# ------------------------------------------------------------------
import itertools
import math
import random
import time as clock
from dataclasses import dataclass

import numpy as np

from utcorr import kit
from utcorr.measure.constraint import GLITCH_FRACTION, PUSHOUT_DEFAULT
from utcorr.measure.outcome import PASS, Run, UndecidedRun, crossing_times, judge_capture
from utcorr.path.deck import PS, PathDeck, Schedule
from utcorr.path.design import read_design
from utcorr.path.netlist import Logic, read_netlist
from utcorr.path.timing import PathError
from utcorr.views.lookup import TableError, lookup

WINDOW_PS      = 280.0      # run past the capture edge
RESOLUTION_PS  = 0.5
HALF_WIDTH_PS  = 8.0        # first bracket about the seed
WIDENINGS      = 4          # each doubles the step past the end that did not hold
MAX_CYCLES     = 8          # edges before the launch edge
MAX_INPUTS     = 12
MAX_STATES     = 4096
BISECTIONS     = math.ceil(math.log2(HALF_WIDTH_PS * 2 ** WIDENINGS / RESOLUTION_PS))

# nominal run, both first ends, every widening and the bisection of the widest bracket
MAX_RUNS       = 1 + 2 + WIDENINGS + BISECTIONS


# ------------------------------------------------------------------
# Arcs and their side inputs
# ------------------------------------------------------------------

def _level(edge, new):
    return int((edge == "rise") == new)


def _sides(logic, instance, in_pin, in_edge, out_pin, out_edge, path):
    """The one side state of a gate's other inputs in which its output follows the arc."""
    function = logic.functions[logic.netlist.instances[instance].cell][out_pin]
    cell = logic.cells[logic.netlist.instances[instance].cell]
    others = [pin for pin in cell.inputs if pin != in_pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if all(function.value({**side, in_pin: _level(in_edge, new)}) == _level(out_edge, new)
               for new in (False, True)):
            found.append(side)
    if not found:
        raise PathError(f"path {path.name}: pin {instance}/{out_pin} is given a {out_edge} "
                        f"from a {in_edge} at {instance}/{in_pin}, which {cell.name} "
                        f"({cell.function[out_pin]}) gives in no side state")
    if len(found) > 1:
        raise PathError(f"path {path.name}: arc {instance}/{in_pin} to {out_pin} of {cell.name} "
                        f"is sensitised by {len(found)} side states {found}, and the path "
                        f"does not say which")
    return found[0]


@dataclass(frozen=True)
class Arcs:
    path:         object
    nets:         tuple     # (net, edge) from the launching output to the data pin
    sides:        dict      # instance/pin -> value
    side_nets:    dict      # net -> value
    launch_state: tuple     # launching register's IQ before and after its edge


def path_arcs(path, logic):
    """Nets, edges and side values that the path's transition needs, checked against the
    netlist's functions."""
    netlist = logic.netlist
    points = path.points
    for register, role in ((path.launch, "launching"), (path.capture, "capturing")):
        if register not in netlist.instances or netlist.instances[register].kind != "register":
            raise PathError(f"path {path.name}: {role} register {register} is not a register "
                            f"of {netlist.source}")
    if path.launch_edge != "rise" or path.capture_edge != "rise":
        raise PathError(f"path {path.name}: clock edges {path.launch_edge} and "
                        f"{path.capture_edge}; only rising edges are timed")

    # launch
    first = points[0]
    if netlist.net(first.pin) != logic.register_pin(path.launch, "output"):
        raise PathError(f"path {path.name}: {first.pin} is not the output of {path.launch}")
    states = []
    for new in (False, True):
        wanted = _level(first.edge, new)
        stored = [iq for iq in (0, 1)
                  if logic.outputs(path.launch, iq)[netlist.net(first.pin)] == wanted]
        if len(stored) != 1:
            raise PathError(f"path {path.name}: pin {first.pin} cannot {first.edge} from a "
                            f"stored state")
        states.append(stored[0])

    # capture
    last = points[-1]
    if netlist.net(last.pin) != logic.register_pin(path.capture, "D"):
        raise PathError(f"path {path.name}: {last.pin} is not the data pin of {path.capture}")

    # arcs
    try:
        arcs = path.arcs()
    except ValueError as error:
        raise PathError(str(error)) from None
    chain = [first] + [point for arc in arcs for point in arc] + [last]
    nets = []
    for before, after in zip(chain[0::2], chain[1::2]):
        net = netlist.net(before.pin)
        if netlist.net(after.pin) != net:
            raise PathError(f"path {path.name}: pin {after.pin} is not on the net {net} of "
                            f"{before.pin}")
        if after.edge != before.edge:
            raise PathError(f"path {path.name}: pin {after.pin} is given a {after.edge} on the "
                            f"net of {before.pin}, which makes a {before.edge}")
        nets.append((net, before.edge))

    sides, side_nets = {}, {}
    path_nets = {net for net, _ in nets}
    for into, out in arcs:
        if into.instance != out.instance:
            raise PathError(f"path {path.name}: {into.pin} and {out.pin} are not one cell's arc")
        item = netlist.instances[into.instance]
        if item.kind != "gate":
            raise PathError(f"path {path.name}: {into.instance} is a register inside the path")
        side = _sides(logic, into.instance, into.port, into.edge, out.port, out.edge, path)
        for pin, value in side.items():
            net = item.pins[pin]
            where = f"{into.instance}/{pin}"
            if net in path_nets:
                raise PathError(f"path {path.name}: side input {where} is on the path's own "
                                f"net {net}, so the transition cannot be sensitised")
            if path.launch in logic.cone(net):
                raise PathError(f"path {path.name}: side input {where} (net {net}) depends on "
                                f"the launching register {path.launch}, so the transition "
                                f"cannot be sensitised")
            if side_nets.get(net, value) != value:
                raise PathError(f"path {path.name}: net {net} must be both 0 and 1 as a side "
                                f"input")
            sides[where] = value
            side_nets[net] = value
    return Arcs(path, tuple(nets), sides, side_nets, tuple(states))


# ------------------------------------------------------------------
# Sensitisation
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    """Input vectors that launch one path's transition and what the netlist predicts for it."""
    arcs:       Arcs
    vectors:    tuple       # vectors[0] at the start, the launch edge is edge len(vectors) - 1
    launch:     int         # number of the launch edge, counted from 1
    capture_old: int        # capturing register's output before and after its capture edge
    capture_new: int
    data_old:   int
    data_new:   int

    @property
    def path(self):
        return self.arcs.path


def _vectors(netlist):
    if len(netlist.inputs) > MAX_INPUTS:
        raise PathError(f"netlist {netlist.source} has {len(netlist.inputs)} data inputs, more "
                        f"than the {MAX_INPUTS} that the search enumerates")
    return [dict(zip(netlist.inputs, values))
            for values in itertools.product((0, 1), repeat=len(netlist.inputs))]


def _search(logic, goal, what):
    """Shortest input sequence from unknown registers to a state and vector that meet goal."""
    start = tuple(None for _ in logic.registers)
    vectors = _vectors(logic.netlist)
    layer = [(start, ())]
    seen = {start}
    for _ in range(MAX_CYCLES + 1):
        following = []
        for state, history in layer:
            named = dict(zip(logic.registers, state))
            for vector in vectors:
                if goal(named, vector):
                    return list(history) + [vector]
                after = logic.step(named, vector)
                key = tuple(after[name] for name in logic.registers)
                if key not in seen:
                    if len(seen) >= MAX_STATES:
                        raise PathError(f"{what}: more than {MAX_STATES} register states to "
                                        f"search")
                    seen.add(key)
                    following.append((key, history + (vector,)))
        layer = following
    raise PathError(f"{what}: no input sequence of up to {MAX_CYCLES} edges reaches it")


def transition_holds(arcs, logic, before_state, vector):
    """Zero-delay values across the launch edge, or the first reason the transition fails."""
    path = arcs.path
    before = logic.settle(before_state, vector)
    launched = logic.captured(before)
    after = logic.settle(launched, vector)
    if before_state[path.launch] != arcs.launch_state[0] or \
            launched[path.launch] != arcs.launch_state[1]:
        return None, f"{path.launch} does not make the launch edge"

    # A capturing register that switched at the launch edge would be judged on a clock-to-output
    # delay still recovering from that switch, which no Liberty table holds.
    if before_state[path.capture] is None or launched[path.capture] != before_state[path.capture]:
        return None, (f"{path.capture} goes from {before_state[path.capture]} to "
                      f"{launched[path.capture]} at the launch edge instead of holding")
    for (net, edge), point in zip(arcs.nets, _net_points(path)):
        if before[net] != _level(edge, False) or after[net] != _level(edge, True):
            return None, (f"pin {point.pin} goes from {before[net]} to {after[net]}, not the "
                          f"path's {edge}")
    for pin, value in arcs.sides.items():
        net = logic.netlist.net(pin)
        if before[net] != value or after[net] != value:
            return None, f"side input {pin} goes from {before[net]} to {after[net]}, not held at {value}"
    changed = {name for name in logic.registers
               if before_state[name] is None or launched[name] != before_state[name]}
    for pin in arcs.sides:
        moving = changed & logic.cone(logic.netlist.net(pin))
        if moving:
            return None, f"side input {pin} depends on {sorted(moving)}, which change at the launch edge"
    captured = logic.captured(after)
    output = logic.register_pin(path.capture, "output")
    old = logic.outputs(path.capture, launched[path.capture])[output]
    new = logic.outputs(path.capture, captured[path.capture])[output]
    if old is None or new is None or old == new:
        return None, f"{path.capture} output goes from {old} to {new} at the capture edge"
    return (old, new), ""


def _net_points(path):
    """The point that drives each net of the path: the launch output, then each arc's output."""
    return [path.points[0]] + [out for _, out in path.arcs()]


def sensitise(path, logic):
    """Input vectors that launch exactly the path's transition after a synchronising sequence."""
    arcs = path_arcs(path, logic)

    def goal(state, vector):
        return transition_holds(arcs, logic, state, vector)[0] is not None

    found = _search(logic, goal, f"path {path.name}: the transition")
    vectors = tuple(found + [found[-1]])
    return check_stimulus(arcs, logic, vectors)


def check_stimulus(arcs, logic, vectors):
    """The target of a stimulus whose last vector holds through the launch edge; raises where the
    stimulus launches another transition than the path's."""
    path = arcs.path
    if len(vectors) < 2 or vectors[-1] != vectors[-2]:
        raise PathError(f"path {path.name}: the inputs must hold through the launch edge")
    states = logic.run(logic.unknown(), vectors[:-2])
    before = states[-1] if states else logic.unknown()
    levels, reason = transition_holds(arcs, logic, before, vectors[-2])
    if levels is None:
        raise PathError(f"path {path.name}: the stimulus does not launch the path's "
                        f"transition: {reason}")
    data = arcs.nets[-1][1]
    return Target(arcs, tuple(vectors), len(vectors) - 1, levels[0], levels[1],
                  _level(data, False), _level(data, True))


def synchronise(logic):
    """Shortest input sequence after which every register holds a known value."""
    def goal(state, vector):
        return all(value is not None for value in logic.step(state, vector).values())
    return _search(logic, goal, f"netlist {logic.netlist.source}: a known state of every "
                                f"register")


# ------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------

def target_schedule(target, design, period_ps):
    """Long intervals up to the launch edge and period_ps from it to the capture edge."""
    intervals = [design.period_ps] * (target.launch - 1) + [period_ps]
    return Schedule(tuple(intervals), target.vectors, WINDOW_PS)


def capture_edge_ps(schedule):
    return schedule.edges_ps[-1]


def pattern_schedule(logic, design):
    """A synchronising sequence and the design's fixed-seed pattern at the long period."""
    if design.period_ps <= WINDOW_PS:
        raise PathError(f"design period {design.period_ps:g} ps is not longer than the "
                        f"{WINDOW_PS:g} ps sample time after each edge")
    vectors = synchronise(logic)
    chooser = random.Random(design.seed)
    for _ in range(design.cycles):
        vectors.append({port: chooser.randint(0, 1) for port in logic.netlist.inputs})
    intervals = (design.period_ps,) * (len(vectors) - 1)
    return Schedule(intervals, tuple(vectors), WINDOW_PS)


def pattern_predictions(logic, schedule):
    """Each register's predicted output after each edge, None where it is unknown."""
    states = logic.run(logic.unknown(), schedule.vectors)
    predictions = {}
    for name in logic.registers:
        output = logic.register_pin(name, "output")
        predictions[name] = [logic.outputs(name, state[name])[output] for state in states]
    return predictions


def judge_pattern(predictions, samples, edges_ps, vdd):
    """Raises at the first sample, in time order, that differs from its prediction."""
    glitch = GLITCH_FRACTION * vdd
    for index, edge in enumerate(edges_ps):
        for name in sorted(predictions):
            expected = predictions[name][index]
            if expected is None:
                continue
            measured = samples[name][index]
            if abs(measured - expected * vdd) > glitch:
                raise PathError(f"pattern: {name} holds {measured:.4f} V after the edge at "
                                f"{edge:g} ps, where the zero-delay evaluation gives "
                                f"{expected}")
    unknown = [name for name in predictions if predictions[name][-1] is None]
    if unknown:
        raise PathError(f"pattern: {unknown} are still unknown after the pattern")


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Bracket:
    failing_ps: float
    passing_ps: float
    runs:       int
    trail:      tuple       # (period, passed) in run order


def failing_period(passes, seed_ps, long_ps, least_ps, half_width_ps=HALF_WIDTH_PS,
                   resolution_ps=RESOLUTION_PS, widenings=WIDENINGS):
    """Largest failing period to resolution_ps, from a bracket about seed_ps whose ends are
    confirmed by runs; passes(T) runs one period."""
    if not least_ps < long_ps:
        raise PathError(f"least period {least_ps:g} ps is not below the long period "
                        f"{long_ps:g} ps")
    trail = []

    def run(period):
        passed = bool(passes(period))
        trail.append((period, passed))
        return passed

    seed = min(max(seed_ps, least_ps + half_width_ps), long_ps - half_width_ps)
    low, high = seed - half_width_ps, seed + half_width_ps
    step, widened, low_fails = half_width_ps, 0, False

    # passing end
    while not run(high):
        if high >= long_ps:
            raise PathError(f"a run fails at the long period {long_ps:g} ps")
        if widened == widenings:
            raise PathError(f"no passing period after {widenings} widenings; runs {trail}")
        widened += 1
        step *= 2
        low, high, low_fails = high, min(high + step, long_ps), True

    # failing end
    while not low_fails and run(low):
        if low <= least_ps:
            raise PathError(f"every run passes down to the least period {least_ps:g} ps")
        if widened == widenings:
            raise PathError(f"no failing period after {widenings} widenings; runs {trail}")
        widened += 1
        step *= 2
        low, high = max(low - step, least_ps), low

    while high - low > resolution_ps:
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return Bracket(low, high, len(trail), tuple(trail))


# ------------------------------------------------------------------
# Runs of one register
# ------------------------------------------------------------------

class RegisterBench:
    """ngspice runs of one capturing register's sensitised transition."""

    def __init__(self, deck, logic, target, cache=None, pushout=PUSHOUT_DEFAULT):
        if not 0 < pushout < 1:
            raise ValueError(f"pushout fraction must lie between 0 and 1, got {pushout}")
        self.deck    = deck
        self.logic   = logic
        self.target  = target
        self.cache   = cache
        self.pushout = pushout
        self.design  = deck.design
        self.hits    = 0
        register = target.path.capture
        self.output = deck.node(logic.register_pin(register, "output"))
        self.data   = deck.node(logic.register_pin(register, "D"))

    @property
    def least_ps(self):
        """Shortest interval whose clock high and low phases each hold a whole ramp."""
        return 2 * self.deck.clock_width

    def measure(self, period_ps, limit_ps):
        """Outcome of the capture at period_ps, and the path delay at 50% of the data."""
        schedule = target_schedule(self.target, self.design, period_ps)
        extra = f"register={self.target.path.capture} limit={limit_ps:.6f}"
        key = self.deck.key(schedule, extra) if self.cache is not None else None
        if key is not None:
            stored = self.cache.get(key)
            if stored is not None:
                self.hits += 1
                return Run.from_cache(stored), stored.get("data_ps")

        waves = self.deck.run(schedule, {"register": self.target.path.capture,
                                         "period_ps": period_ps})
        run, data_ps = self.judge(waves, schedule, limit_ps)
        if key is not None:
            self.cache.put(key, {**run.payload(), "data_ps": data_ps})
        return run, data_ps

    def judge(self, waves, schedule, limit_ps):
        vdd = self.deck.vdd
        capture = capture_edge_ps(schedule)
        launch = schedule.edges_ps[-2]
        time = waves["time"]
        try:
            run = judge_capture(time, waves[self.output], capture * PS, limit_ps * PS,
                                self.target.capture_old * vdd, self.target.capture_new * vdd,
                                GLITCH_FRACTION * vdd, schedule.stop_ps * PS)
        except UndecidedRun as error:
            raise PathError(f"{self.target.path.name}: {error}") from None

        # data pin 50%
        inside = (time >= launch * PS) & (time <= capture * PS)
        direction = 1 if self.target.data_new > self.target.data_old else -1
        toward = crossing_times(time[inside], waves[self.data][inside], vdd / 2, direction)
        away = crossing_times(time[inside], waves[self.data][inside], vdd / 2, -direction)
        data_ps = None
        if len(toward) and (not len(away) or away[-1] < toward[-1]):
            data_ps = float((toward[-1] - launch * PS) / PS)
        return run, data_ps


def search_register(bench, seed_ps=None):
    """Nominal capture at the long period, then the failing period of the register."""
    design = bench.design
    target = bench.target
    nominal, data_ps = bench.measure(design.period_ps, math.inf)
    if nominal.outcome != PASS or nominal.delay_ps is None:
        raise PathError(f"path {target.path.name}: {target.path.capture} does not capture the "
                        f"transition at the long period ({nominal.outcome})")
    if data_ps is None:
        raise PathError(f"path {target.path.name}: data pin of {target.path.capture} never "
                        f"settles at 50% between the launch and capture edges")
    limit = (1 + bench.pushout) * nominal.delay_ps
    delays = {}

    def passes(period):
        run, data = bench.measure(period, limit)
        delays[period] = (run.outcome, run.delay_ps, data)
        return run.passed

    seed = seed_ps if seed_ps is not None else data_ps
    bracket = failing_period(passes, seed, design.period_ps, bench.least_ps)
    failing_data = delays[bracket.failing_ps][2]
    return {
        "failing_period_ps": bracket.failing_ps,
        "failing_data_ps":   failing_data,
        "bracket_ps":        [bracket.failing_ps, bracket.passing_ps],
        "runs":              bracket.runs + 1,
        "path_delay_ps":     data_ps,
        "t0_ps":             nominal.delay_ps,
        "limit_ps":          limit,
        "seed_ps":           seed,
        "trail":             [[period, passed, *delays[period]]
                              for period, passed in bracket.trail],
    }


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

def _setup(job, context):
    from utcorr.spice.cache import Cache

    catalogue = kit.load_catalogue(job.get("catalogue"))
    design = read_design(job["design"])
    netlist = read_netlist(job["netlist"], design, catalogue)
    logic = Logic(netlist, catalogue)
    deck = PathDeck(netlist, design, job["corner"], context, catalogue)
    cache = Cache(job["cache"]) if job.get("cache") else None
    return design, logic, deck, cache


def path_job(job, context):
    """One capturing register's failing period, or the pattern check (job kind pattern)."""
    started = clock.perf_counter()
    design, logic, deck, cache = _setup(job, context)
    if job["kind"] == "pattern":
        result = pattern_check(deck, logic, cache)
    else:
        path = job["path"]
        target = sensitise(path, logic)
        bench = RegisterBench(deck, logic, target, cache, job["pushout"])
        result = {"kind": "register", "register": path.capture, "launch": path.launch,
                  **search_register(bench, job.get("sta_period_ps")),
                  "sta_data_arrival_ps": path.data_arrival_ps,
                  "sta_period_ps": job.get("sta_period_ps"),
                  "path": [{"pin": point.pin, "edge": point.edge} for point in path.points],
                  "sides": target.arcs.sides,
                  "vectors": [dict(vector) for vector in target.vectors],
                  "launch_edge": target.launch,
                  "cache_hits": bench.hits}
    result.update(corner=job["corner"], simulated=deck.runs, retries=deck.retries,
                  sim_seconds=deck.seconds,
                  seconds=clock.perf_counter() - started)
    if cache is not None:
        cache.close()
    return result


def pattern_check(deck, logic, cache=None):
    schedule = pattern_schedule(logic, deck.design)
    edges = schedule.edges_ps
    names = sorted(logic.registers)
    key = deck.key(schedule, "pattern") if cache is not None else None
    stored = cache.get(key) if key is not None else None
    if stored is not None:
        samples = stored["samples"]
    else:
        waves = deck.run(schedule, {"pattern": deck.design.seed})
        samples = {}
        for name in names:
            node = deck.node(logic.register_pin(name, "output"))
            samples[name] = [float(np.interp((edge + WINDOW_PS) * PS, waves["time"],
                                             waves[node])) for edge in edges]
        if key is not None:
            cache.put(key, {"outcome": "measured", "samples": samples})
    predictions = pattern_predictions(logic, schedule)
    judge_pattern(predictions, samples, edges, deck.vdd)
    return {"kind": "pattern", "edges": len(edges), "cycles": deck.design.cycles,
            "seed": deck.design.seed, "checked": sum(value is not None
                                                     for name in names
                                                     for value in predictions[name])}


def failing_periods(netlist_path, design_path, corner, paths, workers, root="build/runs",
                    cache_path=None, sta_periods=None, pushout=PUSHOUT_DEFAULT,
                    catalogue_path=None):
    """The pattern check and every capturing register's failing period, one job each.

    paths maps each capturing register to OpenSTA's worst setup path into it, and sta_periods,
    where given, to its STA minimum period, which seeds the bracket.
    """
    from utcorr.spice.executor import progress_printer, run_jobs

    catalogue = kit.load_catalogue(catalogue_path)
    design = read_design(design_path)
    logic = Logic(read_netlist(netlist_path, design, catalogue), catalogue)
    sta_periods = sta_periods or {}
    for register, path in paths.items():
        if path.capture != register:
            raise PathError(f"path {path.name} is given for register {register}")
        sensitise(path, logic)

    common = {"netlist": str(netlist_path), "design": str(design_path), "corner": corner,
              "cache": str(cache_path) if cache_path else None, "pushout": pushout,
              "catalogue": str(catalogue_path) if catalogue_path else None}
    jobs = [{**common, "kind": "pattern"}]
    jobs += [{**common, "kind": "register", "path": paths[register],
              "sta_period_ps": sta_periods.get(register)} for register in sorted(paths)]
    results = run_jobs(path_job, jobs, workers=workers, root=root,
                       progress=progress_printer(f"{design.name} {corner} pattern and "
                                                 f"failing period jobs"))
    return {"pattern": results[0],
            "registers": {result["register"]: result for result in results[1:]}}


# ------------------------------------------------------------------
# Period by hand
# ------------------------------------------------------------------

def _delay_entry(results, cell, related, pin, side):
    def holds(entry):
        states = entry.get("side_states") or [{}]
        return any(all(side.get(name) == value for name, value in state.items())
                   for state in states)

    entries = [entry for entry in results[cell]["delay"]
               if entry["pin"] == pin and entry["related_pin"] == related and holds(entry)]
    if len(entries) != 1:
        raise PathError(f"{cell}: {len(entries)} delay tables of {related} to {pin} with side "
                        f"inputs {side}, not one")
    return entries[0]


def _capacitance(results, cell, pin, edge):
    try:
        return results[cell]["pins"][pin][f"{edge}_capacitance_ff"]
    except KeyError:
        raise PathError(f"{cell}: no {edge} capacitance of pin {pin}") from None


def _net_load(netlist, results, design, net, edge):
    load = 0.0
    for instance, pin in netlist.sinks.get(net, []):
        if instance == "port":
            load += design.loads_ff[pin]
        else:
            load += _capacitance(results, netlist.instances[instance].cell, pin, edge)
    return load


def _setup_table(results, cell, data_pin, clock_pin, edge, key):
    entries = [entry for entry in results[cell]["constraints"]
               if entry["pin"] == data_pin and entry["related_pin"] == clock_pin
               and entry["contour"] == edge]
    data = sorted({entry["data_slew_ps"] for entry in entries})
    clocks = sorted({entry["clock_slew_ps"] for entry in entries})
    grid = {(entry["data_slew_ps"], entry["clock_slew_ps"]): entry for entry in entries}
    if not entries or len(grid) != len(entries) or len(grid) != len(data) * len(clocks):
        raise PathError(f"{cell}: setup of {data_pin} {edge} is not one full grid "
                        f"({len(entries)} entries)")
    values = []
    for data_slew in data:
        row = []
        for clock_slew in clocks:
            entry = grid[(data_slew, clock_slew)]
            value = entry["point"]["setup_ps"] if key == "point" else entry.get(key)
            if value is None:
                raise PathError(f"{cell}: setup entry at {data_slew}/{clock_slew} ps has no "
                                f"{key}")
            row.append(value)
        values.append(row)
    return data, clocks, values


def hand_period(path, logic, results, design, setup="s_ind_ps"):
    """Period of one path from stored cell results: the launching register's clock to output,
    each arc at its own input slew and load, and the capturing register's setup.

    results maps each cell name to its stored results. setup names the constraint value,
    s_ind_ps or point (the diagonal point's setup).
    """
    netlist = logic.netlist
    arcs = path_arcs(path, logic)
    terms = []
    slew = design.clock_slew_ps

    def delay(cell, related, pin, edge, side, net, what):
        nonlocal slew
        entry = _delay_entry(results, cell, related, pin, side)
        load = _net_load(netlist, results, design, net, edge)
        try:
            value = lookup(entry["index_1"], entry["index_2"], entry[f"cell_{edge}"], slew, load)
            after = lookup(entry["index_1"], entry["index_2"], entry[f"{edge}_transition"],
                           slew, load)
        except TableError as error:
            raise PathError(f"{what}: {error}") from None
        terms.append({"arc": what, "edge": edge, "slew_ps": slew, "load_ff": load,
                      "delay_ps": value})
        slew = after

    # launch
    first = path.points[0]
    launch = netlist.instances[path.launch]
    launch_cell = logic.cells[launch.cell]
    delay(launch.cell, launch_cell.reference_pin, first.port, first.edge, {},
          netlist.net(first.pin), f"{path.launch} {launch_cell.reference_pin} to {first.port}")

    # arcs
    for into, out in path.arcs():
        item = netlist.instances[into.instance]
        side = {pin: arcs.sides[f"{into.instance}/{pin}"]
                for pin in logic.cells[item.cell].inputs if pin != into.port}
        delay(item.cell, into.port, out.port, out.edge, side, netlist.net(out.pin),
              f"{into.instance} {into.port} to {out.port}")

    # setup
    last = path.points[-1]
    capture = logic.cells[netlist.instances[path.capture].cell]
    data, clocks, values = _setup_table(results, capture.name, last.port,
                                        capture.reference_pin, last.edge, setup)
    try:
        value = lookup(data, clocks, values, slew, design.clock_slew_ps)
    except TableError as error:
        raise PathError(f"{path.capture} setup: {error}") from None
    arrival = sum(term["delay_ps"] for term in terms)
    terms.append({"arc": f"{path.capture} setup of {last.port}", "edge": last.edge,
                  "slew_ps": slew, "clock_slew_ps": design.clock_slew_ps, "delay_ps": value})
    return {"register": path.capture, "launch": path.launch, "period_ps": arrival + value,
            "data_arrival_ps": arrival, "setup_ps": value, "setup": setup, "terms": terms}
