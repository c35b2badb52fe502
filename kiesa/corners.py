"""Specification corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"


def read_corners(limits_file):
    """Read the corners of a specification table."""
    path = Path(limits_file)
    if not path.is_file():
        raise FileNotFoundError(f"no specification table at {path}")
    table = tomllib.loads(path.read_text())
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]),
                                  float(entry["vdd"]), float(entry["temp"]),
                                  str(entry.get("res", "typical"))))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner entry {entry} is incomplete: {error}")
    if not corners:
        raise ValueError(f"{path} names no corner")
    return corners


def switch_corners(root="."):
    """Return the corners of the switch specification."""
    return read_corners(Path(root) / "signoff" / "switches.limits.toml")
