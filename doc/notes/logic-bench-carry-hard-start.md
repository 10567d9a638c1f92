# Logic bench: where the model starts in carry_hard_every_boundary

The case drifts the plant at 1/128 LSB a cycle with the carry blend off, so the logic crosses all 15 coarse boundaries about 4,100 edges apart. Each carry's phase excursion must be the one the model's filter gives on the same plant and drift, within 15 percent and the model's limit-cycle swing ahead of the carry.

## The failure

With the count-clock copies and the time-weighted blender, `python3 benches/logic.py` on the working tree after commit fc40b5c (build/logic, the tt plant) failed the case at the carry from coarse 10 to 11. The logic gave 41.6 ps and the model 33.9 ps, 0.4 ps outside the allowance, and the other 14 carries agreed.

The model was run once from the drift's start, at the logic's coarse code and whole integral with a guessed fraction of 0.5, a modulator accumulator of 0, a phase error of 0 and the decision that phase error gives. In the model alone, the excursion at coarse 10 to 11 moved from 33.4 to 39.3 ps as the start integral moved by tenths of an LSB.

## A guessed start was not the only cause

We first started the model from the logic's own state on the drift's first edge, and the case passed with 35.5 ps against 41.6 ps at coarse 10 to 11. That pass was luck. The model's decisions followed the logic's for only 31 edges, so each later carry still met the two loops at unrelated points of their limit cycles. Scratch runs of the case alone (not kept) showed how little it takes:

- From the same start, with the model's drift stepped on every reference edge as the bench steps it, the decisions followed for 124 edges, and coarse 10 to 11 failed again at 41.6 ps against 33.0 ps.
- With a model start from the logic's state 64 edges ahead of each carry, the decisions followed for 4 to 23 edges, and coarse 6 to 7 failed at 22.2 ps against 16.5 ps.
- At coarse 10 to 11, starts 2, 4 and 8 edges ahead of the carry all gave 32.8 ps. A start on the edge that carries gave 41.0 ps.

The logic's excursion is just as sensitive. The last carry gave 16.2 ps in a run of the case alone and 14.6 ps in the whole bench, where the case starts at another simulated time.

## The fix

The model is now started from the logic's state on every edge that carries, and the two runs are compared over the same edges, from that edge to 64 edges before the next carry (or the end of the run). The state is read from the logic as that edge finds it:

| field | source |
|---|---|
| band, coarse, integral with its 8 fractional bits | the filter's reference registers after the edge before |
| modulator accumulator | `filter.slots.accumulator` on the edge, after the cnt edges before it |
| phase error | the fb edge nearest the reference edge |
| decision read | `up` on the edge |
| decision applied on the edge before | `up` on the edge before, because the tracking gear is never late |

The model's Loop releases its oscillator about one divider period ahead of its first edge, so the state passes through the model's `edge_state` first, which mends the accumulator and the phase error for the cnt edges on the way. The check "model started from the logic's state" then requires the model's first edge to find exactly the logic's band, coarse, integral, accumulator and decision, and the phase error within 0.05 ps. CODES must show the same coarse and whole integral. A second model start, 64 edges ahead of each carry, gives the model's limit-cycle swing before it. The 15 percent, the swing allowance, the drift and the plant are unchanged, and the case's worst excursion against the DJ limit is still taken over the windows from 64 edges ahead of each carry.

## Result

`python3 benches/logic.py` on the working tree after commit fc40b5c (build/logic, the tt plant) ran 24 cases in 82.5 s of CPU time with 0 failures. carry_hard_every_boundary passed in 35.5 s, and every one of its 30 model starts found the logic's state. The model's decisions followed the logic's for 24 to 244 edges after each carry.

| carry from coarse | logic (ps) | model (ps) | model's swing ahead (ps) |
|---|---|---|---|
| 0 | 6.5 | 6.7 | 1.8 |
| 1 | 8.1 | 8.6 | 1.2 |
| 2 | 13.8 | 13.4 | 1.8 |
| 3 | 4.7 | 4.8 | 1.9 |
| 4 | 12.2 | 11.9 | 2.0 |
| 5 | 19.4 | 18.9 | 2.2 |
| 6 | 22.2 | 21.8 | 2.2 |
| 7 | 86.3 | 85.3 | 2.2 |
| 8 | 15.8 | 15.5 | 2.1 |
| 9 | 14.2 | 14.0 | 2.3 |
| 10 | 41.6 | 41.0 | 2.1 |
| 11 | 23.8 | 23.5 | 2.4 |
| 12 | 20.2 | 19.9 | 2.3 |
| 13 | 12.7 | 12.9 | 2.6 |
| 14 | 14.6 | 14.8 | 2.5 |

The largest difference is 1.0 ps at the MSB carry (coarse 7 to 8), and the largest share is 6 percent at coarse 1 to 2, so the comparison holds without the swing allowance.
