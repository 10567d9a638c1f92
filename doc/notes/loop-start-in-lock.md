# Transistor runs started in lock

Each transistor run of the loop bench starts inside the limit cycle that the model finds on the loop deck's own
figures, so that no cycle is spent slewing from a chosen phase offset. This note covers how the start is placed and
what it costs.

## State taken from the model

The model runs 640 noiseless cycles from the lock code at the run's reference period and the detector's measured
threshold. Every edge it crosses in its limit cycle is a possible start, with the state that the edge finds:

| part of the state | how the transistor run takes it |
|---|---|
| band, coarse and the integral with its fraction (1/256 LSB) | PRESET and FRACTION writes |
| modulator accumulator at cycle 0 | preset so that the cnt edges before cycle 0, counted on the alignment run, bring it there |
| phase error at cycle 0 | cycle 0's reference edge placed that far before its fb edge, predicted from the alignment run |
| decision read at cycle 0 | the first decision's reference edge placed on the fb edge before, at the same phase |

Only edges at which the decision read there and the next one are both fb early are used. The fb edges before the
first decision see ref low, so the detector's last decision before the run is fb early as well, and a hysteresis
cannot turn the first decision round. The limit-cycle run takes the edge whose first reversal comes two cycles
after cycle 0 (three if no such edge is 0.3 ps or more below the threshold), so that its window holds three
reversals. The other two runs take the edge farthest below the threshold.

The preset fraction runs through the modulator from the release on, while the alignment run holds a whole code.
The predicted fb edges are therefore moved by the modulator's share (`dither_shift`): the floor code up to the first
cnt edge, and then floor or floor + 1 in each slot from the preset accumulator on. In the first bench run at tt the
phase error at cycle 0 came within 0.06 ps of the plan in all three runs (table below).

Loop.track applies a state's accumulator at the model's release, a divider period before edge 0, and its cnt edges
on the way change both the accumulator and the phase. study.edge_state mends the state with two probe runs, so that
edge 0 finds exactly the state's accumulator and phase error (design note: Model state applied a divider period
early).

## Timing of the start

The program is written on reference edges 0.15 ns apart from 0.2 ns on (reset, ACQUIRE, PRESET, FRACTION, CONTROL in
force mode), and the ring is released at 0.87 ns. The release kicks the bias node vbp up by about 90 mV, because
the header's supply switch pulls its source node from 0.27 V back to the supply through the gate capacitance of
3,000 fins. vbp then settles with a time constant of about 0.5 ns. The ring's period over 8 periods, against its
settled value:

| time after the release | 0.26 ns | 1.08 ns | 1.88 ns | 2.68 ns | 3.48 ns |
|---|---|---|---|---|---|
| program edges 0.15 ns apart, release at 0.87 ns | +13,330 ppm | +1,718 ppm | +277 ppm | +26 ppm | -2 ppm |
| program edges 0.4 ns apart, release at 1.87 ns | +10,168 ppm | +1,407 ppm | +235 ppm | +34 ppm | -5 ppm |
| vbp (V), first row | 0.301 | 0.197 | 0.176 | 0.172 | 0.171 |

Runs: the alignment deck with its first code held for 12 ns (scratch runs after commit ef5e493, run folders
build/runs/tt/study/release_150_1.50 and release_400_1.50, not kept), 449 and 448 CPU s.

The settling after the release is the same whether the bias has settled from the supply ramp or not, so starting
the bias and supply nodes from their settled values with .ic would not shorten it: the release itself sets it. At
ss we tried it: the supply at its value from the start instead of its 100 ps ramp, and vbp and the diode stack's
middle node started at their settled 0.1529 and 0.547 V (scratch run at a 2.5 ps step, run folder
build/runs/ss/study/releaseic_150_2.50, not kept). The release kicked vbp to 0.383 V, and the period read +8,015,
+624 and +34 ppm at 1.27, 2.89 and 4.49 ns, against +5,702, +400 and -18 ppm at 1.15, 2.76 and 4.36 ns with the ramp
(design note: Alignment's first code read before the ring settled at ss). The decks keep the ramp.

What ends the start is the divider. It gives two short periods while the ring starts, and its fb edges came 0.73,
1.53 and 3.13 ns after the release, then every 3.2 ns. Cycle 0 is the first fb edge at least 2.8 ns after the
release from which the divider counts whole periods (3.13 ns at tt), and the first decision falls on the fb edge
before it, 1.6 ns earlier. The two intervals after cycle 0 differed by 0.016 ps in the alignment run, so the ring
has settled by then. Cycle 0 comes 4.0 ns into each run, against 11.5 ns before, and the first decision 2.4 ns in.

## First runs at tt

`NENFOLD_PRIORITY=2 CORNER=tt python3 benches/pll.py loop --fit FIT` on the working tree just before commit 31176ca
(the bench of that commit without its model trace files), with the fit of an earlier call of loop.fit_oscillator,
run folder build/runs/tt/loop (not kept), at a 1.5 ps step:

| run | phase error at cycle 0, planned and measured (ps) | decision at cycle 0, model and run | cycle 0 (ns) |
|---|---|---|---|
| limit cycle | -1.280, -1.282 | down, up | 4.006 |
| alternation | +4.021, +4.075 | down, up | 4.000 |
| step | -1.634, -1.593 | down, up | 4.006 |

The first decision read up in every run, because the model's threshold came from the SAFF bench (-0.457 ps), while
the runs' own decisions put it near -1.8 ps (design note: Detector offset in the loop deck).
