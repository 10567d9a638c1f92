# DCO frequency drift after the start

## Observation

A band element that is switched out leaves its bottom plate floating (design note: DCO band elements that are
switched out). The plate starts the transient near 0 V and creeps up for several nanoseconds as the node swing pumps
it, and the frequency follows. At tt, band 5, fine 31, with the operating point solved from a nodeset, the frequency
fell by 0.024 percent in the nanosecond from 1.8 to 2.8 ns, by 0.012 percent from 3.8 to 4.8 ns and by
0.003 percent from 7.3 to 8.3 ns, while the lowest voltage of the plate of element 1 rose from -0.21 V to -0.15 V.
One fine LSB is about 0.05 percent, so the drift alone moves the frequency by up to half an LSB a nanosecond.

## Effect on the fine carry

The first spacing sweep measured fine 0, 31, 32 and 63 of each coarse code in that order, in 0.45 ns slots with a
0.31 ns window. The carry step from 31 to 32 then carried the drift over one slot (up to 0.2 LSB) on top of the
scatter of one window (18 ppm, or 0.35 LSB for the difference of two windows of 0.26 ns). The clean-clone CI run of
505c6bd printed fine_carry_min_lsb = -0.06 and weight_monotonic = 0 at ss from that measurement.

## Fix

The carry is measured in alternating slots of fine 31 and 32 (ABABA) at the coarse code near 5 GHz, each with a
0.36 ns window, and `measure.alternating_step` fits the five frequencies with a quadratic in time plus the step.
The order is symmetric, so a cubic drift does not move the step either. The fine slope comes from fine 0 and 63 at
the same coarse code. At tt a window of 0.36 ns scatters by 4 ppm about the drift, against 18 ppm at 0.26 ns,
because most taps then have two edges in the window, so the fit resolves a few hundredths of an LSB. The step study
(design note: Step study of the oscillator decks) gives how the carry moves with the time step.

The decks now also start with the nodes held at the reset state while the operating point is solved (design note:
DCO decks that start latched), and from that start the drift at tt is smaller: the frequency rose by 0.016 percent
in the first 2 ns after the first slot and fell back by 0.003 percent a nanosecond after that.

Runs: scratch decks of `nenfold.dcobench` at tt, band 5, coarse 6 to 8, no mismatch, working tree of the dco branch
after commit d5bb443, outside CI.
