# ------------------------------------------------------------------
# test_harness.py : harness design reader and its Verilog
# ------------------------------------------------------------------
import dataclasses

import pytest
from view_cases import CI, CELLS, FLOP, HARNESS, INV, NAND, ROOT

from utcorr import kit
from utcorr.cli import load_config
from utcorr.views import harness as harnesses
from utcorr.views.harness import HarnessError
from utcorr.views.liberty import Table

DESIGN = """\
[design]
name    = "case"
verilog = "case.v"
"""

FLOP_INSTANCE = """
[[instance]]
name    = "u_flop"
cell    = "DFFHQNx2_ASAP7_75t_R"
slew_ps = {CLK = 30, D = 20}
load_ff = {QN = 3.0}
"""

INV_INSTANCE = """
[[instance]]
name    = "u_inverter"
cell    = "INVx1_ASAP7_75t_R"
slew_ps = {A = 30}
load_ff = {Y = 1.5}
"""

GOOD = DESIGN + FLOP_INSTANCE + INV_INSTANCE


@pytest.fixture(scope="module")
def catalogue():
    return kit.load_catalogue()


def read(tmp_path, text, catalogue):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return harnesses.read_harness(path, catalogue)


def changed(old, new, text=GOOD):
    assert text.count(old) == 1
    return text.replace(old, new)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_good_harness(tmp_path, catalogue):
    harness = read(tmp_path, GOOD, catalogue)
    assert (harness.name, harness.verilog) == ("case", "case.v")
    flop = harness.instance_of(FLOP)
    assert flop == harness.instance("u_flop")
    assert (flop.slews, flop.loads) == ({"CLK": 30.0, "D": 20.0}, {"QN": 3.0})
    assert harness.instance_of(INV).name == "u_inverter"
    with pytest.raises(HarnessError, match=rf"holds 0 instances of {NAND}, not 1"):
        harness.instance_of(NAND)
    with pytest.raises(HarnessError, match="has no instance u_nand"):
        harness.instance("u_nand")


def test_missing_file(tmp_path, catalogue):
    path = tmp_path / "absent.toml"
    with pytest.raises(HarnessError, match=rf"harness {path}: cannot be read"):
        harnesses.read_harness(path, catalogue)


@pytest.mark.parametrize("text", ["[design\n", GOOD.replace(" = ", " ", 1),
                                  GOOD + '\n[design]\nname = "again"\n'])
def test_garbled_toml(tmp_path, catalogue, text):
    with pytest.raises(HarnessError, match="not valid TOML"):
        read(tmp_path, text, catalogue)


@pytest.mark.parametrize("text, message", [
    (GOOD + "\n[clock]\nperiod_ps = 500\n", r"unknown tables \['clock'\]"),
    (changed('verilog = "case.v"\n', 'verilog = "case.v"\nvendor  = "x"\n'),
     r"\[design\] has unknown keys \['vendor'\] and lacks \[\]"),
    (changed('verilog = "case.v"\n', ""), r"\[design\] has unknown keys \[\] and lacks "
                                          r"\['verilog'\]"),
    (changed("load_ff = {QN = 3.0}\n", "load_ff = {QN = 3.0}\ndrive   = 2\n"),
     r"instance #1 must hold exactly \['cell', 'load_ff', 'name', 'slew_ps'\]"),
    (FLOP_INSTANCE, r"\[design\] is missing or not a table"),
    (DESIGN, r"no \[\[instance\]\]"),
    (changed('name    = "case"', 'name    = "2case"'), "design.name '2case' is not a module"),
    (changed('name    = "u_flop"', 'name    = "u flop"'), "name 'u flop' is not an instance"),
])
def test_unknown_or_missing_key(tmp_path, catalogue, text, message):
    with pytest.raises(HarnessError, match=message):
        read(tmp_path, text, catalogue)


@pytest.mark.parametrize("text, message", [
    (changed('cell    = "INVx1_ASAP7_75t_R"', 'cell    = "nokit_cell"'),
     r"instance u_inverter: unknown cell 'nokit_cell'"),
    (changed('cell    = "INVx1_ASAP7_75t_R"', 'cell    = "DHLx1_ASAP7_75t_R"'),
     r"instance u_inverter: cell DHLx1_ASAP7_75t_R is not built \(Not characterised yet"),
    (GOOD + INV_INSTANCE.replace("u_inverter", "u_inverter_2"),
     rf"cell {INV} given twice"),
    (GOOD + INV_INSTANCE.replace(INV, NAND).replace("{A = 30}", "{A = 30, B = 30}"),
     r"instance u_inverter given twice"),
    (changed("{CLK = 30, D = 20}", "{CLK = 30}"),
     rf"instance u_flop: slew_ps must give each input of {FLOP} \(CLK, D\) a transition"),
    (changed("{CLK = 30, D = 20}", "{CLK = 30, D = 20, SE = 20}"),
     r"slew_ps must give each input"),
    (changed("{QN = 3.0}", "{}"),
     rf"instance u_flop: load_ff must give each output of {FLOP} \(QN\) a load"),
    (changed("{CLK = 30, D = 20}", "{CLK = 0, D = 20}"),
     r"instance u_flop: slew_ps\.CLK is not a positive number: 0"),
    (changed("{CLK = 30, D = 20}", "{CLK = 30, D = -20}"),
     r"slew_ps\.D is not a positive number: -20"),
    (changed("{CLK = 30, D = 20}", "{CLK = 30, D = nan}"), r"slew_ps\.D is not a positive"),
    (changed("{CLK = 30, D = 20}", '{CLK = 30, D = "20"}'), r"slew_ps\.D is not a positive"),
    (changed("{QN = 3.0}", "{QN = 0.0}"), r"load_ff\.QN is not a positive number: 0\.0"),
])
def test_bad_instance(tmp_path, catalogue, text, message):
    with pytest.raises(HarnessError, match=message) as caught:
        read(tmp_path, text, catalogue)
    assert str(tmp_path / "case.toml") in str(caught.value)


@pytest.mark.parametrize("cells, message", [
    ([FLOP, INV, NAND], rf"missing \['{NAND}'\], not written none"),
    ([FLOP], rf"missing none, not written \['{INV}'\]"),
    ([FLOP, NAND], rf"missing \['{NAND}'\], not written \['{INV}'\]"),
])
def test_covers_refuses_a_missing_and_an_extra_cell(tmp_path, catalogue, cells, message):
    harness = read(tmp_path, GOOD, catalogue)
    with pytest.raises(HarnessError, match=message):
        harnesses.covers(harness, cells)
    harnesses.covers(harness, [INV, FLOP])


# ------------------------------------------------------------------
# Committed harness
# ------------------------------------------------------------------

def test_committed_verilog_is_written_from_the_toml(catalogue):
    harness = harnesses.read_harness(HARNESS, catalogue)
    assert harness.verilog == "designs/harness.v"
    text = harnesses.verilog_text(harness, catalogue, "designs/harness.toml")
    assert (ROOT / harness.verilog).read_text() == text


def test_committed_harness_holds_each_ci_cell_once(catalogue):
    harness = harnesses.read_harness(HARNESS, catalogue)
    cells = load_config(CI)["run"]["cells"]
    assert sorted(cells) == sorted(CELLS)
    harnesses.covers(harness, cells)
    assert sorted(instance.cell for instance in harness.instances) == sorted(cells)


def test_verilog_text(tmp_path, catalogue):
    text = harnesses.verilog_text(read(tmp_path, GOOD, catalogue), catalogue, "case.toml")
    assert text.startswith("// ------------------------------------------------------------------\n"
                           "// case.v : one instance of each characterised cell\n")
    assert ("module case (u_flop_CLK, u_flop_D, u_flop_QN, u_inverter_A, u_inverter_Y);\n"
            "  input  u_flop_CLK;\n") in text
    assert "  output u_inverter_Y;\n" in text
    assert f"  {FLOP} u_flop (.CLK(u_flop_CLK), .D(u_flop_D), .QN(u_flop_QN));\n" in text
    assert text.endswith(f"  {INV} u_inverter (.A(u_inverter_A), .Y(u_inverter_Y));\n"
                         f"endmodule\n")



class _Renamed:
    """The catalogue with one made-up cell, the inverter whose input is called Y_A."""

    def __init__(self, catalogue):
        self.catalogue = catalogue

    def cell(self, name):
        if name == "nokit_INV_YA":
            return dataclasses.replace(self.catalogue.cell(INV), name=name, inputs=["Y_A"])
        return self.catalogue.cell(name)


def test_ports_that_collide(tmp_path, catalogue):
    # u_x's pin Y_A and u_x_Y's pin A would both become the port u_x_Y_A
    text = (DESIGN + INV_INSTANCE.replace('"u_inverter"', '"u_x_Y"')
            + INV_INSTANCE.replace('"u_inverter"', '"u_x"')
                          .replace('"INVx1_ASAP7_75t_R"', '"nokit_INV_YA"')
                          .replace("{A = 30}", "{Y_A = 30}"))
    with pytest.raises(HarnessError, match="port u_x_Y_A given twice"):
        read(tmp_path, text, _Renamed(catalogue))


# ------------------------------------------------------------------
# Values between grid points
# ------------------------------------------------------------------
def _tables(slews, loads, data=(10.0, 25.0, 40.0), clocks=(10.0, 25.0, 40.0)):
    values = tuple(tuple(1.0 for _ in loads) for _ in slews)
    return {
        INV: {("Y", "A", "combinational", "cell_rise", ""): Table(slews, loads, values)},
        FLOP: {("D", "CLK", "setup_rising", "rise_constraint", ""):
               Table(data, clocks, tuple(tuple(1.0 for _ in clocks) for _ in data))},
    }


def _two_cells(tmp_path, inverter_slew=23, inverter_load=1.5, clock=33, data=20):
    path = tmp_path / "harness.toml"
    path.write_text(f"""\
[design]
name    = "harness"
verilog = "designs/harness.v"

[[instance]]
name    = "u_dffhqnx2"
cell    = "{FLOP}"
slew_ps = {{CLK = {clock}, D = {data}}}
load_ff = {{QN = 3.0}}

[[instance]]
name    = "u_invx1"
cell    = "{INV}"
slew_ps = {{A = {inverter_slew}}}
load_ff = {{Y = {inverter_load}}}
""")
    return harnesses.read_harness(path, kit.load_catalogue())


def test_values_between_grid_points_pass(tmp_path):
    harnesses.check_between(_two_cells(tmp_path), _tables((5.0, 20.0, 40.0), (0.6, 1.2, 2.4)),
                            "tt")


@pytest.mark.parametrize("change, message", [
    ({"inverter_slew": 20}, r"u_invx1 transition of A 20 is not between .* cell_rise at tt"),
    ({"inverter_slew": 41}, r"u_invx1 transition of A 41 is not between"),
    ({"inverter_load": 2.4}, r"u_invx1 load of Y 2.4 is not between"),
    ({"inverter_load": 0.5}, r"u_invx1 load of Y 0.5 is not between"),
    ({"data": 25}, r"u_dffhqnx2 transition of D 25 is not between .* setup_rising"),
    ({"clock": 40}, r"u_dffhqnx2 transition of CLK 40 is not between .* setup_rising"),
])
def test_value_on_or_past_a_grid_point_fails(tmp_path, change, message):
    harness = _two_cells(tmp_path, **change)

    with pytest.raises(HarnessError, match=message):
        harnesses.check_between(harness, _tables((5.0, 20.0, 40.0), (0.6, 1.2, 2.4)), "tt")
