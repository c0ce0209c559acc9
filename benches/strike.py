#!/usr/bin/env python3
"""Strike bench: 500 fC on a pump leg's drain in the transistor loop locked at 1 GHz, both polarities."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, loop, pump, strike  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

# An NMOS-drain hit pulls pd_k down, worst with vctrl high; a PMOS-drain hit pushes it up, worst with vctrl low
CASES = (("nmos", "upper"), ("pmos", "lower"))
TUNED = "the band searches' oscillator runs (transistors, schematic)"
STARTED = "the oscillator runs, the loop with the detector held and the pump's offset runs (transistors, schematic)"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_strike_bench"))
    vdd = decks.vdd()
    low, high = vdd / 3, 2 * vdd / 3
    searches = pump.Cost()
    bands, known = strike.edge_bands(folder, low, high, searches)
    figure("band_points", len(known), TUNED)
    seconds, simulated = searches.analysis_seconds, searches.simulated_ns

    # C1 and C2 at the corner, for the charge that the filter's voltages give
    calibration = pump.Cost()
    filter_values = pump.measure_filter(folder, calibration)
    seconds += calibration.analysis_seconds
    blocks = "the impedance at vctrl of the idle detector, pump and filter (transistors, schematic)"
    figure("c1_pf", filter_values.c1 * 1e12, blocks)
    figure("c2_pf", filter_values.c2 * 1e12, blocks)
    plate = f"xpll.{loop.c1_node()}"

    pulses, peaks, failed = [], [], []
    for kind, edge in CASES:
        band = bands[edge]
        figure(f"{kind}_band", band, TUNED)
        start = strike.settled_start(folder, kind, band, known[band, low], known[band, high], low, high,
                                     filter_values)
        figure(f"{kind}_lock_vctrl", start.vctrl, STARTED)
        figure(f"{kind}_probe_error_ppm", 1e6 * (start.probe_hz / loop.TARGET_HZ - 1), STARTED)
        figure(f"{kind}_static_offset_ps", start.offset * 1e12, STARTED)

        struck = strike.struck_run(folder, f"strike_{kind}", kind, start)
        seconds += start.seconds + struck.run.analysis_seconds
        simulated += start.simulated_ns + struck.run.simulated_ns
        where = f"the {kind}-drain strike run (transistors alone, schematic)"
        if struck.problem:
            failed.append(f"{kind}-drain strike: the check inside the run could not judge it ({struck.problem})")
            continue
        if struck.strike is None:
            last = "no fit window" if struck.last_wander is None else \
                f"last wander {struck.last_wander:.3f} rad, drift {struck.last_drift:+.4f} rad a period"
            failed.append(f"{kind}-drain strike: the output was not quiet within {strike.SETTLE_LIMIT} reference "
                          f"periods ({last}), so no strike was placed")
            continue

        data = struck.run.data
        found = strike.response(loop.rising(data, "clk_out"), struck.fit_start, struck.fit_stop, struck.strike,
                                data["time"][-1])
        charge = strike.strike_charge(data, struck.strike)
        figure(f"{kind}_settled_periods", round((struck.strike - struck.plan.aligned) / loop.PERIOD - 0.5), where)
        window = where + ", fit window before the strike"
        figure(f"{kind}_fit_ripple_rad", found.quiet.ripple, window)
        figure(f"{kind}_fit_wander_rad", found.quiet.wander, window)
        figure(f"{kind}_fit_drift_rad", found.quiet.drift, window + ", per reference period")
        figure(f"{kind}_drift_at_peak_rad", found.drift_at_peak, where)
        figure(f"{kind}_strike_charge_fc", 1e15 * charge, where)
        figure(f"{kind}_error_pulses", found.error_pulses, where)
        figure(f"{kind}_leg_charge_fc", 1e15 * strike.filter_charge(data, struck.strike, filter_values, plate),
               where + ", into the filter, less the same window a period before")
        figure(f"{kind}_run_after_strike_ns", 1e9 * (data["time"][-1] - struck.strike), where)
        pulses.append(found.error_pulses)
        reasons = found.reasons
        if abs(charge / strike.CHARGE - 1) > strike.CHARGE_TOLERANCE:
            reasons.append(f"the strike delivered {charge * 1e15:.1f} fC instead of {strike.CHARGE * 1e15:.0f} fC")
        if reasons:
            failed += [f"{kind}-drain strike: {reason}" for reason in reasons]
            continue
        figure(f"{kind}_peak_phase_rad", abs(found.peak), where)
        figure(f"{kind}_peak_after_strike_ns", 1e9 * (found.peak_time - struck.strike), where)
        figure(f"{kind}_half_peak_after_strike_ns", 1e9 * (found.recovered - struck.strike), where)
        peaks.append(abs(found.peak))

    figure("cpu_s", seconds)
    figure("cpu_s_per_ns", seconds / simulated)
    for reason in failed:
        note(reason)
    if failed:
        sys.exit("strike bench: a run gives no peak, so no worst figure is printed")
    worst = "the worse of the two strike runs"
    figure("pump_error_pulses", max(pulses), worst)
    figure("pump_peak_phase_rad", max(peaks), worst)


if __name__ == "__main__":
    main()
