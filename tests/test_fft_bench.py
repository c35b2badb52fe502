"""FFT bench on the extracted converter"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kiesa.analysis.fft import analyse, noise_enob, read_record
from kiesa.drivers import read_side
from kiesa.sim import library_line
from kiesa.sizing import read_design

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "build" / "extracted" / "sar10.spice"
CASES = ROOT / "tests" / "cases"

# A record of 8 points at tt, with the comparator's noise at 1 and at 2 LSB
# rms, far above its 0.02 LSB, so that the decisions it moves change codes.
# Both runs draw the same random values, so the second's noise is the
# first's doubled.
POINTS = 8
NOISES_LSB = (1.0, 2.0)

# The hand estimate and the measured ENOB of the full form at tt must agree
# within this, half the 0.5 bit that a factor of 2 in noise power moves
ENOB_BAND_BIT = 0.25


def run_bench(folder, comparator_noise_lsb):
    """Run benches/fft.py at tt 3.3 V 27 C on the extracted sar10 and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt 3.3 V 27 C", library_line("tt"), ".temp 27",
                                 ".param vdd=3.3", ".option seed=1", ""]))
    environment = os.environ | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
        "SIGNOFF_CORNER": "tt_3v3_27c", "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(TOP), "SIGNOFF_POINTS": str(POINTS),
        "SIGNOFF_COMPARATOR_NOISE_LSB": str(comparator_noise_lsb)}
    done = subprocess.run([sys.executable, "benches/fft.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    print(done.stdout[-1500:])
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {key: float(value) for key, value in
            re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}


def test_doubling_the_comparator_noise_lowers_enob(tmp_path):
    assert TOP.is_file(), f"{TOP} is not extracted; run signoff extract first"
    figures = []
    for noise in NOISES_LSB:
        print(f"fft bench at tt, {POINTS} points, comparator noise {noise:g} LSB rms",
              flush=True)
        figures.append(run_bench(tmp_path / f"noise_{noise:g}", noise))
    print(f"ENOB {figures[0]['enob_bit']:.3f} bit at {NOISES_LSB[0]:g} LSB and "
          f"{figures[1]['enob_bit']:.3f} bit at {NOISES_LSB[1]:g} LSB")
    assert figures[1]["enob_bit"] < figures[0]["enob_bit"]


# Noise budget of each corner whose full form is checked: the comparator's
# noise of the noise bench in LSB rms, the temperature in C and the LSB in V
# that the fft bench measures there
BUDGETS = {"ss_2v5_125c": (0.0328, 125, 4.7134e-3), "tt_3v3_27c": (0.0204, 27, 6.1777e-3)}


@pytest.mark.parametrize("corner", sorted(BUDGETS))
def test_full_form_enob_against_the_hand_estimate(corner):
    # The noise budget: quantisation, the comparator's noise and the sampled
    # kT/C noise of both sides, sqrt(2 k T / C) on Kiesa's side model. The
    # tone lies 0.5 dB below full scale.
    comparator, temperature, lsb = BUDGETS[corner]
    codes, cycles = read_record(CASES / f"fft_{corner}_1024.txt")
    measured = analyse(codes, cycles).enob_bit
    side = read_side(read_design(ROOT / "design" / "sar10.toml"), corner).total
    sampled = math.sqrt(2 * 1.380649e-23 * (temperature + 273.15) / side) / lsb
    hand = noise_enob(512 * 10 ** (-0.5 / 20), [comparator, sampled])
    print(f"{corner}: measured ENOB {measured:.3f} bit, hand estimate {hand:.3f} bit")
    assert measured == pytest.approx(hand, abs=ENOB_BAND_BIT)
