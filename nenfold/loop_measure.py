"""Loop measurements: phase error per reference cycle, corrections and supply power."""

import numpy


def _edges(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of times")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if numpy.any(numpy.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def phase_errors(reference_edges, fb_edges):
    """fb edge time minus reference edge time, for the fb edge nearest each reference edge (positive: fb late)."""
    reference = _edges(reference_edges, "reference_edges")
    fb = _edges(fb_edges, "fb_edges")
    nearest = fb[numpy.abs(fb[None, :] - reference[:, None]).argmin(axis=1)]
    return nearest - reference


def cycle_periods(oscillator_edges, reference_edges):
    """Mean oscillator period inside each reference cycle [edge k, edge k + 1)."""
    oscillator = _edges(oscillator_edges, "oscillator_edges")
    reference = _edges(reference_edges, "reference_edges")
    if reference.size < 2:
        raise ValueError("need two reference edges for one cycle")
    periods = []
    for start, end in zip(reference[:-1], reference[1:]):
        inside = oscillator[(oscillator >= start) & (oscillator < end)]
        if inside.size < 2:
            raise ValueError(f"fewer than two oscillator edges in the cycle from {start:.6g} s")
        periods.append(numpy.diff(inside).mean())
    return numpy.array(periods)


def judged_corrections(up, codes, periods):
    """Decisions that moved the code, with the period of the cycle before the move and of the cycle after it.

    up[k] is the retimed decision read at reference edge k + 1 (true: speed up), codes[k] the oscillator code in
    cycle k and periods[k] the mean oscillator period in cycle k. The decision read at edge k + 1 sets the code of
    cycle k + 1, so it is judged on periods[k] against periods[k + 1], where codes[k + 1] differs from codes[k].
    """
    up = numpy.asarray(up)
    codes = numpy.asarray(codes, dtype=float)
    periods = numpy.asarray(periods, dtype=float)
    if not (up.size == codes.size == periods.size) or up.size < 2:
        raise ValueError(f"up, codes and periods need one equal length of 2 or more, not {up.size}, {codes.size}, {periods.size}")
    if not (numpy.all(numpy.isfinite(codes)) and numpy.all(numpy.isfinite(periods))):
        raise ValueError("codes or periods hold a value that is not finite")
    decisions, before, after = [], [], []
    for k in range(up.size - 1):
        if codes[k + 1] != codes[k]:
            decisions.append(1 if up[k] else -1)
            before.append(periods[k])
            after.append(periods[k + 1])
    return decisions, before, after


def average_power(time, current, volts, start, stop):
    """Power delivered by a supply source over [start, stop]. ngspice gives a source's current flowing into its
    positive node from outside, so a supply that delivers power shows a negative current."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.size != current.size or time.size < 2:
        raise ValueError("time and current need one equal length of 2 or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise ValueError("time or current holds a value that is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    charge = numpy.trapezoid(current[inside], time[inside])
    return -charge / (time[inside][-1] - time[inside][0]) * volts


# CORRECTIONS ON REVERSALS

MIN_REVERSALS = 8


def _decisions(values, name="decisions"):
    array = numpy.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of +1 and -1")
    if not numpy.all(numpy.isin(array, (-1, 1))):
        raise ValueError(f"{name} must hold only +1 and -1")
    return array.astype(int)


def reversal_corrections(decisions, periods):
    """Judged reversals and the wrong ones among them.

    decisions[k] is the decision read at reference edge k + 1 (+1: speed up) and periods[k] the mean oscillator period
    of cycle k. A reversal at k (decisions[k] differs from decisions[k - 1]) turns the proportional term round, so the
    period of cycle k + 1 must move against periods[k] in the decision's direction; no move counts as wrong. A repeated
    decision moves the period only by the integral step through the modulator and is not judged.
    """
    decisions = _decisions(decisions)
    periods = numpy.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size != decisions.size:
        raise ValueError(f"{decisions.size} decisions and {periods.size} periods")
    if not numpy.all(numpy.isfinite(periods)) or numpy.any(periods <= 0):
        raise ValueError("periods must be positive and finite")
    judged = wrong = 0
    signs = set()
    for k in range(1, decisions.size - 1):
        if decisions[k] == decisions[k - 1]:
            continue
        judged += 1
        signs.add(int(decisions[k]))
        if numpy.sign(periods[k] - periods[k + 1]) != decisions[k]:
            wrong += 1
    return judged, wrong, len(signs) == 2


# LIMIT CYCLE

DRIFT_LIMIT = 0.2e-12                           # mean phase drift a reference cycle inside a DJ window


def limit_cycle_dj(clock_edges, period, phase_errors, decisions, pattern):
    """Peak-to-peak TIE of clock_edges against the fixed period, with the window's drift and decision signs.

    phase_errors (fb minus reference, one a reference cycle) and decisions belong to the same window, which holds at
    least one whole limit-cycle pattern of the given length and one cycle more. The phase comes back to the same
    point of the pattern after a whole pattern, so the drift is the mean of (e[k + pattern] - e[k]) / pattern.
    Returns (dj, drift, both_signs)."""
    edges = _edges(clock_edges, "clock_edges")
    if edges.size < 3:
        raise ValueError("need three clock edges for a TIE")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    counts = numpy.round(numpy.diff(edges) / period)
    if numpy.any(counts != 1):
        raise ValueError("clock edges are not one period apart: an edge is missing or doubled")
    if isinstance(pattern, bool) or not isinstance(pattern, (int, numpy.integer)) or pattern < 1:
        raise ValueError(f"pattern must be a positive integer, got {pattern!r}")
    errors = numpy.asarray(phase_errors, dtype=float)
    if errors.ndim != 1 or errors.size < pattern + 1 or not numpy.all(numpy.isfinite(errors)):
        raise ValueError(f"need {pattern + 1} or more finite phase errors for a pattern of {pattern} cycles")
    decisions = _decisions(decisions)
    tie = edges - period * numpy.arange(edges.size)
    drift = numpy.mean(errors[pattern:] - errors[:-pattern]) / pattern
    return float(numpy.ptp(tie)), float(drift), bool(numpy.any(decisions > 0) and numpy.any(decisions < 0))


def settled_lock(flag_high, phase_errors, decisions, bound, cycles=32):
    """1 when over the last cycles reference cycles the lock flag is high on every cycle, the phase error stays
    within a peak-to-peak bound, and decisions of both signs appear; else 0. Each list holds one value a cycle."""
    flag = numpy.asarray(flag_high)
    errors = numpy.asarray(phase_errors, dtype=float)
    decisions = _decisions(decisions)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < 2:
        raise ValueError(f"cycles must be an integer of 2 or more, got {cycles!r}")
    if not (flag.size == errors.size == decisions.size) or flag.ndim != 1:
        raise ValueError(f"{flag.size} flags, {errors.size} phase errors and {decisions.size} decisions")
    if flag.size < cycles:
        raise ValueError(f"{flag.size} cycles cannot show the last {cycles}")
    if not numpy.all(numpy.isfinite(errors)):
        raise ValueError("a phase error is not finite")
    if not bound > 0:
        raise ValueError(f"bound must be positive, got {bound}")
    flag, errors, decisions = flag[-cycles:].astype(bool), errors[-cycles:], decisions[-cycles:]
    both = numpy.any(decisions > 0) and numpy.any(decisions < 0)
    return int(bool(flag.all() and numpy.ptp(errors) <= bound and both))
