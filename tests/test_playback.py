import itertools
import shutil

import pytest

from urchin_ring.simulation import corners
from urchin_ring.vco import playback, verilog

LOG = """REST 1
EDGE 1 0 300.000
EDGE 2 1 520.000
EDGE 3 0 730.000
tests/playback/urchin_vco_tb.v:36: $finish called at 2730000 (1fs)
"""

RUN = {"first_edge": "fall", "latency": 400e-12, "first_half": 250e-12, "second_half": 180e-12}


def edited(old, new):
    assert old in LOG
    return LOG.replace(old, new)


def failed(entries):
    return {entry["figure"] for entry in entries if not entry["ok"]}


def row(vctrl_mv, first_edge, latency, second, third, from_liberty=False):
    return {"corner": corners.NOMINAL.name, "vctrl": vctrl_mv / 1000, "vctrl_mv": vctrl_mv, "first_edge": first_edge,
            "latency_ps": latency, "second_ps": second, "first_half_ps": second - latency, "second_half_ps": third - second,
            "half_ps": 215.0, "from_liberty": from_liberty}


def rendered(folder, first_edge="fall", vctrl_mv=900, edit=("", "")):
    rows = {800: row(800, first_edge, 400.0, 650.0, 880.0), 900: row(900, first_edge, 300.0, 520.0, 730.0, True)}
    model, sdf = folder / "urchin_vco.v", folder / "urchin_vco.sdf"
    model.write_text(verilog.render_model(list(rows.values()), "test"))
    text = verilog.render_sdf(rows[vctrl_mv], corners.NOMINAL, "test")
    assert edit[0] in text
    sdf.write_text(text.replace(*edit))
    return model, sdf


# parse

@pytest.mark.parametrize("text, first_edge", [
    (LOG, "fall"),
    ("REST 0\nEDGE 1 1 300.000\nEDGE 2 0 520.000\nEDGE 3 1 730.000\n", "rise"),
])
def test_log_gives_latency_and_half_periods(text, first_edge):
    assert playback.parse(0, text) == {"first_edge": first_edge, "latency": pytest.approx(300e-12, abs=1e-18),
                                       "first_half": pytest.approx(220e-12, abs=1e-18),
                                       "second_half": pytest.approx(210e-12, abs=1e-18)}


@pytest.mark.parametrize("text", [
    "",
    edited("REST 1\n", ""),
    edited("REST 1\n", "REST 1\nREST 1\n"),
    edited("EDGE 3 0 730.000\n", ""),
    edited("EDGE 3 0 730.000\n", "LIMIT 2 edges\n"),
    edited("EDGE 3 0 730.000\n", "EDGE 3 0 730.000\nEDGE 4 1 940.000\n"),
    edited("EDGE 2 1 520.000\nEDGE 3 0 730.000\n", "EDGE 3 0 730.000\nEDGE 2 1 520.000\n"),
    edited("EDGE 2 1 520.000", "EDGE 2 1 52O.000"),
    edited("EDGE 2 1 520.000", "EDGE 2 1"),
    edited("REST 1\n", "REST 1\nVCD info: dumpfile urchin_vco.vcd opened for output.\n"),
    edited("REST 1\n", "REST 1\nERROR: tests/playback/urchin_vco_tb.v:16: $sdf_annotate could not open the file\n"),
    edited("EDGE 1 0", "EDGE 1 1").replace("EDGE 2 1", "EDGE 2 0").replace("EDGE 3 0", "EDGE 3 1"),
    edited("EDGE 2 1", "EDGE 2 0"),
    edited("EDGE 3 0", "EDGE 3 1"),
    edited("EDGE 2 1 520.000", "EDGE 2 1 300.000"),
    edited("EDGE 3 0 730.000", "EDGE 3 0 500.000"),
    edited("EDGE 1 0 300.000", "EDGE 1 0 0.000"),
    edited("EDGE 1 0 300.000", "EDGE 1 0 -10.000"),
], ids=["empty", "no rest", "two rests", "two edges", "limit", "four edges", "out of order", "garbled time", "no time",
        "unexpected line", "error line", "first edge at rest", "second edge repeats", "third edge repeats", "equal times",
        "time falls back", "zero latency", "negative latency"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(playback.PlaybackError):
        playback.parse(0, text)


def test_nonzero_exit_fails():
    with pytest.raises(playback.PlaybackError):
        playback.parse(1, LOG)


@pytest.mark.parametrize("line", [
    "SDF WARNING: urchin_vco.sdf:15: Pulse rejection limits ignored",
    "SDF ERROR: urchin_vco.sdf:12: Unable to find u_clock in scope urchin_vco_tb.",
])
def test_sdf_warning_or_error_fails(line):
    with pytest.raises(playback.PlaybackError, match="Icarus printed"):
        playback.parse(0, line + "\n" + LOG)


# compare

def test_played_run_passes():
    assert failed(playback.compare(RUN, RUN)) == set()


@pytest.mark.parametrize("figure", playback.FIGURES)
@pytest.mark.parametrize("run_ps, played_ps, ok", [
    (100.0, 105.1, False), (100.0, 94.9, False), (100.0, 104.9, True), (100.0, 95.1, True),
    (30.0, 32.1, False), (30.0, 27.9, False), (30.0, 31.9, True), (30.0, 28.1, True),
], ids=["past 5%", "past -5%", "inside 5%", "inside -5%", "past 2 ps", "past -2 ps", "inside 2 ps", "inside -2 ps"])
def test_limit_is_5_percent_and_2_ps(figure, run_ps, played_ps, ok):
    run = RUN | {figure: run_ps * 1e-12}
    played = RUN | {figure: played_ps * 1e-12}
    assert failed(playback.compare(played, run)) == (set() if ok else {figure})


@pytest.mark.parametrize("first, second", list(itertools.combinations(playback.FIGURES, 2)))
def test_swapped_figures_fail(first, second):
    played = RUN | {first: RUN[second], second: RUN[first]}
    assert failed(playback.compare(played, RUN)) == {first, second}


@pytest.mark.parametrize("played, run", [("rise", "fall"), ("fall", "rise")])
def test_first_edge_of_other_direction_fails(played, run):
    assert failed(playback.compare(RUN | {"first_edge": played}, RUN | {"first_edge": run})) == {"first edge"}


# Icarus

@pytest.mark.parametrize("first_edge", ["fall", "rise"])
@pytest.mark.parametrize("vctrl_mv, latency, first_half, second_half", [(800, 400e-12, 250e-12, 230e-12),
                                                                        (900, 300e-12, 220e-12, 210e-12)])
def test_playback_gives_the_rows_figures(tmp_path, first_edge, vctrl_mv, latency, first_half, second_half):
    model, sdf = rendered(tmp_path, first_edge, vctrl_mv)
    played = playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, vctrl_mv, 2000.0, 5000.0, tmp_path))
    assert played == {"first_edge": first_edge, "latency": pytest.approx(latency, abs=1e-18),
                      "first_half": pytest.approx(first_half, abs=1e-18),
                      "second_half": pytest.approx(second_half, abs=1e-18)}


def test_other_instance_name_fails_playback(tmp_path):
    model, sdf = rendered(tmp_path, edit=("(INSTANCE u_vco)", "(INSTANCE u_clock)"))
    with pytest.raises(playback.PlaybackError, match="Unable to find"):
        playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path))


def test_sdf_warning_fails_playback(tmp_path):
    model, sdf = rendered(tmp_path, edit=("(520.000)", "((520.000) (10) (20))"))
    with pytest.raises(playback.PlaybackError, match="Icarus printed"):
        playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path))


def test_missing_model_fails(tmp_path):
    _, sdf = rendered(tmp_path)
    with pytest.raises(playback.PlaybackError, match="iverilog failed"):
        playback.play(tmp_path / "nomodel.v", sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    model, sdf = rendered(tmp_path)
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(playback.PlaybackError, match="not installed"):
        playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path)


def test_reference_runs_take_half_the_step_of_the_model_runs(monkeypatch):
    seen = []

    class Stop(Exception):
        pass

    def first_edges(engine, corner, header, text, periods, step_share=1.0):
        seen.append(step_share)
        raise Stop

    monkeypatch.setattr(playback.verilog, "first_edges", first_edges)
    with pytest.raises(Stop):
        playback.check(None, corners.NOMINAL, listed="")
    assert seen == [0.5]


def test_run_figures_are_the_edges_of_a_first_edge_run():
    run = {"first_edge": "fall", "delay_first": 300e-12, "delay_second": 520e-12, "delay_third": 730e-12}
    assert playback.measured(run) == {"first_edge": "fall", "latency": 300e-12, "first_half": pytest.approx(220e-12),
                                      "second_half": pytest.approx(210e-12)}


def test_settle_and_limit_follow_the_sdf_and_the_run(monkeypatch):
    run = {"first_edge": "fall", "delay_first": 300e-12, "delay_second": 520e-12, "delay_third": 730e-12}
    seen = {}

    def first_edges(engine, corner, header, text, periods, step_share=1.0):
        return {vctrl: dict(run) for vctrl in verilog.SETTINGS}, []

    def play(model, sdf, corner, vctrl_mv, settle_ps, limit_ps, folder):
        seen[vctrl_mv] = (settle_ps, limit_ps, verilog.sdf_path(corner, vctrl_mv / 1000))
        return 0, "REST 1\nEDGE 1 0 300.0\nEDGE 2 1 520.0\nEDGE 3 0 730.0\n"

    monkeypatch.setattr(playback.verilog, "first_edges", first_edges)
    monkeypatch.setattr(playback, "play", play)
    report = playback.check(None, corners.NOMINAL, listed="")
    assert report["ok"], report["failures"]
    for vctrl_mv, (settle, limit, sdf) in seen.items():
        delays = playback.sdf_read.sdf_delays(sdf.read_text())
        assert settle == pytest.approx(2 * max(delays.values())) and limit == pytest.approx(3 * 730.0)
    assert len(seen) == len(verilog.SETTINGS)
