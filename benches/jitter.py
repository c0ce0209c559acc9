#!/usr/bin/env python3
"""Jitter bench: an estimate of the integrated jitter at 1 GHz and N = 20 at the lock point."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import cputime, jitter, jitter_runs, measure, model, sim  # noqa: E402
from tilepll.jitter_runs import TARGET_HZ  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

GRID = numpy.logspace(2, 8, 361)
STAGES = 3
ESTIMATE = "estimate from the ring's kicks and held instants, .noise of the bias chain and the pump, and the model's " \
           "loop at the lock point (transistors, schematic)"
CLASSES = ("ring_stage", "ring_chain", "ring_lowpass", "bias", "pump", "r2", "window", "reference")
LABELS = {
    "ring_stage": "ring stages with div2_tspc and clock_buffer",
    "ring_chain": "ring_vco's V-to-I, mirrors and diodes",
    "ring_lowpass": "ring_vco's nbias low-pass resistor",
    "bias": "bias_beta",
    "pump": "pump legs, delay cells and filter switches",
    "r2": "R2, res_high_po",
    "window": "vc_window inputs",
    "reference": "reference floor",
}
CONTRIBUTORS = 12


def simulate(folder, temperature, cost):
    point = jitter_runs.lock_point(folder, cost, temperature)
    cycle = jitter_runs.free_cycle(folder, point.band, point.vctrl, cost)
    kicked = jitter_runs.kicked_ring(folder, point.band, point.vctrl, cycle, cost)
    held = jitter_runs.held_instants(folder, point.band, point.vctrl, cycle, cost)
    measured = jitter_runs.chain_slopes(folder, point.band, point.vctrl, cost)
    chain = jitter_runs.chain_noise(folder, point.band, point.vctrl, cycle, measured, cost)
    pumped = jitter_runs.pump_noise(folder, point.band, point.vctrl, cost)
    return point, cycle, kicked, held, chain, pumped


def sources(point, cycle, kicked, held, chain, pumped):
    """Timing error densities (s^2/Hz) on GRID: the free-running parts {class: (white, flicker)} and the
    output's {class: density} with the loop closed, and {device: variance} over the band."""
    vco = {name: [numpy.zeros_like(GRID), numpy.zeros_like(GRID)] for name in ("ring_stage", "ring_chain", "ring_lowpass", "bias")}
    high, low = jitter.transfers(GRID, point.pump_gain, point.kvco, jitter_runs.RATIO, point.loop_filter)
    shaped, classes = {}, {}

    # stage devices through the impulse sensitivity, every stage alike
    flicker = [{device: jitter.loglog(GRID, held.frequencies, values) for device, values in row.items()}
               for row in held.flicker]
    rates = jitter.stage_rates(kicked.sensitivity, cycle.phases, held.white, flicker)
    for device, (white, slow) in rates.items():
        parts = (STAGES * jitter.timing_from_rate(GRID, white * numpy.ones_like(GRID)),
                 STAGES * jitter.timing_from_rate(GRID, slow))
        vco["ring_stage"][0] += parts[0]
        vco["ring_stage"][1] += parts[1]
        shaped[device] = high * (parts[0] + parts[1])
        classes[device] = "ring_stage"

    # the bias chain as frequency noise, every stage at once
    for device in chain.white:
        name = jitter_runs.kind(device)
        parts = [jitter.timing_from_rate(GRID, jitter.loglog(GRID, chain.frequencies, values) / TARGET_HZ ** 2)
                 for values in (chain.white[device], chain.flicker[device])]
        vco[name][0] += parts[0]
        vco[name][1] += parts[1]
        shaped[device] = high * (parts[0] + parts[1])
        classes[device] = name

    # pump, filter, window and bias_beta as current into vctrl, at the detector's duty
    duty_up = (point.reset_width + max(point.offset, 0.0)) / model.PERIOD
    duty_dn = (point.reset_width + max(-point.offset, 0.0)) / model.PERIOD
    averaged = jitter_runs.pump_average(pumped, duty_up, duty_dn)
    current = {name: numpy.zeros_like(GRID) for name in ("bias", "pump", "r2", "window")}
    for device, values in averaged.items():
        name = jitter_runs.kind(device)
        density = jitter.timing_from_current(jitter.loglog(GRID, pumped.frequencies, values), model.PERIOD, point.pump_gain)
        current[name] += density
        shaped[f"{device} (into vctrl)"] = low * density
        classes[f"{device} (into vctrl)"] = name

    reference = jitter.timing_from_phase_noise(jitter.REFERENCE_FLOOR_DBC * numpy.ones_like(GRID), model.REFERENCE_HZ)
    output = {
        "ring_stage": high * sum(vco["ring_stage"]),
        "ring_chain": high * sum(vco["ring_chain"]),
        "ring_lowpass": high * sum(vco["ring_lowpass"]),
        "bias": high * sum(vco["bias"]) + low * current["bias"],
        "pump": low * current["pump"],
        "r2": low * current["r2"],
        "window": low * current["window"],
        "reference": low * reference,
    }
    variances = {device: jitter.integrate(GRID, numpy.maximum(density, 1e-300), *jitter.BAND)
                 for device, density in shaped.items()}
    classes = {device: classes[device] for device in variances}
    return vco, output, variances, classes, (duty_up, duty_dn), (high, low)


def main():
    parser = argparse.ArgumentParser(description="Jitter bench at one corner, outside signoff")
    parser.add_argument("--corner", choices=sorted(sim.CORNERS))
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="also write the phase-noise plot here")
    options = parser.parse_args()
    if options.corner:
        os.environ["SIGNOFF_CORNER"] = options.corner
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_HEADER"):
            os.environ.pop(name, None)
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR", "/tmp/run_jitter_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = sim.corner_from_environment()
    cost = jitter_runs.Cost()

    try:
        ring = jitter_runs.ring_groups()
        point, cycle, kicked, held, chain, pumped = simulate(folder, corner.temp, cost)
        silent = sorted(device for device in ring.lowpass if f"xring.{device}" not in chain.white)
        if silent:
            raise measure.MeasurementError(f"no noise source of the low-pass resistors {', '.join(silent)} in the chain run")
        vco, output, variances, classes, duties, (high, low) = sources(point, cycle, kicked, held, chain, pumped)
        total = sum(output.values())
        variance = jitter.integrate(GRID, total, *jitter.BAND)
        shares = {name: jitter.integrate(GRID, numpy.maximum(output[name], 1e-300), *jitter.BAND) / variance
                  for name in CLASSES}
        free = sum(sum(parts) for parts in vco.values())
        white = sum(parts[0] for parts in vco.values())
        slow = sum(parts[1] for parts in vco.values())
        free_dbc = jitter.phase_noise_dbc(free, TARGET_HZ)
        l1mhz = float(jitter.phase_noise_dbc(jitter.loglog([1e6], GRID, free), TARGET_HZ)[0])
        alone = {name: float(jitter.phase_noise_dbc(jitter.loglog([1e6], GRID, sum(vco[name])), TARGET_HZ)[0])
                 for name in vco if name != "ring_lowpass" or ring.lowpass}
        isf_kvco = jitter.kvco_from_sensitivity(kicked.sensitivity, cycle.phases, held.slopes, TARGET_HZ, STAGES)
        r2_ratio = jitter_runs.r2_noise_ratio(pumped, point.loop_filter.r2, corner.temp)
    except (sim.SimulationError, measure.MeasurementError, model.ModelError) as error:
        sys.exit(f"jitter bench failed: {error}")

    # lock point
    fitted = "the model's small-signal loop fitted to this bench's ring, filter and pump runs (transistors, schematic)"
    figure("band", point.band, "the calibration's search at VDD/2 (transistors, schematic)")
    figure("lock_vctrl", point.vctrl, fitted)
    figure("kvco_mhz_per_v", point.kvco / 1e6, fitted)
    figure("offset_ps", point.offset * 1e12, fitted)
    figure("pump_gain_ua", point.pump_gain * 1e6, fitted)
    figure("bandwidth_mhz", point.bandwidth / 1e6, fitted)
    figure("margin_deg", point.margin, fitted)
    figure("r2_kohm", point.loop_filter.r2 / 1e3, fitted)

    # ring
    counts = ring.counts()
    note("ring_vco by its nets: " + "; ".join(
        f"{group} {sum(tally.values())} ({', '.join(f'{count} {name}' for name, count in sorted(tally.items())) or 'none'})"
        for group, tally in counts.items()))
    sensitivity = kicked.sensitivity
    kicks = f"{2 * jitter_runs.KICK_PAIRS} kicks of +-{jitter_runs.KICK_CHARGE * 1e15:.0f} fC on stage node 1 (transistors, schematic)"
    figure("ring_mhz", 1e-6 / kicked.period, kicks)
    figure("kick_fit_residual_ps", kicked.residual * 1e12, kicks)
    figure("isf_rms_ps_per_fc", sensitivity.rms() * 1e-3, kicks)
    figure("isf_mean_ps_per_fc", sensitivity.mean() * 1e-3, kicks)
    figure("isf_kvco_ratio", isf_kvco / point.kvco, "the kicks' sensitivity times the held instants' current slopes, over the fitted Kvco")
    figure("chain_kvco_ratio", chain.kvco / point.kvco, "the bias chain's frequency slopes times its gain from vctrl, over the fitted Kvco")
    note("impulse sensitivity (phase, ps/fC): " + ", ".join(
        f"{phase:.3f} {value * 1e-3:+.3f}" for phase, value in zip(sensitivity.phases, sensitivity.values)))
    note("bias chain: " + ", ".join(f"df/dv({node}) {slope / 1e9:+.3f} GHz/V" for node, slope in zip(chain.nodes, chain.slopes))
         + f", ring at {chain.frequency / 1e6:.1f} MHz")
    dropped = [f"{node} at {level:.3f} V" for node, level in chain.levels.items() if node not in chain.nodes]
    if dropped:
        note("stage gates at a logic level, not counted as bias: " + ", ".join(dropped))
    free_run = "the free-running ring with its bias at the lock point, vctrl quiet: " + ESTIMATE
    figure("ring_l1mhz_dbc", l1mhz, free_run)
    try:
        figure("ring_flicker_corner_khz", jitter.flicker_corner(GRID, white, slow) / 1e3, free_run)
    except measure.MeasurementError as error:
        note(f"ring_flicker_corner_khz not printed: {error}")
    for name, value in alone.items():
        note(f"free-running L(1 MHz) from {LABELS[name]} alone: {value:.1f} dBc/Hz")

    # pump duty and R2
    note(f"pump duty: UP {100 * duties[0]:.2f} %, DN {100 * duties[1]:.2f} % of the reference period "
         f"(reset width {point.reset_width * 1e12:.0f} ps, offset {point.offset * 1e12:+.0f} ps)")
    note("hold currents (uA): " + ", ".join(f"{name} {value * 1e6:+.2f}" for name, value in pumped.currents.items()))
    note(f"R2's own noise current at {pumped.frequencies[-1] / 1e6:.0f} MHz, where C1 is a short: {r2_ratio:.3f} times "
         f"4kT/R2 of the fitted {point.loop_filter.r2 / 1e3:.2f} kOhm")

    # integrated jitter and shares
    rms = math.sqrt(variance)
    figure("rms_ps", rms * 1e12, "10 kHz to 25 MHz at 1 GHz, N = 20, " + ESTIMATE)
    for name in CLASSES:
        if name == "ring_lowpass" and not ring.lowpass:
            note(f"share_{name}_pct not printed: {jitter_runs.RING} has no resistor on its nbias input")
            continue
        figure(f"share_{name}_pct", 100 * shares[name], f"share of the integrated variance from {LABELS[name]}, " + ESTIMATE)
    figure("share_ring_pct", 100 * sum(shares[name] for name in ("ring_stage", "ring_chain", "ring_lowpass")),
           "share of the integrated variance, ring stages with the V-to-I, mirrors and low-pass, " + ESTIMATE)
    ranked = sorted(variances.items(), key=lambda item: -item[1])
    for device, value in ranked[:CONTRIBUTORS]:
        note(f"contributor {device} ({LABELS[classes[device]]}): {100 * value / variance:.2f} % of the variance")
    for name in CLASSES[:-1]:
        largest = next(((device, value) for device, value in ranked if classes[device] == name), None)
        if largest:
            note(f"largest in {LABELS[name]}: {largest[0]}, {100 * largest[1] / variance:.3g} % of the variance")
    note(f"closed loop at 1 MHz: ring passes {high[numpy.searchsorted(GRID, 1e6)]:.3f}, "
         f"reference and pump {low[numpy.searchsorted(GRID, 1e6)]:.3f} of their power")

    # plot
    curves = [("total at the output", jitter.phase_noise_dbc(total, TARGET_HZ), "k-"),
              ("free-running ring with its bias", free_dbc, "k--")]
    styles = {"ring_stage": "C0-", "ring_chain": "C1-", "ring_lowpass": "C6-", "bias": "C2-", "pump": "C3-", "r2": "C4-",
              "window": "C5-", "reference": "C7-"}
    for name in CLASSES:
        if name != "ring_lowpass" or ring.lowpass:
            curves.append((LABELS[name], jitter.phase_noise_dbc(numpy.maximum(output[name], 1e-40), TARGET_HZ), styles[name]))
    title = (f"Phase noise at 1 GHz by source at {corner.name}, {rms * 1e12:.1f} ps rms from 10 kHz to 25 MHz\n"
             "estimate from schematic runs and the loop model")
    targets = [folder / "phase_noise.png"] + ([Path(options.plot)] if options.plot else [])
    for path in targets:
        path.parent.mkdir(parents=True, exist_ok=True)
        jitter.plot(path, GRID, curves, title)

    note("ngspice CPU of the runs (s): " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cost.runs))
    figure("cpu_s", cputime.own_seconds(), "the whole bench, ngspice and Python")
    figure("cpu_s_per_ns", cost.seconds / cost.simulated_ns)


if __name__ == "__main__":
    main()
