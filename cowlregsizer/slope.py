"""The dc bench at the locked corners and the crossings with res_xhigh_po's temperature slope applied.

The combined library that signoff runs drops the slope of res_xhigh_po's body (its .model card carries the
coefficients as an expression beside a behavioural resistor, which ngspice does not apply), and the older library
under libs.tech/ngspice, which applies it, has no bin for MN. Here the combined library's own files are read as its
sections read them, with one change: a copy of models_resistors.spice whose res_xhigh_po body resistance is
multiplied by 1 + tc1 (T - 27) + tc2 (T - 27)^2, the older library's slope about the simulator's nominal 27 C. The
dc bench runs as signoff runs it, at VIN 2.2 and 3.6 V, and each dc row of the locked limits is held to its bar.
"""
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cowlregsizer import InputError, reading, write_text
from cowlregsizer.compare import parse_figures, run_deck, run_folder
from cowlregsizer.netlist import core_floor, write_bench, write_prereg_ea
from cowlregsizer.tables import sweep

# the older library's slope of res_xhigh_po's body, per K and per K^2 about 27 C: with it the copy reads a resistor of
# W 1 um and L 33 um as 77.66, 69.95 and 64.62 kOhm at -40, 27 and 85 C, against 77.67, 69.95 and 64.62 kOhm from the
# older library (the note "The temperature slope of res_xhigh_po in ngspice")
TC1, TC2 = -1.47e-3, 2.7e-6
NOMINAL = 27.0
BODY = "rbody t1 t2 resbody r = {rbody*"
VINS = (2.2, 3.6)
FIGURES = ("vout_min", "vout_max", "load_reg", "line_reg", "iq", "trim_code")
# the rows that the dc bench answers at every corner; vout_spread is a statistic over mismatch samples, left out
ROWS = ("vout_low", "vout_high", "line_regulation", "load_regulation", "quiescent_current")


def sloped_resistors(library, folder):
    """A copy of the combined library's models_resistors.spice with the slope on res_xhigh_po's body; the line that
    carries the body must appear exactly once."""
    source = Path(library).parent / "continuous" / "models_resistors.spice"
    if not source.is_file():
        raise InputError(f"{source}: no such file")
    text = source.read_text()
    if text.count(BODY) != 1:
        raise InputError(f"{source}: res_xhigh_po's body line '{BODY}...' appears {text.count(BODY)} times, not once")
    factor = f"(1+({TC1:g})*(temper-{NOMINAL:g})+({TC2:g})*(temper-{NOMINAL:g})**2)*"
    return write_text(Path(folder) / "models_resistors.spice", text.replace(BODY, BODY + factor)).resolve()


def slope_factor(temperature):
    """The slope's factor on the body resistance at a temperature in C."""
    delta = temperature - NOMINAL
    return 1 + TC1 * delta + TC2 * delta ** 2


def model_lines(library, resistors, process, res="nom", cap="nom"):
    """The lines of the combined library's section for a process, with the resistor and capacitor corner's
    parameter and rescap files in place of the nominal ones and the sloped copy of models_resistors.spice; each
    file swapped must stand in the section exactly once."""
    rescap = {"nom": "typical", "low": "low", "high": "high"}
    if res not in rescap or cap not in rescap:
        raise InputError(f"no library section for process {process}, res {res}, cap {cap}")
    root = Path(library).parent
    pair = f"rescap/res_{rescap[res]}__cap_{rescap[cap]}"
    swaps = {root / "continuous" / "parameters_res_nom.spice": root / "continuous" / f"parameters_res_{res}.spice",
             root / "continuous" / "parameters_cap_nom.spice": root / "continuous" / f"parameters_cap_{cap}.spice",
             root / "rescap" / "res_typical__cap_typical.spice": root / f"{pair}.spice",
             root / "rescap" / "res_typical__cap_typical__lin.spice": root / f"{pair}__lin.spice",
             root / "continuous" / "models_resistors.spice": Path(resistors)}
    lines = sweep.section_lines(library, process)
    for old, new in swaps.items():
        found = [index for index, line in enumerate(lines) if line == f".include {old}"]
        if len(found) != 1:
            raise InputError(f"{library}: section {process} includes {old} {len(found)} times, not once")
        if not new.is_file():
            raise InputError(f"{new}: no such file")
        lines[found[0]] = f".include {new}"
    return lines


def corners(*paths):
    """The [[corner]] tables of signoff configurations, in order; a corner without a process or a temperature, or
    named twice, is refused."""
    found = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{path}: {error}") from None
        for corner in data.get("corner", []):
            if "process" not in corner or "temp" not in corner or "name" not in corner:
                raise InputError(f"{path}: a corner needs a name, a process and a temp: {corner}")
            if any(entry["name"] == corner["name"] for entry in found):
                raise InputError(f"{path}: corner {corner['name']} named twice")
            found.append({"name": corner["name"], "process": corner["process"], "temp": float(corner["temp"]),
                          "res": corner.get("res", "nom"), "cap": corner.get("cap", "nom")})
    if not found:
        raise InputError(f"no corners in {', '.join(str(path) for path in paths)}")
    return found


def limits(path):
    """The bars of the dc rows of the locked limits: {row: (figure, 'min' or 'max', bar)}."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    bars = {}
    for row in data.get("spec", []):
        if row.get("name") in ROWS:
            sense = "min" if "min" in row else "max"
            bars[row["name"]] = (row["figure"].split(".", 1)[1], sense, float(row[sense]))
    missing = [name for name in ROWS if name not in bars]
    if missing:
        raise InputError(f"{path}: no row {', '.join(missing)}")
    return bars


def decks(sizing, build, corner_list, folder):
    """The dc bench of each corner at each VIN, one run folder each."""
    build, folder = Path(build), Path(folder)
    library = sweep.library()
    resistors = sloped_resistors(library, folder)
    ea_netlist = write_prereg_ea(sizing.ea, build)[0].resolve()
    schematic = (build / "prereg" / "prereg.spice").resolve()
    if not schematic.is_file():
        raise InputError(f"{schematic}: missing; run 'cowlregsizer netlist' first")
    found = []
    for corner in corner_list:
        for vin in VINS:
            lines = model_lines(library, resistors, corner["process"], corner["res"], corner["cap"])
            lines += [f".include {ea_netlist}", f".include {schematic}", f".temp {corner['temp']:g}",
                      f".param vdd={vin:g}"]
            path = run_folder(folder / f"{corner['name']}_{vin:g}") / "dc.sp"
            found.append((corner, vin, write_bench("dc", sizing, path, "\n".join(lines))))
    return found


def run(sizing, build, corner_list, workers, folder=None):
    """One row of figures for each corner and VIN, each run's regulation files held to the reading's windows."""
    folder = Path(folder) if folder else Path(build) / "slope"
    found = decks(sizing, build, corner_list, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(run_deck, [deck for _, _, deck in found]))
    floor = core_floor(sizing)
    rows = []
    for (corner, vin, deck), output in zip(found, outputs):
        figures = parse_figures(output, FIGURES, deck)
        reading.check_regulation(deck.parent, floor)
        rows.append({"corner": corner["name"], "vin": vin, **figures})
    return rows


def worst(rows, figure, sense):
    """The row with the least (sense 'min') or greatest (sense 'max') value of a figure."""
    if not rows:
        raise InputError(f"no rows to take the worst {figure} of")
    pick = min if sense == "min" else max
    return pick(rows, key=lambda row: row[figure])


def judged(rows, bars):
    """Each dc row's worst figure with its bar and margin; met when the figure is on the bar's side or on it."""
    verdicts = []
    for name, (figure, sense, bar) in bars.items():
        row = worst(rows, figure, sense)
        value = row[figure]
        if not math.isfinite(value):
            raise InputError(f"{name}: {figure} is not finite at {row['corner']}, VIN {row['vin']:g} V")
        margin = value - bar if sense == "min" else bar - value
        verdicts.append({"row": name, "figure": figure, "sense": sense, "bar": bar, "value": value,
                         "corner": row["corner"], "vin": row["vin"], "margin": margin, "met": margin >= 0})
    return verdicts


def markdown(command, rows, verdicts, corner_count):
    lines = [
        "# The dc rows with res_xhigh_po's temperature slope",
        "",
        f"Written by `{command}` with ngspice 45, on the schematic netlists, from the sizing in "
        "build/prereg/sizing.json. The dc bench runs as signoff runs it, at VIN 2.2 and 3.6 V, at the "
        f"{corner_count} corners of signoff/prereg.limits.toml and signoff/prereg.crossings.toml, on the combined "
        "library with res_xhigh_po's body given the older library's slope "
        f"(tc1 {TC1:g} /K, tc2 {TC2:g} /K^2 about {NOMINAL:g} C). Each run's regulation files are held to the "
        "reading's windows.",
        "",
        "| Row | Bar | Worst | Where | Margin | Met |",
        "|---|---|---|---|---|---|",
    ]
    for verdict in verdicts:
        side = "at least" if verdict["sense"] == "min" else "at most"
        lines.append(f"| {verdict['row']} | {side} {verdict['bar']:g} | {verdict['value']:.5g} | "
                     f"{verdict['corner']}, VIN {verdict['vin']:g} V | {verdict['margin']:.4g} | "
                     f"{'yes' if verdict['met'] else 'no'} |")
    lines += ["", "| Corner | VIN (V) | VOUT least (V) | VOUT greatest (V) | load reg (mV) | line reg (mV/V) | "
                  "iq (uA) | code |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['vin']:g} | {row['vout_min']:.4f} | {row['vout_max']:.4f} | "
                     f"{row['load_reg']:.3g} | {row['line_reg']:.3g} | {row['iq']:.4g} | {row['trim_code']:.0f} |")
    return "\n".join(lines) + "\n"
