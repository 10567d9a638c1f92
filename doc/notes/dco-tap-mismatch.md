# DCO phase spacing set by the tap buffers

## Failure

With 4-fin tap buffers the spacing error under mismatch was 3.6 and 3.9 degrees on the first two seeds, and 4.45 degrees as mean plus 3 sigma. The ring legs are hundreds of fins wide and add little. The error comes from the threshold offset of each tap buffer (about 9 mV sigma for 4 fins) against the slew of the ring node, which is about 15 mV/ps at 5 GHz. Each tap then moves by about 1 degree sigma, and the worst of eight intervals over 64 codes lands near 2.5 sigma of the difference of two taps.

## Fix

The tap buffers are now 16 fins each. Seed 2 dropped from 3.9 to 1.8 degrees, as the square-root law predicts. The extra gate load is about 2 percent of the ring node.

The runs behind these figures were not recorded. The 16-fin tap buffers are already in the first commit, acc1c5c, so the runs with 4-fin buffers are not in the repository's history. The note came in with commit b6f48df.
