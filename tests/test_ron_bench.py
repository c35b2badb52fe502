"""ron bench measurement tests"""

from pathlib import Path

import numpy
import pytest

from kiesa.analysis.ron import (error_pct, misses, read_predictions, read_sweep,
                                spec_limits, sweep_resistance, switch_figures,
                                target_margin_pct)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "switches.limits.toml"
CASES = ROOT / "tests" / "cases"


def write_sweep(path, ohm):
    voltage = numpy.linspace(0, 0.02, 5)
    lines = [" v(v-sweep)  i(vm_x)"] + [f" {v:.9e}  {-v / ohm:.9e}" for v in voltage]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_resistance_against_hand_calculation(tmp_path):
    # 20 mV across 250 ohm draws 80 uA
    print("resistance of a 250 ohm sweep")
    write_sweep(tmp_path / "sweep.txt", 250.0)
    voltage, current = read_sweep(tmp_path / "sweep.txt")
    assert current[-1] == pytest.approx(-80e-6)
    assert sweep_resistance(voltage, current) == pytest.approx(250.0, rel=1e-6)


def test_error_limit_just_inside_and_just_past():
    limits = spec_limits(LIMITS, "ron.error_pct")
    assert limits == (None, 15)
    print("errors of 14.99 % and 15.01 %")
    assert not misses(error_pct(114.99, 100.0), limits)
    assert misses(error_pct(115.01, 100.0), limits)
    assert misses(error_pct(84.99, 100.0), limits)


def test_error_is_a_share_of_the_simulated_value():
    assert error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert error_pct(100.0, 120.0) == pytest.approx(100 / 6)


def test_target_margin_just_inside_and_just_past():
    limits = spec_limits(LIMITS, "ron.target_margin_pct")
    assert limits == (0, None)
    print("margins of a switch just under and just over its target")
    assert target_margin_pct(400.0, 399.96) == pytest.approx(0.01)
    assert not misses(target_margin_pct(400.0, 399.96), limits)
    assert misses(target_margin_pct(400.0, 400.04), limits)


def test_figures_of_every_switch(tmp_path):
    predictions = read_predictions(CASES / "ron_predictions.toml")
    write_sweep(tmp_path / "ron_sw_a.txt", 90.0)
    write_sweep(tmp_path / "ron_sw_b.txt", 2100.0)
    figures = {name: (simulated, error, margin)
               for name, simulated, error, margin in switch_figures(predictions, "tt", tmp_path)}
    assert figures["sw_a"][0] == pytest.approx(90.0)
    assert figures["sw_a"][1] == pytest.approx(100 / 9)
    assert figures["sw_a"][2] == pytest.approx(10.0)
    assert figures["sw_b"][2] == pytest.approx(-5.0)


def test_missing_sweep_fails(tmp_path):
    predictions = read_predictions(CASES / "ron_predictions.toml")
    write_sweep(tmp_path / "ron_sw_a.txt", 90.0)
    with pytest.raises(ValueError, match="no sweep file"):
        switch_figures(predictions, "tt", tmp_path)


def test_garbled_sweep_fails():
    with pytest.raises(ValueError, match="expected two numbers"):
        read_sweep(CASES / "ron_sweep_garbled.txt")


def test_short_sweep_fails(tmp_path):
    (tmp_path / "short.txt").write_text("0 0\n0.01 -1e-4\n")
    with pytest.raises(ValueError, match="fewer than 3"):
        read_sweep(tmp_path / "short.txt")


def test_open_switch_fails(tmp_path):
    (tmp_path / "open.txt").write_text("0 0\n0.01 0\n0.02 0\n")
    voltage, current = read_sweep(tmp_path / "open.txt")
    with pytest.raises(ValueError, match="open"):
        sweep_resistance(voltage, current)


def test_missing_corner_prediction_fails(tmp_path):
    predictions = read_predictions(CASES / "ron_predictions.toml")
    with pytest.raises(ValueError, match="no prediction for corner ss"):
        switch_figures(predictions, "ss", tmp_path)


def test_garbled_predictions_fail():
    with pytest.raises(ValueError, match="lacks target_ohm"):
        read_predictions(CASES / "ron_predictions_garbled.toml")
