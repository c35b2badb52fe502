"""Comparator sizing tests"""

import copy
import tomllib
from pathlib import Path

import pytest

from kiesa import comparator
from kiesa.comparator import (Check, calculate, drawn_point, evaluate, greatest, print_sizing,
                              read_device_fit, read_devices, read_pelgrom, score, search,
                              searched_area, size_comparator)
from kiesa.sizing import DesignError, read_design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "sar10.toml"
DEVICE_FIT = ROOT / "data" / "device_fit.toml"
MISMATCH_FIT = ROOT / "data" / "mismatch_fit.toml"

# Bounds of the model
BOUNDS = ("noise", "offset", "difference", "decision", "current", "headroom")

# Trials of the short searches
SHORT_TRIALS = 25

# Relative step past a limit
STEP = 1e-3


@pytest.fixture(scope="module")
def design():
    return read_design(DESIGN)


@pytest.fixture(scope="module")
def fit():
    return read_device_fit(DEVICE_FIT)


@pytest.fixture(scope="module")
def pelgrom(design):
    return read_pelgrom(design, MISMATCH_FIT)[0]


def with_case(design, case):
    """Return a copy of the design with the device tables of a case file put in."""
    changed = copy.deepcopy(design)
    overlay = tomllib.loads((CASES / case).read_text())
    changed["comparator"]["devices"].update(overlay["comparator"]["devices"])
    return changed


def checks_by_name(design, fit, pelgrom):
    checks, _ = evaluate(read_devices(design), design, fit, pelgrom)
    return {check.name: check for check in checks}


# Drawn devices

def test_drawn_devices_meet_every_bound(design, fit, pelgrom):
    print("drawn devices against every bound at their design limits")
    checks = checks_by_name(design, fit, pelgrom)
    for check in checks.values():
        print(f"  {check.name}: {check.figure:.4g} {check.unit} against {check.limit:g}, "
              f"{'met' if check.met else 'missed'}")
    assert tuple(checks) == BOUNDS
    assert [name for name, check in checks.items() if not check.met] == []


# Each bound just met and just missed

def set_limit(design, name, figure, factor):
    """Return a copy of the design whose limit of bound name is factor times figure."""
    changed = copy.deepcopy(design)
    if name == "noise":
        changed["comparator"]["noise_target_lsb_rms"] = figure * factor
    elif name == "offset":
        changed["offset"]["limit_mv"] = figure * factor
    elif name == "difference":
        changed["comparator"]["offset_difference_sigma_max_lsb"] = figure * factor
    elif name == "decision":
        high_ns = 1e9 / design["converter"]["clock_hz"] / 2
        changed["comparator"]["decision_time_share"] = figure * factor / high_ns
    elif name == "current":
        changed["supply_current_ua"]["comparator"] = figure * factor
    return changed


@pytest.mark.parametrize("name", ["noise", "offset", "difference", "decision", "current"])
@pytest.mark.parametrize("factor, met", [(1 + STEP, True), (1 - STEP, False)])
def test_bound_just_met_and_just_missed(design, fit, pelgrom, name, factor, met):
    figure = checks_by_name(design, fit, pelgrom)[name].figure
    print(f"{name}: limit at {factor:g} times the drawn figure {figure:.5g}")
    check = checks_by_name(set_limit(design, name, figure, factor), fit, pelgrom)[name]
    assert check.met is met


@pytest.mark.parametrize("margin_v, met", [(0.002, True), (-0.002, False)])
def test_headroom_just_met_and_just_missed(design, fit, pelgrom, margin_v, met):
    headroom = checks_by_name(design, fit, pelgrom)["headroom"].figure
    print(f"headroom {headroom:.4f} V, cold nfet threshold raised to leave {margin_v:+g} V")
    changed = copy.deepcopy(design)
    changed["comparator"]["threshold_nfet_ss_m40c_v"] += headroom - margin_v
    check = checks_by_name(changed, fit, pelgrom)["headroom"]
    assert check.met is met
    assert check.figure == pytest.approx(margin_v, abs=0.0005)


# Worst cases

def test_greatest_picks_the_greater_in_both_orders():
    print("greatest of two unequal figures, both orders, and of two equal ones")
    assert greatest({"VDD/2": 7.0, "last common mode": 8.0}) == ("last common mode", 8.0)
    assert greatest({"last common mode": 8.0, "VDD/2": 7.0}) == ("last common mode", 8.0)
    assert greatest({"tt": 9.0, "ff": 9.0}) == ("tt", 9.0)
    with pytest.raises(ValueError, match="no figure"):
        greatest({})


def test_decision_and_current_take_the_worst_case(design, fit, pelgrom):
    print("decision and current bounds carry the worst of their cases")
    checks, figures = evaluate(read_devices(design), design, fit, pelgrom)
    checks = {check.name: check for check in checks}
    decision = max(figures["decision_first"], figures["decision_last"]) * 1e9
    assert checks["decision"].figure == pytest.approx(decision)
    assert checks["current"].figure == pytest.approx(max(figures["currents"].values()) * 1e6)
    assert len(figures["currents"]) == 4


# Objective of the search

def test_met_point_beats_a_smaller_missed_point():
    print("a met point of the largest area against a missed point of almost none")
    ceiling = 500.0
    met = [Check("offset", 9.9, 10.0, "mV", ""), Check("headroom", 0.01, 0.0, "V", "", True)]
    missed_offset = [Check("offset", 10.01, 10.0, "mV", ""),
                     Check("headroom", 0.01, 0.0, "V", "", True)]
    missed_headroom = [Check("offset", 9.9, 10.0, "mV", ""),
                       Check("headroom", -0.001, 0.0, "V", "", True)]
    assert score(met, ceiling, ceiling) == ceiling
    assert score(met, ceiling, ceiling) < score(missed_offset, 0.01, ceiling)
    assert score(met, ceiling, ceiling) < score(missed_headroom, 0.01, ceiling)
    assert score(missed_offset, 1.0, ceiling) < score([Check("offset", 11.0, 10.0, "mV", "")],
                                                      1.0, ceiling)


def test_search_is_deterministic_with_the_seed(design, fit, pelgrom):
    print(f"two searches of {SHORT_TRIALS} trials with seed {design['comparator']['seed']}")
    devices = read_devices(design)
    first, chosen = search(devices, design, fit, pelgrom, trials=SHORT_TRIALS)
    second, _ = search(devices, design, fit, pelgrom, trials=SHORT_TRIALS)
    print(f"  chosen {first}")
    assert first == second

    # The drawn point is the first trial, so the chosen point is no larger
    checks, _ = evaluate(chosen, design, fit, pelgrom)
    assert all(check.met for check in checks)
    assert searched_area(chosen) <= searched_area(devices)
    assert set(first) == set(drawn_point(devices))


def test_sizing_prints_every_bound_beside_the_drawn_devices(design, fit, capsys):
    print(f"size_comparator and print_sizing with {SHORT_TRIALS} trials")
    changed = copy.deepcopy(design)
    changed["comparator"]["trials"] = SHORT_TRIALS
    result = size_comparator(changed, fit, MISMATCH_FIT)
    print_sizing(result)
    text = capsys.readouterr().out
    assert result["missed"] == []
    for name in BOUNDS:
        assert any(line.startswith(name + " ") and line.count("yes") == 2
                   for line in text.splitlines()), name
    assert "searched gate area" in text and "tail_source" in text


# Device table

@pytest.mark.parametrize("case, message", [
    ("comparator_devices_text.toml", r"no \[comparator.devices\] table"),
    ("comparator_no_devices.toml", r"no \[comparator.devices\] table"),
])
def test_read_devices_rejects_a_missing_or_garbled_table(case, message):
    print(f"{case}: {message}")
    with pytest.raises(DesignError, match=message):
        read_devices(read_design(CASES / case))


def test_read_design_rejects_a_file_that_is_not_toml():
    print("comparator_garbled.toml is not TOML")
    with pytest.raises(DesignError, match="not valid TOML"):
        read_design(CASES / "comparator_garbled.toml")


@pytest.mark.parametrize("case, message", [
    ("comparator_entry_text.toml", "input_p is not a table"),
    ("comparator_width_text.toml", r"input_p.w is missing or not a number"),
    ("comparator_no_units.toml", r"input_p.units is None"),
    ("comparator_pfet_on_vss.toml", "input_p is a pfet with its body on VSS"),
    ("comparator_nfet_on_vdd.toml", "release_p is a nfet with its body on VDD"),
    ("comparator_unknown_device.toml", r"unknown: \['latch_tail'\]"),
    ("comparator_off_grid.toml", r"input_p.w = 5.0025 um .* off the 0.005 um grid"),
    ("comparator_narrow.toml", r"reset_p.w = 0.415 um is below 0.42 um"),
    ("comparator_short.toml", r"reset_p.l = 0.495 um is below 0.5 um"),
])
def test_read_devices_rejects_an_illegal_device(design, case, message):
    print(f"{case}: {message}")
    with pytest.raises(DesignError, match=message):
        read_devices(with_case(design, case))


@pytest.mark.parametrize("case, name, w", [
    ("comparator_on_grid.toml", "input_p", 5.005),
    ("comparator_narrowest.toml", "reset_p", 0.42),
])
def test_read_devices_takes_a_device_at_its_limit(design, case, name, w):
    print(f"{case}: {name} {w} um is legal")
    assert read_devices(with_case(design, case))[name].w == w


@pytest.mark.parametrize("case", ["comparator_unequal_p.toml", "comparator_unequal_n.toml"])
def test_sizing_rejects_unequal_halves(design, fit, pelgrom, case):
    print(f"{case}: the equations take both halves as equal")
    with pytest.raises(DesignError, match="input_p and input_n differ"):
        evaluate(read_devices(with_case(design, case)), design, fit, pelgrom)


# Data files

def test_sizing_rejects_a_device_fit_without_a_threshold():
    print("comparator_fit_no_threshold.toml lacks one threshold_v")
    with pytest.raises(DesignError, match="tt_3v3_27c.threshold_v is missing"):
        read_device_fit(CASES / "comparator_fit_no_threshold.toml")


def test_sizing_rejects_a_device_fit_without_a_corner(design, fit, pelgrom):
    print("device fit without ff_3v6_m40c, a corner of the supply current")
    changed = copy.deepcopy(fit)
    del changed["pfet_g5v0d10v5"]["ff_3v6_m40c"]
    with pytest.raises(DesignError, match="pfet_g5v0d10v5 at ff_3v6_m40c"):
        evaluate(read_devices(design), design, changed, pelgrom)


def test_sizing_rejects_a_garbled_mismatch_fit(design):
    print("comparator_mismatch_garbled.toml is cut off")
    with pytest.raises(ValueError):
        read_pelgrom(design, CASES / "comparator_mismatch_garbled.toml")


# Hand calculations

# Noise at a point of round numbers: a tail of 20 uA (2 uA of bias mirrored
# 10 times), k'n W/L = 5e-5 x 40 and 2 n U_T = 0.075 V give
# Vov = sqrt(20e-6 / 2e-3 + 0.075^2) = sqrt(0.015625) = 0.125 V and
# gm = 20e-6 / 0.125 = 160 uA/V. C = 50 fF and |Vtp| = 0.5 V give
# T = 50e-15 x 0.5 / 10e-6 = 2.5 ns, gm T = 4e-13 F. With kT = 4e-21 J and
# gamma = 1, sqrt(4 x 4e-21 / 4e-13) = 200 uV.
HAND_POINT = {"kp_p": 2e-5, "WL_load": 0.05, "V_DD": 2.5, "V_tp": 0.5, "WL_source": 10.0,
              "WL_mirror": 1.0, "kp_n": 5e-5, "WL_pair": 40.0, "n": 1.0, "U_T": 0.0375,
              "C_D": 50e-15, "kT": 4e-21, "gamma": 1.0}
HAND = {"tail": 20e-6, "overdrive": 0.125, "transconductance": 160e-6,
        "integration_first": 2.5e-9, "gain_first": 8.0, "noise": 200e-6}


@pytest.mark.parametrize("name", list(HAND))
def test_equation_against_a_hand_calculation(name):
    values = {symbol: HAND_POINT[symbol.name] for symbol in comparator.compiled(comparator.EQUATIONS[name])[0]}
    figure = calculate(name, values)
    print(f"{name}: {figure:.6g} against {HAND[name]:.6g} by hand")
    assert figure == pytest.approx(HAND[name], rel=1e-9)


# Offset of the schematic at the drawn sizes, ss_2v5_125c, 40 samples of the
# offset bench: sigma(o1) = 2.27 mV. The comparison is a fair one because the
# pair's share, 11.51 mV um / sqrt(30 um2) = 2.10 mV, rests on the same
# threshold draw of the kit that the bench samples, and the gain only scales
# the latch's smaller share.
MEASURED_SIGMA_O1_MV = 2.27


def test_offset_of_decision_1_within_twice_the_schematic(design, fit, pelgrom):
    _, figures = evaluate(read_devices(design), design, fit, pelgrom)
    sigma = figures["sigma_first"] * 1e3
    print(f"sigma(o1): {sigma:.3f} mV by the equations, {MEASURED_SIGMA_O1_MV} mV measured")
    assert MEASURED_SIGMA_O1_MV / 2 < sigma < MEASURED_SIGMA_O1_MV * 2
