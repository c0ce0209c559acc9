"""Self-checking cocotb cases of pll_ctrl closed around the loop model."""

import functools
import json
import os
from pathlib import Path

import cocotb
import numpy

from tilepll.harness import (BAND, CONTROL, DIVIDE, OVERRIDE, REF_PERIOD, SEQUENCER, STATUS,
                             STATUS_BUSY, STATUS_CAL_FAIL, STATUS_LOCK_LOST, STATUS_LOCKED, Harness,
                             band_steps, product_default, settle_index, state_stretch)
from tilepll.model import Parameters

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = Parameters.load(ROOT / "tests/cases/model_tt.json")

# Design figures of pll_ctrl that the checks lean on. The bias and preset waits are the product's own, so
# that the cases follow them when they change.
BIAS_CYCLES = product_default("BIAS_CYCLES")
PRESET_CYCLES = product_default("PRESET_CYCLES")
PRESET_LIMIT = product_default("PRESET_LIMIT")
WINDOW = 32
WINDOW_STEP = 36
PERSIST_CYCLES = 16
HOLD_OFF_CYCLES = 128
SATURATED_CYCLES = 256
HELD_CYCLES = 2048

# Sequencer state codes
BIAS = 1
PRESET = 2
SEARCH = 3
ACQUIRE = 4

# Bounds of the checks, in reference cycles, from a write or a loss. A failure runs through the preset wait
# and five search windows first, so its bound follows the preset wait.
LOCK_LIMIT = 1000
FAIL_LIMIT = PRESET_CYCLES + 352
LOSS_LIMIT = 24

# The same from reset or an enable, which first wait for the bias
START_LOCK_LIMIT = BIAS_CYCLES + LOCK_LIMIT
START_FAIL_LIMIT = BIAS_CYCLES + FAIL_LIMIT

# The lock test passes while the output still rings by a few tenths of a percent, so the frequency is
# checked this many cycles after lock.
SETTLE_CYCLES = 300


def target(m):
    return 2 * m / REF_PERIOD


class Checks:
    """Named pass or fail results of one case, saved as one JSON line for the bench."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.items = []
        self.error = None

    def expect(self, condition, text):
        passed = bool(condition)
        self.items.append((text, passed))
        (self.log.info if passed else self.log.error)("%s: %s", "pass" if passed else "FAIL", text)
        return passed

    @property
    def failed(self):
        return sum(not passed for _, passed in self.items)

    def save(self):
        path = Path(os.environ.get("PLL_CTRL_CHECKS", "checks.jsonl"))
        with path.open("a") as stream:
            stream.write(json.dumps({"case": self.case, "checks": self.items, "error": self.error}) + "\n")


def case(function):
    """A cocotb test with its own checks. Every harness it makes is also held to R9: locked is 0 in
    every cycle in which preset or cal_fail is 1."""

    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        checks = Checks(function.__name__, dut._log)
        harnesses = []

        def make(parameters=PARAMETERS):
            harness = Harness(dut, parameters)
            harnesses.append(harness)
            return harness

        try:
            await function(dut, make, checks)
        except Exception as error:
            checks.error = repr(error)
            raise
        finally:
            for harness in harnesses:
                records = harness.records
                if len(records):
                    held = (records.preset == 1) | (records.cal_fail == 1)
                    checks.expect(not numpy.any(held & (records.locked == 1)),
                                  "R9: locked is 0 whenever preset or cal_fail is 1")
            checks.save()
        assert checks.failed == 0, f"{checks.failed} failed checks"

    return run


# Helpers

def is_locked(record):
    return record["locked"] == 1


def has_failed(record):
    return record["cal_fail"] == 1


async def start(harness, m=10):
    await harness.start()
    await harness.reset()
    if m != 10:
        await harness.write(DIVIDE, m)


async def lock(harness, checks, m=10):
    """Reset, set M and wait for lock; True when locked."""
    await start(harness, m)
    cycles = await harness.run_until(is_locked, START_LOCK_LIMIT)
    return checks.expect(cycles is not None, f"locks at M = {m} within {START_LOCK_LIMIT} cycles of reset")


def check_bias_wait(checks, records, begin, label):
    """From the first cycle at or after begin with enable high, the sequencer stays in its bias state for
    exactly the bias wait with preset held, and only then enters preset. begin must find enable low."""
    enable = records.enable[begin:]
    state = records.state
    rise = begin + int(numpy.argmax(enable == 1)) if numpy.any(enable == 1) and enable[0] == 0 else None
    after = None
    if rise is not None:
        outside = numpy.flatnonzero(state[rise:] != BIAS)
        after = rise + int(outside[0]) if len(outside) else None
    seen = "no rise of enable" if rise is None else ("still waiting" if after is None else f"{after - rise} cycles")
    return checks.expect(after is not None and after - rise == BIAS_CYCLES and state[after] == PRESET
                         and numpy.all(records.preset[rise:after + 1] == 1),
                         f"{label}: the bias state lasts exactly {BIAS_CYCLES} cycles "
                         f"({BIAS_CYCLES * REF_PERIOD * 1e6:.2f} us) with preset held, before preset and the "
                         f"search ({seen})")


def check_no_bias_wait(checks, records, begin, label):
    checks.expect(numpy.all(records.state[begin:] != BIAS) and numpy.all(records.enable[begin:] == 1),
                  f"{label}: no bias wait, enable stays high")


def trial_frequencies(records, begin):
    """{band: output frequency} in the last cycle of each band tried by the search. Only cycles more than
    60 cycles into a stretch of preset with the ring on after the bias wait count, from its first cycle with
    both comparators reading inside, which leaves out the band held while vctrl settles."""
    found = {}
    held = 0
    for band, preset, enable, state, frequency, low, high in zip(
            records.band[begin:], records.preset[begin:], records.enable[begin:], records.state[begin:],
            records.frequency[begin:], records.vc_low[begin:], records.vc_high[begin:]):
        if not (preset and enable) or state == BIAS:
            held = 0
        elif held or not (low or high):
            held += 1
        if held > 60:
            found[int(band)] = float(frequency)
    return found


def check_nearest(checks, records, begin, m):
    """The band kept is the nearest of those the search measured, within one count of the window."""
    found = trial_frequencies(records, begin)
    chosen = int(records.band[-1])
    errors = {band: abs(frequency / target(m) - 1) for band, frequency in found.items()}
    if not checks.expect(chosen in errors, f"M = {m}: the band kept ({chosen}) was measured"):
        return
    checks.expect(errors[chosen] <= min(errors.values()) + 1.0 / WINDOW,
                  f"M = {m}: band {chosen} is within one count of the nearest measured band "
                  f"({errors[chosen]:.3f} against {min(errors.values()):.3f})")


def check_frequency(checks, harness, m, cycles=50):
    frequency = harness.records.frequency[-cycles:]
    error = numpy.max(numpy.abs(frequency / target(m) - 1))
    checks.expect(error <= 1e-3, f"M = {m}: output within 0.1 % of {target(m) / 1e6:.0f} MHz over the "
                                 f"last {cycles} cycles (worst {100 * error:.3f} %)")


async def slip(harness, checks):
    """Slip the ring by two reference periods over eight cycles; True when lock is reported lost."""
    begin = len(harness.records)
    for _ in range(8):
        harness.kick(REF_PERIOD / 4)
        await harness.run(1)
    cycles = await harness.run_until(lambda record: record["locked"] == 0, LOSS_LIMIT)
    edges = harness.records.fb_edges[begin:]
    checks.expect(numpy.any(edges != 1), "the kicks slipped the loop (a cycle without exactly one fb_clk edge)")
    return checks.expect(cycles is not None and harness.last()["lock_lost"] == 1,
                         f"lock_lost set and locked cleared within {LOSS_LIMIT + 8} cycles of a slip")


async def run_watching(harness, condition, limit):
    """Run until condition(record, state) holds for the latest cycle, at most limit cycles. Returns the
    sequencer's state after each rising edge by record index, and the cycles run or None."""
    states = {}
    for count in range(1, limit + 1):
        await harness.run(1)
        index = len(harness.records) - 1
        states[index] = int(harness.dut.state.value)
        if condition(harness.last(), states[index]):
            return states, count
    return states, None


def middle_error(band, m):
    return abs(PARAMETERS.ring.middle_frequency(band, 27.0) / target(m) - 1)


# What the settling count leaves of a start at the window's upper edge, the worst start after a change of M
PRESET_TAU = PARAMETERS.preset_resistance * PARAMETERS.filter.total
PRESET_LEFT = (PARAMETERS.window_high - PARAMETERS.preset_voltage) * numpy.exp(-PRESET_CYCLES * REF_PERIOD / PRESET_TAU)


# Cases

@case
async def startup(dut, make, checks):
    harness = make()
    await harness.start()
    await harness.run(3)
    during = harness.last()
    checks.expect(during["enable"] == 0 and during["preset"] == 1 and during["locked"] == 0
                  and during["cal_fail"] == 0 and during["lock_lost"] == 0,
                  "in reset: enable 0, preset 1, locked, cal_fail and lock_lost 0")
    checks.expect(int(dut.BIAS_CYCLES.value) == BIAS_CYCLES,
                  f"pll_ctrl is built with the product's bias wait of {BIAS_CYCLES} cycles "
                  f"({int(dut.BIAS_CYCLES.value)})")
    await harness.reset(1)
    begin = len(harness.records)

    await harness.run(BIAS_CYCLES + 100)
    status = await harness.read(STATUS)
    checks.expect(status & STATUS_BUSY and not status & STATUS_LOCKED, "busy and not locked during the search")
    cycles = await harness.run_until(is_locked, LOCK_LIMIT)
    if not checks.expect(cycles is not None, f"locks within {LOCK_LIMIT} cycles of that read"):
        return

    records = harness.records
    check_bias_wait(checks, records, 0, "from reset")
    enable_rise = int(numpy.argmax(records.enable == 1))
    release = begin + int(numpy.argmax(records.preset[begin:] == 0))
    checks.expect(enable_rise + BIAS_CYCLES + PRESET_CYCLES + 4 * WINDOW_STEP <= release,
                  "bias enabled, then preset held through the bias wait, the settling wait and the search")
    settled = enable_rise + BIAS_CYCLES + PRESET_CYCLES
    checks.expect(numpy.all(records.band[enable_rise:settled] == records.band[enable_rise]),
                  "band unchanged while the bias and vctrl settle")
    check_nearest(checks, records, begin, 10)

    await harness.run(SETTLE_CYCLES)
    check_frequency(checks, harness, 10)
    status = await harness.read(STATUS)
    checks.expect(status == STATUS_LOCKED, f"status reads locked only (0x{status:02x})")
    checks.expect(await harness.read(BAND) == harness.last()["band"], "the band register reads the band output")
    checks.expect(await harness.read(DIVIDE) == 10, "M reads 10 after reset")
    checks.expect(await harness.read(CONTROL) == 1, "enable reads 1 after reset")


@case
async def power_up_from_rail(dut, make, checks):
    best = {m: min(middle_error(band, m) for band in range(16)) for m in range(5, 11)}
    limit = START_LOCK_LIMIT + PRESET_LIMIT
    for m in (10, 5, 6, 7, 8, 9):
        harness = make()
        await harness.start(vctrl=PARAMETERS.vdd)
        await harness.reset()
        if m != 10:
            await harness.write(DIVIDE, m)
        begin = len(harness.records)
        states, cycles = await run_watching(harness, lambda record, state: record["locked"] == 1, limit)
        if not checks.expect(cycles is not None, f"M = {m} from the rail: locks within {limit} cycles"):
            continue
        records = harness.records
        written = "" if m == 10 else f", M = {m} written during the wait"
        check_bias_wait(checks, records, 0, f"M = {m} from the rail{written}")
        held = state_stretch(states, PRESET, begin)
        if not checks.expect(held is not None, f"M = {m} from the rail: preset, then the search"):
            continue
        entry, last = held
        enable_rise = int(numpy.argmax(records.enable == 1))
        checks.expect(records.vctrl[enable_rise] > PARAMETERS.window_high,
                      f"M = {m}: vctrl above the window when the bias is enabled ({records.vctrl[enable_rise]:.3f} V)")
        checks.expect(PARAMETERS.window_low < records.vctrl[entry - 1] < PARAMETERS.window_high,
                      f"M = {m}: the bias wait brings vctrl inside the window before preset starts "
                      f"({records.vctrl[entry - 1]:.3f} V)")
        checks.expect(last - entry + 1 == PRESET_CYCLES and states[last + 1] == SEARCH,
                      f"M = {m}: the search starts {PRESET_CYCLES} cycles after preset begins ({last - entry + 1})")

        left = records.vctrl[last + 1] - PARAMETERS.preset_voltage
        checks.expect(abs(left) <= PRESET_LEFT,
                      f"M = {m}: vctrl within {1e3 * PRESET_LEFT:.0f} mV of the preset voltage when the search "
                      f"starts ({1e3 * left:+.0f} mV)")

        release = last + 1 + int(numpy.argmax(records.preset[last + 1:] == 0))
        chosen = int(records.band[release])
        checks.expect(middle_error(chosen, m) <= best[m] + 1.0 / WINDOW,
                      f"M = {m}: band {chosen} is within one count of the band nearest the target at VDD/2 "
                      f"({middle_error(chosen, m):.3f} against {best[m]:.3f})")
        check_nearest(checks, records, begin, m)
        dut._log.info("M = %d from the rail: vctrl %.3f V when preset starts, band %d, locked %d cycles after "
                      "the start", m, records.vctrl[entry - 1], chosen, cycles)

    # A change of M and an override write start inside the window and see no wait
    await harness.run(50)
    for name, address, data, after in (("a write of M", DIVIDE, 9, SEARCH),
                                        ("an override write", OVERRIDE, 0x80 | harness.last()["band"], ACQUIRE)):
        begin = len(harness.records)
        await harness.write(address, data)
        states, cycles = await run_watching(harness, lambda record, state: record["locked"] == 1, LOCK_LIMIT)
        checks.expect(cycles is not None, f"{name} locks again")
        check_no_bias_wait(checks, harness.records, begin, name)
        held = state_stretch(states, PRESET, begin)
        checks.expect(held is not None and held[1] - held[0] + 1 == PRESET_CYCLES and states[held[1] + 1] == after,
                      f"{name}: exactly {PRESET_CYCLES} cycles in preset "
                      f"({None if held is None else held[1] - held[0] + 1})")


# Preset cycles with vc_high forced high before the comparators read inside
WINDOW_HELD_CYCLES = 100


@case
async def window_stuck_outside(dut, make, checks):
    limit = BIAS_CYCLES + PRESET_LIMIT + 20
    for name, window in (("vc_high", (0, 1)), ("vc_low", (1, 0))):
        harness = make()
        harness.window = window
        await harness.start(vctrl=PARAMETERS.vdd)
        await harness.reset()
        begin = len(harness.records)
        states, cycles = await run_watching(harness, lambda record, state: state == SEARCH, limit)
        held = state_stretch(states, PRESET, begin)
        if not checks.expect(cycles is not None and held is not None,
                             f"{name} held high: the search starts within {limit} cycles"):
            continue
        checks.expect(held[1] - held[0] + 1 == PRESET_LIMIT,
                      f"{name} held high: preset ends at its limit of {PRESET_LIMIT} cycles ({held[1] - held[0] + 1})")
        harness.window = None
        checks.expect(await harness.run_until(is_locked, LOCK_LIMIT) is not None,
                      f"{name} released at the search: locks within {LOCK_LIMIT} cycles")

    # The bias wait leaves vctrl inside the window, so only a forced decision still shows the settling count
    # starting at the first reading inside.
    harness = make()
    harness.window = (0, 1)
    await harness.start(vctrl=PARAMETERS.vdd)
    await harness.reset()
    begin = len(harness.records)
    before, entered = await run_watching(harness, lambda record, state: state == PRESET, BIAS_CYCLES + 20)
    during, _ = await run_watching(harness, lambda record, state: False, WINDOW_HELD_CYCLES - 1)
    harness.window = None
    after, cycles = await run_watching(harness, lambda record, state: state == SEARCH, PRESET_LIMIT)
    if not checks.expect(entered is not None and cycles is not None,
                         f"vc_high held {WINDOW_HELD_CYCLES} cycles into preset: the search starts"):
        return
    records = harness.records
    entry, last = state_stretch({**before, **during, **after}, PRESET, begin)

    # The sequencer acts in cycle j on the decisions played in cycle j - 1.
    inside = next((index for index in range(entry, last + 1)
                   if records.vc_low[index - 1] == 0 and records.vc_high[index - 1] == 0), None)
    checks.expect(inside is not None and inside - entry >= WINDOW_HELD_CYCLES and last - inside + 1 == PRESET_CYCLES,
                  f"vc_high held {WINDOW_HELD_CYCLES} cycles into preset: the search starts {PRESET_CYCLES} cycles "
                  f"after the first reading inside ({None if inside is None else last - inside + 1}, after "
                  f"{None if inside is None else inside - entry} cycles of waiting)")
    checks.expect(await harness.run_until(is_locked, LOCK_LIMIT) is not None,
                  f"vc_high held {WINDOW_HELD_CYCLES} cycles into preset: locks within {LOCK_LIMIT} cycles")


@case
async def search_each_n(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return
    await harness.run(100)
    visited = {10}

    # Every N, then two settings again, which start from their kept bands
    for m in (5, 6, 7, 8, 9, 10, 5, 10):
        begin = len(harness.records)
        await harness.write(DIVIDE, m)
        cycles = await harness.run_until(is_locked, LOCK_LIMIT)
        if not checks.expect(cycles is not None, f"M = {m}: locks within {LOCK_LIMIT} cycles of the write"):
            continue
        locked_at = len(harness.records) - 1
        await harness.run(SETTLE_CYCLES)
        records = harness.records
        checks.expect(numpy.all(records.div_m[begin + 2:] == m), f"M = {m}: div_m follows the write")
        checks.expect(numpy.all(records.lock_lost[begin:] == 0), f"M = {m}: lock_lost stays 0 (R9)")
        check_frequency(checks, harness, m)

        held = int(numpy.sum(records.preset[begin:] == 1))
        if m in visited:
            checks.expect(held <= PRESET_CYCLES + 2 * WINDOW_STEP + 4,
                          f"M = {m}: the search starts from the kept band ({held} cycles in preset)")
        else:
            check_nearest(checks, records, begin, m)
        visited.add(m)

        index = settle_index(records.frequency, target(m), 1e-3, start=begin)
        settle = "never" if index is None else f"{(index - begin) * REF_PERIOD * 1e6:.2f} us"
        dut._log.info("M = %d: %d cycles in preset, locked after %.2f us, within 0.1 %% after %s", m, held,
                      (locked_at - begin) * REF_PERIOD * 1e6, settle)


@case
async def write_m(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return

    # Values outside 5 to 10 are refused
    for value in (4, 11, 0x15, 0xFF):
        begin = len(harness.records)
        await harness.write(DIVIDE, value)
        await harness.run(20)
        records = harness.records
        checks.expect(await harness.read(DIVIDE) == 10 and numpy.all(records.div_m[begin:] == 10),
                      f"a write of {value} to M is refused")
        checks.expect(numpy.all(records.locked[begin:] == 1) and numpy.all(records.preset[begin:] == 0),
                      f"a write of {value} to M leaves the loop locked")

    # The same M again repeats the search and the acquisition
    begin = len(harness.records)
    await harness.write(DIVIDE, 10)
    records = harness.records
    checks.expect(await harness.run_until(lambda record: record["preset"] == 1, 4) is not None,
                  "a write of the same M returns to preset")
    cycles = await harness.run_until(is_locked, LOCK_LIMIT)
    checks.expect(cycles is not None, "and locks again")
    check_no_bias_wait(checks, harness.records, begin, "a write of the same M")
    checks.expect(numpy.all(harness.records.lock_lost[begin:] == 0), "lock_lost stays 0 across it (R9)")


async def cannot_succeed(checks, harness, m, scale):
    await start(harness, m)
    begin = len(harness.records)
    cycles = await harness.run_until(has_failed, START_FAIL_LIMIT)
    checks.expect(cycles is not None, f"ring scaled by {scale}, M = {m}: cal_fail within {START_FAIL_LIMIT} cycles "
                                      "of reset")
    found = trial_frequencies(harness.records, begin)
    errors = [abs(frequency / target(m) - 1) for frequency in found.values()]
    checks.expect(errors and min(errors) > 6.0 / WINDOW,
                  f"ring scaled by {scale}, M = {m}: no measured band comes within 6 counts of the target")
    await harness.run(200)
    records = harness.records
    checks.expect(numpy.all(records.locked[begin:] == 0), "locked stays 0")
    checks.expect(numpy.all(records.preset[-200:] == 1) and numpy.all(records.cal_fail[-200:] == 1),
                  "the loop stays in preset with cal_fail set")
    status = await harness.read(STATUS)
    checks.expect(status == STATUS_CAL_FAIL, f"status reads cal_fail only (0x{status:02x})")


@case
async def search_fails_slow(dut, make, checks):
    await cannot_succeed(checks, make(PARAMETERS.scaled(0.5)), 10, 0.5)


# The fast case must put the slowest band well above 500 MHz whatever the fit, so its scale comes from
# that band's frequency at VDD/2 (284 MHz at tt, where a plain factor of 2 left 500 MHz in reach)
FAST_SCALE = round(1.3 * target(5) / PARAMETERS.ring.middle_frequency(15, 27.0), 2)


@case
async def search_fails_fast(dut, make, checks):
    await cannot_succeed(checks, make(PARAMETERS.scaled(FAST_SCALE)), 5, FAST_SCALE)


@case
async def feedback_dead_from_reset(dut, make, checks):
    for level in ("low", "high"):
        harness = make()
        harness.feedback = level
        await start(harness)
        cycles = await harness.run_until(has_failed, START_FAIL_LIMIT)
        checks.expect(cycles is not None, f"fb_clk held {level} from reset: cal_fail within {START_FAIL_LIMIT} cycles")
        checks.expect(numpy.all(harness.records.locked == 0), f"fb_clk held {level} from reset: locked stays 0")


@case
async def feedback_dead_after_lock(dut, make, checks):
    for level in ("low", "high"):
        harness = make()
        if not await lock(harness, checks):
            continue
        await harness.run(50)
        begin = len(harness.records)
        harness.feedback = level
        cycles = await harness.run_until(has_failed, FAIL_LIMIT)
        checks.expect(cycles is not None, f"fb_clk held {level} after lock: cal_fail within {FAIL_LIMIT} cycles")
        records = harness.records
        dropped = numpy.flatnonzero(records.locked[begin:] == 0)
        checks.expect(len(dropped) and dropped[0] <= 10 and numpy.all(records.locked[begin + dropped[0]:] == 0),
                      f"fb_clk held {level} after lock: locked falls within 10 cycles and stays 0")
        checks.expect(records.lock_lost[-1] == 1, f"fb_clk held {level} after lock: lock_lost set")


@case
async def slip_and_tries(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return

    # Three slips in a row, each soon after lock
    for attempt in (1, 2, 3):
        await harness.run(20)
        begin = len(harness.records)
        if not await slip(harness, checks):
            return
        if attempt < 3:
            cycles = await harness.run_until(is_locked, LOCK_LIMIT)
            if not checks.expect(cycles is not None, f"slip {attempt}: searches again and locks"):
                return
            check_no_bias_wait(checks, harness.records, begin, f"slip {attempt}")
            failures = (await harness.read(SEQUENCER) >> 4) & 3
            checks.expect(failures == attempt, f"slip {attempt}: {failures} failed tries counted")
        else:
            cycles = await harness.run_until(has_failed, 4)
            checks.expect(cycles is not None, "the third failed try sets cal_fail")
            await harness.run(50)
            checks.expect(numpy.all(harness.records.preset[-50:] == 1), "and holds the loop in preset")

    # A write restarts, and a loss after a long lock starts a new count
    await harness.write(DIVIDE, 10)
    if not checks.expect(await harness.run_until(is_locked, LOCK_LIMIT) is not None, "a write of M after cal_fail locks again"):
        return
    await harness.run(HELD_CYCLES + 50)
    if await slip(harness, checks):
        cycles = await harness.run_until(is_locked, LOCK_LIMIT)
        failures = (await harness.read(SEQUENCER) >> 4) & 3
        checks.expect(cycles is not None and failures == 1,
                      f"a slip after {HELD_CYCLES} locked cycles counts as the first failed try ({failures})")


@case
async def drift_tracking(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return
    await harness.run(50)

    # The model keeps the locked band, so that the loop stays locked while the tracker acts on forced
    # comparator decisions.
    start_band = harness.last()["band"]
    harness.model_band = start_band
    for name, window, sign in (("vc_high", (0, 1), -1), ("vc_low", (1, 0), +1)):
        begin = len(harness.records)
        harness.window = window
        await harness.run(300)
        harness.window = None
        await harness.run(50)
        records = harness.records
        steps = band_steps(records.band[begin - 1:])
        times = [index for index, _ in steps]
        checks.expect(len(steps) and all(change == sign for _, change in steps),
                      f"{name} held 300 cycles: band steps by {sign:+d} each time ({steps})")
        checks.expect(len(steps) and PERSIST_CYCLES <= times[0] <= PERSIST_CYCLES + 4,
                      f"{name}: first step after {PERSIST_CYCLES} cycles ({times[:1]})")
        checks.expect(all(later - earlier >= HOLD_OFF_CYCLES for earlier, later in zip(times, times[1:])),
                      f"{name}: at most one step per {HOLD_OFF_CYCLES}-cycle hold-off (steps at {times})")
        checks.expect(len(steps) <= 1 + (300 - PERSIST_CYCLES) // HOLD_OFF_CYCLES, f"{name}: {len(steps)} steps in 300 cycles")
        checks.expect(numpy.all(records.locked[begin:] == 1), f"{name}: locked stays 1")

    # At band 0 a long stay above the window asks for a new search
    harness.window = (0, 1)
    cycles = await harness.run_until(lambda record: record["band"] == 0, 20 * (HOLD_OFF_CYCLES + PERSIST_CYCLES))
    if not checks.expect(cycles is not None, "vc_high held: the band walks to 0"):
        return
    begin = len(harness.records)
    cycles = await harness.run_until(lambda record: record["preset"] == 1, SATURATED_CYCLES + 20)
    checks.expect(cycles is not None and cycles >= SATURATED_CYCLES - 2,
                  f"at band 0 with vc_high held, preset returns after {SATURATED_CYCLES} cycles ({cycles})")
    harness.window = None
    harness.model_band = None
    checks.expect(await harness.run_until(is_locked, LOCK_LIMIT) is not None, "and the new search locks")
    checks.expect(numpy.all(harness.records.lock_lost[begin:] == 0), "a saturated band does not set lock_lost")


@case
async def sampling_edge(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return
    await harness.run(200)
    offset = float(numpy.median(harness.records.fb_offset[-20:]))

    # fb_clk as the RTL sees it is moved so that its edge sweeps through the ref_clk rising edge, with
    # 2 ps of uniform jitter on top.
    begin = len(harness.records)
    harness.feedback_jitter = 2e-12
    for shift in range(-6, 7):
        harness.feedback_delay = (shift * 1e-12 - offset) % REF_PERIOD
        await harness.run(40)
    records = harness.records
    checks.expect(numpy.all(records.locked[begin:] == 1) and numpy.all(records.lock_lost[begin:] == 0),
                  "S1: fb_clk edge swept from 6 ps before to 6 ps after the ref_clk edge keeps lock")


@case
async def sticky_loss(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return
    await harness.run(50)
    if not await slip(harness, checks):
        return
    begin = len(harness.records)
    if not checks.expect(await harness.run_until(is_locked, LOCK_LIMIT) is not None, "locks again after the slip"):
        return
    status = await harness.read(STATUS)
    checks.expect(status == STATUS_LOCKED | STATUS_LOCK_LOST, f"S2: status after the new search shows lock_lost (0x{status:02x})")
    await harness.run(500)
    status = await harness.read(STATUS)
    checks.expect(status == STATUS_LOCKED | STATUS_LOCK_LOST, f"S2: and 10 us later (0x{status:02x})")
    checks.expect(numpy.all(harness.records.lock_lost[begin:] == 1), "S2: preset and the search leave lock_lost set")

    # A write to a read-only register clears it and restarts nothing
    begin = len(harness.records)
    await harness.write(STATUS, 0)
    status = await harness.read(STATUS)
    checks.expect(status == STATUS_LOCKED, f"S2: a register write clears lock_lost (0x{status:02x})")
    checks.expect(numpy.all(harness.records.preset[begin:] == 0), "that write leaves the loop locked")


@case
async def disable_and_override(dut, make, checks):
    harness = make()
    if not await lock(harness, checks):
        return
    locked_band = harness.last()["band"]

    # Disable, then enable again
    await harness.write(CONTROL, 0)
    await harness.run(50)
    last = harness.last()
    checks.expect(last["enable"] == 0 and last["preset"] == 1 and last["locked"] == 0, "enable written 0 turns the loop off")
    begin = len(harness.records)
    await harness.write(CONTROL, 1)
    checks.expect(await harness.run_until(is_locked, START_LOCK_LIMIT) is not None,
                  f"enable written 1 locks again within {START_LOCK_LIMIT} cycles")
    check_bias_wait(checks, harness.records, begin, "enable written 1")

    # Band override: no search, the band as written
    begin = len(harness.records)
    await harness.write(OVERRIDE, 0x80 | locked_band)
    cycles = await harness.run_until(is_locked, LOCK_LIMIT)
    checks.expect(cycles is not None, f"override to band {locked_band} locks")
    records = harness.records
    held = int(numpy.sum(records.preset[begin:] == 1))
    checks.expect(held <= PRESET_CYCLES + 2, f"override skips the search ({held} cycles in preset)")
    checks.expect(numpy.all(records.band[begin + 2:] == locked_band), "override holds the band as written")

    harness.window = (0, 1)
    await harness.run(100)
    harness.window = None
    checks.expect(numpy.all(harness.records.band[-100:] == locked_band), "no drift step under the override")

    await harness.write(OVERRIDE, 0)
    checks.expect(await harness.run_until(is_locked, LOCK_LIMIT) is not None, "clearing the override searches and locks")
