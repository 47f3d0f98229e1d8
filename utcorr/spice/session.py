# ------------------------------------------------------------------
# session.py : one libngspice instance driven through ctypes
# ------------------------------------------------------------------
import ctypes
import ctypes.util
import re
import threading
import time

import numpy as np

MAX_POINTS_DEFAULT = 20000

# libngspice cuts a longer command at its line buffer without a message, and an alter of 30 PWL
# points then sets another waveform, so such a command is refused. 1000 characters were read
# back whole.
MAX_COMMAND_CHARS = 1000

# The kit's BSIM-CMG cards carry four parameters that the OSDI build does not
# implement. ngspice prints a model warning for each card at load; only these
# four names are accepted, and any other model or source warning is an error.
KIT_IGNORED_PARAMETERS = {"version", "coremod", "capmod", "nseg"}

ERROR_WORDS = re.compile(
    r"error|too small|aborted|singular|not converge|no convergence|"
    r"gmin stepping failed|source stepping failed|cannot|can't|unknown",
    re.IGNORECASE)
WARNING_WORD = re.compile(r"warning", re.IGNORECASE)
UNRECOGNIZED = re.compile(r"unrecognized parameter \((\w+)\) - ignored")
FINAL_STEP   = re.compile(r"Timestep too small; time = ([-+0-9.eE]+), timestep = ([-+0-9.eE]+)")
STOP_TOLERANCE_S = 1e-15
SPICE_TIME   = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m|s)?")
SCALE        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
BENIGN = re.compile(
    r"^\s*$|^Circuit:|^Note:|^Doing analysis|^No. of Data Rows|"
    r"^Reference value|^\s*Model issue on line|^\s*\.model |"
    r"^Using SPARSE|^Simulation interrupted|^Background thread",
    re.IGNORECASE)


class NgspiceError(RuntimeError):
    """ngspice failed: names the deck, the parameters and ngspice's last message."""

    def __init__(self, what, deck="", params=None, messages=()):
        self.what     = what
        self.deck     = deck
        self.params   = dict(params or {})
        self.messages = list(messages)
        last = self.messages[-1] if self.messages else "no message"
        text = f"{what}; deck {deck or '?'}; parameters {self.params}; ngspice: {last}"
        super().__init__(text)


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name",     ctypes.c_char_p),
                ("v_type",     ctypes.c_int),
                ("v_flags",    ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length",   ctypes.c_int)]


class VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int),
                ("vecindex", ctypes.c_int),
                ("vecsa",    ctypes.c_void_p)]


SEND_CHAR   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT        = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                               ctypes.c_int, ctypes.c_void_p)
SEND_DATA   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VecValuesAll), ctypes.c_int,
                               ctypes.c_int, ctypes.c_void_p)
SEND_INIT   = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_instance = None


def library_path():
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice is not installed (no shared library named ngspice)")
    return found


class Session:
    """The process's single libngspice instance."""

    def __init__(self):
        global _instance
        if _instance is not None:
            raise RuntimeError("a process holds one libngspice session; use session()")
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes   = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype  = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype  = ctypes.POINTER(ctypes.c_char_p)

        self.messages   = []
        self.points     = 0
        self.max_points = MAX_POINTS_DEFAULT
        self.exited     = None
        self.deck_name  = ""
        self.osdi       = set()
        self.runs       = 0
        self.final_steps = 0
        self.loaded_key = None
        self._version   = None
        self._state     = threading.Condition()
        self._running   = False
        self._over      = False
        self._stamps    = None

        # callbacks kept on self so they are not collected
        self._cb = (SEND_CHAR(self._on_char), SEND_STAT(self._on_stat), EXIT(self._on_exit),
                    SEND_DATA(self._on_data), SEND_INIT(self._on_init),
                    BG_RUNNING(self._on_bg))
        self.lib.ngSpice_Init(*self._cb, None)
        _instance = self
        self.command("set num_threads=1")

    # callbacks
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.messages.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _on_data(self, values, count, ident, user):
        self.points += 1
        if self._stamps is not None:
            self._stamps.append(time.perf_counter())
        if self.points > self.max_points and not self._over:
            with self._state:
                self._over = True
                self._state.notify_all()
        return 0

    def _on_init(self, info, ident, user):
        return 0

    def _on_bg(self, not_running, ident, user):
        with self._state:
            self._running = not not_running
            self._state.notify_all()
        return 0

    # commands
    def command(self, text):
        if len(text) > MAX_COMMAND_CHARS:
            raise NgspiceError(f"command of {len(text)} characters is longer than the "
                               f"{MAX_COMMAND_CHARS} that libngspice reads whole: "
                               f"'{text[:60]} ...'", self.deck_name)
        self.messages = []
        code = self.lib.ngSpice_Command(text.encode())
        new = self.messages
        if code != 0 or self.exited is not None:
            raise NgspiceError(f"command '{text}' failed", self.deck_name, messages=new)
        return new

    def version(self):
        """Version lines of the loaded libngspice, for the cache key."""
        if self._version is None:
            lines = [line.strip("* ").strip() for line in self.command("version -f")]
            wanted = [line for line in lines
                      if "ngspice-" in line or line.startswith(("Compiled with", "Creation Date"))]
            if not any("ngspice-" in line for line in wanted):
                raise NgspiceError("libngspice printed no version", messages=lines)
            self._version = "; ".join(wanted)
        return self._version

    def load_osdi(self, path):
        path = str(path)
        if path in self.osdi:
            return
        new = self.command(f"osdi {path}")
        bad = [m for m in new if ERROR_WORDS.search(m)]
        if bad:
            raise NgspiceError(f"OSDI library {path} did not load", messages=bad)
        self.osdi.add(path)

    def load(self, lines, name="deck", key=None):
        """Parse a deck; kit model warnings of the known parameters pass, all others raise."""
        self.deck_name = name
        self.loaded_key = None
        if lines[-1].strip().lower() != ".end":
            lines = list(lines) + [".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        self.messages = []
        code = self.lib.ngSpice_Circ(array)
        new = self.messages
        problems = load_problems(new)
        if code != 0 or problems or self.exited is not None:
            raise NgspiceError("deck did not load", name, messages=problems or new)
        self.loaded_key = key
        return new

    def _plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def vectors(self, plot=None):
        plot = plot or self._plot()
        names = self.lib.ngSpice_AllVecs(plot.encode())
        out = []
        index = 0
        while names[index]:
            out.append(names[index].decode())
            index += 1
        return out

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"vector {name} is missing", self.deck_name,
                               messages=self.messages[-3:])
        length = info.contents.v_length
        data = info.contents.v_realdata
        if not data or length == 0:
            raise NgspiceError(f"vector {name} is empty", self.deck_name)
        return np.ctypeslib.as_array(data, shape=(length,)).copy()

    def op(self, params=None):
        """Operating point: every node voltage and source current of the plot."""
        check_run(self.command("op"), self.deck_name, params)
        plot = self._plot()
        values = {}
        for name in self.vectors(plot):
            if name.startswith("@"):
                continue
            values[name] = float(self.vector(f"{plot}.{name}")[0])
        self.command("destroy all")
        return values

    def tran(self, step, stop, probes, params=None, max_points=None, uic=True, profile=None):
        """Transient; returns time and probed waveforms, and whether the count limit cut it.

        step is also the largest step. A profile list, where given, receives the wall time of
        the command and of every accepted time point, in the order of the time vector.
        """
        self.max_points = max_points or MAX_POINTS_DEFAULT
        self.points = 0
        self._over = False
        self._running = True
        self._stamps = profile
        if profile is not None:
            profile.append(time.perf_counter())
        command = f"tran {step} {stop} 0 {step}" + (" uic" if uic else "")

        # Replace the list only here, before the background thread starts,
        # because _on_char appends to it from that thread during the run.
        self.messages = []
        self._start_bg(command)
        halted = False
        with self._state:
            while self._running and not self._over:
                self._state.wait()
        if self._over and self._running:
            self.lib.ngSpice_Command(b"bg_halt")
            halted = True
            with self._state:
                while self._running:
                    self._state.wait()
        self._stamps = None
        new, ended = last_step_at_stop(self.messages, seconds(stop))
        try:
            check_run(new, self.deck_name, params)
        except NgspiceError:
            self.command("destroy all")
            if halted:
                self.command("reset")
            raise
        plot = self._plot()
        result = {"time": self.vector(f"{plot}.time")}
        for probe in probes:
            result[probe] = self.vector(f"{plot}.{probe}")
        self.command("destroy all")
        if halted:
            self.command("reset")
        if ended and not result["time"][-1] >= seconds(stop) - STOP_TOLERANCE_S:
            raise NgspiceError(f"run aborted at {result['time'][-1]:.6e} s, before its stop "
                               f"{stop}", self.deck_name, params, ended)
        self.runs += 1
        self.final_steps += bool(ended)
        return result, halted

    def _start_bg(self, command):
        with self._state:
            self._running = True
        code = self.lib.ngSpice_Command(("bg_" + command).encode())
        if code != 0:
            with self._state:
                self._running = False
            raise NgspiceError(f"'{command}' did not start", self.deck_name,
                               messages=self.messages[-3:])

    def alter_pwl(self, source, points):
        # times are checked as written, because two corners can round to one printed value
        written = [(f"{t:.12e}", f"{v:.9e}") for t, v in points]
        times = [float(t) for t, _ in written]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError(f"PWL times of {source} must strictly increase: {times}")
        flat = " ".join(f"{t} {v}" for t, v in written)
        new = self.command(f"alter @{source}[pwl] = [ {flat} ]")
        problems = [line.strip() for line in new if WARNING_WORD.search(line)
                    or ERROR_WORDS.search(line)]
        if problems:
            raise NgspiceError(f"alter of {source} failed", self.deck_name, messages=problems)

    def alter(self, element, value):
        self.command(f"alter {element} = {value:.9e}")


def load_problems(messages):
    """Lines of a load that are errors or warnings other than the kit's known ones."""
    problems = []
    for line in messages:
        stripped = line.strip()
        if stripped.startswith("Circuit:"):
            continue
        match = UNRECOGNIZED.search(stripped)
        if match:
            if match.group(1).lower() not in KIT_IGNORED_PARAMETERS:
                problems.append(stripped)
            continue
        if WARNING_WORD.search(stripped) and "Model issue on line" in stripped:
            continue
        if WARNING_WORD.search(stripped) or ERROR_WORDS.search(stripped):
            problems.append(stripped)
    return problems


def seconds(text):
    """A time given to ngspice, such as 4.9174e-10 or 400p, in seconds."""
    match = SPICE_TIME.fullmatch(str(text).strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a time ngspice reads")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def last_step_at_stop(messages, stop):
    """Messages without a step-too-small abort that ngspice raised at the stop time itself, and
    the lines taken out.

    The last step of a transient can shrink to a few yoctoseconds where the accumulated time
    lands one rounding short of the stop, and ngspice then aborts a run whose window is
    complete. Such an abort is taken out only where it names the stop time; tran then checks
    that the time vector reaches the stop.
    """
    found = [line for line in messages if FINAL_STEP.search(line)]
    if len(found) != 1 or abs(float(FINAL_STEP.search(found[0]).group(1)) - stop) > STOP_TOLERANCE_S:
        return messages, []
    aborted = [line for line in messages if line.strip() == "tran simulation(s) aborted"]
    taken = found + aborted
    return [line for line in messages if line not in taken], taken


def check_run(messages, deck, params):
    problems = [m.strip() for m in messages
                if (WARNING_WORD.search(m) or ERROR_WORDS.search(m)) and not BENIGN.search(m)]
    if problems:
        raise NgspiceError("ngspice run failed", deck, params, problems)


def session():
    return _instance or Session()
