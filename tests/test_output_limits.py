import math

import pytest

from urchin_ring.cells import grid, groups
from urchin_ring.liberty.writer import WriterError

SLEWS = [0.01, 0.2, 0.9, 1.5]
LOADS = [0.001, 0.01, 0.05, 0.2]
LIMIT = 1.5


def table(function, slews=SLEWS, loads=LOADS):
    return [[function(x, y) for y in loads] for x in slews]


def steep(x, y):
    """Corners all differ and the slope in load grows with slew."""
    return 0.05 + 0.3 * x + 4 * y + 6 * x * y


def gentle(x, y):
    """1.25 at the grid's far corner."""
    return 0.05 + 0.2 * x + 1.5 * y + 2 * x * y


def worst(slews, loads, rows, load, limit=LIMIT):
    """The largest transition at one load over a fine sweep of slews up to the limit, by the grid's own interpolation."""
    sweep = [slews[0] + (limit - slews[0]) * step / 500 for step in range(501)]
    return max(grid.bilinear(slews, loads, rows, x, load) for x in sweep + [x for x in slews if x <= limit])


def crossing(slews, loads, rows, limit=LIMIT):
    """The load at which the sweep first passes the limit, by bisection."""
    low, high = loads[0], loads[-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(slews, loads, rows, middle, limit) <= limit else (low, middle)
    return low


# crossings

def test_crossing_at_the_largest_slew():
    rows = table(steep)
    load, setter = groups.max_capacitance(SLEWS, LOADS, [("A to Y rise_transition", rows)], LIMIT)

    # 0.05 + 0.45 + 13 y = 1.5
    assert load == pytest.approx(1 / 13, rel=1e-6)
    assert load <= 1 / 13
    assert setter == ("A to Y rise_transition", 1.5)
    assert worst(SLEWS, LOADS, rows, load) <= LIMIT
    assert worst(SLEWS, LOADS, rows, load * (1 + 1e-6)) > LIMIT


def test_value_just_inside_the_limit_keeps_the_largest_load():
    rows = table(gentle)
    rows[-1][-1] = LIMIT
    assert groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT) == (0.2, None)


def test_value_at_the_limit_on_an_inner_load_is_inside():
    rows = table(gentle)
    rows[-1] = [1.0, LIMIT, 1.2, 1.4]
    assert groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT) == (0.2, None)


def test_value_at_the_limit_on_the_smallest_load_is_inside():
    rows = table(gentle)
    rows[-1] = [LIMIT, 1.6, 1.7, 1.8]
    assert groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT) == (0.001, ("rise", 1.5))


def test_value_just_past_the_limit_in_the_last_interval():
    rows = table(gentle)
    rows[-1][-1] = LIMIT + 1e-6
    load, setter = groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT)

    # from 0.575 ns at 0.05 pF to 1.500001 ns at 0.2 pF
    assert 0.05 < load < 0.2
    assert load == pytest.approx(0.05 + 0.15 * 0.925 / 0.925001, rel=1e-6)
    assert setter == ("rise", 1.5)
    assert worst(SLEWS, LOADS, rows, load) <= LIMIT < worst(SLEWS, LOADS, rows, load * (1 + 1e-6))
    assert worst(SLEWS, LOADS, rows, load) <= LIMIT < worst(SLEWS, LOADS, rows, load * (1 + 1e-6))


def test_rise_sets_the_limit():
    rise = table(steep)
    fall = table(lambda x, y: 0.04 + 0.25 * x + 3 * y + 5 * x * y)
    load, setter = groups.max_capacitance(SLEWS, LOADS, [("rise", rise), ("fall", fall)], LIMIT)
    assert setter == ("rise", 1.5)
    assert load == pytest.approx(1 / 13, rel=1e-6)


def test_fall_sets_the_limit():
    rise = table(lambda x, y: 0.04 + 0.25 * x + 3 * y + 5 * x * y)
    fall = table(steep)
    load, setter = groups.max_capacitance(SLEWS, LOADS, [("rise", rise), ("fall", fall)], LIMIT)
    assert setter == ("fall", 1.5)
    assert load == pytest.approx(1 / 13, rel=1e-6)


def test_table_under_the_limit_keeps_the_largest_load_exactly():
    # the last segment, solved for 1.5, would give 0.2556
    rows = table(gentle)
    assert max(row[-1] for row in rows) < LIMIT
    assert groups.max_capacitance(SLEWS, LOADS, [("rise", rows), ("fall", rows)], LIMIT) == (0.2, None)


def test_first_crossing_of_a_row_that_falls_back():
    rows = table(steep)
    rows[-1] = [1.0, 1.6, 1.2, 1.4]
    load, _ = groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT)
    assert load == pytest.approx(0.001 + 0.009 * 0.5 / 0.6, rel=1e-6)


def test_crossing_at_an_inner_slew():
    # the middle row crosses first, the last row stays under
    rows = table(lambda x, y: 0.05 + 4 * y)
    rows[2] = [0.5, 0.9, 1.3, 1.9]
    load, setter = groups.max_capacitance(SLEWS, LOADS, [("fall", rows)], LIMIT)
    assert setter == ("fall", 0.9)
    assert load == pytest.approx(0.05 + 0.15 * 0.2 / 0.6, rel=1e-6)


# off the grid in both axes

SLEWS_PAST = [0.01, 0.3, 1.2, 2.0]
LOADS_LONG = [0.002, 0.02, 0.08, 0.15, 0.3]


def corners_differ(x, y):
    return 0.03 + 0.2 * x + 1.5 * y + 3 * x * y + 0.1 * x * x + 2 * y * y


def test_limit_off_the_grid_in_both_axes():
    rows = table(corners_differ, SLEWS_PAST, LOADS_LONG)
    corners = [rows[0][0], rows[0][-1], rows[-1][0], rows[-1][-1]]
    assert len(set(corners)) == 4
    load, setter = groups.max_capacitance(SLEWS_PAST, LOADS_LONG, [("rise", rows)], LIMIT)

    # set by the row interpolated at 1.5 ns, between the grid's 1.2 and 2.0, and between loads 0.08 and 0.15
    assert setter == ("rise", 1.5)
    assert 0.08 < load < 0.15
    assert load == pytest.approx(crossing(SLEWS_PAST, LOADS_LONG, rows), rel=1e-6)
    assert worst(SLEWS_PAST, LOADS_LONG, rows, load) <= LIMIT < worst(SLEWS_PAST, LOADS_LONG, rows, load * (1 + 1e-6))

    # the grid row at 2.0 ns is past the limit there, but no input slew reaches it
    assert grid.bilinear(SLEWS_PAST, LOADS_LONG, rows, 2.0, load) > LIMIT


def test_limit_in_the_last_load_interval_off_the_slew_grid():
    rows = table(lambda x, y: 0.03 + 0.2 * x + 1.5 * y + 2 * x * y + 0.1 * x * x, SLEWS_PAST, LOADS_LONG)
    assert len({rows[0][0], rows[0][-1], rows[-1][0], rows[-1][-1]}) == 4
    load, setter = groups.max_capacitance(SLEWS_PAST, LOADS_LONG, [("fall", rows)], LIMIT)
    assert setter == ("fall", 1.5)
    assert 0.15 < load < 0.3
    assert load == pytest.approx(crossing(SLEWS_PAST, LOADS_LONG, rows), rel=1e-6)


def test_rows_past_the_input_limit_are_not_read():
    rows = table(lambda x, y: 0.05 + 0.3 * x + 2 * y, SLEWS_PAST, LOADS_LONG)
    rows[-1] = [value + 5 for value in rows[-1]]
    assert groups.max_capacitance(SLEWS_PAST, LOADS_LONG, [("rise", rows)], 1.2) == (0.3, None)


def test_written_limit_is_rounded_down():
    rows = table(steep)
    load, _ = groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT)
    assert load == 0.07692307
    assert load < 1 / 13


# over the limit at the smallest load

def test_over_the_limit_at_the_smallest_load():
    rows = table(steep)
    rows[-1][0] = LIMIT + 1e-6
    with pytest.raises(groups.OverLimit) as raised:
        groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT)
    assert raised.value.figures == {"table": "rise", "slew": 1.5, "load": 0.001, "transition": LIMIT + 1e-6,
                                    "max_transition": LIMIT}


@pytest.mark.parametrize("order", [1, -1])
def test_over_the_limit_names_the_worst_table(order):
    rise, fall = table(steep), table(steep)
    rise[-1][0], fall[-1][0] = 1.7, 1.6
    tables = [("rise", rise), ("fall", fall)][::order]
    with pytest.raises(groups.OverLimit) as raised:
        groups.max_capacitance(SLEWS, LOADS, tables, LIMIT)
    assert (raised.value.figures["table"], raised.value.figures["transition"]) == ("rise", 1.7)


@pytest.mark.parametrize("order", [1, -1])
def test_earliest_crossing_wins_in_either_order(order):
    early, late = table(steep), table(lambda x, y: 0.05 + 0.3 * x + 4 * y + 5 * x * y)
    tables = [("early", early), ("late", late)][::order]
    load, setter = groups.max_capacitance(SLEWS, LOADS, tables, LIMIT)
    assert setter == ("early", 1.5)
    assert load == pytest.approx(1 / 13, rel=1e-6)


# garbled input

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "1.2", True])
def test_value_that_is_not_a_finite_number_fails(value):
    rows = table(steep)
    rows[1][2] = value
    with pytest.raises(WriterError):
        groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT)


def test_short_row_fails():
    rows = table(steep)
    rows[2] = rows[2][:-1]
    with pytest.raises(WriterError, match="not 4 by 4"):
        groups.max_capacitance(SLEWS, LOADS, [("rise", rows)], LIMIT)


def test_missing_row_fails():
    with pytest.raises(WriterError, match="not 4 by 4"):
        groups.max_capacitance(SLEWS, LOADS, [("rise", table(steep)[:-1])], LIMIT)


def test_grid_below_max_transition_fails():
    slews = [0.01, 0.2, 0.9, 1.4999999]
    with pytest.raises(WriterError, match="largest slew"):
        groups.max_capacitance(slews, LOADS, [("rise", table(steep, slews))], LIMIT)


@pytest.mark.parametrize("limit", [0.0, -1.0, math.nan, math.inf, None])
def test_max_transition_that_is_not_above_zero_fails(limit):
    with pytest.raises(WriterError):
        groups.max_capacitance(SLEWS, LOADS, [("rise", table(steep))], limit)


def test_max_transition_below_the_smallest_slew_fails():
    with pytest.raises(WriterError, match="smallest slew"):
        groups.max_capacitance(SLEWS, LOADS, [("rise", table(steep))], 0.005)


def test_load_grid_from_zero_fails():
    loads = [0.0, 0.01, 0.05, 0.2]
    with pytest.raises(WriterError, match="smallest load"):
        groups.max_capacitance(SLEWS, loads, [("rise", table(steep, SLEWS, loads))], LIMIT)


def test_unordered_grid_fails():
    loads = [0.001, 0.05, 0.01, 0.2]
    with pytest.raises(grid.GridError):
        groups.max_capacitance(SLEWS, loads, [("rise", table(steep, SLEWS, loads))], LIMIT)


def test_no_table_fails():
    with pytest.raises(WriterError, match="no transition table"):
        groups.max_capacitance(SLEWS, LOADS, [], LIMIT)
