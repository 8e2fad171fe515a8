import math
import string
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from ..simulation.kit import CELL_LIBRARY, KitError, kit_path
from .scan import LibertyError, layout, name_of, outline


def kit_liberty(corner="tt_025C_1v80", kit=None):
    try:
        root = kit_path(kit)
    except KitError as error:
        raise LibertyError(str(error)) from error
    path = root / "libs.ref" / CELL_LIBRARY / "lib" / f"{CELL_LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file for corner {corner!r}")
    return path


# unit strings

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
VOLTAGE_UNITS = {"V": 1.0, "mV": 1e-3}
CURRENT_UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}
POWER_UNITS = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12}

EDGES = ("rise", "fall")
DIRECTIONS = ("input", "output", "inout", "internal")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    time_s: float
    capacitance_f: float
    voltage_v: float
    current_a: float
    leakage_power_w: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: str
    voltage: float
    temperature: float
    process: float
    tree_type: str
    # voltage_map is converted to volts, while voltage and nom_voltage stay in library units
    voltage_map: dict = field(hash=False)
    driver_waveform: str

    def _pct(self, kind, edge):
        if edge not in EDGES:
            raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
        return getattr(self, f"{kind}_pct_{edge}")

    def slew_levels(self, edge):
        return self._pct("slew_lower_threshold", edge) / 100, self._pct("slew_upper_threshold", edge) / 100

    def delay_levels(self, edge_in, edge_out):
        return self._pct("input_threshold", edge_in) / 100, self._pct("output_threshold", edge_out) / 100

    def ramp_s(self, transition, edge):
        lower, upper = self.slew_levels(edge)
        return transition * self.time_s * self.slew_derate_from_library / (upper - lower)

    def table_slew(self, seconds):
        return seconds / self.time_s / self.slew_derate_from_library

    def time(self, seconds):
        return seconds / self.time_s

    def capacitance(self, farads):
        return farads / self.capacitance_f

    def leakage(self, watts):
        return watts / self.leakage_power_w

    def energy(self, joules):
        """Internal power tables are in the load unit times the voltage unit squared."""
        return joules / (self.capacitance_f * self.voltage_v ** 2)


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    footprint: str | None
    pins: dict = field(hash=False)
    pg_pins: dict = field(hash=False)
    index_1: tuple
    index_2: tuple
    line: int


# values

def shown(value):
    return str(value) if isinstance(value, (EscapedString, list)) else repr(value)


def error_line(error, first):
    return getattr(error, "line_num", 0) + first


def number_of(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


class Scope:
    def __init__(self, path, group, node, label):
        self.path, self.group, self.node, self.label = path, group, node, label

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {self.label}: {message}")

    def found(self, key):
        values = self.group.get_attributes(key)
        lines = self.node.attribute_lines(key)
        return list(zip(values, lines + [self.node.line] * (len(values) - len(lines))))

    def one(self, key, required=True):
        found = self.found(key)
        if len(found) > 1:
            self.fail(found[1][1], f"{key} given {len(found)} times")
        if found:
            return found[0]
        if required:
            self.fail(self.node.line, f"{key} missing")
        return None, self.node.line

    def number(self, key, low=None, high=None, above=None):
        value, line = self.one(key)
        number = number_of(value)
        if number is None:
            self.fail(line, f"{key} {shown(value)} is not a number")
        if above is not None and not number > above:
            self.fail(line, f"{key} {number:g} must be above {above:g}")
        if low is not None and not low <= number <= high:
            self.fail(line, f"{key} {number:g} lies outside {low:g} to {high:g}")
        return number

    def text(self, key, required=True):
        value, line = self.one(key, required)
        if value is None and not required:
            return None
        if name_of(value) is None:
            self.fail(line, f"{key} {shown(value)} is not a name")
        return name_of(value)

    def children(self, name):
        nodes = self.node.group_nodes(name)
        scopes = []
        for index, group in enumerate(self.group.get_groups(name)):
            node = nodes[index] if index < len(nodes) else self.node
            title = name_of(group.args[0]) if group.args else None
            scopes.append(Scope(self.path, group, node, f"{self.label}: {name} {title or index}"))
        return scopes


def unit(scope, key, units, fold=False):
    value, line = scope.one(key)
    written = value.value if isinstance(value, EscapedString) else str(value) if isinstance(value, (str, WithUnit)) else ""
    digits = written.rstrip(string.ascii_letters)
    symbol = written[len(digits):]
    try:
        multiplier = float(digits)
    except ValueError:
        multiplier = math.nan
    symbol = symbol.lower() if fold else symbol
    if symbol not in units or not math.isfinite(multiplier) or multiplier <= 0:
        scope.fail(line, f"{key} {shown(value)} is not one of {', '.join(units)} with a positive multiplier")
    return written, multiplier * units[symbol]


def load_unit(scope):
    value, line = scope.one("capacitive_load_unit")
    if isinstance(value, list) and len(value) == 2:
        multiplier, symbol = number_of(value[0]), name_of(value[1])
        if multiplier and multiplier > 0 and symbol and symbol.lower() in CAPACITANCE_UNITS:
            return (multiplier, symbol), multiplier * CAPACITANCE_UNITS[symbol.lower()]
    scope.fail(line, f"capacitive_load_unit {shown(value)} is not (multiplier, ff|pf|nf)")


def index_values(scope, key):
    value, line = scope.one(key)
    if not (isinstance(value, list) and len(value) == 1 and isinstance(value[0], EscapedString)):
        scope.fail(line, f"{key} {shown(value)} is not one quoted list")
    try:
        numbers = tuple(float(part) for part in value[0].value.replace("\\\n", "").split(","))
    except ValueError:
        scope.fail(line, f"{key} {shown(value)} is not a list of numbers")
    if not all(math.isfinite(number) and number > 0 for number in numbers):
        scope.fail(line, f"{key} {shown(value)} must hold finite values above zero")
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        scope.fail(line, f"{key} {shown(value)} must increase strictly")
    return numbers, line


# header

def read_header(path, found, driver=True):
    """The header's units, thresholds and conditions; driver=False for a written file, which names no driver_model."""
    try:
        group = parse_liberty(found.header)
    except Exception as error:
        raise LibertyError(f"{path}:{error_line(error, 1)}: library header does not parse ({getattr(error, 'e', error)!r})") from error
    library = Scope(path, group, outline(found.header, 0, len(found.header), 1).groups[0], "library header")
    fields = {"path": Path(path), "library": name_of(group.args[0]) if group.args else None}
    if fields["library"] is None:
        library.fail(library.node.line, "library group has no name")

    # units
    fields["time_unit"], fields["time_s"] = unit(library, "time_unit", TIME_UNITS)
    fields["voltage_unit"], fields["voltage_v"] = unit(library, "voltage_unit", VOLTAGE_UNITS)
    fields["current_unit"], fields["current_a"] = unit(library, "current_unit", CURRENT_UNITS)
    fields["leakage_power_unit"], fields["leakage_power_w"] = unit(library, "leakage_power_unit", POWER_UNITS)
    fields["capacitive_load_unit"], fields["capacitance_f"] = load_unit(library)

    # thresholds
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
        for edge in EDGES:
            fields[f"{kind}_pct_{edge}"] = library.number(f"{kind}_pct_{edge}", low=0, high=100)
    for edge in EDGES:
        if fields[f"slew_upper_threshold_pct_{edge}"] <= fields[f"slew_lower_threshold_pct_{edge}"]:
            library.fail(library.one(f"slew_upper_threshold_pct_{edge}")[1],
                         f"slew_upper_threshold_pct_{edge} must lie above slew_lower_threshold_pct_{edge}")
    fields["slew_derate_from_library"] = library.number("slew_derate_from_library", above=0)
    fields["default_max_transition"] = library.number("default_max_transition", above=0)
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        fields[key] = library.number(key)

    # operating conditions
    conditions = library.children("operating_conditions")
    if not conditions:
        library.fail(library.node.line, "operating_conditions missing")
    if len(conditions) > 1:
        library.fail(conditions[1].node.line, f"operating_conditions given {len(conditions)} times")
    condition = conditions[0]
    name = name_of(condition.group.args[0]) if condition.group.args else None
    if name is None:
        condition.fail(condition.node.line, "operating_conditions has no name")
    default = library.text("default_operating_conditions", required=False)
    if default is not None and default != name:
        library.fail(library.one("default_operating_conditions")[1], f"default_operating_conditions {default!r} names no operating_conditions group (only {name!r})")
    fields["operating_conditions"] = name
    for key in ("voltage", "temperature", "process"):
        fields[key] = condition.number(key)
    fields["tree_type"] = condition.text("tree_type")

    # supplies
    fields["voltage_map"] = {}
    for value, line in library.found("voltage_map"):
        if not (isinstance(value, list) and len(value) == 2 and name_of(value[0]) and number_of(value[1]) is not None):
            library.fail(line, f"voltage_map {shown(value)} is not (name, volts)")
        if name_of(value[0]) in fields["voltage_map"]:
            library.fail(line, f"voltage_map {name_of(value[0])} given twice")
        fields["voltage_map"][name_of(value[0])] = number_of(value[1]) * fields["voltage_v"]
    if not fields["voltage_map"]:
        library.fail(library.node.line, "voltage_map missing")

    # the decks drive straight ramps, so any other driver model would not match the tables
    fields["driver_waveform"] = library.text("driver_model") if driver else None
    if driver and fields["driver_waveform"] != "ramp":
        library.fail(library.one("driver_model")[1], f"driver_model {fields['driver_waveform']!r} is not ramp")

    templates = {}
    for template in library.children("lu_table_template"):
        variables = tuple(template.text(f"variable_{number}", required=False) for number in (1, 2))
        templates[name_of(template.group.args[0]) if template.group.args else None] = variables
    return Header(**fields), templates


# cells

def add_pins(pin, pins, value):
    if not pin.group.args:
        pin.fail(pin.node.line, "pin group has no name")
    for argument in pin.group.args:
        if name_of(argument) is None or name_of(argument) in pins:
            pin.fail(pin.node.line, f"pin name {shown(argument)} is empty or given twice")
        pins[name_of(argument)] = value


def read_cell(path, text, name, span, templates):
    start, end, line = span
    source = "library (cut) {\n" + text[start:end] + "\n}\n"
    try:
        group = parse_liberty(source)
    except Exception as error:
        raise LibertyError(f"{path}:{error_line(error, line - 1)}: cell {name}: does not parse ({getattr(error, 'e', error)!r})") from error
    cell = Scope(path, group.groups[0], outline(text, start, end, line).groups[0], f"cell {name}")

    pins, pg_pins, grid = {}, {}, None
    for pin in cell.children("pg_pin"):
        add_pins(pin, pg_pins, pin.text("pg_type"))
    for pin in cell.children("pin"):
        direction = pin.text("direction")
        if direction not in DIRECTIONS:
            pin.fail(pin.one("direction")[1], f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        add_pins(pin, pins, direction)

        # every delay and transition table shares one grid
        for timing in pin.children("timing"):
            related = timing.text("related_pin", required=False)
            for kind in TIMING_TABLES:
                for table in timing.children(kind):
                    table.label = f"{pin.label}: {kind} from {related}"
                    template = name_of(table.group.args[0]) if table.group.args else None
                    if templates.get(template) != ("input_net_transition", "total_output_net_capacitance"):
                        table.fail(table.node.line, f"template {template!r} does not index input_net_transition by total_output_net_capacitance")
                    index_1, line_1 = index_values(table, "index_1")
                    index_2, line_2 = index_values(table, "index_2")
                    if grid is None:
                        grid = (index_1, index_2, table.label.removeprefix(f"{cell.label}: "), table.node.line)
                    elif index_1 != grid[0]:
                        table.fail(line_1, f"index_1 differs from that of {grid[2]} at line {grid[3]}")
                    elif index_2 != grid[1]:
                        table.fail(line_2, f"index_2 differs from that of {grid[2]} at line {grid[3]}")
    if grid is None:
        cell.fail(line, f"no timing table ({', '.join(TIMING_TABLES)})")

    return KitCell(name=name, area=cell.number("area", above=0), footprint=cell.text("cell_footprint", required=False),
                   pins=pins, pg_pins=pg_pins, index_1=grid[0], index_2=grid[1], line=line)


def read(path, cells):
    path = Path(path)
    names = [cells] if isinstance(cells, str) else list(cells)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read ({error})") from error

    found = layout(text, path)
    header, templates = read_header(path, found)
    kit_cells = {}
    for name in names:
        if name not in found.cells:
            raise LibertyError(f"{path}:{found.library_line}: cell {name}: absent from the library")
        kit_cells[name] = read_cell(path, text, name, found.cells[name], templates)
    return header, kit_cells
