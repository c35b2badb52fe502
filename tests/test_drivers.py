"""Group driver tests"""

import copy
from pathlib import Path

import numpy
import pytest

from kiesa.drivers import (GROUPS, Side, build_drivers, device_conductance, device_ron,
                           driver_schematic, group_load, read_side, size_drivers,
                           size_for_hold, smallest_width, step_target, step_time_constant)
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
        assert driver.step_ns <= 3.0 + 1e-9 and driver.hold_ns <= 3.0 + 1e-9


def test_drivers_are_no_larger_than_needed(drivers):
    # One grid step narrower misses the bound, unless the device is already the smallest
    side = read_side(DESIGN)
    hold = max(driver.hold_ns for driver in drivers) * 1e-9
    holds = [device_conductance(FIT, "nfet", driver.nfet_w, 2.5) for driver in drivers]
    for driver in drivers:
        load = driver.load_fF * 1e-15
        if driver.nfet_w > 0.42:
            assert device_ron(FIT, "nfet", round(driver.nfet_w - 0.005, 3), 2.5) * load > hold
        if driver.pfet_w > 0.42:
            narrower = device_conductance(FIT, "pfet", round(driver.pfet_w - 0.005, 3), 2.5)
            assert step_time_constant(driver.group, narrower, holds, side) > 3.0e-9


def test_chosen_hold_is_the_search_best(drivers):
    # The search's pick is no wider in total than its neighbours on a coarse grid
    total = sum(driver.pfet_w + driver.nfet_w for driver in drivers)
    for hold_ns in (1.0, 1.5, 2.0, 2.5, 3.0):
        try:
            other = size_for_hold(DESIGN, FIT, hold_ns * 1e-9)
        except DesignError as error:
            print(f"hold {hold_ns} ns: {error}")
            continue
        print(f"hold {hold_ns} ns: {sum(d.pfet_w + d.nfet_w for d in other):.3f} um "
              f"against {total:.3f} um")
        assert sum(d.pfet_w + d.nfet_w for d in other) >= total - 0.01


def test_step_with_stiff_holds_by_hand():
    # With every other bottom plate held hard at VSS, the group sees its own units in
    # series with the rest of the side, plus its wiring, through its pull-up alone
    side = Side(5e-15, 200e-15, tuple([10e-15] * GROUPS))
    group, conductance = 8, 1 / 3000
    own = side.group(group)
    load = own * (side.total - own) / side.total + side.wiring[group]
    tau = step_time_constant(group, conductance, [1e3] * GROUPS, side)
    print(f"{tau * 1e9:.4f} ns against {load / conductance * 1e9:.4f} ns by hand")
    assert tau == pytest.approx(load / conductance, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_weak_hold_slows_the_step(order):
    # A weaker pull-down of the other groups lengthens the step, in either order of the
    # two groups that differ
    side = read_side(DESIGN)
    holds = [1e-3] * GROUPS
    weak = list(holds)
    weak[7], weak[6] = (1e-5, 1e-3)[::order]
    assert step_time_constant(8, 1 / 3000, weak, side) > step_time_constant(8, 1 / 3000, holds,
                                                                           side)


def test_missing_hold_fails():
    side = read_side(DESIGN)
    holds = [1e-3] * GROUPS
    holds[3] = 0.0
    with pytest.raises(DesignError, match="no path"):
        step_time_constant(8, 1 / 3000, holds, side)


def test_target_past_the_bound_fails():
    design = copy.deepcopy(DESIGN)
    design["drivers"]["step_time_constant_ns"] = 3.55
    with pytest.raises(DesignError, match="outside"):
        step_target(design)
    design["drivers"]["step_time_constant_ns"] = 3.5
    assert step_target(design) == 3.5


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
        smallest_width(FIT, "pfet", lambda conductance: 1e-9 / conductance <= 3.5e-9, 2.5)


@pytest.mark.parametrize("bound_ns", [3.4, 3.5, 3.6])
def test_smallest_width_is_the_first_that_meets(bound_ns):
    load = 1e-12
    width = smallest_width(FIT, "pfet", lambda conductance: load / conductance <= bound_ns * 1e-9,
                           2.5)
    assert device_ron(FIT, "pfet", width, 2.5) * load <= bound_ns * 1e-9
    assert device_ron(FIT, "pfet", round(width - 0.005, 3), 2.5) * load > bound_ns * 1e-9


def test_committed_views_are_the_built_ones(drivers):
    for driver in drivers:
        assert (ROOT / "cells" / f"{driver.cell}.spice").read_text() == driver_schematic(driver)
        assert (ROOT / "layout" / f"{driver.cell}.tcl").read_text() == \
            driver_tcl(driver, f"build/gds/{driver.cell}.gds")


def test_msb_step_against_a_simulation(drivers, tmp_path):
    """Time constant of the top plate's last settling after the MSB group's step."""
    side = read_side(DESIGN)
    print(f"simulating the MSB step through all nine drivers at ss 2.5 V 125 C", flush=True)
    lines = ["* MSB step", library_line("ss"), ".temp 125"]
    lines += [driver_schematic(driver) for driver in drivers]
    lines += ["Vdd vdd 0 2.5", "Vhigh high 0 2.5", "Vin in 0 pwl(0 2.5 1n 2.5 1.05n 0)",
              f"Ctop top 0 {side.top * 1e15:g}f", "Rtop top 0 1e12"]
    for driver in drivers:
        group = driver.group
        source = "in" if group == 8 else "high"
        lines += [f"Xdriver{group} vdd 0 {source} b{group} {driver.cell}",
                  f"Cunits{group} b{group} top {side.group(group) * 1e15:g}f",
                  f"Cwiring{group} b{group} 0 {side.wiring[group] * 1e15:g}f"]
    lines += [".tran 5p 60n", ".end", ""]
    traces = read_raw(run_deck("\n".join(lines), tmp_path, "step"))
    time, top = traces["time"], traces["v(top)"]
    start, final = float(top[0]), float(top[-1])
    share = (top - start) / (final - start)
    first = float(numpy.interp(0.99, share, time))
    second = float(numpy.interp(0.999, share, time))
    simulated = (second - first) / numpy.log(10) * 1e9
    print(f"simulated {simulated:.3f} ns, Kiesa {drivers[8].step_ns:.3f} ns", flush=True)
    assert 0.75 < simulated / drivers[8].step_ns < 1.33


def test_build_writes_every_cell(tmp_path):
    for folder in ("cells", "layout", "design", "data"):
        (tmp_path / folder).mkdir()
    (tmp_path / "design" / "sar10.toml").write_text((ROOT / "design" / "sar10.toml").read_text())
    (tmp_path / "data" / "device_fit.toml").write_text(
        (ROOT / "data" / "device_fit.toml").read_text())
    build_drivers(tmp_path)
    assert sorted(path.name for path in (tmp_path / "cells").iterdir()) == \
        sorted(f"sar10_driver{group}.spice" for group in range(GROUPS))
