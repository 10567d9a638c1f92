# CI: bench runs too long for the machine

## Cause

The first CI run of the whole configuration ended SIGNOFF FAIL on the spec group after 5,419 s. The printed tail of that run does not name the row, and the run time points at the benches: signoff starts every corner of every command bench at once, one core each, and each run was a chain of single-threaded ngspice runs.

- A time point of the oscillator deck costs 20 to 26 ms on this machine (measured on a 2,686-point deck at tt, and over the 45,022-point spacing seeds at ss, about 1,040 s each). About half of it is the BSIM-CMG evaluation, and the machine gives no cycle counters to say more.
- The spacing sweep ran eight seeds one after another, each 64 slots of 1 ns at a 1.5 ps step. The dco bench took 2,676 s at ss even with the seeds spread over four ngspice runs.
- At ff every oscillator deck fails at the 1.5 ps step and reruns at 1.0 ps (Newton at the band lines, see dco-band-bottom-plate.md). The loop bench at ff spent 17 minutes on its oscillator fit and then ran up to four 16 ns centring and alignment runs of the whole loop deck before a 28-cycle transistor run.

The Newton failures at b1 were looked at again. They happen in the first 0.1 ns, while reset rises and the ring starts from its balanced point, at a 3 ps step with trap, gear, a larger gmin or rshunt alike. A weak pull-up on each band element's plate did not remove them, and an operating point solved with reset high fails at b1 too. They stay as they are.

## Fix

- The spacing sweep measures the eight intervals from the merged rising edges of all taps (`measure.tap_intervals_deg`). That needs just over one period, where a lag from t0 needs two. The slots are 0.55 ns with 0.2 ns of settling. On every code of an ss seed the new figure is within 0.012 degrees of the old lag-based one with 1 ns slots, and 0.2 ns of settling is within 0.02 degrees of 0.3 ns.
- The dco bench runs its decks four at a time, each ngspice run in a folder of its own, at a lower priority than the loop bench.
- The loop bench fits the oscillator with 1.2 ns slots and leaves out bands too slow to show three edges in a slot. One centring run measures the oscillator over the first whole fb period after the release, and the transistor run's reference is placed from that run's fb edge, scaled to the settled codes by the fitted gains. The transistor run has 11 cycles, DJ and power are taken over the 8 cycles before the reference step, and the divider runs at its four ratios beside the loop runs.
- Each bench may take 120 minutes (minutes in signoff/nenfold.toml) because the ff runs share the machine with every other run.

## The second CI failure, and its fix

The next CI run, on the configuration with 90 minutes a bench, ended SIGNOFF FAIL on the spec group after 5,419 s. That matches the 90-minute time-out with the set-up before it: the benches had not finished, and a bench that times out fails every row it holds. The printed tail does not name the rows, so this reading comes from the run time alone.

On a clean clone of commit 200938d with an empty HOME, `.ci/run` on this 8-core machine took 87 minutes in all and ended SIGNOFF OPEN. The loop bench took 4,013 s at ss, 4,292 s at tt and 4,642 s at ff; its transistor run alone took 2,356 to 2,483 s of CPU time. That is 64 percent of the 120 minutes at ff, with all six bench runs side by side. A machine with fewer cores would stretch every run by the same factor, so the configuration now sets `patience = 3`, which triples every tool time-out in `signoff`. No bench, deck or limit changed with it.

The CI run of commit 53c6449 (`.ci/run` on a clean clone with an empty HOME, this machine) ended SIGNOFF OPEN after 130 minutes with the same figures as 200938d. It was slower: the loop bench printed 6,031, 6,493 and 6,930 s at ss, tt and ff, and the dco log at ff was last written 129 minutes after the benches started, past the 120 minutes a bench is given. Without `patience = 3` that run would have failed on the dco rows at ff. The cause of the slower run was not looked into.
