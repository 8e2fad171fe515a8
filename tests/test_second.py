import os
import re
import string
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import Reader

from urchin_ring.simulation import corners, kit
from urchin_ring.vco import datasheet, fit, sweep

NOMINAL = corners.NOMINAL
DECK = Path(__file__).resolve().parent / "cases" / "second" / "vco_0v9.sp"
MEASURES = ("first_rise", "last_rise", "eight_periods", "power", "supply", "bias")
PERIODS = 8

# agreement with the second run
FREQUENCY_TOLERANCE = 1e-4
CROSSING_SHARE = 0.01
BIAS_TOLERANCE = 1e-4
# ngspice's avg starts and ends on its own time points, up to one step inside each crossing, where the supply
# current is about 4.7 times its mean, so at a 4 ps step it reads up to 0.35% low
SUPPLY_TOLERANCE = 5e-3


class Fields(string.Template):
    delimiter = "%"


def second_deck(point, netlist_path):
    # ngspice numbers rising crossings from time zero, as the engine does, so a count that differs fails the run
    rises = len(point.wave["rise_times"])
    return Fields(DECK.read_text()).substitute(combined=kit.models("tt").library.parent, netlist=netlist_path,
                                               step=f"{point.max_step:.6g}", stop=f"{point.window:.6g}",
                                               first=rises - PERIODS, last=rises)


@pytest.fixture(scope="module")
def second(settled, netlist_path, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    (folder / DECK.name).write_text(second_deck(settled, netlist_path))
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True, timeout=300)
    text = run.stdout + run.stderr
    errors = re.findall(r"(?im)^[ \t]*error.*", text)
    assert run.returncode == 0 and not errors, "\n".join(errors) or text[-2000:]
    assert re.findall(r"Doing analysis at TEMP = (\S+)", text) == ["27.000000"], text[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}
    missing = [name for name in MEASURES if name not in found]
    assert not missing, f"no measure {', '.join(missing)} in:\n{text[-2000:]}"
    return found


def test_second_deck_uses_the_engine_models(settled, netlist_path):
    deck = second_deck(settled, netlist_path).splitlines()
    assert all(line in deck for line in kit.models("tt").lines())
    assert f'.include "{netlist_path}"' in deck


def test_engine_crossings_are_the_rising_edges_of_the_second_run(settled, second):
    rises = settled.wave["rise_times"]
    limit = CROSSING_SHARE / settled.settling.frequency
    assert rises[-PERIODS - 1] == pytest.approx(second["first_rise"], abs=limit)
    assert rises[-1] == pytest.approx(second["last_rise"], abs=limit)


def test_frequency_agrees_with_the_second_run(settled, second):
    frequency = PERIODS / second["eight_periods"]
    assert settled.figures(NOMINAL.vdd)["frequency_hz"] == pytest.approx(frequency, rel=FREQUENCY_TOLERANCE)


def test_committed_model_frequency_agrees_with_the_second_run(second):
    model = fit.load(datasheet.model_path(NOMINAL), NOMINAL.name, NOMINAL.vdd, NOMINAL.temp, sweep.LOAD)
    assert model.frequency(0.9) == pytest.approx(PERIODS / second["eight_periods"], rel=FREQUENCY_TOLERANCE)


def test_bias_current_agrees_with_the_second_run(settled, second):
    assert settled.figures(NOMINAL.vdd)["bias_current_a"] == pytest.approx(second["bias"], rel=BIAS_TOLERANCE)


def test_power_agrees_with_the_second_run(settled, second):
    assert settled.figures(NOMINAL.vdd)["power_w"] == pytest.approx(second["power"], rel=SUPPLY_TOLERANCE)


def test_currents_and_power_have_the_delivered_sense(settled, second):
    figures = settled.figures(NOMINAL.vdd)
    assert second["supply"] < 0 < second["power"] and second["bias"] > 0
    assert figures["supply_current_a"] == pytest.approx(-second["supply"], rel=SUPPLY_TOLERANCE)


def test_figures_are_amperes_and_watts_at_the_supply_given():
    """At VPWR 1.5 V, so that a power taken at 1.8 V fails. ngspice reads a source that delivers current as negative."""
    vdd = 1.5
    time = np.linspace(0, 16e-9, 16001)
    vectors = {"time": time, "v(out)": vdd / 2 - vdd / 2 * np.cos(2 * np.pi * 1e9 * time), "i(vpwr)": np.full_like(time, -120e-6),
               sweep.BIAS_DEVICE: np.full_like(time, 40e-6)}
    wave = sweep.reduce_wave(Reader(vectors), {"vdd": vdd})
    point = sweep.Point(corners.parse("tt_027C_1v50"), 0.9, 1e-9, 16e-9, 1e-12, -18, settling=sweep.judge_wave(wave, vdd), wave=wave)
    figures = point.figures(vdd)
    assert figures["supply_current_a"] == pytest.approx(120e-6, rel=1e-6)
    assert figures["bias_current_a"] == pytest.approx(40e-6, rel=1e-6)
    assert figures["power_w"] == pytest.approx(180e-6, rel=1e-6)
