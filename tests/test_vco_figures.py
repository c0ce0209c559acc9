"""Known answers for the oscillator bench's lock-point figures in tilepll.decks."""

import math

import numpy
import pytest

from tilepll import decks
from tilepll.measure import MeasurementError

MHZ = 1e6
LEVELS = (0.6, 0.9, 1.2)


def exponential(f_mid, slope, curvature=0.0):
    """f at the three levels for ln f = ln f_mid + slope x + curvature x^2 / 2, x = vctrl - 0.9."""
    return tuple(f_mid * math.exp(slope * (v - 0.9) + curvature * (v - 0.9) ** 2 / 2) for v in LEVELS)


def table(middles, slope=0.95):
    return {code: exponential(f_mid, slope) for code, f_mid in enumerate(middles)}


# geometric bands, code 0 fastest: 1500 MHz / 1.12^code
MIDDLES = [1500 * MHZ / 1.12 ** code for code in range(16)]


# Kvco/f from three points

def test_log_slopes_of_an_exponential_are_its_exponent():
    assert decks.log_slopes(LEVELS, exponential(1e9, 0.95)) == pytest.approx((0.95, 0.95, 0.95))


def test_log_slopes_follow_the_curvature_at_each_end():
    low, middle, high = decks.log_slopes(LEVELS, exponential(1e9, 1.0, curvature=2.0))
    assert (low, middle, high) == pytest.approx((0.4, 1.0, 1.6))


def test_log_slopes_of_a_straight_line_fall_across_the_window():
    # f = 1 GHz (1 + (v - 0.9) / 0.6): d ln f / dv = 1 / (0.6 + v - 0.9)
    frequencies = tuple(1e9 * (1 + (v - 0.9) / 0.6) for v in LEVELS)
    low, middle, high = decks.log_slopes(LEVELS, frequencies)
    assert middle == pytest.approx(math.log(1.5 / 0.5) / 0.6)
    assert low > middle > high


@pytest.mark.parametrize("levels, frequencies", [
    ((0.6, 0.9, 1.3), exponential(1e9, 1.0)),
    ((1.2, 0.9, 0.6), exponential(1e9, 1.0)),
    (LEVELS, (1e9, 1.1e9)),
    (LEVELS, (1e9, math.nan, 1.2e9)),
    (LEVELS, (1e9, 0.0, 1.2e9)),
    (LEVELS, (1e9, -1e9, 1.2e9)),
])
def test_log_slopes_reject(levels, frequencies):
    with pytest.raises(MeasurementError):
        decks.log_slopes(levels, frequencies)


# lock point

def test_lock_level_of_an_exponential():
    vctrl, slope = decks.lock_level(LEVELS, exponential(1e9, 0.8), 1e9 * math.exp(0.8 * 0.2))
    assert vctrl == pytest.approx(1.1)
    assert slope == pytest.approx(0.8)


def test_lock_level_on_a_curved_band():
    vctrl, slope = decks.lock_level(LEVELS, exponential(1e9, 1.0, curvature=0.6), 1.1e9)
    shift = vctrl - 0.9
    assert shift + 0.3 * shift ** 2 == pytest.approx(math.log(1.1))
    assert slope == pytest.approx(1.0 + 0.6 * shift)


def test_lock_level_refuses_a_target_far_outside_the_window():
    with pytest.raises(MeasurementError):
        decks.lock_level(LEVELS, exponential(1e9, 1.0), 3e9)


# bands that can lock a target

def test_lockable_bands_hold_a_target_inside_their_window():
    rows = {0: (1100 * MHZ, 1300 * MHZ, 1500 * MHZ), 1: (950 * MHZ, 1100 * MHZ, 1250 * MHZ),
            2: (620 * MHZ, 700 * MHZ, 790 * MHZ), 3: (420 * MHZ, 470 * MHZ, 499 * MHZ)}
    assert decks.lockable_bands(rows) == [1, 2]


def test_lockable_bands_count_the_window_edges():
    rows = {0: (1000 * MHZ, 1200 * MHZ, 1400 * MHZ), 1: (300 * MHZ, 400 * MHZ, 500 * MHZ)}
    assert decks.lockable_bands(rows) == [0, 1]


# calibration's pick

@pytest.mark.parametrize("target, expected", [(1000 * MHZ, 4), (950 * MHZ, 4), (900 * MHZ, 5), (500 * MHZ, 10)])
def test_search_pick_takes_the_nearer_of_the_bracketing_bands(target, expected):
    # band 4 is 953 MHz and band 5 is 851 MHz; 900 MHz is nearer to 851
    middles = {code: f for code, f in enumerate(MIDDLES)}
    assert decks.search_pick(middles, target) == expected


def test_search_pick_at_the_ends():
    middles = {code: f for code, f in enumerate(MIDDLES)}
    assert decks.search_pick(middles, 2000 * MHZ) == 0
    assert decks.search_pick(middles, 100 * MHZ) == 15


def test_search_pick_names_the_band_it_lacks():
    middles = {code: MIDDLES[code] for code in range(2, 5)}
    with pytest.raises(decks.MissingBand) as slower:
        decks.search_pick(middles, 900 * MHZ)
    assert slower.value.code == 5
    with pytest.raises(decks.MissingBand) as faster:
        decks.search_pick(middles, 1400 * MHZ)
    assert faster.value.code == 1


@pytest.mark.parametrize("middles", [{}, {0: 1e9, 2: 0.8e9}, {0: 1e9, 1: 1.1e9}, {0: 1e9, 1: 1e9}])
def test_search_pick_rejects(middles):
    with pytest.raises(MeasurementError):
        decks.search_pick(middles, 1e9)


# drift

def test_drift_pct_against_27_c():
    drift = decks.drift_pct({-40: 0.9e9, 27: 1.0e9, 125: 1.08e9})
    assert drift == pytest.approx({-40: -10.0, 27: 0.0, 125: 8.0})


def test_drift_pct_needs_the_reference():
    with pytest.raises(MeasurementError):
        decks.drift_pct({-40: 0.9e9, 125: 1.08e9})


@pytest.mark.parametrize("values, expected", [([-3.0, 8.0, -12.0], -12.0), ([-12.0, 8.0, -3.0], -12.0),
                                              ([3.0, -8.0, 12.0], 12.0), ([12.0, -8.0, 3.0], 12.0)])
def test_signed_extreme_keeps_the_sign(values, expected):
    assert decks.signed_extreme(values) == expected


def test_signed_extreme_of_nothing_fails():
    with pytest.raises(MeasurementError):
        decks.signed_extreme([])


# the figures together

def scaled(rows, factor):
    return {code: tuple(factor * f for f in row) for code, row in rows.items()}


def test_lock_figures_known_drift_and_slopes():
    base = table(MIDDLES)
    tables = {-40: scaled(base, 0.92), 0: scaled(base, 0.97), 27: base, 85: scaled(base, 1.04), 125: scaled(base, 1.07)}
    locks = decks.lock_figures(tables, LEVELS)
    assert locks.drift_pct == pytest.approx(-8.0)
    assert locks.drift_case[2] == -40
    assert locks.kvco_per_f_min == pytest.approx(0.95)
    assert locks.kvco_per_f_max == pytest.approx(0.95)
    assert locks.fine_half_min == pytest.approx(math.exp(0.95 * 0.3))


@pytest.mark.parametrize("hot, cold, expected", [(1.12, 0.95, 12.0), (1.05, 0.88, -12.0)])
def test_lock_figures_drift_in_either_direction(hot, cold, expected):
    base = table(MIDDLES)
    tables = {-40: scaled(base, cold), 27: base, 125: scaled(base, hot)}
    assert decks.lock_figures(tables, LEVELS).drift_pct == pytest.approx(expected)


def test_lock_figures_take_the_steepest_and_flattest_lockable_band():
    base = table(MIDDLES)
    # band 4 locks 1 GHz; band 15 locks no target (its window tops out below 500 MHz)
    base[4] = exponential(MIDDLES[4], 1.3)
    base[15] = exponential(250 * MHZ, 0.4)
    locks = decks.lock_figures({27: base}, LEVELS)
    assert locks.kvco_per_f_max == pytest.approx(1.3)
    assert locks.kvco_per_f_min == pytest.approx(0.95)


def test_lock_figures_need_the_picked_band_at_every_temperature():
    base = table(MIDDLES)
    picked = decks.search_pick({code: row[1] for code, row in base.items()}, 1e9)
    cold = {code: row for code, row in scaled(base, 0.95).items() if code > picked}
    with pytest.raises(decks.MissingBand) as missing:
        decks.lock_figures({-40: cold, 27: base}, LEVELS)
    assert missing.value.code == picked


def test_lock_figures_refuse_a_gap_in_the_codes():
    base = table(MIDDLES)
    with pytest.raises(MeasurementError):
        decks.lock_figures({27: {code: row for code, row in base.items() if code != 6}}, LEVELS)


def test_needed_bands_close_the_lockable_run_and_follow_the_picks():
    base = table(MIDDLES)
    lockable = decks.lockable_bands(base)
    partial = {code: base[code] for code in lockable[1:]}
    wanted = decks._needed_bands({27: partial}, decks.TARGETS_HZ, (500e6, 1000e6))
    assert lockable[0] in wanted[27]


# pole of the chain from vctrl to the starving gates

def chain_data(poles):
    frequency = numpy.logspace(5, 10, 201)
    data = {"frequency": frequency}
    for node, pole in poles.items():
        data[f"vm(xring.{node})"] = 0.6 / numpy.abs(1 + 1j * frequency / pole)
    return data


def test_chain_poles_read_each_node():
    poles = decks.chain_poles(chain_data({"nstarve": 210e6, "vi_d": 45e6}))
    assert poles["nstarve"] == pytest.approx(210e6, rel=0.01)
    assert poles["vi_d"] == pytest.approx(45e6, rel=0.01)


def test_chain_pole_is_the_lower_in_either_order():
    for first, second in ((210e6, 45e6), (45e6, 210e6)):
        poles = decks.chain_poles(chain_data({"nstarve": first, "vi_d": second}))
        assert min(poles.values()) == pytest.approx(45e6, rel=0.01)


def test_chain_poles_need_every_node():
    with pytest.raises(MeasurementError, match="vi_d"):
        decks.chain_poles(chain_data({"nstarve": 210e6}))
    with pytest.raises(MeasurementError):
        decks.chain_poles({"vm(xring.nstarve)": numpy.ones(5), "vm(xring.vi_d)": numpy.ones(5)})
