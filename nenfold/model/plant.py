import bisect
import heapq
import math
from dataclasses import dataclass, field

import numpy

from nenfold.model.checks import integer, number
from nenfold.model.noise import flicker_sequence
from nenfold.model.saff import Saff


class Reference:
    """Rising edges of ref at the SAFF: start + k period, later by step from step_cycle on and by offsets[k] in the
    cycles that offsets covers, each with its own white jitter."""

    def __init__(self, period, start=0.0, step=0.0, step_cycle=None, jitter=0.0, rng=None, offsets=()):
        self.period = number("reference period", period, positive=True)
        self.start = number("reference start", start)
        self.step = number("reference step", step)
        self.step_cycle = step_cycle
        self.jitter = number("reference jitter", jitter, low=0)
        if self.jitter and rng is None:
            raise ValueError("reference jitter needs a seeded generator")
        self.rng = rng
        self.offsets = [number("reference offset", value) for value in offsets]
        if any(abs(value) >= self.period / 4 for value in self.offsets):
            raise ValueError("a reference offset of a quarter period or more would reorder the edges")
        self.drawn = {}

    def rise(self, cycle):
        moment = self.start + cycle * self.period
        if self.step_cycle is not None and cycle >= self.step_cycle:
            moment += self.step
        if 0 <= cycle < len(self.offsets):
            moment += self.offsets[cycle]
        if self.jitter:
            if cycle not in self.drawn:
                self.drawn[cycle] = self.jitter * self.rng.standard_normal()
            moment += self.drawn[cycle]
        return moment

    def cycle_before(self, moment):
        """Index of the last rising edge at or before moment."""
        cycle = math.floor((moment - self.start) / self.period)
        while self.rise(cycle + 1) <= moment:
            cycle += 1
        while self.rise(cycle) > moment:
            cycle -= 1
        return cycle


@dataclass
class PlantNoise:
    """Noise of the plant: the oscillator's timing-rate density c_white + c_flicker / f (white in 1/Hz, flicker
    dimensionless) and the white jitter of every fb edge at the SAFF (divider, buffers and SAFF, seconds rms)."""
    c_white: float = 0.0
    c_flicker: float = 0.0
    fb_jitter: float = 0.0
    cycles: int = 1 << 16


@dataclass
class Slot:
    """What happened from the previous call to time: the reason it stopped ("cnt" or "until"), the cnt edge at the
    logic (time, when the reason is cnt), and every fb edge at the SAFF as (time, decision)."""
    time: float
    reason: str
    fb: list = field(default_factory=list)


class Plant:
    """Oscillator, divider, buffers, SAFF and retime flop, stepped from one code change or cnt edge to the next.

    The oscillator runs from its release at start_time with phase start_phase (in periods, its edges at whole
    numbers). The divider counts oscillator edges from divider_phase. Between calls the codes are constant, so the
    oscillator phase is integrated at one frequency over the slot.
    """

    def __init__(self, figures, ratio, reference, start_time, start_phase=0.0, divider_phase=0, noise=None, seed=0,
                 record=False, random_window=False, drift=None):
        self.figures = figures
        self.drift = drift
        self.dco = figures.dco
        self.divider = figures.divider(ratio)
        self.reference = reference
        self.rng = numpy.random.default_rng(seed)
        s = figures.saff
        self.saff = Saff(s["offset"], s["hysteresis"], s["window"], s["clk_q"], s["retime_clk_q"], random_window,
                         self.rng)
        self.time = number("start time", start_time)
        self.phase = number("start phase", start_phase)
        self.edge = math.floor(self.phase) + integer("divider phase", divider_phase, 0, ratio - 1)
        self.offset = self.edge - math.floor(self.phase)
        self.pending = []
        self.order = 0
        self.frequency = 0.0
        self.decisions = [(-math.inf, 0)]
        self.fb_times = []
        self.record = record
        self.edges = []
        self.noise = noise or PlantNoise()
        if self.noise.c_flicker:
            self.flicker = flicker_sequence(self.noise.cycles, reference.period, self.noise.c_flicker, self.rng)
        else:
            self.flicker = None

    # OSCILLATOR

    def rate_error(self, moment):
        """Slow timing-rate error of the oscillator at moment (positive: running slow): the flicker noise, and a
        deterministic drift(moment) where one is given, such as a ring still settling after its release."""
        error = 0.0 if self.drift is None else float(self.drift(moment))
        if self.flicker is None:
            return error
        return error + float(self.flicker[int(moment / self.reference.period) % self.flicker.size])

    def _run(self, until, frequency):
        """Integrate the phase from self.time to until at frequency, with white noise over the interval."""
        span = until - self.time
        if span < 0:
            raise ValueError(f"the plant cannot run back from {self.time:.6e} to {until:.6e} s")
        if self.record:
            first, last = math.floor(self.phase) + 1, math.floor(self.phase + span * frequency)
            if last >= first:
                self.edges.append(self.time + (numpy.arange(first, last + 1) - self.phase) / frequency)
        self.phase += span * frequency
        if self.noise.c_white and span > 0:
            self.phase -= frequency * math.sqrt(self.noise.c_white * span / 2) * self.rng.standard_normal()
        self.time = until

    def kick(self, delay):
        """Every later oscillator edge moves by delay, as the code lines' settling after a slot change moves it."""
        self.phase -= number("kick", delay) * self.frequency

    def _push(self, moment, kind):
        heapq.heappush(self.pending, (moment, self.order, kind))
        self.order += 1

    # SLOT

    def advance(self, band, coarse, fine, until):
        """Run with the codes (band, coarse, fine) until time until or the next cnt edge at the logic, whichever
        comes first, and return the Slot."""
        frequency = self.dco.frequency(band, coarse, fine)
        self.frequency = frequency
        slot = Slot(until, "until")
        while True:
            rate = frequency * (1 - self.rate_error(self.time))
            mark = self.divider.next_event(self.edge + 1)
            edge_time = self.time + max(mark - self.offset - self.phase, 0.0) / rate
            pending_time = self.pending[0][0] if self.pending else math.inf

            if pending_time <= min(edge_time, until):
                moment, _, kind = heapq.heappop(self.pending)
                self._run(max(moment, self.time), rate)
                if kind == "cnt":
                    slot.time, slot.reason = moment, "cnt"
                    return slot
                slot.fb.append((moment, self._decide(moment)))
            elif edge_time <= until:
                self._run(edge_time, rate)
                self.edge = mark
                fb_delay, cnt_delay = self.divider.events(mark)
                if fb_delay is not None:
                    jitter = self.noise.fb_jitter * self.rng.standard_normal() if self.noise.fb_jitter else 0.0
                    self._push(edge_time + fb_delay + jitter, "fb")
                if cnt_delay is not None:
                    self._push(edge_time + cnt_delay, "cnt")
            else:
                self._run(until, rate)
                return slot

    # DETECTOR

    def _decide(self, moment):
        cycle = self.reference.cycle_before(moment - self.saff.threshold)
        decision = self.saff.decide(moment, self.reference.rise(cycle), self.reference.period)
        self.fb_times.append(moment)
        self.decisions.append((moment + self.saff.clk_q, decision))
        return decision

    def up_at(self, moment):
        """The retimed decision that the logic reads on a rising reference edge at moment: the SAFF output as the
        retime flop captured it on the falling edge before."""
        cycle = self.reference.cycle_before(moment - 1e-15)
        fall = self.reference.rise(cycle) + self.reference.period / 2
        if fall >= moment:
            fall = self.reference.rise(cycle - 1) + self.reference.period / 2
        index = bisect.bisect_right(self.decisions, (fall, 2)) - 1
        return self.decisions[index][1]

    def edge_times(self):
        """Every oscillator edge recorded so far."""
        return numpy.concatenate(self.edges) if self.edges else numpy.empty(0)
