import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cowlregsizer import InputError, reading
from cowlregsizer.netlist import inner_nets, subcircuits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "build" / "prereg" / "sizing.json"

# recorded on the schematic: the dc bench's load sweep at sf, cold, VIN 3.6 V (50 points), and the loop bench at tt,
# VIN 2.2 V, 5 mA and 100 pF (about 21.5 dB at -180 degrees, at 10 Hz). The sweep was recorded before the block had
# its start-up hold; its run column, at VIN on every row, was added by hand when the reading began to check run.
REGULATION_CASE = CASES / "reading_regulation_load_sf_cold.txt"
LOOP_CASE = CASES / "reading_loop_gain_tt.txt"
REGULATION_POINTS = 50

# near half the drop across Rs that the sizing predicts
FLOOR = 0.028
FIELDS = dict(zip(("vin", "vout", "gate", "tap", "vref", "drop", "run"), reading.REGULATION))


def recorded(path):
    header, *rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return header, [[float(word) for word in row] for row in rows]


def write_table(path, header, rows):
    lines = [header] + [[f"{value:.10e}" if isinstance(value, float) else value for value in row] for row in rows]
    path.write_text("".join(" " + " ".join(line) + "\n" for line in lines))
    return path


def regulation_folder(folder, **changes):
    """The recorded load sweep, with the fields in changes set at its middle point."""
    header, rows = recorded(REGULATION_CASE)
    for field, value in changes.items():
        rows[len(rows) // 2][header.index(FIELDS[field])] = value
    write_table(folder / "regulation-load", header, rows)
    return folder


def loop_response(scale=1.0):
    columns = reading.read_columns(LOOP_CASE, reading.LOOP)
    return (columns["scale"], [scale * value for value in columns["loop_real"]],
            [scale * value for value in columns["loop_imag"]])


def one_line_failure(call, *arguments):
    with pytest.raises(InputError) as caught:
        call(*arguments)
    message = str(caught.value)
    assert "\n" not in message
    return message


# regulation

def test_recorded_sweep_regulates(tmp_path):
    assert reading.check_regulation(regulation_folder(tmp_path), FLOOR) == REGULATION_POINTS


@pytest.mark.parametrize("changes, failure", [
    pytest.param({"vref": 0.66, "tap": 0.6749}, None, id="tap-14.9mV-above"),
    pytest.param({"vref": 0.66, "tap": 0.6751}, "the tap sits +15.1 mV from Vref", id="tap-15.1mV-above"),
    pytest.param({"vref": 0.66, "tap": 0.6451}, None, id="tap-14.9mV-below"),
    pytest.param({"vref": 0.66, "tap": 0.6449}, "the tap sits -15.1 mV from Vref", id="tap-15.1mV-below"),
    pytest.param({"drop": FLOOR + 0.05e-3}, None, id="drop-above-floor"),
    pytest.param({"drop": FLOOR - 0.05e-3}, "the drop across Rs is 27.95 mV", id="drop-under-floor"),
    pytest.param({"vout": 0.001}, None, id="vout-above-ground"),
    pytest.param({"vout": 3.599}, None, id="vout-under-vin"),
    pytest.param({"vout": 0.0}, "VOUT is 0 V, outside the rails", id="vout-at-ground"),
    pytest.param({"vout": -0.001}, "VOUT is -0.001 V, outside the rails", id="vout-under-ground"),
    pytest.param({"vout": 3.6}, "VOUT is 3.6 V, outside the rails", id="vout-at-vin"),
    pytest.param({"vout": 3.601}, "VOUT is 3.601 V, outside the rails", id="vout-over-vin"),
    pytest.param({"gate": 0.001}, None, id="gate-above-ground"),
    pytest.param({"gate": 3.599}, None, id="gate-under-vin"),
    pytest.param({"gate": 0.0}, "the gate of MN is 0 V, outside the rails", id="gate-at-ground"),
    pytest.param({"gate": -0.001}, "the gate of MN is -0.001 V, outside the rails", id="gate-under-ground"),
    pytest.param({"gate": 3.6}, "the gate of MN is 3.6 V, outside the rails", id="gate-at-vin"),
    pytest.param({"gate": 3.601}, "the gate of MN is 3.601 V, outside the rails", id="gate-over-vin"),
    pytest.param({"vout": 14.0}, "VOUT is 14 V, outside the rails (0 to 3.6 V)", id="vout-14V"),
    pytest.param({"run": 1.8001}, None, id="run-just-over-half-vin"),
    pytest.param({"run": 1.7999}, "run is 1.8 V, under half of VIN", id="run-just-under-half-vin"),
    pytest.param({"vout": 0.9, "tap": 0.54 * 0.9, "vref": 0.66}, "the tap sits -174.0 mV from Vref",
                 id="vout-0.9V-not-regulating"),
])
def test_regulation_windows(tmp_path, changes, failure):
    folder = regulation_folder(tmp_path, **changes)
    if failure is None:
        assert reading.check_regulation(folder, FLOOR) == REGULATION_POINTS
    else:
        message = one_line_failure(reading.check_regulation, folder, FLOOR)
        assert "the loop does not regulate: regulation-load at" in message
        assert failure in message


def garble(header, rows, column, word):
    rows[1][header.index(column)] = word
    return header, rows


def drop_column(header, rows, column):
    index = header.index(column)
    return [name for position, name in enumerate(header) if position != index], \
        [[value for position, value in enumerate(row) if position != index] for row in rows]


def ragged(header, rows):
    rows[2] = rows[2][:-1]
    return header, rows


@pytest.mark.parametrize("spoil, message", [
    (lambda header, rows: drop_column(header, rows, "v(xdut.tap)"), "no vector v(xdut.tap)"),
    (lambda header, rows: drop_column(header, rows, "v(xdut.xcore.ns)"), "no vector v(xdut.xcore.ns)"),
    (lambda header, rows: garble(header, rows, "v(vout)", "1.21x"), "line 3: '1.21x' is not a number"),
    (lambda header, rows: garble(header, rows, "v(vout)", "nan"), "line 3: v(vout) is nan"),
    (lambda header, rows: garble(header, rows, "v(xdut.gate)", "inf"), "line 3: v(xdut.gate) is inf"),
    (ragged, "line 4 has 7 values for 8 vectors"),
    (lambda header, rows: (header, []), "no rows under the header"),
])
def test_spoiled_regulation_file_fails(tmp_path, spoil, message):
    write_table(tmp_path / "regulation-load", *spoil(*recorded(REGULATION_CASE)))
    assert message in one_line_failure(reading.check_regulation, tmp_path, FLOOR)


def test_empty_regulation_file_fails(tmp_path):
    (tmp_path / "regulation-load").write_text("\n")
    assert "regulation-load: empty" in one_line_failure(reading.check_regulation, tmp_path, FLOOR)


@pytest.mark.parametrize("contents", [[], ["loop-gain", "run.log"]])
def test_folder_without_regulation_file_fails(tmp_path, contents):
    for name in contents:
        (tmp_path / name).write_text("x\n")
    assert "no regulation file" in one_line_failure(reading.check_regulation, tmp_path, FLOOR)


def test_missing_file_fails(tmp_path):
    message = one_line_failure(reading.read_columns, tmp_path / "regulation-load", reading.REGULATION)
    assert "regulation-load: no such file" in message


# lower gain margin

def test_recorded_loop_margin():
    frequencies, real, imag = loop_response()
    margin, frequency = reading.gain_margin_low(frequencies, real, imag)
    assert margin == pytest.approx(20 * math.log10(math.hypot(real[0], imag[0])))
    assert margin == pytest.approx(21.54, abs=0.01)
    assert frequency == 10.0


@pytest.mark.parametrize("target, passes", [(12.01, True), (11.99, False)])
def test_scaled_loop_margin_about_12_db(target, passes):
    _, real, imag = loop_response()
    frequencies, real, imag = loop_response(10 ** (target / 20) / math.hypot(real[0], imag[0]))
    margin, frequency = reading.gain_margin_low(frequencies, real, imag)
    assert margin == pytest.approx(target, abs=1e-9)
    assert (margin >= 12) == passes
    assert frequency == 10.0


def crossings(first, second):
    """A loop gain that starts at 0 degrees and crosses the negative real axis twice, at magnitudes first (near
    31.6 Hz) and second (near 3.16 kHz)."""
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]
    real = [2.0, -first, -first, -second, -second, 0.1]
    imag = [-1.0, -1.0, 1.0, 1.0, -1.0, -0.01]
    return frequencies, real, imag


@pytest.mark.parametrize("first, second, frequency", [
    (5.0, 2.0, math.sqrt(1e3 * 1e4)),
    (2.0, 5.0, math.sqrt(10 * 100)),
])
def test_lesser_of_two_crossings_is_read(first, second, frequency):
    margin, found = reading.gain_margin_low(*crossings(first, second))
    assert margin == pytest.approx(20 * math.log10(2.0))
    assert found == pytest.approx(frequency)


def starting_at(phase):
    sign = 1 if phase > 0 else -1
    start = 10 * cmath.exp(1j * math.radians(phase))
    points = [start, complex(-1, 5 * sign), complex(0.5, sign)]
    return [10.0, 100.0, 1e3], [point.real for point in points], [point.imag for point in points]


@pytest.mark.parametrize("phase, counts", [(170.5, True), (-170.5, True), (169.5, False), (-169.5, False)])
def test_lowest_frequency_stands_for_dc(phase, counts):
    margin, frequency = reading.gain_margin_low(*starting_at(phase))
    if counts:
        assert margin == pytest.approx(20.0) and frequency == 10.0
    else:
        assert (margin, frequency) == (reading.UNBOUNDED, None)


@pytest.mark.parametrize("response", [
    pytest.param(([10.0, 100.0, 1e3], [10.0, 5.0, 0.5], [-0.1, -5.0, -2.0]), id="no-crossing"),
    pytest.param(([10.0, 100.0, 1e3, 1e4], [5.0, 2.0, -0.5, -0.2], [-1.0, -3.0, -1.0, 0.5]), id="under-unity"),
    pytest.param(([10.0, 100.0, 1e3], [10.0, 8.0, 5.0], [-1.0, 1.0, 2.0]), id="zero-degrees-above-unity"),
    pytest.param(loop_response(-1.0), id="recorded-inverted"),
    pytest.param(loop_response(0.05), id="recorded-under-unity"),
])
def test_unbounded_margin(response):
    assert reading.gain_margin_low(*response) == (reading.UNBOUNDED, None)


@pytest.mark.parametrize("response, message", [
    (([10.0], [-5.0], [0.0]), "two points or more"),
    (([10.0, 100.0], [-5.0], [0.0, 0.0]), "two points or more"),
    (([], [], []), "two points or more"),
    (([100.0, 10.0], [-5.0, -5.0], [0.0, 0.1]), "the frequencies do not rise"),
    (([10.0, 10.0], [-5.0, -5.0], [0.0, 0.1]), "the frequencies do not rise"),
    (([0.0, 10.0], [-5.0, -5.0], [0.1, -0.1]), "not above 0 Hz"),
])
def test_malformed_response_fails(response, message):
    assert message in one_line_failure(reading.gain_margin_low, *response)


# printed reading

def loop_folder(folder, response=None):
    regulation_folder(folder)
    if response is None:
        shutil.copy(LOOP_CASE, folder / "loop-gain")
    else:
        write_table(folder / "loop-gain", ["frequency", *reading.LOOP], [list(row) for row in zip(*response)])
    return folder


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("*"):
            name, equals, value = line.split()
            assert equals == "="
            found[name] = float(value)
    return found


def test_dc_reading_prints_points(tmp_path):
    lines = reading.bench_reading("dc", regulation_folder(tmp_path), FLOOR)
    assert lines == [f"regulated_points = {REGULATION_POINTS}"]


def test_loop_reading_prints_margin(tmp_path):
    lines = reading.bench_reading("loop", loop_folder(tmp_path), FLOOR)
    assert figures(lines) == {"regulated_points": REGULATION_POINTS, "gain_margin_low": 21.54,
                              "gain_margin_low_frequency": 10.0}
    assert not any(line.startswith("*") for line in lines)


def test_loop_reading_explains_unbounded_margin(tmp_path):
    lines = reading.bench_reading("loop", loop_folder(tmp_path, loop_response(-1.0)), FLOOR)
    assert figures(lines) == {"regulated_points": REGULATION_POINTS, "gain_margin_low": reading.UNBOUNDED}
    comments = [line for line in lines if line.startswith("*")]
    assert len(comments) == 1 and "never crosses -180 degrees above unity" in comments[0]


def test_loop_reading_without_loop_gain_fails(tmp_path):
    message = one_line_failure(reading.bench_reading, "loop", regulation_folder(tmp_path), FLOOR)
    assert "loop-gain: no such file" in message


# command line

@pytest.fixture
def build(tmp_path):
    assert SIZING.is_file(), f"{SIZING} is missing: run make size first"
    (tmp_path / "build" / "prereg").mkdir(parents=True)
    shutil.copy(SIZING, tmp_path / "build" / "prereg" / "sizing.json")
    return tmp_path / "build"


def run_reading(build, bench, folder):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "cowlregsizer", "--build", str(build), "read", bench, str(folder)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("bench, prepare, printed", [
    ("dc", regulation_folder, f"regulated_points = {REGULATION_POINTS}\n"),
    ("psrr", regulation_folder, f"regulated_points = {REGULATION_POINTS}\n"),
    ("loop", loop_folder, f"regulated_points = {REGULATION_POINTS}\ngain_margin_low = 21.54\n"
                          "gain_margin_low_frequency = 10\n"),
])
def test_command_reads_good_folder(build, tmp_path, bench, prepare, printed):
    folder = tmp_path / "run"
    folder.mkdir()
    done = run_reading(build, bench, prepare(folder))
    assert (done.returncode, done.stdout, done.stderr) == (0, printed, "")


@pytest.mark.parametrize("bench, prepare, message", [
    ("dc", lambda folder: regulation_folder(folder, vout=14.0), "VOUT is 14 V"),
    ("dc", lambda folder: folder, "no regulation file"),
    ("loop", regulation_folder, "loop-gain: no such file"),
])
def test_command_fails_on_bad_folder(build, tmp_path, bench, prepare, message):
    folder = tmp_path / "run"
    folder.mkdir()
    done = run_reading(build, bench, prepare(folder))
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("cowlregsizer:") and message in done.stderr


# nets inside the block

CELLS = """\
* a block, its core one level down, a leaf under the core
.subckt top VIN VOUT EN VSS
XCORE VOUT VIN EN VSS vref bias core
XM1 gate vref VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XM2 VOUT gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XC1 gate 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends top

.subckt core VDD VIN EN VSS VREF BIAS
XM3 ns BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XRS ns VREF VSS sky130_fd_pr__res_xhigh_po W=1 L=10
XLEAF ns deep leaf
.ends core

.subckt leaf A B
XM4 A B mid 0 sky130_fd_pr__nfet_01v8 W=1 L=1
.ends leaf
"""


def test_subcircuits_are_parsed():
    cells = subcircuits(CELLS)
    assert sorted(cells) == ["core", "leaf", "top"]
    assert cells["top"][0] == ["vin", "vout", "en", "vss"]
    assert cells["core"][1][2] == ("xleaf", ["ns", "deep"], "leaf")
    assert cells["leaf"][1] == [("xm4", ["a", "b", "mid", "0"], "sky130_fd_pr__nfet_01v8")]


def test_inner_nets_of_nested_cells():
    assert inner_nets(CELLS, "top", "xdut") == ["xdut.vref", "xdut.bias", "xdut.gate", "xdut.xcore.ns",
                                                "xdut.xcore.deep", "xdut.xcore.xleaf.mid"]


def test_inner_nets_of_a_leaf():
    assert inner_nets(CELLS, "leaf", "xdut.xcore.xleaf") == ["xdut.xcore.xleaf.mid"]


@pytest.mark.parametrize("text, top, message", [
    (".subckt top a b\nXM1 a b 0 sky130_fd_pr__nfet_01v8 W=1\nX2 a\n.ends top\n", "top",
     "line 3: instance x2 names no subcircuit"),
    (".subckt top a b\nX2 W=1\n.ends top\n", "top", "line 2: instance x2 names no subcircuit"),
    (CELLS, "prereg", "no subcircuit prereg"),
])
def test_inner_nets_fail(text, top, message):
    assert message in one_line_failure(inner_nets, text, top, "xdut")
