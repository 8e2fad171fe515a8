import json
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from .. import paths  # noqa: E402
from ..simulation import provenance  # noqa: E402
from .fit import CURRENT_FLOOR_A, CURRENT_SHARE, FREQUENCY_LIMIT_PCT, REFINE_SHARE  # noqa: E402

CURRENT_LIMIT_PCT = CURRENT_SHARE * 100
PLOTS = {"frequency.png": "Frequency and Kvco against VCTRL", "currents.png": "Bias and supply current against VCTRL",
         "supply.png": "Frequency against VPWR", "errors.png": "Errors of the fit at the unseen points"}


def _engineering(value, unit):
    for factor, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= factor:
            return f"{value / factor:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def memory_line(points):
    """Peak worker memory over the points that were simulated in this run, cached ones carry none."""
    peaks = [point["peak_rss_mb"] for point in points if point.get("runs") and point.get("peak_rss_mb")]
    if not peaks:
        return "No point was simulated in this run, so no worker memory was measured."
    count = f"{len(peaks)} simulated point" + ("s" if len(peaks) != 1 else "")
    return f"Peak resident memory of the workers was {min(peaks):.0f} MB to {max(peaks):.0f} MB over {count}."


def _vctrl(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def _at(entries, vctrl):
    for entry in entries:
        if abs(entry["vctrl"] - vctrl) < 1e-6:
            return entry
    return None


def _settled(entries):
    return [entry for entry in entries if entry["ok"]]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _missing(what, data):
    failures = data.get("failures") or []
    if not failures:
        return [f"{what}, and the run recorded no failure that explains it."]
    return [f"{what}. The run recorded these failures:", "", *[f"- {failure}" for failure in failures]]


def _plot_gaps(data):
    gaps = {}
    if not _settled(data["points"]):
        gaps["frequency.png"] = gaps["currents.png"] = "no point of the control sweep settled"
    if not data["supply"]:
        gaps["supply.png"] = "no point of the supply sweep was run"
    elif not _settled(data["supply"]):
        gaps["supply.png"] = "no point of the supply sweep settled"
    holdout = data.get("holdout")
    if not holdout:
        gaps["errors.png"] = "no proof was made at unseen points"
    elif not any("frequency_error_pct" in point for point in holdout["points"]):
        gaps["errors.png"] = "no unseen point was run"
    return gaps


def _figure(name, data):
    reason = _plot_gaps(data).get(name)
    if reason:
        return [f"`{name}` is not drawn because {reason}."]
    return [f"![{PLOTS[name]}]({name})"]


def _header(data, full):
    lines = [f"# urchin_vco datasheet at {data['corner']}", "",
             f"VPWR {data['vdd']:g} V, {data['temp']:g} C, process {data['process']}, {data['load_f'] * 1e15:g} fF on OUT. "
             + provenance.run_line(data["run"]), "",
             "urchin_vco is a five-stage current-starved ring oscillator on sky130A. VCTRL sets the current of every stage "
             "and with it the frequency. Every figure here comes from ngspice runs of the schematic netlist."]
    if not full:
        lines += ["", "The full report, with plots, probes, step proofs and the run details of every point, is "
                  f"`datasheet.md` in the build folder of the same run (`build/datasheet/{data['corner']}/`)."]
    return lines


def _sweep_summary(entries, label):
    failed = [entry for entry in entries if not entry["ok"]]
    lines = ["", f"{len(entries) - len(failed)} of {len(entries)} points settled."]
    return lines + [f"- {label(entry)} failed: {entry['error']}" for entry in failed]


def _control(data, full):
    lines = ["## Control sweep", ""]
    points = data["points"]
    if not points:
        return lines + _missing("No point of the control sweep was run", data)

    fit = data.get("fit")
    volts = [point["vctrl"] for point in points]
    lines.append(f"VCTRL is stepped from {_vctrl(min(volts))} V to {_vctrl(max(volts))} V at VPWR {data['vdd']:g} V. "
                 "Frequency is the mean of the last eight periods between rising crossings of OUT at VPWR/2. Bias and supply "
                 "current are averaged over the same whole periods, and power is the supply current times VPWR. "
                 + ("Kvco is read from the fit at the same VCTRL." if fit else "Kvco is left out because no fit was made (see Fit)."))
    lines.append("")

    header = ["VCTRL (V)", "Frequency", *(["Kvco"] if fit else []), "Bias current", "Supply current", "Power"]
    rows = []
    for point in points:
        if not point["ok"]:
            rows.append([_vctrl(point["vctrl"]), "failed", *[""] * (len(header) - 2)])
            continue
        row = [_vctrl(point["vctrl"]), _engineering(point["frequency_hz"], "Hz")]
        if fit:
            slope = _at(fit["kvco"], point["vctrl"])
            row.append(_engineering(slope["kvco_hz_per_v"], "Hz/V") if slope else "not in the fit")
        row += [_engineering(point["bias_current_a"], "A"), _engineering(point["supply_current_a"], "A"),
                _engineering(point["power_w"], "W")]
        rows.append(row)
    lines += _table(header, rows)
    lines += _sweep_summary(points, lambda point: f"{_vctrl(point['vctrl'])} V")

    if full:
        lines += ["", *_figure("frequency.png", data)]
        if fit is None and "frequency.png" not in _plot_gaps(data):
            lines += ["", "`frequency.png` holds the measured points only, because no fit was made."]
        lines += ["", *_figure("currents.png", data)]
    return lines


def _supply(data, full):
    lines = ["## Supply sweep", ""]
    supply = data["supply"]
    if not supply:
        lines += _missing("No point of the supply sweep was run", data)
        return lines + (["", *_figure("supply.png", data)] if full else [])

    volts = [point["vdd"] for point in supply]
    lines += [f"VPWR is stepped from {min(volts):.2f} V to {max(volts):.2f} V at VCTRL {_vctrl(supply[0]['vctrl'])} V, "
              "with figures measured as in the control sweep.", ""]
    rows = []
    for point in supply:
        if point["ok"]:
            rows.append([f"{point['vdd']:.2f}", _engineering(point["frequency_hz"], "Hz"), _engineering(point["bias_current_a"], "A"),
                         _engineering(point["supply_current_a"], "A"), _engineering(point["power_w"], "W")])
        else:
            rows.append([f"{point['vdd']:.2f}", "failed", "", "", ""])
    lines += _table(["VPWR (V)", "Frequency", "Bias current", "Supply current", "Power"], rows)
    lines += _sweep_summary(supply, lambda point: f"VPWR {point['vdd']:.2f} V")
    if full:
        lines += ["", *_figure("supply.png", data)]
    return lines


def _fit(data, full):
    lines = ["## Fit", ""]
    fit = data.get("fit")
    model = data["committed_model"]
    stored = f"The committed model is `{model['path']}`, and " + ("this run wrote it." if model["written"] else "this run did not write it.")
    if fit is None:
        return lines + _missing("No fit was made", data) + ["", stored]

    added = [probe for probe in fit["probes"] if probe["knot"]]
    lines += ["Frequency and supply current are each fitted against VCTRL as a PCHIP interpolation of their natural logarithm "
              "through the knots. Kvco is the derivative of the fitted frequency.", "",
              "Knots (V): " + ", ".join(_vctrl(knot) for knot in fit["knots_v"]) + ".", ""]
    if added:
        places = ", ".join(f"{_vctrl(probe['vctrl'])} V (round {probe['round']})" for probe in added)
        lines.append(f"Knots from probes: {places}. Every other knot is a point of the control sweep.")
    else:
        lines.append("No probe became a knot, so every knot is a point of the control sweep.")
    lines += ["", stored]

    if full and fit["probes"]:
        lines += ["", "### Probes", "",
                  "Refinement is decided on direct runs at the quarter steps between the sweep points, which are never unseen "
                  "points. A probe is compared with half of each proof bound, which is "
                  f"{FREQUENCY_LIMIT_PCT * REFINE_SHARE:g}% for frequency and the current limit given in the table. A probe that misses "
                  "becomes a knot.", ""]
        rows = [[_vctrl(probe["vctrl"]), f"{probe['frequency_error_pct']:+.2f}%", _engineering(probe["current_error_a"], "A"),
                 _engineering(probe["current_limit_a"], "A"), str(probe["round"]), "yes" if probe["knot"] else "no"]
                for probe in fit["probes"]]
        lines += _table(["VCTRL (V)", "Frequency error", "Current error", "Current limit", "Round", "Knot"], rows)
    return lines


def _linearity(data):
    lines = ["## Linearity", ""]
    line = data.get("linearity")
    if line is None:
        return lines + _missing("No linearity figure was computed", data)

    span = f"{_vctrl(line['low_v'])} V to {_vctrl(line['high_v'])} V"
    lines += [f"Both figures refer to the least-squares straight line of frequency against VCTRL over {span} "
              f"({line['points']} points).", ""]
    rows = [["R²", f"coefficient of determination of the least-squares line of frequency against VCTRL over {span}",
             f"{line['r_squared']:.4f}"],
            ["Largest deviation", f"largest deviation of frequency from that line, as a share of the frequency span over {span}",
             f"{line['max_deviation_share']:.2%} at {_vctrl(line['max_deviation_vctrl'])} V"],
            ["Slope", "slope of that line", _engineering(line["slope_hz_per_v"], "Hz/V")],
            ["Intercept", "frequency of that line at VCTRL 0 V", _engineering(line["intercept_hz"], "Hz")]]
    return lines + _table(["Figure", "Definition", "Value"], rows)


def _worst(holdout):
    frequency, current = holdout["worst_frequency"], holdout["worst_current"]
    lines = []
    if frequency:
        lines.append(f"The worst frequency error is {frequency['frequency_error_pct']:+.2f}% at {_vctrl(frequency['vctrl'])} V, "
                     f"against a limit of {FREQUENCY_LIMIT_PCT:g}%.")
    else:
        lines.append("No frequency error was measured.")
    if current:
        lines.append(f"The worst supply current error is {current['current_error_ratio']:.3f} of its bound at "
                     f"{_vctrl(current['vctrl'])} V, against a limit of 1.")
    else:
        lines.append("No supply current error was measured.")
    return " ".join(lines)


def _verdict(holdout):
    if holdout["ok"]:
        return ["The proof passed."]
    return ["The proof failed:", "", *[f"- {failure}" for failure in holdout["failures"]]]


def _series(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _floor_governs(point):
    # at exactly 100 uA the two bounds are equal and the share is taken to govern
    return CURRENT_SHARE * abs(point["current_run_a"]) < CURRENT_FLOOR_A


def _past_limit(percent, limit):
    """A percentage past the limit, printed to as many decimals as it takes to differ from it."""
    for decimals in range(2, 16):
        text = f"{percent:+.{decimals}f}"
        if abs(float(text)) != limit:
            return f"{text}%"
    return f"{percent:+}%"


def _beyond_share(points):
    over = [point for point in points if abs(point["current_error_pct"]) > CURRENT_LIMIT_PCT]
    if not over:
        return f"No relative current error exceeds {CURRENT_LIMIT_PCT:g}%."

    listed = _series([f"{_vctrl(point['vctrl'])} V ({_past_limit(point['current_error_pct'], CURRENT_LIMIT_PCT)})"
                      for point in over])
    rescued = [point for point in over if point["current_error_ratio"] <= 1]
    missed = [point for point in over if point not in rescued]
    if not missed:
        verb = "passes" if len(rescued) == 1 else "pass"
        return f"The relative current error exceeds {CURRENT_LIMIT_PCT:g}% at {listed}, which {verb} only because of the floor."
    sentences = [f"The relative current error exceeds {CURRENT_LIMIT_PCT:g}% at {listed}."]
    if rescued:
        sentences.append(f"The supply current at {_series([_vctrl(point['vctrl']) for point in rescued])} V passes only "
                         "because of the floor.")
    sentences.append(f"The supply current at {_series([_vctrl(point['vctrl']) for point in missed])} V misses its bound.")
    return " ".join(sentences)


def _floor(points):
    compared = [point for point in points if "current_error_pct" in point]
    if not compared:
        return "No unseen point was run, so no supply current was held to its bound."

    governed = [_vctrl(point["vctrl"]) for point in compared if _floor_governs(point)]
    floor = _engineering(CURRENT_FLOOR_A, "A")
    if governed:
        where = f"The {floor} floor governs at {_series(governed)} V."
    else:
        where = f"The {floor} floor governs at no point that was run."
    return f"{where} {_beyond_share(compared)}"


def _proof(data, full):
    lines = ["## Proof at unseen points", ""]
    holdout = data.get("holdout")
    if holdout is None:
        lines += _missing("No proof was made at unseen points", data)
    else:
        volts = [point["vctrl"] for point in holdout["points"]]
        lines += [f"The fit is checked against direct runs at {len(volts)} unseen points from {_vctrl(min(volts))} V to "
                  f"{_vctrl(max(volts))} V, midway between the sweep points and never knots. The frequency error must stay "
                  f"within {FREQUENCY_LIMIT_PCT:g}%. The supply current error is gated over its bound, the larger of "
                  f"{CURRENT_LIMIT_PCT:g}% and {_engineering(CURRENT_FLOOR_A, 'A')}, and that ratio must not exceed 1. The "
                  f"{_engineering(CURRENT_FLOOR_A, 'A')} floor governs below {_engineering(CURRENT_FLOOR_A / CURRENT_SHARE, 'A')}, "
                  f"where {CURRENT_LIMIT_PCT:g}% of the current is less than {_engineering(CURRENT_FLOOR_A, 'A')}, so the table "
                  "gives the relative error beside the gated figure.", ""]
        rows, unrun = [], []
        for point in holdout["points"]:
            if "frequency_error_pct" not in point:
                rows.append([_vctrl(point["vctrl"]), "failed", *[""] * 7, "not run"])
                unrun.append(point)
                continue
            rows.append([_vctrl(point["vctrl"]), _engineering(point["frequency_run_hz"], "Hz"),
                         _engineering(point["frequency_fit_hz"], "Hz"), f"{point['frequency_error_pct']:+.2f}%",
                         _engineering(point["current_run_a"], "A"), _engineering(point["current_fit_a"], "A"),
                         _engineering(point["current_error_a"], "A"), f"{point['current_error_pct']:+.2f}%",
                         f"{point['current_error_ratio']:.3f}", "pass" if point["ok"] else "fail"])
        lines += _table(["VCTRL (V)", "Frequency, run", "Frequency, fit", "Frequency error", "Supply current, run",
                         "Supply current, fit", "Current error", "Relative current error", "Error over bound", "Result"], rows)
        if unrun:
            lines += [""] + [f"- {_vctrl(point['vctrl'])} V was not run: {point['error']}" for point in unrun]
        lines += ["", _floor(holdout["points"]), "", _worst(holdout), "", *_verdict(holdout)]
    if full:
        lines += ["", *_figure("errors.png", data)]

    model = data["committed_model"]
    if model.get("error"):
        lines += ["", f"The committed model `{model['path']}` gave an error: {model['error']}"]
    if model.get("holdout"):
        checked = model["holdout"]
        compared = [point for point in checked["points"] if "current_error_pct" in point]
        beyond = [_beyond_share(compared)] if compared else []
        lines += ["", " ".join([f"The committed model `{model['path']}` was checked against the same runs.", _worst(checked),
                                *beyond]), "",
                  *(["Its proof passed."] if checked["ok"] else ["Its proof failed:", "", *[f"- {failure}" for failure in checked["failures"]]])]
    return lines


def _peer(data, full):
    lines = ["## Peer simulation", ""]
    peer = data.get("peer")
    if peer is None:
        return lines + _missing("No peer simulation was run", data)

    volts = [_vctrl(point["vctrl"]) for point in peer["points"]]
    if peer.get("inspice"):
        found = f"which reported {peer['ngspice']}" if peer.get("ngspice") else "which reported no version"
        binding = (f"The runs used InSpice {peer['inspice']} with its {peer['simulator']} simulator (NgSpiceShared) on "
                   f"`{peer['library']}`, {found}.")
    else:
        binding = "InSpice could not be loaded, so no version of it is known."
    if peer["frequency_limit_pct"] == peer["current_limit_pct"]:
        limit = f"Each difference must stay within {peer['frequency_limit_pct']:g}%."
    else:
        limit = (f"The frequency difference must stay within {peer['frequency_limit_pct']:g}% and the supply current difference "
                 f"within {peer['current_limit_pct']:g}%.")
    listed = volts[0] if len(volts) == 1 else f"{', '.join(volts[:-1])} and {volts[-1]}"
    lines += [f"Frequency and supply current at VCTRL {listed} V are simulated a second time with InSpice, which drives "
              "libngspice through its shared-library binding. The circuit is built with InSpice from the same model files and "
              "flat netlist, and every point runs in a fresh process at the window and maximum step of its settled run in the "
              "control sweep. The waveforms are measured by the same code as the control sweep. A difference is the InSpice "
              "figure minus the engine figure, relative to the engine figure. " + binding, ""]

    rows, missed = [], []
    for point in peer["points"]:
        if "frequency_difference_pct" not in point:
            rows.append([_vctrl(point["vctrl"]), "not compared", *[""] * 5])
            missed.append(point)
            continue
        rows.append([_vctrl(point["vctrl"]), _engineering(point["frequency_engine_hz"], "Hz"),
                     _engineering(point["frequency_peer_hz"], "Hz"), f"{point['frequency_difference_pct']:+.3f}%",
                     _engineering(point["current_engine_a"], "A"), _engineering(point["current_peer_a"], "A"),
                     f"{point['current_difference_pct']:+.3f}%"])
    lines += _table(["VCTRL (V)", "Frequency, engine", "Frequency, InSpice", "Frequency difference", "Supply current, engine",
                     "Supply current, InSpice", "Current difference"], rows)
    if missed:
        lines += [""] + [f"- {_vctrl(point['vctrl'])} V was not compared: {point['error']}" for point in missed]

    worst = []
    for key, figure in (("frequency", "frequency"), ("current", "supply current")):
        point = peer[f"worst_{key}"]
        if point:
            worst.append(f"The largest {figure} difference is {point[f'{key}_difference_pct']:+.3f}% at {_vctrl(point['vctrl'])} V.")
        else:
            worst.append(f"No {figure} difference was measured.")
    lines += ["", " ".join([limit, *worst]), ""]
    lines += ["The peer check passed."] if peer["ok"] else ["The peer check failed:", "", *[f"- {failure}" for failure in peer["failures"]]]

    if full:
        runs = [point for point in peer["points"] if point.get("window_s")]
        if runs:
            lines += ["", *_table(["VCTRL (V)", "Window", "Max step", "Seconds"],
                                  [[_vctrl(point["vctrl"]), _engineering(point["window_s"], "s"), _engineering(point["max_step_s"], "s"),
                                    f"{point['seconds']:.1f}" if point.get("seconds") is not None else ""] for point in runs]),
                      "", f"The InSpice runs took {peer['seconds']:.1f} s of worker time in all."]
    return lines


def _reference(data):
    lines = ["## Reference figures", "",
             "The reference README's figures are compared, not gated, because the README does not give its own sizing. The "
             "project has no layout, so every own figure comes from the schematic netlist, also where the README's figure is "
             "post-layout. The README does not define its linearity figure, and R² is the figure placed beside it.", ""]

    def measured(vctrl, key, unit):
        point = _at(data["points"], vctrl)
        if point is None:
            return None, f"not run at {_vctrl(vctrl)} V"
        if not point["ok"]:
            return None, f"failed at {_vctrl(vctrl)} V"
        return point[key], _engineering(point[key], unit)

    def ratio(own, reference):
        return f"{own / reference:.3f}" if own is not None else ""

    rows = []
    for reference, text, conditions, vctrl in ((937e6, "937 MHz", "VCTRL 0.9 V, pre-layout", 0.9),
                                               (907e6, "907 MHz", "VCTRL 0.9 V, post-layout", 0.9),
                                               (1.75e9, "1.75 GHz", "VCTRL 1.6 V, post-layout", 1.6)):
        own, shown = measured(vctrl, "frequency_hz", "Hz")
        rows.append([text, conditions, shown, f"VCTRL {vctrl:g} V, schematic", ratio(own, reference)])

    line = data.get("linearity")
    if line:
        percent = line["r_squared"] * 100
        rows.append(["90.28% linearity", "post-layout, figure not defined", f"R² {percent:.2f}%",
                     f"{_vctrl(line['low_v'])} V to {_vctrl(line['high_v'])} V, schematic", f"{percent - 90.28:+.2f} points"])
    else:
        rows.append(["90.28% linearity", "post-layout, figure not defined", "not computed", "", ""])

    own, shown = measured(0.9, "power_w", "W")
    rows.append(["400 uW", "907 MHz, 50 ohm load", shown, f"VCTRL 0.9 V, {data['load_f'] * 1e15:g} fF load", ratio(own, 400e-6)])
    return lines + _table(["README figure", "Its conditions", "Own figure", "Own conditions", "Own over README"], rows)


def _enable(data):
    lines = ["## EN to OUT", ""]
    entry = data.get("enable")
    if entry is None:
        return lines + ["This run did not measure EN to OUT."]
    lines.append(f"EN rises in a straight ramp of {_engineering(entry['ramp_s'], 's')} "
                 f"({_engineering(entry['slew_s'], 's')} between {entry['thresholds']['rise_lower']:.0%} and "
                 f"{entry['thresholds']['rise_upper']:.0%}) with VCTRL at {entry['vctrl']:g} V and "
                 f"{entry['load_f'] * 1e15:g} fF on OUT. Each delay runs from EN's {entry['thresholds']['in_rise']:.0%} "
                 f"crossing to OUT's, and each transition between {entry['thresholds']['rise_lower']:.0%} and "
                 f"{entry['thresholds']['rise_upper']:.0%} of VPWR.")
    if entry["error"]:
        return lines + ["", f"The run failed: {entry['error']}"]
    rest = "high" if entry["first_edge"] == "fall" else "low"
    lines += ["", f"OUT rests {rest} while EN is low, so its first edge after EN rises is a {entry['first_edge']}.", ""]
    rows = [[edge["order"], edge["edge"], _engineering(edge["delay_s"], "s"), _engineering(edge["transition_s"], "s")]
            for edge in entry["edges"]]
    return lines + _table(["OUT edge", "Direction", "Delay from EN", "Transition"], rows)


def _simulation(data):
    lines = ["## Settling and step proofs", "",
             "A point is settled when the mean of its last four periods differs from the four before by less than 0.5% and "
             "OUT swings over 90% of VPWR.", "",
             "Each band was proved at the coarsest step any of its points used, by running the band's fastest and slowest "
             "points at that step and at half of it. A proof run settles as a point does, with its window doubled on drift, "
             "but it keeps its step. When a proof moved too far, or a run at either step scattered, the points at the band's "
             "step were run again at half of it and the band was proved again. Each proof has its own row, and a band of one "
             "point has one proof a round.", ""]
    rows = []
    for proof in data["proofs"]:
        change = f"{proof['difference']:.4%}" if "difference" in proof else "not measured"
        rows.append([str(proof["band"]), f"{proof['vdd']:.2f}", _vctrl(proof["vctrl"]), proof["role"],
                     _engineering(proof["max_step_s"], "s"), str(proof["runs"]), str(proof["window_doublings"]), change,
                     "within 0.2%" if proof["ok"] else proof["error"]])
    lines += _table(["Band", "VPWR (V)", "VCTRL (V)", "Point", "Step proved", "Runs", "Window doublings",
                     "Frequency change on halving", "Result"], rows)
    runs = sum(proof["runs"] for proof in data["proofs"])
    seconds = sum(proof["seconds"] for proof in data["proofs"])
    return lines + ["", f"The {len(data['proofs'])} proofs took {runs} runs and {seconds:.1f} s of worker time, not counting "
                        "runs served from the cache."]


def _runs(data):
    groups = (("sweep", data["points"]), ("unseen", data["unseen"]), ("probe", data["probes"]), ("supply", data["supply"]))
    rows, everything, seen = [], [], set()
    for name, entries in groups:
        for point in entries:
            key = (round(point["vctrl"], 4), round(point["vdd"], 4))
            if key in seen:
                continue
            seen.add(key)
            everything.append(point)
            rows.append([name, _vctrl(point["vctrl"]), f"{point['vdd']:.2f}", str(point["band"]), _engineering(point["window_s"], "s"),
                         _engineering(point["max_step_s"], "s"), str(point["periods"]) if point["ok"] else "",
                         str(point["runs"]), f"{point['seconds']:.1f}", "settled" if point["ok"] else "failed"])
    return (["## Runs", "", "A run that serves two groups is listed once, under the first.", ""]
            + _table(["Group", "VCTRL (V)", "VPWR (V)", "Band", "Window", "Max step", "Periods", "Runs", "Seconds", "Result"], rows)
            + ["", memory_line(everything)])


def datasheet_markdown(data, full=True):
    sections = [_header(data, full), _control(data, full), _supply(data, full), _enable(data), _fit(data, full), _linearity(data),
                _proof(data, full), _peer(data, full), _reference(data)]
    if full:
        sections += [_simulation(data), _runs(data)]
    return "\n\n".join("\n".join(section) for section in sections) + "\n"


def _plot_frequency(data):
    fit = data.get("fit")
    if fit:
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6.5))
    else:
        figure, top = plt.subplots(figsize=(7, 4))
    settled, unseen = _settled(data["points"]), _settled(data["unseen"])

    if fit:
        curve = fit["kvco"]
        top.plot([entry["vctrl"] for entry in curve], [entry["frequency_hz"] for entry in curve], "-", color="0.6", label="fit")
        measured = {round(point["vctrl"], 4): point["frequency_hz"] for point in settled}
        measured |= {round(probe["vctrl"], 4): probe["frequency_run_hz"] for probe in fit["probes"]}
        knots = [knot for knot in fit["knots_v"] if round(knot, 4) in measured]
        top.plot(knots, [measured[round(knot, 4)] for knot in knots], "x", markersize=9, color="C3", label="knot")
        bottom.plot([entry["vctrl"] for entry in curve], [entry["kvco_hz_per_v"] / 1e9 for entry in curve], "-o", markersize=3)
        bottom.set_ylabel("Kvco (GHz/V)")
        bottom.set_xlabel("VCTRL (V)")
        bottom.grid(True, alpha=0.3)
    else:
        top.set_xlabel("VCTRL (V)")

    top.plot([point["vctrl"] for point in settled], [point["frequency_hz"] for point in settled], "o", color="C0", label="control sweep")
    if unseen:
        top.plot([point["vctrl"] for point in unseen], [point["frequency_hz"] for point in unseen], "s", markerfacecolor="none",
                 color="C2", label="unseen, direct run")
    top.set_yscale("log")
    top.set_ylabel("frequency (Hz)")
    top.grid(True, which="both", alpha=0.3)
    top.legend()
    top.set_title(f"urchin_vco at {data['corner']}")
    return figure


def _plot_currents(data):
    figure, axes = plt.subplots(figsize=(7, 4))
    settled, unseen, fit = _settled(data["points"]), _settled(data["unseen"]), data.get("fit")
    volts = [point["vctrl"] for point in settled]
    if fit:
        curve = fit["kvco"]
        axes.plot([entry["vctrl"] for entry in curve], [entry["supply_current_a"] for entry in curve], "-", color="0.6",
                  label="supply current, fit")
    axes.plot(volts, [point["supply_current_a"] for point in settled], "o", color="C0", label="supply current")
    axes.plot(volts, [point["bias_current_a"] for point in settled], "^", color="C1", label="bias current")
    if unseen:
        axes.plot([point["vctrl"] for point in unseen], [point["supply_current_a"] for point in unseen], "s",
                  markerfacecolor="none", color="C2", label="supply current, unseen")
    axes.set_yscale("log")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("current (A)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return figure


def _plot_supply(data):
    figure, axes = plt.subplots(figsize=(7, 4))
    settled = _settled(data["supply"])
    axes.plot([point["vdd"] for point in settled], [point["frequency_hz"] / 1e6 for point in settled], "-o")
    axes.set_xlabel("VPWR (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"VCTRL {_vctrl(settled[0]['vctrl'])} V")
    axes.grid(True, alpha=0.3)
    return figure


def _histogram(axes, values, limit, label):
    reach = max(1.2 * limit, 1.1 * max(abs(value) for value in values))
    axes.hist(values, bins=np.linspace(-reach, reach, 25), color="C0", edgecolor="white")
    for edge, label_text in ((-limit, "limit"), (limit, None)):
        axes.axvline(edge, color="C3", linestyle="--", label=label_text)
    axes.legend()
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel(label)
    axes.set_ylabel("unseen points")


def _plot_errors(data):
    run = [point for point in data["holdout"]["points"] if "frequency_error_pct" in point]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))
    _histogram(left, [point["frequency_error_pct"] for point in run], FREQUENCY_LIMIT_PCT, "frequency error (%)")
    _histogram(right, [point["current_error_a"] / point["current_bound_a"] for point in run], 1.0,
               "supply current error over bound")
    figure.tight_layout()
    return figure


def write_plots(data, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gaps = _plot_gaps(data)
    written = []
    for name, draw in (("frequency.png", _plot_frequency), ("currents.png", _plot_currents),
                       ("supply.png", _plot_supply), ("errors.png", _plot_errors)):
        # a plot left out now must not leave last run's file beside the report
        if name in gaps:
            (folder / name).unlink(missing_ok=True)
            continue
        figure = draw(data)
        try:
            figure.savefig(folder / name, dpi=110, bbox_inches="tight")
        finally:
            plt.close(figure)
        written.append(name)
    return written


def write_datasheet(data, folder, committed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "datasheet.json").write_text(json.dumps(data, indent=1) + "\n")
    write_plots(data, folder)
    (folder / "datasheet.md").write_text(datasheet_markdown(data))
    short = datasheet_markdown(data, full=False)
    if committed:
        committed = Path(committed)
        committed.parent.mkdir(parents=True, exist_ok=True)
        committed.write_text(short)
    return short
