import dataclasses
import functools
import hashlib
import os
import re
from pathlib import Path

CELL_LIBRARY = "sky130_fd_sc_hd"
DEVICE_LIBRARY = "sky130_fd_pr"

# legacy discrete models (rf, vpp, sonos, sram) that nothing here instantiates
LEGACY = re.compile(r"^(corners|rescap)/")


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(name=None):
    name = name or os.environ.get("PDK", "sky130A")
    path = pdk_root() / name
    if not (path / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise KitError(f"kit {name!r} not found: {path}/libs.tech/combined/sky130.lib.spice does not exist")
    return path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@dataclasses.dataclass(frozen=True)
class ModelSet:
    """The continuous part of one process section of the combined library."""

    process: str
    library: Path
    params: tuple
    includes: tuple

    def lines(self):
        return [*(f".param {text}" for text in self.params), *(f'.include "{path}"' for path in self.includes)]

    def defined(self):
        return defined_names(self.includes)


@functools.lru_cache(maxsize=None)
def models(process="tt", kit=None):
    library = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    text = library.read_text()
    section = re.search(rf"(?ms)^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$", text)
    if not section:
        raise KitError(f"{library} has no .lib section {process!r}")
    params, includes = [], []
    for line in section[1].splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            params.append(line.split(None, 1)[1])
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip("'\"")
            if not LEGACY.match(name):
                includes.append(library.parent / name)
    if not includes:
        raise KitError(f"section {process!r} of {library} has no continuous includes")
    return ModelSet(process, library, tuple(params), tuple(includes))


@functools.lru_cache(maxsize=None)
def _names_in(path):
    found = set()
    for match in re.finditer(r"(?im)^\s*\.(?:subckt|model)\s+(\S+)", Path(path).read_text(errors="replace")):
        found.add(match[1].lower())
    return frozenset(found)


def defined_names(paths):
    names = set()
    for path in paths:
        names |= _names_in(str(path))
    return frozenset(names)


def cell_spice(kit=None):
    return kit_path(kit) / "libs.ref" / CELL_LIBRARY / "spice" / f"{CELL_LIBRARY}.spice"


@functools.lru_cache(maxsize=None)
def _subckts(path):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", Path(path).read_text()):
        found[match[1]] = match[0]
    return found


def cell_subckt(cell, kit=None):
    """The kit's own SPICE text of one standard cell, as shipped."""
    found = _subckts(str(cell_spice(kit)))
    if cell not in found:
        raise KitError(f"{cell_spice(kit)} has no subcircuit {cell}")
    return found[cell]
