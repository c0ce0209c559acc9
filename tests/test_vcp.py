"""Known answers for the vcp bench: inner net names, the filter's charge, pulse pairs and the strike figure."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from tilepll import measure, vcp

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED = """* pump_filter, extracted by Magic
.subckt pump_filter upb dn preset presetb vpreset vctrl band3 vdd vss
X0 xvcp_xleg3_pd upb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 xlf_c1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 vss xlf_c1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 xlf_c1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 vctrl vss sky130_fd_pr__cap_mim_m3_1 l=40 w=30
Cw0 vctrl vss 3e-16
Cw1 xvcp_xleg3_pd vctrl 2e-17
Cw2 xlf_c1 vss 7e-13
Cw3 vss xlf_c1 1e-13
Cw4 vctrl vctrl 5e-15
.ends pump_filter
"""

SCHEMATIC = """.subckt pump_filter upb dn preset presetb vpreset vctrl band3 vdd vss
xvcp upb dn band3 vctrl vdd vss vcp
xlf preset presetb vpreset vctrl vdd vss loop_filter
.ends
"""

LOOP_FILTER = """.subckt loop_filter vctrl preset presetb vpreset vdd vss
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=40 MF=4 m=4
XR2 c1 vctrl vss sky130_fd_pr__res_high_po_1p41 L=6.95 mult=1 m=1
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=108 m=108
.ends
"""


# inner nets

def test_extracted_inner_nets_are_flat_names_under_the_instance():
    found = vcp.nodes(EXTRACTED)
    assert found.c1 == "x1.xlf_c1"
    assert found.drain(3) == "x1.xvcp_xleg3_pd"


def test_schematic_inner_nets_are_dotted():
    found = vcp.nodes(SCHEMATIC)
    assert found.c1 == "x1.xlf.c1"
    assert found.drain(7) == "x1.xvcp.xleg7.pd"


def test_a_block_with_neither_naming_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.nodes(EXTRACTED.replace("xlf_c1", "net_12_5"))


def test_a_netlist_without_the_block_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.nodes(EXTRACTED.replace(".subckt pump_filter", ".subckt other"))


# wiring on the filter nodes

def test_wiring_adds_each_capacitor_on_the_net_in_either_terminal_order():
    assert vcp.wiring(EXTRACTED, "xlf_c1") == pytest.approx(8e-13)
    assert vcp.wiring(EXTRACTED, "vctrl") == pytest.approx(3.2e-16)


def test_wiring_of_a_schematic_is_none():
    assert vcp.wiring(SCHEMATIC, "vctrl") == 0


def test_a_wiring_capacitor_without_a_value_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.wiring(EXTRACTED.replace("Cw2 xlf_c1 vss 7e-13", "Cw2 xlf_c1 vss seven"), "xlf_c1")


def test_a_wiring_capacitor_with_a_missing_terminal_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.wiring(EXTRACTED.replace("Cw0 vctrl vss 3e-16", "Cw0 vctrl 3e-16"), "vctrl")


def test_the_filter_holds_the_drawn_mim_and_its_wiring():
    found = vcp.filter_of(EXTRACTED)
    assert found.c2 == pytest.approx(2.4e-12 + 3.2e-16)
    assert found.c1 == pytest.approx(3.6e-12 + 8e-13)
    assert found.vctrl_share == pytest.approx(3.2e-16 / found.c2)


def test_the_schematic_filter_counts_each_unit_by_its_multiplier():
    found = vcp.filter_of(SCHEMATIC + LOOP_FILTER)
    assert found.c2 == pytest.approx(9.6e-12)
    assert found.c1 == pytest.approx(194.4e-12)
    assert found.wiring_c1 == 0


def test_a_mim_unit_without_its_size_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.filter_of(EXTRACTED.replace("X3 xlf_c1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
                                        "X3 xlf_c1 vss sky130_fd_pr__cap_mim_m3_1 l=30"))


def test_a_filter_node_without_mim_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.filter_of(EXTRACTED.replace("X4 vctrl vss", "X4 vss vctrl"))


def test_the_filter_charge_weighs_each_node_by_its_own_capacitance():
    found = vcp.Filter(c2=2e-12, c1=30e-12)
    assert found.charge([1.0, 1.1], [1.0, 1.0]) == pytest.approx([32e-12, 32.2e-12])
    assert found.charge([1.0], [1.1]) == pytest.approx([35e-12])


# pulse pairs

def _pulse_widths(line):
    """Widths of a pwl source's pulses, from the middles of its edges, and its first level."""
    points = [(float(time), int(level)) for time, level in re.findall(r"(\S+) \{(\d)\*vdd\}", line.split("pwl(")[1])]
    edges = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] != b[1]]
    return [end - start for start, end in zip(edges[::2], edges[1::2])], points[0][1]


def test_a_later_feedback_lengthens_up_by_the_offset():
    (up, dn), ends = vcp.pair_lines([100e-12, -100e-12], first_end=5e-9, spacing=15e-9, width=200e-12, edge=20e-12)
    up_widths, up_idle = _pulse_widths(up)
    dn_widths, dn_idle = _pulse_widths(dn)
    assert up_idle == 1 and dn_idle == 0
    assert up_widths == pytest.approx([300e-12, 200e-12])
    assert dn_widths == pytest.approx([200e-12, 300e-12])
    assert ends == pytest.approx([5e-9, 20e-9])


def test_pairs_without_offsets_hold_both_sources_idle():
    (up, dn), ends = vcp.pair_lines([])
    assert up == "vupb upb_src 0 {1*vdd}" and dn == "vdn dn_src 0 {0*vdd}"
    assert ends == []


def test_pairs_that_would_overlap_fail():
    with pytest.raises(measure.MeasurementError):
        vcp.pair_lines([0.0, 16e-9], spacing=15e-9)


# charge per pair and per strike

def test_a_run_leads_with_one_pair_at_its_first_offset():
    assert vcp.warmed([30e-12, -20e-12]) == [30e-12, 30e-12, -20e-12]


def test_a_run_without_offsets_fails():
    with pytest.raises(measure.MeasurementError):
        vcp.warmed([])


def test_pair_charges_drop_the_warm_up_pair(tmp_path, monkeypatch):
    # filter charge steps by -3, +1 and -2 fC at the three pair ends; the first is the warm-up pair
    ends = [5e-9, 20e-9, 35e-9]
    time = numpy.linspace(0, 50e-9, 5001)
    steps = numpy.zeros_like(time)
    for end, step in zip(ends, (-3e-15, 1e-15, -2e-15)):
        steps += numpy.where(time > end, step, 0.0)
    c2, c1 = 2.4e-12 + 3.2e-16, 3.6e-12 + 8e-13
    found = {}

    def run(body, folder, name, title=None):
        found["body"] = body
        return "ngspice process CPU seconds: 1.0\n", {}

    monkeypatch.setattr(vcp.sim, "run", run)
    monkeypatch.setattr(vcp.waveform, "read_wrdata",
                        lambda path: {"time": time, "v(vctrl)": steps / (c1 + c2), "v(x1.xlf_c1)": steps / (c1 + c2)})
    charges = vcp.Bench(tmp_path, EXTRACTED).pair_charges(0.9, [40e-12, -40e-12], "points")
    assert charges == pytest.approx([1e-15, -2e-15], rel=1e-6)
    upb = next(line for line in found["body"].split("\n") if line.startswith("vupb"))
    widths, _ = _pulse_widths(upb)
    assert widths == pytest.approx([240e-12, 240e-12, 200e-12], abs=1e-15)


def test_window_charges_give_each_pairs_step():
    time = numpy.linspace(0, 65e-9, 6501)
    ends = [5e-9, 20e-9, 35e-9, 50e-9]
    steps = [2e-15, -1e-15, 0.5e-15, 3e-15]
    charge = 1e-12 + sum(step * (time >= end + 1e-9) for step, end in zip(steps, ends))
    assert vcp.window_charges(time, charge, ends) == pytest.approx(steps, abs=1e-21)


def test_window_charges_outside_the_run_fail():
    time = numpy.linspace(0, 30e-9, 301)
    with pytest.raises(measure.MeasurementError):
        vcp.window_charges(time, time * 0, [5e-9, 20e-9])


def test_window_charges_of_a_garbled_run_fail():
    time = numpy.linspace(0, 65e-9, 651)
    charge = numpy.zeros_like(time)
    charge[100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        vcp.window_charges(time, charge, [5e-9])
    with pytest.raises(measure.MeasurementError):
        vcp.window_charges(time[::-1], charge * 0, [5e-9])


def test_struck_charge_is_the_step_beyond_the_quiet_drift():
    time = numpy.linspace(0, 55e-9, 5501)
    drift = 1e-12 + 1e-8 * time
    struck = drift + 20e-15 * (time > 5.3e-9)
    assert vcp.struck_charge((time, drift), (time, struck)) == pytest.approx(20e-15, rel=1e-6)
    assert vcp.struck_charge((time, drift), (time, drift - 7e-15 * (time > 6e-9))) == pytest.approx(-7e-15, rel=1e-6)


def test_struck_charge_needs_the_whole_span():
    time = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(measure.MeasurementError):
        vcp.struck_charge((time, time * 0), (time, time * 0))


def test_strike_sources_drain_the_nmos_and_feed_the_pmos_drain():
    nmos = vcp.strike_source("nmos", "x1.pd")
    pmos = vcp.strike_source("pmos", "x1.pd")
    assert nmos.split()[1:3] == ["x1.pd", "0"]
    assert pmos.split()[1:3] == ["vdd", "x1.pd"]
    peak = float(re.search(r"exp\(0 (\S+)", nmos)[1])
    assert peak * (200e-12 - 10e-12) == pytest.approx(500e-15, rel=1e-5)
    with pytest.raises(measure.MeasurementError):
        vcp.strike_source("both", "x1.pd")


# the figure

def test_strike_equivalent_takes_the_larger_charge_over_the_gain():
    assert vcp.strike_equivalent(-20e-15, 30e-15, 60e-6) == pytest.approx(500e-12)
    assert vcp.strike_equivalent(-30e-15, 20e-15, 60e-6) == pytest.approx(500e-12)
    assert vcp.strike_equivalent(-30e-15, 20e-15, 120e-6) == pytest.approx(250e-12)


def test_strike_charges_of_the_wrong_sign_fail():
    with pytest.raises(measure.MeasurementError):
        vcp.strike_equivalent(20e-15, 30e-15, 60e-6)
    with pytest.raises(measure.MeasurementError):
        vcp.strike_equivalent(-20e-15, -30e-15, 60e-6)


def test_a_missing_or_negative_gain_fails():
    for gain in (0.0, -60e-6, float("nan"), None):
        with pytest.raises(measure.MeasurementError):
            vcp.strike_equivalent(-20e-15, 30e-15, gain)


# the command

def test_the_bench_fails_without_a_figure_on_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(EXTRACTED.replace("xlf_c1", "net_12_5"))
    environment = dict(os.environ, TILEPLL_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches/vcp.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "strike_equivalent_ps" not in done.stdout


def test_the_bench_fails_without_a_netlist(tmp_path):
    environment = dict(os.environ, TILEPLL_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path / "run"))
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches/vcp.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "strike_equivalent_ps" not in done.stdout
