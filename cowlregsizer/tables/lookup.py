import bisect
import math
import zipfile
from pathlib import Path

import numpy as np

from cowlregsizer import InputError, OutsideTable
from cowlregsizer.tables.sweep import AXES, STORED

# currents and conductances vary exponentially in weak inversion, so they are interpolated as logarithms
LOGARITHMIC = ("id", "gm", "gds", "gmb")

# under the square law id/VDS, gm, gmb and gds are linear in VDS in the triode region, where a cubic in their
# logarithms reads id 9 to 24 % low over the first VDS interval
TRIODE = ("id", "gm", "gds", "gmb")

# the body effect bends log(id) against VSB between the table's points, so that axis uses a cubic
# through the four nearest points (linear interpolation was 4 % low at 0.45 V in strong inversion)
CUBIC = ("vsb",)
RATIOS = {
    "GM_ID": lambda values: values["gm"] / values["id"],
    "ID_W": lambda values: values["id"],
    "GM_GDS": lambda values: values["gm"] / values["gds"],
    "FT": lambda values: values["gm"] / (2 * np.pi * values["cgg"]),
}
NEEDED = {"GM_ID": ("gm", "id"), "ID_W": ("id",), "GM_GDS": ("gm", "gds"), "FT": ("gm", "cgg")}
FIELDS = ("axis_order", "corner", "temperature", "length", "vsb", "vds", "vgs", "device", "finger_width", "bins",
          "ngspice_version", "models_sha256") + STORED


def _bracket(axis, value, name, device):
    """Index below a value and the fraction towards the next one, refusing any value outside the axis."""
    low, high = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(high - low))
    if not low - tolerance <= value <= high + tolerance:
        raise OutsideTable(f"{device}: {name} = {value:g} is outside {low:g} to {high:g}")
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    below, above = float(axis[index]), float(axis[index + 1])
    return index, min(max((value - below) / (above - below), 0.0), 1.0)


def _lagrange(points, value):
    """Weights of the polynomial through the points, at a value."""
    weights = []
    for own, point in enumerate(points):
        weight = 1.0
        for other, other_point in enumerate(points):
            if other != own:
                weight *= (value - other_point) / (point - other_point)
        weights.append(weight)
    return weights


def _weights(axis, value, name, device):
    """Indices and weights that interpolate an axis at a value: a cubic on four points where the axis has them."""
    index, fraction = _bracket(axis, value, name, device)
    if len(axis) == 1:
        return [(0, 1.0)]
    if name not in CUBIC or len(axis) < 4 or fraction in (0.0, 1.0):
        return [(index, 1 - fraction), (min(index + 1, len(axis) - 1), fraction)]
    first = min(max(index - 1, 0), len(axis) - 4)
    points = [float(point) for point in axis[first:first + 4]]
    return list(zip(range(first, first + 4), _lagrange(points, value)))


def _length_weights(axis, bins, length, device):
    """Indices and weights in log L among the nodes of the one model bin that holds a length.

    The models of neighbouring bins differ by up to 28 % in id at their common edge, so a lookup never reaches
    into a second bin. A bin holding three nodes is read as a quadratic in log L."""
    _bracket(axis, length, "length", device)
    tolerance = 1e-9
    holding = [(low, high) for low, high in bins if low - tolerance <= length < high - tolerance]
    if len(holding) != 1:
        raise OutsideTable(f"{device}: L = {length:g} um lies in no model bin of the table")
    low, high = holding[0]
    nodes = [index for index, node in enumerate(axis) if low - tolerance <= node < high - tolerance]
    if not nodes:
        raise OutsideTable(f"{device}: L = {length:g} um lies in the model bin {low:g} to {high:g} um, "
                         f"which the table leaves out")
    first, last = float(axis[nodes[0]]), float(axis[nodes[-1]])
    if not first - tolerance <= length <= last + tolerance:
        edge = low if length < first else high
        raise OutsideTable(f"{device}: L = {length:g} um lies across the model bin edge at {edge:g} um from the "
                         f"table's nodes ({first:g} to {last:g} um in its bin)")
    for index in nodes:
        if abs(float(axis[index]) - length) <= tolerance:
            return [(index, 1.0)]
    if len(nodes) > 3:
        nearest = min(range(len(nodes) - 2),
                      key=lambda start: abs(math.log(axis[nodes[start + 1]]) - math.log(length)))
        nodes = nodes[nearest:nearest + 3]
    points = [math.log(axis[index]) for index in nodes]
    return list(zip(nodes, _lagrange(points, math.log(length))))


def _vds_stencil(axis, vds, device):
    """The VDS interval holding a value, its fraction, and the cubic's four points and weights about it."""
    index, fraction = _bracket(axis, vds, "vds", device)
    if len(axis) < 4:
        raise InputError(f"{device}: the table has {len(axis)} VDS points, the lookup needs at least 4")
    first = min(max(index - 1, 0), len(axis) - 4)
    return index, fraction, list(range(first, first + 4)), _lagrange(axis[first:first + 4], vds)


class Table:
    """One device's gm/ID table: every stored quantity per um of width, over AXES."""

    def __init__(self, data, path):
        self.path = Path(path)
        self.device = str(data["device"])
        self.axes = {name: np.asarray(data[name]) for name in AXES}

        # plain lists for bisect, which is much quicker than numpy on one value at a time
        self.lists = {name: [float(value) for value in self.axes[name]] for name in AXES if name != "corner"}
        self.corners = [str(corner) for corner in data["corner"]]
        self.finger_width = float(data["finger_width"])
        self.bins = [(float(low), float(high)) for low, high in np.asarray(data["bins"], dtype=float)]
        self.ngspice_version = str(data["ngspice_version"])
        self.models_sha256 = str(data["models_sha256"])
        self.values = {name: np.asarray(data[name], dtype=float) for name in STORED}
        self.logarithms = {name: np.log(np.maximum(self.values[name], 1e-30)) for name in LOGARITHMIC}

    def check_length(self, length):
        """Refuse a length that a lookup could not read within one model bin."""
        _length_weights(self.lists["length"], self.bins, length, self.device)

    def _nodes(self, name, corner, temperature, length, vsb, vds_nodes):
        """A quantity at the VDS nodes given, against VGS, interpolated in temperature, L and VSB."""
        corner_index = self.corners.index(corner)
        axes = [_weights(self.lists["temperature"], temperature, "temperature", self.device),
                _length_weights(self.lists["length"], self.bins, length, self.device),
                _weights(self.lists["vsb"], vsb, "vsb", self.device)]
        block = (self.logarithms if name in LOGARITHMIC else self.values)[name][corner_index]
        block = block[np.ix_(*[[index for index, _ in weights] for weights in axes], vds_nodes,
                             range(block.shape[-1]))]
        for weights in axes:
            block = sum(block[position] * weight for position, (_, weight) in enumerate(weights))
        return block

    def _slice(self, corner, temperature, length, vsb, vds, names):
        """Stored quantities against VGS at one corner, temperature, L, VSB and VDS."""
        if corner not in self.corners:
            raise OutsideTable(f"{self.device}: corner {corner} is not one of {', '.join(self.corners)}")
        axis = self.lists["vds"]
        index, fraction, stencil, weights = _vds_stencil(axis, vds, self.device)
        lower, upper = index, index + 1
        low, high = float(axis[lower]), float(axis[upper])
        result = {}
        saturation_edge = None
        for name in names:
            nodes = self._nodes(name, corner, temperature, length, vsb, stencil)
            cubic = sum(nodes[position] * weight for position, weight in enumerate(weights))
            if name not in TRIODE:
                below, above = nodes[stencil.index(lower)], nodes[stencil.index(upper)]
                result[name] = below * (1 - fraction) + above * fraction
                continue
            if saturation_edge is None:
                saturation_edge = self._nodes("vdsat", corner, temperature, length, vsb, [upper])[0]
            below, above = np.exp(nodes[stencil.index(lower)]), np.exp(nodes[stencil.index(upper)])
            if name == "id":
                triode = (below / low * (1 - fraction) + above / high * fraction) * vds
            else:
                triode = below * (1 - fraction) + above * fraction
            result[name] = np.where(saturation_edge >= high, triode, np.exp(cubic))
        return result

    def _quantity_names(self, quantity):
        if quantity in RATIOS:
            return NEEDED[quantity]
        if quantity in STORED:
            return (quantity,)
        raise InputError(f"{self.device}: no quantity {quantity} (one of {', '.join(STORED + tuple(RATIOS))})")

    def curve(self, quantity, corner, temperature, length, vsb, vds):
        """A stored quantity or a ratio against the table's VGS axis, as two arrays (VGS, values)."""
        values = self._slice(corner, temperature, length, vsb, vds, self._quantity_names(quantity))
        curve = RATIOS[quantity](values) if quantity in RATIOS else values[quantity]
        return self.axes["vgs"].astype(float), curve

    def look_up(self, quantity, corner, temperature, length, vsb, vds, vgs=None, gm_id=None):
        """A stored quantity (id, gm, ...) or a ratio (GM_ID, ID_W, GM_GDS, FT) at one VGS or one gm/ID."""
        if (vgs is None) == (gm_id is None):
            raise InputError(f"{self.device}: give exactly one of vgs and gm_id")
        self._quantity_names(quantity)
        if gm_id is not None:
            vgs = self.vgs_for(gm_id, corner, temperature, length, vsb, vds)
        index, fraction = _bracket(self.lists["vgs"], vgs, "vgs", self.device)
        _, curve = self.curve(quantity, corner, temperature, length, vsb, vds)
        upper = min(index + 1, len(curve) - 1)
        if quantity in LOGARITHMIC or quantity == "ID_W":
            return float(np.exp(np.log(curve[index]) * (1 - fraction) + np.log(curve[upper]) * fraction))
        return float(curve[index] * (1 - fraction) + curve[upper] * fraction)

    def vgs_for(self, gm_id, corner, temperature, length, vsb, vds):
        """The highest VGS at which gm/ID takes a given value, where the curve falls through it towards strong
        inversion; leakage can raise gm/ID again far below threshold, so the curve is read from its top end."""
        vgs, ratio = self.curve("GM_ID", corner, temperature, length, vsb, vds)
        reached = np.nonzero(ratio >= gm_id)[0]
        if not len(reached) or (reached[-1] == len(ratio) - 1 and ratio[-1] != gm_id):
            raise OutsideTable(f"{self.device}: gm_id = {gm_id:g} is outside {ratio[-1]:.3g} to {ratio.max():.3g} /V")
        index = int(reached[-1])
        if index == len(ratio) - 1:
            return float(vgs[-1])
        fraction = (ratio[index] - gm_id) / (ratio[index] - ratio[index + 1])
        return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))


def load(path):
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [name for name in FIELDS if name not in data.files]
            if missing:
                raise InputError(f"{path}: not a gm/ID table (no {', '.join(missing)})")
            contents = {name: data[name] for name in FIELDS}
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise InputError(f"{path}: not a gm/ID table ({error})") from None
    shape = tuple(len(contents[name]) for name in AXES)
    for name in STORED:
        if contents[name].shape != shape:
            raise InputError(f"{path}: {name} has shape {contents[name].shape}, the axes give {shape}")
        if not np.all(np.isfinite(contents[name])):
            raise InputError(f"{path}: {name} holds values that are not finite")
    bins = contents["bins"]
    if bins.ndim != 2 or bins.shape[1] != 2 or not np.all(bins[:, 0] < bins[:, 1]):
        raise InputError(f"{path}: bins must be rows of a lower and a higher length")
    return Table(contents, path)


def load_device(device, folder="build/tables"):
    return load(Path(folder) / f"{device}.npz")
