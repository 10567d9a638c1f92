# Lock code on the loop deck

The transistor run starts in its limit cycle, so it needs the lock code to a small fraction of a fine LSB, measured
on the loop deck as it loads the oscillator. The oscillator bench gives the band, the coarse code and a first
estimate of the fine code (1.2 ns slots). An alignment run of the whole loop deck then holds the DCO at forced codes
(mode 2 with the fraction at 0) and measures four fine codes around the estimate, each over a 3.2 ns window. Each
new code takes a PRESET write on one reference edge and is loaded on the next. The first window opens 4.8 ns after
the DCO is released, and the bench fails if a window sees any code but its own.

The lock code is then interpolated between the two measured codes that bracket 5 GHz. With a target fraction from
the model, a second alignment run beside the first measures three codes on each equivalent coarse code (coarse - 1
and + 1, fine moved by about 32), and the candidate nearest the target is chosen.

## Settling after the release

In the first alignment run at tt, the frequency over 1.6 ns windows was 4.9654 GHz 0.45 ns after the release,
4.9940 GHz after 2.05 ns, within 18 ppm of its final value after 2.85 ns and within 5 ppm from 3.65 ns on. The
bias (vbp) settled from 0.2168 V to 0.1702 V over the same time. The ring supply and bias have therefore settled
before the first window, and before the transistor run's DJ window, which opens about 10 ns after the release.

## Resolution

1/32 LSB is about 17 ppm at tt. The two halves of each 3.2 ns window differed by 1 to 10 ppm. At tt the oscillator
bench estimated 49.51 on band 5 coarse 6 and the loop deck measured 49.95. The fine steps on the loop deck were
2.81, 2.55 and 2.83 MHz from code 48 to 51, so the interpolation uses the two codes that bracket the lock code
rather than a mean LSB.

These figures come from `CORNER=tt python3 benches/loop.py` on the loop branch (run folder
build/runs/tt/loop/align).

## Failures met

- The first alignment deck wrote the fine code into the FRACTION field, because the bench passes the preset
  integral in units of 1/256 LSB. The DCO ran at fine 0 with the modulator dithering. The bench now checks the codes
  seen in every window.
- The equivalent coarse code's lock code, estimated from the coarse steps at fine 32 on the oscillator bench, was
  1.3 LSBs from the one the loop deck showed (17.2 against about 18.5 on coarse 7 at tt), because the steps bend
  across the fine carries. The estimate now comes from one more oscillator-bench run at the estimated code.

The runs named here were made on a branch whose commits are no longer in the repository; the loop bench was rebuilt on the whole logic afterwards (design note: Loop bench on the whole logic).
