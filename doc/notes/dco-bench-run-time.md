# dco bench run time

## Failure

In the clean-clone CI run of d4078a4 the dco bench printed 6,003, 5,803 and 6,222 s at tt, ss and ff, against about
1,000 CPU s a corner in the plan's budget. Most of it was the spacing sweep: 8 seeds of 64 codes (16 coarse codes at
fine 0, 31, 32 and 63) in 0.45 ns slots, about 30 ns a seed. The bench then started every run at once (12 workers a
corner at a niceness of 10), which put more ngspice processes than cores on the machine and raised the cost of a time
point about threefold.

## Fix

- Every ngspice run holds a slot of the machine's pool (one a core), so the bench runs four at a time and no longer
  lowers its priority. It prints its CPU time (`cpu_s`, its own and its ngspice runs') and the time points of every
  transient (`time_points`).
- The spacing sweep keeps six codes a seed, from the every-code run of one seed (design note: DCO spacing error over
  every code): both ends of the weight and fine 0, 63, 31 and 32 at the coarse code near 5 GHz, where the fine carry
  is measured in the same transient. A seed is 5.8 ns and 3,931 time points at tt, against about 30 ns before.
- The range decks measure each band end over just over one period of the merged tap edges, in 1.4 ns slots for
  bands 0 to 3 and 0.8 ns for bands 4 to 7, at the steps of the step study (2 ps and 1 ps).
- The latched start has a deck of its own of 3.1 ns.

At tt the bench now runs 52,054 time points in 1,074 s of CPU time on a shared machine (about 21 ms a point, against
the 16 to 18 ms of a quiet one), with the runs of commit 1d4822a:

| deck | time points at tt | share |
|---|---|---|
| range, bands 0 to 3 (2 ps) | 6,312 | 12 % |
| range, bands 4 to 7 (1 ps) | 7,762 | 15 % |
| target, no mismatch | 4,437 | 9 % |
| latched start | 2,095 | 4 % |
| spacing and carry, 8 seeds | 31,448 | 60 % |

At ss the bench took 884 s (52,063 points). At ff it took 1,794 s (54,246 points), because the operating point with
the nodes held at the reset state fails there on every deck and each deck runs again from the reset state (design
note: DCO decks that start latched). That case is open.

Runs: `signoff sim signoff/nenfold.toml dco --corner tt`, then ss, then ff, commit 1d4822a, outside CI.

## Operating point at ff

### Failure

At ff (-40 °C) the operating point held at the reset state failed on every deck but the latched one. ngspice found
the matrix singular at the internal nodes of FinFETs in the off stacks (for example n.xdco.xnode2.nf1mn2#di and
n.xdco.xnode0.nc1mp1#t), and dynamic gmin stepping, true gmin stepping, source stepping and the transient operating
point failed in turn. Each deck then ran again from the reset state with `uic`. The failed attempts took 20 to 41 s
each, 352 s of the bench's 1,897 s. The deck of bands 0 to 3 also stopped at 2 ps (Newton at node b1 at 5.5 ns, 90 s
and 2,817 time points) and ran again at 1.5 ps.

Run: `CORNER=ff NENFOLD_PRIORITY=6 python3 benches/dco.py` on the tree of ef5e493 with the slot pool's run accounts
of 3319187, outside CI.

### Fix

Every oscillator deck carries `.option rshunt=1e10`, as the model bench's noise decks already did. The held
operating point then converged at ff in 5 to 8 s on three scratch decks (no mismatch, seeds 1 and 5), and every
deck starts from it, as at tt and ss. At tt the band ends moved by at most 0.0001 percent and the fine carries by
at most 0.01 LSB (seed 4: 0.340 against 0.339 LSB).

At ff the figures moved, because the decks no longer start from the reset state:

| figure | reset-state start | held operating point |
|---|---|---|
| f_low_ghz | 3.220 | 3.221 |
| band_overlap_pct | 45.3 | 45.4 |
| spacing_error_deg | 3.00 | 2.93 |
| fine_carry_min_lsb | 0.385 | 0.414 |
| fine_carry_max_lsb | 1.34 | 1.37 |
| fine_carry_step_lsb (no mismatch) | 0.751 ± 0.061 | 0.764 ± 0.008 |

The bench took 1,428 s at ff (55,530 time points, of which 1,394 in the failed 2 ps attempt) against 1,897 s. The
deck of bands 0 to 3 still stops at 2 ps, now at 2.7 ns, and runs again at 1.5 ps; that costs about 45 s and
2,100 more time points. The crossing at ss and -40 °C (design note: DCO decks at ss and -40 °C read the first slot
before the ring settles) was not run again with the shunt.

Runs: `CORNER=tt NENFOLD_PRIORITY=6 python3 benches/dco.py` and the same at ff, commit 2ad2d61, run folders
build/runs/tt/dco and build/runs/ff/dco, outside CI.

## Slot kick deck

The slot kick deck (design note: Code line settling at a slot change) adds one run of 8.6 ns to the bench's second
stage, 5,837 time points at tt. To pay for part of it, the latched start runs at a 3 ps step first, with the reruns
at 1.5, 1.0 and 0.7 ps behind it. That deck is held to 5 percent, and at 3 ps its frequency read 0.06 to 0.10
percent below the 1.5 ps figure at tt, ss and ff, with 1,066 time points in place of 2,095 (scratch runs of
`latch_run`, not kept). No other deck was shown to be oversampled: each runs at the step that the step study chose
for its frequencies (design note: Step study of the oscillator decks), so the rest of the kick deck is not paid for.

| run at tt | time points | CPU s | kick deck | latched start |
|---|---|---|---|---|
| before the change | 54,032 | 1,025 | | 2,095 points, 35 s |
| after the change | 58,840 | 1,268 | 5,837 points, 127 s | 1,066 points, 24 s |

A point cost about 19 ms in the first run and 22 ms in the second, which ran beside other benches, so at the first
run's rate the change adds about 4,800 points and 90 CPU s, some 9 percent of the bench.

Runs: `CORNER=tt python3 benches/dco.py` on an export of commit fc40b5c (before) and on the working tree after it
(after, run folder build/runs/tt/dco), one after the other on the same machine, outside CI.
