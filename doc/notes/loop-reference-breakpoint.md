# Transient stops at a reference edge once the logic runs

The transistor loop stopped with "Timestep too small" (step 1.25e-24 s) at the start of the first falling edge of
the reference source after the logic had changed a code. The node named in the message moved between runs (the
oscillator reset source, the bench supply, a dac bridge branch), and the stop came at exactly the time of the
source's breakpoint. With the logic held in reset the same deck ran through.

We tried, each on a 9.6 ns run from the same start:

| change | result |
|---|---|
| operating point in place of `uic` | stops at the same time |
| gear integration | stops at the same time |
| 200 ohm between each dac bridge and its code buffer | stops at the same time |
| `rshunt=1e12`, or `gmin=1e-11` | stops at the same time |
| the reference as a PULSE source, same edges | stops at the same time |
| maximum step 0.5 ps | runs through, twice the time points |
| maximum step 0.9 ps | runs through, 18 % more time points |

The circuit converges at any step up to that point, so we take the stop to come from the step control at a
breakpoint that an XSPICE element and the source share, not from the devices. The loop decks now run with a 0.9 ps
maximum step. The cause inside ngspice was not traced further.

After the tap dummies received the wire load on their outputs (design note: Dummy load without a wire load on its
output), the loop decks at tt ran through at a 1.5 ps maximum step, the alignment, settling and transistor runs
alike, and they now run at 1.5 ps.
