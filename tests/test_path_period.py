# ------------------------------------------------------------------
# test_path_period.py : sensitisation, search and hand period
# ------------------------------------------------------------------
import math

import pytest

from path_cases import (DESIGN, FLOP, INTO_R2, INTO_R3, INVERTER, NAND, PIPELINE, design,
                        setup_path, write_netlist)
from utcorr.measure.outcome import LATE, NOT_CAPTURED, PASS, Run
from utcorr.path import period
from utcorr.path.design import read_design
from utcorr.path.netlist import Logic, read_netlist
from utcorr.path.timing import PathError


@pytest.fixture(scope="module")
def logic():
    return Logic(read_netlist(PIPELINE, read_design(DESIGN)))


# ------------------------------------------------------------------
# Arcs and side values
# ------------------------------------------------------------------

def test_side_values_of_the_worst_path(logic):
    arcs = period.path_arcs(INTO_R2, logic)
    assert arcs.sides == {"_10_/A": 1, "u_parity/B": 0, "_08_/B": 0}
    assert arcs.launch_state == (0, 1)
    assert [edge for _, edge in arcs.nets] == ["fall", "rise", "fall", "fall", "rise"]


def test_xor_with_unequal_edges_needs_its_other_input_high(logic):
    path = setup_path("R1", "R2", [
        ("R1/QN", "fall"), ("_09_/A", "fall"), ("_09_/Y", "rise"), ("_10_/B", "rise"),
        ("_10_/Y", "fall"), ("u_parity/A", "fall"), ("u_parity/Y", "rise"), ("_08_/A", "rise"),
        ("_08_/Y", "fall"), ("R2/D", "fall")])
    assert period.path_arcs(path, logic).sides["u_parity/B"] == 1


def test_edge_against_the_function_names_the_pin(logic):
    path = setup_path("R2", "R3", [
        ("R2/QN", "fall"), ("_06_/A", "fall"), ("_06_/Y", "fall"), ("_07_/B", "fall"),
        ("_07_/Y", "rise"), ("R3/D", "rise")])
    with pytest.raises(PathError, match=r"path R2 to R3: pin _06_/Y is given a fall from a "
                                        r"fall at _06_/A"):
        period.path_arcs(path, logic)


def test_edges_of_one_net_must_agree(logic):
    path = setup_path("R2", "R3", [
        ("R2/QN", "fall"), ("_06_/A", "rise"), ("_06_/Y", "fall"), ("_07_/B", "fall"),
        ("_07_/Y", "rise"), ("R3/D", "rise")])
    with pytest.raises(PathError, match="pin _06_/A is given a rise on the net of R2/QN"):
        period.path_arcs(path, logic)


def test_path_off_the_netlist_fails(logic):
    path = setup_path("R2", "R3", [
        ("R2/QN", "fall"), ("_09_/A", "fall"), ("_09_/Y", "rise"), ("_07_/B", "rise"),
        ("_07_/Y", "fall"), ("R3/D", "fall")])
    with pytest.raises(PathError, match="pin _09_/A is not on the net _02_ of R2/QN"):
        period.path_arcs(path, logic)


# ------------------------------------------------------------------
# Sensitisation
# ------------------------------------------------------------------

def test_worst_path_into_r2_is_launched(logic):
    target = period.sensitise(INTO_R2, logic)
    assert target.launch == 2
    first, launch, held = target.vectors
    assert launch == held
    assert (launch["b"], launch["c"], launch["d"]) == (1, 0, 0)
    assert first["a"] == 0 and launch["a"] == 1
    assert (target.data_old, target.data_new) == (0, 1)
    assert (target.capture_old, target.capture_new) == (1, 0)


def test_worst_path_into_r3_is_launched(logic):
    target = period.sensitise(INTO_R3, logic)
    assert target.vectors[-1]["e"] == 1
    assert (target.data_old, target.data_new) == (1, 0)
    assert (target.capture_old, target.capture_new) == (0, 1)


def test_stimulus_of_another_transition_names_the_path(logic):
    arcs = period.path_arcs(INTO_R2, logic)
    quiet = {"a": 0, "b": 0, "c": 0, "d": 0, "e": 0}
    held = {"a": 0, "b": 1, "c": 1, "d": 0, "e": 0}
    launch = {"a": 1, "b": 1, "c": 1, "d": 0, "e": 0}
    with pytest.raises(PathError, match=r"path R1 to R2: the stimulus does not launch the "
                                        r"path's transition: pin u_parity/Y goes from 0 to 1"):
        period.check_stimulus(arcs, logic, (held, held, launch, launch))
    launch = {"a": 1, "b": 1, "c": 0, "d": 1, "e": 0}
    with pytest.raises(PathError, match="path R1 to R2: .* pin _08_/Y goes from 0 to 0"):
        period.check_stimulus(arcs, logic, (quiet, quiet, launch, launch))


def test_capturing_register_that_switches_at_the_launch_edge_fails(logic):
    arcs = period.path_arcs(INTO_R2, logic)
    quiet = {"a": 0, "b": 0, "c": 0, "d": 0, "e": 0}
    launch = {"a": 1, "b": 1, "c": 1, "d": 0, "e": 0}
    with pytest.raises(PathError, match="R2 goes from 0 to 1 at the launch edge instead of "
                                        "holding"):
        period.check_stimulus(arcs, logic, (quiet, quiet, launch, launch))


def test_stimulus_must_hold_through_the_launch_edge(logic):
    arcs = period.path_arcs(INTO_R2, logic)
    quiet = {"a": 0, "b": 0, "c": 0, "d": 0, "e": 0}
    launch = {"a": 1, "b": 1, "c": 0, "d": 0, "e": 0}
    period.check_stimulus(arcs, logic, (quiet, launch, launch))
    with pytest.raises(PathError, match="must hold through the launch edge"):
        period.check_stimulus(arcs, logic, (quiet, launch, quiet))


def _reconverging(tmp_path, through):
    # R1 output reaches NAND2 g2 through the inverter g1, and on B directly or through g3.
    side = 8 if through else 5
    cells = [("R1", FLOP, {"CLK": 2, "D": 3, "QN": 5}),
             ("g1", INVERTER, {"A": 5, "Y": 6}),
             ("g2", NAND, {"A": 6, "B": side, "Y": 7}),
             ("R2", FLOP, {"CLK": 2, "D": 7, "QN": 4})]
    if through:
        cells.append(("g3", NAND, {"A": 5, "B": 3, "Y": 8}))
    path = write_netlist(tmp_path, "reconverge",
                         {"clk": ("input", 2), "a": ("input", 3), "y": ("output", 4)}, cells)
    netlist = read_netlist(path, design(top="reconverge", registers=("R1", "R2"),
                                        loads_ff={"y": 1.0}))
    return Logic(netlist)


RECONVERGING = setup_path("R1", "R2", [
    ("R1/QN", "fall"), ("g1/A", "fall"), ("g1/Y", "rise"), ("g2/A", "rise"), ("g2/Y", "fall"),
    ("R2/D", "fall")])


def test_reconverging_cone_names_the_path(tmp_path):
    logic = _reconverging(tmp_path, through=True)
    with pytest.raises(PathError, match=r"path R1 to R2: side input g2/B \(net \$8\) depends on "
                                        r"the launching register R1"):
        period.sensitise(RECONVERGING, logic)


def test_side_input_on_the_launching_net_names_the_path(tmp_path):
    logic = _reconverging(tmp_path, through=False)
    with pytest.raises(PathError, match=r"path R1 to R2: side input g2/B is on the path's own "
                                        r"net \$5"):
        period.sensitise(RECONVERGING, logic)


def test_register_that_never_synchronises_fails(tmp_path):
    # R1 toggles through an inverter, so its state stays unknown.
    path = write_netlist(tmp_path, "toggle", {"clk": ("input", 2), "y": ("output", 4)},
                         [("R1", FLOP, {"CLK": 2, "D": 4, "QN": 5}),
                          ("g1", INVERTER, {"A": 5, "Y": 6}),
                          ("g2", INVERTER, {"A": 6, "Y": 4})])
    netlist = read_netlist(path, design(top="toggle", registers=("R1",), loads_ff={"y": 1.0}))
    with pytest.raises(PathError, match="no input sequence of up to 8 edges"):
        period.synchronise(Logic(netlist))


# ------------------------------------------------------------------
# Schedules and pattern
# ------------------------------------------------------------------

def test_only_the_launch_interval_is_shortened(logic):
    long = read_design(DESIGN)
    target = period.sensitise(INTO_R2, logic)
    schedule = period.target_schedule(target, long, 120.0)
    assert schedule.intervals_ps[:-1] == (long.period_ps,) * (target.launch - 1)
    assert schedule.intervals_ps[-1] == 120.0
    assert len(schedule.edges_ps) == target.launch + 1


def test_pattern_is_fixed_by_its_seed(logic):
    long = read_design(DESIGN)
    first = period.pattern_schedule(logic, long)
    assert first == period.pattern_schedule(logic, long)
    assert first != period.pattern_schedule(logic, design(seed=long.seed + 1))
    assert len(first.vectors) == len(period.synchronise(logic)) + long.cycles


def test_pattern_predictions_are_known_after_the_synchronising_edge(logic):
    schedule = period.pattern_schedule(logic, read_design(DESIGN))
    predictions = period.pattern_predictions(logic, schedule)
    assert all(None not in values for values in predictions.values())


@pytest.mark.parametrize("first, second", [("R1", "R2"), ("R2", "R1")])
def test_pattern_names_the_first_mismatch_in_time(first, second):
    predictions = {"R1": [1, 0, 1, 0], "R2": [0, 0, 1, 1]}
    samples = {name: [value * 0.7 for value in values] for name, values in predictions.items()}
    samples[first][1] = 0.7 - samples[first][1]
    samples[second][3] = 0.7 - samples[second][3]
    with pytest.raises(PathError, match=f"pattern: {first} holds .* after the edge at 1200 ps"):
        period.judge_pattern(predictions, samples, [200.0, 1200.0, 2200.0, 3200.0], 0.7)


def test_pattern_sample_just_inside_and_past_the_glitch_bound():
    predictions = {"R1": [1, 0]}
    period.judge_pattern(predictions, {"R1": [0.7 - 0.0699, 0.0699]}, [200.0, 1200.0], 0.7)
    with pytest.raises(PathError, match="R1 holds 0.0701 V after the edge at 1200 ps"):
        period.judge_pattern(predictions, {"R1": [0.7, 0.0701]}, [200.0, 1200.0], 0.7)


def test_pattern_with_an_unknown_register_at_its_end_fails():
    with pytest.raises(PathError, match=r"\['R1'\] are still unknown"):
        period.judge_pattern({"R1": [None, None]}, {"R1": [0.0, 0.0]}, [200.0, 1200.0], 0.7)


# ------------------------------------------------------------------
# Bracketed search
# ------------------------------------------------------------------

def _boundary(limit):
    return lambda period_ps: period_ps > limit


@pytest.mark.parametrize("limit", [97.3, 100.0, 103.9, 92.01, 107.99, 40.2, 300.7, 170.0])
def test_search_brackets_the_boundary(limit):
    bracket = period.failing_period(_boundary(limit), 100.0, 1000.0, 30.0)
    assert bracket.failing_ps <= limit < bracket.passing_ps
    assert bracket.passing_ps - bracket.failing_ps <= period.RESOLUTION_PS
    assert bracket.runs <= period.MAX_RUNS - 1
    assert max(p for p, passed in bracket.trail if not passed) == bracket.failing_ps
    assert min(p for p, passed in bracket.trail if passed) == bracket.passing_ps


def test_just_failing_low_end_needs_no_widening():
    bracket = period.failing_period(_boundary(92.0), 100.0, 1000.0, 30.0)
    assert bracket.trail[:2] == ((108.0, True), (92.0, False))
    assert bracket.runs == 2 + 5


def test_just_passing_low_end_widens_down():
    bracket = period.failing_period(_boundary(91.99), 100.0, 1000.0, 30.0)
    assert bracket.trail[:3] == ((108.0, True), (92.0, True), (76.0, False))
    assert 91.49 <= bracket.failing_ps <= 91.99


def test_just_passing_high_end_needs_no_widening():
    bracket = period.failing_period(_boundary(107.99), 100.0, 1000.0, 30.0)
    assert bracket.trail[:2] == ((108.0, True), (92.0, False))


def test_just_failing_high_end_widens_up():
    bracket = period.failing_period(_boundary(108.0), 100.0, 1000.0, 30.0)
    assert bracket.trail[:2] == ((108.0, False), (124.0, True))
    assert 107.5 <= bracket.failing_ps <= 108.0


def test_boundary_past_every_widening_fails():
    with pytest.raises(PathError, match="no passing period after 4 widenings"):
        period.failing_period(_boundary(500.0), 100.0, 1000.0, 30.0)


def test_run_failing_at_the_long_period_fails():
    with pytest.raises(PathError, match="a run fails at the long period 150 ps"):
        period.failing_period(_boundary(200.0), 100.0, 150.0, 30.0)


def test_run_passing_at_the_least_period_fails():
    with pytest.raises(PathError, match="every run passes down to the least period 30 ps"):
        period.failing_period(_boundary(10.0), 50.0, 1000.0, 30.0)


def test_run_error_is_not_an_outcome():
    def broken(period_ps):
        raise PathError("ngspice run failed")
    with pytest.raises(PathError, match="ngspice run failed"):
        period.failing_period(broken, 100.0, 1000.0, 30.0)


# ------------------------------------------------------------------
# One register judged at its own capture edge
# ------------------------------------------------------------------

class TimedStub:
    """Registers that capture their zero-delay value where the interval before an edge is at
    least their own need, and keep their old value otherwise."""

    least_ps = 30.0
    pushout  = 0.10

    def __init__(self, logic, target, design, needs, schedule=period.target_schedule):
        self.logic    = logic
        self.target   = target
        self.design   = design
        self.needs    = needs
        self.schedule = schedule

    def measure(self, period_ps, limit_ps):
        schedule = self.schedule(self.target, self.design, period_ps)
        state = self.logic.unknown()
        for index, vector in enumerate(schedule.vectors):
            captured = self.logic.step(state, vector)
            interval = schedule.intervals_ps[index - 1] if index else math.inf
            state = {name: captured[name] if interval >= self.needs[name] else state[name]
                     for name in captured}
        register = self.target.path.capture
        output = self.logic.register_pin(register, "output")
        value = self.logic.outputs(register, state[register])[output]
        delay = 50.0 if period_ps == self.design.period_ps else 52.0
        if value != self.target.capture_new:
            return Run(NOT_CAPTURED, None, 0.0), 40.0
        return Run(PASS if delay <= limit_ps else LATE, delay, 0.7), 40.0


def _every_interval_short(target, design, period_ps):
    schedule = period.target_schedule(target, design, period_ps)
    return type(schedule)((period_ps,) * len(schedule.intervals_ps), schedule.vectors,
                          schedule.window_ps)


@pytest.mark.parametrize("needs", [{"R1": 0.0, "R2": 80.0, "R3": 50.0},
                                   {"R1": 0.0, "R2": 50.0, "R3": 80.0}])
def test_each_register_fails_at_its_own_period(logic, needs):
    long = read_design(DESIGN)
    found = {}
    for path in (INTO_R2, INTO_R3):
        stub = TimedStub(logic, period.sensitise(path, logic), long, needs)
        result = period.search_register(stub, seed_ps=100.0)
        found[path.capture] = result["failing_period_ps"]
        assert result["t0_ps"] == 50.0
        assert result["limit_ps"] == pytest.approx(55.0)
    for register in ("R2", "R3"):
        assert needs[register] - period.RESOLUTION_PS <= found[register] < needs[register]


def test_shortening_every_interval_would_charge_r3_with_r2(logic):
    needs = {"R1": 0.0, "R2": 80.0, "R3": 50.0}
    stub = TimedStub(logic, period.sensitise(INTO_R3, logic), read_design(DESIGN), needs,
                     _every_interval_short)
    assert period.search_register(stub, seed_ps=100.0)["failing_period_ps"] >= 79.5


def test_nominal_run_that_misses_fails(logic):
    stub = TimedStub(logic, period.sensitise(INTO_R3, logic), read_design(DESIGN),
                     {"R1": 0.0, "R2": 2000.0, "R3": 0.0})
    with pytest.raises(PathError, match="R3 does not capture the transition at the long "
                                        "period"):
        period.search_register(stub, seed_ps=100.0)


# ------------------------------------------------------------------
# Period by hand
# ------------------------------------------------------------------

SLEWS = [10.0, 20.0, 40.0]
LOADS = [0.5, 1.0, 2.0]


def _delay(pin, related, values, **sides):
    cell_rise, cell_fall, rise_transition, fall_transition = values
    return {"pin": pin, "related_pin": related, "index_1": SLEWS, "index_2": LOADS,
            "cell_rise": cell_rise, "cell_fall": cell_fall, "rise_transition": rise_transition,
            "fall_transition": fall_transition, "side_states": [sides] if sides else []}


def _pins(**capacitances):
    return {pin: {"rise_capacitance_ff": rise, "fall_capacitance_ff": fall}
            for pin, (rise, fall) in capacitances.items()}


UNUSED = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.5]]
SETUP_SLEWS = [10.0, 25.0, 40.0]
SETUP = [[4.0, 5.0, 7.0], [6.0, 8.0, 11.0], [9.0, 12.0, 16.0]]


def _results():
    flop = {
        "pins": _pins(CLK=(0.4, 0.4), D=(0.55, 0.75)),
        "delay": [_delay("QN", "CLK", [UNUSED,
                                       [[50.0, 54.0, 60.0], [52.0, 57.0, 64.0],
                                        [56.0, 62.0, 71.0]],
                                       UNUSED,
                                       [[12.0, 15.0, 21.0], [14.0, 18.0, 25.0],
                                        [18.0, 23.0, 32.0]]])],
        "constraints": [{"pin": "D", "related_pin": "CLK", "contour": contour,
                         "data_slew_ps": data, "clock_slew_ps": clock,
                         "s_ind_ps": SETUP[i][j] + (100.0 if contour == "rise" else 0.0),
                         "point": {"setup_ps": SETUP[i][j] + 0.5}}
                        for contour in ("rise", "fall")
                        for i, data in enumerate(SETUP_SLEWS)
                        for j, clock in enumerate(SETUP_SLEWS)],
    }
    inverter = {
        "pins": _pins(A=(1.0, 1.5)),
        "delay": [_delay("Y", "A", [[[8.0, 11.0, 15.0], [10.0, 13.0, 19.0], [16.0, 20.0, 27.0]],
                                    UNUSED,
                                    [[6.0, 9.0, 14.0], [7.0, 10.0, 16.0], [11.0, 15.0, 22.0]],
                                    UNUSED])],
    }
    nand = {
        "pins": _pins(A=(0.6, 0.6), B=(1.25, 0.9)),
        "delay": [_delay("Y", "B", [UNUSED,
                                    [[9.0, 12.0, 17.0], [11.0, 15.0, 21.0], [15.0, 20.0, 29.0]],
                                    UNUSED,
                                    [[5.0, 8.0, 13.0], [6.0, 9.0, 15.0], [9.0, 13.0, 20.0]]],
                          A=1),
                  _delay("Y", "B", [UNUSED] * 4, A=0),
                  _delay("Y", "A", [UNUSED] * 4, B=1)],
    }
    return {FLOP: flop, INVERTER: inverter, NAND: nand}


def test_hand_period_of_r2_to_r3(logic):
    slow = design(clock_slew_ps=30.0)
    found = period.hand_period(INTO_R3, logic, _results(), slow)
    terms = found["terms"]

    # R2 CLK to QN fall at clock slew 30 ps and the inverter's falling A, 1.5 fF: the middle of
    # the last interval on both axes
    assert terms[0]["load_ff"] == 1.5
    assert terms[0]["delay_ps"] == pytest.approx((57 + 64 + 62 + 71) / 4)         # 63.5
    slew_1 = (18 + 25 + 23 + 32) / 4                                               # 24.5

    # inverter A to Y rise at 24.5 ps into NAND2 B rising, 1.25 fF
    w1, w2 = (slew_1 - 20) / 20, (1.25 - 1.0) / 1.0                                # 0.225, 0.25
    assert terms[1]["slew_ps"] == pytest.approx(slew_1)
    assert terms[1]["load_ff"] == 1.25
    inverter = (1 - w1) * (1 - w2) * 13 + (1 - w1) * w2 * 19 + w1 * (1 - w2) * 20 + w1 * w2 * 27
    assert inverter == pytest.approx(16.13125)
    assert terms[1]["delay_ps"] == pytest.approx(16.13125)
    slew_2 = (1 - w1) * (1 - w2) * 10 + (1 - w1) * w2 * 16 + w1 * (1 - w2) * 15 + w1 * w2 * 22
    assert slew_2 == pytest.approx(12.68125)

    # NAND2 B to Y fall with A high at 12.68125 ps into R3 D falling, 0.75 fF
    w1, w2 = (slew_2 - 10) / 10, (0.75 - 0.5) / 0.5                                # 0.268125, 0.5
    nand = (1 - w1) * (1 - w2) * 9 + (1 - w1) * w2 * 12 + w1 * (1 - w2) * 11 + w1 * w2 * 15
    assert nand == pytest.approx(10.5 + 0.268125 * 2.5)
    assert terms[2]["delay_ps"] == pytest.approx(nand)
    slew_3 = (1 - w1) * (1 - w2) * 5 + (1 - w1) * w2 * 8 + w1 * (1 - w2) * 6 + w1 * w2 * 9
    assert slew_3 == pytest.approx(6.5 + 0.268125)

    # falling setup at data 6.768125 ps, clock 30 ps: below the grid on the data axis, last
    # interval on the clock axis
    w1, w2 = (slew_3 - 10) / 15, (30 - 25) / 15
    setup = (1 - w1) * (1 - w2) * 5 + (1 - w1) * w2 * 7 + w1 * (1 - w2) * 8 + w1 * w2 * 11
    assert terms[3]["delay_ps"] == pytest.approx(setup)
    assert found["period_ps"] == pytest.approx(63.5 + 16.13125 + nand + setup)
    assert found["data_arrival_ps"] == pytest.approx(63.5 + 16.13125 + nand)


def test_hand_period_of_the_diagonal_point(logic):
    slow = design(clock_slew_ps=30.0)
    plain = period.hand_period(INTO_R3, logic, _results(), slow)
    point = period.hand_period(INTO_R3, logic, _results(), slow, setup="point")
    assert point["period_ps"] - plain["period_ps"] == pytest.approx(0.5)


def test_hand_period_without_the_side_state_table_fails(logic):
    results = _results()
    results[NAND]["delay"] = [entry for entry in results[NAND]["delay"]
                              if entry["side_states"] != [{"A": 1}]]
    with pytest.raises(PathError, match=r"0 delay tables of B to Y with side inputs \{'A': 1\}"):
        period.hand_period(INTO_R3, logic, results, read_design(DESIGN))


def test_hand_period_with_a_gap_in_the_setup_grid_fails(logic):
    results = _results()
    results[FLOP]["constraints"].pop()
    with pytest.raises(PathError, match="setup of D fall is not one full grid"):
        period.hand_period(INTO_R3, logic, results, read_design(DESIGN))
