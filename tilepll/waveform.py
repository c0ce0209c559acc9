"""Waveforms written by ngspice's wrdata."""

from pathlib import Path

import numpy as np

from tilepll.measure import MeasurementError


class WaveformError(MeasurementError):
    """A waveform file that is missing, cut short or garbled."""


def read_wrdata(path, scale="time"):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    The first line names the vectors, the scale (time, or frequency for an AC run) first, and each line below holds one number per name.
    The file must end with a line end, since ngspice always writes one and a file cut inside its
    last number would otherwise read as a plausible row.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise WaveformError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no line end (file cut short)")

    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    _, names = lines[0]
    if _is_number(names[0]):
        raise WaveformError(f"{path}: no header line of vector names")
    if names[0].lower() != scale:
        raise WaveformError(f"{path}: first column is {names[0]!r}, not {scale}")
    names[0] = scale
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated vector name in {names}")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {words}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} rows of data, at least 2 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise WaveformError(f"{path}: NaN or infinity in data row {row + 1}")
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.flatnonzero(np.diff(data[:, 0]) <= 0)[0])
        raise WaveformError(f"{path}: {scale} does not increase after data row {row + 1}")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
