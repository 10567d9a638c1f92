# No operating point with the divider in the deck

## Failure

With the supplies at full voltage at time zero, ngspice found no DC solution for the divider and aborted with every node at NaN. It failed at ss and ff in every clock and program state we tried, and at tt with the clock low. A single 2/3 cell and the extension gate solve on their own. In the chain, each clock phase leaves some TSPC nodes held only by off devices, and the outputs of one cell clock the next, so Newton's method has nothing to anchor those nodes. Raising gmin, adding rshunt, more gmin or source steps, and the sparse solver did not help.

## Fix

The divider bench ramps every supply from 0 to vdd over 100 ps and starts the clock after the ramp. The operating point is then the trivial one at 0 V, and the cells reach a legal state within three division periods. A deck that contains the divider must either ramp its supplies in the same way or start with `uic`.
