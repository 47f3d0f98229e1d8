# ------------------------------------------------------------------
# leakage.py : supply power of every static state
# ------------------------------------------------------------------
import itertools
import json
import math
import re
import time as clock

from utcorr import kit
from utcorr.measure.bench import CornerModels, Deck, fill, template
from utcorr.measure.constraint import GLITCH_FRACTION, MeasureError
from utcorr.spice.session import check_run

CLOSURE_PA      = 2.0
RELEASE_DECADES = (0.0, 15.0)     # forcing resistance from 1 ohm to 1e15 ohm
RELEASE_STEP    = 0.1             # decades a sweep point
LEVEL_NAMES     = ("low", "high")
THERMAL_SINGULAR = re.compile(r"Warning: singular matrix:\s+check nodes \S+#t and \S+")
GMIN_COMPLETED   = "Note: Dynamic gmin stepping completed"

# The DC solves keep ngspice's sparse solver. With KLU the state CLK & !D & RESETN & SETN & QN
# of DFFASRHQNx1_ASAP7_75t_R closed to -2.38 pA, outside the 2 pA bound.
DC_SOLVER = "sparse"


# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------
def stored_bit(cell, output_level):
    function = cell.function[cell.output].replace(" ", "")
    if function in ("IQ", "!IQN"):
        return output_level
    if function in ("IQN", "!IQ"):
        return 1 - output_level
    raise MeasureError(f"{cell.name}: output function {function!r} is not a stored state")


def side_levels(cell, data_pin):
    """Levels of the inputs other than the reference and data pins, from the data arc."""
    side = next(arc["side"] for arc in cell.arcs if arc["pin"] == data_pin)
    levels = {}
    for pin in cell.inputs:
        if pin in (cell.reference_pin, data_pin):
            continue
        if pin not in side:
            raise MeasureError(f"{cell.name}: the {data_pin} arc gives input {pin} no level "
                               f"to hold")
        levels[pin] = side[pin]
    return levels


def when_text(cell, data_pin, clock_level, data_level, output_level, sides):
    pins = [(cell.reference_pin, clock_level), (data_pin, data_level), *sides.items(),
            (cell.output, output_level)]
    return " & ".join(("" if level else "!") + pin for pin, level in pins)


def judge_state(label, currents, output_v, intended_v, glitch):
    """Closure in pA of one solve, which must hold its output and balance its source currents.

    Every element of the deck returns its current to a source, so a converged solution has
    source currents that sum to zero.
    """
    closure = math.fsum(currents.values()) * 1e12
    if not abs(closure) <= CLOSURE_PA:
        raise MeasureError(f"{label}: source currents miss closure by {closure:.3f} pA, "
                           f"more than {CLOSURE_PA} pA")
    if not abs(output_v - intended_v) <= glitch:
        raise MeasureError(f"{label}: output ends at {output_v:.4f} V, not within "
                           f"{glitch:.4f} V of {intended_v:.4f} V (closure {closure:.3f} pA)")
    return closure


# ------------------------------------------------------------------
# Deck and release sweep
# ------------------------------------------------------------------
def leakage_deck(cell, corner, data_pin, sides, clock_level, netlist, run_dir):
    forced = cell.forced[LEVEL_NAMES[clock_level]]
    vdd = corner.vdd
    side_sources = "\n".join(f"vside_{pin.lower()} {pin} 0 {level * vdd}"
                             for pin, level in sides.items())
    text = fill(template("leakage.sp"), {
        "model_file": corner.model, "cell_netlist": netlist, "temp": corner.temp,
        "options": DC_SOLVER, "vdd": vdd, "clock_pin": cell.reference_pin, "data_pin": data_pin,
        "clock_level": clock_level * vdd, "data_level": 0.0, "side_sources": side_sources,
        "ports": " ".join(kit.merged_cell(cell.name).ports), "cell": cell.name,
        "forced_node": forced["node"], "forced_level": 0.0,
        "release_start": RELEASE_DECADES[0], "release_stop": RELEASE_DECADES[1],
        "release_step": RELEASE_STEP})
    included = [corner.model, netlist, kit.osdi_library()]
    return Deck(f"leakage_{LEVEL_NAMES[clock_level]}", text, included, run_dir)


def settled(messages):
    """Messages of a DC solve, less a singular-matrix warning at an OSDI thermal node that
    dynamic gmin stepping then got past.

    Where Newton fails on the first point (DFFHQNx2_ASAP7_75t_R, !CLK & D & !QN at ss), gmin
    stepping warns of the thermal node of a device with self-heating off and then converges.
    Every other warning stands, and the closure and output checks judge the solution.
    """
    if not any(line.strip() == GMIN_COMPLETED for line in messages):
        return list(messages)
    return [line for line in messages if not THERMAL_SINGULAR.fullmatch(line.strip())]


def release(deck, levels, output, params):
    """Output and source currents at the last point of the release sweep."""
    ngspice = deck.load()
    for source, volts in sorted(levels.items()):
        ngspice.alter(source, volts)
    check_run(settled(ngspice.command("run")), deck.name, params)
    try:
        sweep = ngspice.vector("v-sweep")
        currents = {name.removesuffix("#branch"): float(ngspice.vector(name)[-1])
                    for name in ngspice.vectors() if name.endswith("#branch")}
        values = {"output_v": float(ngspice.vector(output.lower())[-1]), "currents_a": currents}
    finally:
        ngspice.command("destroy all")
    if abs(sweep[-1] - RELEASE_DECADES[1]) > RELEASE_STEP / 2:
        raise MeasureError(f"{deck.name} {params}: the release sweep stopped at "
                           f"10**{sweep[-1]:.2f} ohm, short of 10**{RELEASE_DECADES[1]:g}")
    return values


# ------------------------------------------------------------------
# Job
# ------------------------------------------------------------------
def leakage_job(job, context):
    """Supply power of the eight states of reference pin, data pin and output."""
    from utcorr.spice.cache import Cache

    started = clock.perf_counter()
    cell = kit.load_catalogue().cell(job["cell"])
    if cell.forced is None:
        raise MeasureError(f"{cell.name}: class {cell.klass!r} has no forced storage nodes")
    corner = CornerModels(job["corner"], kit.flavour_of(cell.name))
    cache = Cache(job["cache"]) if job.get("cache") else None
    netlist = kit.write_dc(cell.name, context.run_dir)
    data_pin = cell.arcs[0]["pin"]
    sides = side_levels(cell, data_pin)
    vdd = corner.vdd
    glitch = GLITCH_FRACTION * vdd

    states, runs, hits, sim_seconds = [], 0, 0, 0.0
    for clock_level in (0, 1):
        deck = leakage_deck(cell, corner, data_pin, sides, clock_level, netlist,
                            context.run_dir)
        forced = cell.forced[LEVEL_NAMES[clock_level]]
        for data_level, output_level in itertools.product((0, 1), repeat=2):
            when = when_text(cell, data_pin, clock_level, data_level, output_level, sides)
            stored = stored_bit(cell, output_level)
            node_level = forced["stored_one"] if stored else 1 - forced["stored_one"]
            levels = {"vdat": data_level * vdd, "vforce": node_level * vdd}
            label = f"{cell.name} {corner.name} {when}"
            key = deck.key(json.dumps(levels, sort_keys=True))
            cached = cache.get(key) if cache is not None else None
            if cached is not None:
                hits += 1
                values = cached["values"]
            else:
                solve_started = clock.perf_counter()
                params = {"cell": cell.name, "corner": corner.name, "state": when}
                values = release(deck, levels, cell.output, params)
                sim_seconds += clock.perf_counter() - solve_started
                runs += 1
            closure = judge_state(label, values["currents_a"], values["output_v"],
                                  output_level * vdd, glitch)
            if cached is None and cache is not None:
                cache.put(key, {"outcome": "pass", "values": values})
            states.append({"when": when,
                           "value_pw": abs(values["currents_a"]["vdd"]) * vdd * 1e12,
                           "closure_pa": closure, "forced_node": forced["node"]})
    return {"leakage": states, "simulated": runs, "hits": hits, "sim_seconds": sim_seconds,
            "seconds": clock.perf_counter() - started}
