# Transistor-run start on the registered crossing

The loop logic now registers every reference-domain value in the cnt domain on each rising cnt edge and uses it from
the next one, so the values of a reference edge reach the modulator on the second cnt edge after it. After dco_reset
falls, the first cnt edge only fills the cnt-domain registers, and band, coarse and fine keep showing the PRESET
fields until the second cnt edge. That edge is the modulator's first step, from the FRACTION accumulator field. The
model follows the same rule (Crossing with first_use 2, and no step on the first cnt edge after the release).

We place every transistor run of the loop bench from the alignment run's fb and cnt edges (design note: Transistor
runs started in lock), so the bench's start accounting follows the new order.

## Start accounting

With n cnt edges from the release to cycle 0's reference edge, the modulator steps n - 1 times before cycle 0. We
stop the bench on a count below 1, because the modulator would not have started.

| quantity | before | now |
|---|---|---|
| FRACTION accumulator written, for A at cycle 0 and fraction f | A - n f mod 256 | A - (n - 1) f mod 256 |
| accumulator at cycle 0 from the run's own count m of cnt edges | preset + m f | preset + (m - 1) f |
| floor code at the ring, for the predicted fb edges | release to the first cnt edge | release to the second one |

Under the new logic the old accounting would have placed cycle 0's fb edge up to 0.45 ps off and handed the model an
accumulator one fraction off. The 0.45 ps is the largest difference between the two rules of `dither_shift` over
every fraction and accumulator, computed on the synthetic alignment of the bench tests (cnt every 0.8 ns, cycle 0's
fb edge 3.13 ns after the release, an LSB of 2.8 MHz at 5 GHz).

## Decision applied before cycle 0

The first decision's reference edge comes right after the TRACK write. The sequencer's grace edge falls there, so
the filter loads the presets once more and applies no decision, and x is the bare preset integral. The first decision
is applied on cycle 0's edge, and its x reaches the ring on the second cnt edge after that edge, about 1 ns after
cycle 0's fb edge. The two fb edges that the bench predicts (the first decision's and cycle 0's) therefore see only
the preset fraction through the modulator, and `start_rises` needs no change.

The planned and the measured state both carry no applied decision (State.applied = 0). The model run from a
transistor run's measured state then takes the bare preset integral in the one cnt slot between cycle 0's edge and
the crossing of its own x, as the transistors do. The limit cycle that the start was taken from had applied its
decision in that slot, a quarter LSB for 0.8 ns or about 0.1 ps of phase, so the run leaves that limit cycle by as
much, and the model from the measured state leaves it with the run.

## Alignment run

A PRESET write is loaded on the next reference edge and now reaches the ring 0.8 to 1.6 ns later at 5 GHz, a cnt
period more than before. Two lengths grow by that period:

| setting | before | now | why |
|---|---|---|---|
| ALIGN_SLOT | 2.4 ns | 3.2 ns | the shortest code window stays about 1.35 ns |
| ALIGN_CHANGE_TAIL (split alignment at ff) | 1.2 ns | 2.0 ns | the first-code deck must see its code change |

The single alignment deck grows from 18.95 to 22.15 ns, and at ff the codes deck from 12.35 to 14.75 ns and the
first-code deck from 10.55 to 11.35 ns, so the codes deck is now the longer of the two. The code delay needs no
change, because it is measured from the last cnt edge before the code change at the ring.

## Settling run

The settling run writes no fraction, so the floor code is the preset code whichever cnt edge steps first, and
nothing in its start changes. Its first acquisition decision reaches the behavioural ring one slot later than
before, which may move its lock cycle.

## Lock code inside the carry points

The oscillator fit accepts a fine estimate only where the tracking gear's first update carries neither way. The
bounds come from the filter's constants and the tracking gear, which carries up at or above 62 - 0.25 - 7 = 54.75 LSB
and down below 1 + 0.25 + 7 = 8.25 LSB, so the fit accepts 9 to 54. The unrounded estimate is compared, so 8.9 and 54.9
move the coarse code by one, and the fit fails when the coarse code cannot move. The loop deck has locked 0.5 to 3.3
LSB above the oscillator bench's estimate, so an estimate near 54 can still lock past 54.75 on the loop deck.

## Checks in the next bench run

- Each run's note gives equal planned and seen cnt edges, and the accumulator at cycle 0 equal to the state's.
- Each run's start_error_ps and first_decision_error_ps lie within about 0.2 ps of the planned figures printed
  beside them, as in the runs before the change.
- `code_delay_ps` stays near its earlier value. A value a cnt period (about 800 ps) larger would mean that the
  measurement took the wrong cnt edge.
- The model's decisions match the transistors' in the first cycles of every run, and model_error_pct stays near the
  figures of the runs before.
- The settling run still locks, with `settle_past_two_windows` at 1.

## Wrong corrections on the reference-edge windows

The first loop bench run on the registered crossing (`CORNER=tt make loop` on the working tree after fc40b5c, run
folder build/runs/tt/loop) gave wrong_corrections = 2, where the CI run of d87a85f gave 0 at every corner. Both were in the alternation
run. A reversal's proportional term now reaches the ring at the second cnt edge after its reference edge, about 1.1
ns into the 3.2 ns cycle, so the mean period of the cycle between reference edges holds only two thirds of the step,
and the modulator's slot pattern can outweigh it. Taken on windows that start 0.8 ns later, the same waveforms gave
no wrong correction in any of the three runs (scratch script, not kept).

The bench now takes each cycle's mean period between the points where successive reference edges' codes reach the
ring, the second cnt edge after each edge plus the code delay (`applied_marks`), and each transistor run goes on 1.4
ns past its last reference edge, not 0.6 ns, so that the last cycle's window closes inside the run.

The same run gave pattern_cycles = 24 where the runs before gave 8: the model's limit cycle at the run's fraction
is longer with the crossing one slot later, so the limit-cycle run lasts 28 cycles and cost 1,696 CPU s, and the loop
bench 4,291 CPU s at tt against 3,354 in the CI run of d87a85f.
