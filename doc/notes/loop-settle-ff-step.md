# Settling deck stops at ff

## Failure

In the first run of `CORNER=ff python3 benches/pll.py loop` (commit a94d9fa, run folder build/runs/ff/loop/settle)
the settling deck stopped on "Timestep too small" with no node named, at 1.19 ns at its 2.5 ps maximum step and, in
the one retry the bench then allowed, at 164.8 ns at 2 ps. The logs of both attempts are kept in the run folder. The
bench then stopped as a whole when it collected the settling run, so the transistor run's figures, which had been
measured by then, were not printed.

## Fix

The same deck at a 1.5 ps maximum step ran through its 592 reference cycles (1,272,440 time points, 1,798 CPU s,
against 1,050 s at 2.5 ps at tt and ss). It locked at reference cycle 288, as at tt and ss, with the phase error
within 2.06 ps peak to peak over the last 32 cycles and decisions of both signs there. This rerun used the bench's
own deck and judging functions, with the step changed by hand, in build/runs/ff/loop_settle15.

The bench now retries a loop-deck run that stops this way at 0.8 and then 0.6 times its maximum step, which reaches
1.5 ps from the settling deck's 2.5 ps. A settling run that still fails is reported as such, the transistor run's
figures are printed beside it, and the bench exits non-zero. A settling run at ff that needs the last retry costs
about 1,000 CPU s more than one that runs through at 2.5 ps.

The runs named here were made on a branch whose commits are no longer in the repository; the loop bench was rebuilt on the whole logic afterwards (design note: Loop bench on the whole logic).
