# Step study of the oscillator decks

Every oscillator deck runs trap integration with a maximum time step. We ran each kind of deck that the dco bench runs
at a step and at half of it, at tt and with no rerun at a smaller step, and compared every figure. A frequency deck
takes the largest step at which its frequencies move by less than 0.02 percent against half the step. The loop decks
follow in their own section.

Runs: `CORNER=tt python3 benches/dco.py --step-study 1.5 2.0 3.0 --workers 3` and
`CORNER=tt python3 benches/dco.py --step-study 1.0 --kinds range1 --workers 2`, on the decks of commit 78ba7fe
(the second run with the change to the study mode that is committed with this note), outside CI. Band 5, coarse 6, seed 1 for the spacing deck. The
two runs took 2,729 s and 387 s of CPU time.

## Frequency decks

| deck | codes | 1.5 ps against 0.75 ps | 2 ps against 1 ps | 3 ps |
|---|---|---|---|---|
| range, bands 0 to 3 (1.9 to 4.2 GHz) | both ends of each band | 0.009 % | 0.017 % | stops at a band switch (4.1 ns, node b1) |
| range, bands 4 to 7 (3.8 to 8.1 GHz) | both ends of each band | 0.041 % | 0.073 % | stops at a band switch (6.1 ns, node b1) |
| target, band 5 | twelve codes from 4.48 to 5.90 GHz | 0.021 % | 0.037 % | stops at a code change (2.3 ns) |
| latch, band 5 | weight 0 after a reset | 0.018 % | 0.032 % | 0.079 % |

The largest change is given, and every frequency fell with the larger step. At 1.0 ps against 0.5 ps the decks of
bands 4 to 7 moved by at most 0.0185 percent. The error depends on the band as much as on the frequency: at 1.5 ps band 5 moved
by 0.019 to 0.020 percent at 4.49 and 5.91 GHz, and band 7 by 0.039 to 0.041 percent at 6.21 and 8.10 GHz.

In the target deck at 1.5 ps the slots moved by 0.011 to 0.021 percent (mean 0.018), and the one printed frequency
(power_f_ghz, coarse 6 fine 0) by 0.018 percent. The largest change, 0.0207 percent, fell on the weight-0 slot,
whose frequency is not printed; the differences between slots of one code (0.002 percent) are the scatter of a
window. The fine LSB, the coarse step and the carry step are differences of frequencies in one deck, and moved by
less than their resolution (carry 0.785 against 0.777 LSB).

## Spacing deck

With mismatch on (seed 1), the spacing error of each of the nine slots moved by at most 0.035 degrees at 1.5 ps and
0.024 degrees at 2 ps, and the worst code of the seed read 1.577 against 1.542 degrees and 1.551 against
1.547 degrees. That is below the scatter of about 0.1 degrees between cycles of one code. The carry step read 1.368
against 1.359 LSB at 1.5 ps and 1.312 against 1.332 LSB at 2 ps, but the standard error of its fit grew from 0.07 LSB
at 1.5 ps to 0.11 LSB at 2 ps (0.014 and 0.012 LSB at the half steps), because the edge times of a window scatter
more. The spacing deck stays at 1.5 ps so that a carry step is resolved to a tenth of an LSB, and because 2 ps has
stopped at code changes under mismatch at ff (design note: Dummy load without a wire load on its output).

## Steps chosen

| deck | step limit | reruns after an abort |
|---|---|---|
| range, bands 0 to 3 | 2.0 ps | 1.5, 1.0, 0.7 ps |
| range, bands 4 to 7 | 1.0 ps | 0.7, 0.5 ps |
| target, latch, spacing, every code | 1.5 ps | 1.0, 0.7 ps |

2.5 ps was not run on the decks of bands 0 to 3. At 3 ps every deck with a band or code change stopped, as the
earlier runs had shown, and without a step limit the deck stops at the band switches.

Measured against a 0.75 ps reference in an earlier study, the 4.81 GHz oscillator read -0.018 percent at 1.5 ps,
-0.04 at 2.5 ps, -0.07 at 3 ps and -0.24 at 5 ps. The decks near 5 GHz here agree with the first of these.

## Slots of the model bench's table decks

The model bench's two table decks settle for 0.1 ns after each code change, where they settled for 0.2 ns. Every
change in them moves the weight by 64 fine units or less (fine 0 to 63, 63 to 31, 31 to 32, 63 to the next coarse
code's 0), which the oscillator bench's spacing slots also settle in 0.1 ns. The band deck keeps 0.2 ns for its band
changes. We compared each table with the run of 0.2 ns, with the same band, carry coarse code and frequency
estimate:

| corner | largest change of a code | mean change | carry step (fine 31 to 32) | time points |
|---|---|---|---|---|
| tt | 0.0054 % (band 5, coarse 8, fine 63) | +0.002 % | 0.768 against 0.768 LSB | 13,596 against 15,862 |
| ss | 0.0122 % (band 7, coarse 4, fine 0) | +0.006 % | 0.680 against 0.671 LSB | 14,285 against 16,553 |

The later codes of a deck now come up to 1.7 ns earlier after the start, and the frequency still drifts then
(design note: DCO frequency drift after the start), which gives the small positive shift at ss. Read from one
waveform at tt, with only the window moved 0.1 ns earlier, no code moved by more than 0.0066 percent. The code
buffer's delay read 18.30 against 18.34 ps at tt and 22.69 against 22.63 ps at ss.

Runs: `CORNER=tt NENFOLD_PRIORITY=6 python3 benches/pll.py model` on the tree of ef5e493 and at 262fbe5; at ss the
bench at 262fbe5 (run folder build/runs/ss/model) against the two table decks run again with 0.2 ns through
`model_blocks.measure_table` from a scratch script, with that run's band, carry code and band frequency, outside
CI.

## Shorter range slots, not taken

We tried range slots sized from each corner's band ends (1.25 periods of an estimate 10 percent below each end, 0.5
to 1.0 ns at tt where the slots are 1.4 and 0.8 ns). The two range decks at tt took 3,723 and 5,401 time points
instead of 6,312 and 7,762, but the band ends read up to 0.056 percent higher (band 0 at full weight), because each
code came earlier after the start while the switched-out band elements' plates still drift. That is over
0.02 percent, so the range decks keep their slots.

Runs: `CORNER=tt NENFOLD_PRIORITY=6 python3 benches/dco.py` at ef5e493 and at 317f144, each band end read over its
own windows from the waveform of each run, outside CI.

## Loop decks

The loop decks run closed: the alignment run finds the lock code at the deck's own step, and the transistor runs
are placed from it at that step. We ran the alignment and the limit-cycle run at 2.0 and 2.5 ps and at half of
each, at tt, from one oscillator fit (band 5, coarse 6, estimate fine 57), outside CI:
`NENFOLD_PRIORITY=2 CORNER=tt python3 benches/pll.py loop --fit FIT --tmax STEP --only limit` on the working tree
of the loop branch after commit 31176ca, run folders build/runs/tt/loop_stepSTEPps (not kept). The 1.0 ps
alignment stopped on the time step and ran again at 0.8 ps, while its limit-cycle run ran at 1.0 ps. The bench now
runs the transistor runs at the step at which the alignment ran through. The runs started from the model's limit
cycle with the SAFF bench's threshold, 1.3 ps from the threshold that the runs showed (design note: Detector offset
in the loop deck).

| step (ps) | lock code | run fraction | dj_pp_ps | drift (ps a cycle) | model DJ at the run's fraction | limit-cycle run CPU s, time points | CPU s a reference cycle |
|---|---|---|---|---|---|---|---|
| 1.0 (alignment 0.8) | 57.920 | 0.9375 | 1.671 | -0.025 | 2.177 | 1,817, 43,067 | 136 |
| 1.25 | 58.090 | 0.0651 | 1.596 | -0.048 | 2.119 | 1,541, 34,523 | 115 |
| 1.5 | 58.192 | 0.1875 | 1.904 | -0.006 | 2.361 | 1,437, 28,830 | 108 |
| 2.0 | 58.502 | 0.5 | 1.586 | -0.021 | 2.604 | 1,094, 21,723 | 82 |
| 2.5 | 58.881 | 0.875 | 1.685 | +0.003 | 2.204 | 948, 17,437 | 71 |

The 1.5 ps row is the bench's first run at tt (design note: Transistor runs started in lock), with an alignment of
16.2 ns where the others ran 12.6 ns. Every window held three reversals. A limit-cycle run covers 13.4 reference
cycles with its start.

| comparison | dj_pp_ps, difference | less the model's DJ at each run's fraction, difference | ring frequency at equal codes (fine 57 to 60) | delivered clock's mean period over the DJ window, against T_ref/N |
|---|---|---|---|---|
| 2.5 against 1.25 ps | +0.089 ps | +0.004 ps | -0.046 to -0.051 % | +0.0007 % and -0.0015 % |
| 2.0 against 1.0 ps | -0.085 ps | -0.512 ps | -0.032 to -0.036 % (against 0.8 ps) | -0.0004 % and -0.0040 % |

At 2.5 ps dj_pp_ps moved by under 0.1 ps against 1.25 ps, and by 0.004 ps once each run's own fraction is allowed
for with the model's DJ. At 2.0 ps the raw figure moved by 0.085 ps, but the model's DJ differs by 0.43 ps between
the two runs' fractions (0.5 and 0.9375), which the transistors did not show, so the allowed-for difference reads
-0.51 ps. With the model's threshold 1.3 ps off, its DJ at a fraction is not yet a sound allowance; this comparison
is to be run again on the detector measured in the loop's setup.

The ring's frequency at equal codes falls with the step, by 0.032 to 0.036 percent from 0.8 to 2.0 ps and by 0.046
to 0.051 percent from 1.25 to 2.5 ps, as on the oscillator decks, and the lock code moves by 0.4 and 0.8 LSB with
it. Neither step holds 0.02 percent there (1.5 ps against 0.8 ps moved by 0.015 to 0.017 percent). The loop decks do
not carry a frequency from one step to another: the alignment runs at the step of the runs, and the locked loop's
delivered clock ran at T_ref/N within 0.004 percent at every step. The fine LSB moved by 1.0 percent from 1.25 to
2.5 ps.

## Step chosen for the loop decks

The loop decks (alignment and transistor runs) run at a 2.5 ps maximum step at tt and ss and at 1.6 ps at ff, with
reruns at smaller steps after an abort (design note: Loop decks at ff stop on the time step). It holds dj_pp_ps within 0.3 ps of the half step, raw and with the fraction allowed for, and the locked
period, and it costs 71 CPU s a reference cycle against 108 at 1.5 ps, a third less. Taken as the ring's frequency
at equal codes, the 0.02 percent of the frequency decks is not met at 2.0 or 2.5 ps.

## Loop decks with the detector from the loop's setup

The comparison above was repeated once the detector in the model came from the loop's own setup, from the tt fit of
the design run of 4d25bc5 (design note: Loop bench on the whole logic, Design runs):
`NENFOLD_PRIORITY=3 CORNER=tt python3 benches/pll.py loop --fit FIT --tmax 1.25e-12 --only limit` on the working
tree after 4d25bc5 (run folder build/runs/tt/loop_step1.25ps, not kept), against the whole bench run at 2.5 ps.

| step (ps) | lock code | run fraction | dj_pp_ps | model DJ over the same window | transistors less model | locked period over the DJ window (ps) | limit-cycle run CPU s, time points |
|---|---|---|---|---|---|---|---|
| 1.25 | 28.976 | 0.0 | 1.379 | 1.368 | +0.011 | 199.99584 | 1,599, 34,523 |
| 2.5 | 29.880 | 0.875 | 1.516 | 1.631 | -0.115 | 200.00018 | 758, 17,438 |

At 2.5 ps dj_pp_ps moved by 0.137 ps against 1.25 ps, and by 0.126 ps once each run is taken against the model over
its own window, both within 0.3 ps. The locked period over the window moved by 0.0022 percent. The transistors and
the model made the same decisions in both runs, and the model now follows the transistors' window within 0.12 ps at
either step, so the allowance for the fraction is sound here. The ring at equal codes again ran about 0.05 percent
slower at 2.5 ps (lock code 0.9 LSB higher), which the closed loop absorbs as before.

