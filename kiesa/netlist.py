"""Schematic writers"""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def finger_schematic(cell, device, finger_width_um, finger_count, length_um,
                     target_ohm, worst_corner, generator):
    """Return the SPICE schematic of a finger switch, one instance a finger."""
    fingers = []
    for index in range(finger_count):
        # Alternate the drain and source strips as the layout does
        drain, source = ("D", "S") if index % 2 == 0 else ("S", "D")
        fingers.append({"index": index + 1, "drain": drain, "source": source})
    template = ENVIRONMENT.get_template("finger_switch.spice.j2")
    return template.render(cell=cell, device=device, finger_width_um=f"{finger_width_um:g}",
                           finger_count=finger_count, length_um=f"{length_um:g}",
                           target_ohm=f"{target_ohm:g}", worst_corner=worst_corner,
                           fingers=fingers, generator=generator)


def waffle_schematic(cell, device, style, horizontal_lines, vertical_lines, extracted,
                     w_over_l_effective, target_ohm, worst_corner, generator):
    """Return the SPICE schematic of a waffle switch with the extractor's W and L.

    extracted is the ExtractedSize that kiesa.layout.waffle predicts, so the
    schematic matches Magic's device within LVS's size tolerance.
    """
    template = ENVIRONMENT.get_template("waffle_switch.spice.j2")
    return template.render(cell=cell, device=device, style=style,
                           horizontal_lines=horizontal_lines, vertical_lines=vertical_lines,
                           length_um=f"{extracted.length_nm / 1000:g}",
                           width_um=f"{extracted.width_nm / 1000:g}",
                           devices=extracted.devices,
                           w_over_l_effective=f"{w_over_l_effective:.4g}",
                           target_ohm=f"{target_ohm:g}", worst_corner=worst_corner,
                           generator=generator)
