import hashlib
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowlregsizer import InputError, kit, ngspice, read_mapping, replacing
from cowlregsizer.netlist import render

DEVICES = Path(__file__).with_name("devices.yaml")
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "vth", "vdsat")

# BSIM4 reports its intrinsic capacitances and the gate's overlap capacitances apart
STORED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "vth", "vdsat")
AXES = ("corner", "temperature", "length", "vsb", "vds", "vgs")

# drawn lengths lie on the manufacturing grid, so the last length of a model bin is one step under its edge
GRID = 0.005

# a DC sweep of a deck is allowed this long before the deck counts as hung
SECONDS_PER_STEP = 10


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    finger_width: float
    lengths: tuple
    vgs: tuple
    vds: tuple
    left_out: tuple = ()

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1


@dataclass(frozen=True)
class Plan:
    corners: tuple
    temperatures: tuple
    vsb: tuple
    vgs_step: float
    devices: dict

    def vgs_axis(self):
        start = min(device.vgs[0] for device in self.devices.values())
        stop = max(device.vgs[1] for device in self.devices.values())
        count = int(round((stop - start) / self.vgs_step)) + 1
        return np.round(start + self.vgs_step * np.arange(count), 6)


def load_plan(path=DEVICES):
    path = Path(path)
    data = read_mapping(path, ("vsb", "temperatures", "corners", "vgs_step", "devices"))

    devices = {}
    for name, entry in data["devices"].items():
        try:
            device = Device(name, entry["polarity"], float(entry["finger_width"]),
                            tuple(float(value) for value in entry["lengths"]),
                            tuple(float(value) for value in entry["vgs"]),
                            tuple(float(value) for value in entry["vds"]),
                            tuple((float(low), float(high)) for low, high in entry.get("left_out", ())))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path.name}: devices.{name}: bad or missing field {error}") from None
        if device.polarity not in ("n", "p"):
            raise InputError(f"{path.name}: devices.{name}.polarity: {device.polarity} is neither n nor p")
        if len(device.vgs) != 2 or device.vgs[0] >= device.vgs[1]:
            raise InputError(f"{path.name}: devices.{name}.vgs: needs a start below a stop")
        for axis in ("lengths", "vds"):
            values = getattr(device, axis)
            if list(values) != sorted(set(values)):
                raise InputError(f"{path.name}: devices.{name}.{axis}: must rise")
        devices[name] = device

    vds_counts = {len(device.vds) for device in devices.values()}
    if len(vds_counts) != 1:
        raise InputError(f"{path.name}: devices: every device needs the same number of vds values")
    return Plan(tuple(data["corners"]), tuple(float(value) for value in data["temperatures"]),
                tuple(float(value) for value in data["vsb"]), float(data["vgs_step"]), devices)


def library(name="sky130A"):
    path = kit.resolve(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return path


def section_lines(lib, corner):
    """The lines of one section of the library as a .lib statement reads them: its .param lines, and its .include
    lines with the library's folder in front. ngspice reads a .lib statement's whole file again at every reset,
    which doubled the time of a loop bench with three resets (10.3 s against 5.8 s at tt, same figures), so the
    decks that reset carry these lines in its place. Any other statement in the section is refused."""
    text = Path(lib).read_text()
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise InputError(f"{lib}: no section {corner}")
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            lines.append(line.strip())
        elif words[0].lower() == ".include" and len(words) == 2:
            path = Path(lib).parent / words[1].strip("'\"")
            if not path.is_file():
                raise InputError(f"{lib}: section {corner} includes {path}, which is missing")
            lines.append(f".include {path}")
        else:
            raise InputError(f"{lib}: section {corner}: a line that is neither .param nor .include: {line.strip()}")
    return lines


def model_files(lib, corners):
    """The library and every file that its sections for the corners include."""
    files = [lib]
    for corner in corners:
        for line in section_lines(lib, corner):
            if line.startswith(".include "):
                path = Path(line.split(None, 1)[1])
                if path not in files:
                    files.append(path)
    return files


def model_bins(files, device, width):
    """(lmin, lmax) in um of every model bin of a device type that holds a width in um, read from the kit."""
    for path in files:
        text = path.read_text()
        subcircuit = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text, re.S | re.M | re.I)
        if subcircuit:
            break
    else:
        raise InputError(f"{files[0]}: no subcircuit sky130_fd_pr__{device} in the library's model files")
    instance = re.search(r"^M\S*(?:\s+\S+){4}\s+(\S+)", subcircuit.group(0), re.M)
    if not instance:
        raise InputError(f"{path}: sky130_fd_pr__{device} has no MOS instance")
    model = instance.group(1)

    bins = []
    for card in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M | re.I):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", card.group(1), re.I))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise InputError(f"{path}: a bin of {model} lacks one of lmin, lmax, wmin and wmax")
        low, high, narrow, wide = (float(limits[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
        if narrow <= width < wide:
            bins.append((round(low, 6), round(high, 6)))
    if not bins:
        raise InputError(f"{path}: {model} has no bin for W = {width:g} um")
    bins.sort()
    for (_, high), (low, _) in zip(bins, bins[1:]):
        if abs(high - low) > 1e-6:
            raise InputError(f"{path}: the bins of {model} at W = {width:g} um leave a gap from {high:g} to {low:g} um")
    return bins


def plan_bins(plan):
    """The model bins of every device type of a plan, at its table width."""
    files = model_files(library(), plan.corners)
    return {name: model_bins(files, name, device.finger_width) for name, device in plan.devices.items()}


def check_lengths(device, bins):
    """Every model bin that the lengths reach holds its first and last drawable lengths, or is left out whole."""
    lengths = device.lengths
    start, stop = lengths[0], lengths[-1]
    for length in lengths:
        if not any(low - 1e-9 <= length < high - 1e-9 for low, high in bins):
            raise InputError(f"{device.name}: L = {length:g} um lies in no model bin")
    for low, high in bins:
        if high <= start + 1e-9 or low > stop + 1e-9:
            continue
        inside = [length for length in lengths if low - 1e-9 <= length < high - 1e-9]
        left_out = any(abs(low - left[0]) < 1e-9 and abs(high - left[1]) < 1e-9 for left in device.left_out)
        if left_out:
            if inside:
                raise InputError(f"{device.name}: the bin {low:g} to {high:g} um is left out but holds "
                                 f"L = {inside[0]:g} um")
            continue
        first, last = max(low, start), min(round(high - GRID, 6), stop)
        for needed in (first, last):
            if not any(abs(length - needed) < 1e-9 for length in inside):
                raise InputError(f"{device.name}: the model bin {low:g} to {high:g} um needs a node at "
                                 f"L = {needed:g} um")
    for left in device.left_out:
        if not any(abs(low - left[0]) < 1e-9 and abs(high - left[1]) < 1e-9 for low, high in bins):
            raise InputError(f"{device.name}: left_out {left[0]:g} to {left[1]:g} um is not a model bin")


def checksum(files):
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise InputError("ngspice: not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise InputError(f"ngspice -v: no version in {result.stdout.strip()[:80]!r}")
    return match.group(1)


def instances(plan):
    listed = []
    for device_index, device in enumerate(plan.devices.values()):
        for length_index, length in enumerate(device.lengths):
            listed.append({"name": f"d{device_index}l{length_index}", "device": device.name,
                           "drain": f"d{device_index}", "gate": "gn" if device.sign > 0 else "gp",
                           "bulk": "bn" if device.sign > 0 else "bp", "width": device.finger_width,
                           "length": length})
    return listed


def steps(plan):
    """Every temperature, VSB and VDS combination, in that order of nesting."""
    result = []
    vds_count = len(next(iter(plan.devices.values())).vds)
    for temperature_index, temperature in enumerate(plan.temperatures):
        for vsb_index, vsb in enumerate(plan.vsb):
            for vds_index in range(vds_count):
                drains = {f"vd{device_index}": device.sign * device.vds[vds_index]
                          for device_index, device in enumerate(plan.devices.values())}
                result.append({"temp": temperature, "drains": drains, "vbn": -vsb, "vbp": vsb,
                               "stem": f"t{temperature_index}b{vsb_index}d{vds_index}",
                               "index": (temperature_index, vsb_index, vds_index)})
    return result


def write_deck(plan, corner, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    ngspice.prepare(folder)
    vgs = plan.vgs_axis()
    render("tables.sp.j2", folder / "tables.sp", devices=list(plan.devices), corner=corner,
           library=library(), instances=instances(plan), quantities=QUANTITIES, steps=steps(plan),
           vgs_start=vgs[0], vgs_stop=vgs[-1], vgs_step=plan.vgs_step)
    return folder / "tables.sp"


def empty_arrays(plan):
    """Arrays of every device, shaped as AXES, to be filled corner by corner."""
    vgs = plan.vgs_axis()
    vds_count = len(next(iter(plan.devices.values())).vds)
    arrays = {}
    for device in plan.devices.values():
        keep = (vgs >= device.vgs[0] - 1e-9) & (vgs <= device.vgs[1] + 1e-9)
        shape = (len(plan.corners), len(plan.temperatures), len(device.lengths), len(plan.vsb), vds_count,
                 int(keep.sum()))
        arrays[device.name] = {"vgs": vgs[keep], "keep": keep,
                               "values": {name: np.empty(shape) for name in STORED}}
    return arrays


def collect(plan, folder, corner_index, arrays):
    """Fill one corner of the arrays from its deck's raw files, and delete the files once read."""
    folder = Path(folder)
    listed = instances(plan)
    vgs = plan.vgs_axis()
    for step in steps(plan):
        path = folder / f"{step['stem']}.raw"
        vectors = ngspice.read_raw(path)
        sweep = vectors.get("v-sweep")
        if sweep is None or sweep.shape != vgs.shape or not np.allclose(sweep, vgs, atol=1e-9):
            raise InputError(f"{path}: the sweep does not run over the table's {len(vgs)} VGS points")
        for instance in listed:
            device = plan.devices[instance["device"]]
            entry = arrays[device.name]
            where = (corner_index, step["index"][0], device.lengths.index(instance["length"]), step["index"][1],
                     step["index"][2])
            for quantity, name in zip(QUANTITIES, STORED):
                vector = f"@m.x{instance['name']}.msky130_fd_pr__{device.name}[{quantity}]"
                if vector not in vectors:
                    raise InputError(f"{path}: no vector {vector}")
                value = vectors[vector][entry["keep"]]
                if not np.all(np.isfinite(value)):
                    raise InputError(f"{path}: {vector} holds values that are not finite")

                # ngspice reports vth and vdsat of a PMOS device as magnitudes already
                if name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo"):
                    value = np.abs(value) / instance["width"]
                entry["values"][name][where] = value
        path.unlink()


def write_tables(plan, arrays, bins, folder, metadata):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device in plan.devices.values():
        entry = arrays[device.name]
        path = folder / f"{device.name}.npz"

        # uncompressed, because zlib took longer than the decks and the tables are rebuilt, never kept
        with replacing(path) as partial:
            np.savez(partial, axis_order=np.array(AXES), corner=np.array(plan.corners),
                     temperature=np.array(plan.temperatures), length=np.array(device.lengths),
                     vsb=np.array(plan.vsb), vds=np.array(device.vds), vgs=entry["vgs"], device=np.array(device.name),
                     finger_width=np.array(device.finger_width), bins=np.array(bins[device.name]), **metadata,
                     **{name: values for name, values in entry["values"].items()})
        written.append(path)
    return written


def build(build_folder, workers, plan=None, report=print):
    plan = plan or load_plan()
    build_folder = Path(build_folder)
    files = model_files(library(), plan.corners)
    bins = plan_bins(plan)
    for device in plan.devices.values():
        check_lengths(device, bins[device.name])
    metadata = {"ngspice_version": np.array(ngspice_version()), "models_sha256": np.array(checksum(files))}
    run_folder = build_folder / "tables" / "run"
    decks = [write_deck(plan, corner, run_folder / corner) for corner in plan.corners]
    step_count = len(steps(plan))
    arrays = empty_arrays(plan)

    def run_and_collect(corner_index):
        deck = decks[corner_index]
        started = time.monotonic()
        ngspice.run(deck, SECONDS_PER_STEP * step_count)
        collect(plan, deck.parent, corner_index, arrays)
        return time.monotonic() - started

    started = time.monotonic()
    times = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_and_collect, index): corner for index, corner in enumerate(plan.corners)}
        for future in as_completed(futures):
            corner = futures[future]
            times[corner] = future.result()
            report(f"tables: {corner} done in {times[corner]:.0f} s ({len(times)} of {len(decks)})")
    decks_total = time.monotonic() - started

    written = write_tables(plan, arrays, bins, build_folder / "tables", metadata)
    total = time.monotonic() - started
    device_points = {name: values["values"]["id"].size for name, values in arrays.items()}
    return {"times": times, "decks_total": decks_total, "total": total, "workers": workers,
            "points": sum(device_points.values()), "device_points": device_points, "files": written,
            "steps": step_count, "instances": len(instances(plan)), "bins": bins}
