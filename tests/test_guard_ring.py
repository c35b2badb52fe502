"""Guard-ring check tests"""

import subprocess
from pathlib import Path

import klayout.db as klayout
import pytest

from kiesa.checks.guard_ring import LAYERS, GuardRingError, check_cell
from kiesa.cli import main as kiesa
from kiesa.kit import magic_rc

ROOT = Path(__file__).resolve().parents[1]
SWITCH = "sw_nfet_finger_r400"

# Drawn sizes in nm
RING_WIDTH = 290
CONTACT = 170
CONTACT_PITCH = 340
CONTACT_ENCLOSURE = 60
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 330

# Inner edge of the ring around one transistor at the origin
INNER = (-1000, -1000, 2000, 2000)


class Drawing:
    """One cell drawn in nm on the SKY130 GDS layers."""

    def __init__(self, name="guarded"):
        self.layout = klayout.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.cell).shapes(self.layers[layer]).insert(klayout.Box(x0, y0, x1, y1))

    def transistor(self, x, y, implant="nsdm", cell=None):
        """Draw a 1 um wide diffusion under a 0.5 um poly line, gate at (x + 250, y)."""
        self.box("diff", x, y, x + 1000, y + 1000, cell)
        self.box("poly", x + 250, y - 200, x + 750, y + 1200, cell)
        self.box(implant, x - 125, y - 125, x + 1125, y + 1125, cell)

    def ring(self, inner, kind="p-tap", tap_gaps=(), li=True, li_gap=0, licon=True,
             bare_stretch=None, corner_only=False):
        """Draw a tap ring of RING_WIDTH around inner.

        tap_gaps cuts gaps of those widths, the first in the right side and the
        second in the left. li_gap cuts one in the li of the left side.
        bare_stretch (start, length) leaves a stretch of the bottom side
        without licon, with a contact on each end of it. corner_only draws the
        four sides so that the top one meets the right one only at a corner.
        """
        left, bottom, right, top = inner
        outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
        middle = (bottom + top) // 2
        sides = {
            "bottom": (outer[0], outer[1], outer[2], bottom),
            "top": (outer[0], top, right if corner_only else outer[2], outer[3]),
            "left": (outer[0], bottom, left, top),
            "right": (right, bottom, outer[2], top),
        }

        # Tap, with its gaps
        gaps = dict(zip(("right", "left"), tap_gaps))
        for name, (x0, y0, x1, y1) in sides.items():
            if name in gaps:
                self.box("tap", x0, y0, x1, middle)
                self.box("tap", x0, middle + gaps[name], x1, y1)
            else:
                self.box("tap", x0, y0, x1, y1)

        # Implant and well over the whole ring
        implant = "psdm" if kind == "p-tap" else "nsdm"
        for x0, y0, x1, y1 in sides.values():
            self.box(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                     x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
            if kind == "n-tap":
                self.box("nwell", x0 - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE,
                         x1 + WELL_ENCLOSURE, y1 + WELL_ENCLOSURE)

        # Li, with its gap
        if li:
            for name, (x0, y0, x1, y1) in sides.items():
                if name == "left" and li_gap:
                    self.box("li", x0, y0, x1, middle)
                    self.box("li", x0, middle + li_gap, x1, y1)
                else:
                    self.box("li", x0, y0, x1, y1)

        # Licon along the middle of every side
        if licon:
            for x0, y0 in contact_sites(outer, bare_stretch):
                self.box("licon", x0, y0, x0 + CONTACT, y0 + CONTACT)

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact_sites(outer, bare_stretch=None):
    """Return the lower left corners of the licon squares along a ring."""
    left, bottom, right, top = outer
    near_left, near_bottom = left + CONTACT_ENCLOSURE, bottom + CONTACT_ENCLOSURE
    near_right = right - CONTACT_ENCLOSURE - CONTACT
    near_top = top - CONTACT_ENCLOSURE - CONTACT
    across = range(near_left, near_right + 1, CONTACT_PITCH)
    along = range(near_bottom, near_top + 1, CONTACT_PITCH)
    sites = [(x, near_bottom) for x in across] + [(x, near_top) for x in across]
    sites += [(near_left, y) for y in along] + [(near_right, y) for y in along]

    # Bare stretch of the bottom side, bounded by a contact on each end
    if bare_stretch:
        start, length = bare_stretch
        sites = [(x, y) for x, y in sites
                 if y != near_bottom or x + CONTACT <= start or x >= start + length]
        sites += [(start - CONTACT, near_bottom), (start + length, near_bottom)]
    return sites


def verdicts(path, name="guarded"):
    """Return the check's transistors and print their lines."""
    transistors = check_cell(path, name)
    for transistor in transistors:
        print(transistor.line())
    return transistors


def only(transistors):
    assert len(transistors) == 1, transistors
    return transistors[0]


def test_nmos_in_a_closed_p_tap_ring_passes(tmp_path):
    print("NMOS in a closed, contacted p-tap ring")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER)
    transistor = only(verdicts(drawing.write(tmp_path / "closed.gds")))
    assert transistor.kind == "NMOS"
    assert transistor.enclosed
    assert transistor.verdict == "enclosed by a contacted p-tap ring"
    assert transistor.box_um == (0.25, 0.0, 0.75, 1.0)


def test_p_tap_ring_with_a_5_nm_gap_fails(tmp_path):
    print("p-tap ring with a gap of one 5 nm grid step")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, tap_gaps=(5,))
    transistor = only(verdicts(drawing.write(tmp_path / "gap.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "its p-tap ring has a gap of 5 nm"


@pytest.mark.parametrize("gaps", [(5, 10), (10, 5)])
def test_the_widest_of_two_gaps_is_reported(tmp_path, gaps):
    print(f"p-tap ring with gaps of {gaps[0]} nm right and {gaps[1]} nm left")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, tap_gaps=gaps)
    transistor = only(verdicts(drawing.write(tmp_path / "gaps.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "its p-tap ring has a gap of 10 nm"


def test_ring_whose_sides_touch_only_at_a_corner_fails(tmp_path):
    print("p-tap ring whose top side meets its right side only at a corner")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, corner_only=True)
    transistor = only(verdicts(drawing.write(tmp_path / "corner.gds")))
    assert not transistor.enclosed
    assert "touch only at a corner" in transistor.verdict


def test_n_tap_ring_around_an_nmos_fails(tmp_path):
    print("NMOS in a closed n-tap ring")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, kind="n-tap")
    transistor = only(verdicts(drawing.write(tmp_path / "wrong.gds")))
    assert transistor.kind == "NMOS"
    assert not transistor.enclosed
    assert transistor.verdict == "inside an n-tap ring, not a p-tap ring"


def test_ring_of_mixed_tap_fails(tmp_path):
    print("NMOS in a ring that is p-tap below and n-tap above")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER)

    # Turn the top side into n-tap
    left, bottom, right, top = INNER
    drawing.cell.shapes(drawing.layers["psdm"]).clear()
    drawing.box("psdm", left - 500, bottom - 500, right + 500, top)
    drawing.box("nsdm", left - 500, top, right + 500, top + 500)
    drawing.box("nwell", left - 500, top, right + 500, top + 700)
    transistor = only(verdicts(drawing.write(tmp_path / "mixed.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "inside a ring of tap that is not all p-tap"


def test_nmos_without_a_ring_fails(tmp_path):
    print("NMOS with no tap at all")
    drawing = Drawing()
    drawing.transistor(0, 0)
    transistor = only(verdicts(drawing.write(tmp_path / "bare.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "no p-tap ring, and the cell has no p-tap"


def test_pmos_in_a_closed_n_tap_ring_passes(tmp_path):
    print("PMOS in n-well with a closed, contacted n-tap ring")
    drawing = Drawing()
    drawing.transistor(0, 0, implant="psdm")
    drawing.ring(INNER, kind="n-tap")
    drawing.box("nwell", -1700, -1700, 2700, 2700)
    transistor = only(verdicts(drawing.write(tmp_path / "pmos.gds")))
    assert transistor.kind == "PMOS"
    assert transistor.enclosed
    assert transistor.verdict == "enclosed by a contacted n-tap ring"


def test_pmos_in_a_p_tap_ring_fails(tmp_path):
    print("PMOS in its n-well inside a closed p-tap ring")
    drawing = Drawing()
    drawing.transistor(0, 0, implant="psdm")
    drawing.box("nwell", -400, -400, 1400, 1400)
    drawing.ring(INNER)
    transistor = only(verdicts(drawing.write(tmp_path / "pmos_wrong.gds")))
    assert transistor.kind == "PMOS"
    assert not transistor.enclosed
    assert transistor.verdict == "inside a p-tap ring, not an n-tap ring"


def test_gate_across_the_well_edge_fails(tmp_path):
    print("gate half in n-well")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER)
    drawing.box("nwell", 500, -200, 1300, 1200)
    transistor = only(verdicts(drawing.write(tmp_path / "straddle.gds")))
    assert transistor.kind == "undecided"
    assert not transistor.enclosed


@pytest.mark.parametrize("enclosed_first", [True, False])
def test_one_of_two_transistors_enclosed_fails_and_names_the_bare_one(tmp_path, enclosed_first):
    print(f"two NMOS, the enclosed one drawn {'first' if enclosed_first else 'second'}")
    drawing = Drawing()

    # Enclosed at the origin, bare at x = 5 um
    steps = [lambda: (drawing.transistor(0, 0), drawing.ring(INNER)),
             lambda: drawing.transistor(5000, 0)]
    for step in steps if enclosed_first else reversed(steps):
        step()

    transistors = verdicts(drawing.write(tmp_path / "two.gds"))
    assert [transistor.enclosed for transistor in transistors] == [True, False]
    bare = transistors[1]
    assert bare.box_um == (5.25, 0.0, 5.75, 1.0)
    assert bare.verdict == "no p-tap ring, and the p-tap of the cell does not enclose it"
    assert "5.250 0.000 5.750 1.000 um  FAIL" in bare.line()


def test_transistor_in_a_subcell_is_found(tmp_path):
    print("NMOS in a placed subcell, ring in the top cell")
    drawing = Drawing()
    device = drawing.layout.create_cell("device")
    drawing.transistor(0, 0, cell=device)
    drawing.cell.insert(klayout.CellInstArray(device.cell_index(), klayout.Trans(0, 0)))
    drawing.ring(INNER)
    assert only(verdicts(drawing.write(tmp_path / "hierarchy.gds"))).enclosed


# Contact choice: li all the way round, licon along the whole ring

def test_ring_without_li_fails(tmp_path):
    print("closed p-tap ring with licon but no li")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, li=False)
    transistor = only(verdicts(drawing.write(tmp_path / "no_li.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "its p-tap ring has no li over it"


def test_li_with_a_5_nm_gap_fails(tmp_path):
    print("closed p-tap ring whose li has a 5 nm gap")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, li_gap=5)
    transistor = only(verdicts(drawing.write(tmp_path / "li_gap.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "the li over its p-tap ring has a gap of 5 nm"


def test_ring_without_licon_fails(tmp_path):
    print("closed p-tap ring under li with no licon")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER, licon=False)
    transistor = only(verdicts(drawing.write(tmp_path / "no_licon.gds")))
    assert not transistor.enclosed
    assert transistor.verdict == "its p-tap ring has no licon"


@pytest.mark.parametrize("length, enclosed", [(2000, True), (2005, False)])
def test_stretch_between_two_licons(tmp_path, length, enclosed):
    print(f"p-tap ring with {length} nm between two licons")
    drawing = Drawing()
    drawing.transistor(0, 0)

    # Wide ring, so that the stretch fits in its bottom side
    inner = (-1000, -1000, 3000, 2000)
    drawing.ring(inner, bare_stretch=(-500, length))
    transistor = only(verdicts(drawing.write(tmp_path / f"stretch_{length}.gds")))
    assert transistor.enclosed == enclosed
    if not enclosed:
        assert transistor.verdict.startswith("its p-tap ring lies more than 1 um from a licon at ")


# Inputs that cannot be checked

def test_cell_without_a_transistor_cannot_be_checked(tmp_path):
    print("ring with nothing inside")
    drawing = Drawing()
    drawing.ring(INNER)
    with pytest.raises(GuardRingError, match="no transistor in guarded"):
        check_cell(drawing.write(tmp_path / "empty.gds"), "guarded")


def test_missing_gds_cannot_be_checked(tmp_path):
    print("GDS that does not exist")
    with pytest.raises(GuardRingError, match="no GDS at"):
        check_cell(tmp_path / "missing.gds", "guarded")


def test_garbled_gds_cannot_be_checked(tmp_path):
    print("text file, empty file and a GDS cut short")
    drawing = Drawing()
    drawing.transistor(0, 0)
    drawing.ring(INNER)
    whole = drawing.write(tmp_path / "whole.gds").read_bytes()

    text = tmp_path / "text.gds"
    text.write_text("guarded\n")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    short = tmp_path / "short.gds"
    short.write_bytes(whole[: len(whole) // 2])

    for path in (text, empty):
        with pytest.raises(GuardRingError, match="is not a GDS file"):
            check_cell(path, "guarded")
    with pytest.raises(GuardRingError, match="cannot read"):
        check_cell(short, "guarded")


def test_cell_missing_from_the_gds_cannot_be_checked(tmp_path):
    print("cell name not in the GDS")
    drawing = Drawing()
    drawing.transistor(0, 0)
    path = drawing.write(tmp_path / "other.gds")
    with pytest.raises(GuardRingError, match="no cell comparator in .*, which holds guarded"):
        check_cell(path, "comparator")


# Command

def test_command_exit_codes(tmp_path, capsys):
    print("kiesa check guard-ring on a pass, a fail and a missing GDS")
    closed = Drawing()
    closed.transistor(0, 0)
    closed.ring(INNER)
    passing = closed.write(tmp_path / "closed.gds")
    opened = Drawing()
    opened.transistor(0, 0)
    opened.ring(INNER, tap_gaps=(5,))
    failing = opened.write(tmp_path / "open.gds")

    assert kiesa(["check", "guard-ring", "guarded", "--gds", str(passing)]) == 0
    assert "guard ring of guarded: PASS, 1 transistor enclosed" in capsys.readouterr().out
    assert kiesa(["check", "guard-ring", "guarded", "--gds", str(failing)]) == 1
    assert "FAIL  its p-tap ring has a gap of 5 nm" in capsys.readouterr().out
    assert kiesa(["check", "guard-ring", "guarded", "--gds", str(tmp_path / "none.gds")]) == 2
    output = capsys.readouterr()
    assert "NOT CHECKED" in output.out and "no GDS at" in output.err


def magic_ring_tcl(name, gds, gap_um):
    """Return Magic Tcl of a thick-oxide NMOS in a p-tap ring painted with its contact type.

    A gap cuts the right side of the ring, in tap and contact alike.
    """
    lines = ["drc off", f"cellname rename (UNNAMED) {name}"]

    def paint(layer, x0, y0, x1, y1):
        lines.append(f"box values {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um")
        lines.append(f"paint {layer}")

    paint("mvndiff", 0.0, 0.0, 1.0, 1.0)
    paint("poly", 0.25, -0.2, 0.75, 1.2)

    # Ring of mvpsd under a band of mvpsc, 60 nm in from each edge
    for layer, inset in (("mvpsd", 0.0), ("mvpsc", 0.06)):
        outer, inner = -1.29 + inset, 2.29 - inset
        near, far = -1.0 - inset, 2.0 + inset
        paint(layer, outer, outer, inner, near)
        paint(layer, outer, far, inner, inner)
        paint(layer, outer, near, near, far)
        if gap_um:
            paint(layer, far, near, inner, 0.4 - inset)
            paint(layer, far, 0.4 + gap_um + inset, inner, far)
        else:
            paint(layer, far, near, inner, far)

    lines += [f"gds write {gds}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("gap_um, enclosed", [(0.0, True), (0.005, False)])
def test_ring_drawn_in_magic(tmp_path, gap_um, enclosed):
    print(f"p-tap ring painted in Magic with a gap of {gap_um * 1000:g} nm")
    name = "ring_magic"
    gds = tmp_path / f"{name}.gds"
    tcl = tmp_path / f"{name}.tcl"
    tcl.write_text(magic_ring_tcl(name, gds, gap_um))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(tcl)],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert gds.is_file(), f"Magic wrote no GDS\n{run.stdout}\n{run.stderr}"

    transistor = only(verdicts(gds, name))
    assert transistor.kind == "NMOS"
    assert transistor.enclosed == enclosed
    if not enclosed:
        assert transistor.verdict == "its p-tap ring has a gap of 5 nm"


def test_drawn_switch_has_no_closed_ring(capsys, monkeypatch):
    print(f"kiesa check guard-ring {SWITCH} on Magic's GDS")
    gds = ROOT / "build" / "gds" / f"{SWITCH}.gds"
    assert gds.is_file(), f"{gds} is not built; run make first"

    # Body tap strip below the fingers, no ring
    transistors = verdicts(gds, SWITCH)
    assert len(transistors) == 2
    for transistor in transistors:
        assert transistor.kind == "NMOS" and not transistor.enclosed
        assert transistor.verdict == "no p-tap ring, and the p-tap of the cell does not enclose it"

    monkeypatch.chdir(ROOT)
    assert kiesa(["check", "guard-ring", SWITCH]) == 1
    assert f"guard ring of {SWITCH}: FAIL, 2 of 2 transistors not enclosed" in capsys.readouterr().out
