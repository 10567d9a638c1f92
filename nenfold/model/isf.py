import numpy

from nenfold.measure import crossings
from nenfold.model.checks import ascending, number, series


# EDGES

def merged_edges(time, taps, level, start=None):
    """Rising edges of the eight taps after start, merged in time order, with the tap index of each."""
    taps = list(taps)
    if len(taps) != 8:
        raise ValueError(f"expected 8 taps, got {len(taps)}")
    times, owners = [], []
    for index, signal in enumerate(taps):
        edges = crossings(time, signal, level, "rise")
        if start is not None:
            edges = edges[edges > start]
        times.append(edges)
        owners.append(numpy.full(edges.size, index))
    times = numpy.concatenate(times)
    owners = numpy.concatenate(owners)
    order = numpy.argsort(times, kind="stable")
    times, owners = times[order], owners[order]
    if times.size < 9 or numpy.any(numpy.mod(numpy.diff(owners), 8) != 1):
        raise ValueError("tap edges do not follow the tap order")
    return times, owners


def _trend(moments, errors, start, stop):
    """Line through the time errors of the edges inside [start, stop], as a function of time."""
    inside = (moments >= start) & (moments <= stop)
    if numpy.count_nonzero(inside) < 4:
        raise ValueError(f"{numpy.count_nonzero(inside)} tap edges between {start:.4g} and {stop:.4g} s, need 4")
    slope, intercept = numpy.polyfit(moments[inside] - start, errors[inside], 1)
    return lambda moment: intercept + slope * (moment - start)


# IMPULSE SENSITIVITY

def kick_shifts(times, owners, kicks, settle, quiet):
    """Delay of the ring's edges caused by each kick, in seconds (later edges are positive).

    Every merged tap edge is one eighth of a period after the one before, so its index counts the cycle. quiet is
    the span before the first kick that gives the period and each tap's place in the cycle. The time errors of the
    edges in each gap between kicks, from settle after a kick to the next kick, are fitted with a line, and a kick's
    shift is the step between the lines either side of it, taken at the kick.
    """
    times = ascending("tap edges", series("tap edges", times, 9))
    owners = numpy.asarray(owners, dtype=int)
    if owners.shape != times.shape or numpy.any(numpy.mod(numpy.diff(owners), 8) != 1):
        raise ValueError("tap edges do not follow the tap order")
    kicks = ascending("kick times", series("kick times", kicks, 1))
    settle = number("settle", settle, positive=True)
    start, stop = quiet
    if not start < stop <= kicks[0]:
        raise ValueError("the quiet span is empty or runs into the first kick")

    # Period and tap places from the quiet span
    index = numpy.arange(times.size)
    inside = (times >= start) & (times <= stop)
    if numpy.count_nonzero(inside) < 16:
        raise ValueError("the quiet span holds fewer than two periods of tap edges")
    slope, intercept = numpy.polyfit(index[inside], times[inside], 1)
    residual = times - (intercept + slope * index)
    offsets = numpy.array([numpy.mean(residual[inside & (owners == tap)]) for tap in range(8)])
    errors = residual - offsets[owners]

    ends = numpy.append(kicks[1:], times[-1] + slope / 2)
    before = _trend(times, errors, start, stop)
    shifts = []
    for kick, end in zip(kicks, ends):
        after = _trend(times, errors, kick + settle, end - slope / 2)
        shifts.append(after(kick) - before(kick))
        before = after
    return numpy.array(shifts), 8 * slope


def kick_phases(rises, kicks):
    """Phase in [0, 1) of each kick within the cycle of P0, counted from P0's rising crossing."""
    rises = ascending("rising edges", series("rising edges", rises, 2))
    kicks = series("kick times", kicks)
    after = numpy.searchsorted(rises, kicks)
    if numpy.any(after < 1) or numpy.any(after >= rises.size):
        raise ValueError("a kick lies outside the recorded cycles of P0")
    start, end = rises[after - 1], rises[after]
    return (kicks - start) / (end - start)


class Isf:
    """Delay per injected charge (s/C) against the phase of P0, as a Fourier series fitted to the kicks."""

    def __init__(self, phases, values, harmonics=6):
        phases = series("phases", phases, 3)
        values = series("values", values, phases.size)
        if values.size != phases.size:
            raise ValueError(f"{phases.size} phases and {values.size} values")
        if numpy.any((phases < 0) | (phases >= 1)):
            raise ValueError("phases must lie in [0, 1)")
        harmonics = min(harmonics, (phases.size - 1) // 2)
        self.harmonics = harmonics
        basis = self._basis(phases)
        self.coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
        self.residual = float(numpy.sqrt(numpy.mean((basis @ self.coefficients - values) ** 2)))

    def _basis(self, phases):
        phases = numpy.asarray(phases, dtype=float)
        columns = [numpy.ones_like(phases)]
        for n in range(1, self.harmonics + 1):
            columns += [numpy.cos(2 * numpy.pi * n * phases), numpy.sin(2 * numpy.pi * n * phases)]
        return numpy.stack(columns, axis=-1)

    def __call__(self, phases):
        return self._basis(phases) @ self.coefficients

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        grid = numpy.arange(256) / 256
        return float(numpy.sqrt(numpy.mean(self(grid) ** 2)))
