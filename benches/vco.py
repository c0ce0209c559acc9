#!/usr/bin/env python3
"""Oscillator bench: the 16 bands at VDD/3, VDD/2 and 2VDD/3, and the dividers at the ring's highest frequency."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, measure  # noqa: E402
from tilepll.report import figure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco_bench"))
    vdd = decks.vdd()
    low, middle, high = vdd / 3, vdd / 2, 2 * vdd / 3

    # band curves
    points = [(band, vctrl) for band in range(16) for vctrl in (low, middle, high)]
    tuning = decks.run_tuning(folder, points)
    table = tuning.band_table(low, middle, high)
    bands = "the band runs (transistors, schematic with estimated wire loads)"
    for band, _, f_middle, _ in table:
        figure(f"f_band{band:02d}_mhz", f_middle / 1e6, "the band runs")
    figure("f_lowest_mhz", min(row[1] for row in table) / 1e6, bands)
    figure("f_highest_mhz", max(row[3] for row in table) / 1e6, bands)
    figure("overlap_min_pct", measure.band_overlap(table).minimum_pct, bands)
    figure("largest_step_pct", 100 * measure.largest_step(table), bands)
    ranges = measure.fine_ranges(table)
    figure("fine_range_min", ranges.minimum_high_low, bands)
    figure("fine_half_min", min(ranges.minimum_high_mid, ranges.minimum_mid_low), bands)

    # dividers at the ring's highest frequency
    counts, ring_hertz, seconds, simulated = decks.run_divider_check(folder, band=0, vctrl=vdd)
    divided = "the divider runs at band 0, vctrl = VDD (transistors, schematic)"
    figure("ring_max_mhz", ring_hertz / 1e6, divided)
    figure("divider_ok", int(all((found == 2 * setting).all() for setting, found in counts.items())), divided)

    figure("cpu_s", tuning.analysis_seconds + seconds)
    figure("cpu_s_per_ns", (tuning.analysis_seconds + seconds) / (tuning.simulated_ns + simulated))


if __name__ == "__main__":
    main()
