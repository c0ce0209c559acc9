"""Logic bench: the Icarus reset test of pll_ctrl, then its cocotb cases around the loop model."""

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tilepll import closed_loop  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

SOURCES = closed_loop.SOURCES
CASES = ROOT / "tb" / "pll_ctrl_cases.py"
VALUE = r"(?m)^{} = (\d+)$"


def fail(text):
    sys.exit(f"logic bench: {text}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reset_test(folder):
    """Unknown outputs after reset, from the Icarus testbench."""
    image = folder / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
                                  *map(str, SOURCES), str(ROOT / "tb" / "reset_tb.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp failed:\n{run.stdout}{run.stderr}")
    unknown = re.search(VALUE.format("reset_unknown_outputs"), run.stdout)
    missed = re.search(VALUE.format("reset_states_missed"), run.stdout)
    if not unknown or not missed:
        fail(f"the reset test printed no result:\n{run.stdout}")
    if int(missed.group(1)):
        fail(f"the reset test did not reach {missed.group(1)} sequencer states, so it checked too little")
    return int(unknown.group(1))


def case_names():
    """Every case that the cases file declares."""
    return re.findall(r"(?m)^@case\n(?:async )?def (\w+)", CASES.read_text())


def cocotb_bench(folder):
    """Failed checks of the cocotb cases; a case that did not finish counts as one more."""
    checks = folder / "checks.jsonl"
    results = folder / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    try:
        closed_loop.run_cocotb(folder, "pll_ctrl_cases", "cases.log", {"PLL_CTRL_CHECKS": str(checks)})
    except closed_loop.ClosedLoopError as error:
        fail(str(error))

    if not results.exists() or not checks.exists():
        fail("the cocotb run left no results")
    ran = {case.get("name") for case in ElementTree.parse(results).getroot().iter("testcase")}
    expected = set(case_names())
    if not expected or ran != expected:
        fail(f"cases declared {sorted(expected)} but run {sorted(ran)}")

    saved = {}
    for line in checks.read_text().splitlines():
        entry = json.loads(line)
        saved[entry["case"]] = entry

    failures = 0
    for name in sorted(expected):
        entry = saved.get(name)
        if entry is None or entry["error"]:
            failures += 1
            note(f"{name}: did not finish ({entry['error'] if entry else 'no result'})")
        if entry:
            missed = [text for text, passed in entry["checks"] if not passed]
            failures += len(missed)
            note(f"{name}: {len(entry['checks']) - len(missed)} of {len(entry['checks'])} checks pass")
            for text in missed:
                note(f"{name}: FAIL {text}")
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = children_cpu()

    unknown = reset_test(folder)
    figure("reset_unknown_outputs", unknown, "Icarus reset test")
    failures = cocotb_bench(folder)
    figure("cpu_s", children_cpu() - cpu)
    figure("failures", failures, "cocotb cases around the loop model")


if __name__ == "__main__":
    main()
