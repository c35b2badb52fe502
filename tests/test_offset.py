"""Offset bench, threshold search and post script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from kiesa.analysis.offset import (COLUMNS, DECISIONS, FIRST_EDGE_S, LIMIT_V, PERIOD_S,
                                   READ_BEFORE_WINDOW_S, START_V, STEPS, WINDOW_AFTER_EDGE_S,
                                   common_mode_share, measure_offsets, offsets_of_decisions,
                                   read_search, read_trace, search_range_v, step_v)
from kiesa.sim import SPICEINIT
from test_linearity_bench import kit_section

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
POST = ROOT / "benches" / "offset.py"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "sar10_comp.spice"
VDD = 3.3

# Half the last step of a search, the resolution of its threshold
RESOLUTION_V = step_v(STEPS - 2) / 2


def servo_rows(threshold, vdd=VDD, scale=1.0, against=True):
    """Rows of a servo trace of a comparator whose threshold is threshold.

    scale multiplies each step, and against=False moves the input with the
    decision, as a servo of the wrong sign would.
    """
    rows, value = [[0.0, START_V, 0.0, 0.0, 0.0]], START_V
    for step in range(STEPS):
        edge = FIRST_EDGE_S + step * PERIOD_S
        high = value > threshold
        outputs = [vdd, 0.0] if high else [0.0, vdd]
        window = edge + WINDOW_AFTER_EDGE_S
        rows += [[edge + 1e-9, value, 0.0, 0.0, vdd],
                 [window - 2 * READ_BEFORE_WINDOW_S, value, *outputs, vdd],
                 [window, value, *outputs, vdd],
                 [edge + PERIOD_S / 2 + 1e-9, value, 0.0, 0.0, 0.0]]

        # Next input, moved by the scheduled step
        move = scale * step_v(step) * (-1 if high else 1) * (1 if against else -1)
        value += move
        rows.append([edge + PERIOD_S - 9e-9, value, 0.0, 0.0, 0.0])
    rows.append([FIRST_EDGE_S + STEPS * PERIOD_S + 20e-9, value, 0.0, 0.0, 0.0])
    return rows


def as_trace(rows):
    return {name: numpy.array([row[index] for row in rows]) for index, name in enumerate(COLUMNS)}


def write_trace(path, rows):
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, thresholds, vdd=VDD):
    """The five traces of one run, a threshold a decision."""
    for decision, threshold in zip(DECISIONS, thresholds):
        write_trace(folder / f"offset_{decision}.txt", servo_rows(threshold, vdd))
    return folder


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# Deck

def test_deck_is_a_plain_deck_on_the_comparator():
    text = DECK.read_text()
    print("deck: title, no models, the comparator with its agreed ports, the supply from {vdd}")
    assert text.splitlines()[0][0] not in ".*"
    assert not re.search(r"(?im)^\s*\.(lib|inc\w*)\b", text)
    assert not re.search(r"(?im)^\s*(\.option\w*\s+.*seed|\.temp|setseed)", text)
    instances = re.findall(r"(?im)^x\S+\s+(.*)\s+sar10_comp\s*$", text)
    assert [instance.split() for instance in instances] == [
        ["vdd", "0", "inp", "inn", "latch", "outp", "outn"]]


def test_deck_follows_the_schedule_that_is_read():
    text = DECK.read_text()
    print("deck: common modes, servo schedule and written columns agree with the analysis")
    shares = [float(value) for value in re.findall(r"(?m)^\s*alterparam share=(\S+)", text)]
    assert shares == [common_mode_share(decision) for decision in DECISIONS]
    assert re.search(r"(?m)^foreach decision " + " ".join(map(str, DECISIONS)) + r"\s*$", text)
    assert re.search(r"(?m)^\.param first=64\.5n period=62\.5n step0=32m\s*$", text)
    assert re.search(r"(?m)^Vlatch latch 0 pulse\(0 \{vdd\} \{first-period\} ", text)
    assert FIRST_EDGE_S == 64.5e-9 and PERIOD_S == 62.5e-9 and step_v(0) == 32e-3
    assert re.search(rf"(?m)^\.ic v\(servo\)={START_V * 1e6:g}u v\(next\)={START_V * 1e6:g}u",
                     text)
    stop = float(re.search(r"(?m)^\s*tran 200p (\d+)n", text).group(1)) * 1e-9
    assert stop > FIRST_EDGE_S + (STEPS - 1) * PERIOD_S + WINDOW_AFTER_EDGE_S
    written = re.search(r"(?m)^\s*wrdata offset_\{\$decision\}\.txt (.*)$", text)
    assert ("time", *written.group(1).split()) == COLUMNS


# Search

@pytest.mark.parametrize("threshold", [4.2e-3, -4.2e-3, 0.0, 63.9e-3, -63.9e-3])
def test_search_finds_the_threshold(threshold):
    print(f"search on a comparator of threshold {threshold * 1e3:+.1f} mV")
    search = read_search(as_trace(servo_rows(threshold)), VDD)
    assert search.in_range
    assert search.resolution_v == pytest.approx(RESOLUTION_V)
    assert abs(search.threshold_v - threshold) <= RESOLUTION_V * 1.001


@pytest.mark.parametrize("threshold", [80e-3, -80e-3])
def test_search_that_leaves_its_range_fails(tmp_path, threshold):
    print(f"decision 10 at {threshold * 1e3:+.0f} mV, beyond the range")
    write_run(tmp_path, [1e-3, 1e-3, 1e-3, 1e-3, threshold])
    offsets = measure_offsets(tmp_path, VDD)
    assert not offsets.searches[10].in_range
    assert offsets.by_decision[10] == pytest.approx(search_range_v() * (1 if threshold > 0 else -1))
    assert offsets.offset_pass == 0
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "decision 10: threshold " + ("above" if threshold > 0 else "below") in done.stdout
    assert figures(done.stdout)["offset_pass"] == 0


@pytest.mark.parametrize("threshold, passed", [
    (LIMIT_V - 4 * RESOLUTION_V, 1),
    (LIMIT_V + 4 * RESOLUTION_V, 0),
    (-LIMIT_V + 4 * RESOLUTION_V, 1),
    (-LIMIT_V - 4 * RESOLUTION_V, 0),
])
def test_limit_of_ten_millivolts(tmp_path, threshold, passed):
    print(f"decision 3 at {threshold * 1e3:+.4f} mV, the others at 1 mV")
    write_run(tmp_path, [1e-3, 1e-3, threshold, 1e-3, 1e-3])
    offsets = measure_offsets(tmp_path, VDD)
    assert offsets.in_range
    assert offsets.offset_pass == passed
    assert offsets.worst_v == pytest.approx(threshold, abs=RESOLUTION_V * 1.001)


@pytest.mark.parametrize("first, last", [(3e-3, -5e-3), (-5e-3, 3e-3), (5e-3, -3e-3)])
def test_worst_is_the_largest_magnitude_in_either_order(tmp_path, first, last):
    print(f"decision 1 at {first * 1e3:+.0f} mV, decision 10 at {last * 1e3:+.0f} mV")
    write_run(tmp_path, [first, 0.5e-3, 0.5e-3, 0.5e-3, last])
    values = figures(run_post(tmp_path).stdout)
    worst = first if abs(first) > abs(last) else last
    assert values["offset_worst_mv"] == pytest.approx(worst * 1e3, abs=RESOLUTION_V * 1e3 * 1.001)
    assert values["offset_d1_less_d10_mv"] == pytest.approx((first - last) * 1e3,
                                                            abs=2 * RESOLUTION_V * 1e3 * 1.001)
    assert values["offset_pass"] == 1


@pytest.mark.parametrize("scale, against, message", [
    (2.0, True, "step 1 of the servo"),
    (1.0, False, "step 1 of the servo"),
])
def test_servo_off_its_schedule_fails(scale, against, message):
    print(f"servo steps {scale:g} times the schedule, {'against' if against else 'with'} "
          "the decision")
    with pytest.raises(ValueError, match=message):
        read_search(as_trace(servo_rows(2e-3, scale=scale, against=against)), VDD)


def test_unresolved_decision_fails():
    print("outputs half-way at decision 4")
    rows = servo_rows(2e-3)
    for row in rows[1 + 3 * 5:1 + 3 * 5 + 4]:
        row[2] = row[3] = VDD / 2
    with pytest.raises(ValueError, match="decision 4 is unresolved"):
        read_search(as_trace(rows), VDD)


@pytest.mark.parametrize("share, counted", [(0.06, True), (0.04, False)])
def test_decision_counts_from_five_percent_of_vdd(share, counted):
    print(f"outputs {share * 100:g} % of VDD apart at decision 4, still regenerating")
    rows = servo_rows(2e-3)
    for row in rows[1 + 3 * 5:1 + 3 * 5 + 4]:
        if row[4] > 0:
            high = row[2] > row[3]
            row[2], row[3] = (VDD / 2 + share * VDD / 2, VDD / 2 - share * VDD / 2)[::1 if high
                                                                                  else -1]
    if counted:
        assert read_search(as_trace(rows), VDD).in_range
    else:
        with pytest.raises(ValueError, match="decision 4 is unresolved"):
            read_search(as_trace(rows), VDD)


def test_short_trace_fails(tmp_path):
    print("a trace that stops after 6 decisions")
    rows = [row for row in servo_rows(2e-3) if row[0] < FIRST_EDGE_S + 6 * PERIOD_S]
    with pytest.raises(ValueError, match="before its 12 decisions"):
        read_search(read_trace(write_trace(tmp_path / "offset_1.txt", rows)), VDD)


def test_missing_trace_fails(tmp_path):
    print("a run without the trace of decision 4")
    write_run(tmp_path, [1e-3] * 5)
    (tmp_path / "offset_4.txt").unlink()
    with pytest.raises(ValueError, match="decision 4: no servo trace"):
        measure_offsets(tmp_path, VDD)
    done = run_post(tmp_path)
    assert done.returncode != 0 and "no servo trace" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("case, message", [
    ("offset_garbled.txt", "line 22 is not numbers"),
    ("offset_no_header.txt", "does not start with the columns"),
])
def test_garbled_trace_fails(tmp_path, case, message):
    print(f"{case} in place of the trace of decision 2")
    write_run(tmp_path, [1e-3] * 5)
    (tmp_path / "offset_2.txt").write_text((CASES / case).read_text())
    with pytest.raises(ValueError, match=message):
        measure_offsets(tmp_path, VDD)
    done = run_post(tmp_path)
    assert done.returncode != 0 and message in done.stderr
    assert not figures(done.stdout)


def test_post_prints_every_figure(tmp_path):
    print("post script on thresholds of 1, 2, 3, 4 and -2 mV")
    write_run(tmp_path, [1e-3, 2e-3, 3e-3, 4e-3, -2e-3])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    names = {f"offset_d{decision}_mv" for decision in DECISIONS}
    names |= {f"offset_d{decision}_less_d10_mv" for decision in DECISIONS[:-1]}
    assert set(values) == names | {"offset_worst_mv", "offset_pass"}
    assert values["offset_d4_less_d10_mv"] == pytest.approx(6.0, abs=2 * RESOLUTION_V * 1e3)
    assert values["offset_worst_mv"] == pytest.approx(4.0, abs=RESOLUTION_V * 1e3)


def test_ten_offsets_of_a_conversion():
    print("decisions 5 to 9 take decision 10's offset")
    offsets = offsets_of_decisions({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0, 10: 10.0})
    assert offsets == [1.0, 2.0, 3.0, 4.0, 10.0, 10.0, 10.0, 10.0, 10.0, 10.0]
    with pytest.raises(ValueError, match="no offset for decisions"):
        offsets_of_decisions({1: 1.0, 10: 10.0})


# Two ngspice runs on the extracted comparator

SEEDS = range(1, 9)
ALTERNATING = (1, -1, 1, -1, -1, 1, -1, 1)


def header(seed):
    return [f"offset check, mismatch seed {seed}", *kit_section("tt_mm"),
            f".option seed={seed}", ".temp 27", f".param vdd={VDD}", f".include {NETLIST}"]


def run_deck(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    assert not re.search(r"(?im)^\s*error", done.stdout), done.stdout[-2000:]


def servo_threshold(folder, seed):
    """Threshold of decision 1 from the bench's own servo."""
    body = DECK.read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^foreach decision .*$", "foreach decision 1", body)
    run_deck(folder, header(seed) + [body])
    return read_search(read_trace(folder / "offset_1.txt"), VDD).threshold_v


def fixed_decisions(folder, seed, inputs):
    """Decisions of the comparator at fixed differential inputs, one a LATCH period."""
    body = DECK.read_text().split("\n", 1)[1]
    body = body.split(".control", 1)[0]

    # Replace the servo with a piecewise-linear input that changes in the low phase
    body = re.sub(r"(?ms)^\* Servo windows.*?^Bservo [^\n]*\n", "", body)
    body = re.sub(r"(?m)^\.ic .*$", "", body)
    points = [f"0 {inputs[0]:.9e}"]
    for index, value in enumerate(inputs[1:], 1):
        change = FIRST_EDGE_S + index * PERIOD_S - 10e-9
        points += [f"{change:.6e} {inputs[index - 1]:.9e}", f"{change + 1e-9:.6e} {value:.9e}"]
    stop = FIRST_EDGE_S + len(inputs) * PERIOD_S
    lines = header(seed) + [body, f"Vservo servo 0 pwl({' '.join(points)})",
                            ".control", "set wr_singlescale", "set wr_vecnames",
                            "set numdgt=10", f"tran 200p {stop * 1e9:.0f}n",
                            "wrdata offset_fixed.txt v(servo) v(outp) v(outn) v(latch)",
                            ".endc", ".end"]
    run_deck(folder, lines)
    trace = read_trace(folder / "offset_fixed.txt")
    decisions = []
    for index, value in enumerate(inputs):
        instant = FIRST_EDGE_S + index * PERIOD_S + WINDOW_AFTER_EDGE_S - READ_BEFORE_WINDOW_S
        rows = [i for i, time in enumerate(trace["time"]) if time >= instant]
        row = rows[0]
        assert abs(trace["v(servo)"][row] - value) < 1e-9
        difference = trace["v(outp)"][row] - trace["v(outn)"][row]
        assert abs(difference) > VDD / 2, f"decision {index + 1} unresolved"
        decisions.append(int(difference > 0))
    return decisions


def test_servo_threshold_agrees_with_fixed_inputs(tmp_path):
    # Inputs a quarter of the threshold either side of it catch a threshold
    # read twice too large or of the wrong sign.
    assert NETLIST.is_file(), f"{NETLIST} is not extracted; run signoff extract first"
    threshold, seed = 0.0, None
    for candidate in SEEDS:
        threshold = servo_threshold(tmp_path / f"servo{candidate}", candidate)
        print(f"seed {candidate}: servo threshold at decision 1 {threshold * 1e3:+.4f} mV")
        if abs(threshold) >= 1e-3:
            seed = candidate
            break
    assert seed, f"no seed of {list(SEEDS)} gives a threshold of 1 mV or more"

    margin = abs(threshold) / 4
    inputs = [threshold + sign * margin for sign in ALTERNATING]
    decisions = fixed_decisions(tmp_path / "fixed", seed, inputs)
    print(f"fixed inputs at threshold +/-{margin * 1e3:.4f} mV decide {decisions}")
    assert decisions == [int(sign > 0) for sign in ALTERNATING]
