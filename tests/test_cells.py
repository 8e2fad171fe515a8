import pytest

from urchin_ring import cells
from urchin_ring.cells import Arc, CellTableError

NAND = """
[[cell]]
name = "nokit__nand2_1"
inputs = ["A", "B"]
outputs = {Y = "(!(A&B))"}
arcs = [
    {related_pin = "A", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side = {B = 1}},
    {related_pin = "B", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side = {A = 1}},
]
"""

INVERTER = """
[[cell]]
name = "nokit__inv_1"
inputs = ["A"]
outputs = {Y = "(!A)"}
arcs = [
    {related_pin = "A", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side = {}},
]
"""


# committed table

def test_committed_table_holds_the_four_cells():
    table = cells.load()
    assert list(table) == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__buf_4",
                           "sky130_fd_sc_hd__clkbuf_8"]
    senses = {name: [arc.timing_sense for arc in cell.arcs] for name, cell in table.items()}
    assert senses == {"sky130_fd_sc_hd__inv_2": ["negative_unate"], "sky130_fd_sc_hd__inv_8": ["negative_unate"],
                      "sky130_fd_sc_hd__buf_4": ["positive_unate"], "sky130_fd_sc_hd__clkbuf_8": ["positive_unate"]}
    assert table["sky130_fd_sc_hd__inv_8"].pins() == {"A": "input", "Y": "output"}
    assert table["sky130_fd_sc_hd__clkbuf_8"].pins() == {"A": "input", "X": "output"}
    assert [arc.name for arc in table["sky130_fd_sc_hd__buf_4"].arcs] == ["A_X_positive_unate"]
    assert table["sky130_fd_sc_hd__inv_2"].arcs == (Arc("A", "Y", "negative_unate", "combinational", ()),)


def test_output_edge_of_each_sense():
    negative = Arc("A", "Y", "negative_unate", "combinational")
    positive = Arc("A", "X", "positive_unate", "combinational")
    assert (negative.output_edge("rise"), negative.output_edge("fall")) == ("fall", "rise")
    assert (positive.output_edge("rise"), positive.output_edge("fall")) == ("rise", "fall")


# parsing

def test_two_input_cell_parses_with_its_side_levels():
    cell = cells.parse(NAND)["nokit__nand2_1"]
    assert cell.inputs == ("A", "B")
    assert [arc.side for arc in cell.arcs] == [(("B", 1),), (("A", 1),)]


@pytest.mark.parametrize("old, new, message", [
    ('timing_type = "combinational", side = {B = 1}', 'timing_type = "combinational", when = "B", side = {B = 1}', "keys"),
    ('related_pin = "A", pin', 'related_pin = "C", pin', "related_pin C is not an input"),
    ('related_pin = "A", pin = "Y"', 'related_pin = "A", pin = "Z"', "pin Z is not an output"),
    ('timing_sense = "negative_unate", timing_type = "combinational", side = {B = 1}',
     'timing_sense = "non_unate", timing_type = "combinational", side = {B = 1}', "timing_sense"),
    ('timing_type = "combinational", side = {B = 1}', 'timing_type = "setup_rising", side = {B = 1}', "timing_type"),
    ("side = {B = 1}", "side = {}", "side inputs"),
    ("side = {B = 1}", "side = {A = 1, B = 1}", "side inputs"),
    ("side = {B = 1}", "side = {C = 1}", "side inputs"),
    ("side = {B = 1}", "side = {B = 2}", "not 0 or 1"),
    ("side = {B = 1}", "side = {B = true}", "not 0 or 1"),
    (", side = {B = 1}", "", "keys"),
    ('name = "nokit__nand2_1"\n', 'name = "nokit__nand2_1"\narea = 3.75\n', "has keys"),
    ('inputs = ["A", "B"]', "inputs = []", "needs inputs"),
])
def test_a_garbled_cell_fails(old, new, message):
    assert old in NAND
    with pytest.raises(CellTableError, match=message):
        cells.parse(NAND.replace(old, new, 1))


def test_a_cell_listed_twice_fails():
    with pytest.raises(CellTableError, match="listed twice"):
        cells.parse(INVERTER + INVERTER)


def test_an_arc_listed_twice_fails():
    arc = '    {related_pin = "A", pin = "Y", timing_sense = "negative_unate", timing_type = "combinational", side = {}},\n'
    with pytest.raises(CellTableError, match="arc twice"):
        cells.parse(INVERTER.replace(arc, arc + arc))


@pytest.mark.parametrize("text", [INVERTER.replace("]\n", "\n", 1), 'name = "nokit__inv_1"\n' + INVERTER, "", "[cell]\nname = 'x'\n"])
def test_a_garbled_table_fails(text):
    with pytest.raises(CellTableError):
        cells.parse(text)


def test_a_side_that_is_not_a_table_fails():
    with pytest.raises(CellTableError, match="not a table of input levels"):
        cells.parse(NAND.replace("side = {B = 1}", "side = 1", 1))
