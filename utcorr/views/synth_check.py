# ------------------------------------------------------------------
# synth_check.py : Yosys flip-flop mapping of a written Liberty
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
SCRIPT     = REPOSITORY / "synth" / "map_ff.tcl"
DESIGN     = REPOSITORY / "designs" / "two_ff.v"

# The map of two_ff takes well under a second. The wall limit is there
# because abc can hang on some terminal settings instead of failing.
YOSYS_TIMEOUT_S = 300

FLOP_TYPE   = re.compile(r"^\$.*dff", re.IGNORECASE)
ERROR_LINES = 4


class MappingError(RuntimeError):
    """Yosys failed, or a flip-flop of the design was left unmapped."""


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{what} not found: {path}")
    return path.resolve()


def _top_module(netlist_path, top):
    with open(netlist_path) as handle:
        netlist = json.load(handle)
    modules = netlist.get("modules", {})
    if top not in modules:
        raise MappingError(f"yosys netlist {netlist_path} has no module {top}")
    return modules[top]


def _net_names(module):
    names = {}
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    return names


def unmapped_flops(module):
    """Flip-flops of a Yosys JSON module still held as Yosys cells."""
    names = _net_names(module)
    flops = []
    for cell_name, cell in module.get("cells", {}).items():
        if not FLOP_TYPE.match(cell["type"]):
            continue
        bits = cell.get("connections", {}).get("Q", [])
        labels = [names[bit] for bit in bits if bit in names] or [cell_name]
        flops.extend(f"{label} ({cell['type']})" for label in labels)
    return sorted(flops)


def cell_counts(module):
    return dict(sorted(Counter(cell["type"] for cell in module.get("cells", {}).values()).items()))


def _yosys_errors(output):
    lines = output.splitlines()
    for index, line in enumerate(lines):
        if "ERROR" in line:
            return " ".join(text.strip() for text in lines[index:index + ERROR_LINES] if text.strip())
    return ""


def _map(liberty_path, design, top, comb_liberty):
    liberty = _existing(liberty_path, "Liberty file")
    design  = _existing(design, "design")
    comb    = _existing(comb_liberty, "combinational Liberty file") if comb_liberty else None
    top     = top or design.stem

    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys not found on PATH")

    with tempfile.TemporaryDirectory(prefix="utcorr-synth-", dir="/tmp") as folder:
        premap = Path(folder) / "premap.json"
        mapped = Path(folder) / "mapped.json"

        # synth runs abc even without a library, and abc can hang when TERM
        # is dumb, so every run gets TERM=xterm.
        environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm",
                           DESIGN=str(design), TOP=top, LIB=str(liberty),
                           PREMAP_JSON=str(premap), MAPPED_JSON=str(mapped))
        environment.pop("COMB_LIB", None)
        if comb:
            environment["COMB_LIB"] = str(comb)

        try:
            result = subprocess.run([yosys, "-q", "-c", str(SCRIPT)], env=environment,
                                    cwd=folder, capture_output=True, text=True,
                                    timeout=YOSYS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MappingError(f"yosys did not finish mapping {design.name} with {liberty} "
                               f"within {YOSYS_TIMEOUT_S} s") from None

        output = result.stdout + result.stderr
        errors = _yosys_errors(output)
        if result.returncode != 0 or errors:
            message = (f"yosys failed mapping {design.name} with {liberty} "
                       f"(exit {result.returncode}): {errors or 'no ERROR line'}")
            if premap.is_file() and not mapped.is_file():
                flops = unmapped_flops(_top_module(premap, top))
                if flops:
                    message += f"; flip-flops left unmapped: {', '.join(flops)}"
            raise MappingError(message)

        before = unmapped_flops(_top_module(premap, top))
        module = _top_module(mapped, top)
        return before, cell_counts(module), unmapped_flops(module)


def map_flops(liberty_path, design=DESIGN, top=None, comb_liberty=None):
    """Count of each cell type after mapping the design's flip-flops."""
    _, counts, _ = _map(liberty_path, design, top, comb_liberty)
    return counts


def check_mapped(liberty_path, design=DESIGN, top=None, comb_liberty=None):
    before, counts, left = _map(liberty_path, design, top, comb_liberty)
    if left:
        raise MappingError(f"{Path(design).name} with {liberty_path}: "
                           f"flip-flops left unmapped: {', '.join(left)}")

    cells = ", ".join(f"{name} {count}" for name, count in counts.items())
    print(f"synth_check {liberty_path}: {len(before)} flip-flops of "
          f"{Path(design).name} mapped, cells {cells}")
    return counts


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m utcorr.views.synth_check",
                                     description="Map a design's flip-flops with Yosys onto each Liberty.")
    parser.add_argument("liberty", nargs="+", help="sequential Liberty file")
    parser.add_argument("--design", default=str(DESIGN), help="Verilog design")
    parser.add_argument("--top", help="top module, the design's file name by default")
    parser.add_argument("--comb", help="combinational Liberty for abc")
    options = parser.parse_args(arguments)

    failed = False
    for liberty in options.liberty:
        try:
            check_mapped(liberty, options.design, options.top, options.comb)
        except (MappingError, FileNotFoundError) as error:
            print(f"synth_check {liberty}: FAIL {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
