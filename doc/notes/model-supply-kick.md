# Ring supply kick: the recovery fit read a decay of 60 ns

## Failure

The first impulse-sensitivity deck put one 10 fC kick into the ring supply vr and fitted the edges' drift to an
exponential recovery of vr. The fit gave a time constant of 60 ns and a delay of 1.3 ps/fC, a hundred times the node
sensitivity (design run at tt on the working tree after commit 5494849).

## Cause

vr recovers within one oscillator period, because the ring itself is a low-impedance load on it (about 50 Ohm against
the 1 pF decoupling capacitor). The fit followed the supply's ripple over the cycle, not a recovery.

## Fix

The deck now puts four 10 fC kicks into vr, 2.3 periods apart, and takes each kick's delay like a node kick's, as the
step between the edge trends before and after it. At tt the delay is -0.0091 ps/fC, with a spread of 3 percent over
the four kicks (`CORNER=tt python3 benches/pll.py model`, commit a30d899).
