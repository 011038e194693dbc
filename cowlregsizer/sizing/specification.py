import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cowlregsizer import InputError, kit, read_file, read_mapping
from cowlregsizer.sizing import prereg_core

DEFAULTS = Path(__file__).with_name("prereg.yaml")
DEVICE_NAMES = ("MTRIM", "MEN", "MC", "M5", "M6", "MS", "M7", "MN", "MGD", "LOGICN", "LOGICP")
TABLES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")


SPICE_SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}


class SizingError(InputError):
    """A design check that fails: one line naming the check, the corner and the margin."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vin: float
    res: str = "nom"
    cap: str = "nom"


@dataclass(frozen=True)
class Spec:
    path: Path
    limits: Path
    kit: str
    vout: float
    vout_low: float
    vout_high: float
    corners: tuple
    grid: tuple
    vins: tuple
    loads: tuple
    capacitances: tuple
    trim_temperature: float
    line_load: float
    spread: float
    targets: dict


@dataclass
class Choices:
    divider_current: float
    divider_width: float
    trim_bits: int
    r3_width: float
    r3_ohms: float
    devices: dict
    candidates: dict
    cc_step: float


def spice_number(text, source):
    """A number with an optional SPICE scale suffix (100u, 20p, 5m)."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+)\s*(meg|[fpnumk])?\s*", str(text), re.I)
    if not match:
        try:
            return float(text)
        except ValueError:
            raise InputError(f"{source}: {text!r} is not a number") from None

    # the scale joins the mantissa as an exponent, so that 100u reads as 1e-4 exactly
    exponent = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 0
    try:
        return float(f"{match.group(1)}e{exponent}")
    except ValueError:
        raise InputError(f"{source}: {text!r} is not a number") from None


def _toml(path):
    path = Path(path)
    try:
        return tomllib.loads(read_file(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None


def _number(table, key, source):
    if key not in table:
        raise InputError(f"{source}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{source}.{key}: {value!r} is not a number")
    return float(value)


def _table(data, key, source):
    value = data.get(key)
    if not isinstance(value, dict):
        raise InputError(f"{source}: {key}: missing or not a table")
    return value


def _row(limits, name, path):
    rows = [row for row in limits.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise InputError(f"{path}: spec {name}: missing")
    return rows[0]


def load_spec(path):
    path = Path(path)
    data = _toml(path)
    for key in ("limits", "kit"):
        if not isinstance(data.get(key), str):
            raise InputError(f"{path}: {key}: missing or not a string")
    kit.resolve(data["kit"], f"{path}: kit")
    conditions = _table(data, "conditions", path)
    targets = _table(data, "targets", path)
    target_values = {key: _number(targets, key, f"{path}: targets")
                     for key in ("phase_margin", "quiescent_current", "window_margin", "m6_headroom",
                                 "crossing_headroom", "crossing_vout")}
    temperatures = conditions.get("temperatures")
    if not isinstance(temperatures, list) or not temperatures:
        raise InputError(f"{path}: conditions.temperatures: missing or empty")
    temperatures = tuple(_number({"t": value}, "t", f"{path}: conditions.temperatures") for value in temperatures)

    # the specification lives in spec/, and names the limits from the project's root
    limits_path = path.resolve().parent.parent / data["limits"]
    limits = _toml(limits_path)
    corners = []
    for index, entry in enumerate(limits.get("corner", [])):
        source = f"{limits_path}: corner[{index}]"
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), _number(entry, "temp", source),
                                  _number(entry, "vdd", source), str(entry.get("res", "nom")),
                                  str(entry.get("cap", "nom"))))
        except KeyError as error:
            raise InputError(f"{source}.{error.args[0]}: missing") from None
    if not corners:
        raise InputError(f"{limits_path}: corner: missing")
    low = _number(_row(limits, "vout_low", limits_path), "min", f"{limits_path}: spec vout_low")
    high = _number(_row(limits, "vout_high", limits_path), "max", f"{limits_path}: spec vout_high")
    margin = _row(limits, "phase_margin", limits_path)
    at = margin.get("at")
    if not isinstance(at, dict) or not all(isinstance(at.get(key), list) for key in ("vdd", "iload", "cload")):
        raise InputError(f"{limits_path}: spec phase_margin.at: needs vdd, iload and cload lists")
    source = f"{limits_path}: spec phase_margin.at"
    vins = tuple(spice_number(value, source) for value in at["vdd"])
    loads = tuple(spice_number(value, source) for value in at["iload"])
    capacitances = tuple(spice_number(value, source) for value in at["cload"])
    spread = _number(_row(limits, "vout_spread", limits_path), "max", f"{limits_path}: spec vout_spread")

    processes = tuple(dict.fromkeys(corner.process for corner in corners))
    vin = _number(conditions, "vin", f"{path}: conditions")
    grid = tuple(Corner(f"{process}_{temperature:g}", process, temperature, vin)
                 for process in processes for temperature in temperatures)
    return Spec(path, limits_path, data["kit"], (low + high) / 2, low, high, tuple(corners), grid, vins, loads,
                capacitances, _number(conditions, "trim_temperature", f"{path}: conditions"),
                _number(conditions, "line_load", f"{path}: conditions"), spread, target_values)


def load_choices(path=DEFAULTS):
    path = Path(path)
    data = read_mapping(path, ("divider", "trim", "resistors", "devices", "candidates", "cc_step"))
    devices = {}
    for name in DEVICE_NAMES:
        entry = data["devices"].get(name)
        if not isinstance(entry, dict):
            raise InputError(f"{path}: devices.{name}: missing")
        try:
            devices[name] = prereg_core.Device(name, str(entry["type"]), float(entry["width"]),
                                               float(entry["length"]), int(entry["count"]))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: devices.{name}: bad or missing field {error}") from None
        if devices[name].type not in TABLES:
            raise InputError(f"{path}: devices.{name}.type: {devices[name].type} has no table")
    candidates = {}
    for name in ("MN", "M6", "M7"):
        values = data["candidates"].get(name)
        if not isinstance(values, list) or not values or not all(isinstance(value, int) and value > 0
                                                                 for value in values):
            raise InputError(f"{path}: candidates.{name}: needs a list of whole counts")
        candidates[name] = tuple(values)
    try:
        return Choices(float(data["divider"]["current"]), float(data["divider"]["width"]), int(data["trim"]["bits"]),
                       float(data["resistors"]["R3"]["width"]), float(data["resistors"]["R3"]["ohms"]), devices,
                       candidates, float(data["cc_step"]))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: bad or missing field {error}") from None


CHECKS = {
    "headroom": ("room", True, "m6_headroom", 1.0, "V", "M6's room under VIN at the gate of MN"),
    "quiescent": ("iq", False, "quiescent_current", 1e6, "uA", "quiescent current"),
    "window": ("margin", True, "window_margin", 1e3, "mV", "M7's VGS inside the EA output window"),
    "crossing": ("headroom", True, "crossing_headroom", 1.0, "V", "M13's drain room under the native cascode"),
    "margin": ("margin", True, "phase_margin", 1.0, "deg", "phase margin"),
}


def worst(rows, key, lowest=True):
    """The row with the least (or the greatest) value of a key; ties keep the first."""
    if not rows:
        raise InputError("prereg: no rows to judge")
    return (min if lowest else max)(rows, key=lambda row: row[key])


def where(row):
    parts = [row["corner"]]
    if "vin" in row:
        parts.append(f"VIN {row['vin']:g} V")
    if "load" in row:
        parts.append(f"{row['load'] * 1e3:g} mA")
    if "capacitance" in row:
        parts.append(f"{row['capacitance'] * 1e12:g} pF")
    return ", ".join(parts)


def shortfall(rows, check, target):
    """The worst row of a check, and whether it misses the target."""
    key, lowest, _, _, _, _ = CHECKS[check]
    row = worst(rows, key, lowest)
    return row, (row[key] < target if lowest else row[key] > target)


def require(rows, check, target, note=""):
    """Stop the sizer with one line naming the check, its worst corner and its margin, where it misses."""
    key, _, _, scale, unit, label = CHECKS[check]
    row, short = shortfall(rows, check, target)
    if short:
        raise SizingError(f"prereg: {check} check fails at {where(row)}: {label} is {row[key] * scale:.4g} {unit} "
                          f"against {target * scale:.4g} {unit}{note}")
    return row
