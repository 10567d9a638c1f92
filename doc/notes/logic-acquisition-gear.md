# Reset-default acquisition gear and the starting phase

With the reset defaults (acquisition kp of one fine LSB and ki_shift of 2, tracking kp of half an LSB and ki_shift of 4), the behavioural loop of `tb_nenfold_logic` did not lock within 4 µs of a cold start at N = 16. The searches left 5 fine LSBs of frequency error, but the phase at the start of the acquisition gear is wherever the divider happens to be, up to half a reference period. One LSB of proportional term moves the phase 1.5 ps a cycle, so the integral path did the pull-in, overshot, and the loop went on in a slow oscillation of about ±0.9 ns and a period near 500 cycles, which the half-LSB tracking gear damps by only about a fifth each half period. It was still swinging ±0.6 ns 1,500 cycles after reset.

The testbench then wrote an acquisition kp of 6 LSBs during the bias settle, and with it both cold starts of that testbench (N = 16 and N = 13) locked 773 reference cycles (2.47 µs) after reset. That run and the failing cold start above were made with `python3 tests/logic/run.py` on a code state that was not recorded, and they came into this note with commit 4ea2420. The reset defaults are now the gears the loop model chose with the starting phase spread over a whole reference period (design note on the acquisition crossover): an acquisition kp of 12 LSBs, ki_shift 1 and one cycle of latency for 160 cycles, four shift steps of 16 cycles, and a tracking kp of 1/4 LSB with ki_shift 6. The testbench no longer writes GEARS, and its cold start at N = 16 locks 801 reference cycles (2.56 µs) after reset (`python3 tests/logic/run.py` at commit 8c329a7, with the edge count printed from a copy of the testbench).
