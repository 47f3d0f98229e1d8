# ------------------------------------------------------------------
# test_path_deck.py : pipeline deck, clock and input waves
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from path_cases import DESIGN, INTO_R3, PIPELINE, design
from utcorr.path import period
from utcorr.path.deck import FIRST_EDGE_PS, PAIRS_A_LINE, PS, PathDeck, Schedule
from utcorr.path.design import read_design
from utcorr.path.netlist import Logic, read_netlist
from utcorr.path.timing import PathError
from utcorr.spice.executor import local_context
from utcorr.spice.session import NgspiceError
from utcorr.spice.stimulus import crossings

QUIET = {"a": 0, "b": 0, "c": 0, "d": 0, "e": 0}


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return local_context(tmp_path_factory.mktemp("runs"))


@pytest.fixture(scope="module")
def pipeline_logic():
    return Logic(read_netlist(PIPELINE, read_design(DESIGN)))


@pytest.fixture(scope="module")
def deck(context):
    pipeline = read_design(DESIGN)
    return PathDeck(read_netlist(PIPELINE, pipeline), pipeline, "tt", context)


# ------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------

def test_edges_and_stop():
    schedule = Schedule((1000.0, 130.0), (QUIET, QUIET, QUIET), 280.0)
    assert schedule.edges_ps == [FIRST_EDGE_PS, FIRST_EDGE_PS + 1000.0, FIRST_EDGE_PS + 1130.0]
    assert schedule.stop_ps == FIRST_EDGE_PS + 1410.0


def test_vector_count_must_match_the_edges():
    with pytest.raises(PathError, match="needs as many input vectors, not 2"):
        Schedule((1000.0, 130.0), (QUIET, QUIET), 280.0)


def test_interval_must_be_positive():
    with pytest.raises(PathError, match="must be positive"):
        Schedule((1000.0, 0.0), (QUIET, QUIET, QUIET), 280.0)


# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

def test_every_instance_on_its_subcircuit_ports(deck):
    schedule = Schedule((1000.0, 130.0), (QUIET, QUIET, QUIET), 280.0)
    text = deck.text(schedule)
    assert text.startswith("* path.sp")
    assert "xR2 VSS VDD n_clk n__00_ n__02_ DFFHQNx2_ASAP7_75t_R" in text
    assert "xu_parity VSS VDD n_gated n_c n_parity XOR2xp5_ASAP7_75t_R" in text
    assert "cload_y n_y 0 3f" in text
    assert "vclk_clk n_clk 0 PWL(0.000000e+00 0.000000e+00" in text
    assert "vin_e n_e 0 PWL(0.000000e+00 0.000000e+00" in text
    assert "vdd  VDD 0 PWL(0 0 20p 0.7)" in text and ".temp 25.0" in text
    assert text.count(".include") == 6
    assert ".options klu" in text


def test_probes_hold_clock_and_every_register_pin(deck):
    assert deck.probes == ["n_clk", "n_a", "n__03_", "n__00_", "n__02_", "n__01_", "n_y"]


# ------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------

def test_clock_edges_at_the_schedule(deck):
    schedule = Schedule((1000.0, 130.0), (QUIET, QUIET, QUIET), 280.0)
    clock = deck.signals(schedule)["clk"]
    found = crossings(clock, deck.vdd / 2)
    edges = schedule.edges_ps
    expected = [(edges[0], 1), (edges[0] + 500.0, -1), (edges[1], 1), (edges[1] + 65.0, -1),
                (edges[2], 1)]
    assert [direction for _, direction in found] == [direction for _, direction in expected]
    for (time, _), (edge, _) in zip(found, expected):
        assert time / PS == pytest.approx(edge, abs=1e-6)
    assert clock[-1] == (pytest.approx(schedule.stop_ps * PS), deck.vdd)


def test_inputs_change_an_input_delay_after_the_edge(deck):
    rising = dict(QUIET, a=1)
    schedule = Schedule((1000.0, 1000.0), (dict(QUIET, c=1), rising, rising), 280.0)
    waves = deck.signals(schedule)
    edge = schedule.edges_ps[0]
    a = crossings(waves["a"], deck.vdd / 2)
    c = crossings(waves["c"], deck.vdd / 2)
    assert [(time / PS, direction) for time, direction in a] == \
        [(pytest.approx(edge + 100.0), 1)]
    assert [(time / PS, direction) for time, direction in c] == \
        [(pytest.approx(edge + 100.0), -1)]
    assert waves["c"][0][1] == deck.vdd
    assert all(value == 0.0 for _, value in waves["b"])


def test_long_waves_are_written_whole_into_the_deck(deck, pipeline_logic):
    schedule = period.pattern_schedule(pipeline_logic, read_design(DESIGN))
    signals = deck.signals(schedule)
    text = deck.text(schedule)
    assert len(signals["clk"]) > 30

    # every point of the clock, PAIRS_A_LINE pairs a line with continuations
    start = text.index("vclk_clk n_clk 0 PWL(")
    end = text.index(")", start)
    numbers = text[start + len("vclk_clk n_clk 0 PWL("):end].replace("\n+ ", " ").split()
    points = list(zip(map(float, numbers[::2]), map(float, numbers[1::2])))
    assert len(points) == len(signals["clk"])
    assert np.allclose(points, signals["clk"], rtol=1e-6, atol=1e-18)
    lines = text[start:end].splitlines()
    assert len(lines) == -(-len(points) // PAIRS_A_LINE)


def test_runs_of_other_schedules_have_other_keys(deck):
    first = Schedule((1000.0, 130.0), (QUIET, QUIET, QUIET), 280.0)
    second = Schedule((1000.0, 131.0), (QUIET, QUIET, QUIET), 280.0)
    assert deck.key(first) != deck.key(second)
    assert deck.key(first) == deck.key(first)
    assert deck.key(first, "R2") != deck.key(first, "R3")


def test_interval_shorter_than_two_clock_ramps_fails(deck):
    width = deck.clock_width
    schedule = Schedule((1000.0, 2 * width - 0.01), (QUIET, QUIET, QUIET), 280.0)
    with pytest.raises(PathError, match="shorter than two clock ramps"):
        deck.signals(schedule)
    deck.signals(Schedule((1000.0, 2 * width), (QUIET, QUIET, QUIET), 280.0))


def test_input_change_inside_a_short_interval_fails(deck):
    held = dict(QUIET, b=1)
    deck.signals(Schedule((1000.0, 110.0), (QUIET, held, held), 280.0))
    schedule = Schedule((1000.0, 110.0), (QUIET, QUIET, held), 280.0)
    with pytest.raises(PathError, match="input b changes at 1300 ps, inside a clock ramp"):
        deck.signals(schedule)


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------

def test_sensitised_capture_at_a_long_period(context):
    # A 300 ps design period keeps the run short; R2 to R3 needs about 100 ps.
    short = design(period_ps=300.0)
    netlist = read_netlist(PIPELINE, short)
    logic = Logic(netlist)
    deck = PathDeck(netlist, short, "tt", context)
    target = period.sensitise(INTO_R3, logic)
    bench = period.RegisterBench(deck, logic, target)
    run, data_ps = bench.measure(short.period_ps, math.inf)
    assert run.passed
    assert 30.0 < run.delay_ps < 120.0
    assert 40.0 < data_ps < 200.0
    assert deck.runs == 1


# ------------------------------------------------------------------
# Step collapse at a source corner
# ------------------------------------------------------------------

def _aborted(time):
    return NgspiceError("ngspice run failed", "path.sp", messages=[
        f"doAnalyses: TRAN:  Timestep too small; time = {time:.6e}, timestep = 2.5e-24: "
        f"trouble with node \"xr1.n_4_8\"", "tran simulation(s) aborted"])


def test_abort_at_a_clock_corner_is_the_corners(deck):
    schedule = Schedule((1000.0, 1000.0), (QUIET, QUIET, QUIET), 280.0)
    corner = schedule.edges_ps[1] + 500.0 - deck.clock_width / 2
    assert deck._at_corner(_aborted(corner * PS), schedule)
    assert not deck._at_corner(_aborted(corner * PS + 2e-15), schedule)
    assert not deck._at_corner(NgspiceError("ngspice run failed", "path.sp",
                                            messages=["tran simulation(s) aborted"]), schedule)


def test_retry_setting_is_five_percent_shorter(deck):
    retry = deck.retry_setting()
    assert retry.step_ps == pytest.approx(0.95 * deck.setting.step_ps)
    assert (retry.solver, retry.trtol) == (deck.setting.solver, deck.setting.trtol)


def test_runs_of_another_step_have_other_keys(context):
    from utcorr.measure.bench import SETTING, Setting

    pipeline = read_design(DESIGN)
    netlist = read_netlist(PIPELINE, pipeline)
    schedule = Schedule((1000.0, 130.0), (QUIET, QUIET, QUIET), 280.0)
    finer = Setting("klu_1ps", SETTING.solver, 1.0, SETTING.trtol, SETTING.timeline)
    keys = {PathDeck(netlist, pipeline, "tt", context, setting=setting).key(schedule)
            for setting in (SETTING, finer)}
    assert len(keys) == 2
