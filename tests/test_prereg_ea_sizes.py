import pytest
import yaml

from cowlregsizer import InputError
from cowlregsizer.sizing import prereg_ea


def written(tmp_path, change):
    data = yaml.safe_load(prereg_ea.DEFAULTS.read_text())
    change(data["devices"])
    path = tmp_path / "sizes.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def set_lengths(devices, length):
    for device in devices.values():
        device["length"] = length


def test_defaults_load():
    sizes = prereg_ea.load()
    assert sizes.devices["M1"].width == 16.0
    assert sizes.devices["M3"].width == 32.0


@pytest.mark.parametrize("length, fails", [(0.35, False), (0.34, True)])
def test_shortest_length(tmp_path, length, fails):
    path = written(tmp_path, lambda devices: set_lengths(devices, length))
    if fails:
        with pytest.raises(InputError, match="0.34 um is under 0.35 um"):
            prereg_ea.load(path)
    else:
        prereg_ea.load(path)


def test_unequal_pair_is_refused(tmp_path):
    path = written(tmp_path, lambda devices: devices["M2"].update(fingers=2))
    with pytest.raises(InputError, match="devices.M2: must equal M1"):
        prereg_ea.load(path)


def test_missing_device_is_refused(tmp_path):
    path = written(tmp_path, lambda devices: devices.pop("M3"))
    with pytest.raises(InputError, match="devices.M3: missing"):
        prereg_ea.load(path)


def test_garbled_sizes_are_refused(tmp_path):
    path = tmp_path / "sizes.yaml"
    path.write_text("devices: {M1: [\n")
    with pytest.raises(InputError, match="not YAML"):
        prereg_ea.load(path)
