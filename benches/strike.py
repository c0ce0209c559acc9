#!/usr/bin/env python3
"""Strike bench: 500 fC in the transistor loop locked at 1 GHz, both polarities, on a pump leg's drain at
every corner. With STRIKE_SWEEP=1, as make strike-sweep runs it, the control node, the ring's stage
nodes (the stretch rows), nbias and a leg of the pump's other timing group are struck too."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, loop, measure, pump, strike  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

TUNED = "the band searches' oscillator runs (transistors, schematic)"
STARTED = "the oscillator runs, the loop with the detector held and the pump's offset runs (transistors, schematic)"
GROUPS = {"control": "control_error_pulses", "ring": "ring_error_pulses", "bias": "bias_error_pulses"}
WHERE = {"control": "vctrl", "ring": "every ring node", "bias": "nbias"}


def described(case):
    kind = "NMOS" if case.kind == "nmos" else "PMOS"
    if case.group == "pump":
        leg = "" if case.name == case.kind else f" on leg {strike.SWEEP_LEG}"
        return f"the {case.kind}-drain strike run{leg} (transistors alone, schematic)"
    where = f"ring node {case.label}" if case.group == "ring" else WHERE[case.group]
    return f"the {kind}-drain strike on {where} (transistors alone, schematic)"


def sweep_wanted():
    return os.environ.get("STRIKE_SWEEP") == "1"


def sweep_workers():
    """Processes for the sweep's struck runs; a sign-off run keeps one."""
    text = os.environ.get("STRIKE_WORKERS", "1")
    if not text.isdigit() or int(text) < 1:
        sys.exit(f"strike bench: STRIKE_WORKERS must be a count of processes, got {text!r}")
    return int(text) if sweep_wanted() else 1


def judged(case, struck, filter_values, plate):
    """Prints the case's figures; returns (error pulses or None, peak or None, reasons it fails)."""
    where = described(case)
    name = case.name
    if struck.problem:
        return None, None, [f"the check inside the run could not judge it ({struck.problem})"]
    if struck.strike is None:
        last = "no fit window" if struck.last_wander is None else \
            f"last wander {struck.last_wander:.3f} rad, drift {struck.last_drift:+.4f} rad a period"
        return None, None, [f"the output was not quiet within {strike.SETTLE_LIMIT} reference periods ({last}), "
                            "so no strike was placed"]
    data = struck.run.data
    found = strike.response(loop.rising(data, "clk_out"), struck.fit_start, struck.fit_stop, struck.strike,
                            data["time"][-1])
    charge = strike.strike_charge(data, struck.strike)
    figure(f"{name}_settled_periods", round((struck.strike - struck.plan.aligned) / loop.PERIOD - 0.5), where)
    window = where + ", fit window before the strike"
    figure(f"{name}_fit_ripple_rad", found.quiet.ripple, window)
    figure(f"{name}_fit_wander_rad", found.quiet.wander, window)
    figure(f"{name}_fit_drift_rad", found.quiet.drift, window + ", per reference period")
    figure(f"{name}_drift_at_peak_rad", found.drift_at_peak, where)
    figure(f"{name}_strike_charge_fc", 1e15 * charge, where)
    if case.timed:
        level, since = strike.node_at_strike(data, case.node, struck.strike)
        figure(f"{name}_node_at_strike_v", level, where + ", the struck node just before the hit")
        figure(f"{name}_since_crossing_ps", 1e12 * since, where + ", from the node's last crossing of VDD/2")
    figure(f"{name}_error_pulses", found.error_pulses, where)
    label = "leg" if case.group == "pump" else "filter"
    figure(f"{name}_{label}_charge_fc", 1e15 * strike.filter_charge(data, struck.strike, filter_values, plate),
           where + ", into the filter, less the same window a period before")
    figure(f"{name}_run_after_strike_ns", 1e9 * (data["time"][-1] - struck.strike), where)
    reasons = found.reasons
    if abs(charge / strike.CHARGE - 1) > strike.CHARGE_TOLERANCE:
        reasons.append(f"the strike delivered {charge * 1e15:.1f} fC instead of {strike.CHARGE * 1e15:.0f} fC")
    if reasons:
        return found.error_pulses, None, reasons
    figure(f"{name}_peak_phase_rad", abs(found.peak), where)
    figure(f"{name}_peak_after_strike_ns", 1e9 * (found.peak_time - struck.strike), where)
    figure(f"{name}_half_peak_after_strike_ns", 1e9 * (found.recovered - struck.strike), where)
    return found.error_pulses, abs(found.peak), []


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

    starts = {}
    for kind in strike.KINDS:
        edge = strike.edge_of(kind)
        band = bands[edge]
        figure(f"{kind}_band", band, TUNED)
        start = strike.settled_start(folder, kind, band, known[band, low], known[band, high], low, high,
                                     filter_values)
        figure(f"{kind}_lock_vctrl", start.vctrl, STARTED)
        figure(f"{kind}_probe_error_ppm", 1e6 * (start.probe_hz / loop.TARGET_HZ - 1), STARTED)
        figure(f"{kind}_second_probe_error_ppm", 1e6 * (start.second_probe_hz / loop.TARGET_HZ - 1),
               STARTED + ", at the vctrl of the first correction")
        figure(f"{kind}_loop_kvco_ghz_per_v", start.loop_kvco / 1e9,
               STARTED + ", the slope of the second correction")
        figure(f"{kind}_static_offset_ps", start.offset * 1e12, STARTED)
        for node, timing in start.ring_timing.items():
            level = strike.flipped_level(kind)
            figure(f"{kind}_{node}_{level}_middle_ps", 1e12 * timing[kind],
                   STARTED + f", the middle of ring node {node}'s {level} half-cycle after an aligned feedback edge")
        seconds += start.seconds
        simulated += start.simulated_ns
        starts[edge] = start

    cases = strike.pump_cases()
    if sweep_wanted():
        cases += (strike.pump_cases(leg=strike.SWEEP_LEG) + strike.control_cases() + strike.ring_cases()
                  + strike.bias_cases())
    runs = strike.strike_all(folder, cases, starts, sweep_workers())

    pulses, peaks, failed = {}, {}, []
    for case in cases:
        struck = runs[case]
        if isinstance(struck, Exception):
            failed.append((case, f"the run failed: {struck}"))
            continue
        seconds += struck.run.analysis_seconds
        simulated += struck.run.simulated_ns
        try:
            count, peak, reasons = judged(case, struck, filter_values, plate)
        except measure.MeasurementError as problem:
            count, peak, reasons = None, None, [f"its waveforms could not be measured ({problem})"]
        failed += [(case, reason) for reason in reasons]
        if count is not None:
            pulses.setdefault(case.group, []).append(count)
        if peak is not None:
            peaks.setdefault(case.group, []).append(peak)

    figure("cpu_s", seconds)
    figure("cpu_s_per_ns", seconds / simulated)
    for case, reason in failed:
        note(f"{described(case).split(' (')[0]}: {reason}")
    judged_groups = {case.group for case in cases}
    broken = {case.group for case, _ in failed}
    for group in sorted(judged_groups - {"pump"} - broken):
        what = WHERE[group]
        figure(GROUPS[group], max(pulses[group]), f"the worst of the strikes on {what}, both polarities")
        figure(f"{group}_peak_phase_rad", max(peaks[group]), f"the worst of the strikes on {what}, both polarities")
    for group in sorted(broken - {"pump"}):
        note(f"{GROUPS[group]} is not printed, since a run of its group gives no figure (above)")
    if "pump" in broken:
        sys.exit("strike bench: a pump strike run gives no peak, so no worst figure is printed")
    worst = "the worst of the pump strike runs"
    figure("pump_error_pulses", max(pulses["pump"]), worst)
    figure("pump_peak_phase_rad", max(peaks["pump"]), worst)


if __name__ == "__main__":
    main()
