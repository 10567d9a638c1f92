import numpy

from nenfold.measure import crossings


# INPUT CHECKS

def _series(name, values, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values in one dimension, got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"lengths differ: {sizes}")


def _decisions(values):
    decisions = _series("decisions", values)
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    return decisions.astype(int)


# EDGES AND LEVELS

def offsets(reference_edges, clock_edges):
    """Each clock edge less the nearest reference edge, with that reference edge's index."""
    reference = _series("reference edges", reference_edges, 2)
    clock = _series("clock edges", clock_edges)
    if numpy.any(numpy.diff(reference) <= 0):
        raise ValueError("reference edges are not in ascending order")
    after = numpy.clip(numpy.searchsorted(reference, clock), 1, reference.size - 1)
    before = after - 1
    nearest = numpy.where(numpy.abs(clock - reference[before]) <= numpy.abs(clock - reference[after]), before, after)
    return clock - reference[nearest], nearest


def levels(t, v, times, level):
    """1 where v is above level at each of the times, else 0."""
    t = _series("time", t, 2)
    v = _series("voltage", v, 2)
    _same_length(time=t, voltage=v)
    times = _series("sample times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the waveform")
    return (numpy.interp(times, t, v) > level).astype(int)


def transition_times(t, v, low, high, edge="rise"):
    """Time from each crossing of the starting level to the next crossing of the ending level, for every whole edge."""
    start, end = (low, high) if edge == "rise" else (high, low)
    begins = crossings(t, v, start, edge)
    ends = crossings(t, v, end, edge)
    if begins.size == 0 or ends.size == 0:
        raise ValueError(f"no whole {edge} edge between {low} and {high}")
    following = numpy.searchsorted(ends, begins)
    whole = following < ends.size
    begins, finish = begins[whole], ends[following[whole]]
    if begins.size == 0:
        raise ValueError(f"no whole {edge} edge between {low} and {high}")

    # An edge that turns back before the far level would pair with the next edge's end, so it is dropped.
    whole = numpy.append(begins[1:] > finish[:-1], True)
    return finish[whole] - begins[whole]


def resolve_times(t, first, second, clock_edges, level, limit):
    """Delay from each clock edge to the first fall of either latch node through level, inf if none within limit."""
    clock = _series("clock edges", clock_edges)
    if not limit > 0:
        raise ValueError(f"limit must be positive, got {limit}")
    falls = numpy.sort(numpy.concatenate([crossings(t, first, level, "fall"), crossings(t, second, level, "fall")]))
    if clock.max() + limit > t[-1]:
        raise ValueError("the waveform ends before the last clock edge's decision")
    delays = numpy.full(clock.size, numpy.inf)
    for index, edge in enumerate(clock):
        found = falls[(falls > edge) & (falls <= edge + limit)]
        if found.size:
            delays[index] = found[0] - edge
    return delays


# DECISION CURVE

def _flip(dt, decisions):
    dt = _series("offsets", dt, 2)
    decisions = _decisions(decisions)
    _same_length(offsets=dt, decisions=decisions)
    order = numpy.argsort(dt, kind="stable")
    dt, decisions = dt[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("the decision does not go from early at the lowest offset to late at the highest")
    if numpy.count_nonzero(numpy.diff(decisions)) != 1:
        raise ValueError("the decision flips more than once over the offsets")
    last_early = numpy.flatnonzero(decisions == 0)[-1]
    return dt[last_early], dt[last_early + 1]


def flip_offset(dt, decisions):
    """Offset at which the decision turns from early (0) to late (1), halfway between the nearest points either side."""
    early, late = _flip(dt, decisions)
    return 0.5 * (early + late)


def flip_bracket(dt, decisions):
    """Gap between the nearest early and late points, the uncertainty of the flip offset."""
    early, late = _flip(dt, decisions)
    return late - early


def _bound(late_dt, late_resolve, prompt_dt, prompt_resolve, limit, interpolate):
    if interpolate and numpy.isfinite(late_resolve):
        share = (late_resolve - limit) / (late_resolve - prompt_resolve)
        return late_dt + share * (prompt_dt - late_dt)
    return 0.5 * (late_dt + prompt_dt)


def late_span(dt, resolve, flip, margin, interpolate=False):
    """Interval of offsets around the flip over which the latch resolves more than margin after its fastest decision.
    Each bound lies halfway between the outermost late point and its prompt neighbour or, with interpolate, where
    the resolve time drawn straight between them crosses the limit (halfway from an undecided point)."""
    dt = _series("offsets", dt, 2)
    resolve = numpy.asarray(resolve, dtype=float)
    if resolve.shape != dt.shape or numpy.isnan(resolve).any() or (resolve <= 0).any():
        raise ValueError("resolve times must be positive, one for each offset, inf where undecided")
    if not numpy.isfinite(resolve).any():
        raise ValueError("no cycle resolved")
    order = numpy.argsort(dt, kind="stable")
    dt, resolve = dt[order], resolve[order]
    late = resolve > resolve.min() + margin

    low = high = flip
    if late.any():
        first, last = numpy.flatnonzero(late)[[0, -1]]
        if first == 0 or last == dt.size - 1:
            raise ValueError("the latch is late at an end of the offsets, so the span is not bounded")
        limit = resolve.min() + margin
        low = min(flip, _bound(dt[first], resolve[first], dt[first - 1], resolve[first - 1], limit, interpolate))
        high = max(flip, _bound(dt[last], resolve[last], dt[last + 1], resolve[last + 1], limit, interpolate))
    return low, high


def window(flip, low, high):
    """Width of the offsets over which the decision is wrong (its sign differs from that of dt) or late."""
    bounds = _series("flip and span", [low, flip, high], 3)
    if not bounds[0] <= bounds[1] <= bounds[2]:
        raise ValueError("the flip lies outside the late span")
    return max(high, 0.0) - min(low, 0.0)


# RAMPS OF ONE DECISION
# A ramp approaches the flip from one side: from the early side dt rises under down decisions (0), from the late
# side it falls under up decisions (1). Only the decisions up to the first of the other sign count.

SIDES = {"early": (0, 1), "late": (1, 0)}


def _side(side):
    if side not in SIDES:
        raise ValueError(f"side must be early or late, got {side!r}")
    return SIDES[side]


def ramp_bracket(dt, decisions, side):
    """The side's own decision nearest the flip and the offset of the first decision of the other sign, in one ramp.
    The offsets may scatter about a steady ramp, but the flip must lie beyond every own decision before it."""
    own, other = _side(side)
    dt = _series("offsets", dt, 2)
    decisions = _decisions(decisions)
    _same_length(offsets=dt, decisions=decisions)
    flipped = numpy.flatnonzero(decisions == other)
    if flipped.size == 0:
        raise ValueError(f"the ramp from the {side} side never flips")
    first = flipped[0]
    if first == 0:
        raise ValueError(f"the ramp from the {side} side starts with the other decision")
    nearest = dt[:first].max() if side == "early" else dt[:first].min()
    if (dt[first] <= nearest) if side == "early" else (dt[first] >= nearest):
        raise ValueError(f"the ramp from the {side} side flips at {dt[first]:.4g}, behind its own decision at "
                         f"{nearest:.4g}")
    return float(nearest), float(dt[first])


def side_flip(brackets, side):
    """Flip from one side and its resolution, from the brackets of every ramp from that side: the middle and width
    of the interval that all of them leave open."""
    _side(side)
    pairs = [tuple(_series("bracket", pair, 2)) for pair in brackets]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise ValueError("each ramp gives one bracket of two offsets")
    if side == "early":
        if any(own >= other for own, other in pairs):
            raise ValueError("a bracket from the early side must rise from its own decision to the other")
        low, high = max(own for own, _ in pairs), min(other for _, other in pairs)
    else:
        if any(own <= other for own, other in pairs):
            raise ValueError("a bracket from the late side must fall from its own decision to the other")
        low, high = max(other for _, other in pairs), min(own for own, _ in pairs)
    if low >= high:
        raise ValueError(f"the ramps from the {side} side disagree: {pairs}")
    return 0.5 * (low + high), high - low
