#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nenfold import spice  # noqa: E402

RUNS = ("limit", "alternation", "step")


def read_cycles(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"no cycle table {path}: run the loop bench first")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:3] != ["time", "cycle", "phase_error_ps"]:
        raise SystemExit(f"{path}: unexpected header {lines[0]!r}")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_model(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"no model trace {path}: run the loop bench first")
    return numpy.loadtxt(path, ndmin=1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(spice.ROOT / "build" / "runs" / "tt" / "loop"), help="loop bench run folder")
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "lock_transient_tt.png"))
    options = parser.parse_args()
    run = Path(options.run)
    settle = read_cycles(run / "settle" / "settle_cycles.txt")
    runs = {name: read_cycles(run / name / f"{name}_cycles.txt") for name in RUNS}
    models = {name: read_model(run / name / f"{name}_model.txt") for name in RUNS}

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 4.8), sharex="col", dpi=80)

    # SETTLING RUN
    axes[0, 0].plot(settle["cycle"], settle["phase_error_ps"], color="tab:blue")
    axes[0, 0].set_ylabel("phase error (ps)")
    axes[0, 0].set_title("settling run, behavioural DCO", fontsize=9)
    axes[1, 0].step(settle["cycle"], settle["coarse"] * 32 + settle["fine"], where="post", color="tab:orange")
    locked = numpy.flatnonzero(settle["locked"] > 0)
    if locked.size:
        axes[1, 0].axvline(settle["cycle"][locked[0]], color="gray", linestyle=":", label="lock flag")
        axes[1, 0].legend(fontsize=8, loc="lower right")
    axes[1, 0].set_ylabel("coarse x 32 + fine")
    axes[1, 0].set_xlabel("reference cycle")

    # TRANSISTOR RUNS
    # Decisions of each run on a row of their own, up above the row's line and down below it.
    for row, (name, color) in enumerate(zip(RUNS, ("tab:blue", "tab:green", "tab:red"))):
        cycles = runs[name]
        axes[0, 1].plot(cycles["cycle"], cycles["phase_error_ps"], marker=".", color=color, label=name)
        axes[0, 1].plot(numpy.arange(models[name].size), models[name], color=color, linestyle="--", linewidth=0.8)
        shown = cycles["decision"][:-1]
        axes[1, 1].step(cycles["cycle"][:-1], row + 0.3 * shown, where="post", color=color)
    axes[0, 1].set_title("transistor runs from the limit cycle (model dashed)", fontsize=9)
    axes[0, 1].legend(fontsize=7, loc="lower left")
    axes[1, 1].set_yticks(range(len(RUNS)), RUNS)
    axes[1, 1].set_ylim(-0.6, len(RUNS) - 0.4)
    axes[1, 1].set_ylabel("decision (up above the line)")
    axes[1, 1].set_xlabel("reference cycle")

    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(options.out)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
