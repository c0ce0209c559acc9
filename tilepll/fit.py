"""Loop model parameters of one corner, fitted from block runs on transistors."""

import argparse
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import optimize

from . import decks, loop, measure, model, preset, sim, waveform
from .decks import PERIOD, REFERENCE_HZ, static_line, stepped_line, supply

TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)
TARGETS = tuple(ratio * REFERENCE_HZ for ratio in range(10, 21, 2))
# curve points besides VDD/2, as shares of VDD. The N = 10 and 20 bands also get four points inside the
# window, since the pair's knee steepens the curve between VDD/2 and 0.6 VDD, and five points left Kvco
# 13.6 % low at band 2's lock point at tt (0.931 V).
CURVE_SHARES = (0.2, 1 / 3, 0.4, 0.45, 0.55, 0.6, 2 / 3, 0.8)
WINDOW_SHARES = (1 / 3, 2 / 3)
# f(share VDD) / f(VDD/2) of the picked bands over every corner and temperature was 0.51 ... 0.74 at 0.2,
# 0.63 ... 0.79 at 1/3, 1.30 ... 1.57 at 2/3 and 1.40 ... 1.86 at 0.8 (the inner shares are interpolated
# in ln f); a run lasts for the low end less 10 %, and is stepped for the middle of the range
CURVE_RATIOS = {0.2: (0.45, 0.62), 1 / 3: (0.57, 0.71), 0.4: (0.66, 0.79), 0.45: (0.74, 0.86),
                0.55: (0.95, 1.12), 0.6: (1.03, 1.25), 2 / 3: (1.17, 1.44), 0.8: (1.26, 1.63)}
# bands 0 and 15 at VDD/2 before anything is known: runs long enough for ss and steps fine enough for ff
END_GUESSES = ((0.85e9, 0.18e9), (2.4e9, 0.48e9))
# a run's guess sits this far below the frequency expected for it, since a run that ends short is run
# again three times as long
GUESS_MARGIN = 0.88
STEPS_PER_CYCLE = 50
# Lock points stay inside the window, and beyond its edges the table continues as a line, so three rows
# do: against five rows (0.25 to 0.75 VDD) no lock point's pump gain moved by more than 0.4 %.
PUMP_SHARES = (1 / 3, 0.5, 2 / 3)
PUMP_ERRORS_PS = (0, 20, -20, 50, -50, 100, -100, 200, -200, 350, -350, 600, -600, 1000, -1000, 2500, -2500)
# The fit leaves out +-1 ns, since the charge is nearly straight from 600 ps to 2.5 ns; without them no lock
# point's pump gain moved by more than 0.4 %.
FIT_ERRORS_PS = (0, 20, -20, 50, -50, 100, -100, 200, -200, 350, -350, 600, -600, 2500, -2500)

# The table is measured with every vcp leg on. Two of the twelve are held off while band[3] is high, and the
# pump bench's gain_step row measures that ratio on transistors.
PUMP_LEGS = 12
SLOW_BAND_LEGS = 10

# Each pump cycle lasts from 0.2 ns before its first edge to 7.5 ns after its reset, about seven time
# constants of a leg's resistor body, rather than a whole reference period; the idle rest of a period
# costs steps. The lead only has to hold the bench driver's delay.
PUMP_LEAD = 0.2e-9
PUMP_TAIL = 7.5e-9
PUMP_RESET = 0.3e-9
# vctrl is set through this resistor at the operating point. It must stay well below the convergence
# shunts that every leg strip adds (about 0.2 Gohm together), and its own current is taken out of the charge.
HOLD_OHMS = 1e6
# the window comparators until their own bench gives figures
WINDOW_SECONDS = 200e3 * 1e-12
# the preset ladder's design value, for runs that start in lock and never preset
PRESET_OHMS = 3e3
# The preset run closes both preset gates at PRESET_START with vctrl and C1 at 0 V. In the bias bench vctrl
# came within 2 mV 6.1 us after preset at ss and -40 C, and the fit's settled level needs its last 0.6 us to
# move by less than 1 mV, so the run lasts twice that.
PRESET_START = 0.4e-6
PRESET_STOP = 12e-6
GENERATOR = "python3 -m tilepll.fit"


@dataclass
class Cost:
    seconds: float = 0.0
    simulated_ns: float = 0.0
    runs: list = field(default_factory=list)

    def add(self, name, seconds, simulated_ns):
        self.seconds += seconds
        self.simulated_ns += simulated_ns
        self.runs.append({"run": name, "cpu_s": round(seconds, 2), "simulated_ns": round(simulated_ns, 1)})


def heading(base, temperature=None):
    """The corner's header, with the last .temp winning where a temperature is given."""
    return base if temperature is None else f"{base}\n.temp {temperature:g}\n"


def _column(data, node):
    names = [name for name in data if name.lower() == f"v({node})"]
    if len(names) != 1:
        raise measure.MeasurementError(f"no single column v({node}) in {sorted(data)}")
    return data[names[0]]


# Oscillator

def oscillator_deck(points, guesses, stretch, expected=None):
    """ring_vco with its bias and loads, one transient a (band, vctrl) point, each about four and a half
    cycles of its guessed frequency after 2 ns of start. A guess is kept low, so that the run is long
    enough, and the step limit gives STEPS_PER_CYCLE steps a cycle at the expected frequency."""
    expected = guesses if expected is None else expected
    lines = decks.ring_lines(*points[0])
    # KLU gave the same frequencies within 0.02 % and ran about a quarter faster
    lines.insert(lines.index(".control"), ".options klu")
    for index, ((band, vctrl), guess, likely) in enumerate(zip(points, guesses, expected)):
        stop = 2e-9 + 4.5 * stretch / guess
        lines += decks.alter_code("band", band) + [
            f"alter vvctrl dc = {vctrl:.5f}",
            f"tran 2p {stop:.4g} 0 {1 / max(guess, likely) / STEPS_PER_CYCLE:.4g}",
            f"wrdata point{index}.txt v(ring_out)",
            "destroy all",
        ]
    lines += ["rusage", ".endc"]
    return "\n".join(lines), sum(2e-9 + 4.5 * stretch / guess for guess in guesses) * 1e9


def oscillator_runs(folder, name, points, guesses, head, cost, expected=None):
    """{(band, vctrl): Hz}. A point with fewer than four rising edges after 2 ns runs again, longer."""
    vdd = decks.vdd()
    found = {}
    todo = list(zip(points, guesses, guesses if expected is None else expected))
    for stretch in (1.0, 3.0, 9.0):
        if not todo:
            break
        points_left, guesses_left, expected_left = (list(column) for column in zip(*todo))
        deck, simulated = oscillator_deck(points_left, guesses_left, stretch, expected_left)
        log, _ = sim.run(deck, folder, name, head=head)
        cost.add(name, sim.cpu_seconds(log), simulated)
        again = []
        for index, item in enumerate(todo):
            data = waveform.read_wrdata(Path(folder) / f"point{index}.txt")
            time = data["time"]
            edges = measure.crossings(time[time > 2e-9], _column(data, "ring_out")[time > 2e-9], vdd / 2, "rise")
            if len(edges) >= 4:
                found[item[0]] = measure.frequency(edges)
            else:
                again.append(item)
        todo = again
    if todo:
        raise measure.MeasurementError(f"the ring gives too few edges at {[item[0] for item in todo]}")
    return found


def picks(middle, targets):
    """{target: band} that the calibration picks from the VDD/2 frequencies at one temperature."""
    return {target: model.pick_band(middle.__getitem__, target) for target in targets}


def line_frequencies(first, last, bands=range(model.BANDS)):
    """VDD/2 frequencies of the bands on the line through the fastest and slowest band's periods. The
    period is nearly linear in the code (a binary-weighted load), and within 7 % of that line in every
    corner's runs."""
    slope = (1 / last - 1 / first) / (model.BANDS - 1)
    if not slope > 0:
        raise measure.MeasurementError(f"band 15 ({last / 1e6:.0f} MHz) is not slower than band 0 ({first / 1e6:.0f} MHz)")
    return {band: 1 / (1 / first + slope * band) for band in bands}


def needed_bands(middle, targets):
    """The bands picked for the targets and their neighbours, which the half-step extremes and the
    calibration's last comparison read."""
    found = set()
    for band in picks(middle, targets).values():
        found |= {code for code in (band - 1, band, band + 1) if 0 <= code < model.BANDS}
    return found


def fill_drift(previous, measured):
    """Every band's VDD/2 frequency at a temperature where only some were measured: an unmeasured band
    takes its frequency at the previous temperature times the drift of the nearest measured band (the
    faster one where two are as near)."""
    if not measured:
        raise measure.MeasurementError("no band measured at this temperature")
    filled = {}
    for band in range(model.BANDS):
        if band in measured:
            filled[band] = measured[band]
            continue
        donor = min(measured, key=lambda other: (abs(other - band), other))
        filled[band] = previous[band] * measured[donor] / previous[donor]
    return filled


def curve_points(middle, bands, wide, vdd, shapes=None):
    """(points, guesses, expected frequencies) of the curves: 1/3 and 2/3 VDD for each band, and every
    share of CURVE_SHARES for the bands in wide. shapes ({(band, share): f / f(VDD/2)} from the nearest temperature done)
    narrows the guesses where it holds the point; those ratios moved by less than 5 % from one
    temperature to the nearest done in every corner's runs."""
    points, guesses, expected = [], [], []
    for band in sorted(bands):
        for share in (CURVE_SHARES if band in wide else WINDOW_SHARES):
            low, likely = CURVE_RATIOS[share]
            if shapes and (band, share) in shapes:
                low, likely = GUESS_MARGIN * shapes[band, share], shapes[band, share]
            points.append((band, round(share * vdd, 5)))
            guesses.append(low * middle[band])
            expected.append(likely * middle[band])
    return points, guesses, expected


def ring_temperatures(temperatures):
    """The ring's temperatures in rising order, refused when empty or repeated."""
    found = sorted(float(value) for value in temperatures)
    if not found or len(set(found)) != len(found) or not all(numpy.isfinite(found)):
        raise measure.MeasurementError(f"the ring needs distinct finite temperatures, got {list(temperatures)}")
    return tuple(found)


def measure_ring(folder, base, cost, corner_temperature=27.0, temperatures=TEMPERATURES):
    """Every band at VDD/2 at the temperature nearest the corner's, and there the curves over vctrl of every
    target's band. At the other temperatures only the bands around the picks for N = 10 and 20 run at
    VDD/2 (the rest follow the drift of their nearest measured band), and the curves of the bands picked
    for N = 10 and 20 at any temperature. Curves hold 1/3 and 2/3 VDD, and 0.2 and 0.8 VDD as well for
    N = 10 and 20."""
    vdd = decks.vdd()
    middle_vctrl = round(vdd / 2, 5)
    temperatures = ring_temperatures(temperatures)
    home = min(temperatures, key=lambda value: abs(value - corner_temperature))
    order = sorted(temperatures, key=lambda value: (abs(value - home), value))
    ends = (TARGETS[0], TARGETS[-1])
    scans, measured = {}, {}

    # every band at the corner's temperature, the guesses from the fastest and slowest band
    head = heading(base, home)
    found = oscillator_runs(Path(folder), f"ring_ends_{home:+.0f}", [(0, middle_vctrl), (model.BANDS - 1, middle_vctrl)],
                            list(END_GUESSES[0]), head, cost, expected=list(END_GUESSES[1]))
    first, last = found[0, middle_vctrl], found[model.BANDS - 1, middle_vctrl]
    line = line_frequencies(first, last, range(1, model.BANDS - 1))
    found.update(oscillator_runs(Path(folder), f"ring_middle_{home:+.0f}", [(band, middle_vctrl) for band in line],
                                 [GUESS_MARGIN * value for value in line.values()], head, cost, expected=list(line.values())))
    scans[home] = {band: found[band, middle_vctrl] for band in range(model.BANDS)}
    measured[home] = list(range(model.BANDS))

    # the bands around the N = 10 and 20 picks elsewhere, nearest temperature first; a band picked at one
    # temperature is measured at every other, since its curve runs there
    ended, references = set(), {}
    for temperature in order[1:]:
        references[temperature] = scans[min(scans, key=lambda done: abs(done - temperature))]
        scans[temperature], measured[temperature] = dict(references[temperature]), []
    for sweep in range(model.BANDS):
        ended |= {band for temperature in order for band in picks(scans[temperature], ends).values()}
        missing = False
        for temperature in order[1:]:
            todo = sorted((needed_bands(scans[temperature], ends) | ended) - set(measured[temperature]))
            if not todo:
                continue
            missing = True
            name = f"ring_middle_{temperature:+.0f}" + (f"_{sweep}" if sweep else "")
            found = oscillator_runs(Path(folder), name, [(band, middle_vctrl) for band in todo],
                                    [GUESS_MARGIN * scans[temperature][band] for band in todo], heading(base, temperature), cost,
                                    expected=[scans[temperature][band] for band in todo])
            readings = {band: scans[temperature][band] for band in measured[temperature]}
            readings.update({band: found[band, middle_vctrl] for band in todo})
            scans[temperature] = fill_drift(references[temperature], readings)
            measured[temperature] = sorted(readings)
        if not missing:
            break
    else:
        raise measure.MeasurementError("the bands to measure away from the corner's temperature never settled")

    # curves: every target's band at home, the N = 10 and 20 bands at every temperature
    curves, shapes = {}, {}
    for temperature in order:
        nearest = min(shapes, key=lambda done: abs(done - temperature)) if shapes else None
        picked = picks(scans[temperature], TARGETS if temperature == home else ends)
        bands = set(picked.values()) | ended
        wide = {band for target, band in picked.items() if target in ends} | ended
        points, guesses, expected = curve_points(scans[temperature], bands, wide, vdd, shapes.get(nearest))
        found = oscillator_runs(Path(folder), f"ring_curves_{temperature:+.0f}", points, guesses, heading(base, temperature),
                                cost, expected=expected)
        curves[temperature] = {}
        for band in sorted(bands):
            readings = {vctrl: frequency for (code, vctrl), frequency in found.items() if code == band}
            readings[middle_vctrl] = scans[temperature][band]
            vctrls = sorted(readings)
            curves[temperature][str(band)] = {"vctrl": vctrls, "frequency": [readings[vctrl] for vctrl in vctrls]}
        shapes[temperature] = {(band, share): found[band, round(share * vdd, 5)] / scans[temperature][band]
                               for band in bands for share in CURVE_SHARES if (band, round(share * vdd, 5)) in found}
    return {
        "temperatures": list(temperatures),
        "middle_vctrl": middle_vctrl,
        "middle": {str(band): [scans[temperature][band] for temperature in temperatures] for band in range(model.BANDS)},
        "measured": [measured[temperature] for temperature in temperatures],
        "curves": [curves[temperature] for temperature in temperatures],
    }


# Loop filter

def filter_deck():
    """The detector, pump, filter and bias held idle, with a small-signal current into vctrl."""
    lines = [
        supply(),
        static_line("enable", "enable", 1),
        static_line("detect", "detect", 0),
        static_line("preset", "preset", 0),
        static_line("presetb", "presetb", 1),
        "vref ref_src 0 0",
        "xref_driver ref_src ref_clk vdd_bench 0 bench_driver",
        "vfb fb_src 0 0",
        "xfb_driver fb_src fb_clk vdd_bench 0 bench_driver",
        "xloop ref_clk enable detect preset presetb fb_clk up dn vctrl vdd 0 tile_pll_settling",
        f"vhold hold 0 {decks.vdd() / 2:.4f}",
        f"rhold hold vctrl {HOLD_OHMS:g}",
        "iprobe 0 vctrl dc 0 ac 1",
        f".nodeset v(xloop.{loop.BIAS_NODE})=0.6",
        f".options {decks.CONVERGENCE}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 10k 30meg",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        "wrdata filter.txt zr zi",
        "rusage",
        ".endc",
    ]
    return "\n".join(lines)


def fit_filter(hertz, impedance, leak=0.0):
    """R2, C1 and C2 from the impedance at vctrl, by least squares on the relative error. A conductance
    beside the filter is fitted too, starting from leak (the bench's hold resistor)."""
    omega = 2 * numpy.pi * numpy.asarray(hertz)
    impedance = numpy.asarray(impedance)
    total = float(numpy.median(-1 / (omega[:3] * (1 / (1 / impedance[:3] - leak)).imag)))
    admittance = 1 / impedance[-1] - leak
    c2 = float(admittance.imag / omega[-1])
    r2 = float(1 / admittance.real)
    if not (total > c2 > 0 and r2 > 0):
        raise measure.MeasurementError("the impedance at vctrl does not look like R2 and C1 beside C2")

    def residuals(values):
        r2, c1, c2 = numpy.exp(values[:3])
        model_z = 1 / (1 / model.Filter(r2, c1, c2).impedance(1j * omega) + values[3] * 1e-6)
        error = (model_z - impedance) / numpy.abs(impedance)
        return numpy.concatenate([error.real, error.imag])

    start = numpy.concatenate((numpy.log([r2, total - c2, c2]), [leak * 1e6]))
    result = optimize.least_squares(residuals, start, xtol=1e-12, ftol=1e-12)
    worst = float(numpy.max(numpy.abs(residuals(result.x))))
    if worst > 0.02:
        raise measure.MeasurementError(f"the filter fit leaves {100 * worst:.1f} % of the impedance unexplained")
    r2, c1, c2 = numpy.exp(result.x[:3])
    return {"r2": float(r2), "c1": float(c1), "c2": float(c2), "leak_siemens": float(result.x[3] * 1e-6),
            "fit_worst_pct": 100 * worst}


def measure_filter(folder, base, cost):
    log, _ = sim.run(filter_deck(), folder, "filter", head=base)
    cost.add("filter", sim.cpu_seconds(log), 0.0)
    hertz, real, imaginary = read_sweep(Path(folder) / "filter.txt", ("frequency", "zr", "zi"))
    return fit_filter(hertz, real + 1j * imaginary, leak=1 / HOLD_OHMS)


def read_sweep(path, names):
    """Columns of an AC wrdata file, which the transient reader refuses for its frequency scale."""
    try:
        lines = Path(path).read_text().strip().split("\n")
        if lines[0].split() != list(names):
            raise ValueError(f"columns {lines[0].split()}, expected {list(names)}")
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasurementError(f"{path}: cannot read the sweep ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 5 or not numpy.all(numpy.isfinite(table)):
        raise measure.MeasurementError(f"{path}: the sweep is short or garbled")
    return table.T


# Detector and pump

def pump_cycles(errors):
    """Window starts, reference edges and the end of the last window, one cycle per error (the first at 0)."""
    starts, references = [], []
    time = 0.0
    for error in numpy.concatenate(([0.0], errors)):
        starts.append(time)
        references.append(time + PUMP_LEAD + max(-error, 0.0))
        time = references[-1] + max(error, 0.0) + PUMP_RESET + PUMP_TAIL
    return numpy.array(starts), numpy.array(references), time


def _pulses(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.9e} 0", f"{edge + 50e-12:.9e} {vdd:.4f}", f"{edge + 2e-9:.9e} {vdd:.4f}",
                   f"{edge + 2.05e-9:.9e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pump_deck(vctrls, errors, name="pump"):
    """ref_clk and fb_clk through bench drivers into the detector, pump, filter and bias, the fb_clk edge
    moved by the next error every cycle; one transient a vctrl."""
    vdd = decks.vdd()
    starts, references, stop = pump_cycles(errors)
    feedback = references + numpy.concatenate(([0.0], errors))
    lines = [
        supply(),
        static_line("enable", "enable", 1),
        static_line("detect", "detect", 1),
        static_line("preset", "preset", 0),
        static_line("presetb", "presetb", 1),
        f"vref ref_src 0 {_pulses(references, vdd)}",
        "xref_driver ref_src ref_clk vdd_bench 0 bench_driver",
        f"vfb fb_src 0 {_pulses(feedback, vdd)}",
        "xfb_driver fb_src fb_clk vdd_bench 0 bench_driver",
        "xloop ref_clk enable detect preset presetb fb_clk up dn vctrl vdd 0 tile_pll_settling",
        "cw_up up 0 5f",
        "cw_dn dn 0 5f",
        f"vhold hold 0 {vctrls[0]:.5f}",
        f"rhold hold vctrl {HOLD_OHMS:g}",
        f".nodeset v(xloop.{loop.BIAS_NODE})=0.6",
        # trap stopped with a time step too small at one fb_clk edge in every row at ss; gear runs through
        # and moves a cycle's charge by 0.4 fC or less against trap at tt. KLU gave the same charges within
        # 0.01 fC in three quarters of the time.
        f".options method=gear klu {decks.CONVERGENCE}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    c1_node = f"xloop.{loop.c1_node()}"
    for index, vctrl in enumerate(vctrls):
        lines += [f"alter vhold dc = {vctrl:.5f}", f"tran 1p {stop:.6g} 0 20p",
                  f"wrdata {name}{index}.txt v(ref_clk) v(fb_clk) v(up) v(dn) v(vctrl) v({c1_node})", "destroy all"]
    lines += ["rusage", ".endc"]
    return "\n".join(lines), starts, stop, stop * 1e9 * len(vctrls)


def pump_charges(data, starts, stop, loop_filter, vdd, hold):
    """Per cycle after the first: the detector's error, the net charge into the filter, and the UP and DN widths."""
    time = data["time"]
    control, plate = _column(data, "vctrl"), _column(data, f"xloop.{loop.c1_node()}")
    stored = loop_filter["c1"] * plate + loop_filter["c2"] * control
    held = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * ((hold - control[1:]) + (hold - control[:-1])) / 2)))
    stored = stored - held / HOLD_OHMS
    ref = measure.crossings(time, _column(data, "ref_clk"), vdd / 2, "rise")
    fb = measure.crossings(time, _column(data, "fb_clk"), vdd / 2, "rise")
    bounds = numpy.append(starts, stop)
    rows = []
    for begin, end in zip(bounds[1:-1], bounds[2:]):
        inside = lambda times: times[(times > begin) & (times < end)]
        ref_edge, fb_edge = inside(ref), inside(fb)
        if len(ref_edge) != 1 or len(fb_edge) != 1:
            raise measure.MeasurementError(f"the cycle at {begin * 1e9:.1f} ns holds {len(ref_edge)} reference and {len(fb_edge)} feedback edges")
        charge = numpy.diff(numpy.interp([begin, end], time, stored))[0]
        widths = []
        for node in ("up", "dn"):
            rises = inside(measure.crossings(time, _column(data, node), vdd / 2, "rise"))
            falls = measure.crossings(time, _column(data, node), vdd / 2, "fall")
            if len(rises) != 1:
                raise measure.MeasurementError(f"{len(rises)} {node} pulses in the cycle at {begin * 1e9:.1f} ns")
            fall = falls[falls > rises[0]]
            if len(fall) == 0 or fall[0] > end:
                raise measure.MeasurementError(f"the {node} pulse at {rises[0] * 1e9:.2f} ns does not fall inside its cycle")
            widths.append(fall[0] - rises[0])
        rows.append((fb_edge[0] - ref_edge[0], charge, widths[0], widths[1]))
    return rows


def measure_pump(folder, loop_filter, base, cost, vctrls=None, errors_ps=PUMP_ERRORS_PS, name="pump"):
    """The pump table at each vctrl (the window's edges and middle unless given) and the detector's reset
    width."""
    vdd = decks.vdd()
    vctrls = [share * vdd for share in PUMP_SHARES] if vctrls is None else list(vctrls)
    errors = numpy.array(errors_ps) * 1e-12
    deck, starts, stop, simulated = pump_deck(vctrls, errors, name)
    log, _ = sim.run(deck, folder, name, head=base)
    cost.add(name, sim.cpu_seconds(log), simulated)
    order = numpy.argsort(errors)
    charges, measured, levels, resets = [], [], [], []
    for index in range(len(vctrls)):
        data = waveform.read_wrdata(Path(folder) / f"{name}{index}.txt")
        rows = numpy.array(pump_charges(data, starts, stop, loop_filter, vdd, vctrls[index]))
        measured.append(rows[order, 0])
        charges.append(rows[order, 1].tolist())
        levels.append(float(numpy.mean(_column(data, "vctrl"))))
        near = numpy.abs(rows[:, 0]) < 1e-9
        resets += list(rows[near, 2] - numpy.maximum(rows[near, 0], 0)) + list(rows[near, 3] - numpy.maximum(-rows[near, 0], 0))
    for level, target in zip(levels, vctrls):
        # the row's charge pulls vctrl off its hold by a few tens of mV, not by a tenth of the supply
        if abs(level - target) > 0.1 * vdd:
            raise measure.MeasurementError(f"vctrl sat at {level:.3f} V in the row held at {target:.3f} V")
    measured = numpy.array(measured)
    if numpy.ptp(measured, axis=0).max() > 2e-12:
        raise measure.MeasurementError("the detector's error at one programmed shift differs by more than 2 ps between runs")
    return {
        "vctrl": levels,
        "error": numpy.mean(measured, axis=0).tolist(),
        "charge": charges,
    }, float(numpy.median(resets))


# Preset source

def preset_deck(c1):
    """bias_beta, pump_filter and vc_window as tile_pll_settling joins them, the pump idle, and ring_vco's three
    V-to-I gates on vctrl; both preset gates close at PRESET_START with vctrl and C1 at 0 V."""
    lines = [
        supply(),
        static_line("enable", "enable", 1),
        static_line("detect", "detect", 0),
        stepped_line("preset", "preset", 0, 1, PRESET_START),
        stepped_line("presetb", "presetb", 1, 0, PRESET_START),
        "vref ref_src 0 0",
        "xref_driver ref_src ref_clk vdd_bench 0 bench_driver",
        "vfb fb_src 0 0",
        "xfb_driver fb_src fb_clk vdd_bench 0 bench_driver",
        "xloop ref_clk enable detect preset presetb fb_clk up dn vctrl vdd 0 tile_pll_settling",
        "vring ring 0 {vdd/2}",
        "xbranch_a ring vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=13.2 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98",
        "xbranch_b ring vctrl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58",
        "xpair_a ring vctrl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16",
        f".nodeset v(xloop.{loop.BIAS_NODE})=0.6",
        f".ic v(vctrl)=0 v(xloop.{c1})=0",
        f".options method=trap {decks.CONVERGENCE}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {PRESET_STOP * 1e9:g}n 0 2n",
        f"wrdata preset.txt v(vctrl) v(xloop.{c1})",
        "rusage",
        ".endc",
    ]
    return "\n".join(lines)


def measure_preset(folder, loop_filter, base, cost):
    """The preset source that moves the model's filter as vctrl and C1 move on transistors."""
    c1 = loop.c1_node()
    log, _ = sim.run(preset_deck(c1), folder, "preset", head=base)
    cost.add("preset", sim.cpu_seconds(log), PRESET_STOP * 1e9)
    data = waveform.read_wrdata(Path(folder) / "preset.txt")
    curves = {"vctrl": _column(data, "vctrl"), "c1": _column(data, f"xloop.{c1}")}
    capacitance = loop_filter["c1"] + loop_filter["c2"]
    return preset.fit_preset(data["time"], curves, PRESET_START, capacitance)


# Dividers

def measure_dividers(folder, band, vctrl, base, cost):
    """Delay from a ring_out edge to the fb_clk edge it causes, and how many ring cycles fb_clk stays high."""
    # The counter's first terminal count came 29 to 30 ns into the run at tt and ff; at M = 5 the next
    # follow every 10 ns, so 50 ns holds at least one whole fb_clk pulse after it.
    stop_ns = 50.0
    # gear, since with trap the counter took some 20 Newton iterations a step at ss (375 CPU s against 36);
    # the delay moved by 3 to 4 ps
    lines = [line.replace("method=trap", "method=gear") for line in decks.ring_lines(band, vctrl, counter=5)]
    lines.insert(lines.index(".control"), ".options klu")
    lines += [f"tran 1p {stop_ns}n 0 15p", "wrdata divide0.txt v(ring_out) v(fb_clk)", "rusage", ".endc"]
    log, _ = sim.run("\n".join(lines), folder, "divider", head=base)
    cost.add("divider", sim.cpu_seconds(log), stop_ns)
    data = waveform.read_wrdata(Path(folder) / "divide0.txt")
    time, vdd = data["time"], decks.vdd()
    ring = measure.crossings(time, _column(data, "ring_out"), vdd / 2, "rise")
    rises = measure.crossings(time, _column(data, "fb_clk"), vdd / 2, "rise")
    falls = measure.crossings(time, _column(data, "fb_clk"), vdd / 2, "fall")
    rises = rises[rises > 5e-9]
    delays, highs = [], []
    ring_period = measure.period(ring[ring > 2e-9])
    for rise in rises:
        before = ring[ring <= rise]
        after = falls[falls > rise]
        if len(before) and len(after):
            delays.append(rise - before[-1])
            highs.append((after[0] - rise) / ring_period)
    if not delays:
        raise measure.MeasurementError("no whole feedback pulse after a ring edge")
    return float(numpy.median(delays)), float(numpy.median(highs))


# Whole corner

def fit_corner(folder, base=None, temperatures=TEMPERATURES):
    """Every block run of the corner and the parameters that they give, as the JSON dictionary. The ring
    runs at the given temperatures only."""
    folder = Path(folder)
    base = base if base is not None else sim.header()
    corner = sim.corner_from_environment()
    vdd = decks.vdd()
    cost = Cost()

    temperatures = ring_temperatures(temperatures)
    ring = measure_ring(folder, base, cost, corner.temp, temperatures)
    loop_filter = measure_filter(folder, base, cost)
    pump, reset_width = measure_pump(folder, loop_filter, base, cost, errors_ps=FIT_ERRORS_PS)
    nearest = min(range(len(temperatures)), key=lambda index: abs(temperatures[index] - corner.temp))
    middle = {int(band): values[nearest] for band, values in ring["middle"].items()}
    band = picks(middle, [loop.TARGET_HZ])[loop.TARGET_HZ]
    delay, high_cycles = measure_dividers(folder, band, vdd / 2, base, cost)
    source = measure_preset(folder, loop_filter, base, cost)

    parameters = {
        "generated": f"by {GENERATOR} from transistor runs at the corner; not to be edited",
        "corner": {"name": corner.name, "process": corner.process, "vdd": vdd, "temperature": corner.temp,
                   "passives": corner.passives},
        "filter": {key: loop_filter[key] for key in ("r2", "c1", "c2")},
        "detector": {"reset_width": reset_width},
        "pump": {**pump, "legs": PUMP_LEGS, "slow_legs": SLOW_BAND_LEGS},
        "ring": ring,
        "dividers": {"delay": delay, "high_cycles": high_cycles},
        "window": {"low": vdd / 3, "high": 2 * vdd / 3, "seconds": WINDOW_SECONDS},
        "preset": {"voltage": source.voltage, "resistance": source.resistance},
        "source": {
            "ring": "ring_vco with bias_beta, div2_tspc and clock_buffer into 0.5 pF, vctrl a DC source; every band "
                    "at VDD/2 and the picked bands at 0.2, 1/3, 2/3 and 0.8 VDD, at each temperature",
            "filter": f"AC impedance at vctrl of tile_pll_settling held idle, fitted within {loop_filter['fit_worst_pct']:.2f} %",
            "pump": "tile_pll_settling (bias_beta, pfd, pump_filter) with ref_clk and fb_clk through bench drivers, "
                    "the fb_clk edge stepped every cycle; net charge C1 dV1 + C2 dV2 over each cycle",
            "detector": "UP and DN widths of the pump runs less the error, for errors within 1 ns",
            "dividers": f"ring_vco into div2_tspc and counter_div at M = 5, band {band}, vctrl VDD/2",
            "window": "nominal trips VDD/3 and 2VDD/3 and 200 kohm with 1 pF at each input",
            "preset": f"bias_beta into pump_filter's two preset gates, vc_window and ring_vco's V-to-I gates on "
                      f"vctrl, from 0 V: the settled vctrl, and C1 + C2 of the filter above behind the resistance "
                      f"whose time constant ({1e9 * source.tau:.0f} ns) best matches the times of vctrl and C1 to "
                      f"63 ... 99.5 % of the move, within {source.worst_ns:.0f} ns",
            "runs": cost.runs,
            "cpu_s": round(cost.seconds, 1),
        },
    }
    model.Parameters.from_dict(parameters)
    return parameters, cost


def main():
    parser = argparse.ArgumentParser(description="Fit the loop model's parameters at one corner from transistor runs")
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder")
    options = parser.parse_args()
    # the deck helpers read the corner's supply from the environment, as under signoff
    os.environ["SIGNOFF_CORNER"] = options.corner
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_HEADER"):
        os.environ.pop(name, None)
    folder = Path(options.folder or f"build/fit_{options.corner}")
    try:
        parameters, cost = fit_corner(folder, sim.header(sim.CORNERS[options.corner]))
    except (sim.SimulationError, measure.MeasurementError, model.ModelError) as error:
        sys.exit(f"fit failed: {error}")
    parameters["generated"] = f"by {GENERATOR} --corner {options.corner} --out {options.out}; not to be edited"
    Path(options.out).write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"wrote {options.out} from {cost.seconds:.0f} CPU s of ngspice")


if __name__ == "__main__":
    main()
