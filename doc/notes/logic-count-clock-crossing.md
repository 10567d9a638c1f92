# Count-clock crossing and the time-weighted carry blend

## The crossing had no margin

Every cnt edge read band, coarse, the fine candidates, xf and the blend straight from the reference-clock flops, through the modulator's 8-bit add, the blender's 10-bit add and the fine select. At N = 16 the first cnt edge comes about 242 ps after the reference edge. Synthesised at the slow corner and timed with OpenSTA (Loop logic, Timing estimate), that path arrived 723 ps after the reference edge against 186 ps required, 536 ps short, and the path from the preset accumulator input through the same add was 432 ps short. Icarus and Verilator are zero-delay, so no logic or loop run could show it.

We now copy every reference-clock value that the count clock uses into cnt flops on every cnt edge, with nothing between the two flops, and run the modulator and the blender from the copies only. The values of a reference edge reach the codes on the second cnt edge after it, one slot later than before, which is the loop model's crossing with first_use 2. A tick that toggles on every reference edge is copied too, and a changed tick copy marks the slot that starts on the second cnt edge. The same flow gives the crossing 45 ps of slack at the 242 ps window and 3 ps at one DCO period (200 ps), both after 50 ps of skew between the two clock trees.

## The blend counted slots, not time

At N = 13 to 15 the cnt slots of a cycle last 4, 4 and N - 8 DCO periods. The first-order blender added the blend once a slot, so near shares of 1/3 and 2/3 it took the old code on the same slot of every cycle for tens of cycles, and when that slot was the long one the old code held 7/15 of the cycle at N = 15 for a share of 1/3. We now add blend × L for a slot of L periods and take the old code when the debt passes half the slot, as the loop model's Blender does. In the PI filter testbench, a carry at N = 15 with the ramp at 10, which holds the blend near 1/3 and 2/3 for hundreds of cycles, kept the time on the old code within 746 ps of the blend's share over 760 cycles. The same case with every slot counted as 4 periods strayed by 19.7 ns.

## The first copied design missed the count clock by 950 ps

Behind the copies the count-clock logic has one slot, 800 ps at N = 16. Our first version followed the model literally: the slot index chose L, a 10 by 3 bit multiply formed blend × L, a 16-bit add and a compare decided the slot, and a second add updated the debt. The index, the debt and the accumulator sat in flops with an asynchronous reset, which the library only has as a weak x1 cell with an inverted output. The cnt-to-cnt paths came out 948 ps short, with 480 to 600 ps edges on the index and error flops that drove tens of loads. These first runs allowed 50 ps of skew inside the cnt tree, where the flow now allows 25 ps.

We made four changes, timing each with the same flow:

- The last slot's three blender terms (blend × L less 512 L, blend × L, and blend × L less 1024 L) are formed on the reference clock and copied, so no multiply follows the crossing. The short slot's terms are wiring of the blend.
- Only the two start flags are reset by hold. Every other cnt flop loads on every edge and is not shown or used before the first step, and the first step's select comes from a plain flop.
- The debt after a slot is kept as its two candidates and the choice between them, and the decision and both candidates of the next debt are summed for both candidates and both slot lengths at once, so only selects follow the adders.
- The modulator sums the accumulator and the preset accumulator with xf at once, and the first step selects after the adders.

That brought the count clock to 237 ps short, with ABC still mapping the adders as ripple-carry chains. Synthesis had flattened the filter, and ABC sizes every path for the deepest one, which was the reference-clock side with four times the period. With the count-clock side kept as its own module (`pi_filter_count`, read with `--keep-hierarchy`), ABC maps it for its own critical path and the count clock has 51 ps of slack. Yosys's `opt -full` merges adders that feed the two inputs of a select into one adder behind the select, which put the blender's decision back in front of an add, so the timing flow runs the fine stage without it.

## A slot owed after a load

The time-weighted blender can still owe the old code up to half a long slot when the blend ends. After a load the old-code registers held the loaded coarse with fine 32 further on, because the direction of the latest carry is 1 after a load, so such a slot would have shown a code 32 LSB off for one slot. The model makes the code before the carry the code itself after a load. We now do the same until the first carry after a load. The model-against-RTL sequence reaches such a slot with three loads soon after carries at N = 15, and a planted bug that drops the change is caught there.
