"""Deck pieces shared by the benches: supplies, control drivers, and the oscillator's tuning runs."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import measure, sim, waveform

REFERENCE_HZ = 50e6
# a ring_vco stage node, pulled low at the operating point to start the ring
RING_KICK = "s1"

# A 1e10 ohm path from every node to ground lets the operating point converge at ff and -40 C,
# where the dividers' dynamic nodes otherwise leave it to a transient start that never ends.
# It leaks 0.1 nA a volt, far below the junctions' own leakage when hot.
CONVERGENCE = "rshunt=1e10"
PERIOD = 1 / REFERENCE_HZ

# oscillator runs: the first 2 ns are the ring's start, then at least four rising edges are measured
START_NS = 2.0
ESTIMATED_CYCLES = 5
STEPS_PER_CYCLE = 60

# temperatures of the lock-point figures, the drift's reference among them, and the tile's targets
TEMPERATURES = (-40, 0, 27, 85, 125)
DRIFT_REFERENCE = 27
TARGETS_HZ = tuple(1e6 * mhz for mhz in range(500, 1001, 100))


def bits(value, width=4):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def static_line(name, node, level):
    """A control input held at a logic level behind a kit-transistor driver (the driver inverts twice)."""
    return f"v{name} {name}_src 0 {{{level}*vdd}}\nxdrive_{name} {name}_src {node} vdd_bench 0 bench_logic"


def stepped_line(name, node, start, stop, at):
    """A control input that steps from one level to the other at a given time, with a 50 ps edge."""
    return (f"v{name} {name}_src 0 pwl(0 {{{start}*vdd}} {at:.6g} {{{start}*vdd}} {at + 50e-12:.6g} {{{stop}*vdd}})\n"
            f"xdrive_{name} {name}_src {node} vdd_bench 0 bench_logic")


def code_lines(prefix, value):
    """Four bits of a code, each through its own driver; the sources are v<prefix>3 ... v<prefix>0."""
    return "\n".join(static_line(f"{prefix}{bit}", f"{prefix}[{bit}]", level)
                     for bit, level in zip(range(3, -1, -1), bits(value)))


def vdd():
    return sim.corner_from_environment().vdd


def supply():
    """The IP's supply, and a separate one for the bench's drivers so that they stay out of its power."""
    return "vsupply vdd 0 {vdd}\nvbench vdd_bench 0 {vdd}"


@dataclass
class Tuning:
    """Oscillator frequencies by band code and control voltage, from one corner's transistor runs."""

    frequencies: dict = field(default_factory=dict)  # (band, vctrl) -> Hz
    analysis_seconds: float = 0.0
    simulated_ns: float = 0.0

    def band_table(self, low, middle, high):
        return [(band, self.frequencies[band, low], self.frequencies[band, middle], self.frequencies[band, high])
                for band in sorted({band for band, _ in self.frequencies})]

    def curve(self, band):
        points = sorted((vctrl, hertz) for (code, vctrl), hertz in self.frequencies.items() if code == band)
        return numpy.array([p[0] for p in points]), numpy.array([p[1] for p in points])


class MissingBand(measure.MeasurementError):
    """A figure needs a band that the runs so far have left out."""

    def __init__(self, code, reason):
        super().__init__(f"band {code} is needed: {reason}")
        self.code = code


def lockable_bands(rows, targets=TARGETS_HZ):
    """Codes whose window, f(VDD/3) to f(2VDD/3), holds at least one target; rows maps code to (f_low, f_mid, f_high)."""
    return sorted(code for code, (low, _, high) in rows.items() if any(low <= target <= high for target in targets))


def search_pick(middles, target, codes=16):
    """The band that calibration picks for a target from the frequencies at VDD/2 (code 0 fastest): the slowest
    band still at or above the target, or its slower neighbour where that one is nearer. With every band
    below the target the search ends on band 0, and with every band above it on the slowest band.

    middles may hold a run of adjacent codes only; MissingBand names the code that the pick still needs.
    """
    known = sorted(middles)
    if not known or known != list(range(known[0], known[-1] + 1)):
        raise measure.MeasurementError(f"f(VDD/2) must be known for adjacent codes, got {known}")
    if any(middles[code + 1] >= middles[code] for code in known[:-1]):
        raise measure.MeasurementError("f(VDD/2) does not fall with the code")
    above = [code for code in known if middles[code] >= target]
    if not above:
        if known[0] > 0:
            raise MissingBand(known[0] - 1, f"every known band is below {target / 1e6:.0f} MHz")
        return 0
    code = above[-1]
    if code == codes - 1:
        return code
    if code + 1 not in middles:
        raise MissingBand(code + 1, f"the slower neighbour of band {code}")
    return min((code, code + 1), key=lambda band: abs(middles[band] - target))


def log_slopes(levels, frequencies):
    """Kvco/f, d ln f / d vctrl in 1/V, at three equally spaced control levels, from the parabola through ln f."""
    low, middle, high = (float(level) for level in levels)
    step = middle - low
    if step <= 0 or abs((high - middle) - step) > 1e-6 * step:
        raise measure.MeasurementError(f"control levels {levels} are not rising in equal steps")
    if len(frequencies) != 3 or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise measure.MeasurementError(f"need three positive frequencies, got {frequencies}")
    first, second, third = (math.log(f) for f in frequencies)
    return ((-3 * first + 4 * second - third) / (2 * step), (third - first) / (2 * step),
            (first - 4 * second + 3 * third) / (2 * step))


def lock_level(levels, frequencies, target):
    """Control voltage where the parabola through ln f reaches the target, and Kvco/f (1/V) there.
    The target must lie within one level step beyond the outer levels."""
    slopes = log_slopes(levels, frequencies)
    step = levels[1] - levels[0]
    curvature = (slopes[2] - slopes[0]) / (2 * step)
    offset = math.log(frequencies[1] / target)
    root = slopes[1] ** 2 - 2 * curvature * offset
    if root < 0 or slopes[1] + math.sqrt(root) <= 0:
        raise measure.MeasurementError(f"the curve does not reach {target / 1e6:.0f} MHz")
    shift = -2 * offset / (slopes[1] + math.sqrt(root))
    if abs(shift) > 2 * step:
        raise measure.MeasurementError(f"{target / 1e6:.0f} MHz lies {shift:+.3f} V from the middle level")
    return levels[1] + shift, slopes[1] + curvature * shift


def signed_extreme(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise measure.MeasurementError("no values")
    return max(values, key=abs)


def drift_pct(frequencies, reference=DRIFT_REFERENCE):
    """100 (f(T) / f(reference) - 1) for each temperature of {temperature: Hz}."""
    if reference not in frequencies:
        raise measure.MeasurementError(f"no frequency at the reference temperature {reference} C")
    base = frequencies[reference]
    return {temperature: 100 * (hertz / base - 1) for temperature, hertz in frequencies.items()}


@dataclass
class LockFigures:
    """Figures of the bands that can lock a target, over the temperatures run."""

    drift_pct: float
    drift_case: tuple
    kvco_per_f_min: float
    kvco_per_f_max: float
    fine_half_min: float
    picks: dict


def lock_figures(tables, levels, targets=TARGETS_HZ, picked=(500e6, 1000e6)):
    """tables maps temperature to {code: (f_low, f_mid, f_high)}. Kvco/f and the halves come from the bands that
    can lock a target at each temperature; the drift comes from the bands that calibration picks for the
    picked targets at any temperature, at each of the three levels, against DRIFT_REFERENCE."""
    picks = {(temperature, target): search_pick({code: row[1] for code, row in table.items()}, target)
             for temperature, table in tables.items() for target in picked}
    slopes, halves = [], []
    for temperature, table in tables.items():
        for code in lockable_bands(table, targets):
            slopes += log_slopes(levels, table[code])
            low, middle, high = table[code]
            halves += [middle / low, high / middle]
    if not slopes:
        raise measure.MeasurementError("no band can lock a target")
    drifts = []
    for code in sorted(set(picks.values())):
        for index, level in enumerate(levels):
            missing = [temperature for temperature, table in tables.items() if code not in table]
            if missing:
                raise MissingBand(code, f"picked by calibration, not run at {missing} C")
            by_temperature = {temperature: table[code][index] for temperature, table in tables.items()}
            for temperature, value in drift_pct(by_temperature).items():
                drifts.append((value, (code, level, temperature)))
    worst = signed_extreme(value for value, _ in drifts)
    case = next(case for value, case in drifts if value == worst)
    return LockFigures(worst, case, min(slopes), max(slopes), min(halves), picks)


def run_length_ns(band):
    """Slow bands need longer runs for the same count of cycles."""
    return 9.0 + 1.4 * band


def ring_lines(band, vctrl, counter=None):
    """bias_beta feeding ring_vco, which drives div2_tspc (into counter_div with divide setting counter,
    or the counter's load) and clock_buffer into the 0.5 pF tile load; vctrl is a DC source."""
    divider = [
        "cw_div div_clk 0 2f",
        "xcount div_clk m[3] m[2] m[1] m[0] fb_clk vdd 0 counter_div",
        "cw_fb fb_clk 0 5f",
        "cfb_load fb_clk 0 10f",
    ] if counter is not None else ["cdiv_load div_clk 0 12f"]
    return [
        supply(),
        static_line("enable_bias", "enable_bias", 1),
        static_line("enable", "enable", 1),
        code_lines("band", band),
        *([code_lines("m", counter)] if counter is not None else []),
        f"vvctrl vctrl 0 {vctrl:.5f}",
        "xbias enable_bias nbias vpreset vdd 0 bias_beta",
        "cw_nbias nbias 0 5f",
        "xring vctrl band[3] band[2] band[1] band[0] nbias enable ring_out vdd 0 ring_vco",
        "cw_ring ring_out 0 4f",
        "xdiv2 ring_out div_clk div_clkb vdd 0 div2_tspc",
        *divider,
        "xbuffer ring_out clk_out vdd 0 clock_buffer",
        "cload clk_out 0 0.5p",
        f".options method=trap {CONVERGENCE}",
        # the operating point must find the bias running, not its zero-current state; the ring
        # starts from its operating point with one stage node pulled low, so that its bias is settled
        ".nodeset v(nbias)=0.6",
        # Hints for the chain's diodes. Without them the transient's operating point at ss, 125 C,
        # band 0 and vctrl = VDD failed every stepping and fell back to a transient start of over 25 minutes.
        ".nodeset v(xring.vi_a)=0.9 v(xring.nstarve)=1.0 v(xring.vi_d)=0.6",
        f".ic v(xring.{RING_KICK})=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def alter_code(prefix, value):
    """alter changes a source without parsing the models again, as alterparam and reset would."""
    return [f"alter v{prefix}{bit} dc = {level * vdd():.4f}" for bit, level in zip(range(3, -1, -1), bits(value))]


def run_window(band, estimate=None, stretch=1.0):
    """Stop time and step limit of one oscillator run, in ns and ps.

    Without an estimate the run grows with the band code and its step limit gives about 60 steps a cycle
    at the fastest frequency that a band of this length can have. With an estimate of the frequency the
    run holds the start plus a fixed count of cycles at 0.8 of it, at STEPS_PER_CYCLE steps a cycle.
    """
    if estimate is None:
        stop = run_length_ns(band) * stretch
        return stop, stop / 1.5
    period_ns = 1e9 / estimate
    stop = (START_NS + ESTIMATED_CYCLES * period_ns / 0.8) * stretch
    return stop, 1e3 * period_ns / STEPS_PER_CYCLE


def oscillator_deck(points, stretch=1.0, estimates=None, name="point"):
    """The ring and its loads, one run a (band, vctrl) point; each writes name_index.txt."""
    lines = ring_lines(*points[0])
    for index, (band, vctrl) in enumerate(points):
        stop, limit = run_window(band, (estimates or {}).get((band, vctrl)), stretch)
        lines += alter_code("band", band) + [f"alter vvctrl dc = {vctrl:.5f}", f"tran 2p {stop:.3f}n 0 {limit:.2f}p",
                                             f"wrdata {name}_{index}.txt v(ring_out)", "destroy all"]
    lines += ["rusage", ".endc"]
    return "\n".join(lines)


def run_tuning(folder, points, name="tuning", temperature=None, estimates=None):
    """Oscillator frequency at each (band, vctrl) point, measured from ring_out after the first 2 ns.

    temperature replaces the corner's own with a .temp line after the header. estimates maps points to
    an expected frequency, which shortens their runs. Points with too few cycles run again, three times
    as long.
    """
    folder = Path(folder)
    tuning = Tuning()
    head = None if temperature is None else f"{sim.header()}\n.temp {temperature}\n"
    todo, stretch = list(points), 1.0
    while todo:
        log, _ = sim.run(oscillator_deck(todo, stretch, estimates, name), folder, name, head=head)
        tuning.analysis_seconds += sim.cpu_seconds(log)
        tuning.simulated_ns += sum(run_window(band, (estimates or {}).get((band, vctrl)), stretch)[0] for band, vctrl in todo)
        again = []
        for index, (band, vctrl) in enumerate(todo):
            data = waveform.read_wrdata(folder / f"{name}_{index}.txt")
            time, value = data["time"], data[_column(data, "ring_out")]
            edges = measure.crossings(time[time > START_NS * 1e-9], value[time > START_NS * 1e-9], vdd() / 2, "rise")
            if len(edges) >= 4:
                # a running ring has its last rising edge within a period of the run's end
                if time[-1] - edges[-1] > 1.5 * measure.period(edges):
                    raise measure.MeasurementError(f"band {band} at {vctrl:.3f} V stops at {edges[-1] * 1e9:.1f} ns "
                                                   f"of a {time[-1] * 1e9:.1f} ns run")
                tuning.frequencies[band, vctrl] = measure.frequency(edges)
            elif stretch < 3:
                again.append((band, vctrl))
            else:
                raise measure.MeasurementError(f"band {band} at {vctrl:.3f} V gives {len(edges)} edges after "
                                               f"{START_NS:.0f} ns in a run of {stretch} times its length")
        todo, stretch = again, 3.0
    return tuning


@dataclass
class TemperatureRuns:
    """Band curves at several temperatures: {temperature: {code: (f_low, f_mid, f_high)}}."""

    tables: dict = field(default_factory=dict)
    analysis_seconds: float = 0.0
    simulated_ns: float = 0.0


def _needed_bands(tables, targets, picked, codes=16):
    """Bands that each temperature still lacks for the lock figures: the neighbours that close its run of
    lockable bands, those that its picks need, and every band picked at any temperature."""
    needed, picks = {}, set()
    for temperature, table in tables.items():
        wants = set()
        lockable = lockable_bands(table, targets)
        if not lockable:
            raise measure.MeasurementError(f"no band run at {temperature} C can lock a target")
        wants |= {lockable[0] - 1} if lockable[0] > 0 else set()
        wants |= {lockable[-1] + 1} if lockable[-1] < codes - 1 else set()
        for target in picked:
            try:
                picks.add(search_pick({code: row[1] for code, row in table.items()}, target, codes))
            except MissingBand as missing:
                wants.add(missing.code)
        needed[temperature] = wants
    return {temperature: {code for code in wants | picks if code not in tables[temperature]}
            for temperature, wants in needed.items()}


def run_temperatures(folder, levels, first, first_temperature, temperatures=TEMPERATURES, targets=TARGETS_HZ,
                     picked=(500e6, 1000e6)):
    """Band curves at each temperature, in the bands that can lock a target there or that calibration picks.

    first holds every band at first_temperature. Each other temperature starts from the bands that can lock
    a target in first, and one deck a temperature runs what is missing until the figures of lock_figures need
    no other band. Frequencies in first size the runs.
    """
    runs = TemperatureRuns()
    if first_temperature in temperatures:
        runs.tables[first_temperature] = dict(first)
    start = set(lockable_bands(first, targets))
    start |= {search_pick({code: row[1] for code, row in first.items()}, target) for target in picked}
    wanted = {temperature: start for temperature in temperatures if temperature not in runs.tables}
    for _ in range(len(first)):
        for temperature, codes in wanted.items():
            todo = sorted(codes - set(runs.tables.get(temperature, {})))
            if not todo:
                continue
            points = [(code, level) for code in todo for level in levels]
            estimates = {(code, level): first[code][index] for code in todo for index, level in enumerate(levels)}
            tuning = run_tuning(folder, points, name=f"tuning_{temperature}", temperature=temperature, estimates=estimates)
            runs.analysis_seconds += tuning.analysis_seconds
            runs.simulated_ns += tuning.simulated_ns
            table = runs.tables.setdefault(temperature, {})
            for code in todo:
                table[code] = tuple(tuning.frequencies[code, level] for level in levels)
        wanted = _needed_bands(runs.tables, targets, picked, len(first))
        if not any(wanted.values()):
            return runs
    raise measure.MeasurementError(f"the band runs did not close: still missing {wanted}")


def _column(data, node):
    names = [name for name in data if node in name.lower()]
    if len(names) != 1:
        raise measure.MeasurementError(f"no single column for {node} in {sorted(data)}")
    return names[0]


def divider_deck(band, vctrl, settings, stop_ns):
    """The ring at a fixed band and vctrl driving div2_tspc and counter_div, one run a divide setting.
    stop_ns is one stop time for every setting, or a list with one for each."""
    stops = stop_ns if isinstance(stop_ns, (list, tuple)) else [stop_ns] * len(settings)
    lines = ring_lines(band, vctrl, counter=settings[0])
    for index, (setting, stop) in enumerate(zip(settings, stops)):
        lines += alter_code("m", setting)
        lines += [f"tran 1p {stop:.3f}n 0 5p", f"wrdata divide{index}.txt v(ring_out) v(fb_clk)", "destroy all"]
    lines += ["rusage", ".endc"]
    return "\n".join(lines)


def run_divider_check(folder, band, vctrl, settings=(5, 10), stop_ns=60.0, estimate=None):
    """Ring edges between feedback edges for each divide setting M; each must be exactly 2 M.
    60 ns holds at least three feedback edges at M = 10 down to a 1.2 GHz ring. With an estimate of the
    ring's frequency each setting runs 5 ns plus 34 ring periods plus 3.5 feedback periods, all at 0.9
    of it, instead, since counter_div's first count from its start state lasts about 30 ring periods
    (the first feedback edge came at 14.3 ns at tt and 19.4 ns at ss and -40 C)."""
    folder = Path(folder)
    stops = [stop_ns] * len(settings)
    if estimate is not None:
        stops = [5.0 + (34 + 3.5 * 2 * setting) * 1e9 / (0.9 * estimate) for setting in settings]
    log, _ = sim.run(divider_deck(band, vctrl, list(settings), stops), folder, "divider")
    found = {}
    ring_hertz = None
    for index, setting in enumerate(settings):
        data = waveform.read_wrdata(folder / f"divide{index}.txt")
        time = data["time"]
        ring = measure.crossings(time, data[_column(data, "ring_out")], vdd() / 2, "rise")
        feedback = measure.crossings(time, data[_column(data, "fb_clk")], vdd() / 2, "rise")
        feedback = feedback[feedback > 5e-9]
        if len(feedback) < 3:
            raise measure.MeasurementError(f"only {len(feedback)} feedback edges for M = {setting}")
        found[setting] = measure.count_in_windows(ring, feedback)
        ring_hertz = measure.frequency(ring[ring > 2e-9])
    return found, ring_hertz, sim.cpu_seconds(log), sum(stops)


# nodes that set the stage current: the starving NMOS and PMOS gates
CHAIN_NODES = ("nstarve", "vi_d")


def chain_deck(band, vctrl, name="chain"):
    """The oscillator deck with vctrl as the AC input, at the ring's DC point (every stage node near mid-rail)."""
    source = f"vvctrl vctrl 0 {vctrl:.5f}"
    lines = ring_lines(band, vctrl)
    if source not in lines:
        raise measure.MeasurementError("the oscillator deck has no vctrl source to drive")
    lines[lines.index(source)] = f"vvctrl vctrl 0 dc {vctrl:.5f} ac 1"
    lines += ["ac dec 40 100k 10g", f"wrdata {name}.txt " + " ".join(f"vm(xring.{node})" for node in CHAIN_NODES),
              "rusage", ".endc"]
    return "\n".join(lines)


def chain_poles(data, nodes=CHAIN_NODES):
    """{node: -3 dB frequency in Hz} of each node's AC magnitude, from {"frequency": ..., "vm(xring.NODE)": ...}."""
    poles = {}
    for node in nodes:
        names = [name for name in data if name.lower() == f"vm(xring.{node})"]
        if len(names) != 1:
            raise measure.MeasurementError(f"no single AC magnitude of {node} in {sorted(data)}")
        poles[node] = measure.corner_frequency(data.get("frequency"), data[names[0]])
    return poles


def run_chain_pole(folder, band, vctrl, name="chain"):
    """The lowest -3 dB frequency from vctrl to the starving devices' gates, the poles by node, and CPU seconds."""
    folder = Path(folder)
    log, _ = sim.run(chain_deck(band, vctrl, name), folder, name)
    poles = chain_poles(waveform.read_wrdata(folder / f"{name}.txt", scale="frequency"))
    return min(poles.values()), poles, sim.cpu_seconds(log)
