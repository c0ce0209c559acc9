"""Single-event strikes in the locked transistor loop: a pump leg's drain, the control node and the ring's
stage nodes."""

import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

from . import decks, loop, measure, nets, pump, sim, waveform

CHARGE = 500e-15
RISE = 10e-12
FALL = 200e-12
# the waveform is written during the run without breakpoints at its corners, which adds about 1 %
CHARGE_TOLERANCE = 0.02
LEG = 3
STRIKE_CURRENT = "@istrike[current]"
POINTS = 80

OUTPUT_PERIOD = loop.PERIOD / loop.RATIO

# Run plan, in reference periods: the least settling before the fit window, the fit window, the
# latest period for the strike, the checks after it and the longest run after it
SETTLE_PERIODS = 3
FIT_PERIODS = 5
SETTLE_LIMIT = 60
CHECK_PERIODS = 2
LONGEST = 80

# Quiet fit window: its reference-period means of the displacement must stay within QUIET_RAD, and
# their drift carried to the peak (LOOKAHEAD periods while the run cannot know the peak yet) too.
# The peak must stand ABOVE_RIPPLE times above the edge-to-edge spread of the window, which holds
# the control ripple, before its half can be judged.
QUIET_RAD = 0.05
LOOKAHEAD = 10
ABOVE_RIPPLE = 2

# The charge that the strike sends into the filter is counted this long, which ends before the next
# detector pulse for static offsets up to 1.5 ns
LEG_WINDOW = 8e-9

PROBE_STOP = 40e-9
PROBE_REFERENCE = 10e-9
PROBE_FEEDBACK = 22e-9
PROBE_OUTPUT = 12e-9

# Every run of the ring here uses the loop's own step limit, since the ring's frequency in ngspice
# moves by about 0.1 % between step limits of 16 and 20 ps
STEP_LIMIT = 20e-12
RING_START = 3e-9
RING_CYCLES = 16
STRETCH = 4


# An NMOS-drain hit draws charge out of its node toward vss, a PMOS-drain hit drives it in from the
# n-well at vdd
KINDS = ("nmos", "pmos")
# The ring's three stage nodes, which carry its oscillation, under tile_pll's instance xring
RING_NODES = ("s1", "s2", "s3")


# The sweep adds a leg of the other timing group (legs 6 to 11 take DN at once and UP late)
SWEEP_LEG = 9


def pd_node(text=None, leg=LEG):
    """A leg's drain under pump_filter's instance xpump, as the cells' netlist names it."""
    return f"xpump.{nets.pump_net(f'xvcp.xleg{leg}.pd', text)}"


def flipped_level(kind):
    """The level of a node that a hit of this polarity flips: an NMOS-drain hit pulls a high node low."""
    if kind not in KINDS:
        raise measure.MeasurementError(f"a strike is nmos or pmos, got {kind!r}")
    return "high" if kind == "nmos" else "low"


def pump_prefix(leg):
    """Leg LEG's cases are named by their polarity alone, another leg's after the leg too."""
    return "" if leg == LEG else f"leg{leg}_"


def edge_of(kind):
    """NMOS-drain hits run at the lock point near the upper window edge, PMOS-drain hits near the lower
    one: each edge is the worst for that polarity of a pump drain hit."""
    if kind not in KINDS:
        raise measure.MeasurementError(f"a strike is nmos or pmos, got {kind!r}")
    return "upper" if kind == "nmos" else "lower"


@dataclass(frozen=True)
class Case:
    """One strike: its figures' prefix, its row's group (pump, control or ring), its polarity and the
    struck node as the loop's deck names it."""
    name: str
    group: str
    kind: str
    node: str

    @property
    def edge(self):
        return edge_of(self.kind)

    @property
    def label(self):
        """The struck node's own name, without the instances above it."""
        return self.node.rsplit(".", 1)[-1]

    @property
    def timed(self):
        """A ring node's hit lands in the middle of the node's opposite level, so that it flips the node."""
        return self.group == "ring"


def pump_cases(text=None, leg=LEG):
    """The struck leg's drain, both polarities."""
    return [Case(f"{pump_prefix(leg)}{kind}", "pump", kind, f"xpll.{pd_node(text, leg)}") for kind in KINDS]


def control_cases():
    """vctrl carries the drains of the preset switch's two devices, so both polarities reach it."""
    return [Case(f"vctrl_{kind}", "control", kind, "vctrl") for kind in KINDS]


def ring_cases():
    """Each stage node carries its inverter's NMOS and PMOS drains, so both polarities reach it."""
    return [Case(f"{node}_{kind}", "ring", kind, f"xpll.xring.{node}") for node in RING_NODES for kind in KINDS]


def bias_cases():
    """nbias, the input of the ring's bias low-pass, carries bias_beta's NMOS diode and its PMOS mirror's
    drain, so both polarities reach it."""
    return [Case(f"nbias_{kind}", "bias", kind, "xpll.nbias") for kind in KINDS]


# What the sweep strikes, as the prefixes of its cases' names with a label for each node
SWEPT = ((pump_prefix(LEG), f"pump leg {LEG} drain"), (pump_prefix(SWEEP_LEG), f"pump leg {SWEEP_LEG} drain"),
         ("vctrl_", "vctrl"), *((f"{node}_", f"ring node {node}") for node in RING_NODES),
         ("nbias_", "nbias (bias low-pass input)"))


def pulse_points(start):
    """Double exponential Q (exp(-t/fall) - exp(-t/rise)) / (fall - rise), sampled so that its integral is Q."""
    times = numpy.concatenate([numpy.linspace(0, 5 * RISE, 20), numpy.geomspace(5 * RISE + 1e-13, 12 * FALL, POINTS)[1:]])
    current = CHARGE * (numpy.exp(-times / FALL) - numpy.exp(-times / RISE)) / (FALL - RISE)
    current[-1] = 0.0
    return start + times, current


def band_near_edge(tuning, edge, low, high, target=loop.TARGET_HZ):
    """The band whose lock point for the target lies nearest inside the given window edge."""
    if edge not in ("upper", "lower"):
        raise measure.MeasurementError(f"edge must be upper or lower, got {edge!r}")
    bands = sorted({band for band, _ in tuning.frequencies})
    if edge == "upper":
        fitting = [band for band in bands if tuning.frequencies[band, high] >= target]
        choose, key = min, (lambda band: tuning.frequencies[band, high])
    else:
        fitting = [band for band in bands if tuning.frequencies[band, low] <= target]
        choose, key = max, (lambda band: tuning.frequencies[band, low])
    if not fitting:
        raise measure.MeasurementError(f"no band reaches {target / 1e6:.0f} MHz inside the {edge} window edge")
    return choose(fitting, key=key)


# Output phase after the strike

@dataclass
class Quiet:
    """The fit window's output phase: the spread of its edges (rad), the peak-to-peak of its
    reference-period means (rad), their drift (rad per reference period) and the window's centre."""
    ripple: float
    wander: float
    drift: float
    centre: float

    def carried(self, time):
        """The drift carried from the window's centre to the given time, in rad."""
        return abs(self.drift) * (time - self.centre) / loop.PERIOD

    @property
    def settled(self):
        return self.wander <= QUIET_RAD and self.carried(self.centre + LOOKAHEAD * loop.PERIOD) <= QUIET_RAD


def quiet(edges, fit_start, fit_stop, period=OUTPUT_PERIOD):
    """The fit window's output phase, grouped by reference period from fit_start so that the control
    ripple inside each period, which repeats every period, is not taken for wander."""
    edges = numpy.asarray(edges, dtype=float)
    t0, _ = measure.fit_ideal_clock(edges, fit_start, fit_stop, period)
    inside = edges[(edges >= fit_start) & (edges <= fit_stop)]
    displacement = measure.phase_displacement(inside, t0, period)
    groups = ((inside - fit_start) // loop.PERIOD).astype(int)
    whole = numpy.unique(groups)
    if len(whole) < 3:
        raise measure.MeasurementError(f"the fit window spans {len(whole)} reference periods, at least 3 needed")
    means = numpy.array([displacement[groups == group].mean() for group in whole])
    centres = numpy.array([inside[groups == group].mean() for group in whole])
    slope = numpy.polyfit(centres, means, 1)[0]
    return Quiet(float(numpy.ptp(displacement)), float(numpy.ptp(means)), float(slope * loop.PERIOD),
                 float(numpy.mean(centres)))


# An edge whose displacement is under pi lies in its own window of the ideal clock. The run goes on until
# the last edge is back under RETURNED_RAD, so that every pulse lost or added on the way out has been
# counted back as well, with room for the control ripple on the edges.
RETURNED_RAD = numpy.pi / 2


@dataclass
class Response:
    peak: float
    peak_time: float
    error_pulses: int
    quiet: Quiet
    recovered: float | None
    stop: float
    last: float = 0.0

    @property
    def drift_at_peak(self):
        return self.quiet.carried(self.peak_time)

    @property
    def returned(self):
        return abs(self.last) < RETURNED_RAD

    @property
    def finished(self):
        """The run may stop: the phase has fallen below half its peak, and the last edge is back in its
        own window with room to spare."""
        return self.recovered is not None and self.returned

    @property
    def reasons(self):
        """Why the run cannot give a peak; empty when it can."""
        found = []
        if self.quiet.wander > QUIET_RAD:
            found.append(f"the output phase wanders {self.quiet.wander:.3f} rad over the fit window before the "
                         f"strike, more than {QUIET_RAD} rad")
        if self.drift_at_peak > QUIET_RAD:
            found.append(f"the drift before the strike, {self.quiet.drift:+.4f} rad a reference period, carried "
                         f"to the peak is {self.drift_at_peak:.3f} rad, more than {QUIET_RAD} rad")
        if self.recovered is None:
            found.append(f"the output phase has not fallen below half its peak of {self.peak:+.3f} rad "
                         f"by the end of the run at {self.stop * 1e9:.0f} ns")
        elif not self.returned:
            found.append(f"the last edge is still {self.last:+.3f} rad away at the end of the run at "
                         f"{self.stop * 1e9:.0f} ns, not under {RETURNED_RAD:.3f} rad, so the pulses of its "
                         "return may be uncounted")
        return found


def response(out_edges, fit_start, fit_stop, strike_time, stop, period=OUTPUT_PERIOD):
    """Output phase displacement after a strike against an ideal clock of the given period whose phase
    is fitted over [fit_start, fit_stop], and the missing plus extra pulses from the window's start to stop.

    The run has recovered at the first edge after the peak whose displacement is under half the peak,
    provided the peak stands ABOVE_RIPPLE times above the edge-to-edge spread over the fit window. The
    last edge's displacement tells whether the edges have come back to their own windows.
    """
    edges = numpy.asarray(out_edges, dtype=float)
    peak = measure.peak_phase_displacement(edges, fit_start, fit_stop, strike_time, period)
    t0, _ = measure.fit_ideal_clock(edges, fit_start, fit_stop, period)
    displacement = measure.phase_displacement(edges, t0, period)
    window = quiet(edges, fit_start, fit_stop, period)
    pulses = measure.error_pulses(edges, period, t0, stop)

    later = edges > strike_time
    after, moved = edges[later], displacement[later]
    top = int(numpy.argmax(numpy.abs(moved)))
    below = numpy.flatnonzero(numpy.abs(moved[top + 1:]) < abs(peak) / 2)
    recovered = None
    if len(below) and abs(peak) >= ABOVE_RIPPLE * window.ripple:
        recovered = float(after[top + 1 + below[0]])
    settled = moved[after <= stop]
    last = float(settled[-1]) if len(settled) else float(moved[0])
    return Response(peak, float(after[top]), pulses, window, recovered, float(stop), last)


# Runs of the ring and the loop

def ring_deck(band, vctrls, name, stretch=1):
    """The ring with its loads at one band, one run a control voltage, each long enough for RING_CYCLES
    at 0.8 of the target after RING_START, or stretch times that."""
    lines = decks.ring_lines(band, vctrls[0])
    stop = RING_START + stretch * RING_CYCLES / (0.8 * loop.TARGET_HZ)
    for index, vctrl in enumerate(vctrls):
        lines += [f"alter vvctrl dc = {vctrl:.5f}", f"tran 2p {stop:.6e} 0 {STEP_LIMIT:.3e}",
                  f"wrdata {name}_{index}.txt v(ring_out)", "destroy all"]
    return "\n".join(lines + ["rusage", ".endc"]), stop


def whole_periods(edges):
    """Frequency over an even count of periods, since the ring's periods alternate by a few ps with
    div2_tspc's state."""
    if len(edges) % 2 == 0:
        edges = edges[1:]
    return measure.frequency(edges)


class FewEdges(measure.MeasurementError):
    """A ring run too short for its band's frequency."""


def ring_frequencies(folder, points, name, cost):
    """{(band, vctrl): Hz}, one deck a band. A point with too few edges runs again STRETCH times as
    long."""
    found = {}
    for band in sorted({band for band, _ in points}):
        todo, stretch = [vctrl for code, vctrl in points if code == band], 1
        while todo:
            deck_name = f"{name}_band{band:02d}" + ("" if stretch == 1 else "_long")
            text, stop = ring_deck(band, todo, deck_name, stretch)
            log, _ = sim.run(text, folder, deck_name)
            cost.add(sim.cpu_seconds(log), 1e9 * stop * len(todo))
            again = []
            for index, vctrl in enumerate(todo):
                data = waveform.read_wrdata(Path(folder) / f"{deck_name}_{index}.txt")
                try:
                    found[band, vctrl] = ring_frequency(data, f"band {band} at {vctrl:.3f} V")
                except FewEdges:
                    if stretch > 1:
                        raise
                    again.append(vctrl)
            todo, stretch = again, STRETCH
    return found


def ring_frequency(data, label):
    """The ring's frequency after RING_START; a ring with fewer than five edges there raises FewEdges,
    and one whose last edge is more than 1.5 periods before the end of the run has stopped and raises."""
    edges = loop.rising(data, "ring_out")
    edges = edges[edges > RING_START]
    if len(edges) < 5:
        raise FewEdges(f"{label} gives {len(edges)} edges after {RING_START * 1e9:.0f} ns")
    if data["time"][-1] - edges[-1] > 1.5 * measure.period(edges):
        raise measure.MeasurementError(f"{label} stops at {edges[-1] * 1e9:.1f} ns of a "
                                       f"{data['time'][-1] * 1e9:.1f} ns run")
    return whole_periods(edges)


def loop_run(folder, name, band, vctrl, stop, detect_at=None, ref_first=None, lines="", saves=(), control=None):
    """The whole loop on transistors, built by loop.transistor_run with lines (the strike's source) in
    the deck as they are."""
    return loop.transistor_run(folder, name, band, vctrl, stop, detect_at=detect_at, ref_first=ref_first,
                               strike=lines or None, saves=saves, control=control)


# Lock point and start

def edge_bands(folder, low, high, cost, target=loop.TARGET_HZ):
    """The slowest band that reaches the target at 2VDD/3 and the fastest that stays at or below it at
    VDD/3, by binary searches that share their runs, and every frequency measured on the way."""
    rounds = iter(range(100))

    def measure_points(points):
        return ring_frequencies(folder, points, f"search{next(rounds)}", cost)

    bands, known = pump.run_searches({"upper": pump.upper_edge_search(high, target),
                                      "lower": pump.lower_edge_search(low, target)}, measure_points)
    missing = sorted({(band, vctrl) for band in bands.values() for vctrl in (low, high)} - set(known))
    if missing:
        known.update(measure_points(missing))
    return bands, known


@dataclass
class Start:
    band: int
    vctrl: float
    kvco: float
    probe_hz: float
    aligned: float
    driver_delay: float
    offset: float
    seconds: float
    simulated_ns: float
    # {node: time from an aligned feedback edge to the middle of the node's level that an NMOS-drain
    # (high) or a PMOS-drain (low) hit flips, modulo the output period}
    ring_timing: dict = field(default_factory=dict)
    # the second probe's frequency, at the first correction, and the slope of the second correction
    second_probe_hz: float = float("nan")
    loop_kvco: float = float("nan")


def first_estimate(f_low, f_high, low, high, target=loop.TARGET_HZ):
    """vctrl for the target on the straight line between the band's frequencies at the window edges."""
    if not f_high > f_low:
        raise measure.MeasurementError("the band's frequency does not rise from VDD/3 to 2VDD/3")
    return low + (target - f_low) * (high - low) / (f_high - f_low)


def secant(folder, band, guess, cost, step=0.02, target=loop.TARGET_HZ):
    """vctrl for the target and Kvco from two ring runs step either side of a guess."""
    points = [(band, round(guess - step, 5)), (band, round(guess + step, 5))]
    found = ring_frequencies(folder, points, "secant", cost)
    (below, f_below), (above, f_above) = [(vctrl, found[band, vctrl]) for _, vctrl in points]
    slope = (f_above - f_below) / (above - below)
    if slope <= 0:
        raise measure.MeasurementError(f"band {band} does not rise with vctrl near {guess:.3f} V")
    return below + (target - f_below) / slope, slope


def probe(folder, name, band, vctrl, saves=()):
    """The loop with the detector held and the reference running: the first feedback edge after
    PROBE_FEEDBACK, the output frequency after PROBE_OUTPUT, and the reference driver's delay."""
    run = loop_run(folder, f"{name}_probe", band, vctrl, PROBE_STOP, ref_first=PROBE_REFERENCE, saves=saves)
    feedback = loop.rising(run.data, "fb_clk")
    output = loop.rising(run.data, "clk_out")
    reference = loop.rising(run.data, "ref_clk")
    later = feedback[feedback > PROBE_FEEDBACK]
    if len(later) == 0 or len(reference) == 0:
        raise measure.MeasurementError(f"no feedback edge after {PROBE_FEEDBACK * 1e9:.0f} ns or no reference "
                                       "edge with the detector held")
    return run, float(later[0]), whole_periods(output[output > PROBE_OUTPUT]), float(reference[0] - PROBE_REFERENCE)


def settled_start(folder, name, band, f_low, f_high, low, high, filter_values):
    """The lock point from the ring runs, corrected twice by the loop's own frequency with the detector
    held, and the detector's static offset there.

    The loop runs a few hundred to a few thousand ppm away from the ring runs, so vctrl is moved by that
    error over the ring runs' Kvco. That first correction misses by about a tenth at the window's lower
    edge at ss (0.6 mV, which the loop then takes a microsecond to integrate), so a second probe at the
    corrected vctrl gives the loop's own slope between the two probes, and vctrl is moved once more by
    the second probe's error over it. The aligned feedback edge moves with the ring's new period. The
    offset comes from the charge runs rather than from the pump bench's ripple runs, because the closed
    loop, with its own integration settings, settles nearer the former (18 against 35 ps away at tt).
    """
    cost = pump.Cost()
    vctrl, kvco = secant(folder, band, first_estimate(f_low, f_high, low, high), cost)
    ring = [f"xpll.xring.{node}" for node in RING_NODES]
    saves = [f"v({node})" for node in ring]
    run, _, first_hz, delay = probe(folder, name, band, vctrl, saves=saves)
    cost.add(run.analysis_seconds, run.simulated_ns)
    second_vctrl, _ = corrected(vctrl, kvco, first_hz, 0.0)
    run, aligned, hertz, delay = probe(folder, f"{name}_second", band, second_vctrl, saves=saves)
    cost.add(run.analysis_seconds, run.simulated_ns)
    slope = loop_slope(vctrl, first_hz, second_vctrl, hertz, kvco)
    timing = {node: {kind: level_middle(run.data, path, aligned, flipped_level(kind)) for kind in KINDS}
              for node, path in zip(RING_NODES, ring)}
    vctrl, aligned = corrected(second_vctrl, slope, hertz, aligned)
    offset, _, (offset_seconds, offset_ns) = pump.static_offset(folder, band, vctrl, filter_values)
    cost.add(offset_seconds, offset_ns)
    return Start(band, vctrl, kvco, first_hz, aligned, delay, offset, cost.analysis_seconds, cost.simulated_ns,
                 timing, second_probe_hz=hertz, loop_kvco=slope)


# The loop's own slope between the two probes is used only where the probes stand far enough apart for
# their frequencies to give it, and where it lies within this factor of the ring runs' Kvco
LEAST_PROBE_STEP = 1e-4
SLOPE_FACTOR = 2.0


def loop_slope(first_vctrl, first_hz, second_vctrl, second_hz, kvco):
    """Kvco of the loop with the detector held, from its two probes, or the ring runs' Kvco where the
    probes cannot give it."""
    step = second_vctrl - first_vctrl
    if abs(step) < LEAST_PROBE_STEP:
        return kvco
    slope = (second_hz - first_hz) / step
    if not kvco / SLOPE_FACTOR <= slope <= kvco * SLOPE_FACTOR:
        return kvco
    return slope


def level_middle(data, node, aligned, level, period=OUTPUT_PERIOD):
    """Time from the aligned edge to the middle of the node's next whole high (or low) half-cycle,
    modulo the output period. The half-cycle is taken between the node's crossings of VDD/2 within a
    few periods of the aligned edge, so the probe's frequency error, a few thousand ppm at most,
    moves it by a few ps."""
    if level not in ("high", "low"):
        raise measure.MeasurementError(f"level must be high or low, got {level!r}")
    middle = decks.vdd() / 2
    rises = loop.rising(data, node, middle)
    falls = measure.crossings(data["time"], loop.voltage(data, node), middle, "fall")
    starts, ends = (rises, falls) if level == "high" else (falls, rises)
    for begin in starts[starts >= aligned]:
        later = ends[ends > begin]
        if len(later):
            return float(((begin + later[0]) / 2 - aligned) % period)
    raise measure.MeasurementError(f"{node} has no whole {level} half-cycle after the aligned edge "
                                   f"at {aligned * 1e9:.2f} ns")


def corrected(vctrl, kvco, hertz, aligned):
    """vctrl that brings the loop from hertz to the target, and the aligned feedback edge once the ring
    runs at the target from the start of the run."""
    return vctrl + (loop.TARGET_HZ - hertz) / kvco, aligned * hertz / loop.TARGET_HZ


# Struck run

def fit_window(out_edges, before, periods=FIT_PERIODS):
    """The span that holds the last periods * N output edges before `before`, from midpoint to midpoint."""
    edges = numpy.asarray(out_edges, dtype=float)
    edges = edges[edges < before]
    count = periods * loop.RATIO
    if len(edges) < count + 1:
        raise measure.MeasurementError(f"{len(edges)} output edges before {before * 1e9:.1f} ns, {count + 1} needed")
    return (edges[-count - 1] + edges[-count]) / 2, edges[-1] + OUTPUT_PERIOD / 2


@dataclass
class Plan:
    aligned: float
    release: float
    reference: float
    # the strike's time after mid reference period, which times a ring node's hit
    shift: float = 0.0

    def check(self, index):
        """The run pauses a quarter period after each aligned feedback edge while it settles."""
        return self.aligned + (index + 0.25) * loop.PERIOD

    def strike_after(self, index):
        """Mid reference period, between the detector's pulses, moved by the shift."""
        return self.aligned + (index + 0.5) * loop.PERIOD + self.shift

    @property
    def first(self):
        return SETTLE_PERIODS + FIT_PERIODS

    @property
    def stop(self):
        return self.check(SETTLE_LIMIT) + (LONGEST + 1) * loop.PERIOD


def plan(start, shift=0.0):
    """Half a reference period is a whole number of output periods, so a shift under one output
    period puts the strike at the same point of the ring's cycle in every reference period."""
    if not 0 <= shift < OUTPUT_PERIOD:
        raise measure.MeasurementError(f"a strike's shift of {shift * 1e12:.0f} ps is not within one output period")
    return Plan(aligned=start.aligned, release=start.aligned - 8e-9,
                reference=start.aligned - start.offset - start.driver_delay, shift=shift)


def case_plan(case, start):
    """The run plan of a case: a ring node's hit timed by the probe, any other at mid reference period."""
    if not case.timed:
        return plan(start)
    if case.label not in start.ring_timing:
        raise measure.MeasurementError(f"the start holds no timing for ring node {case.label}")
    return plan(start, start.ring_timing[case.label][case.kind])


def source(node, kind):
    """The strike's current source on the node, idle until the run writes its waveform. An NMOS-drain
    hit draws the charge out of the node toward vss; a PMOS-drain hit drives it in from the n-well at vdd."""
    if kind not in KINDS:
        raise measure.MeasurementError(f"a strike is nmos or pmos, got {kind!r}")
    ends = f"{node} 0" if kind == "nmos" else f"vdd {node}"
    return f"istrike {ends} pwl(0 0 1 0)"


def control(run_plan, folder):
    """Commands that pause the transient at each check and let check_run judge the output so far.

    While the loop settles it is checked every reference period, and once its output is quiet the
    strike is placed at the next mid period by rewriting the source's waveform (the strike time is
    not known when the deck is written). After the strike it is checked every CHECK_PERIODS until it
    may stop. The transient is never resumed past its last check, since a resume after the end of a
    transient starts it again.
    """
    folder = Path(folder)
    check = (f"shell PYTHONPATH={sim.ROOT} {sys.executable} -m tilepll.strike {folder / PLAN_FILE} "
             f"strike_part.txt {folder / STATE_FILE} strike_verdict.raw")
    settle_checks = SETTLE_LIMIT - run_plan.first + 1
    count = settle_checks + LONGEST // CHECK_PERIODS
    places = []
    for index in range(run_plan.first, SETTLE_LIMIT + 1):
        times, current = pulse_points(run_plan.strike_after(index))
        shape = " ".join(f"{time:.6e} {value:.6e}" for time, value in zip(times, current))
        places += [f"if place = {index}", f"alter @istrike[pwl] = [ 0 0 {shape} 1 0 ]", "end"]

    def lines(file, vectors):
        return [
            f"let next = {run_plan.check(run_plan.first):.6e}",
            f"let place = {run_plan.first}",
            "stop when time > $&next",
            "run",
            "let checks = 1",
            f"while checks <= {count}",
            "delete all",
            "wrdata strike_part.txt v(clk_out)",
            check,
            "load strike_verdict.raw",
            "if verdict > 1.5",
            "set fire",
            "end",
            "if verdict > 0.5",
            "if verdict < 1.5",
            "set finished",
            "end",
            "end",
            "setplot tran1",
            "if $?finished",
            "break",
            "end",
            "if $?fire",
            "unset fire",
            "set struck",
            *places,
            "end",
            "let checks = checks + 1",
            "let place = place + 1",
            "if $?struck",
            f"let next = next + {CHECK_PERIODS * loop.PERIOD:.6e}",
            "else",
            f"let next = next + {loop.PERIOD:.6e}",
            "end",
            "stop when time > $&next",
            "resume",
            "end",
            f"wrdata {file} {vectors}",
        ]
    return lines


PLAN_FILE = "strike_plan.json"
STATE_FILE = "strike_state.json"


@dataclass
class Struck:
    run: object
    plan: Plan
    strike: float | None
    fit_start: float | None
    fit_stop: float | None
    last_wander: float | None
    last_drift: float | None
    problem: str | None


def struck_run(folder, name, case, start):
    """The loop started at its settled offset, struck once its output is quiet. The run has its folder
    to itself, since the check inside it keeps its files there."""
    folder = Path(folder)
    run_plan = case_plan(case, start)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STATE_FILE).unlink(missing_ok=True)
    (folder / PLAN_FILE).write_text(json.dumps(asdict(run_plan)))
    saves = [STRIKE_CURRENT, f"v(xpll.{loop.c1_node()})"] + ([f"v({case.node})"] if case.timed else [])
    run = loop_run(folder, name, start.band, start.vctrl, run_plan.stop, detect_at=run_plan.release,
                   ref_first=run_plan.reference, lines=source(case.node, case.kind), saves=saves,
                   control=control(run_plan, folder))
    state = json.loads((folder / STATE_FILE).read_text()) if (folder / STATE_FILE).exists() else {}
    return Struck(run, run_plan, state.get("strike"), state.get("fit_start"), state.get("fit_stop"), state.get("wander"),
                  state.get("drift"), state.get("problem"))


def case_run(folder, case, start):
    """One case in its own folder under folder."""
    return struck_run(Path(folder) / case.name, f"strike_{case.name}", case, start)


def strike_all(folder, cases, starts, workers=1):
    """{case: Struck, or the exception that stopped its run}. Each case runs in its own folder under
    folder, with one ngspice thread, and starts from the start at its edge. A sign-off bench runs its cases
    one after another, since signoff already runs the corners side by side; a sweep outside signoff may
    give each case a process of its own."""
    found = {}
    if workers <= 1:
        for case in cases:
            try:
                found[case] = case_run(folder, case, starts[case.edge])
            except Exception as problem:
                found[case] = problem
        return found
    with ProcessPoolExecutor(max_workers=min(workers, len(cases)), mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {case: pool.submit(case_run, folder, case, starts[case.edge]) for case in cases}
    for case, future in futures.items():
        problem = future.exception()
        found[case] = problem if problem is not None else future.result()
    return found


def filter_charge(data, strike_time, filter_values, plate):
    """Charge that the strike sent into the filter: the filter's net charge over LEG_WINDOW from the
    strike, less its net charge over the same part of the reference period before. Both windows lie
    between the detector's pulses, so the earlier one holds what the locked loop moves there anyway
    (vc_window's draw, the ring's gate and leakage)."""
    bounds = numpy.array([strike_time - loop.PERIOD, strike_time - loop.PERIOD + LEG_WINDOW,
                          strike_time, strike_time + LEG_WINDOW])
    time = data["time"]
    if time[-1] < bounds[-1] or time[0] > bounds[0]:
        raise measure.MeasurementError(f"the run does not hold the filter from {bounds[0] * 1e9:.1f} to "
                                       f"{bounds[-1] * 1e9:.1f} ns")
    before, _, struck = measure.filter_charges(time, pump._column(data, "vctrl"), pump._column(data, plate),
                                               filter_values.c1, filter_values.c2, bounds)
    return float(struck - before)


def node_at_strike(data, node, strike_time):
    """The struck node's voltage at the strike and the time since its last crossing of VDD/2 before
    it, which show where in the node's cycle the hit landed."""
    time, value = data["time"], loop.voltage(data, node)
    if not time[0] < strike_time < time[-1]:
        raise measure.MeasurementError(f"the run does not hold {node} at {strike_time * 1e9:.2f} ns")
    crossings = measure.crossings(time, value, decks.vdd() / 2, "both")
    before = crossings[crossings < strike_time]
    if len(before) == 0:
        raise measure.MeasurementError(f"{node} does not cross VDD/2 before the strike")
    return float(numpy.interp(strike_time, time, value)), float(strike_time - before.max())


def strike_charge(data, strike_time):
    """Charge that the strike source delivered, in its own direction."""
    return integral(data, STRIKE_CURRENT, strike_time - 1e-9, strike_time + 12 * FALL + 1e-9)


def integral(data, vector, begin, end):
    column = next((key for key in data if key.lower() == vector.lower()), None)
    if column is None:
        raise measure.MeasurementError(f"no {vector} among {sorted(data)}")
    time = data["time"]
    window = (time >= begin) & (time <= end)
    if numpy.count_nonzero(window) < 10 or time[-1] < end:
        raise measure.MeasurementError(f"the run does not hold {vector} from {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    return float(numpy.trapezoid(data[column][window], time[window]))


# Check inside the run

def judge_progress(edges, now, run_plan, state):
    """0 to go on, 1 to stop, 2 to strike at the next mid period; state holds the strike and fit window."""
    edges = numpy.asarray(edges, dtype=float)
    edges = edges[edges <= now]
    if state.get("strike") is None:
        index = round((now - run_plan.aligned) / loop.PERIOD - 0.25)
        fit_start, fit_stop = fit_window(edges, now)
        window = quiet(edges, fit_start, fit_stop)
        state.update(wander=window.wander, drift=window.drift)
        if window.settled:
            state.update(strike=run_plan.strike_after(index), fit_start=fit_start, fit_stop=fit_stop, period=index)
            return 2
        return 1 if index >= SETTLE_LIMIT else 0
    found = response(edges, state["fit_start"], state["fit_stop"], state["strike"], now)
    # a run with missing or extra pulses goes on until they have come back, so that it counts them all
    if found.finished:
        return 1
    return 1 if now >= state["strike"] + (LONGEST - 1) * loop.PERIOD else 0


def check_run(plan_file, part, state_file, verdict):
    """Writes verdict (an ngspice raw file) for the loop in the run. Any failure to judge stops the run,
    and the bench's own judgement of the whole run then fails it."""
    state_file = Path(state_file)
    state = json.loads(state_file.read_text()) if state_file.exists() else {}
    try:
        run_plan = Plan(**json.loads(Path(plan_file).read_text()))
        data = waveform.read_wrdata(part)
        now = float(data["time"][-1])
        action = judge_progress(loop.rising(data, "clk_out"), now, run_plan, state)
        print(f"strike check at {now * 1e9:.1f} ns: wander {state.get('wander', 0):.4f} rad, "
              f"drift {state.get('drift', 0):+.4f} rad a period, action {action}", flush=True)
    except (measure.MeasurementError, OSError, ValueError, TypeError) as problem:
        print(f"strike check cannot judge the run: {problem}", flush=True)
        state["problem"] = str(problem)
        action = 1
    state_file.write_text(json.dumps(state))
    Path(verdict).write_text("Title: strike check\nDate: none\nPlotname: verdict\nFlags: real\nNo. Variables: 1\n"
                             f"No. Points: 1\nVariables:\n\t0\tverdict\tnotype\nValues:\n 0\t{action}\n")


if __name__ == "__main__":
    check_run(*sys.argv[1:5])
