# Divider state lost to leakage at ss

## Failure

The first cells used lvt devices throughout. At ss (125 °C, 0.665 V) the divider set to N = 16 divided by 8 at 1 GHz in, and at 0.5 GHz it alternated between 4 and 8. At 2 GHz it was still right. The slow cells hold their state on dynamic nodes for half of their own clock period, which is 4 ns in the fourth cell at 1 GHz in, and the off-state leakage of lvt devices at 125 °C discharges those nodes in that time. The oscillator's lowest band at ss is expected near 1.3 GHz, so the search would have counted wrong there.

## Fix

Every device in div23 is now rvt. The divider then divides right at 1 GHz at ss, and at 0.5 GHz in a single run outside the bench. The cost is speed. The highest input frequency for N = 16 fell from about 18 to 14 GHz at tt and from about 14 to 11 GHz at ss, which still leaves a margin of about 1.6 over the oscillator's top band at every corner. The buffers stay lvt, because they are static.

The runs behind these figures were not recorded. The lvt cells are those of the first commit, acc1c5c, and the rvt cells came in with commit b6f48df together with this note.
