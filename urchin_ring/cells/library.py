import json

from . import arcs, cell_table, characterise, extract, grid, groups, leakage, power
from .. import paths, pending
from ..liberty import reader, writer

NETLISTS = ("plain", "extracted")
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


def cell_entry(run, header, vdd, limits, over):
    final = run.rounds[-1] if run.rounds else None
    return {"name": run.cell.name, "written": run.written and not over, "left_out": run.done and run.left_out,
            "over_limit": over, "output_limits": limits,
            "failures": run.failures, "transients": run.transients, "doublings": run.doublings, "step_reruns": run.step_reruns,
            "seconds": round(run.seconds, 2),
            "step": {"steps_per_edge": arcs.STEPS_PER_EDGE * 2 ** run.halvings, "halvings": run.halvings,
                     "proven": run.proven, "proofs": run.proofs, "least_hold_s": run.least_s},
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


def output_limits(run, header):
    """Each output's max_capacitance and the table that sets it, or else the figures of a table that leaves the cell out."""
    if not run.written:
        return None, None
    try:
        found = groups.output_limits(run, header)
    except groups.OverLimit as error:
        return None, error.figures
    limits = {}
    for pin, (load, setter) in found.items():
        table, slew = setter or (None, None)
        limits[pin] = {"max_capacitance": load, "table": table, "slew": slew}
    return limits, None


def refusals(names, table, runs, entries, netlist, listed):
    """Why a run may not replace the committed Liberty, none for a run of every cell in which none failed."""
    reasons = []
    if sorted(set(names)) != sorted(table):
        reasons.append(f"the run covers {len(set(names))} of the {len(table)} cells of the cell table")
    failed = [name for name in names if runs[name].failures or not runs[name].done]
    if failed:
        reasons.append(f"{', '.join(failed)} failed")
    missing = unlisted(netlist, entries, listed)
    if missing:
        reasons.append(f"{', '.join(missing)} left out without a pending row")
    return reasons


def build(engine, netlist, corner, record, names=None, folder=None):
    """Characterise the cells at one kit corner, write their Liberty and a summary, and list what failed."""
    if netlist not in NETLISTS:
        raise LibraryError(f"netlist kind {netlist!r} is not one of {', '.join(NETLISTS)}")
    table = cell_table.load()
    names = list(names or table)
    header, kit_cells = reader.read(reader.kit_liberty(corner.name), names)
    check_corner(header, corner)
    listed = pending.path().read_text()
    subckts = {name: extract.subckt(name) for name in names} if netlist == "extracted" else None
    runs = characterise.characterise(engine, header, kit_cells, table, corner, names, subckts)
    limits = {name: output_limits(runs[name], header) for name in names}
    entries = [cell_entry(runs[name], header, corner.vdd, *limits[name]) for name in names]

    # only a whole run in which no cell failed replaces the committed file
    refused = [] if folder else refusals(names, table, runs, entries, netlist, listed)
    if refused:
        folder = summary_path(netlist, corner).parent
    written = [runs[name] for name, entry in zip(names, entries) if entry["written"]]
    text = groups.render(header, written, netlist, corner, f"urchin cells --netlist {netlist} --corner {corner.name}")
    target = groups.write(text, netlist, corner, folder)
    data = {"netlist": netlist, "corner": corner.name, "run": record, "liberty": str(target), "refused": refused,
            "cells": entries,
            "limits": {"steps_per_edge": arcs.STEPS_PER_EDGE, "max_step_halvings": arcs.MAX_STEP_HALVINGS,
                       "refine_share": grid.REFINE_SHARE, "refine_s": grid.REFINE_S, "leave_out_share": grid.LEAVE_OUT_SHARE,
                       "leave_out_s": grid.LEAVE_OUT_S, "max_refinements": grid.MAX_REFINEMENTS}}
    summary = summary_path(netlist, corner)
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(data, indent=1) + "\n")
    return data
