from . import arcs, leakage

CHARGES = ("rise_charge", "fall_charge")
EDGES = ("rise", "fall")


class PowerError(Exception):
    pass


def internal_energy(charge_c, vdd, leakage_w, seconds, load_f, charges_load):
    """Supply charge times vdd, less leakage over the window and, where vpwr charges the load, the load's C V^2."""
    energy = charge_c * vdd - leakage_w * seconds
    return energy - load_f * vdd ** 2 if charges_load else energy


def input_edge(arc, output_edge):
    if output_edge not in EDGES:
        raise PowerError(f"edge must be rise or fall, not {output_edge!r}")
    if arc.timing_sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def final_state(cell, arc, state, edge):
    """Input levels after an edge on the arc's input, in the cell's input order."""
    levels = dict(state) | {arc.related_pin: 1 if edge == "rise" else 0}
    return tuple((pin, levels[pin]) for pin in cell.inputs)


def window(header, slew, load, largest_load, edge, hold=1):
    """Seconds between the printed window ends of the deck's charge integral for an input edge."""
    times = arcs.timing(header, arcs.Point(slew, load), largest_load, hold)
    start, fall_at, end_at = (float(arcs.printed(value)) for value in (arcs.START_S, times["fall_at"], times["end_at"]))
    return fall_at - start if edge == "rise" else end_at - fall_at


def leakage_of(run):
    states = leakage.states(run.cell)
    if len(run.leakage) != len(states):
        raise PowerError(f"{run.cell.name}: {len(run.leakage)} leakage values for {len(states)} input states")
    return dict(zip(states, run.leakage))


def energy(run, arc, state_number, header, vdd, slew, load, output_edge, leaks):
    """Internal energy in joules of one output edge at one point in one side state."""
    key = (arc.name, state_number, slew, load)
    if key not in run.values:
        raise PowerError(f"{run.cell.name} {arc.name}: no charge at ({slew:g}, {load:g}) in side state {state_number}")
    edge = input_edge(arc, output_edge)
    state = final_state(run.cell, arc, arc.side_states[state_number], edge)
    load_f = float(arcs.printed(header.capacitance_f * load))
    figures = run.values[key]
    seconds = window(header, slew, load, run.largest_load, edge, figures["hold"])
    return internal_energy(figures[f"{output_edge}_charge"], vdd, leaks[state], seconds, load_f, output_edge == "rise")


def tables(run, header, vdd, output):
    """Rise and fall energy in joules of an output for each related pin, the largest over its arcs and side states."""
    leaks = leakage_of(run)
    found = {}
    for pin in dict.fromkeys(arc.related_pin for arc in run.cell.arcs if arc.pin == output):
        related = [arc for arc in run.cell.arcs if arc.related_pin == pin and arc.pin == output]
        found[pin] = {f"{edge}_power": [[max(energy(run, arc, number, header, vdd, x, y, edge, leaks)
                                              for arc in related for number in range(len(arc.side_states)))
                                          for y in run.index_2] for x in run.index_1]
                      for edge in EDGES}
    return found
