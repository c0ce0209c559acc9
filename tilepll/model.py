"""Edge-by-edge model of the loop, stepped one reference period at a time."""

import bisect
import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy
from scipy import optimize
from scipy.interpolate import PchipInterpolator

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
BANDS = 16
SLOW_BANDS = 8              # band[3] high: the pump runs with its slow-band legs only


class ModelError(ValueError):
    """A parameter file, table or setting that the model cannot use."""


def _numbers(name, values, shape=None, positive=False):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not numbers ({error})") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"{name}: shape {array.shape}, expected {shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise ModelError(f"{name}: holds a hole (NaN, infinity or null)")
    if positive and numpy.any(array <= 0):
        raise ModelError(f"{name}: must be positive")
    return array


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ModelError(f"{name} must be a whole number of at least 1, got {value!r}")
    return value


def _grid(name, values, minimum=2):
    array = _numbers(name, values)
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{name}: at least {minimum} points in one dimension needed")
    if numpy.any(numpy.diff(array) <= 0):
        raise ModelError(f"{name}: must rise strictly")
    return array


def _scalar(name, value, positive=True):
    return float(_numbers(name, value, shape=(), positive=positive))


class _Curve:
    """PCHIP through the knots, continued as a straight line beyond them."""

    def __init__(self, x, y):
        self.x0, self.x1 = x[0], x[-1]
        self.inner = PchipInterpolator(x, y)
        self.slope = self.inner.derivative()
        self.y0, self.y1 = float(y[0]), float(y[-1])
        self.s0, self.s1 = float(self.slope(x[0])), float(self.slope(x[-1]))

    def __call__(self, x):
        if isinstance(x, float):
            if x < self.x0:
                return self.y0 + self.s0 * (x - self.x0)
            if x > self.x1:
                return self.y1 + self.s1 * (x - self.x1)
            return float(self.inner(x))
        x = numpy.asarray(x, dtype=float)
        inside = numpy.clip(x, self.x0, self.x1)
        return self.inner(inside) + numpy.where(x < self.x0, self.s0 * (x - self.x0), 0.0) \
            + numpy.where(x > self.x1, self.s1 * (x - self.x1), 0.0)

    def derivative(self, x):
        x = numpy.asarray(x, dtype=float)
        return numpy.where(x < self.x0, self.s0, numpy.where(x > self.x1, self.s1, self.slope(numpy.clip(x, self.x0, self.x1))))


class _Row:
    """The same curve as _Curve for one row of the pump table, built without scipy. The time-domain loop
    builds a row for nearly every new vctrl while it acquires, and scipy's generic set-up took about 1 ms a
    row. The derivatives, coefficients and evaluation repeat scipy's PCHIP step by step."""

    def __init__(self, x, y):
        x, y = numpy.asarray(x, dtype=float), numpy.asarray(y, dtype=float)
        step = x[1:] - x[:-1]
        secant = (y[1:] - y[:-1]) / step
        slopes = numpy.zeros_like(y)
        signs = numpy.sign(secant)
        flat = (signs[1:] != signs[:-1]) | (secant[1:] == 0) | (secant[:-1] == 0)
        right, left = 2 * step[1:] + step[:-1], step[1:] + 2 * step[:-1]
        with numpy.errstate(divide="ignore", invalid="ignore"):
            mean = (right / secant[:-1] + left / secant[1:]) / (right + left)
        slopes[1:-1] = numpy.where(flat, 0.0, 1.0 / numpy.where(flat, 1.0, mean))
        slopes[0] = self._end(step[0], step[1], secant[0], secant[1])
        slopes[-1] = self._end(step[-1], step[-2], secant[-1], secant[-2])
        bend = (slopes[:-1] + slopes[1:] - 2 * secant) / step
        self.knots = x.tolist()
        self.cubic = (bend / step).tolist()
        self.square = ((secant - slopes[:-1]) / step - bend).tolist()
        self.linear = slopes[:-1].tolist()
        self.value = y[:-1].tolist()
        self.x0, self.x1 = float(x[0]), float(x[-1])
        self.y0, self.y1 = float(y[0]), float(y[-1])
        self.s0 = float(slopes[0])
        self.s1 = self._slope_at(len(step) - 1, float(step[-1]))

    @staticmethod
    def _end(first, second, near, far):
        """One-sided three-point slope at an end, limited to keep the shape."""
        slope = ((2 * first + second) * near - first * far) / (first + second)
        if numpy.sign(slope) != numpy.sign(near):
            return 0.0
        if numpy.sign(near) != numpy.sign(far) and abs(slope) > 3.0 * abs(near):
            return 3.0 * near
        return float(slope)

    def _interval(self, x):
        return min(max(bisect.bisect_right(self.knots, x) - 1, 0), len(self.knots) - 2)

    def _value_at(self, index, offset):
        square = offset * offset
        return self.value[index] + self.linear[index] * offset + self.square[index] * square \
            + self.cubic[index] * (square * offset)

    def _slope_at(self, index, offset):
        return self.linear[index] + 2.0 * self.square[index] * offset + 3.0 * self.cubic[index] * (offset * offset)

    def _one(self, x):
        if x < self.x0:
            return self.y0 + self.s0 * (x - self.x0)
        if x > self.x1:
            return self.y1 + self.s1 * (x - self.x1)
        index = self._interval(x)
        return self._value_at(index, x - self.knots[index])

    def __call__(self, x):
        if isinstance(x, float):
            return self._one(x)
        return numpy.array([self._one(float(value)) for value in numpy.ravel(x)]).reshape(numpy.shape(x))

    def derivative(self, x):
        def one(value):
            if value < self.x0:
                return self.s0
            if value > self.x1:
                return self.s1
            index = self._interval(value)
            return self._slope_at(index, value - self.knots[index])
        return numpy.array([one(float(value)) for value in numpy.ravel(x)]).reshape(numpy.shape(x))


# Loop filter

@dataclass(frozen=True)
class Filter:
    """C2 from vctrl to ground, R2 in series with C1 beside it."""

    r2: float
    c1: float
    c2: float

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def tau(self):
        """Time constant of the charge moving between C2 and C1."""
        return self.r2 * self.c1 * self.c2 / self.total

    def impedance(self, s):
        return (1 + s * self.r2 * self.c1) / (s * self.total * (1 + s * self.tau))

    def step(self, vctrl, plate, current, seconds):
        """vctrl and the C1 plate voltage after a constant current into vctrl for the given time."""
        mean, difference = self.split(vctrl, plate)
        mean, difference = self.evolve(mean, difference, current, seconds)
        return self.join(mean, difference)

    def split(self, vctrl, plate):
        return (self.c1 * plate + self.c2 * vctrl) / self.total, vctrl - plate

    def join(self, mean, difference):
        return mean + self.c1 / self.total * difference, mean - self.c2 / self.total * difference

    def evolve(self, mean, difference, current, seconds):
        """Charge-weighted mean voltage and the voltage across R2, in closed form."""
        settled = current * self.tau / self.c2
        decay = numpy.exp(-numpy.asarray(seconds) / self.tau)
        return mean + current * numpy.asarray(seconds) / self.total, settled + (difference - settled) * decay


# Charge pump and detector

class Pump:
    """Net charge into the filter per reference cycle, tabled over vctrl and the detector's phase error
    (feedback edge minus reference edge), as the detector and pump deliver it on transistors."""

    def __init__(self, vctrls, errors, charges):
        self.vctrls = _grid("pump vctrl", vctrls)
        self.errors = _grid("pump error", errors, minimum=4)
        self.charges = _numbers("pump charge", charges, shape=(self.vctrls.size, self.errors.size))
        if numpy.any(self.charges[:, -1] <= self.charges[:, 0]):
            raise ModelError("pump charge: a row does not rise from the most negative error to the most positive")
        self._rows = PchipInterpolator(self.vctrls, self.charges, axis=0, extrapolate=False)
        self._cache = {}

    def row(self, vctrl):
        """The charge against error at one vctrl, continued as a line in vctrl beyond the table's rows."""
        key = round(float(vctrl), 4)
        curve = self._cache.get(key)
        if curve is None:
            if key < self.vctrls[0]:
                row = self.charges[0] + (key - self.vctrls[0]) * self._slopes(0)
            elif key > self.vctrls[-1]:
                row = self.charges[-1] + (key - self.vctrls[-1]) * self._slopes(-1)
            else:
                row = self._rows(key)
            curve = _Row(self.errors, row)
            if len(self._cache) > 4096:
                self._cache.clear()
            self._cache[key] = curve
        return curve

    def _slopes(self, end):
        pair = (0, 1) if end == 0 else (-2, -1)
        return (self.charges[pair[1]] - self.charges[pair[0]]) / (self.vctrls[pair[1]] - self.vctrls[pair[0]])

    def charge(self, vctrl, error):
        return float(self.row(vctrl)(error))

    def gain(self, vctrl, error):
        """Small-signal pump gain dQ/de (A): the average current is gain times error over the period."""
        return float(self.row(vctrl).derivative(error))

    def currents(self, vctrl):
        """Sizes of the currents (A) while UP alone and DN alone are high: the table's slopes at its ends."""
        curve = self.row(vctrl)
        return max(curve.s1, 0.0), max(curve.s0, 0.0)

    def static_offset(self, vctrl):
        """The phase error at which no net charge flows; the loop settles there."""
        curve = self.row(vctrl)
        values = curve(self.errors)
        positive = values > 0
        flips = numpy.flatnonzero(positive[:-1] != positive[1:])
        if flips.size == 0:
            raise ModelError(f"the pump table at {vctrl:.3f} V has no zero of the net charge")
        if flips.size > 1:
            raise ModelError(f"the pump table at {vctrl:.3f} V crosses zero more than once")
        index = flips[0]
        if positive[index]:
            raise ModelError(f"the pump table at {vctrl:.3f} V falls through zero: the pump's sign is wrong")
        return float(optimize.brentq(lambda error: float(curve(error)), self.errors[index], self.errors[index + 1], xtol=1e-16))


# Oscillator

class Ring:
    """Frequency by band, vctrl and temperature, interpolated in ln f. Every band has its frequency at
    VDD/2 at every grid temperature; the bands that the calibration picks at a temperature also have a
    curve over vctrl there. Elsewhere a band borrows the curve of the nearest band that has one at that
    temperature, scaled to its own VDD/2 frequency."""

    def __init__(self, temperatures, middle_vctrl, middle, curves, scale=1.0, complete=True):
        self.temperatures = _grid("ring temperatures", temperatures, minimum=1) if len(temperatures) > 1 \
            else _numbers("ring temperatures", temperatures)
        self.middle_vctrl = _scalar("ring middle vctrl", middle_vctrl)
        self.scale = _scalar("ring scale", scale)
        count = self.temperatures.size
        bands = sorted(int(band) for band in middle)
        if complete and bands != list(range(BANDS)) or not set(bands) <= set(range(BANDS)) or not bands:
            raise ModelError(f"ring middle frequencies: every band 0 to {BANDS - 1} needed, got {bands}")
        self.middle = {int(band): numpy.log(_numbers(f"ring band {band} at VDD/2", values, shape=(count,), positive=True))
                       for band, values in middle.items()}
        if len(curves) != count:
            raise ModelError(f"ring curves: {len(curves)} temperatures, expected {count}")
        self.curves = []
        for index, by_band in enumerate(curves):
            if not by_band:
                raise ModelError(f"ring curves at {self.temperatures[index]:g} C: at least one band needs a curve")
            found = {}
            for band, (vctrls, frequencies) in by_band.items():
                name = f"ring band {band} at {self.temperatures[index]:g} C"
                vctrls = _grid(f"{name} vctrl", vctrls, minimum=3)
                values = _numbers(f"{name} frequency", frequencies, shape=vctrls.shape, positive=True)
                if numpy.any(numpy.diff(values) <= 0):
                    raise ModelError(f"{name}: the frequency does not rise with vctrl")
                if not vctrls[0] < self.middle_vctrl < vctrls[-1]:
                    raise ModelError(f"{name}: the curve does not span VDD/2")
                found[int(band)] = _Curve(vctrls, numpy.log(values))
            self.curves.append(found)
        self._shapes = {band: [self._shape(band, index) for index in range(count)] for band in self.middle}
        self._span = None
        self._last_temperature = self._last_weights = None

    def _shape(self, band, index):
        """ln f against vctrl at one grid temperature, as a curve plus an offset."""
        found = self.curves[index]
        donor = band if band in found else min(found, key=lambda other: (abs(other - band), other))
        curve = found[donor]
        return curve, self.middle[band][index] - float(curve(self.middle_vctrl))

    def _weights(self, temperature):
        if temperature == self._last_temperature:
            return self._last_weights
        grid = self.temperatures
        if grid.size == 1:
            weights = (0, 0, 0.0)
        else:
            index = min(max(bisect.bisect_left(grid.tolist(), temperature) - 1, 0), grid.size - 2)
            weights = (index, index + 1, (temperature - grid[index]) / (grid[index + 1] - grid[index]))
        self._last_temperature, self._last_weights = temperature, weights
        return weights

    def _band(self, band):
        shape = self._shapes.get(band)
        if shape is None:
            raise ModelError(f"the ring table holds no band {band}")
        return shape

    def log_frequency(self, band, vctrl, temperature):
        low, high, weight = self._weights(temperature)
        shape = self._band(band)
        (curve_low, offset_low), (curve_high, offset_high) = shape[low], shape[high]
        value = (1 - weight) * (curve_low(vctrl) + offset_low) + weight * (curve_high(vctrl) + offset_high)
        return value + math.log(self.scale)

    def frequency(self, band, vctrl, temperature):
        return numpy.exp(self.log_frequency(band, vctrl, temperature))

    def fast_frequency(self, band, vctrls, temperature):
        """frequency() for the time-domain loop, from ln f tabled every millivolt at the grid temperatures."""
        low, high, weight = self._weights(temperature)
        if self._span is None:
            top = 2 * self.middle_vctrl
            self._span = numpy.linspace(-0.1, top + 0.1, int(round((top + 0.2) / 1e-3)) + 1)
            self._fine = {}
        values = []
        for index in (low, high) if weight else (low,):
            table = self._fine.get((band, index))
            if table is None:
                curve, offset = self._band(band)[index]
                table = self._fine[band, index] = curve(self._span) + offset
            values.append(numpy.interp(vctrls, self._span, table))
        blend = (1 - weight) * values[0] + weight * values[1] if weight else values[0]
        return self.scale * numpy.exp(blend)

    def gain(self, band, vctrl, temperature):
        """Kvco (Hz/V)."""
        low, high, weight = self._weights(temperature)
        shape = self._band(band)
        slope = (1 - weight) * shape[low][0].derivative(vctrl) + weight * shape[high][0].derivative(vctrl)
        return self.frequency(band, vctrl, temperature) * slope

    def middle_frequency(self, band, temperature):
        return float(self.frequency(band, self.middle_vctrl, temperature))

    def search(self, target, temperature):
        """The band that the calibration picks for the target at this temperature."""
        return pick_band(lambda band: self.middle_frequency(band, temperature), target)

    def lock_vctrl(self, band, target, temperature):
        """The vctrl at which the band runs at the target, or None beyond the curve's reach in 0 ... 2 VDD/2."""
        top = 2 * self.middle_vctrl
        low, high = self.frequency(band, 0.0, temperature), self.frequency(band, top, temperature)
        if not low < target < high:
            return None
        return float(optimize.brentq(lambda vctrl: float(self.log_frequency(band, vctrl, temperature)) - math.log(target),
                                     0.0, top, xtol=1e-9))


def pick_band(frequency, target):
    """The calibration's choice from the bands' VDD/2 frequencies (frequency(band) in Hz): a binary search
    for the slowest band still at or above the target (code 0 is the fastest), then the nearer of it and
    its slower neighbour."""
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit) >= target:
            code |= bit
    if frequency(code) < target or code == BANDS - 1:
        return code
    return min((code, code + 1), key=lambda band: abs(frequency(band) - target))


# Parameters of one corner


@dataclass(frozen=True)
class Parameters:
    corner: dict
    filter: Filter
    pump: Pump
    reset_width: float
    ring: Ring
    divider_delay: float
    feedback_high_cycles: float
    window_low: float
    window_high: float
    window_seconds: float
    preset_voltage: float
    preset_resistance: float
    legs: int
    slow_legs: int
    source: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return float(self.corner["vdd"])

    def pump_share(self, band):
        """The pump's charge in this band against the table's, which was measured with every leg on."""
        return self.slow_legs / self.legs if band >= SLOW_BANDS else 1.0

    def scaled(self, factor):
        """The same loop with every ring frequency times factor."""
        ring = self.ring
        scaled = Ring.__new__(Ring)
        scaled.__dict__.update(ring.__dict__)
        scaled.scale = ring.scale * _scalar("scale factor", factor)
        return replace(self, ring=scaled)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read model parameters from {path}: {error}") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, name="parameters"):
        def part(*keys):
            value = data
            for key in keys:
                if not isinstance(value, dict) or key not in value:
                    raise ModelError(f"{name}: no key {'.'.join(keys)}")
                value = value[key]
            return value

        corner = part("corner")
        for key in ("name", "vdd", "temperature"):
            part("corner", key)
        ring = part("ring")
        temperatures = part("ring", "temperatures")
        by_temperature = part("ring", "curves")
        if not isinstance(by_temperature, list):
            raise ModelError(f"{name}: ring.curves must list one set of curves a temperature")
        curves = []
        for index, found in enumerate(by_temperature):
            try:
                curves.append({band: (curve["vctrl"], curve["frequency"]) for band, curve in found.items()})
            except (AttributeError, KeyError, TypeError) as error:
                raise ModelError(f"{name}: ring.curves[{index}] is not a set of curves with vctrl and frequency "
                                 f"({error!r})") from None
        legs, slow_legs = part("pump", "legs"), part("pump", "slow_legs")
        if isinstance(legs, int) and isinstance(slow_legs, int) and slow_legs > legs:
            raise ModelError(f"{name}: {slow_legs} pump legs in the slow bands, more than the pump's {legs}")
        return cls(
            corner=dict(corner),
            filter=Filter(*(_scalar(f"filter {key}", part("filter", key)) for key in ("r2", "c1", "c2"))),
            pump=Pump(part("pump", "vctrl"), part("pump", "error"), part("pump", "charge")),
            reset_width=_scalar("detector reset width", part("detector", "reset_width")),
            ring=Ring(temperatures, part("ring", "middle_vctrl"), part("ring", "middle"), curves, ring.get("scale", 1.0)),
            divider_delay=_scalar("divider delay", part("dividers", "delay")),
            feedback_high_cycles=_scalar("feedback high cycles", part("dividers", "high_cycles")),
            window_low=_scalar("window low trip", part("window", "low")),
            window_high=_scalar("window high trip", part("window", "high")),
            window_seconds=_scalar("window input time constant", part("window", "seconds")),
            preset_voltage=_scalar("preset voltage", part("preset", "voltage")),
            preset_resistance=_scalar("preset resistance", part("preset", "resistance")),
            legs=_count("pump legs", legs),
            slow_legs=_count("pump legs in the slow bands", slow_legs),
            source=dict(data.get("source", {})),
        )


# Small-signal loop

def open_loop(s, pump_gain, kvco, ratio, loop_filter):
    """Loop gain with the phase error in seconds: pump gain (A) times Z(s) times Kvco / (N s)."""
    return pump_gain * loop_filter.impedance(s) * kvco / (ratio * s)


def crossover(pump_gain, kvco, ratio, loop_filter):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    def magnitude(log_hz):
        return math.log(abs(open_loop(2j * math.pi * math.exp(log_hz), pump_gain, kvco, ratio, loop_filter)))

    low, high = math.log(1.0), math.log(1e12)
    if magnitude(low) <= 0 or magnitude(high) >= 0:
        raise ModelError("the open loop has no unity-gain crossing between 1 Hz and 1 THz")
    hertz = math.exp(optimize.brentq(magnitude, low, high, xtol=1e-12))
    gain = open_loop(2j * math.pi * hertz, pump_gain, kvco, ratio, loop_filter)
    return hertz, 180.0 + math.degrees(numpy.angle(gain))


def bandwidth(pump_gain, kvco, ratio, loop_filter):
    """Closed-loop -3 dB frequency (Hz) of the output phase against the reference phase."""
    def excess(log_hz):
        gain = open_loop(2j * math.pi * math.exp(log_hz), pump_gain, kvco, ratio, loop_filter)
        return abs(gain / (1 + gain)) ** 2 - 0.5

    sweep = numpy.linspace(math.log(1.0), math.log(1e12), 2401)
    values = numpy.array([excess(point) for point in sweep])
    if values[0] <= 0:
        raise ModelError("the closed loop is below -3 dB already at 1 Hz")
    below = numpy.flatnonzero(values <= 0)
    if below.size == 0:
        raise ModelError("the closed loop stays above -3 dB up to 1 THz")
    index = below[0]
    return math.exp(optimize.brentq(excess, sweep[index - 1], sweep[index], xtol=1e-12))


# Sampled loop

def sampled_gain(x, pump_gain, kvco, ratio, loop_filter, period=PERIOD):
    """L(z) of the sampled loop at x = 1/z. The detector reads the error at each reference edge and the pump puts
    pump_gain times it into the filter as one short pulse, which the feedback edges show from the next reference
    edge on. So L(z) = T sum over n >= 1 of l(nT) x^n, with l(t) = g (t + (T2 - tau)(1 - exp(-t / tau))) the
    impulse response of L(s), g = I_P Kvco / (N (C1 + C2)) and T2 = R2 C1."""
    x = numpy.asarray(x, dtype=complex)
    gain = pump_gain * kvco / (ratio * loop_filter.total)
    zero, tau = loop_filter.r2 * loop_filter.c1, loop_filter.tau
    decay = math.exp(-period / tau)
    ramp = period * x / (1 - x) ** 2
    rise = x / (1 - x) - decay * x / (1 - decay * x)
    return period * gain * (ramp + (zero - tau) * rise)


def sampled_loop(pump_gain, kvco, ratio, loop_filter, period=PERIOD):
    """The sampled loop's L as a function of frequency (Hz)."""
    return lambda hertz: sampled_gain(numpy.exp(-2j * math.pi * numpy.asarray(hertz) * period), pump_gain, kvco,
                                      ratio, loop_filter, period)


def sampled_figures(open_loop_at, period=PERIOD):
    """Closed-loop -3 dB frequency (Hz) and phase margin (degrees) of a sampled loop, from L at a frequency, both
    below half the reference frequency. The margin is the phase of -L where the size of L is 1, so a double
    integrator reads 0 and the loop's zero adds to it."""
    nyquist = 0.5 / period
    sweep = numpy.exp(numpy.linspace(math.log(1e3), math.log(nyquist * (1 - 1e-6)), 2401))
    values = numpy.asarray(open_loop_at(sweep))
    if values.shape != sweep.shape or not numpy.all(numpy.isfinite(values)):
        raise ModelError("the sampled loop's gain is not a finite value at every frequency below half the reference")

    def crossing(function, name):
        levels = function(values)
        if levels[0] <= 0:
            raise ModelError(f"the sampled loop's {name} is already passed at 1 kHz")
        below = numpy.flatnonzero(levels <= 0)
        if below.size == 0:
            raise ModelError(f"the sampled loop's {name} lies above half the reference frequency")
        index = below[0]
        low, high = math.log(sweep[index - 1]), math.log(sweep[index])
        return math.exp(optimize.brentq(lambda log_hz: float(function(numpy.asarray(open_loop_at(math.exp(log_hz))))),
                                        low, high, xtol=1e-12))

    closed = crossing(lambda gain: numpy.abs(gain / (1 + gain)) ** 2 - 0.5, "-3 dB point")
    unity = crossing(lambda gain: numpy.log(numpy.abs(gain)), "unity-gain crossing")
    margin = math.degrees(float(numpy.angle(-open_loop_at(unity))))
    return closed, margin


def loop_figures(pump_gain, kvco, ratio, loop_filter, period=PERIOD):
    """Bandwidth (Hz) and phase margin (degrees) of the loop with the detector's sampling."""
    return sampled_figures(sampled_loop(pump_gain, kvco, ratio, loop_filter, period), period)


# Time-domain loop

@dataclass
class Controls:
    """pll_ctrl's outputs as the plant sees them. temperature None keeps the loop's own."""

    band: int = 0
    m: int = 10
    preset: bool = True
    enable: bool = False
    temperature: float = None


@dataclass
class Period:
    fb_edges: list
    fb_width: float
    up: list
    dn: list
    vctrl: float
    vc_low: bool
    vc_high: bool
    frequency: float
    phase_error: float


# sample points of a stretch between events, dense where the filter's exponential moves fastest
_SAMPLES = numpy.linspace(0.0, 1.0, 17) ** 1.5
_STEPS = numpy.diff(_SAMPLES)


class Loop:
    """The loop stepped one reference period at a time. A pulse still high at the end of a period is
    closed there and opened again at the start of the next, so the lists of consecutive periods join.
    Where the harness leaves a gap before a period's reference edge (a reference phase step), the edges
    and pulses of the gap are listed with that period."""

    def __init__(self, parameters, temperature=27.0):
        self.parameters = parameters
        self.temperature = float(temperature)
        self.time = 0.0
        self.vctrl = self.plate = parameters.preset_voltage
        self.window_input = parameters.preset_voltage
        self.phase = 0.0          # ring cycles since the start
        self.next_count = None    # ring phase of the next divider terminal count
        self.pending = []         # feedback edges already caused, not yet reached
        self.feedback = []        # feedback edges of the last period
        self._sum_vctrl = 0.0
        self._up, self._dn = [], []
        self.band, self.ratio, self.enabled, self.presetting = 0, 20, False, True
        self._clear_detector()

    # state

    def _clear_detector(self):
        self.up_since = self.dn_since = None      # when the pulse rose, for the detector's error
        self.up_shown = self.dn_shown = None      # when the pulse opened in this period's list
        self.reset_at = None
        self.pair_vctrl = None
        self.current = 0.0

    def preset(self):
        """vctrl and the C1 node at the preset voltage, detector reset."""
        self.vctrl = self.plate = self.window_input = self.parameters.preset_voltage
        self._clear_detector()

    def kick(self, seconds):
        """Shift every later output and feedback edge by the given time (positive: later)."""
        frequency = self._frequency(self.vctrl)
        self.phase -= seconds * frequency
        self.pending = [edge + seconds for edge in self.pending]

    def lock(self, controls, vctrl, offset, reference_edge, plate=None):
        """Start in lock: the filter at vctrl (and the C1 node at plate, or settled), the detector idle, and
        the next feedback edge at reference_edge + offset. The model's time is then half a period before
        reference_edge, where the next period should start."""
        self._apply(controls)
        self.vctrl = self.window_input = float(vctrl)
        self.plate = self.vctrl if plate is None else float(plate)
        self._clear_detector()
        frequency = self._frequency(self.vctrl)
        self.time = reference_edge - PERIOD / 2
        crossing = reference_edge + offset - self.parameters.divider_delay
        self.phase = 0.0
        self.next_count = (crossing - self.time) * frequency
        self.pending = []
        self.feedback = []

    def _apply(self, controls):
        self.band = int(controls.band)
        if not 0 <= self.band < BANDS:
            raise ModelError(f"band code {controls.band} is outside 0 ... {BANDS - 1}")
        self.enabled = bool(controls.enable)
        self.presetting = bool(controls.preset)
        if self.enabled and not 5 <= int(controls.m) <= 10:
            raise ModelError(f"divide setting M = {controls.m} is outside 5 ... 10")
        self.ratio = 2 * int(controls.m)
        if controls.temperature is not None:
            self.temperature = float(controls.temperature)

    def _preset_goal(self):
        """With the bias off the preset ladder is open, so the preset switch pulls vctrl to VDD."""
        return self.parameters.preset_voltage if self.enabled else self.parameters.vdd

    def _frequency(self, vctrl):
        if not self.enabled:
            return 0.0
        return float(self.parameters.ring.frequency(self.band, vctrl, self.temperature))

    # one period

    def period(self, start, controls):
        """Advance from the reference edge at start to start + PERIOD under the given controls."""
        start = float(start)
        if start < self.time - 1e-15:
            raise ModelError(f"period at {start:.4e} s starts before the model's time {self.time:.4e} s")
        self._apply(controls)
        if self.next_count is None:
            self.next_count = self.phase + self.ratio
        previous = [edge for edge in self.feedback if edge >= start - PERIOD]
        self.feedback = []
        detector = self.enabled and not self.presetting
        if not detector:
            self._clear_detector()
        elif self.reset_at is None and (self.up_since is None) != (self.dn_since is None):
            up_current, dn_current = self._lone_currents()
            self.current = up_current if self.up_since is not None else -dn_current

        # pulses still high reopen here; a gap the harness left before this reference edge runs first
        self._up, self._dn = [], []
        self.up_shown = self.time if self.up_since is not None else None
        self.dn_shown = self.time if self.dn_since is not None else None
        if start > self.time:
            self._run_until(start, detector)

        window_input = self.window_input
        phase_start = self.phase
        self._sum_vctrl = 0.0
        if detector:
            self._reference_edge(start)
        stop = start + PERIOD
        self._run_until(stop, detector)

        # pulses still high are closed at the period's end
        for since, shown, pulses in ((self.up_since, self.up_shown, self._up), (self.dn_since, self.dn_shown, self._dn)):
            if since is not None:
                pulses.append((shown, stop))

        # window comparators behind their input filters, clocked at the reference edge
        decay = math.exp(-PERIOD / self.parameters.window_seconds)
        self.window_input = self._sum_vctrl / PERIOD + (window_input - self._sum_vctrl / PERIOD) * decay

        edges = list(self.feedback)
        frequency = (self.phase - phase_start) / PERIOD
        nearby = previous + self.feedback
        error = min((edge - start for edge in nearby), key=abs) if nearby else None
        if error is not None and abs(error) > PERIOD / 2:
            error = None
        width = self.parameters.feedback_high_cycles / frequency if frequency > 0 else 0.0
        return Period(fb_edges=edges, fb_width=width, up=self._up, dn=self._dn, vctrl=self.vctrl,
                      vc_low=window_input < self.parameters.window_low, vc_high=window_input > self.parameters.window_high,
                      frequency=frequency, phase_error=error)

    def _run_until(self, stop, detector):
        while self.time < stop:
            events = [stop]
            if self.reset_at is not None:
                events.append(self.reset_at)
            if self.pending:
                events.append(self.pending[0])
            self._advance(max(min(events), self.time))
            if self.reset_at is not None and self.time >= self.reset_at:
                self._reset()
            while self.pending and self.pending[0] <= self.time and self.pending[0] < stop:
                edge = self.pending.pop(0)
                if self.enabled:
                    self.feedback.append(edge)
                    if detector:
                        self._feedback_edge(edge)

    def _advance(self, until):
        """Move filter and ring from self.time toward until at the present current. Each divider terminal
        count on the way schedules a feedback edge one divider delay later, and the stretch ends early at
        such an edge, since the detector may change the current there."""
        parameters = self.parameters
        loop_filter = parameters.filter
        span = until - self.time
        if span <= 0:
            return
        mean, difference = loop_filter.split(self.vctrl, self.plate)
        offsets = span * _SAMPLES
        if self.presetting:
            tau = parameters.preset_resistance * loop_filter.total
            goal = self._preset_goal()
            means = goal + (mean - goal) * numpy.exp(-offsets / tau)
            differences = difference * numpy.exp(-offsets / loop_filter.tau)
        else:
            means, differences = loop_filter.evolve(mean, difference, self.current, offsets)
        vctrls = means + (loop_filter.c1 / loop_filter.total) * differences
        steps = _STEPS * span

        # ring phase, and the terminal counts it passes
        end = until
        if self.enabled:
            rates = parameters.ring.fast_frequency(self.band, vctrls, self.temperature)
            phases = numpy.empty_like(offsets)
            phases[0] = self.phase
            numpy.cumsum(steps * (rates[1:] + rates[:-1]) * 0.5, out=phases[1:])
            phases[1:] += self.phase
            while phases[-1] >= self.next_count:
                index = max(int(numpy.searchsorted(phases, self.next_count)), 1)
                share = (self.next_count - phases[index - 1]) / (phases[index] - phases[index - 1])
                count = self.time + offsets[index - 1] + share * steps[index - 1]
                # a later count lies beyond where this stretch stops, and the current may change there
                if count > end:
                    break
                self.pending.append(count + parameters.divider_delay)
                self.next_count += self.ratio
                end = min(end, count + parameters.divider_delay)
            self.pending.sort()
        else:
            phases = numpy.full_like(offsets, self.phase)

        # state where the stretch ends
        if end < until:
            offset = end - self.time
            index = max(int(numpy.searchsorted(offsets, offset)), 1)
            vctrl, plate = self._state_at(mean, difference, offset)
            self.phase = float(numpy.interp(offset, offsets, phases))
            self._sum_vctrl += float(numpy.dot(steps[:index - 1], vctrls[1:index] + vctrls[:index - 1])) / 2 \
                + (offset - offsets[index - 1]) * (vctrls[index - 1] + vctrl) / 2
        else:
            vctrl = float(vctrls[-1])
            plate = float(means[-1] - loop_filter.c2 / loop_filter.total * differences[-1])
            self.phase = float(phases[-1])
            self._sum_vctrl += float(numpy.dot(steps, vctrls[1:] + vctrls[:-1])) / 2
        self.vctrl, self.plate = vctrl, plate
        self.time = end

    def _state_at(self, mean, difference, offset):
        parameters = self.parameters
        loop_filter = parameters.filter
        if self.presetting:
            tau = parameters.preset_resistance * loop_filter.total
            goal = self._preset_goal()
            mean = goal + (mean - goal) * math.exp(-offset / tau)
            difference = difference * math.exp(-offset / loop_filter.tau)
        else:
            mean, difference = loop_filter.evolve(mean, difference, self.current, offset)
        return loop_filter.join(float(mean), float(difference))

    # detector and pump

    def _reference_edge(self, time):
        if self.reset_at is not None or self.up_since is not None:
            return
        self.up_since = self.up_shown = time
        if self.dn_since is not None:
            self._both_high(time, error=self.dn_since - time)
        else:
            self.pair_vctrl = self.vctrl
            self.current = self._lone_currents()[0]

    def _feedback_edge(self, time):
        if self.reset_at is not None or self.dn_since is not None:
            return
        self.dn_since = self.dn_shown = time
        if self.up_since is not None:
            self._both_high(time, error=time - self.up_since)
        else:
            self.pair_vctrl = self.vctrl
            self.current = -self._lone_currents()[1]

    def _lone_currents(self):
        """The pump's currents while one pulse is high; neither can drive vctrl past its rail."""
        share = self.parameters.pump_share(self.band)
        up_current, dn_current = (share * current for current in self.parameters.pump.currents(self.vctrl))
        return (up_current if self.vctrl < self.parameters.vdd else 0.0), (dn_current if self.vctrl > 0 else 0.0)

    def _both_high(self, time, error):
        """Both pulses high: the reset ends them after the reset width. The charge still owed for this pair
        (the table's charge less what the lone pulse's current already moved) flows during the overlap."""
        pump = self.parameters.pump
        share = self.parameters.pump_share(self.band)
        vctrl = self.pair_vctrl if self.pair_vctrl is not None else self.vctrl
        up_current, dn_current = pump.currents(vctrl)
        clipped = min(max(error, pump.errors[0]), pump.errors[-1])
        lone = (up_current if clipped > 0 else dn_current) * clipped
        owed = share * (pump.charge(vctrl, clipped) - lone)
        if owed > 0 and self.vctrl >= self.parameters.vdd or owed < 0 and self.vctrl <= 0:
            owed = 0.0
        width = self.parameters.reset_width
        self.reset_at = time + width
        self.current = owed / width

    def _reset(self):
        self._up.append((self.up_shown, self.reset_at))
        self._dn.append((self.dn_shown, self.reset_at))
        self.up_since = self.dn_since = self.up_shown = self.dn_shown = None
        self.reset_at = None
        self.pair_vctrl = None
        self.current = 0.0


# Lock points and their small-signal loop

@dataclass
class LockPoint:
    ratio: int
    band: int
    kind: str                   # "target", "half step above" or "half step below"
    frequency: float
    search_temperature: float   # where the calibration picked the band
    temperature: float          # where the loop runs
    vctrl: float
    kvco: float
    offset: float
    pump_gain: float
    bandwidth: float
    margin: float
    scale: float = 1.0          # ring frequencies times this, for the half-step extremes

    def describe(self):
        where = "at the search's temperature" if self.temperature == self.search_temperature else \
            f"drifted from {self.search_temperature:g} C"
        scaled = f", ring scaled by {self.scale:.4f}" if self.scale != 1.0 else ""
        return (f"N = {self.ratio}, band {self.band} picked at {self.search_temperature:g} C, {self.kind} "
                f"({self.frequency / 1e6:.1f} MHz{scaled}), at {self.temperature:g} C {where}: vctrl {self.vctrl:.3f} V, "
                f"Kvco {self.kvco / 1e9:.3f} GHz/V, offset {self.offset * 1e12:+.0f} ps, pump gain {self.pump_gain * 1e6:.1f} uA")


def small_signal(parameters, ratio, band, frequency, temperature):
    """vctrl, Kvco, static offset, pump gain, bandwidth and phase margin where the band runs at frequency."""
    vctrl = parameters.ring.lock_vctrl(band, frequency, temperature)
    if vctrl is None:
        return None
    kvco = float(parameters.ring.gain(band, vctrl, temperature))
    offset = parameters.pump.static_offset(vctrl)
    gain = parameters.pump_share(band) * parameters.pump.gain(vctrl, offset)
    if gain <= 0:
        raise ModelError(f"the pump gain at {vctrl:.3f} V and {offset * 1e12:.0f} ps is not positive")
    hertz, margin = loop_figures(gain, kvco, ratio, parameters.filter)
    return vctrl, kvco, offset, gain, hertz, margin


def lock_points(parameters, ratio, temperatures=None):
    """Every lock point the loop can hold at N = ratio: the band that the search picks at each temperature,
    with the target and both half-step extremes of the search, each at every temperature at that band.
    A half-step extreme is the ring scaled so that the frequency half way to the neighbour's VDD/2 frequency
    moves onto the target, which the loop then locks (frequency names the unscaled ring's frequency).
    Returns the points and the notes of those that leave the comparator window (drift tracking steps there)."""
    ring = parameters.ring
    temperatures = list(ring.temperatures if temperatures is None else temperatures)
    target = ratio * REFERENCE_HZ
    points, skipped, seen = [], [], set()
    for search_temperature in temperatures:
        band = ring.search(target, search_temperature)
        middle = ring.middle_frequency(band, search_temperature)
        choices = [("target", target)]
        if band > 0:
            choices.append(("half step above", (middle + ring.middle_frequency(band - 1, search_temperature)) / 2))
        if band < BANDS - 1:
            choices.append(("half step below", (middle + ring.middle_frequency(band + 1, search_temperature)) / 2))
        for kind, frequency in choices:
            for temperature in temperatures:
                key = (band, round(frequency / 1e3), temperature)
                if key in seen:
                    continue
                seen.add(key)
                scale = target / frequency
                found = small_signal(parameters.scaled(scale) if kind != "target" else parameters, ratio, band, target,
                                     temperature)
                label = (f"N = {ratio}, band {band} picked at {search_temperature:g} C, {kind} ({frequency / 1e6:.1f} MHz), "
                         f"at {temperature:g} C")
                if found is None:
                    skipped.append(f"{label}: beyond the band's reach")
                    continue
                vctrl = found[0]
                if not parameters.window_low <= vctrl <= parameters.window_high:
                    skipped.append(f"{label}: vctrl {vctrl:.3f} V outside the window, so drift tracking steps the band")
                    continue
                points.append(LockPoint(ratio, band, kind, frequency, search_temperature, temperature, *found,
                                        scale=scale if kind != "target" else 1.0))
    return points, skipped


# Phase-step response

def phase_step(parameters, point, step, periods=200, settle=60):
    """Detector phase error per reference period (less the settled error) after the reference edges move
    step later, from the time-domain loop started in lock at the point."""
    if point.scale != 1.0:
        parameters = parameters.scaled(point.scale)
    loop = Loop(parameters, point.temperature)
    controls = Controls(band=point.band, m=point.ratio // 2, preset=False, enable=True, temperature=point.temperature)
    start = 1e-6
    loop.lock(controls, point.vctrl, point.offset, start)
    for _ in range(settle):
        last = loop.period(start, controls)
        start += PERIOD
    settled = last.phase_error
    errors = []
    start += step
    for _ in range(periods):
        period = loop.period(start, controls)
        if period.phase_error is None:
            raise ModelError("the feedback edge went missing during the phase step")
        errors.append(period.phase_error - settled)
        start += PERIOD
    return numpy.array(errors)


def linear_step(pump_gain, kvco, ratio, loop_filter, periods, period=PERIOD):
    """The sampled small-signal loop's phase error at the reference edges after a unit reference step:
    e[n] = 1 - sum over m < n of T l((n - m) T) e[m], with l(t) the impulse response of L(s) (sampled_gain)."""
    gain = pump_gain * kvco / (ratio * loop_filter.total)
    zero, tau = loop_filter.r2 * loop_filter.c1, loop_filter.tau
    lags = period * numpy.arange(1, periods)
    response = period * gain * (lags + (zero - tau) * (1 - numpy.exp(-lags / tau)))
    errors = numpy.zeros(periods)
    for index in range(periods):
        errors[index] = 1.0 - float(numpy.dot(response[:index][::-1], errors[:index]))
    return errors


def step_bandwidth(parameters, point, step=10e-12, periods=200):
    """The bandwidth that the time-domain step response shows: the loop gain scaled until the sampled
    small-signal step response fits the time-domain one, then the sampled loop's -3 dB frequency at that gain."""
    # a later reference edge makes the feedback lead, so the detector's error starts at -step
    measured = -phase_step(parameters, point, step, periods) / step

    def misfit(log_scale):
        model_errors = linear_step(point.pump_gain * math.exp(log_scale), point.kvco, point.ratio, parameters.filter, periods)
        return float(numpy.sum((model_errors - measured) ** 2))

    found = optimize.minimize_scalar(misfit, bounds=(math.log(0.25), math.log(4.0)), method="bounded",
                                     options={"xatol": 1e-6})
    scale = math.exp(found.x)
    if not 0.26 < scale < 3.9:
        raise ModelError(f"the step response fits only at a loop gain scaled by {scale:.2f}")
    return loop_figures(point.pump_gain * scale, point.kvco, point.ratio, parameters.filter)[0], measured
