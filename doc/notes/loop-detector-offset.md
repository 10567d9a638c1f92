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

The SAFF's threshold followed the lead of refb over the more heavily loaded ref, and the SAFF bench loaded ref more
lightly than the loop deck (design note: Detector threshold in the loop's setup). In the loop's own setup the old
SAFF flipped at -1.77 ps at tt, -2.95 ps at ss and -0.73 ps at ff, with no hysteresis within 0.1 ps.

## Status

The SAFF now takes both pair inputs from ref and flips at -0.53, -0.62 and -0.28 ps at tt, ss and ff in the loop's
setup, and the model bench takes the offset and the hysteresis from that setup at the loop decks' step. The loop bench
has not been run on the new SAFF here, so model_agreement stays pending. The step figures should still be taken about
the lock point, the mean phase error over the limit-cycle run's window, rather than about zero, for the transistors
and for the model alike.
