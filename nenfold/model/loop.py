import heapq
import math
from dataclasses import dataclass, field

import numpy

from nenfold.model.checks import integer, number
from nenfold.model.pi_filter import ONE, Gear, Modulator, PiFilter
from nenfold.model.plant import Plant, PlantNoise, Reference
from nenfold.model.sequencer import BIAS_SETTLE, SEARCH_SETTLE, WINDOW, FreqSearch, LockDetect
from nenfold.model.dco import SEARCH_COARSE, SEARCH_FINE

F_REF = 312.5e6


@dataclass
class Crossing:
    """Which cnt edge first uses a new x: the first_use-th cnt edge at the logic that comes at least setup after
    the rising reference edge that registered it. With clock "ref" the modulator steps once a cycle on the
    reference edge instead of on cnt."""
    first_use: int = 2
    setup: float = 50e-12
    clock: str = "cnt"

    def __post_init__(self):
        integer("first_use", self.first_use, 1, 4)
        number("setup", self.setup, low=0)
        if self.clock not in ("cnt", "ref"):
            raise ValueError(f"modulator clock must be cnt or ref, got {self.clock!r}")


@dataclass
class Gears:
    acquisition: Gear
    tracking: Gear
    acquisition_cycles: int

    def __post_init__(self):
        integer("acquisition cycles", self.acquisition_cycles, 1, 4096)


@dataclass
class State:
    """Loop state at reference edge 0: codes, integral (fine LSBs with its fraction), modulator accumulator, phase
    error of the fb edge at that reference edge (positive: fb late), and the decision the logic reads there."""
    band: int
    coarse: int
    integral: float
    accumulator: int = 0
    phase_error: float = 0.0
    up: int = None


@dataclass
class Trace:
    """Per reference cycle: edge time, phase error of the nearest fb edge, decision read, integral weight, fine code
    in force at the edge, coarse code, and the lock flag."""
    period: float
    ratio: int
    times: list = field(default_factory=list)
    decisions: list = field(default_factory=list)
    weights: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    fb_times: numpy.ndarray = None
    clock_edges: numpy.ndarray = None
    lock_cycle: int = None
    search: dict = field(default_factory=dict)

    @property
    def phase_errors(self):
        """fb at the SAFF less ref at the SAFF, for the fb edge nearest each reference edge."""
        times = numpy.asarray(self.times)
        fb = numpy.asarray(self.fb_times)
        if fb.size == 0:
            raise ValueError("no fb edge was recorded")
        index = numpy.clip(numpy.searchsorted(fb, times), 1, fb.size - 1)
        nearest = numpy.where(numpy.abs(fb[index - 1] - times) <= numpy.abs(fb[index] - times), index - 1, index)
        return fb[nearest] - times


class Loop:
    """The loop stepped edge by edge: the plant between code changes and cnt edges, the logic on reference edges."""

    def __init__(self, figures, ratio, gears, crossing=None, noise=None, seed=0, period=1 / F_REF, record=False,
                 random_window=False):
        self.figures = figures
        self.ratio = integer("N", ratio, 13, 16)
        self.gears = gears
        self.crossing = crossing or Crossing()
        if self.crossing.clock == "cnt" and self.crossing.first_use > self.ratio // 4:
            raise ValueError(f"N = {ratio} has {self.ratio // 4} cnt edges a cycle, so x cannot wait for the "
                             f"{self.crossing.first_use}th")
        self.noise = noise
        self.seed = seed
        self.period = number("reference period", period, positive=True)
        self.record = record
        self.random_window = random_window
        self.code_delay = figures.code_delay

    # EVENT LOOP

    def _setup(self, reference, cycles):
        self.reference = reference
        self.plant = None
        self.changes = []
        self.order = 0
        self.cycle = 0
        self.filter = None
        self.modulator = Modulator()
        self.x_waiting = self.x_cnt = None
        self.cnt_after = 0
        self.last_rise = -math.inf
        self.cnt_in_cycle = 0
        self.cycle_counts = []
        self.tracking = False
        self.trace = Trace(self.period, self.ratio)
        self.noise_cycles = cycles

    def _release(self, moment, codes, phase, divider_phase):
        noise = self.noise
        if noise is not None:
            noise = PlantNoise(noise.c_white, noise.c_flicker, noise.fb_jitter, max(self.noise_cycles, 2))
        self.plant = Plant(self.figures, self.ratio, self.reference, moment, phase, divider_phase, noise,
                           self.seed + 1, self.record, self.random_window)
        self.codes = list(codes)

    def _change(self, moment, field_index, value):
        heapq.heappush(self.changes, (moment, self.order, field_index, value))
        self.order += 1

    def _run(self, end_cycle, on_reference):
        while self.cycle < end_cycle:
            rise = self.reference.rise(self.cycle)
            change = self.changes[0][0] if self.changes else math.inf
            until = min(rise, change)
            if self.plant is None:
                slot_reason = "until"
            else:
                slot = self.plant.advance(*self.codes, until)
                slot_reason = slot.reason
            if slot_reason == "cnt":
                self._on_cnt(slot.time)
            elif change <= rise:
                _, _, field_index, value = heapq.heappop(self.changes)
                self.codes[field_index] = value
            else:
                self.cycle_counts.append(self.cnt_in_cycle)
                self.cnt_in_cycle = 0
                self.last_rise = rise
                self.cnt_after = 0
                on_reference(self.cycle, rise)
                self.cycle += 1

    def _on_cnt(self, moment):
        self.cnt_in_cycle += 1
        if not self.tracking or self.crossing.clock != "cnt":
            return
        if moment - self.last_rise >= self.crossing.setup:
            self.cnt_after += 1
            if self.cnt_after == self.crossing.first_use:
                self.x_cnt = self.x_waiting
        self._change(moment + self.code_delay, 2, self.modulator.step(self.x_cnt))

    def _filter_edge(self, cycle, moment):
        """PI filter on a rising reference edge, with its code registers."""
        up = self.plant.up_at(moment)
        coarse = self.filter.coarse
        decision = self.filter.update(up)
        self.x_waiting = self.filter.x
        if self.filter.coarse != coarse:
            self._change(moment + self.code_delay, 1, self.filter.coarse)
        if self.crossing.clock == "ref":
            self._change(moment + self.code_delay, 2, self.modulator.step(self.filter.x))
        self._sample(moment, decision)
        return decision

    def _sample(self, moment, decision):
        trace = self.trace
        trace.times.append(moment)
        trace.decisions.append(decision)
        trace.weights.append(self.filter.weight if self.filter else math.nan)
        trace.fine.append(self.codes[2] if self.plant else -1)
        trace.coarse.append(self.codes[1] if self.plant else -1)
        trace.locked.append(trace.lock_cycle is not None)

    def _finish(self):
        self.trace.fb_times = numpy.array(self.plant.fb_times)
        if self.record:
            self.trace.clock_edges = self.plant.edge_times()
        return self.trace

    # RUN FROM A STATE

    def track(self, state, cycles, gear=None, step=0.0, step_cycle=None):
        """Run the tracking gear (or the gear given) from state for cycles reference cycles, with the reference
        later by step from step_cycle on. Returns the Trace."""
        gear = gear or self.gears.tracking
        cycles = integer("cycles", cycles, 2)
        rng = numpy.random.default_rng(self.seed)
        reference = Reference(self.period, 0.0, step, step_cycle, self._ref_jitter(), rng)
        self._setup(reference, cycles)
        integral = int(round(number("integral", state.integral) * ONE))
        self.filter = PiFilter(state.band, state.coarse, integral, gear)
        self.modulator = Modulator(state.accumulator)
        self.x_waiting = self.x_cnt = self.filter.x
        fine = min(max(integral >> 8, 0), 63)
        frequency = self.figures.dco.frequency(state.band, state.coarse, fine)
        delay = self.figures.divider(self.ratio).fb_delay
        start = reference.rise(0) + state.phase_error - delay - (self.ratio - 0.5) / frequency
        self._release(start, (state.band, state.coarse, fine), 0.5, 0)
        up = state.up if state.up is not None else int(state.phase_error > self.figures.saff["offset"])
        self.plant.decisions.append((start, up))
        self.tracking = True
        self._run(cycles, self._filter_edge)
        return self._finish()

    def _ref_jitter(self):
        return self.noise.ref_jitter if self.noise is not None else 0.0

    # COLD START

    def cold_start(self, start_phase=0.0, divider_phase=0, max_cycles=1600):
        """Reset release at reference edge 0, bias settle, band and coarse search, acquisition and tracking until
        lock. Returns the Trace, with lock_cycle set when lock was asserted."""
        rng = numpy.random.default_rng(self.seed)
        reference = Reference(self.period, 0.0, 0.0, None, self._ref_jitter(), rng)
        self._setup(reference, max_cycles)
        target = self.figures.divider(self.ratio).target
        band_search, coarse_search = FreqSearch(3, target), FreqSearch(4, target)
        detector = LockDetect(target)
        track_start = None
        state = {"search": band_search, "step_start": BIAS_SETTLE}

        def on_reference(cycle, moment):
            nonlocal track_start
            if cycle < BIAS_SETTLE:
                self._sample(moment, 0)
                return
            if cycle == BIAS_SETTLE:
                self._release(moment + self.code_delay, (band_search.code, SEARCH_COARSE, SEARCH_FINE), start_phase,
                              divider_phase)
                self._sample(moment, 0)
                return

            search = state["search"]
            if search is not None:
                self._sample(moment, 0)
                if cycle - state["step_start"] < SEARCH_SETTLE + WINDOW:
                    return
                count = sum(self.cycle_counts[state["step_start"] + SEARCH_SETTLE + 1:cycle + 1])
                following = search.record(count)
                state["step_start"] = cycle
                if following is not None:
                    self._change(moment + self.code_delay, 0 if search is band_search else 1, following)
                    return
                if search is band_search:
                    self.trace.search["band"] = band_search.result
                    self._change(moment + self.code_delay, 0, band_search.result)
                    self._change(moment + self.code_delay, 1, coarse_search.code)
                    state["search"] = coarse_search
                    return
                self.trace.search.update(coarse=coarse_search.result, out_of_range=coarse_search.out_of_range,
                                         counts={"band": band_search.counts, "coarse": coarse_search.counts})
                self._change(moment + self.code_delay, 1, coarse_search.result)
                self.filter = PiFilter(band_search.result, coarse_search.result, SEARCH_FINE * ONE,
                                       self.gears.acquisition)
                self.x_waiting = self.x_cnt = self.filter.x
                self.tracking = True
                state["search"] = None
                state["acquire_end"] = cycle + self.gears.acquisition_cycles
                return

            if cycle == state["acquire_end"]:
                self.filter.gear = self.gears.tracking
                track_start = cycle
            decision = self._filter_edge(cycle, moment)
            if track_start is None or cycle < track_start:
                return
            detector.sample(self.filter.weight, decision, self.filter.at_limit)
            if (cycle + 1 - track_start) % WINDOW == 0:
                count = sum(self.cycle_counts[cycle + 1 - WINDOW:cycle + 1])
                if detector.close(count) and self.trace.lock_cycle is None:
                    self.trace.lock_cycle = cycle

        self.cycle = 0
        while self.trace.lock_cycle is None and self.cycle < max_cycles:
            self._run(self.cycle + 1, on_reference)
        return self._finish() if self.plant else self.trace
