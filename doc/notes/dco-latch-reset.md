# DCO latched at the lowest weight

## Failure

At weight 0 only the main legs and the cross-coupled pairs drive the nodes. The main legs form an even loop, and started with the even nodes low and the odd nodes high the ring stays latched. The first reset had only a 32-fin device pair on each node. With the ring supply up, the pull-down on P1 and P3 had to beat every enabled main leg, and the nodes sat near 0.47 V. The ring stayed latched after reset.

The second reset turned the header off by pulling vbp to vdd and discharged the ring supply. It worked at tt but not at ss. After release vbp took about 2 ns to come back through the bias resistor and the 240 fF on vbp, the ring supply rose just as slowly, and the ring drifted back into the latch before it had the gain to oscillate.

## Fix

The header now has a 4000-fin pFET switch in series, driven by rst, and vbp is left alone. During reset the switch is open and a 64-fin nFET empties the ring supply, so the 16-fin reset devices set P0 to P3 low and pull P4 to P7 up with nothing in the legs to fight them. On release the supply returns within about 0.2 ns and the ring starts from the reset state at every corner. The switch costs about 27 mV of ring supply at tt and 3.5 percent of frequency at the top of the ss range.

The bench starts a ring latched by initial conditions, checks that it stays latched without reset, then applies reset for 0.7 ns, releases it and checks that the ring oscillates within 5 percent of its frequency at that code (latch_held_before_reset and latch_start_ok). The operating point under the latched initial condition does not converge at ff, so that transient starts from the initial condition without one.

The runs behind these figures were not recorded. The note came in with commit b6f48df, and the supply switch with commit 12beb09.
