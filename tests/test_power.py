import pytest

from urchin_ring.cells import arcs, cell_table, characterise, leakage, power
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners, kit
from urchin_ring.cells.power import PowerError

INV_2 = "sky130_fd_sc_hd__inv_2"
MADE_UP = "nokit__inv"
VDD = 1.8
LEAK_OHMS = 1e5
LEAK_HIGH_A = 5e-6
PULSE_S = 20e-12
FIRST_PEAK_A = 100e-6
SECOND_PEAK_A = 400e-6

# an inverter made of a controlled source, whose supply draws a resistor's current, 5 uA more with A high, and one
# triangle a window
SUBCKT = """\
.subckt nokit__inv A VGND VNB VPB VPWR Y
by y vgnd v = 1.8 - v(a)
rleak vpwr vgnd {ohms}
bleak vpwr vgnd i = {high_amps} * v(a) / 1.8
ipulse vpwr vgnd pwl(0 0 {first} 0 {first_peak} {first_amps} {first_end} 0 {second} 0 {second_peak} {second_amps} {second_end} 0)
.ends
"""


# the definition

def test_energy_of_a_made_up_triangle_by_hand():
    # 2 mA peak over 10 ps is 10 fC, on top of 1 uA for 1 ns, with 5 fF charged from vpwr
    charge = 2e-3 * 10e-12 / 2 + 1e-6 * 1e-9
    leakage_w = 1e-6 * VDD
    rising = power.internal_energy(charge, VDD, leakage_w, 1e-9, 5e-15, True)
    falling = power.internal_energy(charge, VDD, leakage_w, 1e-9, 5e-15, False)
    assert rising == pytest.approx(18e-15 - 16.2e-15, rel=1e-9, abs=0)
    assert falling == pytest.approx(18e-15, rel=1e-9, abs=0)
    assert not rising == pytest.approx(falling, rel=0.1, abs=0)


def test_input_edge_and_final_state_of_each_sense():
    nand = cell_table.load()["sky130_fd_sc_hd__nand2_1"]
    mux = cell_table.load()["sky130_fd_sc_hd__mux2_1"]
    a = nand.arcs[0]
    assert (power.input_edge(a, "rise"), power.input_edge(a, "fall")) == ("fall", "rise")
    assert power.final_state(nand, a, a.side_states[0], "fall") == (("A", 0), ("B", 1))

    negative = mux.arcs[3]
    assert power.input_edge(negative, "rise") == "fall"
    assert power.final_state(mux, negative, negative.side_states[0], "fall") == (("A0", 1), ("A1", 0), ("S", 0))
    positive = mux.arcs[2]
    assert power.input_edge(positive, "rise") == "rise"
    assert power.final_state(mux, positive, positive.side_states[0], "rise") == (("A0", 0), ("A1", 1), ("S", 1))
    with pytest.raises(PowerError):
        power.input_edge(positive, "up")


def test_largest_energy_over_side_states_in_either_order():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), ["sky130_fd_sc_hd__mux2_1"])
    mux = cell_table.load()["sky130_fd_sc_hd__mux2_1"]
    for charges in ((10e-15, 20e-15), (20e-15, 10e-15)):
        run = characterise.start(mux, kit_cells[mux.name])
        run.index_1, run.index_2 = run.index_1[:2], run.index_2[:2]

        # A0 and A1 take the charge of their state, the select groups that of their sense
        for arc in mux.arcs:
            for number in range(len(arc.side_states)):
                which = (arc.timing_sense == "negative_unate") if arc.related_pin == "S" else number
                for x in run.index_1:
                    for y in run.index_2:
                        run.values[arc.name, number, x, y] = {"rise_charge": 50e-15, "fall_charge": charges[which], "hold": 1}
        run.leakage = [0.0] * 8
        found = power.tables(run, header, VDD, "X")
        assert list(found) == ["A0", "A1", "S"]
        for pin in found:
            assert found[pin]["fall_power"][1][0] == pytest.approx(20e-15 * VDD, rel=1e-9, abs=0)
            assert found[pin]["fall_power"][0][1] == pytest.approx(20e-15 * VDD, rel=1e-9, abs=0)


def test_missing_charge_or_leakage_fails():
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    run = characterise.start(cell_table.load()[INV_2], kit_cells[INV_2])
    run.leakage = [1e-12, 2e-12]
    with pytest.raises(PowerError, match="no charge"):
        power.tables(run, header, VDD, "Y")
    run.leakage = [1e-12]
    with pytest.raises(PowerError, match="leakage values"):
        power.tables(run, header, VDD, "Y")


# the whole chain on a made-up waveform

@pytest.mark.parametrize("hold", [1, 2])
def test_internal_power_of_a_made_up_waveform_through_the_decks(simulator, monkeypatch, hold):
    header, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2])
    cell = cell_table.Cell(MADE_UP, ("A",), {"Y": "(!A)"}, (cell_table.Arc("A", "Y", "negative_unate", "combinational"),))
    run = characterise.start(cell, kit_cells[INV_2], kit.cell_subckt(INV_2))
    point = arcs.Point(run.index_1[2], run.index_2[3])
    run.index_1, run.index_2 = [point.slew], [point.load]
    times = arcs.timing(header, point, run.largest_load, hold)

    # each triangle ends a fiftieth of the hold before its window's end, the second before the end of the transient
    first_end = times["fall_at"] - times["width"] / 50
    second_end = times["stop"] - times["width"] / 50
    first, second = first_end - PULSE_S, second_end - PULSE_S
    number = lambda value: f"{value:.9g}"
    subckt = SUBCKT.format(ohms=number(LEAK_OHMS), high_amps=number(LEAK_HIGH_A), first=number(first),
                           first_peak=number(first + PULSE_S / 2), first_end=number(first_end),
                           first_amps=number(FIRST_PEAK_A), second=number(second),
                           second_peak=number(second + PULSE_S / 2), second_end=number(second_end),
                           second_amps=number(SECOND_PEAK_A))
    monkeypatch.setattr(kit, "cell_subckt", lambda name: subckt)

    arc = cell.arcs[0]
    jobs = [arcs.arc_job("made_up/arc", cell, arc, (), header, [point], run.largest_load, corners.KIT_REFERENCE,
                         holds=[hold]),
            leakage.leakage_job(cell, corners.KIT_REFERENCE)]
    tables, leaks = simulator.run(jobs)
    assert tables.ok and leaks.ok, (tables.error, leaks.error)
    run.values[arc.name, 0, point.slew, point.load] = {name: values[0] for name, values in tables.value.items()} | {"hold": hold}
    run.leakage = leaks.value["power_w"]
    low_w = VDD ** 2 / LEAK_OHMS
    assert run.leakage == pytest.approx([low_w, low_w + VDD * LEAK_HIGH_A], rel=1e-6, abs=0)

    # by hand: the triangle's charge times vdd and the load's C V^2 rising. The leakage after the edge cancels the
    # supply current except during the ramp, where the extra 5 uA of A high flows for half the ramp time.
    found = power.tables(run, header, VDD, "Y")["A"]
    load_f = point.load * 1e-12
    ramp_charge = LEAK_HIGH_A * times["ramp"] / 2
    falling = (FIRST_PEAK_A * PULSE_S / 2 - ramp_charge) * VDD
    rising = (SECOND_PEAK_A * PULSE_S / 2 + ramp_charge) * VDD - load_f * VDD ** 2
    assert found["fall_power"][0][0] == pytest.approx(falling, rel=1e-3, abs=0)
    assert found["rise_power"][0][0] == pytest.approx(rising, rel=1e-3, abs=0)

    # a missing C V^2 term, a factor of 2 or the leakage of the state before the edge would be far outside
    assert not found["rise_power"][0][0] == pytest.approx(rising + load_f * VDD ** 2, rel=0.1, abs=0)
    assert not found["fall_power"][0][0] == pytest.approx(2 * falling, rel=0.1, abs=0)
    before = falling + LEAK_HIGH_A * VDD * times["windows"]["rise"]
    assert not found["fall_power"][0][0] == pytest.approx(before, rel=0.1, abs=0)
