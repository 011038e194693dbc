import argparse
import sys
from pathlib import Path

from cowlregsizer import InputError, write_text


def write_report(text, build_path, extra=None):
    """A report under the build folder, and also where the command line asks."""
    for path in [Path(build_path)] + ([Path(extra)] if extra else []):
        print(f"wrote {write_text(path, text)}")


def worker_count(text):
    try:
        value = int(text)
    except ValueError:
        value = -1
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of workers")
    return value


def sizing_path(arguments):
    return Path(arguments.build) / "prereg" / "sizing.json"


def size(arguments):
    from cowlregsizer.sizing import prereg, prereg_ea, sizing_file, specification
    from cowlregsizer.tables import lookup
    spec = specification.load_spec(arguments.spec)
    choices = specification.load_choices(arguments.choices)
    ea = prereg_ea.load(arguments.sizes)
    tables = {device: lookup.load_device(device, Path(arguments.build) / "tables")
              for device in specification.TABLES}
    specification.check_tables(spec, choices, tables)
    print(f"prereg: sizing from {spec.path} at {len(spec.corners)} corners and {len(spec.grid)} grid points",
          flush=True)
    block, checks = prereg.size(spec, choices, tables, ea)
    for line in sizing_file.summary(block, checks):
        print(line)
    print(f"wrote {sizing_file.write(block, checks, sizing_path(arguments))}")


def netlist(arguments):
    from cowlregsizer.netlist import write_prereg, write_prereg_core, write_prereg_ea
    from cowlregsizer.sizing.sizing_file import read_sizing
    sizing = read_sizing(sizing_path(arguments))
    for path in write_prereg_ea(sizing.ea, arguments.build):
        print(f"wrote {path}")
    print(f"wrote {write_prereg_core(sizing.core, arguments.build)}")
    for path in write_prereg(sizing, arguments.build):
        print(f"wrote {path}")


def layout(arguments):
    from cowlregsizer.layout.prereg_ea import build
    from cowlregsizer.sizing.sizing_file import read_sizing
    sizing = read_sizing(sizing_path(arguments))
    path = build(sizing.ea, Path(arguments.build) / "gds" / "prereg_ea.gds")
    print(f"wrote {path}")


def tables(arguments):
    import os

    from cowlregsizer import ngspice
    from cowlregsizer.tables import report, sweep
    workers = arguments.workers or ngspice.workers()
    previous = report.read_previous(arguments.previous) if arguments.previous else None
    plan = sweep.load_plan()
    result = sweep.build(arguments.build, workers, plan)
    for path in result["files"]:
        print(f"wrote {path}")
    result["plan"] = plan
    result["cpus"] = len(os.sched_getaffinity(0))
    result["ngspice_version"] = sweep.ngspice_version()
    command = "cowlregsizer tables" + (f" --report {arguments.report}" if arguments.report else "")
    write_report(report.markdown(result, command, previous), Path(arguments.build) / "tables" / "report.md",
                 arguments.report)
    if arguments.plot:
        from cowlregsizer.tables import lookup
        from cowlregsizer.tables.plot import plot_device
        for path in result["files"]:
            print(f"wrote {plot_device(lookup.load(path), Path(arguments.build) / 'tables' / 'plots')}")


def accuracy(arguments):
    from cowlregsizer import ngspice
    from cowlregsizer.tables import accuracy as check
    results = check.run(arguments.build, arguments.workers or ngspice.workers())
    command = "cowlregsizer accuracy" + "".join(f" --{name} {getattr(arguments, name)}" for name in ("report", "misses")
                                                if getattr(arguments, name))
    text = check.markdown(results, command)
    print(text)
    write_report(text, Path(arguments.build) / "reports" / "tables_accuracy.md", arguments.report)
    if arguments.misses:
        print(f"wrote {check.write_listed(check.misses(results), arguments.misses, command)}")


def compare(arguments):
    from cowlregsizer import compare as comparison, ngspice
    from cowlregsizer.sizing.sizing_file import read_sizing
    workers = arguments.workers or ngspice.workers()
    core, rows = comparison.core_rows(arguments.build, workers)
    sizing, block = None, []
    if not arguments.core:
        sizing = read_sizing(sizing_path(arguments))
        block = comparison.block_rows(sizing, arguments.build, workers)
    command = "cowlregsizer compare" + (" --core" if arguments.core else "") + \
        (f" --report {arguments.report}" if arguments.report else "")
    text = comparison.markdown(command, core, rows, sizing, block)
    print(text)
    write_report(text, Path(arguments.build) / "reports" / ("compare_core.md" if arguments.core else "compare.md"),
                 arguments.report)
    failures = comparison.ratio_failures(rows + block)
    starts = comparison.start_failures(rows)
    for row in failures:
        print(f"compare: FAIL {row['figure']} at {row['corner']}, {row['temperature']:g} C: predicted "
              f"{row['predicted']:.4g}, ngspice {row['simulated']:.4g}, ratio {row['ratio']:.3f}", file=sys.stderr)
    for row in starts:
        print(f"compare: FAIL start-up at {row['corner']}, {row['temperature']:g} C: run rose {row['rises']} times "
              f"and ended at {row['run']:.2f} V with {row['injection'] * 1e9:.3g} nA injected", file=sys.stderr)
    if failures or starts:
        raise SystemExit(1)


def slope(arguments):
    from cowlregsizer import ngspice, slope as sloped
    from cowlregsizer.sizing.sizing_file import read_sizing
    sizing = read_sizing(sizing_path(arguments))
    corner_list = sloped.corners(arguments.limits, arguments.crossings)
    bars = sloped.limits(arguments.limits)
    rows = sloped.run(sizing, arguments.build, corner_list, arguments.workers or ngspice.workers())
    verdicts = sloped.judged(rows, bars)
    command = "cowlregsizer slope" + (f" --report {arguments.report}" if arguments.report else "")
    text = sloped.markdown(command, rows, verdicts, len(corner_list))
    print(text)
    write_report(text, Path(arguments.build) / "reports" / "slope.md", arguments.report)
    missed = [verdict for verdict in verdicts if not verdict["met"]]
    for verdict in missed:
        print(f"slope: FAIL {verdict['row']}: {verdict['value']:.5g} at {verdict['corner']}, VIN {verdict['vin']:g} V, "
              f"against {verdict['bar']:g}", file=sys.stderr)
    if missed:
        raise SystemExit(1)


def read(arguments):
    from cowlregsizer.netlist import core_floor
    from cowlregsizer.reading import bench_reading
    from cowlregsizer.sizing.sizing_file import read_sizing
    sizing = read_sizing(sizing_path(arguments))
    for line in bench_reading(arguments.bench, arguments.folder, core_floor(sizing), sizing.data["vout"],
                              min(sizing.data["vins"])):
        print(line)


def main(argv=None):
    from cowlregsizer.sizing.specification import DEFAULTS as PREREG_CHOICES
    from cowlregsizer.sizing.prereg_ea import DEFAULTS
    parser = argparse.ArgumentParser(prog="cowlregsizer")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--sizes", default=DEFAULTS, help="prereg_ea sizes (default: the packaged defaults)")
    commands = parser.add_subparsers(dest="command", required=True)
    sizer = commands.add_parser("size", help="size the block from its specification and the tables")
    sizer.add_argument("spec", help="the block's specification, such as spec/prereg.toml")
    sizer.add_argument("--choices", default=PREREG_CHOICES, help="hand sizes and candidates (default: packaged)")
    sizer.set_defaults(run=size)
    commands.add_parser("netlist", help="render the cell netlists and benches from the sizing").set_defaults(
        run=netlist)
    commands.add_parser("layout", help="generate the cell layouts from the sizing").set_defaults(run=layout)
    sweep = commands.add_parser("tables", help="sweep the gm/ID tables at every corner")
    sweep.add_argument("--workers", type=worker_count, default=0,
                       help="decks run at once (default: cores, at most 5)")
    sweep.add_argument("--plot", action="store_true", help="also write PNG plots at tt")
    sweep.add_argument("--report", help="also write the build report here")
    sweep.add_argument("--previous", help="an earlier build report, set beside this one")
    sweep.set_defaults(run=tables)
    check = commands.add_parser("accuracy", help="table lookups beside ngspice at points off the grid")
    check.add_argument("--workers", type=worker_count, default=0,
                       help="decks run at once (default: cores, at most 5)")
    check.add_argument("--report", help="also write the report here")
    check.add_argument("--misses", help="write every point that misses the aim here")
    check.set_defaults(run=accuracy)
    judge = commands.add_parser("compare", help="predictions beside ngspice at every corner")
    judge.add_argument("--core", action="store_true", help="only Ib and Vref of prereg_core")
    judge.add_argument("--report", help="also write the report here")
    judge.add_argument("--workers", type=worker_count, default=0,
                       help="decks run at once (default: cores, at most 5)")
    judge.set_defaults(run=compare)
    sloped = commands.add_parser("slope", help="the dc rows at the locked corners and the crossings with "
                                               "res_xhigh_po's temperature slope applied")
    sloped.add_argument("--limits", default="signoff/prereg.limits.toml", help="the locked limits and corners")
    sloped.add_argument("--crossings", default="signoff/prereg.crossings.toml", help="the crossings' corners")
    sloped.add_argument("--report", help="also write the report here")
    sloped.add_argument("--workers", type=worker_count, default=0,
                        help="decks run at once (default: cores, at most 5)")
    sloped.set_defaults(run=slope)
    reader = commands.add_parser("read", help="after a bench's run: check that the loop regulated where it measured, "
                                              "read the lower gain margin of the loop bench, check the leak "
                                              "bench's EN-low state and read the startup bench's starts")
    reader.add_argument("bench", choices=("dc", "loop", "psrr", "leak", "startup"), help="the bench that ran")
    reader.add_argument("folder", help="its run folder")
    reader.set_defaults(run=read)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except InputError as error:
        print(f"cowlregsizer: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"cowlregsizer: {arguments.command} interrupted; every output it had not finished is left as it was",
              file=sys.stderr)
        return 130
    return 0
