import json
import re
import shutil
from pathlib import Path

import pytest

from urchin_ring import cli, paths
from urchin_ring.cells import cell_table
from urchin_ring.liberty import scan
from urchin_ring.synth import mapping
from urchin_ring.synth.mapping import MappingError
from urchin_ring.vco import macro

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "map"
CORNER = "tt_025C_1v80"
PLAIN = ROOT / "liberty" / f"urchin_ring_cells__plain__{CORNER}.lib"
EXTRACTED = ROOT / "liberty" / f"urchin_ring_cells__extracted__{CORNER}.lib"
MACRO = ROOT / "liberty" / f"urchin_vco__{CORNER}.lib"
MUX = "sky130_fd_sc_hd__mux2_1"
BUFFER = "sky130_fd_sc_hd__buf_4"

# the pins of each cell, outputs last, for a spare instance
PINS = {"sky130_fd_sc_hd__nand2_1": ("A", "B", "Y"), "sky130_fd_sc_hd__inv_2": ("A", "Y"),
        "sky130_fd_sc_hd__inv_8": ("A", "Y"), BUFFER: ("A", "X"), "sky130_fd_sc_hd__clkbuf_8": ("A", "X"),
        MUX: ("A0", "A1", "S", "X"), macro.CELL: ("VCTRL", "EN", "OUT")}

# one instance of each cell in tests/cases/map/mapped.v, and a plain connection that takes its place
REPLACED = {"sky130_fd_sc_hd__nand2_1": ("enable_nand", "assign enable_n = enable;"),
            "sky130_fd_sc_hd__inv_2": ("enable_inverter", "assign vco_enable = enable_n;"),
            "sky130_fd_sc_hd__inv_8": ("u_vco_selected_driver", "assign vco_selected = select_reference;"),
            BUFFER: ("u_enabled_buffer", "assign vco_enabled = vco_enable;"),
            "sky130_fd_sc_hd__clkbuf_8": ("u_clock_buffer", "assign clock_out = clock_selected;"),
            MUX: ("clock_mux", "assign clock_selected = vco_clock;"),
            macro.CELL: ("u_vco", "assign vco_clock = vctrl;")}


def without(cell, folder, source=PLAIN):
    """A copy of a cell Liberty under its own name with one cell group cut out."""
    text = source.read_text()
    start, closed, _ = scan.layout(text, source).cells[cell]
    target = folder / source.name
    target.write_text(text[:start] + text[closed:])
    return target


def netlist(folder, text, name="netlist.v"):
    target = folder / name
    target.write_text(text)
    return target


def spare(cell):
    """Netlist text with one more instance of a cell, driving a wire of its own."""
    *inputs, output = PINS[cell]
    pins = ", ".join([f".{pin}(enable)" for pin in inputs] + [f".{output}(spare)"])
    text = (CASES / "mapped.v").read_text()
    return text.replace("endmodule", f"  wire spare;\n  {cell} spare_cell ({pins});\nendmodule")


def replaced(cell):
    """Netlist text with one instance of a cell taken out and its output driven straight."""
    instance, connection = REPLACED[cell]
    text = (CASES / "mapped.v").read_text()
    cut = re.sub(rf"^  {re.escape(cell)} {instance} \(.*?\);\n", f"  {connection}\n", text, count=1, flags=re.M | re.S)
    assert cut != text
    return cut


# the design and the cell table

def test_design_counts_every_cell_of_the_cell_table():
    assert mapping.design_cells() == sorted(cell_table.load())


def test_design_without_a_cell_of_the_table_fails(monkeypatch):
    monkeypatch.setattr(mapping, "COUNTS", {name: count for name, count in mapping.COUNTS.items() if name != MUX})
    with pytest.raises(MappingError, match="cell table"):
        mapping.design_cells()


# the Liberty files

def test_every_cell_liberty_is_mapped(tmp_path):
    for name in (PLAIN.name, EXTRACTED.name, "urchin_ring_cells__extracted__tt_100C_1v80.lib", "urchin_vco__tt_025C_1v80.lib"):
        (tmp_path / name).write_text("")
    assert [path.name for path in mapping.liberty_files(tmp_path)] == [
        EXTRACTED.name, "urchin_ring_cells__extracted__tt_100C_1v80.lib", PLAIN.name]


@pytest.mark.parametrize("present", [PLAIN.name, EXTRACTED.name])
def test_missing_liberty_at_the_kit_corner_fails(tmp_path, present):
    (tmp_path / present).write_text("")
    (tmp_path / "urchin_ring_cells__plain__tt_100C_1v80.lib").write_text("")
    with pytest.raises(MappingError, match="holds no urchin_ring_cells__"):
        mapping.liberty_files(tmp_path)


@pytest.mark.parametrize("name, expected", [(PLAIN.name, ("plain", CORNER)), (EXTRACTED.name, ("extracted", CORNER)),
                                            ("urchin_ring_cells__plain__tt_n40C_1v50.lib", ("plain", "tt_n40C_1v50"))])
def test_netlist_and_corner_from_the_name(name, expected):
    assert mapping.identify(Path("liberty") / name) == expected


@pytest.mark.parametrize("name", ["urchin_ring_cells__layout__tt_025C_1v80.lib", "urchin_ring_cells__plain__tt_25C_1v80.lib",
                                  "urchin_ring_cells__plain__tt_025C_1v80.lib.orig", "urchin_vco__tt_025C_1v80.lib",
                                  "urchin_ring_cells__plain.lib"])
def test_garbled_liberty_name_fails(name):
    with pytest.raises(MappingError):
        mapping.identify(Path(name))


def test_committed_liberty_holds_every_cell():
    assert mapping.absent_cells(PLAIN, mapping.design_cells()) == []
    assert mapping.absent_cells(EXTRACTED, mapping.design_cells()) == []


@pytest.mark.parametrize("cell", [MUX, BUFFER])
def test_cell_cut_from_a_liberty_is_absent(tmp_path, cell):
    assert mapping.absent_cells(without(cell, tmp_path), mapping.design_cells()) == [cell]


def test_unreadable_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="cannot be read"):
        mapping.absent_cells(tmp_path / PLAIN.name, mapping.design_cells())
    garbled = netlist(tmp_path, PLAIN.read_text()[:-40], PLAIN.name)
    with pytest.raises(MappingError, match="never closed"):
        mapping.absent_cells(garbled, mapping.design_cells())


# counts

def test_design_counts_pass():
    assert mapping.count_misses(dict(mapping.COUNTS)) == []


@pytest.mark.parametrize("cell", list(mapping.COUNTS))
@pytest.mark.parametrize("step", [1, -1])
def test_count_one_off_fails(cell, step):
    counts = dict(mapping.COUNTS)
    counts[cell] += step
    assert mapping.count_misses(counts) == [f"{cell} is used {counts[cell]} times, not {mapping.COUNTS[cell]}"]


def test_cell_outside_the_design_fails():
    counts = {**mapping.COUNTS, "sky130_fd_sc_hd__and2_1": 1, "$_AND_": 1}
    assert mapping.count_misses(counts) == ["$_AND_ is used 1 times, not 0", "sky130_fd_sc_hd__and2_1 is used 1 times, not 0"]


def test_missing_cell_counts_zero():
    counts = {name: count for name, count in mapping.COUNTS.items() if name != MUX}
    assert mapping.count_misses(counts) == [f"{MUX} is used 0 times, not 1"]


def yosys_json(cells):
    return json.dumps({"modules": {mapping.TOP: {"cells": {name: {"type": kind} for name, kind in cells}}}})


def test_counts_read_from_json(tmp_path):
    cells = [("u_vco", macro.CELL), ("a", BUFFER), ("b", MUX), ("c", BUFFER), ("d", BUFFER)]
    counts, instance = mapping.cell_counts(netlist(tmp_path, yosys_json(cells), "check.json"))
    assert counts == {macro.CELL: 1, BUFFER: 3, MUX: 1}
    assert instance == macro.CELL


def test_macro_instance_of_other_name(tmp_path):
    counts, instance = mapping.cell_counts(netlist(tmp_path, yosys_json([("u_oscillator", macro.CELL)]), "check.json"))
    assert counts == {macro.CELL: 1}
    assert instance is None


@pytest.mark.parametrize("text", ["", "{\"modules\": {}}", "{\"modules\": {\"other\": {\"cells\": {}}}}",
                                  "{\"modules\": {\"enable_select\": {\"cells\": {\"a\": {}}}}}",
                                  "{\"modules\": {\"enable_select\": {\"cells\": [1]}}}", "[1, 2]"],
                         ids=["empty", "no module", "other module", "cell without type", "cells as a list", "list"])
def test_garbled_json_fails(tmp_path, text):
    with pytest.raises(MappingError):
        mapping.cell_counts(netlist(tmp_path, text, "check.json"))


def test_missing_json_fails(tmp_path):
    with pytest.raises(MappingError, match="cannot be read"):
        mapping.cell_counts(tmp_path / "check.json")


# Yosys logs

def finished(text="3. Executing CHECK pass.\nFound and reported 0 problems.\n"):
    return text + "\nEnd of script. Logfile hash: 0, time: 0.01s\n"


def test_finished_log_passes(tmp_path):
    text = finished("ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n")
    assert mapping.judge_log(0, netlist(tmp_path, text, "map.log"), "map") == text


@pytest.mark.parametrize("returncode, text, message", [
    (1, finished(), "exited with 1"),
    (0, finished("ERROR: Assertion failed: selection contains 2 elements instead of the asserted 1\n"), "Assertion failed"),
    (0, finished("netlist.v:3: Warning: Identifier `\\spare' is implicitly declared.\n"), "implicitly declared"),
    (0, finished("Warning: Replacing memory with list of registers.\n"), "Replacing memory"),
    (0, finished("Warnings: 1 unique messages, 1 total\n"), "Warnings: 1"),
    (0, "3. Executing CHECK pass.\n", "stops before the end"),
    (0, "", "stops before the end"),
], ids=["exit status", "error", "file warning", "warning", "warning count", "cut short", "empty"])
def test_log_with_a_fault_fails(tmp_path, returncode, text, message):
    with pytest.raises(MappingError, match=message):
        mapping.judge_log(returncode, netlist(tmp_path, text, "map.log"), "map")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MappingError, match="cannot be read"):
        mapping.judge_log(0, tmp_path / "equiv.log", "equiv")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(MappingError, match="not installed"):
        mapping.check_netlist(CASES / "mapped.v", PLAIN, MACRO, tmp_path)


# the mapping and the proof on the committed cell Liberty

@pytest.fixture(scope="module", params=[PLAIN, EXTRACTED], ids=["plain", "extracted"])
def mapped(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param.stem)
    return request.param, mapping.map_liberty(request.param, "", folder), folder


def test_committed_liberty_maps_and_proves(mapped):
    liberty, result, folder = mapped
    assert result["failures"] == []
    assert result["misses"] == [] and result["unlisted"] == []
    assert result["counts"] == mapping.COUNTS
    assert result["equiv_cells"] > 0
    assert result["seconds"] > 0
    print(f"{liberty.name}: {result['counts']}, {result['equiv_cells']} $equiv cells, {result['seconds']:.2f} s of Yosys")


def test_equivalence_log_of_the_proof_passes(mapped):
    _, result, folder = mapped
    text = (folder / "equiv.log").read_text()
    assert mapping.judge_equivalence(text) == result["equiv_cells"]


@pytest.mark.parametrize("old, new, message", [
    ("are proven and 0 are unproven.", "are proven and 1 are unproven.", "1 of"),
    ("Of those cells {total} are proven", "Of those cells {fewer} are proven", "0 of"),
    ("Found {total} $equiv cells in equiv:", "Found 0 $equiv cells in equiv:", "matched no signal"),
    ("Found {total} $equiv cells in equiv:", "", "0 equiv_status reports"),
    ("  Equivalence successfully proven!\n", "", "not report the equivalence proven"),
    ("SAT proof finished - no model found: SUCCESS!", "SAT proof finished - model found: FAIL!", "FAIL"),
    ("SAT proof finished - no model found: SUCCESS!", "Interrupted SAT solver: TIMEOUT!", "TIMEOUT"),
    ("SAT proof finished - no model found: SUCCESS!", "", "no single proven SAT result"),
], ids=["unproven", "fewer proven", "no cells", "no report", "not proven", "sat fail", "sat undecided", "no sat"])
def test_equivalence_log_that_proves_less_fails(mapped, old, new, message):
    _, result, folder = mapped
    total = result["equiv_cells"]
    text = (folder / "equiv.log").read_text()
    old = old.format(total=total)
    assert old in text
    with pytest.raises(MappingError, match=re.escape(message)):
        mapping.judge_equivalence(text.replace(old, new.format(fewer=total - 1)))


def test_equivalence_log_with_two_reports_fails(mapped):
    _, _, folder = mapped
    text = (folder / "equiv.log").read_text()
    with pytest.raises(MappingError, match="2 equiv_status reports"):
        mapping.judge_equivalence(text + text)


def test_one_matched_signal_is_enough():
    text = ("Found 1 $equiv cells in equiv:\n  Of those cells 1 are proven and 0 are unproven.\n"
            "  Equivalence successfully proven!\nSAT proof finished - no model found: SUCCESS!\n")
    assert mapping.judge_equivalence(text) == 1


def test_hand_mapped_netlist_passes(tmp_path):
    counts, _ = mapping.check_netlist(CASES / "mapped.v", PLAIN, MACRO, tmp_path)
    assert counts == mapping.COUNTS
    assert mapping.prove(CASES / "mapped.v", PLAIN, tmp_path)[0] > 0


# planted netlists

def test_rewired_enable_fails_the_proof(tmp_path):
    counts, _ = mapping.check_netlist(CASES / "rewired_enable.v", PLAIN, MACRO, tmp_path)
    assert counts == mapping.COUNTS
    with pytest.raises(MappingError, match=r"equiv: yosys exited with 1, ERROR: Found \d+ unproven \$equiv cells"):
        mapping.prove(CASES / "rewired_enable.v", PLAIN, tmp_path)
    unproven = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", (tmp_path / "equiv.log").read_text())
    print(f"rewired u_vco/EN: {unproven[2]} unproven, {unproven[1]} proven")
    with pytest.raises(MappingError, match="unproven"):
        mapping.judge_equivalence((tmp_path / "equiv.log").read_text())


def test_rewired_enable_passes_equiv_simple_with_a_blackbox_macro(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "STAND_IN", CASES / "urchin_vco_blackbox.v")
    with pytest.raises(MappingError, match="No SAT model available for cell gate.u_vco"):
        mapping.prove(CASES / "rewired_enable.v", PLAIN, tmp_path)
    text = (tmp_path / "equiv.log").read_text()
    assert re.search(r"Of those cells (\d+) are proven and 0 are unproven", text)


def test_port_missing_fails_the_miter(tmp_path):
    with pytest.raises(MappingError, match="No matching port in gate module was found for .reference_selected"):
        mapping.prove(CASES / "port_missing.v", PLAIN, tmp_path)


def test_cell_outside_the_six_fails(tmp_path):
    with pytest.raises(MappingError, match="sky130_fd_sc_hd__and2_1.* is not part of the design"):
        mapping.check_netlist(CASES / "cell_outside.v", PLAIN, MACRO, tmp_path)


def test_unmapped_logic_fails(tmp_path):
    with pytest.raises(MappingError, match=r"Assertion failed: selection is not empty: t:\* t:sky130_fd_sc_hd__nand2_1 %d"):
        mapping.check_netlist(CASES / "unmapped_gate.v", PLAIN, MACRO, tmp_path)


@pytest.mark.parametrize("cell", list(mapping.COUNTS))
def test_one_cell_too_many_fails_in_yosys(tmp_path, cell):
    expected = mapping.COUNTS[cell]
    with pytest.raises(MappingError, match=f"contains {expected + 1} elements instead of the asserted {expected}: t:{cell}"):
        mapping.check_netlist(netlist(tmp_path, spare(cell)), PLAIN, MACRO, tmp_path)


@pytest.mark.parametrize("cell", list(mapping.COUNTS))
def test_one_cell_too_few_fails_in_yosys(tmp_path, cell):
    expected = mapping.COUNTS[cell]
    with pytest.raises(MappingError, match=f"contains {expected - 1} elements instead of the asserted {expected}: t:{cell}"):
        mapping.check_netlist(netlist(tmp_path, replaced(cell)), PLAIN, MACRO, tmp_path)


def test_wire_with_two_drivers_fails(tmp_path):
    text = (CASES / "mapped.v").read_text().replace("endmodule", "  assign vco_enable = enable;\nendmodule")
    with pytest.raises(MappingError, match="check: yosys exited with 1, ERROR: Found 1 problems in 'check -assert'"):
        mapping.check_netlist(netlist(tmp_path, text), PLAIN, MACRO, tmp_path)


def test_design_with_two_drivers_fails_the_mapping(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "DESIGN", CASES / "two_drivers.v")
    with pytest.raises(MappingError, match="map: yosys exited with 1, ERROR: Found \\d+ problems in 'check -assert'"):
        mapping.map_design(PLAIN, MACRO, tmp_path / "mapped.v", tmp_path)


def test_macro_under_another_name_fails(tmp_path):
    text = (CASES / "mapped.v").read_text().replace("urchin_vco u_vco (", "urchin_vco u_oscillator (")
    with pytest.raises(MappingError, match=r"contains 0 elements instead of the asserted 1: c:u_vco"):
        mapping.check_netlist(netlist(tmp_path, text), PLAIN, MACRO, tmp_path)


def test_counts_read_back_are_checked(tmp_path, monkeypatch):
    # Yosys asserts the same counts, so a wrong read-back can only be shown on a wrong expectation
    monkeypatch.setattr(mapping, "count_misses", lambda counts: ["made up"])
    with pytest.raises(MappingError, match="check: made up"):
        mapping.check_netlist(CASES / "mapped.v", PLAIN, MACRO, tmp_path)


def test_macro_instance_read_back_is_checked(tmp_path, monkeypatch):
    read = mapping.cell_counts
    monkeypatch.setattr(mapping, "cell_counts", lambda path: (read(path)[0], None))
    with pytest.raises(MappingError, match="check: the instance u_vco is absent, not urchin_vco"):
        mapping.check_netlist(CASES / "mapped.v", PLAIN, MACRO, tmp_path)


# a Liberty without a cell of the design (design review T3)

def test_mapping_without_mux2_1_is_caught_by_the_counts(tmp_path):
    cells = without(MUX, tmp_path)
    mapping.map_design(cells, MACRO, tmp_path / "mapped.v", tmp_path)
    with pytest.raises(MappingError, match="Assertion failed: selection contains \\d+ elements instead of the asserted 1"):
        mapping.check_netlist(tmp_path / "mapped.v", cells, MACRO, tmp_path)


def test_mapping_without_buf_4_stops_in_yosys(tmp_path):
    with pytest.raises(MappingError, match="sky130_fd_sc_hd__buf_4' referenced .* is not part of the design"):
        mapping.map_design(without(BUFFER, tmp_path), MACRO, tmp_path / "mapped.v", tmp_path)


ROW = f"urchin:mapping_plain:{MUX}/{CORNER}"


@pytest.mark.parametrize("listed, unlisted", [("", [ROW]), (f"{ROW}  mux2_1 left out\n", []),
                                              (f"urchin:mapping_extracted:{MUX}/{CORNER}  mux2_1 left out\n", [ROW]),
                                              (f"urchin:mapping_plain:{MUX}/tt_100C_1v80  mux2_1 left out\n", [ROW])],
                         ids=["no row", "row", "row of the other netlist", "row of another corner"])
def test_liberty_without_mux2_1_lists_its_miss(tmp_path, listed, unlisted):
    result = mapping.map_liberty(without(MUX, tmp_path), listed, tmp_path / "map")
    assert result["misses"] == [ROW]
    assert result["unlisted"] == unlisted
    assert result["failures"] == [] and result["counts"] == {}
    assert not (tmp_path / "map").exists()


def test_missing_macro_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "path", lambda corner: tmp_path / f"urchin_vco__{corner}.lib")
    result = mapping.map_liberty(PLAIN, "", tmp_path / "map")
    assert result["failures"] == [f"the macro Liberty {tmp_path / 'urchin_vco__tt_025C_1v80.lib'} is missing"]


def test_relative_paths_are_read_from_the_working_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    counts, _ = mapping.check_netlist(CASES.relative_to(ROOT) / "mapped.v", PLAIN.relative_to(ROOT), MACRO.relative_to(ROOT),
                                      tmp_path)
    assert counts == mapping.COUNTS


def test_path_with_a_quote_fails():
    with pytest.raises(MappingError, match="cannot name"):
        mapping.quoted('/tmp/a"b.lib')


# urchin map

@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A project root with the cell table, the design, both cell Liberty files, the macro Liberty and a pending list."""
    for folder in ("cells", "synth", "liberty", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / cell_table.TABLE, tmp_path / cell_table.TABLE)
    for source in (ROOT / "synth").iterdir():
        shutil.copy(source, tmp_path / "synth" / source.name)
    for source in (PLAIN, EXTRACTED, MACRO):
        shutil.copy(source, tmp_path / "liberty" / source.name)
    (tmp_path / "signoff" / "pending").write_text("urchin:release  not built yet\n")
    monkeypatch.setattr(paths, "root", lambda: tmp_path)
    return tmp_path


def test_command_maps_both_files(checkout, capsys):
    assert cli.main(["map"]) == 0
    out = capsys.readouterr().out
    for source in (PLAIN, EXTRACTED):
        assert f"{source.name}: mapped and proven equivalent" in out
        assert (checkout / "build" / "map" / source.stem / "enable_select.v").is_file()
    assert len(re.findall(rf"^  {BUFFER} +2$", out, re.M)) == 2


@pytest.mark.parametrize("row, code", [(False, 1), (True, 0)])
def test_command_lists_a_missing_cell(checkout, capsys, row, code):
    without(MUX, checkout / "liberty", PLAIN)
    if row:
        with (checkout / "signoff" / "pending").open("a") as listed:
            listed.write(f"{ROW}  mux2_1 left out of the plain Liberty\n")
    assert cli.main(["map"]) == code
    captured = capsys.readouterr()
    assert f"{PLAIN.name}: miss {ROW}" in captured.out
    assert f"{EXTRACTED.name}: mapped and proven equivalent" in captured.out
    assert (f"{ROW} is not on signoff/pending" in captured.err) is not row


def test_command_fails_on_a_missing_liberty(checkout, capsys):
    (checkout / "liberty" / EXTRACTED.name).unlink()
    assert cli.main(["map"]) == 1
    assert f"holds no {EXTRACTED.name}" in capsys.readouterr().err


def test_command_fails_without_the_macro_liberty(checkout, capsys):
    (checkout / "liberty" / MACRO.name).unlink()
    assert cli.main(["map"]) == 1
    err = capsys.readouterr().err
    assert err.count(f"the macro Liberty {checkout / 'liberty' / MACRO.name} is missing") == 2
