# DCO spacing error over every code

We ran every (coarse, fine) code of the band near 5 GHz under mismatch for one seed at tt, to see where the worst
spacing error lies and which codes the CI spacing sweep must keep.

Run: `CORNER=tt python3 benches/dco.py --every-code --seeds 1 --workers 3` on the working tree of the dco branch
after commit 6bc302c, with the fine legs of the design note on the fine carry (the circuit committed next), outside
CI. Band 5 covers 4.48 to 5.90 GHz in this run. Each deck holds the 64 fine codes of one coarse code in 0.45 ns
slots, and the spacing error of a code is the largest deviation from 45 degrees of its eight tap intervals over a
0.31 ns window. The 16 decks took 6,245 s of CPU time (341,010 time points with the range decks).

## Results

| coarse | worst (deg) | at fine | fine 0 (deg) | fine 63 (deg) | mean (deg) |
|---|---|---|---|---|---|
| 0 | 1.241 | 0 | 1.241 | 1.141 | 1.162 |
| 1 | 1.273 | 0 | 1.273 | 1.191 | 1.189 |
| 2 | 1.297 | 0 | 1.297 | 1.207 | 1.216 |
| 3 | 1.329 | 3 | 1.329 | 1.246 | 1.260 |
| 4 | 1.119 | 56 | 1.048 | 1.113 | 1.048 |
| 5 | 1.143 | 61 | 1.069 | 1.109 | 1.067 |
| 6 | 1.281 | 60 | 1.101 | 1.265 | 1.197 |
| 7 | 1.289 | 62 | 1.173 | 1.277 | 1.215 |
| 8 | 1.105 | 58 | 0.936 | 1.059 | 1.029 |
| 9 | 1.116 | 28 | 0.941 | 1.101 | 1.029 |
| 10 | 1.281 | 30 | 1.102 | 1.251 | 1.197 |
| 11 | 1.281 | 63 | 1.085 | 1.281 | 1.200 |
| 12 | 1.361 | 59 | 1.184 | 1.333 | 1.280 |
| 13 | 1.375 | 27 | 1.190 | 1.352 | 1.294 |
| 14 | 1.567 | 27 | 1.363 | 1.545 | 1.484 |
| 15 | 1.604 | 58 | 1.393 | 1.572 | 1.512 |

The worst code is coarse 15, fine 58, at 1.604 degrees, and the full-scale code (15, 63) gives 1.572 degrees. Every
fine step of this seed was positive (the smallest, 0.54 LSB, at fine 3 to 4).

## Codes for the CI sweep

The error rises with the weight across the band, with a ripple set by the coarse bits on top:

- Most of the error is the threshold offset of each tap buffer against the slope of its node (design note: DCO phase
  spacing set by the tap buffers). That is a fixed time, so it grows in degrees with the frequency, which rises by
  32 percent from weight 0 to full scale. The error of this seed correlates with the frequency over the 1,024 codes
  (coefficient 0.60).
- The mismatch of the weight legs moves each node's delay by the legs switched to the input from two stages back, which gives the
  steps of about 0.2 degrees where c2 or c3 switches in (coarse 3 to 4 and 7 to 8) and the rise within each coarse
  code. The fine legs are a quarter of a coarse step of weight each at most, and within a coarse code the error
  moved by less than 0.2 degrees.

The CI sweep therefore keeps both ends of the weight, (0, 0) and (15, 63), and the codes it measures for the fine
carry at the coarse code near 5 GHz (fine 0, 31, 32 and 63), six codes a seed against the 64 before. On this seed
those codes give 1.572 degrees against 1.604 over every code, 0.03 degrees short. The sweep of every code over
32 seeds (`make dco-sweep`, design note: DCO spacing sweep of every code) prints for each seed the worst code and the
worst of these six codes, which shows how far the short list falls short over more draws.
