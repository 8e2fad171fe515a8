import dataclasses
import math
import re

import pytest
from conftest import Reader

from urchin_ring.cells import arcs, cell_table, characterise, grid
from urchin_ring.liberty import reader
from urchin_ring.simulation import corners
from urchin_ring.simulation import kit as kit_module
from urchin_ring.simulation.engine import Result

INV_2 = "sky130_fd_sc_hd__inv_2"
BUF_4 = "sky130_fd_sc_hd__buf_4"
MUX2_1 = "sky130_fd_sc_hd__mux2_1"
NAND2_1 = "sky130_fd_sc_hd__nand2_1"
MADE_UP = "nokit__inv"
POINT = re.compile(r"(?m)^\* slew (\S+), load (\S+)$")
STOPS = re.compile(r"(?m)^tran \S+ (\S+) ")
SIDE = re.compile(r"(?m)^v(a0|a1|s|b) \1 0 (\S+)$")
SOURCES = re.compile(r"(?m)^v(\w+) \1 0 (\S+)$")
CAPACITANCE = {"rise": 4.5e-15, "fall": 4.1e-15}

# an inverter whose input is 2 fF behind 40 kOhm
RC_INPUT = """\
.subckt nokit__inv A VGND VNB VPB VPWR Y
ra a gate 40k
cgate gate vgnd 2f
by y vgnd v = 1.8 - v(a)
.ends
"""


# delays in seconds at a slew in ns and a load in pF, each table a different multiple

def bilinear(slew, load):
    return 20e-12 + 30e-12 * slew + 4e-9 * load + 5e-9 * slew * load


def bends(slew, load):
    return 20e-12 + 10e-12 * math.exp(slew / 0.2) + 4e-9 * load


def bends_too_far(slew, load):
    return 20e-12 + 10e-12 * math.exp(slew / 0.1) + 4e-9 * load


def expected(function, table, slew, load):
    return function(slew, load) * (1 + 0.1 * cell_table.TABLES.index(table))


def one_state(function, sides, slew, load):
    return function(slew, load)


def crossing_states(function, sides, slew, load):
    """mux2_1 A0 with A1 high is slower above 0.2 ns and faster below it."""
    return function(slew, load) * (1 + 0.2 * (slew - 0.2)) if sides.get("a1") == "1.8" else function(slew, load)


class Engine:
    """Answers capacitance and leakage jobs with fixed values and arc jobs with a function of each point's slew and load."""

    def __init__(self, function, fails=(), states=one_state, settles=lambda slew, load, hold: True):
        self.function, self.fails, self.states, self.settles, self.calls = function, fails, states, settles, []

    def run(self, jobs):
        self.calls.append(list(jobs))
        return [self.result(job) for job in jobs]

    def result(self, job):
        if any(job.name.startswith(prefix) for prefix in self.fails):
            return Result(job, False, None, f"job {job.name} failed: made up", False, 0.5, None)
        if job.reduction == "urchin_ring.cells.characterise:reduce_capacitance":
            return Result(job, True, dict(CAPACITANCE), None, False, 0.5, None)
        if job.reduction == "urchin_ring.cells.leakage:reduce_leakage":
            count = dict(job.options)["states"]
            return Result(job, True, {"power_w": [1e-12 * (1 + index) for index in range(count)]}, None, False, 0.5, None)
        assert job.reduction == "urchin_ring.cells.arcs:reduce_arc"
        points = [(float(slew), float(load)) for slew, load in POINT.findall(job.deck)]
        sides = dict(SIDE.findall(job.deck))
        assert len(points) == len(dict(job.options)["steps"])
        value = {name: [self.states(lambda x, y: expected(self.function, name, x, y), sides, *point) for point in points]
                 for name in cell_table.TABLES}
        hold = int(job.name.rsplit("/hold", 1)[1]) if "/hold" in job.name else 1
        value |= {"rise_charge": [40e-15] * len(points), "fall_charge": [3e-15] * len(points),
                  "settled": [int(self.settles(*point, hold)) for point in points]}
        return Result(job, True, value, None, False, 0.5, None)


@pytest.fixture(scope="module")
def kit():
    return reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2, BUF_4, MUX2_1, NAND2_1])


def run(kit, engine, names=(INV_2,)):
    header, kit_cells = kit
    return characterise.characterise(engine, header, kit_cells, cell_table.load(), corners.KIT_REFERENCE, list(names))


def points_run(engine, name):
    return sum(len(POINT.findall(job.deck)) for jobs in engine.calls for job in jobs
               if job.name.startswith(name) and "/round" in job.name)


def test_bilinear_table_needs_one_round(kit):
    engine = Engine(bilinear)
    found = run(kit, engine)[INV_2]
    _, kit_cells = kit

    assert len(engine.calls) == 2
    assert len(found.rounds) == 1
    assert (found.rounds[0]["add_1"], found.rounds[0]["add_2"]) == ([], [])
    assert found.index_1 == [grid.rounded(x) for x in kit_cells[INV_2].index_1]
    assert found.index_2 == [grid.rounded(y) for y in kit_cells[INV_2].index_2]
    assert found.written and not found.left_out and not found.failures
    assert found.capacitance == {"A": CAPACITANCE}
    assert found.leakage == [1e-12, 2e-12]

    # 7 by 7 grid points, 6 by 7 and 7 by 6 midpoints, one capacitance transient
    assert found.transients == 49 + 84 + 1


def test_bend_in_slew_refines_index_1_up_to_the_limit(kit):
    engine = Engine(bends)
    found = run(kit, engine)[INV_2]
    _, kit_cells = kit
    kit_index_2 = [grid.rounded(y) for y in kit_cells[INV_2].index_2]

    assert len(found.rounds) == grid.MAX_REFINEMENTS + 1
    assert len(engine.calls) == 1 + grid.MAX_REFINEMENTS + 1
    assert all(item["add_1"] and not item["add_2"] for item in found.rounds)
    assert found.index_2 == kit_index_2
    for before, after in zip(found.rounds, found.rounds[1:]):
        assert after["index_1"] == sorted(before["index_1"] + before["add_1"])
        assert set(before["add_1"]) <= set(grid.midpoints(before["index_1"]))

    # the last round still wants values, but its misses stay inside the leave-out limits
    assert found.rounds[-1]["add_1"]
    assert found.done and found.written and not found.left_out


def test_every_point_has_its_value_after_the_rounds(kit):
    engine = Engine(bends)
    found = run(kit, engine)[INV_2]
    arc = found.cell.arcs[0]

    for name in cell_table.TABLES:
        table = found.table(arc, name)
        assert len(table) == len(found.index_1) and all(len(row) == len(found.index_2) for row in table)
        for x, row in zip(found.index_1, table):
            for y, value in zip(found.index_2, row):
                assert value == pytest.approx(expected(bends, name, x, y), rel=1e-5)

    midpoints = grid.axis_midpoints(found.index_1, found.index_2)
    assert all((arc.name, 0, *point) in found.values for point in midpoints)
    simulated = len(found.index_1) * len(found.index_2) + len(midpoints)
    assert points_run(engine, INV_2) == simulated
    assert found.transients == simulated + 1


def test_misses_past_the_leave_out_limits_leave_the_cell_out(kit):
    found = run(kit, Engine(bends_too_far))[INV_2]

    assert len(found.rounds) == grid.MAX_REFINEMENTS + 1
    worst = found.rounds[-1]["worst"][found.cell.arcs[0].name]["cell_rise"]
    assert abs(worst.share) > grid.LEAVE_OUT_SHARE and abs(worst.error_s) > grid.LEAVE_OUT_S
    assert found.done and found.left_out and not found.written


def test_failed_job_stops_its_cell_only(kit):
    engine = Engine(bends, fails=[f"{BUF_4}/tt_025C_1v80/A_X_positive_unate/state0/round1"])
    runs = run(kit, engine, [BUF_4, INV_2])
    failed, other = runs[BUF_4], runs[INV_2]

    assert len(failed.failures) == 1 and "made up" in failed.failures[0]
    assert len(failed.rounds) == 1
    assert not failed.done and not failed.written
    assert not any(job.name.startswith(BUF_4) for jobs in engine.calls[3:] for job in jobs)

    assert len(other.rounds) == grid.MAX_REFINEMENTS + 1
    assert other.written and not other.failures


def test_failed_capacitance_job_runs_no_round(kit):
    engine = Engine(bilinear, fails=[f"{INV_2}/tt_025C_1v80/capacitance/A"])
    found = run(kit, engine)[INV_2]

    assert len(engine.calls) == 1
    assert found.failures and not found.rounds and not found.written


def test_failed_leakage_job_runs_no_round(kit):
    engine = Engine(bilinear, fails=[f"{INV_2}/tt_025C_1v80/leakage"])
    found = run(kit, engine)[INV_2]

    assert len(engine.calls) == 1
    assert found.failures and not found.rounds and not found.written and not found.leakage


# holds

def test_a_point_that_did_not_settle_runs_again_with_a_doubled_hold(kit):
    smallest = 0.0005
    engine = Engine(bilinear, settles=lambda slew, load, hold: load > smallest or hold >= 4)
    found = run(kit, engine)[INV_2]
    arc = found.cell.arcs[0]

    assert found.written and not found.failures
    holds = {key[2:]: value["hold"] for key, value in found.values.items()}
    assert all(hold == (4 if load == smallest else 1) for (slew, load), hold in holds.items())

    # round 0 at hold 1, its smallest loads at 2 and at 4
    names = [job.name.removeprefix(f"{INV_2}/tt_025C_1v80/{arc.name}/state0/") for jobs in engine.calls for job in jobs
             if "/state0/" in job.name]
    assert names == ["round0", "round0/hold2", "round0/hold4"]
    smallest_points = sum(load == smallest for _, load in holds)
    assert found.doublings == 2 * smallest_points
    assert found.transients == 49 + 84 + 2 * smallest_points + 1


def test_a_point_that_never_settles_fails_its_cell_after_the_last_doubling(kit):
    engine = Engine(bilinear, settles=lambda slew, load, hold: load > 0.0005)
    found = run(kit, engine)[INV_2]

    assert not found.written and len(found.failures) == 1
    assert "with its hold 16 times the first" in found.failures[0]

    # the round, then four doublings
    assert len(engine.calls) == 1 + 1 + 4
    assert not found.rounds


# side states

@pytest.mark.parametrize("values, chosen", [([2.0, 3.0], 3.0), ([3.0, 2.0], 3.0), ([2.0, 2.0], 2.0), ([1.0, 4.0, 2.0], 4.0)])
def test_slowest_side_state_in_either_order(values, chosen):
    assert characterise.slowest(values) == chosen


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf], [None, 1.0], [True, 1.0]])
def test_slowest_of_no_value_or_a_value_that_is_not_finite_fails(values):
    with pytest.raises(cell_table.CellTableError):
        characterise.slowest(values)


def test_every_side_state_of_the_table_switches_its_arc_with_its_sense():
    for cell in cell_table.load().values():
        characterise.check_senses(cell)


@pytest.mark.parametrize("arc, state", [(2, {"A0": 1, "A1": 0}), (3, {"A0": 0, "A1": 1}), (2, {"A0": 1, "A1": 1}),
                                        (0, {"S": 1, "A1": 0})])
def test_a_side_state_that_does_not_give_the_sense_fails(arc, state):
    mux = cell_table.load()[MUX2_1]
    changed = list(mux.arcs)
    changed[arc] = dataclasses.replace(changed[arc], side_states=(tuple(sorted(state.items())),))
    with pytest.raises(cell_table.CellTableError, match="not (positive|negative)_unate"):
        characterise.check_senses(dataclasses.replace(mux, arcs=tuple(changed)))


def test_mux2_1_tables_hold_the_slowest_state_of_each_entry(kit):
    found = run(kit, Engine(bilinear, states=crossing_states), [MUX2_1])[MUX2_1]
    a0, a1, select, select_negative = found.cell.arcs

    assert found.written and not found.failures
    for name in cell_table.TABLES:
        table = found.table(a0, name)
        for x, row in zip(found.index_1, table):
            for y, value in zip(found.index_2, row):
                low, high = found.states(a0, name, x, y)
                assert value == max(low, high)
                assert value == pytest.approx(expected(bilinear, name, x, y) * max(1.0, 1 + 0.2 * (x - 0.2)), rel=1e-9)

        # A1 high wins above 0.2 ns, and the first state wins the ties below
        above = sum(x > 0.2 for x in found.index_1) * len(found.index_2)
        assert found.winners(a0, name) == [len(found.index_1) * len(found.index_2) - above, above]
        assert 0 < above < len(found.index_1) * len(found.index_2)

        # one state each for the select groups, and A1 is the same in both of its states
        assert found.winners(select, name) == [len(found.index_1) * len(found.index_2)]
        assert found.winners(a1, name)[1] == 0


def test_mux2_1_runs_one_circuit_for_each_arc_and_side_state(kit):
    engine = Engine(bilinear)
    run(kit, engine, [MUX2_1])
    names = [job.name.removeprefix(f"{MUX2_1}/tt_025C_1v80/") for job in engine.calls[1]]
    assert names == ["A0_X_positive_unate/state0/round0", "A0_X_positive_unate/state1/round0",
                     "A1_X_positive_unate/state0/round0", "A1_X_positive_unate/state1/round0",
                     "S_X_positive_unate/state0/round0", "S_X_negative_unate/state0/round0"]
    sides = [dict(SIDE.findall(job.deck)) for job in engine.calls[1]]
    assert sides == [{"a1": "0", "s": "0"}, {"a1": "1.8", "s": "0"}, {"a0": "0", "s": "1.8"}, {"a0": "1.8", "s": "1.8"},
                     {"a0": "0", "a1": "1.8"}, {"a0": "1.8", "a1": "0"}]


def test_longest_circuits_run_first(kit):
    header, _ = kit
    engine = Engine(bends)
    runs = run(kit, engine, [INV_2, MUX2_1])
    for batch in engine.calls[1:]:
        steps = [sum(float(stop) / float(step) for stop, step in zip(STOPS.findall(job.deck), dict(job.options)["steps"]))
                 * (12 if MUX2_1 in job.name else 2) for job in batch]
        assert steps == sorted(steps, reverse=True) and len(set(steps)) > 1
    assert engine.calls[1][0].name.startswith(MUX2_1)


def test_a_failed_side_state_fails_the_cell_and_is_never_filled(kit):
    engine = Engine(bilinear, fails=[f"{MUX2_1}/tt_025C_1v80/A0_X_positive_unate/state1/round0"])
    found = run(kit, engine, [MUX2_1])[MUX2_1]
    a0 = found.cell.arcs[0]

    assert len(found.failures) == 1 and not found.written and not found.rounds
    assert any(key[:2] == (a0.name, 0) for key in found.values)
    assert not any(key[:2] == (a0.name, 1) for key in found.values)
    with pytest.raises(cell_table.CellTableError, match="side state"):
        found.table(a0, "cell_rise")


# pin capacitance

def test_rising_charge_is_negative_source_current():
    value = characterise.reduce_capacitance(Reader({"charge_rise": [-9e-15], "charge_fall": [7.2e-15]}), {"vdd": 1.8})
    assert value == pytest.approx({"rise": 5e-15, "fall": 4e-15}, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(9e-15, 7.2e-15), (-9e-15, -7.2e-15), (0.0, 7.2e-15), (-9e-15, 0.0),
                                        (math.nan, 7.2e-15)])
def test_capacitance_that_is_not_positive_fails(rise, fall):
    with pytest.raises(arcs.ArcError, match="not both positive"):
        characterise.reduce_capacitance(Reader({"charge_rise": [rise], "charge_fall": [fall]}), {"vdd": 1.8})


def test_missing_charge_fails():
    with pytest.raises(LookupError):
        characterise.reduce_capacitance(Reader({"charge_rise": [-9e-15]}), {"vdd": 1.8})


@pytest.mark.parametrize("name, pin, expected", [
    (MUX2_1, "A0", {"a1": "0", "s": "0"}),
    (MUX2_1, "A1", {"a0": "0", "s": "1.8"}),
    (MUX2_1, "S", {"a0": "0", "a1": "1.8"}),
    (NAND2_1, "A", {"b": "1.8"}),
    (NAND2_1, "B", {"a": "1.8"}),
])
def test_capacitance_holds_the_first_side_state_of_the_first_arc(kit, name, pin, expected):
    header, kit_cells = kit
    job = characterise.capacitance_job(cell_table.load()[name], pin, header, corners.KIT_REFERENCE,
                                       characterise.capacitance_slew(kit_cells[name]))
    assert dict(SOURCES.findall(job.deck)) == expected


@pytest.mark.slow
def test_capacitance_of_a_made_up_input_by_hand(kit, simulator, monkeypatch):
    header, kit_cells = kit
    cell = cell_table.Cell(MADE_UP, ("A",), {"Y": "(!A)"}, (cell_table.Arc("A", "Y", "negative_unate", "combinational"),))
    monkeypatch.setattr(kit_module, "cell_subckt", lambda name: RC_INPUT)
    job = characterise.capacitance_job(cell, "A", header, corners.KIT_REFERENCE,
                                       characterise.capacitance_slew(kit_cells[INV_2]))
    result = simulator.run([job])[0]
    assert result.ok, result.error

    # the 80 ps lag leaves under 1e-4 of the charge outside either window, and 0.45% past half the fall window
    assert result.value["rise"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert result.value["fall"] == pytest.approx(2e-15, rel=1e-3, abs=0)


# stimulus choices

def test_steps_follow_the_largest_load_of_the_kit_grid(kit):
    header, kit_cells = kit
    started = characterise.start(cell_table.load()[INV_2], kit_cells[INV_2])
    assert started.largest_load == kit_cells[INV_2].index_2[-1] == max(kit_cells[INV_2].index_2)
    job = characterise.round_jobs(started, header, corners.KIT_REFERENCE, 0)[0][-1]
    point = arcs.Point(kit_cells[INV_2].index_1[0], kit_cells[INV_2].index_2[-1])
    step = arcs.timing(header, point, kit_cells[INV_2].index_2[-1])["step"]
    assert arcs.printed(step) in dict(job.options)["steps"]


def test_capacitance_ramp_is_the_middle_of_the_kit_grid(kit):
    header, kit_cells = kit
    index_1 = kit_cells[INV_2].index_1
    assert characterise.capacitance_slew(kit_cells[INV_2]) == index_1[3] == sorted(index_1)[len(index_1) // 2]
    job = characterise.capacitance_job(cell_table.load()[INV_2], "A", header, corners.KIT_REFERENCE, index_1[3])
    assert f" {arcs.printed(index_1[3] * 1e-9 / 0.6)} " in job.deck
