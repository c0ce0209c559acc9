"""Known answers for the jitter bench's measurement: the integrator, the loop's transfers, the impulse
sensitivity from kicked crossings, the combination of device noise, and the noise rawfiles."""

import math
from pathlib import Path

import numpy
import pytest

from tilepll import jitter, jitter_runs
from tilepll.measure import MeasurementError
from tilepll.model import Filter

GRID = numpy.logspace(3, 8, 61)
BAND = (10e3, 25e6)


# Integration

def test_white_density_integrates_to_its_width():
    assert jitter.integrate(GRID, numpy.full(GRID.size, 3e-30), *BAND) == pytest.approx(3e-30 * (25e6 - 10e3), rel=1e-9, abs=0)


def test_one_over_f_squared_integrates_in_closed_form():
    density = 4e-18 / GRID ** 2
    expected = 4e-18 * (1 / 10e3 - 1 / 25e6)
    assert jitter.integrate(GRID, density, *BAND) == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_edges_between_grid_points_and_sub_band():
    density = 1e-20 / GRID
    assert jitter.integrate(GRID, density, 12345.0, 2e6) == pytest.approx(1e-20 * math.log(2e6 / 12345.0), rel=1e-9, abs=0)


def test_flat_phase_noise_gives_its_rms_jitter():
    timing = jitter.timing_from_phase_noise(numpy.full(GRID.size, -100.0), 1e9)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert jitter.rms_jitter(GRID, timing) == pytest.approx(expected, rel=1e-9, abs=0)
    assert jitter.phase_noise_dbc(timing, 1e9) == pytest.approx(numpy.full(GRID.size, -100.0), rel=1e-9, abs=0)


@pytest.mark.parametrize("change", ["outside", "nan", "zero", "order", "shape"])
def test_integrator_refuses_bad_input(change):
    frequencies, density, band = GRID.copy(), numpy.full(GRID.size, 1e-30), BAND
    if change == "outside":
        band = (100.0, 25e6)
    elif change == "nan":
        density[5] = numpy.nan
    elif change == "zero":
        density[5] = 0.0
    elif change == "order":
        frequencies = frequencies[::-1]
    else:
        density = density[:-1]
    with pytest.raises(MeasurementError):
        jitter.integrate(frequencies, density, *band)


def test_loglog_continues_a_power_law_beyond_its_points():
    known = numpy.array([1e3, 1e4, 1e5])
    values = 5e-12 / known ** 0.9
    found = jitter.loglog([100.0, 3e4, 1e7], known, values)
    assert found == pytest.approx(5e-12 / numpy.array([100.0, 3e4, 1e7]) ** 0.9, rel=1e-9, abs=0)


def test_flicker_corner_of_one_over_f():
    white = numpy.full(GRID.size, 2e-20)
    flicker = 2e-20 * 3e5 / GRID
    assert jitter.flicker_corner(GRID, white, flicker) == pytest.approx(3e5, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        jitter.flicker_corner(GRID, white, flicker * 1e-6)


# Loop transfers

LOOP = dict(pump_gain=60e-6, kvco=1.5e9, ratio=20, loop_filter=Filter(2.2e3, 160e-12, 8e-12))


def test_ring_noise_is_high_passed_and_reference_low_passed():
    loop_filter = LOOP["loop_filter"]
    high, low = jitter.transfers([1e3, 1e9], **LOOP)
    gain = LOOP["pump_gain"] * LOOP["kvco"] / LOOP["ratio"]
    # well inside the loop the open loop is Ip Kvco / (N Ctotal s^2), far outside Ip Kvco / (N C2 s^2)
    inside = gain / (loop_filter.total * (2 * math.pi * 1e3) ** 2)
    outside = gain / (loop_filter.c2 * (2 * math.pi * 1e9) ** 2)
    assert high[0] == pytest.approx(1 / inside ** 2, rel=0.01, abs=0)
    assert low[0] == pytest.approx(1.0, abs=1e-5)
    assert high[1] == pytest.approx(1.0, abs=1e-3)
    assert low[1] == pytest.approx(outside ** 2, rel=0.01, abs=0)


def test_pump_current_as_detector_error():
    assert jitter.timing_from_current(4e-24, 20e-9, 50e-6) == pytest.approx(4e-24 * (20e-9 / 50e-6) ** 2, rel=1e-9, abs=0)


# Impulse sensitivity from kicks

def true_sensitivity(phase):
    """s/C: 0.8 ps/fC of swing about a mean of +0.1 ps/fC."""
    return 1e3 * (0.8 * numpy.sin(2 * numpy.pi * phase) + 0.1)


def kicked_crossings(kicks, period=1e-9, cycles=400, artefact=0.15e-12):
    """Output and node crossings of a clock whose phase moves at each kick by the true sensitivity times
    the charge, plus a step artefact of the same sign for either charge. Odd cycles run 3 ps late, the
    falls sit at 0.47 of the cycle and the node rises 0.3 of a cycle before the output."""
    start = 0.2e-9
    shift = numpy.zeros(cycles)
    node = start - 0.3 * period + period * numpy.arange(cycles)
    moves = []
    for kick in kicks:
        last = node[node <= kick.time][-1]
        phase = (kick.time - last) / period
        moves.append((kick.time, kick.charge * true_sensitivity(phase) + artefact * numpy.cos(2 * numpy.pi * phase)))
    index = numpy.arange(cycles)
    rises = start + period * index + 3e-12 * (index % 2)
    falls = rises + 0.47 * period
    shifted = []
    for edges in (rises, falls, node):
        moved = edges.copy()
        for time, move in moves:
            moved[edges > time] += move
        shifted.append(moved)
    return shifted


def test_paired_kicks_recover_the_sensitivity_with_its_sign():
    phases = (numpy.arange(12) + 0.5) / 12
    kicks = jitter.kick_plan(0.2e-9 - 0.3e-9 + 5e-9, 1e-9, phases, 5, 2e-15)
    rises, falls, node = kicked_crossings(kicks)
    found, shifts, period, residual = jitter.kick_shifts(rises, falls, node, kicks, 2.0, 1e-9)
    assert period == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert residual < 1e-15
    sensitivity = jitter.pair_sensitivity(found, shifts, kicks)
    assert sensitivity.phases == pytest.approx(numpy.sort(phases), abs=0.01)
    assert sensitivity.values == pytest.approx(true_sensitivity(sensitivity.phases), abs=10.0)
    assert sensitivity(0.25) > 700 and sensitivity(0.75) < -600
    assert sensitivity.mean() == pytest.approx(100.0, rel=0.02, abs=0)
    assert sensitivity.rms() == pytest.approx(math.sqrt(0.8e3 ** 2 / 2 + 100.0 ** 2), rel=0.01, abs=0)

    # one sign alone carries the artefact
    alone = shifts[0::2] / 2e-15
    assert numpy.max(numpy.abs(alone - true_sensitivity(found[0::2]))) > 50.0


def test_phase_read_from_the_wrong_node_edge_is_caught():
    phases = (numpy.arange(12) + 0.5) / 12
    kicks = jitter.kick_plan(4.9e-9, 1e-9, phases, 5, 2e-15)
    rises, falls, node = kicked_crossings(kicks)
    found, shifts, _, _ = jitter.kick_shifts(rises, falls, node + 0.5e-9, kicks, 2.0, 1e-9)
    wrong = jitter.pair_sensitivity(found, shifts, kicks)
    assert numpy.max(numpy.abs(wrong.values - true_sensitivity(wrong.phases))) > 1000.0


def test_pairs_start_with_the_positive_kick():
    phases = (numpy.arange(8) + 0.5) / 8
    kicks = jitter.kick_plan(4.9e-9, 1e-9, phases, 5, 2e-15)
    rises, falls, node = kicked_crossings(kicks)
    found, shifts, _, _ = jitter.kick_shifts(rises, falls, node, kicks, 2.0, 1e-9)
    swapped = [jitter.Kick(kick.time, -kick.charge) for kick in kicks]
    with pytest.raises(MeasurementError):
        jitter.pair_sensitivity(found, shifts, swapped)


@pytest.mark.parametrize("change", ["late_kick", "settle", "garbled", "short"])
def test_kick_shifts_refuse_bad_input(change):
    phases = (numpy.arange(6) + 0.5) / 6
    kicks = jitter.kick_plan(4.9e-9, 1e-9, phases, 5, 2e-15)
    rises, falls, node = kicked_crossings(kicks, cycles=80)
    settle = 2.0
    if change == "late_kick":
        kicks = kicks + [jitter.Kick(90e-9, 2e-15)]
    elif change == "settle":
        settle = 6.0
    elif change == "garbled":
        rises = rises.copy()
        rises[10] = numpy.nan
    else:
        rises, falls = rises[:3], falls[:3]
    with pytest.raises(MeasurementError):
        jitter.kick_shifts(rises, falls, node, kicks, settle, 1e-9)


def test_pairs_must_land_together():
    kicks = [jitter.Kick(1e-9, 2e-15), jitter.Kick(6e-9, -2e-15)]
    with pytest.raises(MeasurementError):
        jitter.pair_sensitivity([0.1, 0.3], [1e-12, -1e-12], kicks)
    with pytest.raises(MeasurementError):
        jitter.pair_sensitivity([0.1], [1e-12], kicks[:1])


# Device noise through the sensitivity

PHASES = numpy.arange(48) / 48


def test_white_noise_adds_as_the_mean_square():
    sensitivity = jitter.Sensitivity(numpy.arange(4) / 4, numpy.full(4, 2e3))
    white = [{"a": 1e-22} for _ in PHASES]
    flicker = [{"a": numpy.zeros(3)} for _ in PHASES]
    rates = jitter.stage_rates(sensitivity, PHASES, white, flicker)
    assert rates["a"][0] == pytest.approx(4e6 * 1e-22, rel=1e-12, abs=0)
    assert rates["a"][1] == pytest.approx(numpy.zeros(3), rel=1e-9, abs=0)


def test_flicker_follows_the_mean_of_the_sensitivity_where_the_device_conducts():
    grid = numpy.linspace(0, 1, 721)[:-1]
    sensitivity = jitter.Sensitivity(grid, 1e3 * numpy.sin(2 * numpy.pi * grid))
    slow = numpy.array([1e-18, 1e-19])
    # conducting in the first half only: mean of h sqrt(S) is sqrt(S) 1e3 / pi
    flicker = [{"up": slow * (phase < 0.5), "both": slow} for phase in PHASES]
    white = [{"up": 0.0, "both": 0.0} for _ in PHASES]
    rates = jitter.stage_rates(sensitivity, PHASES, white, flicker)
    assert rates["up"][1] == pytest.approx(slow * (1e3 / math.pi) ** 2, rel=0.01, abs=0)
    assert numpy.all(rates["both"][1] < 1e-6 * rates["up"][1])


@pytest.mark.parametrize("change", ["uneven", "devices", "negative", "few"])
def test_stage_rates_refuse_bad_input(change):
    sensitivity = jitter.Sensitivity(numpy.arange(4) / 4, numpy.array([1e3, 0.0, -1e3, 0.0]))
    phases = PHASES.copy()
    white = [{"a": 1e-22} for _ in PHASES]
    flicker = [{"a": numpy.ones(2) * 1e-20} for _ in PHASES]
    if change == "uneven":
        phases = phases * 0.5
    elif change == "devices":
        white[3] = {"b": 1e-22}
    elif change == "negative":
        white[3] = {"a": -1e-22}
    else:
        phases, white, flicker = phases[:4], white[:4], flicker[:4]
    with pytest.raises(MeasurementError):
        jitter.stage_rates(sensitivity, phases, white, flicker)


def test_kvco_from_sensitivity_has_the_right_sign():
    # charge into a node makes the edges early (h < 0), and more vctrl pushes more charge, so the ring speeds up
    sensitivity = jitter.Sensitivity(numpy.arange(4) / 4, numpy.full(4, -500.0))
    kvco = jitter.kvco_from_sensitivity(sensitivity, PHASES, numpy.full(PHASES.size, 1e-3), 1e9)
    assert kvco == pytest.approx(3 * 1e9 * 500.0 * 1e-3, rel=1e-9, abs=0)


def test_frequency_sensitivities_from_coupled_runs():
    slopes = (1.5e9, -1.0e9)

    def run(first, second):
        return (1e9 + slopes[0] * (first - 1.0) + slopes[1] * (second - 0.75), first, second)

    found = jitter.frequency_sensitivities(run(1.0, 0.75), [run(1.004, 0.747), run(0.9995, 0.756)])
    assert found == pytest.approx(slopes, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        jitter.frequency_sensitivities(run(1.0, 0.75), [run(1.004, 0.747), run(1.008, 0.744)])


def three_node_run(levels, slopes=(1.5e9, -1.0e9, 0.2e9), base=(0.6, 1.1, 0.9)):
    return (1e9 + sum(slope * (level - start) for slope, level, start in zip(slopes, levels, base)), *levels)


def test_frequency_sensitivities_of_three_nodes_in_either_order():
    base = three_node_run((0.6, 1.1, 0.9))
    runs = [three_node_run((0.604, 1.098, 0.9)), three_node_run((0.6, 1.106, 0.901)), three_node_run((0.599, 1.1, 0.905))]
    assert jitter.frequency_sensitivities(base, runs) == pytest.approx((1.5e9, -1.0e9, 0.2e9), rel=1e-9, abs=0)
    assert jitter.frequency_sensitivities(base, runs[::-1]) == pytest.approx((1.5e9, -1.0e9, 0.2e9), rel=1e-9, abs=0)


@pytest.mark.parametrize("change", ["dependent", "short", "nan"])
def test_frequency_sensitivities_refuse_bad_runs(change):
    base = three_node_run((0.6, 1.1, 0.9))
    runs = [three_node_run((0.604, 1.098, 0.9)), three_node_run((0.6, 1.106, 0.901)), three_node_run((0.599, 1.1, 0.905))]
    if change == "dependent":
        runs[2] = three_node_run((0.608, 1.096, 0.9))
    elif change == "short":
        runs = runs[:2]
    else:
        runs[1] = (math.nan, 0.6, 1.106, 0.901)
    with pytest.raises(MeasurementError):
        jitter.frequency_sensitivities(base, runs)


def test_bias_slopes_drop_a_logic_level_in_either_order():
    def run(first, second, logic):
        return (1e9 + 1.5e9 * (first - 0.6) - 1.0e9 * (second - 1.1), first, second, logic)

    runs = [run(0.6, 1.1, 1.8), run(0.604, 1.098, 1.8), run(0.6, 1.106, 1.8), run(0.6, 1.1, 1.79999)]
    nodes, slopes, levels = jitter.bias_slopes(["xring.nstarve", "xring.vi_d", "xring.bandb"], runs, 1.8, 0.05)
    assert nodes == ("xring.nstarve", "xring.vi_d")
    assert slopes == pytest.approx((1.5e9, -1.0e9), rel=1e-9, abs=0)
    assert levels["xring.bandb"] == pytest.approx(1.8, rel=1e-12, abs=0)
    swapped = [[row[0], row[2], row[1], row[3]] for row in (runs[0], runs[2], runs[1], runs[3])]
    nodes, slopes, _ = jitter.bias_slopes(["xring.vi_d", "xring.nstarve", "xring.bandb"], swapped, 1.8, 0.05)
    assert nodes == ("xring.vi_d", "xring.nstarve")
    assert slopes == pytest.approx((-1.0e9, 1.5e9), rel=1e-9, abs=0)


@pytest.mark.parametrize("change", ["all_logic", "missing_run", "short_run", "high_impedance"])
def test_bias_slopes_refuse_bad_input(change):
    runs = [(1e9, 0.6, 1.1), (1.006e9, 0.604, 1.098), (0.994e9, 0.6, 1.106)]
    if change == "all_logic":
        runs = [(1e9, 0.02, 1.79), (1e9, 0.021, 1.79), (1e9, 0.02, 1.791)]
    elif change == "high_impedance":
        runs[2] = (0.9e9, 0.6, 1.2)
    elif change == "missing_run":
        runs = runs[:2]
    else:
        runs[1] = (1.006e9, 0.604)
    with pytest.raises(MeasurementError):
        jitter.bias_slopes(["xring.nstarve", "xring.vi_d"], runs, 1.8, 0.05)


# Rawfiles and devices

VECTORS = {
    "frequency": [1e3, 1e6],
    "inoise_spectrum": [1.0, 1.0],
    "onoise_spectrum": [5e-9, 1e-10],
    "onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8": [5e-10, 5e-11],
    "onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8.1overf": [4e-10, 4e-12],
    "onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8.id": [3e-10, 3e-11],
    "onoise_r.xbias.xr1.x0.rbody": [2e-11, 2e-11],
    "onoise_r.xbias.xr1.x0.rbody_1overf": [0.0, 0.0],
    "onoise_r.xbias.xr1.x0.rbody_thermal": [2e-11, 2e-11],
    "onoise_r.xbias.xr1.x0.rhead": [1e-11, 1e-11],
    "onoise_r.xbias.xr1.x0.rhead_thermal": [1e-11, 1e-11],
    "onoise_d.xbias.xr0.xd0.dsky130_fd_pr__diode_pw2nd_05v5": [6e-12, 6e-12],
    "onoise_d.xbias.xr0.xd0.dsky130_fd_pr__diode_pw2nd_05v5_id": [6e-12, 6e-12],
}


def write_raw(path, vectors=VECTORS, flags="real"):
    names = list(vectors)
    points = len(vectors["frequency"])
    lines = ["Title: * held", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rawfile_devices_split_white_and_flicker(tmp_path):
    raw = jitter.read_raw(write_raw(tmp_path / "held.raw"))
    assert raw["frequency"] == pytest.approx([1e3, 1e6], rel=1e-9, abs=0)
    devices = jitter.device_noise(raw)
    assert sorted(devices) == ["xbias.xr0", "xbias.xr1", "xring.xminv_n1"]
    white, flicker = devices["xring.xminv_n1"]
    assert flicker == pytest.approx([16e-20, 16e-24], rel=1e-9, abs=0)
    assert white == pytest.approx([25e-20 - 16e-20, 25e-22 - 16e-24], rel=1e-9, abs=0)
    # the resistor's body and heads add up as one device
    assert devices["xbias.xr1"][0] == pytest.approx([5e-22, 5e-22], rel=1e-9, abs=0)
    assert devices["xbias.xr0"][1] == pytest.approx([0.0, 0.0], rel=1e-9, abs=0)


@pytest.mark.parametrize("change", ["count", "flags", "missing", "text"])
def test_rawfile_refuses_garbled_input(tmp_path, change):
    path = write_raw(tmp_path / "held.raw", flags="complex" if change == "flags" else "real")
    if change == "count":
        path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    elif change == "missing":
        path = tmp_path / "nothing.raw"
    elif change == "text":
        path.write_text(path.read_text().replace("6.000000000000000e-12", "six", 1))
    with pytest.raises(MeasurementError):
        jitter.read_raw(path)


@pytest.mark.parametrize("vector, device", [
    ("onoise.m.xring.xmstarve_n1.msky130_fd_pr__nfet_01v8", "xring.xmstarve_n1"),
    ("onoise_r.xpump.xvcp.xleg3.xr10.x0.rbody", "xpump.xvcp.xleg3.xr10"),
    ("onoise_d.xring.xrbranch_a2.xdnw1.dsky130_fd_pr__model__parasitic__diode_pw2dn", "xring.xrbranch_a2"),
    ("onoise_r.rhold", "rhold"),
])
def test_instance_of_noise_vectors(vector, device):
    assert jitter.instance_of(vector) == device


def test_nan_generator_under_a_finite_total_is_read(tmp_path):
    vectors = dict(VECTORS)
    vectors["onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8.id"] = [math.nan, 3e-11]
    devices = jitter.device_noise(jitter.read_raw(write_raw(tmp_path / "held.raw", vectors)))
    assert devices["xring.xminv_n1"][1] == pytest.approx([16e-20, 16e-24], rel=1e-9, abs=0)


@pytest.mark.parametrize("vector", ["onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8",
                                    "onoise.m.xring.xminv_n1.msky130_fd_pr__nfet_01v8.1overf",
                                    "onoise_r.xbias.xr1.x0.rhead"])
def test_nan_in_a_total_or_flicker_fails(tmp_path, vector):
    vectors = dict(VECTORS)
    vectors[vector] = [1e-11, math.nan]
    raw = jitter.read_raw(write_raw(tmp_path / "held.raw", vectors))
    with pytest.raises(MeasurementError):
        jitter.device_noise(raw)


def test_instance_of_refuses_other_vectors():
    with pytest.raises(MeasurementError):
        jitter.instance_of("inoise_spectrum")


# Source classes and the pump's duty

# A ring unlike the built one: stages in a subcircuit, a two-part low-pass on nbias, a band-switched share
# of the V-to-I, and a bank switch driven from an inner logic net
RING_TEXT = """
.subckt stage in out bias_p bias_n on vdd vss
xpull top bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4
xup out in top vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xdown out in bottom vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xgate bottom on foot vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
xsink foot bias_n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5
+ w=2
cwire out vss 2f
.ends
.subckt ring_vco vctrl band[3] band[2] band[1] band[0] nbias enable ring_out vdd vss
xfilter_a nbias quiet_mid vss sky130_fd_pr__res_high_po_1p41 l=100
xfilter_b quiet_mid quiet vss sky130_fd_pr__res_high_po_1p41 l=100
xhold quiet vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xshare pgate quiet vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4
xdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8
xconvert pgate vctrl source vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4
rsource source vss 2k
xstep pgate band[3] stepped vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xstep_input stepped vctrl vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2
xmirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8
xdiode_n ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2
xinvert_p bandb band[0] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
xinvert_n bandb band[0] vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
xs1 s3 s1 pgate ngate enable vdd vss stage
xs2 s1 s2 pgate ngate enable vdd vss stage
xs3 s2 s3 pgate ngate enable vdd vss stage
xswitch plate bandb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xbank s1 plate sky130_fd_pr__cap_mim_m3_1 w=2 l=7
xtap_p ring_out s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xtap_n ring_out s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends
"""
RING_ARGUMENTS = (("s1", "s2", "s3"), ("vdd", "vss"), "nbias")
STAGE_PARTS = ("xpull", "xup", "xdown", "xgate", "xsink", "cwire")


def test_ring_devices_by_their_nets():
    ring = jitter.ring_devices(RING_TEXT, "ring_vco", *RING_ARGUMENTS)
    stage = {f"xs{index}.{part}" for index in (1, 2, 3) for part in STAGE_PARTS}
    assert ring.stage == stage | {"xswitch", "xbank", "xtap_p", "xtap_n"}
    assert ring.lowpass == {"xfilter_a", "xfilter_b"}
    assert ring.chain == {"xhold", "xshare", "xdiode", "xconvert", "rsource", "xstep", "xstep_input", "xmirror",
                          "xdiode_n", "xinvert_p", "xinvert_n"}
    assert ring.bias_nets == ("pgate", "ngate", "bandb")
    assert ring.counts() == {"stage": {"mos": 18, "capacitor": 4}, "chain": {"mos": 9, "resistor": 1, "capacitor": 1},
                             "lowpass": {"resistor": 2}}


def test_ring_devices_ignore_names():
    renamed = RING_TEXT
    for old, new in (("xsink", "xm7"), ("xdiode_n", "xm3"), ("xfilter_a", "xr9"), ("xswitch", "xm1"), ("pgate", "n5")):
        renamed = renamed.replace(old, new)
    ring = jitter.ring_devices(renamed, "ring_vco", *RING_ARGUMENTS)
    assert {"xs1.xm7", "xm1"} <= ring.stage and "xm3" in ring.chain and "xr9" in ring.lowpass
    assert ring.bias_nets == ("n5", "ngate", "bandb")


def test_the_built_ring_splits_as_its_stages():
    text = (Path(__file__).parent.parent / "build" / "xschem" / "ring_vco.spice")
    if not text.exists():
        pytest.skip("the netlists are not built")
    ring = jitter.ring_devices(text.read_text(), "ring_vco", *RING_ARGUMENTS)
    assert {"xmstarve_n1", "xminv_p3", "xmseries2", "xmhold13", "xmband33", "xmtap_p1", "xmcopy_n31"} <= ring.stage
    assert {"xmdiode_n", "xmfixed", "xmmirror_a", "xrpair", "xmtail_b"} <= ring.chain
    assert set(ring.bias_nets) == {"nstarve", "vi_d"}


@pytest.mark.parametrize("change", ["stage_node", "port", "device", "nodes", "cell", "no_bias"])
def test_ring_devices_refuse_bad_netlists(change):
    text, arguments = RING_TEXT, list(RING_ARGUMENTS)
    if change == "stage_node":
        arguments[0] = ("s1", "s2", "s4")
    elif change == "port":
        arguments[2] = "nbias_filtered"
    elif change == "device":
        text = text.replace("sky130_fd_pr__cap_mim_m3_1 w=2", "sky130_fd_pr__ind_03 w=2")
    elif change == "nodes":
        text = text.replace("xs2 s1 s2 pgate ngate enable vdd vss stage", "xs2 s1 s2 pgate ngate vdd vss stage")
    elif change == "cell":
        text = text.replace(".subckt ring_vco", ".subckt ring_other")
    else:
        text = text.replace("bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt", "vss vdd vdd sky130_fd_pr__pfet_01v8_lvt")
        text = text.replace("foot bias_n vss vss", "foot vdd vss vss").replace("plate bandb vss", "plate band[1] vss")
    with pytest.raises(MeasurementError):
        jitter.ring_devices(text, "ring_vco", *arguments)


RING = jitter.ring_devices(RING_TEXT, "ring_vco", *RING_ARGUMENTS)


@pytest.mark.parametrize("device, kind", [
    ("xring.xs1.xup", "ring_stage"), ("xring.xs3.xsink", "ring_stage"), ("xring.xs2.xgate", "ring_stage"),
    ("xring.xswitch", "ring_stage"), ("xring.xtap_n", "ring_stage"), ("xdiv2.xmn3", "ring_stage"),
    ("xbuffer.xm1", "ring_stage"), ("xring.xdiode_n", "ring_chain"), ("xring.rsource", "ring_chain"),
    ("xring.xfilter_b", "ring_lowpass"), ("xbias.xm8", "bias"), ("xpump.xlf.xr2", "r2"),
    ("xpump.xvcp.xleg3.xr10", "pump"), ("xpfd.xm1", "pump"), ("xwindow.xr1", "window"),
    ("xdrive_band0.xn1", "bench"),
])
def test_source_classes(device, kind, monkeypatch):
    monkeypatch.setattr(jitter_runs, "flat_r2_devices", lambda: frozenset())
    assert jitter_runs.kind(device, RING) == kind


@pytest.mark.parametrize("device", ["xsomething.xm1", "xring.xm99", "xring.xs4.xup"])
def test_unknown_device_has_no_class(device, monkeypatch):
    monkeypatch.setattr(jitter_runs, "flat_r2_devices", lambda: frozenset())
    with pytest.raises(MeasurementError):
        jitter_runs.kind(device, RING)


def test_ring_groups_take_the_ports_by_position():
    text = RING_TEXT.replace("nbias enable ring_out vdd vss\n", "bias_in enable ring_out supply ground\n")
    text = text.replace("xfilter_a nbias", "xfilter_a bias_in").replace(" vdd", " supply").replace(" vss", " ground")
    text = text.replace("enable supply ground stage", "enable supply ground stage")
    ring = jitter_runs.ring_groups(text)
    assert ring.lowpass == {"xfilter_a", "xfilter_b"} and ring.bias_nets == ("pgate", "ngate", "bandb")
    with pytest.raises(MeasurementError):
        jitter_runs.ring_groups(text.replace("ring_out supply ground\n", "ring_out supply\n"))


def test_r2_noise_over_four_kt_per_r(monkeypatch):
    monkeypatch.setattr(jitter_runs, "flat_r2_devices", lambda: frozenset())
    thermal = 4 * 1.380649e-23 * 300.15 / 3000.0
    states = {"idle": {"xpump.xlf.xr2": numpy.array([1e-20, 2 * thermal]), "xpump.xvcp.xleg1.xm1": numpy.array([1.0, 1.0])}}
    noise = jitter_runs.PumpNoise(numpy.array([1e3, 1e9]), states, {})
    assert jitter_runs.r2_noise_ratio(noise, 3000.0, 27.0) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert jitter_runs.r2_noise_ratio(noise, 6000.0, 27.0) == pytest.approx(4.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("devices", [{"xpump.xvcp.xleg1.xm1": 1.0}, {"xpump.xlf.xr2": 1.0, "xpump.xlf.xr2a": 1.0}])
def test_r2_must_have_one_noise_source(devices, monkeypatch):
    monkeypatch.setattr(jitter_runs, "flat_r2_devices", lambda: frozenset())
    with pytest.raises(MeasurementError):
        jitter_runs.r2_source(devices)


def test_pump_average_weights_the_states_by_duty():
    noise = jitter_runs.PumpNoise(numpy.array([1e3]), {"idle": {"a": 1.0}, "up": {"a": 11.0}, "dn": {"a": 101.0}}, {})
    assert jitter_runs.pump_average(noise, 0.02, 0.01)["a"] == pytest.approx(0.97 + 0.22 + 1.01, rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        jitter_runs.pump_average(noise, 0.7, 0.4)


def test_sensitivity_needs_four_phases():
    with pytest.raises(MeasurementError):
        jitter.Sensitivity(numpy.array([0.1, 0.4, 0.7]), numpy.array([1.0, 2.0, 3.0]))(0.5)


# Source classes when pump_filter is its flat extraction

FLAT = (Path(__file__).parent / "cases" / "pump_filter_flat.spice").read_text()


def test_flat_r2_is_found_by_its_model():
    assert jitter_runs.flat_r2_devices(FLAT) == frozenset({"xpump.x12"})


def test_flat_r2_as_x0_shows_as_the_block():
    text = FLAT.replace("X0 xvcp_xleg3_pd", "X99 xvcp_xleg3_pd").replace("X12 xlf_c1", "X0 xlf_c1")
    assert jitter_runs.flat_r2_devices(text) == frozenset({"xpump"})


def test_flat_block_without_one_r2_fails():
    with pytest.raises(MeasurementError):
        jitter_runs.flat_r2_devices(FLAT.replace("res_high_po_1p41", "res_high_po_0p35"))


def test_flat_devices_take_their_classes(monkeypatch):
    monkeypatch.setattr(jitter_runs, "flat_r2_devices", lambda: frozenset({"xpump.x12"}))
    assert jitter_runs.kind("xpump.x12") == "r2"
    assert jitter_runs.kind("xpump.x11") == "pump"
    assert jitter_runs.kind("xpump") == "pump"
