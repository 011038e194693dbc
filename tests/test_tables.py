import functools
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cowlregsizer import InputError, ngspice
from cowlregsizer.tables import lookup, report, sweep

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"
CASES = Path(__file__).resolve().parent / "cases"


@functools.lru_cache(maxsize=None)
def table(device):
    path = TABLES / f"{device}.npz"
    assert path.is_file(), f"{path} is missing: run make tables first"
    return lookup.load(path)


@functools.lru_cache(maxsize=None)
def kit_bins():
    return sweep.plan_bins(sweep.load_plan())


def test_table_metadata():
    found = table("nfet_03v3_nvt")
    plan = sweep.load_plan()
    assert found.corners == ["tt", "ss", "ff", "sf", "fs"]
    assert list(found.axes["temperature"]) == [-40, 27, 85]
    assert list(found.axes["vsb"]) == [0, 0.3, 0.6, 0.9, 1.2, 1.35]
    assert found.axes["vgs"][0] == pytest.approx(-0.6)
    assert found.axes["vgs"][1] - found.axes["vgs"][0] == pytest.approx(0.025)
    assert list(found.axes["vds"]) == list(plan.devices["nfet_03v3_nvt"].vds)
    assert found.bins == [(0.5, 0.6), (0.6, 0.908)]
    assert found.ngspice_version == sweep.ngspice_version()
    assert found.models_sha256 == sweep.checksum(sweep.model_files(sweep.library(), plan.corners))


def test_pmos_threshold_is_stored_as_a_magnitude():
    assert 0.3 < table("pfet_01v8_lvt").look_up("vth", "tt", 27, 2.0, 0.0, 0.6, vgs=0.6) < 0.6
    assert 0.3 < table("nfet_01v8_lvt").look_up("vth", "tt", 27, 2.0, 0.0, 0.6, vgs=0.6) < 0.6


def test_vgs_for_gm_id_inverts_the_lookup():
    found = table("nfet_01v8_lvt")
    vgs = found.vgs_for(15.0, "tt", 27, 4.0, 0.0, 0.6)
    assert found.look_up("GM_ID", "tt", 27, 4.0, 0.0, 0.6, vgs=vgs) == pytest.approx(15.0, rel=0.01)
    assert found.look_up("ID_W", "tt", 27, 4.0, 0.0, 0.6, gm_id=15.0) == pytest.approx(
        found.look_up("ID_W", "tt", 27, 4.0, 0.0, 0.6, vgs=vgs), rel=1e-6)


def test_curve_is_the_lookup_at_every_vgs():
    found = table("pfet_g5v0d10v5")
    vgs, values = found.curve("gm", "ss", -40, 1.2, 0.45, 0.9)
    assert len(vgs) == len(values) == len(found.axes["vgs"])
    for index in (10, 60, 150):
        assert values[index] == pytest.approx(found.look_up("gm", "ss", -40, 1.2, 0.45, 0.9, vgs=vgs[index]),
                                              rel=1e-12)
    _, ratio = found.curve("GM_ID", "ss", -40, 1.2, 0.45, 0.9)
    _, current = found.curve("id", "ss", -40, 1.2, 0.45, 0.9)
    assert np.allclose(ratio, values / current)


BOUNDS = [
    ("temperature", -40.0, 85.0, 0.01),
    ("length", 0.5, 0.9, 0.001),
    ("vsb", 0.0, 1.35, 0.001),
    ("vds", 0.1, 3.3, 0.001),
    ("vgs", -0.6, 3.3, 0.001),
]
POINT = {"temperature": 27.0, "length": 0.7, "vsb": 0.3, "vds": 1.0, "vgs": 0.5}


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


@pytest.mark.parametrize("length", [0.5951, 0.598, 0.5999])
def test_lookup_refuses_to_cross_a_bin_edge(length):
    with pytest.raises(InputError, match="across the model bin edge at 0.6 um"):
        look_up_at(table("nfet_03v3_nvt"), length=length)


def test_lookup_holds_each_side_of_a_bin_edge():
    # the 0.5 um bin of nfet_03v3_nvt carries about 28 % more current than the 0.6 um bin at their edge
    found = table("nfet_03v3_nvt")
    below = found.look_up("id", "fs", 27, 0.595, 0.6, 2.2, vgs=0.475)
    above = found.look_up("id", "fs", 27, 0.6, 0.6, 2.2, vgs=0.475)
    assert below / above > 1.2


def test_lookup_refuses_a_left_out_bin():
    found = table("nfet_05v0_nvt")
    with pytest.raises(InputError, match="model bin 1 to 2 um, which the table leaves out"):
        found.look_up("id", "tt", 27, 1.5, 0.0, 1.0, vgs=1.0)
    with pytest.raises(InputError, match="model bin 1 to 2 um, which the table leaves out"):
        found.look_up("id", "tt", 27, 1.0, 0.0, 1.0, vgs=1.0)
    assert found.look_up("id", "tt", 27, 2.0, 0.0, 1.0, vgs=1.0) > 0


def test_unknown_corner_and_quantity():
    found = table("nfet_03v3_nvt")
    with pytest.raises(InputError, match="corner mc is not one of"):
        found.look_up("id", "mc", 27, 0.6, 0.3, 1.0, vgs=0.5)
    with pytest.raises(InputError, match="no quantity GMX"):
        found.look_up("GMX", "tt", 27, 0.6, 0.3, 1.0, vgs=0.5)
    with pytest.raises(InputError, match="no quantity GMX"):
        found.curve("GMX", "tt", 27, 0.6, 0.3, 1.0)
    with pytest.raises(InputError, match="gm_id = 80 is outside"):
        found.vgs_for(80.0, "tt", 27, 0.6, 0.3, 1.0)


def synthetic(function, lengths=(1.0, 1.4, 1.995, 2.0, 3.0), bins=((0.5, 2.0), (2.0, 4.0)),
              vds=(0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0), vgs=np.arange(0.0, 1.8001, 0.025)):
    """A table whose every quantity is a function of (L, VDS, VGS) arrays, at one corner, temperature and VSB."""
    length, drain, gate = np.meshgrid(np.array(lengths), np.array(vds), np.round(vgs, 6), indexing="ij")
    values = function(length, drain, gate)
    shape = (1, 1, len(lengths), 1, len(vds), len(vgs))
    contents = {"axis_order": np.array(sweep.AXES), "corner": np.array(["tt"]), "temperature": np.array([27.0]),
                "length": np.array(lengths), "vsb": np.array([0.0]), "vds": np.array(vds),
                "vgs": np.round(vgs, 6), "device": np.array("probe"), "finger_width": np.array(1.0),
                "bins": np.array(bins), "ngspice_version": np.array("0"), "models_sha256": np.array("0")}
    for name in sweep.STORED:
        contents[name] = np.broadcast_to(values.get(name, np.ones(values["id"].shape)), values["id"].shape) \
            .reshape(shape).copy()
    return lookup.Table(contents, "synthetic")


def square_law(length, drain, gate, threshold=0.4):
    overdrive = np.maximum(gate - threshold, 1e-3)
    beta = 1e-4 / length
    triode = drain < overdrive
    current = np.where(triode, beta * (overdrive * drain - drain ** 2 / 2), beta * overdrive ** 2 / 2)
    return {"id": current, "gm": np.where(triode, beta * drain, beta * overdrive),
            "gds": np.where(triode, beta * (overdrive - drain), 1e-9), "gmb": np.where(triode, beta * drain, 1e-9),
            "vdsat": overdrive}


def test_triode_interval_is_read_in_its_linear_quantities():
    found = synthetic(square_law)
    for vds in (0.125, 0.175, 0.35):
        expected = square_law(1.4, vds, 1.4)
        for quantity in ("id", "gm", "gds"):
            looked_up = found.look_up(quantity, "tt", 27, 1.4, 0.0, vds, vgs=1.4)
            assert looked_up == pytest.approx(float(expected[quantity]), rel=1e-9), (quantity, vds)


def test_saturation_is_read_as_a_cubic_in_the_logarithm():
    def exponential(length, drain, gate):
        current = np.exp(-12 + gate + 0.4 * drain - 0.3 * drain ** 2 + 0.1 * drain ** 3)
        return {"id": current, "gm": current, "gds": current, "gmb": current, "vdsat": np.full(current.shape, 0.05)}

    found = synthetic(exponential)
    for vds in (0.125, 0.45, 0.9):
        expected = float(exponential(1.0, vds, 0.8)["id"])
        assert found.look_up("id", "tt", 27, 1.4, 0.0, vds, vgs=0.8) == pytest.approx(expected, rel=1e-9)


def test_length_is_a_quadratic_in_log_length_within_its_bin():
    def power(length, drain, gate):
        logarithm = np.log(length)
        current = np.exp(-10 + gate - 1.2 * logarithm + 0.3 * logarithm ** 2)
        return {"id": current, "gm": current, "gds": current, "gmb": current, "vdsat": np.full(current.shape, 0.05)}

    found = synthetic(power)
    for length in (1.2, 1.7, 1.99):
        expected = float(power(length, 0.5, 0.8)["id"])
        assert found.look_up("id", "tt", 27, length, 0.0, 0.5, vgs=0.8) == pytest.approx(expected, rel=1e-9)

    # two nodes in the upper bin: a straight line in log L, never a reach back into the lower bin
    expected = float(np.exp((np.log(power(2.0, 0.5, 0.8)["id"]) + np.log(power(3.0, 0.5, 0.8)["id"])) / 2))
    assert found.look_up("id", "tt", 27, float(np.sqrt(6.0)), 0.0, 0.5, vgs=0.8) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(InputError, match="across the model bin edge at 2 um"):
        found.look_up("id", "tt", 27, 1.998, 0.0, 0.5, vgs=0.8)


def test_garbled_table_file(tmp_path):
    path = tmp_path / "nfet_01v8_lvt.npz"
    path.write_bytes(b"PK\x03\x04 not a zip archive")
    with pytest.raises(InputError, match="not a gm/ID table"):
        lookup.load(path)
    with pytest.raises(InputError, match="no such file"):
        lookup.load(tmp_path / "absent.npz")


def small_copy(changes):
    source = np.load(TABLES / "nfet_01v8_lvt.npz")
    contents = {name: source[name] for name in source.files}
    contents.update(changes(contents))
    return contents


def test_table_with_a_missing_field(tmp_path):
    contents = small_copy(lambda contents: {})
    del contents["bins"]
    np.savez(tmp_path / "cut.npz", **contents)
    with pytest.raises(InputError, match=r"not a gm/ID table \(no bins\)"):
        lookup.load(tmp_path / "cut.npz")


def test_table_with_a_nan(tmp_path):
    def poisoned(contents):
        gds = contents["gds"].copy()
        gds[0, 0, 0, 0, 0, 3] = np.nan
        return {"gds": gds}

    np.savez(tmp_path / "nan.npz", **small_copy(poisoned))
    with pytest.raises(InputError, match="gds holds values that are not finite"):
        lookup.load(tmp_path / "nan.npz")


def test_table_with_reversed_bins(tmp_path):
    np.savez(tmp_path / "bins.npz", **small_copy(lambda contents: {"bins": contents["bins"][:, ::-1]}))
    with pytest.raises(InputError, match="bins must be rows of a lower and a higher length"):
        lookup.load(tmp_path / "bins.npz")


def test_sweep_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT: not set"):
        sweep.library()


def test_sweep_refuses_a_made_up_kit():
    with pytest.raises(InputError, match="nokit is not a kit under PDK_ROOT"):
        sweep.library("nokit")


def test_bins_are_read_from_the_kit():
    bins = kit_bins()
    assert bins["nfet_03v3_nvt"] == [(0.5, 0.6), (0.6, 0.908)]
    assert bins["nfet_05v0_nvt"][:3] == [(0.9, 1.0), (1.0, 2.0), (2.0, 4.0)]
    assert (0.6, 0.8) in bins["nfet_g5v0d10v5"] and (0.8, 1.0) in bins["pfet_g5v0d10v5"]


def test_bins_of_a_made_up_device_or_width():
    files = sweep.model_files(sweep.library(), ("tt",))
    with pytest.raises(InputError, match="no subcircuit sky130_fd_pr__nokit"):
        sweep.model_bins(files, "nokit", 2.0)
    with pytest.raises(InputError, match="has no bin for W = 500 um"):
        sweep.model_bins(files, "nfet_03v3_nvt", 500.0)


def test_committed_lengths_meet_every_bin():
    plan = sweep.load_plan()
    for name, device in plan.devices.items():
        sweep.check_lengths(device, kit_bins()[name])


LENGTH_FAULTS = [
    ((0.5, 0.545, 0.6, 0.735, 0.9), (), "bin 0.5 to 0.6 um needs a node at L = 0.595 um"),
    ((0.5, 0.545, 0.595, 0.735, 0.9), (), "bin 0.6 to 0.908 um needs a node at L = 0.6 um"),
    ((0.5, 0.595, 0.6, 0.9), ((0.5, 0.6),), "the bin 0.5 to 0.6 um is left out but holds L = 0.5 um"),
    ((0.6, 0.9), ((0.6, 0.7),), "left_out 0.6 to 0.7 um is not a model bin"),
    ((0.4, 0.6, 0.9), (), "L = 0.4 um lies in no model bin"),
]


@pytest.mark.parametrize("lengths, left_out, message", LENGTH_FAULTS)
def test_lengths_that_miss_a_bin_are_refused(lengths, left_out, message):
    device = replace(sweep.load_plan().devices["nfet_03v3_nvt"], lengths=lengths, left_out=left_out)
    with pytest.raises(InputError, match=message):
        sweep.check_lengths(device, kit_bins()["nfet_03v3_nvt"])


def test_plan_refuses_falling_lengths(tmp_path):
    text = sweep.DEVICES.read_text().replace("lengths: [0.5, 0.545, 0.595, 0.6, 0.735, 0.9]", "lengths: [0.6, 0.5]")
    path = tmp_path / "devices.yaml"
    path.write_text(text)
    with pytest.raises(InputError, match="devices.nfet_03v3_nvt.lengths: must rise"):
        sweep.load_plan(path)


def test_deck_loads_the_library_once_per_corner(tmp_path):
    plan = sweep.load_plan()
    deck = sweep.write_deck(plan, "ss", tmp_path / "ss")
    text = deck.read_text()
    assert text.count(".lib ") == 1
    assert "alter" in text and "alterparam" not in text
    assert f".lib {sweep.library()} ss" in text
    assert text.count("sky130_fd_pr__nfet_03v3_nvt W=10.0") == 6
    assert text.count("\nwrite ") == len(sweep.steps(plan)) == 3 * 6 * 13
    assert max(line.count("@m.") for line in text.splitlines() if line.startswith("save")) == len(sweep.QUANTITIES)
    assert os.path.exists(deck.parent / ".spiceinit")


def raw_text(names, rows, flags="real"):
    header = "Title: probe\nPlotname: DC transfer characteristic\nFlags: {}\nNo. Variables: {}\nNo. Points: {}\n" \
             "Variables:\n".format(flags, len(names), len(rows))
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    return (header + "Binary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "step.raw"
    path.write_bytes(raw_text(["v(v-sweep)", "i(@m.x1.mprobe[id])", "@m.x1.mprobe[gm]"], [[0.0, 1e-6, 2e-5],
                                                                                       [0.025, 2e-6, 3e-5]]))
    vectors = ngspice.read_raw(path)
    assert list(vectors) == ["v-sweep", "@m.x1.mprobe[id]", "@m.x1.mprobe[gm]"]
    assert vectors["@m.x1.mprobe[id]"].tolist() == [1e-6, 2e-6]


GARBLED = [
    (b"Title: probe\nno binary section\n", "not a binary raw file"),
    (raw_text(["a", "b"], [[0.0, 1.0]])[:-8], "expected 2 variables of 1 points"),
    (raw_text(["a"], [[0.0]], flags="complex"), "holds complex data, not real"),
    (raw_text(["a"], [[0.0]]).replace(b"No. Points: 1", b"No. Points: x"), "lacks its flags, counts or variables"),
    (raw_text(["a"], [[0.0]]).replace(b"\t0\ta", b"\t5\ta"), "unreadable variable line"),
]


@pytest.mark.parametrize("content, message", GARBLED)
def test_garbled_raw_file(tmp_path, content, message):
    path = tmp_path / "step.raw"
    path.write_bytes(content)
    with pytest.raises(InputError, match=message):
        ngspice.read_raw(path)
    with pytest.raises(InputError, match="no such file"):
        ngspice.read_raw(tmp_path / "absent.raw")


def test_sweep_output_missing_a_vector(tmp_path):
    plan = sweep.load_plan()
    small = replace(plan, temperatures=(27.0,), vsb=(0.0,),
                    devices={"nfet_03v3_nvt": replace(plan.devices["nfet_03v3_nvt"], vds=(0.1,))})
    vgs = small.vgs_axis()
    (tmp_path / "t0b0d0.raw").write_bytes(raw_text(["v(v-sweep)"], [[value] for value in vgs]))
    with pytest.raises(InputError, match=r"no vector @m.xd0l0.msky130_fd_pr__nfet_03v3_nvt\[id\]"):
        sweep.collect(small, tmp_path, 0, sweep.empty_arrays(small))
    (tmp_path / "t0b0d0.raw").write_bytes(raw_text(["v(v-sweep)"], [[value] for value in vgs[:-1]]))
    with pytest.raises(InputError, match="the sweep does not run over the table's"):
        sweep.collect(small, tmp_path, 0, sweep.empty_arrays(small))


@pytest.mark.parametrize("value", [0.0, 0.3, 0.45, 1.26, 1.35])
def test_vsb_weights_reproduce_a_cubic(value):
    axis = np.array([0.0, 0.3, 0.6, 0.9, 1.2, 1.35])
    weights = lookup._weights(axis, value, "vsb", "probe")
    cubic = lambda x: 2.0 - x + 0.5 * x ** 2 - 0.25 * x ** 3
    assert sum(weight for _, weight in weights) == pytest.approx(1.0)
    assert sum(cubic(axis[index]) * weight for index, weight in weights) == pytest.approx(cubic(value))


def test_previous_report_is_read(tmp_path):
    found = report.read_previous(CASES / "tables_report_six_vds.md")
    assert found == {"command": "cowlregsizer tables --report doc/reports/tables.md", "cpus": 2, "instances": 28,
                     "steps": 108, "decks_total": 84, "total": 109, "points": 2211840}
    text = (CASES / "tables_report_six_vds.md").read_text().replace("| whole run", "| all of it")
    (tmp_path / "cut.md").write_text(text)
    with pytest.raises(InputError, match=r"not a tables build report \(no total\)"):
        report.read_previous(tmp_path / "cut.md")
    with pytest.raises(InputError, match="no such file"):
        report.read_previous(tmp_path / "absent.md")


def test_a_section_as_its_lines():
    """The section's .param lines and its includes, from the library's folder, in the library's order."""
    lines = sweep.section_lines(sweep.library(), "ss")
    assert lines[0] == ".param MC_MM_SWITCH=0"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert len(includes) == 13 and len([line for line in lines if line.startswith(".param")]) == 5
    assert includes[0] == str(sweep.library().parent / "continuous" / "parameters_fet_ss.spice")
    assert includes[-1] == str(sweep.library().parent / "rescap" / "res_typical__cap_typical__lin.spice")
    assert sweep.section_lines(sweep.library(), "ss_mm")[0] == ".param MC_MM_SWITCH=1"


def test_a_section_that_the_library_lacks_is_refused():
    with pytest.raises(InputError, match="no section nokit"):
        sweep.section_lines(sweep.library(), "nokit")


@pytest.mark.parametrize("case, message", [("other_statement.lib.spice", "neither .param nor .include"),
                                           ("missing_include.lib.spice", "which is missing")])
def test_a_section_that_cannot_be_read_as_lines_is_refused(case, message):
    with pytest.raises(InputError, match=message):
        sweep.section_lines(CASES / "library" / case, "tt")
