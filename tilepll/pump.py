"""Detector, pump and filter in open loop at the lock point: static offset and control ripple."""

from pathlib import Path

import numpy

from . import decks, loop, measure, sim, waveform
from .decks import PERIOD, code_lines, static_line, supply

OFFSETS = (-100e-12, 0.0, 100e-12)
CYCLES = 6
RIPPLE_START = 2e-9 + 2 * PERIOD
RIPPLE_CYCLES = 6
FIRST_EDGE = 2e-9
# loop_filter's capacitors; only their ratio sets the zero of the net charge
C1_FARADS = 160e-12
C2_FARADS = 8e-12


def lock_point(folder, band):
    """vctrl where the band runs at 1 GHz, and the oscillator's gain there."""
    vdd = decks.vdd()
    coarse = decks.run_tuning(folder, [(band, vdd * share) for share in (0.25, 1 / 3, 0.5, 2 / 3, 0.75)], name="lock_coarse")
    vctrls, frequencies = coarse.curve(band)
    vctrl = loop.lock_voltage(vctrls, frequencies)
    fine = decks.run_tuning(folder, [(band, vctrl - 0.05), (band, vctrl + 0.05)], name="lock_fine")
    kvco = (fine.frequencies[band, vctrl + 0.05] - fine.frequencies[band, vctrl - 0.05]) / 0.1
    coarse.analysis_seconds += fine.analysis_seconds
    coarse.simulated_ns += fine.simulated_ns
    return vctrl, kvco, coarse


def deck(band, vctrl, delays, cycles, name):
    """Reference and feedback at 50 MHz through pad-like drivers, the feedback delayed by a parameter."""
    stop = FIRST_EDGE + cycles * PERIOD + 1e-9
    lines = [
        supply(),
        static_line("enable_bias", "enable_bias", 1),
        static_line("enable_ring", "enable_ring", 0),
        static_line("detect", "detect", 1),
        static_line("preset", "preset", 0),
        static_line("presetb", "presetb", 1),
        code_lines("band", band),
        f".param delay={delays[0]:.6g}",
        f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
        "xref_driver ref_src ref_clk vdd_bench 0 bench_driver",
        f"vfb fb_src 0 pulse(0 {{vdd}} {{{FIRST_EDGE:.6g}+delay}} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
        "xfb_driver fb_src fb_clk vdd_bench 0 bench_driver",
        "xbias enable_bias nbias vpreset vdd 0 bias_beta",
        "xpfd ref_clk fb_clk detect up upb dn dnb vdd 0 pfd",
        "xpump upb dn preset presetb vpreset vctrl vdd 0 pump_filter",
        "* ring_vco is the filter's load, stopped so that its 1 GHz kick-back does not set the time step",
        "xring vctrl band[3] band[2] band[1] band[0] nbias enable_ring ring_out vdd 0 ring_vco",
        "cw_upb upb 0 6f",
        "cw_dn dn 0 6f",
        "cw_vctrl vctrl 0 5f",
        f".ic v(vctrl)={vctrl:.5f} v({loop.C1_NODE})={vctrl:.5f}",
        ".nodeset v(nbias)=0.6",
        f".options method=trap {decks.CONVERGENCE}",
        f".tran 1p {stop:.6g} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, delay in enumerate(delays):
        lines += [f"alterparam delay={delay:.6g}", "reset", "run",
                  f"wrdata {name}{index}.txt v(vctrl) v({loop.C1_NODE})", "destroy all"]
    lines += ["rusage", ".endc"]
    return "\n".join(lines), stop


def net_charge(data, start, stop):
    """Charge into the filter per reference cycle, as C1 dV1 + C2 dV2 at equal phases of the cycle.
    Only the ratio of the MIM capacitors matters for the zero, so nominal values serve."""
    time = data["time"]
    control = data[next(key for key in data if key.lower() == "v(vctrl)")]
    plate = data[next(key for key in data if key.lower() == f"v({loop.C1_NODE})")]
    at = numpy.array([start, stop])
    moved = C1_FARADS * numpy.diff(numpy.interp(at, time, plate))[0] + C2_FARADS * numpy.diff(numpy.interp(at, time, control))[0]
    return moved / ((stop - start) / PERIOD)


def _charges(folder, band, vctrl, delays, name):
    text, stop = deck(band, vctrl, delays, CYCLES, name)
    log, _ = sim.run(text, folder, name)
    start, end = FIRST_EDGE + 2 * PERIOD - 1e-9, FIRST_EDGE + CYCLES * PERIOD - 1e-9
    charges = [net_charge(waveform.read_wrdata(Path(folder) / f"{name}{index}.txt"), start, end) for index in range(len(delays))]
    return charges, sim.cpu_seconds(log), stop * 1e9 * len(delays)


def _zero(delays, charges):
    slope, intercept = numpy.polyfit(delays, charges, 1)
    if slope <= 0:
        raise measure.MeasurementError("the net charge does not rise as the feedback lags: the pump's sign is wrong")
    return float(-intercept / slope)


def static_offset(folder, band, vctrl):
    """A coarse fit over -100 ... 100 ps, then a second pair of runs 30 ps either side of its zero,
    since the charge is not linear in the delay that far out."""
    charges, seconds, simulated = _charges(folder, band, vctrl, OFFSETS, "offset")
    coarse = _zero(OFFSETS, charges)
    near = (coarse - 30e-12, coarse + 30e-12)
    fine, more_seconds, more_simulated = _charges(folder, band, vctrl, near, "offset_fine")
    return _zero(near, fine), charges + fine, (seconds + more_seconds, simulated + more_simulated)


def locked_ripple(folder, band, vctrl, offset):
    text, stop = deck(band, vctrl, [offset], 2 + RIPPLE_CYCLES + 1, "ripple")
    log, _ = sim.run(text, folder, "ripple")
    data = waveform.read_wrdata(Path(folder) / "ripple0.txt")
    control = data[next(key for key in data if key.lower() == "v(vctrl)")]
    return data["time"], control, (sim.cpu_seconds(log), stop * 1e9)
