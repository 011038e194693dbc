import argparse
import sys
from pathlib import Path

from cowlregsizer import InputError


def netlist(arguments):
    from cowlregsizer.netlist import write_prereg_ea
    from cowlregsizer.sizing import prereg_ea
    for path in write_prereg_ea(prereg_ea.load(arguments.sizes), arguments.build):
        print(f"wrote {path}")


def layout(arguments):
    from cowlregsizer.layout.prereg_ea import build
    from cowlregsizer.sizing import prereg_ea
    path = build(prereg_ea.load(arguments.sizes), Path(arguments.build) / "gds" / "prereg_ea.gds")
    print(f"wrote {path}")


def main(argv=None):
    from cowlregsizer.sizing.prereg_ea import DEFAULTS
    parser = argparse.ArgumentParser(prog="cowlregsizer")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--sizes", default=DEFAULTS, help="prereg_ea sizes (default: the packaged defaults)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="render the cell netlists and benches").set_defaults(run=netlist)
    commands.add_parser("layout", help="generate the cell layouts").set_defaults(run=layout)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except InputError as error:
        print(f"cowlregsizer: {error}", file=sys.stderr)
        return 2
    return 0
