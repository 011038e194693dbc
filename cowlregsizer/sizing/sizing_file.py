import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from cowlregsizer import InputError, read_file, write_text
from cowlregsizer.sizing import detector, prereg_core, prereg_ea, start
from cowlregsizer.sizing.divider import resistor_sizes
from cowlregsizer.sizing.loop import compensated, small_signal
from cowlregsizer.sizing.operating_point import mim_capacitance, operating_point, reference, trim_code
from cowlregsizer.sizing.specification import CHECKS, DEVICE_NAMES, portable, where, worst


def predictions(block, corner, vins):
    """Every predicted figure of one corner, at each VIN given."""
    spec = block.spec
    cc = mim_capacitance(block.cc_side, block.cc_side, corner.cap)
    core = reference(block, corner)
    sloped = reference(block, corner, with_slope=True)
    code = trim_code(block, corner)
    figures = {"corner": corner.name, "process": corner.process, "temperature": corner.temperature,
               "res": corner.res, "cap": corner.cap, "sheet": core["sheet"], "ib": core["ib"],
               "ib_with_slope": sloped["ib"], "vref": core["vref"], "cc": cc,
               "vout_raw": core["vref"] * block.divider.gain(block.divider.middle), "trim_code": code,
               "vout_sigma": block.mismatch.get(corner.name),
               "vout": core["vref"] * block.divider.gain(code), "detector": detector.predict_detector(block, corner),
               "by_vin": []}
    hertz = 1 / (2 * math.pi)
    for vin in vins:
        small = small_signal(block, corner, vin, spec.loads[0], spec.capacitances[0])
        split = compensated(small, cc)
        margins = []
        for load in spec.loads:
            for capacitance in spec.capacitances:
                point = small_signal(block, corner, vin, load, capacitance)
                result = compensated(point, cc)
                margins.append({"load": load, "capacitance": capacitance, "phase_margin": result["phase_margin"],
                                "crossover_hz": result["crossover"],
                                "output_pole_hz": point["poles"]["output"] * hertz,
                                "gain_margin_low": result["gain_margin_low"],
                                "gain_margin_low_hz": result["gain_margin_low_hz"], "beta1": point["beta1"],
                                **point["dc"]})
        figures["by_vin"].append({
            "vin": vin, "ea_gain": small["ea_gain"], "buffer_gain": small["buffer_gain"],
            "follower_gain": small["follower_gain"], "beta1": small["beta1"], "gm1": small["gm1"], "gm7": small["gm7"],
            "poles_hz": {name: value * hertz for name, value in dict(small["poles"], **split["poles"]).items()},
            "zero_hz": split["zero"] * hertz, "eaout": small["point"]["vgs_m7"], "c_ea": small["c_ea"],
            "c_hold": small["c_hold"], "margins": margins,
            "iq": {f"{load:g}": operating_point(block, corner, vin, load)["iq"] for load in spec.loads},
            "iq_with_slope": {f"{load:g}": operating_point(block, corner, vin, load, True)["iq"]
                              for load in spec.loads},
            "gate": {f"{load:g}": operating_point(block, corner, vin, load)["gate"] for load in spec.loads},
            "start": start.predict_start(block, corner, vin),
        })
    return figures


def write(block, checks, path):
    spec = block.spec
    devices = {name: asdict(block.device(name)) for name in DEVICE_NAMES}
    core = block.core
    data = {
        "block": "prereg",
        "spec": portable(spec.path),
        "limits": portable(spec.limits),
        "vout": spec.vout,
        "trim_temperature": spec.trim_temperature,
        "loads": list(spec.loads),
        "vins": list(spec.vins),
        "capacitances": list(spec.capacitances),
        "line_load": spec.line_load,
        "devices": devices,
        "resistors": resistor_sizes(block),
        "capacitors": {"CC": {"width": block.cc_side, "length": block.cc_side,
                              "farads": mim_capacitance(block.cc_side, block.cc_side, "nom")}},
        "trim": {"bits": block.divider.bits, "middle": block.divider.middle, "lsb_ohms": block.divider.lsb,
                 "r0_ohms": block.divider.r0, "r1_fixed_ohms": block.divider.r1_fixed,
                 "mismatch_3sigma": 3 * max(block.mismatch.values())},
        "core": {"supply": core.supply, "vin": list(core.vin), "k1": core.k1, "k2": core.k2,
                 "devices": {name: asdict(device) for name, device in core.devices.items()},
                 "resistors": core.resistors, "capacitors": core.capacitors, "reference": core.reference,
                 "d0": asdict(core.d0), "r2_length": core.r2_length},
        "ea": {"tail_current": block.ea.tail_current, "common_mode": block.ea.common_mode,
               "supply": block.ea.supply,
               "devices": {name: asdict(device) for name, device in block.ea.devices.items()}},
        "start": {"replica_ratio": block.replica_ratio, **block.choices.start},
        "detector": block.choices.detector,
        "checks": {name: worst(rows, CHECKS[name][0], CHECKS[name][1]) for name, rows in checks.items()},
        "summary": summary(block, checks),
        "corners": [predictions(block, corner, spec.vins) for corner in spec.corners],
        "grid": [predictions(block, corner, (corner.vin,)) for corner in spec.grid],
    }
    return write_text(path, json.dumps(data, indent=1) + "\n")


@dataclass
class Sizing:
    """What the netlist and layout steps read back from sizing.json."""
    path: Path
    core: object
    ea: object
    devices: dict
    resistors: dict
    capacitors: dict
    trim_bits: int
    data: dict


def read_sizing(path):
    path = Path(path)
    try:
        data = json.loads(read_file(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    try:
        core_data = data["core"]
        core_devices = {name: prereg_core.Device(**entry) for name, entry in core_data["devices"].items()}
        core = prereg_core.Core(core_data["supply"], tuple(core_data["vin"]), core_data["k1"], core_data["k2"],
                                core_devices, core_data["resistors"], core_data["reference"],
                                core_data["capacitors"], prereg_core.Device(**core_data["d0"]),
                                core_data["r2_length"])
        ea_data = data["ea"]
        ea = prereg_ea.Sizes(ea_data["tail_current"], ea_data["common_mode"], ea_data["supply"],
                             {name: prereg_ea.Device(**entry) for name, entry in ea_data["devices"].items()})
        devices = {name: prereg_core.Device(**entry) for name, entry in data["devices"].items()}
        resistors = {name: {"width": entry["width"], "length": entry["length"]}
                     for name, entry in data["resistors"].items()}
        return Sizing(path, core, ea, devices, resistors, data["capacitors"], int(data["trim"]["bits"]), data)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise InputError(f"{path}: bad or missing field {error}") from None


def summary(block, checks):
    """A line for each choice and each check, with its worst case."""
    devices = {name: block.device(name) for name in ("MN", "M6", "M7")}
    divider = block.divider
    lines = [f"prereg: MN {devices['MN'].count} x W{devices['MN'].width:g}/L{devices['MN'].length:g}, "
             f"M6 {devices['M6'].count} x M5, M7 {devices['M7'].count} x W{devices['M7'].width:g}/"
             f"L{devices['M7'].length:g}, Cc {block.cc_side:g} um a side",
             f"prereg: R0 {divider.r0 / 1e3:.1f} kOhm, R1 {divider.r1(divider.middle) / 1e3:.1f} kOhm at the middle "
             f"code, trim {divider.bits} bits of {divider.lsb / 1e3:.3f} kOhm",
             f"prereg: untrimmed VOUT from mismatch, 3 sigma {3 * max(block.mismatch.values()) * 1000:.1f} mV at "
             f"worst (the stretch row vout_spread: at most {block.spec.spread * 1000:g} mV)"]
    for name, rows in checks.items():
        key, lowest, target, scale, unit, label = CHECKS[name]
        row = worst(rows, key, lowest)
        lines.append(f"prereg: {name} check, worst at {where(row)}: {label} {row[key] * scale:.4g} {unit}, target "
                     f"{block.spec.targets[target] * scale:.4g} {unit}")
    return lines
