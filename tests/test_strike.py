"""Known answers for the strike bench's charge, band choice, start, and output phase after the strike."""

import dataclasses
import json
from pathlib import Path

import numpy
import pytest

from tilepll import decks, loop, measure, model, strike

NS = 1e-9
OUT = strike.OUTPUT_PERIOD
FLAT = (Path(__file__).resolve().parent / "cases/pump_filter_flat.spice").read_text()
FIT_START, FIT_STOP = 100 * NS, 200 * NS
STRIKE = 210 * NS
EDGES = 5 * NS + OUT * numpy.arange(1200)
STOP = EDGES[-1] + OUT / 2


def bump(edges, centre, height_rad, width):
    """Edges displaced by a Gaussian bump of the given height in output radians."""
    return edges + height_rad / (2 * numpy.pi) * OUT * numpy.exp(-(((edges - centre) / width) ** 2))


def rise_and_fall(edges, peak_rad, rise, fall):
    """Displacement that rises linearly for `rise` after the strike, then falls as exp(-t/fall)."""
    after = numpy.clip(edges - STRIKE, 0, None)
    shape = numpy.where(after < rise, after / rise, numpy.exp(-(after - rise) / fall))
    return edges + peak_rad / (2 * numpy.pi) * OUT * shape


# charge and polarity

def test_strike_pulse_carries_500_fc():
    times, current = strike.pulse_points(1e-9)
    assert 1e15 * numpy.trapezoid(current, times) == pytest.approx(500, rel=0.01)
    assert times[numpy.argmax(current)] - 1e-9 < 50e-12


def test_strike_source_polarity():
    nmos, pmos = strike.pump_cases(FLAT)
    assert strike.source(nmos.node, nmos.kind).split()[1:3] == ["xpll.xpump.xvcp_xleg3_pd", "0"]
    assert strike.source(pmos.node, pmos.kind).split()[1:3] == ["vdd", "xpll.xpump.xvcp_xleg3_pd"]
    assert strike.source("vctrl", "nmos").split()[1:3] == ["vctrl", "0"]
    with pytest.raises(measure.MeasurementError):
        strike.source("vctrl", "both")


def test_cases_name_their_nodes_polarities_and_edges():
    control, ring = strike.control_cases(), strike.ring_cases()
    assert [(case.name, case.node, case.edge) for case in control] == [
        ("vctrl_nmos", "vctrl", "upper"), ("vctrl_pmos", "vctrl", "lower")]
    assert [case.node for case in ring] == [f"xpll.xring.s{k}" for k in (1, 1, 2, 2, 3, 3)]
    assert [case.kind for case in ring] == ["nmos", "pmos"] * 3
    assert all(case.timed for case in ring) and not any(case.timed for case in control)
    assert {case.group for case in strike.pump_cases(FLAT)} == {"pump"}


def struck_filter(strike_charge, background, periods=6, start=0.9):
    """vctrl and the C1 plate of a locked loop whose filter gets a background charge at 1 ns after each
    mid period and the strike's charge 0.3 ns after the strike, which lands at mid period 4."""
    time = numpy.linspace(0, periods * loop.PERIOD, 24001)
    c1, c2, r2 = FILTER.c1, FILTER.c2, FILTER.r2
    tau = r2 * c1 * c2 / (c1 + c2)
    kicks = [((index + 0.5) * loop.PERIOD + NS, background) for index in range(periods)]
    kicks.append((STRUCK + 0.3 * NS, strike_charge))
    control, plate = numpy.full_like(time, start), numpy.full_like(time, start)
    for at, charge in kicks:
        spread = numpy.where(time >= at, 1 - numpy.exp(-numpy.clip(time - at, 0, None) / tau), 0.0)
        landed = numpy.where(time >= at, charge / (c1 + c2), 0.0)
        control += landed + numpy.where(time >= at, charge * c1 / (c2 * (c1 + c2)), 0.0) * (1 - spread)
        plate += landed * spread
    return {"time": time, "v(vctrl)": control, "v(xpll.xpump.xlf.c1)": plate}


FILTER = model.Filter(2.25e3, 160e-12, 8e-12)
STRUCK = 4.5 * loop.PERIOD


@pytest.mark.parametrize("charge", [-25e-15, 25e-15, -12e-15])
def test_filter_charge_of_the_strike_less_the_period_before(charge):
    data = struck_filter(charge, 0.4e-15)
    found = strike.filter_charge(data, STRUCK, FILTER, "xpll.xpump.xlf.c1")
    assert found / 1e-15 == pytest.approx(charge / 1e-15, abs=1e-4)


def test_filter_charge_refuses_a_run_too_short_or_without_the_plate():
    data = struck_filter(-25e-15, 0.4e-15)
    short = {key: value[data["time"] < STRUCK + 5 * NS] for key, value in data.items()}
    with pytest.raises(measure.MeasurementError):
        strike.filter_charge(short, STRUCK, FILTER, "xpll.xpump.xlf.c1")
    with pytest.raises(measure.MeasurementError):
        strike.filter_charge(data, 0.5 * loop.PERIOD, FILTER, "xpll.xpump.xlf.c1")
    data = struck_filter(-25e-15, 0.4e-15)
    with pytest.raises(measure.MeasurementError):
        strike.filter_charge(data, STRUCK, FILTER, "xpll.xpump.xlf_c1")


# band near a window edge

def tuning_of(rows):
    tuning = decks.Tuning()
    for band, low, high in rows:
        tuning.frequencies[band, 0.6] = low
        tuning.frequencies[band, 1.2] = high
    return tuning


@pytest.mark.parametrize("order", [1, -1])
def test_band_near_edge_in_either_code_direction(order):
    rows = [(band, 1.4e9 - 0.1e9 * band, 2.2e9 - 0.15e9 * band) for band in range(16)]
    if order < 0:
        rows = [(15 - band, low, high) for band, low, high in rows]
    tuning = tuning_of(rows)
    # upper: 2.2 - 0.15 b >= 1.0 is tightest at b = 8; lower: 1.4 - 0.1 b <= 1.0 is tightest at b = 4
    assert strike.band_near_edge(tuning, "upper", 0.6, 1.2) == (8 if order > 0 else 7)
    assert strike.band_near_edge(tuning, "lower", 0.6, 1.2) == (4 if order > 0 else 11)


def test_band_near_edge_with_bands_out_of_frequency_order():
    # codes shuffled against frequency, as a bank with a wrong bit weight would give
    permutation = [5, 0, 9, 3, 12, 1, 15, 7, 2, 10, 6, 14, 4, 11, 8, 13]
    rows = [(code, 1.4e9 - 0.1e9 * rank, 2.2e9 - 0.15e9 * rank) for code, rank in enumerate(permutation)]
    tuning = tuning_of(rows)
    assert strike.band_near_edge(tuning, "upper", 0.6, 1.2) == permutation.index(8)
    assert strike.band_near_edge(tuning, "lower", 0.6, 1.2) == permutation.index(4)


def test_band_near_edge_without_a_fitting_band():
    tuning = tuning_of([(band, 2.0e9, 3.0e9) for band in range(16)])
    with pytest.raises(measure.MeasurementError, match="no band"):
        strike.band_near_edge(tuning, "lower", 0.6, 1.2)
    with pytest.raises(measure.MeasurementError):
        strike.band_near_edge(tuning, "middle", 0.6, 1.2)


# start at the lock point

@pytest.mark.parametrize("hertz, shift", [(1.002e9, -4e-3 / 3), (0.997e9, 2e-3)])
def test_start_corrected_by_the_loop_frequency(hertz, shift):
    vctrl, aligned = strike.corrected(1.1, 1.5e9, hertz, 30 * NS)
    assert vctrl == pytest.approx(1.1 + shift, abs=1e-9)
    assert aligned == pytest.approx(30 * NS * hertz / 1e9, abs=1e-15)


START = strike.Start(band=7, vctrl=1.1, kvco=1.5e9, probe_hz=1e9, aligned=30 * NS, driver_delay=60e-12,
                     offset=250e-12, seconds=0.0, simulated_ns=0.0)


def test_plan_places_the_reference_the_checks_and_the_strike():
    plan = strike.plan(START)
    # a feedback that lags by the offset needs the reference earlier, by the driver's delay too
    assert plan.reference == pytest.approx(30 * NS - 250e-12 - 60e-12, abs=1e-15)
    assert plan.release == pytest.approx(22 * NS, abs=1e-15)
    # mid reference period, between the detector's pulses, and after its own check
    assert numpy.mod(plan.strike_after(12) - START.aligned, loop.PERIOD) == pytest.approx(loop.PERIOD / 2, abs=1e-15)
    assert plan.check(12) < plan.strike_after(12) < plan.check(13)
    assert plan.first == strike.SETTLE_PERIODS + strike.FIT_PERIODS
    assert plan.stop > plan.check(strike.SETTLE_LIMIT) + strike.LONGEST * loop.PERIOD


def test_plan_shift_moves_only_the_strike():
    shifted = strike.plan(START, 0.3 * NS)
    assert shifted.strike_after(12) - PLAN.strike_after(12) == pytest.approx(0.3 * NS, abs=1e-15)
    assert shifted.check(12) == PLAN.check(12)
    for shift in (-1e-12, OUT):
        with pytest.raises(measure.MeasurementError):
            strike.plan(START, shift)


def test_case_plan_times_ring_hits_only():
    start = dataclasses.replace(START, ring_timing={"s2": {"nmos": 0.25 * NS, "pmos": 0.75 * NS}})
    nmos, pmos = [case for case in strike.ring_cases() if case.node.endswith("s2")]
    assert strike.case_plan(nmos, start).shift == pytest.approx(0.25 * NS)
    assert strike.case_plan(pmos, start).shift == pytest.approx(0.75 * NS)
    assert strike.case_plan(strike.control_cases()[0], start).shift == 0
    with pytest.raises(measure.MeasurementError):
        strike.case_plan(strike.ring_cases()[0], start)


def square_node(time, first_rise, high, period):
    """A node that rises at first_rise + k * period and stays high for `high` of each period."""
    phase = numpy.mod(time - first_rise, period)
    return numpy.where(phase < high, 1.8, 0.0)


@pytest.mark.parametrize("high", [0.3 * NS, 0.7 * NS])
def test_level_middle_of_high_and_low_half_cycles(monkeypatch, high):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    time = numpy.arange(0, 40 * NS, 1e-12)
    data = {"time": time, "v(node)": square_node(time, 0.2 * NS, high, OUT)}
    aligned = 22.45 * NS
    # the rises lie 0.75 ns after aligned (mod 1 ns): high middle half a high later, low middle after the fall
    assert strike.level_middle(data, "node", aligned, "high") == pytest.approx((0.75 * NS + high / 2) % OUT, abs=2e-12)
    low = OUT - high
    expected = (0.75 * NS + high + low / 2 - OUT) % OUT
    assert strike.level_middle(data, "node", aligned, "low") == pytest.approx(expected, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        strike.level_middle(data, "node", aligned, "middle")
    with pytest.raises(measure.MeasurementError):
        strike.level_middle(data, "node", 39.9 * NS, "high")
    with pytest.raises(measure.MeasurementError):
        strike.level_middle(data, "other", aligned, "high")


def test_node_at_strike_gives_level_and_time_since_crossing(monkeypatch):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    time = numpy.arange(0, 10 * NS, 1e-12)
    data = {"time": time, "v(node)": square_node(time, 0.2 * NS, 0.5 * NS, OUT)}
    level, since = strike.node_at_strike(data, "node", 5.45 * NS)
    assert level == pytest.approx(1.8) and since == pytest.approx(0.25 * NS, abs=2e-12)
    level, since = strike.node_at_strike(data, "node", 5.9 * NS)
    assert level == pytest.approx(0.0) and since == pytest.approx(0.2 * NS, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        strike.node_at_strike(data, "node", 0.1 * NS)
    with pytest.raises(measure.MeasurementError):
        strike.node_at_strike(data, "node", 11 * NS)


def test_fit_window_holds_whole_reference_periods():
    edges = 30 * NS + 0.37 * OUT + OUT * numpy.arange(400)
    fit_start, fit_stop = strike.fit_window(edges, 215.3 * NS)
    inside = edges[(edges >= fit_start) & (edges <= fit_stop)]
    assert len(inside) == strike.FIT_PERIODS * loop.RATIO
    assert inside[-1] == edges[edges < 215.3 * NS][-1]
    with pytest.raises(measure.MeasurementError):
        strike.fit_window(edges, 100 * NS)


# output phase after the strike

@pytest.mark.parametrize("height", [0.5, -0.5])
def test_response_peak_and_its_sign(height):
    found = strike.response(bump(EDGES, STRIKE + 160 * NS, height, 40 * NS), FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.peak == pytest.approx(height, rel=0.01)
    assert found.peak_time == pytest.approx(STRIKE + 160 * NS, abs=1 * NS)
    assert found.error_pulses == 0
    assert found.reasons == []


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_response_takes_the_larger_bump_in_either_order(first, second):
    edges = bump(bump(EDGES, STRIKE + 60 * NS, first, 15 * NS), STRIKE + 200 * NS, second, 15 * NS)
    found = strike.response(edges, FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.peak == pytest.approx(first if abs(first) > abs(second) else second, rel=0.01)


def test_response_time_to_half_the_peak():
    # a Gaussian of width w falls to half at w sqrt(ln 2) after its centre
    found = strike.response(bump(EDGES, STRIKE + 250 * NS, 0.4, 60 * NS), FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.recovered - (STRIKE + 250 * NS) == pytest.approx(60 * NS * numpy.sqrt(numpy.log(2)), abs=1.5 * NS)


def test_response_half_peak_of_a_rise_and_an_exponential_fall():
    found = strike.response(rise_and_fall(EDGES, -0.6, 30 * NS, 200 * NS), FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.peak == pytest.approx(-0.6, rel=0.01)
    assert found.recovered - STRIKE == pytest.approx(30 * NS + 200 * NS * numpy.log(2), abs=1.5 * NS)


def test_response_cut_before_half_the_peak_fails():
    edges = rise_and_fall(EDGES, 0.6, 30 * NS, 200 * NS)
    cut = edges[edges < STRIKE + 150 * NS]
    found = strike.response(cut, FIT_START, FIT_STOP, STRIKE, cut[-1] + OUT / 2)
    assert found.recovered is None
    assert len(found.reasons) == 1 and "not fallen below half its peak" in found.reasons[0]


def test_response_counts_a_missing_plus_an_extra_pulse():
    edges = bump(EDGES, STRIKE + 160 * NS, 0.3, 40 * NS)
    edges = numpy.sort(numpy.append(numpy.delete(edges, 600), edges[800] + 0.5 * OUT))
    found = strike.response(edges, FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.error_pulses == 2


def test_response_counts_an_extra_pulse_before_the_strike():
    edges = numpy.sort(numpy.append(bump(EDGES, STRIKE + 160 * NS, 0.3, 40 * NS), 180.5 * NS))
    found = strike.response(edges, FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.error_pulses == 1
    assert found.quiet.wander > strike.QUIET_RAD


def test_response_is_taken_against_the_reference_times_n():
    # a loop 10 ppm slow drifts away from the ideal clock: 2 pi 1e-5 (1199 - 144.5) at the last edge
    edges = 5 * NS + OUT * (1 + 1e-5) * numpy.arange(1200)
    found = strike.response(edges, FIT_START, FIT_STOP, STRIKE, edges[-1])
    assert found.peak == pytest.approx(2 * numpy.pi * 1e-5 * (1199 - 144.5), rel=0.01)


def test_response_counts_a_slip_as_a_pulse():
    slipped = EDGES + OUT * numpy.clip((EDGES - STRIKE) / (200 * NS), 0, 1)
    found = strike.response(slipped[slipped < STOP], FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.error_pulses == 1
    assert found.peak == pytest.approx(2 * numpy.pi, rel=0.01)


@pytest.mark.parametrize("error, reason", [(3e-4, "wanders"), (-3e-4, "wanders"), (5e-5, "drift"),
                                           (-5e-5, "drift"), (2e-5, None)])
def test_response_start_off_frequency(error, reason):
    # five reference-period means, 20 edges apart, of a clock off by e lie 2 pi 20 e apart
    edges = 5 * NS + OUT * (1 + error) * numpy.arange(1200)
    edges = bump(edges, STRIKE + 160 * NS, 0.5, 40 * NS)
    found = strike.response(edges, FIT_START, FIT_STOP, STRIKE, edges[-1])
    assert found.quiet.wander == pytest.approx(2 * numpy.pi * 80 * abs(error), rel=0.02)
    assert found.quiet.drift == pytest.approx(2 * numpy.pi * 20 * error, rel=0.02)
    assert found.drift_at_peak == pytest.approx(abs(found.quiet.drift) * (found.peak_time - 150 * NS) / (20 * NS),
                                                rel=0.02)
    if reason is None:
        assert found.reasons == []
    else:
        assert any(reason in line for line in found.reasons)
        assert reason == "wanders" or not any("wanders" in line for line in found.reasons)


def test_ripple_inside_each_reference_period_is_not_wander():
    ripple = 0.03 * numpy.sin(2 * numpy.pi * (EDGES - 5 * NS) / (20 * NS))
    window = strike.quiet(EDGES + ripple / (2 * numpy.pi) * OUT, FIT_START, FIT_STOP)
    assert window.ripple == pytest.approx(0.06, rel=0.02)
    assert window.wander < 0.002
    assert abs(window.drift) < 0.001
    assert window.settled


def test_response_peak_lost_in_the_ripple_is_not_recovered():
    wobble = EDGES + 0.01 / (2 * numpy.pi) * OUT * numpy.sin(2 * numpy.pi * EDGES / (20 * NS))
    found = strike.response(bump(wobble, STRIKE + 30 * NS, 0.02, 10 * NS), FIT_START, FIT_STOP, STRIKE, STOP)
    assert found.quiet.ripple == pytest.approx(0.02, rel=0.05)
    assert found.recovered is None


def test_response_refuses_missing_edges():
    with pytest.raises(measure.MeasurementError):
        strike.response([], FIT_START, FIT_STOP, STRIKE, STOP)
    with pytest.raises(measure.MeasurementError):
        strike.response(EDGES[EDGES < STRIKE], FIT_START, FIT_STOP, STRIKE, STOP)
    with pytest.raises(measure.MeasurementError):
        strike.response(EDGES[(EDGES < FIT_START) | (EDGES > FIT_STOP)], FIT_START, FIT_STOP, STRIKE, STOP)


# check inside the run

PLAN = strike.plan(START)


def settling_edges(error):
    """Output edges aligned with START's feedback edge, running at (1 + error) of 1 GHz."""
    return START.aligned + OUT * (1 + error) * numpy.arange(1500)


def test_judge_progress_places_the_strike_once_quiet():
    state = {}
    now = PLAN.check(PLAN.first)
    assert strike.judge_progress(settling_edges(0.0), now, PLAN, state) == 2
    assert state["strike"] == pytest.approx(PLAN.strike_after(PLAN.first), abs=1e-15)
    assert state["fit_stop"] < state["strike"]
    assert state["period"] == PLAN.first


def test_judge_progress_is_not_held_back_by_the_ripple():
    edges = settling_edges(0.0)
    edges = edges + 0.03 / (2 * numpy.pi) * OUT * numpy.sin(2 * numpy.pi * (edges - START.aligned) / loop.PERIOD)
    assert strike.judge_progress(edges, PLAN.check(PLAN.first), PLAN, {}) == 2


@pytest.mark.parametrize("error", [1e-3, -1e-3, 1e-4, 5e-5])
def test_judge_progress_waits_while_the_loop_wanders(error):
    state = {}
    edges = settling_edges(error)
    assert strike.judge_progress(edges, PLAN.check(PLAN.first), PLAN, state) == 0
    assert state["wander"] == pytest.approx(2 * numpy.pi * 80 * abs(error), rel=0.02)
    assert state["drift"] == pytest.approx(2 * numpy.pi * 20 * error, rel=0.02)
    assert "strike" not in state
    assert strike.judge_progress(edges, PLAN.check(strike.SETTLE_LIMIT), PLAN, state) == 1


def struck_plan():
    """The first strike of PLAN with its fit window, the state a run keeps, and the time after it of
    every edge of settling_edges."""
    struck_at = PLAN.strike_after(PLAN.first)
    fit_start, fit_stop = strike.fit_window(settling_edges(0.0), PLAN.check(PLAN.first))
    state = {"strike": struck_at, "fit_start": fit_start, "fit_stop": fit_stop}
    return struck_at, fit_start, fit_stop, state, numpy.clip(settling_edges(0.0) - struck_at, 0, None)


def test_judge_progress_stops_after_half_the_peak_or_at_the_longest_run():
    struck_at, fit_start, fit_stop, state, after = struck_plan()
    edges = settling_edges(0.0) + 0.6 / (2 * numpy.pi) * OUT * numpy.where(after < 30 * NS, after / (30 * NS),
                                                                           numpy.exp(-(after - 30 * NS) / (200 * NS)))
    assert strike.judge_progress(edges, struck_at + 80 * NS, PLAN, state) == 0
    assert strike.judge_progress(edges, struck_at + 300 * NS, PLAN, state) == 1
    slow = settling_edges(0.0) + 0.6 / (2 * numpy.pi) * OUT * numpy.clip(after / (900 * NS), 0, 1)
    assert strike.judge_progress(slow, struck_at + 600 * NS, PLAN, state) == 0
    assert strike.judge_progress(slow, struck_at + (strike.LONGEST - 1) * loop.PERIOD, PLAN, state) == 1


def test_judge_progress_goes_on_past_a_missing_pulse_to_count_the_return():
    struck_at, fit_start, fit_stop, state, after = struck_plan()
    # a 4 rad step that decays over 200 ns: one window empties at once, and one fills twice on the way back
    edges = settling_edges(0.0) + 4 / (2 * numpy.pi) * OUT * numpy.where(after > 0, numpy.exp(-after / (200 * NS)), 0)
    early = strike.response(edges, fit_start, fit_stop, struck_at, struck_at + 40 * NS)
    assert early.error_pulses == 1
    assert strike.judge_progress(edges, struck_at + 40 * NS, PLAN, state) == 0
    assert strike.judge_progress(edges, struck_at + 200 * NS, PLAN, state) == 1
    assert strike.response(edges, fit_start, fit_stop, struck_at, struck_at + 200 * NS).error_pulses == 2


def part_file(path, edges, stop):
    edges = edges[edges < stop - 0.1 * NS]
    corners = numpy.sort(numpy.concatenate([edges - 20e-12, edges + 20e-12, edges + OUT / 2 - 20e-12,
                                            edges + OUT / 2 + 20e-12]))
    levels = numpy.tile([0.0, 1.8, 1.8, 0.0], edges.size)
    time = numpy.union1d(corners[corners < stop], [0.0, stop])
    value = numpy.interp(time, corners, levels, left=0.0, right=0.0)
    path.write_text("time v(clk_out)\n" + "".join(f"{t:.9e} {v:.6e}\n" for t, v in zip(time, value)))


def verdict_of(path):
    return int(path.read_text().split("Values:")[1].split()[1])


def test_check_run_writes_the_verdict_and_keeps_the_state(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "vdd", lambda: 1.8)
    (tmp_path / "plan.json").write_text(json.dumps(dataclasses.asdict(PLAN)))
    now = PLAN.check(PLAN.first) + 5e-12
    part_file(tmp_path / "part.txt", settling_edges(0.0), now)
    strike.check_run(tmp_path / "plan.json", tmp_path / "part.txt", tmp_path / "state.json", tmp_path / "verdict.raw")
    assert verdict_of(tmp_path / "verdict.raw") == 2
    state = json.loads((tmp_path / "state.json").read_text())
    assert state["strike"] == pytest.approx(PLAN.strike_after(PLAN.first), abs=1e-15)


def test_check_run_stops_a_run_it_cannot_judge(tmp_path):
    (tmp_path / "plan.json").write_text(json.dumps(dataclasses.asdict(PLAN)))
    (tmp_path / "part.txt").write_text("time v(clk_out)\n0 0\n1e-9 garbled\n")
    strike.check_run(tmp_path / "plan.json", tmp_path / "part.txt", tmp_path / "state.json", tmp_path / "verdict.raw")
    assert verdict_of(tmp_path / "verdict.raw") == 1
    assert "garbled" in json.loads((tmp_path / "state.json").read_text())["problem"]


def test_judge_progress_waits_for_the_return_of_a_peak_past_two_pi():
    struck_at, fit_start, fit_stop, state, after = struck_plan()
    # 7 rad that decay over 200 ns: under half (3.5 rad, still past pi) after 139 ns, under pi after
    # 160 ns and under pi/2 after 299 ns
    edges = settling_edges(0.0) + 7 / (2 * numpy.pi) * OUT * numpy.where(after > 0, numpy.exp(-after / (200 * NS)), 0)
    at_half = strike.response(edges, fit_start, fit_stop, struck_at, struck_at + 150 * NS)
    assert at_half.recovered is not None and not at_half.returned and at_half.error_pulses == 1
    assert any("may be uncounted" in reason for reason in at_half.reasons)
    assert strike.judge_progress(edges, struck_at + 150 * NS, PLAN, state) == 0
    assert strike.judge_progress(edges, struck_at + 280 * NS, PLAN, state) == 0
    assert strike.judge_progress(edges, struck_at + 310 * NS, PLAN, state) == 1
    done = strike.response(edges, fit_start, fit_stop, struck_at, struck_at + 310 * NS)
    assert done.returned and done.error_pulses == 2 and not done.reasons


def test_a_negative_excursion_returns_the_same_way():
    struck_at, fit_start, fit_stop, _, after = struck_plan()
    # an earlier output cannot overtake its own edges, so this one comes in over 30 ns and falls from there
    shape = numpy.where(after < 30 * NS, after / (30 * NS), numpy.exp(-(after - 30 * NS) / (200 * NS)))
    edges = settling_edges(0.0) - 7 / (2 * numpy.pi) * OUT * shape
    assert not strike.response(edges, fit_start, fit_stop, struck_at, struck_at + 180 * NS).returned
    done = strike.response(edges, fit_start, fit_stop, struck_at, struck_at + 340 * NS)
    assert done.returned and done.last < 0 and done.error_pulses == 2


def test_flipped_level_and_the_node_label():
    assert (strike.flipped_level("nmos"), strike.flipped_level("pmos")) == ("high", "low")
    with pytest.raises(measure.MeasurementError):
        strike.flipped_level("both")
    assert [case.label for case in strike.ring_cases()[::2]] == list(strike.RING_NODES)
    assert [prefix for prefix, _ in strike.SWEPT] == ["", f"leg{strike.SWEEP_LEG}_", "vctrl_", "s1_", "s2_", "s3_",
                                                      "nbias_"]
    assert [(case.name, case.node, case.edge) for case in strike.bias_cases()] == [
        ("nbias_nmos", "xpll.nbias", "upper"), ("nbias_pmos", "xpll.nbias", "lower")]


def test_strike_all_runs_cases_in_turn_and_keeps_a_failure(monkeypatch, tmp_path):
    calls = []

    def fake_run(folder, name, case, start):
        calls.append((Path(folder).name, name, start))
        if case.kind == "pmos":
            raise RuntimeError("ngspice stopped")
        return "struck"

    monkeypatch.setattr(strike, "struck_run", fake_run)
    cases = strike.pump_cases(FLAT)
    found = strike.strike_all(tmp_path, cases, {"upper": "upper start", "lower": "lower start"})
    assert calls == [("nmos", "strike_nmos", "upper start"), ("pmos", "strike_pmos", "lower start")]
    assert found[cases[0]] == "struck"
    assert isinstance(found[cases[1]], RuntimeError)
