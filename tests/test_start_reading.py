"""The startup bench's reading (settling time, peak, releases, regulation at the end) and the leak bench's EN-low
check, on short records written for these tests in tests/cases/start/."""
import shutil
from pathlib import Path

import pytest

from cowlregsizer import InputError
from cowlregsizer import reading

CASES = Path(__file__).parent / "cases" / "start"
# half the least design drop across Rs, as the sizing of the block gives it, rounded
FLOOR = 0.028
TARGET = 1.2
# the least VIN of the specification, from which a supply start is timed
VIN_LOW = 2.2


def start(name, target=TARGET):
    return reading.read_start(CASES / name, target, FLOOR)


def test_settling_time_against_a_hand_reading():
    # EN passes 1.5 V at 1.005 us; the last point outside 1.2 V +- 24 mV is 1.23 V at 4 us, and VOUT falls through
    # 1.224 V 0.3 of the way to 1.21 V at 5 us, at 4.3 us: 3.295 us after EN
    figures = start("settles")
    assert figures["enable"] == pytest.approx(1.005e-6)
    assert figures["settle"] == pytest.approx(3.295e-6, rel=1e-9)
    assert figures["peak"] == pytest.approx(1.23)
    assert figures["releases"] == 1
    assert figures["failures"] == []


def test_band_just_inside_and_just_outside():
    # the last point 0.5 mV inside the band and 0.5 mV outside it
    assert start("inside")["settle"] == pytest.approx(3.295e-6, rel=1e-9)
    assert start("outside")["settle"] is None


def test_target_decides_the_band_in_both_directions():
    # the same record against a target 10 mV lower and 10 mV higher: 1.2 V at the end is inside both bands, and
    # the 1.23 V point leaves the lower band later than the higher one
    lower, higher = start("settles", 1.19), start("settles", 1.21)
    assert lower["settle"] is not None and higher["settle"] is not None
    assert lower["settle"] > higher["settle"]


def test_a_start_that_parks_never_settles_and_fails_its_end():
    figures = start("parks")
    assert figures["settle"] is None
    assert any("drop across Rs" in failure for failure in figures["failures"])
    assert figures["releases"] == 0


def test_release_counts():
    assert start("twice")["releases"] == 2
    assert start("never_released")["releases"] == 0


@pytest.mark.parametrize("name, message", [("no_run", "no vector v[(]xdut.run[)]"),
                                           ("garbled", "is not a number"),
                                           ("missing", "cannot|missing|no such")])
def test_missing_or_garbled_records_fail(name, message):
    with pytest.raises(InputError, match=message):
        start(name)


def startup_folder(tmp_path, zero, enlow, ramp="supply_early", dip="supply_dip"):
    """A startup bench's folder: the start from zero with the dip after it, as the bench writes them in one record
    (the dip's record from its fall on, shifted by 1 us past the start's end), the start from the EN-low state and
    the ramps."""
    shutil.copy(CASES / "target", tmp_path / "regulation-target")
    start = reading.read_columns(CASES / zero, reading.START)
    after = reading.read_columns(CASES / dip, reading.START)
    names = ["scale", *reading.START]
    rows = [[start[name][index] for name in names] for index in range(len(start["scale"]))]
    shift = start["scale"][-1] + 1e-6
    fall = next(index for index, value in enumerate(after["v(vin)"]) if value < 0.99 * after["v(vin)"][0])
    rows += [[after[name][index] + (shift if name == "scale" else 0) for name in names]
             for index in range(fall, len(after["scale"]))]
    (tmp_path / "start-zero").write_text("time " + " ".join(reading.START) + "\n"
                                         + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    shutil.copy(CASES / enlow, tmp_path / "start-enlow")
    for label, case in (("ramp50u", ramp), ("ramp1m", "supply_early")):
        parts = sorted(CASES.glob(f"{case}-*")) or [CASES / case]
        for index, part in enumerate(parts, 1):
            shutil.copy(part, tmp_path / f"supply-{label}-{index}")
    return tmp_path


def figures_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("*")}


def test_startup_reading_of_two_good_starts(tmp_path):
    figures = figures_of(reading.startup_reading(startup_folder(tmp_path, "settles", "inside"), FLOOR, VIN_LOW))
    assert figures["t_settle"] == pytest.approx(3.295, rel=1e-3)
    assert figures["t_settle_restart"] == pytest.approx(3.295, rel=1e-3)
    assert figures["vout_peak"] == pytest.approx(1.23)
    assert figures["releases"] == 1
    assert figures["vout_target"] == pytest.approx(1.2)


def test_a_start_that_never_settles_prints_past_the_limit(tmp_path):
    lines = reading.startup_reading(startup_folder(tmp_path, "parks", "settles"), FLOOR, VIN_LOW)
    figures = figures_of(lines)
    # the run's length after EN, 6 us less 1.005 us, in us
    assert figures["t_settle"] == pytest.approx(4.995, rel=1e-3)
    assert any("never settles" in line for line in lines)
    assert any("does not regulate at its end" in line for line in lines)


@pytest.mark.parametrize("zero, enlow, releases", [("twice", "settles", 2), ("settles", "twice", 2),
                                                  ("never_released", "settles", 0),
                                                  ("settles", "never_released", 0)])
def test_the_start_that_does_not_release_once_is_printed(tmp_path, zero, enlow, releases):
    assert figures_of(reading.startup_reading(startup_folder(tmp_path, zero, enlow), FLOOR, VIN_LOW))["releases"] == releases


@pytest.mark.parametrize("zero, enlow", [("settles", "outside"), ("outside", "settles")])
def test_the_greater_peak_of_either_start(tmp_path, zero, enlow):
    assert figures_of(reading.startup_reading(startup_folder(tmp_path, zero, enlow), FLOOR, VIN_LOW))["vout_peak"] == \
        pytest.approx(1.23)


def test_a_target_where_the_block_does_not_regulate_fails_every_start(tmp_path):
    folder = startup_folder(tmp_path, "settles", "settles")
    (folder / "regulation-target").write_text(
        "vin v(vin) v(vout) v(xdut.gate) v(xdut.tap) v(xdut.vref) v(xdut.xcore.ns) v(xdut.run)\n"
        "3.0 3.0 1.2 1.3 0.7 0.66 0.06 3.0\n")
    figures = figures_of(reading.startup_reading(folder, FLOOR, VIN_LOW))
    # each start prints its length after it begins: 4.995 us after EN, 8 us after VIN passes 2.2 V on the ramps,
    # 22.5 us after it on the dip
    assert figures["t_settle_restart"] == pytest.approx(4.995, rel=1e-3)
    assert figures["t_settle_ramp50u"] == pytest.approx(8.0, rel=1e-3)
    assert figures["t_settle_dip"] == pytest.approx(22.5, rel=1e-3)
    assert figures["t_settle"] == pytest.approx(22.5, rel=1e-3)


def enlow_folder(tmp_path, vout=0.41, gate=2e-8, drop=3e-8):
    (tmp_path / "enlow-rest").write_text(
        f"vin v(vin) v(vout) v(xdut.gate) v(xdut.xcore.ns)\n3.6 3.6 {vout} {gate} {drop}\n")
    return tmp_path


def test_the_recorded_enlow_state_passes():
    assert reading.check_enlow(CASES, 2 * FLOOR, TARGET) == 1


@pytest.mark.parametrize("values, message", [
    ({"gate": 0.0101}, "not held at VSS"), ({"drop": 2 * FLOOR * reading.CORE_OFF_SHARE * 1.01}, "not off"),
    ({"vout": 0.0}, "outside 0 to its target"), ({"vout": TARGET}, "outside 0 to its target")])
def test_enlow_fails_just_past_each_limit(tmp_path, values, message):
    with pytest.raises(InputError, match=message):
        reading.check_enlow(enlow_folder(tmp_path, **values), 2 * FLOOR, TARGET)


@pytest.mark.parametrize("values", [{"gate": 0.0099}, {"drop": 2 * FLOOR * reading.CORE_OFF_SHARE * 0.99},
                                    {"vout": 1e-3}, {"vout": TARGET - 1e-3}])
def test_enlow_passes_just_inside_each_limit(tmp_path, values):
    assert reading.check_enlow(enlow_folder(tmp_path, **values), 2 * FLOOR, TARGET) == 1


def test_enlow_without_its_file_fails(tmp_path):
    with pytest.raises(InputError):
        reading.check_enlow(tmp_path, 2 * FLOOR, TARGET)


def supply(name, target=TARGET):
    parts = sorted(CASES.glob(f"{name}-*")) or [CASES / name]
    return reading.read_supply(parts, target, FLOOR, VIN_LOW)


def test_a_supply_start_settled_before_vin_reaches_its_range_reads_zero():
    # VIN passes 2.2 V at 22 us; VOUT is inside 1.2 V +- 24 mV from there on, after its 1.23 V peak at 15 us, which
    # the peak still reads; run rises through half of VIN between 10 and 15 us, read at VIN 1.5 V
    figures = supply("supply_early")
    assert figures["enable"] == pytest.approx(22e-6)
    assert figures["settle"] == 0.0
    assert figures["peak"] == pytest.approx(1.23)
    assert figures["releases"] == 1
    assert figures["release_vins"] == [pytest.approx(1.5)]


def test_a_supply_start_in_two_parts_settling_21_us_after_vin_reaches_its_range():
    # the second part starts where the first ended, at 25 us; VIN reaches 2.2 V at 20 us, and VOUT falls through
    # 1.224 V halfway from 1.228 V at 41 us to 1.220 V at 42 us: 21.5 us, past the specification's 20 us
    figures = supply("supply_late")
    assert figures["enable"] == pytest.approx(20e-6)
    assert figures["settle"] == pytest.approx(21.5e-6, rel=1e-9)
    assert figures["settle"] > 20e-6
    assert figures["release_vins"] == [pytest.approx(2.2)]


def test_a_dip_with_no_en_edge():
    # EN is VIN throughout; VIN comes back through 2.2 V halfway from 7 to 8 us, run rises once, at VIN 3.0 V, and
    # VOUT enters the band 0.76 of the way from 9 to 10 us: 2.26 us after VIN's return
    figures = supply("supply_dip")
    assert figures["enable"] == pytest.approx(7.5e-6)
    assert figures["settle"] == pytest.approx(2.26e-6, rel=1e-6)
    assert figures["releases"] == 1
    assert figures["release_vins"] == [pytest.approx(3.0)]


def test_two_releases_and_none_are_counted():
    assert supply("supply_twice")["releases"] == 2
    assert supply("supply_dip_twice")["releases"] == 2
    never = supply("supply_never")
    assert never["releases"] == 0 and never["settle"] is None and never["failures"]


@pytest.mark.parametrize("name, message", [("supply_no_run", "no vector v[(]xdut.run[)]"),
                                           ("supply_garbled", "is not a number"),
                                           ("supply_missing", "cannot|missing|no such")])
def test_missing_or_garbled_supply_records_fail(name, message):
    with pytest.raises(InputError, match=message):
        supply(name)


def test_a_supply_record_where_vin_never_reaches_its_range_fails():
    # the record holds VIN at 3.0 V, under a range that begins at 3.5 V
    with pytest.raises(InputError, match="never rises through 3.5 V"):
        reading.read_supply([CASES / "settles"], TARGET, FLOOR, 3.5)


@pytest.mark.parametrize("ramp, dip, settle, releases", [("supply_late", "supply_dip", 21.5, 1),
                                                         ("supply_early", "supply_dip_twice", 3.295, 2),
                                                         ("supply_twice", "supply_dip", 3.295, 2)])
def test_the_supply_starts_count_in_the_binding_figures(tmp_path, ramp, dip, settle, releases):
    # t_settle is the longest of the start from zero (3.295 us) and the supply starts, releases the first count
    # that is not one
    figures = figures_of(reading.startup_reading(startup_folder(tmp_path, "settles", "inside", ramp, dip), FLOOR,
                                                 VIN_LOW))
    assert figures["t_settle"] == pytest.approx(settle, rel=1e-3)
    assert figures["releases"] == releases


def test_a_missing_supply_start_fails(tmp_path):
    folder = startup_folder(tmp_path, "settles", "inside")
    (folder / "supply-ramp1m-1").unlink()
    with pytest.raises(InputError, match="no record of the supply start ramp1m"):
        reading.startup_reading(folder, FLOOR, VIN_LOW)


def test_a_start_from_zero_without_its_dip_fails():
    columns = reading.read_columns(CASES / "settles", reading.START)
    with pytest.raises(InputError, match="never dips"):
        reading.split_dip(columns, "settles")
