import collections
import csv
import hashlib
import json
import math
import statistics
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from liberty.parser import parse_liberty  # noqa: E402

from . import arcs, cell_table, extract  # noqa: E402
from .. import paths  # noqa: E402
from ..liberty import reader, scan, writer  # noqa: E402
from ..simulation import kit, provenance  # noqa: E402

REFERENCE_COLUMNS = {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"}
KINDS = ("extracted", "plain")
SUMMARY_KEYS = ("netlist", "corner", "run", "liberty", "cells", "limits")

# the point that tests/test_second_cells.py simulates again by hand, a kit grid point of inv_2
SECOND_CELL = "sky130_fd_sc_hd__inv_2"
SECOND_PINS = ("A", "Y")
SECOND_SLEW_NS = 0.0531329
SECOND_LOAD_PF = 0.00435958
DELAYS = ("cell_rise", "cell_fall")

# kit delays near zero give errors of several hundred percent, which would squeeze every other bin into one
KIT_HISTOGRAM_PCT = 60


class ReportError(Exception):
    pass


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{what} {path} does not exist") from None
    except ValueError as error:
        raise ReportError(f"{what} {path} is not JSON: {error}") from None


def summary_of(path, netlist, corner):
    """A cell summary of the given netlist kind and corner, with the keys the report reads first."""
    summary = read_json(path, "cell summary")
    if not isinstance(summary, dict) or any(key not in summary for key in SUMMARY_KEYS):
        raise ReportError(f"cell summary {path} lacks one of {', '.join(SUMMARY_KEYS)}")
    if (summary["netlist"], summary["corner"]) != (netlist, corner):
        raise ReportError(f"cell summary {path} is of the {summary['netlist']} netlists at {summary['corner']}, "
                          f"not {netlist} at {corner}")
    cells = summary["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(entry, dict) and "name" in entry for entry in cells):
        raise ReportError(f"cell summary {path} holds no list of named cells")
    run = summary["run"]
    if not isinstance(run, dict) or any(not isinstance(run.get(key), str) for key in ("command", "commit", "ngspice",
                                                                                        "pdk_digest")):
        raise ReportError(f"cell summary {path} has no whole run record: {run!r}")
    return summary


def reference_bounds(path):
    """signoff's bound on the kit median of each netlist kind, in percent, from a locked limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"signoff limits {path} do not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"signoff limits {path} are not TOML: {error}") from None
    limits = data.get("limits")
    found = {}
    for kind in KINDS:
        value = limits.get(f"reference_{kind}_pct") if isinstance(limits, dict) else None
        if not _number(value) or value <= 0:
            raise ReportError(f"{path} gives reference_{kind}_pct as {value!r}, not a positive number")
        found[kind] = value
    return found


def signoff_reference(configuration, corner, folder=None, kind="plain"):
    """signoff's verdict, its kit median, every kit comparison entry of one corner and its arcs items."""
    folder = folder or paths.BUILD / "signoff"
    root = Path(folder) / configuration
    data = read_json(root / "report.json", "signoff report")
    try:
        check = data["checks"]["reference"]
        figure = check["figures"][f"kit_median_error_{corner}_{kind}_pct"]["value"]
        verdict, version = data["verdict"], data["version"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{root / 'report.json'} has no reference figure for {corner} {kind}: {error}") from None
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
    checks = data["checks"] if isinstance(data["checks"], dict) else {}
    unmet = sorted(name for name, check in checks.items()
                   if not isinstance(check, dict) or check.get("status") not in ("pass", "n/a"))
    return {"median_pct": figure, "verdict": verdict, "version": version, "entries": entries, "arcs": items,
            "inputs": data.get("inputs"), "unmet": unmet}


def signoff_run(configuration, reference):
    """The signoff run by its command, version and verdict, with the checks that did not pass."""
    unmet = f", {', '.join(reference['unmet'])} not passed" if reference["unmet"] else ""
    return f"`signoff run signoff/{configuration}.toml` ({reference['version']}, {reference['verdict']}{unmet})"


def same_liberty(summary, reference, configuration, corner):
    """Fail unless the Liberty that signoff compared at this corner holds exactly the bytes the summary's run wrote."""
    path = paths.ROOT / "signoff" / f"{configuration}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"signoff configuration {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"signoff configuration {path} is not TOML: {error}") from None
    libs = []
    for entry in data.get("corner", []):
        if isinstance(entry, dict) and entry.get("name") == corner:
            libs += entry.get("lib") if isinstance(entry.get("lib"), list) else [entry.get("lib")]
    if len(libs) != 1:
        raise ReportError(f"{path} gives {len(libs)} Liberty files at {corner}, not one")
    inputs = reference["inputs"]
    if not isinstance(inputs, dict) or not isinstance(inputs.get(libs[0]), str):
        raise ReportError(f"signoff's {configuration} report gives no digest of {libs[0]}")
    written = Path(summary["liberty"])
    try:
        digest = hashlib.sha256(written.read_bytes()).hexdigest()
    except OSError as error:
        raise ReportError(f"the Liberty of the {summary['netlist']} run cannot be read: {error}") from None
    if digest != inputs[libs[0]]:
        raise ReportError(f"signoff's {configuration} run compared another {libs[0]} than {written} holds now; "
                          f"run signoff again")


def kit_errors(entries):
    """Median of the absolute error and the entry of largest absolute error, by cell, arc and table."""
    grouped = collections.defaultdict(list)
    for entry in entries:
        grouped[entry["cell"], entry["arc"], entry["table"]].append(entry)
    return {key: {"count": len(group), "median": statistics.median(abs(entry["error"]) for entry in group),
                  "worst": max(group, key=lambda entry: abs(entry["error"]))} for key, group in grouped.items()}


def closer(extracted, plain):
    """The netlist kind whose median error is the smaller as printed, to 0.01%; medians that print alike tie."""
    shown = round(100 * extracted, 2), round(100 * plain, 2)
    if shown[0] < shown[1]:
        return "extracted"
    if shown[1] < shown[0]:
        return "plain"
    return "tie"


def comparison_rows(extracted, plain):
    """Both kinds' kit median and worst of every cell, arc and table in either comparison, and the closer one."""
    errors = {"extracted": kit_errors(extracted), "plain": kit_errors(plain)}
    keys = set(errors["extracted"]) | set(errors["plain"])
    unknown = sorted({key[2] for key in keys} - set(cell_table.TABLES))
    if unknown:
        raise ReportError(f"signoff's kit comparison holds tables {', '.join(unknown)}, not only "
                          f"{', '.join(cell_table.TABLES)}")
    rows = []
    for key in sorted(keys, key=lambda key: (key[0], key[1], cell_table.TABLES.index(key[2]))):
        found = {kind: errors[kind].get(key) for kind in KINDS}
        pick = closer(found["extracted"]["median"], found["plain"]["median"]) if all(found.values()) else None
        rows.append({"cell": key[0], "arc": key[1], "table": key[2], **found, "closer": pick})
    return rows


def cell_medians(extracted, plain):
    """Each cell's median absolute kit error over all its entries, of both kinds, and the closer one."""
    grouped = {kind: collections.defaultdict(list) for kind in KINDS}
    for kind, entries in (("extracted", extracted), ("plain", plain)):
        for entry in entries:
            grouped[kind][entry["cell"]].append(abs(entry["error"]))
    rows = []
    for cell in sorted(set(grouped["extracted"]) | set(grouped["plain"])):
        found = {kind: statistics.median(grouped[kind][cell]) if cell in grouped[kind] else None for kind in KINDS}
        pick = closer(found["extracted"], found["plain"]) if None not in found.values() else None
        rows.append({"cell": cell, **found, "closer": pick})
    return rows


def _median_cell(found):
    return f"{100 * found['median']:.2f}%" if found else "not compared"


def _worst_cell(found):
    return _pct(found["worst"]["error"]) if found else "not compared"


def _share_cell(share):
    return f"{100 * share:.2f}%" if share is not None else "not compared"


def _names(rows, label):
    return ", ".join(label(row) for row in rows)


def closeness_lines(rows, cells, medians):
    """Sentences on whether the extracted netlists came closer to the kit, by how much, and where not."""
    extracted, plain = medians["extracted"], medians["plain"]
    overall = closer(extracted / 100, plain / 100)
    if overall == "extracted":
        first = (f"The extracted netlists came closer to the kit, with a median error of {extracted:.2f}% against "
                 f"{plain:.2f}% for the plain netlists, {plain - extracted:.2f} points less.")
    elif overall == "plain":
        first = (f"The extracted netlists did not come closer to the kit. Their median error is {extracted:.2f}% against "
                 f"{plain:.2f}% for the plain netlists, {extracted - plain:.2f} points more.")
    else:
        first = f"The extracted and plain netlists are equally close to the kit, with a median error of {extracted:.2f}%."
    both = [row for row in rows if row["closer"]]
    count = collections.Counter(row["closer"] for row in both)
    lines = [first + f" The extracted netlists are closer in {count['extracted']} of the {len(both)} tables compared "
             f"for both, the plain netlists in {count['plain']}, and {count['tie'] or 'none'} tie."]
    label = lambda row: f"{row['cell']} {row['arc']} {row['table']} ({100 * row['extracted']['median']:.2f}% extracted, " \
                        f"{100 * row['plain']['median']:.2f}% plain)"
    plain_rows = [row for row in both if row["closer"] == "plain"]
    lines.append(f"The plain netlists are closer in {_names(plain_rows, label)}." if plain_rows
                 else "No table is closer to the kit from the plain netlists.")
    plain_cells = [row for row in cells if row["closer"] == "plain"]
    label = lambda row: f"{row['cell']} ({100 * row['extracted']:.2f}% extracted, {100 * row['plain']:.2f}% plain)"
    lines.append(f"Taken over all its entries, the plain netlists are closer for {_names(plain_cells, label)}."
                 if plain_cells else "Taken over all its entries, no cell is closer from the plain netlists.")
    alone = [row for row in rows if not row["closer"]]
    if alone:
        label = lambda row: (f"{row['cell']} {row['arc']} {row['table']} "
                             f"(only {'extracted' if row['extracted'] else 'plain'})")
        lines.append(f"signoff compared only one kind in {_names(alone, label)}.")
    return lines


def has_junctions(line):
    keys = {word.split("=", 1)[0].lower() for word in line.split("$", 1)[0].split() if "=" in word}
    return {"ad", "as", "pd", "ps"} <= keys


def netlist_figures(names, folder=None):
    """Capacitors, per-net capacitance and devices with junction areas of each cell, extracted and plain."""
    found = {}
    for name in names:
        try:
            extracted = extract.parse(extract.subckt(name, folder), f"extracted {name}")
            shipped = extract.parse(kit.cell_subckt(name), f"kit {name}")
            values = [extract.capacitor(line)[3] for line in extracted.capacitors()]
            nets = extract.net_capacitance(extracted.capacitors())
        except (extract.ExtractError, kit.KitError, arcs.ArcError, OSError) as error:
            raise ReportError(f"{name}: {error}") from None
        internal = sorted(net for net in nets if net not in extracted.ports)
        found[name] = {"nets": [(net, nets[net]) for net in [*extracted.ports, *internal] if net in nets],
                       "capacitors": len(values), "total_f": sum(values),
                       "devices": {"extracted": len(extracted.devices()), "plain": len(shipped.devices())},
                       "junctions": {"extracted": sum(map(has_junctions, extracted.devices())),
                                     "plain": sum(map(has_junctions, shipped.devices()))},
                       "plain_capacitors": len(shipped.capacitors())}
    return found


def netlist_lines(figures):
    lines = ["| Cell | Capacitors | Their sum | Devices with ad, as, pd and ps | Plain capacitors | Plain devices with them |",
             "|---|---|---|---|---|---|"]
    for name, found in figures.items():
        lines.append(f"| {name} | {found['capacitors']} | {found['total_f'] * 1e15:.3f} fF | "
                     f"{found['junctions']['extracted']} of {found['devices']['extracted']} | {found['plain_capacitors']} | "
                     f"{found['junctions']['plain']} of {found['devices']['plain']} |")
    lines += ["", "| Cell | Net | Capacitance |", "|---|---|---|"]
    for name, found in figures.items():
        lines += [f"| {name} | `{net}` | {farads * 1e15:.3f} fF |" for net, farads in found["nets"]]
    return lines


def written_delays(path, cell, pins, slew, load):
    """cell_rise and cell_fall of one arc at one grid point of a written cell Liberty, in seconds."""
    path = Path(path)
    related, output = pins
    try:
        text = path.read_text()
        found = scan.layout(text, path)
        header, templates = reader.read_header(path, found, driver=False)
    except (OSError, UnicodeDecodeError, scan.LibertyError) as error:
        raise ReportError(f"{path}: {error}") from None
    if cell not in found.cells:
        raise ReportError(f"{path} holds no cell {cell}")
    start, end, _ = found.cells[cell]
    try:
        grid = reader.read_cell(path, text, cell, found.cells[cell], templates)
        group = parse_liberty("library (cut) {\n" + text[start:end] + "\n}\n").get_groups("cell")[0]
    except scan.LibertyError as error:
        raise ReportError(str(error)) from None
    except Exception as error:
        raise ReportError(f"{path}: cell {cell} does not parse ({error})") from None
    at = []
    for axis, value, unit in ((grid.index_1, slew, "ns"), (grid.index_2, load, "pF")):
        hits = [number for number, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
        if len(hits) != 1:
            raise ReportError(f"{path}: {value:g} {unit} is not a point of the {cell} grid {list(axis)}")
        at.append(hits[0])

    pins_found = [pin for pin in group.get_groups("pin") if pin.args and scan.name_of(pin.args[0]) == output]
    timings = [timing for pin in pins_found for timing in pin.get_groups("timing")
               if scan.name_of(timing.get("related_pin")) == related]
    if len(timings) != 1:
        raise ReportError(f"{path}: {cell} has {len(timings)} timing groups from {related} to {output}, not one")
    delays = {}
    for name in DELAYS:
        tables = timings[0].get_groups(name)
        if len(tables) != 1:
            raise ReportError(f"{path}: {cell} {related} to {output} has {len(tables)} {name} tables, not one")
        try:
            value = float(tables[0].get_array("values")[at[0]][at[1]])
        except (IndexError, TypeError, ValueError) as error:
            raise ReportError(f"{path}: {cell} {name} has no value at that point ({error})") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {cell} {name} is {value} at that point")
        delays[name] = value * header.time_s
    return delays


def point_lines(delays, liberties):
    slew, load = SECOND_SLEW_NS, SECOND_LOAD_PF
    lines = [f"The delays of {SECOND_CELL} from {SECOND_PINS[0]} to {SECOND_PINS[1]} at {slew:g} ns and {load:g} pF, "
             f"as `{Path(liberties['extracted']).name}` and `{Path(liberties['plain']).name}` give them. "
             "`tests/test_second_cells.py` simulates this kit grid point again by hand from both netlists.", "",
             "| Table | Extracted | Plain | Extracted less plain |", "|---|---|---|---|"]
    for name in DELAYS:
        extracted, plain = delays["extracted"][name], delays["plain"][name]
        lines.append(f"| {name} | {extracted * 1e12:.2f} ps | {plain * 1e12:.2f} ps | "
                     f"{(extracted - plain) * 1e12:+.2f} ps ({_pct((extracted - plain) / plain)}) |")
    return lines


def comparison_lines(comparison, reference, bounds):
    """The sections of the extracted report that set it against the plain netlists."""
    plain = comparison["plain"]
    medians = {"extracted": reference["median_pct"], "plain": plain["median_pct"]}
    rows = comparison_rows(reference["entries"], plain["entries"])
    cells = cell_medians(reference["entries"], plain["entries"])
    lines = ["## Extracted against plain", "",
             f"The plain figures are from a run of their own. {provenance.run_line(comparison['plain_summary']['run'])} "
             f"Their kit comparison is from {signoff_run('cells_plain', plain)}.",
             "", " ".join(closeness_lines(rows, cells, medians)), "",
             "The median signed error over all entries is "
             f"{_pct(statistics.median(entry['error'] for entry in reference['entries']))} for the extracted netlists and "
             f"{_pct(statistics.median(entry['error'] for entry in plain['entries']))} for the plain netlists. "
             "A positive error is a table value above the kit's.", "",
             "| Netlist | Kit median | signoff's bound | Entries |", "|---|---|---|---|"]
    lines += [f"| {kind} | {medians[kind]:.2f}% | {bounds[kind]:g}% | {len(found['entries'])} |"
              for kind, found in (("extracted", reference), ("plain", plain))]
    lines += ["", "A table or cell is closer to the kit from the netlist of the smaller median absolute error. "
              "Medians that print alike, to 0.01%, tie.", "",
              "| Cell | Extracted median | Plain median | Closer |", "|---|---|---|---|"]
    lines += [f"| {row['cell']} | {_share_cell(row['extracted'])} | {_share_cell(row['plain'])} | {row['closer'] or 'neither'} |"
              for row in cells]
    lines += ["", "| Cell | Arc | Table | Extracted median | Extracted worst | Plain median | Plain worst | Closer |",
              "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {row['cell']} | {row['arc']} | {row['table']} | {_median_cell(row['extracted'])} | "
              f"{_worst_cell(row['extracted'])} | {_median_cell(row['plain'])} | {_worst_cell(row['plain'])} | "
              f"{row['closer'] or 'neither'} |" for row in rows]
    lines += ["", "## Extracted capacitance", "",
              "Each capacitor of an extracted netlist counts on both its nets, and one to ground on its other net only, "
              "so the net totals of a cell add up to more than its capacitors. Magic's substrate is joined to VNB. "
              "Junction areas (ad, as, pd and ps) give the drain and source junctions their capacitance.", "",
              *netlist_lines(comparison["netlists"]), "",
              f"## {SECOND_CELL} at the second simulation's point", "",
              *point_lines(comparison["delays"], comparison["liberties"])]
    return lines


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


def clipped(values, limit):
    """Values in percent with those past the limit set onto it, and how many were."""
    shown = [min(max(100 * value, -limit), limit) for value in values]
    return shown, sum(abs(100 * value) > limit for value in values)


def both_histogram(reference, plain, folder):
    name = "kit_error_extracted_plain.png"
    values, beyond = zip(*(clipped([entry["error"] for entry in found["entries"]], KIT_HISTOGRAM_PCT)
                           for found in (reference, plain)))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(values, bins=60, range=(-KIT_HISTOGRAM_PCT, KIT_HISTOGRAM_PCT), histtype="step",
              label=[f"extracted ({beyond[0]} beyond)", f"plain ({beyond[1]} beyond)"])
    axis.set_xlabel("error (%)")
    axis.set_ylabel("entries")
    axis.set_title(f"written table against the kit, entries beyond {KIT_HISTOGRAM_PCT}% in the end bins")
    axis.legend()
    folder.mkdir(parents=True, exist_ok=True)
    figure.savefig(folder / name, dpi=110, bbox_inches="tight")
    plt.close(figure)
    return name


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


def markdown(summary, reference, configuration, bounds, comparison=None):
    corner, netlist = summary["corner"], summary["netlist"]
    written = [entry for entry in summary["cells"] if entry["written"]]
    left = [entry for entry in summary["cells"] if not entry["written"]]
    limits = summary["limits"]
    lines = [f"# Cell Liberty from the {netlist} netlists at {corner}", "", provenance.run_line(summary["run"]),
             f"The kit comparison is from {signoff_run(configuration, reference)} on the Liberty of that run.", "",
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
              f"against signoff's bound of {bounds[netlist]:g}% for {netlist} netlists.", "",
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
    if comparison:
        lines += ["", *comparison_lines(comparison, reference, bounds)]
    return "\n".join(lines).rstrip("\n") + "\n"


def compared(summary, corner, signoff_folder=None, extracted_folder=None):
    """The plain run, its kit comparison, the extracted netlists and the inv_2 delays that the extracted report adds."""
    plain_summary = summary_of(paths.BUILD / "cells" / "plain" / corner / "cells.json", "plain", corner)
    plain = signoff_reference("cells_plain", corner, signoff_folder, "plain")
    same_liberty(plain_summary, plain, "cells_plain", corner)
    liberties = {"extracted": summary["liberty"], "plain": plain_summary["liberty"]}
    return {"plain_summary": plain_summary, "plain": plain,
            "netlists": netlist_figures([entry["name"] for entry in summary["cells"]], extracted_folder),
            "liberties": liberties,
            "delays": {kind: written_delays(path, SECOND_CELL, SECOND_PINS, SECOND_SLEW_NS, SECOND_LOAD_PF)
                       for kind, path in liberties.items()}}


def write(netlist, corner, configuration, committed=True, signoff_folder=None):
    folder = paths.BUILD / "cells" / netlist / corner
    path = folder / "cells.json"
    summary = summary_of(path, netlist, corner)
    reference = signoff_reference(configuration, corner, signoff_folder, netlist)
    same_liberty(summary, reference, configuration, corner)
    bounds = reference_bounds(paths.ROOT / "signoff" / f"{configuration}.limits.toml")
    try:
        comparison = compared(summary, corner, signoff_folder) if netlist == "extracted" else None
        text = markdown(summary, reference, configuration, bounds, comparison)
        names = histograms(summary, reference, folder)
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"a cell summary under {folder.parent.parent} is garbled: {error!r}") from None
    if comparison:
        names.append(both_histogram(reference, comparison["plain"], folder))
    (folder / "report.md").write_text(text + "".join(f"\n![{name}]({name})\n" for name in names))
    target = paths.REPORTS / f"cells_{netlist}_{corner}.md"
    if committed:
        target.write_text(text)
    return target if committed else folder / "report.md"
