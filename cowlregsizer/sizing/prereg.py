from dataclasses import replace

from cowlregsizer.sizing import detector, prereg_core, prereg_ea, start
from cowlregsizer.sizing.divider import Divider, design_divider
from cowlregsizer.sizing.loop import compensated, small_signal
from cowlregsizer.sizing.mismatch import mismatch_sigma
from cowlregsizer.sizing.operating_point import (Block, ea_output_window, mim_capacitance, operating_point,
                                                 origin, reference, size_of)
from cowlregsizer.sizing.prereg_core import current_vgs
from cowlregsizer.sizing.specification import leading, portable, require, shortfall, worst


def check_window(block, corners, loads, vins):
    rows = []
    for corner in corners:
        low, high = ea_output_window(block, corner)
        for vin in vins or (corner.vin,):
            for load in loads:
                point = operating_point(block, corner, vin, load)
                rows.append({"corner": corner.name, "vin": vin, "load": load,
                             "margin": min(point["vgs_m7"] - low, high - point["vgs_m7"]),
                             "vgs": point["vgs_m7"], "low": low, "high": high})
    return rows


def choose_pass_device(block):
    """The fewest MN instances whose gate, at the heaviest load and lowest VIN, leaves M6 its headroom."""
    spec = block.spec
    vin = min(spec.vins)
    load = max(spec.loads)
    target = spec.targets["m6_headroom"]
    for count in block.choices.candidates["MN"]:
        block.devices["MN"] = replace(block.choices.devices["MN"], count=count)
        rows = [{"corner": corner.name, "vin": vin, "load": load,
                 "room": vin - operating_point(block, corner, vin, load)["gate"]}
                for corner in spec.corners + spec.grid]
        if not shortfall(rows, "headroom", target)[1]:
            return rows
    require(rows, "headroom", target, f", with {count} instances of MN, the most of its candidates")


def choose_buffer_ratio(block):
    """The largest M6 ratio whose quiescent current, at its worst corner and VIN, meets the target."""
    spec = block.spec
    target = spec.targets["quiescent_current"]
    for count in block.choices.candidates["M6"]:
        block.devices["M6"] = replace(block.choices.devices["M6"], count=count)
        rows = quiescent_rows(block)
        if not shortfall(rows, "quiescent", target)[1]:
            return rows
    require(rows, "quiescent", target, f", with M6 at {count} times M5, the least of its candidates")


def quiescent_rows(block):
    """The quiescent current with res_xhigh_po's temperature slope, which silicon has and signoff's library leaves
    out, at every corner of the specification and every point of the grid at each resistor corner, at both ends of
    VIN and at every load."""
    spec = block.spec
    return [{"corner": corner.name if corner.res == "nom" or corner in spec.corners else f"{corner.name}_{corner.res}",
             "vin": vin, "load": load, "iq": operating_point(block, corner, vin, load, with_slope=True)["iq"]}
            for corner in detector.corners_of(block) for vin in spec.vins for load in spec.loads]


def choose_m7(block):
    """The M7 count whose VGS lies furthest inside the EA output window at its worst corner."""
    spec = block.spec
    best = None
    for count in block.choices.candidates["M7"]:
        block.devices["M7"] = replace(block.choices.devices["M7"], count=count)
        rows = check_window(block, spec.corners, spec.loads, spec.vins) + check_window(block, spec.grid, spec.loads, ())
        row = worst(rows, "margin")
        if best is None or row["margin"] > best[1]["margin"]:
            best = (count, row, rows)
    count, row, rows = best
    block.devices["M7"] = replace(block.choices.devices["M7"], count=count)
    require(rows, "window", spec.targets["window_margin"],
            f" (M7's VGS {row['vgs']:.3f} V, window {row['low']:.3f} to {row['high']:.3f} V)")
    return rows


def check_crossing(block):
    """With VOUT at crossing_vout, the native cascode must leave M13 its drain headroom."""
    spec = block.spec
    mc = block.device("MC")
    rows = []
    for corner in spec.corners + spec.grid:
        ib = reference(block, corner)["ib"]
        source = spec.targets["crossing_vout"] / 2
        with leading(f"{origin(block, corner)} and {spec.path}: targets.crossing_vout"):
            for _ in range(8):
                vgs = current_vgs(block.table("MC"), ib / size_of(mc), corner.process, corner.temperature,
                                  mc.length, max(0.1, corner.vin - 1.0 - source), max(source, 0.0))
                source = spec.targets["crossing_vout"] - vgs
        rows.append({"corner": corner.name, "headroom": source})
    require(rows, "crossing", spec.targets["crossing_headroom"],
            f", with VOUT at {spec.targets['crossing_vout']:g} V")
    return rows


def loop_rows(block, side, points, read):
    """One row for each corner and VIN of points, load and capacitance, with what read takes of the loop there with
    a square Cc of side um."""
    rows = []
    for corner, vin in points:
        cc = mim_capacitance(side, side, corner.cap)
        for load in block.spec.loads:
            for capacitance in block.spec.capacitances:
                loop = compensated(small_signal(block, corner, vin, load, capacitance), cc)
                rows.append({"corner": corner.name, "vin": vin, "load": load, "capacitance": capacitance,
                             **read(loop)})
    return rows


def margin_rows(block, side):
    spec = block.spec
    return loop_rows(block, side, [(corner, vin) for corner in spec.corners for vin in spec.vins],
                     lambda loop: {"margin": loop["phase_margin"], "crossover": loop["crossover"]})


def choose_cc(block, largest=200.0):
    """The smallest square Cc, on a grid of cc_step on its side, that holds the target margin everywhere; the
    margin rises with Cc over this range, so the side is found by halving."""
    target = block.spec.targets["phase_margin"]
    step = block.choices.cc_step
    low, high = 0, int(round(largest / step))
    rows = margin_rows(block, high * step)
    require(rows, "margin", target, f", with Cc of {largest:g} um a side")
    while high - low > 1:
        middle = (low + high) // 2
        if shortfall(margin_rows(block, middle * step), "margin", target)[1]:
            low = middle
        else:
            high = middle
    block.cc_side = round(high * step, 6)
    return margin_rows(block, block.cc_side)


def lower_margin_rows(block):
    """gain_margin_low with the chosen Cc wherever the phase margin is predicted: every corner of the specification
    at each VIN, and every point of the grid at its own VIN."""
    spec = block.spec
    points = [(corner, vin) for corner in spec.corners for vin in spec.vins] + \
        [(corner, corner.vin) for corner in spec.grid]
    return loop_rows(block, block.cc_side, points,
                     lambda loop: {"gain_margin_low": loop["gain_margin_low"], "frequency": loop["gain_margin_low_hz"]})


def check_lower_margin(block):
    rows = lower_margin_rows(block)
    require(rows, "lower_margin", block.spec.targets["gain_margin_low"], f", with Cc of {block.cc_side:g} um a side")
    return rows


def size(spec, choices, tables, ea=None):
    with leading(f"{spec.path} and {choices.path}"):
        return _size(spec, choices, tables, ea)


def _size(spec, choices, tables, ea):
    ea = ea or prereg_ea.load()
    core = prereg_core.load()
    with leading(f"{portable(prereg_core.DEFAULTS)} and the EA's sizes"):
        prereg_core.size(core, tables, ea)
    block = Block(spec, choices, tables, core, ea, resistors=dict(choices.resistors))

    nominal = [corner for corner in spec.grid if corner.process == "tt"]
    trim_corners = [replace(corner, res=res) for corner in spec.corners + spec.grid for res in ("low", "nom", "high")]
    vrefs = sorted(reference(block, corner, spec.trim_temperature)["vref"] for corner in trim_corners)
    vref_nominal = reference(block, replace(nominal[0], res="nom"), spec.trim_temperature)["vref"]

    # the mismatch spread needs only the divider's ratio at the middle code, which the trim step leaves alone
    total = spec.vout / choices.divider_current
    block.divider = Divider(total * (1 - vref_nominal / spec.vout), total * vref_nominal / spec.vout, 0.0,
                            choices.trim_bits)
    sigmas = {}
    for corner in spec.corners + spec.grid:
        with leading(origin(block, corner)):
            sigmas[corner.name] = mismatch_sigma(block, corner)
    block.mismatch = sigmas
    spread = 3 * max(sigmas.values())
    block.divider = design_divider(spec, choices, (vrefs[0], vrefs[-1]), spread)

    detector.size_detector(block)
    checks = {"headroom": choose_pass_device(block), "quiescent": choose_buffer_ratio(block),
              "window": choose_m7(block), "crossing": check_crossing(block)}
    start.size_hold(block)
    checks["margin"] = choose_cc(block)
    checks["lower_margin"] = check_lower_margin(block)
    start.size_start(block)
    checks["detector_low"], checks["detector_high"] = detector.check_detector(block)
    require(checks["detector_low"], "detector_low", spec.targets["detector_margin"])
    require(checks["detector_high"], "detector_high", spec.targets["detector_headroom"])
    return block, checks
