# ------------------------------------------------------------------
# test_leakage.py : static states of the merged DC netlist
# ------------------------------------------------------------------
import numpy as np
import pytest

from utcorr import kit
from utcorr.measure import leakage
from utcorr.measure.constraint import GLITCH_FRACTION, FlopBench, MeasureError
from utcorr.spice.cache import Cache
from utcorr.spice.executor import local_context
from utcorr.spice.session import NgspiceError, check_run

FIRST_CELL = "DFFHQNx2_ASAP7_75t_R"
FLOPS      = ["DFFHQNx2_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_L", "SDFHx1_ASAP7_75t_R",
              "DFFASRHQNx1_ASAP7_75t_R"]

SPLIT_NETLIST = """\
.subckt PM_CASE%5 vss 1 2 3 4
c1 1 vss 0.01f
r1 1 6 0.5
r2 6 2 0.5
c2 6 vss 0.02f
r3 3 4 0.25
c3 4 vss 0.01f
.ends
.subckt PM_CASE%Y vss 1 2 3
r1 1 2 0.1
r2 2 3 0.1
c1 2 vss 0.03f
.ends
.subckt CASE VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0 $Y=0
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0 $Y=0
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0 $Y=0
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0 $Y=0
x_PM_CASE%5 vss N_M0_d N_M1_d N_M2_g N_M3_g PM_CASE%5
cc_1 N_M0_d N_M2_g 0.001f
x_PM_CASE%Y vss Y N_M2_d N_M3_d PM_CASE%Y
.ends
"""


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return local_context(tmp_path_factory.mktemp("runs"))


def merged_lines(text):
    return [line for line in text.splitlines() if line]


# ------------------------------------------------------------------
# Merged DC netlist
# ------------------------------------------------------------------

def test_resistor_groups_of_one_subcircuit_stay_apart(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text(SPLIT_NETLIST)
    merged = kit.merge_cell("CASE", path)
    lines = merged_lines(merged.text)

    assert merged.ports == ("VSS", "VDD", "A", "Y", "N_5a", "N_5b")
    assert merged.inner == ("N_5a", "N_5b")
    assert lines == [".subckt CASE VSS VDD A Y N_5a N_5b",
                     "N0 N_5a A VSS VSS nmos_rvt L=2e-08 nfin=1",
                     "N1 N_5a A VDD VDD pmos_rvt L=2e-08 nfin=1",
                     "N2 Y N_5b VSS VSS nmos_rvt L=2e-08 nfin=1",
                     "N3 Y N_5b VDD VDD pmos_rvt L=2e-08 nfin=1",
                     ".ends"]


def test_real_cell_merges_each_parasitic_net_into_one_node():
    merged = kit.merged_cell(FIRST_CELL)
    cut = kit.cut_cell(FIRST_CELL, kit.netlist_file("R")).splitlines()
    suffixes = [line.split()[1].rsplit("%", 1)[1] for line in cut
                if line.startswith(f".subckt PM_{FIRST_CELL}%")]
    lines = merged_lines(merged.text)

    assert len(suffixes) == 15
    assert merged.ports[:5] == ("VSS", "VDD", "CLK", "D", "QN")
    assert sorted(merged.inner) == sorted(f"N_{suffix}" for suffix in suffixes
                                          if suffix not in ("CLK", "D", "QN"))
    assert len(merged.ports) == 17
    assert lines[0] == f".subckt {FIRST_CELL} {' '.join(merged.ports)}"
    assert lines[-1] == ".ends"
    assert sum(line.startswith("N") for line in lines) == 26
    assert len(lines) == 28
    assert not any(line[0].lower() in "rcxm" for line in lines[1:-1])
    assert "W=" not in merged.text and "$" not in merged.text
    used = {word for line in lines[1:-1] for word in line.split()[1:5]}
    assert used == set(merged.ports)


def test_unparsed_parasitic_line_fails(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text(SPLIT_NETLIST.replace("r3 3 4 0.25", "l1 3 4 1n"))

    with pytest.raises(kit.KitError, match="PM_CASE%5: line 'l1 3 4 1n'"):
        kit.merge_cell("CASE", path)


# ------------------------------------------------------------------
# Judging one solve
# ------------------------------------------------------------------

def currents(closure_pa):
    return {"vdd": -312.5e-12, "vss": 310.0e-12, "vclk": 2.5e-12, "vforce": closure_pa * 1e-12}


@pytest.mark.parametrize("closure_pa", [1.99, -1.99])
def test_closure_just_under_the_limit_is_accepted(closure_pa):
    closure = leakage.judge_state("case", currents(closure_pa), 0.69, 0.70, 0.07)

    assert closure == pytest.approx(closure_pa, abs=1e-9)


@pytest.mark.parametrize("closure_pa", [2.01, -2.01])
def test_closure_just_past_the_limit_is_refused(closure_pa):
    with pytest.raises(MeasureError, match=f"case: source currents miss closure by {closure_pa}"):
        leakage.judge_state("case", currents(closure_pa), 0.69, 0.70, 0.07)


def test_output_past_the_glitch_bound_is_refused():
    with pytest.raises(MeasureError, match="case: output ends at 0.6299 V"):
        leakage.judge_state("case", currents(0.0), 0.6299, 0.70, 0.07)


def test_closure_that_is_not_a_number_is_refused():
    with pytest.raises(MeasureError, match="miss closure by nan"):
        leakage.judge_state("case", currents(float("nan")), 0.70, 0.70, 0.07)


# ------------------------------------------------------------------
# Warnings of a DC solve
# ------------------------------------------------------------------
THERMAL   = "Warning: singular matrix:  check nodes xdut.m3#t and xdut.m3#t"
COMPLETED = "Note: Dynamic gmin stepping completed"
FAILED    = "Warning: Dynamic gmin stepping failed"
START     = "Note: Starting dynamic gmin stepping"


@pytest.mark.parametrize("messages", [
    [START, THERMAL, COMPLETED],
    [COMPLETED, THERMAL],
    [START, f"  {THERMAL}\n", f"{COMPLETED}\n"],
    [START, THERMAL, THERMAL.replace("m3#t", "m7#t"), COMPLETED],
], ids=["warning then note", "note then warning", "padded lines", "two devices"])
def test_thermal_node_warning_dropped_after_gmin_stepping(messages):
    kept = leakage.settled(messages)
    assert not any("singular" in line for line in kept)
    assert any(COMPLETED in line for line in kept)
    check_run(kept, "leakage_low", {})


@pytest.mark.parametrize("messages", [
    [START, THERMAL],
    [THERMAL],
    [START, THERMAL, FAILED],
    [START, THERMAL, "Note: Dynamic gmin stepping completed late"],
], ids=["no note", "no stepping", "stepping failed", "other note"])
def test_thermal_node_warning_kept_without_completed_stepping(messages):
    kept = leakage.settled(messages)
    assert kept == messages
    with pytest.raises(NgspiceError):
        check_run(kept, "leakage_low", {})


@pytest.mark.parametrize("warning", [
    "Warning: singular matrix:  check nodes xdut.net12 and xdut.net12",
    "Warning: singular matrix:  check nodes xdut.net12 and xdut.m3#t",
    "Warning: singular matrix:  check nodes xdut.m3#tx and xdut.net12",
    "Warning: singular matrix:  check node xdut.m3#t",
    "Warning: Timestep too small",
], ids=["circuit node", "thermal node second", "longer name", "one node", "other warning"])
def test_other_warnings_kept_after_gmin_stepping(warning):
    messages = [START, THERMAL, warning, COMPLETED]
    kept = leakage.settled(messages)
    assert kept == [START, warning, COMPLETED]
    with pytest.raises(NgspiceError):
        check_run(kept, "leakage_low", {})


# ------------------------------------------------------------------
# Every state of every flip-flop
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", FLOPS)
def test_every_state_closes_and_holds_its_output(name, context, tmp_path, monkeypatch):
    cell = kit.load_catalogue().cell(name)
    judged = []
    judge = leakage.judge_state

    def recording(label, currents_a, output_v, intended_v, glitch):
        judged.append((label, output_v, intended_v, glitch))
        return judge(label, currents_a, output_v, intended_v, glitch)

    monkeypatch.setattr(leakage, "judge_state", recording)
    job = {"cell": name, "corner": "tt", "cache": str(tmp_path / "cache.sqlite")}
    result = leakage.leakage_job(job, context)
    states = result["leakage"]
    side = "".join(f" & {pin}" if level else f" & !{pin}"
                   for pin, level in leakage.side_levels(cell, "D").items())

    assert (result["simulated"], result["hits"]) == (8, 0)
    assert [state["when"] for state in states] == [
        f"{clock}CLK & {data}D{side} & {output}QN"
        for clock in ("!", "") for data in ("!", "") for output in ("!", "")]
    assert len(judged) == 8
    for label, output_v, intended_v, glitch in judged:
        assert glitch == pytest.approx(GLITCH_FRACTION * 0.7)
        assert abs(output_v - intended_v) <= glitch, label
    for state in states:
        level = "high" if state["when"].startswith("CLK") else "low"
        assert abs(state["closure_pa"]) <= leakage.CLOSURE_PA
        assert state["forced_node"] == cell.forced[level]["node"]
        assert state["value_pw"] > 0

    again = leakage.leakage_job(job, context)
    assert (again["simulated"], again["hits"]) == (0, 8)
    assert again["leakage"] == states


def test_forcing_the_transparent_latch_is_refused(context, tmp_path, monkeypatch):
    text = kit.CATALOGUE_PATH.read_text()
    kept = 'low  = {node = "N_8",   stored_one = 0}\nhigh = {node = "N_10",  stored_one = 1}\n'
    swapped = 'low  = {node = "N_10",  stored_one = 1}\nhigh = {node = "N_8",   stored_one = 0}\n'
    assert text.count(kept) == 1
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(kept, swapped))
    monkeypatch.setattr(kit, "CATALOGUE_PATH", path)

    with pytest.raises(MeasureError, match="DFFLQNx1_ASAP7_75t_L tt CLK & !D & !QN: output ends"):
        leakage.leakage_job({"cell": "DFFLQNx1_ASAP7_75t_L", "corner": "tt"}, context)


def test_cell_without_forced_nodes_is_refused(context):
    with pytest.raises(MeasureError, match="DHLx1_ASAP7_75t_R: class 'latch'"):
        leakage.leakage_job({"cell": "DHLx1_ASAP7_75t_R", "corner": "tt"}, context)


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------
# The store pulse of the rise contour writes a zero and leaves CLK and D low.
# Trapezoidal steps at the 20 ps limit ring on the stiff parasitic network, so
# the supply current is read as the charge drawn over the last 3 ns of a 6 ns
# run. That mean settles by about 4 ns: it read 201.9 pW over 2 to 5 ns,
# 202.1 pW over 5 to 10 ns and 203.3 pW over 3 to 6 ns, against the DC value
# of 198.0 pW. With KLU the 3 to 6 ns mean read 193.3 pW.
TRANSIENT_STOP_PS  = 6000.0
READ_FROM_PS       = 3000.0
TRANSIENT_MAX_STEP = "20p"


def test_one_state_matches_a_long_transient_of_the_extracted_netlist(context, tmp_path):
    cell = kit.load_catalogue().cell(FIRST_CELL)
    bench = FlopBench(cell, "tt", "rise", context)
    stop = TRANSIENT_STOP_PS
    sources = {"vclk": bench.clock_wave([], stop), "vdat": bench.data_wave([], stop)}

    ngspice = bench.deck.load()
    for source, points in sources.items():
        ngspice.alter_pwl(source, points)
    messages = ngspice.command(f"tran 2p {stop * 1e-12:.6e} 0 {TRANSIENT_MAX_STEP}")
    check_run(messages, bench.deck.name, {"stop_ps": stop})
    time = ngspice.vector("time")
    supply = ngspice.vector("vdd#branch")
    output = ngspice.vector(cell.output.lower())
    ngspice.command("destroy all")

    window = time >= READ_FROM_PS * 1e-12
    charge = np.trapezoid(supply[window], time[window])
    transient_pw = abs(charge) / (time[-1] - time[window][0]) * bench.corner.vdd * 1e12

    job = {"cell": FIRST_CELL, "corner": "tt", "cache": str(tmp_path / "cache.sqlite")}
    states = {state["when"]: state["value_pw"]
              for state in leakage.leakage_job(job, context)["leakage"]}
    # half the gap to the nearest state with one level changed
    solved = states["!CLK & !D & QN"]
    neighbours = [states[when] for when in ("!CLK & !D & !QN", "!CLK & D & QN", "CLK & !D & QN")]
    bound = min(abs(value - solved) for value in neighbours) / 2

    assert time[-1] == pytest.approx(stop * 1e-12)
    assert output[-1] == pytest.approx(bench.corner.vdd, abs=bench.glitch)
    assert abs(transient_pw - solved) < bound, (transient_pw, solved, bound)
