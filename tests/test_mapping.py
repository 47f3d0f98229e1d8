# ------------------------------------------------------------------
# test_mapping.py : contour setup and hold in Liberty positions
# ------------------------------------------------------------------
import copy
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from utcorr import kit
from utcorr.views import liberty
from utcorr.views.mapping import constraint_positions, data_edge, timing_type

CASE = Path(__file__).parent / "cases" / "results_dffhqnx2_tt.json"


# ------------------------------------------------------------------
# Mapping table
# ------------------------------------------------------------------

def test_rising_contour():
    positions = constraint_positions("rise")
    assert positions == {"setup": "rise_constraint", "hold": "fall_constraint"}
    assert positions["hold"] != "rise_constraint"


def test_falling_contour():
    positions = constraint_positions("fall")
    assert positions == {"setup": "fall_constraint", "hold": "rise_constraint"}
    assert positions["hold"] != "fall_constraint"


def test_data_edges():
    assert data_edge("rise", "setup") == "rise"
    assert data_edge("rise", "hold") == "fall"
    assert data_edge("fall", "setup") == "fall"
    assert data_edge("fall", "hold") == "rise"


@pytest.mark.parametrize("kind, edge, expected", [
    ("setup", "rise", "setup_rising"),
    ("hold",  "rise", "hold_rising"),
    ("setup", "fall", "setup_falling"),
    ("hold",  "fall", "hold_falling"),
])
def test_timing_type(kind, edge, expected):
    assert timing_type(kind, edge) == expected


@pytest.mark.parametrize("call", [
    lambda: constraint_positions("one"),
    lambda: constraint_positions("Rise"),
    lambda: timing_type("recovery", "rise"),
    lambda: timing_type("setup", "posedge"),
    lambda: data_edge("rise", "removal"),
])
def test_unknown_names_raise(call):
    with pytest.raises(ValueError, match="unknown"):
        call()


# ------------------------------------------------------------------
# Positions in a written library
# ------------------------------------------------------------------

def _tables(results, variant, flavour, tmp_path):
    path = liberty.write_library([results], variant, "tt", kit.header(flavour, "tt"),
                                 kit.load_catalogue(), tmp_path / f"{variant}.lib", [])
    cell = select_cell(parse_liberty(path.read_text()), results["cell"])
    tables = {}
    for timing in select_pin(cell, "D").get_groups("timing"):
        for position in ("rise_constraint", "fall_constraint"):
            table = timing.get_group(position)
            tables[(str(timing["timing_type"]), position)] = {
                "values": table.get_array("values").tolist(),
                "index_1": table.get_array("index_1").tolist()[0],
                "index_2": table.get_array("index_2").tolist()[0],
            }
    return tables


def _value(tables, key, data_slew, clock_slew):
    table = tables[key]
    return table["values"][table["index_1"].index(data_slew)][table["index_2"].index(clock_slew)]


def test_contour_point_at_40ps(tmp_path):
    tables = _tables(liberty.read_results(CASE), "contour", "R", tmp_path)

    # Case file at data slew 40 ps, clock slew 40 ps:
    # contour rise: setup 11.25, hold 17.01; contour fall: setup 1.39, hold -3.09
    assert _value(tables, ("setup_rising", "rise_constraint"), 40, 40) == pytest.approx(11.25)
    assert _value(tables, ("setup_rising", "fall_constraint"), 40, 40) == pytest.approx(1.39)
    assert _value(tables, ("hold_rising", "fall_constraint"), 40, 40) == pytest.approx(17.01)
    assert _value(tables, ("hold_rising", "rise_constraint"), 40, 40) == pytest.approx(-3.09)


def test_independent_values_at_40ps(tmp_path):
    tables = _tables(liberty.read_results(CASE), "independent", "R", tmp_path)

    # contour rise: s_ind 9.30, h_ind 15.22; contour fall: s_ind -0.82, h_ind -4.98
    assert _value(tables, ("setup_rising", "rise_constraint"), 40, 40) == pytest.approx(9.30)
    assert _value(tables, ("setup_rising", "fall_constraint"), 40, 40) == pytest.approx(-0.82)
    assert _value(tables, ("hold_rising", "fall_constraint"), 40, 40) == pytest.approx(15.22)
    assert _value(tables, ("hold_rising", "rise_constraint"), 40, 40) == pytest.approx(-4.98)


@pytest.mark.parametrize("variant", ["contour", "independent"])
def test_every_position(variant, tmp_path):
    results = liberty.read_results(CASE)
    tables = _tables(results, variant, "R", tmp_path)

    assert len(results["constraints"]) == 18
    for entry in results["constraints"]:
        if variant == "contour":
            setup, hold = entry["point"]["setup_ps"], entry["point"]["hold_ps"]
        else:
            setup, hold = entry["s_ind_ps"], entry["h_ind_ps"]
        other = "fall" if entry["contour"] == "rise" else "rise"
        slews = (entry["data_slew_ps"], entry["clock_slew_ps"])
        setup_key = ("setup_rising", f"{entry['contour']}_constraint")
        hold_key = ("hold_rising", f"{other}_constraint")
        assert _value(tables, setup_key, *slews) == pytest.approx(setup, abs=5e-5)
        assert _value(tables, hold_key, *slews) == pytest.approx(hold, abs=5e-5)
        assert _value(tables, ("hold_rising", f"{entry['contour']}_constraint"), *slews) \
            != pytest.approx(hold, abs=0.5)


def test_falling_reference_edge(tmp_path):
    results = copy.deepcopy(liberty.read_results(CASE))
    catalogue = kit.load_catalogue()
    results["cell"] = next(cell.name for cell in map(catalogue.cell, catalogue.names())
                           if cell.ff and cell.reference_edge == "fall")
    for entry in results["constraints"]:
        entry["reference_edge"] = "fall"
    for arc in results["delay"]:
        arc["timing_type"] = "falling_edge"
    tables = _tables(results, "contour", kit.flavour_of(results["cell"]), tmp_path)

    assert {key[0] for key in tables} == {"setup_falling", "hold_falling"}
    assert _value(tables, ("setup_falling", "rise_constraint"), 40, 40) == pytest.approx(11.25)
    assert _value(tables, ("hold_falling", "fall_constraint"), 40, 40) == pytest.approx(17.01)
    assert _value(tables, ("hold_falling", "rise_constraint"), 40, 40) == pytest.approx(-3.09)
