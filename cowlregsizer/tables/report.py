import platform


def markdown(result, command):
    lines = [
        "# gm/ID tables: build report",
        "",
        f"Written by `{command}` on {result['cpus']} cores ({platform.machine()}), "
        f"ngspice {result['ngspice_version']}.",
        "",
        f"Each corner is one ngspice deck of {result['instances']} instances, one for each device type and "
        f"length, run through {result['steps']} DC sweeps of VGS (three temperatures, six VSB and six VDS values). "
        f"The decks ran on {result['workers']} workers, one ngspice thread each.",
        "",
        "| Deck | Time (s) |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {seconds:.0f} |" for corner, seconds in result["times"].items()]
    lines += [
        f"| all decks, wall clock | {result['decks_total']:.0f} |",
        f"| whole run, with reading the results and writing the tables | {result['total']:.0f} |",
        "",
        "| Device | Points |",
        "|---|---|",
    ]
    lines += [f"| {device} | {count:,} |" for device, count in result["device_points"].items()]
    lines += [f"| all | {result['points']:,} |", ""]
    return "\n".join(lines)
