# ------------------------------------------------------------------
# test_start.py : constraint values against the clock history
# ------------------------------------------------------------------
from dataclasses import replace

import pytest

from utcorr import kit
from utcorr.measure.constraint import FlopBench
from utcorr.measure.search import RESOLUTION_PS, least_passing
from utcorr.spice.executor import local_context

CELL      = "DFFHQNx2_ASAP7_75t_R"
SLEW_PS   = 40
GENEROUS  = 325.0
T0_FALL   = 66.68          # t0 of the falling contour at 40 ps clock slew, from the CI sample
LATER_PS  = 500.0
LATE_SETUP_PS = -0.8       # about 0.3 ps under s_ind of the falling contour at 40 ps slews


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    cell = kit.load_catalogue().cell(CELL)
    context = local_context(tmp_path_factory.mktemp("start"))
    return FlopBench(cell, "tt", "fall", context)


def independent_setup(bench):
    limit = (1 + bench.pushout) * T0_FALL
    result = least_passing(
        lambda s: bench.run(s, GENEROUS, SLEW_PS, SLEW_PS, limit, GENEROUS), -5.0, 10.0, limit)
    return result.value_ps


def test_independent_setup_does_not_depend_on_the_quiet_gap(bench):
    # the store pulse leaves the master latch's stack node away from DC, so a longer settle
    # between the store pulse and the first ramp is the history that could move the boundary
    near = independent_setup(bench)
    engine = bench.timeline
    bench.timeline = replace(engine, settle_ps=engine.settle_ps + LATER_PS)
    try:
        far = independent_setup(bench)
    finally:
        bench.timeline = engine

    assert abs(far - near) <= RESOLUTION_PS


def test_data_after_the_clock_edge_is_not_captured(bench):
    limit = (1 + bench.pushout) * T0_FALL
    late_data = bench.run(-40.0, GENEROUS, SLEW_PS, SLEW_PS, limit, GENEROUS)
    early_data = bench.run(GENEROUS, GENEROUS, SLEW_PS, SLEW_PS, limit, GENEROUS)

    assert late_data.simulated
    assert late_data.outcome == "not captured"
    assert early_data.outcome == "pass"
    assert early_data.delay_ps == pytest.approx(T0_FALL, abs=0.05)


def test_a_late_run_inside_the_window_keeps_its_delay(bench):
    # data 0.3 ps under the falling contour's s_ind at 40 ps slews: the output crosses after the
    # bound but before the window ends, and the secant steps of a search need that delay
    limit = (1 + bench.pushout) * T0_FALL
    run = bench.run(LATE_SETUP_PS, GENEROUS, SLEW_PS, SLEW_PS, limit, GENEROUS)

    assert run.simulated
    assert run.outcome == "late"
    assert run.delay_ps is not None
    assert limit < run.delay_ps < limit + bench.timeline.after_ps
