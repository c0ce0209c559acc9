"""Known answers for the loop model: small-signal extractors, filter, ring and pump tables, the time-domain
loop and its parameter file."""

import copy
import json
import math
from pathlib import Path

import numpy
import pytest
from scipy.integrate import solve_ivp

from tilepll import model
from tilepll.model import Controls, Filter, Loop, ModelError, Parameters, PERIOD, Pump, Ring

CASES = Path(__file__).parent / "cases"
TEMPERATURES = [-40.0, 0.0, 27.0, 85.0, 125.0]
FILTER = Filter(2250.0, 160e-12, 8e-12)


def band_frequency(band, vctrl, temperature):
    """A ring whose ln f is linear in vctrl and temperature, so that the table interpolates it exactly."""
    return 1.25e9 / (1 + 0.1 * band) * math.exp(1.2 * (vctrl - 0.9) + 5e-4 * (temperature - 27.0))


def ring_table(curve_bands=(0, 3, 8)):
    """Curves of five points for some bands and three for band 8, at every temperature but 0 C, where only
    band 3 has one."""
    middle = {band: [band_frequency(band, 0.9, temperature) for temperature in TEMPERATURES] for band in range(16)}
    curves = []
    for temperature in TEMPERATURES:
        bands = (3,) if temperature == 0.0 else curve_bands
        found = {}
        for band in bands:
            vctrls = [0.6, 0.9, 1.2] if band == 8 else [0.36, 0.6, 0.9, 1.2, 1.44]
            found[band] = (vctrls, [band_frequency(band, vctrl, temperature) for vctrl in vctrls])
        curves.append(found)
    return middle, curves


def pump_table(offset=60e-12, slope=70e-6):
    vctrls = [0.45, 0.6, 0.9, 1.2, 1.35]
    errors = [-2.5e-9, -1e-9, -350e-12, -100e-12, -20e-12, 0.0, 20e-12, 100e-12, 350e-12, 1e-9, 2.5e-9]
    charges = [[slope * (error - offset) for error in errors] for _ in vctrls]
    return vctrls, errors, charges


def parameter_dict(offset=60e-12):
    middle, curves = ring_table()
    vctrls, errors, charges = pump_table(offset)
    return {
        "generated": "by the test",
        "corner": {"name": "tt", "vdd": 1.8, "temperature": 27.0},
        "filter": {"r2": FILTER.r2, "c1": FILTER.c1, "c2": FILTER.c2},
        "detector": {"reset_width": 200e-12},
        "pump": {"vctrl": vctrls, "error": errors, "charge": charges, "legs": 10, "slow_legs": 8},
        "ring": {"temperatures": TEMPERATURES, "middle_vctrl": 0.9, "middle": {str(band): values for band, values in middle.items()},
                 "curves": [{str(band): {"vctrl": curve[0], "frequency": curve[1]} for band, curve in found.items()}
                            for found in curves]},
        "dividers": {"delay": 400e-12, "high_cycles": 4.0},
        "window": {"low": 0.6, "high": 1.2, "seconds": 200e-9},
        "preset": {"voltage": 0.9, "resistance": 3e3},
    }


# bandwidth and phase margin

def second_order_answer(pump_gain, kvco, ratio, r2, c1):
    """-3 dB frequency and phase margin of K (1 + s tz) / s^2 in closed form."""
    gain = pump_gain * kvco / (ratio * c1)
    zero = r2 * c1
    natural = math.sqrt(gain)
    damping = zero * natural / 2
    spread = 1 + 2 * damping ** 2
    closed = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    crossing = math.sqrt((gain ** 2 * zero ** 2 + math.sqrt(gain ** 4 * zero ** 4 + 4 * gain ** 2)) / 2)
    return closed / (2 * math.pi), math.degrees(math.atan(crossing * zero))


def test_second_order_loop_matches_closed_form():
    pump_gain, kvco, ratio = 70e-6, 1.5e9, 20
    hertz, margin = second_order_answer(pump_gain, kvco, ratio, 2250.0, 160e-12)
    loop_filter = Filter(2250.0, 160e-12, 1e-21)
    assert model.bandwidth(pump_gain, kvco, ratio, loop_filter) == pytest.approx(hertz, rel=1e-4)
    assert model.crossover(pump_gain, kvco, ratio, loop_filter)[1] == pytest.approx(margin, abs=0.01)
    assert 1e6 < hertz < 5e6


def third_order_answer(loop_filter, crossing_hertz):
    """Gain that puts the crossover at the geometric mean of zero and pole, where the margin is
    atan(sqrt(b)) - atan(1/sqrt(b)) with b = (C1 + C2) / C2; the -3 dB frequency from the cubic in w^2."""
    zero, pole = loop_filter.r2 * loop_filter.c1, loop_filter.tau
    crossing = 1 / math.sqrt(zero * pole)
    gain = crossing ** 2 * abs(1 + 1j * crossing * pole) / abs(1 + 1j * crossing * zero)
    ratio_b = loop_filter.total / loop_filter.c2
    margin = math.degrees(math.atan(math.sqrt(ratio_b)) - math.atan(1 / math.sqrt(ratio_b)))
    roots = numpy.roots([pole ** 2, 1 - 2 * gain * zero * pole, -(2 * gain + gain ** 2 * zero ** 2), -gain ** 2])
    squared = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    return gain, margin, math.sqrt(squared) / (2 * math.pi), crossing / (2 * math.pi)


def test_third_order_loop_matches_independent_answer():
    kvco, ratio = 1.5e9, 20
    gain, margin, hertz, crossing = third_order_answer(FILTER, None)
    pump_gain = gain * ratio * FILTER.total / kvco
    found_crossing, found_margin = model.crossover(pump_gain, kvco, ratio, FILTER)
    assert found_margin == pytest.approx(margin, abs=0.01)
    assert margin == pytest.approx(65.38, abs=0.01)
    assert found_crossing == pytest.approx(crossing, rel=1e-6)
    assert model.bandwidth(pump_gain, kvco, ratio, FILTER) == pytest.approx(hertz, rel=1e-5)


def test_bandwidth_follows_loop_gain_and_ratio():
    base = model.bandwidth(70e-6, 1.5e9, 20, FILTER)
    assert model.bandwidth(140e-6, 1.5e9, 20, FILTER) > 1.5 * base
    assert model.bandwidth(70e-6, 1.5e9, 10, FILTER) == pytest.approx(model.bandwidth(140e-6, 1.5e9, 20, FILTER), rel=1e-9)


def test_open_loop_without_crossing_raises():
    with pytest.raises(ModelError):
        model.crossover(1e-30, 1.0, 20, FILTER)


# sampled loop

def test_sampled_gain_matches_the_sum_of_impulse_response_samples():
    pump_gain, kvco, ratio = 70e-6, 1.5e9, 20
    gain = pump_gain * kvco / (ratio * FILTER.total)
    zero, tau = FILTER.r2 * FILTER.c1, FILTER.tau
    lags = model.PERIOD * numpy.arange(1, 40000)
    response = gain * (lags + (zero - tau) * (1 - numpy.exp(-lags / tau)))
    for x in (0.95 * numpy.exp(0.3j), 0.99 * numpy.exp(-1.1j)):
        direct = model.PERIOD * numpy.sum(response * x ** numpy.arange(1, 40000))
        assert model.sampled_gain(x, pump_gain, kvco, ratio, FILTER) == pytest.approx(direct, rel=1e-9)


def first_order_sampled(product):
    """L = KT / (z - 1), the sampled integrator K / s, as a function of frequency."""
    return lambda hertz: product / (numpy.exp(2j * math.pi * numpy.asarray(hertz) * model.PERIOD) - 1)


def test_sampled_figures_of_a_sampled_integrator():
    # KT = 0.5: |0.5 / (z - 0.5)|^2 = 1/2 at cos(wT) = 3/4, |L| = 1 at 2 sin(wT / 2) = 1/2
    hertz, margin = model.sampled_figures(first_order_sampled(0.5))
    assert hertz == pytest.approx(math.acos(0.75) / (2 * math.pi * model.PERIOD), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.asin(0.25)), abs=1e-4)
    # the continuous K / s would give K / 2 pi and 90 degrees
    assert hertz > 1.4 * 0.5 / (2 * math.pi * model.PERIOD)


def test_sampled_figures_of_a_weaker_integrator():
    # KT = 0.2: cos(wT) = 1 - 0.04 / 2 / 0.8 reads the -3 dB point, 2 sin(wT / 2) = 0.2 the crossing
    hertz, margin = model.sampled_figures(first_order_sampled(0.2))
    assert hertz == pytest.approx(math.acos(1 - 0.02 / 0.8) / (2 * math.pi * model.PERIOD), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.asin(0.1)), abs=1e-4)


def test_sampled_loop_tends_to_the_continuous_one_when_sampled_fast():
    pump_gain, kvco, ratio = 70e-6, 1.5e9, 20
    fast = model.loop_figures(pump_gain, kvco, ratio, FILTER, period=model.PERIOD / 200)
    assert fast[0] == pytest.approx(model.bandwidth(pump_gain, kvco, ratio, FILTER), rel=2e-3)
    assert fast[1] == pytest.approx(model.crossover(pump_gain, kvco, ratio, FILTER)[1], abs=0.2)
    sampled = model.loop_figures(pump_gain, kvco, ratio, FILTER)
    assert sampled[0] > fast[0] and sampled[1] < fast[1]


def test_sampled_loop_without_crossing_raises():
    with pytest.raises(ModelError):
        model.sampled_figures(first_order_sampled(1e-9))
    with pytest.raises(ModelError):
        model.sampled_figures(lambda hertz: numpy.full(numpy.shape(hertz), numpy.nan, dtype=complex))


def test_linear_step_follows_the_sampled_closed_loop():
    pump_gain, kvco, ratio = 70e-6, 1.5e9, 20
    errors = model.linear_step(pump_gain, kvco, ratio, FILTER, 400)
    assert errors[0] == 1.0
    assert abs(errors[-1]) < 1e-3
    # E(x) = 1 / ((1 - x) (1 + L(x))) for the unit step, checked inside the unit circle
    for x in (0.5, 0.8 * numpy.exp(0.4j)):
        direct = numpy.sum(errors * x ** numpy.arange(400))
        answer = 1 / ((1 - x) * (1 + model.sampled_gain(x, pump_gain, kvco, ratio, FILTER)))
        assert direct == pytest.approx(answer, rel=1e-9)


# loop filter

def test_filter_step_matches_numerical_integration():
    loop_filter = Filter(2250.0, 160e-12, 8e-12)
    schedule = [(35e-6, 1.5e-9), (0.0, 6e-9), (-12e-6, 0.7e-9), (0.0, 25e-9)]

    def derivative(_, state, current):
        vctrl, plate = state
        through = (vctrl - plate) / loop_filter.r2
        return [(current - through) / loop_filter.c2, through / loop_filter.c1]

    vctrl = plate = 0.9
    reference = [0.9, 0.9]
    for current, seconds in schedule:
        vctrl, plate = loop_filter.step(vctrl, plate, current, seconds)
        reference = solve_ivp(derivative, (0, seconds), reference, args=(current,), method="LSODA",
                              rtol=1e-11, atol=1e-15, max_step=seconds / 200).y[:, -1]
        assert vctrl == pytest.approx(reference[0], abs=2e-8)
        assert plate == pytest.approx(reference[1], abs=2e-8)
    assert vctrl > 0.9


def test_filter_conserves_charge():
    loop_filter = Filter(2250.0, 160e-12, 8e-12)
    vctrl, plate = loop_filter.step(1.0, 0.8, 0.0, 1e-6)
    assert loop_filter.c1 * plate + loop_filter.c2 * vctrl == pytest.approx(160e-12 * 0.8 + 8e-12 * 1.0, rel=1e-12)
    assert vctrl == pytest.approx(plate, abs=1e-9)


# ring table

def test_ring_interpolates_exactly_a_log_linear_table():
    ring = Ring(TEMPERATURES, 0.9, *ring_table())
    for band, vctrl, temperature in [(3, 0.75, 27.0), (3, 1.1, 60.0), (8, 0.62, -20.0), (0, 1.3, 125.0)]:
        assert ring.frequency(band, vctrl, temperature) == pytest.approx(band_frequency(band, vctrl, temperature), rel=1e-9)
        assert ring.gain(band, vctrl, temperature) == pytest.approx(1.2 * band_frequency(band, vctrl, temperature), rel=1e-6)
        fast = ring.fast_frequency(band, numpy.array([vctrl]), temperature)[0]
        assert fast == pytest.approx(band_frequency(band, vctrl, temperature), rel=1e-6)


def test_ring_band_without_curve_borrows_the_nearest_shape():
    ring = Ring(TEMPERATURES, 0.9, *ring_table())
    assert ring.frequency(5, 1.1, 27.0) == pytest.approx(band_frequency(5, 1.1, 27.0), rel=1e-9)
    assert ring.frequency(15, 0.6, 85.0) == pytest.approx(band_frequency(15, 0.6, 85.0), rel=1e-9)


def test_ring_extends_its_curve_as_a_line_in_ln_f():
    ring = Ring(TEMPERATURES, 0.9, *ring_table())
    assert ring.frequency(3, 0.1, 27.0) == pytest.approx(band_frequency(3, 0.1, 27.0), rel=1e-6)


def test_ring_search_picks_the_nearest_band_at_half_supply():
    ring = Ring(TEMPERATURES, 0.9, *ring_table())
    middles = [band_frequency(band, 0.9, 27.0) for band in range(16)]
    for target in (1.0e9, 0.7e9, 0.5e9, 0.78e9):
        nearest = min(range(16), key=lambda band: abs(middles[band] - target))
        assert ring.search(target, 27.0) == nearest


def test_ring_lock_vctrl_inverts_the_curve():
    ring = Ring(TEMPERATURES, 0.9, *ring_table())
    assert ring.lock_vctrl(3, 1.0e9, 27.0) == pytest.approx(0.9 + math.log(1.0e9 / band_frequency(3, 0.9, 27.0)) / 1.2, abs=1e-7)
    assert ring.lock_vctrl(3, 100e9, 27.0) is None


def test_ring_scaled_moves_every_frequency():
    parameters = Parameters.from_dict(parameter_dict())
    slow = parameters.scaled(0.5)
    assert slow.ring.frequency(4, 0.8, 10.0) == pytest.approx(0.5 * parameters.ring.frequency(4, 0.8, 10.0), rel=1e-12)
    assert slow.ring.fast_frequency(4, numpy.array([0.8]), 10.0)[0] == pytest.approx(
        0.5 * parameters.ring.frequency(4, 0.8, 10.0), rel=1e-6)
    assert parameters.ring.scale == 1.0


def test_ring_with_a_hole_raises():
    middle, curves = ring_table()
    middle[7][2] = float("nan")
    with pytest.raises(ModelError, match="hole"):
        Ring(TEMPERATURES, 0.9, middle, curves)


def test_ring_with_a_missing_band_raises():
    middle, curves = ring_table()
    del middle[11]
    with pytest.raises(ModelError, match="every band"):
        Ring(TEMPERATURES, 0.9, middle, curves)


def test_ring_with_a_non_monotonic_curve_raises():
    middle, curves = ring_table()
    vctrls, values = curves[4][3]
    values = list(values)
    values[3] = values[1]
    curves[4][3] = (vctrls, values)
    with pytest.raises(ModelError, match="does not rise"):
        Ring(TEMPERATURES, 0.9, middle, curves)


def test_ring_with_a_ragged_curve_raises():
    middle, curves = ring_table()
    vctrls, values = curves[2][0]
    curves[2][0] = (vctrls, values[:4])
    with pytest.raises(ModelError, match="shape"):
        Ring(TEMPERATURES, 0.9, middle, curves)


def test_ring_without_a_curve_at_a_temperature_raises():
    middle, curves = ring_table()
    curves[2] = {}
    with pytest.raises(ModelError, match="at least one band"):
        Ring(TEMPERATURES, 0.9, middle, curves)


# pump table and static offset

@pytest.mark.parametrize("offset", [137e-12, -137e-12, 420e-12, -420e-12])
def test_static_offset_from_a_table_with_a_known_zero(offset):
    vctrls, errors, _ = pump_table()
    # a curved charge that is zero exactly at the offset, steeper on the lagging side
    charges = [[70e-6 * (error - offset) + 8e3 * (error - offset) ** 2 * (1 if error > offset else 0.2) for error in errors]
               for _ in vctrls]
    pump = Pump(vctrls, errors, charges)
    # PCHIP between grid points misses the curve by a picosecond or two
    assert pump.static_offset(0.9) == pytest.approx(offset, abs=3e-12)
    assert pump.static_offset(0.5) == pytest.approx(offset, abs=3e-12)


def test_pump_gain_is_the_slope_at_the_offset():
    pump = Pump(*pump_table(offset=60e-12, slope=70e-6))
    assert pump.gain(0.9, pump.static_offset(0.9)) == pytest.approx(70e-6, rel=1e-9)
    assert pump.currents(0.9) == pytest.approx((70e-6, 70e-6), rel=1e-9)


def test_pump_of_the_wrong_sign_raises():
    vctrls, errors, charges = pump_table()
    with pytest.raises(ModelError, match="does not rise"):
        Pump(vctrls, errors, [[-value for value in row] for row in charges])


def test_pump_crossing_zero_twice_raises():
    vctrls, errors, _ = pump_table()
    # negative, positive at -100 ps, negative again, then positive
    row = [-50e-15, -20e-15, -5e-15, 2e-15, -1e-15, -0.5e-15, 1e-15, 5e-15, 20e-15, 50e-15, 120e-15]
    pump = Pump(vctrls, errors, [row for _ in vctrls])
    with pytest.raises(ModelError, match="more than once"):
        pump.static_offset(0.9)


def test_pump_without_zero_raises():
    vctrls, errors, charges = pump_table()
    pump = Pump(vctrls, errors, [[value + 1e-12 for value in row] for row in charges])
    with pytest.raises(ModelError, match="no zero"):
        pump.static_offset(0.9)


def test_pump_with_a_hole_raises():
    vctrls, errors, charges = pump_table()
    charges[2][4] = None
    with pytest.raises(ModelError, match="hole"):
        Pump(vctrls, errors, charges)


# time-domain loop

def lock_from_preset(parameters, periods=400, temperature=27.0):
    loop = Loop(parameters, temperature)
    loop.preset()
    band = parameters.ring.search(1e9, temperature)
    controls = Controls(band=band, m=10, preset=True, enable=True, temperature=temperature)
    start, found = 0.0, []
    for index in range(periods):
        controls.preset = index < 10
        found.append(loop.period(start, controls))
        start += PERIOD
    return loop, controls, start, found


def test_loop_locks_at_the_static_offset():
    parameters = Parameters.from_dict(parameter_dict(offset=60e-12))
    _, _, _, found = lock_from_preset(parameters)
    last = found[-20:]
    assert all(len(period.fb_edges) == 1 for period in last)
    assert all(period.phase_error == pytest.approx(60e-12, abs=0.5e-12) for period in last)
    assert last[-1].frequency == pytest.approx(1e9, rel=1e-6)
    assert not any(period.vc_low or period.vc_high for period in last)


def test_loop_locks_at_a_negative_offset_with_pulses_across_the_period_end():
    parameters = Parameters.from_dict(parameter_dict(offset=-150e-12))
    _, _, _, found = lock_from_preset(parameters)
    last = found[-10:]
    assert all(period.phase_error == pytest.approx(-150e-12, abs=0.5e-12) for period in last)
    for before, after in zip(last, last[1:]):
        # DN rises before the reference edge and is closed at the period end, then reopens
        assert before.dn[-1][1] == pytest.approx(after.dn[0][0], abs=1e-18)
        assert after.up[0][1] == pytest.approx(after.dn[0][1], abs=1e-18)
        assert after.up[0][1] - after.up[0][0] == pytest.approx(200e-12, abs=1e-15)


def test_kick_delays_the_feedback():
    parameters = Parameters.from_dict(parameter_dict(offset=0.0))
    loop, controls, start, found = lock_from_preset(parameters)
    settled = found[-1].phase_error
    loop.kick(2e-9)
    after = loop.period(start, controls)
    assert after.phase_error - settled == pytest.approx(2e-9, abs=30e-12)
    assert after.up and after.up[0][1] - after.up[0][0] > 2e-9


def test_loop_corrects_a_reference_step():
    parameters = Parameters.from_dict(parameter_dict(offset=0.0))
    loop, controls, start, found = lock_from_preset(parameters)
    errors = []
    start += 1e-9
    for _ in range(400):
        errors.append(loop.period(start, controls).phase_error)
        start += PERIOD
    assert errors[0] == pytest.approx(-1e-9, abs=30e-12)
    assert abs(errors[-1]) < 1e-12


def test_enable_low_stops_the_feedback():
    parameters = Parameters.from_dict(parameter_dict())
    loop, controls, start, _ = lock_from_preset(parameters)
    controls.enable = False
    period = loop.period(start, controls)
    assert period.fb_edges == [] and period.frequency == 0.0 and period.phase_error is None
    assert period.up == [] and period.dn == []


def test_preset_holds_the_detector_and_pulls_vctrl_to_the_preset_voltage():
    parameters = Parameters.from_dict(parameter_dict())
    loop = Loop(parameters, 27.0)
    loop.vctrl = loop.plate = 1.3
    controls = Controls(band=3, m=10, preset=True, enable=True, temperature=27.0)
    start = 0.0
    for _ in range(200):
        period = loop.period(start, controls)
        assert period.up == [] and period.dn == []
        start += PERIOD
    assert period.vctrl == pytest.approx(0.9, abs=1e-3)
    assert len(period.fb_edges) == 1


def test_preset_with_the_bias_off_pulls_vctrl_to_the_rail_and_back():
    parameters = Parameters.from_dict(parameter_dict())
    tau = 3e3 * (FILTER.c1 + FILTER.c2)
    loop = Loop(parameters, 27.0)
    loop.preset()
    controls = Controls(band=3, m=10, preset=True, enable=False, temperature=27.0)
    start = 0.0
    periods = round(tau / PERIOD)

    # Open ladder: from 0.9 V toward VDD, no feedback
    for _ in range(periods):
        period = loop.period(start, controls)
        assert period.fb_edges == [] and period.up == [] and period.dn == []
        start += PERIOD
    expected = 1.8 - 0.9 * math.exp(-start / tau)
    assert period.vctrl == pytest.approx(expected, abs=1e-3)
    for _ in range(20 * periods):
        period = loop.period(start, controls)
        start += PERIOD
    assert period.vctrl == pytest.approx(1.8, abs=1e-3)
    assert period.vc_high and not period.vc_low

    # Bias on: back toward 0.9 V with the same time constant
    controls.enable = True
    began = start
    for _ in range(periods):
        period = loop.period(start, controls)
        start += PERIOD
    expected = 0.9 + 0.9 * math.exp(-(start - began) / tau)
    assert period.vctrl == pytest.approx(expected, abs=1e-3)


def test_slow_ring_runs_to_the_rail_and_flags_it():
    parameters = Parameters.from_dict(parameter_dict()).scaled(0.2)
    loop, _, _, found = lock_from_preset(parameters, periods=600)
    assert found[-1].vc_high and not found[-1].vc_low
    assert 1.7 < found[-1].vctrl <= 1.8 + 5e-3
    assert found[-1].frequency < 0.9e9


def test_divide_setting_out_of_range_raises():
    loop = Loop(Parameters.from_dict(parameter_dict()))
    with pytest.raises(ModelError):
        loop.period(0.0, Controls(band=3, m=4, preset=False, enable=True))


def test_time_going_back_raises():
    loop = Loop(Parameters.from_dict(parameter_dict()))
    controls = Controls(band=3, m=10, preset=True, enable=True)
    loop.period(1e-6, controls)
    with pytest.raises(ModelError):
        loop.period(0.5e-6, controls)


def test_step_response_confirms_the_small_signal_bandwidth():
    parameters = Parameters.from_dict(parameter_dict(offset=0.0))
    points, _ = model.lock_points(parameters, 20, temperatures=[27.0])
    point = next(point for point in points if point.kind == "target")
    found, _ = model.step_bandwidth(parameters, point)
    assert found == pytest.approx(point.bandwidth, rel=0.1)


def test_scaled_ring_gives_kvco_times_the_scale_at_the_target():
    parameters = Parameters.from_dict(parameter_dict(offset=0.0))
    band, target, scale = 3, 1e9, 1.17
    found = model.small_signal(parameters.scaled(scale), 20, band, target, 27.0)
    vctrl = parameters.ring.lock_vctrl(band, target / scale, 27.0)
    assert found[0] == pytest.approx(vctrl, abs=1e-7)
    assert found[1] == pytest.approx(scale * parameters.ring.gain(band, vctrl, 27.0), rel=1e-6)
    assert found[1] != pytest.approx(parameters.ring.gain(band, vctrl, 27.0), rel=0.1)


def test_half_step_extremes_lock_the_target_on_a_scaled_ring():
    parameters = Parameters.from_dict(parameter_dict(offset=0.0))
    points, _ = model.lock_points(parameters, 20, temperatures=[27.0])
    extremes = [point for point in points if point.kind != "target"]
    assert {point.kind for point in extremes} == {"half step above", "half step below"}
    for point in extremes:
        assert point.scale == pytest.approx(1e9 / point.frequency, rel=1e-12)
        vctrl = parameters.ring.lock_vctrl(point.band, point.frequency, 27.0)
        assert point.vctrl == pytest.approx(vctrl, abs=1e-7)
        assert point.kvco == pytest.approx(point.scale * parameters.ring.gain(point.band, vctrl, 27.0), rel=1e-6)
    above = next(point for point in extremes if point.kind == "half step above")
    below = next(point for point in extremes if point.kind == "half step below")
    assert above.scale < 1 < below.scale


def test_lock_points_skip_those_outside_the_window():
    parameters = Parameters.from_dict(parameter_dict())
    points, skipped = model.lock_points(parameters, 20)
    assert points and all(0.6 <= point.vctrl <= 1.2 for point in points)
    kinds = {point.kind for point in points}
    assert kinds == {"target", "half step above", "half step below"}


# pump legs by band

def legs_dict(legs=10, slow_legs=8):
    data = parameter_dict(offset=0.0)
    data["pump"].update(legs=legs, slow_legs=slow_legs)
    return data


def test_pump_share_drops_in_the_slow_half_only():
    parameters = Parameters.from_dict(legs_dict())
    assert [parameters.pump_share(band) for band in (0, 7, 8, 15)] == [1.0, 1.0, 0.8, 0.8]
    assert Parameters.from_dict(legs_dict(slow_legs=10)).pump_share(12) == 1.0


def test_small_signal_gain_follows_the_legs_in_the_band():
    slow = Parameters.from_dict(legs_dict())
    every = Parameters.from_dict(legs_dict(slow_legs=10))
    found = model.small_signal(slow, 14, 8, 700e6, 27.0)
    alike = model.small_signal(every, 14, 8, 700e6, 27.0)
    assert found[3] == pytest.approx(0.8 * alike[3], rel=1e-9)
    assert found[4] < alike[4]
    fast = model.small_signal(slow, 20, 3, 1e9, 27.0)
    assert fast[3] == pytest.approx(model.small_signal(every, 20, 3, 1e9, 27.0)[3], rel=1e-12)


def vctrl_change_after_a_kick(parameters, band=8, ratio=14):
    loop = Loop(parameters, 27.0)
    frequency = ratio * model.REFERENCE_HZ
    vctrl = parameters.ring.lock_vctrl(band, frequency, 27.0)
    controls = Controls(band=band, m=ratio // 2, preset=False, enable=True, temperature=27.0)
    loop.lock(controls, vctrl, 0.0, 10 * PERIOD)
    loop.kick(-1e-9)
    loop.period(loop.time, controls)
    return loop.vctrl - vctrl


def test_time_domain_charge_follows_the_legs_in_the_band():
    slow = vctrl_change_after_a_kick(Parameters.from_dict(legs_dict()))
    every = vctrl_change_after_a_kick(Parameters.from_dict(legs_dict(slow_legs=10)))
    assert every > 0
    assert slow == pytest.approx(0.8 * every, rel=0.02)
    fast = vctrl_change_after_a_kick(Parameters.from_dict(legs_dict()), band=3, ratio=20)
    assert fast == pytest.approx(vctrl_change_after_a_kick(Parameters.from_dict(legs_dict(slow_legs=10)), band=3, ratio=20), rel=1e-9)


@pytest.mark.parametrize("legs, slow_legs", [(10, 12), (0, 0), ("10", 8), (10, 8.0), (True, 1)])
def test_pump_legs_that_make_no_sense_raise(legs, slow_legs):
    with pytest.raises(ModelError):
        Parameters.from_dict(legs_dict(legs, slow_legs))


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameter_dict()))
    parameters = Parameters.load(path)
    assert parameters.filter == FILTER
    assert parameters.vdd == 1.8


@pytest.mark.parametrize("keys", [("filter", "r2"), ("pump", "charge"), ("pump", "legs"), ("pump", "slow_legs"),
                                  ("ring", "middle"), ("dividers", "delay"),
                                  ("window", "low"), ("corner", "vdd"), ("detector",)])
def test_parameter_file_without_a_key_raises(keys):
    data = parameter_dict()
    holder = data
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(ModelError, match="no key"):
        Parameters.from_dict(data)


def test_garbled_parameter_file_raises(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameter_dict())[:-40])
    with pytest.raises(ModelError):
        Parameters.load(path)
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "missing.json")


def test_parameter_file_with_a_ring_curve_missing_its_vctrl_raises():
    data = parameter_dict()
    del data["ring"]["curves"][3]["8"]["vctrl"]
    with pytest.raises(ModelError, match="vctrl"):
        Parameters.from_dict(data)


def test_parameter_value_of_the_wrong_kind_raises():
    data = parameter_dict()
    data["filter"]["c1"] = "160p"
    with pytest.raises(ModelError):
        Parameters.from_dict(data)


def test_generated_parameter_files_load():
    files = sorted(CASES.glob("model_*.json"))
    assert files, "no generated model parameters in tests/cases"
    for path in files:
        parameters = Parameters.load(path)
        assert "tilepll.fit" in json.loads(path.read_text())["generated"]
        assert parameters.ring.search(1e9, parameters.corner["temperature"]) in range(16)


def test_pump_row_matches_scipy_pchip_exactly():
    generator = numpy.random.default_rng(3)
    for trial in range(60):
        count = int(generator.integers(4, 18))
        errors = numpy.sort(generator.uniform(-3e-9, 3e-9, count))
        charges = numpy.cumsum(generator.uniform(0, 1e-14, count)) if trial % 2 else generator.normal(0, 1e-14, count)
        reference, row = model._Curve(errors, charges), model._Row(errors, charges)
        points = numpy.concatenate((generator.uniform(-4e-9, 4e-9, 40), errors))
        assert [row(float(x)) for x in points] == [reference(float(x)) for x in points]
        assert row.derivative(points).tolist() == reference.derivative(points).tolist()
        assert (row.s0, row.s1) == (reference.s0, reference.s1)


def test_pump_row_on_a_straight_line():
    errors = numpy.array([-2e-9, -0.5e-9, 0.0, 0.1e-9, 1e-9])
    row = model._Row(errors, 3e-6 * errors + 1e-15)
    assert row(0.37e-9) == pytest.approx(3e-6 * 0.37e-9 + 1e-15, rel=1e-12)
    assert row(-3e-9) == pytest.approx(-9e-15 + 1e-15, rel=1e-12)
    assert row.derivative(numpy.array([0.05e-9, 2e-9])).tolist() == pytest.approx([3e-6, 3e-6], rel=1e-12)
    # a curve that falls is not turned around
    falling = model._Row(errors, -3e-6 * errors)
    assert falling(0.5e-9) == pytest.approx(-1.5e-15, rel=1e-12)
