import heapq
import math
from collections import deque
from dataclasses import dataclass

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from nenfold import logic_ports
from nenfold.model.loop import F_REF
from nenfold.model.plant import Plant, Reference

FEMTO = 1e15
DIVIDER_OFFSET = 8                              # {ext, p2, p1, p0} = N - 8
CNT_HIGH = 1.5                                  # DCO periods that cnt stays high


class BenchError(RuntimeError):
    """A case that cannot go on: its cycle limit, an unknown output, a broken thermometer."""


@dataclass
class Sample:
    """What one rising reference edge took and showed."""
    cycle: int
    time: float
    rst: int
    up: int
    dec: int
    out: dict


@dataclass
class CntEdge:
    time: float
    cycle: int                                  # latest rising reference edge before it
    band: int
    coarse: int
    fine: int


@dataclass
class PlantSource:
    """The model's plant: DCO, divider, SAFF and retime flop, released when dco_reset falls."""
    figures: object
    start_phase: float = 0.0
    divider_phase: int = 0
    record: bool = False                        # keep every oscillator edge, for a TIE
    plant: Plant = None

    def release(self, bench, moment, codes, ratio):
        self.plant = Plant(self.figures, ratio, bench.reference, moment, self.start_phase, self.divider_phase,
                           record=self.record)

    def hold(self):
        self.plant = None

    def up(self, bench, cycle):
        if self.plant is None:
            return 0
        return self.plant.up_at(bench.reference.rise(cycle))

    def cnt_times(self, bench, cycle):
        return []


@dataclass
class ScriptSource:
    """cnt edges and retimed decisions from a script: counts(cycle) cnt edges spread over each reference cycle
    while the DCO is released, and ups(cycle) the decision read on rising edge cycle."""
    counts: object
    ups: object
    released: bool = False

    def release(self, bench, moment, codes, ratio):
        self.released = True

    def hold(self):
        self.released = False

    def up(self, bench, cycle):
        return int(self.ups(cycle))

    def cnt_times(self, bench, cycle):
        if not self.released:
            return []
        count = int(self.counts(cycle))
        if count <= 0:
            return []
        start = bench.reference.rise(cycle)
        return [start + (index + 0.5) / count * bench.period for index in range(count)]


class Ports:
    """Field positions of the top's vectors, from nenfold/logic_ports.py."""

    def __init__(self):
        self.input_name, fields = logic_ports.INPUT
        self.inputs = logic_ports.positions(fields)
        self.outputs = [(name, logic_ports.positions(fields)) for name, fields in logic_ports.OUTPUTS]

    def pack(self, values):
        word = 0
        for name, value in values.items():
            high, low = self.inputs[name]
            if not 0 <= value < 1 << (high - low + 1):
                raise BenchError(f"input {name} = {value} does not fit its field")
            word |= value << low
        return word

    def unpack(self, vectors):
        fields = {}
        for (name, positions), word in zip(self.outputs, vectors):
            for field_name, (high, low) in positions.items():
                fields[field_name] = (word >> low) & ((1 << (high - low + 1)) - 1)
        thermometer = fields.pop("band_thermometer")
        band = bin(thermometer).count("1")
        if thermometer != (1 << band) - 1:
            raise BenchError(f"band thermometer {thermometer:07b} is not a thermometer code")
        fields["band"] = band
        fields["ratio"] = (fields["ext"] << 3 | fields["p2"] << 2 | fields["p1"] << 1 | fields["p0"]) + DIVIDER_OFFSET
        return fields


def field_word(register, **values):
    return logic_ports.pack(register, **values)


def defaults(register):
    return {name: reset for name, _, _, reset in logic_ports.REGISTERS[register][1]}


def field_top(register, name):
    for field_name, high, low, _ in logic_ports.REGISTERS[register][1]:
        if field_name == name:
            return (1 << (high - low + 1)) - 1
    raise KeyError(f"{register} has no field {name}")


class LogicBench:
    """Drives nenfold_logic edge by edge around a plant or a script, within a limit of reference cycles."""

    def __init__(self, dut, figures, limit, source=None, detector=None):
        self.dut = dut
        self.figures = figures
        self.code_delay = figures.code_delay
        self.period = 1 / F_REF
        self.ports = Ports()
        now = get_sim_time("fs")
        self.reference = Reference(self.period, (math.ceil(now / 1e6) + 1) * 1e6 / FEMTO)
        self.limit = limit
        self.cycle = 0
        self.source = source
        self.detector = detector
        self.inputs = {name: 0 for name in self.ports.inputs}
        self.inputs["rst"] = 1
        self.requests = deque()
        self.watch = 0
        self.heap = []
        self.order = 0
        self.samples = []
        self.cnt_edges = []
        self.fb = []
        self.hooks = []
        self.last = None
        self.dco_codes = None
        self.cnt_high = False
        self._push(now / FEMTO + 1e-12, "start")
        self._push(self.reference.rise(0), "rise", 0)

    # EVENTS

    def _push(self, moment, kind, payload=None):
        heapq.heappush(self.heap, (moment, self.order, kind, payload))
        self.order += 1

    async def _goto(self, moment):
        step = round(moment * FEMTO) - get_sim_time("fs")
        if step < 0:
            raise BenchError(f"event at {moment:.6e} s lies in the simulator's past")
        await Timer(max(step, 1), "fs")

    def _drive(self):
        getattr(self.dut, self.ports.input_name).value = self.ports.pack(self.inputs)

    def _read(self):
        try:
            vectors = [int(getattr(self.dut, name).value) for name, _ in self.ports.outputs]
        except ValueError as error:
            raise BenchError(f"an output is unknown after edge {self.cycle}: {error}") from None
        return self.ports.unpack(vectors)

    @staticmethod
    def codes_of(out):
        return out["band"], out["coarse"], out["fine"]

    async def _event(self):
        moment = self.heap[0][0]
        plant = getattr(self.source, "plant", None)
        if plant is not None and moment >= plant.time:
            slot = plant.advance(*self.dco_codes, moment)
            self.fb += slot.fb
            if slot.reason == "cnt":
                await self._cnt(slot.time)
                return
        _, _, kind, payload = heapq.heappop(self.heap)
        await getattr(self, "_" + kind)(moment, payload)

    async def _start(self, moment, _):
        await self._goto(moment)
        self._drive()

    async def _rise(self, moment, cycle):
        self.inputs["clk"] = 1
        await self._goto(moment)
        self._drive()
        await ReadOnly()
        try:
            out = self._read()
        except BenchError:
            # Before the reset has taken, an output may still be unknown.
            if not self.inputs["rst"]:
                raise
            out = None
        sample = Sample(cycle, moment, self.inputs["rst"], self.inputs["up"], self.inputs["dec"], out)
        self.samples.append(sample)
        self._push(moment + self.period / 2, "fall", cycle)
        self._push(self.reference.rise(cycle + 1), "rise", cycle + 1)
        self.cycle = cycle + 1
        if out is None:
            return
        if self.detector is not None:
            self.detector.record(out["select"], out["chop"], (out["trim90"], out["trim180"], out["trim270"]))

        # DCO
        previous = self.last
        if previous is None or previous["dco_reset"] != out["dco_reset"]:
            if out["dco_reset"]:
                if self.source is not None:
                    self.source.hold()
            elif self.source is not None:
                self.dco_codes = self.codes_of(out)
                self.source.release(self, moment + self.code_delay, self.codes_of(out), out["ratio"])
        elif previous["ratio"] != out["ratio"] and not out["dco_reset"]:
            raise BenchError(f"the divider program moved to N = {out['ratio']} while the DCO ran")
        if previous is not None and self.codes_of(previous) != self.codes_of(out):
            self._push(moment + self.code_delay, "apply", self.codes_of(out))
        self.last = out

        if self.source is not None:
            for when in self.source.cnt_times(self, cycle):
                self._push(when, "script_cnt")
        for hook in list(self.hooks):
            hook(self, sample)

    async def _fall(self, moment, cycle):
        self.inputs["clk"] = 0
        self.inputs["up"] = self.source.up(self, cycle + 1) if self.source is not None else 0
        if self.detector is not None:
            self.inputs["dec"] = self.detector.fire()
        self.inputs["we"] = 0
        self.inputs["addr"] = self.watch
        if self.requests:
            request = self.requests.popleft()
            for name, value in request.items():
                self.inputs[name] = value
        await self._goto(moment)
        self._drive()

    async def _cnt(self, moment):
        if self.cnt_high:
            raise BenchError("a cnt edge came before cnt fell")
        self.inputs["cnt"] = 1
        self.cnt_high = True
        await self._goto(moment)
        self._drive()
        await ReadOnly()
        out = self._read()
        self.cnt_edges.append(CntEdge(moment, self.cycle - 1, *self.codes_of(out)))
        if self.codes_of(out) != self.codes_of(self.last):
            self._push(moment + self.code_delay, "apply", self.codes_of(out))
        self.last = dict(self.last, band=out["band"], coarse=out["coarse"], fine=out["fine"])
        high = self.period / 8
        plant = getattr(self.source, "plant", None)
        if plant is not None:
            high = CNT_HIGH / plant.dco.frequency(*self.dco_codes)
        self._push(moment + high, "cnt_fall")

    async def _script_cnt(self, moment, _):
        await self._cnt(moment)

    async def _cnt_fall(self, moment, _):
        self.inputs["cnt"] = 0
        self.cnt_high = False
        await self._goto(moment)
        self._drive()

    async def _apply(self, moment, codes):
        self.dco_codes = codes

    # RUNNING

    async def edges(self, count):
        """Run count more rising reference edges; returns the last sample."""
        end = self.cycle + count
        while self.cycle < end:
            if self.cycle > self.limit:
                raise BenchError(f"the case ran past its limit of {self.limit} reference cycles")
            await self._event()
        return self.samples[-1]

    async def until(self, predicate, within):
        """Run until a sample meets predicate, at most within edges; returns that sample or None."""
        for _ in range(within):
            sample = await self.edges(1)
            if predicate(sample):
                return sample
        return None

    # REGISTER PORT AND RESET

    async def drain(self):
        """Run until a rising edge has taken every queued input change."""
        while self.requests:
            await self.edges(1)
        return self.samples[-1]

    async def reset(self, edges=2):
        """rst high over edges rising edges; returns the index of the first edge with rst low (the release)."""
        for _ in range(edges):
            self.requests.append({"rst": 1})
        self.requests.append({"rst": 0})
        await self.drain()
        return self.cycle - 1

    async def write(self, register, word):
        """Takes the write on the next rising edge; returns that edge's index."""
        return await self.write_address(logic_ports.address(register), word)

    async def write_address(self, address, word):
        self.requests.append({"we": 1, "addr": address, "wdata": word})
        await self.drain()
        return self.cycle - 1

    async def read(self, register):
        """The register's word as it stood on the next rising edge."""
        return await self.read_address(logic_ports.address(register))

    async def read_address(self, address):
        self.requests.append({"we": 0, "addr": address})
        return (await self.drain()).out["rdata"]

    def watching(self, register):
        """Keep addr on a register between reads and writes, so that every sample's rdata shows it."""
        self.watch = logic_ports.address(register)
