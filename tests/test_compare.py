import pytest

from cowlregsizer import InputError, compare, ngspice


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
