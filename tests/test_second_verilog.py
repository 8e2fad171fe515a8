import re
from pathlib import Path

import pytest
from conftest import batch
from test_second_macro import NUMBER, Fields, checked_run, kit_files

from urchin_ring.simulation import corners, netlist
from urchin_ring.vco import enable, macro, playback, verilog

CORNER = corners.NOMINAL
VCTRL = 1.6
TOLERANCE = 0.01
DECK = Path(__file__).resolve().parent / "cases" / "second" / "vco_first_edges.sp"
MEASURES = ("first_edge", "second_edge", "eighth_edge")


def deck():
    return Fields(DECK.read_text()).substitute(**kit_files())


def hand_edges(returncode, text):
    checked_run(returncode, text)
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s", text)}
    missing = [name for name in MEASURES if name not in found]
    assert not missing, f"no measure {', '.join(missing)} in:\n{text[-2000:]}"
    return {name: found[name] for name in MEASURES}


def agrees(value, reference):
    return abs(value - reference) <= TOLERANCE * abs(reference)


@pytest.fixture(scope="module")
def engine_edges(simulator):
    # first_edges runs every setting, so it is given this one alone
    periods = verilog.committed_periods(CORNER)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(verilog, "SETTINGS", (VCTRL,))
        found, failures = verilog.first_edges(simulator, CORNER, macro.macro_header(CORNER), netlist.flat(), periods,
                                              edges=playback.EDGES, window_periods=playback.WINDOW_PERIODS)
    assert not failures and list(found) == [VCTRL], failures
    assert found[VCTRL]["first_edge"] == "fall", found
    return found[VCTRL]


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return hand_edges(*batch(tmp_path_factory.mktemp("second_verilog"), DECK.name, deck()))


@pytest.mark.slow
@pytest.mark.parametrize("figure, measure", [("delay_first", "first_edge"), ("delay_second", "second_edge")])
def test_first_edges_at_1v6_agree_with_the_hand_deck(engine_edges, hand, figure, measure):
    print(f"VCTRL {VCTRL:g} V, {figure}: engine {engine_edges[figure] * 1e12:.5g} ps (step {engine_edges['step_s'] * 1e12:.4g} ps), "
          f"hand deck {measure} {hand[measure] * 1e12:.5g} ps")
    assert agrees(engine_edges[figure], hand[measure]), (engine_edges, hand)


@pytest.mark.slow
def test_eighth_edge_at_1v6_agrees_with_the_hand_deck(engine_edges, hand):
    # the fourth rise after EN, as the playback's last edge
    found = engine_edges["edge_times"][playback.EDGES - 1]
    print(f"VCTRL {VCTRL:g} V, eighth edge: engine {found * 1e12:.5g} ps, hand deck {hand['eighth_edge'] * 1e12:.5g} ps")
    assert agrees(found, hand["eighth_edge"]), (engine_edges["edge_times"], hand)
    assert not agrees(engine_edges["edge_times"][playback.EDGES - 2], hand["eighth_edge"])


@pytest.mark.slow
def test_doubled_latency_is_outside_the_tolerance(engine_edges, hand):
    assert not agrees(2 * engine_edges["delay_first"], hand["first_edge"])


@pytest.mark.slow
def test_second_edge_in_place_of_the_first_is_outside_the_tolerance(engine_edges, hand):
    assert not agrees(engine_edges["delay_second"], hand["first_edge"])
    assert not agrees(engine_edges["delay_first"], hand["second_edge"])


def test_tolerance_edges():
    assert agrees(3.5349e-10, 3.5e-10) and agrees(3.4651e-10, 3.5e-10)
    assert not agrees(3.5351e-10, 3.5e-10) and not agrees(3.4649e-10, 3.5e-10)


def test_deck_holds_the_setting():
    lines = deck().splitlines()
    files = kit_files()
    assert f'.lib "{files["library"]}" tt' in lines
    assert f'.include "{files["cells"]}"' in lines and f'.include "{files["netlist"]}"' in lines
    assert "vctrl vctrl 0 1.6" in lines and "cload out 0 20f" in lines

    # the stated EN ramp is 50 ps from rail to rail, a 20% to 80% slew of 0.03 ns
    assert "ven en 0 pwl(0 0 100p 0 150p 1.8)" in lines
    slew, load = enable.stated_point(macro.macro_header(CORNER))
    assert slew == pytest.approx(0.03) and load == pytest.approx(0.02)


def test_failed_or_garbled_measure_fails_the_hand_run():
    run = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    good = ("first_edge          =  3.512345e-10 targ=  4.762345e-10 trig=  1.250000e-10\n"
            "second_edge         =  6.354321e-10 targ=  7.604321e-10 trig=  1.250000e-10\n"
            "eighth_edge         =  2.254321e-09 targ=  2.379432e-09 trig=  1.250000e-10\n")
    assert hand_edges(0, run + good) == {"first_edge": 3.512345e-10, "second_edge": 6.354321e-10,
                                         "eighth_edge": 2.254321e-09}
    lines = good.splitlines(True)
    failed = " .meas tran second_edge trig v(en) val=0.9 rise=1 targ v(out) val=0.9 rise=1 failed!\n"
    with pytest.raises(AssertionError, match="failed!"):
        hand_edges(0, run + lines[0] + failed + lines[2])
    with pytest.raises(AssertionError, match="no measure second_edge in"):
        hand_edges(0, run + lines[0] + lines[2])
    with pytest.raises(AssertionError, match="no measure eighth_edge in"):
        hand_edges(0, run + lines[0] + lines[1])
    with pytest.raises(AssertionError, match="no measure first_edge"):
        hand_edges(0, run + good.replace("3.512345e-10", "3.5l2345e-10"))
    with pytest.raises(AssertionError):
        hand_edges(1, run + good)
    with pytest.raises(AssertionError, match="TEMP"):
        hand_edges(0, good)
