import dataclasses
import re
import string
from pathlib import Path

import pytest
from conftest import batch

from urchin_ring.cells import grid
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners, kit, netlist
from urchin_ring.vco import enable, macro, pins

CORNER = corners.NOMINAL
CASES = Path(__file__).resolve().parent / "cases" / "second"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# EN to OUT at one grid point
SLEW_NS = 0.122474
LOAD_PF = 0.00520193
TOLERANCE = 0.01
ENABLE_DECK = CASES / "vco_enable_point.sp"
RISE_AT_S = 100e-12
STEP_S = 0.5e-12
STOP_S = 3e-9

# engine table and the hand deck's measure of the same figure
MEASURES = {"cell_fall": "fall_delay", "fall_transition": "fall_transition", "cell_rise": "rise_delay",
            "rise_transition": "rise_transition"}

# pin capacitances
AC_DECK = CASES / "vco_vctrl_ac.sp"
STEP_AGAINST_AC = 0.10
AC_AGAINST_HAND = 0.01
EN_FACTOR = 1.35


class Fields(string.Template):
    delimiter = "%"


def kit_files():
    root = kit.kit_path()
    return {"library": root / "libs.tech" / "combined" / "sky130.lib.spice",
            "cells": root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
            "netlist": netlist.source_path()}


def enable_deck():
    number = lambda value: f"{value:.8g}"

    # the kit's slews are 20%-80% times of a linear ramp, so the whole ramp is the index over 0.6
    ramp = SLEW_NS * 1e-9 / 0.6
    return Fields(ENABLE_DECK.read_text()).substitute(**kit_files(), rise_at=number(RISE_AT_S),
                                                      rise_end=number(RISE_AT_S + ramp), load=number(LOAD_PF * 1e-12),
                                                      step=number(STEP_S), stop=number(STOP_S))


def ac_deck():
    return Fields(AC_DECK.read_text()).substitute(**kit_files())


def checked_run(returncode, text):
    failed = re.findall(r"(?im)^.*\bfailed!.*$|^[ \t]*error.*$", text)
    assert returncode == 0 and not failed, "\n".join(failed) or text[-2000:]
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    assert temps == ["27.000000"], f"analyses at TEMP {temps}, not one at 27 C"


def hand_measures(returncode, text):
    checked_run(returncode, text)
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s", text)}
    missing = [name for name in MEASURES.values() if name not in found]
    assert not missing, f"no measure {', '.join(missing)} in:\n{text[-2000:]}"
    return {name: found[name] for name in MEASURES.values()}


def hand_capacitance(returncode, text):
    checked_run(returncode, text)
    lines = re.findall(r"(?m)^vctrl_capacitance\b.*$", text)
    assert len(lines) == 1, f"{len(lines)} capacitance lines in:\n{text[-2000:]}"
    match = re.fullmatch(rf"vctrl_capacitance ({NUMBER})\s*", lines[0])
    assert match, f"garbled line {lines[0]!r}"
    value = float(match[1])
    assert value > 0, f"VCTRL capacitance {value} F, not above zero"
    return value


def agrees(value, reference, tolerance=TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


def within_factor(value, reference, factor=EN_FACTOR):
    return value > 0 and reference > 0 and max(value, reference) <= factor * min(value, reference)


# engine runs

@pytest.fixture(scope="module")
def enable_run(simulator):
    kit_header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [enable.GRID_CELL])
    kit_cell = kit_cells[enable.GRID_CELL]
    run = enable.EnableRun(CORNER, macro.corner_header(kit_header, CORNER), netlist.flat(),
                           (tuple(kit_cell.index_1), tuple(kit_cell.index_2)))
    run.index_1 = [grid.rounded(x) for x in kit_cell.index_1]
    run.index_2 = [grid.rounded(y) for y in kit_cell.index_2]
    assert SLEW_NS in run.index_1 and LOAD_PF in run.index_2, (run.index_1, run.index_2)

    # the smallest grid point gives the period, as in urchin macro
    run.values |= enable.run_points(simulator, run, [(run.index_1[0], run.index_2[0]), (SLEW_NS, LOAD_PF)], "second")
    assert not run.failures, run.failures
    return run


@pytest.fixture(scope="module")
def engine_point(enable_run):
    point = dataclasses.replace(enable_run, index_1=[SLEW_NS], index_2=[LOAD_PF])
    found = {}
    for group in enable.groups(point):
        found |= {name: rows[0][0] for name, rows in group["tables"].items()}
    assert set(found) == set(MEASURES), found
    return found


@pytest.fixture(scope="module")
def period(enable_run):
    return macro.period(enable_run)


@pytest.fixture(scope="module")
def vctrl_step(simulator, period):
    return pins.vctrl_step(simulator, CORNER, netlist.flat(), period)


@pytest.fixture(scope="module")
def vctrl_ac(simulator):
    return pins.vctrl_ac(simulator, CORNER, netlist.flat())


@pytest.fixture(scope="module")
def en_capacitance(simulator, enable_run, period):
    slew = macro.capacitance_slew(enable_run)
    return {drive: pins.en_capacitance(simulator, CORNER, enable_run.header, enable_run.netlist_text, period, slew, drive=drive)
            for drive in ("ramp", "current")}


# hand-written decks

@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return hand_measures(*batch(tmp_path_factory.mktemp("second_macro"), ENABLE_DECK.name, enable_deck()))


@pytest.fixture(scope="module")
def hand_vctrl(tmp_path_factory):
    return hand_capacitance(*batch(tmp_path_factory.mktemp("second_vctrl"), AC_DECK.name, ac_deck()))


# EN to OUT

@pytest.mark.slow
@pytest.mark.parametrize("name", list(MEASURES))
def test_enable_point_agrees_with_the_hand_deck(engine_point, hand, name):
    measure = MEASURES[name]
    print(f"EN to OUT {name} at ({SLEW_NS:g} ns, {LOAD_PF:g} pF): engine {engine_point[name] * 1e12:.5g} ps, "
          f"hand deck {measure} {hand[measure] * 1e12:.5g} ps")
    assert agrees(engine_point[name], hand[measure]), (engine_point, hand)


@pytest.mark.slow
def test_swapped_edge_is_outside_the_tolerance(engine_point, hand):
    assert not agrees(engine_point["cell_fall"], hand["rise_delay"])
    assert not agrees(engine_point["cell_rise"], hand["fall_delay"])
    assert not agrees(engine_point["fall_transition"], hand["rise_transition"])
    assert not agrees(engine_point["rise_transition"], hand["fall_transition"])


@pytest.mark.slow
def test_doubled_value_is_outside_the_tolerance(engine_point, hand):
    for name, measure in MEASURES.items():
        assert not agrees(2 * engine_point[name], hand[measure]), name


def test_tolerance_edges():
    assert agrees(1.0099e-10, 1e-10) and agrees(0.9901e-10, 1e-10)
    assert not agrees(1.0101e-10, 1e-10) and not agrees(0.9899e-10, 1e-10)
    assert agrees(1e-10, 1.0099e-10) and not agrees(1e-10, 1.0102e-10)
    assert agrees(1.0999e-14, 1e-14, STEP_AGAINST_AC) and not agrees(1.1001e-14, 1e-14, STEP_AGAINST_AC)
    assert agrees(0.9001e-14, 1e-14, STEP_AGAINST_AC) and not agrees(0.8999e-14, 1e-14, STEP_AGAINST_AC)


def test_enable_deck_holds_the_point():
    deck = enable_deck().splitlines()
    files = kit_files()
    assert f'.lib "{files["library"]}" tt' in deck
    assert f'.include "{files["cells"]}"' in deck and f'.include "{files["netlist"]}"' in deck
    assert "ven en 0 pwl(0 0 1e-10 0 3.0412333e-10 1.8)" in deck
    assert "cload out 0 5.20193e-15" in deck and ".tran 5e-13 3e-09 0 5e-13" in deck


def test_failed_or_garbled_measure_fails_the_hand_run():
    run = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    good = ("fall_delay          =  6.432822e-10 targ=  8.453439e-10 trig=  2.020617e-10\n"
            "fall_transition     =  2.030095e-11 targ=  8.545967e-10 trig=  8.342958e-10\n"
            "rise_delay          =  1.202663e-09 targ=  1.404724e-09 trig=  2.020617e-10\n"
            "rise_transition     =  2.468696e-11 targ=  1.416585e-09 trig=  1.391898e-09\n")
    assert hand_measures(0, run + good) == {"fall_delay": 6.432822e-10, "fall_transition": 2.030095e-11,
                                            "rise_delay": 1.202663e-09, "rise_transition": 2.468696e-11}

    # as ngspice-45 prints a measure whose crossing never comes
    failed = ("Error: measure  rise_transition  trig(TRIG) : out of interval\n"
              " .meas tran rise_transition trig v(out) val=0.36 rise=50 targ v(out) val=1.44 rise=50 failed!\n")
    without = "".join(line for line in good.splitlines(True) if not line.startswith("rise_transition"))
    with pytest.raises(AssertionError, match="failed!"):
        hand_measures(0, run + failed + without)
    with pytest.raises(AssertionError, match="failed!"):
        hand_measures(0, run + failed.splitlines(True)[1] + without)
    with pytest.raises(AssertionError, match="out of interval"):
        hand_measures(0, run + failed.splitlines(True)[0] + without)
    with pytest.raises(AssertionError, match="no measure rise_transition"):
        hand_measures(0, run + without + "rise_transition     =  nan targ= 1 trig= 1\n")
    with pytest.raises(AssertionError, match="no measure fall_delay"):
        hand_measures(0, run + good.replace("6.432822e-10", "6.4x2822e-10"))
    with pytest.raises(AssertionError):
        hand_measures(1, run + good)
    with pytest.raises(AssertionError, match="TEMP"):
        hand_measures(0, run.replace("27.000000 and", "25.000000 and") + good)
    with pytest.raises(AssertionError, match="TEMP"):
        hand_measures(0, good)


# VCTRL

@pytest.mark.slow
def test_period_agrees_with_the_hand_deck(period, hand):
    # the engine's period comes from the smallest grid point and the hand deck's from its own, so the two differ
    # by the change of the output buffer's delays with load, 0.3% here
    edges = 2 * (hand["rise_delay"] - hand["fall_delay"])
    print(f"period: engine {period * 1e9:.5g} ns at the smallest grid point, hand deck {edges * 1e9:.5g} ns")
    assert agrees(period, edges), (period, edges)


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_vctrl_step_agrees_with_the_ac_analysis(vctrl_step, vctrl_ac, period, edge):
    value = vctrl_step[f"{edge}_f"]
    print(f"VCTRL {edge}: step {value * 1e15:.5g} fF (period {period * 1e9:.5g} ns, segments doubled "
          f"{vctrl_step['segment_doublings']} times), AC {vctrl_ac * 1e15:.5g} fF")
    assert agrees(value, vctrl_ac, STEP_AGAINST_AC), (vctrl_step, vctrl_ac)


@pytest.mark.slow
def test_vctrl_ac_agrees_with_the_hand_deck(vctrl_ac, hand_vctrl):
    print(f"VCTRL AC: engine {vctrl_ac * 1e15:.5g} fF, hand deck {hand_vctrl * 1e15:.5g} fF")
    assert agrees(vctrl_ac, hand_vctrl, AC_AGAINST_HAND), (vctrl_ac, hand_vctrl)


@pytest.mark.slow
def test_doubled_vctrl_capacitance_is_outside_the_tolerance(vctrl_step, vctrl_ac, hand_vctrl):
    assert not agrees(2 * vctrl_ac, hand_vctrl, AC_AGAINST_HAND)
    assert not agrees(vctrl_ac / 2, hand_vctrl, AC_AGAINST_HAND)
    for edge in ("rise", "fall"):
        assert not agrees(2 * vctrl_step[f"{edge}_f"], vctrl_ac, STEP_AGAINST_AC)


def test_ac_deck_holds_the_analysis():
    deck = ac_deck().splitlines()
    assert f'.lib "{kit_files()["library"]}" tt' in deck
    assert "vctrl vctrl 0 dc 0.9 ac 1" in deck and "ven en 0 0" in deck and "ac lin 1 1meg 1meg" in deck
    assert "let capacitance = -imag(i(vctrl)) / (2 * pi * 1e6)" in deck


def test_failed_or_garbled_capacitance_fails_the_hand_ac_run():
    run = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    good = "vctrl_capacitance 3.01496E-14\n"
    assert hand_capacitance(0, run + good) == 3.01496e-14

    broken = {
        "0 capacitance lines": run,
        "2 capacitance lines": run + good + good,
        "garbled": run + "vctrl_capacitance \n",
        "no such variable": run + "Error: capacitance: no such variable.\nvctrl_capacitance \n",
        "not above zero": run + "vctrl_capacitance -3.01496E-14\n",
        "TEMP": run.replace("27.000000 and", "-40.000000 and") + good,
    }
    for message, text in broken.items():
        with pytest.raises(AssertionError, match=message):
            hand_capacitance(0, text)
    with pytest.raises(AssertionError):
        hand_capacitance(1, run + good)


# EN

@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_en_capacitance_by_ramp_and_by_current_agree(en_capacitance, edge):
    ramp, current = (en_capacitance[drive][f"{edge}_f"] for drive in ("ramp", "current"))
    cycles = {drive: [f"{value * 1e15:.4g}" for value in en_capacitance[drive]["cycles"][f"{edge}_f"]]
              for drive in ("ramp", "current")}
    print(f"EN {edge}: ramp {ramp * 1e15:.5g} fF, current {current * 1e15:.5g} fF, ratio {max(ramp, current) / min(ramp, current):.4f} "
          f"(cycles {cycles})")
    assert within_factor(ramp, current), en_capacitance


@pytest.mark.slow
def test_doubled_en_capacitance_is_outside_the_factor(en_capacitance):
    for edge in ("rise", "fall"):
        ramp, current = (en_capacitance[drive][f"{edge}_f"] for drive in ("ramp", "current"))
        assert not within_factor(2 * ramp, current) and not within_factor(ramp, 2 * current)


def test_factor_edges():
    assert within_factor(1.349e-15, 1e-15) and within_factor(1e-15, 1.349e-15)
    assert not within_factor(1.351e-15, 1e-15) and not within_factor(1e-15, 1.351e-15)
    assert not within_factor(0.0, 1e-15) and not within_factor(1e-15, -1e-15)
