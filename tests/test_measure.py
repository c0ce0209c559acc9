import math

import numpy as np
import pytest

from tilepll.measure import (
    MeasurementError, average_power, band_overlap, corner_frequency, count_in_windows, crossings, edges_per_period,
    boundary_shift, error_pulses, fine_ranges, fit_ideal_clock, frequency, frequency_of, largest_step,
    filter_charges, peak_phase_displacement, period, phase_displacement, phase_errors, slips, spur_dbc)

VDD = 1.8
NS = 1e-9
PS = 1e-12


def square_wave(rises, duty, clock_period, edge_time=40 * PS, step=10 * PS):
    """Trapezoid clock between 0 and VDD whose mid-level crossings fall exactly at the given rises.

    The samples hold every corner of the trapezoid, so linear interpolation is exact at mid level.
    """
    rises = np.asarray(rises)
    falls = rises + duty * clock_period
    corners = np.sort(np.concatenate([rises - edge_time / 2, rises + edge_time / 2,
                                      falls - edge_time / 2, falls + edge_time / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    start, stop = corners[0] - clock_period, corners[-1] + clock_period
    time = np.union1d(np.arange(start, stop, step), corners)
    return time, np.interp(time, corners, levels), falls


def clock(count, clock_period, start=0.0):
    return start + np.arange(count) * clock_period


# crossings

def test_crossings_rise_and_fall():
    rises = clock(6, 2 * NS, 1 * NS)
    time, value, falls = square_wave(rises, 0.3, 2 * NS)

    assert crossings(time, value, VDD / 2, "rise") == pytest.approx(rises, abs=1e-16)
    assert crossings(time, value, VDD / 2, "fall") == pytest.approx(falls, abs=1e-16)
    both = crossings(time, value, VDD / 2, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])), abs=1e-16)


def test_crossings_level_moves_time():
    rises = np.array([1 * NS])
    time, value, _ = square_wave(rises, 0.5, 2 * NS, edge_time=100 * PS)

    assert crossings(time, value, VDD / 4)[0] == pytest.approx(1 * NS - 25 * PS, abs=1e-16)
    assert crossings(time, value, 3 * VDD / 4)[0] == pytest.approx(1 * NS + 25 * PS, abs=1e-16)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 0.0])

    assert crossings(time, value, 0.6, "rise") == pytest.approx([1.5])
    assert crossings(time, value, 0.6, "fall") == pytest.approx([2.4])


def test_sample_on_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.9, 0.9, 1.8, 0.0])

    assert crossings(time, value, 0.9, "rise") == pytest.approx([1.0])
    assert crossings(time, value, 0.9, "fall").size == 1


def test_no_crossing_gives_no_edge():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.9).size == 0


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    (None, [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.inf], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_reject_bad_waveform(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


@pytest.mark.parametrize("level, edge", [(math.nan, "rise"), (0.5, "up"), (None, "rise")])
def test_crossings_reject_bad_arguments(level, edge):
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], level, edge)


# period and frequency

def test_period_and_frequency():
    edges = clock(11, 1.25 * NS, 3 * NS)

    assert period(edges) == pytest.approx(1.25 * NS, rel=1e-12)
    assert frequency(edges) == pytest.approx(800e6, rel=1e-12)


def test_period_is_end_to_end_mean():
    assert period([0.0, 1.0, 3.0, 6.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("edges", [[], [1.0], [1.0, 2.0], None, [1.0, math.nan, 3.0], [3.0, 2.0, 1.0],
                                   [1.0, 1.0, 1.0]])
def test_period_rejects(edges):
    with pytest.raises(MeasurementError):
        period(edges)


def test_frequency_of_skips_start_up():
    rises = np.concatenate([[0.0, 3 * NS, 5 * NS], 6 * NS + clock(20, 1 * NS)])
    time, value, _ = square_wave(rises, 0.5, 1 * NS)

    assert frequency_of(time, value, VDD / 2, skip=3) == pytest.approx(1e9, rel=1e-9)
    assert frequency_of(time, value, VDD / 2) == pytest.approx(22 / 25 * 1e9, rel=1e-9)


@pytest.mark.parametrize("skip", [-1, 1.5, 19, True])
def test_frequency_of_rejects_skip(skip):
    time, value, _ = square_wave(clock(20, 1 * NS), 0.5, 1 * NS)
    with pytest.raises(MeasurementError):
        frequency_of(time, value, VDD / 2, skip=skip)


def test_frequency_of_dead_clock():
    with pytest.raises(MeasurementError, match="fewer than 3"):
        frequency_of(np.linspace(0, 1e-6, 100), np.zeros(100), VDD / 2)


# phase errors

@pytest.mark.parametrize("offset", [100 * PS, -100 * PS, 3 * NS])
def test_phase_errors_sign(offset):
    ref = clock(10, 20 * NS, 10 * NS)
    fb = clock(12, 20 * NS, -10 * NS) + offset

    assert phase_errors(ref, fb) == pytest.approx(np.full(10, offset), abs=1e-18)


def test_phase_errors_pick_nearest_edge():
    ref = np.array([10.0, 20.0, 30.0])
    fb = np.array([9.0, 12.0, 21.5, 26.0, 70.0])

    assert phase_errors(ref, fb) == pytest.approx([-1.0, 1.5, -4.0])


@pytest.mark.parametrize("ref, fb", [([], [1.0]), ([1.0], []), (None, [1.0]), ([1.0, math.nan], [1.0]),
                                     ([2.0, 1.0], [1.0])])
def test_phase_errors_reject(ref, fb):
    with pytest.raises(MeasurementError):
        phase_errors(ref, fb)


# counting

def test_count_in_windows_half_open():
    assert list(count_in_windows([0.5, 1.0, 1.5, 2.9, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0])) == [1, 2, 1]
    assert list(count_in_windows([], [0.0, 1.0, 2.0])) == [0, 0]


@pytest.mark.parametrize("edges, boundaries", [([1.0], [0.0]), ([1.0], [2.0, 1.0]), ([1.0], [1.0, 1.0]),
                                               ([2.0, 1.0], [0.0, 3.0]), (None, [0.0, 1.0]),
                                               ([math.nan], [0.0, 1.0])])
def test_count_in_windows_rejects(edges, boundaries):
    with pytest.raises(MeasurementError):
        count_in_windows(edges, boundaries)


def test_edges_per_period():
    ref = clock(6, 20 * NS)
    out = clock(100, 1 * NS, 0.4 * NS)

    assert list(edges_per_period(out, ref)) == [20] * 5
    assert list(edges_per_period(np.delete(out, 47), ref)) == [20, 20, 19, 20, 20]


def test_edges_per_period_shift_keeps_jitter_out():
    ref = clock(6, 20 * NS)
    jitter = np.where(np.arange(100) // 20 % 2 == 0, 1 * PS, -1 * PS)
    out = clock(100, 1 * NS) + jitter

    assert set(edges_per_period(out, ref)) != {20}
    assert list(edges_per_period(out, ref, shift=-0.5 * NS)) == [20] * 5


@pytest.mark.parametrize("offset, jitter", [(20 * PS, 1 * PS), (490 * PS, 20 * PS), (-300 * PS, 5 * PS)])
def test_boundary_shift(offset, jitter):
    ref = clock(6, 20 * NS)
    wobble = np.where(np.arange(100) % 3 == 0, jitter, -jitter)
    out = clock(100, 1 * NS) + offset + wobble

    shift = boundary_shift(out, ref)
    assert np.mod(shift - offset, 1 * NS) == pytest.approx(0.5 * NS, abs=jitter)
    assert list(edges_per_period(out, ref, shift)) == [20] * 5


def test_boundary_shift_rejects():
    with pytest.raises(MeasurementError):
        boundary_shift([1.0, 2.0], [0.0])
    with pytest.raises(MeasurementError):
        boundary_shift([1.0, 2.0, 3.0], [])


def test_edges_per_period_rejects_one_reference_edge():
    with pytest.raises(MeasurementError):
        edges_per_period([1.0, 2.0], [0.0])


# error pulses

OUT = 1 * NS
OUT_EDGES = clock(200, OUT, 5 * NS)
T_FIRST, T_END = OUT_EDGES[0], OUT_EDGES[-1] + OUT / 2


def test_error_pulses_clean():
    assert error_pulses(OUT_EDGES, OUT, T_FIRST, T_END) == 0


def test_error_pulses_missing_edge():
    assert error_pulses(np.delete(OUT_EDGES, 120), OUT, T_FIRST, T_END) == 1


def test_error_pulses_extra_edge():
    extra = np.sort(np.append(OUT_EDGES, OUT_EDGES[80] + 0.3 * OUT))
    assert error_pulses(extra, OUT, T_FIRST, T_END) == 1


def test_error_pulses_two_extra_in_one_window():
    extra = np.sort(np.append(OUT_EDGES, OUT_EDGES[80] + np.array([0.2, 0.4]) * OUT))
    assert error_pulses(extra, OUT, T_FIRST, T_END) == 2


def test_error_pulses_missing_and_extra_add():
    edges = np.sort(np.append(np.delete(OUT_EDGES, 150), OUT_EDGES[30] + 0.5 * OUT))
    assert error_pulses(edges, OUT, T_FIRST, T_END) == 2


def test_error_pulses_ignore_wobble():
    index = np.arange(OUT_EDGES.size)
    wobbled = OUT_EDGES + 0.4 * OUT * np.sin(2 * np.pi * index / 37)
    assert error_pulses(wobbled, OUT, T_FIRST, T_END) == 0


@pytest.mark.parametrize("direction", [1, -1])
def test_error_pulses_drift_of_one_period(direction):
    running = clock(220, OUT, 5 * NS)
    edges = running + direction * OUT * np.clip(np.arange(running.size) / 100, 0, 1)
    edges = edges[edges <= T_END]
    assert error_pulses(edges, OUT, T_FIRST, T_END) == 1


def test_error_pulses_dead_output():
    assert error_pulses([], OUT, T_FIRST, T_END) == 200


@pytest.mark.parametrize("clock_period, t_first, t_end", [(0.0, 0.0, 1.0), (-1.0, 0.0, 1.0), (1.0, 1.0, 1.0),
                                                          (1.0, 0.0, 0.2), (math.nan, 0.0, 1.0)])
def test_error_pulses_reject(clock_period, t_first, t_end):
    with pytest.raises(MeasurementError):
        error_pulses([0.0, 1.0], clock_period, t_first, t_end)


# ideal clock and phase displacement

def test_fit_ideal_clock():
    edges = clock(50, 1.1 * NS, 2 * NS)
    noisy = edges + np.where(np.arange(50) % 2 == 0, 5 * PS, -5 * PS)
    with_outliers = np.concatenate([[0.1 * NS], noisy, [100 * NS]])

    t0, fitted = fit_ideal_clock(with_outliers, 1.5 * NS, 60 * NS)
    assert fitted == pytest.approx(1.1 * NS, rel=1e-4, abs=0)
    assert t0 == pytest.approx(2 * NS, abs=2 * PS)

    t0, fixed = fit_ideal_clock(noisy, 1.5 * NS, 60 * NS, period=1.1 * NS)
    assert (t0, fixed) == pytest.approx((2 * NS, 1.1 * NS), abs=1e-15)


@pytest.mark.parametrize("edges, start, stop, given", [([1.0, 2.0], 0.0, 3.0, None), ([5.0], 0.0, 3.0, 1.0),
                                                      ([1.0, 2.0, 3.0], 3.0, 0.0, None),
                                                      ([1.0, 2.0, 3.0], 0.0, 4.0, 0.0), (None, 0.0, 4.0, None)])
def test_fit_ideal_clock_rejects(edges, start, stop, given):
    with pytest.raises(MeasurementError):
        fit_ideal_clock(edges, start, stop, given)


def test_phase_displacement_counts_lost_and_extra_pulses():
    edges = clock(40, OUT, 10 * NS)
    shifted = edges.copy()
    shifted[5] += 0.1 * OUT

    displacement = phase_displacement(shifted, 10 * NS, OUT)
    assert displacement[5] == pytest.approx(0.2 * np.pi)
    assert np.delete(displacement, 5) == pytest.approx(np.zeros(39), abs=1e-9)

    lost = phase_displacement(np.delete(edges, 20), 10 * NS, OUT)
    assert lost[20:] == pytest.approx(np.full(19, 2 * np.pi))

    extra = phase_displacement(np.insert(edges, 21, edges[20] + 0.5 * OUT), 10 * NS, OUT)
    assert extra[21] == pytest.approx(-np.pi)
    assert extra[22:] == pytest.approx(np.full(19, -2 * np.pi))


def test_phase_displacement_numbers_edge_just_before_t0():
    edges = clock(10, OUT, 10 * NS)
    displacement = phase_displacement(edges, 10 * NS + 0.01 * OUT, OUT)
    assert displacement == pytest.approx(np.full(10, -0.02 * np.pi))


def test_phase_displacement_rejects_empty():
    with pytest.raises(MeasurementError):
        phase_displacement([], 0.0, OUT)
    with pytest.raises(MeasurementError):
        phase_displacement([1 * NS], 5 * NS, OUT)


def bump(edges, centre, height_rad, width):
    return edges + height_rad / (2 * np.pi) * OUT * np.exp(-(((edges - centre) / width) ** 2))


STRIKE = 200 * NS
CLOCK = clock(400, 1.0003 * OUT, 3 * NS)


@pytest.mark.parametrize("height", [0.5, -0.5])
def test_peak_phase_displacement(height):
    edges = bump(CLOCK, STRIKE + 40 * NS, height, 15 * NS)
    peak = peak_phase_displacement(edges, 10 * NS, STRIKE, STRIKE)
    assert peak == pytest.approx(height, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_peak_phase_displacement_takes_larger_size(first, second):
    edges = bump(bump(CLOCK, STRIKE + 40 * NS, first, 10 * NS), STRIKE + 120 * NS, second, 10 * NS)
    peak = peak_phase_displacement(edges, 10 * NS, STRIKE, STRIKE)
    expected = first if abs(first) > abs(second) else second
    assert peak == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("error", [3e-4, -3e-4])
def test_peak_phase_displacement_against_a_given_period(error):
    # a clock 300 ppm off the nominal period drifts from it in proportion to the count of edges
    edges = clock(400, (1 + error) * OUT, 3 * NS)
    peak = peak_phase_displacement(edges, 10 * NS, STRIKE, STRIKE, period=OUT)
    assert peak == pytest.approx(2 * np.pi * error * (399 - mean_index(edges, 10 * NS, STRIKE)), rel=0.01)
    assert peak_phase_displacement(edges, 10 * NS, STRIKE, STRIKE) == pytest.approx(0, abs=1e-9)


def mean_index(edges, start, stop):
    return float(np.mean(np.flatnonzero((edges >= start) & (edges <= stop))))


def test_peak_phase_displacement_sees_a_lost_pulse():
    edges = np.delete(CLOCK, 250)
    assert peak_phase_displacement(edges, 10 * NS, STRIKE, STRIKE) == pytest.approx(2 * np.pi, rel=0.01)


def test_peak_phase_displacement_rejects():
    with pytest.raises(MeasurementError, match="before the event"):
        peak_phase_displacement(CLOCK, 10 * NS, STRIKE, STRIKE - 10 * NS)
    with pytest.raises(MeasurementError, match="no edge after"):
        peak_phase_displacement(CLOCK, 10 * NS, STRIKE, CLOCK[-1] + 1 * NS)


# slips

REF = clock(40, 20 * NS, 10 * NS)
FB = REF + 100 * PS


def test_slips_clean():
    assert slips(REF, FB, 0.0) == 0


def test_slips_missing_fb_edge():
    assert slips(REF, np.delete(FB, 25), 300 * NS) == 1


def test_slips_extra_fb_edge():
    assert slips(REF, np.insert(FB, 26, FB[25] + 7 * NS), 300 * NS) == 1


def test_slips_before_the_window_are_not_counted():
    assert slips(REF, np.delete(FB, 5), 300 * NS) == 0


def test_slips_ignore_fb_on_both_sides_of_ref():
    jitter = np.where(np.arange(REF.size) % 2 == 0, 5 * PS, -5 * PS)
    assert slips(REF, REF + jitter, 0.0) == 0


def test_slips_dead_fb():
    assert slips(REF, [], 0.0) == REF.size - 2


def test_slips_reject():
    with pytest.raises(MeasurementError):
        slips(REF[:2], FB, 0.0)
    with pytest.raises(MeasurementError):
        slips(REF, FB, REF[-1])
    with pytest.raises(MeasurementError):
        slips(REF, [math.nan], 0.0)


# band tables

MHZ = 1e6
FAST = (700 * MHZ, 850 * MHZ, 1000 * MHZ)
SLOW = (560 * MHZ, 600 * MHZ, 690 * MHZ)


def test_band_overlap_gap_code0_fast():
    result = band_overlap([(0, *FAST), (1, *SLOW)])
    assert result.overlaps_pct == pytest.approx([-100 / 13])
    assert result.minimum_pct == pytest.approx(-7.6923, abs=1e-4)
    assert result.code0_fastest


def test_band_overlap_gap_code0_slow():
    result = band_overlap([(1, *FAST), (0, *SLOW)])
    assert result.overlaps_pct == pytest.approx([-100 / 13])
    assert not result.code0_fastest


THREE = [(400 * MHZ, 500 * MHZ, 600 * MHZ), (550 * MHZ, 700 * MHZ, 800 * MHZ), (700 * MHZ, 900 * MHZ, 1000 * MHZ)]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_band_overlap_each_pair_and_minimum(order):
    rows = [(code, *band) for code, band in zip(order, THREE)]
    result = band_overlap(rows[::-1])
    assert result.overlaps_pct == pytest.approx([25.0, 40.0])
    assert result.minimum_pct == pytest.approx(25.0)
    assert result.code0_fastest == (order[0] == 2)


def test_band_overlap_minimum_in_upper_pair():
    bands = [(2, 400 * MHZ, 500 * MHZ, 700 * MHZ), (1, 550 * MHZ, 700 * MHZ, 800 * MHZ),
             (0, 780 * MHZ, 900 * MHZ, 1000 * MHZ)]
    result = band_overlap(bands)
    assert result.overlaps_pct == pytest.approx([50.0, 8.0])
    assert result.minimum_pct == pytest.approx(8.0)


def test_band_overlap_not_monotonic():
    bands = [(0, *THREE[2]), (1, *THREE[0]), (2, *THREE[1])]
    with pytest.raises(MeasurementError, match="monotonic"):
        band_overlap(bands)


def test_band_overlap_missing_band():
    bands = [(0, *THREE[2]), (2, *THREE[0])]
    with pytest.raises(MeasurementError, match=r"missing: \[1\]"):
        band_overlap(bands)
    assert band_overlap(bands, codes=[0, 2]).minimum_pct == pytest.approx(-100 / 2)
    with pytest.raises(MeasurementError, match=r"missing: \[1\]"):
        band_overlap(bands, codes=[0, 1, 2])


@pytest.mark.parametrize("bands", [
    None,
    [],
    [(0, *FAST)],
    [(0, *FAST), (1, 560 * MHZ, math.nan, 690 * MHZ)],
    [(0, *FAST), (1, 560 * MHZ, None, 690 * MHZ)],
    [(0, *FAST), (1, -560 * MHZ, 600 * MHZ, 690 * MHZ)],
    [(0, *FAST), (1, 690 * MHZ, 600 * MHZ, 560 * MHZ)],
    [(0, *FAST), (1, 600 * MHZ, 600 * MHZ, 600 * MHZ)],
    [(0, *FAST), (1, 560 * MHZ, 600 * MHZ)],
    [(0, *FAST), (0, *SLOW)],
    [(0, *FAST), (1.0, *SLOW)],
    [(0, *FAST), ("1", *SLOW)],
    [(0, *FAST), 5],
])
def test_band_table_rejects(bands):
    with pytest.raises(MeasurementError):
        band_overlap(bands)


@pytest.mark.parametrize("middles, expected", [([1000, 800, 700], 0.25), ([700, 800, 1000], 0.25),
                                               ([1000, 900, 600], 0.5), ([600, 900, 1000], 0.5)])
def test_largest_step(middles, expected):
    bands = [(code, 0.5 * value * MHZ, value * MHZ, 1.5 * value * MHZ) for code, value in enumerate(middles)]
    assert largest_step(bands) == pytest.approx(expected)


def test_largest_step_rejects_missing_band():
    with pytest.raises(MeasurementError):
        largest_step([(0, *FAST), (2, *SLOW)])


@pytest.mark.parametrize("codes", [(0, 1), (1, 0)])
def test_fine_ranges(codes):
    bands = [(codes[0], 600 * MHZ, 800 * MHZ, 1000 * MHZ), (codes[1], 500 * MHZ, 550 * MHZ, 800 * MHZ)]
    result = fine_ranges(bands)

    assert result.per_band[codes[0]] == pytest.approx((1000 / 600, 1000 / 800, 800 / 600))
    assert result.per_band[codes[1]] == pytest.approx((800 / 500, 800 / 550, 550 / 500))
    assert result.minimum_high_low == pytest.approx(1.6)
    assert result.minimum_high_mid == pytest.approx(1.25)
    assert result.minimum_mid_low == pytest.approx(1.1)


# spur

F_REF = 50e6
KVCO = 700e6


def control_voltage(amplitude, stop=1.2e-6, harmonics=True):
    # Uneven steps, as a transient run writes them
    steps = np.tile([7, 13, 20, 9, 31], 20000)[: int(stop / 15 * 1e12)] * PS
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = 0.9 + 25e3 * time + amplitude * np.sin(2 * np.pi * F_REF * time + 0.7)
    if harmonics:
        wave += 3 * amplitude * np.cos(2 * np.pi * 2 * F_REF * time) + amplitude * np.sin(2 * np.pi * 7 * F_REF * time)
    return time, wave


def expected_spur(amplitude, kvco=KVCO):
    return 20 * np.log10(kvco * amplitude / (2 * F_REF))


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3, 0.1e-3])
def test_spur_known_sine_on_a_ramp(amplitude):
    time, vctrl = control_voltage(amplitude)
    spur = spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 100e-9 + 40 / F_REF)
    assert spur == pytest.approx(expected_spur(amplitude), abs=0.02)


def test_spur_scales_with_gain():
    time, vctrl = control_voltage(1e-3)
    low = spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 500e-9)
    high = spur_dbc(time, vctrl, F_REF, 2 * KVCO, 100e-9, 500e-9)
    assert high - low == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert low == pytest.approx(-43.098, abs=0.02)


def test_spur_trims_window_to_whole_periods():
    time, vctrl = control_voltage(1e-3)
    whole = spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 100e-9 + 10 / F_REF)
    partial = spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 100e-9 + 10.6 / F_REF)
    assert partial == whole
    assert whole == pytest.approx(expected_spur(1e-3), abs=0.02)


def test_spur_short_kicks():
    # One 200 ps kick of 10 mV a period: fundamental 2 * 10 mV * 200 ps / 20 ns
    time = np.arange(0, 1e-6, 10 * PS)
    phase = np.mod(time, 1 / F_REF)
    vctrl = 0.9 + np.where(phase < 200 * PS, 10e-3, 0.0)
    spur = spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 900e-9)
    amplitude = 2 * 10e-3 * 200 * PS * F_REF * np.sinc(200 * PS * F_REF)
    assert spur == pytest.approx(expected_spur(amplitude), abs=0.05)


@pytest.mark.parametrize("start, stop", [(100e-9, 100e-9 + 1.5 / F_REF), (100e-9, 50e-9), (-10e-9, 500e-9),
                                         (100e-9, 2e-6)])
def test_spur_rejects_window(start, stop):
    time, vctrl = control_voltage(1e-3)
    with pytest.raises(MeasurementError):
        spur_dbc(time, vctrl, F_REF, KVCO, start, stop)


def test_spur_given_resampling():
    time, vctrl = control_voltage(1e-3)
    spur = spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 500e-9, points_per_period=64)
    assert spur == pytest.approx(expected_spur(1e-3), abs=0.02)


@pytest.mark.parametrize("points", [8, 64.0, "64", True])
def test_spur_rejects_resampling(points):
    time, vctrl = control_voltage(1e-3)
    with pytest.raises(MeasurementError):
        spur_dbc(time, vctrl, F_REF, KVCO, 100e-9, 500e-9, points_per_period=points)


def test_spur_rejects_bad_data():
    time, vctrl = control_voltage(1e-3)
    broken = vctrl.copy()
    broken[500] = math.nan
    with pytest.raises(MeasurementError):
        spur_dbc(time, broken, F_REF, KVCO, 100e-9, 500e-9)
    with pytest.raises(MeasurementError):
        spur_dbc(time, vctrl[:-1], F_REF, KVCO, 100e-9, 500e-9)
    with pytest.raises(MeasurementError):
        spur_dbc(time, vctrl, F_REF, -KVCO, 100e-9, 500e-9)
    with pytest.raises(MeasurementError, match="no ripple"):
        spur_dbc(time, np.full(time.size, 0.9), F_REF, KVCO, 100e-9, 500e-9)


# power

def test_average_power_sign_follows_current():
    time = np.linspace(0, 100 * NS, 2001)
    supply_current = 2e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * time)
    source_current = -supply_current

    assert average_power(time, supply_current, 1.8, 20 * NS, 80 * NS) == pytest.approx(3.6e-3, rel=1e-4)
    assert average_power(time, source_current, 1.8, 20 * NS, 80 * NS) == pytest.approx(-3.6e-3, rel=1e-4)


def test_average_power_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    current = 1e-3 * time
    assert average_power(time, current, 2.0, 0.5, 3.5) == pytest.approx(2e-3 * 2.0)


def test_average_power_supply_waveform():
    time = np.linspace(0, 1.0, 11)
    supply = np.full(11, 1.71)
    assert average_power(time, np.full(11, 1e-3), supply, 0.0, 1.0) == pytest.approx(1.71e-3)


@pytest.mark.parametrize("window", [(0.5, 0.5), (0.8, 0.2), (-0.1, 0.5), (0.5, 1.1)])
def test_average_power_rejects_window(window):
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasurementError):
        average_power(time, np.ones(11), 1.8, *window)


def test_average_power_rejects_bad_data():
    time = np.linspace(0, 1.0, 11)
    current = np.ones(11)
    current[3] = math.inf
    with pytest.raises(MeasurementError):
        average_power(time, current, 1.8, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        average_power(time, np.ones(11), np.ones(5), 0.0, 1.0)
    with pytest.raises(MeasurementError):
        average_power(time, np.ones(11), math.nan, 0.0, 1.0)


# Charge into the loop filter

C1, C2, R2 = 160e-12, 8e-12, 2.25e3


def filter_after(kicks, time, start=0.9):
    """vctrl and the C1 plate after charges into vctrl at the given times, each moving on to C1 through R2."""
    tau = R2 * C1 * C2 / (C1 + C2)
    control, plate = np.full_like(time, start), np.full_like(time, start)
    for at, charge in kicks:
        after = np.clip(time - at, 0, None)
        spread = np.where(time >= at, 1 - np.exp(-after / tau), 0.0)
        landed = np.where(time >= at, charge / (C1 + C2), 0.0)
        control += landed + np.where(time >= at, charge * C1 / (C2 * (C1 + C2)), 0.0) * (1 - spread)
        plate += landed * spread
    return control, plate


def test_filter_charges_count_each_kick_while_it_moves_to_c1():
    # each kick lands 2.5 ns before its window closes, while most of it is still on C2
    time = np.linspace(0, 60 * NS, 6001)
    control, plate = filter_after([(12.5 * NS, 1.5e-15), (27.5 * NS, -0.4e-15), (42.5 * NS, 3e-15)], time)
    found = filter_charges(time, control, plate, C1, C2, [0, 15 * NS, 30 * NS, 45 * NS, 60 * NS])
    assert found / 1e-15 == pytest.approx([1.5, -0.4, 3.0, 0.0], abs=1e-6)


def test_filter_charges_see_swapped_or_doubled_capacitors():
    time = np.linspace(0, 40 * NS, 4001)
    control, plate = filter_after([(5 * NS, 2e-15)], time)
    bounds = [0, 10 * NS, 40 * NS]
    assert filter_charges(time, control, plate, C1, C2, bounds) / 1e-15 == pytest.approx([2.0, 0.0], abs=1e-6)
    swapped = filter_charges(time, plate, control, C1, C2, bounds)
    doubled = filter_charges(time, control, plate, C1, 2 * C2, bounds)
    assert abs(swapped[0] / 2e-15 - 1) > 0.5
    assert abs(doubled[0] / 2e-15 - 1) > 0.3
    assert abs(filter_charges(time, control, plate, 2 * C1, C2, bounds)[1]) > 0.3e-15


def test_filter_charges_sign_follows_the_charge():
    time = np.linspace(0, 40 * NS, 4001)
    up = filter_after([(5 * NS, 2e-15)], time)
    down = filter_after([(5 * NS, -2e-15)], time)
    assert filter_charges(time, *up, C1, C2, [0, 20 * NS])[0] == pytest.approx(2e-15, rel=1e-6)
    assert filter_charges(time, *down, C1, C2, [0, 20 * NS])[0] == pytest.approx(-2e-15, rel=1e-6)


@pytest.mark.parametrize("bounds", [[0, 50 * NS], [-1 * NS, 10 * NS], [10 * NS, 5 * NS], [10 * NS], []])
def test_filter_charges_refuse_bounds_outside_or_out_of_order(bounds):
    time = np.linspace(0, 40 * NS, 401)
    with pytest.raises(MeasurementError):
        filter_charges(time, np.full(401, 0.9), np.full(401, 0.9), C1, C2, bounds)


def test_filter_charges_refuse_garbled_data():
    time = np.linspace(0, 40 * NS, 401)
    flat = np.full(401, 0.9)
    broken = flat.copy()
    broken[7] = np.nan
    for control, plate, c1, c2 in ((broken, flat, C1, C2), (flat, flat[:-1], C1, C2), (flat, flat, 0.0, C2),
                                   (flat, flat, C1, -C2), (flat, None, C1, C2), (flat, flat, C1, float("nan"))):
        with pytest.raises(MeasurementError):
            filter_charges(time, control, plate, c1, c2, [0, 20 * NS])


# corner frequency of a low-pass transfer

SWEEP = np.logspace(5, 10, 201)


def one_pole(pole, gain=1.0):
    return gain / (1 + 1j * SWEEP / pole)


def test_corner_frequency_of_one_pole():
    assert corner_frequency(SWEEP, one_pole(37e6)) == pytest.approx(37e6, rel=0.01)


def test_corner_frequency_ignores_gain_and_sign():
    assert corner_frequency(SWEEP, one_pole(37e6, gain=-2.5)) == pytest.approx(37e6, rel=0.01)


def test_corner_frequency_of_two_equal_poles():
    # |1 / (1 + jf/p)^2| = 1/sqrt(2) at f = p sqrt(sqrt(2) - 1)
    magnitude = np.abs(one_pole(50e6)) ** 2
    assert corner_frequency(SWEEP, magnitude) == pytest.approx(50e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_corner_frequency_needs_the_drop_inside_the_sweep():
    with pytest.raises(MeasurementError, match="falls by only"):
        corner_frequency(SWEEP, one_pole(50e9))


def test_corner_frequency_refuses_missing_or_garbled_input():
    with pytest.raises(MeasurementError):
        corner_frequency(SWEEP, None)
    with pytest.raises(MeasurementError):
        corner_frequency(SWEEP[:-1], one_pole(37e6))
    garbled = np.abs(one_pole(37e6))
    garbled[50] = np.nan
    with pytest.raises(MeasurementError):
        corner_frequency(SWEEP, garbled)
    with pytest.raises(MeasurementError):
        corner_frequency(SWEEP[::-1], one_pole(37e6))
    with pytest.raises(MeasurementError):
        corner_frequency(SWEEP, ["x"] * SWEEP.size)
