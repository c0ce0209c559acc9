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
