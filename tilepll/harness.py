"""cocotb harness that closes pll_ctrl in Icarus around the loop model, one reference period at a time."""

import math
import random
import re
from pathlib import Path

import numpy

from cocotb.triggers import ReadOnly, Timer

from tilepll.model import Controls, Loop

REF_PERIOD = 20e-9
PERIOD_PS = 20_000
TOP = Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl.sv"

# Register addresses and status bits
CONTROL = 0x0
DIVIDE = 0x1
OVERRIDE = 0x2
STATUS = 0x3
BAND = 0x4
SEQUENCER = 0x5

STATUS_LOCKED = 0x01
STATUS_LOCK_LOST = 0x02
STATUS_CAL_FAIL = 0x04
STATUS_BUSY = 0x08

OUTPUTS = ("band", "div_m", "preset", "enable", "locked", "lock_lost", "cal_fail")
INTERNAL = ("state",)
PLANT = ("vctrl", "phase_error", "frequency", "vc_low", "vc_high", "fb_edges", "fb_offset")


class Pulses:
    """High intervals of one signal in integer picoseconds, merged, turned into transitions a period
    at a time."""

    def __init__(self):
        self.intervals = []
        self.level = 0

    def add(self, start, end):
        if end <= start:
            return
        merged = []
        for a, b in sorted(self.intervals + [[start, end]]):
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        self.intervals = merged

    def transitions(self, begin, end):
        """Transitions in [begin, end); intervals that run past end are kept for the next call."""
        events = []
        kept = []
        for a, b in self.intervals:
            if a >= end:
                kept.append([a, b])
                continue
            if not self.level:
                events.append((max(a, begin), 1))
                self.level = 1
            if b < end:
                events.append((max(b, begin), 0))
                self.level = 0
            else:
                kept.append([a, b])
        self.intervals = kept
        return events

    def clear(self):
        self.intervals = []


class Records:
    """Per-cycle record of pll_ctrl's outputs, its sequencer state and the plant, read as numpy arrays by
    name."""

    NAMES = ("time",) + OUTPUTS + INTERNAL + PLANT

    def __init__(self):
        self.columns = {name: [] for name in self.NAMES}

    def append(self, values):
        for name in self.NAMES:
            self.columns[name].append(values[name])

    def __len__(self):
        return len(self.columns["time"])

    def __getattr__(self, name):
        if name in self.NAMES:
            return numpy.asarray(self.columns[name])
        raise AttributeError(name)

    def since(self, start):
        """Records from cycle index start onwards, as a dict of arrays."""
        return {name: numpy.asarray(values[start:]) for name, values in self.columns.items()}


def _unsigned(handle):
    value = handle.value
    if not value.is_resolvable:
        raise ValueError(f"{getattr(handle, '_path', 'an output')} is {value}")
    return int(value)


class Harness:
    """Drives ref_clk, the register port and the plant's signals into pll_ctrl, and steps the loop
    model with pll_ctrl's outputs as its controls.

    Every reference period starts with the ref_clk rising edge at a multiple of 20 ns. pll_ctrl's
    outputs are read just after that edge and applied to the model for the whole period, and the
    period's fb_clk edges, UP and DN pulses and comparator decisions are then played into the RTL
    with 1 ps resolution. Register port changes are made 5 ns after the rising edge."""

    def __init__(self, dut, parameters, temperature=27.0, seed=1):
        self.dut = dut
        self.parameters = parameters
        self.loop = Loop(parameters, temperature=temperature)
        self.temperature = temperature
        # None keeps self.temperature, else a function of the period's start (s) giving degrees C
        self.temperature_profile = None
        self.records = Records()
        # every feedback edge of the model, in the model's seconds
        self.feedback_edges = []
        self.cycle = 0
        self.origin_ps = 0
        self.time_ps = 0

        # fb_clk as the RTL sees it: "model", "low" or "high"
        self.feedback = "model"
        self.feedback_delay = 0.0
        self.feedback_jitter = 0.0
        self.random = random.Random(seed)

        # Comparator decisions as the RTL sees them: None for the model's, else (vc_low, vc_high)
        self.window = None

        # Band given to the model: None for pll_ctrl's band output, else a fixed code
        self.model_band = None

        self._fb = Pulses()
        self._up = Pulses()
        self._dn = Pulses()
        self._port = []

    # Start and reset

    async def start(self, vctrl=None):
        """Drive every input to a known level with reset asserted, and preset the model. With vctrl given,
        the filter starts there instead of at the preset voltage (at VDD for a power-up)."""
        dut = self.dut
        for name in ("ref_clk", "fb_clk", "up", "dn", "vc_low", "vc_high", "reg_write"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        self.loop.preset()
        if vctrl is not None:
            self.loop.vctrl = self.loop.plate = self.loop.window_input = float(vctrl)
        await Timer(1, unit="ps")
        self.time_ps = _sim_time_ps() + PERIOD_PS - 1
        self.time_ps -= self.time_ps % PERIOD_PS
        await Timer(self.time_ps - _sim_time_ps(), unit="ps")
        self.origin_ps = self.time_ps

    async def reset(self, cycles=4):
        """Hold rst_n low for some cycles, then release it between clock edges. pll_ctrl leaves reset
        on the second rising edge after rst_n rises, so this returns after the third, when the
        registers take writes."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self._port.append(("rst_n", 1))
        await self.run(3)

    # Register port

    async def write(self, address, data):
        self._port += [("reg_addr", address), ("reg_wdata", data), ("reg_write", 1)]
        await self.run(1)
        self._port.append(("reg_write", 0))
        await self.run(1)

    async def read(self, address):
        self._port.append(("reg_addr", address))
        await self.run(1)
        return _unsigned(self.dut.reg_rdata)

    # Plant

    def kick(self, seconds):
        """Move the ring's phase at once, as a slip or a strike would."""
        self.loop.kick(seconds)

    def set_ring_scale(self, factor):
        """From the next period, every ring frequency is the harness's own parameters' times factor."""
        self.loop.parameters = self.parameters.scaled(factor)

    def controls(self, outputs, start):
        """The model's controls for the period that starts at start (s), from pll_ctrl's outputs."""
        if self.temperature_profile is not None:
            self.temperature = float(self.temperature_profile(start))
        band = outputs["band"] if self.model_band is None else self.model_band
        return Controls(band=band, m=outputs["div_m"], preset=bool(outputs["preset"]),
                        enable=bool(outputs["enable"]), temperature=self.temperature)

    async def run(self, cycles):
        """Run this many reference periods with the plant."""
        for _ in range(cycles):
            await self._period()

    async def run_until(self, condition, limit):
        """Run until condition(record) holds for the latest cycle, at most limit cycles. Returns the
        number of cycles run, or None if the limit was reached first."""
        for count in range(1, limit + 1):
            await self._period()
            if condition(self.last()):
                return count
        return None

    def _ps(self, seconds):
        return self.origin_ps + round(seconds * 1e12)

    def last(self):
        return {name: values[-1] for name, values in self.records.columns.items()}

    async def _period(self):
        dut = self.dut
        begin = self.time_ps
        end = begin + PERIOD_PS
        start = (begin - self.origin_ps) * 1e-12

        # Rising edge, then pll_ctrl's outputs for this period
        dut.ref_clk.value = 1
        await ReadOnly()
        outputs = {name: _unsigned(getattr(dut, name)) for name in OUTPUTS}
        internal = {name: _unsigned(getattr(dut, name)) for name in INTERNAL}
        period = self.loop.period(start=start, controls=self.controls(outputs, start))
        self.feedback_edges.extend(period.fb_edges)

        # Feedback edges as the RTL sees them
        widths = numpy.broadcast_to(numpy.asarray(period.fb_width, dtype=float), (len(period.fb_edges),))
        for edge, width in zip(period.fb_edges, widths):
            shift = self.feedback_delay
            if self.feedback_jitter:
                shift += self.random.uniform(-self.feedback_jitter, self.feedback_jitter)
            rise = self._ps(edge + shift)
            self._fb.add(rise, rise + max(1, round(width * 1e12)))
        for rise, fall in period.up:
            self._up.add(self._ps(rise), self._ps(fall))
        for rise, fall in period.dn:
            self._dn.add(self._ps(rise), self._ps(fall))

        # The first write after the edge must wait 1 ps, since the edge's time step is read-only now.
        first = begin + 1
        events = [(begin + PERIOD_PS // 2, "ref_clk", 0)]
        if self.window is None:
            vc_low, vc_high = int(period.vc_low), int(period.vc_high)
        else:
            vc_low, vc_high = (int(level) for level in self.window)
        events += [(first, "vc_low", vc_low), (first, "vc_high", vc_high)]
        events += [(begin + 5000, name, value) for name, value in self._port]
        self._port = []

        # fb_clk is rewritten with its own level each period, so that it recovers after a forced level.
        if self.feedback == "model":
            events.append((first, "fb_clk", self._fb.level))
            events += [(time, "fb_clk", level) for time, level in self._fb.transitions(first, end)]
        else:
            self._fb.transitions(first, end)
            events.append((first, "fb_clk", int(self.feedback == "high")))
        events += [(time, "up", level) for time, level in self._up.transitions(first, end)]
        events += [(time, "dn", level) for time, level in self._dn.transitions(first, end)]

        # Play the period
        now = begin
        for time, name, value in sorted(events, key=lambda event: event[0]):
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            getattr(dut, name).value = value
        await Timer(end - now, unit="ps")
        self.time_ps = end

        phase_error = math.nan if period.phase_error is None else period.phase_error
        self.records.append(dict(outputs, **internal, time=start, vctrl=period.vctrl, phase_error=phase_error,
                                 frequency=period.frequency, vc_low=vc_low, vc_high=vc_high,
                                 fb_edges=len(period.fb_edges), fb_offset=edge_offset(period.fb_edges, start)))
        self.cycle += 1


def _sim_time_ps():
    from cocotb.utils import get_sim_time

    return int(get_sim_time(unit="ps"))


def product_default(name, source=TOP):
    """Default of one of pll_ctrl's integer parameters, read from its source."""
    found = re.findall(rf"(?m)^\s*parameter int {name} = (\d+)\s*,?\s*$", Path(source).read_text())
    if len(found) != 1:
        raise ValueError(f"{source} gives {len(found)} defaults for {name}, not one")
    return int(found[0])


# Measurements on the records

def edge_offset(edges, start):
    """Time of the last edge after the nearest reference edge, from -10 ns to 10 ns; NaN without an
    edge."""
    if not len(edges):
        return math.nan
    return (edges[-1] - start + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2


def settle_index(frequency, target, tolerance, start=0):
    """First index at or after start from which every value stays within tolerance (a fraction) of
    target, or None when the last value is outside it."""
    values = numpy.asarray(frequency, dtype=float)
    if values.ndim != 1 or len(values) <= start or not numpy.all(numpy.isfinite(values[start:])):
        raise ValueError("frequency needs finite values after start")
    if target <= 0 or not 0 < tolerance < 1:
        raise ValueError("target must be positive and tolerance a fraction")
    outside = numpy.flatnonzero(numpy.abs(values[start:] / target - 1) > tolerance)
    if len(outside) == 0:
        return start
    if outside[-1] == len(values) - start - 1:
        return None
    return start + int(outside[-1]) + 1


def band_steps(band):
    """Indices at which the band code changes, with the change in code."""
    codes = numpy.asarray(band)
    if codes.ndim != 1 or len(codes) < 2:
        raise ValueError("band needs at least two cycles")
    changes = numpy.flatnonzero(numpy.diff(codes)) + 1
    return [(int(index), int(codes[index]) - int(codes[index - 1])) for index in changes]


def state_stretch(states, state, begin=0):
    """First and last index, from begin on, of the first run of this state in a log of states by cycle
    index ({index: code}); None when the state never comes or the log ends inside the run."""
    indices = sorted(states)
    if not indices or indices != list(range(indices[0], indices[-1] + 1)):
        raise ValueError("the state log needs consecutive cycle indices")
    later = [index for index in indices if index >= begin]
    first = next((index for index in later if states[index] == state), None)
    if first is None:
        return None
    end = next((index for index in later if index > first and states[index] != state), None)
    return None if end is None else (first, end - 1)
