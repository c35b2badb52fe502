"""Device fit tests"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from kiesa import fit
from kiesa.corners import Corner, switch_corners
from kiesa.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DATA = ROOT / "data" / "device_fit.toml"
CORNER = Corner("tt_3v3_27c", "tt", 3.3, 27.0)


def window_sweep(kprime=60e-6, vt=0.8):
    """Return a sweep from 0 to 3.3 V in 20 mV steps on the line k' (VGS - Vt)."""
    vgs = np.round(np.arange(0, 166) * 0.02, 6)
    return vgs, kprime * (vgs - vt)


def bent_sweep(target_pct, spike):
    """Return a sweep whose window line is known and whose largest error is target_pct.

    The residual is orthogonal to the line, so the fit recovers the line, and it
    is scaled so that the point at index spike of the window misses by target_pct.
    """
    vgs, line = window_sweep()
    inside = np.flatnonzero(vgs >= 2.5 - 1e-9)
    basis = np.vstack([np.ones(inside.size), vgs[inside]]).T
    residual = np.zeros(inside.size)
    residual[spike] = 1.0
    residual -= basis @ np.linalg.lstsq(basis, residual, rcond=None)[0]
    target = target_pct / 100.0
    scale = target * line[inside][spike] / (residual[spike] * (1.0 - target))
    conductance = line.copy()
    conductance[inside] += scale * residual
    return vgs, conductance


def test_fit_line_recovers_line():
    print("fit a straight line")
    vgs, conductance = window_sweep(60e-6, 0.8)
    result = fit.fit_line(vgs, conductance, (2.5, 3.3))
    assert result.kprime == pytest.approx(60e-6, rel=1e-9)
    assert result.vt == pytest.approx(0.8, abs=1e-9)
    assert result.largest_error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.window == (2.5, 3.3)


def test_fit_line_limit_just_inside():
    print("window error of 2.99 %")
    vgs, conductance = bent_sweep(2.99, spike=0)
    result = fit.fit_line(vgs, conductance, (2.5, 3.3))
    assert result.largest_error_pct == pytest.approx(2.99, rel=1e-6)
    assert result.kprime == pytest.approx(60e-6, rel=1e-9)
    assert result.vt == pytest.approx(0.8, abs=1e-9)


def test_fit_line_limit_just_past():
    print("window error of 3.01 %")
    vgs, conductance = bent_sweep(3.01, spike=0)
    with pytest.raises(fit.FitError, match="3.01 % at VGS 2.5 V"):
        fit.fit_line(vgs, conductance, (2.5, 3.3))


@pytest.mark.parametrize("low_pct, high_pct", [(2.0, 1.0), (1.0, 2.0)])
def test_fit_line_reports_largest_error(low_pct, high_pct):
    print(f"errors of {low_pct} % at the low end and {high_pct} % at the high end")
    low_vgs, low_conductance = bent_sweep(low_pct, spike=0)
    high_vgs, high_conductance = bent_sweep(high_pct, spike=-1)
    conductance = low_conductance + high_conductance - window_sweep()[1]
    result = fit.fit_line(low_vgs, conductance, (2.5, 3.3))

    # Compare with the error of the known line at each window point
    line = window_sweep()[1]
    inside = low_vgs >= 2.5 - 1e-9
    errors = 100 * np.abs(line[inside] - conductance[inside]) / conductance[inside]
    assert result.largest_error_pct == pytest.approx(errors.max(), rel=1e-9)
    assert result.largest_error_pct == pytest.approx(max(low_pct, high_pct), rel=0.05)
    assert np.argmax(errors) == (0 if low_pct > high_pct else errors.size - 1)


def test_fit_line_needs_window_points():
    print("windows with five and four points")
    vgs, conductance = window_sweep()
    assert fit.fit_line(vgs, conductance, (3.22, 3.3)).vt == pytest.approx(0.8)
    with pytest.raises(fit.FitError, match="fewer than 5"):
        fit.fit_line(vgs, conductance, (3.24, 3.3))


def test_fit_line_needs_window_end():
    print("sweeps that end on and short of the window end")
    vgs, conductance = window_sweep()
    assert fit.fit_line(vgs, conductance, (2.5, 3.3000005)).vt == pytest.approx(0.8)
    with pytest.raises(fit.FitError, match="short of 3.3 V"):
        fit.fit_line(vgs, conductance, (2.5, 3.300002))
    with pytest.raises(fit.FitError, match="short of 3.4 V"):
        fit.fit_line(vgs, conductance, (2.6, 3.4))


def test_fit_line_rejects_falling_conductance():
    print("conductance that falls with VGS")
    vgs, conductance = window_sweep(-60e-6, 5.0)
    with pytest.raises(fit.FitError, match="falls"):
        fit.fit_line(vgs, conductance, (2.5, 3.3))


def test_fit_line_rejects_off_device():
    print("device that does not conduct in the window")
    vgs, conductance = window_sweep(60e-6, 4.0)
    with pytest.raises(fit.FitError, match="not all positive"):
        fit.fit_line(vgs, conductance, (2.5, 3.3))


@pytest.mark.parametrize("first, second, expected", [(2.0, 1.0, 1.0), (1.0, 2.0, 1.5)])
def test_threshold_takes_steepest_segment(first, second, expected):
    print(f"slope {first} then {second}")
    vgs = np.round(np.arange(0, 41) * 0.1, 6)
    rise = np.clip(vgs - 1.0, 0.0, 1.0)
    tail = np.clip(vgs - 2.0, 0.0, None)
    conductance = first * rise + second * tail
    assert fit.threshold(vgs, conductance) == pytest.approx(expected, abs=1e-9)


def test_threshold_fails_at_sweep_end():
    print("transconductance that peaks at the last point")
    vgs = np.round(np.arange(0, 11) * 0.1, 6)
    with pytest.raises(fit.FitError, match="sweep end"):
        fit.threshold(vgs, vgs ** 3)


def test_predicted_ron():
    print("Ron of a 40-square switch")
    assert fit.predicted_ron(50e-6, 0.5, 40.0, 3.0) == pytest.approx(200.0)
    assert fit.predicted_ron(50e-6, -0.5, 40.0, -3.0) == pytest.approx(1 / (50e-6 * 40 * 3.5))
    with pytest.raises(fit.FitError, match="no on-resistance"):
        fit.predicted_ron(50e-6, 3.0, 40.0, 3.0)


def test_width_range_walks_out_from_reference():
    print("width range, in both orders of the widths")
    widths = [0.5, 1.0, 2.0, 5.0, 10.0, 20.0]
    changes = [[-6.0, 1.0], [-4.99, 1.0], [-2.0, 0.5], [0.0, 0.0], [4.0, 5.0], [5.01, 2.0]]
    assert fit.width_range(widths, changes) == (1.0, 10.0)
    assert fit.width_range(widths[::-1], changes[::-1]) == (1.0, 10.0)


@pytest.mark.parametrize("low, high, expected", [(5.2, 4.8, (5.0, 10.0)), (4.8, 5.2, (2.0, 5.0))])
def test_width_range_either_side(low, high, expected):
    print(f"change of {low} % at 2 um and {high} % at 10 um")
    widths = [2.0, 5.0, 10.0]
    changes = [[low], [0.0], [high]]
    assert fit.width_range(widths, changes) == expected


def test_width_range_needs_reference():
    print("widths without the reference")
    with pytest.raises(fit.FitError, match="reference width 5 um is not among"):
        fit.width_range([1.0, 10.0], [[0.0], [0.0]])
    with pytest.raises(fit.FitError, match="misses its own limit"):
        fit.width_range([1.0, 5.0], [[0.0], [6.0]])
    with pytest.raises(fit.FitError, match="no conductance change"):
        fit.width_range([1.0, 5.0], [[], [0.0]])


def test_sweep_round_trip(tmp_path):
    print("write and read a sweep")
    vgs, conductance = window_sweep()
    path = tmp_path / "sweep.csv"
    fit.write_sweep(path, vgs, conductance * 0.4)
    read_vgs, read_current = fit.read_sweep(path)
    assert np.allclose(read_vgs, vgs, atol=1e-9)
    assert np.allclose(read_current, conductance * 0.4, rtol=1e-8)


def test_read_sweep_case():
    print("read the good sweep case")
    vgs, current = fit.read_sweep(CASES / "fit_sweep_good.csv")
    assert vgs.tolist() == pytest.approx([0.0, 0.02, 0.04, 0.06, 0.08, 0.1])
    assert current[-1] == pytest.approx(3.2e-11)


@pytest.mark.parametrize("name, message", [
    ("fit_sweep_absent.csv", "no sweep file"),
    ("fit_sweep_no_current.csv", "no column id_a"),
    ("fit_sweep_text.csv", "line 4: value is not a number"),
    ("fit_sweep_ragged.csv", "line 5: value is not a number"),
    ("fit_sweep_nan.csv", "line 3: value is not finite"),
    ("fit_sweep_short.csv", "4 points, fewer than 5"),
    ("fit_sweep_repeat.csv", "line 5: VGS does not increase"),
])
def test_read_sweep_rejects(name, message):
    print(f"read {name}")
    with pytest.raises(ValueError, match=message):
        fit.read_sweep(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("fit_absent.toml", "no device fit"),
    ("fit_broken.toml", "is not TOML"),
    ("fit_no_pfet.toml", "no table for pfet_g5v0d10v5"),
    ("fit_no_kprime.toml", "kprime_a_per_v2 is missing"),
    ("fit_text_vt.toml", "vt_v is missing or not a number"),
    ("fit_nan_kprime.toml", "kprime_a_per_v2 is not finite"),
    ("fit_no_width_change.toml", "width_change_pct does not give one number"),
])
def test_read_fit_rejects(name, message):
    print(f"read {name}")
    with pytest.raises(ValueError, match=message):
        fit.read_fit(CASES / name)


def test_sweep_deck_has_separate_fingers():
    print("deck of the reference device")
    deck = fit.sweep_deck(CORNER)
    assert ".temp 27" in deck
    assert ".dc Vsweep 0 3.3 0.02" in deck
    assert "Vdrain_nfet_0 drain_nfet_0 0 0.01" in deck
    assert "Vdrain_pfet_0 drain_pfet_0 0 3.29" in deck
    for device in fit.DEVICES:
        fingers = [line for line in deck.splitlines()
                   if line.startswith("X") and f"sky130_fd_pr__{device} " in line]
        assert len(fingers) == fit.FINGER_COUNT
        assert all(line.endswith("w=5 l=0.5") for line in fingers)
    assert " m=" not in deck


def test_sweep_deck_wrong_kit():
    print("deck for a kit that is not installed")
    with pytest.raises(KitError, match="nokit"):
        fit.sweep_deck(CORNER, kit="nokit")


def test_sweep_currents_needs_traces():
    print("sweep result without the pfet drain current")
    traces = {"v(sweep)": [0.0, 1.0], "i(vdrain_nfet_0)": [0.0, -1e-6]}
    with pytest.raises(fit.SimulationError, match="vdrain_pfet_0"):
        fit.sweep_currents(traces, 1)


def test_run_corner_needs_reference_width(tmp_path):
    print("corner run without the reference width")
    with pytest.raises(fit.FitError, match="reference width 5 um"):
        fit.run_corner(CORNER, tmp_path, widths=(1.0, 10.0))
    assert not any(tmp_path.iterdir())


def test_check_layouts_cover_twenty_um():
    print("check layouts")
    layouts = fit.check_layouts((1.0, 10.0, 0.42))
    assert [(layout.finger_count, layout.vds_v) for layout in layouts] == \
        [(20, 0.001), (2, 0.001), (48, 0.001)]


def test_main_fails_without_corners(tmp_path, monkeypatch, capsys):
    print("command outside a project")
    monkeypatch.chdir(tmp_path)
    assert fit.main(["--work", str(tmp_path / "work")]) == 1
    assert "no specification table" in capsys.readouterr().err
    assert not (tmp_path / "data").exists()


def test_data_file_header():
    print("first line of the data file")
    assert DATA.read_text().splitlines()[0] == "# Generated by `kiesa fit device`; do not edit"


def test_data_file_is_plausible():
    print("fitted values of the data file")
    fits = fit.read_fit(DATA)
    table = tomllib.loads(DATA.read_text())
    corners = switch_corners(ROOT)
    assert table["reference"]["finger_width_um"] == fit.FINGER_WIDTH_UM
    assert table["reference"]["finger_count"] == fit.FINGER_COUNT
    thresholds = {"nfet_g5v0d10v5": (0.4, 1.5), "pfet_g5v0d10v5": (0.5, 1.6)}
    for device in fit.DEVICES:
        assert set(fits[device]) == {corner.name for corner in corners}
        for corner in corners:
            values = fits[device][corner.name]
            entry = table[device][corner.name]
            print(f"{device} {corner.name}: k' {values['kprime'] * 1e6:.1f} uA/V2, "
                  f"Vt {values['vt']:.3f} V, threshold {entry['threshold_v']:.3f} V")
            assert 10e-6 <= values["kprime"] <= 500e-6
            low, high = thresholds[device]
            assert low <= entry["threshold_v"] <= high
            assert values["vt"] < entry["threshold_v"]
            assert entry["largest_error_pct"] <= fit.ERROR_LIMIT_PCT
            assert abs(entry["ron_error_pct"]) <= fit.ERROR_LIMIT_PCT


def test_data_file_slow_corner_is_weakest():
    print("conductance per square at VDD by corner")
    fits = fit.read_fit(DATA)
    corners = switch_corners(ROOT)
    for device in fit.DEVICES:
        conductance = {corner.name: fits[device][corner.name]["kprime"]
                       * (corner.vdd - fits[device][corner.name]["vt"])
                       for corner in corners}
        print(device, {name: f"{value * 1e6:.1f} uS" for name, value in conductance.items()})
        assert min(conductance, key=conductance.get) == "ss_2v5_125c"
