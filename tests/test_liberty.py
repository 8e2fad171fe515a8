import dataclasses
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from urchin_ring.cells import cell_table, characterise, groups
from urchin_ring.liberty import reader
from urchin_ring.liberty.reader import Header, KitCell, LibertyError
from urchin_ring.simulation import corners

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
TYPICAL = CASES / "case_tt.lib"
WIDE = CASES / "case_wide.lib"
LIBRARY = 'library ("case_tt_027C_1v75")'
KIT_CELLS = [f"sky130_fd_sc_hd__{name}" for name in ("nand2_1", "inv_2", "inv_8", "buf_4", "clkbuf_8", "mux2_1")]


def position_of(text, snippet, occurrence=0):
    position = -1
    for _ in range(occurrence + 1):
        position = text.index(snippet, position + 1)
    return position


def line_of(text, snippet, occurrence=0):
    return text.count("\n", 0, position_of(text, snippet, occurrence)) + 1


def test_case_library_reads_header_and_cells():
    header, cells = reader.read(TYPICAL, ["case_inv", "case_nand"])
    text = TYPICAL.read_text()

    assert header == Header(
        path=TYPICAL, library="case_tt_027C_1v75", time_unit="1ns", voltage_unit="1V", current_unit="1mA",
        leakage_power_unit="1nW", capacitive_load_unit=(1.0, "pf"), time_s=1e-9, capacitance_f=1e-12,
        voltage_v=1.0, current_a=1e-3, leakage_power_w=1e-9,
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0, default_max_transition=1.2, nom_voltage=1.75, nom_temperature=27.0,
        nom_process=1.0, operating_conditions="case_typical", voltage=1.75, temperature=27.0, process=1.0,
        tree_type="balanced_tree", voltage_map={"VPWR": 1.75, "VGND": 0.0}, driver_waveform="ramp")

    assert cells == {
        "case_inv": KitCell("case_inv", 2.5, "case_inv", {"A": "input", "Y": "output"},
                            {"VGND": "primary_ground", "VPWR": "primary_power"},
                            (0.02, 0.1, 0.4), (0.001, 0.01, 0.05), line_of(text, 'cell ("case_inv")')),
        "case_nand": KitCell("case_nand", 3.125, None, {"B": "input", "A": "input", "Y": "output"},
                             {"VPWR": "primary_power", "VGND": "primary_ground"},
                             (0.03, 0.2, 0.6), (0.002, 0.02, 0.08), line_of(text, 'cell ("case_nand")'))}
    assert list(cells["case_nand"].pins) == ["B", "A", "Y"]
    assert list(cells["case_nand"].pg_pins) == ["VPWR", "VGND"]


def test_thresholds_and_derate_set_the_ramp():
    typical, _ = reader.read(TYPICAL, [])
    wide, cells = reader.read(WIDE, [])
    assert cells == {}

    assert typical.ramp_s(1.0, "rise") == pytest.approx(1e-9 / 0.6)
    assert wide.ramp_s(1.0, "rise") == pytest.approx(0.625e-9)
    assert wide.ramp_s(1.0, "fall") == pytest.approx(1.25e-9)
    assert wide.slew_levels("rise") == pytest.approx((0.1, 0.9))
    assert wide.slew_levels("fall") == pytest.approx((0.3, 0.7))
    assert wide.delay_levels("rise", "fall") == pytest.approx((0.4, 0.55))
    assert wide.delay_levels("fall", "rise") == pytest.approx((0.6, 0.45))
    assert wide.table_slew(0.4e-9) == pytest.approx(0.8)
    assert wide.time(2e-9) == pytest.approx(2.0)
    assert wide.capacitance(5e-15) == pytest.approx(0.5)

    # unquoted values and other units
    assert wide.capacitive_load_unit == (10.0, "ff")
    assert (wide.voltage_v, wide.current_a, wide.leakage_power_w) == pytest.approx((1e-3, 1e-6, 1e-12))
    assert wide.voltage_map == {"VPWR": pytest.approx(1.6)}
    assert (wide.operating_conditions, wide.voltage, wide.temperature, wide.tree_type) == ("case_slow", 1600, -40, "worst_case_tree")
    with pytest.raises(ValueError):
        wide.slew_levels("up")


# a library in mV, 10 fF and pW

def test_conversions_into_the_units_of_the_wide_header():
    wide, _ = reader.read(WIDE, [])

    # energy in 10 fF times (1 mV)^2, which is 1e-20 J
    assert wide.energy(3.2e-15) == pytest.approx(320000, rel=1e-9, abs=0)
    assert wide.leakage(2.5e-9) == pytest.approx(2500, rel=1e-9, abs=0)
    assert wide.capacitance(4.1e-15) == pytest.approx(0.41, rel=1e-9, abs=0)
    assert wide.time(35e-12) == pytest.approx(0.035, rel=1e-9, abs=0)
    assert wide.table_slew(35e-12) == pytest.approx(0.07, rel=1e-9, abs=0)


def values(group, name):
    return group.get_group(name).get_array("values")


def test_written_energy_and_leakage_in_the_units_of_the_wide_header():
    wide, _ = reader.read(WIDE, [])
    inv_2 = "sky130_fd_sc_hd__inv_2"
    _, kit_cells = reader.read(reader.kit_liberty("tt_025C_1v80"), [inv_2])

    # the kit's inv_2 has four pg_pins, and the arc deck needs equal slew levels on both edges
    header = dataclasses.replace(wide, voltage_map={"VPWR": 1.6, "VGND": 0.0, "VPB": 1.6, "VNB": 0.0},
                                 slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    cell = cell_table.load()[inv_2]
    run = characterise.start(cell, kit_cells[inv_2])
    run.index_1, run.index_2 = [0.1, 0.8], [0.1, 0.3]
    for x in run.index_1:
        for y in run.index_2:
            run.values[cell.arcs[0].name, 0, x, y] = {"cell_rise": 50e-12, "cell_fall": 40e-12, "rise_transition": 30e-12,
                                                      "fall_transition": 20e-12, "rise_charge": 40e-15,
                                                      "fall_charge": 30e-15, "hold": 1}
    run.capacitance = {"A": {"rise": 4.5e-15, "fall": 4.1e-15}}
    run.leakage = [3e-12, 7e-12]
    run.done = True
    library = parse_liberty(groups.render(header, [run], "plain", corners.parse("ss_n40C_1v60"), "urchin cells"))
    written = library.get_groups("cell")[0]

    # 3 pW and 7 pW
    leaks = {group["when"].value: group["value"] for group in written.get_groups("leakage_power")}
    assert leaks == {"!A": pytest.approx(3, rel=1e-6, abs=0), "A": pytest.approx(7, rel=1e-6, abs=0)}
    assert written["cell_leakage_power"] == pytest.approx(5, rel=1e-6, abs=0)

    # 40 fC times 1.6 V less 1 fF or 3 fF times 1.6 V squared rising, 30 fC times 1.6 V falling, each in 1e-20 J.
    # Leakage over a window is below 1e-6 of each.
    output = [pin for pin in written.get_groups("pin") if pin.args[0].value == "Y"][0]
    power = output.get_groups("internal_power")[0]
    assert values(power, "rise_power") == pytest.approx(numpy.array([[6144000, 5632000]] * 2), rel=1e-5, abs=0)
    assert values(power, "fall_power") == pytest.approx(numpy.full((2, 2), 4800000), rel=1e-5, abs=0)

    # 4.5 fF and 4.1 fF in 10 fF, 50 ps in ns, 30 ps through the derate of 0.5
    pin = [pin for pin in written.get_groups("pin") if pin.args[0].value == "A"][0]
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((0.45, 0.41), rel=1e-6, abs=0)
    timing = output.get_groups("timing")[0]
    assert values(timing, "cell_rise") == pytest.approx(numpy.full((2, 2), 0.05), rel=1e-6, abs=0)
    assert values(timing, "rise_transition") == pytest.approx(numpy.full((2, 2), 0.06), rel=1e-6, abs=0)


# old text, new text, occurrence of the old text, cells read, expected message, text on the reported line
BROKEN = {
    "missing key": ("    slew_derate_from_library : 1.0;\n", "", 0, None, "slew_derate_from_library missing", LIBRARY),
    "garbled number": ("slew_derate_from_library : 1.0", 'slew_derate_from_library : "abc"', 0, None, "slew_derate_from_library", None),
    "garbled time unit": ('time_unit : "1ns"', 'time_unit : "1furlong"', 0, None, "time_unit", None),
    "garbled load unit": ('capacitive_load_unit(1.0, "pf")', 'capacitive_load_unit(1.0, "pico")', 0, None, "capacitive_load_unit", None),
    "zero derate": ("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.0", 0, None, "must be above 0", None),
    "zero max transition": ("default_max_transition : 1.2", "default_max_transition : 0", 0, None, "default_max_transition", None),
    "threshold above 100": ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 100.5", 0, None, "outside 0 to 100", None),
    "threshold below 0": ("output_threshold_pct_fall : 50.0", "output_threshold_pct_fall : -0.5", 0, None, "outside 0 to 100", None),
    "slew levels equal": ("slew_lower_threshold_pct_fall : 20.0", "slew_lower_threshold_pct_fall : 80.0", 0, None,
                          "slew_upper_threshold_pct_fall must lie above", "slew_upper_threshold_pct_fall"),
    "driver model": ('driver_model : "ramp"', 'driver_model : "ccs"', 0, None, "driver_model 'ccs' is not ramp", None),
    "default conditions": ('"case_typical";', '"case_fast";', 0, None, "default_operating_conditions", None),
    "header syntax": ('voltage_map("VGND", 0.0)', 'voltage_map("VGND" 0.0)', 0, None, "library header does not parse", None),
    "absent cell": ("", "", 0, ["case_inv", "case_xor"], "cell case_xor: absent", LIBRARY),
    "no timing table": ("", "", 0, ["case_tap"], "cell case_tap: no timing table", 'cell ("case_tap")'),
    "cell syntax": ('pin ("A") {', 'pin ("A" "B") {', 0, None, "cell case_inv: does not parse", None),
    "zero area": ("area : 2.5", "area : 0", 0, None, "area 0 must be above 0", None),
    "first index_1 differs": ('index_1("0.03, 0.2, 0.6")', 'index_1("0.03, 0.2, 0.7")', 0, None,
                              "cell case_nand: pin Y: rise_transition from A: index_1 differs", 'index_1("0.03, 0.2, 0.6")'),
    "last index_1 differs": ('index_1("0.03, 0.2, 0.6")', 'index_1("0.03, 0.2, 0.7")', 3, None,
                             "fall_transition from B: index_1 differs", None),
    "index_2 differs": ('index_2("0.002, 0.02, 0.08")', 'index_2("0.002, 0.03, 0.08")', 2, None, "cell_fall from B: index_2 differs", None),
    "zero index": ('index_1("0.02, 0.1, 0.4")', 'index_1("0, 0.1, 0.4")', 0, None, "above zero", None),
    "flat index": ('index_2("0.001, 0.01, 0.05")', 'index_2("0.001, 0.01, 0.01")', 1, None, "increase strictly", None),
    "garbled index": ('index_2("0.001, 0.01, 0.05")', 'index_2("0.001, 0.01, abc")', 2, None, "not a list of numbers", None),
    "swapped template": ('cell_rise ("delay_3x3")', 'cell_rise ("load_first_3x3")', 0, None, "template 'load_first_3x3'", None),
}


@pytest.mark.parametrize("old, new, occurrence, cells, message, anchor", BROKEN.values(), ids=BROKEN.keys())
def test_broken_library_fails_at_its_line(tmp_path, old, new, occurrence, cells, message, anchor):
    text = TYPICAL.read_text()
    at = position_of(text, old, occurrence)
    text = text[:at] + new + text[at + len(old):]
    path = tmp_path / "broken.lib"
    path.write_text(text)

    with pytest.raises(LibertyError) as failure:
        reader.read(path, cells or ["case_inv", "case_nand"])
    assert str(failure.value).startswith(f"{path}:{line_of(text, anchor or new)}: ")
    assert message in str(failure.value)


def test_unknown_kit_corner_and_file_fail():
    with pytest.raises(LibertyError, match="nokit"):
        reader.kit_liberty(kit="nokit")
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__xx_999C_9v99.lib: no Liberty file"):
        reader.kit_liberty("xx_999C_9v99")
    with pytest.raises(LibertyError, match="nosuch.lib: cannot be read"):
        reader.read(CASES / "nosuch.lib", [])


def test_kit_typical_corner():
    header, cells = reader.read(reader.kit_liberty("tt_025C_1v80"), KIT_CELLS)
    inverter = cells["sky130_fd_sc_hd__inv_2"]

    assert (header.time_s, header.capacitance_f, header.slew_derate_from_library) == (1e-9, 1e-12, 1.0)
    assert header.slew_levels("rise") == header.slew_levels("fall") == (0.2, 0.8)
    assert inverter.area == 3.7536
    assert inverter.pins == {"A": "input", "Y": "output"}
    assert all((len(cell.index_1), len(cell.index_2)) == (7, 7) for cell in cells.values())
