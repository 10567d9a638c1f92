import math

import numpy

from nenfold import measure


def _times(name, values, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a list of at least {minimum} values")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if numpy.any(numpy.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly ascending")
    return array


def _levels(low, high):
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise ValueError(f"low level {low} is not below high level {high}")


# COUNTS

def ratio_errors(edge_times, marker_times, ratio, start, periods):
    """Divider periods after start whose input edge count is not ratio. A period that never came counts as an error.

    Edges and markers must come from the same record.
    """
    edges = _times("edge times", edge_times)
    markers = _times("marker times", marker_times, 0)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    if not math.isfinite(start) or edges[0] > start or edges[-1] <= start:
        raise ValueError(f"input edges do not cover the start of the count at {start}")

    markers = markers[markers >= start]
    found = max(markers.size - 1, 0)
    errors = measure.count_errors(edges, markers, ratio) if found else 0
    return errors + max(periods - found, 0)


def worst_count(counts, expected):
    """The count farthest from expected. The first one wins a tie."""
    values = numpy.asarray(counts, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no counts")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values != numpy.round(values)) or numpy.any(values < 0):
        raise ValueError("counts must be non-negative integers")
    return int(values[numpy.argmax(numpy.abs(values - expected))])


def highest_passing(frequencies, passed):
    """Highest frequency, in ascending order, below which every one passed. 0 when the lowest failed."""
    values = _times("frequencies", frequencies)
    if len(passed) != values.size or any(not isinstance(result, (bool, numpy.bool_)) for result in passed):
        raise ValueError(f"need one True or False for each of {values.size} frequencies")
    best = 0.0
    for frequency, result in zip(values, passed):
        if not result:
            break
        best = float(frequency)
    return best


def lowest_passing(frequencies, passed):
    """Lowest frequency, in ascending order, above which every one passed. 0 when the highest failed."""
    values = _times("frequencies", frequencies)
    if len(passed) != values.size or any(not isinstance(result, (bool, numpy.bool_)) for result in passed):
        raise ValueError(f"need one True or False for each of {values.size} frequencies")
    best = 0.0
    for frequency, result in zip(values[::-1], list(passed)[::-1]):
        if not result:
            break
        best = float(frequency)
    return best


# EDGES

def edge_delay(cause_times, effect_times):
    """Delay of each effect edge after the latest cause edge before it."""
    causes = _times("cause times", cause_times)
    effects = _times("effect times", effect_times)
    index = numpy.searchsorted(causes, effects, side="right") - 1
    if numpy.any(index < 0):
        raise ValueError("an effect edge comes before every cause edge")
    return effects - causes[index]


def transition_times(t, v, low, high, edge="rise"):
    """Time from low to high (rise) or from high to low (fall) of every edge that completes."""
    _levels(low, high)
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, last, edge)
    ends = ends[ends > starts[0]] if starts.size else ends
    if ends.size == 0:
        raise ValueError(f"no complete {edge} edge between {low} and {high}")
    return edge_delay(starts, ends)


def runt_pulses(t, v, low, high):
    """Pulses that rise through low and fall back through it without reaching high."""
    _levels(low, high)
    rises = measure.crossings(t, v, low, "rise")
    falls = measure.crossings(t, v, low, "fall")
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    runts = 0
    for rise in rises:
        later = falls[falls > rise]
        if later.size and not numpy.any(v[(t > rise) & (t < later[0])] >= high):
            runts += 1
    return runts


# SUPPLY

def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]. ngspice gives a source that delivers power a negative current."""
    t = numpy.asarray(t, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("time and current must be equal lists of at least 2 samples")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(current))) or numpy.any(numpy.diff(t) < 0):
        raise ValueError("time or current holds NaN, or time runs backwards")
    if not (math.isfinite(vdd) and t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start} to {stop} is not inside the record")

    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, t, current)], current[inside], [numpy.interp(stop, t, current)]))
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times))
    return -vdd * charge / (stop - start)
