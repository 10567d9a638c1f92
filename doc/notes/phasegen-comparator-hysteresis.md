# Phase detector: comparator hysteresis from the SR latch

## Cause

The StrongARM outputs drove a NAND SR latch directly. The NAND input on the side that will not switch sees no Miller charge, while the other side does, so the load on outp and outn depended on the latch's stored state. In the planted-skew run at tt the comparator kept its previous decision against a 4 mV input of the other sign, which is more than two trim steps.

## Fix

Each StrongARM output now drives one 1-fin inverter, and a NOR SR latch sits behind the two inverters. Both latch outputs see the same load whatever the latch holds. q and qb carry equal loads too (the output inverter on qb and a dummy inverter on q). After the change every planted decision at tt was right in both chop states.

Both observations come from the planted-skew runs of `CORNER=tt python3 benches/phasegen.py`, and their code states were not recorded. The note came in with commit b6f48df.
