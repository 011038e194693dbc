import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowlregsizer import InputError, ngspice, read_file, write_text
from cowlregsizer.netlist import render
from cowlregsizer.tables import lookup, sweep

AIM = {"id": 0.03, "gm": 0.03, "gds": 0.10}
CORNERS = (("tt", 27.0), ("ss", -40.0), ("ff", 85.0))
GM_ID = {"moderate": 12.0, "weak": 22.0, "strong": 5.0}
WEAK_SHARE = 0.95
WEAK_FLOOR = 1e-9
BASE_VSB = 0.3
DECK_SECONDS = 600

# the pass device at light load, 85 C and the highest source voltage (first design review, DR2)
NAMED = [("nfet_03v3_nvt", "ff", 85.0, "dr2", 0.5, 1.0, 1.26, -0.10)]


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    temperature: float
    kind: str
    length: float
    vds: float
    vsb: float
    bias: object

    @property
    def key(self):
        return (f"{self.device} {self.corner} {self.temperature:g} {self.kind} L{self.length:g} "
                f"VDS{self.vds:g} VSB{self.vsb:g}")


def _middle(low, high):
    """The midpoint of two lengths, on the manufacturing grid."""
    return round(round((low + high) / 2 / sweep.GRID) * sweep.GRID, 6)


def _nearest(values, target):
    return min(values, key=lambda value: abs(math.log(value / target)))


def _bins_of(lengths, bins):
    return [[length for length in lengths if low - 1e-9 <= length < high - 1e-9] for low, high in bins]


def length_midpoints(device, bins):
    """The middle of every L interval that lies inside one model bin."""
    middles = []
    for nodes in _bins_of(device.lengths, bins):
        for low, high in zip(nodes, nodes[1:]):
            middle = _middle(low, high)
            if low < middle < high:
                middles.append(middle)
    return middles


def edge_lengths(device, bins):
    """Lengths 10 nm to each side of every model bin edge inside the table, or the edge's own node where the
    bin above holds that one node alone."""
    start, stop = device.lengths[0], device.lengths[-1]
    lengths = []
    for (_, edge), below, above in zip(bins, _bins_of(device.lengths, bins), _bins_of(device.lengths, bins)[1:]):
        if not start < edge <= stop:
            continue
        if below:
            lengths.append(round(edge - 2 * sweep.GRID, 6))
        if len(above) > 1:
            lengths.append(round(edge + 2 * sweep.GRID, 6))
        elif above:
            lengths.append(above[0])
    return lengths


def points(plan, bins):
    """Every point of the comparison, with its VGS still to be read from the tables where it is a bias name."""
    listed = []
    for device in plan.devices.values():
        device_bins = bins[device.name]
        middles = length_midpoints(device, device_bins)
        vds_nodes = device.vds
        vds_middles = [round((low + high) / 2, 6) for low, high in zip(vds_nodes, vds_nodes[1:])]
        base_length = _nearest(device.lengths, math.sqrt(device.lengths[0] * device.lengths[-1]))
        base_vds = min(vds_nodes, key=lambda value: abs(value - vds_nodes[-1] / 2))
        off_length = _nearest(middles, base_length)
        short_length = middles[0]
        for corner, temperature in CORNERS:
            def point(kind, length, vds, vsb, bias):
                return Point(device.name, corner, temperature, kind, length, vds, vsb, bias)

            listed += [point("length", length, base_vds, BASE_VSB, "moderate") for length in middles]
            listed += [point("vds", base_length, vds, BASE_VSB, "moderate") for vds in vds_middles]
            listed += [point("edge", length, base_vds, BASE_VSB, "moderate")
                       for length in edge_lengths(device, device_bins)]
            listed += [point("weak", off_length, vds_middles[3], 0.45, "weak"),
                       point("weak", short_length, vds_middles[len(vds_middles) // 2], 0.15, "weak"),
                       point("triode", off_length, vds_middles[0], 0.45, "strong"),
                       point("triode", short_length, vds_middles[1], 0.15, "strong")]
    for device, corner, temperature, kind, length, vds, vsb, vgs in NAMED:
        listed.append(Point(device, corner, temperature, kind, length, vds, vsb, vgs))
    return listed


def bias_vgs(table, point):
    """The point's VGS: at the gm/ID of its bias name on the falling side of the table's curve, moved to the
    middle of its VGS interval, so that VGS too lies off the grid.

    Some curves never reach 22 /V (thick-oxide devices at 85 C, for one), so a weak-inversion point there sits
    where gm/ID has fallen to 95 % of its peak. The peak is taken where the device carries at least 1 nA/um,
    because leakage alone raises gm/ID at the foot of some curves."""
    if not isinstance(point.bias, str):
        return float(point.bias)
    args = (point.corner, point.temperature, point.length, point.vsb, point.vds)
    vgs, ratio = table.curve("GM_ID", *args)
    target = GM_ID[point.bias]
    if point.bias == "weak":
        _, current = table.curve("ID_W", *args)
        target = min(target, WEAK_SHARE * float(ratio[current >= WEAK_FLOOR].max()))
    value = table.vgs_for(target, *args)
    step = float(vgs[1] - vgs[0])
    index = int(np.clip(np.floor((value - vgs[0]) / step), 0, len(vgs) - 2))
    return float(vgs[0] + (index + 0.5) * step)


def write_deck(rows, corner, temperature, folder):
    sign = {"n": 1, "p": -1}
    entries = []
    for point, table, vgs in rows:
        polarity = sign["p" if point.device.startswith("pfet") else "n"]
        entries.append({"device": point.device, "width": table.finger_width, "length": point.length,
                        "gate": polarity * vgs, "drain": polarity * point.vds, "bulk": -polarity * point.vsb})
    ngspice.prepare(folder)
    return render("points.sp.j2", Path(folder) / "points.sp", points=entries, corner=corner,
                  temperature=temperature, library=sweep.library(), quantities=("id", "gm", "gds", "vdsat"))


def read_points(path, rows):
    """ngspice's id, gm, gds and vdsat of every instance of a points deck, in A, S and V."""
    vectors = ngspice.read_raw(path)
    found = []
    for index, (point, _, _) in enumerate(rows):
        values = {}
        for quantity in ("id", "gm", "gds", "vdsat"):
            name = f"@m.x{index}.msky130_fd_pr__{point.device}[{quantity}]"
            if name not in vectors or vectors[name].shape != (1,) or not np.isfinite(vectors[name][0]):
                raise InputError(f"{path}: no single finite value for {name}")
            values[quantity] = abs(float(vectors[name][0]))
        found.append(values)
    return found


def measure(listed, tables, folder, workers):
    """Each point looked up in its table beside ngspice's own operating point, one deck a corner."""
    folder = Path(folder)
    groups = {}
    for point in listed:
        table = tables[point.device]
        groups.setdefault((point.corner, point.temperature), []).append((point, table, bias_vgs(table, point)))

    def run(key):
        corner, temperature = key
        deck = write_deck(groups[key], corner, temperature, folder / f"{corner}_{temperature:g}")
        ngspice.run(deck, DECK_SECONDS)
        return read_points(deck.parent / "points.raw", groups[key])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = dict(zip(groups, pool.map(run, groups)))

    results = []
    for key, rows in groups.items():
        for (point, table, vgs), simulated in zip(rows, outputs[key]):
            looked_up = {quantity: table.look_up(quantity, point.corner, point.temperature, point.length, point.vsb,
                                                 point.vds, vgs=vgs) * table.finger_width
                         for quantity in AIM}
            results.append({"point": point, "vgs": vgs, "table": looked_up, "ngspice": simulated,
                            "error": {quantity: looked_up[quantity] / simulated[quantity] - 1 for quantity in AIM}})
    return results


def misses(results, aim=AIM):
    """(point key, quantity, error) of every figure further from ngspice than the aim."""
    return [(result["point"].key, quantity, result["error"][quantity]) for result in results
            for quantity, limit in aim.items() if abs(result["error"][quantity]) > limit]


def worst(results, quantity):
    """The result furthest from ngspice in one quantity, in either direction."""
    if not results:
        raise InputError("tables accuracy: no results to judge")
    return max(results, key=lambda result: abs(result["error"][quantity]))


def statistics(results, quantity):
    errors = np.abs([result["error"][quantity] for result in results])
    if errors.size == 0:
        raise InputError("tables accuracy: no results to judge")
    return {"median": float(np.median(errors)), "p95": float(np.percentile(errors, 95)),
            "worst": worst(results, quantity)}


def read_listed(path):
    """The listed misses as a set of (point key, quantity); each line ends in the error it was listed with."""
    path = Path(path)
    lines = read_file(path).splitlines()
    listed = set()
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 9 or fields[7] not in AIM or not fields[8].endswith("%"):
            raise InputError(f"{path}:{number}: expected a point key, a quantity and an error in %")
        try:
            float(fields[8][:-1])
        except ValueError:
            raise InputError(f"{path}:{number}: {fields[8]} is not an error in %") from None
        listed.add((" ".join(fields[:7]), fields[7]))
    return listed


def write_listed(found, path, command):
    lines = [f"# written by `{command}`: every point and quantity that misses the aim, with its error"]
    lines += [f"{key} {quantity} {error * 100:+.2f}%" for key, quantity, error in found]
    return write_text(path, "\n".join(lines) + "\n")


def markdown(results, command):
    by_kind = {}
    for result in results:
        by_kind.setdefault(result["point"].kind, []).append(result)
    lines = [
        "# gm/ID tables: lookups beside ngspice",
        "",
        f"Written by `{command}`. Each point is looked up in its table and compared with ngspice's own operating "
        "point of the same device, width and library. The aim is "
        + ", ".join(f"{limit:.0%} in {quantity}" for quantity, limit in AIM.items()) + ".",
        "",
        "| Points | Count | id median / 95th / worst (%) | gm median / 95th / worst (%) | "
        "gds median / 95th / worst (%) |",
        "|---|---|---|---|---|",
    ]
    for kind, group in [("all", results)] + sorted(by_kind.items()):
        cells = []
        for quantity in AIM:
            figures = statistics(group, quantity)
            cells.append(f"{figures['median'] * 100:.2f} / {figures['p95'] * 100:.2f} / "
                         f"{figures['worst']['error'][quantity] * 100:+.1f}")
        lines.append(f"| {kind} | {len(group)} | " + " | ".join(cells) + " |")
    lines += ["", "| Quantity | Worst point | VGS (V) | Error (%) |", "|---|---|---|---|"]
    for quantity in AIM:
        result = worst(results, quantity)
        lines.append(f"| {quantity} | {result['point'].key} | {result['vgs']:.4f} | "
                     f"{result['error'][quantity] * 100:+.2f} |")
    weak = [result for result in results if result["point"].kind == "weak"]
    if weak:
        lines += ["", "| Weak-inversion point | VGS (V) | gm/ID, ngspice (1/V) |", "|---|---|---|"]
        lines += [f"| {result['point'].key} | {result['vgs']:.4f} | "
                  f"{result['ngspice']['gm'] / result['ngspice']['id']:.1f} |" for result in weak]
    found = misses(results)
    lines += ["", f"{len(found)} of {len(results) * len(AIM)} figures miss the aim.", ""]
    return "\n".join(lines)


def run(build, workers, plan=None):
    plan = plan or sweep.load_plan()
    build = Path(build)
    tables = {name: lookup.load_device(name, build / "tables") for name in plan.devices}
    listed = points(plan, sweep.plan_bins(plan))
    return measure(listed, tables, build / "tables" / "accuracy", workers)
