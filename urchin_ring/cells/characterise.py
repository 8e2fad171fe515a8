import dataclasses
import math

from . import arcs, cell_table, cost, grid, leakage, power
from ..simulation import decks, kit
from ..simulation.engine import Job

CAPACITANCE_STEPS = 100
CAPACITANCE_SETTLE_S = 500e-12

# kit grid indices of the step proof's slews and loads; None is the middle load
PROOF_SLEWS = (0, 1, -1)
PROOF_LOADS = (0, None, -1)


@dataclasses.dataclass
class CellRun:
    cell: cell_table.Cell
    kit_cell: object
    index_1: list
    index_2: list
    subckt: str = ""
    values: dict = dataclasses.field(default_factory=dict)
    proof_values: dict = dataclasses.field(default_factory=dict)
    proofs: list = dataclasses.field(default_factory=list)
    halvings: int = 0
    proven: bool = False
    least_s: float = 0.0
    rounds: list = dataclasses.field(default_factory=list)
    capacitance: dict = dataclasses.field(default_factory=dict)
    leakage: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)
    misses: dict = dataclasses.field(default_factory=dict)
    transients: int = 0
    doublings: int = 0
    step_reruns: int = 0
    seconds: float = 0.0
    done: bool = False

    @property
    def largest_load(self):
        return self.kit_cell.index_2[-1]

    @property
    def devices(self):
        return sum(line[:1].upper() in "XM" for line in self.subckt.splitlines()[1:])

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


def capacitance_job(cell, pin, header, corner, slew, subckt=None):
    """Charge drawn from a ramp on one input, rising and falling, with the output unloaded."""
    subckt = subckt or kit.cell_subckt(cell.name)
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


def start(cell, kit_cell, subckt=None):
    cell_table.check_kit(cell, kit_cell)
    check_senses(cell)
    return CellRun(cell, kit_cell, [grid.rounded(x) for x in kit_cell.index_1], [grid.rounded(y) for y in kit_cell.index_2],
                   subckt or kit.cell_subckt(cell.name))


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


@dataclasses.dataclass
class Circuit:
    run: CellRun
    arc: cell_table.Arc
    state_number: int
    proof: int | None
    points: list
    holds: list
    halvings: list
    job: object


def arc_job(run, header, corner, name, arc, state_number, points, holds, proof=None, halvings=None):
    """A circuit at the run's own step and least hold, or a proof circuit at the step halved proof times over and
    the first rule's hold, into the proof's values."""
    halvings = halvings or [run.halvings if proof is None else proof] * len(points)
    job = arcs.arc_job(name, run.cell, arc, arc.side_states[state_number], header, points, run.largest_load, corner,
                       holds=holds, halvings=halvings, subckt=run.subckt, least_s=run.least_s if proof is None else 0.0)
    return Circuit(run, arc, state_number, proof, points, holds, halvings, job)


def stored(circuit, point):
    """Where a settled point goes: the table's values, or the proof's values at its step."""
    if circuit.proof is None:
        return circuit.run.values, (circuit.arc.name, circuit.state_number, point.slew, point.load)
    return circuit.run.proof_values, (circuit.arc.name, circuit.state_number, circuit.proof, point.slew, point.load)


def take(circuit, result):
    """Store the settled points of a result, and give back each point to run again, with its hold and halvings and
    whether its hold or its step falls short."""
    run = circuit.run
    run.transients += len(circuit.points)
    run.seconds += result.seconds
    if not result.ok:
        run.failures.append(result.error)
        return []
    again = []
    for index, (point, hold, halvings) in enumerate(zip(circuit.points, circuit.holds, circuit.halvings)):
        resolved = result.value["resolved"][index]
        if not result.value["settled"][index]:
            again.append((point, hold, halvings, "hold"))
            continue
        if not resolved:
            again.append((point, hold, halvings, "step"))
            continue
        figures = {name: result.value[name][index] for name in cell_table.TABLES + power.CHARGES}
        values, place = stored(circuit, point)
        values[place] = figures | {"hold": hold, "halvings": halvings}
    return again


def effort(header, circuit):
    """Steps at the maximum step times the cell's devices, a measure of a circuit's run time."""
    total = 0.0
    least = circuit.run.least_s if circuit.proof is None else 0.0
    for point, hold, halvings in zip(circuit.points, circuit.holds, circuit.halvings):
        times = arcs.timing(header, point, circuit.run.largest_load, hold, halvings, least)
        total += times["stop"] / times["step"]
    return total * circuit.run.devices


def run_jobs(engine, header, corner, circuits):
    """Run a round's circuits, and run each point that did not settle again with its hold doubled, and each whose
    edge spans too few steps again at half its step."""
    for rerun in range(arcs.MAX_DOUBLINGS + 1):
        if not circuits:
            return

        # longest circuits first, so that the round does not end on one of them
        circuits = sorted(circuits, key=lambda circuit: -effort(header, circuit))
        again = []
        for circuit, result in zip(circuits, engine.run([circuit.job for circuit in circuits])):
            points = take(circuit, result)
            run = circuit.run
            if not points or run.failures:
                continue
            point, hold, halvings, _ = points[0]
            if rerun == arcs.MAX_DOUBLINGS or any(kind == "step" and item_halvings == arcs.MAX_STEP_HALVINGS + 1
                                                  for _, _, item_halvings, kind in points):
                run.failures.append(f"{circuit.job.name}: {len(points)} points did not settle or resolve their edges, "
                                    f"the first at ({point.slew:g}, {point.load:g}) with its hold {hold} times the "
                                    f"first and its step halved {halvings} times")
                continue
            base = circuit.job.name.split("/hold")[0].split("/steps")[0]
            longer = [item for item in points if item[3] == "hold"]
            finer = [item for item in points if item[3] == "step"]
            run.doublings += len(longer)
            run.step_reruns += len(finer)
            for label, group in ((f"hold{2 ** (rerun + 1)}", longer), (f"steps{rerun + 1}", finer)):
                if group:
                    again.append(arc_job(run, header, corner, f"{base}/{label}", circuit.arc, circuit.state_number,
                                         [item[0] for item in group],
                                         [item[1] * (2 if item[3] == "hold" else 1) for item in group], circuit.proof,
                                         [item[2] + (item[3] == "step") for item in group]))
        circuits = again


def proof_points(run):
    """The step proof's points, fixed by the kit grid's axes."""
    slews = [run.index_1[index] for index in PROOF_SLEWS]
    loads = [run.index_2[len(run.index_2) // 2 if index is None else index] for index in PROOF_LOADS]
    return [arcs.Point(x, y) for x in dict.fromkeys(slews) for y in dict.fromkeys(loads)]


def proof_jobs(run, header, corner):
    """Proof points at the run's step and at half of it, one circuit an arc, side state and step."""
    jobs = []
    points = proof_points(run)
    for proof in (run.halvings, run.halvings + 1):
        for arc in run.cell.arcs:
            for state_number in range(len(arc.side_states)):
                left = [point for point in points
                        if (arc.name, state_number, proof, point.slew, point.load) not in run.proof_values]
                if left:
                    name = f"{run.cell.name}/{corner.name}/{arc.name}/state{state_number}/proof{proof}"
                    jobs.append(arc_job(run, header, corner, name, arc, state_number, left, [1] * len(left), proof))
    return jobs


def judge_step(run):
    """The figure that moves most, against its limits, when the run's step is halved at the proof points."""
    coarse, fine, places = [], [], []
    for arc in run.cell.arcs:
        for state_number in range(len(arc.side_states)):
            for point in proof_points(run):
                coarse.append(run.proof_values[arc.name, state_number, run.halvings, point.slew, point.load])
                fine.append(run.proof_values[arc.name, state_number, run.halvings + 1, point.slew, point.load])
                places.append((arc.name, state_number, point))
    table = {name: [values[name] for values in coarse] for name in cost.COMPARED}
    share, figure, index, step_value, half_value = cost.agreement(table, fine)
    arc_name, state_number, point = places[index]
    return {"halvings": run.halvings, "steps_per_edge": arcs.STEPS_PER_EDGE * 2 ** run.halvings, "arc": arc_name,
            "state": state_number, "slew": point.slew, "load": point.load, "figure": figure, "step_value": step_value,
            "half_step_value": half_value, "share_of_limit": share, "held": share <= 1}


def least_hold(run, header):
    """The longest time after the ramp that a proof point at the smallest slew needed to settle, where it needed more
    than its first hold, and zero where none did."""
    least = 0.0
    for (arc_name, state_number, halvings, x, y), values in run.proof_values.items():
        if halvings != run.halvings or x != run.index_1[0] or values["hold"] == 1:
            continue
        times = arcs.timing(header, arcs.Point(x, y), run.largest_load, values["hold"], halvings)
        least = max(least, times["width"] - times["ramp"])
    return least


def prove_steps(engine, header, corner, runs):
    """Halve each cell's step until halving it again moves no figure at the proof points past the agreement limits."""
    for _ in range(arcs.MAX_STEP_HALVINGS + 1):
        waiting = [run for run in runs if not run.proven and not run.failures]
        if not waiting:
            return
        run_jobs(engine, header, corner, [job for run in waiting for job in proof_jobs(run, header, corner)])
        for run in waiting:
            if run.failures:
                continue
            try:
                proof = judge_step(run)
            except cost.CostError as error:
                run.failures.append(f"step proof at {arcs.STEPS_PER_EDGE * 2 ** run.halvings:g} steps an edge: {error}")
                continue
            run.proofs.append(proof)
            if proof["held"]:
                run.proven = True

                # an internal node that settles slowly at small loads sets every point's least hold (mux2_1)
                run.least_s = least_hold(run, header)

                # the proof's points at the proven step are grid points of the first round
                for (arc_name, state_number, halvings, x, y), values in run.proof_values.items():
                    if halvings == run.halvings:
                        run.values[arc_name, state_number, x, y] = values
            elif run.halvings == arcs.MAX_STEP_HALVINGS:
                run.failures.append(
                    f"the step is not proved: at {proof['steps_per_edge']:g} steps an edge, halving it moves "
                    f"{proof['figure']} of {proof['arc']} at ({proof['slew']:g}, {proof['load']:g}) from "
                    f"{proof['step_value']:.6g} to {proof['half_step_value']:.6g}, {proof['share_of_limit']:.2f} times "
                    f"its limit")
            else:
                run.halvings += 1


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


def characterise(engine, header, kit_cells, table, corner, names, subckts=None):
    """Every arc table of the named cells on a refined grid, and their pin capacitances, with the kit's netlists unless
    given others by name."""
    runs = {}
    for name in names:
        if name not in table:
            raise cell_table.CellTableError(f"{name} is not in the cell table")
        runs[name] = start(table[name], kit_cells[name], (subckts or {}).get(name))

    # pin capacitance and leakage
    jobs = [(run, pin, capacitance_job(run.cell, pin, header, corner, capacitance_slew(run.kit_cell), run.subckt))
            for run in runs.values() for pin in run.cell.inputs]
    jobs += [(run, None, leakage.leakage_job(run.cell, corner, run.subckt)) for run in runs.values()]
    for (run, pin, job), result in zip(jobs, engine.run([job for *_, job in jobs])):
        run.transients += pin is not None
        run.seconds += result.seconds
        if not result.ok:
            run.failures.append(result.error)
        elif pin is None:
            run.leakage = list(result.value["power_w"])
        else:
            run.capacitance[pin] = result.value

    prove_steps(engine, header, corner, [run for run in runs.values() if not run.failures])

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
