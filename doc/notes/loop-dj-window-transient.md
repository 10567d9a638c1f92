# DJ window still in the start transient

## Failure

The transistor run starts at the lock code fitted on the loop deck with fb 5 ps late, and its DJ window covered
reference cycles 12 to 20. At tt the window gave no dj_pp_ps, because the mean phase drift was -0.200 ps a cycle
against the 0.2 ps allowed, and the run judged one decision reversal where 8 are needed. The TIE over the window was
2.25 ps peak to peak. This is the step-study deck at 1.5 ps (`CORNER=tt python3 benches/pll.py loop --tmax 1.5e-12
--recovery 2 --transistor-only`, commit a94d9fa, run folder build/runs/tt/loop_step1.5ps), whose DJ window is the
same as the bench's own.

| cycles | phase error (ps) | decisions | integral (LSB) |
|---|---|---|---|
| 0 to 11 | 5.4 falling to 0.1 | up | 29.125 rising to 29.297 |
| 12 to 13 | -0.4, -1.2 | up (one cycle of latency) | 29.31, 29.33 |
| 14 to 20 | -2.0 to -2.6 and back to -2.0 | down | 29.34 falling to 29.25 |

## Cause

Each of the 14 up decisions adds 1/64 LSB to the integral, so it stands about 0.2 LSB above the lock code when the
phase error crosses zero, and the down decisions take it back at the same rate. The window therefore sits on the
slow return, with decisions of one sign. The model from the same start, on the oscillator measured on the loop
deck, shows the same shape, with the zero crossing at cycle 10 instead of 12 and the integral's return ending near
cycle 20. From there the model's window of 8 cycles holds both signs with a drift under 0.07 ps a cycle at every
start up to cycle 32. Starting the integral 1/16 to 1/4 LSB below the lock code does not shorten the transient in
the model, because the slower approach costs what the smaller overshoot saves.

## Attempts

1. DJ window from cycle 12 (the runs of commit a94d9fa at tt, ss and ff). It failed as above.
2. DJ window from cycle 24 (`Plan.warm_cycles`). This adds 12 reference cycles, about 40 ns of the transistor deck,
   or about 900 CPU s at tt. It is committed but was not run on transistors before this note was written.

The runs named here were made on a branch whose commits are no longer in the repository; the loop bench was rebuilt on the whole logic afterwards (design note: Loop bench on the whole logic).

## Status

Mended by the start in lock (design note: Transistor runs started in lock). The limit-cycle run starts from a
state of the model's limit cycle, lasts the model's pattern and four cycles, and its window runs from cycle 1 to
the end. loop_measure.limit_cycle_dj refuses a window with fewer than three reversals or decisions of one sign, or
with a drift over whole patterns of 0.2 ps a cycle or more, so a start transient can no longer pass as a limit
cycle (tests test_limit_cycle_dj_refuses_a_v_shaped_trace_with_one_reversal and
test_limit_cycle_dj_refuses_a_pattern_longer_than_the_trace).
