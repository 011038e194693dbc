import functools
import shutil
import subprocess
from pathlib import Path

import pytest

from cowlregsizer import compare, equations, ngspice
from cowlregsizer.netlist import TEMPLATES, environment_for, render, write_prereg_core
from cowlregsizer.sizing import prereg_core
from cowlregsizer.tables import lookup, sweep

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


@functools.lru_cache(maxsize=None)
def sized():
    tables = {device: lookup.load_device(device, TABLES) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")}
    core = prereg_core.load()
    prereg_core.size(core, tables)
    return core, tables


def run(folder, template, **values):
    ngspice.prepare(folder)
    deck = render(template, folder / "deck.sp", library=sweep.library(), **values)
    return compare.run_deck(deck)


def netlist(tmp_path, templates=None):
    core, _ = sized()
    return core, write_prereg_core(core, tmp_path / "build", templates).resolve()


def start(tmp_path, corner, temperature, vin, templates=None):
    # MI2 is the injection device, which the planted bug deletes, so it is probed only where it exists
    core, path = netlist(tmp_path, templates)
    output = run(tmp_path / "run", "core_start.sp.j2", corner=corner, supply=core.supply, netlist=path, vin=vin,
                 enable_at=compare.ENABLE_AT, temperatures=[temperature], stop=30e-6, injection=templates is None)
    return compare.parse_figures(output, ["ib_0", "vref_0", "run_0", "rises_0"], "start")


@pytest.mark.parametrize("corner, temperature, vin", [("ss", -40.0, 2.2), ("ff", 85.0, 3.6)])
def test_core_starts_from_zero(tmp_path, corner, temperature, vin):
    core, tables = sized()
    figures = start(tmp_path, corner, temperature, vin)
    assert abs(figures["ib_0"]) == pytest.approx(prereg_core.predict(core, tables, corner, temperature)["ib"],
                                                 rel=0.1)
    assert figures["rises_0"] == 1
    assert figures["run_0"] > 0.9 * vin


# At ff and 85 C the leakage of M10 starts the core as the rail rises, before EN, so the zero-current state
# does not hold there without the injection. The case stays in as a listed miss.
MISS_SELF_START = pytest.mark.xfail(strict=True, reason="the core starts by itself as the rail rises at ff, 85 C")


@pytest.mark.parametrize("corner, temperature, vin", [("ss", -40.0, 2.2),
                                                      pytest.param("ff", 85.0, 3.6, marks=MISS_SELF_START)])
def test_core_without_its_startup_stays_off(tmp_path, corner, temperature, vin):
    copy = tmp_path / "templates"
    shutil.copytree(TEMPLATES, copy / "cowlregsizer" / "netlist" / "templates")
    patch = ROOT / "tests" / "cases" / "core_without_startup.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    figures = start(tmp_path, corner, temperature, vin,
                    environment_for(copy / "cowlregsizer" / "netlist" / "templates"))
    assert abs(figures["ib_0"]) < 0.05e-6
    assert figures["rises_0"] == 0


@functools.lru_cache(maxsize=None)
def stepped(folder):
    folder = Path(folder)
    core, path = netlist(folder)
    output = run(folder / "run", "core_steps.sp.j2", corner="ss", temperature=-40, supply=core.supply,
                 netlist=path, vin=2.2)
    names = ["ib_settled", "run_after_dip", "run_fall", "run_in_drop", "above_in_drop", "ib_restarted",
             "run_restarted", "en_fall", "run_off"]
    return compare.parse_figures(output, names, "steps")


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    return stepped(str(tmp_path_factory.mktemp("steps")))


def test_run_rides_through_a_short_dip(steps):
    assert steps["run_after_dip"] > 0.9 * 2.2


def test_run_falls_after_a_long_drop_and_stays_low_while_injecting(steps):
    assert 45e-6 <= steps["run_fall"] < 50e-6
    assert steps["run_in_drop"] < 0.1 * 2.2
    assert steps["above_in_drop"] < 0.1 * 2.2


def test_core_restarts_when_the_rail_returns(steps):
    assert steps["ib_restarted"] == pytest.approx(steps["ib_settled"], rel=0.02)
    assert steps["run_restarted"] > 0.9 * 2.2


def test_enable_falling_clears_run_within_100_ns(steps):
    assert 0 < steps["run_off"] - steps["en_fall"] < 100e-9


def test_hold_delay_against_the_stepped_rail(steps):
    # by hand: M23 copies one of M20's two units and M25 takes a quarter of M24, so the leak is an eighth of
    # M20's current; MN4 trips where its VGS carries M26's pull-up, half of M20's current, and the drop of the
    # rail starts the delay
    core, tables = sized()
    vin = 2.2
    pfet = lookup.load_device("pfet_g5v0d10v5", TABLES)
    nfet = lookup.load_device("nfet_g5v0d10v5", TABLES)
    rth = prereg_core.xhigh_resistance(core.resistors["RTH"]["width"], core.resistors["RTH"]["length"])
    m20 = core.devices["M20"]
    reference = (vin - 1.0) / rth
    for _ in range(4):
        vsg = prereg_core.diode_vgs(pfet, m20, reference, "ss", -40.0)
        reference = equations.detector_threshold(vin, vsg, rth, 1.0)
    leak = reference / m20.count * core.devices["M25"].count / core.devices["M24"].count
    trip = prereg_core.diode_vgs(nfet, core.devices["LOGICN"], reference / m20.count, "ss", -40.0)
    width, length = core.capacitors["CD"]["width"], core.capacitors["CD"]["length"]
    capacitance = 2e-15 * (width + 0.15) * (length + 0.15)
    delay = equations.hold_delay(capacitance, vin, trip, leak)
    assert steps["run_fall"] - 40e-6 == pytest.approx(delay, rel=0.3)
