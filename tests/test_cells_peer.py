import re
import sys

import numpy as np
import pytest

from urchin_ring import cli
from urchin_ring.cells import arcs, cell_table
from urchin_ring.cells import peer as cells_peer
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners, engine, kit, measurements
from urchin_ring.simulation.engine import Result
from urchin_ring.vco import peer

CORNER = corners.KIT_REFERENCE
INVERTER = "sky130_fd_sc_hd__inv_2"

# the engine's figures of the plain netlists at the grid point, in ps
ENGINE = {
    "sky130_fd_sc_hd__nand2_1": (136.4509, 79.66259),
    "sky130_fd_sc_hd__inv_2": (114.0513, 47.80614),
    "sky130_fd_sc_hd__buf_4": (132.5562, 36.86127),
    "sky130_fd_sc_hd__mux2_1": (171.4622, 76.04452),
}
CELLS = list(ENGINE)


def engine_entries(cells=CELLS):
    return [{"cell": cell, "ok": True, "error": None, "cell_rise": ENGINE[cell][0] * 1e-12,
             "fall_transition": ENGINE[cell][1] * 1e-12} for cell in cells]


def peer_entries(cells=CELLS, **shifts):
    """The engine's figures, each moved by the given percent (inv_2_cell_rise=1.01 for +1.01% on that figure)."""
    entries = []
    for cell in cells:
        entry = {"cell": cell, "seconds": 0.6}
        for figure, value in zip(cells_peer.FIGURES, ENGINE[cell]):
            entry[figure] = value * 1e-12 * (1 + shifts.get(f"{cell.removeprefix('sky130_fd_sc_hd__')}_{figure}", 0) / 100)
        entries.append(entry)
    return entries


@pytest.fixture(scope="module")
def kit_header():
    table = cell_table.load()
    header, kit_cells = reader.read(reader.kit_liberty(CORNER.name), list(table))
    return table, header, kit_cells


def inverter_run(kit_header, subckt=None, name="inv_2"):
    table, header, kit_cells = kit_header
    return cells_peer.peer_run(name, table[INVERTER], header, kit_cells[INVERTER], CORNER,
                               subckt or kit.cell_subckt(INVERTER))


# limits

def test_limit_point_and_figures():
    assert cells_peer.LIMIT_PCT == 1.0 and cells_peer.GRID_INDEX == 3
    assert cells_peer.FIGURES == ("cell_rise", "fall_transition")


def test_equal_figures_pass():
    result = cells_peer.compare(engine_entries(), peer_entries(), CELLS)
    assert result["ok"] and result["failures"] == []
    assert len(result["rows"]) == 2 * len(CELLS)
    assert all(row["difference_pct"] == 0.0 for row in result["rows"])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", cells_peer.FIGURES)
def test_just_inside_the_limit_passes(figure, sign):
    result = cells_peer.compare(engine_entries(), peer_entries(**{f"buf_4_{figure}": sign * 0.99}), CELLS)
    assert result["ok"], result["failures"]
    [row] = [row for row in result["rows"] if row["cell"] == "sky130_fd_sc_hd__buf_4" and row["figure"] == figure]
    assert row["difference_pct"] == pytest.approx(sign * 0.99)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", cells_peer.FIGURES)
def test_just_past_the_limit_fails(figure, sign):
    result = cells_peer.compare(engine_entries(), peer_entries(**{f"buf_4_{figure}": sign * 1.01}), CELLS)
    assert not result["ok"]
    assert result["failures"] == [f"sky130_fd_sc_hd__buf_4 {figure} differs by {sign * 1.01:+.4f}%, over 1%"]
    assert [row["ok"] for row in result["rows"]].count(False) == 1


def test_difference_on_the_limit_passes():
    ours, theirs = engine_entries([INVERTER]), peer_entries([INVERTER])
    ours[0]["cell_rise"], theirs[0]["cell_rise"] = 100.0, 101.0
    result = cells_peer.compare(ours, theirs, [INVERTER])
    assert result["rows"][0]["difference_pct"] == 1.0 and result["ok"]


@pytest.mark.parametrize("shift, ok", [(0.99, True), (1.01, False)])
def test_negative_delay_is_compared_on_its_magnitude(shift, ok):
    ours, theirs = engine_entries([INVERTER]), peer_entries([INVERTER])
    ours[0]["cell_rise"], theirs[0]["cell_rise"] = -77.1e-12, -77.1e-12 * (1 + shift / 100)
    result = cells_peer.compare(ours, theirs, [INVERTER])
    assert result["rows"][0]["difference_pct"] == pytest.approx(-shift) and result["ok"] is ok


def test_limit_is_given_by_the_caller():
    result = cells_peer.compare(engine_entries(), peer_entries(inv_2_cell_rise=1.5), CELLS, limit_pct=2.0)
    assert result["ok"] and result["limit_pct"] == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude(order):
    shifts = {"inv_2_cell_rise": 0.3, "buf_4_fall_transition": -0.6, "mux2_1_cell_rise": 0.5, "nand2_1_fall_transition": -0.2}
    result = cells_peer.compare(engine_entries()[::order], peer_entries(**shifts)[::order], CELLS[::order])
    assert result["ok"]
    assert (result["worst"]["cell"], result["worst"]["figure"]) == ("sky130_fd_sc_hd__buf_4", "fall_transition")
    assert result["worst"]["difference_pct"] == pytest.approx(-0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_close_differences(order):
    shifts = {"inv_2_cell_rise": 0.5, "mux2_1_fall_transition": -0.51}
    result = cells_peer.compare(engine_entries(), peer_entries(**shifts), CELLS[::order])
    assert (result["worst"]["cell"], result["worst"]["figure"]) == ("sky130_fd_sc_hd__mux2_1", "fall_transition")


def test_worst_skips_figures_not_compared():
    entries = peer_entries(inv_2_cell_rise=0.4)
    entries[3] = {"cell": "sky130_fd_sc_hd__mux2_1", "error": "InSpice run failed"}
    result = cells_peer.compare(engine_entries(), entries, CELLS)
    assert result["worst"]["cell"] == INVERTER and not result["ok"]


# missing and garbled figures

@pytest.mark.parametrize("figure", cells_peer.FIGURES)
def test_missing_figure_fails(figure):
    entries = peer_entries()
    del entries[1][figure]
    result = cells_peer.compare(engine_entries(), entries, CELLS)
    assert result["failures"] == [f"{INVERTER} {figure} not compared: InSpice {figure} is None, "
                                  f"not a finite number other than zero"]
    assert [row["ok"] for row in result["rows"]].count(False) == 1


@pytest.mark.parametrize("value", [None, "114.05e-12", float("nan"), float("inf"), -float("inf"), 0.0, True, [1.14e-10]])
@pytest.mark.parametrize("side", ["engine", "InSpice"])
def test_garbled_figure_fails(side, value):
    ours, theirs = engine_entries(), peer_entries()
    (ours if side == "engine" else theirs)[1]["cell_rise"] = value
    result = cells_peer.compare(ours, theirs, CELLS)
    assert result["failures"] == [f"{INVERTER} cell_rise not compared: {side} cell_rise is {value!r}, "
                                  f"not a finite number other than zero"]
    assert "difference_pct" not in result["rows"][2]


@pytest.mark.parametrize("garbled", [None, "sky130_fd_sc_hd__inv_2", [1.14e-10], {"cell_rise": 1.14e-10}])
def test_garbled_entry_fails(garbled):
    entries = peer_entries()
    entries[1] = garbled
    result = cells_peer.compare(engine_entries(), entries, CELLS)
    assert result["failures"] == [f"{INVERTER} {figure} not compared: no InSpice result" for figure in cells_peer.FIGURES]


def test_twice_given_result_fails():
    entries = peer_entries()
    entries.append(dict(entries[0]))
    result = cells_peer.compare(engine_entries(), entries, CELLS)
    assert result["failures"][0] == "sky130_fd_sc_hd__nand2_1 cell_rise not compared: InSpice result is given twice"
    assert len(result["failures"]) == 2


def test_failed_or_missing_engine_run_fails():
    ours = engine_entries()
    ours[0] = {"cell": "sky130_fd_sc_hd__nand2_1", "ok": False, "error": "job x failed: ngspice reported error"}
    result = cells_peer.compare(ours[:3], peer_entries(), CELLS)
    assert result["failures"] == [
        "sky130_fd_sc_hd__nand2_1 cell_rise not compared: the engine's run failed: job x failed: ngspice reported error",
        "sky130_fd_sc_hd__nand2_1 fall_transition not compared: the engine's run failed: job x failed: ngspice reported error",
        "sky130_fd_sc_hd__mux2_1 cell_rise not compared: the engine's run was not run",
        "sky130_fd_sc_hd__mux2_1 fall_transition not compared: the engine's run was not run"]


def test_failed_run_keeps_its_reason():
    entries = peer_entries()
    entries[1] = {"cell": INVERTER, "error": "InSpice cannot be imported: ModuleNotFoundError: No module named 'InSpice'"}
    result = cells_peer.compare(engine_entries(), entries, CELLS)
    assert result["failures"][0] == (f"{INVERTER} cell_rise not compared: InSpice cannot be imported: "
                                     f"ModuleNotFoundError: No module named 'InSpice'")


def test_no_cell_fails():
    result = cells_peer.compare([], [], [])
    assert not result["ok"] and result["failures"] == ["no cell was compared"] and result["worst"] is None


# entries of either side

def engine_result(settled=1, resolved=1, ok=True):
    value = {"cell_rise": [1.14e-10], "cell_fall": [9e-11], "rise_transition": [6e-11], "fall_transition": [4.8e-11],
             "settled": [settled], "resolved": [resolved]}
    return Result(None, ok, value if ok else None, None if ok else "job x failed: no analysis ran", False, 0.3, None)


def test_engine_entry_takes_a_settled_point():
    entry = cells_peer.engine_entry(INVERTER, engine_result())
    assert entry["ok"] and entry["cell_rise"] == 1.14e-10 and entry["fall_transition"] == 4.8e-11


@pytest.mark.parametrize("result, reason", [
    (engine_result(settled=0, resolved=0), "the point did not settle in its first hold"),
    (engine_result(resolved=0), "the point did not settle in its first hold or resolve its edges"),
    (engine_result(ok=False), "job x failed: no analysis ran"),
])
def test_engine_entry_refuses_an_unusable_run(result, reason):
    entry = cells_peer.engine_entry(INVERTER, result)
    assert not entry["ok"] and entry["error"].startswith(reason) and "cell_rise" not in entry


@pytest.mark.parametrize("outcome, reason", [
    (None, "InSpice result is NoneType, not a dict"),
    ({"ok": False}, "InSpice run failed and gave no reason"),
    ({"ok": False, "error": "InSpice run x failed: EngineError: no analysis ran"}, "InSpice run x failed"),
    ({"ok": True, "wave": None}, "InSpice measured None, not a table of figures"),
])
def test_peer_entry_gives_a_reason(outcome, reason):
    entry = cells_peer.peer_entry(INVERTER, outcome)
    assert entry["error"].startswith(reason) and "cell_rise" not in entry


def test_peer_entry_without_a_figure_fails_in_the_comparison():
    entries = peer_entries()
    entries[1] = cells_peer.peer_entry(INVERTER, {"ok": True, "wave": {"cell_rise": 114.0513e-12}, "seconds": 0.5})
    result = cells_peer.compare(engine_entries(), entries, CELLS)
    assert result["failures"] == [f"{INVERTER} fall_transition not compared: InSpice fall_transition is None, "
                                  f"not a finite number other than zero"]


# measuring the InSpice waveforms

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
RISING_AND_FALLING = [0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0]
FALLING_AND_RISING = [1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.6, 1.8, 1.8]
LEVELS = (0.9, 0.9, 1.44, 0.36)


def test_inverting_figures_are_interpolated_between_samples():
    found = cells_peer.timing_figures(TIME, RISING_AND_FALLING, FALLING_AND_RISING, "fall", LEVELS)

    # input falls through 0.9 V at 4.5, output rises through it at 6.25
    assert found["cell_rise"] == pytest.approx(1.75)

    # output falls through 1.44 V at 2.2 and 0.36 V at 2.8
    assert found["fall_transition"] == pytest.approx(0.6)


def test_positive_figures_use_the_rising_input():
    outputs = [0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.9, 0.0, 0.0]
    found = cells_peer.timing_figures(TIME, RISING_AND_FALLING, outputs, "rise", LEVELS)
    assert found["cell_rise"] == pytest.approx(2.5 - 1.5)
    assert found["fall_transition"] == pytest.approx(6.6 - 5.4)


def test_first_crossings_are_taken():
    inputs = RISING_AND_FALLING + [1.8, 1.8, 0.0]
    outputs = FALLING_AND_RISING + [0.0, 0.0, 1.8]
    found = cells_peer.timing_figures(TIME + [9.0, 10.0, 11.0], inputs, outputs, "fall", LEVELS)
    assert found["cell_rise"] == pytest.approx(1.75) and found["fall_transition"] == pytest.approx(0.6)


@pytest.mark.parametrize("levels, message", [
    ((0.9, 1.8001, 1.44, 0.36), "the output never crosses 1.8001 V on a rise"),
    ((-0.0001, 0.9, 1.44, 0.36), "the input never crosses -0.0001 V on a fall"),
    ((0.9, 0.9, 1.44, -0.0001), "the output never crosses -0.0001 V on a fall"),
], ids=["output level just above the rail", "input level just below ground", "slew level just below ground"])
def test_level_just_past_a_rail_is_never_crossed(levels, message):
    with pytest.raises(measurements.MeasureError, match=re.escape(message)):
        cells_peer.timing_figures(TIME, RISING_AND_FALLING, FALLING_AND_RISING, "fall", levels)


@pytest.mark.parametrize("levels, figures", [
    ((0.9, 1.8, 1.44, 0.36), (7.0 - 4.5, 0.6)),
    ((0.0001, 0.9, 1.44, 0.36), (6.25 - (5 - 0.0001 / 1.8), 0.6)),
    ((0.9, 0.9, 1.44, 0.0001), (1.75, 3 - 0.0001 / 1.8 - 2.2)),
], ids=["output level at the rail", "input level just above ground", "slew level just above ground"])
def test_level_just_inside_a_rail_is_crossed(levels, figures):
    found = cells_peer.timing_figures(TIME, RISING_AND_FALLING, FALLING_AND_RISING, "fall", levels)
    assert (found["cell_rise"], found["fall_transition"]) == pytest.approx(figures)


@pytest.mark.parametrize("inputs, outputs", [
    (RISING_AND_FALLING[:-1], FALLING_AND_RISING),
    (RISING_AND_FALLING, FALLING_AND_RISING[:3] + [float("nan")] + FALLING_AND_RISING[4:]),
    (RISING_AND_FALLING, ["1.8"] * 9),
], ids=["short input", "nan", "text"])
def test_garbled_waveform_fails(inputs, outputs):
    with pytest.raises((measurements.MeasureError, ValueError, TypeError)):
        cells_peer.timing_figures(TIME, inputs, outputs, "fall", LEVELS)


# the point and its run

def test_grid_point_is_the_middle_of_each_kit_grid(kit_header):
    _, _, kit_cells = kit_header
    for kit_cell in kit_cells.values():
        assert (len(kit_cell.index_1), len(kit_cell.index_2)) == (7, 7)
        point = cells_peer.grid_point(kit_cell)
        assert (point.slew, point.load) == (kit_cell.index_1[3], kit_cell.index_2[3])


def test_grid_without_the_index_fails(kit_header):
    import dataclasses

    _, _, kit_cells = kit_header
    kit_cell = kit_cells[INVERTER]
    four = dataclasses.replace(kit_cell, index_1=kit_cell.index_1[:4], index_2=kit_cell.index_2[:4])
    assert cells_peer.grid_point(four) == arcs.Point(kit_cell.index_1[3], kit_cell.index_2[3])
    for short in (dataclasses.replace(kit_cell, index_1=kit_cell.index_1[:3]),
                  dataclasses.replace(kit_cell, index_2=kit_cell.index_2[:3])):
        with pytest.raises(cells_peer.PeerError, match="has no index 3"):
            cells_peer.grid_point(short)


def numbers_in(text):
    return [float(word) for word in text.split()]


@pytest.mark.parametrize("name", list(cell_table.load()))
def test_run_has_the_engine_deck_ramp_window_step_and_thresholds(kit_header, name):
    table, header, kit_cells = kit_header
    cell, kit_cell = table[name], kit_cells[name]
    arc = cell.arcs[0]
    run = cells_peer.peer_run("run", cell, header, kit_cell, CORNER, kit.cell_subckt(name))
    deck = arcs.arc_job("job", cell, arc, arc.side_states[0], header, [cells_peer.grid_point(kit_cell)],
                        kit_cell.index_2[-1], CORNER).deck
    related, pin = arc.related_pin.lower(), arc.pin.lower()

    pulse = re.search(r"alter @vin\[pulse\] = \[ (.*) \]", deck)[1]
    start, ramp, width, period = run.pulse
    assert numbers_in(pulse) == [0.0, 1.8, start, ramp, ramp, width, period]
    assert numbers_in(re.search(r"(?m)^tran (.*)$", deck)[1]) == [run.max_step, run.window, 0.0, run.max_step]
    assert float(re.search(r"alter cload c = (\S+)", deck)[1]) == run.load

    # the delay of the rising output and the transition of the falling one
    delay = "delay_in_rise" if arc.timing_sense == "positive_unate" else "delay_in_fall"
    assert re.search(rf"meas tran {delay} trig v\({related}\) val=(\S+) {run.input_edge}=1 targ v\({pin}\) val=(\S+) rise=1",
                     deck).groups() == tuple(f"{level:g}" for level in run.levels[:2])
    assert re.search(rf"meas tran slew_fall trig v\({pin}\) val=(\S+) fall=1 targ v\({pin}\) val=(\S+) fall=1",
                     deck).groups() == tuple(f"{level:g}" for level in run.levels[2:])
    for side, level in run.side:
        assert re.search(rf"(?m)^v{side.lower()} {side.lower()} 0 (\S+)$", deck)[1] == f"{level:g}"
    assert len(run.side) == len(arc.side_states[0])


def test_circuit_is_built_from_the_engine_includes_and_subcircuit(kit_header):
    peer.load_shared()
    from InSpice.Spice.Simulator import Simulator

    table, header, kit_cells = kit_header
    name = "sky130_fd_sc_hd__mux2_1"
    subckt = kit.cell_subckt(name)
    run = cells_peer.peer_run("mux", table[name], header, kit_cells[name], CORNER, subckt)
    lines = str(cells_peer.simulation(Simulator.factory(simulator="ngspice-subprocess"), run)).splitlines()
    for line in kit.models("tt").lines():
        assert line.replace('"', "") in lines
    text = "\n".join(lines)
    assert subckt.strip() in text
    start, ramp, width, period = run.pulse
    for line in ("Vpwr vpwr 0 1.8", "Va1 a1 0 0.0", "Vs s 0 0.0", f"Xdut a0 a1 s 0 0 vpwr vpwr x {name}",
                 f"Cload x 0 {run.load!r}", f"Vin a0 0 DC 0V PULSE(0V 1.8V {start!r}s {ramp!r}s {ramp!r}s {width!r}s {period!r}s)",
                 ".options TEMP = 25.0C", ".options num_threads = 1"):
        assert line in lines
    assert any(line.startswith(".save ") and "v(a0)" in line and "v(x)" in line for line in lines)


# the check, with made-up runs

class MadeUpEngine:
    workers = 2

    def __init__(self, results):
        self.results = results
        self.jobs = []

    def run(self, jobs):
        self.jobs.extend(jobs)
        return [self.results.get(job.name.split("/")[0], engine_result()) for job in jobs]


def test_check_runs_inspice_only_where_the_engine_settled(monkeypatch):
    asked = []
    monkeypatch.setattr(peer, "run", lambda simulator, runs, simulate: asked.extend(runs) or [
        {"ok": True, "wave": {"cell_rise": 1.14e-10, "fall_transition": 4.8e-11}, "seconds": 0.5,
         "inspice": "1.6.3.3", "ngspice": "ngspice-45", "library": engine.LIBRARY} for _ in runs])
    simulator = MadeUpEngine({"sky130_fd_sc_hd__buf_4": engine_result(settled=0)})
    result = cells_peer.check(simulator, "plain", CORNER, [INVERTER, "sky130_fd_sc_hd__buf_4"])
    assert [run.cell for run in asked] == [INVERTER]
    assert [job.name for job in simulator.jobs] == [f"{INVERTER}/tt_025C_1v80/A_Y_negative_unate/state0/peer",
                                                    "sky130_fd_sc_hd__buf_4/tt_025C_1v80/A_X_positive_unate/state0/peer"]
    assert not result["ok"] and len(result["failures"]) == 2
    assert result["failures"][0].startswith("sky130_fd_sc_hd__buf_4 cell_rise not compared: the engine's run failed: "
                                            "the point did not settle")
    assert result["inspice"] == "1.6.3.3" and result["cells"][1]["peer_seconds"] is None


def test_check_fails_on_a_differing_figure(monkeypatch):
    monkeypatch.setattr(peer, "run", lambda simulator, runs, simulate: [
        {"ok": True, "wave": {"cell_rise": 1.14e-10 * 1.011, "fall_transition": 4.8e-11}, "seconds": 0.5} for _ in runs])
    result = cells_peer.check(MadeUpEngine({}), "plain", CORNER, [INVERTER])
    assert result["failures"] == [f"{INVERTER} cell_rise differs by +1.1000%, over 1%"]
    assert "MISS" in "\n".join(cells_peer.lines(result))


def test_check_refuses_an_unknown_netlist_and_cell():
    with pytest.raises(cells_peer.PeerError, match="netlist kind 'layout'"):
        cells_peer.check(MadeUpEngine({}), "layout", CORNER, [INVERTER])
    with pytest.raises(cell_table.CellTableError, match="sky130_fd_sc_hd__nand3_1 not in the cell table"):
        cells_peer.check(MadeUpEngine({}), "plain", CORNER, ["sky130_fd_sc_hd__nand3_1"])


def test_command_fails_at_a_corner_without_a_kit_liberty(capsys):
    assert cli.main(["cells-peer", "--corner", "tt_027C_1v80", "--no-cache"]) == 1
    assert "no Liberty file for corner 'tt_027C_1v80'" in capsys.readouterr().err


# real runs

def test_missing_inspice_is_a_failure(monkeypatch, tmp_path, kit_header):
    monkeypatch.setitem(sys.modules, peer.SHARED_MODULE, None)
    outcome = cells_peer.simulate(inverter_run(kit_header), engine.LIBRARY, tmp_path)
    assert not outcome["ok"] and outcome["wave"] is None
    assert outcome["error"].startswith("InSpice cannot be imported: ModuleNotFoundError")


# a .temp card is used because InSpice writes its .options TEMP after the subcircuit, and .temp wins over it
def test_run_at_the_wrong_temperature_fails_on_its_read_back(tmp_path, kit_header):
    run = inverter_run(kit_header, kit.cell_subckt(INVERTER) + "\n.temp 37")
    outcome = peer.isolated(run, engine.LIBRARY, str(tmp_path / "run"), simulate=cells_peer.simulate)
    assert not outcome["ok"] and outcome["wave"] is None
    assert "ngspice ran an analysis at TEMP = 37 C but the job asks for 25 C" in outcome["error"]
    assert ".options TEMP = 25.0C" in (tmp_path / "run" / "deck.sp").read_text().splitlines()


@pytest.mark.slow
def test_inspice_agrees_with_the_engine_on_inv_2(simulator):
    result = cells_peer.check(simulator, "plain", CORNER, [INVERTER])
    assert result["ok"], result["failures"]
    rows = {row["figure"]: row for row in result["rows"]}
    assert 90e-12 < rows["cell_rise"]["peer_s"] < 140e-12 and 35e-12 < rows["fall_transition"]["peer_s"] < 60e-12
    assert all(abs(row["difference_pct"]) <= cells_peer.LIMIT_PCT for row in rows.values())
    [cell] = result["cells"]
    assert (cell["slew"], cell["load"]) == (0.122474, 0.012873) and cell["peer_seconds"] > 0
    assert result["inspice"] == "1.6.3.3" and result["ngspice"].startswith("ngspice-")
    assert (simulator.run_root / "peer").is_dir()
