# DCO decks that start latched

## Failure

With the fine legs rebuilt as 4-stacks (design note: DCO fine code not monotonic at the f5 carry), the dco bench at
tt stopped in the spacing sweep: seeds 1, 2 and 5 showed no tap edge in their first slot (weight 0), and the ring
only started when the code moved to full scale 1.5 ns later. The node voltages showed the even nodes at 0.58 V and
the odd ones at 0.035 V from the first picosecond, which is one of the two latched states of the ring at weight 0
(design note: DCO latched at the lowest weight).

## Cause

The decks solved their operating point with reset low and a nodeset at the state that reset forces (P0 to P3 low,
P4 to P7 high). That state is not a DC solution, and under some mismatch draws Newton went on to a latched one. The
0.3 ns reset pulse of these decks then emptied the ring supply only to about 0.4 V, and the 16-fin reset devices
could not pull the latched nodes over. A nodeset at mid-rail moved seed 5 into the other latched state and freed
seeds 1 and 2. The original fine legs had the same exposure, and those seeds happened to land on the balanced point.

Solving the operating point with reset high removes the latch, but the ring supply then starts near 0.23 V and the
frequency settles with a time constant of about 0.35 ns: 0.6 percent low 1.2 ns after the release at tt, and within
0.02 percent only after 2.7 ns. That would add about 1.7 ns to every deck.

## Fix

Every deck that does not start latched now holds the nodes at the reset state while the operating point is solved
(`.ic` without `uic`). The supply, the bias and every inner node then start at their own levels, and the ring runs
from the first picosecond. The 0.3 ns reset pulse stays. Seeds 1 and 5 at weight 0 started at once, and at tt the
frequency at one code was 0.007 percent off its value at 4.5 ns when the first slot begins (1.3 ns), against
0.3 percent with a nodeset. The slow drift of the switched-out band elements is smaller from this start as well
(design note: DCO frequency drift after the start).

The latched-start deck keeps its own initial condition with `uic` and its 0.7 ns reset, and still checks that reset
clears a latched ring (latch_start_ok).

Run: scratch decks of `nenfold.dcobench` at tt, seeds 1, 2, 5 and 6, band 5, working tree of the dco branch after
commit d5bb443, outside CI.
