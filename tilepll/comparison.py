"""The loop model against the whole transistor loop on a 2 ns reference phase step at N = 20."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import decks, fit, loop, measure, model, sim, waveform
from .decks import PERIOD
from .fit import Cost

STEP = 2e-9
AFTER = 0.6e-6
# reference periods in lock before the step, after the detector's release; the model starts from the
# transistors' own state there, so a longer lead-in only costs time
BEFORE = 2
# pump table rows either side of the lock point, and errors for a step that makes the feedback lead
ROW_SPACING = 0.06
CURVE_REACH = 0.35
STEP_ERRORS_PS = (0, 40, -40, 120, -120, 300, -300, 600, -600, 1000, -1000, -1600, -2500)


@dataclass
class Comparison:
    error_pct: float
    transistor: numpy.ndarray
    model: numpy.ndarray
    notes: list = field(default_factory=list)


def stepped_reference(first_edge, step_index, count):
    """The 50 MHz reference through the bench's pad-like driver, its edges from step_index on moved STEP later."""
    vdd = decks.vdd()
    points = ["0 0"]
    for index in range(count):
        edge = first_edge + index * PERIOD + (STEP if index >= step_index else 0.0)
        points += [f"{edge:.9e} 0", f"{edge + 50e-12:.9e} {vdd:.4f}", f"{edge + PERIOD / 2:.9e} {vdd:.4f}",
                   f"{edge + PERIOD / 2 + 50e-12:.9e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\nxref_driver ref_src ref_clk vdd_bench 0 bench_driver"


def step_deck(band, vctrl, detect_at, first_edge, step_index, stop, saves=()):
    """The whole loop on transistors started as the loop bench starts it in lock, with the stepped reference."""
    c1_node = f"xpll.{loop.c1_node()}"
    vectors = " ".join([f"v(ref_clk) v(fb_clk) v(vctrl) v({c1_node})", *saves])
    count = int((stop - first_edge) / PERIOD) + 2
    lines = [
        loop.controls(band, enable=1, detect=(0, 1, detect_at), preset=0),
        stepped_reference(first_edge, step_index, count),
        "xpll ref_clk band[3] band[2] band[1] band[0] m[3] m[2] m[1] m[0] enable detect preset presetb "
        "clk_out fb_clk up dn vctrl vdd 0 tile_pll",
        "cload clk_out 0 0.5p",
        f".ic v(vctrl)={vctrl:.5f} v({c1_node})={vctrl:.5f} v(xpll.{loop.RING_KICK})=0",
        f".nodeset v(xpll.{loop.BIAS_NODE})=0.6",
        f".options method=trap klu {decks.CONVERGENCE}",
        f".save {vectors}",
        f".tran 2p {stop:.6g} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata step.txt {vectors}",
        "rusage",
        ".endc",
    ]
    return "\n".join(lines)


def model_parameters(folder, band, curve, vctrl, delay, high_cycles, temperature, cost, base=None):
    """The model from the loop bench's own runs: the band's tuning curve, the divider delay, the filter's
    impedance and a pump table around the lock point."""
    base = base if base is not None else sim.header()
    vdd = decks.vdd()
    vctrls, frequencies = (numpy.asarray(values, dtype=float) for values in curve)
    order = numpy.argsort(vctrls)
    # the curve near the lock point only; the ring's flat foot below about 0.4 V is of no use to a step
    near = numpy.abs(vctrls[order] - vctrl) <= CURVE_REACH
    vctrls, frequencies = vctrls[order][near], frequencies[order][near]
    # the table's reference point is the lock point here, since no search runs on it
    middle = float(numpy.exp(model._Curve(vctrls, numpy.log(frequencies))(vctrl)))
    ring = model.Ring([temperature], vctrl, {band: [middle]}, [{band: (vctrls, frequencies)}], complete=False)
    loop_filter = fit.measure_filter(folder, base, cost)
    rows = [vctrl - ROW_SPACING, vctrl + ROW_SPACING]
    pump, reset_width = fit.measure_pump(folder, loop_filter, base, cost, rows, STEP_ERRORS_PS, name="step_pump")
    return model.Parameters(
        corner={"name": sim.corner_from_environment().name, "vdd": vdd, "temperature": temperature},
        filter=model.Filter(loop_filter["r2"], loop_filter["c1"], loop_filter["c2"]),
        pump=model.Pump(pump["vctrl"], pump["error"], pump["charge"]),
        reset_width=reset_width,
        ring=ring,
        divider_delay=delay,
        feedback_high_cycles=high_cycles,
        window_low=vdd / 3,
        window_high=2 * vdd / 3,
        window_seconds=fit.WINDOW_SECONDS,
        preset_voltage=vdd / 2,
        preset_resistance=fit.PRESET_OHMS,
        legs=fit.PUMP_LEGS,
        slow_legs=fit.SLOW_BAND_LEGS,
    )


def high_cycles(run):
    """How many output cycles fb_clk stays high, from a transistor run."""
    rises, falls = loop.rising(run.data, "fb_clk"), measure.crossings(run.data["time"], run.data["v(fb_clk)"], decks.vdd() / 2, "fall")
    output = measure.period(loop.rising(run.data, "clk_out"))
    widths = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
    if not widths:
        raise measure.MeasurementError("no whole fb_clk pulse in the run")
    return float(numpy.median(widths)) / output


@dataclass
class Stepped:
    """A transistor run with the stepped reference."""

    data: dict
    step_edge: float
    analysis_seconds: float
    simulated_ns: float


def stepped_run(folder, band, vctrl, aligned, phase_error, before=BEFORE, saves=()):
    """The whole loop on transistors started in lock with the reference's first edge phase_error ahead of
    the aligned feedback edge, and the reference's edges from index before on moved STEP later."""
    folder = Path(folder)
    first_edge = aligned - phase_error
    step_edge = first_edge + before * PERIOD + STEP
    stop = step_edge + AFTER + PERIOD / 2
    log, _ = sim.run(step_deck(band, vctrl, aligned - 8e-9, first_edge, before, stop, saves), folder, "step")
    data = waveform.read_wrdata(folder / "step.txt")
    return Stepped(data, step_edge, sim.cpu_seconds(log), stop * 1e9)


def rows_parameters(folder, temperature, base=None):
    """The model as fit.fit_corner gives it to the bandwidth and phase-margin rows, with the ring run at the
    one temperature; its runs and parameters go into folder/rows_fit."""
    folder = Path(folder) / "rows_fit"
    data, cost = fit.fit_corner(folder, base, temperatures=(temperature,))
    parameters = model.Parameters.from_dict(data, "the rows' fit")
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    return parameters, cost


def local_parameters(folder, band, curve, vctrl, delay, probe, temperature):
    """The model fitted to the loop bench's own runs, with what its fits cost."""
    cost = Cost()
    parameters = model_parameters(Path(folder), band, curve, vctrl, delay, high_cycles(probe), temperature, cost)
    return parameters, cost


def step_error_pct(model_errors, transistor_errors):
    """100 max |e_model - e_transistor| / STEP over the cycles after the step, and the cycle where it is."""
    model_errors = numpy.asarray(model_errors, dtype=float)
    transistor_errors = numpy.asarray(transistor_errors, dtype=float)
    if model_errors.shape != transistor_errors.shape or model_errors.ndim != 1 or model_errors.size == 0:
        raise measure.MeasurementError(f"{model_errors.size} model and {transistor_errors.size} transistor cycles "
                                       "after the step")
    if not (numpy.all(numpy.isfinite(model_errors)) and numpy.all(numpy.isfinite(transistor_errors))):
        raise measure.MeasurementError("a phase error after the step is not a number")
    difference = numpy.abs(model_errors - transistor_errors)
    worst = int(numpy.argmax(difference))
    return float(100 * difference[worst] / STEP), worst


def ring_notes(parameters, band, vctrl, kvco, temperature, name):
    """The model's ring at the transistors' lock point against the oscillator runs there (1 GHz at vctrl, Kvco
    from the secant), and, where the table holds every band, whether the model's own search picks the same band."""
    frequency = float(parameters.ring.frequency(band, vctrl, temperature))
    gain = float(parameters.ring.gain(band, vctrl, temperature))
    lines = [
        f"{name}: band {band} at vctrl {vctrl:.4f} V runs at {frequency / 1e6:.1f} MHz "
        f"({100 * (frequency / loop.TARGET_HZ - 1):+.2f} % from the transistors' 1 GHz)",
        f"{name}: Kvco there {gain / 1e6:.0f} MHz/V against the transistors' secant {kvco / 1e6:.0f} MHz/V "
        f"({100 * (gain / kvco - 1):+.1f} %)",
    ]
    if sorted(parameters.ring.middle) == list(range(model.BANDS)):
        picked = parameters.ring.search(loop.TARGET_HZ, temperature)
        lines.append(f"{name}: its search picks band {picked} for 1 GHz"
                     + ("" if picked == band else f", not the transistors' {band}"))
    return lines


def compare_run(parameters, band, run, temperature, lock_vctrl, name="step comparison"):
    """The model against a stepped transistor run, started from the transistors' state before the step.
    vctrl and the C1 node keep their distance from the transistors' lock vctrl (lock_vctrl) but start from
    the model's own lock vctrl for the same frequency, so that the model's small error in the ring's
    frequency does not enter the step as a frequency step of its own."""
    # transistors
    data, step_edge = run.data, run.step_edge
    ref_edges = loop.rising(data, "ref_clk")
    fb_edges = loop.rising(data, "fb_clk")
    stepped = ref_edges[(ref_edges > step_edge - PERIOD / 2) & (ref_edges <= step_edge + AFTER)]
    if len(stepped) < int(AFTER / PERIOD):
        raise measure.MeasurementError(f"only {len(stepped)} reference edges in the {AFTER * 1e6:.1f} us after the step")
    transistor = measure.phase_errors(stepped, fb_edges)

    # the model from the transistors' state half a period before the moved edge
    start = step_edge - STEP - PERIOD / 2
    model_lock = parameters.ring.lock_vctrl(band, loop.TARGET_HZ, temperature)
    if model_lock is None:
        raise model.ModelError(f"the model's band {band} does not reach {loop.TARGET_HZ / 1e6:.0f} MHz")
    shift = model_lock - lock_vctrl
    vctrl_now = float(numpy.interp(start, data["time"], loop.voltage(data, "vctrl"))) + shift
    plate_now = float(numpy.interp(start, data["time"], loop.voltage(data, f"xpll.{loop.c1_node()}"))) + shift
    following = fb_edges[fb_edges > start]
    if len(following) == 0:
        raise measure.MeasurementError("no feedback edge after the model's start")
    controls = model.Controls(band=band, m=loop.COUNT, preset=False, enable=True, temperature=temperature)
    modelled = model.Loop(parameters, temperature)
    nominal = step_edge - STEP
    modelled.lock(controls, vctrl_now, float(following[0]) - nominal, nominal, plate=plate_now)
    # the model's periods are exactly 20 ns, so it gets the nominal edges from the first moved one on
    errors = []
    for index in range(len(stepped)):
        period = modelled.period(float(stepped[0]) + index * PERIOD, controls)
        if period.phase_error is None:
            raise model.ModelError("the model lost its feedback edge after the step")
        errors.append(period.phase_error)
    errors = numpy.array(errors)

    error_pct, worst = step_error_pct(errors, transistor)
    result = Comparison(error_pct, transistor, errors)
    result.notes = [
        f"{name}: transistor phase error per cycle (ps) {numpy.round(transistor * 1e12, 1).tolist()}",
        f"{name}: model phase error per cycle (ps) {numpy.round(errors * 1e12, 1).tolist()}",
        f"{name}: largest difference at cycle {worst} after the step",
        f"{name}: model started at {start * 1e9:.2f} ns from vctrl {vctrl_now:.4f} V and C1 {plate_now:.4f} V, the "
        f"transistors' state moved by {shift * 1e3:+.2f} mV from their lock vctrl {lock_vctrl:.4f} V to the model's",
    ]
    return result
