# Model's detector across a reference step

## Failure

In the first loop-bench run on the whole logic at tt (`CORNER=tt python3 benches/pll.py loop --lock ...`, design run
of the working tree after commit 290bc1d, run folder build/runs/tt/loop), the transistor step run crossed zero 63.4 ns
after the 16 ps reference step, and the model from the same state had not crossed zero by the end of the 24-cycle
trace. The two traces ran side by side except for two cycles right after the step: the transistor's phase error
improved from edge 3 to edge 4 (-12.17 to -11.83 ps) while the model's still fell (-12.08 to -12.63 ps), and the
model stayed two cycles behind from there on.

## Cause

The model's SAFF read the level of ref at the fb edge as the time since the last reference rise taken modulo the
period. After the step the next rise comes 16 ps more than a period later, so an fb edge 11.5 ps before the moved
rise was 4.5 ps past one whole period, read as ref high, and gave an up decision where the transistor SAFF gave
down. The model applied the step's first correction one cycle late.

## Fix

ref is high for half a period after each rise, and the time since the last rise is not taken modulo the period
(`nenfold/model/saff.py`). Tests: `test_saff_reads_ref_low_before_a_stepped_rise` and
`test_model_step_response_turns_one_cycle_after_the_step` in `tests/test_model_plant.py`, both of which fail on the
old detector. With the fix, the model from the state of that transistor run (the SAFF and divider figures of the
committed tt plant, tests/cases/logic_plant_tt.json, standing in for the run's own, which were not saved) crosses
zero 67.0 ns after the step against 63.4 ns, settles within a quarter of the step 51.2 to 54.4 ns after it against
51.2 ns, and gives a model error of 6.2 to 7.2 percent over modulator states 0 to 192. The loop bench now saves its
block figures (blocks.json) beside the run.
