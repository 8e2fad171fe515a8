import argparse
import shlex
import sys

from . import corners, decks, engine, fit, kit, netlist, paths, report, vco
from .datasheet import build


def datasheet(arguments):
    corner = corners.parse(arguments.corner)
    folder = paths.BUILD / "datasheet" / corner.name
    netlist_path = vco.flat_netlist()
    netlist.write_flat(paths.BUILD / "signoff" / f"{netlist.MACRO}.spice")
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        record = report.run_record(" ".join(["urchin", *map(shlex.quote, sys.argv[1:])]), simulator.ngspice_version(), corner.process)
        data = build(simulator, corner, record, netlist_path, arguments.write_model)
    committed = paths.REPORTS / f"datasheet_{corner.name}.md" if arguments.report else None
    print(report.write_datasheet(data, folder, committed))
    for failure in data["failures"]:
        print(f"urchin: {failure}", file=sys.stderr)
    return 1 if data["failures"] else 0


def write_netlist(arguments):
    print(netlist.write_flat(arguments.path))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="urchin")
    commands = parser.add_subparsers(dest="command", required=True)

    sheet = commands.add_parser("datasheet", help="sweep the macro at one corner and write its datasheet")
    sheet.add_argument("--corner", default=corners.NOMINAL.name)
    sheet.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    sheet.add_argument("--no-cache", action="store_true")
    sheet.add_argument("--no-report", dest="report", action="store_false", help="leave reports/ untouched")
    sheet.add_argument("--write-model", action="store_true", help="write the fitted model to models/ before proving it")
    sheet.set_defaults(handler=datasheet)

    flat = commands.add_parser("netlist", help="write the macro with its kit cells as one netlist")
    flat.add_argument("path")
    flat.set_defaults(handler=write_netlist)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (vco.SweepError, fit.FitError, engine.EngineError, kit.KitError, decks.DeckError, ValueError) as error:
        print(f"urchin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
