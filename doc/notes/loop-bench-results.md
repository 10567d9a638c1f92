# Loop bench on the whole logic

The loop bench is `python3 benches/pll.py loop` (benches/pll_loop.py, with the decks and their judging in
benches/loop.py). Every loop deck co-simulates the whole loop logic, nenfold_logic, through d_cosim, and programs it
through its register port from a digital source file: reset, ACQUIRE, PRESET, FRACTION and a CONTROL write, on fast
reference edges before the ring starts. The bench runs, per corner:

1. The oscillator fit on the oscillator bench: band, coarse code, a fine estimate, the fine LSB and the coarse step.
2. The alignment run on the loop deck, with the logic in force mode: the ring starts at the estimate plus one and moves
   through four fine codes by PRESET writes, each measured over 2.2 to 3 ns once the ring supply and bias have settled
   (design note: Lock code outside the alignment run's codes). It gives the lock code on the loop deck, the fb edges
   on which the transistor runs are placed, the delay from the reference source to ref at the SAFF, and the delay from
   a cnt edge to the fine code at the ring, which the model takes as its code delay.
3. The reference period, moved by at most 0.0015 percent so the lock code falls on the nearest point of the 1/16 grid.
4. Beside each other: the settling run (behavioural oscillator and divider on the loop deck's lock code and fine LSB,
   transistor front end, detector, retime flop and comparator; presets 16 LSB below the lock code, fb 150 ps late,
   the RTL's acquisition gear first, 460 cycles), the limit-cycle run and the step run, the SAFF and the divider at
   N = 16 for the model, and the divider at N = 13 to 16.
5. The two transistor runs start from the same state: the preset integral at the lock code, the modulator's
   accumulator preset to 0, the ring started in force mode, then a CONTROL write to tracking mode placed so that fb is
   5 ps late at the first decision. The limit-cycle run runs 26 cycles and gives dj_pp_ps over cycles 10 to 26 with
   the drift and decision signs, and the power. The step run moves the reference 16 ps later from its cycle 2.
6. The model on the loop deck's own figures (the measured fine codes, code delay, SAFF and divider) runs from each
   run's state: the preset integral, the accumulator after the cnt edges the run counted, and the phase error it
   measured at cycle 0. It gives the DJ over the same window, and the step response for model_error_pct.

## Design runs

`CORNER=C NENFOLD_PRIORITY=2 python3 benches/pll.py loop --lock /tmp/runs/C/lock.pkl` on the working tree after
commit 290bc1d, with the fit and alignment of an earlier call of the same functions read from lock.pkl, run folders
build/runs/C/loop (not kept). The limit-cycle and step runs of all three corners shared the 8 cores with each other
and the alignment runs. The ss runs of this design series were stopped before they ended, to give the cores to CI, so its
column is empty; the tt and ff alignments are the first plan's (three codes); the committed bench runs the four-code plan. The
model_error_pct column comes from the same transistor waveforms judged again with the mended model (design note:
Model's detector across a reference step) on the committed tt plant's SAFF and divider figures, because those runs
did not save their own.

| figure | tt | ss | ff |
|---|---|---|---|
| lock code on the loop deck (band, coarse, fine) | 5, 6, 58.20 | 7, 12, 45.66 | 2, 8, 34.55 |
| period move (percent), run fraction | 0.00054, 0.1875 | not run | -0.00098, 0.5625 |
| model DJ at the run's fraction and at the worst grid fraction (ps) | 2.27, 2.48 | not run | 1.93, 2.63 |
| settling run: locked, lock cycle, last 32 cycles pk-pk (ps) | 1, 289, 1.95 | not run | 1, 289, 1.93 (rerun at 1.5 ps) |
| phase error at the first decision (ps) | 5.38 | not run | 5.41 |
| dj_pp_ps, drift (ps a cycle), both signs | 2.36, -0.072, yes | not run | 2.26, +0.041, yes |
| model's DJ over the same window (ps) | 2.03 | not run | 1.62 |
| power (mW) | 7.89 | not run | 12.65 |
| step run: time to zero, settling (ns), pk-pk (ps) | 63.4, 51.2, 12.4 | not run | 58.9, 44.8, 12.9 |
| model_error_pct (judged again, see above) | 6.2 | not run | 14.3 |
| reversals judged (limit-cycle, step), wrong | 3, 2, 0 | not run | 3, 2, 0 |
| count_errors (both runs) | 0 | not run | 0 |
| settling run CPU s | 715 | not runCPU | 1,301 |

The limit-cycle and step runs at tt took about 55 minutes of wall time each, with 8 ngspice processes on the 8 cores.

## CI run of 2e6dfa2

`.ci/run` on a clean clone of commit 2e6dfa2 with an empty HOME (run folders build/signoff/nenfold/spec/loop/C/loop
of that clone), with the committed bench. The run ended SIGNOFF FAIL on model_agreement alone.

| figure | tt | ss | ff |
|---|---|---|---|
| lock code on the loop deck (fine; band, coarse as above) | 58.18 | 45.67 | 34.56 |
| period move (percent), run fraction | -0.00028, 0.1875 | -0.00090, 0.6875 | -0.00037, 0.5625 |
| model DJ at the run's fraction and at the worst grid fraction (ps) | 2.30, 2.64 | 1.82, 2.60 | 1.92, 2.71 |
| settling run: locked, lock cycle, last 32 cycles pk-pk (ps), CPU s | 1, 289, 2.05, 684 | 1, 289, 2.04, 709 | 1, 289, 2.21, 1,199 |
| phase error at the first decision (ps) | 5.38 | 5.74 | 5.27 |
| dj_pp_ps, drift (ps a cycle), both signs | 2.383, -0.073, yes | 4.761, -0.146, yes | 1.636, +0.007, yes |
| model's DJ over the same window (ps) | 1.96 | 1.54 | 2.13 |
| power (mW) | 7.887 | 5.368 | 12.65 |
| step run: time to zero, settling (ns), pk-pk (ps), transistors | not formed | not formed | 60.65, 48.0, 13.45 |
| the same, model | 65.28, 51.2, 12.98 | 70.06, 54.4, 12.92 | 66.03, 51.2, 14.65 |
| model_error_pct | not given | not given | 8.98 |
| reversals judged (limit-cycle, step), wrong | 3, 2, 0 | 1, 2, 0 | 5, 2, 0 |
| count_errors | 0 | 0 | 0 |
| limit-cycle and step runs (CPU s, time points) | 3,137 and 3,061; 64,789 and 64,743 | 2,904 and 2,829; 64,789 and 64,836 | 3,432 and 3,431; 64,592 and 64,603 |
| bench in all (CPU s, wall s) | 8,395, 4,815 | 7,829, 3,887 | 9,836, 4,815 |

## What failed

- The model's step response lagged the transistors' by two cycles because of its detector (design note: Model's
  detector across a reference step). Mended.
- The lock code lay outside the alignment run's codes at tt and ss, and at ss the placing fb edge came after the
  first code change (design note: Lock code outside the alignment run's codes). Mended.
- Too few reversals for wrong_corrections (design note: Too few reversals in the transistor runs). Open.
- No model_error_pct at tt and ss in CI: the step run settled below zero phase error and never crossed it (design
  note: Detector offset in the loop deck). Open.
- The DJ window is after the first zero crossing and holds both decision signs with a drift under 0.2 ps a cycle, but
  the phase still sits 1 to 3 ps below zero there while the integral's overshoot from the 5 ps start unwinds; the
  model's trace from the same start comes within 0.3 ps of its limit cycle only after 60 to 85 cycles.

## History

An earlier version of this bench (design runs of a94d9fa and a985934, on a branch whose commits are no longer in the
repository) started the transistor run at fb 5 ps late with the first loop's DJ window at cycles 12 to 20 and one run
for the window and the step. Its window was still in the start transient (drift -0.20 to 0.51 ps a cycle), and it
cost about 8,000 CPU s a corner.
