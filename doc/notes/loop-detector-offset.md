# Detector offset in the loop deck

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

At tt the same run gave no model_error_pct either: the step run's phase error rose to -0.12 ps at cycle 21 and
stayed between -0.12 and -0.39 ps to the end, just short of zero, where the design run of the same deck (24 cycles,
an earlier alignment) had reached +0.19 ps. So wherever the detector's threshold lies a little below zero, the time to
the first zero crossing is not formed, and the figure depends on a fraction of a picosecond.

## Cause

The SAFF's threshold followed how far refb ran ahead of the more heavily loaded ref, and the SAFF bench loaded ref more
lightly than the loop deck (design note: Detector threshold in the loop's setup). In the loop's own setup the old
SAFF flipped at -1.77 ps at tt, -2.95 ps at ss and -0.73 ps at ff, with no hysteresis within 0.1 ps.

## Status

The SAFF now takes both pair inputs from ref and flips at -0.53, -0.62 and -0.28 ps at tt, ss and ff in the loop's
setup, and the model takes the offset and the hysteresis from that setup at the loop decks' step.

The step figure is now taken about the lock point, the mean phase error of the cycles before the step, for the
transistors and the model alike, and model_error_pct compares the phase recovered 8 cycles after the step
(step.recovery), which needs no zero crossing.

Each transistor run prints the threshold that its own decisions bracket from each side. On the old SAFF, in the
first bench run at tt (design note: Transistor runs started in lock), the limit-cycle run's decisions flipped
between -1.97 and -1.60 ps coming from the early side and between -2.18 and -1.70 ps coming from the late side, as
the loop-setup measurement of the old SAFF (-1.77 ps) has it, where the SAFF bench had given -0.457 ps. The model
started those runs on the SAFF bench's threshold, so every first decision read fb late where the model expected fb
early, and the model's limit cycle sat 1.3 ps above the transistors'.
