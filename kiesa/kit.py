"""Process kit lookup"""

import os
from pathlib import Path


class KitError(RuntimeError):
    """The process kit is missing or incomplete."""


def kit_root(kit=None):
    """Return the folder of an installed kit, by name or from $PDK."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    name = kit or os.environ.get("PDK", "sky130A")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {pdk_root}")
    return root


def model_library(kit=None):
    """Return the combined ngspice model library of a kit."""
    library = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"kit has no combined model library at {library}")
    return library


def magic_rc(kit=None):
    """Return the Magic start-up file of a kit."""
    root = kit_root(kit)
    rc = root / "libs.tech" / "magic" / f"{root.name}.magicrc"
    if not rc.is_file():
        raise KitError(f"kit has no Magic start-up file at {rc}")
    return rc


def magic_tech(kit=None):
    """Return the Magic technology file of a kit."""
    root = kit_root(kit)
    tech = root / "libs.tech" / "magic" / f"{root.name}.tech"
    if not tech.is_file():
        raise KitError(f"kit has no Magic technology file at {tech}")
    return tech
