#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold.model import linear, noise, study  # noqa: E402
from nenfold.model.figures import Figures  # noqa: E402
from nenfold.model.loop import F_REF  # noqa: E402
import pll  # noqa: E402

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "phase_noise_ss.png"


def main():
    parser = argparse.ArgumentParser(description="phase noise by source from the block figures of a model bench run")
    parser.add_argument("blocks", type=Path, help="blocks.json of a model bench run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    figures = Figures.load(arguments.blocks)
    carrier = pll.RATIO * F_REF

    errors = study.noisy_errors(figures, pll.RATIO, pll.GEARS, pll.CROSSING, pll.TRACKING)
    loop = study.linear_loop(figures, pll.RATIO, pll.TRACKING, pll.CROSSING, errors)
    rms, frequency, psd = study.random_jitter(figures, loop, pll.RATIO)
    sources = figures.noise.sources

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    free = noise.timing_psd(frequency, figures.noise.c_white, figures.noise.c_flicker)
    axis.semilogx(frequency, noise.phase_noise_dbc(frequency, free, carrier), color="0.6", linestyle="--",
                  label="oscillator, open loop")
    labels = {"ring": "ring devices", "supply": "header and bias", "detector": "divider, buffers, SAFF",
              "clock": "tap and phase buffers"}
    for name, label in labels.items():
        axis.semilogx(frequency, noise.phase_noise_dbc(frequency, numpy.maximum(psd[name], 1e-40), carrier),
                      label=f"{label}, {rms[name] * 1e12:.2f} ps")
    total = sum(psd.values())
    axis.semilogx(frequency, noise.phase_noise_dbc(frequency, total, carrier), color="black",
                  label=f"delivered clock, {rms['total'] * 1e12:.2f} ps rms")
    axis.axvspan(linear.RJ_LOW, linear.RJ_HIGH, color="0.93", zorder=0)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Estimated phase noise at {carrier / 1e9:.1f} GHz, {figures.corner}, "
                   f"tracking crossover {loop.crossover() / 1e6:.1f} MHz", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="both", linewidth=0.3)
    figure.text(0.99, 0.01, f"ring white {sources['ring_white']:.2g}/Hz, flicker {sources['ring_flicker']:.2g}; "
                "estimate from simulated sensitivities and device noise", fontsize=6, ha="right")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
