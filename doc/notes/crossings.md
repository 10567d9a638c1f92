# Crossings of the supply, temperature and passive ranges

The corners of the limits file pair the ends of the ranges. The ss corner runs at 0.665 V and 125 °C with the
passives at 1.2, and the ff corner at 0.735 V and -40 °C with the passives at 0.8. The crossings move one range of
such a corner to its other end and keep the rest at the corner's own value. The wire loads stay at their estimate (wirescale 1.0) everywhere.

| crossing | process | supply (V) | temperature (°C) | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | -40 | 1.2 |
| ff_hot | ff | 0.665 | 125 | 0.8 |
| ss_rc_low | ss | 0.665 | 125 | 0.8 |
| ff_rc_high | ff | 0.735 | -40 | 1.2 |

Each block's shortest bench ran once at each crossing, outside CI. These are the oscillator bench (`benches/dco.py`),
the divider bench, the detector bench (SAFF and retime flop), one seed deck of the phase-generator bench with mismatch
off, and the model bench (`benches/pll.py model`), which runs at ss_cold and ff_hot alone. `benches/crossings.py`
sets each bench's corner, supply, temperature and passives through the SIGNOFF_ variables, checks the header of every
deck it wrote (model file, `.temp` and every parameter) and fails a bench that exits with an error or leaves a figure
out.

## Run

The command was `NENFOLD_PRIORITY=5 make crossings` with CROSSING=all and BENCH=all, at commit 34d49c5, outside CI.
It ran from 14:33 to 16:43 UTC and was stopped while the model bench ran at ff_hot, so it printed no closing table.
Each bench wrote its decks and log under build/runs/crossings/CROSSING/BENCH, with a record of its figures beside
them (BENCH.json), and the whole output went to build/crossings-all.log. Up to four ngspice runs of the script went at
once, through the machine's slot pool, which a loop run at a higher priority and the every-code sweep at a lower one
shared with it.

CPU time of each bench and its ngspice runs, in seconds:

| bench | ss_cold | ss_rc_low | ff_hot | ff_rc_high |
|---|---|---|---|---|
| dco | 1,337 | 943 | 1,027 | 1,391 |
| divider | 779 | 691 | 958 | 904 |
| saff | 358 | 190 | 300 | 463 |
| phasegen, one deck | 1,601 | 1,600 | 1,648 | 32, 32, 32PU |
| model | 26, failed | not at this crossing | stopped, not recorded | not at this crossing |

## Results

The plain-corner columns are the same bench at ss and ff, from the runs that the design notes name. Every figure is
from the schematic with estimated wire loads.

- Oscillator bench at commit 1d4822a (design note: DCO).
- Divider bench, whose runs name no commit (design note: Feedback divider and its buffers).
- Detector bench at commit deec281 (design note: Bang-bang detector path).
- Model bench at commit 27fc088 (Loop model, Results).

### Oscillator

| figure | limit | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|---|
| dco.f_low_ghz | max 4.0 | 1.134 | 1.288 | 1.596 | 3.22 | 2.439 | 2.32 |
| dco.f_high_ghz | min 5.0 | 5.356 | 6.357 | 6.428 | 11.76 | 8.866 | 9.999 |
| dco.band_overlap_pct | min 25 | 35.1 | 27.7 | 42.4 | 45.3 | 46.6 | 38.7 |
| dco.spacing_error_deg, 8 seeds | max 4 | 3.27 | 3.51 | 3.37 | 3.00 | 3.39 | 3.05 |
| dco.fine_carry_min_lsb (own row) | min 0.2 | 0.479 | 0.414 | 0.538 | 0.385 | 0.464 | 0.307 |
| dco.fine_carry_max_lsb (own row) | max 1.5 | 1.28 | 1.33 | 1.32 | 1.34 | 1.32 | 1.41 |
| dco.latch_start_ok (own row) | min 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| dco.weight_monotonic | | 1 | 1 | 1 | 1 | 1 | 1 |
| band and coarse code near 5 GHz | | 7, 12 | 6, 13 | 6, 10 | 2, 7 | 4, 6 | 4, 4 |
| fine LSB near 5 GHz (%) | | 0.0637 | 0.068 | 0.0622 | 0.0554 | 0.0543 | 0.0502 |
| coarse step near 5 GHz (%) | | 1.77 | 2.01 | 1.72 | 1.59 | 1.55 | 1.42 |
| largest lag error, no mismatch (deg) | | 0.544 | 1.40 | 0.310 | 0.038 | 0.163 | 0.141 |
| power just below 5 GHz (mW) | | 4.92 | 5.64 | 4.88 | 11.7 | 7.39 | 11.1 |

Every row holds at every crossing. The ring is faster at -40 °C than at 125 °C on the ss models, so the range moves up
at ss_cold and the top of the range gains 1 GHz over ss. The overlap falls to 27.7 percent at ss_cold, 2.7 points
over its limit. At that crossing the held operating point failed on every deck, each deck ran from the reset state,
and the first slot of each was read before the ring had settled. Band 4 at its lowest code read 1.9 percent low, and
with its settled frequency the least overlap is 29.3 percent (design note: DCO decks at ss and -40 °C read the first
slot before the ring settles). f_low_ghz at ss_cold comes from such a first slot as well.

### Divider

| figure | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| div_count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| fb_runt_pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| div_fmax_ghz, div_fmax_n15_ghz | 10 | 12 | 10 | 20 | 24 or more | 20 |
| div_fmin_ghz | 1 or lower | 1 or lower | 1 or lower | 1 or lower | 1 or lower | 1 or lower |
| div_delay_ps | 36.5 | 32.1 | 36.5 | 19.3 | 25.2 | 19.3 |
| divbuf_delay_ps | 10.8 | 9.2 | 10.8 | 6.2 | 7.9 | 6.2 |
| div_fmax_ghz over dco.f_high_ghz | 1.87 | 1.89 | 1.56 | 1.70 | 2.71 or more | 2.00 |

The divider divides right at every ratio at every crossing. Its speed limit is a point of the bench's list (8 to
24 GHz), so the margin over the oscillator's top is a lower bound. The smallest, 1.56 at ss_rc_low, comes from the
oscillator, whose top rises with the lighter band capacitors while the divider has no passive to follow it.

fbbuf was resized for the wire on the SAFF clock after the divider note's runs (commit deec281), so its delay and
edge are left out of the comparison. At the crossings fbbuf took 19.9, 23.1, 16.3 and 12.9 ps (ss_cold, ss_rc_low,
ff_hot, ff_rc_high).

### Detector path

| figure | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| saff_offset_ps | -0.97 | -1.06 | -0.97 | 0.08 | 0.12 | 0.08 |
| saff_window_ps | 4.0 | 3.4 | 4.0 | 0.54 | 2.08 | 0.54 |
| saff_undecided | 0 | 0 | 0 | 0 | 0 | 0 |
| saff_clk_q_ps | 48.6 | 44.0 | 48.6 | 30.4 | 35.7 | 30.4 |
| retime_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| retime_misses | | 0 | 0 | | 0 | 0 |
| retime_clk_q_ps | 69.6 | 61.2 | 69.6 | 35.8 | 47.1 | 35.8 |

The detector decides with the right sign outside a window of at most 3.4 ps at every crossing, no cycle is left
undecided, and the retime flop holds every decision. The passives do not reach this bench, so ss_rc_low and
ff_rc_high repeat ss and ff. At -40 °C the ss path is faster than at 125 °C, and at 0.665 V and 125 °C the ff window
widens from 0.54 to 2.08 ps, still half of that at ss.

### Phase generator

The crossings run one seed deck of the phase-generator bench with mismatch off (`benches/crossings.py
--phasegen-deck`). It measures the untrimmed spacings and duty with every trim at 32, runs the trim searches on the
transistor detector in both chop states, and measures again after the searches (searched) and after the code
correction (trimmed). Its figures are therefore not the rows' figures, which are taken over eight mismatch seeds. No
such deck has been run at ss or ff, and the nearest plain-corner figures are the untrimmed duty without mismatch
(50.02 percent at ss and 49.78 at ff, design note: Phase generator: duty cycle high at ss) and the eight-seed
figures at ff (design note: Phase generator and phase-error detector).

| figure | row's limit (8 seeds) | ff, 8 seeds | ss_cold | ss_rc_low | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| quad_error_untrimmed_deg | max 4 (stretch) | 3.37 | 0.025 | 0.027 | 0.014 | 0.020 |
| quad_error_searched_deg | | 1.74 | 0.191 | 0.298 | 0.359 | 0.206 |
| quad_error_trimmed_deg | max 3 | 1.50 | 0.191 | 0.647 | 0.609 | 0.208 |
| duty_min_pct | min 46 | 49.12 | 49.39 | 49.87 | 49.77 | 49.60 |
| duty_max_pct | max 54 | 51.39 | 49.39 | 49.87 | 49.78 | 49.61 |
| trim_searches_at_limit | | 0 | 0 | 0 | 0 | 0 |
| corrected codes a, b, c | | | 32, 32, 32 | 34, 33, 33 | 35, 34, 33 | 32, 32, 32 |

Without mismatch the four phases arrive within 0.03 degrees of quadrature at every crossing that ran, and the duty
stays within 0.7 percent of 50. The searches end at most three codes apart in the two chop states, near 32, and no
search reaches a code limit. At ss_rc_low and ff_hot the trim then leaves 0.6 degrees of error, more than the
untrimmed phases had, because the rounded mean of the chopped codes and the code correction move each trim one to
three steps off 32. At ss_cold and ff_rc_high every code ends at 32. This is the
residual of the procedure that the design note on the phase generator describes, well inside the row's 3 degrees.

### Loop model

The model bench failed at ss_cold after 26 s of CPU time. Its first oscillator deck (blocks/dco/bands) stopped in
ngspice with "Transient op failed, timestep too small". This is the operating point held at the reset state that
fails on every oscillator deck at ss and -40 °C. The dco bench reruns such a deck from the reset state with `uic`,
but the model bench's decks have no such rerun, so the bench stops. The model bench at ff_hot had just started when
the run was stopped to meet its deadline, and it left no figure. Lock time, random jitter and the acquisition
bandwidth have therefore not been taken at either crossing. At ss and ff the model gave 2.76 and 2.77 us of lock
time, 0.53 ps of random jitter at ss and an acquisition crossover of at most 23.5 and 24.5 MHz (Loop model,
Results).

## Open items

- The model bench stops at ss_cold, because its oscillator decks have no rerun from the reset state when the held
  operating point fails (design note: Model bench stops at ss and -40 °C). At ff_hot it has not run to its end. Its
  rows at the crossings (cold_start_lock, random_jitter, acquisition_bandwidth) are open.
- At ss_cold every oscillator deck ran from the reset state, and the first slot of each deck was read before the ring
  had settled. The least band overlap read 27.7 percent and is 29.3 percent settled (design note: DCO decks at ss and
  -40 °C read the first slot before the ring settles). The row holds, and the bench's bias stays open.
- The phase-generator rows were taken at the crossings on one deck without mismatch, not over eight mismatch seeds
  as the rows are.
- The divider's speed limit is a point of a list, and at ff_hot the list's top (24 GHz) still divided right.

Every row that was measured at a crossing holds. The model bench stopped working at ss_cold, and no case was mended
in this run, so no row was added to the project's configuration.
