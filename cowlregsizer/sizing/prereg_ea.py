from dataclasses import dataclass
from pathlib import Path


from cowlregsizer import InputError, read_mapping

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
    data = read_mapping(path, ("tail_current", "common_mode", "supply", "devices"))

    devices = {}
    for name in ("M1", "M2", "M3", "M4", "MT"):
        entry = data["devices"].get(name)
        if not isinstance(entry, dict):
            raise InputError(f"{path}: devices.{name}: missing")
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

    return Sizes(float(data["tail_current"]), float(data["common_mode"]), float(data["supply"]), devices)
