import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cowlregsizer import InputError, ngspice
from test_prereg import dc_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "dc_samples.toml").read_text())
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff" / "prereg.limits.toml").read_text())["corner"]}
SAMPLES = [(group["corner"], seed) for group in CASES["sample"] for seed in group["seeds"]]

# the specification's VOUT band, and the trim's aim at 27 C (1 % of 1.20 V), in V
BAND = (1.14, 1.26)
TRIM_AIM = 0.012


def case(corner, seed):
    marks = []
    reason = CASES["misses"].get(f"{corner}:{seed}")
    if reason:
        marks.append(pytest.mark.xfail(reason=reason, strict=True))
    return pytest.param(corner, seed, marks=marks, id=f"{corner}-{seed}")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("samples")

    def run(sample):
        corner, seed = sample
        settings = CORNERS[corner]
        try:
            return dc_bench(folder / f"{corner}_{seed}", settings["process"], settings["temp"], settings["vdd"],
                            seed=seed)
        except InputError as error:
            return str(error)

    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        return dict(zip(SAMPLES, pool.map(run, SAMPLES)))


def test_every_miss_names_a_sample():
    assert set(CASES["misses"]) <= {f"{corner}:{seed}" for corner, seed in SAMPLES}


@pytest.mark.parametrize("corner, seed", [case(*sample) for sample in SAMPLES])
def test_sample_regulates_inside_the_band(runs, corner, seed):
    figures = runs[(corner, seed)]
    assert not isinstance(figures, str), figures
    print(f"{corner} seed {seed}: VOUT {figures['vout_min']:.4f} to {figures['vout_max']:.4f} V, code "
          f"{figures['trim_code']:g}, {figures['trim_error']:.2f} mV from 1.20 V at 27 C")
    assert BAND[0] <= figures["vout_min"] and figures["vout_max"] <= BAND[1]
    assert figures["trim_error"] <= TRIM_AIM * 1e3
