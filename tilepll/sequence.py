"""Checks of the register-driven frequency-change sequence: status polls, band codes and the run's tally."""

import json
import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .harness import STATUS_CAL_FAIL, STATUS_LOCK_LOST, STATUS_LOCKED

SETTINGS = (5, 6, 7, 8, 9, 10)
BANDS = 16


class SequenceError(ValueError):
    """A poll record or a result file that cannot be judged."""


class Checks:
    """Named pass or fail results of one cocotb test, saved as one JSON line for the bench."""

    def __init__(self, name, log=None):
        self.name = name
        self.log = log
        self.items = []
        self.error = None

    def expect(self, condition, text):
        passed = bool(condition)
        self.items.append((text, passed))
        if self.log is not None:
            (self.log.info if passed else self.log.error)("%s: %s", "pass" if passed else "FAIL", text)
        return passed

    @property
    def failed(self):
        return sum(not passed for _, passed in self.items)

    def save(self, path):
        with Path(path).open("a") as stream:
            stream.write(json.dumps({"test": self.name, "checks": self.items, "error": self.error}) + "\n")


# Status polls

def _readings(readings):
    values = list(readings)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 0xFF:
            raise SequenceError(f"a STATUS reading must be a byte, got {value!r}")
    return values


def first_locked(readings):
    """Index of the first STATUS reading that shows locked and nothing else, or None."""
    values = _readings(readings)
    return next((index for index, value in enumerate(values) if value == STATUS_LOCKED), None)


def flags_seen(readings):
    """Names of the fault flags (lock_lost, cal_fail) that any STATUS reading shows."""
    seen = set()
    for value in _readings(readings):
        if value & STATUS_LOCK_LOST:
            seen.add("lock_lost")
        if value & STATUS_CAL_FAIL:
            seen.add("cal_fail")
    return sorted(seen)


def band_reaches(ring, band, goal, low, high, temperature):
    """True when the band's frequency at the comparator window's edges brackets goal (Hz)."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise SequenceError(f"band code {band!r} is outside 0 to {BANDS - 1}")
    if not 0 < low < high:
        raise SequenceError(f"window {low} to {high} V is not an interval above 0")
    edges = sorted(float(ring.frequency(band, vctrl, temperature)) for vctrl in (low, high))
    if not all(math.isfinite(value) for value in edges):
        raise SequenceError(f"band {band}: no finite frequency at the window edges")
    return edges[0] <= goal <= edges[1]


def worst_change(values):
    """((first M, second M), value) of the largest value over the changes, keyed by their pair of settings."""
    if not values:
        raise SequenceError("no changes to take the worst of")
    for pair, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise SequenceError(f"change {pair}: {value!r} is not a finite, non-negative value")
    pair = max(values, key=lambda key: values[key])
    return pair, values[pair]


# Tally of a run

def tally(results, checks, expected):
    """Failed checks of a cocotb run, and a note for each test. results is the runner's JUnit XML, checks
    the JSON lines that the tests saved, expected the names of the tests the module declares. A test
    that raised or saved no line counts as one failure more. Raises SequenceError on a missing or garbled
    file, or when the tests that ran differ from those expected."""
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SequenceError(f"cannot read {results}: {error}") from None
    ran = sorted(case.get("name") for case in root.iter("testcase"))
    if not expected or ran != sorted(expected):
        raise SequenceError(f"tests {sorted(expected)} declared but {ran} ran")

    saved = {}
    try:
        lines = Path(checks).read_text().splitlines()
    except OSError as error:
        raise SequenceError(f"cannot read {checks}: {error}") from None
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            name, items, error = entry["test"], entry["checks"], entry["error"]
            items = [(str(text), passed) for text, passed in items]
        except (ValueError, KeyError, TypeError) as problem:
            raise SequenceError(f"{checks} line {number} is garbled: {problem!r}") from None
        if not all(isinstance(passed, bool) for _, passed in items):
            raise SequenceError(f"{checks} line {number}: a check result is not true or false")
        if name not in expected or name in saved:
            raise SequenceError(f"{checks} line {number}: test {name!r} is unknown or saved twice")
        saved[name] = (items, error)

    failures = 0
    notes = []
    for name in sorted(expected):
        if name not in saved:
            failures += 1
            notes.append(f"{name}: did not finish (no result)")
            continue
        items, error = saved[name]
        if error:
            failures += 1
            notes.append(f"{name}: did not finish ({error})")
        missed = [text for text, passed in items if not passed]
        failures += len(missed)
        notes.append(f"{name}: {len(items) - len(missed)} of {len(items)} checks pass")
        notes += [f"{name}: FAIL {text}" for text in missed]
    return failures, notes


def load_changes(path):
    """The change figures that the sequence saved: {"cycle_seconds": s, "changes": [...]}, each change with
    start and end M, lock_cycles and settle_cycles (cycles from the write, or None) and the band read."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SequenceError(f"cannot read {path}: {error}") from None
    try:
        period = data["cycle_seconds"]
        changes = data["changes"]
        if not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
            raise SequenceError(f"{path}: the cycle must be a positive time, got {period!r}")
        for change in changes:
            for key in ("start", "end", "band"):
                if isinstance(change[key], bool) or not isinstance(change[key], int):
                    raise SequenceError(f"{path}: {key} of a change is not a whole number ({change[key]!r})")
            if change["start"] not in SETTINGS or change["end"] not in SETTINGS or change["start"] == change["end"]:
                raise SequenceError(f"{path}: a change from {change['start']} to {change['end']} is no change of M")
            for key in ("lock_cycles", "settle_cycles"):
                value = change[key]
                if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
                    raise SequenceError(f"{path}: {key} of a change is not a count of cycles ({value!r})")
    except (KeyError, TypeError) as error:
        raise SequenceError(f"{path} is garbled: {error!r}") from None
    if not changes:
        raise SequenceError(f"{path} holds no changes")
    return data
