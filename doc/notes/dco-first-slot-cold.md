# DCO decks at ss and -40 °C read the first slot before the ring settles

## Failure

At the ss_cold crossing (ss models, 0.665 V, -40 °C, passives at 1.2) the operating point held at the reset state
failed on every deck of the dco bench: both range decks, the target deck and all eight spacing seeds. Each deck then
ran again from the reset state with `uic`, as every deck does at ff (design note: DCO decks that start latched). From
that start the ring supply comes up slowly at -40 °C, and the ring is still speeding up when the first slot's window
opens. In the deck of bands 4 to 7 the period of the merged tap edges at band 4, coarse 0 and fine 0 gave 2.637 GHz
at 1.51 ns, 2.690 GHz at 1.72 ns and 2.714 GHz at 1.93 ns, the end of the window, and the bench read 2.697 GHz. At
ff_hot and ff_rc_high the same start settled within the first period of the window, and at ss_rc_low only one
spacing seed ran again from the reset state.

Run: `NENFOLD_PRIORITY=5 make crossings` at commit 34d49c5 (design note: Crossings of the supply, temperature and
passive ranges), run folder build/runs/crossings/ss_cold/dco, waveforms of the range decks read after the run. The
scratch deck ran at the same commit in build/runs/crossings/ss_cold/dco-band4 (4,501 time points, 93 s of
analysis time), through the slot pool at priority 6, and its period was read from the t0 edges, because the
windows of `frequencies` were too short for 0.8 ns slots.

## Effect on the rows

- dco.f_low_ghz (1.288 GHz) comes from the first slot of the deck of bands 0 to 3 and is read low as well. The
  row's limit of 4.0 GHz is far above it.
- A low reading of band 4's lowest code widens band 4, which is the narrower band of the pair 4 and 5, so the bench's
  least overlap (27.7 percent, between bands 4 and 5) is below the settled one. A scratch deck of
  `nenfold.dcobench` at the same crossing held band 4, coarse 0 and fine 0 for 5 ns from the reset state and then
  band 3 at full weight. Its t0 frequency came within 0.2 percent of its final 2.748 GHz at 2.8 ns, and band 3 read 2.965 GHz as in the
  bench. With 2.748 GHz the overlaps are 31.2 percent for bands 3 and 4 and 29.3 percent for bands 4 and 5, so the
  row holds with about 4 points to spare. A settled frequency above 2.79 GHz would have brought bands 3 and 4 under
  25 percent.
- The first slot of the target deck and of each spacing seed is weight 0. The largest lag error without mismatch read
  1.40 degrees against 0.54 at ss, and the spacing error over the seeds 3.51 degrees against 3.27, and part of each
  may come from the same unsettled start.

## Open

The bias would go with a longer first slot from the reset state, or with a held operating point that converges at
ss and -40 °C. Either changes the oscillator decks at every corner and needs the dco bench rerun at tt, ss and ff, so
neither is made here. The case stands as open, with the settled figures above beside the bench's.
