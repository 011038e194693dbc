import os
import re
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from cowlregsizer import InputError, OutsideTable, kit, known_keys, number, read_file, read_mapping, within
from cowlregsizer.reading import UNBOUNDED
from cowlregsizer.sizing import prereg_core

DEFAULTS = Path(__file__).with_name("prereg.yaml")
DEVICE_NAMES = ("MTRIM", "MEN", "MC", "M5", "M6", "MS", "M7", "MN", "MGD", "MS7", "MH", "MCP", "MTC", "MR", "MRT", "MDN", "MFC", "MPL",
                "MV0", "MV1", "MVQ", "MVM", "MVC", "MVK", "MVE", "MVH", "LOGICN", "LOGICP")
# the resistors of the block outside the divider: R3, the start-up ramp, the EA output hold and the VIN detector's
# divider, whose lengths the sizer chooses
RESISTOR_NAMES = ("R3", "RSU", "RH", "RVA", "RVB", "RVH")
TABLES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")

SPICE_SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}
UNITS = {"V": 0, "mV": -3, "A": 0, "mA": -3, "uA": -6, "nA": -9, "deg": 0, "us": -6}

# the narrowest res_xhigh_po the kit draws, um
XHIGH_MIN_WIDTH = 0.35

SPEC_KEYS = ("limits", "kit", "conditions", "targets")
CONDITION_KEYS = ("trim_temperature", "temperatures", "vin", "line_load")
TARGET_KEYS = ("phase_margin", "gain_margin_low", "quiescent_current", "window_margin", "m6_headroom",
               "crossing_headroom", "crossing_vout", "detector_margin", "detector_headroom")
CHOICE_KEYS = ("divider", "trim", "resistors", "devices", "candidates", "cc_step", "start", "detector")
DETECTOR_KEYS = ("current", "hysteresis")
START_KEYS = ("ramp_share", "hold_drive", "threshold_share", "release_vout", "preload_margin", "comparator_share")
DEVICE_KEYS = ("type", "width", "length", "count")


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
    origin: str = field(default="", compare=False)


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
    startup_time: float = 20e-6


@dataclass
class Choices:
    path: Path
    divider_current: float
    divider_width: float
    trim_bits: int
    r3_width: float
    r3_ohms: float
    resistors: dict
    devices: dict
    candidates: dict
    cc_step: float
    start: dict
    detector: dict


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
    return number(table[key], f"{source}.{key}")


def _count(table, key, source, lowest=1):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise InputError(f"{source}.{key}: {'missing' if value is None else repr(value) + ' is not a whole number'}")
    if value < lowest:
        raise InputError(f"{source}.{key}: {value} is out of range (at least {lowest})")
    return value


def _table(data, key, source):
    value = data.get(key)
    if not isinstance(value, dict):
        raise InputError(f"{source}{key}: {'missing' if value is None else 'not a table'}")
    return value


def _row(limits, name, path):
    rows = [row for row in limits.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise InputError(f"{path}: spec {name}: missing")
    return rows[0]


def _limit(limits, name, bound, path):
    """A bound of one of the specification's rows in SI units."""
    row = _row(limits, name, path)
    unit = row.get("unit")
    if unit not in UNITS:
        raise InputError(f"{path}: spec {name}.unit: {unit!r} is not one of {', '.join(UNITS)}")
    value = _number(row, bound, f"{path}: spec {name}")

    # joined as an exponent, so that 30 uA reads as 3e-05 exactly
    return float(f"{value!r}e{UNITS[unit]}")


def portable(path):
    """A path as an output may hold it: relative to the working folder, never absolute."""
    return os.path.relpath(path)


def load_spec(path):
    path = Path(path)
    data = _toml(path)
    source = f"{path}: "
    known_keys(data, SPEC_KEYS, source)
    for key in ("limits", "kit"):
        if not isinstance(data.get(key), str):
            raise InputError(f"{source}{key}: missing or not a string")
    kit.resolve(data["kit"], f"{path}: kit")
    conditions = _table(data, "conditions", source)
    targets = _table(data, "targets", source)
    known_keys(conditions, CONDITION_KEYS, f"{source}conditions.")
    known_keys(targets, TARGET_KEYS, f"{source}targets.")

    # the limits file is named relative to the specification's own folder
    limits_path = Path(os.path.normpath(path.parent / data["limits"]))
    limits = _toml(limits_path)
    corners = []
    for index, entry in enumerate(limits.get("corner", [])):
        where = f"{limits_path}: corner[{index}]"
        try:
            name = str(entry["name"])
            corners.append(Corner(name, str(entry["process"]), _number(entry, "temp", where),
                                  _number(entry, "vdd", where), str(entry.get("res", "nom")),
                                  str(entry.get("cap", "nom")), f"{limits_path}: corner {name} (temp and vdd)"))
        except KeyError as error:
            raise InputError(f"{where}.{error.args[0]}: missing") from None
    if not corners:
        raise InputError(f"{limits_path}: corner: missing")
    if "tt" not in {corner.process for corner in corners}:
        raise InputError(f"{limits_path}: corner: no corner of process tt, which the trim is set at")
    low = _number(_row(limits, "vout_low", limits_path), "min", f"{limits_path}: spec vout_low")
    high = _number(_row(limits, "vout_high", limits_path), "max", f"{limits_path}: spec vout_high")
    margin = _row(limits, "phase_margin", limits_path)
    at = margin.get("at")
    if not isinstance(at, dict) or not all(isinstance(at.get(key), list) and at[key]
                                           for key in ("vdd", "iload", "cload")):
        raise InputError(f"{limits_path}: spec phase_margin.at: needs vdd, iload and cload lists")
    where = f"{limits_path}: spec phase_margin.at"
    vins = tuple(spice_number(value, where) for value in at["vdd"])
    loads = tuple(spice_number(value, where) for value in at["iload"])
    capacitances = tuple(spice_number(value, where) for value in at["cload"])
    spread = _number(_row(limits, "vout_spread", limits_path), "max", f"{limits_path}: spec vout_spread")
    least_margin = _limit(limits, "phase_margin", "min", limits_path)
    most_current = _limit(limits, "quiescent_current", "max", limits_path)
    supplies = vins + tuple(corner.vin for corner in corners)
    vin_low, vin_high = min(supplies), max(supplies)
    spec_range = f", the specification's range in {limits_path}"

    # conditions
    field_name = f"{source}conditions."
    temperatures = conditions.get("temperatures")
    if temperatures is None:
        raise InputError(f"{field_name}temperatures: missing")
    if not isinstance(temperatures, list) or not temperatures:
        raise InputError(f"{field_name}temperatures: {temperatures!r} is not a list of numbers")
    temperatures = tuple(within(number(value, f"{field_name}temperatures[{index}]"),
                                f"{field_name}temperatures[{index}]", "C", least=-273.15)
                         for index, value in enumerate(temperatures))
    if len(set(temperatures)) != len(temperatures):
        raise InputError(f"{field_name}temperatures: {list(temperatures)} repeats a temperature")
    trim_temperature = within(_number(conditions, "trim_temperature", f"{source}conditions"),
                              f"{field_name}trim_temperature", "C", least=-273.15)
    vin = within(_number(conditions, "vin", f"{source}conditions"), f"{field_name}vin", "V", least=vin_low,
                 most=vin_high, note=spec_range)
    line_load = within(_number(conditions, "line_load", f"{source}conditions"), f"{field_name}line_load", "A",
                       least=min(loads), most=max(loads), note=spec_range)

    # targets
    field_name = f"{source}targets."
    values = {key: _number(targets, key, f"{source}targets") for key in TARGET_KEYS}
    within(values["phase_margin"], f"{field_name}phase_margin", "deg", above=0, most=180)
    within(values["phase_margin"], f"{field_name}phase_margin", "deg", least=least_margin,
           note=f", the specification's phase_margin row in {limits_path}")
    within(values["gain_margin_low"], f"{field_name}gain_margin_low", "dB", above=0, below=UNBOUNDED,
           note=", the mark of an unbounded margin")
    within(values["quiescent_current"], f"{field_name}quiescent_current", "A", above=0, most=most_current,
           note=f", the specification's quiescent_current row in {limits_path}")
    within(values["window_margin"], f"{field_name}window_margin", "V", above=0, below=low)
    within(values["m6_headroom"], f"{field_name}m6_headroom", "V", above=0, below=vin_low)
    within(values["crossing_vout"], f"{field_name}crossing_vout", "V", above=0, below=low)
    within(values["crossing_headroom"], f"{field_name}crossing_headroom", "V", above=0,
           below=values["crossing_vout"])
    within(values["detector_margin"], f"{field_name}detector_margin", "V", least=0, below=vin_low)
    within(values["detector_headroom"], f"{field_name}detector_headroom", "V", least=0, below=vin_low)

    processes = tuple(dict.fromkeys(corner.process for corner in corners))
    grid = tuple(Corner(f"{process}_{temperature:g}", process, temperature, vin,
                        origin=f"{source}conditions.temperatures[{index}] and conditions.vin")
                 for process in processes for index, temperature in enumerate(temperatures))
    return Spec(path, limits_path, data["kit"], (low + high) / 2, low, high, tuple(corners), grid, vins, loads,
                capacitances, trim_temperature, line_load, spread, values,
                _limit(limits, "startup_time", "max", limits_path))


def load_choices(path=DEFAULTS):
    path = Path(path)
    data = read_mapping(path, CHOICE_KEYS)
    source = f"{path}: "
    known_keys(data, CHOICE_KEYS, source)
    divider = _table(data, "divider", source)
    trim = _table(data, "trim", source)
    resistors = _table(data, "resistors", source)
    known_keys(divider, ("current", "width"), f"{source}divider.")
    known_keys(trim, ("bits",), f"{source}trim.")
    known_keys(resistors, RESISTOR_NAMES, f"{source}resistors.")
    sizes = {}
    for name in RESISTOR_NAMES:
        entry = _table(resistors, name, f"{source}resistors.")
        known_keys(entry, ("width", "ohms"), f"{source}resistors.{name}.")
        sizes[name] = (within(_number(entry, "width", f"{source}resistors.{name}"), f"{source}resistors.{name}.width",
                              "um", least=XHIGH_MIN_WIDTH),
                       within(_number(entry, "ohms", f"{source}resistors.{name}"), f"{source}resistors.{name}.ohms",
                              "Ohm", above=0))
    r3 = resistors["R3"]

    devices_table = _table(data, "devices", source)
    known_keys(devices_table, DEVICE_NAMES, f"{source}devices.")
    devices = {}
    for name in DEVICE_NAMES:
        where = f"{source}devices.{name}"
        entry = _table(devices_table, name, f"{source}devices.")
        known_keys(entry, DEVICE_KEYS, f"{where}.")
        if entry.get("type") not in TABLES:
            raise InputError(f"{where}.type: {entry.get('type')!r} has no table (one of {', '.join(TABLES)})")
        devices[name] = prereg_core.Device(
            name, entry["type"], within(_number(entry, "width", where), f"{where}.width", "um", above=0),
            within(_number(entry, "length", where), f"{where}.length", "um", above=0), _count(entry, "count", where))

    start_table = _table(data, "start", source)
    known_keys(start_table, START_KEYS, f"{source}start.")
    start = {key: within(_number(start_table, key, f"{source}start"), f"{source}start.{key}", "", above=0)
             for key in START_KEYS}
    for key in ("ramp_share", "threshold_share", "comparator_share"):
        within(start[key], f"{source}start.{key}", "", most=1)

    detector_table = _table(data, "detector", source)
    known_keys(detector_table, DETECTOR_KEYS, f"{source}detector.")
    detector = {"current": within(_number(detector_table, "current", f"{source}detector"), f"{source}detector.current",
                                  "A", above=0, most=1e-5),
                "hysteresis": within(_number(detector_table, "hysteresis", f"{source}detector"),
                                     f"{source}detector.hysteresis", "V", above=0, most=1.0)}

    candidates_table = _table(data, "candidates", source)
    known_keys(candidates_table, ("MN", "M6", "M7"), f"{source}candidates.")
    candidates = {}
    for name in ("MN", "M6", "M7"):
        values = candidates_table.get(name)
        if not isinstance(values, list) or not values or not all(
                isinstance(value, int) and not isinstance(value, bool) and value > 0 for value in values):
            raise InputError(f"{source}candidates.{name}: needs a list of whole counts above 0")
        candidates[name] = tuple(values)

    return Choices(
        path,
        within(_number(divider, "current", f"{source}divider"), f"{source}divider.current", "A", above=0),
        within(_number(divider, "width", f"{source}divider"), f"{source}divider.width", "um",
               least=XHIGH_MIN_WIDTH),
        within(_count(trim, "bits", f"{source}trim"), f"{source}trim.bits", "bits", most=8),
        within(_number(r3, "width", f"{source}resistors.R3"), f"{source}resistors.R3.width", "um",
               least=XHIGH_MIN_WIDTH),
        within(_number(r3, "ohms", f"{source}resistors.R3"), f"{source}resistors.R3.ohms", "Ohm", above=0),
        sizes, devices, candidates,
        within(number(data["cc_step"], f"{source}cc_step"), f"{source}cc_step", "um", above=0, most=200),
        start, detector)


def check_tables(spec, choices, tables):
    """The conditions and the chosen lengths against the tables' axes, before anything is sized."""
    temperatures = list(dict.fromkeys(corner.temperature for corner in spec.grid))
    for device in TABLES:
        table = tables[device]
        low, high = table.lists["temperature"][0], table.lists["temperature"][-1]
        note = f", the range of the {device} table"
        for index, temperature in enumerate(temperatures):
            within(temperature, f"{spec.path}: conditions.temperatures[{index}]", "C", least=low, most=high,
                   note=note)
        within(spec.trim_temperature, f"{spec.path}: conditions.trim_temperature", "C", least=low, most=high,
               note=note)
        for corner in spec.corners:
            within(corner.temperature, f"{spec.limits}: corner {corner.name}.temp", "C", least=low, most=high,
                   note=note)
            if corner.process not in table.corners:
                raise InputError(f"{spec.limits}: corner {corner.name}.process: {corner.process} is not a corner of "
                                 f"the {device} table")
    for name, device in choices.devices.items():
        try:
            tables[device.type].check_length(device.length)
        except OutsideTable as error:
            raise InputError(f"{choices.path}: devices.{name}.length: {error}") from None


@contextmanager
def leading(origin):
    """Name the fields that led a lookup outside its table, besides the table's own words."""
    try:
        yield
    except OutsideTable as error:
        raise InputError(f"{origin}: leads outside a table ({error})") from None


CHECKS = {
    "headroom": ("room", True, "m6_headroom", 1.0, "V", "M6's room under VIN at the gate of MN"),
    "quiescent": ("iq", False, "quiescent_current", 1e6, "uA", "quiescent current"),
    "window": ("margin", True, "window_margin", 1e3, "mV", "M7's VGS inside the EA output window"),
    "crossing": ("headroom", True, "crossing_headroom", 1.0, "V", "M13's drain room under the native cascode"),
    "margin": ("margin", True, "phase_margin", 1.0, "deg", "phase margin"),
    "lower_margin": ("gain_margin_low", True, "gain_margin_low", 1.0, "dB", "lower gain margin"),
    "detector_low": ("room", True, "detector_margin", 1e3, "mV",
                     "the VIN detector's rising threshold less 3 sigma above the VIN-domain comparisons' least VIN"),
    "detector_high": ("room", True, "detector_headroom", 1e3, "mV",
                      "the VIN detector's rising threshold plus 3 sigma under the least VIN of the specification"),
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
