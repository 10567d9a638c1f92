# Detector offset in the loop deck at ss

## Failure

In the clean-clone CI run of commit 2e6dfa2 (run folder build/signoff/nenfold/spec/loop/ss/loop of that run) the
loop bench gave no model_error_pct at ss. The step run's phase error, fb less ref at the SAFF's inputs at half the
supply, rose from -11.4 ps after the 16 ps step to -2.1 ps at cycle 19 and then turned back to -3.6 ps under up
decisions: the detector called fb late while fb crossed half the supply 2 to 3.6 ps before ref. The limit-cycle run
at ss settled between -3.7 and -5.0 ps with decisions of both signs. The model from the same state, whose SAFF offset
comes from the SAFF bench, crossed zero 70.1 ns after the step.

| run at ss | phase error over the last cycles (ps) | decisions, cycles 1 to 26 |
|---|---|---|
| limit-cycle | -4.9 to -3.7 | `++++++++++++++------------` |
| step | -2.1 to -3.6 | `++-----------------++++++-` |

At tt and ff the design runs of the same decks settled within about -3 to +0.8 ps and crossed zero after the step
(design note: Loop bench on the whole logic).

## Cause

Not found yet. The detector's decision threshold in the loop deck lies about 3 to 4 ps from the crossing of the two
inputs at half the supply, while the SAFF bench, which drives fb through the divider's output stage and fbbuf, puts
the offset under a picosecond at every corner. Candidates are the slower fb edge at ss with its 1.5 fF wire, the
comparator clock load on ref, and the supply droop of the loop deck, which the SAFF bench does not have.

## Status

Open (pending model_agreement). The SAFF bench's offset at ss and the loop deck's must be compared on the same
edges, and the model must take the offset the loop deck shows, or the detector must be mended.
