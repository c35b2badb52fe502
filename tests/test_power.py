"""Power bench against a hand calculation"""

import re
import subprocess
from pathlib import Path

import pytest

from kiesa.drivers import read_side
from kiesa.sim import SPICEINIT, library_line
from kiesa.sizing import read_design

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "build" / "extracted" / "sar10.spice"
COMPARATOR = ROOT / "build" / "extracted" / "sar10_comp.spice"
VDD = 3.3

# The power bench converts two samples; its record runs for 2 us
CONVERSIONS = 2
RECORD_S = 2e-6

# Band of the measured current over the hand sum. The hand sum takes the
# comparator's current of ten decisions from the current bench and leaves
# out the SAR logic's clearing pulse, the bootstrap, the sampling switches'
# clock inverters and the drivers' own switching, so the measured current
# sits above it (1.16 in the run of these tests). A factor of 2 in the
# measured figure lands at 0.58 or 2.31, outside the band.
BAND = (0.8, 1.5)


def run(deck, folder, name):
    """Run a deck of the project at tt 27 C and 3.3 V and return its printed figures."""
    text = (ROOT / deck).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    lines = [title, library_line("tt"), ".temp 27", f".param vdd={VDD:g}",
             f".include {TOP}", f".include {COMPARATOR}", body]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {key.lower(): float(value) for key, value in
            re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout)}


def array_energy(code, unit, total):
    """Energy in J that VDD gives the array in one set-and-up conversion.

    Decision k of 1 to 9 raises group 9 - k of the N side when its bit is 1
    and of the P side when it is 0. A side whose raised groups hold C_R of
    its C_total takes C_R (C_total - C_R) / C_total VDD squared from VDD, as
    its top plate follows the bottom plates. The reset of the bottom plates
    to VSS takes nothing from VDD.
    """
    raised = {"p": 0.0, "n": 0.0}
    for decision in range(9):
        bit = (code >> (9 - decision)) & 1
        raised["n" if bit else "p"] += 2 ** (8 - decision) * unit
    return sum(part * (total - part) / total for part in raised.values()) * VDD ** 2


def test_array_energy_of_mid_scale_by_hand():
    # Code 512 raises the N side's MSB group and all eight lower groups of the
    # P side: 256 and 255 units of a 512-unit side
    energy = array_energy(512, 1.0, 512.0)
    assert energy == pytest.approx((256 * 256 + 255 * 257) / 512 * VDD ** 2)


def test_power_bench_against_the_hand_sum(tmp_path):
    for path in (TOP, COMPARATOR):
        assert path.is_file(), f"{path} is not extracted; run signoff extract first"
    print("power bench on the extracted sar10 at tt 3.3 V, 2 conversions", flush=True)
    power = run("benches/power.sp", tmp_path, "power")
    print("current bench on the extracted sar10_comp at tt 3.3 V", flush=True)
    comparator = run("benches/current.sp", tmp_path, "current")

    # Array energy of the converted codes
    codes = [round(power[f"code_{index}"]) for index in range(1, CONVERSIONS + 1)]
    side = read_side(read_design(ROOT / "design" / "sar10.toml"), "tt_3v3_27c")
    array = sum(array_energy(code, side.unit, side.total) for code in codes) / VDD / RECORD_S
    hand = array * 1e6 + comparator["comparator_current_ua"]
    ratio = power["avdd_current_ua"] / hand
    print(f"codes {codes}; array {array * 1e6:.2f} uA, comparator "
          f"{comparator['comparator_current_ua']:.2f} uA, hand {hand:.2f} uA; measured "
          f"{power['avdd_current_ua']:.2f} uA, ratio {ratio:.3f}")
    assert BAND[0] < ratio < BAND[1]
