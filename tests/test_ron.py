"""On-resistance model and sizing tests"""

import pytest

from kiesa.corners import Corner
from kiesa.ron import (area_increment, asymmetric_waffle_cell, choose_style,
                       crossover_aspect_ratio, finger_cell, finger_kprime, on_resistance,
                       required_ratio, size_finger, waffle_cell, worst_corner)

SLOW = Corner("slow", "ss", 2.5, 125)
FAST = Corner("fast", "ff", 3.6, -40)


def test_on_resistance_against_hand_calculation():
    # 1 / (80e-6 A/V2 x 40 x (2.5 V - 0.9 V)) = 195.3125 ohm
    print("Ron of W/L 40 at 2.5 V with k' 80 uA/V2 and Vt 0.9 V")
    assert on_resistance(80e-6, 0.9, 2.5, 40) == pytest.approx(195.3125, rel=1e-9)


def test_on_resistance_refuses_an_off_switch():
    with pytest.raises(ValueError, match="does not exceed"):
        on_resistance(80e-6, 2.6, 2.5, 40)


def test_worst_corner_in_both_orders():
    fit = {"slow": {"kprime": 60e-6, "vt": 1.0}, "fast": {"kprime": 120e-6, "vt": 0.7}}
    print("picking the weakest corner from two orders")
    assert worst_corner(fit, [SLOW, FAST]) is SLOW
    assert worst_corner(fit, [FAST, SLOW]) is SLOW
    # 60e-6 x 2.6 V at 3.6 V is below 120e-6 x 1.8 V at 2.5 V
    swapped = {"slow": fit["fast"], "fast": fit["slow"]}
    assert worst_corner(swapped, [SLOW, FAST]) is FAST
    assert worst_corner(swapped, [FAST, SLOW]) is FAST


def test_worst_corner_needs_a_fit_for_every_corner():
    with pytest.raises(ValueError, match="no corner fast"):
        worst_corner({"slow": {"kprime": 60e-6, "vt": 1.0}}, [SLOW, FAST])


def test_required_ratio_inverts_the_prediction():
    fit = {"slow": {"kprime": 60e-6, "vt": 1.0}}
    ratio = required_ratio(fit, SLOW, 250.0)
    assert on_resistance(60e-6, 1.0, 2.5, ratio) == pytest.approx(250.0)


def test_size_finger_picks_the_smallest_area_in_both_orders():
    # Area grows with the finger count more than with the finger width
    def area(finger, count):
        return (count * 780 + 300) * (finger + 1500) / 1e6

    print("sizing 20 um of finger width")
    best = size_finger(lambda finger: 20000, area, (2000, 10000))
    assert (best.finger_width_nm, best.finger_count) == (10000, 2)

    # Reversed preference: narrow fingers are cheap
    def narrow(finger, count):
        return finger * finger * count / 1e6

    best = size_finger(lambda finger: 20000, narrow, (2000, 10000))
    assert best.finger_width_nm == 2000
    assert best.width_um >= 20


def test_size_finger_meets_the_width():
    best = size_finger(lambda finger: 20010, lambda finger, count: finger * count / 1e6,
                       (2000, 10000))
    assert best.finger_count * best.finger_width_nm >= 20010


def test_size_finger_refuses_an_empty_range():
    with pytest.raises(ValueError, match="empty"):
        size_finger(lambda finger: 20000, lambda finger, count: 1.0, (10000, 2000))


def test_cell_ratios_of_the_reference_paper():
    finger = finger_cell(1, 3)
    assert finger.ratio == 6 and finger.area == 24
    waffle = waffle_cell(1, 3)
    assert waffle.ratio == pytest.approx(12 + 2 * 0.55871)
    assert waffle.area == 32


def test_area_increments_of_table_3():
    print("area increments from the lambda rules of Table 2")
    assert round(area_increment(waffle_cell(1, 3), finger_cell(1, 3)) * 100, 2) == -39.01
    assert round(area_increment(waffle_cell(2, 3), finger_cell(2, 3)) * 100, 2) == -29.75
    assert round(area_increment(asymmetric_waffle_cell(1, 3, 1), finger_cell(1, 3)) * 100,
                 2) == -33.85


def test_crossover_aspect_ratio():
    assert round(crossover_aspect_ratio(), 5) == 2.26608


def test_style_choice_on_both_sides_of_the_crossover():
    print("style choice below and above the crossover")
    assert choose_style(0.5, 0.28, 0.28, styles=("finger", "waffle")) == "waffle"
    assert choose_style(2.3 * 0.28, 0.28, 0.28, styles=("finger", "waffle")) == "finger"
    assert choose_style(2.2 * 0.28, 0.28, 0.28, styles=("finger", "waffle")) == "waffle"


def test_style_choice_with_no_extra_spacing():
    # With d6 = 0 the asymmetric waffle equals the waffle in area per W/L
    waffle = waffle_cell(0.5, 0.28)
    asymmetric = asymmetric_waffle_cell(0.5, 0.28, 0.0)
    assert asymmetric.ratio == pytest.approx(waffle.ratio)
    assert asymmetric.area == pytest.approx(waffle.area)
    assert choose_style(0.5, 0.28, 0.0, styles=("finger", "asymmetric_waffle")) == \
        "asymmetric_waffle"


def test_style_choice_with_unequal_areas_in_both_orders():
    order = ("finger", "waffle", "asymmetric_waffle")
    assert choose_style(0.5, 0.28, 0.28, styles=order) == "waffle"
    assert choose_style(0.5, 0.28, 0.28, styles=tuple(reversed(order))) == "waffle"
    assert choose_style(1.0, 0.28, 0.28, styles=order) == "finger"
    assert choose_style(1.0, 0.28, 0.28, styles=tuple(reversed(order))) == "finger"


def test_finger_kprime_follows_the_width_check():
    values = {"kprime": 60e-6, "widths": [2.0, 5.0, 10.0], "changes": [-4.0, 0.0, 2.0]}
    print("k' of a 3.5 um finger, halfway between 2 and 5 um")
    assert finger_kprime(values, 3.5) == pytest.approx(60e-6 * 0.98)
    assert finger_kprime(values, 10.0) == pytest.approx(60e-6 * 1.02)
    assert finger_kprime(values) == 60e-6


def test_finger_kprime_refuses_an_unfitted_width():
    values = {"kprime": 60e-6, "widths": [2.0, 5.0], "changes": [-4.0, 0.0]}
    with pytest.raises(ValueError, match="outside"):
        finger_kprime(values, 5.01)


def test_size_finger_with_a_width_dependent_need():
    # Narrow fingers need more total width
    def need(finger):
        return 20000 * (1.2 if finger < 5000 else 1.0)

    best = size_finger(need, lambda finger, count: count * 1.0, (2000, 10000), step_nm=1000)
    assert best.finger_count * best.finger_width_nm >= need(best.finger_width_nm)
    assert best.finger_count == 2


def test_legal_styles_follow_the_bend_rule():
    from kiesa.ron import legal_styles

    print("styles with and without bends allowed in a gate")
    assert legal_styles({"gate_bends": 0}) == ("finger",)
    assert legal_styles({"gate_bends": 1}) == ("finger", "waffle", "asymmetric_waffle")
