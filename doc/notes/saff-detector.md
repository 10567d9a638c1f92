# Bang-bang detector path

The reference clock enters refbuf, which gives ref and its complement refb with about 15 ps edges. ref is the data input of the SAFF and also clocks the retime flop and the logic. The SAFF is clocked by fb. Its q is high when ref is already high at the fb rising edge (fb is late, so the DCO must speed up) and low when ref is still low. The retime flop captures q on the falling ref edge, half a reference period after the decision, and the logic samples the retimed value on the next rising ref edge.

All three files are leaf cells. None of them is a parent.

| subcircuit | ports | transistors |
|---|---|---|
| refbuf | in ref refb vdd vss | 12 |
| saff | clk inp inn q qb vdd vss | 41 |
| retime | clk d q vdd vss | 24 |

In the loop, saff takes clk = fb (from fbbuf), inp = ref and inn = refb, and retime takes clk = ref and d = the SAFF's q.

## SAFF

The core is a StrongARM latch (tail and input pair of 4 fins, cross-coupled pairs of 2, precharge devices of 1) followed by an SR latch of NAND gates. Three additions were needed before the decision curve was clean. Each has its own note.

- Two inverters on each input delay ref and refb by about the latch's aperture, so the decision flips within a fraction of a ps of the ref edge instead of about 10 ps before it (saff-aperture-offset).
- Two weak pull-downs on the input pair drains, switched by the clock delayed through two inverters, stop a ref edge inside the aperture from freezing the latch half decided (saff-frozen-latch).
- Each latch node drives one small inverter rather than the SR latch, so the decision does not depend on the previous one (saff-decision-memory).

The fb clock pin carries 10 fins of gate: the tail (4), the four precharge devices (1 each) and the first clock-delay inverter (2). fbbuf must drive this with edges near those of the bench (table below).

## Retime flop

The retime flop is a static transmission-gate master-slave flop with clocked keepers and its own two-inverter clock buffer. The master is transparent while clk is high, so q moves only on the falling edge. It has 1.6 ns of slack, so every device is a single-fin rvt device except the output inverter (2 fins), which drives 1 fF of wire and the logic's input.

## Reference buffer

An inverter (2 fins) and a pass gate (1 fin) split the input into two phases, and a weak cross-coupled pair pulls their crossings together. A 4-fin inverter drives ref into the SAFF input, the retime clock, the logic clock pin and 1.5 fF of wire. A 1-fin inverter drives refb into the other SAFF input. refb still switches about 2 ps before ref at tt. This skew is part of the measured offset.

## Testbench

`CORNER=tt python3 benches/saff.py` runs the bench from the project root.

- The reference is an ideal PWL with 20 ps edges into a kit INVx1 (the on-chip clock buffer), then refbuf.
- fb is an ideal PWL through a kit INVx1 (the divider's first cell) and fbbuf, with 1.5 fF of wire on the SAFF clock. It is high for 200 ps, one DCO period at 5 GHz, as the divider's output pulse is. A decision must come while fb is high, because precharge starts when fb falls.
- ref also drives the phase-error detector's comparator clock buffer (cmpbuf), loaded by the comparator itself, as in the loop.
- The retimed decision carries 1 fF and a kit INVx1, whose output feeds a kit DFFHQNx1 clocked by ref as the logic's sampler.
- Each reference cycle carries one fb edge at its own offset dt = t_fb - t_ref_rise, both taken at half supply on the SAFF's own pins. Offsets alternate between early and late so that q toggles and its delay can be read.
- A coarse transient covers the fixed offsets -20, -5, -2, -1, -0.5, -0.2, 0, 0.2, 0.5, 1, 2, 5 and 20 ps. Up to three fine transients follow, each centred on the flip found so far, until the nearest early and late points are within 0.05 ps.

The path skew between the two sources is measured in the first transient and removed from the later ones. Offsets are always taken from the waveforms, never from the PWL.

| figure | definition |
|---|---|
| saff_offset_ps | dt at which the decision flips, halfway between the nearest early and late points |
| saff_offset_resolution_ps | gap between those two points |
| saff_resolve_ps | fastest delay from the fb edge to a latch node falling below 10% of supply |
| saff_late_span_ps | width of dt around the flip over which that delay exceeds the fastest by more than 10 ps |
| saff_window_ps | width of dt over which the decision has the wrong sign or is late, which is the late span joined to the interval between 0 and the offset |
| saff_clk_q_ps | worst delay from the fb edge to q, outside the window |
| retime_ok | 1 when every decision outside the window is held by the retime flop 20 ps before the next rising ref edge and read by the kit sampler after it |
| saff_power_uw, retime_power_uw, refbuf_power_uw | supply power of each block at 312.5 MHz, over whole reference cycles |

The curve of every cycle is printed with its decision, latch delay and retimed value. An undecided cycle (no latch node below 10% while fb is high, 200 ps) is counted and kept out of the flip.

## Results

Schematic with estimated wire loads, no mismatch (mismatch = 0), ngspice trap with a 1 ps maximum step. Run: `CORNER=c python3 benches/saff.py` at commit deec281.

| figure | tt | ss | ff |
|---|---|---|---|
| saff_offset_ps | -0.44 | -0.97 | 0.08 |
| saff_offset_resolution_ps | 0.05 | 0.05 | 0.05 |
| saff_window_ps | 2.1 | 4.0 | 0.54 |
| saff_late_span_ps | 2.0 | 3.7 | 0.54 |
| saff_resolve_ps | 14.3 | 20.3 | 11.2 |
| saff_clk_q_ps | 37.2 | 48.6 | 30.4 |
| retime_clk_q_ps | 49.5 | 69.6 | 35.8 |
| retime_ok | 1 | 1 | 1 |
| saff_power_uw | 0.84 | 0.80 | 0.99 |
| retime_power_uw | 0.38 | 0.33 | 0.44 |
| refbuf_power_uw | 0.69 | 0.62 | 0.83 |
| ref edge, 10 to 90% (ps) | 16.2 | 23.8 | 11.8 |
| fb edge at the SAFF, 10 to 90% (ps) | 15.9 | 23.1 | 11.6 |
| transients, time points | 3, 208273 | 2, 130302 | 4, 286233 |
| CPU time (s) | 353 | 215 | 490 |

With the 400 ps fb pulse through kit inverters (commit 505c6bd) the window was 1.7, 4.1 and 0.37 ps. Every decision still comes well inside the 200 ps pulse, and no cycle was undecided.

## Not yet run

- Mismatch seeds. The offset under mismatch is not measured.
- The crossings (ss cold, ff hot at low supply) and doubled wire loads.
