# ------------------------------------------------------------------
# test_outcome.py : pass rule of a flip-flop capture run
# ------------------------------------------------------------------
import numpy as np
import pytest

from utcorr.measure.outcome import (LATE, NOT_CAPTURED, PASS, Run, UndecidedRun,
                                    judge_capture)

PS        = 1e-12
VDD       = 0.70
GLITCH    = 0.07            # 10% of VDD
REFERENCE = 200.0           # ps
LIMIT     = 50.0            # ps
WINDOW    = 600.0           # ps
STEP      = 0.5             # ps


def wave(corners, end=WINDOW):
    """Output sampled every 0.5 ps from PWL corners given as (ps after the reference, volts)."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    corner_times = [REFERENCE + offset for offset, _ in corners]
    corner_values = [value for _, value in corners]
    return time * PS, np.interp(time, corner_times, corner_values)


def judge(corners, v_old=VDD, v_new=0.0, end=WINDOW, halted=False):
    time, output = wave(corners, end)
    return judge_capture(time, output, REFERENCE * PS, LIMIT * PS, v_old, v_new, GLITCH,
                         WINDOW * PS, halted)


def fall(middle, width=20.0):
    """Clean fall from VDD to 0 whose 50% crossing is middle ps after the reference."""
    return [(-REFERENCE, VDD), (middle - width / 2, VDD), (middle + width / 2, 0.0),
            (WINDOW, 0.0)]


# ------------------------------------------------------------------
# Pass and pushout bound
# ------------------------------------------------------------------
def test_clean_fall_within_the_limit_passes():
    run = judge(fall(40.0))

    assert run.outcome == PASS
    assert run.passed
    assert run.delay_ps == pytest.approx(40.0, abs=1e-6)
    assert run.end_v == pytest.approx(0.0, abs=1e-12)


def test_clean_rise_within_the_limit_passes():
    corners = [(offset, VDD - value) for offset, value in fall(40.0)]
    run = judge(corners, v_old=0.0, v_new=VDD)

    assert run.outcome == PASS
    assert run.delay_ps == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("middle, expected", [(LIMIT - 0.01, PASS), (LIMIT + 0.01, LATE)])
def test_fall_at_the_limit(middle, expected):
    run = judge(fall(middle))

    assert run.outcome == expected
    assert run.delay_ps == pytest.approx(middle, abs=1e-6)


# ------------------------------------------------------------------
# Failing runs
# ------------------------------------------------------------------
def test_output_that_never_moves_is_not_captured():
    run = judge([(-REFERENCE, VDD), (WINDOW, VDD)])

    assert run.outcome == NOT_CAPTURED
    assert run.delay_ps is None
    assert not run.passed


def test_output_that_crosses_and_returns_is_not_captured():
    corners = [(-REFERENCE, VDD), (30.0, VDD), (40.0, 0.0), (100.0, 0.0), (120.0, VDD),
               (WINDOW, VDD)]
    run = judge(corners)

    assert run.outcome == NOT_CAPTURED
    assert run.delay_ps == pytest.approx(35.0, abs=1e-6)


def test_output_that_dips_back_and_crosses_again_is_late():
    # 0.35 V is crossed at 15 ps, recrossed upward at 25.8 ps and finally crossed at
    # 30 + 10 * (0.6 - 0.35) / 0.6 = 34.1667 ps, inside the limit but not settled
    corners = [(-REFERENCE, VDD), (10.0, VDD), (20.0, 0.0), (30.0, 0.6), (40.0, 0.0),
               (WINDOW, 0.0)]
    run = judge(corners)

    assert run.outcome == LATE
    assert run.delay_ps == pytest.approx(30.0 + 10.0 * 0.25 / 0.6, abs=1e-6)


@pytest.mark.parametrize("end_v, expected", [
    (VDD - GLITCH + 0.001, NOT_CAPTURED),
    (VDD - GLITCH - 0.001, LATE),
    (0.45, LATE),
])
def test_output_ending_between_the_rails(end_v, expected):
    corners = [(-REFERENCE, VDD), (30.0, VDD), (80.0, end_v), (WINDOW, end_v)]
    run = judge(corners)

    assert run.outcome == expected
    assert run.delay_ps is None
    assert run.end_v == pytest.approx(end_v, abs=1e-12)


def test_output_that_crosses_back_toward_the_old_value_is_late():
    corners = [(-REFERENCE, VDD), (30.0, VDD), (40.0, 0.0), (100.0, 0.0), (120.0, 0.5),
               (WINDOW, 0.5)]
    run = judge(corners)

    assert run.outcome == LATE


# ------------------------------------------------------------------
# Crossings before the reference
# ------------------------------------------------------------------
def test_crossings_before_the_reference_are_ignored():
    corners = [(-REFERENCE, VDD), (-80.0, VDD), (-60.0, 0.0), (-40.0, VDD)] + fall(40.0)[1:]
    run = judge(corners)

    assert run.outcome == PASS
    assert run.delay_ps == pytest.approx(40.0, abs=1e-6)


def test_output_already_at_the_new_value_is_late_without_a_delay():
    corners = [(-REFERENCE, VDD), (-60.0, VDD), (-40.0, 0.0), (WINDOW, 0.0)]
    run = judge(corners)

    assert run.outcome == LATE
    assert run.delay_ps is None


# ------------------------------------------------------------------
# Runs cut by their point count
# ------------------------------------------------------------------
@pytest.mark.parametrize("corners, cut", [
    ([(-REFERENCE, VDD), (WINDOW, VDD)], 30.0),
    ([(-REFERENCE, VDD), (WINDOW, VDD)], LIMIT - 0.5),
    (fall(40.0), 70.0),
])
def test_cut_run_is_undecided(corners, cut):
    with pytest.raises(UndecidedRun, match="cut at"):
        judge(corners, end=REFERENCE + cut, halted=True)


def test_cut_run_that_already_missed_the_bound_is_late():
    run = judge([(-REFERENCE, VDD), (WINDOW, VDD)], end=REFERENCE + LIMIT + 0.5, halted=True)

    assert run.outcome == LATE
    assert run.delay_ps is None


def test_run_halted_at_the_window_end_is_decided():
    run = judge(fall(40.0), halted=True)

    assert run.outcome == PASS


def test_run_without_points_after_the_reference_is_undecided():
    with pytest.raises(UndecidedRun, match="no time points"):
        judge(fall(40.0), end=REFERENCE - 10.0)


# ------------------------------------------------------------------
# Stored runs
# ------------------------------------------------------------------
def test_run_from_the_cache_is_a_hit_not_a_run():
    run = Run(LATE, 61.25, 0.31, simulated=True)
    stored = Run.from_cache(run.payload())

    assert (stored.outcome, stored.delay_ps, stored.end_v) == (LATE, 61.25, 0.31)
    assert stored.cached is True
    assert stored.simulated is False
    assert set(run.payload()) == {"outcome", "delay_ps", "end_v"}


@pytest.mark.parametrize("data", [
    {"outcome": "passed", "delay_ps": 40.0, "end_v": 0.0},
    {"outcome": "error", "delay_ps": None, "end_v": None},
    {"outcome": None},
    {"delay_ps": 40.0, "end_v": 0.0},
    [PASS, 40.0, 0.0],
    None,
])
def test_garbled_outcome_is_refused(data):
    with pytest.raises(ValueError, match="run outcome"):
        Run.from_cache(data)
