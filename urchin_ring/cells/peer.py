import dataclasses
import functools
import json
import math
import numbers
import time

from . import arcs, cell_table, extract, library
from .. import paths
from ..liberty import reader
from ..simulation import corners, kit, measurements
from ..vco import peer

# the middle of every cell's 7 by 7 kit grid, clear of the smallest slews, where buf_4, clkbuf_8 and mux2_1 need a
# longer hold, and of the largest loads, whose windows are the longest
GRID_INDEX = 3
LIMIT_PCT = 1.0

# the rising output's delay and the falling output's transition, so that both output edges are compared
FIGURES = ("cell_rise", "fall_transition")


class PeerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    corner: corners.Corner
    cell: str
    subckt: str
    related_pin: str
    pin: str
    side: tuple
    pulse: tuple
    load: float
    window: float
    max_step: float
    input_edge: str
    levels: tuple


def printed(value):
    return float(arcs.printed(value))


def volts(share, vdd):
    return float(f"{share * vdd:.6g}")


def grid_point(kit_cell, index=GRID_INDEX):
    if not (index < len(kit_cell.index_1) and index < len(kit_cell.index_2)):
        raise PeerError(f"{kit_cell.name}: the kit grid is {len(kit_cell.index_1)} by {len(kit_cell.index_2)}, "
                        f"so it has no index {index}")
    return arcs.Point(kit_cell.index_1[index], kit_cell.index_2[index])


def peer_run(name, cell, header, kit_cell, corner, subckt):
    """The first arc and side state of a cell at its grid point, timed and thresholded as the engine's deck prints them."""
    arc, point = cell.arcs[0], grid_point(kit_cell)
    times = arcs.timing(header, point, kit_cell.index_2[-1])
    vdd = corner.vdd

    # the input edge that makes the output rise
    input_edge = "rise" if arc.output_edge("rise") == "rise" else "fall"
    input_level, output_level = header.delay_levels(input_edge, "rise")
    lower, upper = header.slew_levels("fall")
    return Run(name, corner, cell.name, subckt, arc.related_pin, arc.pin,
               tuple((pin, float(f"{level * vdd:g}")) for pin, level in arc.side_states[0]),
               (printed(arcs.START_S), printed(times["ramp"]), printed(times["width"]), printed(4 * times["stop"])),
               printed(header.capacitance_f * point.load), printed(times["stop"]), printed(times["step"]), input_edge,
               tuple(volts(share, vdd) for share in (input_level, output_level, upper, lower)))


# worker side

def simulation(simulator, run):
    from InSpice.Spice.Netlist import Circuit

    corner, models = run.corner, kit.models(run.corner.process)
    deck = Circuit(f"{run.cell} {run.related_pin} to {run.pin} peer at {corner.name}")
    for text in models.params:
        name, _, value = text.partition("=")
        deck.parameter(name.strip(), value.strip())
    for path in models.includes:
        deck.include(path)
    deck.raw_spice = run.subckt

    start, ramp, width, period = run.pulse
    related, pin = run.related_pin.lower(), run.pin.lower()
    deck.V("pwr", "vpwr", deck.gnd, corner.vdd)
    deck.PulseVoltageSource("in", related, deck.gnd, initial_value=0, pulsed_value=corner.vdd, delay_time=start,
                            rise_time=ramp, fall_time=ramp, pulse_width=width, period=period)
    for side, level in run.side:
        deck.V(side.lower(), side.lower(), deck.gnd, level)
    deck.X("dut", run.cell, *[arcs.node(port) for port in arcs.subckt_ports(run.subckt)])
    deck.C("load", pin, deck.gnd, run.load)

    prepared = simulator.simulation(deck, temperature=corner.temp)
    prepared.options(num_threads=1)
    prepared.save(["time", f"v({related})", f"v({pin})", "i(vpwr)"])
    return prepared


def first_crossing(time, values, level, edge, what):
    found = measurements.crossings(time, values, level, edge)
    if not len(found):
        raise measurements.MeasureError(f"{what} never crosses {level:g} V on a {edge}")
    return float(found[0])


def timing_figures(time, inputs, outputs, input_edge, levels):
    """Delay to the first rising output and the first falling output's transition, each from the first crossings
    in the run, as ngspice's meas finds them."""
    input_level, output_level, upper, lower = levels
    rise = first_crossing(time, outputs, output_level, "rise", "the output")
    start = first_crossing(time, inputs, input_level, input_edge, "the input")
    fall = first_crossing(time, outputs, lower, "fall", "the output") - first_crossing(time, outputs, upper, "fall",
                                                                                       "the output")
    return {"cell_rise": rise - start, "fall_transition": fall}


def measure(run, analysis):
    waves = peer.Waves(analysis)
    return timing_figures(waves.get("time"), waves.get(f"v({run.related_pin.lower()})"), waves.get(f"v({run.pin.lower()})"),
                          run.input_edge, run.levels)


simulate = functools.partial(peer.simulate, prepare=simulation, measure=measure)


# parent side

def engine_entry(name, result):
    entry = {"cell": name, "ok": False, "error": None, "seconds": result.seconds, "cached": result.cached}
    if not result.ok:
        return entry | {"error": result.error}
    value = result.value
    if not (value["settled"] == [1] and value["resolved"] == [1]):
        return entry | {"error": f"the point did not settle in its first hold or resolve its edges in its first step "
                                 f"(settled {value['settled']}, resolved {value['resolved']})"}
    return entry | {"ok": True} | {figure: value[figure][0] for figure in FIGURES}


def peer_entry(name, outcome):
    if not isinstance(outcome, dict):
        return {"cell": name, "error": f"InSpice result is {type(outcome).__name__}, not a dict"}
    entry = {"cell": name, "seconds": outcome.get("seconds")}
    if not outcome.get("ok"):
        return entry | {"error": outcome.get("error") or "InSpice run failed and gave no reason"}
    if not isinstance(outcome.get("wave"), dict):
        return entry | {"error": f"InSpice measured {outcome.get('wave')!r}, not a table of figures"}
    return entry | {figure: outcome["wave"].get(figure) for figure in FIGURES}


def _value(entry, key, side):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value == 0:
        raise PeerError(f"{side} {key} is {value!r}, not a finite number other than zero")
    return float(value)


def _of(entries, cell):
    return [entry for entry in entries if isinstance(entry, dict) and entry.get("cell") == cell]


def compare(engine_entries, peer_entries, cells, limit_pct=LIMIT_PCT):
    """Each figure of each cell, engine against InSpice. A cell that is missing, failed or garbled on either side fails."""
    rows, failures = [], []
    for cell in cells:
        ours, theirs = _of(engine_entries, cell), _of(peer_entries, cell)
        cause = None
        if len(ours) != 1 or not ours[0].get("ok"):
            cause = "was not run" if not ours else "is given twice" if len(ours) > 1 else f"failed: {ours[0].get('error')}"
            cause = f"the engine's run {cause}"
        elif len(theirs) != 1:
            cause = "no InSpice result" if not theirs else "InSpice result is given twice"
        elif theirs[0].get("error"):
            cause = str(theirs[0]["error"])

        for figure in FIGURES:
            row = {"cell": cell, "figure": figure, "ok": False, "error": cause}
            rows.append(row)
            if not cause:
                try:
                    ours_value, theirs_value = _value(ours[0], figure, "engine"), _value(theirs[0], figure, "InSpice")
                except PeerError as error:
                    row["error"] = str(error)
            if row["error"]:
                failures.append(f"{cell} {figure} not compared: {row['error']}")
                continue

            difference = (theirs_value - ours_value) / abs(ours_value) * 100
            row |= {"engine_s": ours_value, "peer_s": theirs_value, "difference_pct": difference}

            # written as "within" so that a nan is a miss and never a pass
            row["ok"] = abs(difference) <= limit_pct
            if not row["ok"]:
                failures.append(f"{cell} {figure} differs by {difference:+.4f}%, over {limit_pct:g}%")
    if not rows:
        failures.append("no cell was compared")

    worst = max((row for row in rows if "difference_pct" in row), key=lambda row: abs(row["difference_pct"]), default=None)
    return {"limit_pct": limit_pct, "rows": rows, "worst": worst, "ok": not failures, "failures": failures}


def subckts(netlist, names):
    if netlist == "plain":
        return {name: kit.cell_subckt(name) for name in names}
    if netlist == "extracted":
        return {name: extract.subckt(name) for name in names}
    raise PeerError(f"netlist kind {netlist!r} is not one of {', '.join(library.NETLISTS)}")


def check(simulator, netlist, corner, names=None):
    """One delay and one transition of each cell through the engine and through InSpice at its grid point."""
    table = cell_table.load()
    names = list(names or table)
    missing = [name for name in names if name not in table]
    if missing:
        raise cell_table.CellTableError(f"{', '.join(missing)} not in the cell table")
    texts = subckts(netlist, names)
    header, kit_cells = reader.read(reader.kit_liberty(corner.name), names)
    library.check_corner(header, corner)

    runs, jobs = [], []
    for name in names:
        cell, kit_cell = table[name], kit_cells[name]
        point = grid_point(kit_cell)
        runs.append(peer_run(f"{name} {netlist} {corner.name} slew={point.slew:g} load={point.load:g}", cell, header,
                             kit_cell, corner, texts[name]))
        jobs.append(arcs.arc_job(f"{name}/{corner.name}/{cell.arcs[0].name}/state0/peer", cell, cell.arcs[0],
                                 cell.arcs[0].side_states[0], header, [point], kit_cell.index_2[-1], corner,
                                 subckt=texts[name]))
    started = time.monotonic()
    engine_entries = [engine_entry(name, result) for name, result in zip(names, simulator.run(jobs))]
    engine_seconds = time.monotonic() - started

    # InSpice runs only the cells whose engine run settled
    compared = [run for run, entry in zip(runs, engine_entries) if entry["ok"]]
    started = time.monotonic()
    outcomes = peer.run(simulator, compared, simulate=simulate)
    peer_seconds = time.monotonic() - started
    peer_entries = [peer_entry(run.cell, outcome) for run, outcome in zip(compared, outcomes)]

    result = compare(engine_entries, peer_entries, names)
    known = [outcome for outcome in outcomes if isinstance(outcome, dict)]
    cells = []
    for name, run, entry in zip(names, runs, engine_entries):
        theirs = _of(peer_entries, name)
        point = grid_point(kit_cells[name])
        cells.append({"cell": name, "arc": table[name].arcs[0].name, "side_state": dict(table[name].arcs[0].side_states[0]),
                      "slew": point.slew, "load": point.load, "ramp_s": run.pulse[1], "window_s": run.window,
                      "max_step_s": run.max_step, "levels_v": list(run.levels), "engine_seconds": entry["seconds"],
                      "engine_cached": entry["cached"], "peer_seconds": theirs[0].get("seconds") if theirs else None})
    return result | {"netlist": netlist, "corner": corner.name, "grid_index": GRID_INDEX, "cells": cells,
                     "engine_wall_s": round(engine_seconds, 2), "peer_wall_s": round(peer_seconds, 2), "workers": simulator.workers,
                     "simulator": peer.SIMULATOR,
                     "library": next((outcome["library"] for outcome in known if outcome.get("library")), None),
                     "inspice": next((outcome["inspice"] for outcome in known if outcome.get("inspice")), None),
                     "ngspice": next((outcome["ngspice"] for outcome in known if outcome.get("ngspice")), None)}


def summary_path(netlist, corner):
    return paths.BUILD / "cells" / netlist / corner / "peer.json"


def write(result):
    path = summary_path(result["netlist"], result["corner"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def lines(result):
    """The comparison as a table, then each cell's run times."""
    shown = [f"{'cell':26} {'figure':16} {'engine (ps)':>12} {'InSpice (ps)':>12} {'difference':>11}"]
    for row in result["rows"]:
        if "difference_pct" in row:
            shown.append(f"{row['cell']:26} {row['figure']:16} {row['engine_s'] * 1e12:12.4f} {row['peer_s'] * 1e12:12.4f} "
                         f"{row['difference_pct']:+10.5f}%{'' if row['ok'] else '  MISS'}")
        else:
            shown.append(f"{row['cell']:26} {row['figure']:16} {'-':>12} {'-':>12} {'-':>11}  not compared")
    shown.append("")
    for entry in result["cells"]:
        peer_seconds = entry["peer_seconds"]
        shown.append(f"{entry['cell']:26} slew {entry['slew']:g} ns, load {entry['load']:g} pF, engine "
                     f"{entry['engine_seconds']:.1f} s{' (cached)' if entry['engine_cached'] else ''}, InSpice "
                     f"{'not run' if peer_seconds is None else f'{peer_seconds:.1f} s'}")
    shown.append(f"engine runs {result['engine_wall_s']:.1f} s, InSpice processes {result['peer_wall_s']:.1f} s, "
                 f"{result['workers']} at a time")
    return shown
