import json
import math
from pathlib import Path

import numpy
import pytest

from tilepll import closed_loop
from tilepll.closed_loop import (HOLD_CYCLES, RAMP_CYCLES, SETTINGS, ClosedLoopError, feedback_windows,
                                 half_step_scales, pairs, peak_error, rises, settle_time, slip_cycles, tour, worst)
from tilepll.harness import Harness
from tilepll.model import PERIOD, Parameters, Ring

CASES = Path(__file__).parent / "cases"


def edges(count, errors=0.0, start=1e-6):
    """Reference edges one period apart, and feedback edges the given error (s) after each."""
    reference = start + PERIOD * numpy.arange(count)
    return reference, reference + numpy.broadcast_to(errors, (count,))


# Order of the writes

def test_tour_covers_every_ordered_pair_once():
    sequence = tour(SETTINGS, 10)
    steps = list(zip(sequence, sequence[1:]))
    assert sequence[0] == sequence[-1] == 10
    assert len(steps) == 30
    assert sorted(steps) == sorted(pairs())
    assert all(first != second for first, second in steps)


def test_tour_of_two_settings():
    assert tour([7, 3], 3) == [3, 7, 3]


def test_pairs_of_the_six_settings():
    found = pairs()
    assert len(found) == len(set(found)) == 30
    assert (5, 10) in found and (10, 5) in found and (5, 5) not in found


@pytest.mark.parametrize("settings, start", [([5, 6], 7), ([5, 5, 6], 5), ([5], 5), ([], 5)])
def test_tour_of_bad_settings_fails(settings, start):
    with pytest.raises(ClosedLoopError):
        tour(settings, start)


# Settle time

def settling_record(outside, inside, goal=1e9, error=0.004):
    """outside periods off the goal by error, alternately high and low, then inside periods 0.05 % off."""
    values = [goal * (1 + error * (-1) ** k) for k in range(outside)]
    return values + [goal * (1 + 5e-4 * (-1) ** k) for k in range(inside)]


def test_settle_time_known_answer():
    assert settle_time(settling_record(7, 300), 1e9) == pytest.approx(7 * PERIOD)


def test_settle_time_counts_a_late_excursion():
    record = settling_record(7, 300)
    record[40] = 1.0015e9
    assert settle_time(record, 1e9) == pytest.approx(41 * PERIOD)
    record[40] = 0.9985e9
    assert settle_time(record, 1e9) == pytest.approx(41 * PERIOD)


def test_settle_time_tolerance_is_a_tenth_of_a_percent():
    record = settling_record(3, 300, error=0.0015) + [1.0009e9] * 10
    assert settle_time(record, 1e9) == pytest.approx(3 * PERIOD)
    record[-1] = 1.0011e9
    with pytest.raises(ClosedLoopError):
        settle_time(record, 1e9)


def test_settle_time_needs_the_hold():
    settle_time(settling_record(10, HOLD_CYCLES), 1e9)
    with pytest.raises(ClosedLoopError):
        settle_time(settling_record(10, HOLD_CYCLES - 1), 1e9)


def test_settle_time_never_settled_fails():
    with pytest.raises(ClosedLoopError):
        settle_time(settling_record(400, 0), 1e9)


@pytest.mark.parametrize("record", [[], [1e9, math.nan] * 200, [[1e9] * 300], ["fast"] * 300, None])
def test_settle_time_garbled_record_fails(record):
    with pytest.raises(ClosedLoopError):
        settle_time(record, 1e9)


@pytest.mark.parametrize("hold", [0, 2.5, -3])
def test_settle_time_bad_hold_fails(hold):
    with pytest.raises(ClosedLoopError):
        settle_time(settling_record(5, 300), 1e9, hold=hold)


# Worst of several

def test_worst_in_both_orders():
    assert worst({"a": 3e-6, "b": 5e-6}) == ("b", 5e-6)
    assert worst({"b": 5e-6, "a": 3e-6}) == ("b", 5e-6)
    assert worst({"a": 5e-6, "b": 3e-6}) == ("a", 5e-6)


@pytest.mark.parametrize("values", [{}, {"a": math.nan}, {"a": 1e-6, "b": -1e-6}, {"a": None}, {"a": "slow"}])
def test_worst_of_bad_values_fails(values):
    with pytest.raises(ClosedLoopError):
        worst(values)


# Slips

def test_no_slip_in_lock():
    reference, feedback = edges(100, 300e-12)
    assert slip_cycles(reference, feedback).size == 0


def test_no_slip_when_the_error_changes_sign_in_lock():
    reference, feedback = edges(100, 1e-12 * (-1) ** numpy.arange(100))
    assert slip_cycles(reference, feedback).size == 0


@pytest.mark.parametrize("ratio", [0.99, 1.01])
def test_slips_of_a_frequency_offset(ratio):
    # one per cent fast or slow gains or loses a whole period every 100 cycles
    reference = 1e-6 + PERIOD * numpy.arange(300)
    count = 310 if ratio < 1 else 297
    feedback = reference[0] + ratio * PERIOD * numpy.arange(count)
    found = slip_cycles(reference, feedback)
    assert found.size == 3
    assert numpy.all(numpy.abs(found - numpy.array([50, 150, 250])) <= 2)


def test_an_extra_edge_is_one_slip():
    reference, feedback = edges(100, 300e-12)
    feedback = numpy.sort(numpy.append(feedback, reference[50] + 5e-9))
    assert slip_cycles(reference, feedback).tolist() == [50]


def test_a_missing_edge_is_one_slip():
    reference, feedback = edges(100, 300e-12)
    assert slip_cycles(reference, numpy.delete(feedback, 30)).tolist() == [30]


def test_a_wrap_with_one_edge_a_window_is_a_slip():
    errors = numpy.full(100, 300e-12)
    errors[40], errors[41] = -9.5e-9, 9.5e-9
    reference, feedback = edges(100, errors)
    counts, _ = feedback_windows(reference, feedback)
    assert numpy.all(counts == 1)
    assert slip_cycles(reference, feedback).tolist() == [41]


def test_no_feedback_slips_every_cycle():
    reference, _ = edges(40)
    assert slip_cycles(reference, []).size == 40


@pytest.mark.parametrize("garble", ["nan", "unsorted", "reference gap", "one reference", "two dimensions", "none"])
def test_slips_of_garbled_edges_fail(garble):
    reference, feedback = edges(20, 300e-12)
    if garble == "nan":
        feedback[5] = math.nan
    elif garble == "unsorted":
        feedback[[3, 4]] = feedback[[4, 3]]
    elif garble == "reference gap":
        reference = numpy.delete(reference, 7)
    elif garble == "one reference":
        reference = reference[:1]
    elif garble == "two dimensions":
        feedback = feedback.reshape(4, 5)
    else:
        feedback = None
    with pytest.raises(ClosedLoopError):
        slip_cycles(reference, feedback)


# Peak phase error

def test_peak_error_known_answer_and_sign():
    errors = numpy.full(100, 300e-12)
    errors[60] = 1.7e-9
    reference, feedback = edges(100, errors)
    assert peak_error(reference, feedback) == pytest.approx(1.7e-9)
    errors[20] = -1.9e-9
    reference, feedback = edges(100, errors)
    assert peak_error(reference, feedback) == pytest.approx(1.9e-9)


def test_peak_error_in_both_orders():
    for first, second in ((0.8e-9, 1.2e-9), (1.2e-9, 0.8e-9)):
        errors = numpy.full(50, 100e-12)
        errors[10], errors[30] = first, second
        assert peak_error(*edges(50, errors)) == pytest.approx(1.2e-9)


def test_peak_error_of_a_window_without_an_edge_is_half_a_period():
    reference, feedback = edges(50, 300e-12)
    assert peak_error(reference, numpy.delete(feedback, 25)) == pytest.approx(PERIOD / 2)


# Flags

def test_rises_known_answer():
    assert rises([0, 0, 1, 1, 0, 1]) == 2
    assert rises([1, 1, 0, 0]) == 0
    assert rises(numpy.zeros(50, dtype=int)) == 0


@pytest.mark.parametrize("flags", [[], [1], [0, 2, 1], [[0, 1], [1, 0]], [0, math.nan]])
def test_rises_of_garbled_flags_fail(flags):
    with pytest.raises(ClosedLoopError):
        rises(flags)


# Starts of the ramp

def single_temperature_ring():
    middle = {band: [1.25e9 / (1 + 0.1 * band)] for band in range(16)}
    curve = ([0.6, 0.9, 1.2], [1.25e9 * factor for factor in (0.8, 1.0, 1.25)])
    return Ring([27.0], 0.9, middle, [{0: curve}])


def test_half_step_scales_known_answer():
    ring = single_temperature_ring()
    own, faster, slower = 1.25e9 / 1.3, 1.25e9 / 1.2, 1.25e9 / 1.4
    scales = half_step_scales(ring, 3, 1e9, 27.0)
    assert scales["above"] == pytest.approx(2e9 / (own + faster))
    assert scales["below"] == pytest.approx(2e9 / (own + slower))
    # the target then sits half way from the band to its neighbour, above and below the band
    assert 1e9 - scales["above"] * own == pytest.approx(scales["above"] * (faster - own) / 2)
    assert scales["below"] * own - 1e9 == pytest.approx(scales["below"] * (own - slower) / 2)


def test_half_step_scales_at_the_end_bands_mirror_the_inner_step():
    ring = single_temperature_ring()
    band0, band1 = 1.25e9, 1.25e9 / 1.1
    assert half_step_scales(ring, 0, 1e9, 27.0)["above"] == pytest.approx(2e9 / (band0 + 2 * band0 - band1))
    band15, band14 = 1.25e9 / 2.5, 1.25e9 / 2.4
    assert half_step_scales(ring, 15, 1e9, 27.0)["below"] == pytest.approx(2e9 / (band15 + 2 * band15 - band14))


def test_half_step_scales_add_one_count_of_the_search():
    ring = single_temperature_ring()
    own = 1.25e9 / 1.3
    plain = half_step_scales(ring, 3, 1e9, 27.0)
    counted = half_step_scales(ring, 3, 1e9, 27.0, counts=1)
    # one count moves the band's VDD/2 frequency by 1e9 / 32 further from the target on each side
    assert (plain["above"] - counted["above"]) * own == pytest.approx(1e9 / 32)
    assert (counted["below"] - plain["below"]) * own == pytest.approx(1e9 / 32)
    assert half_step_scales(ring, 3, 1e9, 27.0, counts=2)["below"] > counted["below"]
    with pytest.raises(ClosedLoopError):
        half_step_scales(ring, 3, 1e9, 27.0, counts=-1)


def test_ramp_parameters_move_both_trips_inward():
    parameters = Parameters.load(CASES / "model_tt.json")
    moved = closed_loop.ramp_parameters(parameters)
    assert moved.window_low == pytest.approx(parameters.window_low + 0.0225)
    assert moved.window_high == pytest.approx(parameters.window_high - 0.0105)
    assert moved.ring is parameters.ring and moved.filter == parameters.filter


@pytest.mark.parametrize("band", [-1, 16])
def test_half_step_scales_of_a_missing_band_fail(band):
    with pytest.raises(ClosedLoopError):
        half_step_scales(single_temperature_ring(), band, 1e9, 27.0)


def test_ramp_temperature():
    temperature = closed_loop.ramp_temperature(2e-6)
    assert temperature(0.0) == -40.0
    assert temperature(2e-6) == -40.0
    assert temperature(2e-6 + 0.5e-3) == pytest.approx(42.5)
    assert temperature(2e-6 + 1e-3) == pytest.approx(125.0)
    assert temperature(5e-3) == 125.0


# Harness additions

def test_harness_scales_the_ring_from_its_own_parameters():
    parameters = Parameters.load(CASES / "model_tt.json")
    harness = Harness(None, parameters)
    before = parameters.ring.frequency(5, 0.9, 27.0)
    harness.set_ring_scale(0.9)
    harness.set_ring_scale(1.1)
    assert harness.loop.parameters.ring.frequency(5, 0.9, 27.0) == pytest.approx(1.1 * before)
    assert parameters.ring.frequency(5, 0.9, 27.0) == pytest.approx(before)


def test_harness_controls_follow_the_temperature_profile():
    harness = Harness(None, Parameters.load(CASES / "model_tt.json"), temperature=27.0)
    outputs = {"band": 4, "div_m": 10, "preset": 0, "enable": 1}
    assert harness.controls(outputs, 1e-6).temperature == 27.0
    harness.temperature_profile = closed_loop.ramp_temperature(1e-6)
    assert harness.controls(outputs, 1e-6 + 0.5e-3).temperature == pytest.approx(42.5)
    controls = harness.controls(outputs, 1e-6 + 2e-3)
    assert (controls.temperature, controls.band, controls.m, controls.preset, controls.enable) == (125.0, 4, 10, False, True)


# Records of the runs

def write_settling(folder, seconds=None, drop=None, start_settled=True):
    """A settling record with every pair, each settling after 100 periods unless seconds gives its own."""
    seconds = seconds or {}
    changes = []
    for visit in ("first", "kept"):
        for start, end in pairs():
            if (visit, start, end) == drop:
                continue
            outside = round(seconds.get((visit, start, end), 100 * PERIOD) / PERIOD)
            changes.append({"visit": visit, "start": start, "end": end, "start_settled": start_settled,
                            "frequency": settling_record(outside, 300, goal=closed_loop.target(end))})
    (folder / "settling.json").write_text(json.dumps({"changes": changes}))


def test_settling_record_known_worst(tmp_path):
    write_settling(tmp_path, {("kept", 6, 9): 4.2e-6, ("first", 9, 6): 3.1e-6})
    results = closed_loop.settling(tmp_path)
    assert len(results) == 60
    key, seconds = closed_loop.settle_worst(results)
    assert key == ("kept", 6, 9)
    assert seconds == pytest.approx(4.2e-6)


def test_settling_record_missing_a_pair_fails(tmp_path):
    write_settling(tmp_path, drop=("first", 5, 10))
    with pytest.raises(ClosedLoopError):
        closed_loop.settling(tmp_path)


def test_settling_record_from_an_unsettled_start_has_no_worst(tmp_path):
    write_settling(tmp_path, start_settled=False)
    results = closed_loop.settling(tmp_path)
    assert all("problem" in result for result in results)
    with pytest.raises(ClosedLoopError):
        closed_loop.settle_worst(results)


@pytest.mark.parametrize("text", ["", "{}", '{"changes": [{"visit": "first"}]}', "not json"])
def test_garbled_settling_record_fails(tmp_path, text):
    (tmp_path / "settling.json").write_text(text)
    with pytest.raises(ClosedLoopError):
        closed_loop.settling(tmp_path)


def test_missing_settling_record_fails(tmp_path):
    with pytest.raises(ClosedLoopError):
        closed_loop.settling(tmp_path)


def write_ramp(folder, side="above", cycles=RAMP_CYCLES, reached=True):
    """A ramp in lock at +300 ps with one extra feedback edge at cycle 1000, a 1.4 ns excursion at cycle 2000,
    a band step at cycle 3000, lock_lost rising at cycles 4000 and 4100, and vctrl from 0.7 to 1.0 V."""
    errors = numpy.full(cycles, 300e-12)
    errors[2000] = -1.4e-9
    reference, feedback = edges(cycles, errors)
    feedback = numpy.sort(numpy.append(feedback, reference[1000] + 6e-9))
    lock_lost = numpy.zeros(cycles, dtype=int)
    lock_lost[4000:4003] = 1
    lock_lost[4100:4103] = 1
    band = numpy.full(cycles, 3)
    band[3000:] = 4
    numpy.savez(folder / f"ramp_{side}.npz", reference=reference, feedback=feedback, lock_lost=lock_lost,
                locked=1 - lock_lost, band=band, vctrl=numpy.linspace(0.7, 1.0, cycles))
    start = {"side": side, "reached": reached, "why": "" if reached else "test", "window": [0.6, 1.2]}
    (folder / f"ramp_{side}.json").write_text(json.dumps(start))


def test_ramp_record_known_answers(tmp_path):
    write_ramp(tmp_path)
    result = closed_loop.ramp(tmp_path, "above")
    assert result["slips"] == 1
    assert result["first_slip"] == pytest.approx(1000 * PERIOD)
    assert result["lock_losses"] == 2
    assert result["peak_error"] == pytest.approx(1.4e-9)
    assert result["steps"] == [(pytest.approx(3000 * PERIOD), 1)]
    assert result["margin"] == pytest.approx(0.1)


def test_ramp_record_of_the_wrong_length_fails(tmp_path):
    write_ramp(tmp_path, cycles=RAMP_CYCLES - 10)
    with pytest.raises(ClosedLoopError):
        closed_loop.ramp(tmp_path, "above")


def test_ramp_record_from_a_start_not_reached_has_no_figures(tmp_path):
    write_ramp(tmp_path, reached=False)
    result = closed_loop.ramp(tmp_path, "above")
    assert result["reached"] is False and result["why"] == "test"
    assert "slips" not in result and "lock_losses" not in result and "peak_error" not in result


@pytest.mark.parametrize("text", ["", "[]", '{"side": "above"}', '{"reached": "yes"}'])
def test_garbled_ramp_start_fails(tmp_path, text):
    write_ramp(tmp_path)
    (tmp_path / "ramp_above.json").write_text(text)
    with pytest.raises(ClosedLoopError):
        closed_loop.ramp(tmp_path, "above")


def test_missing_ramp_record_fails(tmp_path):
    write_ramp(tmp_path, side="above")
    with pytest.raises(ClosedLoopError):
        closed_loop.ramp(tmp_path, "below")
    (tmp_path / "ramp_above.npz").unlink()
    with pytest.raises(ClosedLoopError):
        closed_loop.ramp(tmp_path, "above")
