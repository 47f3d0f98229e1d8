# ------------------------------------------------------------------
# test_timeline.py : placement of the reference and the window
# ------------------------------------------------------------------
import math
from dataclasses import replace

import pytest

from utcorr.measure import timeline
from utcorr.measure.timeline import FIRST, SHORT, place

DATA_WIDTH  = 50.0          # 40 ps transitions at 10/90
CLOCK_WIDTH = 50.0
LIMIT       = 78.07         # (1 + 0.1) * 70.97 ps
GENEROUS    = 325.0


# ------------------------------------------------------------------
# earliest ramp a settle time after the store pulse
# ------------------------------------------------------------------
def test_data_leads_where_the_setup_is_positive():
    at = place(SHORT, 10.0, 16.0, DATA_WIDTH, CLOCK_WIDTH, LIMIT, GENEROUS)

    # leading ramp from 255 ps, its middle at 280 ps, the reference 10 ps later
    assert at.reference == pytest.approx(SHORT.first_ramp_ps + 10.0 + DATA_WIDTH / 2)
    assert at.reference - 10.0 - DATA_WIDTH / 2 == pytest.approx(SHORT.first_ramp_ps)
    assert at.trailing
    assert at.stop == pytest.approx(at.reference + max(LIMIT, 16.0 + 25.0) + SHORT.after_ps,
                                    abs=0.01)


def test_clock_leads_where_the_setup_is_negative():
    # falling data at data 10 ps and clock 160 ps: s_ind is about -29 ps and the 200 ps clock
    # ramp starts 129 ps before the data's 50% crossing
    data_width, clock_width = 12.5, 200.0
    at = place(SHORT, -29.3, GENEROUS, data_width, clock_width, 96.7, 400.0)

    assert at.reference - clock_width / 2 == pytest.approx(SHORT.first_ramp_ps)
    lead_start = at.reference + 29.3 - data_width / 2
    assert lead_start > SHORT.first_ramp_ps


def test_slow_clock_leads_a_small_setup():
    at = place(SHORT, 5.0, 20.0, 12.5, 200.0, 96.7, 400.0)

    assert at.reference == pytest.approx(SHORT.first_ramp_ps + 100.0)


def test_the_generous_hold_puts_the_trailing_edge_past_the_window():
    at = place(SHORT, 10.0, GENEROUS, DATA_WIDTH, CLOCK_WIDTH, LIMIT, GENEROUS)

    assert not at.trailing
    assert at.stop == pytest.approx(at.reference + LIMIT + SHORT.after_ps, abs=0.01)


def test_a_hold_just_under_the_generous_skew_keeps_its_trailing_edge():
    at = place(SHORT, 10.0, GENEROUS - 0.01, DATA_WIDTH, CLOCK_WIDTH, LIMIT, GENEROUS)

    assert at.trailing
    assert at.stop == pytest.approx(at.reference + GENEROUS - 0.01 + 25.0 + SHORT.after_ps,
                                    abs=0.01)


@pytest.mark.parametrize("hold", [10.0, 60.0])
def test_window_ends_past_the_later_of_bound_and_trailing_edge(hold):
    at = place(SHORT, 10.0, hold, DATA_WIDTH, CLOCK_WIDTH, LIMIT, GENEROUS)
    later = max(LIMIT, hold + DATA_WIDTH / 2)

    assert at.stop == pytest.approx(at.reference + later + SHORT.after_ps, abs=0.01)


def test_the_stop_time_follows_the_pushout_fraction():
    low = place(SHORT, 10.0, GENEROUS, DATA_WIDTH, CLOCK_WIDTH, 1.1 * 70.97, GENEROUS)
    high = place(SHORT, 10.0, GENEROUS, DATA_WIDTH, CLOCK_WIDTH, 1.2 * 70.97, GENEROUS)

    assert high.stop - low.stop == pytest.approx(0.1 * 70.97, abs=0.01)


def test_a_run_without_a_bound_takes_the_nominal_window():
    at = place(SHORT, GENEROUS, GENEROUS, DATA_WIDTH, CLOCK_WIDTH, math.inf, GENEROUS)

    assert at.stop == pytest.approx(at.reference + timeline.NOMINAL_WINDOW_PS + SHORT.after_ps)


@pytest.mark.parametrize("stop, whole", [(491.73489, 491.74), (491.73, 491.73),
                                         (1460.0, 1460.0), (1003.271, 1003.28)])
def test_stop_times_lie_on_whole_hundredths(stop, whole):
    # the tran command's six digits and the PWL's twelve name one time
    seconds = timeline.whole(stop) * 1e-12
    assert timeline.whole(stop) == pytest.approx(whole, abs=1e-9)
    assert float(f"{seconds:.6e}") == pytest.approx(float(f"{seconds:.12e}"), abs=1e-21)


# ------------------------------------------------------------------
# the first landing's placement
# ------------------------------------------------------------------
def test_first_landing_places_the_reference_a_generous_skew_after_the_store_pulse():
    at = place(FIRST, 10.0, 16.0, DATA_WIDTH, CLOCK_WIDTH, LIMIT, GENEROUS)

    assert at.reference == pytest.approx(440.0 + 20.0 + GENEROUS + 25.0)
    assert at.stop == pytest.approx(at.reference + LIMIT + LIMIT + 20.0, abs=0.01)
    assert at.trailing


# ------------------------------------------------------------------
# timelines
# ------------------------------------------------------------------
def test_the_short_store_pulse_is_high_for_120_ps():
    assert SHORT.store_high_ps == pytest.approx(120.0)
    assert SHORT.first_ramp_ps == pytest.approx(SHORT.store_end_ps + SHORT.settle_ps)


@pytest.mark.parametrize("change, message", [
    ({"store_fall_ps": 60.0}, "overlap"),
    ({"store_end_ps": 190.0}, "overlap"),
    ({"preset_ps": 40.0}, "overlap"),
    ({"settle_ps": -1.0}, "negative"),
])
def test_a_timeline_whose_parts_overlap_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        replace(SHORT, **change)
