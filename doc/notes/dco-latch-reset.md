# DCO latched at the lowest weight

## Failure

At weight 0 only the main legs and the cross-coupled pairs drive the nodes. The main legs form an even loop, and started with the even nodes low and the odd nodes high the ring stays latched. The first reset had only a 32-fin device pair on each node. With the ring supply up, the pull-down on P1 and P3 had to beat every enabled main leg, and the nodes sat near 0.47 V. The ring stayed latched after reset.

## Fix

Reset now also turns the header off and discharges the ring supply (dcohead pulls vbp to vdd and vr to ground). With no pull-up left in the legs, the 16-fin reset devices set P0 to P3 low and P6 and P7 high. P4 and P5 stay near 0.35 V because their own legs still pull down. That state is not the latch, and the ring starts in the right mode once reset falls.

The bench starts a ring latched by initial conditions, checks that it stays latched without reset, then applies and releases reset and checks that it oscillates at the expected frequency (latch_held_before_reset and latch_start_ok). After release the ring runs within about 1.5 ns, most of it the time vbp takes to return from vdd.
