# Divider edges before the oscillator starts

The transistor run places the reference on an fb edge measured in a short run that holds the logic in reset. The
first attempt took the third fb edge of that run and put it at 3.0 ns, long before the oscillator had settled. While
the supply ramps and the ring leaves reset, the divider gives up to two early fb edges, and the first periods of the
ring run slow (1.7 ns and 3.3 ns between fb edges against 3.2 ns in lock).

Fix: fb edges before the oscillator's release are discarded, and the reference is placed on the fourth edge after it
(about 10 ns), by which time the divider period is within 0.1 % of its locked value.
