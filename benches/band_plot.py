#!/usr/bin/env python3
"""Tuning curves of the 16 bands at one corner, as a plot for the documents."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, sim  # noqa: E402
from tilepll.report import figure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--folder", default="build/band_plot")
    parser.add_argument("--plot", default="doc/plots/bands_tt.png")
    options = parser.parse_args()
    os.environ["SIGNOFF_CORNER"] = options.corner
    vdd = decks.vdd()
    vctrls = numpy.round(numpy.linspace(0.2, vdd - 0.2, 8), 4)
    tuning = decks.run_tuning(options.folder, [(band, float(v)) for band in range(16) for v in vctrls])
    figure("cpu_s", tuning.analysis_seconds, "the band runs")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axes = plt.subplots(figsize=(6.5, 4.2), dpi=90)
    for band in range(16):
        points, hertz = tuning.curve(band)
        axes.plot(points, hertz / 1e6, linewidth=0.9, color=plt.cm.viridis(band / 15), label=f"{band}" if band % 3 == 0 else None)
    for edge in (vdd / 3, 2 * vdd / 3):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.7)
    axes.axhspan(500, 1000, color="orange", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring_out frequency (MHz)")
    axes.set_title(f"ring_vco bands at {options.corner}, schematic with wire estimates", fontsize=10)
    axes.legend(title="band", fontsize=7, title_fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    plot.tight_layout()
    Path(options.plot).parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(options.plot)


if __name__ == "__main__":
    main()
