# Step run that the model can fail

## Failure

model_agreement, the only row that ties the loop model to the transistors, compared a step run whose reference moved
10 ps later against a limit cycle of 1.2 to 1.4 ps. Every decision of the judged cycles came out fb early, in the
transistors and in the model alike, so the run was a one-sign slew. The figure was the phase recovered 8 cycles after
the step, and the model took its fine LSB from the four codes that the alignment run measured on the loop deck under
comparison. A model with one more cycle of latency, 3 ps of hysteresis or a 2 ps offset read 0.0 percent against the
unchanged one, and a detector stuck at fb early would have given a healthy run's decisions (design review, F29).

## Fix

- The run starts, as before, in the model's limit cycle with fb early on two decisions. From cycle 2 its reference
  comes earlier by as much as puts fb 1.2 ps late of the threshold from the early side in the model from the run's
  planned state (`loop.STEP_PAST`, `pll_loop.place_step`). The decisions turn at once and turn back about six cycles
  later, once the phase has come down past the threshold again.
- 1.2 ps past the threshold is under half of 3 ps of hysteresis, so a detector with that much would not turn at the
  step, and well over the threshold's spread between the detector's measurement and the run (0.1 to 0.3 ps in the
  runs below), so a healthy detector always does.
- model_error_pct is the largest difference of the two responses, each about its own lock point, over the cycles
  from the step to the cycle after the first decision that turns back, in percent of the transistors' largest
  excursion from their lock point over those cycles. Up to that cycle every decision is fixed by the step. After it,
  a threshold crossing that comes one cycle earlier or later moves the phase by a cycle's slew (0.3 to 0.6 ps), so
  cycles past it would judge the quantisation of one crossing rather than the loop.
- The figure is refused unless the transistors' phase passes back through the lock point and a decision turns back
  inside the 10 cycles of the run.
- The comparison model has the oscillator fit's fine LSB (2.49, 2.87 and 2.61 MHz at tt, ss and ff in the CI run of
  24ef750) about the loop deck's lock code. The alignment run still places the start: the lock code, the code delay,
  the cycle-0 edge and the ring's drift after the release.

We tried three forms on the design runs below and on the states of the CI run of 24ef750 (scratch scripts on the
runs' saved lock.pkl and blocks.json, not kept). The figures are the healthy comparison at tt, ss and ff, then one
more cycle of latency in the comparison model against the unchanged one at the same three states.

| form | healthy, tt / ss / ff | one more cycle of latency |
|---|---|---|
| RMS difference, in percent of the step | 19.5 / 10.7 / 3.6 | 25.2 to 27.5 |
| RMS difference, in percent of the excursion | 12.4 / 7.1 / 2.4 | 14.5 to 18.8 |
| largest difference, in percent of the excursion (taken) | 15.8 / 13.1 / 4.4 | 20.0 to 32.5 |

The RMS forms either leave the healthy tt run at the limit or cannot see the latency, because a later turn moves only
the last cycles of the window. The largest difference sees it at every corner, with 4 percent of margin left at tt,
where the model's own start error (below) sets the healthy figure. 3 ps of hysteresis reads 20 to 86 percent at the
three states. On the synthetic figures of the bench test one more cycle of latency reads 60 and 80 percent (both
orders), 3 ps of hysteresis 80 and 134 percent, 1 ps of hysteresis 0 (it still turns at the step) and the unchanged
model 0.

## Design runs

`CORNER=c python3 benches/pll.py loop --lock <CI run of 24ef750>/loop/c/loop/lock.pkl --only step` on a copy of the
tree (build/runs/c/loop of /work/scratch/lead/tree, not kept), so the fit and alignment are those of that CI run and
the figures are not sign-off figures. The bench then printed the RMS form in percent of the step; the figure in the
table comes from the same transistor and model traces, recomputed in the form taken.

| figure | tt | ss | ff |
|---|---|---|---|
| step (ps, reference earlier) | 1.389 | 1.458 | 1.524 |
| decisions, transistors and model | --++++++-- both | --+++++--- both | --++++++-- both |
| cycle after the turn back | 9 | 8 | 9 |
| model_error_pct (largest difference, excursion) | 15.8 | 13.1 | 4.4 |
| step run CPU s (10 cycles) | 927 | 946 | 1,354 |

## The model's start at tt and ss

In the clean-clone CI run of fc40b5c the ss transistors recovered from the 10 ps step faster than the model, and the
gap grew by about 0.07 ps a cycle. The 10 ps runs of 24ef750 show the same at tt and ss, and not at ff. Over the first
8 cycles of the limit-cycle, alternation and step runs of that CI run, the model from each run's state was off by an
RMS 0.19, 0.29 and 0.23 ps at tt, 0.48, 0.07 and 0.17 ps at ss and 0.54, 0.05 and 0.05 ps at ff (the first ff figure
and the first ss one come from a decision that turns a cycle apart).

- The gap is not the detector: the decisions are the same in both, and the threshold seen in the runs brackets the
  one measured in the loop's setup.
- The gain explains part of it at ss only. The transistors' slew after the 10 ps step at ss lies between a model with
  the local LSB of the two codes the run dithers (2.54 MHz) and one with the mean of the four measured codes (2.83
  MHz), near 2.7 MHz, while the fit's 2.87 MHz is 6 percent high. At tt and ff the fit's LSB and the deck's agree
  with the transistors within 3 percent.
- Most of it is the ring's drift after the release that the model adds from the alignment run. Without it the tt
  runs' RMS error falls to 0.06, 0.08 and 0.05 ps, and the ss runs' rises to 0.21, 0.31 and 0.19 ps. The drift is
  read on the alignment's first code until 7.7 ns after the release and is then drawn to zero at the first code's
  settled reading at 19.7 ns. At ss the ring is still settling there (-58 ppm at 7.7 ns) and the model needs it, at
  tt the last marks rise from -17 to +31 ppm before the first code's slot ends and the transistor runs do not follow
  them. Dropping the marks of the last 1.2 ns, or ending the drift one mark after the last, brings tt to 6 to 8
  percent and takes ss to 18 to 23 percent, so neither is taken.

So the model's start drift is the largest term of model_error_pct at tt and ss. Reading the drift on a deck that
runs the loop's own code activity from the release, in place of the alignment's held code, is the next step and is
not built.
