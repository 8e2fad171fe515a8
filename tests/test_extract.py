import math
import os
from pathlib import Path

import pytest

from urchin_ring.cells import arcs, cell_table, extract
from urchin_ring.simulation import kit

CASES = Path(__file__).resolve().parent / "cases" / "extract"
INV_2 = "sky130_fd_sc_hd__inv_2"
KIT_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def case(name):
    return extract.parse((CASES / name).read_text(), name)


def body(name):
    return [line for line in (CASES / name).read_text().splitlines() if line.startswith(("X", "C"))]


# ports

def test_ports_take_the_kit_order_and_the_body_is_kept():
    found = case("inv_2_gds_order.spice")
    assert found.ports == ["VPB", "VNB", "VPWR", "VGND", "Y", "A"]

    ordered = extract.reorder(found, kit.cell_subckt(INV_2))
    assert ordered.ports == KIT_PORTS == arcs.subckt_ports(kit.cell_subckt(INV_2))
    assert ordered.body == body("inv_2_gds_order.spice")
    assert len(ordered.devices()) == 4
    assert len(ordered.capacitors()) == 15
    assert ordered.text().splitlines()[0] == f".subckt {INV_2} {' '.join(KIT_PORTS)}"


@pytest.mark.parametrize("name, extracted", [
    ("inv_2_missing_port.spice", "A VGND VNB VPWR Y"),
    ("inv_2_extra_port.spice", "A B VGND VNB VPB VPWR Y"),
])
def test_a_missing_or_extra_port_fails_naming_both_lists(name, extracted):
    with pytest.raises(extract.ExtractError) as raised:
        extract.reorder(case(name), kit.cell_subckt(INV_2))
    assert f"extracted ports {extracted} " in str(raised.value)
    assert f"kit's ports {' '.join(KIT_PORTS)}" in str(raised.value)


def test_a_port_named_twice_fails():
    found = case("inv_2_gds_order.spice")
    found.ports = [*KIT_PORTS, "Y"]
    with pytest.raises(extract.ExtractError, match="Y Y"):
        extract.reorder(found, kit.cell_subckt(INV_2))


def test_the_substrate_joins_the_body_port():
    merged = extract.merge_substrate(case("inv_2_substrate.spice"))
    assert merged.ports == KIT_PORTS
    assert "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15" in merged.body
    assert "C11 Y VNB 0.03316f" in merged.body
    assert not any("VSUBS" in line for line in merged.body)

    # the capacitor between VNB and the substrate is shorted and goes
    assert len(merged.capacitors()) == 15
    assert merged.body == body("inv_2_gds_order.spice")


def test_lines_without_the_substrate_are_kept_as_written():
    found = case("inv_2_gds_order.spice")
    found.body[0] = found.body[0].replace(" ad=", "  ad=")
    assert extract.merge_substrate(found).body == found.body


# devices

def test_the_kit_device_count_passes():
    assert extract.check_devices(case("inv_2_gds_order.spice"), kit.cell_subckt(INV_2)) == 4


def test_a_device_count_mismatch_fails_with_both_counts():
    with pytest.raises(extract.ExtractError, match="5 devices and the kit's netlist 4"):
        extract.check_devices(case("inv_2_extra_device.spice"), kit.cell_subckt(INV_2))


def test_one_device_short_fails():
    short = case("inv_2_gds_order.spice")
    short.body = short.body[1:]
    with pytest.raises(extract.ExtractError, match="3 devices and the kit's netlist 4"):
        extract.check_devices(short, kit.cell_subckt(INV_2))


# parsing

@pytest.mark.parametrize("name, message", [
    ("inv_2_resistor.spice", "not a device or a capacitor"),
    ("inv_2_garbled_capacitor.spice", "not a SPICE number"),
])
def test_an_unparsed_line_fails(name, message):
    with pytest.raises(extract.ExtractError, match=message):
        case(name)


@pytest.mark.parametrize("text, message", [
    ("", "0 .subckt cards"),
    ("* nothing\n", "0 .subckt cards"),
    (f".subckt {INV_2} A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "no single .ends"),
    (f".subckt {INV_2} A Y\n.ends\n.subckt other A\n.ends\n", "2 .subckt cards"),
    (f".subckt {INV_2}\n.ends\n", "names no ports"),
    (f".subckt {INV_2} A Y\n.ends\nC0 A Y 1f\n", "outside the subcircuit"),
    (f".subckt {INV_2} A Y\nC0 A Y\n.ends\n", "not C name node node value"),
    (f".subckt {INV_2} A Y\nC0 A Y -1f\n.ends\n", "negative"),
    (f".subckt {INV_2} A Y\nC0 A Y 1f m=2\n.ends\n", "not C name node node value"),
    (f".subckt {INV_2} A Y\nX0 Y A\n.ends\n", "too few fields"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.parse(text, "made up")


def test_continuation_lines_are_joined():
    found = extract.parse(f".subckt {INV_2} A VGND\n+ VNB VPB VPWR Y\nC0 A\n+ Y 1f\n.ends\n", "made up")
    assert found.ports == KIT_PORTS
    assert found.body == ["C0 A Y 1f"]


@pytest.mark.parametrize("word, value", [
    ("0", 0.0), ("0.0061f", 6.1e-18), ("1.5F", 1.5e-15), ("2p", 2e-12), ("1meg", 1e6), ("1m", 1e-3), ("3e-15", 3e-15),
    ("1.2e1f", 1.2e-14),
])
def test_spice_values(word, value):
    assert math.isclose(extract.spice_value(word), value, rel_tol=1e-12)


@pytest.mark.parametrize("word", ["", "f", "1ff", "0.089.39f", "1x", "nan"])
def test_a_garbled_value_fails(word):
    with pytest.raises(extract.ExtractError):
        extract.spice_value(word)


# capacitance

def test_coupling_counts_on_both_nets_and_ground_on_the_other_only():
    totals = extract.net_capacitance(["C0 A Y 1f", "C1 Y 0 2f", "C2 0 A 4f $ **FLOATING", "C3 B VSUBS 8f"])
    assert set(totals) == {"A", "Y", "B"}
    assert math.isclose(totals["A"], 5e-15)
    assert math.isclose(totals["Y"], 3e-15)
    assert math.isclose(totals["B"], 8e-15)


def test_a_garbled_capacitor_line_fails_the_total():
    with pytest.raises(extract.ExtractError):
        extract.net_capacitance(["C0 A Y"])


# netgen

def report(folder, name):
    """Netgen's report on one case against the kit's inv_2."""
    subcircuit = extract.reorder(case(name), kit.cell_subckt(INV_2))
    folder.mkdir(parents=True, exist_ok=True)
    return extract.compare(subcircuit, kit.cell_subckt(INV_2), folder), folder / "report.out"


def test_netgen_matches_the_case_uniquely(tmp_path):
    (verdict, seconds), _ = report(tmp_path, "inv_2_gds_order.spice")
    assert verdict == "Circuits match uniquely."
    assert seconds > 0


@pytest.mark.parametrize("name, message", [
    ("inv_2_miswired.spice", "final result is 'Top level cell failed pin matching.'"),
    ("inv_2_narrow.spice", "Circuits match uniquely. Property errors were found."),
])
def test_netgen_without_a_unique_match_fails(tmp_path, name, message):
    with pytest.raises(extract.ExtractError) as raised:
        report(tmp_path, name)
    assert message in str(raised.value)


def test_a_missing_netgen_report_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="wrote no report"):
        extract.judge_netgen(tmp_path / "report.out", INV_2)


@pytest.fixture(scope="module")
def unique(tmp_path_factory):
    _, path = report(tmp_path_factory.mktemp("netgen"), "inv_2_gds_order.spice")
    return path.read_text()


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:text.index("Final result:")], "0 final results"),
    (lambda text: text + text, "2 final results"),
    (lambda text: "", "0 final results"),
    (lambda text: text.replace("Final result: Circuits match uniquely.", "Final result: Circuits match"), "not 'Circuits"),
    (lambda text: text.replace(f"Device classes {INV_2} and {INV_2} are equivalent.", ""), "equivalent"),
])
def test_a_garbled_netgen_report_fails(tmp_path, unique, garble, message):
    path = tmp_path / "report.out"
    path.write_text(garble(unique))
    with pytest.raises(extract.ExtractError, match=message):
        extract.judge_netgen(path, INV_2)


def test_the_unique_report_passes_for_its_own_cell_only(tmp_path, unique):
    path = tmp_path / "report.out"
    path.write_text(unique)
    assert extract.judge_netgen(path, INV_2) == "Circuits match uniquely."
    with pytest.raises(extract.ExtractError, match="equivalent"):
        extract.judge_netgen(path, "sky130_fd_sc_hd__inv_8")


# tools

def script(folder, text):
    path = folder / "tool"
    path.write_text(f"#!/bin/sh\n{text}\n")
    path.chmod(0o755)
    return path


def test_a_tool_that_fails_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="status 3: broken"):
        extract.run([str(script(tmp_path, "echo broken; exit 3"))], tmp_path, 60)


def test_a_tool_killed_by_a_signal_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="status -11"):
        extract.run([str(script(tmp_path, "kill -SEGV $$"))], tmp_path, 60)


def test_a_tool_past_its_timeout_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="within 1 s"):
        extract.run([str(script(tmp_path, "sleep 3"))], tmp_path, 1)


def test_a_tool_that_finishes_passes(tmp_path):
    assert extract.run([str(script(tmp_path, "echo fine"))], tmp_path, 60).stdout == "fine\n"
    assert (tmp_path / "tool.log").read_text() == "fine\n"


def test_without_magic_the_cell_fails_and_no_stale_netlist_stays(tmp_path, monkeypatch):
    stale = tmp_path / f"{INV_2}.spice"
    stale.write_text("* an earlier extraction\n")
    monkeypatch.setenv("PATH", "/usr/bin:/bin")
    result = extract.extract([INV_2], jobs=1, folder=tmp_path)
    assert result == {INV_2: f"{INV_2}: magic is not installed, or not on PATH"}
    assert not stale.exists()
    assert extract.main([INV_2], jobs=1, folder=tmp_path) == 1


@pytest.mark.parametrize("written, message", [
    ("sed s/inv_2/inv_8/ {case} > $URCHIN_OUT/$URCHIN_CELL.spice", "magic wrote the subcircuit sky130_fd_sc_hd__inv_8"),
    ("true", "magic exited 0 but wrote no"),
])
def test_a_magic_that_writes_the_wrong_netlist_fails(tmp_path, monkeypatch, written, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    script(tools, written.format(case=CASES / "inv_2_gds_order.spice")).rename(tools / "magic")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    result = extract.extract([INV_2], jobs=1, folder=tmp_path / "out")
    assert message in result[INV_2]
    assert not (tmp_path / "out" / f"{INV_2}.spice").exists()


def test_a_kit_that_does_not_exist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    result = extract.extract([INV_2], jobs=1, folder=tmp_path)
    assert "kit 'nokit' not found" in result[INV_2]


# netlists for the decks

def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no extracted netlist"):
        extract.subckt(INV_2, tmp_path)


def test_an_extracted_netlist_out_of_the_kit_order_fails(tmp_path):
    (tmp_path / f"{INV_2}.spice").write_text((CASES / "inv_2_gds_order.spice").read_text())
    with pytest.raises(extract.ExtractError, match="not the kit's A VGND VNB VPB VPWR Y"):
        extract.subckt(INV_2, tmp_path)


def test_an_extracted_netlist_of_another_cell_fails(tmp_path):
    text = (CASES / "inv_2_gds_order.spice").read_text()
    (tmp_path / "sky130_fd_sc_hd__inv_8.spice").write_text(text)
    with pytest.raises(extract.ExtractError, match="not sky130_fd_sc_hd__inv_8"):
        extract.subckt("sky130_fd_sc_hd__inv_8", tmp_path)


# magic

@pytest.mark.slow
def test_the_script_fails_on_a_cell_without_layout(tmp_path):
    rcfile = kit.kit_path() / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), URCHIN_CELL="sky130_fd_sc_hd__nosuch",
                       URCHIN_OUT=str(tmp_path))
    with pytest.raises(extract.ExtractError, match="no layout .*sky130_fd_sc_hd__nosuch.mag"):
        extract.run(extract.magic_command(rcfile), tmp_path, 120, environment)
    assert not list(tmp_path.glob("*.ext"))


@pytest.mark.slow
def test_without_netgen_the_cell_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").symlink_to(extract.tool("magic"))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    result = extract.extract([INV_2], jobs=1, folder=tmp_path / "out")
    assert result == {INV_2: f"{INV_2}: netgen is not installed, or not on PATH"}
    assert not (tmp_path / "out" / f"{INV_2}.spice").exists()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    return folder, extract.extract(None, jobs=2, folder=folder)


@pytest.mark.slow
def test_all_six_cells_extract_and_match_the_kit(extracted):
    folder, results = extracted
    names = list(cell_table.load())
    assert len(names) == 6
    assert list(results) == names
    for name in names:
        result = results[name]
        assert not isinstance(result, str), result
        assert result.verdict == "Circuits match uniquely."
        assert result.ports == arcs.subckt_ports(kit.cell_subckt(name))
        assert result.devices == extract.kit_devices(kit.cell_subckt(name))
        assert result.capacitors

        # magic's own files stay in the cell's scratch folder, never beside the kit's layout
        assert (folder / "runs" / name / f"{name}.ext").is_file()
        assert not (kit.kit_path() / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{name}.ext").exists()
        text = extract.subckt(name, folder)
        assert text == "\n".join((folder / f"{name}.spice").read_text().splitlines()[1:])
        assert "ad=" in text and "ps=" in text
        assert (folder / f"{name}.spice").read_text().startswith("* written by urchin_ring.cells.extract from "
                                                                 f"URCHIN_CELL={name} magic -dnull -noconsole")


@pytest.mark.slow
def test_the_command_prints_each_cell_and_exits_0(tmp_path, capsys):
    assert extract.main([INV_2], jobs=1, folder=tmp_path) == 0
    printed = capsys.readouterr().out
    assert printed.startswith(f"{INV_2}  4 devices  15 capacitors  magic ")
    assert "Circuits match uniquely." in printed


@pytest.mark.slow
def test_inv_2_output_capacitance_is_the_sum_of_its_lines(extracted):
    folder, results = extracted

    # the lines of the extraction that touch Y
    touching = ["C0 Y VPB 0.0061f", "C4 Y VPWR 0.20921f", "C5 Y A 0.08939f", "C6 VGND Y 0.1547f", "C11 Y VNB 0.03316f"]
    hand = (0.0061 + 0.20921 + 0.08939 + 0.1547 + 0.03316) * 1e-15

    lines = [line for line in results[INV_2].capacitors if "Y" in line.split()[1:3]]
    assert sorted(line.split()[1:] for line in lines) == sorted(line.split()[1:] for line in touching)
    assert math.isclose(results[INV_2].net_capacitance["Y"], hand, rel_tol=1e-9)
    assert "0" not in results[INV_2].net_capacitance
