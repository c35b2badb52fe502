"""Contact and strap resistance of a switch"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from kiesa.kit import magic_tech

# Resistance corners of the specification and the Magic extraction variant of each
RESISTANCE_VARIANTS = {"typical": "()", "high": "(hrhc)", "low": "(lrhc)"}

# Magic layers of each quantity, by device
MAGIC_CONTACTS = {
    "contact": {"nfet": "mvndc", "pfet": "mvpdc"},
    "mcon": {"nfet": "mcon", "pfet": "mcon"},
    "via1": {"nfet": "m2c", "pfet": "m2c"},
}
MAGIC_SHEETS = {
    "diffusion_sheet": {"nfet": "*mvndiff", "pfet": "*mvpdiff"},
    "met1_sheet": {"nfet": "allm1", "pfet": "allm1"},
    "met2_sheet": {"nfet": "allm2", "pfet": "allm2"},
}

# Parameters of the kit's resistor corner files that give the same quantities
KIT_PARAMETERS = {
    "contact": {"nfet": "rcn", "pfet": "rcp"},
    "mcon": {"nfet": "rcl1", "pfet": "rcl1"},
    "via1": {"nfet": "rcvia", "pfet": "rcvia"},
    "diffusion_sheet": {"nfet": "rdn_hv", "pfet": "rdp_hv"},
    "met1_sheet": {"nfet": "rm1", "pfet": "rm1"},
    "met2_sheet": {"nfet": "rm2", "pfet": "rm2"},
}
QUANTITIES = tuple(KIT_PARAMETERS)

# Cut arrays that Magic writes for a contact box, (border, size, space) in nm
CUTS = {"contact": (0, 170, 170), "mcon": (0, 170, 190), "via1": (55, 150, 170)}


class ContactError(ValueError):
    """A resistance or a cut count can't be found."""


@dataclass(frozen=True)
class Resistances:
    """Ohms per cut and ohms per square of one device at one resistance corner."""
    contact: float
    mcon: float
    via1: float
    diffusion_sheet: float
    met1_sheet: float
    met2_sheet: float


def _extract_blocks(tech_text):
    """Return {variant: {layers: milliohms}} of the ngspice extraction style."""
    section = re.search(r"^extract\b(.*?)^end\b", tech_text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ContactError("Magic technology file has no extract section")
    style = re.search(r"^\s*style ngspice\b(.*?)(?=^\s*style |\Z)", section.group(1),
                      re.MULTILINE | re.DOTALL)
    if not style:
        raise ContactError("Magic technology file has no ngspice extraction style")
    blocks, current = {}, None
    for line in style.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "variants":
            current = [variant.strip() for variant in " ".join(fields[1:]).split(",")]
            for variant in current:
                blocks.setdefault(variant, {})
            continue
        if fields[0] in ("resist", "contact") and current and len(fields) >= 3:
            if not re.fullmatch(r"\d+(\.\d+)?", fields[2]):
                continue
            layers = fields[1].split("/")[0].strip("()")
            for variant in current:
                blocks[variant][(fields[0], layers)] = float(fields[2])
    return blocks


def _lookup(block, kind, layer):
    """Return the milliohms of a layer, from the entry whose layer list holds it."""
    for (entry_kind, layers), value in block.items():
        if entry_kind == kind and layer in layers.split(","):
            return value
    raise ContactError(f"no {kind} resistance for {layer}")


def magic_resistances(device, resistance="typical", tech_text=None):
    """Read the resistances of a device at one resistance corner from the Magic tech file."""
    if device not in ("nfet", "pfet"):
        raise ContactError(f"unknown device {device}")
    if resistance not in RESISTANCE_VARIANTS:
        raise ContactError(f"unknown resistance corner {resistance!r}, not one of "
                           f"{tuple(RESISTANCE_VARIANTS)}")
    if tech_text is None:
        tech_text = magic_tech().read_text()
    blocks = _extract_blocks(tech_text)
    variant = RESISTANCE_VARIANTS[resistance]
    if variant not in blocks:
        raise ContactError(f"Magic technology file has no extraction variant {variant}")
    block = blocks[variant]
    values = {}
    for name, layers in MAGIC_CONTACTS.items():
        values[name] = _lookup(block, "contact", layers[device]) / 1000
    for name, layers in MAGIC_SHEETS.items():
        values[name] = _lookup(block, "resist", layers[device]) / 1000
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ContactError(f"{name} of {device} at {resistance} is {value}")
    return Resistances(**values)


def cut_count(length_nm, kind):
    """Cuts that Magic writes along a contact box of one length (CIF squares-grid)."""
    if kind not in CUTS:
        raise ContactError(f"unknown cut kind {kind!r}")
    border, size, space = CUTS[kind]
    count = (length_nm - 2 * border + space) // (size + space)
    if count < 1:
        raise ContactError(f"a {kind} box {length_nm} nm long holds no cut")
    return count


# Resistance as a sum of terms

@dataclass(frozen=True)
class Series:
    """A resistance as coefficients of the quantities, or a parallel group of such."""
    terms: dict = field(default_factory=dict)
    parallel: tuple = ()

    def value(self, resistances):
        """Ohms at one set of resistances."""
        total = sum(coefficient * getattr(resistances, name)
                    for name, coefficient in self.terms.items())
        if self.parallel:
            total += 1 / sum(1 / branch.value(resistances) for branch in self.parallel)
        return total

    def expression(self, device):
        """An ngspice expression of the kit's resistor parameters."""
        parts = [f"{coefficient:.6g}*{KIT_PARAMETERS[name][device]}"
                 for name, coefficient in self.terms.items()]
        if self.parallel:
            inverse = "+".join(f"1/({branch.expression(device)})" for branch in self.parallel)
            parts.append(f"1/({inverse})")
        return "+".join(parts) if parts else "0"


def series(**terms):
    for name in terms:
        if name not in QUANTITIES:
            raise ContactError(f"unknown quantity {name}")
    return Series(dict(terms))


# Finger switch

def finger_terminals(rules, plan):
    """Source and drain resistance of a finger switch, as Series of the quantities.

    Each strip joins its gate edges to its metal2 bus through the diffusion
    between contact and gate, the contact and mcon cuts along the strip, the
    metal1 strip and the via1 column on the bus. The channel current is taken
    as even along every gate edge, so a strip that feeds two edges carries twice
    the current of an end strip, and each strip's resistance counts with the
    square of its share of the current. The metal1 strip carries the current
    of the part of the finger outside its via1 column to that column, and the
    metal2 bus carries every strip's current to one end of the bus.
    """
    width = plan.finger_width
    contact_length = width - 2 * rules.nm("diffusion_over_licon_end")
    contacts = cut_count(contact_length, "contact")
    mcons = cut_count(contact_length, "mcon")
    gap = rules.nm("licon_to_gate")
    strap_width = rules.nm("via1_width")
    edges_total = 2 * plan.finger_count

    # Strips of each terminal
    terminals = {True: {}, False: {}}
    for index in range(plan.finger_count + 1):
        bottom, top = plan.via_span(rules, index)
        vias = cut_count(top - bottom, "via1")
        outside = width - (top - bottom)
        edges = plan.gate_edges(index)
        share = (edges / (edges_total / 2)) ** 2
        strip = {
            "contact": share / contacts,
            "mcon": share / mcons,
            "via1": share / vias,
            "diffusion_sheet": share * gap / (edges * width),
            "met1_sheet": share * outside ** 3 / (3 * strap_width * width ** 2),
        }
        terminal = terminals[plan.is_source(index)]
        for name, coefficient in strip.items():
            terminal[name] = terminal.get(name, 0) + coefficient

    # Metal2 bus to one end
    centres = [plan.contact_left(rules, index) + rules.nm("licon_width") // 2
               for index in range(plan.finger_count + 1)]
    span = centres[-1] - centres[0]
    source_span, drain_span = plan.bus_spans(rules)
    for is_source, (bottom, top) in ((True, source_span), (False, drain_span)):
        terminals[is_source]["met2_sheet"] = span / (3 * (top - bottom))
    return Series(terminals[True]), Series(terminals[False])


# Terminal resistance of an extracted netlist

def extracted_terminal_ohm(path, port):
    """Resistance from a port to the device terminals on its net, in a Magic rc netlist.

    Every device terminal on the port's net is shorted to the others, which is
    what the channel does when it conducts along its whole width, and the
    wire resistors between them and the port are reduced to one value.
    """
    path = Path(path)
    if not path.is_file():
        raise ContactError(f"no extracted netlist at {path}")
    resistors, terminals = [], set()
    on_net = lambda node: node == port or node.startswith(f"{port}__")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("Rw"):
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise ContactError(f"{path}:{number}: garbled resistor {line!r}")
            if not math.isfinite(value) or value <= 0:
                raise ContactError(f"{path}:{number}: resistor of {value} ohm")
            if on_net(fields[1]) and on_net(fields[2]):
                resistors.append((fields[1], fields[2], value))
        elif fields[0][0] in "Xx":
            terminals.update(node for node in fields[1:5] if on_net(node))
    if not resistors:
        raise ContactError(f"{path} holds no wire resistor on {port}")
    if not terminals:
        raise ContactError(f"{path} holds no device terminal on {port}")

    # Conductance matrix with the terminals as one grounded node
    name = lambda node: "terminals" if node in terminals else node
    nodes = sorted({name(node) for a, b, _ in resistors for node in (a, b)} - {"terminals"})
    if port in terminals or port not in nodes:
        raise ContactError(f"{path}: port {port} is no wire node apart from the terminals")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        a, b = name(a), name(b)
        if a == b:
            continue
        for node in (a, b):
            if node in index:
                matrix[index[node], index[node]] += 1 / value
        if a in index and b in index:
            matrix[index[a], index[b]] -= 1 / value
            matrix[index[b], index[a]] -= 1 / value
    current = numpy.zeros(len(nodes))
    current[index[port]] = 1.0
    try:
        voltage = numpy.linalg.solve(matrix, current)
    except numpy.linalg.LinAlgError:
        raise ContactError(f"{path}: port {port} has no wire path to a device terminal")
    return float(voltage[index[port]])
