import math
import os
from contextlib import contextmanager
from pathlib import Path

import yaml


class InputError(Exception):
    """Bad or missing input, reported as one line naming the file and field."""


class OutsideTable(InputError):
    """A lookup at a point that a gm/ID table does not cover."""


def read_file(path, binary=False):
    """A file's text, or its bytes; a missing file is an input error."""
    path = Path(path)
    try:
        return path.read_bytes() if binary else path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise InputError(f"{path}: a folder, not a file") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror or error})") from None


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
    except OSError as error:
        raise InputError(f"{path}: not written ({error.strerror or error}); any earlier file is left as it was") \
            from None
    finally:
        partial.unlink(missing_ok=True)


def write_text(path, text):
    """Write a whole text file in place of any earlier one."""
    with replacing(path) as partial:
        partial.write_text(text)
    return Path(path)


def number(value, name):
    """A finite int or float of an input file as a float; a bool, a string or a NaN is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{name}: {value!r} is not a number")
    return float(value)


def known_keys(table, keys, source):
    """Refuse a key that the format does not have, so that a misspelt one is never silently ignored."""
    for key in table:
        if key not in keys:
            raise InputError(f"{source}{key}: unknown key (expected {', '.join(keys)})")


def within(value, name, unit, above=None, least=None, below=None, most=None, note=""):
    """A number inside its range, or one line naming the field, its value and the range."""
    bounds = [(above, "above", value <= above if above is not None else False),
              (least, "at least", value < least if least is not None else False),
              (below, "under", value >= below if below is not None else False),
              (most, "at most", value > most if most is not None else False)]
    if any(outside for _, _, outside in bounds):
        text = " and ".join(f"{word} {bound:g}" for bound, word, _ in bounds if bound is not None)
        raise InputError(f"{name}: {value:g} {unit} is out of range ({text} {unit}{note})")
    return value
