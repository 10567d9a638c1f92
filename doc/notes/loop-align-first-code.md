# Alignment's first code read before the ring settled at ss

## Failure

The alignment run measured its first code over a window from 2.8 ns after the release to the first PRESET write,
and the transistor runs are placed from that code's fb edges, scaled to each run's preset frequency by the ratio of
the two. At ss the four codes read 4.990203, 4.991210, 4.996724 and 4.999216 GHz at fine 43 to 46, steps of 1.0,
5.5 and 2.5 MHz where the LSB is about 3 MHz, and every run's phase error at cycle 0 came 1.3 to 1.4 ps above its
plan (-0.18 against -1.52 ps in the limit-cycle run), 0.87 ps at the first decision. The limit-cycle run then
slewed, with a drift of -0.213 ps a cycle over its window, and dj_pp_ps was refused.

Run: `NENFOLD_PRIORITY=2 CORNER=ss python3 benches/pll.py loop` on commit b94e887 (the SAFF of before the loop-setup
measurement), run folder build/runs/ss/loop_first of the loop branch's worktree, not kept.

## Cause

At ss the release kicks the bias 180 mV up, and it settles with a time constant of about 0.8 ns, against 0.5 ns at
tt. The alignment deck with its first code held for 16 ns at ss (a scratch run at 2.5 ps, run folder
build/runs/ss/study/release_150_2.50, not kept) read its period, against the period 13 ns after the release:

| time after the release | 1.15 ns | 1.96 ns | 2.76 ns | 3.56 ns | 4.36 ns | 5.16 ns | 6.77 ns | 9.97 ns | 13.2 ns |
|---|---|---|---|---|---|---|---|---|---|
| period | +5,702 ppm | +1,557 ppm | +400 ppm | +73 ppm | -18 ppm | -46 ppm | -43 ppm | -14 ppm | 0 |
| vbp (V) | 0.2182 | 0.1745 | 0.1599 | 0.1552 | 0.1537 | 0.1532 | 0.1530 | 0.1530 | 0.1530 |

The first code's window took in the end of that settling, so it read fine 44 about 460 ppm slow. The ratio to the
preset frequency was then 460 ppm too small, and the fb edges of cycle 0, 3.1 ns after the release, were predicted
1.4 ps early. The slower drift after 4 ns, which falls back from -46 ppm over about 10 ns while vbp holds, is the
switched-out band elements' floating plates creeping after the start (design note: DCO frequency drift after the
start); at ss, in band 7, every element is out.

## Fix

The alignment run measures its first code again in a fifth slot at its end, and the table and the scaling take that
settled reading; the first code's fb and cnt edges still place the runs. The ring's period after the release is
reported against the settled reading, so the settling that remains at cycle 0 shows in every run.
