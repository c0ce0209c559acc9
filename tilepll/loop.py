"""The closed loop at N = 20: band choice, the settling run, and transistor runs started in lock."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import decks, measure, nets, report, sim, waveform
from .decks import REFERENCE_HZ, code_lines, static_line, stepped_line, supply

TARGET_HZ = 1e9
RATIO = 20
COUNT = RATIO // 2  # counter_div setting after div2_tspc
PERIOD = 1 / REFERENCE_HZ

# Inner nodes of the hierarchy that the benches set or probe
RING_KICK = f"xring.{decks.RING_KICK}"
BIAS_NODE = "nbias"


def c1_node(text=None):
    """The filter's C1 plate under pump_filter's instance xpump, as the cells' netlist names it."""
    return f"xpump.{nets.pump_net('xlf.c1', text)}"


@dataclass
class Search:
    band: int
    frequencies: dict = field(default_factory=dict)  # band -> Hz at VDD/2
    analysis_seconds: float = 0.0
    simulated_ns: float = 0.0


def search_band(folder, target=TARGET_HZ):
    """The calibration's choice: a binary search at VDD/2 for the slowest band still at or above the target,
    then one more comparison with its slower neighbour, keeping the nearer of the two."""
    folder = Path(folder)
    middle = decks.vdd() / 2
    found = Search(band=0)

    def frequency(band):
        if band not in found.frequencies:
            tuning = decks.run_tuning(folder, [(band, middle)], name=f"search_band{band:02d}")
            found.frequencies[band] = tuning.frequencies[band, middle]
            found.analysis_seconds += tuning.analysis_seconds
            found.simulated_ns += tuning.simulated_ns
        return found.frequencies[band]

    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit) >= target:
            code |= bit
    if frequency(code) < target:
        found.band = code
        return found
    slower = min(code + 1, 15)
    found.band = min((code, slower), key=lambda band: abs(frequency(band) - target))
    return found


def tuning_curve(folder, band, step=0.1):
    """Oscillator frequency against vctrl for one band, from 0.2 V to VDD - 0.2 V."""
    top = decks.vdd() - 0.2
    vctrls = [round(value, 3) for value in numpy.arange(0.2, top + 1e-9, step)]
    return decks.run_tuning(folder, [(band, vctrl) for vctrl in vctrls], name=f"curve_band{band:02d}")


def lock_voltage(vctrls, frequencies, target=TARGET_HZ):
    """The control voltage at which the band reaches the target, by linear interpolation of a rising curve."""
    vctrls, frequencies = numpy.asarray(vctrls), numpy.asarray(frequencies)
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise measure.MeasurementError("the tuning curve does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasurementError(f"{target / 1e6:.0f} MHz is outside the band's range "
                                       f"{frequencies[0] / 1e6:.0f} to {frequencies[-1] / 1e6:.0f} MHz")
    return float(numpy.interp(target, frequencies, vctrls))


def refine_lock_voltage(folder, band, guess, step=0.02):
    """Two more oscillator runs either side of a first estimate, so that the lock point comes from a
    secant 40 mV wide rather than from the coarse curve."""
    points = [(band, round(guess - step, 5)), (band, round(guess + step, 5))]
    tuning = decks.run_tuning(folder, points, name=f"refine_band{band:02d}")
    vctrls, frequencies = tuning.curve(band)
    slope = (frequencies[1] - frequencies[0]) / (vctrls[1] - vctrls[0])
    if slope <= 0:
        raise measure.MeasurementError("the tuning curve does not rise with vctrl near the lock point")
    return float(vctrls[0] + (TARGET_HZ - frequencies[0]) / slope), slope, tuning


def controls(band, enable, detect, preset):
    """enable, detect and preset are (start, stop, time) or a fixed level."""
    lines = [supply(), code_lines("band", band), code_lines("m", COUNT)]
    for name, setting in (("enable", enable), ("detect", detect), ("preset", preset)):
        lines.append(stepped_line(name, name, *setting) if isinstance(setting, tuple) else static_line(name, name, setting))
    start = preset if not isinstance(preset, tuple) else preset[0]
    if isinstance(preset, tuple):
        lines.append(stepped_line("presetb", "presetb", 1 - preset[0], 1 - preset[1], preset[2]))
    else:
        lines.append(static_line("presetb", "presetb", 1 - start))
    return "\n".join(lines)


def reference(first_edge):
    """The 50 MHz reference through a pad-like driver; with first_edge None it stays low."""
    if first_edge is None:
        return "vref ref_src 0 0\nxref_driver ref_src ref_clk vdd_bench 0 bench_driver"
    return (f"vref ref_src 0 pulse(0 {{vdd}} {first_edge:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})\n"
            "xref_driver ref_src ref_clk vdd_bench 0 bench_driver")


@dataclass
class Run:
    data: dict
    analysis_seconds: float
    simulated_ns: float


def transistor_run(folder, name, band, vctrl, stop, detect_at=None, ref_first=None, strike=None, saves=(), control=None):
    """The whole loop on transistors, started with the filter at vctrl and the detector held until detect_at.

    control(file, vectors), where given, returns the commands that run the transient and write the
    vectors to the file, in place of a plain run; the run may then end before stop.
    """
    vectors = " ".join(["v(ref_clk) v(fb_clk) v(clk_out) v(vctrl) v(up) v(dn) i(vsupply)", *saves])
    body = [
        controls(band, enable=1, detect=(0, 1, detect_at) if detect_at else 0, preset=0),
        reference(ref_first),
        "xpll ref_clk band[3] band[2] band[1] band[0] m[3] m[2] m[1] m[0] enable detect preset presetb "
        "clk_out fb_clk up dn vctrl vdd 0 tile_pll",
        "cload clk_out 0 0.5p",
        strike or "",
        f".ic v(vctrl)={vctrl:.5f} v(xpll.{c1_node()})={vctrl:.5f} v(xpll.{RING_KICK})=0",
        f".nodeset v(xpll.{BIAS_NODE})=0.6",
        # KLU is faster than the default solver at this size; 20 ps keeps 50 steps in a 1 GHz cycle
        f".options method=trap klu {decks.CONVERGENCE}",
        f".save {vectors}",
        f".tran 2p {stop:.6g} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *(control(f"{name}.txt", vectors) if control else ["run", f"wrdata {name}.txt {vectors}"]),
        "rusage",
        ".endc",
    ]
    log, _ = sim.run("\n".join(body), folder, name)
    data = waveform.read_wrdata(Path(folder) / f"{name}.txt")
    return Run(data, sim.cpu_seconds(log), data["time"][-1] * 1e9)


def voltage(data, node):
    column = next((key for key in data if key.lower() == f"v({node})"), None)
    if column is None:
        raise measure.MeasurementError(f"no v({node}) among {sorted(data)}")
    return data[column]


def rising(data, node, level=None):
    if "time" not in data:
        raise measure.MeasurementError(f"no time among {sorted(data)}")
    return measure.crossings(data["time"], voltage(data, node), level or decks.vdd() / 2, "rise")


def edges_with_detector_held(folder, name, band, vctrl):
    """A run with the detector held: the feedback edges that a start in lock aligns to."""
    probe = transistor_run(folder, f"{name}_edges", band, vctrl, 50e-9)
    edges = rising(probe.data, "fb_clk")
    later = edges[edges > 22e-9]
    if len(later) == 0:
        raise measure.MeasurementError("no feedback edge between 22 and 50 ns with the detector held")
    return probe, float(later[0])


def start_in_lock(folder, name, band, vctrl, phase_error, cycles, aligned, strike=None, saves=()):
    """The second run releases the detector 8 ns before the aligned feedback edge, with the reference's
    first edge phase_error ahead of it (positive: the feedback lags)."""
    stop = aligned + cycles * PERIOD + 2e-9
    return transistor_run(Path(folder), name, band, vctrl, stop, detect_at=aligned - 8e-9, ref_first=aligned - phase_error,
                          strike=strike(aligned) if strike else None, saves=saves)


def counts_per_period(out_edges, ref_edges):
    """Output edges in each reference period, counted between instants half an output period away
    from the output edge aligned with each reference edge."""
    output_period = PERIOD / RATIO
    first = out_edges[numpy.argmin(numpy.abs(out_edges - ref_edges[0]))]
    offset = first - ref_edges[0] + output_period / 2
    return measure.count_in_windows(out_edges, ref_edges + offset)


def check_cycles(run, aligned, settled_offset, until=None):
    """Reasons why the ten transistor cycles started in lock fail, and the reference edges used, which
    end before until where it is given.

    Every reference period must hold N output edges, vctrl must move the way the phase error (less the
    settled offset) asks, and the error's step per cycle must turn toward the settled offset, or the error
    must reach the offset within the cycles and end smaller than it began. A small frequency error left at the start only delays that
    turn, so a smaller error after ten cycles is not asked for. A start with no such error pulls the error
    in at once, and by the tenth cycle its step can already be slowing past the offset.
    """
    ref_edges = rising(run.data, "ref_clk")
    ref_edges = ref_edges[ref_edges > aligned - PERIOD / 2]
    if until is not None:
        ref_edges = ref_edges[ref_edges < until]
    if len(ref_edges) < 4:
        raise measure.MeasurementError(f"{len(ref_edges)} reference edges after the start, at least 4 needed")
    counts = counts_per_period(rising(run.data, "clk_out"), ref_edges)
    errors = measure.phase_errors(ref_edges, rising(run.data, "fb_clk")) - settled_offset
    control = numpy.interp(ref_edges, run.data["time"], voltage(run.data, "vctrl"))
    report.note(f"ten-cycle run: phase error less the settled offset, per cycle (ps) {numpy.round(errors * 1e12, 1).tolist()}")
    report.note(f"ten-cycle run: vctrl at each reference edge (V) {numpy.round(control, 4).tolist()}")

    reasons = []
    if numpy.any(counts != RATIO):
        reasons.append(f"output edges per reference period {counts.tolist()}")
    if abs(errors[0]) < 1e-12:
        raise measure.MeasurementError("the run starts with no phase error, so no correction can be judged")
    sense = numpy.sign(errors[0])
    if numpy.sign(control[-1] - control[0]) != sense:
        reasons.append("vctrl moved against the phase error")
    steps = numpy.diff(errors)
    # reaching the offset counts only with the error smaller at the end than at the start
    reached = numpy.any(sense * errors[1:] <= 0) and abs(errors[-1]) < abs(errors[0])
    if not (sense * steps[-1] < sense * steps[0] or reached):
        reasons.append("the phase error's step per cycle did not turn toward the settled offset")
    return reasons, ref_edges


def settling_deck(band_curve, delay, release, stop, phase0, hold=None):
    """Detector, pump, filter and bias on transistors; the oscillator and dividers as fitted equations.
    With hold, the oscillator's phase offset stays at zero until that node rises."""
    vctrls, frequencies = band_curve
    table = ", ".join(f"{vctrl:.4f}, {hertz:.6e}" for vctrl, hertz in zip(vctrls, frequencies))
    rate = f"1e-9 * (pwl(v(vctrl), {table}) - {TARGET_HZ:.6e})"
    if hold:
        rate += f" * (1 + tanh(20 * (v({hold}) / {{vdd}} - 0.5))) / 2"
    lines = [
        supply(),
        static_line("enable", "enable", 1),
        stepped_line("detect", "detect", 0, 1, release),
        stepped_line("preset", "preset", 1, 0, release),
        stepped_line("presetb", "presetb", 0, 1, release),
        reference(PERIOD / 4),
        "xloop ref_clk enable detect preset presetb fb_clk up dn vctrl vdd 0 tile_pll_settling",
        "* oscillator: the phase offset from an ideal 1 GHz clock, in output cycles",
        "cphase dphi 0 1n",
        f"bphase 0 dphi i = {rate}",
        "* dividers: one feedback edge every 20 output cycles, after the dividers' fitted delay",
        f"bdivide fb_raw 0 v = {{vdd}} / 2 * (1 + tanh(40 * sin(2 * pi * ({REFERENCE_HZ:.6e} * (time - {delay:.6e}) "
        f"+ v(dphi) / {RATIO} + {phase0:.6f}))))",
        "rdivide fb_raw fb_clk 1k",
        "cdivide fb_clk 0 10f",
        ".ic v(dphi)=0",
        f".nodeset v(xloop.{BIAS_NODE})=0.6",
        f".options method=trap klu {decks.CONVERGENCE}",
        f".tran 5p {stop:.6g} 0 100p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata settling.txt v(ref_clk) v(fb_clk) v(vctrl) v(dphi) v(up) v(dn)",
        "rusage",
        ".endc",
    ]
    return "\n".join(lines)


@dataclass
class Settling:
    locked: bool
    lock_time: float | None
    reasons: list
    data: dict
    analysis_seconds: float
    simulated_ns: float
    phase_errors: numpy.ndarray
    ref_edges: numpy.ndarray


def settling_run(folder, band_curve, delay, release=200e-9, stop=8e-6, phase_error=5e-9):
    """Started from preset (vctrl at VDD/2) with the feedback lagging the reference by phase_error at release."""
    folder = Path(folder)
    vctrls, frequencies = band_curve
    # the oscillator runs at its VDD/2 frequency through preset, so its phase offset at release is known
    drift = (numpy.interp(decks.vdd() / 2, vctrls, frequencies) - TARGET_HZ) * release
    phase0 = REFERENCE_HZ * (delay - phase_error) - 0.25 - drift / RATIO
    log, _ = sim.run(settling_deck(band_curve, delay, release, stop, phase0), folder, "settling")
    data = waveform.read_wrdata(folder / "settling.txt")
    return judge_settling(data, release, stop, sim.cpu_seconds(log))


def behavioural_edges(data):
    """Output edges of the behavioural oscillator: the instants its phase passes a whole cycle."""
    time, dphi = data["time"], data[next(key for key in data if key.lower() == "v(dphi)")]
    phase = TARGET_HZ * time + dphi
    if numpy.any(numpy.diff(phase) <= 0):
        raise measure.MeasurementError("the oscillator's phase does not advance")
    whole = numpy.arange(numpy.ceil(phase[0]), numpy.floor(phase[-1]) + 1)
    return numpy.interp(whole, phase, time)


def judge_settling(data, release, stop, seconds, out_edges=None):
    """Lock held over the last 1 us: N output edges every reference period, the feedback offset
    within 50 ps peak to peak, and no slip once the error first fell below 1 ns."""
    ref_edges = rising(data, "ref_clk")
    fb_edges = rising(data, "fb_clk")
    ref_edges = ref_edges[ref_edges > release]
    errors = measure.phase_errors(ref_edges, fb_edges)
    if out_edges is None:
        out_edges = behavioural_edges(data)
    reasons = []
    window = ref_edges > stop - 1e-6
    counts = counts_per_period(out_edges, ref_edges[window])
    if numpy.any(counts != RATIO):
        reasons.append(f"output edges per reference period over the last 1 us: {sorted(set(counts.tolist()))}")
    spread = float(numpy.ptp(errors[window]))
    if spread >= 50e-12:
        reasons.append(f"feedback offset moves {spread * 1e12:.0f} ps peak to peak over the last 1 us")
    below = numpy.flatnonzero(numpy.abs(errors) < 1e-9)
    if len(below) == 0:
        reasons.append("the phase error never fell below 1 ns")
        slipped = 0
    else:
        slipped = measure.slips(ref_edges, fb_edges, after=float(ref_edges[below[0]]))
        if slipped:
            reasons.append(f"{slipped} slips after the error first fell below 1 ns")

    # lock time, for a locked loop only
    lock_time = None
    if not reasons:
        final = float(numpy.mean(errors[window]))
        outside = numpy.flatnonzero(numpy.abs(errors - final) >= 50e-12)
        settled = ref_edges[outside[-1] + 1] if len(outside) else ref_edges[0]
        lock_time = float(settled - release)
    return Settling(not reasons, lock_time, reasons, data, seconds, stop * 1e9, errors, ref_edges)


def divider_delay(run):
    """Time from a ring edge to the feedback edge it causes, as the behavioural dividers take it."""
    fb_edges = rising(run.data, "fb_clk")
    out_edges = rising(run.data, "clk_out")
    delays = []
    for edge in fb_edges[fb_edges > 5e-9]:
        before = out_edges[out_edges <= edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise measure.MeasurementError("no feedback edge with an output edge before it")
    return float(numpy.median(delays))
