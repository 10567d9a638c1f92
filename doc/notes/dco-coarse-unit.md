# DCO coarse unit and power

## Failure

The first ring used a coarse unit of 16 fins, so the fine LSB leg was a four-fin stack. To hold the band near 27 percent the fixed main leg had to be about 2.5 times the 271 fins of weight, and the cross-coupled pair added more. The ring current scales with the total leg width and hardly with frequency, because the band capacitance that brings the ring down to 5 GHz replaces the speed it gives up. The bare ring drew 22 mA with a 480-fin main leg (15 mW at 0.7 V), well over the 10 mW budget at 5 GHz.

## Fix

We halved the coarse unit to 8 fins. The fine unit is then a quarter fin, so f0 is a stack of eight single fins and f1 a stack of four. Both copies of each of these legs share the rail-side part of the stack, because only one copy conducts at a time, which saves 12 devices a node. The measured stack currents are 0.28 and 0.55 of a two-fin stack against the ideal 0.25 and 0.5, so the fine code stays monotonic across the f5 carry.

The cost is transistor count. The ring, header and band banks held 939 devices against the planned 700 when this change was made (1,037 in the present netlist, design note: DCO).

The runs behind these figures were not recorded. The note came in with commit b6f48df, and its device count was brought up to date in commit efa657f.
