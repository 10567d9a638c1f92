# Quadrature calibration stopped on a range end in its first round

The first calibration failed as soon as one search ended at 0 or 127. With untrimmed errors of +9, -9 and +9 degrees on ck90, ck180 and ck270 and 0.24 degrees a trim step (ff), the first search balances ck180 between ck90 and ck270 while both are still untrimmed. That needs 75 steps above mid-scale, so the search ended at 127 and the calibration failed, although the final codes (27, 102 and 27) lie inside the range. `tb_quad_cal` showed it.

A search that ends at a range end now keeps its clamped mean and the rounds go on. The range failure is judged on the round that moves no code, or flagged with the round limit. A phase error beyond the range still fails (the cases at 40 degrees and with a detector stuck low), now after the rounds that it takes the codes to stop moving.

## Residual after the rounds

The balance between two intervals moves by two trim steps for each code of the middle trim, and each trim is centred on its neighbours only. The quantisation of the three searches adds up along the chain, so when no code moves, ck180 can be left up to about 4 steps from its ideal phase and ck90 and ck270 up to about 3. Rounding the chopped mean up adds a mean error of about -1 step on ck180. A sweep of 60 random error sets within ±9 degrees and comparator offsets within ±1 degree (a scratch testbench around `quad_cal`, not kept) left at most 2.9 steps at 0.45 and at 0.24 degrees a step, with no failure. Rounding the mean half to even removed the mean error (-0.1 step) but not the worst case, so the rounding stayed as the phase-generator design note gives it.

At 0.8 degrees a step at ss, 2.9 steps is 2.3 degrees, against the 1 degree of residual in the quadrature budget. The searches now find their crossings to a quarter code and a joint solve of the last round removes the chain's sum, which leaves at most 1.5 steps (design note on the calibration residual). A search that ends at a range end is now one that ends at 0 or 255 half codes.
