import itertools
import math
import re

from . import arcs
from ..simulation import decks, kit
from ..simulation.engine import Job

# output within this share of the supply of the rail that the function gives
SETTLED_SHARE = 0.01

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<operator>[!&|()]))")


class LeakageError(Exception):
    pass


def states(cell):
    """Every input state, counting with the first input as the most significant bit."""
    return [tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def tokens(function):
    found, position = [], 0
    text = function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LeakageError(f"function {function!r}: {text[position:].lstrip()[:1]!r} is not a pin or one of ! & | ( )")
        found.append(match["name"] or match["operator"])
        position = match.end()
    return found


def evaluate(function, levels):
    """0 or 1 from a Liberty function of ! & | and parentheses, at the given pin levels."""
    levels = dict(levels)
    if any(level not in (0, 1) or isinstance(level, bool) for level in levels.values()):
        raise LeakageError(f"levels {levels} are not all 0 or 1")
    words = tokens(function)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take(expected=None):
        nonlocal position
        word = peek()
        if word is None or (expected and word != expected):
            raise LeakageError(f"function {function!r}: expected {expected or 'more'} after {' '.join(words[:position])!r}")
        position += 1
        return word

    # either | of terms, each a & of factors
    def either():
        value = both()
        while peek() == "|":
            take("|")
            value |= both()
        return value

    def both():
        value = factor()
        while peek() == "&":
            take("&")
            value &= factor()
        return value

    def factor():
        word = take()
        if word == "!":
            return 1 - factor()
        if word == "(":
            value = either()
            take(")")
            return value
        if word in ("&", "|", ")"):
            raise LeakageError(f"function {function!r}: {word!r} where a pin is expected")
        if word not in levels:
            raise LeakageError(f"function {function!r}: pin {word} has no level among {sorted(levels)}")
        return levels[word]

    value = either()
    if peek() is not None:
        raise LeakageError(f"function {function!r}: {peek()!r} after a complete expression")
    return value


def leakage_job(cell, corner, subckt=None):
    """One circuit that holds every input state in turn and reads the supply current at DC."""
    subckt = subckt or kit.cell_subckt(cell.name)
    ports = arcs.subckt_ports(subckt)
    missing = [pin for pin in (*cell.inputs, *cell.outputs) if pin.upper() not in (port.upper() for port in ports)]
    if missing:
        raise LeakageError(f"{cell.name}: pins {missing} are not ports of the kit's subcircuit {ports}")

    vdd = corner.vdd
    every = states(cell)
    expected = tuple((pin, tuple(evaluate(function, state) for state in every)) for pin, function in cell.outputs.items())
    rendered = [{"when": when(state), "levels": [(pin.lower(), f"{level * vdd:g}") for pin, level in state]}
                for state in every]
    deck = decks.render("cell_leakage.sp.j2", cell=cell.name, corner=corner.name, models=kit.models(corner.process).lines(),
                        subckt=subckt, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
                        inputs=[pin.lower() for pin in cell.inputs], outputs=[pin.lower() for pin in cell.outputs],
                        nodes=[arcs.node(port) for port in ports], states=rendered)
    options = (("vdd", vdd), ("states", len(every)), ("outputs", expected))
    return Job(f"{cell.name}/{corner.name}/leakage", deck, "urchin_ring.cells.leakage:reduce_leakage", corner.temp, vdd, options)


def vector(reader, name, length):
    try:
        values = [float(value) for value in reader.get(name)]
    except LookupError as error:
        raise LeakageError(f"the run left no vector {name}: {error}") from None
    if len(values) != length:
        raise LeakageError(f"vector {name} holds {len(values)} values, not one for each of {length} states")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise LeakageError(f"state {index}: {name} is {value}")
    return values


def reduce_leakage(reader, options):
    """Supply power of every state in watts, refused where an output is off its rail."""
    vdd = float(options["vdd"])
    count = int(options["states"])
    power = vector(reader, "power", count)
    for index, value in enumerate(power):
        if not value > 0:
            raise LeakageError(f"state {index}: supply power is {value:.4g} W, not above zero")

    for pin, levels in options["outputs"]:
        if len(levels) != count:
            raise LeakageError(f"output {pin} has {len(levels)} expected levels for {count} states")
        for index, (value, level) in enumerate(zip(vector(reader, f"out_{pin.lower()}", count), levels)):
            rail = level * vdd
            if not abs(value - rail) <= SETTLED_SHARE * vdd:
                raise LeakageError(f"state {index}: output {pin} is {value:.4g} V, "
                                   f"not within {SETTLED_SHARE:.0%} of {rail:g} V")
    return {"power_w": power}


reduce_leakage.version = 1
