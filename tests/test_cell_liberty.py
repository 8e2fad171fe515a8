import dataclasses
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from conftest import plain
from liberty.parser import parse_liberty

from urchin_ring.cells import cell_table, characterise, grid, groups, power
from urchin_ring.liberty import reader, writer
from urchin_ring.simulation import corners
from urchin_ring.liberty.writer import WriterError

TESTS = Path(__file__).resolve().parent
BUF_4_RISE_FALL = TESTS / "faults" / "buf_4_rise_fall.patch"
INV_2 = "sky130_fd_sc_hd__inv_2"
BUF_4 = "sky130_fd_sc_hd__buf_4"
MUX2_1 = "sky130_fd_sc_hd__mux2_1"
NAND2_1 = "sky130_fd_sc_hd__nand2_1"
CLKBUF_8 = "sky130_fd_sc_hd__clkbuf_8"
CELLS = {INV_2: cell_table.Cell(INV_2, ("A",), {"Y": "(!A)"}, (cell_table.Arc("A", "Y", "negative_unate", "combinational"),)),
         BUF_4: cell_table.Cell(BUF_4, ("A",), {"X": "(A)"}, (cell_table.Arc("A", "X", "positive_unate", "combinational"),))}
LEAKAGE_W = {INV_2: [2e-12, 5e-12], BUF_4: [3e-12, 7e-12]}
RISE_CHARGE, FALL_CHARGE = 40e-15, 3e-15


# seconds at row i (slew) and column j (load), no table symmetric and no two tables alike

def seconds(table, i, j):
    return {"cell_rise": 50e-12 + 10e-12 * i + 1e-12 * j, "cell_fall": 40e-12 + 2e-12 * i + 0.5e-12 * j,
            "rise_transition": 30e-12 + 4e-12 * i + 0.2e-12 * j, "fall_transition": 20e-12 + 3e-12 * i + 0.1e-12 * j}[table]


def filled(name, kit_cell, cell=None, state_share=0.0, transition=None, refined=False):
    """A finished run whose later side states are slower by a share of the first one's values.

    transition(arc, table, slew, load) gives the transitions in seconds where it is set, and a refined run has every
    axis midpoint of the kit grid added, as one refinement adds them.
    """
    run = characterise.start(cell or CELLS[name], kit_cell)
    if refined:
        run.index_1 = sorted(run.index_1 + grid.midpoints(run.index_1))
        run.index_2 = sorted(run.index_2 + grid.midpoints(run.index_2))
    for arc in run.cell.arcs:
        for number in range(len(arc.side_states)):
            for i, x in enumerate(run.index_1):
                for j, y in enumerate(run.index_2):
                    times = {table: seconds(table, i, j) * (1 + state_share * number) for table in cell_table.TABLES}
                    if transition:
                        times |= {table: transition(arc, table, x, y) * (1 + state_share * number)
                                  for table in groups.TRANSITIONS}
                    run.values[arc.name, number, x, y] = times | {"rise_charge": RISE_CHARGE, "fall_charge": FALL_CHARGE, "hold": 1}
    run.capacitance = {pin: {"rise": 4.5e-15, "fall": 4.1e-15} for pin in run.cell.inputs}
    run.leakage = LEAKAGE_W.get(name) or [1e-12 * (1 + index) for index in range(2 ** len(run.cell.inputs))]
    run.done = True
    return run


def library_text(derate=None):
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), list(CELLS))
    if derate is not None:
        header = dataclasses.replace(header, slew_derate_from_library=derate)
    runs = [filled(name, kit_cells[name]) for name in CELLS]
    return groups.render(header, runs, "plain", corners.KIT_REFERENCE, "urchin cells --netlist plain")


def cell_group(library, name):
    found = [cell for cell in library.get_groups("cell") if plain(cell.args) == [name]]
    assert len(found) == 1
    return found[0]


def pin_group(cell, name):
    found = [pin for pin in cell.get_groups("pin") if plain(pin.args) == [name]]
    assert len(found) == 1
    return found[0]


def tables(text):
    library = parse_liberty(text)
    found = {}
    for name, output in ((INV_2, "Y"), (BUF_4, "X")):
        timing = pin_group(cell_group(library, name), output).get_groups("timing")[0]
        found[name] = {table: timing.get_group(table).get_array("values").tolist() for table in cell_table.TABLES}
    return found


@pytest.fixture(scope="module")
def written():
    text = library_text()
    return text, parse_liberty(text)


def test_library_header(written):
    _, library = written
    assert plain(library.args) == ["urchin_ring_cells__plain__tt_025C_1v80"]
    assert plain(library["time_unit"]) == "1ns"
    assert plain(library["capacitive_load_unit"]) == [1, "pf"]
    for edge in ("rise", "fall"):
        assert library[f"input_threshold_pct_{edge}"] == 50
        assert library[f"output_threshold_pct_{edge}"] == 50
        assert library[f"slew_lower_threshold_pct_{edge}"] == 20
        assert library[f"slew_upper_threshold_pct_{edge}"] == 80
    assert library["slew_derate_from_library"] == 1

    conditions = library.get_group("operating_conditions")
    assert plain(conditions.args) == ["tt_025C_1v80"]
    assert (conditions["process"], conditions["temperature"], conditions["voltage"]) == (1, 25, 1.8)
    assert plain(conditions["tree_type"]) == "balanced_tree"
    assert plain(library["default_operating_conditions"]) == "tt_025C_1v80"

    supplies = dict(plain(item) for item in library.get_attributes("voltage_map"))
    assert supplies == {"VPWR": 1.8, "VGND": 0, "VPB": 1.8, "VNB": 0}


def test_inv_2_cell(written):
    _, library = written
    cell = cell_group(library, INV_2)
    assert cell["area"] == 3.7536
    assert {plain(pg.args)[0]: plain(pg["pg_type"]) for pg in cell.get_groups("pg_pin")} == {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

    # 4.5 fF and 4.1 fF in pF
    pin = pin_group(cell, "A")
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0045, 0.0041)
    assert pin["capacitance"] == pytest.approx(0.0043)

    output = pin_group(cell, "Y")
    assert output["max_capacitance"] == 0.331431
    assert output["max_transition"] == 1.5
    timing = output.get_groups("timing")[0]
    assert plain(timing["timing_sense"]) == "negative_unate"
    assert plain(timing["related_pin"]) == "A"


def test_tables_in_ns_rows_by_slew(written):
    _, library = written
    timing = pin_group(cell_group(library, INV_2), "Y").get_groups("timing")[0]
    rise = timing.get_group("cell_rise")
    assert rise.get_array("index_1").ravel().tolist() == [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    assert rise.get_array("index_2").ravel().tolist()[-1] == 0.331431

    values = rise.get_array("values")
    assert values.shape == (7, 7)
    assert values[0][0] == 0.05
    assert values[6][0] == pytest.approx(0.11)
    assert values[0][6] == pytest.approx(0.056)
    for table in cell_table.TABLES:
        expected = [[seconds(table, i, j) * 1e9 for j in range(7)] for i in range(7)]
        assert timing.get_group(table).get_array("values") == pytest.approx(numpy.array(expected), rel=1e-6)


def test_transitions_go_through_the_derate():
    found = tables(library_text(derate=0.5))[INV_2]
    assert found["rise_transition"][0][0] == pytest.approx(0.06)
    assert found["fall_transition"][2][1] == pytest.approx((20e-12 + 6e-12 + 0.1e-12) / 0.5 * 1e9)
    assert found["cell_rise"][0][0] == pytest.approx(0.05)


def test_voltage_map_must_hold_every_pg_pin():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    short = dataclasses.replace(header, voltage_map={"VPWR": 1.8, "VGND": 0.0})
    with pytest.raises(WriterError, match="VNB, VPB"):
        groups.render(short, [filled(INV_2, kit_cells[INV_2])], "plain", corners.KIT_REFERENCE, "urchin cells")


# leakage and internal power

def test_inv_2_leakage_of_each_state_and_the_mean(written):
    _, library = written
    cell = cell_group(library, INV_2)
    groups = {plain(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert groups == {"!A": pytest.approx(0.002), "A": pytest.approx(0.005)}
    assert cell["cell_leakage_power"] == pytest.approx(0.0035)


def test_internal_power_of_each_arc_in_pj(written):
    text, library = written
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2, BUF_4])
    for name, output in ((INV_2, "Y"), (BUF_4, "X")):
        groups = pin_group(cell_group(library, name), output).get_groups("internal_power")
        assert [plain(group["related_pin"]) for group in groups] == ["A"]
        rise = groups[0].get_group("rise_power").get_array("values")
        fall = groups[0].get_group("fall_power").get_array("values")
        assert rise.shape == fall.shape == (7, 7)

        # 40 fC less the load's C V^2 rising, 3 fC falling, each times 1.8 V; leakage over a window is below 1e-20 J
        loads = kit_cells[name].index_2
        assert rise[2][0] == pytest.approx((40e-15 * 1.8 - loads[0] * 1e-12 * 1.8 ** 2) * 1e12, rel=1e-5)
        assert rise[2][6] == pytest.approx((40e-15 * 1.8 - loads[6] * 1e-12 * 1.8 ** 2) * 1e12, rel=1e-5)
        assert fall[4][3] == pytest.approx(3e-15 * 1.8 * 1e12, rel=1e-5)
    assert 'power_lut_template ("urchin_power_inv_2")' in text


def mux_text():
    """mux2_1 whose second side state is 25% slower than its first."""
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [MUX2_1])
    run = filled(MUX2_1, kit_cells[MUX2_1], cell_table.load()[MUX2_1], state_share=0.25)
    return groups.render(header, [run], "plain", corners.KIT_REFERENCE, "urchin cells")


def mux_tables(text):
    output = pin_group(cell_group(parse_liberty(text), MUX2_1), "X")
    return [{table: timing.get_group(table).get_array("values").tolist() for table in cell_table.TABLES}
            for timing in output.get_groups("timing")]


def test_mux2_1_select_is_two_groups_and_tables_take_the_slower_state():
    library = parse_liberty(mux_text())
    output = pin_group(cell_group(library, MUX2_1), "X")

    groups = [(plain(timing["related_pin"]), plain(timing["timing_sense"])) for timing in output.get_groups("timing")]
    assert groups == [("A0", "positive_unate"), ("A1", "positive_unate"), ("S", "positive_unate"), ("S", "negative_unate")]
    assert not any(timing.get_attributes("when") for timing in output.get_groups("timing"))

    # A0 and A1 hold their second state, 25% slower; each S group its one state
    for timing, share in zip(output.get_groups("timing"), (1.25, 1.25, 1.0, 1.0)):
        assert timing.get_group("cell_rise").get_array("values")[1][2] == pytest.approx(seconds("cell_rise", 1, 2) * share * 1e9)

    # one internal power group a related pin, and eight leakage states
    assert [plain(group["related_pin"]) for group in output.get_groups("internal_power")] == ["A0", "A1", "S"]
    whens = [plain(group["when"]) for group in cell_group(library, MUX2_1).get_groups("leakage_power")]
    assert whens == ["!A0&!A1&!S", "!A0&!A1&S", "!A0&A1&!S", "!A0&A1&S", "A0&!A1&!S", "A0&!A1&S", "A0&A1&!S", "A0&A1&S"]


def test_leakage_of_the_wrong_count_fails():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    run = filled(INV_2, kit_cells[INV_2])
    run.leakage = [1e-12]
    with pytest.raises((WriterError, power.PowerError), match="leakage values"):
        groups.render(header, [run], "plain", corners.KIT_REFERENCE, "urchin cells")


# output limits and pin limits read back

def steep(table, pin, slope):
    """One transition table of one related pin that reaches 1.5 ns at 1.03 / (slope + 3) pF at 1.5 ns, the others under."""
    def transition(arc, name, x, y):
        if name == table and arc.related_pin == pin:
            return (0.02 + 0.3 * x + slope * y + 2 * x * y) * 1e-9
        return (0.02 + 0.1 * x + 0.5 * y) * 1e-9
    return transition


# the table that sets each output's limit, and the crossing at 1.5 ns; clkbuf_8 keeps its largest load
LIMITED = {INV_2: ("rise_transition", "A", 2.0, 1.03 / 5), BUF_4: ("fall_transition", "A", 3.0, 1.03 / 6),
           NAND2_1: ("rise_transition", "B", 5.0, 1.03 / 8), CLKBUF_8: (None, None, 0.0, None)}


@pytest.fixture(scope="module")
def limited():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), list(LIMITED))
    table = cell_table.load()
    runs = [filled(name, kit_cells[name], table[name], transition=steep(*LIMITED[name][:3]), refined=True)
            for name in LIMITED]
    text = groups.render(header, runs, "plain", corners.KIT_REFERENCE, "urchin cells")
    return header, runs, parse_liberty(text)


def test_output_limit_of_each_table(limited):
    header, runs, _ = limited
    found = {run.cell.name: groups.output_limits(run, header) for run in runs}
    assert found[INV_2] == {"Y": (pytest.approx(1.03 / 5, rel=1e-6), ("A to Y rise_transition", 1.5))}
    assert found[BUF_4] == {"X": (pytest.approx(1.03 / 6, rel=1e-6), ("A to X fall_transition", 1.5))}
    assert found[NAND2_1] == {"Y": (pytest.approx(1.03 / 8, rel=1e-6), ("B to Y rise_transition", 1.5))}
    assert found[CLKBUF_8] == {"X": (runs[-1].index_2[-1], None)}
    assert runs[-1].index_2[-1] == 0.909128


def test_templates_read_back(limited):
    _, runs, library = limited
    variables = {"lu_table_template": "input_net_transition", "power_lut_template": "input_transition_time"}
    for kind, first in variables.items():
        templates = {plain(group.args)[0]: group for group in library.get_groups(kind)}
        assert len(templates) == len(runs)
        for run in runs:
            short = run.cell.name.removeprefix("sky130_fd_sc_hd__")
            group = templates["urchin_" + short if kind == "lu_table_template" else "urchin_power_" + short]
            assert (plain(group["variable_1"]), plain(group["variable_2"])) == (first, "total_output_net_capacitance")


def test_every_index_is_a_simulated_grid_point(limited):
    _, runs, library = limited

    # a midpoint such as 0.08780345 needs all seven digits
    assert any(float(f"{value:.6g}") != value for run in runs for value in run.index_1 + run.index_2)
    groups_found = 0
    for run in runs:
        simulated = {(x, y) for _, _, x, y in run.values}
        short = run.cell.name.removeprefix("sky130_fd_sc_hd__")
        found = [group for group in library.get_groups("lu_table_template") + library.get_groups("power_lut_template")
                 if plain(group.args)[0] in (f"urchin_{short}", f"urchin_power_{short}")]
        cell = cell_group(library, run.cell.name)
        for pin in cell.get_groups("pin"):
            for kind in ("timing", "internal_power"):
                for group in pin.get_groups(kind):
                    found += [table for table in group.groups if table.group_name in cell_table.TABLES + ("rise_power", "fall_power")]
        for group in found:
            index_1 = group.get_array("index_1").ravel().tolist()
            index_2 = group.get_array("index_2").ravel().tolist()
            assert (index_1, index_2) == (run.index_1, run.index_2)
            assert {(x, y) for x in index_1 for y in index_2} <= simulated
        groups_found += len(found)
    assert groups_found == 2 * len(runs) + sum(4 * len(run.cell.arcs) + 2 * len(run.cell.inputs) for run in runs)


def test_pin_limits_read_back(limited):
    header, runs, library = limited
    assert header.default_max_transition == 1.5
    for run in runs:
        cell = cell_group(library, run.cell.name)
        for name in run.cell.inputs:
            assert pin_group(cell, name)["max_transition"] == 1.5
        derived = groups.output_limits(run, header)
        for name, (load, _) in derived.items():
            pin = pin_group(cell, name)
            assert pin["max_transition"] == 1.5
            assert pin["max_capacitance"] == load
            crossing = LIMITED[run.cell.name][3]
            assert load == (run.index_2[-1] if crossing is None else pytest.approx(crossing, rel=1e-6))


def test_slew_limit_between_grid_slews():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    header = dataclasses.replace(header, default_max_transition=1.2)
    run = filled(INV_2, kit_cells[INV_2], transition=steep("rise_transition", "A", 2.0), refined=True)
    assert 1.2 not in run.index_1
    cell = cell_group(parse_liberty(groups.render(header, [run], "plain", corners.KIT_REFERENCE, "urchin cells")), INV_2)

    # 0.38 + 4.4 y = 1.2, from the row between the grid's slews
    assert pin_group(cell, "A")["max_transition"] == 1.2
    assert pin_group(cell, "Y")["max_transition"] == 1.2
    assert pin_group(cell, "Y")["max_capacitance"] == pytest.approx(0.82 / 4.4, rel=1e-6)


def test_grid_below_the_default_max_transition_fails():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    header = dataclasses.replace(header, default_max_transition=1.6)
    with pytest.raises(WriterError, match="largest slew 1.5 is below max_transition 1.6"):
        groups.render(header, [filled(INV_2, kit_cells[INV_2])], "plain", corners.KIT_REFERENCE, "urchin cells")


def test_cell_over_the_limit_is_never_written():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    run = filled(INV_2, kit_cells[INV_2], transition=lambda arc, table, x, y: (1.6 if table == "rise_transition" else 1.7) * 1e-9)
    with pytest.raises(groups.OverLimit, match="A to Y fall_transition is 1.7 at slew 1.5 and the smallest load 0.0005"):
        groups.render(header, [run], "plain", corners.KIT_REFERENCE, "urchin cells")


# numbers

def test_number_has_no_exponent():
    assert writer.number(5e-05) == "0.00005"
    assert writer.number(0.0045) == "0.0045"
    assert writer.number(0.331431) == "0.331431"
    assert writer.number(1.0) == "1"
    assert writer.number(-2.5e-05) == "-0.000025"


@pytest.mark.parametrize("value", [math.nan, math.inf, True, "1", None])
def test_number_refuses_what_is_not_a_finite_number(value):
    with pytest.raises(WriterError):
        writer.number(value)


def test_tiny_number_is_not_written_as_zero():
    assert float(writer.number(4e-13)) == pytest.approx(4e-13, rel=1e-6, abs=0)


# planted fault

def test_buf_4_rise_fall_patch_swaps_buf_4_only(tmp_path):
    assert BUF_4_RISE_FALL.read_text().startswith("Deliberate test bug")
    package = Path(groups.__file__).resolve().parent.parent
    shutil.copytree(package, tmp_path / "urchin_ring", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(BUF_4_RISE_FALL)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)

    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(tmp_path), str(TESTS)])}
    script = "import urchin_ring, test_cell_liberty; print(urchin_ring.__file__); print(test_cell_liberty.library_text())"
    done = subprocess.run([sys.executable, "-P", "-c", script], env=environment, check=True, capture_output=True, text=True)
    imported, text = done.stdout.split("\n", 1)
    assert Path(imported).parent == tmp_path / "urchin_ring"

    clean, patched = tables(library_text()), tables(text)
    assert patched[BUF_4]["cell_rise"] == clean[BUF_4]["cell_fall"]
    assert patched[BUF_4]["cell_rise"] != clean[BUF_4]["cell_rise"]
    assert patched[INV_2] == clean[INV_2]


def test_mux2_1_first_side_state_patch_writes_the_faster_state(tmp_path):
    patch = TESTS / "faults" / "mux2_1_first_side_state.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    package = Path(groups.__file__).resolve().parent.parent
    shutil.copytree(package, tmp_path / "urchin_ring", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(package.parent / "cells", tmp_path / "cells")
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)

    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(tmp_path), str(TESTS)])}
    script = "import test_cell_liberty; print(test_cell_liberty.mux_text())"
    done = subprocess.run([sys.executable, "-P", "-c", script], env=environment, check=True, capture_output=True, text=True)

    # A0 and A1 lose their 25% slower state, the select groups have only one
    clean, patched = mux_tables(mux_text()), mux_tables(done.stdout)
    for group in (0, 1):
        assert patched[group]["cell_rise"][1][2] == pytest.approx(clean[group]["cell_rise"][1][2] / 1.25, rel=1e-6)
    assert patched[2:] == clean[2:]
