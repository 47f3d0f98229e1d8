# ------------------------------------------------------------------
# search.py : bracketed search for the least passing skew
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, field

RESOLUTION_PS = 0.05
MAX_RUNS      = 24
MAX_PROBES    = 48          # runs and cache hits together
MAX_WIDENINGS = 4


class SearchError(RuntimeError):
    """A search that ended without a value, with the runs and cache hits it spent.

    unheld marks a bracket that did not hold after its widenings, which a search from a wider
    bracket can still find.
    """

    def __init__(self, message, runs=0, hits=0, unheld=False):
        super().__init__(message)
        self.runs = runs
        self.hits = hits
        self.unheld = unheld


@dataclass
class Probe:
    skew_ps:   float
    outcome:   str
    delay_ps:  float | None
    simulated: bool
    cached:    bool = False


@dataclass
class SearchResult:
    value_ps:   float             # least passing skew found, the pass end of the final bracket
    fail_ps:    float             # fail end of the final bracket
    runs:       int               # simulated runs
    widenings:  int
    probes:     list = field(default_factory=list)
    hits:       int = 0           # results read back from the cache


def least_passing(evaluate, fail_guess, pass_guess, limit_ps, known_fail=None,
                  resolution=RESOLUTION_PS, max_runs=MAX_RUNS, max_widenings=MAX_WIDENINGS,
                  ceiling=None, label="search", max_probes=MAX_PROBES, secant=True,
                  centre=None):
    """Least skew at which evaluate(skew) passes, to the resolution.

    evaluate returns a Run. The bracket [fail_guess, pass_guess] is confirmed before use and
    widened at most max_widenings times, each time doubling its width on the side that did not
    hold. known_fail is a skew known to fail without a run (the diagonal's origin). Secant steps on
    the measured delay against limit_ps are taken while both ends carry a delay, whether it was
    simulated or read from the cache. Only simulated runs count against max_runs. With secant
    false every step halves the bracket. A centre, a predicted value inside the bracket, is run
    first, and only the end on the other side of its outcome after it, so a good prediction
    starts from half the bracket.
    """
    if not fail_guess < pass_guess:
        raise SearchError(f"{label}: bracket [{fail_guess}, {pass_guess}] is not ordered")
    probes = []
    runs = 0
    hits = 0

    def probe(skew):
        nonlocal runs, hits
        if known_fail is not None and skew == known_fail:
            result = Probe(skew, "not captured", None, False)
            probes.append(result)
            return result
        if runs >= max_runs:
            raise SearchError(f"{label}: no result within {max_runs} runs; probes "
                              f"{summary(probes)}", runs, hits)
        if len(probes) >= max_probes:
            raise SearchError(f"{label}: no result within {max_probes} probes; "
                              f"probes {summary(probes)}", runs, hits)
        run = evaluate(skew)
        runs += run.simulated
        hits += run.cached
        result = Probe(skew, run.outcome, run.delay_ps, run.simulated, run.cached)
        probes.append(result)
        return result

    # confirm the bracket
    widenings = 0
    low, high = fail_guess, pass_guess
    if centre is not None and low < centre < high and centre != known_fail:
        centre_probe = probe(centre)
        if centre_probe.outcome == "pass":
            high, high_probe = centre, centre_probe
            low_probe = probe(low)
        else:
            low, low_probe = centre, centre_probe
            high_probe = probe(high)
    else:
        high_probe = probe(high)
        low_probe  = probe(low)
    width = high - low
    while not (high_probe.outcome == "pass" and low_probe.outcome != "pass"):
        if widenings >= max_widenings:
            raise SearchError(f"{label}: bracket did not hold after {max_widenings} widenings; "
                              f"probes {summary(probes)}", runs, hits, unheld=True)
        widenings += 1
        width *= 2
        if high_probe.outcome != "pass":
            low, low_probe = high, high_probe
            high = low + width
            if ceiling is not None and high > ceiling:
                raise SearchError(f"{label}: passing end would pass the generous skew "
                                  f"{ceiling:.2f} ps; probes {summary(probes)}", runs, hits,
                                  unheld=True)
            high_probe = probe(high)
        else:
            high, high_probe = low, low_probe
            low = high - width
            low_probe = probe(low)

    # narrow: inverse interpolation on the delay, halving when it stalls
    stalled = 0
    while high - low > resolution:
        width = high - low
        estimate = (interpolate(probes, low, high, limit_ps) if secant and stalled < 2
                    else None)
        if estimate is None:
            candidate = (low + high) / 2
        elif estimate - low < resolution:
            candidate = low + 0.9 * resolution
        elif high - estimate < resolution:
            candidate = high - 0.9 * resolution
        else:
            candidate = estimate
        result = probe(candidate)
        if result.outcome == "pass":
            high, high_probe = candidate, result
        else:
            low, low_probe = candidate, result

        # a halving resets the count whatever the rounding of the new width
        stalled = 0 if estimate is None or high - low <= width / 2 else stalled + 1

    return SearchResult(high, low, runs, widenings, probes, hits)


def interpolate(probes, low, high, limit):
    """Skew at which the delay meets the limit, by inverse interpolation through the measured
    delays nearest the bracket; None where fewer than two delays straddle the limit."""
    measured = [p for p in probes if p.delay_ps is not None and math.isfinite(p.delay_ps)
                and (p.simulated or p.cached) and p.outcome in ("pass", "late")]
    passing = sorted((p for p in measured if p.outcome == "pass"), key=lambda p: p.skew_ps)
    failing = sorted((p for p in measured if p.outcome != "pass"), key=lambda p: -p.skew_ps)

    # the log fit interpolates across the boundary, so it needs a late delay among its points
    nearest = sorted(measured, key=lambda p: max(low - p.skew_ps, p.skew_ps - high, 0.0))[:3]
    estimate = None
    if any(p.outcome == "late" for p in nearest):
        estimate = metastable(nearest, limit)
    if estimate is not None and low - RESOLUTION_PS < estimate < high + RESOLUTION_PS:
        # just outside the bracket the boundary lies next to that end, so the step closes it
        return min(max(estimate, low), high)
    if len(passing) >= 2 and not failing:
        return extrapolate(passing[0], passing[1], low, high, limit)
    if not passing or not failing:
        return None
    points = [failing[0], passing[0]]
    if len(failing) > 1 and (len(passing) < 2 or abs(failing[1].skew_ps - low)
                             < abs(passing[1].skew_ps - high)):
        points.append(failing[1])
    elif len(passing) > 1:
        points.append(passing[1])

    excess = [p.delay_ps - limit for p in points]
    skews = [p.skew_ps for p in points]
    estimate = None
    if len(points) == 3 and len({round(e, 9) for e in excess}) == 3:
        # inverse quadratic: skew as a function of the delay excess, taken at zero
        estimate = 0.0
        for i in range(3):
            term = skews[i]
            for j in range(3):
                if j != i:
                    term *= (0.0 - excess[j]) / (excess[i] - excess[j])
            estimate += term
    if estimate is None or not low < estimate < high:
        if excess[0] == excess[1]:
            return None
        estimate = skews[1] + (0.0 - excess[1]) * (skews[0] - skews[1]) / (excess[0] - excess[1])
    if not low < estimate < high:
        return None
    return estimate


def metastable(points, limit, steps=200):
    """Skew at which d = c - tau ln(s - s_m), fitted through three delays, meets the limit.

    Near the boundary the delay of a latch resolving from its metastable point grows with the
    logarithm of the skew left over it, which neither a line nor a parabola follows. None where
    the three delays do not fall with the skew faster on its lower side.
    """
    if len(points) != 3:
        return None
    (x1, t1), (x2, t2), (x3, t3) = sorted((p.skew_ps, p.delay_ps) for p in points)
    if not (x1 < x2 < x3 and t1 > t2 > t3):
        return None
    if (t1 - t2) * (x3 - x2) <= (t2 - t3) * (x2 - x1):
        return None

    # s_m below the lowest skew, by bisection on the ratio of the two differences
    def mismatch(m):
        return ((t1 - t2) * math.log((x3 - m) / (x2 - m))
                - (t2 - t3) * math.log((x2 - m) / (x1 - m)))

    span = x3 - x1
    below, above = x1 - 1e4 * span, x1 - 1e-9 * span
    if mismatch(below) <= 0 or mismatch(above) >= 0:
        return None
    for _ in range(steps):
        middle = (below + above) / 2
        if mismatch(middle) > 0:
            below = middle
        else:
            above = middle
    m = (below + above) / 2
    tau = (t1 - t2) / math.log((x2 - m) / (x1 - m))
    c = t1 + tau * math.log(x1 - m)
    exponent = (c - limit) / tau
    if not tau > 0 or exponent > 700:
        return None
    return m + math.exp(exponent)


def extrapolate(nearest, next_out, low, high, limit):
    """Midpoint between the passing end and the skew at which the line through the two passing
    delays nearest the bracket meets the limit.

    A failing end that was not captured carries no delay. The delay rises faster than linearly
    toward the boundary, so the line meets the limit on the failing side of it and bounds the
    boundary from below, and the midpoint above that bound is the step.
    """
    rise = next_out.delay_ps - nearest.delay_ps
    if rise >= 0:
        return None
    line = nearest.skew_ps + (limit - nearest.delay_ps) * (next_out.skew_ps
                                                           - nearest.skew_ps) / rise
    if not line < high:
        return None
    return (max(line, low) + high) / 2


def summary(probes):
    return ", ".join(f"{p.skew_ps:.3f}:{p.outcome}" for p in probes)
