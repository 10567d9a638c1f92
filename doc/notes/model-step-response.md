# Tracking gear: slow recovery from a 16 ps step

## Failure

With the tracking gear of Kp 1/4 LSB and ki_shift 4, a 16 ps reference step first crossed zero about 18 cycles
after the step, overshot by about 10 ps and settled (every later error within 4 ps) 58 to 63 cycles after it at tt,
ss and ff. The loop bench's transistor run must hold the step and its recovery for model_error_pct, so it would need
about 65 cycles after the step, some 3,600 to 5,500 CPU s a corner at 55 to 85 s a cycle, where CI can give it about 25 to 30.

## Cause

The step is some 16 times the phase error's rms in lock, so the loop slews with every decision of one sign. The
proportional term moves the phase only 0.4 ps a cycle at tt, and the integral does most of the recovery. By the
first zero crossing the integral holds about one LSB of frequency error, which swings the phase 10 ps past zero, and
that swing takes another 40 cycles to die out.

## Attempts

Worst over the 16 lock-code fractions of the 1/16 grid, cycles after the step and ps. The tracking crossover is a row
at tt only.

| Kp, ki_shift | tt crossover (MHz) | tt zero, settled, overshoot | ss zero, settled, overshoot | ff zero, settled, overshoot | DJ tt, ss, ff, beside the carry (ps) |
|---|---|---|---|---|---|
| 1/4, 4 (before) | 21.8 | 18.2, 63, 10.7 | 17.4, 58, 10.2 | 18.0, 62, 11.2 | 2.87, 3.41, 2.89, 4.60 |
| 1/4, 5 | 22.5 | 22.4, 45, 5.9 | 21.3, 40, 6.0 | 20.1, 44, 6.5 | 2.40, 2.72, 2.12, 3.82 |
| 1/4, 6 (chosen) | 23.3 | 27.1, 23, 2.8 | 25.5, 22, 2.5 | 25.1, 21, 3.3 | 2.40, 2.72, 2.11, 3.71 |
| 1/4, 7 | 23.8 | 30.5, 26, 1.6 | 29.7, 25, 1.2 | 29.6, 24, 2.1 | 2.40, 2.55, 2.12, 3.62 |
| 3/16, 5 | 19.4 | 23.9, 51, 7.5 | 22.7, 49, 7.7 | 23.4, 52, 8.0 | 2.00, 2.51, 1.91, 3.22 |
| 5/16, 6 | 26.2 | 24.9, 21, 2.2 | 23.4, 20, 1.8 | 22.5, 19, 2.7 | 2.58, 2.85, 2.49, 4.28 |
| 3/8, 5 | 27.5 | 19.9, 17, 3.9 | 18.9, 17, 2.7 | 17.8, 29, 4.3 | 2.98, 3.34, 2.92, 5.08 |
| 1/2, 5 | 30.4 | 17.9, 16, 3.2 | 16.9, 15, 2.5 | 15.8, 13, 3.6 | 3.71, 4.19, 3.68, 6.18 |

Less integral gain leaves the proportional term a larger share of the slew, so the integral holds less at the
crossing and the overshoot falls under the 4 ps band. The first crossing then comes later, because the slew rate
falls. A larger Kp would slew faster, but the tracking crossover rises with it (about 26 MHz at 5/16 LSB and 27.5 MHz
at 3/8 LSB at tt), since the limit cycle, and so the detector gain, scale with Kp.

## Fix

The tracking gear keeps Kp 1/4 LSB and moves to ki_shift 6. Over the grid the step first crosses zero 25 to 27 cycles
after it and settles within 4 ps in 21 to 23 cycles, with under 3.5 ps of overshoot. The settling definition (every
later error within a quarter of the step) is unchanged. The zero crossing is two cycles over the 25 we aimed for at
tt, at lock-code fraction 0.1875, and no setting we tried crossed sooner with its tracking crossover under 24 MHz and
its settling inside 25 cycles. The transistor run therefore needs 30 cycles after the step (`pll.STEP_AFTER`), and
the loop bench's run of the step should be set to that.

## Runs

`python3 benches/pll_gears.py build/runs/CORNER/model/blocks.json --part tracking` at commit 27fc088, on the block
figures saved by `CORNER=c python3 benches/pll.py model` at commit a30d899 (tt, ss) and 4cb64a0 (ff). The bench
figures of the chosen gear are in doc/model.md, Results.
