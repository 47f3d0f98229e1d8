# ------------------------------------------------------------------
# test_combinational.py : gate arcs, benches and characterisation
# ------------------------------------------------------------------
import dataclasses
import itertools

import numpy as np
import pytest

from utcorr import kit
from utcorr.measure import characterise, combinational, delay
from utcorr.measure.combinational import GateBench, _Function
from utcorr.measure.constraint import MeasureError
from utcorr.spice.cache import Cache
from utcorr.spice.executor import local_context
from utcorr.spice.session import session
from utcorr.spice.stimulus import crossings
from utcorr.views import liberty

INVERTER = "INVx1_ASAP7_75t_R"
NAND     = "NAND2xp5_ASAP7_75t_R"
NOR      = "NOR2xp33_ASAP7_75t_R"
XOR      = "XOR2xp5_ASAP7_75t_R"
PS       = 1e-12


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return local_context(tmp_path_factory.mktemp("runs"))


@pytest.fixture(scope="module")
def catalogue():
    return kit.load_catalogue()


def only_crossing(time, values, level):
    """Time of the one rising crossing of a level, by linear interpolation."""
    above = values > level
    (index,) = np.nonzero(~above[:-1] & above[1:])
    assert len(index) == 1
    i = index[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


# ------------------------------------------------------------------
# Functions and arcs
# ------------------------------------------------------------------

def unconditional(pin, sense, sides):
    return {"pin": pin, "timing_sense": sense, "sides": sides, "when": "", "sdf_cond": ""}


def test_arcs_of_the_unate_gates(catalogue):
    assert combinational.gate_arcs(catalogue.cell(INVERTER)) == [
        unconditional("A", "negative_unate", [{}])]
    assert combinational.gate_arcs(catalogue.cell(NAND)) == [
        unconditional("A", "negative_unate", [{"B": 1}]),
        unconditional("B", "negative_unate", [{"A": 1}])]
    assert combinational.gate_arcs(catalogue.cell(NOR)) == [
        unconditional("A", "negative_unate", [{"B": 0}]),
        unconditional("B", "negative_unate", [{"A": 0}])]


def test_arcs_of_both_senses_split_by_side_state(catalogue):
    # positive unate with the other input low, negative unate with it high
    assert combinational.gate_arcs(catalogue.cell(XOR)) == [
        {"pin": "A", "timing_sense": "positive_unate", "sides": [{"B": 0}], "when": "!B",
         "sdf_cond": "B == 1'b0"},
        {"pin": "A", "timing_sense": "negative_unate", "sides": [{"B": 1}], "when": "B",
         "sdf_cond": "B == 1'b1"},
        {"pin": "B", "timing_sense": "positive_unate", "sides": [{"A": 0}], "when": "!A",
         "sdf_cond": "A == 1'b0"},
        {"pin": "B", "timing_sense": "negative_unate", "sides": [{"A": 1}], "when": "A",
         "sdf_cond": "A == 1'b1"}]


def test_xnor_arcs_take_the_senses_of_its_function(catalogue):
    xnor = dataclasses.replace(catalogue.cell(XOR), name="nokit_XNOR2", function={"Y": "!(A ^ B)"})
    arcs = combinational.gate_arcs(xnor)
    assert [(arc["pin"], arc["when"], arc["timing_sense"]) for arc in arcs] == [
        ("A", "!B", "negative_unate"), ("A", "B", "positive_unate"),
        ("B", "!A", "negative_unate"), ("B", "A", "positive_unate")]


def test_pin_the_output_does_not_follow_raises(catalogue):
    stuck = dataclasses.replace(catalogue.cell(NAND), name="nokit_STUCK", function={"Y": "!A"})
    with pytest.raises(MeasureError, match="nokit_STUCK: output Y does not depend on B"):
        combinational.gate_arcs(stuck)


def test_bench_takes_the_sense_of_its_side_state(catalogue, context):
    low = GateBench(catalogue.cell(XOR), "tt", "A", {"B": 0}, context)
    high = GateBench(catalogue.cell(XOR), "tt", "A", {"B": 1}, context)
    assert (low.sense, high.sense) == ("positive_unate", "negative_unate")
    assert low.deck.name != high.deck.name


@pytest.mark.parametrize("text, rule", [
    ("!(A & B)",     lambda a, b, c: 1 - (a & b)),
    ("A | B & C",    lambda a, b, c: a | (b & c)),
    ("A & B ^ C",    lambda a, b, c: a & (b ^ c)),
    ("!A + B * !C",  lambda a, b, c: (1 - a) | (b & (1 - c))),
    ("(A ^ B) & 1",  lambda a, b, c: a ^ b),
])
def test_function_precedence(text, rule):
    function = _Function(text, ["A", "B", "C"], "case")
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function.value({"A": a, "B": b, "C": c}) == rule(a, b, c), (a, b, c)


@pytest.mark.parametrize("text, message", [
    ("!(A & B",  "unclosed parenthesis"),
    ("A & Q",    "names Q, which is not an input"),
    ("A B",      "has 'B' where it should end"),
    ("A & ",     "ends early"),
    ("A' & B",   "cannot read"),
    ("",         "is empty"),
])
def test_garbled_function_raises(text, message):
    with pytest.raises(MeasureError, match=message):
        _Function(text, ["A", "B"], "case")


def test_when_text_follows_the_input_order():
    assert combinational.when_text(["A", "B"], (0, 1)) == "!A & B"
    assert combinational.when_text(["B", "A"], (1, 0)) == "B & !A"


# ------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------

LOW  = {"B": 0}
HIGH = {"B": 1}
SLOW_RISE = {"cell_rise": 20.5, "rise_transition": 11.0, "cell_fall": 14.0,
             "fall_transition": 19.0}
SLOW_FALL = {"cell_rise": 18.0, "rise_transition": 15.0, "cell_fall": 16.5,
             "fall_transition": 12.0}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_both_orders(order):
    states = [(LOW, SLOW_RISE), (HIGH, SLOW_FALL)]
    chosen = combinational.slowest(states if order == 0 else states[::-1])

    # each edge keeps the transition of the state whose delay it takes, not the larger one
    assert chosen == {"cell_rise": 20.5, "rise_transition": 11.0,
                      "cell_fall": 16.5, "fall_transition": 12.0}


def test_no_side_state_raises():
    with pytest.raises(MeasureError, match="no side state"):
        combinational.slowest([])


class Tally:
    def __init__(self):
        self.added = []

    def add(self, result):
        self.added.append(result)


def fake_grid_runs(surface):
    """A run_jobs stand-in whose values come from surface(side, slew, load)."""
    batches = []

    def run(function, jobs, **options):
        batches.append(jobs)
        results = []
        for job in jobs:
            side = dict(job["side"])
            results.append({"points": [surface(side, slew, load) for slew, load in job["points"]],
                            "simulated": len(job["points"]), "hits": 0, "sim_seconds": 0.0,
                            "seconds": 0.0})
        return results
    return run, batches


def planar(side, slew, load):
    # B = 0 is slower on the rising output, B = 1 on the falling one
    rise, fall = (3.0, 0.0) if side["B"] == 0 else (0.0, 2.0)
    return {"cell_rise": 10.0 + 0.5 * slew + 4.0 * load + rise,
            "rise_transition": 5.0 + 0.25 * slew + 6.0 * load - rise,
            "cell_fall": 9.0 + 0.4 * slew + 3.0 * load + fall,
            "fall_transition": 4.0 + 0.2 * slew + 5.0 * load - fall}


@pytest.mark.parametrize("sides", [[LOW, HIGH], [HIGH, LOW]])
def test_grid_keeps_the_slowest_state_at_each_point(monkeypatch, sides):
    run, batches = fake_grid_runs(planar)
    monkeypatch.setattr(combinational, "run_jobs", run)
    arc = unconditional("A", "negative_unate", sides)
    pins = {"A": {"rise_capacitance_ff": 0.5, "fall_capacitance_ff": 0.5}}
    stage = Tally()

    grids = combinational.delay_grids({"cell": NAND, "corner": "tt"}, [arc], pins, stage, 1,
                                      "unused")
    slews, loads, tables = grids[0]

    assert len(batches) == 1
    assert slews == list(delay.SLEW_GRID_PS) and loads == delay.load_grid(0.5)
    assert len(stage.added) == len(batches[0]) == 2 * 13
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert tables["cell_rise"][i][j] == planar(LOW, slew, load)["cell_rise"]
            assert tables["rise_transition"][i][j] == planar(LOW, slew, load)["rise_transition"]
            assert tables["cell_fall"][i][j] == planar(HIGH, slew, load)["cell_fall"]
            assert tables["fall_transition"][i][j] == planar(HIGH, slew, load)["fall_transition"]


@pytest.mark.parametrize("order", [0, 1])
def test_each_conditional_arc_takes_its_own_side_state(monkeypatch, order, catalogue):
    # B = 0 is slower on the rising output and B = 1 on the falling one, and neither arc
    # of A may take the other state's values
    run, batches = fake_grid_runs(planar)
    monkeypatch.setattr(combinational, "run_jobs", run)
    arcs = [arc for arc in combinational.gate_arcs(catalogue.cell(XOR)) if arc["pin"] == "A"]
    arcs = arcs if order == 0 else arcs[::-1]
    pins = {"A": {"rise_capacitance_ff": 0.5, "fall_capacitance_ff": 0.5}}

    grids = combinational.delay_grids({"cell": XOR, "corner": "tt"}, arcs, pins, Tally(), 1,
                                      "unused")

    assert len(batches[0]) == 2 * 13
    for number, arc in enumerate(arcs):
        slews, loads, tables = grids[number]
        side = arc["sides"][0]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                assert {name: tables[name][i][j] for name in delay.TABLES} \
                    == planar(side, slew, load), (arc["when"], slew, load)


def test_grid_that_still_misses_after_the_passes_raises(monkeypatch):
    first = set(delay.SLEW_GRID_PS)

    def bent(side, slew, load):
        # every point off the first slew grid sits 10% high, so each pass splits new cells
        return {name: 100.0 * (1.0 if slew in first else 1.1)
                for name in delay.TABLES}

    run, batches = fake_grid_runs(bent)
    monkeypatch.setattr(combinational, "run_jobs", run)
    arc = unconditional("A", "negative_unate", [{}])
    pins = {"A": {"rise_capacitance_ff": 0.5, "fall_capacitance_ff": 0.5}}

    with pytest.raises(MeasureError, match=f"still misses the 2.5% rule after "
                                           f"{delay.REFINE_PASSES} refinements"):
        combinational.delay_grids({"cell": INVERTER, "corner": "tt"}, [arc], pins, Tally(), 1,
                                  "unused")
    assert len(batches) == delay.REFINE_PASSES + 1


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_input_ramp_has_the_liberty_slew(derate):
    header = dataclasses.replace(combinational.gate_header(INVERTER, "tt"),
                                 slew_derate_from_library=derate)
    vdd = kit.CORNERS["tt"].vdd
    sources, at = combinational.input_pulse(header, vdd, 20.0, 100.0)
    points = sources["vin"]

    def crossing(fraction, direction):
        return [t for t, d in crossings(points, fraction * vdd) if d == direction][0] / PS

    # 10 to 90% in 20 ps times slew_derate_from_library, each way
    assert crossing(0.9, 1) - crossing(0.1, 1) == pytest.approx(20.0 * derate)
    assert crossing(0.1, -1) - crossing(0.9, -1) == pytest.approx(20.0 * derate)
    assert crossing(0.5, 1) == pytest.approx(at["rise"])
    assert crossing(0.5, -1) == pytest.approx(at["fall"])

    # a ramp of 25 ps times the derate from 0 to 100%, then the 100 ps settle
    assert at["fall_start"] - at["rise_start"] == pytest.approx(25.0 * derate + 100.0)


# ------------------------------------------------------------------
# Benches in ngspice
# ------------------------------------------------------------------

def test_delay_point_agrees_with_a_second_simulation(context, catalogue, tmp_path):
    bench = GateBench(catalogue.cell(INVERTER), "tt", "A", {}, context)
    values = combinational.delay_point(bench, 20.0, 1.44)

    # A falling input alone, sparse solver, 0.25 ps largest step; 20 ps at 10-90% is a 25 ps ramp
    vdd = kit.CORNERS["tt"].vdd
    cut = kit.write_cut(INVERTER, tmp_path)
    lines = ["* second simulation of one INVx1 delay point",
             f".include {kit.model_file('tt')}", f".include {cut}", ".temp 25",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vin A 0 PWL(0 {vdd} 100p {vdd} 125p 0 700p 0)",
             f"xdut {' '.join(kit.subckt_ports(INVERTER))} {INVERTER}",
             "cload Y 0 1.44f", ".save v(a) v(y)", ".end"]
    ngspice = session()
    ngspice.load_osdi(kit.osdi_library())
    (tmp_path / "second.sp").write_text("\n".join(lines) + "\n")
    ngspice.load(lines, name=str(tmp_path / "second.sp"))
    waves, halted = ngspice.tran("0.25p", "700p", ["v(y)"], uic=False)
    assert not halted
    time, out = waves["time"], waves["v(y)"]
    delay_ps = (only_crossing(time, out, 0.5 * vdd) - 112.5 * PS) / PS
    transition_ps = (only_crossing(time, out, 0.9 * vdd) - only_crossing(time, out, 0.1 * vdd)) / PS

    # The 10-90% crossings of the 2 ps engine step read about 0.2 ps wide of the fine run.
    assert values["cell_rise"] == pytest.approx(delay_ps, abs=0.1)
    assert values["rise_transition"] == pytest.approx(transition_ps, abs=0.5)

    # the falling output differs by more than either bound, so a swapped edge would fail
    assert abs(values["cell_fall"] - delay_ps) > 0.5
    assert abs(values["fall_transition"] - transition_ps) > 1.0


def test_pin_charge_of_an_inverter_returns_on_the_falling_edge(context, catalogue):
    bench = GateBench(catalogue.cell(INVERTER), "tt", "A", {}, context)
    charge = combinational.pin_charge(bench)

    # what the rising ramp puts on the gate comes back on the falling one
    assert charge["rise_fc"] > 0.1
    assert charge["fall_fc"] == pytest.approx(charge["rise_fc"], rel=0.01)


def test_cached_point_is_not_simulated_again(context, catalogue, tmp_path):
    cache = Cache(tmp_path / "cache.sqlite")
    bench = GateBench(catalogue.cell(NAND), "tt", "B", {"A": 1}, context, cache)
    first = combinational.delay_point(bench, 40.0, 2.0)
    again = combinational.delay_point(bench, 40.0, 2.0)

    assert (bench.runs, bench.hits) == (1, 1)
    assert again == first


def test_output_that_has_not_settled_fails(context, catalogue, monkeypatch):
    monkeypatch.setattr(combinational, "settle_ps", lambda load_ff, slew_ps: 5.0)
    bench = GateBench(catalogue.cell(INVERTER), "tt", "A", {}, context)

    with pytest.raises(MeasureError, match="INVx1_ASAP7_75t_R A side {} at slew 20 ps, load "
                                           "40 fF: output"):
        combinational.delay_point(bench, 20.0, 40.0)


def test_side_state_that_does_not_sensitise_is_refused(context, catalogue):
    with pytest.raises(MeasureError, match="side state {'B': 0} does not make Y follow A"):
        GateBench(catalogue.cell(NAND), "tt", "A", {"B": 0}, context)


@pytest.mark.parametrize("name, states", [
    (INVERTER, ["!A", "A"]),
    (NAND,     ["!A & !B", "!A & B", "A & !B", "A & B"]),
])
def test_leakage_of_every_input_state(context, name, states):
    result = combinational.leakage_job({"cell": name, "corner": "tt"}, context)

    assert [state["when"] for state in result["leakage"]] == states
    assert result["simulated"] == len(states)
    for state in result["leakage"]:
        assert abs(state["closure_pa"]) <= 2.0
        assert 1.0 < state["value_pw"] < 1000.0


def test_leakage_state_whose_output_misses_fails(context, monkeypatch):
    # a function of the wrong polarity puts every intended output on the other rail
    cell = kit.load_catalogue().cell(INVERTER)
    wrong = kit.Cell(**{**cell.__dict__, "function": {"Y": "A"}})
    monkeypatch.setattr(kit.Catalogue, "cell", lambda self, name: wrong)

    with pytest.raises(MeasureError, match="INVx1_ASAP7_75t_R tt !A: output ends at"):
        combinational.leakage_job({"cell": INVERTER, "corner": "tt"}, context)


# ------------------------------------------------------------------
# Cell and corner
# ------------------------------------------------------------------

def test_characterise_refuses_what_it_cannot_build(tmp_path):
    settings = {"pushout_fraction": 0.1, "point_policy": "diagonal"}
    with pytest.raises(TypeError, match="stage_class"):
        combinational.characterise(INVERTER, "tt", settings, tmp_path)
    with pytest.raises(MeasureError, match="is not combinational"):
        combinational.characterise("DFFHQNx2_ASAP7_75t_R", "tt", settings, tmp_path,
                                   stage_class=characterise.Stage)


def test_characterise_refuses_a_gate_not_built(tmp_path, monkeypatch):
    settings = {"pushout_fraction": 0.1, "point_policy": "diagonal"}
    gate = kit.load_catalogue().cell(XOR)
    unbuilt = dataclasses.replace(gate, built=False, reason="held back in this case")
    monkeypatch.setattr(kit.Catalogue, "cell", lambda self, name: unbuilt)
    with pytest.raises(kit.KitError, match=f"{XOR} is not built yet: held back in this case"):
        combinational.characterise(XOR, "tt", settings, tmp_path,
                                   stage_class=characterise.Stage)


def test_small_characterisation_writes_a_library(tmp_path, monkeypatch):
    monkeypatch.setattr(delay, "SLEW_GRID_PS", (20.0, 40.0))
    monkeypatch.setattr(delay, "LOAD_STEPS", 2)
    settings = {"pushout_fraction": 0.1, "point_policy": "diagonal"}

    results = combinational.characterise(INVERTER, "tt", settings, tmp_path / "build",
                                         workers=1, stage_class=characterise.Stage)
    path = characterise.write_results(results, tmp_path / "INVx1.json", "test-run", "pytest")
    stored = liberty.read_results(path)

    assert characterise.Stage.log[-1]["stage"] == "combinational tt"
    assert characterise.Stage.log[-1]["runs"] == 1 + 2 + 5
    assert stored["constraints"] == [] and "contours" not in stored
    assert stored["glitch_bound_v"] == pytest.approx(0.07)
    assert [state["when"] for state in stored["leakage"]] == ["!A", "A"]
    arc = stored["delay"][0]
    assert (arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"]) \
        == ("Y", "A", "combinational", "negative_unate")
    capacitance = stored["pins"]["A"]
    assert arc["index_2"] == delay.load_grid((capacitance["rise_capacitance_ff"]
                                              + capacitance["fall_capacitance_ff"]) / 2)

    library = liberty.write_comb_library([stored], "tt", kit.load_catalogue(),
                                         tmp_path / "utcorr_comb_tt.lib", [])
    assert "cell (INVx1_ASAP7_75t_R)" in library.read_text()


# ------------------------------------------------------------------
# Delay sample grid
# ------------------------------------------------------------------
@pytest.mark.parametrize("sample, slews, loads", [
    ({"max_slew_ps": 40.0, "first_loads": 4}, [5.0, 10.0, 20.0, 40.0], 4),
    ({"max_slew_ps": 10.0, "first_loads": 2}, [5.0, 10.0], 2),
    ({"max_slew_ps": 320.0, "first_loads": 6}, [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], 6),
])
def test_sample_grid_takes_the_first_points_of_the_full_grid(sample, slews, loads):
    assert combinational.sample_grid(sample) == (slews, loads)


@pytest.mark.parametrize("sample, message", [
    ({"max_slew_ps": 30.0, "first_loads": 4}, "max_slew_ps 30.0 is not a transition"),
    ({"max_slew_ps": 5.0, "first_loads": 4}, "max_slew_ps 5.0 is not a transition"),
    ({"max_slew_ps": 40.0, "first_loads": 1}, "first_loads 1 is not between 2 and 7"),
    ({"max_slew_ps": 40.0, "first_loads": 8}, "first_loads 8 is not between 2 and 7"),
    ({"max_slew_ps": 320.0, "first_loads": 7}, "it is the whole start grid"),
])
def test_sample_grid_off_the_full_grid_fails(sample, message):
    with pytest.raises(MeasureError, match=message):
        combinational.sample_grid(sample)


class _Stage:
    def __init__(self):
        self.added = []

    def add(self, result):
        self.added.append(result)


def test_sample_grid_measures_its_points_alone(monkeypatch, catalogue):
    # every point of the 4 by 4 grid of each NOR2 arc once, no centre and no second pass
    requested = []

    def run_jobs(function, jobs, workers=None, root=None, progress=None):
        requested.extend(jobs)
        return [{"points": [{"cell_rise": slew + load, "cell_fall": slew + 2 * load,
                             "rise_transition": slew, "fall_transition": load}
                            for slew, load in job["points"]]} for job in jobs]

    monkeypatch.setattr(combinational, "run_jobs", run_jobs)
    arcs = combinational.gate_arcs(catalogue.cell(NOR))
    pins = {"A": {"rise_capacitance_ff": 0.3, "fall_capacitance_ff": 0.3},
            "B": {"rise_capacitance_ff": 0.4, "fall_capacitance_ff": 0.4}}
    found = combinational.delay_grids({"cell": NOR, "corner": "tt"}, arcs, pins, _Stage(), 1,
                                      "runs", {"max_slew_ps": 40.0, "first_loads": 4})

    slews, loads, tables = found[0]
    assert slews == [5.0, 10.0, 20.0, 40.0]
    assert loads == [0.3, 0.6, 1.2, 2.4]
    assert found[1][1] == [0.4, 0.8, 1.6, 3.2]
    points = [point for job in requested for point in job["points"]]
    assert len(points) == 2 * 16 and len(set((job["pin"], *point) for job in requested
                                             for point in job["points"])) == 32
    assert tables["cell_fall"][3][2] == pytest.approx(40.0 + 2 * 1.2)
