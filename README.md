# nenfold-clock

nenfold-clock is the transmit-clock PLL of a 20 Gb/s quarter-rate SerDes transmitter, designed at transistor level in
ASAP7 at 0.7 V. A bang-bang digital PLL multiplies a 312.5 MHz reference by N = 13 to 16 and locks a four-stage
interpolative-phase-tuning (IPT) ring oscillator at 4.0625 to 5.0 GHz. Each ring node sums a main leg from the
previous phase and a lead leg from two stages back, and the weight between them sets the stage delay. A phase
generator delivers 0, 90, 180 and 270 degrees to the serializer, with a switched-load skew trim and a transistor
phase-error detector for its calibration.

The circuits are hand-written SPICE for ngspice on the ASAP7 predictive models, the loop logic is SystemVerilog
co-simulated in ngspice, and the figures are held to the specification by `signoff`.

## Block diagram

```
 ref_clk --> refbuf --+------------------------------------------> logic clock (312.5 MHz)
                      +--> retime flop clock (falling edge)
                      v data
   fb --> fbbuf --> SAFF (clocked by fb) --> retime flop --> logic: up / down
   ^
   divider: four TSPC 2/3 cells, range extension <-- divbuf <-- t1
   |  second cell --> cntbuf --> logic frequency counter
   |                                                        logic --> code buffers --> band, coarse, fine
 bias --> DCO: IPT ring, nodes P0..P7, one first stage (tapbuf) on every node --> t0..t7
            t0 t2 t4 t6 --> phase generator --> ck0 ck90 ck180 ck270 --> serializer load
            t3 t5 t7 --> dummies               +--> phase-error detector --> logic
```

## Blocks

| block | files (leaves, then parent) | transistors | function |
|---|---|---|---|
| DCO | dconode, dcoband, dcohead, dcorst, dco | 1,037 | four-stage IPT ring, nodes P0..P7; coarse and fine weight legs, seven-element band bank per node, starving header, reset |
| first stages, dummies | tapbuf, dummy | 16 + 12 | one 16-fin inverter on every node; a dummy load on t3, t5 and t7 |
| code buffers | codebuf | 12 each, 18 in the loop | six-inverter chains driving the complement line from the fifth and the true line from the sixth, for band, coarse, fine and reset; each coarse and fine chain scaled to its own line's gate load |
| bias | bias | 6 | stacked pFET diode over a resistor for the header gate; one operating point, no start-up circuit |
| divider | div23, divext, divider | 134 | four TSPC 2/3 cells, the last bypassed for N = 13 to 15 |
| divider buffers | divbuf, fbbuf, cntbuf | 4 each | t1 into the divider, fb into the SAFF, the second cell into the counter |
| detector path | refbuf, saff, retime | 4, 47, 24 | reference buffer, StrongARM bang-bang detector, falling-edge retime flop |
| phase generator | phbuf, trimcap, phasegen | 48 | four phase buffers with 6-bit switched-load trim on ck90, ck180 and ck270 |
| phase-error detector | phdet_pulse, phdet_tg, phdet_dec, phdet_comp, cmpbuf, phdet | 211 | rising-edge pulses, RC averages, select and chop, StrongARM comparator with its own clock buffer on ref |
| serializer load | serload | 48 (kit flops) | two kit flip-flops, six more clock pins as a capacitor, wire |
| loop logic | rtl/regs.sv, sequencer.sv, freq_search.sv, freq_counter.sv, pi_filter.sv, lock_detect.sv, quad_cal.sv, nenfold_logic.sv | about 3,800 Yosys cells | registers, start-up sequencer, band and coarse search, frequency counter, PI filter with gears, delta-sigma modulator and coarse carries blended over 512 cycles by a slot-length-weighted delta-sigma, count-clock side fed by flop-to-flop copies, lock detector, quadrature calibration; co-simulated through d_cosim |

## Results

Every transistor figure below comes from the schematic (hand-written netlists with estimated wire loads, no layout).
The model figures come from the edge-by-edge loop model on block figures that the model bench measures on the
schematic at the same corner. All of them were printed by `signoff run signoff/nenfold.toml` in `.ci/run` on a clean
clone of commit a844731 with an empty HOME (run folders build/signoff/nenfold/spec/BENCH/CORNER), which ended SIGNOFF
OPEN: every failing item stands in `signoff/pending`. The clean-clone run of 9187431, whose netlists and benches are
those of a844731, printed the same figures. Since the clean-clone run of 24ef750 the step run and
model_error_pct are new (design note: Step run that the model can fail), count_errors also judges each run's mean
frequency (design note: Count errors below one edge), the kick deck runs in the model bench alone, and the detector
path's noise estimate counts its stages as built. Every other figure is the same as in that run. Power at ss and ff
is printed for reference, and the row holds at tt.

| row | figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|---|
| dco_range_low | dco.f_low_ghz | 1.977 | 1.179 | 3.335 | max 4.0 GHz | schematic, dco bench |
| dco_range_high | dco.f_high_ghz | 8.462 | 5.613 | 12.27 | min 5.0 GHz | schematic, dco bench |
| band_overlap | dco.band_overlap_pct | 45 | 41.6 | 50.8 | min 25 % | schematic, dco bench |
| phase_spacing | dco.spacing_error_deg | 2.7 | 2.55 | 2.5 | max 4 deg | schematic, dco bench, 8 seeds, six codes each |
| dco_latch_start (own) | dco.latch_start_ok | 1 | 1 | 1 | min 1 | schematic, dco bench |
| fine_carry_min (own, pending) | dco.fine_carry_seed_min_lsb | 0.14 | 0.232 | 0.174 | min 0.2 LSB | schematic, dco bench, worst of 8 seeds; met in the run of d87a85f (0.371, 0.508, 0.267) and failing at tt and ff since the code buffers moved after the oscillator in the decks and redrew the seeds |
| fine_carry_min_3sigma (own, pending) | dco.fine_carry_min_lsb | -0.188 | -0.0662 | -0.0828 | min 0.2 LSB | schematic, dco bench, worse of the worst seed and mean less 3 sigma of 8 seeds |
| fine_carry_max (own) | dco.fine_carry_seed_max_lsb | 1.28 | 1.16 | 1.19 | max 1.5 LSB | schematic, dco bench, worst of 8 seeds |
| fine_carry_max_3sigma (own, pending) | dco.fine_carry_max_lsb | 1.85 | 1.66 | 1.7 | max 1.5 LSB | schematic, dco bench, worse of the worst seed and mean plus 3 sigma of 8 seeds |
| (printed) | model.slot_kick_ps | 0.571 | 0.6 | 0.435 | | schematic, model bench's kick deck, largest ck0 delay a slot change, (7, 55) with (8, 23) and fine 31 with 32 through the code buffers |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | min 1 | settling run from 16 LSB and 150 ps off, 64 acquisition cycles, held over the last 32 of 334 cycles |
| lock_count | loop.count_errors | 0 | 0 | 0 | max 0 | oscillator edges a reference cycle against N, and each run's mean frequency over its whole cycles within 0.1 percent of N times the reference, three transistor runs |
| lock_correction | loop.wrong_corrections | 0 | 0 | 0 | max 0, 8 reversals needed | 12, 15 and 12 reversals pooled over the three transistor runs, each cycle's period taken where its edge's codes reach the ring |
| limit_cycle_dj | loop.dj_pp_ps | 1.594 | 1.87 | 1.722 | max 8 ps | limit-cycle run started in the model's limit cycle, one whole pattern or more (10, 24 and 10 cycles) |
| power | loop.power_mw | 7.916 | (5.45) | (12.67) | max 30 mW at tt | limit-cycle run, IP supply, logic excluded |
| model_agreement | loop.model_error_pct | 15.64 | 13.09 | 4.271 | max 20 % | step run, reference 1.4 to 1.5 ps earlier, largest difference of the recovery up to the decision that turns back, in percent of the transistors' excursion, against the model from the same state with the fit's LSB |
| cold_start_lock | model.lock_time_us | 2.55 | 2.55 | 2.768 | max 4.0 us | model, worst of N = 13 to 16, 3 start phases, 4 seeds |
| dj_carry (own) | model.dj_carry_seeds_n16_ps | 6.288 | 7.139 | 6.792 | max 8 ps | model, N = 16, first crossing of every coarse boundary both ways, measured table and 8 mismatch seeds, slot kicks included |
| dj_carry_3sigma (own, pending) | model.dj_carry_ps | 12.42 | 11.34 | 12.58 | max 8 ps | model, noiseless, first crossing both ways of one boundary of each kind at N = 13 to 16, each kind at its mean plus and minus 3 sigma over 8 seeds, slot kicks included; the worst is the coarse MSB at N = 15 |
| (printed) | model.dj_carry_n13_ps to n16 | 10.39, 10.25, 12.42, 8.638 | 9.989, 10.44, 11.34, 7.946 | 10.33, 9.92, 12.58, 7.261 | | model, dj_carry at each N |
| dj_carry_lower_kinds (own) | model.dj_carry_lower_kinds_ps | 6.323 | 7.636 | 6.016 | max 8 ps | model, dj_carry over the 14 boundaries that do not switch the coarse MSB |
| random_jitter | model.rj_ps | (0.4447) | 0.6194 | (0.311) | max 5.0 ps at ss (stretch 3.5) | model, estimate from simulated sensitivities and device noise |
| acquisition_bandwidth | model.acq_bandwidth_mhz | 22.21 | 22.05 | 22.21 | max 31 MHz | model, widest gear before tracking |
| tracking_bandwidth | model.track_bandwidth_mhz | 21.08 | (16.78) | (26.76) | 16 to 24 MHz at tt | model, linearised tracking gear |
| (printed) | model.dj_worst_ps | 2.603 | 3.085 | 2.59 | the plan's 7 ps | model, noiseless, worst over 64 lock-code fractions |
| (printed) | model.dj_carry_hard_ps | 103.4 | 378.9 | 141.1 | | model, N = 16, every boundary of the measured table with the carry blend left out |
| (printed) | model.carry_tolerance_lsb | 3 (N = 14) | 3 (N = 15) | 3 (N = 14) | the plan's 7 ps | model, largest carry error whose first crossing keeps the TIE under 7 ps, smallest over N = 13 to 16 |
| (printed) | model.carry_error_seed_min_lsb, max | -2.86, 5.03 | -3.39, 3.9 | -2.3, 4.67 | | model bench, carry error over 15 boundaries and 8 seeds |
| logic_bench | logic.failures | 0 | | | max 0 | cocotb bench around the model, no corner |
| logic_cases | logic.cases | 24 | | | min 10 | cocotb bench |
| reset_unknown | logic.reset_unknown_outputs | 0 | | | max 0 | Icarus reset test of nenfold_logic |

Figures in parentheses are printed at a corner where the row is not judged.

The loop rows come from the loop bench on the whole logic (`benches/pll.py loop`, design note: Loop bench on the whole
logic). It measures the lock code on the loop deck itself, with nenfold_logic co-simulated and programmed through its
register port, and starts three transistor runs side by side from states of the model's limit cycle on the loop
deck's own figures and on the detector measured in the loop's own setup (design notes: Transistor runs started in
lock; Detector threshold in the loop's setup). Cycle 0 of each run waits until the ring's period lies within 100 ppm
of its settled value after the release. The limit-cycle run lasts the model's pattern and four cycles and gives
dj_pp_ps and the power, the alternation run moves the reference earlier and later on alternate cycles so that every
decision reverses, and the step run moves the reference earlier at its cycle 2 by as much as puts fb 1.2 ps past
the detector's threshold, so that the decisions turn at once and turn back inside the run. model_error_pct is the
largest difference of that recovery from the model's, run from the same state with the oscillator fit's fine LSB,
in percent of the transistors' largest excursion (design note: Step run that the model can fail). Every run counts the
oscillator edges in each reference cycle against N and counts one error more when its mean frequency over its whole
reference cycles is more than 0.1 percent off N times the reference (design note: Count errors below one edge), and
the runs' reversals are pooled for wrong_corrections. The
settling run has a behavioural oscillator and divider on the loop deck's lock code and the transistor front end and
detector, and starts 16 fine LSBs below lock with fb 150 ps late, outside the lock detector's span. The decks run at
2.5 ps at tt and ss and at 1.6 ps at ff, where ngspice stops on the time step at larger steps (design note: Loop
decks at ff stop on the time step). The alternation run has 10 cycles and the settling run 334, with 64 cycles in the acquisition gear before the shift.

The transistors run at the lock-code fraction that a reference period moved by at most 0.0015 percent reaches, the
nearest point of the 1/16 grid, because that move shifts the lock code by only about 1/32 LSB and cannot reach the
model's worst fraction (design note: Transistor run off the model's worst grid fraction). The bench prints the
model's worst DJ over 64 fractions of the loop deck's own figures beside dj_pp_ps (2.428, 2.644 and 2.371 ps at tt, ss and
ff in the run above).

### CI time

The clean-clone `.ci/run` of commit 9187431 with an empty HOME took 73 minutes 5 seconds (08:59:10 to 10:12:15) on
this 8-core machine with nothing else running, and ended SIGNOFF OPEN with exit 0; the spec group took 4,273 s and the
benches 31,899 CPU s. Its netlists and benches are those of a844731, whose run (78 minutes 27 seconds) shared the
machine with other work in its second half. The estimate of about 53 minutes for a free machine that was made after
that run was wrong: the limit-cycle runs cost about a third more CPU for the same points than in the run of 24ef750
(1,288 CPU s against 961 at tt, 2,390 against 1,825 at ss), with no other work beside them. The run is over the 50 minutes allowed, so `ci_time`
stays in `signoff/pending`.

| bench | tt CPU s | ss CPU s | ff CPU s | time points, tt, ss, ff |
|---|---|---|---|---|
| dco | 1,959 | 1,731 | 2,203 | 53,106, 53,062, 56,554 |
| model | 2,433 | 2,225 | 2,798 | 136,086, 132,191, 176,337 |
| loop | 5,147 | 5,979 | 7,325 | 618,503, 581,191, 872,884 |
| logic | 99 (no corner) | | | |

The run of 24ef750, with the same decks and the dco bench's kick deck but without the step run of a844731, took 53
minutes 8 seconds and 23,682 CPU s (dco 1,511, 1,270 and 1,631; model 1,823, 1,604 and 2,088; loop 3,740, 4,430 and
5,500). The tables with the loop bench's parts are in the design note on CI run time.

### What stays open

Everything not met or not built stands in `signoff/pending` with its reason, and CI prints it. The main open items:

- dj_carry_3sigma, dj_carry at three sigma of every boundary kind and N = 13 to 16: the coarse MSB's carry error of
  -5.6 to +8.4 LSB at three sigma, dithered a cnt slot at a time and with the code lines' kick, costs up to 12.42, 11.34
  and 12.58 ps at tt, ss and ff, the worst over N = 13 to 16 being the coarse MSB at N = 15, in the model (clean-clone runs of a844731 and 9187431;
  design note: Coarse carry).
- fine_carry_min_3sigma and fine_carry_max_3sigma at three sigma of the 8 seeds, and fine_carry_min on the worst seed,
  which failed at tt and ff once the code buffers moved after the oscillator in the decks and redrew the seeds. Fine
  legs that meet all four in the dco bench raise the fine LSB at the loop's lock code and are not taken yet (design
  note: DCO fine code at the f5 carry, Mending the worst seed).
- CI time: the clean-clone run of 9187431 took 73 minutes on a free machine, over the 50. The 18,000 CPU s that
  leave room for the phase generator, the flow and the faults are not reached; the ff loop decks keep 1.6 ps (design note: Loop decks at ff stop on the time step).
- The phase generator's rows, the logic's flow rows, the doubled wire loads, the datasheet and the four faults.
- The every-code sweep over 32 seeds (seed 1 recorded with the 8-fin coarse unit, worst code 1.604 degrees) and the
  crossings, whose dco decks ran before the coarse unit grew to 9 fins, with the model bench at the ss and -40 °C
  crossing.

### Earlier loop runs

The first loop's benches, which the loop bench on the whole logic replaced, are recorded in the design notes on CI run
time and on the first loop; the whole loop on transistors from presets until lock (3,036 s of CPU time at tt,
commit 7252bc6, lock at reference cycle 70) ran on the first loop's logic and is not rebuilt on nenfold_logic
(pending `loop_whole_run`).

## Tools and use

Needed on the path: `signoff`, the sign-off command installed on the machine (not part of this repository), ngspice 45 with the BSIM-CMG OSDI model of the ASAP7
kit under `$PDK_ROOT`, Verilator (through ngspice's `vlnggen`), Icarus Verilog, Yosys with its built-in
`read_slang`, GNU make and Python 3.11 with numpy, matplotlib, pytest and cocotb 2.0.1. `signoff run signoff/nenfold.toml` ends in one verdict line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Set up, then run the loop bench at the typical corner:

```
make setup
make loop CORNER=tt
```

`make test` builds the co-simulation library, runs the logic tests and the Python tests, runs `signoff run` whole
and prints `signoff/pending`. It is what `.ci/run` calls.

| target | what it runs |
|---|---|
| `make loop CORNER=c` | the loop bench: oscillator fit, lock code on the loop deck, settling run, limit-cycle, alternation and step runs on transistors with the whole logic co-simulated, started in the model's limit cycle, and the model from the same states |
| `make dco CORNER=c` | oscillator bench: range, band overlap, spacing over 8 seeds, node lags, start from the latched state |
| `make divider CORNER=c` | divider bench: edges per divider period at N = 13 to 16, speed limits |
| `make saff CORNER=c` | detector bench: metastability window of the SAFF and retime capture, then the flip from each side and the hysteresis in the loop's own setup (benches/saff_loop.py) |
| `make phasegen CORNER=c` | phase-generator bench: quadrature and duty before trim, detector sign |
| `make model CORNER=c` | model bench: block figures at the corner, then lock time, random jitter, bandwidths and DJ from the loop model |
| `make logic` | self-checking cocotb bench of the whole logic around the model, and the reset test |
| `make logic-test` | Icarus tests of each logic module, with planted bugs |
| `make crossings` | each block's shortest bench at the supply, temperature and passive crossings (recorded, not in CI) |
| `make dco-sweep` | every code of the band near 5 GHz over 32 mismatch seeds at tt (recorded, not in CI) |
| `make plots` | tuning curves and lock transient PNGs in doc/ |

CORNER is tt, ss or ff, as defined in `signoff/nenfold.limits.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a SPICE subcircuit with the reason for every size beside the device |
| benches/ | ngspice decks and the Python scripts that run them and print figures |
| rtl/ | loop logic in SystemVerilog |
| nenfold/ | Python: deck assembly, measurements, the slot pool of ngspice runs, the register map |
| nenfold/model/ | the edge-by-edge loop model |
| tests/ | pytest tests of every measurement and of the model, Icarus tests of the logic, the logic bench's cases |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, plots |
