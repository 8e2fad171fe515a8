import dataclasses
import math
import re
import types

import pytest
from conftest import Reader, batch

from urchin_ring.cells import cell_table, leakage
from urchin_ring.simulation import corners, decks, kit
from urchin_ring.cells.leakage import LeakageError

INV_2 = "sky130_fd_sc_hd__inv_2"
NAND2_1 = "sky130_fd_sc_hd__nand2_1"
MUX2_1 = "sky130_fd_sc_hd__mux2_1"
VDD = 1.8
TOLERANCE = 0.01

# truth tables in states() order
TRUTH = {
    "(!A)": (1, 0),
    "(A)": (0, 1),
    "(!A) | (!B)": (1, 1, 1, 0),
    "(A0&!S) | (A1&S)": (0, 0, 0, 1, 1, 0, 1, 1),
}


@pytest.fixture(scope="module")
def table():
    return cell_table.load()


def pins(*inputs, **outputs):
    return types.SimpleNamespace(name="nokit", inputs=inputs, outputs=outputs)


# states and when strings

def test_one_input_states():
    assert leakage.states(pins("A", Y="(!A)")) == [(("A", 0),), (("A", 1),)]
    assert [leakage.when(state) for state in leakage.states(pins("A"))] == ["!A", "A"]


def test_first_input_is_the_most_significant_bit():
    assert leakage.states(pins("A", "B")) == [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)),
                                              (("A", 1), ("B", 0)), (("A", 1), ("B", 1))]
    assert [leakage.when(state) for state in leakage.states(pins("B", "A"))] == ["!B&!A", "!B&A", "B&!A", "B&A"]


def test_three_input_states(table):
    every = leakage.states(table[MUX2_1])
    assert len(every) == 8
    assert [leakage.when(state) for state in every] == [
        "!A0&!A1&!S", "!A0&!A1&S", "!A0&A1&!S", "!A0&A1&S", "A0&!A1&!S", "A0&!A1&S", "A0&A1&!S", "A0&A1&S"]


# functions

def test_every_function_of_the_cell_table(table):
    functions = {function for cell in table.values() for function in cell.outputs.values()}
    assert functions <= set(TRUTH), f"no truth table for {sorted(functions - set(TRUTH))}"
    for cell in table.values():
        for pin, function in cell.outputs.items():
            found = tuple(leakage.evaluate(function, state) for state in leakage.states(cell))
            assert found == TRUTH[function], (cell.name, pin)


def test_precedence_and_nesting():
    assert leakage.evaluate("A|B&C", {"A": 1, "B": 0, "C": 0}) == 1
    assert leakage.evaluate("(A|B)&C", {"A": 1, "B": 0, "C": 0}) == 0
    assert leakage.evaluate("!!A", {"A": 1}) == 1
    assert leakage.evaluate("!(A&B)", (("A", 1), ("B", 1))) == 0


@pytest.mark.parametrize("function", ["(!A) | (!C)", "(A) + (B)", "A B", "A*B", "A ^ B", "A'", "(!A", "!A)", "(!A) |",
                                      "& A", "", "()", "A1", "(!A) | (!B) 1"])
def test_garbled_function_or_unknown_pin_fails(function):
    with pytest.raises(LeakageError):
        leakage.evaluate(function, {"A": 0, "B": 1})


def test_level_that_is_not_0_or_1_fails():
    with pytest.raises(LeakageError):
        leakage.evaluate("(A)", {"A": 2})
    with pytest.raises(LeakageError):
        leakage.evaluate("(A)", {"A": True})


# reduction

OPTIONS = {"vdd": VDD, "states": 4, "outputs": (("Y", (1, 1, 1, 0)),)}
POWER = [5.9e-14, 2.2e-13, 2.1e-13, 5.4e-12]


def reduce(options=OPTIONS, **changed):
    vectors = {"power": list(POWER), "out_y": [VDD, VDD, VDD, 0.0]}
    vectors.update(changed)
    vectors = {name: values for name, values in vectors.items() if values is not None}
    return leakage.reduce_leakage(Reader(vectors), options)


def test_power_of_every_state():
    assert reduce() == {"power_w": POWER}


@pytest.mark.parametrize("index", range(4))
def test_output_within_one_percent_of_its_rail(index):
    rail = VDD if OPTIONS["outputs"][0][1][index] else 0.0
    inward = -1 if rail else 1
    for share in (0.0099, -0.0099):
        volts = [VDD, VDD, VDD, 0.0]
        volts[index] = rail + inward * share * VDD
        assert reduce(out_y=volts)["power_w"] == POWER
    for share in (0.0101, -0.0101):
        volts = [VDD, VDD, VDD, 0.0]
        volts[index] = rail + inward * share * VDD
        with pytest.raises(LeakageError, match=f"state {index}: output Y"):
            reduce(out_y=volts)


@pytest.mark.parametrize("name", ["power", "out_y"])
def test_missing_vector_fails(name):
    with pytest.raises(LeakageError, match=f"no vector {name}"):
        reduce(**{name: None})


@pytest.mark.parametrize("name", ["power", "out_y"])
def test_nan_fails(name):
    values = {"power": list(POWER), "out_y": [VDD, VDD, VDD, 0.0]}[name]
    values[2] = math.nan
    with pytest.raises(LeakageError, match=f"state 2: {name} is nan"):
        reduce(**{name: values})


@pytest.mark.parametrize("value", [0.0, -1e-15, -5.4e-12])
def test_power_that_is_not_above_zero_fails(value):
    with pytest.raises(LeakageError, match="state 1: supply power"):
        reduce(power=[POWER[0], value, *POWER[2:]])
    assert reduce(power=[POWER[0], 1e-30, *POWER[2:]])


def test_wrong_length_fails():
    with pytest.raises(LeakageError, match="holds 3 values"):
        reduce(power=POWER[:3])
    with pytest.raises(LeakageError, match="holds 5 values"):
        reduce(out_y=[VDD, VDD, VDD, 0.0, 0.0])
    with pytest.raises(LeakageError, match="3 expected levels for 4 states"):
        reduce(dict(OPTIONS, outputs=(("Y", (1, 1, 1)),)))


# the deck

def test_nand2_1_job(table):
    job = leakage.leakage_job(table[NAND2_1], corners.KIT_REFERENCE)
    deck = job.deck

    assert job.name == f"{NAND2_1}/tt_025C_1v80/leakage"
    assert job.reduction == "urchin_ring.cells.leakage:reduce_leakage"
    assert (job.temp, job.vdd) == (25.0, 1.8)
    assert dict(job.options) == {"vdd": 1.8, "states": 4, "outputs": (("Y", (1, 1, 1, 0)),)}

    assert re.search(r"(?m)^\.options gmin=1e-18$", deck)
    assert re.search(r"(?m)^vpwr vpwr 0 1\.8$", deck)
    assert re.findall(r"(?m)^v(\w+) (\w+) 0 0$", deck) == [("a", "a"), ("b", "b")]
    assert re.search(rf"(?m)^xdut a b 0 0 vpwr vpwr y {NAND2_1}$", deck)
    assert len(re.findall(r"(?m)^op$", deck)) == 4
    assert re.findall(r"(?m)^alter v(\w+) dc = (\S+)$", deck) == [
        ("a", "0"), ("b", "0"), ("a", "0"), ("b", "1.8"), ("a", "1.8"), ("b", "0"), ("a", "1.8"), ("b", "1.8")]
    assert re.findall(r"(?m)^let \{\$table\}\.power\[(\d)\] = -i\(vpwr\) \* 1\.8$", deck) == ["0", "1", "2", "3"]
    assert re.findall(r"(?m)^let \{\$table\}\.out_y\[(\d)\] = v\(y\)$", deck) == ["0", "1", "2", "3"]


def test_mux2_1_deck_runs_eight_states(table):
    deck = leakage.leakage_job(table[MUX2_1], corners.KIT_REFERENCE).deck
    assert len(re.findall(r"(?m)^op$", deck)) == 8
    assert re.findall(r"(?m)^let \{\$table\}\.out_x\[(\d)\]", deck) == [str(index) for index in range(8)]


def test_pin_that_is_not_a_port_fails(table):
    cell = types.SimpleNamespace(name=NAND2_1, inputs=table[NAND2_1].inputs, outputs={"Z": "(!A) | (!B)"})
    with pytest.raises(LeakageError, match=r"pins \['Z'\]"):
        leakage.leakage_job(cell, corners.KIT_REFERENCE)


def deck_values():
    return dict(cell="nokit", corner="tt_025C_1v80", models=[], subckt=".subckt nokit A Y\n.ends", temp="25", vdd="1.8",
                inputs=["a"], outputs=["y"], nodes=["a", "y"], states=[{"when": "!A", "levels": [("a", "0")]}])


@pytest.mark.parametrize("name", list(deck_values()))
def test_missing_deck_value_fails(name):
    assert "gmin=1e-18" in decks.render("cell_leakage.sp.j2", **deck_values())
    values = deck_values()
    del values[name]
    with pytest.raises(decks.DeckError, match="cell_leakage.sp.j2"):
        decks.render("cell_leakage.sp.j2", **values)


# against a hand-written deck

HAND_DECK = """\
* {cell} leakage at tt_025C_1v80 with A and B high: second simulation
.lib "{library}" tt
.include "{cells}"
.temp 25
.options num_threads=1
.options gmin=1e-18

vpwr vpwr 0 1.8
va a 0 1.8
vb b 0 1.8
xdut a b 0 0 vpwr vpwr y {cell}

.control
op
let power = -i(vpwr) * 1.8
let output = v(y)
print power
print output
.endc
.end
"""


def hand_deck():
    root = kit.kit_path()
    return HAND_DECK.format(cell=NAND2_1, library=root / "libs.tech" / "combined" / "sky130.lib.spice",
                            cells=root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")


def hand_values(returncode, text):
    errors = re.findall(r"(?im)^.*\berror\b.*$", text)
    assert returncode == 0 and not errors, "\n".join(errors) or text[-2000:]
    assert re.findall(r"Doing analysis at TEMP = (\S+)", text) == ["25.000000"], text[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(power|output) = ([-+0-9.eE]+)\s*$", text)}
    assert set(found) == {"power", "output"}, f"no power or output in:\n{text[-2000:]}"
    return found


def agrees(value, reference):
    return abs(value - reference) <= TOLERANCE * abs(reference)


def power_and_outputs(reader, options):
    value = leakage.reduce_leakage(reader, options)
    value["out_y"] = [float(volts) for volts in reader.get("out_y")]
    return value


power_and_outputs.version = 1


@pytest.fixture(scope="module")
def engine_run(simulator, table):
    job = leakage.leakage_job(table[NAND2_1], corners.KIT_REFERENCE)
    result = simulator.run([dataclasses.replace(job, reduction=f"{__name__}:power_and_outputs")])[0]
    assert result.ok, result.error
    return result.value


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return hand_values(*batch(tmp_path_factory.mktemp("second_leakage"), "nand2_1_leakage.sp", hand_deck()))


@pytest.mark.slow
def test_both_inputs_high_agrees_with_the_hand_deck(engine_run, hand):
    print(f"nand2_1 leakage, nW: {[power * 1e9 for power in engine_run['power_w']]}, hand deck {hand['power'] * 1e9} nW")
    assert agrees(engine_run["power_w"][3], hand["power"]), (engine_run["power_w"], hand)
    assert abs(hand["output"]) < 1e-3


@pytest.mark.slow
def test_every_output_sits_at_its_rail(engine_run):
    assert len(engine_run["power_w"]) == 4 and all(power > 0 for power in engine_run["power_w"])
    for volts, level in zip(engine_run["out_y"], TRUTH["(!A) | (!B)"]):
        assert abs(volts - level * VDD) < 1e-3, engine_run["out_y"]


def test_tolerance_edges():
    assert agrees(5.0495e-12, 5e-12) and agrees(4.9505e-12, 5e-12)
    assert not agrees(5.0505e-12, 5e-12) and not agrees(4.9495e-12, 5e-12)
    assert not agrees(2.2e-13, 5.9e-14) and not agrees(5.9e-14, 2.2e-13)


def test_failed_or_garbled_hand_run_fails():
    run = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    good = run + "power = 5.449241e-12\noutput = 8.482832e-09\n"
    assert hand_values(0, good) == {"power": 5.449241e-12, "output": 8.482832e-09}
    for text in (run + "power = 5.449241e-12\n", run + "power = nan\noutput = 8.4e-09\n", good.replace("25.0", "27.0"),
                 good + "Error: no such vector vpwr#branch\n"):
        with pytest.raises(AssertionError):
            hand_values(0, text)
    with pytest.raises(AssertionError):
        hand_values(1, good)
