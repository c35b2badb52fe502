"""Capacitor array sar10_cdac"""

import argparse
import math
import re
import sys
from pathlib import Path

from kiesa.kit import KitError
from kiesa.mim import read_mim_fit
from kiesa.netlist import ENVIRONMENT
from kiesa.sizing import check_route_side, read_design, size_unit_capacitor

CELL = "sar10_cdac"
GENERATOR = "kiesa build cdac (kiesa/cdac.py)"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Manufacturing grid of the kit
GRID_NM = 5

# Site of the binary array's dummy unit, whose bottom plate is on VSS
DUMMY = "dummy"

# Sides, their top plate and the prefix of their bottom-plate pins
SIDES = (("P", "TOPP", "DP"), ("N", "TOPN", "DN"))


def is_power_of_two(value):
    return isinstance(value, int) and value > 0 and value & (value - 1) == 0


def group_count(columns, rows):
    """Binary groups of one side: the unit group 0 up to the most significant one."""
    return int(math.log2(columns * rows))


def place_side(columns=16, rows=32):
    """Place the groups of one side on its sites, {(column, row): group}.

    Column 0 is the outer edge of the side and row 0 its bottom. Every site
    of the upper half has its partner point-symmetric about the side's centre,
    (columns - 1 - column, rows - 1 - row), in the same group, so a linear
    gradient leaves no first-order error in any group of two or more units.
    Upper row rows/2 + d holds, for d = 1 to rows/2 - 1, the most significant
    group less the count of trailing zeros of d: the most significant group
    takes every other row, the next every fourth, and so on. The row
    d = 0 next to the centre is the mixed row: contiguous blocks of the
    smaller groups, with the unit group at its outer end and the dummy at its
    partner, the inner end of the other mixed row. A lone unit needs a unit
    of its own plate beside it to land its via2, and only a row end has one,
    the end dummy of the layout.
    """
    if not is_power_of_two(columns) or not is_power_of_two(rows) or columns < 2 or rows < 4:
        raise ValueError(f"a side of {columns} x {rows} sites is not a power-of-two grid "
                         "of at least 2 x 4")
    half = rows // 2
    top = group_count(columns, rows) - 1

    placement = {}

    def put(column, row, group):
        # Place a site and its point-symmetric partner
        for site in ((column, row), (columns - 1 - column, rows - 1 - row)):
            if site in placement:
                raise ValueError(f"site {site} is placed twice")
        placement[(column, row)] = group
        placement[(columns - 1 - column, rows - 1 - row)] = group

    # Whole rows by the ruler sequence
    for distance in range(1, half):
        trailing = (distance & -distance).bit_length() - 1
        for column in range(columns):
            put(column, half + distance, top - trailing)

    # Mixed row, the outermost block first
    column = 0
    for group in mixed_row_groups(columns):
        if group == 0:
            placement[(column, half)] = 0
            placement[(columns - 1 - column, half - 1)] = DUMMY
            column += 1
            continue
        for _ in range(2 ** (group - 1)):
            put(column, half, group)
            column += 1
    return placement


def mixed_row_groups(columns):
    """Groups of the upper mixed row in order from the outer edge.

    The unit group and group 1 hold one unit each in this row, so they take
    its ends. Between them the groups grow inward, which keeps the lines of
    the inner blocks, that cross the outer ones, short where they run on the
    side of the top-plate strip.
    """
    largest = int(math.log2(columns))
    return [0] + list(range(2, largest + 1)) + [1]


def group_sites(placement, group):
    return sorted(site for site, placed in placement.items() if placed == group)


def centroid(sites):
    """Mean column and row of sites."""
    if not sites:
        raise ValueError("no site to take the centroid of")
    return (sum(site[0] for site in sites) / len(sites),
            sum(site[1] for site in sites) / len(sites))


def check_placement(placement, columns, rows):
    """Raise ValueError unless every group has its units and its centroid at the centre.

    The unit group and the dummy hold one unit each, so neither can have its
    centroid at the centre alone. They must be each other's point-symmetric
    partner, which puts the centroid of the two at the centre.
    """
    groups = group_count(columns, rows)
    if len(placement) != columns * rows:
        raise ValueError(f"{len(placement)} sites placed, not {columns * rows}")
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for group in list(range(groups)) + [DUMMY]:
        sites = group_sites(placement, group)
        wanted = 1 if group == DUMMY else 2 ** group
        if len(sites) != wanted:
            raise ValueError(f"group {group} has {len(sites)} units, not {wanted}")
    lone = group_sites(placement, 0) + group_sites(placement, DUMMY)
    for group in list(range(1, groups)) + [(0, DUMMY)]:
        sites = lone if group == (0, DUMMY) else group_sites(placement, group)
        column, row = centroid(sites)
        if abs(column - centre[0]) > 0.5 or abs(row - centre[1]) > 0.5:
            raise ValueError(f"group {group} has its centroid at ({column}, {row}), more than "
                             f"half a pitch from the centre {centre}")


def unit_side_nm(unit):
    """Side of the sized unit capacitor, rounded up to the kit's grid, in nm."""
    return math.ceil(round(unit.side_um * 1000, 6) / GRID_NM) * GRID_NM


def bottom_net(side, group):
    """Net of the bottom plate of one group of a side."""
    prefix = dict((name, pins) for name, _, pins in SIDES)[side]
    return "VSS" if group == DUMMY else f"{prefix}{group}"


def ports(groups=9):
    """Ports of the array in the order of the .subckt line."""
    names = [top for _, top, _ in SIDES]
    for _, _, prefix in SIDES:
        names += [f"{prefix}{group}" for group in range(groups - 1, -1, -1)]
    return names + ["VSS"]


def cdac_schematic(geometry, side_nm, generator=GENERATOR):
    """Return the SPICE schematic, one kit MiM instance a drawn unit."""
    size = f"{side_nm / 1000:g}"
    instances = []
    for unit in geometry.units:
        instances.append({"name": unit.name, "top": unit.top, "bottom": unit.bottom,
                          "comment": unit.comment})
    template = ENVIRONMENT.get_template("cdac.spice.j2")
    binary = sum(1 for unit in geometry.units if unit.kind == "binary")
    return template.render(generator=generator, cell=CELL, ports=" ".join(geometry.ports),
                           device=DEVICE, size=size, instances=instances,
                           binary=binary, dummies=len(geometry.units) - binary)


def wiring_split(netlist_text, top_nets=("TOPP", "TOPN"), ground_nets=("VSS", "0")):
    """Sum the wiring capacitors of an extracted netlist by the nets they join, in fF.

    Returns {"top_ground": top plate to VSS or substrate, "top_top": between
    the two top plates, "top_bottom": top plate to a bottom plate, "bottom":
    every capacitor with no top-plate terminal}.
    """
    lines = [line for line in netlist_text.splitlines() if line.strip()]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("the extracted netlist has no .subckt line")
    split = {"top_ground": 0.0, "top_top": 0.0, "top_bottom": 0.0, "bottom": 0.0}
    found = 0
    for line in lines:
        words = line.split()
        if not re.fullmatch(r"Cw\d+", words[0]):
            continue
        if len(words) != 4:
            raise ValueError(f"cannot read the wiring capacitor '{line[:80]}'")
        try:
            farads = float(words[3])
        except ValueError:
            raise ValueError(f"cannot read the value of '{line[:80]}'") from None
        if not math.isfinite(farads) or farads < 0:
            raise ValueError(f"wiring capacitor '{line[:80]}' is not a finite positive value")
        found += 1
        tops = [net for net in words[1:3] if net in top_nets]
        others = [net for net in words[1:3] if net not in top_nets]
        if not tops:
            kind = "bottom"
        elif not others:
            kind = "top_top"
        elif others[0] in ground_nets:
            kind = "top_ground"
        else:
            kind = "top_bottom"
        split[kind] += farads * 1e15
    if not found:
        raise ValueError("the extracted netlist holds no wiring capacitor")
    return split


def top_plate_wiring(split):
    """Return the wiring that loads the top plates in a wiring split, in fF.

    It is the top plates' wiring to ground, to the other top plate and to the
    bottom plates, which the routing bound holds to a share of the units.
    """
    return split["top_ground"] + split["top_top"] + split["top_bottom"]


def build_cdac(root=".", design_path="design/sar10.toml", mim_fit_path="data/mim_fit.toml",
               side_nm=None):
    """Size the unit, place and draw the array, and write its schematic and Magic Tcl.

    side_nm draws the array with another unit, for a step of the routing
    bound's iteration, and skips the check that the route capacitance was
    extracted from the drawn unit.
    """
    from kiesa.layout.cdac import cdac_tcl, draw_array

    root = Path(root)
    design = read_design(root / design_path)
    unit = size_unit_capacitor(design, read_mim_fit(root / mim_fit_path))
    sized_nm = unit_side_nm(unit)
    print(f"unit capacitor: {unit.winner.name} bound, {unit.capacitance_ff:.4f} fF, "
          f"{unit.side_um:.4f} um, drawn {sized_nm / 1000:g} um", flush=True)
    if side_nm is None:
        side_nm = sized_nm
        check_route_side(design, side_nm / 1000)
    else:
        if side_nm % GRID_NM or side_nm <= 0:
            raise ValueError(f"unit side {side_nm} nm is not a positive multiple of {GRID_NM} nm")
        print(f"drawing a {side_nm / 1000:g} um unit instead, as told", flush=True)

    # Placement
    placement = place_side()
    check_placement(placement, 16, 32)
    print("placement: two mirrored halves of 16 x 32 sites, common centroid by rows", flush=True)

    # Layout and schematic
    geometry = draw_array(side_nm, placement)
    print(f"array: {len(geometry.units)} units, {geometry.width_nm / 1000:g} x "
          f"{geometry.height_nm / 1000:g} um", flush=True)
    (root / "cells" / f"{CELL}.spice").write_text(cdac_schematic(geometry, side_nm))
    (root / "layout" / f"{CELL}.tcl").write_text(
        cdac_tcl(geometry, CELL, f"build/gds/{CELL}.gds"))
    print(f"wrote cells/{CELL}.spice and layout/{CELL}.tcl", flush=True)
    return geometry


def main(argv) -> int:
    """Run `kiesa build cdac`, or split the wiring of an extracted netlist."""
    parser = argparse.ArgumentParser(prog="kiesa build cdac",
                                     description="Write the views of the capacitor array.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--design", default="design/sar10.toml")
    parser.add_argument("--mim-fit", default="data/mim_fit.toml")
    parser.add_argument("--wiring", metavar="NETLIST",
                        help="print the wiring of an extracted netlist by kind, per unit, "
                             "and write no view")
    parser.add_argument("--side-nm", type=int, metavar="NM",
                        help="draw the array with a unit of this side instead of the sized "
                             "one, for a step of the routing bound's iteration")
    args = parser.parse_args(argv)

    try:
        if args.wiring:
            path = Path(args.wiring)
            if not path.is_file():
                raise ValueError(f"no extracted netlist at {path}")
            split = wiring_split(path.read_text())
            units = 2 * 2 ** group_count(16, 32)
            total = sum(split.values())
            rows = list(split.items()) + [("top plate", top_plate_wiring(split)),
                                          ("total", total)]
            for kind, value in rows:
                print(f"{kind:<11} {value:9.2f} fF  {value / units:7.4f} fF per binary unit")
            return 0
        build_cdac(args.root, args.design, args.mim_fit, args.side_nm)
    except (ValueError, KitError, OSError) as error:
        print(f"kiesa build cdac: {error}", file=sys.stderr)
        return 1
    return 0
