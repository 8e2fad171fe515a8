import dataclasses
import json
import math

from pathlib import Path

from . import enable, fit, macro, peer, sweep
from .. import paths
from ..simulation import corners

SUPPLY_SWEEP = (1.5, 1.6, 1.7, 1.8, 1.9, 2.0)
SUPPLY_VCTRL = 0.9
KVCO_STEP = 0.05


def settings(corner):
    control = [(corner, vctrl) for vctrl in sorted(fit.GRID + fit.UNSEEN + fit.PROBES)]
    supply = [(supplied(corner, vdd), SUPPLY_VCTRL) for vdd in SUPPLY_SWEEP]
    return list(dict.fromkeys(control + supply))


def supplied(corner, vdd):
    return corner if math.isclose(vdd, corner.vdd) else dataclasses.replace(corner, vdd=vdd)


def model_path(corner):
    return paths.ROOT / "models" / f"vco_fit__{corner.name}.json"


def entry(point):
    data = {"vctrl": point.vctrl, "vdd": point.corner.vdd, "ok": point.ok, "error": point.error, "band": point.band,
            "predicted_period_s": point.predicted_period, "window_s": point.window, "max_step_s": point.max_step,
            "window_doublings": point.window_doublings, "step_halvings": point.step_halvings, "runs": point.runs,
            "seconds": round(point.seconds, 2), "peak_rss_mb": round(point.peak_rss_mb, 1)}
    if point.ok:
        data |= point.figures(point.corner.vdd)
        data |= {"periods": len(point.settling.periods), "drift": point.settling.drift}
    return data


def grouped(corner, points):
    """Entries of the control sweep, unseen points, probes and supply sweep. The supply sweep shares its
    nominal point with the control sweep."""
    nominal = {round(point.vctrl, 3): entry(point) for point in points if point.corner == corner}
    pick = lambda vctrls: [nominal[vctrl] for vctrl in vctrls]
    supply = {point.corner.vdd: entry(point) for point in points if point.vctrl == SUPPLY_VCTRL}
    return {"points": pick(fit.GRID), "unseen": pick(fit.UNSEEN), "probes": pick(fit.PROBES),
            "supply": [supply[supplied(corner, vdd).vdd] for vdd in SUPPLY_SWEEP]}


def measured(entries):
    return {round(item["vctrl"], 3): item for item in entries if item["ok"]}


def enable_edges(engine, corner, netlist_path):
    """Both OUT edges after EN rises, with the sweep's EN ramp and load, by the thresholds of the kit's Liberty."""
    header = macro.macro_header(corner)
    slew, load = enable.stated_point(header)
    lower, upper = header.slew_levels("rise")
    run = enable.EnableRun(corner, header, Path(netlist_path).read_text(), ((), ()))
    found = enable.run_points(engine, run, [(slew, load)], "datasheet")
    entry = {"vctrl": enable.VCTRL, "ramp_s": sweep.ENABLE_RAMP, "slew_s": sweep.ENABLE_RAMP * (upper - lower),
             "load_f": sweep.LOAD, "thresholds": enable.shares(header), "error": "; ".join(run.failures) or None}
    if entry["error"] is None:
        figures = found[slew, load]
        entry |= {"first_edge": figures["first_edge"], "edges": []}
        for order, edge in zip(enable.ORDER, (figures["first_edge"], enable.other(figures["first_edge"]))):
            entry["edges"].append({"order": order, "edge": edge, "delay_s": figures[f"delay_{order}"],
                                   "transition_s": figures[f"transition_{order}"]})
    return entry


def build(engine, corner, record, netlist_path=None, write_model=False):
    """Sweep the macro at one corner, run the peer sample through InSpice, fit and prove, and return the datasheet's data."""
    netlist_path = netlist_path or sweep.flat_netlist()
    result = sweep.sweep(engine, settings(corner), netlist_path, reference=corner)
    data = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "process": corner.process, "load_f": sweep.LOAD,
            "run": record, "reference_period_s": result["reference_period_s"], "proofs": result["proofs"]}
    data |= grouped(corner, result["points"])
    failures = [f"{item['vctrl']:.3f} V at VPWR {item['vdd']:g} V: {item['error']}"
                for group in ("points", "unseen", "probes", "supply") for item in data[group] if not item["ok"]]
    data["enable"] = enable_edges(engine, corner, netlist_path)
    if data["enable"]["error"]:
        failures.append(f"EN to OUT: {data['enable']['error']}")
    data["peer"] = peer.check(engine, corner, result["points"], netlist_path)
    failures += [f"peer: {failure}" for failure in data["peer"]["failures"]]
    data |= {"fit": None, "holdout": None, "linearity": None, "failures": failures}
    path = model_path(corner)
    shown = path.relative_to(paths.ROOT) if path.is_relative_to(paths.ROOT) else path
    data["committed_model"] = {"path": str(shown), "written": False, "holdout": None, "error": None}

    runs = measured(data["points"] + data["unseen"] + data["probes"])
    grid = measured(data["points"])
    if len(grid) < len(fit.GRID):
        failures.append(f"linearity: {len(fit.GRID) - len(grid)} of the {len(fit.GRID)} control sweep points failed")
    else:
        try:
            data["linearity"] = fit.linearity(grid)
        except fit.FitError as error:
            failures.append(f"linearity: {error}")
    try:
        model, probes = fit.refine(runs)
    except fit.FitError as error:
        failures.append(f"fit: {error}")
        return data

    kvco_at = [round(fit.GRID[0] + KVCO_STEP * index, 3) for index in range(round((fit.GRID[-1] - fit.GRID[0]) / KVCO_STEP) + 1)]
    data["fit"] = {"knots_v": list(model.knots), "probes": probes, "kvco": fit.kvco_table(model, kvco_at)}
    data["holdout"] = fit.holdout(model, runs)
    failures += [f"fit: {failure}" for failure in data["holdout"]["failures"]]

    # the committed model is proved against the same direct runs
    if write_model:
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "load_f": sweep.LOAD, "run": record}
        path.write_text(json.dumps(model.to_dict(meta), indent=1) + "\n")
        data["committed_model"]["written"] = True
    try:
        committed = fit.load(path, corner.name, corner.vdd, corner.temp, sweep.LOAD)
    except fit.FitError as error:
        data["committed_model"]["error"] = str(error)
        failures.append(f"committed model: {error}")
        return data
    data["committed_model"]["holdout"] = fit.holdout(committed, runs)
    failures += [f"committed model: {failure}" for failure in data["committed_model"]["holdout"]["failures"]]
    return data
