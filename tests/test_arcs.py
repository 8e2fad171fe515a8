import dataclasses
import math
import re
from pathlib import Path

import pytest
from conftest import Reader

from urchin_ring.cells import arcs, cell_table
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners
from urchin_ring.cells.arcs import ArcError, Point
from urchin_ring.simulation.engine import VectorError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
INV_2 = "sky130_fd_sc_hd__inv_2"
VDD = 1.8
STEP = 1e-12


@pytest.fixture(scope="module")
def kit():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    return header, kit_cells[INV_2]


def settled(sense):
    """Rails of one point: before the rising input, before the falling input, at the end."""
    low_input, high_input = (VDD, 0.0) if sense == "negative_unate" else (0.0, VDD)
    return {"out_start": low_input, "out_high_input": high_input, "out_end": low_input}


def vectors(sense, **changed):
    figures = {"delay_in_rise": [12e-12, 15e-12], "delay_in_fall": [17e-12, 21e-12],
               "slew_rise": [30e-12, 34e-12], "slew_fall": [20e-12, 26e-12],
               "charge_first": [-40e-15, -45e-15], "charge_second": [-3e-15, -4e-15],
               "tail_first": [-1e-18, -2e-18], "tail_second": [-1e-19, 0.0]}
    figures.update({name: [volts, volts] for name, volts in settled(sense).items()})
    figures.update(changed)
    return figures


def reduce(sense, steps=(STEP, STEP), **changed):
    return arcs.reduce_arc(Reader(vectors(sense, **changed)), {"vdd": VDD, "sense": sense, "steps": steps})


# sense mapping

def test_negative_unate_rises_after_the_falling_input():
    tables = reduce("negative_unate")
    assert tables == {"cell_rise": [17e-12, 21e-12], "cell_fall": [12e-12, 15e-12],
                      "rise_transition": [30e-12, 34e-12], "fall_transition": [20e-12, 26e-12],
                      "rise_charge": [3e-15, 4e-15], "fall_charge": [40e-15, 45e-15], "settled": [1, 1],
                      "resolved": [1, 1]}


def test_positive_unate_rises_after_the_rising_input():
    tables = reduce("positive_unate")
    assert tables == {"cell_rise": [12e-12, 15e-12], "cell_fall": [17e-12, 21e-12],
                      "rise_transition": [30e-12, 34e-12], "fall_transition": [20e-12, 26e-12],
                      "rise_charge": [40e-15, 45e-15], "fall_charge": [3e-15, 4e-15], "settled": [1, 1],
                      "resolved": [1, 1]}


# settling

@pytest.mark.parametrize("sense", cell_table.SENSES)
def test_output_off_its_rail_at_the_start_fails(sense):
    rail = settled(sense)["out_start"]
    inward = -1 if rail else 1
    assert reduce(sense, out_start=[rail, rail + inward * 0.0099 * VDD])["settled"] == [1, 1]
    with pytest.raises(ArcError, match="point 1: output .* before the rising input"):
        reduce(sense, out_start=[rail, rail + inward * 0.0101 * VDD])
    with pytest.raises(ArcError):
        reduce(sense, out_start=[VDD - rail, rail])
    with pytest.raises(ArcError):
        reduce(sense, out_start=[math.nan, rail])


@pytest.mark.parametrize("sense", cell_table.SENSES)
@pytest.mark.parametrize("name", ["out_high_input", "out_end"])
def test_output_off_its_rail_later_marks_the_point_unsettled(sense, name):
    rail = settled(sense)[name]
    inward = -1 if rail else 1
    assert reduce(sense, **{name: [rail, rail + inward * 0.0099 * VDD]})["settled"] == [1, 1]
    assert reduce(sense, **{name: [rail + inward * 0.0101 * VDD, rail]})["settled"] == [0, 1]
    assert reduce(sense, **{name: [rail, VDD - rail]})["settled"] == [1, 0]
    assert reduce(sense, **{name: [math.nan, rail]})["settled"] == [0, 1]


@pytest.mark.parametrize("charge, tail", [("charge_first", "tail_first"), ("charge_second", "tail_second")])
def test_supply_charge_still_flowing_at_the_end_of_a_window_marks_the_point_unsettled(charge, tail):
    total = vectors("negative_unate")[charge]
    limit = [0.002 * abs(value) for value in total]
    assert reduce("negative_unate", **{tail: [-0.999 * limit[0], 0.999 * limit[1]]})["settled"] == [1, 1]
    assert reduce("negative_unate", **{tail: [-1.001 * limit[0], 0.999 * limit[1]]})["settled"] == [0, 1]
    assert reduce("negative_unate", **{tail: [0.0, 1.001 * limit[1]]})["settled"] == [1, 0]

    # a window that draws almost nothing is judged against the floor
    small = {charge: [1e-17, 1e-17], tail: [0.99e-18, 1.01e-18]}
    assert reduce("negative_unate", **small)["settled"] == [1, 0]
    assert reduce("negative_unate", **{tail: [math.nan, 0.0]})["settled"] == [0, 1]


@pytest.mark.parametrize("name", arcs.MEASURED)
def test_a_crossing_that_was_not_found_marks_the_point_unsettled(name):
    values = vectors("negative_unate")[name]
    assert reduce("negative_unate", **{name: [values[0], arcs.NOT_MEASURED]})["settled"] == [1, 0]

    # an unsettled point is not judged by its steps
    assert reduce("negative_unate", steps=(STEP, 1.0), **{name: [values[0], arcs.NOT_MEASURED]})["settled"] == [1, 0]


# steps per edge

@pytest.mark.parametrize("name", ["slew_rise", "slew_fall"])
def test_edge_spans_ten_steps(name):
    coarse = 1.5e-12
    assert reduce("negative_unate", steps=(STEP, coarse), **{name: [30e-12, 10.01 * coarse]})
    assert reduce("negative_unate", steps=(STEP, coarse), **{name: [30e-12, 10 * coarse]})
    assert reduce("negative_unate", steps=(STEP, coarse), **{name: [30e-12, 10 * coarse]})["resolved"] == [1, 1]

    # too few steps keeps the point settled but not resolved, in either position
    found = reduce("negative_unate", steps=(STEP, coarse), **{name: [30e-12, 9.99 * coarse]})
    assert found["settled"] == [1, 1] and found["resolved"] == [1, 0]
    found = reduce("positive_unate", steps=(coarse, STEP), **{name: [9.99 * coarse, 30e-12]})
    assert found["settled"] == [1, 1] and found["resolved"] == [0, 1]
    with pytest.raises(ArcError, match=f"point 0: {name} not finite"):
        reduce("positive_unate", **{name: [math.nan, 30e-12]})


@pytest.mark.parametrize("name", arcs.MEASURED)
def test_a_settled_point_with_a_figure_that_is_not_finite_fails(name):
    values = vectors("negative_unate")[name]
    with pytest.raises(ArcError, match=f"point 1: {name} not finite"):
        reduce("negative_unate", **{name: [values[0], math.inf]})


def test_an_unsettled_point_is_not_resolved():
    found = reduce("negative_unate", out_end=[0.5, VDD])
    assert found["settled"] == [0, 1] and found["resolved"] == [0, 1]


# garbled runs

def test_missing_vector_fails():
    figures = vectors("negative_unate")
    del figures["out_end"]
    with pytest.raises(VectorError, match="out_end"):
        arcs.reduce_arc(Reader(figures), {"vdd": VDD, "sense": "negative_unate", "steps": (STEP, STEP)})


def test_vector_of_the_wrong_length_fails():
    with pytest.raises(ArcError, match="holds . points"):
        reduce("negative_unate", slew_fall=[20e-12])
    with pytest.raises(ArcError, match="holds . points"):
        reduce("negative_unate", steps=(STEP, STEP, STEP))


# timing of a point

def test_ramp_and_step_of_every_kit_point(kit):
    header, kit_cell = kit
    largest = kit_cell.index_2[-1]
    for slew in kit_cell.index_1:
        for load in kit_cell.index_2:
            times = arcs.timing(header, Point(slew, load), largest)
            assert times["ramp"] == pytest.approx(slew / 0.6 * 1e-9)
            fastest, _ = arcs.expected_edges(times["ramp"], load, largest, header.default_max_transition * 1e-9)
            assert times["step"] == pytest.approx(min(times["ramp"], fastest) / 12.5, rel=1e-12)
            assert arcs.START_S + times["ramp"] < times["fall_at"] < times["end_at"] < times["stop"]

            # each halving halves the step and nothing else
            halved = arcs.timing(header, Point(slew, load), largest, halvings=2)
            assert halved["step"] == pytest.approx(times["step"] / 4, rel=1e-12)
            assert {key: value for key, value in halved.items() if key != "step"} == \
                {key: value for key, value in times.items() if key != "step"}


def test_least_hold_lengthens_only_a_shorter_hold(kit):
    header, kit_cell = kit
    point = Point(0.0531329, 0.0005)
    first = arcs.timing(header, point, kit_cell.index_2[-1])
    slowest = first["width"] - first["ramp"]
    assert arcs.timing(header, point, kit_cell.index_2[-1], least_s=0.99 * slowest) == first
    longer = arcs.timing(header, point, kit_cell.index_2[-1], hold=2, least_s=1.01 * slowest)
    assert longer["width"] == pytest.approx(2 * (first["ramp"] + 1.01 * slowest), rel=1e-12)
    assert longer["step"] == first["step"]


@pytest.mark.parametrize("halvings", [-1, arcs.MAX_STEP_HALVINGS + 2])
def test_halvings_outside_the_proof_fail(kit, halvings):
    header, kit_cell = kit
    cell = cell_table.load()[INV_2]
    with pytest.raises(arcs.ArcError, match="step halvings"):
        arcs.arc_job("inv_2", cell, cell.arcs[0], (), header, [Point(0.01, 0.0005)], kit_cell.index_2[-1],
                     corners.KIT_REFERENCE, halvings=halvings)


def test_proof_runs_one_halving_past_the_last(kit):
    header, kit_cell = kit
    cell = cell_table.load()[INV_2]
    last = arcs.arc_job("inv_2", cell, cell.arcs[0], (), header, [Point(0.01, 0.0005)], kit_cell.index_2[-1],
                        corners.KIT_REFERENCE, halvings=arcs.MAX_STEP_HALVINGS + 1)
    first = arcs.arc_job("inv_2", cell, cell.arcs[0], (), header, [Point(0.01, 0.0005)], kit_cell.index_2[-1],
                         corners.KIT_REFERENCE)
    assert float(dict(last.options)["steps"][0]) == pytest.approx(float(dict(first.options)["steps"][0]) / 8, rel=1e-5)


def test_hold_scales_the_time_after_each_ramp(kit):
    header, kit_cell = kit
    point = Point(0.0531329, 0.0005)
    once, twice = (arcs.timing(header, point, kit_cell.index_2[-1], hold) for hold in (1, 2))
    assert twice["width"] == pytest.approx(2 * once["width"], rel=1e-12, abs=0)
    assert twice["step"] == once["step"]
    assert twice["windows"]["rise"] == pytest.approx(once["ramp"] + 2 * once["width"], rel=1e-12, abs=0)


def test_unequal_rise_and_fall_slew_thresholds_fail(kit):
    header, kit_cell = kit
    skewed = dataclasses.replace(header, slew_lower_threshold_pct_fall=30.0)
    with pytest.raises(ArcError, match="unequal ramps"):
        arcs.timing(skewed, Point(0.1, 0.01), kit_cell.index_2[-1])

    wide, _ = reader.read(CASES / "case_wide.lib", [])
    with pytest.raises(ArcError, match="unequal ramps"):
        arcs.timing(wide, Point(0.1, 0.01), 0.1)


# the arc deck

def test_inv_2_deck(kit):
    header, kit_cell = kit
    cell = cell_table.load()[INV_2]
    points = [Point(0.01, 0.0005), Point(0.122474, 0.012873), Point(1.5, 0.331431)]
    job = arcs.arc_job("inv_2", cell, cell.arcs[0], (), header, points, kit_cell.index_2[-1], corners.KIT_REFERENCE)
    deck = job.deck

    assert len(re.findall(r"(?m)^alter @vin\[pulse\]", deck)) == len(points)
    assert len(re.findall(r"(?m)^tran ", deck)) == len(points)
    assert re.search(r"(?m)^vpwr vpwr 0 1\.8$", deck)
    assert dict(job.options)["sense"] == "negative_unate"
    assert len(dict(job.options)["steps"]) == len(points)

    delays = re.findall(r"(?m)^meas tran delay_in_\w+ trig v\(a\) val=(\S+) (\w+)=1 targ v\(y\) val=(\S+) (\w+)=1$", deck)
    assert delays == [("0.9", "rise", "0.9", "fall"), ("0.9", "fall", "0.9", "rise")] * len(points)
    slews = re.findall(r"(?m)^meas tran slew_\w+ trig v\(y\) val=(\S+) \w+=1 targ v\(y\) val=(\S+) \w+=1$", deck)
    assert slews == [("0.36", "1.44"), ("1.44", "0.36")] * len(points)

    assert arcs.subckt_ports(deck[deck.index(".subckt"):]) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert re.search(rf"(?m)^xdut a 0 0 vpwr vpwr y {INV_2}$", deck)

    # each crossing measure starts from the value that marks it not found
    for name in arcs.MEASURED:
        assert len(re.findall(rf"(?m)^let {name} = -1\n(?:let \w+ = -1\n)*meas tran ", deck)) == len(points)

    # supply charge over the two windows of each point
    windows = re.findall(r"(?m)^meas tran charge_(first|second) integ i\(vpwr\) from=(\S+) to=(\S+)$", deck)
    assert len(windows) == 2 * len(points)
    for point, (first, second) in zip(points, zip(windows[::2], windows[1::2])):
        times = arcs.timing(header, point, kit_cell.index_2[-1])
        assert first == ("first", arcs.printed(arcs.START_S), arcs.printed(times["fall_at"]))
        assert second == ("second", arcs.printed(times["fall_at"]), arcs.printed(times["end_at"]))
    tails = re.findall(r"(?m)^meas tran tail_(first|second) integ i\(vpwr\) from=(\S+) to=(\S+)$", deck)
    assert len(tails) == 2 * len(points)
    for point, (first, second) in zip(points, zip(tails[::2], tails[1::2])):
        times = arcs.timing(header, point, kit_cell.index_2[-1])
        assert first == ("first", arcs.printed(times["fall_at"] - 0.1 * times["width"]), arcs.printed(times["fall_at"]))
        assert second == ("second", arcs.printed(times["end_at"] - 0.1 * times["width"]), arcs.printed(times["end_at"]))
        assert times["windows"]["rise"] == pytest.approx(times["fall_at"] - arcs.START_S)
        assert times["windows"]["fall"] == pytest.approx(times["end_at"] - times["fall_at"])


def test_mux2_1_deck_holds_the_side_state_it_is_given(kit):
    header, kit_cell = kit
    mux = cell_table.load()["sky130_fd_sc_hd__mux2_1"]
    a0 = mux.arcs[0]
    for state, levels in zip(a0.side_states, [("0", "0"), ("1.8", "0")]):
        deck = arcs.arc_job("mux", mux, a0, state, header, [Point(0.01, 0.0005)], 0.17, corners.KIT_REFERENCE).deck
        assert re.findall(r"(?m)^v(a1|s) \1 0 (\S+)$", deck) == [("a1", levels[0]), ("s", levels[1])]
        assert re.search(r"(?m)^xdut a0 a1 s 0 0 vpwr vpwr x sky130_fd_sc_hd__mux2_1$", deck)

    # a state that is not the arc's own
    with pytest.raises(ArcError, match="not one of its side states"):
        arcs.arc_job("mux", mux, a0, (("A1", 0), ("S", 1)), header, [Point(0.01, 0.0005)], 0.17, corners.KIT_REFERENCE)


def test_subckt_ports_join_continuation_lines():
    text = ".subckt case_nand A B\n+ VGND VPWR\n+ Y w=1\nX0 Y A VGND VGND nfet\n.ends\n"
    assert arcs.subckt_ports(text) == ["A", "B", "VGND", "VPWR", "Y"]
    assert [arcs.node(port) for port in arcs.subckt_ports(text)] == ["a", "b", "0", "vpwr", "y"]
    with pytest.raises(ArcError):
        arcs.subckt_ports("X0 Y A VGND VGND nfet\n")
