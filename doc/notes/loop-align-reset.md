# Logic not held in reset during the alignment run

The transistor run started 64 ps away from the phase error it was placed at. The short run that measures the fb
edges should hold the logic in reset, at the preset codes, for its whole length. Its reset source was written as a
PWL that falls at 1 s, and with six significant digits the two corner times both printed as `1`. ngspice took the
non-increasing PWL with a warning and the logic ran from the start, moving the codes, so the fb edges of the
alignment run were not those of the real run. The centring of the lock code used the same run and was off as well.

Fix: the reset is released at 1 us, and every PWL time of the loop decks is written with ten significant digits.
