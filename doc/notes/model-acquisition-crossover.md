# Acquisition gear: crossover over 31 MHz

## Failure

With the acquisition gear of Kp 8 LSB and ki_shift 2 for 288 cycles, the model put the linearised crossover of the
acquisition gear at 34.7 MHz at tt and 36.2 MHz at ss (30.9 MHz at ff), over the specification's 31 MHz. No Kp or Ki
we tried with the RTL's crossing came under 32 MHz, and a crossing on the third cnt edge, which did, left 5 to 7 of
the 48 cold starts at ss without lock (design note on the acquisition gear).

## Cause

When the phase error at the SAFF is mostly the loop's own limit cycle, the crossover is about
sqrt(2/pi) f_ref / (2 pi c), with c the limit cycle's rms in units of the proportional step. With several LSBs of
Kp the noise is negligible, so c is set by the latency alone (about 1.15 with one cycle) and the crossover hardly
moves with Kp or Ki.

## Attempts

Each is a design change run with `benches/pll_gears.py` on the saved block figures (below). The crossover column
gives the acquisition gear and then each step of the shift.

| change | crossover tt (MHz) | crossover ss (MHz) | crossover ff (MHz) | cold starts |
|---|---|---|---|---|
| stepped shift alone: Kp 8 LSB, ki_shift 2, 200 cycles, 4 steps of 32 | 31.5 to 36.4 | 27.6 to 36.2 | 30.9 to 36.9 | 1 of 48 without lock at ss and ff |
| one cycle of latency alone: Kp 8 LSB, ki_shift 2, 288 cycles | 23.4 | 23.6 | 20.9 | all locked, worst 3.57, 3.98 and 3.79 us |
| latency and shift: Kp 8 LSB, ki_shift 2, 200 cycles, 4 steps of 32 | 22.3 to 24.0 | 20.7 to 23.6 | 20.9 to 24.3 | 1 of 48 without lock at ss, 3 at ff, worst 4.11 us at tt |
| latency and shift: Kp 12 LSB, ki_shift 1, 160 cycles, 4 steps of 16 (chosen) | 22.6 to 23.6 | 20.6 to 23.4 | 20.2 to 24.5 | all locked, worst 2.55, 2.76 and 2.77 us |

The late gear alone met the row, but its worst cold start at ss came within 0.02 us of the 4 us limit. The failing
starts of the third row were still swinging from the acquisition gear when it ended. A Kp of 12 LSB holds the phase
against more of the search's frequency error, and a larger integral step pulls that error in sooner, so 160 cycles
are enough. The stepped shift then hands each smaller gear an error it sheds within its 16 cycles.

## Fix

The acquisition gear applies each decision one reference cycle late, which widens its limit cycle against its own
step and brings the crossover down by a third. It runs Kp 12 LSB and ki_shift 1 for 160 cycles, then four steps of
16 cycles halve Kp and add one to ki_shift, each step also late, until the tracking gear (Kp 1/4 LSB, ki_shift 6)
takes over. The RTL carries the latency as a flop on the decision, the shift in the sequencer (SHIFT state) and the
carry points moved in by the proportional term, so the 12 LSB kick is never clipped near the ends of the fine range.
All 320 cold starts of the wider check (N = 13 to 16, ten start phases, eight seeds) locked at every corner, the
worst at 2.76, 2.76 and 2.77 us.

The linearised phase margin of the late gears is only 12 to 24 degrees, with 10 to 17 dB of peaking. This is the
mark of a loop whose detector gain is set by its own limit cycle, not a sign of instability, and the cold starts are
what judge the gear.

## Runs

`python3 benches/pll_gears.py build/runs/CORNER/model/blocks.json --part acquisition` and `--wide` at commit
27fc088, on the block figures saved by `CORNER=c python3 benches/pll.py model` at commit a30d899 (tt, ss) and
4cb64a0 (ff). The bench figures of the chosen gears are in doc/model.md, Results.
