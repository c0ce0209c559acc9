"""Notes beside the figures name the views that were simulated."""

from pathlib import Path

import pytest

from tilepll import nets, report

CASES = Path(__file__).parent / "cases"

SCHEMATIC = """.subckt pump_filter upb dn preset presetb vpreset vctrl band3 vdd vss
xvcp upb dn band3 vctrl vdd vss vcp
.ends
.subckt vcp upb dn band3 vctrl vdd vss
XM1 pd upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
"""

RING_ONLY = """.subckt ring_vco vctrl out vdd vss
XM1 out vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""

RUN = "the charge runs of detector, pump and filter (transistors, schematic)"


def test_schematic_blocks_keep_their_note():
    assert report.described(RUN, SCHEMATIC) == RUN


def test_flat_pump_filter_is_named_as_extracted():
    flat = (CASES / "pump_filter_flat.spice").read_text()
    assert report.described(RUN, flat) == ("the charge runs of detector, pump and filter (transistors, "
                                           "pump_filter from its extracted layout, the rest from schematics)")


def test_cells_without_pump_filter_are_schematic():
    assert report.described(RUN, RING_ONLY) == RUN


def test_views_are_named_inside_a_longer_note():
    flat = (CASES / "pump_filter_flat.spice").read_text()
    assert report.described(RUN + " at vctrl = 0.600 V", flat).endswith(
        "the rest from schematics) at vctrl = 0.600 V")


def test_a_note_that_names_no_view_is_unchanged():
    flat = (CASES / "pump_filter_flat.spice").read_text()
    assert report.described("the model's ramp", flat) == "the model's ramp"
    assert report.described(None, flat) is None


def test_a_garbled_pump_filter_fails():
    with pytest.raises(nets.NetlistFormError):
        report.described(RUN, ".subckt pump_filter a b\n.ends\n")
