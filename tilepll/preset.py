"""The preset source as the loop model sees it: a voltage behind one resistance into C1 + C2."""

from dataclasses import dataclass

import numpy

from .measure import MeasurementError, _number, _waveform, crossings

# Shares of the move that the fit matches, from 63 % to 99.5 %, evenly spaced in time constants. The tail
# sets what is left of the move when the search starts, so the early part, where the gates still have
# large overdrive, is left out.
FIT_SHARES = 1 - numpy.exp(-numpy.linspace(1.0, -numpy.log(0.005), 24))

# The last part of a run over which the settled level is taken, and how far vctrl and the C1 node may
# still move or sit apart there
SETTLED_SHARE = 0.05
SETTLED_DRIFT = 1e-3


@dataclass(frozen=True)
class PresetFit:
    voltage: float
    resistance: float
    tau: float
    worst_ns: float
    times: dict


def settled_level(time, value, name):
    """Mean of the last SETTLED_SHARE of the run, which must move by less than SETTLED_DRIFT."""
    time, value = _waveform(time, value)
    tail = time >= time[-1] - SETTLED_SHARE * (time[-1] - time[0])
    if numpy.count_nonzero(tail) < 3:
        raise MeasurementError(f"{name}: fewer than three samples in the settled part of the run")
    if numpy.ptp(value[tail]) > SETTLED_DRIFT:
        raise MeasurementError(f"{name} still moves by {1e3 * numpy.ptp(value[tail]):.2f} mV at the end of the "
                               f"run, more than {1e3 * SETTLED_DRIFT:.1f} mV")
    return float(numpy.mean(value[tail]))


def share_times(time, value, start, level, shares):
    """Time from start until value last crosses each share of its move from value(start) to level."""
    time, value = _waveform(time, value)
    start = _number("start", start)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.4e} s lies outside the run")
    begin = float(numpy.interp(start, time, value))
    move = level - begin
    if abs(move) < 0.05:
        raise MeasurementError(f"a move of {1e3 * move:.1f} mV from {begin:.3f} V is too small to time")
    after = time >= start
    times = []
    for share in shares:
        found = crossings(time[after], value[after], begin + share * move, "both")
        if found.size == 0:
            raise MeasurementError(f"the curve never reaches {100 * share:.1f} % of its move to {level:.3f} V")
        times.append(found[-1] - start)
    return numpy.array(times)


def fit_preset(time, curves, start, capacitance):
    """Voltage and resistance of a source that charges the capacitance (C1 + C2 of the model's filter)
    as the measured curves move. curves maps a node name to its samples on time, all starting at rest
    before start. The voltage is vctrl's settled level; the time constant is the least-squares line through
    the origin of each curve's times to FIT_SHARES against their time constants, -ln(1 - share)."""
    capacitance = _number("capacitance", capacitance, positive=True)
    if not curves or "vctrl" not in curves:
        raise MeasurementError("the preset fit needs at least the vctrl curve")
    levels = {name: settled_level(time, value, name) for name, value in curves.items()}
    voltage = levels["vctrl"]
    for name, level in levels.items():
        if abs(level - voltage) > SETTLED_DRIFT:
            raise MeasurementError(f"{name} settles at {level:.4f} V and vctrl at {voltage:.4f} V")

    constants = -numpy.log(1 - FIT_SHARES)
    measured = {name: share_times(time, value, start, voltage, FIT_SHARES) for name, value in curves.items()}
    stacked_constants = numpy.concatenate([constants] * len(measured))
    stacked_times = numpy.concatenate(list(measured.values()))
    tau = float(numpy.dot(stacked_constants, stacked_times) / numpy.dot(stacked_constants, stacked_constants))
    if not tau > 0:
        raise MeasurementError(f"the curves give a time constant of {tau:.3e} s")
    worst = max(float(numpy.max(numpy.abs(tau * constants - found))) for found in measured.values())
    return PresetFit(voltage=voltage, resistance=tau / capacitance, tau=tau, worst_ns=worst * 1e9,
                     times={name: found.tolist() for name, found in measured.items()})
