"""CPU time of the benches in a sign-off run, from the cpu_s lines of each bench point's log."""

import math
import re
import resource
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^cpu_s = (\S+)")


def own_seconds():
    """CPU seconds of this process and the simulations it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


class CpuLogError(ValueError):
    """A bench log whose CPU time cannot be read."""


def seconds_of(text, name="log"):
    """The one cpu_s figure of a bench point's log."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise CpuLogError(f"{name}: {len(found)} cpu_s lines, exactly one expected")
    try:
        seconds = float(found[0])
    except ValueError:
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise CpuLogError(f"{name}: cpu_s is not a count of seconds ({found[0]!r})")
    return seconds


def totals(folder):
    """{bench: (points, seconds)} over every command log under the run's folder."""
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        seconds = seconds_of(log.read_text(errors="replace"), str(log))
        bench = log.parent.parent.name
        points, total = found.get(bench, (0, 0.0))
        found[bench] = (points + 1, total + seconds)
    return found


def main():
    folder = Path(sys.argv[1])
    try:
        found = totals(folder)
    except CpuLogError as error:
        sys.exit(f"cpu: {error}")
    if not found:
        sys.exit(f"no bench logs under {folder}")
    for bench, (points, seconds) in found.items():
        print(f"cpu: {bench}: {points} points, {seconds / 60:.1f} CPU minutes as the bench counts them")
    print(f"cpu: total {sum(seconds for _, seconds in found.values()) / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main()
