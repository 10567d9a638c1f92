import heapq
import math
from dataclasses import dataclass, field

import numpy

from nenfold.model.checks import integer, number
from nenfold.model.pi_filter import ONE, Blender, Gear, Modulator, PiFilter, shift_schedule, slot_code, slot_length
from nenfold.model.plant import Plant, PlantNoise, Reference
from nenfold.model.sequencer import BIAS_SETTLE, COUNT_LAG, COUNT_OPEN, SEARCH_STEP, WINDOW, FreqSearch, LockDetect
from nenfold.model.dco import SEARCH_COARSE, SEARCH_FINE

F_REF = 312.5e6
KICK = 3                                        # a code change's field index for a ck0 kick
MSB_WEIGHT = 15 * 32 + 32                       # LSB of weight switched from (7, 55) to (8, 23)
FINE_WEIGHT = 63                                # and from fine 31 to 32


@dataclass
class Crossing:
    """Which cnt edge first uses the band, coarse and x registered on a rising reference edge: the first_use-th cnt
    edge at the logic that comes at least setup after it. The RTL of doc/logic.md registers them in the cnt domain
    on the first cnt edge after the reference edge and uses them from the next (first_use 2, setup 0). With clock
    "ref" the modulator steps once a cycle on the reference edge instead of on cnt."""
    first_use: int = 1
    setup: float = 0.0
    clock: str = "cnt"

    def __post_init__(self):
        integer("first_use", self.first_use, 1, 4)
        number("setup", self.setup, low=0)
        if self.clock not in ("cnt", "ref"):
            raise ValueError(f"modulator clock must be cnt or ref, got {self.clock!r}")


@dataclass
class Gears:
    """The acquisition gear for acquisition_cycles updates, then, when shift_cycles is not zero, the steps of
    shift_schedule for shift_cycles updates each, then the tracking gear. With no acquisition cycles the tracking
    gear runs from the first update."""
    acquisition: Gear
    tracking: Gear
    acquisition_cycles: int
    shift_cycles: int = 0

    def __post_init__(self):
        integer("acquisition cycles", self.acquisition_cycles, 0, 4095)
        integer("shift cycles", self.shift_cycles, 0, 255)
        self.steps = shift_schedule(self.acquisition, self.tracking) if self.shift_cycles else []

    @property
    def tracking_start(self):
        """Index of the first update in the tracking gear, counted from the first update."""
        if self.acquisition_cycles == 0:
            return 0
        return self.acquisition_cycles + self.shift_cycles * len(self.steps)

    def gear_at(self, update):
        """Gear of the update with this index, counted from the first update after the search."""
        if update >= self.tracking_start:
            return self.tracking
        if update < self.acquisition_cycles:
            return self.acquisition
        return self.steps[(update - self.acquisition_cycles) // self.shift_cycles]


@dataclass
class State:
    """Loop state at reference edge 0: codes, integral (fine LSBs with its fraction), modulator accumulator, phase
    error of the fb edge at that reference edge (positive: fb late), the decision the logic reads there, and the
    decision that the tracking gear applied on the edge before (1, -1, or 0 for none), whose x the cnt slots use until
    edge 0's crosses."""
    band: int
    coarse: int
    integral: float
    accumulator: int = 0
    phase_error: float = 0.0
    up: int = None
    applied: int = 0


@dataclass
class Trace:
    """Per reference cycle: edge time, phase error of the nearest fb edge, decision read, integral weight, fine code
    in force at the edge, coarse code, the lock flag, and on the edges where the filter runs the band, coarse code,
    integral (in 1/256 LSB) and modulator accumulator that the edge finds, before its update."""
    period: float
    ratio: int
    times: list = field(default_factory=list)
    decisions: list = field(default_factory=list)
    weights: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    starts: list = field(default_factory=list)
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
                 random_window=False, drift=None):
        self.figures = figures
        self.drift = drift                      # deterministic rate error of the oscillator against time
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
        self.blender = Blender()
        self.slot_index = 0
        self.slot_codes = None
        self.waiting = self.crossed = None
        self.cnt_after = 0
        self.skip = False
        self.last_rise = -math.inf
        self.cnt_in_cycle = 0
        self.cycle_counts = []
        self.trace = Trace(self.period, self.ratio)
        self.noise_cycles = cycles

    def _release(self, moment, codes, phase, divider_phase):
        noise = self.noise
        if noise is not None:
            noise = PlantNoise(noise.c_white, noise.c_flicker, noise.fb_jitter, max(self.noise_cycles, 2))
        self.plant = Plant(self.figures, self.ratio, self.reference, moment, phase, divider_phase, noise,
                           self.seed + 1, self.record, self.random_window, self.drift)
        self.codes = list(codes)

        # The first cnt edge after hold only fills the cnt-domain registers, so the presets hold until the second.
        self.skip = self.crossing.clock == "cnt"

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
                if field_index == KICK:
                    self.plant.kick(value)
                else:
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
        if self.waiting is None or self.crossing.clock != "cnt":
            return
        self.slot_index = (self.slot_index + 1) % (self.ratio // 4)
        if moment - self.last_rise >= self.crossing.setup:
            self.cnt_after += 1
            if self.cnt_after == self.crossing.first_use:
                self.crossed = self.waiting
                self.slot_index = self.crossing.first_use - 1
        if self.skip:
            self.skip = False
            return
        self._slot(moment + self.code_delay, *self.crossed)

    def _slot(self, moment, band, coarse, x, blend, direction):
        fine = self.modulator.step(x)
        length = slot_length(self.ratio, self.slot_index) if self.crossing.clock == "cnt" else self.ratio
        coarse, fine = slot_code(coarse, fine, self.blender.bit(blend, length), direction)
        kick = self._kick(coarse, fine)
        self.slot_codes = (coarse, fine)
        for field_index, value in enumerate((band, coarse, fine)):
            self._change(moment, field_index, value)
        if kick:
            self._change(moment, KICK, kick)

    def _kick(self, coarse, fine):
        """The ck0 delay of a slot change, in proportion to the weight that the lines it switches carry: a coarse line
        weighs 32 fine LSB a unit, and a change switching w LSB of weight takes w / 512 of the kick measured across
        the coarse MSB (15 coarse units and f5) when coarse moves, or w / 63 of the kick measured between fine 31 and
        32 when only fine moves. The two measured kicks agree on that proportion."""
        kicks = self.figures.slot_kick
        if kicks is None or self.slot_codes is None:
            return 0.0
        before_coarse, before_fine = self.slot_codes
        weight = (coarse ^ before_coarse) * 32 + (fine ^ before_fine)
        if coarse != before_coarse:
            return weight / MSB_WEIGHT * kicks["coarse_to_new" if coarse > before_coarse else "coarse_to_old"]
        if fine != before_fine:
            return weight / FINE_WEIGHT * kicks["fine_up" if fine > before_fine else "fine_down"]
        return 0.0

    def _register(self, moment, band, coarse, x, blend=0, direction=0):
        """Band, coarse, x and the carry's blend registered on a reference edge, for the cnt domain (or, with the
        reference clock, for the modulator at once)."""
        self.waiting = (band, coarse, x, blend, direction)
        if self.crossed is None:
            self.crossed = self.waiting
        if self.crossing.clock == "ref":
            self._slot(moment + self.code_delay, *self.waiting)

    def _filter_edge(self, cycle, moment):
        """PI filter on a rising reference edge; returns the decision and the integral code before the update."""
        up = self.plant.up_at(moment)
        code = self.filter.code
        self.trace.starts.append((self.filter.band, self.filter.coarse, self.filter.integral,
                                  self.modulator.accumulator))
        decision = self.filter.update(up)
        f = self.filter
        self._register(moment, f.band, f.coarse, f.x, f.blend, f.direction)
        self._sample(moment, decision)
        return decision, code

    def _sample(self, moment, decision):
        trace = self.trace
        trace.times.append(moment)
        trace.decisions.append(decision)
        trace.weights.append(self.filter.weight if self.filter else math.nan)
        trace.fine.append(self.codes[2] if self.plant else -1)
        trace.coarse.append(self.codes[1] if self.plant else -1)
        trace.locked.append(trace.lock_cycle is not None)

    def _finish(self):
        # Run on to half a cycle past the last edge, so that its fb edge is recorded too.
        end = self.reference.rise(self.cycle - 1) + self.period / 2
        while self.plant.time < end:
            self.plant.advance(*self.codes, end)
        self.trace.fb_times = numpy.array(self.plant.fb_times)
        if self.record:
            self.trace.clock_edges = self.plant.edge_times()
        return self.trace

    # RUN FROM A STATE

    def track(self, state, cycles, gear=None, step=0.0, step_cycle=None, offsets=()):
        """Run the tracking gear (or the gear given) from state for cycles reference cycles, with the reference
        later by step from step_cycle on and by offsets[k] in cycle k. Returns the Trace."""
        gear = gear or self.gears.tracking
        cycles = integer("cycles", cycles, 2)
        rng = numpy.random.default_rng(self.seed)
        reference = Reference(self.period, 0.0, step, step_cycle, self._ref_jitter(), rng, offsets)
        self._setup(reference, cycles)
        integral = int(round(number("integral", state.integral) * ONE))
        up = state.up if state.up is not None else int(state.phase_error > self.figures.saff["offset"])
        self.filter = PiFilter(state.band, state.coarse, integral, gear, up)
        self.modulator = Modulator(state.accumulator)
        x = integral + integer("applied decision", state.applied, -1, 1) * self.gears.tracking.proportional
        self.waiting = self.crossed = (state.band, state.coarse, x, 0, 0)
        fine = min(max(integral >> 8, 0), 63)
        frequency = self.figures.dco.frequency(state.band, state.coarse, fine)
        delay = self.figures.divider(self.ratio).fb_delay
        start = reference.rise(0) + state.phase_error - delay - (self.ratio - 0.5) / frequency
        self._release(start, (state.band, state.coarse, fine), 0.5, 0)
        self.plant.decisions.append((start, up))
        self.plant.saff.last = up
        self._run(cycles, self._filter_edge)
        return self._finish()

    def _ref_jitter(self):
        return self.noise.ref_jitter if self.noise is not None else 0.0

    # COLD START

    def cold_start(self, start_phase=0.0, divider_phase=0, max_cycles=1600):
        """Reset release at reference edge 0, bias settle, band and coarse search, acquisition, the shift steps and
        tracking until lock, in the order and timing of sequencer.sv, freq_search.sv, freq_counter.sv and
        lock_detect.sv. Returns the Trace, with lock_cycle set when lock was asserted."""
        rng = numpy.random.default_rng(self.seed)
        reference = Reference(self.period, 0.0, 0.0, None, self._ref_jitter(), rng)
        self._setup(reference, max_cycles)
        target = self.figures.divider(self.ratio).target
        searches = [FreqSearch(3, target), FreqSearch(4, target)]
        detector = LockDetect(target)
        state = {"search": 0, "trial": BIAS_SETTLE, "band": searches[0].code, "coarse": SEARCH_COARSE,
                 "window": None, "first_update": None}

        def counted(start):
            """cnt edges of the count window opened on edge start, from edge start - 2 to start + 62."""
            return sum(self.cycle_counts[start - COUNT_LAG + 1:start + WINDOW - COUNT_LAG + 1])

        def on_reference(cycle, moment):
            if cycle < BIAS_SETTLE:
                self._sample(moment, 0)
                return
            if cycle == BIAS_SETTLE:
                self._release(moment + self.code_delay, (state["band"], state["coarse"], SEARCH_FINE), start_phase,
                              divider_phase)
                self._register(moment, state["band"], state["coarse"], SEARCH_FINE * ONE)
                self._sample(moment, 0)
                return

            # SEARCH
            if state["search"] is not None:
                self._sample(moment, 0)
                if cycle - state["trial"] < SEARCH_STEP:
                    return
                search = searches[state["search"]]
                state["window"] = state["trial"] + COUNT_OPEN
                following = search.record(counted(state["window"]))
                state["trial"] = cycle
                if following is None and state["search"] == 0:
                    state["band"], state["search"], following = search.result, 1, searches[1].code
                    self.trace.search["band"] = search.result
                if following is not None:
                    if state["search"] == 0:
                        state["band"] = following
                    else:
                        state["coarse"] = following
                    self._register(moment, state["band"], state["coarse"], SEARCH_FINE * ONE)
                    return
                state["coarse"] = search.result
                self.trace.search.update(coarse=search.result, band_pinned=searches[0].pinned,
                                         coarse_pinned=search.pinned,
                                         counts={"band": searches[0].counts, "coarse": search.counts})
                self.filter = PiFilter(state["band"], state["coarse"], SEARCH_FINE * ONE, self.gears.gear_at(0),
                                       self.plant.up_at(moment))
                self._register(moment, state["band"], state["coarse"], self.filter.x)
                state["search"] = None
                state["first_update"] = cycle + 1
                return

            # GEARS AND LOCK
            update = cycle - state["first_update"]
            tracking = update >= self.gears.tracking_start
            self.filter.gear = self.gears.gear_at(update)
            at_limit = self.filter.at_limit
            decision, code = self._filter_edge(cycle, moment)
            if tracking:
                if detector.edge(code, decision > 0, at_limit) and self.trace.lock_cycle is None:
                    self.trace.lock_cycle = cycle
                    self.trace.locked[-1] = True
            finished = state["window"] + WINDOW + 1
            if cycle >= finished and (cycle - finished) % WINDOW == 0:
                count = counted(cycle - WINDOW - 1)
                if tracking:
                    detector.count(count)

        self.cycle = 0
        while self.trace.lock_cycle is None and self.cycle < max_cycles:
            self._run(self.cycle + 1, on_reference)
        return self._finish() if self.plant else self.trace
