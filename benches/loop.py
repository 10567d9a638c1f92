#!/usr/bin/env python3
"""Loop decks of the loop bench: the oscillator fit, the lock code on the loop deck, the settling run and the two
transistor runs, with the whole loop logic (rtl/nenfold_logic.sv) co-simulated through d_cosim. benches/pll.py loop
runs them and compares the transistor run's step response with the model."""
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold import dcobench, logic_ports, loop_measure, measure, spice  # noqa: E402
import divider  # noqa: E402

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
TMAX = 1.5e-12                                  # the loop decks' step, from the step study at tt

# REGISTER PROGRAM
# The logic is reset and programmed on fast reference edges before the ring starts, so the run spends no
# reference period on it: reset, ACQUIRE, PRESET, FRACTION and a CONTROL write that starts the ring in force mode.
PROGRAM_FIRST = 0.3e-9
PROGRAM_SPACING = 0.4e-9
FORCE, TRACK = logic_ports.MODES["force"], logic_ports.MODES["track"]

# OSCILLATOR FIT
FIT_SLOT = 1.2e-9                               # about four periods at 5 GHz after the settling time

# LOCK CODE ON THE LOOP DECK
SETTLED = 4.0e-9                                # ring supply and bias within 5 ppm after 3.65 ns at tt
CODE_SETTLE = 1.0e-9                            # after a new code reaches the ring
ALIGN_FIRST_CODE = 6.7e-9                       # the first code holds this long after the ring starts, past the fb
                                                # edge on which the transistor runs are placed (about 6.4 ns)
ALIGN_CODES = (1, 2, 0, 3)                      # from the oscillator bench's estimate, in this order, since the
                                                # loop deck ran 0.5 to 2 LSBs slower than that bench at tt, ss, ff

# TRANSISTOR RUNS
START_ERROR = 5e-12                             # fb late at the first decision, outside the SAFF's window
TRACK_START = 4.3e-9                            # first decision's reference edge after the ring's release
LIMIT_CYCLES = 26                               # limit-cycle run: decisions applied
WINDOW = (10, 26)                               # DJ window, in cycles of that run
STEP = 16e-12                                   # step run: the reference later by this
STEP_CYCLE = 2                                  # from this cycle of the step run
STEP_CYCLES = 26                                # the model crossed zero 21 cycles after the step at tt

# SETTLING RUN
SETTLE_CYCLES = 460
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
    for k in range(4):
        lines.append(f"Xcodecoarse{k} coarse{k} c{k} c{k}b vdd 0 codebuf")
    for k in range(6):
        lines.append(f"Xcodefine{k} fine{k} f{k} f{k}b vdd 0 codebuf")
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


def run_deck(folder, name, rises, writes, stop, tmax=TMAX):
    """Run a loop deck; a run that stops on the time step is run again at 0.8 and then 0.6 times the step."""
    for factor in (1.0, 0.8, 0.6):
        step = tmax * factor
        try:
            log = spice.run(transistor_deck(folder, name, rises, writes, stop, step), folder, name, priority=2)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in (folder / f"{name}.log").read_text().lower() or factor == 0.6:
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

def fit_oscillator(folder):
    """Band, coarse code and fine estimate for 5 GHz on the oscillator bench, with the fine LSB and coarse step."""
    vdd = spice.parameters()["vdd"]
    middle = [(band, 8, 32) for band in range(8)]
    wave, starts, stop, *_ = dcobench.simulate(middle, [FIT_SLOT] * len(middle), folder / "bands", "bands")
    by_band = {}
    for (band, _, _), window in zip(middle, dcobench.windows(starts, stop)):
        try:
            by_band[band] = dcobench.frequency_of(wave, window, vdd) / 1e9
        except ValueError:
            continue                            # under 2.6 GHz: fewer than three edges in the slot
    if not by_band:
        raise spice.SimulationError(f"no band shows three edges in {folder / 'bands'}")
    band = min(by_band, key=lambda index: abs(math.log(by_band[index] * 1e9 / F_TARGET)))
    ends = dcobench.frequencies([(band, 0, 32), (band, 15, 32)], folder / "coarse", slot=FIT_SLOT)
    slope = (ends[1] - ends[0]) / 15
    coarse = min(max(int(round((F_TARGET / 1e9 - ends[0]) / slope)), 1), 14)
    # The coarse curve bends, so the first guess may leave 5 GHz outside the fine range: move by one and retry.
    for attempt in range(3):
        near = dcobench.frequencies([(band, coarse, 0), (band, coarse, 63), (band, coarse + 1, 32), (band, coarse, 32)],
                                    folder / f"fine{attempt}", slot=FIT_SLOT)
        lsb = (near[1] - near[0]) / 63
        fine = int(round((F_TARGET / 1e9 - near[0]) / lsb))
        if 4 <= fine <= 59:
            break
        moved = min(max(coarse + (1 if fine > 59 else -1), 1), 14)
        if moved == coarse:
            break
        coarse = moved
    if not 4 <= fine <= 59:
        raise BenchError(f"5 GHz lies at fine code {fine} of band {band} coarse {coarse}, too near an end")
    return {"band": band, "coarse": coarse, "fine": fine, "lsb_hz": lsb * 1e9,
            "coarse_step_hz": (near[2] - near[3]) * 1e9, "bands_ghz": by_band}


# LOCK CODE ON THE LOOP DECK

def alignment_plan(fit):
    """Reference edges, register writes and codes of the alignment run: the ring starts in force mode at the first
    code of ALIGN_CODES from the oscillator bench's estimate and moves through the others by PRESET writes. A write
    on one edge is loaded on the next, so the first write comes just after the fb edge on which the transistor runs
    are placed and the next edge follows it closely; the other codes hold a reference period each."""
    first = program_edges()
    codes = [fit["fine"] + step for step in ALIGN_CODES]
    write = first[-1] + ALIGN_FIRST_CODE
    rises = first + [write, write + PROGRAM_SPACING] + \
        [write + PROGRAM_SPACING + k * PERIOD for k in range(1, len(codes) - 1)]
    writes = start_writes(fit["band"], fit["coarse"], codes[0] * 256, 0)
    for index, code in enumerate(codes[1:]):
        writes[len(first) + index] = ("PRESET", logic_ports.pack("PRESET", band=fit["band"], coarse=fit["coarse"],
                                                                  integer=code))
    return rises, writes, codes


def align(folder, fit, vdd):
    """Frequency of four fine codes on the loop deck, the fb edges of the first code, the ring's release, the
    delay from the reference source to ref at the SAFF and from a cnt edge to a code at the ring."""
    rises, writes, codes = alignment_plan(fit)
    stop = rises[-1] + PERIOD
    wave, cost = run_deck(folder, "align", rises, writes, stop)
    t = wave["time"]
    release = release_time(wave, vdd)
    ring = measure.crossings(t, wave["v(t1)"], vdd / 2, "rise")
    fine = word_of(wave, "fine", 6, vdd)
    # A PRESET write on edge k is loaded on edge k + 1, and the code reaches the ring on the next cnt edge.
    loads = [release] + rises[len(program_edges()) + 1:]
    ends = loads[1:] + [stop]
    measured = {}
    for index, (code, load, end) in enumerate(zip(codes, loads, ends)):
        start = release + SETTLED if index == 0 else load + CODE_SETTLE
        inside = (t >= start) & (t <= end)
        seen = set(numpy.unique(fine[inside]).tolist())
        if seen != {code}:
            raise BenchError(f"window {index} of {folder / 'align'} shows fine codes {sorted(seen)}, not {code}")
        edges = ring[(ring >= start) & (ring <= end)]
        if edges.size < 6:
            raise BenchError(f"{edges.size} ring edges in window {index} of {folder / 'align'}")
        measured[code] = (edges.size - 1) / (edges[-1] - edges[0])
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fb = fb[(fb > release) & (fb < loads[1])]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref_delay = float(numpy.median(loop_measure.phase_errors(rises[:ref.size], ref)))
    # CODE DELAY: from the cnt edge at the logic to bit 0 of the fine code at the ring, on the first code change.
    change = measure.crossings(t, wave["v(f0)"], vdd / 2, "rise" if codes[1] % 2 else "fall")
    change = change[change > loads[1]]
    cnt = measure.crossings(t, wave["v(cnt)"], vdd / 2, "rise")
    if change.size == 0:
        raise BenchError(f"fine bit 0 did not change after {loads[1]:.6g} s in {folder / 'align'}")
    before = cnt[cnt < change[0]]
    code_delay = float(change[0] - before[-1])
    return {"measured": measured, "fb": fb, "cnt": cnt[cnt > release], "release": release, "ref_delay": ref_delay, "code_delay": code_delay,
            "cost": cost, "first_code": codes[0]}


# TRANSISTOR RUNS

def placed_rises(alignment, preset_hz, start_error, period, cycles, step_cycle=None, step=0.0):
    """Reference edges at the buffer output: the program edges, the TRACK write's edge, the first decision's edge
    start_error before the fb edge predicted at the preset frequency, and then every period. Returns the rises and
    the index of the first decision's edge (cycle 0 of the run is the edge after it)."""
    release = alignment["release"]
    scale = alignment["measured"][alignment["first_code"]] / preset_hz
    predicted = release + (alignment["fb"] - release) * scale
    candidates = predicted[predicted >= release + TRACK_START]
    if candidates.size == 0:
        raise BenchError("the alignment run has no fb edge after the tracking start")
    decision = candidates[0] - start_error
    first = program_edges()
    placed = [decision - PERIOD] + [decision + k * period for k in range(cycles + 2)]
    if step_cycle is not None:
        placed = [rise + (step if index >= 2 + step_cycle else 0.0) for index, rise in enumerate(placed)]
    # The program edges stay where the alignment run had them, so the ring is released at the same moment.
    return first + [rise - alignment["ref_delay"] for rise in placed], len(first) + 1


def predicted_cnt_edges(alignment, preset_hz, before):
    """cnt edges from the release to the moment before, scaled from the alignment run to the preset frequency."""
    release = alignment["release"]
    scale = alignment["measured"][alignment["first_code"]] / preset_hz
    predicted = release + (alignment["cnt"] - release) * scale
    if predicted.size == 0 or predicted[-1] < before:
        raise BenchError("the alignment run ends before the tracking start")
    return int(numpy.count_nonzero(predicted < before))


def track_writes(band, coarse, integral, accumulator):
    writes = start_writes(band, coarse, integral, accumulator)
    writes[5] = ("CONTROL", logic_ports.pack("CONTROL", mode=TRACK, cal_enable=0))
    return writes


def judge_run(wave, rises, first_decision, vdd, period):
    """Per cycle of a transistor run from cycle 0 (the edge after the first decision's edge): reference edges at the
    SAFF, phase errors, decisions read on the next edge, mean oscillator periods and edge counts, and the
    modulator's cnt edges before cycle 0."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if ref.size != len(rises):
        raise BenchError(f"{ref.size} reference edges at the SAFF, {len(rises)} given")
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ring = measure.crossings(t, wave["v(t1)"], vdd / 2, "rise")
    cnt = measure.crossings(t, wave["v(cnt)"], vdd / 2, "rise")
    edges = ref[first_decision + 1:]
    errors = loop_measure.phase_errors(edges, fb)
    # The decision read on an edge is the retime flop's output just before it.
    read = numpy.interp(edges - 20e-12, t, wave["v(up)"]) > vdd / 2
    decisions = numpy.where(read[1:], 1, -1)
    periods = loop_measure.cycle_periods(ring, edges)
    counts = measure.count_errors(ring, fb[(fb > edges[0] - period / 2) & (fb < edges[-1])], N)
    release = release_time(wave, vdd)
    first_read = 1 if read[0] else -1
    middle = edges + period / 2
    fine = numpy.interp(middle, t, word_of(wave, "fine", 6, vdd).astype(float))
    coarse = numpy.interp(middle, t, word_of(wave, "coarse", 4, vdd).astype(float))
    locked = numpy.interp(edges, t, wave["v(locked)"]) > vdd / 2
    return {"edges": edges, "errors": errors, "decisions": decisions, "first_read": first_read, "periods": periods,
            "fine": numpy.round(fine), "coarse": numpy.round(coarse), "locked": locked,
            "count_errors": int(counts), "cnt_before": int(numpy.count_nonzero((cnt > release) & (cnt < edges[0]))),
            "ring": ring}


# SETTLING RUN

def settling_deck(folder, fit, lock, lsb_hz):
    """Behavioural oscillator and divider at the loop deck's lock code, transistor front end and detector, the whole
    logic started in tracking mode with the acquisition gear, 16 fine LSBs below the lock code and fb 150 ps late."""
    folder.mkdir(parents=True, exist_ok=True)
    band, coarse, fine = lock
    first_edge = 200e-12 + EDGE / 2
    rises = [first_edge + k * PERIOD for k in range(4)]
    track = rises[3]
    start_code = int(math.floor(fine)) - START_OFFSET_LSB
    writes = {1: ("PRESET", logic_ports.pack("PRESET", band=band, coarse=coarse, integer=start_code)),
              2: ("FRACTION", logic_ports.pack("FRACTION", fraction=0, accumulator=0)),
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
        "cnt_ratio": N // 4, "t_start": f"{track + 100e-12:.6g}", "t_start_end": f"{track + 101e-12:.6g}",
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


def settle(folder, fit, lock, lsb_hz, vdd):
    """locked (1 only when the flag holds over the last 32 cycles, the phase error stays inside the limit-cycle
    bound there and decisions of both signs appear, past the second count window after lock), with the run's
    figures."""
    text, track = settling_deck(folder, fit, lock, lsb_hz)
    for attempt, tmax in enumerate(("2.5p", "2p", "1.5p")):
        try:
            deck = re.sub(r"(?m)^(tran \S+ \S+ 0 )\S+", rf"\g<1>{tmax}", text)
            log = spice.run(deck, folder, "settle", priority=3)
            break
        except spice.SimulationError:
            if "timestep too small" not in (folder / "settle.log").read_text().lower() or attempt == 2:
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
    return {"locked": int(held and long_enough and lock_cycle < flags.size), "lock_cycle": lock_cycle,
            "past_windows": int(long_enough), "last_pp_ps": float(numpy.ptp(errors[-HOLD_CYCLES:])) * 1e12,
            "both_signs": int(set(decisions[-HOLD_CYCLES:].tolist()) == {-1, 1}), "cycles": int(flags.size),
            "cpu_s": analysis_seconds(log, folder / "settle"), "points": spice.time_points(log, folder / "settle")}


def write_cycles(path, edges, errors, fine, coarse, locked, decisions):
    """One row a reference cycle, as benches/plot_loop.py reads it; the decision is the one read on the next edge."""
    decisions = numpy.append(numpy.asarray(decisions), 0)[:len(edges)]
    with open(path, "w") as table:
        table.write("time cycle phase_error_ps fine coarse locked decision\n")
        for cycle, row in enumerate(zip(edges, errors, fine, coarse, locked, decisions)):
            edge, error, fine_code, coarse_code, flag, decision = row
            table.write(f"{edge:.12e} {cycle} {error * 1e12:.4f} {fine_code:.0f} {coarse_code:.0f} {int(flag)} "
                        f"{int(decision)}\n")


# DIVIDER AT EVERY RATIO

def divider_misses(folder, vdd, ratio):
    """Missed input edges per fb period on the transistor divider with its buffers at its output frequency."""
    wave, start, *_ = divider.simulate(folder / f"n{ratio}", f"n{ratio}", ratio, ratio * F_REF)
    return divider.ratio_errors(wave, start, ratio, vdd)
