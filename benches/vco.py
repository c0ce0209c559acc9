#!/usr/bin/env python3
"""Oscillator bench: the 16 bands, the lock-point bands at five temperatures, and the dividers at the ring's top."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, measure, sim  # noqa: E402
from tilepll.report import figure, note  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vco_bench"))
    vdd = decks.vdd()
    levels = (vdd / 3, vdd / 2, 2 * vdd / 3)
    low, middle, high = levels

    # band curves at the corner's own temperature: the two end bands and the ring's top first, then the rest
    # sized from them, since 1/f is close to linear in the code
    tuning = decks.run_tuning(folder, [(0, middle), (15, middle), (0, vdd)], name="ends")
    slow, fast = 1 / tuning.frequencies[15, middle], 1 / tuning.frequencies[0, middle]
    estimates = {}
    for band in range(16):
        f_middle = 1 / (fast + (slow - fast) * band / 15)
        for vctrl, share in ((low, 0.75), (middle, 1.0), (high, 1.3)):
            if (band, vctrl) not in tuning.frequencies:
                estimates[band, vctrl] = f_middle * share
    rest = decks.run_tuning(folder, list(estimates), name="bands", estimates=estimates)
    tuning.frequencies.update(rest.frequencies)
    tuning.analysis_seconds += rest.analysis_seconds
    tuning.simulated_ns += rest.simulated_ns
    top = tuning.frequencies.pop((0, vdd))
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

    # the 1 GHz lock band at the corner's own temperature
    rows = {band: (f_low, f_middle, f_high) for band, f_low, f_middle, f_high in table}
    chosen = decks.search_pick({band: row[1] for band, row in rows.items()}, 1e9)
    vctrl, slope = decks.lock_level(levels, rows[chosen], 1e9)
    figure("band_1ghz", chosen, bands)
    figure("vctrl_1ghz", vctrl, bands)
    figure("kvco_1ghz_mhz_per_v", 1e3 * slope, bands)
    for name, value in zip(("low", "mid", "high"), decks.log_slopes(levels, rows[chosen])):
        figure(f"kvco_per_f_1ghz_{name}", value, bands)

    # small-signal pole from vctrl to the starving devices' gates at that lock point
    pole, poles, chain_seconds = decks.run_chain_pole(folder, chosen, vctrl)
    chain = (f"an AC run from vctrl at the ring's DC point, band {chosen} at {vctrl:.3f} V "
             "(transistors, schematic with estimated wire loads)")
    figure("chain_pole_mhz", pole / 1e6, chain)
    note("chain poles (MHz): " + ", ".join(f"{node} {hertz / 1e6:.1f}" for node, hertz in poles.items()))

    # the bands that can lock a target, at five temperatures, at the corners' own process, passives and supply;
    # a crossing (a row's own temperature or supply) checks the range and the dividers only
    here = sim.corner_from_environment()
    named = sim.CORNERS[here.name]
    runs = decks.TemperatureRuns()
    if abs(here.temp - named.temp) < 0.5 and abs(here.vdd - named.vdd) < 1e-3:
        runs = decks.run_temperatures(folder, levels, rows, round(here.temp))
        locks = decks.lock_figures(runs.tables, levels)
        temperatures = "the band runs at -40, 0, 27, 85 and 125 C (transistors, schematic with estimated wire loads)"
        band, level, temperature = locks.drift_case
        figure("drift_pct", locks.drift_pct, f"{temperatures}; band {band} at {level:.3f} V and {temperature} C")
        figure("kvco_per_f_min", locks.kvco_per_f_min, temperatures)
        figure("kvco_per_f_max", locks.kvco_per_f_max, temperatures)
        figure("fine_half_min", min(ranges.minimum_high_mid, ranges.minimum_mid_low, locks.fine_half_min),
               f"{bands}, and {temperatures}")
    else:
        note(f"{here.temp:g} C and {here.vdd:g} V is a crossing: drift and Kvco/f run at the corners' own temperature and supply")
        figure("fine_half_min", min(ranges.minimum_high_mid, ranges.minimum_mid_low), bands)

    # dividers at the ring's highest frequency
    counts, ring_hertz, seconds, simulated = decks.run_divider_check(folder, band=0, vctrl=vdd, estimate=top)
    divided = "the divider runs at band 0, vctrl = VDD (transistors, schematic)"
    figure("ring_max_mhz", ring_hertz / 1e6, divided)
    figure("divider_ok", int(all((found == 2 * setting).all() for setting, found in counts.items())), divided)

    cpu = tuning.analysis_seconds + runs.analysis_seconds + seconds + chain_seconds
    figure("cpu_s", cpu)
    figure("cpu_s_per_ns", cpu / (tuning.simulated_ns + runs.simulated_ns + simulated))


if __name__ == "__main__":
    main()
