# ------------------------------------------------------------------
# capacitance.py : pin capacitance
# ------------------------------------------------------------------
import time as clock

import numpy as np

from utcorr import kit
from utcorr.measure.constraint import FlopBench, MeasureError
from utcorr.spice.stimulus import full_ramp

PIN_SLEW_PS  = 40.0
SETTLE_PS    = 200.0


def pin_charge(bench, pin, rising):
    """Charge drawn from the pin's source over its last ramp, in fC.

    The data pin moves from its old value, so a rising data pin takes the bench of the rising
    contour and a falling one the falling contour. The clock pin rises, and for a falling
    measurement it rises first and falls after it has settled.
    """
    lv = bench.levels
    ps = 1e-12
    width = full_ramp(PIN_SLEW_PS, bench.header)
    first = bench.timeline.first_ramp_ps + width / 2
    if pin == bench.clock_pin:
        source = "vclk"
        ramps = [(first, width, 1.0)]
        if not rising:
            ramps.append((first + width + SETTLE_PS, width, -1.0))
        measured = ramps[-1][0]
        stop = measured + width / 2 + SETTLE_PS
        sources = {"vclk": bench.clock_wave(ramps, stop), "vdat": bench.data_wave([], stop)}
    elif pin == bench.data_pin:
        if (lv.data_new > lv.data_old) != rising:
            raise MeasureError(f"the {bench.contour} contour's data cannot "
                               f"{'rise' if rising else 'fall'} from its old value")
        source = "vdat"
        measured = first
        stop = measured + width / 2 + SETTLE_PS
        sources = {"vclk": bench.clock_wave([], stop),
                   "vdat": bench.data_wave([(first, width, lv.data_new - lv.data_old)], stop)}
    else:
        raise MeasureError(f"{bench.cell.name}: no source drives pin {pin}")

    key = bench.deck.key(bench.deck.stimulus(sources, stop * ps, f"charge {source}"))
    if bench.cache is not None:
        cached = bench.cache.get(key)
        if cached is not None:
            bench.hits += 1
            return cached["values"]["charge_fc"]
    started = clock.perf_counter()
    waves, halted = bench.deck.tran(sources, stop * ps, [f"{source}#branch"],
                                    {"pin": pin, "rising": rising})
    bench.seconds += clock.perf_counter() - started
    bench.runs += 1
    if halted:
        raise MeasureError(f"capacitance run of {pin} was cut by its point count")
    time = waves["time"]
    window = time >= (measured - width / 2 - 1.0) * ps
    charge = abs(np.trapezoid(waves[f"{source}#branch"][window], time[window])) * 1e15
    if bench.cache is not None:
        bench.cache.put(key, {"outcome": "pass", "values": {"charge_fc": charge}})
    return charge


def capacitance_job(job, context):
    """Rise and fall capacitance of the clock and data pins: charge over swing."""
    from utcorr.spice.cache import Cache

    cell = kit.load_catalogue().cell(job["cell"])
    cache = Cache(job["cache"]) if job.get("cache") else None
    started = clock.perf_counter()
    rise_bench = FlopBench(cell, job["corner"], "rise", context, cache, deck="capacitance.sp")
    fall_bench = FlopBench(cell, job["corner"], "fall", context, cache, deck="capacitance.sp")
    vdd = rise_bench.corner.vdd
    clock_pin, data_pin = rise_bench.clock_pin, rise_bench.data_pin
    pins = {
        clock_pin: {"direction": "input",
                    "rise_capacitance_ff": pin_charge(rise_bench, clock_pin, True) / vdd,
                    "fall_capacitance_ff": pin_charge(rise_bench, clock_pin, False) / vdd},
        data_pin:  {"direction": "input",
                    "rise_capacitance_ff": pin_charge(rise_bench, data_pin, True) / vdd,
                    "fall_capacitance_ff": pin_charge(fall_bench, data_pin, False) / vdd},
        cell.output: {"direction": "output"},
    }
    return {"pins": pins, "simulated": rise_bench.runs + fall_bench.runs,
            "hits": rise_bench.hits + fall_bench.hits,
            "sim_seconds": rise_bench.seconds + fall_bench.seconds,
            "seconds": clock.perf_counter() - started}
