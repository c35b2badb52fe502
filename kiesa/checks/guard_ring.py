"""Guard-ring check"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers (kit's KLayout layer properties, Magic's cifoutput style gdsii)
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "licon": (66, 44),
    "li": (67, 20),
}

# First record of every GDS file, a HEADER of 6 bytes
GDS_HEADER = b"\x00\x06\x00\x02"

# Farthest a point of a ring may lie from a licon, along x and along y
CONTACT_REACH_NM = 1000

# Widest opening that is reported as a gap in a ring rather than as no ring
GAP_SEARCH_NM = 2000

# Ring type of each transistor type
RING = {"NMOS": "p-tap", "PMOS": "n-tap"}
OTHER = {"NMOS": "PMOS", "PMOS": "NMOS"}


class GuardRingError(ValueError):
    """The check cannot run on its input."""


@dataclass(frozen=True)
class Transistor:
    number: int
    kind: str
    box_um: tuple
    enclosed: bool
    verdict: str

    def line(self):
        corners = " ".join(f"{value:.3f}" for value in self.box_um)
        result = "PASS" if self.enclosed else "FAIL"
        return f"{self.number:3d}  {self.kind:9s}  gate {corners} um  {result}  {self.verdict}"


def merged(region, corners_join=False):
    """Return region merged, with shapes that touch only at a corner kept apart by default."""
    return region.merged(not corners_join, 0)


def article(name):
    """Return name with its indefinite article."""
    return f"an {name}" if name.startswith("n-") else f"a {name}"


def read_cell(path, name):
    """Return the layout and the cell name of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no GDS at {path}")

    # Insist on GDS, since KLayout would read other formats as well
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GuardRingError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {path}. {error}") from None

    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "no cell"
        raise GuardRingError(f"no cell {name} in {path}, which holds {names}")
    return layout, cell


def flat_layers(layout, cell):
    """Return {layer name: merged Region} of the cell with its whole hierarchy flattened."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = merged(region)
    return regions


def encloses(region, gate, corners_join=False):
    """Tell whether region cuts the gate off from the outside, by a ring or by covering it.

    The free space joins through every point where two shapes of region
    touch only at a corner, so such a point leaves a ring open unless
    corners_join is set.
    """
    frame = (region.bbox() + gate.bbox()).enlarged(10, 10)

    # Free space that reaches the frame
    free = merged(db.Region(frame) - region, corners_join=not corners_join)
    border = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    outside = free.interacting(border)
    return gate.overlapping(outside).is_empty()


def enclosing_ring(region, gate, corners_join=False):
    """Return the polygon of region that holds the gate in a hole, or None."""
    box = gate.bbox()
    for polygon in merged(region, corners_join).each():
        if not box.inside(polygon.bbox()):
            continue
        ring = db.Region(polygon)
        if gate.overlapping(ring).is_empty() and encloses(ring, gate, corners_join):
            return ring
    return None


def gap_nm(region, gate, dbu_nm):
    """Return the widest gap in the ring of region around the gate, or None.

    A closing by s bridges gaps up to 2 s wide. It runs on a grid twice as
    fine as the layout's, so that the smallest closing that encloses the
    gate gives the gap itself in layout grid steps.
    """
    double = db.ICplxTrans(2.0)
    fine_region = region.transformed(double)
    fine_gate = gate.transformed(double)
    limit = max(1, round(GAP_SEARCH_NM / dbu_nm))

    def closes(size):
        return encloses(fine_region.sized(size).sized(-size), fine_gate)

    # Bisect between an open ring and a closed one
    if not closes(limit):
        return None
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if closes(middle):
            high = middle
        else:
            low = middle
    return round(high * dbu_nm, 3)


def contact_verdict(ring, gate, layers, ring_type, dbu_nm):
    """Return why a closed ring is not contacted all the way round, or an empty string."""
    # Li all the way round
    li_on_ring = layers["li"] & ring
    if li_on_ring.is_empty():
        return f"its {ring_type} ring has no li over it"
    if enclosing_ring(li_on_ring, gate) is None:
        gap = gap_nm(li_on_ring, gate, dbu_nm)
        if gap is None:
            return f"li covers its {ring_type} ring only in part"
        return f"the li over its {ring_type} ring has a gap of {gap:g} nm"

    # Licon along the whole ring
    contacts = layers["licon"] & layers["li"] & ring
    if contacts.is_empty():
        return f"its {ring_type} ring has no licon"
    reach = round(CONTACT_REACH_NM / dbu_nm)
    bare = ring - merged(contacts).sized(reach)
    if not bare.is_empty():
        centre = bare.bbox().center()
        return (f"its {ring_type} ring lies more than {CONTACT_REACH_NM / 1000:g} um from a licon "
                f"at {centre.x * dbu_nm / 1000:.3f} {centre.y * dbu_nm / 1000:.3f} um")
    return ""


def transistor_verdict(gate, kind, taps, layers, dbu_nm):
    """Return (enclosed, verdict) of one gate of a known type."""
    ring_type, other_type = RING[kind], RING[OTHER[kind]]
    right = taps[ring_type]

    # Closed ring of the right type
    ring = enclosing_ring(right, gate)
    if ring is not None:
        missing = contact_verdict(ring, gate, layers, ring_type, dbu_nm)
        if missing:
            return False, missing
        return True, f"enclosed by a contacted {ring_type} ring"

    # Wrong or mixed tap
    if enclosing_ring(taps[other_type], gate) is not None:
        return False, f"inside {article(other_type)} ring, not {article(ring_type)} ring"
    if enclosing_ring(layers["tap"], gate) is not None:
        return False, f"inside a ring of tap that is not all {ring_type}"

    # Open ring
    if enclosing_ring(right, gate, corners_join=True) is not None:
        return False, f"its {ring_type} ring is open where two of its parts touch only at a corner"
    gap = gap_nm(right, gate, dbu_nm)
    if gap is not None:
        return False, f"its {ring_type} ring has a gap of {gap:g} nm"

    # No ring
    if right.is_empty():
        return False, f"no {ring_type} ring, and the cell has no {ring_type}"
    return False, f"no {ring_type} ring, and the {ring_type} of the cell does not enclose it"


def check_cell(path, name):
    """Return the Transistor verdicts of one cell of a GDS file."""
    layout, cell = read_cell(path, name)
    dbu_nm = layout.dbu * 1000
    layers = flat_layers(layout, cell)

    # Tap of each type
    taps = {
        "p-tap": merged((layers["tap"] & layers["psdm"]) - layers["nwell"]),
        "n-tap": merged(layers["tap"] & layers["nsdm"] & layers["nwell"]),
    }

    # Gates, poly over diffusion
    gates = list(merged(layers["poly"] & layers["diff"]).each())
    if not gates:
        raise GuardRingError(f"no transistor in {name}, so there is nothing to check")
    gates.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

    transistors = []
    for number, polygon in enumerate(gates, 1):
        gate = db.Region(polygon)
        box = polygon.bbox()
        box_um = tuple(value * dbu_nm / 1000 for value in (box.left, box.bottom, box.right, box.top))

        # Type from the n-well
        if (gate - layers["nwell"]).is_empty():
            kind = "PMOS"
        elif (gate & layers["nwell"]).is_empty():
            kind = "NMOS"
        else:
            transistors.append(Transistor(number, "undecided", box_um, False,
                                          "its gate crosses the n-well edge, so its type is undecided"))
            continue

        enclosed, verdict = transistor_verdict(gate, kind, taps, layers, dbu_nm)
        transistors.append(Transistor(number, kind, box_um, enclosed, verdict))
    return transistors


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kiesa check guard-ring",
        description="fail a cell in which a transistor lacks a closed, contacted tap ring of its type")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--gds", help="GDS file, build/gds/CELL.gds by default")
    args = parser.parse_args(argv)
    path = Path(args.gds) if args.gds else Path("build") / "gds" / f"{args.cell}.gds"

    # Cannot run
    try:
        transistors = check_cell(path, args.cell)
    except GuardRingError as error:
        print(f"kiesa check guard-ring: {error}", file=sys.stderr)
        print(f"guard ring of {args.cell}: NOT CHECKED")
        return 2

    # One line a transistor
    print(f"guard ring of {args.cell} in {path}")
    for transistor in transistors:
        print(transistor.line())

    bare = sum(not transistor.enclosed for transistor in transistors)
    noun = "transistor" if len(transistors) == 1 else "transistors"
    if bare:
        print(f"guard ring of {args.cell}: FAIL, {bare} of {len(transistors)} {noun} not enclosed")
        return 1
    print(f"guard ring of {args.cell}: PASS, {len(transistors)} {noun} enclosed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
