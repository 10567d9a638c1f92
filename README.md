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
| code buffers | codebuf | 4 each, 18 in the loop | true and complement lines for band, coarse, fine and reset |
| bias | bias | 6 | stacked pFET diode over a resistor for the header gate; one operating point, no start-up circuit |
| divider | div23, divext, divider | 134 | four TSPC 2/3 cells, the last bypassed for N = 13 to 15 |
| divider buffers | divbuf, fbbuf, cntbuf | 4 each | t1 into the divider, fb into the SAFF, the second cell into the counter |
| detector path | refbuf, saff, retime | 12, 41, 24 | reference buffer, StrongARM bang-bang detector, falling-edge retime flop |
| phase generator | phbuf, trimcap, phasegen | 48 | four phase buffers with 6-bit switched-load trim on ck90, ck180 and ck270 |
| phase-error detector | phdet_pulse, phdet_tg, phdet_dec, phdet_comp, cmpbuf, phdet | 211 | rising-edge pulses, RC averages, select and chop, StrongARM comparator with its own clock buffer on ref |
| serializer load | serload | 48 (kit flops) | two kit flip-flops, six more clock pins as a capacitor, wire |
| loop logic | rtl/regs.sv, sequencer.sv, freq_search.sv, freq_counter.sv, pi_filter.sv, lock_detect.sv, quad_cal.sv, nenfold_logic.sv | about 3,450 Yosys cells | registers, start-up sequencer, band and coarse search, frequency counter, PI filter with gears and delta-sigma modulator, lock detector, quadrature calibration; co-simulated through d_cosim |

## Results

Every figure below comes from the schematic (hand-written netlists with estimated wire loads, no layout) and was
printed by `signoff run signoff/nenfold.toml` in `.ci/run` on a clean clone of commit d4078a4 with an empty HOME
(run folders build/signoff/nenfold/spec/dco/CORNER and build/signoff/nenfold/spec/loop/CORNER). Power at ss and ff is
printed for reference; the row holds at tt. That run ended SIGNOFF FAIL on limit_cycle_dj at ss alone, every
other failing row being pending; the row has stood in `signoff/pending` since. The dco bench's scheduling changed
after that run (all runs at once, niceness 10), which changes no deck or figure and has not been through `.ci/run`.

| row | figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|---|
| dco_range_low | dco.f_low_ghz | 1.91 | 1.13 | 3.23 | max 4.0 GHz | schematic, dco bench |
| dco_range_high | dco.f_high_ghz | 8.14 | 5.38 | 11.84 | min 5.0 GHz | schematic, dco bench |
| band_overlap | dco.band_overlap_pct | 38.5 | 33.9 | 44.6 | min 25 % | schematic, dco bench |
| phase_spacing | dco.spacing_error_deg | 2.21 | 2.19 | 2.04 | max 4 deg | schematic, dco bench, 8 seeds |
| dco_latch_start (own) | dco.latch_start_ok | 1 | 1 | 1 | min 1 | schematic, dco bench |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | min 1 | settling run |
| lock_count | loop.count_errors | 0 | 0 | 0 | max 0 | transistor run and divider at N = 13 to 16 |
| lock_correction | loop.wrong_corrections | 0 (5 judged) | 0 (2 judged) | 0 (3 judged) | max 0 | transistor run |
| limit_cycle_dj | loop.dj_pp_ps | 7.47 | **9.05** | 5.44 | max 8 ps | transistor run, 8 cycles before the step; pending |
| power | loop.power_mw | 7.84 | (5.33) | (12.58) | max 30 mW at tt | transistor run, IP supply, logic excluded |

The settling run has a behavioural oscillator and divider fitted at the corner to the transistor oscillator as the
loop deck loads it (lock code and gain per fine and coarse step), with the transistor refbuf, fbbuf, SAFF and retime
flop and the co-simulated logic. It starts two fine LSBs below the lock code with fb 30 ps late, and lock asserts at
reference cycle 72 at every corner and holds to cycle 120. The transistor run has every block on transistors and
the logic co-simulated. It starts with no phase error from the mean fine code over the last 32 cycles of the
settling run, runs 11 reference cycles and moves the reference 16 ps later at cycle 8. DJ and power are taken
over the 8 cycles before the step, and the corrections are judged over the whole run. The loop bench names the run behind each figure in its output.

In that run the whole of `.ci/run` took 104 minutes on this 8-core machine; the six bench runs (dco and loop
at three corners) start side by side. The loop bench printed 4,799, 4,585 and 5,082 s at tt, ss and ff, and the dco bench 6,003, 5,803 and 6,222 s.
The project's CI stops a run after 7,200 s, and the run of 53c6449 (130 minutes here) was stopped there. The
changes since, and what each saved, are in the design note on CI run time.

Rows not met or not built yet stand in `signoff/pending` with their reasons: limit_cycle_dj, which went over 8 ps at
ss when the loop decks moved from a 0.9 ps to a 1.5 ps step (design note: Limit-cycle DJ moves with the loop decks'
step), the phase-generator rows (its bench is
not a signoff bench yet), the model rows, the logic bench and flow rows, model_agreement, and the cells and faults
not built yet.

### Loop run time

The whole loop on transistors (`make loop CORNER=tt`, every block on transistors and the logic co-simulated, from
two fine LSBs below the lock code with fb 30 ps early until the lock flag had held 32 cycles) was run once at
commit 7252bc6, outside CI. It locked at reference cycle 70 with no count error and no wrong correction, 2.99 ps of
peak-to-peak TIE over its last 12 cycles and 7.84 mW, and took 3,036 s of CPU time (438,053 time points) for about
125 reference cycles. That was over the 30 minutes a corner that the bench time-out gave then, so CI uses the two runs above.
That
commit placed its reference from an alignment run in which the logic was not yet held in reset (fixed in a502107),
which moved only the starting phase error.

| run at tt (commit a502107) | CPU time | time points |
|---|---|---|
| settling run, 120 reference cycles | 78 s | 430,265 |
| transistor run, about 31 reference cycles | 829 s | 109,465 |
| loop bench in all, with the fit and the divider at four ratios | 2,293 s (eight runs sharing 8 cores) | |

| run at tt (benches of commit 5651fa8 with the earlier full-length alignment run, outside CI; a CI run shared the machine for most of the transistor run) | CPU time | time points |
|---|---|---|
| alignment run, 13.3 ns at a 1.5 ps step | 693 s | 8,926 |
| settling run, 120 reference cycles | 534 s | 258,618 |
| transistor run, 11 reference cycles | 2,686 s | 29,360 |
| loop bench in all, wall clock | 4,756 s | |

That run locked at reference cycle 72 and gave no count error, no wrong correction (4 judged), 5.72 ps of DJ and
7.84 mW. The transistor runs of the CI run above took 2,558, 2,455 and 2,737 s of CPU time at tt, ss and ff.

The same 2,686-point oscillator deck cost 20 to 26 ms of CPU time a point in the session of commit f0cb683 and 51 to
54 ms in that of 5651fa8, so the machine's speed varies from day to day by a factor of about two. This explains part
of the seven-fold rise in the cost of a transistor-run time point from a502107 to 200938d, and the rest has not been
looked into.

## Tools and use

Needed on the path: `signoff` (the project's sign-off command), ngspice 45 with the BSIM-CMG OSDI model of the ASAP7
kit under `$PDK_ROOT`, Verilator (through ngspice's `vlnggen`), Icarus Verilog, GNU make and Python 3.11 with numpy,
matplotlib and pytest. `signoff run signoff/nenfold.toml` ends in one verdict line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Set up, then run the whole loop on transistors at the typical corner:

```
make setup
make loop CORNER=tt
```

`make test` builds the co-simulation library, runs the logic tests and the Python tests, runs `signoff run` whole
and prints `signoff/pending`. It is what `.ci/run` calls.

| target | what it runs |
|---|---|
| `make loop CORNER=c` | the whole loop on transistors from preset codes until lock has held 32 cycles (recorded, not in CI) |
| `make loop-ci CORNER=c` | the loop bench as CI runs it: settling run and transistor run |
| `make dco CORNER=c` | oscillator bench: range, band overlap, spacing over 8 seeds, node lags, start from the latched state |
| `make divider CORNER=c` | divider bench: edges per divider period at N = 13 to 16, speed limits |
| `make saff CORNER=c` | detector bench: offset and metastability window of the SAFF, retime capture |
| `make phasegen CORNER=c` | phase-generator bench: quadrature and duty before trim, detector sign |
| `make logic-test` | Icarus tests of the loop logic |
| `make plots` | tuning curves and lock transient PNGs in doc/ |

CORNER is tt, ss or ff, as defined in `signoff/nenfold.limits.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a SPICE subcircuit with the reason for every size beside the device |
| benches/ | ngspice decks and the Python scripts that run them and print figures |
| rtl/ | loop logic in SystemVerilog |
| nenfold/ | Python: deck assembly, measurements |
| tests/ | pytest tests of every measurement, Icarus tests of the logic |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, plots |
