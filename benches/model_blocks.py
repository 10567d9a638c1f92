import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold import dcobench, divider_measure, measure, spice  # noqa: E402
from nenfold.model import isf as isf_measure  # noqa: E402
from nenfold.model import dco as dco_model  # noqa: E402
from nenfold.model import noise  # noqa: E402
import divider as divider_bench  # noqa: E402
import saff_loop  # noqa: E402

F_REF = 312.5e6
TARGET = 5e9
TAPS = tuple(f"t{j}" for j in range(8))
NODES = tuple(f"p{j}" for j in range(8))
WORKERS = 4                                     # ngspice runs of this bench at once

# FREQUENCY DECKS
SETTLE = 0.2e-9                                 # after a band change
CODE_SETTLE = 0.1e-9                            # after a weight change of 64 fine units or less
FIRST_SETTLE = 0.8e-9                           # the ring supply drifts for about 2 ns after reset
WINDOW_PERIODS = 1.4                            # merged tap edges need just over one period
LOW_EDGE_GHZ = {"tt": 1.91, "ss": 1.13, "ff": 3.23}  # lowest band's lowest code, oscillator bench
BAND_RATIO = 1.18                               # band mid to band mid
COARSE_RATIO = 1.015

# COARSE CARRY DECKS
# The mismatch decks give differences of two adjacent slots, which moved by 0.1 LSB or less at a 3 ps step against
# 1.5 ps (design note: Coarse carry).
CARRY_SEEDS = tuple(range(1, 9))                 # the oscillator bench's mismatch seeds
CARRY_SEED_STEPS = (3e-12,) + dcobench.STEPS
# At ff every seed deck stopped on the time step at 3 ps near its first code change once the code buffers had edges of
# about 1.5 ps (clean-clone CI run of da5c031), and each rerun at 1.5 ps, so at ff they start there.
CARRY_SEED_STEPS_FF = dcobench.STEPS

# IMPULSE SENSITIVITY DECK
KICKS = 20
KICK_CHARGE = 2e-15                             # about 1 percent of a node's swing charge
KICK_WIDTH = 6e-12
KICK_SPACING = 2 + 1.15 / KICKS                 # periods; the kicks cover a little more than one cycle
KICK_SETTLE = 0.9                               # periods from a kick to the first edge fitted after it
QUIET = 0.6e-9                                  # span before the first kick that gives the period
SUPPLY_KICKS = 4
SUPPLY_CHARGE = 10e-15                          # 10 mV on the ring supply's 1 pF
SUPPLY_WIDTH = 10e-12
SUPPLY_SPACING = 2.3                            # the ring supply recovers within one period
FROZEN_PHASES = 16

# NOISE DECKS
NOISE_SWEEP = "lin 2 1e3 1e7"                    # the flicker and the white frequency
WHITE_AT = 1e7
FLICKER_AT = 1e3

# DETECTOR-SIDE STAGES
# Stage delays come from the measured block delays split evenly over the block's inverting stages; every stage is
# taken to drive 1 fF with 0.25 V of overdrive at 0.7 V, scaled with the supply.
STAGE_LOAD = 1e-15
OVERDRIVE = 0.25


def corner_process():
    return spice.corners()[spice.corner_name()]["process"] if spice.corner_name() in spice.corners() else "tt"


# RING DECKS

def ring_body():
    """The oscillator's subcircuit body with its ports renamed to the nets of the frequency deck, so that the ring
    nodes p0 to p7 and the supply vr are nets of the deck itself."""
    text = (spice.ROOT / "spice" / "dco.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+dco\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text)
    if not found:
        raise ValueError("no dco subcircuit in spice/dco.sp")
    ports = found[1].replace("\n+", " ").split()
    nets = dcobench.DCO_PORTS.split()
    if len(ports) != len(nets):
        raise ValueError(f"dco has {len(ports)} ports, the frequency deck {len(nets)}")
    rename = dict(zip(ports, nets))
    lines = []
    for line in found[2].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        lines.append(" ".join(rename.get(word, word) if "=" not in word and "{" not in word else word
                              for word in words))
    return "\n".join(lines)


def flat_deck(codes, slots, extra="", vectors=TAPS, step=dcobench.STEPS[0], from_initial=False, mismatch=0,
              seed=None):
    """The oscillator bench's deck with the oscillator written out flat, plus extra elements."""
    text, starts, stop = dcobench.deck(codes, slots, vectors=vectors, step=step, from_initial=from_initial,
                                       mismatch=mismatch, seed=seed)
    text, count = re.subn(r"(?m)^Xdco .*$", lambda _: ring_body(), text)
    if count != 1:
        raise ValueError("the frequency deck has no single oscillator instance")
    text = text.replace("xdco.", "")
    if extra:
        text = text.replace("\n.control", "\n" + extra.rstrip() + "\n.control", 1)
    return text, starts, stop


def simulate(codes, slots, folder, name, extra="", vectors=TAPS, steps=dcobench.STEPS, mismatch=0, seed=None):
    """Run a flat deck, with a smaller step only after a step-size abort; returns the waveform and run figures."""
    folder = Path(folder)

    # As in the oscillator bench, an operating point that fails (seen at ff and at ss cold) or a first time point
    # after it is run again from the reset state, at every step in turn.
    attempts = [(False, step) for step in steps]
    number = 0
    while True:
        from_initial, step = attempts[number]
        text, starts, stop = flat_deck(codes, slots, extra, vectors, step, from_initial, mismatch, seed)
        try:
            log = spice.run(text, folder, name)
            break
        except spice.SimulationError as error:
            message = str(error)
            no_point = ("op failed" in message or "initial timepoint" in message) and not from_initial
            if no_point:
                attempts = attempts[:number + 1] + [(True, step) for step in steps]
            if not (no_point or "Timestep too small" in message) or number == len(attempts) - 1:
                raise
            (folder / f"{name}.log").rename(folder / f"{name}.attempt{number + 1}.log")
            number += 1
    wave = spice.read_wrdata(folder / "wave.txt")
    (folder / "wave.txt").rename(folder / f"{name}.wave.txt")
    return wave, starts, stop, spice.time_points(log, folder / f"{name}.log")


def slot_for(frequency, settle=SETTLE):
    return settle + WINDOW_PERIODS / frequency + 2 * dcobench.EDGE


def slot_frequencies(wave, starts, stop, vdd, settle=SETTLE):
    windows = dcobench.windows(starts, stop, settle)
    windows[0] = (windows[0][0] + FIRST_SETTLE, windows[0][1])
    found = []
    for window in windows:
        _, period = measure.tap_intervals_deg(wave["time"], [wave[tap] for tap in TAPS], vdd / 2, *window)
        found.append(1 / period)
    return found


# OSCILLATOR FREQUENCIES

def measure_bands(folder):
    """Frequency of every band at coarse 8 and fine 32, the codes of the band search."""
    vdd = spice.parameters()["vdd"]
    low = LOW_EDGE_GHZ.get(corner_process(), min(LOW_EDGE_GHZ.values())) * 1e9
    codes = [(band, 8, 32) for band in range(dcobench.BANDS)]
    slots = [slot_for(0.8 * 1.15 * low * BAND_RATIO ** band) for band in range(dcobench.BANDS)]
    slots[0] += FIRST_SETTLE
    wave, starts, stop, points = simulate(codes, slots, folder, "bands")
    return {band: f for band, f in enumerate(slot_frequencies(wave, starts, stop, vdd))}, points


def target_code(bands):
    """Band holding 5 GHz nearest its middle code, and the coarse code expected nearest 5 GHz in it."""
    band = min(bands, key=lambda index: abs(math.log(bands[index] / TARGET)))
    coarse = 8 + round(math.log(TARGET / bands[band]) / math.log(COARSE_RATIO))
    return band, int(min(max(coarse, 1), 14))


def measure_table(folder, band, coarses, carry, f_mid, name="table"):
    """Frequency of the fine codes that a coarse carry joins (23 and 55) at each coarse code given, and of fine 31
    and 32 at the carry coarse, with the code buffer's delay from its input to its output."""
    vdd = spice.parameters()["vdd"]
    low, high = dco_model.CARRY_CODES
    codes = []
    for coarse in coarses:
        codes.append((band, coarse, low))
        if coarse == carry:
            codes += [(band, coarse, 31), (band, coarse, 32)]
        codes.append((band, coarse, high))
    slots = [slot_for(0.85 * f_mid * COARSE_RATIO ** (coarse - 8), CODE_SETTLE) for _, coarse, _ in codes]
    slots[0] += FIRST_SETTLE
    wave, starts, stop, points = simulate(codes, slots, folder, name, vectors=TAPS + ("sf5", "f5"))
    table = dict(zip(codes, slot_frequencies(wave, starts, stop, vdd, CODE_SETTLE)))

    # f5 rises once at every coarse code, between fine 23 and 55
    source = measure.crossings(wave["time"], wave["sf5"], vdd / 2, "rise")
    buffered = measure.crossings(wave["time"], wave["f5"], vdd / 2, "rise")
    delays = [buffered[buffered > edge][0] - edge for edge in source if numpy.any(buffered > edge)]
    if not delays:
        raise ValueError(f"the fine code line never switched in {folder}")
    return table, float(numpy.median(delays)), points


# COARSE CARRY UNDER MISMATCH

def carry_boundaries(coarse):
    """One boundary (coarse code c to c + 1) of each kind, nearest coarse: a carry from c sets the bit above its
    trailing ones and clears them, so the four kinds change one to four coarse bits."""
    found = []
    for kind in range(4):
        codes = [c for c in range(dcobench.COARSE_MAX) if dco_model.boundary_kind(c) == kind]
        found.append(min(codes, key=lambda c: (abs(c - coarse), c)))
    return sorted(found)


def measure_carry_seed(folder, band, boundaries, f_mid, seed, steps=None):
    """Frequencies of the two codes that each boundary's carry joins, (c, 55) and (c + 1, 23), under the mismatch of
    one seed (none for seed 0)."""
    if steps is None:
        steps = CARRY_SEED_STEPS_FF if spice.corner_name() == "ff" else CARRY_SEED_STEPS
    vdd = spice.parameters()["vdd"]
    low, high = dco_model.CARRY_CODES
    codes = []
    for coarse in boundaries:
        codes += [(band, coarse, high), (band, coarse + 1, low)]
    slots = [slot_for(0.85 * f_mid * COARSE_RATIO ** (coarse - 8), CODE_SETTLE) for _, coarse, _ in codes]
    slots[0] += FIRST_SETTLE
    wave, starts, stop, points = simulate(codes, slots, folder, f"seed{seed}", steps=steps, mismatch=int(seed > 0),
                                          seed=seed or None)
    found = dict(zip(codes, slot_frequencies(wave, starts, stop, vdd, CODE_SETTLE)))
    return [[coarse, found[(band, coarse, high)], found[(band, coarse + 1, low)]] for coarse in boundaries], points


# IMPULSE SENSITIVITY

def triangle(times, charge, width):
    """PWL points of current pulses of the given charge, one at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def measure_isf(folder, code, frequency):
    """Delay per charge injected into P0 against its phase, delay per charge into the ring supply, and the ring's
    node voltages at FROZEN_PHASES points of one cycle, from one transient with charge kicks."""
    vdd = spice.parameters()["vdd"]
    period = 1 / frequency
    begin = dcobench.RESET + dcobench.START
    first = begin + QUIET
    kicks = first + numpy.arange(KICKS) * KICK_SPACING * period
    supply_kicks = kicks[-1] + (2.5 + numpy.arange(SUPPLY_KICKS) * SUPPLY_SPACING) * period
    length = supply_kicks[-1] + 2.5 * period - begin
    extra = "\n".join(["* CHARGE KICKS", f"Ikick 0 p0 {triangle(kicks, KICK_CHARGE, KICK_WIDTH)}",
                       f"Isupply 0 vr {triangle(supply_kicks, SUPPLY_CHARGE, SUPPLY_WIDTH)}"])
    wave, starts, stop, points = simulate([code], [length], folder, "isf", extra, TAPS + NODES + ("vr",))
    found = analyse_isf(wave, kicks, supply_kicks, period, vdd)
    found["points"] = points
    return found


def analyse_isf(wave, kicks, supply_kicks, period, vdd):
    """The impulse-sensitivity deck's waveform read into sensitivities and frozen states."""
    begin = dcobench.RESET + dcobench.START
    first = kicks[0]
    t = wave["time"]

    # Phase of each kick in the cycle of P0
    swing = (t > begin) & (t < first)
    level = 0.5 * (wave["p0"][swing].min() + wave["p0"][swing].max())
    rises = measure.crossings(t, wave["p0"], level, "rise")
    phases = isf_measure.kick_phases(rises, kicks)

    # Edge delay at each kick
    times, owners = isf_measure.merged_edges(t, [wave[tap] for tap in TAPS], vdd / 2, dcobench.RESET + 0.1e-9)
    shifts, measured = isf_measure.kick_shifts(times, owners, numpy.append(kicks, supply_kicks),
                                               KICK_SETTLE * period, (begin + 0.1e-9, first - period / 8))
    node_shifts, supply = shifts[:KICKS], float(numpy.mean(shifts[KICKS:]))

    # Frozen states over the last whole cycle before the first kick
    start = rises[rises < first - period][-1]
    moments = start + numpy.arange(FROZEN_PHASES) / FROZEN_PHASES * measured
    frozen = [{node: float(numpy.interp(moment, t, wave[node])) for node in NODES + ("vr",)} for moment in moments]
    tap_delay = measure.crossings(t, wave["t0"], vdd / 2, "fall")
    tap_delay = tap_delay[tap_delay > start][0] - start
    return {"phases": phases.tolist(), "delay_per_charge": (node_shifts / KICK_CHARGE).tolist(),
            "supply_delay_per_charge": supply / SUPPLY_CHARGE,
            "supply_spread": float(numpy.std(shifts[KICKS:]) / SUPPLY_CHARGE),
            "period": float(measured), "frozen": frozen, "frozen_phases": (numpy.arange(FROZEN_PHASES) / FROZEN_PHASES).tolist(),
            "tap_delay": float(tap_delay)}


# NOISE AT FROZEN PHASES

def code_lines(code, vdd):
    band, coarse, fine = dcobench.check_code(code)
    lines = [f"Vb{k} b{k} 0 {vdd if band < k else 0:g}" for k in range(1, dcobench.BANDS)]
    for k in range(4):
        bit = (coarse >> k) & 1
        lines += [f"Vc{k} c{k} 0 {vdd * bit:g}", f"Vc{k}b c{k}b 0 {vdd * (1 - bit):g}"]
    for k in range(6):
        bit = (fine >> k) & 1
        lines += [f"Vf{k} f{k} 0 {vdd * bit:g}", f"Vf{k}b f{k}b 0 {vdd * (1 - bit):g}"]
    return lines


def ring_noise_deck(code, state, stepping=True):
    """The ring frozen at one state, with P0's current sensed for .noise."""
    vdd = spice.parameters()["vdd"]
    lines = ["* ring noise at a frozen phase", spice.header().rstrip(), ".param mismatch=0",
             spice.include(*dcobench.LEAVES).rstrip(),
             "* At -40 C the operating point fails without a path to ground on the series nodes of the off stacks.",
             ".option rshunt=1e10",
             "* Source stepping alone finds most frozen states' operating points in about 60 iterations, where the",
             "* default order spends about 600 on a failed Newton run and gmin stepping.",
             ".option noopiter gminsteps=0" if stepping else "", "", "* SUPPLIES AND CODES",
             "Vdco vdco 0 {vdd}", "Vaux vdd 0 {vdd}", "Vss vss 0 0", "Vrst rst 0 0", *code_lines(code, vdd), "",
             "* RING", ring_body(), "Xbias vss vbp vdd vss bias", "",
             "* HELD NODES", f"Vhold0 p0 0 dc {state['p0']:.6f} ac 1", "Hsense sense 0 Vhold0 1",
             *[f"Vhold{j} p{j} 0 dc {state[f'p{j}']:.6f}" for j in range(1, 8)],
             f"Vholdr vr 0 dc {state['vr']:.6f}", "", ".control", "set filetype=ascii",
             f"noise v(sense) vhold0 {NOISE_SWEEP} 1", "setplot noise1", "write phase.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_noise_phase(folder, code, state):
    folder = Path(folder)
    (folder / "phase.raw").unlink(missing_ok=True)

    # The default order first, because source stepping spent about 290 CPU s before it failed at two phases at ff
    # with the 9-fin coarse unit, where the default order takes 3 to 6 s at every phase; a phase whose operating
    # point the default order does not find runs again with source stepping alone.
    try:
        spice.run(ring_noise_deck(code, state, stepping=False), folder, "ring_noise")
    except spice.SimulationError:
        (folder / "ring_noise.log").rename(folder / "ring_noise.attempt1.log")
        spice.run(ring_noise_deck(code, state), folder, "ring_noise")
    frequency, spectra = noise.read_noise_raw(folder / "phase.raw")
    return noise.split_sources(frequency, spectra, WHITE_AT, FLICKER_AT)


def measure_ring_noise(folder, code, frozen, pool=None):
    """White density and flicker coefficient of every device's current into P0, at each frozen state, with every
    ring node and the ring supply held at its value from the transient. One deck a phase, so that a phase whose
    operating point fails stops the bench by itself."""
    folder = Path(folder)
    jobs = [(folder / f"phase{number}", code, state) for number, state in enumerate(frozen)]
    if pool is None:
        return [ring_noise_phase(*job) for job in jobs]
    return [future.result() for future in [pool.submit(ring_noise_phase, *job) for job in jobs]]


def measure_supply_noise(folder, supply):
    """White density and flicker coefficient of the header and bias current into the held ring supply."""
    folder = Path(folder)
    lines = ["* supply noise", spice.header().rstrip(), ".param mismatch=0",
             spice.include("bias.sp", "dcohead.sp").rstrip(),
             "Vdco vdd 0 {vdd}", "Vss vss 0 0", "Vrst rst 0 0", "Xbias vss vbp vdd vss bias",
             "Xhead vbp rst vr vdd vss dcohead", f"Vholdr vr 0 dc {supply:.6f} ac 1", "Hsense sense 0 Vholdr 1",
             ".control", "set filetype=ascii", f"noise v(sense) vholdr {NOISE_SWEEP} 1", "setplot noise1",
             "write supply.raw", ".endc", ".end"]
    (folder / "supply.raw").unlink(missing_ok=True)
    spice.run("\n".join(lines) + "\n", folder, "supply_noise")
    frequency, spectra = noise.read_noise_raw(folder / "supply.raw")
    total = spectra["onoise_spectrum"] ** 2
    white = float(total[numpy.argmin(numpy.abs(numpy.log(frequency / WHITE_AT)))])
    low = float(total[numpy.argmin(numpy.abs(numpy.log(frequency / FLICKER_AT)))])
    return white, max(low - white, 0.0) * FLICKER_AT


# DETECTOR

def measure_saff(folder, tmax):
    """Flips from each side, offset, hysteresis, window and delays of the SAFF and retime flop in the loop's own
    setup at the loop decks' maximum step tmax (benches/saff_loop.py)."""
    found = saff_loop.measure_detector(folder, tmax)
    figures = {key: float(found[key]) for key in ("offset", "hysteresis", "flip_from_early", "flip_from_late",
                                                  "resolution_early", "resolution_late", "window", "late_span",
                                                  "resolve", "clk_q", "retime_clk_q", "ref_edge", "cpu_s", "tmax")}
    figures.update(points=found["points"], undecided=found["undecided"], cycles=found["cycles"])
    return figures


# DIVIDER
DIVIDER_STEP = 2e-12                             # delays only, no frequency
DIVIDER_SETTLE = 2                              # division periods for start-up; it divides by N from the second on
DIVIDER_PERIODS = 4.5                           # division periods after the start-up ones, three of them counted

def measure_divider(folder, ratio):
    """Delay from the t1 edge that ends a division period to fb at the SAFF clock, and the t1 edge and delay of
    every cnt edge at the logic, at N times the reference frequency."""
    vdd = spice.parameters()["vdd"]
    folder = Path(folder)
    name = f"n{ratio}"
    period = 1 / (ratio * F_REF)
    text, _ = divider_bench.deck(ratio, ratio * F_REF, DIVIDER_STEP, f"{name}.txt")
    start = divider_bench.RAMP + DIVIDER_SETTLE * ratio * period
    text, count = re.subn(r"(?m)^\.tran (\S+) \S+", lambda found: f".tran {found[1]} {start + DIVIDER_PERIODS * ratio * period:.6g}", text)
    if count != 1:
        raise ValueError("the divider deck has no single .tran line")
    log = spice.run(text, folder, name)
    wave, points = spice.read_wrdata(folder / f"{name}.txt"), spice.time_points(log, folder / f"{name}.log")
    t1 = divider_bench.rises(wave, "t1", vdd / 2)
    fb = divider_bench.rises(wave, "fbclock", vdd / 2)
    count = divider_bench.rises(wave, "count", vdd / 2)
    fb = fb[fb > start]
    if fb.size < 3:
        raise ValueError(f"{fb.size} fb edges after the start in {folder}")
    if divider_measure.ratio_errors(t1, divider_bench.rises(wave, "fb", vdd / 2), ratio, start, 3):
        raise ValueError(f"the divider does not divide by {ratio} in {folder}")

    def source(edge):
        before = numpy.flatnonzero(t1 < edge)
        if before.size == 0:
            raise ValueError(f"no t1 edge before {edge:.6g} s in {folder}")
        return int(before[-1]), float(edge - t1[before[-1]])

    fb_sources = [source(edge) for edge in fb]
    fb_delay = float(numpy.median([delay for _, delay in fb_sources]))
    origin = fb_sources[0][0]
    cnt = {}
    for edge in count[count > t1[origin]]:
        index, delay = source(edge)
        cnt.setdefault((index - origin) % ratio, []).append(delay)
    edges = sorted((index, float(numpy.median(delays))) for index, delays in cnt.items())
    if len(edges) != ratio // 4:
        raise ValueError(f"{len(edges)} cnt edges a division period at N = {ratio}, not {ratio // 4}, in {folder}")
    periods = measure.count_per_period(count, fb)
    if divider_measure.worst_count(periods[1:], ratio // 4) != ratio // 4:
        raise ValueError(f"cnt edges per fb period differ from {ratio // 4} in {folder}")
    return {"fb_delay": fb_delay, "cnt_edges": [[index, delay] for index, delay in edges], "points": points}


# WHOLE MEASUREMENT

def measure_dco(folder, pool, then=None):
    """Band frequencies, the table of the band near 5 GHz, impulse sensitivity and noise of the ring, and the kick
    of a slot's code change (seconds, later edges positive). then() is called once the band deck is queued, to
    queue other blocks beside it."""
    folder = Path(folder)
    queued = pool.submit(measure_bands, folder / "bands")
    if then is not None:
        then()
    bands, points = queued.result()
    band, coarse = target_code(bands)
    f_mid = bands[band]
    lower = pool.submit(measure_table, folder / "table_low", band, range(0, 8), coarse, f_mid, "table_low")
    upper = pool.submit(measure_table, folder / "table_high", band, range(8, 16), coarse, f_mid, "table_high")
    boundaries = carry_boundaries(coarse)
    seeds = {seed: pool.submit(measure_carry_seed, folder / "carry", band, boundaries, f_mid, seed)
             for seed in CARRY_SEEDS}
    kicked = pool.submit(measure_isf, folder / "isf", (band, coarse, 32), f_mid * COARSE_RATIO ** (coarse - 8))
    slot_kick = pool.submit(dcobench.slot_kick, folder / "slot_kick", band, coarse,
                            lambda code: f_mid * COARSE_RATIO ** (code[1] + code[2] / 32 - 9))
    sensitivity = kicked.result()
    supply = pool.submit(measure_supply_noise, folder / "supply_noise",
                         float(numpy.mean([state["vr"] for state in sensitivity["frozen"]])))
    ring = measure_ring_noise(folder / "ring_noise", (band, coarse, 32), sensitivity["frozen"], pool)
    table, delays = {}, []
    for part in (lower, upper):
        found, delay, counted = part.result()
        table.update(found)
        delays.append(delay)
        points += counted
    supply_white, supply_flicker = supply.result()
    points += sensitivity.pop("points")
    carry_seeds = []
    for seed, future in seeds.items():
        found, counted = future.result()
        carry_seeds.append({"seed": seed, "boundaries": found})
        points += counted
    table.update({(b, 8, 32): f for b, f in bands.items()})
    slot_kick = slot_kick.result()
    points += slot_kick["points"]
    vdd = spice.parameters()["vdd"]
    return {"target_band": band, "carry_coarse": coarse, "slot_kick": dcobench.kick_components(slot_kick),
            "slot_kick_lines": dcobench.kick_lines(slot_kick, vdd),
            "slot_kick_changes": dcobench.kick_changes(slot_kick),
            "table": [[*code, f] for code, f in sorted(table.items())],
            "codebuf_delay": float(numpy.mean(delays)), "carry_seeds": carry_seeds, "isf": sensitivity,
            "ring_noise": ring,
            "supply_noise": {"white": supply_white, "flicker": supply_flicker}}, points


def measure_blocks(folder, ratios=(13, 14, 15, 16), parts=("dco", "saff", "divider"), saff_tmax=saff_loop.loop.TMAX):
    """Every block measurement the model needs, with at most WORKERS ngspice runs at once. The detector is measured
    at the maximum step saff_tmax, the loop decks' own. Returns the raw measurements."""
    folder = Path(folder)
    began = time.time()
    results = {}
    queued = {}

    def others():
        if "saff" in parts:
            queued["saff"] = pool.submit(measure_saff, folder / "saff", saff_tmax)
        if "divider" in parts:
            queued["divider"] = {ratio: pool.submit(measure_divider, folder / "divider", ratio) for ratio in ratios}

    # The detector and divider decks need nothing from the oscillator, so they run beside the band deck, whose
    # result every other oscillator deck waits for.
    with ThreadPoolExecutor(WORKERS) as pool:
        if "dco" in parts:
            results["dco"], results["dco_points"] = measure_dco(folder / "dco", pool, others)
        else:
            others()
        if "saff" in queued:
            results["saff"] = queued["saff"].result()
        if "divider" in queued:
            results["divider"] = {str(ratio): future.result() for ratio, future in queued["divider"].items()}
    results["wall_s"] = time.time() - began
    return results
