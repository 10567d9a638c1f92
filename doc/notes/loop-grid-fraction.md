# Transistor run off the model's worst grid fraction

## Failure

The transistor run should start where the model's DJ over the 1/16 grid is worst, with the reference period moved
by at most 0.0015 percent. In the first runs of `python3 benches/pll.py loop` it started elsewhere at every corner:

| corner | lock codes on the loop deck | fraction run | model DJ there | model's worst fraction | model DJ there |
|---|---|---|---|---|---|
| tt | coarse 7: 29.10 | 0.125 | 2.30 ps | 0.875 | 2.54 ps |
| ss | coarse 12: 45.67 (coarse 13 outside its codes) | 0.6875 | 1.88 ps | 0.75 | 2.67 ps |
| ff | coarse 8: 34.57 | 0.5625 | 1.94 ps | 0.125 | 2.70 ps |

These figures come from the run folders build/runs/CORNER/loop of the loop branch (commit given in the note on the
loop bench results).

## Cause

A move of 0.0015 percent shifts the lock code by about 1/32 of a fine LSB, so the bench can only pick among the lock
codes of the equivalent coarse codes, each rounded to its nearest grid point. A coarse step is about 32 fine LSBs.
With the lock code between fine 26 and 37 the equivalents on coarse - 1 and + 1 lie outside the fine range, so at
tt and ff there was no second candidate at all. At ss the estimate on coarse 13 was 1.4 LSBs off, and its three
measured codes did not bracket 5 GHz.

## Status

The transistors are not run at the worst fraction, and the bench says why. A reference period moved by at most
0.0015 percent shifts the lock code by about 1/32 LSB, so it can bring the lock code to the nearest point of the
1/16 grid and no farther, and a larger move or a second band would move the operating point the row is judged at.
The limit-cycle run therefore gives dj_pp_ps at the fraction it reaches, with the model's DJ over the same window
and the model's worst DJ over 64 lock-code fractions of the loop deck's own figures printed beside it
(model_dj_worst_ps, with the reason in the bench's note). In the first bench run at tt the transistors gave
1.90 ps at fraction 0.1875, the model 2.36 ps there and 2.63 ps at its worst fraction, 0.84, against a limit of
8 ps (design note: Transistor runs started in lock). The model's row holds the worst case, and the pending item for
the transistor run at the worst fraction is closed with this reason.

The runs named here were made on a branch whose commits are no longer in the repository; the loop bench was rebuilt on the whole logic afterwards (design note: Loop bench on the whole logic).
