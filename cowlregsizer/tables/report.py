import platform
import re
from pathlib import Path

from cowlregsizer import InputError, read_file

# lines of a build report that read_previous takes its figures from
PATTERNS = {
    "command": r"^Written by `([^`]+)`",
    "cpus": r"^Written by `[^`]+` on (\d+) cores",
    "instances": r"one ngspice deck of (\d+) instances",
    "steps": r"run through (\d+) DC sweeps",
    "decks_total": r"^\| all decks, wall clock \| (\d+) \|",
    "total": r"^\| whole run, with reading the results and writing the tables \| (\d+) \|",
    "points": r"^\| all \|[ |]*([\d,]+) \|",
}


def read_previous(path):
    """The figures of an earlier build report, for a table of before and after."""
    path = Path(path)
    text = read_file(path)
    found = {}
    for name, pattern in PATTERNS.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise InputError(f"{path}: not a tables build report (no {name})")
        found[name] = match.group(1) if name == "command" else int(match.group(1).replace(",", ""))
    return found


def _list(values):
    return ", ".join(f"{value:g}" for value in values)


def markdown(result, command, previous=None):
    plan = result["plan"]
    vds_count = len(next(iter(plan.devices.values())).vds)
    lines = [
        "# gm/ID tables: build report",
        "",
        f"Written by `{command}` on {result['cpus']} cores ({platform.machine()}), "
        f"ngspice {result['ngspice_version']}.",
        "",
        f"Each corner is one ngspice deck of {result['instances']} instances, one for each device type and "
        f"length, run through {result['steps']} DC sweeps of VGS ({len(plan.temperatures)} temperatures, "
        f"{len(plan.vsb)} VSB and {vds_count} VDS values). The decks ran on {result['workers']} workers, "
        "one ngspice thread each.",
        "",
        "## Grid",
        "",
        f"Every device type is swept at {_list(plan.temperatures)} C and VSB of {_list(plan.vsb)} V, with VGS in "
        f"{plan.vgs_step * 1000:g} mV steps. The model bins are those of the kit's model files at the table's "
        "finger width. A lookup interpolates L only among the nodes of one bin.",
        "",
        "| Device | W (um) | L nodes (um) | Model bins (um) | VDS nodes (V) | VGS (V) | Points |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, device in plan.devices.items():
        bins = []
        for low, high in result["bins"][name]:
            if high <= device.lengths[0] or low > device.lengths[-1]:
                continue
            left_out = any(abs(low - left[0]) < 1e-9 for left in device.left_out)
            bins.append(f"{low:g} to {high:g}" + (" (left out)" if left_out else ""))
        lines.append(f"| {name} | {device.finger_width:g} | {_list(device.lengths)} | {'; '.join(bins)} | "
                     f"{_list(device.vds)} | {device.vgs[0]:g} to {device.vgs[1]:g} | "
                     f"{result['device_points'][name]:,} |")
    lines += [
        f"| all | | | | | | {result['points']:,} |",
        "",
        "## Run time",
        "",
        "| Deck | Time (s) |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {seconds:.0f} |" for corner, seconds in result["times"].items()]
    lines += [
        f"| all decks, wall clock | {result['decks_total']:.0f} |",
        f"| whole run, with reading the results and writing the tables | {result['total']:.0f} |",
        "",
    ]
    if previous:
        lines += [
            "| Build | Cores | Instances a deck | Sweeps a deck | Points | All decks (s) | Whole run (s) |",
            "|---|---|---|---|---|---|---|",
            f"| previous grid (`{previous['command']}`) | {previous['cpus']} | {previous['instances']} | "
            f"{previous['steps']} | {previous['points']:,} | {previous['decks_total']} | {previous['total']} |",
            f"| this grid | {result['cpus']} | {result['instances']} | {result['steps']} | {result['points']:,} | "
            f"{result['decks_total']:.0f} | {result['total']:.0f} |",
            "",
        ]
    return "\n".join(lines)
