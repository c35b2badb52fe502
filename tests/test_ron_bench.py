"""ron bench measurement tests"""

from pathlib import Path

import numpy
import pytest

from kiesa.analysis.ron import (current_sign, error_pct, misses, read_predictions,
                                read_sweep, spec_limits, sweep_resistance, switch_figures,
                                target_margin_pct)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "switches.limits.toml"
CASES = ROOT / "tests" / "cases"

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# Sweep of sw_nfet_finger_r400 at ss_2v5_125c, 0 to 20 mV
# It was written by the ron bench of signoff run signoff/switches.toml.
REAL_VOLTAGE = numpy.array([0.0, 0.005, 0.010, 0.015, 0.020])
REAL_CURRENT = numpy.array([6.2950526112e-28, 1.3068221387e-05, 2.6064902913e-05,
                            3.8990269351e-05, 5.1844544623e-05])

# First step of a finer sweep of the same switch and corner
# The ron bench deck of that run was run again in ngspice with its dc line
# set to 0 to 1 mV in 0.1 mV steps.
FINE_STEP_VOLTAGE = 1e-4
FINE_STEP_CURRENT = 2.62066977e-07


def write_sweep(path, ohm, device=NFET):
    """Write a linear sweep with the sign of the device's bench current."""
    sign = current_sign(device)
    voltage = numpy.linspace(0, 0.02, 5)
    lines = [" v(v-sweep)  i(vm_x)"] + [f" {v:.9e}  {sign * v / ohm:.9e}" for v in voltage]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_resistance_against_hand_calculation(tmp_path):
    # 20 mV across 250 ohm draws 80 uA, into the nfet and out of the pfet
    for device, sign in ((NFET, 1), (PFET, -1)):
        print(f"resistance of a 250 ohm {device} sweep")
        write_sweep(tmp_path / "sweep.txt", 250.0, device)
        voltage, current = read_sweep(tmp_path / "sweep.txt")
        assert current[-1] == pytest.approx(sign * 80e-6)
        assert sweep_resistance(voltage, current, device) == pytest.approx(250.0, rel=1e-6)


def test_resistance_at_zero_of_a_known_quadratic():
    # I = V / 250 - 2.2e-3 V^2 has 250 ohm at V = 0. A line through 0 to
    # 20 mV has the slope at 10 mV, 4e-3 - 4.4e-5 A/V, or 252.78 ohm.
    voltage = numpy.linspace(0, 0.02, 5)
    current = voltage / 250.0 - 2.2e-3 * voltage ** 2
    line = 1 / numpy.polyfit(voltage, current, 1)[0]
    print(f"quadratic sweep: line {line:.4f} ohm")
    assert line == pytest.approx(1 / (4e-3 - 4.4e-5), rel=1e-9)
    for device, sign in ((NFET, 1), (PFET, -1)):
        resistance = sweep_resistance(voltage, sign * current, device)
        print(f"  {device}: {resistance:.4f} ohm at VDS = 0")
        assert resistance == pytest.approx(250.0, rel=1e-9)


def test_resistance_at_zero_of_a_real_sweep():
    # The line through the bench sweep reads 385.77 ohm, 1.1 % above the
    # slope at VDS = 0 that a finer sweep of the same switch gives.
    resistance = sweep_resistance(REAL_VOLTAGE, REAL_CURRENT, NFET)
    fine = FINE_STEP_VOLTAGE / FINE_STEP_CURRENT
    line = 1 / numpy.polyfit(REAL_VOLTAGE, REAL_CURRENT, 1)[0]
    print(f"sw_nfet_finger_r400 at ss_2v5_125c: {resistance:.2f} ohm at VDS = 0, "
          f"{fine:.2f} ohm over the first 0.1 mV, line {line:.2f} ohm")
    assert resistance == pytest.approx(381.57, abs=0.01)
    assert resistance == pytest.approx(fine, rel=1e-3)
    assert line == pytest.approx(385.77, abs=0.01)


def test_reversed_nfet_sweep_fails(tmp_path):
    # -1e-4 A per 10 mV is 100 ohm for a pfet and a backwards bench for an nfet
    (tmp_path / "reversed.txt").write_text("0 0\n0.01 -1e-4\n0.02 -2e-4\n")
    voltage, current = read_sweep(tmp_path / "reversed.txt")
    print("reversed sweep as a pfet and as an nfet")
    assert sweep_resistance(voltage, current, PFET) == pytest.approx(100.0)
    with pytest.raises(ValueError, match="not positive at 0.01 V"):
        sweep_resistance(voltage, current, NFET)


def test_reversed_pfet_sweep_fails():
    print("positive sweep as a pfet")
    with pytest.raises(ValueError, match="not negative at 0.01 V"):
        sweep_resistance([0, 0.01, 0.02], [0, 1e-4, 2e-4], PFET)


def test_one_point_of_the_wrong_sign_fails():
    # A zero current past 0 V is already the wrong sign
    for current in ([0, 1e-4, -1e-6], [0, 0, 2e-4]):
        print(f"nfet sweep {current}")
        with pytest.raises(ValueError, match="wired backwards"):
            sweep_resistance([0, 0.01, 0.02], current, NFET)


def test_current_of_either_sign_at_zero_volts_passes():
    # The bench leaves a current of order 1e-17 A of either sign at 0 V
    for offset in (-1e-17, 1e-17):
        print(f"nfet sweep with {offset} A at 0 V")
        resistance = sweep_resistance([0, 0.01, 0.02], [offset, 1e-4, 2e-4], NFET)
        assert resistance == pytest.approx(100.0)


def test_sweep_that_starts_past_zero_fails():
    print("sweep from 5 mV")
    with pytest.raises(ValueError, match="not at VDS = 0"):
        sweep_resistance([0.005, 0.01, 0.02], [5e-5, 1e-4, 2e-4], NFET)


@pytest.mark.parametrize("device", ["resistor", "", None, "nokit"])
def test_unknown_device_fails(device):
    print(f"sweep of device {device!r}")
    with pytest.raises(ValueError, match="unknown device"):
        sweep_resistance([0, 0.01, 0.02], [0, 1e-4, 2e-4], device)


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
    print("figures of an nfet and a pfet switch")
    write_sweep(tmp_path / "ron_sw_a.txt", 90.0, NFET)
    write_sweep(tmp_path / "ron_sw_b.txt", 2100.0, PFET)
    figures = {name: (simulated, error, margin)
               for name, simulated, error, margin in switch_figures(predictions, "tt", tmp_path)}
    assert figures["sw_a"][0] == pytest.approx(90.0)
    assert figures["sw_a"][1] == pytest.approx(100 / 9)
    assert figures["sw_a"][2] == pytest.approx(10.0)
    assert figures["sw_b"][2] == pytest.approx(-5.0)


def test_figures_of_a_pfet_bench_wired_as_an_nfet_fail(tmp_path):
    predictions = read_predictions(CASES / "ron_predictions.toml")
    print("pfet switch with a positive sweep")
    write_sweep(tmp_path / "ron_sw_a.txt", 90.0, NFET)
    write_sweep(tmp_path / "ron_sw_b.txt", 2100.0, NFET)
    with pytest.raises(ValueError, match="pfet_g5v0d10v5 current is not negative"):
        switch_figures(predictions, "tt", tmp_path)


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
        sweep_resistance(voltage, current, NFET)


def test_missing_corner_prediction_fails(tmp_path):
    predictions = read_predictions(CASES / "ron_predictions.toml")
    with pytest.raises(ValueError, match="no prediction for corner ss"):
        switch_figures(predictions, "ss", tmp_path)


def test_garbled_predictions_fail():
    with pytest.raises(ValueError, match="lacks target_ohm"):
        read_predictions(CASES / "ron_predictions_garbled.toml")


@pytest.mark.parametrize("case", ["ron_predictions_no_device.toml",
                                  "ron_predictions_unknown_device.toml"])
def test_predictions_without_a_known_device_fail(case):
    print(f"predictions {case}")
    with pytest.raises(ValueError, match="unknown device"):
        read_predictions(CASES / case)
