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

Not mended. The bench prints the model's DJ at the fraction it runs and at the worst one, so the gap is visible in
every run. At these three corners the model puts the worst grid DJ at most 0.8 ps above the DJ at the fraction run,
against a limit of 8 ps. Reaching the worst fraction would take a larger period move, which the plan rules out
because it moves the operating point, or a second band, which is 13 percent away.

The runs named here were made on a branch whose commits are no longer in the repository; the loop bench was rebuilt on the whole logic afterwards (design note: Loop bench on the whole logic).
