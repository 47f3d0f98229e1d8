# ------------------------------------------------------------------
# mapping.py : Yosys mapping of a pipeline onto the written libraries
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from utcorr import kit, read_json
from utcorr.path.timing import PathError
from utcorr.views.synth_check import _yosys_errors, cell_counts

REPOSITORY = Path(__file__).resolve().parents[2]
SCRIPT     = REPOSITORY / "synth" / "map_path.tcl"

# A pipeline maps in about a second. The limit only stops a hung abc.
YOSYS_TIMEOUT_S = 300


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{what} {path} does not exist")
    return path.resolve()


def map_design(design, seq_liberty, comb_liberty, out_dir, catalogue):
    """Map the design with dfflibmap on the sequential Liberty and abc on the combinational one.

    Returns the mapped Verilog and JSON and the count of each cell. Every cell must be a
    characterised cell of the catalogue and every register of the design must be a flip-flop.
    """
    source = _existing(REPOSITORY / design.verilog, "design")
    seq = _existing(seq_liberty, "sequential Liberty")
    comb = _existing(comb_liberty, "combinational Liberty")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise PathError("yosys is not on PATH")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    verilog = out_dir / f"{design.name}.v"
    netlist = out_dir / f"{design.name}.json"
    for stale in (verilog, netlist):
        stale.unlink(missing_ok=True)

    # abc keeps a merged cache of each Liberty under TMPDIR whose name does not follow the
    # file's contents, so a rewritten library could be mapped from the old one. Each run gets
    # a temporary folder of its own.
    with tempfile.TemporaryDirectory(prefix="utcorr-map-") as folder:
        environment = dict(os.environ, TMPDIR=folder, TERM="xterm", DESIGN=str(source),
                           TOP=design.top, SEQ_LIB=str(seq), COMB_LIB=str(comb),
                           MAPPED_VERILOG=str(verilog), MAPPED_JSON=str(netlist))
        try:
            result = subprocess.run([yosys, "-q", "-c", str(SCRIPT)], env=environment,
                                    cwd=folder, capture_output=True, text=True,
                                    timeout=YOSYS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise PathError(f"yosys did not finish mapping {design.name} with {seq.name} and "
                            f"{comb.name} within {YOSYS_TIMEOUT_S} s") from None
    (out_dir / "yosys.log").write_text(result.stdout + result.stderr)
    errors = _yosys_errors(result.stdout + result.stderr)
    if result.returncode != 0 or errors or not netlist.is_file() or not verilog.is_file():
        raise PathError(f"yosys failed mapping {design.name} with {seq.name} and {comb.name} "
                        f"(exit {result.returncode}): {errors or 'no ERROR line'}; log in "
                        f"{out_dir / 'yosys.log'}")
    counts = check_cells(netlist, design, catalogue, (seq, comb))
    return verilog, netlist, counts


def check_cells(netlist, design, catalogue, libraries):
    """Cell counts of the mapped top module, which must hold characterised cells only."""
    data = read_json(netlist, "mapped netlist", PathError)
    module = data.get("modules", {}).get(design.top) if isinstance(data, dict) else None
    if not isinstance(module, dict) or not isinstance(module.get("cells"), dict):
        raise PathError(f"mapped netlist {netlist} has no module {design.top} with cells")
    counts = cell_counts(module)
    built = {cell.name for cell in catalogue.built()}
    listed = {name for path in libraries for name in kit.liberty_cells(path)}
    outside = [f"{cell} ({count})" for cell, count in counts.items()
               if cell not in built or cell not in listed]
    if outside:
        raise PathError(f"{design.name} mapped with {', '.join(Path(p).name for p in libraries)} "
                        f"holds cells that are not characterised here: {', '.join(outside)}")

    # registers
    for register in design.registers:
        cell = module["cells"].get(register)
        if cell is None:
            raise PathError(f"{design.name}: the mapped netlist has no register {register}; "
                            f"its cells are {sorted(module['cells'])}")
        if catalogue.cell(cell["type"]).klass == "combinational":
            raise PathError(f"{design.name}: register {register} is mapped to the "
                            f"combinational cell {cell['type']}")
    return counts
