# ------------------------------------------------------------------
# bench.py : deck templates loaded into the worker's session
# ------------------------------------------------------------------
import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

from utcorr import kit
from utcorr.measure.timeline import TIMELINES
from utcorr.spice.cache import Cache
from utcorr.spice.session import session
from utcorr.spice.stimulus import pwl_text

DECK_DIR    = Path(__file__).resolve().parents[2] / "decks"
MAX_POINTS  = 20000         # accepted time points a run at a 2 ps step; a normal run takes 300
OPTIONS     = "default"     # ngspice's own tolerances; reltol=1e-4 broke the DFF operating point
SOLVERS     = ("sparse", "klu")


@dataclass(frozen=True)
class Setting:
    """Direct solver, largest step, truncation tolerance and timeline of a transient."""
    name:     str
    solver:   str
    step_ps:  float
    trtol:    float | None    # None keeps ngspice's own (7)
    timeline: str

    def __post_init__(self):
        if self.solver not in SOLVERS:
            raise ValueError(f"solver {self.solver!r} is not one of {', '.join(SOLVERS)}")
        if not self.step_ps > 0:
            raise ValueError(f"largest step must be positive, got {self.step_ps}")
        if self.trtol is not None and not self.trtol > 0:
            raise ValueError(f"trtol must be positive, got {self.trtol}")
        if self.timeline not in TIMELINES:
            raise ValueError(f"timeline {self.timeline!r} is not one of {', '.join(TIMELINES)}")

    @property
    def options(self):
        """The words of the decks' .options line."""
        return self.solver + (f" trtol={self.trtol:g}" if self.trtol is not None else "")

    @property
    def step(self):
        return f"{self.step_ps:g}p"

    @property
    def layout(self):
        return TIMELINES[self.timeline]


# The reference of the transient study (reports/transient.txt), and its candidates
REFERENCE  = Setting("reference", "sparse", 0.25, 1.0, "first_dc")
FINE       = Setting("reference_0.125", "sparse", 0.125, 1.0, "first_dc")
CANDIDATES = (
    Setting("sparse_2ps",        "sparse", 2.0,  None, "first"),
    Setting("klu_2ps",           "klu",    2.0,  None, "first"),
    Setting("klu_2ps_dc",        "klu",    2.0,  None, "first_dc"),
    Setting("klu_trtol1_5ps",    "klu",    5.0,  1.0,  "first_dc"),
    Setting("klu_trtol1_10ps",   "klu",    10.0, 1.0,  "first_dc"),
    Setting("klu_2ps_window",    "klu",    2.0,  None, "window"),
    Setting("klu_2ps_short",     "klu",    2.0,  None, "short"),
)
SETTINGS = {setting.name: setting for setting in (REFERENCE, FINE) + CANDIDATES}

# The engine's setting, the candidate that the study's rule adopted
SETTING = SETTINGS["klu_2ps_short"]

# Raise whenever the pass rule or a measure changes, so that no stored result of the old rule
# is read back. tests/test_cache.py keeps the fingerprint of the code that this number names.
MEASURES_VERSION = 6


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

    def __init__(self, name, text, included, run_dir, setting=None):
        self.name     = name
        self.text     = text
        self.included = [Path(p) for p in included]
        self.run_dir  = Path(run_dir)
        self.setting  = setting or SETTING
        self.key_base = Cache.key(text, self.included, ngspice_version(), OPTIONS,
                                  measures=str(MEASURES_VERSION))
        self.loaded   = False

    def path(self):
        return self.run_dir / f"{self.name}.sp"

    def load(self):
        ngspice = session()
        ngspice.load_osdi(kit.osdi_library())
        if ngspice.loaded_key == self.key_base:
            # decks of settings that differ in step alone share one circuit
            if not self.path().is_file():
                self.run_dir.mkdir(parents=True, exist_ok=True)
                self.path().write_text(self.text)
            ngspice.deck_name = str(self.path())
            return ngspice
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.path().write_text(self.text)
        ngspice.load(self.text.splitlines(), name=str(self.path()), key=self.key_base)
        return ngspice

    def key(self, stimulus):
        return digest(self.key_base, stimulus)

    def op(self):
        return self.load().op()

    def tran(self, sources, stop, probes, params=None, max_points=None, profile=None):
        """Alter the PWL sources, run a transient from its own operating point.

        The point count allowed grows as the largest step shrinks below 2 ps, so that a study
        run at 0.125 ps is cut where a run at 2 ps would be.
        """
        ngspice = self.load()
        for source, points in sources.items():
            ngspice.alter_pwl(source, points)
        allowed = max_points or max(MAX_POINTS, round(MAX_POINTS * 2.0 / self.setting.step_ps))
        return ngspice.tran(self.setting.step, f"{stop:.6e}", probes, params=params,
                            max_points=allowed, uic=False, profile=profile)

    def stimulus(self, sources, stop, extra=""):
        return stimulus_text(sources, stop, self.setting.step, extra)


def stimulus_text(sources, stop, step, extra=""):
    parts = [f"{name}: {pwl_text(points)}" for name, points in sorted(sources.items())]
    return json.dumps({"sources": parts, "stop": f"{stop:.6e}", "step": step,
                       "extra": extra}, sort_keys=True)
