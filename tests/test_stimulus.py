# ------------------------------------------------------------------
# test_stimulus.py : ramps, data pulses and the pulse floor
# ------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from utcorr import kit
from utcorr.measure.constraint import FlopBench
from utcorr.measure.outcome import NOT_CAPTURED
from utcorr.spice import stimulus
from utcorr.spice.executor import local_context

PS        = 1e-12
VDD       = 0.70
REFERENCE = 635.0           # ps
STOP      = 2000.0          # ps
WIDTH     = 50.0            # ps; full ramp of a 40 ps transition at 10/90
ATTOSECOND = 1e-18


def header(lower_rise=10.0, upper_rise=90.0, lower_fall=10.0, upper_fall=90.0, derate=1.0):
    return SimpleNamespace(slew_lower_threshold_pct_rise=lower_rise,
                           slew_upper_threshold_pct_rise=upper_rise,
                           slew_lower_threshold_pct_fall=lower_fall,
                           slew_upper_threshold_pct_fall=upper_fall,
                           slew_derate_from_library=derate)


def pulse(setup, hold, lead=WIDTH, trail=WIDTH, v_old=0.0, v_new=VDD, reference=REFERENCE):
    """Data pulse in seconds, as the bench builds it; arguments in ps."""
    return stimulus.data_pulse(reference * PS, setup * PS, hold * PS, lead * PS, trail * PS,
                               v_old, v_new, STOP * PS)


def strictly_increasing(points):
    times = [time for time, _ in points]
    return all(later > earlier for earlier, later in zip(times, times[1:]))


# ------------------------------------------------------------------
# Full ramp of a Liberty transition
# ------------------------------------------------------------------
@pytest.mark.parametrize("derate, expected", [(1.0, 50.0), (0.5, 25.0)])
def test_full_ramp_of_forty_ps(derate, expected):
    # 40 ps between 10% and 90% spans 0.8 of the swing: 40 * derate / 0.8
    assert stimulus.full_ramp(40.0, header(derate=derate)) == pytest.approx(expected, abs=1e-12)


def test_full_ramp_of_the_kit_header():
    assert stimulus.full_ramp(40.0, kit.header("R", "tt")) == pytest.approx(50.0, abs=1e-12)


@pytest.mark.parametrize("thresholds", [
    {"lower_fall": 20.0, "upper_fall": 80.0},
    {"lower_rise": 20.0, "upper_rise": 80.0},
])
def test_full_ramp_refuses_unequal_spans(thresholds):
    with pytest.raises(ValueError, match="rise and fall"):
        stimulus.full_ramp(40.0, header(**thresholds))


@pytest.mark.parametrize("transition", [0.0, -10.0])
def test_full_ramp_refuses_a_transition_that_is_not_positive(transition):
    with pytest.raises(ValueError, match="transition must be positive"):
        stimulus.full_ramp(transition, header())


# ------------------------------------------------------------------
# Overlapping pulses
# ------------------------------------------------------------------
# s + h lies between half a ramp and one full ramp, so both ramps overlap.
@pytest.mark.parametrize("setup, hold, lead, trail", [
    (10.0,  20.0, WIDTH, WIDTH),
    (-5.0,  31.0, WIDTH, WIDTH),
    (25.5,   0.0, WIDTH, WIDTH),
    (30.0,  19.9, WIDTH, WIDTH),
    (10.0,  20.0, 40.0,  60.0),
])
@pytest.mark.parametrize("v_old, v_new", [(0.0, VDD), (VDD, 0.0)])
def test_overlapping_pulse_crosses_where_labelled(setup, hold, lead, trail, v_old, v_new):
    points = pulse(setup, hold, lead, trail, v_old, v_new)
    toward = 1 if v_new > v_old else -1

    assert strictly_increasing(points)
    found = stimulus.crossings(points, VDD / 2)
    assert [direction for _, direction in found] == [toward, -toward]
    assert found[0][0] == pytest.approx((REFERENCE - setup) * PS, abs=ATTOSECOND)
    assert found[1][0] == pytest.approx((REFERENCE + hold) * PS, abs=ATTOSECOND)


def test_overlapping_pulse_peak_by_hand():
    # s + h = 30 ps of a 50 ps ramp: the sum stays at 30 / 50 = 0.6 of the swing (0.42 V)
    # from the trailing ramp's start (ref - 5 ps) to the leading ramp's end (ref + 15 ps)
    points = pulse(10.0, 20.0)
    times = [time / PS for time, _ in points]

    assert times == pytest.approx([0.0, 600.0, 630.0, 650.0, 680.0, STOP], abs=1e-6)
    assert max(value for _, value in points) == pytest.approx(0.42, abs=1e-12)
    assert stimulus.peak_share(points, 0.0, VDD) == pytest.approx(0.6, abs=1e-12)


# ------------------------------------------------------------------
# Pulses that carry no new value
# ------------------------------------------------------------------
@pytest.mark.parametrize("setup, hold", [(10.0, -10.0), (10.0, -15.0), (-20.0, 5.0)])
@pytest.mark.parametrize("v_old, v_new", [(0.0, VDD), (VDD, 0.0)])
def test_pulse_at_or_below_zero_carries_nothing(setup, hold, v_old, v_new):
    points = pulse(setup, hold, v_old=v_old, v_new=v_new)

    assert strictly_increasing(points)
    assert stimulus.peak_share(points, v_old, v_new) <= 0.0
    assert not stimulus.carries_new_value(points, v_old, v_new)
    assert stimulus.crossings(points, VDD / 2) == []


@pytest.mark.parametrize("v_old, v_new", [(0.0, VDD), (VDD, 0.0)])
def test_pulse_peaking_at_half_carries_nothing(v_old, v_new):
    # Whole picoseconds keep the sum exact: s + h = 25 ps peaks at 25 / 50 = 0.5
    points = stimulus.data_pulse(100.0, 10.0, 15.0, WIDTH, WIDTH, v_old, v_new, STOP)

    assert stimulus.peak_share(points, v_old, v_new) == 0.5
    assert not stimulus.carries_new_value(points, v_old, v_new)


def test_pulse_peaking_at_half_in_seconds_carries_nothing():
    points = pulse(10.0, 15.0)

    assert not stimulus.carries_new_value(points, 0.0, VDD)


@pytest.mark.parametrize("setup, hold", [(10.0, 15.01), (25.01, 0.0), (-10.0, 35.01)])
def test_pulse_just_past_half_carries_the_new_value(setup, hold):
    points = pulse(setup, hold)

    # 25.01 / 50 of the swing
    assert stimulus.peak_share(points, 0.0, VDD) == pytest.approx(0.5002, abs=1e-9)
    assert stimulus.carries_new_value(points, 0.0, VDD)


# ------------------------------------------------------------------
# PWL corners
# ------------------------------------------------------------------
def test_ramp_before_time_zero_raises():
    with pytest.raises(ValueError, match="before time zero"):
        pulse(10.0, 20.0, reference=34.9)


def test_ramp_starting_just_after_time_zero_is_kept():
    points = pulse(10.0, 20.0, reference=35.1)

    assert strictly_increasing(points)
    assert points[0] == (0.0, 0.0)


def test_coincident_corners_are_merged():
    # s + h = 50 ps: the leading ramp ends where the trailing ramp starts, at ref + 5 ps
    points = pulse(20.0, 30.0)
    times = [time / PS for time, _ in points]

    assert strictly_increasing(points)
    assert times == pytest.approx([0.0, 590.0, 640.0, 690.0, STOP], abs=1e-6)
    assert points[2][1] == pytest.approx(VDD, abs=1e-12)


def test_corners_closer_than_the_epsilon_are_merged():
    lead  = stimulus.Ramp(100 * PS, WIDTH * PS)
    trail = stimulus.Ramp(150 * PS + 0.5 * ATTOSECOND, WIDTH * PS)
    points = stimulus.pulse_points([(lead, 1.0), (trail, -1.0)], 0.0, VDD, STOP * PS)

    assert strictly_increasing(points)
    assert len(points) == 5


# ------------------------------------------------------------------
# Bench decides a pulse without a run
# ------------------------------------------------------------------
class Simulated(Exception):
    pass


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    cell = kit.load_catalogue().cell("DFFHQNx2_ASAP7_75t_R")
    context = local_context(tmp_path_factory.mktemp("runs"))
    return FlopBench(cell, "tt", "rise", context)


@pytest.fixture
def no_simulation(bench, monkeypatch):
    def refuse(*args, **kwargs):
        raise Simulated(args)

    monkeypatch.setattr(bench.deck, "tran", refuse)
    return bench


def bench_run(bench, setup, hold):
    return bench.run(setup, hold, 40.0, 40.0, 60.0, 150.0)


@pytest.mark.parametrize("setup, hold", [
    (10.0, -10.0),
    (-30.0, 20.0),
    (10.0, 14.99),
    (10.0, 15.0),
])
def test_bench_decides_an_empty_pulse_without_a_run(no_simulation, setup, hold):
    run = bench_run(no_simulation, setup, hold)

    assert run.outcome == NOT_CAPTURED
    assert run.simulated is False
    assert run.delay_ps is None
    assert no_simulation.runs == 0


def test_bench_simulates_a_pulse_just_past_half(no_simulation):
    with pytest.raises(Simulated):
        bench_run(no_simulation, 10.0, 15.01)
