# DCO power window

## Failure

The dco bench at ff stopped in the clean-clone CI run of da5c031 with "2 edges in the power window". The power of
the code just below 5 GHz is taken over whole periods between the first and last rising edges of t0 inside a 0.61 ns
window, and three edges are needed. A window of W holds three edges at any phase only when the period is at most
W / 3, so 0.61 ns was safe only above 4.92 GHz. The code below 5 GHz sits lower than that at ff, and earlier runs
had three edges by the phase at which the window opened. That commit changed the code buffers, which delay every
code change, and we did not check which change moved the phase.

## Fix

The window is 0.7 ns, which holds three edges at any phase down to 4.29 GHz. It adds 0.09 ns to the target deck.
