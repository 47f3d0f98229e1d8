# ------------------------------------------------------------------
# test_start.py : constraint values against the clock history
# ------------------------------------------------------------------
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


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    cell = kit.load_catalogue().cell(CELL)
    context = local_context(tmp_path_factory.mktemp("start"))
    return FlopBench(cell, "tt", "fall", context)


def independent_setup(bench, reference):
    limit = (1 + bench.pushout) * T0_FALL
    result = least_passing(
        lambda s: bench.run(s, GENEROUS, SLEW_PS, SLEW_PS, reference, limit), -5.0, 10.0, limit)
    return result.value_ps


def test_independent_setup_does_not_depend_on_the_quiet_gap(bench):
    # the store pulse leaves the master latch's stack node away from DC, so a longer quiet gap
    # before the reference edge is the history that could move the boundary
    reference = bench.layout(SLEW_PS, SLEW_PS, GENEROUS)
    near = independent_setup(bench, reference)
    far = independent_setup(bench, reference + LATER_PS)

    assert abs(far - near) <= RESOLUTION_PS


def test_data_after_the_clock_edge_is_not_captured(bench):
    reference = bench.layout(SLEW_PS, SLEW_PS, GENEROUS)
    limit = (1 + bench.pushout) * T0_FALL
    late_data = bench.run(-40.0, GENEROUS, SLEW_PS, SLEW_PS, reference, limit)
    early_data = bench.run(GENEROUS, GENEROUS, SLEW_PS, SLEW_PS, reference, limit)

    assert late_data.simulated
    assert late_data.outcome == "not captured"
    assert early_data.outcome == "pass"
    assert early_data.delay_ps == pytest.approx(T0_FALL, abs=0.05)
