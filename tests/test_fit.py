"""Known answers for the fits that turn block runs into model parameters."""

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
