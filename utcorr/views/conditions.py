# ------------------------------------------------------------------
# conditions.py : side states, when and sdf_cond of gate arcs
# ------------------------------------------------------------------
import itertools
import re

from utcorr import kit

SENSES    = {1: "positive_unate", 0: "negative_unate"}
SDF_TERM  = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*")


class ConditionError(ValueError):
    pass


def side_states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def state_text(state):
    return " & ".join(("" if level else "!") + pin for pin, level in state.items())


# ------------------------------------------------------------------
# Spelling of one side state
# ------------------------------------------------------------------

def when_text(state):
    """Liberty when of one side state, such as !B."""
    return state_text(state)


def sdf_cond_text(state):
    """SDF COND and Verilog if of one side state, such as B == 1'b0.

    Icarus 13 reads no ~ or ! in a COND, so every term is an equality with a constant.
    """
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in state.items())


def sdf_cond_state(text, pins, where):
    """The side state that an sdf_cond of the form above names, each pin once."""
    state = {}
    for term in str(text).split("&&"):
        match = SDF_TERM.fullmatch(term)
        if not match or match.group(1) not in pins or match.group(1) in state:
            raise ConditionError(f"{where}: sdf_cond {text!r} is not a conjunction of "
                                 f"PIN == 1'b0 or PIN == 1'b1 over {', '.join(pins)}, each "
                                 f"pin once")
        state[match.group(1)] = int(match.group(2))
    return state


# ------------------------------------------------------------------
# Arcs of a gate
# ------------------------------------------------------------------

def sensitising(function, pin, sides):
    """Side states in which the output follows the pin, each with its timing sense."""
    found = []
    for state in side_states(sides):
        low = function.value({**state, pin: 0})
        high = function.value({**state, pin: 1})
        if low != high:
            found.append((state, SENSES[high]))
    return found


def gate_arcs(function, inputs, output, name):
    """Every input pin's arcs to the output.

    A pin of one sense has one arc over every side state that makes the output follow it. A pin
    of both senses has one arc for each such side state, under that state's when and sdf_cond.
    """
    arcs = []
    for pin in inputs:
        states = sensitising(function, pin, [other for other in inputs if other != pin])
        if not states:
            raise ConditionError(f"{name}: output {output} does not depend on {pin}")
        senses = {sense for _, sense in states}
        if len(senses) == 1:
            arcs.append({"pin": pin, "timing_sense": senses.pop(),
                         "sides": [state for state, _ in states], "when": "", "sdf_cond": ""})
            continue
        for state, sense in states:
            arcs.append({"pin": pin, "timing_sense": sense, "sides": [state],
                         "when": when_text(state), "sdf_cond": sdf_cond_text(state)})
    return arcs


# ------------------------------------------------------------------
# Arcs of one pin as a library holds them
# ------------------------------------------------------------------

def judge_pin_arcs(function, inputs, pin, arcs, where):
    """Arcs from one pin: each when and sdf_cond name the same side states, the whens are
    exclusive and together cover every side state in which the output follows the pin, and
    each arc's sense and side states are those of the states its when allows.

    arcs holds dictionaries with timing_sense, when, sdf_cond and side_states. Returns the
    side states each arc allows, in order.
    """
    sides = [other for other in inputs if other != pin]
    states = sensitising(function, pin, sides)
    sense_of = {tuple(state.items()): sense for state, sense in states}
    every = [state for state, _ in states]
    if not arcs:
        raise ConditionError(f"{where}: no arc from {pin}")

    allowed = []
    for number, arc in enumerate(arcs):
        label = f"{where}: arc #{number + 1} from {pin}"
        when, sdf_cond = arc.get("when", ""), arc.get("sdf_cond", "")
        if bool(when) != bool(sdf_cond):
            raise ConditionError(f"{label} has when {when!r} and sdf_cond {sdf_cond!r}; a "
                                 f"conditional arc needs both and an unconditional one neither")
        if not when:
            allowed.append(list(every))
            continue
        try:
            condition = kit.Function(when, sides, label)
        except kit.KitError as error:
            raise ConditionError(f"{label}: when {when!r} is not a function of the side pins "
                                 f"{', '.join(sides) or '(none)'} ({error})") from None
        held = [state for state in side_states(sides) if condition.value(state)]
        named = sdf_cond_state(sdf_cond, sides, label)
        named_states = [state for state in side_states(sides)
                        if all(state[key] == level for key, level in named.items())]
        if held != named_states:
            raise ConditionError(f"{label}: when {when!r} allows "
                                 f"{_listed(held)}, its sdf_cond {sdf_cond!r} allows "
                                 f"{_listed(named_states)}")
        idle = [state for state in held if tuple(state.items()) not in sense_of]
        if idle:
            raise ConditionError(f"{label}: when {when!r} allows {_listed(idle)}, in which "
                                 f"the output does not follow {pin}")
        allowed.append(held)

    # exclusive and covering
    for first, second in itertools.combinations(range(len(arcs)), 2):
        shared = [state for state in allowed[first] if state in allowed[second]]
        if shared:
            raise ConditionError(
                f"{where}: arcs from {pin} under when {arcs[first].get('when') or '(none)'!r} "
                f"and {arcs[second].get('when') or '(none)'!r} overlap in {_listed(shared)}; "
                f"the whens of one pin must be exclusive")
    covered = [state for held in allowed for state in held]
    missing = [state for state in every if state not in covered]
    if missing:
        whens = ", ".join(repr(arc.get("when") or "(none)") for arc in arcs)
        raise ConditionError(f"{where}: the whens {whens} of the arcs from {pin} leave "
                             f"{_listed(missing)} without an arc; together they must cover "
                             f"every side state in which the output follows {pin}")

    # sense and measured states
    for number, (arc, held) in enumerate(zip(arcs, allowed)):
        label = f"{where}: arc #{number + 1} from {pin} (when {arc.get('when') or '(none)'!r})"
        senses = {sense_of[tuple(state.items())] for state in held}
        if senses != {arc["timing_sense"]}:
            raise ConditionError(f"{label}: timing_sense {arc['timing_sense']}, the function "
                                 f"gives {' and '.join(sorted(senses))} in {_listed(held)}")
        measured = arc.get("side_states")
        if not isinstance(measured, list) or sorted(map(_key, measured)) \
                != sorted(map(_key, held)):
            raise ConditionError(f"{label}: measured in the side states {measured!r}, its when "
                                 f"allows {_listed(held)}, each of which must be measured")
    return allowed


def _key(state):
    return tuple(sorted(state.items())) if isinstance(state, dict) else ()


def _listed(states):
    return ", ".join(state_text(state) or "(no side pin)" for state in states) or "no state"
