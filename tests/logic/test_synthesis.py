import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
MODULES = ("regs", "sequencer", "freq_counter", "freq_search", "pi_filter", "lock_detect", "quad_cal", "nenfold_logic")


def synthesise(folder):
    sources = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in MODULES)
    script = f"read_slang {sources} --top nenfold_logic; synth -top nenfold_logic; check -assert; stat"
    done = subprocess.run(["yosys", "-p", script], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (Path(folder) / "yosys.log").write_text(done.stdout)
    return done


def test_top_synthesises_without_latch_or_undriven_net(tmp_path):
    done = synthesise(tmp_path)
    assert done.returncode == 0, done.stdout[-3000:]
    assert "Found and reported 0 problems" in done.stdout
    assert not re.search(r"Latch inferred|\$_DLATCH", done.stdout)
    cells = re.findall(r"^\s+(\d+) cells$", done.stdout, re.M)
    assert cells and int(cells[-1]) > 1000
    flops = sum(int(count) for count, kind in re.findall(r"^\s+(\d+)\s+\$_(\w+)_$", done.stdout, re.M)
                if "DFF" in kind)
    assert flops > 300
