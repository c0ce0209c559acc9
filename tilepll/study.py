"""Bandwidth and phase margin over every lock point of fitted corners, with the filter scaled and the pump's
gain scaled by band, for weighing a change before it is drawn."""

import argparse
import sys
from dataclasses import dataclass, replace

from tilepll import model


@dataclass(frozen=True)
class Spread:
    corner: str
    ratio: int
    least_hz: float
    greatest_hz: float
    least_margin: float
    points: int


def band_scales(text):
    """'0=1.5,8-15=0.8' as a scale for each band code; bands not named keep 1."""
    scales = [1.0] * model.BANDS
    if not text:
        return scales
    for item in text.split(","):
        try:
            bands, value = item.split("=")
            first, _, last = bands.partition("-")
            first, last, value = int(first), int(last or first), float(value)
        except ValueError:
            raise model.ModelError(f"band scale {item!r} is not BAND=SCALE or FIRST-LAST=SCALE") from None
        if not 0 <= first <= last < model.BANDS or value <= 0:
            raise model.ModelError(f"band scale {item!r} names no band of 0 ... {model.BANDS - 1} or no positive scale")
        for band in range(first, last + 1):
            scales[band] = value
    return scales


def spread(parameters, ratio, r2=1.0, c1=1.0, c2=1.0, scales=None):
    """The least and greatest bandwidth and the least phase margin over the lock points at N = ratio, the
    pump gain of each point times its band's scale."""
    scales = scales or [1.0] * model.BANDS
    old = parameters.filter
    loop_filter = model.Filter(old.r2 * r2, old.c1 * c1, old.c2 * c2)
    points, _ = model.lock_points(replace(parameters, filter=loop_filter), ratio)
    if not points:
        raise model.ModelError(f"no lock point at N = {ratio}")
    widths, margins = [], []
    for point in points:
        gain = point.pump_gain * scales[point.band]
        width, margin = model.loop_figures(gain, point.kvco, ratio, loop_filter)
        widths.append(width)
        margins.append(margin)
    return Spread(parameters.corner["name"], ratio, min(widths), max(widths), min(margins), len(points))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="model_parameters.json of the model bench, one a corner")
    parser.add_argument("--filter", default="1,1,1", help="R2, C1 and C2 scales")
    parser.add_argument("--band-scale", default="", help="pump gain scales by band, for example 0=1.35,8-15=0.8")
    arguments = parser.parse_args(argv)
    try:
        r2, c1, c2 = (float(value) for value in arguments.filter.split(","))
        scales = band_scales(arguments.band_scale)
        for path in arguments.parameters:
            parameters = model.Parameters.load(path)
            for ratio in (10, 20):
                found = spread(parameters, ratio, r2, c1, c2, scales)
                print(f"{found.corner} N = {ratio}: {found.least_hz / 1e6:.2f} to {found.greatest_hz / 1e6:.2f} MHz, "
                      f"least margin {found.least_margin:.1f} deg over {found.points} lock points")
    except (model.ModelError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
