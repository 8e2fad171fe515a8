from pathlib import Path

from . import cell_table, grid, leakage, power
from .. import paths
from ..liberty import writer


def library_name(netlist, corner):
    return f"urchin_ring_cells__{netlist}__{corner}"


def path(netlist, corner):
    return paths.ROOT / "liberty" / f"{library_name(netlist, corner)}.lib"


def rail(pg_pins, kind):
    """The cell's primary power or ground pin."""
    found = [name for name, pg_type in pg_pins.items() if pg_type == f"primary_{kind}"]
    if len(found) != 1:
        raise writer.WriterError(f"the kit gives {len(found)} primary_{kind} pins, not one")
    return found[0]


def timing_tables(run, arc, header):
    """The four tables of one arc in library units, delays by time unit and transitions through the derate."""
    convert = {"cell_rise": header.time, "cell_fall": header.time,
               "rise_transition": header.table_slew, "fall_transition": header.table_slew}
    return [{"name": name, "rows": [[convert[name](value) for value in row] for row in run.table(arc, name)]}
            for name in cell_table.TABLES]


# output limits

TRANSITIONS = ("rise_transition", "fall_transition")


class OverLimit(writer.WriterError):
    """A transition table past max_transition at the grid's smallest load, which leaves its cell out."""

    def __init__(self, table, slew, load, transition, max_transition):
        super().__init__(f"{table} is {transition:g} at slew {slew:g} and the smallest load {load:g}, "
                         f"past max_transition {max_transition:g}")
        self.figures = {"table": table, "slew": slew, "load": load, "transition": transition,
                        "max_transition": max_transition}


def check_table(index_1, index_2, label, rows):
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise writer.WriterError(f"{label} is not {len(index_1)} by {len(index_2)}")
    for row in rows:
        for value in row:
            writer.check(value)


def rows_up_to(index_1, rows, slew):
    """Rows of the grid slews up to a slew, and the row interpolated at that slew when it lies between two."""
    kept = [(x, row) for x, row in zip(index_1, rows) if x <= slew]
    if kept[-1][0] < slew:
        last = len(kept) - 1
        share = (slew - index_1[last]) / (index_1[last + 1] - index_1[last])
        kept.append((slew, [(1 - share) * low + share * high for low, high in zip(rows[last], rows[last + 1])]))
    return kept


def max_capacitance(index_1, index_2, tables, max_transition):
    """The first load at which any (label, rows) table passes max_transition at a slew up to it, and what sets it.

    Bilinear interpolation is linear in slew between grid slews, so the worst slew at any load is a grid slew or
    max_transition itself, and the crossing of each row is exact. Where no row passes the limit, the grid's largest
    load is kept and no table is named.
    """
    grid.check_axis(index_1, "index_1")
    grid.check_axis(index_2, "index_2")
    writer.check(max_transition)
    if max_transition <= 0:
        raise writer.WriterError(f"max_transition {max_transition:g} is not above zero")
    if index_1[-1] < max_transition:
        raise writer.WriterError(f"the grid's largest slew {index_1[-1]:g} is below max_transition {max_transition:g}")
    if index_1[0] > max_transition:
        raise writer.WriterError(f"the grid's smallest slew {index_1[0]:g} is above max_transition {max_transition:g}")
    if index_2[0] <= 0:
        raise writer.WriterError(f"the grid's smallest load {index_2[0]:g} is not above zero")
    if not tables:
        raise writer.WriterError("no transition table to limit the load")

    load, setter, over = index_2[-1], None, []
    for label, rows in tables:
        check_table(index_1, index_2, label, rows)
        for slew, row in rows_up_to(index_1, rows, max_transition):
            if row[0] > max_transition:
                over.append((row[0], label, slew))
                continue
            for j in range(len(index_2) - 1):
                if row[j + 1] > max_transition:
                    share = (max_transition - row[j]) / (row[j + 1] - row[j])
                    crossing = index_2[j] + share * (index_2[j + 1] - index_2[j])
                    if crossing < load:
                        load, setter = crossing, (label, slew)
                    break
    if over:
        transition, label, slew = max(over)
        raise OverLimit(label, slew, index_2[0], transition, max_transition)

    # rounded down, so that the written load stays inside the crossing
    return writer.rounded_down(load), setter


def timing_groups(run, header, pin):
    return [{"related_pin": arc.related_pin, "timing_sense": arc.timing_sense, "timing_type": arc.timing_type,
             "tables": timing_tables(run, arc, header)} for arc in run.cell.arcs if arc.pin == pin]


def output_limit(run, header, pin, timing):
    tables = [(f"{group['related_pin']} to {pin} {table['name']}", table["rows"])
              for group in timing for table in group["tables"] if table["name"] in TRANSITIONS]
    return max_capacitance(run.index_1, run.index_2, tables, header.default_max_transition)


def output_limits(run, header):
    """max_capacitance of every output, and the table and slew that set it (None where the largest load is kept)."""
    return {pin: output_limit(run, header, pin, timing_groups(run, header, pin)) for pin in run.cell.outputs}


def leakage_data(run, header):
    """Leakage of every input state with its when, and the mean of all states as the cell's default."""
    states = leakage.states(run.cell)
    if len(run.leakage) != len(states):
        raise writer.WriterError(f"{run.cell.name}: {len(run.leakage)} leakage values for {len(states)} input states")
    groups = [{"when": leakage.when(state), "value": header.leakage(watts)} for state, watts in zip(states, run.leakage)]
    return groups, sum(group["value"] for group in groups) / len(groups)


def power_data(run, header, vdd, output):
    return [{"related_pin": pin, "tables": [{"name": name, "rows": [[header.energy(value) for value in row] for row in rows]}
                                            for name, rows in found.items()]}
            for pin, found in power.tables(run, header, vdd, output).items()]


def cell_data(run, header, vdd):
    cell, kit_cell = run.cell, run.kit_cell
    pins = []
    for pin in cell.inputs:
        rise, fall = (header.capacitance(run.capacitance[pin][edge]) for edge in ("rise", "fall"))
        pins.append({"name": pin, "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2})
    outputs = []
    for pin, function in cell.outputs.items():
        timing = timing_groups(run, header, pin)
        limit, _ = output_limit(run, header, pin, timing)
        outputs.append({"name": pin, "function": function, "timing": timing, "max_capacitance": limit,
                        "internal_power": power_data(run, header, vdd, pin)})
    leakage_power, cell_leakage_power = leakage_data(run, header)
    short = cell.name.removeprefix("sky130_fd_sc_hd__")
    return {"name": cell.name, "template": f"urchin_{short}", "power_template": f"urchin_power_{short}",
            "leakage_power": leakage_power, "cell_leakage_power": cell_leakage_power,
            "area": kit_cell.area, "footprint": kit_cell.footprint,
            "pg_pins": [{"name": name, "type": pg_type} for name, pg_type in kit_cell.pg_pins.items()],
            "power": rail(kit_cell.pg_pins, "power"), "ground": rail(kit_cell.pg_pins, "ground"),
            "index_1": run.index_1, "index_2": run.index_2, "inputs": pins, "outputs": outputs}


def render(header, runs, netlist, corner, command):
    """The Liberty text of the written cells, in the order given."""
    data = [cell_data(run, header, corner.vdd) for run in runs]
    used = {pg["name"] for cell in data for pg in cell["pg_pins"]}
    missing = used - set(header.voltage_map)
    if missing:
        raise writer.WriterError(f"the kit's voltage_map has no {', '.join(sorted(missing))}")
    voltage_map = [(name, volts / header.voltage_v) for name, volts in header.voltage_map.items() if name in used]
    return writer.render("cells.lib.j2", library=library_name(netlist, corner.name), command=command, netlist=netlist,
                         header=header, voltage_map=voltage_map, cells=data)


def write(text, netlist, corner, folder=None):
    target = (Path(folder) / f"{library_name(netlist, corner.name)}.lib") if folder else path(netlist, corner.name)
    return writer.write(text, target)
