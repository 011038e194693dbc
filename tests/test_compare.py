import math

import pytest

from cowlregsizer import InputError, compare, ngspice, reading


def rows(*ratios):
    return [{"figure": "ib", "corner": f"c{index}", "temperature": 27.0, "ratio": ratio}
            for index, ratio in enumerate(ratios)]


@pytest.mark.parametrize("ratio, fails", [(0.49, True), (0.51, False), (1.99, False), (2.01, True)])
def test_factor_of_two_gate(ratio, fails):
    assert bool(compare.ratio_failures(rows(ratio))) == fails


@pytest.mark.parametrize("ratios, expected", [
    ((0.8, 1.5), 1.5), ((1.5, 0.8), 1.5),
    ((0.6, 1.5), 0.6), ((1.5, 0.6), 0.6),
])
def test_worst_ratio_in_either_order(ratios, expected):
    assert compare.worst(rows(*ratios))["ratio"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(InputError, match="no rows"):
        compare.worst([])


def test_figures_are_read():
    text = "Note: something\nib_0                =  9.731651e-07\nvref_0 = 0.691\n"
    assert compare.parse_figures(text, ["ib_0", "vref_0"], "deck") == {"ib_0": 9.731651e-07, "vref_0": 0.691}


@pytest.mark.parametrize("text, message", [
    ("ib_0 = 1e-6\n", "no value for vref_0"),
    ("ib_0 = 1e-6\nvref_0 = failed\n", "vref_0 = failed is not a number"),
    ("ib_0 = nan\nvref_0 = 0.7\n", "ib_0 is not finite"),
    ("", "no value for ib_0, vref_0"),
])
def test_missing_or_garbled_result_fails(text, message):
    with pytest.raises(InputError, match=message):
        compare.parse_figures(text, ["ib_0", "vref_0"], "deck")


def start(rises=1, run=2.2, injection=0.0):
    return [{"figure": "ib", "corner": "tt", "temperature": 27.0, "ratio": 1.0, "rises": rises, "run": run,
             "injection": injection}]


@pytest.mark.parametrize("row, fails", [
    (start(), False),
    (start(rises=0), True),
    (start(rises=2), True),
    (start(run=1.01), False),
    (start(run=0.99), True),
    (start(injection=0.19e-6), False),
    (start(injection=0.21e-6), True),
])
def test_start_gate(row, fails):
    assert bool(compare.start_failures(row)) == fails


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    folder = ngspice.prepare(tmp_path / "run")
    deck = folder / "broken.sp"
    deck.write_text("broken deck\nX1 a b nokit_device W=1 L=1\n.end\n")
    with pytest.raises(InputError, match="ngspice failed"):
        ngspice.run(deck, 60)
    assert (folder / "broken.log").is_file()


# the block's figures: each is judged on its own ratio

BLOCK = ("ea_gain", "ea_pole", "buffer_pole", "output_pole", "vout", "pm")


def block_rows(figure, *ratios):
    return [{"figure": figure, "corner": f"c{index}", "temperature": 27.0, "ratio": ratio}
            for index, ratio in enumerate(ratios)]


@pytest.mark.parametrize("figure", BLOCK)
@pytest.mark.parametrize("ratio, fails", [(0.49, True), (0.51, False), (1.99, False), (2.01, True)])
def test_factor_of_two_gate_on_each_block_figure(figure, ratio, fails):
    assert bool(compare.ratio_failures(block_rows(figure, ratio))) == fails


@pytest.mark.parametrize("figure", BLOCK)
@pytest.mark.parametrize("ratios, expected", [((0.7, 1.2), "c0"), ((1.2, 0.7), "c1"), ((1.3, 0.95), "c0")])
def test_worst_block_ratio_in_either_order(figure, ratios, expected):
    assert compare.worst(block_rows(figure, *ratios))["corner"] == expected


POINT = {"process": "tt", "temperature": 27.0, "vout_raw": 1.2,
         "by_vin": [{"vin": 3.0, "ea_gain": 90.0, "poles_hz": {"ea": 6e5, "buffer_held": 4e6, "output": 2.5e7},
                     "margins": [{"load": 1e-4, "capacitance": 2e-11, "phase_margin": 65.0,
                                  "crossover_hz": 3.8e5, "gain_margin_low": 21.2}]}]}
DATA = {"vout": 1.2, "capacitances": [2e-11]}
STAGES = {"ea_gain": 88.0, "ea_pole": 5e5, "buffer_pole": 4.1e6, "output_pole": 2.4e7, "stage_offset": 0.8,
          "vout_block": 1.201, "mn_gm": 3e-3, "mn_gmb": 4e-4, "mn_gds": 6e-5}


def test_stage_figures_become_rows():
    rows = compare.block_figures(POINT, "stages", STAGES, DATA, "deck")
    assert [row["figure"] for row in rows] == ["ea_gain", "ea_pole", "buffer_pole", "output_pole"]
    assert rows[1]["ratio"] == pytest.approx(6e5 / 5e5)
    assert rows[3]["hand"] == pytest.approx(3.46e-3 / (2 * math.pi * 2e-11))


@pytest.mark.parametrize("offset, fails", [(4.9, False), (5.1, True)])
def test_a_stage_away_from_the_block_fails(offset, fails):
    figures = dict(STAGES, stage_offset=offset)
    if fails:
        with pytest.raises(InputError, match="from the block's operating point"):
            compare.block_figures(POINT, "stages", figures, DATA, "deck")
    else:
        assert compare.block_figures(POINT, "stages", figures, DATA, "deck")


def test_loop_and_dc_figures_become_rows():
    loop = compare.block_figures(POINT, "loop_0.0001_2e-11", {"pm": 60.0, "ugf": 4e5, "gain_margin_low": 21.5},
                                 DATA, "deck")
    assert loop[0]["ratio"] == pytest.approx(65.0 / 60.0) and loop[0]["capacitance"] == 2e-11
    assert loop[1]["figure"] == "gain_margin_low" and loop[1]["ratio"] == pytest.approx(10 ** (-0.3 / 20))
    dc = compare.block_figures(POINT, "dc", {"vout_raw": -0.03}, DATA, "deck")
    assert dc[0]["simulated"] == pytest.approx(1.17)


@pytest.mark.parametrize("value", [0.0, -2e5])
def test_a_pole_that_is_not_positive_fails(value):
    with pytest.raises(InputError, match="ea_pole is"):
        compare.block_figures(POINT, "stages", dict(STAGES, ea_pole=value), DATA, "deck")


@pytest.mark.parametrize("text, message", [
    ("ea_gain = 88\n", "no value for ea_pole"),
    ("ea_pole = failed\n", "ea_pole = failed is not a number"),
    ("", "no value for ea_gain"),
])
def test_a_stage_output_missing_garbled_or_without_a_pole_fails(text, message):
    with pytest.raises(InputError, match=message):
        compare.parse_figures(text, compare.STAGE_FIGURES, "deck")


def test_a_response_that_never_falls_3_db_fails(tmp_path):
    # the stage deck's reading of a pole, on a transfer that is flat to the end of its sweep
    folder = ngspice.prepare(tmp_path / "run")
    deck = folder / "flat.sp"
    deck.write_text("flat transfer\nV1 a 0 DC 0 AC 1\nR1 a b 1k\nR2 b 0 1k\n.control\nac dec 10 1 1e6\n"
                    "let flat_db = db(v(b))\nlet flat_level = flat_db - flat_db[0] + 3.0103\n"
                    "meas ac flat_pole when flat_level=0 fall=1\n.endc\n.end\n")
    with pytest.raises(InputError, match="ngspice failed"):
        ngspice.run(deck, 60)


# the lower gain margin: sizer over ngspice on linear magnitudes, 6.02 dB being a factor of 2

def margin_rows(predicted, simulated):
    point = dict(POINT, by_vin=[dict(POINT["by_vin"][0], margins=[dict(POINT["by_vin"][0]["margins"][0],
                                                                        gain_margin_low=predicted)])])
    figures = {"pm": 65.0, "ugf": 3.8e5, "gain_margin_low": simulated}
    return compare.block_figures(point, "loop_0.0001_2e-11", figures, DATA, "deck")[1:]


@pytest.mark.parametrize("predicted, simulated, fails", [
    (21.0, 21.5, False), (27.0, 21.0, False), (21.0, 27.0, False),
    (27.05, 21.0, True), (21.0, 27.05, True),
    (reading.UNBOUNDED, 21.0, True), (21.0, reading.UNBOUNDED, True), (reading.UNBOUNDED, reading.UNBOUNDED, False),
])
def test_factor_of_two_gate_on_the_lower_gain_margin(predicted, simulated, fails):
    assert bool(compare.ratio_failures(margin_rows(predicted, simulated))) == fails


def test_worst_lower_gain_margin_takes_an_unbounded_side():
    rows = margin_rows(21.0, 22.0) + margin_rows(21.0, reading.UNBOUNDED)
    assert compare.worst(rows)["simulated"] == reading.UNBOUNDED


def write_run(folder, loop_gain=True):
    folder.mkdir()
    (folder / "regulation-op").write_text(" i-sweep v(vin) v(vout) v(xdut.gate) v(xdut.tap) v(xdut.vref) "
                                          "v(xdut.xcore.ns) v(xdut.run)\n 1e-4 2.2 1.2 1.9 0.657 0.657 0.055 2.2\n")
    if loop_gain:
        (folder / "loop-gain").write_text(" frequency loop_real loop_imag\n 10 -11.9 -0.004\n 100 -11.8 -0.04\n")
    return folder


def test_loop_run_readings(tmp_path):
    figures = compare.run_readings("loop_0.0001_2e-11", write_run(tmp_path / "run"), 0.02)
    assert figures["gain_margin_low"] == pytest.approx(20 * math.log10(11.9), abs=1e-3)
    assert compare.run_readings("dc", tmp_path / "run", 0.02) == {}


@pytest.mark.parametrize("kind, loop_gain, floor, message", [
    ("loop_0.0001_2e-11", False, 0.02, "loop-gain: no such file"),
    ("dc", True, 0.06, "the loop does not regulate"),
])
def test_a_run_without_its_readings_or_out_of_regulation_fails(tmp_path, kind, loop_gain, floor, message):
    with pytest.raises(InputError, match=message):
        compare.run_readings(kind, write_run(tmp_path / "run", loop_gain), floor)
