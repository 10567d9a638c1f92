# DCO fine code at the f5 carry

The fine weight is six binary legs, and at the step from code 31 to 32 the f5 leg (32 units) replaces f0 to f4
(31 units). The loop needs that step to be positive, because a falling code traps the bang-bang loop beside the
carry, and no larger than 1.5 LSB, because the limit-cycle budget of 5.6 to 6.7 ps assumes at most that.

## First failure

With f5 as a two-fin stack of 8 fins the step averaged 0.9 LSB over 8 mismatch seeds at tt, and 18 of 128 steps were
zero or negative. The stacked f0 and f1 legs run a little strong (0.28 and 0.55 of a two-fin stack against 0.25 and
0.5), which left about 0.7 LSB of nominal margin. f5 then became a 4-stack of 15 fins, about 1.5 LSB stronger than
32 units.

The run behind this first failure was not recorded. It used the 2-stack f5 of the first commit, acc1c5c, and the
4-stack of 15 fins came in with commit b6f48df.

## Second failure

The clean-clone CI run of 505c6bd printed fine_carry_min_lsb = -0.06 and weight_monotonic = 0 at ss against a
nominal step of 2.0 LSB. That figure came from one 0.31 ns window a code, which scatters by about 0.35 LSB on a
difference of two codes, and from a frequency drift of up to half an LSB a nanosecond after the start (design note:
DCO frequency drift after the start), so it could not tell the sign of the step.

Measured again in alternating slots (ABBA ABBA, 0.45 ns) with the drift fitted out (standard error of each step 0.01
to 0.07 LSB), the 4-stack of 15 fins gave these steps at the coarse code near 5 GHz (coarse 6 of band 5 at tt, 12 of
band 7 at ss and 7 of band 2 at ff). These and the trials below ran as scratch decks of `nenfold.dcobench` with
copies of dconode.sp that differ only in the fine legs, on the working tree after commit 6bc302c, and the netlists of
the trials are not kept:

| f5 | tt | ss | ff |
|---|---|---|---|
| 2-stack of 8 fins, nominal | 0.64 | 0.46 | 0.66 |
| 4-stack of 15 fins, nominal | 1.82 | 2.13 | 1.50 |
| 4-stack of 15 fins, 8 seeds (coarse 7 at tt) | 1.11 to 2.16, mean 1.64, sigma 0.34 | | |

The step was never negative, but it was over 1.5 LSB on five seeds of eight at tt, and it moved by 0.6 LSB over the
corners. A 4-stack and a 2-stack do not keep their ratio over process, supply and temperature, so the 32 units of
f5 and the 28 units of f2 to f4 drift apart. Trimming the 4-stack alone (one or two rail-side devices at 14 fins)
set the nominal step at tt but left that spread. A DC Monte Carlo of single legs put most of the spread of the step
in f4 and f3 (together 60 percent of its variance), so area on f5 alone could not narrow it much.
The run of that Monte Carlo was not recorded.

## Fix

Every leg from f1 up is now a 4-stack with a shared two-device tail, and the fins double from leg to leg (f1 one fin,
f2 two, f3 four, f4 eight, f5 sixteen). Legs of one structure keep their ratios at every corner, and f2 to f4 have
four times the gate area they had. With f5 at a full 16 fins the nominal step was 1.00, 0.87 and 0.98 LSB at tt, ss
and ff. One fin taken from the rail-side tail device of the pFET half of f5 brings it to 0.79 LSB at tt (0.66 with
the nFET device taken instead, 0.51 with both), which centres the step between 0 and 1.5 LSB.

The change costs 96 transistors (1,053 in the oscillator instance), about 0.6 percent of frequency from the extra
drain and gate load (8.09 GHz at the top at tt, 5.36 GHz at ss), and the fine LSB grows from 0.050 to 0.054 percent
at tt, because the 4-stacks from f1 up all run about 7 percent stronger than the two-fin stacks of the coarse legs.
Note that 32 fine LSB are now about 1.13 coarse steps, so a carry of the integral into coarse moves the frequency by
about four LSB for a cycle.

## Results

The dco bench prints the nominal step (fine_carry_step_lsb), each seed's step and the smallest and largest of the
8 seeds (fine_carry_min_lsb, fine_carry_max_lsb), which the project's own rows fine_carry_min and fine_carry_max
hold at every corner.

Run: `signoff sim signoff/nenfold.toml dco --corner tt`, then ss, then ff, commit 1d4822a, outside CI.

| figure (LSB) | tt | ss | ff |
|---|---|---|---|
| nominal step (fine_carry_step_lsb) | 0.785 | 0.71 | 0.751 |
| smallest of 8 seeds (fine_carry_min_lsb, limit 0.2) | 0.339 | 0.479 | 0.385 |
| largest of 8 seeds (fine_carry_max_lsb, limit 1.5) | 1.37 | 1.28 | 1.34 |
| mean minus three sigma | -0.202 | 0.003 | -0.196 |
| mean plus three sigma | 2.06 | 1.76 | 1.96 |
| largest standard error of a seed's step | 0.07 | 0.11 | 0.093 |

The limit of 0.2 LSB on the smallest step is twice the resolution of the fit, so a step that meets it is positive.
The step-study runs at tt moved the nominal step by 0.008 LSB from 1.5 ps to 0.75 ps (design note: Step study of the
oscillator decks).

The spread under mismatch did not shrink as the DC Monte Carlo predicted (sigma 0.26 LSB): over the 8 seeds at tt
sigma is about 0.38 LSB, so mean minus three sigma is below 0 and mean plus three sigma above 1.5 LSB. The rows hold
the smallest and largest of the 8 seeds, and the bench prints the three-sigma figures beside them
(fine_carry_mean_minus_3sigma_lsb, fine_carry_mean_plus_3sigma_lsb). Holding the step inside 0 to 1.5 LSB at three
sigma would need a sigma near 0.25 LSB, or about twice the gate area of the fine legs, which the range at ss does not
leave room for.

## Rows at three sigma

The bench now prints the figures of the plan's rule for mismatch figures: fine_carry_min_lsb is the smaller of the
worst seed and the mean less three standard deviations, fine_carry_max_lsb the larger of the worst seed and the mean
plus three. They are judged as rows of their own, fine_carry_min_3sigma and fine_carry_max_3sigma, which fail as the
spread above says they must and stand in the pending list. The rows fine_carry_min and fine_carry_max keep judging
the worst seeds (fine_carry_seed_min_lsb, fine_carry_seed_max_lsb).

| figure (LSB) | tt | ss | ff |
|---|---|---|---|
| fine_carry_min_lsb | -0.188 | -0.066 | -0.083 |
| fine_carry_max_lsb | 1.85 | 1.66 | 1.70 |
| worst seeds | 0.14, 1.28 | 0.23, 1.16 | 0.17, 1.19 |

These are the clean-clone CI run of 6aac046, with the per-line code buffers, whose mismatch draws differ from the
earlier ones because the buffers now follow the oscillator in the deck. No fine leg changed, but on the new draw
the smallest seed at tt (seed 5, 0.14 LSB) and at ff (0.174 LSB) is below 0.2 LSB, so the row fine_carry_min, met in
the CI run of d87a85f at 0.371, 0.508 and 0.267 LSB, fails at tt and ff. We have not mended it: the fine legs would
need about twice their gate area, which has not been tried, and the row stands in the pending list with its figures.

The loop model with the step from 31 to 32 set to the figures of the design runs before (-0.131, -0.012 and -0.272
LSB low, 1.76, 1.81 and 2.10 LSB high; `dj_sweep` over fine 30 to 33 as dj_fine_carry_ps does, on the blocks of the
model bench's design runs after fc40b5c, scratch script not kept) gave 2.6, 10.0 and 2.7 ps at the low figures and
5.4, 6.3 and 6.1 ps at the high ones, at tt, ss and ff. We did not look further into why
the step near zero at ss costs the most.
