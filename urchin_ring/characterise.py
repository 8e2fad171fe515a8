import dataclasses

from . import arcs, cells, decks, grid, kit
from .engine import Job

CAPACITANCE_STEPS = 100
CAPACITANCE_SETTLE_S = 500e-12


@dataclasses.dataclass
class CellRun:
    cell: cells.Cell
    kit_cell: object
    index_1: list
    index_2: list
    values: dict = dataclasses.field(default_factory=dict)
    rounds: list = dataclasses.field(default_factory=list)
    capacitance: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)
    misses: dict = dataclasses.field(default_factory=dict)
    transients: int = 0
    seconds: float = 0.0
    done: bool = False

    @property
    def largest_load(self):
        return self.kit_cell.index_2[-1]

    def table(self, arc, name):
        """Values in seconds, rows by index_1."""
        return [[self.values[arc.name, x, y][name] for y in self.index_2] for x in self.index_1]

    def missing(self, points):
        return [point for point in points if any((arc.name, *point) not in self.values for arc in self.cell.arcs)]

    @property
    def written(self):
        return self.done and not self.failures and not self.left_out

    @property
    def left_out(self):
        return any(grid.left_out(misses) for tables in self.misses.values() for misses in tables.values())


def capacitance_job(cell, pin, header, corner, slew):
    """Charge drawn from a ramp on one input, rising and falling, with the output unloaded."""
    subckt = kit.cell_subckt(cell.name)
    ramp = header.ramp_s(slew, "rise")
    start = arcs.START_S
    width = ramp + CAPACITANCE_SETTLE_S
    fall_at = start + ramp + width
    stop = fall_at + ramp + width
    side = next((arc.side for arc in cell.arcs if arc.related_pin == pin), ())
    deck = decks.render("cell_capacitance.sp.j2", cell=cell.name, related_pin=pin, corner=corner.name,
                        models=kit.models(corner.process).lines(), subckt=subckt, temp=f"{corner.temp:g}",
                        vdd=f"{corner.vdd:g}", side=[(name, f"{level * corner.vdd:g}") for name, level in side],
                        nodes=[arcs.node(port) for port in arcs.subckt_ports(subckt)],
                        start=arcs.printed(start), ramp=arcs.printed(ramp), width=arcs.printed(width),
                        period=arcs.printed(4 * stop), stop=arcs.printed(stop), step=arcs.printed(ramp / CAPACITANCE_STEPS),
                        fall_at=arcs.printed(fall_at), end_at=arcs.printed(stop - width / 100))
    return Job(f"{cell.name}/{corner.name}/capacitance/{pin}", deck, "urchin_ring.characterise:reduce_capacitance",
               corner.temp, corner.vdd, (("vdd", corner.vdd),))


def reduce_capacitance(reader, options):
    vdd = float(options["vdd"])
    rise = -float(reader.get("charge_rise")[0]) / vdd
    fall = float(reader.get("charge_fall")[0]) / vdd
    if not (rise > 0 and fall > 0):
        raise arcs.ArcError(f"charge over swing gives {rise:.4g} F rising and {fall:.4g} F falling, not both positive")
    return {"rise": rise, "fall": fall}


reduce_capacitance.version = 1


def capacitance_slew(kit_cell):
    """The middle transition of the kit's grid."""
    return kit_cell.index_1[len(kit_cell.index_1) // 2]


def start(cell, kit_cell):
    cells.check_kit(cell, kit_cell)
    return CellRun(cell, kit_cell, [grid.rounded(x) for x in kit_cell.index_1], [grid.rounded(y) for y in kit_cell.index_2])


def round_jobs(run, header, corner, number):
    """Jobs for the grid points and axis midpoints that have no value yet, one circuit an arc."""
    wanted = [(x, y) for x in run.index_1 for y in run.index_2] + grid.axis_midpoints(run.index_1, run.index_2)
    points = run.missing(list(dict.fromkeys(wanted)))
    jobs = []
    for arc in run.cell.arcs:
        todo = [arcs.Point(x, y) for x, y in points if (arc.name, x, y) not in run.values]
        if todo:
            name = f"{run.cell.name}/{corner.name}/{arc.name}/round{number}"
            jobs.append((run, arc, todo, arcs.arc_job(name, run.cell, arc, header, todo, run.largest_load, corner)))
    return jobs


def take(run, arc, points, result):
    run.transients += len(points)
    run.seconds += result.seconds
    if not result.ok:
        run.failures.append(result.error)
        return
    for index, point in enumerate(points):
        run.values[arc.name, point.slew, point.load] = {name: result.value[name][index] for name in cells.TABLES}


def judge(run):
    """Misses of every table at the axis midpoints, and the grid values that they add."""
    midpoints = grid.axis_midpoints(run.index_1, run.index_2)
    misses = {}
    for arc in run.cell.arcs:
        misses[arc.name] = {}
        for name in cells.TABLES:
            simulated = {point: run.values[arc.name, *point][name] for point in midpoints}
            misses[arc.name][name] = grid.compare(run.index_1, run.index_2, run.table(arc, name), simulated)
    everything = [miss for tables in misses.values() for table in tables.values() for miss in table]
    return misses, grid.refinement(run.index_1, run.index_2, everything)


def characterise(engine, header, kit_cells, table, corner, names):
    """Every arc table of the named cells on a refined grid, and their pin capacitances."""
    runs = {}
    for name in names:
        if name not in table:
            raise cells.CellTableError(f"{name} is not in the cell table")
        runs[name] = start(table[name], kit_cells[name])

    # pin capacitance
    jobs = [(run, pin, capacitance_job(run.cell, pin, header, corner, capacitance_slew(run.kit_cell)))
            for run in runs.values() for pin in run.cell.inputs]
    for (run, pin, job), result in zip(jobs, engine.run([job for *_, job in jobs])):
        run.transients += 1
        run.seconds += result.seconds
        if result.ok:
            run.capacitance[pin] = result.value
        else:
            run.failures.append(result.error)

    # refinement rounds
    for number in range(grid.MAX_REFINEMENTS + 1):
        active = [run for run in runs.values() if not run.done and not run.failures]
        if not active:
            break
        jobs = [job for run in active for job in round_jobs(run, header, corner, number)]
        for (run, arc, points, _), result in zip(jobs, engine.run([job for *_, job in jobs])):
            take(run, arc, points, result)
        for run in active:
            if run.failures:
                continue
            misses, (add_1, add_2) = judge(run)
            run.misses = misses
            run.rounds.append({"index_1": list(run.index_1), "index_2": list(run.index_2), "add_1": add_1, "add_2": add_2,
                               "worst": {arc: {name: grid.worst(table) for name, table in tables.items()}
                                         for arc, tables in misses.items()}})
            if (not add_1 and not add_2) or number == grid.MAX_REFINEMENTS:
                run.done = True
            else:
                run.index_1 = sorted(run.index_1 + add_1)
                run.index_2 = sorted(run.index_2 + add_2)
    return runs
