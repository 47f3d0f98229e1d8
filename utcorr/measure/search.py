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
    """A search that ended without a value."""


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
                  ceiling=None, label="search", max_probes=MAX_PROBES):
    """Least skew at which evaluate(skew) passes, to the resolution.

    evaluate returns a Run. The bracket [fail_guess, pass_guess] is confirmed before use and
    widened at most max_widenings times, each time doubling its width on the side that did not
    hold. known_fail is a skew known to fail without a run (the diagonal's origin). Secant steps on
    the measured delay against limit_ps are taken while both ends carry a delay, whether it was
    simulated or read from the cache. Only simulated runs count against max_runs.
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
            raise SearchError(f"{label}: no result within {max_runs} runs; probes {summary(probes)}")
        if len(probes) >= max_probes:
            raise SearchError(f"{label}: no result within {max_probes} probes; "
                              f"probes {summary(probes)}")
        run = evaluate(skew)
        runs += run.simulated
        hits += run.cached
        result = Probe(skew, run.outcome, run.delay_ps, run.simulated, run.cached)
        probes.append(result)
        return result

    # confirm the bracket
    widenings = 0
    low, high = fail_guess, pass_guess
    width = high - low
    high_probe = probe(high)
    low_probe  = probe(low)
    while not (high_probe.outcome == "pass" and low_probe.outcome != "pass"):
        if widenings >= max_widenings:
            raise SearchError(f"{label}: bracket did not hold after {max_widenings} widenings; "
                              f"probes {summary(probes)}")
        widenings += 1
        width *= 2
        if high_probe.outcome != "pass":
            low, low_probe = high, high_probe
            high = low + width
            if ceiling is not None and high > ceiling:
                raise SearchError(f"{label}: passing end would pass the generous skew "
                                  f"{ceiling:.2f} ps; probes {summary(probes)}")
            high_probe = probe(high)
        else:
            high, high_probe = low, low_probe
            low = high - width
            low_probe = probe(low)

    # narrow: inverse interpolation on the delay, halving when it stalls
    stalled = 0
    while high - low > resolution:
        width = high - low
        estimate = interpolate(probes, low, high, limit_ps) if stalled < 2 else None
        if estimate is None:
            candidate = (low + high) / 2
        elif estimate - low < resolution:
            candidate = low + 0.9 * resolution
        elif high - estimate < resolution:
            candidate = high - 0.9 * resolution
        else:
            # aim a little past the estimate so that the next step can close the bracket
            candidate = estimate
        result = probe(candidate)
        if result.outcome == "pass":
            high, high_probe = candidate, result
        else:
            low, low_probe = candidate, result
        stalled = stalled + 1 if high - low > width / 2 else 0

    return SearchResult(high, low, runs, widenings, probes, hits)


def interpolate(probes, low, high, limit):
    """Skew at which the delay meets the limit, by inverse interpolation through the measured
    delays nearest the bracket; None where fewer than two delays straddle the limit."""
    measured = [p for p in probes if p.delay_ps is not None and math.isfinite(p.delay_ps)
                and (p.simulated or p.cached)]
    passing = sorted((p for p in measured if p.outcome == "pass"), key=lambda p: p.skew_ps)
    failing = sorted((p for p in measured if p.outcome != "pass"), key=lambda p: -p.skew_ps)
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


def summary(probes):
    return ", ".join(f"{p.skew_ps:.3f}:{p.outcome}" for p in probes)
