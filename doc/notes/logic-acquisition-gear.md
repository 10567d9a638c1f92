# Reset-default acquisition gear and the starting phase

With the reset defaults (acquisition kp of one fine LSB and ki_shift of 2, tracking kp of half an LSB and ki_shift of 4), the behavioural loop of `tb_nenfold_logic` did not lock within 4 µs of a cold start at N = 16. The searches left 5 fine LSBs of frequency error, but the phase at the start of the acquisition gear is wherever the divider happens to be, up to half a reference period. One LSB of proportional term moves the phase 1.5 ps a cycle, so the integral path did the pull-in, overshot, and the loop went on in a slow oscillation of about ±0.9 ns and a period near 500 cycles, which the half-LSB tracking gear damps by only about a fifth each half period. It was still swinging ±0.6 ns 1,500 cycles after reset.

The defaults are register reset values that the loop model will set. The testbench writes an acquisition kp of 6 LSBs (GEARS = 0x412c) during the bias settle, and with it both cold starts of that testbench (N = 16 and N = 13) lock 773 reference cycles (2.47 µs) after reset. The failing case is left for the model, which must choose the acquisition gear with the starting phase spread over a whole reference period.
