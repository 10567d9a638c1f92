# Lock code outside the alignment run's codes

## Failures

1. The alignment run measured fine codes c0 - 1, c0 and c0 + 1 about the oscillator bench's estimate c0. The loop
   deck, which loads the ring with the divider, phase generator and detector, ran slower than the oscillator bench:
   the lock code was 1.2 LSB above c0 at tt, 2.0 at ss and 0.55 at ff (design runs of `fit_oscillator` and
   `align` of benches/loop.py, working tree after 290bc1d, called from a script outside the repository, run folders
   /tmp/runs/C/align, not kept). At tt and ss it lay outside the measured codes and was extrapolated, at ss by 2 LSB
   over fine steps that ranged from 2.65 to 3.76 MHz.
2. With four codes the first code held only until 8.3 ns, and at ss the fb edge on which the transistor runs are
   placed came at 8.37 ns, after the first code change was written. The bench stopped with "the alignment run has no
   fb edge after the tracking start".

## Fix

The alignment run measures c0 + 1, c0 + 2, c0 and c0 + 3, in that order, which brackets the lock code at all three
corners. The first code holds for 6.7 ns after the ring starts, past the placing fb edge, and the next edge follows
the first write by 0.4 ns so the run is no longer than before (18.6 ns). A run of the new plan at tt (run folder
/tmp/runs/tt/align3, not kept) measured 4.996860, 4.999469, 5.002376 and 5.004875 GHz at fine 57 to 60, within 9 ppm
of the first plan's figures at the codes both measured, 683 s of CPU time on a loaded machine.
