import numpy as np
import pytest

from urchin_ring.cells import grid
from urchin_ring.simulation import corners
from urchin_ring.simulation.engine import Job, Result
from urchin_ring.vco import enable
from urchin_ring.vco.enable import EnableError

VDD = 1.8
PS = 1e-12
START = 20 * PS
LEVELS = {"in_rise": 0.5, "out_rise": 0.5, "out_fall": 0.5, "rise_lower": 0.2, "rise_upper": 0.8,
          "fall_lower": 0.2, "fall_upper": 0.8}

# EN crosses 50% at 70 ps
EN = [(0, 0.0), (20, 0.0), (120, VDD)]

# OUT falls over 50 ps from 200 ps, rises over 80 ps from 500 ps and falls again from 900 ps
FALL_RISE_FALL = [(0, VDD), (200, VDD), (250, 0.0), (500, 0.0), (580, VDD), (900, VDD), (950, 0.0)]


def wave(knots, stop=1200):
    """Piecewise-linear waveform sampled every picosecond, knots in ps."""
    time = np.arange(stop + 1) * PS
    times, values = zip(*knots)
    return time, np.interp(time, np.array(times) * PS, values)


def measured(out_knots, step=PS, levels=LEVELS):
    time, en = wave(EN)
    _, out = wave(out_knots)
    return enable.measure(time, en, out, VDD, START, step, levels)


def mirrored(knots):
    return [(t, VDD - v) for t, v in knots]


# measure

def test_first_fall_delays_and_transitions():
    figures = measured(FALL_RISE_FALL)
    assert figures["first_edge"] == "fall" and figures["complete"] == 1
    assert figures["delay_first"] == pytest.approx(155 * PS, abs=1e-3 * PS)
    assert figures["delay_second"] == pytest.approx(470 * PS, abs=1e-3 * PS)
    assert figures["transition_first"] == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert figures["transition_second"] == pytest.approx(48 * PS, abs=1e-3 * PS)
    assert figures["swing_first"] == pytest.approx(0.0, abs=1e-12)
    assert figures["swing_second"] == pytest.approx(0.0, abs=1e-12)


def test_third_edge_time():
    # the third crossing at 925 ps
    assert measured(FALL_RISE_FALL)["delay_third"] == pytest.approx(855 * PS, abs=1e-3 * PS)
    assert measured(FALL_RISE_FALL)["edge_times"] == [pytest.approx(t * PS, abs=1e-3 * PS) for t in (155, 470, 855)]


# five more edges after FALL_RISE_FALL, each 50 ps long, crossing 50% at 1125, 1325, 1525, 1725 and 1925 ps
EIGHT_EDGES = FALL_RISE_FALL + [(1100, 0.0), (1150, VDD), (1300, VDD), (1350, 0.0), (1500, 0.0), (1550, VDD),
                                 (1700, VDD), (1750, 0.0), (1900, 0.0), (1950, VDD)]


def test_edge_times_up_to_the_count_asked():
    time, en = wave(EN, 2000)
    _, out = wave(EIGHT_EDGES, 2000)
    figures = enable.measure(time, en, out, VDD, START, PS, LEVELS, edges=8)
    assert figures["complete"] == 1 and figures["delay_third"] == pytest.approx(855 * PS, abs=1e-3 * PS)
    wanted = [155, 470, 855, 1055, 1255, 1455, 1655, 1855]
    assert figures["edge_times"] == [pytest.approx(t * PS, abs=1e-3 * PS) for t in wanted]


def test_one_edge_short_of_the_count_is_incomplete():
    time, en = wave(EN, 2000)
    _, out = wave(EIGHT_EDGES[:-1], 2000)
    assert enable.measure(time, en, out, VDD, START, PS, LEVELS, edges=7)["complete"] == 1
    figures = enable.measure(time, en, out, VDD, START, PS, LEVELS, edges=8)
    assert figures["complete"] == 0 and figures["edge_times"] == []


def test_fewer_than_three_edges_asked_fails():
    time, en = wave(EN)
    _, out = wave(FALL_RISE_FALL)
    with pytest.raises(EnableError, match="at least 3"):
        enable.measure(time, en, out, VDD, START, PS, LEVELS, edges=2)


def test_first_edges_alone_skip_the_transitions_and_their_step_rule():
    time, en = wave(EN)
    _, out = wave(FALL_RISE_FALL)
    figures = enable.measure(time, en, out, VDD, START, 10 * PS, LEVELS, transitions=False)
    assert figures["complete"] == 1 and figures["delay_first"] == pytest.approx(155 * PS, abs=1e-3 * PS)
    assert figures["transition_first"] == enable.NOT_MEASURED and figures["transition_second"] == enable.NOT_MEASURED
    with pytest.raises(EnableError, match="fewer than"):
        enable.measure(time, en, out, VDD, START, 10 * PS, LEVELS)


def test_stated_point_is_the_datasheet_ramp_and_load():
    class Header:
        def slew_levels(self, edge):
            return 0.2, 0.8

        def table_slew(self, seconds):
            return seconds / 1e-9

        def capacitance(self, farads):
            return farads / 1e-12

    slew, load = enable.stated_point(Header())
    assert slew == pytest.approx(0.6 * 50e-12 / 1e-9) and load == pytest.approx(0.02)


def test_out_resting_low_gives_a_first_rise():
    figures = measured(mirrored(FALL_RISE_FALL))
    assert figures["first_edge"] == "rise" and figures["complete"] == 1
    assert figures["delay_first"] == pytest.approx(155 * PS, abs=1e-3 * PS)
    assert figures["delay_second"] == pytest.approx(470 * PS, abs=1e-3 * PS)
    assert figures["transition_first"] == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert figures["transition_second"] == pytest.approx(48 * PS, abs=1e-3 * PS)


def test_delay_threshold_of_en_is_its_own():
    figures = measured(FALL_RISE_FALL, levels=LEVELS | {"in_rise": 0.3})
    assert figures["delay_first"] == pytest.approx(175 * PS, abs=1e-3 * PS)


def test_edges_that_stop_short_of_their_rails():
    # falls to 0.3 V only, then rises to 1.6 V only
    knots = [(0, VDD), (200, VDD), (250, 0.3), (500, 0.3), (580, 1.6), (900, 1.6), (950, 0.0)]
    figures = measured(knots)
    assert figures["swing_first"] == pytest.approx(0.3 / 1.8)
    assert figures["swing_second"] == pytest.approx(0.2 / 1.8)
    assert figures["delay_first"] == pytest.approx(160 * PS, abs=1e-3 * PS)
    assert figures["transition_first"] == pytest.approx(36 * PS, abs=1e-3 * PS)


def test_distance_from_each_rail():
    out = np.array([1.2, 0.3, 0.7, 1.6])
    assert enable.distance(out, "fall", VDD) == pytest.approx(0.3 / 1.8)
    assert enable.distance(out, "rise", VDD) == pytest.approx(0.2 / 1.8)


@pytest.mark.parametrize("rest", [0.9, 1.8 - 0.0185, 0.0185])
def test_out_off_both_rails_before_en_fails(rest):
    with pytest.raises(EnableError, match="not within 1% of a rail"):
        measured([(0, rest), (200, rest), (250, 0.0), (500, 0.0), (580, VDD), (900, VDD), (950, 0.0)])


def test_out_just_inside_the_rest_share():
    high = measured([(0, 1.8 - 0.0175), (200, 1.8 - 0.0175)] + FALL_RISE_FALL[2:])
    low = measured([(0, 0.0175), (200, 0.0175)] + mirrored(FALL_RISE_FALL)[2:])
    assert (high["first_edge"], low["first_edge"]) == ("fall", "rise")


def test_out_crossing_the_wrong_way_first_fails():
    # down before EN crosses and back up after it, so the first crossing after EN is a rise
    knots = [(0, VDD), (25, VDD), (35, 0.0), (80, 0.0), (90, VDD)] + FALL_RISE_FALL[1:]
    with pytest.raises(EnableError, match="rise .* before its first fall"):
        measured(knots)


def test_edge_of_fewer_than_ten_steps_fails():
    with pytest.raises(EnableError, match="first OUT edge spans"):
        measured(FALL_RISE_FALL, step=3.1 * PS)


def test_edge_of_just_over_ten_steps_passes():
    assert measured(FALL_RISE_FALL, step=2.9 * PS)["complete"] == 1


def test_short_second_edge_fails():
    knots = [(0, VDD), (200, VDD), (300, 0.0), (500, 0.0), (520, VDD), (900, VDD), (950, 0.0)]
    with pytest.raises(EnableError, match="second OUT edge spans"):
        measured(knots, step=1.5 * PS)


def test_fewer_than_three_edges_is_incomplete():
    figures = measured(FALL_RISE_FALL[:5])
    assert figures["complete"] == 0 and figures["first_edge"] == "fall"
    assert all(figures[name] == enable.NOT_MEASURED for name in enable.FIGURES)


def test_en_that_never_rises_fails():
    time, out = wave(FALL_RISE_FALL)
    with pytest.raises(EnableError, match="EN never crosses"):
        enable.measure(time, np.zeros_like(time), out, VDD, START, PS, LEVELS)


# reduce_enable

class PlotReader:
    """Vectors of a made-up run of several transient plots."""

    def __init__(self, plots):
        self.vectors = plots
        self.plots = list(plots)

    def get(self, name, plot):
        return self.vectors[plot][name]


def plot(out_knots):
    time, en = wave(EN)
    return {"time": time, "v(en)": en, "v(out)": wave(out_knots)[1]}


def options(steps):
    return {"vdd": VDD, "start": START, "steps": steps, "shares": tuple(sorted(LEVELS.items()))}


def test_reduce_enable_takes_the_edge_count_of_its_options():
    time, en = wave(EN, 2000)
    reader = PlotReader({"tran1": {"time": time, "v(en)": en, "v(out)": wave(EIGHT_EDGES, 2000)[1]}})
    assert len(enable.reduce_enable(reader, options((PS,)))["points"][0]["edge_times"]) == 3
    assert len(enable.reduce_enable(reader, options((PS,)) | {"edges": 8})["points"][0]["edge_times"]) == 8


def test_reduce_enable_keeps_the_order_of_the_plots():
    reader = PlotReader({"tran1": plot(FALL_RISE_FALL), "tran2": plot(mirrored(FALL_RISE_FALL))})
    points = enable.reduce_enable(reader, options((PS, PS)))["points"]
    assert [figures["first_edge"] for figures in points] == ["fall", "rise"]


@pytest.mark.parametrize("steps", [(PS,), (PS, PS, PS)])
def test_reduce_enable_with_a_plot_count_unlike_the_steps_fails(steps):
    reader = PlotReader({"tran1": plot(FALL_RISE_FALL), "tran2": plot(FALL_RISE_FALL)})
    with pytest.raises(EnableError, match="transient plots"):
        enable.reduce_enable(reader, options(steps))


def test_reduce_enable_without_plots_fails():
    class Bare:
        def get(self, name, name_of_plot=None):
            return plot(FALL_RISE_FALL)[name]

    with pytest.raises(EnableError, match="0 transient plots"):
        enable.reduce_enable(Bare(), options((PS,)))


# swung

@pytest.mark.parametrize("first, second, expected", [
    (0.0999, 0.05, True), (0.05, 0.0999, True), (0.1, 0.1, True),
    (0.1001, 0.05, False), (0.05, 0.1001, False)])
def test_swung_at_the_swing_share(first, second, expected):
    assert enable.swung({"swing_first": first, "swing_second": second}) is expected


# the load limit and the window doublings, with a made-up engine

LOADS = [0.0005, 0.001, 0.032, 0.1]


def made_up_job(name, corner, header, points, netlist_text, doublings=None, vctrl=enable.VCTRL, step=enable.MAX_STEP_S,
                window=enable.WINDOW_S, transitions=True, edges=enable.EDGES):
    return Job(name, "", "urchin_ring.vco.enable:reduce_enable", corner.temp, corner.vdd,
               (("points", tuple(points)), ("doublings", tuple(doublings or [0] * len(points)))))


class Engine:
    """Figures of each point from its load, complete once its window has been doubled needed times."""

    def __init__(self, swing, needed=0, fails=False):
        self.swing, self.needed, self.fails, self.calls = swing, needed, fails, []

    def run(self, jobs):
        self.calls.append(list(jobs))
        return [self.result(job) for job in jobs]

    def result(self, job):
        if self.fails:
            return Result(job, False, None, f"job {job.name} failed: made up", False, 0.5, None)
        options = dict(job.options)
        points = []
        for (slew, load), doubling in zip(options["points"], options["doublings"]):
            first, second = self.swing(load)
            figures = {name: 1e-10 for name in enable.FIGURES}
            points.append(figures | {"first_edge": "fall", "complete": int(doubling >= self.needed),
                                     "swing_first": first, "swing_second": second})
        return Result(job, True, {"points": points}, None, False, 0.5, None)


@pytest.fixture
def run(monkeypatch):
    monkeypatch.setattr(enable, "enable_job", made_up_job)
    made_up = enable.EnableRun(corners.NOMINAL, None, "", ((0.01, 1.5), tuple(LOADS)))
    made_up.index_1 = [0.01, 1.5]
    return made_up


def second_short_past(limit):
    """The second edge reaches the swing share at limit, the first edge stays well inside it."""
    return lambda load: (0.06 * load / limit, 0.1 * load / limit)


def test_every_kit_load_swinging_keeps_the_last(run):
    loads = enable.swing_limit(Engine(lambda load: (0.01, 0.02)), run, LOADS)
    assert loads == LOADS
    assert run.limit["load"] == 0.1 and run.limit["kit_loads_swung"] == 4 and run.limit["bisections"] == []


def test_limit_between_kit_loads_by_five_geometric_halvings(run):
    engine = Engine(second_short_past(0.01))
    loads = enable.swing_limit(engine, run, LOADS)

    # 0.001 to 0.032 is 2 ** 5, so each halving moves by 2 ** (5 / 32) and 0.01 lies past the 21st step
    limit = 0.001 * 2 ** (21 * 5 / 32)
    assert len(run.limit["bisections"]) == 5 and len(engine.calls) == 6
    assert run.limit["load"] == pytest.approx(limit, rel=1e-6)
    assert loads[:2] == [0.0005, 0.001] and len(loads) == 3 and loads[-1] == run.limit["load"]
    assert run.limit["kit_loads_swung"] == 2


def test_limit_set_by_the_first_edge(run):
    loads = enable.swing_limit(Engine(lambda load: (0.1 * load / 0.01, 0.06 * load / 0.01)), run, LOADS)
    assert loads[-1] == pytest.approx(0.001 * 2 ** (21 * 5 / 32), rel=1e-6)


@pytest.mark.parametrize("swing", [(0.2, 0.05), (0.05, 0.2)])
def test_smallest_load_not_swinging_fails(run, swing):
    with pytest.raises(EnableError, match="20.0% of the supply short of a rail at the smallest load 0.0005"):
        enable.swing_limit(Engine(lambda load: swing), run, LOADS)


def test_failed_job_stops_the_limit(run):
    assert enable.swing_limit(Engine(lambda load: (0.0, 0.0), fails=True), run, LOADS) is None
    assert run.failures == ["job urchin_vco/tt_027C_1v80/EN/limit/slew0.01 failed: made up"]


def test_window_doubled_until_three_edges(run):
    engine = Engine(lambda load: (0.0, 0.0), needed=2)
    points = [(0.01, 0.001), (0.01, 0.032), (1.5, 0.001)]
    found = enable.run_points(engine, run, points, "round0")
    assert sorted(found) == sorted(points)
    assert [[dict(job.options)["doublings"] for job in jobs] for jobs in engine.calls] == [
        [(0, 0), (0,)], [(1, 1), (1,)], [(2, 2), (2,)]]
    assert run.doublings == 6 and run.transients == 9 and not run.failures


def test_window_fails_after_four_doublings_naming_the_edges_asked(run):
    run.edges = 8
    engine = Engine(lambda load: (0.0, 0.0), needed=99)
    assert enable.run_points(engine, run, [(0.01, 0.001)], "round0") == {}
    assert run.failures == ["urchin_vco/tt_027C_1v80/EN/round0/slew0.01: OUT shows fewer than 8 edges at "
                            "(0.01, 0.001) after 4 window doublings"]


def test_window_fails_after_four_doublings(run):
    engine = Engine(lambda load: (0.0, 0.0), needed=99)
    assert enable.run_points(engine, run, [(0.01, 0.001)], "round0") == {}
    assert len(engine.calls) == 5
    assert run.failures == ["urchin_vco/tt_027C_1v80/EN/round0/slew0.01: OUT shows fewer than 3 edges at "
                            "(0.01, 0.001) after 4 window doublings"]


def test_points_already_measured_are_not_run_again(run):
    run.values[0.01, 0.001] = {}
    engine = Engine(lambda load: (0.0, 0.0))
    assert list(enable.run_points(engine, run, [(0.01, 0.001), (0.01, 0.032)], "round0")) == [(0.01, 0.032)]


# groups and sense

def filled(first_edges):
    run = enable.EnableRun(corners.NOMINAL, None, "", ((), ()))
    run.index_1, run.index_2 = [0.01, 0.5], [0.001, 0.01, 0.05]
    for i, x in enumerate(run.index_1):
        for j, y in enumerate(run.index_2):
            run.values[x, y] = {"first_edge": first_edges[(i + j) % len(first_edges)], "complete": 1,
                                "delay_first": (150 + 20 * i + 3 * j) * PS, "transition_first": (30 + 10 * i + 2 * j) * PS,
                                "delay_second": (500 + 25 * i + 4 * j) * PS, "transition_second": (45 + 12 * i + 5 * j) * PS}
    return run


def test_first_fall_groups():
    run = filled(["fall"])
    first, second = enable.groups(run)
    assert (first["order"], first["edge"], first["timing_sense"]) == ("first", "fall", "negative_unate")
    assert (second["order"], second["edge"], second["timing_sense"]) == ("second", "rise", "positive_unate")
    assert first["tables"] == {"cell_fall": run.table("delay_first"), "fall_transition": run.table("transition_first")}
    assert second["tables"] == {"cell_rise": run.table("delay_second"), "rise_transition": run.table("transition_second")}
    assert first["tables"]["cell_fall"][1][2] == pytest.approx(176 * PS, rel=1e-9, abs=0)


def test_first_rise_groups():
    run = filled(["rise"])
    first, second = enable.groups(run)
    assert (first["edge"], first["timing_sense"], list(first["tables"])) == ("rise", "positive_unate",
                                                                             ["cell_rise", "rise_transition"])
    assert (second["edge"], second["timing_sense"], list(second["tables"])) == ("fall", "negative_unate",
                                                                                ["cell_fall", "fall_transition"])
    assert second["tables"]["cell_fall"] == run.table("delay_second")


def test_mixed_first_edges_fail():
    with pytest.raises(EnableError, match="a fall in some points and a rise in others"):
        enable.groups(filled(["fall", "rise"]))


def test_table_with_a_missing_point_fails():
    run = filled(["fall"])
    del run.values[0.5, 0.01]
    with pytest.raises(EnableError, match="no delay_first at"):
        run.table("delay_first")


def test_sense_of_each_edge():
    assert (enable.sense("fall"), enable.sense("rise")) == ("negative_unate", "positive_unate")


def test_run_points_passes_the_runs_setting_step_window_and_transitions(monkeypatch):
    seen = []

    def capture(name, corner, header, points, netlist_text, doublings=None, vctrl=enable.VCTRL, step=enable.MAX_STEP_S,
                window=enable.WINDOW_S, transitions=True, edges=enable.EDGES):
        seen.append((vctrl, step, window, transitions, edges))
        return made_up_job(name, corner, header, points, netlist_text, doublings)

    monkeypatch.setattr(enable, "enable_job", capture)
    first = enable.EnableRun(corners.NOMINAL, None, "", ((), ()), vctrl=1.6, step=3 * PS, window=7e-9, transitions=False,
                             edges=8)
    enable.run_points(Engine(lambda load: (0.01, 0.02)), first, [(0.03, 0.02)], "first")
    assert seen == [(1.6, 3 * PS, 7e-9, False, 8)]


def test_a_midpoint_that_does_not_swing_fails_the_run(monkeypatch):
    class KitCell:
        index_1 = (0.01, 1.5)
        index_2 = tuple(LOADS)

    class Header:
        default_max_transition = 1.5

    monkeypatch.setattr(enable, "enable_job", made_up_job)
    midpoint = grid.rounded((LOADS[1] + LOADS[2]) / 2)
    engine = Engine(lambda load: (0.5, 0.5) if abs(load - midpoint) < 1e-12 else (0.01, 0.02))
    run = enable.characterise(engine, Header, KitCell, corners.NOMINAL, "")
    assert run.index_2 == LOADS and not run.done
    assert len(run.failures) == 1 and "does not swing" in run.failures[0] and f"{midpoint:g}" in run.failures[0]
