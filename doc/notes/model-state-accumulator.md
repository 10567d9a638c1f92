# Model state applied a divider period early

## Failure

The loop bench compares each transistor run with the model "from the same state": the preset integral, the
modulator's accumulator at cycle 0 and the phase error measured there. Loop.track releases its oscillator about a
divider period before edge 0, at the state's phase error less N - 0.5 periods, and presets its modulator to the
state's accumulator there. The four cnt edges on the way to edge 0 then move the accumulator by four times the
integral's fraction and apply the modulator's bits, so edge 0 found neither the accumulator nor the phase error of
the state. At a fraction of 9/16, a state taken from edge k of the model's own limit cycle and run again from
edge 0 found the accumulator at 96 where the state held 160, and its phase error 0.81 ps away.

The loop bench of commit 2e6dfa2 built the model's state in the same way, so its model runs started from a state
that differed from the transistor run's by up to a quarter LSB held for a reference cycle in the modulator.

## Fix

study.edge_state mends a state before it is run: one probe run measures the accumulator that edge 0 finds and
presets the difference, and a second measures the phase error with that accumulator and moves the release by the
difference. A state taken from any edge of a limit cycle then runs on exactly as the limit cycle does (test
test_edge_state_starts_a_run_on_the_limit_cycle_it_came_from). Loop.track keeps its meaning for the DJ sweeps and
the model bench, which start from an accumulator of 0 and skip 320 cycles.
