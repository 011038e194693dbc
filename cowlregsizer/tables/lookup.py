import zipfile
from pathlib import Path

import numpy as np

from cowlregsizer import InputError
from cowlregsizer.tables.sweep import AXES, STORED

# currents and conductances vary exponentially in weak inversion, so they are interpolated as logarithms
LOGARITHMIC = ("id", "gm", "gds", "gmb")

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
FIELDS = ("axis_order", "corner", "temperature", "length", "vsb", "vds", "vgs", "device", "finger_width",
          "ngspice_version", "models_sha256") + STORED


def _bracket(axis, value, name, device):
    """Index below a value and the fraction towards the next one, refusing any value outside the axis."""
    low, high = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(high - low))
    if not low - tolerance <= value <= high + tolerance:
        raise InputError(f"{device}: {name} = {value:g} is outside {low:g} to {high:g}")
    if len(axis) == 1:
        return 0, 0.0
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(fraction, 0.0, 1.0))


def _weights(axis, value, name, device):
    """Indices and weights that interpolate an axis at a value: a cubic on four points where the axis has them."""
    index, fraction = _bracket(axis, value, name, device)
    if len(axis) == 1:
        return [(0, 1.0)]
    if name not in CUBIC or len(axis) < 4 or fraction in (0.0, 1.0):
        return [(index, 1 - fraction), (min(index + 1, len(axis) - 1), fraction)]
    first = int(np.clip(index - 1, 0, len(axis) - 4))
    points = [float(point) for point in axis[first:first + 4]]
    weights = []
    for own, point in enumerate(points):
        weight = 1.0
        for other, other_point in enumerate(points):
            if other != own:
                weight *= (value - other_point) / (point - other_point)
        weights.append((first + own, weight))
    return weights


class Table:
    """One device's gm/ID table: every stored quantity per um of width, over AXES."""

    def __init__(self, data, path):
        self.path = Path(path)
        self.device = str(data["device"])
        self.axes = {name: data[name] for name in AXES}
        self.corners = [str(corner) for corner in data["corner"]]
        self.finger_width = float(data["finger_width"])
        self.ngspice_version = str(data["ngspice_version"])
        self.models_sha256 = str(data["models_sha256"])
        self.values = {name: np.asarray(data[name], dtype=float) for name in STORED}
        self.logarithms = {name: np.log(np.maximum(self.values[name], 1e-30)) for name in LOGARITHMIC}

    def _slice(self, corner, temperature, length, vsb, vds, names=STORED):
        """Stored quantities against VGS, interpolated at one corner, temperature, L, VSB and VDS."""
        if corner not in self.corners:
            raise InputError(f"{self.device}: corner {corner} is not one of {', '.join(self.corners)}")
        corner_index = self.corners.index(corner)
        weights = [_weights(self.axes[name], value, name, self.device)
                   for name, value in (("temperature", temperature), ("length", length), ("vsb", vsb),
                                       ("vds", vds))]
        result = {}
        for name in names:
            logarithmic = name in LOGARITHMIC
            block = (self.logarithms if logarithmic else self.values)[name][corner_index]
            for axis_weights in weights:
                block = sum(block[index] * weight for index, weight in axis_weights)
            result[name] = np.exp(block) if logarithmic else block
        return result

    def look_up(self, quantity, corner, temperature, length, vsb, vds, vgs=None, gm_id=None):
        """A stored quantity (id, gm, ...) or a ratio (GM_ID, ID_W, GM_GDS, FT) at one VGS or one gm/ID."""
        if (vgs is None) == (gm_id is None):
            raise InputError(f"{self.device}: give exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_for(gm_id, corner, temperature, length, vsb, vds)
        if quantity in RATIOS:
            names = NEEDED[quantity]
        elif quantity in STORED:
            names = (quantity,)
        else:
            raise InputError(f"{self.device}: no quantity {quantity} (one of {', '.join(STORED + tuple(RATIOS))})")
        values = self._slice(corner, temperature, length, vsb, vds, names)
        curve = RATIOS[quantity](values) if quantity in RATIOS else values[quantity]
        index, fraction = _bracket(self.axes["vgs"], vgs, "vgs", self.device)
        upper = min(index + 1, len(curve) - 1)
        if quantity in LOGARITHMIC or quantity == "ID_W":
            return float(np.exp(np.log(curve[index]) * (1 - fraction) + np.log(curve[upper]) * fraction))
        return float(curve[index] * (1 - fraction) + curve[upper] * fraction)

    def vgs_for(self, gm_id, corner, temperature, length, vsb, vds):
        """VGS at which gm/ID takes a given value, on the falling side of the gm/ID curve."""
        values = self._slice(corner, temperature, length, vsb, vds, ("gm", "id"))
        ratio = values["gm"] / values["id"]
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        vgs = self.axes["vgs"][peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise InputError(f"{self.device}: gm_id = {gm_id:g} is outside {falling[-1]:.3g} to {falling[0]:.3g} /V")
        # np.interp needs a rising abscissa, so the falling curve is read backwards
        return float(np.interp(gm_id, falling[::-1], vgs[::-1]))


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
    return Table(contents, path)


def load_device(device, folder="build/tables"):
    return load(Path(folder) / f"{device}.npz")
