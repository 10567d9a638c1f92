# Model bench stops at ss and -40 °C

## Failure

At the ss_cold crossing (ss models, 0.665 V, -40 °C, passives at 1.2) the model bench stopped after 26 s of CPU time
with "Transient op failed, timestep too small" in its first oscillator deck (blocks/dco/bands). No figure was
printed.

Run: `NENFOLD_PRIORITY=5 make crossings` at commit 34d49c5, run folder build/runs/crossings/ss_cold/model, outside CI.

## Cause

The oscillator decks of the model bench solve their operating point with the ring nodes held at the reset state, as
the dco bench's decks do. At ss and -40 °C that operating point fails on every oscillator deck (design note: DCO decks
at ss and -40 °C read the first slot before the ring settles). The dco bench then reruns the deck from the reset state
with `uic`, but `benches/model_blocks.py` has no such rerun, so the first failure ends the bench.

## Open

The model bench now runs a failed deck again from the reset state (design note: Model bench stops at ff on an
oscillator operating point). The crossing has not been run again with that change, and the first slot at -40 °C may
still be read before the ring supply settles, so the model rows at ss_cold stay open.
