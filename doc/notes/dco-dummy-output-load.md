# Dummy load without a wire load on its output

## Observation

The oscillator decks run with a 1.5 ps step limit because Newton stops converging at larger steps ("Timestep too
small", always naming the band line b1). To find the cause we ran a 1.5 ns deck at tt with a 3 ps limit, each time
with one part of the oscillator taken out:

| taken out | result |
|---|---|
| nothing | stops at 0.25 ns |
| supply header (ideal supply instead) | stops at 0.16 ns |
| coarse legs | stops at 0.23 ns |
| cross-coupled pairs | stops at 0.26 ns |
| reset devices and reset pulse | stops at 0.47 ns |
| band switches (the stop moves to line c0b) | stops at 0.28 ns |
| the eight tap dummies | runs through |
| fine legs | runs through |

The second inverter of each dummy drove a node with no capacitor at all, only the drains of two 2-fin devices, and
in the stopped runs that node switched rail to rail in under 10 ps, three time points.

## Fix

The dummy's output carries the 0.15 fF local wire load that every other local node has. With it the 7 ns deck runs
through at a 3 ps limit (2,362 time points against 4,692 at 1.5 ps, 100 s of CPU time against 211 s). At ff, where
every oscillator deck used to stop at 1.5 ps and run again at 1.0 ps, two mismatch seeds of 16 code changes each ran
through at 1.5 ps.

## Not fixed

With mismatch on, a 3 ps limit at tt and a 2 ps limit at ff still stop at a code change (four seeds of four at ff,
each within the 20 ps edge of a code line). Before the fix, tolerances (vntol up to 0.1 mV, abstol, chgtol), gear
integration, KLU and a 100 ohm load on b1 had not moved the stop. The decks stay at 1.5 ps with the reruns at
smaller steps. On 16 codes of a tt seed, 1.5 ps and 2 ps gave spacing errors within 0.05 degrees of each other.

The commands behind these runs were not recorded. The wire load on the dummy output came in with commit 5651fa8 together with this note, so the runs before the fix used the dummy of its parent, f0cb683.
