# DCO spacing sweep of every code

`make dco-sweep` runs every (coarse, fine) code of the band near 5 GHz under mismatch for seeds 1 to 32 at tt,
four ngspice runs at a time, one transient for each coarse code of each seed (the decks of the every-code run of one
seed, design note: DCO spacing error over every code). It writes a table of every code's spacing error, frequency
and eight intervals for each seed (build/runs/tt/dco-every-code-1-32/every_code_seedN.csv), keeps the table of a
seed that is complete when it is started again, and prints for each seed the worst code and the worst of the six
codes of the CI sweep, then over the seeds:

| figure | meaning |
|---|---|
| every_code_worst_seed_deg | worst code of the worst seed |
| every_code_mean_plus_3sigma_deg | mean plus three sample sigma of the seeds' worst codes |
| every_code_spacing_error_deg | the larger of the two, as the bench prints it |
| bench_codes_spacing_error_deg | the same figure over the six codes of the CI sweep |

One seed takes about 6,200 s of CPU time (341,000 time points), so the sweep takes about 200,000 s.

## Result

The sweep is not complete. `make dco-sweep` was started on commit f35c107 with the slot pool's lowest priority
(`NENFOLD_PRIORITY=9`), so it ran only on cores that no bench wanted, with run folder
build/runs/tt/dco-every-code-1-32. It was stopped before the clean-clone CI run, after seed 1 had finished and
seeds 2 and 3 had started. A restart keeps the table of seed 1 and runs the rest.

| seed | worst code | spacing error there | worst of the six CI codes | mean over every code |
|---|---|---|---|---|
| 1 | coarse 15, fine 58 | 1.604 deg | 1.572 deg | 1.211 deg |

In seed 1 the six codes of the CI sweep come within 0.03 degrees of the worst code, and every code is well under
the specification's 4 degrees. The sweep over 32 seeds stays open in signoff/pending.
