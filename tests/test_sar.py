"""Behavioural SAR loop and linearity tests"""

from fractions import Fraction
from pathlib import Path

import numpy
import pytest

from kiesa.analysis.ron import misses, spec_limits
from kiesa.analysis.sar import (CODES, DECISIONS, Linearity, check_offsets, check_weights,
                                convert, linearity, transition_levels)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
VDD = 2.5

# Units of groups 8 down to 0
BINARY = [2 ** group for group in range(8, -1, -1)]


def side(units, dummy=1):
    """Weights of a side with these group units and one dummy unit."""
    return [unit / (sum(units) + dummy) for unit in units]


def ideal_levels(widths):
    """Transition levels of codes with these widths (1022 of them), from 0."""
    return numpy.concatenate([[0.0], numpy.cumsum(widths)])


def test_ideal_weights_give_ideal_levels():
    print("ideal array: levels every VDD/512, no DNL or INL")
    levels = transition_levels(side(BINARY), side(BINARY), VDD)
    expected = (numpy.arange(1, CODES) - 512) / 512 * VDD
    assert levels == pytest.approx(expected, abs=1e-12)
    result = linearity(levels)
    assert result.lsb == pytest.approx(VDD / 512)
    assert max(abs(result.dnl_max_lsb), abs(result.dnl_min_lsb)) < 1e-9
    assert max(abs(result.inl_max_lsb), abs(result.inl_min_lsb)) < 1e-9
    assert result.dnl_pass == 1 and result.missing_codes == ()


def test_levels_agree_with_the_loop_at_every_code():
    print("every level of a mismatched array against the loop just below and above it")
    random = numpy.random.default_rng(7)
    weights = []
    for _ in "PN":
        drawn = numpy.array(BINARY) * (1 + 0.004 * random.standard_normal(9))
        weights.append(drawn / 512)
    weights_p, weights_n = weights
    offsets = 1e-3 * random.standard_normal(DECISIONS)
    levels = transition_levels(weights_p, weights_n, VDD, offsets)
    step = 1e-9 * VDD / 512
    for code, level in enumerate(levels, 1):
        assert convert(level - step, weights_p, weights_n, VDD, offsets) == code - 1
        assert convert(level + step, weights_p, weights_n, VDD, offsets) == code


def test_offset_of_the_first_decision_moves_the_major_carry():
    print("a 1 mV offset at decision 1 moves level 512 alone")
    offsets = numpy.zeros(DECISIONS)
    offsets[0] = 1e-3
    levels = transition_levels(side(BINARY), side(BINARY), VDD, offsets)
    assert levels[511] == pytest.approx(1e-3)
    assert levels[510] == pytest.approx(-VDD / 512)
    assert convert(0.5e-3, side(BINARY), side(BINARY), VDD, offsets) == 511


def carry_dnl_by_hand(units_p, units_n):
    """DNL of codes 511 and 512 from group units, as exact fractions.

    Code 511 reaches from sum(N groups 7 to 0) - P group 8 up to 0, code 512
    from 0 up to N group 8 - sum(P groups 7 to 0). Level 1 is -sum(P) and
    level 1023 is sum(N), all times VDD, and the LSB is their span over 1022.
    """
    total_p, total_n = sum(units_p) + 1, sum(units_n) + 1
    p = [Fraction(unit, total_p) for unit in units_p]
    n = [Fraction(unit, total_n) for unit in units_n]
    lsb = (sum(p) + sum(n)) / 1022
    return (p[0] - sum(n[1:])) / lsb - 1, (n[0] - sum(p[1:])) / lsb - 1


def test_major_carry_against_hand_calculation():
    units_p = [256.4, 128, 64, 32, 16, 8, 4, 2, 1]
    units_n = [255.8, 128, 64, 32, 16, 8, 4, 2, 1]
    print(f"carry DNL with MSB groups of {units_p[0]} and {units_n[0]} units")
    result = linearity(transition_levels(side(units_p), side(units_n), VDD))
    hand_511, hand_512 = carry_dnl_by_hand([Fraction(str(unit)) for unit in units_p],
                                           [Fraction(str(unit)) for unit in units_n])
    assert result.dnl[510] == pytest.approx(float(hand_511), abs=1e-9)
    assert result.dnl[511] == pytest.approx(float(hand_512), abs=1e-9)


def test_one_unit_short_msb_group_by_hand_and_by_loop():
    units_p = [255] + BINARY[1:]
    print("P group 8 of 255 units, all else ideal")
    hand_511, hand_512 = carry_dnl_by_hand(units_p, BINARY)

    # Exact fractions of the hand calculation
    assert hand_511 == Fraction(260610, 522241) - 1
    assert hand_512 == Fraction(261632, 522241) - 1
    assert round(float(hand_511), 2) == round(float(hand_512), 2) == -0.50

    # Loop
    result = linearity(transition_levels(side(units_p), side(BINARY), VDD))
    assert result.dnl[510] == pytest.approx(float(hand_511), abs=1e-9)
    assert result.dnl[511] == pytest.approx(float(hand_512), abs=1e-9)
    assert result.dnl_min_lsb == pytest.approx(float(hand_511), abs=1e-9)
    assert result.missing_codes == ()

    # Code 511 lies 0.001 LSB past the limit
    print(f"DNL {float(hand_511):.5f} at code 511 and {float(hand_512):.5f} at code 512")
    assert result.dnl_pass == 0


def carry_error_units(dnl):
    """Units to add to both MSB groups for this DNL at codes 511 and 512.

    With e units more in each group 8, the carry codes are (1 + e) units wide
    on sides of 512 + e units, and the LSB is (511 + e) / 511 units, so the
    DNL is 510 e / (511 + e).
    """
    return 511 * dnl / (510 - dnl)


@pytest.mark.parametrize("dnl, passes", [(0.49, 1), (0.51, 0), (-0.49, 1), (-0.51, 0)])
def test_carry_just_inside_and_just_past_the_dnl_limit(dnl, passes):
    error = carry_error_units(dnl)
    print(f"MSB groups off by {error:+.4f} units for DNL {dnl:+.2f} at the carry")
    units = [256 + error] + BINARY[1:]
    result = linearity(transition_levels(side(units), side(units), VDD))
    assert result.dnl[511] == pytest.approx(dnl, abs=1e-9)
    assert result.dnl_pass == passes
    figure = "linearity.dnl_max_lsb" if dnl > 0 else "linearity.dnl_min_lsb"
    value = result.dnl_max_lsb if dnl > 0 else result.dnl_min_lsb
    assert value == pytest.approx(dnl, abs=1e-9)
    assert misses(value, spec_limits(LIMITS, figure)) == (not passes)


@pytest.mark.parametrize("dnl, passes", [(0.499, 1), (0.501, 0), (-0.499, 1), (-0.501, 0)])
def test_one_code_just_inside_and_just_past_the_dnl_limit(dnl, passes):
    print(f"code 300 with DNL {dnl:+.3f}, its difference spread over codes 600 to 699")
    widths = numpy.ones(CODES - 2)
    widths[299] += dnl
    widths[599:699] -= dnl / 100
    result = linearity(ideal_levels(widths))
    assert result.dnl[299] == pytest.approx(dnl, abs=1e-12)
    assert result.dnl_pass == passes
    limits = {"dnl_max_lsb": spec_limits(LIMITS, "linearity.dnl_max_lsb"),
              "dnl_min_lsb": spec_limits(LIMITS, "linearity.dnl_min_lsb")}
    figures = result.figures()
    assert any(misses(figures[name], limits[name]) for name in limits) == (not passes)


@pytest.mark.parametrize("inl, missed",
                         [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_bow_just_inside_and_just_past_the_inl_limit(inl, missed):
    print(f"codes 1 to 400 wide and 401 to 800 narrow, INL {inl:+.2f} at level 401")
    widths = numpy.ones(CODES - 2)
    widths[:400] += inl / 400
    widths[400:800] -= inl / 400
    result = linearity(ideal_levels(widths))
    figure = "inl_max_lsb" if inl > 0 else "inl_min_lsb"
    value = result.figures()[figure]
    assert value == pytest.approx(inl, abs=1e-9)
    assert result.inl[400] == pytest.approx(inl, abs=1e-9)
    assert misses(value, spec_limits(LIMITS, f"linearity.{figure}")) == missed
    assert result.dnl_pass == 1


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_largest_and_smallest_in_both_orders(first, second):
    print(f"DNL {first} at code 100 and {second} at code 900, and their negatives at 300 and 700")
    widths = numpy.ones(CODES - 2)
    widths[[99, 899]] += [first, second]
    widths[[299, 699]] -= [first, second]
    result = linearity(ideal_levels(widths))
    assert result.dnl_max_lsb == pytest.approx(0.3)
    assert result.dnl_min_lsb == pytest.approx(-0.3)

    # INL climbs at code 100, falls at 300 and 700, and climbs back at 900
    assert result.inl_max_lsb == pytest.approx(first)
    assert result.inl_min_lsb == pytest.approx(-second)


@pytest.mark.parametrize("first, second", [(1.3, 0.8), (0.8, 1.3)])
def test_inl_largest_and_smallest_in_both_orders(first, second):
    print(f"INL bows of {first} and {second}, then of -{first} and -{second}")
    widths = numpy.ones(CODES - 2)
    for start, bow in ((0, first), (200, second)):
        widths[start:start + 50] += bow / 50
        widths[start + 50:start + 100] -= bow / 50
    for start, bow in ((500, first), (700, second)):
        widths[start:start + 50] -= bow / 50
        widths[start + 50:start + 100] += bow / 50
    result = linearity(ideal_levels(widths))
    assert result.inl_max_lsb == pytest.approx(1.3, abs=1e-9)
    assert result.inl_min_lsb == pytest.approx(-1.3, abs=1e-9)


def test_missing_code_is_dnl_minus_one():
    print("code 400 missing: levels 400 and 401 equal")
    widths = numpy.ones(CODES - 2)
    widths[399] = 0.0
    widths[599] += 1.0
    result = linearity(ideal_levels(widths))
    assert result.dnl[399] == -1.0
    assert result.missing_codes == (400,)
    assert result.dnl_min_lsb == -1.0
    assert result.dnl_pass == 0


def test_small_msb_groups_miss_codes_at_the_carry():
    units = [250] + BINARY[1:]
    print("both MSB groups of 250 units")
    result = linearity(transition_levels(side(units), side(units), VDD))
    assert {511, 512} <= set(result.missing_codes)
    assert all(result.dnl[code - 1] == -1.0 for code in result.missing_codes)
    assert result.dnl_min_lsb == -1.0
    assert result.dnl_pass == 0


def test_weights_that_no_array_has_fail():
    with pytest.raises(ValueError, match="not 9"):
        check_weights([0.5] * 8, "P")
    with pytest.raises(ValueError, match="not positive"):
        check_weights([0.5, 0.25, 0.125, 0.0625, 0, 0.01, 0.01, 0.01, 0.01], "P")
    with pytest.raises(ValueError, match="not positive"):
        check_weights([0.5, 0.25, 0.125, 0.0625, float("nan"), 0.01, 0.01, 0.01, 0.01], "N")
    with pytest.raises(ValueError, match="add up to"):
        check_weights([0.6, 0.25, 0.125, 0.0625, 0.03, 0.01, 0.01, 0.01, 0.01], "N")


def test_offsets_need_one_a_decision():
    assert check_offsets(None) == pytest.approx(numpy.zeros(DECISIONS))
    with pytest.raises(ValueError, match="one a decision"):
        check_offsets([1e-3] * 9)
    with pytest.raises(ValueError, match="one a decision"):
        check_offsets([1e-3] * 9 + [float("inf")])


def test_garbled_transition_levels_fail():
    with pytest.raises(ValueError, match="1023 finite"):
        linearity(numpy.arange(1022.0))
    with pytest.raises(ValueError, match="1023 finite"):
        linearity(numpy.concatenate([numpy.arange(1022.0), [numpy.nan]]))
    with pytest.raises(ValueError, match="fall"):
        linearity(numpy.concatenate([numpy.arange(1022.0), [10.0]]))
    with pytest.raises(ValueError, match="no input range"):
        linearity(numpy.zeros(CODES - 1))


@pytest.mark.parametrize("dnl, widest, narrowest", [([0.2, -0.1, 0.0], 1, 2),
                                                    ([-0.1, 0.2, 0.0], 2, 1)])
def test_report_names_the_widest_and_narrowest_code_in_both_orders(dnl, widest, narrowest):
    result = Linearity(numpy.zeros(4), 4.8e-3, numpy.array(dnl),
                       numpy.array([0.0, 0.1, -0.1, 0.0]), (7,))
    lines = result.report()
    print("\n".join(lines))
    assert lines[0] == (f"* LSB 4.8000 mV, widest code {widest}, narrowest code {narrowest}, "
                        "missing codes: 7")
    assert "dnl_max_lsb = 0.200000" in lines
    assert "dnl_min_lsb = -0.100000" in lines
    assert "dnl_pass = 0" in lines
