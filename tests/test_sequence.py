import json

import pytest

from tilepll.sequence import (Checks, SequenceError, band_reaches, first_locked, flags_seen, load_changes, tally,
                              worst_change)

JUNIT = """<testsuites><testsuite name="all">{}</testsuite></testsuites>"""


def write_results(folder, names):
    path = folder / "results.xml"
    path.write_text(JUNIT.format("".join(f'<testcase name="{name}"/>' for name in names)))
    return path


def write_checks(folder, entries):
    path = folder / "checks.jsonl"
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def entry(name, *results, error=None):
    return {"test": name, "checks": [[f"check {index}", passed] for index, passed in enumerate(results)], "error": error}


# Status polls

def test_first_locked_known_answer():
    assert first_locked([0x08, 0x08, 0x00, 0x01, 0x01]) == 3


def test_first_locked_ignores_locked_with_other_bits():
    assert first_locked([0x03, 0x09, 0x05]) is None
    assert first_locked([0x03, 0x01]) == 1


def test_flags_seen_names_each_bit():
    assert flags_seen([0x01, 0x08]) == []
    assert flags_seen([0x08, 0x02]) == ["lock_lost"]
    assert flags_seen([0x04, 0x08]) == ["cal_fail"]
    assert flags_seen([0x04, 0x03]) == ["cal_fail", "lock_lost"]


@pytest.mark.parametrize("readings", [[0x01, 256], [-1], [1.0], ["0x01"], [None], [True]])
def test_garbled_readings_fail(readings):
    with pytest.raises(SequenceError):
        first_locked(readings)
    with pytest.raises(SequenceError):
        flags_seen(readings)


# Band codes

class Ring:
    """A rising ring: band 0 fastest, 100 MHz less a band, 1 GHz a volt about 1 V."""

    def frequency(self, band, vctrl, temperature):
        return 1.5e9 - 1e8 * band + 1e9 * (vctrl - 1.0)


def test_band_reaches_known_answer():
    ring = Ring()
    # band 5 spans 0.6 to 1.2 GHz over 0.6 to 1.2 V
    assert band_reaches(ring, 5, 1.0e9, 0.6, 1.2, 27.0)
    assert band_reaches(ring, 5, 0.6e9, 0.6, 1.2, 27.0)
    assert not band_reaches(ring, 5, 1.3e9, 0.6, 1.2, 27.0)
    assert not band_reaches(ring, 5, 0.5e9, 0.6, 1.2, 27.0)
    assert not band_reaches(ring, 10, 1.0e9, 0.6, 1.2, 27.0)


def test_band_reaches_falling_ring_too():
    class Falling(Ring):
        def frequency(self, band, vctrl, temperature):
            return 1.5e9 - 1e8 * band - 1e9 * (vctrl - 1.0)

    assert band_reaches(Falling(), 5, 1.0e9, 0.6, 1.2, 27.0)
    assert not band_reaches(Falling(), 5, 0.3e9, 0.6, 1.2, 27.0)


@pytest.mark.parametrize("band", [-1, 16, 2.0, None, True])
def test_band_outside_codes_fails(band):
    with pytest.raises(SequenceError):
        band_reaches(Ring(), band, 1e9, 0.6, 1.2, 27.0)


def test_band_window_reversed_fails():
    with pytest.raises(SequenceError):
        band_reaches(Ring(), 5, 1e9, 1.2, 0.6, 27.0)


# Worst change

def test_worst_change_in_both_orders():
    assert worst_change({(5, 6): 260, (6, 5): 190}) == ((5, 6), 260)
    assert worst_change({(6, 5): 190, (5, 6): 260}) == ((5, 6), 260)
    assert worst_change({(5, 6): 190, (6, 5): 260}) == ((6, 5), 260)


@pytest.mark.parametrize("values", [{}, {(5, 6): -1}, {(5, 6): float("nan")}, {(5, 6): "260"}, {(5, 6): None}])
def test_worst_change_garbled_fails(values):
    with pytest.raises(SequenceError):
        worst_change(values)


# Tally

def test_tally_counts_failed_checks_and_unfinished_tests(tmp_path):
    results = write_results(tmp_path, ["changes", "bad_writes"])
    checks = write_checks(tmp_path, [entry("changes", True, False, False), entry("bad_writes", True, error="Timeout")])
    failures, notes = tally(results, checks, ["changes", "bad_writes"])
    assert failures == 3
    assert "changes: 1 of 3 checks pass" in notes
    assert "changes: FAIL check 1" in notes
    assert "bad_writes: did not finish (Timeout)" in notes


def test_tally_all_passing(tmp_path):
    results = write_results(tmp_path, ["changes", "bad_writes"])
    checks = write_checks(tmp_path, [entry("changes", True, True), entry("bad_writes", True)])
    assert tally(results, checks, ["bad_writes", "changes"])[0] == 0


def test_tally_missing_line_counts_as_a_failure(tmp_path):
    results = write_results(tmp_path, ["changes", "bad_writes"])
    checks = write_checks(tmp_path, [entry("changes", True)])
    failures, notes = tally(results, checks, ["changes", "bad_writes"])
    assert failures == 1
    assert "bad_writes: did not finish (no result)" in notes


def test_tally_tests_that_ran_must_match(tmp_path):
    results = write_results(tmp_path, ["changes"])
    checks = write_checks(tmp_path, [entry("changes", True)])
    with pytest.raises(SequenceError):
        tally(results, checks, ["changes", "bad_writes"])
    with pytest.raises(SequenceError):
        tally(results, checks, [])


@pytest.mark.parametrize("text", ["{not json\n", '{"test": "changes"}\n', '{"test": "changes", "checks": [["a", 1]], "error": null}\n',
                                  '{"test": "other", "checks": [], "error": null}\n'])
def test_tally_garbled_checks_fail(tmp_path, text):
    results = write_results(tmp_path, ["changes"])
    checks = tmp_path / "checks.jsonl"
    checks.write_text(text)
    with pytest.raises(SequenceError):
        tally(results, checks, ["changes"])


def test_tally_missing_or_garbled_files_fail(tmp_path):
    checks = write_checks(tmp_path, [entry("changes", True)])
    with pytest.raises(SequenceError):
        tally(tmp_path / "absent.xml", checks, ["changes"])
    broken = tmp_path / "broken.xml"
    broken.write_text("<testsuites><testcase")
    with pytest.raises(SequenceError):
        tally(broken, checks, ["changes"])
    with pytest.raises(SequenceError):
        tally(write_results(tmp_path, ["changes"]), tmp_path / "absent.jsonl", ["changes"])


def test_tally_same_test_twice_fails(tmp_path):
    results = write_results(tmp_path, ["changes"])
    checks = write_checks(tmp_path, [entry("changes", True), entry("changes", False)])
    with pytest.raises(SequenceError):
        tally(results, checks, ["changes"])


def test_checks_saved_line_reads_back(tmp_path):
    checks = Checks("changes")
    assert checks.expect(1 == 1, "equal")
    assert not checks.expect(0, "zero")
    checks.save(tmp_path / "checks.jsonl")
    failures, _ = tally(write_results(tmp_path, ["changes"]), tmp_path / "checks.jsonl", ["changes"])
    assert checks.failed == failures == 1


# Change figures

def change(start=5, end=6, lock=260, settle=247, band=5):
    return {"start": start, "end": end, "lock_cycles": lock, "settle_cycles": settle, "band": band}


def test_load_changes_known_answer(tmp_path):
    path = tmp_path / "changes.json"
    path.write_text(json.dumps({"cycle_seconds": 20e-9, "changes": [change(), change(6, 5, None, 180, 7)]}))
    data = load_changes(path)
    assert data["cycle_seconds"] == 20e-9
    assert [item["lock_cycles"] for item in data["changes"]] == [260, None]


@pytest.mark.parametrize("data", [
    {"cycle_seconds": 20e-9, "changes": []},
    {"cycle_seconds": 0, "changes": [change()]},
    {"cycle_seconds": 20e-9, "changes": [change(5, 5)]},
    {"cycle_seconds": 20e-9, "changes": [change(4, 6)]},
    {"cycle_seconds": 20e-9, "changes": [change(lock=-3)]},
    {"cycle_seconds": 20e-9, "changes": [change(settle=2.5)]},
    {"cycle_seconds": 20e-9, "changes": [{"start": 5, "end": 6}]},
    {"changes": [change()]},
    [change()],
])
def test_load_changes_garbled_fails(tmp_path, data):
    path = tmp_path / "changes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SequenceError):
        load_changes(path)


def test_load_changes_missing_fails(tmp_path):
    with pytest.raises(SequenceError):
        load_changes(tmp_path / "changes.json")
