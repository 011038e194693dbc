"""The start-up sequence's sizes and predictions ("Start-up and enable" in the architecture): the replica of MN and
its threshold, the least load drawn while held, the hold of the EA output, the ramp of the gate of MN and the delay
of run, and at every corner the release's VOUT, the ramp's time and the peak."""
import math
from dataclasses import replace

from cowlregsizer.sizing.operating_point import (detector_threshold, mim_capacitance, operating_point, origin,
                                                 reference, size_of)
from cowlregsizer.sizing.prereg_core import XHIGH_SHEET, current, current_vgs, diode_vgs, xhigh_resistance
from cowlregsizer.sizing.specification import leading

# the thermal voltage at 300 K over the kit's slope factor of about 1.3 in weak inversion, V, for the step of VOUT
# when the least load drawn while held stops
STEP_SLOPE = 1.3 * 0.02585


def least_load_vgs(block, corner, vin, current):
    """VGS of MN where it carries current, at VOUT of the specification's target."""
    mn = block.device("MN")
    vout = block.spec.vout
    return current_vgs(block.table("MN"), current / size_of(mn), corner.process, corner.temperature, mn.length,
                       vin - vout, vout)


def replica_threshold(block, corner):
    """The current in MR at which the folded comparison trips: MRT's 2 Ib less MDK's Ib, which with the copies'
    drain voltages comes to comparator_share of Ib."""
    return block.choices.start["comparator_share"] * reference(block, corner)["ib"]


def replica_ratio(block):
    """MN's width over the replica's, so that the threshold in MN is threshold_share of the least load at tt and
    the trim temperature."""
    nominal = next(corner for corner in block.spec.grid if corner.process == "tt")
    trim = replace(nominal, temperature=block.spec.trim_temperature)
    return max(1, round(block.choices.start["threshold_share"] * min(block.spec.loads)
                        / replica_threshold(block, trim)))


def core_rail(block, corner):
    """The least VOUT at which the core carries half its current: M9's diode over M10 and Rs, or M11's diode under
    M8, each with 0.1 V of drain room."""
    core = block.core
    ib = reference(block, corner)["ib"] / 2
    sheet = reference(block, corner)["sheet"]
    rs = xhigh_resistance(core.resistors["RS"]["width"], core.resistors["RS"]["length"], sheet)
    with leading(origin(block, corner)):
        vsg9 = diode_vgs(block.tables["pfet_01v8_lvt"], core.devices["M9"], ib, corner.process, corner.temperature)
        vgs11 = diode_vgs(block.tables["nfet_01v8_lvt"], core.devices["M11"], ib, corner.process,
                          corner.temperature)
    return max(vsg9 + 0.1 + ib * rs, vgs11 + 0.1)


def gate_capacitance(block, corner):
    """What the ramp charges while held: Cc, whose other plate the hold keeps still, and MN's gate at about 2 fF a
    square um of channel."""
    mn = block.device("MN")
    return mim_capacitance(block.cc_side, block.cc_side, corner.cap) + 2e-15 * size_of(mn) * mn.length


def size_hold(block):
    """The hold of the EA output, RH and MH, chosen before Cc: MH stays on the EA output once released."""
    spec, start = block.spec, block.choices.start
    corners = spec.corners + spec.grid
    sheets = [reference(block, corner)["sheet"] for corner in corners]

    # the hold of the EA output: hold_drive times the EA's tail at the lowest VIN, through M7's VGS there
    tail = max(block.core.devices["M12"].count / block.core.devices["M9"].count * reference(block, corner)["ib"]
               for corner in corners)
    drive = start["hold_drive"] * tail
    vin = min(spec.vins)
    vgs = max(operating_point(block, corner, vin, min(spec.loads))["vgs_m7"] for corner in spec.corners)
    block.resistors["RH"] = (block.resistors["RH"][0], (vin - vgs) / drive * XHIGH_SHEET / max(sheets))

    # MH at M7's current density, at tt, the nominal VIN and the least load
    nominal = next(corner for corner in spec.grid if corner.process == "tt")
    point = operating_point(block, nominal, nominal.vin, min(spec.loads))
    hold = (nominal.vin - point["vgs_m7"]) / block.resistors["RH"][1]
    m7 = block.device("M7")
    block.devices["MH"] = replace(block.choices.devices["MH"],
                                  count=max(1, round(m7.count * m7.width * hold / point["m7_current"]
                                                     / block.choices.devices["MH"].width)))


def size_start(block):
    """The replica, the least load while held and the ramp, chosen in that order, after the hold and Cc."""
    spec, start = block.spec, block.choices.start
    corners = spec.corners + spec.grid
    mn = block.device("MN")
    ratio = replica_ratio(block)
    block.devices["MR"] = replace(block.choices.devices["MR"], width=round(size_of(mn) / ratio, 3), count=1)
    block.replica_ratio = ratio

    # the least load while held, MPL with its gate at VIN: margin times the highest threshold with VOUT at the
    # lowest VOUT of a release, at the lowest VIN and the corner that leaves it least; a resistor of
    # res_xhigh_po this short carries a voltage coefficient that let a start run away numerically
    thresholds = [ratio * replica_threshold(block, corner) for corner in corners]
    sheets = [reference(block, corner)["sheet"] for corner in corners]
    unit = replace(block.choices.devices["MPL"], width=1.0, count=1)
    least = min(preload_current(block, unit, corner, min(spec.vins), start["release_vout"]) for corner in corners)
    block.devices["MPL"] = replace(unit, width=round(start["preload_margin"] * max(thresholds) / least, 2))

    # the ramp: from VSS to the gate of the slowest case through RSU within ramp_share of startup_time
    vin = min(spec.vins)
    corner, gate = max(((corner, operating_point(block, corner, vin, max(spec.loads))["gate"])
                        for corner in spec.corners), key=lambda pair: pair[1])
    time = start["ramp_share"] * spec.startup_time
    ohms = time / (gate_capacitance(block, corner) * math.log(vin / (vin - gate)))
    block.resistors["RSU"] = (block.resistors["RSU"][0], ohms * XHIGH_SHEET / max(sheets))


def preload_current(block, device, corner, vin, vout):
    """MPL's current with its gate at VIN and its drain at VOUT."""
    with leading(origin(block, corner, vin)):
        return current(block.tables[device.type], device, vin, vout, 0.0, corner.process, corner.temperature)


def ramp_time(block, corner, vin, gate):
    """The time for RSU to carry the gate of MN from VSS to gate at a corner and VIN."""
    width, ohms = block.resistors["RSU"]
    resistance = ohms * reference(block, corner)["sheet"] / XHIGH_SHEET
    if gate >= vin:
        return math.inf
    return resistance * gate_capacitance(block, corner) * math.log(vin / (vin - gate))


def predict_start(block, corner, vin):
    """At one corner and VIN: the replica's threshold in MN, MN's VGS at the least load and at the threshold, the
    VOUT at which the release comes (the core's rail for half its current), the ramp's time there at each load,
    and the peak: the larger of the target and the release's VOUT plus the step of VOUT when the least load drawn
    while held stops."""
    spec = block.spec
    threshold = block.replica_ratio * replica_threshold(block, corner)
    least = min(spec.loads)
    release = core_rail(block, corner)
    preload = preload_current(block, block.device("MPL"), corner, vin, release)
    vout = operating_point(block, corner, vin, least)["vout"]
    loads = {}
    for load in spec.loads:
        with leading(origin(block, corner, vin)):
            vgs = least_load_vgs(block, corner, vin, preload + load * release / spec.vout)
        held = release + vgs
        step = STEP_SLOPE * (273.15 + corner.temperature) / 300.15 * math.log(
            (preload + load * release / spec.vout) / (load * release / spec.vout))
        loads[f"{load:g}"] = {"gate_at_release": held, "ramp_time": ramp_time(block, corner, vin, held),
                              "peak": max(vout, release + step)}
    with leading(origin(block, corner, vin)):
        vgs_least = least_load_vgs(block, corner, vin, least)
        vgs_threshold = least_load_vgs(block, corner, vin, threshold)
    return {"threshold": threshold, "vgs_least_load": vgs_least, "vgs_threshold": vgs_threshold,
            "release_vout": release, "preload": preload, "run_delay": run_delay(block, corner, vin),
            "by_load": loads}


def run_delay(block, corner, vin):
    """How long run stays high once the core's current has fallen: M25 drains the hold capacitor CD with an eighth
    of M20's current (M23 copies half of it, M25 a quarter of M24) from VIN down to where MN4, which M26 pulls up
    with half of it, lets holdb rise."""
    core = block.core
    threshold = detector_threshold(block, corner, vin, reference(block, corner)["sheet"])
    capacitor = core.capacitors["CD"]
    cd = mim_capacitance(capacitor["width"], capacitor["length"], corner.cap)
    logic = core.devices["LOGICN"]
    with leading(origin(block, corner, vin)):
        trip = current_vgs(block.tables[logic.type], threshold / 2 / size_of(logic), corner.process,
                           corner.temperature, logic.length, vin / 2)
    return cd * (vin - trip) / (threshold / 8)
