# Loop bench results

The loop bench is `python3 benches/pll.py loop`. It fits the oscillator and measures the lock codes on the loop
deck, measures the SAFF and the divider at N = 16 beside the fit, builds the edge-by-edge model on those figures,
and then runs the settling run and the transistor run side by side. The figures below come from design runs
`CORNER=C python3 benches/pll.py loop` of commit a94d9fa, started together at 14:53 UTC while the slot pool was
shared with other work, with run folders build/runs/C/loop. They are not signoff runs. This bench lives on the loop branch and is not yet the loop bench of CI, which still runs the first
loop's bench (benches/loop.py).

| figure | tt | ss | ff |
|---|---|---|---|
| lock code on the loop deck (band, coarse, fine) | 5, 7, 29.10 | 7, 12, 45.67 | 2, 8, 34.57 |
| transistor run's grid fraction, model's worst | 0.125, 0.875 | 0.6875, 0.75 | 0.5625, 0.125 |
| model DJ there and at the worst (ps) | 2.30, 2.54 | 1.88, 2.67 | 1.94, 2.70 |
| locked (settling run), lock cycle | 1, 288 | 1, 288 | 1, 288 (rerun at 1.5 ps) |
| phase error over the last 32 cycles (ps pk-pk) | 2.05 | 1.90 | 2.06 |
| DJ window drift (ps a cycle), both signs | -0.200, 1 | -0.427, 1 | 0.508, 0 |
| TIE over the window (ps), dj_pp_ps | 2.25, not given | 3.65, not given | 4.15, not given |
| reversals judged, wrong_corrections | 2, not given | 1, not given | 4, not given |
| count_errors | 0 | 0 | 0 (transistor run only) |
| model_error_pct | not given | not given | not formed |
| power (mW) | 7.90 | 5.37 | 12.65 |
| fit, alignment runs (CPU s) | 910, 686 | 709, 683 and 540 | 862, 754 |
| settling run (CPU s, time points) | 1,049, 765,736 | 1,051, 765,555 | failed, see below |
| transistor run (CPU s, time points) | 5,194, 112,967 | 4,889, 113,013 | 5,471, 112,910 |

The settling run locked at every corner. At ff it did so only in a rerun of its own deck at 1.5 ps (design note:
Settling deck stops at ff). At ff the bench stopped on the failed settling run before it printed, so its transistor figures were judged
afterwards from the run's waveform with the bench's own functions, and no model_error_pct was formed there.

## What failed

- At tt and ss the DJ window, reference cycles 12 to 20, was still in the start transient, with a drift of -0.200 and -0.43 ps a
  cycle, and the whole run judged 2 and 1 reversals, so neither dj_pp_ps nor wrong_corrections was given (design note: DJ window still in
  the start transient). At ss the step then came at -4.5 ps, and at both corners the transistor's response had
  not crossed zero 30 cycles later (-0.33 ps at tt and -6.6 ps at ss at the last cycle), so model_error_pct could not be formed and the bench exited
  non-zero.
- The transistor run did not start at the model's worst grid fraction at any corner (design note: Transistor run
  off the model's worst grid fraction).
- The bench costs far more than its budget of about 3,500 CPU s and 25 minutes. At ss the fit and alignment took
  about 1,930 CPU s and 21 minutes of wall time under a shared pool, the settling run 1,051 s, and the transistor run
  of 51 cycles 4,889 s in one ngspice process, about 8,000 s in all. The transistor run alone is longer than the
  25 minutes of wall time, and with the DJ window from cycle 24 it grows by about 12 cycles more. The CI aim of 50
  minutes with every bench at three corners side by side cannot be met by this bench as it stands.
