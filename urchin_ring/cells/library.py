import json

from . import cell_table, characterise, grid, groups, leakage, power
from .. import paths, pending
from ..liberty import reader, writer

NETLISTS = ("plain",)
PENDING_ROW = "urchin:cells_{netlist}:{cell}"


class LibraryError(Exception):
    pass


def summary_path(netlist, corner):
    return paths.BUILD / "cells" / netlist / corner.name / "cells.json"


def miss_entry(miss):
    return {"slew": miss.x, "load": miss.y, "simulated_s": miss.simulated_s, "interpolated_s": miss.interpolated_s,
            "error_s": miss.error_s, "share": miss.share}


def side_entry(run):
    """Side states of each arc and, where there are several, how many entries of each table each state gave."""
    entry = {}
    for arc in run.cell.arcs:
        entry[arc.name] = {"states": [dict(state) for state in arc.side_states]}
        if run.written and len(arc.side_states) > 1:
            entry[arc.name]["won"] = {name: run.winners(arc, name) for name in cell_table.TABLES}
    return entry


def power_entry(run, header, vdd):
    if not run.written:
        return None
    return {"leakage_w": [{"when": leakage.when(state), "power_w": watts}
                          for state, watts in zip(leakage.states(run.cell), run.leakage)],
            "internal_j": {output: power.tables(run, header, vdd, output) for output in run.cell.outputs}}


def cell_entry(run, header, vdd):
    final = run.rounds[-1] if run.rounds else None
    return {"name": run.cell.name, "written": run.written, "left_out": run.done and run.left_out,
            "failures": run.failures, "transients": run.transients, "doublings": run.doublings,
            "seconds": round(run.seconds, 2),
            "index_1": run.index_1, "index_2": run.index_2,
            "kit_index": [list(run.kit_cell.index_1), list(run.kit_cell.index_2)],
            "capacitance_f": run.capacitance,
            "arcs": {arc.name: f"{arc.related_pin}-{arc.pin}" for arc in run.cell.arcs},
            "side_states": side_entry(run), "power": power_entry(run, header, vdd),
            "rounds": [{"grid": [len(item["index_1"]), len(item["index_2"])], "add_1": item["add_1"], "add_2": item["add_2"]}
                       for item in run.rounds],
            "worst": {arc: {name: miss_entry(miss) for name, miss in tables.items()}
                      for arc, tables in (final["worst"].items() if final else [])},
            "midpoints": {arc: {name: [[miss.x, miss.y, miss.simulated_s, miss.interpolated_s] for miss in misses]
                                for name, misses in tables.items()} for arc, tables in run.misses.items()}}


def check_corner(header, corner):
    if not (abs(header.voltage * header.voltage_v - corner.vdd) <= 1e-9 and abs(header.temperature - corner.temp) <= 1e-9):
        raise LibraryError(f"{header.path} holds {header.voltage:g} V and {header.temperature:g} C, "
                           f"but the corner is {corner.name}")


def unlisted(netlist, entries, text):
    """Cells left out of the Liberty whose pending row is missing."""
    rows = set(pending.keys(text))
    return [entry["name"] for entry in entries
            if not entry["written"] and PENDING_ROW.format(netlist=netlist, cell=entry["name"]) not in rows]


def build(engine, netlist, corner, record, names=None, folder=None):
    """Characterise the cells at one kit corner, write their Liberty and a summary, and list what failed."""
    if netlist not in NETLISTS:
        raise LibraryError(f"netlist kind {netlist!r} is not one of {', '.join(NETLISTS)}")
    table = cell_table.load()
    names = list(names or table)
    header, kit_cells = reader.read(reader.kit_liberty(corner.name), names)
    check_corner(header, corner)
    runs = characterise.characterise(engine, header, kit_cells, table, corner, names)

    written = [runs[name] for name in names if runs[name].written]
    text = groups.render(header, written, netlist, corner, f"urchin cells --netlist {netlist} --corner {corner.name}")
    target = groups.write(text, netlist, corner, folder)
    entries = [cell_entry(runs[name], header, corner.vdd) for name in names]
    data = {"netlist": netlist, "corner": corner.name, "run": record, "liberty": str(target), "cells": entries,
            "limits": {"refine_share": grid.REFINE_SHARE, "refine_s": grid.REFINE_S, "leave_out_share": grid.LEAVE_OUT_SHARE,
                       "leave_out_s": grid.LEAVE_OUT_S, "max_refinements": grid.MAX_REFINEMENTS}}
    summary = summary_path(netlist, corner)
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(data, indent=1) + "\n")
    return data
