"""The loop bench's settling run with pll_ctrl acting in ngspice through d_cosim."""

import math
import resource
import subprocess
import sys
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

# The run is checked every CHECK_INTERVAL from FIRST_CHECK on and ends once pll_ctrl's locked is high
# and the phase error has moved less than STOP_SPREAD, half the judge's 50 ps, over the judged last 1 us.
# A loop that never gets there runs until LAST_STOP, 5 us after the release.
FIRST_CHECK = 2.4e-6
CHECK_INTERVAL = 0.2e-6
LAST_STOP = 6.1e-6
WINDOW = 1e-6
STOP_SPREAD = 25e-12
PHASE_ERROR = 5e-9

# Steps of up to 500 ps between the detector's edges; the edges themselves take the usual steps
MAX_STEP = 500e-12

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
    """The loop instance, oscillator and dividers as the plain settling run writes them, with the
    oscillator's phase held until phase_start rises."""
    text = loop.settling_deck(band_curve, delay, 0.0, 1e-6, phase0, hold="phase_start")
    lines = [line for line in text.split("\n") if line.split()[:1] and line.split()[0] in OSCILLATOR]
    names = [line.split()[0] for line in lines]
    if sorted(names) != sorted(OSCILLATOR):
        raise sim.SimulationError(f"the settling deck's loop and oscillator lines changed: found {names}")
    return lines


def saved_vectors():
    nodes = ("ref_clk", "fb_clk", "vctrl", "dphi", "up", "dn", "xloop.vc_low", "xloop.vc_high", "phase_start", *OUTPUTS)
    return " ".join(f"v({node})" for node in nodes)


def start_lines(vdd):
    """phase_start, which rises at the first rising edge of ref_clk that finds pll_ctrl's detect high."""
    return [
        "astart d_detect d_ref_clk null null d_phase_start null start_flop",
        ".model start_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p",
        "aphase_start [d_phase_start] [phase_start] start_edge",
        f".model start_edge dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 t_rise=100p t_fall=100p",
    ]


CHECK_VECTORS = "v(ref_clk) v(fb_clk) v(detect) v(locked)"
PART = "cosim_part.txt"
VERDICT = "cosim_verdict.raw"
PROBLEM = "cosim_check.txt"


def check_commands(vdd, first=FIRST_CHECK, interval=CHECK_INTERVAL, last=LAST_STOP):
    """Control lines that pause the transient at each check and end it once check_run says so. Old
    stop conditions are deleted before the next is set, and the transient is never resumed past its
    end, since a resume there starts it again."""
    count = int(math.floor((last - first) / interval + 1e-6)) + 1
    if first + (count - 1) * interval >= last:
        count -= 1
    check = (f"shell PYTHONPATH={ROOT} {sys.executable} -m tilepll.cosim {PART} {VERDICT} {PROBLEM} {vdd:.4f}")
    return [
        f"let next = {first:.6e}",
        "stop when time > $&next",
        "run",
        "let checks = 1",
        f"while checks <= {count}",
        "delete all",
        f"shell rm -f {VERDICT}",
        f"wrdata {PART} {CHECK_VECTORS}",
        check,
        f"load {VERDICT}",
        "if verdict > 0.5",
        "set finished",
        "end",
        "setplot tran1",
        "if $?finished",
        "break",
        "end",
        "let checks = checks + 1",
        f"if checks <= {count}",
        f"let next = next + {interval:.6e}",
        "stop when time > $&next",
        "end",
        "resume",
        "end",
    ]


def cosim_deck(band_curve, delay, stop, phase0, name, max_step=MAX_STEP, checked=False):
    vdd = decks.vdd()
    middle = vdd / 2
    return "\n".join([
        decks.supply(),
        loop.reference(loop.PERIOD / 4),
        *oscillator_lines(band_curve, delay, phase0),
        *logic_lines(vdd),
        "* the oscillator's phase starts at the first reference edge after the release",
        *start_lines(vdd),
        # the loop starts from the preset voltage; before the bias runs, preset pulls toward its open ladder
        f".ic v(dphi)=0 v(vctrl)={middle:.4f} v(xloop.{loop.c1_node()})={middle:.4f}",
        f".options method=trap klu {decks.CONVERGENCE}",
        f".save {saved_vectors()}",
        f".tran 5p {stop:.6g} 0 {max_step:.3g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *(check_commands(vdd, last=stop) if checked else ["run"]),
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


def settled_so_far(data, vdd):
    """True when the run so far may end: pll_ctrl's locked rose after the release and is high, and over
    the last WINDOW the phase error has moved less than STOP_SPREAD peak to peak. Anything not yet
    there gives False, and a garbled waveform raises MeasurementError."""
    if "time" not in data:
        raise measure.MeasurementError("no time among the saved vectors")
    time = numpy.asarray(data["time"], dtype=float)
    detect, locked = column(data, "detect"), column(data, "locked")
    for name, values in (("time", time), ("detect", detect), ("locked", locked), ("ref_clk", column(data, "ref_clk")),
                         ("fb_clk", column(data, "fb_clk"))):
        if len(values) != len(time) or len(values) < 2 or not numpy.all(numpy.isfinite(values)):
            raise measure.MeasurementError(f"{name} is not a whole waveform of finite samples")
    now = float(time[-1])
    releases = measure.crossings(time, detect, vdd / 2, "rise")
    if releases.size == 0 or now - releases[0] < WINDOW:
        return False
    if locked[-1] < vdd / 2 or measure.crossings(time, locked, vdd / 2, "rise").size == 0:
        return False
    ref_edges = loop.rising(data, "ref_clk")
    ref_edges = ref_edges[(ref_edges > releases[0]) & (ref_edges > now - WINDOW)]
    fb_edges = loop.rising(data, "fb_clk")
    if ref_edges.size < round(WINDOW / loop.PERIOD) - 1 or fb_edges.size == 0:
        return False
    return bool(numpy.ptp(measure.phase_errors(ref_edges, fb_edges)) < STOP_SPREAD)


def check_run(part, verdict, problem, vdd):
    """Writes verdict (an ngspice raw file): 1 to end the run, 0 to go on. A waveform that cannot be
    read ends the run too, with the reason in the problem file, and the bench then fails."""
    try:
        action = int(settled_so_far(waveform.read_wrdata(part), float(vdd)))
        print(f"cosim check: {'ends the run' if action else 'goes on'}", flush=True)
    except Exception as error:  # noqa: BLE001, any failure to judge must end the run and fail the bench
        Path(problem).write_text(f"{error}\n")
        print(f"cosim check cannot judge the run: {error}", flush=True)
        action = 1
    Path(verdict).write_text("Title: cosim check\nDate: none\nPlotname: verdict\nFlags: real\nNo. Variables: 1\n"
                             f"No. Points: 1\nVariables:\n\t0\tverdict\tnotype\nValues:\n 0\t{action}\n")


def settling_run(folder, band, band_curve, delay, phase_error=PHASE_ERROR):
    """The settling run from reset with pll_ctrl acting, in one transient. The oscillator's phase is held
    until the first reference edge after the release, so the divider's phase constant puts the feedback
    phase_error behind it, and the run ends once the loop is judged settled. Returns the settling judge's
    verdict and the controller's."""
    folder = Path(folder)
    vdd = decks.vdd()
    seconds = compile_controller(folder, band)
    (folder / PROBLEM).unlink(missing_ok=True)

    phase0 = start_phase(delay, phase_error, 0.0, loop.PERIOD / 4)
    log, _ = sim.run(cosim_deck(band_curve, delay, LAST_STOP, phase0, "cosim", MAX_STEP, checked=True), folder, "cosim")
    seconds += sim.cpu_seconds(log)
    if (folder / PROBLEM).exists():
        raise measure.MeasurementError(f"the check inside the settling run could not judge it: "
                                       f"{(folder / PROBLEM).read_text().strip()}")
    data = waveform.read_wrdata(folder / "cosim.txt")
    release = release_time(data, vdd)
    stop = float(data["time"][-1])

    settling = loop.judge_settling(data, release, stop, seconds)
    settling = replace(settling, simulated_ns=stop * 1e9)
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


if __name__ == "__main__":
    check_run(*sys.argv[1:5])
