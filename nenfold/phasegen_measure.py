import math
import re

import numpy

from nenfold import measure

PHASES = 4
TRIM_BITS = 6
MID_CODE = 32
DECISION = re.compile(r"^sar\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


# INPUT CHECKS

def _edges(name, values):
    edges = numpy.asarray(values, dtype=float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError(f"{name} must be a one-dimensional list of finite times")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError(f"{name} is not in ascending order")
    return edges


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) or not 0 <= value < 1 << TRIM_BITS:
        raise ValueError(f"{name} must be a trim code from 0 to {(1 << TRIM_BITS) - 1}, got {value!r}")
    return int(value)


# SPACING AND DUTY

def spacings_deg(rising_edges, start=None, stop=None):
    """Mean rising-edge spacings ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to the next ck0, in degrees."""
    if len(rising_edges) != PHASES:
        raise ValueError(f"expected rising edges of {PHASES} clocks, got {len(rising_edges)}")
    phases = [_edges(f"edges of clock {index}", edges) for index, edges in enumerate(rising_edges)]
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    marks = phases[0][(phases[0] >= low) & (phases[0] <= high)]
    if marks.size < 2:
        raise ValueError(f"{marks.size} rising edges of the first clock in the window, need at least 2")

    cycles = []
    for first, following in zip(marks[:-1], marks[1:]):
        chain = [first]
        for edges in phases[1:]:
            later = edges[edges > chain[-1]]
            if later.size == 0:
                raise ValueError(f"no edge after {chain[-1]:.4g} s")
            chain.append(later[0])
        if chain[-1] >= following:
            raise ValueError(f"the clocks are not in phase order in the cycle at {first:.4g} s")
        chain.append(following)
        cycles.append(360.0 * numpy.diff(chain) / (following - first))
    return numpy.mean(cycles, axis=0)


def quad_error_deg(spacings):
    """Largest departure of the four spacings from 90 degrees."""
    values = numpy.asarray(spacings, dtype=float)
    if values.shape != (PHASES,) or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"expected {PHASES} finite spacings, got {spacings!r}")
    if not math.isclose(values.sum(), 360.0, abs_tol=1e-6):
        raise ValueError(f"spacings add up to {values.sum():.6g} degrees, not 360")
    return float(numpy.max(numpy.abs(values - 90.0)))


def duty_pct(t, v, level, start=None, stop=None):
    """Mean high time over period for the full cycles between rising edges in the window."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    rises = rises[(rises >= low) & (rises <= high)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges in the window, need at least 2")
    cycles = numpy.diff(rises)
    if numpy.any(numpy.abs(cycles - numpy.median(cycles)) > 0.1 * numpy.median(cycles)):
        raise ValueError("the cycles in the window differ by more than 10 percent, so an edge is missing or extra")

    duties = []
    for first, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < following)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the cycle at {first:.4g} s, expected 1")
        duties.append((inside[0] - first) / (following - first))
    return 100.0 * float(numpy.mean(duties))


def average_power_mw(t, current, vdd, start, stop):
    """Supply power from the current drawn out of a source's positive node, averaged over the window."""
    t = numpy.asarray(t, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise ValueError("time and current must be equal-length one-dimensional arrays")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start} to {stop} is not inside the record")
    inside = (t >= start) & (t <= stop)
    grid = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.interp(grid, t, current)
    drawn = -numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid)) / (stop - start)
    if not numpy.isfinite(drawn) or drawn <= 0:
        raise ValueError(f"the supply delivers no power in the window ({drawn:.3g} A)")
    return 1e3 * vdd * drawn


# TRIM SEARCH

def read_decisions(log):
    """Lines 'sar TRIM CHOP TRIAL DEC' of a run log, as (trim, chop, trial, dec) tuples in order."""
    found = []
    for line in log.splitlines():
        if not line.startswith("sar "):
            continue
        match = DECISION.match(line.strip())
        if not match:
            raise ValueError(f"unreadable decision line: {line!r}")
        try:
            trim, chop, trial = (int(float(word)) for word in match.groups()[:3])
            level = float(match[4])
        except ValueError:
            raise ValueError(f"unreadable decision line: {line!r}") from None
        if chop not in (0, 1) or not math.isfinite(level):
            raise ValueError(f"unreadable decision line: {line!r}")
        found.append((trim, chop, _code("trial", trial), level))
    if not found:
        raise ValueError("the run log holds no decision line")
    return found


def search_code(trials, late):
    """Code of one binary search, checked against its trial codes. A late decision clears the trial bit."""
    if len(trials) != TRIM_BITS or len(late) != TRIM_BITS:
        raise ValueError(f"a search takes {TRIM_BITS} decisions, got {len(trials)} trials and {len(late)} decisions")
    code = 0
    for bit, trial, is_late in zip(range(TRIM_BITS - 1, -1, -1), trials, late):
        if _code("trial", trial) != code | 1 << bit:
            raise ValueError(f"trial {trial} does not follow code {code} at bit {bit}")
        if not is_late:
            code = trial
    return code


def chopped_code(plain, chopped):
    """Mean of the codes found in the two chop states, rounded up."""
    return (_code("plain code", plain) + _code("chopped code", chopped) + 1) // 2


def corrected_codes(ck90, ck180, ck270, middle=MID_CODE):
    """Codes after the one-pass correction. Searching ck180, then ck90, then ck270 leaves ck90 and ck270 late by
    q and ck180 by 2q, where q is minus half the sum of the ck90 and ck270 moves, so those are taken off."""
    moves = _code("ck90 code", ck90) - middle + _code("ck270 code", ck270) - middle
    _code("ck180 code", ck180)
    half = (moves + 1) // 2
    return tuple(min(max(code, 0), (1 << TRIM_BITS) - 1) for code in (ck90 + half, ck180 + moves, ck270 + half))
