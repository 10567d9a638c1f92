# DCO frequency spread over corners

## Failure

The first band bank followed the planned 2.6 to 7.5 GHz at tt with 13 percent steps. At ss the top band reached only 4.1 GHz, and at ff the bottom band started at 3.6 GHz. The ring moves by a factor of 0.64 at ss and 1.52 at ff against tt, and the low bands move further at ff because cscale shrinks the band capacitors there. This is wider than the 30 percent the plan assumed.

## Fix

We raised the top of the band plan to about 8.1 GHz at tt and used 17.4 percent element steps, so tt covers 1.9 to 8.1 GHz, ss 1.13 to 5.38 GHz and ff 3.23 to 11.9 GHz. Adjacent bands still overlap by more than a third at every corner because we also widened each band to about 31 percent by cutting the fixed main leg from 280 to 240 fins. The coarse step stays near the planned 1.5 percent.

The top band at ff now reaches about 11.9 GHz, which the divider's first cell must count.

The ranges after the fix are dco.f_low_ghz and dco.f_high_ghz of `signoff sim signoff/nenfold.toml dco` at each corner, on the netlists of commit a502107 with the seed fix of commit efa657f, as the Results section of the nenfold-clock overview at commit efa657f records (run folders build/signoff/nenfold/spec/dco/CORNER). The present ranges are in the design note on the DCO, Results. The runs of the first band bank and the corner factors were not recorded.
