# Phase detector: comparator offset against the search range

## Cause

One trim step moves the difference of the two averages by about 1.8 mV. The first comparator had a 2-fin input pair, whose offset sigma of about 25 mV is 14 steps. Chopping cancels the offset in the mean of the two searches, but each search on its own lands offset by that amount. With an untrimmed error of up to 12 steps, a search would often run into code 0 or 63, and the mean of a clipped pair is wrong.

## Fix

The input pair is now 16 fins (offset sigma near 9 mV), with 4-fin latch devices and an 8-fin tail. On the eight mismatch seeds at tt the two chopped codes of one trim differed by at most the amount listed in phasegen-design.md, and no search ended at a code limit. The offsets of the pulse channels also shift each search, and they differ from one select to the next, so the spread of the chopped codes is larger than the comparator alone would give.
