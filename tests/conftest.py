import os
import subprocess
from pathlib import Path

import pytest
from liberty.types import EscapedString

from urchin_ring.simulation import corners, decks, engine
from urchin_ring.vco import sweep

CASES = Path(__file__).resolve().parent / "cases"


def rc_deck(temp=27, vdd=1.8, resistance="1k", includes=()):
    return decks.render("rc.sp.j2", folder=CASES, temp=temp, vdd=vdd, resistance=resistance, includes=list(includes))


def rc_job(name, reduction="conftest:final_voltage", temp=27.0, vdd=1.8, **values):
    return engine.Job(name, rc_deck(temp=values.pop("deck_temp", temp), vdd=values.pop("deck_vdd", vdd), **values),
                      reduction, temp, vdd)


class Reader:
    """Vectors of a made-up run, as the engine hands them to a reduction."""

    def __init__(self, vectors):
        self.vectors = vectors

    def get(self, name):
        if name not in self.vectors:
            raise engine.VectorError(f"no vector {name}")
        return self.vectors[name]


def batch(folder, name, deck):
    """Return code and output of a hand-written deck run by ngspice -b in its own folder."""
    (folder / name).write_text(deck)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def plain(value):
    """A parsed Liberty value as plain Python text and lists."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value


# reductions, imported by name in the workers

def final_voltage(reader, options):
    return {"vout": float(reader.get("vout")[0])}


final_voltage.version = 1


def not_a_number(reader, options):
    return {"vout": float(reader.get("vout")[0]) * float("nan")}


not_a_number.version = 1


def missing_vector(reader, options):
    return {"vout": float(reader.get("nosuch")[0])}


missing_vector.version = 1


@pytest.fixture(scope="session")
def rc_engine(tmp_path_factory):
    with engine.Engine(jobs=2, cache=False, run_root=tmp_path_factory.mktemp("runs"), log=None) as running:
        yield running


# the macro at 0.9 V, shared by the tests of the sweep and its second simulations

@pytest.fixture(scope="session")
def simulator(tmp_path_factory):
    with engine.Engine(jobs=2, cache=False, run_root=tmp_path_factory.mktemp("runs")) as running:
        yield running


@pytest.fixture(scope="session")
def netlist_path(tmp_path_factory):
    return sweep.flat_netlist(tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="session")
def settled(simulator, netlist_path):
    point = sweep.Point(corners.NOMINAL, 0.9, 1.1e-9, 25e-9, 4e-12, -18)
    sweep.settle(simulator, [point], netlist_path)
    assert point.ok, point.error
    return point
