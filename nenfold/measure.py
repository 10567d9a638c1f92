import math

import numpy

EDGES = ("rise", "fall")
SENSES = ("max", "min")


# INPUT CHECKS

def _series(name, values, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _ascending(name, array, strict=False):
    steps = numpy.diff(array)
    if numpy.any(steps <= 0) if strict else numpy.any(steps < 0):
        raise ValueError(f"{name} is not in ascending order")


def _waveform(t, v):
    t = _series("time", t, 2)
    v = _series("voltage", v, 2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but voltage has {v.size}")
    _ascending("time", t)
    return t, v


def _window(times, start, stop):
    low = -math.inf if start is None else _number("start", start)
    high = math.inf if stop is None else _number("stop", stop)
    if low >= high:
        raise ValueError(f"empty window from {start} to {stop}")
    return times[(times >= low) & (times <= high)]


def _wrap(degrees):
    """Wrap to (-180, 180]."""
    return 180.0 - numpy.mod(180.0 - numpy.asarray(degrees, dtype=float), 360.0)


def _phases(lags_deg):
    lags = _series("lags", lags_deg)
    if lags.size != 8:
        raise ValueError(f"expected 8 phase lags, got {lags.size}")
    return lags


# EDGES AND PERIODS

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level in the given direction."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _number("level", level)

    # A sample exactly at level belongs to neither side, so a touch without a crossing is not an edge
    # and an edge through such a sample is counted once.
    side = numpy.sign(v - level)
    index = numpy.flatnonzero(side)
    if index.size < 2:
        return numpy.empty(0)
    before, after = index[:-1], index[1:]
    wanted = (side[before] < 0) & (side[after] > 0) if edge == "rise" else (side[before] > 0) & (side[after] < 0)
    first = before[wanted]
    second = first + 1

    # Interpolate on the first interval; it ends on the level sample if there is one.
    fraction = (level - v[first]) / (v[second] - v[first])
    return t[first] + fraction * (t[second] - t[first])


def periods(t, v, level, start=None, stop=None):
    """Intervals between successive rising crossings inside the window."""
    edges = _window(crossings(t, v, level, "rise"), start, stop)
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level} in the window, need at least 2")
    return numpy.diff(edges)


def frequency(t, v, level, start=None, stop=None):
    """Reciprocal of the mean period of rising crossings inside the window."""
    edges = _window(crossings(t, v, level, "rise"), start, stop)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level} in the window, need at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE

def phase_lag_deg(t, reference, signal, level, start=None, stop=None):
    """Mean delay of signal's rising edges after reference's, in degrees of the local reference period, in [0, 360)."""
    t, reference = _waveform(t, reference)
    _, signal = _waveform(t, signal)
    marks = _window(crossings(t, reference, level, "rise"), start, stop)
    if marks.size < 2:
        raise ValueError(f"{marks.size} reference edges in the window, need at least 2")
    edges = crossings(t, signal, level, "rise")
    edges = edges[(edges >= marks[0]) & (edges < marks[-1])]
    if edges.size == 0:
        raise ValueError("no signal edge between the reference edges of the window")

    cycle = numpy.searchsorted(marks, edges, side="right") - 1
    lags = 360.0 * (edges - marks[cycle]) / (marks[cycle + 1] - marks[cycle])

    # Average around the first lag so that lags on both sides of 0 degrees do not average to 180.
    spread = _wrap(lags - lags[0])
    lag = float(numpy.mod(lags[0] + spread.mean(), 360.0))
    return 0.0 if lag >= 360.0 else lag


def spacing_error_deg(lags_deg):
    """Largest deviation from 45 degrees of the eight adjacent intervals, P7 to P0 included."""
    lags = _phases(lags_deg)
    intervals = numpy.mod(numpy.diff(numpy.append(lags, lags[0] + 360.0)), 360.0)
    return float(numpy.max(numpy.abs(intervals - 45.0)))


def tap_intervals_deg(t, taps, level, start=None, stop=None):
    """Mean interval from each tap's rising edge to the next tap's, in degrees of the mean period, with that period.

    taps are the eight ring phases in order. The rising edges of all eight, merged, must follow the tap order, and
    a window just over one period (nine edges) is enough, where a lag from one reference tap needs two periods.
    """
    taps = list(taps)
    if len(taps) != 8:
        raise ValueError(f"expected 8 taps, got {len(taps)}")
    marks = []
    for index, signal in enumerate(taps):
        _, signal = _waveform(t, signal)
        edges = _window(crossings(t, signal, level, "rise"), start, stop)
        marks += [(edge, index) for edge in edges]
    marks.sort()
    if len(marks) < 9:
        raise ValueError(f"{len(marks)} tap edges in the window, need at least 9")
    times = numpy.array([edge for edge, _ in marks])
    order = numpy.array([index for _, index in marks])
    if numpy.any(numpy.mod(numpy.diff(order), 8) != 1):
        raise ValueError("tap edges do not follow the tap order")

    period = float(numpy.mean(times[8:] - times[:-8]))
    intervals = 360.0 * numpy.diff(times) / period
    means = [float(numpy.mean(intervals[order[:-1] == index])) for index in range(8)]
    return means, period


def tap_frequency(t, taps, level, start=None, stop=None):
    """Frequency from the rising edges of the eight taps in the window, by a least-squares fit of one period with
    an offset for each tap.

    The merged edges must follow the tap order. Each tap's offset is its own, so a tap's threshold offset moves no
    figure, and every edge in the window counts, where a first-to-last-edge period uses two.
    """
    taps = list(taps)
    if len(taps) != 8:
        raise ValueError(f"expected 8 taps, got {len(taps)}")
    marks = []
    for index, signal in enumerate(taps):
        _, signal = _waveform(t, signal)
        edges = _window(crossings(t, signal, level, "rise"), start, stop)
        marks += [(edge, index) for edge in edges]
    marks.sort()
    if len(marks) < 9:
        raise ValueError(f"{len(marks)} tap edges in the window, need at least 9")
    times = numpy.array([edge for edge, _ in marks])
    order = numpy.array([index for _, index in marks])
    if numpy.any(numpy.mod(numpy.diff(order), 8) != 1):
        raise ValueError("tap edges do not follow the tap order")

    # Edge m of the merged train is cycle (first + m) // 8 of its tap.
    cycle = (order[0] + numpy.arange(times.size)) // 8
    spread = 0.0
    product = 0.0
    for index in range(8):
        mine = order == index
        if numpy.count_nonzero(mine) < 2:
            continue
        k = cycle[mine] - cycle[mine].mean()
        spread += float(numpy.sum(k * k))
        product += float(numpy.sum(k * (times[mine] - times[mine].mean())))
    if product <= 0:
        raise ValueError("tap edges give no positive period")
    return spread / product


def carry_step_lsb(f_zero, f_below, f_above, f_full, full=63):
    """Frequency step from fine code full // 2 to full // 2 + 1, in LSB of the mean fine slope from 0 to full."""
    values = [_number(name, value) for name, value in
              (("f_zero", f_zero), ("f_below", f_below), ("f_above", f_above), ("f_full", f_full))]
    if min(values) <= 0:
        raise ValueError(f"frequencies must be positive: {values}")
    if isinstance(full, bool) or not isinstance(full, (int, numpy.integer)) or full < 2:
        raise ValueError(f"full must be an integer of at least 2, got {full!r}")
    f_zero, f_below, f_above, f_full = values
    if f_full <= f_zero:
        raise ValueError(f"the fine code does not raise the frequency: {f_zero} at 0, {f_full} at {full}")
    return (f_above - f_below) / ((f_full - f_zero) / full)


def alternating_step(centres, values, upper, drift_order=2):
    """Step between two codes measured in alternating slots (ABBA or ABBA ABBA), with a polynomial drift in time of
    the given order removed.

    Returns the step (upper minus lower code) and its standard error from the fit residual. When the slots are evenly
    spaced in an order symmetric about its centre (ABBA ABBA), an odd term of the next order (a cubic drift under a
    quadratic fit) does not move the step either.
    """
    if isinstance(drift_order, bool) or not isinstance(drift_order, (int, numpy.integer)) or drift_order < 0:
        raise ValueError(f"drift_order must be a non-negative integer, got {drift_order!r}")
    needed = drift_order + 3
    centres = _series("slot centres", centres, needed)
    values = _series("slot values", values, needed)
    flags = _series("upper flags", upper, needed)
    if not centres.size == values.size == flags.size:
        raise ValueError(f"lengths differ: {centres.size} centres, {values.size} values, {flags.size} flags")
    _ascending("slot centres", centres, strict=True)
    if not numpy.all((flags == 0) | (flags == 1)) or flags.min() == flags.max():
        raise ValueError("upper flags must be 0 or 1, with both present")
    scale = centres - centres.mean()
    scale /= numpy.max(numpy.abs(scale))
    design = numpy.column_stack([scale ** power for power in range(drift_order + 1)] + [flags])

    # An order such as AAABB leaves the step to be told from the drift by its curvature alone. Refuse any order
    # whose step is more than twice as uncertain as a plain difference of means with no drift.
    if numpy.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the order of the slots does not separate the step from the drift")
    inflation = numpy.linalg.inv(design.T @ design)[-1, -1] / (4.0 / values.size)
    if inflation > 2.0:
        raise ValueError(f"the order of the slots leaves the step {inflation:.1f} times as uncertain as it must be")
    coefficients, _, _, _ = numpy.linalg.lstsq(design, values, rcond=None)
    residual = values - design @ coefficients
    freedom = values.size - design.shape[1]
    variance = float(residual @ residual) / freedom
    error = math.sqrt(variance * numpy.linalg.inv(design.T @ design)[-1, -1])
    return float(coefficients[-1]), error


def spacing_error_of_intervals(intervals_deg):
    """Largest deviation from 45 degrees of eight adjacent intervals."""
    intervals = _series("intervals", intervals_deg)
    if intervals.size != 8:
        raise ValueError(f"expected 8 intervals, got {intervals.size}")
    return float(numpy.max(numpy.abs(intervals - 45.0)))


def lag_error_deg(lags_deg):
    """Largest deviation of each phase from its ideal lag of 45 j degrees."""
    lags = _phases(lags_deg)
    return float(numpy.max(numpy.abs(_wrap(lags - 45.0 * numpy.arange(8)))))


# TUNING RANGE AND SEEDS

def band_overlap_pct(bands):
    """Least overlap of adjacent bands, in percent of the narrower one; negative for a gap."""
    try:
        table = numpy.asarray(bands, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bands are not numeric pairs: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"bands must be (f_low, f_high) pairs, got shape {table.shape}")
    if table.shape[0] < 2:
        raise ValueError(f"{table.shape[0]} bands, need at least 2")
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError("bands contain NaN or infinite values")
    low, high = table[:, 0], table[:, 1]
    if numpy.any(low >= high):
        raise ValueError(f"band {int(numpy.argmax(low >= high))} has f_low >= f_high")

    overlap = numpy.minimum(high[:-1], high[1:]) - numpy.maximum(low[:-1], low[1:])
    narrower = numpy.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(numpy.min(100.0 * overlap / narrower))


def worst_of_seeds(values, sense="max"):
    """Worst seed or mean plus three sample sigma, whichever is worse."""
    if sense not in SENSES:
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    samples = _series("seed values", values, 2)
    sigma = samples.std(ddof=1)
    if sense == "max":
        return float(max(samples.max(), samples.mean() + 3.0 * sigma))
    return float(min(samples.min(), samples.mean() - 3.0 * sigma))


# JITTER

def tie_pp(edge_times, period=None):
    """Peak-to-peak time interval error against a fitted ideal clock, or one of the given period."""
    edges = _series("edge times", edge_times, 3)
    _ascending("edge times", edges, strict=True)
    index = numpy.arange(edges.size, dtype=float)
    if period is None:
        slope, offset = numpy.polyfit(index, edges, 1)
        error = edges - (slope * index + offset)
    else:
        period = _number("period", period)
        if period <= 0:
            raise ValueError(f"period must be positive, got {period}")
        error = edges - period * index
        error -= error.mean()
    return float(numpy.ptp(error))


# DIVIDER COUNTS

def count_per_period(edge_times, marker_times):
    """Number of edges in each interval [marker(k), marker(k+1))."""
    edges = _series("edge times", edge_times)
    markers = _series("marker times", marker_times, 2)
    _ascending("edge times", edges)
    _ascending("marker times", markers, strict=True)
    positions = numpy.searchsorted(edges, markers, side="left")
    return [int(count) for count in numpy.diff(positions)]


def count_errors(edge_times, marker_times, expected):
    """Number of marker intervals whose edge count differs from expected."""
    if isinstance(expected, bool) or not isinstance(expected, (int, numpy.integer)) or expected < 0:
        raise ValueError(f"expected must be a non-negative integer, got {expected!r}")
    return sum(count != expected for count in count_per_period(edge_times, marker_times))


# LOOP BEHAVIOUR

def wrong_corrections(decisions, periods_before, periods_after):
    """Number of decisions followed by a period change of the wrong sign (+1 must shorten the period)."""
    decisions = _series("decisions", decisions)
    before = _series("periods before", periods_before)
    after = _series("periods after", periods_after)
    if not decisions.size == before.size == after.size:
        raise ValueError(f"lengths differ: {decisions.size} decisions, {before.size} and {after.size} periods")
    if not numpy.all(numpy.abs(decisions) == 1):
        raise ValueError("decisions must be +1 or -1")
    change = numpy.sign(after - before)
    return int(numpy.count_nonzero(change == decisions))


def lock_held(flag_times, flag_values, reference_edges, hold_cycles=32, level=0.35):  # level splits 0/1 and 0-0.7 V flags
    """(1, first high cycle) when the flag rose and stayed high for hold_cycles reference edges to the end, else (0, None)."""
    times, values = _waveform(flag_times, flag_values)
    edges = _series("reference edges", reference_edges, 2)
    _ascending("reference edges", edges, strict=True)
    if isinstance(hold_cycles, bool) or not isinstance(hold_cycles, (int, numpy.integer)) or hold_cycles < 1:
        raise ValueError(f"hold_cycles must be a positive integer, got {hold_cycles!r}")
    if edges.size <= hold_cycles:
        raise ValueError(f"{edges.size} reference edges cannot show a hold of {hold_cycles} cycles")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise ValueError("reference edges reach outside the flag record")
    level = _number("level", level)

    high = numpy.interp(edges, times, values) >= level
    low_cycles = numpy.flatnonzero(~high)

    # A flag that is high from the first edge never rose, which points at a reset fault rather than a lock.
    if not high[-1] or low_cycles.size == 0:
        return 0, None
    first = int(low_cycles[-1] + 1)
    if edges.size - first < hold_cycles:
        return 0, None
    return 1, first


# PHASE KICKS AT CODE CHANGES

def slot_kicks(edges, windows, switches, codes):
    """Shift of a clock's edges at each code change against a ring that takes the new code's settled period at the
    change itself, in seconds, positive when the edges come later. Returns the shifts, the two settled periods (of
    code 0 and code 1) and the rms residual of the fit.

    edges are every rising edge of the clock in order, none missing. windows holds one (start, stop) span of settled
    edges for each slot in time order, switches the moment of each change from slot k to k + 1, which lies between
    their windows, and codes the code of each slot, 0 or 1. The two settled periods, a drift shared by both that is
    linear in time, and an offset for each slot come from one least-squares fit of the settled edges.
    """
    edges = _series("edges", edges, 3)
    _ascending("edges", edges, strict=True)
    try:
        spans = numpy.asarray(windows, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"windows are not numeric pairs: {error}") from None
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] < 3:
        raise ValueError(f"windows must be three or more (start, stop) pairs, got shape {spans.shape}")
    if not numpy.all(numpy.isfinite(spans)) or numpy.any(spans[:, 0] >= spans[:, 1]):
        raise ValueError("a window is empty or not finite")
    switches = _series("switches", switches)
    if switches.size != spans.shape[0] - 1:
        raise ValueError(f"{switches.size} switches for {spans.shape[0]} slots")
    if numpy.any(switches < spans[:-1, 1]) or numpy.any(switches > spans[1:, 0]):
        raise ValueError("a switch does not lie between the windows of its two slots")
    codes = _series("codes", codes)
    if codes.size != spans.shape[0] or not numpy.all((codes == 0) | (codes == 1)) or codes.min() == codes.max():
        raise ValueError("codes must mark each slot 0 or 1, with both present")
    codes = codes.astype(int)

    # One edge a period from the first window to the last: a missing or doubled edge would move every later slot
    # by a period. Edges outside, the ring's start among them, are not used.
    edges = edges[(edges >= spans[0, 0]) & (edges <= spans[-1, 1])]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges from the first window to the last, need at least 3")
    steps = numpy.diff(edges)
    typical = numpy.median(steps)
    if steps.max() > 1.5 * typical or steps.min() < 0.5 * typical:
        raise ValueError("the edges are not one a period: one is missing or doubled")

    index = numpy.arange(edges.size, dtype=float)
    chosen = [(edges >= start) & (edges <= stop) for start, stop in spans]
    if any(not numpy.any(inside) for inside in chosen):
        raise ValueError(f"slot {[numpy.any(inside) for inside in chosen].index(False)} has no edge in its window")
    centre_index = numpy.array([index[inside].mean() for inside in chosen])
    centre_time = numpy.array([edges[inside].mean() for inside in chosen])
    middle = float(numpy.mean(edges[numpy.any(chosen, axis=0)]))

    # Unknowns: the offset of each slot at its centre, the two periods and the drift of the period per second.
    slots = spans.shape[0]
    rows, values = [], []
    for slot, inside in enumerate(chosen):
        for number in numpy.flatnonzero(inside):
            row = numpy.zeros(slots + 3)
            row[slot] = 1.0
            row[slots + codes[slot]] = index[number] - centre_index[slot]
            row[slots + 2] = (index[number] - centre_index[slot]) * (centre_time[slot] - middle)
            rows.append(row)
            values.append(edges[number])
    design, values = numpy.array(rows), numpy.array(values)
    if design.shape[0] <= design.shape[1] or numpy.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the windows do not hold enough edges to separate both periods from the drift")
    solution, _, _, _ = numpy.linalg.lstsq(design, values, rcond=None)
    offsets, periods, drift = solution[:slots], solution[slots:slots + 2], solution[slots + 2]
    residual = float(numpy.sqrt(numpy.mean((values - design @ solution) ** 2)))

    def period(code, moment):
        return periods[code] + drift * (moment - middle)

    # The instant ring keeps the phase of the slot before at the switch and runs at the new period from there.
    shifts = []
    for slot, switch in enumerate(switches):
        before, after = codes[slot], codes[slot + 1]
        phase = centre_index[slot] + (switch - offsets[slot]) / period(before, (centre_time[slot] + switch) / 2)
        ideal = switch + (centre_index[slot + 1] - phase) * period(after, (switch + centre_time[slot + 1]) / 2)
        shifts.append(offsets[slot + 1] - ideal)
    return numpy.array(shifts), (float(periods[0]), float(periods[1])), residual
