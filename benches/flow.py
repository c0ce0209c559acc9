"""Flow bench: pll_ctrl through the stock OpenROAD flow, then slack, derate and violations of its own run."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tilepll import flow  # noqa: E402
from tilepll.cputime import own_seconds  # noqa: E402
from tilepll.report import figure, note  # noqa: E402

CONFIG = ROOT / "flow" / "pll_ctrl" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib"
COLD_LIB = LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"
CORES = 4


def fail(text):
    sys.exit(f"flow bench: {text}")


def run_flow(work):
    """The stock flow from an empty work folder, so that no earlier run can be read."""
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # abc writes its scratch files under TMPDIR, which must be short and writable
    environment = dict(os.environ, WORK_HOME=str(work), NUM_CORES=str(CORES), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-20:]
        fail(f"the flow stopped with code {result.returncode}:\n" + "\n".join(tail))


def timing(work, results):
    """OpenSTA on the routed design with its parasitics, at the slow, cold and fast corners."""
    spef = results / "6_final.spef"
    for needed in (results / "6_final.odb", spef, SLOW_LIB, COLD_LIB, FAST_LIB):
        if not needed.is_file():
            fail(f"{needed} is missing")

    sdc_back = work / "timing_constraints.sdc"
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(spef),
                       FLOW_SDC=str(SDC), FLOW_SDC_BACK=str(sdc_back),
                       FLOW_SLOW_LIB=str(SLOW_LIB), FLOW_COLD_LIB=str(COLD_LIB),
                       FLOW_FAST_LIB=str(FAST_LIB))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)],
                            cwd=work, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / "timing.log").write_text(text)
    if result.returncode != 0:
        fail(f"the timing session stopped with code {result.returncode}:\n" + "\n".join(text.splitlines()[-20:]))

    errors = [line for line in text.splitlines() if line.startswith("Error") or "[ERROR" in line]
    if errors:
        fail("the timing session reports errors:\n" + "\n".join(errors[:10]))

    # Anything left out of timing would make the slack meaningless
    for warning in ("unconstrained endpoints", "missing set_input_delay", "no clock", "combinational loop"):
        if warning in text:
            fail(f"the timing session reports {warning}, see {work / 'timing.log'}")
    if not sdc_back.is_file():
        fail("the timing session wrote back no constraints")
    return text, sdc_back.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work = folder / "run"
    results = work / "results" / "sky130hd" / "pll_ctrl" / "base"
    started = time.time()
    cpu = own_seconds()

    run_flow(work)
    odb = results / "6_final.odb"
    if not odb.is_file() or odb.stat().st_mtime < started:
        fail(f"{odb} was not made by this run")
    text, sdc_back = timing(work, results)

    try:
        slacks = flow.worst_slacks(text)
        derate = flow.derate_percent(sdc_back)
        antennas = flow.antenna_violations(text)
        route_log = work / "logs" / "sky130hd" / "pll_ctrl" / "base" / "5_2_route.log"
        drc = flow.route_violations(route_log.read_text(errors="replace") if route_log.is_file() else "")
    except flow.FlowReportError as error:
        fail(str(error))

    note(f"detailed route {drc}, antenna {antennas}")
    run = "OpenSTA on the routed pll_ctrl with its extracted parasitics, slow, cold and fast Liberty"
    figure("setup_slack_ns", slacks["setup"], run)
    figure("hold_slack_ns", slacks["hold"], run)
    figure("derate_pct", derate, "the timing session's own constraints")
    figure("route_violations", drc + antennas, "detailed route and check_antennas on the routed pll_ctrl")
    figure("cpu_s", own_seconds() - cpu)


if __name__ == "__main__":
    main()
