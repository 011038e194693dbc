"""The VIN detector: the divided VIN at vx against vn, the top of the native diode MV0, plus VGS(MVC) - VGS(MV0) at
the same current density; its rising and falling thresholds at every corner with 3 sigma of mismatch, beside the
least VIN at which the VIN-domain comparisons of the start-up sequence read correctly and the least VIN at which the
loop regulates at the heaviest load."""
import math
from dataclasses import replace

from cowlregsizer import InputError
from cowlregsizer.sizing.mismatch import pelgrom
from cowlregsizer.sizing.operating_point import divider_point, operating_point, origin, reference, resistances, size_of
from cowlregsizer.sizing.prereg_core import current, current_vgs, diode_vgs, xhigh_length
from cowlregsizer.sizing.specification import SizingError, leading
from cowlregsizer.sizing.start import replica_threshold

# the mismatch coefficients of the kit's models that the detector's devices take, by device type
COEFFICIENTS = {"nfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
                "pfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
                "nfet_05v0_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"}
# the lowest and highest VIN searched for a threshold, V
SEARCH = (0.3, 5.0)


def excess(block, corner, vin, running, sheet):
    """MVC's current over the pull-up's at one VIN, with vd halfway to VIN: positive where the detector reads VIN
    over its threshold."""
    point = divider_point(block, corner, vin, running, sheet)
    comparator = block.device("MVC")
    sink = current(block.table("MVC"), comparator, point["vx"], vin / 2, 0.0, corner.process, corner.temperature)
    return sink - point["pullup"]


def threshold(block, corner, running, sheet=None):
    """The VIN at which the detector switches: rising with RVH in the divider, falling with it shorted."""
    sheet = reference(block, corner)["sheet"] if sheet is None else sheet
    low, high = SEARCH
    with leading(origin(block, corner)):
        if excess(block, corner, low, running, sheet) > 0 or excess(block, corner, high, running, sheet) < 0:
            raise SizingError(f"prereg: detector check fails at {corner.name}: the VIN detector does not switch "
                              f"between {low:g} and {high:g} V")
        for _ in range(26):
            middle = (low + high) / 2
            if excess(block, corner, middle, running, sheet) > 0:
                high = middle
            else:
                low = middle
    return (low + high) / 2


def sigma(block, corner, vin):
    """One sigma of the rising threshold from mismatch: the five devices' thresholds, each moving the VGS that MVC
    needs by about its own amount in weak inversion, over the divider's share at vx, and the divider's ratio."""
    names = ("MV0", "MV1", "MVQ", "MVM", "MVC")
    gate = math.sqrt(sum((pelgrom(COEFFICIENTS[block.device(name).type])
                          / math.sqrt(size_of(block.device(name)) * block.device(name).length)) ** 2
                         for name in names))
    sheet = reference(block, corner)["sheet"]
    point = divider_point(block, corner, vin, False, sheet)
    ohms = resistances(block, sheet)
    share = point["current"] * ohms["RVB"] / max(vin - point["vn"], 1e-9)
    resistor = pelgrom("sw_mm_sky130_fd_pr__res_xhigh_po")
    width = block.resistors["RVB"][0]
    ratio = math.hypot(*(resistor / math.sqrt(width * xhigh_length(width, block.resistors[name][1]))
                         for name in ("RVB", "RVA")))
    return math.hypot(gate / share, (vin - point["vn"]) * ratio)


def comparisons_bound(block, corner):
    """The least VIN at which the replica's folded comparison reads MN's current with VOUT at its trimmed value:
    MR's drain sits at VIN less M5's VSG plus MFC's, and needs MR's vdsat above VOUT; and the tap's
    comparison and the core's copies of Ib, which need a 5 V PMOS diode's VSG and 0.2 V under it."""
    vin = min(block.spec.vins)
    vout = operating_point(block, corner, vin, min(block.spec.loads))["vout"]
    ib = reference(block, corner)["ib"]
    pfet = block.tables["pfet_g5v0d10v5"]
    m5, fold, replica = block.device("M5"), block.device("MFC"), block.device("MR")
    share = block.choices.start["comparator_share"]
    with leading(origin(block, corner)):
        vsg5 = diode_vgs(pfet, m5, ib, corner.process, corner.temperature)
        vsg_fold = current_vgs(pfet, (2 - share) * ib / size_of(fold), corner.process, corner.temperature,
                               fold.length, 1.0)
        table = block.table("MR")
        density = replica_threshold(block, corner) / size_of(replica)
        vgs = current_vgs(table, density, corner.process, corner.temperature, replica.length, 1.0, vout)
        room = table.look_up("vdsat", corner.process, corner.temperature, replica.length, vout, 1.0, vgs=vgs)
    return max(vout + vsg5 - vsg_fold + room, vsg5 + 0.2)


def regulation_bound(block, corner):
    """The least VIN at which the loop regulates at the heaviest load: the gate of MN there plus M6's saturation
    voltage, 2 / (gm/ID), at its current."""
    load = max(block.spec.loads)
    vin = min(block.spec.vins)
    point = operating_point(block, corner, vin, load)
    m6 = block.device("M6")
    table = block.table("M6")
    with leading(origin(block, corner)):
        vsg = current_vgs(table, point["m6_current"] / size_of(m6), corner.process, corner.temperature, m6.length,
                          0.5)
        gm_id = table.look_up("GM_ID", corner.process, corner.temperature, m6.length, 0.0, 0.5, vgs=vsg)
    return point["gate"] + 2 / gm_id


def corners_of(block):
    """Every corner of the specification, and every point of the grid at each resistor corner."""
    return list(block.spec.corners) + [replace(corner, res=res) for corner in block.spec.grid
                                       for res in ("low", "nom", "high")]


def size_detector(block):
    """RVA, RVB and RVH: the running divider carries detector.current at the highest VIN; RVB's share puts the
    highest rising threshold plus 3 sigma at the least VIN of the specification less detector_headroom; RVH gives
    detector.hysteresis at tt and the trim temperature. The share and RVH are found by halving, in turn."""
    spec, choices = block.spec, block.choices.detector
    width = block.resistors["RVA"][0]
    running = max(spec.vins) / choices["current"]
    # aimed 2 mV inside the margin, which the search below settles to within 1 mV
    ceiling = min(spec.vins) - spec.targets["detector_headroom"] - 2e-3
    nominal = next(replace(corner, temperature=spec.trim_temperature) for corner in spec.grid
                   if corner.process == "tt")
    corners = corners_of(block)

    def set_divider(share, hysteresis):
        block.resistors["RVB"] = (width, share * running)
        block.resistors["RVA"] = (width, (1 - share) * running)
        block.resistors["RVH"] = (width, hysteresis * running)

    def rising(corner):
        value = threshold(block, corner, False)
        return value + 3 * sigma(block, corner, value)

    def spread(share, hysteresis):
        set_divider(share, hysteresis)
        return threshold(block, nominal, False) - threshold(block, nominal, True)

    # the share by halving at the corner of the highest threshold, then RVH, until that corner stays the same and
    # sits within a millivolt of the ceiling
    share, hysteresis = 0.4, 0.05
    set_divider(share, hysteresis)
    worst = max(corners, key=rising)
    for _ in range(6):
        low, high = 0.05, 0.95
        for _ in range(24):
            middle = (low + high) / 2
            set_divider(middle, hysteresis)
            if rising(worst) > ceiling:
                low = middle
            else:
                high = middle
        share = high
        low, high = 0.0, 1.0
        for _ in range(20):
            middle = (low + high) / 2
            if spread(share, middle) > choices["hysteresis"]:
                high = middle
            else:
                low = middle
        hysteresis = (low + high) / 2
        set_divider(share, hysteresis)
        highest = max(corners, key=rising)
        if highest == worst and abs(rising(worst) - ceiling) < 1e-3:
            break
        worst = highest


def predict_detector(block, corner):
    """At one corner: both thresholds, one sigma of the rising one, the comparisons' least VIN and the loop's."""
    rising = threshold(block, corner, False)
    return {"rising": rising, "falling": threshold(block, corner, True), "sigma": sigma(block, corner, rising),
            "comparisons": comparisons_bound(block, corner), "regulation": regulation_bound(block, corner)}


def check_detector(block):
    """The rising threshold less 3 sigma above the comparisons' least VIN by detector_margin, and plus 3 sigma
    under the least VIN of the specification by detector_headroom, at every corner."""
    spec = block.spec
    low_rows, high_rows = [], []
    for corner in corners_of(block):
        try:
            point = predict_detector(block, corner)
        except InputError as error:
            raise SizingError(str(error)) from None
        name = corner.name if corner.res == "nom" or corner in spec.corners else f"{corner.name}_{corner.res}"
        low_rows.append({"corner": name, "room": point["rising"] - 3 * point["sigma"] - point["comparisons"]})
        high_rows.append({"corner": name, "room": min(spec.vins) - point["rising"] - 3 * point["sigma"]})
    return low_rows, high_rows
