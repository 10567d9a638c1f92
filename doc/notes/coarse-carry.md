# Coarse carry

## Failure

pi_filter carried exactly 32 fine LSBs into coarse. The coarse step that a carry stands for is not 32 LSBs. It was
about 29 LSBs at every corner with the coarse unit of 8 fins, because the 4-stacks of the fine legs run stronger than
the 2-stacks of the coarse legs, and it moves by several LSBs more under mismatch, most at the coarse MSB, where the
carry from 7 to 8 turns on the 64-fin leg and turns off every other coarse leg and f5. A carry left the difference,
the carry error, as a frequency step that the tracking gear absorbs only at its integral rate of 1/64 LSB a cycle.
The loop model gives tens to hundreds of picoseconds of peak-to-peak TIE through one such carry (dj_carry_hard_ps
below), and temperature drift in lock crosses carries.

The carry error was measured on the oscillator as the model bench's table deck holds it, one deck a mismatch seed, at
the carry codes of one boundary of each kind near 5 GHz (scratch runs of `measure_carry_seed` in
benches/model_blocks.py on the working tree after commit e603024, 3 ps step, not kept). In fine LSBs of about 0.05
percent of the frequency:

| coarse unit | corner | no mismatch, the four kinds | 8 seeds, the coarse MSB (kind 3) | 8 seeds, the other kinds |
|---|---|---|---|---|
| 8 fins | tt | -3.4 to -2.8 | -7.3 to -0.1 | -4.3 to -1.9 |
| 8 fins | ss | -4.3 to -3.0, MSB +3.7 | -8.2 to -0.8 | -6.0 to -3.1 |
| 8 fins | ff | -3.3 to -2.8 | -7.4 to +0.1 | -4.6 to -1.7 |
| 9 fins | tt | +0.4 to +1.9 | -3.3 to +3.8 | -0.7 to +1.7 |
| 9 fins | ss | -0.3 to +0.2 | -5.4 to +2.9 | -1.7 to +1.8 |
| 9 fins | ff | -0.9 to +1.4 | -3.8 to +4.0 | +0.1 to +3.6 |

The MSB of the 8-fin deck at ss without mismatch, its first slot, read +3.7 where all 8 seeds read -0.8 or less, and
it was not looked into further. The seeds' departure at the MSB from the deck without mismatch is 2.6 to 2.9 LSB rms
at the three corners with either unit.

## Choice

We weighed three means.

- Coarse legs sized so that mismatch cannot spoil the carry. The systematic part can be sized out, but the spread at
  the MSB, about 2.7 LSB rms, comes from all four coarse legs and f5 together. Holding it to the 0.3 LSB that a carry
  switching every slot at once can take would need about 80 times the gate area of every coarse leg, which the
  ring's band width and power cannot carry.
- The carry measured through the loop before the lock flag, with coarse held at c + 1 and c - 1 while the integral
  settles. The fine range spans two coarse steps, so at the lock frequency only the boundary beside the lock code can
  be held on both sides. The mismatch belongs to the coarse bits that a carry changes, and the MSB kind exists at one
  boundary only, so a drift in lock reaches boundaries of kinds that were never measured, whose first crossing comes
  in lock.
- The carry blended over the cnt slots. After a carry the share of slots that still take the code before it falls by
  2^-R a reference cycle, so the carry error reaches the oscillator as a ramp over 2^R cycles. The tracking gear
  follows a ramp of up to 1/64 LSB a cycle with its normal limit cycle, so every boundary, every kind and every first
  crossing is covered, with no step added to the cold start.

We chose the blend, and sized the coarse unit from 8 to 9 fins so that the systematic part sits near zero at every
corner, which leaves the blend the mismatch alone. With a ramp of 2^9 cycles (512, 1.6 µs) a carry error of 7 LSB is
followed at 1/73 LSB a cycle. The old code's fine word is fine + 32 after a carry up, so the tracking gear carries 7
LSB further in from either end (at 54.75 and below 8.25 with its kp of 1/4 LSB), which holds that word inside 0 to 63
while the integral moves by up to 7 LSB. The acquisition gear and the shift steps carry at once, at the old points,
because their integral steps are large enough to take the error in a few cycles and the acquisition kp of 12 LSB
needs the whole range.

A first version moved both carry points in by 3 LSB in every gear and ramped over 2^8 cycles. In scratch model runs
on the tt plant of the logic bench it held the TIE under 4.3 ps up to carry errors of 2.5 LSB and gave 6.7 ps at -3
LSB, where the old code's fine word starts to clip, short of the MSB spread under mismatch. Moving the points in further in every gear would
have put one carry point past the landing of the other for the acquisition kp of 12 LSB, so the headroom went to the
gears that blend and grew to 7 LSB, and the ramp to 2^9 cycles, which held errors of 7 LSB under 6.2 ps in the same
runs where 2^10 cycles gave 7.4 ps at -7 LSB. Those runs were not kept.

The RTL (rtl/pi_filter.sv, SHIFT[12:9] in rtl/regs.sv) computes the blend as the model's `PiFilter` and `slot_code` do,
and tests/test_model_rtl_filter.py compares the two at every cnt slot on a sequence that blends carries both ways.

## Tolerance

The tolerance is the largest carry error whose TIE through a first crossing, both ways, stays under 7 ps at ss with
the detector measured in the loop's setup. The model bench prints it as carry_tolerance_lsb, trying errors of 1 to 10
LSB of both signs at the boundary of the lock code, and prints the TIE there as dj_carry_tolerance_ps.

## Results

`CORNER=c python3 benches/pll.py model` at tt, ss and ff on the working tree committed as b2e4bae (design runs, run folders build/runs/c/model) printed:

| figure | tt | ss | ff |
|---|---|---|---|
| carry error, measured table (LSB) | 0.37 to 1.08 | -0.25 to 2.17 | 0.63 to 1.26 |
| carry error, 8 seeds (LSB) | -3.08 to 4.28 | -4.52 to 3.12 | -2.99 to 4.12 |
| dj_carry_ps, worst of table and seeds | 4.92 (seed 4, boundary 7 up) | 5.48 (seed 6, boundary 7 up) | 4.58 (seed 3, boundary 14 up) |
| dj_carry_nominal_ps, measured table | 3.23 | 3.33 | 3.57 |
| dj_carry_hard_ps, blend left out | 105.6 | 354.1 | 141.8 |
| carry_tolerance_lsb | 6 | 7 | 6 |
| dj_carry_tolerance_ps | 6.10 | 6.65 | 5.64 |
| dj_worst_ps, no carry | 2.42 | 2.84 | 2.49 |
| lock_time_us | 2.55 | 2.55 | 2.77 |

The clean-clone CI run of d87a85f printed the same model figures at every corner. The tolerance at ss is 7 LSB, at which the TIE is 6.65 ps, and every seed's carry error lies within 4.6 LSB of zero.
At tt and ff the first error past the tolerance is -7 LSB, where the integral runs out of headroom and the old code's
fine word clips. The cold start is unchanged, because the blend adds no step to it. The model bench's CPU time rose
by about 500 s a corner, 8 mismatch decks of about 60 to 80 s and 40 to 55 s of model runs.

The logic bench at the same tree (`python3 benches/logic.py`) passed carry_blend_29_5 and carry_blend_31_7 with
4.68 and 3.25 ps peak to peak of phase error through two carries up and two down, lock held throughout. With the
blend left out, carry_hard_every_boundary found excursions of 4.1 to 87.8 ps at the 15 carries of the tt plant,
each within 15 percent and the limit-cycle swing of the model's own. A drift of 1/96 LSB a cycle, tried to shorten the
case, put the logic and the model apart at two carries (28.2 against 22.2 ps and 13.8 against 19.0 ps), past that
agreement, because at the faster drift a first-crossing excursion depends more on where in the limit cycle the carry
falls. The case stays at 1/128 LSB a cycle.

A seed deck at a 3 ps step against 1.5 ps (seed 1 at tt, 8-fin unit) moved the four carry errors by 0.04, 0.10,
0.03 and 0.07 LSB, so the mismatch decks run at 3 ps.

## Every ratio, three sigma and the code lines

A later review found four gaps in the blend (design review, Review of the carry blend, F26 to F30). We mended three
and measured the fourth, and the coarse MSB does not meet the 8 ps row at three sigma.

### What changed

- The blender weights each cnt slot by its length, so the blend is a share of time at every N (design note:
  Count-clock crossing and the time-weighted carry blend).
- Every value that the cnt domain uses crosses flop to flop and is used from the second cnt edge after its
  reference edge. The model's crossing is first_use 2, and the model's first cnt edge after a release only registers.
- The ramp holds on an edge that ends a run of four equal decisions. A carry error beyond the integral's rate
  over the ramp is then followed more slowly instead of running away. In scratch runs on the tt plant of the logic
  bench (not kept), the old ramp ran away at -8 LSB (about 600 ps peak to peak) and at
  +10 LSB, and with the pause the TIE stayed under 19 ps out to ±13 LSB at every N, with 7 LSB of headroom. Past
  the headroom the old code's fine word clips at 0 or 63, which the model carries.
- Each code line has its own buffer and the model adds the measured kick of every slot change (design note: Code
  line settling at a slot change). The kick delays the ring in both directions, by 0.3 to 0.6 ps across the coarse MSB
  with the six-stage buffers (about 1 ps with the four-stage ones before them), so a blend that toggles the coarse
  code every slot adds a few ps of phase within a reference cycle.
- dj_carry_ps takes each kind at the larger of its worst seed and its mean plus or minus 3 sigma, at N = 13 to 16,
  judged by the row dj_carry_3sigma.

### What the three sigma errors cost

On the model's plant a slot of L periods on a code ε LSB away moves the phase by about ε L times the LSB's share of
a period. A first-order blend keeps the debt within half the longest slot it dithers, so the blend costs roughly
0.4 ε ps peak to peak at N = 16 and 0.7 ε ps at N = 15, where the last slot is 7 periods, on top of the limit cycle's
3 to 4 ps. The MSB's mean plus or minus 3 sigma is -5.5 to +9 LSB at the three corners, so no slot blend can hold 8
ps at N = 13 to 15 on that boundary. The lower kinds spread less (kind 0 about 1 LSB rms, kind 2 about 1.9).

With the kicks of the four-stage code buffers (about 1 ps across the MSB), the design runs after fc40b5c
(`CORNER=c python3 benches/pll.py model`, run folders build/runs/c/model, carry figures recomputed on their
blocks.json with the kick in proportion to the weight switched) gave 18.3, 21.8 and 13.3 ps for dj_carry and 7.1,
10.0 and 6.8 ps for kinds 0 to 2 alone at tt, ss and ff. The six-stage buffers halved the kick, and the clean-clone
CI run of 6aac046 printed:

| figure | tt | ss | ff |
|---|---|---|---|
| MSB carry error at 3 sigma (LSB) | -5.56 to +8.35 | -5.58 to +7.06 | -4.32 to +7.87 |
| dj_carry_ps, every kind at 3 sigma, N = 13 to 16 | 12.42 (kind 3, N = 15) | 11.34 (kind 3, N = 15) | 12.58 (kind 3, N = 15) |
| dj_carry_n13_ps to dj_carry_n16_ps | 10.39, 10.25, 12.42, 8.64 | 9.99, 10.44, 11.34, 7.95 | 10.33, 9.92, 12.58, 7.26 |
| dj_carry_lower_kinds_ps, kinds 0 to 2 | 6.32 | 7.64 | 6.02 |
| dj_carry_seeds_n16_ps, every boundary at N = 16, worst seed | 6.29 | 7.14 | 6.79 |
| carry_tolerance_lsb, smallest over N | 3 (N = 14) | 3 (N = 15) | 3 (N = 14) |

The worst case is the MSB at N = 15 at every corner. The lower kinds and the seeds at N = 16 hold under 8 ps, and
gate as the rows dj_carry_lower_kinds and dj_carry, which keeps its earlier definition (every boundary at N = 16
under the seeds).

### Attempts on the MSB at three sigma

Each was run in the model on the tt plant of the logic bench through boundary 7 to 8 at N = 13 to 16 and both
directions (scratch runs, not kept), before the kick was measured.

1. Time-weighted blend with the registered crossing, ramp 2^9, 7 LSB of headroom: 4.7 to 8.3 ps at ±4.5 LSB and
   6.1 to 10.4 ps at ±6 LSB; it ran away at -8 LSB.
2. A longer ramp with more headroom (2^10 cycles, 7 to 9 LSB): no runaway to ±10 LSB, but 7 to 15.7 ps at ±8 to 10
   LSB, because the dither per slot is the same and the blend lasts twice as long.
3. The pause of four equal decisions (kept): no runaway to ±13 LSB, 9.6 to 13.1 ps at ±9 LSB and 8.8 to 15.1 ps at
   ±11 LSB.
4. The long slot of N = 13 to 15 held on the code of the larger share, the short slots dithering the rest: 6.6 to 8.3
   ps at ±4.5 LSB and up to 13.3 ps at -6 LSB, no better.
5. The fine modulator weighted by slot length as well: 3.4 to 3.5 ps without a carry against 3.5 to 4.1, but no
   better through the carry (6.7 to 12.9 ps at ±6 LSB).
6. All old slots of a cycle placed first, so a cycle has at most two coarse changes and half the kicks: worse, 8.2 to
   10.0 ps at ±3 LSB through boundary 11 on the ss blocks with the kicks, against 6.4 to 9.6 ps.

The slot dither scales with the carry error, so the remaining means are a smaller MSB spread or a code change finer
than a slot. Sizing the coarse legs for a third of the MSB's spread would need about nine times their gate area,
which the ring's range and power do not carry. A carry error learned in lock does not bound a first crossing. So
The figure at three sigma stands in the pending list with these figures, as the row dj_carry_3sigma. The blend still takes every boundary without a runaway, and
the tolerance is printed at every N.
