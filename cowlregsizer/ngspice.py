import os
import re
import subprocess
from pathlib import Path

from cowlregsizer import InputError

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
