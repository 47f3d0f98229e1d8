# ------------------------------------------------------------------
# test_delay.py : load grid, grid refinement and table assembly
# ------------------------------------------------------------------
import pytest

from utcorr.measure import delay
from utcorr.measure.constraint import MeasureError

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]


def tables(inner):
    """Every table alike, with all corners of each interval different.

    The centre of interval (0, 0), at 15 ps and 1.5 fF, is the mean of its corners,
    (100 + 101.6 + 103.2 + inner) / 4, and that of interval (1, 1), at 30 ps and 3 fF,
    (inner + 113.2 + 112.4 + 122) / 4.
    """
    rows = [[100.0, 101.6, 108.0],
            [103.2, inner, 113.2],
            [110.0, 112.4, 122.0]]
    return {name: [list(row) for row in rows] for name in delay.TABLES}


def centre(value, **direct):
    values = {name: value for name in delay.TABLES}
    values.update(direct)
    return values


# ------------------------------------------------------------------
# Load grid
# ------------------------------------------------------------------

def test_load_grid_doubles():
    assert delay.load_grid(0.5) == [0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0]


def test_load_grid_from_measured_capacitance():
    # 0.5437 fF is held as 0.544, then 0.544 * 2^k
    assert delay.load_grid(0.5437) == [0.544, 1.088, 2.176, 4.352, 8.704, 17.408, 34.816]


@pytest.mark.parametrize("capacitance", [0.0, -0.5, float("nan")])
def test_load_grid_refuses_non_positive(capacitance):
    with pytest.raises(MeasureError, match="input capacitance must be positive"):
        delay.load_grid(capacitance)


# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

def test_centre_within_limit_adds_nothing():
    # estimate (100 + 101.6 + 103.2 + 104.8) / 4 = 102.4, run 100, (102.4 - 100) / 100 = 2.4%
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(104.8),
                                            {(0, 0): centre(102.4, cell_rise=100.0)})
    assert (slews, loads) == ([], [])
    assert worst[0] == pytest.approx(2.4)
    assert worst[1:] == ("cell_rise", 15.0, 1.5)


def test_centre_past_limit_adds_midpoints():
    # estimate (100 + 101.6 + 103.2 + 105.6) / 4 = 102.6, run 100, 2.6%
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(105.6),
                                            {(0, 0): centre(102.6, cell_rise=100.0)})
    assert (slews, loads) == ([15.0], [1.5])
    assert worst[0] == pytest.approx(2.6)
    assert worst[1:] == ("cell_rise", 15.0, 1.5)


def test_last_interval_run_above_estimate():
    # estimate (105.6 + 113.2 + 112.4 + 122) / 4 = 113.3, run 116.3, 3 / 116.3 = 2.58%
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(105.6),
                                            {(1, 1): centre(113.3, rise_transition=116.3)})
    assert (slews, loads) == ([30.0], [3.0])
    assert worst[0] == pytest.approx(300 / 116.3)
    assert worst[1:] == ("rise_transition", 30.0, 3.0)


def test_exact_centres_add_nothing():
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(105.6),
                                            {(0, 0): centre(102.6), (1, 1): centre(113.3)})
    assert (slews, loads) == ([], [])
    assert worst[0] == pytest.approx(0.0, abs=1e-9)


def test_no_centres():
    assert delay.refinements(SLEWS, LOADS, tables(105.6), {}) == ([], [], None)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_errors(reverse):
    # (0, 0): 2.6% in cell_rise, (1, 1): (113.3 - 110) / 110 = 3% in fall_transition
    items = [((0, 0), centre(102.6, cell_rise=100.0)),
             ((1, 1), centre(113.3, fall_transition=110.0))]
    centres = dict(reversed(items) if reverse else items)
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(105.6), centres)
    assert (slews, loads) == ([15.0, 30.0], [1.5, 3.0])
    assert worst[0] == pytest.approx(3.0)
    assert worst[1:] == ("fall_transition", 30.0, 3.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_errors_other_way(reverse):
    # (0, 0): 2.6% in cell_rise, (1, 1): (115 - 113.3) / 115 = 1.48% in fall_transition
    items = [((0, 0), centre(102.6, cell_rise=100.0)),
             ((1, 1), centre(113.3, fall_transition=115.0))]
    centres = dict(reversed(items) if reverse else items)
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(105.6), centres)
    assert (slews, loads) == ([15.0], [1.5])
    assert worst[0] == pytest.approx(2.6)
    assert worst[1:] == ("cell_rise", 15.0, 1.5)


@pytest.mark.parametrize("value", [0.0, -0.0, float("nan"), float("inf"), -float("inf")])
def test_centre_without_a_measured_value_fails(value):
    with pytest.raises(MeasureError, match=r"fall_transition at slew 30 ps, load 3 fF"):
        delay.refinements(SLEWS, LOADS, tables(105.6),
                          {(0, 0): centre(102.6), (1, 1): centre(113.3, fall_transition=value)})


@pytest.mark.parametrize("name", delay.TABLES)
def test_centre_without_one_table_fails(name):
    direct = centre(113.3)
    del direct[name]
    with pytest.raises(MeasureError, match=fr"{name} at slew 30 ps, load 3 fF gave None"):
        delay.refinements(SLEWS, LOADS, tables(105.6), {(1, 1): direct})


@pytest.mark.parametrize("value", [1e-9, -1e-9])
def test_centre_just_off_zero_is_refined(value):
    # 113.3 ps against 1e-9 ps is an error of 1.133e13%
    slews, loads, worst = delay.refinements(SLEWS, LOADS, tables(105.6),
                                            {(1, 1): centre(113.3, fall_transition=value)})
    assert (slews, loads) == ([30.0], [3.0])
    assert worst[0] == pytest.approx((113.3 - value) / 1e-9 * 100)
    assert worst[1:] == ("fall_transition", 30.0, 3.0)


@pytest.mark.parametrize("rise_run, fall_run, name", [(100.0, 99.0, "cell_fall"),
                                                      (99.0, 100.0, "cell_rise")])
def test_worst_across_tables_of_one_centre(rise_run, fall_run, name):
    # estimate 102.6, run 100 gives 2.6%, run 99 gives 3.6 / 99 = 3.64%
    worst = delay.refinements(SLEWS, LOADS, tables(105.6),
                              {(0, 0): centre(102.6, cell_rise=rise_run,
                                              cell_fall=fall_run)})[2]
    assert worst[0] == pytest.approx(360 / 99)
    assert worst[1:] == (name, 15.0, 1.5)


# ------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------

def test_assemble_order():
    slews = [10.0, 20.0, 40.0]
    loads = [1.0, 2.0]
    offsets = {"cell_rise": 0, "cell_fall": 1000, "rise_transition": 2000,
               "fall_transition": 3000}
    measured = {(slew, load): {name: offset + 10 * slew + load
                               for name, offset in offsets.items()}
                for slew in slews for load in loads}
    result = delay.assemble(slews, loads, measured)
    assert set(result) == set(delay.TABLES)
    assert result["cell_rise"] == [[101.0, 102.0], [201.0, 202.0], [401.0, 402.0]]
    assert result["fall_transition"] == [[3101.0, 3102.0], [3201.0, 3202.0],
                                         [3401.0, 3402.0]]


def test_assemble_missing_point():
    measured = {(10.0, 1.0): {name: 1.0 for name in delay.TABLES}}
    with pytest.raises(MeasureError, match="cell_rise has no value at slew 10 ps, load 2 fF"):
        delay.assemble([10.0], [1.0, 2.0], measured)


@pytest.mark.parametrize("name", delay.TABLES)
def test_assemble_point_without_one_table(name):
    measured = {(slew, load): {table: 1.0 for table in delay.TABLES}
                for slew in (10.0, 20.0) for load in (1.0, 2.0)}
    del measured[(20.0, 1.0)][name]
    with pytest.raises(MeasureError, match=f"{name} has no value at slew 20 ps, load 1 fF"):
        delay.assemble([10.0, 20.0], [1.0, 2.0], measured)


# ------------------------------------------------------------------
# stimulus of one delay run
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def delay_bench(tmp_path_factory):
    from utcorr import kit
    from utcorr.measure.constraint import FlopBench
    from utcorr.spice.executor import local_context

    cell = kit.load_catalogue().cell("DFFHQNx2_ASAP7_75t_R")
    return FlopBench(cell, "tt", "rise", local_context(tmp_path_factory.mktemp("delay")),
                     deck="delay.sp")


@pytest.mark.parametrize("slew, load", [(320.0, 0.56), (5.0, 0.56), (320.0, 35.84)])
def test_clock_reaches_both_rails_between_edges(delay_bench, slew, load):
    import numpy as np

    sources, times = delay.delay_stimulus(delay_bench, slew, load)
    clock = np.array(sources["vclk"])
    vdd = delay_bench.corner.vdd
    width = slew / 0.8

    # 320 ps with 10/90 thresholds is a 400 ps ramp, so the plateaus are what is left between
    high = np.interp((times["first"] + width / 2 + 1) * 1e-12, clock[:, 0], clock[:, 1])
    low = np.interp((times["falling"] + width / 2 + 1) * 1e-12, clock[:, 0], clock[:, 1])
    assert high == pytest.approx(vdd)
    assert low == pytest.approx(0.0)
    assert times["falling"] - width / 2 > times["first"] + width / 2
    assert times["second"] - width / 2 > times["falling"] + width / 2


@pytest.mark.parametrize("slew", [5.0, 320.0])
def test_data_leads_each_capture_and_holds_through_it(delay_bench, slew):
    from utcorr.spice.stimulus import crossings

    sources, times = delay.delay_stimulus(delay_bench, slew, 1.12)
    vdd = delay_bench.corner.vdd
    data_edges = [time * 1e12 for time, _ in crossings(sources["vdat"], vdd / 2)]
    clock_ramp = slew / 0.8 / 2

    assert len(data_edges) == 2
    assert times["first"] - clock_ramp - data_edges[0] >= delay.SETUP_PS
    assert data_edges[1] - times["first"] >= times["settle"] - 1e-6
    assert times["second"] - clock_ramp - data_edges[1] >= delay.SETUP_PS


# ------------------------------------------------------------------
# grid refinement loop, with runs replaced by a function of slew and load
# ------------------------------------------------------------------
class Stage:
    def add(self, result):
        pass


class Simulated:
    """Points of every grid and centre pass, in the order delay_grid ran them."""

    def __init__(self):
        self.passes = []

    def of(self, kind):
        return [points for name, points in self.passes if name == kind]

    @property
    def points(self):
        return [point for _, points in self.passes for point in points]

    def grid(self):
        """Slews and loads of every grid point simulated so far."""
        points = [point for points in self.of("grid") for point in points]
        return sorted({slew for slew, _ in points}), sorted({load for _, load in points})


def fake_runs(monkeypatch, function):
    from utcorr.measure import characterise

    simulated = Simulated()

    def run_jobs(job_function, jobs, workers=None, root=None, progress=None):
        results = []
        for job in jobs:
            simulated.passes[-1][1].extend(job["points"])
            values = [{name: function(slew, load) for name in delay.TABLES}
                      for slew, load in job["points"]]
            results.append({"points": values, "simulated": len(values), "hits": 0,
                            "sim_seconds": 0.0})
        return results

    def tagged(kind, original):
        def start_pass(*args):
            simulated.passes.append((kind, []))
            return original(*args)
        return start_pass

    monkeypatch.setattr(characterise, "run_jobs", run_jobs)
    monkeypatch.setattr(characterise, "_grid", tagged("grid", characterise._grid))
    monkeypatch.setattr(characterise, "_centres", tagged("centres", characterise._centres))
    return characterise, simulated


def bend(passes):
    """Delay with a bend at 5 + 5 / 2^passes ps, which the refinement reaches on exactly that
    pass, because each pass halves the interval that starts at 5 ps.

    Every centre of that interval lies 15 / 2^passes ps (1.875 ps for three passes) below the
    mean of its corners. That is more than 2.5% of the at most 20 + 24 + 7.5 ps at a centre,
    so every centre short of the bend misses the rule.
    """
    knee = 5 + 5 / 2 ** passes
    return knee, lambda s, c: 20 + c + 3 * abs(s - knee)


BASE = {"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt", "cache": None}
LOAD_GRID = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0]


def test_bilinear_delay_needs_no_refinement(monkeypatch):
    characterise, simulated = fake_runs(monkeypatch,
                                        lambda s, c: 20 + 0.3 * s + 4 * c + 0.01 * s * c)
    slews, loads, tables = characterise.delay_grid(BASE, LOAD_GRID, Stage(), 1, "unused")

    assert slews == list(delay.SLEW_GRID_PS)
    assert loads == LOAD_GRID
    assert len(simulated.points) == 49 + 36
    assert [name for name, _ in simulated.passes] == ["grid", "centres"]


def test_bent_delay_is_refined_until_it_meets_the_rule(monkeypatch):
    # a bend at 7.5 ps: the centre of 5 to 10 ps lies 7.5 ps below the mean of its corners, and
    # every other interval is linear, so one refinement meets the rule
    characterise, _ = fake_runs(monkeypatch, lambda s, c: 20 + c + 3 * abs(s - 7.5))
    slews, loads, tables = characterise.delay_grid(BASE, LOAD_GRID, Stage(), 1, "unused")

    assert slews == sorted(list(delay.SLEW_GRID_PS) + [7.5])
    # a failing centre adds the midpoints of both of its intervals
    assert set(LOAD_GRID) < set(loads)
    assert len(tables["cell_rise"]) == len(slews)
    assert len(tables["cell_rise"][0]) == len(loads)


def test_delay_met_on_the_last_allowed_pass(monkeypatch):
    knee, function = bend(delay.REFINE_PASSES)
    characterise, simulated = fake_runs(monkeypatch, function)
    slews, loads, tables = characterise.delay_grid(BASE, LOAD_GRID, Stage(), 1, "unused")

    assert knee in slews
    assert len(simulated.of("grid")) == 1 + delay.REFINE_PASSES
    assert len(simulated.of("centres")) == 1 + delay.REFINE_PASSES
    assert simulated.grid() == (slews, loads)
    grid_points = [point for points in simulated.of("grid") for point in points]
    assert len(grid_points) == len(set(grid_points)) == len(slews) * len(loads)
    assert len(tables["cell_rise"]) == len(slews)


def test_delay_that_needs_one_more_pass_raises(monkeypatch):
    knee, function = bend(delay.REFINE_PASSES + 1)
    characterise, simulated = fake_runs(monkeypatch, function)
    with pytest.raises(MeasureError, match="still misses"):
        characterise.delay_grid(BASE, LOAD_GRID, Stage(), 1, "unused")

    # the last centres show the miss, and the pass that would add the bend is not simulated
    assert len(simulated.of("grid")) == 1 + delay.REFINE_PASSES
    assert len(simulated.of("centres")) == 1 + delay.REFINE_PASSES
    assert simulated.passes[-1][0] == "centres"
    assert knee in {slew for slew, _ in simulated.of("centres")[-1]}
    slews, loads = simulated.grid()
    assert knee not in slews
    assert len(simulated.of("centres")[-1]) == (len(slews) - 1) * (len(loads) - 1)


def test_delay_that_never_meets_the_rule_raises(monkeypatch):
    import math

    characterise, simulated = fake_runs(monkeypatch,
                                        lambda s, c: 50 + 20 * math.sin(s) * math.sin(3 * c))
    with pytest.raises(MeasureError, match="still misses"):
        characterise.delay_grid(BASE, LOAD_GRID, Stage(), 1, "unused")

    assert len(simulated.of("grid")) == 1 + delay.REFINE_PASSES
    assert len(simulated.of("centres")) == 1 + delay.REFINE_PASSES
    kinds = [name for name, _ in simulated.passes]
    assert kinds == ["grid", "centres"] * (1 + delay.REFINE_PASSES)
    slews, loads = simulated.grid()
    grid_points = [point for points in simulated.of("grid") for point in points]
    assert len(grid_points) == len(set(grid_points)) == len(slews) * len(loads)
    assert len(simulated.of("centres")[-1]) == (len(slews) - 1) * (len(loads) - 1)
