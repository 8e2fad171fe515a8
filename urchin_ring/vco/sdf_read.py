import os
import re
import shutil
import subprocess

from .. import paths

SCRIPT = ("sta", "read_sdf.tcl")
NETLIST = ("sta", "urchin_vco_top.v")
ARCS = 2
TIMEOUT_S = 120

IOPATH = re.compile(r"\(IOPATH\s+EN\s+OUT\s+\(([^()]*)\)\s+\(([^()]*)\)\s*\)")
TIMESCALE = re.compile(r"\(TIMESCALE\s+1\s*ps\s*\)")
CELL_ARCS = re.compile(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)
ARC = re.compile(r"^EN \^ -> OUT ([\^v])\s*$")
ANNOTATED = re.compile(r"^Annotated value = (\S+)\s*$")


class ReadError(Exception):
    pass


def sdf_delays(text):
    """Rise and fall of the one EN to OUT IOPATH of an SDF, in ps."""
    if not TIMESCALE.search(text):
        raise ReadError("the SDF's TIMESCALE is not 1ps")
    found = IOPATH.findall(text)
    if len(found) != 1:
        raise ReadError(f"the SDF holds {len(found)} IOPATH EN OUT lines, not one")
    try:
        return {"rise": float(found[0][0]), "fall": float(found[0][1])}
    except ValueError:
        raise ReadError(f"IOPATH EN OUT ({found[0][0]}) ({found[0][1]}) is not two single delays") from None


def judge(returncode, text, expected_ps):
    """Every cell arc annotated, each with the SDF's delay, and no warning or error."""
    if returncode != 0:
        raise ReadError(f"sta exited with {returncode}")
    bad = [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if bad:
        raise ReadError(f"sta printed: {bad[0].strip()}")
    counts = CELL_ARCS.findall(text)
    if len(counts) != 1:
        raise ReadError("the report of annotated delays has no single line of cell arcs")
    total, annotated, _ = (int(value) for value in counts[0])
    if total != ARCS or annotated != ARCS:
        raise ReadError(f"{annotated} of {total} cell arcs annotated, not {ARCS} of {ARCS}")
    values, arc = {}, None
    for line in text.splitlines():
        matched = ARC.match(line.strip())
        if matched:
            arc = "rise" if matched[1] == "^" else "fall"
            continue
        matched = ANNOTATED.match(line.strip())
        if matched:
            if arc is None or arc in values:
                raise ReadError(f"an annotated value stands under no arc or twice under one: {line.strip()}")
            try:
                values[arc] = float(matched[1]) * 1e3
            except ValueError:
                raise ReadError(f"annotated value {matched[1]!r} is not a number") from None
            arc = None
    if set(values) != {"rise", "fall"}:
        raise ReadError(f"annotated values found for {sorted(values)}, not rise and fall")
    for edge, value in values.items():
        # OpenSTA keeps delays in single precision
        if not abs(value - expected_ps[edge]) <= max(0.001, 1e-6 * abs(expected_ps[edge])):
            raise ReadError(f"EN to OUT {edge} is annotated as {value:.3f} ps, but the SDF gives {expected_ps[edge]:.3f} ps")
    return values


def read(liberty, sdf):
    """OpenSTA reads the Liberty, a one-instance netlist and the SDF; the reports must show both arcs annotated."""
    tool = shutil.which("sta")
    if tool is None:
        raise ReadError("sta (OpenSTA) is not installed")
    expected = sdf_delays(open(sdf).read())
    environment = dict(os.environ, URCHIN_LIBERTY=str(liberty), URCHIN_NETLIST=str(paths.ROOT.joinpath(*NETLIST)),
                       URCHIN_SDF=str(sdf))
    try:
        done = subprocess.run([tool, "-no_init", "-exit", str(paths.ROOT.joinpath(*SCRIPT))], env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReadError(f"sta did not finish within {TIMEOUT_S} s") from None
    return judge(done.returncode, done.stdout + done.stderr, expected)
