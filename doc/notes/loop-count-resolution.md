# Count errors below one edge

## Failure

count_errors counted the oscillator edges in each reference cycle against N. The transistor runs last 10 to 12
cycles, and a ring 0.4 percent fast gains 0.64 edges over 10 cycles, so whether any cycle counts 17 depends on where
the edges fall. The function gave no error for such a ring in 10 or 12 cycles, and its first came at 0.5 to 0.6
percent, 10 to 12 fine LSBs (design review, F31).

## Fix

Each run also measures its oscillator's mean frequency over its whole reference cycles: the first and last rising
edges of t1 between the run's first and last reference edges at the SAFF give the mean period, which is compared with
T_ref / N at the run's own reference period (`loop_measure.mean_frequency_error`). A run off by more than 0.1 percent
counts one error more (`loop_measure.frequency_count_error`, `FREQUENCY_BOUND`).

In lock the edges wander against the reference by the limit cycle's swing and a step, a few picoseconds, which over
ten cycles (32 ns) is under 0.03 percent. The alternation run moves the reference and not the ring, so its ring moves
no further. A ring 0.4 percent off drifts 128 ps over the same cycles. The bench prints each run's error in ppm.

Tests (`tests/test_loop_measure.py`): a ring 0.4 percent fast or slow over 10 cycles reads +0.4 or -0.4 percent and
counts an error at every phase; a limit cycle of 1.4 ps peak to peak with a 1.6 ps step counts none; twice the offset
reads twice the error; a run whose edges do not cover its cycles, or with a bad ratio or period, fails.

The step design runs of the note on the step run read 38, 48 and 47 ppm at tt, ss and ff, and count no error.
