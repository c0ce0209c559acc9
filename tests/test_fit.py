"""Known answers for the fits that turn block runs into model parameters."""

import re

import numpy
import pytest

from tilepll import fit, measure, model


def impedance(hertz, r2, c1, c2):
    return model.Filter(r2, c1, c2).impedance(2j * numpy.pi * numpy.asarray(hertz))


def test_filter_fit_recovers_known_values():
    hertz = numpy.logspace(4, numpy.log10(30e6), 26)
    found = fit.fit_filter(hertz, impedance(hertz, 2250.0, 160e-12, 8e-12))
    assert found["r2"] == pytest.approx(2250.0, rel=1e-6)
    assert found["c1"] == pytest.approx(160e-12, rel=1e-6)
    assert found["c2"] == pytest.approx(8e-12, rel=1e-6)


def test_filter_fit_tells_the_capacitors_apart():
    hertz = numpy.logspace(4, numpy.log10(30e6), 26)
    found = fit.fit_filter(hertz, impedance(hertz, 4500.0, 80e-12, 16e-12))
    assert (found["r2"], found["c1"], found["c2"]) == pytest.approx((4500.0, 80e-12, 16e-12), rel=1e-6)


def test_filter_fit_with_a_resistor_beside_it():
    hertz = numpy.logspace(4, numpy.log10(30e6), 26)
    held = 1 / (1 / impedance(hertz, 2250.0, 160e-12, 8e-12) + 1 / 1e6)
    found = fit.fit_filter(hertz, held, leak=1e-6)
    assert (found["r2"], found["c1"], found["c2"]) == pytest.approx((2250.0, 160e-12, 8e-12), rel=1e-5)
    assert found["leak_siemens"] == pytest.approx(1e-6, rel=1e-4)


def test_filter_fit_refuses_a_plain_capacitor():
    hertz = numpy.logspace(4, numpy.log10(30e6), 26)
    with pytest.raises(measure.MeasurementError):
        fit.fit_filter(hertz, 1 / (2j * numpy.pi * hertz * 100e-12) + 500.0 * numpy.sin(hertz / 1e6))


def test_sweep_reader(tmp_path):
    path = tmp_path / "filter.txt"
    rows = "\n".join(f" {f:.6e} {f * 2:.6e} {-f:.6e}" for f in (1e4, 2e4, 3e4, 4e4, 5e4))
    path.write_text(" frequency zr zi\n" + rows + "\n")
    hertz, real, imaginary = fit.read_sweep(path, ("frequency", "zr", "zi"))
    assert hertz.tolist() == [1e4, 2e4, 3e4, 4e4, 5e4]
    assert imaginary[2] == -3e4


@pytest.mark.parametrize("text", ["", " frequency zr\n 1 2\n", " frequency zr zi\n 1 2 3\n 1 2\n",
                                  " frequency zr zi\n" + " 1 2 x\n" * 6, " frequency zr zi\n" + " 1 2 nan\n" * 6])
def test_sweep_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "filter.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        fit.read_sweep(path, ("frequency", "zr", "zi"))


def test_sweep_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        fit.read_sweep(tmp_path / "none.txt", ("frequency", "zr", "zi"))


def test_pump_cycles_hold_each_error_and_its_reset():
    errors = numpy.array([0.0, 2.5e-9, -2.5e-9, 50e-12])
    starts, references, stop = fit.pump_cycles(errors)
    bounds = numpy.append(starts, stop)
    feedback = references + numpy.concatenate(([0.0], errors))
    for index in range(len(references)):
        first, last = min(references[index], feedback[index]), max(references[index], feedback[index])
        assert first - bounds[index] == pytest.approx(fit.PUMP_LEAD)
        assert bounds[index + 1] - last == pytest.approx(fit.PUMP_RESET + fit.PUMP_TAIL)
    assert numpy.all(numpy.diff(starts) > 0)


def synthetic_pump_run(errors, charges, vdd=1.8, hold=0.9, reset=200e-12):
    """Waveforms of a pump run whose C1 plate steps by each cycle's charge at its reset, with vctrl held."""
    starts, references, stop = fit.pump_cycles(numpy.array(errors))
    feedback = references + numpy.concatenate(([0.0], errors))
    time = numpy.arange(0.0, stop, 5e-12)
    loop_filter = {"c1": 160e-12, "c2": 8e-12}

    def pulses(rises, falls):
        value = numpy.zeros_like(time)
        for rise, fall in zip(rises, falls):
            value[(time >= rise) & (time < fall)] = vdd
        return value

    resets = numpy.maximum(references, feedback) + reset
    plate = numpy.full_like(time, hold)
    for reset_time, charge in zip(resets[1:], charges):
        plate[time >= reset_time] += charge / loop_filter["c1"]
    data = {"time": time, "v(ref_clk)": pulses(references, references + 2e-9), "v(fb_clk)": pulses(feedback, feedback + 2e-9),
            "v(up)": pulses(references, resets), "v(dn)": pulses(feedback, resets), "v(vctrl)": numpy.full_like(time, hold),
            "v(xloop.xpump.xlf.c1)": plate}
    return data, starts, stop, loop_filter


def test_pump_charges_per_cycle_from_waveforms():
    errors = [0.0, 300e-12, -300e-12, 2e-9]
    charges = [-5e-15, 12e-15, -20e-15, 70e-15]
    data, starts, stop, loop_filter = synthetic_pump_run(errors, charges)
    rows = fit.pump_charges(data, starts, stop, loop_filter, 1.8, 0.9)
    assert [row[0] for row in rows] == pytest.approx(errors, abs=6e-12)
    assert [row[1] for row in rows] == pytest.approx(charges, abs=1e-18)
    assert [row[2] - max(row[0], 0) for row in rows] == pytest.approx([200e-12] * 4, abs=11e-12)
    assert [row[3] - max(-row[0], 0) for row in rows] == pytest.approx([200e-12] * 4, abs=11e-12)


def test_pump_charges_refuse_a_missing_feedback_edge():
    data, starts, stop, loop_filter = synthetic_pump_run([0.0, 300e-12], [-5e-15, 12e-15])
    late = data["time"] > starts[2]
    data["v(fb_clk)"][late] = 0.0
    data["v(dn)"][late] = 0.0
    with pytest.raises(measure.MeasurementError):
        fit.pump_charges(data, starts, stop, loop_filter, 1.8, 0.9)


def test_picks_follow_the_calibration():
    middle = {band: 1.25e9 / (1 + 0.1 * band) for band in range(16)}
    found = fit.picks(middle, fit.TARGETS)
    for target, band in found.items():
        assert band == min(range(16), key=lambda code: abs(middle[code] - target))
    assert found[1e9] == 3 and found[500e6] == 15


def test_line_frequencies_follow_the_period_line():
    found = fit.line_frequencies(1e9, 0.25e9, [0, 5, 15])
    assert found[0] == pytest.approx(1e9)
    assert found[5] == pytest.approx(0.5e9)
    assert found[15] == pytest.approx(0.25e9)


def test_line_frequencies_refuse_swapped_ends():
    with pytest.raises(measure.MeasurementError):
        fit.line_frequencies(0.25e9, 1e9)


def test_needed_bands_are_the_picks_and_their_neighbours():
    middle = {band: 1.25e9 / (1 + 0.1 * band) for band in range(16)}
    assert fit.needed_bands(middle, (500e6, 1e9)) == {2, 3, 4, 14, 15}


def test_fill_drift_follows_the_nearest_measured_band():
    previous = {band: 1e9 - 50e6 * band for band in range(16)}
    filled = fit.fill_drift(previous, {3: 1.1 * previous[3], 9: 0.9 * previous[9]})
    assert filled[3] == pytest.approx(1.1 * previous[3])
    assert filled[0] == pytest.approx(1.1 * previous[0])
    assert filled[5] == pytest.approx(1.1 * previous[5])
    assert filled[7] == pytest.approx(0.9 * previous[7])
    assert filled[15] == pytest.approx(0.9 * previous[15])
    # band 6 is as near to 3 as to 9 and takes the faster band's drift, in either order of the readings
    assert filled[6] == pytest.approx(1.1 * previous[6])
    swapped = fit.fill_drift(previous, {9: 0.9 * previous[9], 3: 1.1 * previous[3]})
    assert swapped[6] == pytest.approx(1.1 * previous[6])


def test_fill_drift_refuses_an_empty_temperature():
    with pytest.raises(measure.MeasurementError):
        fit.fill_drift({band: 1e9 for band in range(16)}, {})


def synthetic_ring(band, vctrl, temperature):
    """A ring whose period is linear in the code, log-linear in vctrl, and whose drift grows with speed."""
    base = 1 / (0.7e-9 + 0.19e-9 * band) * numpy.exp(1.1 * (vctrl - 0.9))
    return base * (1 + 4e-4 * (temperature - 27) * (15 - band) / 15)


def test_measure_ring_runs_the_needed_bands(monkeypatch, tmp_path):
    monkeypatch.setattr(fit.decks, "vdd", lambda: 1.8)
    runs = []

    def runs_of(folder, name, points, guesses, head, cost, expected=None):
        temperature = float(head.rsplit(".temp", 1)[1])
        runs.append((name, temperature, list(points)))
        assert all(guess <= synthetic_ring(band, vctrl, temperature) for (band, vctrl), guess in zip(points, guesses))
        return {(band, vctrl): synthetic_ring(band, vctrl, temperature) for band, vctrl in points}

    monkeypatch.setattr(fit, "oscillator_runs", runs_of)
    ring = fit.measure_ring(tmp_path, "* header", fit.Cost(), corner_temperature=27.0)
    home = fit.TEMPERATURES.index(27.0)
    assert ring["measured"][home] == list(range(16))
    for index, temperature in enumerate(fit.TEMPERATURES):
        middle = {band: ring["middle"][str(band)][index] for band in range(16)}
        for band in range(16):
            assert middle[band] == pytest.approx(synthetic_ring(band, 0.9, temperature), rel=0.02)
        for target, band in fit.picks(middle, (500e6, 1e9)).items():
            assert {band - 1, band, band + 1} & set(range(16)) <= set(ring["measured"][index])
            curve = ring["curves"][index][str(band)]
            assert curve["vctrl"] == pytest.approx([0.36, 0.6, 0.72, 0.81, 0.9, 0.99, 1.08, 1.2, 1.44])
        if temperature != 27.0:
            assert len(ring["measured"][index]) < 16
    ended = {band for index in range(5) for band in fit.picks(
        {band: ring["middle"][str(band)][index] for band in range(16)}, (500e6, 1e9)).values()}
    picked = set(fit.picks({band: synthetic_ring(band, 0.9, 27.0) for band in range(16)}, fit.TARGETS).values())
    assert sorted(ring["curves"][home]) == sorted(str(band) for band in picked | ended)
    for index, temperature in enumerate(fit.TEMPERATURES):
        if temperature != 27.0:
            assert sorted(ring["curves"][index]) == sorted(str(band) for band in ended)
    model.Ring(ring["temperatures"], ring["middle_vctrl"], ring["middle"],
               [{band: (curve["vctrl"], curve["frequency"]) for band, curve in found.items()} for found in ring["curves"]])


def test_oscillator_deck_runs_long_on_the_guess_and_steps_on_the_expected(monkeypatch):
    monkeypatch.setattr(fit.decks, "vdd", lambda: 1.8)
    deck, simulated = fit.oscillator_deck([(3, 0.9), (7, 0.6)], [0.5e9, 0.25e9], 1.0, [1e9, 0.2e9])
    runs = re.findall(r"^tran 2p (\S+) 0 (\S+)$", deck, re.M)
    assert [float(stop) for stop, _ in runs] == pytest.approx([2e-9 + 9e-9, 2e-9 + 18e-9], rel=1e-3)
    # the step follows the faster of guess and expected, at STEPS_PER_CYCLE a cycle
    assert [float(step) for _, step in runs] == pytest.approx([1e-9 / fit.STEPS_PER_CYCLE, 4e-9 / fit.STEPS_PER_CYCLE], rel=1e-3)
    assert simulated == pytest.approx(31.0)
    assert deck.index(".options klu") < deck.index(".control")
    longer, _ = fit.oscillator_deck([(3, 0.9)], [0.5e9], 3.0)
    assert float(re.findall(r"^tran 2p (\S+) ", longer, re.M)[0]) == pytest.approx(2e-9 + 27e-9, rel=1e-3)


def test_curve_points_take_the_ratios_of_the_nearest_temperature():
    middle = {2: 1e9, 7: 0.5e9}
    points, guesses, expected = fit.curve_points(middle, {2, 7}, {7}, 1.8)
    assert points == [(2, 0.6), (2, 1.2), (7, 0.36), (7, 0.6), (7, 0.72), (7, 0.81), (7, 0.99), (7, 1.08), (7, 1.2),
                      (7, 1.44)]
    assert guesses[0] == pytest.approx(fit.CURVE_RATIOS[1 / 3][0] * 1e9)
    assert expected[9] == pytest.approx(fit.CURVE_RATIOS[0.8][1] * 0.5e9)
    assert expected[6] == pytest.approx(fit.CURVE_RATIOS[0.55][1] * 0.5e9)
    shapes = {(7, 0.2): 0.6, (2, 2 / 3): 1.5}
    points, guesses, expected = fit.curve_points(middle, {2, 7}, {7}, 1.8, shapes)
    assert guesses[1] == pytest.approx(fit.GUESS_MARGIN * 1.5e9) and expected[1] == pytest.approx(1.5e9)
    assert guesses[2] == pytest.approx(fit.GUESS_MARGIN * 0.3e9) and expected[2] == pytest.approx(0.3e9)
    assert guesses[3] == pytest.approx(fit.CURVE_RATIOS[1 / 3][0] * 0.5e9)


def test_pump_rows_refuse_a_vctrl_that_left_its_hold(monkeypatch, tmp_path):
    monkeypatch.setattr(fit.decks, "vdd", lambda: 1.8)
    errors = [0.0, 20e-12, -20e-12, 300e-12]

    def run(deck, folder, name, head=None):
        for index, level in enumerate((0.937, 0.938)):
            data, starts, stop, loop_filter = synthetic_pump_run(errors, [-5e-15, -3e-15, -7e-15, 12e-15], hold=level)
            rows = "\n".join(" ".join(f"{data[key][row]:.9e}" for key in data) for row in range(len(data["time"])))
            (tmp_path / f"pump{index}.txt").write_text(" ".join(data) + "\n" + rows + "\n")
        return "ngspice process CPU seconds: 1.0\n", {}

    monkeypatch.setattr(fit.sim, "run", run)
    loop_filter = {"c1": 160e-12, "c2": 8e-12}
    with pytest.raises(measure.MeasurementError, match="held at 0.600"):
        fit.measure_pump(tmp_path, loop_filter, "* header", fit.Cost(), vctrls=[0.6, 0.9], errors_ps=[e * 1e12 for e in errors])
    # rows near their holds are read
    found, reset = fit.measure_pump(tmp_path, loop_filter, "* header", fit.Cost(), vctrls=[0.937, 0.938], errors_ps=[e * 1e12 for e in errors])
    assert found["vctrl"] == pytest.approx([0.937, 0.938])
    assert found["charge"][0] == pytest.approx([-7e-15, -5e-15, -3e-15, 12e-15], abs=1e-17)
    assert found["error"] == pytest.approx([-20e-12, 0.0, 20e-12, 300e-12], abs=6e-12)


def test_ring_temperatures_rise_and_refuse_empty_or_repeated_lists():
    assert fit.ring_temperatures((85.0, -40.0, 27.0)) == (-40.0, 27.0, 85.0)
    assert fit.ring_temperatures([125]) == (125.0,)
    for wrong in ((), (27.0, 27.0), (27.0, float("nan"))):
        with pytest.raises(measure.MeasurementError):
            fit.ring_temperatures(wrong)


@pytest.mark.parametrize("temperature", [125.0, 60.0])
def test_measure_ring_at_one_temperature_runs_only_there(monkeypatch, tmp_path, temperature):
    monkeypatch.setattr(fit.decks, "vdd", lambda: 1.8)
    seen = set()

    def runs_of(folder, name, points, guesses, head, cost, expected=None):
        run_temperature = float(head.rsplit(".temp", 1)[1])
        seen.add(run_temperature)
        return {(band, vctrl): synthetic_ring(band, vctrl, run_temperature) for band, vctrl in points}

    monkeypatch.setattr(fit, "oscillator_runs", runs_of)
    ring = fit.measure_ring(tmp_path, "* header", fit.Cost(), corner_temperature=temperature, temperatures=(temperature,))
    assert seen == {temperature}
    assert ring["temperatures"] == [temperature]
    assert ring["measured"] == [list(range(16))]
    middle = {band: ring["middle"][str(band)][0] for band in range(16)}
    assert middle == pytest.approx({band: synthetic_ring(band, 0.9, temperature) for band in range(16)}, rel=1e-12)
    picked = fit.picks(middle, fit.TARGETS)
    assert sorted(ring["curves"][0]) == sorted(str(band) for band in set(picked.values()))
    for target in (500e6, 1e9):
        curve = ring["curves"][0][str(picked[target])]
        assert curve["vctrl"] == pytest.approx([0.36, 0.6, 0.72, 0.81, 0.9, 0.99, 1.08, 1.2, 1.44])
        assert curve["frequency"] == pytest.approx([synthetic_ring(picked[target], vctrl, temperature)
                                                    for vctrl in curve["vctrl"]], rel=1e-12)
    table = model.Ring(ring["temperatures"], ring["middle_vctrl"], ring["middle"],
                       [{band: (curve["vctrl"], curve["frequency"]) for band, curve in found.items()} for found in ring["curves"]])
    band = picked[1e9]
    assert table.gain(band, 0.9, temperature) == pytest.approx(1.1 * synthetic_ring(band, 0.9, temperature), rel=0.02)


def fit_corner_with_stubs(monkeypatch, tmp_path, corner_temperature, temperatures):
    """fit_corner on stubbed block runs, whose VDD/2 frequencies put 1 GHz in band 2 at -40 C and band 5 at 85 C."""
    monkeypatch.setattr(fit.decks, "vdd", lambda: 1.8)
    monkeypatch.setattr(fit.sim, "corner_from_environment",
                        lambda: fit.sim.Corner("tt", "tt", 1.8, corner_temperature))
    seen = {}
    hot = {str(band): 1e9 * (1 - 0.05 * (band - 5)) for band in range(16)}
    cold = {str(band): 1e9 * (1 - 0.05 * (band - 2)) for band in range(16)}

    def measure_ring(folder, base, cost, corner, chosen):
        seen["ring"] = (corner, chosen)
        curve = {"vctrl": [0.6, 0.9, 1.2], "frequency": [0.8e9, 1e9, 1.2e9]}
        return {"temperatures": list(chosen), "middle_vctrl": 0.9,
                "middle": {band: [(cold if value < 0 else hot)[band] for value in chosen] for band in hot},
                "measured": [list(range(16)) for _ in chosen], "curves": [{"2": curve, "5": curve} for _ in chosen]}

    def measure_dividers(folder, band, vctrl, base, cost):
        seen["divider band"] = band
        return 540e-12, 5.0

    monkeypatch.setattr(fit, "measure_ring", measure_ring)
    monkeypatch.setattr(fit, "measure_filter", lambda folder, base, cost: {"r2": 3e3, "c1": 200e-12, "c2": 10e-12,
                                                                          "fit_worst_pct": 0.1})
    table = {"vctrl": [0.6, 0.9, 1.2], "error": [-1e-9, -0.1e-9, 0.1e-9, 1e-9],
             "charge": [[-100e-15, -10e-15, 10e-15, 100e-15]] * 3}
    monkeypatch.setattr(fit, "measure_pump", lambda *args, **kwargs: (table, 300e-12))
    monkeypatch.setattr(fit, "measure_dividers", measure_dividers)
    source = fit.preset.PresetFit(voltage=0.9, resistance=1.5e3, tau=0.3e-6, worst_ns=20.0, times={})
    monkeypatch.setattr(fit, "measure_preset", lambda folder, loop_filter, base, cost: source)
    data, _ = fit.fit_corner(tmp_path, "* header", temperatures=temperatures)
    return data, seen


def test_fit_corner_runs_the_ring_at_the_given_temperatures(monkeypatch, tmp_path):
    data, seen = fit_corner_with_stubs(monkeypatch, tmp_path, 85.0, (85.0,))
    assert seen == {"ring": (85.0, (85.0,)), "divider band": 5}
    assert data["ring"]["temperatures"] == [85.0]
    assert model.Parameters.from_dict(data).ring.search(1e9, 85.0) == 5


@pytest.mark.parametrize("corner_temperature, band", [(-40.0, 2), (85.0, 5)])
def test_fit_corner_picks_the_divider_band_at_the_corner_temperature(monkeypatch, tmp_path, corner_temperature, band):
    data, seen = fit_corner_with_stubs(monkeypatch, tmp_path, corner_temperature, (85.0, -40.0))
    assert seen == {"ring": (corner_temperature, (-40.0, 85.0)), "divider band": band}
