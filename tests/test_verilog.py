# ------------------------------------------------------------------
# test_verilog.py : Verilog models and their reader
# ------------------------------------------------------------------
import re

import pytest
from view_cases import (FLOP, INV, NAND, NOR, XOR, hand_results, three_corners,
                        with_missed_contour, written_tables)

from utcorr import kit
from utcorr.views import verilog
from utcorr.views.model_reader import ModelError, read_model

REFERENCE = {"slew_ps": 40.0, "load_ff": 2.0}


@pytest.fixture(scope="module")
def catalogue():
    return kit.load_catalogue()


@pytest.fixture(scope="module")
def typical():
    return written_tables(three_corners(), "contour")["tt"]


def model(catalogue, tables, cell, reference=REFERENCE):
    return verilog.model_text(catalogue.cell(cell), tables[cell], reference,
                              ["written by test_verilog"])


# ------------------------------------------------------------------
# Hand lookup
# ------------------------------------------------------------------

def test_specparam_by_hand(catalogue):
    tables = written_tables(hand_results(), "contour")["tt"]
    text, _ = model(catalogue, tables, INV, {"slew_ps": 35.0, "load_ff": 2.1})

    # A 35 ps lies in 20..80 ps and Y 2.1 fF in 1.2..2.4 fF, the last interval of each axis
    # w1 = (35 - 20) / 60 = 0.25, w2 = (2.1 - 1.2) / 1.2 = 0.75
    # tt cell_rise corners (20,1.2)=10 (20,2.4)=14 (80,1.2)=22 (80,2.4)=30
    # 0.75*0.25*10 + 0.75*0.75*14 + 0.25*0.25*22 + 0.25*0.75*30
    # = 1.875 + 7.875 + 1.375 + 5.625 = 16.75
    # Swapped axes and cell_fall both give 20.75, twice the value 33.5, ff 13.4 and ss 21.775.
    assert "    specparam tpd_A_Y_rise = 16.750;\n" in text
    assert "// specparams: tt values at input transition 35 ps and load 2.1 fF\n" in text


# ------------------------------------------------------------------
# Models
# ------------------------------------------------------------------

def test_flop_is_driven_from_the_delayed_signals(catalogue, typical):
    text, notes = model(catalogue, typical, FLOP)
    assert notes == []
    assert text.startswith("// ----")
    assert "\n`timescale 1ps/1fs\n`celldefine\nmodule DFFHQNx2_ASAP7_75t_R (CLK, D, QN);\n" \
        in text
    body = ("  always @(posedge delayed_CLK) begin\n"
            "    IQ  <= delayed_D;\n"
            "    IQN <= ~(delayed_D);\n"
            "  end\n")
    assert body in text
    assert "  wire   delayed_CLK;\n  wire   delayed_D;\n" in text
    for edge in ("rise", "fall"):
        word = "posedge" if edge == "rise" else "negedge"
        assert (f"    $setuphold(posedge CLK, {word} D, tsetup_D_{edge}, thold_D_{edge}, "
                f"notifier, , , delayed_CLK, delayed_D);\n") in text
    assert "    (posedge CLK => (QN : D)) = (tpd_CLK_QN_rise, tpd_CLK_QN_fall);\n" in text
    assert text.endswith("endmodule\n`endcelldefine\n")


def test_gate_is_its_function(catalogue, typical):
    text, notes = model(catalogue, typical, NAND)
    assert notes == []
    assert "  assign function_Y = ~(A & B);\n  buf (Y, function_Y);\n" in text
    assert "    (A => Y) = (tpd_A_Y_rise, tpd_A_Y_fall);\n" in text
    assert "    (B => Y) = (tpd_B_Y_rise, tpd_B_Y_fall);\n" in text
    assert "always" not in text and "$setuphold" not in text


def test_arcs_of_both_senses_are_state_dependent_paths(catalogue, typical):
    text, notes = model(catalogue, typical, XOR)
    assert notes == []
    assert "  assign function_Y = (A ^ B);\n  buf (Y, function_Y);\n" in text

    # A 40 ps lies a third into 20..80 ps and Y 2 fF on the grid; the case's arc of A under
    # B == 1'b0 has cell_rise 22.02 at (20, 2) and 23.54 at (80, 2), so 22.527, and the arc
    # under B == 1'b1 starts 5 ps higher
    assert "    specparam tpd_A_Y_rise_B0 = 22.527;\n" in text
    assert "    specparam tpd_A_Y_rise_B1 = 27.527;\n" in text
    for pin, side in (("A", "B"), ("B", "A")):
        for level in (0, 1):
            names = f"tpd_{pin}_Y_rise_{side}{level}, tpd_{pin}_Y_fall_{side}{level}"
            assert f"    if ({side} == 1'b{level}) ({pin} => Y) = ({names});\n" in text
    assert "    (A => Y)" not in text and "tpd_A_Y_rise " not in text


@pytest.mark.parametrize("cell", [FLOP, INV, NAND, NOR, XOR])
def test_reader_takes_what_the_writer_writes(tmp_path, catalogue, typical, cell):
    path, _ = verilog.write_model(catalogue.cell(cell), typical[cell], REFERENCE, [],
                                  tmp_path / "verilog" / f"{cell}.v")
    found = read_model(path)
    entry = catalogue.cell(cell)
    assert found.name == cell
    assert (found.inputs, found.outputs) == (entry.inputs, entry.outputs)
    assert found.reference == REFERENCE
    assert len(found.checks) == (2 if cell == FLOP else 0)
    paths = {FLOP: 1, XOR: 4}.get(cell, len(entry.inputs))
    assert len(found.paths) == paths
    if cell == XOR:
        assert [(path.source, path.condition) for path in found.paths] == [
            ("A", "B == 1'b0"), ("A", "B == 1'b1"), ("B", "A == 1'b0"), ("B", "A == 1'b1")]
    else:
        assert all(path.condition is None for path in found.paths)


@pytest.mark.parametrize("old, new", [
    ("if (B == 1'b0) (A => Y)", "if (~B) (A => Y)"),
    ("if (B == 1'b0) (A => Y)", "if (B == 1'b0 || A == 1'b1) (A => Y)"),
    ("if (B == 1'b0) (A => Y)", "if(B == 1'b0) (A => Y)"),
    ("if (B == 1'b0) (A => Y)", "ifnone (A => Y)"),
])
def test_reader_refuses_other_conditions(tmp_path, catalogue, typical, old, new):
    text, _ = model(catalogue, typical, XOR)
    assert text.count(old) == 1
    path = tmp_path / f"{XOR}.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError, match="is not a specify line the model writer emits"):
        read_model(path)


# ------------------------------------------------------------------
# Contour left out
# ------------------------------------------------------------------

def missed_model(catalogue):
    results = three_corners()
    with_missed_contour(results["tt"][FLOP], "rise")
    return model(catalogue, written_tables(results, "contour")["tt"], FLOP)


def test_missed_contour_leaves_its_checks_out(catalogue):
    text, notes = missed_model(catalogue)
    assert notes == [
        f"{FLOP} D posedge check not written, because setup_rising rise_constraint is left "
        f"out of the library",
        f"{FLOP} D negedge check not written, because hold_rising fall_constraint is left out "
        f"of the library"]
    for note in notes:
        assert f"// {note}\n" in text
    assert "$setuphold" not in text and "tsetup" not in text and "thold" not in text


def test_missed_contour_model_is_clocked_by_a_driven_signal(catalogue):
    text, _ = missed_model(catalogue)
    driven = {"CLK", "D", *re.findall(r"assign (\w+) =", text)}
    for arguments in re.findall(r"\$setuphold\((.*)\);", text):
        driven.update(argument.strip() for argument in arguments.split(",")[-2:])
    clock = re.search(r"always @\(posedge (\w+)\)", text).group(1)
    data = re.search(r"    IQ +<= (\w+);", text).group(1)
    assert {clock, data} <= driven


# ------------------------------------------------------------------
# Reader refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("    (posedge CLK => (QN : D))", "    (posedge CLK *> (QN : D))",
     r"line 36: '    \(posedge CLK \*> .*' is not a specify line the model writer emits"),
    ("  endspecify\n", "    $width(posedge CLK, 10);\n  endspecify\n",
     r"line 39: '    \$width\(posedge CLK, 10\);' is not a specify line"),
    ("notifier, , , delayed_CLK, delayed_D);\n    $setuphold(posedge CLK, negedge",
     "notifier, D, , delayed_CLK, delayed_D);\n    $setuphold(posedge CLK, negedge",
     r"line 37: \$setuphold timestamp_condition 'D' is not written by the model writer"),
    ("    specparam thold_D_fall ", "    specparam thold_D_rise ",
     r"line 35: specparam thold_D_rise is declared twice"),
    ("// specparams: tt values", "// specparams at tt values",
     r"line 6: the header does not state the specparams' input transition and load"),
    ("`endcelldefine\n", "`endcelldefine\n`celldefine\n",
     r"'`celldefine' follows `endcelldefine"),
    ("  reg    IQ;\n", "  reg    IQ;\n  wire   IQ;\n", r"line 17: declares IQ twice"),
    ("  input  D;\n", "", r"line 1: declares ports \['CLK', 'QN'\], the module line lists"),
])
def test_reader_refuses(tmp_path, catalogue, typical, old, new, message):
    text, _ = model(catalogue, typical, FLOP)
    assert text.count(old) == 1
    path = tmp_path / f"{FLOP}.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message) as caught:
        read_model(path)
    assert str(path) in str(caught.value)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        read_model(tmp_path / f"{FLOP}.v")
