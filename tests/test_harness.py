import math

import numpy
import pytest

from tilepll.harness import Pulses, band_steps, edge_offset, product_default, settle_index, state_stretch

# settle_index

def test_settle_known_answer():
    frequency = [900e6, 1.1e9, 1.002e9, 0.9995e9, 1.0008e9, 1.0001e9, 0.9999e9]
    assert settle_index(frequency, 1e9, 1e-3) == 3


def test_settle_tolerance_is_a_fraction_not_twice_it():
    frequency = [1.0015e9, 1.0001e9]
    assert settle_index(frequency, 1e9, 1e-3) == 1
    assert settle_index(frequency, 1e9, 2e-3) == 0


def test_settle_both_signs_of_error():
    assert settle_index([1e9, 0.998e9, 1e9], 1e9, 1e-3) == 2
    assert settle_index([1e9, 1.002e9, 1e9], 1e9, 1e-3) == 2


def test_settle_never_when_the_last_value_is_outside():
    assert settle_index([1e9, 1e9, 1.01e9], 1e9, 1e-3) is None


def test_settle_from_a_start_index():
    frequency = [1e9, 1.1e9, 1e9, 1e9]
    assert settle_index(frequency, 1e9, 1e-3, start=2) == 2
    assert settle_index(frequency, 1e9, 1e-3) == 2


@pytest.mark.parametrize("frequency", [[], [1e9, math.nan], [[1e9, 1e9]], ["fast", "slow"]])
def test_settle_garbled_input_fails(frequency):
    with pytest.raises((ValueError, TypeError)):
        settle_index(frequency, 1e9, 1e-3)


@pytest.mark.parametrize("target, tolerance", [(0, 1e-3), (1e9, 0), (1e9, 1.5)])
def test_settle_bad_limits_fail(target, tolerance):
    with pytest.raises(ValueError):
        settle_index([1e9, 1e9], target, tolerance)


# band_steps

def test_steps_known_answer():
    assert band_steps([7, 7, 6, 6, 6, 5, 5]) == [(2, -1), (5, -1)]


def test_steps_sign_follows_the_code():
    assert band_steps([4, 5, 5, 3]) == [(1, +1), (3, -2)]
    assert band_steps([3, 5, 5, 4]) == [(1, +2), (3, -1)]


def test_steps_none_when_constant():
    assert band_steps(numpy.full(10, 9)) == []


@pytest.mark.parametrize("band", [[], [3], [[1, 2], [3, 4]]])
def test_steps_garbled_input_fails(band):
    with pytest.raises(ValueError):
        band_steps(band)


# edge_offset

def test_edge_offset_late_and_early():
    start = 1e-6
    assert edge_offset([start + 3e-12], start) == pytest.approx(3e-12, abs=1e-15)
    assert edge_offset([start + 20e-9 - 3e-12], start) == pytest.approx(-3e-12, abs=1e-15)


def test_edge_offset_takes_the_last_edge():
    start = 0.0
    assert edge_offset([2e-9, 7e-9], start) == pytest.approx(7e-9)
    assert edge_offset([7e-9, 2e-9], start) == pytest.approx(2e-9)


def test_edge_offset_without_edges_is_nan():
    assert math.isnan(edge_offset([], 0.0))


# Pulses

def test_pulses_within_one_period():
    pulses = Pulses()
    pulses.add(1_000, 1_200)
    pulses.add(15_000, 15_300)
    assert pulses.transitions(1, 20_000) == [(1_000, 1), (1_200, 0), (15_000, 1), (15_300, 0)]
    assert pulses.transitions(20_001, 40_000) == []


def test_pulses_carried_into_the_next_period():
    pulses = Pulses()
    pulses.add(19_000, 23_000)
    assert pulses.transitions(1, 20_000) == [(19_000, 1)]
    assert pulses.transitions(20_001, 40_000) == [(23_000, 0)]


def test_pulses_merge_when_they_overlap_in_either_order():
    for first, second in (((1_000, 3_000), (2_000, 5_000)), ((2_000, 5_000), (1_000, 3_000))):
        pulses = Pulses()
        pulses.add(*first)
        pulses.add(*second)
        assert pulses.transitions(1, 20_000) == [(1_000, 1), (5_000, 0)]


def test_pulses_in_the_past_start_at_the_period():
    pulses = Pulses()
    pulses.add(-500, 3_000)
    assert pulses.transitions(1, 20_000) == [(1, 1), (3_000, 0)]


def test_pulses_of_no_width_are_dropped():
    pulses = Pulses()
    pulses.add(2_000, 2_000)
    pulses.add(3_000, 2_500)
    assert pulses.transitions(1, 20_000) == []


# product_default

MODULE = """module pll_ctrl #(
    parameter int BIAS_CYCLES = 4096,
    parameter int BIAS_CYCLES_SPARE = 12
) (
"""


def test_default_read_from_the_source(tmp_path):
    source = tmp_path / "pll_ctrl.sv"
    source.write_text(MODULE)
    assert product_default("BIAS_CYCLES", source) == 4096
    assert product_default("BIAS_CYCLES_SPARE", source) == 12


def test_default_of_the_product_is_read():
    assert product_default("BIAS_CYCLES") > 0


@pytest.mark.parametrize("text", ["", "    parameter int BIAS_CYCLES = four\n", "    parameter int BIAS_CYCLES\n",
                                  "    parameter int BIAS_CYCLES = 8,\n    parameter int BIAS_CYCLES = 8\n"])
def test_default_missing_garbled_or_twice_fails(tmp_path, text):
    source = tmp_path / "pll_ctrl.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        product_default("BIAS_CYCLES", source)


def test_default_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        product_default("BIAS_CYCLES", tmp_path / "none.sv")
