# ------------------------------------------------------------------
# test_sdf.py : SDF writer of the harness
# ------------------------------------------------------------------
import pytest
from view_cases import (FLOP, INV, XOR, hand_results, line_of, three_corners, triples,
                        with_missed_contour, written_tables)

from utcorr import kit
from utcorr.views import harness as harnesses
from utcorr.views import sdf
from utcorr.views.sdf import ViewError

HAND_HARNESS = """\
[design]
name    = "hand"
verilog = "hand.v"

[[instance]]
name    = "u_flop"
cell    = "DFFHQNx2_ASAP7_75t_R"
slew_ps = {CLK = 70, D = 130}
load_ff = {QN = 3.0}

[[instance]]
name    = "u_inverter"
cell    = "INVx1_ASAP7_75t_R"
slew_ps = {A = 65}
load_ff = {Y = 1.5}
"""


@pytest.fixture(scope="module")
def catalogue():
    return kit.load_catalogue()


@pytest.fixture
def harness(tmp_path, catalogue):
    path = tmp_path / "hand.toml"
    path.write_text(HAND_HARNESS)
    return harnesses.read_harness(path, catalogue)


# ------------------------------------------------------------------
# Hand lookups
# ------------------------------------------------------------------

def test_iopath_by_hand(harness, catalogue):
    text, _ = sdf.sdf_text(harness, written_tables(hand_results(), "contour"), catalogue)

    # A 65 ps lies in 20..80 ps and Y 1.5 fF in 1.2..2.4 fF, the last interval of each axis
    # w1 = (65 - 20) / 60 = 0.75, w2 = (1.5 - 1.2) / 1.2 = 0.25
    # cell_rise corners (20,1.2)=10 (20,2.4)=14 (80,1.2)=22 (80,2.4)=30
    # 0.25*0.75*10 + 0.25*0.25*14 + 0.75*0.75*22 + 0.75*0.25*30
    # = 1.875 + 0.875 + 12.375 + 5.625 = 20.75
    # cell_fall corners 13 18 26 35
    # 0.1875*13 + 0.0625*18 + 0.5625*26 + 0.1875*35 = 2.4375 + 1.125 + 14.625 + 6.5625 = 24.75
    # ff 0.8 and ss 1.3 times tt: rise 16.6:20.75:26.975, fall 19.8:24.75:32.175
    # Swapped axes give a rise of 16.75, and twice the value 41.5.
    assert line_of(text, "(IOPATH A Y") \
        == "        (IOPATH A Y (16.600:20.750:26.975) (19.800:24.750:32.175))"


def test_setuphold_by_hand(harness, catalogue):
    text, _ = sdf.sdf_text(harness, written_tables(hand_results(), "contour"), catalogue)

    # D 130 ps and CLK 70 ps lie in 40..160 ps, the last interval of each axis
    # w1 = (130 - 40) / 120 = 0.75 (data), w2 = (70 - 40) / 120 = 0.25 (clock)
    # setup_rising rise_constraint corners (40,40)=11 (40,160)=7 (160,40)=23 (160,160)=15
    # 0.25*0.75*11 + 0.25*0.25*7 + 0.75*0.75*23 + 0.75*0.25*15
    # = 2.0625 + 0.4375 + 12.9375 + 2.8125 = 18.25
    # hold_rising rise_constraint corners -3 2 -9 -4
    # 0.1875*(-3) + 0.0625*2 + 0.5625*(-9) + 0.1875*(-4) = -0.5625 + 0.125 - 5.0625 - 0.75 = -6.25
    # ff 0.8 and ss 1.3 times tt: setup 14.6:18.25:23.725, hold -5:-6.25:-8.125
    # Swapped axes give a setup of 10.25, twice the value 36.5, and the negedge D setup
    # (fall_constraint of the committed case) 7.125.
    assert line_of(text, "(SETUPHOLD (posedge D)") \
        == ("      (SETUPHOLD (posedge D) (posedge CLK) (14.600:18.250:23.725) "
            "(-5.000:-6.250:-8.125))")


XOR_HARNESS = """\
[design]
name    = "hand"
verilog = "hand.v"

[[instance]]
name    = "u_xor"
cell    = "XOR2xp5_ASAP7_75t_R"
slew_ps = {A = 50, B = 35}
load_ff = {Y = 1.25}
"""


def test_conditional_iopaths_by_hand(tmp_path, catalogue):
    path = tmp_path / "hand.toml"
    path.write_text(XOR_HARNESS)
    harness = harnesses.read_harness(path, catalogue)
    text, notes = sdf.sdf_text(harness, written_tables(three_corners(), "contour"), catalogue)
    assert notes == []

    # the case's arc of A under B == 1'b0 has cell_rise 16 + 1.5 i + 2.25 j + 0.01 i j on
    # 5, 20, 80 ps by 0.5, 1, 2, 4 fF; A 50 ps gives w1 = 0.5 and Y 1.25 fF w2 = 0.25
    # corners (20,1)=19.76 (20,2)=22.02 (80,1)=21.27 (80,2)=23.54
    # 0.375*19.76 + 0.125*22.02 + 0.375*21.27 + 0.125*23.54 = 21.08125
    # Its cell_fall starts 10 ps higher, and the arc under B == 1'b1 5 ps higher than each.
    lines = [line.strip() for line in text.splitlines() if "IOPATH" in line]
    assert [line[:line.index(" Y (") + 2] for line in lines] == [
        "(COND B == 1'b0 (IOPATH A Y", "(COND B == 1'b1 (IOPATH A Y",
        "(COND A == 1'b0 (IOPATH B Y", "(COND A == 1'b1 (IOPATH B Y"]
    assert all(line.endswith("))") for line in lines)
    for line, rise in zip(lines[:2], (21.08125, 26.08125)):
        (fast, typical, slow), (fall_fast, fall_typical, fall_slow) = triples(line)
        assert (fast, typical, slow) == (pytest.approx(0.8 * rise, abs=6e-4),
                                         pytest.approx(rise, abs=6e-4),
                                         pytest.approx(1.3 * rise, abs=6e-4))
        assert fall_typical == pytest.approx(rise + 10, abs=6e-4)


def test_condition_on_a_clocked_arc_is_refused(harness, catalogue):
    tables = written_tables(three_corners(), "contour")
    for corner in tables:
        flop = tables[corner][FLOP]
        for key in [key for key in flop if key[2] == "rising_edge"]:
            flop[(*key[:4], "CLK == 1'b1")] = flop.pop(key)
    with pytest.raises(ViewError, match=r"the CLK to QN rising_edge arc has the sdf_cond "
                                        r"\"CLK == 1'b1\", and only gate arcs carry one"):
        sdf.sdf_text(harness, tables, catalogue)


# ------------------------------------------------------------------
# File
# ------------------------------------------------------------------

def test_header_and_triple_order(harness, catalogue):
    assert sdf.SDF_CORNERS == ("ff", "tt", "ss")
    text, notes = sdf.sdf_text(harness, written_tables(three_corners(), "independent"),
                               catalogue)
    assert notes == []
    assert "  (TIMESCALE 1ps)\n" in text
    assert '  (DESIGN "hand")\n' in text
    voltages = ":".join(f"{kit.CORNERS[corner].vdd:.2f}" for corner in ("ff", "tt", "ss"))
    assert f"  (VOLTAGE {voltages})\n" in text
    assert "  (TEMPERATURE 0:25:100)\n" in text
    assert '    (CELLTYPE "DFFHQNx2_ASAP7_75t_R")\n    (INSTANCE u_flop)\n' in text
    assert line_of(text, "(IOPATH (posedge CLK)").startswith("        (IOPATH (posedge CLK) QN (")
    assert line_of(text, "(SETUPHOLD (negedge D)").startswith(
        "      (SETUPHOLD (negedge D) (posedge CLK) (")


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_results_lacking_a_corner_are_refused(harness, catalogue, corner):
    tables = written_tables(three_corners(), "contour")
    del tables[corner]
    with pytest.raises(ViewError, match=rf"SDF triples of {FLOP} need .* no results at {corner}"):
        sdf.sdf_text(harness, tables, catalogue)


def test_cell_lacking_at_one_corner_is_refused(harness, catalogue):
    tables = written_tables(three_corners(), "contour")
    del tables["ss"][INV]
    with pytest.raises(ViewError, match=rf"SDF triples of {INV} need .* no results at ss"):
        sdf.sdf_text(harness, tables, catalogue)


def test_write_sdf_makes_its_folder(tmp_path, harness, catalogue):
    path, notes = sdf.write_sdf(harness, written_tables(three_corners(), "contour"),
                                catalogue, tmp_path / "sdf" / "hand.sdf")
    assert path.read_text().startswith('(DELAYFILE\n  (SDFVERSION "3.0")\n')
    assert notes == []


# ------------------------------------------------------------------
# Contour left out
# ------------------------------------------------------------------

def test_missed_contour_leaves_its_checks_out(harness, catalogue):
    # The record is placed at every corner, so the tables of the three corners agree.
    results = three_corners()
    for corner in results:
        with_missed_contour(results[corner][FLOP], "rise")
    text, notes = sdf.sdf_text(harness, written_tables(results, "contour"), catalogue)

    # the rise contour feeds the posedge D setup and the negedge D hold
    assert notes == [
        f"{FLOP} D posedge check not written, because setup_rising rise_constraint is left "
        f"out of the library",
        f"{FLOP} D negedge check not written, because hold_rising fall_constraint is left out "
        f"of the library"]
    assert "SETUPHOLD" not in text and "TIMINGCHECK" not in text
    assert "(IOPATH (posedge CLK) QN" in text


def test_missed_contour_traced_at_tt_only(harness, catalogue):
    results = three_corners()
    with_missed_contour(results["tt"][FLOP], "fall")
    text, notes = sdf.sdf_text(harness, written_tables(results, "contour"), catalogue)
    assert len(notes) == 2
    assert "SETUPHOLD" not in text
