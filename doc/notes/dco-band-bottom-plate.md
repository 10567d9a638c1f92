# DCO band elements that are switched out

## Observation

An element that is switched out leaves its bottom plate floating, and the plate follows the ring node through the element capacitor. Near the bottom of the swing it falls about 0.15 V below ground, where the switch conducts in reverse and clamps it. An element that is out therefore still loads the node somewhat, and the load is lossy. The measured band steps include this effect at every corner.

## Simulation

Newton fails now and then at the band-line nodes (b1 most often) with a step limit of 1.5 ps or more, at a time point that depends on the step. A smaller step passes the same point. The bench therefore runs each deck at 1.5 ps and reruns it at 1.0 ps and then 0.7 ps only after a "Timestep too small" abort, keeping the log of the failed attempt. One cause was the unloaded output of the tap dummies (design note: Dummy load without a wire load on its output); with its wire load in place the stops are rarer but still occur at code changes above 1.5 ps.

## Not done

A bias for the floating plates (for example a weak device to mid-rail) would remove the clamp but adds a device an element, which the transistor budget does not allow.

The runs behind these observations were not recorded. The note came in with commit b6f48df and was brought up to date in commit 5651fa8.
