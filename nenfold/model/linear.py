import math

import numpy

from nenfold.model.checks import number, series

RJ_LOW, RJ_HIGH = 100e3, 156e6


def detector_gain(phase_errors):
    """Linearised gain (1/s) of a bang-bang detector whose input has the rms spread of phase_errors about its mean,
    taken as Gaussian: the slope of the mean decision, 2 p(0), is sqrt(2/pi) / sigma."""
    errors = series("phase errors", phase_errors, 16)
    sigma = float(numpy.std(errors))
    if sigma <= 0:
        raise ValueError("the phase error does not move, so the detector has no linear gain")
    return math.sqrt(2 / math.pi) / sigma


class LinearLoop:
    """The loop linearised in the z-domain of the reference clock.

    e[k + 1] = e[k] - T gain u[k], with e the fb edge less the ref edge, gain the fractional frequency step of one
    fine LSB, and u the code in force over the fb period from edge k, which holds the x of edge k for the share
    applied of the period and the x of edge k - 1 before it. x[k] = I[k] + kp d[k - 1 - delay],
    I[k] = I[k - 1] + ki d[k - 1 - delay], d = detector_gain e, with delay the gear's extra cycles of latency.
    """

    def __init__(self, period, gain, detector_gain, kp, ki, applied=1.0, delay=0):
        self.period = number("period", period, positive=True)
        self.gain = number("LSB gain", gain, positive=True)
        self.detector = number("detector gain", detector_gain, positive=True)
        self.kp = number("kp", kp, low=0)
        self.ki = number("ki", ki, low=0)
        self.applied = number("applied share", applied, 0, 1)
        self.delay = int(number("delay", delay, 0, 4))

    def open_loop(self, frequency):
        z = numpy.exp(2j * numpy.pi * numpy.asarray(frequency, dtype=float) * self.period)
        share = self.applied + (1 - self.applied) / z
        filter_ = self.kp + self.ki / (1 - 1 / z)
        return self.period * self.gain * self.detector * share * filter_ / (z ** (1 + self.delay) * (z - 1))

    def closed_loop(self, frequency):
        """Transfer from the reference's timing to the fb edge's (and the delivered clock's)."""
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def error(self, frequency):
        """Transfer from the oscillator's own timing noise to the delivered clock."""
        return 1 / (1 + self.open_loop(frequency))

    def characteristic(self):
        """Coefficients of the closed loop's characteristic polynomial in z, highest power first."""
        scale = self.period * self.gain * self.detector
        a, b = self.applied, 1 - self.applied
        # (z - 1)^2 z^(2 + delay) + scale (a z + b) ((kp + ki) z - kp) = 0
        left = numpy.polymul(numpy.polymul([1, -1], [1, -1]), [1] + [0] * (2 + self.delay))
        right = scale * numpy.polymul([a, b], [self.kp + self.ki, -self.kp])
        return numpy.polyadd(left, right)

    @property
    def stable(self):
        return bool(numpy.all(numpy.abs(numpy.roots(self.characteristic())) < 1))

    def closed_loop_bandwidth(self):
        """Highest frequency at which the closed loop is still within 3 dB of its low-frequency gain."""
        if not self.stable:
            raise ValueError("the linearised loop is unstable, so it has no bandwidth")
        grid = numpy.geomspace(1e3, 0.5 / self.period, 4000)
        magnitude = numpy.abs(self.closed_loop(grid))
        above = numpy.flatnonzero(magnitude >= 1 / math.sqrt(2))
        if above.size == 0:
            raise ValueError("the closed loop is below -3 dB everywhere")
        last = above[-1]
        if last == grid.size - 1:
            return float(grid[-1])
        low, high = grid[last], grid[last + 1]
        for _ in range(50):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
        return float(low)

    def crossover(self):
        """Frequency at which the open-loop gain falls through one: the loop bandwidth."""
        if not self.stable:
            raise ValueError("the linearised loop is unstable, so it has no bandwidth")
        grid = numpy.geomspace(1e3, 0.5 / self.period, 4000)
        magnitude = numpy.abs(self.open_loop(grid))
        below = numpy.flatnonzero(magnitude < 1)
        if below.size == 0:
            raise ValueError("the open-loop gain stays above one up to half the reference rate")
        first = below[0]
        if first == 0:
            raise ValueError("the open-loop gain is below one at the lowest frequency")
        low, high = grid[first - 1], grid[first]
        for _ in range(50):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) >= 1:
                low = middle
            else:
                high = middle
        return float(low)

    def phase_margin(self):
        return float(180 + numpy.degrees(numpy.angle(self.open_loop(self.crossover()))))

    def peaking_db(self):
        grid = numpy.geomspace(1e3, 0.5 / self.period, 4000)
        return float(20 * numpy.log10(numpy.max(numpy.abs(self.closed_loop(grid)))))


def output_psd(loop, frequency, oscillator, detector_jitter, clock_jitter, clock_rate):
    """One-sided timing PSD (s^2/Hz) of the delivered clock by source: the oscillator's own timing PSD through the
    loop's high pass, white jitter of each edge at the detector through its low pass, and white jitter of each
    delivered edge."""
    frequency = series("frequency", frequency)
    detector = 2 * detector_jitter ** 2 * loop.period * numpy.abs(loop.closed_loop(frequency)) ** 2
    clock = numpy.full(frequency.size, 2 * clock_jitter ** 2 / clock_rate)
    return {"oscillator": numpy.asarray(oscillator) * numpy.abs(loop.error(frequency)) ** 2,
            "detector": detector, "clock": clock}
