"""Figures as the sign-off reads them: one 'name = number' line each, with the run that made it."""

import math
from functools import lru_cache

SCHEMATIC = "schematic)"


@lru_cache(maxsize=None)
def views(text=None):
    """How the blocks under test were made: all from their schematics, or pump_filter from its layout."""
    from . import nets

    try:
        form = nets.pump_nets(text).form
    except nets.NetlistFormError:
        if "pump_filter" in (text if text is not None else nets.sim.netlist().read_text()).lower():
            raise
        return "schematic"
    return "schematic" if form == "schematic" else "pump_filter from its extracted layout, the rest from schematics"


def described(run, text=None):
    """A run's note, with the views named wherever it says 'schematic)'."""
    if run and SCHEMATIC in run:
        return run.replace(SCHEMATIC, views(text) + ")")
    return run


def figure(name, value, run=None):
    if value is None or isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{name} has no measured value")
    print(f"{name} = {float(value):.6g}" + (f"   from {described(run)}" if run else ""), flush=True)


def note(text):
    """A log line that is no figure."""
    print(f"# {text}", flush=True)
