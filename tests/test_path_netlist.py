# ------------------------------------------------------------------
# test_path_netlist.py : mapped netlist reading and zero-delay evaluation
# ------------------------------------------------------------------
import itertools
import json
import random

import pytest

from path_cases import (DESIGN, FLOP, INVERTER, NAND, PIPELINE, design, pipeline_json,
                        write_netlist)
from utcorr.path.design import read_design
from utcorr.path.netlist import Logic, read_netlist
from utcorr.path.timing import PathError


@pytest.fixture(scope="module")
def pipeline():
    return read_netlist(PIPELINE, read_design(DESIGN))


def _rewrite(tmp_path, change):
    data = pipeline_json()
    change(data["modules"]["pipeline3"])
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return path


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_pipeline_instances_ports_and_nets(pipeline):
    assert pipeline.registers == ["R1", "R2", "R3"]
    assert sorted(pipeline.gates) == ["_06_", "_07_", "_08_", "_09_", "_10_", "u_parity"]
    assert pipeline.inputs == ("a", "b", "c", "d", "e")
    assert pipeline.outputs == ("y",)
    assert pipeline.net("u_parity/Y") == "parity"
    assert pipeline.net("R3/QN") == "y"
    assert pipeline.driver["gated"] == ("_10_", "Y")
    assert ("u_parity", "A") in pipeline.sinks["gated"]


def test_uncharacterised_cell_fails(tmp_path):
    def change(module):
        module["cells"]["_07_"]["type"] = "NAND3xp33_ASAP7_75t_R"
    with pytest.raises(PathError, match=r"_07_ is of cell NAND3xp33_ASAP7_75t_R, which is not "
                                        r"a characterised cell"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_catalogue_cell_not_built_fails(tmp_path):
    def change(module):
        module["cells"]["R1"]["type"] = "DFFLQNx1_ASAP7_75t_L"
    with pytest.raises(PathError, match="R1 is of cell DFFLQNx1_ASAP7_75t_L"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PathError, match="cannot be read"):
        read_netlist(tmp_path / "none.json", read_design(DESIGN))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(PIPELINE.read_text()[:400])
    with pytest.raises(PathError, match="is not valid JSON"):
        read_netlist(path, read_design(DESIGN))


def test_file_without_modules_fails(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2]")
    with pytest.raises(PathError, match="no Yosys modules"):
        read_netlist(path, read_design(DESIGN))


def test_missing_top_fails():
    with pytest.raises(PathError, match="has no module other_top"):
        read_netlist(PIPELINE, design(top="other_top"))


def test_net_without_driver_fails(tmp_path):
    def change(module):
        del module["cells"]["_09_"]
    with pytest.raises(PathError, match=r"net _05_ has no driver \(read by _10_/B\)"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_second_driver_fails(tmp_path):
    def change(module):
        module["cells"]["_06_"]["connections"]["Y"] = module["cells"]["_09_"]["connections"]["Y"]
    with pytest.raises(PathError, match="drives net _05_, which .* drives too"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_undefined_constant_fails(tmp_path):
    def change(module):
        module["cells"]["_07_"]["connections"]["A"] = ["x"]
    with pytest.raises(PathError, match="_07_ pin A is tied to constant 'x'"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_constant_one_is_a_side_value(tmp_path):
    def change(module):
        module["cells"]["_07_"]["connections"]["A"] = ["1"]
    netlist = read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))
    assert netlist.net("_07_/A") == "1'b1"
    values = Logic(netlist).settle({"R1": 0, "R2": 1, "R3": 0}, dict.fromkeys("abcde", 0))
    assert values["_01_"] == 0      # NAND2 of 1 and the inverted R2 output (1)


def test_missing_pin_fails(tmp_path):
    def change(module):
        del module["cells"]["_07_"]["connections"]["B"]
    with pytest.raises(PathError, match=r"_07_ \(NAND2xp5_ASAP7_75t_R\) connects pins"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_registers_must_match_the_design():
    with pytest.raises(PathError, match="differ from the design's"):
        read_netlist(PIPELINE, design(registers=("R1", "R2")))


def test_outputs_must_match_the_design():
    with pytest.raises(PathError, match="differ from the design's loaded outputs"):
        read_netlist(PIPELINE, design(loads_ff={"z": 1.0}))


def test_register_off_the_clock_fails(tmp_path):
    def change(module):
        module["cells"]["R2"]["connections"]["CLK"] = module["ports"]["a"]["bits"]
    with pytest.raises(PathError, match="R2 pin CLK is on net a, not on the clock clk"):
        read_netlist(_rewrite(tmp_path, change), read_design(DESIGN))


def test_combinational_loop_fails(tmp_path):
    path = write_netlist(tmp_path, "loop", {"clk": ("input", 2), "a": ("input", 3),
                                            "y": ("output", 4)},
                         [("R1", FLOP, {"CLK": 2, "D": 5, "QN": 4}),
                          ("g1", NAND, {"A": 3, "B": 6, "Y": 5}),
                          ("g2", INVERTER, {"A": 5, "Y": 6})])
    netlist = read_netlist(path, design(top="loop", registers=("R1",), loads_ff={"y": 1.0}))
    with pytest.raises(PathError, match="form a combinational loop"):
        Logic(netlist)


# ------------------------------------------------------------------
# Zero-delay evaluation
# ------------------------------------------------------------------

def _by_hand(state, vector):
    """pipeline3.v: R1 <= a, R2 <= ~((~(R1 & b) ^ c) | d), R3 <= ~(R2 & e)."""
    gated = 1 - (state["R1"] & vector["b"])
    parity = gated ^ vector["c"]
    return {"R1": vector["a"], "R2": 1 - (parity | vector["d"]),
            "R3": 1 - (state["R2"] & vector["e"])}


def test_cycles_follow_the_verilog(pipeline):
    logic = Logic(pipeline)
    chooser = random.Random(7)
    for start in itertools.product((0, 1), repeat=3):
        state = dict(zip(("R1", "R2", "R3"), start))
        vectors = [{port: chooser.randint(0, 1) for port in "abcde"} for _ in range(6)]
        expected = state
        for vector, found in zip(vectors, logic.run(state, vectors)):
            expected = _by_hand(expected, vector)
            assert found == expected


def test_output_is_the_inverted_state(pipeline):
    logic = Logic(pipeline)
    assert logic.outputs("R3", 1) == {"y": 0}
    assert logic.outputs("R3", 0) == {"y": 1}
    assert logic.outputs("R3", None) == {"y": None}


def test_unknown_state_resolves_where_an_input_controls(pipeline):
    logic = Logic(pipeline)
    vector = {"a": 1, "b": 0, "c": 1, "d": 1, "e": 0}
    assert logic.step(logic.unknown(), vector) == {"R1": 1, "R2": 0, "R3": 1}
    vector = {"a": 1, "b": 1, "c": 1, "d": 0, "e": 1}
    assert logic.step(logic.unknown(), vector) == {"R1": 1, "R2": None, "R3": None}


def test_cone_stops_at_registers(pipeline):
    logic = Logic(pipeline)
    assert logic.cone(pipeline.net("R2/D")) == {"R1", "b", "c", "d"}
    assert logic.cone(pipeline.net("R3/D")) == {"R2", "e"}
