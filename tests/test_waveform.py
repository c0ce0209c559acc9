from pathlib import Path

import numpy as np
import pytest

from tilepll.measure import MeasurementError, crossings, frequency_of
from tilepll.waveform import WaveformError, read_wrdata

CASE = Path(__file__).parent / "cases" / "rc_sine.txt"


def test_reads_ngspice_file():
    data = read_wrdata(CASE)

    assert list(data) == ["time", "v(in)", "v(out)"]
    assert all(array.size == 408 for array in data.values())
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(4e-6)
    assert frequency_of(data["time"], data["v(in)"], 0.9) == pytest.approx(1e6, rel=1e-4)


def test_rc_corner_response():
    # R = 1 kOhm and C = 159.155 pF put the corner at the 1 MHz drive: gain 1/sqrt(2), 45 degrees late
    data = read_wrdata(CASE)
    time, vin, vout = data["time"], data["v(in)"], data["v(out)"]
    settled = time >= 2e-6

    amplitude = (vout[settled].max() - vout[settled].min()) / 2
    assert amplitude == pytest.approx(0.5 / np.sqrt(2), rel=0.01)

    rise_in = crossings(time, vin, 0.9, "rise")
    rise_out = crossings(time, vout - vout[settled].mean() + 0.9, 0.9, "rise")
    start = rise_in[rise_in > 2.5e-6][0]
    lag = rise_out[rise_out > start][0] - start
    assert lag == pytest.approx(125e-9, abs=2e-9)


def test_error_is_a_measurement_error():
    assert issubclass(WaveformError, MeasurementError)


@pytest.fixture
def text():
    return CASE.read_text()


def write(tmp_path, content):
    path = tmp_path / "wave.txt"
    path.write_text(content)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("content", ["", "\n", "   \n\n"])
def test_empty_file(tmp_path, content):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, content))


def test_header_only(tmp_path, text):
    with pytest.raises(WaveformError, match="0 rows"):
        read_wrdata(write(tmp_path, text.split("\n")[0] + "\n"))


def test_single_row(tmp_path, text):
    with pytest.raises(WaveformError, match="1 rows"):
        read_wrdata(write(tmp_path, "\n".join(text.split("\n")[:2]) + "\n"))


def test_no_header(tmp_path, text):
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(write(tmp_path, text.split("\n", 1)[1]))


def test_first_column_not_time(tmp_path, text):
    with pytest.raises(WaveformError, match="not time"):
        read_wrdata(write(tmp_path, text.replace("time", "frequency", 1)))


def test_repeated_name(tmp_path, text):
    with pytest.raises(WaveformError, match="repeated"):
        read_wrdata(write(tmp_path, text.replace("v(out)", "v(in)", 1)))


def test_truncated_row(tmp_path, text):
    lines = text.split("\n")
    lines[100] = " ".join(lines[100].split()[:2])
    with pytest.raises(WaveformError, match="line 101: 2 values for 3"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_cut_inside_last_number(tmp_path, text):
    with pytest.raises(WaveformError, match="cut short"):
        read_wrdata(write(tmp_path, text.rstrip()[:-3]))


def test_extra_value(tmp_path, text):
    lines = text.split("\n")
    lines[50] += " 1.0"
    with pytest.raises(WaveformError, match="4 values for 3"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("word", ["9.0e-01x", "--", "v(out)"])
def test_not_a_number(tmp_path, text, word):
    lines = text.split("\n")
    words = lines[20].split()
    words[1] = word
    lines[20] = " ".join(words)
    with pytest.raises(WaveformError, match="line 21: not a number"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_not_finite(tmp_path, text, word):
    lines = text.split("\n")
    words = lines[30].split()
    words[2] = word
    lines[30] = " ".join(words)
    with pytest.raises(WaveformError, match="NaN or infinity in data row 30"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("row", [5, 300])
def test_time_repeated(tmp_path, text, row):
    lines = text.split("\n")
    words = lines[row + 1].split()
    words[0] = lines[row].split()[0]
    lines[row + 1] = " ".join(words)
    with pytest.raises(WaveformError, match=f"after data row {row}"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_time_going_back(tmp_path, text):
    lines = text.split("\n")
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(write(tmp_path, "\n".join(lines)))
