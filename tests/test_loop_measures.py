"""Known answers for the measurements that the loop and pump benches make on top of tilepll.measure."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from tilepll import cputime, decks, loop, measure, pump, sim, waveform

ROOT = Path(__file__).resolve().parent.parent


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

def trapezoids(time, rises, high=10e-9, edge=40e-12):
    """A clock whose half-VDD crossings fall exactly on the given rises, sampled on time."""
    rises = numpy.asarray(rises)
    corners = numpy.sort(numpy.concatenate([rises - edge / 2, rises + edge / 2, rises + high - edge / 2,
                                            rises + high + edge / 2]))
    return numpy.interp(time, corners, numpy.tile([0.0, 1.8, 1.8, 0.0], rises.size), left=0.0, right=0.0)


def settling_data(error, stop=6e-6):
    """Reference edges every 20 ns and feedback edges late by error(t), with the behavioural oscillator's
    phase offset late by the same error, as the settling run writes them."""
    ref = clock_edges(10e-9, 20e-9, int(stop / 20e-9) - 1)
    fb = ref + error(ref)
    fb = fb[fb + 10.1e-9 < stop]
    time = numpy.union1d(numpy.arange(0.0, stop, 100e-12),
                         numpy.concatenate([ref + shift for shift in (-20e-12, 20e-12, 9.98e-9, 10.02e-9)] +
                                           [fb + shift for shift in (-20e-12, 20e-12, 9.98e-9, 10.02e-9)]))
    time = time[(time >= 0) & (time <= stop)]
    return {"time": time, "v(ref_clk)": trapezoids(time, ref), "v(fb_clk)": trapezoids(time, fb),
            "v(dphi)": -1e9 * error(time)}


def decaying(tau):
    return lambda t: 3e-9 * numpy.exp(-t / tau)


@pytest.mark.parametrize("tau", [0.3e-6, 0.4e-6])
def test_settling_lock_time_of_a_decaying_error(monkeypatch, tau):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    verdict = loop.judge_settling(settling_data(decaying(tau)), 100e-9, 6e-6, 1.0)
    assert verdict.locked, verdict.reasons
    # 3 ns exp(-t/tau) falls to 50 ps at tau ln 60; the next reference edge is at most 20 ns later
    assert verdict.lock_time == pytest.approx(tau * numpy.log(60) - 100e-9 + 10e-9, abs=10e-9)


def test_settling_lock_time_of_a_loop_settled_at_release(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    verdict = loop.judge_settling(settling_data(lambda t: 30e-12 + 0 * t), 100e-9, 6e-6, 1.0)
    assert verdict.locked, verdict.reasons
    assert verdict.lock_time == pytest.approx(10e-9, abs=1e-12)


def test_settling_slow_drift_is_not_locked_and_has_no_lock_time(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    verdict = loop.judge_settling(settling_data(decaying(3e-6)), 100e-9, 6e-6, 1.0)
    assert not verdict.locked
    assert any("peak to peak" in reason for reason in verdict.reasons)
    assert verdict.lock_time is None


def test_settling_slip_after_the_error_fell_below_1_ns(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)

    def slipping(t):
        return decaying(0.3e-6)(t) + 20e-9 * numpy.clip((t - 2.5e-6) / 0.4e-6, 0, 1)

    verdict = loop.judge_settling(settling_data(slipping), 100e-9, 6e-6, 1.0)
    assert not verdict.locked
    assert verdict.reasons == ["1 slips after the error first fell below 1 ns"]
    assert verdict.lock_time is None


@pytest.mark.parametrize("change, counts", [("missing", "[19, 20]"), ("extra", "[20, 21]")])
def test_settling_missing_or_extra_output_edge_in_the_last_microsecond(monkeypatch, change, counts):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    data = settling_data(decaying(0.3e-6))
    out = loop.behavioural_edges(data)
    index = numpy.searchsorted(out, 5.5e-6)
    out = numpy.delete(out, index) if change == "missing" else numpy.insert(out, index, out[index] - 0.4e-9)
    verdict = loop.judge_settling(data, 100e-9, 6e-6, 1.0, out_edges=out)
    assert not verdict.locked
    assert verdict.reasons == [f"output edges per reference period over the last 1 us: {counts}"]
    assert verdict.lock_time is None


def test_settling_error_that_never_falls_below_1_ns(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    verdict = loop.judge_settling(settling_data(lambda t: 2e-9 + 0 * t), 100e-9, 6e-6, 1.0)
    assert not verdict.locked
    assert verdict.reasons == ["the phase error never fell below 1 ns"]
    assert verdict.lock_time is None


def test_full_lock_prints_no_lock_time_when_not_locked(monkeypatch, capsys):
    bench = load_bench("full_lock")
    data = settling_data(decaying(3e-6))
    unlocked = loop.Settling(False, None, ["feedback offset moves"], data, 1.0, 1.0, numpy.zeros(3),
                             numpy.array([4.0e-6, 4.2e-6, 4.4e-6]))
    monkeypatch.setattr(bench.loop, "search_band", lambda folder: loop.Search(band=5))
    monkeypatch.setattr(bench.loop, "tuning_curve", lambda folder, band: FakeCurve())
    monkeypatch.setattr(bench.loop, "settling_run", lambda *args, **options: unlocked)
    monkeypatch.setattr(bench.loop, "judge_settling", lambda *args, **options: unlocked)
    monkeypatch.setattr(bench.loop, "rising", lambda data, node: numpy.zeros(3))
    monkeypatch.setattr(bench.sim, "run", lambda *args, **options: ("", {}))
    monkeypatch.setattr(bench.sim, "cpu_seconds", lambda log: 1.0)
    monkeypatch.setattr(bench.waveform, "read_wrdata", lambda path: data)
    monkeypatch.setattr(bench, "plot", lambda *args: None)
    monkeypatch.setattr("sys.argv", ["full_lock", "--folder", "unused"])
    bench.main()
    printed = capsys.readouterr().out
    assert "locked = 0" in printed
    assert "lock_time_us" not in printed


class FakeCurve:
    def curve(self, band):
        return numpy.array([0.6, 1.2]), numpy.array([0.8e9, 1.2e9])


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ten transistor cycles started in lock

ALIGNED = 30e-9
SETTLED = 120e-12


def cycles_run(errors, vctrl_slope, drop=None):
    """Eleven reference edges, feedback edges late by the settled offset plus errors[k], 20 output edges
    a period from each feedback edge, and vctrl ramping at vctrl_slope V/s."""
    ref = clock_edges(ALIGNED - SETTLED - 300e-12, 20e-9, len(errors))
    fb = ref + SETTLED + numpy.asarray(errors)
    out = (fb[:, None] + 1e-9 * numpy.arange(20)[None, :]).ravel()
    if drop is not None:
        out = numpy.delete(out, drop)
    stop = ref[-1] + 20e-9
    shifts = (-20e-12, 20e-12, 0.48e-9, 0.52e-9)
    time = numpy.union1d(numpy.arange(0.0, stop, 50e-12),
                         numpy.concatenate([edges + shift for edges in (ref, fb, out) for shift in shifts]))
    time = time[(time >= 0) & (time <= stop)]
    data = {"time": time, "v(ref_clk)": trapezoids(time, ref), "v(fb_clk)": trapezoids(time, fb),
            "v(clk_out)": trapezoids(time, out, high=0.5e-9), "v(vctrl)": 0.9 + vctrl_slope * time}
    return loop.Run(data, 1.0, stop * 1e9)


TURNING = 1e-12 * (300 + 20 * numpy.arange(11) - 4 * numpy.arange(11) ** 2)
STRAIGHT = 1e-12 * (300 + 20 * numpy.arange(11))


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycles_pass_a_correction_of_either_sign(monkeypatch, sign):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    reasons, ref_edges = loop.check_cycles(cycles_run(sign * TURNING, sign * 1e5), ALIGNED, SETTLED)
    assert reasons == []
    assert len(ref_edges) == 11


# pulled in at once and slowing past the offset by the tenth cycle (the ss run of the loop bench)
CROSSING = 1e-12 * numpy.array([191.8, 173.6, 146.0, 115.2, 84.5, 58.0, 33.3, 12.7, -3.8, -18.0, -30.6])
# a pull that overshoots past its own start
OVERSHOOT = 1e-12 * numpy.array([191.8, 150.0, 90.0, 20.0, -50.0, -110.0, -160.0, -190.0, -205.0, -210.0, -212.0])
# the same pull, stopped short of the offset
SHORT = 1e-12 * numpy.array([191.8, 173.6, 146.0, 125.2, 110.5, 100.0, 93.3, 88.7, 85.8, 84.0, 83.6])


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycles_pass_an_error_that_reaches_the_offset(monkeypatch, sign):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    reasons, _ = loop.check_cycles(cycles_run(sign * CROSSING, sign * 1e5), ALIGNED, SETTLED)
    assert reasons == []
    reasons, _ = loop.check_cycles(cycles_run(sign * SHORT, sign * 1e5), ALIGNED, SETTLED)
    assert reasons == ["the phase error's step per cycle did not turn toward the settled offset"]
    reasons, _ = loop.check_cycles(cycles_run(sign * CROSSING, -sign * 1e5), ALIGNED, SETTLED)
    assert reasons == ["vctrl moved against the phase error"]
    # past the offset and further from it at the end than at the start
    reasons, _ = loop.check_cycles(cycles_run(sign * OVERSHOOT, sign * 1e5), ALIGNED, SETTLED)
    assert reasons == ["the phase error's step per cycle did not turn toward the settled offset"]


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycles_fail_vctrl_moving_against_the_error(monkeypatch, sign):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    reasons, _ = loop.check_cycles(cycles_run(sign * TURNING, -sign * 1e5), ALIGNED, SETTLED)
    assert reasons == ["vctrl moved against the phase error"]


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycles_fail_an_error_that_does_not_turn(monkeypatch, sign):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    reasons, _ = loop.check_cycles(cycles_run(sign * STRAIGHT, sign * 1e5), ALIGNED, SETTLED)
    assert reasons == ["the phase error's step per cycle did not turn toward the settled offset"]


def test_ten_cycles_fail_a_missing_output_edge(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    reasons, _ = loop.check_cycles(cycles_run(TURNING, 1e5, drop=105), ALIGNED, SETTLED)
    assert reasons == ["output edges per reference period [20, 20, 20, 20, 20, 19, 20, 20, 20, 20]"]


@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycles_end_before_a_later_step(monkeypatch, sign):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    # four more cycles whose error runs away, as a reference step would make it
    errors = numpy.concatenate([sign * TURNING, sign * 1e-12 * (100 + 60 * numpy.arange(1, 5))])
    run = cycles_run(errors, sign * 1e5)
    reasons, _ = loop.check_cycles(run, ALIGNED, SETTLED)
    assert reasons == ["the phase error's step per cycle did not turn toward the settled offset"]
    until = ALIGNED - SETTLED - 300e-12 + 10.5 * 20e-9
    reasons, ref_edges = loop.check_cycles(run, ALIGNED, SETTLED, until=until)
    assert reasons == []
    assert len(ref_edges) == 11
    assert ref_edges[-1] < until < ref_edges[-1] + 20e-9


def test_ten_cycles_refuse_too_few_cycles_before_the_step(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    with pytest.raises(measure.MeasurementError, match="3 reference edges"):
        loop.check_cycles(cycles_run(TURNING, 1e5), ALIGNED, SETTLED, until=ALIGNED + 2.5 * 20e-9)


def test_ten_cycles_refuse_a_run_without_vctrl_or_without_cycles(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    run = cycles_run(TURNING, 1e5)
    del run.data["v(vctrl)"]
    with pytest.raises(measure.MeasurementError, match="vctrl"):
        loop.check_cycles(run, ALIGNED, SETTLED)
    with pytest.raises(measure.MeasurementError, match="reference edges"):
        loop.check_cycles(cycles_run(TURNING[:3], 1e5), ALIGNED, SETTLED)
    with pytest.raises(measure.MeasurementError, match="no phase error"):
        loop.check_cycles(cycles_run(numpy.zeros(11), 1e5), ALIGNED, SETTLED)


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


@pytest.mark.parametrize("text", ["locked = 1\n", "cpu_s = many\n", "cpu_s = nan\n", "cpu_s = -3\n", "cpu_s =\n",
                                  "cpu_s = 10\ncpu_s = 20\n"])
def test_cpu_log_without_one_figure_fails(tmp_path, monkeypatch, text):
    folder = tmp_path / "spec" / "strike" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(cputime.CpuLogError):
        cputime.totals(tmp_path)
    monkeypatch.setattr("sys.argv", ["cputime", str(tmp_path)])
    with pytest.raises(SystemExit, match="cpu_s"):
        cputime.main()


def test_cpu_figure_with_its_run_named(tmp_path):
    folder = tmp_path / "spec" / "loop" / "ff"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_s = 75.5   from the ten-cycle run\n")
    assert cputime.totals(tmp_path) == {"loop": (1, 75.5)}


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
    assert pump._zero(delays, [-30e-15, -10e-15, 10e-15]) == pytest.approx(50e-12, abs=1e-15)


def test_static_offset_refuses_a_falling_charge():
    with pytest.raises(measure.MeasurementError):
        pump._zero((-100e-12, 0.0, 100e-12), [10e-15, -10e-15, -30e-15])


# oscillator runs

def ring_file(path, hertz, stop, dies_at=None):
    time = numpy.arange(0.0, stop + 1e-15, 5e-12)
    value = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * hertz * time)
    if dies_at is not None:
        value = numpy.where(time < dies_at, value, 0.0)
    rows = "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value))
    path.write_text("time v(ring_out)\n" + rows)


def fake_oscillator_runs(monkeypatch, hertz, dies_at=None):
    """sim.run for run_tuning: every point of the deck writes a ring at hertz, stopped at dies_at."""
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)

    def run(deck, folder, name, head=None):
        stops = [float(value) * 1e-9 for value in re.findall(r"^tran 2p ([\d.]+)n", deck, re.M)]
        for index, stop in enumerate(stops):
            ring_file(Path(folder) / f"{name}_{index}.txt", hertz, stop, dies_at)
        return "ngspice process CPU seconds: 2.0\n", {}

    monkeypatch.setattr(decks.sim, "run", run)


def test_tuning_reads_a_running_ring(monkeypatch, tmp_path):
    fake_oscillator_runs(monkeypatch, 1.25e9)
    tuning = decks.run_tuning(tmp_path, [(0, 0.9), (4, 1.2)])
    assert tuning.frequencies[0, 0.9] == pytest.approx(1.25e9, rel=1e-4)
    assert tuning.frequencies[4, 1.2] == pytest.approx(1.25e9, rel=1e-4)
    assert tuning.analysis_seconds == 2.0


def test_tuning_refuses_a_ring_that_stops_before_the_end(monkeypatch, tmp_path):
    fake_oscillator_runs(monkeypatch, 1.25e9, dies_at=6e-9)
    with pytest.raises(measure.MeasurementError, match="stops"):
        decks.run_tuning(tmp_path, [(0, 0.9)])



def test_own_seconds_counts_a_child_simulation():
    before = cputime.own_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert cputime.own_seconds() > before
