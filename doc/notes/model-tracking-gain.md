# Tracking gear: half an LSB of proportional gain is too fast

## Failure

With the planned tracking gear (Kp half a fine LSB, Ki 2^-4) and the RTL's crossing (every cnt edge reads the latest
reference edge's codes) the model put the tracking crossover at 29.3 MHz at tt, against the specification's 16 to
24 MHz. With half an LSB, ki_shift 4 to 6 and a new x taken from the first, second or third cnt edge or by a modulator
on the reference clock, the crossover stayed between 24.4 and 31.6 MHz at tt, and the settings nearest 24 MHz gave
7.2 to 7.5 ps of DJ beside a 1.5 LSB carry, over the 7 ps we budget.

## Cause

The phase error at the SAFF is mostly the limit cycle, whose size grows with Kp, so the detector's linear gain
sqrt(2/pi)/sigma falls as Kp rises and the loop gain hardly moves with Kp. Only more latency, or a limit cycle that is
small against the noise, lowers the crossover, and latency also widens the limit cycle.

## Fix

The tracking gear's proportional term is a quarter LSB. The noise is then a larger share of sigma, and at tt the
crossover was 21.8 MHz with ki_shift 4, with 3.1 ps of worst DJ and 4.0 ps beside the carry. The RTL's kp fields now
count quarter LSBs. The integral step later moved to ki_shift 6 for the step response (design note on the step
response), which puts the crossover at 23.3 MHz at tt.

## Runs

`python3 benches/pll_gears.py build/runs/tt/model/blocks.json --part tracking` (and ss) on the block figures of
`CORNER=tt python3 benches/pll.py model` at commit a30d899. The Gears section of doc/model.md has the table.
