# ------------------------------------------------------------------
# test_kit.py : kit paths, headers, netlist cut and cell catalogue
# ------------------------------------------------------------------
import gzip
import pickle
import shutil
from pathlib import Path

import pytest

from utcorr import kit

CASES = Path(__file__).parent / "cases"

FIRST_CELL    = "DFFHQNx2_ASAP7_75t_R"
SECTION_CELLS = ["DFFHQNx2_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_L", "DHLx1_ASAP7_75t_R",
                 "ICGx2_ASAP7_75t_SL", "SDFHx1_ASAP7_75t_R", "ASYNC_DFFHx1_ASAP7_75t_R",
                 "DFFASRHQNx1_ASAP7_75t_R"]
COMBINATIONAL = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
                 "XOR2xp5_ASAP7_75t_R"]
BUILT_GATES   = COMBINATIONAL

INVERTER = """
[[cell]]
name    = "INVx1_ASAP7_75t_R"
netlist = "R"
class   = "combinational"
built   = false
reason  = "Not characterised yet."
output  = "Y"
inputs  = ["A"]
outputs = ["Y"]

[cell.function]
Y = "!A"
"""


def write_catalogue(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Corners and shipped headers
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_corner_table_agrees_with_shipped_header(flavour, corner):
    expected = kit.CORNERS[corner]
    header = kit.header(flavour, corner)

    assert header.nom_voltage == pytest.approx(expected.vdd)
    assert header.voltage == pytest.approx(expected.vdd)
    assert header.voltage_map["VDD"] == pytest.approx(expected.vdd)
    assert header.nom_temperature == pytest.approx(expected.temperature)
    assert header.temperature == pytest.approx(expected.temperature)
    assert header.operating_conditions == expected.operating_conditions
    assert kit.model_file(corner).name == expected.model


def test_rvt_tt_header_units_and_thresholds():
    header = kit.header("R", "tt")

    assert header.library == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert header.time_unit == "1ps"
    assert header.capacitive_load_unit == (1.0, "ff")
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 10
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 90
    assert header.slew_derate_from_library == 1


def test_small_header_reads_each_attribute_from_its_own_line():
    header = kit.read_header(CASES / "kit_header.lib")

    assert header.library == "kit_case"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1mV", "1uA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1ohm")
    assert header.capacitive_load_unit == (2.0, "pf")
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (48, 52)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (47, 53)
    assert (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall) == (20, 30)
    assert (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (80, 70)
    assert header.slew_derate_from_library == 0.5
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1.5, 40, 0.8)
    assert header.voltage_map == {"VDD": 0.8, "VSS": 0.0, "GND": 0.05}

    # the second operating_conditions group is the default one
    assert header.operating_conditions == "CASE_B"
    assert (header.process, header.temperature, header.voltage) == (3, 42, 0.82)


def test_garbled_header_raises():
    with pytest.raises(kit.KitError, match="slew_derate_from_library value 'abc'"):
        kit.read_header(CASES / "kit_header_garbled.lib")


def test_header_missing_attribute_raises():
    with pytest.raises(kit.KitError, match="nom_voltage is missing"):
        kit.read_header(CASES / "kit_header_missing.lib")


def test_header_naming_absent_operating_conditions_raises(tmp_path):
    text = (CASES / "kit_header.lib").read_text().replace(
        "default_operating_conditions : CASE_B", "default_operating_conditions : CASE_C")
    path = tmp_path / "header.lib"
    path.write_text(text)

    with pytest.raises(kit.KitError, match="CASE_C"):
        kit.read_header(path)


def test_missing_liberty_file_raises(tmp_path):
    with pytest.raises(kit.KitError, match="absent.lib"):
        kit.read_header(tmp_path / "absent.lib")


def test_compressed_header_reads_as_the_plain_one(tmp_path):
    path = tmp_path / "kit_header.lib.gz"
    with gzip.open(path, "wt") as handle:
        handle.write((CASES / "kit_header.lib").read_text())

    assert kit.read_header(path) == kit.read_header(CASES / "kit_header.lib")


@pytest.mark.parametrize("cut", [None, 60])
def test_garbled_compressed_header_raises(tmp_path, cut):
    path = tmp_path / "kit_header.lib.gz"
    packed = gzip.compress((CASES / "kit_header.lib").read_bytes())
    path.write_bytes((CASES / "kit_header.lib").read_bytes() if cut is None else packed[:cut])

    with pytest.raises(kit.KitError, match="cannot read Liberty file .*kit_header.lib.gz"):
        kit.read_header(path)


# ------------------------------------------------------------------
# Shipped libraries of the combinational cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
@pytest.mark.parametrize("cell, name", [
    ("INVx1_ASAP7_75t_R",    "asap7sc7p5t_INVBUF_RVT_{}_nldm_220122.lib.gz"),
    ("NAND2xp5_ASAP7_75t_R", "asap7sc7p5t_SIMPLE_RVT_{}_nldm_211120.lib.gz"),
])
def test_shipped_library_of_each_gate(cell, name, corner):
    assert kit.comb_liberty(cell, corner).name == name.format(corner.upper())

    header = kit.comb_header(cell, corner)
    expected = kit.CORNERS[corner]
    assert header.nom_voltage == pytest.approx(expected.vdd)
    assert header.voltage_map["VDD"] == pytest.approx(expected.vdd)
    assert header.nom_temperature == pytest.approx(expected.temperature)
    assert header.slew_derate_from_library == 1


def test_shipped_gate_operating_conditions_differ_at_ff():
    # the SIMPLE file of ff is the 250407 release, which names its conditions FF_0.77_0
    assert kit.comb_header("INVx1_ASAP7_75t_R", "ff").operating_conditions == "PVT_0P77V_0C"
    assert kit.comb_header("NAND2xp5_ASAP7_75t_R", "ff").operating_conditions == "FF_0.77_0"
    assert kit.comb_liberty("NAND2xp5_ASAP7_75t_R", "ff").resolve().name \
        == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"


def test_missing_shipped_gate_library_raises(tmp_path, monkeypatch):
    folder = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    shutil.copy(kit.comb_liberty("INVx1_ASAP7_75t_R", "tt"), folder)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))

    with pytest.raises(kit.KitError, match="asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz does "
                                           "not exist"):
        kit.comb_liberty("INVx1_ASAP7_75t_R", "tt")


def test_gate_in_no_shipped_library_raises():
    with pytest.raises(kit.KitError, match="0 shipped libraries hold cell DFFHQNx2_ASAP7_75t_R"):
        kit.comb_liberty(FIRST_CELL, "tt")


# ------------------------------------------------------------------
# Kit names and paths
# ------------------------------------------------------------------

def test_check_kit():
    kit.check_kit("asap7")
    with pytest.raises(kit.KitError, match="'nokit'.*asap7"):
        kit.check_kit("nokit")


def test_kit_files_exist():
    assert kit.osdi_library().name == "bsimcmg.osdi"
    assert kit.netlist_file("SL").name == "asap7sc7p5t_28_SL.sp"
    assert kit.seq_liberty("L", "ss").name == "asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib"


def test_unknown_corner_and_flavour_raise():
    with pytest.raises(kit.KitError, match="'xx'"):
        kit.model_file("xx")
    with pytest.raises(kit.KitError, match="'XL'"):
        kit.netlist_file("XL")
    with pytest.raises(kit.KitError, match="'XL'"):
        kit.threshold_name("XL")
    with pytest.raises(kit.KitError, match="'TT'"):
        kit.seq_liberty("R", "TT")


def test_flavour_from_suffix():
    assert kit.flavour_of("ICGx2_ASAP7_75t_SL") == "SL"
    assert kit.flavour_of("DFFLQNx1_ASAP7_75t_L") == "L"
    assert kit.threshold_name("SL") == "SLVT"
    with pytest.raises(kit.UnknownCell, match="DFFHQNx2_ASAP7_75t_XL"):
        kit.flavour_of("DFFHQNx2_ASAP7_75t_XL")


def test_kit_root_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.kit_root()


# ------------------------------------------------------------------
# Netlist cut
# ------------------------------------------------------------------

def test_cut_of_first_flip_flop():
    text = kit.cut_cell(FIRST_CELL, kit.netlist_file("R"))
    lines = text.splitlines()
    cell_line = lines.index(f".subckt {FIRST_CELL} VSS VDD CLK D QN")

    assert lines[0].startswith(f".subckt PM_{FIRST_CELL}%")
    assert all(line.startswith(f".subckt PM_{FIRST_CELL}%")
               for line in lines[:cell_line] if line.startswith(".subckt"))
    assert lines[-1] == ".ends"
    assert not any(line.startswith("M") for line in lines)
    assert sum(line.startswith("N") for line in lines) == 26
    assert not any(line.startswith("+") for line in lines)
    assert "W=" not in text
    assert "$" not in text
    assert kit.subckt_ports(FIRST_CELL) == ["VSS", "VDD", "CLK", "D", "QN"]


def test_write_cut(tmp_path):
    path = kit.write_cut(FIRST_CELL, tmp_path / "run")

    assert path == tmp_path / "run" / f"{FIRST_CELL}.sp"
    assert path.read_text() == kit.cut_cell(FIRST_CELL, kit.netlist_file("R"))


def test_unknown_cell_in_netlist():
    with pytest.raises(kit.UnknownCell, match="DFFHQNx9_ASAP7_75t_R") as raised:
        kit.cut_cell("DFFHQNx9_ASAP7_75t_R", kit.netlist_file("R"))
    assert FIRST_CELL in str(raised.value)

    copy = pickle.loads(pickle.dumps(raised.value))
    assert str(copy) == str(raised.value)


def test_cell_without_netlist_cannot_be_cut():
    with pytest.raises(kit.UnknownCell, match="ASYNC_DFFHx1_ASAP7_75t_R"):
        kit.subckt_ports("ASYNC_DFFHx1_ASAP7_75t_R")


def test_subckt_without_ends_raises(tmp_path):
    path = tmp_path / "cut.sp"
    path.write_text(".subckt PM_CASE%1 vss 1\nc1 1 vss 1f\n.ends\n.subckt CASE vss a\nr1 a vss 1\n")

    with pytest.raises(kit.KitError, match="CASE has no .ends"):
        kit.cut_cell("CASE", path)


# ------------------------------------------------------------------
# Cell catalogue
# ------------------------------------------------------------------

def test_catalogue_holds_every_cell():
    catalogue = kit.load_catalogue()

    assert sorted(catalogue.names()) == sorted(SECTION_CELLS + COMBINATIONAL)
    assert [cell.name for cell in catalogue.built()] == [FIRST_CELL] + BUILT_GATES
    for name in COMBINATIONAL:
        assert catalogue.cell(name).klass == "combinational"
    for name in BUILT_GATES:
        assert catalogue.cell(name).reason == ""


def test_missing_cell_is_not_built_and_names_its_stand_in():
    catalogue = kit.load_catalogue()
    missing = catalogue.cell("ASYNC_DFFHx1_ASAP7_75t_R")
    stand_in = catalogue.cell(missing.stand_in)

    assert missing.netlist == "none"
    assert not missing.built
    assert missing.stand_in == "DFFASRHQNx1_ASAP7_75t_R"
    assert "DFFASRHQNx1_ASAP7_75t_R" in missing.reason
    assert stand_in.stands_in_for == missing.name


def test_catalogue_pins_match_netlist_ports():
    catalogue = kit.load_catalogue()
    for name in catalogue.names():
        cell = catalogue.cell(name)
        if cell.netlist == "none":
            continue
        assert set(kit.subckt_ports(name)) == {"VSS", "VDD", *cell.inputs, *cell.outputs}, name


def test_catalogue_arcs_and_functions():
    catalogue = kit.load_catalogue()
    scan = catalogue.cell("SDFHx1_ASAP7_75t_R")
    sides = {(arc["pin"], tuple(sorted(arc["side"].items()))) for arc in scan.arcs}

    assert sides == {("D", (("SE", 0), ("SI", 0))), ("SI", (("D", 0), ("SE", 1))),
                     ("SE", (("D", 1), ("SI", 0))), ("SE", (("D", 0), ("SI", 1)))}
    assert catalogue.cell("DFFLQNx1_ASAP7_75t_L").ff["clocked_on"] == "!CLK"
    assert catalogue.cell("XOR2xp5_ASAP7_75t_R").function == {"Y": "(A ^ B)"}
    assert {arc["pin"] for arc in catalogue.cell("ICGx2_ASAP7_75t_SL").arcs} == {"ENA", "SE"}
    assert catalogue.cell("DFFASRHQNx1_ASAP7_75t_R").arcs[0]["side"] == {"RESETN": 1, "SETN": 1}


def test_unknown_cell_in_catalogue():
    with pytest.raises(kit.UnknownCell, match="DFFHQNx9_ASAP7_75t_R.*DFFHQNx2_ASAP7_75t_R"):
        kit.load_catalogue().cell("DFFHQNx9_ASAP7_75t_R")


def test_small_catalogue_loads(tmp_path):
    catalogue = kit.load_catalogue(write_catalogue(tmp_path, INVERTER))

    assert catalogue.names() == ["INVx1_ASAP7_75t_R"]
    assert catalogue.built() == []
    assert catalogue.cell("INVx1_ASAP7_75t_R").reference_pin is None


@pytest.mark.parametrize("old, new, key", [
    ('reason  = "Not characterised yet."\n', "",                       "reason"),
    ('class   = "combinational"',            'class   = "mux"',        "class"),
    ("built   = false",                      'built   = "no"',         "built"),
    ('netlist = "R"',                        'netlist = "SL"',         "netlist"),
    ('Y = "!A"',                             'Z = "!A"',               "function.Z"),
    ('output  = "Y"',                        'output  = "Y"\ncolour = "red"', "colour"),
])
def test_garbled_catalogue_entry_names_cell_and_key(tmp_path, old, new, key):
    assert old in INVERTER
    path = write_catalogue(tmp_path, INVERTER.replace(old, new))

    with pytest.raises(kit.KitError, match=f"INVx1_ASAP7_75t_R: key {key}"):
        kit.load_catalogue(path)


def test_side_level_past_one_raises(tmp_path):
    text = kit.CATALOGUE_PATH.read_text().replace("side        = {SE = 0}",
                                                  "side        = {SE = 2}")
    with pytest.raises(kit.KitError, match="ICGx2_ASAP7_75t_SL: key arc\\[0\\].side.SE"):
        kit.load_catalogue(write_catalogue(tmp_path, text))


def test_stand_in_without_partner_raises(tmp_path):
    text = kit.CATALOGUE_PATH.read_text().replace(
        'stands_in_for  = "ASYNC_DFFHx1_ASAP7_75t_R"\n', "")
    with pytest.raises(kit.KitError, match="stand-in DFFASRHQNx1_ASAP7_75t_R"):
        kit.load_catalogue(write_catalogue(tmp_path, text))


FORCED_LOW  = 'low  = {node = "N_10",  stored_one = 1}\n'
FORCED_HIGH = 'high = {node = "N_8",   stored_one = 0}\n'


def test_every_flip_flop_names_a_forced_node_for_each_clock_level():
    catalogue = kit.load_catalogue()
    for name in catalogue.names():
        cell = catalogue.cell(name)
        if cell.klass in kit.FLIP_FLOPS and cell.netlist != "none":
            assert set(cell.forced) == {"low", "high"}, name
            for level in cell.forced.values():
                assert level["node"] in kit.merged_cell(name).inner, name
                assert level["stored_one"] in (0, 1), name
        else:
            assert cell.forced is None, name
    assert catalogue.cell("DFFLQNx1_ASAP7_75t_L").forced == {
        "low": {"node": "N_8", "stored_one": 0}, "high": {"node": "N_10", "stored_one": 1}}


@pytest.mark.parametrize("old, new, key, message", [
    ("[cell.forced]\n" + FORCED_LOW + FORCED_HIGH, "",  "forced",  "is missing"),
    (FORCED_HIGH, "",                                     "forced.high", "is missing"),
    (FORCED_LOW, 'low  = {node = "N_10"}\n',             "forced.low.stored_one", "is missing"),
    (FORCED_LOW, 'low  = "N_10"\n',                      "forced.low", "expected a dict"),
    (FORCED_LOW, FORCED_LOW.replace("= 1}", '= "one"}'),  "forced.low.stored_one",
     "expected 0 or 1"),
    (FORCED_LOW, FORCED_LOW.replace("= 1}", "= 2}"),      "forced.low.stored_one",
     "expected 0 or 1"),
    (FORCED_LOW, FORCED_LOW.replace("N_10", "N_99"),      "forced.low.node",
     "not a net of the merged netlist"),
    (FORCED_LOW, FORCED_LOW.replace("N_10", "CLK"),       "forced.low.node",
     "supply or input pin"),
    (FORCED_LOW, FORCED_LOW.replace("= 1}", "= 1, net = 3}"), "forced.low.net",
     "is not a known key"),
    (FORCED_HIGH, FORCED_HIGH + "middle = {}\n",        "forced.middle", "is not a known key"),
])
def test_missing_or_garbled_forced_node_names_cell_and_key(tmp_path, old, new, key, message):
    text = kit.CATALOGUE_PATH.read_text()
    start = text.index('name           = "DFFHQNx2_ASAP7_75t_R"')
    end = text.index("[[cell]]", start)
    block = text[start:end]
    assert block.count(old) == 1
    path = write_catalogue(tmp_path, text[:start] + block.replace(old, new) + text[end:])

    with pytest.raises(kit.KitError, match=f"DFFHQNx2_ASAP7_75t_R: key {key} .*{message}"):
        kit.load_catalogue(path)


def test_flip_flop_missing_from_the_kit_netlist_raises(tmp_path, monkeypatch):
    text = kit.CATALOGUE_PATH.read_text().replace('"DFFHQNx2_ASAP7_75t_R"',
                                                  '"DFFHQNx9_ASAP7_75t_R"')
    path = write_catalogue(tmp_path, text)
    monkeypatch.setattr(kit, "CATALOGUE_PATH", path)

    with pytest.raises(kit.UnknownCell, match="DFFHQNx9_ASAP7_75t_R.*no .subckt of that name"):
        kit.load_catalogue()


def test_forced_node_on_a_latch_raises(tmp_path):
    text = kit.CATALOGUE_PATH.read_text().replace(
        '[cell.latch]\nstate   = ["IQ", "IQN"]\nenable  = "CLK"',
        '[cell.forced]\n' + FORCED_LOW + FORCED_HIGH +
        '\n[cell.latch]\nstate   = ["IQ", "IQN"]\nenable  = "CLK"')
    with pytest.raises(kit.KitError, match="DHLx1_ASAP7_75t_R: key forced is not expected"):
        kit.load_catalogue(write_catalogue(tmp_path, text))


def test_catalogue_not_toml_raises(tmp_path):
    with pytest.raises(kit.KitError, match="not valid TOML"):
        kit.load_catalogue(write_catalogue(tmp_path, "[[cell]\nname = "))
