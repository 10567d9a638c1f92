#!/usr/bin/env python3
import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold.model import study  # noqa: E402
from nenfold.model.figures import Figures  # noqa: E402
from nenfold.model.loop import Crossing, Gears  # noqa: E402
from nenfold.model.pi_filter import Gear  # noqa: E402
import pll  # noqa: E402

FRACTIONS = numpy.arange(32) / 32               # holds the 1/16 grid


def tracking_table(figures, kps, shifts, crossings, kp_shift):
    """Tracking bandwidth, worst DJ over the fraction and beside a 1.5 LSB carry, for each tracking setting."""
    rows = []
    for kp, shift, crossing in itertools.product(kps, shifts, crossings):
        gear = Gear(kp, shift, kp_shift)
        gears = Gears(pll.ACQUISITION, gear, pll.ACQUISITION_CYCLES)
        errors = study.noisy_errors(figures, pll.RATIO, gears, crossing, gear)
        try:
            bandwidth = study.linear_loop(figures, pll.RATIO, gear, crossing, errors).crossover()
        except ValueError:
            bandwidth = math.nan
        dj = study.dj_sweep(figures, pll.RATIO, gears, crossing, FRACTIONS).max()
        carried = figures.with_dco(figures.dco.with_carry(pll.CARRY_LSB))
        carry = max(study.dj_sweep(carried, pll.RATIO, gears, crossing, pll.CARRY_FRACTIONS, whole).max()
                    for whole in pll.CARRY_CODES)
        rows.append((kp, shift, crossing, bandwidth, float(numpy.std(errors)), dj, carry))
        print(f"  track kp {kp}/{1 << kp_shift} ki 2^-{shift} {crossing.clock} use {crossing.first_use}: crossover "
              f"{bandwidth / 1e6:6.2f} MHz, sigma {numpy.std(errors) * 1e12:5.2f} ps, DJ {dj * 1e12:5.2f} ps, "
              f"beside the carry {carry * 1e12:5.2f} ps", flush=True)
    return rows


def acquisition_table(figures, kps, shifts, lengths, crossing, kp_shift):
    rows = []
    for kp, shift, length in itertools.product(kps, shifts, lengths):
        gear = Gear(kp, shift, kp_shift)
        gears = Gears(gear, pll.TRACKING, length)
        errors = study.noisy_errors(figures, pll.RATIO, gears, crossing, gear)
        try:
            bandwidth = study.linear_loop(figures, pll.RATIO, gear, crossing, errors).crossover()
        except ValueError:
            bandwidth = math.nan
        worst, failed = 0.0, 0
        for ratio in pll.RATIOS:
            for start in pll.START_PHASES:
                for seed, divider_phase in zip(pll.SEEDS, pll.DIVIDER_PHASES):
                    found, _ = study.lock_time(figures, ratio, gears, crossing, start, divider_phase, seed)
                    if found is None:
                        failed += 1
                    else:
                        worst = max(worst, found)
        rows.append((kp, shift, length, bandwidth, worst, failed))
        print(f"  acquisition kp {kp}/{1 << kp_shift} ki 2^-{shift} use {crossing.first_use} for {length} cycles: "
              f"crossover {bandwidth / 1e6:6.2f} MHz, "
              f"worst lock {worst * 1e6:5.3f} us, {failed} without lock", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description="gear sweeps of the loop model on saved block figures")
    parser.add_argument("blocks", nargs="+", help="blocks.json files written by benches/pll.py model")
    parser.add_argument("--part", choices=("tracking", "acquisition", "both"), default="both")
    arguments = parser.parse_args()
    for path in arguments.blocks:
        figures = Figures.load(path)
        print(f"{figures.corner}: {path}", flush=True)
        if arguments.part in ("tracking", "both"):
            crossings = [Crossing(), Crossing(2, 50e-12), Crossing(3, 50e-12), Crossing(clock="ref")]
            tracking_table(figures, (1,), (4, 5, 6), crossings, 2)
            tracking_table(figures, (1,), (4, 5, 6), crossings, 1)
        if arguments.part in ("acquisition", "both"):
            acquisition_table(figures, (24, 32, 40), (1, 2, 3), (224, 288), pll.CROSSING, 2)
            acquisition_table(figures, (32, 40), (2, 3), (288,), Crossing(3), 2)


if __name__ == "__main__":
    main()
