# DCO fine code not monotonic at the f5 carry

## Failure

With f5 as a two-fin stack of 8 fins, the step from fine 31 to fine 32 averaged 0.9 LSB over 8 mismatch seeds at tt, with a spread of 0.6 LSB, and 18 of 128 such steps (16 coarse codes, 8 seeds) were zero or negative. The stacked f0 and f1 legs run a little strong (0.28 and 0.55 of a two-fin stack against 0.25 and 0.5), which leaves only about 0.7 LSB of nominal margin. The mismatch comes mostly from f5 and f4, because their small devices carry most of the fine current.

## Fix

f5 is now a 4-stack of 15 fins, with the two rail-side devices shared by both copies as in f0 and f1. It has four times the gate area of the old leg, and it is about 1.5 LSB stronger than 32 units. Over the 8 seeds the smallest step is now 1.0 LSB at tt, 1.3 LSB at ss and 0.6 LSB at ff, and the nominal step is 1.6 to 2.0 LSB over the three corners. The bench prints the nominal carry step (fine_carry_step_lsb) and the smallest one under mismatch (fine_carry_min_lsb).

The larger carry step shows up in the limit cycle only when the loop locks right at fine 31 or 32.
