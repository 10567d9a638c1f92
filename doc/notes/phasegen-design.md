# Phase generator and phase-error detector

The phase generator takes the first-stage outputs t0, t2, t4 and t6 of the ring (P0, P2, P4 and P6 after tapbuf) and delivers ck0, ck90, ck180 and ck270 to the serializer. Each phase has its own buffer and a 6-bit switched-capacitor trim. The phase-error detector compares the rising-edge spacings of the delivered clocks and gives the logic one decision per logic-clock cycle, from which the logic sets the three trims.

Leaves and parents:

| file | subcircuit | kind | transistors |
|---|---|---|---|
| phbuf.sp | phbuf | leaf | 6 |
| trimcap.sp | trimcap | leaf | 6 |
| serload.sp | serload | leaf (two kit flops) | 48 in the kit flops |
| phdet_tg.sp | phdet_tg | leaf | 2 |
| phdet_pulse.sp | phdet_pulse | leaf | 10 |
| phdet_dec.sp | phdet_dec | leaf | 76 |
| phdet_comp.sp | phdet_comp | leaf | 27 |
| cmpbuf.sp | cmpbuf | leaf (comparator clock buffer) | 4 |
| phasegen.sp | phasegen | parent | 48 |
| phdet.sp | phdet | parent | 211 |

## Ports

| subcircuit | ports |
|---|---|
| phasegen | t0 t2 t4 t6 ck0 ck90 ck180 ck270 a0..a5 b0..b5 c0..c5 vdd vss |
| phdet | ck0 ck90 ck180 ck270 s0 s1 chop clk dec vdd vss |
| serload | ck vdd vss |
| phbuf | in out tap vdd vss |
| trimcap | node d0 d1 d2 d3 d4 d5 vss |

a, b and c are the true trim codes of ck90, ck180 and ck270 (bit 0 is the LSB). A higher code adds load and delays the phase. clk is the 312.5 MHz logic clock.

## Phase generator

Each phbuf is three inverters, of 2/2, 4/5 and 9/11 fins (nFET/pFET). The first is the same 2-fin inverter that loads every other ring phase, so the ring sees equal loads. The trim bank hangs on the node between the second and third inverters. The unequal sizes of the other two centre the duty cycle at every corner (phasegen-duty-ss.md). tapbuf and phbuf invert four times in all, so ck follows its ring phase.

- trimcap is a binary bank of ideal capacitors, each switched to vss by an nFET whose fin count follows the bit weight (1 to 32).
- The capacitors (0.155 to 2.866 fF, times cscale) are sized so that the switched step C·C/(C+Cp) is binary. Cp is the 0.15 fF wire on the bottom plate plus 0.011 fF of off-state drain capacitance per fin. In the lower bits Cp is close to C.
- ck0 carries the same bank with its code tied to 32, so each trimmed phase can move 32 steps earlier and 31 later than ck0.

The serializer load on each phase is two kit DFFHQNx1 flops, which toggle on their own output, a 2.82 fF capacitor for six more clock pins, and 1.5 fF of wire. The bench measures the six pins as charge over swing through a kit INVx2 driver. An ideal source directly on the pins made ngspice take steps below 1 fs for the first 100 ps.

## Phase-error detector

The detector has four pulse channels, one for each interval I_k from the rising edge of ck_k to that of ck_k+1 (ck0, ck90, ck180, ck270 are k = 0 to 3). Each channel forms early AND NOT late with 4-fin gates, so only rising edges set the pulse and duty errors do not enter. It then averages the inverted pulse, near 0.53 V, in a three-section RC filter (10k/30f, 20k/15f and 35k, scaled by rscale and cscale). The last section ends in a 10 fF capacitor at the comparator input, behind the select gate.

The select k = 2·s1 + s0 puts channel k+1 on the comparator's inp and channel k on inn, so dec compares I_k with I_k+1 and tells whether ck_k+1 is late:

| s1 s0 | compares | trims |
|---|---|---|
| 00 | I0 with I1 | ck90 (a) |
| 01 | I1 with I2 | ck180 (b) |
| 10 | I2 with I3 | ck270 (c) |
| 11 | I3 with I0 | ck0, no trim |

With chop high the two selected channels swap intervals at their inputs, through transmission gates. The comparator then sees its inputs swapped, and the offsets of the two channels, their filters and the comparator all change sign. The mean of the codes found in the two chop states is free of them. Every phase drives exactly one early and one late channel input through an open gate in every select and chop state, so the detector loads the four phases alike. In the bench the spacings stay within 0.03 degrees when the select changes.

The comparator is a StrongARM latch with a 32-fin input pair, whose outputs drive one inverter each and then a NOR SR latch. dec is high when the middle phase of the selected pair is late and chop is low. With chop high its meaning is inverted. dec changes within 50 ps of the rising clk edge and holds until the same time after the next one, so the logic samples it at the next rising edge.

## Trim procedure

The logic sets the trims in this order: ck180 (select 01), ck90 (select 00), ck270 (select 10). The other two trims hold their codes during a search, and all three start at 32.

1. For each trim, run a binary search with chop low and again with chop high. A search starts from code 0 and tries each bit from 5 down to 0. The trial bit is kept unless the phase is late, where late is dec XOR chop.
2. Set the trim to the mean of the two codes, rounded up: (c0 + c1 + 1) >> 1.
3. After all three, take moves = (a − 32) + (c − 32), add (moves + 1) >> 1 to a and to c, add moves to b, and limit each code to 0 to 63.

Step 3 is needed because one pass of searches does not converge. The detector only balances adjacent intervals. After ck180, ck90 and ck270 are each centred on their neighbours in turn, ck90 and ck270 are left late by q and ck180 by 2q, where q is minus half the sum of the ck90 and ck270 moves. Step 3 takes this off from the codes alone, without further decisions. It relies on the three trims having the same step.

Timing for the logic:

- The comparison that a decision uses must come at least two logic-clock cycles after a change of select or chop, or after a trial of bits 5 to 3.
- After a trial of bits 2 to 0, one cycle is enough. The filter's slow pole is about 2 ns, so one cycle leaves about 9 percent of a step, at most 0.4 trim steps for these bits.

## Testbench

`CORNER=tt python3 benches/phasegen.py` runs from the project root.

- The four ring phases are ideal 5 GHz PWL sources with 20 ps edges, each into tapbuf and 1.5 fF of wire. The logic clock is an ideal pulse into a kit INVx2. Trim, select and chop lines come from kit INVx1 inverters, and dec drives 1 fF and a kit INVx1.
- Each phase is loaded by serload. The detector is always connected.
- The kit cells are copied from the kit's netlist into the run folder with M cards renamed to N, because ngspice binds the OSDI BSIM-CMG model to N cards only.
- Every device draws delvtrand from 25 mV/sqrt(nfin), with seeds 1 to 8. Figures over seeds are the larger of the worst seed and the mean plus three sigma (for duty_min_pct, the smaller of the worst and the mean minus three sigma).

A nominal run (no mismatch) first sets codes 0 and 63 to measure the trim step. It then plants ±1 degree of skew on ck90 and on ck270, and ±4 percent of duty error on ck90 against a skew of the other sign, and reads dec in both chop states.

Each seed then runs one transient in which the untrimmed spacings are measured with all codes at 32, and the trim procedure runs on the transistor detector. ngspice stops after each decision and its control script sets the next trial, as the logic would. The bench redoes every search from the logged decisions and stops if a code set in the run differs. The spacings are measured again after step 2 (searched) and after step 3 (trimmed).

## Results

Schematic with estimated wire loads, ngspice trap with a 2 ps maximum step, run with `CORNER=tt python3 benches/phasegen.py` and the same at ff (run folders build/runs/tt/phasegen and build/runs/ff/phasegen). The tt column came in with commit 7252bc6 and the ff column with commit efa657f, and they were run on the decks of those commits. Both predate the phbuf sizes of commit bf85b04 and the comparator clock buffer that joined phdet in commit deec281.

| figure | tt | ff | limit |
|---|---|---|---|
| quad_error_untrimmed_deg | 5.17 | 3.37 | 4 (stretch) |
| quad_error_searched_deg (after step 2) | 1.98 | 1.74 | |
| quad_error_trimmed_deg (after step 3) | 1.11 | 1.50 | 3 |
| duty_min_pct | 48.70 | 49.12 | 46 |
| duty_max_pct | 52.28 | 51.39 | 54 |
| trim_lsb_deg | 0.428 | 0.240 | |
| widest pair of chopped codes | 18 | 24 | |
| searches ending at code 0 or 63 | 0 | 0 | |
| phasegen_power_mw | 0.140 | 0.155 | |
| phdet_power_mw | 0.077 | 0.095 | |
| phdet_clk_to_dec_ps | 47.8 | 35.7 | |
| six_clock_pins_ff | 2.82 | 3.03 | |
| planted_wrong_decisions | 0 of 12 | 0 of 12 | |
| bench_time_s | 2620 | 2935 | |

serload keeps the 2.82 fF measured at tt at every corner, so the six pins are 7 percent light at ff.

Per seed at tt:

| seed | untrimmed | searched | trimmed | ck180 chop 0/1 | ck90 chop 0/1 | ck270 chop 0/1 | corrected a b c |
|---|---|---|---|---|---|---|---|
| 1 | 2.45 | 1.18 | 0.74 | 34/25 | 45/27 | 39/31 | 40 37 39 |
| 2 | 3.85 | 0.62 | 0.44 | 18/34 | 28/41 | 19/37 | 35 25 28 |
| 3 | 3.97 | 0.67 | 0.76 | 16/31 | 24/39 | 29/41 | 34 27 37 |
| 4 | 2.32 | 1.36 | 0.51 | 28/33 | 28/31 | 26/34 | 28 27 28 |
| 5 | 2.45 | 1.11 | 0.67 | 36/25 | 33/29 | 39/33 | 33 34 38 |
| 6 | 2.54 | 0.23 | 0.89 | 28/38 | 26/32 | 35/43 | 31 37 41 |
| 7 | 2.64 | 0.61 | 0.61 | 41/34 | 36/30 | 35/27 | 33 38 31 |
| 8 | 1.51 | 1.02 | 0.48 | 38/26 | 32/29 | 31/30 | 30 30 30 |

At tt the untrimmed error misses the stretch row on the mean plus three sigma (5.17 degrees), although no seed exceeds 4 degrees. At ff it meets the row. The trimmed error meets its row with a margin of almost 2 degrees. The two chopped codes of one trim differ by at most 18, so no search came near a code limit at tt. Step 3 made seeds 3 and 6 worse than step 2 alone and left seed 7 unchanged. It passes the uncancelled detector errors of the ck90 and ck270 searches on to all three codes, but it removes the larger one-pass residual on the other five seeds.

The phase generator draws 0.14 mW from its supply at 5 GHz, which includes charging the serializer clock pins. The kit flops' own supply is not counted.

## Not done

- The crossings of the specification's ranges and the doubled wire load have not been run.
- The trim procedure has been run only by the bench's control script, not by the logic.
- Random jitter of the phase generator (budget 0.5 ps) has not been estimated.
