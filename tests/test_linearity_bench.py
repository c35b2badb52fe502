"""linearity bench deck, plate reading, comparator offsets and post script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from kiesa.analysis.offset import COLUMNS as TRACE_COLUMNS
from kiesa.analysis.offset import (DECISIONS, FIRST_EDGE_S, PERIOD_S, START_V, STEPS,
                                   WINDOW_AFTER_EDGE_S, common_mode_share, measure_offsets,
                                   offsets_of_decisions, step_v)
from kiesa.analysis.sar import (BOTTOMS, COLUMNS, group_weights, linearity, read_plates,
                                transition_levels)
from kiesa.kit import model_library
from kiesa.sim import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "linearity.sp"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
POST = ROOT / "benches" / "linearity.py"
CASES = ROOT / "tests" / "cases"
VDD = 3.3
LSB = VDD / 512

# Half the last step of a threshold search, the resolution of its threshold
RESOLUTION_V = step_v(STEPS - 2) / 2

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


def write_servo(folder, thresholds, vdd=VDD):
    """The five servo traces of one run, a threshold in volts a searched decision."""
    # Import here, since tests/test_offset.py imports kit_section from this module
    from test_offset import write_run
    return write_run(folder, thresholds, vdd)


def write_sample(folder, weights_p, weights_n, thresholds=(0.0,) * len(DECISIONS), vdd=VDD):
    """Plates and servo traces of one run."""
    write_plates(folder / "linearity_plates.txt", plate_rows(weights_p, weights_n, vdd))
    write_servo(folder, thresholds, vdd)
    return folder


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def extreme_codes(text):
    """Widest and narrowest code from the post script's notes."""
    found = re.search(r"widest code (\d+), narrowest code (\d+)", text)
    assert found, text
    return int(found.group(1)), int(found.group(2))


def noted_offsets(text):
    """Offsets of the searched decisions in volts, from the post script's notes."""
    found = re.search(r"(?m)^\* comparator offsets, decisions ([\d ]+), in mV: (.*)$", text)
    assert found, text
    assert tuple(map(int, found.group(1).split())) == DECISIONS
    return [float(value) * 1e-3 for value in found.group(2).split()]


def circuit_lines(text):
    """Element and dot lines of a deck between its title and .control, stripped."""
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    return [line.strip() for line in body.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def control_loop(text):
    """Lines of the foreach loop over decisions in a deck's control section, stripped."""
    control = text.split(".control", 1)[1].split(".endc", 1)[0]
    lines = [line.strip() for line in control.splitlines()]
    start = next(index for index, line in enumerate(lines) if line.startswith("foreach decision"))
    depth = 0
    for index in range(start, len(lines)):
        depth += lines[index].startswith(("foreach", "if ")) - (lines[index] == "end")
        if depth == 0:
            return lines[start:index + 1]
    raise AssertionError("the foreach loop over decisions has no end")


def array_part(text):
    """Body of the deck without the comparator: the array's transient alone."""
    body = text.split("\n", 1)[1]
    circuit, control = body.split(".control", 1)
    circuit = circuit.split("* Comparator schedule", 1)[0]
    control = control.split("* Comparator, one search", 1)[0]
    return circuit + ".control" + control + ".endc\n.end\n"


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

def test_deck_is_a_plain_deck_on_the_array_and_the_comparator():
    text = DECK.read_text()
    lines = text.splitlines()
    print("deck: title, no models, both cells with their agreed ports, the supply from {vdd}")
    assert lines[0] and lines[0][0] not in ".*"
    assert not re.search(r"(?im)^\s*\.(lib|inc\w*)\b", text)
    arrays = re.findall(r"(?im)^x\S+\s+(.*)\s+sar10_cdac\s*$", text)
    assert [instance.split() for instance in arrays] == [PORTS[:-1] + ["0"]]
    comparators = re.findall(r"(?im)^x\S+\s+(.*)\s+sar10_comp\s*$", text)
    assert [instance.split() for instance in comparators] == [
        ["vdd", "0", "inp", "inn", "latch", "outp", "outn"]]
    assert "{vdd}" in text
    assert not re.search(r"(?im)^\s*(\.option\w*\s+.*seed|\.temp|setseed)", text)


def test_deck_writes_the_columns_that_are_read():
    written = re.search(r"(?m)^wrdata linearity_plates\.txt (.*)$", DECK.read_text())
    assert written
    assert ("time", *written.group(1).lower().split()) == COLUMNS


def test_comparator_part_is_the_offset_bench():
    deck, offset = DECK.read_text(), OFFSET_DECK.read_text()
    print("deck: servo, stimulus and search loop line for line as in benches/offset.sp")

    # Every element and dot line of the offset deck but its comparator instance
    ours = circuit_lines(deck)
    theirs = [line for line in circuit_lines(offset) if not line.lower().startswith("xdut")]
    assert len(theirs) >= 14
    assert [line for line in theirs if line not in ours] == []

    # Same loop over the decisions, after the array's transient
    assert control_loop(deck) == control_loop(offset)
    control = deck.split(".control", 1)[1]
    assert control.index("wrdata linearity_plates.txt") < control.index("foreach decision")
    assert len(re.findall(r"(?m)^\s*tran ", control)) == 2


def test_comparator_schedule_is_the_one_read():
    text = DECK.read_text()
    print("deck: common modes, servo schedule and written columns agree with the analysis")
    shares = [float(value) for value in re.findall(r"(?m)^\s*alterparam share=(\S+)", text)]
    assert shares == [common_mode_share(decision) for decision in DECISIONS]
    assert re.search(r"(?m)^\.param share=0\.5\s*$", text)
    assert re.search(r"(?m)^foreach decision " + " ".join(map(str, DECISIONS)) + r"\s*$", text)
    schedule = (f"first={FIRST_EDGE_S * 1e9:g}n period={PERIOD_S * 1e9:g}n "
                f"step0={step_v(0) * 1e3:g}m")
    assert re.search(r"(?m)^\.param " + re.escape(schedule) + r"\s*$", text), schedule
    assert re.search(rf"(?m)^\.ic v\(servo\)={START_V * 1e6:g}u v\(next\)={START_V * 1e6:g}u",
                     text)
    stop = float(re.search(r"(?m)^\s*tran 200p (\d+)n", text).group(1)) * 1e-9
    assert stop > FIRST_EDGE_S + (STEPS - 1) * PERIOD_S + WINDOW_AFTER_EDGE_S
    written = re.search(r"(?m)^\s*wrdata offset_\{\$decision\}\.txt (.*)$", text)
    assert ("time", *written.group(1).split()) == TRACE_COLUMNS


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
    write_sample(tmp_path, short, short)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "dnl_pass"}
    assert values["dnl_min_lsb"] == pytest.approx(-1.0)
    assert values["dnl_pass"] == 0
    assert "missing codes: 511 512" in done.stdout


def test_post_passes_an_ideal_array(tmp_path):
    write_sample(tmp_path, BINARY, BINARY)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert abs(values["dnl_max_lsb"]) < 1e-5 and abs(values["inl_min_lsb"]) < 1e-5
    assert values["dnl_pass"] == 1


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_offset_at_decision_one_moves_the_middle_transition(tmp_path, offset):
    # Decision 1 alone sets the level of code 512, at the input where the
    # comparator flips. An offset t there moves that level by t and no other,
    # so code 511 widens by t / LSB and code 512 narrows by as much. The end
    # levels stay, so the LSB stays VDD / 512 and the INL at 512 is t / LSB.
    print(f"ideal array, comparator offset {offset * 1e3:+.0f} mV at decision 1 and 0 elsewhere")
    write_sample(tmp_path, BINARY, BINARY, [offset, 0.0, 0.0, 0.0, 0.0])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    shift = offset / LSB
    tolerance = 2 * RESOLUTION_V / LSB * 1.001
    print(f"DNL(511) expected {shift:+.4f} LSB, DNL(512) {-shift:+.4f} LSB")
    assert noted_offsets(done.stdout)[0] == pytest.approx(offset, abs=RESOLUTION_V * 1.001)
    assert f"LSB {LSB * 1e3:.4f} mV" in done.stdout

    # Code 511 is the widest for a positive offset and the narrowest for a negative one
    assert extreme_codes(done.stdout) == ((511, 512) if offset > 0 else (512, 511))
    assert values["dnl_max_lsb"] == pytest.approx(abs(shift), abs=tolerance)
    assert values["dnl_min_lsb"] == pytest.approx(-abs(shift), abs=tolerance)
    assert values["inl_max_lsb"] == pytest.approx(max(shift, 0.0), abs=tolerance)
    assert values["inl_min_lsb"] == pytest.approx(min(shift, 0.0), abs=tolerance)
    assert values["dnl_pass"] == 1


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_common_offset_moves_no_code(tmp_path, offset):
    print(f"ideal array, comparator offset {offset * 1e3:+.0f} mV at every decision")
    write_sample(tmp_path, BINARY, BINARY, [offset] * len(DECISIONS))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert noted_offsets(done.stdout) == pytest.approx([offset] * len(DECISIONS),
                                                        abs=RESOLUTION_V * 1.001)
    assert "spread 0.0000 mV" in done.stdout
    assert max(abs(values[name]) for name in ("dnl_max_lsb", "dnl_min_lsb",
                                              "inl_max_lsb", "inl_min_lsb")) < 1e-6


@pytest.mark.parametrize("first, last", [(1e-3, -2e-3), (-2e-3, 1e-3)])
def test_spread_of_offsets_in_either_order(tmp_path, first, last):
    print(f"offset {first * 1e3:+.0f} mV at decision 1 and {last * 1e3:+.0f} mV at 5 to 10")
    write_sample(tmp_path, BINARY, BINARY, [first, 0.0, 0.0, 0.0, last])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    spread = float(re.search(r"spread (\S+) mV", done.stdout).group(1)) * 1e-3
    assert spread == pytest.approx(abs(first - last), abs=2 * RESOLUTION_V * 1.001)


@pytest.mark.parametrize("threshold, inside", [
    (63.9e-3, True), (64.1e-3, False), (-63.9e-3, True), (-64.1e-3, False)])
def test_search_that_leaves_its_range_fails_the_run(tmp_path, threshold, inside):
    # The search reaches 63.98 mV either side of zero
    print(f"decision 10 at {threshold * 1e3:+.1f} mV, {'inside' if inside else 'past'} "
          "the search range")
    write_sample(tmp_path, BINARY, BINARY, [0.0, 0.0, 0.0, 0.0, threshold])
    done = run_post(tmp_path)
    if inside:
        assert done.returncode == 0, done.stderr
        assert noted_offsets(done.stdout)[-1] == pytest.approx(threshold,
                                                               abs=RESOLUTION_V * 1.001)
        assert "dnl_pass" in figures(done.stdout)
    else:
        assert done.returncode != 0
        assert "decisions [10] left its range" in done.stderr
        assert not figures(done.stdout)


@pytest.mark.parametrize("absent", [(4,), DECISIONS])
def test_post_without_servo_traces_fails(tmp_path, absent):
    print(f"a run without the servo traces of decisions {list(absent)}")
    write_sample(tmp_path, BINARY, BINARY)
    for decision in absent:
        (tmp_path / f"offset_{decision}.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert f"decision {absent[0]}: no servo trace" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("case, message", [
    ("linearity_offset_garbled.txt", "line 25 is not numbers"),
    ("linearity_offset_no_header.txt", "does not start with the columns"),
    ("linearity_offset_short.txt", "before its 12 decisions"),
])
def test_post_with_garbled_servo_trace_fails(tmp_path, case, message):
    print(f"{case} in place of the servo trace of decision 2")
    write_sample(tmp_path, BINARY, BINARY)
    (tmp_path / "offset_2.txt").write_text((CASES / case).read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "decision 2: " in done.stderr and message in done.stderr
    assert not figures(done.stdout)


def test_post_without_plates_fails(tmp_path):
    write_servo(tmp_path, [0.0] * len(DECISIONS))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no plate voltages" in done.stderr
    assert not figures(done.stdout)


def test_post_with_garbled_plates_fails(tmp_path):
    write_servo(tmp_path, [0.0] * len(DECISIONS))
    (tmp_path / "linearity_plates.txt").write_text(
        (CASES / "linearity_plates_garbled.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "expected 21 finite numbers" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("vdd", [None, "three", "-3.3"])
def test_post_without_a_supply_fails(tmp_path, vdd):
    write_sample(tmp_path, BINARY, BINARY)
    done = run_post(tmp_path, vdd)
    assert done.returncode != 0
    assert "SIGNOFF_VDD" in done.stderr


# Two ngspice runs on schematic cells

def run_schematic(folder, process, seed):
    """Run the whole deck on the stand-in array and the schematic comparator at 3.3 V, 27 C."""
    body = DECK.read_text().split("\n", 1)[1]
    deck = "\n".join([f"linearity bench on schematic cells, {process}, seed {seed}",
                      *kit_section(process), f".option seed={seed}", ".temp 27",
                      f".param vdd={VDD}", f".include {standin(folder / 'sar10_cdac.spice')}",
                      f".include {ROOT / 'cells' / 'sar10_comp.spice'}", body])
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?im)^\s*error", done.stdout), done.stdout[-2000:]


def test_deck_on_schematic_cells(tmp_path):
    print("linearity deck at tt, 3.3 V: 1024 MiM units and the schematic comparator")
    run_schematic(tmp_path, "tt", 1)

    # Binary weights of a side of 512 units
    weights = group_weights(read_plates(tmp_path / "linearity_plates.txt"), VDD)
    assert weights.p == pytest.approx(BINARY, abs=1e-7)
    assert weights.n == pytest.approx(BINARY, abs=1e-7)
    assert max(map(abs, weights.coupling_p + weights.coupling_n)) < 1e-7

    # A comparator without mismatch flips at zero at every common mode
    offsets = measure_offsets(tmp_path, VDD)
    assert offsets.in_range
    print("thresholds in uV: " + " ".join(f"{value * 1e6:+.1f}"
                                         for value in offsets.by_decision.values()))
    assert max(map(abs, offsets.by_decision.values())) <= RESOLUTION_V

    # Post script
    posted = run_post(tmp_path)
    assert posted.returncode == 0, posted.stderr
    values = figures(posted.stdout)
    assert max(abs(values[name]) for name in ("dnl_max_lsb", "dnl_min_lsb",
                                              "inl_max_lsb", "inl_min_lsb")) < 1e-3
    assert values["dnl_pass"] == 1


def test_deck_converts_with_its_own_comparator_mismatch(tmp_path):
    # Mismatch seed 1 gives thresholds from -0.29 to +0.52 mV across the
    # decisions on this machine's kit
    print("linearity deck at tt with mismatch, seed 1")
    run_schematic(tmp_path, "tt_mm", 1)
    weights = group_weights(read_plates(tmp_path / "linearity_plates.txt"), VDD)
    offsets = measure_offsets(tmp_path, VDD)
    assert offsets.in_range
    thresholds = list(offsets.by_decision.values())
    print("thresholds in mV: " + " ".join(f"{value * 1e3:+.4f}" for value in thresholds))
    assert max(thresholds) - min(thresholds) > 4 * RESOLUTION_V

    # The figures follow from these offsets and not from none
    used = offsets_of_decisions(offsets.by_decision)
    expected = linearity(transition_levels(weights.p, weights.n, VDD, used))
    without = linearity(transition_levels(weights.p, weights.n, VDD))
    moved = numpy.abs(expected.dnl - without.dnl).max()
    print(f"the offsets move a DNL by up to {moved:.4f} LSB")
    assert moved > 0.01
    posted = run_post(tmp_path)
    assert posted.returncode == 0, posted.stderr
    values = figures(posted.stdout)
    for name, value in expected.figures().items():
        assert values[name] == pytest.approx(value, abs=2e-6), name
    assert noted_offsets(posted.stdout) == pytest.approx(thresholds, abs=1e-7)


# Mismatch on the extracted array

SEEDS = range(1, 41)


def run_seed(folder, netlist, seed):
    """Run the array's part of the deck on the extracted array at ss 2.5 V 125 C with one seed."""
    folder.mkdir(parents=True)
    body = array_part(DECK.read_text())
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
