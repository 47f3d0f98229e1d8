# ------------------------------------------------------------------
# report.py : path delay gate and pessimism of each register
# ------------------------------------------------------------------
import math

from utcorr.path.timing import PathError

DELAY_BOUND_PCT = 10.0      # OpenSTA path delay against ngspice, every path
HAND_BOUND_PCT  = 10.0      # hand period against the ngspice failing period, one register
HAND_SETUP_PS   = 2.0       # its capture part against the hand setup
CLOCK_MARGIN_PS = 2.0       # data this far beyond the largest setup: the failure is the clock's
TIMINGS = {"independent": "independent", "library": "library point", "own": "own point"}


def _figure(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathError(f"{where}: figure {key} is missing or not a number ({value!r})")
    return float(value)


def delay_error_pct(ngspice_ps, sta_ps):
    """OpenSTA's path delay against ngspice's, in percent of ngspice's."""
    if not ngspice_ps > 0:
        raise PathError(f"ngspice path delay {ngspice_ps} ps is not positive")
    return 100.0 * (sta_ps - ngspice_ps) / ngspice_ps


def worst_delay(registers):
    """The register whose OpenSTA path delay lies furthest from ngspice's, first of equals."""
    if not registers:
        raise PathError("no register-to-register path was timed")
    return max(registers, key=lambda entry: abs(delay_error_pct(
        _figure(entry, "ngspice_delay_ps", entry.get("register")),
        _figure(entry, "sta_delay_ps", entry.get("register")))))


def register_lines(prefix, entry):
    """Report lines of one capturing register, and whether its path delay meets the bound."""
    register = entry.get("register")
    where = f"{prefix}.{register}"
    ngspice = _figure(entry, "ngspice_delay_ps", where)
    sta = _figure(entry, "sta_delay_ps", where)
    error = delay_error_pct(ngspice, sta)
    passed = abs(error) <= DELAY_BOUND_PCT
    failing = _figure(entry, "failing_period_ps", where)
    lines = [f"{where}.path = {entry['path']}",
             f"{where}.delay = ngspice {ngspice:.3f} ps, OpenSTA {sta:.3f} ps, error "
             f"{error:+.2f}% against {DELAY_BOUND_PCT:g}%: {'pass' if passed else 'FAIL'}",
             f"{where}.failing_period = {failing:.3f} ps in ngspice "
             f"({entry['period_runs']} runs)"]

    # minimum period and pessimism of each timing
    timings = entry.get("timings")
    if not isinstance(timings, dict) or set(timings) != set(TIMINGS):
        raise PathError(f"{where}: timings {sorted(timings or [])} are not "
                        f"{', '.join(TIMINGS)}")
    periods = {}
    for key, name in TIMINGS.items():
        timing = timings[key]
        period = _figure(timing, "minimum_period_ps", f"{where} {name}")
        periods[key] = period
        lines.append(f"{where}.{key} = {name}: setup {_figure(timing, 'setup_ps', where):.3f} "
                     f"ps, hold {_figure(timing, 'hold_ps', where):.3f} ps, slack "
                     f"{_figure(timing, 'slack_ps', where):.3f} ps, minimum period "
                     f"{period:.3f} ps, pessimism {period - failing:+.3f} ps")
        other = timing.get("worst_edge")
        if other is not None and other != timing.get("data_edge"):
            lines.append(f"{where}.{key}.worst_edge = the {other} data edge limits the {name} "
                         f"timing at {_figure(timing, 'worst_min_period_ps', where):.3f} ps, "
                         f"and ngspice times the {timing.get('data_edge')} edge")

    # what the own point removes
    margin = _figure(entry, "hold_margin_ps", where)
    library_hold = _figure(timings["library"], "hold_ps", where)
    removed = periods["library"] - periods["own"]
    if margin <= library_hold:
        lines.append(f"{where}.own_point = removes none: hold margin {margin:.3f} ps is no "
                     f"larger than the library point's hold {library_hold:.3f} ps")
    else:
        lines.append(f"{where}.own_point = removes {removed:.3f} ps of pessimism against the "
                     f"library point, at hold margin {margin:.3f} ps over the library point's "
                     f"hold {library_hold:.3f} ps")
    optimism = failing - periods["independent"]
    limit, clock_limited = limit_line(where, entry, failing, timings)
    if optimism > 0:
        cause = (", because the clock and not the data limits the failing period"
                 if clock_limited else "")
        lines.append(f"{where}.independent = optimistic by {optimism:.3f} ps{cause}")
    else:
        lines.append(f"{where}.independent = not optimistic ({-optimism:.3f} ps of pessimism)")
    lines.append(limit)
    return lines, passed


def limit_line(where, entry, failing, timings):
    """Whether the data or the clock limits the failing period.

    A failing run whose data reached the data pin sooner before the capture edge than any
    timing's setup, by more than CLOCK_MARGIN_PS, failed on the clock's high or low phase,
    which no Liberty timing here checks.
    """
    data = entry.get("failing_data_ps")
    if data is None:
        return (f"{where}.limit = data: at the failing period the data pin does not reach 50% "
                f"before the capture edge"), False
    data = _figure(entry, "failing_data_ps", where)
    margin = failing - data
    setup = max(_figure(timing, "setup_ps", where) for timing in timings.values())
    if margin > setup + CLOCK_MARGIN_PS:
        return (f"{where}.limit = clock: at the failing period the data pin reached 50% "
                f"{margin:.3f} ps before the capture edge, {margin - setup:.3f} ps more than the "
                f"largest setup {setup:.3f} ps, so the clock's high or low phase of "
                f"{failing / 2:.3f} ps fails and pessimism against it is not a setup "
                f"figure"), True
    return (f"{where}.limit = data: at the failing period the data pin reached 50% "
            f"{margin:.3f} ps before the capture edge, against the largest setup "
            f"{setup:.3f} ps"), False


def data_limited(record):
    """The first register whose failing period the data limits, or None."""
    prefix = f"{record.get('design')}.{record.get('corner')}"
    for entry in record.get("registers") or []:
        where = f"{prefix}.{entry.get('register')}"
        _, clock = limit_line(where, entry, _figure(entry, "failing_period_ps", where),
                              entry.get("timings") or {})
        if not clock:
            return entry["register"]
    return None


def hand_lines(prefix, hand):
    """The hand period of one register against its ngspice failing period, whole and in the
    part that the capture adds to the path delay.

    The whole period carries the delay error of the written tables (about 5% here) and so
    catches a factor of 2. The capture part, the failing period less the ngspice path delay
    against the hand setup, catches a swapped data edge, whose setups differ by some 10 ps.
    """
    where = f"{prefix}.hand"
    register = hand.get("register") if isinstance(hand, dict) else None
    period = _figure(hand, "hand_period_ps", where)
    failing = _figure(hand, "failing_period_ps", where)
    setup = _figure(hand, "hand_setup_ps", where)
    delay = _figure(hand, "ngspice_delay_ps", where)
    if not failing > 0:
        raise PathError(f"{where}: failing period {failing} ps is not positive")
    error = 100.0 * (period - failing) / failing
    whole = abs(error) <= HAND_BOUND_PCT
    capture = failing - delay
    part = abs(capture - setup) <= HAND_SETUP_PS
    return [f"{where} = {register}: hand period {period:.3f} ps from the measured cell delays, "
            f"ngspice failing period {failing:.3f} ps, error {error:+.2f}% against "
            f"{HAND_BOUND_PCT:g}%: {'pass' if whole else 'FAIL'}",
            f"{where}.capture = {register}: failing period less the ngspice path delay "
            f"{capture:.3f} ps, hand setup {setup:.3f} ps, difference {capture - setup:+.3f} ps "
            f"against {HAND_SETUP_PS:g} ps: {'pass' if part else 'FAIL'}"], whole and part


def gate_lines(record):
    """Every line of one corner's correlation record, and whether every gate passed."""
    prefix = f"{record.get('design')}.{record.get('corner')}"
    registers = record.get("registers")
    if not isinstance(registers, list) or not registers:
        raise PathError(f"{prefix}: the correlation record times no register")
    named = [entry.get("register") if isinstance(entry, dict) else None for entry in registers]
    timed = record.get("timed_registers")
    if not isinstance(timed, list) or sorted(named, key=str) != sorted(timed, key=str):
        raise PathError(f"{prefix}: the record holds registers {named}, and OpenSTA timed "
                        f"{timed!r}")
    pattern = record.get("pattern")
    if not isinstance(pattern, dict) or not isinstance(pattern.get("checked"), int) \
            or isinstance(pattern.get("checked"), bool) or pattern["checked"] < 1:
        raise PathError(f"{prefix}: the record holds no pattern check of the whole design "
                        f"({pattern!r})")
    lines, passed = [], True
    for entry in registers:
        more, met = register_lines(prefix, entry)
        lines += more
        passed &= met
    worst = worst_delay(registers)
    error = delay_error_pct(worst["ngspice_delay_ps"], worst["sta_delay_ps"])
    lines.append(f"{prefix}.worst_delay = {worst['register']}: error {error:+.2f}% against "
                 f"{DELAY_BOUND_PCT:g}%")
    more, met = hand_lines(prefix, record.get("hand"))
    lines += more
    passed &= met
    lines.append(f"{prefix}.path = {'pass' if passed else 'FAIL'} (path delay within "
                 f"{DELAY_BOUND_PCT:g}% on every path, hand period within {HAND_BOUND_PCT:g}% "
                 f"and its capture part within {HAND_SETUP_PS:g} ps)")
    return lines, passed
