# Phase detector: kickback through the select gates

## Cause

The filter outputs reached the comparator through the select transmission gates, with the last filter capacitor (10 fF) on the channel side of the gate. In the first 10 ps of each evaluation the input pair pulls its gates down through its gate capacitance, and the gate resistance kept most of that charge on the small gate node. With mismatch the two select gates differ, so the kick differed between inp and inn. On seed 1 at tt the difference was 12 mV at the moment of decision, of the same sign whatever the comparator decided, and it changed from one select to the next. The codes found in the two chop states then disagreed by up to 30 steps, and the offsets inferred from the three selects did not fit a single comparator offset.

## Fix

The last filter capacitor now sits at the comparator inputs (10 fF each, inside phdet_comp), and R3 in the channel is 35k, so the select gate's few kohm make up the old 40k. The kick is taken by the local capacitor. On the same seed the differential kick at the decision fell to about 0.3 mV and the common-mode kick to about 26 mV. Near the comparator the filter is unchanged, so the settling and ripple figures still hold.

The runs behind these seed-1 figures were not recorded. The capacitors at the comparator inputs came in with commit 03e3183, and this note with commit 12beb09.
