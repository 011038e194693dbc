"""The start-up sequence's sizes and predictions in sizing.json against hand calculations."""
import json
import math
from pathlib import Path

import pytest

from cowlregsizer import InputError, compare, kit, netlist, ngspice
from cowlregsizer.sizing import sizing_file, specification
from cowlregsizer.sizing.operating_point import mim_capacitance
from cowlregsizer.sizing.prereg_core import XHIGH_SHEET
from cowlregsizer.tables import sweep

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "prereg" / "sizing.json"


@pytest.fixture(scope="module")
def data():
    return json.loads(SIZING.read_text())


def corner(data, name):
    return next(entry for entry in data["corners"] + data["grid"] if entry["corner"] == name)


def test_replica_ratio_by_hand(data):
    # the threshold in MN is threshold_share of the least load at tt and 27 C: ratio x comparator_share x Ib
    start = data["start"]
    ib = corner(data, "tt_27")["ib"]
    ratio = start["threshold_share"] * min(data["loads"]) / (start["comparator_share"] * ib)
    assert start["replica_ratio"] == round(ratio)
    mn, mr = data["devices"]["MN"], data["devices"]["MR"]
    assert mn["width"] * mn["count"] / mr["width"] == pytest.approx(start["replica_ratio"], rel=2e-3)


def test_threshold_at_each_corner_by_hand(data):
    start = data["start"]
    for entry in data["corners"]:
        for point in entry["by_vin"]:
            assert point["start"]["threshold"] == pytest.approx(
                start["replica_ratio"] * start["comparator_share"] * entry["ib"], rel=1e-9)


def test_ramp_time_by_hand_at_ss_cold(data):
    # RSU from VIN charges Cc and MN's gate from VSS: t = R C ln(VIN / (VIN - Vg)), with R at the corner's sheet
    entry = corner(data, "ss_cold")
    point = entry["by_vin"][0]
    vin = point["vin"]
    heavy = point["start"]["by_load"][f"{max(data['loads']):g}"]
    mn = data["devices"]["MN"]
    capacitance = mim_capacitance(data["capacitors"]["CC"]["width"], data["capacitors"]["CC"]["length"],
                                  "low") + 2e-15 * mn["width"] * mn["count"] * mn["length"]
    resistance = data["resistors"]["RSU"]["ohms"] * entry["sheet"] / XHIGH_SHEET
    hand = resistance * capacitance * math.log(vin / (vin - heavy["gate_at_release"]))
    assert heavy["ramp_time"] == pytest.approx(hand, rel=0.02)
    # a factor of 2 in the capacitance or the resistance fails
    assert not heavy["ramp_time"] == pytest.approx(2 * hand, rel=0.02)


def test_ramp_fits_its_share_of_startup_time(data):
    # the slowest case, the heaviest load at the lowest VIN, reaches the gate of its release within ramp_share of
    # startup_time at every corner
    budget = data["start"]["ramp_share"] * 20e-6
    for entry in data["corners"]:
        point = min(entry["by_vin"], key=lambda item: item["vin"])
        assert point["start"]["by_load"][f"{max(data['loads']):g}"]["ramp_time"] <= budget


def test_least_load_while_held_covers_every_threshold(data):
    # MPL's current at the lowest VOUT of a release and the lowest VIN carries preload_margin over the threshold
    start = data["start"]
    highest = max(point["start"]["threshold"] for entry in data["corners"] for point in entry["by_vin"])
    assert start["preload_margin"] > 1
    for entry in data["corners"]:
        point = min(entry["by_vin"], key=lambda item: item["vin"])
        assert point["start"]["preload"] >= highest


def test_start_section_of_the_choices_is_checked(tmp_path):
    text = (ROOT / "cowlregsizer" / "sizing" / "prereg.yaml").read_text()
    for old, new, message in (("  ramp_share: 0.3", "  ramp_share: 1.5", "start.ramp_share"),
                              ("  hold_drive: 3.0", "  hold_drive: 0", "start.hold_drive"),
                              ("  comparator_share: 0.77", "  comparator_share: x", "start.comparator_share"),
                              ("  preload_margin: 1.5\n", "", "start.preload_margin")):
        path = tmp_path / "prereg.yaml"
        path.write_text(text.replace(old, new))
        with pytest.raises(InputError, match=message.replace(".", r"\.")):
            specification.load_choices(path)


def test_unknown_start_key_fails(tmp_path):
    path = tmp_path / "prereg.yaml"
    path.write_text((ROOT / "cowlregsizer" / "sizing" / "prereg.yaml").read_text().replace(
        "  ramp_share: 0.3", "  ramp_share: 0.3\n  ramp_time: 1"))
    with pytest.raises(InputError, match="ramp_time"):
        specification.load_choices(path)


def test_the_corner_sheet_of_the_kit(data):
    # the ramp's resistance scales with the corner's sheet: ss_cold sits at the low sheet
    assert corner(data, "ss_cold")["sheet"] == pytest.approx(
        kit.corner_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "res", "low"))


def hold_deck(sizing, eaout, frequency):
    """MH with MHW open, and MED, as the product's fet macro draws them, alone at tt and 27 C with the EA output
    driven at eaout; it prints their capacitance on the EA output."""
    cells = netlist.environment.from_string(
        '{% from "prereg_parts.j2" import fet with context %}'
        '{{ fet("MH", "e", "e", "hs", "0") }}\n{{ fet("MHW", "hs", "0", "0", "0", size="MS7") }}\n'
        '{{ fet("MED", "e", "0", "0", "0", size="MGD") }}\n').render(devices=sizing.devices)
    return ("the released hold on the EA output\n" + compare.header(sweep.library(), "tt", 27.0, [], 3.0) + "\n"
            + cells + f"VE e 0 DC {eaout} AC 1\n.control\nop\nac lin 1 {frequency} {frequency}\n"
            f"let c_hold = -imag(i(ve)) / (2 * pi * {frequency})\nprint c_hold\n.endc\n.end\n")


def test_hold_capacitance_beside_ngspice(data, tmp_path):
    # the sizer's capacitance of MH and MED on the EA output against ngspice's, from the same devices alone with
    # the EA output at the sizer's level; the sizer counts MH's gate-source part in full, where ngspice has it in
    # series with the source junctions, so the sizer lies above (74 against 54 fF when written), and a factor of
    # 2 either way fails
    point = corner(data, "tt_27")["by_vin"][0]
    deck = ngspice.prepare(tmp_path) / "hold.sp"
    deck.write_text(hold_deck(sizing_file.read_sizing(SIZING), point["eaout"], 1e5))
    simulated = compare.parse_figures(ngspice.run(deck, 120), ("c_hold",), deck)["c_hold"]
    print(f"hold on the EA output: sizer {point['c_hold'] * 1e15:.1f} fF, ngspice {simulated * 1e15:.1f} fF")
    assert 1.0 <= point["c_hold"] / simulated <= 1.5
