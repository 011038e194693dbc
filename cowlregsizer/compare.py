import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cowlregsizer import InputError, ngspice, reading, write_text
from cowlregsizer.netlist import core_floor, render, schematic_text, write_bench, write_prereg_core, write_prereg_ea
from cowlregsizer.sizing import prereg_core
from cowlregsizer.sizing.sizing_file import read_sizing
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

# the stage decks' sweep, and the most that a stage's free node may sit from the block's node, in mV
STAGE_SWEEP = {"points": 40, "start": 1, "stop": 10e9}
STAGE_OFFSET = 5.0
STAGE_FIGURES = ("ea_gain", "ea_pole", "buffer_pole", "output_pole", "stage_offset", "vout_block", "mn_gm", "mn_gmb",
                 "mn_gds")
# each block figure's title and unit in the report
BLOCK_FIGURES = {
    "ea_gain": ("EA gain", "V/V"),
    "ea_pole": ("EA pole, uncompensated", "MHz"),
    "buffer_pole": ("buffer pole, VOUT held", "MHz"),
    "output_pole": ("output pole", "MHz"),
    "vout": ("VOUT, middle code", "V"),
    "pm": ("phase margin", "deg"),
    "gain_margin_low": ("lower gain margin", "dB"),
}


def ratio_failures(rows, low=LOW, high=HIGH):
    """Rows whose predicted over simulated ratio lies outside [low, high]."""
    return [row for row in rows if not low <= row["ratio"] <= high]


def worst(rows):
    """The row furthest from a ratio of 1, measured in either direction."""
    if not rows:
        raise InputError("compare: no rows to judge")
    return max(rows, key=lambda row: abs(math.log(row["ratio"])) if row["ratio"] > 0 else math.inf)


def margin_ratio(predicted, simulated):
    """The sizer's gain margin over ngspice's, both in dB, as a ratio of linear magnitudes. A margin that is
    unbounded on one side only gives a ratio of infinity or 0, so that it never passes a gate."""
    unbounded = (predicted == reading.UNBOUNDED, simulated == reading.UNBOUNDED)
    if all(unbounded):
        return 1.0
    if any(unbounded):
        return math.inf if unbounded[0] else 0.0
    return 10 ** ((predicted - simulated) / 20)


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


def core_markdown(core, rows):
    lines = [
        "## The core",
        "",
        f"From every node at zero, an ideal rail rises to {core.supply} V over 2 us and EN rises at "
        f"{ENABLE_AT * 1e6:g} us with VIN at {CORE_VIN} V. ngspice's values are read at {START_STOP * 1e6:.0f} us. D0 is "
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
    return "\n".join(lines)


def markdown(command, core, core_rows, sizing=None, rows=()):
    """The whole report: how it was made, the core, the block where it was run, and the worst ratios."""
    lines = ["# prereg: predictions beside ngspice", "",
             f"Written by `{command}` with ngspice {sweep.ngspice_version()}, on the schematic netlists, from the sizing in "
             "build/prereg/sizing.json. Each ratio is the sizer's figure over ngspice's.", "",
             core_markdown(core, core_rows)]
    if sizing is not None:
        lines.append(block_markdown(sizing, rows))
    lines.append(summary_markdown(list(core_rows) + list(rows)))
    return "\n".join(lines)


def ratio_row(figure, point, predicted, simulated, source, **extra):
    """One comparison; a simulated value that is not positive cannot be judged and is an error."""
    if not simulated > 0:
        raise InputError(f"{source}: {figure} is {simulated:g}")
    row = {"figure": figure, "corner": point["process"], "temperature": point["temperature"],
           "predicted": predicted, "simulated": simulated, "ratio": predicted / simulated}
    row.update(extra)
    return row


def split_netlist(sizing, folder):
    """prereg_core and a copy of prereg whose core and EA take the port VEA in place of VOUT."""
    text = schematic_text(sizing, name="prereg_split", rail="VEA")
    return write_text(Path(folder) / "prereg_split.spice", text).resolve()


def header(library, process, temperature, netlists, vdd):
    """What signoff puts before a bench: the corner's models, the cells, the temperature and the supply."""
    lines = sweep.section_lines(library, process) + [f".include {path}" for path in netlists]
    lines += [f".temp {temperature:g}", f".param vdd={vdd}"]
    return "\n".join(lines)


def run_folder(folder):
    """A run folder with nothing left of an earlier run that the readings after the run would take for this one's."""
    folder = ngspice.prepare(folder)
    for path in [folder / "loop-gain", *folder.glob("regulation-*")]:
        path.unlink(missing_ok=True)
    return folder


def block_decks(sizing, build, folder=None, points=None):
    """Every deck of the block's comparison, one run folder each, and how to read what each prints; folder and
    points narrow them to another place and some corners of the grid."""
    build = Path(build)
    base = Path(folder) if folder else build / "compare" / "block"
    data = sizing.data
    library = sweep.library()
    ea_netlist = write_prereg_ea(sizing.ea, build)[0].resolve()
    schematic = (build / "prereg" / "prereg.spice").resolve()
    if not schematic.is_file():
        raise InputError(f"{schematic}: missing; run 'cowlregsizer netlist' first")
    split = split_netlist(sizing, base)
    load, cload = data["loads"][0], data["capacitances"][0]
    decks = []
    for point in data["grid"]:
        name = point["corner"]
        if points is not None and name not in points:
            continue
        vin = point["by_vin"][0]["vin"]
        folder = base / name
        stage = render("compare_stages.sp.j2", ngspice.prepare(folder / "stages") / "stages.sp",
                       corner=point["process"], temperature=point["temperature"],
                       models=sweep.section_lines(library, point["process"]),
                       ea_netlist=ea_netlist, block_netlist=split, rail=sizing.ea.supply, vin=vin, load=load,
                       cload=cload, bits=sizing.trim_bits, code=point["trim_code"], vout=data["vout"],
                       devices=sizing.devices, resistors=sizing.resistors, trim_bits=sizing.trim_bits, **STAGE_SWEEP)
        decks.append((point, "stages", stage, STAGE_FIGURES))
        netlists = (ea_netlist, schematic)
        dc = write_bench("dc", sizing, run_folder(folder / "dc") / "dc.sp",
                         header(library, point["process"], point["temperature"], netlists, vin), {"vdd": vin})
        decks.append((point, "dc", dc, ("vout_raw",)))
        for margin in point["by_vin"][0]["margins"]:
            label = f"loop_{margin['load']:g}_{margin['capacitance']:g}"
            deck = write_bench("loop", sizing, run_folder(folder / label) / "loop.sp",
                               header(library, point["process"], point["temperature"], netlists, vin),
                               {"vdd": vin, "iload": margin["load"], "cload": margin["capacitance"]})
            decks.append((point, label, deck, ("pm", "ugf")))
    return decks


def block_rows(sizing, build, workers, report=print):
    """The EA gain, the three stage poles, VOUT at the middle code, the phase margin and the lower gain margin,
    predicted beside ngspice at every process corner and temperature of the sizing's grid."""
    decks = block_decks(sizing, build)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(run_deck, [deck for _, _, deck, _ in decks]))
    floor = core_floor(sizing)
    rows = []
    for (point, kind, deck, names), output in zip(decks, outputs):
        figures = parse_figures(output, names, deck)
        figures.update(run_readings(kind, deck.parent, floor))
        rows += block_figures(point, kind, figures, sizing.data, deck)
    report(f"compare: {len(decks)} block decks done")
    return rows


def run_readings(kind, folder, floor):
    """What the dc and loop benches leave in their run folder: their regulation files, held to the windows, and the
    loop bench's lower gain margin."""
    if kind == "stages":
        return {}
    reading.check_regulation(folder, floor)
    if kind == "dc":
        return {}
    margin, frequency = reading.read_gain_margin_low(folder)
    return {"gain_margin_low": margin, "gain_margin_low_hz": frequency}


def block_figures(point, kind, figures, data, source):
    """The rows that one deck's printed figures give."""
    by_vin = point["by_vin"][0]
    if kind == "stages":
        if figures["stage_offset"] > STAGE_OFFSET:
            raise InputError(f"{source}: a stage sits {figures['stage_offset']:.3g} mV from the block's operating "
                             f"point, over {STAGE_OFFSET:g} mV")
        poles = by_vin["poles_hz"]
        return [ratio_row("ea_gain", point, by_vin["ea_gain"], figures["ea_gain"], source),
                ratio_row("ea_pole", point, poles["ea"], figures["ea_pole"], source),
                ratio_row("buffer_pole", point, poles["buffer_held"], figures["buffer_pole"], source),
                ratio_row("output_pole", point, poles["output"], figures["output_pole"], source,
                          hand=hand_output_pole(figures, data["capacitances"][0]))]
    if kind == "dc":
        return [ratio_row("vout", point, point["vout_raw"], figures["vout_raw"] + data["vout"], source)]
    load, capacitance = (float(part) for part in kind.split("_")[1:])
    margin = next(entry for entry in by_vin["margins"]
                  if entry["load"] == load and entry["capacitance"] == capacitance)
    return [ratio_row("pm", point, margin["phase_margin"], figures["pm"], source, load=load,
                      capacitance=capacitance, ugf=figures["ugf"], predicted_ugf=margin["crossover_hz"]),
            {"figure": "gain_margin_low", "corner": point["process"], "temperature": point["temperature"],
             "load": load, "capacitance": capacitance, "predicted": margin["gain_margin_low"],
             "simulated": figures["gain_margin_low"],
             "ratio": margin_ratio(margin["gain_margin_low"], figures["gain_margin_low"])}]


def hand_output_pole(figures, capacitance):
    """The output pole by hand from ngspice's own operating point: MN's gm, gmb and gds over the load capacitance,
    in Hz. The divider's conductance and MN's source capacitances are left out, a few per cent at 20 pF."""
    return (figures["mn_gm"] + figures["mn_gmb"] + figures["mn_gds"]) / (2 * math.pi * capacitance)


def block_markdown(sizing, rows):
    data = sizing.data
    load, cload = data["loads"][0], data["capacitances"][0]
    vin = data["grid"][0]["by_vin"][0]["vin"]
    lines = [
        "## The block",
        "",
        f"Each process corner at each temperature, VIN {vin:g} V, the sizing's trim code of the corner. The EA gain and "
        f"the poles come from one deck a point: the block with its core and EA on an ideal {sizing.ea.supply:g} V "
        f"rail at {load * 1e3:g} mA and {cload * 1e12:g} pF sets the operating point, and each stage, alone and "
        "biased at the block's node voltages, gives its pole where its AC response falls 3 dB under its "
        "low-frequency value: the EA from INP to its output with M7's gate as its load, the buffer from M7's gate to "
        "the gate of MN with VOUT held, and the output from the gate of MN to VOUT. VOUT is the dc bench's at the "
        "middle code, and the phase margin the loop bench's, both run as signoff runs them. The lower gain margin is "
        "read from the loop gain that the loop bench writes, by the reading that signoff runs after the bench, and "
        f"its ratio is taken on the linear magnitudes ({reading.UNBOUNDED:g} dB marks a margin that is unbounded). "
        "The regulation files of every dc and loop run are held to the reading's windows.",
        "",
    ]
    for figure, (title, unit) in BLOCK_FIGURES.items():
        scale = 1e-6 if unit == "MHz" else 1.0
        chosen = [row for row in rows if row["figure"] == figure]
        lines += [f"### {title} ({unit})", ""]
        if figure == "gain_margin_low":
            lines += ["| Corner | T (C) | Load (mA) | CL (pF) | sizer | ngspice | ratio |",
                      "|---|---|---|---|---|---|---|"]
            for row in chosen:
                lines.append(f"| {row['corner']} | {row['temperature']:g} | {row['load'] * 1e3:g} "
                             f"| {row['capacitance'] * 1e12:g} | {row['predicted']:.2f} | {row['simulated']:.2f} "
                             f"| {row['ratio']:.3f} |")
        elif figure == "pm":
            lines += ["| Corner | T (C) | Load (mA) | CL (pF) | sizer | ngspice | ratio | crossover, sizer (kHz) "
                      "| crossover, ngspice (kHz) |", "|---|---|---|---|---|---|---|---|---|"]
            for row in chosen:
                lines.append(f"| {row['corner']} | {row['temperature']:g} | {row['load'] * 1e3:g} "
                             f"| {row['capacitance'] * 1e12:g} | {row['predicted']:.1f} | {row['simulated']:.1f} "
                             f"| {row['ratio']:.3f} | {row['predicted_ugf'] / 1e3:.0f} | {row['ugf'] / 1e3:.0f} |")
        else:
            hand = figure == "output_pole"
            lines += ["| Corner | T (C) | sizer | ngspice | ratio" + (" | by hand from ngspice's gm |" if hand else " |"),
                      "|---|---|---|---|---" + ("|---|" if hand else "|")]
            for row in chosen:
                line = (f"| {row['corner']} | {row['temperature']:g} | {row['predicted'] * scale:.4g} "
                        f"| {row['simulated'] * scale:.4g} | {row['ratio']:.3f} |")
                if hand:
                    line += f" {row['hand'] * scale:.4g} |"
                lines.append(line)
        lines.append("")
    return "\n".join(lines)


def summary_markdown(rows):
    """The worst ratio of each figure, against the aim and the gate."""
    lines = ["## Worst ratios", "", f"Aim: within {AIM:.0%}. Gate: {LOW} to {HIGH}.", "",
             "| Figure | Worst ratio | At | Within the aim |", "|---|---|---|---|"]
    for figure in dict.fromkeys(row["figure"] for row in rows):
        row = worst([row for row in rows if row["figure"] == figure])
        where = f"{row['corner']}, {row['temperature']:g} C"
        if "load" in row:
            where += f", {row['load'] * 1e3:g} mA, {row['capacitance'] * 1e12:g} pF"
        lines.append(f"| {figure} | {row['ratio']:.3f} | {where} | "
                     f"{'yes' if abs(row['ratio'] - 1) <= AIM else 'no'} |")
    lines.append("")
    return "\n".join(lines)
