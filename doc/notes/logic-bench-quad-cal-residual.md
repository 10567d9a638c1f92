# Calibration leaves the trims more than one code from their true codes

## Failure

In the logic bench's quad_cal_offset case (untrimmed errors of 3.1, -2.2 and 1.3 degrees on ck90, ck180 and ck270, 0.45 degrees a trim step, a comparator offset of 4 steps) the calibration finished in 5 rounds without a failure flag, but left the trims at 56, 67 and 60 against true codes of 57.11, 68.89 and 61.11. That is 1.1, 1.9 and 1.1 codes low, against the case's limit of one code.

## Cause

The searches themselves are right. Every one of the 15 searches, in both chop states, ended within 0.78 codes of the zero crossing of its own detector with the other trims as they stood, so the chopped mean cancelled the offset. Each search centres its phase on its neighbours only, and the quantisation of the three searches adds up along the chain, as the design note on the calibration range found (up to about 4 steps on ck180 and 3 on ck90 and ck270). Rounding the chopped mean up adds about a step of bias on ck180.

## Fix

None on this branch. The calibration is the logic's to change, and the case stays as a listed miss.

## Runs

`signoff sim signoff/nenfold.toml logic` at commit 0fe908c.
