"""Simulations of the jitter bench."""

import re
import types
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy

from . import decks, fit, jitter, loop, measure, model, nets, sim, waveform
from .decks import code_lines, static_line, supply

RATIO = loop.RATIO
BOLTZMANN = 1.380649e-23
TARGET_HZ = loop.TARGET_HZ

# Ring runs at 200 steps a cycle of 1 GHz
STEP_LIMIT = 5e-12
# the ring's bias and start settle within about 5 ns; crossings before this are not used
SETTLED = 7e-9
PRE_RUN = 14e-9

# Kicks: 24 pairs of +-2 fC (about 1 % of a stage node's charge swing) five cycles apart, read from two
# cycles after each kick. An odd spacing alternates the divide-by-2's cycle parity from kick to kick.
KICK_PAIRS = 24
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
CYCLES_APART = 5
SETTLE_CYCLES = 2.0

# Held instants of the cycle and the noise analyses' grids
INSTANTS = 48
WHITE_HZ = 1e6
HELD_SWEEP = "dec 2 1k 100meg"
CHAIN_SWEEP = "dec 4 100 1g"
PUMP_SWEEP = "dec 4 100 1g"

# Currents that move the starving devices' bias nodes by a few millivolts
CHAIN_CURRENT = 3e-6
# a gate net within this share of VDD from a rail is a logic level, not a bias
RAIL_MARGIN = 0.05

# ring_vco as the decks place it: its ports in the instance's order, and its stage nodes
RING = "ring_vco"
RING_PINS = ("vctrl", "band[3]", "band[2]", "band[1]", "band[0]", "nbias", "enable", "ring_out", "vdd", "vss")
STAGE_NODES = ("s1", "s2", "s3")

BENCH = re.compile(r"^(xdrive_|v|h|e|i)")

# pump table rows either side of the first lock estimate
PUMP_ROWS = 0.06


@dataclass
class Cost:
    seconds: float = 0.0
    simulated_ns: float = 0.0
    runs: list = field(default_factory=list)

    def add(self, name, seconds, simulated_ns=0.0):
        self.seconds += seconds
        self.simulated_ns += simulated_ns
        self.runs.append((name, seconds))


# Lock point

@dataclass
class LockPoint:
    band: int
    vctrl: float
    kvco: float
    offset: float
    pump_gain: float
    bandwidth: float
    margin: float
    loop_filter: model.Filter
    reset_width: float
    curve: dict


def lock_point(folder, cost, temperature):
    """The calibration's band for 1 GHz, its curve near the lock point, and the small-signal loop there from
    the model's filter and pump fits (two pump rows 60 mV either side)."""
    folder = Path(folder)
    vdd = decks.vdd()
    search = loop.search_band(folder)
    cost.add("band search", search.analysis_seconds, search.simulated_ns)
    band = search.band
    levels = (vdd / 3, vdd / 2, 2 * vdd / 3)
    middle = search.frequencies[band]
    ends = decks.run_tuning(folder, [(band, levels[0]), (band, levels[2])], name="curve",
                            estimates={(band, levels[0]): 0.7 * middle, (band, levels[2]): 1.3 * middle})
    cost.add("curve", ends.analysis_seconds, ends.simulated_ns)
    frequencies = (ends.frequencies[band, levels[0]], middle, ends.frequencies[band, levels[2]])
    guess, _ = decks.lock_level(levels, frequencies, TARGET_HZ)
    _, _, refined = loop.refine_lock_voltage(folder, band, guess)
    cost.add("secant", refined.analysis_seconds, refined.simulated_ns)

    curve = {levels[0]: frequencies[0], levels[1]: middle, levels[2]: frequencies[2]}
    curve.update({vctrl: hertz for (code, vctrl), hertz in refined.frequencies.items() if code == band})
    vctrls = sorted(curve)
    ring = model.Ring([temperature], levels[1], {band: [middle]}, [{band: (vctrls, [curve[v] for v in vctrls])}],
                      complete=False)

    base = sim.header()
    loop_filter = fit.measure_filter(folder, base, cost)
    table, reset_width = fit.measure_pump(folder, loop_filter, base, cost,
                                          [guess - PUMP_ROWS, guess + PUMP_ROWS], fit.FIT_ERRORS_PS)
    parameters = types.SimpleNamespace(
        ring=ring,
        pump=model.Pump(table["vctrl"], table["error"], table["charge"]),
        filter=model.Filter(loop_filter["r2"], loop_filter["c1"], loop_filter["c2"]),
        legs=fit.PUMP_LEGS, slow_legs=fit.SLOW_BAND_LEGS)
    # small_signal reads the ring, the pump, the filter and the pump's share in the band
    parameters.pump_share = types.MethodType(model.Parameters.pump_share, parameters)
    found = model.small_signal(parameters, RATIO, band, TARGET_HZ, temperature)
    if found is None:
        raise measure.MeasurementError(f"band {band} does not reach 1 GHz on its fitted curve")
    vctrl, kvco, offset, gain, bandwidth, margin = found
    return LockPoint(band, vctrl, kvco, offset, gain, bandwidth, margin, parameters.filter, reset_width, curve)


# Ring: kicks and held instants

def _ring_run(folder, name, band, vctrl, stop, extra=(), vectors="v(xring.s1) v(xring.s2) v(xring.s3) v(ring_out)"):
    lines = decks.ring_lines(band, vctrl)
    control = lines.index(".control")
    lines[control:control] = list(extra)
    lines += [f"tran 1p {stop:.6e} 0 {STEP_LIMIT:.3e}", f"wrdata {name}.txt {vectors}", "rusage", ".endc"]
    log, _ = sim.run("\n".join(lines), folder, name)
    return waveform.read_wrdata(Path(folder) / f"{name}.txt"), sim.cpu_seconds(log)


@dataclass
class Cycle:
    period: float
    rise: float                 # a rising crossing of stage node 1, phase 0
    phases: numpy.ndarray       # instants held for the noise runs
    nodes: numpy.ndarray        # stage node voltages at those instants, one row each


def free_cycle(folder, band, vctrl, cost):
    """One settled cycle of the unkicked ring: its period, a rising crossing of node 1, and the three stage
    nodes' voltages at INSTANTS instants spread over the cycle."""
    data, seconds = _ring_run(folder, "free", band, vctrl, PRE_RUN)
    cost.add("free ring", seconds, PRE_RUN * 1e9)
    time, vdd = data["time"], decks.vdd()
    rises = measure.crossings(time, data["v(ring_out)"], vdd / 2, "rise")
    period = measure.period(rises[rises > SETTLED])
    node = measure.crossings(time, data["v(xring.s1)"], vdd / 2, "rise")
    node = node[node < PRE_RUN - 1.2 * period]
    if node.size == 0 or node[-1] < SETTLED:
        raise measure.MeasurementError("no settled rising crossing of stage node 1 in the free run")
    rise = float(node[-1])
    phases = numpy.arange(INSTANTS) / INSTANTS
    nodes = numpy.array([[numpy.interp(rise + phase * period, time, data[f"v(xring.s{stage})"]) for stage in (1, 2, 3)]
                         for phase in phases])
    return Cycle(period, rise, phases, nodes)


@dataclass
class Kicked:
    sensitivity: jitter.Sensitivity
    period: float
    residual: float
    phases: numpy.ndarray
    shifts: numpy.ndarray


def kicked_ring(folder, band, vctrl, cycle, cost):
    """The ring's impulse sensitivity at stage node 1 from KICK_PAIRS pairs of kicks in one transient."""
    phases = (numpy.arange(KICK_PAIRS) + 0.5) / KICK_PAIRS
    kicks = jitter.kick_plan(cycle.rise, cycle.period, phases, CYCLES_APART, KICK_CHARGE)
    points = jitter.kick_waveform(kicks, KICK_WIDTH, KICK_EDGE)
    source = "ikick 0 xring.s1 pwl(" + " ".join(f"{time:.6e} {current:.6e}" for time, current in points) + ")"
    stop = kicks[-1].time + (CYCLES_APART + 1) * cycle.period
    data, seconds = _ring_run(folder, "kicked", band, vctrl, stop, [source], "v(xring.s1) v(ring_out)")
    cost.add("kicked ring", seconds, stop * 1e9)
    time, vdd = data["time"], decks.vdd()
    rises = measure.crossings(time, data["v(ring_out)"], vdd / 2, "rise")
    falls = measure.crossings(time, data["v(ring_out)"], vdd / 2, "fall")
    node = measure.crossings(time, data["v(xring.s1)"], vdd / 2, "rise")
    found, shifts, period, residual = jitter.kick_shifts(rises, falls, node, kicks, SETTLE_CYCLES, SETTLED)
    return Kicked(jitter.pair_sensitivity(found, shifts, kicks), period, residual, found, shifts)


def _ring_circuit(band, vctrl):
    """The ring, its bias and loads as in the oscillator runs, without a start or an analysis."""
    return [
        supply(),
        static_line("enable_bias", "enable_bias", 1),
        static_line("enable", "enable", 1),
        code_lines("band", band),
        f"vvctrl vctrl 0 dc {vctrl:.5f} ac 1",
        "xbias enable_bias nbias vpreset vdd 0 bias_beta",
        "cw_nbias nbias 0 5f",
        "xring vctrl band[3] band[2] band[1] band[0] nbias enable ring_out vdd 0 ring_vco",
        "cw_ring ring_out 0 4f",
        "xdiv2 ring_out div_clk div_clkb vdd 0 div2_tspc",
        "cdiv_load div_clk 0 12f",
        "xbuffer ring_out clk_out vdd 0 clock_buffer",
        "cload clk_out 0 0.5p",
        f".options {decks.CONVERGENCE}",
        ".nodeset v(nbias)=0.6",
    ]


def _holds(nodes):
    return [
        f"vhold1 hold1 0 dc {nodes[0]:.5f}",
        "vsense xring.s1 hold1 dc 0",
        "hsense sense 0 vsense 1",
        f"vhold2 xring.s2 0 dc {nodes[1]:.5f}",
        f"vhold3 xring.s3 0 dc {nodes[2]:.5f}",
    ]


@dataclass
class Held:
    white: list                 # {device: A^2/Hz at WHITE_HZ} a held instant
    flicker: list               # {device: A^2/Hz over frequencies} a held instant
    frequencies: numpy.ndarray
    slopes: numpy.ndarray       # d i(node 1) / d vctrl at each instant (A/V)


def held_instants(folder, band, vctrl, cycle, cost):
    """.noise of the current into stage node 1 with the three stage nodes held at each instant's voltages,
    and the same current's slope against vctrl from an AC point at 1 kHz."""
    folder = Path(folder)
    lines = _ring_circuit(band, vctrl) + _holds(cycle.nodes[0]) + [".control", "set filetype=ascii"]
    for index, nodes in enumerate(cycle.nodes):
        lines += [f"alter vhold{stage} dc = {nodes[stage - 1]:.5f}" for stage in (1, 2, 3)]
        lines += [f"noise v(sense) vvctrl {HELD_SWEEP} 1", f"write held{index}.raw noise1.all", "destroy all",
                  "ac lin 1 1k 1k", f"let slope{index} = real(i(vsense))", f"print slope{index}", "destroy all"]
    lines += ["rusage", ".endc"]
    log, values = sim.run("\n".join(lines), folder, "held")
    cost.add("held instants", sim.cpu_seconds(log))

    white, flicker, slopes, frequencies = [], [], [], None
    for index in range(len(cycle.nodes)):
        raw = jitter.read_raw(folder / f"held{index}.raw")
        frequencies = raw["frequency"]
        devices = jitter.device_noise(raw)
        at = numpy.log(WHITE_HZ)
        white.append({device: float(numpy.exp(numpy.interp(at, numpy.log(frequencies), numpy.log(parts[0] + 1e-300))))
                      for device, parts in devices.items() if kind(device) == "ring_stage"})
        flicker.append({device: parts[1] for device, parts in devices.items() if kind(device) == "ring_stage"})
        if f"slope{index}" not in values:
            raise measure.MeasurementError(f"no current slope at instant {index}")
        slopes.append(values[f"slope{index}"])
    return Held(white, flicker, frequencies, numpy.array(slopes))


R2_MODEL = "res_high_po_1p41"


@lru_cache(maxsize=None)
def flat_r2_devices(text=None):
    """R2's names as noise vectors give them when pump_filter is its flat extraction (an instance x0 shows
    as xpump alone, since the kit's own inner instances are x0 too); none for the schematic."""
    found = nets.pump_nets(text)
    if found.form == "schematic":
        return frozenset()
    body = nets.subcircuits(sim.netlist().read_text() if text is None else text)[nets.CELL].cards
    names = {card.split()[0] for card in body if R2_MODEL in card and not card.startswith(".")}
    if len(names) != 1:
        raise measure.MeasurementError(f"found {len(names)} {R2_MODEL} devices in the flat {nets.CELL}, not one")
    name = names.pop()
    return frozenset({"xpump" if name == "x0" else f"xpump.{name}"})


@lru_cache(maxsize=4)
def ring_groups(text=None):
    """ring_vco's devices in stages, chain and low-pass, from its nets in the netlist that the benches
    simulate (or the given text)."""
    text = sim.netlist().read_text() if text is None else text
    cells = nets.subcircuits(text)
    if RING not in cells:
        raise measure.MeasurementError(f"no subcircuit {RING} in the cells' netlist")
    ports = cells[RING].ports
    if len(ports) != len(RING_PINS):
        raise measure.MeasurementError(f"{RING} has {len(ports)} ports, the decks connect {len(RING_PINS)}")
    pin = dict(zip(RING_PINS, ports))
    return jitter.ring_devices(text, RING, STAGE_NODES, (pin["vdd"], pin["vss"]), pin["nbias"])


def kind(device, ring=None):
    """The source class of a device in the bench's decks: ring_stage, ring_chain, ring_lowpass, bias, pump,
    r2, window or bench (the bench's own drivers and sources, left out)."""
    if BENCH.match(device):
        return "bench"
    if device.startswith(("xdiv2.", "xbuffer.")):
        return "ring_stage"
    if device.startswith("xring."):
        ring = ring_groups() if ring is None else ring
        path = device[len("xring."):]
        for name, group in (("ring_stage", ring.stage), ("ring_lowpass", ring.lowpass), ("ring_chain", ring.chain)):
            if path in group:
                return name
        raise measure.MeasurementError(f"{device} is no device of {RING} in the netlist")
    if device.startswith("xbias."):
        return "bias"
    if device.startswith("xpump.xlf.xr2") or device in flat_r2_devices():
        return "r2"
    if device == "xpump" or device.startswith(("xpump.", "xpfd.")):
        return "pump"
    if device.startswith("xwindow."):
        return "window"
    raise measure.MeasurementError(f"no source class for device {device}")


# Bias chain: frequency against the starving devices' bias nodes, and their noise

@dataclass
class Chain:
    nodes: tuple                # the starving devices' bias nets, as the decks name them
    slopes: tuple               # d f / d v of each node (Hz/V)
    frequency: float
    white: dict                 # {device: (Hz^2/Hz over frequencies)}
    flicker: dict
    frequencies: numpy.ndarray
    kvco: float                 # d f / d vctrl that the slopes and the chain's gain give
    levels: dict                # {gate net: mean level (V)} of every candidate, logic levels included


def _run_mean(data, node, start, stop):
    time, value = data["time"], data[f"v({node})"]
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    return float(numpy.sum((value[1:] + value[:-1]) * numpy.diff(time)) / 2 / (time[-1] - time[0]))


def chain_slopes(folder, band, vctrl, cost, ring=None):
    """The ring's frequency and its slope against each net that biases the stages, from one run as it is
    and one run with a small current into each net in turn. Gate nets that sit at a logic level are
    dropped. Returns (nodes, slopes, frequency, levels)."""
    folder = Path(folder)
    vdd = decks.vdd()
    ring = ring_groups() if ring is None else ring
    candidates = [f"xring.{net}" for net in ring.bias_nets]
    lines = decks.ring_lines(band, vctrl)
    control = lines.index(".control")
    lines[control:control] = [f"ichain{index} 0 {node} dc 0" for index, node in enumerate(candidates)]
    vectors = " ".join(["v(ring_out)"] + [f"v({node})" for node in candidates])
    settings = [None] + list(range(len(candidates)))
    for run, driven in enumerate(settings):
        lines += [f"alter ichain{index} dc = {CHAIN_CURRENT if index == driven else 0:.4e}"
                  for index in range(len(candidates))]
        lines += [f"tran 1p {PRE_RUN:.4e} 0 20p", f"wrdata chain{run}.txt {vectors}", "destroy all"]
    lines += ["rusage", ".endc"]
    log, _ = sim.run("\n".join(lines), folder, "chain")
    cost.add("chain slopes", sim.cpu_seconds(log), len(settings) * PRE_RUN * 1e9)
    runs = []
    for run in range(len(settings)):
        data = waveform.read_wrdata(folder / f"chain{run}.txt")
        rises = measure.crossings(data["time"], data["v(ring_out)"], vdd / 2, "rise")
        rises = rises[rises > SETTLED]
        if rises.size < 5:
            raise measure.MeasurementError(f"chain run {run}: {rises.size} settled rising edges")
        runs.append((measure.frequency(rises), *(_run_mean(data, node, rises[0], rises[-1]) for node in candidates)))
    nodes, slopes, levels = jitter.bias_slopes(candidates, runs, vdd, RAIL_MARGIN)
    return nodes, slopes, runs[0][0], levels


def chain_noise(folder, band, vctrl, cycle, measured, cost):
    """.noise of the ring's frequency through its bias nets, f = sum of slope v(node), with the stage nodes
    held at the cycle's first instant (the chain's bias does not depend on them)."""
    folder = Path(folder)
    nodes, slopes, frequency, levels = measured
    # the output is in MHz, to keep the numbers in ngspice's usual range
    sums = [f"esum{index} sum{index} {f'sum{index - 1}' if index else '0'} {node} 0 {slope / 1e6:.6e}"
            for index, (node, slope) in enumerate(zip(nodes, slopes))]
    output = f"sum{len(nodes) - 1}"
    lines = _ring_circuit(band, vctrl) + _holds(cycle.nodes[0]) + sums + [
        ".control", "set filetype=ascii",
        f"noise v({output}) vvctrl {CHAIN_SWEEP} 1", "write chain.raw noise1.all", "destroy all",
        "ac lin 1 1k 1k", f"let gain = real(v({output}))", "print gain", "rusage", ".endc"]
    log, values = sim.run("\n".join(lines), folder, "chain_noise")
    cost.add("chain noise", sim.cpu_seconds(log))
    if "gain" not in values:
        raise measure.MeasurementError("no chain gain against vctrl")
    raw = jitter.read_raw(folder / "chain.raw")
    white, flicker = {}, {}
    for device, (wide, slow) in jitter.device_noise(raw).items():
        if kind(device) in ("ring_chain", "ring_lowpass", "bias"):
            white[device], flicker[device] = wide * 1e12, slow * 1e12
    return Chain(nodes, slopes, frequency, white, flicker, raw["frequency"], values["gain"] * 1e6, levels)


# Pump and filter: noise current into vctrl

def pump_circuit(band, vctrl):
    """bias_beta, pump_filter and vc_window as tile_pll joins them, UP and DN from logic drivers, and vctrl
    held at the lock point through a current sense."""
    return [
        supply(),
        static_line("enable", "enable", 1),
        static_line("preset", "preset", 0),
        static_line("presetb", "presetb", 1),
        static_line("upb", "upb", 1),
        static_line("dn", "dn", 0),
        static_line("band3", "band3", (band >> 3) & 1),
        static_line("clock", "ref_clk", 0),
        "xbias enable nbias vpreset vdd 0 bias_beta",
        "xpump upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter",
        "xwindow ref_clk vctrl vc_low vc_high vdd 0 vc_window",
        "cw_upb upb 0 6f",
        "cw_dn dn 0 6f",
        "cw_vctrl vctrl 0 5f",
        "cw_vpreset vpreset 0 5f",
        "cw_window_clk ref_clk 0 4f",
        "cw_window_in vctrl 0 3f",
        "cw_vc_low vc_low 0 8f",
        "cw_vc_high vc_high 0 8f",
        "cin_vc_low vc_low 0 2f",
        "cin_vc_high vc_high 0 2f",
        f"vhold hold 0 dc {vctrl:.5f} ac 1",
        "vsense vctrl hold dc 0",
        "hsense sense 0 vsense 1",
        f".options {decks.CONVERGENCE}",
        ".nodeset v(nbias)=0.6",
    ]


PUMP_STATES = (("idle", 1, 0), ("up", 0, 0), ("dn", 1, 1))


@dataclass
class PumpNoise:
    frequencies: numpy.ndarray
    states: dict                # {state: {device: A^2/Hz over frequencies}}
    currents: dict              # {state: DC current out of vctrl's hold (A)}


def pump_noise(folder, band, vctrl, cost):
    """.noise of the current into vctrl held at the lock point, with the detector idle (every switch off),
    with every leg's PMOS switch on (UP, early and late) and with every NMOS switch on (DN)."""
    folder = Path(folder)
    vdd = decks.vdd()
    lines = pump_circuit(band, vctrl) + [".control", "set filetype=ascii"]
    for name, upb, dn in PUMP_STATES:
        lines += [f"alter vupb dc = {upb * vdd:.4f}", f"alter vdn dc = {dn * vdd:.4f}",
                  "op", f"let hold_{name} = i(vsense)", f"print hold_{name}", "destroy all",
                  f"noise v(sense) vhold {PUMP_SWEEP} 1", f"write pump_{name}.raw noise1.all", "destroy all"]
    lines += ["rusage", ".endc"]
    log, values = sim.run("\n".join(lines), folder, "pump_noise")
    cost.add("pump noise", sim.cpu_seconds(log))
    states, currents, frequencies = {}, {}, None
    for name, _, _ in PUMP_STATES:
        raw = jitter.read_raw(folder / f"pump_{name}.raw")
        frequencies = raw["frequency"]
        states[name] = {device: white + flicker for device, (white, flicker) in jitter.device_noise(raw).items()
                        if kind(device) != "bench"}
        if f"hold_{name}" not in values:
            raise measure.MeasurementError(f"no hold current in the pump's {name} state")
        currents[name] = values[f"hold_{name}"]
        r2_source(states[name])
    return PumpNoise(frequencies, states, currents)


def r2_source(devices):
    """The one device of class r2 among a noise run's devices; R2 with no generator of its own fails."""
    found = [device for device in devices if kind(device) == "r2"]
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} noise sources of R2 in the pump's run, not one")
    return found[0]


def r2_noise_ratio(noise, resistance, temperature):
    """R2's own noise current into the held vctrl at the top of the sweep, with the detector idle, over
    4kT/R2. C1 is a short there, so the kit's generator should give about 1."""
    idle = noise.states["idle"]
    density = float(idle[r2_source(idle)][-1])
    return density / (4 * BOLTZMANN * (temperature + 273.15) / resistance)


def pump_average(noise, duty_up, duty_dn):
    """{device: A^2/Hz} averaged over a reference period: the switches of every leg conduct for duty_up
    (PMOS) and duty_dn (NMOS) of it and are off for the rest."""
    idle, up, dn = (noise.states[name] for name in ("idle", "up", "dn"))
    if set(idle) != set(up) or set(idle) != set(dn):
        raise measure.MeasurementError("the pump's states list different devices")
    rest = 1 - duty_up - duty_dn
    if not 0 <= rest <= 1:
        raise measure.MeasurementError(f"duties {duty_up:.3f} and {duty_dn:.3f} do not fit in one period")
    return {device: rest * idle[device] + duty_up * up[device] + duty_dn * dn[device] for device in idle}
