# Loop logic for the first closed loop

The loop logic is a bang-bang PI filter, a frequency counter and a lock detector, all clocked by the 312.5 MHz reference with an active-high synchronous reset. `loop_core` wraps them for co-simulation in ngspice through d_cosim and Verilator. It has no gear input yet and runs the tracking gear.

## Filter

The retimed detector output `up` is high when fb was late, so the DCO must speed up and the fine code rises. The decision is used on the first rising reference edge after the retime flop, which captures on the falling edge. The fine code therefore moves one reference cycle after the SAFF decision, as design review finding R2 requires.

- The proportional path adds `kp` fine LSBs to the integral fine code, up or down, on every cycle.
- The integral path steps an accumulator with 8 fractional bits by 2^-ki_shift fine LSB on the same edge.
- When the integral fine code would come within `kp` of either end of 0 to 63, it carries into coarse (fine -32 and coarse +1, or fine +32 and coarse -1). Carrying early keeps the proportional kick from being clipped.
- Coarse saturates at 0 and 15 and never wraps. At a coarse limit the integral is held and the fine code stops at 0 or 63.
- Band, coarse and fine presets are loaded on every edge while reset is high. The band is not moved by the filter.

The integral code passed to the lock detector is coarse × 32 + integral fine, which stays continuous across a carry.

| gear | kp (fine LSB) | integral step (fine LSB) | used in |
|---|---|---|---|
| tracking | 1 | 1/16 (`ki_shift` = 4) | `loop_core`, the behavioural loop |

With 0.047 percent a fine LSB, kp = 1 moves the fb edge by 1.5 ps a reference cycle at 5 GHz. The tracking gear settled from the behavioural loop's start (two fine LSBs and 30 ps off), so no other gain was tried in the loop.

## Frequency counter

`cnt` (the divider's second cell, about 1.25 GHz at N = 16) clocks a binary counter whose Gray-coded copy crosses into the reference domain through two flops. A window closes every 64 reference cycles and the count is the difference of two samples. The first window opens four cycles after reset, once the cnt-domain counter has left its own reset. The counter must see `cnt` edges during reset, which the running DCO provides.

| N | target (64·floor(N/4)) |
|---|---|
| 13, 14, 15 | 192 |
| 16 | 256 |

## Lock detection

Lock is asserted when all three hold on the same cycle:

- the integral code has stayed within ±4 LSB of its value at the start of a 64-cycle window,
- coarse is not at 0 or 15 (a code at its limit),
- the last count was within ±1 of target.

Lock is lost when coarse stays at a limit for 64 cycles, or when the count errors summed since lock leave ±2. A loss restarts the integral window and waits for a fresh count, so the flag cannot toggle every window on a loop that is still slipping (design review finding R5).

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

The library is built into build/cosim/ by `benches/cosim_build.sh`, and the Icarus testbenches run with `python3 tests/logic/run.py`. The testbenches cover the one-cycle latency, both carries, both coarse limits, the counter targets at N = 13 to 16 with the sign of an off-frequency count, lock on a steady loop, no lock and loss of lock on a saturated slipping loop, and unknown outputs after reset.
