from pathlib import Path

import pytest

from cowlregsizer import InputError, ngspice, slope
from cowlregsizer.compare import parse_figures
from cowlregsizer.tables import sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slope"
LIMITS = ROOT / "signoff" / "prereg.limits.toml"
CROSSINGS = ROOT / "signoff" / "prereg.crossings.toml"
# a resistor of Rs's size in prereg_core, with 0.1 V across it
RESISTOR_DECK = """res_xhigh_po W 1 um, L 33 um at three temperatures
{models}
V1 a 0 0.1
X1 a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=33
.control
foreach temperature -40 27 85
option temp=$temperature
op
let kohm = 0.1 / (-i(v1)) / 1000
print kohm
end
.endc
.end
"""


def resistances(tmp_path, resistors):
    library = sweep.library()
    lines = slope.model_lines(library, resistors, "tt")
    deck = ngspice.prepare(tmp_path) / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(models="\n".join(lines)))
    output = ngspice.run(deck, 120)
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("kohm")]
    assert len(values) == 3, output
    return dict(zip((-40.0, 27.0, 85.0), values))


def test_the_sloped_body_beside_a_hand_calculation(tmp_path):
    """R(T) over R(27 C) against 1 + tc1 dT + tc2 dT^2; the heads (about 0.2 % of this resistor) carry no slope."""
    sloped = resistances(tmp_path / "sloped", slope.sloped_resistors(sweep.library(), tmp_path))
    for temperature in (-40.0, 85.0):
        ratio = sloped[temperature] / sloped[27.0]
        assert ratio == pytest.approx(slope.slope_factor(temperature), rel=3e-3)
    # the older library's figures for the same resistor (the note on the slope): 77.67, 69.95 and 64.62 kOhm
    assert sloped[-40.0] == pytest.approx(77.67, rel=1e-3)
    assert sloped[27.0] == pytest.approx(69.95, rel=1e-3)
    assert sloped[85.0] == pytest.approx(64.62, rel=1e-3)


def test_the_combined_library_alone_has_no_slope(tmp_path):
    plain = resistances(tmp_path, sweep.library().parent / "continuous" / "models_resistors.spice")
    assert plain[-40.0] == pytest.approx(plain[85.0], rel=1e-3)


def test_the_factor_by_hand():
    assert slope.slope_factor(27.0) == 1.0
    assert slope.slope_factor(-40.0) == pytest.approx(1 + 1.47e-3 * 67 + 2.7e-6 * 67 ** 2)
    assert slope.slope_factor(85.0) == pytest.approx(1 - 1.47e-3 * 58 + 2.7e-6 * 58 ** 2)


@pytest.mark.parametrize("case", ["no_body", "two_bodies"])
def test_a_library_without_one_body_line_is_refused(case, tmp_path):
    with pytest.raises(InputError, match="not once"):
        slope.sloped_resistors(CASES / case / "sky130.lib.spice", tmp_path)


def test_a_missing_library_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        slope.sloped_resistors(tmp_path / "nokit" / "sky130.lib.spice", tmp_path)


@pytest.mark.parametrize("process, res, message", [("nokit", "nom", "no section nokit"),
                                                    ("tt", "middle", "no library section")])
def test_a_section_that_the_library_lacks_is_refused(process, res, message, tmp_path):
    with pytest.raises(InputError, match=message):
        slope.model_lines(sweep.library(), tmp_path / "models_resistors.spice", process, res)


def test_the_corner_files_in_place_of_the_nominal_ones(tmp_path):
    resistors = slope.sloped_resistors(sweep.library(), tmp_path)
    lines = slope.model_lines(sweep.library(), resistors, "ff", "low", "high")
    root = sweep.library().parent
    assert f".include {root / 'continuous' / 'parameters_fet_ff.spice'}" in lines
    assert f".include {root / 'continuous' / 'parameters_res_low.spice'}" in lines
    assert f".include {root / 'continuous' / 'parameters_cap_high.spice'}" in lines
    assert f".include {root / 'rescap' / 'res_low__cap_high__lin.spice'}" in lines
    assert f".include {resistors}" in lines
    assert not any("_nom" in line or "typical" in line or line.endswith("continuous/models_resistors.spice")
                   for line in lines)


def test_the_corners_of_the_lock_and_the_crossings():
    found = slope.corners(LIMITS, CROSSINGS)
    assert len(found) == 25
    assert found[0] == {"name": "tt", "process": "tt", "temp": 27.0, "res": "nom", "cap": "nom"}
    assert {"name": "ff_hot_low", "process": "ff", "temp": 85.0, "res": "low", "cap": "low"} in found


@pytest.mark.parametrize("case, message", [("garbled.toml", "garbled.toml"), ("no_process.toml", "needs a name"),
                                           ("twice.toml", "named twice")])
def test_corners_that_cannot_be_read_are_refused(case, message):
    with pytest.raises(InputError, match=message):
        slope.corners(CASES / case)


def test_the_bars_of_the_dc_rows():
    bars = slope.limits(LIMITS)
    assert bars["quiescent_current"] == ("iq", "max", 30.0)
    assert bars["vout_low"] == ("vout_min", "min", 1.14)


def test_limits_without_a_dc_row_are_refused():
    with pytest.raises(InputError, match="no row quiescent_current"):
        slope.limits(CASES / "no_quiescent.toml")


def rows(*values):
    return [{"corner": f"c{index}", "vin": 2.2, "iq": value, "vout_min": value} for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(28.0, 29.5), (29.5, 28.0)])
def test_the_greatest_in_either_order(values):
    assert slope.worst(rows(*values), "iq", "max")["iq"] == 29.5


@pytest.mark.parametrize("values", [(1.15, 1.2), (1.2, 1.15)])
def test_the_least_in_either_order(values):
    assert slope.worst(rows(*values), "vout_min", "min")["vout_min"] == 1.15


@pytest.mark.parametrize("value, met", [(29.99, True), (30.0, True), (30.01, False)])
def test_a_greatest_just_either_side_of_its_bar(value, met):
    verdict = slope.judged(rows(value), {"quiescent_current": ("iq", "max", 30.0)})[0]
    assert verdict["met"] is met


@pytest.mark.parametrize("value, met", [(1.141, True), (1.139, False)])
def test_a_least_just_either_side_of_its_bar(value, met):
    verdict = slope.judged(rows(value), {"vout_low": ("vout_min", "min", 1.14)})[0]
    assert verdict["met"] is met


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(InputError, match="not finite"):
        slope.judged(rows(float("nan")), {"quiescent_current": ("iq", "max", 30.0)})


def test_a_run_that_prints_no_quiescent_current_fails():
    text = "vout_min = 1.2\nvout_max = 1.21\nload_reg = 0.3\nline_reg = 0.5\ntrim_code = 16\n"
    with pytest.raises(InputError, match="no value for iq"):
        parse_figures(text, slope.FIGURES, "dc.sp")


def test_a_garbled_figure_fails():
    text = "vout_min = 1.2\nvout_max = 1.21\nload_reg = 0.3\nline_reg = 0.5\niq = 2x5\ntrim_code = 16\n"
    with pytest.raises(InputError, match="not a number"):
        parse_figures(text, slope.FIGURES, "dc.sp")
