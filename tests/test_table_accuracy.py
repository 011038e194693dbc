from pathlib import Path

import numpy as np
import pytest

from cowlregsizer import InputError, ngspice
from cowlregsizer.tables import accuracy, lookup, sweep

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"
MISSES = Path(__file__).resolve().parent / "cases" / "table_misses.txt"

PLAN = sweep.load_plan()
POINTS = accuracy.points(PLAN, sweep.plan_bins(PLAN))
LISTED = accuracy.read_listed(MISSES)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    tables = {name: lookup.load_device(name, TABLES) for name in PLAN.devices}
    results = accuracy.measure(POINTS, tables, tmp_path_factory.mktemp("accuracy"), ngspice.workers())
    return {result["point"].key: result for result in results}


def cases():
    for point in POINTS:
        for quantity in accuracy.AIM:
            marks = ()
            if (point.key, quantity) in LISTED:
                marks = pytest.mark.xfail(strict=True, reason="listed miss (tests/cases/table_misses.txt)")
            yield pytest.param(point.key, quantity, id=f"{point.key} {quantity}", marks=marks)


@pytest.mark.parametrize("key, quantity", list(cases()))
def test_lookup_beside_ngspice(measured, key, quantity):
    error = measured[key]["error"][quantity]
    assert abs(error) <= accuracy.AIM[quantity], f"{error * 100:+.2f} %"


def test_every_listed_miss_is_a_point():
    keys = {point.key for point in POINTS}
    assert {key for key, _ in LISTED} <= keys


def test_point_keys_are_unique():
    assert len({point.key for point in POINTS}) == len(POINTS)


def test_weak_points_sit_in_weak_inversion(measured):
    for point in POINTS:
        if point.kind != "weak":
            continue
        result = measured[point.key]
        table = lookup.load_device(point.device, TABLES)
        args = (point.corner, point.temperature, point.length, point.vsb, point.vds)
        _, ratio = table.curve("GM_ID", *args)
        _, current = table.curve("ID_W", *args)
        peak = ratio[current >= accuracy.WEAK_FLOOR].max()
        simulated = result["ngspice"]["gm"] / result["ngspice"]["id"]
        floor = 20.0 if accuracy.WEAK_SHARE * peak >= accuracy.GM_ID["weak"] else 0.9 * peak
        assert simulated > floor, (point.key, simulated, peak)


def test_triode_points_sit_in_triode(measured):
    for point in POINTS:
        if point.kind == "triode":
            assert measured[point.key]["ngspice"]["vdsat"] > point.vds, point.key


def operating_point(folder, device, corner, temperature, width, length, vgs, vds, vsb):
    """id, gm and gds of one device from ngspice's printed operating point, a second reading of the same run."""
    sign = -1 if device.startswith("pfet") else 1
    ngspice.prepare(folder)
    probe = f"@m.x1.msky130_fd_pr__{device}"
    (folder / "op.sp").write_text(f"""operating point of {device}
.lib {sweep.library()} {corner}
.option temp={temperature}
VG g 0 {sign * vgs}
VD d 0 {sign * vds}
VB b 0 {-sign * vsb}
X1 d g 0 b sky130_fd_pr__{device} W={width} L={length} nf=1
.control
op
print {probe}[id] {probe}[gm] {probe}[gds]
.endc
.end
""")
    output = ngspice.run(folder / "op.sp", 120)
    values = {}
    for line in output.splitlines():
        if line.startswith(probe):
            name, value = line.split("=")
            values[name.strip()[len(probe) + 1:-1]] = abs(float(value))
    assert set(values) == {"id", "gm", "gds"}, output[-2000:]
    return values


@pytest.mark.parametrize("device", ["nfet_03v3_nvt", "pfet_g5v0d10v5"])
def test_reference_deck_beside_a_printed_operating_point(measured, tmp_path, device):
    point = next(point for point in POINTS if point.device == device and point.kind == "weak")
    result = measured[point.key]
    width = lookup.load_device(device, TABLES).finger_width
    printed = operating_point(tmp_path, device, point.corner, point.temperature, width, point.length, result["vgs"],
                              point.vds, point.vsb)
    for quantity in accuracy.AIM:
        assert result["ngspice"][quantity] == pytest.approx(printed[quantity], rel=1e-6)


def test_error_by_hand_at_the_dr2_point(measured):
    # DR2: the pass device at ff, 85 C, VGS -0.10 V, VSB 1.26 V, VDS 1.0 V
    key = next(point.key for point in POINTS if point.kind == "dr2")
    result = measured[key]
    table = lookup.load_device("nfet_03v3_nvt", TABLES)
    current = table.look_up("id", "ff", 85.0, 0.5, 1.26, 1.0, vgs=-0.10) * 10.0
    assert result["vgs"] == -0.10
    assert result["error"]["id"] == pytest.approx(current / result["ngspice"]["id"] - 1, abs=1e-12)
    assert abs(result["error"]["id"]) < 0.01


def result(key, **errors):
    point = accuracy.Point("probe", "tt", 27.0, key, 1.0, 1.0, 0.0, "moderate")
    return {"point": point, "vgs": 0.5, "error": dict({"id": 0.0, "gm": 0.0, "gds": 0.0}, **errors)}


@pytest.mark.parametrize("quantity, error, missed", [
    ("id", 0.0299, False), ("id", 0.0301, True), ("id", -0.0301, True),
    ("gm", 0.0299, False), ("gm", -0.0301, True),
    ("gds", 0.0999, False), ("gds", 0.1001, True), ("gds", -0.1001, True),
])
def test_aim_just_inside_and_just_past(quantity, error, missed):
    found = accuracy.misses([result("length", **{quantity: error})])
    assert bool(found) == missed
    if missed:
        assert found == [(result("length").get("point").key, quantity, error)]


@pytest.mark.parametrize("first, second, expected", [
    (0.02, -0.05, "b"), (-0.05, 0.02, "a"), (0.04, 0.01, "a"), (0.01, 0.04, "b"),
])
def test_worst_in_either_order(first, second, expected):
    results = [result("a", gm=first), result("b", gm=second)]
    assert accuracy.worst(results, "gm")["point"].kind == expected
    assert accuracy.statistics(results, "gm")["worst"]["point"].kind == expected


def test_nothing_to_judge_fails():
    with pytest.raises(InputError, match="no results to judge"):
        accuracy.worst([], "id")
    with pytest.raises(InputError, match="no results to judge"):
        accuracy.statistics([], "id")


def test_listed_misses_file(tmp_path):
    path = tmp_path / "misses.txt"
    key = POINTS[0].key
    accuracy.write_listed([(key, "gds", 0.1234)], path, "probe")
    assert accuracy.read_listed(path) == {(key, "gds")}
    path.write_text(f"{key} gds 12 percent\n")
    with pytest.raises(InputError, match=":1: expected a point key, a quantity and an error"):
        accuracy.read_listed(path)
    path.write_text(f"{key} vth +1.0%\n")
    with pytest.raises(InputError, match=":1: expected a point key"):
        accuracy.read_listed(path)
    path.write_text(f"{key} gds +x%\n")
    with pytest.raises(InputError, match="is not an error in %"):
        accuracy.read_listed(path)
    with pytest.raises(InputError, match="no such file"):
        accuracy.read_listed(tmp_path / "absent.txt")


def test_reference_output_missing_a_device(tmp_path):
    table = lookup.load_device("nfet_03v3_nvt", TABLES)
    rows = [(accuracy.Point("nfet_03v3_nvt", "tt", 27.0, "probe", 0.6, 1.0, 0.0, 0.5), table, 0.5)]
    names = [f"@m.x0.msky130_fd_pr__nfet_03v3_nvt[{quantity}]" for quantity in ("id", "gm", "gds")]
    header = "Title: probe\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tcurrent\n" for index, name in enumerate(names))
    (tmp_path / "points.raw").write_bytes((header + "Binary:\n").encode() + np.ones(3).tobytes())
    with pytest.raises(InputError, match=r"no single finite value for @m.x0.msky130_fd_pr__nfet_03v3_nvt\[vdsat\]"):
        accuracy.read_points(tmp_path / "points.raw", rows)
