import re
from pathlib import Path

import jinja2

from cowlregsizer import InputError, write_text
from cowlregsizer.reading import LOOP_SWEEP, REGULATION
from cowlregsizer.sizing.prereg_core import xhigh_resistance

TEMPLATES = Path(__file__).with_name("templates")

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def environment_for(folder):
    """A Jinja2 environment like the package's, on another folder of templates."""
    return environment.overlay(loader=jinja2.FileSystemLoader(folder))


def render(template, path, templates=None, **values):
    return write_text(path, (templates or environment).get_template(template).render(**values))


def write_prereg_ea(sizes, build):
    build = Path(build)
    cell = render("prereg_ea.spice.j2", build / "netlist" / "prereg_ea.spice", devices=sizes.devices)
    bench = render("ea.sp.j2", build / "benches" / "ea.sp", sizes=sizes, tail=sizes.devices["MT"])
    return cell, bench


def core_values(core):
    """What the core's template reads of a sized core."""
    return {"devices": core.devices, "resistors": core.resistors, "capacitors": core.capacitors, "d0": core.d0,
            "r2_width": core.reference["r2_width"], "r2_length": core.r2_length}


def write_prereg_core(core, build, templates=None):
    build = Path(build)
    return render("prereg_core.spice.j2", build / "netlist" / "prereg_core.spice", templates, **core_values(core))


# the AC sweep of the psrr bench, in points a decade and Hz; the loop bench's is the reading's
PSRR_SWEEP = {"points": 20, "start": 1, "stop": 100e6}
BENCHES = ("dc", "loop", "psrr", "leak", "startup")

# the power-up that gives every bench its operating point: VIN's ramp from zero, the load's ramp once VOUT has come
# up, and the transient's print step and end, in s. The power-up ends 30 us after the load has come up: a faulted
# block that oscillates spent most of its run in a power-up of 200 us, and a clean one had settled long before. A
# power-up of 40 us cost a quarter less in a run of the fault cc_tenth, but with the load from 15 to 20 us, and also
# from 20 to 30 us, the dc bench's power-up at 27 C at tt, VIN 3.6 V stopped on a time step too small, and the
# operating points after it fell into gmin steps that overflow res_xhigh_po; at 60 us it regulates.
POWER_UP = {"ramp": 10e-6, "load_from": 20e-6, "load_to": 30e-6, "power_step": 0.5e-6, "power_stop": 60e-6}
# the startup bench's starts: EN's rise and its edge, and the transient's print step and end, in s; the end leaves
# 40 us after EN, twice the specification's startup_time, so that a start that never settles shows it. With an
# edge of 10 ns one restart at sf_hot stopped on a time step too small as EN rose; it passed with 100 ns. At tt, VIN
# 3.6 V, 0.1 mA and 100 pF, steps of 50 ns in place of 20 ns and power-ups of 60 us in place of 200 us moved the
# settling times by 5 and 2.5 ns and the peak by 0.2 mV.
START = {"enable_at": 1e-6, "enable_edge": 100e-9, "start_step": 50e-9, "start_stop": 41e-6}
# the startup bench's supply starts, EN tied to VIN: the ramps from zero, the largest step while the VIN detector
# holds the block and while it starts, the level of the detector's output at which the held part stops, and the
# dip of VIN (its start, edges and hold), in s and V. The held part stops on vok, before ena: stopped on ena at 1 V,
# a start at sf_hot was already under way, and its next part began on a state that voided the run. The start on
# the 1 ms ramp runs at 200 ns steps, which moved its peak by 0.5 mV against 50 ns at tt, VIN 3.6 V.
SUPPLY = {"supply_ramps": (("ramp50u", 50e-6, 50e-9), ("ramp1m", 1e-3, 200e-9)), "held_step": 1e-6,
          "vok_level": 0.3,
          "dip_at": 1e-6, "dip_edge": 1e-6, "dip_hold": 5e-6}
# how far under the lowest falling threshold that the sizer predicts the dip takes VIN, V
DIP_DEPTH = 0.2
# the steps of the dc bench's sweep over load, so that each point starts from one close to it
SWEEP_STEPS = {"load_steps": 49}


def subcircuits(text):
    """{name: (ports, [(instance, nets, subcircuit)])} of the .subckt blocks of a SPICE text, in lower case."""
    found, current = {}, None
    for number, line in enumerate(text.lower().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))[1]
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise InputError(f"line {number}: instance {words[0]} names no subcircuit")
            current.append((words[0], nets[:-1], nets[-1]))
    return found


def inner_nets(text, top, path):
    """Every net inside an instance path of subcircuit top, at every level of the subcircuits that text defines, as
    ngspice names them from the bench (path.net, path.xsub.net); ports and the kit's devices are left out."""
    cells = subcircuits(text)
    if top not in cells:
        raise InputError(f"no subcircuit {top} to list the nets of")
    ports, instances = cells[top]
    nets = []
    for _, connected, _ in instances:
        for net in connected:
            if net not in ports and net != "0" and f"{path}.{net}" not in nets:
                nets.append(f"{path}.{net}")
    for instance, _, child in instances:
        if child in cells:
            nets += inner_nets(text, child, f"{path}.{instance}")
    return nets


def node_sets(nets):
    """Each net beside the name of the parameter that holds its node set."""
    return [(net, "cwns_" + re.sub(r"\W", "_", net)) for net in nets]


def core_floor(sizing):
    """Half the least drop across Rs that the sizing predicts at any corner: the core runs where the drop is above
    it."""
    data = sizing.data
    return min(entry["ib"] * xhigh_resistance(sizing.core.resistors["RS"]["width"],
                                              sizing.core.resistors["RS"]["length"], entry["sheet"])
               for entry in data["corners"] + data["grid"]) / 2


def bench_values(sizing):
    """What every bench of the block reads of its sizing."""
    data = sizing.data
    text = schematic_text(sizing) + "\n" + environment.get_template("prereg_ea.spice.j2").render(
        devices=sizing.ea.devices)
    nets = ["vout"] + inner_nets(text, "prereg", "xdut")
    falling = min(entry["detector"]["falling"] for entry in data["corners"] + data["grid"])
    return {"bits": sizing.trim_bits, "vout": data["vout"], "trim_temperature": data["trim_temperature"],
            "middle": 2 ** (sizing.trim_bits - 1), "loads": data["loads"], "vins": data["vins"],
            "line_load": data["line_load"], "psrr_load": data["line_load"],
            "psrr_cload": data["capacitances"][0], "node_sets": node_sets(nets), "regulation": REGULATION, **POWER_UP, **START,
            **SWEEP_STEPS, **SUPPLY, "vin_low": min(data["vins"]), "dip_level": round(falling - DIP_DEPTH, 2)}


def write_bench(name, sizing, path, header="", parameters=None):
    """One bench of the block; header holds the models and cells where signoff does not supply them, and parameters
    go after the deck's own, as signoff puts a corner's, so that they win over the deck's defaults."""
    sweep = LOOP_SWEEP if name == "loop" else PSRR_SWEEP
    text = environment.get_template(f"{name}.sp.j2").render(header=header, **sweep, **bench_values(sizing))
    if parameters:
        body, end = text.rstrip().rsplit("\n", 1)
        if end.strip().lower() != ".end":
            raise InputError(f"{name}.sp.j2: the deck does not end with .end")
        text = body + "\n" + "".join(f".param {key}={value}\n" for key, value in parameters.items()) + end + "\n"
    return write_text(path, text)


def schematic_text(sizing, **variant):
    """prereg_core and prereg (prereg_ea is a cell of its own); variant may rename prereg and give its core and EA
    a rail of their own, as the comparison does."""
    core = environment.get_template("prereg_core.spice.j2").render(**core_values(sizing.core))
    block = environment.get_template("prereg.spice.j2").render(
        devices=sizing.devices, resistors=sizing.resistors, trim_bits=sizing.trim_bits,
        cc=sizing.capacitors["CC"], **variant)
    return core + "\n" + block


def write_prereg(sizing, build):
    """The block's schematic and its benches."""
    build = Path(build)
    schematic = write_text(build / "prereg" / "prereg.spice", schematic_text(sizing))
    return [schematic] + [write_bench(name, sizing, build / "benches" / f"{name}.sp") for name in BENCHES]
