# ------------------------------------------------------------------
# test_reads.py : OpenSTA and Icarus reads of the written views
# ------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from utcorr import kit
from utcorr.views import liberty, reads
from utcorr.views.reads import ReadError

CASES   = Path(__file__).parent / "cases"
READS   = (CASES / "reads").resolve()
NETLIST = Path(__file__).parents[1] / "designs" / "harness.v"
SDF     = READS / "harness.sdf"
INSTANCES = {"u_dffhqnx2": "DFFHQNx2_ASAP7_75t_R", "u_invx1": "INVx1_ASAP7_75t_R",
             "u_nand2xp5": "NAND2xp5_ASAP7_75t_R", "u_nor2xp33": "NOR2xp33_ASAP7_75t_R",
             "u_xor2xp5": "XOR2xp5_ASAP7_75t_R"}
MODELS  = [READS / f"{cell}.v" for cell in INSTANCES.values()]
XOR     = READS / "XOR2xp5_ASAP7_75t_R.v"

# FF:TT:SS delays of harness.sdf by instance, input pin and output edge
DELAYS = {
    ("u_dffhqnx2", "CLK", "rise"): (10.123, 12.456, 15.789),
    ("u_dffhqnx2", "CLK", "fall"): (11.101, 13.202, 16.303),
    ("u_invx1",    "A",   "rise"): ( 5.001,  6.002,  7.003),
    ("u_invx1",    "A",   "fall"): ( 4.101,  5.202,  6.303),
    ("u_nand2xp5", "A",   "rise"): ( 7.111,  8.222,  9.333),
    ("u_nand2xp5", "A",   "fall"): ( 6.444,  7.555,  8.666),
    ("u_nand2xp5", "B",   "rise"): ( 7.211,  8.322,  9.433),
    ("u_nand2xp5", "B",   "fall"): ( 6.544,  7.655,  8.766),
    ("u_nor2xp33", "A",   "rise"): ( 9.011, 10.122, 11.233),
    ("u_nor2xp33", "A",   "fall"): ( 8.344,  9.455, 10.566),
    ("u_nor2xp33", "B",   "rise"): ( 9.111, 10.222, 11.333),
    ("u_nor2xp33", "B",   "fall"): ( 8.444,  9.555, 10.666),
}

# Specparams of the XOR2 model by input pin, output edge and condition. Icarus 13 drops the
# COND IOPATHs of harness.sdf, so these are the arrivals of its arcs at every selection.
SPECPARAMS = {
    ("A", "rise", "B == 1'b0"): 16.1, ("A", "fall", "B == 1'b0"): 17.2,
    ("A", "rise", "B == 1'b1"): 18.3, ("A", "fall", "B == 1'b1"): 19.4,
    ("B", "rise", "A == 1'b0"): 20.5, ("B", "fall", "A == 1'b0"): 21.6,
    ("B", "rise", "A == 1'b1"): 22.7, ("B", "fall", "A == 1'b1"): 23.8,
}
COND_LINES = [61, 62, 63, 64]
ARRIVALS   = 3 * (len(DELAYS) + len(SPECPARAMS))

TIMING_CHECK_WARNING = ("warning: Timing checks are not supported. Delayed reference and data "
                        "signals become copies of the original reference and data signals.")


def _edited(source, folder, old, new):
    text = source.read_text()
    assert old in text
    target = folder / source.name
    target.write_text(text.replace(old, new))
    return target


# ------------------------------------------------------------------
# OpenSTA read
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    catalogue = kit.load_catalogue()
    results = liberty.read_results(CASES / "results_dffhqnx2_tt.json")
    header = kit.header(kit.flavour_of(results["cell"]), "tt")
    sequential = liberty.write_library([results], "contour", "tt", header, catalogue,
                                       folder / "utcorr_seq_tt.lib", [])
    gates = [liberty.read_results(CASES / name)
             for name in ("results_invx1_tt.json", "results_nand2xp5_tt.json",
                          "results_nor2xp33_tt.json", "results_xor2xp5_tt.json")]
    combinational = liberty.write_comb_library(gates, "tt", catalogue,
                                               folder / "utcorr_comb_tt.lib", [])
    return [sequential, combinational]


def test_opensta_clean_read(tmp_path, libraries):
    result = reads.opensta_read(libraries, NETLIST, "harness", SDF, tmp_path)

    assert result["command"][1:4] == ["-no_init", "-no_splash", "-exit"]
    assert Path(result["log"]).is_file()
    assert result["delay_arcs"]   == {"annotated": 10, "not_annotated": 0}
    assert result["setup_checks"] == {"annotated": 1, "not_annotated": 0}
    assert result["hold_checks"]  == {"annotated": 1, "not_annotated": 0}
    assert "delay u_nand2xp5/B -> u_nand2xp5/Y" in result["annotated"]
    # each XOR2 arc is annotated from the COND that names its own sdf_cond
    for condition in ("B == 1'b0", "B == 1'b1"):
        assert f"delay u_xor2xp5/A -> u_xor2xp5/Y {condition}" in result["annotated"]
    assert "setup u_dffhqnx2/CLK -> u_dffhqnx2/D" in result["annotated"]
    assert result["not_annotated"] == []


@pytest.mark.parametrize("old, new, message", [
    ("(IOPATH A Y (5.001", "(IOPATH A Y ((5.001", r"harness\.sdf line \d+, syntax error"),
    ("      (SETUPHOLD (negedge D)", "      // (SETUPHOLD (negedge D)",
     r"arcs of harness not annotated \(2\):\n.*line \d+: hold u_dffhqnx2/CLK -> u_dffhqnx2/D\n"
     r".*line \d+: setup u_dffhqnx2/CLK -> u_dffhqnx2/D$"),
    ("(INSTANCE u_invx1)", "(INSTANCE u_invx9)", r"instance u_invx9 not found"),
    ("(COND B == 1'b0 (IOPATH A Y", "(COND B == 1'b1 (IOPATH A Y",
     r"arcs of harness not annotated \(1\):\n.*line \d+: delay u_xor2xp5/A -> u_xor2xp5/Y "
     r"B == 1'b0$"),
], ids=["garbled", "arc-left-out", "unknown-instance", "cond-of-another-arc"])
def test_opensta_broken_sdf(tmp_path, libraries, old, new, message):
    sdf = _edited(SDF, tmp_path, old, new)
    with pytest.raises(ReadError, match=message):
        reads.opensta_read(libraries, NETLIST, "harness", sdf, tmp_path)


def test_opensta_missing_sdf(tmp_path, libraries):
    with pytest.raises(ReadError, match="SDF file .*absent.sdf does not exist"):
        reads.opensta_read(libraries, NETLIST, "harness", tmp_path / "absent.sdf", tmp_path)


def test_opensta_not_on_path(tmp_path, libraries, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReadError, match="sta not found on PATH"):
        reads.opensta_read(libraries, NETLIST, "harness", SDF, tmp_path)


# ------------------------------------------------------------------
# Arcs of catalogue cells
# ------------------------------------------------------------------

def test_arcs_of_the_flip_flop():
    arcs = reads.arcs_for("DFFHQNx2_ASAP7_75t_R", "u_dffhqnx2")

    assert [(arc["from_pin"], arc["from_edge"], arc["to_pin"], arc["to_edge"])
            for arc in arcs] == [("CLK", "rise", "QN", "rise"), ("CLK", "rise", "QN", "fall")]
    # QN is IQN, so a captured zero makes it rise
    rise, fall = arcs
    assert rise["setup"] == [{"CLK": 0, "D": 1}, {"CLK": 1}, {"CLK": 0}, {"D": 0}]
    assert fall["setup"] == [{"CLK": 0, "D": 0}, {"CLK": 1}, {"CLK": 0}, {"D": 1}]


def test_arcs_of_the_nand():
    arcs = reads.arcs_for("NAND2xp5_ASAP7_75t_R", "u_nand2xp5")

    assert [(arc["from_pin"], arc["from_edge"], arc["to_edge"], arc["setup"]) for arc in arcs] == [
        ("A", "fall", "rise", [{"A": 1, "B": 1}]),
        ("A", "rise", "fall", [{"A": 0, "B": 1}]),
        ("B", "fall", "rise", [{"A": 1, "B": 1}]),
        ("B", "rise", "fall", [{"A": 1, "B": 0}]),
    ]


def test_arcs_of_the_xor_in_each_side_state():
    arcs = reads.arcs_for("XOR2xp5_ASAP7_75t_R", "u_xor2xp5")

    assert [(arc["from_pin"], arc["from_edge"], arc["to_edge"], arc["condition"], arc["setup"])
            for arc in arcs] == [
        ("A", "rise", "rise", "B == 1'b0", [{"A": 0, "B": 0}]),
        ("A", "fall", "fall", "B == 1'b0", [{"A": 1, "B": 0}]),
        ("A", "fall", "rise", "B == 1'b1", [{"A": 1, "B": 1}]),
        ("A", "rise", "fall", "B == 1'b1", [{"A": 0, "B": 1}]),
        ("B", "rise", "rise", "A == 1'b0", [{"A": 0, "B": 0}]),
        ("B", "fall", "fall", "A == 1'b0", [{"A": 0, "B": 1}]),
        ("B", "fall", "rise", "A == 1'b1", [{"A": 1, "B": 1}]),
        ("B", "rise", "fall", "A == 1'b1", [{"A": 1, "B": 0}]),
    ]


def test_specparam_delays_of_a_conditional_arc():
    arcs = reads.arcs_for("XOR2xp5_ASAP7_75t_R", "u_xor2xp5")
    for arc in arcs:
        value = SPECPARAMS[(arc["from_pin"], arc["to_edge"], arc["condition"])]
        assert reads.specparam_delays(XOR, arc) == {"min": value, "typ": value, "max": value}


def test_specparam_delays_of_a_path_not_in_the_model(tmp_path):
    arc = reads.arcs_for("XOR2xp5_ASAP7_75t_R", "u_xor2xp5")[0]
    with pytest.raises(ReadError, match=r"0 paths from A to Y under B == 1'b0, not 1"):
        reads.specparam_delays(_edited(XOR, tmp_path, "if (B == 1'b0) (A => Y)",
                                       "if (B == 1'b1) (A => Y)"), arc)


def test_arcs_of_a_pin_without_effect():
    nand = kit.load_catalogue().cell("NAND2xp5_ASAP7_75t_R")
    cell = dataclasses.replace(nand, name="NAND2xp5_MADEUP", function={"Y": "!A"})
    with pytest.raises(ReadError, match="output Y does not depend on B"):
        reads.arcs_for(cell, "u_madeup")


# ------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------

@pytest.fixture
def arcs():
    measured = []
    for instance, cell in INSTANCES.items():
        for arc in reads.arcs_for(cell, instance):
            if arc["condition"]:
                value = SPECPARAMS[(arc["from_pin"], arc["to_edge"], arc["condition"])]
                delays = (value, value, value)
            else:
                delays = DELAYS[(instance, arc["from_pin"], arc["to_edge"])]
            measured.append({**arc, "expected_ps": dict(zip(("min", "typ", "max"), delays))})
    return measured


def _arc(arcs, instance, from_pin, to_edge):
    return next(arc for arc in arcs if (arc["instance"], arc["from_pin"], arc["to_edge"])
                == (instance, from_pin, to_edge))


def test_icarus_clean_run(tmp_path, arcs):
    result = reads.icarus_run(MODELS, NETLIST, "harness", SDF, arcs, tmp_path)

    assert len(result["arrivals"]) == ARRIVALS
    assert all(entry["measured_ps"] == pytest.approx(entry["expected_ps"], abs=1e-6)
               for entry in result["arrivals"])
    assert result["worst_difference_ps"] <= 1e-3
    flop = READS / "DFFHQNx2_ASAP7_75t_R.v"
    assert result["warnings"] == [f"{flop}:35: {TIMING_CHECK_WARNING}",
                                  f"{flop}:36: {TIMING_CHECK_WARNING}",
                                  f"SDF WARNING: {SDF}:22: TIMINGCHECK not supported."] + [
        f"SDF WARNING: {SDF}:{line}: COND not supported." for line in COND_LINES]
    assert result["cond_lines"] == COND_LINES
    assert len(result["conditional_arcs"]) == len(SPECPARAMS)


def test_icarus_cond_left_unnamed_fails(tmp_path, arcs):
    # a COND that Icarus does not name as dropped would leave its arc unexplained
    sdf = _edited(SDF, tmp_path, "  (CELL\n    (CELLTYPE \"NOR2xp33_ASAP7_75t_R\")",
                  "  // (COND kept in a comment\n  (CELL\n    (CELLTYPE \"NOR2xp33_ASAP7_75t_R\")")
    with pytest.raises(ReadError) as caught:
        reads.icarus_run(MODELS, NETLIST, "harness", sdf, arcs, tmp_path / "run")
    message = str(caught.value)
    assert f"0 of {ARRIVALS} arrivals fail, limit 0.001 ps, and 3 runs leave a COND unnamed" \
        in message
    assert ("vvp at -T min: Icarus names the COND lines [62, 63, 64, 65] of harness.sdf as not "
            "supported, the file holds COND on lines [46, 62, 63, 64, 65]") in message


def test_icarus_in_a_relative_folder(tmp_path, arcs, monkeypatch):
    # tools run in the work folder, so a relative folder must not be taken from there again
    monkeypatch.chdir(tmp_path)
    result = reads.icarus_run(MODELS, NETLIST, "harness", SDF, arcs, Path("check") / "icarus")
    assert result["worst_difference_ps"] <= 1e-3
    assert Path(result["testbench"]).is_absolute()


def test_opensta_in_a_relative_folder(tmp_path, libraries, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = reads.opensta_read(libraries, NETLIST, "harness", SDF, Path("check") / "sta")
    assert result["delay_arcs"] == {"annotated": 10, "not_annotated": 0}


def test_icarus_expected_off(tmp_path, arcs):
    _arc(arcs, "u_nand2xp5", "B", "fall")["expected_ps"]["typ"] += 0.002
    with pytest.raises(ReadError) as caught:
        reads.icarus_run(MODELS, NETLIST, "harness", SDF, arcs, tmp_path)
    message = str(caught.value)
    assert f"1 of {ARRIVALS} arrivals fail, limit 0.001 ps" in message
    assert ("u_nand2xp5 B rise to Y fall at -T typ: arrival 7.655000 ps, "
            "expected 7.657000 ps, difference -0.002000 ps") in message


def test_icarus_min_and_max_swapped(tmp_path, arcs):
    expected = _arc(arcs, "u_invx1", "A", "rise")["expected_ps"]
    expected["min"], expected["max"] = expected["max"], expected["min"]
    with pytest.raises(ReadError) as caught:
        reads.icarus_run(MODELS, NETLIST, "harness", SDF, arcs, tmp_path)
    message = str(caught.value)
    assert "u_invx1 A fall to Y rise at -T min: arrival 5.001000 ps, expected 7.003000" in message
    assert "u_invx1 A fall to Y rise at -T max: arrival 7.003000 ps, expected 5.001000" in message
    assert "at -T typ" not in message


def test_icarus_output_never_moves(tmp_path, arcs):
    models = [_edited(MODELS[0], tmp_path, "buf (QN, IQN);", "buf (QN, 1'b0);"), *MODELS[1:]]
    with pytest.raises(ReadError,
                       match="u_dffhqnx2 CLK rise to QN rise at -T min: QN did not move within "
                             "1000 ps"):
        reads.icarus_run(models, NETLIST, "harness", SDF, arcs, tmp_path / "run")


def test_icarus_not_on_path(tmp_path, arcs, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReadError, match="iverilog not found on PATH"):
        reads.icarus_run(MODELS, NETLIST, "harness", SDF, arcs, tmp_path)


@pytest.mark.parametrize("text, picoseconds", [("1ps", 1.0), ("1ns", 1000.0), ("10 ps", 10.0),
                                               ("100fs", 0.1), ("1.0ps", 1.0)])
def test_timescale_of_the_sdf(text, picoseconds):
    assert reads.timescale_ps(text) == pytest.approx(picoseconds)


@pytest.mark.parametrize("text", [None, "", "2ps", "1 s", "ps"])
def test_garbled_timescale_fails(text):
    with pytest.raises(ReadError, match="TIMESCALE"):
        reads.timescale_ps(text)
