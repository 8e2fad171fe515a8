import json

import pytest

from urchin_ring import cells
from urchin_ring.cell_report import ReportError, kit_errors, markdown, signoff_reference

CELL = "sky130_fd_sc_hd__inv_2"
CORNER = "tt_025C_1v80"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def write_signoff(folder, figure=9.33, rows=None, header=HEADER, report=True, csv=True):
    root = folder / "cells_plain"
    (root / "models").mkdir(parents=True)
    if report:
        data = {"version": "1.6c", "verdict": "PASS",
                "checks": {"reference": {"figures": {f"kit_median_error_{CORNER}_plain_pct": {"value": figure}}}}}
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


def summary():
    shares = {"cell_rise": -0.0181, "cell_fall": 0.0248, "rise_transition": 0.0234, "fall_transition": -0.0244}
    cell = {"name": CELL, "written": True, "left_out": False, "failures": [], "transients": 438, "seconds": 95.78,
            "index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.01, 0.05, 0.33],
            "kit_index": [[0.01, 1.5], [0.0005, 0.33]], "arcs": {"A_Y_negative_unate": "A-Y"}, "capacitance_f": {"A": {"rise": 4.11e-15, "fall": 4.10e-15}},
            "rounds": [{"grid": [2, 2], "add_1": [0.1], "add_2": [0.01, 0.05]}, {"grid": [3, 4], "add_1": [], "add_2": []}],
            "worst": {"A_Y_negative_unate": {name: miss(share) for name, share in shares.items()}}, "midpoints": {}}
    return {"netlist": "plain", "corner": CORNER, "liberty": "/work/liberty/cells.lib", "cells": [cell],
            "run": {"commit": "9d9bde5da214", "command": "urchin cells --netlist plain", "ngspice": "ngspice-45",
                    "pdk_digest": "410b8e34b7cbbc7d"},
            "limits": {"refine_share": 0.025, "refine_s": 1e-12, "leave_out_share": 0.05, "leave_out_s": 2e-12,
                       "max_refinements": 3}}


def reference(tables=cells.TABLES):
    entries = []
    for name in tables:
        entries += [entry(0.02, name, own=102.0, kit=100.0), entry(-0.07, name, own=46.5, kit=50.0),
                    entry(0.04, name, own=52.0, kit=50.0)]
    return {"median_pct": 4.0, "verdict": "PASS", "version": "1.6c", "entries": entries}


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


def test_markdown_without_table():
    with pytest.raises(ReportError, match="fall_transition"):
        markdown(summary(), reference(cells.TABLES[:-1]), "cells_plain")
