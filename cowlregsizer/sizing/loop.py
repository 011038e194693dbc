import math
from dataclasses import dataclass

import numpy as np

from cowlregsizer import equations, reading
from cowlregsizer.sizing import prereg_core
from cowlregsizer.sizing.operating_point import ea_side_current, operating_point, origin, reference, size_of
from cowlregsizer.sizing.prereg_core import current_vgs, xhigh_length
from cowlregsizer.sizing.specification import leading

# small-signal nodes of the block's loop; VSS and VIN are AC ground, and VSNS is VOUT plus the probe's source
NODES = ("tap", "vref", "tail", "mirror", "eaout", "gate", "vout", "np", "nb", "ns", "dref", "vbn")
GROUND = None

# the poly of res_xhigh_po over field oxide, F per um2 (the kit's parasitic cap_p2ps)
POLY_AREA_CAP = 1.06e-16


@dataclass(frozen=True)
class Mos:
    """A MOS device at its operating point, as it sits in the loop. For a PMOS device, drain and source are given
    as they are, its currents run from source to drain, and its bulk is its source."""
    polarity: str
    drain: object
    gate: object
    source: object
    gm: float
    gds: float
    cgs: float
    cgd: float
    cgb: float = 0.0
    cdb: float = 0.0
    gmb: float = 0.0


@dataclass(frozen=True)
class Branch:
    first: object
    second: object
    conductance: float = 0.0
    capacitance: float = 0.0


def _index(node):
    return None if node is GROUND else NODES.index(node)


def matrices(devices, branches, r0):
    """G and C of the loop's nodes, so that Y = G + j w C, and the right-hand side that the probe's 1 V drives.

    R0 runs from VSNS (VOUT plus the probe's 1 V) to the tap, and its current leaves VOUT through the source."""
    size = len(NODES)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def between(matrix, first, second, value):
        a, b = _index(first), _index(second)
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    def source(out, into, control, reference, value):
        # a current of value (v_control - v_reference) leaving node out and entering node into
        for node, sign in ((out, 1), (into, -1)):
            row = _index(node)
            if row is None:
                continue
            for column_node, column_sign in ((control, 1), (reference, -1)):
                column = _index(column_node)
                if column is not None:
                    conductance[row, column] += sign * column_sign * value

    for branch in branches:
        between(conductance, branch.first, branch.second, branch.conductance)
        between(capacitance, branch.first, branch.second, branch.capacitance)
    for device in devices:
        bulk = GROUND if device.polarity == "n" else device.source
        if device.polarity == "n":
            source(device.drain, device.source, device.gate, device.source, device.gm)
            source(device.drain, device.source, GROUND, device.source, device.gmb)
        else:
            source(device.source, device.drain, device.source, device.gate, device.gm)
        between(conductance, device.drain, device.source, device.gds)
        between(capacitance, device.gate, device.source, device.cgs)
        between(capacitance, device.gate, device.drain, device.cgd)
        between(capacitance, device.gate, bulk, device.cgb)
        between(capacitance, device.drain, bulk, device.cdb)

    rhs = np.zeros(size)
    tap, vout = _index("tap"), _index("vout")
    for row, other, sign in ((tap, vout, 1), (vout, tap, -1)):
        conductance[row, row] += 1 / r0
        conductance[row, other] -= 1 / r0
        rhs[row] += sign / r0
    return conductance, capacitance, rhs


def probe_gain(system, frequencies):
    """-v(VOUT)/v(VSNS) at each frequency, with a 1 V source between VOUT and VSNS."""
    conductance, capacitance, rhs = system
    omega = 2 * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    stack = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
    voltages = np.linalg.solve(stack, np.broadcast_to(rhs, (len(omega), len(rhs)))[..., None])[..., 0]
    vout = voltages[:, _index("vout")]
    return -vout / (vout + 1)


def bench_frequencies():
    """The loop bench's AC sweep, point for point as ngspice steps it."""
    start, stop, points = (reading.LOOP_SWEEP[name] for name in ("start", "stop", "points"))
    count = int(round(points * math.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / points)


def lower_margin(system):
    """gain_margin_low in dB and the frequency where it is read (None where it is unbounded), from the probe's
    response over the loop bench's sweep, read as the bench's reading reads it."""
    frequencies = bench_frequencies()
    gain = probe_gain(system, frequencies)
    return reading.gain_margin_low(frequencies.tolist(), gain.real.tolist(), gain.imag.tolist())


def dc_solution(conductance, driven):
    """The DC node voltages with the nodes in driven forced to the values given there."""
    forced = [NODES.index(node) for node in driven]
    free = [index for index in range(len(NODES)) if index not in forced]
    values = np.array(list(driven.values()), dtype=float)
    voltages = np.zeros(len(NODES))
    voltages[forced] = values
    voltages[free] = np.linalg.solve(conductance[np.ix_(free, free)], -conductance[np.ix_(free, forced)] @ values)
    return dict(zip(NODES, voltages))


def dc_paths(conductance):
    """The DC gains behind the probe's low-frequency reading, each from the nodal model with some nodes driven.

    k is dVref/dVOUT with VOUT driven and VSNS held at 0 V (the tap then sits at 0 V, since M1's gate takes no DC
    current). forward_gain is the EA's gain from the tap with VREF and its rail held, times the gain from the EA
    output to VOUT with that output driven and the divider on VOUT. ea_rail_gain is the EA output over VOUT with
    both EA inputs held, through M3 and M4 and the tail bias VBN.

    With beta1 = R1 / (R0 + R1) and the EA's gain from the tap a, the probe reads at DC
    T(0) = A beta1 / (1 - A k + A b / a), with A the forward gain and b the rail gain, so |T(0)| is close to
    beta1 / (k - 1/A - b/a) where the positive path through VREF is the stronger."""
    ea = dc_solution(conductance, {"tap": 1.0, "vref": 0.0, "vout": 0.0})["eaout"]
    output = dc_solution(conductance, {"eaout": 1.0})["vout"]
    return {"k": dc_solution(conductance, {"vout": 1.0, "tap": 0.0})["vref"], "forward_gain": -ea * output,
            "ea_rail_gain": dc_solution(conductance, {"vout": 1.0, "tap": 0.0, "vref": 0.0})["eaout"]}


def margin(system, low=1e2, high=1e9):
    """The frequency in Hz where the probe's falling |T| passes 1, and 180 degrees plus its phase there, wrapped
    into (-180, 180]: the phase margin that the probe reads."""
    frequencies = np.geomspace(low, high, 241)
    above = np.abs(probe_gain(system, frequencies)) >= 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(crossings):
        raise ValueError(f"the loop gain does not pass 1 between {low:g} and {high:g} Hz")
    first, second = frequencies[crossings[-1]], frequencies[crossings[-1] + 1]
    for _ in range(40):
        middle = math.sqrt(first * second)
        if abs(probe_gain(system, middle)[0]) >= 1.0:
            first = middle
        else:
            second = middle
    phase = math.degrees(np.angle(probe_gain(system, first)[0]))
    return first, (360.0 + phase) % 360.0 - 180.0


def small_signal(block, corner, vin, load, capacitance, with_slope=False):
    """The loop at one point, apart from Cc: gains, conductances, capacitances and uncompensated poles in rad/s."""
    key = ("loop", corner, vin, load, capacitance, with_slope) + \
        tuple(block.device(name).count for name in ("MN", "M6", "M7", "MH"))
    if key not in block.points:
        with leading(origin(block, corner, vin)):
            block.points[key] = _small_signal(block, corner, vin, load, capacitance, with_slope)
    return block.points[key]


def mos(table, args, vgs, width):
    """gm, gds, gmb and the capacitances of a device at a point, from its table, cgs and cgd with their overlaps."""
    values = {name: table.look_up(name, *args, vgs=vgs) * width
              for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo")}
    values["cgb"] = max(values["cgg"] - values["cgs"] - values["cgd"], 0.0)
    values["cgs"] += values["cgso"]
    values["cgd"] += values["cgdo"]
    values["cgg"] += values["cgso"] + values["cgdo"]
    return values


def _small_signal(block, corner, vin, load, capacitance, with_slope):
    point = operating_point(block, corner, vin, load, with_slope)
    process, temperature = corner.process, corner.temperature
    ea = block.ea
    nfet, pfet = block.tables["nfet_01v8_lvt"], block.tables["pfet_01v8_lvt"]
    vout, gate, eaout = point["vout"], point["gate"], point["vgs_m7"]
    scale = point["sheet"] / prereg_core.XHIGH_SHEET

    # error amplifier: each side carries Ib through MT, the copy of MB, and the tail sits a VGS under Vref
    pair, mirror, tail_device = ea.devices["M1"], ea.devices["M3"], ea.devices["MT"]
    half = ea_side_current(block, point["ib"])
    tail = 0.2
    for _ in range(4):
        vgs1 = current_vgs(nfet, half / pair.width, process, temperature, pair.length, max(0.1, eaout - tail), tail)
        tail = max(point["vref"] - vgs1, 0.0)
    args2 = (process, temperature, pair.length, tail, max(0.1, eaout - tail))
    vsg4 = current_vgs(pfet, half / mirror.width, process, temperature, mirror.length, max(0.1, vout - eaout))
    vsg3 = current_vgs(pfet, half / mirror.width, process, temperature, mirror.length, vsg4)
    args1 = (process, temperature, pair.length, tail, max(0.1, vout - vsg3 - tail))
    args3 = (process, temperature, mirror.length, 0.0, vsg3)
    args4 = (process, temperature, mirror.length, 0.0, max(0.1, vout - eaout))
    m1, m2 = mos(nfet, args1, vgs1, pair.width), mos(nfet, args2, vgs1, pair.width)
    m3, m4 = mos(pfet, args3, vsg3, mirror.width), mos(pfet, args4, vsg4, mirror.width)

    # the core on VOUT: the beta multiplier, the reference branch and the tail bias, whose every current moves
    # with VOUT and reaches the EA through VREF and VBN
    core = block.core
    bias = reference(block, corner, with_slope=with_slope)
    ib, vsg9, vgs11 = bias["ib"], bias["vsg9"], bias["vgs11"]
    source = ib * bias["rs"]
    units = core.devices

    def core_mos(name, vgs, vds, vsb=0.0, device=None):
        device = device or units[name]
        table = block.tables[device.type]
        return mos(table, (process, temperature, device.length, vsb, max(0.1, vds)), vgs, size_of(device))

    m9 = core_mos("M9", vsg9, vsg9)
    m8 = core_mos("M8", vsg9, vout - vgs11)
    m11 = core_mos("M11", vgs11, vgs11)
    m10 = core_mos("M10", vgs11 - source, vout - vsg9 - source, source)
    m14 = core_mos("M14", vsg9, vout - point["vref"])
    vgs_d0 = prereg_core.diode_vgs(nfet, core.d0, bias["iref"], process, temperature)
    d0 = core_mos("D0", vgs_d0, vgs_d0, device=core.d0)
    vgs_mb = prereg_core.diode_vgs(nfet, units["MB"], 2 * half, process, temperature)
    m12 = core_mos("M12", vsg9, vout - vgs_mb)
    mb = core_mos("MB", vgs_mb, vgs_mb)
    m13 = core_mos("M13", vgs11, 0.5)
    m15 = core_mos("M15", vsg9, vout - 0.5)
    mt = mos(nfet, (process, temperature, tail_device.length, 0.0, max(0.1, tail)), vgs_mb, tail_device.width)
    r2 = bias["r2"]

    # buffer
    m7_device, m6_device, mn_device = block.device("M7"), block.device("M6"), block.device("MN")
    n5, p5 = block.table("M7"), block.table("M6")
    m7 = mos(n5, (process, temperature, m7_device.length, 0.0, gate), eaout, size_of(m7_device))
    args6 = (process, temperature, m6_device.length, 0.0, max(0.1, vin - gate))
    vsg6 = current_vgs(p5, point["m6_current"] / size_of(m6_device), process, temperature, m6_device.length,
                       args6[4])
    m6 = mos(p5, args6, vsg6, size_of(m6_device))
    r3 = block.choices.r3_ohms * scale

    # what the start-up sequence leaves on the EA output once released: MH, its gate and drain there and its source
    # floating under them on MHW's leakage, so that its gate meets the body at the EA output's level; its
    # gate-source capacitance, overlap included, is in series with the junctions of its sources and MHW's drain,
    # which the tables do not hold, and counts in full, an upper bound; and MED, off, by its drain
    mh_device, med_device = block.device("MH"), block.device("MGD")
    mh = mos(n5, (process, temperature, mh_device.length, eaout, 0.1), 0.0, size_of(mh_device))
    med = mos(n5, (process, temperature, med_device.length, 0.0, max(0.1, eaout)), 0.0, size_of(med_device))
    c_hold = mh["cgb"] + mh["cgs"] + mh["cdd"] + med["cgd"] + med["cdd"]

    # pass device, drain on VIN
    mn = mos(block.table("MN"), (process, temperature, mn_device.length, vout, vin - vout), point["vgs_mn"],
             size_of(mn_device))

    # divider: R0 from VSNS, R1 with the trim segments to VSS, half their poly against the substrate at the tap
    divider = block.divider
    r0, r1 = divider.r0 * scale, divider.r1(point["code"]) * scale
    width = block.choices.divider_width
    poly = POLY_AREA_CAP * width * (xhigh_length(width, divider.r0) + xhigh_length(width, divider.r1(point["code"])))

    devices = [
        Mos("n", "mirror", "tap", "tail", m1["gm"], m1["gds"], m1["cgs"], m1["cgd"], m1["cgb"], m1["cdd"], m1["gmb"]),
        Mos("n", "eaout", "vref", "tail", m2["gm"], m2["gds"], m2["cgs"], m2["cgd"], m2["cgb"], m2["cdd"], m2["gmb"]),
        Mos("n", "tail", "vbn", GROUND, mt["gm"], mt["gds"], mt["cgs"], mt["cgd"], mt["cgb"], mt["cdd"]),
        Mos("p", "mirror", "mirror", "vout", m3["gm"], m3["gds"], m3["cgs"], m3["cgd"], m3["cgb"], m3["cdd"]),
        Mos("p", "eaout", "mirror", "vout", m4["gm"], m4["gds"], m4["cgs"], m4["cgd"], m4["cgb"], m4["cdd"]),
        Mos("p", "np", "np", "vout", m9["gm"], m9["gds"], m9["cgs"], m9["cgd"], m9["cgb"], m9["cdd"]),
        Mos("p", "nb", "np", "vout", m8["gm"], m8["gds"], m8["cgs"], m8["cgd"], m8["cgb"], m8["cdd"]),
        Mos("n", "nb", "nb", GROUND, m11["gm"], m11["gds"], m11["cgs"], m11["cgd"], m11["cgb"], m11["cdd"]),
        Mos("n", "np", "nb", "ns", m10["gm"], m10["gds"], m10["cgs"], m10["cgd"], m10["cgb"], m10["cdd"], m10["gmb"]),
        Mos("p", "vref", "np", "vout", m14["gm"], m14["gds"], m14["cgs"], m14["cgd"], m14["cgb"], m14["cdd"]),
        Mos("n", "dref", "dref", GROUND, d0["gm"], d0["gds"], d0["cgs"], d0["cgd"], d0["cgb"], d0["cdd"]),
        Mos("p", "vbn", "np", "vout", m12["gm"], m12["gds"], m12["cgs"], m12["cgd"], m12["cgb"], m12["cdd"]),
        Mos("n", "vbn", "vbn", GROUND, mb["gm"], mb["gds"], mb["cgs"], mb["cgd"], mb["cgb"], mb["cdd"]),
        Mos("n", GROUND, "nb", GROUND, 0.0, 0.0, m13["cgs"], m13["cgd"], m13["cgb"]),
        Mos("p", GROUND, "np", "vout", m15["gm"], 0.0, m15["cgs"], m15["cgd"], m15["cgb"]),
        Mos("n", "gate", "eaout", GROUND, m7["gm"], m7["gds"], m7["cgs"], m7["cgd"], m7["cgb"], m7["cdd"]),
        Mos("p", "gate", GROUND, GROUND, 0.0, m6["gds"], 0.0, 0.0, 0.0, m6["cdd"]),
        Mos("n", GROUND, "gate", "vout", mn["gm"], mn["gds"], mn["cgs"], mn["cgd"], mn["cgb"], 0.0, mn["gmb"]),
    ]
    branches = [
        Branch("tap", GROUND, 1 / r1, poly / 2),
        Branch("ns", GROUND, 1 / bias["rs"]),
        Branch("vref", "dref", 1 / r2),
        Branch("gate", GROUND, 1 / r3),
        Branch("eaout", GROUND, 0.0, c_hold),
        Branch("vout", GROUND, 0.0, capacitance),
    ]

    # the paper's lumped figures of the same point [6 to 10, 18 to 23]; buffer_held is the gate's pole with VOUT
    # held, as the comparison's buffer stage measures it
    follower = mn["gm"] / (mn["gm"] + mn["gmb"] + mn["gds"] + 1 / (r0 + r1))
    c_ea = m2["cdd"] + m4["cdd"] + m7["cgg"] + c_hold
    c_gate = mn["cgd"] + (1 - follower) * mn["cgs"] + m7["cdd"] + m6["cdd"]
    r_ea = 1 / (m2["gds"] + m4["gds"])
    r_buffer = 1 / (m6["gds"] + m7["gds"] + 1 / r3)
    c_gate_held = mn["cgd"] + mn["cgs"] + m7["cdd"] + m6["cdd"]
    poles = {"ea": equations.pole(r_ea, c_ea), "buffer": equations.pole(r_buffer, c_gate),
             "buffer_held": equations.pole(r_buffer, c_gate_held),
             "output": (mn["gm"] + mn["gmb"] + mn["gds"] + 1 / (r0 + r1)) / capacitance,
             "tap": equations.pole(equations.parallel(r0, r1), m1["cgg"] + poly / 2),
             "mirror": m3["gm"] / (m3["cgg"] + m4["cgg"] + m3["cdd"] + m1["cdd"])}
    system = matrices(devices, branches, r0)
    return {"ea_gain": m1["gm"] * r_ea, "buffer_gain": m7["gm"] * r_buffer, "follower_gain": follower,
            "beta1": r1 / (r0 + r1), "poles": poles, "gm1": m1["gm"], "gm7": m7["gm"], "r_ea": r_ea,
            "r_buffer": r_buffer, "c_ea": c_ea, "c_hold": c_hold, "c_gate": c_gate, "system": system,
            "dc": dc_paths(system[0]), "point": point}


def compensated(small, cc):
    """What Cc makes of a loop: the Miller-split poles and the zero in rad/s [22, 23], and the crossover, phase
    margin and lower gain margin of the whole small-signal loop, as a probe at VSNS reads them."""
    gm7, c_ea, c_gate = small["gm7"], small["c_ea"], small["c_gate"]
    poles = {"ea_miller": equations.miller_ea_pole(small["r_ea"], math.inf, c_ea, small["buffer_gain"], cc),
             "buffer_miller": gm7 * cc / (c_ea * c_gate + cc * (c_ea + c_gate))}
    conductance, capacitance, rhs = small["system"]
    eaout, gate = NODES.index("eaout"), NODES.index("gate")
    capacitance = capacitance.copy()
    capacitance[[eaout, gate], [eaout, gate]] += cc
    capacitance[[eaout, gate], [gate, eaout]] -= cc
    crossover, phase_margin = margin((conductance, capacitance, rhs))
    gain_margin_low, frequency = lower_margin((conductance, capacitance, rhs))
    return {"poles": poles, "zero": gm7 / cc, "crossover": crossover, "phase_margin": phase_margin,
            "gain_margin_low": gain_margin_low, "gain_margin_low_hz": frequency}
