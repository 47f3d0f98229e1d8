# ------------------------------------------------------------------
# test_nominal.py : t0 and the generous skew
# ------------------------------------------------------------------
import math
from types import SimpleNamespace

import numpy as np
import pytest

from utcorr.measure.constraint import (GENEROUS_CHANGE, GENEROUS_DOUBLINGS, MeasureError,
                                       generous_met, nominal)
from utcorr.measure.outcome import NOT_CAPTURED, Run, judge_capture

PS     = 1e-12
VDD    = 0.70
GLITCH = 0.07            # 10% of VDD
SLEW   = 40.0            # ps, data and clock
FIRST  = 175.0           # G = 100 + 50 + 50 / 2 ps, from 50 ps ramps of 40 ps slews
WINDOW = 400.0           # ps after the reference
STEP   = 0.5             # ps
T0     = 66.61           # ps
REFERENCE = 500.0        # ps


class Bench:
    """Stand-in for FlopBench whose runs are judged from PWL outputs, one per run.

    Each output is a list of corners given as (ps after the reference, fraction of the move from
    the old value to the new one), or None for a pulse that carries no new value.
    """

    def __init__(self, outputs, rising=False):
        self.outputs = list(outputs)
        self.out_old, self.out_new = (0.0, VDD) if rising else (VDD, 0.0)
        self.cell = SimpleNamespace(name="DFFHQNx2_ASAP7_75t_R")
        self.corner = SimpleNamespace(name="ss")
        self.contour = "rise"
        self.skews = []

    def widths(self, data_slew, clock_slew):
        return data_slew / 0.8, clock_slew / 0.8

    def run(self, setup, hold, data_slew, clock_slew, limit, generous):
        self.skews.append((setup, hold, limit))
        reference = REFERENCE
        corners = self.outputs[len(self.skews) - 1]
        if corners is None:
            return Run(NOT_CAPTURED, None, None, simulated=False)
        time = np.arange(0.0, reference + WINDOW + STEP / 2, STEP)
        fraction = np.interp(time, [reference + offset for offset, _ in corners],
                             [value for _, value in corners])
        output = self.out_old + fraction * (self.out_new - self.out_old)
        return judge_capture(time * PS, output, reference * PS, limit * PS, self.out_old,
                             self.out_new, GLITCH, (reference + WINDOW) * PS)


def clean(middle, width=20.0):
    """One move to the new value whose 50% crossing is middle ps after the reference."""
    return [(-1000.0, 0.0), (middle - width / 2, 0.0), (middle + width / 2, 1.0),
            (WINDOW, 1.0)]


# crosses 50% toward the new value at 40 ps, back at 50 ps and toward it again at 70 ps
THREE_CROSSINGS = [(-1000.0, 0.0), (35.0, 0.0), (45.0, 1.0), (55.0, 0.0), (65.0, 0.0),
                   (75.0, 1.0), (WINDOW, 1.0)]
FLAT = [(-1000.0, 0.0), (WINDOW, 0.0)]


def generous_skews(count):
    return [(FIRST * 2 ** step, FIRST * 2 ** step, math.inf) for step in range(count)]


# ------------------------------------------------------------------
# Outcome of the t0 run
# ------------------------------------------------------------------
@pytest.mark.parametrize("rising", [False, True], ids=["falling", "rising"])
def test_late_run_with_three_crossings_fails(rising):
    bench = Bench([THREE_CROSSINGS, clean(70.0)], rising)
    run = bench.run(FIRST, FIRST, SLEW, SLEW, math.inf, FIRST)
    assert run.outcome == "late"
    assert run.delay_ps == pytest.approx(70.0, abs=1e-6)

    bench = Bench([THREE_CROSSINGS, clean(70.0)], rising)
    with pytest.raises(MeasureError, match=r"s = h = 175\.0 ps is late"):
        nominal(bench, SLEW, SLEW)
    assert bench.skews == generous_skews(1)


def test_late_run_after_doubling_fails():
    bench = Bench([clean(70.0), THREE_CROSSINGS])
    with pytest.raises(MeasureError, match=r"s = h = 350\.0 ps is late"):
        nominal(bench, SLEW, SLEW)
    assert bench.skews == generous_skews(2)


@pytest.mark.parametrize("rising", [False, True], ids=["falling", "rising"])
def test_clean_crossing_gives_t0(rising):
    bench = Bench([clean(T0), clean(T0)], rising)
    result = nominal(bench, SLEW, SLEW)

    assert result["t0_ps"] == pytest.approx(T0, abs=1e-6)
    assert result["generous_ps"] == FIRST
    assert result["runs"] == 2
    assert result["generous_met"] is True
    assert result["generous_moved_ps"] == pytest.approx(0.0, abs=1e-6)
    assert [g for g, _ in result["generous_trail"]] == [FIRST, 2 * FIRST]
    assert generous_met(result["generous_trail"])
    assert bench.skews == generous_skews(2)


@pytest.mark.parametrize("outputs", [[FLAT], [None], [clean(T0), FLAT]],
                         ids=["held", "no new value", "held after doubling"])
def test_not_captured_fails(outputs):
    bench = Bench(outputs)
    with pytest.raises(MeasureError, match="is not captured"):
        nominal(bench, SLEW, SLEW)
    assert len(bench.skews) == len(outputs)


# ------------------------------------------------------------------
# Doubling of G
# ------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1], ids=["growing", "shrinking"])
def test_unequal_delays_settle_on_the_second_doubling(sign):
    # 0.09 ps moves on the first doubling and 0.02 ps on the second
    delays = [T0, T0 + sign * 0.09, T0 + sign * 0.11]
    bench = Bench([clean(delay) for delay in delays])
    result = nominal(bench, SLEW, SLEW)

    assert result["t0_ps"] == pytest.approx(delays[1], abs=1e-6)
    assert result["generous_ps"] == 2 * FIRST
    assert result["runs"] == 3
    assert bench.skews == generous_skews(3)


@pytest.mark.parametrize("sign", [1, -1], ids=["growing", "shrinking"])
def test_change_just_under_the_bound_is_accepted(sign):
    bench = Bench([clean(T0), clean(T0 + sign * (GENEROUS_CHANGE - 0.001))])
    result = nominal(bench, SLEW, SLEW)

    assert result["t0_ps"] == pytest.approx(T0, abs=1e-6)
    assert result["generous_ps"] == FIRST
    assert result["runs"] == 2


@pytest.mark.parametrize("sign", [1, -1], ids=["growing", "shrinking"])
def test_change_just_over_the_bound_runs_out_of_doublings(sign, capsys):
    step = sign * (GENEROUS_CHANGE + 0.001)
    delays = [T0 + count * step for count in range(GENEROUS_DOUBLINGS + 1)]
    bench = Bench([clean(delay) for delay in delays])
    result = nominal(bench, SLEW, SLEW)

    # G is the last skew run and t0 its delay, with the rule recorded as not met
    assert result["generous_met"] is False
    assert result["generous_ps"] == FIRST * 2 ** GENEROUS_DOUBLINGS
    assert result["t0_ps"] == pytest.approx(delays[-1], abs=1e-6)
    assert result["generous_moved_ps"] == pytest.approx(abs(step), abs=1e-6)
    assert result["runs"] == GENEROUS_DOUBLINGS + 1
    trail = result["generous_trail"]
    assert [g for g, _ in trail] == [FIRST * 2 ** count
                                     for count in range(GENEROUS_DOUBLINGS + 1)]
    assert [t0 for _, t0 in trail] == pytest.approx(delays, abs=1e-6)
    assert generous_met(trail) is False
    assert bench.skews == generous_skews(GENEROUS_DOUBLINGS + 1)
    assert "not found by the 0.05 ps rule" in capsys.readouterr().out


def test_change_over_the_bound_then_under_on_the_last_doubling():
    steps = [GENEROUS_CHANGE + 0.001] * (GENEROUS_DOUBLINGS - 1) + [GENEROUS_CHANGE - 0.001]
    delays = [T0 + sum(steps[:count]) for count in range(GENEROUS_DOUBLINGS + 1)]
    bench = Bench([clean(delay) for delay in delays])
    result = nominal(bench, SLEW, SLEW)

    assert result["t0_ps"] == pytest.approx(delays[-2], abs=1e-6)
    assert result["generous_ps"] == FIRST * 2 ** (GENEROUS_DOUBLINGS - 1)
    assert result["runs"] == GENEROUS_DOUBLINGS + 1
    assert result["generous_met"] is True
    assert len(result["generous_trail"]) == GENEROUS_DOUBLINGS + 1


# ------------------------------------------------------------------
# G rule from the trail
# ------------------------------------------------------------------
@pytest.mark.parametrize("moved, met", [(0.049, True), (-0.049, True), (0.051, False),
                                        (-0.051, False)])
def test_last_move_decides_the_rule(moved, met):
    assert generous_met([[FIRST, 66.0], [2 * FIRST, 66.0 + moved]]) is met


@pytest.mark.parametrize("moves, met", [((0.3, 0.02), True), ((0.02, 0.3), False)])
def test_only_the_last_doubling_counts(moves, met):
    trail = [[FIRST, 66.0], [2 * FIRST, 66.0 + moves[0]],
             [4 * FIRST, 66.0 + moves[0] + moves[1]]]
    assert generous_met(trail) is met


@pytest.mark.parametrize("trail", [
    [[FIRST, 66.0]],
    [],
    [[FIRST, 66.0], [1.5 * FIRST, 66.01]],
    [[FIRST, 66.0], [2 * FIRST, 66.01], [3 * FIRST, 66.02]],
    [[FIRST, 66.0], [2 * FIRST]],
    [[FIRST, 66.0, 1.0], [2 * FIRST, 66.01, 1.0]],
], ids=["one step", "empty", "not doubled", "not doubled last", "short step", "long step"])
def test_trail_that_cannot_be_judged_fails(trail):
    with pytest.raises(MeasureError, match="G trail"):
        generous_met(trail)



# ------------------------------------------------------------------
# Data slew of the t0 runs
# ------------------------------------------------------------------
@pytest.mark.parametrize("slews, expected", [([10, 25, 40], 160.0), ([10, 40, 160], 160.0),
                                             ([10, 40, 160.01], 160.01), ([40, 10], 160.0)])
def test_t0_slew_follows_no_grid_below_160_ps(slews, expected):
    from utcorr.measure.constraint import t0_data_slew

    assert t0_data_slew(slews) == expected
