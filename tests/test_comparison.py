"""Known answers for the comparison of the model with the transistor loop."""

import json
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from tilepll import comparison, model


def test_stepped_reference_moves_the_later_edges():
    text = comparison.stepped_reference(10e-9, 3, 6)
    words = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word) for word in words[0::2]]
    rises = times[1::4]
    assert rises[:3] == pytest.approx([10e-9, 30e-9, 50e-9])
    assert rises[3:] == pytest.approx([72e-9, 92e-9, 112e-9])
    assert numpy.all(numpy.diff(times) >= 0)


def test_step_deck_saves_the_extra_vectors():
    deck = comparison.step_deck(2, 0.9, 22e-9, 29.7e-9, 11, 900e-9, saves=("v(clk_out)", "i(vsupply)"))
    saved = next(line for line in deck.split("\n") if line.startswith(".save"))
    written = next(line for line in deck.split("\n") if line.startswith("wrdata"))
    for vector in ("v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(clk_out)", "i(vsupply)"):
        assert vector in saved.split() and vector in written.split()


@pytest.mark.parametrize("phase_error", [340e-12, -150e-12])
def test_stepped_run_places_the_start_and_the_step(monkeypatch, tmp_path, phase_error):
    decks_seen = []

    def run(deck, folder, name):
        decks_seen.append(deck)
        return "ngspice process CPU seconds: 3.5\n", {}

    monkeypatch.setattr(comparison.sim, "run", run)
    monkeypatch.setattr(comparison.waveform, "read_wrdata", lambda path: {"time": numpy.array([0.0, 1e-9])})
    aligned = 30e-9
    stepped = comparison.stepped_run(tmp_path, 2, 0.9, aligned, phase_error, before=11, saves=("v(clk_out)",))
    first_edge = aligned - phase_error
    assert stepped.step_edge == pytest.approx(first_edge + 11 * 20e-9 + 2e-9, abs=1e-15)
    stop = stepped.step_edge + comparison.AFTER + 10e-9
    assert stepped.simulated_ns == pytest.approx(stop * 1e9)
    assert stepped.analysis_seconds == 3.5

    deck = decks_seen[0]
    words = deck.split("vref ref_src 0 pwl(")[1].split(")")[0].split()
    rises = [float(word) for word in words[2::8]]
    assert rises[0] == pytest.approx(first_edge, abs=1e-15)
    assert numpy.diff(rises)[:10] == pytest.approx([20e-9] * 10, abs=1e-15)
    assert rises[11] - rises[10] == pytest.approx(22e-9, abs=1e-15)
    tran = next(line for line in deck.split("\n") if line.startswith(".tran"))
    assert float(tran.split()[2]) == pytest.approx(stop, rel=1e-5)
    detect = next(line for line in deck.split("\n") if line.startswith("vdetect"))
    assert f" {aligned - 8e-9:.6g} " in detect


# The model's step error

def test_step_error_is_the_largest_difference_over_the_step():
    model_errors = [-2.0e-9, -1.5e-9, -0.9e-9, -0.4e-9]
    transistor_errors = [-2.0e-9, -1.2e-9, -0.6e-9, -0.5e-9]
    assert comparison.step_error_pct(model_errors, transistor_errors) == (pytest.approx(15.0), 1)
    assert comparison.step_error_pct(transistor_errors, model_errors) == (pytest.approx(15.0), 1)


@pytest.mark.parametrize("worst", [0, 3])
def test_step_error_finds_the_worst_cycle_wherever_it_lies(worst):
    transistor_errors = numpy.array([-1.9e-9, -1.2e-9, -0.7e-9, -0.3e-9])
    model_errors = transistor_errors + 40e-12
    model_errors[worst] -= 440e-12
    assert comparison.step_error_pct(model_errors, transistor_errors) == (pytest.approx(20.0), worst)


@pytest.mark.parametrize("model_errors, transistor_errors", [
    ([-2e-9, -1e-9], [-2e-9]),
    ([], []),
    ([-2e-9, float("nan")], [-2e-9, -1e-9]),
    ([[-2e-9, -1e-9]], [[-2e-9, -1e-9]]),
])
def test_step_error_refuses_missing_or_garbled_cycles(model_errors, transistor_errors):
    with pytest.raises(comparison.measure.MeasurementError):
        comparison.step_error_pct(model_errors, transistor_errors)


# The rows' model against a stepped run

CASES = Path(__file__).resolve().parent / "cases"


def rows_model():
    return model.Parameters.load(CASES / "model_tt.json")


def edge_wave(time, edges, vdd, high=10e-9, ramp=50e-12):
    """A clock whose rising edges cross VDD/2 at the given times, with straight ramps."""
    corners = []
    for edge in edges:
        corners += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd), (edge + high - ramp / 2, vdd), (edge + high + ramp / 2, 0.0)]
    instants, levels = zip(*corners)
    return numpy.interp(time, instants, levels, left=0.0, right=0.0)


def synthetic_step_run(monkeypatch, after_errors, before_error=0.0, vctrl=0.95, plate=0.95):
    """A stepped run whose feedback edges lie the given errors from the reference's, before and after the step."""
    monkeypatch.setattr(comparison.decks, "vdd", lambda: 1.8)
    monkeypatch.setattr(comparison.loop, "c1_node", lambda text=None: "c1")
    first_edge, before = 40e-9, 4
    step_edge = first_edge + before * 20e-9 + comparison.STEP
    references = [first_edge + index * 20e-9 for index in range(before)]
    references += [step_edge + index * 20e-9 for index in range(len(after_errors))]
    feedbacks = [edge + before_error for edge in references[:before]]
    feedbacks += [edge + error for edge, error in zip(references[before:], after_errors)]
    time = numpy.arange(0.0, references[-1] + 15e-9, 5e-12)
    data = {
        "time": time,
        "v(ref_clk)": edge_wave(time, references, 1.8),
        "v(fb_clk)": edge_wave(time, feedbacks, 1.8),
        "v(vctrl)": numpy.full(time.size, vctrl),
        "v(xpll.c1)": numpy.full(time.size, plate),
    }
    return comparison.Stepped(data, step_edge, 10.0, time[-1] * 1e9)


def stepped_lock():
    """The rows' model, its band and lock vctrl for 1 GHz at 27 C, and transistor errors after the step."""
    parameters = rows_model()
    band = parameters.ring.search(1e9, 27.0)
    vctrl = parameters.ring.lock_vctrl(band, 1e9, 27.0)
    return parameters, band, vctrl, numpy.linspace(-1.9e-9, 0.3e-9, int(comparison.AFTER / 20e-9))


def test_compare_run_reads_the_transistor_errors_and_starts_the_model_from_their_state(monkeypatch):
    parameters, band, vctrl, known = stepped_lock()
    first = comparison.compare_run(parameters, band, synthetic_step_run(monkeypatch, known, vctrl=vctrl, plate=vctrl),
                                   27.0, vctrl)
    assert first.transistor == pytest.approx(known, abs=0.01e-12)

    # the model's first feedback edge is the transistors' own, and the loop then pulls the lead in
    assert first.model[0] == pytest.approx(known[0], abs=1e-12)
    assert first.model[-1] > first.model[0] + 1e-9
    assert first.error_pct == pytest.approx(comparison.step_error_pct(first.model, known)[0])

    # transistors that follow the model but for one cycle 300 ps late
    followed = first.model.copy()
    followed[7] += 300e-12
    second = comparison.compare_run(parameters, band, synthetic_step_run(monkeypatch, followed, vctrl=vctrl, plate=vctrl),
                                    27.0, vctrl)
    assert second.model == pytest.approx(first.model, abs=0.01e-12)
    assert second.error_pct == pytest.approx(15.0, abs=1e-3)
    assert "cycle 7" in second.notes[2]


def test_compare_run_starts_the_model_from_the_transistors_offset(monkeypatch):
    count = int(comparison.AFTER / 20e-9)
    parameters = rows_model()
    band = parameters.ring.search(1e9, 27.0)
    vctrl = parameters.ring.lock_vctrl(band, 1e9, 27.0)
    results = []
    for offset in (200e-12, -200e-12):
        errors = numpy.full(count, offset - comparison.STEP)
        results.append(comparison.compare_run(parameters, band, synthetic_step_run(monkeypatch, errors, offset, vctrl, vctrl),
                                              27.0, vctrl))
    late, early = results
    assert late.model[0] == pytest.approx(200e-12 - comparison.STEP, abs=1e-12)
    assert early.model[0] == pytest.approx(-200e-12 - comparison.STEP, abs=1e-12)
    assert late.model[5] > early.model[5]


def test_compare_run_maps_the_transistors_state_onto_the_models_lock(monkeypatch):
    parameters, band, vctrl, known = stepped_lock()
    own = comparison.compare_run(parameters, band, synthetic_step_run(monkeypatch, known, vctrl=vctrl, plate=vctrl),
                                 27.0, vctrl)
    # transistors that lock 25 mV higher, with the same state about their lock, give the same model errors
    for offset in (0.025, -0.025):
        moved = comparison.compare_run(parameters, band, synthetic_step_run(monkeypatch, known, vctrl=vctrl + offset,
                                                                            plate=vctrl + offset), 27.0, vctrl + offset)
        assert moved.model == pytest.approx(own.model, abs=0.01e-12)
        assert f"{-offset * 1e3:+.2f} mV" in moved.notes[3]
    # read as if they locked where the model does, the same transistors start the model 25 mV off its lock
    unmapped = comparison.compare_run(parameters, band, synthetic_step_run(monkeypatch, known, vctrl=vctrl + 0.025,
                                                                           plate=vctrl + 0.025), 27.0, vctrl)
    assert abs(unmapped.model[10] - own.model[10]) > 50e-12


def test_compare_run_refuses_a_short_run(monkeypatch):
    parameters = rows_model()
    band = parameters.ring.search(1e9, 27.0)
    run = synthetic_step_run(monkeypatch, numpy.zeros(10))
    with pytest.raises(comparison.measure.MeasurementError):
        comparison.compare_run(parameters, band, run, 27.0, 0.9)


def test_rows_parameters_fit_the_corner_at_one_temperature(monkeypatch, tmp_path):
    data = json.loads((CASES / "model_tt.json").read_text())
    calls = []

    def fit_corner(folder, base=None, temperatures=comparison.fit.TEMPERATURES):
        calls.append((Path(folder), base, temperatures))
        Path(folder).mkdir()
        return data, comparison.Cost(12.5, 40.0)

    monkeypatch.setattr(comparison.fit, "fit_corner", fit_corner)
    parameters, cost = comparison.rows_parameters(tmp_path, 125.0, "* header")
    assert calls == [(tmp_path / "rows_fit", "* header", (125.0,))]
    assert cost.seconds == 12.5
    assert parameters.divider_delay == pytest.approx(data["dividers"]["delay"])
    assert json.loads((tmp_path / "rows_fit" / "model_parameters.json").read_text()) == data


def test_ring_notes_give_the_table_against_the_transistors():
    parameters = rows_model()
    vctrls = numpy.linspace(0.3, 1.5, 7)
    curve = {"vctrl": vctrls.tolist(), "frequency": (1e9 * numpy.exp(1.2 * (vctrls - 0.9))).tolist()}
    ring = model.Ring([27.0], 0.9, {str(band): [1e9 * (1 - 0.02 * (band - 2))] for band in range(16)},
                      [{"2": (curve["vctrl"], curve["frequency"])}])
    parameters = replace(parameters, ring=ring)
    lines = comparison.ring_notes(parameters, 2, 0.9, 1.0e9, 27.0, "rows' fit")
    assert "runs at 1000.0 MHz (" in lines[0]
    assert "Kvco there 1200 MHz/V against the transistors' secant 1000 MHz/V (+20.0 %)" in lines[1]
    assert lines[2].endswith("picks band 2 for 1 GHz")
    lines = comparison.ring_notes(parameters, 3, 0.9, 1.5e9, 27.0, "rows' fit")
    assert "(-2.00 %" in lines[0] and "(-21.6 %)" in lines[1]
    assert lines[2].endswith("picks band 2 for 1 GHz, not the transistors' 3")


def test_ring_notes_leave_out_the_search_of_a_table_with_one_band():
    vctrls = [0.6, 0.9, 1.2]
    ring = model.Ring([27.0], 0.9, {"2": [1e9]}, [{"2": (vctrls, [0.7e9, 1e9, 1.3e9])}], complete=False)
    lines = comparison.ring_notes(replace(rows_model(), ring=ring), 2, 0.9, 1.0e9, 27.0, "local fit")
    assert len(lines) == 2 and lines[0].startswith("local fit: band 2 at vctrl 0.9000 V runs at 1000.0 MHz")
