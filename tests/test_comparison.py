"""Known answers for the comparison of the model with the transistor loop."""

import numpy
import pytest

from tilepll import comparison


def test_stepped_reference_moves_the_later_edges():
    text = comparison.stepped_reference(10e-9, 3, 6)
    words = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word) for word in words[0::2]]
    rises = times[1::4]
    assert rises[:3] == pytest.approx([10e-9, 30e-9, 50e-9])
    assert rises[3:] == pytest.approx([72e-9, 92e-9, 112e-9])
    assert numpy.all(numpy.diff(times) >= 0)
