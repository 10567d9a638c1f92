# Phase detector: offset against the search range

## Cause

One trim step moves the difference of the two averages by about 1.9 mV at tt and about 1.1 mV at ff, where the step is only 0.24 degrees. The first comparator had a 2-fin input pair, whose offset sigma of about 25 mV is more than ten steps. Chopping cancels the offset in the mean of the two searches, but each search on its own lands away from the balance by that offset. A search that runs into code 0 or 63 is clipped, and the mean of a clipped pair is wrong.

The pulse channels add their own offset, which differs from one select to the next. On seed 1 at ff, with a 16-fin pair and 2-fin channels, the two ck90 searches ended at 54 and 20 around a balance near 37.

## Fix

The input pair is now 32 fins, with 8-fin latch devices, a 16-fin tail and 4-fin precharge devices. The channel gates and the routing transmission gates are 4 fins, and the filter drivers 8. On seed 1 the channel offsets at tt fell from 7.5, 3.9 and 5.0 mV to 4.3, 3.5 and 4.3 mV (selects 0 to 2), and the ck90 searches at ff ended at 51 and 27. The spread of the chopped codes over the eight seeds is listed in phasegen-design.md.

The runs behind these figures were not recorded. The runs with the 16-fin pair used the comparator of commit b6f48df, and the 32-fin pair and the 4-fin channel gates came in with commit 03e3183. The note was brought up to date in commit 12beb09.
