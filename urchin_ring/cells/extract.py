import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import arcs, cell_table
from .. import paths
from ..simulation import kit

SCRIPT = Path("extract") / "extract_cells.tcl"
FOLDER = "extracted"

# generous, so that only a hung tool ever reaches them
MAGIC_TIMEOUT_S = 600
NETGEN_TIMEOUT_S = 300

GROUND = "0"

# magic's own substrate name (SUB in sky130A.magicrc)
SUBSTRATE = ("VSUBS",)
BODY = "VNB"

UNIQUE = "Circuits match uniquely."

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")


class ExtractError(Exception):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    body: list

    def devices(self):
        return [line for line in self.body if line[:1].upper() in "XM"]

    def capacitors(self):
        return [line for line in self.body if line[:1].upper() == "C"]

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.body, ".ends"])


@dataclasses.dataclass
class Extraction:
    cell: str
    ports: list
    magic_ports: list
    devices: int
    capacitors: list
    net_capacitance: dict
    verdict: str
    magic_s: float
    netgen_s: float
    path: Path


def spice_value(word):
    """A SPICE number with an optional scale suffix, in base units."""
    match = VALUE.match(word)
    if not match:
        raise ExtractError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def joined(text):
    return re.sub(r"\n\+\s*", " ", text.replace("\r\n", "\n"))


def parse(text, where):
    """The one subcircuit of an extracted netlist, with only devices and capacitors in its body."""
    lines = [line.strip() for line in joined(text).splitlines()]
    cards = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(cards) != 1:
        raise ExtractError(f"{where} holds {len(cards)} .subckt cards, not one")
    start = cards[0]
    ends = [number for number, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(ends) != 1 or ends[0] < start:
        raise ExtractError(f"{where} has no single .ends after its .subckt card")
    card = lines[start].split()
    if len(card) < 3:
        raise ExtractError(f"{where}: the .subckt card {lines[start]!r} names no ports")
    if any("=" in word for word in card[2:]):
        raise ExtractError(f"{where}: the .subckt card {lines[start]!r} has parameters")
    for number, line in enumerate(lines):
        if (number < start or number > ends[0]) and line and not line.startswith("*"):
            raise ExtractError(f"{where}: line {line!r} lies outside the subcircuit")

    body = []
    for line in lines[start + 1:ends[0]]:
        if not line or line.startswith("*"):
            continue
        if line[:1].upper() in "XM":
            if len(line.split()) < 6:
                raise ExtractError(f"{where}: device line {line!r} has too few fields")
        elif line[:1].upper() == "C":
            capacitor(line, where)
        else:
            raise ExtractError(f"{where}: line {line!r} is not a device or a capacitor")
        body.append(line)
    return Subcircuit(card[1], card[2:], body)


def capacitor(line, where="netlist"):
    """Name, the two nodes and the value in farads of a C line, with magic's $ comment allowed after it."""
    words = line.split("$", 1)[0].split()
    if len(words) != 4:
        raise ExtractError(f"{where}: capacitor line {line!r} is not C name node node value")
    try:
        value = spice_value(words[3])
    except ExtractError as error:
        raise ExtractError(f"{where}: capacitor line {line!r}: {error}") from None
    if value < 0:
        raise ExtractError(f"{where}: capacitor line {line!r} is negative")
    return words[0], words[1], words[2], value


def merge_substrate(subcircuit):
    """Join magic's substrate node to the body port VNB.

    The kit ties every NMOS body to VNB, which is the p-well and substrate
    under the cell, so a separate substrate node would float the body.
    """
    def rename(word):
        return BODY if word.upper() in SUBSTRATE else word

    ports = []
    for port in map(rename, subcircuit.ports):
        if port not in ports:
            ports.append(port)
    body = []
    for line in subcircuit.body:
        nodes = line.split("$", 1)[0].split()[1:]
        if line[:1].upper() == "C":
            nodes = nodes[:2]
        if not any(word.upper() in SUBSTRATE for word in nodes):
            body.append(line)
            continue
        comment = line.split("$", 1)[1] if "$" in line else None
        words = line.split("$", 1)[0].split()
        if line[:1].upper() == "C":
            words[1:3] = map(rename, words[1:3])
            if words[1] == words[2]:
                continue
        else:
            words[1:] = [rename(word) if "=" not in word else word for word in words[1:]]
        body.append(" ".join(words) + (f" ${comment}" if comment is not None else ""))
    return Subcircuit(subcircuit.name, ports, body)


def reorder(subcircuit, kit_text):
    """The subcircuit with the kit's port order; a missing or extra port fails with both lists."""
    kit_ports = arcs.subckt_ports(kit_text)
    if len(set(subcircuit.ports)) != len(subcircuit.ports) or set(subcircuit.ports) != set(kit_ports):
        raise ExtractError(f"{subcircuit.name}: extracted ports {' '.join(subcircuit.ports)} are not the kit's ports "
                           f"{' '.join(kit_ports)}")
    return Subcircuit(subcircuit.name, list(kit_ports), list(subcircuit.body))


def kit_devices(kit_text):
    return sum(line.strip()[:1].upper() in "XM" for line in joined(kit_text).splitlines()[1:])


def check_devices(subcircuit, kit_text):
    extracted, shipped = len(subcircuit.devices()), kit_devices(kit_text)
    if extracted != shipped:
        raise ExtractError(f"{subcircuit.name}: the extraction has {extracted} devices and the kit's netlist {shipped}")
    return extracted


def without_capacitors(subcircuit):
    """Netgen counts parasitic capacitors as devices and then fails pin matching, so they go."""
    return Subcircuit(subcircuit.name, subcircuit.ports, [line for line in subcircuit.body if line[:1].upper() != "C"])


def net_capacitance(lines):
    """Total capacitance on each net in farads: both nets of a coupling, the other net of one to ground."""
    totals = {}
    for line in lines:
        _, first, second, value = capacitor(line)
        for net in (first, second):
            if net != GROUND and net.upper() not in SUBSTRATE:
                totals[net] = totals.get(net, 0.0) + value
    return totals


def judge_netgen(report, cell):
    """The final result of a Netgen report; anything but a unique match fails."""
    report = Path(report)
    if not report.is_file():
        raise ExtractError(f"{cell}: Netgen wrote no report {report}")
    text = report.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines()]
    finals = [number for number, line in enumerate(lines) if line.startswith("Final result:")]
    if len(finals) != 1:
        raise ExtractError(f"{cell}: the Netgen report {report} holds {len(finals)} final results, not one")
    words = [lines[finals[0]][len("Final result:"):].strip()]
    for line in lines[finals[0] + 1:]:
        if line in ("", "."):
            break
        words.append(line)
    verdict = " ".join(word for word in words if word)
    if verdict != UNIQUE:
        raise ExtractError(f"{cell}: Netgen's final result is {verdict!r}, not {UNIQUE!r}")
    if f"Device classes {cell} and {cell} are equivalent." not in lines:
        raise ExtractError(f"{cell}: the Netgen report {report} does not find the classes {cell} equivalent")
    return verdict


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ExtractError(f"{name} is not installed, or not on PATH")
    return found


def kit_file(*parts):
    path = kit.kit_path().joinpath(*parts)
    if not path.is_file():
        raise ExtractError(f"the kit has no {path}")
    return path


def run(command, folder, timeout, environment=None):
    name = Path(command[0]).name
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{name} did not finish within {timeout} s") from None
    except OSError as error:
        raise ExtractError(f"{name} did not start: {error}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise ExtractError(f"{name} exited with status {done.returncode}: {' / '.join(last)}")
    return done


def compare(subcircuit, kit_text, folder):
    """Netgen's verdict on the extraction without its capacitors against the kit's netlist, and its time."""
    cell = subcircuit.name
    setup = kit_file("libs.tech", "netgen", f"{kit.kit_path().name}_setup.tcl")
    (folder / "extracted_stripped.spice").write_text(without_capacitors(subcircuit).text() + "\n")
    (folder / "kit.spice").write_text(kit_text + "\n")
    (folder / "report.out").unlink(missing_ok=True)
    started = time.perf_counter()
    run([tool("netgen"), "-batch", "lvs", f"extracted_stripped.spice {cell}", f"kit.spice {cell}", str(setup),
         "report.out"], folder, NETGEN_TIMEOUT_S)
    seconds = time.perf_counter() - started
    return judge_netgen(folder / "report.out", cell), seconds


def magic_command(rcfile):
    return [tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(paths.ROOT / SCRIPT)]


def extract_cell(cell, folder):
    """Extract one cell in its own scratch folder, check it against the kit, and write it."""
    folder = Path(folder)
    written = folder / f"{cell}.spice"
    written.unlink(missing_ok=True)
    scratch = folder / "runs" / cell
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    kit_text = kit.cell_subckt(cell)

    # magic
    name = kit.kit_path().name
    rcfile = kit_file("libs.tech", "magic", f"{name}.magicrc")
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), URCHIN_CELL=cell, URCHIN_OUT=str(scratch))
    command = magic_command(rcfile)
    started = time.perf_counter()
    run(command, scratch, MAGIC_TIMEOUT_S, environment)
    magic_s = time.perf_counter() - started
    output = scratch / f"{cell}.spice"
    if not output.is_file():
        raise ExtractError(f"{cell}: magic exited 0 but wrote no {output}")
    subcircuit = parse(output.read_text(), str(output))
    if subcircuit.name != cell:
        raise ExtractError(f"{cell}: magic wrote the subcircuit {subcircuit.name}")
    magic_ports = list(subcircuit.ports)

    # ports and devices
    subcircuit = reorder(merge_substrate(subcircuit), kit_text)
    devices = check_devices(subcircuit, kit_text)

    verdict, netgen_s = compare(subcircuit, kit_text, scratch)

    # written netlist
    capacitors = subcircuit.capacitors()
    generator = " ".join(["URCHIN_CELL=" + cell, Path(command[0]).name, *command[1:-1], str(SCRIPT)])
    written.write_text(f"* written by urchin_ring.cells.extract from {generator}\n{subcircuit.text()}\n")
    return Extraction(cell, subcircuit.ports, magic_ports, devices, capacitors, net_capacitance(capacitors), verdict,
                      magic_s, netgen_s, written)


def extract(names=None, jobs=2, folder=None):
    """Extract the named cells, jobs tool processes at a time; each cell gives an Extraction or its failure."""
    names = list(names or cell_table.load())
    folder = Path(folder or paths.BUILD / FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(extract_cell, name, folder): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except (ExtractError, kit.KitError, arcs.ArcError, OSError) as error:
                results[name] = f"{name}: {error}"
    return {name: results[name] for name in names}


def subckt(cell, folder=None):
    """The extracted subcircuit text of a cell, ports in the kit's order, to embed in a deck."""
    path = Path(folder or paths.BUILD / FOLDER) / f"{cell}.spice"
    if not path.is_file():
        raise ExtractError(f"{cell} has no extracted netlist {path}; run urchin extract first")
    subcircuit = parse(path.read_text(), str(path))
    if subcircuit.name != cell:
        raise ExtractError(f"{path} holds the subcircuit {subcircuit.name}, not {cell}")
    kit_ports = arcs.subckt_ports(kit.cell_subckt(cell))
    if subcircuit.ports != kit_ports:
        raise ExtractError(f"{path} has ports {' '.join(subcircuit.ports)}, not the kit's {' '.join(kit_ports)}")
    return subcircuit.text()


def main(cells=None, jobs=None, folder=None):
    """Extract and print a line for each cell; 1 when any cell fails."""
    results = extract(cells, jobs or len(os.sched_getaffinity(0)), folder)
    code = 0
    for name, result in results.items():
        if isinstance(result, str):
            print(f"urchin: extract: {result}", file=sys.stderr)
            code = 1
            continue
        print(f"{name}  {result.devices} devices  {len(result.capacitors)} capacitors  magic {result.magic_s:.2f} s  "
              f"netgen {result.netgen_s:.2f} s  {result.verdict}  {result.path}")
    return code
