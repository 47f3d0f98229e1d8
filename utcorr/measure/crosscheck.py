# ------------------------------------------------------------------
# crosscheck.py : independent setup again in a plain batch deck
# ------------------------------------------------------------------
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from utcorr import kit
from utcorr.measure.bench import SETTING, CornerModels, fill, template
from utcorr.measure.constraint import (GLITCH_FRACTION, LOAD_FF, MeasureError,
                                       constraint_sources, levels)
from utcorr.spice.session import load_problems
from utcorr.spice.stimulus import full_ramp, pwl_text

TOLERANCE_PS       = 0.5
LABEL_TOLERANCE_PS = 0.05
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
BATCH_VALUES = ("v_end", "t_ref", "t_lead", "t_trail", "t_slew")


@dataclass(frozen=True)
class BatchDeck:
    text:      str
    reference: float        # ps
    limit:     float        # ps
    levels:    object
    trailing:  bool         # the trailing data edge lies inside the window


def batch_deck(cell, corner, contour, setup, hold, data_slew, clock_slew, t0, generous,
               pushout, netlist, setting=SETTING):
    """A plain deck: its own operating point, the store pulse, then the data pulse around the
    reference edge, judged by ngspice's .meas.

    Its stimulus is the one that the search's session runs at the same skews, placed by the same
    timeline, so both simulations see the same clock history.
    """
    lv = levels(cell, contour, corner.vdd)
    header = corner.header
    timeline = setting.layout
    data_width = full_ramp(data_slew, header)
    clock_width = full_ramp(clock_slew, header)
    limit = (1 + pushout) * t0
    sources, at = constraint_sources(timeline, lv, setup, hold, data_width, clock_width, limit,
                                     generous)
    if sources is None:
        raise MeasureError(f"a pulse at s = {setup}, h = {hold} carries no new value")
    stop = at.stop

    half = (lv.out_old + lv.out_new) / 2
    sense = "rise" if lv.out_new > lv.out_old else "fall"
    data_pin = next(arc["pin"] for arc in cell.arcs)
    lead = "rise" if lv.data_new > lv.data_old else "fall"
    low = header.slew_lower_threshold_pct_rise / 100 * corner.vdd
    high = header.slew_upper_threshold_pct_rise / 100 * corner.vdd
    if lead == "fall":
        low, high = high, low
    mark = timeline.store_end_ps
    measures = "\n".join([
        f".tran {setting.step} {stop:.3f}p 0 {setting.step}",
        f".meas tran t_first when v({cell.output})={half} {sense}=1 td={at.reference:.3f}p",
        f".meas tran t_last when v({cell.output})={half} {sense}=last td={at.reference:.3f}p",
        f".meas tran v_end find v({cell.output}) at={stop - 1:.3f}p",
        f".meas tran t_ref when v({cell.reference_pin})={corner.vdd / 2} cross=3",
        f".meas tran t_lead when v({data_pin})={corner.vdd / 2} cross=1 td={mark:.3f}p",
        f".meas tran t_trail when v({data_pin})={corner.vdd / 2} cross=2 td={mark:.3f}p",
        f".meas tran t_slew trig v({data_pin}) val={low:.6f} {lead}=1 td={mark:.3f}p "
        f"targ v({data_pin}) val={high:.6f} {lead}=1 td={mark:.3f}p",
        ".control",
        f"pre_osdi {kit.osdi_library()}",
        "set num_threads=1",
        "run",
        ".endc",
    ])
    fields = {
        "model_file": corner.model, "cell_netlist": netlist, "temp": corner.temp,
        "options": setting.options, "vdd": corner.vdd, "clock_pin": cell.reference_pin,
        "data_pin": data_pin, "side_sources": "",
        "ports": " ".join(kit.subckt_ports(cell.name)), "cell": cell.name,
        "output": cell.output, "load": LOAD_FF, "initial": "",
        "probes": f"v({cell.output}) v({cell.reference_pin})", "measures": measures,
        "clock_pwl": pwl_text(sources["vclk"]), "data_pwl": pwl_text(sources["vdat"]),
    }
    return BatchDeck(fill(template("constraint.sp"), fields), at.reference, limit, lv,
                     at.trailing)


def required_values(deck, whole):
    """Batch measures a deck must print: t_trail only where the trailing edge lies inside the
    window, t_slew only where the leading ramp reaches its upper threshold (whole)."""
    names = [name for name in BATCH_VALUES if name != "t_trail" or deck.trailing]
    return tuple(name for name in names if name != "t_slew" or whole)


def batch_run(deck_text, path, required=BATCH_VALUES):
    """Run ngspice -b on a deck; measured values by name."""
    path = Path(path).resolve()
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          cwd=path.parent)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise MeasureError(f"ngspice -b {path} exited {done.returncode}: {output[-400:]}")
    problems = [line for line in load_problems(output.splitlines())
                if "measure" not in line.lower() and "checkvalid" not in line.lower()]
    if problems:
        raise MeasureError(f"ngspice -b {path}: {problems[0]}")
    values = {name.lower(): float(value) for name, value in MEASURE.findall(output)}
    for name in required:
        if name not in values:
            raise MeasureError(f"ngspice -b {path} printed no {name}")
    return values


def check_labels(values, setup, hold, transition, tolerance=LABEL_TOLERANCE_PS):
    """The stimulus as ngspice measured it: skews from the 50% crossings, and the leading edge's
    10 to 90% time, against the values the deck was written for. A transition of None is not
    checked, for a pulse whose ramps overlap never reaches its upper threshold, and a hold of
    None is not checked, for a trailing edge placed past the window."""
    ps = 1e-12
    measured = {"setup": (values["t_ref"] - values["t_lead"]) / ps}
    wanted = {"setup": setup}
    if hold is not None:
        measured["hold"] = (values["t_trail"] - values["t_ref"]) / ps
        wanted["hold"] = hold
    if transition is not None:
        measured["transition"] = values["t_slew"] / ps
        wanted["transition"] = transition
    for name, value in measured.items():
        if abs(value - wanted[name]) > tolerance:
            raise MeasureError(f"batch deck: {name} measured {value:.3f} ps, written for "
                               f"{wanted[name]:.3f} ps")
    return measured


def judge(values, limit, lv, glitch):
    """Pass, late or not captured from the batch measures alone."""
    end = values["v_end"]
    if abs(end - lv.out_old) <= glitch:
        return "not captured"
    first, last = values.get("t_first"), values.get("t_last")
    half = (lv.out_old + lv.out_new) / 2
    past = end > half if lv.out_new > lv.out_old else end < half
    reference_s = values["t_ref"]
    if first is not None and first == last and past and (first - reference_s) * 1e12 <= limit:
        return "pass"
    return "late"


def independent_setup(results, entry, run_dir, tolerance=TOLERANCE_PS):
    """The batch deck passes at s_ind + tolerance and fails at s_ind - tolerance, h = G."""
    catalogue = kit.load_catalogue()
    cell = catalogue.cell(results["cell"])
    corner = CornerModels(results["corner"], kit.flavour_of(cell.name))
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = kit.write_cut(cell.name, run_dir)
    glitch = GLITCH_FRACTION * corner.vdd
    outcomes = {}
    for name, setup in (("above", entry["s_ind_ps"] + tolerance),
                        ("below", entry["s_ind_ps"] - tolerance)):
        deck = batch_deck(
            cell, corner, entry["contour"], setup, entry["generous_ps"], entry["data_slew_ps"],
            entry["clock_slew_ps"], entry["t0_ps"], entry["generous_ps"],
            results["pushout_fraction"], netlist)
        values = batch_run(deck.text, run_dir / f"crosscheck_{name}.sp",
                           required_values(deck, whole=True))
        check_labels(values, setup, entry["generous_ps"] if deck.trailing else None,
                     entry["data_slew_ps"] * corner.header.slew_derate_from_library)
        outcomes[name] = judge(values, deck.limit, deck.levels, glitch)
    agrees = outcomes["above"] == "pass" and outcomes["below"] != "pass"
    return {"s_ind_ps": entry["s_ind_ps"], "tolerance_ps": tolerance, "contour": entry["contour"],
            "data_slew_ps": entry["data_slew_ps"], "clock_slew_ps": entry["clock_slew_ps"],
            "above": outcomes["above"], "below": outcomes["below"], "agrees": agrees}
