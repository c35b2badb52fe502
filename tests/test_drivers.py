"""Group driver tests"""

import copy
from pathlib import Path

import numpy
import pytest

from kiesa.drivers import (GROUPS, build_drivers, device_ron, driver_schematic, group_load,
                           size_drivers, smallest_width)
from kiesa.fit import read_fit
from kiesa.layout.driver import driver_tcl
from kiesa.sim import library_line, read_raw, run_deck
from kiesa.sizing import DesignError, read_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = read_design(ROOT / "design" / "sar10.toml")
FIT = read_fit(ROOT / "data" / "device_fit.toml")


@pytest.fixture(scope="module")
def drivers():
    print("sizing the group drivers", flush=True)
    return size_drivers(DESIGN, FIT)


def test_every_driver_meets_its_time_constants(drivers):
    assert len(drivers) == GROUPS
    for driver in drivers:
        assert driver.rise_ns <= 3.5 and driver.fall_ns <= 22.5


def test_drivers_are_no_larger_than_needed(drivers):
    # One grid step narrower misses the bound, unless the device is already the smallest
    for driver in drivers:
        load = driver.load_fF * 1e-15
        for device, width, bound in (("pfet", driver.pfet_w, 3.5e-9),
                                     ("nfet", driver.nfet_w, 22.5e-9)):
            if width > 0.42:
                assert device_ron(FIT, device, round(width - 0.005, 3), 2.5) * load > bound


def test_larger_groups_get_wider_pull_ups(drivers):
    widths = [driver.pfet_w for driver in drivers]
    assert widths == sorted(widths)
    assert widths[0] == 0.42 and widths[-1] > 3


def test_msb_load_by_hand():
    # 256 units of 2.23 fF/um2 (1.43 + 0.245 um)^2 in series with the other 3.42 pF of the
    # side, plus 172.52 fF of bottom-plate wiring
    unit = 2.23 * (1.43 + 0.245) ** 2
    own = 256 * unit
    load = group_load(8, DESIGN)
    assert load * 1e15 == pytest.approx(own * (3423.6 - own) / 3423.6 + 172.52, rel=0.01)


def test_bad_wiring_list_fails():
    design = copy.deepcopy(DESIGN)
    design["drivers"]["bottom_wiring_fF"] = design["drivers"]["bottom_wiring_fF"][:8]
    with pytest.raises(DesignError):
        group_load(0, design)
    design["drivers"]["bottom_wiring_fF"] = [1.0] * 8 + ["x"]
    with pytest.raises(DesignError):
        group_load(0, design)


def test_load_past_every_width_fails():
    with pytest.raises(DesignError):
        smallest_width(FIT, "pfet", 1e-9, 3.5e-9, 2.5)


def test_committed_views_are_the_built_ones(drivers):
    for driver in drivers:
        assert (ROOT / "cells" / f"{driver.cell}.spice").read_text() == driver_schematic(driver)
        assert (ROOT / "layout" / f"{driver.cell}.tcl").read_text() == \
            driver_tcl(driver, f"build/gds/{driver.cell}.gds")


def test_msb_rise_against_a_simulation(drivers, tmp_path):
    """Time constant of the last tenth of the MSB driver's rise into its load."""
    driver = drivers[8]
    print(f"simulating {driver.cell} into {driver.load_fF:.1f} fF at ss 2.5 V 125 C",
          flush=True)
    deck = "\n".join([
        "* MSB driver rise", library_line("ss"), ".temp 125",
        driver_schematic(driver),
        "Vdd vdd 0 2.5", "Vin in 0 pwl(0 2.5 1n 2.5 1.05n 0)",
        f"Xdriver vdd 0 in out {driver.cell}", f"Cload out 0 {driver.load_fF:g}f",
        ".tran 5p 40n", ".end", ""])
    traces = read_raw(run_deck(deck, tmp_path, "rise"))
    time, out = traces["time"], traces["v(out)"]
    first = float(numpy.interp(0.9 * 2.5, out, time))
    second = float(numpy.interp(0.99 * 2.5, out, time))
    simulated = (second - first) / numpy.log(10) * 1e9
    print(f"simulated {simulated:.3f} ns, Kiesa {driver.rise_ns:.3f} ns", flush=True)
    assert 0.75 < simulated / driver.rise_ns < 1.33


def test_build_writes_every_cell(tmp_path):
    for folder in ("cells", "layout", "design", "data"):
        (tmp_path / folder).mkdir()
    (tmp_path / "design" / "sar10.toml").write_text((ROOT / "design" / "sar10.toml").read_text())
    (tmp_path / "data" / "device_fit.toml").write_text(
        (ROOT / "data" / "device_fit.toml").read_text())
    build_drivers(tmp_path)
    assert sorted(path.name for path in (tmp_path / "cells").iterdir()) == \
        sorted(f"sar10_driver{group}.spice" for group in range(GROUPS))
