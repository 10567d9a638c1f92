# $isunknown in Icarus 13

The first reset check failed on outputs that were plainly known. Icarus 13 returns 1 from `$isunknown` on a concatenation even when every bit is 0 or 1, while it is right on a single vector.

The testbenches now test for X and Z with the reduction XOR (`(^value) === 1'bx`) through the `unknown()` function in tests/logic/check.svh.
