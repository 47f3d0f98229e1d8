# ------------------------------------------------------------------
# delay.py : clock to output delay and transition tables
# ------------------------------------------------------------------
import time as clock

from utcorr import kit
from utcorr.measure import refine
from utcorr.measure.constraint import FlopBench, MeasureError
from utcorr.measure.outcome import crossing_times
from utcorr.spice.stimulus import full_ramp

SLEW_GRID_PS   = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
LOAD_STEPS     = 7
REFINE_PCT     = 2.5        # half of the 5% that signoff allows between points
REFINE_PASSES  = 2
DATA_SLEW_PS   = 40.0
SETUP_PS       = 300.0      # data settles this long before each clock ramp starts
TABLES         = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_AXES     = ("slew {:g} ps", "load {:g} fF")


def load_grid(input_capacitance_ff):
    """Seven loads in steps of two from the cell's own input capacitance."""
    if not input_capacitance_ff > 0:
        raise MeasureError(f"input capacitance must be positive, got {input_capacitance_ff}")
    first = round(input_capacitance_ff, 3)
    return [round(first * 2 ** step, 4) for step in range(LOAD_STEPS)]


def settle_ps(load_ff, slew_ps):
    return 250.0 + 12.0 * load_ff + slew_ps


def delay_stimulus(bench, slew_ps, load_ff):
    """Clock and data of one delay run, and its capture edges and stop time in ps.

    Data settles a lead before each capture edge and moves again only once the output has
    settled, so neither capture sees a setup or hold skew that moves its delay.
    """
    header = bench.header
    lv = bench.levels
    clock_width = full_ramp(slew_ps, header)
    data_width = full_ramp(DATA_SLEW_PS, header)
    settle = settle_ps(load_ff, slew_ps)
    lead = SETUP_PS + clock_width / 2
    first = bench.timeline.first_ramp_ps + data_width + lead
    falling = first + settle
    second = falling + lead
    stop = second + settle
    swing = lv.data_new - lv.data_old
    data = bench.data_wave([(first - lead, data_width, swing),
                            (falling, data_width, -swing)], stop)
    clock_wave = bench.clock_wave([(first, clock_width, 1.0),
                                   (falling, clock_width, -1.0),
                                   (second, clock_width, 1.0)], stop)
    times = {"first": first, "falling": falling, "second": second, "stop": stop,
             "settle": settle, "lead": lead}
    return {"vclk": clock_wave, "vdat": data}, times


def delay_point(bench, slew_ps, load_ff):
    """Clock to output at one clock slew and load: the output falls at the first edge, rises at
    the second (QN of a rising-data capture), or the reverse for a non-inverting output."""
    header = bench.header
    lv = bench.levels
    vdd = bench.corner.vdd
    ps = 1e-12
    sources, times = delay_stimulus(bench, slew_ps, load_ff)
    first, second, stop, settle = times["first"], times["second"], times["stop"], times["settle"]

    key = bench.deck.key(bench.deck.stimulus(sources, stop * ps, f"load={load_ff:.6f}"))
    if bench.cache is not None:
        cached = bench.cache.get(key)
        if cached is not None:
            bench.hits += 1
            return cached["values"]

    bench.deck.load().alter("cload", load_ff * 1e-15)
    started = clock.perf_counter()
    waves, halted = bench.deck.tran(sources, stop * ps, [bench.cell.output.lower()],
                                    {"slew_ps": slew_ps, "load_ff": load_ff})
    bench.seconds += clock.perf_counter() - started
    bench.runs += 1
    if halted:
        raise MeasureError(f"delay run at slew {slew_ps} ps, load {load_ff} fF was cut by its "
                           f"point count")
    time, out = waves["time"], waves[bench.cell.output.lower()]
    values = {}
    low = header.slew_lower_threshold_pct_rise / 100 * vdd
    high = header.slew_upper_threshold_pct_rise / 100 * vdd
    mid_out = header.output_threshold_pct_rise / 100 * vdd
    for reference, direction_new in ((first, 1), (second, -1)):
        goes_up = (lv.out_new > lv.out_old) == (direction_new > 0)
        window = (time >= reference * ps) & (time <= (reference + settle) * ps)
        t_win, v_win = time[window], out[window]
        direction = 1 if goes_up else -1
        mid = crossing_times(t_win, v_win, mid_out, direction)
        lo = crossing_times(t_win, v_win, low, direction)
        hi = crossing_times(t_win, v_win, high, direction)
        if len(mid) != 1 or len(lo) != 1 or len(hi) != 1:
            raise MeasureError(f"{bench.cell.name}: output did not make one clean "
                               f"{'rise' if goes_up else 'fall'} after the edge at "
                               f"{reference:.1f} ps (slew {slew_ps} ps, load {load_ff} fF)")
        delay = (mid[0] - reference * ps) / ps
        transition = abs(hi[0] - lo[0]) / ps / header.slew_derate_from_library
        name = "rise" if goes_up else "fall"
        values[f"cell_{name}"] = delay
        values[f"{name}_transition"] = transition
    if bench.cache is not None:
        bench.cache.put(key, {"outcome": "pass", "values": values})
    return values


def grid_job(job, context):
    """Every load of one clock slew."""
    from utcorr.spice.cache import Cache

    catalogue = kit.load_catalogue()
    cell = catalogue.cell(job["cell"])
    cache = Cache(job["cache"]) if job.get("cache") else None
    bench = FlopBench(cell, job["corner"], "rise", context, cache, deck="delay.sp")
    started = clock.perf_counter()
    points = [delay_point(bench, slew, load) for slew, load in job["points"]]
    return {"points": points, "simulated": bench.runs, "hits": bench.hits,
            "sim_seconds": bench.seconds,
            "seconds": clock.perf_counter() - started}


def assemble(slews, loads, measured):
    """Tables from a dict keyed by (slew, load)."""
    tables = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            values = measured.get((slew, load), {})
            for name in TABLES:
                if name not in values:
                    raise MeasureError(f"delay table {name} has no value at slew {slew:g} ps, "
                                       f"load {load:g} fF")
                tables[name][i][j] = values[name]
    return tables


def refinements(slews, loads, tables, centres):
    """Intervals whose centre run differs from the bilinear value by more than 2.5%."""
    add_slews, add_loads, _, worst = refine.refinements(slews, loads, tables, centres,
                                                        REFINE_PCT, axes=DELAY_AXES)
    if worst is None:
        return add_slews, add_loads, None
    percent = abs(worst.error) / abs(worst.direct) * 100
    return add_slews, add_loads, (percent, worst.name, worst.x1, worst.x2)
