# ------------------------------------------------------------------
# constraint.py : independent values and the diagonal point
# ------------------------------------------------------------------
import math
import time as clock
from dataclasses import dataclass

from utcorr import kit
from utcorr.measure import outcome
from utcorr.measure.bench import SETTING, CornerModels, Deck, fill, template
from utcorr.measure.outcome import NOT_CAPTURED, Run, judge_capture
from utcorr.measure.search import least_passing
from utcorr.measure.timeline import place
from utcorr.spice.stimulus import Ramp, carries_new_value, data_pulse, full_ramp, pulse_points

PUSHOUT_DEFAULT    = 0.10
GLITCH_FRACTION    = 0.10
LOAD_FF            = 1.44
GENEROUS_START_PS  = 100.0
GENEROUS_CHANGE    = 0.05            # ps; doubling G may move t0 by less than this
GENEROUS_DOUBLINGS = 4
SEED_HALF_WIDTH    = 3.0             # ps around a neighbour's value
FIRST_BRACKET      = (-20.0, 40.0)


class MeasureError(RuntimeError):
    """A measurement that cannot give a value."""


@dataclass(frozen=True)
class Levels:
    data_old:   float
    data_new:   float
    out_old:    float
    out_new:    float
    clock_from: float
    clock_to:   float


def levels(cell, contour, vdd):
    """Supply levels of the data, output and clock for a contour named by its captured value."""
    if contour not in ("rise", "fall"):
        raise ValueError(f"contour must be 'rise' or 'fall', got {contour!r}")
    captured = 1 if contour == "rise" else 0
    function = cell.function[cell.output].replace(" ", "")
    if function in ("IQN", "!IQ"):
        out_new = 1 - captured
    elif function in ("IQ", "!IQN"):
        out_new = captured
    else:
        raise MeasureError(f"{cell.name}: output function {function!r} is not a stored state")
    if cell.reference_edge == "rise":
        clock_from, clock_to = 0.0, vdd
    elif cell.reference_edge == "fall":
        clock_from, clock_to = vdd, 0.0
    else:
        raise MeasureError(f"{cell.name}: reference edge {cell.reference_edge!r}")
    return Levels((1 - captured) * vdd, captured * vdd, (1 - out_new) * vdd, out_new * vdd,
                  clock_from, clock_to)


def data_wave(timeline, lv, ramps, stop_ps):
    """Data at its old value, then the bench's own ramps, each given as (middle, width, volts)
    in ps.

    The operating point is solved with the data at its old value, unless the timeline ramps it
    there from 0 V as the first landing did.
    """
    ps = 1e-12
    start = lv.data_old
    terms = []
    if timeline.preset_ps is not None:
        start = 0.0
        if lv.data_old:
            terms.append((Ramp(timeline.preset_ps * ps, timeline.store_ramp_ps * ps),
                          lv.data_old))
    for middle, width, volts in ramps:
        if (middle - width / 2) < timeline.store_end_ps:
            raise MeasureError(f"a data edge at {middle:.1f} ps overlaps the store pulse, "
                               f"which ends at {timeline.store_end_ps} ps")
        terms.append((Ramp(middle * ps, width * ps), volts))
    return [(time, start + volts) for time, volts in pulse_points(terms, 0.0, 1.0, stop_ps * ps)]


def clock_wave(timeline, lv, ramps, stop_ps):
    """The store pulse that writes the old value, then the bench's own clock edges (ps)."""
    ps = 1e-12
    store = [(Ramp(timeline.store_rise_ps * ps, timeline.store_ramp_ps * ps), 1.0),
             (Ramp(timeline.store_fall_ps * ps, timeline.store_ramp_ps * ps), -1.0)]
    edges = [(Ramp(middle * ps, width * ps), sign) for middle, width, sign in ramps]
    for ramp, _ in edges:
        if ramp.start < timeline.store_end_ps * ps:
            raise MeasureError(f"a clock edge at {ramp.middle / ps:.1f} ps overlaps the "
                               f"store pulse, which ends at {timeline.store_end_ps} ps")
    return pulse_points(store + edges, lv.clock_from, lv.clock_to, stop_ps * ps)


def constraint_sources(timeline, lv, setup, hold, data_width, clock_width, limit, generous):
    """Clock and data PWL points of one constraint run and its placement; None for a pulse that
    never crosses 50% and so carries no new value."""
    ps = 1e-12
    at = place(timeline, setup, hold, data_width, clock_width, limit, generous)
    pulse = data_pulse(at.reference * ps, setup * ps, hold * ps, data_width * ps,
                       data_width * ps, lv.data_old, lv.data_new, at.stop * ps)
    if not carries_new_value(pulse, lv.data_old, lv.data_new):
        return None, at
    swing = lv.data_new - lv.data_old
    ramps = [(at.reference - setup, data_width, swing)]
    if at.trailing:
        ramps.append((at.reference + hold, data_width, -swing))
    sources = {"vclk": clock_wave(timeline, lv, [(at.reference, clock_width, 1.0)], at.stop),
               "vdat": data_wave(timeline, lv, ramps, at.stop)}
    return sources, at


class FlopBench:
    """Constraint and delay runs of one flip-flop, corner and contour in this worker."""

    def __init__(self, cell, corner_name, contour, context, cache=None, load_ff=LOAD_FF,
                 pushout=PUSHOUT_DEFAULT, deck="constraint.sp", setting=None):
        if cell.klass not in ("flip-flop",):
            raise MeasureError(f"{cell.name}: class {cell.klass!r} has no flip-flop bench yet")
        if not 0 < pushout < 1:
            raise ValueError(f"pushout fraction must lie between 0 and 1, got {pushout}")
        self.cell    = cell
        self.corner  = CornerModels(corner_name, kit.flavour_of(cell.name))
        self.contour = contour
        self.context = context
        self.cache   = cache
        self.load_ff = load_ff
        self.pushout = pushout
        self.levels  = levels(cell, contour, self.corner.vdd)
        self.glitch  = GLITCH_FRACTION * self.corner.vdd
        self.header  = self.corner.header
        self.data_pin  = next(arc["pin"] for arc in cell.arcs)
        self.clock_pin = cell.reference_pin
        self.template = deck
        self.setting  = setting or SETTING
        self.timeline = self.setting.layout
        self.runs    = 0
        self.hits    = 0
        self.seconds = 0.0
        self.netlist = kit.write_cut(cell.name, context.run_dir)
        self.deck    = self._deck()

    # decks
    def _fields(self, initial, clock_pwl, data_pwl):
        ports = kit.subckt_ports(self.cell.name)
        return {
            "model_file":   self.corner.model,
            "cell_netlist": self.netlist,
            "temp":         self.corner.temp,
            "options":      self.setting.options,
            "vdd":          self.corner.vdd,
            "clock_pin":    self.clock_pin,
            "data_pin":     self.data_pin,
            "side_sources": "",
            "ports":        " ".join(ports),
            "cell":         self.cell.name,
            "output":       self.cell.output,
            "load":         self.load_ff,
            "initial":      initial,
            "probes":       f"v({self.clock_pin}) v({self.data_pin}) v({self.cell.output}) "
                            f"i(vclk) i(vdat) i(vdd)",
            "measures":     "",
            "clock_pwl":    clock_pwl,
            "data_pwl":     data_pwl,
        }

    def _static_pwl(self):
        lv = self.levels
        return f"0 {lv.clock_from} 1e-9 {lv.clock_from}", "0 0 1e-9 0"

    def _deck(self):
        """The transient deck; every run solves its own operating point.

        Runs are not started from saved initial conditions. The OSDI model's internal nodes take
        no .ic, share charge with the master latch's stack node at the first time point, and so
        moved the delay near the setup boundary by up to 5 ps against a full start.
        """
        included = [self.corner.model, self.netlist, kit.osdi_library()]
        stem = self.template.removesuffix(".sp")
        clock_pwl, data_pwl = self._static_pwl()
        text = fill(template(self.template), self._fields("", clock_pwl, data_pwl))
        return Deck(f"{stem}_{self.contour}_{self.setting.name}", text, included,
                    self.context.run_dir, self.setting)

    def data_wave(self, ramps, stop_ps):
        return data_wave(self.timeline, self.levels, ramps, stop_ps)

    def clock_wave(self, ramps, stop_ps):
        return clock_wave(self.timeline, self.levels, ramps, stop_ps)

    # timing of one run
    def widths(self, data_slew, clock_slew):
        return full_ramp(data_slew, self.header), full_ramp(clock_slew, self.header)

    def run(self, setup, hold, data_slew, clock_slew, limit, generous, profile=None):
        """One constraint run; skews, slews and times in ps.

        A profile dictionary, where given, receives the run's placement, its time vector and
        the wall time of each accepted point.
        """
        lv = self.levels
        data_width, clock_width = self.widths(data_slew, clock_slew)
        sources, at = constraint_sources(self.timeline, lv, setup, hold, data_width,
                                         clock_width, limit, generous)
        if sources is None:
            return Run(NOT_CAPTURED, None, None, simulated=False)
        ps = 1e-12
        judge = f"limit={limit:.6f} glitch={self.glitch:.6f} reference={at.reference:.6f}"
        key = self.deck.key(self.deck.stimulus(sources, at.stop * ps, judge))
        if self.cache is not None:
            cached = self.cache.get(key)
            if cached is not None:
                self.hits += 1
                return Run.from_cache(cached)

        params = {"setup_ps": setup, "hold_ps": hold, "data_slew_ps": data_slew,
                  "clock_slew_ps": clock_slew}
        stamps = [] if profile is not None else None
        started = clock.perf_counter()
        waves, halted = self.deck.tran(sources, at.stop * ps, [self.cell.output.lower()], params,
                                       profile=stamps)
        self.seconds += clock.perf_counter() - started
        self.runs += 1
        if profile is not None:
            profile.update(placement=at, time=waves["time"], stamps=stamps)
        try:
            result = judge_capture(waves["time"], waves[self.cell.output.lower()],
                                   at.reference * ps, limit * ps, lv.out_old, lv.out_new,
                                   self.glitch, at.stop * ps, halted)
        except outcome.UndecidedRun as error:
            raise MeasureError(f"{self.cell.name} {params}: {error}") from None
        if self.cache is not None:
            self.cache.put(key, result.payload())
        return result


# ------------------------------------------------------------------
# nominal delay and generous skew
# ------------------------------------------------------------------
def nominal(bench, clock_slew, data_slew):
    """t0 of a passing run at s = h = G, with G doubled until doubling moves t0 by less than
    0.05 ps."""
    data_width, clock_width = bench.widths(data_slew, clock_slew)
    generous = GENEROUS_START_PS + data_width + clock_width / 2
    runs = hits = 0

    def delay_at(g):
        nonlocal runs, hits
        run = bench.run(g, g, data_slew, clock_slew, math.inf, g)
        runs += run.simulated
        hits += run.cached
        if not run.passed:
            raise MeasureError(f"{bench.cell.name}: the run at s = h = {g:.1f} ps is "
                               f"{run.outcome}, and only a passing run gives t0")
        return run.delay_ps

    delay = delay_at(generous)
    for _ in range(GENEROUS_DOUBLINGS):
        doubled = delay_at(2 * generous)
        moved = abs(doubled - delay)
        if moved < GENEROUS_CHANGE:
            return {"t0_ps": delay, "generous_ps": generous, "runs": runs, "hits": hits}
        generous, delay = 2 * generous, doubled
    raise MeasureError(f"{bench.cell.name}: t0 still moved by {moved:.3f} ps at the last "
                       f"doubling, to G = {generous:.1f} ps, after {GENEROUS_DOUBLINGS} doublings")


# ------------------------------------------------------------------
# one slew pair
# ------------------------------------------------------------------
def slew_pair(bench, data_slew, clock_slew, t0, generous, seed=None):
    """Independent setup and hold and the diagonal point of one slew pair."""
    limit = (1 + bench.pushout) * t0
    label = f"{bench.cell.name} {bench.corner.name} {bench.contour} d{data_slew} c{clock_slew}"

    half = seed.get("half_width_ps", SEED_HALF_WIDTH) if seed else SEED_HALF_WIDTH

    def bracket(key):
        if seed and key in seed:
            return seed[key] - half, seed[key] + half
        return FIRST_BRACKET

    setup = least_passing(
        lambda s: bench.run(s, generous, data_slew, clock_slew, limit, generous),
        *bracket("s_ind_ps"), limit, ceiling=generous, label=label + " setup")
    hold = least_passing(
        lambda h: bench.run(generous, h, data_slew, clock_slew, limit, generous),
        *bracket("h_ind_ps"), limit, ceiling=generous, label=label + " hold")

    s_ind, h_ind = setup.value_ps, hold.value_ps

    # a pulse narrower than half its ramp never reaches 50%, so the diagonal starts past it
    data_width = bench.widths(data_slew, clock_slew)[0]
    floor = max(0.0, (data_width / 2 - s_ind - h_ind) / 2)
    guess = seed["margin_ps"] if seed else floor + 2.0
    guess = max(guess, floor + 0.5)

    # a seed that names its own half width is close enough to bracket the margin as well
    low = max(floor, guess - seed["half_width_ps"]) if seed and "half_width_ps" in seed else floor
    diagonal = least_passing(
        lambda m: bench.run(s_ind + m, h_ind + m, data_slew, clock_slew, limit, generous),
        low, guess, limit, known_fail=floor, label=label + " diagonal")
    margin = diagonal.value_ps
    return {
        "s_ind_ps":  s_ind,
        "h_ind_ps":  h_ind,
        "margin_ps": margin,
        "point":     {"policy": "diagonal", "setup_ps": s_ind + margin, "hold_ps": h_ind + margin},
        "runs":      {"s_ind": setup.runs, "h_ind": hold.runs, "point": diagonal.runs},
        "hits":      {"s_ind": setup.hits, "h_ind": hold.hits, "point": diagonal.hits},
        "widenings": {"s_ind": setup.widenings, "h_ind": hold.widenings,
                      "point": diagonal.widenings},
        "brackets":  {"s_ind": [setup.fail_ps, setup.value_ps],
                      "h_ind": [hold.fail_ps, hold.value_ps],
                      "point": [diagonal.fail_ps, diagonal.value_ps]},
    }


def clock_slew_job(job, context):
    """Every data slew of one contour and clock slew: t0, G, independent values, diagonal."""
    from utcorr.spice.cache import Cache

    catalogue = kit.load_catalogue()
    cell = catalogue.cell(job["cell"])
    cache = Cache(job["cache"]) if job.get("cache") else None
    bench = FlopBench(cell, job["corner"], job["contour"], context, cache,
                      pushout=job.get("pushout", PUSHOUT_DEFAULT))
    clock_slew = job["clock_slew_ps"]
    data_slews = sorted(job["data_slews_ps"])
    seeds = job.get("seeds") or {}
    started = clock.perf_counter()

    # t0 and G come from the grid's slowest data slew, so every job of one clock slew shares them
    t0_slew = job.get("t0_data_slew_ps", max(data_slews))
    nominal_result = nominal(bench, clock_slew, t0_slew)

    entries = []
    seed = None
    arc = cell.arcs[0]
    for data_slew in data_slews:
        seed = seeds.get(f"{data_slew:g}", seed)
        values = slew_pair(bench, data_slew, clock_slew, nominal_result["t0_ps"],
                           nominal_result["generous_ps"], seed)
        seed = values
        entries.append({
            "pin": arc["pin"], "related_pin": arc["related_pin"],
            "reference_edge": cell.reference_edge, "contour": job["contour"],
            "data_slew_ps": data_slew, "clock_slew_ps": clock_slew,
            "t0_ps": nominal_result["t0_ps"], "generous_ps": nominal_result["generous_ps"],
            "s_ind_ps": values["s_ind_ps"], "h_ind_ps": values["h_ind_ps"],
            "point": values["point"],
            "runs": dict(values["runs"], t0=nominal_result["runs"]
                         if data_slew == data_slews[0] else 0),
            "hits": dict(values["hits"], t0=nominal_result["hits"]
                         if data_slew == data_slews[0] else 0),
            "widenings": values["widenings"],
            "brackets": values["brackets"],
        })
    return {"entries": entries, "simulated": bench.runs, "hits": bench.hits,
            "sim_seconds": bench.seconds,
            "seconds": clock.perf_counter() - started}
