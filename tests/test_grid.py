import math

import pytest

from urchin_ring.cells import grid
from urchin_ring.cells.grid import GridError, Miss
from urchin_ring.liberty import writer

INDEX_1 = (1.0, 2.0, 4.0)
INDEX_2 = (10.0, 20.0, 50.0)

# no cell of this table is bilinear, and no two corners of a cell are equal
VALUES = ((1.0, 2.0, 7.0),
          (3.0, 5.0, 6.0),
          (4.0, 11.0, 13.0))


def table_at(x, y):
    return grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def miss(x, y, simulated_s, error_s):
    return Miss(x, y, simulated_s, simulated_s + error_s)


# bilinear

def test_bilinear_at_grid_points():
    assert table_at(2.0, 20.0) == 5.0
    assert table_at(1.0, 50.0) == 7.0
    assert table_at(4.0, 10.0) == 4.0


def test_bilinear_off_grid_in_one_axis():
    assert table_at(1.5, 20.0) == pytest.approx(3.5)
    assert table_at(2.0, 12.5) == pytest.approx(3.5)
    assert table_at(3.0, 10.0) == pytest.approx(3.5)


def test_bilinear_off_grid_in_both_axes():
    # u = 0.25, v = 0.5 on corners 1, 2 (next y), 3 (next x), 5
    expected = 0.75 * 0.5 * 1.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 3.0 + 0.25 * 0.5 * 5.0
    assert expected == 2.125
    assert table_at(1.25, 15.0) == pytest.approx(2.125)


def test_bilinear_in_the_last_intervals():
    # u = 0.75, v = 0.25 on corners 5, 6 (next y), 11 (next x), 13
    expected = 0.25 * 0.75 * 5.0 + 0.25 * 0.25 * 6.0 + 0.75 * 0.75 * 11.0 + 0.75 * 0.25 * 13.0
    assert expected == 9.9375
    assert table_at(3.5, 27.5) == pytest.approx(9.9375)


def test_bilinear_at_the_last_grid_values():
    assert table_at(4.0, 50.0) == 13.0
    assert table_at(4.0, 35.0) == pytest.approx(12.0)
    assert table_at(3.0, 50.0) == pytest.approx(9.5)


@pytest.mark.parametrize("x, y", [(0.5, 20.0), (4.5, 20.0), (2.0, 5.0), (2.0, 60.0), (math.nan, 20.0)])
def test_bilinear_outside_the_grid_fails(x, y):
    with pytest.raises(GridError, match="outside"):
        table_at(x, y)


@pytest.mark.parametrize("values", [VALUES[:2], (VALUES[0], VALUES[1], VALUES[2][:2]), (VALUES[0], VALUES[1], VALUES[2] + (1.0,))])
def test_bilinear_table_of_the_wrong_shape_fails(values):
    with pytest.raises(GridError, match="3 by 3"):
        grid.bilinear(INDEX_1, INDEX_2, values, 2.0, 20.0)


@pytest.mark.parametrize("axis", [(1.0, 1.0, 4.0), (1.0, 4.0, 2.0), (4.0, 2.0, 1.0)])
def test_bilinear_axis_not_increasing_fails(axis):
    with pytest.raises(GridError, match="strictly increasing"):
        grid.bilinear(axis, INDEX_2, VALUES, 2.0, 20.0)
    with pytest.raises(GridError, match="strictly increasing"):
        grid.bilinear(INDEX_1, axis, VALUES, 2.0, 2.0)


@pytest.mark.parametrize("axis", [(1.0,), (1.0, math.nan, 4.0), (1.0, 2.0, math.inf)])
def test_bilinear_short_or_not_finite_axis_fails(axis):
    with pytest.raises(GridError, match="finite"):
        grid.bilinear(axis, INDEX_2, VALUES, 1.0, 20.0)


# midpoints

def test_midpoints_of_each_interval():
    assert grid.midpoints(INDEX_1) == [1.5, 3.0]
    assert grid.axis_midpoints(INDEX_1, (10.0, 20.0)) == [(1.5, 10.0), (1.5, 20.0), (3.0, 10.0), (3.0, 20.0),
                                                         (1.0, 15.0), (2.0, 15.0), (4.0, 15.0)]


def test_axis_midpoints_count_for_seven_by_seven():
    axis = [0.01 * 2 ** number for number in range(7)]
    points = grid.axis_midpoints(axis, axis)
    assert len(points) == 6 * 7 + 7 * 6 == 84
    assert len(set(points)) == 84
    assert not set(points) & {(x, y) for x in axis for y in axis}


def test_midpoints_are_rounded_to_seven_digits():
    assert (0.1 + 0.2) / 2 != 0.15
    assert grid.midpoints([0.1, 0.2]) == [0.15]
    assert grid.midpoints([1e-12, 2.2345678e-12]) == [1.617284e-12]


@pytest.mark.parametrize("axis", [[0.0531329, 0.122474], [0.000908275, 0.00131655], [0.650743, 1.075371, 1.5],
                                  [1.0 / 3, 2.0 / 3], [123.4567, 123.4568]])
def test_written_midpoint_is_the_simulated_one(axis):
    for point in grid.midpoints(axis):
        assert float(writer.number(point)) == point


# refinement, at 2.5 % and 1 ps

def test_refinement_just_past_the_share():
    assert grid.refinement(INDEX_1, INDEX_2, [miss(1.5, 20.0, 100e-12, 2.53e-12)]) == ([1.5], [])
    assert grid.refinement(INDEX_1, INDEX_2, [miss(1.5, 20.0, 100e-12, -2.53e-12)]) == ([1.5], [])


def test_refinement_just_inside_the_share():
    assert grid.refinement(INDEX_1, INDEX_2, [miss(1.5, 20.0, 100e-12, 2.47e-12)]) == ([], [])
    assert grid.refinement(INDEX_1, INDEX_2, [miss(1.5, 20.0, 100e-12, -2.47e-12)]) == ([], [])


def test_refinement_just_past_the_seconds():
    assert grid.refinement(INDEX_1, INDEX_2, [miss(1.5, 20.0, 20e-12, 1.01e-12)]) == ([1.5], [])


def test_refinement_just_inside_the_seconds():
    assert grid.refinement(INDEX_1, INDEX_2, [miss(1.5, 20.0, 20e-12, 0.99e-12)]) == ([], [])


def test_refinement_adds_to_the_axis_of_the_midpoint():
    misses = [miss(3.0, 10.0, 20e-12, 5e-12), miss(1.5, 50.0, 20e-12, 5e-12), miss(4.0, 35.0, 20e-12, 5e-12),
              miss(1.5, 20.0, 20e-12, 5e-12), miss(2.0, 15.0, 20e-12, 0.1e-12)]
    assert grid.refinement(INDEX_1, INDEX_2, misses) == ([1.5, 3.0], [35.0])


@pytest.mark.parametrize("x, y", [(1.25, 20.0), (1.5, 15.0), (2.0, 20.0), (1.5, 30.0)])
def test_refinement_of_a_point_off_the_axis_midpoints_fails(x, y):
    with pytest.raises(GridError, match="not an axis midpoint"):
        grid.refinement(INDEX_1, INDEX_2, [miss(x, y, 20e-12, 5e-12)])


# leave-out, at 5 % and 2 ps

def test_left_out_just_past_the_share():
    assert grid.left_out([miss(1.5, 20.0, 100e-12, 5.05e-12)])
    assert grid.left_out([miss(1.5, 20.0, 100e-12, -5.05e-12)])


def test_left_out_just_inside_the_share():
    assert not grid.left_out([miss(1.5, 20.0, 100e-12, 4.95e-12)])
    assert not grid.left_out([miss(1.5, 20.0, 100e-12, -4.95e-12)])


def test_left_out_just_past_the_seconds():
    assert grid.left_out([miss(1.5, 20.0, 20e-12, 2.02e-12)])


def test_left_out_just_inside_the_seconds():
    assert not grid.left_out([miss(1.5, 20.0, 20e-12, 1.98e-12)])


def test_left_out_by_any_one_miss():
    inside = miss(1.5, 20.0, 20e-12, 0.5e-12)
    past = miss(3.0, 20.0, 20e-12, 5e-12)
    assert grid.left_out([inside, past]) and grid.left_out([past, inside])
    assert not grid.left_out([inside])


@pytest.mark.parametrize("simulated_s, interpolated_s", [(math.nan, 20e-12), (20e-12, math.nan), (math.inf, 20e-12),
                                                         (20e-12, -math.inf)])
def test_value_that_is_not_finite_is_left_out(simulated_s, interpolated_s):
    assert grid.left_out([Miss(1.5, 20.0, simulated_s, interpolated_s)])
    assert grid.refinement(INDEX_1, INDEX_2, [Miss(1.5, 20.0, simulated_s, interpolated_s)]) == ([1.5], [])


# worst

def test_worst_picks_the_same_miss_in_both_orders():
    # 4 ps at 10 % is twice past both limits, 10 ps at 6 % only 1.2 times past the share
    double = miss(1.5, 20.0, 40e-12, 4e-12)
    lopsided = miss(3.0, 20.0, 10e-12 / 0.06, 10e-12)
    assert grid.worst([double, lopsided]) is double
    assert grid.worst([lopsided, double]) is double


def test_worst_picks_a_value_that_is_not_finite_in_both_orders():
    broken = Miss(1.5, 20.0, math.nan, 20e-12)
    finite = miss(3.0, 20.0, 20e-12, 5e-12)
    assert grid.worst([broken, finite]) is broken
    assert grid.worst([finite, broken]) is broken


def test_worst_of_nothing_fails():
    with pytest.raises(GridError):
        grid.worst([])


# share

def test_share_of_a_negative_simulated_value():
    assert Miss(1.5, 20.0, -10e-12, -9e-12).share == pytest.approx(0.1)
    assert Miss(1.5, 20.0, -10e-12, -11e-12).share == pytest.approx(-0.1)
    assert miss(1.5, 20.0, -20e-12, 1.01e-12).beyond(grid.REFINE_SHARE, grid.REFINE_S)


def test_share_of_a_zero_simulated_value():
    assert Miss(1.5, 20.0, 0.0, 1e-12).share == math.inf
    assert Miss(1.5, 20.0, 0.0, 0.0).share == 0.0
