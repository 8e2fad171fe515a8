import re

import pytest
from conftest import batch

from urchin_ring.cells import arcs, cell_table, characterise, extract, leakage, power, report
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners, kit

CELL = report.SECOND_CELL
SLEW_NS = report.SECOND_SLEW_NS
LOAD_PF = report.SECOND_LOAD_PF
TOLERANCE = 0.01
MEASURES = ("fall_delay", "rise_transition")

RISE_AT_S = 100e-12
FALL_AT_S = 1.1e-9
STOP_S = 2.2e-9
STEP_S = 0.05e-12

DECK = """\
* {cell} A to {output} at tt_025C_1v80, slew {slew} ns, load {load} pF: second simulation of one kit grid point, {netlist} netlist
.lib "{library}" tt
.include "{cells}"
.temp 25
.options num_threads=1

vpwr vpwr 0 1.8
va a 0 pwl(0 0 {rise_at} 0 {rise_end} 1.8 {fall_at} 1.8 {fall_end} 0)
xdut a 0 0 vpwr vpwr {output} {cell}
cload {output} 0 {load_f}

.tran {step} {stop} 0 {step}
{measures}
.end
"""

DELAY_MEASURES = """\
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1"""


def hand_deck(cell=CELL, output="y", slew_ns=SLEW_NS, load_pf=LOAD_PF, measures=DELAY_MEASURES, cells=None):
    root = kit.kit_path()
    number = lambda value: f"{value:.8g}"

    # the kit's slews are 20%-80% times of a linear ramp, so the whole ramp is the index over 0.6
    ramp = slew_ns * 1e-9 / 0.6
    return DECK.format(cell=cell, output=output, slew=slew_ns, load=load_pf, measures=measures,
                       netlist="kit" if cells is None else "extracted",
                       library=root / "libs.tech" / "combined" / "sky130.lib.spice",
                       cells=cells or root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
                       rise_at=number(RISE_AT_S), rise_end=number(RISE_AT_S + ramp),
                       fall_at=number(FALL_AT_S), fall_end=number(FALL_AT_S + ramp),
                       load_f=number(load_pf * 1e-12), step=number(STEP_S), stop=number(STOP_S))


def hand_measures(returncode, text):
    failed = re.findall(r"(?im)^.*\bfailed!.*$", text)
    assert returncode == 0 and not failed, "\n".join(failed) or text[-2000:]
    assert re.findall(r"Doing analysis at TEMP = (\S+)", text) == ["25.000000"], text[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s", text)}
    missing = [name for name in MEASURES if name not in found]
    assert not missing, f"no measure {', '.join(missing)} in:\n{text[-2000:]}"
    return found


def agrees(value, reference, tolerance=TOLERANCE):
    return abs(value - reference) <= tolerance * abs(reference)


def engine_figures(simulator, name=CELL, subckt=None):
    cell = cell_table.load()[CELL]
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [CELL])
    job = arcs.arc_job(name, cell, cell.arcs[0], (), header, [arcs.Point(SLEW_NS, LOAD_PF)], kit_cells[CELL].index_2[-1],
                       corners.KIT_REFERENCE, subckt=subckt)
    result = simulator.run([job])[0]
    assert result.ok, result.error
    return {name: values[0] for name, values in result.value.items()}


@pytest.fixture(scope="module")
def engine_point(simulator):
    return engine_figures(simulator)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return hand_measures(*batch(tmp_path_factory.mktemp("second_cells"), "inv_2.sp", hand_deck()))


@pytest.mark.slow
def test_cell_fall_agrees_with_the_hand_deck(engine_point, hand):
    assert agrees(engine_point["cell_fall"], hand["fall_delay"]), (engine_point["cell_fall"], hand["fall_delay"])


@pytest.mark.slow
def test_rise_transition_agrees_with_the_hand_deck(engine_point, hand):
    assert agrees(engine_point["rise_transition"], hand["rise_transition"]), (engine_point["rise_transition"],
                                                                              hand["rise_transition"])


@pytest.mark.slow
def test_swapped_edge_is_outside_the_tolerance(engine_point, hand):
    assert not agrees(engine_point["cell_rise"], hand["fall_delay"])


@pytest.mark.slow
def test_doubled_value_is_outside_the_tolerance(hand):
    assert not agrees(2 * hand["fall_delay"], hand["fall_delay"])
    assert not agrees(2 * hand["rise_transition"], hand["rise_transition"])


# the same point from the extracted netlist

@pytest.fixture(scope="module")
def extracted_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    found = extract.extract([CELL], jobs=1, folder=folder)[CELL]
    assert not isinstance(found, str), found
    return folder


@pytest.fixture(scope="module")
def extracted_engine_point(simulator, extracted_folder):
    return engine_figures(simulator, f"{CELL}/extracted", extract.subckt(CELL, extracted_folder))


@pytest.fixture(scope="module")
def extracted_hand(tmp_path_factory, extracted_folder):
    deck = hand_deck(cells=extracted_folder / f"{CELL}.spice")
    return hand_measures(*batch(tmp_path_factory.mktemp("second_extracted"), "inv_2_extracted.sp", deck))


def test_extracted_hand_deck_includes_the_extraction_in_place_of_the_kit_cells(tmp_path):
    deck = hand_deck(cells=tmp_path / f"{CELL}.spice")
    assert f'.include "{tmp_path / CELL}.spice"' in deck
    assert "sky130_fd_sc_hd.spice" not in deck and "extracted netlist" in deck.splitlines()[0]


@pytest.mark.slow
def test_extracted_cell_fall_agrees_with_the_hand_deck(extracted_engine_point, extracted_hand, engine_point, hand):
    engine, by_hand = extracted_engine_point["cell_fall"], extracted_hand["fall_delay"]
    print(f"inv_2 cell_fall at {SLEW_NS} ns, {LOAD_PF} pF: extracted engine {engine * 1e12:.4f} ps, hand deck "
          f"{by_hand * 1e12:.4f} ps; plain engine {engine_point['cell_fall'] * 1e12:.4f} ps, hand deck "
          f"{hand['fall_delay'] * 1e12:.4f} ps")
    assert agrees(engine, by_hand), (engine, by_hand)


@pytest.mark.slow
def test_extracted_rise_transition_agrees_with_the_hand_deck(extracted_engine_point, extracted_hand, engine_point, hand):
    engine, by_hand = extracted_engine_point["rise_transition"], extracted_hand["rise_transition"]
    print(f"inv_2 rise_transition at {SLEW_NS} ns, {LOAD_PF} pF: extracted engine {engine * 1e12:.4f} ps, hand deck "
          f"{by_hand * 1e12:.4f} ps; plain engine {engine_point['rise_transition'] * 1e12:.4f} ps, hand deck "
          f"{hand['rise_transition'] * 1e12:.4f} ps")
    assert agrees(engine, by_hand), (engine, by_hand)


@pytest.mark.slow
def test_plain_point_is_outside_the_extracted_tolerance(engine_point, extracted_hand):
    assert not agrees(engine_point["cell_fall"], extracted_hand["fall_delay"])
    assert not agrees(engine_point["rise_transition"], extracted_hand["rise_transition"])


def test_failed_or_garbled_measure_fails_the_hand_run():
    run = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    good = run + "fall_delay          =  2.9e-11 targ=  1.7e-10 trig=  1.4e-10\nrise_transition     =  3.0e-11 targ= 1 trig= 1\n"
    assert hand_measures(0, good) == {"fall_delay": 2.9e-11, "rise_transition": 3.0e-11}
    failed = run + " .meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!\n"
    with pytest.raises(AssertionError, match="failed!"):
        hand_measures(0, good + failed)
    with pytest.raises(AssertionError, match="no measure rise_transition"):
        hand_measures(0, run + "fall_delay = 2.9e-11\nrise_transition = nan\n")
    with pytest.raises(AssertionError):
        hand_measures(1, good)


# input capacitance by a quasi-static sweep

VDD = 1.8
LEVEL_STEP_V = 0.01
LEVELS = 181
# the engine gave 4.1133 fF rising and 4.1096 fF falling, 0.011% above and 0.080% below the 4.1129 fF found here
CAPACITANCE_TOLERANCE = 0.001

QUASI_STATIC_DECK = """\
* {cell} pin A quasi-static input capacitance at tt_025C_1v80, output unloaded
.lib "{library}" tt
.include "{cells}"
.temp 25
.options num_threads=1

vpwr vpwr 0 {vdd}
vin a 0 dc 0 ac 1
xdut a 0 0 vpwr vpwr y {cell}

* i(vin) flows into the positive node of vin, so the pin draws its negative.
* 1 MHz is slow enough that the output stays on its DC transfer curve.
.control
let index = 0
while index < {levels}
  let level = index * {step}
  alter vin dc = level
  op
  let input = v(a)
  let output = v(y)
  set input = $&input
  set output = $&output
  ac lin 1 1meg 1meg
  let cap = -imag(i(vin)) / (2 * pi * 1e6)
  echo "point $input $output $&cap"
  destroy all
  let index = index + 1
end
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def quasi_static_deck():
    root = kit.kit_path()
    return QUASI_STATIC_DECK.format(cell=CELL, vdd=VDD, levels=LEVELS, step=LEVEL_STEP_V,
                                    library=root / "libs.tech" / "combined" / "sky130.lib.spice",
                                    cells=root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")


def quasi_static_points(returncode, text):
    errors = re.findall(r"(?im)^.*\berror\b.*$", text)
    assert returncode == 0 and not errors, "\n".join(errors) or text[-2000:]
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    assert temps == ["25.000000"] * (2 * LEVELS), f"{len(temps)} analyses at {sorted(set(temps))}"

    points = []
    for line in re.findall(r"(?m)^point\b.*$", text):
        match = re.fullmatch(rf"point ({NUMBER}) ({NUMBER}) ({NUMBER})\s*", line)
        assert match, f"garbled line {line!r}"
        points.append(tuple(float(value) for value in match.groups()))
    assert len(points) == LEVELS, f"{len(points)} points, not {LEVELS}"

    for index, (level, output, capacitance) in enumerate(points):
        assert abs(level - index * LEVEL_STEP_V) < 1e-5, f"point {index} at {level} V"
        assert capacitance > 0, f"{capacitance} F at {level} V"
    assert points[0][1] > 0.9 * VDD and points[-1][1] < 0.1 * VDD, "the output does not swing"
    return points


def swing_capacitance(points):
    charge = sum((high[0] - low[0]) * (low[2] + high[2]) / 2 for low, high in zip(points, points[1:]))
    return charge / (points[-1][0] - points[0][0])


def capacitance_agrees(value, reference):
    return agrees(value, reference, CAPACITANCE_TOLERANCE)


@pytest.fixture(scope="module")
def engine_capacitance(simulator):
    cell = cell_table.load()[CELL]
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [CELL])
    job = characterise.capacitance_job(cell, "A", header, corners.KIT_REFERENCE,
                                       characterise.capacitance_slew(kit_cells[CELL]))
    result = simulator.run([job])[0]
    assert result.ok, result.error
    return result.value


@pytest.fixture(scope="module")
def quasi_static(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_capacitance")
    return swing_capacitance(quasi_static_points(*batch(folder, "inv_2_capacitance.sp", quasi_static_deck())))


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_capacitance_agrees_with_the_quasi_static_deck(engine_capacitance, quasi_static, edge):
    assert capacitance_agrees(engine_capacitance[edge], quasi_static), (engine_capacitance, quasi_static)


@pytest.mark.slow
def test_doubled_or_halved_capacitance_is_outside_the_tolerance(quasi_static):
    assert not capacitance_agrees(2 * quasi_static, quasi_static)
    assert not capacitance_agrees(quasi_static / 2, quasi_static)


@pytest.mark.slow
def test_either_edge_two_tenths_of_a_percent_high_is_outside_the_tolerance(engine_capacitance, quasi_static):
    assert not capacitance_agrees(1.002 * engine_capacitance["rise"], quasi_static)
    assert not capacitance_agrees(1.002 * engine_capacitance["fall"], quasi_static)


def test_capacitance_tolerance_edges():
    assert capacitance_agrees(4.1041e-15, 4.1e-15) and capacitance_agrees(4.1e-15, 4.1041e-15)
    assert not capacitance_agrees(4.1042e-15, 4.1e-15) and not capacitance_agrees(4.0958e-15, 4.1e-15)
    assert not capacitance_agrees(4.1e-15, 4.1042e-15)


def test_swing_capacitance_integrates_the_points():
    flat = [(0.0, 1.8, 3e-15), (0.9, 0.9, 3e-15), (1.8, 0.0, 3e-15)]
    assert swing_capacitance(flat) == pytest.approx(3e-15)
    peaked = [(0.0, 1.8, 2e-15), (0.9, 0.9, 8e-15), (1.8, 0.0, 2e-15)]
    assert swing_capacitance(peaked) == pytest.approx(5e-15)


def printed_sweep(capacitance="3.8E-15"):
    lines = []
    for index in range(LEVELS):
        output = VDD if index * LEVEL_STEP_V < VDD / 2 else 0.0
        lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"] * 2
        lines.append(f"point {index * LEVEL_STEP_V:g} {output:g} {capacitance}")
    return lines


def test_missing_or_garbled_point_fails_the_quasi_static_run():
    good = printed_sweep()
    points = quasi_static_points(0, "\n".join(good))
    assert len(points) == LEVELS and swing_capacitance(points) == pytest.approx(3.8e-15)

    broken = {
        "garbled": [line.replace("point 0.5 1.8 ", "point   ") for line in good],
        "points, not": [line for line in good if not line.startswith("point 0.5 ")],
        "point 50 at 0.6 V": [line.replace("point 0.5 ", "point 0.6 ") for line in good],
        "no such variable": good + ["Error: &input: no such variable."],
        "analyses at": [line.replace("25.000000", "27.000000", 1) for line in good],
        "F at": printed_sweep("-3.8E-15"),
        "does not swing": [line.replace(" 0 3.8E-15", " 1.8 3.8E-15") for line in good],
    }
    for message, lines in broken.items():
        with pytest.raises(AssertionError, match=message):
            quasi_static_points(0, "\n".join(lines))
    with pytest.raises(AssertionError):
        quasi_static_points(1, "\n".join(good))


# internal energy of buf_4 by a batch deck

BUFFER = "sky130_fd_sc_hd__buf_4"
ENERGY_SLEW_NS = 0.01
ENERGY_LOAD_PF = 0.0005
# leakage over a window is below 1e-19 J here, far under the tolerance, so the hand deck leaves it in
ENERGY_TOLERANCE = 0.01

ENERGY_MEASURES = f"""\
.meas tran charge_rising_input integ i(vpwr) from={RISE_AT_S:.8g} to={FALL_AT_S:.8g}
.meas tran charge_falling_input integ i(vpwr) from={FALL_AT_S:.8g} to={STOP_S:.8g}"""


def energy_deck():
    return hand_deck(BUFFER, "x", ENERGY_SLEW_NS, ENERGY_LOAD_PF, ENERGY_MEASURES)


def hand_energy(returncode, text):
    """Energy of the rising and the falling output: supply charge times 1.8 V, less C V^2 where vpwr charges the load."""
    failed = re.findall(r"(?im)^.*\bfailed!.*$", text)
    assert returncode == 0 and not failed, "\n".join(failed) or text[-2000:]
    found = {name: float(value) for name, value in re.findall(rf"(?m)^(charge_\w+)\s*=\s*({NUMBER})\s", text)}
    assert set(found) == {"charge_rising_input", "charge_falling_input"}, text[-2000:]
    load_f = ENERGY_LOAD_PF * 1e-12
    return {"rise_power": -found["charge_rising_input"] * VDD - load_f * VDD ** 2,
            "fall_power": -found["charge_falling_input"] * VDD}


@pytest.fixture(scope="module")
def engine_energy(simulator):
    cell = cell_table.load()[BUFFER]
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [BUFFER])
    run = characterise.start(cell, kit_cells[BUFFER])
    point = arcs.Point(ENERGY_SLEW_NS, ENERGY_LOAD_PF)
    run.index_1, run.index_2 = [point.slew], [point.load]
    arc = cell.arcs[0]

    # the point doubles its hold until the supply charge has settled, as in a round
    job = characterise.arc_job(run, header, corners.KIT_REFERENCE, f"{BUFFER}/energy", arc, 0, [point], [1])
    characterise.run_jobs(simulator, header, corners.KIT_REFERENCE, [job])
    leaks = simulator.run([leakage.leakage_job(cell, corners.KIT_REFERENCE)])[0]
    assert not run.failures and leaks.ok, (run.failures, leaks.error)
    run.leakage = leaks.value["power_w"]
    return {name: rows[0][0] for name, rows in power.tables(run, header, VDD, "X")["A"].items()}


@pytest.fixture(scope="module")
def hand_buffer_energy(tmp_path_factory):
    return hand_energy(*batch(tmp_path_factory.mktemp("second_energy"), "buf_4_energy.sp", energy_deck()))


@pytest.mark.slow
@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
def test_buffer_energy_agrees_with_the_hand_deck(engine_energy, hand_buffer_energy, name):
    print(f"buf_4 {name}: engine {engine_energy[name] * 1e15:.5g} fJ, hand deck {hand_buffer_energy[name] * 1e15:.5g} fJ")
    assert agrees(engine_energy[name], hand_buffer_energy[name], ENERGY_TOLERANCE), (engine_energy, hand_buffer_energy)


@pytest.mark.slow
def test_buffer_energy_without_the_load_or_swapped_is_outside_the_tolerance(engine_energy, hand_buffer_energy):
    load = ENERGY_LOAD_PF * 1e-12 * VDD ** 2
    assert not agrees(engine_energy["rise_power"] + load, hand_buffer_energy["rise_power"], ENERGY_TOLERANCE)
    assert not agrees(engine_energy["rise_power"], hand_buffer_energy["fall_power"], ENERGY_TOLERANCE)
    assert not agrees(2 * engine_energy["fall_power"], hand_buffer_energy["fall_power"], ENERGY_TOLERANCE)


def test_garbled_or_failed_charge_fails_the_hand_energy():
    good = "charge_rising_input = -2.0e-14 from= 1e-10 to= 1.1e-09\ncharge_falling_input = -3.0e-15 from= 1 to= 2\n"
    assert hand_energy(0, good) == pytest.approx({"rise_power": 2.0e-14 * 1.8 - 0.5e-15 * 1.8 ** 2,
                                                  "fall_power": 3.0e-15 * 1.8}, rel=1e-9, abs=0)
    with pytest.raises(AssertionError, match="failed!"):
        hand_energy(0, good + " .meas tran charge_falling_input integ i(vpwr) from=1 to=2 failed!\n")
    with pytest.raises(AssertionError):
        hand_energy(0, good.replace("-3.0e-15", "nope"))
    with pytest.raises(AssertionError):
        hand_energy(1, good)
