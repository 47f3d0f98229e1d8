# ------------------------------------------------------------------
# test_cli.py : run configuration and the command's errors
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from utcorr import kit
from utcorr.cli import ConfigError, load_config, main

CONFIGS = Path(__file__).parents[1] / "configs"

GOOD = """\
[run]
name             = "case"
kit              = "asap7"
cells            = ["DFFHQNx2_ASAP7_75t_R"]
corners          = ["tt"]
pushout_fraction = 0.10
point_policy     = "diagonal"
data_slews_ps    = [10, 40, 160]
clock_slews_ps   = [10, 40, 160]

[crosscheck]
contour       = "rise"
data_slew_ps  = 40
clock_slew_ps = 40

[constraint_grid]
refine_passes = 1
centres       = true
grid_found_by = "case-20261220T000000Z"
gate_pairs_ps = [[20, 80], [80, 20], [30, 30], [120, 120]]

[contour]
corners       = ["tt"]
slew_pairs_ps = [[40, 40]]
"""


def write_config(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def changed(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


# ------------------------------------------------------------------
# Shipped configurations
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, centres, passes", [("default.toml", True, 2),
                                                   ("ci.toml", False, 0)])
def test_shipped_configs_load(name, centres, passes):
    config = load_config(CONFIGS / name)
    run = config["run"]
    assert run["cells"] == ["DFFHQNx2_ASAP7_75t_R"]
    assert run["corners"] == ["tt"]
    assert run["pushout_fraction"] == 0.10
    assert run["point_policy"] == "diagonal"
    assert run["data_slews_ps"] == [10, 25, 40, 100, 160]
    assert run["clock_slews_ps"] == [10, 25, 40, 100, 160]
    grid = run["constraint_grid"]
    assert (grid["centres"], grid["refine_passes"]) == (centres, passes)
    assert grid["grid_found_by"] == "default-20261220T222013Z"
    assert config["crosscheck"] == {"contour": "rise", "data_slew_ps": 40, "clock_slew_ps": 40}
    assert config["path"] == str(CONFIGS / name)
    assert len(run["constraint_grid"]["gate_pairs_ps"]) >= 4
    assert [40, 40] in run["contour"]["slew_pairs_ps"]


# ------------------------------------------------------------------
# Keys and types
# ------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (changed('name             = "case"\n', 'name = "case"\nworkers = 4\n'),
     r"unknown keys \['workers'\] in \[run\]"),
    (GOOD + '\n[sweep]\nsteps = 8\n', r"unknown tables \['sweep'\]"),
    (changed('point_policy     = "diagonal"\n', ""), r"run\.point_policy is missing"),
    (changed("clock_slew_ps = 40\n", ""), r"crosscheck\.clock_slew_ps is missing"),
    (GOOD.split("[crosscheck]")[0], r"table \[crosscheck\] is missing"),
    (GOOD.split("[constraint_grid]")[0], r"table \[constraint_grid\] is missing"),
    (GOOD.split("[contour]")[0], r"table \[contour\] is missing"),
    (changed("refine_passes = 1", "refine_passes = 1.0"),
     r"constraint_grid\.refine_passes has the wrong type"),
    (changed("centres       = true\n", ""), r"constraint_grid\.centres is missing"),
    (changed("centres       = true", "centres       = 1"),
     r"constraint_grid\.centres has the wrong type"),
    (changed('grid_found_by = "case-20261220T000000Z"\n', ""),
     r"constraint_grid\.grid_found_by is missing"),
    (changed('grid_found_by = "case-20261220T000000Z"', "grid_found_by = true"),
     r"constraint_grid\.grid_found_by has the wrong type"),
    (changed('grid_found_by = "case-20261220T000000Z"', 'grid_found_by = ""'),
     r"constraint_grid\.grid_found_by must name the run"),
    (changed("centres       = true", "centres       = true\nrefine = true"),
     r"unknown keys \['refine'\] in \[constraint_grid\]"),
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
    path = write_config(tmp_path, text)
    with pytest.raises(ConfigError, match=message) as caught:
        load_config(path)
    assert str(path) in str(caught.value)


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("passes, accepted", [(-1, False), (0, True), (2, True), (3, False)])
def test_refine_passes_limits(tmp_path, passes, accepted):
    path = write_config(tmp_path, changed("refine_passes = 1", f"refine_passes = {passes}"))
    if accepted:
        assert load_config(path)["run"]["constraint_grid"]["refine_passes"] == passes
    else:
        with pytest.raises(ConfigError, match=r"refine_passes must lie between 0 and 2"):
            load_config(path)


@pytest.mark.parametrize("passes, accepted", [(0, True), (1, False), (2, False)])
def test_grid_without_centres_takes_no_refinement(tmp_path, passes, accepted):
    path = write_config(tmp_path, changed("refine_passes = 1\ncentres       = true",
                                          f"refine_passes = {passes}\ncentres       = false"))
    if accepted:
        assert load_config(path)["run"]["constraint_grid"]["centres"] is False
    else:
        with pytest.raises(ConfigError, match=r"refine_passes must be 0 when "
                                              r"constraint_grid\.centres is false"):
            load_config(path)


@pytest.mark.parametrize("pairs, message", [
    ("[[20, 80], [80, 20], [30, 30]]", "at least 4 pairs"),
    ("[[20, 80], [80, 20], [30, 30], [40, 120]]", r"pair \(40, 120\) lies on a slew of the grid"),
    ("[[20, 80], [80, 20], [30, 30], [120, 10]]", r"pair \(120, 10\) lies on a slew of the grid"),
    ("[[20, 80], [80, 20], [30, 30], [200, 120]]", r"pair \(200, 120\) lies outside the grid"),
    ("[[20, 80], [80, 20], [30, 30], [30, 30]]", r"pair \(30, 30\) appears twice"),
    ("[[20, 80], [80, 20], [30, 30], [120]]", r"entry \[120\] is not a pair"),
    ('[[20, 80], [80, 20], [30, 30], [120, "x"]]', "is not a pair"),
])
def test_gate_pairs_are_checked(tmp_path, pairs, message):
    old = "gate_pairs_ps = [[20, 80], [80, 20], [30, 30], [120, 120]]"
    path = write_config(tmp_path, changed(old, f"gate_pairs_ps = {pairs}"))
    with pytest.raises(ConfigError, match=message):
        load_config(path)

@pytest.mark.parametrize("pairs, message", [
    ("[]", "at least one pair"),
    ("[[40, 40], [40, 40]]", r"pair \(40, 40\) appears twice"),
    ("[[40, 25]]", r"pair \(40, 25\) is not a pair of run\.data_slews_ps"),
    ("[[25, 40]]", r"pair \(25, 40\) is not a pair of run\.data_slews_ps"),
    ("[[40]]", r"entry \[40\] is not a pair"),
    ('[[40, "x"]]', "is not a pair"),
])
def test_contour_pairs_are_checked(tmp_path, pairs, message):
    path = write_config(tmp_path, changed("slew_pairs_ps = [[40, 40]]",
                                          f"slew_pairs_ps = {pairs}"))
    with pytest.raises(ConfigError, match=message):
        load_config(path)


def test_contour_pairs_on_the_grid_load(tmp_path):
    path = write_config(tmp_path, changed("slew_pairs_ps = [[40, 40]]",
                                          "slew_pairs_ps = [[10, 160], [160, 10]]"))
    assert load_config(path)["run"]["contour"]["slew_pairs_ps"] == [[10, 160], [160, 10]]


@pytest.mark.parametrize("value", ["0.0", "0", "1.0", "1", "-0.1"])
def test_pushout_outside_limits(tmp_path, value):
    path = write_config(tmp_path, changed("pushout_fraction = 0.10",
                                          f"pushout_fraction = {value}"))
    with pytest.raises(ConfigError, match=r"run\.pushout_fraction must lie between 0 and 1"):
        load_config(path)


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
    old = f"{key:<17}= [10, 40, 160]"
    path = write_config(tmp_path, changed(old, f"{key} = {slews}"))
    with pytest.raises(ConfigError, match=rf"run\.{key} {message}"):
        load_config(path)


def test_two_slews_load(tmp_path):
    text = GOOD.replace("[10, 40, 160]", "[40, 160]")
    text = text.replace("[[20, 80], [80, 20], [30, 30], [120, 120]]",
                        "[[80, 120], [120, 80], [60, 60], [140, 140]]")
    run = load_config(write_config(tmp_path, text))["run"]
    assert run["data_slews_ps"] == run["clock_slews_ps"] == [40, 160]


@pytest.mark.parametrize("policy", ["knee", "setup", "Diagonal"])
def test_point_policy_other_than_diagonal(tmp_path, policy):
    path = write_config(tmp_path, changed('point_policy     = "diagonal"',
                                          f'point_policy = "{policy}"'))
    with pytest.raises(ConfigError, match=rf"run\.point_policy '{policy}' is not built"):
        load_config(path)


# ------------------------------------------------------------------
# Cells and corners
# ------------------------------------------------------------------

def test_unknown_cell(tmp_path):
    path = write_config(tmp_path, changed('["DFFHQNx2_ASAP7_75t_R"]',
                                          '["DFFHQNx2_ASAP7_75t_R", "DFFXYZx1_ASAP7_75t_R"]'))
    with pytest.raises(ConfigError, match="DFFXYZx1_ASAP7_75t_R"):
        load_config(path)


def test_unknown_kit(tmp_path):
    path = write_config(tmp_path, changed('kit              = "asap7"', 'kit = "nokit"'))
    with pytest.raises(ConfigError, match="nokit"):
        load_config(path)


def test_unknown_corner(tmp_path):
    path = write_config(tmp_path, changed('corners          = ["tt"]', 'corners = ["tt", "xx"]'))
    with pytest.raises(ConfigError, match="corner 'xx'"):
        load_config(path)


@pytest.mark.parametrize("old, new", [
    ('cells            = ["DFFHQNx2_ASAP7_75t_R"]', 'cells = ["DFFXYZx1_ASAP7_75t_R"]'),
    ('corners          = ["tt"]', 'corners = ["xx"]'),
], ids=["cell", "corner"])
def test_unknown_name_error_names_the_file(tmp_path, old, new):
    path = write_config(tmp_path, changed(old, new))
    with pytest.raises(Exception) as caught:
        load_config(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("old, new, key", [
    ('cells            = ["DFFHQNx2_ASAP7_75t_R"]', "cells = []", "cells"),
    ('corners          = ["tt"]', "corners = []", "corners"),
], ids=["cells", "corners"])
def test_empty_list_is_refused(tmp_path, old, new, key):
    path = write_config(tmp_path, changed(old, new))
    with pytest.raises(ConfigError, match=rf"run\.{key}"):
        load_config(path)


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ConfigError, match="cannot be read") as caught:
        load_config(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("text", ['[run\nname = "case"\n', GOOD.replace(" = ", " ", 1),
                                  GOOD + '\n[run]\nname = "again"\n'])
def test_garbled_toml(tmp_path, text):
    path = write_config(tmp_path, text)
    with pytest.raises(ConfigError, match="not valid TOML") as caught:
        load_config(path)
    assert str(path) in str(caught.value)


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
