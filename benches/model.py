#!/usr/bin/env python3
"""Model bench: the loop model fitted to block runs at the corner, with bandwidth and phase margin at every
lock point the loop can hold and a time-domain phase step to confirm them."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import fit, measure, model, sim  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

FITTED = "the small-signal loop of the model fitted to this corner's block runs (transistors, schematic)"
STEPPED = "the time-domain model's 10 ps phase step, fitted to this corner's block runs"
RATIOS = (10, 20)


def confirm(parameters, ratio, points, corner_temperature):
    """The time-domain step at the search's own point and at the lowest and highest bandwidth. Only points at
    the target itself qualify, since the time-domain reference runs at 50 MHz."""
    targets = [point for point in points if point.kind == "target"]
    band = parameters.ring.search(ratio * model.REFERENCE_HZ, corner_temperature)
    own = [point for point in targets if point.temperature == corner_temperature and point.band == band]
    chosen = own[:1] + [min(targets, key=lambda point: point.bandwidth), max(targets, key=lambda point: point.bandwidth)]
    for point in chosen:
        # 10 ps keeps the step on the pump table's local slope; 50 ps read up to 15 % high near 0.6 V
        hertz, _ = model.step_bandwidth(parameters, point, step=10e-12)
        note(f"step at {point.describe()}")
        note(f"small-signal bandwidth {point.bandwidth / 1e6:.3f} MHz, step response {hertz / 1e6:.3f} MHz")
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

    figure("cpu_s", cost.seconds)
    figure("cpu_s_per_ns", cost.seconds / cost.simulated_ns)


if __name__ == "__main__":
    main()
