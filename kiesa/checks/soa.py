"""Device-voltage check"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

# Kit devices whose terminal voltages are checked
MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")

# Terminals of a MOS instance, in netlist order
TERMINALS = ("drain", "gate", "source", "bulk")

# Checked quantities: design key, printed symbol, terminals whose difference is taken
QUANTITIES = {
    "gate_source": ("gate_source_max", "Vgs", "gate", "source"),
    "gate_drain": ("gate_drain_max", "Vgd", "gate", "drain"),
    "drain_source": ("drain_source_max", "Vds", "drain", "source"),
}

# Names of the global ground that may stand in for a node missing from the record
GROUND_NAMES = ("0", "vss", "gnd")

DESIGN = Path("design") / "sar10.toml"
LIMITS_TABLE = "device_voltage_v"


class SoaError(ValueError):
    """The check cannot run on its input."""


@dataclass(frozen=True)
class Device:
    """One thick-oxide MOS instance of a cell."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model.lower() else "nfet"


@dataclass(frozen=True)
class Peak:
    """Largest magnitude of one terminal voltage over the record."""

    value_v: float
    time_s: float
    limit_v: float

    @property
    def passed(self):
        return self.value_v <= self.limit_v


@dataclass(frozen=True)
class Stress:
    """Peaks of the three terminal voltages of one device."""

    device: Device
    gate_source: Peak
    gate_drain: Peak
    drain_source: Peak

    @property
    def peaks(self):
        return {quantity: getattr(self, quantity) for quantity in QUANTITIES}

    @property
    def passed(self):
        return all(peak.passed for peak in self.peaks.values())

    def line(self):
        parts = []
        for quantity, peak in self.peaks.items():
            symbol = QUANTITIES[quantity][1]
            parts.append(f"|{symbol}| {peak.value_v:.2f} V at {peak.time_s * 1e9:.1f} ns")
        verdict = "PASS" if self.passed else "FAIL"
        return f"device {self.device.name} {self.device.kind}: {', '.join(parts)} {verdict}"


@dataclass(frozen=True)
class Verdict:
    """Stress of every device of a cell and the worst device of each quantity."""

    stresses: tuple
    worst: dict

    @property
    def failed(self):
        return sum(not stress.passed for stress in self.stresses)

    @property
    def passed(self):
        return self.failed == 0


def logical_lines(text):
    """Return (line number, words) of each statement, comments dropped and continuations joined."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # Join a continuation to the statement before it
        if words[0].startswith("+"):
            if not statements:
                raise SoaError(f"line {number} continues no statement")
            rest = [words[0][1:]] if len(words[0]) > 1 else []
            statements[-1][1].extend(rest + words[1:])
            continue
        statements.append((number, words))
    return statements


def cell_statements(text, cell):
    """Return the statements between .subckt CELL and its .ends."""
    statements = logical_lines(text)
    body, depth = None, 0
    for number, words in statements:
        keyword = words[0].lower()

        # Start of the cell, matched without case as ngspice does
        if body is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1].lower() == cell.lower():
                body, depth = [], 1
            continue

        # Definitions nested in the cell hold none of its own devices
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return body
        elif depth == 1:
            body.append((number, words))

    if body is None:
        cells = [words[1] for _, words in statements
                 if words[0].lower() == ".subckt" and len(words) >= 2]
        held = ", ".join(cells) or "no .subckt"
        raise SoaError(f"no .subckt {cell} in the netlist, which holds {held}")
    raise SoaError(f".subckt {cell} has no .ends")


def read_devices(text, cell):
    """Return the thick-oxide MOS devices of one cell of a SPICE netlist.

    A device is an X instance whose fifth word after its name is one of
    MODELS. Other instances and elements are passed over.
    """
    devices = []
    for number, words in cell_statements(text, cell):
        if not words[0].lower().startswith("x"):
            continue

        # Nodes and model, the words before the first parameter
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        models = [index for index, word in enumerate(positional) if word.lower() in MODELS]
        if not models:
            continue

        # Reject a MOS line whose model does not follow exactly four nodes
        model = positional[models[0]]
        if models[0] != len(TERMINALS):
            raise SoaError(f"line {number}: {words[0]} gives {models[0]} nodes before its model "
                           f"{model}; a MOS needs {len(TERMINALS)}, {' '.join(TERMINALS)}")
        if len(positional) != len(TERMINALS) + 1:
            raise SoaError(f"line {number}: {words[0]} has words between its model {model} "
                           f"and its parameters")
        drain, gate, source, bulk, model = positional
        devices.append(Device(words[0], model, drain, gate, source, bulk))

    if not devices:
        raise SoaError(f".subckt {cell} holds no {' or '.join(MODELS)}, so there is nothing to check")
    return devices


def read_waveforms(path):
    """Read an ngspice wrdata file into {vector name: column}, time first.

    The file must be written with wr_vecnames and wr_singlescale, so that
    its first line names the vectors, time first, and every row holds one
    time point.
    """
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"no waveform file at {path}")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise SoaError(f"{path} is empty")

    # Header of vector names, time first
    names = lines[0][1]
    if names[0].lower() != "time":
        raise SoaError(f"{path} does not start with a header line whose first name is time; "
                       f"write it with set wr_vecnames and set wr_singlescale")
    folded = [name.lower() for name in names]
    twice = sorted({name for name in folded if folded.count(name) > 1})
    if twice:
        raise SoaError(f"{path} names {', '.join(twice)} more than once")

    # Rows of finite numbers, one a time point
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise SoaError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SoaError(f"{path}:{number}: a value is not a number, in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SoaError(f"{path}:{number}: a value is not finite, in {' '.join(words)!r}")
        rows.append(values)
    if not rows:
        raise SoaError(f"{path} holds a header and no time point")

    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise SoaError(f"{path}: the time goes back")
    return {name: table[:, index] for index, name in enumerate(names)}


def bare_name(vector):
    """Return a vector name without its v( ), in lower case."""
    name = vector.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def node_voltage(waveforms, prefix, net, grounds=("0",), ports=None):
    """Return the voltage of one net of the instance prefix over the record.

    The net is read as v(PREFIX.NET) or PREFIX.NET. ngspice records a port of
    the instance only under the bench's net, so ports maps a port net to that
    net, which is read unprefixed. A net named in grounds may also appear
    unprefixed, as a global net does, and is 0 V when the record lacks it.
    Any other net missing from the record is an error.
    """
    outer = {key.lower(): value for key, value in (ports or {}).items()}.get(net.lower())
    if outer is not None:
        return node_voltage(waveforms, "", outer, grounds)
    unknown = [name for name in grounds if name.lower() not in GROUND_NAMES]
    if unknown:
        raise SoaError(f"{', '.join(unknown)} cannot stand for ground; "
                       f"only {', '.join(GROUND_NAMES)} may")
    vectors = list(waveforms)
    time = waveforms[vectors[0]]

    # Names the net may go by, the scale left out
    wanted = {f"{prefix}.{net}".lower() if prefix else net.lower()}
    grounded = net.lower() in (name.lower() for name in grounds)
    if grounded:
        wanted.add(net.lower())
    found = [vector for vector in vectors[1:] if bare_name(vector) in wanted]

    if len(found) > 1:
        raise SoaError(f"net {net} of {prefix} is recorded more than once, as {', '.join(found)}")
    if found:
        return waveforms[found[0]]
    if grounded:
        return numpy.zeros_like(time)
    name = f"{prefix}.{net}" if prefix else net
    raise SoaError(f"the waveforms hold no v({name}) or {name}; record every terminal "
                   f"of the cell, or let a global ground ({', '.join(GROUND_NAMES)}) be 0 V")


def limit_values(limits):
    """Return the limits as finite positive floats by quantity."""
    values = {}
    for quantity in QUANTITIES:
        value = limits.get(quantity) if isinstance(limits, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise SoaError(f"limit {quantity} is {value!r}, not a positive number of volts")
        values[quantity] = float(value)
    return values


def peak(difference, time, limit):
    """Return the Peak of the magnitude of one terminal voltage."""
    magnitude = numpy.abs(difference)
    index = int(numpy.argmax(magnitude))
    return Peak(float(magnitude[index]), float(time[index]), limit)


def check(devices, waveforms, prefix, limits, grounds=("0",), ports=None):
    """Return the Verdict of each device's terminal voltages against the limits.

    limits holds the magnitudes gate_source, gate_drain and drain_source in
    V. A peak equal to its limit passes.
    """
    limits = limit_values(limits)
    if not devices:
        raise SoaError("no device to check")
    time = next(iter(waveforms.values()))

    stresses = []
    for device in devices:
        voltages = {terminal: node_voltage(waveforms, prefix, getattr(device, terminal), grounds,
                                           ports)
                    for terminal in ("drain", "gate", "source")}
        peaks = {}
        for quantity, (_, _, positive, negative) in QUANTITIES.items():
            difference = voltages[positive] - voltages[negative]
            peaks[quantity] = peak(difference, time, limits[quantity])
        stresses.append(Stress(device, **peaks))

    # Worst device of each quantity, the first in the netlist on a tie
    worst = {}
    for quantity in QUANTITIES:
        worst[quantity] = max(stresses, key=lambda stress: getattr(stress, quantity).value_v)
    return Verdict(tuple(stresses), worst)


def read_limits(path):
    """Return the device-voltage limits of a design file by quantity."""
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"no design file at {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SoaError(f"{path} is not valid TOML: {error}") from None
    table = design.get(LIMITS_TABLE)
    if not isinstance(table, dict):
        raise SoaError(f"{path} has no [{LIMITS_TABLE}] table")

    limits = {}
    for quantity, (key, _, _, _) in QUANTITIES.items():
        if key not in table:
            raise SoaError(f"{path} gives no {LIMITS_TABLE}.{key}")
        limits[quantity] = table[key]
    try:
        return limit_values(limits)
    except SoaError as error:
        raise SoaError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kiesa check soa",
        description="fail a cell in which a thick-oxide device sees more than its rated voltages")
    parser.add_argument("netlist", help="SPICE netlist that defines the cell")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("waveform", help="ngspice wrdata file, written with wr_vecnames and wr_singlescale")
    parser.add_argument("prefix", help="instance of the cell in the bench, such as xdut")
    parser.add_argument("--limits", default=str(DESIGN), help=f"design file, {DESIGN} by default")
    parser.add_argument("--port", action="append", default=[], metavar="NET=NODE",
                        help="bench node that a port net of the cell is wired to; may be "
                             "given more than once")
    parser.add_argument("--ground", action="append", choices=GROUND_NAMES,
                        help="global ground that is 0 V when the record lacks it, 0 by default; "
                             "may be given more than once")
    args = parser.parse_args(argv)
    grounds = tuple(args.ground or ("0",))

    # Cannot run
    try:
        ports = {}
        for entry in args.port:
            net, separator, node = entry.partition("=")
            if not separator or not net or not node:
                raise SoaError(f"--port {entry!r} is not NET=NODE")
            ports[net] = node
        limits = read_limits(args.limits)
        print(f"limits from {args.limits}: |Vgs| {limits['gate_source']:g} V, "
              f"|Vgd| {limits['gate_drain']:g} V, |Vds| {limits['drain_source']:g} V")
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise SoaError(f"no netlist at {netlist}")
        devices = read_devices(netlist.read_text(errors="replace"), args.cell)
        noun = "device" if len(devices) == 1 else "devices"
        print(f"{len(devices)} {noun} of {args.cell} in {netlist}")
        waveforms = read_waveforms(args.waveform)
        time = next(iter(waveforms.values()))
        print(f"{len(waveforms) - 1} vectors and {len(time)} time points to "
              f"{time[-1] * 1e9:.1f} ns in {args.waveform}")
        verdict = check(devices, waveforms, args.prefix, limits, grounds, ports)
    except SoaError as error:
        print(f"kiesa check soa: {error}", file=sys.stderr)
        print(f"device voltages of {args.cell}: NOT CHECKED")
        return 2

    # One line a device, then the worst of each quantity
    for stress in verdict.stresses:
        print(stress.line())
    for quantity, stress in verdict.worst.items():
        symbol = QUANTITIES[quantity][1]
        print(f"worst |{symbol}|: {stress.device.name}, {getattr(stress, quantity).value_v:.2f} V")

    if verdict.failed:
        noun = "device" if verdict.failed == 1 else "devices"
        print(f"device voltages of {args.cell}: FAIL ({verdict.failed} {noun} over a limit)")
        return 1
    print(f"device voltages of {args.cell}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
