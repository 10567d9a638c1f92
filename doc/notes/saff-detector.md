# Bang-bang detector path

The reference clock enters refbuf, which gives ref with about 15 ps edges. ref is the data input of the SAFF and also clocks the retime flop and the logic. The SAFF is clocked by fb. Its q is high when ref is already high at the fb rising edge (fb is late, so the DCO must speed up) and low when ref is still low. The retime flop captures q on the falling ref edge, half a reference period after the decision, and the logic samples the retimed value on the next rising ref edge.

All three files are leaf cells. None of them is a parent.

| subcircuit | ports | transistors |
|---|---|---|
| refbuf | in ref vdd vss | 4 |
| saff | clk d q qb vdd vss | 47 |
| retime | clk d q vdd vss | 24 |

In the loop, saff takes clk = fb (from fbbuf) and d = ref, and retime takes clk = ref and d = the SAFF's q.

## SAFF

The core is a StrongARM latch (tail and input pair of 4 fins, cross-coupled pairs of 2, precharge devices of 1) followed by an SR latch of NAND gates. Four additions were needed before the decision curve was clean and its flip stayed near the crossing of fb and ref in the loop. Each has its own note.

- Both pair inputs are split from ref alone. A 2-fin inverter on ref drives a 4-fin inverter into one pair gate and a 2-fin pass gate into the other, and a weak cross-coupled pair pulls their crossings together. The second input used to come from refb, which runs ahead of the more heavily loaded ref, and the flip followed that skew (design note: Detector threshold in the loop's setup).
- A clock buffer of two inverters (4 and 8 fins) delays the latch's aperture by about the split's delay, so the decision flips within a fraction of a ps of the ref edge instead of several ps before it (design note: SAFF decision flipped 10 ps before the ref edge). It also keeps the latch's kickback off fb.
- Two weak pull-downs on the input pair drains, switched by the clock delayed through two inverters, stop a ref edge inside the aperture from freezing the latch half decided (design note: SAFF latch froze half decided).
- Each latch node drives one small inverter rather than the SR latch, so the decision does not depend on the previous one (design note: SAFF decision depended on the previous one).

The fb pin carries the 8 fins of gate of the clock buffer's first stage. ref carries the 2-fin inverter of the split, as it carried the first delaying inverter before.

## Retime flop

The retime flop is a static transmission-gate master-slave flop with clocked keepers and its own two-inverter clock buffer. The master is transparent while clk is high, so q moves only on the falling edge. It has 1.6 ns of slack, so every device is a single-fin rvt device except the output inverter (2 fins), which drives 1 fF of wire and the logic's input.

## Reference buffer

A 2-fin inverter takes the input, and a 4-fin inverter drives ref into the SAFF input, the retime clock, the logic clock pin, the comparator's clock buffer and 1.5 fF of wire. refbuf also gave ref's complement to the SAFF's second input, through a pass gate and a weak cross-coupled pair. Once the SAFF split both of its pair inputs from ref, that path only drove a dummy stage, so it was removed with the dummy.

## Testbenches

`CORNER=tt python3 benches/saff.py` (`make saff`) runs both benches from the project root, the alternating bench first.
`benches/saff_loop.py` runs the loop-setup bench alone, and the model bench and the loop bench run it at the loop decks'
maximum step to give the model its detector.

### Alternating bench

- The reference is an ideal PWL with 20 ps edges into a kit INVx1 (the on-chip clock buffer), then refbuf.
- fb is an ideal PWL through a kit INVx1 and fbbuf, with 1.5 fF of wire on the SAFF clock. It is high for 200 ps, one DCO period at 5 GHz, as the divider's output pulse is. A decision must come while fb is high, because precharge starts when fb falls.
- ref also drives the phase-error detector's comparator clock buffer (cmpbuf), loaded by the comparator itself, as in the loop.
- The retimed decision carries 1 fF and a kit INVx1, whose output feeds a kit DFFHQNx1 clocked by ref as the logic's sampler.
- Each reference cycle carries one fb edge at its own offset dt = t_fb - t_ref_rise, both taken at half supply on the SAFF's own pins. Offsets alternate between early and late so that q toggles and its delay can be read.
- A coarse transient covers the fixed offsets -20, -5, -2, -1, -0.5, -0.2, 0, 0.2, 0.5, 1, 2, 5 and 20 ps. Up to three fine transients follow, each centred on the flip found so far, until the nearest early and late points are within 0.05 ps. Every transient runs at a 1 ps maximum step.

The path skew between the two sources is measured in the first transient and removed from the later ones. Offsets are always taken from the waveforms, never from the PWL. The ref load here (a kit flop's clock pin) is lighter than the loop's, so its flip is not the loop's. The model takes its detector from the loop-setup bench.

| figure | definition |
|---|---|
| saff_alternating_offset_ps | dt at which the decision flips, halfway between the nearest early and late points |
| saff_alternating_offset_resolution_ps | gap between those two points |
| saff_resolve_ps | fastest delay from the fb edge to a latch node falling below 10% of supply |
| saff_late_span_ps | width of dt around the flip over which that delay exceeds the fastest by more than 10 ps |
| saff_window_ps | width of dt over which the decision has the wrong sign or is late, which is the late span joined to the interval between 0 and the offset |
| saff_clk_q_ps | worst delay from the fb edge to q, outside the window |
| retime_ok | 1 when every decision outside the window is held by the retime flop 20 ps before the next rising ref edge and read by the kit sampler after it |
| saff_power_uw, retime_power_uw, refbuf_power_uw | supply power of each block at 312.5 MHz, over whole reference cycles |

The curve of every cycle is printed with its decision, latch delay and retimed value. An undecided cycle (no latch node below 10% while fb is high, 200 ps) is counted and kept out of the flip.

### Loop-setup bench

The deck (benches/saff_loop.sp) holds the detector's part of the loop deck as benches/loop_track.sp wires it.

- fb comes from the transistor divider at N = 16, clocked at 5 GHz through divbuf from a tapbuf on t1 with its 1.5 fF of wire. A trapezoid with the swing and edges of ring node P1 at the lock code at tt (0 to 0.9 of the supply, 36 ps fall and 44 ps rise from 10 to 90 percent) drives the tapbuf. t1 then has 10.4 ps edges at tt, 13.1 ps at ss and 8.6 ps at ff, against 9.4, 12.7 and 7.9 ps on the oscillator bench at the loop's lock codes. fb reaches the SAFF through fbbuf and its 1.5 fF of wire, and cntbuf drives 1 fF.
- ref comes from the kit inverter through refbuf and also clocks the retime flop and the comparator's clock buffer and comparator, with the logic's 1 fF on ref and on the retimed decision.
- Both supplies ramp from zero over 100 ps, because the divider's dynamic nodes have no operating point. Options and step follow the loop decks (trap, KLU), and the maximum step is a parameter, which the model bench and the loop bench set to benches/loop.py's TMAX.

A placement run to 3.6 ns gives the divider's first fb edges and the delay from the reference source to ref at the SAFF. Every later run places its ref edges on those fb edges, which come at the same moments in every run, and reads the offsets back from the waveforms. A coarse ramp from the early side covers -6, -3, -1.8, -1, -0.4, 0.2, 0.8, 1.6, 2.6, 4 and 6 ps. Fine ramps from both sides then run side by side in 0.07 ps steps across its bracket and on past it in growing steps, in case the flip from the late side lies elsewhere. The late side's first ramp starts 3 and 1 ps past the bracket. A side whose flip is not bracketed within 0.1 ps gets another fine ramp, up to three.

Every run starts with one cycle 15 ps on the other side and one 15 ps on its own, so q moves well outside the window, and then holds its own decision until the flip, as in the limit cycle. The logic's view is the retime flop's output 30 ps before the next rising ref edge, and an undecided cycle is counted and kept with whatever the retime flop passed on. A strobe from 25 to 10 ps before each rising ref edge of the ramp stops the run (ngspice's stop when) once the logic would read the other decision. The edges at the SAFF's pins move by up to 0.13 ps with the decisions before them, so the fine ramps are placed by the coarse ramp's median miss.

| figure | definition |
|---|---|
| saff_flip_from_early_ps | middle of the interval between the last down decision and the first up decision that every ramp from the early side leaves open |
| saff_flip_from_late_ps | the same from the late side |
| saff_offset_ps | mean of the two flips |
| saff_hysteresis_ps | the flip from the early side less the flip from the late side |
| resolution_early_ps, resolution_late_ps | width of each side's interval, at most 0.1 ps |
| window_ps | the late span (resolve time drawn straight between the outermost late cycle and its prompt neighbour) joined to the interval from 0 to each flip |
| clk_q_ps, retime_clk_q_ps | worst delay from the fb edge to q outside the window, and from the falling ref edge to the retimed decision |
| undecided, cycles, time_points, cpu_s | cycles with no latch node below 10% within 200 ps, cycles read, and the runs' time points and ngspice analysis time |

`benches/saff.py` prints the figures of this bench other than the four named ones as saff_loop_*, and the bench alone prints them as saff_*. The run writes its figures to detector.json in its run folder.

## Results

Schematic with estimated wire loads, no mismatch (mismatch = 0).

### Loop-setup bench

1.5 ps maximum step (benches/loop.py's TMAX). Runs: `CORNER=c python3 benches/saff_loop.py` at commit 1c52c2a, run folders build/runs/c/saff_loop. The same figures came out of `benches/saff.py` at commit 184f016 (run folders build/runs/c/saff/loop), where the runs took 213, 172 and 222 CPU s.

| figure | tt | ss | ff |
|---|---|---|---|
| saff_flip_from_early_ps | -0.516 | -0.628 | -0.299 |
| saff_flip_from_late_ps | -0.541 | -0.605 | -0.266 |
| saff_offset_ps | -0.529 | -0.616 | -0.283 |
| saff_hysteresis_ps | 0.024 | -0.023 | -0.032 |
| resolution, early and late (ps) | 0.071, 0.069 | 0.068, 0.067 | 0.075, 0.077 |
| window (ps) | 2.26 | 4.89 | 0.96 |
| clock to q (ps) | 40.6 | 54.8 | 31.3 |
| retime clock to q (ps) | 47.1 | 66.1 | 34.1 |
| ref edge, 10 to 90% (ps) | 17.8 | 26.8 | 12.6 |
| fb edge at the SAFF, 10 to 90% (ps) | 14.6 | 21.6 | 10.6 |
| undecided cycles, cycles read | 0, 25 | 0, 24 | 0, 26 |
| time points | 53,752 | 51,417 | 62,184 |
| CPU s | 176 | 181 | 256 |

The hysteresis is within the resolution at every corner. Before the SAFF took its inputs from ref alone, the same bench put the flips at -1.77 ps at tt, -2.95 ps at ss and -0.73 ps at ff (design note: Detector threshold in the loop's setup).

### Alternating bench

Runs: `CORNER=c python3 benches/saff.py` at commit 184f016, run folders build/runs/c/saff.

| figure | tt | ss | ff |
|---|---|---|---|
| saff_alternating_offset_ps | -1.28 | -1.83 | -0.76 |
| saff_alternating_offset_resolution_ps | 0.03 | 0.02 | 0.03 |
| saff_window_ps | 2.7 | 5.5 | 1.3 |
| saff_late_span_ps | 1.7 | 4.5 | 0.64 |
| saff_resolve_ps | 21.6 | 28.8 | 16.8 |
| saff_clk_q_ps | 45.3 | 58.8 | 36.0 |
| retime_clk_q_ps | 49.4 | 69.5 | 35.8 |
| retime_ok | 1 | 1 | 1 |
| saff_power_uw | 1.42 | 1.36 | 1.69 |
| retime_power_uw | 0.40 | 0.38 | 0.47 |
| refbuf_power_uw | 0.69 | 0.62 | 0.83 |
| ref edge, 10 to 90% (ps) | 15.9 | 23.5 | 11.6 |
| fb edge at the SAFF, 10 to 90% (ps) | 15.3 | 22.4 | 11.2 |
| transients, time points | 3, 208,337 | 4, 286,325 | 3, 208,271 |
| CPU s, both benches | 596 | 696 | 555 |

The flip here lies 0.75 ps (tt), 1.22 ps (ss) and 0.48 ps (ff) below the loop setup's. ref's lighter load gives it a faster edge, so the split's first inverter answers sooner; ramps on a prototype of the loop-setup deck with this bench's ref load put the flip between -1.39 and -0.39 ps at tt. With the earlier SAFF the alternating bench gave -0.44, -0.97 and 0.08 ps and windows of 2.1, 4.0 and 0.54 ps (commit deec281). The clock buffer and the split add about 0.6 µW to the SAFF's power and 6 to 10 ps to its clock-to-q. No cycle was undecided.

## Not yet run

- Mismatch seeds. The offset under mismatch is not measured.
- The crossings (ss cold, ff hot at low supply) and doubled wire loads on the present SAFF.
