import dataclasses
import math

import numpy as np

from . import sweep
from ..cells import grid
from ..simulation import decks, kit, measurements
from ..simulation.engine import Job

VCTRL = 0.9
START_S = 20e-12
MAX_STEP_S = 1e-12
MIN_STEPS_PER_EDGE = 10

# first window after the EN ramp, doubled while OUT shows fewer edges than its run asks
WINDOW_S = 2.5e-9
EDGES = 3
MAX_DOUBLINGS = 4

# OUT within this share of a rail before EN rises
REST_SHARE = 0.01

# each edge must reach within this share of its rail before the next one starts
SWING_SHARE = 0.1

# halvings of the load interval in which OUT stops swinging
BISECTIONS = 5

# the kit cell whose grid starts the macro's: its output stage matches the macro's last buffer
GRID_CELL = "sky130_fd_sc_hd__inv_4"

NOT_MEASURED = -1.0
FIGURES = ("delay_first", "transition_first", "delay_second", "transition_second")
ORDER = ("first", "second")


class EnableError(Exception):
    pass


def other(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def sense(edge):
    """Timing sense of an OUT edge caused by EN rising."""
    return {"rise": "positive_unate", "fall": "negative_unate"}[edge]


def printed(seconds):
    return f"{seconds:.6g}"


def shares(header):
    """Delay and slew thresholds as shares of the swing."""
    in_rise, out_rise = header.delay_levels("rise", "rise")
    _, out_fall = header.delay_levels("rise", "fall")
    rise_lower, rise_upper = header.slew_levels("rise")
    fall_lower, fall_upper = header.slew_levels("fall")
    return {"in_rise": in_rise, "out_rise": out_rise, "out_fall": out_fall, "rise_lower": rise_lower,
            "rise_upper": rise_upper, "fall_lower": fall_lower, "fall_upper": fall_upper}


def stated_point(header):
    """The datasheet's EN ramp and OUT load, in library units."""
    lower, upper = header.slew_levels("rise")
    return header.table_slew(sweep.ENABLE_RAMP * (upper - lower)), header.capacitance(sweep.LOAD)


def stop_time(ramp, doublings=0, window=WINDOW_S):
    return START_S + ramp + window * 2 ** doublings


def enable_job(name, corner, header, points, netlist_text, doublings=None, vctrl=VCTRL, step=MAX_STEP_S, window=WINDOW_S,
               transitions=True, edges=EDGES):
    """One circuit that runs every (slew, load) point of the list by alter, EN rising once in each."""
    doublings = doublings or [0] * len(points)
    rendered, steps = [], []
    for (slew, load), doubling in zip(points, doublings):
        ramp = header.ramp_s(slew, "rise")
        rendered.append({"slew": f"{slew:g}", "load": f"{load:g}", "load_f": printed(header.capacitance_f * load),
                         "ramp": printed(ramp), "step": printed(step), "stop": printed(stop_time(ramp, doubling, window))})
        steps.append(step)
    deck = decks.render("vco_enable.sp.j2", corner=corner.name, vctrl=f"{vctrl:g}", models=kit.models(corner.process).lines(),
                        netlist=netlist_text, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", start=printed(START_S),
                        points=rendered)
    options = (("vdd", corner.vdd), ("start", START_S), ("steps", tuple(steps)), ("shares", tuple(sorted(shares(header).items()))))
    if not transitions:
        options += (("transitions", False),)
    if edges != EDGES:
        options += (("edges", edges),)
    return Job(name, deck, "urchin_ring.vco.enable:reduce_enable", corner.temp, corner.vdd, options)


def crossing_after(time, values, level, edge, after):
    found = measurements.crossings(time, values, level, edge)
    found = found[found > after]
    return float(found[0]) if len(found) else None


def crossing_before(time, values, level, edge, before):
    found = measurements.crossings(time, values, level, edge)
    found = found[found <= before]
    return float(found[-1]) if len(found) else None


def transition(time, out, edge, middle, levels, vdd):
    """Time between the slew thresholds of the edge that crosses the delay threshold at middle."""
    lower, upper = levels[f"{edge}_lower"] * vdd, levels[f"{edge}_upper"] * vdd
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    begin = crossing_before(time, out, first, edge, middle)
    end = crossing_after(time, out, last, edge, middle)
    if begin is None or end is None:
        return NOT_MEASURED
    return end - begin


def distance(out, edge, vdd):
    """How far an edge stops short of its rail, as a share of the supply."""
    return float(np.min(out)) / vdd if edge == "fall" else (vdd - float(np.max(out))) / vdd


def measure(time, en, out, vdd, start, step, levels, transitions=True, edges=EDGES):
    """First and second OUT edge after EN rises, and the time of every OUT edge up to the count asked, from one waveform."""
    if edges < EDGES:
        raise EnableError(f"a run needs at least {EDGES} OUT edges, not {edges}")
    t_en = crossing_after(time, en, levels["in_rise"] * vdd, "rise", -math.inf)
    if t_en is None:
        raise EnableError("EN never crosses its delay threshold")
    rest = float(out[time <= start][-1])
    if abs(rest - vdd) <= REST_SHARE * vdd:
        first = "fall"
    elif abs(rest) <= REST_SHARE * vdd:
        first = "rise"
    else:
        raise EnableError(f"OUT is {rest:.4g} V before EN rises, not within {REST_SHARE:.0%} of a rail")
    second = other(first)
    level = {edge: levels[f"out_{edge}"] * vdd for edge in ("rise", "fall")}
    figures = {"first_edge": first, "rest_v": rest, "complete": 0, "swing_first": NOT_MEASURED, "swing_second": NOT_MEASURED}
    figures |= {name: NOT_MEASURED for name in FIGURES + ("delay_third",)} | {"edge_times": []}

    crossings = [crossing_after(time, out, level[first], first, t_en)]
    for number in range(1, edges):
        edge = second if number % 2 else first
        crossings.append(crossing_after(time, out, level[edge], edge, crossings[-1]) if crossings[-1] is not None else None)
    if crossings[-1] is None:
        return figures

    # from a rail, the first crossing in either direction must be the expected one
    early = crossing_after(time, out, level[second], second, t_en)
    if early is not None and early < crossings[0]:
        raise EnableError(f"OUT crosses on a {second} at {early:.6g} s, before its first {first} edge")
    c1, c2, c3 = crossings[:3]
    figures["delay_third"] = c3 - t_en
    figures["edge_times"] = [crossing - t_en for crossing in crossings]
    for order, edge, begin, end in (("first", first, c1, c2), ("second", second, c2, c3)):
        span = (time >= begin) & (time <= end)
        figures[f"swing_{order}"] = distance(out[span], edge, vdd)
        figures[f"delay_{order}"] = (begin - t_en)
        if not transitions:
            continue
        edge_time = transition(time, out, edge, begin, levels, vdd)
        if edge_time != NOT_MEASURED and edge_time < MIN_STEPS_PER_EDGE * step:
            raise EnableError(f"the {order} OUT edge spans {edge_time:.4g} s, fewer than {MIN_STEPS_PER_EDGE} steps of {step:.4g} s")
        figures[f"transition_{order}"] = edge_time
    figures["complete"] = 1
    return figures


def reduce_enable(reader, options):
    vdd, start = float(options["vdd"]), float(options["start"])
    steps = [float(step) for step in options["steps"]]
    levels = dict(options["shares"])
    plots = getattr(reader, "plots", None)
    if plots is None or len(plots) != len(steps):
        raise EnableError(f"{len(steps)} points but {len(plots or [])} transient plots")
    points = []
    for plot, step in zip(plots, steps):
        time, en, out = (np.asarray(reader.get(name, plot), dtype=float) for name in ("time", "v(en)", "v(out)"))
        points.append(measure(time, en, out, vdd, start, step, levels, options.get("transitions", True),
                              int(options.get("edges", EDGES))))
    return {"points": points}


reduce_enable.version = 3


@dataclasses.dataclass
class EnableRun:
    corner: object
    header: object
    netlist_text: str
    kit_index: tuple
    vctrl: float = VCTRL
    step: float = MAX_STEP_S
    window: float = WINDOW_S
    transitions: bool = True
    edges: int = EDGES
    index_1: list = dataclasses.field(default_factory=list)
    index_2: list = dataclasses.field(default_factory=list)
    values: dict = dataclasses.field(default_factory=dict)
    rounds: list = dataclasses.field(default_factory=list)
    misses: dict = dataclasses.field(default_factory=dict)
    limit: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)
    transients: int = 0
    doublings: int = 0
    seconds: float = 0.0
    done: bool = False

    @property
    def first_edge(self):
        edges = {figures["first_edge"] for figures in self.values.values()}
        if len(edges) != 1:
            raise EnableError(f"the first OUT edge is a {' in some points and a '.join(sorted(edges))} in others"
                              if edges else "no point was measured")
        return edges.pop()

    def table(self, name):
        """Rows by index_1, values in seconds."""
        missing = [(x, y) for x in self.index_1 for y in self.index_2 if (x, y) not in self.values]
        if missing:
            raise EnableError(f"no {name} at ({missing[0][0]:g}, {missing[0][1]:g})")
        return [[self.values[x, y][name] for y in self.index_2] for x in self.index_1]

    @property
    def left_out(self):
        return {name: misses for name, misses in self.misses.items() if grid.left_out(misses)}

    @property
    def written(self):
        return self.done and not self.failures and not self.left_out


def swung(figures):
    return figures["swing_first"] <= SWING_SHARE and figures["swing_second"] <= SWING_SHARE


def run_points(engine, run, points, label):
    """Every point of the list, one circuit a slew, each window doubled while OUT shows too few edges."""
    pending = {point: 0 for point in points if point not in run.values}
    found = {}
    while pending:
        by_slew = {}
        for (slew, load), doubling in pending.items():
            by_slew.setdefault(slew, []).append(((slew, load), doubling))
        jobs = []
        for slew, items in sorted(by_slew.items()):
            name = f"urchin_vco/{run.corner.name}/EN/{label}/slew{slew:g}"
            jobs.append((items, enable_job(name, run.corner, run.header, [point for point, _ in items], run.netlist_text,
                                           [doubling for _, doubling in items], run.vctrl, run.step, run.window,
                                           run.transitions, run.edges)))
        again = {}
        for (items, job), result in zip(jobs, engine.run([job for _, job in jobs])):
            run.transients += len(items)
            run.seconds += result.seconds
            if not result.ok:
                run.failures.append(result.error)
                continue
            for (point, doubling), figures in zip(items, result.value["points"]):
                if figures["complete"]:
                    found[point] = figures
                elif doubling == MAX_DOUBLINGS:
                    run.failures.append(f"{job.name}: OUT shows fewer than {run.edges} edges at ({point[0]:g}, {point[1]:g}) "
                                        f"after {MAX_DOUBLINGS} window doublings")
                else:
                    run.doublings += 1
                    again[point] = doubling + 1
        pending = again
    return found


def swing_limit(engine, run, loads):
    """The largest load of the kit's axis, or between two of its values, at which both OUT edges still swing."""
    slew = run.index_1[0]
    found = run_points(engine, run, [(slew, load) for load in loads], "limit")
    if run.failures:
        return None
    run.values |= found
    passing = []
    for load in loads:
        if not swung(found[slew, load]):
            break
        passing.append(load)
    if not passing:
        figures = found[slew, loads[0]]
        raise EnableError(f"OUT stops {max(figures['swing_first'], figures['swing_second']):.1%} of the supply short of "
                          f"a rail at the smallest load {loads[0]:g}")
    steps = []
    if len(passing) < len(loads):
        low, high = passing[-1], loads[len(passing)]
        for _ in range(BISECTIONS):
            middle = grid.rounded(math.sqrt(low * high))
            figures = run_points(engine, run, [(slew, middle)], "limit")
            if run.failures:
                return None
            run.values |= figures
            steps.append({"load": middle, "swing_first": figures[slew, middle]["swing_first"],
                          "swing_second": figures[slew, middle]["swing_second"]})
            low, high = (middle, high) if swung(figures[slew, middle]) else (low, middle)
        limit = low
    else:
        limit = loads[-1]
    run.limit = {"load": limit, "kit_loads_swung": len(passing), "bisections": steps, "slew": slew,
                 "swing": {load: [found[slew, load]["swing_first"], found[slew, load]["swing_second"]] for load in loads}}
    return [load for load in loads if load < limit] + [limit]


def judge(run):
    midpoints = grid.axis_midpoints(run.index_1, run.index_2)
    misses = {}
    for name in FIGURES:
        simulated = {point: run.values[point][name] for point in midpoints}
        misses[name] = grid.compare(run.index_1, run.index_2, run.table(name), simulated)
    return misses, grid.refinement(run.index_1, run.index_2, [miss for table in misses.values() for miss in table])


def characterise(engine, header, kit_cell, corner, netlist_text):
    """Both EN to OUT edges on a grid refined from the kit cell's, its loads cut where OUT stops swinging."""
    run = EnableRun(corner, header, netlist_text, (tuple(kit_cell.index_1), tuple(kit_cell.index_2)))
    run.index_1 = [grid.rounded(x) for x in kit_cell.index_1]
    if run.index_1[-1] < header.default_max_transition:
        raise EnableError(f"the grid's largest slew {run.index_1[-1]:g} is below max_transition {header.default_max_transition:g}")
    loads = swing_limit(engine, run, [grid.rounded(y) for y in kit_cell.index_2])
    if loads is None:
        return run
    run.index_2 = loads
    for number in range(grid.MAX_REFINEMENTS + 1):
        wanted = [(x, y) for x in run.index_1 for y in run.index_2] + grid.axis_midpoints(run.index_1, run.index_2)
        run.values |= run_points(engine, run, list(dict.fromkeys(wanted)), f"round{number}")
        if run.failures:
            return run
        short = [(x, y) for x, y in dict.fromkeys(wanted) if not swung(run.values[x, y])]
        if short:
            x, y = short[0]
            run.failures.append(f"OUT does not swing to within {SWING_SHARE:.0%} of its rails at ({x:g}, {y:g}), "
                                f"a point of the grid or its midpoints, within the limit {run.limit['load']:g}")
            return run
        try:
            run.first_edge
        except EnableError as error:
            run.failures.append(str(error))
            return run
        run.misses, (add_1, add_2) = judge(run)
        run.rounds.append({"index_1": list(run.index_1), "index_2": list(run.index_2), "add_1": add_1, "add_2": add_2,
                           "worst": {name: grid.worst(misses) for name, misses in run.misses.items()}})
        if (not add_1 and not add_2) or number == grid.MAX_REFINEMENTS:
            run.done = True
            break
        run.index_1 = sorted(run.index_1 + add_1)
        run.index_2 = sorted(run.index_2 + add_2)
    return run


def groups(run):
    """The two EN to OUT groups, each named by its OUT edge, with the sense of that edge and its tables in seconds."""
    first = run.first_edge
    found = []
    for order, edge in zip(ORDER, (first, other(first))):
        found.append({"order": order, "edge": edge, "timing_sense": sense(edge),
                      "tables": {f"cell_{edge}": run.table(f"delay_{order}"),
                                 f"{edge}_transition": run.table(f"transition_{order}")}})
    return found

