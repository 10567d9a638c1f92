# DCO

The oscillator is a four-stage pseudo-differential ring with interpolative phase tuning. Its nodes are P0 to P7, and P(j) lags P0 by j times 45 degrees. Every node sums a main group of tristate legs driven by P(j+3), a lead group driven by P(j+2), a cross-coupled inverter from P(j+4) and a fixed main leg (indices modulo 8). The weight code moves legs from the main group into the group fed by P(j+2), which shortens the stage delay, so the frequency rises with the coarse and fine codes. Each weight leg is drawn in both groups and exactly one copy is enabled, so the node load and the total drive do not change with the code.

A band bank of switched capacitors on every node sets the band, a lightly starving pFET header feeds the ring supply (vr), and a tap buffer on every node drives the phase outputs t0 to t7.

## Node sizing

Every main, cross-coupled and coarse leg is a two-device stack (enable at the output, input at the rail), which also serves as the stacked pair for flicker noise. The coarse unit is 9 fins, and the fine unit is nominally a quarter fin, built as longer stacks (design note: DCO fine code at the f5 carry). The 4-stacks of the fine legs run stronger than the 2-stacks of the coarse legs, so with a coarse unit of 8 fins a coarse step was about 29 fine LSBs, and 9 fins bring it to about 32 at every corner (design note: Coarse carry).

| element | size | reason |
|---|---|---|
| fixed main leg | stacked pair, 240 fins | sets the band width to about 34 percent against 151 fins of weight (31 percent against 136 with the 8-fin coarse unit) |
| cross-coupled pair | stacked pair, 80 fins | about a fifth of the node drive, keeps P(j) and P(j+4) complementary |
| c0 to c3 | 9, 18, 36, 72 fins | binary coarse weight, a coarse step of about 32 fine LSBs |
| f0 | stack of 8 single fins | one fine unit, six rail-side devices shared by both copies |
| f1 to f5 | stacks of 4 at 1, 2, 4, 8 and 16 fins | 2 to 32 fine units, two rail-side devices shared; one structure keeps the ratios over corners |
| f5 pFET rail-side device | 15 fins | puts the carry step from 31 to 32 near 0.75 LSB at tt |
| reset pair | 16 fins each | needs no strength once reset has opened the supply switch |
| tap buffer | inverter, 16 fins each | mismatch of the taps sets the spacing error |

## Band bank

Every node carries a fixed 104 fF capacitor and seven elements of 49.6 to 129.9 fF, each 17.4 percent larger than the next, switched to ground by an nFET of about one fin a femtofarad. Element k is in while bk is high. The logic's thermometer bit k-1 drives bk through the complement output of a code buffer, so the frequency rises with the band code, as the loop model assumes. An element that is switched out still loads the node a little (see dco-band-bottom-plate.md).

## Supply, bias and reset

The ring supply comes through a 4000-fin pFET switch and a 3000-fin header whose gate is vbp. The two drop about 71 mV at tt (13 mA, 27 mV of it in the switch) and 77 mV at ss (9 mA). The bias cell is a stacked pFET diode with 1.5 kOhm to ground, which puts vbp near 0.17 V at tt and draws about 0.11 mA. The reference branch has a single operating point, so the cell has no start-up circuit. A high pd pulls vbp to vdd and cuts the branch.

Reset (rst high) opens the switch, empties the ring supply and pulls P0 to P3 low and P4 to P7 up through a matched device pair on every node. The bench holds it for 0.7 ns from a latched start, and the ring runs within about 0.3 ns of release at every corner. This is what brings the ring out of the latch that the main legs alone can hold at weight 0 (see dco-latch-reset.md).

The runs behind the figures of this section were not recorded. They came into the note with commits 03e3183 and 12beb09.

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

The tap outputs are inverted, so t(j) follows the complement of P(j) and still lags t0 by j times 45 degrees. One oscillator holds 1,053 transistors, of which the ring, header and band banks are 1,037.

## Bench

`CORNER=tt python3 benches/dco.py` drives every code line from an ideal PWL source with 20 ps edges through its code buffer, takes vbp from the bias cell and loads every tap with a dummy. Each transient holds a list of codes, one slot each, and every frequency comes from a least-squares fit of one period to the rising edges of all eight taps in the slot's window (`measure.tap_frequency`), every interval from the merged tap edges (`measure.tap_intervals_deg`). The bench runs five kinds of transient and one operating point:

- range: both ends of every band, bands 0 to 3 in 1.4 ns slots and bands 4 to 7 in 0.8 ns slots, for the range and the overlap;
- target: in the band that holds 5 GHz nearest its centre, with no mismatch, the lags at weight 0 and full scale, the coarse step and fine LSB at the coarse code just below 5 GHz, the carry step from fine 31 to 32 and the power;
- latch: a ring latched by initial conditions at weight 0, then reset for 0.7 ns;
- spacing: for each of seeds 1 to 8, with mismatch on, the codes (0, 0) and (15, 63) and, at the coarse code near 5 GHz, fine 0 and 63 and then 31, 32, 31, 32, 31 (design note: DCO spacing error over every code);
- slot kick: (7, 55) alternated with (8, 23) and fine 31 with 32 on the count-clock slot pattern through the code buffers, for the kick of each change at t0 (design note: Code line settling at a slot change);
- every code (`--every-code`, not in CI): the 64 fine codes of each coarse code, one transient for each;
- an operating point of two tap buffers tied input to output, which must settle apart to show that two instances draw different offsets.

The spacing error of a seed is the worst of its codes, and the bench prints the larger of the worst seed and the mean plus three standard deviations. The carry step of a seed is fitted to its five alternating slots with a quadratic drift (design note: DCO frequency drift after the start), in LSB of its own slope from fine 0 to 63, and the rows take the smaller of the worst seed and the mean less three standard deviations, and the larger of the worst seed and the mean plus three. A slot settles for 0.1 ns after a small code change and 0.2 ns after a weight change of more than two coarse steps.

Every deck but the latched one solves its operating point with the ring nodes held at the reset state (design note: DCO decks that start latched). Each deck runs with a 1.5 ps step limit (design note: Step study of the oscillator decks) and is rerun at 1.0 ps and 0.7 ps only after a "Timestep too small" abort; a deck whose operating point or first time point fails is rerun from the reset state with `uic`. The runs go four at a time, each holding a slot of the machine's pool. `nenfold.dcobench.frequencies(codes, folder)` gives the frequency of any list of (band, coarse, fine) codes from one transient at the current corner. `benches/plot_tuning.py` writes doc/dco_tuning_tt.png, last drawn with the 9-fin coarse unit (`CORNER=tt python3 benches/plot_tuning.py` on the working tree committed as b2e4bae, run folder build/runs/tt/plot_tuning).

## Results

These figures come from the schematic, printed by `signoff sim signoff/nenfold.toml dco --corner tt` (then ss, then ff, one run after another) on commit 1d4822a, outside CI. Other simulations shared the machine. A 1 in a yes-or-no row means yes.

| figure | tt | ss | ff |
|---|---|---|---|
| lowest frequency (GHz) | 1.906 | 1.134 | 3.22 |
| highest frequency (GHz) | 8.095 | 5.356 | 11.76 |
| least band overlap (%) | 39.3 | 35.1 | 45.3 |
| spacing error under mismatch, 8 seeds (deg) | 3.16 | 3.27 | 3.00 |
| worst seed (deg) | 2.67 | 2.72 | 2.51 |
| largest lag error, no mismatch (deg) | 0.191 | 0.544 | 0.038 |
| coarse step near 5 GHz (%) | 1.51 | 1.77 | 1.59 |
| fine LSB near 5 GHz (%) | 0.0537 | 0.0637 | 0.0554 |
| step from fine 31 to 32, no mismatch (LSB) | 0.785 | 0.71 | 0.751 |
| smallest and largest such step, 8 seeds (LSB) | 0.339, 1.37 | 0.479, 1.28 | 0.385, 1.34 |
| mean minus and plus three sigma of that step (LSB) | -0.202, 2.06 | 0.003, 1.76 | -0.196, 1.96 |
| largest standard error of a seed's step (LSB) | 0.07 | 0.11 | 0.093 |
| frequency rises with weight, every seed | 1 | 1 | 1 |
| power just below 5 GHz (mW) | 7.25 | 4.92 | 11.7 |
| start from the latched ring | 1 | 1 | 1 |
| band and coarse code near 5 GHz | 5, 6 | 7, 12 | 2, 7 |
| CPU time of the bench (s) | 1,074 | 884 | 1,794 |
| time points | 52,054 | 52,063 | 54,246 |

The spacing figures are a new draw of the same distribution: the fine legs added devices to every node, which moves the mismatch draws of every device after them in the netlist, the tap buffers included. The worst seed (seed 4) comes from one tap interval, which stays about 2.5 degrees short at every code of the seed. The sweep of every code over 32 seeds gives the spread over more draws (design note: DCO spacing sweep of every code).

With the coarse unit of 9 fins, `CORNER=c python3 benches/dco.py` at tt, ss and ff on the working tree committed as b2e4bae (design runs, run folders build/runs/c/dco, three corners side by side) gave:

| figure | tt | ss | ff |
|---|---|---|---|
| lowest and highest frequency (GHz) | 1.978, 8.463 | 1.179, 5.613 | 3.335, 12.27 |
| least band overlap (%) | 45.1 | 41.7 | 50.7 |
| spacing error under mismatch, 8 seeds (deg) | 3.20 | 3.48 | 3.14 |
| coarse step, fine LSB near 5 GHz (%) | 1.53, 0.0485 | 1.86, 0.0594 | 1.63, 0.0508 |
| smallest and largest step from fine 31 to 32, 8 seeds (LSB) | 0.371, 1.37 | 0.508, 1.30 | 0.267, 1.41 |
| power just below 5 GHz (mW) | 7.26 | 5.00 | 11.8 |
| CPU time of the bench (s) | 1,232 | 1,148 | 1,564 |

Every row of the bench held. The wider coarse range raised the band overlap and the top of the ss range, and the spacing error at ss rose by 0.2 degrees.

At tt the range decks, the target deck and the eight seeds took 6,312, 7,762, 4,437 and 8 times 3,931 time points, and the latched start 2,095. At ff the operating point held at the reset state failed on every deck, and each deck ran again from the reset state with `uic`; the failed attempts and the slower start cost the extra CPU time there. At ss seed 1 ran from the reset state for the same reason (its first time point failed).

## Open items

- The ring, header and band banks hold 1,037 transistors against the planned 700.
- At ff every deck spends a failed operating point before it runs from the reset state, which puts the bench at 1,794 s of CPU time at ff against about 1,000 s at tt and ss. The homotopies of ngspice (gmin and source stepping) all fail there with the nodes held.
- The fine carry step holds between 0.2 and 1.5 LSB on every seed at every corner, but its spread (sigma about 0.38 LSB) puts mean minus three sigma below 0 and mean plus three sigma above 1.5 LSB (design note: DCO fine code at the f5 carry).
- Under mismatch the coarse step at the coarse MSB still moves by about 2.7 LSB rms, which the tracking gear's carry blend takes (design note: Coarse carry).
- The top band at ff reaches 11.8 GHz, which the divider's first cell must count during a band search.
- The top of the ss range is 5.61 GHz with the 9-fin coarse unit (5.36 GHz with 8 fins).
