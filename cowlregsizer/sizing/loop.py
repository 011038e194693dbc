import math
from dataclasses import dataclass

import numpy as np

# small-signal nodes of the block's loop; VSS and VIN are AC ground, and VSNS is VOUT plus the probe's source
NODES = ("tap", "vref", "tail", "mirror", "eaout", "gate", "vout", "np", "nb", "ns", "dref", "vbn")
GROUND = None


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
