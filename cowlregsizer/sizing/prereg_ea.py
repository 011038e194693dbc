from dataclasses import dataclass
from pathlib import Path

from cowlregsizer import InputError, known_keys, number, read_mapping, within

DEFAULTS = Path(__file__).with_name("prereg_ea.yaml")
DEVICE_TYPES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MIN_LENGTH = 0.35


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    finger_width: float
    length: float
    fingers: int

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)


@dataclass(frozen=True)
class Sizes:
    tail_current: float
    common_mode: float
    supply: float
    devices: dict


def load(path=DEFAULTS):
    path = Path(path)
    keys = ("tail_current", "common_mode", "supply", "devices")
    data = read_mapping(path, keys)
    known_keys(data, keys, f"{path}: ")
    names = ("M1", "M2", "M3", "M4", "MT")
    if not isinstance(data["devices"], dict):
        raise InputError(f"{path}: devices: not a table")
    known_keys(data["devices"], names, f"{path}: devices.")
    values = {key: number(data[key], f"{path}: {key}") for key in keys[:3]}
    within(values["supply"], f"{path}: supply", "V", above=0)
    within(values["tail_current"], f"{path}: tail_current", "A", above=0)
    within(values["common_mode"], f"{path}: common_mode", "V", above=0, below=values["supply"])

    devices = {}
    for name in names:
        entry = data["devices"].get(name)
        if not isinstance(entry, dict):
            raise InputError(f"{path}: devices.{name}: missing")
        known_keys(entry, ("type", "finger_width", "length", "fingers"), f"{path}: devices.{name}.")
        try:
            device = Device(name, str(entry["type"]), float(entry["finger_width"]),
                            float(entry["length"]), int(entry["fingers"]))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: devices.{name}: bad or missing field {error}") from None
        if device.type not in DEVICE_TYPES:
            raise InputError(f"{path}: devices.{name}.type: {device.type} is not one of {', '.join(DEVICE_TYPES)}")
        if device.length < MIN_LENGTH:
            raise InputError(f"{path}: devices.{name}.length: {device.length} um is under {MIN_LENGTH} um")
        if device.fingers < 1 or device.finger_width <= 0:
            raise InputError(f"{path}: devices.{name}: fingers and finger_width must be positive")
        devices[name] = device

    pair = devices["M1"], devices["M2"]
    mirror = devices["M3"], devices["M4"]
    for first, second in (pair, mirror):
        if (first.type, first.finger_width, first.length, first.fingers) != \
                (second.type, second.finger_width, second.length, second.fingers):
            raise InputError(f"{path}: devices.{second.name}: must equal {first.name}")
    if pair[0].fingers % 2:
        raise InputError(f"{path}: devices.M1.fingers: must be even for the common-centroid pair")
    if devices["MT"].fingers % 2 or devices["MT"].length != pair[0].length \
            or devices["MT"].finger_width != pair[0].finger_width:
        raise InputError(f"{path}: devices.MT: needs an even finger count and the pair's finger width and length")

    return Sizes(values["tail_current"], values["common_mode"], values["supply"], devices)
