import math
import re
import subprocess

import numpy as np
import pytest
from conftest import Reader

from urchin_ring.simulation import corners, decks, measurements
from urchin_ring.vco import sweep
from urchin_ring.simulation.engine import Job, Result

NOMINAL = corners.NOMINAL


def test_readme_window_takes_the_nearest_setting():
    assert sweep.readme_window(0.4) == 100e-6
    assert sweep.readme_window(0.44) == 100e-6
    assert sweep.readme_window(0.46) == 5e-6
    assert sweep.readme_window(1.55) == 5e-9


def test_band_step_is_a_250th_of_the_band_floor():
    index, step = sweep.band(1.1e-9)
    assert index == -18 and step == pytest.approx(1e-9 / 250)
    index, step = sweep.band(3.0e-9)
    assert index == -18 and step <= 3.0e-9 / 250
    assert sweep.band(3.2e-9)[0] == -17


def test_prediction_scales_inversely_with_bias_current():
    bias = {NOMINAL: {"vctrl": [0.4, 0.9, 1.6], "bias_current": [1e-9, 1e-5, 4e-5]}}
    predicted = sweep.predict_periods([(NOMINAL, 0.4), (NOMINAL, 0.9), (NOMINAL, 1.6)], bias, NOMINAL, 1e-9)
    assert predicted[NOMINAL, 0.9] == pytest.approx(1e-9)
    assert predicted[NOMINAL, 0.4] == pytest.approx(1e-5)
    assert predicted[NOMINAL, 1.6] == pytest.approx(0.25e-9)
    with pytest.raises(sweep.SweepError):
        sweep.predict_periods([(NOMINAL, 0.9)], {NOMINAL: {"vctrl": [0.4, 0.9], "bias_current": [0.0, 1e-5]}}, NOMINAL, 1e-9)


def test_prediction_scales_with_supply_over_bias_current():
    low = corners.parse("tt_027C_1v50")
    bias = {NOMINAL: {"vctrl": [0.4, 0.9], "bias_current": [1e-9, 1e-5]}, low: {"vctrl": [0.4, 0.9], "bias_current": [1e-9, 0.5e-5]}}
    predicted = sweep.predict_periods([(low, 0.9)], bias, NOMINAL, 1e-9)
    assert predicted[low, 0.9] == pytest.approx(1e-9 * 2 * 1.5 / 1.8)


def test_window_holds_twenty_predicted_periods():
    points = sweep.plan([(NOMINAL, 0.4), (NOMINAL, 1.6)], {(NOMINAL, 0.4): 1e-5, (NOMINAL, 1.6): 0.2e-9})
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
    return {"rise_time": measurements.edge_time(reader.get("time"), reader.get("v(out)"), 0.1 * final, 0.9 * final)}


reduce_rise.version = 1


def test_bias_current_agrees_with_a_dc_run_of_the_bias_branch(simulator, netlist_path, settled):
    dc = sweep.bias_currents(simulator, NOMINAL, netlist_path)
    at = dc["vctrl"].index(min(dc["vctrl"], key=lambda value: abs(value - 0.9)))
    figures = settled.figures(NOMINAL.vdd)
    assert figures["bias_current_a"] == pytest.approx(dc["bias_current"][at], rel=0.05)
    assert figures["power_w"] == pytest.approx(figures["supply_current_a"] * 1.8)


def test_supply_current_agrees_with_batch_ngspice(netlist_path, settled, tmp_path):
    """The same deck in batch ngspice, averaged by its own meas over the same whole periods."""
    start, stop = settled.wave["rise_times"][-9], settled.wave["rise_times"][-1]
    deck = sweep.tran_deck(NOMINAL, 0.9, settled.window, settled.max_step, netlist_path)
    deck = deck.replace(".endc", f"meas tran supply avg i(vpwr) from={start!r} to={stop!r}\n.endc")
    (tmp_path / "deck.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    supply = -float(re.search(r"(?m)^supply\s+=\s+(\S+)", output)[1])
    assert settled.figures(NOMINAL.vdd)["supply_current_a"] == pytest.approx(supply, rel=0.01)


class FakeEngine:
    """Answers every wave job from a function of the job's control voltage, window and step."""

    def __init__(self, answer):
        self.answer, self.jobs = answer, []

    def run(self, jobs):
        results = []
        for job in jobs:
            self.jobs.append(job)
            value = self.answer(*job_fields(job))
            results.append(Result(job, value is not None, value, None if value else "failed run", False, 1.0, 50.0))
        return results

    def steps(self, vctrl):
        return sorted(step for at, _, step in map(job_fields, self.jobs) if at == vctrl)


def job_fields(job):
    fields = dict(part.split("=") for part in job.name.split()[1:])
    return float(fields["vctrl"]), float(fields["window"]), float(fields["step"])


def wave(periods, swing=1.75):
    times = np.concatenate(([1e-9], 1e-9 + np.cumsum(periods)))
    return {"rise_times": list(times), "swing": swing, "supply_charge": [1e-15] * len(periods),
            "bias_charge": [1e-16] * len(periods), "samples": 1000}


def settle_one(answer):
    point = sweep.Point(NOMINAL, 0.9, 1e-9, 10e-9, 4e-12, -18)
    sweep.settle(FakeEngine(lambda vctrl, window, step: answer(window, step)), [point], "netlist.spice")
    return point


def test_short_window_is_doubled_until_periods_suffice():
    point = settle_one(lambda window, step: wave(np.full(int(window / 1e-9), 1e-9)))
    assert point.ok and point.window_doublings == 1 and point.window == 20e-9


SCATTERED = np.array([1.0] * 5 + [1.02, 0.98, 1.0, 1.0, 1.04, 0.99, 1.0, 1.0]) * 1e-9


def test_scatter_halves_the_step():
    point = settle_one(lambda window, step: wave(SCATTERED if step > 3e-12 else np.full(13, 1e-9)))
    assert point.ok and point.step_halvings == 1 and point.max_step == 2e-12


def test_point_that_never_settles_fails_with_its_drift():
    drifting = np.linspace(1.0, 1.2, 13) * 1e-9
    point = settle_one(lambda window, step: wave(drifting))
    assert not point.ok and point.window_doublings == sweep.MAX_WINDOW_DOUBLINGS
    assert "drifts" in point.error


def test_failed_run_fails_the_point_without_a_value():
    point = settle_one(lambda window, step: None)
    assert not point.ok and point.error == "failed run" and point.wave is None


@pytest.mark.parametrize("order", [1, -1])
def test_proof_takes_the_fastest_and_the_slowest_point_of_a_band(order):
    slow, fast = (settle_one(lambda window, step, period=period: wave(np.full(13, period))) for period in (1.2e-9, 1.1e-9))
    assert sweep.fastest([slow, fast][::order]) is fast
    assert sweep.slowest([slow, fast][::order]) is slow


@pytest.mark.parametrize("needed", [4, 5])
def test_window_is_doubled_at_most_four_times(needed):
    point = settle_one(lambda window, step: wave(np.full(13 if window > 0.99 * 10e-9 * 2 ** needed else 5, 1e-9)))
    assert point.window_doublings == 4 and point.window == pytest.approx(160e-9)
    assert point.ok is (needed == 4)
    if needed == 5:
        assert "5 periods" in point.error


@pytest.mark.parametrize("needed", [4, 5])
def test_step_is_halved_at_most_four_times(needed):
    point = settle_one(lambda window, step: wave(np.full(13, 1e-9) if step < 1.01 * 4e-12 / 2 ** needed else SCATTERED))
    assert point.step_halvings == 4 and point.max_step == pytest.approx(0.25e-12)
    assert point.ok is (needed == 4)
    if needed == 5:
        assert "scatter" in point.error


def stepped_currents():
    """1 GHz on OUT for 16 ns, with supply current stepping from 40 uA to 100 uA and bias from 10 uA to 30 uA at 5 ns."""
    time = np.linspace(0, 16e-9, 16001)
    late = time >= 5e-9
    return {"time": time, "v(out)": 0.9 - 0.9 * np.cos(2 * np.pi * 1e9 * time), "i(vpwr)": np.where(late, -100e-6, -40e-6),
            sweep.BIAS_DEVICE: np.where(late, 30e-6, 10e-6)}


def test_currents_are_averaged_over_the_last_eight_periods():
    reduced = sweep.reduce_wave(Reader(stepped_currents()), {"vdd": 1.8})
    point = sweep.Point(NOMINAL, 0.9, 1e-9, 16e-9, 1e-12, -18, settling=sweep.judge_wave(reduced, 1.8), wave=reduced)
    figures = point.figures(1.8)
    assert figures["frequency_hz"] == pytest.approx(1e9, rel=1e-6)
    assert figures["bias_current_a"] == pytest.approx(30e-6, rel=1e-6)
    assert figures["supply_current_a"] == pytest.approx(100e-6, rel=1e-6)
    assert figures["power_w"] == pytest.approx(180e-6, rel=1e-6)


def test_garbled_waveform_is_not_reduced():
    vectors = stepped_currents()
    vectors["time"] = vectors["time"].copy()
    vectors["time"][500] = np.nan
    with pytest.raises(measurements.MeasureError):
        sweep.reduce_wave(Reader(vectors), {"vdd": 1.8})


# control sweep on the fake engine: bands -18 (0.8 V, 0.9 V, 4 ps) and -16 (0.5 V, 40 ps)

PERIODS = {0.5: 22e-9, 0.8: 2.2e-9, 0.9: 1.1e-9}
BAND_STEPS = {0.5: 40e-12, 0.8: 4e-12, 0.9: 4e-12}
BIAS = {"vctrl": [0.5, 0.8, 0.9], "bias_current": [1e-6, 10e-6, 20e-6]}


def converging(moves, broken=None):
    """Steady waves whose frequency rises by moves[vctrl][n] between the n-th and the next halving of the band's step.
    broken maps (vctrl, halvings) to the value of a run that crashed (None) or was garbled."""
    broken = broken or {}

    def answer(vctrl, window, step):
        halvings = round(math.log2(BAND_STEPS[vctrl] / step))
        if (vctrl, halvings) in broken:
            return broken[vctrl, halvings]
        return wave(np.full(13, PERIODS[vctrl] * math.prod(1 + move for move in moves.get(vctrl, [])[halvings:])))

    return answer


def run_sweep(monkeypatch, answer):
    monkeypatch.setattr(sweep, "bias_currents", lambda engine, corner, netlist_path: BIAS)
    monkeypatch.setattr(sweep, "reference_period", lambda engine, corner, netlist_path: PERIODS[0.9])
    engine = FakeEngine(answer)
    result = sweep.sweep(engine, [(NOMINAL, vctrl) for vctrl in PERIODS], "netlist.spice")
    points = {point.vctrl: point for point in result["points"]}
    assert [points[vctrl].band for vctrl in PERIODS] == [-16, -18, -18]
    return engine, result, points


def band_proofs(result, index, vctrl=None):
    return [entry for entry in result["proofs"] if entry["band"] == index and vctrl in (None, entry["vctrl"])]


@pytest.mark.parametrize("past, inside", [(0.9, 0.5), (0.5, 0.9)])
def test_proof_fails_just_past_its_limit_and_passes_just_inside(monkeypatch, past, inside):
    engine, result, points = run_sweep(monkeypatch, converging({past: [0.00205], inside: [0.00195]}))
    failed, passed = (band_proofs(result, points[vctrl].band, vctrl) for vctrl in (past, inside))
    assert [entry["ok"] for entry in failed] == [False, True] and failed[0]["difference"] == pytest.approx(0.00205)
    assert failed[1]["max_step_s"] == pytest.approx(BAND_STEPS[past] / 2)
    assert [entry["ok"] for entry in passed] == [True] and passed[0]["difference"] == pytest.approx(0.00195)
    assert passed[0]["max_step_s"] == pytest.approx(BAND_STEPS[inside])
    assert all(point.ok for point in points.values()), [point.error for point in points.values()]
    assert points[past].max_step == pytest.approx(BAND_STEPS[past] / 2)
    assert points[inside].max_step == pytest.approx(BAND_STEPS[inside])


def test_band_proved_after_four_halvings_passes_beside_one_needing_five(monkeypatch):
    engine, result, points = run_sweep(monkeypatch, converging({0.9: [0.01] * 4, 0.5: [0.01] * 5}))
    assert points[0.9].ok and points[0.8].ok
    assert [entry["ok"] for entry in band_proofs(result, -18, 0.9)] == [False] * 4 + [True]
    assert [entry["ok"] for entry in band_proofs(result, -18, 0.8)] == [True] * 5
    assert points[0.8].max_step == pytest.approx(0.25e-12)
    assert not points[0.5].ok and points[0.5].max_step == pytest.approx(2.5e-12)
    assert points[0.5].error.startswith("step of band -16 at tt_027C_1v80 not proven: halving the step moves frequency by 1.000%")
    assert [entry["ok"] for entry in band_proofs(result, -16)] == [False] * 5
    assert {entry["role"] for entry in band_proofs(result, -16)} == {"only"}
    assert engine.steps(0.5)[0] == pytest.approx(1.25e-12)


@pytest.mark.parametrize("value", [None, wave(np.full(13, -1e-9))], ids=["crashed", "garbled"])
def test_broken_proof_run_fails_its_band_without_a_retry(monkeypatch, value):
    # the slowest point asks for a finer step, which a broken run beside it must not grant
    engine, result, points = run_sweep(monkeypatch, converging({0.8: [0.005]}, {(0.9, 1): value}))
    assert [(entry["vctrl"], entry["ok"], entry["retry"]) for entry in band_proofs(result, -18)] == [(0.9, False, False), (0.8, False, True)]
    assert not points[0.9].ok and not points[0.8].ok and "not proven: proof run at a 2e-12 s step failed" in points[0.9].error
    assert engine.steps(0.8) == [2e-12, 4e-12] and engine.steps(0.9) == [2e-12, 4e-12]
    assert points[0.5].ok


@pytest.mark.parametrize("dropped, kept", [(-16, -18), (-18, -16)])
def test_band_without_a_proof_fails_its_points(monkeypatch, dropped, kept):
    prove = sweep.prove_steps
    monkeypatch.setattr(sweep, "prove_steps", lambda *args: [entry for entry in prove(*args) if entry["band"] != dropped])
    engine, result, points = run_sweep(monkeypatch, converging({}))
    for point in points.values():
        assert point.ok is (point.band == kept)
        if point.band == dropped:
            assert point.error == f"step of band {dropped} at tt_027C_1v80 not proven: no proof ran"


def settled_point(vctrl, max_step):
    point = sweep.Point(NOMINAL, vctrl, PERIODS[vctrl], 20 * PERIODS[vctrl], max_step, -18, runs=2, seconds=5.0)
    point.wave = wave(np.full(13, PERIODS[vctrl]))
    point.settling = sweep.judge_wave(point.wave, NOMINAL.vdd)
    return point


@pytest.mark.parametrize("order", [1, -1])
def test_band_is_proved_at_its_coarsest_step(order):
    engine = FakeEngine(converging({}))
    points = [settled_point(0.9, 2e-12), settled_point(0.8, 4e-12)][::order]
    fast, slow = sweep.prove_steps(engine, points, "netlist.spice")
    assert engine.steps(0.9) == [2e-12, 4e-12] and engine.steps(0.8) == [2e-12]
    assert fast["ok"] and fast["vctrl"] == 0.9 and fast["role"] == "fastest" and fast["max_step_s"] == 4e-12 and fast["runs"] == 2
    assert slow["ok"] and slow["vctrl"] == 0.8 and slow["role"] == "slowest" and slow["max_step_s"] == 4e-12 and slow["runs"] == 1


def test_fastest_point_that_scatters_at_the_coarsest_step_halves_the_band(monkeypatch):
    steady = converging({})
    engine, result, points = run_sweep(monkeypatch, lambda vctrl, window, step: wave(SCATTERED) if vctrl == 0.9 and step > 3e-12
                                   else steady(vctrl, window, step))
    first, second = band_proofs(result, -18, 0.9)
    assert not first["ok"] and first["max_step_s"] == 4e-12 and first["error"].startswith("not settled at a 4e-12 s step")
    assert second["ok"] and second["max_step_s"] == 2e-12
    assert points[0.9].ok and points[0.9].step_halvings == 1 and points[0.9].max_step == 2e-12
    assert points[0.8].ok and points[0.8].step_halvings == 0 and points[0.8].max_step == 2e-12


def test_bands_at_two_supplies_are_proved_apart(monkeypatch):
    low = corners.parse("tt_027C_1v50")
    halved = {"vctrl": BIAS["vctrl"], "bias_current": [current / 2 for current in BIAS["bias_current"]]}
    monkeypatch.setattr(sweep, "bias_currents", lambda engine, corner, netlist_path: halved if corner == low else BIAS)
    monkeypatch.setattr(sweep, "reference_period", lambda engine, corner, netlist_path: PERIODS[0.9])

    def answer(vctrl, window, step):
        coarse = engine.jobs[-1].name.startswith(low.name) and step > 3e-12
        return wave(np.full(13, PERIODS[vctrl] * (1.01 if coarse else 1.0)))

    engine = FakeEngine(answer)
    result = sweep.sweep(engine, [(NOMINAL, 0.9), (low, 0.9)], "netlist.spice")
    nominal, supply = result["points"]
    assert nominal.band == supply.band == -18
    assert [(entry["vdd"], entry["max_step_s"], entry["ok"]) for entry in result["proofs"]] == [
        (1.5, 4e-12, False), (1.8, 4e-12, True), (1.5, 2e-12, True)]
    assert nominal.ok and nominal.max_step == 4e-12
    assert supply.ok and supply.max_step == 2e-12


def test_step_sensitive_slower_point_of_a_proved_band_is_refined(monkeypatch):
    engine, result, points = run_sweep(monkeypatch, converging({0.8: [0.005]}))
    assert [entry["ok"] for entry in band_proofs(result, -18, 0.9)] == [True, True]
    assert [entry["ok"] for entry in band_proofs(result, -18, 0.8)] == [False, True]
    assert band_proofs(result, -18, 0.8)[0]["difference"] == pytest.approx(0.005)
    assert points[0.8].ok and points[0.9].ok
    assert points[0.8].max_step < BAND_STEPS[0.8]


# proof runs settle as their points do, but keep their step

def drifting_first_window(vctrl, step, steady=converging({})):
    """Waves of vctrl at step drift in the window that the point settled in and hold in twice that window."""
    def answer(at, window, step_asked):
        if at == vctrl and math.isclose(step_asked, step) and window < 1.5 * 20 * PERIODS[at]:
            return wave(np.linspace(1.0, 1.2, 13) * PERIODS[at])
        return steady(at, window, step_asked)
    return answer


@pytest.mark.parametrize("step", [2e-12, 4e-12], ids=["halved", "coarse"])
def test_proof_run_that_drifts_in_the_first_window_passes_in_a_doubled_one(step):
    engine = FakeEngine(drifting_first_window(0.9, step))
    points = [settled_point(0.9, 2e-12 if step == 4e-12 else 4e-12), settled_point(0.8, 4e-12)]
    fast, slow = sweep.prove_steps(engine, points, "netlist.spice")
    assert fast["ok"] and slow["ok"], (fast, slow)
    runs = 2 if step == 2e-12 else 3
    assert fast["window_doublings"] == 1 and fast["difference"] == 0 and fast["runs"] == runs and fast["seconds"] == runs
    assert slow["window_doublings"] == 0 and slow["runs"] == 1
    assert [window for at, window, asked in map(job_fields, engine.jobs) if at == 0.9 and asked == step] == [
        pytest.approx(20 * PERIODS[0.9]), pytest.approx(40 * PERIODS[0.9])]


def test_proof_run_that_never_settles_fails_after_four_doublings():
    engine = FakeEngine(lambda vctrl, window, step: wave(np.linspace(1.0, 1.2, 13) * PERIODS[vctrl]) if step < 3e-12
                        else converging({})(vctrl, window, step))
    fast, slow = sweep.prove_steps(engine, [settled_point(0.9, 4e-12), settled_point(0.8, 4e-12)], "netlist.spice")
    assert not fast["ok"] and not fast["retry"] and fast["window_doublings"] == sweep.MAX_WINDOW_DOUBLINGS
    assert fast["error"].startswith("not settled at a 2e-12 s step: mean period drifts")
    assert len(engine.steps(0.9)) == 1 + sweep.MAX_WINDOW_DOUBLINGS


def test_proof_run_that_scatters_keeps_its_step_and_asks_for_a_finer_one():
    engine = FakeEngine(lambda vctrl, window, step: wave(SCATTERED) if vctrl == 0.9 else converging({})(vctrl, window, step))
    fast, slow = sweep.prove_steps(engine, [settled_point(0.9, 4e-12), settled_point(0.8, 4e-12)], "netlist.spice")
    assert not fast["ok"] and fast["retry"] and fast["error"].startswith("not settled at a 2e-12 s step: periods scatter")
    assert engine.steps(0.9) == [2e-12] and slow["ok"]


def test_band_whose_half_step_run_scatters_is_proved_at_half_its_step(monkeypatch):
    steady, scattered = converging({}), []

    # the first run of 0.8 V at 2 ps is the half-step proof run
    def answer(vctrl, window, step):
        if vctrl == 0.8 and math.isclose(step, 2e-12) and not scattered:
            scattered.append(step)
            return wave(SCATTERED)
        return steady(vctrl, window, step)

    engine, result, points = run_sweep(monkeypatch, answer)
    assert [(entry["max_step_s"], entry["ok"], entry["retry"]) for entry in band_proofs(result, -18, 0.8)] == [
        (4e-12, False, True), (2e-12, True, False)]
    assert points[0.8].ok and points[0.9].ok and points[0.8].max_step == points[0.9].max_step == 2e-12
    assert engine.steps(0.8) == [1e-12, 2e-12, 2e-12, 4e-12]
