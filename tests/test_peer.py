import math
import sys

import numpy as np
import pytest

from urchin_ring.simulation import corners, engine, kit, measurements
from urchin_ring.vco import peer, sweep

NOMINAL = corners.NOMINAL


def figures(vctrl, frequency, current, ok=True, error=None):
    return {"vctrl": vctrl, "ok": ok, "error": error, "frequency_hz": frequency, "supply_current_a": current}


def engine_sample():
    return [figures(0.5, 1.48e6, 3.587e-6), figures(0.9, 905.8e6, 155.1e-6), figures(1.5, 1.817e9, 415.0e-6)]


def peer_sample(**scale):
    """The engine's figures, each scaled by 1 plus the given percent at its VCTRL (f05 for frequency at 0.5 V, i09 for
    supply current at 0.9 V)."""
    entries = []
    for entry in engine_sample():
        tag = f"{round(entry['vctrl'] * 10):02d}"
        entries.append({"vctrl": entry["vctrl"], "frequency_hz": entry["frequency_hz"] * (1 + scale.get(f"f{tag}", 0) / 100),
                        "supply_current_a": entry["supply_current_a"] * (1 + scale.get(f"i{tag}", 0) / 100)})
    return entries


def made_up_point(vctrl, error=None, period=1e-9, current=100e-6):
    point = sweep.Point(NOMINAL, vctrl, period, 20 * period, period / 250, -18, runs=1, seconds=1.0)
    if error:
        point.error = error
        return point
    point.wave = wave(period, current)
    point.settling = measurements.judge(point.wave["rise_times"], point.wave["swing"], NOMINAL.vdd)
    return point


def wave(period, current, periods=14):
    return {"rise_times": list(1e-9 + period * np.arange(periods)), "swing": NOMINAL.vdd,
            "supply_charge": [current * period] * (periods - 1), "bias_charge": [0.3 * current * period] * (periods - 1),
            "samples": 1000}


# limits

def test_sample_and_limits():
    assert peer.SAMPLE == (0.5, 0.9, 1.5)
    assert peer.FREQUENCY_LIMIT_PCT == 1.0 and peer.CURRENT_LIMIT_PCT == 1.0


def test_equal_figures_pass():
    result = peer.compare(engine_sample(), peer_sample())
    assert result["ok"] and result["failures"] == []
    assert [row["frequency_difference_pct"] for row in result["points"]] == [0.0, 0.0, 0.0]
    assert result["points"][1]["frequency_engine_hz"] == result["points"][1]["frequency_peer_hz"] == 905.8e6


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", ["f", "i"])
def test_just_inside_the_limit_passes(figure, sign):
    result = peer.compare(engine_sample(), peer_sample(**{f"{figure}09": sign * 0.99}))
    assert result["ok"], result["failures"]
    key = "frequency_difference_pct" if figure == "f" else "current_difference_pct"
    assert result["points"][1][key] == pytest.approx(sign * 0.99)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure, name", [("f", "frequency"), ("i", "supply current")])
def test_just_past_the_limit_fails(figure, name, sign):
    result = peer.compare(engine_sample(), peer_sample(**{f"{figure}15": sign * 1.01}))
    assert not result["ok"]
    assert result["failures"] == [f"{name} at 1.500 V differs by {sign * 1.01:+.4f}%, over 1%"]
    assert [row["ok"] for row in result["points"]] == [True, True, False]


def test_limits_are_applied_to_each_figure_alone():
    result = peer.compare(engine_sample(), peer_sample(f05=0.5, i05=1.5), frequency_limit_pct=1.0, current_limit_pct=2.0)
    assert result["ok"]
    result = peer.compare(engine_sample(), peer_sample(f05=1.5, i05=0.5), frequency_limit_pct=2.0, current_limit_pct=1.0)
    assert result["ok"]
    result = peer.compare(engine_sample(), peer_sample(f05=1.5, i05=0.5), frequency_limit_pct=1.0, current_limit_pct=2.0)
    assert result["failures"] == ["frequency at 0.500 V differs by +1.5000%, over 1%"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude(order):
    result = peer.compare(engine_sample()[::order], peer_sample(f05=0.3, f15=-0.6, i05=-0.4, i09=0.2)[::order])
    assert result["worst_frequency"]["vctrl"] == 1.5
    assert result["worst_frequency"]["frequency_difference_pct"] == pytest.approx(-0.6)
    assert result["worst_current"]["vctrl"] == 0.5
    assert result["worst_current"]["current_difference_pct"] == pytest.approx(-0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_close_differences(order):
    result = peer.compare(engine_sample(), peer_sample(f05=0.5, f09=-0.51, i09=0.7, i15=-0.69), sample=peer.SAMPLE[::order])
    assert result["worst_frequency"]["vctrl"] == 0.9 and result["worst_current"]["vctrl"] == 0.9


def test_worst_skips_points_not_compared():
    entries = peer_sample(f05=0.4)
    entries[2] = {"vctrl": 1.5, "error": "InSpice run failed"}
    result = peer.compare(engine_sample(), entries)
    assert result["worst_frequency"]["vctrl"] == 0.5
    assert not result["ok"]


# missing and garbled results

def test_missing_peer_point_fails():
    result = peer.compare(engine_sample(), peer_sample()[:2])
    assert not result["ok"]
    assert result["failures"] == ["1.500 V not compared: no InSpice result"]
    assert "frequency_difference_pct" not in result["points"][2]


def test_no_peer_result_at_all_fails():
    result = peer.compare(engine_sample(), [])
    assert not result["ok"] and len(result["failures"]) == 3
    assert result["worst_frequency"] is None and result["worst_current"] is None


@pytest.mark.parametrize("value", [None, "905.8e6", float("nan"), float("inf"), -905.8e6, 0.0, True, [905.8e6]])
@pytest.mark.parametrize("key", ["frequency_hz", "supply_current_a"])
def test_garbled_peer_value_fails(key, value):
    entries = peer_sample()
    entries[1][key] = value
    result = peer.compare(engine_sample(), entries)
    assert not result["ok"]
    assert len(result["failures"]) == 1 and result["failures"][0].startswith(f"0.900 V not compared: InSpice {key} is ")
    assert not result["points"][1]["ok"] and "frequency_difference_pct" not in result["points"][1]


@pytest.mark.parametrize("garbled", [None, "0.9", [0.9], {"vctrl": "0.9"}, {"frequency_hz": 905.8e6}])
def test_garbled_peer_entry_fails(garbled):
    entries = peer_sample()
    entries[1] = garbled
    result = peer.compare(engine_sample(), entries)
    assert result["failures"] == ["0.900 V not compared: no InSpice result"]


def test_missing_peer_key_fails():
    entries = peer_sample()
    del entries[0]["supply_current_a"]
    result = peer.compare(engine_sample(), entries)
    assert result["failures"] == ["0.500 V not compared: InSpice supply_current_a is None, not a positive number"]


def test_twice_given_peer_point_fails():
    entries = peer_sample()
    entries.append(dict(entries[0]))
    assert peer.compare(engine_sample(), entries)["failures"] == ["0.500 V not compared: InSpice result is given twice"]


def test_failed_or_missing_engine_point_fails():
    ours = engine_sample()
    ours[0] = figures(0.5, None, None, ok=False, error="not settled after 4 window doublings")
    result = peer.compare(ours[:2], peer_sample())
    assert result["failures"] == ["0.500 V not compared: the engine's point failed: not settled after 4 window doublings",
                                  "1.500 V not compared: the engine's point was not run"]


def test_failed_peer_run_keeps_its_reason():
    entries = peer_sample()
    entries[1] = {"vctrl": 0.9, "error": "InSpice cannot be imported: ModuleNotFoundError: No module named 'InSpice'"}
    result = peer.compare(engine_sample(), entries)
    assert result["failures"] == ["0.900 V not compared: InSpice cannot be imported: ModuleNotFoundError: No module named 'InSpice'"]


# measuring a peer outcome

def test_figures_measure_the_peer_wave_as_the_engine_does():
    point = made_up_point(0.9)
    measured = peer.figures(point, {"ok": True, "wave": wave(1.25e-9, 80e-6)})
    assert measured["frequency_hz"] == pytest.approx(0.8e9)
    assert measured["supply_current_a"] == pytest.approx(80e-6)


@pytest.mark.parametrize("outcome, reason", [
    ({"ok": True, "wave": wave(1e-9, 1e-4, periods=8)}, "InSpice waveform is not settled: 7 periods, 13 needed"),
    ({"ok": True, "wave": wave(1e-9, 1e-4) | {"swing": 1.0}}, "InSpice waveform is not settled: swing 1.000 V"),
    ({"ok": True, "wave": {"swing": 1.8}}, "InSpice waveform can't be measured: KeyError"),
    ({"ok": True, "wave": wave(1e-9, 1e-4) | {"supply_charge": []}}, "InSpice waveform can't be measured: "),
    ({"ok": True, "wave": wave(1e-9, 1e-4) | {"rise_times": ["a"] * 14}}, "InSpice waveform can't be measured: "),
    ({"ok": True, "wave": None}, "InSpice waveform can't be measured: TypeError"),
    ({"ok": False, "error": "InSpice run x failed: NameError: ngSpice_Circ returned 1"}, "InSpice run x failed: NameError"),
    ({"ok": False}, "InSpice run failed and gave no reason"),
    (None, "InSpice result is NoneType, not a dict"),
])
def test_unusable_peer_outcome_gives_a_reason(outcome, reason):
    measured = peer.figures(made_up_point(0.9), outcome)
    assert measured["error"].startswith(reason)
    assert "frequency_hz" not in measured and "supply_current_a" not in measured


@pytest.fixture
def fake_runs(monkeypatch):
    outcomes = {}

    def run(simulator, runs):
        return [outcomes.get(item.vctrl, {"ok": True, "wave": wave(1e-9, 100e-6), "seconds": 2.0, "inspice": "1.6.3.3",
                                          "ngspice": "ngspice-45", "library": "/usr/local/lib/libngspice.so.0"})
                for item in runs]

    monkeypatch.setattr(peer, "run", run)
    return outcomes


def test_check_runs_only_the_sample_at_each_point_own_window_and_step(monkeypatch):
    asked = []
    monkeypatch.setattr(peer, "run", lambda simulator, runs: asked.extend(runs) or [
        {"ok": True, "wave": wave(1e-9, 100e-6), "seconds": 1.0} for _ in runs])
    points = [made_up_point(vctrl, period=period) for vctrl, period in ((0.4, 1e-5), (0.5, 1e-6), (0.9, 1e-9), (1.5, 0.5e-9))]
    points.append(sweep.Point(corners.parse("tt_027C_1v50"), 0.9, 1e-9, 20e-9, 4e-12, -18))
    peer.check(None, NOMINAL, points, "netlist.spice")
    assert [(item.vctrl, item.window, item.max_step, item.corner) for item in asked] == [
        (0.5, 2e-5, 4e-9, NOMINAL), (0.9, 2e-8, 4e-12, NOMINAL), (1.5, 1e-8, 2e-12, NOMINAL)]
    assert all(item.netlist == "netlist.spice" for item in asked)


def test_check_gives_the_window_and_step_as_the_engine_deck_prints_them(monkeypatch):
    asked = []
    monkeypatch.setattr(peer, "run", lambda simulator, runs: asked.extend(runs) or [
        {"ok": True, "wave": wave(1e-9, 100e-6), "seconds": 1.0} for _ in runs])
    point = made_up_point(0.5)
    point.window, point.max_step = 1.5352418742717104e-05, 6.324555320336758e-10
    peer.check(None, NOMINAL, [point], "netlist.spice", sample=(0.5,))
    assert [(item.window, item.max_step) for item in asked] == [(1.53524e-05, 6.32456e-10)]


def test_check_passes_on_equal_waves(fake_runs):
    result = peer.check(None, NOMINAL, [made_up_point(vctrl) for vctrl in peer.SAMPLE], "netlist.spice")
    assert result["ok"] and result["failures"] == []
    assert result["inspice"] == "1.6.3.3" and result["ngspice"] == "ngspice-45" and result["seconds"] == 6.0
    assert [row["window_s"] for row in result["points"]] == [20 * 1e-9] * 3


def test_check_fails_on_a_failed_run_and_an_unsettled_wave(fake_runs):
    fake_runs[0.5] = {"ok": False, "error": "InSpice run failed: its worker ended without a result (a crash or a signal)",
                      "seconds": 0.5}
    fake_runs[1.5] = {"ok": True, "wave": wave(1e-9, 100e-6, periods=8), "seconds": 2.0}
    result = peer.check(None, NOMINAL, [made_up_point(vctrl) for vctrl in peer.SAMPLE], "netlist.spice")
    assert not result["ok"]
    assert result["failures"] == [
        "0.500 V not compared: InSpice run failed: its worker ended without a result (a crash or a signal)",
        "1.500 V not compared: InSpice waveform is not settled: 7 periods, 13 needed"]


def test_check_fails_on_a_differing_wave(fake_runs):
    fake_runs[0.9] = {"ok": True, "wave": wave(1e-9 / 1.02, 100e-6), "seconds": 2.0}
    result = peer.check(None, NOMINAL, [made_up_point(vctrl) for vctrl in peer.SAMPLE], "netlist.spice")
    assert result["failures"] == ["frequency at 0.900 V differs by +2.0000%, over 1%"]
    assert result["worst_frequency"]["vctrl"] == 0.9


def test_check_fails_where_the_engine_point_failed(fake_runs):
    points = [made_up_point(0.5), made_up_point(0.9, error="ngspice error"), made_up_point(1.5)]
    result = peer.check(None, NOMINAL, points, "netlist.spice")
    assert result["failures"] == ["0.900 V not compared: the engine's point failed: ngspice error"]


def test_missing_inspice_is_a_failure(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, peer.SHARED_MODULE, None)
    run = peer.Run("no InSpice", NOMINAL, 0.9, 20e-9, 4e-12, str(tmp_path / "netlist.spice"))
    outcome = peer.simulate(run, engine.LIBRARY, tmp_path)
    assert not outcome["ok"] and outcome["wave"] is None
    assert outcome["error"].startswith("InSpice cannot be imported: ModuleNotFoundError")
    assert peer.figures(made_up_point(0.9), outcome)["error"] == outcome["error"]


# the circuit

def test_circuit_is_built_from_the_engine_includes(tmp_path):
    peer.load_shared()
    from InSpice.Spice.Simulator import Simulator

    netlist_path = tmp_path / "urchin_vco.spice"
    run = peer.Run("circuit", corners.parse("tt_n40C_1v60"), 0.7, 20e-9, 4e-12, str(netlist_path))
    prepared = peer.simulation(Simulator.factory(simulator="ngspice-subprocess"), run)
    lines = str(prepared).splitlines()
    for line in kit.models("tt").lines():
        assert line.replace('"', "") in lines
    assert f".include {netlist_path}" in lines
    for line in ("Vpwr vpwr 0 1.6", "Vctrl vctrl 0 0.7", "Ven en 0 PWL(0s 0V 2e-11s 0V 7e-11s 1.6V)",
                 "Xdut vpwr 0 vctrl en out urchin_vco", "Cload out 0 2e-14", ".options TEMP = -40.0C", ".options num_threads = 1"):
        assert line in lines
    assert any(line.startswith(".save ") and sweep.BIAS_DEVICE in line and "i(vpwr)" in line and "v(out)" in line for line in lines)


# the InSpice fallback

PACKAGE = "urchin_made_up"
RECORD = "from . import runs\nruns.append(__name__)\n"
NESTED = "def stop(**kwargs):\n    return f'stop after {kwargs['after']}'\n"


@pytest.fixture
def made_up(tmp_path, monkeypatch):
    """A package on sys.path that is given its modules by the test, and is gone from sys.modules afterwards. Its
    list runs names every module body that was executed."""
    folder = tmp_path / PACKAGE
    folder.mkdir()
    (folder / "__init__.py").write_text("runs = []\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    yield folder
    for name in [name for name in sys.modules if name.partition(".")[0] == PACKAGE]:
        del sys.modules[name]


def test_requoting_constants():
    assert peer.NESTED_QUOTES == "kwargs['after']" and peer.REQUOTED == 'kwargs["after"]'


def test_fallback_loads_a_module_with_the_expression_once(made_up):
    (made_up / "shared.py").write_text(RECORD + NESTED)
    with pytest.raises(SyntaxError):
        compile(NESTED, "shared.py", "exec")

    module = peer.load_shared(f"{PACKAGE}.shared")
    assert module.stop(after=10) == "stop after 10"
    assert sys.modules[f"{PACKAGE}.shared"] is module and peer.load_shared(f"{PACKAGE}.shared") is module
    assert sys.modules[PACKAGE].runs == [f"{PACKAGE}.shared"]


@pytest.mark.parametrize("modules, failing, reason, runs", [
    ({"shared": RECORD + "from . import other\n\n\ndef stop(**kwargs):\n    return 'stop after ' + str(kwargs['after'])\n",
      "other": NESTED}, "other", "the syntax error is in ", 1),
    ({"shared": RECORD + NESTED + NESTED.replace("stop", "start")}, "shared", "kwargs['after'] occurs 2 times in ", 0),
    ({"shared": RECORD + NESTED.replace("after", "before")}, "shared", "kwargs['after'] occurs 0 times in ", 0),
], ids=["error in an imported module", "expression twice", "expression absent"])
def test_fallback_refuses_any_other_syntax_error(made_up, modules, failing, reason, runs):
    for name, text in modules.items():
        (made_up / f"{name}.py").write_text(text)

    with pytest.raises(SyntaxError) as raised:
        peer.load_shared(f"{PACKAGE}.shared")
    assert raised.value.filename == str(made_up / f"{failing}.py")
    assert [note for note in raised.value.__notes__ if reason in note and "is not requoted" in note]
    assert [name for name in sys.modules if name.startswith(f"{PACKAGE}.")] == []

    # the import may run the module once, but the fallback never runs it
    assert sys.modules[PACKAGE].runs == [f"{PACKAGE}.shared"] * runs


def test_fallback_leaves_no_module_when_the_fixed_source_fails(made_up):
    (made_up / "shared.py").write_text(RECORD + NESTED + "raise RuntimeError('made-up failure')\n")
    with pytest.raises(RuntimeError, match="made-up failure"):
        peer.load_shared(f"{PACKAGE}.shared")
    assert [name for name in sys.modules if name.startswith(f"{PACKAGE}.")] == []
    assert sys.modules[PACKAGE].runs == [f"{PACKAGE}.shared"]


# real runs

def test_run_error_is_a_failure_with_its_reason(tmp_path):
    run = peer.Run("missing netlist", NOMINAL, 0.9, 2e-9, 4e-12, str(tmp_path / "nosuch.spice"))
    outcome = peer.isolated(run, engine.LIBRARY, str(tmp_path / "run"))
    assert not outcome["ok"] and outcome["wave"] is None
    assert "Could not find include file" in outcome["error"] and str(tmp_path / "run") in outcome["error"]
    assert (tmp_path / "run" / "peer.log").is_file()


# a .temp card is used because an .options temp in the netlist is overridden by the deck's own .options TEMP,
# which InSpice writes after the include
@pytest.mark.parametrize("card, message", [
    (".temp 37\n", "ngspice ran an analysis at TEMP = 37 C but the job asks for 27 C"),
    (".control\nalter vpwr dc=1.9\n.endc\n", "vpwr is 1.9 V but the job asks for 1.8 V"),
], ids=["temperature", "supply"])
def test_run_off_the_corner_fails_on_its_read_back(tmp_path, netlist_path, card, message):
    shifted = tmp_path / "urchin_vco_off_corner.spice"
    shifted.write_text(netlist_path.read_text() + "\n" + card)
    run = peer.Run("off the corner", NOMINAL, 0.9, 3e-9, 4e-12, str(shifted))
    outcome = peer.isolated(run, engine.LIBRARY, str(tmp_path / "run"))
    assert not outcome["ok"] and outcome["wave"] is None
    assert message in outcome["error"]

    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert ".options TEMP = 27.0C" in lines and "Vpwr vpwr 0 1.8" in lines


@pytest.mark.slow
def test_inspice_agrees_with_the_engine_at_0v9(simulator, netlist_path, settled):
    point = settled
    result = peer.check(simulator, NOMINAL, [point], netlist_path, sample=(0.9,))
    assert result["ok"], result["failures"]
    [row] = result["points"]
    assert row["window_s"] == float(sweep.printed(point.window)) and row["max_step_s"] == float(sweep.printed(point.max_step))
    assert row["frequency_engine_hz"] == point.settling.frequency
    assert 850e6 < row["frequency_peer_hz"] < 950e6 and 100e-6 < row["current_peer_a"] < 200e-6
    assert abs(row["frequency_difference_pct"]) < 0.01 and abs(row["current_difference_pct"]) < 0.01
    assert result["inspice"] == "1.6.3.3" and result["ngspice"].startswith("ngspice-")
    assert math.isfinite(result["seconds"]) and (simulator.run_root / "peer").is_dir()
