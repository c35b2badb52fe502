"""Weights deck tests"""

import re

import pytest

from kiesa.weights import GROUP_PINS, WEIGHT_START_NS, WEIGHT_STEP_NS, step_order, weights_deck


@pytest.mark.parametrize("first, order", [("p", {"dp8": 0, "dp0": 8, "dn8": 9, "dn0": 17}),
                                          ("n", {"dn8": 0, "dn0": 8, "dp8": 9, "dp0": 17})])
def test_step_order_puts_one_side_first(first, order):
    steps = step_order(first)
    assert sorted(steps.values()) == list(range(18))
    for pin, index in order.items():
        assert steps[pin] == index


def test_deck_steps_every_bottom_plate_once_at_its_time():
    deck = weights_deck("header.spice", "netlist.spice", 2.5, "n", "weights_n")
    print(deck.splitlines()[0])
    steps = step_order("n")
    for pin in GROUP_PINS:
        bottom = "b" + pin[1:]
        line = next(line for line in deck.splitlines() if line.startswith(f"V{bottom} "))
        start = float(re.search(r"pwl\(0 0 (\S+)n 0", line).group(1))
        assert start == WEIGHT_START_NS + steps[pin] * WEIGHT_STEP_NS
        assert f"E{pin} {pin} 0 xdut.{bottom} 0 1" in deck
    assert "wrdata weights_n.txt v(topp) v(topn) v(dp8)" in deck
