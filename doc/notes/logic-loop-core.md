# Loop logic for the first closed loop

`loop_core` is the wrapper that the loop decks co-simulate until they move to `nenfold_logic`. It keeps the first loop's PI filter and lock detector, renamed `first_pi_filter` and `first_lock_detect` so that `pi_filter` and `lock_detect` could change for `nenfold_logic`, and it uses the new `freq_counter` with its first window opened on the fourth edge after reset, as before. A scratch testbench that ran it beside the wrapper of commit d5bb443 over 9,000 cycles, six resets, three count rates and a wrong N saw no output differ on any edge. The scratch testbench was not kept, and the code state of its run was not recorded.

The filter adds a proportional term of one whole fine LSB to the truncated integral, steps the integral by 1/16 LSB, and carries into coarse kp LSBs inside either end of the fine range. The lock detector asks for the integral code to stay within ±4 LSB of its value at the start of a 64-cycle window, coarse off its limits and the last count within ±1, and drops lock on a limit held for 64 cycles or a summed count error beyond ±2. Presets load on every edge while rst is high, and the first decision is taken on the first edge with rst low. These modules keep the faults that the design review found in them (the truncated integral, the whole-LSB kick, the lock test that cannot fail), which `nenfold_logic` fixes.

## Co-simulation vectors

vlnggen reorders ports, so `loop_core` has one input and one output vector. In the d_cosim instance the first node of each list is the most significant bit.

| bits | input `din[18:0]` |
|---|---|
| 0 | clk (reference) |
| 1 | rst |
| 2 | up |
| 3 | cnt |
| 6:4 | band preset |
| 10:7 | coarse preset |
| 16:11 | fine preset |
| 18:17 | nsel (N - 13) |

| bits | output `dout[17:0]` |
|---|---|
| 6:0 | band thermometer (bit k high when band > k) |
| 10:7 | coarse |
| 16:11 | fine |
| 17 | locked |

`benches/cosim_build.sh` builds build/cosim/loop_core.so beside build/cosim/nenfold_logic.so, and `tests/logic/tb_loop_core.sv` checks the packing, the presets, lock on a dithering loop and no lock with a count for the wrong N. The two files of the first loop go when the loop decks move to `nenfold_logic`.
