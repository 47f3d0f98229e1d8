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
from utcorr.measure.search import MAX_RUNS, RESOLUTION_PS, SearchError, least_passing
from utcorr.measure.timeline import place
from utcorr.spice.stimulus import Ramp, carries_new_value, data_pulse, full_ramp, pulse_points

PUSHOUT_DEFAULT    = 0.10
GLITCH_FRACTION    = 0.10
LOAD_FF            = 1.44
GENEROUS_START_PS  = 100.0
GENEROUS_CHANGE    = 0.05            # ps; doubling G may move t0 by less than this
GENEROUS_DOUBLINGS = 4
FIRST_BRACKET      = (-20.0, 40.0)
PLAIN_MARGIN_PS    = 60.0            # plain bisection's diagonal bracket, FIRST_BRACKET's width
T0_DATA_SLEW_PS    = 160.0
RANGE_HALF_PS      = 1.0             # first G's values about the last G's

# seeded brackets: half widths (ps) by the source of the prediction
SEED_HALF_WIDTH    = 3.0             # a neighbouring slew pair's value
HALF_WIDTHS        = {"committed": 0.15, "corner": 2.0, "grid": 1.5, "neighbour": SEED_HALF_WIDTH}
LEAST_HALF_PS      = 0.15
RESIDUAL_FACTOR    = 2.0
RATIO_LEAST_PS     = 1.0             # margins above this are moved by ratio, not offset
SEEDED             = ("s_ind_ps", "h_ind_ps", "margin_ps")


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
    0.05 ps.

    Where t0 still moves after the last doubling, G is the last skew run and the entry says that
    the rule was not met, with the last move. The rising data edge at ss does this: t0 falls by
    about 0.1 ps at every doubling out to 10 ns, with the tight reference too, because the master
    latch keeps relaxing while the data is stable.
    """
    data_width, clock_width = bench.widths(data_slew, clock_slew)
    generous = GENEROUS_START_PS + data_width + clock_width / 2
    runs = hits = 0
    trail = []

    def delay_at(g):
        nonlocal runs, hits
        run = bench.run(g, g, data_slew, clock_slew, math.inf, g)
        runs += run.simulated
        hits += run.cached
        if not run.passed:
            raise MeasureError(f"{bench.cell.name}: the run at s = h = {g:.1f} ps is "
                               f"{run.outcome}, and only a passing run gives t0")
        trail.append([g, run.delay_ps])
        return run.delay_ps

    delay = delay_at(generous)
    for _ in range(GENEROUS_DOUBLINGS):
        doubled = delay_at(2 * generous)
        moved = abs(doubled - delay)
        if moved < GENEROUS_CHANGE:
            return {"t0_ps": delay, "generous_ps": generous, "runs": runs, "hits": hits,
                    "generous_met": True, "generous_moved_ps": moved, "generous_trail": trail}
        generous, delay = 2 * generous, doubled
    print(f"  {bench.cell.name} {bench.corner.name} {bench.contour} clock {clock_slew:g} ps: "
          f"t0 still moved by {moved:.3f} ps at the last doubling, to G = {generous:.1f} ps, "
          f"so G is not found by the {GENEROUS_CHANGE} ps rule", flush=True)
    return {"t0_ps": delay, "generous_ps": generous, "runs": runs, "hits": hits,
            "generous_met": False, "generous_moved_ps": moved, "generous_trail": trail}


def generous_met(trail):
    """Whether a trail of [G, t0] doublings ends on a doubling that moved t0 by less than
    0.05 ps."""
    if len(trail) < 2 or any(len(step) != 2 for step in trail):
        raise MeasureError(f"a G trail needs at least two [G, t0] steps, got {trail!r}")
    for (g, _), (doubled, _) in zip(trail, trail[1:]):
        if not doubled == 2 * g:
            raise MeasureError(f"G trail {trail!r} does not double at each step")
    return abs(trail[-1][1] - trail[-2][1]) < GENEROUS_CHANGE


# ------------------------------------------------------------------
# seeded brackets
# ------------------------------------------------------------------
class Predictor:
    """Brackets of one clock slew's searches, from priors and the values found so far.

    A prior gives s_ind, h_ind and the diagonal margin of one data slew: the committed results
    of the last full run ('committed'), the same slew pair at a corner measured earlier in this
    run ('corner', scaled by the ratio of the two t0), or the bilinear value of the written grid
    ('grid'). A prior is moved by the offset that the latest measured data slew showed against
    its own prior, and a diagonal margin by the ratio, because the margins of two corners
    differ by a share of the margin. With no prior, the values of the data slews found so far
    are extrapolated ('neighbour'). The half width follows the error of the latest prediction,
    within the source's own bound.
    """

    def __init__(self, priors, t0):
        self.priors = priors or {}
        self.t0 = t0
        self.found = []           # (data slew, measured, predicted) in order

    def _base(self, data_slew, quantity):
        prior = self.priors.get(data_slew)
        if prior is None:
            return None
        value = prior[quantity]
        if prior["source"] == "corner":
            value *= self.t0 / prior["t0_ps"]
        return value

    def predict(self, data_slew):
        """{quantity: (value, half width, source)}, or None with nothing to go on."""
        prior = self.priors.get(data_slew)
        if prior is None and not self.found:
            return None
        predicted = {}
        for quantity in SEEDED:
            last = self.found[-1] if self.found else None
            residual = (abs(last[1][quantity] - last[2][quantity][0])
                        if last and last[2] else None)
            if prior is not None:
                source = prior["source"]
                bound = prior.get("half_width_ps", HALF_WIDTHS[source])
                value = self._base(data_slew, quantity)
                earlier = [(d, m) for d, m, _ in self.found if self._base(d, quantity) is not None]
                if earlier:
                    before, found = self._base(earlier[-1][0], quantity), earlier[-1][1][quantity]
                    if quantity == "margin_ps" and min(before, found) > RATIO_LEAST_PS:
                        value *= found / before
                    else:
                        value += found - before
            else:
                source, bound = "neighbour", HALF_WIDTHS["neighbour"]
                value = last[1][quantity]
                if len(self.found) > 1:
                    (d1, m1, _), (d2, m2, _) = self.found[-2], self.found[-1]
                    slope = (m2[quantity] - m1[quantity]) / (d2 - d1)
                    value = m2[quantity] + slope * (data_slew - d2)
            half = bound if residual is None else min(bound, max(LEAST_HALF_PS,
                                                                 RESIDUAL_FACTOR * residual))
            predicted[quantity] = (value, half, source)
        return predicted

    def record(self, data_slew, measured, predicted):
        self.found.append((data_slew, {q: measured[q] for q in SEEDED}, predicted))


# ------------------------------------------------------------------
# one slew pair
# ------------------------------------------------------------------
def slew_pair(bench, data_slew, clock_slew, t0, generous, predicted=None, plain=False,
              anchors=None):
    """Independent setup and hold and the diagonal point of one slew pair.

    predicted gives each search's (value, half width, source), as Predictor.predict does.
    Without it the searches start from FIRST_BRACKET. A seeded bracket that does not hold after
    its widenings is searched again from FIRST_BRACKET within the same bound of runs. plain
    halves every bracket from FIRST_BRACKET, and from PLAIN_MARGIN_PS on the diagonal, with no
    seed and no secant step. anchors, a pair (s_ind, h_ind), places the diagonal on those
    values instead of the ones found here, so that two methods search the same diagonal.
    """
    limit = (1 + bench.pushout) * t0
    label = f"{bench.cell.name} {bench.corner.name} {bench.contour} d{data_slew} c{clock_slew}"
    predicted = None if plain else predicted

    def search(evaluate, key, fallback, known_fail=None, name=""):
        seeded = bool(predicted) and key in predicted
        low, high = fallback
        if seeded:
            value, half, _ = predicted[key]
            low, high = value - half, value + half
            if known_fail is not None:
                low, high = max(low, known_fail), max(high, known_fail + 2 * LEAST_HALF_PS)
        try:
            return least_passing(evaluate, low, high, limit, known_fail=known_fail,
                                 ceiling=generous if key != "margin_ps" else None,
                                 label=f"{label} {name}", secant=not plain,
                                 centre=predicted[key][0] if seeded else None)
        except SearchError as error:
            if not (seeded and error.unheld):
                raise
            print(f"  {label} {name}: the seeded bracket did not hold, searched again from "
                  f"{fallback[0]:.2f} to {fallback[1]:.2f} ps", flush=True)
            found = least_passing(evaluate, *fallback, limit, known_fail=known_fail,
                                  ceiling=generous if key != "margin_ps" else None,
                                  label=f"{label} {name}", max_runs=MAX_RUNS - error.runs)
            found.runs += error.runs
            found.hits += error.hits
            return found

    setup = search(lambda s: bench.run(s, generous, data_slew, clock_slew, limit, generous),
                   "s_ind_ps", FIRST_BRACKET, name="setup")
    hold = search(lambda h: bench.run(generous, h, data_slew, clock_slew, limit, generous),
                  "h_ind_ps", FIRST_BRACKET, name="hold")
    s_ind, h_ind = setup.value_ps, hold.value_ps
    on_s, on_h = anchors if anchors is not None else (s_ind, h_ind)

    # a pulse narrower than half its ramp never reaches 50%, so the diagonal starts past it
    data_width = bench.widths(data_slew, clock_slew)[0]
    floor = max(0.0, (data_width / 2 - on_s - on_h) / 2)
    width = PLAIN_MARGIN_PS if plain else 2.0
    diagonal = search(lambda m: bench.run(on_s + m, on_h + m, data_slew, clock_slew, limit,
                                          generous),
                      "margin_ps", (floor, floor + width), known_fail=floor, name="diagonal")
    margin = diagonal.value_ps
    searches = {"s_ind": setup, "h_ind": hold, "point": diagonal}
    return {
        "s_ind_ps":  s_ind,
        "h_ind_ps":  h_ind,
        "margin_ps": margin,
        "point":     {"policy": "diagonal", "setup_ps": on_s + margin, "hold_ps": on_h + margin},
        "runs":      {name: found.runs for name, found in searches.items()},
        "hits":      {name: found.hits for name, found in searches.items()},
        "widenings": {name: found.widenings for name, found in searches.items()},
        "brackets":  {name: [found.fail_ps, found.value_ps] for name, found in searches.items()},
    }


def over_range(start, end):
    """The written values of a slew pair measured at the first and the last G: the greater
    setup and hold of each, which hold for data stable anywhere between the two."""
    return {"s_ind_ps": max(start["s_ind_ps"], end["s_ind_ps"]),
            "h_ind_ps": max(start["h_ind_ps"], end["h_ind_ps"]),
            "point": {"policy": "diagonal",
                      "setup_ps": max(start["point"]["setup_ps"], end["point"]["setup_ps"]),
                      "hold_ps": max(start["point"]["hold_ps"], end["point"]["hold_ps"])}}


def t0_data_slew(data_slews):
    """Data slew of the t0 runs: the range's slowest, so that G follows no grid."""
    return max(T0_DATA_SLEW_PS, max(data_slews))


def clock_slew_job(job, context):
    """Every data slew of one contour and clock slew: t0, G, independent values, diagonal.

    job["seeds"] holds priors by data slew (see Predictor). Where G is not found by its rule,
    every pair is measured at the first and the last G and the greater values are written.
    job["plain"] also searches every pair again by plain bisection, on the diagonal of the
    seeded search's own s_ind and h_ind, and returns its runs, cache hits and values.
    """
    from utcorr.spice.cache import Cache

    catalogue = kit.load_catalogue()
    cell = catalogue.cell(job["cell"])
    cache = Cache(job["cache"]) if job.get("cache") else None
    bench = FlopBench(cell, job["corner"], job["contour"], context, cache,
                      pushout=job.get("pushout", PUSHOUT_DEFAULT))
    clock_slew = job["clock_slew_ps"]
    data_slews = sorted(job["data_slews_ps"])
    started = clock.perf_counter()

    # t0 and G are shared by every search of one contour and clock slew
    t0_slew = job.get("t0_data_slew_ps", t0_data_slew(data_slews))
    nominal_result = nominal(bench, clock_slew, t0_slew)
    t0, generous = nominal_result["t0_ps"], nominal_result["generous_ps"]
    met = nominal_result["generous_met"]
    first_g, first_t0 = nominal_result["generous_trail"][0]
    priors = {float(slew): prior for slew, prior in (job.get("seeds") or {}).items()}
    predictor = Predictor(priors, t0)

    entries = []
    arc = cell.arcs[0]
    for data_slew in data_slews:
        predicted = predictor.predict(float(data_slew))
        values = slew_pair(bench, data_slew, clock_slew, t0, generous, predicted)
        predictor.record(float(data_slew), values, predicted)
        written = values
        extra = {}
        if not met:
            near = {key: (values[key], RANGE_HALF_PS, "range")
                    for key in ("s_ind_ps", "h_ind_ps", "margin_ps")}
            start = slew_pair(bench, data_slew, clock_slew, first_t0, first_g, near)
            written = over_range(start, values)
            extra = {"generous_range": {
                side: {"generous_ps": g, "t0_ps": delay, "s_ind_ps": found["s_ind_ps"],
                       "h_ind_ps": found["h_ind_ps"], "point": found["point"],
                       "runs": found["runs"], "hits": found["hits"]}
                for side, g, delay, found in (("start", first_g, first_t0, start),
                                              ("end", generous, t0, values))}}
        first = data_slew == data_slews[0]
        entries.append({
            "pin": arc["pin"], "related_pin": arc["related_pin"],
            "reference_edge": cell.reference_edge, "contour": job["contour"],
            "data_slew_ps": data_slew, "clock_slew_ps": clock_slew,
            "t0_ps": t0, "generous_ps": generous,
            "generous_met": met,
            "generous_moved_ps": nominal_result["generous_moved_ps"],
            "generous_trail": nominal_result["generous_trail"],
            "s_ind_ps": written["s_ind_ps"], "h_ind_ps": written["h_ind_ps"],
            "point": written["point"],
            "runs": dict(values["runs"], t0=nominal_result["runs"] if first else 0),
            "hits": dict(values["hits"], t0=nominal_result["hits"] if first else 0),
            "widenings": values["widenings"],
            "brackets": values["brackets"],
            "seeds": ({name: {"value_ps": predicted[key][0], "half_width_ps": predicted[key][1],
                              "source": predicted[key][2]}
                       for name, key in (("s_ind", "s_ind_ps"), ("h_ind", "h_ind_ps"),
                                         ("point", "margin_ps"))}
                      if predicted else None),
        } | extra)
    result = {"entries": entries, "simulated": bench.runs, "hits": bench.hits,
              "sim_seconds": bench.seconds, "seconds": clock.perf_counter() - started}

    # the same searches by plain bisection, in a bench of their own
    if job.get("plain"):
        if not met:
            raise MeasureError(f"{cell.name} {job['corner']} {job['contour']}: the plain "
                               f"bisection is compared only where G is found by its rule")
        plain_bench = FlopBench(cell, job["corner"], job["contour"], context, cache,
                                pushout=job.get("pushout", PUSHOUT_DEFAULT))
        result["plain"] = []
        for entry in entries:
            data_slew = entry["data_slew_ps"]
            values = slew_pair(plain_bench, data_slew, clock_slew, t0, generous, plain=True,
                               anchors=(entry["s_ind_ps"], entry["h_ind_ps"]))
            result["plain"].append({"data_slew_ps": data_slew, "runs": values["runs"],
                                    "hits": values["hits"], "s_ind_ps": values["s_ind_ps"],
                                    "h_ind_ps": values["h_ind_ps"],
                                    "margin_ps": values["margin_ps"]})
        result["plain_simulated"] = plain_bench.runs
        result["plain_hits"] = plain_bench.hits
        result["plain_sim_seconds"] = plain_bench.seconds
    return result


# ------------------------------------------------------------------
# G rule and search comparison, judged from stored results
# ------------------------------------------------------------------
def generous_lines(results):
    """Lines of the G rule at every contour and clock slew of one results file, and whether
    each entry agrees with its trail and, where G is not found, writes the greater values of
    the first and the last G."""
    cell, corner = results["cell"], results["corner"]
    prefix = f"{cell}.{corner}.generous"
    out, passed = [], True
    groups = {}
    for entry in results["constraints"]:
        groups.setdefault((entry["contour"], float(entry["clock_slew_ps"])), []).append(entry)
    if not groups:
        raise MeasureError(f"results of {cell} {corner} hold no constraint entry")
    for (edge, clock_slew), entries in sorted(groups.items()):
        where = f"results of {cell} {corner} {edge} clock {clock_slew:g} ps"
        if any(entry.get("generous_trail") is None for entry in entries):
            raise MeasureError(f"{where} hold no G trail")
        trail = entries[0]["generous_trail"]
        met = generous_met(trail)
        moved = trail[-1][1] - trail[-2][1]
        failures = []
        spreads = []
        for entry in entries:
            trail = entry["generous_trail"]
            if entry.get("generous_met") is not generous_met(trail):
                failures.append(f"data {entry['data_slew_ps']:g} ps records the rule as "
                                f"{entry.get('generous_met')!r}, its trail says "
                                f"{generous_met(trail)}")
                continue
            met = entry["generous_met"]

            # a G found is the one before the last doubling, else the last G run
            if [entry["generous_ps"], entry["t0_ps"]] != list(trail[-2] if met else trail[-1]):
                failures.append(f"data {entry['data_slew_ps']:g} ps has G and t0 other than "
                                f"its trail gives")
            found = entry.get("generous_range")
            if met:
                if found is not None:
                    failures.append(f"data {entry['data_slew_ps']:g} ps holds a G range "
                                    f"although G is found")
                continue
            if not isinstance(found, dict) or set(found) != {"start", "end"}:
                failures.append(f"data {entry['data_slew_ps']:g} ps holds no G range")
                continue
            ends = [[found[side]["generous_ps"], found[side]["t0_ps"]]
                    for side in ("start", "end")]
            if ends != [list(trail[0]), list(trail[-1])]:
                failures.append(f"data {entry['data_slew_ps']:g} ps measured its range at "
                                f"other G than the trail's first and last")
                continue
            written = over_range(found["start"], found["end"])
            if (entry["s_ind_ps"], entry["h_ind_ps"], entry["point"]) != (
                    written["s_ind_ps"], written["h_ind_ps"], written["point"]):
                failures.append(f"data {entry['data_slew_ps']:g} ps does not write the greater "
                                f"values of its G range")
                continue
            spreads.append(
                f"d{entry['data_slew_ps']:g} s_ind {found['start']['s_ind_ps']:.3f} to "
                f"{found['end']['s_ind_ps']:.3f}, h_ind {found['start']['h_ind_ps']:.3f} to "
                f"{found['end']['h_ind_ps']:.3f}")
        trail = entries[0]["generous_trail"]
        met = generous_met(trail)
        key = f"{prefix}.{edge}.c{clock_slew:g}"
        at = trail[-2] if met else trail[-1]
        head = (f"G {at[0]:g} ps, t0 {at[1]:.3f} ps, last doubling moved t0 "
                f"{moved:+.3f} ps, ")
        if failures:
            out.append(f"{key} = FAIL, {head}" + "; ".join(failures))
            passed = False
        elif met:
            out.append(f"{key} = pass, {head}rule met")
        else:
            out.append(f"{key} = pass, {head}rule NOT met after {len(trail) - 1} doublings; "
                       f"written values are the greater of G {trail[0][0]:g} and "
                       f"{trail[-1][0]:g} ps (ps): " + "; ".join(spreads))
    return out, passed


def comparison_lines(results):
    """Lines of the plain bisection against the seeded searches of one results file, and
    whether every pair of values lies within the search resolution of each other."""
    found = results.get("search_comparison")
    prefix = f"{results['cell']}.{results['corner']}.search_comparison"
    if found is None:
        return [], True
    arcs = found.get("arcs") if isinstance(found, dict) else None
    if not arcs:
        raise MeasureError(f"{prefix} holds no searches")
    out, passed, worst = [], True, None
    for arc in arcs:
        try:
            difference = arc["seeded_ps"] - arc["plain_ps"]
        except (KeyError, TypeError):
            raise MeasureError(f"{prefix}: a search holds no seeded and plain value: "
                               f"{arc!r}") from None
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, arc)
        if not abs(difference) < RESOLUTION_PS:
            passed = False
            out.append(f"{prefix}.{arc['contour']}.d{arc['data_slew_ps']:g}"
                       f".c{arc['clock_slew_ps']:g}.{arc['search']} = FAIL, seeded "
                       f"{arc['seeded_ps']:.3f} ps, plain {arc['plain_ps']:.3f} ps, "
                       f"{difference:+.3f} ps apart against {RESOLUTION_PS} ps")
    difference, arc = worst
    out.append(f"{prefix} = {'pass' if passed else 'FAIL'}, {len(arcs)} searches, greatest "
               f"difference {difference:+.3f} ps ({arc['contour']} data "
               f"{arc['data_slew_ps']:g} ps, clock {arc['clock_slew_ps']:g} ps, "
               f"{arc['search']}) against {RESOLUTION_PS} ps")
    return out, passed
