#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nenfold import dcobench, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "dco_tuning_tt.png"
LOWEST = {"tt": 2.0e9}  # lowest band edge, for the slot length
PERIODS = 4


def main():
    os.environ["CORNER"] = "tt"
    os.environ.pop("SIGNOFF_CORNER", None)
    folder = spice.run_folder("plot_tuning")
    print(f"run folder: {folder}")
    coarse = list(range(dcobench.COARSE_MAX + 1))
    fig, axis = plt.subplots(figsize=(6.4, 4.2))

    # One transient a band, with a slot of a few periods at its slowest code
    lowest = LOWEST["tt"]
    for band in range(dcobench.BANDS):
        slot = dcobench.SETTLE + PERIODS / (lowest * 1.17 ** band)
        codes = [(band, step, fine) for fine in (0, dcobench.FINE_MAX) for step in coarse]
        found = dcobench.frequencies(codes, spice.run_folder(f"plot_tuning/band{band}"), slot=slot)
        colour = plt.cm.viridis(band / (dcobench.BANDS - 1))
        axis.plot(coarse, found[:len(coarse)], "o-", color=colour, markersize=3, label=f"band {band}")
        axis.plot(coarse, found[len(coarse):], "s--", color=colour, markersize=3)
        print(f"band {band} (GHz): " + " ".join(f"{value:.4f}" for value in found))

    axis.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axis.set_xlabel("coarse code (solid fine 0, dashed fine 63)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("DCO tuning at tt, 0.70 V, 25 C")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    OUTPUT.parent.mkdir(exist_ok=True)
    fig.savefig(OUTPUT, dpi=80)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
