#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nenfold import dcobench, spice  # noqa: E402

OUTPUT = ROOT / "doc" / "dco_tuning_tt.png"
LOWEST = 1.9e9  # lowest band edge at tt
STEP = 1.19  # ratio from band to band
SETTLE = 0.2e-9
PERIODS = 1.3  # nine merged tap edges need just over one period
WORKERS = 4


def band_curve(band):
    """Frequency in GHz of every coarse code at fine 0 and 63, from one transient with the steps of the range decks."""
    coarse = range(dcobench.COARSE_MAX + 1)
    codes = [(band, step, fine) for fine in (0, dcobench.FINE_MAX) for step in coarse]
    slot = SETTLE + PERIODS / (LOWEST * STEP ** band) + 2 * dcobench.EDGE
    steps = (2.0e-12, 1.5e-12, 1.0e-12) if band < 4 else (1.0e-12, 0.7e-12, 0.5e-12)
    folder = spice.run_folder(f"plot_tuning/band{band}")
    wave, starts, stop, _, _ = dcobench.simulate(codes, [slot] * len(codes), folder, "tuning", steps=steps,
                                                 vectors=tuple(f"t{j}" for j in range(8)))
    vdd = spice.parameters()["vdd"]
    return [dcobench.tap_frequency_of(wave, window, vdd) / 1e9 for window in dcobench.windows(starts, stop, SETTLE)]


def main():
    os.environ["CORNER"] = "tt"
    os.environ.pop("SIGNOFF_CORNER", None)
    print(f"run folder: {spice.run_folder('plot_tuning')}")
    coarse = list(range(dcobench.COARSE_MAX + 1))
    with ThreadPoolExecutor(WORKERS) as pool:
        curves = list(pool.map(band_curve, range(dcobench.BANDS)))

    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for band, found in enumerate(curves):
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
    print(f"cpu_s = {spice.cpu_seconds():.4g}")


if __name__ == "__main__":
    main()
