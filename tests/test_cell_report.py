import json

import pytest

from urchin_ring.cells import cell_table
from urchin_ring.cells.report import ReportError, kit_errors, limit_rows, markdown, signoff_reference

CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def write_signoff(folder, figure=9.33, rows=None, header=HEADER, report=True, csv=True):
    root = folder / "cells_plain"
    (root / "models").mkdir(parents=True)
    if report:
        data = {"version": "1.6c", "verdict": "PASS",
                "checks": {"reference": {"figures": {f"kit_median_error_{CORNER}_plain_pct": {"value": figure}}},
                           "arcs": {"items": []}}}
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
    return {"median_pct": 4.0, "verdict": "PASS", "version": "1.6c", "entries": entries, "arcs": []}


def test_markdown_row():
    text = markdown(summary(), reference(), "cells_plain")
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
        markdown(summary(), reference(cell_table.TABLES[:-1]), "cells_plain")


def rows_under(text, heading):
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    return [[field.strip() for field in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith("| ") and not line.startswith(("| Cell ", "| State ", "| Output "))]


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
    text = markdown(data, found, "cells_plain")
    arcs = [fields[1] for fields in rows_under(text, "Tables")]
    assert arcs == ["S-Y positive_unate"] * 4 + ["S-Y negative_unate"] * 4
    assert f"The S-Y positive_unate and S-Y negative_unate rows of {CELL} share one kit median" in text


@pytest.mark.parametrize("counts", [[5, 7], [7, 5]], ids=["second_more", "first_more"])
def test_markdown_side_state_counts(counts):
    data = summary()
    data["cells"][0]["side_states"]["A_Y_negative_unate"] = {
        "states": [{"B": 0}, {"B": 1}],
        "won": {"cell_rise": counts, "cell_fall": [12, 0], "rise_transition": [0, 12], "fall_transition": counts}}
    rows = rows_under(markdown(data, reference(), "cells_plain"), "Side states")
    assert [fields[2] for fields in rows] == ["B=0", "B=1"]
    assert [fields[3] for fields in rows] == [f"{count} of 12" for count in counts]
    assert [fields[4] for fields in rows] == ["12 of 12", "0 of 12"]


def test_markdown_without_side_counts():
    assert "No arc has more than one side state." in markdown(summary(), reference(), "cells_plain")


def item(key, kind="leakage", status="pass", text="Liberty gives 0.5 pW"):
    return {"name": f"{CELL}/{CORNER}/{kind}/{key}", "status": status, "text": text}


def test_markdown_leakage_and_energy():
    found = reference()
    found["arcs"] = [item("A", text="Liberty gives 5.5 pW | ngspice 5.6 pW"), item("mean", text="the cell's figure is 3 pW"),
                     item("Y", "energy", "fail", "rise_power plus fall_power from A is 5 fJ"),
                     item("A", "leakage", "fail", "of another corner") | {"name": f"{CELL}/ff_n40C_1v95/leakage/A"},
                     item("A-Y/rise", "delay")]
    text = markdown(summary(), found, "cells_plain")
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
        markdown(data, found, "cells_plain")


def test_output_limits_name_the_table_or_the_largest_load():
    data = summary()
    kept = dict(data["cells"][0], name="sky130_fd_sc_hd__inv_8",
                output_limits={"Y": {"max_capacitance": 1.03547, "table": None, "slew": None}})
    rows = limit_rows([data["cells"][0], kept])
    assert rows == [f"| {CELL} | Y | 0.2813916 pF | A to Y rise_transition at 1.5 ns |",
                    "| sky130_fd_sc_hd__inv_8 | Y | 1.03547 pF | the grid's largest load |"]
    assert "## Output limits" in markdown(data, reference(), "cells_plain")


@pytest.mark.parametrize("limits", [None, {}, {"Y": {"table": None, "slew": None}}, {"Y": {"max_capacitance": "x", "table": "t",
                                                                                              "slew": 1.5}}])
def test_missing_or_garbled_output_limits_fail(limits):
    cell = dict(summary()["cells"][0], output_limits=limits)
    with pytest.raises(ReportError, match="output limit"):
        limit_rows([cell])
