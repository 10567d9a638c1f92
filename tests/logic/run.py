#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "logic"

# BENCHES AND THEIR SOURCES
TOP = ["regs", "sequencer", "freq_counter", "freq_search", "pi_filter", "lock_detect", "quad_cal", "nenfold_logic"]
BENCHES = {
    "tb_pi_filter": ["pi_filter"],
    "tb_freq_counter": ["freq_counter"],
    "tb_freq_search": ["freq_search"],
    "tb_lock_detect": ["lock_detect"],
    "tb_quad_cal": ["quad_cal"],
    "tb_regs": ["regs"],
    "tb_nenfold_logic": TOP,
    "tb_preset_start": TOP,
}


def run_bench(name, modules, rtl=ROOT / "rtl", build=BUILD, quiet=False):
    """PASS and FAIL lines of one testbench. A bench that does not compile or finish is one failure."""
    image = Path(build) / f"{name}.vvp"
    sources = [str(Path(rtl) / f"{module}.sv") for module in modules] + [str(HERE / f"{name}.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(HERE), "-o", str(image), *sources],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        if not quiet:
            print(compiled.stdout)
        return 0, [f"{name}: does not compile"]

    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    passed = []
    failed = []
    for line in done.stdout.splitlines():
        if line.startswith("PASS "):
            passed.append(line[5:])
        elif line.startswith("FAIL "):
            failed.append(f"{name}: {line[5:]}")
        if line.startswith(("PASS ", "FAIL ", "  mismatch")) and not quiet:
            print(f"{name}  {line.strip()}")
    if done.returncode != 0 or not re.search(r"(?m)^DONE$", done.stdout):
        if not quiet:
            print(done.stdout[-2000:])
        failed.append(f"{name}: did not finish")
    return len(passed), failed


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    passed = 0
    failed = []
    for name, modules in BENCHES.items():
        count, failures = run_bench(name, modules)
        passed += count
        failed += failures

    for failure in failed:
        print(f"failed: {failure}")
    print(f"{passed} passed, {len(failed)} failed")
    return 1 if failed or passed == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
