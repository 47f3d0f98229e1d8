# ------------------------------------------------------------------
# verilog.py : Verilog models with specify blocks
# ------------------------------------------------------------------
from pathlib import Path

from utcorr import kit
from utcorr.views.conditions import ConditionError, sdf_cond_state
from utcorr.views.mapping import (DELAY_TABLES, KINDS, SDF_EDGE, check_specparam,
                                  delay_specparam)
from utcorr.views.sdf import ViewError, check_arcs, delay_arcs, number, value

TIMESCALE = "`timescale 1ps/1fs"
NOTIFIER  = "notifier"
OPERATORS = {"!": "~", "*": "&", "+": "|", "&": "&", "|": "|", "^": "^", "(": "(", ")": ")"}


def delayed(pin):
    return f"delayed_{pin}"


def function_net(pin):
    return f"function_{pin}"


def expression(text, pins, names, where):
    """A Liberty function string as a Verilog expression, each pin renamed by names."""
    function = kit.Function(text, pins, where)
    words = []
    for kind, token in function.tokens:
        if kind == "name":
            words.append(names[token])
        elif kind == "constant":
            words.append(f"1'b{token}")
        else:
            words.append(OPERATORS[token])
    text = " ".join(words)
    for opening in ("(", "~"):
        text = text.replace(f"{opening} ", opening)
    return text.replace(" )", ")")


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

def model_text(cell, tables, reference, comments):
    """tables are the cell's written tables at tt; reference holds the slew (ps) and load
    (fF) of the specparams."""
    slew, load = reference["slew_ps"], reference["load_ff"]
    specparams, paths, checks, notes = [], [], [], []

    # Delays
    for pin, related_pin, timing_type, edge, condition in delay_arcs(cell, tables):
        state = None
        if condition:
            sides = [other for other in cell.inputs if other != related_pin]
            try:
                state = sdf_cond_state(condition, sides, f"{cell.name} {related_pin} to {pin}")
            except ConditionError as error:
                raise ViewError(str(error)) from None
        names = []
        for output_edge, table in DELAY_TABLES.items():
            name = delay_specparam(related_pin, pin, output_edge, state)
            specparams.append((name, value(tables[(pin, related_pin, timing_type, table,
                                                   condition)], slew, load)))
            names.append(name)
        if condition:
            paths.append(f"if ({condition}) ({related_pin} => {pin}) = ({', '.join(names)});")
        elif edge is None:
            paths.append(f"({related_pin} => {pin}) = ({', '.join(names)});")
        else:
            source = _data_source(cell)
            paths.append(f"({SDF_EDGE[edge]} {related_pin} => ({pin} : {source})) = "
                         f"({', '.join(names)});")

    # Setup and hold
    arcs, notes = check_arcs(cell, tables)
    for pin, related_pin, data_edge, keys in arcs:
        names = []
        for kind in KINDS:
            name = check_specparam(kind, pin, data_edge)
            specparams.append((name, value(tables[keys[kind]], slew, slew)))
            names.append(name)
        checks.append(f"$setuphold({SDF_EDGE[cell.reference_edge]} {related_pin}, "
                      f"{SDF_EDGE[data_edge]} {pin}, {names[0]}, {names[1]}, {NOTIFIER}, , , "
                      f"{delayed(related_pin)}, {delayed(pin)});")

    lines = ["// " + "-" * 66,
             f"// {cell.name}.v : utcorr model of {cell.name}",
             "// " + "-" * 66]
    lines += [f"// {line}" for line in comments]
    lines += [f"// specparams: tt values at input transition {slew:.10g} ps and load "
              f"{load:.10g} fF"]
    lines += [f"// {note}" for note in notes]
    lines += [TIMESCALE, "`celldefine",
              f"module {cell.name} ({', '.join(cell.inputs + cell.outputs)});"]
    lines += [f"  input  {pin};" for pin in cell.inputs]
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines += [""] + _function(cell, arcs) + [""]

    width = max(len(name) for name, _ in specparams)
    lines.append("  specify")
    lines += [f"    specparam {name:<{width}} = {number(limit)};" for name, limit in specparams]
    lines += [f"    {line}" for line in paths + checks]
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n", notes


def _data_source(cell):
    source = cell.ff["next_state"].strip() if cell.ff else ""
    if source not in [arc["pin"] for arc in cell.arcs]:
        raise ViewError(f"{cell.name}: next_state {source!r} is not one constrained pin, and "
                        f"an edge-sensitive path of such a cell is not built yet")
    return source


def _function(cell, arcs):
    if cell.klass == "combinational":
        lines = [f"  wire   {function_net(pin)};" for pin in cell.outputs] + [""]
        for pin in cell.outputs:
            names = {name: name for name in cell.inputs}
            lines.append(f"  assign {function_net(pin)} = "
                         f"{expression(cell.function[pin], cell.inputs, names, cell.name)};")
        lines += [f"  buf ({pin}, {function_net(pin)});" for pin in cell.outputs]
        return lines

    if cell.klass != "flip-flop" or not cell.ff:
        raise ViewError(f"{cell.name}: Verilog models of class {cell.klass} are not built yet")
    clocked = cell.ff["clocked_on"].strip()
    reference = cell.reference_pin
    edges = {reference: "rise", f"!{reference}": "fall"}
    if edges.get(clocked) != cell.reference_edge:
        raise ViewError(f"{cell.name}: clocked_on {clocked!r} does not give the catalogue's "
                        f"{cell.reference_edge} edge of {reference}")

    # The state is clocked from the delayed signals, so that a negative setup or hold
    # captures what the cell captures in a simulator that delays them. A pin whose checks
    # are all left out has no delayed signal and drives the state directly.
    data_pins = sorted({pin for pin, _, _, _ in arcs}, key=cell.inputs.index)
    names = {pin: delayed(pin) if pin in data_pins else pin for pin in cell.inputs}
    clock = delayed(reference) if data_pins else reference
    state, inverse = cell.ff["state"]
    next_state = expression(cell.ff["next_state"], cell.inputs, names, cell.name)
    width = max(len(state), len(inverse))
    lines = [f"  reg    {NOTIFIER};"]
    lines += [f"  wire   {delayed(pin)};" for pin in ([reference] if data_pins else [])
              + data_pins]
    lines += [f"  reg    {state};", f"  reg    {inverse};", ""]
    lines += [f"  always @({SDF_EDGE[cell.reference_edge]} {clock}) begin",
              f"    {state:<{width}} <= {next_state};",
              f"    {inverse:<{width}} <= ~({next_state});",
              "  end",
              f"  always @({NOTIFIER}) begin",
              f"    {state:<{width}} <= 1'bx;",
              f"    {inverse:<{width}} <= 1'bx;",
              "  end"]
    for pin in cell.outputs:
        source = cell.function[pin].strip()
        if source not in (state, inverse):
            raise ViewError(f"{cell.name}: output {pin} = {source!r} is not a state variable, "
                            f"which this writer does not build yet")
        lines.append(f"  buf ({pin}, {source});")
    return lines


def write_model(cell, tables, reference, comments, out_path):
    text, notes = model_text(cell, tables, reference, comments)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path, notes
