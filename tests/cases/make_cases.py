"""Generates pulse_wave.txt, the ngspice case of the measurement tests."""

import shutil
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from nenfold import spice  # noqa: E402

# Ramps of 200 ps keep every crossing exact on the 50 ps grid of linearize.
# sig trails ref by 83.333 ps (30 degrees at 1 GHz). quit ends the control block because
# ngspice -b would otherwise run the transient a second time.
DECK = """pulse pair for the measurement tests
.option method=trap
Vref ref 0 pulse(0 0.7 100p 200p 200p 300p 1n)
Vsig sig 0 pulse(0 0.7 183.333p 200p 200p 300p 1n)
Rref ref 0 1k
Rsig sig 0 1k
.tran 50p 3.2n
.control
set wr_singlescale
set wr_vecnames
run
linearize v(ref) v(sig)
wrdata pulse_wave.txt v(ref) v(sig)
quit
.endc
"""

folder = Path(tempfile.mkdtemp(prefix="nenfold_cases_"))
spice.run(DECK, folder, "pulse")
shutil.copy(folder / "pulse_wave.txt", HERE / "pulse_wave.txt")
shutil.rmtree(folder)
