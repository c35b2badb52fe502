"""Unit capacitor sizing tests"""

import copy
from pathlib import Path

import pytest

from kiesa import sizing
from kiesa.kit import KitError, magic_tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "sar10.toml"

# MiM values of the kit: sw_mm_cmim 4.7e-3 um, sw_cap_mim_dw 0.15 um, 2 fF/um2
MIM = {"coefficient_um": 0.0047, "edge_growth_um": 0.15, "density_fF_per_um2": 2.0}

# Hand calculations at 2.5 V, 125 C, 10 bit, 0.05 LSB rms, 4 sigma on 0.5 LSB
# kT/C: 2 x 1.380649e-23 x 398.15 x 512 / (0.05 x 2.5)^2 = 0.360255 fF,
#       side sqrt(0.360255 / 2) - 0.15 = 0.274414 um
KTC_FF, KTC_SIDE_UM = 0.360255, 0.274414
# matching: 4 x sqrt(511) x 0.0047 / 0.5 = 0.849960 um, side 0.699960 um,
#           2 x 0.849960^2 = 1.444864 fF
MATCHING_FF, MATCHING_SIDE_UM = 1.444864, 0.699960
# drawable: capm.1 = 1.0 um, 2 x 1.15^2 = 2.645 fF
DRAWABLE_FF, DRAWABLE_SIDE_UM = 2.645, 1.0
# routing: 0.2494 / 0.05 = 4.988 fF, side sqrt(2.494) - 0.15 = 1.429232 um
ROUTING_FF, ROUTING_SIDE_UM = 4.988, 1.429232

SMALL_TECH = """\
cifoutput
style test
 scalefactor 5 nanometers
end
drc
 scalefactor 1
 width *mimcap 200 "MiM cap width < %d (capm.1)"
end
"""


@pytest.fixture(scope="module")
def design():
    return sizing.read_design(DESIGN)


@pytest.fixture(scope="module")
def tech_text():
    return magic_tech().read_text(errors="replace")


def bound(unit, name):
    return next(item for item in unit.bounds if item.name == name)


def changed(design, section, key, value):
    """Return a copy of a design with one value replaced, or removed for None."""
    result = copy.deepcopy(design)
    if value is None:
        del result[section][key]
    else:
        result[section][key] = value
    return result


@pytest.mark.parametrize("name, capacitance_ff, side_um", [
    ("kT/C", KTC_FF, KTC_SIDE_UM),
    ("matching", MATCHING_FF, MATCHING_SIDE_UM),
    ("drawable", DRAWABLE_FF, DRAWABLE_SIDE_UM),
    ("routing", ROUTING_FF, ROUTING_SIDE_UM),
])
def test_bound_against_hand_calculation(design, name, capacitance_ff, side_um):
    print(f"{name} bound against {capacitance_ff} fF and {side_um} um")
    unit = sizing.size_unit_capacitor(design, MIM)
    assert bound(unit, name).capacitance_ff == pytest.approx(capacitance_ff, rel=1e-4)
    assert bound(unit, name).side_um == pytest.approx(side_um, rel=1e-4)


def test_routing_wins_in_design(design):
    print("winner of design/sar10.toml")
    unit = sizing.size_unit_capacitor(design, MIM)
    assert unit.winner.name == "routing"
    assert unit.capacitance_ff == pytest.approx(ROUTING_FF, rel=1e-4)
    assert unit.side_um == pytest.approx(ROUTING_SIDE_UM, rel=1e-4)


@pytest.mark.parametrize("section, key, value, winner", [
    ("linearity", "dnl_sigma_multiple", 8, "matching"),
    ("noise", "kt_c_lsb_rms", 0.01, "kT/C"),
    ("unit_capacitor", "routing_fraction_max", 0.5, "drawable"),
])
def test_each_bound_can_win(design, section, key, value, winner):
    print(f"{section}.{key} = {value}, so {winner} wins")
    unit = sizing.size_unit_capacitor(changed(design, section, key, value), MIM)
    assert unit.winner.name == winner
    assert unit.capacitance_ff == max(item.capacitance_ff for item in unit.bounds)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_bound_in_both_orders(first, second):
    print(f"bounds of {first} and {second} fF")
    bounds = [sizing.Bound("first", "", first, 0.0, ""),
              sizing.Bound("second", "", second, 0.0, "")]
    assert sizing.largest_bound(bounds).capacitance_ff == 2.0
    assert sizing.largest_bound(bounds[::-1]).capacitance_ff == 2.0
    with pytest.raises(ValueError):
        sizing.largest_bound([])


def test_side_below_edge_growth():
    print("capacitance below the edge growth alone")
    assert sizing.side_from_capacitance(0.04, 2.0, 0.15) == 0.0
    assert sizing.side_from_capacitance(8.0, 2.0, 0.15) == pytest.approx(1.85)


USED = [("converter", "resolution_bit"), ("converter", "vdd_min_v"),
        ("converter", "temperature_c"), ("noise", "kt_c_lsb_rms"),
        ("linearity", "dnl_limit_lsb"), ("linearity", "dnl_sigma_multiple"),
        ("unit_capacitor", "routing_fraction_max"),
        ("unit_capacitor", "route_capacitance_fF"), ("unit_capacitor", "route_side_um")]


# A temperature below 0 C is legal, so it is left out of the negative case
BAD_VALUES = [(section, key, value, message)
              for section, key in USED
              for value, message in [(None, "missing or not a number"),
                                     ("2.5", "missing or not a number"),
                                     (True, "missing or not a number"),
                                     (-1.0, "not a positive number")]
              if not (key == "temperature_c" and value == -1.0)]


@pytest.mark.parametrize("section, key, value, message", BAD_VALUES)
def test_bad_design_value(design, section, key, value, message):
    print(f"{section}.{key} set to {value!r}")
    with pytest.raises(sizing.DesignError, match=message):
        sizing.size_unit_capacitor(changed(design, section, key, value), MIM)


@pytest.mark.parametrize("celsius, kelvin", [(-40.0, 233.15), (27.0, 300.15)])
def test_temperature(design, celsius, kelvin):
    print(f"kT/C bound at {celsius} C")
    unit = sizing.size_unit_capacitor(changed(design, "converter", "temperature_c", celsius), MIM)
    assert bound(unit, "kT/C").capacitance_ff == pytest.approx(KTC_FF * kelvin / 398.15,
                                                               rel=1e-6)


def test_temperature_below_absolute_zero(design):
    print("temperature of -274 C")
    with pytest.raises(sizing.DesignError, match="absolute zero"):
        sizing.size_unit_capacitor(changed(design, "converter", "temperature_c", -274.0), MIM)


def test_bad_design_tables(design):
    print("resolution of 10.5 bit, no kit, kit nokit, no [noise] table")
    with pytest.raises(sizing.DesignError, match="whole number"):
        sizing.size_unit_capacitor(changed(design, "converter", "resolution_bit", 10.5), MIM)
    no_kit = copy.deepcopy(design)
    del no_kit["kit"]
    with pytest.raises(sizing.DesignError, match="names no kit"):
        sizing.size_unit_capacitor(no_kit, MIM)
    wrong_kit = dict(design, kit="nokit")
    with pytest.raises(KitError):
        sizing.size_unit_capacitor(wrong_kit, MIM)
    no_noise = copy.deepcopy(design)
    del no_noise["noise"]
    with pytest.raises(sizing.DesignError, match=r"no \[noise\] table"):
        sizing.size_unit_capacitor(no_noise, MIM)


@pytest.mark.parametrize("key", ["coefficient_um", "edge_growth_um", "density_fF_per_um2"])
def test_bad_mim_value(design, key):
    print(f"MiM fit without {key}, and with it as text")
    with pytest.raises(ValueError, match=key):
        sizing.size_unit_capacitor(design, {name: value for name, value in MIM.items()
                                            if name != key})
    with pytest.raises(ValueError, match=key):
        sizing.size_unit_capacitor(design, dict(MIM, **{key: "0.1"}))


@pytest.mark.parametrize("drawn, passes", [(1.43, True), (1.4325, True), (1.4275, True),
                                           (1.4326, False), (1.4274, False), (1.435, False),
                                           (1.425, False)])
def test_route_side_agreement(design, drawn, passes):
    # The wiring was extracted at 1.43 um; half a 5 nm grid step either way is the limit
    print(f"route extracted at 1.43 um, unit drawn at {drawn} um")
    if passes:
        assert sizing.check_route_side(design, drawn) == 1.43
    else:
        with pytest.raises(sizing.DesignError, match="extracted from a 1.43 um unit"):
            sizing.check_route_side(design, drawn)


@pytest.mark.parametrize("value, message", [(None, "missing or not a number"),
                                            ("1.43", "missing or not a number"),
                                            (0.0, "not a positive number")])
def test_route_side_missing_or_garbled(design, value, message):
    with pytest.raises(sizing.DesignError, match=message):
        sizing.check_route_side(changed(design, "unit_capacitor", "route_side_um", value), 1.43)


def test_drc_width_from_kit(tech_text):
    print("capm.1 and met3.1 from the Magic technology file")
    assert sizing.drc_width_um(tech_text, "capm.1") == pytest.approx(1.0)
    assert sizing.drc_width_um(tech_text, "met3.1") == pytest.approx(0.3)
    with pytest.raises(KitError, match="0 widths for capm.2a"):
        sizing.drc_width_um(tech_text, "capm.2a")


def test_drc_width_scale():
    print("width rule of a small technology file with other scale factors")
    assert sizing.drc_width_um(SMALL_TECH, "capm.1") == pytest.approx(1.0)
    with pytest.raises(KitError, match="cifoutput"):
        sizing.drc_width_um(SMALL_TECH.replace("cifoutput", "cifinput"), "capm.1")
    with pytest.raises(KitError, match="no drc section"):
        sizing.drc_width_um(SMALL_TECH.replace("drc", "plowing"), "capm.1")


def test_read_design_rejects_bad_files():
    print("missing and garbled design files")
    with pytest.raises(sizing.DesignError, match="no design file"):
        sizing.read_design(CASES / "sizing_missing.toml")
    with pytest.raises(sizing.DesignError, match="not valid TOML"):
        sizing.read_design(CASES / "sizing_garbled.toml")


def test_size_command(capsys):
    print("kiesa size on design/sar10.toml and on a design with a text budget")
    assert sizing.main([str(DESIGN), "--mim-fit", str(ROOT / "data" / "mim_fit.toml")]) == 0
    output = capsys.readouterr().out
    for name in ("kT/C", "matching", "drawable", "routing"):
        assert f"\n{name} " in output
    assert "routing wins" in output
    assert sizing.main([str(CASES / "sizing_text_budget.toml"),
                        "--mim-fit", str(ROOT / "data" / "mim_fit.toml")]) == 1
    assert "kt_c_lsb_rms" in capsys.readouterr().err
