import json
import math
from pathlib import Path

import pytest

from cowlregsizer import InputError
from cowlregsizer.sizing import specification

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "prereg" / "sizing.json"
SPEC = ROOT / "spec" / "prereg.toml"


def rows(*margins):
    return [{"corner": f"c{index}", "vin": 2.2, "load": 1e-4, "capacitance": 2e-11, "gain_margin_low": margin}
            for index, margin in enumerate(margins)]


@pytest.mark.parametrize("margin, fails", [(11.9, True), (12.1, False)])
def test_lower_margin_check_just_past_its_target(margin, fails):
    if fails:
        with pytest.raises(specification.SizingError, match=r"^prereg: lower_margin check fails at c0, VIN 2\.2 V, "
                                                             r"0\.1 mA, 20 pF: lower gain margin is 11\.9 dB against "
                                                             r"12 dB$"):
            specification.require(rows(margin), "lower_margin", 12.0)
    else:
        assert specification.require(rows(margin), "lower_margin", 12.0)["gain_margin_low"] == margin


@pytest.mark.parametrize("margins, expected", [((20.2, 21.5), "c0"), ((21.5, 20.2), "c1"),
                                               ((200.0, 20.2), "c1"), ((20.2, 200.0), "c0")])
def test_worst_lower_margin_in_either_order(margins, expected):
    assert specification.shortfall(rows(*margins), "lower_margin", 12.0)[0]["corner"] == expected


@pytest.mark.parametrize("value, message", [
    ("0.0", r"targets\.gain_margin_low: 0 dB is out of range \(above 0 and under 200 dB"),
    ("200.0", r"targets\.gain_margin_low: 200 dB is out of range"),
    (None, r"targets\.gain_margin_low: missing"),
])
def test_lower_margin_target_out_of_range_or_missing(tmp_path, value, message):
    (tmp_path / "spec").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "prereg.limits.toml").write_text((ROOT / "signoff" / "prereg.limits.toml").read_text())
    line = "gain_margin_low = 12.0\n"
    path = tmp_path / "spec" / "prereg.toml"
    path.write_text(SPEC.read_text().replace(line, "" if value is None else f"gain_margin_low = {value}\n"))
    with pytest.raises(InputError, match=message):
        specification.load_spec(path)


def test_lower_margin_at_tt_by_hand():
    # At DC the probe at VSNS reads T(0) = A beta1 / (1 - A k + A b / a): A the forward gain, k = dVref/dVOUT
    # into M2, b the EA output over its own rail, a the EA gain. A k > 1 + A b / a, so T(0) is negative and
    # |T(0)| = beta1 / (k - 1/A - b/a). Leaving out the rail path reads 17 % low at tt and a factor of 2 reads
    # 100 % off, while the terms left out (M2's gain against M1's, 10 Hz against DC) are under 1 %, so the hand
    # figure must lie within 10 % of the sizer's.
    assert SIZING.is_file(), f"{SIZING} is missing: run make size first"
    data = json.loads(SIZING.read_text())
    tt = next(corner for corner in data["corners"] if corner["corner"] == "tt")["by_vin"][0]
    point = tt["margins"][0]
    forward, beta1, k, rail = point["forward_gain"], point["beta1"], point["k"], point["ea_rail_gain"]
    by_hand = beta1 / (k - 1 / forward - rail / tt["ea_gain"])
    predicted = 10 ** (point["gain_margin_low"] / 20)
    print(f"tt, VIN {tt['vin']:g} V, {point['load'] * 1e3:g} mA, {point['capacitance'] * 1e12:g} pF: k {k:.4f}, "
          f"beta1 {beta1:.3f}, A {forward:.0f}, b {rail:.3f}, a {tt['ea_gain']:.1f}: by hand "
          f"{20 * math.log10(by_hand):.2f} dB, sizer {point['gain_margin_low']:.2f} dB")
    assert by_hand == pytest.approx(predicted, rel=0.10)
