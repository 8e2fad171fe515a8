import json
import re
import shutil
import subprocess
from pathlib import Path

from . import enable, macro, sdf_read, verilog
from .. import paths, pending
from ..cells import grid
from ..simulation import netlist

# the arc bound of the statement of work
SHARE = 0.05
SECONDS = 2e-12

TESTBENCH = ("tests", "playback", "urchin_vco_tb.v")
TIMEOUT_S = 120

# before EN rises, OUT settles for this many times the longest path delay; after, Icarus runs for this many third edges
SETTLE_FACTOR = 2
LIMIT_FACTOR = 3

EDGES = 3

# the ngspice runs that the model is played against take half the step of the runs it was made from
STEP_SHARE = 0.5
FIGURES = ("latency", "first_half", "second_half")

REST = re.compile(r"^REST ([01])$")
EDGE = re.compile(r"^EDGE (\d+) ([01]) (\S+)$")
LIMIT = re.compile(r"^LIMIT (\d+) edges$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class PlaybackError(Exception):
    pass


def parse(returncode, text):
    """Resting level and the first three OUT edges after EN rises, from the testbench's lines."""
    if returncode != 0:
        raise PlaybackError(f"vvp exited with {returncode}")
    rest, edges = None, []
    for line in (line.strip() for line in text.splitlines()):
        if not line:
            continue
        if re.match(r"^SDF (WARNING|ERROR)", line, re.I) or "error" in line.lower():
            raise PlaybackError(f"Icarus printed: {line}")
        matched = REST.match(line)
        if matched and rest is None:
            rest = int(matched[1])
            continue
        matched = EDGE.match(line)
        if matched:
            try:
                edges.append((int(matched[1]), int(matched[2]), float(matched[3]) * 1e-12))
            except ValueError:
                raise PlaybackError(f"edge line {line!r} holds no time") from None
            continue
        if LIMIT.match(line):
            raise PlaybackError(f"OUT showed {LIMIT.match(line)[1]} edges before the run's limit, not {EDGES}")
        if FINISH.match(line):
            continue
        raise PlaybackError(f"unexpected line from Icarus: {line!r}")
    if rest is None:
        raise PlaybackError("the log holds no resting level")
    if [number for number, _, _ in edges] != list(range(1, EDGES + 1)):
        raise PlaybackError(f"the log holds edges {[number for number, _, _ in edges]}, not 1 to {EDGES}")
    levels = [level for _, level, _ in edges]
    if levels != [1 - rest, rest, 1 - rest]:
        raise PlaybackError(f"OUT rests at {rest} and then shows {levels}, which do not alternate from it")
    times = [time for _, _, time in edges]
    if not all(later > earlier for earlier, later in zip([0.0] + times, times)):
        raise PlaybackError(f"edge times {times} do not increase after EN rises")
    return {"first_edge": "fall" if rest == 1 else "rise", "latency": times[0], "first_half": times[1] - times[0],
            "second_half": times[2] - times[1]}


def measured(figures):
    """The same figures from a first-edge run."""
    return {"first_edge": figures["first_edge"], "latency": figures["delay_first"],
            "first_half": figures["delay_second"] - figures["delay_first"],
            "second_half": figures["delay_third"] - figures["delay_second"]}


def compare(played, run):
    entries = [{"figure": "first edge", "played": played["first_edge"], "run": run["first_edge"],
                "ok": played["first_edge"] == run["first_edge"]}]
    for name in FIGURES:
        miss = grid.Miss(0.0, 0.0, run[name], played[name])
        entries.append({"figure": name, "played_s": played[name], "run_s": run[name], "error_s": miss.error_s,
                        "share": miss.share, "ok": not miss.beyond(SHARE, SECONDS)})
    return entries


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise PlaybackError(f"{name} (Icarus Verilog) is not installed")
    return found


def play(model, sdf, corner, vctrl_mv, settle_ps, limit_ps, folder):
    """Compile the model with the testbench for one setting, run it, and give vvp's exit status and output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{corner}_{vctrl_mv}.vvp"
    command = [tool("iverilog"), "-g2012", "-gspecify", f'-DCORNER="{corner}"', f"-DVCTRL_MV={vctrl_mv}", f'-DSDF="{sdf}"',
               f"-DSETTLE={settle_ps:.3f}", f"-DLIMIT={limit_ps:.3f}", "-o", str(compiled), str(model),
               str(paths.ROOT.joinpath(*TESTBENCH))]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        if built.returncode != 0:
            raise PlaybackError(f"iverilog failed for {corner} at {vctrl_mv} mV: {(built.stdout + built.stderr).strip()}")
        done = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise PlaybackError(f"Icarus did not finish within {TIMEOUT_S} s") from None
    return done.returncode, done.stdout + done.stderr


def check(engine, corner, folder=None, listed=None):
    """Play back the committed model and every SDF against fresh first-edge runs at every setting."""
    listed = pending.path().read_text() if listed is None else listed
    folder = Path(folder or paths.BUILD / "playback" / corner.name)
    model = verilog.model_path()
    header = macro.macro_header(corner)
    runs, failures = verilog.first_edges(engine, corner, header, netlist.flat(), verilog.committed_periods(corner), STEP_SHARE)
    report = {"corner": corner.name, "model": str(model), "share": SHARE, "seconds": SECONDS, "step_share": STEP_SHARE, "settings": [],
              "failures": list(failures)}
    rows = set(pending.keys(listed))
    for vctrl in verilog.SETTINGS:
        sdf = verilog.sdf_path(corner.name, vctrl)
        row = verilog.PENDING_ROW.format(vctrl=verilog.vctrl_name(vctrl), corner=corner.name)
        setting = {"vctrl": vctrl, "sdf": str(sdf)}
        if not sdf.is_file():
            setting["left_out"] = row in rows
            if row not in rows:
                report["failures"].append(f"{sdf.name} is missing and {row} is not on the pending list")
            report["settings"].append(setting)
            continue
        if vctrl not in runs:
            continue
        try:
            delays = sdf_read.sdf_delays(sdf.read_text())
            run = measured(runs[vctrl])
            settle = SETTLE_FACTOR * max(delays.values())
            limit = LIMIT_FACTOR * runs[vctrl]["delay_third"] * 1e12
            played = parse(*play(model, sdf, corner.name, verilog.millivolts(vctrl), settle, limit, folder))
        except (PlaybackError, sdf_read.ReadError) as error:
            report["failures"].append(f"{vctrl:g} V: {error}")
            report["settings"].append(setting)
            continue
        setting["entries"] = compare(played, run)
        for entry in setting["entries"]:
            if not entry["ok"]:
                report["failures"].append(f"{vctrl:g} V: {entry['figure']} misses the ngspice run"
                                          + (f" by {entry['share']:+.2%} ({entry['error_s'] * 1e12:+.2f} ps)" if "share" in entry else ""))
        report["settings"].append(setting)
    report["ok"] = not report["failures"]
    return report


def write(report, corner):
    target = paths.BUILD / "verilog" / corner / "playback.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(report, indent=1) + "\n")
    return target
