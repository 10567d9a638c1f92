#!/usr/bin/env python3
import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold import dcobench, loop_measure, measure, spice  # noqa: E402
import divider  # noqa: E402

HERE = Path(__file__).resolve().parent
LIBRARY = spice.ROOT / "build" / "cosim" / "loop_core.so"
KIT_CELLS = ("INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")

# OPERATING POINT
N = 16
F_REF = 312.5e6
PERIOD = 1 / F_REF
F_TARGET = N * F_REF
HOLD_CYCLES = 32

# OSCILLATOR FIT
FIT_SLOT = 1.2e-9                               # about four periods at 5 GHz after the settling time

# SETTLING RUN
SETTLE_CYCLES = 120
START_OFFSET_LSB = 2                            # presets two fine LSBs below the lock code
START_PHASE_ERROR = 30e-12                      # fb late at the start

# TRANSISTOR RUN
ALIGN_EDGE = 3                                  # fb edge after the oscillator's release that ref is placed on
STEP_CYCLE = 8                                  # reference phase step at this cycle
STEP_SIZE = 16e-12
TRANSISTOR_CYCLES = 11                          # after the aligned edge
TAIL_CYCLES = 8                                 # DJ and power are taken over the cycles before the step
WHOLE_CYCLES = 120
RAMP = 100e-12
DCO_RELEASE = 600e-12
PRESET_EDGE = 200e-12                           # an extra reference edge that loads the presets before the release
EDGE = 20e-12
TMAX = 1.5e-12                                  # runs through since the dummies carry their output wire load


def analysis_seconds(log, where):
    found = re.search(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not found:
        raise spice.SimulationError(f"no analysis time in {where}")
    return float(found[1])


def time_points(log, where):
    found = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log)
    if not found:
        raise spice.SimulationError(f"no step count in {where}")
    return int(found[1])


def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def preset_nodes(band, coarse, fine):
    """Supply or ground for each preset bit, most significant first as din packs them."""
    bits = f"{N - 13:02b}{fine:06b}{coarse:04b}{band:03b}"
    return ["high" if bit == "1" else "0" for bit in bits]


def logic_ports():
    """Preset bits, code bits and code nodes of the co-simulated core, most significant first."""
    code_nodes = ["locked"] + bus("fine", 6) + bus("coarse", 4) + bus("band", 7)
    preset_bits = bus("n", 2) + bus("fine_preset", 6) + bus("coarse_preset", 4) + bus("band_preset", 3)
    return code_nodes, preset_bits


# OSCILLATOR FIT

def fit_oscillator(folder, vdd):
    """The lock code for 5 GHz at this corner and the oscillator's gain around it, from the transistor DCO."""
    # A band whose middle code shows fewer than three edges in its slot runs below 2.6 GHz and is left out.
    middle = [(band, 8, 32) for band in range(8)]
    wave, starts, stop, *_ = dcobench.simulate(middle, [FIT_SLOT] * len(middle), folder / "bands", "bands")
    by_band = {}
    for (band, _, _), window in zip(middle, dcobench.windows(starts, stop)):
        try:
            by_band[band] = dcobench.frequency_of(wave, window, vdd) / 1e9
        except ValueError:
            continue
    if not by_band:
        raise spice.SimulationError(f"no band shows three edges in {folder / 'bands'}")
    band = min(by_band, key=lambda index: abs(math.log(by_band[index] * 1e9 / F_TARGET)))

    ends = dcobench.frequencies([(band, 0, 32), (band, 15, 32)], folder / "coarse", slot=FIT_SLOT)
    slope = (ends[1] - ends[0]) / 15
    coarse = int(round((F_TARGET / 1e9 - ends[0]) / slope))
    coarse = min(max(coarse, 1), 14)

    # The coarse curve bends, so the first guess may leave 5 GHz outside the fine range: move by one and retry.
    for attempt in range(3):
        near = dcobench.frequencies([(band, coarse, 0), (band, coarse, 63), (band, coarse + 1, 32), (band, coarse, 32)],
                                    folder / f"fine{attempt}", slot=FIT_SLOT)
        lsb = (near[1] - near[0]) / 63
        coarse_step = near[2] - near[3]
        fine = int(round((F_TARGET / 1e9 - near[0]) / lsb))
        if 4 <= fine <= 59:
            break
        moved = min(max(coarse + (1 if fine > 59 else -1), 1), 14)
        if moved == coarse:
            break
        coarse = moved
    if not 4 <= fine <= 59:
        raise ValueError(f"5 GHz lies at fine code {fine} of band {band} coarse {coarse}, too near an end")
    # CENTRE IN THE LOOP
    # The lock code is set from the oscillator as the loop deck loads it, measured on fb with the logic in reset,
    # and moved along the fine slope of the oscillator bench.
    centre = (band, coarse, fine)
    fb, delay, measured = align(folder / "centre", centre, vdd)
    measured /= 1e9
    moved = min(max(fine + int(round((F_TARGET / 1e9 - measured) / lsb)), 4), 59)
    return {"band": band, "coarse": coarse, "fine": moved, "f_lock_ghz": measured + (moved - fine) * lsb, "lsb_ghz": lsb,
            "coarse_step_ghz": coarse_step, "band_ghz": by_band,
            "centre": centre, "centre_ghz": measured, "centre_fb": fb, "ref_delay": delay}


# SETTLING RUN

def settling_deck(folder, fit):
    code_nodes, preset_bits = logic_ports()
    fine, coarse, band = bus("fine", 6), bus("coarse", 4), bus("band", 7)
    first_edge = 200e-12 + EDGE / 2
    start = first_edge + 100e-12
    release = first_edge + 1.5 * PERIOD

    def weighted(nodes):
        return " + ".join(f"{2 ** (len(nodes) - 1 - index)} * v({node})" for index, node in enumerate(nodes))

    def sharpness(frequency):
        return f"{2.197 / (2 * math.pi * frequency * EDGE):.4g}"

    frequency = (f"{fit['f_lock_ghz']:.6g} + {fit['lsb_ghz']:.6g} * (v(fine) - {fit['fine']}) "
                 f"+ {fit['coarse_step_ghz']:.6g} * (v(coarse) - {fit['coarse']})")
    values = {
        "header": spice.header(), "cells": spice.include("refbuf.sp", "fbbuf.sp", "saff.sp", "retime.sp", "cmpbuf.sp", "phdet_comp.sp"),
        "kit": spice.kit_cells(folder, KIT_CELLS),
        "ref_delay": f"{200e-12:.6g}", "ref_low": f"{PERIOD / 2 - EDGE:.6g}", "ref_period": f"{PERIOD:.6g}",
        "band_sum": " + ".join(f"v({node})" for node in band), "coarse_sum": weighted(coarse), "fine_sum": weighted(fine),
        "frequency": frequency, "f_target": f"{F_TARGET:.10g}", "n": N, "cnt_ratio": N // 4,
        "t_start": f"{start:.6g}", "t_start_end": f"{start + 1e-12:.6g}",
        "t_phase": f"{first_edge + START_PHASE_ERROR:.10g}",
        "sharp_osc": sharpness(F_TARGET), "sharp_fb": sharpness(F_REF), "sharp_cnt": sharpness(F_TARGET * (N // 4) / N),
        "t_release": f"{release:.6g}", "t_release_end": f"{release + EDGE:.6g}",
        "preset_nodes": " ".join(preset_nodes(fit["band"], fit["coarse"], fit["fine"] - START_OFFSET_LSB)),
        "preset_bits": " ".join(preset_bits),
        "code_bits": " ".join(f"{node}_d" for node in code_nodes), "code_nodes": " ".join(code_nodes),
        "library": LIBRARY, "waveform": folder / "settle.txt",
        "tstep": "1p", "tstop": f"{first_edge + (SETTLE_CYCLES + 0.5) * PERIOD:.6g}", "tmax": f"{TMAX:.3g}",
    }
    text = (HERE / "loop_settle.sp").read_text()
    return fill(text, values)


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


def per_cycle(time_axis, reference_edges, fb_edges, codes):
    """Phase error of the fb edge nearest each reference edge, with the codes half a cycle later."""
    errors = loop_measure.phase_errors(reference_edges, fb_edges)
    rows = []
    for cycle, (edge, error) in enumerate(zip(reference_edges, errors)):
        sample = {name: float(numpy.interp(edge + PERIOD / 2, time_axis, trace)) for name, trace in codes.items()}
        rows.append({"time": edge, "cycle": cycle, "phase_error_ps": error * 1e12, **sample})
    return rows


def code_values(wave, vdd):
    """Fine, coarse and lock flag as numbers, from the logic's output bits."""
    def word(name, width):
        return sum((wave[f"v({name}{bit})"] > vdd / 2).astype(float) * 2 ** bit for bit in range(width))
    return {"fine": word("fine", 6), "coarse": word("coarse", 4), "locked": wave["v(locked)"]}


def settle(folder, fit, vdd):
    log = spice.run(settling_deck(folder, fit), folder, "settle")
    seconds = analysis_seconds(log, folder / "settle.log")
    wave = spice.read_wrdata(folder / "settle.txt")
    edges = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    locked, first_cycle = measure.lock_held(wave["time"], wave["v(locked)"], edges, HOLD_CYCLES, vdd / 2)
    rows = per_cycle(wave["time"], edges, fb, {"fine": wave["v(fine)"], "coarse": wave["v(coarse)"],
                                                 "locked": wave["v(locked)"]})
    write_cycles(folder / "settle_cycles.txt", rows)

    # The codes of one cycle carry that cycle's proportional step, so the transistor run starts from the mean fine
    # code of the held lock, which is the lock code to within the oscillator fit.
    held = rows[-HOLD_CYCLES:]
    coarse = {int(round(row["coarse"])) for row in held}
    if len(coarse) != 1:
        raise ValueError(f"coarse code moved while lock was held in {folder / 'settle_cycles.txt'}")
    return {"locked": locked, "lock_cycle": first_cycle, "cpu_s": seconds, "steps": time_points(log, folder),
            "fine": int(round(numpy.mean([row["fine"] for row in held]))), "coarse": coarse.pop(), "rows": rows}


def write_cycles(path, rows):
    with open(path, "w") as table:
        table.write("time cycle phase_error_ps fine coarse locked\n")
        for row in rows:
            table.write(f"{row['time']:.12e} {row['cycle']} {row['phase_error_ps']:.4f} {row['fine']:.0f} "
                        f"{row['coarse']:.0f} {int(row['locked'] > 0.35)}\n")


# TRANSISTOR RUN

def reference_pwl(first_edge, cycles, step_cycle=None, step=0.0):
    """Inverted reference with EDGE transitions; rising edges of ref at first_edge + k PERIOD, later by step from
    step_cycle on. Edges before first_edge keep the same spacing, so the logic is clocked from the start.

    The logic's reset is synchronous, so one extra clock edge is given before the oscillator leaves reset. Without
    it the codes until the first regular edge are the registers' initial values, and the ring's start, and with it
    every fb edge, would depend on where the reference happens to be placed."""
    points = [(0.0, "{vdd}"), (PRESET_EDGE - EDGE / 2, "{vdd}"), (PRESET_EDGE + EDGE / 2, "0"),
              (PRESET_EDGE + PERIOD / 8 - EDGE / 2, "0"), (PRESET_EDGE + PERIOD / 8 + EDGE / 2, "{vdd}")]
    before = int(first_edge // PERIOD)
    for k in range(-before, cycles + 1):
        rise = first_edge + k * PERIOD + (step if step_cycle is not None and k >= step_cycle else 0.0)
        fall = rise + PERIOD / 2
        for edge, (high, low) in ((rise, ("{vdd}", "0")), (fall, ("0", "{vdd}"))):
            start = edge - EDGE / 2
            if start > points[-1][0] + PERIOD / 8 and points[-1][1] == high:
                points += [(start, high), (start + EDGE, low)]
    return " ".join(f"{moment:.10g} {level}" for moment, level in points)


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


def transistor_deck(folder, name, presets, first_edge, cycles, logic_release, step_cycle=None, step=0.0, stop=None):
    code_nodes, preset_bits = logic_ports()
    band, coarse, fine = presets
    stop = stop or first_edge + (cycles + 0.5) * PERIOD
    values = {
        "header": spice.header(), "cells": spice.cells("loop"),
        "parents": spice.parents("dco.sp", "divider.sp", "phasegen.sp", "phdet.sp"),
        "kit": spice.kit_cells(folder, KIT_CELLS), "ramp": f"{RAMP:.4g}",
        "ref_pwl": reference_pwl(first_edge, cycles, step_cycle, step),
        "dco_release": f"{DCO_RELEASE:.6g}", "dco_release_end": f"{DCO_RELEASE + EDGE:.6g}",
        "codebufs": codebuf_lines(),
        "logic_release": f"{logic_release:.10g}", "logic_release_end": f"{logic_release + EDGE:.10g}",
        "preset_nodes": " ".join(preset_nodes(band, coarse, fine)), "preset_bits": " ".join(preset_bits),
        "code_bits": " ".join(f"{node}_d" for node in code_nodes), "code_nodes": " ".join(code_nodes),
        "code_vectors": " ".join(f"v({node})" for node in code_nodes if node != "locked"),
        "library": LIBRARY, "waveform": folder / f"{name}.txt",
        "tstep": "1p", "tstop": f"{stop:.10g}", "tmax": f"{TMAX:.3g}",
    }
    return fill((HERE / "loop_transistor.sp").read_text(), values), stop


def align(folder, presets, vdd):
    """First fb edges after the oscillator's release, with the logic held in reset at the presets, the delay from
    the ideal reference source to ref at the SAFF, and the oscillator frequency over the fb period that ends at
    edge ALIGN_EDGE. The divider's first periods after the release are short, so that period is the first whole one."""
    # The divider's first periods after the release are short, so the run first stops a whole period early and runs
    # again to the full length only if edge ALIGN_EDGE has not come.
    for periods in (ALIGN_EDGE - 0.4, ALIGN_EDGE + 0.6):
        text, _ = transistor_deck(folder, "align", presets, first_edge=PERIOD, cycles=ALIGN_EDGE + 1,
                                  logic_release=1e-6, stop=DCO_RELEASE + periods * N * 1.1 / F_TARGET)
        spice.run(text, folder, "align")
        wave = spice.read_wrdata(folder / "align.txt")
        fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
        fb = fb[fb > DCO_RELEASE + RAMP]
        if fb.size > ALIGN_EDGE:
            break
    if fb.size <= ALIGN_EDGE:
        raise spice.SimulationError(f"only {fb.size} fb edges in {folder / 'align.log'}")
    ring = measure.crossings(wave["time"], wave["v(t1)"], vdd / 2, "rise")
    ring = ring[(ring >= fb[ALIGN_EDGE - 1]) & (ring < fb[ALIGN_EDGE])]
    if ring.size != N:
        raise spice.SimulationError(f"{ring.size} oscillator edges in the fb period before edge {ALIGN_EDGE} "
                                    f"in {folder / 'align.log'}, not {N}")
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    sources = PERIOD * numpy.arange(1, ALIGN_EDGE)  # the last reference edge may fall after the short run
    delay = loop_measure.phase_errors(sources, ref)
    return fb, float(numpy.median(delay)), 1 / float(numpy.mean(numpy.diff(ring)))


def aligned_edge(fit, presets):
    """Time of fb edge ALIGN_EDGE after the release at the given codes, from the centring run at the fit's code.

    Every oscillator period from the release scales with the frequency, which follows the fitted gains."""
    band, coarse, fine = presets
    if band != fit["centre"][0]:
        raise ValueError(f"band {band} differs from the centring run's band {fit['centre'][0]}")
    frequency = (fit["centre_ghz"] + fit["lsb_ghz"] * (fine - fit["centre"][2])
                 + fit["coarse_step_ghz"] * (coarse - fit["centre"][1]))
    edge = fit["centre_fb"][ALIGN_EDGE]
    return DCO_RELEASE + (edge - DCO_RELEASE) * fit["centre_ghz"] / frequency


def transistor_run(folder, name, presets, phase_error, cycles, vdd, fit, step_cycle=None, step=0.0):
    first_edge = aligned_edge(fit, presets) - phase_error - fit["ref_delay"]
    release = first_edge - PERIOD / 2
    text, stop = transistor_deck(folder, name, presets, first_edge, cycles, release, step_cycle, step)
    log = spice.run(text, folder, name)
    seconds = analysis_seconds(log, folder / f"{name}.log")
    wave = spice.read_wrdata(folder / f"{name}.txt")
    return wave, first_edge, stop, seconds, time_points(log, folder / name)


def judge_transistor_run(folder, name, wave, first_edge, vdd, tail_end_cycle=None):
    """Figures of a run on transistors. DJ and power are taken over the TAIL_CYCLES cycles that end at reference
    cycle tail_end_cycle, or at the last edge."""
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    edges = edges[edges >= first_edge - PERIOD / 4]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fb = fb[fb >= first_edge - PERIOD / 2]
    dco = measure.crossings(t, wave["v(t1)"], vdd / 2, "rise")
    codes = code_values(wave, vdd)
    rows = per_cycle(t, edges, fb, codes)
    write_cycles(folder / f"{name}_cycles.txt", rows)

    # EDGE COUNT
    count_errors = measure.count_errors(dco, fb, N)

    # CORRECTIONS
    # The decision read by the logic at reference edge k + 1 sets the code of cycle k + 1.
    periods = loop_measure.cycle_periods(dco, edges)
    weight = codes["coarse"] * 32 + codes["fine"]
    code_of_cycle = numpy.round(numpy.interp(edges[:-1] + PERIOD / 2, t, weight))
    read = numpy.interp(edges[1:] - 20e-12, t, wave["v(up)"]) > vdd / 2
    decisions, before, after = loop_measure.judged_corrections(read, code_of_cycle, periods)
    wrong = measure.wrong_corrections(decisions, before, after) if decisions else 0

    # JITTER AND POWER OVER THE TAIL
    last = len(edges) - 1 if tail_end_cycle is None else tail_end_cycle
    if last - TAIL_CYCLES < 0 or last >= len(edges):
        raise ValueError(f"no {TAIL_CYCLES} reference cycles end at cycle {last} of {len(edges)} edges")
    tail_start = edges[last - TAIL_CYCLES]
    tail_end = edges[last]
    clock = measure.crossings(t, wave["v(ck0)"], vdd / 2, "rise")
    clock = clock[(clock >= tail_start) & (clock < tail_end)]
    dj = measure.tie_pp(clock) * 1e12
    power = loop_measure.average_power(t, wave["i(vdd)"], vdd, tail_start, tail_end)
    return {"count_errors": count_errors, "wrong_corrections": wrong, "decisions_judged": len(decisions),
            "dj_pp_ps": dj, "power_mw": power * 1e3, "rows": rows}


# DIVIDER AT EVERY RATIO

def divider_misses(folder, vdd, ratio):
    """Missed input edges per fb period on the transistor divider with its buffers at its output frequency."""
    wave, start, *_ = divider.simulate(folder / f"n{ratio}", f"n{ratio}", ratio, ratio * F_REF)
    return divider.ratio_errors(wave, start, ratio, vdd)


# REPORT

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true", help="the whole loop on transistors until lock has held")
    whole = parser.parse_args().whole
    if not LIBRARY.exists():
        raise SystemExit(f"no co-simulation library {LIBRARY}: run benches/cosim_build.sh first")
    vdd = spice.parameters()["vdd"]
    corner = spice.corner_name()
    base = spice.run_folder("loop_whole" if whole else "loop")
    print(f"run folder {base}")
    began = time.time()

    # The divider runs at its four ratios beside the loop runs, two at a time.
    pool = ThreadPoolExecutor(2)
    ratios = {ratio: pool.submit(divider_misses, base / "divider", vdd, ratio) for ratio in (13, 14, 15, 16)}

    fit = fit_oscillator(base / "fit", vdd)
    print(f"lock code band {fit['band']} coarse {fit['coarse']} fine {fit['fine']}: {fit['f_lock_ghz']:.4f} GHz, "
          f"fine LSB {fit['lsb_ghz'] * 1e3:.3f} MHz, coarse step {fit['coarse_step_ghz'] * 1e3:.1f} MHz")
    print(f"fit_f_lock_ghz = {fit['f_lock_ghz']:.5g}")
    print(f"fit_lsb_mhz = {fit['lsb_ghz'] * 1e3:.4g}")
    print(f"fit_s = {time.time() - began:.0f}")

    if whole:
        folder = base / "whole"
        presets = (fit["band"], fit["coarse"], fit["fine"] - START_OFFSET_LSB)
        wave, first_edge, stop, seconds, steps = transistor_run(folder, "whole", presets, -START_PHASE_ERROR,
                                                               WHOLE_CYCLES, vdd, fit)
        edges = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
        edges = edges[edges >= first_edge - PERIOD / 4]
        locked, first_cycle = measure.lock_held(wave["time"], wave["v(locked)"], edges, HOLD_CYCLES, vdd / 2)
        figures = judge_transistor_run(folder, "whole", wave, first_edge, vdd)
        print(f"# every figure below: whole loop on transistors at {corner}, run {folder}")
        print(f"locked = {locked}")
        print(f"lock_cycle = {first_cycle if first_cycle is not None else -1}")
        for key in ("count_errors", "wrong_corrections", "dj_pp_ps", "power_mw"):
            print(f"{key} = {figures[key]:.4g}")
        print(f"whole_cpu_s = {seconds:.1f}")
        print(f"whole_steps = {steps}")
        return 0

    # SETTLING RUN
    settled = settle(base / "settle", fit, vdd)
    print(f"# locked: settling run (behavioural oscillator and divider fitted at {corner}, transistor "
          f"refbuf, fbbuf, SAFF and retime flop, co-simulated logic), run {base / 'settle'}")
    print(f"locked = {settled['locked']}")
    print(f"lock_cycle = {settled['lock_cycle'] if settled['lock_cycle'] is not None else -1}")
    print(f"settle_cpu_s = {settled['cpu_s']:.1f}")
    print(f"settle_steps = {settled['steps']}")
    print(f"settle_s = {time.time() - began:.0f}")

    # TRANSISTOR RUN
    folder = base / "transistor"
    presets = (fit["band"], settled["coarse"], settled["fine"])
    wave, first_edge, stop, seconds, steps = transistor_run(folder, "transistor", presets, 0.0,
                                                           TRANSISTOR_CYCLES, vdd, fit, STEP_CYCLE, STEP_SIZE)
    figures = judge_transistor_run(folder, "transistor", wave, first_edge, vdd, STEP_CYCLE)
    misses = {ratio: result.result() for ratio, result in ratios.items()}
    pool.shutdown()
    print(f"# count_errors: transistor run ({folder}) plus the divider at N = 13 to 16 ({base / 'divider'})")
    print(f"transistor_count_errors = {figures['count_errors']}")
    for ratio, missed in misses.items():
        print(f"divider_misses_n{ratio} = {missed}")
    print(f"count_errors = {figures['count_errors'] + sum(misses.values())}")
    print(f"# wrong_corrections, dj_pp_ps, power_mw: transistor run, every block on transistors, run {folder}; "
          f"DJ and power over the {TAIL_CYCLES} cycles before the {STEP_SIZE * 1e12:.0f} ps reference step")
    print(f"wrong_corrections = {figures['wrong_corrections']}")
    print(f"decisions_judged = {figures['decisions_judged']}")
    print(f"dj_pp_ps = {figures['dj_pp_ps']:.4g}")
    print(f"power_mw = {figures['power_mw']:.4g}")
    print(f"transistor_cpu_s = {seconds:.1f}")
    print(f"transistor_steps = {steps}")
    print(f"loop_bench_s = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
