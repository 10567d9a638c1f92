#!/usr/bin/env python3
"""Loop decks of the loop bench: the oscillator fit, the lock code on the loop deck, the settling run and the three
transistor runs, with the whole loop logic (rtl/nenfold_logic.sv) co-simulated through d_cosim. benches/pll.py loop
runs them and compares the transistor runs with the model."""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold import dcobench, logic_ports, loop_measure, measure, spice  # noqa: E402
from nenfold.model import pi_filter  # noqa: E402

HERE = Path(__file__).resolve().parent
LIBRARY = spice.ROOT / "build" / "cosim" / logic_ports.LIBRARY
KIT_CELLS = ("INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")

# OPERATING POINT
N = 16
F_REF = 312.5e6
PERIOD = 1 / F_REF
F_TARGET = N * F_REF
MAX_PERIOD_MOVE = 1.5e-5                        # the reference period may move by 0.0015 percent
EDGE = 20e-12
RAMP = 100e-12
# The loop decks' step, from the step study of the loop decks at tt. At ff ngspice stops on the time step where the
# fastest nodes move, the SAFF's near its threshold among them, and no solver option helped. All three transistor
# runs stopped at their first decision at 1.8 ps and above, and two of them ran past it at 1.58 ps, so the ff decks
# start at 1.6 ps and a stopped run is made again at a smaller step.
CORNER_TMAX = {"ff": 1.6e-12}
TMAX = CORNER_TMAX.get(spice.corner_name(), 2.5e-12)
STEP_FACTORS = (1.0, 0.88, 0.8, 0.72, 0.64, 0.56, 0.5)

# REGISTER PROGRAM
# The logic is reset and programmed on fast reference edges, so the run spends no reference period on it: reset,
# ACQUIRE, PRESET, FRACTION and a CONTROL write that starts the ring in force mode.
PROGRAM_FIRST = 0.2e-9
PROGRAM_SPACING = 0.15e-9
FORCE, TRACK = logic_ports.MODES["force"], logic_ports.MODES["track"]

# OSCILLATOR FIT
FIT_SLOT = 1.2e-9                               # about four periods at 5 GHz after the settling time
FIT_BANDS = range(2, 8)                         # bands 0 and 1 run under 4 GHz at every corner
FIT_DECKS = 2                                   # each stage's codes split over this many decks side by side,
                                                # because at ff the fit's three stages one after another held
                                                # the loop bench's longest path for about 7 minutes

# LOCK CODE ON THE LOOP DECK
# The release kicks the bias up by about 90 mV, and the ring's period then comes within 25 ppm after 2.7 ns at tt
# but only after about 5 ns at ss, where the bias settles more slowly. Cycle 0 waits for both.
RING_SETTLED = 2.8e-9
SETTLED_PPM = 100                               # the ring's period from cycle 0 on, against its settled period
CODE_SETTLE = 0.15e-9                           # after a new code reaches the logic's output
ALIGN_FIRST_CODE = 8.4e-9                       # the first code holds this long after the release, past cycle 0
                                                # even when it waits a divider period more for the ring
# A PRESET write is registered in the cnt domain on the first cnt edge after its load and reaches the ring on the
# second, so up to two cnt periods of each later code's slot pass before its window opens.
ALIGN_SLOT = 3.2e-9
ALIGN_CODES = (1, 2, 0, 3, 1)                   # from the oscillator bench's estimate, in this order, since the
                                                # loop deck ran 0.5 to 3.3 LSBs slower than that bench at tt, ss, ff
# At ff the alignment runs as two decks side by side, because there its single deck of about 19 ns at the corner's
# smallest step held the loop bench, the longest path of CI, for 11 to 12 minutes. The ring settles there within 15
# ppm of its period 2 ns after the release and within 5 ppm by 5 ns (clean-clone CI run of 7eb874c), so the first code's
# settled reading comes from the end of its own hold instead of a slot at the end of the run:
# - the first-code deck holds ALIGN_FIRST_CODE and makes the one code change that gives the code delay;
# - the codes deck starts on the same code, holds it ALIGN_SPLIT_HOLD and then takes the others ALIGN_SLOT each.
# At tt and ss, where the ring settles more slowly after the release (about 5 ns at ss), the single deck stays.
ALIGN_SPLIT_CORNERS = ("ff",)
ALIGN_FIRST_STEPS = (1, 2)
ALIGN_SPLIT_STEPS = (1, 2, 0, 3)
ALIGN_SPLIT_HOLD = 4.2e-9                       # the codes deck's first code, past the ring's settling at ff
ALIGN_SETTLED_READ = 5.0e-9                     # the first code's settled reading, from this long after the release
ALIGN_CHANGE_TAIL = 2.0e-9                      # the first-code deck after its code change: two cnt periods and
                                                # the code delay, with margin

# TRANSISTOR RUNS
# Cycle 0 is the first fb edge after RING_SETTLED from which the divider counts whole periods and the ring's period
# lies within SETTLED_PPM of its settled value, and the first decision falls on the fb edge before it. The TRACK
# write comes TRACK_LEAD before that decision.
TRACK_LEAD = 0.5e-9
# The run goes on past the last reference edge for its fb edge, for the last count window, which is moved by up to
# half an oscillator period and must end a period before the last oscillator edge, and for the last cycle's period
# window, which ends where that edge's codes reach the ring (the second cnt edge, about 1.1 ns at 5 GHz, and margin).
STOP_AFTER = 1.4e-9
LIMIT_EXTRA = 4                                 # limit-cycle run: the model's pattern and these cycles
WINDOW_START = 1                                # DJ window from this cycle to the end of the limit-cycle run
ALTERNATION_CYCLES = 10                         # decisions 0 to 9 all reverse, and 8 are judged
ALTERNATION_MARGIN = 1e-12                      # over the detector's window, hysteresis and the limit cycle
# The step run starts with fb early on two decisions, and from STEP_CYCLE on its reference comes earlier by as much
# as puts fb STEP_PAST late of the threshold from the early side in the model's limit cycle. The decisions turn at
# once and turn back once the phase has come down past the threshold again. Past it by less than half of 3 ps of
# hysteresis and by more than the threshold's spread, the step shows such a hysteresis as well as one cycle more of
# latency, which a step of many picoseconds, deciding one sign for the whole run, cannot.
STEP_PAST = 1.2e-12
STEP_CYCLE = 2                                  # from this cycle, after two cycles in lock
RECOVERY = 8                                    # cycles of the recovery after the step
STEP_CYCLES = STEP_CYCLE + RECOVERY

# SETTLING RUN
SETTLE_ACQUIRE = 64                             # acquisition cycles for a start 16 LSB off, not a search's 160
# The settling deck at tt stopped on the time step at 2.5 ps in the clean-clone run of b2e4bae and again with the
# shorter acquisition, each time after about a third of the run, and ran through at 2.2 ps, so at tt it starts there.
SETTLE_FIRST_FACTOR = {"tt": 0.88}
SETTLE_CYCLES = 334                             # lock comes at cycle 193, so the run passes its second count window
                                                # after lock by 13 cycles
START_OFFSET_LSB = 16                           # presets 16 fine LSBs below the lock code
START_PHASE_ERROR = 150e-12                     # fb late at the start
HOLD_CYCLES = 32
COUNT_WINDOW = 64
BOUND = 8e-12                                   # the specification's limit-cycle bound, peak to peak


class BenchError(ValueError):
    pass


def fill(text, values):
    """Put values into {name} fields; {{...}} stays as ngspice's own braces."""
    def replace(match):
        if match[0].startswith("{{"):
            return match[0][1:-1]
        key = match[1]
        if key not in values:
            raise KeyError(f"no value for {{{key}}}")
        return str(values[key])
    return re.sub(r"\{\{[^{}]*\}\}|\{(\w+)\}", replace, text)


def analysis_seconds(log, where):
    found = re.search(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not found:
        raise spice.SimulationError(f"no analysis time in {where}")
    return float(found[1])


# REGISTER PROGRAM AND REFERENCE

PROGRAM_FIELDS = (("rst", 1), ("we", 1), ("addr", 4), ("wdata", 16))


def program_nodes():
    return [f"{name}_d" for name in logic_ports.nodes(PROGRAM_FIELDS)]


def din_nodes():
    """d_cosim's input nodes, most significant first, with the program's nodes and the bridged clocks."""
    own = {"dec": "dec_d", "cnt": "cnt_d", "up": "up_d", "clk": "clk_d"}
    names = []
    for name in logic_ports.nodes(logic_ports.INPUT[1]):
        names.append(own.get(name, f"{name}_d"))
    return names


def dout_nodes():
    return [f"{name}_d" for name in logic_ports.output_nodes()]


BRIDGED = {**{f"band_thermometer{k}": f"band{k}" for k in range(7)}, **{f"fine{k}": f"fine{k}" for k in range(6)},
           **{f"coarse{k}": f"coarse{k}" for k in range(4)}, "dco_reset": "dco_reset", "locked": "locked"}


def program(edges, writes, reset_edges=1):
    """d_source lines for the register port: each write (register, word) in force over the reference rising edge of
    its index, changing half-way between edges. Edges before reset_edges see rst high."""
    order = logic_ports.nodes(PROGRAM_FIELDS)
    unknown = set(writes) - set(range(len(edges)))
    if unknown:
        raise ValueError(f"writes on edges {sorted(unknown)} of {len(edges)}")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("reference edges must rise")

    def state(index):
        bits = {"rst": int(index < reset_edges), "we": 0, "addr": 0, "wdata": 0}
        if index in writes:
            register, word = writes[index]
            bits.update(we=1, addr=logic_ports.address(register), wdata=word)
        values = []
        for name, size in PROGRAM_FIELDS:
            values += [(bits[name] >> bit) & 1 for bit in reversed(range(size))]
        return dict(zip(order, values))

    lines = []
    for index in range(len(edges)):
        moment = 0.0 if index == 0 else (edges[index - 1] + edges[index]) / 2
        lines.append(f"{moment:.12e} " + " ".join(f"{bit}s" for bit in state(index).values()))
    lines.append(f"{edges[-1] + PROGRAM_SPACING / 2:.12e} " +
                 " ".join(f"{bit}s" for bit in state(len(edges)).values()))
    return "\n".join(lines) + "\n"


def program_edges():
    return [PROGRAM_FIRST + k * PROGRAM_SPACING for k in range(5)]


def start_writes(band, coarse, integral, accumulator, acquire=0):
    """Reset, then ACQUIRE, PRESET, FRACTION and CONTROL in force mode with calibration off. integral is in units
    of 1/256 fine LSB."""
    whole, fraction = divmod(int(integral), 256)
    return {1: ("ACQUIRE", logic_ports.pack("ACQUIRE", acquire_length=acquire)),
            2: ("PRESET", logic_ports.pack("PRESET", band=band, coarse=coarse, integer=whole)),
            3: ("FRACTION", logic_ports.pack("FRACTION", fraction=fraction, accumulator=int(accumulator))),
            4: ("CONTROL", logic_ports.pack("CONTROL", mode=FORCE, cal_enable=0))}


def reference_pwl(rises):
    """The inverted reference source whose rising edges at the buffer's output follow rises, with EDGE
    transitions; each high phase lasts half the shorter of its neighbouring gaps."""
    rises = list(rises)
    points = [(0.0, "{vdd}")]
    for index, rise in enumerate(rises):
        gaps = [rise - rises[index - 1]] if index else []
        if index + 1 < len(rises):
            gaps.append(rises[index + 1] - rise)
        high = min(gaps + [PERIOD]) / 2
        fall = rise + high
        if rise - EDGE / 2 <= points[-1][0]:
            raise ValueError(f"reference edge at {rise:.6g} s comes too soon after the last")
        points += [(rise - EDGE / 2, "{vdd}"), (rise + EDGE / 2, "0"), (fall - EDGE / 2, "0"), (fall + EDGE / 2, "{vdd}")]
    return " ".join(f"{moment:.12g} {level}" for moment, level in points)


def codebuf_lines():
    lines = []
    # A band element is switched in while its line is high, so the complement of the thermometer bit drives it.
    for k in range(1, 8):
        lines.append(f"Xcodeband{k} band{k - 1} b{k}t b{k} vdd 0 codebuf")
        lines.append(f"Cbandt{k} b{k}t 0 {{0.15f*wirescale}}")
    lines.append("Xcodereset dco_reset dco_rst dco_rstb vdd 0 codebuf")
    lines.append("Cresetb dco_rstb 0 {0.15f*wirescale}")
    # Each coarse and fine line's buffer is sized for its own gate load, so the lines of a slot change settle together.
    for k in range(4):
        lines.append(f"Xcodecoarse{k} coarse{k} c{k} c{k}b vdd 0 codebuf {dcobench.codebuf_sizes(f'c{k}')}")
    for k in range(6):
        lines.append(f"Xcodefine{k} fine{k} f{k} f{k}b vdd 0 codebuf {dcobench.codebuf_sizes(f'f{k}')}")
    return "\n".join(lines)


# TRANSISTOR DECK

TRACES = ["v(ref)", "v(fb)", "v(t1)", "v(ck0)", "v(up)", "v(cnt)", "v(locked)", "v(dco_reset)", "v(f0)",
          *[f"v(fine{k})" for k in range(6)], *[f"v(coarse{k})" for k in range(4)], "i(vdd)"]


def transistor_deck(folder, name, rises, writes, stop, tmax=TMAX):
    folder.mkdir(parents=True, exist_ok=True)
    program_file = folder / f"{name}_program.txt"
    program_file.write_text(program(rises, writes))
    bridged = list(BRIDGED)
    values = {
        "header": spice.header(), "cells": spice.cells("loop"),
        "parents": spice.parents("dco.sp", "divider.sp", "phasegen.sp", "phdet.sp"),
        "kit": spice.kit_cells(folder, KIT_CELLS), "ramp": f"{RAMP:.4g}",
        "ref_pwl": reference_pwl(rises), "codebufs": codebuf_lines(),
        "program_nodes": " ".join(program_nodes()), "program_file": program_file,
        "din_nodes": " ".join(din_nodes()), "dout_nodes": " ".join(dout_nodes()),
        "bridged_digital": " ".join(f"{bit}_d" for bit in bridged),
        "bridged_nodes": " ".join(BRIDGED[bit] for bit in bridged),
        "library": LIBRARY, "waveform": folder / f"{name}.txt", "saved": " ".join(TRACES),
        "tstep": "1p", "tstop": f"{stop:.10g}", "tmax": f"{tmax:.3g}",
    }
    return fill((HERE / "loop_track.sp").read_text(), values)


class StepStop(spice.SimulationError):
    """A loop deck stopped on the time step where it may not run at another step."""


def run_deck(folder, name, rises, writes, stop, tmax=TMAX, factors=STEP_FACTORS):
    """Run a loop deck; a run that stops on the time step is run again at each smaller step of factors, and with a
    single factor it raises StepStop."""
    for factor in factors:
        step = tmax * factor
        try:
            log = spice.run(transistor_deck(folder, name, rises, writes, stop, step), folder, name)
            break
        except spice.SimulationError as error:
            stopped = "timestep too small" in (folder / f"{name}.log").read_text().lower()
            if stopped and len(factors) == 1:
                raise StepStop(f"{name} stopped on the time step at {step * 1e12:.2f} ps ({error})") from error
            if not stopped or factor == factors[-1]:
                raise
            (folder / f"{name}.log").rename(folder / f"{name}_step{step * 1e12:.2f}ps.log")
            print(f"# {name}: stopped on the time step at {step * 1e12:.2f} ps, run again ({error})")
    wave = spice.read_wrdata(folder / f"{name}.txt")
    return wave, {"cpu_s": analysis_seconds(log, folder / name), "points": spice.time_points(log, folder / name),
                  "tmax_ps": step * 1e12}


def word_of(wave, prefix, width, vdd):
    return sum((wave[f"v({prefix}{bit})"] > vdd / 2).astype(int) * 2 ** bit for bit in range(width))


def release_time(wave, vdd):
    """The ring's release: the fall of the logic's dco_reset."""
    falls = measure.crossings(wave["time"], wave["v(dco_reset)"], vdd / 2, "fall")
    if falls.size != 1:
        raise BenchError(f"dco_reset fell {falls.size} times, not once")
    return float(falls[0])


# OSCILLATOR FIT

def fit_frequencies(codes, folder, decks=FIT_DECKS):
    """Frequency in GHz of each (band, coarse, fine) code, in order, from oscillator decks run side by side, each
    holding a contiguous share of the codes in slots of FIT_SLOT (folder/deck0, deck1, ...). None for a code whose
    slot shows fewer than three edges (under 2.6 GHz)."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    size = -(-len(codes) // decks)
    shares = [codes[start:start + size] for start in range(0, len(codes), size)]
    vdd = spice.parameters()["vdd"]

    def run(index):
        share = shares[index]
        wave, starts, stop, *_ = dcobench.simulate(share, [FIT_SLOT] * len(share), folder / f"deck{index}", "fit")
        found = []
        for window in dcobench.windows(starts, stop):
            try:
                found.append(dcobench.frequency_of(wave, window, vdd) / 1e9)
            except ValueError:
                found.append(None)
        return found

    with ThreadPoolExecutor(len(shares)) as pool:
        return [value for part in pool.map(run, range(len(shares))) for value in part]


def lock_fine_range(gear):
    """Lowest and highest fine estimate of the fit: the whole codes from which gear's first update carries neither
    up (at or above CARRY_TOP less its proportional term and headroom) nor down (below CARRY_BOTTOM plus them)."""
    inward = gear.proportional + gear.headroom
    low = -(-(pi_filter.CARRY_BOTTOM + inward) // pi_filter.ONE)
    high = -(-(pi_filter.CARRY_TOP - inward) // pi_filter.ONE) - 1
    return low, high


def fit_oscillator(folder, gear):
    """Band, coarse code and fine estimate for 5 GHz on the oscillator bench, with the fine LSB and coarse step. The
    estimate must lie inside the carry points of gear, the tracking gear, because the bench's model holds one coarse
    row."""
    low, high = lock_fine_range(gear)
    middle = [(band, 8, 32) for band in FIT_BANDS]
    by_band = {band: value for (band, _, _), value in zip(middle, fit_frequencies(middle, folder / "bands"))
               if value is not None}
    if not by_band:
        raise spice.SimulationError(f"no band shows three edges in {folder / 'bands'}")
    band = min(by_band, key=lambda index: abs(math.log(by_band[index] * 1e9 / F_TARGET)))
    ends = fit_frequencies([(band, 0, 32), (band, 15, 32)], folder / "coarse")
    if None in ends:
        raise spice.SimulationError(f"coarse 0 or 15 of band {band} shows fewer than three edges in {folder / 'coarse'}")
    coarse = coarse_estimate(ends[0], by_band[band], ends[1], F_TARGET / 1e9)
    # A coarse estimate off by one leaves 5 GHz outside the carry points: move by one and retry.
    for attempt in range(3):
        near = fit_frequencies([(band, coarse, 0), (band, coarse, 63), (band, coarse + 1, 32), (band, coarse, 32)],
                               folder / f"fine{attempt}")
        if None in near:
            raise spice.SimulationError(f"a fine code of band {band} coarse {coarse} shows fewer than three edges in "
                                        f"{folder / f'fine{attempt}'}")
        lsb = (near[1] - near[0]) / 63
        estimate = (F_TARGET / 1e9 - near[0]) / lsb
        if low <= estimate <= high:
            break
        moved = min(max(coarse + (1 if estimate > high else -1), 1), 14)
        if moved == coarse:
            break
        coarse = moved
    if not low <= estimate <= high:
        raise BenchError(f"5 GHz lies at fine {estimate:.2f} of band {band} coarse {coarse}, outside {low} to {high}, "
                         "where the tracking gear carries")
    return {"band": band, "coarse": coarse, "fine": int(round(estimate)), "lsb_hz": lsb * 1e9,
            "coarse_step_hz": (near[2] - near[3]) * 1e9, "bands_ghz": by_band, "cost": folder_cost(folder)}


def folder_cost(folder):
    """CPU seconds and time points of every transient logged under folder, failed attempts included."""
    seconds = points = 0
    for log in sorted(Path(folder).rglob("*.log")):
        text = log.read_text()
        found = re.search(r"(?im)^\s*Transient analysis time\s*=\s*(\S+)", text)
        counted = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", text)
        if found and counted:
            seconds, points = seconds + float(found[1]), points + int(counted[1])
    return {"cpu_s": seconds, "points": points}


def coarse_estimate(low, middle, high, target):
    """Coarse code, 1 to 14, whose fine code 32 lies nearest target on a band that measured low, middle and high at
    coarse 0, 8 and 15 (fine 32). The coarse curve bends, so a quadratic in log frequency is taken through the three."""
    points = numpy.log([low, middle, high])
    if not (numpy.all(numpy.isfinite(points)) and points[0] < points[1] < points[2]):
        raise BenchError(f"coarse codes 0, 8 and 15 read {low}, {middle} and {high}, not rising")
    curve = numpy.polyfit([0.0, 8.0, 15.0], points, 2)
    codes = numpy.arange(16)
    return int(min(max(codes[numpy.argmin(numpy.abs(numpy.polyval(curve, codes) - math.log(target)))], 1), 14))


# LOCK CODE ON THE LOOP DECK

def alignment_plan(fit, steps=ALIGN_CODES, hold=ALIGN_FIRST_CODE):
    """Reference edges, register writes and codes of an alignment run: the ring starts in force mode at the first
    code of steps from the oscillator bench's estimate, holds it hold after the program (past cycle 0 of the
    transistor runs in the first-code run), and moves through the others by PRESET writes. A write on one edge is
    loaded on the next, so the next edge follows the first write closely; the other codes hold ALIGN_SLOT each. A
    code settles within a few ring periods, so its window opens CODE_SETTLE after the logic puts it out. The ring is
    still settling from the release while the first code holds at ss, so in the single run that code comes again at
    the end for its frequency."""
    first = program_edges()
    codes = [fit["fine"] + step for step in steps]
    write = first[-1] + hold
    rises = first + [write, write + PROGRAM_SPACING] + \
        [write + PROGRAM_SPACING + k * ALIGN_SLOT for k in range(1, len(codes) - 1)]
    writes = start_writes(fit["band"], fit["coarse"], codes[0] * 256, 0)
    for index, code in enumerate(codes[1:]):
        writes[len(first) + index] = ("PRESET", logic_ports.pack("PRESET", band=fit["band"], coarse=fit["coarse"],
                                                                  integer=code))
    return rises, writes, codes


def read_alignment(wave, rises, codes, stop, vdd, where, windows=True):
    """One alignment run's release, ring edges, fb and cnt edges after the release, the delay from the reference
    source to ref at the SAFF and from a cnt edge to a code at the ring (on the first code change), the first code's
    ring edges and the end of its hold, and, with windows, the frequency of each later code over its window."""
    t = wave["time"]
    release = release_time(wave, vdd)
    ring = measure.crossings(t, wave["v(t1)"], vdd / 2, "rise")
    fine = word_of(wave, "fine", 6, vdd)
    # A PRESET write on edge k is loaded on edge k + 1, and the code reaches the ring on the second cnt edge after it.
    loads = [release] + rises[len(program_edges()) + 1:]
    ends = loads[1:] + [stop]
    measured = {}
    for index, (code, load, end) in enumerate(zip(codes, loads, ends)):
        if index and not windows:
            break
        if index == 0:
            start = release + RING_SETTLED
        else:
            arrived = numpy.flatnonzero((t > load) & (fine == code))
            if arrived.size == 0:
                raise BenchError(f"fine code {code} never came after {load:.6g} s in {where}")
            start = t[arrived[0]] + CODE_SETTLE
        inside = (t >= start) & (t <= end)
        seen = set(numpy.unique(fine[inside]).tolist())
        if seen != {code}:
            raise BenchError(f"window {index} of {where} shows fine codes {sorted(seen)}, not {code}")
        edges = ring[(ring >= start) & (ring <= end)]
        if edges.size < 6:
            raise BenchError(f"{edges.size} ring edges in window {index} of {where}")
        if index:
            measured[code] = (edges.size - 1) / (edges[-1] - edges[0])
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    # CODE DELAY: from the cnt edge at the logic to bit 0 of the fine code at the ring, on the first code change.
    change = measure.crossings(t, wave["v(f0)"], vdd / 2, "rise" if codes[1] % 2 else "fall")
    change = change[change > loads[1]]
    cnt = measure.crossings(t, wave["v(cnt)"], vdd / 2, "rise")
    if change.size == 0:
        raise BenchError(f"fine bit 0 did not change after {loads[1]:.6g} s in {where}")
    before = cnt[cnt < change[0]]
    return {"measured": measured, "fb": fb[fb > release], "first_end": float(loads[1]), "cnt": cnt[cnt > release],
            "release": release, "ref_delay": float(numpy.median(loop_measure.phase_errors(rises[:ref.size], ref))),
            "code_delay": float(change[0] - before[-1]), "first_code": codes[0],
            "first_ring": ring[(ring > release) & (ring < loads[1])], "last_load": float(loads[-1])}


def settled_reading(edges, start, end):
    """Frequency from the ring edges between start and end, at least six of them."""
    inside = numpy.asarray(edges)[(numpy.asarray(edges) >= start) & (numpy.asarray(edges) <= end)]
    if inside.size < 6:
        raise BenchError(f"{inside.size} ring edges for the first code's settled reading")
    return (inside.size - 1) / (inside[-1] - inside[0])


def align(folder, fit, vdd, tmax=TMAX):
    """Frequency of four fine codes on the loop deck, the fb and cnt edges of the first code, the ring's release and
    its period after it, the delay from the reference source to ref at the SAFF and from a cnt edge to a code at
    the ring: one run, or at ALIGN_SPLIT_CORNERS two side by side (align_split)."""
    if spice.corner_name() in ALIGN_SPLIT_CORNERS:
        return align_split(folder, fit, vdd, tmax)
    rises, writes, codes = alignment_plan(fit)
    stop = rises[-1] + ALIGN_SLOT
    wave, cost = run_deck(folder, "align", rises, writes, stop, tmax)
    found = read_alignment(wave, rises, codes, stop, vdd, folder / "align")
    found.update(cost=cost, settled_at=float((found["last_load"] + stop) / 2 - found["release"]), drift_until=None)
    found["settling"] = ring_settling(found["first_ring"] - found["release"], found["measured"][codes[0]])
    return found


def align_split(folder, fit, vdd, tmax=TMAX):
    """The alignment as two runs side by side at one step: the first-code run (folder, named align) gives everything
    but the other codes' frequencies, with the first code's settled reading from ALIGN_SETTLED_READ after the release
    to the end of its hold, and the codes run (folder/codes) gives those. A run that stops on the time step makes
    both run again at the next step of the ladder, so that the alignment has one step."""
    first_plan = alignment_plan(fit, ALIGN_FIRST_STEPS, ALIGN_FIRST_CODE)
    codes_plan = alignment_plan(fit, ALIGN_SPLIT_STEPS, ALIGN_SPLIT_HOLD)
    decks = [(folder, "align", first_plan, first_plan[0][-1] + ALIGN_CHANGE_TAIL),
             (folder / "codes", "codes", codes_plan, codes_plan[0][-1] + ALIGN_SLOT)]
    for factor in STEP_FACTORS:
        step = tmax * factor
        with ThreadPoolExecutor(len(decks)) as pool:
            futures = [pool.submit(run_deck, where, name, plan[0], plan[1], stop, step, (1.0,))
                       for where, name, plan, stop in decks]
            outcomes = []
            for future in futures:
                try:
                    outcomes.append(future.result())
                except StepStop as error:
                    outcomes.append(error)
        stopped = [outcome for outcome in outcomes if isinstance(outcome, StepStop)]
        if not stopped:
            break
        if factor == STEP_FACTORS[-1]:
            raise stopped[0]
        print(f"# alignment: {stopped[0]}; both runs again at the next step")
    (first_wave, first_cost), (codes_wave, codes_cost) = outcomes
    found = read_alignment(first_wave, first_plan[0], first_plan[2], decks[0][3], vdd, folder / "align",
                           windows=False)
    codes = read_alignment(codes_wave, codes_plan[0], codes_plan[2], decks[1][3], vdd, folder / "codes" / "codes")
    first_code = first_plan[2][0]
    read_from = found["release"] + ALIGN_SETTLED_READ
    measured = dict(codes["measured"])
    measured[first_code] = settled_reading(found["first_ring"], read_from, found["first_end"])
    found.update(measured=measured, drift_until=ALIGN_SETTLED_READ,
                 settled_at=float((read_from + found["first_end"]) / 2 - found["release"]),
                 cost={"cpu_s": first_cost["cpu_s"] + codes_cost["cpu_s"],
                       "points": first_cost["points"] + codes_cost["points"], "tmax_ps": first_cost["tmax_ps"]})
    found["settling"] = ring_settling(found["first_ring"] - found["release"], measured[first_code])
    return found


SETTLING_MARKS = (0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, RING_SETTLED, 3.5e-9, 5.0e-9)
SETTLING_SPAN = 6                               # ring periods in each window


def ring_settling(edges, settled):
    """The ring's mean period over SETTLING_SPAN periods from each of SETTLING_MARKS after the release (edges are
    times after it), as a departure in ppm from the settled frequency's period; None where the edges end."""
    return {mark: ring_departure(edges, settled, mark) for mark in SETTLING_MARKS}


# TRANSISTOR RUNS

def preset_frequency(table, band, coarse, integral):
    """Frequency of the preset integral (in 1/256 LSB) on the loop deck's codes, between its two fine codes."""
    low = integral // 256
    share = (integral % 256) / 256
    return table.frequency(band, coarse, low) + share * (table.frequency(band, coarse, low + 1) -
                                                         table.frequency(band, coarse, low))


def scaled(alignment, times, preset_hz):
    """Edges of the alignment run's first code, moved to the preset frequency about the release."""
    release = alignment["release"]
    return release + (numpy.asarray(times) - release) * alignment["measured"][alignment["first_code"]] / preset_hz


def ring_departure(edges, settled, moment):
    """The ring's mean period over SETTLING_SPAN periods from its first edge at or after moment, as a departure in ppm
    from the settled frequency's period; None where the edges end first."""
    inside = numpy.asarray(edges)[numpy.asarray(edges) >= moment]
    if inside.size <= SETTLING_SPAN:
        return None
    return ((inside[SETTLING_SPAN] - inside[0]) / SETTLING_SPAN * settled - 1) * 1e6


DRIFT_STEP = 0.4e-9                             # marks of the drift read on the alignment run's first code


def ring_drift(alignment):
    """The ring's period excess after the release (a fraction, positive: slow) read on the alignment run's first
    code, as times after the release and values: each window of SETTLING_SPAN periods from a mark every DRIFT_STEP
    gives its value at its middle, and the first code's settled reading, taken in the run's last slot, is none at
    that slot's middle. Where that reading comes from the end of the first code's own hold (the alignment split in
    two runs), the marks stop before it, at drift_until after the release."""
    release = alignment["release"]
    settled = alignment["measured"][alignment["first_code"]]
    until = alignment.get("drift_until")
    times, values = [], []
    mark = RING_SETTLED / 4
    while True:
        departure = ring_departure(alignment["first_ring"], settled, release + mark)
        if departure is None or (until is not None and mark + SETTLING_SPAN / settled > until):
            break
        times.append(mark + SETTLING_SPAN / settled / 2)
        values.append(departure * 1e-6)
        mark += DRIFT_STEP
    if not times or alignment["settled_at"] <= times[-1]:
        raise BenchError("the alignment run gives no drift of its first code before its settled reading")
    return numpy.array(times + [alignment["settled_at"]]), numpy.array(values + [0.0])


def drift_from(profile, start):
    """The model's rate error at time t after an edge that comes start after the release: the profile
    interpolated, its first value before it and none after its settled reading."""
    times, values = profile

    def drift(moment):
        return float(numpy.interp(start + moment, times, values, left=values[0], right=0.0))
    return drift


def cycle_zero(alignment, preset_hz):
    """The predicted fb edges at the preset frequency, and the index of cycle 0's: the first at least RING_SETTLED
    after the release from which the divider's periods are whole and the ring's period, read on the alignment run's
    first code, lies within SETTLED_PPM of its settled value. The divider gives short periods while the ring starts,
    so the first decision's fb edge, the one before, may come less than a period earlier."""
    release = alignment["release"]
    fb = scaled(alignment, alignment["fb"], preset_hz)
    settled = alignment["measured"][alignment["first_code"]]
    gaps = numpy.diff(fb)
    whole = numpy.abs(gaps / (N / preset_hz) - 1) < 0.02
    broken = numpy.flatnonzero(~whole)
    regular = 0 if broken.size == 0 else int(broken[-1]) + 1
    for index in range(max(regular, 1), fb.size):
        if fb[index] < release + RING_SETTLED:
            continue
        if fb[index] > scaled(alignment, [alignment["first_end"]], preset_hz)[0]:
            break
        departure = ring_departure(alignment["first_ring"], settled, alignment["fb"][index])
        if departure is None:
            break
        if abs(departure) <= SETTLED_PPM:
            return fb, index
    raise BenchError("the alignment run's first code ends before the ring settles for cycle 0 of the transistor runs")


def dither_shift(release, cnt_edges, code_delay, fraction, accumulator, moment, lsb_ratio):
    """Delay of an fb edge at moment against a ring at the preset's mean frequency, when the preset's fraction runs
    through the modulator. The first cnt edge after the release only registers the presets' values in the cnt
    domain, so the ring holds the floor code up to the second, and from then each cnt edge sets floor or floor + 1
    for its slot, from the preset accumulator on. cnt_edges are at the logic, code_delay later at the ring. fraction
    and accumulator are in 1/256 LSB, lsb_ratio is a fine LSB over the frequency."""
    if not 0 <= fraction < 256 or not 0 <= accumulator < 256:
        raise ValueError(f"fraction {fraction} or accumulator {accumulator} outside 0 to 255")
    after = [edge for edge in cnt_edges if edge > release]
    marks = [release] + [edge + code_delay for edge in after[1:] if edge + code_delay < moment] + [moment]
    share = fraction / 256
    excess = -share * (marks[1] - marks[0])
    total = accumulator
    for begin, end in zip(marks[1:-1], marks[2:]):
        total += fraction
        bit, total = total >= 256, total % 256
        excess += (bit - share) * (end - begin)
    return -lsb_ratio * excess


def start_rises(alignment, preset_hz, decision_error, error, period, offsets, shifts=(0.0, 0.0)):
    """Reference edges of a transistor run at the buffer output: the program edges, the TRACK write's edge, the
    first decision's edge decision_error before its fb edge, cycle 0's edge error before its fb edge, and then one a
    period, cycle k later by offsets[k]. shifts move the two predicted fb edges (the modulator's share). Returns the
    rises and the index of cycle 0's edge."""
    first = program_edges()
    fb, zero = cycle_zero(alignment, preset_hz)
    decision = fb[zero - 1] + shifts[0] - decision_error
    cycle = fb[zero] + shifts[1] - error
    if cycle - decision < PERIOD / 4:
        raise BenchError(f"the first decision comes {(cycle - decision) * 1e9:.3f} ns before cycle 0")
    track = track_edge(first[-1], decision, fb)
    placed = [track, decision] + [cycle + k * period + offset for k, offset in enumerate(offsets)]
    return first + [rise - alignment["ref_delay"] for rise in placed], len(first) + 2


def track_edge(control, decision, fb):
    """The TRACK write's edge at the SAFF: TRACK_LEAD before the first decision, or earlier, so that no fb edge
    falls while its pulse holds ref high. The fb edges before the first decision then see ref low, as the model's
    start from a decision of fb early takes it."""
    for lead in numpy.arange(TRACK_LEAD, decision - control, 0.05e-9):
        edge = decision - lead
        high = min(edge - control, lead) / 2
        if edge - control >= PROGRAM_SPACING and not numpy.any((fb > edge - EDGE) & (fb < edge + high + EDGE)):
            return edge
    raise BenchError("no room for the TRACK write between the program and the first decision")


def cnt_before(alignment, preset_hz, moment):
    """cnt edges at the logic from the release to moment, scaled from the alignment run to the preset frequency."""
    predicted = scaled(alignment, alignment["cnt"], preset_hz)
    if predicted.size == 0 or predicted[-1] < moment:
        raise BenchError("the alignment run ends before the tracking start")
    return int(numpy.count_nonzero(predicted < moment)), predicted


def modulator_steps(cnt_edges):
    """Steps of the modulator over the first cnt_edges cnt edges after the release: every one but the first, which
    only registers the presets' values in the cnt domain."""
    if cnt_edges < 1:
        raise BenchError(f"{cnt_edges} cnt edges after the release, so the modulator has not started")
    return cnt_edges - 1


def preset_accumulator(accumulator, fraction, cnt_edges):
    """The FRACTION write's accumulator that leaves the modulator at accumulator after cnt_edges cnt edges from the
    release, with the preset fraction (1/256 LSB) on every step."""
    return (accumulator - modulator_steps(cnt_edges) * fraction) % 256


def accumulator_after(preset, fraction, cnt_edges):
    """The modulator's accumulator after cnt_edges cnt edges from the release, from the preset accumulator."""
    return (preset + modulator_steps(cnt_edges) * fraction) % 256


def track_writes(band, coarse, integral, accumulator):
    writes = start_writes(band, coarse, integral, accumulator)
    writes[5] = ("CONTROL", logic_ports.pack("CONTROL", mode=TRACK, cal_enable=0))
    return writes


def applied_marks(edges, cnt, code_delay):
    """Where the codes registered on each reference edge reach the ring: the second cnt edge after it at the logic,
    where the count clock first uses them, plus the code delay."""
    cnt = numpy.asarray(cnt, dtype=float)
    marks = []
    for edge in edges:
        after = cnt[cnt > edge]
        if after.size < 2:
            raise BenchError(f"{after.size} cnt edges after the reference edge at {edge * 1e9:.4f} ns, two needed")
        marks.append(after[1] + code_delay)
    return numpy.array(marks)


def judge_run(wave, rises, zero, vdd, period, code_delay):
    """Per cycle of a transistor run from cycle 0: reference edges at the SAFF, phase errors, the decision on each
    fb edge (read on the next reference edge), the phase error at the first decision and the decision read on cycle
    0's edge, mean oscillator periods between the points where successive edges' codes reach the ring, the oscillator
    edges counted in each reference cycle against N, the mean frequency over the run's whole cycles against N times
    the reference (one more count error when it is off by more than loop_measure.FREQUENCY_BOUND), and the cnt edges
    before cycle 0."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if ref.size != len(rises):
        raise BenchError(f"{ref.size} reference edges at the SAFF, {len(rises)} given")
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ring = measure.crossings(t, wave["v(t1)"], vdd / 2, "rise")
    cnt = measure.crossings(t, wave["v(cnt)"], vdd / 2, "rise")
    edges = ref[zero:]
    errors = loop_measure.phase_errors(edges, fb)
    first_error = float(loop_measure.phase_errors(ref[zero - 1:zero], fb)[0])
    # The decision read on an edge is the retime flop's output just before it.
    read = numpy.interp(edges - 20e-12, t, wave["v(up)"]) > vdd / 2
    decisions = numpy.where(read[1:], 1, -1)
    # A decision's proportional term reaches the ring a cnt period and more after its edge, so each cycle's mean
    # period is taken between the points where successive edges' codes arrive.
    periods = loop_measure.cycle_periods(ring, applied_marks(edges, cnt, code_delay))
    counts = loop_measure.reference_cycle_counts(ring, edges)
    frequency_error = loop_measure.mean_frequency_error(ring, edges, N, period)
    release = release_time(wave, vdd)
    middle = edges + period / 2
    fine = numpy.interp(middle, t, word_of(wave, "fine", 6, vdd).astype(float))
    coarse = numpy.interp(middle, t, word_of(wave, "coarse", 4, vdd).astype(float))
    locked = numpy.interp(edges, t, wave["v(locked)"]) > vdd / 2
    return {"edges": edges, "errors": errors, "decisions": decisions, "first_read": 1 if read[0] else -1,
            "first_error": first_error,
            "periods": periods, "counts": counts, "frequency_error": frequency_error,
            "count_errors": sum(count != N for count in counts) + loop_measure.frequency_count_error(ring, edges, N,
                                                                                                    period),
            "fine": numpy.round(fine), "coarse": numpy.round(coarse), "locked": locked,
            "cnt_before": int(numpy.count_nonzero((cnt > release) & (cnt < edges[0]))), "ring": ring,
            "release": release}


# SETTLING RUN

def settling_deck(folder, fit, lock, lsb_hz, cnt_phase):
    """Behavioural oscillator and divider at the loop deck's lock code, transistor front end and detector, the whole
    logic started in tracking mode with the acquisition gear, 16 fine LSBs below the lock code and fb 150 ps late.
    cnt_phase places the cnt edges after fb's, in oscillator cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    band, coarse, fine = lock
    first_edge = 200e-12 + EDGE / 2
    rises = [first_edge + k * PERIOD for k in range(4)]
    track = rises[3]
    start_code = int(math.floor(fine)) - START_OFFSET_LSB
    # FRACTION keeps its reset value of 0, so its write gives way to ACQUIRE's and the program keeps four edges
    writes = {1: ("PRESET", logic_ports.pack("PRESET", band=band, coarse=coarse, integer=start_code)),
              2: ("ACQUIRE", logic_ports.pack("ACQUIRE", acquire_length=SETTLE_ACQUIRE)),
              3: ("CONTROL", logic_ports.pack("CONTROL", mode=TRACK, cal_enable=0))}
    program_file = folder / "settle_program.txt"
    program_file.write_text(program(rises, writes))
    fine_bits, coarse_bits, band_bits = ([f"{name}{bit}" for bit in reversed(range(width))]
                                         for name, width in (("fine", 6), ("coarse", 4), ("band", 7)))

    def weighted(nodes):
        return " + ".join(f"{2 ** (len(nodes) - 1 - index)} * v({node})" for index, node in enumerate(nodes))

    def sharpness(frequency):
        return f"{2.197 / (2 * math.pi * frequency * EDGE):.4g}"

    frequency = (f"{(F_TARGET + (int(math.floor(fine)) - fine) * lsb_hz) / 1e9:.8g} + {lsb_hz / 1e9:.6g} * "
                 f"(v(fine) - {int(math.floor(fine))}) + {fit['coarse_step_hz'] / 1e9:.6g} * (v(coarse) - {coarse})")
    bridged = list(BRIDGED)
    values = {
        "header": spice.header(),
        "cells": spice.include("refbuf.sp", "fbbuf.sp", "saff.sp", "retime.sp", "cmpbuf.sp", "phdet_comp.sp"),
        "kit": spice.kit_cells(folder, KIT_CELLS),
        "ref_delay": f"{200e-12:.6g}", "ref_low": f"{PERIOD / 2 - EDGE:.6g}", "ref_period": f"{PERIOD:.6g}",
        "band_sum": " + ".join(f"v({node})" for node in band_bits), "coarse_sum": weighted(coarse_bits),
        "fine_sum": weighted(fine_bits), "frequency": frequency, "f_target": f"{F_TARGET:.10g}", "n": N,
        "cnt_ratio": N // 4, "cnt_phase": f"{cnt_phase:.6g}",
        "t_start": f"{track + 100e-12:.6g}", "t_start_end": f"{track + 101e-12:.6g}",
        "t_phase": f"{first_edge + START_PHASE_ERROR:.10g}",
        "sharp_osc": sharpness(F_TARGET), "sharp_fb": sharpness(F_REF), "sharp_cnt": sharpness(F_TARGET * (N // 4) / N),
        "program_nodes": " ".join(program_nodes()), "program_file": program_file,
        "din_nodes": " ".join(din_nodes()), "dout_nodes": " ".join(dout_nodes()),
        "bridged_digital": " ".join(f"{bit}_d" for bit in bridged),
        "bridged_nodes": " ".join(BRIDGED[bit] for bit in bridged),
        "library": LIBRARY, "waveform": folder / "settle.txt",
        "tstep": "1p", "tstop": f"{track + (SETTLE_CYCLES + 0.5) * PERIOD:.6g}", "tmax": "2.5p",
    }
    return fill((HERE / "loop_settle.sp").read_text(), values), track


def settle(folder, fit, lock, lsb_hz, vdd, cnt_after_fb):
    """locked (1 only when the flag holds over the last 32 cycles, the phase error stays inside the limit-cycle
    bound there and decisions of both signs appear, past the second count window after lock), with the run's
    figures. cnt_after_fb is the delay from fb at the SAFF to the next cnt edge at the logic that the divider's own
    measurement gives."""
    chain = fb_chain_delay(folder / "chain", vdd)
    text, track = settling_deck(folder, fit, lock, lsb_hz, (chain + cnt_after_fb) * F_TARGET)
    first = SETTLE_FIRST_FACTOR.get(spice.corner_name(), 1.0)
    steps = [f"{TMAX * factor * 1e12:g}p" for factor in STEP_FACTORS if factor <= first]
    for tmax in steps:
        try:
            deck = re.sub(r"(?m)^(tran \S+ \S+ 0 )\S+", rf"\g<1>{tmax}", text)
            # one rank behind the corner's transistor runs, which are the longer path
            log = spice.run(deck, folder, "settle", priority=int(spice.os.environ.get("NENFOLD_PRIORITY") or 2) + 1)
            break
        except spice.SimulationError:
            if "timestep too small" not in (folder / "settle.log").read_text().lower() or tmax == steps[-1]:
                raise
            (folder / "settle.log").rename(folder / f"settle_{tmax}.log")
            print(f"# settle: stopped on the time step at {tmax}, run again")
    wave = spice.read_wrdata(folder / "settle.txt")
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > track + PERIOD / 2]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    errors = loop_measure.phase_errors(ref, fb)
    decisions = numpy.where(numpy.interp(ref - 20e-12, t, wave["v(up)"]) > vdd / 2, 1, -1)
    flags = numpy.interp(ref, t, wave["v(locked)"]) > vdd / 2
    low = numpy.flatnonzero(~flags)
    lock_cycle = int(low[-1] + 1) if low.size else 0
    held = loop_measure.settled_lock(flags, errors, decisions, BOUND, HOLD_CYCLES)
    long_enough = flags.size - lock_cycle > 2 * COUNT_WINDOW
    codes = [numpy.round(numpy.interp(ref + PERIOD / 2, t, wave[f"v({name})"])) for name in ("fine", "coarse")]
    write_cycles(folder / "settle_cycles.txt", ref, errors, codes[0], codes[1], flags, decisions)
    cnt = measure.crossings(t, wave["v(cnt)"], vdd / 2, "rise")
    late = fb[(fb > ref[-HOLD_CYCLES]) & (fb < cnt[-1])]
    following = cnt[numpy.searchsorted(cnt, late)]
    return {"locked": int(held and long_enough and lock_cycle < flags.size), "lock_cycle": lock_cycle,
            "fb_chain": chain, "cnt_after_fb": float(numpy.median(following - late)),
            "past_windows": int(long_enough), "last_pp_ps": float(numpy.ptp(errors[-HOLD_CYCLES:])) * 1e12,
            "both_signs": int(set(decisions[-HOLD_CYCLES:].tolist()) == {-1, 1}), "cycles": int(flags.size),
            "cpu_s": analysis_seconds(log, folder / "settle"), "points": spice.time_points(log, folder / "settle")}


CHAIN_DECK = """* fb chain of the settling run
{header}
{cells}
.include "{kit}"
.param mismatch=0
.option method=trap

Vdd vdd 0 {{vdd}}
Vref ref 0 0
Bfb fb_source 0 V = {{vdd}} / 2 * (1 - tanh({sharp} * sin(2 * pi * {f_target} * (time - {start}) / {n})))
Xfbdrive 0 vdd fb_source fb_in INVx1_ASAP7_75t_R
Cfb_in fb_in 0 {{0.15f*wirescale}}
Xfbbuf fb_in fb vdd 0 fbbuf
Cfb fb 0 {{1.5f*wirescale}}
Xsaff fb ref saff_q saff_qb vdd 0 saff

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 1p
wrdata {waveform} v(fb)
.endc
.end
"""
CHAIN_START = 0.5e-9


def fb_chain_delay(folder, vdd):
    """Delay from the settling run's behavioural fb source, where it falls through half the supply, to fb at the
    SAFF, through the kit inverter, fbbuf and its wire with the SAFF as its load."""
    folder.mkdir(parents=True, exist_ok=True)
    values = {"header": spice.header(), "cells": spice.include("fbbuf.sp", "saff.sp"),
              "kit": spice.kit_cells(folder, KIT_CELLS), "sharp": f"{2.197 / (2 * math.pi * F_REF * EDGE):.4g}",
              "f_target": f"{F_TARGET:.10g}", "start": f"{CHAIN_START:.6g}", "n": N,
              "stop": f"{CHAIN_START + 2.5 * PERIOD:.6g}", "waveform": folder / "chain.txt"}
    spice.run(fill(CHAIN_DECK, values), folder, "chain")
    wave = spice.read_wrdata(folder / "chain.txt")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    later = fb[fb > CHAIN_START + PERIOD / 2]
    if later.size == 0:
        raise BenchError(f"no fb edge after the second source edge in {folder / 'chain'}")
    return float(later[0] - (CHAIN_START + PERIOD))


def write_cycles(path, edges, errors, fine, coarse, locked, decisions):
    """One row a reference cycle, as benches/plot_loop.py reads it; the decision is the one read on the next edge."""
    decisions = numpy.append(numpy.asarray(decisions), 0)[:len(edges)]
    with open(path, "w") as table:
        table.write("time cycle phase_error_ps fine coarse locked decision\n")
        for cycle, row in enumerate(zip(edges, errors, fine, coarse, locked, decisions)):
            edge, error, fine_code, coarse_code, flag, decision = row
            table.write(f"{edge:.12e} {cycle} {error * 1e12:.4f} {fine_code:.0f} {coarse_code:.0f} {int(flag)} "
                        f"{int(decision)}\n")
