import os
from pathlib import Path

from cowlregsizer import InputError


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
