# ------------------------------------------------------------------
# bench.py : deck templates loaded into the worker's session
# ------------------------------------------------------------------
import hashlib
import json
from pathlib import Path

from utcorr import kit
from utcorr.spice.cache import Cache
from utcorr.spice.session import session
from utcorr.spice.stimulus import pwl_text

DECK_DIR    = Path(__file__).resolve().parents[2] / "decks"
TRAN_STEP   = "2p"          # also the largest step; a 5 ps step moved a crossing by 0.14 ps
MAX_POINTS  = 20000         # accepted time points a run; a normal run takes about 500
OPTIONS     = "default"     # ngspice's own tolerances; reltol=1e-4 broke the DFF operating point
SOLVER      = "sparse"      # ngspice's default direct solver; .options klu is the other
SOLVERS     = ("sparse", "klu")

# Raise whenever the pass rule or a measure changes, so that no stored result of the old rule
# is read back. tests/test_cache.py keeps the fingerprint of the code that this number names.
MEASURES_VERSION = 4


def template(name):
    path = DECK_DIR / name
    if not path.is_file():
        raise FileNotFoundError(f"deck template {path} is missing")
    return path.read_text()


def fill(text, fields):
    try:
        return text.format(**fields)
    except KeyError as missing:
        raise KeyError(f"deck template needs the field {missing}") from None


def solver_option(solver):
    if solver not in SOLVERS:
        raise ValueError(f"solver {solver!r} is not one of {', '.join(SOLVERS)}")
    return solver


def ngspice_version():
    return session().version()


def digest(*parts):
    hasher = hashlib.sha256()
    for part in parts:
        hasher.update(part.encode())
        hasher.update(b"\0")
    return hasher.hexdigest()


class CornerModels:
    """Model file, supply and temperature of one corner, as the kit header gives them."""

    def __init__(self, name, flavour):
        if name not in kit.CORNERS:
            raise kit.KitError(f"unknown corner {name!r}; the kit has {sorted(kit.CORNERS)}")
        self.name   = name
        self.header = kit.header(flavour, name)
        self.vdd    = self.header.nom_voltage
        self.temp   = self.header.nom_temperature
        self.model  = kit.model_file(name)


class Deck:
    """One filled template of one cell, loaded into this process's session on first use."""

    def __init__(self, name, text, included, run_dir):
        self.name     = name
        self.text     = text
        self.included = [Path(p) for p in included]
        self.run_dir  = Path(run_dir)
        self.key_base = Cache.key(text, self.included, ngspice_version(), OPTIONS,
                                  measures=str(MEASURES_VERSION))
        self.loaded   = False

    def path(self):
        return self.run_dir / f"{self.name}.sp"

    def load(self):
        ngspice = session()
        ngspice.load_osdi(kit.osdi_library())
        if ngspice.loaded_key == self.key_base:
            return ngspice
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.path().write_text(self.text)
        ngspice.load(self.text.splitlines(), name=str(self.path()), key=self.key_base)
        return ngspice

    def key(self, stimulus):
        return digest(self.key_base, stimulus)

    def op(self):
        return self.load().op()

    def tran(self, sources, stop, probes, params=None, max_points=MAX_POINTS):
        """Alter the PWL sources, run a transient from its own operating point."""
        ngspice = self.load()
        for source, points in sources.items():
            ngspice.alter_pwl(source, points)
        return ngspice.tran(TRAN_STEP, f"{stop:.6e}", probes, params=params,
                            max_points=max_points, uic=False)


def stimulus_text(sources, stop, extra=""):
    parts = [f"{name}: {pwl_text(points)}" for name, points in sorted(sources.items())]
    return json.dumps({"sources": parts, "stop": f"{stop:.6e}", "step": TRAN_STEP,
                       "extra": extra}, sort_keys=True)
