"""Phase noise and jitter from impulse sensitivity and device noise, after Hajimiri and Lee, "A General Theory
of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import model, nets
from .measure import MeasurementError

BAND = (10e3, 25e6)

# The 50 MHz reference and its path into the detector, as a stated floor: nothing of it is simulated
REFERENCE_FLOOR_DBC = -150.0

FLICKER = "1overf"

# A bias net that a small current moves further than this is not read as a small-signal slope
LARGEST_BIAS_MOVE = 0.05
_KIT_INSIDE = re.compile(r"^x(0|d\d+|dnw\d+)$")


# Rawfiles

def read_raw(path):
    """{name: array} of an ngspice rawfile written with filetype=ascii, real values only."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if "\nValues:\n" not in text:
        raise MeasurementError(f"{path}: no values section")
    head, body = text.split("\nValues:\n", 1)
    lines = head.split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        if not any(line.startswith("Flags:") and "real" in line for line in lines):
            raise ValueError("not a real-valued plot")
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split("\t")[2] for index in range(count)]
        numbers = numpy.array(body.split(), dtype=float)
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: garbled header or values ({error})") from None
    if points < 1 or numbers.size != points * (count + 1):
        raise MeasurementError(f"{path}: {numbers.size} numbers for {points} points of {count} vectors")
    table = numbers.reshape(points, count + 1)
    # ngspice writes nan for a generator whose power came out a rounding error below zero (a MOS with no
    # current), while the device's total stays finite, so each user checks the vectors it reads
    if numpy.any(table[:, 0] != numpy.arange(points)) or numpy.any(numpy.isinf(table)):
        raise MeasurementError(f"{path}: point numbers out of order, or infinity")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def instance_of(vector):
    """The project's device behind a noise vector: onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8 gives
    xring.xminv_n1, onoise_r.xbias.xr1.x0.rbody gives xbias.xr1."""
    match = re.match(r"^onoise[._][a-z]\.(.+)$", vector)
    if not match:
        raise MeasurementError(f"{vector!r} is not a device's noise vector")
    parts = match[1].split(".")
    if len(parts) > 1:
        parts = parts[:-1]
    while len(parts) > 1 and _KIT_INSIDE.match(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def device_noise(raw):
    """{device: (white, flicker)} power densities from a noise1 rawfile's vectors (ngspice writes them as
    root densities). A device's flicker part is its 1/f generator, and the white part the rest."""
    if "frequency" not in raw or not numpy.all(numpy.isfinite(raw["frequency"])):
        raise MeasurementError("the noise plot has no finite frequency scale")
    vectors = {name: values for name, values in raw.items() if name.startswith("onoise") and name != "onoise_spectrum"}
    flickers = {name[:-len(FLICKER) - 1]: values for name, values in vectors.items()
                if name.endswith(FLICKER) and name[-len(FLICKER) - 1] in "._"}
    totals = {name: values for name, values in vectors.items()
              if not any(prefix in vectors for prefix in _prefixes(name))}
    used = list(totals.items()) + [(f"{name} flicker", flickers[name]) for name in totals if name in flickers]
    for name, values in used:
        if not numpy.all(numpy.isfinite(values)):
            raise MeasurementError(f"{name}: NaN in a device's total or flicker density")
    found = {}
    for name, values in totals.items():
        power = values ** 2
        flicker = flickers[name] ** 2 if name in flickers else numpy.zeros_like(power)
        device = instance_of(name)
        white = numpy.clip(power - flicker, 0.0, None)
        if device in found:
            white, flicker = white + found[device][0], flicker + found[device][1]
        found[device] = (white, flicker)
    if not found:
        raise MeasurementError("the noise plot holds no device")
    return found


def _prefixes(name):
    """Every leading part of a vector name that ends before a '.' or '_'."""
    return [name[:index] for index, letter in enumerate(name) if letter in "._" and index > 0]


def loglog(frequencies, known, values):
    """Values at frequencies from a positive density known at other frequencies, straight in log-log
    between points and continued with the end slopes beyond them."""
    known, values = numpy.log(numpy.asarray(known, dtype=float)), numpy.asarray(values, dtype=float)
    if known.size < 2 or values.shape != known.shape or numpy.any(numpy.diff(known) <= 0):
        raise MeasurementError("a density needs values at two or more rising frequencies")
    logs = numpy.log(numpy.maximum(values, 1e-300))
    at = numpy.log(numpy.asarray(frequencies, dtype=float))
    inside = numpy.interp(at, known, logs)
    first = (logs[1] - logs[0]) / (known[1] - known[0])
    last = (logs[-1] - logs[-2]) / (known[-1] - known[-2])
    found = numpy.where(at < known[0], logs[0] + first * (at - known[0]),
                        numpy.where(at > known[-1], logs[-1] + last * (at - known[-1]), inside))
    return numpy.exp(found)


# Ring devices by their nets

@dataclass
class RingDevices:
    """The devices inside the ring's cell, by path below its instance (xminv_n1, xstage1.xminv), in three
    groups: the stages, the chain that sets their current, and the chain's resistors on the bias input.
    bias_nets are the nets outside the stages that gate a stage device (the starving devices' bias)."""

    stage: frozenset
    chain: frozenset
    lowpass: frozenset
    bias_nets: tuple
    kinds: dict

    def counts(self):
        """{group: {kind: count}} for stage, chain and lowpass."""
        found = {}
        for group in ("stage", "chain", "lowpass"):
            tally = {}
            for device in getattr(self, group):
                tally[self.kinds[device]] = tally.get(self.kinds[device], 0) + 1
            found[group] = tally
        return found


def _leaf(instance, nodes, cell):
    """(kind, terminals, gate) of a device: the channel's drain and source for a MOS, else both ends."""
    if cell is None:
        kind = {"r": "resistor", "c": "capacitor", "d": "diode", "m": "mos"}.get(instance[0])
    elif "fet" in cell:
        kind = "mos"
    elif "__res" in cell:
        kind = "resistor"
    elif "__cap" in cell:
        kind = "capacitor"
    elif "diode" in cell:
        kind = "diode"
    else:
        kind = None
    if kind is None:
        raise MeasurementError(f"{instance} ({cell or 'primitive'}) is no device that the ring's groups know")
    if kind == "mos":
        if len(nodes) != 4:
            raise MeasurementError(f"{instance} has {len(nodes)} nodes, not the four of a MOS")
        return kind, (nodes[0], nodes[2]), nodes[1]
    if len(nodes) < 2:
        raise MeasurementError(f"{instance} has fewer than two nodes")
    return kind, (nodes[0], nodes[1]), None


def _flatten(cells, name, prefix, mapping, above):
    """[(path, kind, terminals, gate)] of every device below a cell, nets named as ngspice names them."""
    if name in above:
        raise MeasurementError(f"{name} holds itself")
    found = []
    for card in cells[name].cards:
        if card.startswith("."):
            continue
        instance, nodes, cell = nets.element(card)
        nodes = [node if node == "0" else mapping.get(node, prefix + node) for node in nodes]
        if cell in cells:
            ports = cells[cell].ports
            if len(nodes) != len(ports):
                raise MeasurementError(f"{instance} in {name} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
            found += _flatten(cells, cell, f"{prefix}{instance}.", dict(zip(ports, nodes)), above + (name,))
        else:
            found.append((prefix + instance, *_leaf(instance, nodes, cell)))
    return found


def ring_devices(text, cell, stage_nodes, supplies, bias_input):
    """The ring's devices grouped by its nets alone, so that no device name matters.

    The stages' nets grow from the stage nodes through every channel and two-terminal device that touches
    them, and through the channel of every MOS that one of them gates (taps and loads), never across a
    supply. A device with a terminal or gate on those nets belongs to the stages, and every other device
    to the chain. The chain's resistors reached from bias_input through resistors alone form the low-pass.
    supplies and bias_input are ports of the cell."""
    cells = nets.subcircuits(text)
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    ports = cells[cell].ports
    if not set(supplies) <= set(ports) or bias_input not in ports:
        raise MeasurementError(f"{', '.join(supplies)} and {bias_input} must be ports of {cell}")
    devices = _flatten(cells, cell, "", {port: port for port in ports}, ())
    if not devices:
        raise MeasurementError(f"{cell} holds no devices")
    fixed = set(supplies) | {"0"}
    known = {node for _, _, terminals, gate in devices for node in (*terminals, gate) if node}
    missing = [node for node in stage_nodes if node not in known or node in ports]
    if missing:
        raise MeasurementError(f"stage nodes {', '.join(missing)} are not inner nets of {cell}")

    # stage nets
    signal = set(stage_nodes)
    grown = True
    while grown:
        grown = False
        for _, _, terminals, gate in devices:
            if any(node in signal for node in terminals) or gate in signal:
                new = {node for node in terminals if node not in fixed} - signal
                if new:
                    signal |= new
                    grown = True

    stage, chain, kinds, bias_nets = set(), set(), {}, []
    for path, kind, terminals, gate in devices:
        kinds[path] = kind
        if any(node in signal for node in (*terminals, gate)):
            stage.add(path)
            if gate and gate not in signal and gate not in fixed and gate not in ports and gate not in bias_nets:
                bias_nets.append(gate)
        else:
            chain.add(path)
    if not bias_nets:
        raise MeasurementError(f"no net outside the stages of {cell} gates a stage device")

    # low-pass resistors on the bias input
    reached, lowpass = {bias_input}, set()
    grown = True
    while grown:
        grown = False
        for path, kind, terminals, _ in devices:
            if kind == "resistor" and path in chain and path not in lowpass and any(n in reached for n in terminals):
                lowpass.add(path)
                reached |= {node for node in terminals if node not in fixed}
                grown = True
    return RingDevices(frozenset(stage), frozenset(chain - lowpass), frozenset(lowpass), tuple(bias_nets), kinds)


# Impulse sensitivity from charge kicks

@dataclass
class Kick:
    time: float       # middle of the current pulse
    charge: float     # into the node (C)


def kick_plan(first_rise, period, phases, cycles_apart, charge, start_cycle=1):
    """A kick of +charge and, cycles_apart cycles later, one of -charge at each phase of the node's cycle
    (0 at its rising crossing), one pair after another."""
    kicks = []
    cycle = start_cycle
    for phase in phases:
        for sign in (1, -1):
            kicks.append(Kick(first_rise + (cycle + phase) * period, sign * charge))
            cycle += cycles_apart
    return kicks


def kick_waveform(kicks, width, edge):
    """PWL points (time, current) of trapezoid pulses, each holding its kick's charge."""
    points = [(0.0, 0.0)]
    for kick in kicks:
        level = kick.charge / (width - edge)
        start = kick.time - width / 2
        points += [(start, 0.0), (start + edge, level), (start + width - edge, level), (start + width, 0.0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times[1:], times[2:])):
        raise MeasurementError("kicks overlap")
    return points


def _sorted_edges(name, edges, minimum):
    array = numpy.asarray(edges, dtype=float)
    if array.ndim != 1 or array.size < minimum or not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name}: {array.size} edges, at least {minimum} finite ones needed")
    if numpy.any(numpy.diff(array) <= 0):
        raise MeasurementError(f"{name}: edge times out of order")
    return array


def kick_shifts(rises, falls, node_rises, kicks, settle_cycles, start):
    """Phase in the node's cycle and output time shift (s, positive later) of each kick.

    The output's crossings from start on are fitted with one period, a slow quadratic drift, an offset
    for each edge and cycle parity (the divide-by-2 loads alternate cycles differently) and one offset
    for each stretch between kicks. Crossings within settle_cycles after a kick are left out, so each
    kick's shift is read long after it, against the phase that the stretch before it carried on.
    """
    rises = _sorted_edges("rising output crossings", rises, 4)
    falls = _sorted_edges("falling output crossings", falls, 4)
    node_rises = _sorted_edges("rising node crossings", node_rises, 2)
    times = numpy.array([kick.time for kick in kicks], dtype=float)
    if times.size < 1 or numpy.any(numpy.diff(times) <= 0):
        raise MeasurementError("kicks must be in order")
    rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 2 or times[0] <= rises[0] or times[-1] >= rises[-1]:
        raise MeasurementError("the output's crossings do not surround the kicks")
    guess = float(numpy.median(numpy.diff(rises)))

    # cycles counted edge by edge, a fall belonging to the cycle of the rise before it
    falls = falls[falls > rises[0]]
    edges = numpy.concatenate((rises, falls))
    kinds = numpy.concatenate((numpy.zeros(rises.size, int), numpy.ones(falls.size, int)))
    cycles = numpy.concatenate((numpy.arange(rises.size), numpy.searchsorted(rises, falls) - 1))
    stretch = numpy.searchsorted(times, edges)
    since = edges - numpy.where(stretch > 0, times[numpy.maximum(stretch - 1, 0)], -numpy.inf)
    keep = since > settle_cycles * guess
    edges, kinds, cycles, stretch = edges[keep], kinds[keep], cycles[keep], stretch[keep]
    counts = numpy.bincount(stretch, minlength=times.size + 1)
    if numpy.any(counts < 2):
        raise MeasurementError(f"stretch {int(numpy.argmin(counts))} between kicks keeps {counts.min()} crossings, "
                               "at least 2 needed")

    # least squares: period, drift, edge-and-parity classes, one offset a stretch
    parity = cycles % 2
    classes = [(kinds == kind) & (parity == odd) for kind, odd in ((1, 0), (0, 1), (1, 1))]
    scale = max(float(cycles.max()), 1.0)
    columns = [cycles.astype(float), (cycles / scale) ** 2] + [selected.astype(float) for selected in classes]
    columns += [(stretch == index).astype(float) for index in range(times.size + 1)]
    matrix = numpy.array(columns).T
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, edges, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the crossings do not determine every kick's shift")
    residual = edges - matrix @ solution
    period = float(solution[0])
    offsets = solution[5:]
    shifts = numpy.diff(offsets)

    # phase of each kick from the node's last rising crossing before it
    before = numpy.searchsorted(node_rises, times) - 1
    if numpy.any(before < 0):
        raise MeasurementError("a kick comes before the node's first rising crossing")
    phases = ((times - node_rises[before]) / period) % 1.0
    return phases, shifts, period, float(numpy.sqrt(numpy.mean(residual ** 2)))


@dataclass
class Sensitivity:
    """Output time shift per charge (s/C) injected into one ring node, by phase of the node's cycle."""

    phases: numpy.ndarray
    values: numpy.ndarray

    def __call__(self, phases):
        """A periodic cubic spline through the kicks' points."""
        if not hasattr(self, "_spline"):
            from scipy.interpolate import CubicSpline

            order = numpy.argsort(self.phases % 1.0)
            x, y = self.phases[order] % 1.0, self.values[order]
            if x.size < 4 or numpy.any(numpy.diff(x) <= 0):
                raise MeasurementError("the sensitivity needs four or more distinct phases")
            self._spline = CubicSpline(numpy.append(x, x[0] + 1.0), numpy.append(y, y[0]), bc_type="periodic")
        phases = numpy.asarray(phases, dtype=float)
        start = self._spline.x[0]
        return self._spline((phases - start) % 1.0 + start)

    def mean(self, points=720):
        return float(numpy.mean(self(numpy.arange(points) / points)))

    def rms(self, points=720):
        return float(numpy.sqrt(numpy.mean(self(numpy.arange(points) / points) ** 2)))


def pair_sensitivity(phases, shifts, kicks):
    """The sensitivity from kicks in pairs of opposite charge at one phase. Half the difference of a
    pair's shifts cancels what does not follow the charge's sign: the simulator's own step changes at
    the pulse's corners and the response's even orders."""
    phases, shifts = numpy.asarray(phases, dtype=float), numpy.asarray(shifts, dtype=float)
    if phases.size != len(kicks) or shifts.size != len(kicks) or len(kicks) % 2:
        raise MeasurementError("kicks, phases and shifts must match, in pairs")
    found_phases, values = [], []
    for index in range(0, len(kicks), 2):
        first, second = kicks[index], kicks[index + 1]
        if not (first.charge > 0 > second.charge and math.isclose(first.charge, -second.charge, rel_tol=1e-9)):
            raise MeasurementError(f"kicks {index} and {index + 1} are not a pair of opposite charge")
        gap = (phases[index + 1] - phases[index] + 0.5) % 1.0 - 0.5
        if abs(gap) > 0.05:
            raise MeasurementError(f"the pair at {phases[index]:.3f} landed {gap:+.3f} of a cycle apart")
        found_phases.append((phases[index] + gap / 2) % 1.0)
        values.append((shifts[index] - shifts[index + 1]) / (first.charge - second.charge))
    order = numpy.argsort(found_phases)
    return Sensitivity(numpy.array(found_phases)[order], numpy.array(values)[order])


# Device noise through the sensitivity

def stage_rates(sensitivity, phases, white, flicker):
    """Power density of the output's timing rate (1/Hz) from one node's own devices, each device's noise
    current into the node held at the cycle's instants.

    white[i][device] is a number and flicker[i][device] an array over frequency, both in A^2/Hz at instant
    phases[i], spread evenly over the cycle. A device's white noise adds as the mean of h^2 S over the
    cycle, and its flicker noise, which moves slowly against the cycle, as the square of the mean of
    h sqrt(S). Returns {device: (white rate, flicker rate array)}."""
    phases = numpy.asarray(phases, dtype=float)
    if phases.size < 8 or len(white) != phases.size or len(flicker) != phases.size:
        raise MeasurementError("at least 8 instants of the cycle, each with white and flicker noise, needed")
    steps = numpy.diff(numpy.sort(phases % 1.0))
    if numpy.any(steps <= 0) or max(steps.max(), 1 - numpy.ptp(phases % 1.0)) > 1.5 / phases.size:
        raise MeasurementError("the instants must spread evenly over one cycle")
    weights = sensitivity(phases)
    devices = set(white[0])
    if any(set(row) != devices for row in list(white) + list(flicker)):
        raise MeasurementError("every instant must list the same devices")
    rates = {}
    for device in sorted(devices):
        densities = numpy.array([row[device] for row in white], dtype=float)
        slow = numpy.array([row[device] for row in flicker], dtype=float)
        if numpy.any(densities < 0) or numpy.any(slow < 0):
            raise MeasurementError(f"{device}: negative noise power")
        white_rate = float(numpy.mean(weights ** 2 * densities))
        flicker_rate = numpy.mean(weights[:, None] * numpy.sqrt(slow), axis=0) ** 2
        rates[device] = (white_rate, flicker_rate)
    return rates


def kvco_from_sensitivity(sensitivity, phases, current_slopes, frequency, stages=3):
    """Kvco (Hz/V) that the sensitivity predicts from each instant's node current against vctrl (A/V):
    the stages' currents move the output's time by stages * mean(h dI/dv) a second."""
    phases = numpy.asarray(phases, dtype=float)
    slopes = numpy.asarray(current_slopes, dtype=float)
    if slopes.shape != phases.shape:
        raise MeasurementError("one current slope a phase needed")
    return -stages * frequency * float(numpy.mean(sensitivity(phases) * slopes))


def frequency_sensitivities(base, perturbed):
    """d f / d v for K nodes from runs where a small current moved them: base is (f, v1, ..., vK) and
    perturbed a list of K such runs, one for each node's current. Returns (df/dv1, ..., df/dvK)."""
    base = numpy.asarray(base, dtype=float)
    runs = numpy.asarray(perturbed, dtype=float)
    count = base.size - 1
    if base.ndim != 1 or count < 1 or runs.shape != (count, count + 1):
        raise MeasurementError(f"{count} nodes need {count} perturbed runs of {count + 1} values each")
    if not (numpy.all(numpy.isfinite(base)) and numpy.all(numpy.isfinite(runs))):
        raise MeasurementError("a run's frequency or node level is NaN or infinite")
    moves = runs[:, 1:] - base[1:]
    changes = runs[:, 0] - base[0]
    singular = numpy.linalg.svd(moves, compute_uv=False)
    if singular[0] <= 0 or singular[-1] < 1e-6 * singular[0]:
        raise MeasurementError("the perturbed runs do not move the nodes independently")
    return tuple(float(value) for value in numpy.linalg.solve(moves, changes))


def bias_slopes(names, runs, vdd, margin):
    """d f / d v of the nets that bias the stages, from runs [(f, v1, ..., vK)]: the first as it is and then
    one with a small current into each net in turn. A net within margin * vdd of a rail is a logic level
    and is dropped with its run. Returns (kept names, their slopes, {name: level in the first run})."""
    names = list(names)
    if len(runs) != len(names) + 1 or any(len(run) != len(names) + 1 for run in runs):
        raise MeasurementError(f"{len(names)} nets need {len(names) + 1} runs of {len(names) + 1} values each")
    levels = dict(zip(names, (float(level) for level in runs[0][1:])))
    kept = [index for index, name in enumerate(names) if margin * vdd < levels[name] < (1 - margin) * vdd]
    if not kept:
        raise MeasurementError("every net that gates a stage device sits at a logic level")
    base = (runs[0][0], *(runs[0][1 + index] for index in kept))
    perturbed = [(runs[1 + index][0], *(runs[1 + index][1 + other] for other in kept)) for index in kept]
    for index in kept:
        move = abs(runs[1 + index][1 + index] - runs[0][1 + index])
        if move > LARGEST_BIAS_MOVE:
            raise MeasurementError(f"the current into {names[index]} moved it by {1e3 * move:.0f} mV, too far for a slope")
    return tuple(names[index] for index in kept), frequency_sensitivities(base, perturbed), levels


# Loop shaping

def transfers(frequencies, pump_gain, kvco, ratio, loop_filter):
    """|1 / (1 + L)|^2, which high-passes the oscillator's own timing noise, and |L / (1 + L)|^2, which
    low-passes the reference's and the pump's, with L the model's open loop in seconds of error."""
    s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
    loop = model.open_loop(s, pump_gain, kvco, ratio, loop_filter)
    return numpy.abs(1 / (1 + loop)) ** 2, numpy.abs(loop / (1 + loop)) ** 2


def timing_from_rate(frequencies, rate):
    """Timing error density (s^2/Hz) of an integrated rate density (1/Hz)."""
    return numpy.asarray(rate, dtype=float) / (2 * math.pi * numpy.asarray(frequencies, dtype=float)) ** 2


def timing_from_current(current, period, pump_gain):
    """The detector error (s^2/Hz) that a noise current into vctrl (A^2/Hz) looks like, since the pump's
    mean current is pump_gain times the error over the reference period."""
    return numpy.asarray(current, dtype=float) * (period / pump_gain) ** 2


def timing_from_phase_noise(dbc, carrier):
    """Timing error density (s^2/Hz) of a single-sideband phase noise (dBc/Hz) on a carrier (Hz)."""
    return 2 * 10 ** (numpy.asarray(dbc, dtype=float) / 10) / (2 * math.pi * carrier) ** 2


def phase_noise_dbc(timing, carrier):
    """Single-sideband phase noise (dBc/Hz) of a timing error density (s^2/Hz) on a carrier (Hz)."""
    timing = numpy.asarray(timing, dtype=float)
    if numpy.any(timing <= 0):
        raise MeasurementError("phase noise of a zero or negative density")
    return 10 * numpy.log10((2 * math.pi * carrier) ** 2 * timing / 2)


# Integration

def integrate(frequencies, density, low, high):
    """The integral of a density from low to high, taken as a power law between neighbouring points, which
    is exact for white and 1/f^n densities."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or density.shape != frequencies.shape:
        raise MeasurementError("a density needs one value at each of at least two frequencies")
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(density))):
        raise MeasurementError("the density holds NaN or infinity")
    if numpy.any(numpy.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasurementError("frequencies must be positive and rise")
    if numpy.any(density <= 0):
        raise MeasurementError("the density must be positive")
    if not (frequencies[0] <= low < high <= frequencies[-1] * (1 + 1e-12)):
        raise MeasurementError(f"{low:g} to {high:g} Hz is not inside the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    edges = numpy.concatenate(([low], frequencies[(frequencies > low) & (frequencies < high)], [high]))
    values = numpy.exp(numpy.interp(numpy.log(edges), numpy.log(frequencies), numpy.log(density)))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, timing, band=BAND):
    """Integrated rms timing error (s) over the band."""
    return math.sqrt(integrate(frequencies, timing, *band))


def flicker_corner(frequencies, white, flicker):
    """Where the flicker part of a density falls to its white part, by a log-log crossing."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    white, flicker = numpy.asarray(white, dtype=float), numpy.asarray(flicker, dtype=float)
    if numpy.any(white <= 0) or numpy.any(flicker <= 0):
        raise MeasurementError("the white and flicker parts must be positive")
    excess = numpy.log(flicker / white)
    below = numpy.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if below.size != 1 or numpy.any(excess[below[0] + 1:] > 0):
        raise MeasurementError("the flicker part does not cross the white part once inside the grid")
    index = below[0]
    share = excess[index] / (excess[index] - excess[index + 1])
    return float(math.exp(math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index])))


# Plot

def plot(path, frequencies, curves, title):
    """Phase noise by source (dBc/Hz at the output) against offset, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(9.5, 4.8))
    for label, values, style in curves:
        axes.semilogx(frequencies, values, style, label=label, linewidth=1.4)
    for edge in BAND:
        axes.axvline(edge, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.set_ylim(-180, -40)
    axes.set_xlabel("offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
