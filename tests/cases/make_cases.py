"""Generates pulse_wave.txt and pulse_run.log, the ngspice cases of the measurement tests."""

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
.meas tran ref_rise when v(ref)=0.35 rise=2
.meas tran sig_fall when v(sig)=0.35 fall=1
.meas tran never_high when v(ref)=0.9 rise=1
.control
set wr_singlescale
set wr_vecnames
run
meas tran delay trig v(ref) val=0.35 rise=1 targ v(sig) val=0.35 rise=1
meas tran late_edge when v(sig)=0.35 rise=9
linearize v(ref) v(sig)
wrdata pulse_wave.txt v(ref) v(sig)
quit
.endc
"""

folder = Path(tempfile.mkdtemp(prefix="nenfold_cases_"))
spice.run(DECK, folder, "pulse_run")
shutil.copy(folder / "pulse_wave.txt", HERE / "pulse_wave.txt")
shutil.copy(folder / "pulse_run.log", HERE / "pulse_run.log")
shutil.rmtree(folder)
