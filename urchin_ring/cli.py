import argparse
import shlex
import sys

from . import paths, pending
from .cells import cell_table, extract, grid, library
from .cells import report as cell_report
from .cells import peer as cell_peer
from .liberty import reader, writer
from .simulation import corners, decks, engine, kit, netlist, provenance
from .synth import mapping
from .vco import enable, fit, macro, macro_check, pins, playback, report, sdf_read, sweep, verilog
from .vco.datasheet import build


def datasheet(arguments):
    corner = corners.parse(arguments.corner)
    folder = paths.BUILD / "datasheet" / corner.name
    netlist_path = sweep.flat_netlist()
    netlist.write_flat(paths.BUILD / "signoff" / f"{netlist.MACRO}.spice")
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        record = provenance.run_record(" ".join(["urchin", *map(shlex.quote, sys.argv[1:])]), simulator.ngspice_version(), corner.process)
        data = build(simulator, corner, record, netlist_path, arguments.write_model)
    committed = paths.REPORTS / f"datasheet_{corner.name}.md" if arguments.report else None
    print(report.write_datasheet(data, folder, committed))
    for failure in data["failures"]:
        print(f"urchin: {failure}", file=sys.stderr)
    return 1 if data["failures"] else 0


def cell_library(arguments):
    corner = corners.parse(arguments.corner)
    command = " ".join(["urchin", *map(shlex.quote, sys.argv[1:])])
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        record = provenance.run_record(command, simulator.ngspice_version(), corner.process)
        data = library.build(simulator, arguments.netlist, corner, record, arguments.cell or None, arguments.out)
    print(data["liberty"])
    if data["refused"]:
        print(f"urchin: {'; '.join(data['refused'])}, so the Liberty is written under build/ and liberty/ is kept",
              file=sys.stderr)
    code = 0
    for entry in data["cells"]:
        if entry["written"]:
            continue
        for failure in entry["failures"]:
            print(f"urchin: {entry['name']}: {failure}", file=sys.stderr)
            code = 1
        if entry["left_out"]:
            worst = max((miss for tables in entry["worst"].values() for miss in tables.values()), key=lambda miss: abs(miss["share"]))
            print(f"urchin: {entry['name']} is left out, a table misses its midpoint by {worst['share']:+.2%} "
                  f"({worst['error_s'] * 1e12:+.2f} ps)", file=sys.stderr)
        if entry["over_limit"]:
            over = entry["over_limit"]
            print(f"urchin: {entry['name']} is left out, {over['table']} is {over['transition']:g} ns at slew "
                  f"{over['slew']:g} ns and the smallest load {over['load']:g} pF, past max_transition "
                  f"{over['max_transition']:g} ns", file=sys.stderr)
    missing = library.unlisted(arguments.netlist, data["cells"], pending.path().read_text())
    if missing:
        print(f"urchin: {', '.join(missing)} left out of the Liberty but not on signoff/pending", file=sys.stderr)
        code = 1
    return code


def macro_liberty(arguments):
    corner = corners.parse(arguments.corner)
    command = " ".join(["urchin", *map(shlex.quote, sys.argv[1:])])
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        record = provenance.run_record(command, simulator.ngspice_version(), corner.process)
        summary = macro.build(simulator, corner, record, arguments.out)
    if summary["liberty"]:
        print(summary["liberty"])
    for failure in summary["failures"]:
        print(f"urchin: {failure}", file=sys.stderr)
    if summary["failures"] and summary["liberty"]:
        print(f"urchin: the Liberty is written under {macro.summary_path(corner.name).parent} and liberty/ is kept",
              file=sys.stderr)
    return 1 if summary["failures"] else 0


def check_macro(arguments):
    corner = corners.parse(arguments.corner)
    path = arguments.liberty or macro.path(corner.name)
    parts = ("tables", "pins") if arguments.part == "all" else (arguments.part,)
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        result = macro_check.check(simulator, corner, path, pending.path().read_text(), parts)
    macro_check.write(result, macro.summary_path(corner.name).parent)
    print(macro_check.summary(result))
    for line in macro_check.failures(result):
        print(f"urchin: {line}", file=sys.stderr)
    return 0 if result["ok"] else 1


def verilog_model(arguments):
    corner = corners.parse(arguments.corner)
    command = " ".join(["urchin", *map(shlex.quote, sys.argv[1:])])
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        record = provenance.run_record(command, simulator.ngspice_version(), corner.process)
        summary = verilog.build(simulator, corner, record, arguments.out, arguments.leave_out or ())
    for path in summary["written"]:
        print(path)
    for failure in summary["failures"]:
        print(f"urchin: {failure}", file=sys.stderr)
    return 1 if summary["failures"] else 0


def play_back(arguments):
    corner = corners.parse(arguments.corner)
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        result = playback.check(simulator, corner)
    playback.write(result, corner.name)
    for setting in result["settings"]:
        for mode, found in setting["modes"].items():
            for entry, tabled in zip(found.get("entries", [])[1:], found.get("table", [])):
                ok = entry["ok"] and tabled["ok"]
                print(f"{setting['vctrl']:4.2f} V  {mode:7}  {entry['figure']:8} Icarus {entry['played_s'] * 1e12:12.3f} ps  "
                      f"table {tabled['error_fs']:+3d} fs  ngspice {entry['run_s'] * 1e12:12.3f} ps  {entry['share']:+7.3%}  "
                      f"{'ok' if ok else 'MISS'}")
        if setting.get("left_out"):
            print(f"{setting['vctrl']:4.2f} V  left out, on the pending list")
    for failure in result["failures"]:
        print(f"urchin: playback: {failure}", file=sys.stderr)
    return 0 if result["ok"] else 1


def read_sdf(arguments):
    corner = corners.parse(arguments.corner)
    liberty = macro.path(corner.name)
    failed = 0
    for vctrl in verilog.SETTINGS:
        sdf = verilog.sdf_path(corner.name, vctrl)
        if not sdf.is_file():
            print(f"urchin: {sdf} is missing", file=sys.stderr)
            failed += 1
            continue
        try:
            values = sdf_read.read(liberty, sdf)
        except sdf_read.ReadError as error:
            print(f"urchin: {sdf.name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{sdf.name}: both EN to OUT arcs annotated, rise {values['rise']:.3f} ps, fall {values['fall']:.3f} ps")
    return 1 if failed else 0


def map_and_prove(arguments):
    listed = pending.path().read_text()
    code = 0
    for liberty in mapping.liberty_files():
        result = mapping.map_liberty(liberty, listed)
        for cell, row in zip(result["absent"], result["misses"]):
            print(f"{liberty.name}: miss {row}, the Liberty holds no {cell}, so the design is not mapped on it")
        for row in result["unlisted"]:
            print(f"urchin: {row} is not on signoff/pending", file=sys.stderr)
            code = 1
        for failure in result["failures"]:
            print(f"urchin: {liberty.name}: {failure}", file=sys.stderr)
            code = 1
        if result["misses"] or result["failures"]:
            continue
        print(f"{liberty.name}: mapped and proven equivalent ({result['equiv_cells']} $equiv cells), "
              f"{result['seconds']:.2f} s in Yosys")
        for cell, count in sorted(result["counts"].items()):
            print(f"  {cell:<28}{count}")
    return code


def cells_report(arguments):
    corner = corners.parse(arguments.corner)
    print(cell_report.write(arguments.netlist, corner.name, f"cells_{arguments.netlist}", committed=arguments.report))
    return 0


def cells_peer(arguments):
    corner = corners.parse(arguments.corner)
    with engine.Engine(jobs=arguments.jobs, cache=not arguments.no_cache) as simulator:
        result = cell_peer.check(simulator, arguments.netlist, corner)
    cell_peer.write(result)
    print("\n".join(cell_peer.lines(result)))
    for failure in result["failures"]:
        print(f"urchin: cells-peer: {failure}", file=sys.stderr)
    return 0 if result["ok"] else 1


def pending_check(arguments):
    listed = pending.path()
    try:
        text = listed.read_text()
    except OSError as error:
        raise pending.PendingError(f"{listed} cannot be read ({error.strerror})") from None
    try:
        rows = pending.accuracy_rows(text, pending.configurations(listed.parent))
    except pending.PendingError as error:
        raise pending.PendingError(f"{listed}: {error}") from None
    for row in rows:
        print(f"urchin: {row} holds an accuracy check, which must pass and never stand in {listed.name}", file=sys.stderr)
    if not rows:
        print(f"no row of {listed} holds an accuracy check")
    return 1 if rows else 0


def extract_cells(arguments):
    return extract.main(arguments.cell or None, arguments.jobs)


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

    lib = commands.add_parser("cells", help="characterise the kit cells at a kit corner and write their Liberty")
    lib.add_argument("--netlist", choices=library.NETLISTS, default="plain")
    lib.add_argument("--corner", default=corners.KIT_REFERENCE.name)
    lib.add_argument("--cell", action="append", help="one cell of the cell table (default: all)")
    lib.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    lib.add_argument("--no-cache", action="store_true")
    lib.add_argument("--out", default=None, help="folder for the Liberty file (default: liberty/ after a whole run, else build/)")
    lib.set_defaults(handler=cell_library)

    layout = commands.add_parser("extract", help="extract the kit cells from their layouts with Magic and compare them with Netgen")
    layout.add_argument("--cell", action="append", help="one cell of the cell table (default: all)")
    layout.add_argument("--jobs", type=int, default=None, help="Magic processes at once (default: all cores)")
    layout.set_defaults(handler=extract_cells)

    summary = commands.add_parser("cells-report", help="report the cell Liberty with signoff's kit comparison")
    summary.add_argument("--netlist", choices=library.NETLISTS, default="plain")
    summary.add_argument("--corner", default=corners.KIT_REFERENCE.name)
    summary.add_argument("--no-report", dest="report", action="store_false", help="leave reports/ untouched")
    summary.set_defaults(handler=cells_report)

    second = commands.add_parser("cells-peer", help="run one delay and one transition of each kit cell through InSpice beside the engine")
    second.add_argument("--netlist", choices=library.NETLISTS, default="plain")
    second.add_argument("--corner", default=corners.KIT_REFERENCE.name)
    second.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    second.add_argument("--no-cache", action="store_true")
    second.set_defaults(handler=cells_peer)

    block = commands.add_parser("macro", help="characterise the macro's EN to OUT groups and pins and write its Liberty")
    block.add_argument("--corner", default=corners.NOMINAL.name)
    block.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    block.add_argument("--no-cache", action="store_true")
    block.add_argument("--out", default=None, help="folder for the Liberty file (default: liberty/)")
    block.set_defaults(handler=macro_liberty)

    own = commands.add_parser("macro-check", help="check the macro Liberty's tables, senses and pin capacitances against fresh runs")
    own.add_argument("--corner", default=corners.NOMINAL.name)
    own.add_argument("--liberty", default=None, help="the file to check (default: liberty/urchin_vco__CORNER.lib)")
    own.add_argument("--part", choices=("all", "tables", "pins"), default="all")
    own.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    own.add_argument("--no-cache", action="store_true")
    own.set_defaults(handler=check_macro)

    model = commands.add_parser("verilog", help="run the first OUT edges at every setting and write the Verilog model and SDF")
    model.add_argument("--corner", default=corners.NOMINAL.name)
    model.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    model.add_argument("--no-cache", action="store_true")
    model.add_argument("--out", default=None, help="folder for the model and SDF (default: models/)")
    model.add_argument("--leave-out", type=float, action="append", help="a VCTRL setting to leave out of the table")
    model.set_defaults(handler=verilog_model)

    played = commands.add_parser("playback", help="play the committed model and SDF back in Icarus against ngspice")
    played.add_argument("--corner", default=corners.NOMINAL.name)
    played.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    played.add_argument("--no-cache", action="store_true")
    played.set_defaults(handler=play_back)

    annotated = commands.add_parser("sdf-read", help="have OpenSTA read every committed SDF with the macro Liberty")
    annotated.add_argument("--corner", default=corners.NOMINAL.name)
    annotated.set_defaults(handler=read_sdf)

    mapped = commands.add_parser("map", help="map the enable-and-select design on every cell Liberty and prove it equivalent")
    mapped.set_defaults(handler=map_and_prove)

    flat = commands.add_parser("netlist", help="write the macro with its kit cells as one netlist")
    flat.add_argument("path")
    flat.set_defaults(handler=write_netlist)

    listed = commands.add_parser("pending", help="fail when signoff/pending holds a reference, arcs or spec row of a configuration")
    listed.set_defaults(handler=pending_check)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (paths.RootError, engine.EngineError, engine.result_cache.CacheError, kit.KitError, decks.DeckError,
            sweep.SweepError, fit.FitError, reader.LibertyError, writer.WriterError, cell_table.CellTableError, grid.GridError,
            library.LibraryError, extract.ExtractError, cell_report.ReportError, cell_peer.PeerError, enable.EnableError, pins.PinError, macro.MacroError, macro_check.CheckError, verilog.VerilogError, playback.PlaybackError, sdf_read.ReadError, mapping.MappingError, pending.PendingError, ValueError) as error:
        print(f"urchin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
