"""Current bench tests on stand-in comparators"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from kiesa.sim import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "current.sp"
VDD = 3.3

# Decisions a conversion and the high phase of LATCH
DECISIONS = 10
HIGH_S = 31.25e-9
CONVERSION_S = 1e-6

# Stand-in cells, each a current source between VDD and VSS
LOADS = {
    "constant": "10u",
    "rising": "v(INP) / 100k",
    "falling": "(v(VDD) - v(INP)) / 100k + 1u",
    "clocked": "10u * v(LATCH) / v(VDD)",
    "returned at decision 1": "(v(INP) - 2.5) / 100k",
}


def stand_in(load):
    return ["* stand-in comparator",
            ".subckt sar10_comp VDD VSS INP INN LATCH OUTP OUTN",
            f"Bload VDD VSS I = {load}",
            "Routp OUTP VSS 1meg", "Routn OUTN VSS 1meg",
            ".ends"]


def run_bench(folder, cell_lines, deck_text=None):
    """Run the current deck on a stand-in cell and return its figures."""
    deck_text = deck_text or DECK.read_text()
    title, body = deck_text.split("\n", 1)
    lines = [title, f".param vdd={VDD}", *cell_lines, body]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = dict(re.findall(r"(?m)^(\w+_ua) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


def test_constant_current_reads_its_value(tmp_path):
    print("stand-in drawing 10 uA, read with its sign")
    done, figures = run_bench(tmp_path, stand_in(LOADS["constant"]))
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["comparator_current_ua"] == pytest.approx(10.0, rel=1e-3)


def test_ten_high_phases_a_conversion(tmp_path):
    # A share of each LATCH high phase, by hand. Sixteen high phases a
    # conversion would read 1.6 times this.
    hand = 10.0 * DECISIONS * HIGH_S / CONVERSION_S
    print(f"stand-in drawing 10 uA while LATCH is high, hand figure {hand:.4f} uA")
    done, figures = run_bench(tmp_path, stand_in(LOADS["clocked"]))
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["comparator_current_ua"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("load, greater", [("rising", "current_d10_ua"),
                                           ("falling", "current_d1_ua")])
def test_greatest_of_either_common_mode(tmp_path, load, greater):
    print(f"stand-in whose current is greater at {greater}")
    done, figures = run_bench(tmp_path, stand_in(LOADS[load]))
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["current_d1_ua"] != pytest.approx(figures["current_d10_ua"], rel=0.01)
    assert figures["comparator_current_ua"] == figures[greater]
    assert figures["comparator_current_ua"] == max(figures["current_d1_ua"],
                                                   figures["current_d10_ua"])


def test_missing_cell_fails(tmp_path):
    print("deck without the comparator's subcircuit")
    done, figures = run_bench(tmp_path, [])
    assert re.search(r"(?im)^\s*error", done.stdout + done.stderr)
    assert figures == {}


def test_garbled_measure_window_prints_nothing(tmp_path):
    print("deck whose averaging window lies beyond the transient")
    garbled = DECK.read_text().replace("from=1u to=3u", "from=4u to=5u")
    done, figures = run_bench(tmp_path, stand_in(LOADS["constant"]), garbled)
    assert figures == {}


def test_current_into_the_supply_prints_no_greatest(tmp_path):
    print("stand-in that returns current to VDD at decision 1")
    done, figures = run_bench(tmp_path, stand_in(LOADS["returned at decision 1"]))
    assert done.returncode == 0, done.stdout[-2000:]
    assert "current_d1_ua" not in figures
    assert figures["current_d10_ua"] > 0
    assert "comparator_current_ua" not in figures
