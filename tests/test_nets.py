"""pump_filter's inner nets in the schematic's hierarchy and in the flat form of its extracted layout."""

from pathlib import Path

import pytest

from tilepll import flatten, loop, nets, pump, strike

ROOT = Path(__file__).resolve().parent.parent
FLAT = (ROOT / "tests/cases/pump_filter_flat.spice").read_text()
SCHEMATIC_PATH = ROOT / "build/xschem/pump_filter.spice"


@pytest.fixture(scope="module")
def schematic():
    if not SCHEMATIC_PATH.is_file():
        pytest.fail(f"{SCHEMATIC_PATH} is missing: run make first")
    return SCHEMATIC_PATH.read_text()


# both forms

def test_schematic_names_the_nets_by_their_path(schematic):
    assert nets.pump_nets(schematic).form == "schematic"
    assert loop.c1_node(schematic) == "xpump.xlf.c1"
    assert strike.pd_node(schematic) == "xpump.xvcp.xleg3.pd"
    assert pump.halves(schematic) == (("upb", "xpump.xvcp.dn_late", "p", "n"), ("dn", "xpump.xvcp.up_late_b", "n", "p"))
    assert pump.held_off_nodes(schematic) == ["xpump.xvcp.xleg5.upper", "xpump.xvcp.xleg5.lower",
                                              "xpump.xvcp.xleg11.upper", "xpump.xvcp.xleg11.lower"]


def test_flat_case_names_the_nets_with_underscores():
    assert nets.pump_nets(FLAT).form == "flat"
    assert loop.c1_node(FLAT) == "xpump.xlf_c1"
    assert strike.pd_node(FLAT) == "xpump.xvcp_xleg3_pd"
    assert pump.halves(FLAT) == (("upb", "xpump.xvcp_dn_late", "p", "n"), ("dn", "xpump.xvcp_up_late_b", "n", "p"))
    assert pump.held_off_nodes(FLAT) == ["xpump.xvcp_xleg4_upper", "xpump.xvcp_xleg4_lower",
                                         "xpump.xvcp_xleg9_upper", "xpump.xvcp_xleg9_lower"]


def test_flat_copy_of_the_schematic_keeps_every_inner_net(schematic):
    hierarchy = nets.pump_nets(schematic)
    flat = nets.pump_nets(flatten.flatten(schematic))
    assert flat.form == "flat"
    assert len(hierarchy.names) > 100
    assert sorted(flat.names) == sorted(name.replace(".", "_") for name in hierarchy.names)
    for path in hierarchy.names:
        assert flat.net(path) == path.replace(".", "_")


def test_flat_copy_keeps_a_cell_below_pump_filter_that_another_cell_uses(schematic):
    text = schematic + ".subckt other in late late_b vdd vss\nxinner in late late_b vdd vss vcp_delay\n.ends\n"
    cells = nets.subcircuits(flatten.flatten(text))
    assert {"pump_filter", "other", "vcp_delay"} <= set(cells)
    assert not {"vcp", "vcp_leg", "vcp_leg_enable", "loop_filter"} & set(cells)
    assert "vcp_delay" not in nets.subcircuits(flatten.flatten(schematic))


def test_continuations_and_comments_are_read():
    text = FLAT.replace("X13 xlf_c1 vss", "* the C1 bank\nX13 xlf_c1\n+ vss")
    text = text.replace("C1 xlf_c1 vss 3.1f", "C1 xlf_c1 vss 3.1f $ wire")
    assert loop.c1_node(text) == "xpump.xlf_c1"


# forms that must fail

GARBLED = {
    "no pump_filter": lambda text: text.replace(".subckt pump_filter", ".subckt pump_only"),
    "unconverted hierarchy": lambda text: text.replace("xvcp_xleg3_pd", "xvcp/xleg3/pd"),
    "dotted hierarchy": lambda text: text.replace("xlf_c1", "xlf.c1"),
    "instance of a missing cell": lambda text: text.replace(".ends", "xvcp upb dn band3 vctrl vdd vss vcp\n.ends"),
    "no .ends": lambda text: text.replace(".ends", ""),
    "two definitions": lambda text: text + text[text.index(".subckt"):],
    "no elements": lambda text: ".subckt pump_filter upb dn preset presetb vpreset vctrl band3 vdd vss\n.ends\n",
    "element of no known kind": lambda text: text.replace("C0 vctrl", "B0 vctrl"),
    "instance without nodes": lambda text: text.replace(".ends", "x99 vcp\n.ends"),
    "leading continuation": lambda text: "+ vss\n" + text,
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_flat_form_fails(garble):
    with pytest.raises(nets.NetlistFormError):
        loop.c1_node(GARBLED[garble](FLAT))


def test_missing_inner_net_fails_in_either_form(schematic):
    with pytest.raises(nets.NetlistFormError, match="xlf_c1"):
        loop.c1_node("\n".join(line for line in FLAT.split("\n") if "xlf_c1" not in line))
    with pytest.raises(nets.NetlistFormError, match="xvcp.xleg3.pd"):
        nets.pump_net("xvcp.xleg3.pd", schematic.replace("xleg3 upb", "xleg33 upb"))
    with pytest.raises(nets.NetlistFormError):
        nets.pump_net("xvcp.vctrl", schematic)


def test_schematic_with_a_missing_cell_fails(schematic):
    with pytest.raises(nets.NetlistFormError, match="vcp_leg_enable"):
        nets.pump_nets(schematic.replace(".subckt vcp_leg_enable", ".subckt vcp_leg_other"))
    with pytest.raises(nets.NetlistFormError, match="ports"):
        nets.pump_nets(schematic.replace("xlf preset presetb vpreset", "xlf preset vpreset"))


def test_held_off_nodes_need_both_floating_nodes_of_each_leg():
    with pytest.raises(pump.measure.MeasurementError):
        pump.held_off_nodes(FLAT.replace("xvcp_xleg9_lower", "xvcp_xleg9_bottom"))
    no_legs = FLAT.replace("_upper", "_top").replace("_lower", "_bottom")
    with pytest.raises(pump.measure.MeasurementError):
        pump.held_off_nodes(no_legs)
