"""The start-up sequence of the block's netlist: the replica's release condition on the product's own macro, and a
start with no load after which run stays high and VOUT stays in its band."""
from pathlib import Path

import pytest

from cowlregsizer import compare, netlist, ngspice
from cowlregsizer.sizing import sizing_file
from cowlregsizer.tables import sweep

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "prereg" / "sizing.json"
# the core current that M5 carries in these decks, A; the replica's threshold is this much in MR
IB = 1e-6


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.read_sizing(SIZING)


def replica_deck(sizing, corner, temperature, vin):
    """The product's sequence macro at the top level, held (EN high, run low), with VOUT at 1.2 V, M5 carrying IB
    from an ideal sink and the gate of MN swept; it prints MR's current where rep_ok falls through half of VIN."""
    cells = netlist.environment.from_string(
        '{% from "prereg_parts.j2" import fet, sequence with context %}'
        '{{ sequence() }}\n{{ fet("M5", "m5", "m5", "VIN", "VIN") }}\n').render(
        devices=sizing.devices, resistors=sizing.resistors, trim_bits=sizing.trim_bits)
    name = f"@m.xmr.msky130_fd_pr__{sizing.devices['MR'].type}[id]"
    return (f"replica at {corner}, {temperature} C\n"
            + compare.header(sweep.library(), corner, temperature, [], vin) + "\n" + cells
            + f"VVIN VIN 0 {vin}\nVVSS VSS 0 0\nVVOUT VOUT 0 1.2\nVEN ena 0 {vin}\nVENB enb 0 0\nVRUN run 0 0\n"
            f"VABOVE above 0 0\nVTAP tap 0 0.6\nVREF vref 0 0.65\nVVBN vbn 0 0\nIIB m5 0 {IB}\nVG gate 0 1.2\n"
            ".control\nsave all " + name + "\ndc vg 1.0 1.6 0.002\n"
            f"let ok = v(rep_ok) lt {vin / 2}\nlet index = 0\nlet found = -1\n"
            "while index lt length(ok)\n  if ok[index] gt 0.5\n    if found lt 0\n      let found = index\n    end\n"
            "  end\n  let index = index + 1\nend\n"
            f"let below = {name}[found - 1]\nlet above = {name}[found]\nprint below above\n.endc\n.end\n")


def release_currents(sizing, folder, corner, temperature, vin):
    """MR's current at the last point of the sweep where rep_ok reads that MR cannot carry the threshold, and at
    the first where it can."""
    ngspice.prepare(folder)
    deck = folder / "replica.sp"
    deck.write_text(replica_deck(sizing, corner, temperature, vin))
    figures = compare.parse_figures(ngspice.run(deck, 120), ("below", "above"), deck)
    print(f"{corner} {temperature:g} C, VIN {vin:g} V: MR carries {figures['below'] * 1e6:.3f} uA with rep_ok high "
          f"and {figures['above'] * 1e6:.3f} uA with it low, against {IB * 1e6:g} uA in M5")
    return figures["below"], figures["above"]


# the comparison was drawn to trip at Ib, MRT's 2 Ib less MDK's Ib, and trips near 0.75 to 0.77 Ib because the
# copies work at other drain voltages than M5 and MDN; at sf, 85 C it lies 0.5 % inside the quarter (0.754 Ib), and
# with the replica at 2.94 um in place of 2.31 um it lay outside (0.743 Ib)
@pytest.mark.parametrize("corner, temperature, vin", [("ss", -40.0, 2.2), ("sf", 85.0, 3.6)])
def test_release_condition_within_a_quarter_of_ib(sizing, tmp_path, corner, temperature, vin):
    below, above = release_currents(sizing, tmp_path, corner, temperature, vin)
    assert 0.75 * IB < below < above < 1.25 * IB


@pytest.mark.parametrize("corner, temperature, vin", [("ss", -40.0, 2.2), ("sf", 85.0, 3.6)])
def test_release_condition_just_above_and_just_under_the_sizers_threshold(sizing, tmp_path, corner, temperature,
                                                                         vin):
    # the sizer's threshold, comparator_share of Ib, lies between the currents on either side of the trip within 5 %
    below, above = release_currents(sizing, tmp_path, corner, temperature, vin)
    threshold = sizing.data["start"]["comparator_share"] * IB
    assert 0.95 * threshold < below < above < 1.05 * threshold


def no_load_deck(corner, temperature, vin, code, bits, vout):
    trims = "".join(f"VT{bit} trim{bit} 0 {vout if (code >> bit) & 1 else 0}\n" for bit in range(bits))
    netlists = [ROOT / "build" / "netlist" / "prereg_ea.spice", ROOT / "build" / "prereg" / "prereg.spice"]
    return (f"no-load start at {corner}, {temperature} C\n"
            + compare.header(sweep.library(), corner, temperature, netlists, vin) + "\n.options method=gear\n"
            + f"VIN vin 0 {vin}\nVEN en 0 PWL(0 0 1u 0 1.01u {vin})\nCLOAD vout 0 20p\n"
            + "XDUT vin vout vout en " + " ".join(f"trim{bit}" for bit in range(bits)) + " 0 prereg\n" + trims
            + ".control\ntran 20n 61u uic\n"
            f"let level = {vin / 2}\nlet rises = 0\nlet index = 1\nlet released = -1\n"
            "while index lt length(v(xdut.run))\n"
            "  if v(xdut.run)[index] gt level\n    if v(xdut.run)[index - 1] le level\n"
            "      let rises = rises + 1\n      let released = index\n    end\n  end\n  let index = index + 1\nend\n"
            "let after = (time gt time[released] + 1u) * (time lt time[released] + 51u)\n"
            "let run_least = vecmin(v(xdut.run) + (1 - after) * 100)\n"
            "let vout_least = vecmin(v(vout) + (1 - after) * 100)\n"
            "let vout_most = vecmax(v(vout) * after)\n"
            "let released_at = time[released]\nprint rises released_at run_least vout_least vout_most\n.endc\n.end\n")


@pytest.mark.parametrize("corner, temperature, vin", [("tt", 27.0, 3.0), ("ff", 85.0, 3.6)])
def test_a_start_with_no_load_stays_released(sizing, tmp_path, corner, temperature, vin):
    # run rises once, and from 1 us after it for 50 us it stays high and VOUT stays inside the specification's
    # band, at the trim code that the sizer predicts for the process corner
    ngspice.prepare(tmp_path)
    deck = tmp_path / "start.sp"
    data = sizing.data
    code = next(entry["trim_code"] for entry in data["grid"] if entry["corner"] == f"{corner}_{temperature:g}")
    deck.write_text(no_load_deck(corner, temperature, vin, code, sizing.trim_bits, data["vout"]))
    names = ("rises", "released_at", "run_least", "vout_least", "vout_most")
    figures = compare.parse_figures(ngspice.run(deck, 300), names, deck)
    print(figures)
    assert figures["rises"] == 1
    assert figures["released_at"] < 11e-6
    assert figures["run_least"] > vin / 2
    assert 1.14 < figures["vout_least"] <= figures["vout_most"] < 1.26
