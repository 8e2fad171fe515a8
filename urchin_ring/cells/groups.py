from pathlib import Path

from . import cell_table, leakage, power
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
        timing = [{"related_pin": arc.related_pin, "timing_sense": arc.timing_sense, "timing_type": arc.timing_type,
                   "tables": timing_tables(run, arc, header)} for arc in cell.arcs if arc.pin == pin]
        outputs.append({"name": pin, "function": function, "timing": timing,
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
