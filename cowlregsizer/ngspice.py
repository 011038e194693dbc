import os
import re
import subprocess
from pathlib import Path

import numpy as np

from cowlregsizer import InputError, read_file

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
FAILED = re.compile(r"^Error|could not find a valid modelname", re.M)


def workers():
    """Decks run at once by default: the cores this process may use, at most one a process corner."""
    return min(5, len(os.sched_getaffinity(0)))


def prepare(folder):
    """A run folder of its own, with the kit's compatibility mode and one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck, seconds):
    """Run a deck in batch in its folder, keep its log beside it, and return what it printed."""
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                timeout=seconds)
    except FileNotFoundError:
        raise InputError("ngspice: not on PATH") from None
    except subprocess.TimeoutExpired:
        raise InputError(f"{deck}: ngspice did not finish in {seconds} s") from None
    output = result.stdout + result.stderr
    (deck.parent / f"{deck.stem}.log").write_text(output)
    if result.returncode != 0 or FAILED.search(output):
        raise InputError(f"{deck}: ngspice failed (exit {result.returncode}), see {deck.stem}.log")
    return output


def _vector_name(name):
    """A vector as it was saved: ngspice wraps some of them in i( ) or v( ) when it writes them."""
    match = re.fullmatch(r"[iv]\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Every vector of a binary raw file that holds one real plot, by name."""
    path = Path(path)
    data = read_file(path, binary=True)
    header, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise InputError(f"{path}: not a binary raw file")
    lines = header.decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        flags = fields["Flags"].split()
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise InputError(f"{path}: the header lacks its flags, counts or variables") from None
    if "real" not in flags or "complex" in flags:
        raise InputError(f"{path}: holds {' '.join(flags)} data, not real")
    names = []
    for line in lines[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 3 or parts[1].strip() != str(len(names)):
            raise InputError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(_vector_name(parts[2].strip()))
    if len(names) != count or len(body) != 8 * count * points:
        raise InputError(f"{path}: expected {count} variables of {points} points, found {len(names)} and "
                         f"{len(body)} bytes")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}
