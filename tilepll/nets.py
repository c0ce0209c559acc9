"""Inner nets of pump_filter, named as the cells' netlist holds them."""

import re
from collections import namedtuple
from functools import lru_cache

from . import measure, sim

CELL = "pump_filter"
KIT_PREFIX = "sky130_"

# Terminal counts of the primitive elements that a netlist may hold
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3, "j": 3}


Subcircuit = namedtuple("Subcircuit", "ports cards header")


class NetlistFormError(measure.MeasurementError):
    """pump_filter is missing from the cells' netlist, or is neither its schematic nor a flat extraction."""


def cards(text):
    """Lines of a SPICE text, lower case, continuations joined and comments dropped."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistFormError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in the text, in its order."""
    found = {}
    current = None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistFormError("a .subckt line without a name")
            if current is not None:
                raise NetlistFormError(f"subcircuit {current[0]} has no .ends before {words[1]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [], card)
        elif words[0] == ".ends":
            if current is None:
                raise NetlistFormError(".ends without a .subckt")
            if current[0] in found:
                raise NetlistFormError(f"subcircuit {current[0]} is defined twice")
            found[current[0]] = Subcircuit(*current[1:])
            current = None
        elif current is not None:
            current[2].append(card)
    if current is not None:
        raise NetlistFormError(f"subcircuit {current[0]} has no .ends")
    return found


def element(card):
    """(instance name, nodes, cell or model) of an element card; the cell is None for a primitive with a value."""
    words = []
    for word in card.split():
        if "=" in word or word == "params:":
            break
        words.append(word)
    kind = words[0][0]
    if kind == "x":
        if len(words) < 3:
            raise NetlistFormError(f"instance {words[0]} has no nodes")
        return words[0], words[1:-1], words[-1]
    if kind in TERMINALS:
        count = TERMINALS[kind]
        if len(words) < count + 1:
            raise NetlistFormError(f"element {words[0]} has fewer than {count} nodes")
        return words[0], words[1:count + 1], None
    raise NetlistFormError(f"element {words[0]} is of no kind that the netlist readers know")


def _elements(body):
    return [element(card) for card in body if not card.startswith(".")]


class PumpNets:
    """pump_filter's inner nets in one of two forms. In the schematic a net is named by its path through
    the instances (xvcp.xleg3.pd); in a flat extraction the path's dots become underscores (xvcp_xleg3_pd)."""

    def __init__(self, text):
        cells = subcircuits(text)
        if CELL not in cells:
            raise NetlistFormError(f"no subcircuit {CELL} in the cells' netlist")
        elements = _elements(cells[CELL].cards)
        if not elements:
            raise NetlistFormError(f"{CELL} holds no elements")
        if any(cell in cells for _, _, cell in elements):
            self.form = "schematic"
            self.names = _hierarchy(cells, CELL, "", ())
        else:
            self.form = "flat"
            self.names = _inner(cells, CELL)
            odd = sorted(name for name in self.names if "." in name or "/" in name)
            if odd:
                raise NetlistFormError(f"the flat {CELL} has nets named with a separator ({', '.join(odd[:3])}), "
                                       "not in the x1_n form")
        folded = {}
        for name in self.names:
            other = folded.setdefault(name.replace(".", "_"), name)
            if other != name:
                raise NetlistFormError(f"nets {other} and {name} of {CELL} fold to one flat name")

    def net(self, path):
        """The netlist's name of the inner net at path, written with dots (xvcp.xleg3.pd)."""
        name = path.lower() if self.form == "schematic" else path.lower().replace(".", "_")
        if name not in self.names:
            raise NetlistFormError(f"no inner net {name} in the {self.form} {CELL}")
        return name

    def matching(self, pattern):
        """Every inner net whose flat name (dots as underscores) matches the pattern whole, as the
        netlist names it, in the order of first appearance."""
        return [name for name in self.names if re.fullmatch(pattern, name.replace(".", "_"))]


def _inner(cells, name):
    """Nodes of a cell that are not its ports, in the order of first appearance."""
    ports, body, _ = cells[name]
    found = []
    for _, nodes, cell in _elements(body):
        if cell is not None and cell not in cells and not cell.startswith(KIT_PREFIX):
            raise NetlistFormError(f"{name} holds an instance of {cell}, which is neither a cell of the "
                                   "netlist nor a kit device")
        found += [node for node in nodes if node not in ports and node != "0" and node not in found]
    return found


def _hierarchy(cells, name, prefix, above):
    if name in above:
        raise NetlistFormError(f"{name} holds itself")
    found = [prefix + node for node in _inner(cells, name)]
    for instance, nodes, cell in _elements(cells[name].cards):
        if cell in cells:
            if len(nodes) != len(cells[cell].ports):
                raise NetlistFormError(f"{instance} in {name} has {len(nodes)} nodes for the "
                                       f"{len(cells[cell].ports)} ports of {cell}")
            found += _hierarchy(cells, cell, f"{prefix}{instance}.", above + (name,))
    return found


@lru_cache(maxsize=4)
def _parsed(text):
    return PumpNets(text)


def pump_nets(text=None):
    """pump_filter's nets in the given netlist text, or in the cells' netlist that the benches simulate."""
    return _parsed(sim.netlist().read_text() if text is None else text)


def pump_net(path, text=None):
    return pump_nets(text).net(path)
