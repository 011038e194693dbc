import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cowlregsizer import InputError, ngspice
from cowlregsizer.netlist import render, write_prereg_core
from cowlregsizer.sizing import prereg_core
from cowlregsizer.sizing.prereg import read_sizing
from cowlregsizer.tables import lookup, sweep

LOW, HIGH = 0.5, 2.0
INJECTION_AFTER = 0.2e-6
RUN_HIGH = 1.0
AIM = 0.10
CORE_VIN = 3.0
START_STOP = 40e-6
ENABLE_AT = 5e-6

# a deck of three start-up transients is allowed this long before it counts as hung
DECK_SECONDS = 600


def ratio_failures(rows, low=LOW, high=HIGH):
    """Rows whose predicted over simulated ratio lies outside [low, high]."""
    return [row for row in rows if not low <= row["ratio"] <= high]


def worst(rows):
    """The row furthest from a ratio of 1, measured in either direction."""
    if not rows:
        raise InputError("compare: no rows to judge")
    return max(rows, key=lambda row: abs(math.log(row["ratio"])))


def parse_figures(text, names, source):
    """Values printed as 'name = number'; a missing or unreadable one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{source}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{source}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise InputError(f"{source}: {', '.join(bad)} is not finite")
    return found


def start_failures(rows):
    """Starts whose run signal did not rise exactly once and stay high, or that left the injection on."""
    return [row for row in rows if row["figure"] == "ib"
            and (row["rises"] != 1 or row["run"] < RUN_HIGH or row["injection"] >= INJECTION_AFTER)]


def run_deck(deck):
    return ngspice.run(deck, DECK_SECONDS)


def core_rows(build, workers, report=print):
    """Ib and Vref predicted beside ngspice, with the core started from zero on an ideal rail."""
    build = Path(build)
    tables = {device: lookup.load_device(device, build / "tables") for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")}
    core = read_sizing(build / "prereg" / "sizing.json").core
    netlist = write_prereg_core(core, build).resolve()

    folder = build / "compare" / "core"
    decks = []
    for corner in prereg_core.CORNERS:
        run = ngspice.prepare(folder / corner)
        decks.append(render("core_start.sp.j2", run / "start.sp", corner=corner, supply=core.supply,
                            library=sweep.library(), netlist=netlist, vin=CORE_VIN, enable_at=ENABLE_AT,
                            temperatures=prereg_core.TEMPERATURES, stop=START_STOP, injection=True))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(run_deck, decks))

    rows = []
    for corner, deck, output in zip(prereg_core.CORNERS, decks, outputs):
        count = len(prereg_core.TEMPERATURES)
        names = [f"{figure}_{index}" for index in range(count) for figure in ("ib", "vref", "run", "rises", "injection")]
        figures = parse_figures(output, names, deck)
        for index, temperature in enumerate(prereg_core.TEMPERATURES):
            predicted = prereg_core.predict(core, tables, corner, temperature)
            simulated = {"ib": abs(figures[f"ib_{index}"]), "vref": figures[f"vref_{index}"]}
            for figure in ("ib", "vref"):
                if simulated[figure] <= 0:
                    raise InputError(f"{deck}: {figure} at {temperature:g} C is {simulated[figure]:g}")
                rows.append({"figure": figure, "corner": corner, "temperature": temperature,
                             "predicted": predicted[figure], "simulated": simulated[figure],
                             "ratio": predicted[figure] / simulated[figure],
                             "square_law": predicted["ib_square_law"] if figure == "ib" else None,
                             "run": figures[f"run_{index}"], "rises": int(figures[f"rises_{index}"]),
                             "injection": abs(figures[f"injection_{index}"])})
        report(f"compare: {corner} done")
    return core, rows


def markdown(core, rows):
    lines = [
        "# prereg_core: predictions beside ngspice",
        "",
        f"Written by `cowlregsizer compare --core`. From every node at zero, an ideal rail rises to {core.supply} V "
        f"over 2 us and EN rises at {ENABLE_AT * 1e6:g} us with VIN at {CORE_VIN} V. ngspice's values are read at "
        f"{START_STOP * 1e6:.0f} us. D0 is "
        f"W{core.d0.width:g}/L{core.d0.length:g} and R2 is {core.r2_length:g} um of res_xhigh_po.",
        "",
        "| Corner | T (C) | Ib, square law (uA) | Ib, tables (uA) | Ib, ngspice (uA) | ratio | Vref, tables (V) "
        "| Vref, ngspice (V) | ratio | run rises | injection after (nA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    paired = {}
    for row in rows:
        paired.setdefault((row["corner"], row["temperature"]), {})[row["figure"]] = row
    for (corner, temperature), pair in paired.items():
        ib, vref = pair["ib"], pair["vref"]
        lines.append(f"| {corner} | {temperature:g} | {ib['square_law'] * 1e6:.3f} | {ib['predicted'] * 1e6:.3f} "
                     f"| {ib['simulated'] * 1e6:.3f} | {ib['ratio']:.3f} | {vref['predicted']:.4f} "
                     f"| {vref['simulated']:.4f} | {vref['ratio']:.4f} | {ib['rises']} | {ib['injection'] * 1e9:.3g} |")
    lines.append("")
    for figure in ("ib", "vref"):
        row = worst([row for row in rows if row["figure"] == figure])
        lines.append(f"Worst {figure} ratio: {row['ratio']:.3f} at {row['corner']}, {row['temperature']:g} C "
                     f"(aim within {AIM:.0%}, gate {LOW} to {HIGH}).")
    lines.append("")
    return "\n".join(lines)
