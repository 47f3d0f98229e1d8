# ------------------------------------------------------------------
# view_cases.py : three-corner results and written views for tests
# ------------------------------------------------------------------
import copy
import json
import re
from pathlib import Path

from contour_cases import with_contours

from utcorr import kit
from utcorr.cli import main
from utcorr.views import liberty

ROOT    = Path(__file__).parents[1]
CASES   = Path(__file__).parent / "cases"
CI      = ROOT / "configs" / "ci.toml"
HARNESS = ROOT / "designs" / "harness.toml"
FLOP    = "DFFHQNx2_ASAP7_75t_R"
INV     = "INVx1_ASAP7_75t_R"
NAND    = "NAND2xp5_ASAP7_75t_R"
NOR     = "NOR2xp33_ASAP7_75t_R"
XOR     = "XOR2xp5_ASAP7_75t_R"
CELLS   = (FLOP, INV, NAND, NOR, XOR)
RUN_ID  = "case-views"

RESULT_FILES = {FLOP: "results_dffhqnx2_tt.json",
                INV:  "results_invx1_tt.json",
                NAND: "results_nand2xp5_tt.json",
                NOR:  "results_nor2xp33_tt.json",
                XOR:  "results_xor2xp5_tt.json"}

# ff faster and ss slower than tt, so the three positions of a triple differ
SCALES = {"ff": 0.8, "tt": 1.0, "ss": 1.3}

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRIPLE       = re.compile(r"\((-?\d+\.\d+):(-?\d+\.\d+):(-?\d+\.\d+)\)")


# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

def case(cell):
    """A fresh copy of the committed tt results of a cell."""
    return json.loads((CASES / RESULT_FILES[cell]).read_text())


def at_corner(results, corner):
    """The tt results with delays, anchors and points scaled to a corner."""
    results = copy.deepcopy(results)
    scale = SCALES[corner]
    results.update(corner=corner, run_id=RUN_ID)
    for arc in results["delay"]:
        for name in DELAY_TABLES:
            arc[name] = [[value * scale for value in row] for row in arc[name]]
    for entry in results["constraints"]:
        entry["s_ind_ps"] *= scale
        entry["h_ind_ps"] *= scale
        entry["point"]["setup_ps"] *= scale
        entry["point"]["hold_ps"] *= scale
    return results


def three_corners(bases=None):
    """corner -> cell -> results of every cell, from the given tt results or the cases."""
    bases = bases or {}
    return {corner: {cell: at_corner(bases.get(cell) or case(cell), corner) for cell in CELLS}
            for corner in SCALES}


def with_missed_contour(results, edge):
    """The results with both traced contours, the one of the given edge missing its replay
    bound, so the contour library leaves it out."""
    return with_contours(results, edge)


def hand_results():
    """tt results whose last intervals hold distinct values, scaled to ff and ss."""
    inverter = case(INV)
    arc = inverter["delay"][0]
    assert (arc["index_1"], arc["index_2"]) == ([5, 20, 80], [0.6, 1.2, 2.4])
    arc["cell_rise"] = [[4, 6, 9], [7, 10, 14], [12, 22, 30]]
    arc["cell_fall"] = [[5, 8, 11], [9, 13, 18], [15, 26, 35]]

    # rise contour's setup and fall contour's hold, data 40 and 160 ps by clock 40 and 160 ps
    flop = case(FLOP)
    setups = {(40, 40): 11, (40, 160): 7, (160, 40): 23, (160, 160): 15}
    holds = {(40, 40): -3, (40, 160): 2, (160, 40): -9, (160, 160): -4}
    for entry in flop["constraints"]:
        pair = (entry["data_slew_ps"], entry["clock_slew_ps"])
        if entry["contour"] == "rise" and pair in setups:
            entry["point"]["setup_ps"] = setups[pair]
        if entry["contour"] == "fall" and pair in holds:
            entry["point"]["hold_ps"] = holds[pair]
    return three_corners({INV: inverter, FLOP: flop})


def written_tables(results, variant):
    """corner -> cell -> the tables that the Liberty writer puts into the library."""
    catalogue = kit.load_catalogue()
    return {corner: {cell: liberty.written_tables(data, catalogue.cell(cell), variant)
                     for cell, data in cells.items()}
            for corner, cells in results.items()}


# ------------------------------------------------------------------
# Build folder
# ------------------------------------------------------------------

def store(build, results):
    for corner, cells in results.items():
        for cell, data in cells.items():
            path = build / "results" / corner / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))


def written_build(build, results=None, config=CI):
    """A build folder with stored results and every library and view that `write` gives."""
    store(build, results or three_corners())
    status = main(["--config", str(config), "--build", str(build), "write"])
    assert status == 0
    return build


# ------------------------------------------------------------------
# Text
# ------------------------------------------------------------------

def line_of(text, start):
    """The one line of the text that begins, after its indent, with start."""
    found = [line for line in text.splitlines() if line.lstrip().startswith(start)]
    assert len(found) == 1, f"{len(found)} lines begin with {start!r}"
    return found[0]


def triples(line):
    return [tuple(float(value) for value in match) for match in TRIPLE.findall(line)]
