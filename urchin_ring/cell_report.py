import collections
import csv
import json
import math
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import cells, paths, report  # noqa: E402

SIGNOFF_FOLDER = paths.BUILD / "signoff"
REFERENCE_COLUMNS = {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"}


class ReportError(Exception):
    pass


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{what} {path} does not exist") from None
    except ValueError as error:
        raise ReportError(f"{what} {path} is not JSON: {error}") from None


def signoff_reference(configuration, corner, folder=SIGNOFF_FOLDER):
    """signoff's verdict, its kit median and every kit comparison entry of one corner."""
    root = Path(folder) / configuration
    data = read_json(root / "report.json", "signoff report")
    try:
        check = data["checks"]["reference"]
        figure = check["figures"][f"kit_median_error_{corner}_plain_pct"]["value"]
        verdict, version = data["verdict"], data["version"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{root / 'report.json'} has no reference figure for {corner}: {error}") from None
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise ReportError(f"{root / 'report.json'} gives the kit median for {corner} as {figure!r}, not a number")
    path = root / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise ReportError(f"signoff's kit comparison {path} does not exist")
    entries = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if set(reader.fieldnames or ()) != REFERENCE_COLUMNS:
            raise ReportError(f"{path} has columns {reader.fieldnames}, not {sorted(REFERENCE_COLUMNS)}")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise ReportError(f"{path}:{number}: own_ps {own} against kit_ps {kit} gives no error")
            entries.append({**row, "own_ps": own, "kit_ps": kit, "error": (own - kit) / abs(kit)})
    if not entries:
        raise ReportError(f"{path} holds no entry")
    return {"median_pct": figure, "verdict": verdict, "version": version, "entries": entries}


def kit_errors(entries):
    """Median of the absolute error and the entry of largest absolute error, by cell, arc and table."""
    grouped = collections.defaultdict(list)
    for entry in entries:
        grouped[entry["cell"], entry["arc"], entry["table"]].append(entry)
    return {key: {"count": len(group), "median": statistics.median(abs(entry["error"]) for entry in group),
                  "worst": max(group, key=lambda entry: abs(entry["error"]))} for key, group in grouped.items()}


def midpoint_errors(summary):
    """Every midpoint of the last round, as shares of the simulated value."""
    found = []
    for entry in summary["cells"]:
        for tables in entry["midpoints"].values():
            for points in tables.values():
                found += [(interpolated - simulated) / abs(simulated) for _, _, simulated, interpolated in points if simulated]
    return found


def histograms(summary, reference, folder):
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for name, values, title in (("midpoint_error.png", midpoint_errors(summary), "written table against ngspice at midpoints"),
                                ("kit_error.png", [entry["error"] for entry in reference["entries"]], "written table against the kit")):
        figure, axis = plt.subplots(figsize=(6, 3.5))
        axis.hist([100 * value for value in values], bins=60)
        axis.set_xlabel("error (%)")
        axis.set_ylabel("entries")
        axis.set_title(title)
        figure.savefig(folder / name, dpi=110, bbox_inches="tight")
        plt.close(figure)
        names.append(name)
    return names


def _pct(share):
    return f"{100 * share:+.2f}%"


def markdown(summary, reference, configuration):
    corner, netlist = summary["corner"], summary["netlist"]
    written = [entry for entry in summary["cells"] if entry["written"]]
    left = [entry for entry in summary["cells"] if not entry["written"]]
    limits = summary["limits"]
    lines = [f"# Cell Liberty from the {netlist} netlists at {corner}", "", report.run_line(summary["run"]),
             f"The kit comparison is from `signoff run signoff/{configuration}.toml` ({reference['version']}, "
             f"{reference['verdict']}) on the Liberty of that run.", "",
             f"`{Path(summary['liberty']).name}` holds {len(written)} cells. "
             + (f"Left out: {', '.join(entry['name'] for entry in left)}." if left else "No cell is left out."), "",
             "## Grids and pin capacitance", "",
             "| Cell | Kit grid | Written grid | Rounds | Transients | Core-seconds | Rise capacitance | Fall capacitance |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in summary["cells"]:
        kit_1, kit_2 = entry["kit_index"]
        capacitance = entry["capacitance_f"]
        pins = sorted(capacitance)
        rise = ", ".join(f"{pin} {capacitance[pin]['rise'] * 1e15:.3f} fF" for pin in pins)
        fall = ", ".join(f"{pin} {capacitance[pin]['fall'] * 1e15:.3f} fF" for pin in pins)
        lines.append(f"| {entry['name']} | {len(kit_1)} by {len(kit_2)} | {len(entry['index_1'])} by {len(entry['index_2'])} | "
                     f"{len(entry['rounds'])} | {entry['transients']} | {entry['seconds']:.1f} | {rise} | {fall} |")
    transients = sum(entry["transients"] for entry in summary["cells"])
    seconds = sum(entry["seconds"] for entry in summary["cells"])
    lines += ["", f"In all {transients} transients in {seconds:.1f} core-seconds, each transient one point with both input edges.",
              "", "## Tables", "",
              f"The midpoint error is that of the written table's bilinear interpolation against ngspice at the axis midpoints "
              f"of the last round, the one furthest past {100 * limits['leave_out_share']:g}% and "
              f"{limits['leave_out_s'] * 1e12:g} ps. The kit error is that of the written table against the kit's table "
              f"at the written grid points, as signoff reads both.", "",
              "| Cell | Arc | Table | Grid | Midpoint error | at slew, load | Kit median | Kit worst | own and kit at that entry |",
              "|---|---|---|---|---|---|---|---|---|"]
    errors = kit_errors(reference["entries"])
    for entry in written:
        for arc, tables in entry["worst"].items():
            for name in cells.TABLES:
                miss = tables[name]
                pins = entry["arcs"][arc]
                kit = errors.get((entry["name"], pins, name))
                if kit is None:
                    raise ReportError(f"signoff's kit comparison has no {name} of {entry['name']} {pins}")
                worst = kit["worst"]
                lines.append(f"| {entry['name']} | {pins} | {name} | {len(entry['index_1'])} by {len(entry['index_2'])} | "
                             f"{_pct(miss['share'])} ({miss['error_s'] * 1e12:+.2f} ps) | {miss['slew']:g} ns, {miss['load']:g} pF | "
                             f"{100 * kit['median']:.2f}% | {_pct(worst['error'])} | "
                             f"{worst['own_ps']:.2f} ps, {worst['kit_ps']:.2f} ps |")
    lines += ["", f"The kit median over all {len(reference['entries'])} entries is {reference['median_pct']:.2f}%, "
              f"against signoff's bound of 25% for plain netlists.", ""]
    return "\n".join(lines)


def write(netlist, corner, configuration, committed=True, signoff_folder=SIGNOFF_FOLDER):
    folder = paths.BUILD / "cells" / netlist / corner
    summary = read_json(folder / "cells.json", "cell summary")
    reference = signoff_reference(configuration, corner, signoff_folder)
    names = histograms(summary, reference, folder)
    text = markdown(summary, reference, configuration)
    (folder / "report.md").write_text(text + "".join(f"\n![{name}]({name})\n" for name in names))
    target = paths.REPORTS / f"cells_{netlist}_{corner}.md"
    if committed:
        target.write_text(text)
    return target if committed else folder / "report.md"
