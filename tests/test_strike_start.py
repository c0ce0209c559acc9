"""Known answers for the strike bench's band searches, ring frequencies, lock point and probe."""

import numpy
import pytest

from tilepll import decks, loop, measure, pump, strike

NS = 1e-9


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)


def square(node, period, stop, first=0.3 * NS, edge=20e-12, step=5e-12, vdd=1.8):
    """A square wave on node, rising at first + k period, sampled every step."""
    time = numpy.arange(0, stop, step)
    phase = numpy.mod(time - first, period) / period
    value = numpy.where(time < first, 0.0, numpy.where(phase < 0.5, vdd, 0.0))
    ramp = numpy.clip(numpy.mod(time - first, period) / edge, 0, 1)
    value = numpy.where((time >= first) & (phase < 0.5), vdd * ramp, value)
    return {"time": time, f"v({node})": value}


# frequency over whole pairs of periods

@pytest.mark.parametrize("long_first", [True, False])
def test_whole_periods_cancel_alternating_periods(long_first):
    periods = numpy.tile([1.003 * NS, 0.997 * NS] if long_first else [0.997 * NS, 1.003 * NS], 20)
    edges = 5 * NS + numpy.concatenate([[0.0], numpy.cumsum(periods)])
    # 41 edges hold 20 pairs; 40 of them end on a half pair, which whole_periods drops
    assert strike.whole_periods(edges) == pytest.approx(1e9, rel=1e-9)
    assert strike.whole_periods(edges[:-1]) == pytest.approx(1e9, rel=1e-9)
    assert measure.frequency(edges[:-1]) != pytest.approx(1e9, rel=1e-5)


def test_whole_periods_of_a_half_rate_clock():
    assert strike.whole_periods(2 * NS * numpy.arange(10)) == pytest.approx(0.5e9, rel=1e-9)


@pytest.mark.parametrize("edges", [[1 * NS, 2 * NS], [1 * NS, 2 * NS, float("nan"), 4 * NS, 5 * NS],
                                   [1 * NS, 3 * NS, 2 * NS, 4 * NS, 5 * NS], ["1e-9", "x", "3e-9"]])
def test_whole_periods_refuse_short_or_garbled_edges(edges):
    with pytest.raises(measure.MeasurementError):
        strike.whole_periods(edges)


def test_ring_frequency_of_a_square_wave():
    data = square("ring_out", 0.8 * NS, 25 * NS)
    assert strike.ring_frequency(data, "band 3") == pytest.approx(1.25e9, rel=1e-4)


def test_ring_frequency_refuses_a_ring_that_stops():
    data = square("ring_out", 0.8 * NS, 25 * NS)
    data["v(ring_out)"][data["time"] > 12 * NS] = 0.0
    with pytest.raises(measure.MeasurementError, match="stops"):
        strike.ring_frequency(data, "band 3")


def test_ring_frequency_refuses_too_few_edges_or_a_missing_node():
    with pytest.raises(measure.MeasurementError, match="edges"):
        strike.ring_frequency(square("ring_out", 8 * NS, 25 * NS), "band 15")
    with pytest.raises(measure.MeasurementError):
        strike.ring_frequency(square("clk_out", 0.8 * NS, 25 * NS), "band 3")


# band searches

def curve(band, vctrl):
    """Frequencies falling with the code and rising with vctrl: 1.4 - 0.1 b GHz at 0.6 V, 2.2 - 0.15 b at 1.2 V."""
    share = (vctrl - 0.6) / 0.6
    return 1e9 * ((1.4 - 0.1 * band) * (1 - share) + (2.2 - 0.15 * band) * share)


def test_edge_bands_agree_with_the_full_table(monkeypatch):
    asked = []

    def frequencies(folder, points, name, cost):
        asked.extend(points)
        return {(band, vctrl): curve(band, vctrl) for band, vctrl in points}

    monkeypatch.setattr(strike, "ring_frequencies", frequencies)
    bands, known = strike.edge_bands("unused", 0.6, 1.2, pump.Cost())
    tuning = decks.Tuning({(band, vctrl): curve(band, vctrl) for band in range(16) for vctrl in (0.6, 1.2)})
    # upper: 2.2 - 0.15 b >= 1.0 up to b = 8; lower: 1.4 - 0.1 b <= 1.0 from b = 4
    assert bands == {"upper": 8, "lower": 4}
    assert bands["upper"] == strike.band_near_edge(tuning, "upper", 0.6, 1.2)
    assert bands["lower"] == strike.band_near_edge(tuning, "lower", 0.6, 1.2)
    for band in bands.values():
        assert (band, 0.6) in known and (band, 1.2) in known
    assert len(set(asked)) == len(asked) < 16


def test_edge_bands_refuse_a_target_out_of_reach(monkeypatch):
    monkeypatch.setattr(strike, "ring_frequencies",
                        lambda folder, points, name, cost: {point: 0.4 * curve(*point) for point in points})
    with pytest.raises(measure.MeasurementError):
        strike.edge_bands("unused", 0.6, 1.2, pump.Cost())


# lock point

@pytest.mark.parametrize("f_low, f_high, expected", [(0.8e9, 1.4e9, 0.8), (0.5e9, 1.1e9, 1.1)])
def test_first_estimate_on_the_line_between_the_edges(f_low, f_high, expected):
    assert strike.first_estimate(f_low, f_high, 0.6, 1.2) == pytest.approx(expected, abs=1e-9)


def test_first_estimate_refuses_a_falling_band():
    with pytest.raises(measure.MeasurementError):
        strike.first_estimate(1.4e9, 0.8e9, 0.6, 1.2)


def test_secant_gives_the_lock_point_and_kvco(monkeypatch):
    # a ring at 1.5 GHz/V through 1 GHz at 1.05 V
    monkeypatch.setattr(strike, "ring_frequencies", lambda folder, points, name, cost:
                        {(band, vctrl): 1e9 + 1.5e9 * (vctrl - 1.05) for band, vctrl in points})
    vctrl, kvco = strike.secant("unused", 4, 1.0, pump.Cost())
    assert vctrl == pytest.approx(1.05, abs=1e-6)
    assert kvco == pytest.approx(1.5e9, rel=1e-6)


def test_secant_refuses_a_falling_curve(monkeypatch):
    monkeypatch.setattr(strike, "ring_frequencies", lambda folder, points, name, cost:
                        {(band, vctrl): 1e9 - 1.5e9 * (vctrl - 1.05) for band, vctrl in points})
    with pytest.raises(measure.MeasurementError):
        strike.secant("unused", 4, 1.0, pump.Cost())


# ring decks

def test_ring_deck_runs_each_point_at_the_loop_step():
    text, stop = strike.ring_deck(6, [0.9, 1.1], "secant")
    assert stop == pytest.approx(strike.RING_START + strike.RING_CYCLES / 0.8e9, rel=1e-12)
    assert text.count(f"tran 2p {stop:.6e} 0 {strike.STEP_LIMIT:.3e}") == 2
    assert ".ic v(xring.s1)=0\n" in text
    assert "s2_c" not in text
    assert text.index(".ic") < text.index(".control")



def test_loop_run_writes_its_deck_through_the_loop_bench(monkeypatch):
    written = []

    class Written(Exception):
        pass

    def capture(body, folder, name):
        written.append(body)
        raise Written

    monkeypatch.setattr(loop.sim, "run", capture)
    with pytest.raises(Written):
        strike.loop_run("unused", "struck", 4, 1.1, 400e-9, detect_at=30e-9, ref_first=22e-9, lines=strike.source("xpll.node", "nmos"),
                        saves=["i(vleg)"], control=lambda file, vectors: ["run", f"wrdata {file} {vectors}", "echo own"])
    text = written[0]
    assert strike.source("xpll.node", "nmos") in text.split("\n")
    assert ".save v(ref_clk) v(fb_clk) v(clk_out) v(vctrl) v(up) v(dn) i(vsupply) i(vleg)" in text
    assert "echo own" in text and "wrdata struck.txt" in text
    assert text.count(".tran 2p 4e-07 0 20p") == 1
    assert "s2_c" not in text


# probe of the loop with the detector held

def probe_data(feedback_first, output_hz):
    data = square("ref_clk", 20 * NS, strike.PROBE_STOP, first=strike.PROBE_REFERENCE + 92e-12)
    data.update({key: value for key, value in square("fb_clk", 20 * NS, strike.PROBE_STOP, first=feedback_first).items()
                 if key != "time"})
    data.update({key: value for key, value in square("clk_out", 1 / output_hz, strike.PROBE_STOP).items()
                 if key != "time"})
    return data


def test_probe_reads_the_feedback_edge_the_frequency_and_the_driver(monkeypatch):
    data = probe_data(9.3 * NS, 0.997e9)
    monkeypatch.setattr(strike, "loop_run", lambda *args, **kwargs: loop.Run(data, 10.0, 40.0))
    _, aligned, hertz, delay = strike.probe("unused", "nmos", 4, 1.1)
    # each edge crosses VDD/2 halfway up its 20 ps ramp
    assert aligned == pytest.approx(29.31 * NS, abs=1e-12)
    assert hertz == pytest.approx(0.997e9, rel=2e-5)
    assert delay == pytest.approx(102e-12, abs=1e-12)


def test_probe_refuses_a_run_without_a_late_feedback_edge(monkeypatch):
    data = probe_data(9.3 * NS, 0.997e9)
    data["v(fb_clk)"][data["time"] > 20 * NS] = 0.0
    monkeypatch.setattr(strike, "loop_run", lambda *args, **kwargs: loop.Run(data, 10.0, 40.0))
    with pytest.raises(measure.MeasurementError, match="no feedback edge"):
        strike.probe("unused", "nmos", 4, 1.1)


def fake_ring_runs(monkeypatch, hertz_of_band):
    """sim.run stand-in that writes a square ring_out for each point of a ring deck; returns the deck names."""
    names = []

    def run(text, folder, name):
        names.append(name)
        stop = float(text.split("tran 2p ")[1].split()[0])
        for index in range(text.count("tran 2p ")):
            band = int(name.split("_band")[1][:2])
            data = square("ring_out", 1 / hertz_of_band[band], stop, step=10e-12)
            body = "".join(f"{t:.6e} {v:.4e}\n" for t, v in zip(data["time"], data["v(ring_out)"]))
            (folder / f"{name}_{index}.txt").write_text("time v(ring_out)\n" + body)
        return "ngspice process CPU seconds: 2.5\n", {}

    monkeypatch.setattr(strike.sim, "run", run)
    return names


def test_ring_frequencies_run_a_slow_band_again_longer(monkeypatch, tmp_path):
    names = fake_ring_runs(monkeypatch, {2: 1.1e9, 12: 0.15e9})
    cost = pump.Cost()
    found = strike.ring_frequencies(tmp_path, [(2, 0.6), (12, 0.6)], "search0", cost)
    assert found[2, 0.6] == pytest.approx(1.1e9, rel=1e-3)
    assert found[12, 0.6] == pytest.approx(0.15e9, rel=1e-3)
    assert names == ["search0_band02", "search0_band12", "search0_band12_long"]
    assert cost.analysis_seconds == pytest.approx(7.5, abs=1e-9)


def test_ring_frequencies_refuse_a_band_too_slow_even_when_run_longer(monkeypatch, tmp_path):
    fake_ring_runs(monkeypatch, {12: 0.03e9})
    with pytest.raises(measure.MeasurementError, match="edges"):
        strike.ring_frequencies(tmp_path, [(12, 0.6)], "search0", pump.Cost())


# start: lock point, probe and offset together

def ring_nodes(time, delays):
    """The three stage nodes as square waves of 1 ns, high for 0.5 ns from delays[k] + k ns."""
    return {f"v(xpll.xring.s{index + 1})": numpy.where(numpy.mod(time - delay, NS) < 0.5 * NS, 1.8, 0.0)
            for index, delay in enumerate(delays)}


def test_settled_start_corrects_vctrl_twice_and_the_aligned_edge(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    monkeypatch.setattr(strike, "secant", lambda folder, band, guess, cost: (1.1, 1.5e9))
    time = numpy.arange(0, 40 * NS, 1e-12)
    probed = dict(time=time, **ring_nodes(time, (0.1 * NS, 0.433 * NS, 0.767 * NS)))
    saved = []
    probes = []

    # the loop runs 3000 ppm fast at the ring runs' lock point and its own slope is 1.35 GHz/V
    def probe(folder, name, band, vctrl, saves=()):
        saved.extend(saves)
        probes.append((name, vctrl))
        hertz = 1.003e9 + 1.35e9 * (vctrl - 1.1)
        aligned = 29.3 * NS if len(probes) == 2 else 28.0 * NS
        return loop.Run(probed, 30.0, 40.0), aligned, hertz, 92e-12

    monkeypatch.setattr(strike, "probe", probe)
    offsets = []

    def static_offset(folder, band, vctrl, filter_values):
        offsets.append((vctrl, filter_values))
        return 733e-12, [], (60.0, 150.0)

    monkeypatch.setattr(pump, "static_offset", static_offset)
    start = strike.settled_start("unused", "nmos", 4, 0.8e9, 1.4e9, 0.6, 1.2, "filter")
    # 3000 ppm fast at 1.5 GHz/V moves vctrl 2 mV down to the second probe, which runs 300 ppm fast;
    # the slope between the probes, 1.35 GHz/V, moves it 0.222 mV more, onto the loop's own lock point
    assert probes == [("nmos", 1.1), ("nmos_second", pytest.approx(1.098, abs=1e-9))]
    assert start.second_probe_hz == pytest.approx(1.0003e9, rel=1e-9)
    assert start.loop_kvco == pytest.approx(1.35e9, rel=1e-6)
    assert start.vctrl == pytest.approx(1.098 - 0.3e6 / 1.35e9, abs=1e-9)
    assert start.probe_hz == pytest.approx(1.003e9, rel=1e-9)
    assert offsets == [(pytest.approx(1.098 - 0.3e6 / 1.35e9, abs=1e-9), "filter")]
    # the aligned edge is the second probe's, moved by its own period's error
    assert start.aligned == pytest.approx(29.3 * NS * 1.0003, abs=1e-15)
    assert start.offset == pytest.approx(733e-12, abs=1e-15)
    assert (start.seconds, start.simulated_ns) == (pytest.approx(120.0), pytest.approx(230.0))
    # each node's middle of high and low after the aligned edge at 29.3 ns, from the second probe's run
    assert saved == ["v(xpll.xring.s1)", "v(xpll.xring.s2)", "v(xpll.xring.s3)"] * 2
    assert start.ring_timing["s1"]["nmos"] == pytest.approx(0.05 * NS, abs=2e-12)
    assert start.ring_timing["s1"]["pmos"] == pytest.approx(0.55 * NS, abs=2e-12)
    assert start.ring_timing["s3"]["nmos"] == pytest.approx(0.717 * NS, abs=2e-12)
    assert start.ring_timing["s3"]["pmos"] == pytest.approx(0.217 * NS, abs=2e-12)


@pytest.mark.parametrize("first, second", [((1.100, 1.003e9), (1.098, 1.0003e9)),
                                           ((1.098, 1.0003e9), (1.100, 1.003e9))])
def test_loop_slope_from_the_two_probes_in_either_order(first, second):
    assert strike.loop_slope(*first, *second, 1.5e9) == pytest.approx(1.35e9, rel=1e-6)


def test_loop_slope_falls_back_to_the_ring_runs_where_the_probes_cannot_give_it():
    # probes 50 uV apart: their frequencies give no slope
    assert strike.loop_slope(1.1, 1.003e9, 1.10005, 1.0029e9, 1.5e9) == 1.5e9
    # a slope of the wrong sign, or more than twice off, is not the loop's
    assert strike.loop_slope(1.1, 1.003e9, 1.098, 1.004e9, 1.5e9) == 1.5e9
    assert strike.loop_slope(1.1, 1.003e9, 1.098, 0.995e9, 1.5e9) == 1.5e9
    assert strike.loop_slope(1.1, 1.003e9, 1.098, 1.0025e9, 1.5e9) == 1.5e9
