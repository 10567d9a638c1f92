# Loop logic for the first closed loop

`loop_core` is the wrapper that the loop decks co-simulate until they move to `nenfold_logic`. It was first built with its own filter and lock detector, and it is now built on the `pi_filter`, `freq_counter` and `lock_detect` of the loop logic (design note of the loop logic) with fixed settings. It runs the tracking gear only and has no sequencer, search, registers or calibration.

| setting | value |
|---|---|
| kp | 1 (half a fine LSB, through the count-clock modulator) |
| ki_shift | 4 (1/16 LSB) |
| lock window | 64 cycles, integral within ±2 LSB of the window mean |
| count window | opens on the third edge after rst falls |

While rst is high the filter loads band, coarse and the integer part of the integral from the preset inputs, with the fraction and the modulator accumulator at 0, and the codes show the presets until the first cnt edge. The first decision is taken on the first edge with rst low.

The filter of the runs in the note on the first closed loop was the earlier one, with kp of one whole LSB added to the truncated integral and carries kp LSBs inside either end of the fine range.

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

`benches/cosim_build.sh` builds build/cosim/loop_core.so beside build/cosim/nenfold_logic.so, and `tests/logic/tb_loop_core.sv` checks the packing, the presets, lock on a dithering loop and no lock with a count for the wrong N.
