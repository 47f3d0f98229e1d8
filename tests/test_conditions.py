# ------------------------------------------------------------------
# test_conditions.py : when and sdf_cond of gate arcs
# ------------------------------------------------------------------
import copy

import pytest

from utcorr import kit
from utcorr.views import conditions
from utcorr.views.conditions import ConditionError

PINS = ["A", "B"]
XOR  = kit.Function("(A ^ B)", PINS, "xor case")
NAND = kit.Function("!(A & B)", PINS, "nand case")


def xor_arcs(pin="A"):
    return [{key: arc[key] for key in ("timing_sense", "when", "sdf_cond")}
            | {"side_states": arc["sides"]}
            for arc in conditions.gate_arcs(XOR, PINS, "Y", "xor case") if arc["pin"] == pin]


# ------------------------------------------------------------------
# Spelling
# ------------------------------------------------------------------

def test_spelling_of_one_side_state():
    assert conditions.when_text({"B": 0}) == "!B"
    assert conditions.sdf_cond_text({"B": 0}) == "B == 1'b0"
    assert conditions.when_text({"A": 1, "C": 0}) == "A & !C"
    assert conditions.sdf_cond_text({"A": 1, "C": 0}) == "A == 1'b1 && C == 1'b0"


@pytest.mark.parametrize("text, state", [
    ("B == 1'b0", {"B": 0}),
    ("B==1'b1", {"B": 1}),
    ("A == 1'b1 && C == 1'b0", {"A": 1, "C": 0}),
])
def test_sdf_cond_is_read_back(text, state):
    assert conditions.sdf_cond_state(text, ["A", "B", "C"], "case") == state


@pytest.mark.parametrize("text", ["~B", "!B", "B", "B == 1'b2", "B == 1'b0 || A == 1'b1",
                                  "B == 1'b0 && B == 1'b1", "D == 1'b0", ""])
def test_other_sdf_cond_forms_fail(text):
    with pytest.raises(ConditionError, match="is not a conjunction of PIN == 1'b0 or PIN == 1'b1"):
        conditions.sdf_cond_state(text, ["A", "B", "C"], "case")


# ------------------------------------------------------------------
# Split of the arcs
# ------------------------------------------------------------------

def test_xor_arcs_split_by_the_other_input():
    assert conditions.gate_arcs(XOR, PINS, "Y", "xor case") == [
        {"pin": "A", "timing_sense": "positive_unate", "sides": [{"B": 0}], "when": "!B",
         "sdf_cond": "B == 1'b0"},
        {"pin": "A", "timing_sense": "negative_unate", "sides": [{"B": 1}], "when": "B",
         "sdf_cond": "B == 1'b1"},
        {"pin": "B", "timing_sense": "positive_unate", "sides": [{"A": 0}], "when": "!A",
         "sdf_cond": "A == 1'b0"},
        {"pin": "B", "timing_sense": "negative_unate", "sides": [{"A": 1}], "when": "A",
         "sdf_cond": "A == 1'b1"}]


def test_unate_pin_keeps_one_arc_over_every_side_state():
    function = kit.Function("!(A & (B | C))", ["A", "B", "C"], "aoi case")
    arcs = conditions.gate_arcs(function, ["A", "B", "C"], "Y", "aoi case")
    assert arcs[0] == {"pin": "A", "timing_sense": "negative_unate",
                       "sides": [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}],
                       "when": "", "sdf_cond": ""}


def test_mux_select_splits_only_its_sensitising_states():
    function = kit.Function("(A & !S) | (B & S)", ["A", "B", "S"], "mux case")
    arcs = [arc for arc in conditions.gate_arcs(function, ["A", "B", "S"], "Y", "mux case")
            if arc["pin"] == "S"]
    assert [(arc["when"], arc["timing_sense"]) for arc in arcs] == [
        ("!A & B", "positive_unate"), ("A & !B", "negative_unate")]


# ------------------------------------------------------------------
# Arcs of one pin as a library holds them
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_exclusive_and_covering_whens_pass_in_both_orders(order):
    arcs = xor_arcs()
    arcs = arcs if order == 0 else arcs[::-1]
    allowed = conditions.judge_pin_arcs(XOR, PINS, "A", arcs, "case")
    assert allowed == [[arc["side_states"][0]] for arc in arcs]


def test_unconditional_arc_of_a_unate_pin_passes():
    arc = {"timing_sense": "negative_unate", "when": "", "sdf_cond": "",
           "side_states": [{"B": 1}]}
    assert conditions.judge_pin_arcs(NAND, PINS, "A", [arc], "case") == [[{"B": 1}]]


@pytest.mark.parametrize("order", [0, 1])
def test_overlapping_whens_fail(order):
    arcs = xor_arcs()
    arcs[1].update(when="!B", sdf_cond="B == 1'b0", timing_sense="positive_unate",
                   side_states=[{"B": 0}])
    arcs = arcs if order == 0 else arcs[::-1]
    with pytest.raises(ConditionError, match=r"case: arcs from A under when '!B' and '!B' "
                                             r"overlap in !B; the whens of one pin must be "
                                             r"exclusive"):
        conditions.judge_pin_arcs(XOR, PINS, "A", arcs, "case")


def test_unconditional_arc_beside_a_conditional_one_overlaps():
    arcs = xor_arcs()
    arcs[0].update(when="", sdf_cond="", side_states=[{"B": 0}, {"B": 1}])
    with pytest.raises(ConditionError, match=r"under when '\(none\)' and 'B' overlap in B"):
        conditions.judge_pin_arcs(XOR, PINS, "A", arcs, "case")


@pytest.mark.parametrize("kept", [0, 1])
def test_missing_when_fails(kept):
    arcs = [xor_arcs()[kept]]
    left = ("B", "!B")[kept]
    with pytest.raises(ConditionError, match=rf"case: the whens '{'!B' if kept == 0 else 'B'}' "
                                             rf"of the arcs from A leave {left} without an arc"):
        conditions.judge_pin_arcs(XOR, PINS, "A", arcs, "case")


@pytest.mark.parametrize("change, message", [
    (lambda arcs: arcs[0].update(sdf_cond="B == 1'b1"),
     r"arc #1 from A: when '!B' allows !B, its sdf_cond \"B == 1'b1\" allows B"),
    (lambda arcs: arcs[0].update(sdf_cond="~B"), "is not a conjunction"),
    (lambda arcs: arcs[0].update(sdf_cond=""), "a conditional arc needs both"),
    (lambda arcs: arcs[0].update(when=""), "a conditional arc needs both"),
    (lambda arcs: arcs[0].update(when="!C"), r"when '!C' is not a function of the side pins B"),
    (lambda arcs: arcs[0].update(when="A & !B"), r"is not a function of the side pins B"),
    (lambda arcs: arcs[0].update(when="!(B"), r"is not a function of the side pins B"),
    (lambda arcs: arcs[0].update(timing_sense="negative_unate"),
     r"arc #1 from A \(when '!B'\): timing_sense negative_unate, the function gives "
     r"positive_unate in !B"),
    (lambda arcs: arcs[1].update(side_states=[{"B": 0}]),
     r"arc #2 from A \(when 'B'\): measured in the side states \[\{'B': 0\}\], its when "
     r"allows B"),
    (lambda arcs: arcs[1].update(side_states=[{"B": 0}, {"B": 1}]), "measured in the side"),
], ids=["sdf_cond of the other state", "sdf_cond form", "no sdf_cond", "no when",
        "when of another pin", "when of the pin itself", "garbled when", "sense",
        "other side state measured", "both side states measured"])
def test_garbled_arcs_of_one_pin_fail(change, message):
    arcs = copy.deepcopy(xor_arcs())
    change(arcs)
    with pytest.raises(ConditionError, match=message):
        conditions.judge_pin_arcs(XOR, PINS, "A", arcs, "case")


def test_when_that_allows_an_idle_state_fails():
    function = kit.Function("(A & !S) | (B & S)", ["A", "B", "S"], "mux case")
    arc = {"timing_sense": "positive_unate", "when": "B", "sdf_cond": "B == 1'b1",
           "side_states": [{"A": 0, "B": 1}, {"A": 1, "B": 1}]}
    with pytest.raises(ConditionError, match=r"when 'B' allows A & B, in which the output does "
                                             r"not follow S"):
        conditions.judge_pin_arcs(function, ["A", "B", "S"], "S", [arc], "case")


def test_pin_without_arcs_fails():
    with pytest.raises(ConditionError, match="case: no arc from A"):
        conditions.judge_pin_arcs(XOR, PINS, "A", [], "case")
