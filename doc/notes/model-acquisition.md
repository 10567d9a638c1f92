# Acquisition gear: cold start never locked with the reset gear

## Failure

With an acquisition gear of Kp one LSB and Ki 2^-3 for 160 cycles (the tracking gear at Kp half an LSB, Ki 2^-4),
22 of the 24 model cold starts at tt did not lock within the run's 1,600 reference cycles (5.1 us). The search leaves up to about 1 percent of frequency error (20 fine LSBs)
and any phase within half a reference period, and one LSB of proportional step moves the phase only 1.6 ps a cycle.

A larger Kp (12 LSBs, Ki 2^-2, 224 cycles, new x from the second cnt edge) still failed one start at N = 15, where
the search ends with the lock code near the top of the fine range. There the integral sits near 59 and the modulator clips x + Kp at fine 63, so the up and down
kicks differ and the integral ends the acquisition a few LSBs off. The tracking gear then swings through hundreds of
ps, and a bang-bang PI loop loses only about 4 Kp LSBs of integral error a swing, so a quarter-LSB Kp needs thousands
of cycles to settle.

## Fix

The acquisition gear is Kp 10 LSBs (kp = 40 in quarter LSBs) and Ki 2^-3 for 288 cycles. Every one of the 24 cold
starts at tt locked, the worst in 3.57 us, and the acquisition crossover is 28.3 MHz. The carry of the integral at
1 and 61 still lets the modulator clip a Kp of 10 LSBs near either end of the fine range; a carry point that moves
in by Kp, as in the first loop's RTL, would remove the clipping and is worth a logic change.

## Runs

Sweeps of acquisition Kp 2 to 12 LSBs, Ki 2^-1 to 2^-3 and 160 to 416 cycles with `benches/pll_gears.py` and the
same cold starts as the bench, on the tt block figures of commit 5139645 (doc/model.md, Gears).
