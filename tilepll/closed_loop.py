"""pll_ctrl closed around the loop model: the settling and ramp runs and their measurements."""

import argparse
import json
import math
from dataclasses import replace
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy

from .harness import band_steps, settle_index
from .model import BANDS, PERIOD, REFERENCE_HZ, ModelError, Parameters

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
RUNS = "pll_ctrl_loop_runs"
TESTS = ("settling", "ramp")

# Settling
SETTINGS = (5, 6, 7, 8, 9, 10)
TOLERANCE = 1e-3
HOLD_CYCLES = 250
SETTLE_LIMIT = 1500
LOCK_LIMIT = 1500

# Temperature ramp at 1 GHz
RAMP_M = 10
RAMP_LOW = -40.0
RAMP_HIGH = 125.0
RAMP_SECONDS = 1e-3
RAMP_CYCLES = round(RAMP_SECONDS / PERIOD)
TRIM_CYCLES = 1000
SIDES = ("above", "below")

# The search counts fb_clk edges over SEARCH_WINDOW reference cycles, so its choice can miss the nearer band by
# one count, a 32nd of the target, beyond half a step.
SEARCH_WINDOW = 32

# The ramp runs with both comparator trips moved inward by three standard deviations of their mismatch, from
# vc_window's eight mismatch samples at tt (7.5 mV on the low trip, 3.5 mV on the high one).
TRIP_SIGMAS = 3
LOW_TRIP_SIGMA = 7.5e-3
HIGH_TRIP_SIGMA = 3.5e-3


class ClosedLoopError(ValueError):
    """A closed-loop run that did not finish, or a record that cannot be measured."""


def target(m):
    """Output frequency (Hz) that a divide setting M asks for."""
    return 2 * m * REFERENCE_HZ


# Order of the writes

def tour(settings, start):
    """Settings to write one after another, from start back to start, so that every ordered pair of two
    different settings follows exactly once (an Euler circuit of the complete directed graph)."""
    settings = list(settings)
    if len(settings) < 2 or len(set(settings)) != len(settings) or start not in settings:
        raise ClosedLoopError(f"a tour needs two or more distinct settings including its start, got {settings} from {start}")
    unused = {setting: [other for other in settings if other != setting] for setting in settings}
    stack, sequence = [start], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            sequence.append(stack.pop())
    return sequence[::-1]


def pairs(settings=SETTINGS):
    """Every ordered pair of two different settings."""
    return [(first, second) for first in settings for second in settings if first != second]


# Settling

def settle_time(frequency, goal, tolerance=TOLERANCE, hold=HOLD_CYCLES):
    """Seconds from the register write, taken as the start of frequency[0], until the output frequency stays
    within tolerance of goal: the start of the first period from which every later one is inside. The record
    must end with at least hold periods inside, or the frequency has not been seen to stay."""
    if int(hold) != hold or hold < 1:
        raise ClosedLoopError(f"hold must be a whole number of periods, got {hold}")
    try:
        index = settle_index(frequency, goal, tolerance)
    except ValueError as error:
        raise ClosedLoopError(f"settling record: {error}") from None
    if index is None or len(frequency) - index < hold:
        raise ClosedLoopError(f"the output was not within {100 * tolerance:g} % of {goal / 1e6:.1f} MHz for the last "
                              f"{hold} of {len(frequency)} periods")
    return index * PERIOD


def worst(values):
    """(key, value) of the largest value of a dict of finite, non-negative values."""
    if not values:
        raise ClosedLoopError("no values to take the worst of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ClosedLoopError(f"{key}: {value!r} is not a finite, non-negative value")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# Slips, phase error and flags

def feedback_windows(reference_edges, feedback_edges):
    """For each reference edge, the number of feedback edges within half a reference period of it, and the
    nearest one's time less the reference edge (NaN where there is none). Each reference edge owns the
    window from the midpoint with its predecessor to the midpoint with its successor, so an error that
    changes sign in lock moves no edge between windows."""
    reference = numpy.asarray(reference_edges, dtype=float)
    feedback = numpy.asarray(feedback_edges, dtype=float)
    if reference.ndim != 1 or reference.size < 2 or not numpy.all(numpy.isfinite(reference)):
        raise ClosedLoopError("reference edges: at least two finite times needed")
    if numpy.any(numpy.abs(numpy.diff(reference) - PERIOD) > 1e-12):
        raise ClosedLoopError("reference edges: not one reference period apart")
    if feedback.ndim != 1 or not numpy.all(numpy.isfinite(feedback)):
        raise ClosedLoopError("feedback edges: finite times in one dimension needed")
    if numpy.any(numpy.diff(feedback) <= 0):
        raise ClosedLoopError("feedback edges: must rise strictly")

    first = numpy.searchsorted(feedback, reference - PERIOD / 2, side="left")
    last = numpy.searchsorted(feedback, reference + PERIOD / 2, side="left")
    counts = last - first

    # the nearest edge is the first at or after the reference edge, or the one before it
    after = numpy.searchsorted(feedback, reference, side="left")
    padded = numpy.concatenate([feedback, [numpy.inf]]) if feedback.size else numpy.array([numpy.inf])
    late = numpy.where(after < last, padded[after] - reference, numpy.inf)
    early = numpy.where(after - 1 >= first, reference - padded[numpy.maximum(after - 1, 0)], numpy.inf)
    errors = numpy.where(late <= early, late, -early)
    errors[counts == 0] = numpy.nan
    return counts, errors


def slip_cycles(reference_edges, feedback_edges):
    """Indices of the cycles that slip: the window of the reference edge does not hold exactly one feedback
    edge, or the detector's error jumps by more than half a period from the cycle before, which is a wrap by
    a whole reference period."""
    counts, errors = feedback_windows(reference_edges, feedback_edges)
    single = counts == 1
    wrap = numpy.zeros(counts.size, dtype=bool)
    wrap[1:] = single[1:] & single[:-1] & (numpy.abs(numpy.diff(errors)) > PERIOD / 2)
    return numpy.flatnonzero(~single | wrap)


def peak_error(reference_edges, feedback_edges):
    """Largest size (s) of the detector's phase error over the cycles. A window without a feedback edge
    counts as half a period, the least its error can be."""
    counts, errors = feedback_windows(reference_edges, feedback_edges)
    sizes = numpy.where(counts > 0, numpy.abs(errors), PERIOD / 2)
    return float(numpy.max(sizes))


def rises(flags):
    """How often a 0/1 flag goes from 0 to 1."""
    values = numpy.asarray(flags)
    if values.ndim != 1 or values.size < 2:
        raise ClosedLoopError("a flag record needs at least two cycles")
    if not numpy.all((values == 0) | (values == 1)):
        raise ClosedLoopError("a flag record holds values other than 0 and 1")
    return int(numpy.sum(numpy.diff(values.astype(int)) == 1))


# Starts of the ramp

def half_step_scales(ring, band, goal, temperature, counts=0):
    """Ring scale factors that put goal half a band step above and below the band's VDD/2 frequency at the
    temperature, as {"above": factor, "below": factor}. Half a step is half way to the neighbour's VDD/2
    frequency, and each count of the search's window (goal / SEARCH_WINDOW) moves the band's VDD/2 frequency
    a count further from goal. Band 0 has no faster neighbour, so its step above mirrors the one to band 1,
    and band 15's step below mirrors the one to band 14."""
    if not 0 <= band < BANDS:
        raise ClosedLoopError(f"band {band} is outside 0 ... {BANDS - 1}")
    if counts < 0:
        raise ClosedLoopError(f"a search error of {counts} counts is negative")
    own = ring.middle_frequency(band, temperature)
    faster = ring.middle_frequency(band - 1, temperature) if band > 0 else 2 * own - ring.middle_frequency(1, temperature)
    slower = ring.middle_frequency(band + 1, temperature) if band < BANDS - 1 \
        else 2 * own - ring.middle_frequency(BANDS - 2, temperature)
    if not slower < own < faster:
        raise ClosedLoopError(f"band {band}'s neighbours at {temperature:g} C are not slower and faster than it")
    count = counts * goal / SEARCH_WINDOW / own
    return {"above": 2 * goal / (own + faster) - count, "below": 2 * goal / (own + slower) + count}


def ramp_parameters(parameters):
    """The loop with its comparator trips moved inward by TRIP_SIGMAS of their mismatch, for the ramp."""
    low = parameters.window_low + TRIP_SIGMAS * LOW_TRIP_SIGMA
    high = parameters.window_high - TRIP_SIGMAS * HIGH_TRIP_SIGMA
    if not low < high:
        raise ClosedLoopError(f"the moved trips {low:.3f} V and {high:.3f} V leave no window")
    return replace(parameters, window_low=low, window_high=high)


def ramp_temperature(start):
    """Temperature (C) against time (s): RAMP_LOW until start, a straight ramp to RAMP_HIGH over RAMP_SECONDS,
    then RAMP_HIGH."""
    def temperature(time):
        share = min(max((time - start) / RAMP_SECONDS, 0.0), 1.0)
        return RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * share
    return temperature


# Runs

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cocotb(folder, module, log_name, extra_env, parameters=None):
    """Build pll_ctrl for Icarus, with its parameters' defaults unless given, and run one cocotb test
    module of tb/ on it, with seed 1, leaving results.xml and log_name in the folder."""
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                     parameters=dict(parameters or {}), always=True, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(folder / "results.xml"), seed=1, log_file=folder / log_name, extra_env=extra_env)
    except Exception as error:
        raise ClosedLoopError(f"the cocotb run failed: {error!r}") from None


def simulate(parameters_path, folder):
    """Build pll_ctrl once for Icarus and run the settling and ramp tests around the model in one simulation.
    Returns the CPU seconds of the build and the simulation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [folder / "results.xml", *folder.glob("settling*.json"), *folder.glob("ramp*")]:
        stale.unlink(missing_ok=True)

    cpu = children_cpu()
    # The model has no bias settling, so these runs take a bias wait of one cycle.
    run_cocotb(folder, RUNS, "runs.log", {"PLL_LOOP_PARAMETERS": str(Path(parameters_path).resolve()),
                                          "PLL_LOOP_RESULTS": str(folder.resolve())}, parameters={"BIAS_CYCLES": 1})

    results = folder / "results.xml"
    if not results.exists():
        raise ClosedLoopError(f"the cocotb run left no results (see {folder / 'runs.log'})")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        bad = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        outcome[case.get("name")] = bad
    if sorted(outcome) != sorted(TESTS):
        raise ClosedLoopError(f"tests {sorted(TESTS)} expected, {sorted(outcome)} ran")
    for name, bad in outcome.items():
        if bad:
            raise ClosedLoopError(f"the {name} run did not finish ({', '.join(bad)}; see {folder / 'runs.log'})")
    return children_cpu() - cpu


def _load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ClosedLoopError(f"cannot read {path}: {error}") from None


def settling(folder):
    """Every change of the settling run in the order run, as dicts with visit, start, end and either seconds (the
    settle time) or problem (why it has none)."""
    data = _load(Path(folder) / "settling.json")
    results = []
    try:
        for change in data["changes"]:
            result = {"visit": change["visit"], "start": int(change["start"]), "end": int(change["end"])}
            if not change["start_settled"]:
                result["problem"] = f"the loop had not settled at M = {result['start']} before the write"
            else:
                try:
                    result["seconds"] = settle_time(change["frequency"], target(result["end"]))
                except ClosedLoopError as error:
                    result["problem"] = str(error)
            results.append(result)
    except (KeyError, TypeError, ValueError) as error:
        raise ClosedLoopError(f"settling record garbled: {error!r}") from None
    for visit in ("first", "kept"):
        covered = [(result["start"], result["end"]) for result in results if result["visit"] == visit]
        if sorted(covered) != sorted(pairs()):
            raise ClosedLoopError(f"{visit} visits ran {len(covered)} changes, not each of the {len(pairs())} ordered pairs once")
    return results


def settle_worst(results):
    """(visit, start, end) and seconds of the slowest change; raises when a change has no settle time."""
    problems = [result for result in results if "problem" in result]
    if problems:
        raise ClosedLoopError("; ".join(f"{result['visit']} visit, M = {result['start']} to {result['end']}: "
                                        f"{result['problem']}" for result in problems))
    return worst({(result["visit"], result["start"], result["end"]): result["seconds"] for result in results})


def ramp(folder, side):
    """Figures of one start of the ramp: slips, lock losses, peak phase error and what the start and the
    band did. A start that the loop did not reach has only its description and reason."""
    folder = Path(folder)
    start = _load(folder / f"ramp_{side}.json")
    if not isinstance(start, dict) or not isinstance(start.get("reached"), bool):
        raise ClosedLoopError(f"ramp record from {side}: no start description")
    if not start["reached"]:
        return {"side": side, "start": start, "reached": False, "why": start.get("why") or "no reason given"}
    try:
        arrays = numpy.load(folder / f"ramp_{side}.npz")
        reference = arrays["reference"]
        feedback = arrays["feedback"]
        lock_lost, locked, band, vctrl = (arrays[name] for name in ("lock_lost", "locked", "band", "vctrl"))
    except (OSError, KeyError, ValueError) as error:
        raise ClosedLoopError(f"ramp record from {side}: {error}") from None
    if reference.size != RAMP_CYCLES or not all(values.size == RAMP_CYCLES for values in (lock_lost, locked, band, vctrl)):
        raise ClosedLoopError(f"ramp record from {side}: {reference.size} cycles, expected {RAMP_CYCLES}")

    try:
        low, high = (float(value) for value in start["window"])
    except (KeyError, TypeError, ValueError) as error:
        raise ClosedLoopError(f"ramp from {side}: no comparator window in the start's record ({error!r})") from None

    slips = slip_cycles(reference, feedback)
    return {
        "side": side,
        "start": start,
        "reached": True,
        "slips": int(slips.size),
        "first_slip": None if slips.size == 0 else float(reference[slips[0]] - reference[0]),
        "lock_losses": rises(numpy.concatenate([[0], lock_lost])),
        "unlocked_cycles": int(numpy.sum(locked == 0)),
        "peak_error": peak_error(reference, feedback),
        "steps": [(float(reference[index] - reference[0]), change) for index, change in band_steps(band)],
        "bands": (int(band[0]), int(band[-1])),
        "vctrl": (float(numpy.min(vctrl)), float(numpy.max(vctrl))),
        "margin": float(min(numpy.min(vctrl) - low, high - numpy.max(vctrl))),
    }


def main():
    parser = argparse.ArgumentParser(description="Settling and ramp runs of pll_ctrl around the loop model")
    parser.add_argument("--parameters", required=True, help="model parameter file, as tilepll.fit writes it")
    parser.add_argument("--folder", required=True)
    options = parser.parse_args()
    try:
        Parameters.load(options.parameters)
        cpu = simulate(options.parameters, options.folder)
        changes = settling(options.folder)
    except (ClosedLoopError, ModelError) as error:
        sys.exit(f"closed loop: {error}")
    for change in changes:
        found = f"{change['seconds'] * 1e6:.2f} us" if "seconds" in change else change["problem"]
        print(f"{change['visit']} visit, M = {change['start']} to {change['end']}: {found}")
    try:
        (visit, first, second), seconds = settle_worst(changes)
        print(f"worst: {visit} visit, M = {first} to {second}, {seconds * 1e6:.2f} us")
    except ClosedLoopError as error:
        print(f"no worst settle time: {error}")
    for side in SIDES:
        try:
            result = ramp(options.folder, side)
        except ClosedLoopError as error:
            print(f"ramp from {side}: {error}")
            continue
        if not result["reached"]:
            print(f"ramp from {side}: start not reached, {result['why']}")
            continue
        print(f"ramp from {result['side']}: {result['slips']} slips, {result['lock_losses']} lock losses, "
              f"peak error {result['peak_error'] * 1e9:.3f} ns, band {result['bands'][0]} to {result['bands'][1]}, "
              f"steps {result['steps']}")
    print(f"CPU of the build and the simulation: {cpu:.0f} s")


if __name__ == "__main__":
    main()
