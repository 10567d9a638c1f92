import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from nenfold.model import noise
from nenfold.model.checks import number, series
from nenfold.model.dco import DcoTable
from nenfold.model.divider import RATIOS, Divider
from nenfold.model.isf import Isf

SAFF_KEYS = ("offset", "hysteresis", "window", "clk_q", "retime_clk_q")

# DETECTOR-SIDE NOISE ESTIMATE
# Stages of each path, with the measured delay shared evenly among them. fb: divbuf (2), the first cell's modulus
# path to fb's rising edge (4) and fbbuf (2). ref: refbuf (2) and the SAFF's input split from d to the pair gates
# (2), each about half of ref's measured edge. Delivered clock: tapbuf (1) and the phase buffer (3), each taken as
# slow as tapbuf.
FB_STAGES = 8
REF_STAGES = 4
CLOCK_STAGES = 4
STAGE_LOAD = 1e-15
OVERDRIVE = 0.25                                # at 0.7 V, scaled with the supply
SAFF_INPUT = 1e-15                              # input-pair gate capacitance whose kT/C noise the latch samples


@dataclass
class NoiseFigures:
    """Noise of the loop's blocks. The oscillator's timing rate has the one-sided density c_white + c_flicker / f,
    with each source's share in sources; fb_jitter and ref_jitter are white jitter of each edge at the SAFF, and
    clock_jitter of each delivered clock edge after the oscillator."""
    c_white: float
    c_flicker: float
    fb_jitter: float
    ref_jitter: float
    clock_jitter: float
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("c_white", "c_flicker", "fb_jitter", "ref_jitter", "clock_jitter"):
            number(name, getattr(self, name), low=0)


class Figures:
    """Block figures of one corner, as the model uses them."""

    def __init__(self, dco, code_delay, saff, dividers, noise_figures=None, corner="tt", vdd=0.7, temperature=25.0):
        if not isinstance(dco, DcoTable):
            raise ValueError("dco must be a DcoTable")
        self.dco = dco
        self.code_delay = number("code delay", code_delay, positive=True)
        self.saff = {key: number(f"SAFF {key}", saff[key]) for key in SAFF_KEYS}
        for key in ("window", "clk_q", "retime_clk_q"):
            number(f"SAFF {key}", self.saff[key], low=0)
        self.dividers = {}
        for ratio, divider in dict(dividers).items():
            if not isinstance(divider, Divider) or divider.ratio != int(ratio):
                raise ValueError(f"divider for N = {ratio} is not a Divider of that ratio")
            self.dividers[int(ratio)] = divider
        if not self.dividers:
            raise ValueError("no divider figures")
        self.noise = noise_figures
        self.carry_seeds = {}                   # mismatch seed: its measured carry boundaries
        self.slot_kick = None                   # delay of ck0 at a slot change across a carry or fine 31 to 32
        self.corner = corner
        self.vdd = number("vdd", vdd, positive=True)
        self.temperature = number("temperature", temperature)

    def divider(self, ratio):
        if ratio not in self.dividers:
            raise KeyError(f"no divider figures for N = {ratio}")
        return self.dividers[ratio]

    def with_dco(self, dco):
        copy = object.__new__(Figures)
        copy.__dict__.update(self.__dict__)
        copy.dco = dco
        return copy

    # FROM THE BLOCK BENCHES

    @classmethod
    def from_measurements(cls, raw, corner, vdd, temperature):
        """Figures from the raw block measurements of the model bench (see benches/model_blocks.py)."""
        dco_raw, saff_raw, divider_raw = raw["dco"], raw["saff"], raw["divider"]
        table = {}
        for row in dco_raw["table"]:
            if len(row) != 4:
                raise ValueError(f"table row {row!r} is not band, coarse, fine, frequency")
            table[tuple(row[:3])] = row[3]
        dco = DcoTable(table, dco_raw["target_band"], dco_raw["carry_coarse"])
        code_delay = number("code buffer delay", dco_raw["codebuf_delay"], positive=True) + \
            number("retime clock to q", saff_raw["retime_clk_q"], positive=True)
        dividers = {int(ratio): Divider(int(ratio), entry["fb_delay"], entry["cnt_edges"])
                    for ratio, entry in divider_raw.items()}
        if any(ratio not in RATIOS for ratio in dividers):
            raise ValueError(f"divider ratios {sorted(dividers)} outside {RATIOS}")
        figures = cls(dco, code_delay, saff_raw, dividers, None, corner, vdd, temperature)
        figures.carry_seeds = {int(entry["seed"]): entry["boundaries"] for entry in dco_raw.get("carry_seeds", [])}
        if "slot_kick" in dco_raw:
            figures.slot_kick = slot_kicks(dco_raw["slot_kick"])
        figures.noise = noise_figures(dco_raw, saff_raw, dividers, vdd, temperature)
        figures.isf = Isf(dco_raw["isf"]["phases"], dco_raw["isf"]["delay_per_charge"])
        return figures

    @classmethod
    def load(cls, path):
        path = Path(path)
        data = json.loads(path.read_text())
        for key in ("corner", "vdd", "temperature", "raw"):
            if key not in data:
                raise KeyError(f"{path} has no {key}")
        return cls.from_measurements(data["raw"], data["corner"], data["vdd"], data["temperature"])


KICKS = ("coarse_to_new", "coarse_to_old", "fine_up", "fine_down")


def slot_kicks(measured):
    """Delay of ck0 (seconds, positive: later than an instant switch) at a slot change from (c, 55) to (c + 1, 23)
    (coarse_to_new) and back (coarse_to_old), and from fine 31 to 32 (fine_up) and back (fine_down)."""
    missing = [key for key in KICKS if key not in measured]
    if missing:
        raise KeyError(f"slot kick has no {', '.join(missing)}")
    return {key: number(f"slot kick {key}", measured[key]) for key in KICKS}


def noise_figures(dco_raw, saff_raw, dividers, vdd, temperature):
    """Oscillator noise from the impulse sensitivity and the frozen-phase noise, and white jitter of the other
    blocks estimated from the channel noise of their stages."""
    sensitivity = dco_raw["isf"]
    isf = Isf(sensitivity["phases"], sensitivity["delay_per_charge"])
    tables = [{name: (number("white", value[0], low=0), number("flicker", value[1], low=0))
               for name, value in table.items()} for table in dco_raw["ring_noise"]]
    ring_white, ring_flicker, _ = noise.ring_coefficients(isf, series("frozen phases", sensitivity["frozen_phases"], 4),
                                                          tables)
    supply = dco_raw["supply_noise"]
    supply_white, supply_flicker = noise.supply_coefficients(sensitivity["supply_delay_per_charge"], supply["white"],
                                                             supply["flicker"])
    overdrive = OVERDRIVE * vdd / 0.7
    fb_delay = max(divider.fb_delay for divider in dividers.values())
    fb = noise.stage_jitter([fb_delay / FB_STAGES] * FB_STAGES, STAGE_LOAD, vdd, overdrive, temperature)
    ref_edge = number("ref edge", saff_raw["ref_edge"], positive=True)
    ref = noise.stage_jitter([ref_edge / 2] * REF_STAGES, STAGE_LOAD, vdd, overdrive, temperature)
    slew = 0.8 * vdd / ref_edge
    sampler = math.sqrt(2 * noise.BOLTZMANN * (temperature + 273.15) / SAFF_INPUT) / slew
    tap = number("tap delay", sensitivity["tap_delay"], positive=True)
    clock = noise.stage_jitter([tap] * CLOCK_STAGES, STAGE_LOAD, vdd, overdrive, temperature)
    sources = {"ring_white": ring_white, "ring_flicker": ring_flicker, "supply_white": supply_white,
               "supply_flicker": supply_flicker, "fb_path": fb, "ref_path": ref, "saff": sampler, "clock_path": clock}
    return NoiseFigures(ring_white + supply_white, ring_flicker + supply_flicker, math.hypot(fb, sampler), ref, clock,
                        sources)


def synthetic(frequency=5e9, lsb=0.0005, coarse_step=0.015, carry_lsb=1.5, band=5, code_delay=60e-12,
              offset=0.0, window=1e-12, fb_delay=46e-12, noise_figures=None, hysteresis=0.0):
    """Figures of an idealised loop, for tests and studies: a band whose fine 32 at coarse 8 runs at frequency, a
    fine LSB and coarse step as shares of it, and the measured divider edge pattern at every N."""
    table = {}
    for coarse in range(16):
        base = frequency * (1 + coarse_step * (coarse - 8) - 32 * lsb)
        table[(band, coarse, 0)] = base
        table[(band, coarse, 63)] = base + frequency * lsb * 63
    for other in range(8):
        table[(other, 8, 32)] = frequency * 1.18 ** (other - band)
    mean = frequency * lsb
    low = table[(band, 8, 0)] + (frequency * lsb * 63 - carry_lsb * mean) / 62 * 31
    table[(band, 8, 31)], table[(band, 8, 32)] = low, low + carry_lsb * mean
    dividers = {ratio: Divider(ratio, fb_delay, [(index, 40e-12) for index in range(3, ratio, 4)][:ratio // 4])
                for ratio in RATIOS}
    saff = {"offset": offset, "hysteresis": hysteresis, "window": window, "clk_q": 40e-12, "retime_clk_q": 50e-12}
    return Figures(DcoTable(table, band, 8), code_delay, saff, dividers, noise_figures)
