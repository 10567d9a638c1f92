# Frozen-ring noise deck at ff

## Failure

The first frozen-ring deck ran all 16 phases in one ngspice run, each as `noise` followed by `setplot noise1`,
`noise3` and so on. At ff the operating point of the first phase failed (dynamic and true gmin stepping and source
stepping all failed, with a singular matrix at the dummy loads' inner nodes), the noise plots were numbered one off
from then on, and every later phase took about 90 s. The bench would have stopped only when it read the files.

## Cause

At -40 C the series nodes of the stacks that are off have no DC path strong enough for the solver once every ring
node is held, and the tap dummies add inner nodes driven only through such stacks.

## Fix

Each phase is its own deck, so a failed operating point stops the bench at once, and the phases run in the slot
pool. The frozen deck carries no tap dummies (they load only the tap outputs, not the ring nodes) and sets
`.option rshunt=1e12`. At tt the white density and flicker coefficient of the first phase came out the same as before
to five digits, and at ff the operating point converges in about 4.6 s a phase.

## Run

`CORNER=ff python3 benches/pll.py model` at commit 1e11bb1 (stopped in the noise deck), then the single phase on the
frozen state of that run's impulse-sensitivity deck.
