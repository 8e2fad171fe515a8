import json
import math

import numpy as np
import pytest

from urchin_ring.simulation import corners, measurements
from urchin_ring.vco import datasheet, fit, peer, sweep
from urchin_ring.simulation.engine import Engine

NOMINAL = corners.NOMINAL


def frequency(vctrl, vdd=1.8):
    return 1.9e9 / (1 + math.exp(-(vctrl - 0.8) / 0.07)) * vdd / 1.8


def current(vctrl, vdd=1.8):
    return 3e-6 + 420e-6 / (1 + math.exp(-(vctrl - 0.85) / 0.09)) * vdd / 1.8


def made_up_point(corner, vctrl, error=None):
    point = sweep.Point(corner, vctrl, 1e-9, 20e-9, 4e-12, -18, runs=1, seconds=1.0, peak_rss_mb=90.0)
    if error:
        point.error = error
        return point
    period = 1 / frequency(vctrl, corner.vdd)
    times = 1e-9 + period * np.arange(14)
    point.wave = {"rise_times": list(times), "swing": corner.vdd, "supply_charge": [current(vctrl, corner.vdd) * period] * 13,
                  "bias_charge": [1e-2 * current(vctrl, corner.vdd) * period] * 13, "samples": 1000}
    point.settling = measurements.judge(point.wave["rise_times"], point.wave["swing"], corner.vdd)
    return point


@pytest.fixture
def swept(monkeypatch, tmp_path):
    failing = {}
    monkeypatch.setattr(datasheet, "model_path", lambda corner: tmp_path / "models" / f"vco_fit__{corner.name}.json")

    def made_up_sweep(engine, settings, netlist_path=None, reference=NOMINAL):
        points = [made_up_point(corner, vctrl, failing.get((corner.vdd, vctrl))) for corner, vctrl in settings]
        return {"bias": {}, "reference_period_s": 1.1e-9, "points": points, "proofs": []}

    monkeypatch.setattr(sweep, "sweep", made_up_sweep)

    # the peer sees the same made-up waves unless a test sets one of its own
    def peer_run(simulator, runs):
        return [failing.get(("peer", run.vctrl)) or {"ok": True, "wave": made_up_point(run.corner, run.vctrl).wave, "seconds": 1.0,
                                                     "inspice": "1.6.3.3", "ngspice": "ngspice-45"} for run in runs]

    monkeypatch.setattr(peer, "run", peer_run)

    def made_up_enable(engine, corner, netlist_path):
        return failing.get("enable") or {"error": None, "first_edge": "fall", "edges": []}

    monkeypatch.setattr(datasheet, "enable_edges", made_up_enable)
    return failing


RECORD = {"commit": "0123456789ab", "command": "urchin datasheet", "ngspice": "ngspice-45", "pdk_digest": "feedface"}


def test_settings_hold_grid_unseen_probes_and_supply_once():
    chosen = datasheet.settings(NOMINAL)
    nominal = sorted(vctrl for corner, vctrl in chosen if corner == NOMINAL)
    assert nominal == sorted(fit.GRID + fit.UNSEEN + fit.PROBES) and len(nominal) == 49
    assert sorted(corner.vdd for corner, vctrl in chosen if vctrl == 0.9) == list(datasheet.SUPPLY_SWEEP)
    assert len(chosen) == 54 and len(set(chosen)) == 54


def test_groups_share_the_nominal_supply_point(swept):
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert [item["vctrl"] for item in data["points"]] == list(fit.GRID)
    assert [item["vctrl"] for item in data["unseen"]] == list(fit.UNSEEN)
    assert [item["vdd"] for item in data["supply"]] == list(datasheet.SUPPLY_SWEEP)
    assert data["supply"][3] == data["points"][5]
    assert data["supply"][0]["frequency_hz"] == pytest.approx(frequency(0.9, 1.5))


def test_written_model_is_proved_against_the_unseen_runs(swept):
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert data["failures"] == []
    assert data["committed_model"]["written"] and data["committed_model"]["holdout"]["ok"]
    assert set(data["fit"]["knots_v"]).isdisjoint(fit.UNSEEN)
    assert data["linearity"]["points"] == 13


def test_failed_enable_run_fails_the_datasheet(swept):
    swept["enable"] = {"error": "job EN failed"}
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert data["failures"] == ["EN to OUT: job EN failed"]


def test_missing_committed_model_fails(swept):
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice")
    assert data["holdout"]["ok"] and data["committed_model"]["holdout"] is None
    assert len(data["failures"]) == 1 and data["failures"][0].startswith("committed model: ")


def test_stale_committed_model_fails(swept, tmp_path):
    datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    path = datasheet.model_path(NOMINAL)
    model = json.loads(path.read_text())
    model["frequency_hz"]["log"] = [value + math.log(1.06) for value in model["frequency_hz"]["log"]]
    path.write_text(json.dumps(model))
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice")
    assert data["holdout"]["ok"] and not data["committed_model"]["holdout"]["ok"]
    assert data["failures"] and all(failure.startswith("committed model: frequency") for failure in data["failures"])


def test_failed_unseen_point_fails_the_proof(swept):
    swept[1.8, 0.85] = "not settled after 4 window doublings"
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert not data["holdout"]["ok"]
    assert "0.850 V at VPWR 1.8 V: not settled after 4 window doublings" in data["failures"]
    assert any("0.85" in failure for failure in data["holdout"]["failures"])
    assert any(failure.startswith("fit: ") and "0.85" in failure for failure in data["failures"])


def test_failed_grid_point_leaves_no_fit_or_linearity(swept):
    swept[1.8, 0.7] = "ngspice error"
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert data["fit"] is None and data["linearity"] is None and data["holdout"] is None
    assert any(failure.startswith("linearity: 1 of the 13") for failure in data["failures"])
    assert any(failure.startswith("fit: ") for failure in data["failures"])


def test_peer_sample_is_compared_after_the_sweep(swept):
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert data["peer"]["ok"] and [row["vctrl"] for row in data["peer"]["points"]] == list(peer.SAMPLE)
    assert data["peer"]["points"][1]["frequency_engine_hz"] == data["points"][5]["frequency_hz"]


def test_peer_miss_or_failure_fails_the_datasheet(swept):
    swept["peer", 0.5] = {"ok": False, "error": "InSpice cannot be imported: ModuleNotFoundError: No module named 'InSpice'"}
    point = made_up_point(NOMINAL, 1.5)
    swept["peer", 1.5] = {"ok": True, "wave": point.wave | {"rise_times": [time * 1.02 for time in point.wave["rise_times"]]}}
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert not data["peer"]["ok"]
    assert data["failures"] == ["peer: 0.500 V not compared: InSpice cannot be imported: ModuleNotFoundError: No module named 'InSpice'",
                                "peer: frequency at 1.500 V differs by -1.9608%, over 1%",
                                "peer: supply current at 1.500 V differs by -1.9608%, over 1%"]


def test_failed_sweep_point_is_not_compared_by_the_peer(swept):
    swept[1.8, 0.9] = "ngspice error"
    data = datasheet.build(None, NOMINAL, RECORD, "netlist.spice", write_model=True)
    assert "peer: 0.900 V not compared: the engine's point failed: ngspice error" in data["failures"]


def test_committed_kvco_agrees_with_a_difference_of_direct_runs(tmp_path):
    """Kvco at 0.9 V against the slope between direct runs at 0.875 V and 0.925 V. PCHIP's slope at a knot is a weighted
    harmonic mean, so the two differ by a few percent, well inside a factor of two."""
    model = fit.load(datasheet.model_path(NOMINAL), NOMINAL.name, NOMINAL.vdd, NOMINAL.temp, sweep.LOAD)
    points = [sweep.Point(NOMINAL, vctrl, 1.1e-9, 25e-9, 4e-12, -18) for vctrl in (0.875, 0.925)]
    with Engine(jobs=2, cache=False, run_root=tmp_path) as simulator:
        sweep.settle(simulator, points, sweep.flat_netlist(tmp_path))
    assert all(point.ok for point in points), [point.error for point in points]
    low, high = (point.settling.frequency for point in points)
    assert model.kvco(0.9) == pytest.approx((high - low) / 0.05, rel=0.05)
