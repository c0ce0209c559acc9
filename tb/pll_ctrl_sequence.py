"""Frequency changes of pll_ctrl made through its registers as the processor makes them, around the loop model."""

import functools
import json
import os
from pathlib import Path

import cocotb
import numpy

from tilepll.closed_loop import tour
from tilepll.harness import (BAND, CONTROL, DIVIDE, OVERRIDE, REF_PERIOD, STATUS, STATUS_LOCKED, Harness,
                             product_default, settle_index)
from tilepll.model import Parameters
from tilepll.sequence import SETTINGS, Checks, band_reaches, first_locked, flags_seen

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = Parameters.load(ROOT / "tests/cases/model_tt.json")
TEMPERATURE = float(PARAMETERS.corner["temperature"])
CHECKS = Path(os.environ.get("PLL_SEQUENCE_CHECKS", "checks.jsonl"))
CHANGES = Path(os.environ.get("PLL_SEQUENCE_CHANGES", "changes.json"))

# 10 µs of settling time, counted from the cycle in which the write is presented
SETTLE_CYCLES = 500
TOLERANCE = 1e-3
TAIL_CYCLES = 50
LOCK_LIMIT = 1000
BIAS_CYCLES = product_default("BIAS_CYCLES")
START_LOCK_LIMIT = BIAS_CYCLES + LOCK_LIMIT
PRESET = 2
UNDEFINED = range(6, 16)
OUT_OF_RANGE = (0, 4, 11, 15, 0x15, 0x1A, 0x85, 0xFF)
QUIET_CYCLES = 100


def target(m):
    return 2 * m / REF_PERIOD


def sequence_test(function):
    """A cocotb test whose checks are saved for the bench, R9 included: locked is 0 in every cycle in
    which preset or cal_fail is 1."""

    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        checks = Checks(function.__name__, dut._log)
        harness = Harness(dut, PARAMETERS, temperature=TEMPERATURE, seed=1)
        try:
            await function(dut, harness, checks)
        except Exception as error:
            checks.error = repr(error)
            raise
        finally:
            records = harness.records
            if len(records):
                held = (records.preset == 1) | (records.cal_fail == 1)
                checks.expect(not numpy.any(held & (records.locked == 1)),
                              "R9: locked is 0 whenever preset or cal_fail is 1")
            checks.save(CHECKS)
        assert checks.failed == 0, f"{checks.failed} failed checks"

    return run


async def power_up(harness, checks):
    """Reset, then poll STATUS until it reads locked; True when it did."""
    await harness.start()
    await harness.reset()
    readings = []
    while len(readings) < START_LOCK_LIMIT:
        readings.append(await harness.read(STATUS))
        if readings[-1] == STATUS_LOCKED:
            break
    records = harness.records
    enable_rise = int(numpy.argmax(records.enable == 1))
    searched = numpy.flatnonzero(records.state > PRESET)
    waited = int(searched[0]) - enable_rise if len(searched) else None
    checks.expect(waited is not None and waited > BIAS_CYCLES,
                  f"the search starts more than the bias wait of {BIAS_CYCLES} cycles after enable rises ({waited})")
    return checks.expect(first_locked(readings) is not None,
                         f"STATUS reads locked within {START_LOCK_LIMIT} cycles of reset ({len(readings)} polls)")


async def change(harness, checks, old, new):
    """Write DIVIDE, poll STATUS until it reads locked, then hold to the end of the settling time and read
    the registers back. Returns the change's figures in reference cycles from the write."""
    label = f"M = {old} to {new}"
    begin = len(harness.records)
    await harness.write(DIVIDE, new)
    readings = []
    while len(harness.records) - begin < SETTLE_CYCLES - 1:
        readings.append(await harness.read(STATUS))
        if readings[-1] == STATUS_LOCKED:
            break
    polled = first_locked(readings)
    locked_at = len(harness.records) - 1
    await harness.run(max(0, SETTLE_CYCLES - 1 - (len(harness.records) - begin)))
    final = await harness.read(STATUS)
    readings.append(final)
    records = harness.records

    checks.expect(polled is not None, f"{label}: STATUS reads locked within {SETTLE_CYCLES} cycles of the write "
                                      f"({len(readings)} polls)")
    checks.expect(final == STATUS_LOCKED, f"{label}: STATUS still reads locked only at the end of the settling "
                                          f"time (0x{final:02x})")
    checks.expect(not flags_seen(readings), f"{label}: no poll shows lock_lost or cal_fail ({flags_seen(readings)})")
    checks.expect(numpy.all(records.lock_lost[begin:] == 0) and numpy.all(records.cal_fail[begin:] == 0),
                  f"{label}: lock_lost and cal_fail stay 0 in every cycle")
    if polled is not None:
        checks.expect(numpy.all(records.locked[locked_at:] == 1), f"{label}: locked holds from the poll to the end")

    tail = records.frequency[-TAIL_CYCLES:]
    error = float(numpy.max(numpy.abs(tail / target(new) - 1)))
    checks.expect(error <= TOLERANCE, f"{label}: output within 0.1 % of {target(new) / 1e6:.0f} MHz over the last "
                                      f"{TAIL_CYCLES} cycles of the settling time (worst {100 * error:.3f} %)")

    divide = await harness.read(DIVIDE)
    band = await harness.read(BAND)
    driven = int(harness.last()["band"])
    checks.expect(divide == new, f"{label}: DIVIDE reads {divide}")
    checks.expect(band == driven and band_reaches(PARAMETERS.ring, band, target(new), PARAMETERS.window_low,
                                                  PARAMETERS.window_high, TEMPERATURE),
                  f"{label}: BAND reads {band}, the code driven ({driven}), which reaches "
                  f"{target(new) / 1e6:.0f} MHz inside the comparator window")

    inside = settle_index(records.frequency[begin:begin + SETTLE_CYCLES], target(new), TOLERANCE)
    return {"start": old, "end": new, "lock_cycles": None if polled is None else locked_at - begin,
            "settle_cycles": inside, "band": band}


@sequence_test
async def changes(dut, harness, checks):
    if not await power_up(harness, checks):
        return
    await harness.run(SETTLE_CYCLES)
    order = tour(SETTINGS, 10)
    figures = []
    for old, new in zip(order, order[1:]):
        figures.append(await change(harness, checks, old, new))
        found = figures[-1]
        dut._log.info("M = %d to %d: STATUS locked after %s cycles, within 0.1 %% after %s cycles, band %d",
                      old, new, found["lock_cycles"], found["settle_cycles"], found["band"])
    pairs = sorted((found["start"], found["end"]) for found in figures)
    checks.expect(pairs == sorted((a, b) for a in SETTINGS for b in SETTINGS if a != b),
                  f"every ordered pair of settings changed once ({len(pairs)} changes)")
    CHANGES.write_text(json.dumps({"cycle_seconds": REF_PERIOD, "changes": figures}) + "\n")


async def undisturbed(harness, checks, label, begin, m, band):
    records = harness.records
    checks.expect(numpy.all(records.locked[begin:] == 1) and numpy.all(records.preset[begin:] == 0)
                  and numpy.all(records.lock_lost[begin:] == 0) and numpy.all(records.cal_fail[begin:] == 0),
                  f"{label}: locked held, no preset, lock_lost or cal_fail")
    checks.expect(numpy.all(records.band[begin:] == band) and numpy.all(records.div_m[begin:] == m),
                  f"{label}: band {band} and M = {m} unchanged")


@sequence_test
async def bad_writes(dut, harness, checks):
    m = 7
    if not await power_up(harness, checks):
        return
    await harness.write(DIVIDE, m)
    if not checks.expect(await harness.run_until(lambda record: record["locked"] == 1, LOCK_LIMIT) is not None,
                         f"M = {m} locks"):
        return
    await harness.run(SETTLE_CYCLES)
    band = int(harness.last()["band"])
    start = len(harness.records)

    # Undefined addresses: each value would act if the address aliased CONTROL, DIVIDE or OVERRIDE
    for address in UNDEFINED:
        begin = len(harness.records)
        for value in (0x00, 0x05, 0x80 | (band ^ 1)):
            await harness.write(address, value)
            await harness.run(2)
        await undisturbed(harness, checks, f"writes to address {address}", begin, m, band)
        checks.expect(await harness.read(address) == 0, f"address {address} reads 0")

    # M outside 5 to 10, whatever its low four bits
    for value in OUT_OF_RANGE:
        begin = len(harness.records)
        await harness.write(DIVIDE, value)
        await harness.run(2)
        divide = await harness.read(DIVIDE)
        await undisturbed(harness, checks, f"a write of 0x{value:02x} to DIVIDE", begin, m, band)
        checks.expect(divide == m, f"a write of 0x{value:02x} to DIVIDE is refused (reads {divide})")

    await harness.run(QUIET_CYCLES)
    await undisturbed(harness, checks, "after the bad writes", start, m, band)
    readings = {name: await harness.read(address) for name, address in
                (("CONTROL", CONTROL), ("DIVIDE", DIVIDE), ("OVERRIDE", OVERRIDE), ("STATUS", STATUS), ("BAND", BAND))}
    checks.expect(readings == {"CONTROL": 1, "DIVIDE": m, "OVERRIDE": 0, "STATUS": STATUS_LOCKED, "BAND": band},
                  f"registers read back unchanged ({readings})")
    frequency = harness.records.frequency[-TAIL_CYCLES:]
    error = float(numpy.max(numpy.abs(frequency / target(m) - 1)))
    checks.expect(error <= TOLERANCE, f"output still within 0.1 % of {target(m) / 1e6:.0f} MHz (worst {100 * error:.3f} %)")
