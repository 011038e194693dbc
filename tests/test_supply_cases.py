"""The supply starts that a probe of the block's schematic found failing before the VIN detector: EN tied to VIN while
VIN ramps from zero, at the trim code that the sizer predicts, each read for its releases and its peak."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cowlregsizer import compare, ngspice
from cowlregsizer.sizing import sizing_file
from cowlregsizer.tables import sweep

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "prereg" / "sizing.json"
# process, temperature, VIN's final value, ramp, load and capacitance, and the largest step, in V, s, A and F
CASES = {"ff_hot_100us": ("ff", 85.0, 3.6, 100e-6, 100e-6, 20e-12, 20e-9),
         "ss_cold_50us": ("ss", -40.0, 3.6, 50e-6, 5e-3, 100e-12, 20e-9),
         "sf_hot_1ms": ("sf", 85.0, 3.6, 1e-3, 5e-3, 20e-12, 100e-9)}
# the specification's startup_peak, V
PEAK = 1.32


def ramp_deck(sizing, process, temperature, vin, ramp, load, capacitance, step):
    data = sizing.data
    bits = sizing.trim_bits
    code = next(entry["trim_code"] for entry in data["grid"] if entry["corner"] == f"{process}_{temperature:g}")
    trims = "".join(f"VT{bit} trim{bit} 0 {data['vout'] if (code >> bit) & 1 else 0}\n" for bit in range(bits))
    netlists = [ROOT / "build" / "netlist" / "prereg_ea.spice", ROOT / "build" / "prereg" / "prereg.spice"]
    stop = ramp + 40e-6
    return (f"supply ramp at {process}, {temperature:g} C\n"
            + compare.header(sweep.library(), process, temperature, netlists, vin) + "\n.options method=gear reltol=1e-4\n"
            + f"VIN vin 0 PWL(0 0 {ramp:g} {vin})\nCLOAD vout 0 {capacitance:g}\n"
            + f"BLOAD vout 0 I={load:g}*max(v(vout),0)/{data['vout']}\n"
            + "XDUT vin vout vout vin " + " ".join(f"trim{bit}" for bit in range(bits)) + " 0 prereg\n" + trims
            + f".control\ntran {step:g} {stop:g} uic\n"
            "let rises = 0\nlet index = 1\n"
            "while index lt length(v(xdut.run))\n"
            "  if v(xdut.run)[index] ge v(vin)[index] / 2\n    if v(xdut.run)[index - 1] lt v(vin)[index - 1] / 2\n"
            "      let rises = rises + 1\n    end\n  end\n  let index = index + 1\nend\n"
            "let peak = vecmax(v(vout))\nlet final = v(vout)[length(v(vout)) - 1]\nprint rises peak final\n.endc\n.end\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    sizing = sizing_file.read_sizing(SIZING)
    folder = tmp_path_factory.mktemp("supply")

    def run(name):
        case = folder / name
        ngspice.prepare(case)
        deck = case / "ramp.sp"
        deck.write_text(ramp_deck(sizing, *CASES[name]))
        return compare.parse_figures(ngspice.run(deck, 900), ("rises", "peak", "final"), deck)

    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        return dict(zip(CASES, pool.map(run, CASES)))


@pytest.mark.parametrize("name", list(CASES))
def test_a_supply_start_releases_once_under_the_peak(runs, name):
    figures = runs[name]
    print(f"{name}: {figures['rises']:g} releases, peak {figures['peak']:.4f} V, final {figures['final']:.4f} V")
    assert figures["rises"] == 1
    assert figures["peak"] < PEAK
    assert 1.14 < figures["final"] < 1.26
