# CI: bench runs too long for the machine

## Cause

The first CI run of the whole configuration ended SIGNOFF FAIL on the spec group after 5,419 s. The printed tail of that run does not name the row, and the run time points at the benches: signoff starts every corner of every command bench at once, one core each, and each run was a chain of single-threaded ngspice runs.

- A time point of the oscillator deck costs 20 to 26 ms on this machine (measured on a 2,686-point deck at tt, and over the 45,022-point spacing seeds at ss, about 1,040 s each). About half of it is the BSIM-CMG evaluation, and the machine gives no cycle counters to say more.
- The spacing sweep ran eight seeds one after another, each 64 slots of 1 ns at a 1.5 ps step. The dco bench took 2,676 s at ss even with the seeds spread over four ngspice runs.
- At ff every oscillator deck fails at the 1.5 ps step and reruns at 1.0 ps (Newton at the band lines, design note: DCO band elements that are switched out). The loop bench at ff spent 17 minutes on its oscillator fit and then ran up to four 16 ns centring and alignment runs of the whole loop deck before a 28-cycle transistor run.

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

## The third CI failure, and its fix

The project's CI stopped the run of 53c6449 at its limit of 7,200 s, inside `signoff run` (make exit 143). That
configuration had taken 130 minutes here. The 2,686-point oscillator deck that cost 20 to 26 ms a time point when
this note was begun cost 51 to 54 ms a point when run again before the changes below, so this machine ran about half
as fast as then. The CI machine's speed is not known here, and a run time near the limit leaves no margin.

We changed how the benches simulate, and no circuit figure's definition, code list, seed or limit:

- Every tap dummy carries the wire load on its output that it lacked (design note: Dummy load without a wire load on
  its output). At ff, where every oscillator deck had stopped at 1.5 ps and run again at 1.0 ps, two mismatch seeds
  of 16 code changes ran through at 1.5 ps.
- Every deck but the settling deck uses the KLU solver. A 4,990-point seed deck took 189 s in place of 212 s, with
  the same time points. With KLU the operating point of the settling deck failed at ff in the first CI-length run
  of these changes, and it passed without, so that deck keeps the default solver.
- An oscillator deck holds reset for 0.3 ns, not 1.5 ns, and starts its first slot 1.0 ns after the release, not
  1.5 ns. After the long reset the period took 2 ns to come within 0.05 percent at tt, and it was still 0.19 percent
  long at ss when the first slot was measured. After the short one it was within 0.07 percent from 0.5 ns on at tt,
  and 0.3 percent short at ss when the first slot is measured. Each deck is 1.7 ns shorter.
- The spacing slots are 0.45 ns with 0.1 ns of settling, so the measured window is still 0.31 ns. On 16 codes of a tt
  seed the spacing error moved by less than the 0.1 degree scatter between cycles when the settling time went from
  0.2 ns to 0.1 ns.
- The loop decks run with a 1.5 ps step limit, where they had 0.9 ps (design note: Transient stops at a reference
  edge once the logic runs). The first run at tt with the dummies' wire load ran its alignment, settling and
  transistor runs through at 1.5 ps.
- The alignment run stops at the edge it needs and runs to the old length only if that edge has not come. The
  divider's first periods after the release are short, so edge 3 came at 6.98 ns of a 13.3 ns run.

On a clean clone of d4078a4 with an empty HOME, `.ci/run` on this machine took 104 minutes and ended SIGNOFF FAIL on limit_cycle_dj at ss alone, which is now pending.
The loop bench took 4,799, 4,585 and 5,082 s at tt, ss and ff, its transistor run 2,455 to 2,737 s of CPU time for
about 29,400 time points, against 48,810 at 0.9 ps. The dco bench ran longest, 6,003, 5,803 and 6,222 s at tt, ss and ff, because its
runs yield the cores to the loop benches until these end. The run is under the 7,200 s limit on this machine, but
not by a factor that covers a slower CI machine, and the larger step moved the limit-cycle DJ over its limit at ss
(design note: Limit-cycle DJ moves with the loop decks' step).

After that run the dco bench starts all its runs at once (12 workers a corner) at a niceness of 10. Its runs had
yielded the cores to the loop benches and in the last minutes of the run three seeds were running on the eight cores. This change was not run through `.ci/run` here.

## The slot pool, and the run of 78d137a

Every ngspice run of every bench now takes a slot of one pool with a slot a core (`nenfold/spice.py`), so no more
ngspice processes run than the machine has cores, and the loop bench's runs wait at a higher priority than the
others. The model bench (three corners) and the logic bench joined CI with this change.

On a clean clone of commit 78d137a with an empty HOME, `.ci/run` on this 8-core machine took 3,644 s (61 minutes) and
ended SIGNOFF FAIL, because the model bench stopped at ff (design note: Model bench stops at ff on an oscillator
operating point). Every other failing row stood in `signoff/pending`. The benches printed these figures (run folders
build/signoff/nenfold/spec/BENCH/CORNER):

| bench | corner | CPU s | time points | wall s |
|---|---|---|---|---|
| dco | tt | 1,306 | 52,054 | |
| dco | ss | 1,175 | 52,063 | |
| dco | ff | 1,947 | 54,246 | |
| model | tt | 1,264 | 174,392 | 1,025 |
| model | ss | 1,174 | 176,941 | 931 |
| model | ff | stopped | | |
| loop, settling run | tt, ss, ff | 331, 337, 318 | 258,603, 258,618, 258,663 | |
| loop, transistor run | tt, ss, ff | 1,524, 1,438, 1,629 | 29,364, 29,454, 29,308 | |
| loop in all | tt, ss, ff | not printed | | 3,138, 3,000, 3,447 |
| logic | no corner | 16 | | |

The loop bench is the longest path. Its oscillator fit and alignment took 1,224 to 1,499 s of wall time, because
their runs follow one another and wait for slots while the dco and model benches hold the rest of the machine, and
the settling and transistor runs then took about 1,700 s more. The first loop's bench prints the CPU time of its
settling and transistor runs but not of its fit, so its total is not in the table. The run is 11 minutes over the
50 minutes allowed, and the loop bench that replaces this one costs more (design note: Loop bench results), so the
CI time stays open.

A clean-clone `.ci/run` of 08bc612 (the model bench mended) with an empty HOME ended SIGNOFF OPEN with exit 0 after
4,047 s. It started while the last loop runs of the run above still held three slots, for about 25 minutes.

## The loop bench on the whole logic, and the run of 2e6dfa2

The loop bench became `benches/pll.py loop` (design note: Loop bench on the whole logic): an oscillator fit, an
alignment run on the loop deck, then a settling run and two transistor runs of 26 cycles side by side. On a clean
clone of commit 2e6dfa2 with an empty HOME, `.ci/run` on this 8-core machine took 5,906 s (98 minutes) and ended
SIGNOFF FAIL on model_agreement's missing figures at tt and ss (design note: Detector offset in the loop deck).
Run folders build/signoff/nenfold/spec/BENCH/CORNER of that clone:

| bench | corner | CPU s | time points | wall s |
|---|---|---|---|---|
| dco | tt | 1,372 | 52,054 | |
| dco | ss | 1,221 | 52,063 | |
| dco | ff | 1,789 | 54,246 | |
| model | tt | 1,160 | 174,392 | 1,793 |
| model | ss | 1,055 | 176,941 | 1,795 |
| model | ff | 1,166 | 173,554 | 1,788 |
| loop | tt | 8,395 | 849,066 | 4,815 |
| loop | ss | 7,829 | 848,943 | 3,887 |
| loop | ff | 9,836 | 1,245,327 | 4,815 |

The loop bench's time points leave out its oscillator fit and the divider at four ratios. Its critical path was the
fit and alignment (about 14 minutes, with the fit's runs at the pool's default priority behind the dco and model
benches' runs) and the two transistor runs (47 to 55 minutes of wall time each, 2,830 to 3,430 CPU s). The loop
benches did not start their transistor runs together: at ss they started about 14 minutes after the benches began,
at ff about 38 minutes after. From b363f00 on, every ngspice run of the loop bench takes the pool's slots before
the other benches'.

In the clean-clone run of b363f00 (started 23:58 UTC), signoff started eight bench runs at once at 23:59 (dco at
three corners, model at three corners, loop at tt and ss) and the loop bench at ff only at 00:21, when one of them
ended; the same order held in the run of 2e6dfa2. The loop bench at ff, the longest of all, therefore begins about 22
minutes late, and its fit needed a second fine pass, so its transistor runs started about 45 minutes into the benches.
That alone puts the run near 95 minutes. Listing the loop bench first in signoff/nenfold.toml, so that its three
corners are among the first eight runs, is the next change to try; it has not been made or run.

## Costs of the oscillator and model benches

`nenfold.spice` keeps the CPU time (from wait4), wall time and time points of every ngspice run, failed attempts
included, and both benches print a line a run, then cpu_s and time_points over every run. The model bench also
prints ngspice_cpu_s and model_cpu_s, with the loop model's parts apart. The runs below were made outside CI at pool
priority 6, one bench at a time, while other work held 4 to 8 cores, and the cost of a time point moved with that
load: the same 3,931-point seed deck of the dco bench cost 88 to 131 s over these runs.

### Where the time went, at ef5e493

| model bench at tt | CPU s | time points |
|---|---|---|
| band deck | 127 | 5,295 |
| table decks, coarse 0 to 7 and 8 to 15 | 209, 184 | 8,520, 7,342 |
| impulse-sensitivity deck | 198 | 8,268 |
| ring noise, 16 frozen phases | 107 | |
| SAFF coarse and fine passes | 163 | 91,534 |
| divider at N = 13 to 16 | 121 | 53,433 |
| loop model: DJ sweeps 9.9, bandwidth runs 3.0, step responses 0.1, cold starts and the rest 4.3 | 17 | |
| in all (cpu_s) | 1,130 | 174,392 |

The loop model is 1.5 percent of the bench, so the cost is in the decks. Each ring noise deck spent about 4 of its
6 s on an operating point of 587 iterations (a failed Newton run, then gmin stepping). The wall time was 492 s: the
band deck, then the impulse-sensitivity deck and the 16 noise decks, which waited behind the detector and divider
decks queued before them.

The dco bench at tt cost 1,412 s (range decks 164 and 184 s, target 129, latched start 50, eight seeds 102 to
122 s each). At ff it cost 1,897 s, of which 442 s went to failed attempts (design note: dco bench run time,
Operating point at ff).

### Changes

- Oscillator decks: a 10 Gohm shunt on every node, so that the held operating point converges at ff. The loop
  bench's oscillator fit builds its decks the same way and carries the shunt too; the loop bench was not run here.
- Ring noise decks: the operating point by source stepping alone (about 60 iterations), with ngspice's default order
  as a fallback. The ring's white and flicker coefficients moved by 2e-6 and 1e-7 of their values.
- Table decks of the model bench: 0.1 ns of settling after a code change (design note: Step study of the oscillator
  decks, Slots of the model bench's table decks).
- Divider decks of the model bench: the 4.5 division periods start after two periods of start-up, not three. The
  divider divides by N from its second period on, and fb_delay and every cnt delay read the same to 3e-16 s.
- The detector and divider decks run beside the band deck, and the noise decks start when the impulse-sensitivity
  deck ends. The critical path is the band deck and then the impulse-sensitivity deck, about 330 s on free slots.

Shorter range slots in the dco bench were tried and not taken, because they moved the band ends by 0.056 percent.
The loop model's work was left as it is, because all of it needs the table decks, which end with the last decks of
the bench, and it takes 13 to 19 s.

### Results

| bench | corner | CI run of 2e6dfa2: CPU s, time points | before, ef5e493 | after | after: time points, wall s |
|---|---|---|---|---|---|
| dco | tt | 1,372, 52,054 | 1,412 | 1,263 (2ad2d61) | 52,054, not printed |
| dco | ff | 1,789, 54,246 | 1,897 (57,063 points with the failed attempts) | 1,428 (2ad2d61) | 55,530, not printed |
| model | tt | 1,160, 174,392, wall 1,793 | 1,130, wall 492 | 1,119 (262fbe5) | 165,032, 626 |
| model | ss | 1,055, 176,941, wall 1,795 | not run | 951 (262fbe5) | 167,579, 346 |

The model run at tt met the heaviest load of these runs: its unchanged decks cost 12 to 16 percent more than before
(impulse-sensitivity deck 221 against 198 s, SAFF passes 189 against 163 s). At the load of the run before, the
bench comes to about 965 s. The dco bench at tt runs the same decks as before, and its lower figure is the lighter
load.

Figures against the CI run of 2e6dfa2 (README results table):

| figure | tt before | tt after | other corner before | after |
|---|---|---|---|---|
| dco.f_low_ghz | 1.906 | 1.906 | ff 3.22 | 3.221 |
| dco.f_high_ghz | 8.095 | 8.095 | ff 11.76 | 11.76 |
| dco.band_overlap_pct | 39.3 | 39.3 | ff 45.3 | 45.4 |
| dco.spacing_error_deg | 3.16 | 3.16 | ff 3.00 | 2.93 |
| dco.latch_start_ok | 1 | 1 | ff 1 | 1 |
| dco.fine_carry_min_lsb | 0.339 | 0.340 | ff 0.385 | 0.414 |
| dco.fine_carry_max_lsb | 1.37 | 1.37 | ff 1.34 | 1.37 |
| model.lock_time_us | 2.755 | 2.55 | ss 2.755 | 2.755 |
| model.rj_ps | (0.382) | (0.377) | ss 0.571 | 0.5715 |
| model.acq_bandwidth_mhz | 24.58 | 24.85 | ss 23.42 | 23.34 |
| model.track_bandwidth_mhz | 23.69 | 23.28 | ss (18.91) | (18.92) |
| model.dj_worst_ps | 2.207 | 2.203 | ss 2.813 | 2.81 |

The table frequencies moved by at most 0.0054 percent at tt, and the model's noisy figures follow: the bandwidths
come from the rms phase error of a noisy run, and the lock time is the worst of 48 cold starts, so it moves in steps
of the lock detector's 64-cycle count window (0.205 us). At tt the worst cold start moved from N = 15 to N = 13.

Runs: `CORNER=c NENFOLD_PRIORITY=6 python3 benches/dco.py` and `... benches/pll.py model`, run folders
build/runs/CORNER/dco and build/runs/CORNER/model; the runs before on the tree of ef5e493 with the run accounts of
3319187.

### Open

- The model bench is near 950 to 970 CPU s a corner, not the 700 s that leaves room for the detector's measurement in
  the loop's own setup (up to 300 s). The band, table and impulse-sensitivity decks (about 660 s) run at the step of
  the step study, which gave 0.037 percent at 2 ps near 5 GHz, with the code list and kick count the model takes.
  The SAFF passes (about 160 s) were not changed here.
- The dco bench at ff is near its 1,450 s: the deck of bands 0 to 3 still stops at 2 ps and runs again at 1.5 ps.

## The loop bench started in lock

The loop bench was rebuilt on three transistor runs started in the model's limit cycle (design notes: Loop bench on
the whole logic; Transistor runs started in lock). Its cycle 0 comes 4.0 ns into each run, where the runs of
2e6dfa2 spent 11.5 ns, the alignment run measures its codes in 2.4 ns slots and takes 12.6 ns where it took 18.6,
and the loop decks run at a 2.5 ps step (design note: Step study of the oscillator decks, section on the loop decks).
The fit leaves out bands 0 and 1 and takes its coarse code from three points, so it no longer needs a second fine
pass at tt. A design run at tt (`NENFOLD_PRIORITY=2 CORNER=tt python3 benches/pll.py loop` on commit cf1abd3, a
machine shared with other benches) spent:

| part | budget (CPU s) | CPU s | time points | wall |
|---|---|---|---|---|
| oscillator fit | 900 with the alignment | 304 | 12,312 | 564 s with the alignment |
| alignment run | | 242 | 5,163 | |
| settling run | 700 | 657 | 601,772 | beside the transistor runs |
| limit-cycle run (14 cycles) | 2,300 for the three | 938 | 20,033 | 940 s |
| alternation run (11 cycles) | | 759 | 16,153 | |
| step run (10 cycles) | | 709 | 14,869 | |
| bench in all | 3,900 | 3,832 | 763,019 | 1,504 s |

The three transistor runs came to 2,406 CPU s, 4.6 percent over their line, at 70 CPU s a reference cycle with the
start. The limit-cycle run lasts the model's pattern and four cycles, so at a corner whose pattern is longer it costs
about 70 CPU s more a cycle of pattern. This bench has not been through `.ci/run`.

## The clean-clone run of 8f0c948

`.ci/run` on a clean clone of commit 8f0c948 with an empty HOME on this 8-core machine took 2,538 s (42 minutes,
294 minutes of user CPU) and ended SIGNOFF FAIL. The model and loop benches at ff stopped in the detector's
measurement at the ff decks' 1.6 ps step (design note: Loop decks at ff stop on the time step), so the loop bench at
ff never reached its transistor runs and the run is shorter than a whole one would be. Every row at tt and ss was met.
The benches printed (run folders build/signoff/nenfold/spec/BENCH/CORNER; the end time is that of each command log,
from the start at 17:51):

| bench | corner | CPU s | time points | wall s | ended |
|---|---|---|---|---|---|
| dco | tt | 1,411 | 52,054 | not printed | 18:28 |
| dco | ss | 1,311 | 52,075 | not printed | 18:06 |
| dco | ff | 1,597 | 55,530 | not printed | 18:26 |
| model | tt | 1,078 | 107,668 | 2,261 | 18:30 |
| model | ss | 1,078 | 110,185 | 2,160 | 18:28 |
| model | ff | stopped | | | 18:28 |
| loop | tt | 4,448 | 716,546 | 1,848 | 18:23 |
| loop | ss | 4,343 | 720,219 | 2,472 | 18:33 |
| loop | ff | stopped after its fit (328 CPU s) and alignment (641 CPU s, 11,987 points) | | | 18:26 |
| logic | no corner | 16 | | | |

signoff started eight commands at once, dco and model at three corners and loop at tt and ss, and started the loop
bench at ff only at 18:06, when the dco bench at ss ended, and the logic bench at 18:23. In that configuration the
loop bench was listed first and had 45 minutes against 60 for the dco and model benches, and the eight commands
started first fit an order by minutes; ef5e493, which listed the loop bench first with 120 minutes, was not run
through `.ci/run` (but see the run of 5d5c147 below, which falsified that order). The loop bench at tt and ss
printed the same figures as its design runs of 4d25bc5. A whole run needs the ff loop bench's transistor runs, about
25 minutes at 1.6 ps after its alignment, so it would end near 70 minutes with the late start, over the 50 allowed;
the CI time stays open.


## Cost of a whole run, and the cuts after 8f0c948

With the detector's measurement mended, the loop bench ran through at ff at 1.6 ps (design note: Loop bench on the
whole logic, design run of dfaec3f): 6,202 CPU s besides its 328 s fit, of which the settling run took 1,238 and the
limit-cycle, alternation and step runs 1,465, 1,380 and 1,205, about 110 CPU s a reference cycle against 74 at
2.5 ps. Added to the figures of the run of 8f0c948, a whole run costs about 23,000 CPU s: dco 4,319, model about
3,350, loop 4,448, 4,343 and 6,530. That is 48 minutes on 8 cores kept busy all the time, so the 50 minutes cannot be
met with this bench; no deck change was found that lowers it by the 3,000 to 5,000 CPU s needed:

- 70 percent of a loop deck's time is the BSIM-CMG evaluation (perf record of the tt limit-cycle deck over its first
  2 ns: eval 52 percent, Jacobian load 8, pow, log and exp 11). A time point takes 4.3 Newton iterations at tt, and
  abstol 1e-10 or reltol 2e-3 left that count unchanged (design note: Loop decks at ff stop on the time step,
  section Further trials).
- A larger step stops the settling deck at tt at 4 and 5 ps, and the loop decks at ff above 1.6 ps.

What was cut, with no figure's definition, limit or deck step changed:

- The alternation run has 10 cycles (the least its figure allows: at least 10 cycles), not 11: about 75 CPU s at tt and ss and 110 at ff.
- The settling run has 430 cycles, not 460, which still passes its second count window after lock (cycle 289 at
  every corner) by 13 cycles: about 50 CPU s at tt and ss and 80 at ff.
- The loop bench at ff, whose runs cost the most, takes the pool's slots before the loop bench at tt and ss
  (priority 1 against 2 in 874dbcc, 0 from 9e8c988; each corner's settling run one rank behind its transistor runs),
  so that its chain of fit, alignment and transistor runs, about 2,300 s of wall time with slots at hand, goes first.
- The loop bench kept 120 minutes, the most of any bench, in the expectation that signoff would then start its three
  corners among the first eight commands. The runs below showed that it does not.

## Start order, and the run of 5d5c147 stopped

A clean-clone `.ci/run` of 5d5c147 (the loop bench listed first with 120 minutes, the dco and model benches 60) was
stopped 12 minutes after its benches began, because signoff had again started the dco and model benches at every
corner and the loop bench at tt and ss, and not the loop bench at ff (run folders of that clone read at 20:57; no
figure was kept). So neither the minutes nor listing first moves the loop bench at ff forward. The two runs fit an
order of the corners in turn, tt, ss, ff, with the benches last listed first, or of the benches last listed first
with their corners in turn; under either the bench listed last starts at every corner at once. The configuration
then listed the loop bench last; the run below shows that this did not move it either.

## The clean-clone run of 65a7cfa

`.ci/run` on a clean clone of commit 65a7cfa with an empty HOME on this 8-core machine took 3,236 s (53 minutes 56
seconds; 21,298 s of user CPU, 6.6 cores busy on average) and ended SIGNOFF OPEN with exit 0. Every row was met at
every corner where it is judged, lock_correction and model_agreement at tt, ss and ff among them. signoff again
started the loop bench at ff last among the corner commands, at 12 minutes, when the dco bench at tt ended, with the
loop bench listed last. The benches printed (run folders build/signoff/nenfold/spec/BENCH/CORNER; the start and end
are the times of the first file and of the command log in each folder, the benches having begun at 21:02:25):

| bench | corner | CPU s | time points | wall s | started | ended |
|---|---|---|---|---|---|---|
| dco | tt | 1,265 | 52,054 | not printed | 21:02 | 21:14 |
| dco | ss | 1,200 | 52,075 | not printed | 21:02 | 21:15 |
| dco | ff | 1,437 | 55,530 | not printed | 21:02 | 21:40 |
| model | tt | 961 | 107,668 | 2,304 | 21:02 | 21:41 |
| model | ss | 973 | 110,185 | 2,450 | 21:02 | 21:43 |
| model | ff | 1,143 | 138,903 | 2,316 | 21:02 | 21:41 |
| loop | tt | 4,108 | 676,289 | 2,212 | 21:02 | 21:39 |
| loop | ss | 4,102 | 679,986 | 1,723 | 21:02 | 21:31 |
| loop | ff | 6,080 | 1,054,202 | 2,461 | 21:14 | 21:55 |
| logic | no corner | 16 | | | 21:15 | 21:15 |

The loop bench's parts (CPU s): fit 304, 260 and 341; alignment 408, 372 and 620; settling run 662, 708 and 1,062;
limit-cycle run 935, 937 and 1,372; alternation run 815, 838 and 1,176; step run 831, 815 and 1,180, at tt, ss and
ff. The whole run's CPU time, 21,298 s, is 44 minutes on 8 busy cores; its end was set by the loop bench at ff, whose
41 minutes began 12 minutes in. It is 4 minutes over the 50 allowed.

After this run the dco bench's runs took the pool first (priority 1) and the loop bench at ff before every other
run (priority 0; its settling run 1). In the clean-clone run of fdf61aa, stopped 10 minutes in, the dco bench's decks
of the three corners shared the slots and none of the three had ended by then, so the ninth place was still not free.
Now only the dco bench at tt takes the pool first (its 13 decks, 1,265 CPU s, end in about four minutes on the eight
slots), its other corners come after the loop bench's runs (priority 3), and the loop bench at ff takes the pool before
every other run once it starts.

## The clean-clone run of 7eb874c

`.ci/run` on a clean clone of commit 7eb874c (only the pool order differs from 65a7cfa) with an empty HOME on this
8-core machine took 3,361 s (56 minutes 1 second; 24,128 s of user CPU, 7.2 cores busy on average) and ended
SIGNOFF OPEN with exit 0, with every figure the same as in the run of 65a7cfa. The dco bench at tt ended 10.5 minutes
in, and signoff then started the loop bench at ff, 1.5 minutes earlier than before; its fit and alignment still took
1,239 s of wall time beside the other benches, and it ended last, 55 minutes in. The same decks cost more CPU time in
this run (the dco bench at tt 1,685 s against 1,265, the loop bench at tt 4,763 against 4,108) with every core busy
from the start, so the run was 2 minutes longer than that of 65a7cfa. Run folders
build/signoff/nenfold/spec/BENCH/CORNER of that clone:

| bench | corner | CPU s | time points | wall s | started | ended |
|---|---|---|---|---|---|---|
| dco | tt | 1,685 | 52,054 | not printed | 22:14 | 22:25 |
| dco | ss | 1,496 | 52,075 | not printed | 22:14 | 22:31 |
| dco | ff | 1,862 | 55,530 | not printed | 22:14 | 22:31 |
| model | tt | 1,011 | 107,668 | 2,851 | 22:14 | 23:02 |
| model | ss | 1,023 | 110,185 | 2,885 | 22:14 | 23:02 |
| model | ff | 1,164 | 138,903 | 2,999 | 22:14 | 23:04 |
| loop | tt | 4,763 | 676,289 | 2,602 | 22:14 | 22:57 |
| loop | ss | 4,789 | 679,986 | 2,100 | 22:14 | 22:49 |
| loop | ff | 6,305 | 1,054,202 | 2,658 | 22:25 | 23:09 |
| logic | no corner | 18 | | | 22:31 | 22:31 |

The loop bench at ff: fit 417 CPU s, alignment 716, settling run 1,079, limit-cycle, alternation and step runs
1,395, 1,169 and 1,163.

## Where the CI time stood after 7eb874c

Neither run met the 50 minutes: 54 minutes for 65a7cfa and 56 for 7eb874c. Both ended when the loop bench at ff
ended, and that bench takes 41 to 44 minutes of wall time beside the others and starts 10 to 12 minutes in, because
signoff starts it ninth whatever the configuration says. The whole run's CPU time, 21,300 to 24,100 s, is 44 to 50
minutes on 8 cores, so the start order alone does not decide it. What would shorten the loop bench at ff, not built:

- the alignment run split into one deck a code, side by side (it is one serial deck of 19 ns, 620 to 716 CPU s at
  1.6 ps, about 10 minutes of the chain);
- the transistor runs started from the node voltages of a settled run, internal nodes of the FinFETs included, which
  would remove the 4 ns each run spends before cycle 0 (kit note on the loop runs);
- a step above 1.6 ps at ff, where ngspice stops on the time step (design note: Loop decks at ff stop on the time
  step).

## The path of the loop bench at ff, after 7eb874c

### What was measured

- Start order. A scratch copy of the configuration with a project row on loop.locked ahead of every other project
  row (`signoff run` stopped 45 s in) started the same eight commands at once as the CI runs, to within 0.2 s by
  their command.log.cmd files: dco and model at three corners and loop at tt and ss. Only the rows of the locked
  limits file, which name the loop bench after the dco and model benches, are left to order them, and that file
  stays as it is. The loop bench at ff starts when the first of the eight ends.
- Contention. The dco bench's seed-1 deck at tt from the CI run of 7eb874c (3,931 points) took 94.5 s alone on this
  machine and 92 to 105 s (mean 99) with eight copies side by side, against 133 s in that CI run. Eight ngspice runs
  at once cost about 5 percent more each here, so most of the 13 percent between the CI runs of 65a7cfa and 7eb874c
  (21,298 and 24,128 CPU s for the same decks), and of the 41 percent on this deck, does not come from the number of
  runs at once; where it comes from was not traced.
- Schedule. A scratch estimate of signoff's start order and the slot pool (each deck's CPU seconds from the CI run
  of 7eb874c, signoff's first eight commands, the bench threads and priorities; not kept) gave 10.4 minutes for the
  end of the dco bench at tt, as measured (10.5), and an end of 52.5 minutes against 56 measured; the set-up
  before signoff (about a minute) and the benches' own Python are not in it. It put both bounds near 50 minutes:
  the whole run's CPU on 8 cores, and the loop bench at ff's path of fit, alignment and limit-cycle run (41 to 44
  minutes) after its start.
- The dco bench ran its 11 second-stage decks four at a time (WORKERS = 4), so at tt they took three rounds after
  the two range decks, about 6.5 minutes, and that bench's end starts the loop bench at ff.

### What changed

- The dco bench waits on the slot pool with twelve threads, and its range runs are four decks of two bands in place
  of two of four. Design run at tt (`CORNER=tt python3 benches/dco.py`, beside the loop bench at tt and ff): every
  figure as in the CI run of 7eb874c (f_low 1.906, f_high 8.095, overlap 39.3 percent, target band 5 coarse 6),
  1,390 CPU s and 54,032 points against 52,054, the range decks 80 to 102 s each, the bench's end 6.2 minutes after
  its start against 10.5 minutes in the CI run.
- The loop bench's oscillator fit runs each of its three stages as two decks side by side (loop.FIT_DECKS). Design
  runs of tt, ff and ss side by side (`CORNER=C python3 benches/pll.py loop`, with the dco bench above at the start):
  the same band, coarse and fine estimate at every corner (tt 5, 7, 28; ss 7, 12, 43; ff 2, 8, 34), and the figures
  compared with the CI run of 7eb874c the same there (lock code 29.88, 46.279, 34.633; dj_pp_ps 1.516, 2.134, 2.378;
  model_error_pct 2.331, 5.448, 1.922; lock cycle 289; 11 reversals judged, none wrong; no count error). The other
  printed figures of those runs were not compared. At ff the fit took 5.4 minutes of wall time
  (bands 3.1, coarse 1.0, fine 1.3, the first stage waiting on slots while the three benches started) against 5.9
  minutes for one deck a stage in the design run of 4d25bc5; its two-deck stages cost 86 to 95, 46 and 69 to 71 CPU s
  against 153, 65 and 104.
- The slot pool removes the ticket of a waiter whose process has died. Tickets of benches killed while they
  waited (48 of them in the pool's folder on this machine, left by stopped runs) were passed over only because
  their process numbers were not alive; a later process given one of those numbers would have made such a ticket
  count again as a live waiter ahead of others (tests/test_slot_pool.py).
- At ff the alignment runs as two decks side by side (loop.align_split): the first-code deck (release, the first code
  held as before, one code change for the code delay, 10.55 ns) and the codes deck (the same first code held 4.2 ns,
  then the other three codes at 2.4 ns each, 12.35 ns), in place of one of 18.95 ns. The first code's settled reading
  comes from 5 ns after the release to the end of its hold, where the ring lies within 5 ppm of its period at ff
  (settling marks of the design run: +15 ppm at 2 ns, -13 at 2.8, -5 at 5), and the drift marks stop before it. At tt
  and ss the single deck stays: there the ring settles more slowly after the release. The single alignment deck in
  the design run at ff above took 11.7 minutes of wall time and 700 CPU s. In the design run at ff with the split
  (`CORNER=ff python3 benches/pll.py loop` alone on the machine) the fit took 4.0 minutes, the first-code deck 6.4
  and the codes deck 7.3 minutes side by side (823 CPU s and 14,542 points for the two), and the bench 2,046 s in
  all. The four codes read 4.998130, 5.001067, 5.003728 and 5.006830 GHz against 4.998213, 5.001038, 5.003871 and
  5.006760 from the single deck (-17 to +14 ppm, and -29 ppm at the code that follows the shorter hold), so the
  lock code moved from 34.633 to 34.637 and the LSB over the four from 2.849 to 2.900 MHz. The rows stayed met with
  other figures, since the runs start from another state of the model's limit cycle: dj_pp_ps 1.703 (2.378 before),
  model_error_pct 4.839 (1.922), lock cycle 289, 11 reversals judged and none wrong, no count error. A window of 1
  ns in place of 1.65 ns on the single deck's codes moves a reading by up to 15 ppm, so part of the difference is
  the reading itself.

## The clean-clone run of 7fefe90

`.ci/run` on a clean clone of commit 7fefe90 with an empty HOME on this 8-core machine took 2,822 s (47 minutes 2
seconds; 20,339 s of user CPU, 7.2 cores busy on average) and ended SIGNOFF OPEN with exit 0: the CI time is met.
Every row met before was met again. signoff began the benches 49 s after the start (02:11:11), started the loop bench
at ff when the dco bench at tt ended, 5.0 minutes in, and the logic bench when the dco bench at ss ended. The loop
bench at ff ended last. Run folders build/signoff/nenfold/spec/BENCH/CORNER of that clone; start and end are the times
of each command's command.log.cmd and command.log:

| bench | corner | CPU s | time points | wall s | started | ended |
|---|---|---|---|---|---|---|
| dco | tt | 1,293 | 54,032 | not printed | 02:11 | 02:16 |
| dco | ss | 1,168 | 54,053 | not printed | 02:11 | 02:22 |
| dco | ff | 1,445 | 60,531 | not printed | 02:11 | 02:41 |
| model | tt | 932 | 107,668 | 2,644 | 02:11 | 02:55 |
| model | ss | 881 | 110,185 | 2,435 | 02:11 | 02:51 |
| model | ff | 1,102 | 138,903 | 2,647 | 02:11 | 02:55 |
| loop | tt | 3,809 | 678,929 | 2,212 | 02:11 | 02:48 |
| loop | ss | 3,758 | 682,626 | 2,173 | 02:11 | 02:47 |
| loop | ff | 5,943 | 1,175,628 | 2,472 | 02:16 | 02:57 |
| logic | no corner | 14 | | | 02:23 | 02:23 |

The loop bench's parts (CPU s): fit 333, 308 and 371; alignment 373, 344 and 645 (two decks at ff); settling run
623, 623 and 1,158; limit-cycle run 849, 842 and 1,248; alternation run 730, 736 and 1,082; step run 738, 738 and
1,060, at tt, ss and ff. At ff the fit took 4.6 minutes of wall time, the alignment 6.1 and the transistor runs 30.5
after it. The dco bench at ff printed 60,531 time points against 55,530 before: its range decks, four in place of
two, account for about 2,000 of them; the rest was not looked into.

Every figure was that of the runs of 65a7cfa and 7eb874c except the band overlap at ss (35.0 against 35.1, the range
decks split) and the loop bench at ff, which ran from the split alignment's lock code (34.637 against 34.633):
dj_pp_ps 1.703 against 2.378, model_error_pct 4.839 against 1.922, the model's worst DJ 2.722 against 2.681 ps;
lock at cycle 289, 11 reversals judged and none wrong, no count error, as before.

The run's CPU time was 16 percent below that of 7eb874c although its decks printed more time points (the split
decks, and the loop bench at ff 1,175,628 against 1,054,202), so a time point cost less on the machine in this run. At the CPU time of the run of 7eb874c the same work would need about 50 minutes on 8 busy
cores: the 47 minutes hold with a margin of 3, and the aim of 30 is not reached. What would lower the CPU time itself
is unchanged: a step above 1.6 ps at ff (design note: Loop decks at ff stop on the time step) and transistor runs
started from saved node voltages in place of their 4 ns start.

## The clean-clone run of b2e4bae

The coarse carry (design note: Coarse carry) added eight mismatch decks a corner to the model bench, three carry
cases to the logic bench and the 9-fin coarse unit to every oscillator deck. The clean-clone `.ci/run` of b2e4bae
(empty HOME, this machine) took 58 minutes 22 seconds (24,288 s of user CPU) and ended SIGNOFF OPEN with exit 0: 22
of 30 rows passed, the 8 others being the phase generator's and the flow's pending rows, with dj_carry met at every
corner. It missed the 50 minutes.

| bench | tt CPU s | ss CPU s | ff CPU s | ended (minutes after the benches began), tt, ss, ff |
|---|---|---|---|---|
| dco | 1,503 | 1,130 | 1,520 | 5.9, 50.3, 50.2 |
| model | 1,446 | 1,469 | 2,222 | 35.1, 37.5, 37.2 |
| loop | 4,437 | 3,961 | 6,491 | 57.3, 50.8, 42.0 |
| logic | 108 (no corner) | | | 37.4 |

Three things made it long.

- The model bench took the pool at priority 2 in that commit, beside the loop bench at tt and ss and ahead of the
  dco bench at ss and ff, so those four ran late and the loop bench at tt ended last, 57.3 minutes in.
- Two ring-noise phases at ff spent 294 and 278 CPU s in a source-stepping run that failed before the default order
  found them in 6 s. The default order found every phase at tt, ss and ff in 3 to 6 s when run by hand on that run's
  decks, while source stepping with a fixed 20 steps failed two other ff phases after about 280 s each.
- The settling deck stopped on the time step after about a third of its run at tt (2.5 ps) and at ff (1.6 ps) and
  ran again at 2.2 and 1.28 ps, about 290 and 300 CPU s lost.

The mismatch decks cost 52 to 84 CPU s each, 440 to 560 s a corner. A 4 ps step moved a seed's carry errors by up to
1.4 LSB and dropping the first slot's 0.8 ns settle by up to 0.5 LSB against that run's figures (seeds 1 and 3 at
tt, scratch runs in /tmp/seedvar, not kept), so both stay.

## The clean-clone run of d87a85f

d87a85f returned the model bench to the lowest priority of the pool, runs the ring-noise phases in the default order
first, starts the dco bench's low bands at ff at 1.5 ps, and shortens the settling run to 334 cycles with 64 cycles of
acquisition (design note: Loop bench results, Settling run with a shorter acquisition). Its clean-clone `.ci/run`
(empty HOME, this machine) took 41 minutes 41 seconds (18,799 s of user CPU) and ended SIGNOFF OPEN with exit 0, every
row met before met again and dj_carry met at tt, ss and ff.

| bench | corner | CPU s | time points | wall s | started | ended |
|---|---|---|---|---|---|---|
| dco | tt | 1,084 | 54,032 | not printed | 07:22 | 07:27 |
| dco | ss | 1,005 | 54,032 | not printed | 07:22 | 07:35 |
| dco | ff | 1,219 | 56,331 | not printed | 07:22 | 07:34 |
| model | tt | 1,223 | 123,482 | 2,415 | 07:22 | 08:03 |
| model | ss | 1,203 | 126,081 | 2,445 | 07:22 | 08:03 |
| model | ff | 1,388 | 154,744 | 2,425 | 07:22 | 08:03 |
| loop | tt | 3,354 | 613,420 | 2,127 | 07:22 | 07:58 |
| loop | ss | 3,285 | 560,642 | 1,573 | 07:22 | 07:49 |
| loop | ff | 4,929 | 865,719 | 1,745 | 07:27 | 07:56 |
| logic | no corner | 98 | | | 07:34 | 07:36 |

The loop bench's parts (CPU s): fit 288, 267 and 331; alignment 344, 315 and 629; settling run 500, 444 and 692;
limit-cycle run 764, 866 and 1,122; alternation run 644, 629 and 957; step run 653, 645 and 968, at tt, ss and ff. No
deck stopped on the time step. The model benches ended last, 40.3 to 40.8 minutes in, and the loop bench at ff 33.4.

The dco bench at tt printed the same 54,032 time points in all three runs and took 1,084 CPU s here against 1,503 in
the run of b2e4bae and 1,293 in that of 7fefe90, while the loop bench at ff took 5.7 ms a point here against 5.5 and
5.1. The cost of a point moves by tens of percent from run to run on this machine, so the 8 minutes under the 50 rest
on the machine's speed as well. The CPU of the run divided by 8 is 39.2 minutes.

## The clean-clone run of 6aac046

6aac046 carries the carry work of the design note on the coarse carry: per-line code buffers of six stages, a kick
deck in the dco bench and in the model bench, the registered count-clock crossing and the carry figures at every N.
Its clean-clone `.ci/run` (empty HOME, this machine) took 54 minutes 25 seconds (3,265 s) and ended SIGNOFF OPEN with
exit 0, every row met before met again. That is over the 50 minutes, and it stands in the pending list as `ci_time`.
The benches ran from 14:05 to 14:58 and took 24,447 CPU s, against 18,799 in the run of d87a85f.

| bench | corner | CPU s | time points | ended |
|---|---|---|---|---|
| dco | tt | 1,498 | 58,945 | 14:12 |
| dco | ss | 1,396 | 59,106 | 14:22 |
| dco | ff | 1,783 | 62,439 | 14:19 |
| model | tt | 1,703 | 136,086 | 14:58 |
| model | ss | 1,546 | 132,191 | 14:57 |
| model | ff | 2,001 | 176,337 | 14:58 |
| loop | tt | 4,046 | 618,477 | 14:39 |
| loop | ss | 4,707 | 581,219 | 14:55 |
| loop | ff | 5,673 | 872,920 | 14:58 |
| logic | no corner | 94 | | 14:21 |

The loop bench's parts (CPU s): fit 376, 324 and 421; alignment 493, 449 and 790; settling run 448, 399 and 650;
limit-cycle run 1,044, 1,894 and 1,463; alternation run 763, 788 and 1,102; step run 772, 798 and 1,108, at tt, ss and
ff. Against d87a85f the growth is:

- the loop bench, 2,858 CPU s: at ss the model's limit cycle is now 24 cycles, so the limit-cycle run lasts 28; each
  transistor run goes on 1.4 ns past its last reference edge instead of 0.6 ns; the alignment slots grew by a cnt
  period for the later preset (design note: Transistor-run start on the registered crossing);
- the model bench, 1,437 CPU s: the kick deck (about 130 s a corner), and the carry seed decks at 1.5 ps at ff;
- the dco bench, 1,369 CPU s: the kick deck (about 100 to 190 s a corner), and more time points a deck with the
  six-stage code buffers (58,945 against 54,032 at tt).

The clean-clone run of da5c031 before it, whose dco bench at ff stopped on its power window (design note: DCO power
window) and whose carry seed decks at ff all stopped on the time step at 3 ps and ran again at 1.5 ps, took 52
minutes 43 seconds.

24ef750 changes only which figure each carry row judges and the pending list. Its clean-clone `.ci/run` took 53
minutes 8 seconds (3,188 s) and ended SIGNOFF OPEN with exit 0, with the same figures. The benches ran from 15:03 to
15:55 and took 23,682 CPU s: dco 1,511, 1,270 and 1,631; model 1,823, 1,604 and 2,088; loop 3,740, 4,430 and 5,500,
at tt, ss and ff; logic 85. The time points of every bench were those of the run of 6aac046.

## The clean-clone run of a844731

a844731 moves the kick deck out of the dco bench (the model bench runs the same deck and now prints its figures),
gives the step run the small step of the design note on the step run (still 10 cycles), and judges each run's mean
frequency. In the run of 24ef750 the dco bench's kick deck cost 156.5, 128.5 and 133.4 CPU s and 5,839, 6,044 and
5,885 time points at tt, ss and ff. The ff loop decks stay at 1.6 ps, because no circuit cause of the time-step stops
was found (design note: Loop decks at ff stop on the time step, Loads at the fast nodes).

Its clean-clone `.ci/run` (empty HOME, this machine) started at 19:42:32, ended at 21:00:59 (78 minutes 27 seconds)
and ended SIGNOFF OPEN with exit 0, with every row met before met again and model_error_pct at 15.64, 13.09 and 4.271
percent. From the second half of the run, scratch model studies and oscillator decks of other work ran beside it on
the same machine (load average 12.5 over the 15 minutes to 20:41), until they were stopped at 20:57. The decks that
ran in that time cost about twice the CPU of the same decks in the run of 24ef750:

| bench | corner | CPU s | time points | CPU s in the run of 24ef750 |
|---|---|---|---|---|
| dco | tt | 1,423 | 53,106 | 1,511 with the kick deck (58,945 points) |
| dco | ss | 1,291 | 53,062 | 1,270 with the kick deck |
| dco | ff | 2,000 | 56,554 | 1,631 with the kick deck |
| model | tt | 2,047 | 136,086 | 1,823 |
| model | ss | 1,812 | 132,191 | 1,604 |
| model | ff | 2,260 | 176,337 | 2,088 |
| loop | tt | 5,289 | 618,503 | 3,740 |
| loop | ss | 5,110 | 581,191 | 4,430 |
| loop | ff | 7,076 | 872,884 | 5,500 |
| logic | no corner | 98 | | 85 |

The loop bench's parts (CPU s, time points): at tt the limit-cycle run 2,141 (20,505), alternation 1,871 (15,325),
step 1,858 (15,331), against 961, 707 and 708 s for the same points in the run of 24ef750; at ss, whose alternation
and step runs ended before the other work began, 850 and 850 s against 719 and 725, and the limit-cycle run 3,073
against 1,825. The run is no measure of this commit's time on a free machine. Its decks are those of 24ef750 less the
dco bench's kick deck, so it was estimated near 53 minutes there; the run of 9187431 below measured 73 minutes. Either way the 50 minutes and
the 18,000 CPU s that leave room for the phase generator, the flow and the faults are not met, and ci_time stays in
the pending list.

## The clean-clone run of 9187431

9187431 changes documents and the pending list only; its netlists and benches are those of a844731. Its clean-clone
`.ci/run` (empty HOME, this machine, nothing else running: load average 8.1 from its own eight ngspice slots) started
at 08:59:10, ended at 10:12:15 (73 minutes 5 seconds) and ended SIGNOFF OPEN with exit 0, with the figures of a844731.
The spec group took 4,273 s and the benches 31,899 CPU s:

| bench | corner | CPU s | time points |
|---|---|---|---|
| dco | tt | 1,959 | 53,106 |
| dco | ss | 1,731 | 53,062 |
| dco | ff | 2,203 | 56,554 |
| model | tt | 2,433 | 136,086 |
| model | ss | 2,225 | 132,191 |
| model | ff | 2,798 | 176,337 |
| loop | tt | 5,147 | 618,503 |
| loop | ss | 5,979 | 581,191 |
| loop | ff | 7,325 | 872,884 |
| logic | no corner | 99 | |

The loop bench's parts (CPU s), fit, alignment, settling, limit cycle, alternation and step: tt 498, 601, 575, 1,288,
963, 963; ss 441, 574, 453, 2,390, 977, 956; ff 537, 985, 787, 1,871, 1,389, 1,431. The limit-cycle runs cost
1,288 and 2,390 CPU s at tt and ss for the points that took 961 and 1,825 in the run of 24ef750, so a time point cost
about a third more here than then, with no other work beside them; the cause was not looked for. The estimate of 53
minutes made after the run of a844731 was therefore wrong. The run is over the 50 minutes allowed; ci_time stays in
the pending list.
