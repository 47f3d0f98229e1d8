# ------------------------------------------------------------------
# crosscheck.py : independent setup again in a plain batch deck
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

from utcorr import kit
from utcorr.measure.bench import SOLVER, CornerModels, fill, template
from utcorr.measure.constraint import (GLITCH_FRACTION, LOAD_FF, MARGIN_PS, PRESET_PS,
                                       STORE_EDGES_PS, STORE_END_PS, STORE_RAMP_PS, MeasureError,
                                       levels)
from utcorr.spice.session import load_problems
from utcorr.spice.stimulus import (Ramp, carries_new_value, data_pulse, full_ramp,
                                   pulse_points, pwl_text)

TOLERANCE_PS       = 0.5
LABEL_TOLERANCE_PS = 0.05
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
BATCH_VALUES = ("v_end", "t_ref", "t_lead", "t_trail", "t_slew")


def batch_deck(cell, corner, contour, setup, hold, data_slew, clock_slew, t0, generous,
               pushout, netlist):
    """A plain deck: its own operating point, the store pulse of the settling run, then the data
    pulse around the reference edge, judged by ngspice's .meas.

    The reference edge lies as far after the store pulse as in the search's session, whose runs
    start where the settling run ends, so both simulations see the same clock history.
    """
    lv = levels(cell, contour, corner.vdd)
    header = corner.header
    ps = 1e-12
    data_width = full_ramp(data_slew, header)
    clock_width = full_ramp(clock_slew, header)

    # data preset and store pulse, then the searched edge
    reference = STORE_END_PS + MARGIN_PS + max(generous + data_width / 2, clock_width / 2)
    limit = (1 + pushout) * t0
    stop = reference + max(hold + data_width / 2, limit) + limit + MARGIN_PS
    clock_points = pulse_points([(Ramp(STORE_EDGES_PS[0] * ps, STORE_RAMP_PS * ps), 1.0),
                                 (Ramp(STORE_EDGES_PS[1] * ps, STORE_RAMP_PS * ps), -1.0),
                                 (Ramp(reference * ps, clock_width * ps), 1.0)],
                                lv.clock_from, lv.clock_to, stop * ps)
    pulse = data_pulse(reference * ps, setup * ps, hold * ps, data_width * ps,
                       data_width * ps, lv.data_old, lv.data_new, stop * ps)
    if not carries_new_value(pulse, lv.data_old, lv.data_new):
        raise MeasureError(f"a pulse at s = {setup}, h = {hold} carries no new value")
    swing = lv.data_new - lv.data_old
    data_points = pulse_points([(Ramp(PRESET_PS * ps, STORE_RAMP_PS * ps), lv.data_old),
                                (Ramp((reference - setup) * ps, data_width * ps), swing),
                                (Ramp((reference + hold) * ps, data_width * ps), -swing)],
                               0.0, 1.0, stop * ps)

    half = (lv.out_old + lv.out_new) / 2
    sense = "rise" if lv.out_new > lv.out_old else "fall"
    data_pin = next(arc["pin"] for arc in cell.arcs)
    lead = "rise" if lv.data_new > lv.data_old else "fall"
    low = header.slew_lower_threshold_pct_rise / 100 * corner.vdd
    high = header.slew_upper_threshold_pct_rise / 100 * corner.vdd
    if lead == "fall":
        low, high = high, low
    measures = "\n".join([
        f".tran 2p {stop:.3f}p",
        f".meas tran t_first when v({cell.output})={half} {sense}=1 td={reference:.3f}p",
        f".meas tran t_last when v({cell.output})={half} {sense}=last td={reference:.3f}p",
        f".meas tran v_end find v({cell.output}) at={stop - 1:.3f}p",
        f".meas tran t_ref when v({cell.reference_pin})={corner.vdd / 2} cross=3",
        f".meas tran t_lead when v({data_pin})={corner.vdd / 2} cross=1 td={STORE_END_PS:.3f}p",
        f".meas tran t_trail when v({data_pin})={corner.vdd / 2} cross=2 td={STORE_END_PS:.3f}p",
        f".meas tran t_slew trig v({data_pin}) val={low:.6f} {lead}=1 td={STORE_END_PS:.3f}p "
        f"targ v({data_pin}) val={high:.6f} {lead}=1 td={STORE_END_PS:.3f}p",
        ".control",
        f"pre_osdi {kit.osdi_library()}",
        "set num_threads=1",
        "run",
        ".endc",
    ])
    fields = {
        "model_file": corner.model, "cell_netlist": netlist, "temp": corner.temp,
        "solver": SOLVER, "vdd": corner.vdd, "clock_pin": cell.reference_pin,
        "data_pin": data_pin, "side_sources": "",
        "ports": " ".join(kit.subckt_ports(cell.name)), "cell": cell.name,
        "output": cell.output, "load": LOAD_FF, "initial": "",
        "probes": f"v({cell.output}) v({cell.reference_pin})", "measures": measures,
        "clock_pwl": pwl_text(clock_points), "data_pwl": pwl_text(data_points),
    }
    return fill(template("constraint.sp"), fields), reference, limit, lv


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
    checked, for a pulse whose ramps overlap never reaches its upper threshold."""
    ps = 1e-12
    measured = {"setup": (values["t_ref"] - values["t_lead"]) / ps,
                "hold": (values["t_trail"] - values["t_ref"]) / ps}
    wanted = {"setup": setup, "hold": hold}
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
        text, _, limit, lv = batch_deck(
            cell, corner, entry["contour"], setup, entry["generous_ps"], entry["data_slew_ps"],
            entry["clock_slew_ps"], entry["t0_ps"], entry["generous_ps"],
            results["pushout_fraction"], netlist)
        values = batch_run(text, run_dir / f"crosscheck_{name}.sp")
        check_labels(values, setup, entry["generous_ps"],
                     entry["data_slew_ps"] * corner.header.slew_derate_from_library)
        outcomes[name] = judge(values, limit, lv, glitch)
    agrees = outcomes["above"] == "pass" and outcomes["below"] != "pass"
    return {"s_ind_ps": entry["s_ind_ps"], "tolerance_ps": tolerance, "contour": entry["contour"],
            "data_slew_ps": entry["data_slew_ps"], "clock_slew_ps": entry["clock_slew_ps"],
            "above": outcomes["above"], "below": outcomes["below"], "agrees": agrees}
