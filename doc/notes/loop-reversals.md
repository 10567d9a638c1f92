# Too few reversals in the transistor runs

## Failure

wrong_corrections is judged on decision reversals and is given only with 8 or more. In the design runs of the loop
bench on the whole logic (design note: Loop bench on the whole logic) the two transistor runs judged 3 and 2
reversals at tt and 3 and 2 at ff, none of them wrong, so the figure was not given and the row lock_correction
fails.

| run (tt) | decisions read, cycles 1 to 26 |
|---|---|
| limit-cycle run, fb 5 ps late at the start | `++++++++++++--------+++---` |
| step run, the reference 16 ps later from cycle 2 | `++---------------------+` (24 cycles) |

## Cause

The tracking gear's proportional term is a quarter of a fine LSB, about 0.43 ps of phase a cycle at tt, so a start
5 ps off the fb edge takes 12 cycles of one sign to cross zero. Each of them adds 1/64 LSB to the integral, which
then stands about 0.19 LSB above the lock code and takes as many cycles again to come back: the phase stays between
-1.2 and -3.1 ps for the rest of the run, with one reversal every 3 to 5 cycles. Presetting the integral below the
lock code does not help: to arrive at zero phase with the integral on the lock code, the catch-up over k cycles is
1.73 ps x (0.25 k - k^2 / 128), at most 3.5 ps at k = 16, less than the 5 ps start. The step run slews for about 20
cycles after the 16 ps step and then overshoots with the same integral excess. The model from the same starts gives 5
reversals by cycle 32 in the limit-cycle run and 2 by cycle 36 in the step run.

## Attempts

1. Two runs of 26 and 24 cycles (the design runs above): 5 reversals at tt and at ff.
2. The model searched preset integrals from -96/256 to +32/256 of the lock code and modulator states 0 to 240: the best
   start gives 6 reversals in 26 cycles.
3. Longer runs: 8 reversals need about 40 cycles in each run, about 4,500 CPU s a run and over an hour of wall time,
   which the CI budget does not hold.

In the clean-clone CI run of 2e6dfa2 the runs judged 5, 3 and 7 reversals at tt, ss and ff, none of them wrong.

## Fix

The transistor runs now start inside the limit cycle (design note: Transistor runs started in lock), and a third
run, the alternation run, moves the reference 5 to 6 ps earlier and later on alternate cycles, beyond the
detector's window, its hysteresis and the limit cycle's swing, so that every decision reverses. Its 11 cycles
(10 since the CPU cut recorded in the design note on CI run time) judge 9 reversals (8 with 10 cycles) of both signs on their own, and the limit-cycle and step runs add theirs. The reversals of all
three runs are pooled, and wrong_corrections is given only with 8 or more of both signs.

In the first bench run at tt (design note: Transistor runs started in lock) the runs judged 3, 9 and 1 reversals,
13 in all, none of them wrong, and wrong_corrections read 0.
