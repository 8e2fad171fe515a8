import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import types
from pathlib import Path

from . import arcs, cell_table
from ..liberty import reader
from ..simulation import corners, engine, kit

MEAS_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHARGES = ("rise_charge", "fall_charge")
COMPARED = TIMING + CHARGES

# the two runs agree at a point when every figure is within either limit of its kind
RELATIVE = 0.005
ABSOLUTE_S = 0.1e-12

# supply charges get the same share, half the 1% of the hand deck's energy check, and the settle rule's floor
CHARGE_RELATIVE = 0.005
ABSOLUTE_C = arcs.TAIL_FLOOR_C
LIMITS = {**{name: (RELATIVE, ABSOLUTE_S, "s") for name in TIMING},
          **{name: (CHARGE_RELATIVE, ABSOLUTE_C, "C") for name in CHARGES}}


class CostError(Exception):
    pass


def read_meas(text, names=arcs.FIGURES):
    """The value of every named measurement printed by ngspice -b, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = MEAS_LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if match[1] in found or not math.isfinite(value):
            raise CostError(f"unreadable or repeated measurement: {line.strip()}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CostError(f"no measurement of {', '.join(missing)}")
    return found


def agreement(table, points, names=COMPARED):
    """Worst figure over every point as (share of its allowance, figure, index, table value, point value)."""
    worst = None
    for index, values in enumerate(points):
        for name in names:
            relative, absolute, _ = LIMITS[name]
            reference, value = table[name][index], values[name]
            share = abs(reference - value) / max(relative * abs(reference), absolute)
            if not math.isfinite(share):
                raise CostError(f"point {index}: {name} cannot be compared ({reference!r} and {value!r})")
            if worst is None or share > worst[0]:
                worst = (share, name, index, reference, value)
    if worst is None:
        raise CostError("no points to compare")
    return worst


def unsettled(engine_flags, alone_flags, points):
    """Fail on a point that did not settle in its first hold in either run, because its figures are not final."""
    for index, point in enumerate(points):
        if engine_flags[index] != 1 or alone_flags[index] != 1:
            raise CostError(f"the point at slew {point.slew:g} ns, load {point.load:g} pF did not settle in its hold "
                            f"(engine {engine_flags[index]}, alone {alone_flags[index]})")


def compare(table, alone, points):
    """Worst timing figure and worst supply charge of the two runs, each within its limits."""
    unsettled(table["settled"], [values["settled"] for values in alone], points)
    worst = {}
    for kind, names in (("timing", TIMING), ("charge", CHARGES)):
        share, figure, index, reference, value = agreement(table, alone, names)
        relative, absolute, unit = LIMITS[figure]
        if not share <= 1:
            raise CostError(f"{figure} at slew {points[index].slew:g} ns, load {points[index].load:g} pF is "
                            f"{reference:.6g} {unit} in the engine and {value:.6g} {unit} alone, past {relative:.1%} "
                            f"or {absolute:g} {unit}")
        worst[kind] = {"figure": figure, "slew": points[index].slew, "load": points[index].load, "engine": reference,
                       "alone": value, "unit": unit, "relative_difference": abs(reference - value) / abs(reference),
                       "share_of_limit": share}
    return worst


def plain_deck(deck, subckt, process="tt"):
    """The engine's deck with the whole .lib section and the kit's cell file in place of its own model lines."""
    models = kit.models(process)
    model_lines = "\n".join(models.lines())
    if deck.count(model_lines) != 1 or deck.count(subckt) != 1:
        raise CostError("the engine's deck does not hold its model lines and the cell's subcircuit exactly once")
    plain = deck.replace(model_lines, f'.lib "{models.library}" {process}')
    return plain.replace(subckt, f'.include "{kit.cell_spice()}"')


def run_deck(deck, folder, options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)

    # a plain sky130 run starts from the kit's own spinit (ngbehavior=hsa, ng_nomodcheck)
    shutil.copyfile(kit.kit_path() / "libs.tech" / "ngspice" / "spinit", folder / ".spiceinit")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CostError(f"ngspice -b in {folder} exited {done.returncode}")
    try:
        engine.check_output((done.stdout + done.stderr).splitlines())
        measured = read_meas(done.stdout)
        values = arcs.reduce_arc(types.SimpleNamespace(get=lambda name: [measured[name]]), options)
    except (CostError, engine.EngineError, arcs.ArcError) as error:
        raise CostError(f"{folder}: {error}") from None
    return {name: values[name][0] for name in (*COMPARED, "settled")}, seconds


def measure(name, jobs, out):
    table = cell_table.load()
    if name not in table:
        raise CostError(f"{name} is not in the cell table")
    header, kit_cells = reader.read(reader.kit_liberty(corners.KIT_REFERENCE.name), [name])
    cell, grid = table[name], kit_cells[name]
    arc, largest = cell.arcs[0], grid.index_2[-1]
    points = [arcs.Point(x, y) for x in grid.index_1 for y in grid.index_2]
    table_job = arcs.arc_job(name, cell, arc, arc.side_states[0], header, points, largest, corners.KIT_REFERENCE)

    # engine, one circuit for the table
    start = time.monotonic()
    with engine.Engine(jobs=jobs, cache=False, run_root=out / "engine", log=None) as simulator:
        [result] = simulator.run([table_job])
    engine_seconds = time.monotonic() - start
    if not result.ok:
        raise CostError(result.error)

    # one ngspice -b deck a point
    subckt = kit.cell_subckt(name)
    runs = []
    for number, point in enumerate(points):
        job = arcs.arc_job(name, cell, arc, arc.side_states[0], header, [point], largest, corners.KIT_REFERENCE)
        folder = out / "points" / f"{number:02d}_slew{point.slew:g}_load{point.load:g}"
        runs.append((plain_deck(job.deck, subckt), folder, dict(job.options)))
    start = time.monotonic()
    pool = concurrent.futures.ThreadPoolExecutor(jobs)
    try:
        outcomes = list(pool.map(run_deck, *zip(*runs)))
    finally:
        pool.shutdown(cancel_futures=True)
    point_seconds = time.monotonic() - start

    worst = compare(result.value, [values for values, _ in outcomes], points)
    return {"cell": name, "points": len(points), "jobs": jobs, "cpus": len(os.sched_getaffinity(0)),
            "load_average": os.getloadavg(), "engine_seconds": engine_seconds, "per_point_seconds": point_seconds,
            "per_point_deck_seconds_sum": sum(seconds for _, seconds in outcomes),
            "ratio": point_seconds / engine_seconds, "worst": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m urchin_ring.cells.cost")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__inv_2")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/cost"))
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "cost.json").unlink(missing_ok=True)
    try:
        figures = measure(arguments.cell, arguments.jobs, out)
    except (CostError, engine.EngineError, kit.KitError, reader.LibertyError, cell_table.CellTableError,
            arcs.ArcError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    text = json.dumps(figures, indent=2)
    print(text)
    (out / "cost.json").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
