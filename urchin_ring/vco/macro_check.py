import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import enable, macro, pins
from .. import pending
from ..cells import grid
from ..liberty import reader, scan
from ..simulation import decks, kit, netlist
from ..simulation.engine import Job

# the arc bound of the statement of work
SHARE = 0.05
SECONDS = 2e-12

# pin capacitances against a second measurement
FACTOR = 1.35

# off-grid points, as shares of an interval
OFF = 1 / 3
LAST = 2 / 3

STEP_S = enable.MAX_STEP_S / 2
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Table:
    name: str
    slews: list
    loads: list
    rows: list

    @property
    def edge(self):
        return self.name.removeprefix("cell_").removesuffix("_transition")

    @property
    def kind(self):
        return "delay" if self.name.startswith("cell_") else "transition"


@dataclasses.dataclass
class Group:
    related_pin: str
    timing_sense: str
    tables: dict

    @property
    def edge(self):
        edges = {table.edge for table in self.tables.values()}
        if len(edges) != 1:
            raise CheckError(f"a timing group from {self.related_pin} holds tables of {' and '.join(sorted(edges)) or 'no'} edge")
        return edges.pop()


@dataclasses.dataclass
class Macro:
    header: object
    pins: dict
    groups: list


# reading the written file

def text_of(value):
    found = scan.name_of(value)
    return found


def number(value, label):
    found = reader.number_of(value)
    if found is None:
        raise CheckError(f"{label} {value!r} is not a number")
    return found


def axis(table, key, label):
    try:
        values = [float(item) for item in np.asarray(table.get_array(key), dtype=float).ravel()]
    except Exception as error:
        raise CheckError(f"{label}: {key} can't be read ({error})") from None
    grid.check_axis(values, f"{label} {key}")
    return values


def read_table(group, name, templates, label):
    found = group.get_groups(name)
    if len(found) != 1:
        raise CheckError(f"{label} holds {len(found)} {name} tables, not one")
    table = found[0]
    template = text_of(table.args[0]) if table.args else None
    variables = templates.get(template)
    index_1, index_2 = axis(table, "index_1", f"{label} {name}"), axis(table, "index_2", f"{label} {name}")
    try:
        values = np.asarray(table.get_array("values"), dtype=float)
    except Exception as error:
        raise CheckError(f"{label} {name}: values can't be read ({error})") from None
    if values.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(values)):
        raise CheckError(f"{label} {name}: values are {values.shape}, not {len(index_1)} by {len(index_2)} finite numbers")
    if variables == VARIABLES:
        return Table(name, index_1, index_2, values.tolist())
    if variables == VARIABLES[::-1]:
        return Table(name, index_2, index_1, values.T.tolist())
    raise CheckError(f"{label} {name}: template {template!r} indexes {variables}, not transition and load")


def read(path, cell=macro.CELL):
    """Header, pins and EN to OUT groups of a written macro Liberty."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} cannot be read ({error})") from None
    try:
        found = scan.layout(text, path)
        header, templates = reader.read_header(path, found, driver=False)
    except scan.LibertyError as error:
        raise CheckError(str(error)) from None
    if cell not in found.cells:
        raise CheckError(f"{path}: no cell {cell}")
    start, end, _ = found.cells[cell]
    try:
        group = parse_liberty("library (cut) {\n" + text[start:end] + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise CheckError(f"{path}: cell {cell} does not parse ({error})") from None

    pins_found, groups = {}, []
    for pin in group.get_groups("pin"):
        name = text_of(pin.args[0]) if pin.args else None
        if not name or name in pins_found:
            raise CheckError(f"{path}: a pin of {cell} has no name or is given twice")
        entry = {"direction": text_of(pin.get("direction"))}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin.get(key) is not None:
                entry[key] = number(pin.get(key), f"{path}: pin {name} {key}")
        pins_found[name] = entry
        for timing in pin.get_groups("timing"):
            label = f"{path}: pin {name} timing from {text_of(timing.get('related_pin'))}"
            tables = {}
            for kind in reader.TIMING_TABLES:
                if timing.get_groups(kind):
                    tables[kind] = read_table(timing, kind, templates, label)
            groups.append(Group(text_of(timing.get("related_pin")), text_of(timing.get("timing_sense")), tables))
    return Macro(header, pins_found, groups)


# the table check

def between(values, index, share):
    return grid.rounded(values[index] + share * (values[index + 1] - values[index]))


def check_points(slews, loads):
    """A grid point, off the grid in each axis and in both, and in the last interval of both, in library units."""
    i, j = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    return [("grid point", slews[i], loads[j]),
            ("off the grid in slew", between(slews, i, OFF), loads[j]),
            ("off the grid in load", slews[i], between(loads, j, OFF)),
            ("off the grid in both", between(slews, i, OFF), between(loads, j, OFF)),
            ("last interval", between(slews, len(slews) - 2, LAST), between(loads, len(loads) - 2, LAST))]


def seconds(table, header):
    scale = header.time_s * (header.slew_derate_from_library if table.kind == "transition" else 1.0)
    return [[value * scale for value in row] for row in table.rows]


def en_groups(found, corner, listed):
    """The EN to OUT groups by edge; an edge without a group must stand on the pending list."""
    by_edge = {}
    for group in found.groups:
        if group.related_pin != "EN":
            raise CheckError(f"a timing group of the macro is related to {group.related_pin}, not EN")
        edge = group.edge
        for name in (f"cell_{edge}", f"{edge}_transition"):
            if name not in group.tables:
                raise CheckError(f"the EN to OUT {edge} group has no {name} table")
        if edge in by_edge:
            raise CheckError(f"two EN to OUT groups hold {edge} tables")
        by_edge[edge] = group
    rows = set(pending.keys(listed))
    for edge in ("fall", "rise"):
        row = macro.PENDING_ROW.format(corner=corner, edge=edge)
        if edge not in by_edge and row not in rows:
            raise CheckError(f"the EN to OUT {edge} group is missing and {row} is not on the pending list")
    return by_edge


def table_misses(found, groups, direct):
    """Every table of every group against the direct runs {(slew, load): figures}, one entry a table and point."""
    entries = []
    for edge, group in sorted(groups.items()):
        for table in group.tables.values():
            values = seconds(table, found.header)
            for (label, slew, load), figures in direct.items():
                simulated = figures[table.kind][table.edge]
                try:
                    interpolated = grid.bilinear(table.slews, table.loads, values, slew, load)
                except grid.GridError as error:
                    raise CheckError(f"{table.name}: {error}") from None
                miss = grid.Miss(slew, load, simulated, interpolated)
                entries.append({"table": table.name, "point": label, "slew": slew, "load": load, "simulated_s": simulated,
                                "interpolated_s": interpolated, "error_s": miss.error_s, "share": miss.share,
                                "ok": not miss.beyond(SHARE, SECONDS)})
    return entries


# the pin check

def sense_misses(groups, measured):
    """Each group's written sense against the sense of its edge, and its edge against the edges of a fresh run."""
    entries = []
    for edge, group in sorted(groups.items()):
        wanted = enable.sense(edge)
        order = "first" if edge == measured else "second"
        entries.append({"group": f"cell_{edge}", "written": group.timing_sense, "measured": wanted, "order": order,
                        "ok": group.timing_sense == wanted})
    return entries


def ratio(written, second):
    if not (math.isfinite(written) and math.isfinite(second)) or written <= 0 or second <= 0:
        return math.inf
    return max(written / second, second / written)


def capacitance_misses(found, second):
    """Each written capacitance of EN and VCTRL, in farads by the header, against the second measurement."""
    entries = []
    for pin, figures in second.items():
        if pin not in found.pins:
            raise CheckError(f"the macro has no pin {pin}")
        written = found.pins[pin]
        if "capacitance" not in written:
            raise CheckError(f"pin {pin} has no capacitance")
        for key, value in figures.items():
            if key not in written:
                continue
            farads = written[key] * found.header.capacitance_f
            entries.append({"pin": pin, "figure": key, "written_f": farads, "second_f": value,
                            "ratio": ratio(farads, value), "ok": ratio(farads, value) <= FACTOR})
    return entries


# direct runs

def check_job(corner, found, text, slew, load, label):
    header = found.header
    ramp = header.ramp_s(slew, "rise")
    levels = {name: f"{share * corner.vdd:.6g}" for name, share in enable.shares(header).items()}
    deck = decks.render("vco_enable_check.sp.j2", corner=corner.name, vctrl=f"{enable.VCTRL:g}",
                        models=kit.models(corner.process).lines(), netlist=text, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                        slew=f"{slew:g}", load=f"{load:g}", load_f=enable.printed(load * header.capacitance_f),
                        start=enable.printed(enable.START_S), ramp_end=enable.printed(enable.START_S + ramp), levels=levels,
                        step=enable.printed(STEP_S), stop=enable.printed(enable.stop_time(ramp, 1)))
    return Job(f"urchin_vco/{corner.name}/EN/check/{label.replace(' ', '_')}", deck, "urchin_ring.vco.macro_check:reduce_check",
               corner.temp, corner.vdd, (("vdd", corner.vdd),))


def reduce_check(reader_, options):
    vdd = float(options["vdd"])
    value = {name: float(reader_.get(name)[0]) for name in ("out_rest", "t_en", "t_fall", "t_rise", "fall_transition",
                                                            "rise_transition")}
    if abs(value["out_rest"] - vdd) <= enable.REST_SHARE * vdd:
        first = "fall"
    elif abs(value["out_rest"]) <= enable.REST_SHARE * vdd:
        first = "rise"
    else:
        raise CheckError(f"OUT is {value['out_rest']:.4g} V before EN rises, not at a rail")
    if not value[f"t_{first}"] < value[f"t_{enable.other(first)}"]:
        raise CheckError(f"OUT rests at {value['out_rest']:.4g} V but its first edge is not a {first}")
    return {"first_edge": first, "delay": {edge: value[f"t_{edge}"] - value["t_en"] for edge in ("fall", "rise")},
            "transition": {edge: value[f"{edge}_transition"] for edge in ("fall", "rise")}}


reduce_check.version = 1


def direct_runs(engine, corner, found, text, points):
    jobs = [check_job(corner, found, text, slew, load, label) for label, slew, load in points]
    results = engine.run(jobs)
    failed = [result.error for result in results if not result.ok]
    if failed:
        raise CheckError(failed[0])
    return {point: result.value for point, result in zip(points, results)}


def check(engine, corner, path, listed, parts=("tables", "pins")):
    """The own check of a written macro Liberty: its tables against direct runs, its senses and pin capacitances
    against fresh runs. Gives the entries and whether every one passed."""
    found = read(path)
    groups = en_groups(found, corner.name, listed)
    if not groups:
        raise CheckError("the macro Liberty holds no EN to OUT group")
    first_table = next(iter(next(iter(groups.values())).tables.values()))
    slews, loads = first_table.slews, first_table.loads
    text = netlist.flat()
    points = check_points(slews, loads)
    direct = direct_runs(engine, corner, found, text, points)
    report = {"liberty": str(path), "corner": corner.name, "share": SHARE, "seconds": SECONDS, "factor": FACTOR,
              "points": [list(point) for point in points]}
    if "tables" in parts:
        report["tables"] = table_misses(found, groups, direct)
    if "pins" in parts:
        fresh = direct[points[0]]
        report["first_edge"] = fresh["first_edge"]
        report["senses"] = sense_misses(groups, fresh["first_edge"])
        period = 2 * abs(fresh["delay"]["rise"] - fresh["delay"]["fall"])
        en = pins.en_capacitance(engine, corner, found.header, text, period, slews[len(slews) // 2], drive="current")
        vctrl = pins.vctrl_ac(engine, corner, text)
        second = {"EN": {"capacitance": (en["rise_f"] + en["fall_f"]) / 2, "rise_capacitance": en["rise_f"],
                         "fall_capacitance": en["fall_f"]},
                  "VCTRL": {"capacitance": vctrl, "rise_capacitance": vctrl, "fall_capacitance": vctrl}}
        report["capacitance"] = capacitance_misses(found, second)
    report["ok"] = all(entry["ok"] for key in ("tables", "senses", "capacitance") for entry in report.get(key, []))
    return report


def write(report, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.json").write_text(json.dumps(report, indent=1) + "\n")


def summary(report):
    lines = [f"macro check of {report['liberty']} at {report['corner']}: {'passed' if report['ok'] else 'failed'}"]
    for entry in report.get("tables", []):
        lines.append(f"  {entry['table']:16} {entry['point']:22} slew {entry['slew']:<10g} load {entry['load']:<10g} "
                     f"table {entry['interpolated_s'] * 1e12:9.3f} ps  run {entry['simulated_s'] * 1e12:9.3f} ps  "
                     f"{entry['share']:+7.2%}  {'ok' if entry['ok'] else 'MISS'}")
    for entry in report.get("senses", []):
        lines.append(f"  timing_sense of {entry['group']:10} written {entry['written']}, its edge gives {entry['measured']} "
                     f"({entry['order']} edge after EN rises)  {'ok' if entry['ok'] else 'MISS'}")
    for entry in report.get("capacitance", []):
        lines.append(f"  {entry['pin']} {entry['figure']:17} written {entry['written_f'] * 1e15:9.4f} fF  second "
                     f"{entry['second_f'] * 1e15:9.4f} fF  ratio {entry['ratio']:.3f}  {'ok' if entry['ok'] else 'MISS'}")
    return "\n".join(lines)


def failures(report):
    found = []
    for entry in report.get("tables", []):
        if not entry["ok"]:
            found.append(f"{entry['table']} misses the direct run {entry['point']} ({entry['slew']:g}, {entry['load']:g}) by "
                         f"{entry['share']:+.2%} ({entry['error_s'] * 1e12:+.2f} ps), past {SHARE:.0%} and {SECONDS * 1e12:g} ps")
    for entry in report.get("senses", []):
        if not entry["ok"]:
            found.append(f"timing_sense of the EN to OUT {entry['group']} group is {entry['written']}, "
                         f"but its edge after EN rises gives {entry['measured']}")
    for entry in report.get("capacitance", []):
        if not entry["ok"]:
            found.append(f"{entry['pin']} {entry['figure']} lies outside a factor of {FACTOR:g} of its second measurement: "
                         f"written {entry['written_f']:.4g} F, second {entry['second_f']:.4g} F, ratio {entry['ratio']:.3g}")
    return found
