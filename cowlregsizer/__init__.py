from pathlib import Path

import yaml


class InputError(Exception):
    """Bad or missing input, reported as one line naming the file and field."""


def read_file(path, binary=False):
    """A file's text, or its bytes; a missing file is an input error."""
    path = Path(path)
    try:
        return path.read_bytes() if binary else path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None


def read_mapping(path, keys=()):
    """A YAML file whose top is a mapping holding every key asked for."""
    path = Path(path)
    try:
        data = yaml.safe_load(read_file(path))
    except yaml.YAMLError as error:
        raise InputError(f"{path}: not YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(data, dict):
        raise InputError(f"{path}: expected a mapping at the top")
    for key in keys:
        if key not in data:
            raise InputError(f"{path.name}: {key}: missing")
    return data
