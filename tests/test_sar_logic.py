"""SAR logic tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
FAULT = ROOT / "tests" / "faults" / "sar_logic_wrong_side.patch"


def run_check(folder):
    """Compile the logic and its stand-alone check with Icarus and return the output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = folder / "sar_logic_tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(folder / "sar_logic.v"),
                    str(RTL / "sar_logic_tb.v")], check=True, capture_output=True, text=True,
                   timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=120)
    print(result.stdout, flush=True)
    return result.stdout


def test_logic_converts_the_known_codes(tmp_path):
    print("converting codes 0, 1, 511, 512, 513, 1022 and 1023", flush=True)
    shutil.copy(RTL / "sar_logic.v", tmp_path)
    output = run_check(tmp_path)
    assert "sar_logic: PASS, 7 conversions" in output
    assert output.count("pass input") == 7


def test_check_fails_the_logic_that_raises_the_wrong_side(tmp_path):
    print("applying the deliberate wrong-side bug to a copy", flush=True)
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL / "sar_logic.v", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    output = run_check(tmp_path / "rtl")
    assert "sar_logic: FAIL" in output
    assert "sar_logic: PASS" not in output


def test_logic_passes_verilator_lint():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL / "sar_logic.v")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
