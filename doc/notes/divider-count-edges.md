# Slow edges on the count output

## Failure

The first cntbuf had two 1-fin inverters. Into the 1 fF logic input and its wire, its output edge took 26.7 ps from 10 to 90 percent at tt, against the 15 ps we size the buffers for.

## Fix

The output inverter is now 2 fins, which gives 14.5 ps at tt and 25 ps at ss. The first inverter stays at 1 fin, so the load on the third cell's clock does not change.
