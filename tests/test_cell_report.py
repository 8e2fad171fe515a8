import hashlib
import json
import shutil
from pathlib import Path

import pytest

from urchin_ring import paths
from urchin_ring.cells import cell_table, report
from urchin_ring.cells.report import (ReportError, cell_medians, closeness_lines, closer, comparison_rows, kit_errors,
                                      limit_rows, markdown, netlist_figures, reference_bounds, signoff_reference,
                                      summary_of, written_delays)

CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
CASES = Path(__file__).resolve().parent / "cases" / "report"
BOUNDS = {"extracted": 10, "plain": 25}


def write_signoff(folder, figure=9.33, rows=None, header=HEADER, report=True, csv=True, kind="plain", inputs=None):
    root = folder / f"cells_{kind}"
    (root / "models").mkdir(parents=True)
    if report:
        data = {"version": "1.6c", "verdict": "PASS", "inputs": inputs or {},
                "checks": {"reference": {"status": "pass", "figures": {f"kit_median_error_{CORNER}_{kind}_pct": {"value": figure}}},
                           "arcs": {"status": "pass", "items": []}}}
        (root / "report.json").write_text(json.dumps(data))
    if csv:
        rows = [f"{CELL},A-Y,combinational,cell_rise,0 0,110,100",
                f"{CELL},A-Y,combinational,cell_rise,0 1,45,50"] if rows is None else rows
        (root / "models" / f"reference.{CORNER}.csv").write_text("\n".join([header, *rows]) + "\n")
    return folder


def entry(error, table="cell_rise", cell=CELL, own=1.0, kit=1.0, arc="A-Y"):
    return {"cell": cell, "arc": arc, "table": table, "error": error, "own_ps": own, "kit_ps": kit}


# signoff reference

def test_reference_reads(tmp_path):
    reference = signoff_reference("cells_plain", CORNER, write_signoff(tmp_path))
    assert (reference["verdict"], reference["version"]) == ("PASS", "1.6c")
    assert [item["error"] for item in reference["entries"]] == pytest.approx([0.1, -0.1])
    assert reference["entries"][0]["own_ps"] == 110.0


def test_reference_names_the_checks_not_passed(tmp_path):
    folder = write_signoff(tmp_path)
    path = folder / "cells_plain" / "report.json"
    data = json.loads(path.read_text())
    data["verdict"] = "FAIL"
    data["checks"] |= {"rebuilt": {"status": "fail"}, "spec": {"status": "n/a"}, "lock": {"status": "error"},
                       "liberty": {"status": "pass"}}
    path.write_text(json.dumps(data))
    found = signoff_reference("cells_plain", CORNER, folder)
    assert found["unmet"] == ["lock", "rebuilt"]
    assert report.signoff_run("cells_plain", found) == "`signoff run signoff/cells_plain.toml` (1.6c, FAIL, lock, rebuilt not passed)"


def test_reference_figure_is_signoffs(tmp_path):
    # the two entries give a median of 10%, so 3.5 can only come from report.json
    reference = signoff_reference("cells_plain", CORNER, write_signoff(tmp_path, figure=3.5))
    assert reference["median_pct"] == 3.5


@pytest.mark.parametrize("figure", [None, "9.33", float("nan")], ids=["null", "text", "nan"])
def test_reference_figure_not_a_number(tmp_path, figure):
    with pytest.raises(ReportError, match="not a number"):
        signoff_reference("cells_plain", CORNER, write_signoff(tmp_path, figure=figure))


def test_kit_errors_by_arc():
    found = kit_errors([entry(0.02), entry(0.3, arc="B-Y")])
    assert found[CELL, "A-Y", "cell_rise"]["median"] == pytest.approx(0.02)
    assert found[CELL, "B-Y", "cell_rise"]["median"] == pytest.approx(0.3)


def test_reference_without_arcs(tmp_path):
    folder = write_signoff(tmp_path)
    path = folder / "cells_plain" / "report.json"
    data = json.loads(path.read_text())
    del data["checks"]["arcs"]
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="no arcs check"):
        signoff_reference("cells_plain", CORNER, folder)


def test_reference_without_figure(tmp_path):
    folder = write_signoff(tmp_path)
    path = folder / "cells_plain" / "report.json"
    data = json.loads(path.read_text())
    data["checks"]["reference"]["figures"] = {"kit_median_error_tt_027C_1v80_plain_pct": {"value": 9.0}}
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="no reference figure"):
        signoff_reference("cells_plain", CORNER, folder)


@pytest.mark.parametrize("case", [
    {"report": False},
    {"csv": False},
    {"header": "cell,arc,timing_type,table,index,own_ps,kit"},
    {"rows": [f"{CELL},A-Y,combinational,cell_rise,0 0,fast,100"]},
    {"rows": [f"{CELL},A-Y,combinational,cell_rise,0 0,110,0"]},
    {"rows": []},
], ids=["no_report", "no_csv", "wrong_column", "garbled_own", "zero_kit", "empty"])
def test_reference_refuses(tmp_path, case):
    with pytest.raises(ReportError):
        signoff_reference("cells_plain", CORNER, write_signoff(tmp_path, **case))


# kit errors

@pytest.mark.parametrize("errors, median", [([0.01, -0.09, 0.02], 0.02), ([0.04, 0.01, -0.09, 0.02], 0.03)],
                         ids=["odd", "even"])
def test_kit_median(errors, median):
    found = kit_errors([entry(error) for error in errors] + [entry(0.5, table="cell_fall")])
    assert found[CELL, "A-Y", "cell_rise"]["median"] == pytest.approx(median)
    assert found[CELL, "A-Y", "cell_rise"]["count"] == len(errors)
    assert found[CELL, "A-Y", "cell_fall"]["median"] == pytest.approx(0.5)


@pytest.mark.parametrize("errors", [[-0.4, 0.1], [0.1, -0.4]], ids=["negative_first", "positive_first"])
def test_kit_worst_by_magnitude(errors):
    assert kit_errors([entry(error) for error in errors])[CELL, "A-Y", "cell_rise"]["worst"]["error"] == -0.4


# markdown

def miss(share):
    return {"slew": 0.0878, "load": 0.0065, "simulated_s": 4.2e-11, "interpolated_s": 4.2e-11 * (1 + share),
            "error_s": 4.2e-11 * share, "share": share}


def energy_rows(first):
    # the first point is neither the least nor the greatest, so only rows[0][0] gives it
    return [[first, first / 2, first, first], [first * 2, first, first, first], [first, first, first, first]]


def summary():
    shares = {"cell_rise": -0.0181, "cell_fall": 0.0248, "rise_transition": 0.0234, "fall_transition": -0.0244}
    cell = {"name": CELL, "written": True, "left_out": False, "failures": [], "transients": 438, "doublings": 3, "seconds": 95.78,
            "index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.01, 0.05, 0.33],
            "kit_index": [[0.01, 1.5], [0.0005, 0.33]], "arcs": {"A_Y_negative_unate": "A-Y"}, "capacitance_f": {"A": {"rise": 4.11e-15, "fall": 4.10e-15}},
            "rounds": [{"grid": [2, 2], "add_1": [0.1], "add_2": [0.01, 0.05]}, {"grid": [3, 4], "add_1": [], "add_2": []}],
            "worst": {"A_Y_negative_unate": {name: miss(share) for name, share in shares.items()}}, "midpoints": {},
            "side_states": {"A_Y_negative_unate": {"states": [{}]}},
            "output_limits": {"Y": {"max_capacitance": 0.2813916, "table": "A to Y rise_transition", "slew": 1.5}},
            "power": {"leakage_w": [{"when": "!A", "power_w": 0.5e-12}, {"when": "A", "power_w": 5.5e-12}],
                      "internal_j": {"Y": {"A": {"rise_power": energy_rows(2e-15), "fall_power": energy_rows(3e-15)}}}}}
    return {"netlist": "plain", "corner": CORNER, "liberty": "/work/liberty/cells.lib", "cells": [cell],
            "run": {"commit": "9d9bde5da214", "command": "urchin cells --netlist plain", "ngspice": "ngspice-45",
                    "pdk_digest": "410b8e34b7cbbc7d"},
            "limits": {"refine_share": 0.025, "refine_s": 1e-12, "leave_out_share": 0.05, "leave_out_s": 2e-12,
                       "max_refinements": 3}}


def reference(tables=cell_table.TABLES):
    entries = []
    for name in tables:
        entries += [entry(0.02, name, own=102.0, kit=100.0), entry(-0.07, name, own=46.5, kit=50.0),
                    entry(0.04, name, own=52.0, kit=50.0)]
    return {"median_pct": 4.0, "verdict": "PASS", "version": "1.6c", "entries": entries, "arcs": [], "unmet": []}


def test_markdown_row():
    text = markdown(summary(), reference(), "cells_plain", BOUNDS)
    assert "at commit 9d9bde5da214" in text
    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | A-Y | cell_rise |"))
    fields = [field.strip() for field in row.strip("|").split("|")]
    assert fields[1:3] == ["A-Y", "cell_rise"]
    assert fields[3] == "3 by 4"
    assert fields[4].startswith("-1.81%")
    assert fields[6] == "4.00%"
    assert fields[7] == "-7.00%"
    assert fields[8] == "46.50 ps, 50.00 ps"
    fall = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | A-Y | cell_fall |"))
    assert "| +2.48% (" in fall

    # rounds, transients and doubled holds of the grid table
    grid = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | 2 by 2 |"))
    assert [field.strip() for field in grid.strip("|").split("|")][3:6] == ["2", "438", "3"]


def test_markdown_without_table():
    with pytest.raises(ReportError, match="fall_transition"):
        markdown(summary(), reference(cell_table.TABLES[:-1]), "cells_plain", BOUNDS)


def rows_under(text, heading):
    """Body rows of every table under a heading, without their header rows."""
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    headers = {number - 1 for number, line in enumerate(lines) if line.startswith("|---")}
    return [[field.strip() for field in line.strip("|").split("|")] for number, line in enumerate(lines)
            if line.startswith("| ") and number not in headers]


def two_select_groups(data):
    cell = data["cells"][0]
    worst = cell["worst"].pop("A_Y_negative_unate")
    cell["arcs"] = {"S_Y_positive_unate": "S-Y", "S_Y_negative_unate": "S-Y"}
    cell["worst"] = {"S_Y_positive_unate": worst, "S_Y_negative_unate": worst}
    cell["side_states"] = {"S_Y_positive_unate": {"states": [{"A": 0}]}, "S_Y_negative_unate": {"states": [{"A": 1}]}}
    return data


def test_markdown_shared_select_rows():
    data = two_select_groups(summary())
    found = reference()
    for item in found["entries"]:
        item["arc"] = "S-Y"
    text = markdown(data, found, "cells_plain", BOUNDS)
    arcs = [fields[1] for fields in rows_under(text, "Tables")]
    assert arcs == ["S-Y positive_unate"] * 4 + ["S-Y negative_unate"] * 4
    assert f"The S-Y positive_unate and S-Y negative_unate rows of {CELL} share one kit median" in text


@pytest.mark.parametrize("counts", [[5, 7], [7, 5]], ids=["second_more", "first_more"])
def test_markdown_side_state_counts(counts):
    data = summary()
    data["cells"][0]["side_states"]["A_Y_negative_unate"] = {
        "states": [{"B": 0}, {"B": 1}],
        "won": {"cell_rise": counts, "cell_fall": [12, 0], "rise_transition": [0, 12], "fall_transition": counts}}
    rows = rows_under(markdown(data, reference(), "cells_plain", BOUNDS), "Side states")
    assert [fields[2] for fields in rows] == ["B=0", "B=1"]
    assert [fields[3] for fields in rows] == [f"{count} of 12" for count in counts]
    assert [fields[4] for fields in rows] == ["12 of 12", "0 of 12"]


def test_markdown_without_side_counts():
    assert "No arc has more than one side state." in markdown(summary(), reference(), "cells_plain", BOUNDS)


def item(key, kind="leakage", status="pass", text="Liberty gives 0.5 pW"):
    return {"name": f"{CELL}/{CORNER}/{kind}/{key}", "status": status, "text": text}


def test_markdown_leakage_and_energy():
    found = reference()
    found["arcs"] = [item("A", text="Liberty gives 5.5 pW | ngspice 5.6 pW"), item("mean", text="the cell's figure is 3 pW"),
                     item("Y", "energy", "fail", "rise_power plus fall_power from A is 5 fJ"),
                     item("A", "leakage", "fail", "of another corner") | {"name": f"{CELL}/ff_n40C_1v95/leakage/A"},
                     item("A-Y/rise", "delay")]
    text = markdown(summary(), found, "cells_plain", BOUNDS)
    rows = rows_under(text, "Leakage and internal power")
    assert rows[0] == ["!A", "0.5 pW", "", ""]
    assert "| A | 5.5 pW | pass | Liberty gives 5.5 pW \\| ngspice 5.6 pW |" in text
    assert rows[2] == ["mean", "3 pW", "pass", "the cell's figure is 3 pW"]
    assert rows[3] == ["Y", "A 5 fJ", "fail", "rise_power plus fall_power from A is 5 fJ"]


@pytest.mark.parametrize("change, message", [
    (lambda cell, items: cell.pop("power"), "gives its power as None"),
    (lambda cell, items: cell.update(power=None), "gives its power as None"),
    (lambda cell, items: items.append(item("!A&B")), "no leakage state !A&B"),
    (lambda cell, items: items.append(item("X", "energy")), "no internal power of output X"),
    (lambda cell, items: items.append(item("A") | {"name": f"sky130_fd_sc_hd__inv_4/{CORNER}/leakage/A"}), "no written cell"),
    (lambda cell, items: items.append({"name": f"{CELL}/{CORNER}/leakage/A", "status": "pass"}), "no status and text"),
    (lambda cell, items: cell["power"]["leakage_w"][0].update(power_w="0.5 pW"), "finite power_w"),
    (lambda cell, items: cell["power"]["internal_j"]["Y"]["A"]["fall_power"].pop(), "fall_power is not 3 by 4"),
    (lambda cell, items: cell["side_states"]["A_Y_negative_unate"].update(states=[{"B": 0}, {"B": 1}]),
     "2 side states but no count"),
    (lambda cell, items: cell["side_states"]["A_Y_negative_unate"].update(
        states=[{"B": 0}, {"B": 1}], won={name: [6, 5] for name in cell_table.TABLES}), "adding up to the 12 entries"),
], ids=["no_power", "null_power", "unknown_state", "unknown_output", "unknown_cell", "no_text", "garbled_leakage",
        "short_energy", "no_won", "won_short"])
def test_markdown_power_refuses(change, message):
    data, found = summary(), reference()
    change(data["cells"][0], found["arcs"])
    with pytest.raises(ReportError, match=message):
        markdown(data, found, "cells_plain", BOUNDS)


def test_output_limits_name_the_table_or_the_largest_load():
    data = summary()
    kept = dict(data["cells"][0], name="sky130_fd_sc_hd__inv_8",
                output_limits={"Y": {"max_capacitance": 1.03547, "table": None, "slew": None}})
    rows = limit_rows([data["cells"][0], kept])
    assert rows == [f"| {CELL} | Y | 0.2813916 pF | A to Y rise_transition at 1.5 ns |",
                    "| sky130_fd_sc_hd__inv_8 | Y | 1.03547 pF | the grid's largest load |"]
    assert "## Output limits" in markdown(data, reference(), "cells_plain", BOUNDS)


@pytest.mark.parametrize("limits", [None, {}, {"Y": {"table": None, "slew": None}}, {"Y": {"max_capacitance": "x", "table": "t",
                                                                                              "slew": 1.5}}])
def test_missing_or_garbled_output_limits_fail(limits):
    cell = dict(summary()["cells"][0], output_limits=limits)
    with pytest.raises(ReportError, match="output limit"):
        limit_rows([cell])


def test_markdown_bound_is_the_limits_file():
    text = markdown(summary(), reference(), "cells_plain", {"extracted": 10, "plain": 20})
    assert "against signoff's bound of 20% for plain netlists." in text
    assert "## Extracted against plain" not in text


# signoff's figure and bounds by netlist kind

def test_reference_reads_the_extracted_figure(tmp_path):
    found = signoff_reference("cells_extracted", CORNER, write_signoff(tmp_path, figure=6.25, kind="extracted"), "extracted")
    assert found["median_pct"] == 6.25


def test_extracted_reference_without_its_figure_fails(tmp_path):
    folder = write_signoff(tmp_path, kind="extracted")
    path = folder / "cells_extracted" / "report.json"
    data = json.loads(path.read_text())
    data["checks"]["reference"]["figures"] = {f"kit_median_error_{CORNER}_plain_pct": {"value": 9.0}}
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="no reference figure for tt_025C_1v80 extracted"):
        signoff_reference("cells_extracted", CORNER, folder, "extracted")


LIMITS = "[limits]\narc_error_pct = 5\nreference_extracted_pct = 10\nreference_plain_pct = 25\n"


def test_bounds_read(tmp_path):
    path = tmp_path / "cells_extracted.limits.toml"
    path.write_text(LIMITS)
    assert reference_bounds(path) == {"extracted": 10, "plain": 25}


@pytest.mark.parametrize("text", [None, "[limits\n", LIMITS.replace("reference_plain_pct = 25\n", ""),
                                  LIMITS.replace("= 10", '= "10"'), LIMITS.replace("= 25", "= 0"), "kind = 'models'\n"],
                         ids=["missing", "garbled", "no_plain", "text", "zero", "no_limits"])
def test_bounds_refuse(tmp_path, text):
    path = tmp_path / "cells_extracted.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError):
        reference_bounds(path)


# extracted against plain

@pytest.mark.parametrize("extracted, plain, pick", [
    (0.04, 0.05, "extracted"), (0.05, 0.04, "plain"), (0.05, 0.05, "tie"),
    (0.05, 0.0501, "extracted"), (0.0501, 0.05, "plain"), (0.05, 0.050004, "tie"), (0.050004, 0.05, "tie"),
], ids=["extracted", "plain", "equal", "extracted_by_0.01", "plain_by_0.01", "prints_alike", "prints_alike_swapped"])
def test_closer(extracted, plain, pick):
    assert closer(extracted, plain) == pick


def pair(cell=CELL, arc="A-Y"):
    """Entries where extracted is closer on cell_rise and plain on cell_fall, with unequal worsts."""
    extracted = [entry(0.02, "cell_rise", cell, arc=arc), entry(-0.06, "cell_rise", cell, arc=arc),
                 entry(0.03, "cell_rise", cell, arc=arc),
                 entry(0.12, "cell_fall", cell, arc=arc), entry(0.08, "cell_fall", cell, arc=arc)]
    plain = [entry(-0.10, "cell_rise", cell, arc=arc), entry(0.05, "cell_rise", cell, arc=arc),
             entry(0.07, "cell_rise", cell, arc=arc),
             entry(0.01, "cell_fall", cell, arc=arc), entry(-0.03, "cell_fall", cell, arc=arc)]
    return extracted, plain


def test_comparison_rows_side_by_side():
    rows = comparison_rows(*pair())
    assert [(row["table"], row["closer"]) for row in rows] == [("cell_rise", "extracted"), ("cell_fall", "plain")]
    rise, fall = rows
    assert rise["extracted"]["median"] == pytest.approx(0.03) and rise["plain"]["median"] == pytest.approx(0.07)
    assert rise["extracted"]["worst"]["error"] == -0.06 and rise["plain"]["worst"]["error"] == -0.10
    assert fall["extracted"]["median"] == pytest.approx(0.10) and fall["plain"]["median"] == pytest.approx(0.02)
    assert fall["extracted"]["worst"]["error"] == 0.12 and fall["plain"]["worst"]["error"] == -0.03


def test_comparison_rows_swapped_kinds_swap_the_pick():
    extracted, plain = pair()
    assert [row["closer"] for row in comparison_rows(plain, extracted)] == ["plain", "extracted"]


def test_comparison_row_of_one_kind_has_no_pick():
    extracted, plain = pair()
    rows = comparison_rows(extracted + [entry(0.2, "rise_transition")], plain)
    assert rows[-1]["table"] == "rise_transition" and rows[-1]["plain"] is None and rows[-1]["closer"] is None


def test_comparison_refuses_an_unknown_table():
    extracted, plain = pair()
    with pytest.raises(ReportError, match="rise_constraint"):
        comparison_rows(extracted + [entry(0.2, "rise_constraint")], plain)


def test_cell_medians_both_orders():
    extracted, plain = pair()
    other = [entry(0.01, cell="sky130_fd_sc_hd__inv_8"), entry(0.09, cell="sky130_fd_sc_hd__inv_8")]
    worse = [entry(0.03, cell="sky130_fd_sc_hd__inv_8"), entry(0.08, cell="sky130_fd_sc_hd__inv_8")]
    rows = cell_medians(extracted + other, plain + worse)
    assert [(row["cell"], row["closer"]) for row in rows] == [(CELL, "plain"), ("sky130_fd_sc_hd__inv_8", "extracted")]
    assert rows[0]["extracted"] == pytest.approx(0.06) and rows[0]["plain"] == pytest.approx(0.05)
    assert rows[1]["extracted"] == pytest.approx(0.05) and rows[1]["plain"] == pytest.approx(0.055)
    assert [row["closer"] for row in cell_medians(plain + worse, extracted + other)] == ["extracted", "plain"]


def test_closeness_names_where_plain_is_closer():
    extracted, plain = pair()
    rows = comparison_rows(extracted, plain)
    lines = closeness_lines(rows, cell_medians(extracted, plain), {"extracted": 7.0, "plain": 10.36})
    assert lines[0].startswith("The extracted netlists came closer to the kit, with a median error of 7.00% against "
                               "10.36% for the plain netlists, 3.36 points less.")
    assert "closer in 1 of the 2 tables compared for both, the plain netlists in 1, and none tie." in lines[0]
    assert lines[1] == f"The plain netlists are closer in {CELL} A-Y cell_fall (10.00% extracted, 2.00% plain)."
    assert lines[2] == f"Taken over all its entries, the plain netlists are closer for {CELL} (6.00% extracted, 5.00% plain)."


def test_closeness_when_plain_is_closer_overall():
    extracted, plain = pair()
    rows = comparison_rows(plain, extracted)
    lines = closeness_lines(rows, cell_medians(plain, extracted), {"extracted": 10.36, "plain": 7.0})
    assert lines[0].startswith("The extracted netlists did not come closer to the kit. Their median error is 10.36% "
                               "against 7.00% for the plain netlists, 3.36 points more.")
    assert lines[1] == f"The plain netlists are closer in {CELL} A-Y cell_rise (7.00% extracted, 3.00% plain)."
    assert lines[2] == "Taken over all its entries, no cell is closer from the plain netlists."


def test_closeness_tie_and_one_kind_only():
    extracted, plain = pair()
    tied = [entry(0.04, "rise_transition"), entry(-0.04, "rise_transition")]
    rows = comparison_rows(extracted + tied + [entry(0.2, "fall_transition")], plain + tied)
    lines = closeness_lines(rows, cell_medians(extracted, plain), {"extracted": 8.0, "plain": 8.004})
    assert lines[0].startswith("The extracted and plain netlists are equally close to the kit, with a median error of 8.00%.")
    assert "closer in 1 of the 3 tables compared for both, the plain netlists in 1, and 1 tie." in lines[0]
    assert lines[1] == f"The plain netlists are closer in {CELL} A-Y cell_fall (10.00% extracted, 2.00% plain)."
    assert lines[-1] == f"signoff compared only one kind in {CELL} A-Y fall_transition (only extracted)."


# extracted netlists

def test_net_capacitance_is_the_hand_sum():
    found = netlist_figures([CELL], CASES)[CELL]

    # C0 Y VPB 0.5f, C1 A Y 0.25f, C2 A VNB 1.5f, C3 mid 0 0.125f, C4 VPWR VNB 2e-15, C5 Y 0 0.0625f
    hand = {"A": 0.25 + 1.5, "VNB": 1.5 + 2.0, "VPB": 0.5, "VPWR": 2.0, "Y": 0.5 + 0.25 + 0.0625, "mid": 0.125}
    assert [net for net, _ in found["nets"]] == ["A", "VNB", "VPB", "VPWR", "Y", "mid"]
    assert {net: farads * 1e15 for net, farads in found["nets"]} == pytest.approx(hand, rel=1e-12)
    assert found["capacitors"] == 6 and found["total_f"] * 1e15 == pytest.approx(4.4375, rel=1e-12)
    assert found["junctions"] == {"extracted": 3, "plain": 0} and found["devices"] == {"extracted": 4, "plain": 4}


def test_net_rows_print_femtofarads():
    lines = report.netlist_lines(netlist_figures([CELL], CASES))
    assert f"| {CELL} | 6 | 4.438 fF | 3 of 4 | 0 | 0 of 4 |" in lines
    assert f"| {CELL} | `Y` | 0.813 fF |" in lines and f"| {CELL} | `mid` | 0.125 fF |" in lines


def test_cell_without_extracted_netlist_fails(tmp_path):
    with pytest.raises(ReportError, match="no extracted netlist"):
        netlist_figures([CELL], tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("C5 Y 0 0.0625f", "C5 Y 0 0.0625q", "not a SPICE number"),
    ("C5 Y 0 0.0625f", "C5 Y 0.0625f", "not C name node node value"),
    (".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y", ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB Y", "not the kit's"),
    (".ends\n", "", "no single .ends"),
], ids=["garbled_value", "short_line", "missing_port", "no_ends"])
def test_garbled_extracted_netlist_fails(tmp_path, old, new, message):
    text = (CASES / f"{CELL}.spice").read_text()
    assert old in text
    (tmp_path / f"{CELL}.spice").write_text(text.replace(old, new))
    with pytest.raises(ReportError, match=message):
        netlist_figures([CELL], tmp_path)


# written tables at the second simulation's point

def test_written_delays_at_the_point():
    point = report.SECOND_CELL, report.SECOND_PINS, report.SECOND_SLEW_NS, report.SECOND_LOAD_PF
    assert written_delays(CASES / "extracted_inv_2.lib", *point) == pytest.approx(
        {"cell_rise": 51.2e-12, "cell_fall": 31.8e-12}, rel=1e-12)
    assert written_delays(CASES / "plain_inv_2.lib", *point) == pytest.approx(
        {"cell_rise": 46.6e-12, "cell_fall": 29.3e-12}, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.0531329, 0.0043), (0.05, 0.00435958), (0.0531329 * 1.00001, 0.00435958)],
                         ids=["load_off_grid", "slew_off_grid", "slew_just_off"])
def test_written_delays_off_the_grid_fail(slew, load):
    with pytest.raises(ReportError, match="is not a point of"):
        written_delays(CASES / "plain_inv_2.lib", CELL, ("A", "Y"), slew, load)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "cannot be read|No such file"),
    (lambda text: text.replace('cell ("sky130_fd_sc_hd__inv_2")', 'cell ("sky130_fd_sc_hd__inv_4")'), "no cell"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "B";'), "0 timing groups from A to Y"),
    (lambda text: text.replace('"0.016, 0.0318, 0.072"', '"0.016, 0.0318"'), "no value at that point|does not parse"),
    (lambda text: text.replace('cell_fall ("urchin_inv_2")', 'cell_falls ("urchin_inv_2")'), "0 cell_fall tables"),
    (lambda text: text.replace('time_unit : "1ns";', ""), "time_unit"),
], ids=["missing", "no_cell", "no_arc", "short_row", "no_table", "no_time_unit"])
def test_garbled_written_liberty_fails(tmp_path, change, message):
    text = change((CASES / "extracted_inv_2.lib").read_text())
    path = tmp_path / "cells.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError, match=message):
        written_delays(path, CELL, ("A", "Y"), report.SECOND_SLEW_NS, report.SECOND_LOAD_PF)


# the whole extracted report on made-up inputs

def made_up_project(root):
    """A project tree with both summaries, both signoff comparisons, the limits and one extracted netlist."""
    (root / "signoff").mkdir()
    (root / "liberty").mkdir()
    for kind, shift in (("extracted", 0.0), ("plain", 0.03)):
        lib = f"liberty/urchin_ring_cells__{kind}__{CORNER}.lib"
        shutil.copy(CASES / f"{kind}_inv_2.lib", root / lib)
        (root / "signoff" / f"cells_{kind}.toml").write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{lib}"]\n')
        data = summary()
        data["netlist"] = kind
        data["liberty"] = str(root / lib)
        folder = root / "build" / "cells" / kind / CORNER
        folder.mkdir(parents=True)
        (folder / "cells.json").write_text(json.dumps(data))
        rows = [f"{CELL},A-Y,combinational,{name},0 {number},{own + 100 * shift},100"
                for name in cell_table.TABLES for number, own in enumerate((102, 95, 104))]
        # the built copy that signoff's rebuilt check reads is made to differ, so only the lib's own digest serves
        other = CASES / f"{'plain' if kind == 'extracted' else 'extracted'}_inv_2.lib"
        inputs = {lib: hashlib.sha256((root / lib).read_bytes()).hexdigest(),
                  f"build/{lib}": hashlib.sha256(other.read_bytes()).hexdigest()}
        write_signoff(root / "build" / "signoff", figure=4.0 + 100 * shift, rows=rows, kind=kind, inputs=inputs)
    (root / "signoff" / "cells_extracted.limits.toml").write_text(LIMITS)
    (root / "build" / "extracted").mkdir()
    shutil.copy(CASES / f"{CELL}.spice", root / "build" / "extracted")
    (root / "reports").mkdir()
    return root


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "root", lambda: tmp_path)
    return made_up_project(tmp_path)


def test_extracted_report(project):
    target = report.write("extracted", CORNER, "cells_extracted")
    assert target == project / "reports" / f"cells_extracted_{CORNER}.md"
    text = target.read_text()
    assert text.startswith(f"# Cell Liberty from the extracted netlists at {CORNER}")
    assert "against signoff's bound of 10% for extracted netlists." in text
    assert "The plain figures are from a run of their own. Made by `urchin cells --netlist plain`" in text
    assert "The extracted netlists came closer to the kit, with a median error of 4.00% against 7.00%" in text
    assert "The median signed error over all entries is +2.00% for the extracted netlists and +5.00% for the plain" in text
    assert rows_under(text, "Extracted against plain")[:2] == [["extracted", "4.00%", "10%", "12"],
                                                              ["plain", "7.00%", "25%", "12"]]
    rows = [fields for fields in rows_under(text, "Extracted against plain") if len(fields) == 8]
    assert rows[0] == [CELL, "A-Y", "cell_rise", "4.00%", "-5.00%", "5.00%", "+7.00%", "extracted"]
    assert f"| {CELL} | `VNB` | 3.500 fF |" in text
    point = rows_under(text, f"{CELL} at the second simulation's point")
    assert point == [["cell_rise", "51.20 ps", "46.60 ps", "+4.60 ps (+9.87%)"],
                     ["cell_fall", "31.80 ps", "29.30 ps", "+2.50 ps (+8.53%)"]]
    folder = project / "build" / "cells" / "extracted" / CORNER
    assert {"kit_error.png", "midpoint_error.png", "kit_error_extracted_plain.png"} <= {path.name for path in folder.iterdir()}


def test_plain_report_adds_no_comparison(project):
    shutil.copy(project / "signoff" / "cells_extracted.limits.toml", project / "signoff" / "cells_plain.limits.toml")
    text = report.write("plain", CORNER, "cells_plain").read_text()
    assert "## Extracted against plain" not in text and "bound of 25% for plain netlists" in text


def remove(path):
    path.unlink()


def rewrite(path, change):
    path.write_text(change(path.read_text()))


def garble_summary(path):
    data = json.loads(path.read_text())
    del data["cells"][0]["worst"]
    path.write_text(json.dumps(data))


def move_liberty(path, name="moved.lib"):
    data = json.loads(path.read_text())
    data["liberty"] = str(path.parent / name)
    path.write_text(json.dumps(data))


def other_liberty(path):
    move_liberty(path, f"../../../../liberty/urchin_ring_cells__extracted__{CORNER}.lib")


@pytest.mark.parametrize("where, change, message", [
    ("build/cells/extracted/tt_025C_1v80/cells.json", remove, "does not exist"),
    ("build/cells/plain/tt_025C_1v80/cells.json", remove, "does not exist"),
    ("build/cells/extracted/tt_025C_1v80/cells.json", lambda path: rewrite(path, lambda text: text[:-20]), "not JSON"),
    ("build/cells/plain/tt_025C_1v80/cells.json", lambda path: rewrite(path, lambda text: text.replace('"plain"', '"extracted"')),
     "not plain"),
    ("build/cells/extracted/tt_025C_1v80/cells.json", garble_summary, "garbled"),
    ("build/cells/plain/tt_025C_1v80/cells.json", move_liberty, "cannot be read"),
    ("build/signoff/cells_extracted/report.json", remove, "does not exist"),
    ("build/signoff/cells_plain/report.json", remove, "does not exist"),
    ("build/signoff/cells_plain/report.json", lambda path: rewrite(path, lambda text: text.replace("_plain_pct", "_extracted_pct")),
     "no reference figure"),
    ("build/signoff/cells_plain/models/reference.tt_025C_1v80.csv",
     lambda path: rewrite(path, lambda text: text.replace("own_ps,kit_ps", "own,kit")), "has columns"),
    ("build/signoff/cells_extracted/models/reference.tt_025C_1v80.csv", remove, "does not exist"),
    ("signoff/cells_extracted.limits.toml", remove, "do not exist"),
    ("build/extracted/sky130_fd_sc_hd__inv_2.spice", remove, "no extracted netlist"),
    ("liberty/urchin_ring_cells__plain__tt_025C_1v80.lib", lambda path: rewrite(path, lambda text: text.replace("0.0293", "0.0294")),
     "compared another"),
    ("liberty/urchin_ring_cells__extracted__tt_025C_1v80.lib", lambda path: rewrite(path, lambda text: text + "\n"),
     "compared another"),
    ("build/signoff/cells_plain/report.json", lambda path: rewrite(path, lambda text: text.replace('"inputs": {', '"outputs": {')),
     "no digest"),
    ("signoff/cells_extracted.toml", lambda path: rewrite(path, lambda text: text.replace(CORNER, "tt_027C_1v80")),
     "0 Liberty files"),
    ("signoff/cells_plain.toml", remove, "does not exist"),
    ("build/cells/plain/tt_025C_1v80/cells.json", other_liberty, "compared another"),
], ids=["no_summary", "no_plain_summary", "garbled_summary", "plain_summary_of_extracted", "cell_garbled",
        "plain_liberty_missing",
        "no_signoff", "no_plain_signoff", "plain_figure_missing", "plain_csv_columns", "no_csv", "no_limits", "no_netlist",
        "plain_liberty_changed", "extracted_liberty_changed", "no_digest", "no_lib_at_corner", "no_plain_configuration",
        "plain_summary_names_another_liberty"])
def test_extracted_report_refuses(project, where, change, message):
    change(project / where)
    with pytest.raises(ReportError, match=message):
        report.write("extracted", CORNER, "cells_extracted")
    assert not (project / "reports" / f"cells_extracted_{CORNER}.md").exists()


def test_summary_of_the_wrong_corner_fails(tmp_path):
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(summary()))
    assert summary_of(path, "plain", CORNER)["corner"] == CORNER
    with pytest.raises(ReportError, match="not plain at tt_027C_1v80"):
        summary_of(path, "plain", "tt_027C_1v80")
    path.write_text(json.dumps(dict(summary(), run={"commit": "9d9bde5da214"})))
    with pytest.raises(ReportError, match="no whole run record"):
        summary_of(path, "plain", CORNER)


def test_histogram_clips_at_its_range():
    shown, beyond = report.clipped([-4.6, -0.6, 0.59, 0.61, 8.4], 60)
    assert shown == pytest.approx([-60, -60, 59, 60, 60]) and beyond == 3
