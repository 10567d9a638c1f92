# The model's limit cycle on the loop deck does not repeat

## Observation

At a lock-code fraction on the 1/16 grid, the model on the oscillator bench's table repeats a pattern of 8 cycles
(++++----). On the loop deck's own fine codes it does not: the steps from fine 57 to 60 measured 2.56, 2.95 and
2.56 MHz at tt, so a swing that reaches the next code runs faster than one that stays below it. On the four codes
that the design note on the alignment codes records (4.996860 to 5.004875 GHz at fine 57 to 60), the model's
decisions mixed swings of 6 and 8 cycles and repeated only after 192 cycles. study.limit_cycle_entry looks for a
pattern of up to 32 cycles and found none, so the bench's plan of the runs could not be made. The first bench run at
tt showed the same mix, `++----+++---+++---+++---++++----`.

## Fix

Where the trace does not repeat within 32 cycles, the pattern that sets the limit-cycle run's length is twice the
longest run of one decision after the first 320 cycles, one swing up and one down (study.local_pattern); 8 cycles
at tt. The DJ window then covers one such pattern and at least three reversals, and the model's DJ over the same
window stands beside the transistors' figure, with the model's worst DJ over the lock-code fraction. The drift
over whole patterns of a mixed trace is not exactly zero: the model's own drift over the window at tt was 0.10 ps
a cycle, under the 0.2 ps allowed.

Runs: the bench's planning functions on those four codes with the tt block figures of tests/cases, outside the
bench, and the first call of the loop bench at tt on the loop branch (working tree before commit 31176ca, run folder
build/runs/tt/loop, not kept).
