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

## Mending the worst seed

On the new draw the step from 31 to 32 scattered more than the 8 seeds of the CI run showed. The same seed decks
with the 4-stacks gave 0.171 and 1.465 LSB among seeds 9 to 16, and a sigma of 0.42 LSB over seeds 1 to 16 at tt.
So the row fine_carry_min could not be mended by a trim of the mean alone, and we went after the spread.

### Where the spread comes from

The seed decks can keep the draws of one group of devices and scale the others to zero, because ngspice draws
every agauss in the deck's order whatever its factor, so each device keeps its own offset. At tt on seeds 1 to 8
(band 5, coarse 4, the 4-stacks) the step moved about its nominal 0.797 LSB by:

| draws kept | rms departure (LSB) |
|---|---|
| inputs of the fine legs (gates on main and lead) | 0.33 |
| switches and tails of the fine legs | 0.20 |
| every other device of the node and the other cells | 0.03 |
| all | 0.32 |

The three parts add up to the whole within 0.1 LSB on every seed. DC operating points of single legs tell why both
ends of the stack count. With every gate on, the switch at the output runs saturated and carries most of the
sensitivity (1.1 to 1.8 per volt of offset in relative current, against 0.2 to 0.6 for the others). While the input's
gate crosses the middle of the supply, the input carries it (about 5 per volt). Every leg from f1 up has the same
structure, so each leg's share of the variance follows its units, about half in f5 and a quarter in f4. Area on
f5 alone cannot narrow the step, and the tail, where area costs the ring nothing, carries under a tenth of it.

### Legs tried

Each candidate below changed every leg from f1 up in the same way (f2 to f5 scaled by their fins) and f0 in its
own tail, and ran as the bench's target deck and seed decks at band 5, coarse 4 at tt (scratch decks of
`benches/dco.py` with a copy of the leaves, not kept). A new device count redraws every seed, so each row is a
draw of its own.

| legs (f1) | fine LSB (%) | coarse step (LSB) | f at coarse 4 (GHz) | nominal step (LSB) | seeds 1 to 8 (LSB) | sigma (LSB) |
|---|---|---|---|---|---|---|
| 4-stacks before: lvt switch, 1-fin input, 2 tails | 0.0485 | 31.7 | 4.875 | 0.797 | 0.14 to 1.29 | 0.34 |
| lvt switch, 2-fin input, 3 tails | 0.0480 | 32.1 | 4.769 | 0.883 | 0.55 to 1.31 | 0.28 |
| lvt switch, 3-fin input, 4 tails | 0.0477 | 32.5 | 4.651 | 0.611 | 0.32 to 0.91 | 0.20 |
| slvt switch, 2-fin input, 3 tails | 0.0521 | 29.6 | 4.770 | 0.921 | 0.75 to 1.40 | 0.23 |
| slvt switch, 2-fin input, 3 nFET and 4 pFET tails | 0.0490 | 31.7 | 4.752 | 0.877 | 0.51 to 1.39 | 0.29 |
| slvt switch, 3-fin input, 4 tails | 0.0509 | 30.5 | 4.650 | 0.709 | 0.55 to 0.99 | 0.16 |
| slvt switch, 3-fin input, 4 nFET and 5 pFET tails | 0.0489 | 31.9 | 4.637 | 0.652 | 0.60 to 0.80 | 0.06 |

A wider input alone narrowed the step by less than the DC figures promised, because the lvt switch kept its share.
A low-Vt switch runs with more overdrive, so the same 25 mV offset moves its current less, and its gate load on the
code line stays as it was (the code buffers and their table did not change). It also made the legs about 7 percent
stronger, which would have taken a coarse step down to about 30 fine LSBs. One more tail device puts the LSB back
(with 2-fin inputs a fourth nFET took off about 10 percent and a fourth pFET about 6, with 3-fin inputs a fifth
pFET about 4), and the last row keeps the fine LSB within 1 percent of the 4-stacks'. On seeds 9 to 16 that row gave 0.51 to 0.84 LSB (sigma 0.10), so over 16 seeds sigma
is 0.08 LSB against 0.42 before. The DC operating points predicted a third of the variance, and the ring gave a
twentieth, so the ring weights the switch's and the input's offsets more than a DC bias does. We did not look into
that further.

We kept the last row. f0 has the same switch and input with tails of 10 nFETs and 12 pFETs, half of f1 in DC at
every corner. The rail-side tail nFET of f5 has 17 fins, which moved the nominal step at coarse 4 from 0.652 to
0.862 LSB (a 17-fin pFET alone gave 0.715, both 0.920). We centred it near 0.85 LSB, the middle of the rows' 0.2 to
1.5 LSB, rather than at 1 LSB, which would leave less room above. The oscillator has 1,333 transistors (1,053
before) and a seed deck costs about 10 percent more CPU time. The heavier input loads the ring nodes, which run
about 5 percent slower.

### Results

`CORNER=c python3 benches/dco.py` at tt, ss and ff on the working tree after commit b3fdb6d, outside CI (run folders
build/runs/c/dco), against the clean-clone CI run of 24ef750:

| figure | tt | ss | ff | before (tt, ss, ff) |
|---|---|---|---|---|
| f_low_ghz (max 4.0) | 1.923 | 1.15 | 3.225 | 1.977, 1.179, 3.335 |
| f_high_ghz (min 5.0) | 8.068 | 5.351 | 11.69 | 8.462, 5.613, 12.27 |
| band_overlap_pct (min 25) | 46.2 | 43.1 | 52.4 | 45, 41.6, 50.8 |
| spacing_error_deg (max 4) | 3.36 | 3.41 | 3.21 | 2.7, 2.55, 2.5 |
| latch_start_ok | 1 | 1 | 1 | 1, 1, 1 |
| fine_carry_seed_min_lsb (min 0.2) | 0.685 | 0.544 | 0.861 | 0.14, 0.232, 0.174 |
| fine_carry_seed_max_lsb (max 1.5) | 0.933 | 0.729 | 1.16 | 1.28, 1.16, 1.19 |
| fine_carry_min_lsb, 3 sigma (min 0.2) | 0.595 | 0.447 | 0.684 | -0.188, -0.066, -0.083 |
| fine_carry_max_lsb, 3 sigma (max 1.5) | 1.04 | 0.849 | 1.24 | 1.85, 1.66, 1.70 |
| fine_carry_step_lsb, no mismatch | 0.751 | 0.591 | 0.896 | |
| fine_carry_error_lsb | 0.041 | 0.1 | 0.21 | |
| target band, coarse | 5, 7 | 7, 13 | 2, 7 | |
| dco_power_mw | 7.68 | 5.22 | 12.2 | |
| cpu_s, time points | 1,693, 53,106 | 1,614, 53,071 | 2,061, 57,436 | |

Every row of the dco bench holds, and fine_carry_min and both three-sigma rows are met at every corner. The nominal
step moves from 0.59 to 0.90 LSB over the corners, so the centring at tt leaves ss nearer the lower limit. The
largest standard error at ff is seed 8's (0.21 LSB on a step of 0.93), and seed 3 at ff ran from the reset state at
1 ps after its operating point and then its first time point failed, as did seed 1 at ss (its operating point).

The spacing error rose on the new draw, not with the legs. Over seeds 1 to 16 at band 5, coarse 4 at tt the worst
interval of each seed averaged 1.68 degrees with the 4-stacks and 1.69 with these legs, and the mean plus three
sigma over the 16 seeds was 3.49 and 3.33 degrees. The CI run's 8 seeds happened to read low.

### Not taken yet

The legs above change the oscillator at the loop's lock code as well. The model bench at tt on them
(`CORNER=tt python3 benches/pll.py model` on a copy of the tree at b3fdb6d with these legs, run folder
build/runs/tt/model of /work/scratch/lead/tree2, not kept) locked at band 5, coarse 7, fine 16.9, where the fine LSB
is 0.0598 percent against 0.0509 percent at the lock code of the CI run of 24ef750 (band 5, coarse 5). The loop
gain rises with it:

| figure | these legs, tt | CI run of 24ef750, tt | limit |
|---|---|---|---|
| track_bandwidth_mhz | 24.0 | 21.2 | 16 to 24 MHz at tt |
| dj_carry_lower_kinds_ps | 7.89 | 6.32 | max 8 ps |
| dj_carry_seeds_n16_ps | 6.89 | 6.29 | max 8 ps |
| dj_carry_ps (three sigma) | 9.66 | 12.42 | max 8 ps |
| dj_worst_ps | 3.17 | 2.60 | the plan's 7 ps |
| carry_tolerance_lsb | 2 | 3 | |

The tracking bandwidth sits on its limit and dj_carry_lower_kinds within 0.11 ps of its own, both at tt alone, with
ss and ff not run. So the legs are not in the netlist yet, and fine_carry_min stays in the pending list with the
figures of the CI run. What remains is to bring the fine LSB at the loop's lock code back to its earlier size, not
only at coarse 4, and then to run the model and loop benches at every corner on the legs.

### Legs without more gate area

The 3-fin legs slow the ring because each input fin is gate load on the ring nodes (256 fins more on each node
than the 4-stacks, 128 for 2-fin inputs). We tried low-Vt devices on fins as they were, which leave the ring's load
alone, in the same scratch decks at tt (band 5, coarse 4, f5 untrimmed):

| legs (f1) | gate fins added on a ring node | f at coarse 4 (GHz) | fine LSB (%) | coarse step (LSB) | seeds 1 to 8 (LSB) | sigma (LSB) |
|---|---|---|---|---|---|---|
| 4-stacks before | 0 | 4.875 | 0.0485 | 31.7 | 0.14 to 1.29 | 0.34 |
| slvt switch, lvt input, 3 nFET and 2 pFET tails | 0 | 4.859 | 0.0469 | 33.0 | 0.41 to 1.65 (7 seeds) | 0.48 |
| slvt switch and input, 3 tails | 0 | 4.856 | 0.0420 | 37.0 | 0.64 to 1.50 | 0.29 |
| slvt switch and input, 2 tails | 0 | 4.908 | 0.0522 | 29.5 | 0.51 to 1.38 | 0.26 |
| lvt switch, slvt input, 2 tails | 0 | 4.900 | 0.0466 | 33.1 | 0.31 to 1.29 | 0.29 |
| slvt switch, 2-fin input, 3 nFET and 4 pFET tails | 128 | 4.752 | 0.0490 | 31.7 | 0.51 to 1.39 | 0.29 |
| slvt switch, 3-fin input, 4 nFET and 5 pFET tails | 256 | 4.637 | 0.0489 | 31.9 | 0.60 to 0.80 | 0.06 |

The last two rows with 2 tails have as many devices as the 4-stacks, so they draw the same offsets seed for seed.
On those draws seed 5 still steps 0.50 and 0.66 LSB below its nominal step (0.66 with the 4-stacks), and the rms
departure falls only from 0.32 to 0.26 and 0.29 LSB. A low-Vt device alone hardly narrows the step, and only gate
area on the inputs does, about 1 percent of the ring's frequency for each 64 fins it adds on a node.

With the fine legs alone and the coarse unit held at 9 fins we found no legs that meet fine_carry_min with a
spread that holds at three corners and leave the fine LSB at the loop's lock code where it was. The best figures
are those of the 3-fin legs in Results, and the netlist keeps the 4-stacks. A mean moved up by a trim of f5 would
pass the 8 seeds at tt on the present draw (the lvt-switch row above does so at 0.31 to 1.29 LSB), but with the
spread unchanged it holds the row only on this draw, so we did not take it. The 3-fin legs can be taken once the
ring runs as fast as before with them, so that 5 GHz falls at coarse 5 of band 5 again. That needs a change outside
the fine legs, in the main leg or the band banks.
