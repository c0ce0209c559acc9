#!/usr/bin/env python3
"""Strike bench: 500 fC on a pump leg's drain in the transistor loop locked at 1 GHz, both polarities.
Each struck run has a twin without the strike, whose output edges are the ideal clock."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, loop, strike  # noqa: E402
from tilepll.report import figure  # noqa: E402

# An NMOS-drain hit pulls pd_k down, worst with vctrl high; a PMOS-drain hit pushes it up, worst with vctrl low
CASES = (("nmos", "upper"), ("pmos", "lower"))
TUNED = "the oscillator runs (transistors, schematic)"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_strike_bench"))
    vdd = decks.vdd()
    low, high = vdd / 3, 2 * vdd / 3
    tuning = decks.run_tuning(folder, [(band, vctrl) for band in range(16) for vctrl in (low, high)], name="edges")
    parts = [tuning]

    pulses, peaks = [], []
    for kind, edge in CASES:
        band = strike.band_near_edge(tuning, edge, low, high)
        curve = loop.tuning_curve(folder, band)
        vctrl, _, refined = loop.refine_lock_voltage(folder, band, loop.lock_voltage(*curve.curve(band)))
        figure(f"{kind}_band", band, TUNED)
        figure(f"{kind}_lock_vctrl", vctrl, TUNED)

        probe, aligned = loop.edges_with_detector_held(folder, f"strike_{kind}", band, vctrl)
        start = aligned + strike.STRIKE_CYCLE * loop.PERIOD
        clean = loop.start_in_lock(folder, f"clean_{kind}", band, vctrl, 0.0, strike.CYCLES, aligned)
        struck = loop.start_in_lock(folder, f"strike_{kind}", band, vctrl, 0.0, strike.CYCLES, aligned,
                                    strike=lambda edge: strike.source(kind, edge + strike.STRIKE_CYCLE * loop.PERIOD),
                                    saves=[strike.LEG_CURRENT])
        parts += [curve, refined, probe, clean, struck]

        count, peak = strike.paired(loop.rising(struck.data, "clk_out"), loop.rising(clean.data, "clk_out"), start)
        run = f"the {kind}-drain strike run and its twin without the strike (transistors alone, schematic)"
        figure(f"{kind}_error_pulses", count, run)
        figure(f"{kind}_peak_phase_rad", abs(peak), run)
        time = struck.data["time"]
        current = struck.data[next(key for key in struck.data if key.lower() == strike.LEG_CURRENT.lower())]
        window = (time >= start) & (time <= start + 9e-9)
        figure(f"{kind}_leg_charge_fc", -1e15 * numpy.trapezoid(current[window], time[window]), run + ", into the filter")
        pulses.append(count)
        peaks.append(abs(peak))

    worst = "the worse of the two strike runs"
    figure("pump_error_pulses", max(pulses), worst)
    figure("pump_peak_phase_rad", max(peaks), worst)
    seconds = sum(part.analysis_seconds for part in parts)
    figure("cpu_s", seconds)
    figure("cpu_s_per_ns", seconds / sum(part.simulated_ns for part in parts))


if __name__ == "__main__":
    main()
