# Step study of the oscillator decks

Every oscillator deck runs trap integration with a maximum time step. We ran each kind of deck that the dco bench runs
at a step and at half of it, at tt and with no rerun at a smaller step, and compared every figure. A frequency deck
takes the largest step at which its frequencies move by less than 0.02 percent against half the step. The loop decks
are a separate part of this study.

Runs: `CORNER=tt python3 benches/dco.py --step-study 1.5 2.0 3.0 --workers 3` and
`CORNER=tt python3 benches/dco.py --step-study 1.0 --kinds range1 --workers 2`, on the decks of commit 78ba7fe
(the second run with the change to the study mode that is committed with this note), outside CI. Band 5, coarse 6, seed 1 for the spacing deck. The
two runs took 2,729 s and 387 s of CPU time.

## Frequency decks

| deck | codes | 1.5 ps against 0.75 ps | 2 ps against 1 ps | 3 ps |
|---|---|---|---|---|
| range, bands 0 to 3 (1.9 to 4.2 GHz) | both ends of each band | 0.009 % | 0.017 % | stops at a band switch (4.1 ns, node b1) |
| range, bands 4 to 7 (3.8 to 8.1 GHz) | both ends of each band | 0.041 % | 0.073 % | stops at a band switch (6.1 ns, node b1) |
| target, band 5 | twelve codes from 4.48 to 5.90 GHz | 0.021 % | 0.037 % | stops at a code change (2.3 ns) |
| latch, band 5 | weight 0 after a reset | 0.018 % | 0.032 % | 0.079 % |

The largest change is given, and every frequency fell with the larger step. At 1.0 ps against 0.5 ps the decks of
bands 4 to 7 moved by at most 0.0185 percent. The error depends on the band as much as on the frequency: at 1.5 ps band 5 moved
by 0.019 to 0.020 percent at 4.49 and 5.91 GHz, and band 7 by 0.039 to 0.041 percent at 6.21 and 8.10 GHz.

In the target deck at 1.5 ps the slots moved by 0.011 to 0.021 percent (mean 0.018), and the one printed frequency
(power_f_ghz, coarse 6 fine 0) by 0.018 percent. The largest change, 0.0207 percent, fell on the weight-0 slot,
whose frequency is not printed; the differences between slots of one code (0.002 percent) are the scatter of a
window. The fine LSB, the coarse step and the carry step are differences of frequencies in one deck, and moved by
less than their resolution (carry 0.785 against 0.777 LSB).

## Spacing deck

With mismatch on (seed 1), the spacing error of each of the nine slots moved by at most 0.035 degrees at 1.5 ps and
0.024 degrees at 2 ps, and the worst code of the seed read 1.577 against 1.542 degrees and 1.551 against
1.547 degrees. That is below the scatter of about 0.1 degrees between cycles of one code. The carry step read 1.368
against 1.359 LSB at 1.5 ps and 1.312 against 1.332 LSB at 2 ps, but the standard error of its fit grew from 0.07 LSB
at 1.5 ps to 0.11 LSB at 2 ps (0.014 and 0.012 LSB at the half steps), because the edge times of a window scatter
more. The spacing deck stays at 1.5 ps so that a carry step is resolved to a tenth of an LSB, and because 2 ps has
stopped at code changes under mismatch at ff (design note: Dummy load without a wire load on its output).

## Steps chosen

| deck | step limit | reruns after an abort |
|---|---|---|
| range, bands 0 to 3 | 2.0 ps | 1.5, 1.0, 0.7 ps |
| range, bands 4 to 7 | 1.0 ps | 0.7, 0.5 ps |
| target, latch, spacing, every code | 1.5 ps | 1.0, 0.7 ps |

2.5 ps was not run on the decks of bands 0 to 3. At 3 ps every deck with a band or code change stopped, as the
earlier runs had shown, and without a step limit the deck stops at the band switches.

Measured against a 0.75 ps reference in an earlier study, the 4.81 GHz oscillator read -0.018 percent at 1.5 ps,
-0.04 at 2.5 ps, -0.07 at 3 ps and -0.24 at 5 ps. The decks near 5 GHz here agree with the first of these.
