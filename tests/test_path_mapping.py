# ------------------------------------------------------------------
# test_path_mapping.py : Yosys mapping of the first pipeline
# ------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from utcorr import kit
from utcorr.path import mapping
from utcorr.path.design import DesignError, read_design
from utcorr.path.timing import PathError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases" / "path"
SEQ    = CASES / "seq_function.lib"
COMB   = CASES / "comb_functions.lib"
DESIGN = ROOT / "designs" / "pipeline3.toml"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    design = read_design(DESIGN)
    out = tmp_path_factory.mktemp("mapped")
    return design, mapping.map_design(design, SEQ, COMB, out, kit.load_catalogue())


def test_pipeline_maps_onto_every_gate(mapped):
    _, (verilog, netlist, counts) = mapped

    assert counts == {"DFFHQNx2_ASAP7_75t_R": 3, "INVx1_ASAP7_75t_R": 2,
                      "NAND2xp5_ASAP7_75t_R": 2, "NOR2xp33_ASAP7_75t_R": 1,
                      "XOR2xp5_ASAP7_75t_R": 1}
    cells = json.loads(netlist.read_text())["modules"]["pipeline3"]["cells"]
    assert {"R1", "R2", "R3"} <= set(cells)
    assert "DFFHQNx2_ASAP7_75t_R R2" in verilog.read_text()


def _netlist_with(tmp_path, cells):
    path = tmp_path / "pipeline3.json"
    path.write_text(json.dumps({"modules": {"pipeline3": {"cells": cells}}}))
    return path


def _cells(extra=None):
    cells = {name: {"type": "DFFHQNx2_ASAP7_75t_R"} for name in ("R1", "R2", "R3")}
    cells["u_parity"] = {"type": "XOR2xp5_ASAP7_75t_R"}
    cells.update(extra or {})
    return cells


def test_uncharacterised_cell_fails(tmp_path):
    design = read_design(DESIGN)
    netlist = _netlist_with(tmp_path, _cells({"g": {"type": "AND2x2_ASAP7_75t_R"}}))

    with pytest.raises(PathError, match=r"not characterised here: AND2x2_ASAP7_75t_R \(1\)"):
        mapping.check_cells(netlist, design, kit.load_catalogue(), (SEQ, COMB))


def test_built_cell_missing_from_the_libraries_fails(tmp_path):
    design = read_design(DESIGN)
    netlist = _netlist_with(tmp_path, _cells())

    with pytest.raises(PathError, match=r"XOR2xp5_ASAP7_75t_R \(1\)"):
        mapping.check_cells(netlist, design, kit.load_catalogue(), (SEQ,))


def test_leftover_yosys_cell_fails(tmp_path):
    design = read_design(DESIGN)
    netlist = _netlist_with(tmp_path, _cells({"$auto$1": {"type": "$_NOT_"}}))

    with pytest.raises(PathError, match=r"\$_NOT_ \(1\)"):
        mapping.check_cells(netlist, design, kit.load_catalogue(), (SEQ, COMB))


def test_missing_register_fails(tmp_path):
    design = read_design(DESIGN)
    cells = _cells()
    del cells["R3"]

    with pytest.raises(PathError, match="no register R3"):
        mapping.check_cells(_netlist_with(tmp_path, cells), design, kit.load_catalogue(),
                            (SEQ, COMB))


def test_register_on_a_gate_fails(tmp_path):
    design = read_design(DESIGN)
    netlist = _netlist_with(tmp_path, _cells({"R2": {"type": "INVx1_ASAP7_75t_R"}}))

    with pytest.raises(PathError, match="register R2 is mapped to the combinational cell"):
        mapping.check_cells(netlist, design, kit.load_catalogue(), (SEQ, COMB))


@pytest.mark.parametrize("text", ["", "{\"modules\": {}}", "{not json"])
def test_garbled_or_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "pipeline3.json"
    path.write_text(text)

    with pytest.raises(PathError):
        mapping.check_cells(path, read_design(DESIGN), kit.load_catalogue(), (SEQ, COMB))


def test_failing_yosys_run_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(COMB.read_text().replace('function : "!A";', 'function : "!A"\n pin (Y {'))

    with pytest.raises(PathError, match=r"yosys failed mapping pipeline3.*ERROR"):
        mapping.map_design(read_design(DESIGN), SEQ, garbled, tmp_path / "out",
                           kit.load_catalogue())


def test_missing_library_fails(tmp_path):
    with pytest.raises(PathError, match="combinational Liberty .*missing.lib does not exist"):
        mapping.map_design(read_design(DESIGN), SEQ, tmp_path / "missing.lib", tmp_path,
                           kit.load_catalogue())


def test_design_without_registers_fails(tmp_path):
    text = DESIGN.read_text().replace('registers = ["R1", "R2", "R3"]', 'registers = []')
    path = tmp_path / "pipeline3.toml"
    path.write_text(text)

    with pytest.raises(DesignError, match="registers must list"):
        read_design(path)


@pytest.mark.parametrize("old, new, message", [
    ("period_ps = 1000", "period_ps = 0", "period_ps must be a number above 0"),
    ("slew_ps  = 20", "slew_ps  = -1", r"\[inputs\] slew_ps must be a number above 0"),
    ("cycles = 16", "cycles = 0", "cycles must be a whole number"),
    ("load_ff = {y = 3.0}", "load_ff = {}", "load_ff must give each output port a load"),
    ("[pattern]", "[patterns]", "tables"),
])
def test_bad_design_values_fail(tmp_path, old, new, message):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "pipeline3.toml"
    path.write_text(text.replace(old, new))

    with pytest.raises(DesignError, match=message):
        read_design(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        read_design(tmp_path / "nothing.toml")


def test_design_is_read_with_its_figures():
    design = read_design(DESIGN)

    assert design.registers == ("R1", "R2", "R3")
    assert (design.period_ps, design.clock_slew_ps, design.input_slew_ps) == (1000, 20, 20)
    assert design.loads_ff == {"y": 3.0}


def test_json_and_verilog_name_every_instance_alike(mapped):
    _, (verilog, netlist, _) = mapped

    cells = set(json.loads(netlist.read_text())["modules"]["pipeline3"]["cells"])
    text = verilog.read_text()
    assert all(f" {name} (" in text for name in cells)
    assert not any(name.startswith("$") for name in cells)


def test_library_rewritten_at_one_path_is_mapped_from_its_new_contents(tmp_path):
    # abc names its merged cache of a Liberty file without regard to the contents, so a run
    # that shared TMPDIR would map the second library from the first one's cache.
    design = read_design(DESIGN)
    library = tmp_path / "comb.lib"
    library.write_text(COMB.read_text())
    _, _, first = mapping.map_design(design, SEQ, library, tmp_path / "first",
                                     kit.load_catalogue())
    text = COMB.read_text()
    start = text.index("  cell (NAND2xp5_ASAP7_75t_R)")
    library.write_text(text[:start] + text[text.index("  cell (NOR2xp33_ASAP7_75t_R)"):])
    _, _, second = mapping.map_design(design, SEQ, library, tmp_path / "second",
                                      kit.load_catalogue())

    assert first["NAND2xp5_ASAP7_75t_R"] == 2
    assert "NAND2xp5_ASAP7_75t_R" not in second


def test_relative_output_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    verilog, netlist, _ = mapping.map_design(read_design(DESIGN), SEQ, COMB, Path("out"),
                                             kit.load_catalogue())

    assert verilog == tmp_path / "out" / "pipeline3.v" and netlist.is_file()
