"""The VIN detector of the block's netlist, on the product's own macro: its state with VIN held just above and just
under each threshold that the sizer predicts, at a hot and a cold corner, and at a VIN under its devices' thresholds;
its thresholds from a slow ramp beside the sizer's; and the sizer's window check just past its margins."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cowlregsizer import compare, netlist, ngspice
from cowlregsizer.sizing import sizing_file, specification
from cowlregsizer.tables import sweep

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "prereg" / "sizing.json"
# the corners of the specification that the detector's cases run at: the hot one with the lowest thresholds, the
# cold one with nearly the highest
CORNERS = ("sf_hot", "ss_cold")
# V either side of a predicted threshold, wider than the 40 mV by which ngspice's thresholds lay from the sizer's
STEP = 0.08
# the most that ngspice's threshold may lie from the sizer's, V
AGREEMENT = 0.06


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.read_sizing(SIZING)


@pytest.fixture(scope="module")
def limits():
    import tomllib
    data = tomllib.loads((ROOT / "signoff" / "prereg.limits.toml").read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def predicted(sizing, corner):
    return next(entry["detector"] for entry in sizing.data["corners"] if entry["corner"] == corner)


def library_lines(settings):
    """The corner's models, with the resistor corner's sheet where the specification pairs one."""
    res = settings.get("res", "nom")
    lines = sweep.section_lines(sweep.library(), settings['process'])
    if res != "nom":
        lines.append(f".include {Path(sweep.library()).parent / 'continuous' / f'parameters_res_{res}.spice'}")
    return "\n".join(lines + [f".temp {settings['temp']:g}"])


def detector_deck(sizing, settings, points, stop, measure=False):
    """The product's detector macro at the top level with EN tied to VIN, VIN a PWL of points, printing vd and vok
    at the end, and with measure the VIN at which vd first falls through half of VIN."""
    cells = netlist.environment.from_string(
        '{% from "prereg_parts.j2" import detector with context %}{{ detector() }}\n').render(
        devices=sizing.devices, resistors=sizing.resistors, trim_bits=sizing.trim_bits)
    wave = " ".join(f"{time:g} {value:g}" for time, value in points)
    return (f"VIN detector\n{library_lines(settings)}\n{cells}"
            f"VVIN VIN 0 PWL({wave})\nEEN EN 0 VIN 0 1\nVVSS VSS 0 0\n.options method=gear reltol=1e-4\n"
            f".control\ntran 1u {stop:g} uic\nlet last = length(time) - 1\nlet vd_end = v(vd)[last]\n"
            "let vok_end = v(vok)[last]\nlet vin_end = v(vin)[last]\n"
            + ("let half = v(vin) / 2\nmeas tran rising find v(vin) when v(vd)=half fall=1 td=0.2m\n" if measure else "")
            + "print vd_end vok_end vin_end\n.endc\n.end\n")


def run_deck(folder, text, names):
    ngspice.prepare(folder)
    deck = folder / "detector.sp"
    deck.write_text(text)
    return compare.parse_figures(ngspice.run(deck, 120), names, deck)


def held_at(sizing, settings, folder, level, from_above):
    """vd and vok after VIN comes to level from zero in 1 ms and is held there 0.5 ms, or from 3.6 V."""
    start = 3.6 if from_above else 0.0
    points = [(0, start), (1e-3, level), (1.5e-3, level)] if not from_above else \
        [(0, 0), (0.2e-3, start), (1.2e-3, level), (1.7e-3, level)]
    stop = points[-1][0]
    return run_deck(folder, detector_deck(sizing, settings, points, stop), ("vd_end", "vok_end", "vin_end"))


def cases():
    found = []
    for corner in CORNERS:
        for edge, from_above in (("rising", False), ("falling", True)):
            for side in (-1, 1):
                found.append((corner, edge, from_above, side))
    return found


@pytest.mark.parametrize("corner, edge, from_above, side", cases())
def test_the_detector_either_side_of_each_threshold(sizing, limits, tmp_path, corner, edge, from_above, side):
    # just over the rising threshold from below, and just over the falling one from above, it reads VIN over
    # (vd low, vok at VIN); just under either, under (vd at VIN, vok low)
    level = predicted(sizing, corner)[edge] + side * STEP
    figures = held_at(sizing, limits[corner], tmp_path, level, from_above)
    print(f"{corner}, {edge} {predicted(sizing, corner)[edge]:.3f} V, VIN held at {level:.3f} V: {figures}")
    over = side > 0
    if over:
        assert figures["vd_end"] < 0.2 * level and figures["vok_end"] > 0.8 * level
    else:
        assert figures["vd_end"] > 0.8 * level and figures["vok_end"] < 0.2 * level


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("level", [0.5, 1.0])
def test_under_its_devices_thresholds_it_reads_under(sizing, limits, tmp_path, corner, level):
    # at 0.5 V no device of the detector is on, and at 1.0 V only barely; MVK keeps vd over half of VIN and vok
    # under it
    figures = held_at(sizing, limits[corner], tmp_path, level, False)
    print(corner, level, figures)
    assert figures["vd_end"] > level / 2 > figures["vok_end"]


def ramp_threshold(sizing, settings, folder):
    """The VIN at which vd falls through half of VIN on a ramp from 1.4 to 2.4 V in 2 ms, after 0.2 ms at 1.4 V."""
    points = [(0, 0), (0.1e-3, 1.4), (0.2e-3, 1.4), (2.2e-3, 2.4)]
    deck = detector_deck(sizing, settings, points, 2.2e-3, measure=True)
    return run_deck(folder, deck, ("rising",))["rising"]


def test_the_rising_threshold_beside_the_sizers(sizing, limits, tmp_path):
    # at every corner of the specification, ngspice's threshold on a slow ramp within AGREEMENT of the sizer's
    names = list(limits)
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        found = list(pool.map(lambda name: ramp_threshold(sizing, limits[name], tmp_path / name), names))
    for name, value in zip(names, found):
        print(f"{name}: ngspice {value:.3f} V, sizer {predicted(sizing, name)['rising']:.3f} V")
    assert all(abs(value - predicted(sizing, name)["rising"]) < AGREEMENT for name, value in zip(names, found))


def rows(*values):
    return [{"corner": f"c{index}", "room": value} for index, value in enumerate(values)]


@pytest.mark.parametrize("check, target", [("detector_low", 0.020), ("detector_high", 0.060)])
@pytest.mark.parametrize("short", [0, 1])
def test_detector_checks_fail_just_past_their_margin_in_either_order(check, target, short):
    values = [0.5, 0.5]
    values[short] = target - 0.001
    with pytest.raises(specification.SizingError, match=rf"prereg: {check} check fails at c{short}:"):
        specification.require(rows(*values), check, target)


@pytest.mark.parametrize("check, target", [("detector_low", 0.020), ("detector_high", 0.060)])
def test_detector_checks_pass_just_inside_their_margin(check, target):
    assert specification.require(rows(target + 0.001, 0.5), check, target)["room"] == pytest.approx(target + 0.001)


def test_the_sizing_holds_every_corners_thresholds(sizing):
    # the sizer's own checks as sizing.json records them, and both thresholds at every corner
    data = sizing.data
    assert data["checks"]["detector_low"]["room"] >= 0.020
    assert data["checks"]["detector_high"]["room"] >= 0.060
    for entry in data["corners"] + data["grid"]:
        point = entry["detector"]
        assert point["falling"] < point["rising"] < min(data["vins"])
        assert point["comparisons"] < point["rising"] - 3 * point["sigma"]
