import collections
import concurrent.futures
import ctypes
import dataclasses
import importlib
import math
import multiprocessing
import numbers
import os
import re
import resource
import shutil
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy

from . import cache as result_cache
from . import kit, netlist
from .. import paths

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so.0")

TEMP_TOLERANCE = 1e-6
VDD_TOLERANCE = 1e-9

ERROR_LINE = re.compile(r"\berror\b|could not find a valid modelname|unknown subckt|fatal|aborted|"
                        r"timestep too small|cannot recover|is not a valid", re.IGNORECASE)
ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
INCLUDE_LINE = re.compile(r"""(?im)^[ \t]*\.(include|inc|lib)[ \t]+("[^"\n]*"|'[^'\n]*'|\S+)(?:[ \t]+(\S+))?""")
CONTROL_BLOCK = re.compile(r"(?ims)^[ \t]*\.control\b.*?^[ \t]*\.endc\b")


class EngineError(Exception):
    pass


class VectorError(LookupError):
    def __str__(self):
        return str(self.args[0])


@dataclasses.dataclass(frozen=True)
class Job:
    name: str
    deck: str
    reduction: str
    temp: float
    vdd: float
    options: tuple = ()


@dataclasses.dataclass
class Result:
    job: Job
    ok: bool
    value: dict | None
    error: str | None
    cached: bool
    seconds: float
    peak_rss_mb: float | None


def slug(name):
    return re.sub(r"[^\w.-]+", "_", name).strip("_") or "job"


# deck checks

def load_reduction(name):
    module, _, function = name.partition(":")
    if not module or not function:
        raise EngineError(f"reduction {name!r} is not of the form module:function")
    try:
        reduction = getattr(importlib.import_module(module), function)
    except (ImportError, AttributeError) as error:
        raise EngineError(f"reduction {name} cannot be loaded: {error}") from None
    version = getattr(reduction, "version", None)
    if not callable(reduction) or isinstance(version, bool) or not isinstance(version, int):
        raise EngineError(f"reduction {name} must be a function with an integer version attribute")
    return reduction


def included_files(text):
    """(path, section) of every .include and .lib line outside .control blocks, section None for .include."""
    found = []
    for match in INCLUDE_LINE.finditer(CONTROL_BLOCK.sub("", text)):
        section = match[3] if match[1].lower() == "lib" else None
        found.append((Path(match[2].strip("\"'")), section))
    return found


def section_files(library, section):
    """The files that one section of a .lib library pulls in."""
    library = Path(library)
    text = library.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^\.endl\b", text)
    if not match:
        raise EngineError(f"{library} has no .lib section {section}")
    files = []
    for path, inner in included_files(match[1]):
        path = path if path.is_absolute() else library.parent / path
        if not path.is_file():
            raise EngineError(f"section {section} of {library} includes {path}, which does not exist")
        files.extend(section_files(path, inner) if inner else [path])
    return files


def in_kit(path):
    return Path(path).resolve().is_relative_to(kit.pdk_root().resolve())


def check_deck(job):
    """Fail before the run on a missing include or an undefined subcircuit, and give the included files."""
    files, texts, defined = [], [job.deck], set()
    for path, section in included_files(job.deck):
        if not path.is_absolute():
            raise EngineError(f"include {path} is relative, but the deck is sourced from a worker folder")
        if not path.is_file():
            raise EngineError(f"included file {path} does not exist")
        files.append(path)
        if section:
            defined |= kit.defined_names(section_files(path, section))
        elif in_kit(path):
            defined |= kit.defined_names([path])
        else:
            texts.append(path.read_text(errors="replace"))
    try:
        netlist.check_models("\n".join(texts), defined, "the deck and its includes")
    except kit.KitError as error:
        raise EngineError(str(error)) from None
    return files


def clean(value, where="value"):
    """The reduction's value as plain JSON types, refusing anything that is not a finite number or text."""
    if isinstance(value, numpy.ndarray):
        value = value.tolist()
    elif isinstance(value, numpy.generic):
        value = value.item()
    if isinstance(value, dict):
        if not all(isinstance(name, str) for name in value):
            raise EngineError(f"reduction returned a key that is not text in {where}")
        return {name: clean(item, f"{where}[{name!r}]") for name, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [clean(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if isinstance(value, (bool, str)):
        return value
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise EngineError(f"reduction returned {value} in {where}")
        return value
    raise EngineError(f"reduction returned {type(value).__name__} {value!r} in {where}")


# worker side

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One libngspice instance, which holds global state, so one per process."""

    def __init__(self, library=LIBRARY):
        self.lines = []
        self.log = None
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)

        # keep the callbacks referenced, libngspice calls them for the life of the process
        self.callbacks = (PRINT(self._print), STATUS(lambda *_: 0), EXIT(self._exit), BACKGROUND(lambda *_: 0))
        print_, status, exit_, background = self.callbacks
        self.library.ngSpice_Init(print_, status, exit_, None, None, background, None)
        self.command("set ngbehavior=hsa")

    def _print(self, text, ident, data):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, data):
        # libngspice cannot be used again after it asks to exit (quit, or an error it cannot recover from),
        # so the worker ends here and the parent reruns the job alone to name it
        reason = "quit" if quit else "an error it cannot recover from"
        self.lines.append(f"ngspice asked to exit with status {status} after {reason}")
        if self.log:
            Path(self.log).write_text("\n".join(self.lines) + "\n")
        os._exit(3)

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        return self.lines[start:]

    def plots(self):
        """Plot names, oldest first, without the const plot."""
        names, pointer, index = [], self.library.ngSpice_AllPlots(), 0
        while pointer and pointer[index]:
            names.append(pointer[index].decode())
            index += 1
        return [name for name in reversed(names) if name != "const"]

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        info = info.contents
        if info.real:
            return numpy.ctypeslib.as_array(info.real, shape=(info.length,)).copy() if info.length else numpy.zeros(0)
        if info.complex:
            pairs = numpy.ctypeslib.as_array(info.complex, shape=(info.length, 2)).copy() if info.length else numpy.zeros((0, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        return numpy.zeros(0)


class Reader:
    def __init__(self, session, plots):
        self.session = session
        self.plots = list(plots)

    def get(self, name, plot=None):
        if not self.plots:
            raise VectorError(f"no vector {name}, the job made no plot")
        plot = plot or self.plots[-1]
        if plot not in self.plots:
            raise VectorError(f"no plot {plot} among {', '.join(self.plots)}")
        data = self.session.vector(f"{plot}.{name}")
        if data is None:
            raise VectorError(f"no vector {name} in plot {plot}")
        return data


_session = None
_startup_error = None


def _start_worker(library, run_root):
    global _session, _startup_error
    os.environ["OMP_NUM_THREADS"] = "1"

    # libngspice reads a .spiceinit from the current folder when it starts, so start it in the run root
    # and not in the caller's folder (ngSpice_nospiceinit crashes when it is called before ngSpice_Init)
    Path(run_root).mkdir(parents=True, exist_ok=True)
    os.chdir(run_root)
    try:
        _session = Ngspice(library)
    except (OSError, AttributeError) as error:
        _startup_error = f"libngspice cannot be loaded from {library}: {error}"


def _ngspice():
    if _session is None:
        raise EngineError(_startup_error or "libngspice was not started in this worker")
    return _session


def _worker_version():
    lines = _ngspice().command("version -s")
    for line in lines:
        match = re.search(r"\*\* (ngspice-\S+)", line)
        if match:
            return match[1]
    raise EngineError("ngspice printed no version line: " + " | ".join(lines))


def _output_text(lines):
    return [re.sub(r"^std(out|err) ", "", line) for line in lines]


def error_lines(lines):
    """Lines that report an error, each with the next line when it ends in a colon (the offending card)."""
    found = []
    for index, line in enumerate(lines):
        if ERROR_LINE.search(line) and not line.startswith("Circuit:"):
            found.append(line)
            if line.rstrip().endswith(":") and index + 1 < len(lines):
                found.append(lines[index + 1])
    return found


def check_output(lines):
    errors = error_lines(lines)
    if errors:
        raise EngineError("ngspice reported " + " | ".join(errors[:6]))


def analysis_temps(lines):
    """The temperature of every analysis that ngspice reports in its output."""
    temps = []
    for line in lines:
        match = ANALYSIS_LINE.search(line)
        if match:
            try:
                temps.append(float(match[1]))
            except ValueError:
                raise EngineError(f"ngspice printed an unreadable analysis temperature: {line.strip()}") from None
    return temps


def read_supply(session):
    """The dc value of the source vpwr, or None when the deck has no such source."""
    supply = session.vector("@vpwr[dc]")
    if supply is None or len(supply) != 1:
        return None
    return float(supply[0])


def check_conditions(job, temps, supply):
    """Fail unless every analysis ran at the job's temperature and vpwr is at the job's supply."""
    if not all(isinstance(value, numbers.Real) for value in (job.temp, job.vdd)):
        raise EngineError(f"the job asks for TEMP = {job.temp!r} and vdd = {job.vdd!r}, which are not both numbers")
    if not temps:
        raise EngineError("no analysis ran")

    # written as "not within" so that a nan is a mismatch and never a pass
    wrong = [temp for temp in temps if not abs(temp - job.temp) <= TEMP_TOLERANCE]
    if wrong:
        raise EngineError(f"ngspice ran an analysis at TEMP = {wrong[0]:.10g} C but the job asks for {job.temp:.10g} C")
    if supply is None:
        raise EngineError("the deck has no voltage source named vpwr")
    if not abs(supply - job.vdd) <= VDD_TOLERANCE:
        raise EngineError(f"vpwr is {supply:.12g} V but the job asks for {job.vdd:.12g} V")


def _simulate(job, run_root, folder=None):
    start = time.monotonic()
    run_root = Path(run_root)
    folder = Path(folder) if folder else run_root / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    deck, log = folder / "deck.sp", folder / "deck.log"
    deck.write_text(job.deck)
    log.unlink(missing_ok=True)

    value, cause, temps, supply = None, None, None, None
    try:
        session = _ngspice()
        session.log = log
        session.lines.clear()
        session.command("set rndseed=1")
        before = set(session.plots())
        lines = _output_text(session.command(f"source {deck}"))
        plots = [plot for plot in session.plots() if plot not in before]
        check_output(lines)
        temps, supply = analysis_temps(lines), read_supply(session)
        check_conditions(job, temps, supply)
        reduction = load_reduction(job.reduction)
        value = clean(reduction(Reader(session, plots), dict(job.options)))
        if not isinstance(value, dict):
            raise EngineError(f"reduction {job.reduction} returned {type(value).__name__}, not a dict")
    except (EngineError, VectorError) as error:
        cause = str(error)
    except Exception as error:
        cause = f"reduction {job.reduction} raised {type(error).__name__}: {error}"
    finally:
        if _session is not None:
            # saved transients stay in memory until their plots are destroyed
            _session.command("destroy all")
            _session.command("remcirc")
            log.write_text("\n".join(_session.lines) + "\n")
            _session.log = None

    if cause:
        kept = run_root / "failed" / f"{slug(job.name)}.sp"
        if folder.parent != run_root / "isolated":
            kept.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(deck, kept)
            if log.is_file():
                shutil.copyfile(log, kept.with_suffix(".log"))
        else:
            kept = deck
        error = f"job {job.name} failed (deck {kept}): {cause}"
        value = None
    else:
        error = None
    return {
        "ok": cause is None,
        "value": value,
        "error": error,
        "temps": temps,
        "supply": supply,
        "seconds": time.monotonic() - start,
        "peak_rss_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
    }


def killed_cause(log):
    """What ngspice printed on stderr before its worker ended, or a note that it left nothing."""
    if not log.is_file():
        return "the worker ended without a word from ngspice (a crash or a signal)"
    lines = log.read_text(errors="replace").splitlines()
    said = list(dict.fromkeys(line.removeprefix("stderr ") for line in lines if line.startswith("stderr ")))
    ending = [line for line in lines if line.startswith("ngspice asked to exit")]
    return " | ".join(said[-6:] + ending[-1:]) or "ngspice printed nothing on stderr before its worker ended"


# parent side

def failure(error, seconds=0.0):
    return {"ok": False, "value": None, "error": error, "temps": None, "supply": None, "seconds": seconds,
            "peak_rss_mb": None}


class Pool(concurrent.futures.ProcessPoolExecutor):
    # python 3.11 can leave the pool with no worker when workers retire at max_tasks_per_child
    # (cpython issue 115634), so every call tops the pool up to its full size
    def _adjust_process_count(self):
        self._idle_worker_semaphore.acquire(blocking=False)
        while len(self._processes) < self._max_workers:
            self._spawn_process()


class Progress:
    def __init__(self, total, log):
        self.total, self.log = total, log
        self.done = self.cached = self.failed = 0

    def finished(self, result):
        self.done += 1
        self.cached += result.cached
        self.failed += not result.ok
        state = "failed" if not result.ok else "cached" if result.cached else "ok"
        self.log(f"{self.done}/{self.total} done, {self.cached} cached, {self.failed} failed: "
                 f"{result.job.name} {state} in {result.seconds:.1f} s")
        if not result.ok:
            self.log(f"  {result.error}")


class Engine:
    def __init__(self, jobs=None, cache=True, run_root=None, circuits_per_worker=40, log=print):
        self.workers = jobs or len(os.sched_getaffinity(0))
        self.run_root = Path(run_root or paths.BUILD / "runs").resolve()
        self.circuits_per_worker = circuits_per_worker
        self.log = log or (lambda text: None)
        if cache is True:
            cache = result_cache.default_path()
        self.cache = result_cache.Cache(cache) if cache else None
        self.library = LIBRARY
        self._pool = None
        self._version = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self._pool is not None:
            self._pool.shutdown(wait=True, cancel_futures=True)
            self._pool = None
        if self.cache is not None:
            self.cache.close()
            self.cache = None

    def _new_pool(self, workers):
        return Pool(workers, mp_context=multiprocessing.get_context("spawn"), initializer=_start_worker,
                    initargs=(self.library, str(self.run_root)), max_tasks_per_child=self.circuits_per_worker)

    def _discard_pool(self):
        if self._pool is not None:
            self._pool.shutdown(wait=True, cancel_futures=True)
            self._pool = None

    def pool(self):
        if self._pool is None:
            self._pool = self._new_pool(self.workers)
        return self._pool

    def ngspice_version(self):
        if self._version is None:
            self._version = self.pool().submit(_worker_version).result()
        return self._version

    def key(self, job, files=None, digests=None):
        """The cache key of a job whose deck passes check_deck."""
        files = check_deck(job) if files is None else files
        digests = {} if digests is None else digests
        for path in files:
            if path not in digests:
                digests[path] = kit.digest(path)
        version = load_reduction(job.reduction).version
        return result_cache.key(job.deck, {path: digests[path] for path in files}, self.ngspice_version(),
                                job.reduction, version, job.options)

    def run(self, jobs):
        jobs = list(jobs)
        results = [None] * len(jobs)
        progress = Progress(len(jobs), self.log)
        keys, pending, digests = {}, [], {}

        # check and look up
        for index, job in enumerate(jobs):
            try:
                files = check_deck(job)
                load_reduction(job.reduction)
            except EngineError as error:
                results[index] = self._rejected(job, str(error))
                progress.finished(results[index])
                continue
            if self.cache is not None:
                keys[index] = self.key(job, files, digests)
                entry = self.cache.lookup(keys[index])

                # an entry whose conditions are missing or unreadable is run again
                if entry is not None and entry.ok and entry.temps is not None and entry.supply is not None:
                    try:
                        check_conditions(job, entry.temps, entry.supply)
                        results[index] = Result(job, True, entry.value, None, True, entry.seconds, None)
                    except EngineError as error:
                        results[index] = self._rejected(job, str(error), cached=True)
                    progress.finished(results[index])
                    continue
            pending.append(index)

        # simulate
        for position, outcome in self._supervise([jobs[index] for index in pending]):
            index = pending[position]
            result = Result(jobs[index], outcome["ok"], outcome["value"], outcome["error"], False,
                            outcome["seconds"], outcome["peak_rss_mb"])
            if self.cache is not None:
                self.cache.store(keys[index], result.job.name, result.ok, result.value, result.error, result.seconds,
                                 outcome["temps"], outcome["supply"])
            results[index] = result
            progress.finished(result)
        return results

    def _rejected(self, job, cause, cached=False):
        kept = self.run_root / "failed" / f"{slug(job.name)}.sp"
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(job.deck)

        # nothing ran, so a log left by an earlier run of the same name must not sit beside the deck
        kept.with_suffix(".log").unlink(missing_ok=True)
        return Result(job, False, None, f"job {job.name} failed (deck {kept}): {cause}", cached, 0.0, None)

    def _supervise(self, jobs):
        """(position, outcome) for every job as it finishes, keeping one job in flight per worker."""
        waiting = collections.deque(range(len(jobs)))
        suspects = []
        while waiting:
            pool, running, broken, lost = self.pool(), {}, False, 0
            while (waiting and not broken) or running:
                while waiting and not broken and len(running) < self.workers:
                    index = waiting.popleft()
                    try:
                        running[pool.submit(_simulate, jobs[index], str(self.run_root))] = index
                    except BrokenProcessPool:
                        waiting.appendleft(index)
                        broken = True
                if not running:
                    break
                finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in finished:
                    index = running.pop(future)
                    try:
                        outcome = future.result()
                    except BrokenProcessPool:
                        suspects.append(index)
                        broken, lost = True, lost + 1
                        continue
                    except Exception as error:
                        outcome = failure(f"job {jobs[index].name} failed in its worker: {type(error).__name__}: {error}")
                    yield index, outcome
            if broken:
                if lost:
                    self.log(f"a worker died with {lost} job(s) in flight, each will be rerun alone")
                self._discard_pool()

        # isolate
        for index in suspects:
            yield index, self._alone(jobs[index])

    def _alone(self, job):
        folder = self.run_root / "isolated" / slug(job.name)
        start = time.monotonic()
        with self._new_pool(1) as pool:
            try:
                return pool.submit(_simulate, job, str(self.run_root), str(folder)).result()
            except BrokenProcessPool:
                pass
            except Exception as error:
                return failure(f"job {job.name} failed in its worker: {type(error).__name__}: {error}")
        cause = killed_cause(folder / "deck.log")
        return failure(f"job {job.name} killed its ngspice worker (deck {folder / 'deck.sp'}): {cause}",
                       time.monotonic() - start)
