# ------------------------------------------------------------------
# test_session.py : libngspice session, load checks and memory
# ------------------------------------------------------------------
import numpy as np
import psutil
import pytest

from utcorr import kit
from utcorr.measure import bench
from utcorr.spice.session import (KIT_IGNORED_PARAMETERS, NgspiceError, Session, load_problems,
                                  session)

PS       = 1e-12
VDD      = 0.70
INVERTER = "INVx1_ASAP7_75t_R"


@pytest.fixture
def ngspice():
    instance = session()
    instance.load_osdi(kit.osdi_library())
    return instance


def load(ngspice, folder, stem, lines):
    path = folder / f"{stem}.sp"
    path.write_text("\n".join(lines) + "\n")
    ngspice.load(lines, name=str(path))
    return str(path)


def rc_deck(pwl="0 0 50p 0 60p 0.7 400p 0.7"):
    return ["* rc load", f"vin a 0 PWL({pwl})", "r1 a b 1k", "c1 b 0 1f", ".end"]


def inverter_deck(folder, save=True):
    cut = kit.write_cut(INVERTER, folder)
    lines = [
        "* inverter",
        f".include {kit.model_file('tt')}",
        f".include {cut}",
        ".temp 25",
        f"vdd VDD 0 {VDD}",
        "vss VSS 0 0",
        f"vin A 0 PWL(0 0 90p 0 110p {VDD} 1n {VDD})",
        f"xdut {' '.join(kit.subckt_ports(INVERTER))} {INVERTER}",
        "cload Y 0 1.44f",
    ]
    return lines + ([".save v(a) v(y)"] if save else []) + [".end"]


# ------------------------------------------------------------------
# Source problems
# ------------------------------------------------------------------
@pytest.mark.parametrize("pwl", ["0 0 50p 0 40p 0.7 400p 0.7", "0 0 50p 0 50p 0.7 400p 0.7"])
def test_source_warning_raises_naming_the_deck(ngspice, tmp_path, pwl):
    with pytest.raises(NgspiceError, match="non-increasing PWL") as raised:
        load(ngspice, tmp_path, "backwards", rc_deck(pwl))

    assert str(tmp_path / "backwards.sp") in str(raised.value)


@pytest.mark.parametrize("times", [(0.0, 50e-12, 40e-12), (0.0, 50e-12, 50e-12)])
def test_alter_pwl_refuses_times_that_do_not_increase(ngspice, tmp_path, times):
    load(ngspice, tmp_path, "rc", rc_deck())
    points = list(zip(times, (0.0, 0.0, VDD)))

    with pytest.raises(ValueError, match="strictly increase"):
        ngspice.alter_pwl("vin", points)


def test_alter_pwl_moves_the_edge(ngspice, tmp_path):
    load(ngspice, tmp_path, "rc", rc_deck())
    ngspice.alter_pwl("vin", [(0.0, 0.0), (200e-12, 0.0), (200.001e-12, VDD), (400e-12, VDD)])
    waves, halted = ngspice.tran("1p", "400p", ["v(a)"], uic=False)

    assert not halted
    value = np.interp([150e-12, 300e-12], waves["time"], waves["v(a)"])
    assert value == pytest.approx([0.0, VDD], abs=1e-9)


@pytest.mark.parametrize("count, cut", [(27, False), (28, True)])
def test_alter_pwl_longer_than_a_command_is_refused(ngspice, tmp_path, count, cut):
    load(ngspice, tmp_path, "rc", rc_deck())
    points = [(index * 10e-12, (index % 2) * VDD) for index in range(count)]

    # 27 points make a command of 966 characters, 28 one of 1001
    if cut:
        with pytest.raises(NgspiceError, match="1001 characters is longer than the 1000"):
            ngspice.alter_pwl("vin", points)
        return
    ngspice.alter_pwl("vin", points)
    waves, _ = ngspice.tran("1p", f"{points[-1][0]:.6e}", ["v(a)"], uic=False)
    last = np.interp(points[-1][0] * 0.999, waves["time"], waves["v(a)"])
    assert last == pytest.approx(points[-1][1], abs=0.05)


def test_alter_pwl_times_that_round_together_fail(ngspice, tmp_path):
    load(ngspice, tmp_path, "rc", rc_deck("0 0 1n 0 1.1n 0.7 3n 0.7"))
    points = [(0.0, 0.0), (1e-9, 0.0), (1e-9 * (1 + 1e-14), VDD), (3e-9, VDD)]

    with pytest.raises(ValueError, match="strictly increase"):
        ngspice.alter_pwl("vin", points)


def test_alter_pwl_keeps_corners_a_fraction_of_a_femtosecond_apart(ngspice, tmp_path):
    load(ngspice, tmp_path, "rc", rc_deck("0 0 1n 0 1.1n 0.7 3n 0.7"))
    ngspice.alter_pwl("vin", [(0.0, 0.0), (1.0000001e-9, 0.0), (1.0000004e-9, VDD), (3e-9, VDD)])
    waves, halted = ngspice.tran("1p", "3n", ["v(a)"], uic=False)

    assert not halted
    assert np.interp(2e-9, waves["time"], waves["v(a)"]) == pytest.approx(VDD, abs=1e-6)


# ------------------------------------------------------------------
# Failed runs and models
# ------------------------------------------------------------------
@pytest.mark.parametrize("stem, lines, message", [
    ("floating", ["* charge on a floating node", "i1 0 a 1m", "c1 a 0 1f"], "stepping failed"),
    ("shorted", ["* two supplies on one node", "v1 a 0 1", "v2 a 0 2", "r1 a 0 1k"],
     "aborted"),
])
def test_run_that_does_not_converge_raises(ngspice, tmp_path, stem, lines, message):
    path = load(ngspice, tmp_path, stem, lines)

    with pytest.raises(NgspiceError, match=message) as raised:
        ngspice.tran("1p", "200p", ["v(a)"], uic=False)
    assert path in str(raised.value)


def test_unknown_model_raises(ngspice, tmp_path):
    lines = ["* diode load", "vin a 0 PWL(0 0 50p 0 60p 0.7)", "r1 a b 1k", "d1 b 0 nodiode"]

    with pytest.raises(NgspiceError, match="deck did not load") as raised:
        load(ngspice, tmp_path, "diode", lines)
    assert str(tmp_path / "diode.sp") in str(raised.value)
    assert any("nodiode" in line for line in raised.value.messages)


def test_kit_model_warnings_are_accepted(ngspice, tmp_path):
    lines = inverter_deck(tmp_path)
    messages = ngspice.load(lines, name=str(tmp_path / "inverter.sp"))
    ignored = {line.split("(")[1].split(")")[0] for line in messages
               if "unrecognized parameter" in line}

    assert ignored == KIT_IGNORED_PARAMETERS
    assert ngspice.op()["y"] == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("extra, loads", [("", True), (" toxq=1", False)])
def test_other_unrecognized_model_parameter_is_an_error(ngspice, tmp_path, extra, loads):
    lines = ["* own fin device", f".model nown bsimcmg_va type=1 version=107{extra}",
             f"vdd d 0 {VDD}", f"vg g 0 {VDD}", "N1 d g 0 0 nown l=21n nfin=2"]
    if loads:
        load(ngspice, tmp_path, "card", lines)
        assert ngspice.op()["d"] == pytest.approx(VDD)
    else:
        with pytest.raises(NgspiceError, match=r"unrecognized parameter \(toxq\)"):
            load(ngspice, tmp_path, "card", lines)


KIT_LINES = ["Warning: Model issue on line 99 :",
             ".model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ..."]


@pytest.mark.parametrize("name", sorted(KIT_IGNORED_PARAMETERS))
def test_load_problems_accept_kit_parameters(name):
    assert load_problems(KIT_LINES + [f"unrecognized parameter ({name}) - ignored"]) == []


@pytest.mark.parametrize("line", [
    "unrecognized parameter (toxe) - ignored",
    "Warning : voltage source vin has non-increasing PWL time points.",
    "warning, can't find model 'nodiode' from line",
    "Error on line 4 or its substitute:",
])
def test_load_problems_refuse_other_lines(line):
    assert load_problems(KIT_LINES + [line]) == [line]


def test_title_with_an_error_word_loads(ngspice, tmp_path):
    load(ngspice, tmp_path, "title", ["* latch in an unknown state", "v1 a 0 1", "r1 a 0 1k"])


# ------------------------------------------------------------------
# Messages, memory and the single session
# ------------------------------------------------------------------
def run_inverter(ngspice, run):
    middle = (100.0 + run % 50) * PS
    ngspice.alter_pwl("vin", [(0.0, 0.0), (middle - 10 * PS, 0.0),
                              (middle + 10 * PS, VDD), (1e-9, VDD)])
    waves, halted = ngspice.tran("1p", "1n", ["v(y)"], uic=False)
    assert not halted

    time, output = waves["time"], waves["v(y)"]
    index = np.nonzero((output[:-1] > VDD / 2) & (output[1:] <= VDD / 2))[0][0]
    crossing = np.interp(VDD / 2, output[index:index + 2][::-1], time[index:index + 2][::-1])
    return (crossing - middle) / PS


def test_each_command_starts_a_new_message_list(ngspice, tmp_path):
    assert ngspice.command("echo first") == ["first"]
    loaded = ngspice.load(inverter_deck(tmp_path), name=str(tmp_path / "inverter.sp"))
    assert "first" not in loaded
    assert any("unrecognized parameter" in line for line in loaded)

    assert ngspice.op()["y"] == pytest.approx(VDD, abs=1e-3)
    assert ngspice.command("echo second") == ["second"]
    assert ngspice.messages == ["second"]

    with pytest.raises(NgspiceError, match="vector nothere is missing") as raised:
        ngspice.vector("nothere")
    assert raised.value.messages[0] == "second"
    assert "nothere" in raised.value.messages[-1]


# An inverter transient prints about 50 lines (51 and 50 in the first two runs
# of this deck on this machine). After a run the list holds only the output of
# its last command (destroy all), so the bound lies well under one transient.
MESSAGE_BOUND = 10


def test_message_list_stays_short_over_100_runs(ngspice, tmp_path):
    load(ngspice, tmp_path, "inverter", inverter_deck(tmp_path, save=False))
    lengths = []

    for run in range(1, 101):
        run_inverter(ngspice, run)
        lengths.append(len(ngspice.messages))

    assert max(lengths) <= MESSAGE_BOUND


# From run 20 to run 200 the resident size grew by 0.29 to 0.30 MB in five runs
# of tests/test_executor.py and this file on this machine, and by 0.07 to
# 0.08 MB in three runs of this test alone. A leak of 20 KB a run would add
# 3.6 MB over those 180 runs, so the bound is set at 1.5 MB.
MEMORY_BOUND_MB = 1.5


def test_memory_flat_over_200_runs(ngspice, tmp_path):
    load(ngspice, tmp_path, "inverter", inverter_deck(tmp_path, save=False))
    process = psutil.Process()
    delays = []
    resident = {}

    for run in range(1, 201):
        delays.append(run_inverter(ngspice, run))
        if run in (20, 200):
            resident[run] = process.memory_info().rss

    assert max(delays) - min(delays) < 0.1
    assert (resident[200] - resident[20]) / 1e6 < MEMORY_BOUND_MB


def test_one_session_per_process():
    first = session()

    assert session() is first
    with pytest.raises(RuntimeError, match="one libngspice session"):
        Session()


# ------------------------------------------------------------------
# a last step that ngspice cannot take at the stop time
# ------------------------------------------------------------------
FINAL = ('doAnalyses: TRAN:  Timestep too small; time = 6.16e-09, timestep = 2.5e-24: '
         'trouble with node "xdut.n_4_7"')
ABORTED = "tran simulation(s) aborted"


def test_an_abort_at_the_stop_time_is_taken_out():
    from utcorr.spice.session import last_step_at_stop

    kept, taken = last_step_at_stop(["No. of Data Rows : 3111", FINAL, ABORTED], 6.16e-9)

    assert kept == ["No. of Data Rows : 3111"]
    assert taken == [FINAL, ABORTED]


@pytest.mark.parametrize("stop", [6.161e-9, 6.159e-9, 1.0e-9])
def test_an_abort_before_or_after_the_stop_time_stays(stop):
    from utcorr.spice.session import check_run, last_step_at_stop

    kept, taken = last_step_at_stop([FINAL, ABORTED], stop)

    assert taken == []
    with pytest.raises(NgspiceError, match="aborted") as raised:
        check_run(kept, "deck", {})
    assert FINAL in raised.value.messages


def test_two_aborts_stay():
    from utcorr.spice.session import last_step_at_stop

    kept, taken = last_step_at_stop([FINAL, FINAL, ABORTED], 6.16e-9)

    assert taken == [] and len(kept) == 3


def test_a_run_whose_last_step_fails_at_its_stop_keeps_its_waveform(tmp_path):
    # the rising data edge at ss with G = 2600 ps on the first landing's placement ends at
    # 6160 ps, where ngspice's last step shrank to 2.5e-24 s and it aborted the run
    import math

    from utcorr.measure.bench import SETTINGS
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import local_context

    cell = kit.load_catalogue().cell("DFFHQNx2_ASAP7_75t_R")
    flop = FlopBench(cell, "ss", "rise", local_context(tmp_path), None,
                     setting=SETTINGS["klu_2ps_dc"])
    before = session().final_steps
    run = flop.run(2600.0, 2600.0, 160, 40, math.inf, 2600.0)

    assert session().final_steps == before + 1
    assert run.outcome == "pass"
    assert run.delay_ps == pytest.approx(105.98, abs=0.05)
