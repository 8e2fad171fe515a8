import itertools
import shutil

import pytest

from urchin_ring.simulation import corners
from urchin_ring.vco import playback, verilog

TIMES_PS = (300.0, 520.0, 730.0, 945.0, 1160.0, 1375.0, 1590.0, 1805.0)
HALVES_PS = (300.0, 220.0, 210.0, 215.0, 215.0, 215.0, 215.0, 215.0)
FINISH = "/home/chip/urchin-ring/tests/playback/urchin_vco_tb.v:39: $finish called at 3805000 (1fs)\n"


def log(rest=1, times=TIMES_PS, tail=FINISH):
    edges = [f"EDGE {number} {(rest + number) % 2} {time:.3f}\n" for number, time in enumerate(times, 1)]
    return f"REST {rest}\n" + "".join(edges) + tail


LOG = log()

RUN = {"first_edge": "fall"} | dict(zip(playback.FIGURES, (400e-12, 250e-12, 180e-12, 300e-12, 120e-12, 350e-12, 90e-12,
                                                           500e-12)))


def edited(old, new):
    assert old in LOG
    return LOG.replace(old, new)


def in_seconds(values_ps):
    return {name: pytest.approx(value * 1e-12, abs=1e-18) for name, value in zip(playback.FIGURES, values_ps)}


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


def checked(folder, monkeypatch, entries=verilog.SETTINGS, logs=None):
    """check() on a model whose table holds the 900 mV row at each of entries, with an SDF at every setting, a made-up
    run of nine edges and a play that gives LOG unless logs holds another text or an error for its (mV, mode)."""
    seen, asked = {}, []
    model = folder / "urchin_vco.v"
    model.write_text(verilog.render_model([row(verilog.millivolts(vctrl), "fall", 300.0, 520.0, 730.0) for vctrl in entries],
                                          "test"))
    sdf_path = verilog.sdf_path

    # the longer SDF delay, 520 ps, is the rise at some settings and the fall at the others
    for index, vctrl in enumerate(verilog.SETTINGS):
        first_edge = ("fall", "rise")[index % 2]
        sdf_path(corners.NOMINAL.name, vctrl, folder).write_text(
            verilog.render_sdf(row(verilog.millivolts(vctrl), first_edge, 300.0, 520.0, 730.0), corners.NOMINAL, "test"))

    def first_edges(engine, corner, header, text, periods, step_share, edges, window_periods):
        asked.append((step_share, edges, window_periods))
        run = {"first_edge": "fall", "edge_times": [time * 1e-12 for time in TIMES_PS + (2020.0,)]}
        return {vctrl: dict(run) for vctrl in verilog.SETTINGS}, []

    def play(model, sdf, corner, vctrl_mv, settle_ps, limit_ps, folder, mode="specify"):
        seen[vctrl_mv, mode] = (settle_ps, limit_ps)
        found = (logs or {}).get((vctrl_mv, mode), LOG)
        if isinstance(found, Exception):
            raise found
        return 0, found

    monkeypatch.setattr(verilog, "model_path", lambda folder=None: model)
    monkeypatch.setattr(verilog, "sdf_path", lambda corner, vctrl, where=None: sdf_path(corner, vctrl, folder))
    monkeypatch.setattr(verilog, "first_edges", first_edges)
    monkeypatch.setattr(playback, "play", play)
    return playback.check(None, corners.NOMINAL, folder / "playback", listed=""), seen, asked


def setting(report, vctrl):
    return next(item for item in report["settings"] if item["vctrl"] == vctrl)


# parse

@pytest.mark.parametrize("rest, first_edge", [(1, "fall"), (0, "rise")])
def test_log_gives_latency_and_half_periods(rest, first_edge):
    assert playback.parse(0, log(rest)) == {"first_edge": first_edge} | in_seconds(HALVES_PS)


@pytest.mark.parametrize("text", [
    "",
    edited("REST 1\n", ""),
    edited("REST 1\n", "REST 1\nREST 1\n"),
    edited("EDGE 8 1 1805.000\n", ""),
    log(times=TIMES_PS[:2], tail="LIMIT 2 edges\n" + FINISH),
    log(times=TIMES_PS + (2020.0,)),
    edited("EDGE 4 1 945.000\nEDGE 5 0 1160.000\n", "EDGE 5 0 1160.000\nEDGE 4 1 945.000\n"),
    edited("EDGE 5 0 1160.000", "EDGE 5 0 116O.000"),
    edited("EDGE 5 0 1160.000", "EDGE 5 0"),
    edited("REST 1\n", "REST 1\nVCD info: dumpfile urchin_vco.vcd opened for output.\n"),
    edited("REST 1\n", "REST 1\nERROR: tests/playback/urchin_vco_tb.v:19: $sdf_annotate could not open the file\n"),
    log(0).replace("REST 0", "REST 1"),
    edited("EDGE 5 0", "EDGE 5 1"),
    edited("EDGE 8 1", "EDGE 8 0"),
    edited("EDGE 5 0 1160.000", "EDGE 5 0 945.000"),
    edited("EDGE 5 0 1160.000", "EDGE 5 0 900.000"),
    edited("EDGE 1 0 300.000", "EDGE 1 0 0.000"),
    edited("EDGE 1 0 300.000", "EDGE 1 0 -10.000"),
], ids=["empty", "no rest", "two rests", "seven edges", "limit", "nine edges", "out of order", "garbled time", "no time",
        "unexpected line", "error line", "first edge at rest", "middle edge repeats", "last edge repeats", "equal times",
        "time falls back", "zero latency", "negative latency"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(playback.PlaybackError):
        playback.parse(0, text)


def test_limit_line_names_the_edges_seen():
    with pytest.raises(playback.PlaybackError, match="2 edges before the run's limit, not 8"):
        playback.parse(0, log(times=TIMES_PS[:2], tail="LIMIT 2 edges\n" + FINISH))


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


@pytest.mark.parametrize("checkout", ["/home/chip/terrors/urchin-ring", "/home/chip/ring designs/urchin-ring"])
def test_finish_line_of_any_checkout_passes(checkout):
    text = LOG.replace("/home/chip/urchin-ring", checkout)
    assert playback.parse(0, text) == {"first_edge": "fall"} | in_seconds(HALVES_PS)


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


# against the model's table

@pytest.mark.parametrize("figure", playback.FIGURES)
@pytest.mark.parametrize("off_fs, ok", [(0, True), (1, True), (-1, True), (1.4, True), (-1.4, True), (1.6, False),
                                        (-1.6, False), (2, False), (-2, False)])
def test_table_limit_is_1_fs(figure, off_fs, ok):
    played = RUN | {figure: RUN[figure] + off_fs * 1e-15}
    assert failed(playback.against_table(played, RUN)) == (set() if ok else {figure})


@pytest.mark.parametrize("off_fs", [2, -2])
def test_table_miss_is_signed(off_fs):
    played = RUN | {"half_4": RUN["half_4"] + off_fs * 1e-15}
    assert [entry["error_fs"] for entry in playback.against_table(played, RUN)] == [0, 0, 0, 0, off_fs, 0, 0, 0]


def test_table_entry_gives_two_measured_halves_then_the_settled_one():
    entry = {"latency": 300.0, "first_half": 220.0, "second_half": 210.0, "half": 215.0}
    assert playback.tabled(entry) == in_seconds(HALVES_PS)


def test_run_figures_are_the_first_eight_edges_of_a_first_edge_run():
    run = {"first_edge": "fall", "edge_times": [time * 1e-12 for time in TIMES_PS + (2020.0,)]}
    assert playback.measured(run) == {"first_edge": "fall"} | in_seconds(HALVES_PS)


def test_run_of_seven_edges_fails():
    with pytest.raises(playback.PlaybackError, match="7 OUT edges"):
        playback.measured({"first_edge": "fall", "edge_times": [time * 1e-12 for time in TIMES_PS[:7]]})


# Icarus

# each edge at the table's latency, then its two measured half periods, then 215 ps each:
#   800 mV: 400, 400 + 250 = 650, 650 + 230 = 880, 1095, 1310, 1525, 1740, 1955
#   900 mV: 300, 300 + 220 = 520, 520 + 210 = 730, 945, 1160, 1375, 1590, 1805
# with specify the setting's SDF floors the first two edges at its delays, which these rows make the table's
@pytest.mark.parametrize("mode", playback.MODES)
@pytest.mark.parametrize("first_edge", ["fall", "rise"])
@pytest.mark.parametrize("vctrl_mv, figures_ps", [(800, (400.0, 250.0, 230.0, 215.0, 215.0, 215.0, 215.0, 215.0)),
                                                  (900, HALVES_PS)])
def test_playback_gives_the_rows_figures(tmp_path, mode, first_edge, vctrl_mv, figures_ps):
    model, sdf = rendered(tmp_path, first_edge, vctrl_mv)
    played = playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, vctrl_mv, 2000.0, 5000.0, tmp_path, mode))
    assert played == {"first_edge": first_edge} | in_seconds(figures_ps)


# an SDF fall of 350 ps holds the first edge from 300 to 350 ps, and the later edges follow it: 350, 570, 780
@pytest.mark.parametrize("mode, figures_ps", [("specify", (350.0, 220.0, 210.0)), ("plain", (300.0, 220.0, 210.0))])
def test_sdf_moves_the_edges_only_with_specify(tmp_path, mode, figures_ps):
    model, sdf = rendered(tmp_path, edit=("(300.000))", "(350.000))"))
    played = playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path, mode))
    assert [played[name] for name in playback.FIGURES[:3]] == list(in_seconds(figures_ps).values())


def test_other_instance_name_fails_playback(tmp_path):
    model, sdf = rendered(tmp_path, edit=("(INSTANCE u_vco)", "(INSTANCE u_clock)"))
    with pytest.raises(playback.PlaybackError, match="Unable to find"):
        playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path))


def test_sdf_warning_fails_playback(tmp_path):
    model, sdf = rendered(tmp_path, edit=("(520.000)", "((520.000) (10) (20))"))
    with pytest.raises(playback.PlaybackError, match="Icarus printed"):
        playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path))


def test_unknown_mode_fails(tmp_path):
    model, sdf = rendered(tmp_path)
    with pytest.raises(playback.PlaybackError, match="no playback mode"):
        playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path, "timed")


@pytest.mark.parametrize("mode", playback.MODES)
def test_missing_model_fails(tmp_path, mode):
    _, sdf = rendered(tmp_path)
    with pytest.raises(playback.PlaybackError, match="iverilog failed"):
        playback.play(tmp_path / "nomodel.v", sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path, mode)


@pytest.mark.parametrize("mode", playback.MODES)
def test_missing_icarus_fails(tmp_path, monkeypatch, mode):
    model, sdf = rendered(tmp_path)
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(playback.PlaybackError, match="not installed"):
        playback.play(model, sdf, corners.NOMINAL.name, 900, 2000.0, 5000.0, tmp_path, mode)


# check

def test_reference_runs_take_half_the_step_eight_edges_and_five_periods(tmp_path, monkeypatch):
    _, _, asked = checked(tmp_path, monkeypatch)
    assert asked == [(0.5, 8, 5)]


def test_both_modes_are_played_at_every_setting(tmp_path, monkeypatch):
    report, seen, _ = checked(tmp_path, monkeypatch)
    assert report["ok"], report["failures"]
    assert set(seen) == {(verilog.millivolts(vctrl), mode) for vctrl in verilog.SETTINGS for mode in playback.MODES}
    assert all(set(item["modes"]) == set(playback.MODES) for item in report["settings"])


# settle is twice the longer SDF delay, 2 * 520; the limit is three times the run's eighth edge, 3 * 1805
def test_settle_and_limit_follow_the_sdf_and_the_runs_eighth_edge(tmp_path, monkeypatch):
    _, seen, _ = checked(tmp_path, monkeypatch)
    assert list(seen.values()) == [(pytest.approx(1040.0), pytest.approx(5415.0))] * 2 * len(verilog.SETTINGS)


def test_failed_plain_run_names_the_setting_and_mode(tmp_path, monkeypatch):
    report, _, _ = checked(tmp_path, monkeypatch, logs={(900, "plain"): playback.PlaybackError("iverilog failed")})
    assert report["failures"] == ["0.9 V, plain: iverilog failed"]
    assert setting(report, 0.9)["modes"]["plain"] == {"error": "iverilog failed"}
    assert failed(setting(report, 0.9)["modes"]["specify"]["entries"]) == set()


def test_table_miss_names_the_setting_mode_and_figure(tmp_path, monkeypatch):
    report, _, _ = checked(tmp_path, monkeypatch, logs={(900, "specify"): edited("1805.000", "1805.002")})
    assert report["failures"] == ["0.9 V, specify: half_7 misses the model's table by +2 fs"]


def test_model_without_the_settings_entry_fails_that_setting(tmp_path, monkeypatch):
    entries = [vctrl for vctrl in verilog.SETTINGS if vctrl != 0.9]
    report, seen, _ = checked(tmp_path, monkeypatch, entries)
    assert report["failures"] == ["0.9 V: the model has no table entry for tt_027C_1v80 at 900 mV"]
    assert setting(report, 0.9)["modes"] == {} and (900, "specify") not in seen and (800, "plain") in seen
