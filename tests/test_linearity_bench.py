"""linearity bench deck, plate reading and post script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from kiesa.analysis.sar import BOTTOMS, COLUMNS, group_weights, read_plates
from kiesa.kit import model_library
from kiesa.sim import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "linearity.sp"
POST = ROOT / "benches" / "linearity.py"
CASES = ROOT / "tests" / "cases"
VDD = 3.3

PORTS = ("TOPP TOPN DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 "
         "DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VSS").split()
BINARY = [2 ** group / 512 for group in range(8, -1, -1)]


def plate_rows(weights_p, weights_n, vdd, order=BOTTOMS, coupling=0.0):
    """Rows of a plate file: each state held for two points, with a half-way point between."""
    weights = dict(zip(BOTTOMS, list(weights_p) + list(weights_n)))
    raised, rows, time = set(), [], 0.0

    def row(partial=None):
        tops = [0.0, 0.0]
        for name in raised:
            own = 0 if name[3] == "p" else 1
            tops[own] += weights[name] * vdd
            tops[1 - own] += coupling * vdd
        bottoms = [vdd if name in raised else 0.0 for name in BOTTOMS]
        if partial:
            bottoms[BOTTOMS.index(partial)] = vdd / 2
        return [time, *tops, *bottoms]

    for name in (None, *order):
        if name:
            time += 1e-9
            rows.append(row(partial=name))
            raised.add(name)
        for _ in range(2):
            time += 2e-9
            rows.append(row())
    return rows


def write_plates(path, rows):
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def kit_section(process):
    """The cards of one section of the kit's model library, with whole paths.

    ngspice takes about 5 s to find a section of this library through .lib,
    and a fraction of a second for the same files included one by one, as
    signoff includes them.
    """
    library = model_library()
    body = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text()).group(1)
    cards = [line for line in body.splitlines() if line.startswith((".param", ".include"))]
    return [re.sub(r"^\.include\s+(\S+)",
                   lambda match: f".include {library.parent / match.group(1)}", card)
            for card in cards]


def standin(path):
    """A schematic sar10_cdac: one 1.265 um MiM a unit, top plate first, and a dummy a side."""
    lines = [".subckt sar10_cdac " + " ".join(PORTS)]
    for side in "PN":
        for group in range(8, -1, -1):
            lines += [f"XC{side}{group}_{unit} TOP{side} D{side}{group} "
                      "sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265" for unit in range(2 ** group)]
        lines.append(f"XC{side}dummy TOP{side} VSS sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265")
    path.write_text("\n".join(lines + [".ends sar10_cdac"]) + "\n")
    return path


# Deck

def test_deck_is_a_plain_deck_on_the_array():
    text = DECK.read_text()
    lines = text.splitlines()
    print("deck: title, no models, the array with its agreed ports, the supply from {vdd}")
    assert lines[0] and lines[0][0] not in ".*"
    assert not re.search(r"(?im)^\s*\.(lib|inc\w*)\b", text)
    instances = re.findall(r"(?im)^x\S+\s+(.*)\s+sar10_cdac\s*$", text)
    assert [instance.split() for instance in instances] == [PORTS[:-1] + ["0"]]
    assert "{vdd}" in text
    assert not re.search(r"(?im)^\s*(\.option\w*\s+.*seed|\.temp|setseed)", text)


def test_deck_writes_the_columns_that_are_read():
    written = re.search(r"(?m)^wrdata linearity_plates\.txt (.*)$", DECK.read_text())
    assert written
    assert ("time", *written.group(1).lower().split()) == COLUMNS


# Plates and weights

def test_weights_from_plates(tmp_path):
    print("weights and coupling read back from a synthetic run")
    weights_p = numpy.array(BINARY) * 0.98
    weights_n = numpy.array(BINARY) * 0.97
    plates = read_plates(write_plates(tmp_path / "plates.txt",
                                      plate_rows(weights_p, weights_n, VDD, coupling=1e-5)))
    weights = group_weights(plates, VDD)
    assert weights.p == pytest.approx(weights_p, abs=1e-9)
    assert weights.n == pytest.approx(weights_n, abs=1e-9)
    assert weights.coupling_p == pytest.approx([1e-5] * 9, abs=1e-9)


def test_weights_in_another_order(tmp_path):
    print("groups raised N side first, from group 0 up")
    order = tuple(reversed(BOTTOMS))
    plates = read_plates(write_plates(tmp_path / "plates.txt",
                                      plate_rows(BINARY, BINARY, VDD, order=order)))
    weights = group_weights(plates, VDD)
    assert weights.p == pytest.approx(BINARY, abs=1e-9)
    assert weights.n == pytest.approx(BINARY, abs=1e-9)


def test_missing_plates_fail(tmp_path):
    with pytest.raises(ValueError, match="no plate voltages"):
        read_plates(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("linearity_plates_garbled.txt", "expected 21 finite numbers"),
    ("linearity_plates_short_row.txt", "expected 21 finite numbers"),
    ("linearity_plates_nan.txt", "expected 21 finite numbers"),
    ("linearity_plates_no_header.txt", "does not start with the columns"),
])
def test_garbled_plates_fail(case, message):
    with pytest.raises(ValueError, match=message):
        read_plates(CASES / case)


def test_time_going_back_fails(tmp_path):
    rows = plate_rows(BINARY, BINARY, VDD)
    rows[5][0], rows[6][0] = rows[6][0], rows[5][0]
    with pytest.raises(ValueError, match="time goes back"):
        read_plates(write_plates(tmp_path / "plates.txt", rows))


def test_one_side_alone_fails(tmp_path):
    print("a run that raises the P side only")
    rows = plate_rows(BINARY, BINARY, VDD, order=BOTTOMS[:9])
    with pytest.raises(ValueError, match="pass 10 states, not 19"):
        group_weights(read_plates(write_plates(tmp_path / "plates.txt", rows)), VDD)


def test_two_groups_at_once_fail(tmp_path):
    print("P groups 8 and 7 raised together")
    rows = plate_rows(BINARY, BINARY, VDD)

    # Drop the points between the first two steps
    settled = [row for row in rows if not (row[3] == VDD and all(value == 0 for value in row[4:]))]
    with pytest.raises(ValueError, match="pass 18 states, not 19"):
        group_weights(read_plates(write_plates(tmp_path / "plates.txt", settled)), VDD)


def test_a_group_that_falls_again_fails(tmp_path):
    print("P group 8 falls as N group 0 rises")
    rows = plate_rows(BINARY, BINARY, VDD)

    # Lower P group 8 in the last state
    for row in rows[-2:]:
        row[3] = 0.0
    with pytest.raises(ValueError, match="one a time and stay up"):
        group_weights(read_plates(write_plates(tmp_path / "plates.txt", rows)), VDD)


def test_supply_other_than_the_step_fails(tmp_path):
    print("bottom plates at 3.3 V read as a run at 2.5 V")
    plates = read_plates(write_plates(tmp_path / "plates.txt", plate_rows(BINARY, BINARY, VDD)))
    with pytest.raises(ValueError, match="pass 1 states, not 19"):
        group_weights(plates, 2.5)


def test_held_top_plate_fails(tmp_path):
    print("top plates that never float give no weight")
    rows = plate_rows(BINARY, BINARY, VDD)
    for row in rows:
        row[1] = row[2] = 0.0
    with pytest.raises(ValueError, match="not positive"):
        group_weights(read_plates(write_plates(tmp_path / "plates.txt", rows)), VDD)


# Post script

def test_post_prints_every_figure(tmp_path):
    print("post script on an array with the MSB groups one unit short")
    short = [255 / 511] + [weight * 512 / 511 for weight in BINARY[1:]]
    write_plates(tmp_path / "linearity_plates.txt", plate_rows(short, short, VDD))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "dnl_pass"}
    assert values["dnl_min_lsb"] == pytest.approx(-1.0)
    assert values["dnl_pass"] == 0
    assert "missing codes: 511 512" in done.stdout


def test_post_passes_an_ideal_array(tmp_path):
    write_plates(tmp_path / "linearity_plates.txt", plate_rows(BINARY, BINARY, VDD))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert abs(values["dnl_max_lsb"]) < 1e-5 and abs(values["inl_min_lsb"]) < 1e-5
    assert values["dnl_pass"] == 1


def test_post_without_plates_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no plate voltages" in done.stderr
    assert not figures(done.stdout)


def test_post_with_garbled_plates_fails(tmp_path):
    (tmp_path / "linearity_plates.txt").write_text(
        (CASES / "linearity_plates_garbled.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "expected 21 finite numbers" in done.stderr


@pytest.mark.parametrize("vdd", [None, "three", "-3.3"])
def test_post_without_a_supply_fails(tmp_path, vdd):
    write_plates(tmp_path / "linearity_plates.txt", plate_rows(BINARY, BINARY, VDD))
    done = run_post(tmp_path, vdd)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr


# One ngspice run

def test_deck_on_a_schematic_array(tmp_path):
    print("linearity deck on a schematic array at tt, 3.3 V: 1024 MiM units")
    body = DECK.read_text().split("\n", 1)[1]
    deck = "\n".join(["linearity bench on a schematic array", *kit_section("tt"),
                      ".option seed=1", ".temp 27", f".param vdd={VDD}",
                      f".include {standin(tmp_path / 'sar10_cdac.spice')}", body])
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?im)^\s*error", done.stdout), done.stdout[-2000:]

    # Binary weights of a side of 512 units
    weights = group_weights(read_plates(tmp_path / "linearity_plates.txt"), VDD)
    assert weights.p == pytest.approx(BINARY, abs=1e-7)
    assert weights.n == pytest.approx(BINARY, abs=1e-7)
    assert max(map(abs, weights.coupling_p + weights.coupling_n)) < 1e-7

    # Post script
    posted = run_post(tmp_path)
    assert posted.returncode == 0, posted.stderr
    values = figures(posted.stdout)
    assert max(abs(values[name]) for name in ("dnl_max_lsb", "dnl_min_lsb",
                                              "inl_max_lsb", "inl_min_lsb")) < 1e-3
    assert values["dnl_pass"] == 1


# Mismatch on the extracted array

SEEDS = range(1, 41)


def run_seed(folder, netlist, seed):
    """Run the linearity deck on the extracted array at ss 2.5 V 125 C with one mismatch seed."""
    folder.mkdir(parents=True)
    body = DECK.read_text().split("\n", 1)[1]
    deck = "\n".join([f"linearity bench, mismatch seed {seed}", *kit_section("ss_mm"),
                      f".option seed={seed}", ".temp 125", ".param vdd=2.5",
                      f".include {netlist}", body])
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    return group_weights(read_plates(folder / "linearity_plates.txt"), 2.5)


def test_msb_spread_over_forty_seeds_matches_the_fit(tmp_path):
    # The MSB weight is C8 / (C8 + R), where R holds the other 256 units of
    # the side. C8 / R spreads by sqrt(2) sigma_unit / 16 for 256 units each.
    import tomllib

    netlist = ROOT / "build" / "extracted" / "sar10_cdac.spice"
    assert netlist.is_file(), f"{netlist} is not extracted; run make test first"
    fit = tomllib.loads((ROOT / "data" / "mim_fit.toml").read_text())
    design = tomllib.loads((ROOT / "design" / "sar10.toml").read_text())
    side = design["unit_capacitor"]["route_side_um"] + fit["edge_growth_um"]
    expected = fit["coefficient_um"] / side * numpy.sqrt(2) / 16

    ratios = []
    first = None
    for seed in SEEDS:
        weights = run_seed(tmp_path / f"seed{seed}", netlist, seed)
        if seed == 1:
            first = weights
        if seed == 2:
            print("two seeds give different weights")
            assert weights.p != first.p and weights.n != first.n
        for msb in (weights.p[0], weights.n[0]):
            ratios.append(msb / (1 - msb))
    spread = numpy.std(ratios, ddof=1) / numpy.mean(ratios)
    print(f"C8/R spreads by {spread * 100:.4f} % over {len(SEEDS)} seeds, "
          f"{expected * 100:.4f} % from the fit")
    assert expected / 2 <= spread <= expected * 2
