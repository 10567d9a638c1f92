# Cold start with ACQUIRE at 0

## Failure

After the tracking gear moved to ki_shift 6, the calibration-failure case of `tb_nenfold_logic` stopped reaching
lock: in 4,000 reference cycles after its cold start the integral swung about the lock code with phase errors of up
to 1.2 ns, shrinking by only a fifth a swing. The case followed the tracking-start case, which had written ACQUIRE
to 0, so the cold start went from the coarse search straight to the tracking gear.

## Cause

With no acquisition gear the tracking gear alone must pull in the search's frequency error and any starting phase.
An integral step of 1/64 LSB a cycle takes hundreds of cycles to correct a few LSBs, and the phase runs away in the
meantime. With ki_shift 4 the same case had locked.

## Fix

The case writes ACQUIRE back to its reset value of 160 before the cold start, as a cold start should run. The logic
design note says that ACQUIRE at 0 is a setting for starts from presets, not for cold starts.

## Run

`python3 tests/logic/run.py` on the working tree after commit 2ac0658 with the RTL of commit 8c329a7, and a copy of
the testbench that printed the state and integral every 50 cycles.
