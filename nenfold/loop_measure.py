"""Loop measurements: phase error per reference cycle, corrections and supply power."""

import math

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
MIN_WINDOW_REVERSALS = 3


def reversals(decisions):
    """Number of decisions that differ from the one before."""
    decisions = _decisions(decisions)
    return int(numpy.count_nonzero(decisions[1:] != decisions[:-1]))


def pattern_drift(phase_errors, pattern):
    """Mean phase change a reference cycle over whole patterns: the mean of (e[k + pattern] - e[k]) / pattern over
    every k of the trace. A limit cycle comes back to the same point after a whole pattern, so a trace in its limit
    cycle has no drift."""
    if isinstance(pattern, bool) or not isinstance(pattern, (int, numpy.integer)) or pattern < 1:
        raise ValueError(f"pattern must be a positive integer, got {pattern!r}")
    errors = numpy.asarray(phase_errors, dtype=float)
    if errors.ndim != 1 or errors.size < pattern + 1 or not numpy.all(numpy.isfinite(errors)):
        raise ValueError(f"need {pattern + 1} or more finite phase errors for a pattern of {pattern} cycles")
    return float(numpy.mean(errors[pattern:] - errors[:-pattern]) / pattern)


def limit_cycle_dj(clock_edges, period, phase_errors, decisions, pattern):
    """Peak-to-peak TIE of clock_edges against the fixed period over a window in the limit cycle.

    phase_errors (fb minus reference, one a reference cycle) and decisions (the detector's decision on each of those
    fb edges) cover the window, which must hold at least one whole pattern of the given length, at least
    MIN_WINDOW_REVERSALS reversals with decisions of both signs, and a drift over whole patterns under DRIFT_LIMIT.
    A window that does not is refused with ValueError, since its TIE would hold a slew and not the limit cycle.
    Returns (dj, drift)."""
    edges = _edges(clock_edges, "clock_edges")
    if edges.size < 3:
        raise ValueError("need three clock edges for a TIE")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    counts = numpy.round(numpy.diff(edges) / period)
    if numpy.any(counts != 1):
        raise ValueError("clock edges are not one period apart: an edge is missing or doubled")
    drift = pattern_drift(phase_errors, pattern)
    decisions = _decisions(decisions)
    if decisions.size != len(phase_errors):
        raise ValueError(f"{decisions.size} decisions for {len(phase_errors)} phase errors")
    found = reversals(decisions)
    if found < MIN_WINDOW_REVERSALS or not (numpy.any(decisions > 0) and numpy.any(decisions < 0)):
        raise ValueError(f"the window holds {found} reversals, fewer than {MIN_WINDOW_REVERSALS} or of one sign")
    if abs(drift) >= DRIFT_LIMIT:
        raise ValueError(f"the window drifts {drift * 1e12:+.3f} ps a cycle over whole patterns")
    tie = edges - period * numpy.arange(edges.size)
    return float(numpy.ptp(tie)), drift


# DETECTOR THRESHOLD SEEN IN A RUN

def threshold_seen(phase_errors, decisions):
    """The detector's threshold from each side, as a run's own decisions bracket it.

    decisions[k] is the decision on the fb edge of phase_errors[k] (+1: fb late). A decision after a -1 either stays
    at -1, so its phase error lies below the threshold approached from the early side, or flips to +1, so it lies at
    or above it; after a +1 likewise from the late side. Returns {"from_early": (low, high), "from_late": (low,
    high)}, each bound None where no cycle sets it, and low > high where the cycles disagree."""
    errors = numpy.asarray(phase_errors, dtype=float)
    decisions = _decisions(decisions)
    if errors.ndim != 1 or errors.size != decisions.size or errors.size < 2:
        raise ValueError(f"need equal lists of 2 or more phase errors and decisions, not {errors.size} and "
                         f"{decisions.size}")
    if not numpy.all(numpy.isfinite(errors)):
        raise ValueError("a phase error is not finite")
    found = {}
    for side, before in (("from_early", -1), ("from_late", 1)):
        after = numpy.flatnonzero(decisions[:-1] == before) + 1
        below = errors[after][decisions[after] < 0]
        above = errors[after][decisions[after] > 0]
        found[side] = (float(below.max()) if below.size else None, float(above.min()) if above.size else None)
    return found


def bracket_middle(bracket):
    """Middle of a (low, high) bracket, or None when either end is missing."""
    low, high = bracket
    return None if low is None or high is None else (low + high) / 2


# COUNTS PER REFERENCE CYCLE

def reference_cycle_counts(oscillator_edges, reference_edges):
    """Oscillator edges in each reference cycle, with every window moved so that its boundaries lie half an
    oscillator period from the oscillator edges.

    The mean oscillator period T and the edges' circular mean phase about the reference edges place the window of
    cycle k at [r_k + s, r_(k+1) + s), s = T / 2 - phase. In lock no edge comes near a boundary, and an oscillator
    that gains or loses an edge against N reference cycles shows it in the count of some cycle."""
    oscillator = _edges(oscillator_edges, "oscillator_edges")
    reference = _edges(reference_edges, "reference_edges")
    if reference.size < 2:
        raise ValueError("need two reference edges for one cycle")
    if oscillator.size < 3:
        raise ValueError("need three oscillator edges for a period")
    period = float(numpy.median(numpy.diff(oscillator)))
    inside = (reference > oscillator[0]) & (reference < oscillator[-1])
    if not inside.all():
        raise ValueError("the oscillator edges do not cover the reference edges")
    last = oscillator[numpy.searchsorted(oscillator, reference, side="right") - 1]
    turns = 2 * numpy.pi * (reference - last) / period
    phase = float(numpy.angle(numpy.mean(numpy.exp(1j * turns)))) / (2 * numpy.pi) % 1 * period
    shift = period / 2 - phase
    bounds = reference + shift
    if bounds[0] - period < oscillator[0] or bounds[-1] + period > oscillator[-1]:
        raise ValueError("the oscillator edges end within a period of a window boundary")
    positions = numpy.searchsorted(oscillator, bounds, side="left")
    return [int(count) for count in numpy.diff(positions)]


def cycle_count_errors(oscillator_edges, reference_edges, expected):
    """Reference cycles whose oscillator edge count (reference_cycle_counts) differs from expected."""
    if isinstance(expected, bool) or not isinstance(expected, (int, numpy.integer)) or expected < 1:
        raise ValueError(f"expected must be a positive integer, got {expected!r}")
    return sum(count != expected for count in reference_cycle_counts(oscillator_edges, reference_edges))


# MEAN FREQUENCY OVER WHOLE CYCLES
# In lock the oscillator's edges wander against the reference by no more than the limit cycle's swing and a step, a
# few picoseconds, so over ten reference cycles (32 ns) its mean frequency is within 0.03 percent of N times the
# reference's. A ring 0.4 percent off drifts by 128 ps over the same cycles yet can keep every cycle's count at N.
FREQUENCY_BOUND = 1e-3


def mean_frequency_error(oscillator_edges, reference_edges, ratio, period):
    """Relative error of the oscillator's mean frequency against ratio / period, from its first and last edges between
    the first and the last reference edge (a run of whole reference cycles)."""
    oscillator = _edges(oscillator_edges, "oscillator_edges")
    reference = _edges(reference_edges, "reference_edges")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, numpy.integer)) or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, got {ratio!r}")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ValueError(f"period must be a positive time, got {period!r}")
    if reference.size < 2:
        raise ValueError("need two reference edges for a whole cycle")
    inside = oscillator[(oscillator >= reference[0]) & (oscillator <= reference[-1])]
    if inside.size < 2 or oscillator[0] > reference[0] or oscillator[-1] < reference[-1]:
        raise ValueError("the oscillator edges do not cover the reference cycles")
    mean_period = (inside[-1] - inside[0]) / (inside.size - 1)
    return float(period / ratio / mean_period - 1)


def frequency_count_error(oscillator_edges, reference_edges, ratio, period, bound=FREQUENCY_BOUND):
    """1 when the mean frequency over the run's whole reference cycles is off by more than bound, else 0."""
    return int(abs(mean_frequency_error(oscillator_edges, reference_edges, ratio, period)) > bound)


# CORRECTIONS POOLED OVER RUNS

def pooled_reversals(runs):
    """Judged reversals, wrong ones and the signs of the judged ones, pooled over runs of (decisions, periods), as
    reversal_corrections judges each run."""
    runs = list(runs)
    if not runs:
        raise ValueError("no run to pool")
    judged = wrong = 0
    signs = set()
    for decisions, periods in runs:
        found, bad, _ = reversal_corrections(decisions, periods)
        judged, wrong = judged + found, wrong + bad
        decisions = _decisions(decisions)
        for k in range(1, decisions.size - 1):
            if decisions[k] != decisions[k - 1]:
                signs.add(int(decisions[k]))
    return judged, wrong, signs


def pooled_wrong_corrections(runs):
    """Wrong corrections pooled over runs; refused with ValueError when fewer than MIN_REVERSALS reversals are judged
    or they are of one sign only."""
    judged, wrong, signs = pooled_reversals(runs)
    if judged < MIN_REVERSALS or signs != {-1, 1}:
        raise ValueError(f"{judged} reversals judged, of signs {sorted(signs)}: {MIN_REVERSALS} of both signs needed")
    return wrong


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
