# First closed loop on a behavioural oscillator

We closed the loop with the co-simulated logic on a behavioural oscillator and divider, fitted to nothing yet. The oscillator is a phase integrator (a B current source into 1 F) whose frequency follows the code buffers' outputs as 5.0 GHz × 1.13^(band-4) × (1 + 0.015 (coarse-8) + 0.00047 (fine-32)). The integrator holds only the departure from N × 312.5 MHz, and fb, cnt and the oscillator output are tanh functions of the phase with 20 ps edges.

The front end is transistors: the reference passes through a kit inverter into `refbuf`, fb through a kit inverter into `fbbuf`, and `saff` and `retime` make the decision. The logic sees ref, cnt, rst and the retimed decision through adc_bridge, and its codes return through dac_bridge with 20 ps edges, ready for the transistor code buffers. `--ideal-detector` swaps the front end for ideal flops, which is five times faster and useful when only the logic is in question.

## Run

The bench starts at N = 16 from band 4, coarse 8 and fine 30 (two fine LSBs slow) with fb 30 ps late at the sources, and runs 120 reference cycles with a 1 ps maximum step. `locked` is 1 when the lock flag rose and held 32 cycles to the end. The phase error is the fb edge less the reference edge at the SAFF inputs. Every run writes cycles.txt in its folder with the phase error, codes and lock flag of each reference cycle.

```
benches/cosim_build.sh
CORNER=tt python3 benches/loop_behavioural.py
```

## Results

| corner | front end | locked | lock cycle | peak error (ps) | mean error over the last 32 cycles (ps) | pk-pk over the last 32 cycles (ps) | CPU (s) | steps |
|---|---|---|---|---|---|---|---|---|
| tt | transistors | 1 | 72 | 57.9 | -1.4 | 4.43 | 74 | 387,764 |
| ss | transistors | 1 | 72 | 58.0 | -3.0 | 4.43 | 71 | 387,744 |
| ff | transistors | 1 | 72 | 57.5 | -0.4 | 4.46 | 73 | 387,722 |
| tt | ideal flops | 1 | 72 | 58.5 | -0.8 | 4.47 | 8 | 387,717 |

The run folders are build/runs/CORNER/loop_behavioural and build/runs/tt/loop_behavioural_ideal. The corner changes only the transistors and the supply, because the behavioural oscillator is not fitted yet. The table came in with the first commit, acc1c5c, and was run on its decks. benches/loop_behavioural.py left the repository in commit b6f48df.

The slow start comes from the integral path. The proportional kick of one LSB cannot hold a two-LSB frequency error, so the error grows for 17 cycles, to 58 ps, while the integral moves its first LSB at 1/16 LSB a cycle. It stays there for 16 more cycles while the integral moves the second, then falls by 1.5 to 3 ps a cycle and passes zero at cycle 61. The lock cycle is set by the first count window, which closes 68 cycles after reset is released, so the lock flag rises at cycle 72 and holds 49 cycles.

## Limit cycle

The architecture's jitter budget expects a 3-step limit cycle (4.8 ps, period 6) from one cycle of proportional latency, and every run above shows it. Earlier runs of the same bench, made while the SAFF and reference buffer were still changing, settled instead into a 4-step cycle of 6.0 ps with a period of 8, and a 400-cycle run at tt held it to the end. One of those runs at ss showed 7.4 ps over its last 32 cycles, and we have not traced that one. Those earlier runs were not recorded. Which one appears depends on where the detector threshold falls between the phase points that the loop visits. With the 1.5 ps allowance for code-update glitches the 4-step cycle gives 7.5 ps against the 8 ps limit, so the model should sweep the detector offset before the margin is counted as 3 steps.
