"""Known answers for the measurements that the loop, pump and strike benches make on top of tilepll.measure."""

import numpy
import pytest

from tilepll import cputime, decks, loop, measure, pump, sim, strike


def clock_edges(start, period, count):
    return start + period * numpy.arange(count)


# output edges per reference period

def test_counts_per_period_whole_periods():
    ref = clock_edges(10e-9, 20e-9, 11)
    out = clock_edges(10e-9 + 150e-12, 1e-9, 260)
    assert loop.counts_per_period(out, ref).tolist() == [20] * 10


def test_counts_per_period_sees_a_missing_and_an_extra_pulse():
    ref = clock_edges(10e-9, 20e-9, 11)
    out = clock_edges(10e-9, 1e-9, 260)
    missing = numpy.delete(out, 25)
    assert loop.counts_per_period(missing, ref).tolist() == [20, 19] + [20] * 8
    extra = numpy.sort(numpy.append(out, 55.3e-9))
    assert loop.counts_per_period(extra, ref).tolist() == [20, 20, 21] + [20] * 7


def test_counts_per_period_ignores_a_wobble_under_half_an_output_period():
    ref = clock_edges(10e-9, 20e-9, 11)
    out = clock_edges(10e-9, 1e-9, 260)
    out = out + 0.45e-9 * numpy.sin(2 * numpy.pi * (out - 10e-9) / 150e-9)
    assert loop.counts_per_period(out, ref).tolist() == [20] * 10


# lock voltage

def test_lock_voltage_interpolates_a_rising_curve():
    assert loop.lock_voltage([0.6, 0.9, 1.2], [0.8e9, 0.9e9, 1.2e9]) == pytest.approx(0.9 + 0.3 / 3)


@pytest.mark.parametrize("frequencies", [[1.2e9, 0.9e9, 0.8e9], [0.8e9, 0.8e9, 1.2e9]])
def test_lock_voltage_refuses_a_curve_that_does_not_rise(frequencies):
    with pytest.raises(measure.MeasurementError):
        loop.lock_voltage([0.6, 0.9, 1.2], frequencies)


def test_lock_voltage_refuses_a_target_outside_the_band():
    with pytest.raises(measure.MeasurementError):
        loop.lock_voltage([0.6, 0.9, 1.2], [0.5e9, 0.6e9, 0.7e9])


# settling run verdict

def settled_waveforms(errors_of_time, stop=6e-6, slip_at=None):
    """Reference and feedback square waves with the feedback delayed by errors_of_time(t)."""
    time = numpy.arange(0, stop, 25e-12)
    ref = numpy.where((time % 20e-9) < 10e-9, 1.8, 0.0)
    shift = errors_of_time(time)
    if slip_at is not None:
        shift = shift + numpy.where(time > slip_at, 20e-9, 0.0)
    fb = numpy.where(((time - shift) % 20e-9) < 10e-9, 1.8, 0.0)
    dphi = numpy.zeros_like(time) - 1e9 * shift
    return {"time": time, "v(ref_clk)": ref, "v(fb_clk)": fb, "v(dphi)": dphi}


def test_settling_verdict_locks_on_a_decaying_error(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    data = settled_waveforms(lambda t: 3e-9 * numpy.exp(-t / 0.4e-6))
    verdict = loop.judge_settling(data, 100e-9, 6e-6, 1.0)
    assert verdict.locked, verdict.reasons
    assert 1.5e-6 < verdict.lock_time < 3.5e-6


def test_settling_verdict_fails_a_slow_drift(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    data = settled_waveforms(lambda t: 3e-9 * numpy.exp(-t / 3e-6))
    verdict = loop.judge_settling(data, 100e-9, 6e-6, 1.0)
    assert not verdict.locked
    assert any("peak to peak" in reason for reason in verdict.reasons)


# strike charge and band choice

def test_strike_pulse_carries_500_fc():
    times, current = strike.pulse_points(1e-9)
    assert numpy.trapezoid(current, times) == pytest.approx(500e-15, rel=0.01)
    assert times[numpy.argmax(current)] - 1e-9 < 50e-12


def test_paired_strike_measure_finds_a_bump_and_its_sign():
    clean = clock_edges(0.0, 1e-9, 400)
    bump = 0.5 / (2 * numpy.pi) * 1e-9 * numpy.exp(-((clean - 150e-9) / 30e-9) ** 2)
    pulses, peak = strike.paired(clean - bump, clean, 100e-9)
    assert pulses == 0
    assert peak == pytest.approx(-0.5, rel=0.01)
    pulses, peak = strike.paired(clean + bump, clean, 100e-9)
    assert peak == pytest.approx(0.5, rel=0.01)


def test_paired_strike_measure_counts_a_lost_pulse():
    clean = clock_edges(0.0, 1e-9, 400)
    lag = numpy.clip((clean - 150e-9) / 40e-9, 0, 1) * 1e-9
    pulses, peak = strike.paired(clean + lag, clean, 100e-9)
    assert pulses == 1
    assert peak == pytest.approx(2 * numpy.pi, rel=0.01)


def test_paired_strike_measure_refuses_empty_runs():
    with pytest.raises(measure.MeasurementError):
        strike.paired([], clock_edges(0.0, 1e-9, 10), 5e-9)


def test_strike_source_polarity():
    assert strike.source("nmos", 0).split()[1:3] == [f"xpll.{strike.PD_NODE}", "0"]
    assert strike.source("pmos", 0).split()[1:3] == ["vdd", f"xpll.{strike.PD_NODE}"]


def tuning_of(rows):
    tuning = decks.Tuning()
    for band, low, high in rows:
        tuning.frequencies[band, 0.6] = low
        tuning.frequencies[band, 1.2] = high
    return tuning


@pytest.mark.parametrize("order", [1, -1])
def test_band_near_edge_picks_the_tightest_band_in_either_order(order):
    rows = [(band, 1.4e9 - 0.1e9 * band, 2.2e9 - 0.15e9 * band) for band in range(16)][::order]
    tuning = tuning_of(rows)
    # upper: slowest band whose f(2VDD/3) still reaches 1 GHz: 2.2 - 0.15 b >= 1.0 gives b = 8
    assert strike.band_near_edge(tuning, "upper", 0.6, 1.2) == 8
    # lower: fastest band whose f(VDD/3) is at most 1 GHz: 1.4 - 0.1 b <= 1.0 gives b = 4
    assert strike.band_near_edge(tuning, "lower", 0.6, 1.2) == 4


# pump charge per cycle

def test_net_charge_weights_the_two_capacitors():
    time = numpy.linspace(0, 100e-9, 1001)
    data = {"time": time, "v(vctrl)": 0.9 + 1e6 * time, f"v({loop.C1_NODE})": 0.9 + 2e5 * time}
    charge = pump.net_charge(data, 20e-9, 80e-9)
    expected = (160e-12 * 2e5 * 60e-9 + 8e-12 * 1e6 * 60e-9) / 3
    assert charge == pytest.approx(expected, rel=1e-9)


# runner and CPU totals

def test_values_skip_failed_measures_and_byte_counts():
    log = "f_low = 1.5e9 at=2n\nwidth = failed\nstack = 0 bytes.\nmeasure width failed!\ngain = -3\n"
    assert sim.values(log) == {"f_low": 1.5e9, "gain": -3.0}


def test_cpu_totals_add_every_point(tmp_path):
    for corner, seconds in (("tt", 30.0), ("ss", 12.5)):
        folder = tmp_path / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"locked = 1\ncpu_s = {seconds}\n")
    assert cputime.totals(tmp_path) == {"loop": (2, 42.5)}


def test_cpu_totals_of_an_empty_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cputime", str(tmp_path)])
    with pytest.raises(SystemExit, match="no bench logs"):
        cputime.main()


def test_cpu_seconds_reads_the_process_time():
    assert sim.cpu_seconds("Total analysis time (seconds) = 3\nngspice process CPU seconds: 12.500\n") == 12.5
    with pytest.raises(sim.SimulationError):
        sim.cpu_seconds("Total analysis time (seconds) = 3\n")


def test_static_offset_zero_of_a_rising_charge():
    delays = (-100e-12, 0.0, 100e-12)
    assert pump._zero(delays, [-30e-15, -10e-15, 10e-15]) == pytest.approx(50e-12)


def test_static_offset_refuses_a_falling_charge():
    with pytest.raises(measure.MeasurementError):
        pump._zero((-100e-12, 0.0, 100e-12), [10e-15, -10e-15, -30e-15])
