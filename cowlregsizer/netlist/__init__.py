from pathlib import Path

import jinja2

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
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((templates or environment).get_template(template).render(**values))
    return path


def write_prereg_ea(sizes, build):
    build = Path(build)
    cell = render("prereg_ea.spice.j2", build / "netlist" / "prereg_ea.spice", devices=sizes.devices)
    bench = render("ea.sp.j2", build / "benches" / "ea.sp", sizes=sizes, tail=sizes.devices["MT"])
    return cell, bench


def write_prereg_core(core, build, templates=None):
    build = Path(build)
    return render("prereg_core.spice.j2", build / "netlist" / "prereg_core.spice", templates, devices=core.devices,
                  resistors=core.resistors, capacitors=core.capacitors, d0=core.d0,
                  r2_width=core.reference["r2_width"], r2_length=core.r2_length)
