import shutil

import pytest
from liberty.parser import parse_liberty

from test_cell_liberty import filled, plain
from urchin_ring import cli, paths
from urchin_ring.cells import cell_table, library
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners, engine
from urchin_ring.cells.library import LibraryError, check_corner, unlisted

INVERTER = "sky130_fd_sc_hd__inv_2"
BUFFER = "sky130_fd_sc_hd__buf_4"


def cell(name, written):
    return {"name": name, "written": written}


# pending rows of left-out cells

def test_written_cell_never_named():
    assert unlisted("plain", [cell(INVERTER, True)], "") == []
    assert unlisted("plain", [cell(INVERTER, True)], f"urchin:cells_plain:{INVERTER} kept anyway\n") == []


def test_left_out_cell_with_row():
    text = f"# cells\nurchin:cells_plain:{BUFFER} grid does not converge\n"
    assert unlisted("plain", [cell(INVERTER, True), cell(BUFFER, False)], text) == []


def test_left_out_cell_without_row():
    text = f"urchin:cells_plain:{INVERTER} grid does not converge\n"
    assert unlisted("plain", [cell(INVERTER, False), cell(BUFFER, False)], text) == [BUFFER]


def test_row_of_other_netlist():
    text = f"urchin:cells_extracted:{BUFFER} grid does not converge\n"
    assert unlisted("plain", [cell(BUFFER, False)], text) == [BUFFER]


# corner of the kit header

@pytest.fixture(scope="module")
def header():
    return reader.read(reader.kit_liberty("tt_025C_1v80"), [INVERTER])[0]


def test_kit_header_matches(header):
    check_corner(header, corners.KIT_REFERENCE)


@pytest.mark.parametrize("name", ["tt_027C_1v80", "tt_025C_1v60"])
def test_kit_header_other_corner(header, name):
    with pytest.raises(LibraryError, match=name):
        check_corner(header, corners.parse(name))


# where a run writes its Liberty

COMMITTED = "liberty/urchin_ring_cells__plain__tt_025C_1v80.lib"
SCRATCH = "build/cells/plain/tt_025C_1v80/urchin_ring_cells__plain__tt_025C_1v80.lib"


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A project root holding the cell table, a pending list and a committed Liberty."""
    (tmp_path / "cells").mkdir()
    shutil.copy(paths.ROOT / cell_table.TABLE, tmp_path / cell_table.TABLE)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("urchin:release  not built yet\n")
    (tmp_path / "liberty").mkdir()
    (tmp_path / COMMITTED).write_text("committed\n")
    monkeypatch.setattr(paths, "root", lambda: tmp_path)
    return tmp_path


def slow(arc, table, x, y):
    """Transitions past 1.5 ns from the smallest load, rising the furthest."""
    return (1.6 if table == "rise_transition" else 1.55) * 1e-9 + y * 1e-9


def made_up(monkeypatch, failed=(), over=()):
    """characterise gives filled runs, with a failure for each failed cell and slow transitions for each cell over."""
    def characterise(engine, header, kit_cells, table, corner, names, subckts=None):
        runs = {name: filled(name, kit_cells[name], table[name], transition=slow if name in over else None)
                for name in names}
        for name in failed:
            runs[name].failures.append(f"{name}/tt_025C_1v80/capacitance/A: ngspice stopped")
            runs[name].done = False
        return runs
    monkeypatch.setattr(library.characterise, "characterise", characterise)


def build(names=None, folder=None):
    return library.build(None, "plain", corners.KIT_REFERENCE, {"command": "made up"}, names, folder)


def written_cells(path):
    return [plain(cell.args)[0] for cell in parse_liberty(path.read_text()).get_groups("cell")]


def test_whole_run_replaces_the_committed_file(checkout, monkeypatch):
    made_up(monkeypatch)
    data = build()
    assert data["refused"] == []
    assert data["liberty"] == str(checkout / COMMITTED)
    assert written_cells(checkout / COMMITTED) == list(cell_table.load())
    assert not (checkout / SCRATCH).exists()


def test_run_of_one_cell_keeps_the_committed_file(checkout, monkeypatch):
    made_up(monkeypatch)
    data = build([INVERTER])
    assert (checkout / COMMITTED).read_text() == "committed\n"
    assert data["liberty"] == str(checkout / SCRATCH)
    assert written_cells(checkout / SCRATCH) == [INVERTER]
    assert data["refused"] == ["the run covers 1 of the 6 cells of the cell table"]


@pytest.mark.parametrize("row", [True, False])
def test_run_with_a_failed_cell_keeps_the_committed_file(checkout, monkeypatch, row):
    # a pending row does not cover a failure
    if row:
        (checkout / "signoff" / "pending").write_text(f"urchin:cells_plain:{BUFFER}  grid does not converge\n")
    made_up(monkeypatch, failed=[BUFFER])
    data = build()
    assert (checkout / COMMITTED).read_text() == "committed\n"
    assert data["liberty"] == str(checkout / SCRATCH)
    assert BUFFER not in written_cells(checkout / SCRATCH)
    assert data["refused"] == [f"{BUFFER} failed"] + ([] if row else [f"{BUFFER} left out without a pending row"])


def test_run_to_a_named_folder(checkout, monkeypatch, tmp_path_factory):
    made_up(monkeypatch, failed=[BUFFER])
    folder = tmp_path_factory.mktemp("out")
    data = build([INVERTER, BUFFER], folder)
    assert data["liberty"] == str(folder / "urchin_ring_cells__plain__tt_025C_1v80.lib")
    assert written_cells(folder / "urchin_ring_cells__plain__tt_025C_1v80.lib") == [INVERTER]
    assert (checkout / COMMITTED).read_text() == "committed\n"


def test_cell_over_the_output_limit_with_its_row(checkout, monkeypatch):
    (checkout / "signoff" / "pending").write_text(f"urchin:cells_plain:{INVERTER}  transition past 1.5 ns\n")
    made_up(monkeypatch, over=[INVERTER])
    data = build()
    entry = next(entry for entry in data["cells"] if entry["name"] == INVERTER)
    assert not entry["written"]
    assert entry["output_limits"] is None
    assert entry["over_limit"] == {"table": "A to Y rise_transition", "slew": 1.5, "load": 0.0005,
                                   "transition": pytest.approx(1.6005), "max_transition": 1.5}
    assert data["refused"] == []
    assert written_cells(checkout / COMMITTED) == [name for name in cell_table.load() if name != INVERTER]


def test_cell_over_the_output_limit_without_its_row(checkout, monkeypatch):
    made_up(monkeypatch, over=[INVERTER])
    data = build()
    assert data["refused"] == [f"{INVERTER} left out without a pending row"]
    assert (checkout / COMMITTED).read_text() == "committed\n"
    assert INVERTER not in written_cells(checkout / SCRATCH)


def test_summary_lists_each_output_limit(checkout, monkeypatch):
    made_up(monkeypatch)
    data = build()
    entry = next(entry for entry in data["cells"] if entry["name"] == INVERTER)
    assert entry["output_limits"] == {"Y": {"max_capacitance": 0.331431, "table": None, "slew": None}}
    assert entry["over_limit"] is None


def test_cells_command_prints_where_and_why(checkout, monkeypatch, capsys):
    made_up(monkeypatch, over=[INVERTER])
    monkeypatch.setattr(engine.Engine, "ngspice_version", lambda self: "ngspice-test")
    code = cli.main(["cells", "--cell", INVERTER, "--cell", BUFFER, "--no-cache", "--jobs", "1"])
    printed = capsys.readouterr()
    assert code == 1
    assert printed.out == f"{checkout / SCRATCH}\n"
    assert printed.err.splitlines() == [
        f"urchin: the run covers 2 of the 6 cells of the cell table; {INVERTER} left out without a pending row, "
        "so the Liberty is written under build/ and liberty/ is kept",
        f"urchin: {INVERTER} is left out, A to Y rise_transition is 1.6005 ns at slew 1.5 ns and the smallest load "
        "0.0005 pF, past max_transition 1.5 ns",
        f"urchin: {INVERTER} left out of the Liberty but not on signoff/pending"]
