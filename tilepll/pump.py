"""Detector, pump and filter in open loop: lock points, static offset, small-signal gain and control ripple."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import decks, fit, loop, measure, model, nets, sim, waveform
from .decks import PERIOD, code_lines, static_line, stepped_line, supply

# Charge runs
OFFSET_SPAN = 1.5e-9
SWEEP_OFFSETS = tuple(float(offset) for offset in numpy.linspace(-OFFSET_SPAN, OFFSET_SPAN, 5))
CLOSE_STEP = 50e-12
CLOSE_ROUNDS = 3
GAIN_STEP = 20e-12
DEAD_ZONE_STEP = 5e-12
# Each charge point is one reference edge and one feedback edge, a point every 15 ns rather than every
# 20 ns. The pulses, the late halves and the drains' return to vctrl end inside 10 ns at ss, and the
# filter holds vctrl within a millivolt, so the points do not disturb each other.
POINT_SPACING = 15e-9
FIRST_EDGE = 3e-9
WINDOW_LEAD = 3e-9
DETECT_AT = 1e-9
# ring_vco's vctrl input in the charge runs, where the stopped ring would only add run time
RING_GATE = "cring_gate vctrl 0 10f"
# The sweep only has to bracket the zero. The close and gain points must resolve the charge of a
# 5 ps step, about 0.15 fC: ngspice's default charge tolerance of 10 fC leaves the small drain and
# delay-chain nodes to chance, which moved the offset at VDD/3 by 90 ps, so the truncation tolerance
# is tightened there. Gear, because trapezoidal steps at times shrink to a few picoseconds for
# several nanoseconds while the drains settle, which costs four times the run time.
SWEEP_OPTIONS = "method=gear reltol=1e-3"
CLOSE_OPTIONS = "method=gear reltol=1e-4 trtol=3"
GAIN_OPTIONS = CLOSE_OPTIONS

# vc_window on vctrl, clocked by ref_clk, with the wire and flop loads that tile_pll gives it. It goes
# after the pump because ngspice draws a sample's mismatch in the order of the instances, so the charge
# runs, which leave it out, see the same pump as the ripple runs.
WINDOW = (
    "xwindow ref_clk vctrl vc_low vc_high vdd 0 vc_window",
    "cw_window_clk ref_clk 0 4f",
    "cw_window_in vctrl 0 3f",
    "cw_vc_low vc_low 0 8f",
    "cw_vc_high vc_high 0 8f",
    "cin_vc_low vc_low 0 2f",
    "cin_vc_high vc_high 0 2f",
)

# A gate within this much of its off rail counts as off
SWITCH_MARGIN = 0.3

# Lock points: the secant spans this much either side of the first estimate
LOCK_SPAN = 0.025
# Run sizing: the ring's usual frequency step from one band code to the next, and d ln f / d vctrl
CODE_STEP = 0.92
LOG_SLOPE = 1.0

# Ripple run at the real reference period. The measured periods start with the first pair of edges,
# since the legs and the delay cells forget a cycle within 10 ns and both filter nodes start at vctrl.
RIPPLE_FIRST_EDGE = 5e-9
RIPPLE_SETTLE = 0
RIPPLE_CYCLES = 2
RIPPLE_START = RIPPLE_FIRST_EDGE - WINDOW_LEAD + RIPPLE_SETTLE * PERIOD
RIPPLE_OPTIONS = "method=gear reltol=1e-4 trtol=3"
# The idle ripple run's steady drain is taken between its start and the first reference edge
QUIET = (0.5e-9, RIPPLE_FIRST_EDGE - 0.5e-9)
# Below this step between the probe and the full ripple run the secant is left to the local slope
CLOSE_RIPPLE = 1e-12


@dataclass
class Cost:
    analysis_seconds: float = 0.0
    simulated_ns: float = 0.0

    def add(self, seconds, nanoseconds):
        self.analysis_seconds += seconds
        self.simulated_ns += nanoseconds


# Filter values and pump_filter's inner nets

def detector_and_pump(detect, reference, feedback, band3=0):
    """bias_beta, pfd and pump_filter as the charge runs join them, with the two clocks through pad-like
    drivers, the ring's vctrl input as a gate load and the wire loads on UP, DN and vctrl."""
    return [
        supply(),
        static_line("enable_bias", "enable_bias", 1),
        detect,
        static_line("preset", "preset", 0),
        static_line("presetb", "presetb", 1),
        static_line("band3", "band3", band3),
        reference,
        "xref_driver ref_src ref_clk vdd_bench 0 bench_driver",
        feedback,
        "xfb_driver fb_src fb_clk vdd_bench 0 bench_driver",
        "xbias enable_bias nbias vpreset vdd 0 bias_beta",
        "xpfd ref_clk fb_clk detect up upb dn dnb vdd 0 pfd",
        "xpump upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter",
        RING_GATE,
        "cw_upb upb 0 6f",
        "cw_dn dn 0 6f",
        "cw_vctrl vctrl 0 5f",
    ]


def filter_deck(name="filter"):
    """The charge runs' circuit held idle, with vctrl held at VDD/2 through a large resistor and 1 A of AC
    into it. vc_window is left off, since its inputs' 2 pF behind 200 kohm would pass for part of C1."""
    return "\n".join([
        *detector_and_pump(static_line("detect", "detect", 0), "vref ref_src 0 0", "vfb fb_src 0 0"),
        f"vhold hold 0 {decks.vdd() / 2:.4f}",
        f"rhold hold vctrl {fit.HOLD_OHMS:g}",
        "iprobe 0 vctrl dc 0 ac 1",
        ".nodeset v(nbias)=0.6",
        f".options {decks.CONVERGENCE}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 10k 30meg",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        f"wrdata {name}.txt zr zi",
        "rusage",
        ".endc",
    ])


def measure_filter(folder, cost, name="filter"):
    """R2, C1 and C2 at the corner, fitted to the impedance at vctrl of the idle charge-run circuit. The
    fitted capacitors hold whatever else sits on their two nets, so C2 dv(vctrl) + C1 dv(c1) counts the
    charge that reached the filter."""
    log, _ = sim.run(filter_deck(name), folder, name)
    cost.add(sim.cpu_seconds(log), 0.0)
    hertz, real, imaginary = fit.read_sweep(Path(folder) / f"{name}.txt", ("frequency", "zr", "zi"))
    found = fit.fit_filter(hertz, real + 1j * imaginary, leak=1 / fit.HOLD_OHMS)
    return model.Filter(found["r2"], found["c1"], found["c2"])


def halves(text=None):
    """Gates of the early and the late switches of each half of the legs, (early, late, early kind, late kind)."""
    names = nets.pump_nets(text)
    return (("upb", f"xpump.{names.net('xvcp.dn_late')}", "p", "n"),
            ("dn", f"xpump.{names.net('xvcp.up_late_b')}", "n", "p"))


HELD_NODES = ("upper", "lower")
HELD_NET = re.compile(r"xvcp_xleg(\d+)_(upper|lower)")


def held_off_nodes(text=None):
    """The floating switch sources of the legs that band3 holds off, found by their names (upper and
    lower) in either form of pump_filter. A run with band3 high starts them at vctrl, near where the
    locked loop keeps them. From the DC point they would sit at the rails, and the first few pulses
    would carry that charge into the filter as if the legs were on."""
    legs = {}
    for name in nets.pump_nets(text).matching(HELD_NET.pattern):
        leg, node = HELD_NET.fullmatch(name.replace(".", "_")).groups()
        legs.setdefault(int(leg), {})[node] = name
    partial = sorted(leg for leg, found in legs.items() if len(found) != len(HELD_NODES))
    if not legs or partial:
        raise measure.MeasurementError(f"found {len(legs)} enable legs, of which {partial or 'none'} lack a "
                                       "floating node")
    return [f"xpump.{legs[leg][node]}" for leg in sorted(legs) for node in HELD_NODES]


# Charge per reference edge against the feedback delay

def clock_source(name, edges, width=3e-9, edge=50e-12):
    points = [(0.0, 0)]
    for time in edges:
        points += [(time, 0), (time + edge, 1), (time + edge + width, 1), (time + 2 * edge + width, 0)]
    return f"v{name} {name}_src 0 pwl(" + " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points) + ")"


def charge_deck(vctrl, offsets, name, options, gates=(), window=False, band3=0, held=(), plate=None):
    """Reference and feedback through pad-like drivers, one pair of edges a point, the feedback edge
    offset by each delay in turn; the detector is released just before the first pair. band3 is held
    through a logic driver, high for the pump of bands 8 to 15, and then the held-off legs' floating
    nodes (held) start at vctrl. The run writes both filter nodes and the gates."""
    plate = plate or loop.c1_node()
    vectors = " ".join(["v(vctrl)", f"v({plate})", *(f"v({gate})" for gate in gates)])
    references = [FIRST_EDGE + index * POINT_SPACING for index in range(len(offsets))]
    stop = references[-1] + POINT_SPACING - WINDOW_LEAD
    lines = [
        *detector_and_pump(stepped_line("detect", "detect", 0, 1, DETECT_AT), clock_source("ref", references),
                           clock_source("fb", [time + offset for time, offset in zip(references, offsets)]), band3),
        *(WINDOW if window else ()),
        initial_line(vctrl, held if band3 else (), plate),
        ".nodeset v(nbias)=0.6",
        f".options klu {options} {decks.CONVERGENCE}",
        f".save {vectors}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 1n",
        f"wrdata {name}.txt {vectors}",
        "rusage",
        ".endc",
    ]
    return "\n".join(lines), references, stop


def initial_line(vctrl, held=(), plate=None):
    """Both filter nodes, and any floating node of a held-off leg, at vctrl."""
    nodes = ("vctrl", plate or loop.c1_node(), *held)
    return " ".join([".ic"] + [f"v({node})={vctrl:.5f}" for node in nodes])


def _column(data, node):
    names = [key for key in data if key.lower() == f"v({node})".lower()]
    if len(names) != 1:
        raise measure.MeasurementError(f"no single waveform of {node}")
    return data[names[0]]


def windows(references, spacing=POINT_SPACING, lead=WINDOW_LEAD):
    """Bounds of the windows of the reference edges, from lead before each edge to spacing - lead after it."""
    references = numpy.asarray(references, dtype=float)
    return numpy.append(references - lead, references[-1] - lead + spacing)


def charges_per_edge(data, references, filter_values, plate, spacing=POINT_SPACING, lead=WINDOW_LEAD):
    """Net charge into the filter in the window of each reference edge, C2 dv(vctrl) + C1 dv(plate)."""
    return measure.filter_charges(data["time"], _column(data, "vctrl"), _column(data, plate), filter_values.c1,
                                  filter_values.c2, windows(references, spacing, lead))


def charges(folder, vctrl, offsets, name, cost, options, filter_values, gates=(), band3=0):
    """Net charge per reference edge at each feedback delay, with the filter started at vctrl, and the
    run's waveforms with the reference edges."""
    netlist = sim.netlist().read_text()
    plate = loop.c1_node(netlist)
    text, references, stop = charge_deck(vctrl, offsets, name, options, gates, band3=band3,
                                         held=held_off_nodes(netlist) if band3 else (), plate=plate)
    log, _ = sim.run(text, folder, name)
    cost.add(sim.cpu_seconds(log), stop * 1e9)
    data = waveform.read_wrdata(Path(folder) / f"{name}.txt")
    return charges_per_edge(data, references, filter_values, plate), data, references


def _zero(delays, charges):
    slope, intercept = numpy.polyfit(delays, charges, 1)
    if slope <= 0:
        raise measure.MeasurementError("the net charge does not rise as the feedback lags: the pump's sign is wrong")
    return float(-intercept / slope)


def bracket_zero(delays, charges):
    """Where the net charge crosses zero, interpolated between the two delays that bracket it. A
    later feedback edge lengthens UP, so the charge must rise with the delay."""
    delays, charges = numpy.asarray(delays, dtype=float), numpy.asarray(charges, dtype=float)
    if delays.size < 2 or delays.size != charges.size or not numpy.all(numpy.isfinite(charges)):
        raise measure.MeasurementError("the charge sweep needs matching, finite delays and charges")
    if numpy.any(numpy.diff(delays) <= 0):
        raise measure.MeasurementError("the delays of the charge sweep do not rise")
    if numpy.any(numpy.diff(charges) <= 0):
        raise measure.MeasurementError("the net charge does not rise as the feedback lags")
    if charges[0] > 0 or charges[-1] < 0:
        raise measure.MeasurementError(f"no zero of the net charge between {delays[0] * 1e12:.0f} and "
                                       f"{delays[-1] * 1e12:.0f} ps")
    return float(numpy.interp(0.0, charges, delays))


def bracket_slope(delays, charges):
    """Slope of the net charge between the two delays that bracket its zero, from a sweep that
    bracket_zero accepts."""
    bracket_zero(delays, charges)
    delays, charges = numpy.asarray(delays, dtype=float), numpy.asarray(charges, dtype=float)
    above = int(numpy.argmax(charges >= 0))
    below = max(above - 1, 0)
    if above == below:
        above += 1
    return float((charges[above] - charges[below]) / (delays[above] - delays[below]))


def quadratic_zero(delays, charges):
    """The zero of the parabola through three points of a rising charge, on its rising side."""
    delays, charges = numpy.asarray(delays, dtype=float), numpy.asarray(charges, dtype=float)
    if delays.shape != (3,) or charges.shape != (3,) or not numpy.all(numpy.isfinite(charges)):
        raise measure.MeasurementError("the close points need three finite delays and charges")
    if numpy.any(numpy.diff(delays) <= 0) or numpy.any(numpy.diff(charges) <= 0):
        raise measure.MeasurementError("the net charge does not rise as the feedback lags")
    centre = delays[1]
    curve, slope, value = numpy.polyfit(delays - centre, charges, 2)
    if abs(curve) * (delays[2] - delays[0]) < 1e-6 * slope:
        return _zero(delays, charges)
    roots = numpy.roots([curve, slope, value])
    rising = [root.real for root in roots if abs(root.imag) < 1e-30 and 2 * curve * root.real + slope > 0]
    if not rising:
        raise measure.MeasurementError("the parabola through the close points has no rising zero")
    return float(centre + min(rising, key=abs))


def static_offset(folder, band, vctrl, filter_values, guess=None):
    """The feedback delay at which the net charge per reference cycle is zero. Without a guess a sweep
    over -1.5 ... +1.5 ns brackets it first; three points 30 ps apart about the estimate then give it
    from a parabola, again about the new estimate while it lies outside them. The charge runs do not
    need the ring, so band only names the runs."""
    cost = Cost()
    tag = f"band{band:02d}_" if band is not None else ""
    name = f"offset_{tag}{vctrl * 1000:.0f}mv"
    found = []
    if guess is None:
        swept, _, _ = charges(folder, vctrl, SWEEP_OFFSETS, f"{name}_sweep", cost, SWEEP_OPTIONS, filter_values)
        found += list(swept)
        guess = bracket_zero(SWEEP_OFFSETS, swept)
    for attempt in range(CLOSE_ROUNDS):
        near = (guess - CLOSE_STEP, guess, guess + CLOSE_STEP)
        close, _, _ = charges(folder, vctrl, near, f"{name}_close{attempt}", cost, CLOSE_OPTIONS, filter_values)
        found += list(close)
        offset = quadratic_zero(near, close)
        if abs(offset - guess) <= CLOSE_STEP:
            return offset, found, (cost.analysis_seconds, cost.simulated_ns)
        guess = offset
    raise measure.MeasurementError(f"the offset at {vctrl:.3f} V still lies outside its close points after {CLOSE_ROUNDS} rounds")


def swept_offset(folder, vctrl, cost, name, filter_values, band3=0):
    """The sweep over -1.5 ... +1.5 ns alone: the zero between the two delays that bracket it and the
    slope there, a first estimate for a ripple run."""
    swept, _, _ = charges(folder, vctrl, SWEEP_OFFSETS, name, cost, SWEEP_OPTIONS, filter_values, band3=band3)
    return bracket_zero(SWEEP_OFFSETS, swept), bracket_slope(SWEEP_OFFSETS, swept)


# Small-signal gain about the static offset

@dataclass
class Gain:
    vctrl: float
    offset: float
    lagging: float     # A, charge per cycle per second of delay, for a feedback edge later than the offset
    leading: float     # A, for an earlier one
    dead_zone_clear: bool
    charges: tuple
    switch_gap: float  # s, least time from the end of a leg's early pulse to the start of its late one


def gains_about(charges, gain_step=GAIN_STEP, dead_zone_step=DEAD_ZONE_STEP):
    """Gains and the dead-zone check from the charges at offset - gain_step, - dead_zone_step,
    + dead_zone_step and + gain_step, where the charge at the offset itself is zero. Either 5 ps step
    must move charge of its own sign, at least half of what the gain on that side predicts, so that a
    step lost in a dead zone cannot pass."""
    charges = numpy.asarray(charges, dtype=float)
    if charges.shape != (4,) or not numpy.all(numpy.isfinite(charges)):
        raise measure.MeasurementError("the gain needs four finite charges about the offset")
    earliest, earlier, later, latest = charges
    lagging = latest / gain_step
    leading = -earliest / gain_step
    clear = bool(later > 0.5 * lagging * dead_zone_step > 0 and -earlier > 0.5 * leading * dead_zone_step > 0)
    return float(lagging), float(leading), clear


def small_signal(folder, vctrl, cost, filter_values):
    """Static offset at vctrl, then the gain for both error signs and the ±5 ps dead-zone check."""
    offset, _, (seconds, nanoseconds) = static_offset(folder, None, vctrl, filter_values)
    cost.add(seconds, nanoseconds)
    steps = (-GAIN_STEP, -DEAD_ZONE_STEP, DEAD_ZONE_STEP, GAIN_STEP)
    gates = sorted({gate for half in halves() for gate in half[:2]})
    found, data, references = charges(folder, vctrl, [offset + step for step in steps], f"gain_{vctrl * 1000:.0f}mv",
                                      cost, GAIN_OPTIONS, filter_values, gates)
    lagging, leading, clear = gains_about(found)
    return Gain(vctrl, offset, lagging, leading, clear, tuple(found), min(switch_gaps(data, references, decks.vdd())))


def step_ratio(charges, middle, gain_step=GAIN_STEP):
    """The gain with band3 high over the gain with band3 low, both at the same vctrl. charges are the
    net charges with band3 high at middle.offset - gain_step and + gain_step, and the band3-low gain is
    the mean of middle's two signs, which is the secant over the same two points."""
    charges = numpy.asarray(charges, dtype=float)
    if charges.shape != (2,) or not numpy.all(numpy.isfinite(charges)):
        raise measure.MeasurementError("the gain step needs two finite charges about the offset")
    reference = (middle.lagging + middle.leading) / 2
    if not reference > 0:
        raise measure.MeasurementError("the pump's gain with every leg on is not positive")
    stepped = (charges[1] - charges[0]) / (2 * gain_step)
    if not stepped > 0:
        raise measure.MeasurementError("the net charge with band3 high does not rise as the feedback lags")
    return float(stepped / reference)


def gain_step(folder, middle, cost, filter_values):
    """One charge run with band3 high at the two gain points of middle (a Gain with band3 low), and
    the ratio of the two gains. A first pair at the offset lets the held-off legs' floating nodes
    settle from vctrl to their periodic level, and only the two after it count."""
    steps = (0.0, -GAIN_STEP, GAIN_STEP)
    found, _, _ = charges(folder, middle.vctrl, [middle.offset + step for step in steps],
                          f"gain_step_{middle.vctrl * 1000:.0f}mv", cost, GAIN_OPTIONS, filter_values, band3=1)
    return step_ratio(found[1:], middle)


def _on_interval(time, gate, kind, vdd, start, stop, margin):
    """First interval inside [start, stop) where a switch of this kind is on, from its gate voltage."""
    inside = (time >= start) & (time < stop)
    level = vdd - margin if kind == "p" else margin
    edge_on, edge_off = ("fall", "rise") if kind == "p" else ("rise", "fall")
    ons = measure.crossings(time[inside], gate[inside], level, edge_on)
    offs = measure.crossings(time[inside], gate[inside], level, edge_off)
    if len(ons) != 1 or len(offs) != 1 or offs[0] <= ons[0]:
        raise measure.MeasurementError(f"no single pulse of a {kind}MOS gate between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return ons[0], offs[0]


def switch_gaps(data, references, vdd, spacing=POINT_SPACING, lead=WINDOW_LEAD, margin=SWITCH_MARGIN, gates=None):
    """For each reference edge, the least time from the end of a leg's early pulse to the start of its
    late one, over both halves of the legs (gates as halves() gives them). A switch counts as on while
    its gate is more than margin away from its off rail; a negative gap means the two switches
    conducted together."""
    time = data["time"]
    gaps = []
    for reference in references:
        start, stop = reference - lead, reference - lead + spacing
        gap = numpy.inf
        for early, late, early_kind, late_kind in gates or halves():
            _, early_end = _on_interval(time, _column(data, early), early_kind, vdd, start, stop, margin)
            late_start, _ = _on_interval(time, _column(data, late), late_kind, vdd, start, stop, margin)
            gap = min(gap, late_start - early_end)
        gaps.append(float(gap))
    return gaps


def gain_ratios(low, middle, high):
    """Each window-edge gain, both signs, over the VDD/2 gain (the mean of its two signs)."""
    reference = (middle.lagging + middle.leading) / 2
    if reference <= 0:
        raise measure.MeasurementError("the pump's gain at VDD/2 is not positive")
    ratios = [gain / reference for edge in (low, high) for gain in (edge.lagging, edge.leading)]
    return min(ratios), max(ratios)


# Lock points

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


def calibration_search(middle, target=loop.TARGET_HZ):
    """The calibration's choice at VDD/2, step by step as loop.search_band makes it: each yield asks
    for a band's frequency, and the band comes back when the search ends."""
    code = 0
    for bit in (8, 4, 2, 1):
        if (yield (code | bit, middle)) >= target:
            code |= bit
    if (yield (code, middle)) < target:
        return code
    slower = min(code + 1, 15)
    found = {}
    for band in (code, slower):
        found[band] = yield (band, middle)
    return min((code, slower), key=lambda band: abs(found[band] - target))


def upper_edge_search(high, target=loop.TARGET_HZ):
    """The slowest band whose frequency at 2VDD/3 still reaches the target."""
    code = 0
    for bit in (8, 4, 2, 1):
        if (yield (code | bit, high)) >= target:
            code |= bit
    if (yield (code, high)) < target:
        raise measure.MeasurementError(f"no band reaches {target / 1e6:.0f} MHz at {high:.3f} V")
    return code


def lower_edge_search(low, target=loop.TARGET_HZ):
    """The fastest band whose frequency at VDD/3 is at most the target."""
    code = 0
    for bit in (8, 4, 2, 1):
        if (yield (code | bit, low)) > target:
            code |= bit
    if (yield (code, low)) > target:
        code += 1
        if code > 15 or (yield (code, low)) > target:
            raise measure.MeasurementError(f"every band runs above {target / 1e6:.0f} MHz at {low:.3f} V")
    return code


def run_searches(searches, measure_points):
    """Advances every search together: each round measures the points that the searches ask for in
    one call of measure_points([(band, vctrl), ...]) -> {(band, vctrl): Hz}, and the answers are kept."""
    known, found, waiting = {}, {}, {}
    for name, search in searches.items():
        waiting[name] = next(search)
    while waiting:
        asked = sorted({point for point in waiting.values() if point not in known})
        if asked:
            known.update(measure_points(asked))
        for name in list(waiting):
            try:
                waiting[name] = searches[name].send(known[waiting[name]])
            except StopIteration as stop:
                found[name] = stop.value
                del waiting[name]
    return found, known


@dataclass
class LockPoint:
    name: str
    band: int
    vctrl: float
    kvco: float


def lock_on_curve(vctrls, frequencies, target=loop.TARGET_HZ):
    """Lock vctrl and oscillator gain from the parabola through three points of a band's curve, whose
    frequencies must span the target."""
    vctrls, frequencies = numpy.asarray(vctrls, dtype=float), numpy.asarray(frequencies, dtype=float)
    if vctrls.shape != (3,) or frequencies.shape != (3,) or not numpy.all(numpy.isfinite(frequencies)):
        raise measure.MeasurementError("a lock point needs the band's frequency at three control voltages")
    if numpy.any(numpy.diff(vctrls) <= 0) or numpy.any(numpy.diff(frequencies) <= 0):
        raise measure.MeasurementError("the tuning curve does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasurementError(f"{target / 1e6:.0f} MHz is outside the band's range "
                                       f"{frequencies[0] / 1e6:.0f} to {frequencies[-1] / 1e6:.0f} MHz")
    curve = numpy.polyfit(vctrls, frequencies, 2)
    slope = numpy.polyder(curve)
    crossings = [root.real for root in numpy.roots(curve - [0, 0, target])
                 if abs(root.imag) < 1e-9 and vctrls[0] <= root.real <= vctrls[-1] and numpy.polyval(slope, root.real) > 0]
    if len(crossings) != 1:
        raise measure.MeasurementError("the band's curve does not cross the target once, rising, in the window")
    return float(crossings[0]), float(numpy.polyval(slope, crossings[0]))


def run_estimate(known, band, vctrl, code_step=CODE_STEP, log_slope=LOG_SLOPE):
    """A frequency that sizes the oscillator run of (band, vctrl) from the points known so far: the
    nearest known band at the same vctrl, moved by the step per code between the two known bands
    nearest it there (or code_step), else the band itself at the nearest known vctrl, moved by
    log_slope in 1/V. None when neither is known. The estimate only sets the run's length and step
    limit, and a run with too few edges runs again three times as long."""
    same_level = sorted((abs(code - band), code) for code, level in known if abs(level - vctrl) < 1e-9)
    if same_level:
        nearest = same_level[0][1]
        step = code_step
        if len(same_level) > 1 and same_level[1][1] != nearest:
            other = same_level[1][1]
            step = (known[other, vctrl] / known[nearest, vctrl]) ** (1 / (other - nearest))
        return known[nearest, vctrl] * step ** (band - nearest)
    same_band = sorted((abs(level - vctrl), level) for code, level in known if code == band)
    if same_band:
        level = same_band[0][1]
        return known[band, level] * numpy.exp(log_slope * (vctrl - level))
    return None


def lock_points(folder, cost, target=loop.TARGET_HZ):
    """The calibration's band at VDD/2 and the bands that put the target near the upper and the lower
    window edge (as the strike bench chooses them), each with its lock vctrl and oscillator gain. A
    parabola through each band's frequencies at VDD/3, VDD/2 and 2VDD/3 gives a first estimate, and
    the secant of two points 25 mV either side of it gives the lock point and the gain."""
    vdd = decks.vdd()
    low, middle, high = vdd / 3, vdd / 2, 2 * vdd / 3
    rounds = iter(range(100))
    seen = {}

    def measure_points(points):
        estimates = {point: run_estimate(seen, *point) for point in points}
        tuning = decks.run_tuning(folder, points, name=f"search{next(rounds)}",
                                  estimates={point: hertz for point, hertz in estimates.items() if hertz})
        cost.add(tuning.analysis_seconds, tuning.simulated_ns)
        seen.update(tuning.frequencies)
        return tuning.frequencies

    bands, known = run_searches({"lower": lower_edge_search(low, target), "middle": calibration_search(middle, target),
                                 "upper": upper_edge_search(high, target)}, measure_points)
    missing = sorted({(band, vctrl) for band in bands.values() for vctrl in (low, middle, high)} - set(known))
    if missing:
        known.update(measure_points(missing))

    estimates = {name: round(lock_on_curve((low, middle, high), [known[band, vctrl] for vctrl in (low, middle, high)],
                                           target)[0], 5) for name, band in bands.items()}
    known.update(measure_points(sorted({(bands[name], round(estimate + side, 5)) for name, estimate in estimates.items()
                                        for side in (-LOCK_SPAN, LOCK_SPAN)})))
    found = []
    for name in ("lower", "middle", "upper"):
        below, above = round(estimates[name] - LOCK_SPAN, 5), round(estimates[name] + LOCK_SPAN, 5)
        slope = (known[bands[name], above] - known[bands[name], below]) / (above - below)
        if slope <= 0:
            raise measure.MeasurementError(f"band {bands[name]} does not rise with vctrl near its lock point")
        found.append(LockPoint(name, bands[name], below + (target - known[bands[name], below]) / slope, slope))
    return found


# Ripple at the real reference period

def band3_of(band):
    """The pump's band3 input for a band code: bit 3, as tile_pll wires it."""
    if not isinstance(band, (int, numpy.integer)) or isinstance(band, bool) or not 0 <= band <= 15:
        raise measure.MeasurementError(f"band {band!r} is not a code from 0 to 15")
    return (int(band) >> 3) & 1


def ripple_deck(band, vctrl, offset, name, window=True, cycles=RIPPLE_CYCLES, held=(), plate=None, detect=True):
    """Reference and feedback at 50 MHz, the feedback delayed by the offset, and vc_window on vctrl.
    The pump's band3 follows the band, so bands 8 to 15 run with two legs held off, whose floating
    nodes (held) then start at vctrl. With detect false the detector stays reset, so the pump is idle."""
    plate = plate or loop.c1_node()
    vectors = f"v(vctrl) v({plate})"
    stop = RIPPLE_START + cycles * PERIOD
    lines = [
        *detector_and_pump(
            stepped_line("detect", "detect", 0, 1, DETECT_AT) if detect else static_line("detect", "detect", 0),
            f"vref ref_src 0 pulse(0 {{vdd}} {RIPPLE_FIRST_EDGE:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})",
            f"vfb fb_src 0 pulse(0 {{vdd}} {RIPPLE_FIRST_EDGE + offset:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} "
            f"{PERIOD:.6g})",
            band3_of(band)),
        *(WINDOW if window else ()),
        initial_line(vctrl, held if band3_of(band) else (), plate),
        ".nodeset v(nbias)=0.6",
        f".options klu {RIPPLE_OPTIONS} {decks.CONVERGENCE}",
        f".save {vectors}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 200p",
        f"wrdata {name}.txt {vectors}",
        "rusage",
        ".endc",
    ]
    return "\n".join(lines), stop


def period_charges(data, filter_values, plate, cycles):
    """The filter's net charge in each measured period of a ripple run."""
    starts = RIPPLE_START + PERIOD * numpy.arange(cycles)
    return charges_per_edge(data, starts + WINDOW_LEAD, filter_values, plate, spacing=PERIOD)


def _ripple_run(folder, band, vctrl, offset, cost, name, window, cycles, detect):
    netlist = sim.netlist().read_text()
    plate = loop.c1_node(netlist)
    held = held_off_nodes(netlist) if band3_of(band) else ()
    text, stop = ripple_deck(band, vctrl, offset, name, window, cycles, held, plate, detect)
    log, _ = sim.run(text, folder, name)
    cost.add(sim.cpu_seconds(log), stop * 1e9)
    return waveform.read_wrdata(Path(folder) / f"{name}.txt"), plate


def idle_ripple(folder, band, vctrl, cost, filter_values, name="ripple_idle", window=True, cycles=RIPPLE_CYCLES):
    """vc_window's draw on the filter in each period of a ripple run, from a run whose detector stays
    reset. The window's input network starts from its DC point and takes some 200 ns to settle, so in
    the first periods it draws a fraction of a femtocoulomb a period from vctrl, which the locked loop
    does not see. The filter's steady drain before the first clock edge (leakage and the simulator's
    shunts, which the charge runs count too) is left in the ripple runs' count."""
    data, plate = _ripple_run(folder, band, vctrl, 0.0, cost, name, window, cycles, detect=False)
    return window_draw(data, filter_values, plate, cycles)


def window_draw(data, filter_values, plate, cycles=RIPPLE_CYCLES):
    """The filter's net charge in each period of an idle ripple run, less its steady drain over QUIET
    carried to a whole period."""
    quiet = measure.filter_charges(data["time"], _column(data, "vctrl"), _column(data, plate), filter_values.c1,
                                   filter_values.c2, QUIET)[0]
    return period_charges(data, filter_values, plate, cycles) - quiet * PERIOD / (QUIET[1] - QUIET[0])


@dataclass
class Ripple:
    time: numpy.ndarray
    control: numpy.ndarray
    charge: float           # net charge per reference period, vc_window's draw taken out, C
    filter_charge: float    # the filter's own net charge per reference period, C


def locked_ripple(folder, band, vctrl, offset, cost, filter_values, idle, name="ripple", window=True,
                  cycles=RIPPLE_CYCLES):
    """vctrl over the measured periods at a feedback delay, and the net charge per period there, less
    vc_window's draw in the same periods (idle, from idle_ripple). The ring is represented by its vctrl
    gate, so the band sets only the pump's band3."""
    idle = numpy.asarray(idle, dtype=float)
    if idle.shape != (RIPPLE_CYCLES,) or not numpy.all(numpy.isfinite(idle)) or cycles > RIPPLE_CYCLES:
        raise measure.MeasurementError(f"the idle run gives {idle.shape} charges for a run of {cycles} periods")
    data, plate = _ripple_run(folder, band, vctrl, offset, cost, name, window, cycles, detect=True)
    filtered = period_charges(data, filter_values, plate, cycles)
    return Ripple(data["time"], _column(data, "vctrl"), float(numpy.mean(filtered - idle[:cycles])),
                  float(numpy.mean(filtered)))


def ripple_zero(run, first, slope, close=CLOSE_RIPPLE):
    """Static offset at a lock point from ripple runs, run(offset, suffix, cycles) -> Ripple. A probe
    of one period at the first estimate gives a net charge, which over slope corrects the estimate,
    and the full run at the corrected offset gives the spur. The zero is the secant of the two runs,
    or the full run's own correction over slope where the probe was closer than `close` to it.
    Returns the zero, the offset of the full run and that run."""
    if not slope > 0:
        raise measure.MeasurementError("the slope that corrects the ripple's offset is not positive")
    probe = run(first, "_probe", 1)
    corrected = first - probe.charge / slope
    full = run(corrected, "", RIPPLE_CYCLES)
    if abs(corrected - first) < close:
        return corrected - full.charge / slope, corrected, full
    return _zero((first, corrected), (probe.charge, full.charge)), corrected, full


def sample_run(environment=None):
    """True in a mismatch sample, where signoff sets SIGNOFF_SEED to the sample's number; a corner
    run has it empty."""
    seed = (os.environ if environment is None else environment).get("SIGNOFF_SEED", "").strip()
    if seed and not seed.isdigit():
        raise measure.MeasurementError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    return bool(seed)
