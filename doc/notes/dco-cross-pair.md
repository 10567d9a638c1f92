# DCO cross-coupled pair too weak

## Failure

With the cross-coupled pair at 40 fins against about 510 fins of leg drive, the ring started at full weight in a mode where P1 and P5 ran in phase. The main legs alone form an even loop of eight inverters, and a weak pair does not keep the stages differential, so the ring can settle into a mode other than the one with 45 degrees between adjacent phases.

## Fix

We set the pair to about a fifth of the node drive (80 fins against 376 fins of fixed main and weight legs in the final sizing). Every run since then has shown the eight phases in order at 45 degrees. The stronger pair also narrows the band, which the fixed main leg was resized for.
