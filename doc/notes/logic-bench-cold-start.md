# Cold start at the reset-default gears misses 4 µs

## Failure

In the logic bench the RTL's cold start at its reset-default gears did not lock within the specification's 4.0 µs at any N. N = 13 locked 5.136 µs after the last edge that took rst, and N = 14, 15 and 16 had not locked 6 µs after it. The relock case, which starts with a cold start at N = 16, failed for the same reason before its jump.

## Cause

The reset gears are placeholders: an acquisition kp of one fine LSB (2 in half LSBs) with ki_shift 2 for 200 cycles, and a tracking kp of half an LSB with ki_shift 4. One LSB of proportional term moves the phase about 1.6 ps a cycle, which cannot pull in the phase the searches leave (design notes on the reset-default acquisition gear and on the model's acquisition gear). The bench's loop agrees with the model here. `Loop.cold_start` of nenfold/model/loop.py on the same block figures, at the same gears and start phase 0, locked N = 13 on the same edge (5.136 µs) and did not lock N = 14 to 16 within 1,900 cycles. With the model's chosen gears (acquisition 8 LSB, ki_shift 2, 288 cycles, tracking 1/4 LSB, ki_shift 4) the same scratch run locked every N within 2.96 µs.

## Fix

The RTL's kp fields must move to quarter LSBs with a 6-bit acquisition kp, and the reset values to the model's gears. That change is under way in rtl/ and nenfold/model/ and is not on this branch. The cases stay as they are and must pass once it lands.

## Runs

`signoff sim signoff/nenfold.toml logic` at commit 0fe908c, and the model's cold start in a scratch script on tests/cases/logic_plant_tt.json (not kept).
