# Tracking gear alone does not pull in from 16 LSBs

## Failure

The settling run now starts outside the lock detector's span, 16 fine LSBs below the lock code with fb 150 ps late.
Its first run with `nenfold_logic` used a library built before the sequencer ran the acquisition gear in the
preset-start mode, so the loop tracked from the first decision at a kp of half an LSB and an integral step of
1/16 LSB. It did not lock in 520 reference cycles. The phase error grew to half a reference period, slipped and
grew again, with a period of about 150 cycles, and the integral swung between 33.8 and 38.9 LSBs against a lock
code of 49.8 (settling deck at tt, 1.5 ps step, lock code set by hand at band 5 coarse 6, scratch run of the loop
branch after commit fe37161, 1,123,604 time points, 1,139 s of CPU time).

## Cause

A frequency error of 16 LSBs (0.75 percent) moves the phase 24 ps a cycle, so the phase slips a whole reference
period in about 130 cycles. The decisions keep one sign only while the phase error keeps its sign, which is half
of that. At 1/16 LSB a cycle the integral gains about 4 LSBs in each half and gives them back in the next, so it
never reaches the lock code.

## Fix

The preset-start mode of the sequencer now runs the acquisition gear for the ACQUIRE length first when that length
is not zero, and the settling run writes the RTL's reset values of GEARS and ACQUIRE. The transistor run starts in
its limit cycle and writes ACQUIRE = 0.

The runs named here were made on a branch whose commits are no longer in the repository; the loop bench was rebuilt on the whole logic afterwards (design note: Loop bench on the whole logic).
