import math
from dataclasses import dataclass, field

import numpy as np

from cowlregsizer import equations, kit
from cowlregsizer.sizing import prereg_core
from cowlregsizer.sizing.divider import Divider
from cowlregsizer.sizing.prereg_core import current_vgs, xhigh_resistance
from cowlregsizer.sizing.specification import Choices, Spec, leading

# the older library's body slope of res_xhigh_po, which the combined library and so signoff leave out
# (the note "The temperature slope of res_xhigh_po in ngspice"); figures with it are normalised to 27 C
XHIGH_TC1 = -1.47e-3
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0


def sheet(res, name="sw_sky130_fd_pr__res_xhigh_po_rs"):
    return kit.corner_parameter(name, "res", res)


def slope(temperature):
    """res_xhigh_po's body at a temperature against 27 C, with the older library's slope."""
    def body(value):
        return 1 + XHIGH_TC1 * (value - XHIGH_TNOM) + XHIGH_TC2 * (value - XHIGH_TNOM) ** 2
    return body(temperature) / body(27.0)


def mim_capacitance(width, length, cap):
    """cap_mim_m3_1 of a side in um at a capacitor corner, by the kit's model: ca (w + dw) (l + dw)."""
    area = kit.corner_parameter("sw_cap_mim_ca", "cap", cap)
    grow = kit.corner_parameter("sw_cap_mim_dw", "cap", cap) * 1e6
    return area * (width + grow) * (length + grow)


@dataclass
class Block:
    """Everything the sizer has chosen so far, and the tables it reads."""
    spec: Spec
    choices: Choices
    tables: dict
    core: object
    ea: object
    divider: Divider = None
    devices: dict = field(default_factory=dict)
    cc_side: float = 0.0
    codes: dict = field(default_factory=dict)
    references: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    replica_ratio: int = 0

    def device(self, name):
        return self.devices.get(name, self.choices.devices[name])

    def table(self, name):
        return self.tables[self.device(name).type]


def origin(block, corner, vin=None, temperature=None):
    """The fields of the specification that set a point of the block."""
    fields = [corner.origin or f"corner {corner.name}"]
    if temperature is not None and temperature != corner.temperature:
        fields.append(f"{block.spec.path}: conditions.trim_temperature")
    if vin is not None and vin != corner.vin:
        fields.append(f"{block.spec.limits}: spec phase_margin.at.vdd")
    return " and ".join(fields)


def reference(block, corner, temperature=None, with_slope=False):
    """The core's Ib, Vref and M8 current at a corner (or at another temperature in its process and sheet)."""
    temperature = corner.temperature if temperature is None else temperature
    resistance = sheet(corner.res) * (slope(temperature) if with_slope else 1.0)
    key = (corner.process, temperature, resistance)
    if key not in block.references:
        with leading(origin(block, corner, temperature=temperature)):
            block.references[key] = prereg_core.predict(block.core, block.tables, corner.process, temperature,
                                                        resistance)
        block.references[key]["sheet"] = resistance
    return block.references[key]


def trim_code(block, corner):
    key = (corner.process, corner.res)
    if key not in block.codes:
        vref = reference(block, corner, block.spec.trim_temperature)["vref"]
        block.codes[key] = block.divider.code_for(vref, block.spec.vout)
    return block.codes[key]


def size_of(device):
    return device.width * device.count


def operating_point(block, corner, vin, load, with_slope=False):
    """Currents and node voltages of the block at one corner, VIN and load, trimmed at the trim temperature."""
    key = (corner, vin, load, with_slope) + tuple(block.device(name).count for name in ("MN", "M6", "M7"))
    if key not in block.points:
        with leading(origin(block, corner, vin)):
            block.points[key] = _operating_point(block, corner, vin, load, with_slope)
    return block.points[key]


def _operating_point(block, corner, vin, load, with_slope):
    core = reference(block, corner, with_slope=with_slope)
    resistance = core["sheet"]
    ib = core["ib"]
    code = trim_code(block, corner)
    vout = core["vref"] * block.divider.gain(code)
    scale = resistance / prereg_core.XHIGH_SHEET
    divider_current = vout / ((block.divider.r0 + block.divider.r1(code)) * scale)

    # VOUT domain: M9, M8, M14, M12 into MB and the EA tail, M15 and the divider
    core_devices = block.core.devices
    unit = core_devices["M9"].count
    share = {name: core_devices[name].count / unit for name in ("M12", "M15")}
    vout_domain = ib + core["i8"] + core["iref"] + 2 * share["M12"] * ib + share["M15"] * ib + divider_current

    mn = block.device("MN")
    pass_current = load + vout_domain
    vgs_mn = current_vgs(block.table("MN"), pass_current / size_of(mn), corner.process, corner.temperature,
                         mn.length, vin - vout, vout)
    gate = vout + vgs_mn

    ratio = block.device("M6").count
    r3 = block.choices.r3_ohms * scale
    r3_current = (vin - gate) / r3
    m6_current = ratio * ib
    m7_current = m6_current + r3_current
    m7 = block.device("M7")
    vgs_m7 = current_vgs(block.table("M7"), m7_current / size_of(m7), corner.process, corner.temperature, m7.length,
                         gate)
    detector = detector_current(block, corner, vin, resistance)
    vin_detector = vin_detector_current(block, corner, vin, resistance)
    iq = vout_domain + ib + m6_current + r3_current + detector + vin_detector
    return {"vout": vout, "code": code, "ib": ib, "vref": core["vref"], "gate": gate, "vgs_mn": vgs_mn,
            "pass_current": pass_current, "m6_current": m6_current, "r3_current": r3_current,
            "m7_current": m7_current, "vgs_m7": vgs_m7, "divider_current": divider_current, "detector": detector,
            "vin_detector": vin_detector,
            "iq": iq, "sheet": resistance}


def detector_threshold(block, corner, vin, resistance):
    """M20's current, (VIN - VSG20) / RTH, with VSG20 from the tables."""
    devices = block.core.devices
    table = block.tables["pfet_g5v0d10v5"]
    rth = xhigh_resistance(block.core.resistors["RTH"]["width"], block.core.resistors["RTH"]["length"], resistance)
    threshold = (vin - 1.0) / rth
    for _ in range(6):
        vsg = prereg_core.diode_vgs(table, devices["M20"], threshold, corner.process, corner.temperature)
        threshold = equations.detector_threshold(vin, vsg, rth, 1.0)
    return threshold


def detector_current(block, corner, vin, resistance):
    """The core's VIN-domain draw once it runs: M20 carries (VIN - VSG20) / RTH, and M18, M23, M26 and, through
    M24 and M25, the hold node's pull-up copy it in proportion to their widths."""
    devices = block.core.devices
    threshold = detector_threshold(block, corner, vin, resistance)
    unit = size_of(devices["M20"])

    # M26 is drawn at M23's size
    copies = sum(size_of(devices[name]) / unit for name in ("M18", "M23", "M23"))
    copies += size_of(devices["M23"]) / unit * size_of(devices["M25"]) / size_of(devices["M24"])
    return threshold * (1 + copies)


def resistances(block, sheet):
    """The VIN detector's RVH, RVA and RVB at a sheet resistance."""
    scale = sheet / prereg_core.XHIGH_SHEET
    return {name: block.resistors[name][1] * scale for name in ("RVH", "RVA", "RVB")}


def divider_point(block, corner, vin, running, sheet):
    """The VIN detector's divider at one VIN: MV0's diode voltage vn, the divider's current, vx, and the pull-up of
    vd, MV1's current at vn with 0.5 V on its drain copied by MVM over MVQ. running shorts RVH, as MVH does once
    the detector reads VIN over its threshold. MV0 sits at VDS = VGS, under the tables' least VDS, so its curve is
    read there."""
    ohms = resistances(block, sheet)
    top = ohms["RVA"] + ohms["RVB"] + (0.0 if running else ohms["RVH"])
    diode, copy = block.device("MV0"), block.device("MV1")
    table = block.table("MV0")
    key = ("native diode", corner.process, corner.temperature)
    if key not in block.points:
        vgs, currents = table.curve("id", corner.process, corner.temperature, diode.length, 0.0,
                                    float(table.axes["vds"][0]))
        block.points[key] = (vgs, np.log(np.maximum(currents * size_of(diode), 1e-30)))
    vgs, logs = block.points[key]
    vn, flowing = 0.0, vin / top
    for _ in range(8):
        vn = float(np.interp(math.log(max(flowing, 1e-30)), logs, vgs))
        flowing = max(vin - vn, 0.0) / top
    copied = prereg_core.current(block.table("MV1"), copy, vn, 0.5, 0.0, corner.process, corner.temperature)
    pullup = copied * flowing / math.exp(float(np.interp(vn, vgs, logs))) \
        * size_of(block.device("MVM")) / size_of(block.device("MVQ"))
    return {"vn": vn, "current": flowing, "vx": vn + flowing * ohms["RVB"], "pullup": pullup}


def vin_detector_current(block, corner, vin, sheet):
    """What the VIN detector draws from VIN once it reads VIN over its threshold: the divider with RVH shorted, and
    the copies of its current in MV1 and in the pull-up of vd, which MVC then sinks."""
    point = divider_point(block, corner, vin, True, sheet)
    return point["current"] + point["pullup"] * (1 + size_of(block.device("MVQ")) / size_of(block.device("MVM")))


def ea_side_current(block, ib):
    """Each side of the EA carries half its tail, which copies M12's share of Ib through MB."""
    return ib * block.core.devices["M12"].count / block.core.devices["M9"].count / 2


def ea_output_window(block, corner):
    """The EA output range that keeps M2 and M4 saturated, with VOUT at the specification's floor."""
    ea = block.ea
    settings = block.core.reference
    nfet = block.tables["nfet_01v8_lvt"]
    pair = ea.devices["M1"]
    bias = reference(block, corner)
    half = ea_side_current(block, bias["ib"])
    with leading(origin(block, corner)):
        vgs1 = current_vgs(nfet, half / pair.width, corner.process, corner.temperature, pair.length, 0.3)
    vref = bias["vref"]
    return vref - vgs1 + settings["headroom"], block.spec.vout_low - settings["headroom"]
