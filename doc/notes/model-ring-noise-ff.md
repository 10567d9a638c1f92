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
`.option rshunt=1e10`. A shunt of 1e12 Ohm still failed phase 5 at ff in the bench run of commit a30d899; 1e10 Ohm
converged there in about 4 s. At tt the white density and flicker coefficient of phases 0 and 5 came out the same
with 1e10 Ohm as with no shunt and the dummies, to six digits.

## Run

`CORNER=ff python3 benches/pll.py model` at commit 1e11bb1 (stopped in the noise deck) and at commit a30d899 (stopped
at phase 5), then phase 5's deck alone with the shunt at 1e10 and 1e9 Ohm.
