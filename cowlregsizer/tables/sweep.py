import hashlib
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cowlregsizer import InputError, kit, ngspice, read_mapping
from cowlregsizer.netlist import render

DEVICES = Path(__file__).with_name("devices.yaml")
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
STORED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
AXES = ("corner", "temperature", "length", "vsb", "vds", "vgs")

# a sweep point of a deck is allowed this long before the deck counts as hung
SECONDS_PER_STEP = 30


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    finger_width: float
    lengths: tuple
    vgs: tuple
    vds: tuple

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
                            tuple(float(value) for value in entry["vds"]))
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


def model_files(lib, corners):
    """The library and every file that its sections for the corners include."""
    text = lib.read_text()
    files = [lib]
    for corner in corners:
        section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl", text, re.S | re.M)
        if not section:
            raise InputError(f"{lib}: no section {corner}")
        for name in re.findall(r"^\.include\s+(\S+)", section.group(1), re.M):
            path = lib.parent / name
            if path not in files:
                files.append(path)
    return files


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
            listed.append({"name": f"d{device_index}l{length_index}", "device": device.name, "sign": device.sign,
                           "width": device.finger_width, "length": length})
    return listed


def steps(plan, listed):
    """Every temperature, VSB and VDS combination, in that order of nesting."""
    result = []
    vds_count = len(next(iter(plan.devices.values())).vds)
    for temperature_index, temperature in enumerate(plan.temperatures):
        for vsb_index, vsb in enumerate(plan.vsb):
            for vds_index in range(vds_count):
                drains, bulks = {}, {}
                for instance in listed:
                    device = plan.devices[instance["device"]]
                    drains[instance["name"]] = device.sign * device.vds[vds_index]
                    bulks[instance["name"]] = -device.sign * vsb
                result.append({"temp": temperature, "drains": drains, "bulks": bulks,
                               "stem": f"t{temperature_index}b{vsb_index}d{vds_index}",
                               "index": (temperature_index, vsb_index, vds_index)})
    return result


def write_deck(plan, corner, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    ngspice.prepare(folder)
    listed = instances(plan)
    vgs = plan.vgs_axis()
    render("tables.sp.j2", folder / "tables.sp", devices=list(plan.devices), corner=corner,
           library=library(), instances=listed, quantities=QUANTITIES, steps=steps(plan, listed),
           vgs_start=vgs[0], vgs_stop=vgs[-1], vgs_step=plan.vgs_step)
    return folder / "tables.sp"


def run_deck(deck, step_count):
    started = time.monotonic()
    ngspice.run(deck, SECONDS_PER_STEP * step_count)
    return time.monotonic() - started


def read_step(path, count):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    if data.shape != (count, len(QUANTITIES) + 1) or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: expected {count} rows of {len(QUANTITIES) + 1} numbers, got {data.shape}")
    return data


def collect(plan, corner_folders):
    """Arrays of every device, shaped as AXES, from the decks' output files."""
    listed = instances(plan)
    vgs = plan.vgs_axis()
    vds_count = len(next(iter(plan.devices.values())).vds)
    arrays = {}
    for device in plan.devices.values():
        keep = (vgs >= device.vgs[0] - 1e-9) & (vgs <= device.vgs[1] + 1e-9)
        shape = (len(plan.corners), len(plan.temperatures), len(device.lengths), len(plan.vsb), vds_count,
                 int(keep.sum()))
        arrays[device.name] = {"vgs": vgs[keep], "keep": keep,
                               "values": {name: np.empty(shape) for name in STORED}}
    step_list = steps(plan, listed)
    for corner_index, folder in enumerate(corner_folders):
        for step in step_list:
            for instance in listed:
                device = plan.devices[instance["device"]]
                entry = arrays[device.name]
                data = read_step(Path(folder) / f"{step['stem']}_{instance['name']}.txt", len(vgs))
                length_index = device.lengths.index(instance["length"])
                where = (corner_index, step["index"][0], length_index, step["index"][1], step["index"][2])
                for column, name in enumerate(STORED, start=1):
                    value = data[entry["keep"], column]
                    if name in ("id", "gm", "gds", "gmb", "cgs", "cgd", "cdd", "cgg"):
                        value = np.abs(value)
                    if name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd"):
                        value = value / instance["width"]
                    elif name == "vth":
                        value = device.sign * value
                    entry["values"][name][where] = value
    return arrays


def write_tables(plan, arrays, folder, metadata):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device in plan.devices.values():
        entry = arrays[device.name]
        path = folder / f"{device.name}.npz"
        np.savez_compressed(
            path, axis_order=np.array(AXES), corner=np.array(plan.corners),
            temperature=np.array(plan.temperatures), length=np.array(device.lengths), vsb=np.array(plan.vsb),
            vds=np.array(device.vds), vgs=entry["vgs"], device=np.array(device.name),
            finger_width=np.array(device.finger_width), **metadata,
            **{name: values for name, values in entry["values"].items()})
        written.append(path)
    return written


def build(build_folder, workers, plan=None, report=print):
    plan = plan or load_plan()
    build_folder = Path(build_folder)
    lib = library()
    files = model_files(lib, plan.corners)
    metadata = {"ngspice_version": np.array(ngspice_version()), "models_sha256": np.array(checksum(files))}
    run_folder = build_folder / "tables" / "run"
    decks = [write_deck(plan, corner, run_folder / corner) for corner in plan.corners]
    step_count = len(steps(plan, instances(plan)))

    started = time.monotonic()
    times = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, deck, step_count): corner for corner, deck in zip(plan.corners, decks)}
        for future in as_completed(futures):
            corner = futures[future]
            times[corner] = future.result()
            report(f"tables: {corner} done in {times[corner]:.0f} s ({len(times)} of {len(decks)})")
    decks_total = time.monotonic() - started

    arrays = collect(plan, [deck.parent for deck in decks])
    written = write_tables(plan, arrays, build_folder / "tables", metadata)
    total = time.monotonic() - started
    points = sum(values["values"]["id"].size for values in arrays.values())
    return {"times": times, "decks_total": decks_total, "total": total, "workers": workers, "points": points, "files": written,
            "steps": step_count, "instances": len(instances(plan))}
