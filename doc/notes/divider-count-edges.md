# Slow edges on the count output

## Failure

The first cntbuf had two 1-fin inverters. Into the 1 fF logic input and its wire, its output edge took 26.7 ps from 10 to 90 percent at tt, against the 15 ps we size the buffers for.

## Fix

The output inverter is now 2 fins, which gives 14.5 ps at tt and 25 ps at ss. The first inverter stays at 1 fin, so the load on the third cell's clock does not change.

The figures after the fix are count_edge_ps of `CORNER=tt python3 benches/divider.py` and the same at ss, on the decks of commit b6f48df, which added this note (design note on the feedback divider, Results). The run of the first cntbuf was not recorded. Its 1-fin output stage is not in the repository's history, because the first commit, acc1c5c, already has the 2-fin stage.
