import collections
import csv
import json
import math
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import cell_table  # noqa: E402
from .. import paths  # noqa: E402
from ..liberty import writer  # noqa: E402
from ..simulation import provenance  # noqa: E402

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


def signoff_reference(configuration, corner, folder=None):
    folder = folder or paths.BUILD / "signoff"
    """signoff's verdict, its kit median, every kit comparison entry of one corner and its arcs items."""
    root = Path(folder) / configuration
    data = read_json(root / "report.json", "signoff report")
    try:
        check = data["checks"]["reference"]
        figure = check["figures"][f"kit_median_error_{corner}_plain_pct"]["value"]
        verdict, version = data["verdict"], data["version"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{root / 'report.json'} has no reference figure for {corner}: {error}") from None
    try:
        items = data["checks"]["arcs"]["items"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{root / 'report.json'} has no arcs check with items: {error}") from None
    if not isinstance(items, list):
        raise ReportError(f"{root / 'report.json'} gives the arcs items as {type(items).__name__}, not a list")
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
    return {"median_pct": figure, "verdict": verdict, "version": version, "entries": entries, "arcs": items}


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


def _quoted(text):
    return " ".join(str(text).split()).replace("|", "\\|")


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def arc_label(entry, arc):
    """The arc's pins, and its sense too where another arc of the cell has the same pins."""
    pins = entry["arcs"][arc]
    if list(entry["arcs"].values()).count(pins) == 1:
        return pins
    prefix = pins.replace("-", "_") + "_"
    if not arc.startswith(prefix):
        raise ReportError(f"{entry['name']}: arc {arc} does not begin with its pins {pins}")
    return f"{pins} {arc[len(prefix):]}"


def shared_kit_rows(written):
    """Sentences for arcs that signoff's kit comparison reads as one group."""
    sentences = []
    for entry in written:
        groups = collections.defaultdict(list)
        for arc in entry["worst"]:
            groups[entry["arcs"][arc]].append(arc_label(entry, arc))
        for pins, labels in groups.items():
            if len(labels) > 1:
                sentences.append(f"The {' and '.join(labels)} rows of {entry['name']} share one kit median and kit worst, "
                                 f"because signoff's kit comparison names each of them {pins}.")
    return sentences


def side_rows(entry):
    """One row an arc and side state with how many entries of each table that state gave."""
    where = entry["name"]
    states = entry.get("side_states")
    if not isinstance(states, dict):
        raise ReportError(f"{where}: cells.json gives no side_states")
    if entry["written"] and set(states) != set(entry["arcs"]):
        raise ReportError(f"{where}: side states are given for {sorted(states)}, not for the arcs {sorted(entry['arcs'])}")
    grid = len(entry["index_1"]) * len(entry["index_2"])
    rows = []
    for arc, side in states.items():
        if arc not in entry["arcs"]:
            raise ReportError(f"{where}: side states of {arc}, which is not one of the cell's arcs")
        levels = side.get("states") if isinstance(side, dict) else None
        if not isinstance(levels, list) or not levels or not all(isinstance(state, dict) for state in levels):
            raise ReportError(f"{where} {arc}: side states are {levels!r}, not a list of input levels")
        if "won" not in side:
            if entry["written"] and len(levels) > 1:
                raise ReportError(f"{where} {arc}: {len(levels)} side states but no count of the entries each gave")
            continue
        won = side["won"]
        if not isinstance(won, dict) or set(won) != set(cell_table.TABLES):
            raise ReportError(f"{where} {arc}: won holds {sorted(won) if isinstance(won, dict) else won!r}, "
                              f"not {', '.join(cell_table.TABLES)}")
        for name in cell_table.TABLES:
            counts = won[name]
            if (not isinstance(counts, list) or len(counts) != len(levels)
                    or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in counts)
                    or sum(counts) != grid):
                raise ReportError(f"{where} {arc} {name}: counts {counts!r} are not {len(levels)} counts adding up "
                                  f"to the {grid} entries of the grid")
        for number, state in enumerate(levels):
            text = ", ".join(f"{pin}={level}" for pin, level in state.items()) or "none"
            rows.append(f"| {where} | {arc_label(entry, arc)} | {text} | "
                        + " | ".join(f"{won[name][number]} of {grid}" for name in cell_table.TABLES) + " |")
    return rows


def power_of(entry):
    """Leakage by state and internal energy tables of a written cell, checked for shape."""
    where = entry["name"]
    found = entry.get("power")
    if not isinstance(found, dict):
        raise ReportError(f"{where} is written but cells.json gives its power as {found!r}")
    leakage = found.get("leakage_w")
    if not isinstance(leakage, list) or not leakage:
        raise ReportError(f"{where}: leakage_w is {leakage!r}, not a list of states")
    for state in leakage:
        if not isinstance(state, dict) or not isinstance(state.get("when"), str) or not _number(state.get("power_w")):
            raise ReportError(f"{where}: leakage state {state!r} has no when and finite power_w")
    if len({state["when"] for state in leakage}) != len(leakage):
        raise ReportError(f"{where}: a leakage state is listed twice")
    internal = found.get("internal_j")
    if not isinstance(internal, dict) or not internal:
        raise ReportError(f"{where}: internal_j is {internal!r}, not tables by output pin")
    shape = len(entry["index_1"]), len(entry["index_2"])
    for output, pins in internal.items():
        if not isinstance(pins, dict) or not pins:
            raise ReportError(f"{where} {output}: internal_j gives no related pin")
        for pin, tables in pins.items():
            for name in ("rise_power", "fall_power"):
                rows = tables.get(name) if isinstance(tables, dict) else None
                if (not isinstance(rows, list) or len(rows) != shape[0]
                        or not all(isinstance(row, list) and len(row) == shape[1] and all(map(_number, row)) for row in rows)):
                    raise ReportError(f"{where} {output} from {pin}: {name} is not {shape[0]} by {shape[1]} finite values")
    return found


def power_items(items, written, corner):
    """signoff's leakage and energy items of one corner by cell, kind and state or output."""
    power = {entry["name"]: power_of(entry) for entry in written}
    found = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ReportError(f"signoff's arcs item {item!r} has no name")
        parts = item["name"].split("/", 3)
        if len(parts) < 4 or parts[1] != corner or parts[2] not in ("leakage", "energy"):
            continue
        cell, _, kind, key = parts
        if not isinstance(item.get("status"), str) or not isinstance(item.get("text"), str):
            raise ReportError(f"signoff's item {item['name']} has no status and text")
        if cell not in power:
            raise ReportError(f"signoff judges {item['name']}, but cells.json holds no written cell {cell}")
        if kind == "leakage" and key != "mean" and key not in {state["when"] for state in power[cell]["leakage_w"]}:
            raise ReportError(f"signoff judges {item['name']}, but cells.json holds no leakage state {key} of {cell}")
        if kind == "energy" and key not in power[cell]["internal_j"]:
            raise ReportError(f"signoff judges {item['name']}, but cells.json holds no internal power of output {key}")
        if (cell, kind, key) in found:
            raise ReportError(f"signoff's report holds {item['name']} twice")
        found[cell, kind, key] = item
    return power, found


def _verdict(item):
    return f"{item['status']} | {_quoted(item['text'])}" if item else " | "


def power_lines(written, items, corner):
    power, judged = power_items(items, written, corner)
    lines = []
    for entry in written:
        cell, found = entry["name"], power[entry["name"]]
        leakage = found["leakage_w"]
        mean = sum(state["power_w"] for state in leakage) / len(leakage)
        lines += [f"### {cell}", "", "| State | Leakage | signoff | signoff's text |", "|---|---|---|---|"]
        lines += [f"| {state['when']} | {state['power_w'] * 1e12:.4g} pW | "
                  f"{_verdict(judged.get((cell, 'leakage', state['when'])))} |" for state in leakage]
        lines += [f"| mean | {mean * 1e12:.4g} pW | {_verdict(judged.get((cell, 'leakage', 'mean')))} |", ""]

        slew, load = entry["index_1"][0], entry["index_2"][0]
        if slew != min(entry["index_1"]) or load != min(entry["index_2"]):
            raise ReportError(f"{cell}: the grid does not begin at its smallest slew and load")
        lines += [f"| Output | rise_power + fall_power at {slew:g} ns, {load:g} pF | signoff | signoff's text |",
                  "|---|---|---|---|"]
        for output, pins in found["internal_j"].items():
            energy = ", ".join(f"{pin} {(tables['rise_power'][0][0] + tables['fall_power'][0][0]) * 1e15:.4g} fJ"
                               for pin, tables in pins.items())
            lines.append(f"| {output} | {energy} | {_verdict(judged.get((cell, 'energy', output)))} |")
        lines.append("")
    return lines


def limit_rows(written):
    rows = []
    for entry in written:
        limits = entry.get("output_limits")
        if not isinstance(limits, dict) or not limits:
            raise ReportError(f"the cell summary gives no output limits for {entry['name']}")
        for pin, limit in sorted(limits.items()):
            try:
                load, table, slew = limit["max_capacitance"], limit["table"], limit["slew"]
                setter = "the grid's largest load" if table is None else f"{table} at {slew:g} ns"
                rows.append(f"| {entry['name']} | {pin} | {writer.number(load)} pF | {setter} |")
            except (KeyError, TypeError, ValueError, writer.WriterError) as error:
                raise ReportError(f"the output limit of {entry['name']} {pin} is garbled: {limit!r}") from error
    return rows


def markdown(summary, reference, configuration):
    corner, netlist = summary["corner"], summary["netlist"]
    written = [entry for entry in summary["cells"] if entry["written"]]
    left = [entry for entry in summary["cells"] if not entry["written"]]
    limits = summary["limits"]
    lines = [f"# Cell Liberty from the {netlist} netlists at {corner}", "", provenance.run_line(summary["run"]),
             f"The kit comparison is from `signoff run signoff/{configuration}.toml` ({reference['version']}, "
             f"{reference['verdict']}) on the Liberty of that run.", "",
             f"`{Path(summary['liberty']).name}` holds {len(written)} cells. "
             + (f"Left out: {', '.join(entry['name'] for entry in left)}." if left else "No cell is left out."), "",
             "## Grids and pin capacitance", "",
             "| Cell | Kit grid | Written grid | Rounds | Transients | Holds doubled | Core-seconds | Rise capacitance "
             "| Fall capacitance |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in summary["cells"]:
        kit_1, kit_2 = entry["kit_index"]
        capacitance = entry["capacitance_f"]
        pins = sorted(capacitance)
        rise = ", ".join(f"{pin} {capacitance[pin]['rise'] * 1e15:.3f} fF" for pin in pins)
        fall = ", ".join(f"{pin} {capacitance[pin]['fall'] * 1e15:.3f} fF" for pin in pins)
        lines.append(f"| {entry['name']} | {len(kit_1)} by {len(kit_2)} | {len(entry['index_1'])} by {len(entry['index_2'])} | "
                     f"{len(entry['rounds'])} | {entry['transients']} | {entry['doublings']} | {entry['seconds']:.1f} | "
                     f"{rise} | {fall} |")
    lines += ["", "## Output limits", "",
              "Every pin's max_transition is the kit header's default_max_transition. An output's max_capacitance is "
              "the largest load at which every transition table of the output stays within it at every slew up to it, "
              "by the table's own interpolation, and at most the grid's largest load.", "",
              "| Cell | Output | max_capacitance | Set by |", "|---|---|---|---|", *limit_rows(written)]
    transients = sum(entry["transients"] for entry in summary["cells"])
    seconds = sum(entry["seconds"] for entry in summary["cells"])
    lines += ["", f"In all {transients} transients in {seconds:.1f} core-seconds. A transient is one point of one side state "
              "with both input edges, and a point run again with its hold doubled counts again.",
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
            for name in cell_table.TABLES:
                miss = tables[name]
                pins = entry["arcs"][arc]
                kit = errors.get((entry["name"], pins, name))
                if kit is None:
                    raise ReportError(f"signoff's kit comparison has no {name} of {entry['name']} {pins}")
                worst = kit["worst"]
                lines.append(f"| {entry['name']} | {arc_label(entry, arc)} | {name} | "
                             f"{len(entry['index_1'])} by {len(entry['index_2'])} | "
                             f"{_pct(miss['share'])} ({miss['error_s'] * 1e12:+.2f} ps) | {miss['slew']:g} ns, {miss['load']:g} pF | "
                             f"{100 * kit['median']:.2f}% | {_pct(worst['error'])} | "
                             f"{worst['own_ps']:.2f} ps, {worst['kit_ps']:.2f} ps |")
    lines += ["", *shared_kit_rows(written),
              f"The kit median over all {len(reference['entries'])} entries is {reference['median_pct']:.2f}%, "
              f"against signoff's bound of 25% for plain netlists.", "",
              "## Side states", "",
              "An arc with more than one side state is simulated in each, and every entry of its tables is the largest "
              "of the states' values at that point, the first state winning a tie. The table counts the entries "
              "that each state gave.", ""]
    rows = [row for entry in summary["cells"] for row in side_rows(entry)]
    if rows:
        lines += ["| Cell | Arc | Side state | " + " | ".join(cell_table.TABLES) + " |", "|---|---|---|---|---|---|---|", *rows]
    else:
        lines.append("No arc has more than one side state.")
    lines += ["", "## Leakage and internal power", "",
              "Leakage is that of every input state in ngspice, and the cell's figure is the mean of its states. "
              "The energy of an output is rise_power plus fall_power at the first point of the written grid, "
              "the smallest slew and load, for each related pin. signoff's status and text are quoted for the "
              "states and outputs it judged, and its cells are empty for the others.", "",
              *power_lines(written, reference["arcs"], corner)]
    return "\n".join(lines).rstrip("\n") + "\n"


def write(netlist, corner, configuration, committed=True, signoff_folder=None):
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
