import json
import math
import re
from pathlib import Path

import jinja2

from . import datasheet, enable, fit, macro, macro_check, sweep
from .. import paths, pending
from ..cells import grid
from ..simulation import netlist

SETTINGS = sweep.CONTROL_SWEEP

# first window after the EN ramp, in settled periods, doubled while OUT shows fewer than three edges
WINDOW_PERIODS = 3

PENDING_ROW = "urchin:verilog:{vctrl}/{corner}"
TABLE_NAMES = ("latency", "first_half", "second_half", "half")
TEMPLATES = Path(__file__).resolve().parent / "templates"


class VerilogError(Exception):
    pass


def millivolts(vctrl):
    return round(vctrl * 1000)


def vctrl_name(vctrl):
    hundredths = round(vctrl * 100)
    return f"{hundredths // 100}v{hundredths % 100:02d}"


def model_path(folder=None):
    return Path(folder or paths.ROOT / "models") / f"{netlist.MACRO}.v"


def sdf_path(corner, vctrl, folder=None):
    return Path(folder or paths.ROOT / "models") / f"{netlist.MACRO}__{corner}__{vctrl_name(vctrl)}.sdf"


def summary_path(corner):
    return paths.BUILD / "verilog" / corner / "verilog.json"


def first_edges(engine, corner, header, text, periods, step_share=1.0, edges=enable.EDGES, window_periods=WINDOW_PERIODS):
    """The first OUT edges after EN rises at every setting, at the datasheet's EN ramp and load, each run at its band's
    step times step_share."""
    slew, load = enable.stated_point(header)
    found, failures = {}, []
    for vctrl in SETTINGS:
        period = periods[vctrl]
        run = enable.EnableRun(corner, header, text, ((), ()), vctrl=vctrl, step=step_share * sweep.band(period)[1],
                               window=enable.WINDOW_S + window_periods * period, transitions=False, edges=edges)
        figures = enable.run_points(engine, run, [(slew, load)], f"first/{vctrl:g}")
        if run.failures:
            failures += run.failures
            continue
        found[vctrl] = figures[slew, load] | {"step_s": run.step, "window_doublings": run.doublings}
    return found, failures


def committed_periods(corner):
    """Settled periods of the sweep, from the committed model, whose knots are the sweep points."""
    model = fit.load(datasheet.model_path(corner), corner.name, corner.vdd, corner.temp, sweep.LOAD)
    missing = [vctrl for vctrl in SETTINGS if not any(abs(vctrl - knot) < 1e-9 for knot in model.knots)]
    if missing:
        raise VerilogError(f"the committed model has no knot at {', '.join(f'{vctrl:g} V' for vctrl in missing)}")
    return {vctrl: 1 / model.frequency(vctrl) for vctrl in SETTINGS}


def liberty_delays(corner, slew, load, path=None):
    """Both EN to OUT delays of the committed macro Liberty at one point, in seconds, and the entries that give them."""
    found = macro_check.read(path or macro.path(corner.name))
    groups = macro_check.en_groups(found, corner.name, "")
    delays = {}
    for edge, group in groups.items():
        table = group.tables[f"cell_{edge}"]
        values = macro_check.seconds(table, found.header)
        i = grid.interval(table.slews, slew, "EN transition")
        j = grid.interval(table.loads, load, "OUT load")
        delays[edge] = {"delay_s": grid.bilinear(table.slews, table.loads, values, slew, load),
                        "slews": table.slews[i:i + 2], "loads": table.loads[j:j + 2],
                        "entries": [[values[i + a][j + b] for b in (0, 1)] for a in (0, 1)]}
    return delays


def entry(corner, vctrl, figures, period, liberty=None):
    """One row of the model's table, in ps; at the Liberty's own setting both delays are the Liberty's."""
    first, second = figures["delay_first"], figures["delay_second"]
    if liberty is not None:
        first, second = liberty[figures["first_edge"]]["delay_s"], liberty[enable.other(figures["first_edge"])]["delay_s"]
    return {"corner": corner.name, "vctrl": vctrl, "vctrl_mv": millivolts(vctrl), "first_edge": figures["first_edge"],
            "latency_ps": first * 1e12, "second_ps": second * 1e12, "first_half_ps": (second - first) * 1e12,
            "second_half_ps": (figures["delay_third"] - figures["delay_second"]) * 1e12, "half_ps": period / 2 * 1e12,
            "from_liberty": liberty is not None}


def ps(value):
    return f"{value:.3f}"


TABLE_ENTRY = re.compile(r'(?:if|else if) \(CORNER == "([^"]*)" && VCTRL_MV == (-?\d+)\) begin : table_entry\s*'
                         r'initial begin\s*' + r"".join(rf"{name} = ([^;\s]*);\s*" for name in TABLE_NAMES) + r"end\s*end")
TABLE_HEADER = re.compile(r"begin : table_entry")


def table(text):
    """Entries of a rendered model by corner and mV, each in ps as printed."""
    found = {}
    matches = TABLE_ENTRY.findall(text)
    if len(matches) != len(TABLE_HEADER.findall(text)) or not matches:
        raise VerilogError(f"the model holds {len(TABLE_HEADER.findall(text))} table entries, of which {len(matches)} read")
    for corner, millivolts, *values in matches:
        key = (corner, int(millivolts))
        if key in found:
            raise VerilogError(f"the model holds {corner} at {millivolts} mV twice")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise VerilogError(f"the entry of {corner} at {millivolts} mV holds {values}") from None
        if not all(math.isfinite(number) and number > 0 for number in numbers):
            raise VerilogError(f"the entry of {corner} at {millivolts} mV holds {values}")
        found[key] = dict(zip(TABLE_NAMES, numbers))
    return found


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    env.filters["ps"] = ps
    return env


def path_delays(row):
    """(rise, fall) of the EN to OUT path in ps: the first edge's latency and the second's."""
    by_edge = {row["first_edge"]: row["latency_ps"], enable.other(row["first_edge"]): row["second_ps"]}
    return by_edge["rise"], by_edge["fall"]


def render_model(entries, command):
    if not entries:
        raise VerilogError("no setting to write")
    rest = {"fall": 1, "rise": 0}[entries[0]["first_edge"]]
    if any(row["first_edge"] != entries[0]["first_edge"] for row in entries):
        raise VerilogError("the first OUT edge differs between settings")
    default = next((row for row in entries if row["from_liberty"]), entries[0])
    rise, fall = path_delays(default)
    return environment().get_template("urchin_vco.v.j2").render(command=command, entries=entries, default=default, rest=rest,
                                                                 default_rise=rise, default_fall=fall)


def render_sdf(row, corner, command):
    rise, fall = path_delays(row)
    return environment().get_template("urchin_vco.sdf.j2").render(command=command, vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}",
                                                                   rise=rise, fall=fall)


def unlisted(corner, settings, text):
    rows = set(pending.keys(text))
    return [vctrl for vctrl in settings if PENDING_ROW.format(vctrl=vctrl_name(vctrl), corner=corner) not in rows]


def write(entries, corner, command, folder=None):
    written = [model_path(folder)]
    written[0].parent.mkdir(parents=True, exist_ok=True)
    written[0].write_text(render_model(entries, command))
    for row in entries:
        target = sdf_path(corner.name, row["vctrl"], folder)
        target.write_text(render_sdf(row, corner, command))
        written.append(target)
    return written


def build(engine, corner, record, folder=None, left_out=()):
    """First-edge runs at every setting, the model's table and the SDF of every setting."""
    header = macro.macro_header(corner)
    slew, load = enable.stated_point(header)
    summary = {"corner": corner.name, "run": record, "slew": slew, "load": load, "failures": [], "left_out": list(left_out)}
    periods = committed_periods(corner)
    runs, failures = first_edges(engine, corner, header, netlist.flat(), periods)
    summary["failures"] += failures
    summary["runs"] = {f"{vctrl:g}": figures for vctrl, figures in runs.items()}
    liberty = liberty_delays(corner, slew, load)
    summary["liberty"] = liberty
    entries = [entry(corner, vctrl, runs[vctrl], periods[vctrl], liberty if abs(vctrl - enable.VCTRL) < 1e-9 else None)
               for vctrl in SETTINGS if vctrl in runs and vctrl not in left_out]
    summary["entries"] = entries
    missing = unlisted(corner.name, left_out, pending.path().read_text())
    summary["failures"] += [f"VCTRL {vctrl:g} V is left out without the pending row "
                            f"{PENDING_ROW.format(vctrl=vctrl_name(vctrl), corner=corner.name)}" for vctrl in missing]
    if summary["failures"] and not folder:
        folder = summary_path(corner.name).parent
    command = f"urchin verilog --corner {corner.name}"
    summary["written"] = [str(item) for item in write(entries, corner, command, folder)] if entries else []
    where = summary_path(corner.name)
    where.parent.mkdir(parents=True, exist_ok=True)
    where.write_text(json.dumps(summary, indent=1) + "\n")
    return summary
