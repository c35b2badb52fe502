"""Extracted switch sizes against Kiesa's model"""

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kiesa.switches import DEVICES

MODELS = tuple(f"sky130_fd_pr__{name}" for name in DEVICES.values())

# Terminals of a switch device: D G S B
TERMINALS = 4


class ExtractedError(ValueError):
    """An extracted netlist or a prediction is missing or garbled."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width_um: float
    length_um: float
    multiplier: float

    @property
    def w_over_l(self):
        return self.multiplier * self.width_um / self.length_um

    @property
    def gate_area_um2(self):
        return self.multiplier * self.width_um * self.length_um


@dataclass(frozen=True)
class Ratio:
    cell: str
    style: str
    effective: float
    predicted: float
    extracted: float
    devices: int
    extracted_gate_um2: float = 0.0
    drawn_gate_um2: float = 0.0

    @property
    def ratio(self):
        return self.extracted / self.effective


def _number(path, number, key, text):
    """Read one positive, finite parameter value."""
    try:
        value = float(text)
    except ValueError:
        raise ExtractedError(f"{path}:{number}: {key}={text} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ExtractedError(f"{path}:{number}: {key}={text} is not positive")
    return value


def _device(path, number, text):
    """Read one transistor line: name, four terminals, model, key=value parameters."""
    fields = text.split()
    positional = [field for field in fields if "=" not in field]
    parameters = [field for field in fields if "=" in field]
    if fields[:len(positional)] != positional:
        raise ExtractedError(f"{path}:{number}: parameters before the model in {text!r}")
    if len(positional) != TERMINALS + 2:
        raise ExtractedError(f"{path}:{number}: expected a name, {TERMINALS} terminals and a "
                             f"model, got {text!r}")
    model = positional[-1]
    if model not in MODELS:
        raise ExtractedError(f"{path}:{number}: model {model} is not one of {MODELS}")

    # Parameters
    values = {}
    for field in parameters:
        key, _, value = field.partition("=")
        if not key or not value:
            raise ExtractedError(f"{path}:{number}: unparsed parameter {field!r}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ExtractedError(f"{path}:{number}: device {positional[0]} has no {key}=")
    multiplier = _number(path, number, "m", values["m"]) if "m" in values else 1.0
    return Device(positional[0], model, _number(path, number, "w", values["w"]),
                  _number(path, number, "l", values["l"]), multiplier)


def read_devices(path):
    """Read the transistors of one extracted netlist, refusing any line it cannot place."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no extracted netlist at {path}")

    # Join continuation lines
    statements = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise ExtractedError(f"{path}:{number}: continuation before any line")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + text[1:])
            continue
        statements.append((number, text))

    # Sort every statement
    devices = []
    subcircuits = 0
    for number, text in statements:
        head = text.split()[0].lower()
        if head == ".subckt":
            subcircuits += 1
        elif head == ".ends":
            continue
        elif head[0] in "cr" and len(text.split()) == 4:
            continue
        elif head[0] in "xm":
            devices.append(_device(path, number, text))
        else:
            raise ExtractedError(f"{path}:{number}: unparsed line {text!r}")
    if subcircuits != 1:
        raise ExtractedError(f"{path} holds {subcircuits} subcircuits, not one")
    if not devices:
        raise ExtractedError(f"{path} holds no transistor")
    return devices


def read_effective(path):
    """Return {cell: (style, Kiesa's W/L, predicted extracted W/L)} from the predictions."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no predictions file at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ExtractedError(f"{path} is not valid TOML: {error}")
    if not table:
        raise ExtractedError(f"{path} holds no switch")
    cells = {}
    for cell, entry in table.items():
        style = entry.get("style")
        if style == "finger":
            keys = ("w_over_l", "w_over_l")
        elif style in ("waffle", "asymmetric_waffle", "cut_waffle"):
            keys = ("w_over_l_effective", "w_over_l_extracted")
        else:
            raise ExtractedError(f"{path}: switch {cell} has style {style!r}")
        values = [entry.get(key) for key in keys]
        for key, value in zip(keys, values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ExtractedError(f"{path}: switch {cell} has no positive {key}")
        cells[cell] = (style, float(values[0]), float(values[1]))
    return cells


def signoff_extract(root, config, cells, style):
    """Run signoff's extraction of the cells, which writes build/extracted/CELL.spice."""
    command = ["signoff", "extract", str(config), "-D", f"style={style}", *cells]
    print(" ".join(command))
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractedError("the signoff command is not installed")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise ExtractedError(f"signoff extract exited with {result.returncode}:\n{tail}")


def ratios(root, config, predictions, cells=(), extract=signoff_extract, gate_area=None):
    """Extract every switch and compare Magic's W/L with Kiesa's (W/L)eff."""
    root = Path(root)
    effective = read_effective(root / predictions)
    names = list(cells) or list(effective)
    for name in names:
        if name not in effective:
            raise ExtractedError(f"{name} is not a generated switch")

    # Remove old netlists so that a failed extraction cannot pass
    folder = root / "build" / "extracted"
    for name in names:
        (folder / f"{name}.spice").unlink(missing_ok=True)

    # Extract each style under its own variant of the configuration
    styles = []
    for name in names:
        if effective[name][0] not in styles:
            styles.append(effective[name][0])
    for style in styles:
        extract(root, config, [name for name in names if effective[name][0] == style], style)

    # Sum W/L over the devices of each cell
    rows = []
    for name in names:
        devices = read_devices(folder / f"{name}.spice")
        style, kiesa, predicted = effective[name]
        rows.append(Ratio(name, style, kiesa, predicted,
                          sum(device.w_over_l for device in devices), len(devices),
                          sum(device.gate_area_um2 for device in devices),
                          (gate_area or drawn_gate_area_um2)(
                              root / "build" / "gds" / f"{name}.gds")))
    return rows


def drawn_gate_area_um2(gds):
    """Area of poly over diffusion in a cell's GDS, the channel as drawn."""
    import klayout.db as klayout

    gds = Path(gds)
    if not gds.is_file():
        raise ExtractedError(f"no GDS at {gds}")
    layout = klayout.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    regions = []
    for layer, datatype in ((65, 20), (66, 20)):
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise ExtractedError(f"{gds} has no layer {layer}/{datatype}")
        regions.append(klayout.Region(cell.begin_shapes_rec(index)))
    gate = regions[0] & regions[1]
    return gate.area() * layout.dbu ** 2


def table_text(rows):
    """Return the ratio table."""
    header = (f"{'cell':<34} {'style':<18} {'Kiesa (W/L)eff':>14} {'predicted W/L':>13} "
              f"{'Magic W/L':>10} {'devices':>7} {'ratio':>6} {'gate um2':>9} "
              f"{'Magic um2':>9}")
    lines = [header]
    for row in rows:
        lines.append(f"{row.cell:<34} {row.style:<18} {row.effective:>14.4g} "
                     f"{row.predicted:>13.4g} {row.extracted:>10.4g} {row.devices:>7} "
                     f"{row.ratio:>6.3f} {row.drawn_gate_um2:>9.3f} "
                     f"{row.extracted_gate_um2:>9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kiesa ratios",
        description="Extract every generated switch with signoff and print Magic's W/L "
                    "beside Kiesa's (W/L)eff.")
    parser.add_argument("cells", nargs="*", help="switches to compare (default: every one)")
    parser.add_argument("--config", default="signoff/switches.toml",
                        help="signoff configuration that lists the switches")
    parser.add_argument("--predictions", default="cells/switch_predictions.toml",
                        help="predictions that kiesa build switches wrote")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    try:
        rows = ratios(args.root, args.config, args.predictions, args.cells)
    except ExtractedError as error:
        print(f"kiesa ratios: {error}", file=sys.stderr)
        return 1
    print(table_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
