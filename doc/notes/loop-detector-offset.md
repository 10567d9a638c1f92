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

Not found yet. The detector's decision threshold in the loop deck lies about 3 to 4 ps from the crossing of the two
inputs at half the supply, while the SAFF bench, which drives fb through the divider's output stage and fbbuf, puts
the offset under a picosecond at every corner. Candidates are the slower fb edge at ss with its 1.5 fF wire, the
comparator clock load on ref, and the supply droop of the loop deck, which the SAFF bench does not have.

## Status

The step figure is now taken about the lock point, the mean phase error of the cycles before the step, for the
transistors and the model alike, and model_error_pct compares the phase recovered 8 cycles after the step
(step.recovery), which needs no zero crossing.

Each transistor run prints the threshold that its own decisions bracket from each side. In the first bench run at
tt (design note: Transistor runs started in lock) the limit-cycle run's decisions flipped between -1.97 and
-1.60 ps coming from the early side and between -2.18 and -1.70 ps coming from the late side, so the threshold in
the loop deck lay near -1.8 ps with no hysteresis that the run could resolve, where the SAFF bench gave -0.457 ps.
The model started the runs on its own threshold, so every first decision read fb late where the model expected fb
early, and the model's limit cycle sat 1.3 ps above the transistors'.

The SAFF is being measured in the loop's own setup (fb from the divider through fbbuf, ref with the retime flop and
the comparator clock, from both sides), and the loop bench reads its offset, hysteresis and the flip from each side
from that measurement as soon as it lands.
