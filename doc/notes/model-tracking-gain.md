# Tracking gear: half an LSB of proportional gain is too fast

## Failure

With the planned tracking gear (Kp half a fine LSB, Ki 2^-4) the model put the tracking crossover at 26.7 MHz at tt
with the new x used from the second cnt edge, and at 29.7 MHz from the first, against the specification's 16 to
24 MHz. Ki from 2^-3 to 2^-6 and every crossing we tried (first to third cnt edge, or the modulator on the reference
clock) left it between 24.2 and 31 MHz, and the settings that came under 24 MHz gave 7.5 to 9.8 ps of DJ beside a
1.5 LSB carry, over the 7 ps we budget.

## Cause

The phase error at the SAFF is mostly the limit cycle, whose size grows with Kp, so the detector's linear gain
sqrt(2/pi)/sigma falls as Kp rises and the loop gain hardly moves with Kp. Only more latency or a smaller limit cycle
against the noise lowers the crossover, and latency also widens the limit cycle.

## Fix

The tracking gear's proportional term is a quarter LSB (kp = 1 in quarter LSBs), with Ki 2^-5 and the new x used
from the third cnt edge. The noise is then a larger share of sigma, and the crossover at tt is 20.6 MHz with 2.9 ps of
DJ and 4.3 ps beside the carry. The RTL's kp field needs one more fractional bit for this (quarter LSBs).

## Runs

`python3 benches/pll_gears.py build/runs/tt/model/blocks.json --part tracking` on the block figures of
`CORNER=tt python3 benches/pll.py model` at commit 5139645 (doc/model.md, Gears, has the table).
