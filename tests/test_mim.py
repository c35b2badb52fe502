"""MiM mismatch fit tests"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from kiesa import mim
from kiesa.kit import KitError
from kiesa.sim import read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DATA = ROOT / "data" / "mim_fit.toml"

# Hand calculation from the kit: models_global.spice sets sw_mm_cmim = 4.700e-03
# and the subcircuit divides it by sqrt((w + 0.15) (l + 0.15)) in um
KIT_COEFFICIENT_UM = 0.0047
KIT_GROWTH_UM = 0.15
KIT_DENSITY_FF_PER_UM2 = 2.0


def exact_samples(sides, coefficient=KIT_COEFFICIENT_UM, growth=KIT_GROWTH_UM,
                  density=KIT_DENSITY_FF_PER_UM2, count=200, exponent=-0.5):
    """Return capacitances in F whose mean and relative spread are exact.

    Each side's spread is coefficient x (effective area)^exponent, so the
    Pelgrom form holds exactly at exponent -0.5.
    """
    rng = np.random.default_rng(7)
    sets = []
    for side in sides:
        normal = rng.standard_normal(count)
        normal = (normal - normal.mean()) / normal.std(ddof=1)
        area = (side + growth) ** 2
        sigma = coefficient * area ** exponent
        sets.append(density * area * 1e-15 * (1 + sigma * normal))
    return sets


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Capacitances of the default deck, one ngspice run."""
    print(f"simulating {mim.SAMPLES} samples of each of {len(mim.SIDES_UM)} sides")
    folder = tmp_path_factory.mktemp("mim")
    raw = run_deck(mim.sample_deck(mim.SIDES_UM, mim.SAMPLES, mim.SEED), folder, "samples")
    return mim.read_samples(read_raw(raw), len(mim.SIDES_UM), mim.SAMPLES)


def test_kit_parameters():
    print("read sw_mm_cmim, edge growth and density from the kit")
    kit_mim = mim.read_kit_mim()
    assert kit_mim.coefficient_um == pytest.approx(KIT_COEFFICIENT_UM, rel=1e-9)
    assert kit_mim.edge_growth_um == pytest.approx(KIT_GROWTH_UM, rel=1e-9)
    assert kit_mim.density_ff_per_um2 == pytest.approx(KIT_DENSITY_FF_PER_UM2, rel=1e-9)


def test_kit_missing():
    print("kit nokit")
    with pytest.raises(KitError):
        mim.read_kit_mim("nokit")


def test_model_form_changed():
    print("subcircuit without the edge growth")
    with pytest.raises(KitError, match="sw_cap_mim_dw"):
        mim.check_model_form((CASES / "mim_model_no_growth.spice").read_text(), "case")
    with pytest.raises(KitError, match="defines no"):
        mim.check_model_form("* no subcircuit\n", "case")


def test_kit_parameter_missing():
    print("parameter file without sw_mm_cmim")
    with pytest.raises(KitError, match="sw_mm_cmim"):
        mim.kit_parameter(".param sw_mm_cvpp = 9.000e-03\n", "sw_mm_cmim", "case")
    assert mim.kit_parameter(".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}",
                             "sw_cap_mim_dw", "case") == pytest.approx(1.5e-07)


def test_fit_recovers_exact_samples():
    print("fit samples of exact Pelgrom spread")
    fit = mim.fit_pelgrom(mim.SIDES_UM, exact_samples(mim.SIDES_UM), KIT_GROWTH_UM)
    assert fit.coefficient_um == pytest.approx(KIT_COEFFICIENT_UM, rel=1e-9)
    assert fit.area_exponent == pytest.approx(-0.5, abs=1e-9)
    assert fit.measured_edge_growth_um == pytest.approx(KIT_GROWTH_UM, abs=1e-9)
    assert fit.measured_density_ff_per_um2 == pytest.approx(KIT_DENSITY_FF_PER_UM2, rel=1e-9)
    assert fit.coefficient_standard_error_um == pytest.approx(
        KIT_COEFFICIENT_UM / math.sqrt(2 * 5 * 199), rel=1e-9)
    assert fit.sizes[0].sigma_relative == pytest.approx(0.0047 / 1.15, rel=1e-9)


def test_fit_uses_effective_area():
    print("fit against the drawn area instead of the grown one")
    samples = exact_samples(mim.SIDES_UM)
    fit = mim.fit_pelgrom(mim.SIDES_UM, samples, 0.0)
    assert fit.coefficient_um < 0.99 * KIT_COEFFICIENT_UM


def test_fit_size_count():
    print("four sizes and three sizes")
    sides = (1.0, 2.0, 4.0, 8.0)
    assert mim.fit_pelgrom(sides, exact_samples(sides), KIT_GROWTH_UM).coefficient_um \
        == pytest.approx(KIT_COEFFICIENT_UM)
    with pytest.raises(mim.MimFitError, match="fewer than 4"):
        mim.fit_pelgrom(sides[1:], exact_samples(sides[1:]), KIT_GROWTH_UM)


def test_fit_sample_count():
    print("ten samples and nine samples a size")
    assert mim.fit_pelgrom(mim.SIDES_UM, exact_samples(mim.SIDES_UM, count=10),
                           KIT_GROWTH_UM).coefficient_um == pytest.approx(KIT_COEFFICIENT_UM)
    with pytest.raises(mim.MimFitError, match="fewer than 10"):
        mim.fit_pelgrom(mim.SIDES_UM, exact_samples(mim.SIDES_UM, count=9), KIT_GROWTH_UM)


@pytest.mark.parametrize("ratio, passes", [(10.1, True), (9.9, False)])
def test_fit_area_span(ratio, passes):
    print(f"effective areas spanning {ratio}")
    largest = 1.15 * math.sqrt(ratio) - KIT_GROWTH_UM
    sides = (1.0, 1.1, 1.2, largest)
    samples = exact_samples(sides)
    if passes:
        assert mim.fit_pelgrom(sides, samples, KIT_GROWTH_UM).coefficient_um \
            == pytest.approx(KIT_COEFFICIENT_UM)
    else:
        with pytest.raises(mim.MimFitError, match="less than 10"):
            mim.fit_pelgrom(sides, samples, KIT_GROWTH_UM)


@pytest.mark.parametrize("exponent, passes",
                         [(-0.59, True), (-0.41, True), (-0.61, False), (-0.39, False)])
def test_fit_exponent(exponent, passes):
    print(f"spread falling with area to the power {exponent}")
    samples = exact_samples(mim.SIDES_UM, exponent=exponent)
    if passes:
        fit = mim.fit_pelgrom(mim.SIDES_UM, samples, KIT_GROWTH_UM)
        assert fit.area_exponent == pytest.approx(exponent, abs=1e-9)
    else:
        with pytest.raises(mim.MimFitError, match="power"):
            mim.fit_pelgrom(mim.SIDES_UM, samples, KIT_GROWTH_UM)


def test_fit_rejects_bad_samples():
    print("no spread, a negative capacitance, a missing set, a repeated side")
    samples = exact_samples(mim.SIDES_UM)
    flat = [values.copy() for values in samples]
    flat[2][:] = flat[2].mean()
    with pytest.raises(mim.MimFitError, match="no spread"):
        mim.fit_pelgrom(mim.SIDES_UM, flat, KIT_GROWTH_UM)
    negative = [values.copy() for values in samples]
    negative[1][5] = -1e-15
    with pytest.raises(mim.MimFitError, match="not positive"):
        mim.fit_pelgrom(mim.SIDES_UM, negative, KIT_GROWTH_UM)
    with pytest.raises(mim.MimFitError, match="4 sample sets for 5 sizes"):
        mim.fit_pelgrom(mim.SIDES_UM, samples[:4], KIT_GROWTH_UM)
    with pytest.raises(mim.MimFitError, match="distinct"):
        mim.fit_pelgrom((1.0, 1.0, 4.0, 8.0, 16.0), samples, KIT_GROWTH_UM)


@pytest.mark.parametrize("offset_um, passes",
                         [(0.004, True), (-0.004, True), (0.006, False), (-0.006, False)])
def test_check_edge_growth(offset_um, passes):
    print(f"simulated edge growth {offset_um:+} um off the kit's")
    fit = mim.fit_pelgrom(mim.SIDES_UM, exact_samples(mim.SIDES_UM), KIT_GROWTH_UM)
    fit = dataclasses.replace(fit, measured_edge_growth_um=KIT_GROWTH_UM + offset_um)
    kit_mim = mim.KitMim(KIT_COEFFICIENT_UM, KIT_GROWTH_UM, KIT_DENSITY_FF_PER_UM2)
    if passes:
        mim.check_against_kit(fit, kit_mim)
    else:
        with pytest.raises(mim.MimFitError, match="edge growth"):
            mim.check_against_kit(fit, kit_mim)


@pytest.mark.parametrize("scale, passes",
                         [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_check_density(scale, passes):
    print(f"simulated density {scale} times the kit's")
    fit = mim.fit_pelgrom(mim.SIDES_UM, exact_samples(mim.SIDES_UM), KIT_GROWTH_UM)
    fit = dataclasses.replace(fit, measured_density_ff_per_um2=KIT_DENSITY_FF_PER_UM2 * scale)
    kit_mim = mim.KitMim(KIT_COEFFICIENT_UM, KIT_GROWTH_UM, KIT_DENSITY_FF_PER_UM2)
    if passes:
        mim.check_against_kit(fit, kit_mim)
    else:
        with pytest.raises(mim.MimFitError, match="density"):
            mim.check_against_kit(fit, kit_mim)


def test_read_samples_needs_every_probe():
    print("raw traces without a probe and without a frequency")
    traces = {"frequency": np.array([1e6 + 0j])}
    for size in range(4):
        for sample in range(10):
            traces[f"i(vs{size}_{sample})"] = np.array([2j * math.pi * 1e6 * 1e-15])
    assert mim.read_samples(traces, 4, 10)[3][9] == pytest.approx(1e-15)
    del traces["i(vs3_9)"]
    with pytest.raises(mim.MimFitError, match="sample 9 of size 3"):
        mim.read_samples(traces, 4, 10)
    with pytest.raises(mim.MimFitError, match="frequency"):
        mim.read_samples({}, 4, 10)


def test_deck_holds_seed_and_probes():
    print("deck of two sides and three samples")
    deck = mim.sample_deck((1.0, 2.0), 3, 5)
    assert ".options seed=5" in deck
    assert "xs1_2 drive ns1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in deck
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=") == 6
    assert "i(vs1_2)" in deck.split(".save", 1)[1]


def test_simulated_coefficient_matches_kit(simulated):
    print("fitted coefficient against sw_mm_cmim with the 0.15 um edge growth")
    fit = mim.fit_pelgrom(mim.SIDES_UM, simulated, KIT_GROWTH_UM)
    print(f"A = {fit.coefficient_um * 100:.4f} %um, kit {KIT_COEFFICIENT_UM * 100:.2f} %um")
    assert fit.coefficient_um == pytest.approx(KIT_COEFFICIENT_UM, rel=0.10)
    mim.check_against_kit(fit, mim.read_kit_mim())


def test_simulated_draws_are_independent(simulated):
    print("correlation of neighbouring instances in one deck")
    for values in simulated:
        correlation = np.corrcoef(values[:-1], values[1:])[0, 1]
        assert abs(correlation) < 0.25


def test_seed_changes_draws(simulated, tmp_path):
    print("first ten draws under seed 2 against seed 1")
    sides = mim.SIDES_UM[:4]
    raw = run_deck(mim.sample_deck(sides, 10, 2), tmp_path, "seed2")
    other = mim.read_samples(read_raw(raw), len(sides), 10)
    assert not np.allclose(other[0], simulated[0][:10], rtol=1e-9, atol=0)
    assert np.std(other[0]) > 0


def test_fit_command_reproduces_data_file(tmp_path):
    print("kiesa fit mim into a scratch file, compared with data/mim_fit.toml")
    out = tmp_path / "mim_fit.toml"
    assert mim.main(["--out", str(out), "--work", str(tmp_path / "work")]) == 0
    assert out.read_text() == DATA.read_text()
    assert out.read_text().splitlines()[0] == "# Generated by `kiesa fit mim`; do not edit"


def test_read_data_file():
    print("read data/mim_fit.toml")
    fit = mim.read_mim_fit(DATA)
    assert fit["coefficient_um"] == pytest.approx(KIT_COEFFICIENT_UM, rel=0.10)
    assert fit["edge_growth_um"] == pytest.approx(KIT_GROWTH_UM)
    assert fit["density_fF_per_um2"] == pytest.approx(KIT_DENSITY_FF_PER_UM2)
    assert fit["seed"] == mim.SEED
    assert fit["samples_per_size"] == mim.SAMPLES
    assert len(fit["sizes"]) == len(mim.SIDES_UM)
    assert [size["samples"] for size in fit["sizes"]] == [mim.SAMPLES] * len(mim.SIDES_UM)


@pytest.mark.parametrize("case, message", [
    ("mim_fit_missing.toml", "no MiM fit"),
    ("mim_fit_garbled.toml", "not valid TOML"),
    ("mim_fit_text_coefficient.toml", "coefficient_um is missing or not a number"),
    ("mim_fit_negative_coefficient.toml", "coefficient_um is -0.004646"),
    ("mim_fit_no_header.toml", "first line"),
    ("mim_fit_three_sizes.toml", "fewer than 4"),
    ("mim_fit_size_no_sigma.toml", "size 2: sigma_relative"),
])
def test_read_rejects_bad_file(case, message):
    print(f"read {case}")
    with pytest.raises(ValueError, match=message):
        mim.read_mim_fit(CASES / case)
