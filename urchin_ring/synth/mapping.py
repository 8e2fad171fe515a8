import json
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import paths, pending
from ..cells import cell_table, groups, library
from ..liberty import scan
from ..simulation import corners, decks
from ..vco import macro

TOP = "enable_select"
INSTANCE = "u_vco"
FOLDER = Path("synth")
DESIGN = FOLDER / "enable_select.v"
STAND_IN = FOLDER / "urchin_vco_logic.v"
PENDING_ROW = "urchin:mapping_{netlist}:{cell}/{corner}"
LIBERTY_NAME = re.compile(r"urchin_ring_cells__(?P<netlist>[a-z]+)__(?P<corner>\w+)\.lib")
TIMEOUT_S = 120
SAT_TIMEOUT_S = 60

# abc places nand2_1 and inv_2 for the enable gate and mux2_1 for the select, and the source instantiates the rest
COUNTS = {"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__inv_2": 1, "sky130_fd_sc_hd__inv_8": 1,
          "sky130_fd_sc_hd__buf_4": 2, "sky130_fd_sc_hd__clkbuf_8": 1, "sky130_fd_sc_hd__mux2_1": 1, macro.CELL: 1}

ERROR = re.compile(r"^ERROR: .*$", re.M)
WARNING = re.compile(r"^(?!ABC: ).*\bWarnings?: .*$", re.M)
END = re.compile(r"^End of script\. ", re.M)
EQUIV_FOUND = re.compile(r"^Found (\d+) \$equiv cells in equiv:$", re.M)
EQUIV_SPLIT = re.compile(r"^  Of those cells (\d+) are proven and (\d+) are unproven\.$", re.M)
EQUIV_PROVEN = re.compile(r"^  Equivalence successfully proven!$", re.M)
SAT_PROVEN = re.compile(r"^SAT proof finished - no model found: SUCCESS!$", re.M)
SAT_OTHER = re.compile(r"^(SAT proof finished - model found: FAIL!|Interrupted SAT solver: TIMEOUT!)$", re.M)


class MappingError(Exception):
    pass


def design_cells():
    """The kit cells of the design, which must be exactly those of the cell table."""
    table = sorted(cell_table.load())
    used = sorted(name for name in COUNTS if name != macro.CELL)
    if used != table:
        raise MappingError(f"the design counts {', '.join(used)} but the cell table holds {', '.join(table)}")
    return used


def liberty_files(folder=None):
    """Every cell Liberty written. The plain and extracted files at the kit corner must be among them."""
    folder = Path(folder) if folder else paths.ROOT / "liberty"
    found = sorted(folder.glob("urchin_ring_cells__*__*.lib"))
    required = [folder / f"{groups.library_name(netlist, corners.KIT_REFERENCE.name)}.lib" for netlist in library.NETLISTS]
    missing = [path.name for path in required if path not in found]
    if missing:
        raise MappingError(f"{folder} holds no {' and no '.join(missing)}")
    return found


def identify(path):
    """Netlist kind and corner from a cell Liberty's file name."""
    matched = LIBERTY_NAME.fullmatch(Path(path).name)
    if not matched or matched["netlist"] not in library.NETLISTS:
        raise MappingError(f"{Path(path).name} is not named urchin_ring_cells__NETLIST__CORNER.lib with NETLIST one of "
                           f"{', '.join(library.NETLISTS)}")
    try:
        corner = corners.parse(matched["corner"])
    except ValueError as error:
        raise MappingError(f"{Path(path).name}: {error}") from None
    return matched["netlist"], corner.name


def absent_cells(path, names):
    """Cells of the design that a Liberty does not hold."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{path} cannot be read ({error})") from None
    try:
        held = scan.layout(text, path).cells
    except scan.LibertyError as error:
        raise MappingError(str(error)) from None
    return [name for name in names if name not in held]


def quoted(path):
    # Yosys runs in the output folder, so every path is made absolute
    text = str(Path(path).absolute())
    if '"' in text or "\n" in text:
        raise MappingError(f"a Yosys script cannot name the path {text!r}")
    return f'"{text}"'


def render(template, **values):
    return decks.render(template, folder=paths.ROOT / FOLDER, top=TOP, **values)


def run(script, folder, name):
    """Run a Yosys script in the folder with its log beside it; the exit status, the log's path and the wall time."""
    tool = shutil.which("yosys")
    if tool is None:
        raise MappingError("yosys is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    source, log = folder / f"{name}.ys", folder / f"{name}.log"
    source.write_text(script)
    log.unlink(missing_ok=True)
    started = time.monotonic()
    try:
        done = subprocess.run([tool, "-q", "-l", str(log), "-s", str(source)], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{name}: yosys did not finish within {TIMEOUT_S} s") from None
    return done.returncode, log, time.monotonic() - started


def judge_log(returncode, log, name):
    """Text of a Yosys log that ran to its end with no error or warning."""
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{name}: the Yosys log cannot be read ({error})") from None
    error = ERROR.search(text)
    if returncode != 0 or error:
        raise MappingError(f"{name}: yosys exited with {returncode}" + (f", {error[0]}" if error else ""))
    warning = WARNING.search(text)
    if warning:
        raise MappingError(f"{name}: yosys printed {warning[0].strip()!r}")
    if not END.search(text):
        raise MappingError(f"{name}: the Yosys log stops before the end of the script")
    return text


def judge_equivalence(text):
    """The number of proven $equiv cells. An unproven cell, an undecided SAT proof or a missing report fails."""
    found, split = EQUIV_FOUND.findall(text), EQUIV_SPLIT.findall(text)
    if len(found) != 1 or len(split) != 1:
        raise MappingError(f"equivalence: the log holds {len(found)} equiv_status reports, not one")
    total = int(found[0])
    proven, unproven = (int(value) for value in split[0])
    if total == 0:
        raise MappingError("equivalence: equiv_make matched no signal")
    if unproven or proven != total:
        raise MappingError(f"equivalence: {unproven} of {total} $equiv cells unproven")
    if len(EQUIV_PROVEN.findall(text)) != 1:
        raise MappingError("equivalence: equiv_status does not report the equivalence proven")
    other = SAT_OTHER.search(text)
    if other:
        raise MappingError(f"equivalence: the miter's SAT proof ends {other[0]!r}")
    if len(SAT_PROVEN.findall(text)) != 1:
        raise MappingError("equivalence: the log holds no single proven SAT result for the miter")
    return total


def cell_counts(path):
    """Instances of each cell type in the top module of a Yosys JSON netlist, and the type of the macro instance."""
    try:
        data = json.loads(Path(path).read_text())
        cells = data["modules"][TOP]["cells"]
        types = [cell["type"] for cell in cells.values()]
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MappingError(f"{path} cannot be read as a Yosys JSON netlist ({error})") from None
    except (KeyError, TypeError, AttributeError):
        raise MappingError(f"{path} holds no cells of a module {TOP}") from None
    counts = {}
    for kind in types:
        counts[kind] = counts.get(kind, 0) + 1
    return counts, cells.get(INSTANCE, {}).get("type")


def count_misses(counts, expected=COUNTS):
    """Every cell type used other than as often as the design needs it."""
    return [f"{name} is used {counts.get(name, 0)} times, not {expected.get(name, 0)}"
            for name in sorted(set(counts) | set(expected)) if counts.get(name, 0) != expected.get(name, 0)]


def map_design(cells, macro_liberty, netlist, folder):
    script = render("map.ys.j2", cells=quoted(cells), macro=quoted(macro_liberty),
                    design=quoted(paths.ROOT / DESIGN), netlist=quoted(netlist))
    returncode, log, seconds = run(script, folder, "map")
    judge_log(returncode, log, "map")
    return seconds


def check_netlist(netlist, cells, macro_liberty, folder):
    """Yosys asserts the count of every cell in a mapped netlist, and the counts are read back from its JSON."""
    written = folder / "check.json"
    written.unlink(missing_ok=True)
    script = render("check.ys.j2", cells=quoted(cells), macro=quoted(macro_liberty), netlist=quoted(netlist),
                    json=quoted(written), counts=COUNTS, instance=INSTANCE, macro_cell=macro.CELL)
    returncode, log, seconds = run(script, folder, "check")
    judge_log(returncode, log, "check")
    counts, instance = cell_counts(written)
    misses = count_misses(counts)
    if instance != macro.CELL:
        misses.append(f"the instance {INSTANCE} is {instance or 'absent'}, not {macro.CELL}")
    if misses:
        raise MappingError(f"check: {'; '.join(misses)}")
    return counts, seconds


def prove(netlist, cells, folder):
    """Yosys proves the mapped netlist equivalent to the source, both with the macro's logic stand-in."""
    script = render("equiv.ys.j2", cells=quoted(cells), stand_in=quoted(paths.ROOT / STAND_IN),
                    design=quoted(paths.ROOT / DESIGN), netlist=quoted(netlist), timeout=SAT_TIMEOUT_S)
    returncode, log, seconds = run(script, folder, "equiv")
    return judge_equivalence(judge_log(returncode, log, "equiv")), seconds


def map_liberty(path, listed, folder=None):
    """Map and prove the design on one cell Liberty. A Liberty that lacks a design cell is listed as a miss by key."""
    path = Path(path)
    netlist, corner = identify(path)
    result = {"liberty": str(path), "netlist": netlist, "corner": corner, "absent": [], "counts": {}, "equiv_cells": 0,
              "seconds": 0.0, "misses": [], "unlisted": [], "failures": []}

    # abc would build a missing cell's function from the others without a word
    absent = result["absent"] = absent_cells(path, design_cells())
    if absent:
        rows = set(pending.keys(listed))
        result["misses"] = [PENDING_ROW.format(netlist=netlist, cell=name, corner=corner) for name in absent]
        result["unlisted"] = [row for row in result["misses"] if row not in rows]
        return result

    macro_liberty = macro.path(corner)
    if not macro_liberty.is_file():
        result["failures"].append(f"the macro Liberty {macro_liberty} is missing")
        return result

    folder = Path(folder) if folder else paths.BUILD / "map" / path.stem
    mapped = folder / f"{TOP}.v"
    try:
        result["seconds"] += map_design(path, macro_liberty, mapped, folder)
        result["counts"], seconds = check_netlist(mapped, path, macro_liberty, folder)
        result["seconds"] += seconds
        result["equiv_cells"], seconds = prove(mapped, path, folder)
        result["seconds"] += seconds
    except MappingError as error:
        result["failures"].append(str(error))
    return result
