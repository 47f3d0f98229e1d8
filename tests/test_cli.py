# ------------------------------------------------------------------
# test_cli.py : run configuration and the command's errors
# ------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest
from view_cases import HARNESS, written_build

from utcorr import kit
from utcorr.cli import ConfigError, corner_settings, load_config, main, split_cells
from utcorr.measure import seeds
from utcorr.views import harness as harnesses

CONFIGS = Path(__file__).parents[1] / "configs"
CASES   = Path(__file__).parent / "cases"
FLOP    = "DFFHQNx2_ASAP7_75t_R"
INV     = "INVx1_ASAP7_75t_R"
NAND    = "NAND2xp5_ASAP7_75t_R"
NOR     = "NOR2xp33_ASAP7_75t_R"
XOR     = "XOR2xp5_ASAP7_75t_R"

RUN = """\
[run]
name             = "case"
kit              = "asap7"
cells            = ["DFFHQNx2_ASAP7_75t_R"]
corners          = ["tt"]
pushout_fraction = 0.10
point_policy     = "diagonal"
"""

CROSSCHECK = """
[crosscheck]
contour       = "rise"
data_slew_ps  = 40
clock_slew_ps = 40
"""

GRID_TT = """
[constraint_grid.tt]
data_slews_ps  = [10, 40, 160]
clock_slews_ps = [10, 40, 160]
refine_passes  = 1
centres        = true
grid_found_by  = "case-20261220T000000Z"
gate_pairs_ps  = [[20, 80], [80, 20], [30, 30], [120, 120]]
"""

GRID_FF = """
[constraint_grid.ff]
data_slews_ps  = [10, 25, 40]
clock_slews_ps = [10, 25, 40]
refine_passes  = 0
centres        = false
grid_found_by  = "the case sample grid"
gate_pairs_ps  = [[20, 30], [30, 20]]
"""

CONTOUR = """
[contour]
corners       = ["tt"]
slew_pairs_ps = [[40, 40]]
"""

SEEDS      = '\n[seeds]\nfile    = "configs/seeds.json"\ncorners = ["tt"]\n'
COMPARISON = '\n[search_comparison]\ncorner = "tt"\n'

GOOD        = RUN + CROSSCHECK + GRID_TT + CONTOUR
TWO_CORNERS = (RUN.replace('["tt"]', '["tt", "ff"]') + CROSSCHECK + GRID_TT + GRID_FF
               + CONTOUR)


def write_config(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def changed(old, new, text=GOOD):
    assert text.count(old) == 1
    return text.replace(old, new)


def refused(tmp_path, text, message):
    path = write_config(tmp_path, text)
    with pytest.raises(ConfigError, match=message) as caught:
        load_config(path)
    assert str(path) in str(caught.value)


# ------------------------------------------------------------------
# Shipped configurations
# ------------------------------------------------------------------
FULL   = [10, 25, 40, 100, 160]
SAMPLE = [10, 25, 40]
THIRDS = [[20, 80], [80, 20], [30, 30], [120, 120]]

# corner: data slews, clock slews, centres, refine passes, gate pairs
FULL_RUN = "default-20261221T063229Z"
TT_GRID  = ([10, 25, 40, 70, 100, 160], [10, 25, 40, 100, 130, 160])
FF_GRID  = (FULL, FULL)
SS_GRID  = ([10, 25, 40, 70, 100, 160], [10, 17.5, 25, 32.5, 40, 70, 100, 130, 160])
SHIPPED = {
    "default.toml": {"tt": (*TT_GRID,         True,  2, THIRDS),
                     "ff": (*FF_GRID,         True,  2, THIRDS),
                     "ss": (*SS_GRID,         True,  2, THIRDS)},
    "ci.toml":      {"tt": (*TT_GRID,         False, 0, THIRDS),
                     "ff": (SAMPLE, SAMPLE,   False, 0, [[20, 30], [30, 20]]),
                     "ss": (SAMPLE, SAMPLE,   False, 0, [[20, 30], [30, 20]])},
}


@pytest.mark.parametrize("name", sorted(SHIPPED))
def test_shipped_configs_load_with_their_grids(name):
    config = load_config(CONFIGS / name)
    run = config["run"]
    assert run["cells"] == [FLOP, INV, NAND, NOR, XOR]
    assert split_cells(run["cells"]) == ([FLOP], [INV, NAND, NOR, XOR])
    assert run["corners"] == ["tt", "ff", "ss"]
    assert run["pushout_fraction"] == 0.10
    assert run["point_policy"] == "diagonal"
    assert "data_slews_ps" not in run and "clock_slews_ps" not in run
    assert config["crosscheck"] == {"contour": "rise", "data_slew_ps": 40, "clock_slew_ps": 40}
    assert config["path"] == str(CONFIGS / name)

    # one grid a corner
    assert sorted(run["constraint_grid"]) == ["ff", "ss", "tt"]
    for corner, (data, clock, centres, passes, pairs) in SHIPPED[name].items():
        grid = run["constraint_grid"][corner]
        assert (grid["data_slews_ps"], grid["clock_slews_ps"]) == (data, clock)
        assert (grid["centres"], grid["refine_passes"]) == (centres, passes)
        assert grid["gate_pairs_ps"] == pairs
        settings = corner_settings(run, corner)
        assert (settings["data_slews_ps"], settings["clock_slews_ps"]) == (data, clock)
        assert settings["constraint_grid"] is grid
    assert run["constraint_grid"]["tt"]["grid_found_by"] == FULL_RUN
    assert run["contour"]["corners"] == ["tt"]
    assert [40, 40] in run["contour"]["slew_pairs_ps"]


def test_shipped_seeds_and_comparison():
    run = load_config(CONFIGS / "ci.toml")["run"]
    assert run["seeds"] == {"file": "configs/seeds.json", "corners": ["tt"]}
    assert run["search_comparison"] == {"corner": "ff"}

    run = load_config(CONFIGS / "default.toml")["run"]
    assert run["seeds"] is None
    assert run["search_comparison"] is None


# ------------------------------------------------------------------
# Keys and types
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (changed('name             = "case"\n', 'name = "case"\nworkers = 4\n'),
     r"unknown keys \['workers'\] in \[run\]"),
    (changed("point_policy     = \"diagonal\"\n",
             "point_policy     = \"diagonal\"\ndata_slews_ps    = [10, 40, 160]\n"),
     r"unknown keys \['data_slews_ps'\] in \[run\]"),
    (GOOD + "\n[sweep]\nsteps = 8\n", r"unknown tables \['sweep'\]"),
    (changed('point_policy     = "diagonal"\n', ""), r"run\.point_policy is missing"),
    (changed("clock_slew_ps = 40\n", ""), r"crosscheck\.clock_slew_ps is missing"),
    (RUN + GRID_TT + CONTOUR, r"table \[crosscheck\] is missing"),
    (RUN + CROSSCHECK + GRID_TT, r"table \[contour\] is missing"),
    (changed("pushout_fraction = 0.10", 'pushout_fraction = "0.10"'),
     r"run\.pushout_fraction has the wrong type"),
    (changed("pushout_fraction = 0.10", "pushout_fraction = true"),
     r"run\.pushout_fraction has the wrong type"),
    (changed('cells            = ["DFFHQNx2_ASAP7_75t_R"]', 'cells = "DFFHQNx2_ASAP7_75t_R"'),
     r"run\.cells has the wrong type"),
    (changed("data_slew_ps  = 40", "data_slew_ps  = true"),
     r"crosscheck\.data_slew_ps has the wrong type"),
    (changed('contour       = "rise"', 'contour       = "both"'),
     r"crosscheck\.contour must be 'rise' or 'fall'"),
])
def test_bad_key_or_type(tmp_path, text, message):
    refused(tmp_path, text, message)


@pytest.mark.parametrize("text, message", [
    (RUN + CROSSCHECK + CONTOUR, r"table \[constraint_grid\] is missing"),
    (RUN + CROSSCHECK + "\n[constraint_grid]\nrefine_passes = 1\n" + CONTOUR,
     r"\[constraint_grid\] holds corners \['refine_passes'\] that run\.corners does not name"),
    (RUN + CROSSCHECK + "\n[constraint_grid]\ntt = 1\n" + CONTOUR,
     r"table \[constraint_grid\.tt\] is missing"),
    (changed("refine_passes  = 1", "refine_passes  = 1.0"),
     r"constraint_grid\.tt\.refine_passes has the wrong type"),
    (changed("centres        = true\n", ""), r"constraint_grid\.tt\.centres is missing"),
    (changed("centres        = true", "centres        = 1"),
     r"constraint_grid\.tt\.centres has the wrong type"),
    (changed("data_slews_ps  = [10, 40, 160]\n", ""),
     r"constraint_grid\.tt\.data_slews_ps is missing"),
    (changed('grid_found_by  = "case-20261220T000000Z"\n', ""),
     r"constraint_grid\.tt\.grid_found_by is missing"),
    (changed('grid_found_by  = "case-20261220T000000Z"', "grid_found_by  = true"),
     r"constraint_grid\.tt\.grid_found_by has the wrong type"),
    (changed('grid_found_by  = "case-20261220T000000Z"', 'grid_found_by  = " "'),
     r"constraint_grid\.tt\.grid_found_by must name the run"),
    (changed("centres        = true", "centres        = true\nrefine         = true"),
     r"unknown keys \['refine'\] in \[constraint_grid\.tt\]"),
])
def test_bad_grid_table(tmp_path, text, message):
    refused(tmp_path, text, message)


# ------------------------------------------------------------------
# One grid a corner
# ------------------------------------------------------------------
def test_grids_of_two_corners_load_apart(tmp_path):
    run = load_config(write_config(tmp_path, TWO_CORNERS))["run"]
    assert sorted(run["constraint_grid"]) == ["ff", "tt"]
    assert corner_settings(run, "tt")["data_slews_ps"] == [10, 40, 160]
    assert corner_settings(run, "ff")["data_slews_ps"] == [10, 25, 40]
    assert corner_settings(run, "ff")["constraint_grid"]["gate_pairs_ps"] == [[20, 30], [30, 20]]

    # the run's own settings are left whole
    assert sorted(run["constraint_grid"]) == ["ff", "tt"]
    assert "data_slews_ps" not in run


@pytest.mark.parametrize("text, message", [
    (TWO_CORNERS.replace(GRID_FF, ""), r"table \[constraint_grid\.ff\] is missing"),
    (TWO_CORNERS.replace(GRID_TT, ""), r"table \[constraint_grid\.tt\] is missing"),
    (GOOD + GRID_FF,
     r"\[constraint_grid\] holds corners \['ff'\] that run\.corners does not name"),
    (changed("refine_passes  = 0", "refine_passes  = 3", TWO_CORNERS),
     r"constraint_grid\.ff\.refine_passes must lie between 0 and 2"),
    (changed("gate_pairs_ps  = [[20, 30], [30, 20]]", "gate_pairs_ps  = [[20, 30], [80, 20]]",
             TWO_CORNERS),
     r"constraint_grid\.ff\.gate_pairs_ps pair \(80, 20\) lies outside the grid"),
], ids=["ff without grid", "tt without grid", "grid of a corner not run",
        "ff passes", "ff gate pair"])
def test_grid_of_each_corner_is_checked(tmp_path, text, message):
    refused(tmp_path, text, message)


@pytest.mark.parametrize("key, value, corner", [
    ("data_slew_ps", 160, "ff"), ("clock_slew_ps", 160, "ff"),
    ("data_slew_ps", 25, "tt"), ("clock_slew_ps", 25, "tt"),
])
def test_crosscheck_slew_on_every_grid(tmp_path, key, value, corner):
    old = f"{key:<14}= 40"
    text = changed(old, f"{key:<14}= {value}", TWO_CORNERS)
    slews = key.replace("slew_ps", "slews_ps")
    refused(tmp_path, text, rf"crosscheck\.{key} {value} is not one of "
                            rf"constraint_grid\.{corner}\.{slews}")


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------
@pytest.mark.parametrize("passes, accepted", [(-1, False), (0, True), (2, True), (3, False)])
def test_refine_passes_limits(tmp_path, passes, accepted):
    path = write_config(tmp_path, changed("refine_passes  = 1", f"refine_passes  = {passes}"))
    if accepted:
        assert load_config(path)["run"]["constraint_grid"]["tt"]["refine_passes"] == passes
    else:
        with pytest.raises(ConfigError, match=r"refine_passes must lie between 0 and 2"):
            load_config(path)


@pytest.mark.parametrize("passes, accepted", [(0, True), (1, False), (2, False)])
def test_grid_without_centres_takes_no_refinement(tmp_path, passes, accepted):
    path = write_config(tmp_path, changed("refine_passes  = 1\ncentres        = true",
                                          f"refine_passes  = {passes}\n"
                                          f"centres        = false"))
    if accepted:
        assert load_config(path)["run"]["constraint_grid"]["tt"]["centres"] is False
    else:
        with pytest.raises(ConfigError, match=r"refine_passes must be 0 when "
                                              r"constraint_grid\.tt\.centres is false"):
            load_config(path)


GATE = "gate_pairs_ps  = [[20, 80], [80, 20], [30, 30], [120, 120]]"


@pytest.mark.parametrize("pairs, message", [
    ("[[20, 80]]", "at least 2 pairs"),
    ("[]", "at least 2 pairs"),
    ("[[20, 80], [40, 120]]", r"pair \(40, 120\) lies on a slew of the grid"),
    ("[[20, 80], [120, 10]]", r"pair \(120, 10\) lies on a slew of the grid"),
    ("[[20, 80], [161, 120]]", r"pair \(161, 120\) lies outside the grid"),
    ("[[20, 80], [9, 120]]", r"pair \(9, 120\) lies outside the grid"),
    ("[[20, 80], [120, 161]]", r"pair \(120, 161\) lies outside the grid"),
    ("[[20, 80], [120, 9]]", r"pair \(120, 9\) lies outside the grid"),
    ("[[30, 30], [30, 30]]", r"pair \(30, 30\) appears twice"),
    ("[[20, 80], [120]]", r"entry \[120\] is not a pair"),
    ('[[20, 80], [120, "x"]]', "is not a pair"),
    ("[[20, 80], [120, true]]", "is not a pair"),
])
def test_gate_pairs_are_checked(tmp_path, pairs, message):
    refused(tmp_path, changed(GATE, f"gate_pairs_ps  = {pairs}"),
            rf"constraint_grid\.tt\.gate_pairs_ps .*{message}")


@pytest.mark.parametrize("pairs", ["[[20, 80], [80, 20]]", "[[11, 159], [159, 11]]",
                                   "[[20, 80], [80, 20], [30, 30]]"])
def test_gate_pairs_inside_the_grid_load(tmp_path, pairs):
    path = write_config(tmp_path, changed(GATE, f"gate_pairs_ps  = {pairs}"))
    grid = load_config(path)["run"]["constraint_grid"]["tt"]
    assert grid["gate_pairs_ps"] == json.loads(pairs)


@pytest.mark.parametrize("pairs, message", [
    ("[]", "at least one pair"),
    ("[[40, 40], [40, 40]]", r"pair \(40, 40\) appears twice"),
    ("[[40, 25]]", r"pair \(40, 25\) is not a pair of constraint_grid\.tt\.data_slews_ps"),
    ("[[25, 40]]", r"pair \(25, 40\) is not a pair of constraint_grid\.tt\.data_slews_ps"),
    ("[[40]]", r"entry \[40\] is not a pair"),
    ('[[40, "x"]]', "is not a pair"),
])
def test_contour_pairs_are_checked(tmp_path, pairs, message):
    refused(tmp_path, changed("slew_pairs_ps = [[40, 40]]", f"slew_pairs_ps = {pairs}"),
            message)


def test_contour_pairs_on_the_grid_load(tmp_path):
    path = write_config(tmp_path, changed("slew_pairs_ps = [[40, 40]]",
                                          "slew_pairs_ps = [[10, 160], [160, 10]]"))
    assert load_config(path)["run"]["contour"]["slew_pairs_ps"] == [[10, 160], [160, 10]]


@pytest.mark.parametrize("traced, pair, missing", [
    ('["tt", "ff"]', "[160, 160]", "ff"),
    ('["ff", "tt"]', "[160, 160]", "ff"),
    ('["tt", "ff"]', "[25, 25]", "tt"),
    ('["ff", "tt"]', "[25, 25]", "tt"),
])
def test_contour_pair_missing_from_one_traced_grid(tmp_path, traced, pair, missing):
    text = changed('corners       = ["tt"]', f"corners       = {traced}", TWO_CORNERS)
    text = changed("slew_pairs_ps = [[40, 40]]", f"slew_pairs_ps = [{pair}]", text)
    refused(tmp_path, text, rf"is not a pair of constraint_grid\.{missing}\.data_slews_ps")


@pytest.mark.parametrize("traced, pair", [('["tt"]', "[160, 160]"), ('["ff"]', "[25, 25]"),
                                          ('["tt", "ff"]', "[40, 10]")])
def test_contour_pair_of_every_traced_grid_loads(tmp_path, traced, pair):
    text = changed('corners       = ["tt"]', f"corners       = {traced}", TWO_CORNERS)
    text = changed("slew_pairs_ps = [[40, 40]]", f"slew_pairs_ps = [{pair}]", text)
    contour = load_config(write_config(tmp_path, text))["run"]["contour"]
    assert contour["slew_pairs_ps"] == [json.loads(pair)]


@pytest.mark.parametrize("value", ["0.0", "0", "1.0", "1", "-0.1"])
def test_pushout_outside_limits(tmp_path, value):
    refused(tmp_path, changed("pushout_fraction = 0.10", f"pushout_fraction = {value}"),
            r"run\.pushout_fraction must lie between 0 and 1")


@pytest.mark.parametrize("value", [0.999, 0.001])
def test_pushout_just_inside_limits(tmp_path, value):
    path = write_config(tmp_path, changed("pushout_fraction = 0.10",
                                          f"pushout_fraction = {value}"))
    assert load_config(path)["run"]["pushout_fraction"] == value


@pytest.mark.parametrize("key", ["data_slews_ps", "clock_slews_ps"])
@pytest.mark.parametrize("slews, message", [
    ("[40]", "must hold at least two positive slews"),
    ("[10, 0, 160]", "must hold at least two positive slews"),
    ("[10, -40, 160]", "must hold at least two positive slews"),
    ('[10, "40", 160]', "must hold at least two positive slews"),
    ("[10, 40, true]", "must hold at least two positive slews"),
    ("[10, 160, 40]", r"must rise strictly, got \[10, 160, 40\]"),
    ("[10, 40, 40, 160]", r"must rise strictly, got \[10, 40, 40, 160\]"),
])
def test_bad_slews_are_refused(tmp_path, key, slews, message):
    old = f"{key:<15}= [10, 40, 160]"
    refused(tmp_path, changed(old, f"{key:<15}= {slews}"),
            rf"constraint_grid\.tt\.{key} {message}")


def test_two_slews_load(tmp_path):
    text = GOOD.replace("[10, 40, 160]", "[40, 160]")
    text = changed("[[20, 80], [80, 20], [30, 30], [120, 120]]", "[[80, 120], [120, 80]]", text)
    grid = load_config(write_config(tmp_path, text))["run"]["constraint_grid"]["tt"]
    assert grid["data_slews_ps"] == grid["clock_slews_ps"] == [40, 160]


@pytest.mark.parametrize("policy", ["knee", "setup", "Diagonal"])
def test_point_policy_other_than_diagonal(tmp_path, policy):
    refused(tmp_path, changed('point_policy     = "diagonal"', f'point_policy = "{policy}"'),
            rf"run\.point_policy '{policy}' is not built")


# ------------------------------------------------------------------
# Seeds and search comparison
# ------------------------------------------------------------------
def test_seeds_and_comparison_load(tmp_path):
    run = load_config(write_config(tmp_path, GOOD + SEEDS + COMPARISON))["run"]
    assert run["seeds"] == {"file": "configs/seeds.json", "corners": ["tt"]}
    assert run["search_comparison"] == {"corner": "tt"}

    run = load_config(write_config(tmp_path, GOOD))["run"]
    assert run["seeds"] is None and run["search_comparison"] is None


@pytest.mark.parametrize("text, message", [
    (GOOD + SEEDS.replace('["tt"]', '["ff"]'),
     r"seeds\.corners only corners of run\.corners"),
    (GOOD + SEEDS.replace('["tt"]', '["tt", "ss"]'),
     r"seeds\.corners only corners of run\.corners"),
    (GOOD + SEEDS.replace('"configs/seeds.json"', '" "'), r"seeds\.file must name a file"),
    (GOOD + SEEDS.replace('file    = "configs/seeds.json"\n', ""), r"seeds\.file is missing"),
    (GOOD + SEEDS.replace('["tt"]', '"tt"'), r"seeds\.corners has the wrong type"),
    (GOOD + SEEDS + "run_id = \"ci\"\n", r"unknown keys \['run_id'\] in \[seeds\]"),
    (GOOD + COMPARISON.replace('"tt"', '"ff"'),
     r"search_comparison\.corner 'ff' is not one of run\.corners"),
    (GOOD + COMPARISON.replace('"tt"', "1"), r"search_comparison\.corner has the wrong type"),
    (GOOD + "\n[search_comparison]\n", r"search_comparison\.corner is missing"),
])
def test_seeds_and_comparison_are_checked(tmp_path, text, message):
    refused(tmp_path, text, message)


# ------------------------------------------------------------------
# Cells and corners
# ------------------------------------------------------------------
CELLS = 'cells            = ["DFFHQNx2_ASAP7_75t_R"]'


@pytest.mark.parametrize("cells", [[INV, FLOP, NAND], [NAND, INV, FLOP]])
def test_combinational_cells_beside_a_flop_load(tmp_path, cells):
    path = write_config(tmp_path, changed(CELLS, f"cells = {json.dumps(cells)}"))
    run = load_config(path)["run"]
    assert run["cells"] == cells
    assert split_cells(run["cells"]) == ([FLOP], [cell for cell in cells if cell != FLOP])


@pytest.mark.parametrize("cells, message", [
    ([INV], "must name at least one sequential cell"),
    ([INV, NAND], "must name at least one sequential cell"),
    ([FLOP, FLOP], "names a cell twice"),
    ([FLOP, INV, INV], "names a cell twice"),
    ([], "must name at least one cell"),
    ([FLOP, 7], "must name at least one cell"),
])
def test_bad_cells_are_refused(tmp_path, cells, message):
    refused(tmp_path, changed(CELLS, f"cells = {json.dumps(cells)}"), rf"run\.cells {message}")


def test_corner_named_twice(tmp_path):
    refused(tmp_path, changed('corners          = ["tt"]', 'corners = ["tt", "tt"]'),
            r"run\.corners names a corner twice")


def test_unknown_cell(tmp_path):
    refused(tmp_path, changed(CELLS, 'cells = ["DFFHQNx2_ASAP7_75t_R", "DFFXYZx1_ASAP7_75t_R"]'),
            "DFFXYZx1_ASAP7_75t_R")


def test_unknown_kit(tmp_path):
    refused(tmp_path, changed('kit              = "asap7"', 'kit = "nokit"'), "nokit")


def test_unknown_corner(tmp_path):
    text = changed('corners          = ["tt"]', 'corners = ["tt", "xx"]')
    text += GRID_TT.replace("constraint_grid.tt", "constraint_grid.xx")
    refused(tmp_path, text, "corner 'xx'")


def test_empty_corners_are_refused(tmp_path):
    refused(tmp_path, changed('corners          = ["tt"]', "corners = []"), r"run\.corners")


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ConfigError, match="cannot be read") as caught:
        load_config(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("text", ['[run\nname = "case"\n', GOOD.replace(" = ", " ", 1),
                                  GOOD + '\n[run]\nname = "again"\n',
                                  GOOD + GRID_TT])
def test_garbled_toml(tmp_path, text):
    refused(tmp_path, text, "not valid TOML")


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------
def test_main_reports_a_bad_config(tmp_path, capsys):
    path = write_config(tmp_path, changed("pushout_fraction = 0.10", "pushout_fraction = 1.0"))
    status = main(["--config", str(path), "--build", str(tmp_path / "build"), "write"])
    out, err = capsys.readouterr()
    assert status != 0
    assert out == ""
    assert "utcorr write: ConfigError" in err
    assert str(path) in err
    assert "run.pushout_fraction" in err
    assert not (tmp_path / "build").exists()


def test_main_reports_a_missing_config(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    status = main(["--config", str(path), "write"])
    err = capsys.readouterr().err
    assert status != 0
    assert str(path) in err and "cannot be read" in err


@pytest.mark.parametrize("arguments, message", [
    (["--pin", "SI"], "pin SI is not its constrained data pin"),
    (["--cell", "NOCELL_nokit"], "NOCELL_nokit"),
    (["--corner", "nokit"], "nokit"),
])
def test_contour_command_refuses(tmp_path, capsys, arguments, message):
    status = main(["--config", str(CONFIGS / "ci.toml"), "--build", str(tmp_path / "build"),
                   "contour", *arguments])
    err = capsys.readouterr().err
    assert status == 2
    assert message in err


@pytest.mark.parametrize("corners, accepted", [('["tt"]', True), ("[]", False),
                                               ('["ss"]', False)])
def test_contour_corners_are_checked(tmp_path, corners, accepted):
    path = write_config(tmp_path, changed('corners       = ["tt"]', f"corners       = {corners}"))
    if accepted:
        assert load_config(path)["run"]["contour"]["corners"] == ["tt"]
    else:
        with pytest.raises(ConfigError, match="contour.corners must name at least one corner"):
            load_config(path)


# ------------------------------------------------------------------
# Seeds and search gate from stored results
# ------------------------------------------------------------------
def stored_build(tmp_path, trail_moves=None):
    """A build folder holding the flop's tt results case, with G trails where moves are
    given by contour."""
    results = json.loads((CASES / "results_dffhqnx2_tt.json").read_text())
    for entry in results["constraints"]:
        if trail_moves is not None:
            moved = trail_moves[entry["contour"]]
            generous, t0 = entry["generous_ps"], entry["t0_ps"]
            entry["generous_trail"] = [[generous, t0], [2 * generous, t0 + moved]]
            entry["generous_met"] = abs(moved) < 0.05

            # a G not found is the last G run
            if not entry["generous_met"]:
                entry["generous_ps"], entry["t0_ps"] = entry["generous_trail"][-1]
    build = tmp_path / "build"
    path = build / "results" / "tt" / f"{FLOP}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results))
    return build, results


def test_seeds_command_writes_every_entry(tmp_path, capsys):
    build, results = stored_build(tmp_path)
    out = tmp_path / "seeds.json"
    status = main(["--config", str(write_config(tmp_path, GOOD)), "--build", str(build),
                   "seeds", "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    found = seeds.read_seeds(out)
    assert found["run_id"] == results["run_id"]
    assert len(found["entries"]) == len(results["constraints"]) == 18


def test_seeds_command_without_results_fails(tmp_path, capsys):
    out = tmp_path / "seeds.json"
    status = main(["--config", str(write_config(tmp_path, GOOD)), "--build",
                   str(tmp_path / "build"), "seeds", "--out", str(out)])
    assert status == 2
    assert "cannot be read" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("moves, status", [
    ({"rise": 0.049, "fall": -0.049}, 0),
    ({"rise": 0.051, "fall": -0.01}, 1),
    ({"rise": 0.01, "fall": -0.051}, 1),
])
def test_searches_gate_from_stored_results(tmp_path, capsys, moves, status):
    # the case holds no G range, so a G not found by its rule fails the gate
    build, _ = stored_build(tmp_path, moves)
    found = main(["--config", str(write_config(tmp_path, GOOD)), "--build", str(build),
                  "gate", "--only", "searches"])
    out = capsys.readouterr().out
    assert found == status
    assert ("holds no G range" in out) == (status == 1)
    for edge in ("rise", "fall"):
        for clock_slew in (10, 40, 160):
            assert f"{FLOP}.tt.generous.{edge}.c{clock_slew} = " in out


def test_searches_gate_of_results_without_trails_fails(tmp_path, capsys):
    build, _ = stored_build(tmp_path)
    status = main(["--config", str(write_config(tmp_path, GOOD)), "--build", str(build),
                   "gate", "--only", "searches"])
    assert status == 2
    assert "hold no G trail" in capsys.readouterr().err


def test_searches_gate_without_results_fails(tmp_path, capsys):
    status = main(["--config", str(write_config(tmp_path, GOOD)), "--build",
                   str(tmp_path / "build"), "gate", "--only", "searches"])
    assert status == 2
    assert "cannot be read" in capsys.readouterr().err


# ------------------------------------------------------------------
# Views
# ------------------------------------------------------------------
CI_TEXT = (CONFIGS / "ci.toml").read_text()
VIEWS   = """
[views]
harness       = "designs/harness.toml"
model_slew_ps = 40
model_load_ff = 2.0
"""


@pytest.mark.parametrize("name", sorted(SHIPPED))
def test_shipped_views_tables(name):
    assert load_config(CONFIGS / name)["run"]["views"] == {
        "harness": "designs/harness.toml", "model_slew_ps": 40.0, "model_load_ff": 2.0}


@pytest.mark.parametrize("text, message", [
    (GOOD + VIEWS, r"\[views\] writes SDF triples of ff, tt, ss, and run\.corners lacks ff, ss"),
    (TWO_CORNERS + VIEWS, r"run\.corners lacks ss$"),
    (changed("model_load_ff = 2.0\n", 'model_load_ff = 2.0\nmodel_corner  = "tt"\n', CI_TEXT),
     r"unknown keys \['model_corner'\] in \[views\]"),
    (changed('harness       = "designs/harness.toml"\n', "", CI_TEXT),
     r"views\.harness is missing"),
    (changed('harness       = "designs/harness.toml"', "harness = 1", CI_TEXT),
     r"views\.harness has the wrong type"),
    (changed("model_slew_ps = 40", "model_slew_ps = true", CI_TEXT),
     r"views\.model_slew_ps has the wrong type"),
    (changed("model_slew_ps = 40", "model_slew_ps = 0", CI_TEXT),
     r"views\.model_slew_ps must be positive"),
    (changed("model_load_ff = 2.0", "model_load_ff = -2.0", CI_TEXT),
     r"views\.model_load_ff must be positive"),
])
def test_bad_views_table(tmp_path, text, message):
    refused(tmp_path, text, message)


def test_write_without_views_table(tmp_path, capsys):
    build, _ = stored_build(tmp_path)
    path = write_config(tmp_path, GOOD)
    assert main(["--config", str(path), "--build", str(build), "write"]) == 0
    out = capsys.readouterr().out
    assert f"sdf and verilog: not written, {path} has no [views] table\n" in out
    assert not (build / "sdf").exists() and not (build / "verilog").exists()


def test_write_and_views_of_three_corners(tmp_path, capsys):
    build = written_build(tmp_path / "build")
    out = capsys.readouterr().out
    for variant in ("contour", "independent"):
        assert f"sdf {build}/sdf/harness_{variant}.sdf\n" in out
        for cell in (FLOP, INV, NAND, NOR, XOR):
            assert f"verilog {build}/verilog/{variant}/{cell}.v\n" in out

    assert main(["--config", str(CONFIGS / "ci.toml"), "--build", str(build), "views"]) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out
    assert out.count(": passes\n") == 14
    assert out.endswith(f"views of run case-views: every view agrees with its Liberty; figures "
                        f"{build}/check/views.json\n")
    figures = json.loads((build / "check" / "views.json").read_text())
    assert (figures["run_id"], figures["passed"]) == ("case-views", True)


def test_views_of_a_build_without_sdf_fails(tmp_path, capsys):
    build = written_build(tmp_path / "build")
    for variant in ("contour", "independent"):
        (build / "sdf" / f"harness_{variant}.sdf").unlink()
    capsys.readouterr()
    assert main(["--config", str(CONFIGS / "ci.toml"), "--build", str(build), "views"]) == 1
    out = capsys.readouterr().out
    for variant in ("contour", "independent"):
        path = build / "sdf" / f"harness_{variant}.sdf"
        assert f"  FAIL: SDF {path}: cannot be read (No such file or directory)\n" in out
    assert "a view differs from its Liberty" in out
    assert json.loads((build / "check" / "views.json").read_text())["passed"] is False


@pytest.mark.parametrize("command", ["views", "harness"])
def test_views_commands_need_a_views_table(tmp_path, capsys, command):
    build, _ = stored_build(tmp_path)
    path = write_config(tmp_path, GOOD)
    assert main(["--config", str(path), "--build", str(build), command]) == 2
    assert f"{path} has no [views] table" in capsys.readouterr().err


def test_harness_command_writes_the_design(tmp_path, capsys):
    verilog = tmp_path / "harness_case.v"
    harness = tmp_path / "harness_case.toml"
    harness.write_text(HARNESS.read_text().replace('"designs/harness.v"', f'"{verilog}"'))
    path = write_config(tmp_path, changed('"designs/harness.toml"', f'"{harness}"', CI_TEXT))
    assert main(["--config", str(path), "harness"]) == 0
    assert capsys.readouterr().out == f"harness {verilog}: 5 instances\n"

    catalogue = kit.load_catalogue()
    text = harnesses.verilog_text(harnesses.read_harness(harness, catalogue), catalogue,
                                  str(harness))
    assert verilog.read_text() == text


# ------------------------------------------------------------------
# Path gate
# ------------------------------------------------------------------
def _correlation(run_id):
    timing = {"setup_ps": 10.0, "hold_ps": 12.0, "slack_ps": 880.0, "minimum_period_ps": 120.0}
    return {"design": "pipeline3", "corner": "tt", "run_id": run_id,
            "timed_registers": ["R2"], "pattern": {"checked": 51},
            "registers": [{"register": "R2", "path": "R1/QN fall, R2/D rise",
                           "ngspice_delay_ps": 110.0, "sta_delay_ps": 112.0,
                           "failing_period_ps": 118.0, "failing_data_ps": 108.0,
                           "period_runs": 8, "hold_margin_ps": 100.0,
                           "timings": {"independent": timing, "library": timing,
                                       "own": timing}}],
            "hand": {"register": "R2", "hand_period_ps": 119.0, "failing_period_ps": 118.0,
                     "hand_setup_ps": 8.5, "ngspice_delay_ps": 110.0}}


@pytest.fixture
def path_build(tmp_path, monkeypatch):
    from utcorr.views import liberty

    monkeypatch.setattr(liberty, "read_results", lambda path: {"run_id": "ci-one"})
    (tmp_path / "build" / "path" / "tt").mkdir(parents=True)
    return tmp_path / "build"


def test_path_gate_of_its_own_run_passes(path_build, capsys):
    record = path_build / "path" / "tt" / "correlation.json"
    record.write_text(json.dumps(_correlation("ci-one")))

    assert main(["--config", str(CONFIGS / "ci.toml"), "--build", str(path_build), "gate",
                 "--only", "path"]) == 0
    assert "pipeline3.tt.path = pass" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (None, "correlation record .* cannot be read"),
    (json.dumps(_correlation("ci-other")), "comes from run 'ci-other'"),
    ("{", "not valid JSON"),
])
def test_path_gate_of_a_missing_or_stale_record_fails(path_build, capsys, text, message):
    if text is not None:
        (path_build / "path" / "tt" / "correlation.json").write_text(text)

    assert main(["--config", str(CONFIGS / "ci.toml"), "--build", str(path_build), "gate",
                 "--only", "path"]) == 2
    assert re.search(message, capsys.readouterr().err)


@pytest.mark.parametrize("table, message", [
    ("[combinational]\nmax_slew_ps = 30\nfirst_loads = 4\n", "max_slew_ps 30.0 is not a"),
    ("[combinational]\nmax_slew_ps = 40\nfirst_loads = 9\n", "first_loads 9 is not between"),
    ("[combinational]\nmax_slew_ps = 40\n", r"combinational.first_loads is missing"),
])
def test_bad_delay_sample_grid_fails(tmp_path, table, message):
    text = (CONFIGS / "ci.toml").read_text()
    start = text.index("[combinational]")
    path = tmp_path / "ci.toml"
    path.write_text(text[:start] + table)

    with pytest.raises(ConfigError, match=message):
        load_config(path)


def test_main_job_measures_the_full_delay_grid():
    assert load_config(CONFIGS / "default.toml")["run"]["combinational"] is None
    assert load_config(CONFIGS / "ci.toml")["run"]["combinational"] == {"max_slew_ps": 40.0,
                                                                       "first_loads": 4}
