"""SAR logic tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
FAULT = ROOT / "tests" / "faults" / "sar_logic_wrong_side.patch"
NO_CLEARING = ROOT / "tests" / "faults" / "sar_logic_no_clearing.patch"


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


def test_check_fails_the_logic_without_the_clearing_pulse(tmp_path):
    print("applying the deliberate missing clearing pulse to a copy", flush=True)
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL / "sar_logic.v", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(NO_CLEARING)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    output = run_check(tmp_path / "rtl")
    assert "FAIL 0 clearing LATCH pulses" in output
    assert "sar_logic: FAIL" in output


def test_logic_passes_verilator_lint():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL / "sar_logic.v")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


# The same logic in ngspice through d_cosim

CODES = (0, 1, 511, 512, 513, 1022, 1023)
LIBRARY = ROOT / "build" / "rtl" / "sar_logic.so"


def cosim_deck(codes, vdd=2.5):
    """Deck of one conversion a code through the bench's bridges into an ideal array."""
    lsb = vdd / 512
    period = 1e-6

    # Each input half an LSB above its code's lower transition, set before its SAMPLE
    points = []
    for index, code in enumerate(codes):
        level = vdd / 2 + (code - 512 + 0.5) * lsb / 2
        start = 0.1e-6 + index * period
        points += [f"{start:.4e} {level:.6f}", f"{start + period - 1e-9:.4e} {level:.6f}"]
    negative = [point.split()[0] + f" {vdd - float(point.split()[1]):.6f}" for point in points]
    lines = ["* d_cosim check of the SAR logic", f".include {ROOT / 'benches' / 'sar_logic.spice'}",
             f".model switch sw vt={vdd / 2} vh=0.1 ron=100 roff=1e12",
             f"Vclock clock 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)",
             f"Vreset reset 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)",
             f"Vinp inp 0 pwl(0 {vdd / 2} " + " ".join(points) + ")",
             f"Vinn inn 0 pwl(0 {vdd / 2} " + " ".join(negative) + ")",
             "Xlogic clock reset outp outn sample latch " + " ".join(f"p{k}" for k in range(8, -1, -1))
             + " " + " ".join(f"n{k}" for k in range(8, -1, -1)) + " "
             + " ".join(f"c{k}" for k in range(9, -1, -1))
             + f" valid sar_logic vdd={vdd} library=\"{LIBRARY}\"",
             "Sp inp topp sample 0 switch", "Sn inn topn sample 0 switch"]

    # Ideal binary array of 10 fF units, a dummy unit on VSS
    for side, top in (("p", "topp"), ("n", "topn")):
        for group in range(9):
            lines.append(f"C{side}{group} {top} {side}{group} {2 ** group * 10}f")
        lines.append(f"C{side}d {top} 0 10f")

    # Comparator: the sign of the top plates while LATCH is high, both low otherwise
    lines += [f"Boutp outp 0 V = v(latch) > {vdd / 2} ? (v(topp) > v(topn) ? {vdd} : 0) : 0",
              f"Boutn outn 0 V = v(latch) > {vdd / 2} ? (v(topp) > v(topn) ? 0 : {vdd}) : 0",
              ".control", f"tran 1n {0.25e-6 + len(codes) * period:.4e}",
              "let code = (" + "+".join(f"v(c{k})*{2 ** k}" for k in range(10)) + f")/{vdd}"]
    lines += [f"meas tran code_{index} find code when v(valid)={vdd / 2} fall={index + 1}"
              for index in range(len(codes))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_cosim_converts_the_known_codes(tmp_path):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is not built; run make rtl")
    print("converting seven codes through d_cosim", flush=True)
    deck = tmp_path / "cosim.cir"
    deck.write_text(cosim_deck(CODES))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    found = {int(index): round(float(value)) for index, value in
             re.findall(r"code_(\d+)\s+=\s+([-+0-9.eE]+)", result.stdout)}
    print(found, flush=True)
    assert [found.get(index) for index in range(len(CODES))] == list(CODES)
