# Slow fb edge once fb carried its wire

## Failure

The SAFF bench was moved to the divider's own fb pulse (one DCO period, 200 ps) through the real fbbuf, with the
1.5 fF of wire that fb carries in the loop. At tt the fb edge at the SAFF clock took 28.2 ps from 10 to 90 percent,
against 16 ps for ref, and the decision window grew from 1.7 to 2.5 ps with the offset at -0.86 ps
(`CORNER=tt python3 benches/saff.py`, working tree of commit d5bb443 with the new bench).

## Cause

fbbuf's output stage had 2 fins, sized for the SAFF's 10 fins of clock gate alone. The 1.5 fF of wire is about as
much again, and the loop decks other than the settling deck had left it out.

## Fix

The output stage now has 4 fins. The fb edge is 15.9 ps at tt, 23.1 ps at ss and 11.6 ps at ff, and the window is
2.1, 4.0 and 0.54 ps (commit deec281, results in the design note on the bang-bang detector path). The first stage
keeps 1 fin, so the load on the divider's first cell is unchanged.
