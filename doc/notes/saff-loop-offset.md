# Detector threshold in the loop's setup

## Failure

The loop settles where the SAFF decides. In the loop deck's limit-cycle runs of commit f7d1e19 the decisions turned
between -1.52 and -1.80 ps of phase error at tt and between -2.86 and -3.73 ps at ss (fb less ref at the SAFF's pins
at half supply). The SAFF bench put the flip at -0.44 ps at tt and -0.97 ps at ss, and the model took it from there.
The step run of the clean-clone CI run of 2e6dfa2 at ss looked as if the flip lay near -2.1 ps from the early side
and near -3.6 ps from the late side, a hysteresis of 1 to 2 ps.

## Runs

We built the detector's part of the loop deck on its own and approached the threshold in ramps of one decision from
each side: fb from the transistor divider at N = 16, clocked at 5 GHz through divbuf from a tapbuf driven like ring
node P1, through fbbuf and its 1.5 fF of wire, and ref from the kit inverter through refbuf with the retime flop,
the comparator's clock buffer and comparator, and the logic's 1 fF on ref and on the retimed decision. This became
`benches/saff_loop.py` (design note: Bang-bang detector path). The first runs used a prototype of that deck on the
circuits of commit ef5e493, with ramps of 0.25 to 1 ps steps (run folders under build/scratch, not kept).

| experiment | tt | ss | ff |
|---|---|---|---|
| loop's setup, 1.5 ps step, ramp from the early side | -2.02 to -1.75 | -3.01 to -2.76 | -1.09 to -0.59 |
| the same from the late side | -2.02 to -1.50 | -3.01 to -2.50 | |
| fb from a kit inverter and a 20 ps ramp, as in the SAFF bench | -1.87 to -1.61 | | |
| ref loaded as in the SAFF bench (kit flop clock pin, kit inverter on the retimed decision) | -0.55 to -0.30 | | |
| maximum step 0.5, 1.0, 1.5 and 2.5 ps, early side | | -3.13 to -2.88, -3.08 to -2.83, -3.01 to -2.76, -3.02 to -2.77 | |

Each entry is the interval between the last decision of the side's own sign and the first of the other, in ps. With
the SAFF bench's ref load the ramps flipped where that bench's alternating passes at a 1 ps step had found -0.44 ps,
so its step, its fb drive and the alternation together moved the flip by less than the 0.25 ps between ramp points.
The latch's delay at a
given offset came out the same from both sides to 0.01 ps, so the latch carries nothing from one decision to the next.
The step moves the flip by no more than 0.12 ps, and the divider's output stage against the bench's kit inverter by
about 0.1 ps. The load on ref moves it by 1.4 ps at tt.

With the bench at commit fd42a6c (`CORNER=c python3 benches/saff_loop.py`, run folders build/runs/c/saff_loop), which
brackets each side within 0.1 ps, the SAFF of that commit gave:

| figure (ps) | tt | ss | ff |
|---|---|---|---|
| flip from the early side | -1.769 | -2.965 | -0.730 |
| flip from the late side | -1.781 | -2.937 | -0.734 |
| hysteresis | 0.013 | -0.028 | 0.003 |
| resolution, early and late | 0.085, 0.085 | 0.079, 0.083 | 0.074, 0.046 |

## Cause

The SAFF's input pair took ref on one side and refb on the other, each through two inverters. refbuf drives refb
with a 1-fin inverter on a net that carries only that SAFF input, while ref also clocks the retime flop, the logic
and cmpbuf and carries 2.5 fF of wire. At a flip refb fell 3.9 ps before ref rose at the pins at tt, 6.0 ps at ss and
2.5 ps at ff, and inside the SAFF the refb side switched 5.5, 8.5 and 3.5 ps before the ref side. The pair turned
one side off before it turned the other on, so the decision was a race that followed ref's edge and the skew, and
it settled slowly (the latch nodes hung near 0.4 V for about 30 ps at ss). The SAFF bench loaded ref with a kit flop's
clock pin in place of the loop's 1 fF, so its ref edge was faster (15.1 ps against 18.0 ps from 10 to 90 percent at tt
in the two prototype decks), the skew smaller and the flip 1.4 ps nearer the crossing.

The hysteresis read from the 2e6dfa2 step run was not reproduced. Every ramp, from either side and at every step
tried, flipped within 0.03 ps of the other side, and the f7d1e19 brackets at ss contain the flip measured here. The
step run's waveforms were not kept, so it was not traced further.

The edges at the SAFF's pins also move by up to 0.13 ps with the decisions before them (fb at ff), through the
kickback of the SAFF and its neighbours. Both benches read the offset from the waveforms, so this stays in the
measured flip.

## Fix

The SAFF now takes both pair inputs from ref alone: ref drives a 2-fin inverter, which drives a 4-fin inverter into
one pair gate and a 2-fin pass gate into the other, with a weak cross-coupled pair that pulls their crossings
together. The split from ref has two stages, so the
latch now takes its clock through a buffer of two inverters (4 and 8 fins), which moves its aperture by about the
same delay and keeps the latch's kickback off fb. The fb pin carries 8 fins of gate in place of 10.

A split straight from ref, with no first inverter, let its inverter and pass gate answer differently to ref's slower
edge in the loop, so the first inverter stays. It still sees ref's edge time, as every input stage does: the first
inverter's delay grows with it, about a quarter of a ps for each ps of ref's 10 to 90 percent time. With the SAFF
bench's lighter ref load the new SAFF flips at -1.28 ps at tt, 0.75 ps from its flip in the loop's setup, where the
old one moved by 1.33 ps the other way (SAFF bench at commit 184f016 against deec281).

Results at commit 1c52c2a, `CORNER=c python3 benches/saff_loop.py`, run folders build/runs/c/saff_loop:

| figure | tt | ss | ff |
|---|---|---|---|
| flip from the early side (ps) | -0.516 | -0.628 | -0.299 |
| flip from the late side (ps) | -0.541 | -0.605 | -0.266 |
| offset (ps) | -0.529 | -0.616 | -0.283 |
| hysteresis (ps) | 0.024 | -0.023 | -0.032 |
| resolution, early and late (ps) | 0.071, 0.069 | 0.068, 0.067 | 0.075, 0.077 |
| clock to q (ps) | 40.6 | 54.8 | 31.3 |
| CPU s, time points | 176, 53,752 | 181, 51,417 | 256, 62,184 |

The flip now lies within 0.7 ps of the crossing at every corner, against 0.7 to 3.0 ps before, and moves by 0.33 ps
over the corners against 2.2 ps. The hysteresis is within the resolution at every corner. The clock buffer adds about
7 ps to the clock-to-q, which the retime flop's half period absorbs.

The model bench now takes the offset and the hysteresis from this bench at benches/loop.py's step, and the model's
detector decides against the flip from the side of its last decision. At tt it printed these flips and gave a worst
DJ of 2.206 ps and a lock time of 2.755 us, in 1,043 CPU s with 175 s for the detector (`CORNER=tt python3
benches/pll.py model` at commit 3c092ff, run folder build/runs/tt/model). The loop bench was not run here.

refbuf's refb output, with its pass gate and cross pair, then only drove a dummy stage in the SAFF, so both were
removed and the SAFF has one data input. At tt the flips moved to -0.485 ps from the early side and -0.532 ps from the
late side (offset -0.508 ps, hysteresis 0.046 ps, ref edge 17.8 ps), in 161 CPU s (`CORNER=tt python3
benches/saff_loop.py` at the commit that removed refb, 1.5 ps step, run folder build/runs/tt/saff_loop).
