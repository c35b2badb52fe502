"""Carry bench analysis tests"""

import numpy
import pytest

from kiesa.analysis.carry import (COLUMNS, TRANSITIONS, CarryResult, Conversion, carry_levels,
                                  conversions, deciding_decision, read_conversions)
from kiesa.analysis.sar import transition_levels

VDD = 2.5
IDEAL = tuple(2.0 ** group / 512 for group in range(8, -1, -1))


@pytest.mark.parametrize("transition, decision", [
    (512, 0), (256, 1), (768, 1), (255, 9), (257, 9), (511, 9), (513, 9), (767, 9),
    (769, 9), (1, 9), (2, 8), (1023, 9), (128, 2)])
def test_deciding_decision(transition, decision):
    assert deciding_decision(transition) == decision


@pytest.mark.parametrize("transition", [0, 1024, -3])
def test_transition_out_of_range_fails(transition):
    with pytest.raises(ValueError, match="is not one of"):
        deciding_decision(transition)


def loop():
    levels = transition_levels(IDEAL, IDEAL, VDD)
    return levels, VDD / 512


def at_levels(levels, shift_lsb=0.0, lsb=VDD / 512):
    """Conversions whose deciding residue lies shift_lsb above the level."""
    found = []
    for transition in TRANSITIONS:
        residues = [0.01] * 10
        residues[deciding_decision(transition)] = shift_lsb * lsb
        found.append(Conversion(transition, tuple(residues)))
    return found


def test_levels_equal_the_loop_when_the_residue_is_zero():
    levels, lsb = loop()
    inputs = [float(levels[t - 1]) for t in TRANSITIONS]
    result = carry_levels(TRANSITIONS, inputs, at_levels(levels), levels, lsb)
    assert max(abs(d) for d in result.differences_lsb) < 1e-9
    figures = result.figures()
    print(figures)
    assert figures["carry_difference_lsb"] < 1e-9
    assert figures["carry_dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_residue_above_zero_moves_the_level_down():
    # A top plate 0.3 LSB high at the deciding decision means the converter
    # reaches the transition 0.3 LSB lower in input
    levels, lsb = loop()
    inputs = [float(levels[t - 1]) for t in TRANSITIONS]
    result = carry_levels(TRANSITIONS, inputs, at_levels(levels, 0.3), levels, lsb)
    assert result.differences_lsb == pytest.approx([-0.3] * len(TRANSITIONS))
    assert result.figures()["carry_offset_lsb"] == pytest.approx(-0.3)


def test_code_of_another_branch_locates_nothing():
    levels, lsb = loop()
    inputs = [float(levels[t - 1]) for t in TRANSITIONS]
    converted = at_levels(levels)
    converted[3] = Conversion(514, converted[3].residues)
    result = carry_levels(TRANSITIONS, inputs, converted, levels, lsb)
    assert 511 not in result.transitions and len(result.transitions) == 8
    figures = result.figures()
    assert figures["carry_unlocated"] == 1
    # Code 511 has lost its upper transition and code 510 is not measured
    assert 511 not in result.widths() and 510 not in result.widths()


def test_unequal_counts_fail():
    levels, lsb = loop()
    with pytest.raises(ValueError, match="do not match"):
        carry_levels(TRANSITIONS, [0.0] * 8, at_levels(levels), levels, lsb)


@pytest.mark.parametrize("order", [1, -1])
def test_widths_pick_the_greatest_and_least(order):
    lsb = 1e-3
    transitions = (255, 256, 257, 511, 512, 513)
    widths = [1.3, 0.8][::order]
    transistor = [0.0, widths[0] * lsb, (widths[0] + 1.0) * lsb,
                  0.5, 0.5 + widths[1] * lsb, 0.5 + (widths[1] + 1.0) * lsb]
    result = CarryResult(transitions, tuple(transistor), tuple(transistor), lsb)
    figures = result.figures()
    assert figures["carry_dnl_max_lsb"] == pytest.approx(0.3)
    assert figures["carry_dnl_min_lsb"] == pytest.approx(-0.2)
    assert result.widths()[256] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    lsb = 1e-3
    transitions = (255, 256)
    shifts = [0.05, -0.12][::order]
    loop_levels = (0.0, lsb)
    transistor = tuple(level + shift * lsb for level, shift in zip(loop_levels, shifts))
    result = CarryResult(transitions, transistor, loop_levels, lsb)
    assert result.figures()["carry_difference_lsb"] == pytest.approx(0.12)


def test_no_code_width_fails():
    result = CarryResult((255, 511), (0.0, 0.5), (0.0, 0.5), 1e-3)
    with pytest.raises(ValueError, match="no code"):
        result.figures()


# The conversion record

def record(codes, step=1e-9):
    """A record of conversions of 1 us each: ten LATCH pulses, VALID with the code and
    the clearing pulse."""
    time = numpy.arange(0, len(codes) * 1e-6 + step, step)
    latch = numpy.zeros_like(time)
    valid = numpy.zeros_like(time)
    difference = numpy.zeros_like(time)
    bits = {bit: numpy.zeros_like(time) for bit in range(10)}
    for index, code in enumerate(codes):
        start = index * 1e-6
        for decision in range(10):
            rise = start + 200e-9 + decision * 62.5e-9
            latch[(time >= rise) & (time < rise + 31e-9)] = VDD
            difference[(time >= rise - 30e-9) & (time < rise + 31e-9)] = decision * 1e-3
        latch[(time >= start + 940e-9) & (time < start + 970e-9)] = VDD
        window = (time >= start + 850e-9) & (time < start + 900e-9)
        valid[window] = VDD
        for bit in range(10):
            if code >> bit & 1:
                bits[bit][(time >= start + 840e-9) & (time < start + 990e-9)] = VDD
    columns = {"time": time, "v(topp)": difference / 2, "v(topn)": -difference / 2,
               "v(latch)": latch, "v(valid)": valid}
    columns.update({f"v(c{bit})": bits[bit] for bit in range(10)})
    return columns


def test_conversions_of_a_record():
    found = conversions(record([255, 512]), VDD, 2)
    assert [c.code for c in found] == [255, 512]
    assert found[1].residues == pytest.approx(tuple(d * 1e-3 for d in range(10)), abs=1e-12)


def test_record_of_the_wrong_count_fails():
    with pytest.raises(ValueError, match="LATCH rises 22 times"):
        conversions(record([255, 512]), VDD, 3)


def test_record_without_the_clearing_pulse_fails():
    columns = record([255, 512])
    columns["v(latch)"][(columns["time"] >= 1.94e-6) & (columns["time"] < 1.97e-6)] = 0.0
    columns["v(latch)"][(columns["time"] >= 0.94e-6) & (columns["time"] < 0.97e-6)] = 0.0
    with pytest.raises(ValueError, match="LATCH rises 20 times"):
        conversions(columns, VDD, 2)


def test_read_conversions(tmp_path):
    columns = record([700])
    path = tmp_path / "conversions.txt"
    rows = numpy.column_stack([columns[name] for name in COLUMNS])
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row)
                                                     for row in rows) + "\n")
    assert [c.code for c in conversions(read_conversions(path), VDD, 1)] == [700]


@pytest.mark.parametrize("text, message", [
    ("time v(topp)\n0 1\n1 2\n", "does not start"),
    (" ".join(COLUMNS) + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n"
     + " ".join(["x"] * len(COLUMNS)) + "\n", "finite numbers"),
    (" ".join(COLUMNS) + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n", "holds 1 time"),
    (" ".join(COLUMNS) + "\n" + " ".join(["1"] * len(COLUMNS)) + "\n"
     + " ".join(["0"] * len(COLUMNS)) + "\n", "does not rise"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "conversions.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_conversions(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no conversion record"):
        read_conversions(tmp_path / "none.txt")


# Weights from single steps

def single_step_plates(weights_p, weights_n, starts, width, step=0.05e-9):
    """Plate voltages of one step a bottom plate, ideal top plates at VDD/2."""
    from kiesa.analysis.sar import BOTTOMS
    time = numpy.arange(0, starts[-1] + 2 * width, step)
    plates = {"time": time, "v(topp)": numpy.full_like(time, VDD / 2),
              "v(topn)": numpy.full_like(time, VDD / 2)}
    for index, name in enumerate(BOTTOMS):
        up = (time >= starts[index]) & (time < starts[index] + width)
        plates[name] = numpy.where(up, VDD, 0.0)
        group = index % 9
        side = name[3]
        weight = (weights_p if side == "p" else weights_n)[group]
        plates[f"v(top{side})"] = plates[f"v(top{side})"] + numpy.where(up, VDD * weight, 0.0)
    return plates


def test_single_step_weights_of_known_plates():
    from kiesa.analysis.carry import single_step_weights
    starts = [300e-9 + index * 5e-9 for index in range(18)]
    weights_n = tuple(w * 0.999 for w in IDEAL)
    plates = single_step_plates(IDEAL, weights_n, starts, 2.5e-9)
    weights = single_step_weights(plates, VDD, starts, 2.5e-9)
    assert weights.p == pytest.approx(IDEAL, rel=1e-9)
    assert weights.n == pytest.approx(weights_n, rel=1e-9)


def test_single_step_with_another_plate_up_fails():
    from kiesa.analysis.carry import single_step_weights
    starts = [300e-9 + index * 5e-9 for index in range(18)]
    plates = single_step_plates(IDEAL, IDEAL, starts, 2.5e-9)
    plates["v(dp3)"] = plates["v(dp3)"] + VDD * (plates["time"] > 0)
    with pytest.raises(ValueError, match="is not at"):
        single_step_weights(plates, VDD, starts, 2.5e-9)


def test_single_step_outside_the_record_fails():
    from kiesa.analysis.carry import single_step_weights
    starts = [300e-9 + index * 5e-9 for index in range(18)]
    plates = single_step_plates(IDEAL, IDEAL, starts, 2.5e-9)
    late = starts[:-1] + [1e-6]
    with pytest.raises(ValueError, match="outside the record"):
        single_step_weights(plates, VDD, late, 2.5e-9)


# Path of a transition and the corrected input

def test_loop_residue_follows_the_code():
    from kiesa.analysis.carry import loop_residue
    lsb = VDD / 512
    # Code 255 takes 0 at decisions 1 and 2, so the P side's groups 8 and 7 rise
    residue = loop_residue(-1.0, 255, 2, IDEAL, IDEAL, VDD)
    assert residue == pytest.approx(-1.0 + VDD * (256 + 128) / 512)
    # Code 768 takes 1 at decisions 1 and 2, so the N side's groups rise
    assert loop_residue(1.0, 768, 2, IDEAL, IDEAL, VDD) == \
        pytest.approx(1.0 - VDD * (256 + 128) / 512)
    assert loop_residue(0.3, 512, 0, IDEAL, IDEAL, VDD) == 0.3
    assert lsb > 0


@pytest.mark.parametrize("transition, code, decision", [
    (255, 254, None), (255, 255, None), (255, 252, 8), (513, 511, 0), (513, 512, None),
    (768, 767, None), (768, 800, None), (768, 600, None), (768, 400, 0)])
def test_divergence(transition, code, decision):
    from kiesa.analysis.carry import divergence
    assert divergence(transition, code) == decision


def test_corrected_input_removes_the_error_at_the_divergence():
    from kiesa.analysis.carry import against_input, corrected_input, loop_residue
    lsb = VDD / 512
    # The conversion near transition 257 saw its top plate 1.5 LSB lower than
    # the loop at decision 2, below zero, and left the path there to code 255
    level = float(transition_levels(IDEAL, IDEAL, VDD)[256]) + 0.25 * lsb
    loop = loop_residue(level, 257, 1, IDEAL, IDEAL, VDD)
    residues = [0.0] * 10
    residues[1] = loop - 1.5 * lsb
    assert residues[1] < 0
    conversion = Conversion(255, tuple(residues))
    assert not against_input(257, conversion)
    corrected = corrected_input(257, level, conversion, IDEAL, IDEAL, VDD, 0.25 * lsb)
    assert (corrected - level) / lsb == pytest.approx(1.5)
    on_path = Conversion(257, tuple(residues))
    assert corrected_input(257, level, on_path, IDEAL, IDEAL, VDD, 0.25 * lsb) == level


@pytest.mark.parametrize("residue_lsb, moved_lsb", [(0.6, 0.85), (0.1, 0.35)])
def test_decision_against_its_input_moves_across(residue_lsb, moved_lsb):
    from kiesa.analysis.carry import against_input, corrected_input
    lsb = VDD / 512
    # Near transition 513 decision 1 took 0 on a positive residue, to code 511
    residues = [0.0] * 10
    residues[0] = residue_lsb * lsb
    conversion = Conversion(511, tuple(residues))
    assert against_input(513, conversion)
    corrected = corrected_input(513, 0.0, conversion, IDEAL, IDEAL, VDD, 0.25 * lsb)
    assert corrected / lsb == pytest.approx(moved_lsb)


def test_decision_with_its_input_is_not_against_it():
    from kiesa.analysis.carry import against_input
    residues = [0.0] * 10
    residues[0] = -0.6 * VDD / 512
    assert not against_input(513, Conversion(511, tuple(residues)))
    assert not against_input(513, Conversion(513, tuple(residues)))


def test_mean_weights_of_two_orders():
    from kiesa.analysis.carry import mean_weights
    from kiesa.analysis.sar import Weights
    first = Weights(tuple([0.5] * 9), tuple([0.4] * 9), tuple([0.0] * 9), tuple([0.0] * 9))
    second = Weights(tuple([0.4] * 9), tuple([0.5] * 9), tuple([0.0] * 9), tuple([0.0] * 9))
    for runs in ([first, second], [second, first]):
        mean = mean_weights(runs)
        assert mean.p == pytest.approx([0.45] * 9) and mean.n == pytest.approx([0.45] * 9)
    with pytest.raises(ValueError, match="no weights"):
        mean_weights([])
