#!/usr/bin/env python3
"""Pump bench: gain, dead zone, static offset and reference spur of the detector, pump and filter."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, measure, pump  # noqa: E402
from tilepll.report import figure  # noqa: E402

TUNED = "the oscillator runs (transistors, schematic)"
CHARGE = "the charge runs of detector, pump and filter (transistors, schematic)"


def small_signal_figures(folder, vdd, cost, filter_values):
    """Gains, dead zone and switch gap at VDD/3, VDD/2 and 2VDD/3 and the gain step at VDD/2, and the
    first estimate of the offset and the slope at any lock point from them."""
    gains = {}
    for name, share in (("low", 1 / 3), ("mid", 1 / 2), ("high", 2 / 3)):
        gain = pump.small_signal(folder, vdd * share, cost, filter_values)
        gains[name] = gain
        run = f"{CHARGE} at vctrl = {gain.vctrl:.3f} V"
        figure(f"offset_{name}_ps", gain.offset * 1e12, run)
        figure(f"gain_{name}_lag_ua", gain.lagging * 1e6, run + ", feedback 20 ps later than the offset")
        figure(f"gain_{name}_lead_ua", gain.leading * 1e6, run + ", feedback 20 ps earlier than the offset")
    middle = gains["mid"]
    figure("gain_mid_ua", (middle.lagging + middle.leading) / 2 * 1e6, f"{CHARGE}, mean of both signs at VDD/2")
    lowest, highest = pump.gain_ratios(gains["low"], middle, gains["high"])
    figure("gain_ratio_min", lowest, f"{CHARGE}, window-edge gains over the VDD/2 gain")
    figure("gain_ratio_max", highest, f"{CHARGE}, window-edge gains over the VDD/2 gain")
    figure("dead_zone_ok", int(all(gain.dead_zone_clear for gain in gains.values())),
           f"{CHARGE}, 5 ps either side of the offset at all three vctrl")
    figure("switch_gap_ps", min(gain.switch_gap for gain in gains.values()) * 1e12,
           f"{CHARGE}, gain points at all three vctrl, end of each leg's early pulse to the start of its late one")

    step = pump.gain_step(folder, middle, cost, filter_values)
    figure("gain_step", step, f"{CHARGE} at vctrl = {middle.vctrl:.3f} V, band3 high over band3 low, "
                               "feedback 20 ps either side of the band3-low offset")

    vctrls = [gain.vctrl for gain in gains.values()]
    trend = numpy.polyfit(vctrls, [gain.offset for gain in gains.values()], 2)
    slopes = [(gain.lagging + gain.leading) / 2 for gain in gains.values()]

    def estimate(point):
        scale = step if pump.band3_of(point.band) else 1.0
        return float(numpy.polyval(trend, point.vctrl)), float(numpy.interp(point.vctrl, vctrls, slopes)) * scale
    return estimate


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_pump_bench"))
    cost = pump.Cost()
    vdd = decks.vdd()
    sample = pump.sample_run()

    # C1 and C2 at the corner, for the charge that the filter's voltages give
    filter_values = pump.measure_filter(folder, cost)
    blocks = "the impedance at vctrl of the idle detector, pump and filter (transistors, schematic)"
    figure("c1_pf", filter_values.c1 * 1e12, blocks)
    figure("c2_pf", filter_values.c2 * 1e12, blocks)

    # lock points and oscillator gain
    points = pump.lock_points(folder, cost)
    for point in points:
        figure(f"{point.name}_band", point.band, TUNED)
        figure(f"{point.name}_vctrl", point.vctrl, TUNED)
        figure(f"{point.name}_kvco_mhz_per_v", point.kvco / 1e6, TUNED)

    # A mismatch sample is judged on its spur alone, so it skips the gain points, and the first
    # estimate at each lock point comes from a sweep over -1.5 ... +1.5 ns at its own vctrl.
    if sample:
        swept = {}
        for point in points:
            if (point.band, point.vctrl) not in swept:
                swept[point.band, point.vctrl] = pump.swept_offset(folder, point.vctrl, cost, f"sweep_{point.name}",
                                                                   filter_values, band3=pump.band3_of(point.band))
        estimate = lambda point: swept[point.band, point.vctrl]  # noqa: E731
    else:
        estimate = small_signal_figures(folder, vdd, cost, filter_values)

    # static offset and reference spur at each lock point, two lock points in one band sharing their runs
    found = {}
    for point in points:
        where = f"at the {point.name} lock point (band {point.band}, {point.vctrl:.3f} V)"
        if (point.band, point.vctrl) not in found:
            idle = pump.idle_ripple(folder, point.band, point.vctrl, cost, filter_values, f"ripple_{point.name}_idle")

            def run(offset, suffix, cycles, point=point, idle=idle):
                return pump.locked_ripple(folder, point.band, point.vctrl, offset, cost, filter_values, idle,
                                          f"ripple_{point.name}{suffix}", cycles=cycles)
            found[point.band, point.vctrl] = pump.ripple_zero(run, *estimate(point)) + (idle,)
        offset, measured, ripple, idle = found[point.band, point.vctrl]
        run = f"the ripple run {where} with vc_window on vctrl (transistors, schematic)"
        figure("static_offset_ps", offset * 1e12, run + ", where its net charge per period is zero")
        stop = pump.RIPPLE_START + pump.RIPPLE_CYCLES * decks.PERIOD
        spur = measure.spur_dbc(ripple.time, ripple.control, decks.REFERENCE_HZ, point.kvco, pump.RIPPLE_START, stop)
        figure("spur_dbc", spur, f"{run} at {measured * 1e12:.0f} ps with the measured Kvco")
        figure(f"ripple_{point.name}_charge_fc", ripple.charge * 1e15, run + ", the filter's less vc_window's draw")
        figure(f"ripple_{point.name}_filter_charge_fc", ripple.filter_charge * 1e15, run + ", the filter's own")
        figure(f"ripple_{point.name}_window_charge_fc", float(numpy.mean(idle)) * 1e15,
               run + ", vc_window's draw with the detector held")

    figure("cpu_s", cost.analysis_seconds)
    figure("cpu_s_per_ns", cost.analysis_seconds / cost.simulated_ns)


if __name__ == "__main__":
    main()
