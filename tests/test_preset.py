from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tilepll.measure import MeasurementError
from tilepll.model import PERIOD, Controls, Loop, Parameters
from tilepll.preset import fit_preset, settled_level, share_times

CASES = Path(__file__).parent / "cases"

C_TOTAL = 206e-12
START = 0.4e-6


def charge(resistance, begin=0.0, level=0.9, stop=16e-6, lag=0.0):
    """An RC charge from begin to level starting at START, on an uneven time grid; lag delays the curve."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 3001), START + np.geomspace(1e-12, stop - START, 4000)]))
    time = time[time <= stop]
    tau = resistance * C_TOTAL
    moving = np.clip(time - START - lag, 0, None)
    return time, level + (begin - level) * np.exp(-moving / tau)


# known answers

@pytest.mark.parametrize("resistance", [3e3, 6e3])
def test_rc_charge_gives_back_its_resistance(resistance):
    time, vctrl = charge(resistance)
    found = fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL)
    assert found.resistance == pytest.approx(resistance, rel=0.01)
    assert found.voltage == pytest.approx(0.9, abs=1e-4)
    assert found.worst_ns < 5


def test_discharge_from_the_rail_gives_the_same_source():
    time, vctrl = charge(3e3, begin=1.8)
    found = fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL)
    assert found.resistance == pytest.approx(3e3, rel=0.01)
    assert found.voltage == pytest.approx(0.9, abs=1e-4)


def test_resistance_scales_with_the_capacitance_given():
    time, vctrl = charge(3e3)
    found = fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL / 2)
    assert found.resistance == pytest.approx(6e3, rel=0.01)


def test_a_lagging_c1_node_slows_the_fit():
    time, vctrl = charge(3e3)
    _, plate = charge(3e3, lag=0.2e-6)
    alone = fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL)
    both = fit_preset(time, {"vctrl": vctrl, "c1": plate}, START, C_TOTAL)
    assert both.resistance > alone.resistance * 1.02
    assert both.worst_ns > 50
    swapped = fit_preset(time, {"c1": plate, "vctrl": vctrl}, START, C_TOTAL)
    assert swapped.resistance == pytest.approx(both.resistance, rel=1e-9)
    assert swapped.worst_ns == pytest.approx(both.worst_ns, rel=1e-9)


def test_share_times_follow_the_exponential():
    time, vctrl = charge(3e3)
    found = share_times(time, vctrl, START, 0.9, [0.632, 0.95])
    assert found == pytest.approx([3e3 * C_TOTAL * 1.0, 3e3 * C_TOTAL * -np.log(0.05)], rel=0.01)


def test_the_model_follows_the_fitted_curve():
    parameters = Parameters.load(CASES / "model_tt.json")
    total = parameters.filter.c1 + parameters.filter.c2
    time, vctrl = charge(4e3 * C_TOTAL / total, level=0.87)
    found = fit_preset(time, {"vctrl": vctrl}, START, total)
    parameters = replace(parameters, preset_voltage=found.voltage, preset_resistance=found.resistance)
    loop = Loop(parameters, 27.0)
    loop.vctrl = loop.plate = loop.window_input = 0.0
    controls = Controls(band=3, m=10, preset=True, enable=True, temperature=27.0)
    for index in range(300):
        period = loop.period(index * PERIOD, controls)
        assert period.vctrl == pytest.approx(np.interp(START + (index + 1) * PERIOD, time, vctrl), abs=2e-3)
        assert loop.plate == pytest.approx(period.vctrl, abs=1e-3)


# missing or garbled input

def test_missing_vctrl_fails():
    time, vctrl = charge(3e3)
    with pytest.raises(MeasurementError):
        fit_preset(time, {"c1": vctrl}, START, C_TOTAL)
    with pytest.raises(MeasurementError):
        fit_preset(time, {}, START, C_TOTAL)


def test_garbled_samples_fail():
    time, vctrl = charge(3e3)
    vctrl[100] = np.nan
    with pytest.raises(MeasurementError):
        fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL)
    with pytest.raises(MeasurementError):
        fit_preset(time[:-5], {"vctrl": charge(3e3)[1]}, START, C_TOTAL)
    with pytest.raises(MeasurementError):
        fit_preset(time[::-1], {"vctrl": vctrl[::-1]}, START, C_TOTAL)


def test_a_run_that_ends_before_settling_fails():
    time, vctrl = charge(3e3, stop=2e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        settled_level(time, vctrl, "vctrl")
    with pytest.raises(MeasurementError):
        fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL)


def test_nodes_that_settle_apart_fail():
    time, vctrl = charge(3e3)
    _, plate = charge(3e3, level=0.91)
    with pytest.raises(MeasurementError, match="settles at"):
        fit_preset(time, {"vctrl": vctrl, "c1": plate}, START, C_TOTAL)


def test_no_move_or_bad_start_fails():
    time, vctrl = charge(3e3, begin=0.9)
    with pytest.raises(MeasurementError):
        fit_preset(time, {"vctrl": vctrl}, START, C_TOTAL)
    time, vctrl = charge(3e3)
    with pytest.raises(MeasurementError):
        fit_preset(time, {"vctrl": vctrl}, 20e-6, C_TOTAL)
    with pytest.raises(MeasurementError):
        fit_preset(time, {"vctrl": vctrl}, START, 0.0)
