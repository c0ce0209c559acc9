"""Figures from simulated waveforms: edges, periods, phase, pulse counts, band tables, spur and power."""

import math
from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall", "both")

# numpy 2 renamed trapz
_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""


# Input checks

def _array(name, values, minimum=0):
    if values is None:
        raise MeasurementError(f"{name}: no data")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinity")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: not finite ({number})")
    if positive and number <= 0:
        raise MeasurementError(f"{name}: must be positive, got {number}")
    return number


def _edges(name, edges, minimum=0):
    array = _array(name, edges, minimum)
    if np.any(np.diff(array) < 0):
        raise MeasurementError(f"{name}: edge times out of order")
    return array


def _waveform(time, value):
    time = _array("time", time, 2)
    value = _array("value", value, 2)
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} samples and value {value.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


# Edges and periods

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly between samples.

    A sample exactly at the level counts as above it. A valid waveform that never crosses gives an
    empty array, since a dead clock is a result and not a fault of the data.
    """
    time, value = _waveform(time, value)
    level = _number("level", level)
    if edge not in EDGES:
        raise MeasurementError(f"edge must be one of {EDGES}, got {edge!r}")

    above = value >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    chosen = {"rise": rising, "fall": falling, "both": np.union1d(rising, falling)}[edge]

    before, after = value[chosen], value[chosen + 1]
    fraction = (level - before) / (after - before)
    return time[chosen] + fraction * (time[chosen + 1] - time[chosen])


def period(edges):
    """Mean period from the first to the last edge over the count of intervals."""
    edges = _edges("edges", edges, 3)
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasurementError("edges span no time")
    return span / (edges.size - 1)


def frequency(edges):
    return 1.0 / period(edges)


def frequency_of(time, value, level, skip=0):
    """Frequency from the rising crossings, leaving out the first skip edges (start-up)."""
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise MeasurementError(f"skip must be a count of edges, got {skip!r}")
    edges = crossings(time, value, level, "rise")
    if edges.size - skip < 3:
        raise MeasurementError(f"{edges.size} rising edges, {skip} skipped: fewer than 3 left")
    return frequency(edges[skip:])


# Phase

def phase_errors(ref_edges, fb_edges):
    """Detector phase error per reference edge: nearest fb edge minus the reference edge.

    Positive means fb lags. Where two fb edges are equally near, the earlier one is taken.
    """
    ref = _edges("ref_edges", ref_edges, 1)
    fb = _edges("fb_edges", fb_edges, 1)
    later = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    earlier = np.clip(later - 1, 0, fb.size - 1)
    use_later = np.abs(fb[later] - ref) < np.abs(fb[earlier] - ref)
    nearest = np.where(use_later, fb[later], fb[earlier])
    return nearest - ref


def fit_ideal_clock(edges, t_start, t_stop, period=None):
    """Least-squares ideal clock (t0, period) through the edges inside [t_start, t_stop].

    The k-th edge of the window is matched to t0 + k*period. With period given only t0 is fitted.
    """
    edges = _edges("edges", edges)
    t_start, t_stop = _number("t_start", t_start), _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasurementError("fit window is empty")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    index = np.arange(inside.size, dtype=float)

    if period is not None:
        period = _number("period", period, positive=True)
        if inside.size < 1:
            raise MeasurementError("no edge inside the fit window")
        return float(np.mean(inside - index * period)), period

    if inside.size < 3:
        raise MeasurementError(f"{inside.size} edges inside the fit window, at least 3 needed")
    slope, intercept = np.polyfit(index, inside, 1)
    return float(intercept), float(slope)


def phase_displacement(edges, t0, period):
    """2*pi*(edge - ideal)/period for every edge, positive when the edge is late.

    Edges are numbered in order, edge 0 being the first one at or after t0 - period/2, and edge k
    is compared with t0 + k*period. Numbering instead of taking the nearest ideal edge makes a lost
    or extra pulse show as 2*pi rather than wrap away. The half period of slack keeps a fitted t0
    that lands a little after its own edge from numbering the next edge 0.
    """
    edges = _edges("edges", edges, 1)
    t0 = _number("t0", t0)
    period = _number("period", period, positive=True)
    first = np.searchsorted(edges, t0 - period / 2)
    if first >= edges.size:
        raise MeasurementError("no edge at or after t0")
    index = np.arange(edges.size) - first
    return 2 * np.pi * (edges - (t0 + index * period)) / period


def peak_phase_displacement(edges, fit_start, fit_stop, after, period=None):
    """Signed displacement of largest size among the edges after `after`.

    The ideal clock is fitted to the edges in [fit_start, fit_stop] before the event, its period too
    unless `period` is given.
    """
    edges = _edges("edges", edges)
    after = _number("after", after)
    if after < _number("fit_stop", fit_stop):
        raise MeasurementError("the fit window must end before the event")
    t0, fitted = fit_ideal_clock(edges, fit_start, fit_stop, period)
    displacement = phase_displacement(edges, t0, fitted)[edges > after]
    if displacement.size == 0:
        raise MeasurementError("no edge after the event")
    return float(displacement[np.argmax(np.abs(displacement))])


# Pulse counts

def count_in_windows(edges, boundaries):
    """Number of edges in each window [b_k, b_k+1)."""
    edges = _edges("edges", edges)
    boundaries = _array("boundaries", boundaries, 2)
    if np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("window boundaries are not strictly increasing")
    return np.diff(np.searchsorted(edges, boundaries, side="left"))


def edges_per_period(out_edges, ref_edges, shift=0.0):
    """Output edges within each reference period [r_k + shift, r_k+1 + shift).

    In a locked loop the output edges sit near the reference edges, offset by the divider delay. A
    shift that puts the boundaries half an output period away from them (boundary_shift) keeps
    jitter out of the counts.
    """
    ref = _edges("ref_edges", ref_edges, 2)
    return count_in_windows(out_edges, ref + _number("shift", shift))


def boundary_shift(out_edges, ref_edges):
    """The shift for edges_per_period that puts every boundary half an output period from the output edges.

    The output edges' phase against the reference is a circular mean, so a phase near half an output
    period, where the nearest edge flips between two, still gives one answer.
    """
    out = _edges("out_edges", out_edges, 3)
    ref = _edges("ref_edges", ref_edges, 1)
    out_period = float(np.median(np.diff(out)))
    if out_period <= 0:
        raise MeasurementError("output edges span no time")
    pointer = np.mean(np.exp(2j * np.pi * phase_errors(ref, out) / out_period))
    if abs(pointer) < 1e-6:
        raise MeasurementError("output edges hold no phase against the reference")
    return out_period * (np.angle(pointer) / (2 * np.pi) - 0.5)


def error_pulses(out_edges, period, t_first, t_end):
    """Missing plus extra output pulses against an ideal clock with edges at t_first + k*period.

    Each aligned edge owns the window from half a period before it to half a period after it, every
    window that ends by t_end must hold exactly one edge, and the result is the sum of |count - 1|.
    """
    period = _number("period", period, positive=True)
    t_first, t_end = _number("t_first", t_first), _number("t_end", t_end)
    windows = math.floor((t_end - t_first) / period + 0.5 + 1e-9)
    if windows < 1:
        raise MeasurementError("no whole window between t_first and t_end")
    boundaries = t_first + (np.arange(windows + 1) - 0.5) * period
    counts = count_in_windows(out_edges, boundaries)
    return int(np.sum(np.abs(counts - 1)))


def slips(ref_edges, fb_edges, after):
    """Reference periods after `after` whose fb edge count differs from 1.

    Each reference edge owns the window between the midpoints with its neighbours, so a detector
    error under half a reference period never moves an fb edge into the next count. Windows whose
    reference edge is at or after `after` and has a neighbour on each side are counted.
    """
    ref = _edges("ref_edges", ref_edges, 3)
    after = _number("after", after)
    middles = (ref[:-1] + ref[1:]) / 2
    counts = count_in_windows(fb_edges, middles)
    owners = ref[1:-1]
    counted = counts[owners >= after]
    if counted.size == 0:
        raise MeasurementError("no whole reference period after the given time")
    return int(np.count_nonzero(counted != 1))


# Band tables

@dataclass(frozen=True)
class BandOverlap:
    overlaps_pct: list
    minimum_pct: float
    code0_fastest: bool


@dataclass(frozen=True)
class FineRanges:
    per_band: dict
    minimum_high_low: float
    minimum_high_mid: float
    minimum_mid_low: float


def _band_table(bands, codes=None):
    """{code: (f_low, f_mid, f_high)} after the checks every band table must pass."""
    if bands is None:
        raise MeasurementError("no band table")
    table = {}
    for row in bands:
        try:
            code, *values = row
        except (TypeError, ValueError):
            raise MeasurementError(f"band row {row!r} is not (code, f_low, f_mid, f_high)") from None
        if len(values) != 3:
            raise MeasurementError(f"band row {row!r} is not (code, f_low, f_mid, f_high)")
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasurementError(f"band code {code!r} is not an integer")
        if code in table:
            raise MeasurementError(f"band {code} appears twice")
        low, middle, high = (_number(f"band {code} frequency", value, positive=True) for value in values)
        if not low < middle < high:
            raise MeasurementError(f"band {code}: need f_low < f_mid < f_high, got {low:g}, {middle:g}, {high:g}")
        table[int(code)] = (low, middle, high)

    expected = set(range(len(table))) if codes is None else {int(code) for code in codes}
    missing = sorted(expected - set(table))
    if missing:
        raise MeasurementError(f"bands missing: {missing}")
    unexpected = sorted(set(table) - expected)
    if unexpected:
        raise MeasurementError(f"bands not expected: {unexpected}")
    if len(table) < 2:
        raise MeasurementError("fewer than two bands")
    return dict(sorted(table.items()))


def band_overlap(bands, codes=None):
    """Overlap of each pair of bands adjacent in frequency, in percent, and the smallest.

    bands holds (code, f_low, f_mid, f_high) rows taken at VDD/3, VDD/2 and 2VDD/3, in any order.
    The codes must be 0 ... n-1, or exactly `codes` where given. f_mid must be strictly monotonic
    in the code, since the band search relies on it. code0_fastest tells the direction found.
    For slower band s and faster band f: overlap = (f_high(s) - f_low(f)) / (f_high(s) - f_low(s)).
    """
    table = _band_table(bands, codes)
    middles = np.array([values[1] for values in table.values()])
    steps = np.diff(middles)
    if np.all(steps < 0):
        code0_fastest = True
    elif np.all(steps > 0):
        code0_fastest = False
    else:
        raise MeasurementError("f_mid is not monotonic in the code")

    by_frequency = sorted(table.values(), key=lambda values: values[1])
    overlaps = []
    for slower, faster in zip(by_frequency, by_frequency[1:]):
        overlaps.append(100 * (slower[2] - faster[0]) / (slower[2] - slower[0]))
    return BandOverlap(overlaps, min(overlaps), code0_fastest)


def largest_step(bands, codes=None):
    """Largest ratio of f_mid between adjacent codes, less one (0.20 for a 20 % step)."""
    table = _band_table(bands, codes)
    middles = np.array([values[1] for values in table.values()])
    ratios = middles[1:] / middles[:-1]
    return float(np.max(np.maximum(ratios, 1 / ratios)) - 1)


def fine_ranges(bands, codes=None):
    """Per band f_high/f_low, f_high/f_mid and f_mid/f_low, with the minimum of each."""
    table = _band_table(bands, codes)
    per_band = {code: (high / low, high / middle, middle / low) for code, (low, middle, high) in table.items()}
    columns = list(zip(*per_band.values()))
    return FineRanges(per_band, min(columns[0]), min(columns[1]), min(columns[2]))


# Small-signal transfers

def corner_frequency(frequency, magnitude, drop_db=3.0103):
    """Frequency where a low-pass magnitude first falls drop_db below its value at the sweep's lowest
    frequency, interpolated in dB against log frequency."""
    frequency = _array("frequency", frequency, 3)
    if magnitude is None:
        raise MeasurementError("magnitude: no data")
    try:
        magnitude = np.abs(np.asarray(magnitude, dtype=complex))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"magnitude: not numbers ({error})") from None
    magnitude = _array("magnitude", magnitude, 3)
    if frequency.size != magnitude.size:
        raise MeasurementError(f"frequency has {frequency.size} points and magnitude {magnitude.size}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level <= -drop_db)[0]
    if below.size == 0:
        raise MeasurementError(f"the magnitude falls by only {-level.min():.2f} dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    share = (-drop_db - level[index - 1]) / (level[index] - level[index - 1])
    return float(10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])))


# Spur and power

def spur_dbc(time, vctrl, f_ref, kvco_hz_per_v, t_start, t_stop, points_per_period=None):
    """Reference spur in dBc from the ripple of the control voltage.

    The window is trimmed to the whole reference periods that start at t_start. The mean and a
    linear trend are removed, the trend being fitted to the mean of each reference period, so the
    ripple itself, which averages to zero over a period, does not leak into it. The amplitude A of
    the f_ref component comes from correlation with cos and sin on a uniform resampling, and the
    narrowband FM sideband is 20*log10(kvco*A/(2*f_ref)).
    """
    time, vctrl = _waveform(time, vctrl)
    f_ref = _number("f_ref", f_ref, positive=True)
    kvco = _number("kvco_hz_per_v", kvco_hz_per_v, positive=True)
    t_start, t_stop = _number("t_start", t_start), _number("t_stop", t_stop)
    reference = 1 / f_ref
    periods = math.floor((t_stop - t_start) / reference + 1e-9)
    if periods < 2:
        raise MeasurementError("the spur window must hold at least two reference periods")
    t_end = t_start + periods * reference
    if t_start < time[0] or t_end > time[-1]:
        raise MeasurementError(f"window {t_start:g} to {t_end:g} s is not inside the data")

    # Resample finely enough to keep the pump's short kicks from aliasing onto f_ref
    if points_per_period is None:
        inside = time[(time >= t_start) & (time <= t_end)]
        step = np.median(np.diff(inside)) if inside.size > 2 else reference / 256
        points_per_period = int(min(max(256, math.ceil(4 * reference / step)), max(64, 2**22 // periods)))
    elif isinstance(points_per_period, bool) or not isinstance(points_per_period, (int, np.integer)) \
            or points_per_period < 16:
        raise MeasurementError(f"points_per_period must be a count of at least 16, got {points_per_period!r}")
    samples = periods * points_per_period
    uniform = t_start + np.arange(samples) * (reference / points_per_period)
    ripple = np.interp(uniform, time, vctrl)

    means = ripple.reshape(periods, points_per_period).mean(axis=1)
    centres = uniform.reshape(periods, points_per_period).mean(axis=1)
    slope, intercept = np.polyfit(centres, means, 1)
    ripple = ripple - (intercept + slope * uniform)

    phase = 2 * np.pi * f_ref * (uniform - t_start)
    cosine = 2 * np.mean(ripple * np.cos(phase))
    sine = 2 * np.mean(ripple * np.sin(phase))
    amplitude = math.hypot(cosine, sine)
    if amplitude < 1e-12:
        raise MeasurementError(f"no ripple at f_ref above 1 pV ({amplitude:g} V)")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def average_power(time, current, vdd, t_start, t_stop):
    """Mean of vdd*current over [t_start, t_stop], by the trapezoid rule.

    The current is taken as given, positive into the circuit. ngspice reports i(vdd) into the
    source's + terminal, so pass -i(vdd) for a supply source from vdd to ground. vdd is a number
    or a waveform on the same time points.
    """
    time, current = _waveform(time, current)
    if np.ndim(vdd) == 0:
        supply = np.full(time.size, _number("vdd", vdd))
    else:
        supply = _array("vdd", vdd)
        if supply.size != time.size:
            raise MeasurementError(f"vdd has {supply.size} samples and time {time.size}")
    t_start, t_stop = _number("t_start", t_start), _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasurementError("power window is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(f"window {t_start:g} to {t_stop:g} s is not inside the data")

    power = supply * current
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(points, time, power)
    return float(_trapezoid(values, points) / (t_stop - t_start))


def filter_charges(time, control, plate, c1, c2, bounds):
    """Charge into the loop filter between successive bounds, C2 dv(vctrl) + C1 dv(c1).

    The sum holds at every instant, whatever R2 moves between the two capacitors, so the bounds need
    not wait for the filter to settle. Positive charge raises the filter's voltages.
    """
    time, control = _waveform(time, control)
    _, plate = _waveform(time, plate)
    c1, c2 = _number("c1", c1, positive=True), _number("c2", c2, positive=True)
    bounds = _array("bounds", bounds, 2)
    if np.any(np.diff(bounds) <= 0):
        raise MeasurementError("bounds do not increase")
    if bounds[0] < time[0] or bounds[-1] > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"bounds {bounds[0]:g} to {bounds[-1]:g} s are not inside the data")
    stored = c1 * plate + c2 * control
    return np.diff(np.interp(bounds, time, stored))
