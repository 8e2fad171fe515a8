import dataclasses
import tomllib
from pathlib import Path

from .. import paths

TABLE = Path("cells") / "sky130_fd_sc_hd.toml"

SENSES = ("positive_unate", "negative_unate")
TIMING_TYPES = ("combinational",)
CELL_KEYS = {"name", "inputs", "outputs", "arcs"}
ARC_KEYS = {"related_pin", "pin", "timing_sense", "timing_type", "side_states"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CellTableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    side_states: tuple = ((),)

    @property
    def name(self):
        return f"{self.related_pin}_{self.pin}_{self.timing_sense}"

    def output_edge(self, input_edge):
        """The output edge that an input edge makes through this arc."""
        if self.timing_sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple

    def pins(self):
        return {**{pin: "input" for pin in self.inputs}, **{pin: "output" for pin in self.outputs}}


def _arc(cell, number, data):
    where = f"cell {cell['name']} arc {number}"
    unknown = set(data) - ARC_KEYS
    if unknown or set(data) != ARC_KEYS:
        raise CellTableError(f"{where}: keys {sorted(data)} are not {sorted(ARC_KEYS)}")
    if data["related_pin"] not in cell["inputs"]:
        raise CellTableError(f"{where}: related_pin {data['related_pin']} is not an input")
    if data["pin"] not in cell["outputs"]:
        raise CellTableError(f"{where}: pin {data['pin']} is not an output")
    if data["timing_sense"] not in SENSES:
        raise CellTableError(f"{where}: timing_sense {data['timing_sense']!r} is not one of {', '.join(SENSES)}")
    if data["timing_type"] not in TIMING_TYPES:
        raise CellTableError(f"{where}: timing_type {data['timing_type']!r} is not one of {', '.join(TIMING_TYPES)}")

    # every other input is held at a stated level, in one or more states
    states = data["side_states"]
    others = set(cell["inputs"]) - {data["related_pin"]}
    if not isinstance(states, list) or not states or not all(isinstance(state, dict) for state in states):
        raise CellTableError(f"{where}: side_states is {states!r}, not a list of tables of input levels")
    for state in states:
        if set(state) != others:
            raise CellTableError(f"{where}: side inputs {sorted(state)} are not the other inputs {sorted(others)}")
        if any(level not in (0, 1) or isinstance(level, bool) for level in state.values()):
            raise CellTableError(f"{where}: a side input level is not 0 or 1")
    side_states = tuple(tuple(sorted(state.items())) for state in states)
    if len(set(side_states)) != len(side_states):
        raise CellTableError(f"{where}: a side state is listed twice")
    return Arc(data["related_pin"], data["pin"], data["timing_sense"], data["timing_type"], side_states)


def parse(text, where="cell table"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellTableError(f"{where}: {error}") from None
    if set(data) != {"cell"} or not isinstance(data["cell"], list):
        raise CellTableError(f"{where}: holds {sorted(data)}, not a list of [[cell]]")
    found = {}
    for row in data["cell"]:
        if set(row) != CELL_KEYS:
            raise CellTableError(f"{where}: cell {row.get('name', '?')} has keys {sorted(row)}, not {sorted(CELL_KEYS)}")
        if row["name"] in found:
            raise CellTableError(f"{where}: cell {row['name']} is listed twice")
        if not row["inputs"] or not row["outputs"] or not row["arcs"]:
            raise CellTableError(f"{where}: cell {row['name']} needs inputs, outputs and arcs")
        arcs = tuple(_arc(row, number, arc) for number, arc in enumerate(row["arcs"], 1))
        if len({arc.name for arc in arcs}) != len(arcs):
            raise CellTableError(f"{where}: cell {row['name']} lists an arc twice")
        found[row["name"]] = Cell(row["name"], tuple(row["inputs"]), dict(row["outputs"]), arcs)
    return found


def load(path=None):
    path = path or paths.ROOT / TABLE
    return parse(path.read_text(), str(path))


def check_kit(cell, kit_cell):
    """The cell table's pins against the kit's Liberty for the same cell."""
    if dict(kit_cell.pins) != cell.pins():
        raise CellTableError(f"{cell.name}: the cell table has pins {cell.pins()} but the kit's Liberty has {dict(kit_cell.pins)}")
