# ------------------------------------------------------------------
# combinational.py : delay, capacitance and leakage of gates
# ------------------------------------------------------------------
import itertools
import json
import time as clock
from pathlib import Path

import numpy as np

from utcorr import kit
from utcorr.measure import delay
from utcorr.measure.bench import SETTING, CornerModels, Deck, fill, template
from utcorr.measure.capacitance import PIN_SLEW_PS
from utcorr.measure.capacitance import SETTLE_PS as CHARGE_SETTLE_PS
from utcorr.measure.constraint import GLITCH_FRACTION, LOAD_FF, MeasureError
from utcorr.measure.leakage import DC_SOLVER, judge_state
from utcorr.measure.outcome import crossing_times
from utcorr.spice.executor import progress_printer, run_jobs
from utcorr.spice.stimulus import Ramp, full_ramp, pulse_points
from utcorr.views import conditions
from utcorr.views.liberty import RESULTS_FORMAT

PS              = 1e-12
START_PS        = 20.0      # first input ramp starts here, after the operating point
SETTLED         = 0.002     # output within this share of VDD of its rail before the next edge
EDGE_PAIRS      = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


# ------------------------------------------------------------------
# Function strings
# ------------------------------------------------------------------
class _Function(kit.Function):
    def error(self, text):
        return MeasureError(f"{self.where}: function {self.text!r} {text}")


def output_function(cell):
    if cell.output not in cell.function:
        raise MeasureError(f"{cell.name}: the catalogue gives output {cell.output} no function")
    return _Function(cell.function[cell.output], cell.inputs, cell.name)


def gate_arcs(cell):
    """Every arc of an input pin to the output, with its timing sense, its sensitising side
    states and, for a pin of both senses, the when and sdf_cond of its one side state."""
    try:
        return conditions.gate_arcs(output_function(cell), cell.inputs, cell.output, cell.name)
    except conditions.ConditionError as error:
        raise MeasureError(str(error)) from None


def arc_name(arc):
    return arc["pin"] + (f" when {arc['when']}" if arc["when"] else "")


def when_text(pins, levels):
    return " & ".join(("" if level else "!") + pin for pin, level in zip(pins, levels))


def slowest(by_state):
    """Values of the slowest side state at one table point, edge by edge.

    by_state is a list of (side state, values) pairs. Each output edge takes its transition
    from the state whose delay it takes, so that a written delay and transition belong to one
    waveform. Of equal delays the first state is kept.
    """
    if not by_state:
        raise MeasureError("no side state was measured at this table point")
    values = {}
    for delay_name, transition_name in EDGE_PAIRS:
        _, chosen = max(by_state, key=lambda pair: pair[1][delay_name])
        values[delay_name] = chosen[delay_name]
        values[transition_name] = chosen[transition_name]
    return values


# ------------------------------------------------------------------
# Header and bench
# ------------------------------------------------------------------
def gate_header(cell_name, corner):
    """The header of the cell's own shipped library, checked against the corner's supply."""
    header = kit.comb_header(cell_name, corner)
    expected = kit.CORNERS[corner]
    if abs(header.nom_voltage - expected.vdd) > 1e-9 \
            or abs(header.nom_temperature - expected.temperature) > 1e-9:
        raise MeasureError(f"{cell_name}: shipped header {header.library} gives "
                           f"{header.nom_voltage} V at {header.nom_temperature} C, and corner "
                           f"{corner} is {expected.vdd} V at {expected.temperature} C")
    return header


def side_name(side):
    return "_".join(f"{pin}{level}" for pin, level in side.items()) or "alone"


# Long enough for NAND2xp5 at ss, the slowest output here, to come within SETTLED of its
# rail at the largest load. Every run checks that, so a weaker cell fails rather than reads.
def settle_ps(load_ff, slew_ps):
    return 300.0 + 100.0 * load_ff + slew_ps


class GateBench:
    """Delay and charge runs of one gate, input pin and side state in this worker."""

    def __init__(self, cell, corner_name, pin, side, context, cache=None, setting=None):
        if cell.klass != "combinational":
            raise MeasureError(f"{cell.name}: class {cell.klass!r} has no gate bench")
        if pin not in cell.inputs:
            raise MeasureError(f"{cell.name}: {pin} is not an input")
        side = dict(side)
        arc = next((arc for arc in gate_arcs(cell)
                    if arc["pin"] == pin and side in arc["sides"]), None)
        if arc is None:
            raise MeasureError(f"{cell.name}: side state {side} does not make {cell.output} "
                               f"follow {pin}")
        self.cell     = cell
        self.pin      = pin
        self.side     = side
        self.sense    = arc["timing_sense"]
        self.corner   = CornerModels(corner_name, kit.flavour_of(cell.name))
        self.header   = gate_header(cell.name, corner_name)
        self.vdd      = self.corner.vdd
        self.context  = context
        self.cache    = cache
        self.setting  = setting or SETTING
        self.runs     = 0
        self.hits     = 0
        self.seconds  = 0.0
        self.netlist  = kit.write_cut(cell.name, context.run_dir)
        self.deck     = self._deck()

    def _deck(self):
        side_sources = "\n".join(f"vside_{pin.lower()} {pin} 0 {level * self.vdd}"
                                 for pin, level in self.side.items())
        text = fill(template("gate_delay.sp"), {
            "model_file":   self.corner.model,
            "cell_netlist": self.netlist,
            "temp":         self.corner.temp,
            "options":      self.setting.options,
            "vdd":          self.vdd,
            "input_pin":    self.pin,
            "input_pwl":    "0 0 1e-9 0",
            "side_sources": side_sources,
            "ports":        " ".join(kit.subckt_ports(self.cell.name)),
            "cell":         self.cell.name,
            "output":       self.cell.output,
            "load":         LOAD_FF,
            "probes":       f"v({self.pin}) v({self.cell.output}) i(vin)",
        })
        included = [self.corner.model, self.netlist, kit.osdi_library()]
        name = f"gate_delay_{self.pin}_{side_name(self.side)}_{self.setting.name}"
        return Deck(name, text, included, self.context.run_dir, self.setting)

    def run(self, slew_ps, load_ff, settle, probes, extra):
        """One transient of a rising then falling input, or its cached payload."""
        sources, at = input_pulse(self.header, self.vdd, slew_ps, settle)
        key = self.deck.key(self.deck.stimulus(sources, at["stop"] * PS,
                                               f"{extra} load={load_ff:.6f}"))
        if self.cache is not None:
            cached = self.cache.get(key)
            if cached is not None:
                self.hits += 1
                return key, at, None, cached["values"]
        self.deck.load().alter("cload", load_ff * 1e-15)
        started = clock.perf_counter()
        params = {"pin": self.pin, "side": self.side, "slew_ps": slew_ps, "load_ff": load_ff}
        waves, halted = self.deck.tran(sources, at["stop"] * PS, probes, params)
        self.seconds += clock.perf_counter() - started
        self.runs += 1
        if halted:
            raise MeasureError(f"{self.cell.name} {params}: run was cut by its point count")
        return key, at, waves, None

    def store(self, key, values):
        if self.cache is not None:
            self.cache.put(key, {"outcome": "pass", "values": values})
        return values


def input_pulse(header, vdd, slew_ps, settle):
    """Input PWL that rises, waits the settle time, falls and waits again, and its times in ps.

    The reference of each edge is the input's crossing of the header's input threshold.
    """
    width = full_ramp(slew_ps, header)
    rise_start = START_PS
    fall_start = rise_start + width + settle
    stop = fall_start + width + settle
    ramps = [(Ramp((rise_start + width / 2) * PS, width * PS), 1.0),
             (Ramp((fall_start + width / 2) * PS, width * PS), -1.0)]
    at = {"rise_start": rise_start, "fall_start": fall_start, "stop": stop,
          "rise": rise_start + width * header.input_threshold_pct_rise / 100,
          "fall": fall_start + width * (1 - header.input_threshold_pct_fall / 100)}
    return {"vin": pulse_points(ramps, 0.0, vdd, stop * PS)}, at


def settled_at(time, output, end_ps, rail, vdd, label):
    final = float(np.interp(end_ps * PS, time, output))
    if not abs(final - rail) <= SETTLED * vdd:
        raise MeasureError(f"{label}: output is at {final:.4f} V at {end_ps:.1f} ps, not within "
                           f"{SETTLED:.1%} of VDD of {rail:.4f} V")


# ------------------------------------------------------------------
# Delay and charge of one run
# ------------------------------------------------------------------
def delay_point(bench, slew_ps, load_ff):
    """cell_rise, cell_fall, rise_transition and fall_transition at one input slew and load."""
    header = bench.header
    vdd = bench.vdd
    output = bench.cell.output.lower()
    settle = settle_ps(load_ff, slew_ps)
    key, at, waves, cached = bench.run(slew_ps, load_ff, settle, [output], "delay")
    if cached is not None:
        return cached

    time, out = waves["time"], waves[output]
    label = (f"{bench.cell.name} {bench.pin} side {bench.side} at slew {slew_ps:g} ps, "
             f"load {load_ff:g} fF")
    windows = {"rise": (at["rise_start"], at["fall_start"]), "fall": (at["fall_start"], at["stop"])}
    values = {}
    for input_edge, (start, end) in windows.items():
        rises = (input_edge == "rise") == (bench.sense == "positive_unate")
        edge = "rise" if rises else "fall"
        direction = 1 if rises else -1
        inside = (time >= start * PS) & (time <= end * PS)
        t_win, v_win = time[inside], out[inside]
        crossings = {}
        for name in ("output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
            level = getattr(header, f"{name}_pct_{edge}") / 100 * vdd
            found = crossing_times(t_win, v_win, level, direction)
            if len(found) != 1:
                raise MeasureError(f"{label}: output did not make one clean {edge} after the "
                                   f"input {input_edge} at {start:.1f} ps ({len(found)} "
                                   f"crossings of {level:.4f} V)")
            crossings[name] = found[0]
        settled_at(time, out, end, vdd if rises else 0.0, vdd, label)
        values[f"cell_{edge}"] = (crossings["output_threshold"] - at[input_edge] * PS) / PS
        values[f"{edge}_transition"] = (abs(crossings["slew_upper_threshold"]
                                            - crossings["slew_lower_threshold"])
                                        / PS / header.slew_derate_from_library)
    return bench.store(key, values)


def pin_charge(bench):
    """Charge drawn from the input's source over its rising and its falling ramp, in fC."""
    output = bench.cell.output.lower()
    key, at, waves, cached = bench.run(PIN_SLEW_PS, LOAD_FF, CHARGE_SETTLE_PS,
                                       [output, "vin#branch"], "charge")
    if cached is not None:
        return cached

    time, current = waves["time"], waves["vin#branch"]
    label = f"{bench.cell.name} {bench.pin} charge run"
    windows = {"rise": (at["rise_start"] - 1.0, at["fall_start"] - 1.0),
               "fall": (at["fall_start"] - 1.0, at["stop"])}
    values = {}
    for edge, (start, end) in windows.items():
        rises = (edge == "rise") == (bench.sense == "positive_unate")
        settled_at(time, waves[output], end, bench.vdd if rises else 0.0, bench.vdd, label)
        inside = (time >= start * PS) & (time <= end * PS)
        values[f"{edge}_fc"] = abs(np.trapezoid(current[inside], time[inside])) * 1e15
    return bench.store(key, values)


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------
def _cache(job):
    from utcorr.spice.cache import Cache

    return Cache(job["cache"]) if job.get("cache") else None


def _tally(benches, started, **result):
    return dict(result, simulated=sum(bench.runs for bench in benches),
                hits=sum(bench.hits for bench in benches),
                sim_seconds=sum(bench.seconds for bench in benches),
                seconds=clock.perf_counter() - started)


def delay_job(job, context):
    """Every point of one pin, side state and slew row."""
    started = clock.perf_counter()
    cell = kit.load_catalogue().cell(job["cell"])
    bench = GateBench(cell, job["corner"], job["pin"], dict(job["side"]), context, _cache(job))
    points = [delay_point(bench, slew, load) for slew, load in job["points"]]
    return _tally([bench], started, points=points)


def capacitance_job(job, context):
    """Rise and fall capacitance of one input pin, charge over swing."""
    started = clock.perf_counter()
    cell = kit.load_catalogue().cell(job["cell"])
    bench = GateBench(cell, job["corner"], job["pin"], dict(job["side"]), context, _cache(job))
    charge = pin_charge(bench)
    pin = {"direction": "input",
           "rise_capacitance_ff": charge["rise_fc"] / bench.vdd,
           "fall_capacitance_ff": charge["fall_fc"] / bench.vdd}
    return _tally([bench], started, pin=pin)


class _DcTally:
    def __init__(self):
        self.runs = 0
        self.hits = 0
        self.seconds = 0.0


def leakage_job(job, context):
    """Supply power of every input state, each a DC solve of the merged netlist."""
    started = clock.perf_counter()
    cell = kit.load_catalogue().cell(job["cell"])
    corner = CornerModels(job["corner"], kit.flavour_of(cell.name))
    gate_header(cell.name, corner.name)
    cache = _cache(job)
    vdd = corner.vdd
    function = output_function(cell)
    netlist = kit.write_dc(cell.name, context.run_dir)
    text = fill(template("gate_leakage.sp"), {
        "model_file":    corner.model,
        "cell_netlist":  netlist,
        "temp":          corner.temp,
        "options":       DC_SOLVER,
        "vdd":           vdd,
        "input_sources": "\n".join(f"vin_{pin.lower()} {pin} 0 0" for pin in cell.inputs),
        "ports":         " ".join(kit.merged_cell(cell.name).ports),
        "cell":          cell.name,
    })
    deck = Deck(f"gate_leakage_{cell.name}", text, [corner.model, netlist, kit.osdi_library()],
                context.run_dir)

    tally = _DcTally()
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        when = when_text(cell.inputs, levels)
        sources = {f"vin_{pin.lower()}": level * vdd for pin, level in zip(cell.inputs, levels)}
        key = deck.key(json.dumps(sources, sort_keys=True))
        cached = cache.get(key) if cache is not None else None
        if cached is not None:
            tally.hits += 1
            values = cached["values"]
        else:
            solve_started = clock.perf_counter()
            ngspice = deck.load()
            for source, volts in sorted(sources.items()):
                ngspice.alter(source, volts)
            solution = ngspice.op({"cell": cell.name, "corner": corner.name, "state": when})
            values = {"output_v": solution[cell.output.lower()],
                      "currents_a": {name.removesuffix("#branch"): value
                                     for name, value in solution.items()
                                     if name.endswith("#branch")}}
            tally.seconds += clock.perf_counter() - solve_started
            tally.runs += 1
        intended = function.value(dict(zip(cell.inputs, levels))) * vdd
        closure = judge_state(f"{cell.name} {corner.name} {when}", values["currents_a"],
                              values["output_v"], intended, GLITCH_FRACTION * vdd)
        if cached is None and cache is not None:
            cache.put(key, {"outcome": "pass", "values": values})
        states.append({"when": when, "value_pw": abs(values["currents_a"]["vdd"]) * vdd * 1e12,
                       "closure_pa": closure})
    return _tally([tally], started, leakage=states)


def static_job(job, context):
    if job["kind"] == "capacitance":
        return capacitance_job(job, context)
    if job["kind"] == "leakage":
        return leakage_job(job, context)
    raise ValueError(f"unknown static job kind {job['kind']!r}")


# ------------------------------------------------------------------
# Delay grids
# ------------------------------------------------------------------
def _centres(slews, loads):
    return {(i, j): ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)}


def sample_grid(sample):
    """Transitions and load count of a delay sample grid, checked against the full grid."""
    slews = [slew for slew in delay.SLEW_GRID_PS if slew <= sample["max_slew_ps"]]
    if sample["max_slew_ps"] not in delay.SLEW_GRID_PS or len(slews) < 2:
        raise MeasureError(f"delay sample grid: max_slew_ps {sample['max_slew_ps']} is not a "
                           f"transition of {list(delay.SLEW_GRID_PS)} past the first")
    if not 2 <= sample["first_loads"] <= delay.LOAD_STEPS:
        raise MeasureError(f"delay sample grid: first_loads {sample['first_loads']} is not "
                           f"between 2 and {delay.LOAD_STEPS}")
    if len(slews) == len(delay.SLEW_GRID_PS) and sample["first_loads"] == delay.LOAD_STEPS:
        raise MeasureError("delay sample grid: it is the whole start grid, which is measured "
                           "with its centres and refined where no sample grid is given")
    return slews, sample["first_loads"]


def delay_grids(base, arcs, pins, stage, workers, runs, sample=None):
    """Tables of every arc, slowest side state at each point, refined by the 2.5% rule.

    Arcs are keyed by their position in arcs. All arcs still open are measured in one batch a
    pass, grid points and centres together. A sample grid, where given, takes the transitions
    up to its largest and the first loads of the full grid, with no centre and no refinement.
    """
    slews, count = list(delay.SLEW_GRID_PS), delay.LOAD_STEPS
    if sample is not None:
        slews, count = sample_grid(sample)
    grids = {}
    for number, arc in enumerate(arcs):
        capacitance = pins[arc["pin"]]
        own = (capacitance["rise_capacitance_ff"] + capacitance["fall_capacitance_ff"]) / 2
        grids[number] = {"arc": arc, "slews": list(slews),
                         "loads": delay.load_grid(own)[:count], "measured": {}}
    finished = {}
    for refined in range(delay.REFINE_PASSES + 1):
        # points of every open arc and side state, one job a slew row
        wanted = {}
        for number, grid in grids.items():
            points = [(slew, load) for slew in grid["slews"] for load in grid["loads"]]
            if sample is None:
                points += list(_centres(grid["slews"], grid["loads"]).values())
            wanted[number] = [point for point in dict.fromkeys(points)
                              if point not in grid["measured"]]
        jobs, owners = [], []
        for number, points in wanted.items():
            arc = grids[number]["arc"]
            for side in arc["sides"]:
                for slew in sorted({slew for slew, _ in points}):
                    jobs.append(dict(base, pin=arc["pin"], side=sorted(side.items()),
                                     points=[point for point in points if point[0] == slew]))
                    owners.append(number)
        results = run_jobs(delay_job, jobs, workers=workers, root=runs,
                           progress=progress_printer(f"{base['cell']} delay jobs"))
        by_point = {}
        for number, job, result in zip(owners, jobs, results):
            stage.add(result)
            for point, values in zip(job["points"], result["points"]):
                by_point.setdefault((number, *point), []).append((dict(job["side"]), values))

        # slowest state, tables and centres of each arc
        for number in list(grids):
            grid = grids[number]
            slews, loads = grid["slews"], grid["loads"]
            for point in wanted[number]:
                grid["measured"][point] = slowest(by_point[(number, *point)])
            tables = delay.assemble(slews, loads, grid["measured"])
            name = arc_name(grid["arc"])
            if sample is not None:
                print(f"  {base['cell']} {name} delay sample grid {len(slews)}x{len(loads)}, "
                      f"no centres", flush=True)
                finished[number] = (slews, loads, tables)
                del grids[number]
                continue
            centres = {cell: grid["measured"][point]
                       for cell, point in _centres(slews, loads).items()}
            add_slews, add_loads, worst = delay.refinements(slews, loads, tables, centres)
            print(f"  {base['cell']} {name} delay grid {len(slews)}x{len(loads)}: worst centre "
                  f"error {worst[0]:.2f}% ({worst[1]} at {worst[2]:.1f} ps, {worst[3]:.3f} fF)",
                  flush=True)
            if not add_slews and not add_loads:
                finished[number] = (slews, loads, tables)
                del grids[number]
                continue

            # stop before a pass beyond the limit
            if refined == delay.REFINE_PASSES:
                raise MeasureError(
                    f"{base['cell']} {base['corner']} {name}: delay grid still misses the "
                    f"{delay.REFINE_PCT}% rule after {delay.REFINE_PASSES} refinements "
                    f"(worst {worst[0]:.2f}%)")
            grid["slews"] = sorted(set(slews) | set(add_slews))
            grid["loads"] = sorted(set(loads) | set(add_loads))
        if not grids:
            break
    return finished


# ------------------------------------------------------------------
# Cell and corner
# ------------------------------------------------------------------
def characterise(cell_name, corner, settings, build="build", workers=None, stage_class=None):
    """Every measurement of one combinational cell at one corner, as a results dictionary."""
    if stage_class is None:
        raise TypeError("stage_class must be the Stage class that counts the runs")
    catalogue = kit.load_catalogue()
    cell = catalogue.cell(cell_name)
    if cell.klass != "combinational":
        raise MeasureError(f"{cell_name}: class {cell.klass!r} is not combinational")
    if not cell.built:
        raise kit.KitError(f"{cell_name} is not built yet: {cell.reason}")
    arcs = gate_arcs(cell)
    header = gate_header(cell_name, corner)
    kit.model_file(corner)
    build = Path(build)
    runs = str(build / "runs")
    base = {"cell": cell_name, "corner": corner, "cache": str(build / "cache.sqlite")}
    print(f"characterise {cell_name} at {corner}: {len(arcs)} arc(s), header of "
          f"{header.library}", flush=True)
    stage = stage_class(f"combinational {corner}")

    # capacitance of each pin in its first arc's first side state, and leakage
    first = {}
    for arc in arcs:
        first.setdefault(arc["pin"], arc)
    jobs = [dict(base, kind="capacitance", pin=pin, side=sorted(arc["sides"][0].items()))
            for pin, arc in first.items()] + [dict(base, kind="leakage")]
    outcomes = run_jobs(static_job, jobs, workers=workers, root=runs)
    for outcome in outcomes:
        stage.add(outcome)
    pins = {pin: outcome["pin"] for pin, outcome in zip(first, outcomes)}
    pins[cell.output] = {"direction": "output"}

    # delay grids
    grids = delay_grids(base, arcs, pins, stage, workers, runs, settings.get("combinational"))
    stage.close()

    delays = []
    for number, arc in enumerate(arcs):
        slews, loads, tables = grids[number]
        conditional = {"when": arc["when"], "sdf_cond": arc["sdf_cond"]} if arc["when"] else {}
        delays.append(dict({"pin": cell.output, "related_pin": arc["pin"],
                            "timing_type": "combinational", "timing_sense": arc["timing_sense"],
                            "side_states": arc["sides"], **conditional,
                            "index_1": slews, "index_2": loads}, **tables))
    return {
        "format":           RESULTS_FORMAT,
        "cell":             cell_name,
        "corner":           corner,
        "pushout_fraction": settings["pushout_fraction"],
        "glitch_bound_v":   GLITCH_FRACTION * header.nom_voltage,
        "point_policy":     settings["point_policy"],
        "pins":             pins,
        "leakage":          outcomes[-1]["leakage"],
        "delay":            delays,
        "constraints":      [],
    }
