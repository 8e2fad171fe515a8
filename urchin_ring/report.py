import hashlib
import json
import subprocess

from . import kit, paths


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=paths.ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=paths.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def pdk_digest(process="tt"):
    models = kit.models(process)
    files = [models.library, *models.includes, kit.cell_spice()]
    total = hashlib.sha256()
    for path in files:
        total.update(f"{path}\n{kit.digest(path)}\n".encode())
    return total.hexdigest()[:16]


def run_record(command, ngspice, process="tt"):
    return {"commit": commit(), "command": command, "ngspice": ngspice, "pdk_digest": pdk_digest(process)}


def run_line(record):
    return (f"Made by `{record['command']}` at commit {record['commit']}, with {record['ngspice']} "
            f"and PDK files of digest {record['pdk_digest']}.")


def sweep_json(corner, sweep, record, load):
    points = []
    for point in sweep["points"]:
        entry = {"vctrl": point.vctrl, "ok": point.ok, "error": point.error, "band": point.band,
                 "predicted_period_s": point.predicted_period, "window_s": point.window, "max_step_s": point.max_step,
                 "window_doublings": point.window_doublings, "step_halvings": point.step_halvings, "runs": point.runs,
                 "seconds": round(point.seconds, 2), "peak_rss_mb": round(point.peak_rss_mb, 1)}
        if point.ok:
            entry |= point.figures(corner.vdd)
            entry |= {"periods": len(point.settling.periods), "drift": point.settling.drift}
        points.append(entry)
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "process": corner.process, "load_f": load,
            "run": record, "reference_period_s": sweep["reference_period_s"], "proofs": sweep["proofs"], "points": points}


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


def sweep_markdown(data):
    lines = [f"# Control sweep at {data['corner']}", "",
             f"VPWR {data['vdd']:g} V, {data['temp']:g} C, process {data['process']}, {data['load_f'] * 1e15:g} fF on OUT. "
             + run_line(data["run"]), "",
             "| VCTRL (V) | Frequency | Bias current | Supply current | Power | Periods | Window | Max step | Band |",
             "|---|---|---|---|---|---|---|---|---|"]
    for point in data["points"]:
        if point["ok"]:
            lines.append(f"| {point['vctrl']:.2f} | {_engineering(point['frequency_hz'], 'Hz')} | {_engineering(point['bias_current_a'], 'A')} "
                         f"| {_engineering(point['supply_current_a'], 'A')} | {_engineering(point['power_w'], 'W')} | {point['periods']} "
                         f"| {_engineering(point['window_s'], 's')} | {_engineering(point['max_step_s'], 's')} | {point['band']} |")
        else:
            lines.append(f"| {point['vctrl']:.2f} | failed | | | | | {_engineering(point['window_s'], 's')} "
                         f"| {_engineering(point['max_step_s'], 's')} | {point['band']} |")
    failed = [point for point in data["points"] if not point["ok"]]
    lines += ["", f"{len(data['points']) - len(failed)} of {len(data['points'])} points settled."]
    lines += [f"- {point['vctrl']:.2f} V failed: {point['error']}" for point in failed]
    lines += ["", memory_line(data["points"])]
    lines += ["", "Frequency is the mean of the last eight periods between rising crossings of OUT at VPWR/2. Currents are "
              "averaged over the same whole periods. A point is settled when the mean of its last four periods differs from "
              "the four before by less than 0.5% and OUT swings over 90% of VPWR.", "",
              "Each band was proved at the coarsest step any of its points used, by running the band's fastest point at that "
              "step and at half of it. When a proof failed, the points at that step were run again at half of it and the band "
              "was proved again. Each proof has its own row.", "",
              "| Band | VCTRL (V) | Step proved | Frequency change on halving | Result |", "|---|---|---|---|---|"]
    for proof in data["proofs"]:
        change = f"{proof['difference']:.4%}" if "difference" in proof else "not measured"
        lines.append(f"| {proof['band']} | {proof['vctrl']:.2f} | {_engineering(proof['max_step_s'], 's')} | {change} | "
                     f"{'within 0.2%' if proof['ok'] else proof['error']} |")
    return "\n".join(lines) + "\n"


def write_sweep(data, folder, committed=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.json").write_text(json.dumps(data, indent=1) + "\n")
    text = sweep_markdown(data)
    (folder / "sweep.md").write_text(text)
    if committed:
        committed.parent.mkdir(parents=True, exist_ok=True)
        committed.write_text(text)
    return text
