"""Device mismatch fit tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from kiesa import cli, mismatch
from kiesa.kit import KitError
from kiesa.sim import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DATA = ROOT / "data" / "mismatch_fit.toml"

# Hand calculation from the kit: models_global.spice sets sw_mm_vth0 to 8.2e-3
# for the nfet and 12e-3 for the pfet, in V um per device, and the tt_mm
# section sets mismatch_factor and MC_MM_SWITCH to 1. A pair differs by two
# independent draws, so its A_VT is sqrt(2) times the slope.
KIT_DEVICE_VT_MV_UM = {"nfet_g5v0d10v5": 8.2, "pfet_g5v0d10v5": 12.0}
HAND_SIZE_UM = (4.0, 1.0)


def hand_sigma_mv(device, width_um=HAND_SIZE_UM[0], length_um=HAND_SIZE_UM[1]):
    """Return sigma(dVt) of a pair in mV, worked by hand."""
    return math.sqrt(2) * KIT_DEVICE_VT_MV_UM[device] / math.sqrt(width_um * length_um)


def exact_pairs(sizes, a_vt=0.0116, a_beta=0.002, slope=-0.1, count=200, exponent=-0.5,
                seed=7):
    """Return pair samples whose spreads are exact.

    dVt has sigma a_vt area^exponent. dbeta/beta is slope dVt plus a rest that
    is orthogonal to dVt, with sigma a_beta / sqrt(area) on n - 2 degrees of freedom.
    """
    rng = np.random.default_rng(seed)
    samples = []
    for index, (width, length) in enumerate(sizes):
        area = width * length

        # dVt of exact spread
        normal = rng.standard_normal(count)
        normal = (normal - normal.mean()) / normal.std(ddof=1)
        difference = a_vt * area ** exponent * normal

        # Rest orthogonal to a constant and to dVt
        rest = rng.standard_normal(count)
        basis = np.column_stack([np.ones(count), difference])
        rest -= basis @ np.linalg.lstsq(basis, rest, rcond=None)[0]
        rest *= a_beta / math.sqrt(area) / math.sqrt(np.sum(rest ** 2) / (count - 2))
        relative = slope * difference + rest

        vt = np.column_stack([0.8 + difference / 2, 0.8 - difference / 2])
        beta = 3e-4 * np.column_stack([1 + relative / 2, 1 - relative / 2])
        samples.append(mismatch.PairSamples(width, length, index + 1, vt, beta))
    return samples


def kit(device="nfet_g5v0d10v5", scale=1.0):
    """Return the kit's values of a device, with the slope scaled."""
    return mismatch.KitMismatch(device, KIT_DEVICE_VT_MV_UM[device] * 1e-3 * scale, 1.0, 1.0)


def committed_fit(device):
    """Return the committed fit of a device as a DeviceFit without areas."""
    values = mismatch.read_mismatch_fit(DATA)[device]
    return mismatch.DeviceFit(device, values["a_vt_mV_um"] * 1e-3,
                              values["a_vt_standard_error_mV_um"] * 1e-3,
                              values["area_exponent"], values["a_beta_pct_um"] / 100,
                              values["apparent_a_beta_pct_um"] / 100, ())


# Kit

@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_kit_parameters(device):
    print(f"read the threshold draw of {device} from the kit")
    values = mismatch.read_kit_mismatch(device)
    assert values.device_vt_v_um == pytest.approx(KIT_DEVICE_VT_MV_UM[device] * 1e-3, rel=1e-9)
    assert values.mismatch_factor == 1.0
    assert values.switch == 1.0
    assert values.pair_vt_v_um * 1e3 == pytest.approx(hand_sigma_mv(device, 1, 1), rel=1e-9)


def test_kit_without_mismatch_switch():
    print("section tt, whose MC_MM_SWITCH is 0")
    values = mismatch.read_kit_mismatch("nfet_g5v0d10v5", process="tt")
    assert values.switch == 0.0
    with pytest.raises(mismatch.MismatchFitError, match="draws no threshold mismatch"):
        mismatch.check_against_kit(committed_fit("nfet_g5v0d10v5"), values)


def test_kit_missing():
    print("kit nokit and section nosection")
    with pytest.raises(KitError):
        mismatch.read_kit_mismatch("nfet_g5v0d10v5", kit="nokit")
    with pytest.raises(KitError, match="no section nosection"):
        mismatch.read_kit_mismatch("nfet_g5v0d10v5", process="nosection")


@pytest.mark.parametrize("case, message", [
    ("mismatch_model_threshold.spice", None),
    ("mismatch_model_beta_draw.spice", "2 active lines"),
    ("mismatch_model_no_draw.spice", "0 active lines"),
    ("mismatch_model_no_mult.spice", "lacks the threshold draw"),
])
def test_model_form(case, message):
    print(f"model form of {case}")
    text = (CASES / case).read_text()
    if message is None:
        mismatch.check_model_form(text, "nfet_g5v0d10v5", case)
    else:
        with pytest.raises(KitError, match=message):
            mismatch.check_model_form(text, "nfet_g5v0d10v5", case)


def test_model_form_other_device():
    print("nfet subcircuit searched for the pfet")
    text = (CASES / "mismatch_model_threshold.spice").read_text()
    with pytest.raises(KitError, match="defines no sky130_fd_pr__pfet_g5v0d10v5"):
        mismatch.check_model_form(text, "pfet_g5v0d10v5", "case")


# Hand calculation against the committed fit

@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_hand_calculation_matches_fit(device):
    width, length = HAND_SIZE_UM
    fitted = mismatch.read_mismatch_fit(DATA)[device]["a_vt_mV_um"] / math.sqrt(width * length)
    hand = hand_sigma_mv(device)
    print(f"{device} at {width:g} x {length:g} um: fitted sigma(dVt) {fitted:.3f} mV, "
          f"hand {hand:.3f} mV")
    assert abs(fitted / hand - 1) <= mismatch.KIT_TOLERANCE
    assert mismatch.hand_sigma_vt_v(mismatch.read_kit_mismatch(device), width, length) * 1e3 \
        == pytest.approx(hand, rel=1e-9)
    mismatch.check_against_kit(committed_fit(device), mismatch.read_kit_mismatch(device))


@pytest.mark.parametrize("device", mismatch.DEVICES)
@pytest.mark.parametrize("scale", [2.0, 0.5, 1 / math.sqrt(2)])
def test_hand_calculation_catches_scale(device, scale):
    print(f"{device} against a kit slope {scale:.3f} times the real one")
    width, length = HAND_SIZE_UM
    fitted = mismatch.read_mismatch_fit(DATA)[device]["a_vt_mV_um"] / math.sqrt(width * length)
    assert abs(fitted / (hand_sigma_mv(device) * scale) - 1) > mismatch.KIT_TOLERANCE
    with pytest.raises(mismatch.MismatchFitError, match="off the kit's"):
        mismatch.check_against_kit(committed_fit(device), kit(device, scale))


@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_committed_beta_follows_threshold(device):
    print(f"{device}: beta spread that does not follow dVt")
    values = mismatch.read_mismatch_fit(DATA)[device]
    print(f"A_beta {values['a_beta_pct_um']:.6f} %um, apparent "
          f"{values['apparent_a_beta_pct_um']:.4f} %um")
    assert values["a_beta_pct_um"] <= mismatch.BETA_LIMIT_UM * 100
    for area in values["areas"]:
        assert area["independent_sigma_beta_pct"] < 0.01 * area["sigma_beta_pct"]
        assert area["beta_vt_slope_per_V"] < 0


# Fit

def test_fit_recovers_exact_pairs():
    print("fit pairs of exact spread at the default sizes")
    samples = exact_pairs(mismatch.SIZES_UM)
    fit = mismatch.fit_device("nfet_g5v0d10v5", samples)
    assert fit.a_vt_v_um == pytest.approx(0.0116, rel=1e-9)
    assert fit.a_beta_um == pytest.approx(0.002, rel=1e-9)
    assert fit.area_exponent == pytest.approx(-0.5, abs=1e-9)
    assert fit.a_vt_standard_error_v_um == pytest.approx(0.0116 / math.sqrt(2 * 4 * 199),
                                                         rel=1e-9)
    apparent = math.sqrt(0.1 ** 2 * 0.0116 ** 2 + 0.002 ** 2 * 198 / 199)
    assert fit.apparent_a_beta_um == pytest.approx(apparent, rel=1e-9)
    for spread in fit.areas:
        assert spread.beta_vt_slope_per_v == pytest.approx(-0.1, rel=1e-9)
        assert spread.pelgrom_vt_v == pytest.approx(0.0116 / math.sqrt(spread.area_um2),
                                                    rel=1e-9)
        assert spread.mean_vt_v == pytest.approx(0.8, rel=1e-12)


def test_fit_threshold_only():
    print("pairs whose beta follows dVt alone")
    fit = mismatch.fit_device("pfet_g5v0d10v5", exact_pairs(mismatch.SIZES_UM, a_beta=0.0))
    assert fit.a_beta_um < 1e-12
    assert fit.apparent_a_beta_um == pytest.approx(0.1 * 0.0116, rel=1e-9)


def test_fit_area_count():
    print("three areas and two areas")
    sizes = ((1.0, 0.5), (4.0, 1.0), (16.0, 4.0))
    assert mismatch.fit_device("nfet_g5v0d10v5", exact_pairs(sizes)).a_vt_v_um \
        == pytest.approx(0.0116)
    with pytest.raises(mismatch.MismatchFitError, match="fewer than 3"):
        mismatch.fit_device("nfet_g5v0d10v5", exact_pairs(sizes[::2]))


def test_fit_pair_count():
    print("ten pairs and nine pairs an area")
    assert mismatch.fit_device("nfet_g5v0d10v5",
                               exact_pairs(mismatch.SIZES_UM, count=10)).a_vt_v_um \
        == pytest.approx(0.0116)
    with pytest.raises(mismatch.MismatchFitError, match="9 pairs, fewer than 10"):
        mismatch.fit_device("nfet_g5v0d10v5", exact_pairs(mismatch.SIZES_UM, count=9))


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("ratio, passes", [(10.1, True), (9.9, False)])
def test_fit_area_span(ratio, passes, order):
    print(f"areas spanning {ratio}, {order}")
    sizes = [(1.0, 1.0), (1.5, 1.0), (2.0, 1.0), (ratio, 1.0)]
    if order == "descending":
        sizes.reverse()
    samples = exact_pairs(sizes)
    if passes:
        assert mismatch.fit_device("nfet_g5v0d10v5", samples).a_vt_v_um \
            == pytest.approx(0.0116)
    else:
        with pytest.raises(mismatch.MismatchFitError, match="less than 10"):
            mismatch.fit_device("nfet_g5v0d10v5", samples)


@pytest.mark.parametrize("exponent, passes",
                         [(-0.59, True), (-0.41, True), (-0.61, False), (-0.39, False)])
def test_fit_exponent(exponent, passes):
    print(f"Vt spread falling with area to the power {exponent}")
    samples = exact_pairs(mismatch.SIZES_UM, exponent=exponent)
    if passes:
        fit = mismatch.fit_device("nfet_g5v0d10v5", samples)
        assert fit.area_exponent == pytest.approx(exponent, abs=1e-9)
    else:
        with pytest.raises(mismatch.MismatchFitError, match="power"):
            mismatch.fit_device("nfet_g5v0d10v5", samples)


@pytest.mark.parametrize("width, length, message", [
    (0.42, 0.5, None),
    (0.41, 0.5, "W = 0.41 um is below"),
    (0.42, 0.49, "L = 0.49 um is below"),
])
def test_sizes_the_kit_models(width, length, message):
    print(f"W {width} um, L {length} um")
    sizes = [(width, length), (4.0, 1.0), (16.0, 4.0)]
    if message is None:
        mismatch.check_sizes(sizes)
        assert "w=0.42 l=0.5" in mismatch.sample_deck("nfet_g5v0d10v5", width, length, 1, 1)
    else:
        with pytest.raises(mismatch.MismatchFitError, match=message):
            mismatch.fit_device("nfet_g5v0d10v5", exact_pairs(sizes))
        with pytest.raises(mismatch.MismatchFitError, match=message):
            mismatch.sample_deck("nfet_g5v0d10v5", width, length, 1, 1)


def test_fit_rejects_bad_samples():
    print("no spread, a NaN, no pairs, a repeated area, an unknown device")
    samples = exact_pairs(mismatch.SIZES_UM)
    flat = list(samples)
    flat[1] = mismatch.PairSamples(4.0, 1.0, 2, np.full((200, 2), 0.8), samples[1].beta)
    with pytest.raises(mismatch.MismatchFitError, match="no Vt spread"):
        mismatch.fit_device("nfet_g5v0d10v5", flat)
    broken = list(samples)
    vt = samples[2].vt_v.copy()
    vt[3, 1] = np.nan
    broken[2] = mismatch.PairSamples(8.0, 2.0, 3, vt, samples[2].beta)
    with pytest.raises(mismatch.MismatchFitError, match="not a finite"):
        mismatch.fit_device("nfet_g5v0d10v5", broken)
    single = list(samples)
    single[0] = mismatch.PairSamples(1.0, 0.5, 1, samples[0].vt_v[:, :1], samples[0].beta[:, :1])
    with pytest.raises(mismatch.MismatchFitError, match="not pairs"):
        mismatch.fit_device("nfet_g5v0d10v5", single)
    with pytest.raises(mismatch.MismatchFitError, match="not distinct"):
        mismatch.fit_device("nfet_g5v0d10v5",
                            exact_pairs(((1.0, 4.0), (4.0, 1.0), (8.0, 2.0), (16.0, 4.0))))
    with pytest.raises(mismatch.MismatchFitError, match="no device 'nokit_nfet'"):
        mismatch.sample_deck("nokit_nfet", 1.0, 0.5, 1, 1)


# Check against the kit

@pytest.mark.parametrize("scale, passes",
                         [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_check_kit_tolerance(scale, passes):
    print(f"fitted A_VT {scale} times the kit's")
    fit = mismatch.fit_device("nfet_g5v0d10v5", exact_pairs(
        mismatch.SIZES_UM, a_vt=kit().pair_vt_v_um * scale, a_beta=0.0))
    if passes:
        mismatch.check_against_kit(fit, kit())
    else:
        with pytest.raises(mismatch.MismatchFitError, match="off the kit's"):
            mismatch.check_against_kit(fit, kit())


@pytest.mark.parametrize("a_beta_pct_um, passes", [(0.0099, True), (0.0101, False)])
def test_check_beta_limit(a_beta_pct_um, passes):
    print(f"independent A_beta {a_beta_pct_um} %um")
    fit = mismatch.fit_device("nfet_g5v0d10v5", exact_pairs(
        mismatch.SIZES_UM, a_vt=kit().pair_vt_v_um, a_beta=a_beta_pct_um / 100))
    if passes:
        mismatch.check_against_kit(fit, kit())
    else:
        with pytest.raises(mismatch.MismatchFitError, match="draws no current factor"):
            mismatch.check_against_kit(fit, kit())


# Deck and raw traces

def gate_traces(device, width_um, length_um, pairs, vt=0.8, beta=2e-4):
    """Return the gate traces of pairs of square-law devices of known Vt and beta."""
    sign = mismatch.POLARITY[device]
    ratio = width_um / length_um
    currents = np.array((mismatch.THRESHOLD_CURRENT_UA,) + mismatch.BETA_CURRENTS_UA) * 1e-6
    gates = vt + np.sqrt(2 * currents * ratio / beta)
    return {f"v(g{side}{pair})": sign * gates for pair in range(pairs) for side in "ab"}


@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_read_samples_extracts_vt_and_beta(device):
    print(f"{device} traces of a square-law device")
    traces = gate_traces(device, 4.0, 1.0, 3)
    samples = mismatch.read_samples(traces, device, 4.0, 1.0, 3, 1)
    assert samples.beta == pytest.approx(np.full((3, 2), 2e-4), rel=1e-12)
    assert samples.vt_v == pytest.approx(np.full((3, 2), 0.8 + math.sqrt(2 * 0.1e-6 * 4 / 2e-4)))


def test_read_samples_rejects_bad_traces():
    print("missing gate, loop out of range, wrong polarity, gate not rising")
    traces = gate_traces("nfet_g5v0d10v5", 1.0, 0.5, 2)
    del traces["v(gb1)"]
    with pytest.raises(mismatch.MismatchFitError, match="device b of pair 1"):
        mismatch.read_samples(traces, "nfet_g5v0d10v5", 1.0, 0.5, 2, 1)
    traces = gate_traces("nfet_g5v0d10v5", 1.0, 0.5, 2)
    traces["v(ga0)"] = np.array([0.8, 1.0, 3.9])
    with pytest.raises(mismatch.MismatchFitError, match="out of its range"):
        mismatch.read_samples(traces, "nfet_g5v0d10v5", 1.0, 0.5, 2, 1)
    with pytest.raises(mismatch.MismatchFitError, match="out of its range"):
        mismatch.read_samples(gate_traces("nfet_g5v0d10v5", 1.0, 0.5, 2), "pfet_g5v0d10v5",
                              1.0, 0.5, 2, 1)
    traces = gate_traces("nfet_g5v0d10v5", 1.0, 0.5, 2)
    traces["v(ga1)"] = traces["v(ga1)"][[0, 2, 1]]
    with pytest.raises(mismatch.MismatchFitError, match="does not rise"):
        mismatch.read_samples(traces, "nfet_g5v0d10v5", 1.0, 0.5, 2, 1)


@pytest.mark.parametrize("device, sign", [("nfet_g5v0d10v5", ""), ("pfet_g5v0d10v5", "-")])
def test_deck_holds_seed_pairs_and_loops(device, sign):
    print(f"{device} deck of three pairs")
    deck = mismatch.sample_deck(device, 4.0, 1.0, 3, 5)
    lines = deck.splitlines()
    assert lines.index(".options seed=5") < next(i for i, line in enumerate(lines)
                                                 if line.startswith(".lib"))
    assert deck.count(f"sky130_fd_pr__{device} w=4 l=1") == 6
    assert f"gb2 0 db2 unit 0 {sign}4e-06" in lines
    assert f"vtarget target 0 {sign}2" in lines
    assert "bunit unit 0 v = pwl(v(ctrl), 0, 0.1, 1, 4, 2, 16)" in lines
    assert "v(gb2)" in deck.split(".save", 1)[1]
    assert ".dc vctrl 0 2 1" in lines


# One short ngspice run

def test_short_run_draws_only_with_the_switch(tmp_path):
    print("20 pairs of the nfet at 1 x 0.5 um under tt_mm, then 10 under tt")
    device, width, length = "nfet_g5v0d10v5", 1.0, 0.5
    raw = run_deck(mismatch.sample_deck(device, width, length, 20, 1), tmp_path, "short_mm")
    samples = mismatch.read_samples(mismatch.read_gates(raw), device, width, length, 20, 1)
    difference = samples.vt_v[:, 0] - samples.vt_v[:, 1]
    relative = (samples.beta[:, 0] - samples.beta[:, 1]) / samples.beta.mean(axis=1)
    sigma = difference.std(ddof=1) * 1e3

    # Spread of 20 pairs within three standard errors of the hand value
    hand = hand_sigma_mv(device, width, length)
    print(f"sigma(dVt) {sigma:.2f} mV against {hand:.2f} mV by hand")
    assert abs(sigma / hand - 1) < 3 / math.sqrt(2 * 19)

    # Beta follows dVt, and neighbouring devices draw independently
    assert abs(np.corrcoef(difference, relative)[0, 1]) > 0.999
    assert abs(np.corrcoef(samples.vt_v[:, 0], samples.vt_v[:, 1])[0, 1]) < 0.6

    # Same deck with the switch off
    raw = run_deck(mismatch.sample_deck(device, width, length, 10, 1, process="tt"),
                   tmp_path, "short_tt")
    plain = mismatch.read_samples(mismatch.read_gates(raw), device, width, length, 10, 1)
    assert np.ptp(plain.vt_v) < 1e-6

    # Mean of the 40 drawn devices within four standard errors of the plain Vt
    shift = (samples.vt_v.mean() - plain.vt_v.mean()) * 1e3
    print(f"mean Vt shift {shift:.2f} mV")
    assert abs(shift) < 4 * hand / math.sqrt(2) / math.sqrt(40)


# Data file

def test_read_data_file():
    print("read data/mismatch_fit.toml")
    fit = mismatch.read_mismatch_fit(DATA)
    for device in mismatch.DEVICES:
        values = fit[device]
        assert values["kit_a_vt_mV_um"] == pytest.approx(hand_sigma_mv(device, 1, 1), abs=1e-3)
        assert [(area["width_um"], area["length_um"]) for area in values["areas"]] \
            == list(mismatch.SIZES_UM)
        assert [area["pairs"] for area in values["areas"]] == [mismatch.PAIRS] * 4
        assert len({area["seed"] for area in values["areas"]}) == 4
    seeds = [area["seed"] for device in mismatch.DEVICES for area in fit[device]["areas"]]
    assert sorted(seeds) == list(range(mismatch.SEED, mismatch.SEED + 8))


def test_write_and_read_back(tmp_path):
    print("write a fit of exact pairs and read it back")
    fits = {device: mismatch.fit_device(device, exact_pairs(mismatch.SIZES_UM))
            for device in mismatch.DEVICES}
    kits = {device: kit(device) for device in mismatch.DEVICES}
    path = tmp_path / "mismatch_fit.toml"
    mismatch.write_mismatch_fit(path, fits, kits, 200)
    assert path.read_text().splitlines()[0] == "# Generated by `kiesa fit mismatch`; do not edit"
    values = mismatch.read_mismatch_fit(path)
    assert values["pfet_g5v0d10v5"]["a_vt_mV_um"] == pytest.approx(11.6)
    assert values["pfet_g5v0d10v5"]["a_beta_pct_um"] == pytest.approx(0.2)
    assert values["nfet_g5v0d10v5"]["areas"][3]["pelgrom_vt_mV"] == pytest.approx(11.6 / 8)


@pytest.mark.parametrize("case, message", [
    ("mismatch_fit_missing.toml", "no mismatch fit"),
    ("mismatch_fit_garbled.toml", "not valid TOML"),
    ("mismatch_fit_no_header.toml", "first line"),
    ("mismatch_fit_text_vt.toml", "nfet_g5v0d10v5: a_vt_mV_um is missing or not a number"),
    ("mismatch_fit_negative_vt.toml", "pfet_g5v0d10v5: a_vt_mV_um is -17.44"),
    ("mismatch_fit_negative_beta.toml", "a_beta_pct_um is -0.00037"),
    ("mismatch_fit_no_pfet.toml", "no table for pfet_g5v0d10v5"),
    ("mismatch_fit_two_areas.toml", "nfet_g5v0d10v5 holds fewer than 3"),
    ("mismatch_fit_area_no_sigma.toml", "pfet_g5v0d10v5 area 2: sigma_vt_mV"),
])
def test_read_rejects_bad_file(case, message):
    print(f"read {case}")
    with pytest.raises(ValueError, match=message):
        mismatch.read_mismatch_fit(CASES / case)


# Command

def test_command_is_registered():
    print("kiesa fit mismatch")
    assert cli.command(("fit", "mismatch")) is mismatch.main


def test_command_fails_without_kit(monkeypatch, tmp_path, capsys):
    print("kiesa fit mismatch with the kit nokit")
    monkeypatch.setenv("PDK", "nokit")
    out = tmp_path / "mismatch_fit.toml"
    assert mismatch.main(["--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()
