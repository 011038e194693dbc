import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cowlregsizer import InputError, OutsideTable, equations, read_mapping
from cowlregsizer.sizing import prereg_ea

DEFAULTS = Path(__file__).with_name("prereg_core.yaml")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 85.0)

# res_xhigh_po at nominal sheet resistance, as the kit's model writes it (no temperature slope in ngspice)
XHIGH_SHEET = 2000.0
XHIGH_HEAD = 188.2


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    width: float
    length: float
    count: int


@dataclass
class Core:
    supply: float
    vin: tuple
    k1: int
    k2: int
    devices: dict
    resistors: dict
    reference: dict
    capacitors: dict
    d0: Device = None
    r2_length: float = 0.0
    notes: list = field(default_factory=list)


def load(path=DEFAULTS):
    path = Path(path)
    data = read_mapping(path, ("supply", "vin", "k1", "k2", "devices", "resistors", "reference", "capacitors"))
    devices = {}
    for name, entry in data["devices"].items():
        try:
            devices[name] = Device(name, str(entry["type"]), float(entry["width"]), float(entry["length"]),
                                   int(entry["count"]))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: devices.{name}: bad or missing field {error}") from None
    for name in ("M8", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16", "M17", "M18", "M20", "M23", "M24",
                 "M25", "MB"):
        if name not in devices:
            raise InputError(f"{path}: devices.{name}: missing")
    if devices["M10"].count != int(data["k1"]) or devices["M14"].count != int(data["k2"]):
        raise InputError(f"{path}: k1 and k2 must equal the counts of M10 and M14")
    return Core(float(data["supply"]), tuple(data["vin"]), int(data["k1"]), int(data["k2"]), devices,
                data["resistors"], data["reference"], data["capacitors"])


def xhigh_resistance(width, length, sheet=XHIGH_SHEET):
    """res_xhigh_po by the kit's scalable model: two heads and the body, at low voltage."""
    effective_width = width - 0.056
    if width < 0.69:
        effective_width -= 0.0672 * (0.69 - width)
    head = XHIGH_HEAD / (effective_width + 1.41)
    return 2 * head + sheet * (length - 0.0592) / effective_width


def xhigh_length(width, resistance, step=0.005):
    """Length of res_xhigh_po that gives a resistance, on the manufacturing grid."""
    low = xhigh_resistance(width, 0.0592)
    if resistance <= low:
        raise ValueError(f"{resistance:.0f} Ohm is below the heads of a {width} um res_xhigh_po")
    body = (resistance - low) * ((width - 0.056) - (0.0672 * (0.69 - width) if width < 0.69 else 0)) / XHIGH_SHEET
    return round((body + 0.0592) / step) * step


def current_vgs(table, current_per_width, corner, temperature, length, vds, vsb=0.0):
    """VGS at which a device carries a current per um, read from the table's curve in log(id)."""
    vgs, currents = table.curve("id", corner, temperature, length, vsb, vds)
    currents = np.log(np.maximum(currents, 1e-30))
    target = math.log(current_per_width)
    if not currents[0] <= target <= currents[-1]:
        raise OutsideTable(f"{table.device}: {current_per_width:.3g} A/um is outside the table at {corner}, "
                           f"{temperature:g} C, L {length:g} um")
    return float(np.interp(target, currents, vgs))


def diode_vgs(table, device, current, corner, temperature):
    """VGS of a diode-connected device, whose VDS equals its VGS."""
    vds = 0.5
    for _ in range(6):
        vgs = current_vgs(table, current / (device.width * device.count), corner, temperature, device.length,
                           vds)
        vds = min(max(vgs, float(table.axes["vds"][0])), float(table.axes["vds"][-1]))
    return vgs


def current(table, device, vgs, vds, vsb, corner, temperature):
    if vgs < float(table.axes["vgs"][0]):
        return 0.0

    # only the far ends of the bias search put a drain under the table's lowest VDS, deep in weak inversion
    vds = max(vds, float(table.axes["vds"][0]))
    return table.look_up("id", corner, temperature, device.length, vsb, vds, vgs=vgs) * device.width * device.count


def core_point(core, tables, ib, corner, temperature, sheet=XHIGH_SHEET):
    """Currents and voltages of the beta multiplier when M9 and M10 carry ib."""
    nfet, pfet = tables["nfet_01v8_lvt"], tables["pfet_01v8_lvt"]
    devices = core.devices
    rs = xhigh_resistance(core.resistors["RS"]["width"], core.resistors["RS"]["length"], sheet)
    vsg9 = diode_vgs(pfet, devices["M9"], ib, corner, temperature)

    # M8 copies M9 at another drain voltage
    i8 = ib
    for _ in range(4):
        vgs11 = diode_vgs(nfet, devices["M11"], i8, corner, temperature)
        ratio = (current(pfet, devices["M8"], vsg9, core.supply - vgs11, 0.0, corner, temperature)
                 / current(pfet, devices["M9"], vsg9, vsg9, 0.0, corner, temperature))
        i8 = ib * ratio
    source = ib * rs
    i10 = current(nfet, devices["M10"], vgs11 - source, max(core.supply - vsg9 - source, 0.1), source, corner,
                  temperature)
    return {"i10": i10, "i8": i8, "vsg9": vsg9, "vgs11": vgs11, "rs": rs}


def solve_bias(core, tables, corner, temperature, sheet=XHIGH_SHEET):
    """Ib at which M10, K1 times M11 over Rs, carries the current of M9: the beta multiplier's operating point."""
    low, high = 3e-8, 5e-6

    def excess(ib):
        return core_point(core, tables, ib, corner, temperature, sheet)["i10"] - ib

    if excess(low) <= 0 or excess(high) >= 0:
        raise InputError(f"prereg_core: no operating point of the beta multiplier between {low:g} and {high:g} A "
                         f"at {corner}, {temperature:g} C")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def un_cox(table, device, corner, temperature):
    """un Cox of a device type from its table in strong inversion, where gm/ID = 5 /V: gm^2 / (2 ID W/L)."""
    vgs = table.vgs_for(5.0, corner, temperature, device.length, 0.0, 1.2)
    gm = table.look_up("gm", corner, temperature, device.length, 0.0, 1.2, vgs=vgs)
    current_per_width = table.look_up("id", corner, temperature, device.length, 0.0, 1.2, vgs=vgs)
    return gm ** 2 / (2 * current_per_width / device.length)


def square_law_bias(core, tables, corner, temperature):
    m11 = core.devices["M11"]
    rs = xhigh_resistance(core.resistors["RS"]["width"], core.resistors["RS"]["length"])
    return equations.bias_current(un_cox(tables["nfet_01v8_lvt"], m11, corner, temperature),
                                  m11.width * m11.count / m11.length, rs, core.k1)


def reference_current(core, tables, ib, vsg9, corner, temperature, vref):
    """Current of M14 (K2 copies of M8's size) with its drain at Vref."""
    pfet = tables["pfet_01v8_lvt"]
    return (current(pfet, core.devices["M14"], vsg9, core.supply - vref, 0.0, corner, temperature)
            / current(pfet, core.devices["M9"], vsg9, vsg9, 0.0, corner, temperature) * ib)


def reference_voltage(core, tables, ib, vsg9, d0, r2, corner, temperature):
    nfet = tables["nfet_01v8_lvt"]
    vref = 0.7
    for _ in range(5):
        iref = reference_current(core, tables, ib, vsg9, corner, temperature, vref)
        vref = equations.reference_voltage(r2, iref, diode_vgs(nfet, d0, iref, corner, temperature))
    return vref, iref


def operating_points(core, tables):
    """Ib and the VSG of M9 at every corner and temperature."""
    points = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            ib = solve_bias(core, tables, corner, temperature)
            points[corner, temperature] = (ib, core_point(core, tables, ib, corner, temperature)["vsg9"])
    return points


def ea_window(tables, ea_sizes, corner, temperature, vdd, headroom):
    """Common-mode range of the error amplifier that keeps M1 and the tail saturated."""
    nfet, pfet = tables["nfet_01v8_lvt"], tables["pfet_01v8_lvt"]
    half = ea_sizes.tail_current / 2
    pair, mirror = ea_sizes.devices["M1"], ea_sizes.devices["M3"]
    vgs1 = current_vgs(nfet, half / pair.width, corner, temperature, pair.length, 0.3)
    vsg3 = current_vgs(pfet, half / mirror.width, corner, temperature, mirror.length, 0.6)
    return vgs1 + headroom, vdd - vsg3 + vgs1 - headroom


def choose_reference(core, tables, ea_sizes, points):
    """D0 and R2 together. R2 makes Vref equal at -40 and 85 C at tt, and the D0 chosen keeps Vref furthest
    inside the input range of the error amplifier, corner by corner, with the margin asked for at ss and -40 C."""
    nfet = tables["nfet_01v8_lvt"]
    settings = core.reference
    windows = {key: ea_window(tables, ea_sizes, *key, settings["vdd_min"], settings["headroom"]) for key in points}
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    candidates = []
    for width in settings["d0_widths"]:
        for length in settings["d0_lengths"]:
            d0 = Device("D0", "nfet_01v8_lvt", float(width), float(length), 1)
            currents = {key: reference_current(core, tables, *points[key], *key, 0.7) for key in points}
            drop_cold = diode_vgs(nfet, d0, currents["tt", cold], "tt", cold)
            drop_hot = diode_vgs(nfet, d0, currents["tt", hot], "tt", hot)
            r2 = (drop_cold - drop_hot) / (currents["tt", hot] - currents["tt", cold])
            if r2 <= 0:
                continue
            r2 = xhigh_resistance(settings["r2_width"], xhigh_length(settings["r2_width"], r2))
            margins = {}
            try:
                for key, (ib, vsg9) in points.items():
                    vref, _ = reference_voltage(core, tables, ib, vsg9, d0, r2, *key)
                    low, high = windows[key]
                    margins[key] = min(vref - low, high - vref)
            except InputError:
                # Vref so high that M14 leaves the tables: no candidate
                continue
            candidates.append((min(margins.values()), margins["ss", cold], d0, r2, margins))
    if not candidates:
        raise InputError("prereg_core: no D0 of reference.d0_widths and d0_lengths has a zero-slope point")
    worst, required, d0, r2, margins = max(candidates, key=lambda candidate: candidate[0])
    if required < settings["margin"] or worst < 0:
        raise InputError(f"prereg_core: the best D0 ({d0.width:g}/{d0.length:g}) leaves Vref "
                         f"{required * 1000:.0f} mV inside the input range of the error amplifier at ss, -40 C "
                         f"and {worst * 1000:.0f} mV at its worst corner, against {settings['margin'] * 1000:.0f} "
                         f"and 0 mV")
    return {"d0": d0, "r2": r2, "r2_length": xhigh_length(settings["r2_width"], r2), "margins": margins,
            "windows": windows, "candidates": candidates}


def size(core, tables, ea_sizes=None):
    ea_sizes = ea_sizes or prereg_ea.load()
    points = operating_points(core, tables)
    chosen = choose_reference(core, tables, ea_sizes, points)
    core.d0 = chosen["d0"]
    core.r2_length = chosen["r2_length"]
    chosen["points"] = points
    return chosen


def predict(core, tables, corner, temperature, sheet=XHIGH_SHEET):
    """Ib from the tables and by the square law, Vref and M8's current, at one corner, temperature and sheet
    resistance of res_xhigh_po."""
    if core.d0 is None:
        raise InputError("prereg_core: D0 and R2 are not chosen yet")
    ib = solve_bias(core, tables, corner, temperature, sheet)
    point = core_point(core, tables, ib, corner, temperature, sheet)
    r2 = xhigh_resistance(core.reference["r2_width"], core.r2_length, sheet)
    vref, iref = reference_voltage(core, tables, ib, point["vsg9"], core.d0, r2, corner, temperature)
    return {"ib": ib, "ib_square_law": square_law_bias(core, tables, corner, temperature), "vref": vref,
            "iref": iref, "i8": point["i8"], "vsg9": point["vsg9"], "vgs11": point["vgs11"], "rs": point["rs"],
            "r2": r2}
