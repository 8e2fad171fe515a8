import pytest

from urchin_ring.liberty import reader
from urchin_ring.simulation import corners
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
