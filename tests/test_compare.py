# ------------------------------------------------------------------
# test_compare.py : SDF and Verilog views against the written Liberty
# ------------------------------------------------------------------
import re

import pytest
from view_cases import (CELLS, CI, FLOP, HARNESS, INV, NAND, NOR, SCALES, XOR, line_of,
                        three_corners, triples, with_missed_contour, written_build)

from utcorr import kit
from utcorr.cli import load_config
from utcorr.views import compare, liberty
from utcorr.views import harness as harnesses
from utcorr.views.compare import Verdict, ViewError

VARIANTS       = ("contour", "independent")
SPECPARAMS     = {FLOP: 6, INV: 2, NAND: 4, NOR: 4, XOR: 8}
LIBERTY_TRIPLE = re.compile(r"Liberty (?:gives )?\((-?[\d.]+):(-?[\d.]+):(-?[\d.]+)\)")
VOLTAGES       = {corner: f"{kit.CORNERS[corner].vdd:.2f}" for corner in ("ff", "tt", "ss")}


@pytest.fixture(scope="module")
def catalogue():
    return kit.load_catalogue()


@pytest.fixture(scope="module")
def harness(catalogue):
    return harnesses.read_harness(HARNESS, catalogue)


@pytest.fixture(scope="module")
def reference():
    views = load_config(CI)["run"]["views"]
    return {"slew_ps": views["model_slew_ps"], "load_ff": views["model_load_ff"]}


def read_libraries(build, variant):
    return {corner: compare.read_liberty(
        [build / "lib" / f"{liberty.library_name(variant, corner)}.lib",
         build / "lib" / f"{liberty.library_name('comb', corner)}.lib"]) for corner in SCALES}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return written_build(tmp_path_factory.mktemp("views") / "build")


@pytest.fixture(scope="module")
def libraries(build):
    return {variant: read_libraries(build, variant) for variant in VARIANTS}


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

def sdf_text(build, variant="contour"):
    return (build / "sdf" / f"harness_{variant}.sdf").read_text()


def model_text(build, cell=FLOP, variant="contour"):
    return (build / "verilog" / variant / f"{cell}.v").read_text()


def edited(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def dropped(text, start):
    return edited(text, line_of(text, start) + "\n", "")


def edited_in(text, instance, old, new):
    """The text with one edit inside the CELL group of one instance."""
    start = text.index(f"(INSTANCE {instance})")
    end = text.find("(CELL", start)
    end = len(text) if end < 0 else end
    return text[:start] + edited(text[start:end], old, new) + text[end:]


def dropped_in(text, instance, start):
    begin = text.index(f"(INSTANCE {instance})")
    end = text.find("(CELL", begin)
    end = len(text) if end < 0 else end
    return edited_in(text, instance, line_of(text[begin:end], start) + "\n", "")


def judge_sdf(tmp_path, text, harness, libraries, catalogue, variant="contour"):
    path = tmp_path / f"harness_{variant}.sdf"
    path.write_text(text)
    return compare.compare_sdf(path, harness, libraries[variant], catalogue)


def judge_model(tmp_path, text, libraries, catalogue, reference, cell=FLOP, variant="contour"):
    path = tmp_path / f"{cell}.v"
    path.write_text(text)
    return compare.compare_model(path, libraries[variant]["tt"][cell], catalogue.cell(cell),
                                 reference)


def failure(verdict, *parts):
    """The first failure that holds every part."""
    found = [message for message in verdict.failures if all(part in message for part in parts)]
    assert found, verdict.failures
    return found[0]


def liberty_triple(message):
    return tuple(float(value) for value in LIBERTY_TRIPLE.search(message).groups())


# ------------------------------------------------------------------
# Clean views
# ------------------------------------------------------------------

@pytest.mark.parametrize("variant", VARIANTS)
def test_clean_views_pass(build, harness, libraries, catalogue, reference, variant):
    verdict = Verdict()
    for corner in SCALES:
        compare.check_catalogue(libraries[variant][corner], catalogue, verdict, corner)
    assert verdict.failures == []

    path = build / "sdf" / f"harness_{variant}.sdf"
    verdict = compare.compare_sdf(path, harness, libraries[variant], catalogue)
    assert (verdict.failures, verdict.notes) == ([], [])
    # rise and fall of ten IOPATHs (four under COND), setup and hold of two checks
    assert verdict.compared == 24
    assert verdict.worst_ps <= compare.TOLERANCE_PS

    for cell in CELLS:
        verdict = compare.compare_model(build / "verilog" / variant / f"{cell}.v",
                                        libraries[variant]["tt"][cell], catalogue.cell(cell),
                                        reference)
        assert (verdict.failures, verdict.notes) == ([], [])
        assert verdict.compared == SPECPARAMS[cell]


# ------------------------------------------------------------------
# SDF values
# ------------------------------------------------------------------

@pytest.mark.parametrize("start, position, order, arc", [
    ("(IOPATH (posedge CLK) QN", 0, "FF:SS:TT",
     "IOPATH CLK to QN rise (Liberty rising_edge cell_rise)"),
    ("(SETUPHOLD (negedge D)", 1, "SS:TT:FF",
     "pin D SETUPHOLD (negedge D) (posedge CLK) hold (Liberty hold_rising fall_constraint)"),
])
def test_triple_in_another_order(tmp_path, build, harness, libraries, catalogue, start,
                                 position, order, arc):
    text = sdf_text(build)
    line = line_of(text, start)
    written = dict(zip(("FF", "TT", "SS"), re.findall(r"\(([-\d.:]+)\)", line)[position]
                       .split(":")))
    old = ":".join(written[corner] for corner in ("FF", "TT", "SS"))
    new = ":".join(written[corner] for corner in order.split(":"))
    verdict = judge_sdf(tmp_path, edited(text, line, line.replace(f"({old})", f"({new})")),
                        harness, libraries, catalogue)

    shown = ":".join(f"{float(written[corner]):.4f}" for corner in order.split(":"))
    message = failure(verdict, f"u_dffhqnx2 ({FLOP}) {arc}: triple in {order} order ({shown})",
                      "as FF:TT:SS")
    assert liberty_triple(message) == pytest.approx(triples(f"({old})")[0], abs=1e-3)
    assert len(verdict.failures) == 1


@pytest.mark.parametrize("shift, fails", [(0.011, True), (-0.011, True), (0.009, False),
                                          (-0.009, False)])
def test_sdf_value_bound(tmp_path, build, harness, libraries, catalogue, shift, fails):
    text = sdf_text(build)
    line = line_of(text, "(SETUPHOLD (posedge D)")
    setup, hold = re.findall(r"\(([-\d.:]+)\)", line)[:2]
    fast, typical, slow = hold.split(":")
    moved = f"{float(typical) + shift:.3f}"
    verdict = judge_sdf(tmp_path, edited(text, line, line.replace(
        f"({hold})", f"({fast}:{moved}:{slow})")), harness, libraries, catalogue)

    assert bool(verdict.failures) == fails
    assert verdict.worst_ps == pytest.approx(abs(shift), abs=6e-4)
    if fails:
        message = failure(verdict, f"({FLOP}) pin D SETUPHOLD (posedge D) (posedge CLK) hold "
                          f"(Liberty hold_rising rise_constraint): triple ({float(fast):.4f}:"
                          f"{float(moved):.4f}:{float(slow):.4f}) against Liberty")
        assert liberty_triple(message)[1] == pytest.approx(float(typical), abs=6e-4)
        assert re.search(r"as FF:TT:SS, tt 0\.01(0[5-9]|1[0-5]) ps apart$", message)
        assert verdict.worst_what in message


# ------------------------------------------------------------------
# SDF entries and header
# ------------------------------------------------------------------

@pytest.mark.parametrize("edit, parts", [
    (lambda text: edited(text, "(SETUPHOLD (posedge D) (posedge CLK)",
                         "(SETUPHOLD (posedge D) (negedge CLK)"),
     [f"u_dffhqnx2 ({FLOP}) pin D SETUPHOLD (posedge D) (negedge CLK): reference event "
      f"negedge CLK, the Liberty setup_rising and the catalogue give posedge and posedge"]),
    (lambda text: edited(text, "(IOPATH (posedge CLK) QN", "(IOPATH (negedge CLK) QN"),
     [f"u_dffhqnx2 ({FLOP}) IOPATH CLK to QN: source edge negedge, the Liberty arc is "
      f"rising_edge and the catalogue's reference edge is rise"]),
    (lambda text: edited_in(text, "u_nand2xp5", "(IOPATH B Y (", "(IOPATH (posedge B) Y ("),
     ["u_nand2xp5 (NAND2xp5_ASAP7_75t_R) IOPATH B to Y: source edge posedge, the Liberty arc is "
      "combinational"]),
    (lambda text: dropped(text, "(SETUPHOLD (negedge D)"),
     [f"u_dffhqnx2 ({FLOP}): no SETUPHOLD (negedge D) for the Liberty checks of D against "
      f"CLK"]),
    (lambda text: dropped_in(text, "u_nand2xp5", "(IOPATH B Y"),
     ["u_nand2xp5 (NAND2xp5_ASAP7_75t_R): no IOPATH for the Liberty arc B to Y"]),
    (lambda text: edited(text, "(VOLTAGE {ff}:{tt}:{ss})".format(**VOLTAGES),
                         "(VOLTAGE {ss}:{tt}:{ff})".format(**VOLTAGES)),
     ["VOLTAGE 0.63:0.7:0.77 is not the corners 0.77:0.7:0.63 in FF:TT:SS order"]),
    (lambda text: edited(text, "(TIMESCALE 1ps)", "(TIMESCALE 1ns)"),
     ["TIMESCALE '1ns', not 1ps"]),
], ids=["reference edge", "iopath edge", "gate edge", "missing setuphold", "missing iopath",
        "voltage order", "timescale"])
def test_broken_sdf_fails(tmp_path, build, harness, libraries, catalogue, edit, parts):
    verdict = judge_sdf(tmp_path, edit(sdf_text(build)), harness, libraries, catalogue)
    for part in parts:
        failure(verdict, str(tmp_path), part)


def test_incremental_delay_fails(tmp_path, build, harness, libraries, catalogue):
    text = sdf_text(build).replace("(ABSOLUTE", "(INCREMENT", 1)
    verdict = judge_sdf(tmp_path, text, harness, libraries, catalogue)
    failure(verdict, str(tmp_path), "IOPATH CLK to QN: an INCREMENT delay; the writer gives "
                                    "ABSOLUTE values")


def test_condition_on_the_data_port_fails(tmp_path, build, harness, libraries, catalogue):
    # sdf-timing keeps one COND for the whole file, so the file text is searched
    text = sdf_text(build).replace("(SETUPHOLD (posedge D) (posedge CLK)",
                                   "(SETUPHOLD (COND CLK (posedge D)) (posedge CLK)", 1)
    with pytest.raises(ViewError, match=r"line \d+: a COND that holds no IOPATH"):
        judge_sdf(tmp_path, text, harness, libraries, catalogue)


# ------------------------------------------------------------------
# Conditions of the arcs of both senses
# ------------------------------------------------------------------
XOR_LOW  = "(COND B == 1'b0 (IOPATH A Y"
XOR_HIGH = "(COND B == 1'b1 (IOPATH A Y"
LOW_COND, HIGH_COND = '"B == 1\'b0"', '"B == 1\'b1"'


def swapped_conditions(text, low, high):
    return edited(edited(text, low, "SWAPPED"), high, low).replace("SWAPPED", high)


def test_conditions_of_the_xor_are_read_back(build):
    _, entries = compare.read_sdf(build / "sdf" / "harness_contour.sdf")
    found = [(entry["from_pin"], entry["condition"]) for _, instance, entry in entries
             if instance == "u_xor2xp5"]
    assert found == [("A", "B == 1'b0"), ("A", "B == 1'b1"), ("B", "A == 1'b0"),
                     ("B", "A == 1'b1")]
    assert all(entry["condition"] == "" for _, instance, entry in entries
               if instance != "u_xor2xp5" and entry["type"] == "iopath")


def test_swapped_conditions_fail(tmp_path, build, harness, libraries, catalogue):
    text = swapped_conditions(sdf_text(build), XOR_LOW, XOR_HIGH)
    verdict = judge_sdf(tmp_path, text, harness, libraries, catalogue)
    failure(verdict, f"u_xor2xp5 ({XOR}) IOPATH A to Y COND B == 1'b0 rise: the values are "
                     f"those of the Liberty arc under sdf_cond {HIGH_COND}, not of the COND's "
                     f"{LOW_COND}; the conditions are swapped")
    failure(verdict, f"IOPATH A to Y COND B == 1'b1 fall: the values are those of the Liberty "
                     f"arc under sdf_cond {LOW_COND}")


@pytest.mark.parametrize("old, new, parts", [
    (XOR_LOW, "(COND ~B (IOPATH A Y",
     [f"IOPATH A to Y COND ~B: condition '~B', the Liberty arcs from A to Y carry the sdf_cond "
      f"{LOW_COND}, {HIGH_COND}",
      f"({XOR}): no IOPATH for the Liberty arc A to Y under sdf_cond {LOW_COND}"]),
    (XOR_LOW, "(COND A == 1'b0 (IOPATH A Y",
     [f"IOPATH A to Y COND A == 1'b0: condition {chr(34)}A == 1'b0{chr(34)}, the Liberty arcs"]),
    (XOR_LOW, "(COND B == 1'b0 && A == 1'b1 (IOPATH A Y", ["the Liberty arcs from A to Y carry"]),
], ids=["another form", "another pin", "another state"])
def test_condition_other_than_the_sdf_cond_fails(tmp_path, build, harness, libraries,
                                                 catalogue, old, new, parts):
    verdict = judge_sdf(tmp_path, edited(sdf_text(build), old, new), harness, libraries,
                        catalogue)
    for part in parts:
        failure(verdict, part)


def test_condition_left_out_fails(tmp_path, build, harness, libraries, catalogue):
    line = line_of(sdf_text(build), XOR_LOW)
    bare = line.replace(XOR_LOW, "(IOPATH A Y")[:-1]
    verdict = judge_sdf(tmp_path, edited(sdf_text(build), line, bare), harness, libraries,
                        catalogue)
    failure(verdict, f"u_xor2xp5 ({XOR}) IOPATH A to Y: condition none, the Liberty arcs from "
                     f"A to Y carry the sdf_cond {LOW_COND}, {HIGH_COND}")


def test_condition_on_an_unconditional_arc_fails(tmp_path, build, harness, libraries,
                                                 catalogue):
    text = sdf_text(build)
    start = text.index("(INSTANCE u_nand2xp5)")
    line = line_of(text[start:text.index("(CELL", start)], "(IOPATH A Y")
    verdict = judge_sdf(tmp_path, edited(text, line, line.replace(
        "(IOPATH A Y", "(COND B == 1'b1 (IOPATH A Y") + ")"), harness, libraries, catalogue)
    failure(verdict, f"u_nand2xp5 (NAND2xp5_ASAP7_75t_R) IOPATH A to Y COND B == 1'b1: "
                     f"condition {HIGH_COND}, the Liberty arcs from A to Y carry the sdf_cond "
                     f"none")


@pytest.mark.parametrize("old, new, message", [
    ("(COND B == 1'b0 (IOPATH A Y", "(CONDELSE (IOPATH A Y", "a CONDELSE"),
    ("(COND B == 1'b0 (IOPATH A Y", "(COND (IOPATH A Y", "a COND that is not one condition"),
    ("(SETUPHOLD (posedge D) (posedge CLK)", "(COND CLK == 1'b1 (SETUPHOLD (posedge D) "
     "(posedge CLK)", "a COND that holds no IOPATH"),
], ids=["condelse", "empty", "around a check"])
def test_other_conditions_fail(tmp_path, build, harness, libraries, catalogue, old, new,
                               message):
    with pytest.raises(ViewError, match=rf"line \d+: {message}"):
        judge_sdf(tmp_path, edited(sdf_text(build), old, new), harness, libraries, catalogue)


def test_right_if_of_the_model_passes(build, libraries, catalogue, reference):
    verdict = compare.compare_model(build / "verilog" / "contour" / f"{XOR}.v",
                                    libraries["contour"]["tt"][XOR], catalogue.cell(XOR),
                                    reference)
    assert verdict.failures == []
    assert verdict.compared == SPECPARAMS[XOR]


@pytest.mark.parametrize("edit, parts", [
    (lambda text: swapped_conditions(text, "if (B == 1'b0) (A => Y)", "if (B == 1'b1) (A => Y)"),
     ["path A to Y if (B == 1'b1): rise delay tpd_A_Y_rise_B0, the arc's specparam is "
      "tpd_A_Y_rise_B1",
      "path A to Y if (B == 1'b0): fall delay tpd_A_Y_fall_B1, the arc's specparam is "
      "tpd_A_Y_fall_B0"]),
    (lambda text: edited(text, "if (B == 1'b0) (A => Y)", "(A => Y)"),
     [f"path A to Y: condition none, the Liberty arcs from A to Y carry the sdf_cond "
      f"{LOW_COND}, {HIGH_COND}",
      f"no path for the Liberty arc A to Y under sdf_cond {LOW_COND}"]),
    (lambda text: edited(text, "if (B == 1'b0) (A => Y)", "if (A == 1'b0) (A => Y)"),
     [f"path A to Y if (A == 1'b0): condition {chr(34)}A == 1'b0{chr(34)}, the Liberty arcs"]),
], ids=["swapped", "left out", "another pin"])
def test_wrong_if_of_the_model_fails(tmp_path, build, libraries, catalogue, reference, edit,
                                     parts):
    verdict = judge_model(tmp_path, edit(model_text(build, XOR)), libraries, catalogue,
                          reference, cell=XOR)
    for part in parts:
        failure(verdict, part)


def test_if_on_an_unconditional_path_fails(tmp_path, build, libraries, catalogue, reference):
    text = edited(model_text(build, NAND), "    (A => Y)", "    if (B == 1'b1) (A => Y)")
    verdict = judge_model(tmp_path, text, libraries, catalogue, reference, cell=NAND)
    failure(verdict, f"path A to Y if (B == 1'b1): condition {HIGH_COND}, the Liberty arcs from "
                     f"A to Y carry the sdf_cond none")


def test_missing_sdf_file(tmp_path, harness, libraries, catalogue):
    path = tmp_path / "harness_contour.sdf"
    with pytest.raises(ViewError, match=rf"SDF {path}: cannot be read"):
        compare.compare_sdf(path, harness, libraries["contour"], catalogue)


@pytest.mark.parametrize("edit", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("(IOPATH", "(IOPTH", 1),
    lambda text: text.replace("(TIMINGCHECK", "(TIMINGCHECK (", 1),
    lambda text: "",
], ids=["truncated", "keyword", "parenthesis", "empty"])
def test_garbled_sdf_file(tmp_path, build, harness, libraries, catalogue, edit):
    path = tmp_path / "harness_contour.sdf"
    path.write_text(edit(sdf_text(build)))
    with pytest.raises(ViewError, match=rf"SDF {path}: cannot be parsed"):
        compare.compare_sdf(path, harness, libraries["contour"], catalogue)


# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

@pytest.mark.parametrize("shift, fails", [(0.011, True), (-0.011, True), (0.009, False)])
def test_specparam_bound(tmp_path, build, libraries, catalogue, reference, shift, fails):
    text = model_text(build)
    line = line_of(text, "specparam tsetup_D_rise")
    written = line.split("= ")[1].rstrip(";")
    moved = f"{float(written) + shift:.3f}"
    verdict = judge_model(tmp_path, edited(text, line, line.replace(written, moved)), libraries,
                          catalogue, reference)

    assert bool(verdict.failures) == fails
    if fails:
        message = failure(verdict, f"{FLOP} pin D arc CLK setup_rising rise_constraint "
                          f"specparam tsetup_D_rise: written {float(moved):.4f} ps, Liberty ")
        liberty_value = float(re.search(r"Liberty (-?[\d.]+) ps", message).group(1))
        assert liberty_value == pytest.approx(float(written), abs=6e-4)


@pytest.mark.parametrize("old, new, parts", [
    ("$setuphold(posedge CLK, posedge D,", "$setuphold(posedge D, posedge CLK,",
     [f"{FLOP} pin D arc CLK setup_rising and hold_rising: $setuphold(posedge D, posedge CLK, "
      f"...) gives the reference event posedge D, which is not the related pin's edge posedge "
      f"CLK; reference and data are swapped"]),
    ("$setuphold(posedge CLK, negedge D,", "$setuphold(negedge CLK, negedge D,",
     [f"{FLOP} pin D arc CLK setup_rising and hold_rising $setuphold(negedge CLK, negedge D, "
      f"...): reference event negedge CLK, the Liberty setup_rising and the catalogue give "
      f"posedge and posedge"]),
    ("thold_D_rise, notifier, , , delayed_CLK, delayed_D);", "thold_D_rise, notifier);",
     [f"{FLOP} pin D arc CLK setup_rising and hold_rising $setuphold(posedge CLK, posedge D, "
      f"...): no delayed_reference signal", "no delayed_data signal"]),
    ("always @(posedge delayed_CLK)", "always @(posedge CLK)",
     [f"{FLOP}.v line 20: the state is clocked by CLK, not by delayed_CLK, the delayed "
      f"reference of the checks"]),
    ("    IQ  <= delayed_D;", "    IQ  <= D;",
     [f"{FLOP}.v line 20: IQ takes D and not the delayed data delayed_D"]),
    ("    specparam thold_D_fall    = ", "    specparam thold_D_other   = ",
     [f"{FLOP}.v: no specparam thold_D_fall for the Liberty hold_rising fall_constraint of D "
      f"from CLK", f"{FLOP}.v line 36: specparam thold_D_other has no Liberty entry"]),
    ("    specparam tsetup_D_rise ", "    specparam tsetup_D_x       = 1.000;\n"
     "    specparam tsetup_D_rise ",
     [f"{FLOP}.v line 33: specparam tsetup_D_x has no Liberty entry"]),
], ids=["swapped", "reference edge", "five arguments", "undelayed clock", "undelayed data",
        "renamed specparam", "extra specparam"])
def test_broken_model_fails(tmp_path, build, libraries, catalogue, reference, old, new, parts):
    verdict = judge_model(tmp_path, edited(model_text(build), old, new), libraries, catalogue,
                          reference)
    for part in parts:
        failure(verdict, str(tmp_path), part)


@pytest.mark.parametrize("old, new, part", [
    ("  always @(notifier) begin\n    IQ  <= 1'bx;\n    IQN <= 1'bx;\n  end\n", "",
     "no always block on notifier sets the state IQ, IQN to x"),
    ("  reg    notifier;\n", "", "notifier notifier is not a declared reg"),
    ("notifier, , , delayed_CLK, delayed_D);\n    $setuphold(posedge CLK, negedge",
     "notifier, , , delayed_D, delayed_CLK);\n    $setuphold(posedge CLK, negedge",
     "CLK is delayed as delayed_CLK here and as delayed_D in another check"),
], ids=["no notifier block", "undeclared notifier", "delayed signals swapped"])
def test_broken_notifier_or_delayed_signals_fail(tmp_path, build, libraries, catalogue,
                                                 reference, old, new, part):
    verdict = judge_model(tmp_path, edited(model_text(build), old, new), libraries, catalogue,
                          reference)
    failure(verdict, str(tmp_path), part)


def test_missing_specparam(tmp_path, build, libraries, catalogue, reference):
    verdict = judge_model(tmp_path, dropped(model_text(build), "specparam thold_D_fall"),
                          libraries, catalogue, reference)
    failure(verdict, f"{FLOP}.v: no specparam thold_D_fall for the Liberty hold_rising "
                     f"fall_constraint of D from CLK")


def test_unknown_specify_line_is_named(tmp_path, build, libraries, catalogue, reference):
    text = model_text(build)
    line = line_of(text, "(posedge CLK => (QN : D))")
    number = text.splitlines().index(line) + 1
    verdict = judge_model(tmp_path, edited(text, "=> (QN", "*> (QN"), libraries, catalogue,
                          reference)
    assert verdict.failures == [
        f"model {tmp_path / FLOP}.v line {number}: {line.replace('=> (QN', '*> (QN')!r} is not "
        f"a specify line the model writer emits"]


def test_missing_model_file(tmp_path, libraries, catalogue, reference):
    verdict = compare.compare_model(tmp_path / f"{FLOP}.v", libraries["contour"]["tt"][FLOP],
                                    catalogue.cell(FLOP), reference)
    assert verdict.failures == [f"model {tmp_path / FLOP}.v: cannot be read (No such file or "
                                f"directory)"]


# ------------------------------------------------------------------
# Liberty against the catalogue
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, parts", [
    ("timing_type : setup_rising;", "timing_type : setup_falling;",
     [f"{FLOP} pin D arc CLK setup_falling rise_constraint: reference CLK fall, the catalogue "
      f"gives CLK rise"]),
    ('clocked_on : "CLK";', 'clocked_on : "!CLK";',
     [f"{FLOP}: ff clocked_on '!CLK', the catalogue gives 'CLK'"]),
])
def test_liberty_against_the_catalogue(tmp_path, build, catalogue, old, new, parts):
    path = tmp_path / "utcorr_seq_tt.lib"
    path.write_text(edited((build / "lib" / "utcorr_seq_tt.lib").read_text(), old, new))
    verdict = Verdict()
    compare.check_catalogue(compare.read_liberty([path]), catalogue, verdict, "Liberty tt")
    failure(verdict, "Liberty tt", *parts)


# ------------------------------------------------------------------
# Worst difference
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_is_the_larger(order):
    verdict = Verdict()
    for what, difference in [("small", 0.003), ("large", 0.007)][::order]:
        verdict.value(what, 10.0 + difference, 10.0)
    assert (verdict.worst_ps, verdict.worst_what) == (pytest.approx(0.007), "large")
    assert (verdict.compared, verdict.failures) == (2, [])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_triple_is_the_larger(order):
    verdict = Verdict()
    expected = {"ff": 8.0, "tt": 10.0, "ss": 13.0}
    for what, written in [("small", (8.004, 10.0, 13.0)), ("large", (8.0, 10.0, 13.02))][::order]:
        compare.judge_triple(verdict, what, written, expected)
    assert (verdict.worst_ps, verdict.worst_what) == (pytest.approx(0.02), "large")
    assert verdict.failures == ["large: triple (8.0000:10.0000:13.0200) against Liberty "
                                "(8.0000:10.0000:13.0000) as FF:TT:SS, ss 0.0200 ps apart"]


# ------------------------------------------------------------------
# Contour left out
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def missed_build(tmp_path_factory):
    # The record is placed at every corner, so the tables of the three corners agree.
    results = three_corners()
    for corner in results:
        with_missed_contour(results[corner][FLOP], "rise")
    return written_build(tmp_path_factory.mktemp("missed") / "build", results)


def test_missed_contour_sdf_passes_with_notes(missed_build, harness, catalogue):
    libraries = read_libraries(missed_build, "contour")
    verdict = compare.compare_sdf(missed_build / "sdf" / "harness_contour.sdf", harness,
                                  libraries, catalogue)
    assert verdict.failures == []
    assert [note.split(": ", 1)[1] for note in verdict.notes] == [
        "D negedge check not in the SDF, because only setup_rising is in the library",
        "D posedge check not in the SDF, because only hold_rising is in the library"]
    assert f"instance u_dffhqnx2 ({FLOP})" in verdict.notes[0]


def test_missed_contour_model_passes_with_notes(missed_build, catalogue, reference):
    libraries = read_libraries(missed_build, "contour")
    verdict = compare.compare_model(missed_build / "verilog" / "contour" / f"{FLOP}.v",
                                    libraries["tt"][FLOP], catalogue.cell(FLOP), reference)
    assert len(verdict.notes) == 2
    assert verdict.failures == []


# ------------------------------------------------------------------
# Independence from the writers' constants
# ------------------------------------------------------------------

def rewritten_sdf(tmp_path, catalogue, harness, monkeypatch, module, name, value):
    """An SDF written with one writer constant changed, as a fault in it would."""
    from utcorr.views import sdf

    monkeypatch.setattr(module, name, value)
    tables = {corner: {cell: liberty.written_tables(result, catalogue.cell(cell), "contour")
                       for cell, result in by_cell.items()}
              for corner, by_cell in three_corners().items()}
    text, _ = sdf.sdf_text(harness, tables, catalogue)
    monkeypatch.undo()
    return text


@pytest.mark.parametrize("module_name, name, value, part", [
    ("sdf",     "SDF_CORNERS",  ("ss", "tt", "ff"), "triple in SS:TT:FF order"),
    ("sdf",     "TIMESCALE",    "1ns",              "TIMESCALE '1ns', not 1ps"),
    ("mapping", "SDF_EDGE",     {"rise": "negedge", "fall": "posedge"},
     "reference event negedge CLK"),
    ("mapping", "DELAY_TABLES", {"rise": "cell_fall", "fall": "cell_rise"},
     "IOPATH CLK to QN rise (Liberty rising_edge cell_rise): triple"),
], ids=["corner order", "timescale", "edge words", "rise and fall tables"])
def test_writer_constant_faults_fail(tmp_path, catalogue, harness, libraries, monkeypatch,
                                     module_name, name, value, part):
    from utcorr.views import mapping, sdf

    module = {"sdf": sdf, "mapping": mapping}[module_name]
    if module_name == "mapping":
        # sdf.py holds its own references to the mapping's names
        text = rewritten_sdf(tmp_path, catalogue, harness, monkeypatch, sdf, name, value)
    else:
        text = rewritten_sdf(tmp_path, catalogue, harness, monkeypatch, module, name, value)
    verdict = judge_sdf(tmp_path, text, harness, libraries, catalogue)
    failure(verdict, part)


def test_comparison_spells_out_its_own_order():
    assert compare.CORNER_ORDER == ("ff", "tt", "ss")
    assert compare.SDF_TIMESCALE == "1ps"
    assert compare.EDGE_OF_WORD == {"posedge": "rise", "negedge": "fall"}


# ------------------------------------------------------------------
# Liberty read by its templates
# ------------------------------------------------------------------

def _template_swapped(text, transpose):
    """The constraint template with its variables swapped, and the tables transposed too when
    asked, which describes the same tables."""
    text = text.replace("variable_1 : constrained_pin_transition;\n    variable_2 : "
                        "related_pin_transition;", "variable_1 : related_pin_transition;\n    "
                        "variable_2 : constrained_pin_transition;")
    if not transpose:
        return text
    from liberty.parser import parse_liberty

    library = parse_liberty(text)
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for name in ("rise_constraint", "fall_constraint"):
                    for table in timing.get_groups(name):
                        first = table.get_array("index_1")
                        second = table.get_array("index_2")
                        values = table.get_array("values")
                        table.set_array("index_1", second)
                        table.set_array("index_2", first)
                        table.set_array("values", values.T)
    return str(library)


@pytest.mark.parametrize("transpose, passes", [(True, True), (False, False)])
def test_template_variables_order_the_axes(tmp_path, build, harness, catalogue, transpose,
                                           passes):
    libraries = {}
    for corner in SCALES:
        sequential = build / "lib" / f"{liberty.library_name('contour', corner)}.lib"
        copied = tmp_path / sequential.name
        copied.write_text(_template_swapped(sequential.read_text(), transpose))
        libraries[corner] = compare.read_liberty(
            [copied, build / "lib" / f"{liberty.library_name('comb', corner)}.lib"])
    verdict = compare.compare_sdf(build / "sdf" / "harness_contour.sdf", harness, libraries,
                                  catalogue)
    assert (not verdict.failures) == passes, verdict.failures


def test_table_without_index_takes_its_template(tmp_path, build):
    sequential = build / "lib" / f"{liberty.library_name('contour', 'tt')}.lib"
    text = sequential.read_text()
    key = ("D", "CLK", "setup_rising", "rise_constraint", "")
    whole = compare.read_liberty([sequential])[FLOP].tables[key]
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.strip().startswith("rise_constraint ("))
    del lines[start + 1]
    copied = tmp_path / sequential.name
    copied.write_text("\n".join(lines) + "\n")
    assert compare.read_liberty([copied])[FLOP].tables[key] == whole


def test_table_of_one_corner_missing_is_named(tmp_path, build, harness, catalogue):
    libraries = read_libraries(build, "contour")
    del libraries["ff"][FLOP].tables[("D", "CLK", "hold_rising", "fall_constraint", "")]
    verdict = compare.compare_sdf(build / "sdf" / "harness_contour.sdf", harness, libraries,
                                  catalogue)
    failure(verdict, "SETUPHOLD (negedge D) (posedge CLK)",
            "the Liberty at ff has no hold_rising fall_constraint of D from CLK")


def test_unknown_liberty_cell_is_named(catalogue, libraries):
    cells = {"nokit_cell": compare.LibertyCell("nokit_cell", "case.lib")}
    verdict = Verdict()
    compare.check_catalogue(cells, catalogue, verdict, "Liberty contour tt")
    failure(verdict, "Liberty contour tt nokit_cell:")


@pytest.mark.parametrize("name", ["harness_contour.sdf", f"{FLOP}.v"])
def test_file_that_is_not_text_fails(tmp_path, harness, libraries, catalogue, reference, name):
    path = tmp_path / name
    path.write_bytes(b"\xff\xfe\x00garbled")
    if name.endswith(".sdf"):
        with pytest.raises(ViewError, match="cannot be read"):
            compare.compare_sdf(path, harness, libraries["contour"], catalogue)
    else:
        verdict = compare.compare_model(path, libraries["contour"]["tt"][FLOP],
                                        catalogue.cell(FLOP), reference)
        failure(verdict, "cannot be read")


# ------------------------------------------------------------------
# Model body
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, part", [
    ("    IQ  <= delayed_D;", "    IQ  <= held_D;",
     "IQ takes held_D, which is neither the delayed data of a check nor an input"),
    ("  buf (QN, IQN);", "  buf (QN, D);", "output QN is buffered from D, the catalogue's "
                                           "function gives the state IQN"),
    ("(posedge CLK => (QN : D))", "(posedge CLK => (QN : QN))",
     "data source QN, the catalogue's next_state is D"),
    ("    IQ  <= delayed_D;", "    IQ  <= ((( delayed_D &;", "is not an expression"),
    ("    IQ  <= delayed_D;", "    IQ  <= delayed_D delayed_D;", "is not an expression"),
], ids=["undriven wire", "output from input", "data source", "open parentheses",
        "two operands"])
def test_broken_model_body_fails(tmp_path, build, libraries, catalogue, reference, old, new,
                                 part):
    text = edited(model_text(build), old, new)
    if "held_D" in new:
        text = edited(text, "  wire   delayed_D;\n", "  wire   delayed_D;\n  wire   held_D;\n")
    verdict = judge_model(tmp_path, text, libraries, catalogue, reference)
    failure(verdict, part)


def test_gate_output_from_an_input_fails(tmp_path, build, libraries, catalogue, reference):
    text = edited(model_text(build, NAND), "  buf (Y, function_Y);", "  buf (Y, A);")
    verdict = judge_model(tmp_path, text, libraries, catalogue, reference, cell=NAND)
    failure(verdict, "output Y is buffered from A, which is not a net assigned from the inputs")
