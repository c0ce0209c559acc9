"""ngspice runs for the benches: corner headers, the cells' netlist, one run folder a job."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Printed "name = value" lines, as meas and print write them
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"could not find a valid modelname|^Too (few|many) parameters for subcircuit")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nom"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27.0),
    "ss": Corner("ss", "ss", 1.71, 125.0, "high"),
    "ff": Corner("ff", "ff", 1.89, -40.0, "low"),
}


def corner_from_environment():
    """The corner that signoff names, or tt for a run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    base = CORNERS.get(name, CORNERS["tt"])
    if "SIGNOFF_VDD" in os.environ:
        base = replace(base, vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                       process=os.environ.get("SIGNOFF_PROCESS", base.process))
    return base


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SimulationError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(_section(library, corner.process + ("_mm" if mismatch else "")))
    if corner.passives != "nom":
        text = text.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}")
    return text


def header(corner=None):
    """signoff's header where signoff runs the bench, else one made the same way for the corner."""
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = corner or corner_from_environment()
    return f"{model_lines(corner)}\n.option seed=1\n.temp {corner.temp}\n.param vdd={corner.vdd}\n"


def netlist():
    """The cells under test: signoff's netlist, or the one that make builds."""
    path = Path(os.environ.get("SIGNOFF_NETLIST") or os.environ.get("TILEPLL_NETLIST") or ROOT / "build/cells.spice")
    if not path.is_file():
        raise SimulationError(f"no cell netlist at {path}: run make first")
    return path


# Where Newton, gmin stepping and source stepping all fail, ngspice falls back to an operating point by
# transient, by default 10 us in steps of 100 ns. With a ring stage node held by .ic that run can cut
# its step to picoseconds and not end: a mismatch sample at tt (band 4, vctrl 1.148 V) ran for over
# 50 minutes. A fallback of 50 ns in steps of 1 ns ends in seconds there and gives the ring's frequency
# 0.03 % from the same run without mismatch. The first three stay on, so that every deck that
# converged before converges as before.
OPERATING_POINT_BY_TRANSIENT = "optran 1 1 1 1n 50n 0"


def spice_init(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
                                       f"{OPERATING_POINT_BY_TRANSIENT}\n")


def run(body, folder, name, corner=None, head=None, title=None):
    """Run one deck in folder. body holds the circuit and its .control block. Returns (log text, values)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    deck = folder / f"{name}.sp"
    includes = "".join(f'.include "{path}"\n' for path in (netlist(), ROOT / "spice/tile_pll.spice", ROOT / "spice/bench_parts.spice"))
    deck.write_text(f"* {title or name}\n{head if head is not None else header(corner)}\n{includes}{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    # ngspice's own analysis time covers only the runs since its last reset, so the process's CPU time is kept
    log = done.stdout + done.stderr + f"\nngspice process CPU seconds: {used:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.split("\n") if ERROR.search(line) and not FAILED.match(line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed in {deck}: {problems[:3] or ['exit code %d' % done.returncode]}")
    return log, values(log)


def values(log):
    """{name: last value} of the printed lines; a failed measure is left out."""
    found = {}
    failed = {(match[1] or match[2]).lower() for match in map(FAILED.match, log.split("\n")) if match}
    for match in map(VALUE.match, log.split("\n")):
        if match and match[1].lower() not in failed and not match[0].rstrip().endswith("bytes."):
            found[match[1].lower()] = float(match[2])
    return found


def cpu_seconds(log):
    """CPU seconds of the ngspice process that wrote the log, model loading included."""
    found = re.findall(r"(?m)^ngspice process CPU seconds: (\S+)$", log)
    if len(found) != 1:
        raise SimulationError("the log holds no single CPU time of its ngspice run")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description="Run a bench deck with a corner's models and the cells' netlist")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=("nom", "low", "high"))
    parser.add_argument("--folder")
    options = parser.parse_args()
    corner = CORNERS[options.corner]
    corner = replace(corner, temp=corner.temp if options.temp is None else options.temp,
                     vdd=corner.vdd if options.vdd is None else options.vdd,
                     passives=corner.passives if options.passives is None else options.passives)
    deck = Path(options.deck)
    lines = deck.read_text().split("\n")
    folder = Path(options.folder or f"/tmp/run_{deck.stem}_{corner.name}")
    try:
        log, found = run("\n".join(lines[1:]), folder, deck.stem, corner, title=lines[0].lstrip("* "))
    except SimulationError as error:
        sys.exit(str(error))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"log: {folder / deck.stem}.log")


if __name__ == "__main__":
    main()
