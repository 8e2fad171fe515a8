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
PROOF = re.compile(r"/proof(\d+)")
WIDTH = re.compile(r"(?m)^alter @vin\[pulse\] = \[ \S+ \S+ \S+ \S+ \S+ (\S+) \S+ \]$")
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

    def __init__(self, function, fails=(), states=one_state, settles=lambda slew, load, hold: True, moves=None,
                 resolves=lambda slew, load, step: True, lasts=lambda slew, load, width: True):
        self.function, self.fails, self.states, self.settles, self.calls = function, fails, states, settles, []
        self.resolves, self.lasts = resolves, lasts
        self.moves = moves or (lambda name, level, slew, load: 1.0)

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
                  "settled": [int(self.settles(*point, hold) and self.lasts(*point, float(width)))
                              for point, width in zip(points, WIDTH.findall(job.deck))]}
        steps = [float(step) for step in dict(job.options)["steps"]]
        value["resolved"] = [settled and int(self.resolves(*point, step))
                             for settled, point, step in zip(value["settled"], points, steps)]

        # proof runs move by the factor that their step level gives
        level = PROOF.search(job.name)
        if level:
            value = {name: [entry * self.moves(name, int(level[1]), *point) for entry, point in zip(values, points)]
                     if name != "settled" else values for name, values in value.items()}
        return Result(job, True, value, None, False, 0.5, None)


@pytest.fixture(scope="module")
def kit():
    return reader.read(reader.kit_liberty("tt_025C_1v80"), [INV_2, BUF_4, MUX2_1, NAND2_1])


def run(kit, engine, names=(INV_2,)):
    header, kit_cells = kit
    return characterise.characterise(engine, header, kit_cells, cell_table.load(), corners.KIT_REFERENCE, list(names))


def points_run(engine, name, kind="/round"):
    return sum(len(POINT.findall(job.deck)) for jobs in engine.calls for job in jobs
               if job.name.startswith(name) and kind in job.name)


# the step proof's 3 slews by 3 loads, at the step and at half of it
PROOF_POINTS = 9


def test_bilinear_table_needs_one_round(kit):
    engine = Engine(bilinear)
    found = run(kit, engine)[INV_2]
    _, kit_cells = kit

    assert len(engine.calls) == 3
    assert len(found.rounds) == 1
    assert (found.rounds[0]["add_1"], found.rounds[0]["add_2"]) == ([], [])
    assert found.index_1 == [grid.rounded(x) for x in kit_cells[INV_2].index_1]
    assert found.index_2 == [grid.rounded(y) for y in kit_cells[INV_2].index_2]
    assert found.written and not found.left_out and not found.failures
    assert found.capacitance == {"A": CAPACITANCE}
    assert found.leakage == [1e-12, 2e-12]

    # 7 by 7 grid points, 6 by 7 and 7 by 6 midpoints, one capacitance transient, and the proof at half the step
    assert found.transients == 49 + 84 + 1 + PROOF_POINTS


def test_bend_in_slew_refines_index_1_up_to_the_limit(kit):
    engine = Engine(bends)
    found = run(kit, engine)[INV_2]
    _, kit_cells = kit
    kit_index_2 = [grid.rounded(y) for y in kit_cells[INV_2].index_2]

    assert len(found.rounds) == grid.MAX_REFINEMENTS + 1
    assert len(engine.calls) == 1 + 1 + grid.MAX_REFINEMENTS + 1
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
    assert points_run(engine, INV_2) == simulated - PROOF_POINTS
    assert points_run(engine, INV_2, "/proof") == 2 * PROOF_POINTS
    assert found.transients == simulated + PROOF_POINTS + 1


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
    assert not any(job.name.startswith(BUF_4) for jobs in engine.calls[4:] for job in jobs)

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
    assert all(value["halvings"] == 0 for value in found.values.values()) and found.step_reruns == 0

    # round 0 and both proof steps at hold 1, their smallest loads at 2 and at 4
    names = [job.name.removeprefix(f"{INV_2}/tt_025C_1v80/{arc.name}/state0/") for jobs in engine.calls for job in jobs
             if "/state0/" in job.name]
    assert sorted(names) == sorted(f"{kind}{suffix}" for kind in ("proof0", "proof1", "round0")
                                   for suffix in ("", "/hold2", "/hold4"))
    assert names.index("round0") > max(names.index(f"proof{level}/hold4") for level in (0, 1))

    # the proof's smallest load, three slews at two steps
    smallest_points = sum(load == smallest for _, load in holds)
    assert found.doublings == 2 * (smallest_points - 3) + 2 * 6
    assert found.transients == 49 + 84 + 2 * smallest_points + 1 + PROOF_POINTS + 2 * 3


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
    names = [job.name.removeprefix(f"{MUX2_1}/tt_025C_1v80/") for job in engine.calls[2]]
    assert names == ["A0_X_positive_unate/state0/round0", "A0_X_positive_unate/state1/round0",
                     "A1_X_positive_unate/state0/round0", "A1_X_positive_unate/state1/round0",
                     "S_X_positive_unate/state0/round0", "S_X_negative_unate/state0/round0"]
    sides = [dict(SIDE.findall(job.deck)) for job in engine.calls[2]]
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

    # state 1 holds only the proof's points, none of its failed circuit
    proof = {(point.slew, point.load) for point in characterise.proof_points(found)}
    assert {key[2:] for key in found.values if key[:2] == (a0.name, 1)} == proof
    with pytest.raises(cell_table.CellTableError, match="side state"):
        found.table(a0, "cell_rise")


# least hold

def test_a_cell_that_settles_slowly_at_small_slews_starts_every_point_at_the_hold_its_proof_needed(kit):
    header, kit_cells = kit
    engine = Engine(bilinear, lasts=lambda slew, load, width: width >= 400e-12)
    found = run(kit, engine)[INV_2]

    # the proof's smallest slew needed four times its first hold
    first = arcs.timing(header, arcs.Point(found.index_1[0], found.index_2[0]), found.largest_load)
    assert found.least_s == pytest.approx(4 * first["width"] - first["ramp"], rel=1e-12)
    assert found.written and not any("/round" in job.name and "/hold" in job.name
                                     for jobs in engine.calls for job in jobs)
    proofs = [job.name.rsplit("/", 1)[1] for jobs in engine.calls for job in jobs if "/proof" in job.name]
    assert "hold4" in proofs and "hold8" not in proofs


def test_a_cell_whose_proof_settles_at_once_keeps_the_first_rule(kit):
    found = run(kit, Engine(bilinear))[INV_2]
    assert found.least_s == 0.0


def test_the_least_hold_is_the_longest_of_the_smallest_slew_in_either_order(kit):
    header, kit_cells = kit
    found = characterise.start(cell_table.load()[INV_2], kit_cells[INV_2])
    low, middle, high = characterise.proof_points(found)[:3]
    times = {point: arcs.timing(header, point, found.largest_load) for point in (low, middle, high)}
    for holds in ((2, 4, 1), (4, 2, 1)):
        for point, hold in zip((low, middle, high), holds):
            found.proof_values["A_Y_negative_unate", 0, 0, point.slew, point.load] = {"hold": hold}

        # a larger slew that needed more does not count
        slow = characterise.proof_points(found)[-1]
        found.proof_values["A_Y_negative_unate", 0, 0, slow.slew, slow.load] = {"hold": 16}
        longest = max(hold * times[point]["width"] - times[point]["ramp"] for point, hold in zip((low, middle, high), holds)
                      if hold > 1)
        assert characterise.least_hold(found, header) == pytest.approx(longest, rel=1e-12)
        found.proof_values.clear()


# step proof

def base_step(kit, slew, load, halvings=0):
    header, kit_cells = kit
    return arcs.timing(header, arcs.Point(slew, load), kit_cells[INV_2].index_2[-1], halvings=halvings)["step"]


def coarser_than(kit, at, halvings):
    """Resolves every point but one, which needs its step halved the given times past the cell's."""
    limit = base_step(kit, *at, halvings) * 1.01
    return lambda slew, load, step: (slew, load) != at or step <= limit


def off_the_proof(kit):
    _, kit_cells = kit
    return grid.rounded(kit_cells[INV_2].index_1[2]), grid.rounded(kit_cells[INV_2].index_2[2])


def test_a_table_point_whose_edge_spans_too_few_steps_runs_again_at_half_its_step(kit):
    at = off_the_proof(kit)
    engine = Engine(bilinear, resolves=coarser_than(kit, at, 2))
    found = run(kit, engine)[INV_2]

    assert found.written and found.halvings == 0 and found.step_reruns == 2 and found.doublings == 0
    halvings = {key[2:]: value["halvings"] for key, value in found.values.items()}
    assert halvings[at] == 2 and all(value == 0 for point, value in halvings.items() if point != at)
    assert all(value["hold"] == 1 for value in found.values.values())
    names = [job.name.rsplit("/", 2)[-2:] for jobs in engine.calls for job in jobs if "/round0/" in job.name]
    assert names == [["round0", "steps1"], ["round0", "steps2"]]


def test_a_point_that_never_resolves_fails_its_cell_past_the_last_halving(kit):
    at = off_the_proof(kit)
    found = run(kit, Engine(bilinear, resolves=lambda slew, load, step: (slew, load) != at))[INV_2]
    assert not found.written and len(found.failures) == 1
    assert f"did not settle or resolve their edges, the first at ({at[0]:g}, {at[1]:g})" in found.failures[0]
    assert "with its hold 1 times the first and its step halved 3 times" in found.failures[0]


def test_a_proof_point_that_spans_too_few_steps_runs_again_at_half_its_step_and_keeps_the_cell_step(kit):
    at = (0.01, 0.0005)
    engine = Engine(bilinear, resolves=coarser_than(kit, at, 1))
    found = run(kit, engine)[INV_2]

    # once at the cell's step, where the halved proof run already resolves it
    assert found.written and found.halvings == 0 and found.step_reruns == 1 and found.proofs[0]["held"]
    assert found.proof_values["A_Y_negative_unate", 0, 0, *at]["halvings"] == 1
    assert found.proof_values["A_Y_negative_unate", 0, 1, *at]["halvings"] == 1
    assert found.values["A_Y_negative_unate", 0, *at]["halvings"] == 1


def test_a_proof_point_that_never_resolves_fails_its_cell(kit):
    at = (0.01, 0.0005)
    found = run(kit, Engine(bilinear, resolves=lambda slew, load, step: (slew, load) != at))[INV_2]
    assert not found.written and len(found.failures) == 1 and not found.rounds and not found.proofs
    assert "/proof1/steps2: 1 points did not settle or resolve their edges, the first at (0.01, 0.0005)" in found.failures[0]

def moving(figure, share, levels=(0,), at=None):
    """figure at the step levels named is share above its value at every finer step, at one point or all."""
    def moves(name, level, slew, load):
        here = at is None or (slew, load) == at
        return 1 + share if name == figure and level in levels and here else 1.0
    return moves


def test_proof_points_are_three_slews_by_three_loads_of_the_kit_grid(kit):
    _, kit_cells = kit
    found = characterise.start(cell_table.load()[INV_2], kit_cells[INV_2])
    slews, loads = [grid.rounded(x) for x in kit_cells[INV_2].index_1], [grid.rounded(y) for y in kit_cells[INV_2].index_2]
    assert [(point.slew, point.load) for point in characterise.proof_points(found)] == \
        [(x, y) for x in (slews[0], slews[1], slews[6]) for y in (loads[0], loads[3], loads[6])]


def test_a_step_that_holds_is_kept_and_its_proof_points_are_not_run_again(kit):
    engine = Engine(bilinear, moves=moving("cell_rise", 0.0049))
    found = run(kit, engine)[INV_2]

    assert found.written and found.halvings == 0 and len(found.proofs) == 1
    proof = found.proofs[0]
    assert proof["held"] and proof["figure"] == "cell_rise" and proof["share_of_limit"] == pytest.approx(0.0049 / 1.0049 / 0.005)
    assert [job.name.rsplit("/", 1)[1] for job in engine.calls[1]] == ["proof1", "proof0"] or \
        sorted(job.name.rsplit("/", 1)[1] for job in engine.calls[1]) == ["proof0", "proof1"]
    assert points_run(engine, INV_2, "/proof") == 2 * PROOF_POINTS


@pytest.mark.parametrize("figure, share", [("cell_rise", 0.0051), ("fall_transition", -0.0051),
                                           ("rise_charge", 0.0051), ("fall_charge", -0.0051)])
def test_a_figure_just_past_the_limit_halves_the_step(kit, figure, share):
    engine = Engine(bilinear, moves=moving(figure, share))
    found = run(kit, engine)[INV_2]

    assert found.written and found.halvings == 1 and [proof["held"] for proof in found.proofs] == [False, True]
    assert found.proofs[0]["figure"] == figure and found.proofs[0]["share_of_limit"] == pytest.approx(abs(share) / (1 + share) / 0.005)

    # the second proof runs only the step halved twice, and the rounds run at half the step
    assert sorted(job.name.rsplit("/", 1)[1] for job in engine.calls[2]) == ["proof2"]
    first = min(float(step) for job in engine.calls[3] for step in dict(job.options)["steps"])
    assert all(float(step) >= first for jobs in engine.calls[1:] for job in jobs if "/proof0" in job.name
               for step in dict(job.options)["steps"])


def small(slew, load):
    return 5e-12 + 1e-12 * slew + 1e-9 * load


@pytest.mark.parametrize("share, halvings", [(0.0181, 0), (0.0183, 1)])
def test_a_small_delay_is_held_to_the_absolute_limit(kit, share, halvings):
    # cell_rise is 5.5105 ps at the smallest point, where 0.1 ps is 1.815%
    engine = Engine(small, moves=moving("cell_rise", share, at=(0.01, 0.0005)))
    found = run(kit, engine)[INV_2]
    assert found.halvings == halvings and found.proofs[0]["held"] == (halvings == 0)


@pytest.mark.parametrize("order", [(0.007, 0.009), (0.009, 0.007)])
def test_the_proof_names_the_point_that_moves_most_in_either_order(kit, order):
    _, kit_cells = kit
    found = characterise.start(cell_table.load()[INV_2], kit_cells[INV_2])
    points = characterise.proof_points(found)
    first, second = points[2], points[7]
    shares = {(first.slew, first.load): order[0], (second.slew, second.load): order[1]}
    for point in points:
        for level in (0, 1):
            moved = 1 + shares.get((point.slew, point.load), 0) if level == 0 else 1.0
            found.proof_values["A_Y_negative_unate", 0, level, point.slew, point.load] = {
                name: expected(bilinear, name, point.slew, point.load) * (moved if name == "cell_fall" else 1)
                for name in cell_table.TABLES} | {"rise_charge": 40e-15, "fall_charge": 3e-15, "hold": 1}
    proof = characterise.judge_step(found)

    worst = first if order[0] > order[1] else second
    assert (proof["slew"], proof["load"], proof["figure"]) == (worst.slew, worst.load, "cell_fall")
    assert not proof["held"] and proof["share_of_limit"] == pytest.approx(max(order) / (1 + max(order)) / 0.005)


def test_a_step_that_never_holds_fails_its_cell_after_the_last_halving(kit):
    # every halving moves cell_fall by 1%
    engine = Engine(bilinear, moves=lambda name, level, slew, load: 1.01 ** -level if name == "cell_fall" else 1.0)
    found = run(kit, engine)[INV_2]

    assert not found.written and not found.rounds and len(found.failures) == 1
    assert "the step is not proved: at 50 steps an edge" in found.failures[0]
    assert len(found.proofs) == arcs.MAX_STEP_HALVINGS + 1 and not any(proof["held"] for proof in found.proofs)
    assert not any("/round" in job.name for jobs in engine.calls for job in jobs)


def test_a_failed_proof_job_fails_its_cell_and_runs_no_round(kit):
    engine = Engine(bilinear, fails=[f"{INV_2}/tt_025C_1v80/A_Y_negative_unate/state0/proof1"])
    found = run(kit, engine)[INV_2]
    assert len(found.failures) == 1 and "made up" in found.failures[0]
    assert not found.rounds and not found.proofs and not found.written


def test_a_proof_value_that_is_not_finite_fails_its_cell(kit):
    engine = Engine(bilinear, moves=moving("rise_transition", math.nan, at=(0.01, 0.0005)))
    found = run(kit, engine)[INV_2]
    assert len(found.failures) == 1 and "step proof at 12.5 steps an edge" in found.failures[0]
    assert not found.rounds and not found.written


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
    job = characterise.round_jobs(started, header, corners.KIT_REFERENCE, 0)[0].job
    point = arcs.Point(kit_cells[INV_2].index_1[0], kit_cells[INV_2].index_2[-1])
    step = arcs.timing(header, point, kit_cells[INV_2].index_2[-1])["step"]
    assert arcs.printed(step) in dict(job.options)["steps"]


def test_capacitance_ramp_is_the_middle_of_the_kit_grid(kit):
    header, kit_cells = kit
    index_1 = kit_cells[INV_2].index_1
    assert characterise.capacitance_slew(kit_cells[INV_2]) == index_1[3] == sorted(index_1)[len(index_1) // 2]
    job = characterise.capacitance_job(cell_table.load()[INV_2], "A", header, corners.KIT_REFERENCE, index_1[3])
    assert f" {arcs.printed(index_1[3] * 1e-9 / 0.6)} " in job.deck
