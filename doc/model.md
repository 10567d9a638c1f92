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
| nenfold/model/saff.py | SAFF decision with its offset, hysteresis and window |
| nenfold/model/plant.py | reference, plant and its slot API |
| nenfold/model/pi_filter.py | PI filter, gears and modulator in fixed point |
| nenfold/model/sequencer.py | band and coarse search, lock detector |
| nenfold/model/loop.py | the event loop, runs from a state and cold starts |
| nenfold/model/isf.py | impulse sensitivity from charge kicks |
| nenfold/model/noise.py | ngspice noise files, phase noise, jitter integration, noise sequences |
| nenfold/model/linear.py | the linearised loop: crossover, margin, transfer functions |
| nenfold/model/study.py | DJ over the lock-code fraction, detector gain, random jitter, lock time, step response |
| nenfold/model/step.py | step-response figures and model_error_pct |
| nenfold/model/quad_cal.py | the phase-error detector and a mirror of quad_cal |
| nenfold/model/figures.py | block figures of one corner, from the bench's measurements |
| benches/model_blocks.py | the block decks the model bench runs |
| benches/pll.py | the model bench (and later the loop bench's comparison) |
| benches/pll_gears.py | gear sweeps on saved block figures |
| benches/plot_phase_noise.py | doc/phase_noise_ss.png |

## Block benches

`benches/model_blocks.py` runs the decks below at the bench's corner, at most four at once through the slot pool. The
oscillator decks are the oscillator bench's deck with the ring written out flat, so that its nodes can be kicked and
held, and each steps its codes in slots of 1.4 periods of merged tap edges after a settling time: 0.2 ns after a
band change, 0.1 ns after a change of the coarse or fine code. The first slot of every deck is 0.8 ns longer,
because the ring supply drifts for about 2 ns after reset. The detector and divider decks run beside the band deck,
and the table and impulse-sensitivity decks start when it ends.

| deck | what it gives |
|---|---|
| bands | every band at coarse 8, fine 32 |
| table_low, table_high | fine 0 and 63 at coarse 0 to 7 and 8 to 15 of the band nearest 5 GHz, fine 31 and 32 at the coarse code expected nearest 5 GHz, and the code buffer's delay |
| isf | 20 kicks of 2 fC into P0 and four of 10 fC into the ring supply at that code, and the ring's node voltages over one cycle |
| ring_noise | .noise of the ring frozen at 16 phases, at 1 kHz and 10 MHz, per device; the operating point by source stepping, or in ngspice's default order where that fails |
| supply_noise | .noise of the header and bias with the ring supply held |
| saff | the detector in the loop's setup at the loop decks' maximum step (benches/saff_loop.py): the flip from each side in ramps of one decision, within 0.1 ps |
| divider | the divider bench's deck at N times 312.5 MHz for N = 13 to 16, at a 2 ps step and 4.5 division periods after two of start-up |

Every figure the model takes is printed by the bench and saved with the raw measurements in blocks.json in the run
folder. A missing or garbled figure stops the bench (`Figures.from_measurements` raises).

## Plant

### Oscillator

The oscillator phase is counted in periods, with an edge at every whole number, and advances at the frequency of the
codes in force. The frequency of a code is interpolated from measured codes.

- The band holding 5 GHz nearest its middle code has fine 23 and 55 measured at all 16 coarse codes (the codes a
  carry of the tracking gear joins), and fine 31 and 32 at the coarse code expected nearest 5 GHz. The step from 31
  to 32, as a share of the coarse code's mean LSB, is used at every coarse code, and the other fine codes lie on two
  lines of equal slope either side of the carry, through the measured codes.
- Under each of the oscillator bench's 8 mismatch seeds, one deck measures fine 55 of coarse c and fine 23 of c + 1
  at one boundary of each kind near 5 GHz (a carry from c clears the trailing ones of c and sets the bit above
  them, so the kinds change one to four coarse bits). Each boundary of the seed takes the measured table's carry
  error plus the seed's departure at the boundary of its kind.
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

The SAFF samples ref at the fb edge less its threshold: up (fb late) when ref is already high. The threshold is the
flip from the side of the last decision, offset + hysteresis / 2 after a down decision and offset - hysteresis / 2
after an up decision, so a hysteresis holds each run of decisions on past the offset. A run from a state starts the
detector's memory from the state's decision. The decision reaches q after the SAFF's clock-to-q, the retime flop
captures q on the falling reference edge, and the logic reads it on the next rising edge. Every decision the detector
bench measured had the right sign about the threshold and resolved within 60 ps, so by default a decision follows the
sign exactly. With `random_window` a decision inside half the measured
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
| decision | d = +1 when the retimed up is high, else -1; the SAFF's decision at fb edge n is applied on reference edge n + 1, and on n + 2 in a late gear |
| integral | I1 = I + d 2^-ki_shift |
| carry | with P the proportional term (kp/4 LSB, at most 14) and H 7 LSB in a gear with a carry ramp (0 otherwise): I1 >= 62 - P - H and coarse < 15: I1 -= 32, coarse += 1; I1 < 1 + P + H and coarse > 0: I1 += 32, coarse -= 1 |
| saturation | at coarse 15, I1 at most 62 - P - H - 1/256; at coarse 0, I1 at least 1 + P + H |
| blend | on a carry the blend B = 1 - 2^-R and the carry's direction are registered, otherwise B falls by 2^-R to 0, except on an edge that ends a run of four equal decisions, where it holds; R is the gear's ramp, 9 in the tracking gear and 0 before it |
| proportional | x = I1 + d P, registered with I1 and coarse; xi its integer part, xf its 8-bit fraction |
| crossing | the band, coarse, x and blend of a reference edge are registered on the first cnt edge after it and used from the second; after the DCO's release the first cnt edge only registers, and the presets hold until the second |
| modulator | on every rising cnt edge: {bit, acc} = acc + xf, fine = clamp(xi + bit, 0, 63) |
| old slots | on every rising cnt edge, for a slot of L oscillator periods (4, and N - 8 for the last of a cycle at N = 13 to 15): e += 1024 B L; when 2e >= 1024 L the slot is old and e -= 1024 L. An old slot takes coarse less the direction and fine plus 32 times the direction, clamped to 0 to 63 |
| slot kick | at a slot change across a carry and at a change between fine 31 and 32 every later oscillator edge moves by the kick measured on the code lines at the corner (design note: Code line settling at a slot change) |
| search | band from 4 (coarse 8, I = 32) then coarse from 8, one bit a step from the top; a trial set on edge t is counted over the cnt edges from t + 1 to t + 65 and decided on t + 68; a count at or below target keeps the bit; the closer of the lower bound and the code above it wins, the lower on a tie; code 0 is measured in one more step when every trial was above |
| sequence | reset release on edge 0, the oscillator released on edge 32 with the band search, the acquisition gear for its length from the searched codes with I = 32.0, the steps of the gear shift, then the tracking gear |
| shift | each step halves kp (not below the tracking kp) and adds one to ki_shift (not past the tracking ki_shift), keeps the acquisition gear's latency, and runs for the shift length; the tracking gear follows the step whose successor would be the tracking gear |
| count | after the search the counter keeps counting windows of 64 cycles from its last search window |
| lock | in the tracking gear, each 64-cycle window of the integral code (coarse 32 + floor(I)), decisions and code limit passes when 64 max <= sum + 128 and sum <= 64 min + 128, both signs appear in every 16 cycles and coarse never sits at 0 or 15; lock is registered on the edge after a window passed and the last count was within 1 of 64 floor(N/4) |

When the filter does not run it loads band, coarse and I, and x = I. A modulator clock of the reference edge and
later cnt edges for the crossing are options of the model (`Crossing`), for the gear study only.

`tests/test_model_rtl_filter.py` runs rtl/pi_filter.sv in Icarus and `PiFilter` with `Modulator` on one seeded
sequence of decisions, gears and cnt edges (both gears and a shift between them, carries at both ends of the fine
range and saturation at both coarse ends in either gear, the cnt spacing of N = 13 to 16), and fails on any integral,
coarse, fine or band that differs after any reference or cnt edge. It runs the top from presets as well, and
compares the gear in force on every edge with `Gears.gear_at`. Planted copies of the RTL, of the sequencer and of
the model's filter, each with one deliberate bug, must fail it.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter figures are estimates
from simulated sensitivities and device noise.

The kit's BSIM-CMG cards carry no noise parameters (no NOIA, NOIB, NOIC, EF or EM), so every .noise run uses the
flicker defaults built into the model (BSIM-CMG 111.0.0, the kit's OSDI build). The ring's and the header's flicker
share of rj_ps rests on these values, not on a fitted process:

| parameter | default | unit |
|---|---|---|
| NOIA | 6.25e39 | s^(1-EF)/(eV m^3) |
| NOIB | 3.125e24 | s^(1-EF)/(eV m) |
| NOIC | 8.75e7 | m s^(1-EF)/eV |
| EF | 1.0 | |
| EM | 4.1e7 | V/m |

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

with g the fractional frequency step of one fine LSB at the lock code, d[k-1] read as d[k-2] in a late gear, and a
the share of the fb period in which the x of its own reference edge is in force, from the second cnt edge after
that edge plus the code delay. The bandwidth of a gear is the open loop's crossover frequency, where its gain
falls through one. A late gear's extra cycle takes phase and no gain, so it lowers the crossover only through the
wider limit cycle it causes, which raises sigma. Random jitter integrates, from 100 kHz
to 156 MHz, the oscillator's timing PSD through 1/(1 + L), the detector-side jitter through L/(1 + L), and the
delivered clock's own buffer jitter.

| figure | definition |
|---|---|
| lock_time_us | reset release to lock asserted, worst of N = 13 to 16, three oscillator start phases and four seeds with their own divider phases, every noise source on |
| rj_ps | random jitter of the delivered clock at 5 GHz, 100 kHz to 156 MHz, estimate |
| acq_bandwidth_mhz | the widest crossover of the acquisition gear and every step of the shift, at N = 16 |
| track_bandwidth_mhz | crossover of the linearised tracking gear at N = 16 |
| step_* | the 16 ps step response of the tracking gear from lock, noiseless: time to first zero crossing, settling time, overshoot past zero and peak to peak, at the worst-DJ fraction of the 1/16 grid and the worst over the grid |
| dj_worst_ps | worst noiseless peak-to-peak TIE of the delivered clock against T_ref/N over 320 cycles, over 64 lock-code fractions at N = 16, with the fraction |
| dj_fine_carry_ps | the same with the fine carry step (31 to 32) set to 1.5 LSB and the lock code swept over fine 30 to 33 |
| dj_carry_ps | worst noiseless peak-to-peak TIE through a first crossing, up and down, of the boundary of each kind that the seeds measured, at N = 13 to 16, slot kicks included: each run starts in the tracking gear 0.15 LSB inside the carry point with the oscillator drifting 1/1024 LSB a cycle toward it and lasts 64 + 64 + 512 + 320 cycles, the window starting at cycle 64; each kind's carry error at the smaller of its lowest seed and the mean less 3 sigma, and at the larger of its highest seed and the mean plus 3 sigma, over the 8 seeds |
| dj_carry_lower_kinds_ps | dj_carry_ps over kinds 0 to 2 alone, the 14 boundaries that do not switch the coarse MSB |
| dj_carry_seeds_n16_ps | the same at N = 16 through every boundary, on the measured table and under each of the 8 seeds |
| dj_carry_hard_ps | the same at N = 16 on the measured table with the blend left out |
| carry_tolerance_lsb, carry_tolerance_nN_lsb, dj_carry_tolerance_nN_ps | the largest carry error of 1 to 10 LSB, both signs, whose TIE through the boundary of the lock code stays under 7 ps at each N, that TIE, and the smallest over N |
| cpu_s, time_points | the whole bench, ngspice runs included |

## Gears

We chose the gears with `benches/pll_gears.py` (commit 27fc088) on the block figures that the model bench had saved
at each corner (`build/runs/CORNER/model/blocks.json` of `CORNER=c python3 benches/pll.py model` at commit a30d899
for tt and ss, 4cb64a0 for ff). The DJ columns sweep 32 lock-code fractions where the bench sweeps 64, and the step
columns take the worst of the 16 grid fractions.

| gear | Kp | ki_shift | latency | length |
|---|---|---|---|---|
| acquisition | 12 LSB (kp = 48) | 1 | one extra cycle | 160 cycles |
| shift steps | 6, 3, 1.5 and 0.75 LSB | 2, 3, 4 and 5 | one extra cycle | 16 cycles each |
| tracking | 1/4 LSB (kp = 1) | 6 | none | |
| modulator | | | | count clock, every cnt edge reads the latest reference edge's band, coarse and x |

### Tracking

The phase error at the SAFF is mostly the limit cycle, so the detector gain falls as Kp rises and the crossover
hardly moves with Kp (design note on the tracking gain). With half an LSB no ki_shift and no crossing brought the
crossover into 16 to 24 MHz at tt with DJ under 7 ps beside a 1.5 LSB carry. A quarter LSB lets the noise take a
larger share of sigma. The count clock keeps DJ lower than a modulator stepped once a cycle on the reference edge.

The 16 ps step is some 16 times the phase error's rms, so the loop slews through it. With ki_shift 4 the integral did
most of the slewing and the step overshot by 10 ps and took 60 cycles to settle. ki_shift 6 leaves more of it to the
proportional term, and the overshoot falls under the 4 ps settling band (design note on the step response).

| Kp, ki_shift | tt crossover (MHz) | tt DJ, beside carry (ps) | tt step zero, settled (cycles), overshoot (ps) | ss crossover (MHz) | ss DJ, beside carry (ps) | ss step zero, settled, overshoot |
|---|---|---|---|---|---|---|
| 1/4, 4 | 21.8 | 2.87, 4.02 | 18.2, 63, 10.7 | 18.8 | 3.41, 4.60 | 17.4, 58, 10.2 |
| 1/4, 5 | 22.5 | 2.40, 3.46 | 22.4, 45, 5.9 | 19.1 | 2.72, 3.82 | 21.3, 40, 6.0 |
| 1/4, 6 (chosen) | 23.3 | 2.40, 3.15 | 27.1, 23, 2.8 | 18.8 | 2.72, 3.61 | 25.5, 22, 2.5 |
| 1/4, 7 | 23.8 | 2.40, 3.09 | 30.5, 26, 1.6 | 19.1 | 2.55, 3.62 | 29.7, 25, 1.2 |
| 5/16, 6 | 26.2 | 2.58, 3.71 | 24.9, 21, 2.2 | 21.5 | 2.85, 4.28 | 23.4, 20, 1.8 |
| 3/8, 5 | 27.5 | 2.98, 4.33 | 19.9, 17, 3.9 | 23.3 | 3.34, 5.08 | 18.9, 17, 2.7 |
| 1/2, 4 | 29.3 | 4.00, 6.32 | 15.6, 25, 4.6 | 26.0 | 4.43, 7.20 | 14.9, 22, 5.1 |
| 1/2, 5 | 30.4 | 3.71, 5.47 | 17.9, 16, 3.2 | 26.8 | 4.19, 6.18 | 16.9, 15, 2.5 |

Kp in sixteenths is for the study only, because the RTL counts quarter LSBs. At ff the chosen gear gives 28.5 MHz,
2.11 ps of DJ, 3.71 ps beside the carry and a step that crosses zero by cycle 25.1 and settles by cycle 21.

### Acquisition

The search leaves up to about 1 percent of frequency error and any phase, so the acquisition gear needs several LSBs
of Kp, and it must end close enough to lock for the quarter-LSB tracking gear to settle within a lock window or two.
With that much Kp the noise is negligible, and the crossover is set by the latency alone: 32 to 40 MHz with one cycle
whatever Kp and Ki (design note on the acquisition crossover). One more cycle, in the acquisition gear only, brings
it to about 20 to 26 MHz. The stepped shift hands the tracking gear a small error, so the acquisition gear can be short.
The cold starts are the bench's 48 a corner.

| Kp (LSB), ki_shift, latency, cycles, shift | tt crossover (MHz) | tt worst lock (us), no lock | ss crossover (MHz) | ss worst lock (us), no lock |
|---|---|---|---|---|
| 8, 2, none, 288, none (before) | 34.7 | 3.57, 0 | 36.2 | 3.57, 0 |
| 8, 2, none, 200, 4 steps of 32 | 31.5 to 36.4 | 2.88, 0 | 27.6 to 36.2 | 2.88, 1 |
| 8, 2, late, 288, none | 23.4 | 3.57, 0 | 23.6 | 3.98, 0 |
| 8, 2, late, 200, 4 steps of 32 | 22.3 to 24.0 | 4.11, 0 | 20.7 to 23.6 | 2.88, 1 |
| 8, 1, late, 160, 4 steps of 16 | 21.5 to 23.0 | 2.55, 0 | 19.8 to 22.3 | 3.16, 1 |
| 10, 1, late, 160, 4 steps of 16 | 21.5 to 23.2 | 2.55, 0 | 19.8 to 22.8 | 2.76, 1 |
| 12, 1, late, 160, 4 steps of 16 (chosen) | 22.6 to 23.6 | 2.55, 0 | 20.6 to 23.4 | 2.76, 0 |
| 12, 2, late, 160, 4 steps of 16 | 23.5 to 24.6 | 3.16, 0 | 20.9 to 25.4 | 3.16, 1 |
| 14, 1, late, 160, 4 steps of 16 | 23.0 to 26.0 | 2.55, 0 | 21.5 to 24.1 | 2.76, 0 |

At ff the chosen gears give 20.2 to 24.5 MHz and lock every start within 2.77 us. In the wider check of
`pll_gears.py --wide` (N = 13 to 16, ten start phases and eight seeds, 320 starts a corner) every start locked at
every corner, the worst at 2.76, 2.76 and 2.77 us. The linearised phase margin of the late gears is 12 to 24 degrees,
which is what a gain set by the gear's own limit cycle gives, and the cold starts, not the margin, judge these gears.

## Loop bench support

`benches/pll.py` keeps what the loop bench will need, because benches share no results.

- `measure_for_loop(folder)` measures only the oscillator near lock, the SAFF and the divider at N = 16. The parts
  are also callable alone: `model_blocks.measure_dco`, `measure_saff` and `measure_divider`.
- `model_step_response(figures, state, period, step, before=8, after=30)` runs the tracking gear from a `State`
  (band, coarse, integral with its fraction, modulator accumulator, phase error at reference edge 0 and the decision
  read there) at the given reference period through the 16 ps step at cycle `before`, and returns the phase error of
  every reference cycle. The step first crosses zero by cycle 28 and settles by cycle 24 after it at every corner
  and grid fraction (Results), so the transistor run needs 30 cycles after the step, `pll.STEP_AFTER`.
- `study.dj_grid(figures, ratio, gears)` returns the worst fraction on the 1/16 grid and the DJ at each grid fraction.
- `nenfold.model.step.model_error_pct(model, reference, period, step)` compares two step responses by time to zero,
  settling time and peak to peak. The model bench's own step figures use it.

The loop bench's step run compares the model with the transistors over the recovery from a small step
(`benches/pll_loop.py`, `step_figures`). The run starts in the model's limit cycle with fb early on two decisions,
and from cycle 2 its reference comes earlier by as much as puts fb 1.2 ps late of the threshold from the early side
(`loop.STEP_PAST`), 1.39 to 1.52 ps at the three corners. The decisions turn at once, and turn back once the phase
has come down past the threshold again, about six cycles later. The step is kept under half of 3 ps of hysteresis
past the threshold, so a detector with that much hysteresis would not turn at the step at all. The comparison model
is run from the transistor run's measured state on the same reference, with the fine LSB of the oscillator fit
about the loop deck's lock code, so the deck only places the start.

- `step.recovery_response(errors, step_cycle)` is the phase error from the step's cycle on, less the lock point (the
  mean phase error of the cycles before the step).
- `step.return_cycle(decisions, step_cycle)` is the cycle after the first decision past the step's own that turns
  back. Up to that cycle the turn has not yet moved the phase, so the decisions before it are fixed by the step.
- `step.response_error_pct(model, reference, step_cycle, end)` is the largest difference of the two responses over
  the cycles from the step to `end`, in percent of the reference's largest excursion from its lock point over the
  same cycles. The bench takes `end` as the earlier return cycle of the two traces.

The figure is refused unless the transistors' phase passes back through their lock point and a decision turns back
inside the run. On the synthetic figures of `tests/test_loop_bench.py` one more cycle of latency in the tracking
gear reads 60 to 80 percent against the unchanged model, in either order, and 3 ps of hysteresis 80 to 134 percent.
The unchanged model reads 0 against itself.

## Results

Every figure below comes from the model on block figures from the schematic (no layout, no mismatch), printed by
`CORNER=c python3 benches/pll.py model` at commit 27fc088, one corner at a time (run folders build/runs/c/model).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock_time_us | 2.76 | 2.76 | 2.77 | max 4.0 |
| rj_ps (estimate, flicker at the model's defaults) | 0.39 | 0.53 | 0.29 | max 5.0 at ss, stretch 3.5 |
| acq_bandwidth_mhz (widest gear) | 23.5 (third step) | 23.5 (acquisition) | 24.5 (acquisition) | max 31 |
| track_bandwidth_mhz | 22.9 | 18.0 | 27.7 | 16 to 24 at tt |
| dj_worst_ps (fraction) | 2.10 (0.67) | 2.44 (0.25) | 2.08 (0.375) | under 7, the plan's budget |
| dj_grid_worst_ps (fraction) | 2.09 (0.375) | 2.44 (0.25) | 2.08 (0.375) | |
| dj_fine_carry_ps (then printed as dj_carry_ps) | 3.14 | 4.08 | 3.27 | under 7, the plan's budget |
| cpu_s | 944 | 822 | 1,068 | about 900 a corner |
| time_points | 174,440 | 176,803 | 173,485 | |

The crossovers of the gears before tracking are 22.6 to 23.5 MHz at tt, 20.5 to 23.5 at ss and 20.2 to 24.5 at ff,
and their linearised phase margins 12 to 24 degrees (Gears, Acquisition). The tracking crossover is a row at tt only.
All 48 cold starts locked at every corner. The random jitter splits into the ring (0.21 ps at tt, 0.27 at ss), the
header and bias (0.07, 0.08), the divider, buffers and SAFF through the loop's low pass (0.32, 0.44) and the tap and
phase buffers (0.06, 0.10). doc/phase_noise_ss.png shows the estimated phase noise by source at ss
(`python3 benches/plot_phase_noise.py build/runs/ss/model/blocks.json`).

The 16 ps step response of the tracking gear, in cycles after the step, at the worst-DJ grid fraction (where the
transistor run sits) and the worst over the 16 grid fractions:

| step figure | tt | ss | ff |
|---|---|---|---|
| first zero crossing (cycles) | 25.4, worst 27.5 | 25.6, worst 25.9 | 25.0, worst 25.0 |
| settled within 4 ps (cycles) | 22, worst 24 | 22, worst 22 | 21, worst 21 |
| overshoot past zero (ps) | 1.6, worst 2.8 | 0.9, worst 2.2 | 1.9, worst 3.1 |
| peak to peak (ps) | 18.8, worst 20.1 | 18.7, worst 20.1 | 18.1, worst 19.5 |

The transistor run therefore needs 30 reference cycles after the step, about 1,650 to 2,550 CPU s a corner at 55 to
85 s a cycle.

| block figure | tt | ss | ff |
|---|---|---|---|
| lock code at 5 GHz (band, coarse, fine) | 5, 7, 18.23 | 7, 12, 33.42 | 2, 8, 27.65 |
| fine LSB at the lock code (%) | 0.0506 | 0.057 | 0.0507 |
| step from fine 31 to 32 (LSB) | 1.84 | 2.06 | 2.42 |
| code delay after a cnt edge (ps) | 67 | 91 | 50 |
| SAFF offset, window (ps) | -0.46, 2.50 | -0.96, 3.78 | 0.02, 0.02 |
| t1 to fb at the SAFF, N = 16 (ps) | 51.7 | 70.8 | 39.0 |
| ring impulse sensitivity, rms (ps/fC) | 0.056 | 0.078 | 0.036 |
| oscillator phase noise at 1 MHz, open loop (dBc/Hz) | -97.2 | -95.6 | -99.7 |
| white jitter of each fb and ref edge at the SAFF (ps) | 0.34, 0.24 | 0.57, 0.42 | 0.22, 0.14 |

The SAFF and fb figures moved from the runs before commit 2ac0658 because the SAFF deck now carries the comparator
clock buffer.

The coarse-carry figures came later, with the carry blend and the 9-fin coarse unit (design note: Coarse carry), in
the clean-clone CI run of d87a85f and the design runs before it: dj_carry_ps of 4.92, 5.48 and 4.58 ps at tt, ss and
ff over the measured table and 8 seeds, against 105.6 to 354.1
ps with the blend left out, and a carry tolerance of 7 LSB at ss with 6.65 ps there.

## Open items

- The first zero crossing of the 16 ps step comes 27.5 cycles after it at tt at the worst grid fraction, two and a
  half cycles over the 25 we aimed for. No tracking gear we tried crossed sooner with its crossover under 24 MHz at
  tt and its settling inside 25 cycles (design note on the step response).
- The tracking crossover at tt is 22.9 MHz, 1.1 MHz under the top of its row.
- The loop bench's transistor run must carry 30 cycles after the step, and a start from presets with ACQUIRE above 0
  now runs the shift after the acquisition gear. Neither is in the loop decks yet.
- The divider, buffer and SAFF noise is an estimate from channel noise and stage delays, not a simulation, and leaves
  out their flicker noise. The phase buffers are taken as slow as tapbuf.
- The SAFF's late span is taken as deterministic. With `random_window` the model draws those decisions at random.
- The model has run at tt, ss and ff only, without mismatch, and not at the crossings.

## quad_cal

`nenfold.model.quad_cal.decision(error, offset, chop)` is the phase-error detector: sign(error + offset), or
sign(error - offset) with chop set, since chop swaps the comparator's inputs and the logic inverts its output.
`calibrate(pin, codes, wait, max_rounds)` mirrors rtl/quad_cal.sv trial by trial (Loop logic, Quadrature calibration):
half-code searches in both chop states, the rounds until no code moves, and the joint solve. `pin(select, chop,
trims)` stands for the detector's output. The result holds the final trims, the two failure flags, the rounds, the
reference cycles from the start edge to the edge that sets cal_done, and every trial shown to the detector, which
tests/test_model_quad_cal.py compares with the RTL in Icarus.
