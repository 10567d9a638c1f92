# Limit-cycle DJ moves with the loop decks' step

## Observation

With the loop decks at a 1.5 ps maximum step (design note: CI run time), the transistor run gave 7.47, 9.05 and
5.44 ps of peak-to-peak TIE at tt, ss and ff in the CI-length run of commit d4078a4, and 5.72 ps at tt in a run of
the same benches with the earlier alignment run. At a 0.9 ps step the same bench had given 3.14, 5.93 and 6.28 ps
(53c6449). The ss figure is over the specification's 8 ps, so limit_cycle_dj is pending.

Count errors and wrong corrections stayed at zero, and the settling run locked at cycle 72 at every corner in both
configurations.

## Cause

Not found yet. Two runs at tt at the same step, which differ only in the length of the alignment run that places
the reference, gave 5.72 and 7.47 ps. That suggests the figure over 8 cycles also depends on the dither pattern the
run starts in. The two effects were not separated.

## Next

Run the tt transistor run at 0.9, 1.2 and 1.5 ps from the same placed reference, and over more cycles, to tell the
step's share from the pattern's. A 0.9 ps transistor run adds about 25 minutes to each loop bench, which the CI
time does not allow at present.

## Status

The runs named above started 5 ps from lock, so their windows held the slew of the start as well as the step's
share (design note: DJ window still in the start transient). With the runs started in the limit cycle and placed
from an alignment at their own step, the limit-cycle run at tt gave 1.67, 1.60, 1.90, 1.59 and 1.69 ps at 1.0,
1.25, 1.5, 2.0 and 2.5 ps, with drifts under 0.05 ps a cycle (design note: Step study of the oscillator decks,
section on the loop decks). The figure no longer grows with the step, and the spread between these runs is within
the model's spread over their lock-code fractions.
