#!/usr/bin/env python3
"""Model bench: the loop model fitted to block runs at the corner, with bandwidth and phase margin at every
lock point the loop can hold, a time-domain phase step to confirm them, and pll_ctrl closed around the model
for the settling and temperature-ramp rows."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import closed_loop, cputime, fit, measure, model, sim  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

FITTED = "the sampled small-signal loop of the model fitted to this corner's block runs (transistors, schematic)"
STEPPED = "the time-domain model's 10 ps phase step, fitted to this corner's block runs"
CLOSED = "pll_ctrl's RTL in Icarus through cocotb around the model fitted to this corner's block runs"
RATIOS = (10, 20)


def confirm(parameters, ratio, points, corner_temperature):
    """The time-domain step at the search's own point and at the lowest and highest bandwidth."""
    band = parameters.ring.search(ratio * model.REFERENCE_HZ, corner_temperature)
    own = [point for point in points if point.temperature == corner_temperature and point.band == band
           and point.kind == "target"]
    chosen = own[:1] + [min(points, key=lambda point: point.bandwidth), max(points, key=lambda point: point.bandwidth)]
    for point in chosen:
        # 10 ps keeps the step on the pump table's local slope; 50 ps read up to 15 % high near 0.6 V
        hertz, _ = model.step_bandwidth(parameters, point, step=10e-12)
        note(f"step at {point.describe()}")
        continuous = model.bandwidth(point.pump_gain, point.kvco, point.ratio, parameters.filter)
        note(f"sampled small-signal bandwidth {point.bandwidth / 1e6:.3f} MHz (continuous {continuous / 1e6:.3f} MHz), "
             f"step response {hertz / 1e6:.3f} MHz")
        figure(f"step_bw_n{ratio}_mhz", hertz / 1e6, STEPPED)
        figure(f"step_agreement_n{ratio}_pct", 100 * (hertz / point.bandwidth - 1), STEPPED)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_model_bench"))
    try:
        data, cost = fit.fit_corner(folder)
        parameters = model.Parameters.from_dict(data)
    except (sim.SimulationError, measure.MeasurementError, model.ModelError) as error:
        sys.exit(f"model fit failed: {error}")
    corner_temperature = float(data["corner"]["temperature"])

    # fitted blocks
    blocks = "the block runs at this corner (transistors, schematic)"
    figure("r2_kohm", parameters.filter.r2 / 1e3, blocks)
    figure("c1_pf", parameters.filter.c1 * 1e12, blocks)
    figure("c2_pf", parameters.filter.c2 * 1e12, blocks)
    figure("reset_width_ps", parameters.reset_width * 1e12, blocks)
    figure("divider_delay_ps", parameters.divider_delay * 1e12, blocks)
    curves = sorted({int(band) for found in data["ring"]["curves"] for band in found})
    note(f"ring curves measured for bands {curves}; other bands borrow the nearest curve at their temperature")

    # every lock point the loop can hold
    try:
        for ratio in RATIOS:
            points, skipped = model.lock_points(parameters, ratio)
            for text in skipped:
                note(f"not held: {text}")
            if not points:
                sys.exit(f"no lock point at N = {ratio} stays inside the comparator window")
            for point in points:
                note(point.describe())
                figure(f"bw_n{ratio}_mhz", point.bandwidth / 1e6, FITTED)
                figure(f"pm_n{ratio}_deg", point.margin, FITTED)
            low = min(points, key=lambda point: point.bandwidth)
            high = max(points, key=lambda point: point.bandwidth)
            margin = min(points, key=lambda point: point.margin)
            note(f"N = {ratio}: {len(points)} lock points, bandwidth {low.bandwidth / 1e6:.2f} to {high.bandwidth / 1e6:.2f} MHz, "
                 f"least phase margin {margin.margin:.1f} deg")
            confirm(parameters, ratio, points, corner_temperature)
    except model.ModelError as error:
        sys.exit(f"model analysis failed: {error}")

    # pll_ctrl around the model
    parameters_path = folder / "model_parameters.json"
    parameters_path.write_text(json.dumps(data, indent=1) + "\n")
    runs = folder / "closed_loop"
    try:
        closed_cpu = closed_loop.simulate(parameters_path, runs)
        settling(runs)
        for side in closed_loop.SIDES:
            ramp(runs, side)
    except closed_loop.ClosedLoopError as error:
        sys.exit(f"closed-loop runs failed: {error}")

    figure("fit_cpu_s", cost.seconds, "ngspice runs of the fits")
    figure("closed_loop_cpu_s", closed_cpu, "Icarus build and the cocotb runs")
    figure("cpu_s", cputime.own_seconds(), "the whole bench")
    figure("cpu_s_per_ns", cost.seconds / cost.simulated_ns)


def settling(folder):
    """settle_worst_us over every change that ran. A change that did not settle leaves the figure out, so that
    the row fails as not measured."""
    changes = closed_loop.settling(folder)
    for change in changes:
        found = f"{change['seconds'] * 1e6:.2f} us" if "seconds" in change else change["problem"]
        note(f"settling, {change['visit']} visit, N = {2 * change['start']} to {2 * change['end']}: {found}")
    for visit in ("first", "warm-up", "kept"):
        times = [change["seconds"] for change in changes if change["visit"] == visit and "seconds" in change]
        if times:
            note(f"settling, {visit} visits: {len(times)} changes, worst {max(times) * 1e6:.2f} us")
    try:
        (visit, start, end), seconds = closed_loop.settle_worst(changes)
    except closed_loop.ClosedLoopError as error:
        note(f"settle_worst_us not printed: {error}")
        return
    note(f"settling: worst change N = {2 * start} to {2 * end} ({visit} visit)")
    figure("settle_worst_us", seconds * 1e6, f"{len(changes)} changes of M (every ordered pair as a first visit and "
                                             f"with its kept band), {CLOSED}")


def ramp(folder, side):
    """The ramp's three figures from one start. A start that the loop did not reach leaves them out, so that
    the rows fail as not measured."""
    result = closed_loop.ramp(folder, side)
    start = result["start"]
    if not result["reached"]:
        note(f"ramp from half a step and one count {side}: ramp_slips, ramp_lock_losses and ramp_peak_error_ns not printed, "
             f"since the start was not reached: {result['why']}")
        return
    low, high = start["window"]
    note(f"ramp from half a step and one count {side}: band {start['band']} picked at {closed_loop.RAMP_LOW:g} C, "
         f"ring scaled by {start['scale']:.4f} so that its VDD/2 frequency is {start['middle_frequency'] / 1e6:.1f} MHz, "
         f"vctrl {start['vctrl']:.3f} V, offset {start['offset'] * 1e12:+.0f} ps at the start, comparator trips at "
         f"{low:.4f} and {high:.4f} V")
    note(f"ramp from half a step and one count {side}: band {result['bands'][0]} to {result['bands'][1]}, drift steps "
         f"{[(round(time * 1e6, 1), change) for time, change in result['steps']]} (us, code), vctrl "
         f"{result['vctrl'][0]:.3f} to {result['vctrl'][1]:.3f} V (least margin to a window trip {result['margin'] * 1e3:.0f} mV), "
         f"{result['unlocked_cycles']} cycles with locked 0")
    if result["first_slip"] is not None:
        note(f"ramp from half a step and one count {side}: first slip {result['first_slip'] * 1e6:.1f} us into the ramp")
    run = (f"the 1 ms ramp at 1 GHz from half a band step and one search count {side} band {start['band']}, with the "
           f"comparator trips at their 3-sigma mismatch, {CLOSED}")
    figure("ramp_slips", result["slips"], run)
    figure("ramp_lock_losses", result["lock_losses"], run)
    figure("ramp_peak_error_ns", result["peak_error"] * 1e9, run)


if __name__ == "__main__":
    main()
