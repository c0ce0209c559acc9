"""Known answers for the co-simulated settling run: logic levels read from bridge outputs, the
controller's verdict, the divider's start phase and the held oscillator phase, the deck's drivers, the
check that ends the run, and the wrapper in ngspice."""

import math
import subprocess

import numpy
import pytest

from tilepll import cosim, decks, loop, measure, waveform

VDD = 1.8


@pytest.fixture(autouse=True)
def fixed_supply(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: VDD)


def logic_wave(time, rises, falls, start_high=False, ramp=100e-12):
    """A bridge output with linear ramps that start at the given instants."""
    value = numpy.full_like(time, VDD if start_high else 0.0)
    for edge in sorted([(t, 1) for t in rises] + [(t, -1) for t in falls]):
        ramp_part = numpy.clip((time - edge[0]) / ramp, 0, 1)
        value = numpy.where(time >= edge[0], VDD * ramp_part if edge[1] > 0 else VDD * (1 - ramp_part), value)
    return value


TIME = numpy.arange(0, 100e-9, 10e-12)


# logic levels

def test_trace_finds_edges_at_half_supply():
    trace = cosim.logic_trace(TIME, logic_wave(TIME, [10e-9, 50e-9], [30e-9]), VDD)
    assert trace.rises == pytest.approx([10.05e-9, 50.05e-9], abs=1e-12)
    assert trace.falls == pytest.approx([30.05e-9], abs=1e-12)
    assert trace.final == 1


def test_trace_keeps_rising_and_falling_apart():
    trace = cosim.logic_trace(TIME, logic_wave(TIME, [30e-9], [10e-9, 50e-9], start_high=True), VDD)
    assert trace.rises == pytest.approx([30.05e-9], abs=1e-12)
    assert trace.falls == pytest.approx([10.05e-9, 50.05e-9], abs=1e-12)
    assert trace.final == 0


def test_trace_ignores_what_comes_before_the_start():
    trace = cosim.logic_trace(TIME, logic_wave(TIME, [10e-9, 50e-9], [30e-9]), VDD, start=20e-9)
    assert trace.rises == pytest.approx([50.05e-9], abs=1e-12)


def test_trace_refuses_a_level_between_the_rails():
    value = logic_wave(TIME, [10e-9], [])
    value[(TIME > 40e-9) & (TIME < 45e-9)] = 0.9
    with pytest.raises(measure.MeasurementError, match="between levels"):
        cosim.logic_trace(TIME, value, VDD)


def test_trace_refuses_an_end_between_levels():
    value = logic_wave(TIME, [10e-9], [])
    value[-1] = 1.0
    with pytest.raises(measure.MeasurementError, match="ends at"):
        cosim.logic_trace(TIME, value, VDD)


@pytest.mark.parametrize("bad", [math.nan, 5.0, -1.0])
def test_trace_refuses_a_garbled_sample(bad):
    value = logic_wave(TIME, [10e-9], [])
    value[500] = bad
    with pytest.raises(measure.MeasurementError):
        cosim.logic_trace(TIME, value, VDD)


def test_trace_refuses_unequal_lengths_and_an_empty_wave():
    with pytest.raises(measure.MeasurementError):
        cosim.logic_trace(TIME, TIME[:-1] * 0, VDD)
    with pytest.raises(measure.MeasurementError):
        cosim.logic_trace(TIME, TIME * 0, VDD, start=1.0)


def test_missing_column_fails():
    with pytest.raises(measure.MeasurementError, match="locked"):
        cosim.column({"time": TIME, "v(lock_lost)": TIME * 0}, "locked")


def test_cut_waveform_file_fails(tmp_path):
    path = tmp_path / "cosim.txt"
    path.write_text("time v(locked)\n0 0\n1e-9 1.8\n2e-9 1.")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path)


def test_code_reads_the_first_bit_as_the_most_significant():
    data = {"time": TIME}
    for node, level in zip(cosim.BAND_BITS, (1, 0, 1, 1)):
        data[f"v({node})"] = numpy.full_like(TIME, VDD * level)
    assert cosim.final_code(data, cosim.BAND_BITS, VDD) == 11
    assert cosim.final_code(data, cosim.BAND_BITS[::-1], VDD) == 13


# controller verdict

RELEASE = 1.045e-6
STOP = 6e-6


def square(steps, first):
    """A 50 MHz square wave on a 250 ps grid, high from sample first on."""
    return numpy.where(((steps - first) % 80 < 40) & (steps >= first), VDD, 0.0)


def controller_data(band=2, count=10, locked_at=3.0e-6, locked_falls=(), flag=None, lag=5e-9, step=250e-12):
    steps = numpy.arange(round(STOP / step))
    time = steps * step
    data = {"time": time}
    data["v(ref_clk)"] = square(steps, 20)
    data["v(fb_clk)"] = square(steps, 20 + round(lag / step))
    data["v(detect)"] = logic_wave(time, [RELEASE], [], ramp=step)
    data["v(locked)"] = logic_wave(time, [locked_at] if locked_at else [], list(locked_falls), ramp=step)
    for name in ("lock_lost", "cal_fail", "xloop.vc_low", "xloop.vc_high"):
        data[f"v({name})"] = numpy.zeros_like(time)
    if flag:
        data[f"v({flag})"] = logic_wave(time, [4e-6], [4.5e-6], ramp=step)
    for bits, code in ((cosim.BAND_BITS, band), (cosim.COUNT_BITS, count)):
        for index, node in enumerate(bits):
            data[f"v({node})"] = numpy.full_like(time, VDD * ((code >> (len(bits) - 1 - index)) & 1))
    return data


def test_controller_verdict_on_a_clean_lock():
    data = controller_data()
    verdict = cosim.judge_controller(data, 2, 10, cosim.release_time(data, VDD), VDD)
    assert verdict.locked, verdict.reasons
    assert verdict.release == pytest.approx(RELEASE + 125e-12, abs=1e-12)
    assert verdict.locked_rise == pytest.approx(3.0e-6 - RELEASE, abs=1e-12)
    assert verdict.start_error == pytest.approx(5e-9, abs=1e-12)
    assert (verdict.band, verdict.count) == (2, 10)


def test_controller_verdict_gives_the_sign_of_the_start_error():
    data = controller_data(lag=-4e-9)
    verdict = cosim.judge_controller(data, 2, 10, RELEASE, VDD)
    assert verdict.start_error == pytest.approx(-4e-9, abs=1e-12)


@pytest.mark.parametrize("change, words", [
    (dict(locked_at=None), "never rose"),
    (dict(locked_falls=(5e-6,)), "fell"),
    (dict(flag="lock_lost"), "lock_lost"),
    (dict(flag="cal_fail"), "cal_fail"),
    (dict(band=3), "band 3"),
    (dict(count=5), "M = 5"),
    (dict(locked_at=0.5e-6), "before the detector"),
])
def test_controller_verdict_fails(change, words):
    verdict = cosim.judge_controller(controller_data(**change), 2, 10, RELEASE, VDD)
    assert not verdict.locked
    assert any(words in reason for reason in verdict.reasons), verdict.reasons


def test_locked_that_never_rose_has_no_rise_time():
    verdict = cosim.judge_controller(controller_data(locked_at=None), 2, 10, RELEASE, VDD)
    assert math.isnan(verdict.locked_rise)


def test_release_must_be_one_rising_edge():
    data = controller_data()
    time = data["time"]
    data["v(detect)"] = logic_wave(time, [RELEASE, 2e-6], [1.5e-6], ramp=250e-12)
    with pytest.raises(measure.MeasurementError, match="detect"):
        cosim.release_time(data, VDD)
    data["v(detect)"] = numpy.zeros_like(time)
    with pytest.raises(measure.MeasurementError, match="detect"):
        cosim.release_time(data, VDD)


# divider start phase

@pytest.mark.parametrize("phase_error", [5e-9, -3e-9])
@pytest.mark.parametrize("drift", [0.0, 7.3, -41.6])
def test_start_phase_puts_the_feedback_behind_by_the_error(phase_error, drift):
    delay = 250e-12
    reference = loop.PERIOD / 4 + 52 * loop.PERIOD + 83e-12
    phase0 = cosim.start_phase(delay, phase_error, drift, reference)
    assert 0 <= phase0 < 1
    # the divider's rising edges: REFERENCE_HZ (t - delay) + drift / RATIO + phase0 is a whole number
    edges = (numpy.arange(-200, 200) - phase0 - drift / loop.RATIO) / decks.REFERENCE_HZ + delay
    nearest = edges[numpy.argmin(numpy.abs(edges - reference))]
    assert nearest - reference == pytest.approx(phase_error, abs=1e-13)


# the deck

CURVE = (numpy.array([0.6, 0.9, 1.2]), numpy.array([0.8e9, 1.0e9, 1.25e9]))


def test_deck_keeps_the_settling_run_circuit():
    deck = cosim.cosim_deck(CURVE, 250e-12, 2e-6, 0.1, "cosim").split("\n")
    plain = loop.settling_deck(CURVE, 250e-12, 200e-9, 2e-6, 0.1, hold="phase_start").split("\n")
    for line in plain:
        if line.split()[:1] and line.split()[0] in cosim.OSCILLATOR:
            assert line in deck


def held_phase_run(folder, hold_at):
    """The oscillator's lines alone, with vctrl at 1.2 V (1.25 GHz on CURVE) and the hold node rising
    at hold_at. Returns the waveform."""
    lines = [line for line in loop.settling_deck(CURVE, 250e-12, 0.0, 1e-6, 0.1, hold="detect").split("\n")
             if line.split()[:1] and line.split()[0] in ("cphase", "bphase")]
    deck = "\n".join([
        "* held phase",
        f".param vdd={VDD}",
        "vctrl vctrl 0 1.2",
        f"vdetect detect 0 pwl(0 0 {hold_at:.6e} 0 {hold_at + 100e-12:.6e} {VDD})",
        *lines,
        ".ic v(dphi)=0",
        ".tran 1n 300n 0 1n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata held.txt v(dphi)",
        ".endc",
        ".end",
    ])
    (folder / "held.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return waveform.read_wrdata(folder / "held.txt")


@pytest.mark.parametrize("hold_at", [100e-9, 200e-9])
def test_oscillator_phase_is_held_until_the_release(tmp_path, hold_at):
    data = held_phase_run(tmp_path, hold_at)
    time, phase = data["time"], data["v(dphi)"]
    assert numpy.max(numpy.abs(phase[time < hold_at])) < 1e-3
    # 0.25 GHz above the ideal clock from the release on
    assert phase[-1] == pytest.approx(0.25e9 * (300e-9 - hold_at - 50e-12), rel=2e-3)


@pytest.mark.parametrize("release", [45.3e-9, 52.0e-9])
def test_phase_starts_at_the_first_reference_edge_after_the_release(tmp_path, release):
    deck = "\n".join([
        "* phase start",
        f"vref ref_clk 0 pulse(0 {VDD} 5n 50p 50p 9.95n 20n)",
        f"vdetect detect 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {VDD})",
        "asense [ref_clk detect] [d_ref_clk d_detect] threshold",
        f".model threshold adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p",
        *cosim.start_lines(VDD),
        ".tran 10p 120n 0 100p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata start.txt v(phase_start)",
        ".endc",
        ".end",
    ])
    (tmp_path / "start.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "start.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    data = waveform.read_wrdata(tmp_path / "start.txt")
    rises = measure.crossings(data["time"], data["v(phase_start)"], VDD / 2, "rise")
    # the reference rises at 5 ns plus whole periods, so the first edge after the release is at 65 ns
    assert rises == pytest.approx([65e-9 + 25e-12 + 20e-12 + 50e-12], abs=50e-12)


def test_plain_settling_deck_has_no_hold():
    plain = loop.settling_deck(CURVE, 250e-12, 200e-9, 2e-6, 0.1)
    assert "detect) /" not in plain and "tanh(20" not in plain


def test_no_ideal_source_drives_the_loop():
    deck = cosim.cosim_deck(CURVE, 250e-12, 2e-6, 0.1, "cosim").split("\n")
    loop_nodes = set(next(line for line in deck if line.startswith("xloop ")).split()[1:-1]) - {"vdd", "0"}
    driven = set()
    for line in deck:
        words = line.replace("[", " [ ").replace("]", " ] ").split()
        if not words or words[0][0] not in "va":
            continue
        if words[0][0] == "v":
            driven |= {words[1], words[2]}
        elif "[" not in words:
            driven |= set(words[1:-1])
        else:
            outputs = line[line.rindex("[") + 1:line.rindex("]")].split()
            driven |= set(outputs)
    assert not driven & loop_nodes
    for name in cosim.CONTROLS:
        drivers = [line for line in deck if line.split()[2:3] == [name] and line.endswith(" bench_logic")]
        assert drivers == [f"xdrive_{name} {name}_src {name} vdd_bench 0 bench_logic"]


# the wrapper in ngspice

def wrapper_run(folder, band, held_high, stop=2.6e-6):
    """pll_ctrl_cosim with ideal digital stimuli: a 50 MHz reference, fb_clk 1 ns behind it, and one
    input held high. Returns the bridge outputs as a waveform."""
    cosim.compile_controller(folder, band)
    sources = []
    for node in cosim.SENSED:
        if node == "ref_clk":
            sources.append(f"v_{node} {node} 0 pulse(0 {VDD} 5n 50p 50p 9.95n 20n)")
        elif node == "fb_clk":
            sources.append(f"v_{node} {node} 0 pulse(0 {VDD} 6n 50p 50p 9.95n 20n)")
        else:
            sources.append(f"v_{node.replace('.', '_')} {node} 0 {VDD if node == held_high else 0}")
    outputs = cosim.OUTPUTS
    deck = "\n".join([
        "* pll_ctrl_cosim alone",
        *sources,
        *cosim.controller_lines(VDD),
        f"aout {cosim.vector(map(cosim.digital_name, outputs))} {cosim.vector(outputs)} edges",
        f".model edges dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=100p t_fall=100p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {stop:.4g} 0 100p",
        "wrdata outputs.txt " + " ".join(f"v({name})" for name in outputs),
        ".endc",
        ".end",
    ])
    (folder / "wrapper.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "wrapper.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return waveform.read_wrdata(folder / "outputs.txt")


def test_wrapper_writes_the_band_and_releases_after_the_preset_wait(tmp_path):
    data = wrapper_run(tmp_path, 5, None)
    release = cosim.release_time(data, VDD)
    # reset ends at 11 ns; the writes land on the third and fourth rising edges (65 and 85 ns), and the
    # 48-cycle preset wait from 85 ns ends on the edge at 1045 ns
    assert release == pytest.approx(1045.385e-9, abs=50e-12)
    preset = cosim.logic_trace(data["time"], cosim.column(data, "preset"), VDD, 50e-9)
    assert preset.falls == pytest.approx([release], abs=1e-12) and preset.final == 0
    assert cosim.final_code(data, cosim.BAND_BITS, VDD, 50e-9) == 5
    assert cosim.final_code(data, cosim.COUNT_BITS, VDD, 50e-9) == 10
    locked = cosim.logic_trace(data["time"], cosim.column(data, "locked"), VDD, 50e-9)
    assert locked.rises - release == pytest.approx([64 * 20e-9], abs=50e-12)
    for flag in ("lock_lost", "cal_fail"):
        assert cosim.logic_trace(data["time"], cosim.column(data, flag), VDD, 50e-9).rises.size == 0


def test_wrapper_reads_up_where_it_belongs(tmp_path):
    data = wrapper_run(tmp_path, 5, "up")
    assert cosim.logic_trace(data["time"], cosim.column(data, "locked"), VDD, 50e-9).rises.size == 0


def test_wrapper_with_a_comparator_stuck_releases_at_the_preset_limit_and_keeps_the_band(tmp_path):
    # preset from 85 ns waits for vctrl inside the window, which vc_low held high never shows, until its
    # 256-cycle limit; drift tracking is off under the override
    data = wrapper_run(tmp_path, 5, "xloop.vc_low", stop=6.8e-6)
    release = cosim.release_time(data, VDD)
    assert release == pytest.approx(5205.385e-9, abs=50e-12)
    locked = cosim.logic_trace(data["time"], cosim.column(data, "locked"), VDD, 50e-9)
    assert locked.rises - release == pytest.approx([64 * 20e-9], abs=50e-12)
    assert locked.falls.size == 0
    assert cosim.final_code(data, cosim.BAND_BITS, VDD, 50e-9) == 5


# the check inside the run

def settling_part(now, spread=0.0, locked_at=2.5e-6, locked_falls=(), step=250e-12):
    """The run up to now: release at RELEASE, the feedback 40 ps behind the reference, and a phase error
    that ramps by spread over the last 1 us."""
    steps = numpy.arange(round(now / step) + 1)
    time = steps * step
    ref = numpy.arange(5e-9, now, 20e-9)
    lag = 40e-12 + spread * numpy.clip((ref - (now - 1e-6)) / 1e-6, 0, 1)
    return {
        "time": time,
        "v(ref_clk)": trapezoid_clock(time, ref),
        "v(fb_clk)": trapezoid_clock(time, ref + lag),
        "v(detect)": logic_wave(time, [RELEASE], [], ramp=step),
        "v(locked)": logic_wave(time, [locked_at] if locked_at else [], list(locked_falls), ramp=step),
    }


def trapezoid_clock(time, rises, high=10e-9, edge=1e-9):
    value = numpy.zeros_like(time)
    for rise in rises:
        value = numpy.maximum(value, VDD * numpy.clip(numpy.minimum((time - rise) / edge + 0.5,
                                                                    (rise + high - time) / edge + 0.5), 0, 1))
    return value


def test_check_ends_a_settled_run():
    assert cosim.settled_so_far(settling_part(3.6e-6, spread=5e-12), VDD)


@pytest.mark.parametrize("spread, settled", [(15e-12, True), (20e-12, True), (35e-12, False), (-35e-12, False),
                                             (50e-12, False)])
def test_check_holds_the_spread_under_half_the_judges(spread, settled):
    assert cosim.settled_so_far(settling_part(3.6e-6, spread=spread), VDD) is settled


@pytest.mark.parametrize("change", [dict(locked_at=None), dict(locked_falls=(3.0e-6,))])
def test_check_goes_on_until_locked_is_high(change):
    assert not cosim.settled_so_far(settling_part(3.6e-6, **change), VDD)


def test_check_goes_on_for_1_us_after_the_release():
    assert not cosim.settled_so_far(settling_part(RELEASE + 0.9e-6, locked_at=1.5e-6), VDD)
    assert cosim.settled_so_far(settling_part(RELEASE + 1.1e-6, locked_at=1.5e-6), VDD)


def test_check_refuses_a_garbled_waveform():
    data = settling_part(3.6e-6)
    del data["v(locked)"]
    with pytest.raises(measure.MeasurementError, match="locked"):
        cosim.settled_so_far(data, VDD)
    data = settling_part(3.6e-6)
    data["v(fb_clk)"][100] = numpy.nan
    with pytest.raises(measure.MeasurementError, match="fb_clk"):
        cosim.settled_so_far(data, VDD)
    data = settling_part(3.6e-6)
    data["v(ref_clk)"] = data["v(ref_clk)"][:-5]
    with pytest.raises(measure.MeasurementError, match="ref_clk"):
        cosim.settled_so_far(data, VDD)


def write_part(path, data):
    names = list(data)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{data[name][index]:.9e}" for name in names)
                                                      for index in range(len(data["time"]))) + "\n")


def verdict_of(path):
    text = path.read_text()
    return int(text.split("Values:")[1].split()[1])


@pytest.mark.parametrize("spread, action", [(5e-12, 1), (40e-12, 0)])
def test_check_run_writes_its_verdict(tmp_path, spread, action):
    write_part(tmp_path / "part.txt", settling_part(3.6e-6, spread=spread, step=500e-12))
    cosim.check_run(tmp_path / "part.txt", tmp_path / "verdict.raw", tmp_path / "problem.txt", VDD)
    assert verdict_of(tmp_path / "verdict.raw") == action
    assert not (tmp_path / "problem.txt").exists()


@pytest.mark.parametrize("text", ["", "time v(ref_clk)\n0 0\n1e-9 garbled\n"])
def test_check_run_ends_and_reports_a_run_it_cannot_read(tmp_path, text):
    (tmp_path / "part.txt").write_text(text)
    cosim.check_run(tmp_path / "part.txt", tmp_path / "verdict.raw", tmp_path / "problem.txt", VDD)
    assert verdict_of(tmp_path / "verdict.raw") == 1
    assert (tmp_path / "problem.txt").read_text().strip()


def test_checks_stop_short_of_the_end():
    lines = cosim.check_commands(VDD, first=2.4e-6, interval=0.2e-6, last=6.1e-6)
    assert lines[0] == "let next = 2.400000e-06"
    assert "while checks <= 19" in lines
    # 2.4 us plus 18 steps of 0.2 us is 6.0 us, short of the end at 6.1 us
    lines = cosim.check_commands(VDD, first=2.4e-6, interval=0.2e-6, last=6.0e-6)
    assert "while checks <= 18" in lines


def checked_run(folder, locked_at):
    """The check commands around ideal sources: the release at 0.1 us, the feedback 40 ps behind the
    reference, and locked rising at locked_at (never when None). Returns the waveform and the log."""
    locked = f"pwl(0 0 {locked_at:.6e} 0 {locked_at + 100e-12:.6e} {VDD})" if locked_at else "0"
    deck = "\n".join([
        "* checked run",
        f"vref ref_clk 0 pulse(0 {VDD} 5n 50p 50p 9.95n 20n)",
        f"vfb fb_clk 0 pulse(0 {VDD} 5.04n 50p 50p 9.95n 20n)",
        f"vdetect detect 0 pwl(0 0 100n 0 100.1n {VDD})",
        f"vlocked locked 0 {locked}",
        ".tran 0.1n 2.05u 0 0.5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *cosim.check_commands(VDD, first=1.2e-6, interval=0.2e-6, last=2.05e-6),
        f"wrdata checked.txt {cosim.CHECK_VECTORS}",
        ".endc",
        ".end",
    ])
    (folder / "checked.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "checked.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return waveform.read_wrdata(folder / "checked.txt"), done.stdout + done.stderr


def test_checked_run_ends_at_the_first_passing_check(tmp_path):
    data, log = checked_run(tmp_path, 0.3e-6)
    assert data["time"][-1] == pytest.approx(1.2e-6, abs=1e-9)
    assert log.count("cosim check: ends the run") == 1
    assert "cosim check: goes on" not in log


def test_checked_run_goes_to_its_end_when_no_check_passes(tmp_path):
    data, log = checked_run(tmp_path, None)
    assert data["time"][-1] == pytest.approx(2.05e-6, abs=1e-12)
    # checks at 1.2, 1.4, 1.6, 1.8 and 2.0 us
    assert log.count("cosim check: goes on") == 5
    assert numpy.all(numpy.diff(data["time"]) > 0)
