#!/usr/bin/env python3
"""vcp bench: charge that a 500 fC strike on a pump drain sends into the filter, over the pump's own gain."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, measure, sim, vcp  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

NETLIST = "the netlist's wiring capacitors ({made})"
GAIN_RUN = "the pulse-pair runs at VDD/2 (transistors, {made})"
STRIKE_RUN = "the {kind}-drain strike and quiet runs at {level} (transistors, {made})"
CASES = (("nmos", "NMOS", "2VDD/3", 2 / 3), ("pmos", "PMOS", "VDD/3", 1 / 3))


def measure_all(bench, vdd):
    made = "extracted layout" if bench.nodes.c1.endswith("xlf_c1") else "schematic"
    found = bench.filter
    figure("wiring_vctrl_ff", found.wiring_vctrl * 1e15, NETLIST.format(made=made))
    figure("wiring_c1_ff", found.wiring_c1 * 1e15, NETLIST.format(made=made))
    figure("wiring_share_difference_pct", 100 * (found.vctrl_share - found.c1_share), NETLIST.format(made=made))

    where = GAIN_RUN.format(made=made)
    offset, lagging, leading, clear = bench.gain(vdd / 2)
    gain = (lagging + leading) / 2
    figure("offset_ps", offset * 1e12, where)
    figure("gain_lag_ua", lagging * 1e6, where)
    figure("gain_lead_ua", leading * 1e6, where)
    figure("gain_ua", gain * 1e6, where)
    figure("dead_zone_ok", int(clear), where)

    charges = {}
    for kind, label, level, fraction in CASES:
        where = STRIKE_RUN.format(kind=label, level=level, made=made)
        charge, extreme = bench.strike(kind, fraction * vdd, f"strike_{kind}")
        charges[kind] = charge
        figure(f"strike_{kind}_charge_fc", charge * 1e15, where)
        figure(f"strike_{kind}_drain_{'min' if kind == 'nmos' else 'max'}_v", extreme, where)
    worst = vcp.strike_equivalent(charges["nmos"], charges["pmos"], gain)
    figure("strike_equivalent_ps", worst * 1e12, f"the strike runs over the gain at VDD/2 ({made})")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_vcp_bench"))
    bench = None
    try:
        bench = vcp.Bench(folder, sim.netlist().read_text())
        measure_all(bench, decks.vdd())
    except (OSError, sim.SimulationError, measure.MeasurementError) as error:
        note(f"vcp bench failed: {error}")
        return 1
    finally:
        if bench is not None:
            figure("cpu_s", bench.cost.seconds)
    figure("cpu_s_per_ns", bench.cost.seconds / bench.cost.simulated_ns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
