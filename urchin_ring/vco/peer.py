import concurrent.futures
import dataclasses
import importlib
import importlib.util
import math
import multiprocessing
import numbers
import os
import re
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np

from . import sweep
from ..simulation import corners, engine, kit, measurements, netlist

SAMPLE = (0.5, 0.9, 1.5)
FREQUENCY_LIMIT_PCT = 1.0
CURRENT_LIMIT_PCT = 1.0
SIMULATOR = "ngspice-shared"
SHARED_MODULE = "InSpice.Spice.NgSpice.Shared"
NESTED_QUOTES = "kwargs['after']"
REQUOTED = 'kwargs["after"]'
FIGURES = (("frequency", "frequency_hz", "frequency", "hz"), ("supply current", "supply_current_a", "current", "a"))


class PeerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    corner: corners.Corner
    vctrl: float
    window: float
    max_step: float
    netlist: str


# worker side

def load_shared(name=SHARED_MODULE):
    """InSpice's module of NgSpiceShared, compiled with one fix when this Python rejects its source."""
    try:
        return importlib.import_module(name)
    except SyntaxError as error:
        failure = error

    # InSpice 1.6.3.3 nests quotes in one f-string of NgSpiceShared.stop, which only Python 3.12 reads,
    # so that expression is requoted and the module compiled from the fixed text. Any other syntax error
    # is raised as it is.
    spec = importlib.util.find_spec(name)
    origin = spec.origin if spec else None
    if origin is None or failure.filename != origin:
        failure.add_note(f"{name} is not requoted: the syntax error is in {failure.filename}, not in {origin}")
        raise failure
    source = Path(origin).read_text(encoding="utf8")
    count = source.count(NESTED_QUOTES)
    if count != 1:
        failure.add_note(f"{name} is not requoted: {NESTED_QUOTES} occurs {count} times in {origin}, not once")
        raise failure

    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    try:
        exec(compile(source.replace(NESTED_QUOTES, REQUOTED), origin, "exec"), module.__dict__)
    except BaseException:
        del sys.modules[name]
        raise
    return module


def session_class(shared):
    class Session(shared.NgSpiceShared):
        # NgSpiceShared passes its library name through ctypes.util.find_library, which loses a full path
        # (also one given in NGSPICE_LIBRARY_PATH), so the path is given here
        def __init__(self, library):
            self.path = library
            self.lines = []
            super().__init__()

        @property
        def library_path(self):
            return self.path

        def send_char(self, message, ngspice_id):
            self.lines.append(message)
            return 0

    return Session


def circuit(run):
    from InSpice.Spice.Netlist import Circuit

    corner, models = run.corner, kit.models(run.corner.process)
    deck = Circuit(f"urchin_vco peer at {corner.name}, vctrl {run.vctrl:g} V")
    for text in models.params:
        name, _, value = text.partition("=")
        deck.parameter(name.strip(), value.strip())
    for path in models.includes:
        deck.include(path)
    deck.include(run.netlist)

    deck.V("pwr", "vpwr", deck.gnd, corner.vdd)
    deck.V("ctrl", "vctrl", deck.gnd, run.vctrl)
    deck.PieceWiseLinearVoltageSource("en", "en", deck.gnd, values=[(0, 0), (sweep.ENABLE_AT, 0),
                                                                     (sweep.ENABLE_AT + sweep.ENABLE_RAMP, corner.vdd)])
    deck.X("dut", netlist.MACRO, "vpwr", deck.gnd, "vctrl", "en", "out")
    deck.C("load", "out", deck.gnd, sweep.LOAD)
    return deck


def simulation(simulator, run):
    prepared = simulator.simulation(circuit(run), temperature=run.corner.temp)
    prepared.options(num_threads=1)

    # save takes one iterable
    prepared.save(["time", "v(out)", "i(vpwr)", sweep.BIAS_DEVICE])
    return prepared


class Waves:
    """The vectors of an InSpice transient analysis under the names the engine's reductions ask for."""

    def __init__(self, analysis):
        self.analysis = analysis

    def get(self, name):
        match = re.fullmatch(r"([vi])\((\S+)\)", name)
        if name == "time":
            found = self.analysis.time
        elif match:
            found = (self.analysis.nodes if match[1] == "v" else self.analysis.branches).get(match[2])
        else:
            found = self.analysis.internal_parameters.get(name)
        if found is None:
            raise engine.VectorError(f"no vector {name} in the InSpice analysis")
        return np.array(found.as_ndarray(), dtype=float)


def _version(lines):
    for line in lines:
        match = re.search(r"\*\* (ngspice-\S+)", line)
        if match:
            return match[1]
    return None


def _start(folder):
    os.environ["OMP_NUM_THREADS"] = "1"

    # libngspice reads a .spiceinit from the current folder when it starts
    Path(folder).mkdir(parents=True, exist_ok=True)
    os.chdir(folder)


def reduce_macro(run, analysis):
    return sweep.reduce_wave(Waves(analysis), {"vdd": run.corner.vdd})


def simulate(run, library, folder, prepare=simulation, measure=reduce_macro):
    """One run through InSpice, built by prepare and measured by measure, by default the macro reduced by the
    engine's own reduction of the transient."""
    start = time.monotonic()
    folder = Path(folder)
    outcome = {"ok": False, "wave": None, "error": None, "inspice": None, "ngspice": None, "seconds": 0.0}
    session = None
    try:
        shared = load_shared()
        import InSpice
        from InSpice.Spice.Simulator import Simulator
        outcome["inspice"] = InSpice.__version__
    except Exception as error:
        outcome |= {"error": f"InSpice cannot be imported: {type(error).__name__}: {error}",
                    "seconds": time.monotonic() - start}
        return outcome

    try:
        try:
            session = session_class(shared)(library)
        except Exception as error:
            raise engine.EngineError(f"libngspice cannot be loaded from {library} by InSpice: {error}") from None
        outcome["ngspice"] = _version(session.exec_command("version -s", join_lines=False))

        # the engine runs every deck in this compatibility mode
        session.set("ngbehavior=hsa")
        simulator = Simulator.factory(simulator=SIMULATOR, ngspice_shared=session)
        prepared = prepare(simulator, run)
        (folder / "deck.sp").write_text(str(prepared))
        session.lines.clear()
        analysis = prepared.transient(step_time=run.max_step, end_time=run.window, start_time=0, max_time=run.max_step)

        lines = [re.sub(r"^std(out|err) ", "", line) for line in session.lines]
        engine.check_output(lines)
        printed = session.exec_command("print @vpwr[dc]")
        supply = re.search(r"=\s*(\S+)", printed)
        job = engine.Job(run.name, str(prepared), f"{measure.__module__}:{measure.__name__}", run.corner.temp, run.corner.vdd)
        engine.check_conditions(job, engine.analysis_temps(lines), float(supply[1]) if supply else None)
        outcome["wave"] = engine.clean(measure(run, analysis))
        outcome["ok"] = True
    except Exception as error:
        lines = session.lines if session is not None else []
        said = engine.error_lines([re.sub(r"^std(out|err) ", "", line) for line in lines])
        cause = f"{type(error).__name__}: {error}" + (" | " + " | ".join(said[:6]) if said else "")
        outcome["error"] = f"InSpice run {run.name} failed (run folder {folder}): {cause}"
    finally:
        if session is not None:
            (folder / "peer.log").write_text("\n".join(session.lines) + "\n")
    outcome["seconds"] = time.monotonic() - start
    return outcome


# parent side

def isolated(run, library, folder, simulate=simulate):
    """The outcome of one run in a fresh spawned process."""
    start = time.monotonic()
    context = multiprocessing.get_context("spawn")
    with engine.Pool(1, mp_context=context, initializer=_start, initargs=(folder,), max_tasks_per_child=1) as pool:
        try:
            return pool.submit(simulate, run, library, folder).result() | {"library": library}
        except BrokenProcessPool:
            cause = "its worker ended without a result (a crash or a signal)"
        except Exception as error:
            cause = f"its worker raised {type(error).__name__}: {error}"
    return {"ok": False, "wave": None, "error": f"InSpice run {run.name} failed: {cause}", "inspice": None, "ngspice": None,
            "library": library, "seconds": time.monotonic() - start}


def run(simulator, runs, simulate=simulate):
    """Outcomes in the order of runs, with no more processes at once than the engine has workers."""
    runs = list(runs)
    if not runs:
        return []
    folders = [str(simulator.run_root / "peer" / engine.slug(item.name)) for item in runs]
    with concurrent.futures.ThreadPoolExecutor(min(simulator.workers, len(runs))) as threads:
        outcomes = list(threads.map(isolated, runs, [simulator.library] * len(runs), folders, [simulate] * len(runs)))
    for item, outcome in zip(runs, outcomes):
        simulator.log(f"InSpice peer: {item.name} {'ok' if outcome['ok'] else 'failed'} in {outcome['seconds']:.1f} s")
        if not outcome["ok"]:
            simulator.log(f"  {outcome['error']}")
    return outcomes


def figures(point, outcome):
    """Frequency and supply current of a peer outcome, measured as the engine's point was, or the reason there are none."""
    if not isinstance(outcome, dict):
        return {"error": f"InSpice result is {type(outcome).__name__}, not a dict"}
    if not outcome.get("ok"):
        return {"error": outcome.get("error") or "InSpice run failed and gave no reason"}
    try:
        wave = outcome["wave"]
        settling = sweep.judge_wave(wave, point.corner.vdd)
        periods = len(wave["rise_times"]) - 1
        if len(wave["supply_charge"]) != periods or len(wave["bias_charge"]) != periods:
            raise ValueError(f"{len(wave['supply_charge'])} supply and {len(wave['bias_charge'])} bias charges for {periods} periods")
        if not settling.settled:
            return {"error": f"InSpice waveform is not settled: {settling.reason}"}
        measured = dataclasses.replace(point, wave=wave, settling=settling).figures(point.corner.vdd)
    except (measurements.MeasureError, KeyError, TypeError, ValueError, IndexError, ZeroDivisionError) as error:
        return {"error": f"InSpice waveform can't be measured: {type(error).__name__}: {error}"}
    return {"frequency_hz": measured["frequency_hz"], "supply_current_a": measured["supply_current_a"]}


def _value(entry, key, side):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise PeerError(f"{side} {key} is {value!r}, not a positive number")
    return float(value)


def _at(entries, vctrl):
    return [entry for entry in entries if isinstance(entry, dict) and isinstance(entry.get("vctrl"), numbers.Real)
            and abs(entry["vctrl"] - vctrl) < 1e-6]


def compare(engine_points, peer_points, sample=SAMPLE, frequency_limit_pct=FREQUENCY_LIMIT_PCT,
            current_limit_pct=CURRENT_LIMIT_PCT):
    """Engine against peer at every control voltage of the sample. A point that is missing, failed or garbled
    on either side fails the comparison."""
    limits = {"frequency": frequency_limit_pct, "current": current_limit_pct}
    rows, failures = [], []
    for vctrl in sample:
        row = {"vctrl": vctrl, "ok": False, "error": None}
        rows.append(row)
        ours, theirs = _at(engine_points, vctrl), _at(peer_points, vctrl)
        if len(ours) != 1 or not ours[0].get("ok"):
            cause = "was not run" if not ours else "is given twice" if len(ours) > 1 else f"failed: {ours[0].get('error')}"
            row["error"] = f"the engine's point {cause}"
        elif len(theirs) != 1:
            row["error"] = "no InSpice result" if not theirs else "InSpice result is given twice"
        elif theirs[0].get("error"):
            row["error"] = str(theirs[0]["error"])
        else:
            try:
                values = {key: (_value(ours[0], key, "engine"), _value(theirs[0], key, "InSpice")) for _, key, *_ in FIGURES}
            except PeerError as error:
                row["error"] = str(error)
        if row["error"]:
            failures.append(f"{vctrl:.3f} V not compared: {row['error']}")
            continue

        row["ok"] = True
        for name, key, short, unit in FIGURES:
            ours_value, theirs_value = values[key]
            difference = (theirs_value - ours_value) / ours_value * 100
            row |= {f"{short}_engine_{unit}": ours_value, f"{short}_peer_{unit}": theirs_value, f"{short}_difference_pct": difference}

            # written as "not within" so that a nan is a miss and never a pass
            if not abs(difference) <= limits[short]:
                row["ok"] = False
                failures.append(f"{name} at {vctrl:.3f} V differs by {difference:+.4f}%, over {limits[short]:g}%")

    def worst(key):
        return max((row for row in rows if key in row), key=lambda row: abs(row[key]), default=None)

    return {"frequency_limit_pct": frequency_limit_pct, "current_limit_pct": current_limit_pct, "points": rows,
            "worst_frequency": worst("frequency_difference_pct"), "worst_current": worst("current_difference_pct"),
            "ok": not failures, "failures": failures}


def check(simulator, corner, points, netlist_path, sample=SAMPLE):
    """Run the sample through InSpice at the window and step of each settled engine point, and compare."""
    engine_points, settled = [], []
    for point in points:
        if point.corner != corner or not any(abs(point.vctrl - vctrl) < 1e-6 for vctrl in sample):
            continue
        entry = {"vctrl": point.vctrl, "ok": point.ok, "error": point.error}
        if point.ok:
            entry |= point.figures(corner.vdd)
            settled.append(point)
        engine_points.append(entry)

    # the window and step as the engine's deck printed them, so that only the simulation path differs
    runs = [Run(f"{corner.name} vctrl={point.vctrl:g} window={point.window:.3g} step={point.max_step:.3g}", corner, point.vctrl,
                float(sweep.printed(point.window)), float(sweep.printed(point.max_step)), str(netlist_path)) for point in settled]
    outcomes = run(simulator, runs)
    peer_points = []
    for point, outcome in zip(settled, outcomes):
        seconds = outcome.get("seconds") if isinstance(outcome, dict) else None
        peer_points.append({"vctrl": point.vctrl, "window_s": point.window, "max_step_s": point.max_step, "seconds": seconds}
                           | figures(point, outcome))

    result = compare(engine_points, peer_points, sample)
    for row in result["points"]:
        for entry in _at(peer_points, row["vctrl"])[:1]:
            row |= {"window_s": entry["window_s"], "max_step_s": entry["max_step_s"], "seconds": entry["seconds"]}
    known = [outcome for outcome in outcomes if isinstance(outcome, dict)]
    result |= {"simulator": SIMULATOR, "library": next((outcome["library"] for outcome in known if outcome.get("library")), None),
               "inspice": next((outcome["inspice"] for outcome in known if outcome.get("inspice")), None),
               "ngspice": next((outcome["ngspice"] for outcome in known if outcome.get("ngspice")), None),
               "seconds": round(sum(entry["seconds"] or 0.0 for entry in peer_points), 2)}
    return result
