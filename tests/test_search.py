# ------------------------------------------------------------------
# test_search.py : bracketed search for the least passing skew
# ------------------------------------------------------------------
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


def test_failing_skew_is_not_captured():
    flop = Flop(3.0)

    assert flop(2.0).outcome == NOT_CAPTURED
    assert flop(3.5).outcome == LATE
    assert flop(4.0).outcome == PASS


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


def test_runs_count_only_simulated_evaluations():
    flop = Flop(3.0, floor=1.0)
    result = least_passing(flop, -20.0, 40.0, LIMIT)

    assert_found(result, flop)
    assert len(flop.calls) > flop.simulated()
    assert result.runs == flop.simulated()
    assert sum(1 for probe in result.probes if probe.simulated) == result.runs
