#!/usr/bin/env python3
"""Bring-up of the loop at N = 20: closed first on behavioural blocks, then with one more block on
transistors at each stage, until the whole tile_pll runs on transistors."""

import argparse
import importlib.util
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tilepll import decks, loop, measure, sim, waveform  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

BEHAVIOURAL = ROOT / "spice/behavioural.spice"
RELEASE = 200e-9
PHASE_ERROR = 5e-9

# Lock takes 0.9 to 3.3 us after release at tt and ss. 6 us holds the judged last 1 us with at least
# 1.7 us to spare, and keeps four runs short.
LENGTH = 6e-6

# res_high_po and cap_mim_m3_1 at the corner's passive setting, for the plain elements
PASSIVE_SCALES = {"nom": (1.0, 1.0), "high": (1.14, 1.11), "low": (0.85, 0.89)}


@dataclass(frozen=True)
class Stage:
    number: int
    swap: str
    cell: str
    plain_passives: bool = False


STAGES = (
    Stage(1, "every block behavioural", "settling_behavioural", True),
    Stage(2, "pfd on transistors", "settling_pfd", True),
    Stage(3, "pump_filter on transistors", "settling_pfd_pump"),
    Stage(4, "bias_beta on transistors", "tile_pll_settling"),
    Stage(5, "oscillator and dividers on transistors", "tile_pll"),
)


@dataclass
class Result:
    locked: bool
    lock_time: float
    offset: float
    seconds: float
    reasons: list


def loop_bench():
    """benches/loop.py, for the ten-cycle verdict and its start error."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def settling(folder, stage, curve, delay, stop, corner):
    """The loop bench's settling run with the stage's loop cell in place of tile_pll_settling."""
    vctrls, frequencies = curve
    if stage.cell == "tile_pll_settling":
        verdict = loop.settling_run(folder, curve, delay, release=RELEASE, stop=stop, phase_error=PHASE_ERROR)
    else:
        drift = (numpy.interp(decks.vdd() / 2, vctrls, frequencies) - loop.TARGET_HZ) * RELEASE
        phase0 = loop.REFERENCE_HZ * (delay - PHASE_ERROR) - 0.25 - drift / loop.RATIO
        instance = stage.cell
        if stage.plain_passives:
            resistance, capacitance = PASSIVE_SCALES[corner.passives]
            instance += f" rscale={resistance} cscale={capacitance}"
        deck = loop.settling_deck(curve, delay, RELEASE, stop, phase0)
        if " 0 tile_pll_settling\n" not in deck:
            raise RuntimeError("the settling deck no longer instantiates tile_pll_settling")
        deck = f'.include "{BEHAVIOURAL}"\n' + deck.replace(" 0 tile_pll_settling\n", f" 0 {instance}\n")
        log, _ = sim.run(deck, folder, "settling", title=f"bring-up stage {stage.number}: {stage.swap}")
        verdict = loop.judge_settling(waveform.read_wrdata(Path(folder) / "settling.txt"), RELEASE, stop,
                                      sim.cpu_seconds(log))
    offset = float(numpy.mean(verdict.phase_errors[verdict.ref_edges > stop - 1e-6]))
    return Result(verdict.locked, verdict.lock_time, offset, verdict.analysis_seconds, verdict.reasons)


def ten_cycles(folder, bench, band, vctrl, aligned, settled_offset):
    """The loop bench's ten-cycle run on transistors alone, started in lock."""
    run = loop.start_in_lock(folder, "cycles", band, vctrl, settled_offset + bench.START_ERROR, 10, aligned)
    reasons, ref_edges = bench.check_cycles(run, aligned, settled_offset)
    errors = measure.phase_errors(ref_edges, loop.rising(run.data, "fb_clk"))
    return Result(not reasons, float("nan"), float(errors[-1]), run.analysis_seconds, reasons)


def line(stage, result):
    lock_time = "-" if result.lock_time is None or numpy.isnan(result.lock_time) else f"{result.lock_time * 1e6:.2f}"
    return (f"{stage.number:<6} {stage.swap:<40} {int(result.locked):<7} {lock_time:>13} "
            f"{result.offset * 1e12:>18.0f} {result.seconds:>8.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--length", type=float, default=LENGTH * 1e6, help="settling runs' length in us")
    options = parser.parse_args()
    os.environ["SIGNOFF_CORNER"] = options.corner
    corner = sim.corner_from_environment()
    folder = Path(options.folder or f"build/bringup_{options.corner}")
    stop = options.length * 1e-6
    bench = loop_bench()

    # the calibration's band, the fitted oscillator and the dividers' delay
    oscillator = folder / "oscillator"
    search = loop.search_band(oscillator)
    curve_runs = loop.tuning_curve(oscillator, search.band)
    curve = curve_runs.curve(search.band)
    vctrl, kvco, refined = loop.refine_lock_voltage(oscillator, search.band, loop.lock_voltage(*curve))
    probe, aligned = loop.edges_with_detector_held(folder / "stage5", "cycles", search.band, vctrl)
    delay = loop.divider_delay(probe)
    fitting = sum(part.analysis_seconds for part in (search, curve_runs, refined, probe))
    note(f"corner {corner.name} ({corner.vdd} V, {corner.temp:g} C), band {search.band}, lock point {vctrl:.4f} V, "
         f"Kvco {kvco / 1e6:.0f} MHz/V, divider delay {delay * 1e12:.0f} ps, fitting runs {fitting:.0f} CPU s")

    print(f"{'stage':<6} {'swap':<40} {'locked':<7} {'lock time us':>13} {'settled offset ps':>18} {'cpu s':>8}",
          flush=True)
    results = {}
    for stage in STAGES:
        if stage.number < 5:
            result = settling(folder / f"stage{stage.number}", stage, curve, delay, stop, corner)
        else:
            result = ten_cycles(folder / "stage5", bench, search.band, vctrl, aligned, results[4].offset)
        results[stage.number] = result
        print(line(stage, result), flush=True)
        for reason in result.reasons:
            note(f"stage {stage.number}: {reason}")

    note("stage 5 starts in lock: its offset is the phase error at the last reference edge, without lock time")
    figure("locked_stages", sum(result.locked for result in results.values()))
    figure("cpu_s", fitting + sum(result.seconds for result in results.values()))


if __name__ == "__main__":
    main()
