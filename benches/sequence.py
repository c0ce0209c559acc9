"""Sequence bench: frequency changes through pll_ctrl's registers, RTL in Icarus around the loop model."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tilepll import closed_loop  # noqa: E402
from tilepll.report import figure, note  # noqa: E402
from tilepll.sequence import SequenceError, load_changes, tally, worst_change  # noqa: E402

TESTS = ROOT / "tb" / "pll_ctrl_sequence.py"
RUN = "cocotb sequence around the loop model at its tt parameters"


def fail(text):
    sys.exit(f"sequence bench: {text}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_names():
    """Every test that the sequence file declares."""
    return re.findall(r"(?m)^@sequence_test\nasync def (\w+)", TESTS.read_text())


def simulate(folder):
    checks = folder / "checks.jsonl"
    changes = folder / "changes.json"
    results = folder / "results.xml"
    for stale in (checks, changes, results):
        stale.unlink(missing_ok=True)

    try:
        closed_loop.run_cocotb(folder, "pll_ctrl_sequence", "sequence.log",
                               {"PLL_SEQUENCE_CHECKS": str(checks), "PLL_SEQUENCE_CHANGES": str(changes)})
    except closed_loop.ClosedLoopError as error:
        fail(str(error))
    return results, checks, changes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "sequence"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = children_cpu()
    results, checks, changes = simulate(folder)

    try:
        failures, notes = tally(results, checks, test_names())
        found = load_changes(changes)
    except SequenceError as error:
        fail(str(error))
    for text in notes:
        note(text)
    period = found["cycle_seconds"]
    for change in found["changes"]:
        note(f"M = {change['start']} to {change['end']}: STATUS locked after {change['lock_cycles']} cycles, "
             f"within 0.1 % after {change['settle_cycles']} cycles, band {change['band']}")

    lock = {(change["start"], change["end"]): change["lock_cycles"] for change in found["changes"]
            if change["lock_cycles"] is not None}
    settle = {(change["start"], change["end"]): change["settle_cycles"] for change in found["changes"]
              if change["settle_cycles"] is not None}
    figure("cpu_s", children_cpu() - cpu)
    for name, values in (("lock_worst_us", lock), ("settle_worst_us", settle)):
        if values:
            (first, second), cycles = worst_change(values)
            figure(name, cycles * period * 1e6, f"{RUN}, M = {first} to {second}")
    figure("failures", failures, RUN)


if __name__ == "__main__":
    main()
