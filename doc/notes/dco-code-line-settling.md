# Code line settling at a slot change

The logic changes the oscillator's code on count-clock edges, every 4 oscillator periods at N = 16. Two kinds of slot
change move many lines at once. Across the coarse carry from 7 to 8 the blend alternates (7, 55) and (8, 23), which
toggles c0 to c3 and f5, and the modulator alternates fine 31 and 32, which toggles all six fine lines. While the
lines move, the ring runs on neither code, and the phase it gains or loses against a ring that switched at once is a
kick that the loop model must carry.

## Code buffers

Every coarse and fine line has its own buffer, a chain of six inverters. The complement line is driven from the
fifth inverter and the true line from the sixth. Each chain is the chain of c3 scaled to its line's gate load, so
the lines settle at the same moment with the same edge. The load is the leg gates on the line over the eight ring
nodes, counted from the netlists, and it is the same on the true and the complement line. The stages are given
from the input.

| line | gate load (fins) | stages (fins) | weight |
|---|---|---|---|
| c3 | 1,152 | 16, 52, 172, 480, 960, 576 | 8 coarse steps |
| c2 | 576 | 8, 26, 86, 240, 480, 288 | 4 coarse steps |
| c1 | 288 | 4, 13, 43, 120, 240, 144 | 2 coarse steps |
| c0 | 144 | 2, 6, 22, 60, 120, 72 | 1 coarse step |
| f5 | 256 | 4, 12, 38, 107, 213, 128 | 32 LSB |
| f4 | 128 | 2, 6, 19, 53, 107, 64 | 16 LSB |
| f3 | 64 | 1, 3, 10, 27, 53, 32 | 8 LSB |
| f2 | 32 | 1, 1, 5, 13, 27, 16 | 4 LSB |
| f1, f0 | 16 | 1, 1, 2, 7, 13, 8 | 2 and 1 LSB |

c3's stages run at fanouts of 3.3, 3.3, 2.8 and 2 up to the complement stage, which drives its line and the true
stage at a fanout of 1.2, and the true stage drives its line at 1. The last stages are this large because the kick
grows with the length of the lines' edges (below). The input of c3's chain is 32 fins, as before, and is the largest
load that any line puts on the logic. The lines of 32 fins and less are rounded up to a fin a stage, so f0 and f1
cross about 4.5 ps ahead of the others and f2 about 1 ps. Together they weigh 7 LSB, so we left them. Band and reset
lines change only outside the slots, and their buffers keep 16-fin output stages, now behind four small inverters
(the subcircuit's defaults).

## Kick deck

The dco bench runs one more deck, from its range decks' estimate of the band near 5 GHz. It holds (7, 55) for a lead
slot, alternates it with (8, 23) over four changes about 4 periods apart (from a frequency estimate that takes log
frequency as linear in the weight), and then does the same with fine 31 and 32 at the coarse code near 5 GHz. The code sources have 20 ps edges into the code buffers, as the dac bridges of the loop
deck have. The kick of a change is measured on t0's rising edges. Each slot's edges from 0.3 ns after its change to
the next change (a kick is over within about 1.3 periods) are fitted with one line a slot, sharing the two codes'
settled periods and a drift of both that is linear in time. The kick is the offset of the line after the change
against a ring that keeps the phase of the line before and takes the new period at the moment f5 crosses half the
supply. f5 changes in all four directions, and the model bench times its code delay on that line, so the model does
not count the buffer's delay twice. A positive kick means later edges. The fit's rms residual was 0.4 to 17 fs in
every run below, the most at ss, where the ring still drifts after its start.

The bench prints the mean kick of each direction (slot_kick_coarse_to_new_ps, slot_kick_coarse_to_old_ps,
slot_kick_fine_up_ps, slot_kick_fine_down_ps), the largest magnitude of the four (slot_kick_ps), the spread of the
half-supply crossings of the lines that change, and the code buffers' power. The model bench runs the same deck at
its own band and carry coarse code and stores the four kicks in seconds as raw["dco"]["slot_kick"].

The count-clock edges fall at oscillator edges for every N, a fixed delay after one, and N only sets how many periods
a slot lasts (4 at N = 16, 4 to 7 at N = 13 to 15). A kick is over within about 1.3 periods, well inside the
shortest slot, so N = 16 stands for every ratio. The phase of the change within the ring's cycle moved the kick
little. With every change half a period later, the coarse kicks at tt read 1.140 and 1.032 ps against 1.148 and
1.041 ps, and the fine kicks 0.173 and 0.115 ps against 0.125 and 0.122 ps (scratch runs, not kept).

## Failure with one 16-fin buffer on every line

Each line had the same buffer of two 16-fin inverters. With the kick deck (`CORNER=C python3 benches/dco.py
--slot-kick BAND,COARSE` at band 5 coarse 6 at tt, band 7 coarse 12 at ss, band 2 coarse 8 at ff, run folders
build/runs/C/dco-slot-kick-16fin, where they were moved from the command's own folder):

| corner | coarse to new | coarse to old | fine up | fine down | spread of the coarse lines |
|---|---|---|---|---|---|
| tt | +10.1 ps | +3.16 ps | +0.324 ps | +0.125 ps | 50.8 ps |
| ss | +12.0 ps | +3.10 ps | +0.379 ps | +0.078 ps | 67.2 ps |
| ff | +8.31 ps | +2.80 ps | +0.276 ps | +0.114 ps | 40.8 ps |

At tt the true line of c0 crossed 14 ps after its source and that of c3 58 to 60 ps after, with a 20 to 80 percent
edge of 30 to 35 ps on c3. On the way to (8, 23) c0 to c2 fall 25 to 45 ps before c3 rises, and for that time the
ring runs near coarse 0, about 12 percent slow. The ff figures were read again from that run's waveform after a fix
to the edge check of the measurement, which had taken the ring's first, long period for a missing edge.

## What sets the kick

We replaced the buffers of the coarse and fine lines by ideal sources in scratch decks of the same alternations at
tt (not kept), with the ring taken to switch at the sources' mid-edge, and varied one thing at a time.

| lines | coarse to new | coarse to old | fine up | fine down |
|---|---|---|---|---|
| every line at once, 20 ps ramps | +3.28, +3.36 ps | +3.18, +3.39 ps | +0.33, +0.32 ps | +0.31, +0.31 ps |
| every line at once, 10 ps ramps | +1.63, +1.73 ps | +1.56, +1.68 ps | +0.15, +0.15 ps | +0.16, +0.16 ps |
| every line at once, 5 ps ramps | +0.81, +0.83 ps | +0.73, +0.77 ps | +0.08, +0.08 ps | +0.08, +0.08 ps |
| true lines 8 ps after the complements | +3.40, +3.40 ps | +3.27, +3.36 ps | +0.39, +0.37 ps | +0.37, +0.35 ps |
| complements 8 ps after the true lines | +3.49, +3.30 ps | +3.29, +3.21 ps | +0.39, +0.37 ps | +0.37, +0.35 ps |
| c3 and c3b 8 ps after the others | +4.38, +4.37 ps | +2.25, +2.14 ps | +0.33, +0.31 ps | +0.32, +0.29 ps |

Even lines that move together slow the ring, in proportion to the length of their edge. While a line and its
complement are near mid-supply, both copies of every leg that changes conduct weakly, and those legs are about a
third of a node's drive at the coarse carry. A skew between a true line and its complement hardly matters, because it
strengthens one side of the leg and weakens the other. A skew between lines of different weight moves the code the
ring sees, by about 0.14 ps a picosecond of skew on c3. So the lines must cross together, and their edges must be
short.

## Fix

With the buffers sized per line as chains of four inverters (c3 at 16, 64, 256 and 192 fins, at fanouts of 4, 4, 3
and 3, and the other lines scaled from it), at the same codes and corners (run folders
build/runs/C/dco-slot-kick-fanout3, where they were moved from the command's own folder):

| corner | coarse to new | coarse to old | fine up | fine down | spread of the coarse lines | spread of the fine lines |
|---|---|---|---|---|---|---|
| tt | +1.15 ps | +1.04 ps | +0.125 ps | +0.122 ps | 5.35 ps | 9.0 ps |
| ss | +1.40 ps | +1.35 ps | +0.174 ps | +0.120 ps | 6.84 ps | 11.1 ps |
| ff | +0.942 ps | +0.840 ps | +0.091 ps | +0.101 ps | 4.42 ps | 7.72 ps |

At tt the true lines of c0 to c3 and f5 cross 23.1 to 24.6 ps after their source and the complements 18.9 to
20.6 ps after, with 20 to 80 percent edges of 3.3 to 5.0 ps. Most of the spread is the one inverter between a
complement and its true line, and in the fine pair f0 to f2 coming early. The kick that remains is the legs' own at
edges of about 4 ps, as the ideal ramps predict, so shorter edges were the next step (below).

We also ran the kick deck at tt at steps of 1.0 and 2.0 ps (scratch runs, not kept). The coarse kicks read 1.143
and 1.035 ps at 1.0 ps and 1.218 and 1.102 ps at 2.0 ps, against 1.148 and 1.041 ps at 1.5 ps, and the fine kicks
moved by up to 0.035 ps, about the scatter between the two changes of one direction. The deck stays at 1.5 ps.

## Sharper edges

Because the kick of the four-stage chains was that of ideal ramps of the same edge, we made the edges shorter. We
ran the kick deck at tt for each sizing of c3 below, with every other chain scaled from it as before. The first row
is the run of the previous section, the last row the sizing that was kept, and the rows between are scratch runs
(not kept) with the sizes set in the deck. The edges are the 20 to 80 percent edges of c3 and c3b, and the power is
the worst case of the power section below.

| c3's stages (fins) | fanouts | c3 edge | c3b edge | coarse to new | coarse to old | fine up | fine down | power |
|---|---|---|---|---|---|---|---|---|
| 16, 64, 256, 192 | 4, 4, 3, 3 | 3.62 ps | 4.73 ps | +1.15 ps | +1.04 ps | +0.125 ps | +0.122 ps | 120 µW |
| 16, 80, 384, 288 | 5, 4.8, 2.3, 2 | 2.91 ps | 4.63 ps | +0.996 ps | +0.881 ps | +0.154 ps | +0.092 ps | 150 µW |
| 16, 112, 576, 448 | 7, 5.1, 1.8, 1.3 | 2.39 ps | 4.66 ps | +0.871 ps | +0.754 ps | +0.084 ps | +0.060 ps | 200 µW |
| 16, 40, 100, 256, 640, 448 | 2.5, 2.5, 2.6, 2.5, 1.6, 1.3 | 2.25 ps | 3.28 ps | +0.690 ps | +0.578 ps | +0.115 ps | +0.061 ps | 242 µW |
| 16, 48, 136, 368, 960, 576 | 3, 2.8, 2.7, 2.6, 1.2, 1 | 1.95 ps | 3.03 ps | +0.587 ps | +0.472 ps | +0.072 ps | +0.031 ps | 317 µW |
| 16, 52, 172, 480, 960, 576 | 3.3, 3.3, 2.8, 2, 1.2, 1 | 1.96 ps | 2.79 ps | +0.541 ps | +0.456 ps | +0.045 ps | +0.031 ps | 337 µW |

With four stages, larger output stages shortened the true line's edge but not the complement's. From a 32-fin input
the first two stages then run at fanouts of 5 to 7, and the complement stage is driven by a slow edge. Six stages
shorten both edges. The coarse kick fell with the mean of the two edges, at 0.23 to 0.28 ps a picosecond of mean
edge, a little faster than in proportion. We kept the last sizing, which has the smallest kick and uses two thirds
of the power budget at tt. We did not go further, because taking the true stage from a fanout of 1.3 to 1 shortened
its edge by only 13 percent for 31 percent more power. A quarter of the old kick would need mean edges of about 1 ps
on both lines, which these inverters do not reach at this load.

The last row and the kept run at tt below differ only in the band and reset lines, which had four stages in the
scratch run, and this moved every change a little within the ring's cycle. The coarse kicks of single changes moved
by up to 0.04 ps and the fine kicks by up to 0.1 ps, so the fine kicks are within their scatter in every row.

At the same codes and corners as before, with the kept sizing (run folders build/runs/C/dco-slot-kick):

| corner | coarse to new | coarse to old | fine up | fine down | spread of the coarse lines | spread of the fine lines | c3 edge | c3b edge |
|---|---|---|---|---|---|---|---|---|
| tt | +0.555 ps | +0.448 ps | +0.103 ps | +0.044 ps | 3.31 ps | 7.24 ps | 1.96 ps | 2.79 ps |
| ss | +0.628 ps | +0.584 ps | +0.067 ps | +0.040 ps | 4.16 ps | 8.78 ps | 2.46 ps | 3.73 ps |
| ff | +0.420 ps | +0.354 ps | +0.047 ps | +0.017 ps | 2.77 ps | 6.32 ps | 1.48 ps | 2.19 ps |

The coarse kicks are 42 to 48 percent of those of the four-stage chains at every corner. At tt the true lines of c0
to c3 cross 28.1 ps after the mid-edge of their source and the complements 25.9 ps after, against 24.1 and 20.0 ps
with four stages. The model bench times the code delay on f5, so it takes the longer delay from its own run.

## Weight of the kick

Note that the kick is positive both ways. In lock every change between fine 31 and 32 delays the clock by up to
about 0.1 ps, and every change of a coarse blend by 0.35 to 0.63 ps, so the mean is a frequency offset that depends
on how often the code changes, which the model must add per change. The model takes the kick of a change in
proportion to the weight it switches, as a share w/512 of the kick at the coarse MSB for a change that switches w LSB.

We checked this rule once at tt with the kept sizing, in a deck made as the kick deck but with two other coarse
carries in place of its pairs: (4, 55) and (5, 23), which switch c0 and f5 (64 LSB, a share of 2/16), and (3, 55)
and (4, 23), which switch c0 to c2 and f5 (256 LSB, 8/16). The deck ran from a scratch script that sets the pairs,
outside the bench and CI (run folder build/runs/tt/dco-slot-kick-weight, copied from the scratch folder). The MSB's
kicks are those of the kept run at tt.

| carry | weight switched | up | down | mean | share of the MSB's mean kick |
|---|---|---|---|---|---|
| (4, 55) and (5, 23) | 64 LSB | +0.126 ps | +0.017 ps | +0.071 ps | 2.3/16 |
| (3, 55) and (4, 23) | 256 LSB | +0.298 ps | +0.246 ps | +0.272 ps | 8.7/16 |
| (7, 55) and (8, 23) | 512 LSB | +0.555 ps | +0.448 ps | +0.502 ps | 16/16 |

Here up is the change to the higher coarse code. The kick of the 256 LSB carry is 54 and 55 percent of the MSB's in
the two directions, against the rule's 50 percent. The kick of the 64 LSB carry is 2.3/16 of the MSB's on the mean
of both directions, but its single changes read +0.114, -0.010, +0.138 and +0.043 ps. The kick of a single change
moves by about 0.05 ps with the moment of the change within the ring's cycle (previous section), which is most of a
kick this small, so the split between its two directions is not resolved. On the mean of both directions the rule
holds within 15 percent at both carries.

## Power

The kick deck runs the code buffers from a supply of their own. We take the worst case as the coarse and the fine
lines both changing at every count-clock slot (1.25 GHz at 5 GHz), from the deck's quiescent current and the charge
drawn in the 0.3 ns after each change.

| corner | quiescent | energy a coarse change | energy a fine change | worst case | worst case, four stages | worst case, 16-fin buffers |
|---|---|---|---|---|---|---|
| tt | 0.65 µW | 222 fJ | 47 fJ | 337 µW | 120 µW | 65 µW |
| ss | 15.8 µW | 185 fJ | 40 fJ | 296 µW | 105 µW | 56 µW |
| ff | 0.08 µW | 280 fJ | 60 fJ | 426 µW | 151 µW | 81 µW |

The code buffers' share of the power budget at tt is 0.5 mW, so the worst case uses two thirds of it. The bench
prints the worst case as code_buffer_power_uw. The four-stage figures come from the runs of the fix section and
the others from the kept runs with six stages.

## Other figures of the dco bench

The code buffers now come after the oscillator in every oscillator deck, because the mismatch draws follow the order
of the devices in a deck (an operating-point deck with a code buffer placed before two tap buffers moved their draws,
and one placed after them did not). The old buffers came first with 72 devices, so the 8 seeds are a new draw of the
oscillator's mismatch, and the seed figures cannot be compared with earlier runs one for one. From now on a change of
the code buffers leaves the oscillator's draws alone.

The dco bench at tt (band 5, coarse 4) before and after the per-line buffers of four stages, on the same machine
within the hour. The bench has not run in full with six stages.

| figure | before | after |
|---|---|---|
| f_low_ghz, f_high_ghz | 1.978, 8.463 | 1.977, 8.462 |
| band_overlap_pct | 45.1 | 45.0 |
| lag_error_deg | 0.176 | 0.179 |
| coarse_step_pct | 1.53 | 1.54 |
| fine_carry_step_lsb (no mismatch) | 0.762 ± 0.017 | 0.795 ± 0.003 |
| spacing_error_deg | 3.20 | 2.68 (new draw) |
| fine carry of the worst seeds | 0.371, 1.37 LSB | 0.163, 1.18 LSB (new draw) |
| fine carry, mean less and plus 3 sigma | -0.164, 2.07 LSB | -0.131, 1.76 LSB (new draw) |
| slot_kick_ps | | 1.15 (+1.15, +1.04, +0.154, +0.117 ps) |
| code_buffer_power_uw | | 120 |

The figures without mismatch moved by 0.05 percent or less in frequency, and the carry step by 0.03 LSB with a fit
five times tighter, which fits lines that settle sooner after each change. Band and reset lines passed through two
small inverters more than before, and with six stages through four more, with the same 16-fin output stages.

## Runs

`CORNER=C python3 benches/dco.py --slot-kick BAND,COARSE` (the kick deck with the range deck of its band) at tt, ss
and ff, on the working tree after commit fc40b5c, outside CI, once with four stages (run folders
build/runs/C/dco-slot-kick-fanout3) and once with six (build/runs/C/dco-slot-kick). The kick deck costs about 100 to
130 CPU s and 5,800 time points a corner with either buffer (5,785 points at tt, 5,981 at ss and 5,808 at ff with six
stages), so the cost of the bench did not move. The sizing runs at tt and the weight check ran one at a time from a
scratch script that calls the deck of the bench with other sizes or pairs.

The dco bench at tt ran as `CORNER=tt python3 benches/dco.py` on an export of fc40b5c (before) and on the working
tree (after, run folder build/runs/tt/dco).
