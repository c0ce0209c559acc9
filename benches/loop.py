#!/usr/bin/env python3
"""Loop bench at N = 20: the settling run on behavioural oscillator and dividers fitted at the corner,
then one transistor run started in lock, whose first ten reference cycles are judged before the
reference steps by 2 ns for the comparison with the rows' model."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import comparison, cosim, decks, loop, measure, sim  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

# the transistor run starts with the feedback this much later than its settled offset
START_ERROR = 300e-12

# reference cycles judged and measured before the step
CYCLES_BEFORE_STEP = 10

TUNED = "the oscillator runs (transistors, schematic)"
CYCLES = "the first ten cycles of the transistor run (transistors alone, schematic)"
SETTLED = "the settling run (behavioural oscillator and dividers, other blocks transistors, schematic)"


def check_cycles(run, aligned, settled_offset, until=None):
    return loop.check_cycles(run, aligned, settled_offset, until)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_loop_bench"))

    # the calibration's band and the fitted oscillator
    search = loop.search_band(folder)
    curve = loop.tuning_curve(folder, search.band)
    vctrls, frequencies = curve.curve(search.band)
    vctrl, kvco, refined = loop.refine_lock_voltage(folder, search.band, loop.lock_voltage(vctrls, frequencies))
    figure("band", search.band, TUNED)
    figure("lock_vctrl", vctrl, TUNED)
    figure("kvco_mhz_per_v", kvco / 1e6, TUNED)

    # the dividers' delay, from the transistor loop with the detector held
    probe, aligned = loop.edges_with_detector_held(folder, "cycles", search.band, vctrl)
    delay = loop.divider_delay(probe)
    figure("divider_delay_ps", delay * 1e12, "the transistor run with the detector held")

    # settling run from reset, with pll_ctrl acting
    settling, controller = cosim.settling_run(folder, search.band, (vctrls, frequencies), delay)
    for reason in settling.reasons:
        note(f"settling run: {reason}")
    cosim.report(controller)
    offset = float(numpy.mean(settling.phase_errors[settling.ref_edges > settling.ref_edges[-1] - 1e-6]))
    figure("settling_locked", int(settling.locked), SETTLED)
    figure("settled_offset_ps", offset * 1e12, SETTLED)

    # ten cycles on transistors alone, then the 2 ns reference step
    first_error = offset + START_ERROR
    run = comparison.stepped_run(folder, search.band, vctrl, aligned, first_error, before=CYCLES_BEFORE_STEP + 1,
                                 saves=("v(clk_out)", "i(vsupply)"))
    before_step = aligned - first_error + (CYCLES_BEFORE_STEP + 0.5) * loop.PERIOD
    reasons, ref_edges = check_cycles(run, aligned, offset, until=before_step)
    if len(ref_edges) != CYCLES_BEFORE_STEP + 1:
        raise measure.MeasurementError(f"{len(ref_edges)} reference edges before the step, "
                                       f"not {CYCLES_BEFORE_STEP + 1}")
    for reason in reasons:
        note(f"ten-cycle run: {reason}")
    power = measure.average_power(run.data["time"], -run.data["i(vsupply)"], decks.vdd(), ref_edges[-6], ref_edges[-1])
    figure("transistor_locked", int(not reasons), CYCLES)

    figure("locked", int(settling.locked and controller.locked and not reasons), "both runs")
    if settling.locked:
        figure("lock_time_us", settling.lock_time * 1e6, SETTLED)
    if numpy.isfinite(controller.locked_rise):
        figure("locked_rise_us", controller.locked_rise * 1e6, cosim.RUN)
    figure("power_mw", power * 1e3, CYCLES + ", last five reference cycles before the step")

    # the model that the bandwidth and phase-margin rows use, against the same run's 2 ns reference step
    # from the transistors' state, with the ring fitted at the corner's temperature only
    temperature = sim.corner_from_environment().temp
    rows_model, rows_cost = comparison.rows_parameters(folder, temperature)
    for line in comparison.ring_notes(rows_model, search.band, vctrl, kvco, temperature, "rows' fit"):
        note(line)
    note(f"rows' fit: divider delay {rows_model.divider_delay * 1e12:.0f} ps against this bench's {delay * 1e12:.0f} ps")
    step = comparison.compare_run(rows_model, search.band, run, temperature, vctrl)
    for line in step.notes:
        note(line)
    figure("model_error_pct", step.error_pct, "the 2 ns reference step on transistors alone, against the model "
           "fitted by the model bench's code to block runs at this corner's temperature")

    # the earlier local fit, kept as a diagnostic: this bench's tuning curve, divider delay and a pump table
    # at the lock point
    tuned = {**curve.frequencies, **refined.frequencies}
    points = sorted((vctrl_point, hertz) for (code, vctrl_point), hertz in tuned.items() if code == search.band)
    local_model, local_cost = comparison.local_parameters(folder, search.band, tuple(zip(*points)), vctrl, delay, probe,
                                                          temperature)
    for line in comparison.ring_notes(local_model, search.band, vctrl, kvco, temperature, "local fit"):
        note(line)
    local = comparison.compare_run(local_model, search.band, run, temperature, vctrl, "local step comparison")
    for line in local.notes:
        note(line)
    figure("model_error_local_pct", local.error_pct, "the same step against a model fitted to this bench's tuning "
           "curve, divider delay, filter and pump runs")
    figure("rows_fit_cpu_s", rows_cost.seconds, "ngspice runs of the rows' fit")

    # the step's cost holds the transistor run's
    parts = (search, curve, refined, probe, settling)
    seconds = sum(part.analysis_seconds for part in parts) + run.analysis_seconds + rows_cost.seconds + local_cost.seconds
    simulated = sum(part.simulated_ns for part in parts) + run.simulated_ns + rows_cost.simulated_ns + local_cost.simulated_ns
    figure("cpu_s", seconds)
    figure("cpu_s_per_ns", seconds / simulated)


if __name__ == "__main__":
    main()
