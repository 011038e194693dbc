import os
from contextlib import contextmanager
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


@contextmanager
def replacing(path):
    """A path beside the given one to write to; once the block ends without an error it is renamed onto the given
    path, so that an interrupted or failed write leaves the earlier file whole, or no file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # the suffix stays last, because numpy, matplotlib and klayout choose the format from it
    partial = path.with_name(f".{path.stem}.{os.getpid()}.part{path.suffix}")
    try:
        yield partial
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write_text(path, text):
    """Write a whole text file in place of any earlier one."""
    with replacing(path) as partial:
        partial.write_text(text)
    return Path(path)
