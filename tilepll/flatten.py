"""A flat copy of one cell of the cells' netlist, named as an extracted layout names it.

The benches must run on pump_filter's extracted netlist, which is flat: an inner net x1/n becomes
x1_n and the devices are renumbered. This copy has the schematic's devices in that form, so a bench
can be run on it before the layout exists and its figures compared with the schematic's.
"""

import argparse
import sys
from pathlib import Path

from . import nets


def _split(card):
    """(name, nodes, cell, rest) of an element card, where rest holds the value and the parameters."""
    name, nodes, cell = nets.element(card)
    words = card.split()
    count = 1 + len(nodes) + (1 if name[0] == "x" else 0)
    return name, nodes, cell, words[count:]


def _expand(cells, name, prefix, mapping, numbers, lines):
    for card in cells[name].cards:
        if card.startswith("."):
            raise nets.NetlistFormError(f"{name} holds a {card.split()[0]} line, which a flat copy cannot place")
        instance, nodes, cell, rest = _split(card)
        named = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
        if cell in cells:
            if rest:
                raise nets.NetlistFormError(f"{instance} passes parameters to {cell}")
            inner = dict(zip(cells[cell].ports, named))
            _expand(cells, cell, f"{prefix}{instance}_", inner, numbers, lines)
            continue
        kind = instance[0]
        number = numbers.get(kind, 0)
        numbers[kind] = number + 1
        lines.append(" ".join([f"{kind}{number}", *named, *([cell] if kind == "x" else []), *rest]))


def _reached(cells, name):
    found = set()
    for _, _, cell in nets._elements(cells[name].cards):
        if cell in cells and cell not in found:
            found |= {cell} | _reached(cells, cell)
    return found


def flatten(text, cell=nets.CELL):
    """The netlist with the cell flat and the cells that only it used left out."""
    cells = nets.subcircuits(text)
    if cell not in cells:
        raise nets.NetlistFormError(f"no subcircuit {cell} to flatten")
    ports = cells[cell].ports
    flat = []
    _expand(cells, cell, "", {port: port for port in ports}, {}, flat)
    below = _reached(cells, cell)
    others = set().union(*(_reached(cells, name) | {name} for name in cells if name != cell and name not in below))
    lines = []
    for name, found in cells.items():
        if name == cell:
            lines += [found.header, *flat, f".ends {cell}", ""]
        elif name not in below or name in others:
            lines += [found.header, *found.cards, f".ends {name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the cells' netlist with one cell flat, as extraction names it")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--cell", default=nets.CELL)
    options = parser.parse_args()
    try:
        text = flatten(Path(options.netlist).read_text(), options.cell)
    except nets.NetlistFormError as error:
        sys.exit(str(error))
    Path(options.out).write_text(f"* {options.cell} flat, written by python3 -m tilepll.flatten from "
                                 f"{options.netlist}\n{text}")


if __name__ == "__main__":
    main()
