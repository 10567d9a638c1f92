import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nenfold import divider_measure, measure, spice  # noqa: E402

TEMPLATE = Path(__file__).with_name("divider.sp")
CELLS = ("div23.sp", "divext.sp", "divbuf.sp", "fbbuf.sp", "cntbuf.sp")

REFERENCE = 312.5e6
BITS = {13: (1, 0, 1, 0), 14: (0, 1, 1, 0), 15: (1, 1, 1, 0), 16: (0, 0, 0, 1)}  # p0 p1 p2 ext
FAST_GHZ = [8, 10, 12, 14, 16, 20, 24]
SLOW_GHZ = [2, 1]  # searched downward

RAMP = 100e-12
SETTLE = 3  # division periods left for start-up
PERIODS = 6  # division periods counted
STEP = 1e-12
SLOW_STEP = 2e-12


def deck(ratio, frequency, step, wave):
    period = 1.0 / frequency
    start = RAMP + SETTLE * ratio * period
    values = {
        "ratio": str(ratio), "input_ghz": f"{frequency / 1e9:.4g}",
        "header": spice.header(), "cells": spice.include(*CELLS), "parents": spice.parents("divider.sp"),
        "ramp": f"{RAMP:.4g}", "delay": f"{RAMP + period / 2:.6g}", "high": f"{period / 2 - 20e-12:.6g}",
        "period": f"{period:.6g}", "step": f"{step:.4g}", "stop": f"{start + (PERIODS + 1.5) * ratio * period:.6g}",
        "wave": wave,
    }
    for name, bit in zip(("p0n", "p1n", "p2n", "extn"), BITS[ratio]):
        values[name] = "0" if bit else "{vdd}"
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    return text, start


def simulate(folder, name, ratio, frequency, step=STEP):
    """Waveforms, the time the count starts, and the timepoints the run took."""
    text, start = deck(ratio, frequency, step, f"{name}.txt")
    log = spice.run(text, folder, name)
    found = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not found:
        raise spice.SimulationError(f"no timepoint count in {folder / name}.log")
    return spice.read_wrdata(folder / f"{name}.txt"), start, int(found[1])


def rises(wave, node, level):
    return measure.crossings(wave["time"], wave[f"v({node})"], level, "rise")


def ratio_errors(wave, start, ratio, vdd):
    return divider_measure.ratio_errors(rises(wave, "t1", vdd / 2), rises(wave, "fb", vdd / 2), ratio, start, PERIODS)


def search(folder, ratio, frequencies, vdd, step=None):
    """Run the frequencies in the order given and stop at the first that divides wrong."""
    results, points = [], 0
    for ghz in frequencies:
        frequency = ghz * 1e9
        wave, start, taken = simulate(folder, f"n{ratio}_{ghz:g}ghz", ratio, frequency, step or min(STEP, 0.02 / frequency))
        points += taken
        results.append((ghz, ratio_errors(wave, start, ratio, vdd) == 0))
        if not results[-1][1]:
            break
    results.sort()
    return [ghz for ghz, _ in results], [passed for _, passed in results], points


def main():
    began = time.time()
    vdd = spice.parameters()["vdd"]
    folder = spice.run_folder("divider")
    print(f"run folder {folder}")
    figures = {}
    points = 0

    # RATIOS AT THEIR OWN FREQUENCY
    errors = runts = 0
    for ratio in BITS:
        wave, start, taken = simulate(folder, f"n{ratio}", ratio, ratio * REFERENCE)
        points += taken
        t = wave["time"]
        late = t >= start
        fb = rises(wave, "fb", vdd / 2)
        fb = fb[fb >= start]
        figures[f"count_errors_n{ratio}"] = ratio_errors(wave, start, ratio, vdd)
        errors += figures[f"count_errors_n{ratio}"]
        periods = measure.count_per_period(rises(wave, "cnt", vdd / 2), fb)
        figures[f"second_cell_periods_n{ratio}"] = divider_measure.worst_count(periods, ratio // 4)
        runts += divider_measure.runt_pulses(t[late], wave["v(fbclock)"][late], 0.2 * vdd, 0.8 * vdd)
        if ratio != 16:
            continue

        # DELAY, EDGES AND POWER AT 5 GHZ
        t1 = rises(wave, "t1", vdd / 2)
        ck = rises(wave, "ck", vdd / 2)
        fbclock = rises(wave, "fbclock", vdd / 2)
        figures["divbuf_delay_ps"] = 1e12 * divider_measure.edge_delay(t1, ck[ck >= start]).mean()
        figures["div_delay_ps"] = 1e12 * divider_measure.edge_delay(ck, fb).mean()
        figures["fbbuf_delay_ps"] = 1e12 * divider_measure.edge_delay(fb, fbclock[fbclock > fb[0]]).mean()
        for node, name in (("ck", "ck_edge_ps"), ("fbclock", "fbclock_edge_ps"), ("count", "count_edge_ps")):
            edges = [divider_measure.transition_times(t[late], wave[f"v({node})"][late], 0.1 * vdd, 0.9 * vdd, edge).max()
                     for edge in ("rise", "fall")]
            figures[name] = 1e12 * max(edges)
        figures["div_power_mw"] = 1e3 * divider_measure.average_power(t, wave["i(vcore)"], vdd, fb[0], fb[-1])
        figures["div_buffers_power_mw"] = 1e3 * divider_measure.average_power(t, wave["i(vbuffers)"], vdd, fb[0], fb[-1])
    figures["div_count_errors"] = errors
    figures["fb_runt_pulses"] = runts

    # SPEED LIMITS
    for ratio, name in ((16, "div_fmax_ghz"), (15, "div_fmax_n15_ghz")):
        tried, passed, taken = search(folder, ratio, FAST_GHZ, vdd)
        points += taken
        figures[name] = divider_measure.highest_passing(tried, passed)
        if all(passed):
            print(f"{name} is the top of the list and only a lower bound")
    tried, passed, taken = search(folder, 16, SLOW_GHZ, vdd, SLOW_STEP)
    points += taken
    figures["div_fmin_ghz"] = divider_measure.lowest_passing(tried, passed)
    if all(passed):
        print("div_fmin_ghz is the bottom of the list and only an upper bound")

    figures["div_timepoints"] = points
    figures["div_run_time_s"] = time.time() - began
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
