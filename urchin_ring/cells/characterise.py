import dataclasses
import math

from . import arcs, cell_table, grid, leakage, power
from ..simulation import decks, kit
from ..simulation.engine import Job

CAPACITANCE_STEPS = 100
CAPACITANCE_SETTLE_S = 500e-12


@dataclasses.dataclass
class CellRun:
    cell: cell_table.Cell
    kit_cell: object
    index_1: list
    index_2: list
    values: dict = dataclasses.field(default_factory=dict)
    rounds: list = dataclasses.field(default_factory=list)
    capacitance: dict = dataclasses.field(default_factory=dict)
    leakage: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)
    misses: dict = dataclasses.field(default_factory=dict)
    transients: int = 0
    doublings: int = 0
    seconds: float = 0.0
    done: bool = False

    @property
    def largest_load(self):
        return self.kit_cell.index_2[-1]

    def states(self, arc, name, x, y):
        """One value of a table in each side state of the arc, in the cell table's order."""
        found = []
        for number, state in enumerate(arc.side_states):
            key = (arc.name, number, x, y)
            if key not in self.values:
                raise cell_table.CellTableError(f"{self.cell.name} {arc.name}: no {name} at ({x:g}, {y:g}) "
                                                f"with side state {dict(state)}")
            found.append(self.values[key][name])
        return found

    def table(self, arc, name):
        """Values in seconds, rows by index_1, each entry the slowest of the arc's side states."""
        return [[slowest(self.states(arc, name, x, y)) for y in self.index_2] for x in self.index_1]

    def winners(self, arc, name):
        """How many entries of a table each side state gave."""
        counts = [0] * len(arc.side_states)
        for x in self.index_1:
            for y in self.index_2:
                values = self.states(arc, name, x, y)
                counts[values.index(slowest(values))] += 1
        return counts

    def missing(self, points):
        return [point for point in points
                if any((arc.name, number, *point) not in self.values
                       for arc in self.cell.arcs for number in range(len(arc.side_states)))]

    @property
    def written(self):
        return self.done and not self.failures and not self.left_out

    @property
    def left_out(self):
        return any(grid.left_out(misses) for tables in self.misses.values() for misses in tables.values())


def slowest(values):
    """The largest of the side states' values; the first state wins a tie."""
    if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                             for value in values):
        raise cell_table.CellTableError(f"side state values {values} are not all finite")
    return max(values)


def capacitance_job(cell, pin, header, corner, slew):
    """Charge drawn from a ramp on one input, rising and falling, with the output unloaded."""
    subckt = kit.cell_subckt(cell.name)
    ramp = header.ramp_s(slew, "rise")
    start = arcs.START_S
    width = ramp + CAPACITANCE_SETTLE_S
    fall_at = start + ramp + width
    stop = fall_at + ramp + width
    side = next((arc.side_states[0] for arc in cell.arcs if arc.related_pin == pin), ())
    deck = decks.render("cell_capacitance.sp.j2", cell=cell.name, related_pin=pin, corner=corner.name,
                        models=kit.models(corner.process).lines(), subckt=subckt, temp=f"{corner.temp:g}",
                        vdd=f"{corner.vdd:g}", side=[(name, f"{level * corner.vdd:g}") for name, level in side],
                        nodes=[arcs.node(port) for port in arcs.subckt_ports(subckt)],
                        start=arcs.printed(start), ramp=arcs.printed(ramp), width=arcs.printed(width),
                        period=arcs.printed(4 * stop), stop=arcs.printed(stop), step=arcs.printed(ramp / CAPACITANCE_STEPS),
                        fall_at=arcs.printed(fall_at), end_at=arcs.printed(stop - width / 100))
    return Job(f"{cell.name}/{corner.name}/capacitance/{pin}", deck, "urchin_ring.cells.characterise:reduce_capacitance",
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


def check_senses(cell):
    """Each side state must let the related pin switch the output with the arc's sense."""
    for arc in cell.arcs:
        for state in arc.side_states:
            low, high = (leakage.evaluate(cell.outputs[arc.pin], dict(state) | {arc.related_pin: level}) for level in (0, 1))
            wanted = (0, 1) if arc.timing_sense == "positive_unate" else (1, 0)
            if (low, high) != wanted:
                raise cell_table.CellTableError(f"{cell.name} {arc.name}: with {dict(state)} the function gives {low} and "
                                                f"{high} for {arc.related_pin} low and high, not {arc.timing_sense}")


def start(cell, kit_cell):
    cell_table.check_kit(cell, kit_cell)
    check_senses(cell)
    return CellRun(cell, kit_cell, [grid.rounded(x) for x in kit_cell.index_1], [grid.rounded(y) for y in kit_cell.index_2])


def round_jobs(run, header, corner, number):
    """Jobs for the grid points and axis midpoints that have no value yet, one circuit an arc and side state."""
    wanted = [(x, y) for x in run.index_1 for y in run.index_2] + grid.axis_midpoints(run.index_1, run.index_2)
    points = run.missing(list(dict.fromkeys(wanted)))
    jobs = []
    for arc in run.cell.arcs:
        for state_number in range(len(arc.side_states)):
            left = [arcs.Point(x, y) for x, y in points if (arc.name, state_number, x, y) not in run.values]
            if left:
                name = f"{run.cell.name}/{corner.name}/{arc.name}/state{state_number}/round{number}"
                jobs.append(arc_job(run, header, corner, name, arc, state_number, left, [1] * len(left)))
    return jobs


def arc_job(run, header, corner, name, arc, state_number, points, holds):
    job = arcs.arc_job(name, run.cell, arc, arc.side_states[state_number], header, points, run.largest_load, corner,
                       holds=holds)
    return run, (arc, state_number), points, holds, job


def take(run, key, points, holds, result):
    """Store the settled points of a result and give back the points and holds that did not settle."""
    arc, state_number = key
    run.transients += len(points)
    run.seconds += result.seconds
    if not result.ok:
        run.failures.append(result.error)
        return []
    unsettled = []
    for index, (point, hold) in enumerate(zip(points, holds)):
        if not result.value["settled"][index]:
            unsettled.append((point, hold))
            continue
        figures = {name: result.value[name][index] for name in cell_table.TABLES + power.CHARGES}
        run.values[arc.name, state_number, point.slew, point.load] = figures | {"hold": hold}
    return unsettled


def effort(header, run, points, holds):
    """Steps at the maximum step times the cell's devices, a measure of a circuit's run time."""
    devices = sum(line[:1].upper() in "XM" for line in kit.cell_subckt(run.cell.name).splitlines()[1:])
    total = 0.0
    for point, hold in zip(points, holds):
        times = arcs.timing(header, point, run.largest_load, hold)
        total += times["stop"] / times["step"]
    return total * devices


def run_jobs(engine, header, corner, jobs):
    """Run a round's jobs, and run each point that did not settle again with its hold doubled."""
    for doubling in range(arcs.MAX_DOUBLINGS + 1):
        if not jobs:
            return

        # longest circuits first, so that the round does not end on one of them
        jobs = sorted(jobs, key=lambda item: -effort(header, item[0], item[2], item[3]))
        again = []
        for (run, key, points, holds, job), result in zip(jobs, engine.run([item[-1] for item in jobs])):
            unsettled = take(run, key, points, holds, result)
            if not unsettled or run.failures:
                continue
            arc, state_number = key
            if doubling == arcs.MAX_DOUBLINGS:
                point, hold = unsettled[0]
                run.failures.append(f"{job.name}: {len(unsettled)} points did not settle, the first at "
                                    f"({point.slew:g}, {point.load:g}) with its hold {hold} times the first")
                continue
            run.doublings += len(unsettled)
            points_again = [point for point, _ in unsettled]
            name = f"{job.name.split('/hold')[0]}/hold{2 ** (doubling + 1)}"
            again.append(arc_job(run, header, corner, name, arc, state_number, points_again,
                                 [2 * hold for _, hold in unsettled]))
        jobs = again


def judge(run):
    """Misses of every table at the axis midpoints, and the grid values that they add."""
    midpoints = grid.axis_midpoints(run.index_1, run.index_2)
    misses = {}
    for arc in run.cell.arcs:
        misses[arc.name] = {}
        for name in cell_table.TABLES:
            simulated = {point: slowest(run.states(arc, name, *point)) for point in midpoints}
            misses[arc.name][name] = grid.compare(run.index_1, run.index_2, run.table(arc, name), simulated)
    everything = [miss for tables in misses.values() for table in tables.values() for miss in table]
    return misses, grid.refinement(run.index_1, run.index_2, everything)


def characterise(engine, header, kit_cells, table, corner, names):
    """Every arc table of the named cells on a refined grid, and their pin capacitances."""
    runs = {}
    for name in names:
        if name not in table:
            raise cell_table.CellTableError(f"{name} is not in the cell table")
        runs[name] = start(table[name], kit_cells[name])

    # pin capacitance and leakage
    jobs = [(run, pin, capacitance_job(run.cell, pin, header, corner, capacitance_slew(run.kit_cell)))
            for run in runs.values() for pin in run.cell.inputs]
    jobs += [(run, None, leakage.leakage_job(run.cell, corner)) for run in runs.values()]
    for (run, pin, job), result in zip(jobs, engine.run([job for *_, job in jobs])):
        run.transients += pin is not None
        run.seconds += result.seconds
        if not result.ok:
            run.failures.append(result.error)
        elif pin is None:
            run.leakage = list(result.value["power_w"])
        else:
            run.capacitance[pin] = result.value

    # refinement rounds
    for number in range(grid.MAX_REFINEMENTS + 1):
        active = [run for run in runs.values() if not run.done and not run.failures]
        if not active:
            break
        run_jobs(engine, header, corner, [job for run in active for job in round_jobs(run, header, corner, number)])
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
