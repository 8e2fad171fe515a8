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

# played edges against the model's own table, both printed to 1 fs; the SDF's second edge is rounded once more
TABLE_FS = 1

TESTBENCH = ("tests", "playback", "urchin_vco_tb.v")
TIMEOUT_S = 120

# before EN rises, OUT settles for this many times the longest path delay; after, Icarus runs for this many times the
# last edge of the ngspice run
SETTLE_FACTOR = 2
LIMIT_FACTOR = 3

EDGES = 8

# ngspice window after the EN ramp, in settled periods; the eighth edge comes about four periods after EN
WINDOW_PERIODS = 5

# the ngspice runs that the model is played against take half the step of the runs it was made from
STEP_SHARE = 0.5
FIGURES = ("latency",) + tuple(f"half_{number}" for number in range(1, EDGES))

# with module path delays and the setting's SDF, and as a plain functional simulation with neither
MODES = ("specify", "plain")

REST = re.compile(r"^REST ([01])$")
EDGE = re.compile(r"^EDGE (\d+) ([01]) (\S+)$")
LIMIT = re.compile(r"^LIMIT (\d+) edges$")
FINISH = re.compile(r"^.+:\d+: \$finish called at \d+ \(\w+\)$")


class PlaybackError(Exception):
    pass


def parse(returncode, text):
    """Resting level and the first OUT edges after EN rises, from the testbench's lines."""
    if returncode != 0:
        raise PlaybackError(f"vvp exited with {returncode}")
    rest, edges = None, []
    for line in (line.strip() for line in text.splitlines()):
        if not line:
            continue

        # the $finish line names the testbench by its path, which may hold any word
        if FINISH.match(line):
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
        raise PlaybackError(f"unexpected line from Icarus: {line!r}")
    if rest is None:
        raise PlaybackError("the log holds no resting level")
    if [number for number, _, _ in edges] != list(range(1, EDGES + 1)):
        raise PlaybackError(f"the log holds edges {[number for number, _, _ in edges]}, not 1 to {EDGES}")
    levels = [level for _, level, _ in edges]
    if levels != [(1 - rest + number) % 2 for number in range(EDGES)]:
        raise PlaybackError(f"OUT rests at {rest} and then shows {levels}, which do not alternate from it")
    times = [time for _, _, time in edges]
    if not all(later > earlier for earlier, later in zip([0.0] + times, times)):
        raise PlaybackError(f"edge times {times} do not increase after EN rises")
    return {"first_edge": "fall" if rest == 1 else "rise"} | figures(times)


def figures(times):
    """Latency and the half periods between edges, from edge times after EN rises."""
    return {"latency": times[0]} | {f"half_{number}": later - earlier
                                    for number, (earlier, later) in enumerate(zip(times, times[1:]), 1)}


def measured(found):
    """The same figures from a first-edge run."""
    times = found["edge_times"]
    if len(times) < EDGES:
        raise PlaybackError(f"the ngspice run holds {len(times)} OUT edges, not {EDGES}")
    return {"first_edge": found["first_edge"]} | figures(times[:EDGES])


def tabled(entry):
    """The same figures from the model's table entry, in seconds: two measured half periods, then the settled one."""
    halves = [entry["first_half"], entry["second_half"]] + [entry["half"]] * (EDGES - 3)
    return {"latency": entry["latency"] * 1e-12} | {f"half_{number}": half * 1e-12 for number, half in enumerate(halves, 1)}


def compare(played, run):
    entries = [{"figure": "first edge", "played": played["first_edge"], "run": run["first_edge"],
                "ok": played["first_edge"] == run["first_edge"]}]
    for name in FIGURES:
        miss = grid.Miss(0.0, 0.0, run[name], played[name])
        entries.append({"figure": name, "played_s": played[name], "run_s": run[name], "error_s": miss.error_s,
                        "share": miss.share, "ok": not miss.beyond(SHARE, SECONDS)})
    return entries


def against_table(played, table):
    entries = []
    for name in FIGURES:
        error_fs = round((played[name] - table[name]) * 1e15)
        entries.append({"figure": name, "played_s": played[name], "table_s": table[name], "error_fs": error_fs,
                        "ok": abs(error_fs) <= TABLE_FS})
    return entries


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise PlaybackError(f"{name} (Icarus Verilog) is not installed")
    return found


def play(model, sdf, corner, vctrl_mv, settle_ps, limit_ps, folder, mode="specify"):
    """Compile the model with the testbench for one setting, run it, and give vvp's exit status and output."""
    if mode not in MODES:
        raise PlaybackError(f"no playback mode {mode!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{corner}_{vctrl_mv}_{mode}.vvp"
    timed = ["-gspecify", f'-DSDF="{sdf}"'] if mode == "specify" else []
    command = [tool("iverilog"), "-g2012", *timed, f'-DCORNER="{corner}"', f"-DVCTRL_MV={vctrl_mv}", f"-DEDGES={EDGES}",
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
    """Play back the committed model, with every SDF and without specify timing, against fresh first-edge runs and the
    model's own table at every setting."""
    listed = pending.path().read_text() if listed is None else listed
    folder = Path(folder or paths.BUILD / "playback" / corner.name)
    model = verilog.model_path()
    table = verilog.table(model.read_text())
    header = macro.macro_header(corner)
    runs, failures = verilog.first_edges(engine, corner, header, netlist.flat(), verilog.committed_periods(corner), STEP_SHARE,
                                         EDGES, WINDOW_PERIODS)
    report = {"corner": corner.name, "model": str(model), "share": SHARE, "seconds": SECONDS, "table_fs": TABLE_FS,
              "step_share": STEP_SHARE, "edges": EDGES, "settings": [], "failures": list(failures)}
    rows = set(pending.keys(listed))
    for vctrl in verilog.SETTINGS:
        sdf = verilog.sdf_path(corner.name, vctrl)
        row = verilog.PENDING_ROW.format(vctrl=verilog.vctrl_name(vctrl), corner=corner.name)
        setting = {"vctrl": vctrl, "sdf": str(sdf), "modes": {}}
        report["settings"].append(setting)
        if not sdf.is_file():
            setting["left_out"] = row in rows
            if row not in rows:
                report["failures"].append(f"{sdf.name} is missing and {row} is not on the pending list")
            continue
        if vctrl not in runs:
            continue
        try:
            entry = table.get((corner.name, verilog.millivolts(vctrl)))
            if entry is None:
                raise PlaybackError(f"the model has no table entry for {corner.name} at {verilog.millivolts(vctrl)} mV")
            delays = sdf_read.sdf_delays(sdf.read_text())
            run = measured(runs[vctrl])
        except (PlaybackError, sdf_read.ReadError) as error:
            report["failures"].append(f"{vctrl:g} V: {error}")
            continue
        settle = SETTLE_FACTOR * max(delays.values())
        limit = LIMIT_FACTOR * runs[vctrl]["edge_times"][EDGES - 1] * 1e12
        for mode in MODES:
            try:
                played = parse(*play(model, sdf, corner.name, verilog.millivolts(vctrl), settle, limit, folder, mode))
            except PlaybackError as error:
                report["failures"].append(f"{vctrl:g} V, {mode}: {error}")
                setting["modes"][mode] = {"error": str(error)}
                continue
            found = {"entries": compare(played, run), "table": against_table(played, tabled(entry))}
            setting["modes"][mode] = found
            for item in found["entries"]:
                if not item["ok"]:
                    report["failures"].append(f"{vctrl:g} V, {mode}: {item['figure']} misses the ngspice run"
                                              + (f" by {item['share']:+.2%} ({item['error_s'] * 1e12:+.2f} ps)" if "share" in item else ""))
            for item in found["table"]:
                if not item["ok"]:
                    report["failures"].append(f"{vctrl:g} V, {mode}: {item['figure']} misses the model's table by "
                                              f"{item['error_fs']:+d} fs")
    report["ok"] = not report["failures"]
    return report


def write(report, corner):
    target = paths.BUILD / "verilog" / corner / "playback.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(report, indent=1) + "\n")
    return target
