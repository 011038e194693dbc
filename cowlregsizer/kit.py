import os
import re
from pathlib import Path

from cowlregsizer import InputError, read_file


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT: not set")
    if not Path(root).is_dir():
        raise InputError(f"PDK_ROOT: {root} is not a folder")
    return Path(root)


def resolve(name, source="kit"):
    """Return the kit folder, refusing any name that is not installed under PDK_ROOT."""
    root = pdk_root()
    folder = root / str(name)
    if not name or "/" in str(name) or not (folder / "libs.tech").is_dir():
        raise InputError(f"{source}: {name} is not a kit under PDK_ROOT ({root})")
    return folder


def corner_parameter(name, kind, corner, kit="sky130A"):
    """A parameter of the combined library's resistor or capacitor corner files (kind res or cap, corner nom,
    low or high), with the corner factor of 1 that the library's corner sections set."""
    path = resolve(kit) / "libs.tech" / "combined" / "continuous" / f"parameters_{kind}_{corner}.spice"
    text = read_file(path)
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                      rf"([-+0-9.eE]+)\s*\}}", text, re.M)
    if not match:
        raise InputError(f"{path}: no parameter {name} of the form {{value+corner_factor*step}}")
    return float(match.group(1)) + float(match.group(2))
