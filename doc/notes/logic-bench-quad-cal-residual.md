# Calibration leaves the trims more than one code from their true codes

## Failure

In the logic bench's quad_cal_offset case (untrimmed errors of 3.1, -2.2 and 1.3 degrees on ck90, ck180 and ck270, 0.45 degrees a trim step, a comparator offset of 4 steps) the calibration finished in 5 rounds without a failure flag, but left the trims at 56, 67 and 60 against true codes of 57.11, 68.89 and 61.11. That is 1.1, 1.9 and 1.1 codes low, against the case's limit of one code. Every one of the 15 searches ended within 0.78 codes of its own crossing.

## Cause

Two effects add up, and we checked both on a search-level copy of the old calibration in a scratch script, which gave the bench's 56, 67 and 60.

- Each search returned the floor of its crossing. The binary search keeps the highest code that is not late, and with an offset of a whole number of steps both chop states see the same fraction, so the mean (c0 + c1 + 1) >> 1 is exactly floor(crossing). Every search was biased low by the fraction of its crossing, half a code on average.
- The detector compares adjacent intervals, so a search centres its trim between its neighbours as they stand. With q the error of each search and x the error of each trim, the converged codes obey Ax = 2q, where A is the discrete Laplacian with ck0 and ck360 as fixed ends. Its inverse gives x180 = q90 + 2 q180 + q270 and x90 = (3 q90 + 2 q180 + q270) / 2, so three searches half a code low leave ck180 about two codes low and ck90 and ck270 about 1.5.

Over 2,000 random cases (errors up to 60 codes either way, 0.24, 0.45 and 0.8 degrees a step, offsets within 6 steps, every other one a whole number of steps) the old calibration left 56 percent of the cases beyond one code, the worst at 3.67 codes, and 8 cases ended on the round limit.

## What the detector can tell

The decision for one trim depends on the trims only through k = 2 t180 - t90 - t270 (and its rotations), a whole number, compared with d, the second difference of the untrimmed errors in codes. Chop low sees sign(k - d + o) and chop high sign(k - d - o), with o the offset in steps. Whatever the trials, they learn only floor(d - o) and floor(d + o), which place d within one code. A trial of the trim under search moves k by 2, so the seven-bit search alone learns d to two codes, and a trial with a neighbour moved by one code supplies the rest.

The true codes are A⁻¹d. With each d known to one code, ck180's true code is known to a range (1 + 2 + 1) / 2 = 2 codes wide and ck90's and ck270's to 1.5 codes. When ck180's range starts on a half code, no whole code lies within one code of all of it, so no calibration on this detector meets the one-code limit in every case. For example, second differences of 0.05, 0 and 1.05 codes and of 0.95, 0.95 and 1.95 codes give the same decision in every trim state, while their true ck180 codes are 1.85 codes apart (a test in tests/test_model_quad_cal.py). The best estimate, the middle of each range solved and rounded, left 2.6 percent of 200,000 random cases beyond one code, the worst at 1.48 codes (a scratch script, not kept).

## Fix

We made the calibration reach that estimate with small changes to the searches and one solve at the end.

- Half-code search. Each chop state now runs eight trials, a binary search of the crossing in half codes. The last trial lowers a neighbour by one code (ck180 for ck90 and ck270, ck90 for ck180), which moves the crossing by half a code, and the neighbour returns on the next edge. A neighbour at code 0 is raised instead, together with the trim under search. We put this trial in every search rather than in a separate final pass, so every search has one shape, and the rounds converge on the better estimate.
- Unbiased estimate. With half codes h0 and h1, the crossing is estimated as (h0 + h1 + 1) / 4 codes, the middle of the final bracket, within a quarter code. The search applies the nearest whole code and keeps the residual in quarter codes, two bits a trim.
- Joint solve. When a round moves no code, every search of that round saw the final codes of its neighbours, so the three residuals r are half the Laplacian of the trims' errors. The errors are A⁻¹ 2r, (3, 2, 1), (2, 4, 2) and (1, 2, 3) over 8 of r in quarter codes, formed with shifts and adds and rounded to whole codes. The solve is added on one edge after the last search, with the select idle, so each search's own code stays within 0.75 codes of its crossing. Solving once costs one edge, where carrying the residuals through the rounds would reach the same codes in more rounds.

The chop rule is unchanged: each trim is searched once in each chop state and takes the mean of the two results. The range failure is now a search that ends at 0 or 255 half codes in either chop state of the round that moves no code, and the trims are then left as searched.

In the worst case the trims end within 1.5 codes (ck180) and 1.25 codes (ck90, ck270) of their true codes, against 3.67 before. The logic bench (`python3 benches/logic.py` at commit e601538) passed all 19 cases with failures = 0 and reset_unknown_outputs = 0. Its quad_cal_offset case ended at 57, 69 and 61, every search within 0.33 codes of its own crossing.

## Results

| run | worst residual, codes | beyond one code | rounds at most |
|---|---|---|---|
| scratch sweep, old calibration, 2,000 cases | 3.67 | 56 percent, and 8 on the round limit | 8 |
| scratch sweep, new calibration (the model's mirror), the same 2,000 cases | 1.42 | 2.6 percent | 8 |
| `python3 -m pytest -s tests/test_model_quad_cal.py`, 1,000 cases on the mirror | 1.41 | 3.2 percent | 8 |
| the same, 30 cases on the RTL in Icarus, identical to the mirror trial by trial | 1.06 | 1 case | 8 |

The pytest runs were at commit 627e32c. The RTL cross-check also holds on 14 further cases: the bench case, ck90 past the range, a stuck detector, one chop state pinned near either end, ck90 near code 0 without a failure, the round limit, codes written before the start with a neighbour at code 0, waits of 6 and 0, and five random cases.

Calibration time, in reference cycles from the edge that starts it to the edge that sets cal_done, at the reset wait of 4:

| case | before | after |
|---|---|---|
| n rounds | 210 n | 240 n + 1 |
| quad_cal_offset, 5 rounds | 1,050 (cal_done on W + 1082) | 1,201 (W + 1233) |
| ck90 40 degrees late, 6 rounds, range failure | 1,260 (W + 1292) | 1,441 (W + 1473) |
| comparator stuck low, 1 round | 210 (W + 242) | 241 (W + 273) |
| round limit of 10 | 2,100 | 2,401 |

quad_cal grows from 437 to 819 generic cells and from 62 to 78 flops (Yosys 0.69, `synth -top quad_cal` on the module alone, run by hand).

## Open

- About 3 percent of random cases still end between one and 1.5 codes from their true codes, which is the detector's limit and not the logic's. At ss, with 0.8 degrees a step, 1.5 codes is 1.2 degrees against the 1 degree of residual in the quadrature budget. Meeting one code in every case needs finer trim steps or a detector that sees sub-code phase.
- The logic bench waits for cal_done up to W + 2196, sized from seven trials a chop state (10 rounds of 210 cycles plus 96). The bench's cases end well inside it, but a calibration run to the round limit of 10 would now end on W + 2433.
- A trim whose crossing in one chop state lies beyond the range fails on the range even when its true code is inside it, for example a true code of 126 with an offset of 4 steps. This is as before, and is the chop spread that the trim range must hold.
