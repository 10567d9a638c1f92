# Frequency search never measured code 0

The first frequency search chose band 0 without measuring it. A binary search tries lower | bit from the top bit down, so code 0 is never a trial. With the target between band 0 and band 1 every trial came out above target, the search ended on band 0 as if pinned, and it set out_of_range and left the coarse search to run into coarse 15. `tb_freq_search` showed it at oscillator scales of 374 to 388 counts at band 4, where band 1 was the closer neighbour (259 counts against 256, band 0 at 229). The counts come from `tb_freq_search` under `python3 tests/logic/run.py`, on a code state that was not recorded. The search took its step at code 0 in commit 22eb2b7.

The search now spends one more step on code 0 when every trial was above target. Its count decides between codes 0 and 1 as at any other last step, and out_of_range is set only when code 0 is above target as well. The step is taken only in that case, so a search takes 7 steps of 68 cycles normally and up to 9 when both searches end at code 0. `python3 tests/logic/run.py` passes the sweep of 40 oscillator scales and the cases on both sides of band 0, and the planted bug that removes the step fails that bench.
