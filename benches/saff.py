#!/usr/bin/env python3
import re
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from nenfold import measure, saff_measure, spice  # noqa: E402
import loop  # noqa: E402
import saff_loop  # noqa: E402

BENCH = Path(__file__).resolve().parent
KIT_CELLS = ("INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")

PERIOD = 3.2e-9
EDGE = 20e-12
START = 0.6e-9
FB_HIGH = 200e-12  # one DCO period at 5 GHz, the divider's output pulse
SKEW = -6.0e-12  # fb path delay less the ref path delay at tt, taken out of the first pass
SAMPLE = FB_HIGH  # precharge starts when fb falls, so a later decision is cut off
SETUP = 20e-12
SETTLE = 250e-12
LATE_MARGIN = 10e-12

COARSE_PS = (-20, -5, -2, -1, -0.5, -0.2, 0, 0.2, 0.5, 1, 2, 5, 20)
FINE_PS = (-20, -8, -4, -2, -1, -0.5, -0.2, -0.1, -0.05, -0.02, 0, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 4, 8, 20)
FINE_PASSES = 3
RESOLUTION = 0.05e-12
WARMUP_PS = (-20, 20)


# STIMULUS

def alternate(offsets_ps):
    """Offsets ordered so that the expected decision changes every cycle, making q toggle."""
    early = sorted(offset for offset in offsets_ps if offset < 0)
    late = sorted((offset for offset in offsets_ps if offset > 0), reverse=True)
    order = [offset for pair in zip(early, late) for offset in pair]
    order += early[len(late):] + late[len(early):]
    return order + [offset for offset in offsets_ps if offset == 0]


def sources(offsets, skew):
    """PWL points of the inverted reference and the inverted feedback clock, one fb edge a reference cycle."""
    reference, feedback = ["0 {vdd}"], ["0 {vdd}"]
    for cycle, offset in enumerate(offsets):
        rise = START + cycle * PERIOD
        fall = rise + PERIOD / 2
        reference += [f"{(rise - EDGE / 2) * 1e12:.4f}p {{vdd}}", f"{(rise + EDGE / 2) * 1e12:.4f}p 0",
                      f"{(fall - EDGE / 2) * 1e12:.4f}p 0", f"{(fall + EDGE / 2) * 1e12:.4f}p {{vdd}}"]
        edge = rise + offset - skew
        drop = edge + FB_HIGH
        feedback += [f"{(edge - EDGE / 2) * 1e12:.4f}p {{vdd}}", f"{(edge + EDGE / 2) * 1e12:.4f}p 0",
                     f"{(drop - EDGE / 2) * 1e12:.4f}p 0", f"{(drop + EDGE / 2) * 1e12:.4f}p {{vdd}}"]
    return " ".join(reference), " ".join(feedback)


# ONE TRANSIENT

def run_pass(name, offsets_ps, skew, folder):
    """One transient over the offsets; returns the cycles it measured and the run's figures."""
    sequence = [offset * 1e-12 for offset in (*WARMUP_PS, *offsets_ps, WARMUP_PS[-1])]
    reference, feedback = sources(sequence, skew)
    stop = START + len(sequence) * PERIOD
    wave = folder / f"{name}.dat"
    deck = (BENCH / "saff.sp").read_text().format(
        header=spice.header(), cells=spice.include("refbuf.sp", "saff.sp", "retime.sp", "fbbuf.sp", "cmpbuf.sp", "phdet_comp.sp"), kit=spice.kit_cells(folder, KIT_CELLS),
        mismatch=0, seed=1, reference=reference, feedback=feedback, step="0.5p", stop=f"{stop * 1e12:.1f}p",
        maxstep="1p", wave=wave.name)
    began = time.perf_counter()
    log = spice.run(deck, folder, name)
    seconds = time.perf_counter() - began
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise ValueError(f"{name}: no time point count in the log")

    data = spice.read_wrdata(wave)
    t, half = data["time"], float(numpy.max(data["v(ref)"])) / 2
    supply = 2 * half
    ref_rises = measure.crossings(t, data["v(ref)"], half, "rise")
    fb_rises = measure.crossings(t, data["v(fb)"], half, "rise")
    if fb_rises.size != len(sequence) or ref_rises.size != len(sequence):
        raise ValueError(f"{name}: {fb_rises.size} fb and {ref_rises.size} ref edges for {len(sequence)} cycles")
    dt, cycle = saff_measure.offsets(ref_rises, fb_rises)
    if numpy.any(cycle != numpy.arange(len(sequence))):
        raise ValueError(f"{name}: an fb edge lies nearer another reference cycle than its own")

    decision = saff_measure.levels(t, data["v(q)"], fb_rises + SAMPLE, half)
    resolve = saff_measure.resolve_times(t, data["v(xsaff.outn)"], data["v(xsaff.outp)"], fb_rises,
                                         0.1 * supply, SAMPLE)
    retimed = saff_measure.levels(t, data["v(decision)"], ref_rises[1:] - SETUP, half)
    seen = saff_measure.levels(t, data["v(sampled)"], ref_rises[1:] + SETTLE, half)

    # Clock to q where q moves
    clk_q = numpy.full(len(sequence), numpy.nan)
    for edge in ("rise", "fall"):
        moves = measure.crossings(t, data["v(q)"], half, edge)
        for index, start in enumerate(fb_rises):
            found = moves[(moves > start) & (moves < start + SAMPLE)]
            if found.size:
                clk_q[index] = found[0] - start

    # Retime clock to q where the retimed decision moves
    ref_falls = measure.crossings(t, data["v(ref)"], half, "fall")
    retime_moves = numpy.sort(numpy.concatenate([measure.crossings(t, data["v(decision)"], half, edge)
                                                 for edge in ("rise", "fall")]))
    retime_delays = [found[0] - fall for fall in ref_falls
                     if (found := retime_moves[(retime_moves > fall) & (retime_moves < fall + PERIOD / 2)]).size]
    if not retime_delays:
        raise ValueError(f"{name}: the retimed decision never moved")

    # Power over whole reference cycles after warm-up
    first, last = ref_rises[len(WARMUP_PS)], ref_rises[-1]
    inside = (t >= first) & (t <= last)
    power = {block: -supply * numpy.trapezoid(data[f"i(v{block})"][inside], t[inside]) / (last - first)
             for block in ("saff", "retime", "refbuf")}

    ref_edge = saff_measure.transition_times(t, data["v(ref)"], 0.1 * supply, 0.9 * supply, "rise")
    fb_edge = saff_measure.transition_times(t, data["v(fb)"], 0.1 * supply, 0.9 * supply, "rise")

    keep = slice(len(WARMUP_PS), len(sequence) - 1)
    cycles = {"dt": dt[keep], "decision": decision[keep], "resolve": resolve[keep], "clk_q": clk_q[keep],
              "retimed": retimed[keep], "seen": seen[keep]}
    figures = {"seconds": seconds, "points": int(points[1]), "power": power, "retime_clk_q": max(retime_delays),
               "skew": float(numpy.median(dt[keep] - numpy.array(offsets_ps) * 1e-12)),
               "ref_edge": float(numpy.max(ref_edge)), "fb_edge": float(numpy.max(fb_edge))}
    return cycles, figures


# BENCH

def main():
    folder = spice.run_folder("saff")
    print(f"run folder: {folder}")
    for stale in [*folder.glob("coarse.*"), *folder.glob("fine[0-9].*")]:
        stale.unlink()

    # Coarse pass over the fixed offsets, then fine passes centred on the flip found so far
    coarse, first = run_pass("coarse", alternate(COARSE_PS), SKEW, folder)
    skew = first["skew"] + SKEW
    cycles, runs = coarse, [first]
    print("coarse decision curve (dt = t_fb - t_ref_rise; 1 = late, the DCO must speed up)")
    for index in numpy.argsort(coarse["dt"], kind="stable"):
        print(f"  dt {coarse['dt'][index] * 1e12:9.3f} ps  decision {coarse['decision'][index]}")
    for number in range(FINE_PASSES):
        decided = numpy.isfinite(cycles["resolve"])
        dt, decision = cycles["dt"][decided], cycles["decision"][decided]
        if saff_measure.flip_bracket(dt, decision) <= RESOLUTION:
            break
        centre = saff_measure.flip_offset(dt, decision)
        fine, figures = run_pass(f"fine{number + 1}", [centre * 1e12 + offset for offset in alternate(FINE_PS)],
                                 skew, folder)
        cycles = {key: numpy.concatenate([cycles[key], fine[key]]) for key in cycles}
        runs.append(figures)
    last = runs[-1]

    dt, decision, resolve = cycles["dt"], cycles["decision"], cycles["resolve"]
    decided = numpy.isfinite(resolve)
    offset = saff_measure.flip_offset(dt[decided], decision[decided])
    bracket = saff_measure.flip_bracket(dt[decided], decision[decided])
    low, high = saff_measure.late_span(dt, resolve, offset, LATE_MARGIN)
    width = saff_measure.window(offset, low, high)
    outside = (dt < min(low, 0.0)) | (dt > max(high, 0.0))
    toggles = outside & numpy.isfinite(cycles["clk_q"])
    if not toggles.any():
        raise ValueError("q never toggled outside the window, so clock to q is not measured")
    captured = (cycles["retimed"] == decision) & (cycles["seen"] == decision)

    print("all cycles, by offset")
    for index in numpy.argsort(dt, kind="stable"):
        mark = "" if outside[index] else "  window"
        print(f"  dt {dt[index] * 1e12:9.3f} ps  decision {decision[index]}  resolve {resolve[index] * 1e12:6.2f} ps"
              f"  retimed {cycles['retimed'][index]}  seen {cycles['seen'][index]}{mark}")

    print(f"saff_alternating_offset_ps = {offset * 1e12:.3f}")
    print(f"saff_alternating_offset_resolution_ps = {bracket * 1e12:.3f}")
    print(f"saff_window_ps = {width * 1e12:.3f}")
    print(f"saff_late_span_ps = {(high - low) * 1e12:.3f}")
    print(f"saff_resolve_ps = {resolve.min() * 1e12:.2f}")
    print(f"saff_undecided = {int(numpy.count_nonzero(~decided))}")
    print(f"saff_clk_q_ps = {numpy.max(cycles['clk_q'][toggles]) * 1e12:.2f}")
    print(f"retime_ok = {int(captured[outside].all())}")
    print(f"retime_misses = {int(numpy.count_nonzero(~captured))}")
    print(f"retime_clk_q_ps = {max(run['retime_clk_q'] for run in runs) * 1e12:.2f}")
    for block in ("saff", "retime", "refbuf"):
        print(f"{block}_power_uw = {last['power'][block] * 1e6:.2f}")
    print(f"ref_edge_ps = {last['ref_edge'] * 1e12:.2f}")
    print(f"fb_edge_ps = {last['fb_edge'] * 1e12:.2f}")
    print(f"path_skew_ps = {skew * 1e12:.2f}")
    print(f"transients = {len(runs)}")
    print(f"time_points = {sum(run['points'] for run in runs)}")
    print(f"run_seconds = {sum(run['seconds'] for run in runs):.1f}")

    # The flips from each side in the loop's own setup, at the loop decks' step
    saff_loop.report(saff_loop.measure_detector(folder / "loop", loop.TMAX), folder / "loop", "saff_loop_")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"saff bench failed: {error}", file=sys.stderr)
        sys.exit(1)
