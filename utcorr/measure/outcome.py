# ------------------------------------------------------------------
# outcome.py : run outcomes and the pass rule
# ------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

PASS         = "pass"
LATE         = "late"
NOT_CAPTURED = "not captured"
OUTCOMES     = (PASS, LATE, NOT_CAPTURED)


class UndecidedRun(RuntimeError):
    """A run cut by its point count before its outcome was known."""


@dataclass(frozen=True)
class Run:
    outcome:   str
    delay_ps:  float | None     # reference 50% to the last output crossing toward the new value
    end_v:     float | None
    simulated: bool = True      # ngspice ran for it
    cached:    bool = False     # read back from the result cache

    @property
    def passed(self):
        return self.outcome == PASS

    def payload(self):
        """What the cache stores: the measured result, not how it was obtained."""
        return {"outcome": self.outcome, "delay_ps": self.delay_ps, "end_v": self.end_v}

    @staticmethod
    def from_cache(data):
        if not isinstance(data, dict) or data.get("outcome") not in OUTCOMES:
            found = data.get("outcome") if isinstance(data, dict) else data
            raise ValueError(f"run outcome {found!r} is not one of {OUTCOMES}")
        return Run(data["outcome"], data.get("delay_ps"), data.get("end_v"),
                   simulated=False, cached=True)


def crossing_times(time, values, level, direction):
    """Interpolated times at which values pass level going up (+1) or down (-1)."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def judge_capture(time, output, reference, limit, v_old, v_new, glitch, window_end,
                  halted=False):
    """Outcome of a run in which the output must move from v_old to v_new.

    Passes when the output crosses 50% toward v_new within limit of the reference and stays past
    50% to the end of the window. Only crossings after the reference count, because a start from
    initial conditions can move the output before it.
    """
    half = (v_old + v_new) / 2
    direction = 1 if v_new > v_old else -1
    after = time >= reference
    time, output = time[after], output[after]
    if len(time) < 2:
        raise UndecidedRun("no time points after the reference edge")

    toward = crossing_times(time, output, half, direction)
    away   = crossing_times(time, output, half, -direction)
    end_v  = float(output[-1])
    last_toward = float(toward[-1]) if len(toward) else None
    delay = (last_toward - reference) * 1e12 if last_toward is not None else None

    if halted and time[-1] < window_end:
        # a cut run is decided only when it has already missed the bound without crossing
        if last_toward is None and time[-1] > reference + limit:
            return Run(LATE, None, end_v)
        raise UndecidedRun(f"run cut at {time[-1] * 1e12:.1f} ps before its window ended")

    if abs(end_v - v_old) <= glitch:
        return Run(NOT_CAPTURED, delay, end_v)

    stays = last_toward is not None and (len(away) == 0 or away[-1] < last_toward)
    settled = stays and len(toward) == 1
    if settled and last_toward - reference <= limit:
        return Run(PASS, delay, end_v)
    return Run(LATE, delay, end_v)
