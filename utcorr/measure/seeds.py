# ------------------------------------------------------------------
# seeds.py : search brackets from earlier results
# ------------------------------------------------------------------
import json
import math
from pathlib import Path

from utcorr import read_json

SEEDS_FORMAT = 1
GENERATOR    = "utcorr seeds"
KEYS         = ("cell", "corner", "contour", "data_slew_ps", "clock_slew_ps")
VALUES       = ("t0_ps", "s_ind_ps", "h_ind_ps", "margin_ps")


class SeedError(ValueError):
    """A seeds file that cannot be used."""


def entry_of(cell, corner, entry):
    """The seed of one constraint entry of a results file."""
    return {"cell": cell, "corner": corner, "contour": entry["contour"],
            "data_slew_ps": float(entry["data_slew_ps"]),
            "clock_slew_ps": float(entry["clock_slew_ps"]),
            "t0_ps": entry["t0_ps"], "s_ind_ps": entry["s_ind_ps"],
            "h_ind_ps": entry["h_ind_ps"],
            "margin_ps": entry["point"]["setup_ps"] - entry["s_ind_ps"]}


def write_seeds(results, path, run_id, command):
    """The seeds of every constraint entry of the given results, as one file."""
    entries = [entry_of(result["cell"], result["corner"], entry)
               for result in results for entry in result["constraints"]]
    if not entries:
        raise SeedError("the results hold no constraint entry to seed from")
    runs = sorted({result["run_id"] for result in results})
    if runs != [run_id]:
        raise SeedError(f"seeds come from one run, the results from {', '.join(runs)}")
    head = {"format": SEEDS_FORMAT, "generator": GENERATOR, "run_id": run_id,
            "command": command}
    rows = [json.dumps({key: entry[key] for key in KEYS + VALUES})
            for entry in sorted(entries, key=lambda e: tuple(e[key] for key in KEYS))]

    # one entry a line, so that a new full run reads as a short diff
    text = (json.dumps(head, indent=1)[:-2] + ',\n "entries": [\n  ' + ",\n  ".join(rows)
            + "\n ]\n}\n")
    json.loads(text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def read_seeds(path):
    """{(cell, corner, contour, data slew, clock slew): seed} of a seeds file, with its run."""
    path = Path(path)
    data = read_json(path, "seeds file", SeedError)
    if not isinstance(data, dict) or data.get("format") != SEEDS_FORMAT \
            or data.get("generator") != GENERATOR:
        raise SeedError(f"seeds file {path} is not format {SEEDS_FORMAT} of {GENERATOR}")
    if not isinstance(data.get("run_id"), str) or not isinstance(data.get("entries"), list) \
            or not data["entries"]:
        raise SeedError(f"seeds file {path} names no run or holds no entries")
    found = {}
    for number, entry in enumerate(data["entries"]):
        where = f"seeds file {path} entry {number}"
        if not isinstance(entry, dict) or set(entry) != set(KEYS + VALUES):
            raise SeedError(f"{where} does not hold exactly {', '.join(KEYS + VALUES)}")
        if any(not isinstance(entry[key], str) for key in KEYS[:3]) \
                or entry["contour"] not in ("rise", "fall"):
            raise SeedError(f"{where} names no cell, corner or contour")
        numbers = KEYS[3:] + VALUES
        if any(isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))
               or not math.isfinite(entry[key]) for key in numbers):
            raise SeedError(f"{where} holds a value that is not a finite number")
        if entry["t0_ps"] <= 0 or entry["data_slew_ps"] <= 0 or entry["clock_slew_ps"] <= 0:
            raise SeedError(f"{where} holds a t0 or slew that is not positive")
        key = (entry["cell"], entry["corner"], entry["contour"], float(entry["data_slew_ps"]),
               float(entry["clock_slew_ps"]))
        if key in found:
            raise SeedError(f"{where} repeats {key}")
        found[key] = {name: float(entry[name]) for name in VALUES}
    return {"run_id": data["run_id"], "entries": found}


def priors(cell, corner, committed=None, earlier=None):
    """Priors of every search of one cell and corner, {(contour, clock slew): {data slew: prior}}.

    The committed seeds of this cell and corner come first. Slew pairs that they do not hold
    take the results of a corner measured earlier in this run, which the search scales by the
    ratio of the two t0.
    """
    found = {}
    if earlier is not None:
        for entry in earlier["constraints"]:
            seed = entry_of(cell, earlier["corner"], entry)
            prior = {name: seed[name] for name in VALUES}
            prior.update(source="corner", corner=earlier["corner"])
            found.setdefault((seed["contour"], seed["clock_slew_ps"]), {})[
                seed["data_slew_ps"]] = prior
    if committed is not None:
        for (name, where, contour, data_slew, clock_slew), values in committed["entries"].items():
            if (name, where) == (cell, corner):
                prior = dict(values, source="committed", run_id=committed["run_id"])
                found.setdefault((contour, clock_slew), {})[data_slew] = prior
    return found
