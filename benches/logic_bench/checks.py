import math
from dataclasses import dataclass


class GarbledTrace(ValueError):
    """A record that a checker cannot judge: a check on it fails, it never passes."""


@dataclass
class Check:
    name: str
    passed: bool
    detail: str = ""


# TRACE VALIDATION

def flags(name, values):
    values = list(values)
    if any(value not in (0, 1) or isinstance(value, float) for value in values):
        raise GarbledTrace(f"{name} holds a value that is not 0 or 1")
    return values


def times(name, values):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GarbledTrace(f"{name} holds {value!r}, not a time")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise GarbledTrace(f"{name} is not strictly increasing")
    return values


def paired(first, second):
    if len(first) != len(second):
        raise GarbledTrace(f"{len(first)} edge times against {len(second)} flags")


# LOCK TIME AND FLAGS

def lock_time(edge_times, locked, release):
    """Seconds from the reset release to the first rising edge after which lock shows, or None."""
    edge_times, locked = times("edge times", edge_times), flags("lock flags", locked)
    paired(edge_times, locked)
    for moment, flag in zip(edge_times, locked):
        if flag and moment >= release:
            return moment - release
    return None


def worst_lock_time(values):
    """The worst of several lock times, a missing lock (None) being the worst; returns (worst, index)."""
    values = list(values)
    if not values:
        raise GarbledTrace("no lock times to judge")
    ranked = []
    for index, value in enumerate(values):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value) or value < 0):
            raise GarbledTrace(f"lock time {value!r} is not a time")
        ranked.append((math.inf if value is None else value, index))
    worst, index = max(ranked)
    return values[index], index


def first_edge(values, wanted, start=0):
    """Index of the first flag equal to wanted at or after start, or None."""
    values = flags("flags", values)
    for index in range(max(start, 0), len(values)):
        if values[index] == wanted:
            return index
    return None


def holds(values, wanted, start, end):
    """The flag equals wanted on every edge from start to end inclusive; the record must cover that span."""
    values = flags("flags", values)
    if start < 0 or end >= len(values) or end < start:
        raise GarbledTrace(f"edges {start} to {end} lie outside a record of {len(values)}")
    return all(value == wanted for value in values[start:end + 1])


# CODES

def fine_wraps(fine, integral, limit=32):
    """cnt slots whose fine code lies further than limit from the integer part of the integral in force, which
    only a wrap of the 6-bit word gives; returns their indices."""
    fine, integral = list(fine), list(integral)
    paired(fine, integral)
    for name, codes, top in (("fine", fine, 63), ("integral", integral, 63)):
        if any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top for code in codes):
            raise GarbledTrace(f"a {name} code lies outside 0 to {top}")
    return [index for index, (code, whole) in enumerate(zip(fine, integral)) if abs(code - whole) > limit]


def worst_code_error(found, true):
    """Largest distance of a code from its true value; returns (distance, index)."""
    found, true = list(found), list(true)
    paired(found, true)
    if not found:
        raise GarbledTrace("no codes to judge")
    for value in found + true:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GarbledTrace(f"{value!r} is not a code")
    distance, index = max((abs(a - b), index) for index, (a, b) in enumerate(zip(found, true)))
    return distance, index


def proportional_misses(slots, decisions, integer):
    """cnt slots whose fine code is on the wrong side of the integral for the decision of its reference cycle.

    slots are (cycle, fine) for every cnt edge, cycle being the latest rising reference edge before it; decisions
    maps that edge to the decision read there (1 up, 0 down) and integer to the integer part of the integral it
    registered. With a proportional term of at least one LSB, an up cycle's codes all lie above that integer and a
    down cycle's at or below it.
    """
    misses = []
    for index, (cycle, fine) in enumerate(slots):
        if cycle not in decisions or cycle not in integer:
            raise GarbledTrace(f"cnt slot {index} falls in reference cycle {cycle}, which has no decision or integral")
        up = flags("decision", [decisions[cycle]])[0]
        if (fine > integer[cycle]) != bool(up):
            misses.append(index)
    return misses


def retime_misses(saff, read):
    """Reference edges whose decision read differs from the SAFF's decision at the fb edge of the cycle before.

    saff maps reference cycle n to the SAFF decision at its fb edge, read maps edge n + 1 to the decision the logic
    read there. Returns the cycles n that disagree, over every n with both.
    """
    common = [cycle for cycle in saff if cycle + 1 in read]
    if not common:
        raise GarbledTrace("no SAFF decision is followed by a read one edge later")
    misses = []
    for cycle in sorted(common):
        decided, taken = flags("decision", [saff[cycle], read[cycle + 1]])
        if decided != taken:
            misses.append(cycle)
    return misses


# CALIBRATION

def searches(states):
    """Every trim search of a calibration record, as (select, first edge, last edge).

    states are (select, chop) per rising edge. A search is a run of one select that contains chop high; a run
    without it is the idle select.
    """
    found = []
    start = 0
    for index in range(1, len(states) + 1):
        if index == len(states) or states[index][0] != states[start][0]:
            if any(chop for _, chop in states[start:index]) and index < len(states):
                found.append((states[start][0], start, index - 1))
            start = index
    return found


# PHASE THROUGH A CARRY

def phase_errors(fb_times, ref_times):
    """fb less ref at the SAFF for the fb edge nearest each reference edge."""
    fb, ref = times("fb edges", fb_times), times("reference edges", ref_times)
    if len(fb) < 2 or not ref:
        raise GarbledTrace("phase errors need two fb edges and a reference edge")
    found = []
    index = 0
    for moment in ref:
        while index < len(fb) - 1 and abs(fb[index + 1] - moment) <= abs(fb[index] - moment):
            index += 1
        found.append(fb[index] - moment)
    return found


def carry_edges(coarse):
    """Indices at which the coarse code differs from the one before, with the step (+1 or -1)."""
    coarse = list(coarse)
    if any(isinstance(value, bool) or not isinstance(value, int) for value in coarse):
        raise GarbledTrace("the coarse trace holds a value that is not a code")
    found = []
    for index, (before, after) in enumerate(zip(coarse, coarse[1:]), 1):
        if abs(after - before) > 1:
            raise GarbledTrace(f"coarse moved from {before} to {after} at index {index}")
        if after != before:
            found.append((index, after - before))
    return found


def excursions(errors, carries, before):
    """Peak-to-peak of the errors around each carry, from before samples ahead of it to before samples ahead of the
    next carry (or the end)."""
    errors = list(errors)
    if not carries:
        raise GarbledTrace("no carry to judge")
    starts = [max(index - before, 0) for index, _ in carries]
    ends = starts[1:] + [len(errors)]
    found = []
    for start, end in zip(starts, ends):
        part = errors[start:end]
        if not part:
            raise GarbledTrace(f"no sample between {start} and {end}")
        found.append(max(part) - min(part))
    return found


def swings_before(errors, carries, before):
    """Peak-to-peak of the errors over the before samples ahead of each carry, the limit cycle it meets."""
    errors = list(errors)
    found = []
    for index, _ in carries:
        part = errors[max(index - before, 0):index]
        if not part:
            raise GarbledTrace(f"no sample ahead of the carry at {index}")
        found.append(max(part) - min(part))
    return found
