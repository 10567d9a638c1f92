# Loop decks at ff stop on the time step

## Failure

The loop bench at ff stopped in its alignment run at every step of its ladder: at 2.5 ps with "Timestep too small;
time = 8.6675e-10 ... cause unrecorded", at 2.0 ps at 12.2 ns (trouble with node xrefdrive.n_m0_d) and at 1.5 ps at
15.3 ns (xload0.xflop1.n_m0_g). The bench ended with no figure. The tt and ss runs of the same commit ran through at
2.5 ps. With the ladder below in the loop decks, the next run at ff stopped in the detector's coarse ramp in the
loop's setup (benches/saff_loop.py) at 0.816 ns, trouble with node xrefdrive.n_m0_d, at 2.5 ps; the model bench had
run the same deck through at ff at 1.5 ps, the loop decks' step before the step study.

Run: `NENFOLD_PRIORITY=2 CORNER=ff python3 benches/pll.py loop` on commit 4d25bc5, run folder build/runs/ff/loop, not
kept; logs read in full.

## What we tried

Each row is the alignment deck of that run at ff, changed as the row says and run through the bench's slot pool
(scratch folders under /tmp, not kept). The second column is the same deck with the mismatch parameter at 1e-3, which
moves the waveforms by a few femtoseconds and so moves the first stop.

| change to the deck | stop of the deck as run | stop with mismatch 1e-3 |
|---|---|---|
| none, 2.5 ps | 0.867 ns, cause unrecorded | 1.614 ns, cause unrecorded |
| `rshunt=1e10`, `itl4=40`, `reltol=2e-3`, `abstol=1e-10`, `trtol=1` | 0.867 ns | |
| `gmin` 1e-10 or 1e-9, `trtol` 20 or 50, `pivtol=1e-18`, `pivrel=1e-5`, SPARSE in place of KLU | 0.867 ns | 1.614 ns |
| `vntol=1e-5` | 1.36 ns | |
| gear integration | 0.096 ns, in the supply ramp | |
| `xmu=0.45`, `xmu=0.3` | 5.35 ns, 1.30 ns | 1.30 ns with 0.3 |
| maximum step 2.4, 2.6, 2.0 ps | 0.867, 1.30, 12.2 ns | |
| maximum step 2.2 ps | ran through (19 ns) | |
| maximum step 1.5 ps | 15.34 ns, a reference edge | 15.34 ns |
| logic bridges with hysteresis, or the phase-error detector's decision off the bridge | 0.867 ns | |
| the code bridges' edges 10 ps in place of 20 ps | 0.559 ns | |
| the SAFF, refbuf and fbbuf of 2e6dfa2 | 1.619 ns | 1.619 ns |
| without the phase-error detector | 3.95 ns | 2.35 ns |
| without the serializer loads | | 0.867 ns |
| the reference driven by an ideal source in place of the kit inverter | | 1.54 ns |
| the same deck at 25 °C in place of -40 °C | ran through | ran through |

The detector's coarse ramp in the loop's setup, a 41 ns deck, stopped at 2.5 ps at 0.816 ns, at -39 °C at 3.46 ns,
with the kit cells' resistors under 1 ohm raised to 1 ohm at 3.46 ns, with the reference driver a plain two-device
inverter at 3.46 ns, with gear integration at 0.813 ns, with `xmu=0.3` at 0.821 ns and even at 25 °C at 12.0 ns. At
1.5 ps it ran through.

Of the options of the Newton iteration and the linear solver only vntol moved the stop, and it changes the accepted
solution, while anything that moved the waveforms moved it. Every stop comes with the step cut to its minimum and,
in most, no node or device named. The alignment deck ran through at 25 °C, the detector's deck did not. In the
transistor runs the three runs stopped at 2.2 and at 1.94 ps within 1 ps of each other, at 2.354 ns, where the SAFF's
pair drain had been pushed 110 mV over the supply by the reference edge arriving in its aperture and fell 0.42 V in
one step. The stops come where nodes of the ff devices move fastest, and at -40 °C most often. We did not trace the
cause inside ngspice or the model. The ff corner's temperature is the specification's, so the decks keep it.

## Fix

The alignment, the settling run and the detector's decks in the loop's setup are run again at 0.88, 0.8, 0.72,
0.64, 0.56 and then 0.5 times the step when they stop. A transistor run may not: run at a smaller step than the
alignment, the ring ran about 0.03 percent faster than the run was placed for, every decision came out down and the
phase stood 3 to 4 ps off (design run at ff with the alignment at 2.2 ps and the runs at 1.76 ps, run folder
build/runs/ff/loop, not kept), so neither DJ nor the step response was formed. A transistor run that stops therefore
ends the attempt, its other runs are stopped, and the alignment, the detector, the settling run and the three
transistor runs are made again at the next step (benches/pll_loop.py, run_bench). Only the attempt that ends is
printed, after a line for each attempt stopped.

The ff decks start at 1.6 ps. At 1.8 ps all three transistor runs stopped at their first decision, with the
alignment at the same step, and at 1.58 ps, placed from that 1.8 ps alignment, the alternation and step runs ran
past it (design run with the oscillator
fit of the run above, run folder build/runs/ff/loop_step1.8ps, not kept, stopped before its runs ended to free the
machine for CI). tt and ss keep the 2.5 ps of the step study.

The ff runs of this bench also met a measurement fault: a transistor run ended 0.35 ns after its last reference edge
at the SAFF, and the count of oscillator edges in the last reference cycle, whose window is moved by up to half a
period and must end a period before the last oscillator edge, was refused as incomplete. The runs now end 0.6 ns
after that edge, 2.5 periods at 5 GHz and margin.

## The clean-clone run of 8f0c948

In `.ci/run` on a clean clone of 8f0c948 with an empty HOME (run folders build/signoff/nenfold/spec/BENCH/ff of that
clone), the model and loop benches at ff both stopped in the detector's measurement in the loop's setup at 1.6 ps,
with "offsets needs at least 2 values in one dimension, got shape (1,)". Every deck of that measurement ran through
(coarse, early1 and late1 each ended on the logic's reading of the other decision), but one of the two first fine
ramps read the other decision at its first point, so its ramp held a single offset and no bracket was formed. At
1.8 ps the same decks ran through and bracketed both sides (design run with the loop_step1.8ps folder above). The
loop bench at ff had fitted and aligned at 1.6 ps (lock code 34.633, cycle 0 3.08 ns after the release) and had not
started its transistor runs. A fine ramp that flips at its first point must start further out and run again; that
was not built then, so the loop and model rows at ff gave no figure in this run.

## The detector mended, and ff at 1.6 ps

A fine ramp whose first point reads the other decision now brackets nothing, and its side runs once more from 3 and
1 ps outside its interval (benches/saff_loop.py). In the design run of dfaec3f at ff (design note: Loop bench on the
whole logic) the same ramp began on the flip again, the second ramp bracketed it, and the alignment, the detector,
the settling run and all three transistor runs ran through at 1.6 ps on their first attempt: dj_pp_ps 2.378,
model_error_pct 1.92, 12 reversals judged with none wrong, no count error, locked at cycle 289.

## Further trials

Scratch runs under /tmp, not kept, each read in its log:

| deck and change | stop |
|---|---|
| ff alignment deck of the run above at 2.5 ps | 0.867 ns, cause unrecorded, as in the first table |
| the same with `cshunt=1e-18`, `cshunt=1e-17` (a capacitor from every node to ground) | 1.614 ns, 3.951 ns |
| the same with `set xtrtol=7` (ngspice sets trtol to 1 when a deck has XSPICE devices; this keeps 7) | 0.867 ns |
| tt settling deck of the CI run of 8f0c948 at 4 ps and 5 ps, in place of 2.5 ps | 0.395 ns and 0.2525 ns, cause unrecorded |
| the tt settling deck at 5 ps with `set xtrtol=7` | 0.2525 ns |
| tt limit-cycle deck to 10 ns with `abstol=1e-10` or `reltol=2e-3` | ran; 4.3 Newton iterations a time point as without |

The stop does not come from the truncation-error tolerance: with trtol back at 7 it fell on the same time point. A
larger step stops the settling deck even at tt, 25 to 190 ps after the reference's first edge, so the larger steps
that would cut the settling run's cost are not open either.

## Stops traced in reduced decks

Scratch runs under /tmp on the decks of the design runs at tt and ff (run folders build/runs/CORNER/loop), each read
in its log and, where said, in a raw file of every node up to the stop. Not kept.

- Every stop logs a time step of one eighth of ngspice's smallest step (3.125e-24 s against 2.5e-23 s, a 1e-11 part
  of the maximum step): Newton failed at every step from the maximum down to the smallest, not once at a large one.
  The step as such is not what fails; the time point is.
- The ff alignment and limit-cycle decks at 2.5 ps both stop at 0.86675 ns, in the register writes, with the
  comparator's output falling, the reference inverter's output rising and dco_reset's ramp ending. Six variants
  (pivrel 1e-2 and 0.1, the sparse solver, gmin 1e-15, abstol 1e-14, every FinFET's thermal terminal tied to ground)
  stop on the same time point, some with and some without singular-matrix warnings on an internal node of one
  FinFET, so those warnings are not the cause.
- The settling deck at tt runs its first 20 ns at 3 ps and stops at 0.25 to 0.4 ns at 3.5, 4 and 5 ps. Cut down at
  5 ps: without the co-simulated logic and bridges it stops at 0.2525 ns with "trouble with node
  xrefdrive.n_m0_d" under the sparse solver and runs through under KLU; under KLU with the one analog-to-digital
  bridge on up added back (its input held at 0.7 V throughout, so it posts no event) it stops again, cause
  unrecorded; with only the bridges on ref, cnt or the comparator's output it runs through. itl4 100, gear, reltol
  1e-4, vntol 1e-5, abstol 1e-9, gmin 1e-9 and rshunt 1e9 leave the stop of the cut-down deck where it was; a bridge
  input through an ideal buffer, a hysteresis band or 10 ps delays leave it too.
- The ff settling deck stops at 2.5, 2.2, 2.0 and 1.8 ps (logs of the design runs of 24 December). Under KLU, which
  fails its operating point at ff, and started with uic, it ran to 9.99 ns at 2.5 ps and stopped there.
- Tying every FinFET's thermal terminal to ground (the model card has SHMOD = 0, so that node is held at zero) left
  the tt limit-cycle deck's first 4 ns at 7,213 iterations and 88.0 against 88.2 s.

What moves a stop is anything that changes the matrix or the time points (the solver, one more instance, the step),
which fits a Newton iteration that diverges from the last accepted point at a fast edge and then restarts from its
own last iterate; it does not fit a tolerance or a conditioning problem, since none of those options moved it. The
cause inside ngspice or the compiled model was not found. The ff decks keep 1.6 ps, which costs the loop bench at ff
about 1,500 CPU s and 9 minutes of its longest path against 2.5 ps (design note: CI run time).

## Loads at the fast nodes

We looked for a fast node that lacks the capacitance it would have in layout. Every internal node of the SAFF,
refbuf, fbbuf, cmpbuf and retime flop carries its estimated wire load, and ref_in, ref and fb carry theirs in the
decks. No device in the project or in the kit's cell netlist has junction areas, and the kit's model cards have no
junction parameters, so a junction area brings in only BSIM-CMG's default capacitances. The kit's own extraction gives
a diffusion shared by two stacked devices about 0.5 aF (DFFHQNx1), so stack nodes without a capacitor match the kit.
Three kinds of net carry no capacitor at all, none of them on the detector path:

- the four inner stages of every code buffer
- the series nodes of the ring's and the divider's stacks
- the phase-error detector's decision (phdet_dec), which the loop decks and the detector's decks leave without the
  logic input and 1 fF of wire that the phase generator's bench gives it

Each trial ran a deck of the clean-clone CI run of 24ef750 at ff (run folder build/signoff/nenfold/spec/loop/ff/loop
of that clone) through the slot pool, cut to end past its first stop, with the change made in a copy of the cell
netlist, the header or the deck. The scratch folders are /work/scratch/h3/runs/NAME and are not kept.

| deck as run | stop at 2.5 ps | stop at 2.2 ps |
|---|---|---|
| align | 0.86675 ns, cause unrecorded | ran its 11.35 ns |
| codes (alignment) | 0.86675 ns | |
| step | 0.86675 ns | 2.3655 ns, cause unrecorded |
| limit, alternation | 0.86675 ns | 2.3655 ns |
| detector coarse, early1, early2 | 0.7834 ns, trouble with t1 | 0.8152 ns, xrefdrive.n_m0_d (coarse, early1) |
| detector late1 | 2.383 ns, trouble with ref | 0.8452 ns, xrefdrive.n_m0_d |
| detector placement | ran its 3.6 ns | |

| change | decks and step | stop |
|---|---|---|
| 0.15 fF on each inner stage of every code buffer | align, 2.5 ps | 0.86675 ns |
| 1 fF on phdet_dec | align, 2.5 ps | 1.546 ns |
| junction areas on every device of the five detector cells (nfin × 27 nm by 27 nm, perimeter 2 × (nfin × 27 nm + 27 nm)) | align, step at 2.5 ps | 0.86875 ns in both |
| the same | coarse, late1 at 2.5 ps | 0.7834 ns, 2.383 ns |
| the same | step at 2.2 ps | ran 15 ns |
| wire loads of the five detector cells doubled | align, step, coarse at 2.5 ps | 1.633, 1.378, 0.7834 ns |
| wire loads of every other cell of the netlist doubled | align, coarse at 2.5 ps | 0.874, 0.426 ns |
| wirescale 1.2 | align, step at 2.5 ps | 8.13, 1.11 ns |
| wirescale 2 | align, step, coarse, late1 at 2.5 ps, step at 2.2 ps | none (11.35 ns, 15 ns, both ramps, 3.5 ns) |
| input limiting of the XSPICE bridges off (convstep and convabsstep 100) | align, coarse at 2.5 ps, step at 2.2 ps | unchanged |

The stop does not sit at a node that lacks a load. At the coarse ramp's stop at 2.2 ps the reference driver's input
and output had been steady for 15 ps, yet the stop names its nmos drain. What moved there were fb, the SAFF's input
split, the divider's second cell and the comparator's tail. That deck accepts 815.24 ps. Cut to end at 815.5, 816.3
and 817.0 ps, it takes those steps (0.26 to 1.76 ps) on the first try. Cut to end at 817.4 ps or later, its 2.16 or
2.2 ps step fails, and so does every retry down to 2.75e-24 s, though each is far shorter than the steps that went
through. The alignment deck at 2.5 ps does the same from 866.75 ps, where a 1.75 ps step goes through and a 2 ps
step fails with every retry after it. ngspice retries a rejected step from the last iterate of the failed Newton
iteration rather than from the accepted solution, and the compiled BSIM-CMG evaluates there with no limiting, so one
diverged step cannot be recovered. The circuit only decides where a step of about 2 ps first diverges, and the fast
edges at ff and -40 °C put such a point within the first few nanoseconds of every deck.

No load is missing on the detector path, and no physical load we could add there took a deck past its stops at
2.5 ps. Added capacitance moves the stops like any other change. Only doubling every wire load of the deck let the
decks run at 2.5 ps, and that slows every edge much as a shorter step does, so it is no estimate of layout. The ff
decks keep 1.6 ps. The unloaded code-buffer stages and phdet_dec are faults of their own at any step.
