"""Settling and temperature-ramp runs of pll_ctrl closed around the loop model; the bench measures what they
save."""

import json
import os
import time
from pathlib import Path

import cocotb
import numpy

from tilepll import closed_loop
from tilepll.closed_loop import (HOLD_CYCLES, LOCK_LIMIT, RAMP_CYCLES, RAMP_LOW, RAMP_M, SETTINGS, SETTLE_LIMIT, SIDES,
                                 TOLERANCE, TRIM_CYCLES)
from tilepll.harness import DIVIDE, STATUS, Harness
from tilepll.model import PERIOD, Parameters

PARAMETERS = Parameters.load(os.environ["PLL_LOOP_PARAMETERS"])
RESULTS = Path(os.environ["PLL_LOOP_RESULTS"])
CORNER_TEMPERATURE = float(PARAMETERS.corner["temperature"])


class Settled:
    """True once the output has been within tolerance of the target for the hold and locked is 1."""

    def __init__(self, m):
        self.goal = closed_loop.target(m)
        self.inside = 0

    def __call__(self, record):
        self.inside = self.inside + 1 if abs(record["frequency"] / self.goal - 1) <= TOLERANCE else 0
        return self.inside >= HOLD_CYCLES and record["locked"] == 1


async def fresh(dut, temperature, parameters=PARAMETERS):
    harness = Harness(dut, parameters, temperature=temperature)
    await harness.start()
    await harness.reset()
    return harness


async def change(harness, m):
    """Write M and run until the output has settled, at most SETTLE_LIMIT cycles. Returns the periods from the
    rising edge that takes the write, and whether it settled."""
    begin = len(harness.records)
    await harness.write(DIVIDE, m)
    settled = Settled(m)
    done = settled(harness.last()) or await harness.run_until(settled, SETTLE_LIMIT) is not None
    record = harness.records.since(begin + 1)
    return {"frequency": record["frequency"].tolist(), "locked": record["locked"].tolist()}, done


def save(name, data):
    (RESULTS / name).write_text(json.dumps(data) + "\n")


@cocotb.test()
async def settling(dut):
    began = time.process_time()
    changes = []

    def keep(visit, start, end, record, start_settled, done):
        changes.append(dict(visit=visit, start=start, end=end, start_settled=start_settled, settled=done, **record))

    # First visits: each pair from its own reset, so that the second setting has no kept band
    for start, end in closed_loop.pairs():
        harness = await fresh(dut, CORNER_TEMPERATURE)
        _, start_settled = await change(harness, start)
        record, done = await change(harness, end)
        keep("first", start, end, record, start_settled, done)
        dut._log.info("first visit, M = %d to %d: settled %s after %d periods", start, end, done, len(record["frequency"]))

    # Kept bands: every setting once, then a tour of every ordered pair
    harness = await fresh(dut, CORNER_TEMPERATURE)
    previous = SETTINGS[-1]
    _, start_settled = await change(harness, previous)
    for m in SETTINGS[:-1]:
        record, done = await change(harness, m)
        keep("warm-up", previous, m, record, start_settled, done)
        previous, start_settled = m, done
    sequence = closed_loop.tour(SETTINGS, previous)
    for m in sequence[1:]:
        record, done = await change(harness, m)
        keep("kept", previous, m, record, start_settled, done)
        dut._log.info("kept band, M = %d to %d: settled %s after %d periods", previous, m, done, len(record["frequency"]))
        previous, start_settled = m, done

    save("settling.json", {"temperature": CORNER_TEMPERATURE, "tour": sequence, "changes": changes,
                           "cpu_s": time.process_time() - began})


async def ramp_start(dut, side):
    """Lock at RAMP_LOW after the search, then scale the ring until the target sits half a band step and one
    count of the search from the band's VDD/2 frequency on the given side, the worst that the search leaves.
    The comparator trips sit at their worst mismatch. Returns the harness and a description of the start."""
    parameters = closed_loop.ramp_parameters(PARAMETERS)
    harness = await fresh(dut, RAMP_LOW, parameters)
    _, locked = await change(harness, RAMP_M)
    last = harness.last()
    band = int(last["band"])
    start = {"side": side, "band": band, "window": [parameters.window_low, parameters.window_high],
             "search_frequency": float(PARAMETERS.ring.middle_frequency(band, RAMP_LOW))}
    if not locked:
        state = "cal_fail set" if last["cal_fail"] else f"locked {last['locked']}, preset {last['preset']}"
        start.update(reached=False, why=f"no lock at M = {RAMP_M} and {RAMP_LOW:g} C after the search ({state}, "
                                        f"band {band} at {start['search_frequency'] / 1e6:.0f} MHz at VDD/2)")
        return harness, start
    scale = closed_loop.half_step_scales(PARAMETERS.ring, band, closed_loop.target(RAMP_M), RAMP_LOW, counts=1)[side]
    begin = len(harness.records)

    # The ring's frequencies move by the whole factor over TRIM_CYCLES, slowly against the loop, while pll_ctrl
    # stays locked and tracks drift as it would in the product.
    for step in range(1, TRIM_CYCLES + 1):
        harness.set_ring_scale(scale ** (step / TRIM_CYCLES))
        await harness.run(1)
    trimmed = await harness.run_until(Settled(RAMP_M), LOCK_LIMIT) is not None

    records = harness.records.since(begin)
    why = []
    if not trimmed:
        why.append("not settled after the ring was scaled")
    if numpy.any(records["band"] != band):
        why.append(f"the band left {band} while the ring was scaled (codes {sorted(set(records['band'].tolist()))})")
    if numpy.any(records["lock_lost"] != 0):
        why.append("lock_lost was set while the ring was scaled")
    start.update(reached=not why, why="; ".join(why), scale=scale, vctrl=float(harness.last()["vctrl"]),
                 offset=float(numpy.nanmedian(records["phase_error"][-50:])),
                 middle_frequency=start["search_frequency"] * scale)
    return harness, start


@cocotb.test()
async def ramp(dut):
    for side in SIDES:
        began = time.process_time()
        harness, start = await ramp_start(dut, side)
        dut._log.info("ramp from %s: %s", side, start)
        if not start["reached"]:
            start["cpu_s"] = time.process_time() - began
            save(f"ramp_{side}.json", start)
            continue

        # pll_ctrl keeps lock_lost until a register write, so every rise is cleared by a write to STATUS, which
        # changes nothing else, and a later loss raises the flag again.
        begin = len(harness.records)
        harness.temperature_profile = closed_loop.ramp_temperature((harness.time_ps - harness.origin_ps) * 1e-12)
        previous = 0
        while len(harness.records) < begin + RAMP_CYCLES:
            await harness.run(1)
            lost = harness.last()["lock_lost"]
            if lost and not previous:
                await harness.write(STATUS, 0)
            previous = harness.last()["lock_lost"]

        records = {name: values[:RAMP_CYCLES] for name, values in harness.records.since(begin).items()}
        reference = records["time"]
        edges = numpy.asarray(harness.feedback_edges)
        inside = (edges >= reference[0] - PERIOD) & (edges < reference[-1] + PERIOD)
        numpy.savez(RESULTS / f"ramp_{side}.npz", reference=reference, feedback=edges[inside],
                    **{name: records[name] for name in ("lock_lost", "locked", "band", "vctrl", "frequency", "phase_error")})
        start["cpu_s"] = time.process_time() - began
        save(f"ramp_{side}.json", start)
