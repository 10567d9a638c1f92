# Loop bench on the whole logic

The loop bench is `python3 benches/pll.py loop` (benches/pll_loop.py, with the decks and their judging in
benches/loop.py). Every loop deck co-simulates the whole loop logic, nenfold_logic, through d_cosim, and programs it
through its register port from a digital source file: reset, ACQUIRE, PRESET, FRACTION and a CONTROL write on
reference edges 0.15 ns apart, which release the ring at 0.87 ns. The bench runs, per corner:

1. Beside each other, the oscillator fit on the oscillator bench (band from bands 2 to 7, coarse code from three
   points of the coarse curve, a fine estimate, the fine LSB and the coarse step; each of these three stages as two
   decks side by side), and the SAFF and the divider at N = 16 for the model.
2. The alignment run on the loop deck, with the logic in force mode and the deck's own step: the ring starts at the
   estimate plus one, holds it past cycle 0 of the transistor runs, and moves through three more fine codes by
   PRESET writes. It gives the lock code on the loop deck, the ring's period after the release, the fb and cnt edges
   on which the transistor runs are placed, the delay from the reference source to ref at the SAFF, and the delay
   from a cnt edge to the fine code at the ring, which the model takes as its code delay. At ff it is two runs side
   by side, the first code's hold with one code change, and the three other codes after a shorter hold; the first
   code's settled frequency then comes from the end of its own hold (design note: CI run time, section The path of
   the loop bench at ff).
3. The reference period, moved by at most 0.0015 percent so the lock code falls on the nearest point of the 1/16
   grid, and the model's limit cycle there, on the loop deck's fine codes, code delay, SAFF and divider.
4. Beside each other: the settling run and the three transistor runs, each started from a state of the model's
   limit cycle (design note: Transistor runs started in lock), and the model's DJ over 64 lock-code fractions.
5. The model from each transistor run's measured state at cycle 0, on the same reference pattern.

The decks run at 2.5 ps at tt and ss and at 1.6 ps at ff. A transistor run that stops on the time step ends the
attempt, and the bench is made again from the alignment on at the next smaller step, because a run may not take
another step than its alignment (design note: Loop decks at ff stop on the time step).

## The runs

| run | what it is | length | figures |
|---|---|---|---|
| settling | behavioural oscillator and divider on the loop deck's lock code and fine LSB, cnt placed after fb as the divider's measurement gives it; transistor refbuf, fbbuf, SAFF, retime flop and comparator; presets 16 LSB below lock, fb 150 ps late, acquisition gear first | 430 cycles (460 until commit 874dbcc) | locked |
| limit cycle | every block on transistors, started in the limit cycle where its first reversal comes two cycles after cycle 0 | the model's pattern and 4 cycles | dj_pp_ps over cycles 1 to the end, with the drift over whole patterns, the window's reversals, the model's DJ over the same window and its worst DJ over the fraction; power_mw over the same window |
| alternation | every block on transistors, the reference A earlier and later on alternate cycles, A the limit cycle's swing, the detector's hysteresis and window and 1 ps | 10 cycles (11 until commit 874dbcc) | 8 reversals of both signs (9 with 11 cycles) |
| step | every block on transistors, the reference 10 ps later from cycle 2 | 10 cycles | model_error_pct: the phase recovered 8 cycles after the step, about the lock point of cycles 0 and 1, against the model's |

Every transistor run gives its count of reference cycles whose oscillator edges at t1, counted with the window moved
half an oscillator period off them, differ from N. The earlier count of t1 edges between fb edges counted the
divider and could not fail. The runs' reversals are pooled for wrong_corrections, which is given only with 8 or more
of both signs. Each run prints its phase error at cycle 0 beside the model's plan, the decision read there beside
the model's, the threshold its own decisions bracket from each side beside the measured one, and its CPU seconds,
time points and step; the bench prints its total.

The transistors run at the lock-code fraction that the period move reaches, not at the model's worst one: a period
moved by at most 0.0015 percent shifts the lock code by about 1/32 LSB, so it reaches the nearest point of the 1/16
grid and no farther (design note: Transistor run off the model's worst grid fraction). The model's worst DJ over the
fraction is printed beside dj_pp_ps.

## Design runs

`NENFOLD_PRIORITY=2 CORNER=C python3 benches/pll.py loop` on commit 4d25bc5, run folders build/runs/C/loop (not
kept), logs read in full. The ff runs of that commit stopped on the time step (design note: Loop decks at ff stop on
the time step), and ff comes from the CI run below.

| figure | tt | ss |
|---|---|---|
| oscillator fit: band, coarse, estimate; CPU s | 5, 7, 28; 251 | 7, 12, 43; 221 |
| lock code on the loop deck; alignment CPU s | 29.880; 323 | 46.279; 346 |
| detector in the loop's setup: flip from the early and the late side (ps) | -0.575, -0.578 | -0.655, -0.681 |
| cycle 0 after the release (ns), ring against its settled period (ppm) | 3.14, -44 | 6.44, +0.3 |
| period move (percent), run fraction, model's longest swing | 0.00029, 0.875, 8 cycles | 0.00150, 0.2545, 8 cycles |
| settling run: locked, lock cycle, last 32 cycles pk-pk (ps), CPU s | 1, 289, 1.93, 615 | 1, 289, 2.08, 682 |
| phase error at cycle 0, run and plan (ps): limit cycle, alternation, step | -1.31 and -1.41, +4.02 and +3.94, -1.31 and -1.41 | -1.56 and -1.64, +6.68 and +6.49, -1.64 and -1.83 |
| decisions of the limit-cycle run, transistors and model | `--+++---+++-`, `--+++---+++-` | `---+++----++`, `---++++----+` |
| dj_pp_ps, drift (ps a cycle), window reversals | 1.516, +0.020, 4 | 2.134, +0.056, 3 |
| model's DJ over the same window, at the run's fraction, worst over the fraction (ps) | 1.63, 2.12, 2.64 | 2.03, 2.52, 2.74 |
| power (mW) | 7.902 | 5.368 |
| step run: decisions of transistors and model | all down, all down | all down, all down |
| recovered phase 8 cycles after the step, transistors and model (ps); model_error_pct | 4.598 and 4.705; 2.33 | 4.985 and 4.714; 5.45 |
| reversals judged (limit cycle, alternation, step), wrong | 3, 9, 0; 0 | 3, 9, 0; 0 |
| count_errors | 0 | 0 |
| limit-cycle, alternation and step runs: CPU s | 758, 694, 631 | 930, 871, 780 |
| bench in all: CPU s, wall s | 3,436, 1,344 | 4,004, 1,507 |

The transistors and the model from the same states made the same decisions in every run at tt, and in the
alternation and step runs at ss. In the ss limit-cycle run the transistors turned one cycle before the model, at
cycle 6, where their phase error was -0.78 ps and the model's -0.53 ps, on either side of the threshold near
-0.67 ps, and the two patterns then ran a cycle apart.

Earlier design runs of the same bench, before the ring's settling after the release was waited for, read
model_error_pct = 59 percent at tt with the SAFF bench's detector in the model, and 31.6 percent at ss with the
detector from the loop's setup (design notes: Detector offset in the loop deck; Step run at ss started while the
ring still settled).

## CI run of 8f0c948

In the clean-clone `.ci/run` of 8f0c948 the bench printed at tt and ss the same figures as the design runs above,
run for run (the decks differ only in their stop, 0.25 ns later, and ngspice runs one thread). At ff it stopped in the detector's measurement at
1.6 ps after its fit and alignment, and gave no figure (design notes: Loop decks at ff stop on the time step; CI run
time).

## Design run at ff of dfaec3f

`CORNER=ff NENFOLD_PRIORITY=2 python3 benches/pll.py loop --fit FIT` on commit dfaec3f (the detector's measurement
mended, below), with FIT the oscillator fit saved by the CI run of 8f0c948 at ff (run folder
build/runs/ff/loop, not kept; the bench's printout read in full). Every deck ran at 1.6 ps on its first attempt.

| figure | ff |
|---|---|
| oscillator fit: band, coarse, estimate; CPU s | 2, 8, 34; 328 (CI run of 8f0c948) |
| lock code on the loop deck; alignment CPU s | 34.633; 579 |
| detector in the loop's setup: flip from the early and the late side (ps); CPU s | -0.298, -0.301; 282 |
| cycle 0 after the release (ns), ring against its settled period (ppm) | 3.08, -12.6 |
| period move (percent), run fraction, model's pattern | 0.00043, 0.625, 8 cycles |
| settling run: locked, lock cycle, last 32 cycles pk-pk (ps), CPU s | 1, 289, 1.65, 1,238 |
| phase error at cycle 0, run and plan (ps): limit cycle, alternation, step | -1.04 and -0.97, +2.56 and +2.70, -1.55 and -1.47 |
| decisions of the limit-cycle run, transistors and model | `--++++----++`, `---++++---++` |
| dj_pp_ps, drift (ps a cycle), window reversals | 2.378, -0.014, 3 |
| model's DJ over the same window, at the run's fraction, worst over the fraction (ps) | 1.94, 2.25, 2.68 |
| power (mW) | 12.65 |
| step run: decisions of transistors and model | all down, all down |
| recovered phase 8 cycles after the step, transistors and model (ps); model_error_pct | 4.861 and 4.767; 1.92 |
| reversals judged (limit cycle, alternation, step), wrong | 3, 9, 0; 0 |
| count_errors | 0 |
| limit-cycle, alternation and step runs: CPU s | 1,465, 1,380, 1,205 |
| bench in all: CPU s (fit apart), wall s | 6,202, 2,048 |

In the first detector measurement of this run the early side's first fine ramp read the other decision at its
first point, as in the CI run of 8f0c948: the coarse ramp's last down decision had come at -0.336 ps after a cycle
at -0.95 ps, and the fine ramp's first point, at -0.293 ps after a cycle at -15 ps, was already up. The flip from
either side lies within 0.05 ps of -0.30 ps, so the coarse bracket's own end lay on it. Such a ramp now brackets
nothing, its cycles still count for the window, and its side runs once more from 3 and 1 ps outside its interval
(benches/saff_loop.py; tests/test_saff_loop.py). Here the second early ramp bracketed the flip within 0.07 ps.

After this run the alternation run was cut to 10 cycles (8 reversals judged, 11 pooled with the limit-cycle run's)
and the settling run to 430 cycles, to save CPU time in CI (design note: CI run time). Both runs are deterministic,
so the shorter runs repeat the first cycles of these: the settling runs of tt, ss (CI run of 8f0c948) and ff (this
run) locked at cycle 289 and held the flag, the bound and both signs over cycles 398 to 429, read from their
settle_cycles.txt.

## CI runs of 65a7cfa and 7eb874c

In the clean-clone `.ci/run` of 65a7cfa, and again in that of 7eb874c, the bench printed at tt and ss the figures of
the design runs above and at ff those of the design run of dfaec3f, except for the shorter alternation run: 8
reversals judged in it and 11 pooled at every corner, none wrong. At ff: lock code 34.633, detector flips at -0.298
and -0.301 ps, locked at cycle 289, dj_pp_ps 2.378, model_error_pct 1.922, count_errors 0, power 12.65 mW. Every
loop row was met at tt, ss and ff (design note: CI run time, for the CPU and wall time).

## CI run of 7fefe90

The clean-clone CI run of 7fefe90 (SIGNOFF OPEN, 47 minutes, design note: CI run time) printed the figures of the
runs of 65a7cfa and 7eb874c at tt and ss. At ff, where the alignment now runs as two decks side by side, the loop
deck's codes read 4.998130 to 5.006830 GHz, the lock code 34.637 and the LSB over the four codes 2.900 MHz (34.633
and 2.849 before), and the runs started from another state of the model's limit cycle: dj_pp_ps 1.703, drift within
0.2 ps a cycle (0.007), model_error_pct 4.839, the model's worst DJ 2.722 ps, lock at cycle 289, 11 reversals
judged and none wrong, no count error. The runs started in the limit cycle as planned: the first decision came
-1.064 ps from the threshold in the limit-cycle run against -0.998 planned, and -1.705 against -1.519 in the
alternation and step runs, each read fb early as the model has it; the limit-cycle run's window held 4 reversals,
and its decisions turned between -0.52 and -0.38 ps against the -0.30 ps measured in the loop's setup. The design run at ff of the same change (run folder build/runs/ff/loop, not kept)
printed the same figures.

## Earlier bench

Until commit 31176ca the bench ran two transistor runs of 26 cycles from the lock code with fb 5 ps late, judged
dj_pp_ps over cycles 10 to 26 and counted t1 edges between fb edges.

### Design runs of the two-run bench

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

### CI run of 2e6dfa2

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
- Too few reversals for wrong_corrections (design note: Too few reversals in the transistor runs). Mended by the
  alternation run and the pooled reversals.
- No model_error_pct at tt and ss in CI: the step run settled below zero phase error and never crossed it (design
  note: Detector offset in the loop deck). The figure is now the recovery about the lock point, which needs no
  crossing; the model's threshold still comes from the SAFF bench.
- The DJ window held the slew from a 5 ps start (design note: DJ window still in the start transient). Mended by the
  start in lock.
- The model's state was applied a divider period before edge 0 (design note: Model state applied a divider period
  early). Mended.
- The model's limit cycle on the loop deck's fine codes does not repeat within 32 cycles (design note: The model's
  limit cycle on the loop deck does not repeat). The pattern that sets the run is the longest swing.

## History

An earlier version of this bench (design runs of a94d9fa and a985934, on a branch whose commits are no longer in the
repository) started the transistor run at fb 5 ps late with the first loop's DJ window at cycles 12 to 20 and one run
for the window and the step. Its window was still in the start transient (drift -0.20 to 0.51 ps a cycle), and it
cost about 8,000 CPU s a corner.

## Settling run with a shorter acquisition

The settling run now programs ACQUIRE to 64 cycles in place of the write of FRACTION, whose reset value of 0 it
wrote, so the program keeps its four edges. A start 16 LSB from lock needs no search's 160 cycles of acquisition, and
lock comes at cycle 193, so the run has 334 cycles in place of 430. `loop.settle` on the lock codes, fits and block
figures of the clean-clone run of b2e4bae (scratch script, folders /tmp/settle_c, not kept) gave at tt, ss and ff:
locked 1 at cycle 193, 1.69, 1.63 and 1.33 ps peak to peak over the last 32 cycles, both signs there, and 511, 447
and 720 CPU s against 684, 647 and 1,202 s in that run. At tt the deck stopped on the time step at 2.5 ps after
about a third of the run, as it had in that CI run, and ran through at 2.2 ps, so at tt the settling deck now starts
at 2.2 ps; at ff it ran through at 1.6 ps, where the CI run had stopped once.


## CI run of d87a85f

With the 9-fin coarse unit and the carry blend the loop decks lock on other codes: fine 22.047 of band 5 coarse 5 at
tt, 41.906 of band 7 coarse 10 at ss and 19.821 of band 2 coarse 6 at ff. The clean-clone run of d87a85f printed
locked 1 at cycle 193 at every corner, dj_pp_ps 1.217, 1.339 and 1.42, model_error_pct 1.139, 12.59 and 2.055, power
7.915 mW at tt, no count error and 11 reversals judged with none wrong at every corner. model_error_pct at ss rose
from 5.448 to 12.59, under its limit of 20; the cause was not looked into.
