# ------------------------------------------------------------------
# timeline.py : store pulse, reference edge and window of a run
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

NOMINAL_WINDOW_PS = 280.0    # past the reference where a run has no pushout bound yet
STOP_GRID         = 100      # stop times on whole hundredths of a ps


@dataclass(frozen=True)
class Timeline:
    name:           str
    preset_ps:      float | None    # middle of the data ramp to its old value; None where the
                                    # operating point is solved with the data at its old value
    store_ramp_ps:  float           # width of the preset and store ramps
    store_rise_ps:  float           # middle of the store pulse's leading clock ramp
    store_fall_ps:  float           # middle of its trailing clock ramp
    store_end_ps:   float           # no bench ramp starts before this
    settle_ps:      float           # from the store end to the earliest ramp of a run
    after_ps:       float           # window past the later of the bound and the trailing edge
    earliest:       bool            # each run's earliest ramp starts at store end plus settle

    def __post_init__(self):
        ramp = self.store_ramp_ps / 2
        preset = self.preset_ps if self.preset_ps is not None else ramp
        if not (0 < self.store_rise_ps - ramp and preset - ramp >= 0
                and preset + ramp <= self.store_rise_ps - ramp
                and self.store_rise_ps + ramp <= self.store_fall_ps - ramp
                and self.store_fall_ps + ramp <= self.store_end_ps):
            raise ValueError(f"timeline {self.name}: preset, store pulse and store end overlap")
        if self.settle_ps < 0 or self.after_ps < 0:
            raise ValueError(f"timeline {self.name}: settle and window must not be negative")

    @property
    def store_high_ps(self):
        """Time the store clock stays at its full level."""
        return self.store_fall_ps - self.store_rise_ps - self.store_ramp_ps

    @property
    def first_ramp_ps(self):
        """Earliest start of any ramp of the bench."""
        return self.store_end_ps + self.settle_ps


@dataclass(frozen=True)
class Placement:
    reference: float         # middle of the reference clock ramp, ps
    stop:      float         # end of the window, ps
    trailing:  bool          # the data's trailing edge lies inside the window


# First landing: the data ramps to its old value before the store pulse, the reference sits G
# after the store pulse in every run of a slew pair, and the window runs the bound twice past the
# later of the bound and the trailing edge.
FIRST = Timeline("first", preset_ps=40.0, store_ramp_ps=50.0, store_rise_ps=120.0,
                 store_fall_ps=300.0, store_end_ps=440.0, settle_ps=20.0, after_ps=20.0,
                 earliest=False)

# As FIRST from an operating point with the data at its old value. The first landing's data ramp
# left a node of the master's input stage relaxing for nanoseconds, which moved the falling
# data edge's s_ind by up to 0.24 ps against this start (reports/transient.txt).
FIRST_DC = replace(FIRST, name="first_dc", preset_ps=None)

# The earliest ramp where FIRST's reference side begins, and a window that ends a settle time
# past the later of the bound and the trailing edge, with FIRST's store pulse.
WINDOW = replace(FIRST_DC, name="window", after_ps=60.0, earliest=True)

# A store pulse whose clock is high for twice the least time that stores the old value at ss,
# and the earliest ramp a settle time after it. At ss the falling data edge's s_ind at 40/40 ps
# still rises with the settle time up to about 200 ps (0.50 ps at 60 ps, 0.98 ps from 200 ps).
SHORT = Timeline("short", preset_ps=None, store_ramp_ps=20.0, store_rise_ps=45.0,
                 store_fall_ps=185.0, store_end_ps=195.0, settle_ps=200.0, after_ps=60.0,
                 earliest=True)

TIMELINES = {timeline.name: timeline for timeline in (FIRST, FIRST_DC, WINDOW, SHORT)}


def place(timeline, setup, hold, data_width, clock_width, limit, generous):
    """Reference time, stop time and trailing edge of one run at (setup, hold), all in ps.

    The hold of the generous skew places the trailing edge past the window, where it cannot
    move the output. A limit of infinity is a run with no bound yet (the t0 run), whose window
    is NOMINAL_WINDOW_PS.
    """
    bound = limit if math.isfinite(limit) else NOMINAL_WINDOW_PS
    if not timeline.earliest:
        reference = (timeline.store_end_ps + timeline.settle_ps
                     + max(generous + data_width / 2, clock_width / 2))
        stop = reference + max(hold + data_width / 2, bound) + bound + timeline.after_ps
        return Placement(reference, whole(stop), True)

    trailing = hold < generous
    reference = timeline.first_ramp_ps + max(setup + data_width / 2, clock_width / 2)
    later = max(bound, hold + data_width / 2) if trailing else bound
    return Placement(reference, whole(reference + later + timeline.after_ps), trailing)


def whole(stop_ps):
    """A stop time that the tran command and the sources' last breakpoint spell alike.

    The command prints the stop to six digits in seconds and the PWL to twelve, and a last
    breakpoint a few attoseconds before the stop made ngspice abort with a step too small.
    """
    return math.ceil(stop_ps * STOP_GRID) / STOP_GRID
