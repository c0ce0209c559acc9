"""The loop bench's settling run with pll_ctrl acting in ngspice through d_cosim."""

import math
import resource
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from . import decks, loop, measure, sim, waveform
from .decks import REFERENCE_HZ
from .report import figure, note

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "tb" / "pll_ctrl_cosim.sv"
IMAGE = "pll_ctrl_cosim.vvp"

# The wrapper's vectors, most significant bit first, which is the order d_cosim lists them in
SENSED = ("ref_clk", "fb_clk", "up", "dn", "xloop.vc_low", "xloop.vc_high")
CONTROLS = ("preset", "presetb", "enable", "detect")
BAND_BITS = ("band3", "band2", "band1", "band0")
COUNT_BITS = ("m3", "m2", "m1", "m0")
FLAGS = ("locked", "lock_lost", "cal_fail")
RECORDED = BAND_BITS + COUNT_BITS + FLAGS
OUTPUTS = CONTROLS + RECORDED

# pll_ctrl's input loads: the route to the logic and its first flop or clock buffer
INPUT_LOADS = (("ref_clk", "12f"), ("fb_clk", "7f"), ("up", "5f"), ("dn", "5f"))

# The settling run's own element lines, taken from loop.settling_deck so that both runs hold one circuit
OSCILLATOR = ("xloop", "cphase", "bphase", "bdivide", "rdivide", "cdivide")

# The first run ends a few reference periods after the release. The second holds the judged last 1 us
# with 0.7 us to spare after the slowest lock seen (3.3 us at ss).
START_STOP = 1.1e-6
AFTER_RELEASE = 5.0e-6
PHASE_ERROR = 5e-9

RUN = ("the settling run with pll_ctrl in d_cosim (behavioural oscillator and dividers, other blocks "
       "transistors, schematic)")

# A bridge output may sit between 10 % and 90 % of VDD only while it switches.
SWITCHING = 1e-9


def compile_controller(folder, band, count=loop.COUNT):
    """pll_ctrl and its wrapper in Icarus, with the band and M to write. Returns the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(WRAPPER)]
    command = ["iverilog", "-g2012", "-s", "pll_ctrl_cosim", f"-Ppll_ctrl_cosim.BAND={band}",
               f"-Ppll_ctrl_cosim.M={count}", "-o", str(image), *sources]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0 or not image.is_file():
        raise sim.SimulationError(f"iverilog failed on pll_ctrl_cosim:\n{done.stdout}{done.stderr}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def digital_name(node):
    return "d_" + node.split(".")[-1]


def vector(names):
    return "[" + " ".join(names) + "]"


def controller_lines(vdd):
    """pll_ctrl behind threshold bridges, with its outputs as digital nodes d_<name>."""
    return [
        f"asense {vector(SENSED)} {vector(map(digital_name, SENSED))} threshold",
        f".model threshold adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p",
        f"acontroller {vector(map(digital_name, SENSED))} {vector(map(digital_name, OUTPUTS))} controller",
        # the output delay stands for a standard-cell flop's clock-to-output
        f'.model controller d_cosim simulation="ivlng" sim_args=["{IMAGE}"] delay=300p',
    ]


def logic_lines(vdd):
    """pll_ctrl between the analog nodes: real edges and kit-transistor drivers out to the loop's
    controls, and bridges alone on the outputs that are only recorded."""
    return [
        "* pll_ctrl's input loads",
        *(f"cin_{node} {node} 0 {load}" for node, load in INPUT_LOADS),
        "* pll_ctrl",
        *controller_lines(vdd),
        "* loop controls",
        f"acontrol {vector(map(digital_name, CONTROLS))} {vector(f'{name}_src' for name in CONTROLS)} control_edges",
        *(f"xdrive_{name} {name}_src {name} vdd_bench 0 bench_logic" for name in CONTROLS),
        # An unknown control reads low, as in reset, and an unknown recorded bit reads VDD/2, so that the
        # judge refuses it.
        f".model control_edges dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 t_rise=100p t_fall=100p",
        "* recorded outputs",
        f"arecord {vector(map(digital_name, RECORDED))} {vector(RECORDED)} record_edges",
        f".model record_edges dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        "t_rise=100p t_fall=100p",
    ]


def oscillator_lines(band_curve, delay, phase0):
    """The loop instance, oscillator and dividers exactly as the plain settling run writes them."""
    text = loop.settling_deck(band_curve, delay, 0.0, 1e-6, phase0)
    lines = [line for line in text.split("\n") if line.split()[:1] and line.split()[0] in OSCILLATOR]
    names = [line.split()[0] for line in lines]
    if sorted(names) != sorted(OSCILLATOR):
        raise sim.SimulationError(f"the settling deck's loop and oscillator lines changed: found {names}")
    return lines


def saved_vectors():
    nodes = ("ref_clk", "fb_clk", "vctrl", "dphi", "up", "dn", "xloop.vc_low", "xloop.vc_high", *OUTPUTS)
    return " ".join(f"v({node})" for node in nodes)


def cosim_deck(band_curve, delay, stop, phase0, name, max_step=100e-12):
    vdd = decks.vdd()
    middle = vdd / 2
    return "\n".join([
        decks.supply(),
        loop.reference(loop.PERIOD / 4),
        *oscillator_lines(band_curve, delay, phase0),
        *logic_lines(vdd),
        # the loop starts from the preset voltage; before the bias runs, preset pulls toward its open ladder
        f".ic v(dphi)=0 v(vctrl)={middle:.4f} v(xloop.{loop.C1_NODE})={middle:.4f}",
        f".options method=trap klu {decks.CONVERGENCE}",
        f".tran 5p {stop:.6g} 0 {max_step:.3g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt {saved_vectors()}",
        "rusage",
        ".endc",
    ])


@dataclass
class Trace:
    """A bridge output read as logic: its crossings of VDD/2 and its level at the end."""

    rises: numpy.ndarray
    falls: numpy.ndarray
    final: int


def column(data, node):
    key = next((name for name in data if name.lower() == f"v({node})"), None)
    if key is None:
        raise measure.MeasurementError(f"no v({node}) among the saved vectors")
    return data[key]


def logic_trace(time, value, vdd, start=0.0):
    """Crossings of VDD/2 after start, and the final level. A value outside the rails, or between 10 % and
    90 % of VDD for longer than one switching time, is not a logic level and is refused."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if time.size != value.size:
        raise measure.MeasurementError(f"time has {time.size} samples and the value {value.size}")
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise measure.MeasurementError("fewer than two samples after the start")
    if not numpy.all(numpy.isfinite(value)):
        raise measure.MeasurementError("the logic waveform holds NaN or infinity")
    if numpy.any(value < -0.1 * vdd) or numpy.any(value > 1.1 * vdd):
        raise measure.MeasurementError("the logic waveform leaves the rails")

    between = numpy.concatenate(([0], ((value > 0.1 * vdd) & (value < 0.9 * vdd)).astype(int), [0]))
    if between[-2]:
        raise measure.MeasurementError(f"the logic waveform ends at {value[-1]:.3f} V, between levels")
    steps = numpy.diff(between)
    for first, last in zip(numpy.flatnonzero(steps == 1), numpy.flatnonzero(steps == -1)):
        if time[min(last, time.size - 1)] - time[max(first - 1, 0)] > SWITCHING:
            raise measure.MeasurementError(f"the logic waveform stays between levels from {time[first] * 1e6:.4f} us")

    level = vdd / 2
    return Trace(measure.crossings(time, value, level, "rise"), measure.crossings(time, value, level, "fall"),
                 int(value[-1] > level))


def final_code(data, bits, vdd, start=0.0):
    """The code that bridge outputs hold at the end, most significant bit first."""
    code = 0
    for node in bits:
        code = 2 * code + logic_trace(data["time"], column(data, node), vdd, start).final
    return code


@dataclass
class Controller:
    """pll_ctrl's own verdict on the settling run, beside the settling judge's."""

    locked: bool
    reasons: list
    release: float
    locked_rise: float  # after the release; NaN when locked never rose
    band: int
    count: int
    start_error: float
    vc_low: int
    vc_high: int


def release_time(data, vdd):
    """The detector's release: the one rising edge of detect, where preset has fallen and enable is high."""
    trace = logic_trace(data["time"], column(data, "detect"), vdd)
    if trace.rises.size != 1 or trace.falls.size:
        raise measure.MeasurementError(f"detect rose {trace.rises.size} and fell {trace.falls.size} times, "
                                       "not once and never")
    return float(trace.rises[0])


def judge_controller(data, band, count, release, vdd):
    """locked high at the end and never dropped, lock_lost and cal_fail never set after the reset,
    and the band and M that were written driven at the end."""
    reasons = []
    after_reset = 50e-9
    locked = logic_trace(data["time"], column(data, "locked"), vdd, after_reset)
    if locked.rises.size == 0:
        reasons.append("pll_ctrl's locked never rose")
    if locked.falls.size:
        reasons.append(f"pll_ctrl's locked fell at {', '.join(f'{t * 1e6:.3f}' for t in locked.falls)} us")
    if not locked.final:
        reasons.append("pll_ctrl's locked is low at the end")
    for flag in ("lock_lost", "cal_fail"):
        trace = logic_trace(data["time"], column(data, flag), vdd, after_reset)
        if trace.rises.size or trace.final:
            reasons.append(f"pll_ctrl set {flag}")
    driven_band = final_code(data, BAND_BITS, vdd, after_reset)
    if driven_band != band:
        reasons.append(f"pll_ctrl drives band {driven_band}, not the calibrated band {band}")
    driven_count = final_code(data, COUNT_BITS, vdd, after_reset)
    if driven_count != count:
        reasons.append(f"pll_ctrl drives M = {driven_count}, not {count}")

    rise = float(locked.rises[0] - release) if locked.rises.size else math.nan
    if locked.rises.size and rise <= 0:
        reasons.append("pll_ctrl's locked rose before the detector was released")
    ref_edges = loop.rising(data, "ref_clk")
    ref_edges = ref_edges[ref_edges > release]
    start_error = float(measure.phase_errors(ref_edges, loop.rising(data, "fb_clk"))[0])
    window = final_code(data, ("xloop.vc_low",), vdd, after_reset), final_code(data, ("xloop.vc_high",), vdd, after_reset)
    return Controller(not reasons, reasons, release, rise, driven_band, driven_count, start_error, *window)


def start_phase(delay, phase_error, drift, edge):
    """The divider's phase constant that puts the feedback edge phase_error after the reference edge at
    edge, given the oscillator's phase offset there in output cycles."""
    return float(numpy.mod(REFERENCE_HZ * (delay - phase_error - edge) - drift / loop.RATIO, 1.0))


def settling_run(folder, band, band_curve, delay, phase_error=PHASE_ERROR):
    """The settling run from reset with pll_ctrl acting. A first run up to the release gives the
    oscillator's phase at the first reference edge after it, and the second run starts the divider so
    that the feedback lags that edge by phase_error. Returns the settling judge's verdict and the
    controller's."""
    folder = Path(folder)
    vdd = decks.vdd()
    seconds = compile_controller(folder, band)

    # The first run needs only the release and the oscillator's phase, both smooth before the detector
    # acts, so it takes steps of up to 1 ns. That moves the phase by about 10 ps against 100 ps steps.
    log, _ = sim.run(cosim_deck(band_curve, delay, START_STOP, 0.0, "cosim_start", 1e-9), folder, "cosim_start")
    seconds += sim.cpu_seconds(log)
    start = waveform.read_wrdata(folder / "cosim_start.txt")
    release = release_time(start, vdd)
    edges = loop.rising(start, "ref_clk")
    edges = edges[edges > release]
    if edges.size == 0:
        raise measure.MeasurementError(f"no reference edge between the release and {START_STOP * 1e6:.2f} us")
    drift = float(numpy.interp(edges[0], start["time"], column(start, "dphi")))

    stop = math.ceil((release + AFTER_RELEASE) / 100e-9) * 100e-9
    phase0 = start_phase(delay, phase_error, drift, float(edges[0]))
    log, _ = sim.run(cosim_deck(band_curve, delay, stop, phase0, "cosim"), folder, "cosim")
    seconds += sim.cpu_seconds(log)
    data = waveform.read_wrdata(folder / "cosim.txt")
    release = release_time(data, vdd)

    settling = loop.judge_settling(data, release, stop, seconds)
    settling = replace(settling, simulated_ns=(START_STOP + stop) * 1e9)
    return settling, judge_controller(data, band, loop.COUNT, release, vdd)


def report(controller):
    """The controller's figures and reasons, as log lines of the loop bench."""
    for reason in controller.reasons:
        note(f"settling run: {reason}")
    note(f"settling run: pll_ctrl drives band {controller.band} and M = {controller.count}, "
         f"vc_low {controller.vc_low} and vc_high {controller.vc_high} at the end")
    figure("release_us", controller.release * 1e6, RUN)
    figure("start_error_ns", controller.start_error * 1e9, RUN)
    figure("controller_locked", int(controller.locked), RUN)
