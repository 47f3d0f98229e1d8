# ------------------------------------------------------------------
# test_search.py : bracketed search for the least passing skew
# ------------------------------------------------------------------
import math

import pytest

from utcorr.measure.outcome import LATE, NOT_CAPTURED, PASS, Run
from utcorr.measure.search import MAX_RUNS, RESOLUTION_PS, SearchError, least_passing

LIMIT = 77.0                # ps


class Flop:
    """Synthetic capture: delay = 70 + 5 / (x - x0) ps above x0, not captured at or below.

    The delay meets the 77 ps limit at x0 + 5/7 ps. Skews below floor are decided without a
    run, as the bench decides a pulse that never reaches 50%.
    """

    def __init__(self, x0, floor=None):
        self.x0    = x0
        self.floor = floor
        self.calls = []

    @property
    def threshold(self):
        return self.x0 + 5.0 / 7.0

    def __call__(self, skew):
        self.calls.append(skew)
        if self.floor is not None and skew <= self.floor:
            return Run(NOT_CAPTURED, None, None, simulated=False)
        if skew <= self.x0:
            return Run(NOT_CAPTURED, None, 0.7)
        delay = 70.0 + 5.0 / (skew - self.x0)
        return Run(PASS if delay <= LIMIT else LATE, delay, 0.0)

    def simulated(self):
        return sum(1 for skew in self.calls if self.floor is None or skew > self.floor)


def assert_found(result, flop):
    assert result.fail_ps < flop.threshold <= result.value_ps
    assert result.value_ps - result.fail_ps <= RESOLUTION_PS
    assert result.value_ps - flop.threshold <= RESOLUTION_PS


# ------------------------------------------------------------------
# Threshold found
# ------------------------------------------------------------------
@pytest.mark.parametrize("x0", [-12.3, 0.0, 3.0, 17.45])
@pytest.mark.parametrize("below, above", [(20.0, 40.0), (3.0, 3.0), (0.5, 0.2), (40.0, 1.0)])
def test_threshold_found_within_resolution(x0, below, above):
    flop = Flop(x0)
    result = least_passing(flop, flop.threshold - below, flop.threshold + above, LIMIT)

    assert_found(result, flop)
    assert result.widenings == 0
    assert result.runs <= MAX_RUNS
    assert result.runs == len(flop.calls)


# ------------------------------------------------------------------
# The search on the flip-flop in ngspice
# ------------------------------------------------------------------
T0_RISE   = 70.97           # t0 of the rising contour at 40 ps slews, run ci-20261220T120908Z
S_IND     = 10.375          # its independent setup in the same run
GENEROUS  = 325.0
SLEW_PS   = 40


@pytest.fixture(scope="module")
def flop_bench(tmp_path_factory):
    from utcorr import kit
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import local_context

    cell = kit.load_catalogue().cell("DFFHQNx2_ASAP7_75t_R")
    return FlopBench(cell, "tt", "rise", local_context(tmp_path_factory.mktemp("search")))


def test_search_on_the_flop_runs_through_a_skew_that_never_captures(flop_bench):
    # data that rises 40 ps after the clock edge never moves QN, so the fail end is a
    # simulated run with no output crossing, and the search must go on from it
    limit = (1 + flop_bench.pushout) * T0_RISE
    result = least_passing(
        lambda s: flop_bench.run(s, GENEROUS, SLEW_PS, SLEW_PS, limit, GENEROUS),
        -40.0, 40.0, limit, resolution=0.5)

    fail_end = result.probes[1]
    assert fail_end.skew_ps == -40.0
    assert fail_end.outcome == NOT_CAPTURED
    assert fail_end.simulated
    assert fail_end.delay_ps is None
    assert result.value_ps - result.fail_ps <= 0.5
    assert abs(result.value_ps - S_IND) <= 0.5 + RESOLUTION_PS
    assert result.runs == len(result.probes)


def test_not_captured_end_does_not_stop_the_search():
    flop = Flop(3.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT)

    assert result.probes[1].skew_ps == -20.0
    assert result.probes[1].outcome == NOT_CAPTURED
    assert_found(result, flop)


@pytest.mark.parametrize("first, second", [(1.3, 8.9), (8.9, 1.3)])
def test_unequal_thresholds_give_their_own_values(first, second):
    results = {}
    for x0 in (first, second):
        flop = Flop(x0)
        results[x0] = least_passing(flop, -20.0, 40.0, LIMIT)
        assert_found(results[x0], flop)

    assert results[8.9].value_ps - results[1.3].value_ps == pytest.approx(7.6, abs=RESOLUTION_PS)


# ------------------------------------------------------------------
# Bracket confirmation and widening
# ------------------------------------------------------------------
# From [-20, 40] the width doubles at each widening: 120, 240, 480 and 960 ps, so the
# pass end moves up to 160, 400, 880 and 1840 ps, or the fail end down to -140, -380,
# -860 and -1820 ps.
@pytest.mark.parametrize("x0, widenings", [(100.0, 1), (1500.0, 4), (-100.0, 1), (-1500.0, 4)])
def test_bracket_widened_until_it_holds(x0, widenings):
    flop = Flop(x0)
    result = least_passing(flop, -20.0, 40.0, LIMIT)

    assert result.widenings == widenings
    assert_found(result, flop)


@pytest.mark.parametrize("x0", [2000.0, -2000.0])
def test_bracket_that_never_holds_raises_after_four_widenings(x0):
    flop = Flop(x0)
    with pytest.raises(SearchError, match="after 4 widenings"):
        least_passing(flop, -20.0, 40.0, LIMIT)

    # the two ends of the bracket, then one new end for each widening
    assert len(flop.calls) == 6


@pytest.mark.parametrize("ceiling", [160.0, 200.0])
def test_pass_end_on_the_ceiling_is_measured(ceiling):
    flop = Flop(100.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT, ceiling=ceiling)

    assert 160.0 in flop.calls
    assert_found(result, flop)


def test_pass_end_past_the_ceiling_raises():
    flop = Flop(100.0)
    with pytest.raises(SearchError, match="generous skew 159.99"):
        least_passing(flop, -20.0, 40.0, LIMIT, ceiling=159.99)

    assert flop.calls == [40.0, -20.0]


@pytest.mark.parametrize("fail_guess, pass_guess", [(5.0, 5.0), (6.0, 5.0)])
def test_unordered_bracket_raises(fail_guess, pass_guess):
    flop = Flop(3.0)
    with pytest.raises(SearchError, match="not ordered"):
        least_passing(flop, fail_guess, pass_guess, LIMIT)

    assert flop.calls == []


# ------------------------------------------------------------------
# Run counts
# ------------------------------------------------------------------
def test_known_fail_end_is_not_evaluated():
    flop = Flop(3.0)
    result = least_passing(flop, 0.0, 8.0, LIMIT, known_fail=0.0)

    assert 0.0 not in flop.calls
    assert result.probes[1].skew_ps == 0.0
    assert result.probes[1].simulated is False
    assert result.runs == len(flop.calls)
    assert_found(result, flop)


def test_search_past_its_run_bound_raises():
    needed = least_passing(Flop(3.0), -20.0, 40.0, LIMIT).runs
    flop = Flop(3.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT, max_runs=needed)
    assert_found(result, flop)

    flop = Flop(3.0)
    with pytest.raises(SearchError, match=f"no result within {needed - 1} runs"):
        least_passing(flop, -20.0, 40.0, LIMIT, max_runs=needed - 1)
    assert len(flop.calls) == needed - 1


class CachedFlop(Flop):
    """The same capture read back from the cache at every skew at or above a split."""

    def __init__(self, x0, split=-math.inf):
        super().__init__(x0)
        self.split = split

    def __call__(self, skew):
        run = super().__call__(skew)
        if skew < self.split:
            return run
        return Run(run.outcome, run.delay_ps, run.end_v, simulated=False, cached=True)


def test_cache_hits_feed_the_search_without_counting_as_runs():
    simulated = least_passing(Flop(3.0), -20.0, 40.0, LIMIT)
    cached = least_passing(CachedFlop(3.0), -20.0, 40.0, LIMIT, max_runs=1)

    # the same probes in the same order, so the secant steps used the cached delays
    assert [p.skew_ps for p in cached.probes] == [p.skew_ps for p in simulated.probes]
    assert cached.runs == 0
    assert cached.hits == len(cached.probes) == simulated.runs
    assert cached.value_ps == simulated.value_ps


def test_runs_and_hits_counted_apart():
    flop = CachedFlop(3.0, split=3.5)
    result = least_passing(flop, -20.0, 40.0, LIMIT)

    assert_found(result, flop)
    assert result.runs == sum(1 for skew in flop.calls if skew < 3.5)
    assert result.hits == sum(1 for skew in flop.calls if skew >= 3.5)
    assert result.runs > 0 and result.hits > 0
    assert result.runs + result.hits == len(flop.calls)


def test_search_past_its_probe_bound_raises():
    needed = len(least_passing(CachedFlop(3.0), -20.0, 40.0, LIMIT).probes)
    result = least_passing(CachedFlop(3.0), -20.0, 40.0, LIMIT, max_probes=needed)
    assert len(result.probes) == needed

    flop = CachedFlop(3.0)
    with pytest.raises(SearchError, match=f"no result within {needed - 1} probes"):
        least_passing(flop, -20.0, 40.0, LIMIT, max_probes=needed - 1)
    assert len(flop.calls) == needed - 1


def test_runs_count_only_simulated_evaluations():
    flop = Flop(3.0, floor=1.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT)

    assert_found(result, flop)
    assert len(flop.calls) > flop.simulated()
    assert result.runs == flop.simulated()
    assert sum(1 for probe in result.probes if probe.simulated) == result.runs


# ------------------------------------------------------------------
# Steps on a metastable delay
# ------------------------------------------------------------------
class LogFlop:
    """Delay 80 - 5 ln(s - 2) ps above s = 2.02 ps, not captured below.

    The delay meets the 77 ps limit at s = 2 + e**0.6 = 3.8221188 ps.
    """

    def __init__(self):
        self.calls = []

    threshold = 2.0 + math.exp(0.6)

    def __call__(self, skew):
        self.calls.append(skew)
        if skew <= 2.02:
            return Run(NOT_CAPTURED, None, 0.7)
        delay = 80.0 - 5.0 * math.log(skew - 2.0)
        return Run(PASS if delay <= LIMIT else LATE, delay, 0.0)


def probe(skew, delay, outcome=PASS):
    from utcorr.measure.search import Probe
    return Probe(skew, outcome, delay, True)


def test_metastable_fit_recovers_the_boundary_of_a_log_delay():
    from utcorr.measure.search import metastable

    # three delays of 80 - 5 ln(s - 2): at s = 3, 4 and 7 ps they are 80, 76.534 and 71.953 ps
    points = [probe(s, 80.0 - 5.0 * math.log(s - 2.0), LATE if s == 3 else PASS)
              for s in (7.0, 3.0, 4.0)]
    assert metastable(points, LIMIT) == pytest.approx(LogFlop.threshold, abs=1e-6)


@pytest.mark.parametrize("delays", [(76.0, 74.0, 72.0), (76.0, 75.5, 72.0), (74.0, 76.0, 72.0)])
def test_metastable_fit_refuses_delays_that_are_not_convex_and_falling(delays):
    from utcorr.measure.search import metastable

    # equal steps of 2 ps; the first two fall no faster than the last, or do not fall
    points = [probe(s, d) for s, d in zip((3.0, 5.0, 7.0), delays)]
    assert metastable(points, LIMIT) is None


def test_line_through_two_passing_delays_bounds_the_step_from_below():
    from utcorr.measure.search import extrapolate

    # 72 ps at 6 ps and 74 ps at 5 ps: the line reaches 77 ps at 3.5 ps, and the step is the
    # midpoint of 3.5 and the passing end at 5 ps, or of the failing end where that lies higher
    assert extrapolate(probe(5.0, 74.0), probe(6.0, 72.0), 0.0, 5.0, LIMIT) == 4.25
    assert extrapolate(probe(5.0, 74.0), probe(6.0, 72.0), 3.6, 5.0, LIMIT) == 4.3
    assert extrapolate(probe(5.0, 72.0), probe(6.0, 72.0), 0.0, 5.0, LIMIT) is None


@pytest.mark.parametrize("below, above", [(3.0, 3.0), (1.0, 5.0), (5.0, 1.0)])
def test_search_on_a_metastable_delay(below, above):
    flop = LogFlop()
    result = least_passing(flop, flop.threshold - below, flop.threshold + above, LIMIT)

    # the fit can land on the boundary itself, where the delay equals the limit to rounding
    assert result.fail_ps < flop.threshold <= result.value_ps + 1e-12
    assert result.value_ps - result.fail_ps <= RESOLUTION_PS


class SaturatingFlop(LogFlop):
    """Delay 70.97 + 3 ln(1 + k/(s - 13.26)) ps, which follows the log law only near s = 13.26 ps
    and settles to t0 far from it. k is set so that the delay meets 1.1 t0 at 13.76 ps."""

    t0 = 70.97
    threshold = 13.76

    def __call__(self, skew):
        self.calls.append(skew)
        if skew <= 13.28:
            return Run(NOT_CAPTURED, None, 0.7)
        k = (math.exp(0.1 * self.t0 / 3.0) - 1.0) * 0.5
        delay = self.t0 + 3.0 * math.log(1.0 + k / (skew - 13.26))
        return Run(PASS if delay <= 1.1 * self.t0 else LATE, delay, 0.0)


def test_passing_delays_far_from_the_boundary_are_not_fitted():
    # three passing probes at 17.5, 25 and 40 ps put a log fit 3 ps on the passing side
    flop = SaturatingFlop()
    result = least_passing(flop, -20.0, 40.0, 1.1 * flop.t0)
    assert result.fail_ps < flop.threshold <= result.value_ps + 1e-12
    assert result.runs <= 8


@pytest.mark.parametrize("width, halvings", [(6.0, 8), (12.0, 9)])
def test_diagonal_from_a_known_failing_end_takes_no_more_runs_than_halving(width, halvings):
    # runs pass above a runt edge at 2.3 ps with a delay that never reaches the limit
    calls = []

    def diagonal(margin):
        calls.append(margin)
        if margin <= 2.3:
            return Run(NOT_CAPTURED, None, 0.7)
        return Run(PASS, 70.0 + 4.0 * math.exp(-(margin - 2.3) / 1.5), 0.0)

    result = least_passing(diagonal, 0.0, width, LIMIT, known_fail=0.0)
    assert result.fail_ps < 2.3 < result.value_ps
    assert result.runs <= halvings


def test_glitch_delay_of_a_run_not_captured_does_not_steer_the_step():
    class Glitching(LogFlop):
        def __call__(self, skew):
            run = super().__call__(skew)
            if run.outcome == NOT_CAPTURED:
                return Run(NOT_CAPTURED, 95.0, 0.7)
            return run

    plain, glitching = LogFlop(), Glitching()
    least_passing(plain, 1.5, 12.0, LIMIT)
    least_passing(glitching, 1.5, 12.0, LIMIT)
    assert glitching.calls == plain.calls


def test_step_after_a_line_lies_above_the_line():
    # passing probes at 40 and 10 ps of the log curve, failing end not captured at -20 ps
    flop = LogFlop()
    result = least_passing(flop, -20.0, 40.0, LIMIT)
    first, second, third = result.probes[:3]
    assert (first.skew_ps, second.skew_ps, third.skew_ps) == (40.0, -20.0, 10.0)
    line = 10.0 + (LIMIT - third.delay_ps) * (40.0 - 10.0) / (first.delay_ps - third.delay_ps)
    assert -20.0 < line < -18.0
    assert result.probes[3].skew_ps == pytest.approx((line + 10.0) / 2)


# ------------------------------------------------------------------
# Centre of a predicted bracket
# ------------------------------------------------------------------
@pytest.mark.parametrize("centre, second", [(5.0, -20.0), (3.72, -20.0), (3.71, 40.0),
                                            (2.0, 40.0), (-19.99, 40.0), (39.99, -20.0)])
def test_centre_runs_first_then_the_end_across_its_outcome(centre, second):
    flop = Flop(3.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT, centre=centre)

    assert flop.calls[:2] == [centre, second]
    assert (40.0 if second == -20.0 else -20.0) not in flop.calls
    assert_found(result, flop)


@pytest.mark.parametrize("centre", [-20.0, 40.0, -20.01, 40.01, -35.0, 55.0])
def test_centre_on_or_outside_the_bracket_is_ignored(centre):
    flop = Flop(3.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT, centre=centre)
    blind = least_passing(Flop(3.0), -20.0, 40.0, LIMIT)

    assert flop.calls[:2] == [40.0, -20.0]
    assert [p.skew_ps for p in result.probes] == [p.skew_ps for p in blind.probes]


@pytest.mark.parametrize("known_fail", [0.0, 0.5])
def test_centre_on_the_known_failing_skew_is_ignored(known_fail):
    flop = Flop(3.0)
    result = least_passing(flop, -1.0, 8.0, LIMIT, known_fail=known_fail, centre=known_fail)
    blind = least_passing(Flop(3.0), -1.0, 8.0, LIMIT, known_fail=known_fail)

    assert flop.calls[:2] == [8.0, -1.0]
    assert known_fail not in flop.calls
    assert [p.skew_ps for p in result.probes] == [p.skew_ps for p in blind.probes]


def test_centre_on_the_known_failing_end_is_ignored():
    flop = Flop(3.0)
    result = least_passing(flop, 0.0, 8.0, LIMIT, known_fail=0.0, centre=0.0)

    assert flop.calls[0] == 8.0
    assert 0.0 not in flop.calls
    assert result.probes[1].skew_ps == 0.0 and not result.probes[1].simulated
    assert_found(result, flop)


def test_good_centre_takes_fewer_runs():
    guessed = least_passing(Flop(3.0), 2.2, 5.2, LIMIT, centre=3.7)
    blind = least_passing(Flop(3.0), 2.2, 5.2, LIMIT)
    assert guessed.runs < blind.runs


# ------------------------------------------------------------------
# Plain bisection
# ------------------------------------------------------------------
def midpoints(passes, low, high):
    skews = []
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        skews.append(middle)
        if passes(middle):
            high = middle
        else:
            low = middle
    return skews


@pytest.mark.parametrize("x0", [3.0, -12.3])
def test_plain_search_takes_exactly_the_midpoints(x0):
    flop = Flop(x0)
    result = least_passing(flop, -20.0, 40.0, LIMIT, secant=False)

    # 60 ps halved to 0.05 ps takes 11 steps after the two ends
    expected = midpoints(lambda skew: Flop(x0)(skew).outcome == PASS, -20.0, 40.0)
    assert len(expected) == 11
    assert [p.skew_ps for p in result.probes] == [40.0, -20.0] + expected
    assert result.runs == 13
    assert_found(result, flop)


def test_plain_search_from_a_centre_halves_the_half_it_keeps():
    flop = Flop(3.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT, secant=False, centre=10.0)

    expected = midpoints(lambda skew: Flop(3.0)(skew).outcome == PASS, -20.0, 10.0)
    assert [p.skew_ps for p in result.probes] == [10.0, -20.0] + expected
    assert_found(result, flop)


def test_plain_search_ignores_delays_that_would_steer_a_secant():
    plain = least_passing(Flop(3.0), -20.0, 40.0, LIMIT, secant=False)
    steered = least_passing(Flop(3.0), -20.0, 40.0, LIMIT)
    assert steered.runs < plain.runs
