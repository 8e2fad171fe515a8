import pytest

from urchin_ring.cells import cell_table
from urchin_ring.cells.cell_table import Arc, CellTableError

NAND = """
[[cell]]
name = "nokit__nand2_1"
inputs = ["A", "B"]
outputs = {Y = "(!(A&B))"}
arcs = [
    {related_pin = "A", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side_states = [{B = 1}]},
    {related_pin = "B", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side_states = [{A = 1}]},
]
"""

INVERTER = """
[[cell]]
name = "nokit__inv_1"
inputs = ["A"]
outputs = {Y = "(!A)"}
arcs = [
    {related_pin = "A", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side_states = [{}]},
]
"""


# committed table

def test_committed_table_holds_the_six_cells():
    table = cell_table.load()
    assert list(table) == ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_8",
                           "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__mux2_1"]
    senses = {name: [arc.timing_sense for arc in cell.arcs] for name, cell in table.items()}
    assert senses == {"sky130_fd_sc_hd__nand2_1": ["negative_unate"] * 2,
                      "sky130_fd_sc_hd__inv_2": ["negative_unate"], "sky130_fd_sc_hd__inv_8": ["negative_unate"],
                      "sky130_fd_sc_hd__buf_4": ["positive_unate"], "sky130_fd_sc_hd__clkbuf_8": ["positive_unate"],
                      "sky130_fd_sc_hd__mux2_1": ["positive_unate"] * 3 + ["negative_unate"]}
    assert table["sky130_fd_sc_hd__inv_8"].pins() == {"A": "input", "Y": "output"}
    assert table["sky130_fd_sc_hd__clkbuf_8"].pins() == {"A": "input", "X": "output"}
    assert [arc.name for arc in table["sky130_fd_sc_hd__buf_4"].arcs] == ["A_X_positive_unate"]
    assert table["sky130_fd_sc_hd__inv_2"].arcs == (Arc("A", "Y", "negative_unate", "combinational", ((),)),)
    assert [arc.side_states for arc in table["sky130_fd_sc_hd__nand2_1"].arcs] == [((("B", 1),),), ((("A", 1),),)]


def test_mux2_1_side_states_and_select_groups():
    mux = cell_table.load()["sky130_fd_sc_hd__mux2_1"]
    found = [(arc.related_pin, arc.timing_sense, [dict(state) for state in arc.side_states]) for arc in mux.arcs]
    assert found == [("A0", "positive_unate", [{"S": 0, "A1": 0}, {"S": 0, "A1": 1}]),
                     ("A1", "positive_unate", [{"S": 1, "A0": 0}, {"S": 1, "A0": 1}]),
                     ("S", "positive_unate", [{"A0": 0, "A1": 1}]),
                     ("S", "negative_unate", [{"A0": 1, "A1": 0}])]

    # the select is two groups of one side state each, never one merged group
    select = [arc for arc in mux.arcs if arc.related_pin == "S"]
    assert len(select) == 2 and all(len(arc.side_states) == 1 for arc in select)
    assert all(arc.timing_sense in cell_table.SENSES for arc in mux.arcs) and "non_unate" not in cell_table.SENSES


def test_output_edge_of_each_sense():
    negative = Arc("A", "Y", "negative_unate", "combinational")
    positive = Arc("A", "X", "positive_unate", "combinational")
    assert (negative.output_edge("rise"), negative.output_edge("fall")) == ("fall", "rise")
    assert (positive.output_edge("rise"), positive.output_edge("fall")) == ("rise", "fall")


# parsing

def test_two_input_cell_parses_with_its_side_levels():
    cell = cell_table.parse(NAND)["nokit__nand2_1"]
    assert cell.inputs == ("A", "B")
    assert [arc.side_states for arc in cell.arcs] == [((("B", 1),),), ((("A", 1),),)]


@pytest.mark.parametrize("old, new, message", [
    ('timing_type = "combinational", side_states = [{B = 1}]', 'timing_type = "combinational", when = "B", side_states = [{B = 1}]', "keys"),
    ('related_pin = "A", pin', 'related_pin = "C", pin', "related_pin C is not an input"),
    ('related_pin = "A", pin = "Y"', 'related_pin = "A", pin = "Z"', "pin Z is not an output"),
    ('timing_sense = "negative_unate", timing_type = "combinational", side_states = [{B = 1}]',
     'timing_sense = "non_unate", timing_type = "combinational", side_states = [{B = 1}]', "timing_sense"),
    ('timing_type = "combinational", side_states = [{B = 1}]', 'timing_type = "setup_rising", side_states = [{B = 1}]', "timing_type"),
    ("side_states = [{B = 1}]", "side_states = [{}]", "side inputs"),
    ("side_states = [{B = 1}]", "side_states = [{A = 1, B = 1}]", "side inputs"),
    ("side_states = [{B = 1}]", "side_states = [{C = 1}]", "side inputs"),
    ("side_states = [{B = 1}]", "side_states = [{B = 1}, {C = 1}]", "side inputs"),
    ("side_states = [{B = 1}]", "side_states = [{B = 2}]", "not 0 or 1"),
    ("side_states = [{B = 1}]", "side_states = [{B = true}]", "not 0 or 1"),
    ("side_states = [{B = 1}]", "side_states = [{B = 1}, {B = 1}]", "listed twice"),
    ("side_states = [{B = 1}]", "side_states = []", "not a list"),
    ("side_states = [{B = 1}]", "side_states = {B = 1}", "not a list"),
    ("side_states = [{B = 1}]", "side = {B = 1}", "keys"),
    (", side_states = [{B = 1}]", "", "keys"),
    ('name = "nokit__nand2_1"\n', 'name = "nokit__nand2_1"\narea = 3.75\n', "has keys"),
    ('inputs = ["A", "B"]', "inputs = []", "needs inputs"),
])
def test_a_garbled_cell_fails(old, new, message):
    assert old in NAND
    with pytest.raises(CellTableError, match=message):
        cell_table.parse(NAND.replace(old, new, 1))


def test_a_cell_listed_twice_fails():
    with pytest.raises(CellTableError, match="listed twice"):
        cell_table.parse(INVERTER + INVERTER)


def test_an_arc_listed_twice_fails():
    arc = '    {related_pin = "A", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side_states = [{}]},\n'
    with pytest.raises(CellTableError, match="arc twice"):
        cell_table.parse(INVERTER.replace(arc, arc + arc))


@pytest.mark.parametrize("text", [INVERTER.replace("]\n", "\n", 1), 'name = "nokit__inv_1"\n' + INVERTER, "", "[cell]\nname = 'x'\n"])
def test_a_garbled_table_fails(text):
    with pytest.raises(CellTableError):
        cell_table.parse(text)


def test_a_side_state_that_is_not_a_table_fails():
    with pytest.raises(CellTableError, match="not a list of tables"):
        cell_table.parse(NAND.replace("side_states = [{B = 1}]", "side_states = [1]", 1))
