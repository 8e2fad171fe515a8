import dataclasses
import math

import pytest

from urchin_ring.vco import macro, macro_check
from urchin_ring.vco.macro_check import CheckError

CORNER = "tt_027C_1v80"

# grid in ns and pF, four slews by three loads
SLEWS = (0.01, 0.05, 0.2, 0.8)
LOADS = (0.001, 0.01, 0.1)

# each table is bilinear in slew (ns) and load (pF), in ns, so interpolation is exact and no two corners are equal
PLANES = {"cell_fall": (0.3, 0.2, 2.0, 5.0),
          "cell_rise": (0.6, 0.3, 3.0, 4.0),
          "fall_transition": (0.005, 0.02, 0.8, 0.5),
          "rise_transition": (0.008, 0.03, 1.2, 0.7)}

SENSES = {"fall": "negative_unate", "rise": "positive_unate"}

TIME_S = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_F = {"pf": 1e-12, "ff": 1e-15}

# EN and VCTRL in pF, and the second measurement in farads
PINS_PF = {"EN": (0.002, 0.0021, 0.0019), "VCTRL": (0.03, 0.031, 0.029)}
SECOND = {"EN": {"capacitance": 2e-15, "rise_capacitance": 2.1e-15, "fall_capacitance": 1.9e-15},
          "VCTRL": {"capacitance": 3e-14, "rise_capacitance": 3.1e-14, "fall_capacitance": 2.9e-14}}


@dataclasses.dataclass(frozen=True)
class Units:
    time: str = "1ns"
    load: str = "pf"
    derate: float = 1.0

    def slew(self, ns):
        return ns * 1e-9 / TIME_S[self.time]

    def capacitance(self, pf):
        return pf * 1e-12 / LOAD_F[self.load]

    def slews(self):
        return [self.slew(value) for value in SLEWS]

    def loads(self):
        return [self.capacitance(value) for value in LOADS]

    def value(self, name, ns):
        derate = self.derate if name.endswith("_transition") else 1.0
        return ns * 1e-9 / TIME_S[self.time] / derate


UNITS = Units()


def plane(name, slew_ns, load_pf):
    constant, per_slew, per_load, both = PLANES[name]
    return constant + per_slew * slew_ns + per_load * load_pf + both * slew_ns * load_pf


# writing a made-up macro Liberty

def numbers(values):
    return ", ".join(f"{value:.10g}" for value in values)


def table(name, units=UNITS, layout="normal", scale=1.0, values=None):
    rows = [[units.value(name, plane(name, slew, load)) * scale for load in LOADS] for slew in SLEWS]
    columns = [list(column) for column in zip(*rows)]
    index_1, index_2, template = units.slews(), units.loads(), "urchin_vco_en_out"
    if layout == "reversed":
        index_1, index_2, rows, template = units.loads(), units.slews(), columns, "load_by_slew"
    elif layout == "transposed":
        rows = columns
    elif layout == "swapped":
        index_1, index_2, rows = units.loads(), units.slews(), columns
    elif layout == "unknown":
        template = "slew_by_pin"
    written = values or ", \\\n".join(f'"{numbers(row)}"' for row in rows)
    return (f'{name} ("{template}") {{\n index_1 ("{numbers(index_1)}");\n index_2 ("{numbers(index_2)}");\n'
            f' values ({written});\n}}\n')


def timing(edge, units=UNITS, sense=None, related="EN", names=None, **options):
    names = names or (f"cell_{edge}", f"{edge}_transition")
    tables = "".join(table(name, units, **options) for name in names)
    return (f'timing () {{\n related_pin : "{related}";\n timing_sense : "{sense or SENSES[edge]}";\n'
            f' timing_type : "combinational";\n{tables}}}\n')


def pin(name, capacitances):
    capacitance, rise, fall = capacitances
    return (f'pin ("{name}") {{\n direction : "input";\n capacitance : {capacitance:.10g};\n'
            f' rise_capacitance : {rise:.10g};\n fall_capacitance : {fall:.10g};\n}}\n')


def liberty(groups=None, units=UNITS, pins=None, cell=macro.CELL):
    groups = [timing("fall", units), timing("rise", units)] if groups is None else groups
    pins = pins or {name: [units.capacitance(value) for value in values] for name, values in PINS_PF.items()}
    return f"""library ("urchin_vco__{CORNER}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{units.time}";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "{units.load}");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : {units.derate:g};
    default_max_transition : {units.slew(1.5):g};
    nom_process : 1;
    nom_temperature : 27;
    nom_voltage : 1.8;
    operating_conditions ("{CORNER}") {{
        process : 1;
        temperature : 27;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }}
    default_operating_conditions : "{CORNER}";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("urchin_vco_en_out") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    lu_table_template ("load_by_slew") {{
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }}
    lu_table_template ("slew_by_pin") {{
        variable_1 : "input_net_transition";
        variable_2 : "related_pin_transition";
    }}
    cell ("{cell}") {{
        area : 21.3;
{"".join(pin(name, values) for name, values in pins.items())}
        pin ("OUT") {{
            direction : "output";
{"".join(groups)}
        }}
    }}
}}
"""


@pytest.fixture
def written(tmp_path):
    def write(*arguments, **options):
        path = tmp_path / f"urchin_vco__{CORNER}.lib"
        path.write_text(liberty(*arguments, **options))
        return macro_check.read(path)
    return write


# direct figures

def figures(slew, load, units=UNITS):
    slew_ns, load_pf = slew * TIME_S[units.time] / 1e-9, load * LOAD_F[units.load] / 1e-12
    seconds = {name: plane(name, slew_ns, load_pf) * 1e-9 for name in PLANES}
    return {"first_edge": "fall",
            "delay": {edge: seconds[f"cell_{edge}"] for edge in ("fall", "rise")},
            "transition": {edge: seconds[f"{edge}_transition"] for edge in ("fall", "rise")}}


def direct(units=UNITS):
    points = macro_check.check_points(units.slews(), units.loads())
    return {point: figures(point[1], point[2], units) for point in points}


def misses(found, runs=None):
    entries = macro_check.table_misses(found, macro_check.en_groups(found, CORNER, ""), runs or direct())
    return [(entry["table"], entry["point"]) for entry in entries if not entry["ok"]], entries


def grid_point():
    return next(point for point in direct() if point[0] == "grid point")


# check points

def test_check_points_labels():
    labels = [label for label, _, _ in macro_check.check_points(list(SLEWS), list(LOADS))]
    assert labels == ["grid point", "off the grid in slew", "off the grid in load", "off the grid in both", "last interval"]


def test_check_points_values():
    points = {label: (slew, load) for label, slew, load in macro_check.check_points(list(SLEWS), list(LOADS))}
    assert points["grid point"] == (0.05, 0.01)
    assert points["off the grid in slew"] == (pytest.approx(0.1), 0.01)
    assert points["off the grid in load"] == (0.05, pytest.approx(0.04))
    assert points["off the grid in both"] == (pytest.approx(0.1), pytest.approx(0.04))
    assert points["last interval"] == (pytest.approx(0.6), pytest.approx(0.07))


def test_check_points_lie_strictly_inside_their_intervals():
    points = {label: (slew, load) for label, slew, load in macro_check.check_points(list(SLEWS), list(LOADS))}
    assert SLEWS[1] < points["off the grid in slew"][0] < SLEWS[2]
    assert LOADS[1] < points["off the grid in load"][1] < LOADS[2]
    assert SLEWS[1] < points["off the grid in both"][0] < SLEWS[2]
    assert LOADS[1] < points["off the grid in both"][1] < LOADS[2]
    assert SLEWS[-2] < points["last interval"][0] < SLEWS[-1]
    assert LOADS[-2] < points["last interval"][1] < LOADS[-1]


# the table check

def test_correct_tables_pass_at_every_check_point(written):
    failed, entries = misses(written())
    assert not failed
    assert len(entries) == 4 * 5
    assert max(abs(entry["error_s"]) for entry in entries) < 1e-18


def test_interpolation_off_the_grid_and_in_the_last_interval(written):
    # not bilinear, and no two corners of a cell equal
    rows = ((0.30, 0.34, 0.52),
            (0.31, 0.37, 0.61),
            (0.35, 0.44, 0.80),
            (0.47, 0.66, 1.30))
    values = ", ".join(f'"{numbers(row)}"' for row in rows)
    group = timing("fall").replace(table("cell_fall"), table("cell_fall", values=values))
    entries = misses(written([group, timing("rise")]))[1]
    found = {entry["point"]: entry["interpolated_s"] for entry in entries if entry["table"] == "cell_fall"}
    expected = {"grid point": 0.37,
                "off the grid in slew": 2 / 3 * 0.37 + 1 / 3 * 0.44,
                "off the grid in load": 2 / 3 * 0.37 + 1 / 3 * 0.61,
                "off the grid in both": 4 / 9 * 0.37 + 2 / 9 * 0.44 + 2 / 9 * 0.61 + 1 / 9 * 0.80,
                "last interval": 1 / 9 * 0.44 + 2 / 9 * 0.66 + 2 / 9 * 0.80 + 4 / 9 * 1.30}
    assert found == {label: pytest.approx(value * 1e-9, rel=1e-6) for label, value in expected.items()}


def test_reversed_template_is_transposed(written):
    found = written([timing("fall", layout="reversed"), timing("rise")])
    table = found.groups[0].tables["cell_fall"]
    assert table.slews == pytest.approx(list(SLEWS)) and table.loads == pytest.approx(list(LOADS))
    assert not misses(found)[0]


def test_values_transposed_under_the_same_indices_fail(written):
    with pytest.raises(CheckError, match="not 4 by 3"):
        written([timing("fall", layout="transposed"), timing("rise")])


def test_square_table_with_axes_swapped_fails_the_comparison(written):
    # three slews by three loads, so the transposed table reads back and only the direct runs catch it
    found = written()
    slews = list(SLEWS[:3])
    runs = {point: figures(point[1], point[2]) for point in macro_check.check_points(slews, list(LOADS))}
    for group in found.groups:
        for name, kept in list(group.tables.items()):
            rows = [[value for value in row] for row in kept.rows[:3]]
            group.tables[name] = macro_check.Table(name, slews, list(LOADS), rows)
    assert not [entry for entry in macro_check.table_misses(found, macro_check.en_groups(found, CORNER, ""), runs)
                if not entry["ok"]]
    for group in found.groups:
        for name, kept in list(group.tables.items()):
            group.tables[name] = macro_check.Table(name, slews, list(LOADS), [list(column) for column in zip(*kept.rows)])
    failed = {(entry["table"], entry["point"]) for entry in
              macro_check.table_misses(found, macro_check.en_groups(found, CORNER, ""), runs) if not entry["ok"]}
    assert {table for table, _ in failed} == set(PLANES)


def test_axes_swapped_under_the_same_template_fail(written):
    found = written([timing("fall", layout="swapped"), timing("rise")])
    with pytest.raises(CheckError, match="outside"):
        misses(found)


def test_tables_1000_times_too_small_fail(written):
    failed, entries = misses(written([timing("fall", scale=1e-3), timing("rise")]))
    assert sorted(set(name for name, _ in failed)) == ["cell_fall", "fall_transition"]
    assert len(failed) == 2 * 5


@pytest.mark.parametrize("units", [Units(time="1ps"), Units(load="ff"), Units(derate=0.5)], ids=["ps", "ff", "derate"])
def test_tables_in_other_units_pass(written, units):
    found = written([timing("fall", units), timing("rise", units)], units=units)
    assert not misses(found, direct(units))[0]


def test_time_unit_is_read_from_the_header(written):
    # the tables and indices are written in ns, the header says ps
    failed, _ = misses(written([timing("fall"), timing("rise")], units=Units(time="1ps")))
    assert len(failed) == 4 * 5


def test_slew_derate_scales_only_transitions(written):
    failed, _ = misses(written([timing("fall"), timing("rise")], units=Units(derate=0.5)))
    assert sorted(set(name for name, _ in failed)) == ["fall_transition", "rise_transition"]


def move(runs, kind, edge, simulated):
    point = grid_point()
    runs[point][kind][edge] = simulated
    return runs


@pytest.mark.parametrize("share, ok", [(0.051, False), (0.049, True), (-0.051, False), (-0.049, True)])
def test_share_limit_with_error_above_2_ps(written, share, ok):
    table_s = plane("cell_fall", 0.05, 0.01) * 1e-9
    runs = move(direct(), "delay", "fall", table_s / (1 + share))
    failed, entries = misses(written(), runs)
    entry = next(entry for entry in entries if entry["table"] == "cell_fall" and entry["point"] == "grid point")
    assert abs(entry["error_s"]) > 2e-12 and entry["share"] == pytest.approx(share)
    assert failed == ([] if ok else [("cell_fall", "grid point")])


@pytest.mark.parametrize("error_s, ok", [(2.1e-12, False), (1.9e-12, True), (-2.1e-12, False), (-1.9e-12, True)])
def test_2_ps_limit_with_share_above_5_percent(written, error_s, ok):
    table_s = plane("fall_transition", 0.05, 0.01) * 1e-9
    runs = move(direct(), "transition", "fall", table_s - error_s)
    failed, entries = misses(written(), runs)
    entry = next(entry for entry in entries if entry["table"] == "fall_transition" and entry["point"] == "grid point")
    assert abs(entry["share"]) > 0.05 and entry["error_s"] == pytest.approx(error_s)
    assert failed == ([] if ok else [("fall_transition", "grid point")])


def test_direct_figure_not_finite_fails(written):
    runs = move(direct(), "delay", "rise", math.nan)
    assert misses(written(), runs)[0] == [("cell_rise", "grid point")]


# timing sense

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_sense_of_the_other_edge_fails(written, edge):
    wrong = SENSES["rise" if edge == "fall" else "fall"]
    groups = [timing(name, sense=wrong if name == edge else None) for name in ("fall", "rise")]
    found = written(groups)
    entries = macro_check.sense_misses(macro_check.en_groups(found, CORNER, ""), "fall")
    assert {entry["group"]: entry["ok"] for entry in entries} == {"cell_fall": edge != "fall", "cell_rise": edge != "rise"}


@pytest.mark.parametrize("first", ["fall", "rise"])
def test_correct_senses_pass_in_either_order(written, first):
    found = written()
    entries = macro_check.sense_misses(macro_check.en_groups(found, CORNER, ""), first)
    assert all(entry["ok"] for entry in entries)
    assert {entry["group"]: entry["order"] for entry in entries} == {f"cell_{first}": "first",
                                                                     f"cell_{'rise' if first == 'fall' else 'fall'}": "second"}


# garbled and missing groups

GARBLED = {
    "two edges": lambda: [timing("fall", names=("cell_fall", "fall_transition", "cell_rise")), timing("rise")],
    "no transition": lambda: [timing("fall", names=("cell_fall",)), timing("rise")],
    "no delay": lambda: [timing("fall", names=("fall_transition",)), timing("rise")],
    "two fall groups": lambda: [timing("fall"), timing("fall"), timing("rise")],
    "related to VCTRL": lambda: [timing("fall"), timing("rise", related="VCTRL")],
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_group_fails(written, name):
    found = written(GARBLED[name]())
    with pytest.raises(CheckError):
        macro_check.en_groups(found, CORNER, "")


@pytest.mark.parametrize("values", ['"0.1, 0.2, 0.3", "0.1, 0.2, x"', '"0.1, 0.2, 0.3", "0.1, 0.2"',
                                    '"0.1, 0.2, 0.3", "0.1, 0.2, nan"'], ids=["word", "short", "nan"])
def test_garbled_values_fail(written, values):
    group = timing("fall").replace(table("cell_fall"), table("cell_fall", values=values))
    with pytest.raises(CheckError, match="cell_fall"):
        written([group, timing("rise")])


def test_template_with_unknown_variables_fails(written):
    with pytest.raises(CheckError, match="related_pin_transition"):
        written([timing("fall", layout="unknown"), timing("rise")])


def test_undefined_template_fails(written):
    group = timing("fall").replace('cell_fall ("urchin_vco_en_out")', 'cell_fall ("nowhere")')
    with pytest.raises(CheckError, match="nowhere"):
        written([group, timing("rise")])


def pending_row(edge, corner=CORNER):
    return f"{macro.PENDING_ROW.format(corner=corner, edge=edge)}  the {edge} group is left out\n"


@pytest.mark.parametrize("listed", ["", pending_row("fall"), pending_row("rise", "ss_100C_1v60")],
                         ids=["nothing", "other edge", "other corner"])
def test_missing_group_fails_unless_listed(written, listed):
    found = written([timing("fall")])
    with pytest.raises(CheckError, match="rise group is missing"):
        macro_check.en_groups(found, CORNER, listed)


def test_missing_group_passes_when_listed(written):
    found = written([timing("fall")])
    assert list(macro_check.en_groups(found, CORNER, pending_row("rise"))) == ["fall"]


# pin capacitance

def capacitance_misses(found):
    entries = macro_check.capacitance_misses(found, SECOND)
    return [(entry["pin"], entry["figure"]) for entry in entries if not entry["ok"]], entries


@pytest.mark.parametrize("load", ["pf", "ff"])
def test_capacitance_in_either_unit_passes(written, load):
    failed, entries = capacitance_misses(written(units=Units(load=load)))
    assert not failed and len(entries) == 6
    assert all(entry["ratio"] == pytest.approx(1.0) for entry in entries)


def test_picofarads_under_a_femtofarad_header_fail(written):
    pins = {"EN": [value * 1e3 for value in PINS_PF["EN"]], "VCTRL": PINS_PF["VCTRL"]}
    failed, _ = capacitance_misses(written(units=Units(load="ff"), pins=pins))
    assert failed == [("VCTRL", "capacitance"), ("VCTRL", "rise_capacitance"), ("VCTRL", "fall_capacitance")]


@pytest.mark.parametrize("factor, ok", [(1.36, False), (1.34, True), (1 / 1.36, False), (1 / 1.34, True)])
def test_capacitance_ratio_limit(written, factor, ok):
    pins = {name: [value * factor for value in values] for name, values in PINS_PF.items()}
    failed, entries = capacitance_misses(written(pins=pins))
    assert all(entry["ratio"] == pytest.approx(max(factor, 1 / factor)) for entry in entries)
    assert bool(failed) != ok and len(failed) in (0, 6)


@pytest.mark.parametrize("written_ff, second_f", [(1.35, 1e-15), (1.0, 1.35 * 1e-15)], ids=["above", "below"])
def test_capacitance_ratio_at_the_limit_passes(written, written_ff, second_f):
    found = written(units=Units(load="ff"), pins={"EN": (written_ff,) * 3, "VCTRL": (written_ff,) * 3})
    second = {name: {"capacitance": second_f} for name in ("EN", "VCTRL")}
    entries = macro_check.capacitance_misses(found, second)
    assert [entry["ratio"] for entry in entries] == [macro_check.FACTOR] * 2
    assert all(entry["ok"] for entry in entries)


@pytest.mark.parametrize("value", [0.0, -0.002])
def test_capacitance_not_positive_fails(written, value):
    found = written(pins={"EN": (value,) * 3, "VCTRL": PINS_PF["VCTRL"]})
    failed, entries = capacitance_misses(found)
    assert failed == [("EN", "capacitance"), ("EN", "rise_capacitance"), ("EN", "fall_capacitance")]
    assert entries[0]["ratio"] == math.inf


@pytest.mark.parametrize("second", [math.nan, math.inf, 0.0])
def test_second_measurement_not_usable_fails(written, second):
    entries = macro_check.capacitance_misses(written(), {"EN": {"capacitance": second}})
    assert entries[0]["ratio"] == math.inf and not entries[0]["ok"]


def test_capacitance_of_a_missing_pin_fails(written):
    found = written(pins={"EN": PINS_PF["EN"]})
    with pytest.raises(CheckError, match="no pin VCTRL"):
        macro_check.capacitance_misses(found, SECOND)


def test_pin_without_capacitance_fails(tmp_path):
    path = tmp_path / "no_capacitance.lib"
    path.write_text(liberty().replace(f"capacitance : {PINS_PF['VCTRL'][0]:.10g};", ""))
    with pytest.raises(CheckError, match="VCTRL has no capacitance"):
        macro_check.capacitance_misses(macro_check.read(path), SECOND)


# reading the file

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        macro_check.read(tmp_path / "absent.lib")


def test_file_without_the_macro_cell_fails(written):
    with pytest.raises(CheckError, match=f"no cell {macro.CELL}"):
        written(cell="urchin_other")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(liberty().replace('time_unit : "1ns";', 'time_unit : "1 fortnight";'))
    with pytest.raises(CheckError, match="time_unit"):
        macro_check.read(path)


# report

def test_report_names_each_miss(written):
    found = written([timing("fall", scale=1e-3, sense="positive_unate"), timing("rise")])
    groups = macro_check.en_groups(found, CORNER, "")
    report = {"liberty": "made-up.lib", "corner": CORNER, "tables": macro_check.table_misses(found, groups, direct()),
              "senses": macro_check.sense_misses(groups, "fall"), "capacitance": capacitance_misses(found)[1]}
    report["ok"] = False
    lines = macro_check.failures(report)
    assert len(lines) == 2 * 5 + 1
    assert any(line.startswith("cell_fall misses the direct run grid point") for line in lines)
    assert any("timing_sense of the EN to OUT cell_fall group is positive_unate" in line for line in lines)
    assert macro_check.summary(report).splitlines()[0].endswith("failed")
    assert macro_check.summary(report).count("MISS") == 11
