#!/usr/bin/env python3
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nenfold import dcobench, measure, spice  # noqa: E402

SEEDS = range(1, 9)
SPACING_FINE = (0, 31, 32, 63)
SPACING_SLOT = 0.45e-9  # the merged tap edges need just over one period, 0.31 ns down to 3.7 GHz
SPACING_SETTLE = 0.1e-9  # within the 0.1 degree scatter between cycles of a 0.2 ns settle, 16 codes of a tt seed
POWER_SETTLE = 0.6e-9
LATCH_RESET = 0.8e-9  # reset rises here, so the latched ring is seen alone before it
TAPS = tuple(f"t{j}" for j in range(8))
WORKERS = 12  # every run of the bench at once, each one thread in a folder of its own


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def slot_for(band):
    return 3e-9 if band < 4 else 2e-9


# RANGE

def band_ends(folder, vdd, bands):
    codes = [(band, coarse, fine) for band in bands for coarse, fine in ((0, 0), (15, 63))]
    wave, starts, stop, seconds, points = dcobench.simulate(codes, [slot_for(code[0]) for code in codes], folder, "range")
    found = {code: dcobench.frequency_of(wave, window, vdd) for code, window in zip(codes, dcobench.windows(starts, stop))}
    return [(found[(band, 0, 0)], found[(band, 15, 63)]) for band in bands], seconds, points


def tuning_range(pool, folder, vdd):
    """Lowest and highest frequency of every band, from two transients of four bands each."""
    halves = [pool.submit(band_ends, folder / f"range{half}", vdd, range(4 * half, 4 * half + 4)) for half in (0, 1)]
    bands, seconds, points = [], 0.0, 0
    for half in halves:
        ends, spent, counted = half.result()
        bands += ends
        seconds += spent
        points += counted
    return bands, seconds, points


# STEPS AND LAGS NEAR 5 GHZ

def near_target(folder, vdd, band, coarse):
    codes = [(band, 0, 0), (band, 15, 63), (band, coarse, 0), (band, coarse, 63), (band, coarse + 1, 0),
             (band, coarse, 31), (band, coarse, 32)]
    wave, starts, stop, seconds, points = dcobench.simulate(codes, [1.5e-9] * len(codes), folder, "target", vectors=TAPS)
    spans = dcobench.windows(starts, stop)
    found = {code: dcobench.frequency_of(wave, window, vdd) for code, window in zip(codes, spans)}
    lags = {code: dcobench.lags_of(wave, window, vdd) for code, window in zip(codes[:2], spans[:2])}

    # Power over whole periods of the code just below 5 GHz.
    start, end = dcobench.windows(starts, stop, POWER_SETTLE)[2]
    edges = measure.crossings(wave["time"], wave["t0"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges in the power window")
    inside = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    current = -numpy.trapezoid(wave["i(vdco)"][inside], wave["time"][inside]) / (edges[-1] - edges[0])
    return found, lags, vdd * current, seconds, points


# START FROM A LATCHED RING

def latch_start(folder, vdd, band, expected):
    wave, starts, stop, seconds, points = dcobench.simulate([(band, 0, 0)], [2e-9], folder, "latch",
                                                            latched=True, reset_at=LATCH_RESET)
    before = measure.crossings(wave["time"], wave["t0"], vdd / 2, "rise")
    held = int(numpy.count_nonzero((before > 0.2e-9) & (before < LATCH_RESET)) == 0)
    try:
        found = dcobench.frequency_of(wave, dcobench.windows(starts, stop)[0], vdd)
    except ValueError:
        return held, 0, seconds, points
    return held, int(abs(found / expected - 1) < 0.05), seconds, points


# SPACING UNDER MISMATCH

def spacing_seed(folder, vdd, band, seed):
    codes = [(band, coarse, fine) for coarse in range(dcobench.COARSE_MAX + 1) for fine in SPACING_FINE]
    wave, starts, stop, seconds, points = dcobench.simulate(codes, [SPACING_SLOT] * len(codes), Path(folder) / f"seed{seed}",
                                                            "spacing", mismatch=1, seed=seed, vectors=TAPS)
    spans = dcobench.windows(starts, stop, SPACING_SETTLE)
    taps = [wave[tap] for tap in TAPS]
    measured = [measure.tap_intervals_deg(wave["time"], taps, vdd / 2, *window) for window in spans]
    errors = [measure.spacing_error_of_intervals(intervals) for intervals, _ in measured]
    table = numpy.reshape([1 / period for _, period in measured], (-1, len(SPACING_FINE)))
    monotonic = bool(numpy.all(numpy.diff(table, axis=0) > 0) and numpy.all(numpy.diff(table, axis=1) > 0))
    carry = numpy.min((table[:, 2] - table[:, 1]) / ((table[:, 3] - table[:, 0]) / dcobench.FINE_MAX))
    return max(errors), carry, monotonic, seconds, points


def spacing(results):
    """Worst spacing error of each seed, the least fine carry step, monotonic weight, run time and time points."""
    worst, carries, monotonic, seconds, points = [], [], True, 0.0, 0
    for seed, result in zip(SEEDS, results):
        error, carry, rising, spent, counted = result.result()
        worst.append(error)
        carries.append(carry)
        monotonic &= rising
        seconds += spent
        points += counted
        report(f"spacing_seed{seed}_deg", error, 3)
    return worst, min(carries), monotonic, seconds, points


def offsets_differ(folder):
    """Two tap buffers tied input to output must settle apart when mismatch is on."""
    deck = "\n".join(["* mismatch draws", spice.header(seed=1).rstrip(), ".param mismatch=1",
                      spice.include("tapbuf.sp").rstrip(), "Vdd vdd 0 {vdd}",
                      "Xa a a vdd 0 tapbuf", "Xb b b vdd 0 tapbuf",
                      ".control", "op", "print v(a) v(b)", ".endc", ".end"])
    log = spice.run(deck, folder, "draws")
    found = dict(re.findall(r"v\((a|b)\)\s*=\s*(\S+)", log))
    if set(found) != {"a", "b"}:
        raise spice.SimulationError(f"no operating point of the two tap buffers in {folder}/draws.log")
    return abs(float(found["a"]) - float(found["b"])) > 1e-4


def transistor_count():
    """Devices in one oscillator instance, from the parent and its leaf files."""
    spice_folder = Path(__file__).resolve().parent.parent / "spice"
    parent = (spice_folder / "dco.sp").read_text()
    total = 0
    for cell in re.findall(r"(?im)^X\S+\s.*\s(\w+)\s*$", parent):
        total += len(re.findall(r"(?im)^N\S+\s", (spice_folder / f"{cell}.sp").read_text()))
    return total


def main():
    # The seeds yield the cores to the loop bench, whose runs follow one another and take longer in all, and take
    # every core the loop bench leaves.
    os.nice(10)
    folder = spice.run_folder("dco")
    print(f"run folder: {folder}")
    vdd = spice.parameters()["vdd"]
    began = time.time()

    pool = ThreadPoolExecutor(WORKERS)
    bands, seconds, points = tuning_range(pool, folder, vdd)
    report("f_low_ghz", min(low for low, _ in bands) / 1e9)
    report("f_high_ghz", max(high for _, high in bands) / 1e9)
    report("band_overlap_pct", measure.band_overlap_pct(bands), 3)
    for band, (low, high) in enumerate(bands):
        report(f"f_band{band}_low_ghz", low / 1e9)
        report(f"f_band{band}_high_ghz", high / 1e9)

    band = dcobench.target_band(bands)
    coarse = dcobench.coarse_near_target(*bands[band])
    target = pool.submit(near_target, folder / "target", vdd, band, coarse)
    draws = pool.submit(offsets_differ, folder / "draws")
    seeds = [pool.submit(spacing_seed, folder, vdd, band, seed) for seed in SEEDS]
    found, lags, power, spent, counted = target.result()
    latch = pool.submit(latch_start, folder / "latch", vdd, band, found[(band, 0, 0)])
    held, started, latch_spent, latch_counted = latch.result()
    differ = draws.result()
    spaced = spacing(seeds)
    pool.shutdown()
    seconds += spent + latch_spent
    points += counted + latch_counted

    report("target_band", band)
    report("target_coarse", coarse)
    for j in range(8):
        report(f"lag_w0_p{j}_deg", lags[(band, 0, 0)][j], 5)
    for j in range(8):
        report(f"lag_fs_p{j}_deg", lags[(band, 15, 63)][j], 5)
    report("lag_error_deg", max(measure.lag_error_deg(lags[code]) for code in lags), 3)
    base = found[(band, coarse, 0)]
    report("fine_lsb_pct", 100 * (found[(band, coarse, 63)] - base) / 63 / base, 3)
    report("coarse_step_pct", 100 * (found[(band, coarse + 1, 0)] - base) / base, 3)
    lsb = (found[(band, coarse, 63)] - base) / dcobench.FINE_MAX
    report("fine_carry_step_lsb", (found[(band, coarse, 32)] - found[(band, coarse, 31)]) / lsb, 3)
    report("power_f_ghz", base / 1e9)
    report("dco_power_mw", power * 1e3, 3)

    report("latch_held_before_reset", held)
    report("latch_start_ok", started)

    report("mismatch_draws_differ", int(differ))
    worst, carry, monotonic, spent, counted = spaced
    report("spacing_error_deg", measure.worst_of_seeds(worst, "max"), 3)
    report("fine_carry_min_lsb", carry, 3)
    report("weight_monotonic", int(monotonic))
    report("spacing_run_time_s", spent, 4)
    report("spacing_time_points", counted, 7)

    report("dco_transistors", transistor_count(), 5)
    report("run_time_s", time.time() - began, 4)
    report("simulation_time_s", seconds + spent, 4)
    report("time_points", points + counted, 7)


if __name__ == "__main__":
    main()
