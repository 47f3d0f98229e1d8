# ------------------------------------------------------------------
# stimulus.py : ramps, pulses and PWL sources
# ------------------------------------------------------------------
from dataclasses import dataclass

TIME_EPSILON = 1e-18        # s; closer breakpoints are merged
SHARE_EPSILON = 1e-9        # rounding of a sum of ramps in seconds


def full_ramp(transition, header):
    """0-to-100% ramp time of a Liberty transition value, in the transition's own unit."""
    rise_span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    fall_span = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100
    if abs(rise_span - fall_span) > 1e-9:
        raise ValueError("rise and fall slew thresholds differ; one straight ramp cannot serve both")
    if not 0 < rise_span <= 1:
        raise ValueError(f"slew thresholds give a span of {rise_span}")
    if transition <= 0:
        raise ValueError(f"transition must be positive, got {transition}")
    return transition * header.slew_derate_from_library / rise_span


@dataclass(frozen=True)
class Ramp:
    middle: float           # 50% crossing
    width:  float           # 0 to 100%

    @property
    def start(self):
        return self.middle - self.width / 2

    @property
    def end(self):
        return self.middle + self.width / 2

    def share(self, time):
        if time <= self.start:
            return 0.0
        if time >= self.end:
            return 1.0
        return (time - self.start) / self.width


def edge(middle, width, v_from, v_to, stop):
    """PWL points of one ramp held to the stop time."""
    return pulse_points([(Ramp(middle, width), 1.0)], v_from, v_to, stop)


def pulse_points(ramps, v_from, v_to, stop):
    """Sum of signed unit ramps, scaled from v_from to v_to, as strictly increasing PWL points.

    The sum is exactly piecewise linear between the ramps' corners, so those corners are the only
    breakpoints that are needed.
    """
    corners = {0.0, stop}
    for ramp, _ in ramps:
        for time in (ramp.start, ramp.end):
            if 0.0 < time < stop:
                corners.add(time)
            elif time < 0.0:
                raise ValueError(f"ramp starts before time zero ({ramp.start:.3e} s)")
    times = []
    for time in sorted(corners):
        if times and time - times[-1] < TIME_EPSILON:
            continue
        times.append(time)

    points = []
    for time in times:
        share = sum(sign * ramp.share(time) for ramp, sign in ramps)
        points.append((time, v_from + (v_to - v_from) * share))
    return points


def data_pulse(reference, setup, hold, width_lead, width_trail, v_old, v_new, stop):
    """New value from the leading edge (50% at reference - setup) to the trailing edge
    (50% at reference + hold), old value outside."""
    lead  = Ramp(reference - setup, width_lead)
    trail = Ramp(reference + hold, width_trail)
    return pulse_points([(lead, 1.0), (trail, -1.0)], v_old, v_new, stop)


def peak_share(points, v_old, v_new):
    """Greatest share of the swing toward the new value that the pulse reaches."""
    swing = v_new - v_old
    return max((v - v_old) / swing for _, v in points)


def carries_new_value(points, v_old, v_new):
    """A pulse whose sum never passes 50% of the swing carries no new value.

    A pulse that peaks at exactly 50% sums to half plus or minus a few ulp in seconds, so the
    comparison allows for that rounding.
    """
    return peak_share(points, v_old, v_new) > 0.5 + SHARE_EPSILON


def crossings(points, level):
    """Times at which a PWL waveform passes a level, with the direction (+1 up, -1 down)."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            found.append((time, 1 if v1 > v0 else -1))
    return found


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
