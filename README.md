# nenfold-clock

nenfold-clock is the transmit-clock PLL of a 20 Gb/s quarter-rate SerDes transmitter, designed at transistor level in
ASAP7 at 0.7 V. A bang-bang digital PLL multiplies a 312.5 MHz reference by N = 13 to 16 and locks a four-stage
interpolative-phase-tuning (IPT) ring oscillator at 4.0625 to 5.0 GHz. Each ring node sums a main leg from the
previous phase and a lead leg from two stages back, and the weight between them sets the stage delay. A phase
generator delivers 0, 90, 180 and 270 degrees to the serializer, with a switched-load skew trim and a transistor
phase-error detector for its calibration.

The circuits are hand-written SPICE for ngspice on the ASAP7 predictive models, the loop logic is SystemVerilog
co-simulated in ngspice, and the figures are held to the specification by `signoff`.

## Block diagram

```
 ref_clk --> refbuf --+------------------------------------------> logic clock (312.5 MHz)
                      +--> retime flop clock (falling edge)
                      v data
   fb --> fbbuf --> SAFF (clocked by fb) --> retime flop --> logic: up / down
   ^
   divider: four TSPC 2/3 cells, range extension <-- divbuf <-- t1
   |  second cell --> cntbuf --> logic frequency counter
   |                                                        logic --> code buffers --> band, coarse, fine
 bias --> DCO: IPT ring, nodes P0..P7, one first stage (tapbuf) on every node --> t0..t7
            t0 t2 t4 t6 --> phase generator --> ck0 ck90 ck180 ck270 --> serializer load
            t3 t5 t7 --> dummies               +--> phase-error detector --> logic
```

## Results

RESULTS_TABLE

## Tools and use

Needed on the path: `signoff` (the project's sign-off command), ngspice 45 with the BSIM-CMG OSDI model of the ASAP7
kit under `$PDK_ROOT`, Verilator (through ngspice's `vlnggen`), Icarus Verilog, GNU make and Python 3.11 with numpy,
matplotlib and pytest. `signoff run signoff/nenfold.toml` ends in one verdict line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Set up, then run the whole loop on transistors at the typical corner:

```
make setup
make loop CORNER=tt
```

`make test` builds the co-simulation library, runs the logic tests and the Python tests, runs `signoff run` whole
and prints `signoff/pending`. It is what `.ci/run` calls.

| target | what it runs |
|---|---|
| `make loop CORNER=c` | the whole loop on transistors from preset codes until lock has held 32 cycles (recorded, not in CI) |
| `make loop-ci CORNER=c` | the loop bench as CI runs it: settling run and transistor run |
| `make dco CORNER=c` | oscillator bench: range, band overlap, spacing over 8 seeds, node lags, start from the latched state |
| `make divider CORNER=c` | divider bench: edges per divider period at N = 13 to 16, speed limits |
| `make saff CORNER=c` | detector bench: offset and metastability window of the SAFF, retime capture |
| `make phasegen CORNER=c` | phase-generator bench: quadrature and duty before trim, detector sign |
| `make logic-test` | Icarus tests of the loop logic |
| `make plots` | tuning curves and lock transient PNGs in doc/ |

CORNER is tt, ss or ff, as defined in `signoff/nenfold.limits.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, each a SPICE subcircuit with the reason for every size beside the device |
| benches/ | ngspice decks and the Python scripts that run them and print figures |
| rtl/ | loop logic in SystemVerilog |
| nenfold/ | Python: deck assembly, measurements |
| tests/ | pytest tests of every measurement, Icarus tests of the logic |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, plots |
