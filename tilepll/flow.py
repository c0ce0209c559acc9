"""Figures of the stock flow's run of pll_ctrl, read from its timing session and route reports."""

import math
import re

CORNERS = ("slow", "cold", "fast")
CHECKS = ("setup", "hold")
SLACK = re.compile(r"(?m)^worst_slack (\S+) (\S+) (\S+)\s*$")
DERATE_TYPES = ("cell_delay", "cell_check", "net_delay")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
ROUTE_VIOLATIONS = re.compile(r"(?m)Number of violations = (\S+?)\.?\s*$")


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or garbled."""


def count(text, what):
    try:
        value = int(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a count ({text!r})") from None
    if value < 0:
        raise FlowReportError(f"{what} is negative ({value})")
    return value


def worst_slacks(text):
    """{'setup': ns, 'hold': ns}, each the worst over the slow, cold and fast corners."""
    found = {}
    for check, corner, value in SLACK.findall(text):
        if check not in CHECKS or corner not in CORNERS:
            raise FlowReportError(f"unknown slack line for {check} at {corner}")
        if (check, corner) in found:
            raise FlowReportError(f"two {check} slacks at the {corner} corner")
        try:
            slack = float(value)
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowReportError(f"{check} slack at the {corner} corner is not a number ({value!r})")
        found[check, corner] = slack

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowReportError(f"no slack for {', '.join(missing)}")
    return {check: min(found[check, corner] for corner in CORNERS) for check in CHECKS}


def derate_percent(sdc):
    """The least derate, in percent, over early and late cell and net delays, from the timer's own SDC.

    A set_timing_derate line without a type flag covers cell and net delays. Cell checks are left out,
    since the Liberty's setup and hold times are not derated.
    """
    factors = {}
    for line in re.findall(r"(?m)^set_timing_derate\b.*$", sdc):
        words = line.split()[1:]
        if not words or any(not word.startswith("-") for word in words[:-1]):
            raise FlowReportError(f"cannot read '{line.strip()}' as a derate of the whole design")
        names = [word[1:] for word in words[:-1]]
        edges = [name for name in names if name in ("early", "late")]
        kinds = [name for name in names if name in DERATE_TYPES] or ["cell_delay", "net_delay"]
        others = [name for name in names if name not in ("early", "late", "rise", "fall", *DERATE_TYPES)]
        if len(edges) != 1 or others:
            raise FlowReportError(f"cannot read the derate line '{line.strip()}'")
        try:
            factor = float(words[-1])
        except ValueError:
            factor = math.nan
        if not math.isfinite(factor) or factor <= 0:
            raise FlowReportError(f"derate {words[-1]!r} is not a factor")
        for kind in kinds:
            key = kind, edges[0]
            factors[key] = factor if key not in factors else (min if edges[0] == "late" else max)(factors[key], factor)

    percents = []
    for kind in ("cell_delay", "net_delay"):
        early = factors.get((kind, "early"))
        late = factors.get((kind, "late"))
        if early is None or late is None:
            raise FlowReportError(f"no early and late derate on {kind.replace('_', ' ')}s")
        percents += [100 * (1 - early), 100 * (late - 1)]
    return round(min(percents), 6)


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = ANTENNA.findall(text)
    if len(found) != 1:
        raise FlowReportError(f"{len(found)} antenna summaries, exactly one expected")
    return count(found[0], "antenna violations")


def route_violations(log):
    """Violations left by the detailed router, from the last summary of its log."""
    found = ROUTE_VIOLATIONS.findall(log)
    if not found:
        raise FlowReportError("the detailed route log has no count of violations")
    return count(found[-1], "route violations")
