#!/usr/bin/env python3
"""The whole loop on transistors at one corner, from preset with a phase error until lock is held.
The settling run on the fitted behavioural oscillator sets how long the transistor run lasts."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tilepll import decks, loop, sim, waveform  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

RELEASE = 200e-9
PHASE_ERROR = 5e-9


def transistor_deck(band, stop):
    body = [
        loop.controls(band, enable=1, detect=(0, 1, RELEASE), preset=(1, 0, RELEASE)),
        loop.reference(loop.PERIOD / 4),
        "xpll ref_clk band[3] band[2] band[1] band[0] m[3] m[2] m[1] m[0] enable detect preset presetb "
        "clk_out fb_clk up dn vctrl vdd 0 tile_pll",
        "cload clk_out 0 0.5p",
        f".ic v(xpll.{loop.RING_KICK})=0",
        f".nodeset v(xpll.{loop.BIAS_NODE})=0.6",
        f".options method=trap klu {decks.CONVERGENCE}",
        ".save v(ref_clk) v(fb_clk) v(clk_out) v(vctrl) i(vsupply)",
        f".tran 2p {stop:.6g} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata whole.txt v(ref_clk) v(fb_clk) v(clk_out) v(vctrl) i(vsupply)",
        "rusage",
        ".endc",
    ]
    return "\n".join(body)


def plot(data, verdict, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    upper.plot(data["time"] * 1e6, data["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=10)
    upper.grid(alpha=0.3)
    lower.plot(verdict.ref_edges * 1e6, verdict.phase_errors * 1e9, ".", markersize=2)
    lower.set_ylabel("fb - ref (ns)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--folder", default="build/full_lock")
    parser.add_argument("--plot", default="doc/plots/lock_transient_tt.png")
    options = parser.parse_args()
    os.environ["SIGNOFF_CORNER"] = options.corner
    folder = Path(options.folder)

    search = loop.search_band(folder)
    curve = loop.tuning_curve(folder, search.band)
    vctrls, frequencies = curve.curve(search.band)
    figure("band", search.band, "the oscillator runs")
    settling = loop.settling_run(folder, (vctrls, frequencies), 0.0, release=RELEASE, phase_error=PHASE_ERROR)
    figure("settling_locked", int(settling.locked), "the settling run")
    if settling.locked:
        figure("settling_lock_time_us", settling.lock_time * 1e6, "the settling run")
    stop = RELEASE + max(settling.lock_time or 0.0, 2e-6) + 2.5e-6

    log, _ = sim.run(transistor_deck(search.band, stop), folder, "whole")
    data = waveform.read_wrdata(folder / "whole.txt")
    seconds = sim.cpu_seconds(log)
    verdict = loop.judge_settling(data, RELEASE, stop, seconds, out_edges=loop.rising(data, "clk_out"))
    for reason in verdict.reasons:
        note(f"whole transistor run: {reason}")
    run = "the whole transistor run"
    figure("locked", int(verdict.locked), run)
    if verdict.locked:
        figure("lock_time_us", verdict.lock_time * 1e6, run)
    figure("final_offset_ps", 1e12 * float(numpy.mean(verdict.phase_errors[verdict.ref_edges > stop - 1e-6])), run)
    figure("simulated_us", stop * 1e6, run)
    figure("cpu_s", seconds, run)
    figure("cpu_s_per_ns", seconds / (stop * 1e9), run)
    Path(options.plot).parent.mkdir(parents=True, exist_ok=True)
    plot(data, verdict, options.plot, f"Whole loop on transistors at {options.corner}, N = 20, from preset (schematic)")


if __name__ == "__main__":
    main()
