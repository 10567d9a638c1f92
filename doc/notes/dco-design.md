# DCO

The oscillator is a four-stage pseudo-differential ring with interpolative phase tuning. Its nodes are P0 to P7, and P(j) lags P0 by j times 45 degrees. Every node sums a main group of tristate legs driven by P(j+3), a lead group driven by P(j+2), a cross-coupled inverter from P(j+4) and a fixed main leg (indices modulo 8). The weight code moves legs from the main group into the group fed by P(j+2), which shortens the stage delay, so the frequency rises with the coarse and fine codes. Each weight leg is drawn in both groups and exactly one copy is enabled, so the node load and the total drive do not change with the code.

A band bank of switched capacitors on every node sets the band, a lightly starving pFET header feeds the ring supply (vr), and a tap buffer on every node drives the phase outputs t0 to t7.

## Node sizing

Every leg is a two-device stack (enable at the output, input at the rail), which also serves as the stacked pair for flicker noise. The coarse unit is 8 fins, so the fine unit is a quarter fin.

| element | size | reason |
|---|---|---|
| fixed main leg | stacked pair, 240 fins | sets the band width to about 31 percent against 136 fins of weight |
| cross-coupled pair | stacked pair, 80 fins | about a fifth of the node drive, keeps P(j) and P(j+4) complementary |
| c0 to c3 | 8, 16, 32, 64 fins | binary coarse weight |
| f0 | stack of 8 single fins | one fine unit, six rail-side devices shared by both copies |
| f1 | stack of 4 single fins | two fine units, two rail-side devices shared |
| f2 to f4 | 1, 2, 4 fins | 4, 8 and 16 fine units |
| f5 | stack of 4 at 15 fins | about 33.5 fine units, margin at the carry from 31 to 32 |
| reset pair | 16 fins each | needs no strength once reset has opened the supply switch |
| tap buffer | inverter, 16 fins each | mismatch of the taps sets the spacing error |

## Band bank

Every node carries a fixed 104 fF capacitor and seven elements of 49.6 to 129.9 fF, each 17.4 percent larger than the next, switched to ground by an nFET of about one fin a femtofarad. Element k is in while bk is high. The logic's thermometer bit k-1 drives bk through the complement output of a code buffer, so the frequency rises with the band code, as the loop model assumes. An element that is switched out still loads the node a little (see dco-band-bottom-plate.md).

## Supply, bias and reset

The ring supply comes through a 4000-fin pFET switch and a 3000-fin header whose gate is vbp. The two drop about 71 mV at tt (13 mA, 27 mV of it in the switch) and 77 mV at ss (9 mA). The bias cell is a stacked pFET diode with 1.5 kOhm to ground, which puts vbp near 0.17 V at tt and draws about 0.11 mA. The reference branch has a single operating point, so the cell has no start-up circuit. A high pd pulls vbp to vdd and cuts the branch.

Reset (rst high) opens the switch, empties the ring supply and pulls P0 to P3 low and P4 to P7 up through a matched device pair on every node. The bench holds it for 0.7 ns from a latched start, and the ring runs within about 0.3 ns of release at every corner. This is what brings the ring out of the latch that the main legs alone can hold at weight 0 (see dco-latch-reset.md).

## Cells

| file | kind | ports |
|---|---|---|
| dco.sp | parent | rst b1..b7 c0..c3 c0b..c3b f0..f5 f0b..f5b vbp t0..t7 vdd vss |
| dconode.sp | leaf | out main lead cross rstn rstp c0..c3 c0b..c3b f0..f5 f0b..f5b vr vdd vss |
| dcoband.sp | leaf | node b1..b7 vdd vss |
| dcohead.sp | leaf | vbp rst vr vdd vss |
| dcorst.sp | leaf | rst rstb vdd vss |
| tapbuf.sp | leaf | in out vdd vss |
| dummy.sp | leaf | in vdd vss |
| codebuf.sp | leaf | in out outb vdd vss |
| bias.sp | leaf | pd vbp vdd vss |

The tap outputs are inverted, so t(j) follows the complement of P(j) and still lags t0 by j times 45 degrees. One oscillator holds 957 transistors, of which the ring, header and band banks are 939.

## Bench

`CORNER=tt python3 benches/dco.py` drives every code line from an ideal PWL source with 20 ps edges through a code buffer, takes vbp from the bias cell and loads every tap with a dummy. It runs four kinds of transient and one operating point:

- both ends of every band, for the range and the overlap;
- the band that holds 5 GHz nearest its centre, for the lags at weight 0 and full scale (no mismatch), the coarse step, the fine LSB, the carry step and the power just below 5 GHz;
- a ring latched by initial conditions at weight 0, then reset;
- for each of seeds 1 to 8, the 16 coarse codes at fine 0, 31, 32 and 63 in one transient with mismatch on;
- an operating point of two tap buffers tied input to output, which must settle apart to show that two instances draw different offsets.

Each deck runs with a 1.5 ps step limit and is rerun at 1.0 ps and 0.7 ps only after a "Timestep too small" abort. A deck whose operating point fails (seen at ff with mismatch) is rerun from the reset state without one. `nenfold.dcobench.frequencies(codes, folder)` gives the frequency of any list of (band, coarse, fine) codes from one transient at the current corner. `benches/plot_tuning.py` writes doc/dco_tuning_tt.png.

## Results

These figures come from the schematic with `benches/dco.py`, run once at each corner outside signoff (run folders build/runs/tt/dco, ss/dco and ff/dco). Other simulations shared the machine during the runs, so the times are high. A 1 in a yes-or-no row means yes.

| figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency (GHz) | 1.909 | 1.134 | 3.23 |
| highest frequency (GHz) | 8.139 | 5.378 | 11.85 |
| least band overlap (%) | 38.5 | 34.3 | 44.6 |
| spacing error under mismatch (deg) | 2.21 | 2.18 | 2.04 |
| largest lag error, no mismatch (deg) | 0.0571 | 0.119 | 0.0145 |
| coarse step near 5 GHz (%) | 1.51 | 1.78 | 1.59 |
| fine LSB near 5 GHz (%) | 0.0497 | 0.0591 | 0.0517 |
| step from fine 31 to 32 (LSB) | 1.85 | 2.02 | 1.6 |
| smallest such step under mismatch (LSB) | 1.02 | 1.27 | 0.596 |
| frequency rises with weight, every seed | 1 | 1 | 1 |
| power just below 5 GHz (mW) | 7.25 | 4.92 | 11.8 |
| start from the latched ring | 1 | 1 | 1 |
| band used near 5 GHz | 5 | 7 | 2 |
| bench run time (s) | 1662 | 1593 | 2398 |
| spacing sweep time (s) | 1491 | 1436 | 2095 |

## Open items

- The ring, header and band banks hold 939 transistors against the planned 700.
- The bench took 27 minutes at tt and ss and 40 minutes at ff, almost all of it in the spacing sweep. At ff every deck fails at the 1.5 ps step limit and reruns at 1.0 ps.
- The top band at ff reaches 11.9 GHz, which the divider's first cell must count during a band search.
- The supply switch costs about 3.5 percent at the top of the ss range, which now ends at 5.38 GHz, 2.4 percent above 5.25 GHz. The least overlap at ss is 34.3 percent, just under the 35 percent we aimed for.
