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
