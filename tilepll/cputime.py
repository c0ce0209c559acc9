"""CPU time of the benches in a sign-off run, from the cpu_s lines of each bench point's log."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^cpu_s = (\S+)")


def totals(folder):
    """{bench: (points, seconds)} over every command log under the run's folder."""
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        values = [float(value) for value in LINE.findall(log.read_text(errors="replace"))]
        bench = log.parent.parent.name
        points, seconds = found.get(bench, (0, 0.0))
        found[bench] = (points + 1, seconds + sum(values))
    return found


def main():
    folder = Path(sys.argv[1])
    found = totals(folder)
    if not found:
        sys.exit(f"no bench logs under {folder}")
    for bench, (points, seconds) in found.items():
        print(f"cpu: {bench}: {points} points, {seconds / 60:.1f} CPU minutes of ngspice")
    print(f"cpu: total {sum(seconds for _, seconds in found.values()) / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main()
