# ------------------------------------------------------------------
# test_liberty.py : Liberty writer, results reader and tool reads
# ------------------------------------------------------------------
import copy
import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from contour_cases import anchored, restamped, with_contours
from liberty.parser import LibertyParser, parse_liberty
from liberty.types import select_cell, select_pin

from utcorr import kit
from utcorr.views import liberty
from utcorr.views.liberty import ResultsError

CASE = Path(__file__).parent / "cases" / "results_dffhqnx2_tt.json"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@pytest.fixture
def results():
    return copy.deepcopy(liberty.read_results(CASE))


@pytest.fixture
def header():
    return kit.header(kit.flavour_of(liberty.read_results(CASE)["cell"]), "tt")


def _write(tmp_path, results, header, variant="contour", comment_lines=()):
    name = liberty.library_name(variant, "tt")
    return liberty.write_library([results], variant, "tt", header, kit.load_catalogue(),
                                 tmp_path / "lib" / f"{name}.lib", list(comment_lines))


def _text(value):
    return str(value).strip('"')


# ------------------------------------------------------------------
# Names
# ------------------------------------------------------------------

def test_library_names():
    assert liberty.library_name("contour", "tt") == "utcorr_seq_tt"
    assert liberty.library_name("independent", "ss") == "utcorr_seq_independent_ss"
    with pytest.raises(ValueError, match="variant"):
        liberty.library_name("knee", "tt")
    with pytest.raises(ValueError, match="corner"):
        liberty.library_name("contour", "xx")


# ------------------------------------------------------------------
# Round trip through liberty-parser
# ------------------------------------------------------------------

def test_header_and_comment(tmp_path, results, header):
    path = _write(tmp_path, results, header, comment_lines=["written by test_header_and_comment"])
    text = path.read_text()
    library = parse_liberty(text)

    assert library.args == ["utcorr_seq_tt"]
    assert _text(library["delay_model"]) == "table_lookup"
    assert _text(library["time_unit"]) == header.time_unit
    assert _text(library["leakage_power_unit"]) == header.leakage_power_unit
    assert library["slew_derate_from_library"] == header.slew_derate_from_library
    assert library["slew_upper_threshold_pct_rise"] == header.slew_upper_threshold_pct_rise
    assert library["nom_voltage"] == header.nom_voltage
    assert _text(library["default_operating_conditions"]) == header.operating_conditions
    conditions = library.get_group("operating_conditions", header.operating_conditions)
    assert conditions["voltage"] == header.voltage
    assert conditions["temperature"] == header.temperature
    assert "normalized_driver_waveform" not in text
    assert "internal_power" not in text

    for expected in ("pushout fraction f 0.1000", "glitch bound g 0.0700 V",
                     "point policy diagonal", "run case-dffhqnx2-tt",
                     "hand-written test case for the Liberty writer",
                     "contour capturing a one: setup to rise_constraint, hold to fall_constraint",
                     "written by test_header_and_comment"):
        assert expected in text


def test_cell_values(tmp_path, results, header):
    text = _write(tmp_path, results, header).read_text()
    cell = select_cell(parse_liberty(text), results["cell"])

    # Area as the shipped cell group gives it
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name == results["cell"])
    shipped = parser.parse_liberty(kit.seq_liberty("R", "tt").read_text())
    assert cell["area"] == select_cell(shipped, results["cell"])["area"]
    assert f"area as given by the shipped library {shipped.args[0]}" in text

    # Supplies and leakage
    assert {group.args[0]: _text(group["pg_type"]) for group in cell.get_groups("pg_pin")} \
        == {"VDD": "primary_power", "VSS": "primary_ground"}
    # (241.7 + 255.4 + 269.9 + 285.3 + 301.5 + 318.4 + 336.3 + 354.9) / 8 = 2363.4 / 8 = 295.425
    assert cell["cell_leakage_power"] == pytest.approx(295.425, abs=5e-5)
    leakage = [(_text(group["when"]), group["value"]) for group in cell.get_groups("leakage_power")]
    assert leakage == [(state["when"], pytest.approx(state["value_pw"]))
                       for state in results["leakage"]]

    # State and pins
    ff = cell.get_groups("ff")[0]
    assert ff.args == ["IQ", "IQN"]
    assert _text(ff["clocked_on"]) == "CLK" and _text(ff["next_state"]) == "D"
    assert _text(select_pin(cell, "QN")["function"]) == "IQN"
    assert _text(select_pin(cell, "CLK")["clock"]) == "true"
    # CLK (0.4912 + 0.4837) / 2 = 0.48745, D (0.5561 + 0.5318) / 2 = 0.54395
    assert select_pin(cell, "CLK")["capacitance"] == pytest.approx(0.48745, abs=1e-4)
    assert select_pin(cell, "D")["capacitance"] == pytest.approx(0.54395, abs=1e-4)
    assert select_pin(cell, "D")["rise_capacitance"] == pytest.approx(0.5561)
    assert select_pin(cell, "D")["fall_capacitance"] == pytest.approx(0.5318)


def test_delay_tables(tmp_path, results, header):
    cell = select_cell(parse_liberty(_write(tmp_path, results, header).read_text()),
                       results["cell"])
    arc = results["delay"][0]
    timing = select_pin(cell, "QN").get_groups("timing")
    assert len(timing) == 1
    assert _text(timing[0]["related_pin"]) == "CLK"
    assert _text(timing[0]["timing_type"]) == "rising_edge"
    assert _text(timing[0]["timing_sense"]) == "non_unate"

    for name in DELAY_TABLES:
        table = timing[0].get_group(name)
        assert table.get_array("index_1").tolist()[0] == pytest.approx(arc["index_1"])
        assert table.get_array("index_2").tolist()[0] == pytest.approx(arc["index_2"])
        values = table.get_array("values")
        assert values.shape == (8, 7)
        assert values.tolist() == [pytest.approx(row, abs=5e-5) for row in arc[name]]


def test_unit_conversion(tmp_path, results, header):
    coarse = dataclasses.replace(header, time_unit="1ns", capacitive_load_unit=(1.0, "pf"),
                                 leakage_power_unit="1nW")
    text = _write(tmp_path, results, coarse).read_text()
    cell = select_cell(parse_liberty(text), results["cell"])

    assert 'time_unit : "1ns";' in text and "capacitive_load_unit (1,pf);" in text
    setup = [group for group in select_pin(cell, "D").get_groups("timing")
             if _text(group["timing_type"]) == "setup_rising"][0]
    table = setup.get_group("rise_constraint")
    # 10, 40, 160 ps in ns; 11.25 ps at data 40 ps, clock 40 ps in ns
    assert table.get_array("index_1").tolist()[0] == pytest.approx([0.01, 0.04, 0.16])
    assert table.get_array("values")[1][1] == pytest.approx(0.01125, abs=1e-9)
    cell_rise = select_pin(cell, "QN").get_groups("timing")[0].get_group("cell_rise")
    # 1.1 fF in pF, 55.166 ps in ns
    assert cell_rise.get_array("index_2")[0][1] == pytest.approx(0.0011, abs=1e-9)
    assert cell_rise.get_array("values")[0][0] == pytest.approx(0.055166, abs=1e-9)
    # 241.7 pW in nW
    assert cell.get_groups("leakage_power")[0]["value"] == pytest.approx(0.2417, abs=1e-9)


@pytest.mark.parametrize("field, unit", [
    ("time_unit", "1furlong"),
    ("leakage_power_unit", "pW"),
    ("capacitive_load_unit", (1.0, "nh")),
])
def test_unknown_unit_raises(tmp_path, results, header, field, unit):
    with pytest.raises(ValueError, match=field):
        _write(tmp_path, results, dataclasses.replace(header, **{field: unit}))


# ------------------------------------------------------------------
# Tool reads
# ------------------------------------------------------------------

@pytest.mark.parametrize("variant", ["contour", "independent"])
def test_opensta_reads(tmp_path, results, header, variant):
    path = _write(tmp_path, results, header, variant)
    name = liberty.library_name(variant, "tt")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f'puts "read [get_full_name [get_lib_cells {name}/{results["cell"]}]]"\n')
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert [line for line in output.splitlines() if "Warning" in line or "Error" in line] == []
    assert f"read {name}/{results['cell']}" in output


@pytest.mark.parametrize("variant", ["contour", "independent"])
def test_yosys_reads(tmp_path, results, header, variant):
    path = _write(tmp_path, results, header, variant)
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Imported 1 cell types" in output
    assert [line for line in output.splitlines()
            if "warning" in line.lower() or "error" in line.lower()] == []


# ------------------------------------------------------------------
# Results file errors
# ------------------------------------------------------------------

def test_missing_results_file(tmp_path):
    path = tmp_path / "DFFHQNx2_ASAP7_75t_R.json"
    with pytest.raises(ResultsError, match="cannot be read") as error:
        liberty.read_results(path)
    assert str(path) in str(error.value)


def test_garbled_results_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(ResultsError, match="not valid JSON") as error:
        liberty.read_results(path)
    assert str(path) in str(error.value)


def _drop(key):
    def change(data, *route):
        for step in route:
            data = data[step]
        del data[key]
    return change


def _set(value):
    def change(data, *route):
        for step in route[:-1]:
            data = data[step]
        data[route[-1]] = value
    return change


@pytest.mark.parametrize("change, route, key", [
    (_drop("setup_ps"), ("constraints", 3, "point"), "constraints[3].point.setup_ps: missing"),
    (_drop("value_pw"), ("leakage", 1), "leakage[1].value_pw: missing"),
    (_drop("constraints"), (), "constraints: missing"),
    (_set(2), ("format",), "format: format 2 is not 1"),
    (_set("12.5"), ("delay", 0, "rise_transition", 2, 4), "delay[0].rise_transition[2][4]"),
    (_set(math.nan), ("pins", "D", "rise_capacitance_ff"), "pins.D.rise_capacitance_ff"),
    (_set([5, 10, 10, 30, 40, 80, 160, 320]), ("delay", 0, "index_1"), "delay[0].index_1[2]"),
    (_set("one"), ("constraints", 0, "contour"), "constraints[0].contour"),
    (_set("knee"), ("constraints", 5, "point", "policy"), "constraints[5].point.policy"),
    (_set(-3), ("constraints", 7, "runs", "h_ind"), "constraints[7].runs.h_ind"),
    (_set(True), ("glitch_bound_v",), "glitch_bound_v: not a number"),
    (_set('CLK"; value : 0'), ("leakage", 2, "when"), "leakage[2].when"),
])
def test_garbled_key(tmp_path, change, route, key):
    data = json.loads(CASE.read_text())
    change(data, *route)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError) as error:
        liberty.read_results(path)
    assert f"results file {path}: {key}" in str(error.value)


def test_short_table_row(tmp_path):
    data = json.loads(CASE.read_text())
    data["delay"][0]["cell_fall"].pop()
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match=r"delay\[0\].cell_fall: needs 8 rows of 7"):
        liberty.read_results(path)


# ------------------------------------------------------------------
# Incomplete or inconsistent constraint arcs
# ------------------------------------------------------------------

POSITIONS = [(data_slew, clock_slew, contour) for data_slew in (10, 40, 160)
             for clock_slew in (10, 40, 160) for contour in ("rise", "fall")]


@pytest.mark.parametrize("data_slew, clock_slew, contour", POSITIONS)
def test_missing_position_raises(tmp_path, results, header, data_slew, clock_slew, contour):
    results["constraints"] = [
        entry for entry in results["constraints"]
        if (entry["data_slew_ps"], entry["clock_slew_ps"], entry["contour"])
        != (data_slew, clock_slew, contour)]
    assert len(results["constraints"]) == 17
    with pytest.raises(ResultsError, match=f"data slew {data_slew} ps, clock slew {clock_slew} "
                                           f"ps, contour {contour}"):
        _write(tmp_path, results, header)
    assert not (tmp_path / "lib").exists()


def test_missing_slew_row_raises(tmp_path, results, header):
    results["constraints"] = [entry for entry in results["constraints"]
                              if entry["data_slew_ps"] != 160]
    with pytest.raises(ResultsError, match="2 data slews and 3 clock slews"):
        _write(tmp_path, results, header)


def test_repeated_position_raises(tmp_path, results, header):
    results["constraints"].append(copy.deepcopy(results["constraints"][4]))
    with pytest.raises(ResultsError, match="repeats"):
        _write(tmp_path, results, header)


# ------------------------------------------------------------------
# Refined constraint grids
# ------------------------------------------------------------------

REFINED_DATA_SLEWS = [10.0, 25.0, 40.0, 160.0]
REFINED_CLOCK_SLEWS = [10.0, 25.0, 40.0, 100.0, 160.0]

# contour and quantities that each written table holds
CONTOUR_TABLES = {
    ("setup_rising", "rise_constraint"): ("rise", "setup_ps", "s_ind_ps"),
    ("setup_rising", "fall_constraint"): ("fall", "setup_ps", "s_ind_ps"),
    ("hold_rising", "rise_constraint"):  ("fall", "hold_ps", "h_ind_ps"),
    ("hold_rising", "fall_constraint"):  ("rise", "hold_ps", "h_ind_ps"),
}


def refined_value(contour, quantity, i, j):
    """Every quantity, contour and slew pair gets its own value, exact at 4 decimals."""
    offsets = {"setup_ps": 10.0, "s_ind_ps": 20.0, "hold_ps": 30.0, "h_ind_ps": 40.0}
    return offsets[quantity] + (0.0 if contour == "rise" else 100.0) + 2.0 * i + 0.25 * j


def refined(results, data_slews=REFINED_DATA_SLEWS, clock_slews=REFINED_CLOCK_SLEWS):
    template = results["constraints"][0]
    entries = []
    for i, data_slew in enumerate(data_slews):
        for j, clock_slew in enumerate(clock_slews):
            for contour in ("rise", "fall"):
                entry = copy.deepcopy(template)
                entry.update(contour=contour, data_slew_ps=data_slew, clock_slew_ps=clock_slew,
                             s_ind_ps=refined_value(contour, "s_ind_ps", i, j),
                             h_ind_ps=refined_value(contour, "h_ind_ps", i, j))
                entry["point"].update(setup_ps=refined_value(contour, "setup_ps", i, j),
                                      hold_ps=refined_value(contour, "hold_ps", i, j))
                entries.append(entry)
    results["constraints"] = entries
    return results


@pytest.mark.parametrize("variant", ["contour", "independent"])
def test_refined_grid_of_4_by_5(tmp_path, results, header, variant):
    refined(results)
    assert len(results["constraints"]) == 4 * 5 * 2
    library = parse_liberty(_write(tmp_path, results, header, variant).read_text())

    template = library.get_group("lu_table_template", "constraint_template_4x5")
    assert template.get_array("index_1").tolist() == [REFINED_DATA_SLEWS]
    assert template.get_array("index_2").tolist() == [REFINED_CLOCK_SLEWS]

    timing = select_pin(select_cell(library, results["cell"]), "D").get_groups("timing")
    assert [_text(group["timing_type"]) for group in timing] == ["setup_rising", "hold_rising"]
    for group in timing:
        for position in ("rise_constraint", "fall_constraint"):
            contour, point_key, independent_key = CONTOUR_TABLES[
                (_text(group["timing_type"]), position)]
            quantity = point_key if variant == "contour" else independent_key
            table = group.get_group(position)
            assert table.args == ["constraint_template_4x5"]
            assert table.get_array("index_1").tolist() == [REFINED_DATA_SLEWS]
            assert table.get_array("index_2").tolist() == [REFINED_CLOCK_SLEWS]
            assert table.get_array("values").tolist() == [
                [refined_value(contour, quantity, i, j) for j in range(5)] for i in range(4)]


@pytest.mark.parametrize("data_slew, clock_slew, contour", [
    (25.0, 100.0, "rise"), (160.0, 10.0, "fall"), (10.0, 160.0, "rise")])
def test_refined_grid_with_a_hole_raises(tmp_path, results, header, data_slew, clock_slew,
                                         contour):
    refined(results)
    results["constraints"] = [
        entry for entry in results["constraints"]
        if (entry["data_slew_ps"], entry["clock_slew_ps"], entry["contour"])
        != (data_slew, clock_slew, contour)]
    assert len(results["constraints"]) == 4 * 5 * 2 - 1
    with pytest.raises(ResultsError, match=f"no entry for data slew {data_slew} ps, clock slew "
                                           f"{clock_slew} ps, contour {contour}"):
        _write(tmp_path, results, header)
    assert not (tmp_path / "lib").exists()


def test_each_refined_grid_has_its_own_template(tmp_path, results, header):
    other = _falling_edge_results(results)
    refined(results)
    refined(other, REFINED_DATA_SLEWS, [10.0, 20.0, 40.0, 80.0, 160.0])
    path = liberty.write_library([results, other], "contour", "tt", header,
                                 kit.load_catalogue(), tmp_path / "two.lib", [])
    library = parse_liberty(path.read_text())

    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert list(templates) == ["constraint_template_4x5", "constraint_template_4x5_2",
                               "delay_template_8x7"]
    assert templates["constraint_template_4x5_2"].get_array("index_2").tolist() \
        == [[10.0, 20.0, 40.0, 80.0, 160.0]]
    for cell, name in ((results["cell"], "constraint_template_4x5"),
                       (other["cell"], "constraint_template_4x5_2")):
        for group in select_pin(select_cell(library, cell), "D").get_groups("timing"):
            assert group.get_group("rise_constraint").args == [name]

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output


def test_reference_edge_against_catalogue(tmp_path, results, header):
    for entry in results["constraints"]:
        entry["reference_edge"] = "fall"
    with pytest.raises(ResultsError, match="CLK fall, the catalogue gives CLK rise"):
        _write(tmp_path, results, header)


def test_arc_not_in_catalogue(tmp_path, results, header):
    for entry in results["constraints"]:
        entry["pin"], entry["related_pin"] = "CLK", "D"
    with pytest.raises(ResultsError, match="arc CLK to D .* not in the cell catalogue"):
        _write(tmp_path, results, header)


def test_corner_mismatch(tmp_path, results, header):
    results["corner"] = "ss"
    with pytest.raises(ResultsError, match="corner ss in library of corner tt"):
        _write(tmp_path, results, header)


def test_cell_given_twice(tmp_path, results, header):
    with pytest.raises(ResultsError, match="given twice"):
        liberty.write_library([results, copy.deepcopy(results)], "contour", "tt", header,
                              kit.load_catalogue(), tmp_path / "twice.lib", [])


def _falling_edge_results(results):
    catalogue = kit.load_catalogue()
    other = copy.deepcopy(results)
    other["cell"] = next(cell.name for cell in map(catalogue.cell, catalogue.names())
                         if cell.ff and cell.reference_edge == "fall")
    for entry in other["constraints"]:
        entry["reference_edge"] = "fall"
    for arc in other["delay"]:
        arc["timing_type"] = "falling_edge"
    return other


def test_two_cells(tmp_path, results, header):
    other = _falling_edge_results(results)
    path = liberty.write_library([results, other], "contour", "tt", header,
                                 kit.load_catalogue(), tmp_path / "two.lib", [])
    text = path.read_text()
    library = parse_liberty(text)

    assert [group.args[0] for group in library.get_groups("cell")] == [results["cell"],
                                                                       other["cell"]]
    assert [group.args[0] for group in library.get_groups("lu_table_template")] \
        == ["constraint_template_3x3", "delay_template_8x7"]
    timing = select_pin(select_cell(library, other["cell"]), "D").get_groups("timing")
    assert [_text(group["timing_type"]) for group in timing] == ["setup_falling", "hold_falling"]

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0
    assert "Warning" not in run.stdout + run.stderr and "Error" not in run.stdout + run.stderr


def test_pushout_differs_between_cells(tmp_path, results, header):
    other = _falling_edge_results(results)
    other["pushout_fraction"] = 0.2
    with pytest.raises(ValueError, match="differ in pushout_fraction"):
        liberty.write_library([results, other], "contour", "tt", header,
                              kit.load_catalogue(), tmp_path / "two.lib", [])


def test_comment_cannot_close_early(tmp_path, results, header):
    with pytest.raises(ValueError, match="comment line"):
        _write(tmp_path, results, header, comment_lines=["f = 0.1 */ library (x) {"])


def test_shipped_area_of_unknown_cell():
    with pytest.raises(ValueError, match="DFFHQNx9_ASAP7_75t_R"):
        liberty.shipped_area("DFFHQNx9_ASAP7_75t_R", "tt")


# ------------------------------------------------------------------
# Contours that miss their gate
# ------------------------------------------------------------------

def _constraint_tables(path):
    cell = select_cell(parse_liberty(path.read_text()), "DFFHQNx2_ASAP7_75t_R")
    found = set()
    for group in select_pin(cell, "D").get_groups("timing"):
        for position in ("rise_constraint", "fall_constraint"):
            if group.get_groups(position):
                found.add((_text(group["timing_type"]), position))
    return found


@pytest.mark.parametrize("broken, kept", [
    (None, {("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
            ("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint")}),
    ("rise", {("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint")}),
    ("fall", {("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint")}),
])
def test_contour_that_misses_is_left_out(tmp_path, results, header, broken, kept):
    path = _write(tmp_path, with_contours(results, broken), header)
    assert _constraint_tables(path) == kept
    text = path.read_text()
    assert ("left out" in text) == (broken is not None)
    if broken:
        assert f"of the {broken} contour, which fails at data 40 ps, clock 40 ps" in text
        assert "error +2.001 ps" in text


def test_independent_variant_keeps_every_table(tmp_path, results, header):
    path = _write(tmp_path, with_contours(results, "rise"), header, "independent")
    assert len(_constraint_tables(path)) == 4
    assert "left out" not in path.read_text()


def test_garbled_contour_in_results_raises(tmp_path, results):
    results = with_contours(results)
    results["contours"][0]["setup_arm"][3]["hold_ps"] = "x"
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    with pytest.raises(ResultsError, match=r"contours\[0\]: setup_arm\[3\] lacks a finite"):
        liberty.read_results(path)


@pytest.mark.parametrize("key", ["s_ind_ps", "h_ind_ps"])
def test_contour_of_another_anchor_than_the_written_one_is_refused(tmp_path, results, key):
    results = with_contours(results)
    entry = [e for e in results["constraints"] if (e["contour"], e["data_slew_ps"],
                                                    e["clock_slew_ps"]) == ("rise", 40, 40)][0]
    entry[key] += 0.1
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    with pytest.raises(ResultsError, match=rf"contours\[0\]: {key} .* is not the constraint"):
        liberty.read_results(path)


def test_contour_whose_written_point_misses_is_left_out(tmp_path, results, header):
    # the written hold lies 0.06 ps under the greatest hold that the setup arm needs at s >= S
    results = with_contours(results)
    record = results["contours"][0]
    setup = record["point"]["setup_ps"]
    record["point"]["hold_ps"] = max(p["hold_ps"] for p in record["setup_arm"]
                                     if p["setup_ps"] >= setup) - 0.06
    restamped(record)
    path = _write(tmp_path, anchored(results), header)

    assert _constraint_tables(path) == {("setup_rising", "fall_constraint"),
                                        ("hold_rising", "rise_constraint")}
    assert "needs hold +0.060 ps over H" in path.read_text()


# ------------------------------------------------------------------
# Combinational library
# ------------------------------------------------------------------
COMB_CASES = [Path(__file__).parent / "cases" / name
              for name in ("results_invx1_tt.json", "results_nand2xp5_tt.json")]


@pytest.fixture
def comb_results():
    return [copy.deepcopy(liberty.read_results(path)) for path in COMB_CASES]


def _write_comb(tmp_path, results, corner="tt", comment_lines=()):
    name = liberty.library_name("comb", corner)
    return liberty.write_comb_library(results, corner, kit.load_catalogue(),
                                      tmp_path / "lib" / f"{name}.lib", list(comment_lines))


def test_comb_library_name():
    assert liberty.library_name("comb", "ff") == "utcorr_comb_ff"
    with pytest.raises(ValueError, match="'comb' is not a sequential variant"):
        liberty.write_library([liberty.read_results(CASE)], "comb", "tt",
                              kit.header("R", "tt"), kit.load_catalogue(), Path("unused.lib"), [])


def test_comb_header_from_the_cells_own_libraries(tmp_path, comb_results):
    text = _write_comb(tmp_path, comb_results, comment_lines=["written by a test"]).read_text()
    library = parse_liberty(text)
    header = kit.comb_header("NAND2xp5_ASAP7_75t_R", "tt")

    assert library.args == ["utcorr_comb_tt"]
    assert _text(library["time_unit"]) == header.time_unit
    assert _text(library["leakage_power_unit"]) == header.leakage_power_unit
    assert library["slew_derate_from_library"] == header.slew_derate_from_library
    assert library["input_threshold_pct_rise"] == header.input_threshold_pct_rise
    assert library["nom_voltage"] == header.nom_voltage
    assert _text(library["default_operating_conditions"]) == header.operating_conditions
    assert library.get_group("operating_conditions", header.operating_conditions)["voltage"] \
        == header.voltage
    for expected in ("asap7sc7p5t_INVBUF_RVT_TT_nldm_211120",
                     "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120",
                     "NAND2xp5_ASAP7_75t_R A to Y: slowest of the side states B",
                     "NAND2xp5_ASAP7_75t_R B to Y: slowest of the side states A",
                     "run case-invx1-tt", "written by a test"):
        assert expected in text
    for absent in ("normalized_driver_waveform", "internal_power", "ff (", "setup_rising",
                   "clock : true"):
        assert absent not in text


@pytest.mark.parametrize("number", [0, 1])
def test_comb_cell_values(tmp_path, comb_results, number):
    result = comb_results[number]
    library = parse_liberty(_write_comb(tmp_path, comb_results).read_text())
    cell = select_cell(library, result["cell"])
    catalogue_cell = kit.load_catalogue().cell(result["cell"])

    # Area as the cell's own shipped library gives it
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name == result["cell"])
    shipped = parser.parse_liberty(kit.liberty_text(kit.comb_liberty(result["cell"], "tt")))
    assert cell["area"] == select_cell(shipped, result["cell"])["area"]

    # Supplies and leakage
    assert {group.args[0]: _text(group["pg_type"]) for group in cell.get_groups("pg_pin")} \
        == {"VDD": "primary_power", "VSS": "primary_ground"}
    values = [state["value_pw"] for state in result["leakage"]]
    # (35.25 + 37.75) / 2 = 36.5 and (21.8 + 32.9 + 35.2 + 50.5) / 4 = 35.1
    assert cell["cell_leakage_power"] == pytest.approx((36.5, 35.1)[number], abs=5e-5)
    assert [(_text(group["when"]), group["value"]) for group in cell.get_groups("leakage_power")] \
        == [(state["when"], pytest.approx(value))
            for state, value in zip(result["leakage"], values)]

    # Pins and timing
    assert _text(select_pin(cell, "Y")["function"]) == catalogue_cell.function["Y"]
    for pin in catalogue_cell.inputs:
        info = result["pins"][pin]
        assert select_pin(cell, pin)["capacitance"] == pytest.approx(
            (info["rise_capacitance_ff"] + info["fall_capacitance_ff"]) / 2, abs=5e-5)
        assert select_pin(cell, pin)["rise_capacitance"] == pytest.approx(
            info["rise_capacitance_ff"])
    timing = select_pin(cell, "Y").get_groups("timing")
    assert [_text(group["related_pin"]) for group in timing] == catalogue_cell.inputs
    for group, arc in zip(timing, result["delay"]):
        assert _text(group["timing_sense"]) == "negative_unate"
        assert _text(group["timing_type"]) == "combinational"
        for name in DELAY_TABLES:
            table = group.get_group(name)
            assert table.get_array("index_1").tolist()[0] == pytest.approx(arc["index_1"])
            assert table.get_array("index_2").tolist()[0] == pytest.approx(arc["index_2"])
            assert table.get_array("values").tolist() == [pytest.approx(row, abs=5e-5)
                                                          for row in arc[name]]


def test_comb_templates_of_each_grid(tmp_path, comb_results):
    library = parse_liberty(_write_comb(tmp_path, comb_results).read_text())
    assert [group.args[0] for group in library.get_groups("lu_table_template")] \
        == ["delay_template_3x3", "delay_template_3x4", "delay_template_4x4"]


def test_opensta_and_yosys_read_the_comb_library(tmp_path, comb_results):
    path = _write_comb(tmp_path, comb_results)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n" + "".join(
        f'puts "read [get_full_name [get_lib_cells utcorr_comb_tt/{result["cell"]}]]"\n'
        for result in comb_results))
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert [line for line in output.splitlines() if "Warning" in line or "Error" in line] == []
    for result in comb_results:
        assert f"read utcorr_comb_tt/{result['cell']}" in output

    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Imported 2 cell types" in output
    assert [line for line in output.splitlines()
            if "warning" in line.lower() or "error" in line.lower()] == []


def test_empty_constraints_only_for_combinational_arcs(tmp_path, results):
    liberty.check_results(liberty.read_results(COMB_CASES[0]), "comb case")
    results["constraints"] = []
    with pytest.raises(ResultsError, match="constraints: empty, and only results whose every "
                                           "delay arc is combinational"):
        liberty.check_results(results, "flip-flop without constraints")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["delay"].pop(), "no delay arc from B"),
    (lambda data: data["delay"].append(copy.deepcopy(data["delay"][0])),
     r"arcs from A under when '\(none\)' and '\(none\)' overlap in B"),
    (lambda data: data["delay"][1].update(timing_type="rising_edge"),
     "constraints: empty, and only results"),
    (lambda data: data["delay"][0].update(related_pin="Y"), "arc Y to Y is not an input"),
    (lambda data: data["delay"][0].update(side_states=[{"B": 2}]), "side_states"),
    (lambda data: data["delay"][1].update(side_states=[{"B": 1}]), "side_states"),
    (lambda data: data["pins"].update(C={"direction": "output"}), "differ from the catalogue"),
    (lambda data: data.update(corner="ss"), "corner ss in library of corner tt"),
    (lambda data: data["constraints"].append(
        dict(liberty.read_results(CASE)["constraints"][0], pin="A", related_pin="B")),
     "constraint entries"),
])
def test_garbled_comb_results_raise(tmp_path, comb_results, change, message):
    change(comb_results[1])
    with pytest.raises(ResultsError, match=message):
        _write_comb(tmp_path, comb_results)
    assert not (tmp_path / "lib").exists()


def test_comb_writer_refuses_a_flip_flop(tmp_path, results):
    with pytest.raises(ValueError, match="class flip-flop, and this writer holds combinational"):
        _write_comb(tmp_path, [results])


def test_comb_cell_given_twice(tmp_path, comb_results):
    with pytest.raises(ResultsError, match="given twice"):
        _write_comb(tmp_path, comb_results + [copy.deepcopy(comb_results[0])])


def test_comb_headers_that_differ_raise(tmp_path, comb_results, monkeypatch):
    shipped = kit.comb_header

    def header(cell_name, corner):
        found = shipped(cell_name, corner)
        if cell_name.startswith("NAND2"):
            return dataclasses.replace(found, slew_derate_from_library=0.5)
        return found

    monkeypatch.setattr(kit, "comb_header", header)
    with pytest.raises(ValueError, match="differ in slew_derate_from_library: INVx1_ASAP7_75t_R "
                                         r"in \S+ has 1.0, NAND2xp5_ASAP7_75t_R in \S+ has 0.5"):
        _write_comb(tmp_path, comb_results)


def test_comb_library_at_ff_names_the_corner_conditions(tmp_path, comb_results):
    # INVBUF names its ff conditions PVT_0P77V_0C and SIMPLE's 250407 release FF_0.77_0
    for result in comb_results:
        result["corner"] = "ff"
    text = _write_comb(tmp_path, comb_results, corner="ff").read_text()
    assert "operating_conditions (PVT_0P77V_0C)" in text
    assert "default_operating_conditions : PVT_0P77V_0C;" in text
    assert "FF_0.77_0" not in text


def test_comb_headers_that_differ_in_voltage_raise(tmp_path, comb_results, monkeypatch):
    shipped = kit.comb_header

    def header(cell_name, corner):
        found = shipped(cell_name, corner)
        if cell_name.startswith("NAND2"):
            return dataclasses.replace(found, voltage=found.voltage + 0.01)
        return found

    monkeypatch.setattr(kit, "comb_header", header)
    with pytest.raises(ValueError, match="differ in voltage"):
        _write_comb(tmp_path, comb_results)


def test_comb_library_without_shipped_library_raises(tmp_path, comb_results, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(kit.KitError, match="does not exist"):
        _write_comb(tmp_path, comb_results)


# ------------------------------------------------------------------
# Arcs of both senses
# ------------------------------------------------------------------
XOR_CASE = Path(__file__).parent / "cases" / "results_xor2xp5_tt.json"
XOR_READS = {name: Path(__file__).parent / "cases" / f"xor_states.{name}"
             for name in ("v", "sdf", "tcl")}
SECTION = re.compile(r"^utcorr section (.+)$")


@pytest.fixture
def xor_results():
    return copy.deepcopy(liberty.read_results(XOR_CASE))


def test_xor_arcs_carry_when_and_sdf_cond(tmp_path, xor_results):
    text = _write_comb(tmp_path, [xor_results]).read_text()
    cell = select_cell(parse_liberty(text), "XOR2xp5_ASAP7_75t_R")
    timing = select_pin(cell, "Y").get_groups("timing")

    assert [(_text(group["related_pin"]), _text(group["timing_sense"]), _text(group["when"]),
             _text(group["sdf_cond"])) for group in timing] == [
        ("A", "positive_unate", "!B", "B == 1'b0"), ("A", "negative_unate", "B", "B == 1'b1"),
        ("B", "positive_unate", "!A", "A == 1'b0"), ("B", "negative_unate", "A", "A == 1'b1")]
    for group, arc in zip(timing, xor_results["delay"]):
        assert group.get_group("cell_rise").get_array("values").tolist() \
            == [pytest.approx(row, abs=5e-5) for row in arc["cell_rise"]]
    assert "XOR2xp5_ASAP7_75t_R A to Y when !B: measured in the side state !B alone" in text


@pytest.mark.parametrize("change, message", [
    (lambda data: data["delay"].pop(1),
     r"the whens '!B' of the arcs from A leave B without an arc"),
    (lambda data: data["delay"][1].update(when="!B", sdf_cond="B == 1'b0",
                                          timing_sense="positive_unate",
                                          side_states=[{"B": 0}]),
     r"arcs from A under when '!B' and '!B' overlap in !B"),
    (lambda data: data["delay"][1].update(when="B | !B"),
     r"when 'B \| !B' allows !B, B, its sdf_cond \"B == 1'b1\" allows B"),
    (lambda data: data["delay"][0].update(timing_sense="negative_unate"),
     r"timing_sense negative_unate, the function gives positive_unate in !B"),
    (lambda data: data["delay"][2].update(side_states=[{"A": 1}]),
     r"measured in the side states \[\{'A': 1\}\], its when allows !A"),
    (lambda data: data["delay"][0].pop("sdf_cond"), r"delay\[0\]\.sdf_cond: missing"),
    (lambda data: data["delay"][0].update(sdf_cond='B == "0"'), "is not an SDF condition"),
    (lambda data: data["delay"][3].update(when="A;"), "is not a Liberty boolean expression"),
], ids=["missing", "overlapping", "when and sdf_cond differ", "sense", "side state",
        "no sdf_cond", "garbled sdf_cond", "garbled when"])
def test_garbled_xor_results_raise(tmp_path, xor_results, change, message):
    change(xor_results)
    with pytest.raises(ResultsError, match=message):
        _write_comb(tmp_path, [xor_results])
    assert not (tmp_path / "lib").exists()


def test_opensta_reads_each_side_state_of_the_xor(tmp_path, xor_results):
    path = _write_comb(tmp_path, [xor_results])
    environment = dict(os.environ, UTCORR_LIBERTY=str(path),
                       UTCORR_NETLIST=str(XOR_READS["v"]), UTCORR_SDF=str(XOR_READS["sdf"]))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(XOR_READS["tcl"])],
                         capture_output=True, text=True, timeout=120, env=environment)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert [line for line in output.splitlines() if "Warning" in line or "Error" in line] == []
    sections, current = {}, None
    for line in output.splitlines():
        if match := SECTION.match(line):
            current = match.group(1)
            sections[current] = []
        elif current is not None and line.strip():
            sections[current].append(line.strip())
    assert list(sections) == ["cell", "edges", "b0 rise", "b0 fall", "b1 rise", "b1 fall",
                              "annotated", "end"]

    # every when with the senses it carries
    cell = sections["cell"]
    for when, edges in (("!B", ["^ -> ^", "v -> v"]), ("B", ["^ -> v", "v -> ^"]),
                        ("!A", ["^ -> ^", "v -> v"]), ("A", ["^ -> v", "v -> ^"])):
        at = cell.index(f"when {when}")
        assert cell[at + 1:at + 3] == edges, when
    assert [line for line in sections["edges"] if line.startswith("Condition")] \
        == ["Condition: B", "Condition: !B"]

    # B held low takes the positive arc, B held high the negative one; 20 ps and 1 fF are
    # the second grid point of each axis
    arcs = {arc["when"]: arc for arc in xor_results["delay"] if arc["related_pin"] == "A"}
    for level, when, edges in (("0", "!B", {"rise": "^", "fall": "v"}),
                               ("1", "B", {"rise": "v", "fall": "^"})):
        for edge, start in edges.items():
            lines = sections[f"b{level} {edge}"]
            assert f"0.000    0.000 {start} a (in)" in lines
            table = arcs[when][f"cell_{edge}"]
            found = [line for line in lines if "u_xor/Y (XOR2xp5_ASAP7_75t_R)" in line]
            assert len(found) == 1 and float(found[0].split()[0]) \
                == pytest.approx(table[1][1], abs=5e-4), (level, edge, found)

    # each COND annotates the arc whose sdf_cond it names
    annotated = sections["annotated"]
    assert annotated[annotated.index("Annotated Arcs") + 1:] == [
        "delay              u_xor/A -> u_xor/Y B == 1'b1",
        "delay              u_xor/A -> u_xor/Y B == 1'b0",
        "delay              u_xor/B -> u_xor/Y A == 1'b1",
        "delay              u_xor/B -> u_xor/Y A == 1'b0",
        "Unannotated Arcs"]
