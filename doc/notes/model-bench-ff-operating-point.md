# Model bench stops at ff on an oscillator operating point

## Failure

In the clean-clone `.ci/run` of commit 78d137a the model bench stopped at ff in its first oscillator deck
(blocks/dco/bands) with "Transient op failed, timestep too small", and printed no figure. The model rows at ff
failed with it. The same bench had run through at ff on the decks of commit 27fc088, before the fine legs of the
oscillator became 4-stacks.

## Cause

The model's oscillator decks solve their operating point with the ring nodes held at the reset state, as the
oscillator bench does. At ff that operating point fails on the present oscillator. The oscillator bench meets the
same failure and runs the deck again from the reset state with `uic`, but the model bench only retried at smaller
steps after a step-size abort.

## Fix

The model bench now runs such a deck again from the reset state at every step in turn, as the oscillator bench does.
With the fix, `signoff sim signoff/nenfold.toml model --corner ff` on commit 08bc612 ran through, with its bands deck
from the reset state after the failed first attempt (run folder build/signoff/nenfold.sim.model/spec/model/ff of a
scratch checkout).

| figure | ff |
|---|---|
| lock_time_us | 2.768 |
| rj_ps | 0.317 |
| acq_bandwidth_mhz | 24.52 |
| track_bandwidth_mhz (judged at tt only) | 28.13 |
| dj_worst_ps | 2.31 |
| dj_carry_ps | 3.52 |
| cpu_s | 1,277 |

The same rerun applies at ss and -40 °C (design note: Model bench stops at ss and -40 °C), where the crossing has not
been run again.
