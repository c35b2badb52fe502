"""On-resistance model and sizing tests"""

import pytest

from kiesa.corners import Corner
from kiesa.ron import (area_increment, asymmetric_waffle_cell, choose_style,
                       crossover_aspect_ratio, finger_cell, finger_kprime, on_resistance,
                       required_ratio, size_finger, waffle_cell, worst_corner)

SLOW = Corner("slow", "ss", 2.5, 125)
FAST = Corner("fast", "ff", 3.6, -40)


def width_need(need):
    """Ron against a goal of 1, met once the total width reaches the need."""
    if not callable(need):
        width = need
        need = lambda finger: width
    return lambda finger, count: need(finger) / (finger * count)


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
    best = size_finger(width_need(20000), 1.0, area, (2000, 10000))
    assert (best.finger_width_nm, best.finger_count) == (10000, 2)

    # Reversed preference: narrow fingers are cheap
    def narrow(finger, count):
        return finger * finger * count / 1e6

    best = size_finger(width_need(20000), 1.0, narrow, (2000, 10000))
    assert best.finger_width_nm == 2000
    assert best.width_um >= 20


def test_size_finger_meets_the_width():
    best = size_finger(width_need(20010), 1.0, lambda finger, count: finger * count / 1e6,
                       (2000, 10000))
    assert best.finger_count * best.finger_width_nm >= 20010


def test_size_finger_refuses_an_empty_range():
    with pytest.raises(ValueError, match="empty"):
        size_finger(width_need(20000), 1.0, lambda finger, count: 1.0, (10000, 2000))


def test_size_finger_counts_the_contacts():
    # 40 um of channel gives 100 ohm, and each finger's contacts add 24 ohm
    # in parallel: 4 fingers of 10 um give 100 + 6 = 106 ohm, 5 give 80 + 4.8
    def ron(finger, count):
        return 100 * 40000 / (finger * count) + 24 / count

    print("sizing 10 um fingers for 100 ohm with and without contacts")
    area = lambda finger, count: count * 1.0
    assert size_finger(lambda f, n: 100 * 40000 / (f * n), 100.0, area,
                       (10000, 10000)).finger_count == 4
    assert size_finger(ron, 100.0, area, (10000, 10000)).finger_count == 5
    assert size_finger(ron, 84.8, area, (10000, 10000)).finger_count == 5
    assert size_finger(ron, 84.7, area, (10000, 10000)).finger_count == 6


def test_size_finger_refuses_an_unreachable_goal():
    with pytest.raises(ValueError, match="do not reach"):
        size_finger(lambda finger, count: 50 + 100 / count, 49.0, lambda f, n: 1.0,
                    (2000, 2000), count_max=20)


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

    best = size_finger(width_need(need), 1.0, lambda finger, count: count * 1.0,
                       (2000, 10000), step_nm=1000)
    assert best.finger_count * best.finger_width_nm >= need(best.finger_width_nm)
    assert best.finger_count == 2


def test_legal_styles_follow_the_bend_rule():
    from kiesa.ron import legal_styles

    print("styles with and without bends allowed in a gate")
    assert legal_styles({"gate_bends": 0}) == ("finger", "cut_waffle")
    assert legal_styles({"gate_bends": 1}) == ("finger", "waffle", "asymmetric_waffle",
                                               "cut_waffle")


# Cut waffle cell

def test_cut_waffle_cell_by_hand():
    # d1 0.5 um, d5 0.57 um, cut 0.075 um: 4 x 0.42 / 0.5 = 3.36 on 2 x 1.07^2 = 2.2898 um2
    from kiesa.ron import cut_waffle_cell

    print("cut waffle cell at the kit's smallest opening")
    cell = cut_waffle_cell(0.5, 0.57, 0.075)
    assert cell.style == "cut_waffle"
    assert cell.ratio == pytest.approx(3.36)
    assert cell.area == pytest.approx(2.2898)

    # 0.39 um2 a square for the finger cell at d5 0.28 um: +74.74 %
    increment = area_increment(cell, finger_cell(0.5, 0.28))
    print(f"  increment against the finger cell {increment * 100:.2f} %")
    assert round(increment * 100, 2) == 74.74


def test_cut_waffle_cell_with_no_cut_is_the_waffle_less_its_crossings():
    from kiesa.ron import cut_waffle_cell

    assert cut_waffle_cell(0.5, 0.28, 0.0).ratio == pytest.approx(waffle_cell(0.5, 0.28, 0.0).ratio)


def test_cut_waffle_cell_at_and_just_past_half_the_opening():
    from kiesa.ron import cut_waffle_cell

    print("cut just inside and at half the opening")
    assert cut_waffle_cell(0.5, 0.57, 0.284).ratio == pytest.approx(4 * 0.002 / 0.5)
    for cut in (0.285, -0.001):
        with pytest.raises(ValueError, match="leaves no arm"):
            cut_waffle_cell(0.5, 0.57, cut)
    with pytest.raises(ValueError, match="needs its opening"):
        cut_waffle_cell(0.5, None, 0.075)


def test_style_choice_weighs_the_cut_waffle_in_both_orders():
    # A cut of 0.075 um costs the cut waffle 74.74 % against the finger. With
    # no cut the cell beats the finger once d1 < d5: at d1 0.2 um and d5 0.57 um
    # it needs 0.1040 um2 a square against the finger's 0.1540 um2
    print("finger against cut waffle, both orders")
    for order in (("finger", "cut_waffle"), ("cut_waffle", "finger")):
        assert choose_style(0.5, 0.28, 0.0, styles=order, cut_d5=0.57, cut=0.075) == "finger"
        assert choose_style(0.2, 0.57, 0.0, styles=order, cut_d5=0.57, cut=0.0) == "cut_waffle"
    with pytest.raises(ValueError, match="needs its opening"):
        choose_style(0.5, 0.28, 0.0, styles=("finger", "cut_waffle"))


def test_style_table_lists_the_cut_waffle():
    from kiesa.ron import style_table

    rows, chosen = style_table(0.5, 0.28, 0.0, cut_d5=0.57, cut=0.075)
    styles = [row[0] for row in rows]
    print(f"styles {styles}, chosen {chosen}")
    assert styles == ["finger", "waffle", "asymmetric_waffle", "cut_waffle"]
    assert round(rows[-1][3] * 100, 2) == 74.74
    assert chosen == "waffle"
