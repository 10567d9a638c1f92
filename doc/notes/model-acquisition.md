# Acquisition gear: cold starts that never locked

## Failure

With an acquisition gear of Kp one LSB and ki_shift 3 for 160 cycles, 22 of 24 model cold starts at tt did not lock
within the run's 1,600 reference cycles (5.1 us), in a design run of the model bench on the working tree after commit
5494849. The search leaves up to about 1 percent of frequency error (20 fine LSBs) and any phase within half a
reference period, and one LSB of proportional step moves the phase only 1.6 ps a cycle.

Larger gains locked most starts but not all. With Kp 6 LSB, ki_shift 3 and 224 cycles, 10 of the bench's 48 cold
starts at tt did not lock. In the failing starts the search had left the lock code near an end of the fine range. The
integral then sits near 59 (or 4), the modulator clamps x + Kp at fine 63 (or 0), and the up and down kicks differ, so
the integral ends the acquisition a few LSBs off. The quarter-LSB tracking gear then swings through hundreds of ps, and
a bang-bang PI loop sheds only about 4 Kp of integral error a swing, so it needs thousands of cycles to settle.

## Fix

The acquisition gear became Kp 8 LSB with ki_shift 2 for 288 cycles. Every one of the 48 cold starts locked, the
worst in 3.17 us at tt and 3.37 us at ss, but its crossover of 34.7 MHz at tt and 36.2 MHz at ss was over the
specification's 31 MHz (design note on the acquisition crossover). The integral now carries when it comes within the
proportional term of either end of the fine range, so the modulator never clamps the acquisition kick, and the gear
is Kp 12 LSB with ki_shift 1 for 160 cycles, one cycle late, followed by a stepped shift to tracking.

## Runs

`python3 benches/pll_gears.py build/runs/CORNER/model/blocks.json --part acquisition` on the block figures of
`CORNER=tt python3 benches/pll.py model` and `CORNER=ss ...` at commit a30d899.
