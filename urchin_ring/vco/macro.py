import dataclasses
import json
import re
from pathlib import Path

from . import enable, pins
from .. import paths, pending
from ..cells import grid
from ..cells import groups as cell_groups
from ..liberty import reader, writer
from ..simulation import corners, kit, netlist

CELL = netlist.MACRO
INPUTS = ("EN", "VCTRL")
OUTPUT = "OUT"
PENDING_ROW = "urchin:macro:EN-OUT-{edge}/{corner}"
AREA_BASIS = ("lower bound, no layout exists: the kit areas of the two kit cells plus the gate area W x L of every "
              "sky130_fd_pr device")


class MacroError(Exception):
    pass


def library_name(corner):
    return f"{CELL}__{corner}"


def path(corner):
    return paths.ROOT / "liberty" / f"{library_name(corner)}.lib"


def summary_path(corner):
    return paths.BUILD / "macro" / corner / "macro.json"


def kit_corner(corner):
    """The kit's Liberty corner of the same process nearest in supply, then in temperature."""
    folder = reader.kit_liberty().parent
    found = []
    for item in sorted(folder.glob(f"{kit.CELL_LIBRARY}__*.lib")):
        name = item.stem.removeprefix(f"{kit.CELL_LIBRARY}__")
        try:
            parsed = corners.parse(name)
        except ValueError:
            continue
        if parsed.process == corner.process:
            found.append(parsed)
    if not found:
        raise MacroError(f"the kit ships no {kit.CELL_LIBRARY} Liberty of process {corner.process}")
    return min(found, key=lambda known: (abs(known.vdd - corner.vdd), abs(known.temp - corner.temp), known.name))


def corner_header(header, corner):
    """The kit's header with the macro's own corner as its operating conditions."""
    volts = corner.vdd / header.voltage_v
    return dataclasses.replace(header, operating_conditions=corner.name, temperature=corner.temp, nom_temperature=corner.temp,
                               voltage=volts, nom_voltage=volts, voltage_map={"VPWR": corner.vdd, "VGND": 0.0})


def macro_header(corner):
    """The header of the macro's Liberty at a corner."""
    return corner_header(reader.read(reader.kit_liberty(kit_corner(corner).name), [])[0], corner)


# area

def joined(text):
    return re.sub(r"\n\+", " ", text)


def parameters(text):
    found = {}
    for line in joined(text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                found[name.lower()] = float(value)
    return found


def subcircuits(text):
    bodies, name = {}, None
    for line in joined(text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            bodies[name].append(words)
    return bodies


def value(word, values):
    text = word.split("=", 1)[1].strip("{}'").lower()
    return values[text] if text in values else float(text)


def device_area(text, kit_areas, name=CELL):
    """Kit cell areas plus W x L of every sky130_fd_pr device, in um2, through every own subcircuit."""
    values, bodies = parameters(text), subcircuits(text)
    if name not in bodies:
        raise MacroError(f"no subcircuit {name}")
    total = 0.0
    for words in bodies[name]:
        try:
            sizes = {word.split("=", 1)[0].lower(): value(word, values) for word in words if "=" in word}
        except ValueError as error:
            raise MacroError(f"{words[0]}: a size is not a number or a .param name ({error})") from None
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.startswith(f"{kit.DEVICE_LIBRARY}__"):
            if "w" not in sizes or "l" not in sizes or "nf" in sizes:
                raise MacroError(f"{words[0]}: a device needs w and l and no nf for its gate area")
            total += sizes["w"] * sizes["l"] * sizes.get("m", 1.0)
        elif model in kit_areas:
            total += kit_areas[model]
        elif model in bodies:
            total += device_area(text, kit_areas, model)
        else:
            raise MacroError(f"{words[0]} instantiates {model}, which has no area")
    return total


# liberty data

def table_rows(header, name, rows):
    convert = header.time if name.startswith("cell_") else header.table_slew
    return [[convert(value) for value in row] for row in rows]


def timing_groups(run, header, left_out):
    return [{"related_pin": "EN", "timing_sense": group["timing_sense"], "edge": group["edge"],
             "tables": [{"name": name, "rows": table_rows(header, name, rows)} for name, rows in group["tables"].items()]}
            for group in enable.groups(run) if group["edge"] not in left_out]


def output_limit(run, header, timing):
    tables = [(f"EN to OUT {table['name']}", table["rows"]) for group in timing for table in group["tables"]
              if table["name"].endswith("_transition")]
    return cell_groups.max_capacitance(run.index_1, run.index_2, tables, header.default_max_transition)


def data(run, header, capacitance, area, left_out):
    timing = timing_groups(run, header, left_out)
    limit, setter = output_limit(run, header, timing)
    inputs = []
    for pin in INPUTS:
        rise, fall = (header.capacitance(capacitance[pin][f"{edge}_f"]) for edge in ("rise", "fall"))
        inputs.append({"name": pin, "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
                       "max_transition": header.default_max_transition if pin == "EN" else None})
    return {"table_template": f"{CELL}_en_out", "cell": CELL, "area": area, "area_basis": AREA_BASIS,
            "pg_pins": [{"name": "VPWR", "type": "primary_power"}, {"name": "VGND", "type": "primary_ground"}],
            "power": "VPWR", "ground": "VGND", "index_1": run.index_1, "index_2": run.index_2, "inputs": inputs,
            "output": {"name": OUTPUT, "max_capacitance": limit, "timing": timing}}, setter


def render(header, content, corner, command):
    voltage_map = [(name, volts / header.voltage_v) for name, volts in header.voltage_map.items()]
    return writer.render("macro.lib.j2", library=library_name(corner.name), command=command, vctrl=enable.VCTRL,
                         header=header, voltage_map=voltage_map, **content)


# the run

def period(run):
    """One period of OUT at the grid's smallest slew and load: its first two edges are half a period apart."""
    figures = run.values[run.index_1[0], run.index_2[0]]
    return 2 * (figures["delay_second"] - figures["delay_first"])


def capacitance_slew(run):
    """The middle slew of the kit's grid, as for the kit cells."""
    return run.kit_index[0][len(run.kit_index[0]) // 2]


def miss_entry(miss):
    return {"slew": miss.x, "load": miss.y, "simulated_s": miss.simulated_s, "interpolated_s": miss.interpolated_s,
            "error_s": miss.error_s, "share": miss.share}


def left_out_edges(run):
    """OUT edges whose delay or transition table still misses its bound after the last refinement."""
    edges = set()
    first = run.first_edge
    for name in run.left_out:
        order = name.rsplit("_", 1)[1]
        edges.add(first if order == "first" else enable.other(first))
    return sorted(edges)


def unlisted(corner, edges, text):
    rows = set(pending.keys(text))
    return [edge for edge in edges if PENDING_ROW.format(corner=corner, edge=edge) not in rows]


def build(engine, corner, record, folder=None):
    """Characterise the macro's EN to OUT groups and pin capacitances at one corner and write its Liberty."""
    known = kit_corner(corner)
    names = [enable.GRID_CELL, *netlist.kit_cells(netlist.source_path().read_text())]
    kit_header, kit_cells = reader.read(reader.kit_liberty(known.name), names)
    header = corner_header(kit_header, corner)
    text = netlist.flat()
    command = f"urchin macro --corner {corner.name}"
    summary = {"corner": corner.name, "kit_corner": known.name, "run": record, "vctrl": enable.VCTRL, "failures": [],
               "grid_cell": enable.GRID_CELL}

    run = enable.characterise(engine, header, kit_cells[enable.GRID_CELL], corner, text)
    summary |= {"index_1": run.index_1, "index_2": run.index_2, "limit": run.limit, "transients": run.transients,
                "window_doublings": run.doublings, "seconds": round(run.seconds, 2),
                "rounds": [{"grid": [len(item["index_1"]), len(item["index_2"])], "add_1": item["add_1"], "add_2": item["add_2"],
                            "worst": {name: miss_entry(miss) for name, miss in item["worst"].items()}} for item in run.rounds]}
    summary["failures"] += run.failures
    capacitance, content, left_out = {}, None, []
    if run.done and not run.failures:
        summary["first_edge"] = run.first_edge
        summary["period_s"] = period(run)
        left_out = left_out_edges(run)
        try:
            step = pins.vctrl_step(engine, corner, text, summary["period_s"])
            en = pins.en_capacitance(engine, corner, header, text, summary["period_s"], capacitance_slew(run))
            capacitance = {"VCTRL": step, "EN": en}
            summary["capacitance"] = capacitance
            summary["vctrl_ac_f"] = pins.vctrl_ac(engine, corner, text)
        except pins.PinError as error:
            summary["failures"].append(str(error))
    if len(left_out) == len(enable.ORDER):
        summary["failures"].append("both EN to OUT groups miss their bound after the last refinement, so no Liberty is written")
    if not summary["failures"]:
        area = device_area(text, {name: cell.area for name, cell in kit_cells.items()})
        content, setter = data(run, header, capacitance, area, left_out)
        summary |= {"area_um2": area, "max_capacitance": content["output"]["max_capacitance"],
                    "max_capacitance_set_by": setter, "left_out": left_out}

    missing = unlisted(corner.name, left_out, pending.path().read_text())
    refused = [f"EN to OUT {edge} left out without the pending row {PENDING_ROW.format(corner=corner.name, edge=edge)}"
               for edge in missing]
    summary["failures"] += refused
    target = None
    if content is not None:
        if summary["failures"] and not folder:
            folder = summary_path(corner.name).parent
        name = f"{library_name(corner.name)}.lib"
        target = writer.write(render(header, content, corner, command), Path(folder) / name if folder else path(corner.name))
    summary["liberty"] = str(target) if target else None
    where = summary_path(corner.name)
    where.parent.mkdir(parents=True, exist_ok=True)
    where.write_text(json.dumps(summary, indent=1) + "\n")
    return summary
