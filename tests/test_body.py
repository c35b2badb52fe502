"""Body-effect fit tests"""

from pathlib import Path

import numpy
import pytest

from kiesa.body import DEVICE, BodyFitError, fit_coefficient, read_body_fit, sweep_deck
from kiesa.corners import Corner
from kiesa.fit import LENGTH_UM, read_fit
from kiesa.sim import read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOW = Corner("ss_2v5_125c", "ss", 2.5, 125, "high")


def synthetic(eta, kprime=6e-5, vt=0.3, vdd=2.5, aspect=10.0):
    """Ron of the model at six source levels, for a known eta."""
    sources = numpy.linspace(0, vdd, 6)
    return sources, 1 / (kprime * aspect * (vdd - vt - eta * sources))


def test_fit_returns_a_known_coefficient():
    print("fitting Ron made with eta 0.2", flush=True)
    sources, resistances = synthetic(0.2)
    fit = fit_coefficient(sources, resistances, 6e-5, 0.3, 2.5, 10.0)
    assert fit.coefficient == pytest.approx(0.2, rel=1e-9)
    assert fit.largest_error_pct < 1e-6


def test_fit_of_no_body_effect_is_zero():
    sources, resistances = synthetic(0.0)
    assert fit_coefficient(sources, resistances, 6e-5, 0.3, 2.5, 10.0).coefficient \
        == pytest.approx(0.0, abs=1e-12)


def test_fit_reports_a_curved_sweep():
    # Make the threshold rise as the square root of VSB, which a line misses
    sources = numpy.linspace(0, 2.5, 6)
    resistances = 1 / (6e-5 * 10 * (2.2 - 0.5 * numpy.sqrt(sources)))
    fit = fit_coefficient(sources, resistances, 6e-5, 0.3, 2.5, 10.0)
    assert fit.largest_error_pct > 3.0


def test_fit_refuses_too_few_points():
    with pytest.raises(BodyFitError):
        fit_coefficient([0, 1], [100, 120], 6e-5, 0.3, 2.5, 10.0)


def test_fit_refuses_a_negative_resistance():
    sources, resistances = synthetic(0.2)
    resistances[3] = -resistances[3]
    with pytest.raises(BodyFitError):
        fit_coefficient(sources, resistances, 6e-5, 0.3, 2.5, 10.0)


def test_fit_refuses_a_nan():
    sources, resistances = synthetic(0.2)
    resistances[2] = float("nan")
    with pytest.raises(BodyFitError):
        fit_coefficient(sources, resistances, 6e-5, 0.3, 2.5, 10.0)


def test_committed_fit_reads():
    etas = read_body_fit(ROOT / "data" / "body_fit.toml")
    assert set(etas) == {"ss_2v5_125c", "tt_3v3_27c", "ff_3v6_m40c"}
    assert all(0.15 < eta < 0.3 for eta in etas.values())


@pytest.mark.parametrize("case", ["body_fit_garbled.toml", "body_fit_out_of_range.toml",
                                  "body_fit_no_device.toml"])
def test_bad_fit_files_fail(case):
    with pytest.raises(BodyFitError):
        read_body_fit(CASES / case)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(BodyFitError):
        read_body_fit(tmp_path / "body_fit.toml")


def test_fit_agrees_with_a_second_simulation(tmp_path):
    """Ron of a 4 um switch at VGS 2.25 V and VSB 2.5 V at ss, 125 C, against the fit."""
    print("simulating a 4 um switch with its source at 2.5 V", flush=True)
    deck = "\n".join([
        "* Second simulation of the body-effect fit",
        sweep_deck(SLOW).splitlines()[1], ".temp 125",
        "Vsource source 0 2.5", "Vgate gate source 2.25", "Vdrain drain source 0.001",
        f"Xswitch drain gate source 0 sky130_fd_pr__{DEVICE} w=4 l={LENGTH_UM:g}",
        ".op", ".end", ""])
    traces = read_raw(run_deck(deck, tmp_path, "second"))
    simulated = 0.001 / abs(float(traces["i(vdrain)"][0]))
    values = read_fit(ROOT / "data" / "device_fit.toml")[DEVICE]["ss_2v5_125c"]
    eta = read_body_fit(ROOT / "data" / "body_fit.toml")["ss_2v5_125c"]
    predicted = 1 / (values["kprime"] * 4 / LENGTH_UM * (2.25 - values["vt"] - eta * 2.5))
    print(f"simulated {simulated:.1f} ohm, fitted {predicted:.1f} ohm", flush=True)
    assert predicted == pytest.approx(simulated, rel=0.03)
