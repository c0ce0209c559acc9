"""Known answers for the pump bench's measurements: charge per edge, offset, gain, dead zone and lock points."""

import numpy
import pytest

from tilepll import decks, loop, measure, model, pump, strike

# charge per reference edge

FILTER = model.Filter(2.25e3, 160e-12, 8e-12)
PLATE = "xpump.xlf.c1"
GATES = (("upb", "xpump.xvcp.dn_late", "p", "n"), ("dn", "xpump.xvcp.up_late_b", "n", "p"))


def filter_run(kicks, stop, start=0.9, leak=0.0):
    """vctrl and the C1 plate after charges into vctrl at the given times, each moving on to C1 through
    R2, and a steady current into vctrl (leak) from the start."""
    time = numpy.linspace(0, stop, 30001)
    tau = FILTER.tau
    total = FILTER.c1 + FILTER.c2
    control, plate = numpy.full_like(time, start), numpy.full_like(time, start)
    for at, charge in kicks:
        spread = numpy.where(time >= at, 1 - numpy.exp(-numpy.clip(time - at, 0, None) / tau), 0.0)
        landed = numpy.where(time >= at, charge / total, 0.0)
        control += landed + numpy.where(time >= at, charge * FILTER.c1 / (FILTER.c2 * total), 0.0) * (1 - spread)
        plate += landed * spread
    # a steady current reaches both capacitors alike once R2 has settled
    control += leak * time / total
    plate += leak * time / total
    return {"time": time, "v(vctrl)": control, f"v({PLATE})": plate}


def test_charges_per_edge_from_the_filter_known_answer():
    references = [3e-9, 18e-9, 33e-9]
    data = filter_run([(reference + 1e-9, charge) for reference, charge in zip(references, (10e-15, -4e-15, 0.5e-15))],
                      50e-9)
    found = pump.charges_per_edge(data, references, FILTER, PLATE)
    assert found / 1e-15 == pytest.approx([10, -4, 0.5], abs=1e-6)


def test_charges_per_edge_from_the_filter_see_a_swapped_sign_or_capacitor():
    references = [3e-9, 18e-9]
    data = filter_run([(4e-9, 6e-15), (19e-9, -6e-15)], 40e-9)
    assert pump.charges_per_edge(data, references, FILTER, PLATE) / 1e-15 == pytest.approx([6, -6], abs=1e-6)
    swapped = model.Filter(FILTER.r2, FILTER.c2, FILTER.c1)
    assert abs(pump.charges_per_edge(data, references, swapped, PLATE)[0] / 6e-15 - 1) > 0.5


def test_charges_per_edge_from_the_filter_refuse_a_missing_node_or_window():
    references = [3e-9, 18e-9]
    data = filter_run([(4e-9, 6e-15)], 40e-9)
    with pytest.raises(measure.MeasurementError):
        pump.charges_per_edge(data, [3e-9, 18e-9, 33e-9], FILTER, PLATE)
    with pytest.raises(measure.MeasurementError):
        pump.charges_per_edge(data, references, FILTER, "xpump.xlf_c1")
    del data["v(vctrl)"]
    with pytest.raises(measure.MeasurementError):
        pump.charges_per_edge(data, references, FILTER, PLATE)


@pytest.mark.parametrize("draw", [(0.5e-15, 0.45e-15), (-0.3e-15, -0.27e-15)])
def test_window_draw_leaves_the_steady_drain_out(draw):
    # a drain of 20 nA from the start, and the window's draw in each period after its first clock edge
    start = pump.RIPPLE_START
    kicks = [(start + (index + 0.5) * pump.PERIOD, charge) for index, charge in enumerate(draw)]
    data = filter_run(kicks, start + 2 * pump.PERIOD + 1e-9, leak=-20e-9)
    found = pump.window_draw(data, FILTER, PLATE)
    assert found / 1e-15 == pytest.approx([charge / 1e-15 for charge in draw], abs=1e-4)


@pytest.mark.parametrize("draw", [(0.5e-15, 0.45e-15), (-0.3e-15, -0.27e-15)])
def test_locked_ripple_takes_the_window_draw_out(monkeypatch, draw):
    # the pump moves 1.2 fC and then 0.8 fC in its two periods, and the window draws on top of that
    start = pump.RIPPLE_START
    kicks = [(start + (index + 0.1) * pump.PERIOD, charge) for index, charge in enumerate((1.2e-15, 0.8e-15))]
    kicks += [(start + (index + 0.5) * pump.PERIOD, charge) for index, charge in enumerate(draw)]
    data = filter_run(kicks, start + 2 * pump.PERIOD + 1e-9)
    monkeypatch.setattr(pump, "_ripple_run", lambda *args, **keywords: (data, PLATE))
    ripple = pump.locked_ripple("unused", 2, 0.9, 0.0, pump.Cost(), FILTER, numpy.array(draw))
    assert ripple.charge / 1e-15 == pytest.approx(1.0, abs=1e-4)
    assert ripple.filter_charge / 1e-15 == pytest.approx(1.0 + sum(draw) / 2e-15, abs=1e-4)
    probe = pump.locked_ripple("unused", 2, 0.9, 0.0, pump.Cost(), FILTER, numpy.array(draw), cycles=1)
    assert probe.charge / 1e-15 == pytest.approx(1.2, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        pump.locked_ripple("unused", 2, 0.9, 0.0, pump.Cost(), FILTER, numpy.array(draw[:1]))


def test_window_draw_refuses_a_short_idle_run():
    data = filter_run([], pump.RIPPLE_START + 1.5 * pump.PERIOD)
    with pytest.raises(measure.MeasurementError):
        pump.window_draw(data, FILTER, PLATE)


# static offset

def test_bracket_zero_interpolates_between_the_bracketing_delays():
    delays = [-1.5e-9, -0.75e-9, 0.0, 0.75e-9, 1.5e-9]
    charges = [-40e-15, -20e-15, -5e-15, 25e-15, 60e-15]
    assert pump.bracket_zero(delays, charges) == pytest.approx(0.75e-9 * 5 / 30)


def test_bracket_zero_refuses_a_falling_charge():
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        pump.bracket_zero([-1e-9, 0.0, 1e-9], [10e-15, 0.0, -10e-15])


def test_bracket_zero_refuses_a_sweep_without_a_zero():
    with pytest.raises(measure.MeasurementError, match="no zero"):
        pump.bracket_zero([-1e-9, 0.0, 1e-9], [2e-15, 5e-15, 9e-15])


def test_bracket_zero_refuses_garbled_input():
    with pytest.raises(measure.MeasurementError):
        pump.bracket_zero([-1e-9, 0.0, 1e-9], [-2e-15, float("nan"), 9e-15])
    with pytest.raises(measure.MeasurementError):
        pump.bracket_zero([-1e-9, 0.0], [-2e-15, 1e-15, 9e-15])


def test_quadratic_zero_of_a_curved_charge():
    # q = 40 uA * (t - 12 ps) + 2e5 A/s * (t - 12 ps)^2 crosses zero at 12 ps, rising
    delays = numpy.array([-30e-12, 0.0, 30e-12])
    charges = 40e-6 * (delays - 12e-12) + 2e5 * (delays - 12e-12) ** 2
    assert pump.quadratic_zero(delays, charges) == pytest.approx(12e-12, abs=1e-16)


def test_quadratic_zero_of_a_straight_charge():
    delays = numpy.array([100e-12, 130e-12, 160e-12])
    assert pump.quadratic_zero(delays, 30e-6 * (delays - 141e-12)) == pytest.approx(141e-12, abs=1e-16)


def test_quadratic_zero_refuses_a_falling_charge():
    with pytest.raises(measure.MeasurementError):
        pump.quadratic_zero([-30e-12, 0.0, 30e-12], [1e-15, 0.0, -1e-15])


def test_static_zero_of_a_rising_charge():
    assert pump._zero((-100e-12, 0.0, 100e-12), [-30e-15, -10e-15, 10e-15]) == pytest.approx(50e-12)


# gain and dead zone

def charges_about(lagging, leading, dead_zone=0.0):
    """Charges at -20, -5, +5 and +20 ps about the offset, flat within dead_zone / 2 of it."""
    def charge(step):
        reach = max(abs(step) - dead_zone / 2, 0.0)
        return lagging * reach if step > 0 else -leading * reach
    return [charge(step) for step in (-20e-12, -5e-12, 5e-12, 20e-12)]


def test_gains_about_known_answer():
    lagging, leading, clear = pump.gains_about(charges_about(40e-6, 28e-6))
    assert lagging == pytest.approx(40e-6)
    assert leading == pytest.approx(28e-6)
    assert clear


@pytest.mark.parametrize("lagging, leading", [(40e-6, 28e-6), (28e-6, 40e-6)])
def test_gains_about_keep_each_sign_on_its_side(lagging, leading):
    found = pump.gains_about(charges_about(lagging, leading))
    assert found[:2] == pytest.approx((lagging, leading))


def test_gains_about_see_a_dead_zone():
    assert not pump.gains_about(charges_about(40e-6, 40e-6, dead_zone=10e-12))[2]


def test_gains_about_see_a_step_of_the_wrong_sign():
    charges = charges_about(40e-6, 40e-6)
    charges[2] = -charges[2]
    assert not pump.gains_about(charges)[2]


def test_gains_about_refuse_garbled_input():
    with pytest.raises(measure.MeasurementError):
        pump.gains_about([1e-16, 2e-16, 3e-16])
    with pytest.raises(measure.MeasurementError):
        pump.gains_about([-8e-16, -2e-16, float("inf"), 8e-16])


def gain(lagging, leading):
    return pump.Gain(0.9, 0.0, lagging, leading, True, (), 1e-9)


def test_gain_ratios_known_answer():
    lowest, highest = pump.gain_ratios(gain(30e-6, 27e-6), gain(64e-6, 76e-6), gain(35e-6, 28e-6))
    assert (lowest, highest) == pytest.approx((27 / 70, 35 / 70))


def test_gain_ratios_in_both_orders_of_the_edges():
    edges = (gain(30e-6, 27e-6), gain(35e-6, 28e-6))
    middle = gain(64e-6, 76e-6)
    assert pump.gain_ratios(edges[0], middle, edges[1]) == pump.gain_ratios(edges[1], middle, edges[0])


def test_gain_ratios_refuse_a_dead_middle():
    with pytest.raises(measure.MeasurementError):
        pump.gain_ratios(gain(30e-6, 27e-6), gain(0.0, 0.0), gain(35e-6, 28e-6))


# gain step with band3 high

def test_charge_deck_starts_held_off_nodes_at_vctrl_only_with_band3_high():
    held = ["xpump.xvcp.xleg4.upper", "xpump.xvcp.xleg4.lower"]
    low = pump.charge_deck(0.855, [0.0], "charge", "method=gear", held=held, plate=PLATE)[0]
    high = pump.charge_deck(0.855, [0.0], "charge", "method=gear", band3=1, held=held, plate=PLATE)[0]
    assert ".ic v(vctrl)=0.85500 v(xpump.xlf.c1)=0.85500\n" in low
    assert (".ic v(vctrl)=0.85500 v(xpump.xlf.c1)=0.85500 v(xpump.xvcp.xleg4.upper)=0.85500 "
            "v(xpump.xvcp.xleg4.lower)=0.85500\n") in high


def test_step_ratio_known_answer():
    # band3 high at 0.8 of the band3-low gain on each side, 20 ps either side of the offset
    middle = gain(70e-6, 76e-6)
    charges = (-0.8 * 76e-6 * 20e-12, 0.8 * 70e-6 * 20e-12)
    assert pump.step_ratio(charges, middle) == pytest.approx(0.8, rel=1e-9)


def test_step_ratio_sees_a_factor_of_two():
    middle = gain(70e-6, 76e-6)
    charges = (-0.4 * 76e-6 * 20e-12, 0.4 * 70e-6 * 20e-12)
    assert pump.step_ratio(charges, middle) == pytest.approx(0.4, rel=1e-9)
    assert pump.step_ratio([2 * charge for charge in charges], middle) == pytest.approx(0.8, rel=1e-9)


def test_step_ratio_keeps_an_offset_shift_out():
    # a band3-high offset 5 ps later moves both charges down by the same amount, not the secant
    middle = gain(73e-6, 73e-6)
    charges = (0.8 * 73e-6 * (-20e-12 - 5e-12), 0.8 * 73e-6 * (20e-12 - 5e-12))
    assert pump.step_ratio(charges, middle) == pytest.approx(0.8, rel=1e-9)


def test_step_ratio_refuses_swapped_charges():
    middle = gain(70e-6, 76e-6)
    with pytest.raises(measure.MeasurementError):
        pump.step_ratio((0.8 * 70e-6 * 20e-12, -0.8 * 76e-6 * 20e-12), middle)


@pytest.mark.parametrize("charges", [(), (1e-15,), (-1e-15, 0.0, 1e-15), (-1e-15, float("nan")), (float("-inf"), 1e-15)])
def test_step_ratio_refuses_garbled_charges(charges):
    with pytest.raises(measure.MeasurementError):
        pump.step_ratio(charges, gain(70e-6, 76e-6))


def test_step_ratio_refuses_a_dead_reference():
    with pytest.raises(measure.MeasurementError):
        pump.step_ratio((-1e-15, 1e-15), gain(0.0, 0.0))


@pytest.mark.parametrize("band, expected", [(0, 0), (7, 0), (8, 1), (14, 1), (15, 1), (numpy.int64(9), 1)])
def test_band3_of_a_code(band, expected):
    assert pump.band3_of(band) == expected


@pytest.mark.parametrize("band", [-1, 16, "8", 8.0, True, None])
def test_band3_of_refuses_a_garbled_code(band):
    with pytest.raises(measure.MeasurementError):
        pump.band3_of(band)


@pytest.mark.parametrize("band, level", [(7, 0), (8, 1)])
def test_ripple_deck_holds_band3_at_the_band_bit(monkeypatch, band, level):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    text, _ = pump.ripple_deck(band, 0.9, 100e-12, "ripple", plate=PLATE)
    assert f"vband3 band3_src 0 {{{level}*vdd}}" in text
    assert "xpump upb dn preset presetb vpreset vctrl band3 vdd 0 pump_filter" in text


def test_charge_deck_holds_band3_low_unless_asked():
    assert "vband3 band3_src 0 {0*vdd}" in pump.charge_deck(0.9, [0.0], "charge", "method=gear", plate=PLATE)[0]
    assert "vband3 band3_src 0 {1*vdd}" in pump.charge_deck(0.9, [0.0], "charge", "method=gear", plate=PLATE, band3=1)[0]


# lock points

def band_table(order):
    """f(band, vctrl) falling 8 % a code, rising 1.2 /V with vctrl; order -1 lists the codes backwards."""
    table = {}
    for band in range(16)[::order]:
        for vctrl in (0.6, 0.9, 1.2):
            table[band, vctrl] = 1.6e9 * 0.92 ** band * numpy.exp(1.2 * (vctrl - 0.9))
    return table


def run_search(search, table):
    def measure_points(points):
        return {point: table[point] for point in points}
    found, _ = pump.run_searches({"only": search}, measure_points)
    return found["only"]


@pytest.mark.parametrize("order", [1, -1])
def test_edge_searches_agree_with_the_strike_bench(order):
    table = band_table(order)
    tuning = decks.Tuning(frequencies=table)
    assert run_search(pump.upper_edge_search(1.2), table) == strike.band_near_edge(tuning, "upper", 0.6, 1.2)
    assert run_search(pump.lower_edge_search(0.6), table) == strike.band_near_edge(tuning, "lower", 0.6, 1.2)
    # 1.6e9 * 0.92**b * e^0.36 >= 1e9 up to b = 9; 1.6e9 * 0.92**b * e^-0.36 <= 1e9 from b = 2
    assert run_search(pump.upper_edge_search(1.2), table) == 9
    assert run_search(pump.lower_edge_search(0.6), table) == 2


@pytest.mark.parametrize("scale, expected", [(0.96, 5), (1.0, 6)])
def test_calibration_search_agrees_with_the_loop_bench(monkeypatch, tmp_path, scale, expected):
    # at VDD/2 band 5 runs 1.012 GHz and band 6 0.931 GHz, so band 5 is nearer; unscaled they run
    # 1.054 and 0.970 GHz, and band 6 is nearer
    table = {(band, 0.9): scale * 1.6e9 * 0.92 ** band for band in range(16)}

    def run_tuning(folder, points, name="tuning"):
        return decks.Tuning(frequencies={point: table[point] for point in points})

    monkeypatch.setattr(decks, "run_tuning", run_tuning)
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    assert run_search(pump.calibration_search(0.9), table) == expected
    assert loop.search_band(tmp_path).band == expected


def test_edge_searches_refuse_a_target_out_of_reach():
    table = {(band, vctrl): 0.5e9 for band in range(16) for vctrl in (0.6, 1.2)}
    with pytest.raises(measure.MeasurementError):
        run_search(pump.upper_edge_search(1.2), table)
    table = {(band, vctrl): 2e9 for band in range(16) for vctrl in (0.6, 1.2)}
    with pytest.raises(measure.MeasurementError):
        run_search(pump.lower_edge_search(0.6), table)


def test_run_searches_measure_each_point_once():
    table = band_table(1)
    asked = []

    def measure_points(points):
        asked.extend(points)
        return {point: table[point] for point in points}

    searches = {"upper": pump.upper_edge_search(1.2), "again": pump.upper_edge_search(1.2)}
    found, known = pump.run_searches(searches, measure_points)
    assert found == {"upper": 9, "again": 9}
    assert len(asked) == len(set(asked)) == len(known)


def test_lock_on_curve_known_answer():
    # f = 1e9 + 1.5e9 (v - 0.8) + 1e9 (v - 0.8)^2 crosses 1 GHz at 0.8 V with a slope of 1.5 GHz/V
    vctrls = numpy.array([0.6, 0.9, 1.2])
    frequencies = 1e9 + 1.5e9 * (vctrls - 0.8) + 1e9 * (vctrls - 0.8) ** 2
    vctrl, kvco = pump.lock_on_curve(vctrls, frequencies)
    assert vctrl == pytest.approx(0.8)
    assert kvco == pytest.approx(1.5e9)


def test_lock_on_curve_refuses_a_falling_curve():
    with pytest.raises(measure.MeasurementError):
        pump.lock_on_curve([0.6, 0.9, 1.2], [1.3e9, 1.0e9, 0.8e9])


# switch gap

def gate_pulse(time, start, stop, kind, vdd=1.8, edge=40e-12):
    """A gate that turns its switch on from start to stop with linear edges: low for a PMOS, high for an NMOS."""
    on = numpy.clip(numpy.minimum(time - start, stop - time) / edge + 0.5, 0.0, 1.0)
    return vdd * (1 - on) if kind == "p" else vdd * on


def gate_run(first_end, second_start, other_start=None, references=(3e-9, 18e-9)):
    """Early UP from 0 to first_end and late DN from second_start in each window; early DN over the same
    time and late UP from other_start (second_start unless given)."""
    other_start = second_start if other_start is None else other_start
    time = numpy.linspace(0, 33e-9, 66001)
    data = {"time": time}
    for node, kind, start, width in (("upb", "p", 0.0, first_end), ("xpump.xvcp.dn_late", "n", second_start, 0.2e-9),
                                     ("dn", "n", 0.0, first_end), ("xpump.xvcp.up_late_b", "p", other_start, 0.2e-9)):
        wave = numpy.full_like(time, 1.8 if kind == "p" else 0.0)
        for reference in references:
            pulse = gate_pulse(time, reference + start, reference + start + width, kind)
            inside = (time > reference - 3e-9) & (time < reference + 12e-9)
            wave[inside] = pulse[inside]
        data[f"v({node})"] = wave
    return data, list(references)


def test_switch_gaps_known_answer():
    # each early pulse ends at 0.2 ns plus half an edge past the 0.3 V margin; each late one starts at
    # 1.5 ns less the same, so the gap is 1.3 ns less one edge times (0.5 - 0.3 / 1.8) * 2
    data, references = gate_run(0.2e-9, 1.5e-9)
    expected = 1.3e-9 - 2 * 40e-12 * (0.5 - 0.3 / 1.8)
    assert pump.switch_gaps(data, references, 1.8, gates=GATES) == pytest.approx([expected, expected], rel=1e-3)


@pytest.mark.parametrize("late_dn, late_up", [(1.5e-9, 0.9e-9), (0.9e-9, 1.5e-9)])
def test_switch_gaps_take_the_nearer_half_in_either_order(late_dn, late_up):
    data, references = gate_run(0.2e-9, late_dn, late_up)
    expected = 0.7e-9 - 2 * 40e-12 * (0.5 - 0.3 / 1.8)
    assert pump.switch_gaps(data, references, 1.8, gates=GATES) == pytest.approx([expected, expected], rel=1e-3)


def test_switch_gaps_see_switches_on_together():
    data, references = gate_run(1.0e-9, 0.8e-9)
    assert all(gap < 0 for gap in pump.switch_gaps(data, references, 1.8, gates=GATES))


def test_switch_gaps_refuse_a_missing_late_pulse():
    data, references = gate_run(0.2e-9, 1.5e-9)
    data["v(xpump.xvcp.dn_late)"] = numpy.zeros_like(data["time"])
    with pytest.raises(measure.MeasurementError):
        pump.switch_gaps(data, references, 1.8, gates=GATES)


# run sizing of the oscillator points

def test_run_estimate_steps_from_the_nearest_band_at_the_same_vctrl():
    # bands 4 and 6 at 0.9 V step by 0.9 a code, so band 7 is 0.9 below band 6
    known = {(4, 0.9): 1.0e9, (6, 0.9): 0.81e9, (6, 1.2): 1.1e9}
    assert pump.run_estimate(known, 7, 0.9) == pytest.approx(0.729e9)
    assert pump.run_estimate(known, 3, 0.9) == pytest.approx(1.0e9 / 0.9)


def test_run_estimate_uses_the_default_step_with_one_band_known():
    assert pump.run_estimate({(8, 0.6): 0.7e9}, 10, 0.6) == pytest.approx(0.7e9 * pump.CODE_STEP ** 2)


def test_run_estimate_moves_along_the_band_without_a_neighbour():
    known = {(2, 0.6): 0.8e9, (2, 1.2): 1.4e9}
    assert pump.run_estimate(known, 2, 0.65) == pytest.approx(0.8e9 * numpy.exp(pump.LOG_SLOPE * 0.05))
    assert pump.run_estimate(known, 2, 1.15) == pytest.approx(1.4e9 * numpy.exp(-pump.LOG_SLOPE * 0.05))


def test_run_estimate_is_none_with_nothing_known():
    assert pump.run_estimate({(3, 0.6): 0.8e9}, 5, 0.9) is None
    assert pump.run_estimate({}, 5, 0.9) is None


# first estimate from the sweep

def test_bracket_slope_known_answer():
    delays = [-1.5e-9, -0.75e-9, 0.0, 0.75e-9, 1.5e-9]
    assert pump.bracket_slope(delays, [-40e-15, -20e-15, -5e-15, 25e-15, 60e-15]) == pytest.approx(40e-6)
    assert pump.bracket_slope(delays, [-90e-15, -60e-15, -20e-15, -5e-15, 10e-15]) == pytest.approx(20e-6)


def test_bracket_slope_refuses_a_sweep_without_a_zero():
    with pytest.raises(measure.MeasurementError):
        pump.bracket_slope([-1e-9, 0.0, 1e-9], [2e-15, 5e-15, 9e-15])


# zero of the ripple runs

class LinearRipple:
    """Ripple runs whose net charge is slope * (offset - zero), with the offsets and lengths that were run."""

    def __init__(self, slope, zero):
        self.slope, self.zero, self.runs = slope, zero, []

    def __call__(self, offset, suffix, cycles):
        self.runs.append((offset, cycles))
        return pump.Ripple(numpy.zeros(2), numpy.zeros(2), self.slope * (offset - self.zero), 0.0)


@pytest.mark.parametrize("slope", [30e-6, 120e-6])
def test_ripple_zero_probes_then_runs_at_the_corrected_offset(slope):
    # a slope off by a factor of 2 either way misses the zero, and the secant of the two runs finds it
    run = LinearRipple(60e-6, 40e-12)
    offset, measured, ripple = pump.ripple_zero(run, 100e-12, slope)
    assert offset == pytest.approx(40e-12, abs=1e-16)
    assert measured == pytest.approx(100e-12 - 60e-6 * 60e-12 / slope)
    assert [cycles for _, cycles in run.runs] == [1, pump.RIPPLE_CYCLES]
    assert run.runs[1][0] == pytest.approx(measured)
    assert ripple.charge == pytest.approx(60e-6 * (measured - 40e-12))


def test_ripple_zero_at_the_estimate_uses_the_local_slope():
    # the probe lands on the zero, so the two runs are too close for a secant
    run = LinearRipple(60e-6, 100e-12)
    offset, measured, _ = pump.ripple_zero(run, 100e-12, 50e-6)
    assert offset == pytest.approx(100e-12, abs=1e-16)
    assert measured == pytest.approx(100e-12)
    assert len(run.runs) == 2


def test_ripple_zero_refuses_a_falling_charge():
    with pytest.raises(measure.MeasurementError):
        pump.ripple_zero(LinearRipple(-60e-6, 40e-12), 100e-12, 60e-6)


def test_ripple_zero_refuses_a_slope_that_is_not_positive():
    with pytest.raises(measure.MeasurementError):
        pump.ripple_zero(LinearRipple(60e-6, 40e-12), 100e-12, 0.0)
    with pytest.raises(measure.MeasurementError):
        pump.ripple_zero(LinearRipple(60e-6, 40e-12), 100e-12, float("nan"))


# sample or corner

def test_sample_run_from_the_seed():
    assert pump.sample_run({"SIGNOFF_SEED": "3", "SIGNOFF_CORNER": "tt"})
    assert not pump.sample_run({"SIGNOFF_SEED": "", "SIGNOFF_CORNER": "tt"})
    assert not pump.sample_run({})


def test_sample_run_refuses_a_garbled_seed():
    with pytest.raises(measure.MeasurementError):
        pump.sample_run({"SIGNOFF_SEED": "three"})


# vc_window in the decks

def test_ripple_deck_puts_vc_window_on_vctrl_after_the_pump(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    text, stop = pump.ripple_deck(2, 0.9, 100e-12, "ripple", plate=PLATE)
    assert stop == pytest.approx(pump.RIPPLE_START + 2 * pump.PERIOD)
    assert pump.ripple_deck(2, 0.9, 100e-12, "ripple", cycles=1, plate=PLATE)[1] == pytest.approx(pump.RIPPLE_START + pump.PERIOD)
    lines = [line.split() for line in text.split("\n")]
    window = next(index for index, words in enumerate(lines) if words and words[-1] == "vc_window")
    assert lines[window][1:3] == ["ref_clk", "vctrl"]
    assert window > next(index for index, words in enumerate(lines) if words and words[-1] == "pump_filter")


def test_charge_deck_leaves_vc_window_out_unless_asked():
    text, _, _ = pump.charge_deck(0.9, [0.0], "charge", "method=gear", plate=PLATE)
    assert "vc_window" not in text
    text, _, _ = pump.charge_deck(0.9, [0.0], "charge", "method=gear", plate=PLATE, window=True)
    assert "xwindow ref_clk vctrl vc_low vc_high vdd 0 vc_window" in text
