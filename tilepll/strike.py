"""Single-event strikes on a pump leg's drain in the locked transistor loop."""

import numpy

from . import decks, loop, measure

CHARGE = 500e-15
RISE = 10e-12
FALL = 200e-12
LEG = 3
PD_NODE = f"xpump.xvcp.xleg{LEG}.pd"
# current through the last strip of the struck leg's resistor, positive out of the filter
LEG_CURRENT = f"@r.xpll.xpump.xvcp.xleg{LEG}.xr10.x0.rhead[i]"
CYCLES = 20
STRIKE_CYCLE = 3.5
POINTS = 80


def pulse_points(start):
    """Double exponential Q (exp(-t/fall) - exp(-t/rise)) / (fall - rise), sampled so that its integral is Q."""
    times = numpy.concatenate([numpy.linspace(0, 5 * RISE, 20), numpy.geomspace(5 * RISE + 1e-13, 12 * FALL, POINTS)[1:]])
    current = CHARGE * (numpy.exp(-times / FALL) - numpy.exp(-times / RISE)) / (FALL - RISE)
    current[-1] = 0.0
    return start + times, current


def source(kind, start):
    """An NMOS-drain hit draws the charge out of pd_k toward vss; a PMOS-drain hit drives it in from the n-well at vdd."""
    times, current = pulse_points(start)
    shape = " ".join(f"{time:.6e} {value:.6e}" for time, value in zip(times, current))
    node = f"xpll.{PD_NODE}"
    ends = f"{node} 0" if kind == "nmos" else f"vdd {node}"
    return f"istrike {ends} pwl(0 0 {shape})"


def band_near_edge(tuning, edge, low, high, target=loop.TARGET_HZ):
    """The band whose lock point for the target lies nearest inside the given window edge."""
    if edge == "upper":
        fitting = [band for band in range(16) if tuning.frequencies[band, high] >= target]
        return min(fitting, key=lambda band: tuning.frequencies[band, high])
    fitting = [band for band in range(16) if tuning.frequencies[band, low] <= target]
    return max(fitting, key=lambda band: tuning.frequencies[band, low])


def paired(struck_edges, clean_edges, after):
    """Error pulses and the peak output phase displacement of a struck run against the same run
    without the strike, whose edges serve as the ideal clock. Each clean edge owns the window between
    the midpoints with its neighbours; the k-th struck edge is compared with the k-th clean edge."""
    struck = numpy.asarray(struck_edges, dtype=float)
    clean = numpy.asarray(clean_edges, dtype=float)
    if struck.size < 3 or clean.size < 3:
        raise measure.MeasurementError("too few output edges to compare the struck run with the clean one")
    period = loop.PERIOD / loop.RATIO
    owned = clean[1:-1]
    counts = measure.count_in_windows(struck, (clean[:-1] + clean[1:]) / 2)
    pulses = int(numpy.sum(numpy.abs(counts[owned >= after - period] - 1)))
    common = min(struck.size, clean.size)
    shift = 2 * numpy.pi * (struck[:common] - clean[:common]) / period
    later = clean[:common] >= after
    if not numpy.any(later):
        raise measure.MeasurementError("no output edge after the strike")
    worst = shift[later][numpy.argmax(numpy.abs(shift[later]))]
    return pulses, float(worst)
