#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold.model import step, study  # noqa: E402
from nenfold.model.figures import Figures  # noqa: E402
from nenfold.model.loop import F_REF, Crossing, Gears  # noqa: E402
from nenfold.model.pi_filter import Gear  # noqa: E402
import pll  # noqa: E402

FRACTIONS = numpy.arange(32) / 32               # holds the 1/16 grid
STEP_FRACTIONS = numpy.arange(study.GRID) / study.GRID

# SETTINGS SWEPT
# Tracking: (kp, kp_shift, ki_shift). The RTL counts kp in quarter LSBs; the sixteenths are for the study only.
TRACKING = [(1, 2, 4), (1, 2, 5), (1, 2, 6), (1, 2, 7), (3, 4, 5), (5, 4, 5), (5, 4, 6), (3, 3, 4), (3, 3, 5),
            (2, 2, 4), (2, 2, 5), (2, 2, 6)]
# Acquisition: (kp, ki_shift, latency, acquisition cycles, shift cycles), kp in quarter LSBs.
ACQUISITION = [(32, 2, 0, 288, 0), (32, 2, 1, 288, 0), (32, 2, 0, 200, 32), (32, 2, 1, 200, 32),
               (32, 2, 1, 240, 16), (32, 1, 1, 160, 16), (40, 1, 1, 160, 16), (48, 1, 1, 160, 16),
               (48, 2, 1, 160, 16), (56, 1, 1, 160, 16), (48, 1, 1, 160, 32), (48, 1, 1, 200, 16)]
WIDE_PHASES = numpy.arange(10) / 10 + 0.05      # start conditions of the wider cold-start check
WIDE_SEEDS = range(11, 19)


def crossover(figures, gears, gear):
    errors = study.noisy_errors(figures, pll.RATIO, gears, pll.CROSSING, gear)
    try:
        return study.linear_loop(figures, pll.RATIO, gear, pll.CROSSING, errors).crossover(), float(numpy.std(errors))
    except ValueError:
        return math.nan, float(numpy.std(errors))


def step_figures(figures, gears):
    """Worst time to zero, settling time and overshoot of the 16 ps step over the 1/16 grid, in cycles and ps."""
    zero, settle, overshoot = [], [], []
    for fraction in STEP_FRACTIONS:
        scaled, state = study.at_fraction(figures, pll.RATIO, float(fraction))
        errors = study.step_response(scaled, pll.RATIO, gears, state, 1 / F_REF, pll.CROSSING, study.STEP,
                                     pll.STEP_BEFORE, 72)[pll.STEP_BEFORE:]
        try:
            found = step.step_figures(errors, 1 / F_REF, study.STEP)
        except ValueError:
            return math.nan, math.nan, math.nan
        zero.append(found["time_to_zero"] * F_REF)
        settle.append(found["settling_time"] * F_REF)
        overshoot.append(errors.max())
    return max(zero), max(settle), max(overshoot)


def tracking_table(figures, settings=TRACKING):
    """Crossover, worst DJ over the fraction and beside a 1.5 LSB carry, and the step response of each tracking
    gear."""
    for kp, kp_shift, ki_shift in settings:
        gear = Gear(kp, ki_shift, kp_shift)
        gears = Gears(pll.ACQUISITION, gear, pll.ACQUISITION_CYCLES)
        bandwidth, sigma = crossover(figures, gears, gear)
        dj = study.dj_sweep(figures, pll.RATIO, gears, pll.CROSSING, FRACTIONS).max()
        carried = figures.with_dco(figures.dco.with_carry(pll.CARRY_LSB))
        carry = max(study.dj_sweep(carried, pll.RATIO, gears, pll.CROSSING, pll.CARRY_FRACTIONS, whole).max()
                    for whole in pll.CARRY_CODES)
        zero, settle, overshoot = step_figures(figures, gears)
        print(f"  track Kp {kp}/{1 << kp_shift} Ki 2^-{ki_shift}: crossover {bandwidth / 1e6:5.1f} MHz, sigma "
              f"{sigma * 1e12:4.2f} ps, DJ {dj * 1e12:4.2f} ps, beside the carry {carry * 1e12:4.2f} ps, step: zero "
              f"{zero:4.1f}, settled {settle:3.0f} cycles, overshoot {overshoot * 1e12:4.1f} ps", flush=True)


def lock_times(figures, gears, starts):
    times, failed = [], []
    for ratio, start, seed, divider_phase in starts:
        found, _ = study.lock_time(figures, ratio, gears, pll.CROSSING, start, divider_phase, seed)
        if found is None:
            failed.append((ratio, round(start, 2), seed))
        else:
            times.append(found)
    return times, failed


def acquisition_table(figures, settings=ACQUISITION, wide=False):
    """Crossover of the acquisition gear and of every step of the shift, and the cold starts: the bench's 48, or
    with wide 320 (N = 13 to 16, ten start phases, eight seeds with their own divider phases)."""
    if wide:
        starts = [(ratio, float(start), seed, (7 * seed) % ratio) for ratio in pll.RATIOS for start in WIDE_PHASES
                  for seed in WIDE_SEEDS]
    else:
        starts = [(ratio, start, seed, divider_phase) for ratio in pll.RATIOS for start in pll.START_PHASES
                  for seed, divider_phase in zip(pll.SEEDS, pll.DIVIDER_PHASES)]
    for kp, ki_shift, latency, cycles, shift in settings:
        gears = Gears(Gear(kp, ki_shift, latency=latency), pll.TRACKING, cycles, shift)
        bandwidths = [crossover(figures, gears, gear)[0] for gear in [gears.acquisition] + gears.steps]
        times, failed = lock_times(figures, gears, starts)
        print(f"  acquisition Kp {kp / 4:g} LSB Ki 2^-{ki_shift} latency {latency} for {cycles}, {len(gears.steps)} "
              f"steps of {shift}: crossover " + " ".join(f"{value / 1e6:4.1f}" for value in bandwidths) +
              f" MHz, worst lock {max(times, default=math.nan) * 1e6:4.2f} us, {len(failed)} of {len(starts)} "
              f"without lock {failed[:3]}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="gear sweeps of the loop model on saved block figures")
    parser.add_argument("blocks", nargs="+", help="blocks.json files written by benches/pll.py model")
    parser.add_argument("--part", choices=("tracking", "acquisition", "both"), default="both")
    parser.add_argument("--wide", action="store_true", help="320 cold starts for the chosen gears only")
    arguments = parser.parse_args()
    for path in arguments.blocks:
        figures = Figures.load(path)
        print(f"{figures.corner}: {path}", flush=True)
        if arguments.wide:
            chosen = pll.ACQUISITION
            acquisition_table(figures, [(chosen.kp, chosen.ki_shift, chosen.latency, pll.ACQUISITION_CYCLES,
                                         pll.SHIFT_CYCLES)], wide=True)
            continue
        if arguments.part in ("tracking", "both"):
            tracking_table(figures)
        if arguments.part in ("acquisition", "both"):
            acquisition_table(figures)


if __name__ == "__main__":
    main()
