"""Top cell of the converter"""

import argparse
import sys
from pathlib import Path

from kiesa.kit import KitError
from kiesa.netlist import ENVIRONMENT

GENERATOR = "kiesa build top (kiesa/top.py)"
CELL = "sar10"

# Ports in the order of the .subckt line, the macro pins of the plan
PORTS = (("VDD", "VSS", "VINP", "VINN", "SAMPLE", "LATCH")
         + tuple(f"DP{group}" for group in range(8, -1, -1))
         + tuple(f"DN{group}" for group in range(8, -1, -1)) + ("OUTP", "OUTN"))

# Cells that the top cell places
CELLS = ("sar10_cdac", "sar10_sample", "sar10_comp") + tuple(
    f"sar10_driver{group}" for group in range(9))


def top_schematic(cell=CELL):
    """Return the SPICE schematic of the top cell."""
    groups = range(8, -1, -1)
    bottoms = " ".join([f"BP{group}" for group in groups] + [f"BN{group}" for group in groups])
    rows = [{"side": side, "group": group} for side in ("P", "N") for group in groups]
    template = ENVIRONMENT.get_template("top.spice.j2")
    return template.render(generator=GENERATOR, cell=cell, ports=" ".join(PORTS),
                           bottoms=bottoms, rows=rows)


def build_top(root="."):
    """Place the cells of sar10 from their Magic Tcl and write its schematic and Tcl."""
    from kiesa.layout.top import plan_top, read_view, top_tcl

    root = Path(root)
    views = {name: read_view(root / "layout" / f"{name}.tcl") for name in CELLS}
    plan = plan_top(views)
    extent = plan.extent
    width, height = (extent.x1 - extent.x0) / 1000, (extent.y1 - extent.y0) / 1000
    print(f"top cell {CELL}: {len(plan.instances)} instances, {width:g} x {height:g} um, "
          f"{width * height:.0f} um2", flush=True)
    print("  group  trunk connection y (um)")
    for group in sorted(plan.connections, reverse=True):
        print(f"  {group:>5}  {plan.connections[group] / 1000:g}")
    conflicts = plan.wiring.conflicts()
    if conflicts:
        layer, net, rect, other_net, other = conflicts[0]
        raise ValueError(f"{len(conflicts)} conflicts in the top cell's wiring, the first "
                         f"{layer} of {net} at {rect} against {other_net} at {other}")
    (root / "cells" / f"{CELL}.spice").write_text(top_schematic())
    (root / "layout" / f"{CELL}.tcl").write_text(
        top_tcl(plan, CELLS, CELL, f"build/gds/{CELL}.gds"))
    print(f"wrote cells/{CELL}.spice and layout/{CELL}.tcl", flush=True)
    return plan


def main(argv) -> int:
    """Run `kiesa build top`."""
    parser = argparse.ArgumentParser(prog="kiesa build top",
                                     description="Place the converter's cells and write the "
                                                 "views of the top cell.")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    try:
        build_top(args.root)
    except (ValueError, KitError, OSError) as error:
        print(f"kiesa build top: {error}", file=sys.stderr)
        return 1
    return 0
