import json
import math
import shutil
from pathlib import Path

import pytest

from cowlregsizer import InputError, compare, netlist, ngspice, reading
from cowlregsizer.sizing import divider, operating_point, sizing_file, specification
from cowlregsizer.tables import sweep

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "prereg" / "sizing.json"
SPEC = ROOT / "spec" / "prereg.toml"
DC_FIGURES = ("vout_min", "vout_max", "iq", "vout_raw", "trim_code", "trim_error", "core_drop")


@pytest.fixture(scope="module")
def sizing():
    assert SIZING.is_file(), f"{SIZING} is missing: run make size first"
    return json.loads(SIZING.read_text())


def rows(key, *values):
    return [{"corner": f"c{index}", "vin": 2.2, "load": 1e-4, key: value} for index, value in enumerate(values)]


@pytest.mark.parametrize("check, value, target, fails", [
    ("window", 0.099, 0.100, True), ("window", 0.101, 0.100, False),
    ("quiescent", 27.1e-6, 27e-6, True), ("quiescent", 26.9e-6, 27e-6, False),
    ("margin", 54.9, 55.0, True), ("margin", 55.1, 55.0, False),
    ("headroom", 0.299, 0.300, True), ("crossing", 0.101, 0.100, False),
])
def test_check_just_past_its_target(check, value, target, fails):
    key = specification.CHECKS[check][0]
    if fails:
        with pytest.raises(specification.SizingError, match=rf"prereg: {check} check fails at c0, VIN 2.2 V, 0.1 mA"):
            specification.require(rows(key, value), check, target)
    else:
        assert specification.require(rows(key, value), check, target)[key] == value


@pytest.mark.parametrize("values, lowest, expected", [
    ((0.12, 0.09), True, "c1"), ((0.09, 0.12), True, "c0"),
    ((25e-6, 26e-6), False, "c1"), ((26e-6, 25e-6), False, "c0"),
])
def test_worst_corner_in_either_order(values, lowest, expected):
    assert specification.worst(rows("value", *values), "value", lowest)["corner"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(InputError, match="no rows to judge"):
        specification.worst([], "margin")


def spec_copy(tmp_path, change):
    (tmp_path / "spec").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "prereg.limits.toml", tmp_path / "signoff")
    path = tmp_path / "spec" / "prereg.toml"
    path.write_text(change(SPEC.read_text()))
    return path


def test_specification_reads_the_limits():
    spec = specification.load_spec(SPEC)
    assert spec.vout == pytest.approx(1.20)
    assert (spec.vout_low, spec.vout_high) == (1.14, 1.26)
    assert spec.vins == (2.2, 3.6) and spec.loads == (1e-4, 5e-3) and spec.capacitances == (2e-11, 1e-10)
    assert [corner.name for corner in spec.corners][:3] == ["tt", "ss_cold", "ss_hot"]
    assert spec.corners[1].res == "low" and spec.corners[5].res == "nom"
    assert len(spec.grid) == 15 and spec.targets["phase_margin"] == 55.0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("phase_margin = 55.0\n", ""), r"targets\.phase_margin: missing"),
    (lambda text: text.replace("phase_margin = 55.0", 'phase_margin = "fifty-five"'),
     r"targets\.phase_margin: 'fifty-five' is not a number"),
    (lambda text: text.replace("[targets]", "[targets"), "not TOML"),
    (lambda text: text.replace('kit = "sky130A"', 'kit = "nokit"'), "nokit is not a kit under PDK_ROOT"),
    (lambda text: text.replace("signoff/prereg.limits.toml", "signoff/absent.toml"), "absent.toml: no such file"),
])
def test_specification_with_a_bad_field(tmp_path, change, message):
    with pytest.raises(InputError, match=message):
        specification.load_spec(spec_copy(tmp_path, change))


def test_limits_missing_a_row(tmp_path):
    path = spec_copy(tmp_path, lambda text: text)
    limits = tmp_path / "signoff" / "prereg.limits.toml"
    limits.write_text(limits.read_text().replace('name = "vout_spread"', 'name = "spread"'))
    with pytest.raises(InputError, match="spec vout_spread: missing"):
        specification.load_spec(path)


@pytest.mark.parametrize("text, value", [("100u", 1e-4), ("20p", 2e-11), ("5m", 5e-3), ("2.2", 2.2), ("1meg", 1e6)])
def test_spice_numbers(text, value):
    assert specification.spice_number(text, "probe") == pytest.approx(value)


def test_garbled_spice_number():
    with pytest.raises(InputError, match="'5 mA' is not a number"):
        specification.spice_number("5 mA", "probe")


def test_divider_by_hand():
    # by hand: R0 + R1 at the middle code carries 2 uA at 1.2 V, code 0 brings the highest Vref (0.75 V) with
    # 60 mV of spread down to 1.2 V, code 31 the lowest (0.65 V) less the spread up to it
    spec = specification.load_spec(SPEC)
    choices = specification.load_choices()
    designed = divider.design_divider(spec, choices, (0.65, 0.75), 0.06)
    lowest = 1.2 / (0.75 * (1 + 0.06 / 1.2))
    highest = 1.2 / (0.65 * (1 - 0.06 / 1.2))
    assert designed.gain(0) == pytest.approx(lowest, rel=1e-9)
    assert designed.gain(31) == pytest.approx(highest, rel=1e-9)
    assert designed.r0 + designed.r1(16) == pytest.approx(600e3, rel=1e-9)
    beta1 = designed.r1(16) / (designed.r0 + designed.r1(16))
    assert beta1 == pytest.approx(1 / designed.gain(16), rel=1e-12)
    assert 0.5 < beta1 < 0.6


def test_divider_that_cannot_reach_the_target():
    spec = specification.load_spec(SPEC)
    with pytest.raises(specification.SizingError, match="trim check fails"):
        divider.design_divider(spec, specification.load_choices(), (1.1, 1.3), 0.06)


def test_capacitor_by_the_kit_model():
    # by hand: ca (w + dw) (l + dw) with the nominal 2 fF/um2 and 0.15 um
    assert operating_point.mim_capacitance(20.0, 20.0, "nom") == pytest.approx(2e-15 * 20.15 ** 2)
    assert operating_point.mim_capacitance(20.0, 20.0, "high") > operating_point.mim_capacitance(20.0, 20.0, "low")


def test_resistor_slope_about_27_c():
    assert operating_point.slope(27.0) == 1.0
    assert operating_point.slope(-40.0) == pytest.approx(77.67 / 69.95, rel=2e-3)
    assert operating_point.slope(85.0) == pytest.approx(64.62 / 69.95, rel=2e-3)


def test_crossover_by_hand(sizing):
    # by hand: beta1 gm1 A_follower / (2 pi Cc), the crossover of a loop whose EA pole Cc dominates
    tt = sizing["corners"][0]
    loop = tt["by_vin"][0]
    hand = loop["beta1"] * loop["gm1"] * loop["follower_gain"] / (2 * math.pi * tt["cc"])
    for margin in loop["margins"]:
        assert margin["crossover_hz"] == pytest.approx(hand, rel=0.25)


def test_sizing_file_is_read_back(sizing, tmp_path):
    read = sizing_file.read_sizing(SIZING)
    assert read.trim_bits == sizing["trim"]["bits"]
    assert read.devices["MN"].count == sizing["devices"]["MN"]["count"]
    assert read.core.d0.length == sizing["core"]["d0"]["length"]
    (tmp_path / "cut.json").write_text(json.dumps({key: value for key, value in sizing.items() if key != "core"}))
    with pytest.raises(InputError, match="bad or missing field 'core'"):
        sizing_file.read_sizing(tmp_path / "cut.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(InputError, match="not JSON"):
        sizing_file.read_sizing(tmp_path / "garbled.json")
    with pytest.raises(InputError, match="no such file"):
        sizing_file.read_sizing(tmp_path / "absent.json")


def test_every_corner_and_condition_is_predicted(sizing):
    spec = specification.load_spec(SPEC)
    assert [entry["corner"] for entry in sizing["corners"]] == [corner.name for corner in spec.corners]
    assert len(sizing["grid"]) == 15
    for entry in sizing["corners"]:
        assert [item["vin"] for item in entry["by_vin"]] == [2.2, 3.6]
        for item in entry["by_vin"]:
            assert len(item["margins"]) == 4
            assert set(item["poles_hz"]) >= {"ea", "buffer", "output", "tap", "ea_miller", "buffer_miller"}
        assert abs(entry["vout"] - 1.2) < 0.03
    assert min(margin["phase_margin"] for entry in sizing["corners"] for item in entry["by_vin"]
               for margin in item["margins"]) >= 55.0


def dc_bench(folder, corner="tt", temperature=27.0, vin=3.0, schematic=None, seed=None):
    """The dc bench at one corner, with the kit's library and the block's netlists in place of signoff's and another
    schematic of the block where one is given; a seed draws one mismatch sample as signoff does, from the corner's
    section with mismatch. The run's regulation files are read as signoff's post command reads them."""
    ngspice.prepare(folder)
    bench = (ROOT / "build" / "benches" / "dc.sp").read_text().split("\n", 1)[1]
    section = f"{corner}_mm" if seed is not None else corner
    deck = folder / "dc.sp"
    deck.write_text(f"dc bench at {corner}\n" + "\n".join(sweep.section_lines(sweep.library(), section)) + "\n"
                    + (f".option seed={seed}\n" if seed is not None else "")
                    + f".temp {temperature}\n.param vdd={vin}\n"
                    f".include {ROOT / 'build' / 'netlist' / 'prereg_ea.spice'}\n"
                    f".include {schematic or ROOT / 'build' / 'prereg' / 'prereg.spice'}\n" + bench)
    output = ngspice.run(deck, 300)
    figures = compare.parse_figures(output, DC_FIGURES, deck)
    figures["regulated_points"] = reading.check_regulation(folder, netlist.core_floor(sizing_file.read_sizing(SIZING)))
    return figures


def test_predictions_beside_the_dc_bench_at_tt(sizing, tmp_path):
    figures = dc_bench(tmp_path)
    tt = next(entry for entry in sizing["grid"] if entry["corner"] == "tt_27")
    predicted_iq = max(tt["by_vin"][0]["iq"].values())
    pairs = [("vout_raw", tt["vout_raw"], figures["vout_raw"] + sizing["vout"]),
             ("iq", predicted_iq, figures["iq"] * 1e-6)]
    table = [{"figure": name, "corner": "tt", "temperature": 27.0, "predicted": predicted, "simulated": simulated,
              "ratio": predicted / simulated} for name, predicted, simulated in pairs]
    for row in table:
        print(f"{row['figure']}: predicted {row['predicted']:.5g}, dc bench {row['simulated']:.5g}, "
              f"ratio {row['ratio']:.4f}")
    assert not compare.ratio_failures(table)
    assert abs(figures["trim_code"] - tt["trim_code"]) <= 2


def test_dc_bench_fails_on_a_core_just_under_its_floor(tmp_path):
    # the reading's check against the core's drop across Rs on the bench's own files at tt, with the floor set just
    # above and just under the least drop that the bench read
    figures = dc_bench(tmp_path)
    drop = figures["core_drop"] * 1e-3
    with pytest.raises(InputError, match="under half its design value"):
        reading.check_regulation(tmp_path, drop * 1.01)
    assert reading.check_regulation(tmp_path, drop * 0.99) == figures["regulated_points"]


def test_output_pole_beside_a_hand_calculation(tmp_path):
    # the stage deck at tt and 27 C: the output pole read from its AC response, and by hand from MN's gm, gmb and gds
    # at the same operating point over the load capacitance
    sizing = sizing_file.read_sizing(SIZING)
    point, kind, deck, names = compare.block_decks(sizing, ROOT / "build", tmp_path, ("tt_27",))[0]
    assert kind == "stages"
    figures = compare.parse_figures(ngspice.run(deck, 300), names, deck)
    rows = compare.block_figures(point, kind, figures, sizing.data, deck)
    output = next(row for row in rows if row["figure"] == "output_pole")
    print(f"output pole: ngspice {output['simulated']:.4g} Hz, by hand {output['hand']:.4g} Hz, "
          f"sizer {output['predicted']:.4g} Hz")
    assert output["simulated"] == pytest.approx(output["hand"], rel=0.05)


def test_bench_parameters_follow_the_deck_defaults(tmp_path):
    # ngspice keeps the last .param of a name, so a corner's load must come after the loop bench's own default
    sizing = sizing_file.read_sizing(SIZING)
    lines = netlist.write_bench("loop", sizing, tmp_path / "loop.sp", "", {"iload": 0.005}).read_text().splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".param iload=0.005") > lines.index(".param iload=100u cload=100p")
