# Loop logic

The loop logic runs on the 312.5 MHz reference clock, with a frequency counter and the fine-code modulator on the divider's count clock (cnt, the second 2/3 cell's output, floor(N/4) rising edges a reference cycle). A sequencer takes the loop from reset through a bias settle, a binary search of the band and then of the coarse code, an acquisition gear, a stepped gear shift and a tracking gear to lock, and then calibrates the quadrature trims. A bang-bang PI filter steers the codes in every gear, a lock detector watches the integral path, the decisions, the code limits and the frequency count, and a register port sets every gain, window and preset. Each module is one file in rtl/, under the top module `nenfold_logic`.

| module | file | function |
|---|---|---|
| nenfold_logic | nenfold_logic.sv | top, packs every port into vectors for d_cosim |
| regs | regs.sv | register port, register fields and status |
| sequencer | sequencer.sv | start-up sequence and operating modes, gear in force and its shift, DCO reset and bias power-down |
| freq_search | freq_search.sv | binary search of band, then coarse |
| freq_counter | freq_counter.sv | cnt edges over 64 reference cycles, Gray crossing |
| pi_filter | pi_filter.sv | decision latency, integral and proportional paths, carry, carry blend and saturation, delta-sigma modulator |
| lock_detect | lock_detect.sv | lock and loss of lock |
| quad_cal | quad_cal.sv | chopped binary searches of the ck90, ck180 and ck270 trims |

Every flop on the reference clock has a synchronous active-high reset, which must be held for at least two rising reference edges, because the filter loads its presets from registers that are themselves reset on the first edge. The cnt-domain flops are reset asynchronously while the DCO is held in reset, because cnt stops then.

## Ports

ngspice's d_cosim takes one node list for the inputs and one for the outputs, first node most significant. vlnggen's shim reads ports of at most 32 bits (it masks with an `int` shift), and Verilator declares ports grouped by size class, in declared order within a class. The top therefore has one 26-bit input vector and three output vectors of 17 to 32 bits, which d_cosim lists in the order dout, dtrim, dstat. The bit positions below are also kept as Python data in nenfold/logic_ports.py, whose test checks them against the RTL and against Verilator's port order.

| din bits | signal | function |
|---|---|---|
| 0 | clk | reference clock |
| 1 | rst | synchronous reset |
| 2 | up | retimed decision, high when fb was late |
| 3 | cnt | count clock |
| 4 | dec | phase-error detector decision |
| 5 | we | register write enable |
| 9:6 | addr | register address |
| 25:10 | wdata | register write data |

| dout bits | signal | function |
|---|---|---|
| 6:0 | band thermometer | bit k high when band > k; it drives band line b(k+1) through the complement output of its code buffer, so element k+1 is switched in while band ≤ k |
| 10:7 | coarse | |
| 16:11 | fine | |
| 17 | dco_reset | high holds the DCO in reset |
| 18 | bias_pd | high powers the bias down |
| 22:19 | ext, p2, p1, p0 | divider program, {ext, p2, p1, p0} = N - 8 |
| 24:23 | select | detector select: 00 ck90, 01 ck180, 10 ck270 |
| 25 | chop | detector chop |

| dtrim bits | signal |
|---|---|
| 6:0 | ck90 trim |
| 13:7 | ck180 trim |
| 20:14 | ck270 trim |

| dstat bits | signal | function |
|---|---|---|
| 0 | locked | |
| 1 | out_of_range | a search ended pinned at a code limit |
| 2 | cal_done | calibration finished, with or without failure |
| 3 | cal_fail | calibration failed |
| 19:4 | rdata | register read data |

Band, coarse and fine leave from cnt-domain flops, except that they show the PRESET fields while the DCO is held in reset and until the second cnt edge after it. Every other output comes from reference-clock flops, some of them through a gate.

## Registers

A write is taken on the rising reference edge that sees `we` high, and rdata shows the register at `addr` after the next rising edge. Writes are ignored while rst is high. Unused bits read as 0.

| addr | name | bits | field | reset |
|---|---|---|---|---|
| 0 | CONTROL | 1:0 | mode: 0 cold start, 1 tracking from presets, 2 forced codes, 3 power down | 0 |
| | | 2 | cal_enable | 1 |
| 1 | DIVIDE | 4:0 | N, 13 to 16 | 16 |
| 2 | GEARS | 5:0 | acquisition kp, in quarter fine LSBs (above 56 reads as 56) | 48 (12 LSB) |
| | | 8:6 | acquisition ki_shift | 1 |
| | | 12:9 | tracking kp, in quarter fine LSBs | 1 (1/4 LSB) |
| | | 15:13 | tracking ki_shift | 6 |
| 3 | ACQUIRE | 11:0 | acquisition gear length, reference cycles | 160 |
| 4 | LOCK | 1:0 | lock window, 16 × 2^value cycles | 2 (64 cycles) |
| | | 4:2 | integral span, fine LSBs either side of the window mean | 2 |
| 5 | PRESET | 2:0 | band | 4 |
| | | 6:3 | coarse | 8 |
| | | 12:7 | integer part of the integral (fine) | 32 |
| 6 | FRACTION | 7:0 | fraction of the integral, 1/256 LSB | 0 |
| | | 15:8 | modulator accumulator | 0 |
| 7 | TRIM90 | 6:0 | ck90 trim (reads the live code) | 64 |
| 8 | TRIM180 | 6:0 | ck180 trim | 64 |
| 9 | TRIM270 | 6:0 | ck270 trim | 64 |
| 10 | CALIBRATE | 3:0 | decision wait, reference cycles (0 reads as 1) | 4 |
| | | 7:4 | round limit (0 reads as 1) | 10 |
| 11 | STATUS | 0 | locked | read only |
| | | 1 | out_of_range | |
| | | 2 | N refused | |
| | | 3 | cal_done | |
| | | 4 | calibration failed on a trim range end | |
| | | 5 | calibration failed on the round limit | |
| | | 6 | lock lost since the last control write | |
| | | 11:8 | sequencer state | |
| | | 15:12 | calibration rounds run | |
| 12 | CODES | 2:0 | band of the filter | read only |
| | | 6:3 | coarse of the filter | |
| | | 12:7 | integer part of the integral | |
| 13 | INTEGRAL | 13:0 | integral, 6 integer and 8 fractional bits | read only |
| 14 | COUNT | 9:0 | last frequency count | read only |
| 15 | SHIFT | 7:0 | length of each step of the gear shift, reference cycles (0: no shift) | 16 |
| | | 8 | acquisition gear and shift apply each decision one cycle late | 1 |
| | | 12:9 | carry ramp of the tracking gear: a carry moves the cnt slots to the new coarse code over 2^value cycles, 10 above 10, 0 for all slots at once | 9 |

A write of N outside 13 to 16 (or with bits above 4 set) is refused, so DIVIDE keeps its value and STATUS bit 2 is set until the next legal write. Every write to CONTROL restarts the sequencer in the mode written, even when the mode is unchanged. The trims can be written while no calibration runs.

| state | code | dco_reset | bias_pd | filter |
|---|---|---|---|---|
| OFF | 0 | 1 | 1 | loads presets |
| SETTLE | 1 | 1 | 0 | loads presets |
| BAND | 2 | 0 | 0 | loads search codes |
| COARSE | 3 | 0 | 0 | loads search codes |
| ACQUIRE | 4 | 0 | 0 | acquisition gear |
| TRACK | 5 | 0 | 0 | tracking gear |
| CALIBRATE | 6 | 0 | 0 | tracking gear |
| LOCKED | 7 | 0 | 0 | tracking gear |
| FORCE | 8 | 0 | 0 | loads presets |
| SHIFT | 9 | 0 | 0 | steps of the gear shift |

## Cold start

Reset leaves the sequencer in SETTLE with the bias on and the DCO in reset. After 32 reference cycles the DCO reset is released and the band search starts at coarse 8 and fine 32.0. The band search takes three steps and the coarse search four, 68 reference cycles each, and each takes one step more when it ends at code 0. The acquisition gear then runs for the ACQUIRE length from the searched codes with the integral at 32.0, the gear shift steps down to the tracking gear (below), and the tracking gear follows. When lock asserts, the quadrature calibration runs if cal_enable is set and it has not finished since the last control write, and the sequencer ends in LOCKED.

A loss of lock in CALIBRATE or LOCKED sets STATUS bit 6, aborts a calibration in progress (the trim under search returns to its code before the search) and starts the band search again with the DCO running. In the tracking mode a loss returns to TRACK.

A cold start takes 32 + 7 × 68 + 160 + 4 × 16 = 732 cycles (2.34 µs) to the tracking gear at the reset defaults, then at least 64 cycles of lock window. The reset defaults are the gears chosen with the loop model (Loop model, Gears). A cold start with ACQUIRE at 0 goes from the search straight to the tracking gear, whose integral step of 1/64 LSB pulls in the search's frequency error only over thousands of cycles, so that setting is for starts from presets.

## Gears

| gear | kp | ki_shift | decision applied | length |
|---|---|---|---|---|
| acquisition | GEARS[5:0], 12 LSB at reset | GEARS[8:6], 1 | one cycle late when SHIFT[8] is set | ACQUIRE cycles |
| shift, each step | half the last step's kp, not below the tracking kp | one more than the last step's, not past the tracking ki_shift | as the acquisition gear | SHIFT[7:0] cycles |
| tracking | GEARS[12:9], 1/4 LSB at reset | GEARS[15:13], 6 | on the edge after the SAFF decided | until a restart |

Only the tracking gear blends its carries (SHIFT[12:9], 512 cycles at reset). The acquisition gear and the shift steps carry at once.

The shift starts from the acquisition gear and ends when the next step would be the tracking gear, so the reset defaults run four steps (kp 6, 3, 1.5 and 0.75 LSB with ki_shift 2 to 5). It is skipped when SHIFT[7:0] is 0 or the acquisition gear is one step from tracking. The lock detector runs only in the tracking gear.

A late gear applies on each edge the decision read on the edge before, from a flop that samples `up` on every edge. The extra cycle of latency widens the limit cycle of the large acquisition kp against its own step, which lowers the linearised crossover under the specification's 31 MHz (Loop model, Gears). The tracking gear is never late, so its proportional term reaches the fine code one reference cycle after the SAFF decided. On the first tracking edge the decision of the edge before is dropped.

## Tracking start from presets

The loop decks start in the tracking gear with the DCO held in reset. After rst, the registers are written with a burst of fast reference edges while the sequencer is in SETTLE (which holds the DCO in reset for 32 edges), and CONTROL is written last with mode 1. Let W be the rising edge that takes the CONTROL write.

| edge | event |
|---|---|
| before W | DCO in reset. Band, coarse and fine show the PRESET fields. The filter loads the presets on every edge |
| W | dco_reset falls. The filter loads the presets once more. The sequencer enters ACQUIRE when the ACQUIRE length A is not zero, else TRACK |
| first cnt edge after W | the count-clock side copies the values of W, and the codes still show the PRESET fields |
| second cnt edge after W | {bit, acc} = preset accumulator + xf of the preset integral, so the modulator starts from the FRACTION accumulator field |
| W+1 | the filter loads the presets again, because the decision captured before W+1 predates the DCO |
| W+2 | first decision applied, the one the retime flop captured on the falling edge between W+1 and W+2, in the acquisition gear when A is not zero. A late acquisition gear applies the decision read on W+1 here, which predates the DCO, and the DCO's first decision on W+3 |
| W+3 | first count window opens, its count is taken on W+67 and every 64 edges after |
| W+A | last decision in the acquisition gear (A > 0), which counts the hold edge W+1 in its length. The shift runs from W+A+1 for its steps of SHIFT[7:0] cycles, and the tracking gear and the lock detector take over after it |
| W+2 to W+65 (A = 0) | first lock window. Lock asserts on W+69 at the earliest, the edge after the first count is seen. With A > 0 the window starts on the first tracking edge, and lock also waits for the first count taken after it |

In the forced-code mode (mode 2) dco_reset falls on W as well, and the filter loads band, coarse and the integral from the registers on every edge, so the DCO runs open loop at the preset codes, and the modulator dithers the fine code when the preset fraction is not zero. The count window opens on W+3, and a calibration starts on W+31 if cal_enable is set. Mode 3 powers the bias down and holds the DCO in reset.

## Filter arithmetic

The integral I is unsigned fixed point in fine LSBs, with 6 integer and 8 fractional bits. P is the proportional term of the gear in force, kp/4 LSB with kp above 56 read as 56 (14 LSB). H is the headroom, 7 LSB in a gear with a carry ramp R above 0 and 0 otherwise. On each rising reference edge on which the filter runs, in this order:

| step | rule |
|---|---|
| decision | d = +1 when the decision applied is high (fb was late), -1 when low. It is `up` in the tracking gear and the `up` of the edge before in a late gear. `up` is the output of the retime flop, which captures on the falling reference edge, so the decision of the SAFF at fb edge n is applied on reference edge n + 1 (n + 2 in a late gear) |
| integral step | I1 = I + d × 2^-ki_shift |
| carry up | if I1 >= 62 - P - H and coarse < 15: I1 = I1 - 32, coarse = coarse + 1 |
| carry down | if I1 < 1 + P + H and coarse > 0: I1 = I1 + 32, coarse = coarse - 1 |
| saturation at the top | at coarse 15, I1 = min(I1, 62 - P - H - 1/256) |
| saturation at the bottom | at coarse 0, I1 = max(I1, 1 + P + H) |
| blend | on a carry, B = 1 - 2^-R and the direction is that of the carry; on an edge whose decision equals the three applied before it since the last load, B holds; otherwise B = max(B - 2^-R, 0). B has 10 fractional bits |
| proportional term | x = I1 + d × P |
| registers | I = I1, coarse, x, B and the direction are all registered on this edge |
| split | xi = floor(x) and xf = the 8-bit fraction of x |

The cnt slots of a reference cycle are counted from the first cnt edge after the reference edge. Slot k starts on cnt edge k and lasts L(k) DCO periods: 4 for every slot but the last, and N - 8 for the last (slot 2) at N = 13 to 15. At N = 16 the four slots last 4 periods each. On each rising cnt edge, with the values that the cnt edge before it copied (Count-clock crossing below):

| step | rule |
|---|---|
| slot | k = 1 when the copies belong to a newer reference edge than those of the edge before, else k + 1, back to 0 after the last slot |
| accumulator | {bit, acc} = acc + xf, 8 bits with carry out |
| blender | e = e + B × 1024 × L(k), in 1/1024 DCO periods. The slot is old when 2e >= 1024 × L(k), and then e = e - 1024 × L(k) |
| fine | fine = min(xi + bit, 63), and on an old slot fine + 32 for a carry up (at most 63) or fine - 32 for a carry down (at least 0) |
| band, coarse | band and coarse of the same reference edge as x, and on an old slot coarse - 1 for a carry up or coarse + 1 for a carry down |

The blender's e is the time owed to the code before the carry, so B is a share of time at every N. A blender that counted slots at N = 13 to 15 would stay on one slot position for tens of cycles near shares of 1/3 and 2/3 and put the long slot on the old code, 7/15 of the cycle at N = 15 for a share of 1/3. e is 16 bits signed and stays within ±512 × 7 after each slot. A load leaves e as it was and makes the code before the carry the code itself, so a slot that e still owes after a load takes the loaded code.

The proportional term goes through the modulator, so the fine code averages x over the cnt slots of a reference cycle. The carry points move in by P, so x stays in 1 to 62 - 1/256 whatever the gear and the fine code stays in 1 to 62. A large acquisition kp is therefore never clipped near either end of the fine range, and a lock code of 62.3 carries into the next coarse code (or saturates at coarse 15) and never wraps the fine word. A kp above 14 LSB would put one carry point past the landing of a carry from the other, which is why it reads as 14 LSB. The hold at 63 only acts on a loaded integral above 63. at_limit is high when coarse is 0 or 15.

The carry takes 32 fine LSBs from the integral, while the coarse step it stands for differs from 32 by a few LSB and, at the coarse MSB, by several more under mismatch. An old slot takes the code from before the carry, so the frequency moves to the new code over 2^R cycles as a ramp that the tracking gear's integral follows, where a whole step at once would leave the integral to absorb it at 1/64 LSB a cycle (design note: Coarse carry). The headroom keeps the old code's fine word inside 0 to 63 while the integral moves by up to 7 LSB during the blend.

When the filter does not run, it loads band, coarse and I (the search codes with I = 32.0 during the searches, the PRESET and FRACTION fields otherwise), and x = I with no proportional term. While the DCO is in reset, and until the second cnt edge after it, band, coarse and fine show the PRESET fields. The first cnt edge after the reset only takes the copies, and the second is the first step. It adds xf to the FRACTION accumulator field in place of acc, starts the blender from e = 0 and counts as slot 1, because the reset falls on a reference edge. Band is never moved by the filter.

## Count-clock crossing

The count-clock side of the filter (`pi_filter_count`, in pi_filter.sv) copies on every rising cnt edge, straight from their flops, every reference-clock value it uses, and only the copies feed its logic. The crossing is therefore flop to flop. The values of reference edge n are copied on the first cnt edge after it and used from the second, which is the loop model's crossing with first_use 2 (Loop model, Crossing).

| copy | source | used by |
|---|---|---|
| band, coarse | band and integral coarse registers | the slot's codes |
| fine low and high, and their codes before a carry | fine candidate registers | the fine select |
| xf | fraction register | the modulator |
| B, and B × L - 512 L, B × L and B × L - 1024 L for the last slot | blend registers | the blender |
| tick | toggles on every reference edge, held at 0 while the DCO is in reset | the slot count |
| N, preset accumulator | DIVIDE and FRACTION registers | slot lengths, the first step |

A tick copy that differs from the copy before it shows the second cnt edge after a reference edge, which starts slot 1. The last slot's blender terms are formed on the reference clock, so that no multiply follows the crossing. Behind the copies the logic has one slot, four DCO periods (800 ps at N = 16). The blender keeps its error as both candidates of the latest slot and the choice between them, and forms every sum for both candidates and both slot lengths at once, so that only selects follow its adders. Only the two flags of the start after hold are reset by hold. The other cnt-domain flops load on every edge and are not shown or used before the first step.

In lock the reference edge sits on the fb edge, and the cnt edges are whole DCO periods from fb plus the longer path of the second cell and cntbuf. The divider bench deck at tt (run once at N × 312.5 MHz, the cntbuf output against fbbuf's, no mismatch) placed the first cnt edge after fb at 2.17, 3.18 and 4.19 DCO periods for N = 13, 14 and 15 (N - 11 periods plus the path) and at 1.21 periods for N = 16, and the last one before the next fb 2.8 periods ahead. The first cnt edge after the reference edge is therefore at least 242 ps after it, at N = 16. The copies must take the reference registers within that window less the skew between the two clock trees (Timing estimate below).

Outside lock, in the acquisition gear and in tracking before lock, a cnt edge can fall on the reference edge. A copy may then take a mix of old and new bits for one cnt slot, which gives one wrong code for at most one slot, leaves the modulator with another fraction and the blender with another error, and can put the slot count one slot off until the next reference edge. The loop corrects all of them. During the searches and in the forced mode the copied values are static except on the step edge, which the count window leaves out.

## Timing estimate

`python3 tests/logic/crossing_sta.py` synthesises pi_filter in Yosys and times it in OpenSTA (tests/logic/crossing_sta.tcl) against the kit's RVT standard cells at the slow corner (the SS liberty files of the OpenROAD flow's ASAP7 platform, 0.63 V and 100 °C). The count-clock side is kept as its own module, so that ABC maps it for its own critical path, and the flow leaves out the fine stage's operator sharing, which would merge the blender's parallel adders behind their selects. Every late delay is derated by 5 percent, and every data input is driven by the library's flop from its clock.

| constraint | value | source |
|---|---|---|
| reference clock | 3,200 ps | 312.5 MHz |
| cnt clock | 800 ps | the shortest slot, four DCO periods at 5 GHz |
| crossing window | 242 ps, and 200 ps | the first cnt edge after the reference edge at N = 16 (divider bench at tt), and one DCO period at 5 GHz |
| skew between the two trees | 50 ps | allowance, taken from the window |
| skew within a tree | 25 ps | allowance |

The crossing is timed as that window, from the reference edge to the first cnt edge after it, and never as a false path. The release of hold is not timed against cnt, because cnt stops while the DCO is in reset. Arrival and required times of the cnt paths count from the launching cnt edge. The run on the working tree after commit fc40b5c, in build/logic/crossing_sta/working_tree, printed:

| path | window | slack | arrival | required |
|---|---|---|---|---|
| reference flop to cnt copy (blend), setup | 242 ps | 45.3 ps | 127.2 ps | 172.5 ps |
| the same | 200 ps | 3.3 ps | 127.2 ps | 130.5 ps |
| register input to cnt copy (preset accumulator), setup | 242 ps | 175.4 ps | 1.4 ps | 176.8 ps |
| cnt to cnt (blender error through its adder to a fine flop), setup | | 50.8 ps | 720.6 ps | 771.0 ps |
| cnt to cnt, hold | | 48.7 ps | | |
| reference flop to cnt copy, hold | 242 ps | 581.7 ps | | |
| reference to reference, setup | | 1,707 ps | | |

The same flow on pi_filter.sv as it stood before the copies (`python3 tests/logic/crossing_sta.py --revision fc40b5c`, build/logic/crossing_sta/fc40b5c) read the blend register through the blender's 10-bit add and the fine select straight into the cnt flops:

| path | window | slack | arrival | required |
|---|---|---|---|---|
| blend register to a cnt fine flop, setup | 242 ps | -536.4 ps | 722.7 ps | 186.3 ps |
| preset accumulator input through the accumulator add, setup | 242 ps | -432.3 ps | 618.5 ps | 186.3 ps |
| cnt to cnt, setup | | -12.2 ps | | |

ABC maps the adders as ripple-carry chains of MAJ cells at about 49 ps a bit, which makes any add behind the crossing far too slow for the window. The new crossing holds at the 242 ps window and only just at one DCO period, so the placed flow must keep the copies next to the reference flops and hold the skew between the trees to the allowance. tests/logic/test_crossing_sta.py runs the flow on the working tree and on a planted crossing through the modulator's add, which must fail by more than 100 ps (design note: Count-clock crossing and the time-weighted carry blend).

## Frequency search

The counter counts cnt edges in a window of 64 reference cycles against the target 64 × floor(N/4), 192 for N = 13 to 15 and 256 for N = 16. Only a Gray-coded copy of the cnt-domain counter crosses, through two reference flops. A sample taken on edge k holds the cnt edges before edge k - 2, so a window opened on edge s counts the cnt edges from s - 2 to s + 62, and the count is registered on s + 64.

Each search step sets a trial code on edge t, opens the window on t + 3 and decides on t + 68, which is also the next step's t. The trial starts from the middle code (band 4, coarse 8) and tests each bit from the top down. A trial whose count is at or below target is kept as the lower bound, one above is the upper bound. After the last bit the two neighbours are the lower bound and the code above it, and the one whose count error is smaller in magnitude is chosen (the lower one on a tie), which leaves at least three coarse steps either side of the lock code. Code 0 is never a trial, so when every trial was above target one more step measures it. A search whose every count, code 0 included, fell on one side of the target ends pinned at 0 or at the top code and sets out_of_range until the next search. A band chosen at 0 or 7 because it is the closer neighbour does not set it.

## Lock detection

The lock detector runs while the filter runs in the tracking gear. It samples, on every edge, the integral code (coarse × 32 + floor(I)), the decision and at_limit, and tests each window of W = 16 × 2^LOCK[1:0] cycles (64 at reset) at its last cycle:

- max <= mean + span and min >= mean - span over the window, evaluated exactly as W × max <= sum + W × span and sum <= W × min + W × span, with span = LOCK[4:2] (2 at reset),
- both decision signs appear in every 16-cycle part of the window,
- at_limit is never high in the window.

The result holds until the next window ends. Lock asserts on the edge after the last window passed and the last count was within ±1 of target, with at_limit low. Once asserted, lock is lost when at_limit stays high for W consecutive cycles, or when the count errors summed since lock leave ±2 (one slipped reference period adds floor(N/4)). A loss restarts the window and clears the count, so lock needs a whole fresh window and a fresh count.

## Quadrature calibration

The calibration sets the ck90, ck180 and ck270 trims (7-bit codes, 64 at mid-scale, a higher code delays the phase; the shipped phase generator has 6-bit banks at mid-scale 32, and the 7-bit trims are not built yet) in the order ck180, ck90, ck270, with the detector's select at 01, 00 and 10. Each trim is searched with chop low and again with chop high, and set to the mean of the two results. Chop swaps the comparator inputs, so the logic inverts dec when chop is high, and the phase is late when dec XOR chop is high. Averaging the chopped one-bit decisions would not cancel the comparator's offset, but the mean of the two results does.

A search is a binary search of the trim's crossing in half codes, h from 0 to 255, which tries each bit from 7 down to 0. A trial at h shows the trim at h >> 1, and the trial bit stays unless the phase is late. The trims only take whole codes, so the last trial makes the half code by lowering a neighbour by one code, which moves the crossing of the trim under search by half a code. The neighbour is ck180 for ck90 and ck270, and ck90 for ck180. A neighbour at code 0 is raised instead, with the trim under search one code higher. The neighbour returns to its code on the edge that reads the decision.

With h0 and h1 the results with chop low and high, the crossing lies within a quarter code of (h0 + h1 + 1) / 4 codes. The search applies the nearest code, (h0 + h1 + 3) >> 2 (at most 127), and keeps the residual r = ((h0 + h1 + 3) & 3) - 2, the estimate less the applied code in quarter codes.

A trial code, select and chop change on one edge, and the decision taken on the edge CALIBRATE[3:0] cycles later (the comparator fires on the reference edge and its output holds for one cycle) is read on the edge after that, so a trial takes the wait plus one cycle. The slow pole of the detector's RC filter is about 1.65 ns at ss, and the reset wait of 4 cycles is 7.8 of those.

A round searches the three trims once, and the rounds repeat until a round moves no code. Each round halves the error left by the last, because the detector only balances adjacent intervals, so about log2 of the untrimmed error in codes plus two rounds are needed. A search that ends at 0 or 255 half codes in either chop state never saw the sign change. In an early round it may only be balancing against untrimmed neighbours, so it keeps its clamped code and the rounds go on. On the edge after the last search of the final round, with select back at 00, the calibration sets cal_done and one of three outcomes:

- the round moved no code and every search of it saw the sign change: the joint solve below is added to the trims,
- the round moved no code and a search of it ended at 0 or 255: failure on the range, and the trims are left as searched,
- the codes still moved in the round of the round limit: failure on the round limit.

At the reset wait one round takes 3 × 2 × 8 × 5 = 240 cycles, and a calibration of n rounds takes 240 n + 1 cycles from the edge that starts it to the edge that sets cal_done.

### Joint solve

Each search balances its trim between its neighbours as they stand, so with x the trims' errors (true code less code) the residuals of the round that moved no code obey 2r = Ax, where A is the discrete Laplacian with ck0 and ck360 as fixed ends (2 on the diagonal, -1 beside it). The solve is x = A⁻¹ 2r, with r in quarter codes:

| trim | correction, codes | range |
|---|---|---|
| ck90 | floor((3 r90 + 2 r180 + r270 + 4) / 8) | -1 to 1 |
| ck180 | floor((r90 + 2 r180 + r270 + 2) / 4) | -2 to 1 |
| ck270 | floor((r90 + 2 r180 + 3 r270 + 4) / 8) | -1 to 1 |

The divisions are arithmetic shifts, and each trim is held within 0 to 127. The solve is applied on its own edge, so the code each search applied stays within 0.75 codes of its own crossing.

Each estimate is within a quarter code of its crossing, and A⁻¹ carries those errors to at most 1 code on ck180 and 0.75 on ck90 and ck270, so the trims end within 1.5 and 1.25 codes of their true codes. That is close to what the detector allows. It only sees the whole number 2 t180 - t90 - t270 (and its rotations) against the phase errors, so it locates each error's second difference within one code and ck180's true code within two, and no choice of codes is within one code of every point of such a range when it starts on a half code. A seeded sweep of 1,000 random cases on the model's mirror (`python3 -m pytest -s tests/test_model_quad_cal.py` at commit 627e32c) left 3.2 percent of them more than one code from their true codes, the worst at 1.41 codes (design note on the calibration residual).

## Build and tests

| command | what it runs | result on this branch |
|---|---|---|
| `python3 tests/logic/run.py` (`make logic-test`) | the Icarus testbenches in tests/logic/ (`iverilog -g2012`), one a module and one of the top around a behavioural loop, counting PASS and FAIL lines | 107 passed, 0 failed |
| `python3 -m pytest tests/logic` | the same testbenches on copies of rtl/ with 58 planted bugs (halved and doubled lock spans, carry points and headroom, carry blend and its ramp, the blender's slot lengths and threshold, the crossing copies, the start after hold, kp scale and limit, latency in either gear, modulator, fine hold, count window, search, chop, wait, half-code trial, joint solve, abort, range judgement, N check, settle, tracking start, gear shift), each of which must fail its testbench, the synthesis check, and the timing estimate on the working tree and on a planted crossing through the modulator's add | 68 passed |
| `python3 -m pytest tests/test_model_rtl_filter.py` | pi_filter in Icarus against the loop model's filter, modulator and time-weighted blender, with the crossing of first_use 2, on a seeded sequence at N = 13 to 16 that blends carries both ways, holds the DCO at every N and loads during blends, and the sequencer's gear schedule against the model's, each with planted bugs, the old slot-counting blender and a ramp that never holds among them (Loop model, Logic) | 22 passed |
| `python3 -m pytest tests/test_model_quad_cal.py` | quad_cal in Icarus against the model's mirror trial by trial, on 14 cases (9 set and 5 random) with planted bugs on both sides and on a sweep of 30 random cases, and a seeded sweep of 1,000 random cases on the mirror | 24 passed |
| `python3 benches/logic_reset.py` | resets the top in Icarus for two edges and counts the output bits that are X or Z after either edge of the next 64 cycles, cnt running once the DCO is released | reset_unknown_outputs = 0 |
| `python3 tests/logic/crossing_sta.py` | the timing estimate of pi_filter at the slow corner (Timing estimate above) | crossing slack 45.3 ps, count-clock slack 50.8 ps |
| `python3 -m pytest tests/test_logic_ports.py tests/test_logic_reset.py` | nenfold/logic_ports.py against the RTL in Icarus and against Verilator's port order, and the reset count on planted X and Z bits | 21 passed |
| `bash benches/cosim_build.sh` | vlnggen build of build/cosim/nenfold_logic.so, with a check of its port order | built |

Yosys 0.69 reads the top with `read_slang` and `synth -top nenfold_logic` maps it to 4,263 generic cells, 635 of them flops, with no latch and no problem reported by `check -assert` (tests/logic/test_synthesis.py, and the same script run by hand for the counts). The vlnggen build passes with no warning in its log. A digital deck run once in ngspice with an earlier library (a scratch deck through the slot pool, not kept) released the DCO reset after the 32-cycle settle and showed the reset codes, trims and divider program on its dac_bridge outputs. It has not been run with this one. No loop deck has run with `nenfold_logic` yet.

## Logic bench

The logic bench runs `nenfold_logic` in Icarus Verilog (`iverilog -g2012`) under cocotb 2.0.1 with the loop closed around the plant of the loop model. All cases share one compile and one simulation, each case starting from its own reset. `python3 benches/logic.py` (`make logic`) runs the reset test of benches/logic_reset.py and then the cases, and it is the `logic` bench of signoff with no corners, whose rows hold at tt. It prints one line per case with its verdict and CPU seconds, every check of the case below that line, and then `failures` (failed checks over every case), `cases`, `reset_unknown_outputs` and `cpu_s`. The run folder is `$SIGNOFF_DIR`, or build/logic.

### Closing the loop

The plant is the model's (nenfold/model/plant.py, used through its slot API), on the block figures of tests/cases/logic_plant_tt.json. tests/cases/make_logic_plant.py extracted them from the model bench's tt run (`CORNER=tt python3 benches/pll.py model`) on the working tree committed as b2e4bae: the oscillator's measured codes, the code delay, the detector measured in the loop's setup and the fb and cnt edges of the divider at N = 13 to 16. The carry cases but carry_ramp_n15 set the coarse step of that table at every boundary and use no other synthetic figure. carry_ramp_n15 and carry_tolerance_n15 also record every oscillator edge, for the TIE.

The bench steps the reference edges at 312.5 MHz, the cnt edges and the code changes in time order.

- When dco_reset falls, the oscillator is released one code delay after that edge, at the codes the logic shows, with N taken from the divider program. A rising dco_reset stops it.
- Between two events the plant runs at the codes in force. Every cnt edge it returns is given to the logic, and the band, coarse and fine codes the logic then shows reach the plant one code delay later. cnt stays high for 1.5 DCO periods.
- On each falling reference edge `up` is set to the retimed decision that the plant gives for the next rising edge.
- A drift or a jump of the DCO multiplies its whole table by a factor, set on a reference edge.
- Register writes and reads change `we`, `addr` and `wdata` on a falling edge, so the next rising edge takes them.

The rules of the lock detector are tested with a script in place of the plant. It gives floor(N/4) cnt edges evenly spread over each cycle, with one or two more or fewer where a case needs a count error, and the decisions of a planned walk. These cases run the tracking gear with kp 0 and keep `addr` on CODES, and the model's filter (nenfold/model/pi_filter.py), fed with the decisions the logic read, must give the integral code that CODES shows on every edge. The walks that sit a window exactly at the integral span, or hold the code limit for an exact number of samples, are planned on that filter (benches/logic_bench/walks.py).

The phase-error detector is the model's comparator decision (nenfold/model/quad_cal.py) on phases in degrees of the DCO period, with 0.45 degrees a trim step and an untrimmed error on each phase. The decision fired on an edge is that of the select, chop and trims shown after the edge one decision wait (the CALIBRATE reset value) earlier, which stands in for the RC filter, so a logic that reads too early gets its previous trial's answer.

Field positions, register map, gears and reset values come from nenfold/logic_ports.py, the 16-cycle part and the count span of ±1 from the model's lock detector, the slip span of ±2 from Lock detection above, the edges after W from Tracking start from presets above, and the cold-start time from the specification's cold-start row in the limits file. Every case is limited in reference cycles, both by the bench and in simulated time by cocotb. A planned check that is never judged fails as not reached, an exception fails the case's check "ran to its end", a case that cocotb stops has only its start on record and counts as one failure, and a missing iverilog, cocotb or model makes every case fail and the bench exit with 1.

### Cases

W is the rising edge that takes the CONTROL write of a tracking start.

| case | expected outcome |
|---|---|
| cold_start_n13 to n16 | from reset at the reset-default gears, lock within 4.0 µs of the last edge that takes rst, and held over the next lock window |
| dco_short_of_target | DCO top code 1 percent under N × 312.5 MHz at N = 16: both searches end pinned at band 7 and coarse 15, out_of_range is set from the end of the band search on, lock stays low for 4.0 µs |
| ramp_to_coarse_limit | tracking start at a lock code on coarse 14, then the DCO slowed at a third of the tracking gear's integral slew: lock holds until the integral carries into coarse 15, falls on the 64th edge at coarse 15, and STATUS shows lock lost |
| carry_blend_29_5, carry_blend_31_7 | tracking start at fine 44 of coarse 6 with the plant's coarse step set to 29.5 (31.7) LSB at every boundary, the DCO then slowed at a third of the tracking gear's integral slew past two carries up and sped up again past two carries down: lock holds throughout, coarse goes up by two and back, and the phase error at the SAFF stays within the specification's 8 ps peak to peak |
| carry_hard_every_boundary | SHIFT[12:9] at 0, so every carry moves all cnt slots at once: tracking start at fine 40 of coarse 0, 640 edges to settle, then the DCO slowed at 1/128 LSB a cycle through all 15 boundaries. The phase excursion around each carry is the one the model's filter gives on the same plant and drift, started from the logic's own state (band, coarse, integral with its fraction, modulator accumulator, phase error and decisions) on the edge that carries, within 15 percent and the model's limit-cycle swing ahead of the carry, and the worst passes the 8 ps limit (design note: Logic bench: where the model starts in carry_hard_every_boundary) |
| carry_ramp_n15 | N = 15 on the plant's own coarse steps: tracking start at fine 44 of coarse 6, then the DCO slowed at a third of the tracking gear's integral slew past two carries up and sped up again past two carries down. Lock holds throughout, coarse goes up by two and back, and both the phase error at the SAFF and the peak-to-peak TIE of the oscillator's edges against T_ref / N stay within the specification's 8 ps |
| carry_tolerance_n15 | N = 15 with every boundary's carry error at the model's tolerance, found at the start of the case with the loop model's carry tolerance on the plant's figures (the largest whole LSB, of 1 to 10, whose first crossing of coarse 7 to 8 both ways stays under 7 ps), of the sign the model finds worse. Two tracking starts 2 LSB inside the carry point, lock, then the model's drift of 1/1024 LSB a cycle through one carry up and one carry down: each carry comes after the drift starts, lock holds, and the TIE of the oscillator's edges stays within 8 ps |
| relock_after_jump | cold start at N = 16, lock, then the DCO 2 percent faster: lock falls, STATUS shows lock lost, the band search starts again, and lock returns within 4.0 µs of the fall |
| illegal_ratio | in lock at N = 16, writes of N = 12, 17, 0, 31 and of 16 with bit 5 set are refused (DIVIDE reads 16, STATUS bit 2 set, divider program at 16), a legal write clears the bit, lock holds |
| register_readback | every register reads its reset value; every writable field reads back all ones, all zeros and both alternating patterns; every legal N reads back and programs the divider; the outputs show the PRESET fields and the trims as written; read-only registers and unused addresses ignore writes, and unused addresses read 0 |
| proportional_latency | tracking gear at its largest kp and ki_shift in lock at N = 16: the SAFF decision at fb edge n is the one read on edge n + 1, and every fine code of the cnt slots after edge n + 1 lies on that decision's side of the integral |
| lock_rule_integral_span | first window exactly at the span of 2, high side and low side: lock on W + 69; the same by the least step past it (2/64 LSB): lock low on W + 69, lock on W + 130 after a clean window |
| lock_rule_decision_part | one 16-cycle part with a single decision of the other sign: lock on W + 69; with none: lock low on W + 69, lock on W + 130 |
| lock_rule_code_limit | 128-cycle window, in lock from 2 LSB above the tracking gear's carry point on coarse 1, coarse held at 0 for 127 consecutive samples: lock holds; for 128: lock falls on the edge of the 128th |
| lock_rule_count_span | first count 1 above or below target: lock on W + 69; 2 above or below: lock low on W + 69, lock on W + 133 after a count on target |
| lock_rule_slip_span | in lock, counts 1 above (or below) target in two windows: lock holds to W + 324; in three: lock falls on the edge after the third count (W + 260) |
| fine_range_low_end, high_end | tracking start at a lock code of fine 2.5 (60.5) with the largest acquisition kp, which drives x past the fine range: lock, held over three windows, and no fine code more than 32 from the integral, so the 6-bit word never wraps |
| quad_cal_offset | forced codes with calibration, untrimmed errors of 3.1, -2.2 and 1.3 degrees and a comparator offset of 4 steps: done without failure, every search within one code of its own zero crossing, every final trim within one code of its true code |
| quad_cal_sign_fixed | a comparator stuck low, then ck90 40 degrees late (past the trim range): cal_done and cal_fail, STATUS showing the range failure and not the round limit |

### Results

`python3 benches/logic.py` in the clean-clone CI run of d87a85f gave the figures below, with 98.4 s of CPU time for
the whole bench (22 cases, the carry cases 16 to 54 s each, the others 0.02 to 4.3 s). The results first recorded
here, at commit e601538, had 19 cases in 14.2 s.

| figure | value | limit |
|---|---|---|
| failures | 0 | max 0 |
| cases | 22 | min 10 |
| reset_unknown_outputs | 0 | max 0 |

Every case passed. quad_cal_offset ended on 57, 69 and 61 against true codes of 57.11, 68.89 and 61.11, with cal_done
on W + 1233 after 5 rounds and every search within 0.33 codes of its own crossing. The run before the change (at commit
21e4b1b) failed that case's three final trims at 56, 67 and 60, 1.1 to 1.9 codes low (design note on the calibration
residual). The ramp case's cycle limit follows the tracking gear's integral step, because the slower ki_shift of the
chosen gears needs about four times the ramp of the first run.

With the count-clock copies, the time-weighted blender and the ramp's pause, `python3 benches/logic.py` on the
working tree after commit fc40b5c (run folder build/logic, the tt plant) ran 24 cases in 82.5 s of CPU time and gave
no failure.

| case | result |
|---|---|
| carry_ramp_n15 | passed. Two carries up and two down, lock held, phase error 4.69 ps and TIE 5.11 ps peak to peak |
| carry_tolerance_n15 | passed. The model's tolerance at coarse 7 to 8 was 2 LSB (7.11 ps at -3 LSB), and at -2 LSB, where the model gives 5.54 ps, the logic gave 5.04 ps through the carry up and 4.96 ps through the carry down, with lock held |
| carry_hard_every_boundary | passed. Excursions of the logic against the model started from its state on each carrying edge, coarse 0 to 1 up to 14 to 15 (ps): 6.5/6.7, 8.1/8.6, 13.8/13.4, 4.7/4.8, 12.2/11.9, 19.4/18.9, 22.2/21.8, 86.3/85.3, 15.8/15.5, 14.2/14.0, 41.6/41.0, 23.8/23.5, 20.2/19.9, 12.7/12.9, 14.6/14.8 |

A run before the last change, with the model started once from the logic's codes at the drift's start, failed
carry_hard_every_boundary at coarse 10 to 11 (41.6 ps against 33.9 ps, 0.4 ps outside its allowance), because the
model's excursion there moves by several ps with its start state (design note: Logic bench carry case started from
the logic's state).

The first run of this bench (`signoff sim signoff/nenfold.toml logic` at commit 0fe908c, at the placeholder gears of
that commit) failed the four cold starts and the relock as well. Nine changes planted by hand in copies of rtl/ (a
slip span of 3, a 16-cycle part of 8, a count span of 2, a strict integral-span compare, the code-limit loss one edge
early, N = 17 accepted, a calibration wait one cycle short, the upper fine clamp removed and the proportional term
one cycle late) each raised the failures of that run, from 15 to between 16 and 23; the copies were not kept.
