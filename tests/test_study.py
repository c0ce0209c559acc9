"""Known answers for the bandwidth study over fitted corners."""

import json

import pytest

from tilepll import model, study
from tilepll.model import Parameters
from test_model import parameter_dict


def parameters(slow_legs=10):
    data = parameter_dict(offset=0.0)
    data["pump"].update(legs=10, slow_legs=slow_legs)
    return Parameters.from_dict(data)


def test_unscaled_spread_is_the_lock_points_own():
    found = study.spread(parameters(), 20)
    points, _ = model.lock_points(parameters(), 20)
    assert found.least_hz == pytest.approx(min(point.bandwidth for point in points), rel=1e-12)
    assert found.greatest_hz == pytest.approx(max(point.bandwidth for point in points), rel=1e-12)
    assert found.least_margin == pytest.approx(min(point.margin for point in points), rel=1e-12)
    assert found.points == len(points)


def test_band_scale_matches_the_slow_legs_of_the_pump():
    # scaling bands 8 to 15 by 0.8 is the same loop as a pump with eight of ten legs there
    scaled = study.spread(parameters(), 10, scales=study.band_scales("8-15=0.8"))
    built = study.spread(parameters(slow_legs=8), 10)
    assert scaled == built
    assert scaled.greatest_hz < study.spread(parameters(), 10).greatest_hz


def test_doubled_gain_against_the_small_signal_loop():
    points, _ = model.lock_points(parameters(), 20)
    base = parameters()
    found = study.spread(base, 20, scales=[2.0] * model.BANDS)
    expected = [model.loop_figures(2 * point.pump_gain, point.kvco, 20, base.filter)[0] for point in points]
    assert found.least_hz == pytest.approx(min(expected), rel=1e-12)
    assert found.greatest_hz == pytest.approx(max(expected), rel=1e-12)
    assert found.greatest_hz > 1.5 * study.spread(base, 20).greatest_hz


def test_filter_scale_reaches_the_filter():
    base = parameters()
    halved = study.spread(base, 20, r2=0.5)
    assert halved.greatest_hz < study.spread(base, 20).greatest_hz


def test_band_scales_in_both_orders():
    assert study.band_scales("0=1.5,8-15=0.8") == study.band_scales("8-15=0.8,0=1.5")
    scales = study.band_scales("0=1.5,8-15=0.8")
    assert scales[0] == 1.5 and scales[1] == 1.0 and scales[7] == 1.0 and scales[8] == 0.8 and scales[15] == 0.8


@pytest.mark.parametrize("text", ["0:1.5", "16=1", "3-2=1", "0=-1", "a=1", "0=1,", "0=1.5=2"])
def test_garbled_band_scale_raises(text):
    with pytest.raises(model.ModelError):
        study.band_scales(text)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert study.main([str(tmp_path / "missing.json")]) == 1
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameter_dict())[:-30])
    assert study.main([str(path)]) == 1
    assert study.main([str(path), "--filter", "1,1"]) == 1
