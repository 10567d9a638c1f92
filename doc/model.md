# Loop model

The loop model steps the PLL edge by edge in Python. The oscillator, divider, buffers, SAFF and retime flop form the
plant, and the logic runs the same arithmetic as the RTL on the reference edges and on cnt. Between two events the
codes are constant, so the oscillator phase is integrated at one frequency over the slot, and every fb and cnt edge
falls at its own oscillator edge plus its measured delay. Every figure of the plant comes from block benches run at
the same corner by the model bench, `python3 benches/pll.py model` (`make model`).

| file | contents |
|---|---|
| nenfold/model/dco.py | frequency of every code from the measured codes |
| nenfold/model/divider.py | fb and cnt edges as oscillator edge numbers and delays |
| nenfold/model/saff.py | SAFF decision with its offset and window |
| nenfold/model/plant.py | reference, plant and its slot API |
| nenfold/model/pi_filter.py | PI filter, gears and modulator in fixed point |
| nenfold/model/sequencer.py | band and coarse search, lock detector |
| nenfold/model/loop.py | the event loop, runs from a state and cold starts |
| nenfold/model/isf.py | impulse sensitivity from charge kicks |
| nenfold/model/noise.py | ngspice noise files, phase noise, jitter integration, noise sequences |
| nenfold/model/linear.py | the linearised loop: crossover, margin, transfer functions |
| nenfold/model/study.py | DJ over the lock-code fraction, detector gain, random jitter, lock time, step response |
| nenfold/model/step.py | step-response figures and model_error_pct |
| nenfold/model/quad_cal.py | the phase-error detector and the chop-mean search of quad_cal |
| nenfold/model/figures.py | block figures of one corner, from the bench's measurements |
| benches/model_blocks.py | the block decks the model bench runs |
| benches/pll.py | the model bench (and later the loop bench's comparison) |
| benches/pll_gears.py | gear sweeps on saved block figures |
| benches/plot_phase_noise.py | doc/phase_noise_ss.png |

## Block benches

`benches/model_blocks.py` runs the decks below at the bench's corner, at most four at once through the slot pool. The
oscillator decks are the oscillator bench's deck with the ring written out flat, so that its nodes can be kicked and
held, and each steps its codes in slots of 0.2 ns settling and 1.4 periods of merged tap edges. The first slot of
every deck is 0.8 ns longer, because the ring supply drifts for about 2 ns after reset.

| deck | what it gives |
|---|---|
| bands | every band at coarse 8, fine 32 |
| table_low, table_high | fine 0 and 63 at coarse 0 to 7 and 8 to 15 of the band nearest 5 GHz, fine 31 and 32 at the coarse code expected nearest 5 GHz, and the code buffer's delay |
| isf | 20 kicks of 2 fC into P0 and four of 10 fC into the ring supply at that code, and the ring's node voltages over one cycle |
| ring_noise | .noise of the ring frozen at 16 phases, at 1 kHz and 10 MHz, per device |
| supply_noise | .noise of the header and bias with the ring supply held |
| saff | the SAFF bench's coarse pass and one fine pass about its flip |
| divider | the divider bench's deck at N times 312.5 MHz for N = 13 to 16, at a 2 ps step and 4.5 division periods after start-up |

Every figure the model takes is printed by the bench and saved with the raw measurements in blocks.json in the run
folder. A missing or garbled figure stops the bench (`Figures.from_measurements` raises).

## Plant

### Oscillator

The oscillator phase is counted in periods, with an edge at every whole number, and advances at the frequency of the
codes in force. The frequency of a code is interpolated from measured codes.

- The band holding 5 GHz nearest its middle code has fine 0 and 63 measured at all 16 coarse codes, and fine 31 and 32
  at the coarse code expected nearest 5 GHz. The step from 31 to 32, as a share of the coarse code's mean LSB, is used
  at every coarse code, and the other fine codes lie on two lines of equal slope either side of the carry.
- Every other band has only its search code (coarse 8, fine 32) measured and takes the shape of the measured band,
  scaled to that code.

The lock code of N at a corner is the fractional fine code at which the table gives N times 312.5 MHz, on the coarse
code that puts it nearest fine 32.

### Divider and buffers

Oscillator edges are counted from the edge that ends a division period. fb reaches the SAFF clock `fb_delay` after
edge 0 (t1 through divbuf, the chain and fbbuf), and cnt reaches the logic after its own edges, each with its own
delay through divbuf, the chain and cntbuf. The divider bench at N times 312.5 MHz gives both for N = 13 to 16.

A code the logic writes takes effect `code_delay` after its clock edge: the retime flop's clock-to-q from the SAFF
bench stands in for a logic flop, plus the code buffer's delay from the frequency deck.

### SAFF and retime flop

The SAFF samples ref at the fb edge less its offset: up (fb late) when ref is already high. The decision reaches q
after the SAFF's clock-to-q, the retime flop captures q on the falling reference edge, and the logic reads it on the
next rising edge. Every decision the SAFF bench measured had the right sign about the offset and resolved within
40 ps, so by default a decision follows the sign exactly. With `random_window` a decision inside half the measured
window of either ref edge is drawn at random from a seeded generator instead.

### Slot API

The plant serves the loop model and the cocotb logic bench alike. The bench drives the RTL with the codes, cnt edges
and retimed decisions the plant returns.

```python
from nenfold.model.figures import Figures
from nenfold.model.plant import Plant, Reference

figures = Figures.load("build/runs/tt/model/blocks.json")
reference = Reference(period=3.2e-9, start=0.0, step=0.0, step_cycle=None)
plant = Plant(figures, ratio=16, reference=reference, start_time=release, start_phase=0.0)
slot = plant.advance(band, coarse, fine, until=next_reference_edge)
up = plant.up_at(next_reference_edge)
```

| call or field | meaning |
|---|---|
| `Plant(figures, ratio, reference, start_time, start_phase, divider_phase, noise, seed)` | oscillator released at start_time with its phase in periods; the divider counts from divider_phase; `noise` is a `PlantNoise` or None |
| `advance(band, coarse, fine, until)` | run with these codes until time `until` or the next cnt edge at the logic, whichever is first |
| `Slot.time`, `Slot.reason` | where it stopped, and why: `"cnt"` (a cnt rising edge at the logic at that time) or `"until"` |
| `Slot.fb` | every fb edge at the SAFF in the slot, as (time, decision), decision 1 when fb was late |
| `up_at(time)` | the retimed decision the logic reads on a rising reference edge at `time` |
| `Reference.rise(k)` | time of rising reference edge k at the SAFF and the logic |
| `edge_times()` | every oscillator edge, when the plant records them |

A logic bench steps from event to event: it calls `advance` up to the earlier of the next reference edge and the next
code change, gives the RTL a cnt edge where a slot stops on one, applies the band, coarse and fine codes the RTL then
shows `figures.code_delay` later, and gives `up_at` to the RTL on each rising reference edge.

## Logic

The logic follows the rules of the RTL as its design note (Loop logic) gives them, in fixed point with 8 fractional
bits. Band, coarse and fine reach the oscillator `code_delay` after the cnt edge that sets them.

| step | rule |
|---|---|
| decision | d = +1 when the retimed up is high, else -1; the SAFF's decision at fb edge n is applied on reference edge n + 1 |
| integral | I1 = I + d 2^-ki_shift |
| carry | floor(I1) > 61 and coarse < 15: I1 -= 32, coarse += 1; floor(I1) < 1 and coarse > 0: I1 += 32, coarse -= 1 |
| saturation | at coarse 15, I1 at most 61 + 255/256; at coarse 0, I1 at least 1 |
| proportional | x = I1 + d Kp, registered with I1 and coarse; xi its integer part, xf its 8-bit fraction |
| crossing | every cnt edge reads the band, coarse and x of the latest reference edge before it |
| modulator | on every rising cnt edge: {bit, acc} = acc + xf, fine = clamp(xi + bit, 0, 63) |
| search | band from 4 (coarse 8, I = 32) then coarse from 8, one bit a step from the top; a trial set on edge t is counted over the cnt edges from t + 1 to t + 65 and decided on t + 68; a count at or below target keeps the bit; the closer of the lower bound and the code above it wins, the lower on a tie; code 0 is measured in one more step when every trial was above |
| sequence | reset release on edge 0, the oscillator released on edge 32 with the band search, the acquisition gear for its length from the searched codes with I = 32.0, then the tracking gear |
| count | after the search the counter keeps counting windows of 64 cycles from its last search window |
| lock | in the tracking gear, each 64-cycle window of the integral code (coarse 32 + floor(I)), decisions and code limit passes when 64 max <= sum + 128 and sum <= 64 min + 128, both signs appear in every 16 cycles and coarse never sits at 0 or 15; lock is registered on the edge after a window passed and the last count was within 1 of 64 floor(N/4) |

When the filter does not run it loads band, coarse and I, and x = I. A modulator clock of the reference edge and
later cnt edges for the crossing are options of the model (`Crossing`), for the gear study only.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter figures are estimates
from simulated sensitivities and device noise.

- **Ring.** One transient at the code expected nearest 5 GHz injects 20 kicks of 2 fC into P0, 2.06 periods apart,
  so they fall at 20 phases spread over a little more than one cycle of P0. The delay of the ring's edges at each kick, over the charge, is the
  impulse sensitivity (s/C), fitted with a Fourier series. The ring is then frozen at 16 phases of one cycle (every
  node and the ring supply held at its transient value), and .noise with the sparse solver gives the white density and
  the flicker coefficient of every device's current into P0. White sources act through the mean square of the
  sensitivity over the cycle, and each device's flicker through its own mean sensitivity, weighted by how its noise
  follows the bias. Every node stands for all eight.
- **Header and bias.** Four 10 fC kicks into the ring supply give its delay per charge, and .noise of the header and
  bias with the supply held gives their current noise.
- **Divider, buffers and SAFF.** Each path's measured delay is shared among its stages, and each stage integrates
  4kT gamma gm of channel noise over its own edge (gamma 1.5, 1 fF a stage, 0.25 V of overdrive at 0.7 V). The SAFF
  samples the kT/C noise of a 1 fF input pair through ref's slope. The tap and phase buffers after the ring are
  taken as four stages as slow as tapbuf. These are estimates sized from device noise, not simulated noise.

In the edge model the oscillator's white timing noise is added over every slot, its flicker as a slow frequency
error drawn once a reference cycle, and the other blocks' as white jitter on each fb and ref edge.

## Linearised loop and figures

The detector's gain is sqrt(2/pi)/sigma, with sigma the rms phase error at the SAFF of a 4096-cycle run with every
noise source on, so the limit cycle and the noise both count. The loop is then

e[k+1] = e[k] - T g u[k], u[k] = a x[k] + (1 - a) x[k-1], x[k] = I[k] + Kp d[k-1], I[k] = I[k-1] + Ki d[k-1],

with g the fractional frequency step of one fine LSB at the lock code and a the share of the fb period in which the
x of its own reference edge is in force, from the first cnt edge after that edge plus the code delay (0.90 at tt). The bandwidth of a
gear is the open loop's crossover frequency, where its gain falls through one. Random jitter integrates, from 100 kHz
to 156 MHz, the oscillator's timing PSD through 1/(1 + L), the detector-side jitter through L/(1 + L), and the
delivered clock's own buffer jitter.

| figure | definition |
|---|---|
| lock_time_us | reset release to lock asserted, worst of N = 13 to 16, three oscillator start phases and four seeds with their own divider phases, every noise source on |
| rj_ps | random jitter of the delivered clock at 5 GHz, 100 kHz to 156 MHz, estimate |
| acq_bandwidth_mhz, track_bandwidth_mhz | crossover of the linearised gear at N = 16 |
| dj_worst_ps | worst noiseless peak-to-peak TIE of the delivered clock against T_ref/N over 320 cycles, over 64 lock-code fractions at N = 16, with the fraction |
| dj_carry_ps | the same with the carry step set to 1.5 LSB and the lock code swept over fine 30 to 33 |
| cpu_s, time_points | the whole bench, ngspice runs included |

## Gears

We chose the gears with `benches/pll_gears.py` on the block figures that the model bench saved at each corner
(`build/runs/CORNER/model/blocks.json` of `CORNER=c python3 benches/pll.py model` at commit a30d899). Every loop
setting in it is the RTL's of the logic design note except the units of kp (below), and the DJ columns sweep 32
lock-code fractions where the bench sweeps 64.

| gear | Kp | ki_shift | other |
|---|---|---|---|
| tracking | 1/4 LSB (kp = 1 in quarter LSBs) | 4 | |
| acquisition | 8 LSB (kp = 32 in quarter LSBs) | 2 | 288 cycles |
| modulator | | | count clock, every cnt edge reads the latest reference edge's band, coarse and x |

A quarter LSB needs one more fractional bit in the RTL's kp fields than the half LSBs they have now, and the
acquisition Kp needs a 6-bit field (32 in quarter LSBs). Both are the RTL's to change.

### Tracking

The phase error at the SAFF is mostly the limit cycle, so the detector gain falls as Kp rises and the crossover
hardly moves with Kp (design note on the tracking gain). With half an LSB no ki_shift and no crossing brought the
crossover into 16 to 24 MHz at tt with DJ under 7 ps beside a 1.5 LSB carry. A quarter LSB lets the noise take a
larger share of sigma. The count clock keeps DJ lower than a modulator stepped once a cycle on the reference edge.

| Kp, ki_shift, crossing | tt crossover (MHz) | tt DJ, beside carry (ps) | ss crossover (MHz) | ss DJ, beside carry (ps) |
|---|---|---|---|---|
| 1/4, 4, first cnt edge (chosen) | 21.8 | 2.87, 4.02 | 18.8 | 3.41, 4.60 |
| 1/4, 5, first cnt edge | 22.6 | 2.40, 3.46 | 19.1 | 2.72, 3.82 |
| 1/4, 6, first cnt edge | 23.3 | 2.40, 3.15 | 18.8 | 2.72, 3.61 |
| 1/4, 4, second cnt edge | 20.2 | 3.08, 4.69 | 17.5 | 4.32, 5.42 |
| 1/4, 4, third cnt edge | 17.7 | 4.02, 5.32 | 15.9 | 4.46, 6.72 |
| 1/4, 4, reference clock | 18.9 | 4.99, 5.99 | 17.2 | 5.62, 7.49 |
| 1/2, 4, first cnt edge | 29.3 | 4.00, 6.32 | 26.0 | 4.43, 7.20 |
| 1/2, 5, first cnt edge | 30.4 | 3.71, 5.47 | 26.8 | 4.19, 6.18 |
| 1/2, 4, third cnt edge | 24.4 | 5.45, 7.54 | 22.9 | 6.20, 8.80 |
| 1/2, 5, third cnt edge | 25.6 | 5.05, 7.16 | 23.5 | 5.80, 8.20 |

At ff the chosen gear gives a crossover of 25.4 MHz, 3.06 ps of DJ and 4.14 ps beside the carry (the bench at ff).
ki_shift 4 leaves the most room under 24 MHz at tt and still recovers fastest from the error left at the gear shift,
because a bang-bang PI loop sheds about 4 Kp of integral error a swing and a larger ki_shift only slows the swings.

### Acquisition

The search leaves up to about 1 percent of frequency error and any phase, so the acquisition gear needs several LSBs
of Kp, and it must end close enough to lock for the quarter-LSB tracking gear to settle within a lock window or two.
The linearised crossover of the acquisition gear is set by the loop's latency and stays between 32 and 40 MHz at the
RTL's crossing whatever Kp and Ki, so the specification's 31 MHz is not met. Among the settings that locked every
start at a corner, the lowest was 33.8 MHz at tt and 33.3 MHz at ss. The cold starts below are the bench's, 48 a
corner.

| Kp (LSB), ki_shift, cycles | tt crossover (MHz) | tt worst lock (us), no lock | ss crossover (MHz) | ss worst lock (us), no lock |
|---|---|---|---|---|
| 8, 2, 288 (chosen) | 34.7 | 3.17, 0 | 36.2 | 3.37, 0 |
| 8, 1, 288 | 34.1 | 3.17, 0 | 33.3 | 3.57, 0 |
| 6, 1, 224 | 33.8 | 3.17, 0 | 32.3 | 3.17, 1 |
| 6, 2, 288 | 34.2 | 3.37, 0 | 34.2 | 3.17, 1 |
| 8, 3, 288 | 36.5 | 3.57, 2 | 36.2 | 3.37, 3 |
| 10, 1, 288 | 34.5 | 3.37, 0 | 34.3 | 3.78, 0 |
| 10, 2, 288 | 35.7 | 3.57, 0 | 39.0 | 3.37, 0 |
| 8, 2, 288, third cnt edge | 31.5 | 3.78, 0 | 26.9 | 3.78, 5 |
| 10, 2, 288, third cnt edge | 30.4 | 4.19, 0 | 26.5 | 3.78, 5 |
| 10, 3, 288, third cnt edge | 28.3 | 3.78, 3 | 29.4 | 3.57, 7 |

Crossing on the third cnt edge after the reference edge (what a toggle through two cnt flops would give) lowers the
acquisition crossover under 31 MHz, but then 5 to 7 of the 48 cold starts at ss did not lock within 5 us with each of
the four gears we tried. We kept the RTL's crossing and the gear that locked every start at both
corners in the least time. At ff it gives 30.9 MHz and locks every start within 3.38 us (the bench at ff).

## Loop bench support

`benches/pll.py` keeps what the loop bench will need, because benches share no results.

- `measure_for_loop(folder)` measures only the oscillator near lock, the SAFF and the divider at N = 16. The parts
  are also callable alone: `model_blocks.measure_dco`, `measure_saff` and `measure_divider`.
- `model_step_response(figures, state, period, step, before=8, after=72)` runs the tracking gear from a `State`
  (band, coarse, integral with its fraction, modulator accumulator, phase error at reference edge 0 and the decision
  read there) at the given reference period through the 16 ps step at cycle `before`, and returns the phase error of
  every reference cycle.
- `study.dj_grid(figures, ratio, gears)` returns the worst fraction on the 1/16 grid and the DJ at each grid fraction.
- `nenfold.model.step.model_error_pct(model, reference, period, step)` compares two step responses.

model_error_pct is the largest of three relative differences, each taken against the reference (transistor) figure,
with both traces starting at the step's cycle and cut to the shorter:

- time to first zero crossing, interpolated linearly between reference cycles;
- settling time, from the step to the first cycle from which every later phase error lies within a quarter of the
  step's size from zero (4 ps for a 16 ps step); a trace still outside at its last cycle fails;
- peak-to-peak phase error over the trace.

## Results

Every figure below comes from the model on block figures from the schematic (no layout, no mismatch), printed by
`CORNER=c python3 benches/pll.py model` (run folders build/runs/c/model). The tt and ss runs are of commit a30d899,
the ff run of commit 4cb64a0, which differs only in the frozen-ring deck's shunt (1e12 to 1e10 Ohm); at tt that change
left the white density and flicker coefficient of the phases we compared the same to six digits.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock_time_us | 3.17 | 3.37 | 3.38 | max 4.0 |
| rj_ps (estimate) | 0.45 | 0.65 | 0.33 | max 5.0 at ss, stretch 3.5 |
| acq_bandwidth_mhz | **34.7** | **36.2** | 30.9 | max 31 |
| track_bandwidth_mhz | 21.8 | 18.8 | 25.4 | 16 to 24 at tt |
| dj_worst_ps (fraction) | 3.10 (0.61) | 3.66 (0.89) | 3.06 (0.73) | under 7, the plan's budget |
| dj_grid_worst_ps (fraction) | 2.87 (0.5625) | 3.22 (0.5) | 2.89 (0.6875) | |
| dj_carry_ps | 4.02 | 4.60 | 4.14 | under 7, the plan's budget |
| cpu_s | 837 | 851 | 763 | about 900 a corner |
| time_points | 174,419 | 176,793 | 173,460 | |

`signoff sim signoff/nenfold.toml model --corner tt` at commit 15d2e77 ran the same bench through signoff's header
and netlist and printed the same tt figures (779 CPU s, 174,419 time points).

The acquisition crossover is over the specification's 31 MHz at tt and ss (Gears, Acquisition) and just under it at
ff. The tracking crossover is a row at tt only; it is 25.4 MHz at ff. The random
jitter splits into the ring (0.26 ps at tt, 0.34 at ss), the header and bias (0.08, 0.10), the divider, buffers and SAFF
through the loop's low pass (0.36, 0.54) and the tap and phase buffers (0.06, 0.10). doc/phase_noise_ss.png shows the
estimated phase noise by source at ss (`python3 benches/plot_phase_noise.py build/runs/ss/model/blocks.json`).

| block figure | tt | ss | ff |
|---|---|---|---|
| lock code at 5 GHz (band, coarse, fine) | 5, 7, 18.23 | 7, 12, 33.42 | 2, 8, 27.65 |
| fine LSB at the lock code (%) | 0.0506 | 0.057 | 0.0507 |
| step from fine 31 to 32 (LSB) | 1.84 | 2.06 | 2.42 |
| code delay after a cnt edge (ps) | 67 | 91 | 50 |
| SAFF offset, window (ps) | -0.21, 1.67 | -0.56, 5.24 | 0.34, 0.34 |
| t1 to fb at the SAFF, N = 16 (ps) | 46.7 | 63.8 | 35.4 |
| ring impulse sensitivity, rms (ps/fC) | 0.056 | 0.078 | 0.036 |
| oscillator phase noise at 1 MHz, open loop (dBc/Hz) | -97.2 | -95.6 | -99.7 |
| white jitter of each fb and ref edge at the SAFF (ps) | 0.31, 0.22 | 0.51, 0.40 | 0.20, 0.14 |

The coarse step from code 7 to 8 of the tt table is 1.64 percent against 1.51 and 1.60 either side, which is the
binary coarse code's carry into its top leg.

## Open items

- The acquisition crossover is over 31 MHz at tt and ss with the RTL's crossing. A crossing on the third cnt edge
  brings it under 31 MHz at tt and ss with Kp 10 LSB, but then 5 to 7 of the 48 cold starts at ss did not lock with
  the gears we tried.
- The chosen Kp needs the RTL's kp fields in quarter LSBs, and the acquisition Kp of 8 LSB needs 6 bits.
- With the quarter-LSB tracking gear a 16 ps reference step is slew-limited: in the model it first crosses zero 18
  cycles after the step at tt (17 at ss), overshoots by about 10 ps and settles within 4 ps 63 cycles after it (59 at
  ss). The loop bench's transistor run must carry about 65 cycles after the step for model_error_pct, where it now
  steps the reference at cycle 8 of 11.
- The divider, buffer and SAFF noise is an estimate from channel noise and stage delays, not a simulation, and leaves
  out their flicker noise. The phase buffers are taken as slow as tapbuf.
- The SAFF's late span is taken as deterministic. With `random_window` the model draws those decisions at random.
- The model has run at tt, ss and ff only, without mismatch, and not at the crossings.

## quad_cal

`nenfold.model.quad_cal.decision(error, offset, chop)` is the phase-error detector: sign(error + offset), or
sign(error - offset) with chop set, since chop swaps the comparator's inputs and the logic inverts its output.
`chop_mean_search` searches a trim once in each chop state and takes the mean of the two codes.
