"""Gears, crossing and report lines shared by the model bench (benches/pll.py) and the loop bench
(benches/pll_loop.py)."""
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nenfold.model.loop import Crossing, Gears  # noqa: E402
from nenfold.model.pi_filter import Gear  # noqa: E402

# GEARS
# Chosen with the model at tt, ss and ff (doc/model.md, Gears). kp counts quarter LSBs. The acquisition gear and
# the steps of the shift apply each decision one reference cycle late, which brings their crossover under 31 MHz.
TRACKING = Gear(kp=1, ki_shift=6, ramp=9)
ACQUISITION = Gear(kp=48, ki_shift=1, latency=1)
ACQUISITION_CYCLES = 160
SHIFT_CYCLES = 16                               # updates in each step of the shift to the tracking gear
CROSSING = Crossing(first_use=2)                # the RTL's: registered on the first cnt edge, used from the second
GEARS = Gears(ACQUISITION, TRACKING, ACQUISITION_CYCLES, SHIFT_CYCLES)
HARD_CARRY = Gears(ACQUISITION, Gear(TRACKING.kp, TRACKING.ki_shift), ACQUISITION_CYCLES, SHIFT_CYCLES)
FRACTIONS = numpy.arange(64) / 64               # holds the 1/16 grid

# REPORT LINES
# A design run that reads an earlier run's fit or alignment marks every figure it prints, because such a run does not
# measure what it judges.
design_source = None


def report(name, value, digits=4):
    text = f"{name} = {value:.{digits}g}"
    if design_source:
        text += f"  # not a sign-off figure: {design_source}"
    print(text)


def note(text):
    print(f"# {text}")
