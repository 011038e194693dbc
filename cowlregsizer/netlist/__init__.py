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


def render(template, path, **values):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(environment.get_template(template).render(**values))
    return path


def write_prereg_ea(sizes, build):
    build = Path(build)
    cell = render("prereg_ea.spice.j2", build / "netlist" / "prereg_ea.spice", devices=sizes.devices)
    bench = render("ea.sp.j2", build / "benches" / "ea.sp", sizes=sizes, tail=sizes.devices["MT"])
    return cell, bench
