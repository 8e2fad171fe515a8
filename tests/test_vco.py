import math
import re
import subprocess

import numpy as np
import pytest

from urchin_ring import corners, decks, measure, vco
from urchin_ring.engine import Engine, Job, Result

NOMINAL = corners.NOMINAL


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    with Engine(jobs=2, cache=False, run_root=tmp_path_factory.mktemp("runs")) as engine:
        yield engine


@pytest.fixture(scope="module")
def netlist_path(tmp_path_factory):
    return vco.flat_netlist(tmp_path_factory.mktemp("netlist"))


def test_readme_window_takes_the_nearest_setting():
    assert vco.readme_window(0.4) == 100e-6
    assert vco.readme_window(0.44) == 100e-6
    assert vco.readme_window(0.46) == 5e-6
    assert vco.readme_window(1.55) == 5e-9


def test_band_step_is_a_250th_of_the_band_floor():
    index, step = vco.band(1.1e-9)
    assert index == -18 and step == pytest.approx(1e-9 / 250)
    index, step = vco.band(3.0e-9)
    assert index == -18 and step <= 3.0e-9 / 250
    assert vco.band(3.2e-9)[0] == -17


def test_prediction_scales_inversely_with_bias_current():
    bias = {"vctrl": [0.4, 0.9, 1.6], "bias_current": [1e-9, 1e-5, 4e-5]}
    predicted = vco.predict_periods([0.4, 0.9, 1.6], bias, 0.9, 1e-9)
    assert predicted[0.9] == pytest.approx(1e-9)
    assert predicted[0.4] == pytest.approx(1e-5)
    assert predicted[1.6] == pytest.approx(0.25e-9)
    with pytest.raises(vco.SweepError):
        vco.predict_periods([0.9], {"vctrl": [0.4, 0.9], "bias_current": [0.0, 1e-5]}, 0.9, 1e-9)


def test_window_holds_twenty_predicted_periods():
    points = vco.plan([0.4, 1.6], {0.4: 1e-5, 1.6: 0.2e-9})
    assert points[0].window >= 20 * 1e-5
    assert points[1].window == 5e-9


def test_rc_step_rise_time_matches_the_hand_value(simulator):
    r1, r2, c1, vdd = 1e3, 2e3, 0.7e-12, 1.8
    deck = decks.render("rc_step.sp.j2", temp=27, vdd=vdd, ramp=0.2e-9, width=3e-9, period=6e-9, r1=r1, r2=r2, c1=c1,
                        step=1e-12, stop=3e-9)
    result = simulator.run([Job("rc step", deck, "tests.test_vco:reduce_rise", 27.0, vdd, (("final", vdd * r2 / (r1 + r2)),))])[0]
    assert result.ok, result.error
    tau = r1 * r2 / (r1 + r2) * c1
    # Lab 1, section P1: t_r = tau ln 9; the 0.2 ns input ramp adds about 1%
    assert result.value["rise_time"] == pytest.approx(tau * math.log(9), rel=0.02)


def reduce_rise(reader, options):
    final = float(options["final"])
    return {"rise_time": measure.edge_time(reader.get("time"), reader.get("v(out)"), 0.1 * final, 0.9 * final)}


reduce_rise.version = 1


@pytest.fixture(scope="module")
def settled(simulator, netlist_path):
    point = vco.Point(0.9, 1.1e-9, 25e-9, 4e-12, -18)
    vco.settle(simulator, NOMINAL, [point], netlist_path)
    assert point.ok, point.error
    return point


def test_bias_current_agrees_with_a_dc_run_of_the_bias_branch(simulator, netlist_path, settled):
    dc = vco.bias_currents(simulator, NOMINAL, netlist_path)
    at = dc["vctrl"].index(min(dc["vctrl"], key=lambda value: abs(value - 0.9)))
    figures = settled.figures(NOMINAL.vdd)
    assert figures["bias_current_a"] == pytest.approx(dc["bias_current"][at], rel=0.05)
    assert figures["power_w"] == pytest.approx(figures["supply_current_a"] * 1.8)


def test_supply_current_agrees_with_batch_ngspice(netlist_path, settled, tmp_path):
    """The same deck in batch ngspice, averaged by its own meas over the same whole periods."""
    start, stop = settled.wave["rise_times"][-9], settled.wave["rise_times"][-1]
    deck = vco.tran_deck(NOMINAL, 0.9, settled.window, settled.max_step, netlist_path)
    deck = deck.replace(".endc", f"meas tran supply avg i(vpwr) from={start!r} to={stop!r}\n.endc")
    (tmp_path / "deck.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    supply = -float(re.search(r"(?m)^supply\s+=\s+(\S+)", output)[1])
    assert settled.figures(NOMINAL.vdd)["supply_current_a"] == pytest.approx(supply, rel=0.01)


class FakeEngine:
    """Answers every wave job from a function of the job's window and step."""

    def __init__(self, answer):
        self.answer, self.jobs = answer, []

    def run(self, jobs):
        results = []
        for job in jobs:
            self.jobs.append(job)
            window = float(job.name.split("window=")[1].split()[0])
            step = float(job.name.split("step=")[1].split()[0])
            value = self.answer(window, step)
            results.append(Result(job, value is not None, value, None if value else "failed run", False, 1.0, 50.0))
        return results


def wave(periods, swing=1.75):
    times = np.concatenate(([1e-9], 1e-9 + np.cumsum(periods)))
    return {"rise_times": list(times), "swing": swing, "supply_charge": [1e-15] * len(periods),
            "bias_charge": [1e-16] * len(periods), "samples": 1000}


def settle_one(answer):
    point = vco.Point(0.9, 1e-9, 10e-9, 4e-12, -18)
    vco.settle(FakeEngine(answer), NOMINAL, [point], "netlist.spice")
    return point


def test_short_window_is_doubled_until_periods_suffice():
    point = settle_one(lambda window, step: wave(np.full(int(window / 1e-9), 1e-9)))
    assert point.ok and point.window_doublings == 1 and point.window == 20e-9


def test_scatter_halves_the_step():
    scattered = np.array([1.0] * 5 + [1.02, 0.98, 1.0, 1.0, 1.04, 0.99, 1.0, 1.0]) * 1e-9
    point = settle_one(lambda window, step: wave(scattered if step > 3e-12 else np.full(13, 1e-9)))
    assert point.ok and point.step_halvings == 1 and point.max_step == 2e-12


def test_point_that_never_settles_fails_with_its_drift():
    drifting = np.linspace(1.0, 1.2, 13) * 1e-9
    point = settle_one(lambda window, step: wave(drifting))
    assert not point.ok and point.window_doublings == vco.MAX_WINDOW_DOUBLINGS
    assert "drifts" in point.error


def test_failed_run_fails_the_point_without_a_value():
    point = settle_one(lambda window, step: None)
    assert not point.ok and point.error == "failed run" and point.wave is None


@pytest.mark.parametrize("order", [1, -1])
def test_proof_takes_the_fastest_point_of_a_band(order):
    slow, fast = (settle_one(lambda window, step, period=period: wave(np.full(13, period))) for period in (1.2e-9, 1.1e-9))
    assert vco.fastest([slow, fast][::order]) is fast
