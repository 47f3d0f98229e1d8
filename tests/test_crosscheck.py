# ------------------------------------------------------------------
# test_crosscheck.py : batch deck and its judgement
# ------------------------------------------------------------------
import re

import pytest

from utcorr import kit
from utcorr.measure import crosscheck
from utcorr.measure.bench import CornerModels, template
from utcorr.measure.constraint import GLITCH_FRACTION, Levels, MeasureError
from utcorr.spice.stimulus import crossings

CELL = "DFFHQNx2_ASAP7_75t_R"
VDD  = 0.7
PS   = 1e-12

# output falls (QN capturing a one) and rises (QN capturing a zero)
FALLING = Levels(data_old=0.0, data_new=VDD, out_old=VDD, out_new=0.0,
                 clock_from=0.0, clock_to=VDD)
RISING  = Levels(data_old=VDD, data_new=0.0, out_old=0.0, out_new=VDD,
                 clock_from=0.0, clock_to=VDD)
GLITCH    = 0.07          # 10% of 0.7 V
REFERENCE = 685.0
LIMIT     = 73.271        # (1 + 0.1) * 66.61 ps
T_REF     = REFERENCE * PS

# rise contour, 40 ps data and clock slews, s = 12 ps, h = 100 ps, G = 200 ps, t0 = 66.61 ps
# ASAP7 slews run from 10% to 90% with a derate of 1, so both ramps are 40 / 0.8 = 50 ps
DECK_SETUP    = 12.0
DECK_HOLD     = 100.0
DECK_GENEROUS = 200.0
DECK_REF      = 432.0     # 195 + 200 + max(12 + 50 / 2, 50 / 2)
DECK_STOP     = 617.0     # 432 + max(73.271, 100 + 25) + 60
DECK_STOP_G   = 565.28    # 432 + 73.271 + 60, up to whole hundredths, at h = G
DATA_WIDTH    = 50.0


def measures(lv, delay_ps=None, last_ps=None, end=None):
    values = {"t_ref": T_REF, "v_end": lv.out_new if end is None else end}
    if delay_ps is not None:
        values["t_first"] = T_REF + delay_ps * PS
        values["t_last"] = T_REF + (delay_ps if last_ps is None else last_ps) * PS
    return values


def judge(values, lv):
    return crosscheck.judge(values, LIMIT, lv, GLITCH)


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

@pytest.mark.parametrize("lv", [FALLING, RISING], ids=["falling", "rising"])
def test_pass(lv):
    assert judge(measures(lv, 70.0), lv) == "pass"
    assert judge(measures(lv, LIMIT - 0.01), lv) == "pass"


@pytest.mark.parametrize("lv", [FALLING, RISING], ids=["falling", "rising"])
def test_late_just_past_limit(lv):
    assert judge(measures(lv, LIMIT + 0.01), lv) == "late"


@pytest.mark.parametrize("lv", [FALLING, RISING], ids=["falling", "rising"])
def test_not_captured_within_glitch_bound(lv):
    toward_new = 1 if lv.out_new > lv.out_old else -1
    inside = lv.out_old + toward_new * 0.9 * GLITCH
    outside = lv.out_old + toward_new * 1.1 * GLITCH
    assert judge(measures(lv, end=inside), lv) == "not captured"
    assert judge(measures(lv, end=lv.out_old), lv) == "not captured"
    assert judge(measures(lv, end=outside), lv) == "late"


@pytest.mark.parametrize("lv", [FALLING, RISING], ids=["falling", "rising"])
def test_late_when_crossings_differ(lv):
    assert judge(measures(lv, 60.0, last_ps=70.0), lv) == "late"
    assert judge(measures(lv, 70.0, last_ps=60.0), lv) == "late"


@pytest.mark.parametrize("lv", [FALLING, RISING], ids=["falling", "rising"])
def test_late_when_end_short_of_half(lv):
    half = (lv.out_old + lv.out_new) / 2
    toward_new = 1 if lv.out_new > lv.out_old else -1
    assert judge(measures(lv, 70.0, end=half - toward_new * 0.01), lv) == "late"
    assert judge(measures(lv, 70.0, end=half + toward_new * 0.01), lv) == "pass"


@pytest.mark.parametrize("shift", [-100.0, 100.0])
def test_bound_counts_from_the_measured_clock_edge(shift):
    # the crossings lie 70 ps and LIMIT + 0.01 ps after a clock edge measured 100 ps away from
    # the deck's reference
    for delay, expected in ((70.0, "pass"), (LIMIT + 0.01, "late")):
        values = measures(FALLING, delay)
        for name in ("t_ref", "t_first", "t_last"):
            values[name] += shift * PS
        assert judge(values, FALLING) == expected


def test_sense_follows_levels():
    # an end at 0.65 V is past 50% for a rising output and within g of the old value
    # for a falling one
    assert judge(measures(RISING, 70.0, end=0.65), RISING) == "pass"
    assert judge(measures(FALLING, 70.0, end=0.65), FALLING) == "not captured"


# ------------------------------------------------------------------
# Batch deck
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    cell = kit.load_catalogue().cell(CELL)
    corner = CornerModels("tt", kit.flavour_of(CELL))
    netlist = kit.write_cut(CELL, tmp_path_factory.mktemp("cut"))
    return cell, corner, netlist


def deck(bench, contour="rise", setup=DECK_SETUP, hold=DECK_HOLD):
    cell, corner, netlist = bench
    return crosscheck.batch_deck(cell, corner, contour, setup, hold, 40.0, 40.0, 66.61,
                                 DECK_GENEROUS, 0.1, netlist)


def pwl(text, source):
    match = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)$", text, re.MULTILINE)
    assert match, f"no PWL source {source}"
    numbers = [float(word) for word in match.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


@pytest.mark.parametrize("contour", ["rise", "fall"])
def test_deck_title_and_sources(bench, contour):
    found = deck(bench, contour)
    text = found.text
    lines = text.splitlines()
    assert lines[0] == template("constraint.sp").splitlines()[0]
    assert lines[0].startswith("* ")
    assert lines[-1] == ".end"
    assert found.reference == pytest.approx(DECK_REF)
    assert found.limit == pytest.approx(LIMIT)
    assert found.trailing
    for source in ("vclk", "vdat"):
        times = [time for time, _ in pwl(text, source)]
        assert times[0] == 0.0
        assert times[-1] == pytest.approx(DECK_STOP * PS, abs=1e-17)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("contour, sense", [("rise", "fall"), ("fall", "rise")])
def test_deck_measures(bench, contour, sense):
    text = deck(bench, contour).text
    assert f".meas tran t_first when v(QN)=0.35 {sense}=1 td=432.000p" in text
    assert f".meas tran t_last when v(QN)=0.35 {sense}=last td=432.000p" in text
    assert ".meas tran v_end find v(QN) at=616.000p" in text
    assert ".meas tran t_ref when v(CLK)=0.35 cross=3" in text
    assert ".tran 2p 617.000p 0 2p" in text
    assert ".options klu" in text
    assert text.index(".tran") < text.index(".meas") < text.index(".control")


@pytest.mark.parametrize("contour", ["rise", "fall"])
def test_deck_at_the_generous_hold_has_no_trailing_edge(bench, contour):
    found = deck(bench, contour, hold=DECK_GENEROUS)
    data = crossings(pwl(found.text, "vdat"), VDD / 2)

    assert not found.trailing
    assert f".tran 2p {DECK_STOP_G:.3f}p 0 2p" in found.text
    assert len(data) == 1
    assert crosscheck.required_values(found, whole=True) == ("v_end", "t_ref", "t_lead",
                                                             "t_slew")


@pytest.mark.parametrize("contour", ["rise", "fall"])
def test_deck_reference_and_data_edges(bench, contour):
    found = deck(bench, contour)
    text, lv = found.text, found.levels
    clock = crossings(pwl(text, "vclk"), VDD / 2)
    assert [direction for _, direction in clock] == [1, -1, 1]
    assert clock[2][0] == pytest.approx(DECK_REF * PS, abs=1e-16)

    # the data starts at its old value at the operating point, so only the pulse crosses 50%
    data = crossings(pwl(text, "vdat"), VDD / 2)
    leading, trailing = data[-2:]
    new_direction = 1 if lv.data_new > lv.data_old else -1
    assert leading == (pytest.approx((DECK_REF - DECK_SETUP) * PS, abs=1e-16), new_direction)
    assert trailing == (pytest.approx((DECK_REF + DECK_HOLD) * PS, abs=1e-16), -new_direction)
    assert len(data) == 2
    assert pwl(text, "vdat")[0] == (0.0, pytest.approx(lv.data_old))


@pytest.mark.parametrize("setup, hold", [(5.0, -5.0), (-5.0, 5.0), (12.0, 12.0)])
def test_pulse_without_new_value(bench, setup, hold):
    # with 50 ps ramps a pulse reaches (s + h) / 50 of the swing: 0, 0 and 24 / 50 = 48%
    with pytest.raises(MeasureError, match="carries no new value"):
        deck(bench, setup=setup, hold=hold)


def test_pulse_just_past_half(bench):
    # s + h = 26 ps reaches 26 / 50 = 52% of the swing
    text = deck(bench, setup=13.0, hold=13.0).text
    assert ".meas tran t_first" in text


# ------------------------------------------------------------------
# One batch run
# ------------------------------------------------------------------

def test_batch_run_at_generous_skews(bench, tmp_path):
    cell, corner, _ = bench
    found = deck(bench, setup=DECK_GENEROUS, hold=DECK_GENEROUS)
    reference, limit, lv = found.reference, found.limit, found.levels
    values = crosscheck.batch_run(found.text, tmp_path / "generous.sp",
                                  crosscheck.required_values(found, whole=True))
    glitch = GLITCH_FRACTION * corner.vdd
    delay = (values["t_first"] - values["t_ref"]) / PS

    assert values["t_ref"] == pytest.approx(reference * PS, abs=0.01 * PS)
    assert values["t_first"] == values["t_last"]
    assert abs(values["v_end"] - lv.out_new) <= glitch
    assert 0 < delay < limit
    assert crosscheck.judge(values, limit, lv, glitch) == "pass"
    assert crosscheck.judge(values, delay - 0.01, lv, glitch) == "late"


# ------------------------------------------------------------------
# the batch deck's own reading of its stimulus
# ------------------------------------------------------------------
def labelled(setup=10.0, hold=325.0, transition=40.0, reference=1000.0):
    ps = 1e-12
    return {"t_ref": reference * ps, "t_lead": (reference - setup) * ps,
            "t_trail": (reference + hold) * ps, "t_slew": transition * ps}


def test_labels_that_match_pass():
    measured = crosscheck.check_labels(labelled(), 10.0, 325.0, 40.0)

    assert measured == pytest.approx({"setup": 10.0, "hold": 325.0, "transition": 40.0})


@pytest.mark.parametrize("name, values", [
    ("setup", labelled(setup=10.06)),
    ("setup", labelled(setup=9.94)),
    ("hold", labelled(hold=325.06)),
    ("transition", labelled(transition=32.0)),
    ("transition", labelled(transition=50.0)),
])
def test_labels_just_past_the_tolerance_fail(name, values):
    with pytest.raises(MeasureError, match=name):
        crosscheck.check_labels(values, 10.0, 325.0, 40.0)


def test_labels_just_inside_the_tolerance_pass():
    crosscheck.check_labels(labelled(setup=10.04, hold=324.96), 10.0, 325.0, 40.0)


def test_hold_of_a_trailing_edge_past_the_window_is_not_read():
    values = labelled()
    del values["t_trail"]
    measured = crosscheck.check_labels(values, 10.0, None, 40.0)

    assert measured == pytest.approx({"setup": 10.0, "transition": 40.0})
