import functools
import os
from pathlib import Path

import numpy as np
import pytest

from cowlregsizer import InputError, ngspice
from cowlregsizer.tables import lookup, sweep

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"


@functools.lru_cache(maxsize=None)
def table(device):
    path = TABLES / f"{device}.npz"
    assert path.is_file(), f"{path} is missing: run make tables first"
    return lookup.load(path)


def operating_point(tmp_path, device, corner, temperature, width, length, vgs, vds, vsb):
    """id and gm of one device from its own ngspice operating point, in A and S."""
    sign = -1 if device.startswith("pfet") else 1
    ngspice.prepare(tmp_path)
    probe = f"@m.x1.msky130_fd_pr__{device}"
    (tmp_path / "op.sp").write_text(f"""operating point of {device}
.lib {sweep.library()} {corner}
.option temp={temperature}
VG g 0 {sign * vgs}
VD d 0 {sign * vds}
VB b 0 {-sign * vsb}
X1 d g 0 b sky130_fd_pr__{device} W={width} L={length} nf=1
.control
op
print {probe}[id] {probe}[gm]
.endc
.end
""")
    output = ngspice.run(tmp_path / "op.sp", 120)
    values = {}
    for line in output.splitlines():
        if line.startswith(probe):
            name, value = line.split("=")
            values[name.strip()[len(probe) + 1:-1]] = abs(float(value))
    assert set(values) == {"id", "gm"}, output[-2000:]
    return values


# DR2: the pass device at light load, 85 C and the highest source voltage
POINTS = [
    ("nfet_03v3_nvt", "ff", 85, 0.5, -0.10, 1.0, 1.26),
    ("nfet_01v8_lvt", "tt", 27, 1.0, 0.51, 0.75, 0.45),
    ("pfet_01v8_lvt", "tt", 27, 2.0, 0.61, 0.45, 0.15),
    ("nfet_05v0_nvt", "tt", 27, 2.0, 0.31, 1.5, 0.45),
    ("nfet_g5v0d10v5", "tt", 27, 0.5, 0.91, 0.75, 0.75),
    ("pfet_g5v0d10v5", "tt", 27, 1.0, 1.11, 1.5, 0.15),
]


@pytest.mark.parametrize("device, corner, temperature, length, vgs, vds, vsb", POINTS)
def test_lookup_matches_a_direct_operating_point(tmp_path, device, corner, temperature, length, vgs, vds, vsb):
    found = table(device)
    direct = operating_point(tmp_path, device, corner, temperature, found.finger_width, length, vgs, vds, vsb)
    for quantity in ("id", "gm"):
        looked_up = found.look_up(quantity, corner, temperature, length, vsb, vds, vgs=vgs) * found.finger_width
        assert looked_up == pytest.approx(direct[quantity], rel=0.03), quantity


def test_table_metadata():
    found = table("nfet_03v3_nvt")
    assert found.corners == ["tt", "ss", "ff", "sf", "fs"]
    assert list(found.axes["temperature"]) == [-40, 27, 85]
    assert list(found.axes["vsb"]) == [0, 0.3, 0.6, 0.9, 1.2, 1.35]
    assert found.axes["vgs"][0] == pytest.approx(-0.6)
    assert found.axes["vgs"][1] - found.axes["vgs"][0] == pytest.approx(0.025)
    assert len(found.axes["vds"]) == 6
    assert found.ngspice_version == sweep.ngspice_version()
    plan = sweep.load_plan()
    assert found.models_sha256 == sweep.checksum(sweep.model_files(sweep.library(), plan.corners))


def test_vgs_for_gm_id_inverts_the_lookup():
    found = table("nfet_01v8_lvt")
    vgs = found.vgs_for(15.0, "tt", 27, 4.0, 0.0, 0.6)
    assert found.look_up("GM_ID", "tt", 27, 4.0, 0.0, 0.6, vgs=vgs) == pytest.approx(15.0, rel=0.01)
    assert found.look_up("ID_W", "tt", 27, 4.0, 0.0, 0.6, gm_id=15.0) == pytest.approx(
        found.look_up("ID_W", "tt", 27, 4.0, 0.0, 0.6, vgs=vgs), rel=1e-6)


BOUNDS = [
    ("temperature", -40.0, 85.0, 0.01),
    ("length", 0.5, 0.9, 0.001),
    ("vsb", 0.0, 1.35, 0.001),
    ("vds", 0.1, 3.3, 0.001),
    ("vgs", -0.6, 3.3, 0.001),
]
POINT = {"temperature": 27.0, "length": 0.6, "vsb": 0.3, "vds": 1.0, "vgs": 0.5}


def look_up_at(found, **changed):
    point = dict(POINT, **changed)
    return found.look_up("id", "tt", point["temperature"], point["length"], point["vsb"], point["vds"],
                         vgs=point["vgs"])


@pytest.mark.parametrize("axis, low, high, step", BOUNDS)
def test_axis_bounds(axis, low, high, step):
    found = table("nfet_03v3_nvt")
    for inside in (low, low + step, high - step, high):
        assert np.isfinite(look_up_at(found, **{axis: inside}))
    for outside in (low - step, high + step):
        with pytest.raises(InputError) as error:
            look_up_at(found, **{axis: outside})
        assert str(error.value) == f"nfet_03v3_nvt: {axis} = {outside:g} is outside {low:g} to {high:g}"


def test_unknown_corner_and_quantity():
    found = table("nfet_03v3_nvt")
    with pytest.raises(InputError, match="corner mc is not one of"):
        found.look_up("id", "mc", 27, 0.6, 0.3, 1.0, vgs=0.5)
    with pytest.raises(InputError, match="no quantity GMX"):
        found.look_up("GMX", "tt", 27, 0.6, 0.3, 1.0, vgs=0.5)
    with pytest.raises(InputError, match="gm_id = 80 is outside"):
        found.vgs_for(80.0, "tt", 27, 0.6, 0.3, 1.0)


def test_garbled_table_file(tmp_path):
    path = tmp_path / "nfet_01v8_lvt.npz"
    path.write_bytes(b"PK\x03\x04 not a zip archive")
    with pytest.raises(InputError, match="not a gm/ID table"):
        lookup.load(path)
    with pytest.raises(InputError, match="no such file"):
        lookup.load(tmp_path / "absent.npz")


def test_table_with_a_missing_field(tmp_path):
    source = np.load(TABLES / "nfet_01v8_lvt.npz")
    contents = {name: source[name] for name in source.files if name != "gm"}
    np.savez(tmp_path / "cut.npz", **contents)
    with pytest.raises(InputError, match=r"not a gm/ID table \(no gm\)"):
        lookup.load(tmp_path / "cut.npz")


def test_table_with_a_nan(tmp_path):
    source = np.load(TABLES / "nfet_01v8_lvt.npz")
    contents = {name: source[name] for name in source.files}
    contents["gds"] = contents["gds"].copy()
    contents["gds"][0, 0, 0, 0, 0, 3] = np.nan
    np.savez(tmp_path / "nan.npz", **contents)
    with pytest.raises(InputError, match="gds holds values that are not finite"):
        lookup.load(tmp_path / "nan.npz")


def test_sweep_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT: not set"):
        sweep.library()


def test_sweep_refuses_a_made_up_kit():
    with pytest.raises(InputError, match="nokit is not a kit under PDK_ROOT"):
        sweep.library("nokit")


def test_garbled_step_output(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("v-sweep id\n0.0 1e-6 2e-6\n")
    with pytest.raises(InputError, match="expected 2 rows"):
        sweep.read_step(path, 2)
    path.write_text("v-sweep id\nnot numbers\n")
    with pytest.raises(InputError, match="unreadable"):
        sweep.read_step(path, 1)
    with pytest.raises(InputError, match="unreadable"):
        sweep.read_step(tmp_path / "absent.txt", 1)


def test_plan_refuses_falling_lengths(tmp_path):
    text = sweep.DEVICES.read_text().replace("lengths: [0.5, 0.6, 0.7, 0.8, 0.9]", "lengths: [0.6, 0.5]")
    path = tmp_path / "devices.yaml"
    path.write_text(text)
    with pytest.raises(InputError, match="devices.nfet_03v3_nvt.lengths: must rise"):
        sweep.load_plan(path)


def test_deck_loads_the_library_once_per_corner(tmp_path):
    deck = sweep.write_deck(sweep.load_plan(), "ss", tmp_path / "ss")
    text = deck.read_text()
    assert text.count(".lib ") == 1
    assert "alter" in text and "alterparam" not in text
    assert f".lib {sweep.library()} ss" in text
    assert text.count("sky130_fd_pr__nfet_03v3_nvt W=10.0") == 5
    assert os.path.exists(deck.parent / ".spiceinit")


@pytest.mark.parametrize("value", [0.0, 0.3, 0.45, 1.26, 1.35])
def test_vsb_weights_reproduce_a_cubic(value):
    axis = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.35])
    weights = lookup._weights(axis, value, "vsb", "probe")
    cubic = lambda x: 2.0 - x + 0.5 * x ** 2 - 0.25 * x ** 3
    assert sum(weight for _, weight in weights) == pytest.approx(1.0)
    assert sum(cubic(axis[index]) * weight for index, weight in weights) == pytest.approx(cubic(value))


def test_vds_weights_are_linear():
    axis = np.array([0.1, 0.5, 1.0, 1.5, 2.4, 3.3])
    assert lookup._weights(axis, 1.2, "vds", "probe") == [(2, pytest.approx(0.6)), (3, pytest.approx(0.4))]
