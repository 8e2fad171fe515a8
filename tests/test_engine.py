import sqlite3

import numpy
import pytest

from conftest import CASES, rc_job
from urchin_ring.simulation import cache, corners, decks, engine, kit, measurements, netlist


def delays(reader, options):
    time, source, output = reader.get("time"), reader.get("v(a)"), reader.get("v(y)")
    half = options["vdd"] / 2
    return {
        "fall": measurements.crossings(time, output, half, "fall")[0] - measurements.crossings(time, source, half, "rise")[0],
        "rise": measurements.crossings(time, output, half, "rise")[0] - measurements.crossings(time, source, half, "fall")[0],
    }


delays.version = 1


def inverter_job(name, model_lines, corner=corners.NOMINAL):
    deck = decks.render("inv_delay.sp.j2", corner=corner.name, models=model_lines, temp=corner.temp, vdd=corner.vdd,
                        cell=kit.cell_subckt("sky130_fd_sc_hd__inv_2"), load="5f")
    return engine.Job(name, deck, f"{__name__}:delays", corner.temp, corner.vdd, (("vdd", corner.vdd),))


# model loading

def test_continuous_includes_match_whole_section(tmp_path):
    models = kit.models("tt")
    results = []

    # a second circuit with the whole section in one libngspice takes far longer, so each gets its own engine
    for name, lines in [("continuous", models.lines()), ("section", [f'.lib "{models.library}" tt'])]:
        with engine.Engine(jobs=1, cache=False, run_root=tmp_path / name, log=None) as running:
            [result] = running.run([inverter_job(name, lines)])
        assert result.ok, result.error
        results.append(result)

    continuous, section = (result.value for result in results)
    assert 5e-12 < continuous["fall"] < 100e-12
    for edge in ("fall", "rise"):
        assert continuous[edge] == pytest.approx(section[edge], rel=1e-9, abs=0)
    for name, result in zip(("continuous", "whole section"), results):
        print(f"model load and run, {name}: {result.seconds:.2f} s, worker peak memory {result.peak_rss_mb:.0f} MB, "
              f"fall {result.value['fall']:.10g} s, rise {result.value['rise']:.10g} s")


# supply and temperature

VCO_VALUES = dict(corner="tt_027C_1v80", models=[], netlist="urchin_vco.spice", temp=27, vdd=1.8, vctrl=0.9,
                  enable_at=1e-9, enable_ramp=50e-12, print_step="2p", stop="20n", max_step="2p", load="5f")


@pytest.mark.parametrize("name", ["temp", "vdd"])
@pytest.mark.parametrize("absent", [True, False], ids=["absent", "none"])
def test_deck_without_temperature_or_supply_fails_to_render(name, absent):
    values = dict(VCO_VALUES)
    if absent:
        del values[name]
    else:
        values[name] = None
    with pytest.raises(decks.DeckError, match="vco_tran.sp.j2"):
        decks.render("vco_tran.sp.j2", **values)


def test_temperature_and_supply_are_read_back(rc_engine):
    good, hot, low = rc_engine.run([
        rc_job("good"),
        rc_job("hot", temp=85.0, deck_temp=27),
        rc_job("low", vdd=1.62, deck_vdd=1.8),
    ])
    assert good.ok and good.value["vout"] == pytest.approx(1.8 * (1 - numpy.exp(-1)), rel=1e-3)
    assert not hot.ok and "TEMP = 27 C" in hot.error and "85 C" in hot.error
    assert not low.ok and "vpwr is 1.8 V" in low.error and "1.62 V" in low.error


@pytest.mark.parametrize("temp, vdd, temps, supply, message", [
    (27.0, 1.8, [27.0], 1.8, None),
    (27.0, 1.8, [27.0 + 0.5e-6, 27.0 - 0.5e-6], 1.8 + 0.5e-9, None),
    (27.0, 1.8, [27.0 + 2e-6], 1.8, "TEMP = 27.000002 C but the job asks for 27 C"),
    (27.0, 1.8, [27.0 - 2e-6], 1.8, "TEMP = 26.999998 C but the job asks for 27 C"),
    (27.0, 1.8, [27.0, 85.0], 1.8, "TEMP = 85 C"),
    (27.0, 1.8, [85.0, 27.0], 1.8, "TEMP = 85 C"),
    (27.0, 1.8, [27.0], 1.8 + 2e-9, "vpwr is 1.800000002 V but the job asks for 1.8 V"),
    (27.0, 1.8, [27.0], 1.8 - 2e-9, "vpwr is 1.799999998 V but the job asks for 1.8 V"),
    (27.0, 1.8, [], 1.8, "no analysis ran"),
    (27.0, 1.8, None, 1.8, "no analysis ran"),
    (27.0, 1.8, [27.0], None, "no voltage source named vpwr"),
    (27.0, 1.8, [float("nan")], 1.8, "TEMP = nan C"),
    (27.0, 1.8, [27.0], float("nan"), "vpwr is nan V"),
    (None, 1.8, [27.0], 1.8, "not both numbers"),
    (27.0, "1.8", [27.0], 1.8, "not both numbers"),
    (float("nan"), 1.8, [27.0], 1.8, "the job asks for nan C"),
])
def test_conditions_are_compared(temp, vdd, temps, supply, message):
    job = engine.Job("rc", "", "conftest:final_voltage", temp, vdd)
    if message is None:
        engine.check_conditions(job, temps, supply)
    else:
        with pytest.raises(engine.EngineError, match=message):
            engine.check_conditions(job, temps, supply)


# bad input

def test_garbled_deck_is_named(rc_engine):
    text = (CASES / "garbled.sp").read_text()
    [result] = rc_engine.run([engine.Job("garbled", text, "conftest:final_voltage", 27.0, 1.8)])
    assert not result.ok
    assert result.error.startswith("job garbled failed (deck ")
    assert "could not find a valid modelname" in result.error and "q7 out vpwr" in result.error
    deck = result.error.split("(deck ")[1].split(")")[0]
    assert open(deck).read() == text


def test_missing_model_file_is_named(rc_engine, tmp_path):
    missing = tmp_path / "models_missing.spice"
    [result] = rc_engine.run([rc_job("no_models", includes=[missing])])
    assert not result.ok
    assert "job no_models" in result.error and f"included file {missing} does not exist" in result.error


def test_undefined_subcircuit_is_named(rc_engine):
    [result] = rc_engine.run([rc_job("raw_macro", includes=[netlist.source_path()])])
    assert not result.ok and "job raw_macro" in result.error
    assert ("no model or subcircuit defines sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, "
            "sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand2_1") in result.error


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.models("tt", kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        netlist.flat(kit_name="nokit")


# supervision

def test_worker_killer_is_named_and_others_finish(tmp_path):
    killer = decks.render("kills_worker.sp.j2", folder=CASES, temp=27, vdd=1.8)
    jobs = [rc_job(f"rc{index}", resistance=f"{index + 1}k") for index in range(2)]
    jobs += [engine.Job("killer", killer, "conftest:final_voltage", 27.0, 1.8)]
    jobs += [rc_job(f"rc{index}", resistance=f"{index + 1}k") for index in range(2, 5)]
    lines = []
    with engine.Engine(jobs=2, cache=False, run_root=tmp_path, log=lines.append) as running:
        results = running.run(jobs)

    killed = results[2]
    assert not killed.ok
    assert killed.error.startswith(f"job killer killed its ngspice worker (deck {tmp_path}/isolated/killer/deck.sp)")
    assert "quit" in killed.error
    others = results[:2] + results[3:]
    assert all(result.ok for result in others), [result.error for result in others]
    vout = [result.value["vout"] for result in others]
    assert vout == sorted(vout, reverse=True) and len(set(vout)) == 5
    assert any(line.startswith("6/6 done, 0 cached, 1 failed: ") for line in lines)
    assert any(": killer failed in " in line for line in lines)


def test_non_finite_reduction_fails(rc_engine):
    [result] = rc_engine.run([rc_job("nan", reduction="conftest:not_a_number")])
    assert not result.ok and result.value is None
    assert "reduction returned nan in value['vout']" in result.error


def test_ngspice_version_comes_from_the_library(rc_engine):
    assert rc_engine.ngspice_version().startswith("ngspice-")


def each_plot(reader, options):
    return {"vout": [float(reader.get("vout", plot)[0]) for plot in reader.plots]}


each_plot.version = 1


def test_alter_loop_gives_one_plot_per_point(rc_engine):
    deck = decks.render("rc_alter.sp.j2", folder=CASES, temp=27, vdd=1.8, resistances=["1k", "2k", "500"])
    [result] = rc_engine.run([engine.Job("rc alter", deck, f"{__name__}:each_plot", 27.0, 1.8)])
    assert result.ok, result.error
    expected = [1.8 * (1 - numpy.exp(-1e-9 / (resistance * 1e-12))) for resistance in (1e3, 2e3, 500)]
    assert result.value["vout"] == pytest.approx(expected, rel=1e-3)


# damaged cache

def test_cache_damaged_while_open_stops_the_run(tmp_path, monkeypatch):
    def supervise(self, jobs):
        assert not jobs, "a job was sent to ngspice"
        return iter(())

    monkeypatch.setattr(engine.Engine, "ngspice_version", lambda self: "ngspice-test")
    monkeypatch.setattr(engine.Engine, "_supervise", supervise)
    path, job = tmp_path / "results.sqlite", rc_job("rc")
    settings = dict(jobs=1, cache=path, run_root=tmp_path / "runs", log=None)
    with engine.Engine(**settings) as running:
        running.cache.store(running.key(job), "rc", True, {"vout": 1.0}, None, 0.5, [27.0], 1.8)

    with engine.Engine(**settings) as running:
        with sqlite3.connect(path) as connection:
            [page] = connection.execute("select rootpage from sqlite_schema where type = 'index'").fetchone()
            size = connection.execute("pragma page_size").fetchone()[0]
        connection.close()
        data = bytearray(path.read_bytes())
        data[(page - 1) * size:(page - 1) * size + 8] = b"\xff" * 8
        path.write_bytes(bytes(data))

        with pytest.raises(cache.CacheError, match="--no-cache") as raised:
            running.run([job])
    assert str(path) in str(raised.value)
    assert path.read_bytes() == data
