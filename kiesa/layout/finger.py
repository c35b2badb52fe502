"""Finger switch layout"""

from dataclasses import dataclass

from kiesa.layout.magic import MagicScript, Outline

GENERATOR = "kiesa build switches (kiesa/layout/finger.py)"

# Tap to diffusion gap, kept above the poly end and both tap spacings
TAP_GAP_NM = 400

# Gap from the diffusion to the gate bar
BAR_GAP_NM = 200


# Smallest finger that holds both buses with their vias
FINGER_WIDTH_MIN_NM = 1500

# Thick-oxide marker that Magic grows around diffusion and taps
HVI_MARGIN_NM = 185

# Poly contact implant that Magic grows around the gate contact
NPC_MARGIN_NM = 100

# Gap from the diffusion edge to the metal2 buses
BUS_EDGE_NM = 30

# Metal2 past the end of a via1 column
VIA_END_NM = 60


@dataclass(frozen=True)
class FingerPlan(Outline):
    """Placement of a finger switch, in nanometres."""
    device: str
    finger_width: int
    finger_count: int
    length: int
    strip: int
    end_strip: int
    diffusion_width: int
    bottom: int
    top: int
    left: int
    right: int

    def strip_left(self, index):
        """Left edge of diffusion strip index."""
        if index == 0:
            return 0
        return self.end_strip + index * self.length + (index - 1) * self.strip

    def strip_width(self, index):
        if index in (0, self.finger_count):
            return self.end_strip
        return self.strip

    def contact_left(self, rules, index):
        """Left edge of the contact in strip index."""
        left = self.strip_left(index)
        if index == 0:
            return self.end_strip - rules.nm("licon_to_gate") - rules.nm("licon_width")
        if index == self.finger_count:
            return left + rules.nm("licon_to_gate")
        return left + (self.strip - rules.nm("licon_width")) // 2

    def gate_left(self, index):
        return self.end_strip + index * (self.length + self.strip)

    def is_source(self, index):
        """Even strips are sources, odd strips drains."""
        return index % 2 == 0

    def gate_edges(self, index):
        """Gate edges that a strip feeds, one at either end of the row."""
        return 1 if index in (0, self.finger_count) else 2

    def bus_spans(self, rules):
        """Bottom and top of the source bus, then of the drain bus."""
        split = self.finger_width // 2
        gap = rules.nm("met2_wide_spacing")
        source = (BUS_EDGE_NM, split - gap // 2)
        drain = (split + gap // 2, self.finger_width - BUS_EDGE_NM)
        return source, drain

    def via_span(self, rules, index):
        """Bottom and top of the via1 column of strip index, on its own bus."""
        source, drain = self.bus_spans(rules)
        bottom, top = source if self.is_source(index) else drain
        return bottom + VIA_END_NM, top - VIA_END_NM


def plan_finger(rules, device, finger_width_nm, finger_count):
    """Place a finger switch from the rule file."""
    if device not in ("nfet", "pfet"):
        raise ValueError(f"unknown device {device}")
    if finger_count < 1:
        raise ValueError("a finger switch needs at least one finger")
    if finger_width_nm < FINGER_WIDTH_MIN_NM or finger_width_nm % 10:
        raise ValueError(f"finger width {finger_width_nm} nm is below "
                         f"{FINGER_WIDTH_MIN_NM} nm or off the 10 nm grid")

    # Strips and gates
    length = rules.nm("d1")
    strip = rules.nm("d5")
    end_strip = (rules.nm("licon_to_gate") + rules.nm("licon_width")
                 + rules.nm("diffusion_over_licon_end"))
    diffusion_width = 2 * end_strip + finger_count * length + (finger_count - 1) * strip

    # Tap below, gate bar above
    tap_height = rules.nm("licon_width") + 2 * rules.nm("diffusion_over_licon_end")
    tap_bottom = -TAP_GAP_NM - tap_height
    contact_top = (finger_width_nm + BAR_GAP_NM + rules.nm("poly_over_licon_end")
                   + rules.nm("licon_width"))
    top = contact_top + NPC_MARGIN_NM

    # Outline of the n-well or of the thick-oxide marker
    margin = rules.nm("nwell_over_pdiffusion") if device == "pfet" else HVI_MARGIN_NM
    return FingerPlan(device, finger_width_nm, finger_count, length, strip, end_strip,
                      diffusion_width, tap_bottom - margin, top, -margin,
                      diffusion_width + margin)


def finger_tcl(rules, cell, plan, gds_path):
    """Return the Magic Tcl that draws one finger switch."""
    magic = MagicScript(cell, GENERATOR)
    nfet = plan.device == "nfet"
    diffusion, contact = ("mvndiff", "mvndc") if nfet else ("mvpdiff", "mvpdc")
    tap, tap_contact = ("mvpsd", "mvpsc") if nfet else ("mvnsd", "mvnsc")
    width = plan.finger_width
    licon = rules.nm("licon_width")
    end = rules.nm("diffusion_over_licon_end")
    li_end = rules.nm("li_over_licon_end")
    via = rules.nm("via1_width")
    met1_half = via // 2

    # Well of the pfet
    if not nfet:
        well = rules.nm("nwell_over_pdiffusion")
        magic.paint("nwell", plan.left, plan.bottom, plan.right, width + well)

    # Diffusion
    magic.paint(diffusion, 0, 0, plan.diffusion_width, width)

    # Gate fingers and bar
    bar_bottom = width + BAR_GAP_NM
    bar_height = licon + 2 * rules.nm("poly_over_licon_end")
    first_gate = plan.gate_left(0)
    last_gate = plan.gate_left(plan.finger_count - 1) + plan.length
    for index in range(plan.finger_count):
        left = plan.gate_left(index)
        magic.paint("poly", left, -rules.nm("poly_over_gate"), left + plan.length, bar_bottom)
    magic.paint("poly", first_gate, bar_bottom, last_gate, bar_bottom + bar_height)

    # Gate contact, li and metal1 bar
    pc_bottom = bar_bottom + rules.nm("poly_over_licon_end")
    pc_left = first_gate + rules.nm("poly_over_licon")
    pc_right = last_gate - rules.nm("poly_over_licon")
    magic.paint("pc", pc_left, pc_bottom, pc_right, pc_bottom + licon)
    magic.paint("li", pc_left - li_end, pc_bottom, pc_right + li_end, pc_bottom + licon)
    magic.paint("mcon", pc_left, pc_bottom, pc_right, pc_bottom + licon)
    met1_over = rules.nm("met1_over_mcon")
    met1_end = rules.nm("met1_over_mcon_end")
    gate_metal = (pc_left - met1_end, pc_bottom - met1_over,
                  pc_right + met1_end, pc_bottom + licon + met1_over)
    magic.paint("metal1", *gate_metal)
    magic.label("G", "metal1", *gate_metal)

    # Source and drain strips
    (source_bottom, source_top), drain_bus_y = plan.bus_spans(rules)
    centres = []
    for index in range(plan.finger_count + 1):
        left = plan.contact_left(rules, index)
        centre = left + licon // 2
        centres.append(centre)
        magic.paint(contact, left, end, left + licon, width - end)
        magic.paint("li", left, end - li_end, left + licon, width - end + li_end)
        magic.paint("mcon", left, end, left + licon, width - end)
        magic.paint("metal1", centre - met1_half, 0, centre + met1_half, width)

        # Tie sources below the split and drains above it
        via_bottom, via_top = plan.via_span(rules, index)
        magic.paint("via1", centre - met1_half, via_bottom, centre + met1_half, via_top)

    # Source and drain buses
    bus_left = centres[0] - met1_half - 60
    bus_right = centres[-1] + met1_half + 60
    magic.paint("metal2", bus_left, source_bottom, bus_right, source_top)
    magic.label("S", "metal2", bus_left, source_bottom, bus_right, source_top)
    magic.paint("metal2", bus_left, drain_bus_y[0], bus_right, drain_bus_y[1])
    magic.label("D", "metal2", bus_left, drain_bus_y[0], bus_right, drain_bus_y[1])

    # Body tap
    tap_top = -TAP_GAP_NM
    tap_bottom = tap_top - licon - 2 * end
    tap_end = rules.nm("tap_over_licon_end")
    magic.paint(tap, 0, tap_bottom, plan.diffusion_width, tap_top)
    magic.paint(tap_contact, tap_end, tap_bottom + end, plan.diffusion_width - tap_end,
                tap_top - end)
    magic.paint("li", tap_end - li_end, tap_bottom + end, plan.diffusion_width - tap_end + li_end,
                tap_top - end)
    magic.paint("mcon", tap_end, tap_bottom + end, plan.diffusion_width - tap_end, tap_top - end)
    body_metal = (tap_end - met1_end, tap_bottom + end - met1_over,
                  plan.diffusion_width - tap_end + met1_end, tap_top - end + met1_over)
    magic.paint("metal1", *body_metal)
    magic.label("B", "metal1", *body_metal)

    return magic.finish(gds_path)
