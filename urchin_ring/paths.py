import functools
from pathlib import Path

# a project root holds all of these, as a git work tree holds .git
MARKERS = ("pyproject.toml", "netlist/urchin_vco.spice", "cells/sky130_fd_sc_hd.toml", "decks")

FOLDERS = {"DECKS": "decks", "NETLIST": "netlist", "BUILD": "build", "REPORTS": "reports"}


class RootError(Exception):
    pass


def find_root(start):
    start = Path(start).resolve()
    for folder in (start, *start.parents):
        if all((folder / marker).exists() for marker in MARKERS):
            return folder
    raise RootError(f"{start} is not inside an urchin-ring checkout: no folder from there up holds {', '.join(MARKERS)}")


@functools.cache
def root():
    return find_root(Path.cwd())


def __getattr__(name):
    if name == "ROOT":
        return root()
    if name in FOLDERS:
        return root() / FOLDERS[name]
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
