import dataclasses

import numpy
import pytest
from conftest import plain
from liberty.parser import parse_liberty

from urchin_ring import pending
from urchin_ring.cells.grid import Miss
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners, netlist
from urchin_ring.vco import enable, macro
from urchin_ring.vco.macro import MacroError

PS = 1e-12
NAND2_1 = "sky130_fd_sc_hd__nand2_1"

# two levels of own subcircuits, the outer one placed twice, and a kit cell whose own body must not be summed
NETLIST = """\
* made-up macro
.param wn=0.5 ln=0.15
.param wp=1.2
.subckt pair in out VPWR VGND
xn out in VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l={ln}
xp out in VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp}
+ l=0.25
.ends pair
.subckt stage in out VPWR VGND
xpair in mid VPWR VGND pair
xtail mid out VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends stage
.subckt urchin_vco VPWR VGND VCTRL EN OUT
xone EN a VPWR VGND stage
xtwo a b VPWR VGND stage
xgate b VCTRL VGND VGND VPWR VPWR OUT sky130_fd_sc_hd__nand2_1
.ends urchin_vco
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
xm Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


@pytest.fixture(scope="module")
def kit_header():
    header, _ = reader.read(reader.kit_liberty("tt_025C_1v80"), ["sky130_fd_sc_hd__inv_4"])
    return header


# area

def test_device_area_by_hand():
    # pair 0.5 x 0.15 + 1.2 x 0.25 = 0.375, stage 0.375 + 2 x 0.5 = 1.375, twice, and the kit's nand2_1
    assert macro.device_area(NETLIST, {NAND2_1: 3.7536}) == pytest.approx(2 * 1.375 + 3.7536)


def test_device_area_of_an_instance_without_area_fails():
    text = NETLIST.replace("xgate b VCTRL", "xodd b c madeup_cell\nxgate b VCTRL")
    with pytest.raises(MacroError, match="xodd instantiates madeup_cell, which has no area"):
        macro.device_area(text, {NAND2_1: 3.7536})


def test_device_area_of_a_kit_cell_without_its_area_fails():
    with pytest.raises(MacroError, match="xgate instantiates sky130_fd_sc_hd__nand2_1"):
        macro.device_area(NETLIST.replace(".subckt sky130_fd_sc_hd__nand2_1", ".subckt other_cell"), {})


def test_device_area_without_the_macro_fails():
    with pytest.raises(MacroError, match="no subcircuit urchin_vco"):
        macro.device_area(NETLIST.replace("urchin_vco", "other_vco"), {NAND2_1: 3.7536})


def test_device_area_counts_the_multiplier():
    text = NETLIST.replace("w=2 l=0.5", "w=2 l=0.5 m=3")
    assert macro.device_area(text, {NAND2_1: 3.7536}) == pytest.approx(2 * (0.375 + 3 * 1.0) + 3.7536)


@pytest.mark.parametrize("change", [("w=2 l=0.5", "l=0.5"), ("w=2 l=0.5", "w=2 l=0.5 nf=2"), ("w={wn}", "w={2*wn}")])
def test_device_area_of_a_size_it_cannot_read_fails(change):
    with pytest.raises(MacroError):
        macro.device_area(NETLIST.replace(*change), {NAND2_1: 3.7536})


def test_macro_area_by_hand():
    # gate areas of the committed netlist: bias 0.6 + 1.2, five stages of 2.16, buffers 1.1925, and two kit cells of 3.7536
    text = netlist.flat()
    assert macro.device_area(text, {NAND2_1: 3.7536, "sky130_fd_sc_hd__inv_2": 3.7536}) == pytest.approx(
        0.6 + 1.2 + 5 * 2.16 + 1.1925 + 2 * 3.7536)


# the kit's corner

@pytest.mark.parametrize("corner, kit_corner", [
    ("tt_027C_1v80", "tt_025C_1v80"), ("tt_085C_1v80", "tt_100C_1v80"),
    ("ff_080C_1v56", "ff_n40C_1v56"), ("ss_090C_1v30", "ss_n40C_1v28"), ("ss_n40C_1v58", "ss_n40C_1v60")])
def test_kit_corner_nearest_in_supply_then_temperature(corner, kit_corner):
    assert macro.kit_corner(corners.parse(corner)).name == kit_corner


def test_kit_corner_of_a_process_the_kit_lacks_fails():
    with pytest.raises(MacroError, match="ships no sky130_fd_sc_hd Liberty of process nk"):
        macro.kit_corner(corners.parse("nk_025C_1v80"))


def test_corner_header_holds_the_corner(kit_header):
    header = macro.corner_header(kit_header, corners.parse("tt_085C_1v65"))
    assert header.operating_conditions == "tt_085C_1v65"
    assert (header.temperature, header.nom_temperature) == (85.0, 85.0)
    assert (header.voltage, header.nom_voltage) == (1.65, 1.65)
    assert header.voltage_map == {"VPWR": 1.65, "VGND": 0.0}
    changed = {"operating_conditions", "temperature", "nom_temperature", "voltage", "nom_voltage", "voltage_map"}
    kept = {name: value for name, value in dataclasses.asdict(kit_header).items() if name not in changed}
    assert {name: value for name, value in dataclasses.asdict(header).items() if name not in changed} == kept
    assert (header.time_unit, header.capacitive_load_unit, header.output_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise) == ("1ns", (1.0, "pf"), 50.0, 80.0)


# liberty data

INDEX_1 = [0.01, 0.2, 1.5]
INDEX_2 = [0.0005, 0.003, 0.012]
CAPACITANCE = {"EN": {"rise_f": 4.1e-15, "fall_f": 3.7e-15}, "VCTRL": {"rise_f": 31e-15, "fall_f": 27e-15}}


def seconds(name, i, j):
    return {"delay_first": 150 + 20 * i + 3 * j, "transition_first": 30 + 10 * i + 2 * j,
            "delay_second": 500 + 25 * i + 4 * j, "transition_second": 45 + 12 * i + 5 * j}[name] * PS


def made_up_run(first_edge="fall"):
    run = enable.EnableRun(corners.KIT_REFERENCE, None, "", (tuple(INDEX_1), tuple(INDEX_2)))
    run.index_1, run.index_2 = list(INDEX_1), list(INDEX_2)
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            run.values[x, y] = {name: seconds(name, i, j) for name in enable.FIGURES} | {"first_edge": first_edge,
                                                                                          "complete": 1}
    run.done = True
    return run


def rendered(kit_header, left_out=()):
    header = macro.corner_header(kit_header, corners.KIT_REFERENCE)
    content, _ = macro.data(made_up_run(), header, CAPACITANCE, 12.5, list(left_out))
    return macro.render(header, content, corners.KIT_REFERENCE, "urchin macro --corner tt_025C_1v80")


def only(groups, name):
    found = [group for group in groups if plain(group.args) == [name]]
    assert len(found) == 1
    return found[0]


def in_ns(name):
    return [[seconds(name, i, j) / 1e-9 for j in range(len(INDEX_2))] for i in range(len(INDEX_1))]


def test_rendered_macro_reads_back(kit_header):
    library = parse_liberty(rendered(kit_header))
    assert plain(library.args) == ["urchin_vco__tt_025C_1v80"]
    assert {plain(item)[0]: plain(item)[1] for item in library.get_attributes("voltage_map")} == {"VPWR": 1.8, "VGND": 0}
    cell = only(library.get_groups("cell"), "urchin_vco")
    assert cell["area"] == 12.5
    assert {plain(pg.args)[0]: plain(pg["pg_type"]) for pg in cell.get_groups("pg_pin")} == {
        "VPWR": "primary_power", "VGND": "primary_ground"}
    assert {plain(pin.args)[0]: plain(pin["direction"]) for pin in cell.get_groups("pin")} == {
        "EN": "input", "VCTRL": "input", "OUT": "output"}

    en, vctrl = only(cell.get_groups("pin"), "EN"), only(cell.get_groups("pin"), "VCTRL")
    assert (en["rise_capacitance"], en["fall_capacitance"], en["capacitance"]) == pytest.approx((0.0041, 0.0037, 0.0039))
    assert (vctrl["rise_capacitance"], vctrl["fall_capacitance"], vctrl["capacitance"]) == pytest.approx((0.031, 0.027, 0.029))
    assert en["max_transition"] == 1.5 and vctrl.get_attributes("max_transition") == []

    out = only(cell.get_groups("pin"), "OUT")
    assert out["max_capacitance"] == 0.012
    first, second = out.get_groups("timing")
    assert (plain(first["related_pin"]), plain(first["timing_sense"])) == ("EN", "negative_unate")
    assert (plain(second["related_pin"]), plain(second["timing_sense"])) == ("EN", "positive_unate")
    assert [group.group_name for group in first.groups] == ["cell_fall", "fall_transition"]
    assert [group.group_name for group in second.groups] == ["cell_rise", "rise_transition"]
    for timing, table, name in ((first, "cell_fall", "delay_first"), (first, "fall_transition", "transition_first"),
                                (second, "cell_rise", "delay_second"), (second, "rise_transition", "transition_second")):
        group = timing.get_group(table)
        assert group.get_array("index_1").ravel().tolist() == INDEX_1
        assert group.get_array("index_2").ravel().tolist() == INDEX_2
        assert group.get_array("values") == pytest.approx(numpy.array(in_ns(name)), rel=1e-9)


def test_left_out_edge_is_absent(kit_header):
    text = rendered(kit_header, ["rise"])
    assert "cell_rise" not in text and "rise_transition" not in text and "positive_unate" not in text
    out = only(only(parse_liberty(text).get_groups("cell"), "urchin_vco").get_groups("pin"), "OUT")
    timing, = out.get_groups("timing")
    assert plain(timing["timing_sense"]) == "negative_unate"


# left-out groups

def test_left_out_edges_follow_the_first_edge():
    run = made_up_run("fall")
    far, near = Miss(0.2, 0.003, 100 * PS, 110 * PS), Miss(0.2, 0.003, 100 * PS, 101 * PS)
    run.misses = {"delay_first": [near], "transition_first": [near], "delay_second": [near], "transition_second": [far]}
    assert macro.left_out_edges(run) == ["rise"]
    run.values = {point: figures | {"first_edge": "rise"} for point, figures in run.values.items()}
    assert macro.left_out_edges(run) == ["fall"]
    run.misses["delay_first"] = [far]
    assert macro.left_out_edges(run) == ["fall", "rise"]
    run.misses = {name: [near] for name in enable.FIGURES}
    assert macro.left_out_edges(run) == []


def test_unlisted_edges():
    assert macro.unlisted("tt_025C_1v80", ["fall", "rise"], "") == ["fall", "rise"]
    assert macro.unlisted("tt_025C_1v80", [], "urchin:macro_liberty  not written yet\n") == []


def test_listed_edge_is_not_unlisted():
    text = (macro.PENDING_ROW.format(corner="tt_025C_1v80", edge="rise") + "  the rising group misses its bound\n"
            + macro.PENDING_ROW.format(corner="tt_027C_1v80", edge="fall") + "  the falling group misses its bound at the other corner\n")
    assert macro.unlisted("tt_025C_1v80", ["fall", "rise"], text) == ["fall"]


def test_unlisted_with_a_garbled_pending_list_fails():
    with pytest.raises(pending.PendingError):
        macro.unlisted("tt_025C_1v80", ["rise"], "urchin:macro\n")


def test_capacitance_slew_is_the_middle_of_the_kit_grid():
    run = enable.EnableRun(corners.NOMINAL, None, "", ((0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5), (0.001, 0.01)))
    assert macro.capacitance_slew(run) == 0.12


def test_both_groups_left_out_write_no_liberty(monkeypatch, tmp_path):
    far = Miss(0.2, 0.003, 100 * PS, 110 * PS)
    run = made_up_run()
    run.misses = {name: [far] for name in enable.FIGURES}
    listed = tmp_path / "pending"
    listed.write_text("".join(macro.PENDING_ROW.format(corner="tt_027C_1v80", edge=edge) + "  misses\n"
                              for edge in ("fall", "rise")))
    monkeypatch.setattr(enable, "characterise", lambda *arguments: run)
    monkeypatch.setattr(macro.pins, "vctrl_step", lambda *arguments: {"rise_f": 3e-14, "fall_f": 3e-14})
    monkeypatch.setattr(macro.pins, "en_capacitance", lambda *arguments: {"rise_f": 2e-15, "fall_f": 2e-15})
    monkeypatch.setattr(macro.pins, "vctrl_ac", lambda *arguments: 3e-14)
    monkeypatch.setattr(macro.pending, "path", lambda: listed)
    monkeypatch.setattr(macro, "summary_path", lambda corner: tmp_path / corner / "macro.json")
    summary = macro.build(None, corners.NOMINAL, {}, tmp_path / "liberty")
    assert summary["liberty"] is None and not (tmp_path / "liberty").exists()
    assert any("both EN to OUT groups" in failure for failure in summary["failures"])
