import dataclasses
import math

from ..simulation import decks, kit
from ..simulation.engine import Job

# steps across the faster of the input ramp and the expected output edge, before the cell's proof halves the step
STEPS_PER_EDGE = 12.5
MAX_STEP_HALVINGS = 2

# a measured edge must span this many steps, or the point runs again at half the step
MIN_STEPS_PER_EDGE = 10

# output within this share of a rail before each input edge and at the end
SETTLED_SHARE = 0.01

# expected output edges, as shares of the kit's default_max_transition at the grid's largest load, and of the
# input ramp, which a slow input passes on to the output
FASTEST_EDGE_S = 2e-12
FASTEST_EDGE_SHARE = 0.2
FASTEST_EDGE_RAMP_SHARE = 0.01
SLOWEST_EDGE_S = 100e-12
SLOWEST_EDGE_SHARE = 8.0

# the supply charge has settled when the last tenth of a window draws at most this share of it, or the floor
TAIL_SHARE = 0.002
TAIL_FLOOR_C = 1e-18
TAIL = 0.1

# a point whose output has not settled is run again with its hold doubled, at most this many times
MAX_DOUBLINGS = 4

# a measurement that found no crossing keeps this value
NOT_MEASURED = -1.0
MEASURED = ("delay_in_rise", "delay_in_fall", "slew_rise", "slew_fall")

START_S = 20e-12
FIGURES = ("delay_in_rise", "delay_in_fall", "slew_rise", "slew_fall", "out_start", "out_high_input", "out_end",
           "charge_first", "charge_second", "tail_first", "tail_second")


class ArcError(Exception):
    pass


def printed(seconds):
    return f"{seconds:.6g}"


@dataclasses.dataclass(frozen=True)
class Point:
    slew: float
    load: float


def subckt_ports(text):
    """Port names of a .subckt card, continuation lines joined."""
    card = text.replace("\n+", " ").splitlines()[0].split()
    if len(card) < 3 or card[0].lower() != ".subckt":
        raise ArcError(f"not a .subckt card: {card[:3]}")
    return [word for word in card[2:] if "=" not in word]


def node(port):
    """Supplies and wells go to vpwr and ground, signals keep their pin names."""
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(port.upper(), port.lower())


def expected_edges(ramp, load, largest_load, default_max_transition_s):
    """Fastest and slowest output edge (lower to upper threshold) expected at an input ramp and a load."""
    share = load / largest_load
    fastest = FASTEST_EDGE_S + FASTEST_EDGE_SHARE * default_max_transition_s * share + FASTEST_EDGE_RAMP_SHARE * ramp
    slowest = SLOWEST_EDGE_S + SLOWEST_EDGE_SHARE * default_max_transition_s * share
    return fastest, slowest


def timing(header, point, largest_load, hold=1, halvings=0, least_s=0.0):
    """Ramp, pulse width, stop time and step of one point, in seconds, its hold after each ramp times hold.

    least_s is the least time after the ramp that the cell has been seen to need, which lengthens short holds.
    """
    ramp_rise = header.ramp_s(point.slew, "rise")
    ramp_fall = header.ramp_s(point.slew, "fall")
    if not math.isclose(ramp_rise, ramp_fall, rel_tol=1e-12):
        raise ArcError("the kit's rise and fall slew thresholds give unequal ramps, which one pulse can't make")
    ramp = ramp_rise
    fastest, slowest = expected_edges(ramp, point.load, largest_load, header.default_max_transition * header.time_s)
    step = min(ramp, fastest) / (STEPS_PER_EDGE * 2 ** halvings)
    width = hold * (ramp + max(slowest, least_s))
    stop = START_S + 2 * ramp + 2 * width
    fall_at = START_S + ramp + width
    end_at = stop - width / 100
    return {"ramp": ramp, "width": width, "stop": stop, "step": step, "fall_at": fall_at, "end_at": end_at,
            "windows": {"rise": fall_at - START_S, "fall": end_at - fall_at},
            "tails": {"rise": fall_at - TAIL * width, "fall": end_at - TAIL * width}}


def arc_job(name, cell, arc, state, header, points, largest_load, corner, holds=None, halvings=0, subckt=None,
            least_s=0.0):
    """One circuit that runs every point of one arc in one side state by alter, with the kit's netlist unless given one.

    holds and halvings are one for every point, or halvings one for all.
    """
    holds = holds or [1] * len(points)
    halvings = [halvings] * len(points) if isinstance(halvings, int) else list(halvings)
    if len(holds) != len(points) or len(halvings) != len(points):
        raise ArcError(f"{len(holds)} holds and {len(halvings)} halvings for {len(points)} points")
    if state not in arc.side_states:
        raise ArcError(f"{cell.name} {arc.name}: {state} is not one of its side states")
    if not all(0 <= halving <= MAX_STEP_HALVINGS + 1 for halving in halvings):
        raise ArcError(f"step halvings {halvings}, not each 0 to {MAX_STEP_HALVINGS + 1}")
    subckt = subckt or kit.cell_subckt(cell.name)
    nodes = [node(port) for port in subckt_ports(subckt)]
    vdd = corner.vdd
    rendered = []
    for point, hold, halving in zip(points, holds, halvings):
        times = timing(header, point, largest_load, hold, halving, least_s)
        rendered.append({
            "slew": f"{point.slew:g}", "load": f"{point.load:g}",
            "load_f": printed(header.capacitance_f * point.load),
            "start": printed(START_S), "ramp": printed(times["ramp"]), "width": printed(times["width"]),
            "period": printed(4 * times["stop"]), "stop": printed(times["stop"]), "step": printed(times["step"]),
            "fall_at": printed(times["fall_at"]), "end_at": printed(times["end_at"]),
            "first_tail": printed(times["tails"]["rise"]), "second_tail": printed(times["tails"]["fall"]),
        })
    in_rise, out_after_rise = header.delay_levels("rise", arc.output_edge("rise"))
    in_fall, out_after_fall = header.delay_levels("fall", arc.output_edge("fall"))
    rise_lower, rise_upper = header.slew_levels("rise")
    fall_lower, fall_upper = header.slew_levels("fall")
    volts = lambda share: f"{share * vdd:.6g}"
    levels = {"in_rise": volts(in_rise), "in_fall": volts(in_fall), "out_after_rise": volts(out_after_rise),
              "out_after_fall": volts(out_after_fall), "rise_lower": volts(rise_lower), "rise_upper": volts(rise_upper),
              "fall_lower": volts(fall_lower), "fall_upper": volts(fall_upper)}
    side = [(pin, f"{level * vdd:g}") for pin, level in state]
    deck = decks.render("cell_arc.sp.j2", cell=cell.name, related_pin=arc.related_pin, pin=arc.pin, corner=corner.name,
                        models=kit.models(corner.process).lines(), subckt=subckt, temp=f"{corner.temp:g}",
                        vdd=f"{vdd:g}", side=side, nodes=nodes, figures=FIGURES, points=rendered, levels=levels,
                        measured=MEASURED, not_measured=f"{NOT_MEASURED:g}",
                        after_rise=arc.output_edge("rise"), after_fall=arc.output_edge("fall"))
    options = (("vdd", vdd), ("sense", arc.timing_sense), ("steps", tuple(item["step"] for item in rendered)))
    return Job(name, deck, "urchin_ring.cells.arcs:reduce_arc", corner.temp, vdd, options)


def reduce_arc(reader, options):
    """Delays, output slews and supply charges of every point, which points settled in their hold, and which of those
    resolved both output edges in their steps.

    A point whose output was off its rail at the start fails the run.
    """
    vdd = float(options["vdd"])
    steps = [float(step) for step in options["steps"]]
    figures = {name: [float(value) for value in reader.get(name)] for name in FIGURES}
    if any(len(values) != len(steps) for values in figures.values()):
        raise ArcError(f"the table holds {len(steps)} points but the run gave {[len(v) for v in figures.values()]}")
    negative = options["sense"] == "negative_unate"
    # output rail while the input is low, and while it is high
    input_low, input_high = (vdd, 0.0) if negative else (0.0, vdd)
    settled, resolved = [], []
    for index, step in enumerate(steps):
        start = figures["out_start"][index]
        if not abs(start - input_low) <= SETTLED_SHARE * vdd:
            raise ArcError(f"point {index}: output is {start:.4g} V before the rising input, "
                           f"not within {SETTLED_SHARE:.0%} of {input_low:g} V")
        rails = ((figures["out_high_input"][index], input_high), (figures["out_end"][index], input_low))
        tails = (("charge_first", "tail_first"), ("charge_second", "tail_second"))
        done = (all(abs(value - rail) <= SETTLED_SHARE * vdd for value, rail in rails)
                and all(figures[name][index] != NOT_MEASURED for name in MEASURED)
                and all(abs(figures[tail][index]) <= max(TAIL_SHARE * abs(figures[charge][index]), TAIL_FLOOR_C)
                        for charge, tail in tails))
        garbled = [name for name in MEASURED if not math.isfinite(figures[name][index])]
        if done and garbled:
            raise ArcError(f"point {index}: {', '.join(garbled)} not finite")
        settled.append(int(done))
        resolved.append(int(done and all(figures[name][index] >= MIN_STEPS_PER_EDGE * step
                                         for name in ("slew_rise", "slew_fall"))))
    rise_delay, fall_delay = ("delay_in_fall", "delay_in_rise") if negative else ("delay_in_rise", "delay_in_fall")

    # charge drawn from vpwr in the window of each output edge
    rise_charge, fall_charge = ("charge_second", "charge_first") if negative else ("charge_first", "charge_second")
    return {"cell_rise": figures[rise_delay], "cell_fall": figures[fall_delay],
            "rise_transition": figures["slew_rise"], "fall_transition": figures["slew_fall"],
            "rise_charge": [-value for value in figures[rise_charge]],
            "fall_charge": [-value for value in figures[fall_charge]], "settled": settled, "resolved": resolved}


reduce_arc.version = 5
