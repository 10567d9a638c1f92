# Phase detector: comparator input common mode

## Cause

The first detector averaged the pulse itself (ck_k AND NOT ck_k+1), which has a duty of about 25 percent, so the filter outputs sat near 0.18 V. That is below the threshold of the comparator's nMOS input pair. In the first planted-skew run the StrongARM outputs stayed at the rail through the whole clock-high phase and dec never moved from its first value.

## Fix

Each pulse channel now drives its filter from one more inverter, so it averages the inverted pulse at about 0.53 V, where the input pair has a good overdrive. A longer interval now gives a lower average, so the parent routes the later interval of the selected pair to inp. dec keeps its meaning (high when the middle phase is late with chop low). All 12 planted decisions at tt came out right after the change and the latch fix in phasegen-comparator-hysteresis.md.

The planted-skew runs of this note were made with `CORNER=tt python3 benches/phasegen.py`, and their code states were not recorded. The note came in with commit b6f48df and was brought up to date in commit 7252bc6.
