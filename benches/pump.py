#!/usr/bin/env python3
"""Pump bench: static offset and reference spur of the detector, pump and filter at the 1 GHz lock point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, loop, measure, pump  # noqa: E402
from tilepll.report import figure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_pump_bench"))
    seconds = simulated = 0.0

    # lock point and oscillator gain
    search = loop.search_band(folder)
    vctrl, kvco, tuning = pump.lock_point(folder, search.band)
    seconds += search.analysis_seconds + tuning.analysis_seconds
    simulated += search.simulated_ns + tuning.simulated_ns
    tuned = "the oscillator runs (transistors, schematic)"
    figure("lock_band", search.band, tuned)
    figure("lock_vctrl", vctrl, tuned)
    figure("kvco_mhz_per_v", kvco / 1e6, tuned)

    # static offset: the feedback delay at which the net charge per reference cycle is zero
    offset, charges, cost = pump.static_offset(folder, search.band, vctrl)
    seconds += cost[0]
    simulated += cost[1]
    figure("static_offset_ps", offset * 1e12, "the offset runs of detector, pump and filter (transistors, schematic)")

    # reference spur at that offset
    time, control, cost = pump.locked_ripple(folder, search.band, vctrl, offset)
    seconds += cost[0]
    simulated += cost[1]
    start = pump.RIPPLE_START
    stop = start + pump.RIPPLE_CYCLES * decks.PERIOD
    ripple = measure.spur_dbc(time, control, decks.REFERENCE_HZ, kvco, start, stop)
    figure("spur_dbc", ripple, "the ripple run at the static offset with the measured Kvco (transistors, schematic)")
    figure("cpu_s", seconds)
    figure("cpu_s_per_ns", seconds / simulated)


if __name__ == "__main__":
    main()
