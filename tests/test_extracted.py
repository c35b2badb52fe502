"""Extracted size tests"""

import shutil
from pathlib import Path

import pytest

from kiesa.extracted import (ExtractedError, drawn_gate_area_um2, main, ratios, read_devices,
                             read_effective)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def copy_extraction(netlists):
    """A stand-in for signoff extract that copies fixture netlists."""
    def extract(root, config, cells, style):
        folder = Path(root) / "build" / "extracted"
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            if cell in netlists:
                shutil.copy(CASES / netlists[cell], folder / f"{cell}.spice")
    return extract


def project(tmp_path, predictions="waffle_predictions.toml"):
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / predictions, tmp_path / "cells" / "switch_predictions.toml")
    return tmp_path


def test_devices_sum_by_hand():
    # 3.4 / 0.5 + 2 x 2 / 0.5 = 6.8 + 8 = 14.8
    devices = read_devices(CASES / "waffle_extracted_two_devices.spice")
    print(f"{len(devices)} devices read")
    assert [device.name for device in devices] == ["X0", "X1"]
    assert devices[0].width_um == 3.4 and devices[1].multiplier == 2
    assert sum(device.w_over_l for device in devices) == pytest.approx(14.8)


def test_missing_netlist_fails():
    with pytest.raises(ExtractedError, match="no extracted netlist"):
        read_devices(CASES / "waffle_extracted_missing.spice")


def test_garbled_width_fails():
    with pytest.raises(ExtractedError, match="w=3.4x is not a number"):
        read_devices(CASES / "waffle_extracted_garbled.spice")


def test_device_without_length_fails():
    with pytest.raises(ExtractedError, match="has no l="):
        read_devices(CASES / "waffle_extracted_no_length.spice")


def test_unparsed_line_fails():
    with pytest.raises(ExtractedError, match="unparsed line 'D0"):
        read_devices(CASES / "waffle_extracted_diode.spice")


def test_other_model_fails():
    with pytest.raises(ExtractedError, match="sky130_fd_pr__nfet_01v8 is not one of"):
        read_devices(CASES / "waffle_extracted_other_model.spice")


def test_ratio_table_by_hand(tmp_path):
    # Waffle: 14.8 / 20 = 0.74; finger: 3.4 / 0.5 + 8 = 14.8 against 12
    root = project(tmp_path)
    extract = copy_extraction({"sw_test": "waffle_extracted_two_devices.spice",
                               "sw_finger": "waffle_extracted_two_devices.spice"})
    rows = {row.cell: row for row in ratios(root, "scratch.toml",
                                            "cells/switch_predictions.toml",
                                            extract=extract,
                                            gate_area=lambda gds: 1.0)}
    print(f"ratios of {sorted(rows)}")
    assert rows["sw_test"].ratio == pytest.approx(0.74)
    assert rows["sw_test"].predicted == 14.8 and rows["sw_test"].devices == 2
    assert rows["sw_finger"].effective == 12.0
    assert rows["sw_finger"].ratio == pytest.approx(14.8 / 12)


def test_extraction_that_writes_nothing_fails_over_an_old_netlist(tmp_path):
    root = project(tmp_path)
    old = root / "build" / "extracted" / "sw_test.spice"
    old.parent.mkdir(parents=True)
    shutil.copy(CASES / "waffle_extracted_two_devices.spice", old)
    print("an old netlist stands where the extraction writes none")
    with pytest.raises(ExtractedError, match="no extracted netlist"):
        ratios(root, "scratch.toml", "cells/switch_predictions.toml", ["sw_test"],
               extract=copy_extraction({}))


def test_unknown_cell_fails(tmp_path):
    root = project(tmp_path)
    with pytest.raises(ExtractedError, match="sw_other is not a generated switch"):
        ratios(root, "scratch.toml", "cells/switch_predictions.toml", ["sw_other"],
               extract=copy_extraction({}))


def test_predictions_without_effective_ratio_fail():
    with pytest.raises(ExtractedError, match="no positive w_over_l_effective"):
        read_effective(CASES / "waffle_predictions_no_effective.toml")


def test_missing_predictions_fail_the_command(tmp_path, capsys):
    print("kiesa ratios on a project with no predictions")
    assert main(["--root", str(tmp_path)]) == 1
    assert "no predictions file" in capsys.readouterr().err


def test_drawn_gate_area_against_hand_calculation():
    # sw_nfet_finger_r400 draws 2 fingers of 5.45 um at L = 0.5 um, 5.45 um2
    gds = ROOT / "build" / "gds" / "sw_nfet_finger_r400.gds"
    assert gds.is_file(), f"{gds} is not built; run make first"
    print("gate area of sw_nfet_finger_r400")
    assert drawn_gate_area_um2(gds) == pytest.approx(5.45, rel=1e-9)


def test_drawn_gate_area_of_a_missing_gds_fails():
    with pytest.raises(ExtractedError, match="no GDS"):
        drawn_gate_area_um2(CASES / "no_such_cell.gds")
