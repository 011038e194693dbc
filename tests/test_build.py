import hashlib
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cowlregsizer import replacing, write_text

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SIZING = BUILD / "prereg" / "sizing.json"
NETLISTS = ("netlist/prereg_ea.spice", "netlist/prereg_core.spice", "prereg/prereg.spice", "benches/ea.sp",
            "benches/dc.sp", "benches/loop.sp", "benches/psrr.sp", "benches/leak.sp")

# the netlist step writes prereg_ea.spice and ea.sp whole under this limit, and is cut at prereg_core.spice
NETLIST_LIMIT = 2048


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def partials(folder):
    return [path for path in Path(folder).rglob("*") if ".part" in path.name]


def limited(size):
    """A child's set-up in which no file may grow past size bytes. Python ignores SIGXFSZ, so the write that
    crosses the limit fails with EFBIG."""
    def start():
        resource.setrlimit(resource.RLIMIT_FSIZE, (size, size))
    return start


def python(arguments, start=None):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300, preexec_fn=start)


def make(*arguments):
    assert shutil.which("make"), "make is not on PATH"
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


# writes cut short

def test_a_failed_block_leaves_the_earlier_file(tmp_path):
    path = write_text(tmp_path / "cell.spice", "* earlier\n")
    before = sha256(path)
    with pytest.raises(RuntimeError, match="cut"):
        with replacing(path) as partial:
            partial.write_text("* later, half written")
            raise RuntimeError("cut")
    assert sha256(path) == before
    assert list(tmp_path.iterdir()) == [path]


def test_a_failed_write_leaves_the_earlier_file(tmp_path):
    path = write_text(tmp_path / "cell.spice", "* earlier\n")
    before = sha256(path)
    with pytest.raises(UnicodeEncodeError):
        write_text(path, "* later\n" * 10000 + "\udc80")
    assert sha256(path) == before
    assert list(tmp_path.iterdir()) == [path]


def test_a_failed_first_write_leaves_no_file(tmp_path):
    with pytest.raises(RuntimeError, match="cut"):
        with replacing(tmp_path / "tables" / "device.npz") as partial:
            np.savez(partial, values=np.zeros(10))
            raise RuntimeError("cut")
    assert list((tmp_path / "tables").iterdir()) == []


def test_the_partial_keeps_the_suffix(tmp_path):
    with replacing(tmp_path / "device.npz") as partial:
        assert partial.suffix == ".npz" and partial.parent == tmp_path
        np.savez(partial, values=np.arange(3))
    assert list(tmp_path.iterdir()) == [tmp_path / "device.npz"]
    assert np.load(tmp_path / "device.npz")["values"].tolist() == [0, 1, 2]


def test_a_write_past_the_file_size_limit_leaves_the_earlier_file(tmp_path):
    path = write_text(tmp_path / "report.md", "earlier\n")
    before = sha256(path)
    script = "import sys\nfrom cowlregsizer import write_text\nwrite_text(sys.argv[1], 'later\\n' * 10000)\n"
    done = python(["-c", script, str(path)], limited(4096))
    assert done.returncode != 0 and "File too large" in done.stderr, done.stderr
    assert sha256(path) == before
    assert list(tmp_path.iterdir()) == [path]


def test_a_killed_write_leaves_the_earlier_file(tmp_path):
    path = write_text(tmp_path / "report.md", "earlier\n")
    before = sha256(path)
    script = ("import os, signal, sys\nfrom cowlregsizer import replacing\n"
              "with replacing(sys.argv[1]) as partial:\n"
              "    partial.write_text('later\\n' * 10000)\n"
              "    os.kill(os.getpid(), signal.SIGKILL)\n")
    done = python(["-c", script, str(path)])
    assert done.returncode == -signal.SIGKILL, done.stderr
    assert sha256(path) == before


def earlier_build(folder, sizing_text, outputs=NETLISTS):
    write_text(folder / "prereg" / "sizing.json", sizing_text)
    return {name: write_text(folder / name, f"* earlier {name}\n") for name in outputs}


@pytest.mark.parametrize("step, outputs, cut, limit", [
    ("netlist", NETLISTS, "netlist/prereg_core.spice", NETLIST_LIMIT),
    ("layout", ("gds/prereg_ea.gds",), "gds/prereg_ea.gds", 65536),
])
def test_a_step_cut_by_the_file_size_limit_leaves_the_earlier_files(tmp_path, step, outputs, cut, limit):
    assert SIZING.is_file(), f"{SIZING} is missing: run make first"
    reference = tmp_path / "reference"
    write_text(reference / "prereg" / "sizing.json", SIZING.read_text())
    done = python(["-m", "cowlregsizer", "--build", str(reference), step])
    assert done.returncode == 0, done.stderr
    assert (reference / cut).stat().st_size > limit

    build = tmp_path / "build"
    earlier = {name: sha256(path) for name, path in earlier_build(build, SIZING.read_text(), outputs).items()}
    done = python(["-m", "cowlregsizer", "--build", str(build), step], limited(limit))
    assert done.returncode == 2 and len(done.stderr.splitlines()) == 1, done.stderr
    assert re.search(rf"{cut}: not written \((File too large|.*errno=27)", done.stderr), done.stderr

    kept = [name for name in outputs if sha256(build / name) == earlier[name]]
    renewed = [name for name in outputs if sha256(build / name) == sha256(reference / name)]
    assert cut in kept
    assert sorted(kept + renewed) == sorted(outputs)
    assert partials(build) == []


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "not JSON"),
    (lambda text: text.replace('"core"', '"kern"', 1), "bad or missing field 'core'"),
])
def test_netlist_step_on_a_garbled_sizing_fails(tmp_path, garble, message):
    assert SIZING.is_file(), f"{SIZING} is missing: run make first"
    build = tmp_path / "build"
    earlier = {name: sha256(path) for name, path in earlier_build(build, garble(SIZING.read_text())).items()}
    done = python(["-m", "cowlregsizer", "--build", str(build), "netlist"])
    assert done.returncode == 2 and message in done.stderr, done.stderr
    assert {name: sha256(build / name) for name in NETLISTS} == earlier


def test_netlist_step_without_a_sizing_fails(tmp_path):
    done = python(["-m", "cowlregsizer", "--build", str(tmp_path / "build"), "netlist"])
    assert done.returncode == 2 and "sizing.json: no such file" in done.stderr, done.stderr
    assert not (tmp_path / "build" / "netlist").exists()


# outputs free of this machine's paths

def built_outputs():
    return [BUILD / name for name in NETLISTS] + [BUILD / "gds" / "prereg_ea.gds", BUILD / "tables" / "report.md"]


def test_outputs_hold_no_absolute_path():
    found = []
    for path in built_outputs():
        assert path.is_file(), f"{path} is missing: run make first"
        data = path.read_bytes()
        found += [f"{path.name}: {root}" for root in (str(ROOT), os.environ.get("PDK_ROOT", "/opt/pdk"))
                  if root.encode() in data]
    assert found == []


def test_table_metadata_holds_no_absolute_path():
    tables = sorted((BUILD / "tables").glob("*.npz"))
    assert len(tables) == 6, "the six tables are missing: run make first"
    for path in tables:
        with np.load(path) as table:
            texts = [str(value) for name in table.files if table[name].dtype.kind == "U"
                     for value in np.atleast_1d(table[name])]
        assert texts and not [text for text in texts if "/" in text], path.name


# make

def test_a_second_make_does_nothing():
    done = make("-q", "all")
    assert done.returncode == 0, f"make -q all exits {done.returncode}; make -n all lists:\n{make('-n', 'all').stdout}"


def steps_after(changed):
    done = make("-n", "-W", changed, "all")
    assert done.returncode == 0, done.stderr
    return {match.group(1) for match in re.finditer(r"-m cowlregsizer --build \S+ (\w+)", done.stdout)}


@pytest.mark.parametrize("changed", ["cowlregsizer/equations/__init__.py", "cowlregsizer/tables/lookup.py",
                                     "spec/prereg.toml", "cowlregsizer/sizing/loop.py"])
def test_a_sizing_source_resizes(changed):
    assert {"size", "netlist", "layout"} <= steps_after(changed)


@pytest.mark.parametrize("changed", ["cowlregsizer/netlist/templates/prereg.spice.j2",
                                     "cowlregsizer/netlist/templates/prereg_core.spice.j2",
                                     "cowlregsizer/netlist/templates/bench_parts.j2"])
def test_a_template_renders_the_netlists_alone(changed):
    assert steps_after(changed) == {"netlist"}


@pytest.mark.parametrize("changed", ["cowlregsizer/layout/prereg_ea.py", "cowlregsizer/layout/tech.yaml"])
def test_a_layout_source_rebuilds_the_gds_alone(changed):
    assert steps_after(changed) == {"layout"}


def test_the_table_sources_rebuild_everything():
    assert steps_after("cowlregsizer/tables/devices.yaml") == {"tables", "size", "netlist", "layout"}
