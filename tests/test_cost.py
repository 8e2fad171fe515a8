import pytest

from urchin_ring.cells import cost
from urchin_ring.cells.cost import CostError

LOG = """
No. of Data Rows : 3101
delay_in_rise       =  9.279898e-12 targ=  3.761325e-11 trig=  2.833335e-11
delay_in_fall       =  1.500775e-11 targ=  1.947778e-10 trig=  1.797700e-10
slew_rise           =  8.659970e-12 targ=  1.999844e-10 trig=  1.913244e-10
slew_fall           =  3.562094e-12 targ=  3.952275e-11 trig=  3.596065e-11
out_start           =  1.800000e+00
out_high_input      =  -7.230777e-06
out_end             =  1.800000e+00
charge_first        =  -5.468306e-15 from=  2.000000e-11 to=  1.768330e-10
charge_second       =  -1.203470e-14 from=  1.768330e-10 to=  3.353300e-10
tail_first          =  -1.512000e-20 from=  1.611330e-10 to=  1.768330e-10
tail_second         =  -2.017000e-20 from=  3.196300e-10 to=  3.353300e-10
"""


def figures(delay, charge=8e-15):
    return {"cell_rise": delay, "cell_fall": 20e-12, "rise_transition": 30e-12, "fall_transition": 40e-12,
            "rise_charge": 5e-15, "fall_charge": charge}


def table(*delays, charge=8e-15):
    return {name: [figures(delay, charge)[name] for delay in delays] for name in cost.COMPARED}


def test_meas_lines_are_read():
    values = cost.read_meas(LOG)
    assert values["delay_in_fall"] == 1.500775e-11
    assert values["out_high_input"] == -7.230777e-06
    assert set(values) == set(cost.arcs.FIGURES)


def test_missing_meas_line_fails():
    with pytest.raises(CostError, match="no measurement of slew_fall"):
        cost.read_meas(LOG.replace("slew_fall   ", "Error: measure slew_fall failed"))


def test_garbled_meas_line_fails():
    with pytest.raises(CostError, match="unreadable or repeated"):
        cost.read_meas(LOG.replace("=  3.562094e-12", "=  3.56209#e-12"))


def test_agreement_just_inside_and_past_the_relative_limit():
    inside = cost.agreement(table(100e-12), [figures(100e-12 * 1.00499)])
    assert inside[1:3] == ("cell_rise", 0) and inside[0] <= 1
    past = cost.agreement(table(100e-12), [figures(100e-12 * 1.00501)])
    assert past[1] == "cell_rise" and past[0] > 1


def test_agreement_just_inside_and_past_the_absolute_limit():
    assert cost.agreement(table(10e-12), [figures(10e-12 + 0.099e-12)])[0] <= 1
    assert cost.agreement(table(10e-12), [figures(10e-12 + 0.101e-12)])[0] > 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_agreement_names_the_worst_point_in_either_order(order):
    delays = [[100e-12, 100.2e-12], [200e-12, 203e-12]]
    reference = table(*(delays[index][0] for index in order))
    points = [figures(delays[index][1]) for index in order]
    share, name, index, engine_value, point_value = cost.agreement(reference, points)
    assert (name, index, engine_value, point_value) == ("cell_rise", order.index(1), 200e-12, 203e-12)
    assert share == pytest.approx(3.0)


def test_agreement_without_a_comparable_value_fails():
    with pytest.raises(CostError, match="cannot be compared"):
        cost.agreement(table(10e-12), [figures(float("nan"))])


def test_every_figure_of_the_arc_is_compared():
    assert set(cost.COMPARED) == set(cost.LIMITS) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                      "rise_charge", "fall_charge"}


def test_charge_just_inside_and_past_the_relative_limit():
    inside = cost.agreement(table(100e-12), [figures(100e-12, 8e-15 * 1.00499)])
    assert inside[1:3] == ("fall_charge", 0) and inside[0] <= 1
    past = cost.agreement(table(100e-12), [figures(100e-12, 8e-15 * 1.00501)])
    assert past[1] == "fall_charge" and past[0] > 1
    below = cost.agreement(table(100e-12), [figures(100e-12, 8e-15 * 0.99499)])
    assert below[1] == "fall_charge" and below[0] > 1


def test_charge_just_inside_and_past_the_absolute_limit():
    assert cost.agreement(table(10e-12, charge=0.1e-15), [figures(10e-12, 0.1e-15 + 0.99e-18)])[0] <= 1
    assert cost.agreement(table(10e-12, charge=0.1e-15), [figures(10e-12, 0.1e-15 + 1.01e-18)])[0] > 1


def test_charge_is_not_held_to_the_timing_floor():
    # 0.1 ps as a charge would pass any difference under 0.1 pC
    assert cost.agreement(table(100e-12, charge=1e-15), [figures(100e-12, 2e-15)])[0] > 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_charge_names_the_worst_point_in_either_order(order):
    charges = [[8e-15, 8.01e-15], [10e-15, 10.2e-15]]
    reference = {name: [figures(100e-12, charges[index][0])[name] for index in order] for name in cost.COMPARED}
    points = [figures(100e-12, charges[index][1]) for index in order]
    share, name, index, engine_value, point_value = cost.agreement(reference, points, cost.CHARGES)
    assert (name, index, engine_value, point_value) == ("fall_charge", order.index(1), 10e-15, 10.2e-15)
    assert share == pytest.approx(4.0)


def test_timing_only_leaves_the_charges_out():
    assert cost.agreement(table(100e-12), [figures(100e-12, 16e-15)], cost.TIMING)[0] == 0


def test_charge_without_a_comparable_value_fails():
    with pytest.raises(CostError, match="fall_charge cannot be compared"):
        cost.agreement(table(10e-12), [figures(10e-12, float("nan"))])


def test_point_unsettled_in_either_run_fails():
    points = [cost.arcs.Point(0.01, 0.0005), cost.arcs.Point(1.5, 0.2)]
    cost.unsettled([1, 1], [1, 1], points)
    with pytest.raises(CostError, match="slew 1.5 ns, load 0.2 pF did not settle in its hold .engine 0, alone 1"):
        cost.unsettled([1, 0], [1, 1], points)
    with pytest.raises(CostError, match="slew 0.01 ns, load 0.0005 pF did not settle in its hold .engine 1, alone 0"):
        cost.unsettled([1, 1], [0, 1], points)


def settled(values):
    return values | {"settled": 1}


def test_compare_gives_the_worst_of_each_kind():
    points = [cost.arcs.Point(0.01, 0.0005), cost.arcs.Point(1.5, 0.2)]
    reference = table(100e-12, 200e-12) | {"settled": [1, 1]}
    alone = [settled(figures(100.1e-12, 8.02e-15)), settled(figures(200e-12, 8.01e-15))]
    worst = cost.compare(reference, alone, points)
    assert (worst["timing"]["figure"], worst["timing"]["slew"], worst["timing"]["unit"]) == ("cell_rise", 0.01, "s")
    assert (worst["charge"]["figure"], worst["charge"]["slew"], worst["charge"]["unit"]) == ("fall_charge", 0.01, "C")
    assert worst["charge"]["relative_difference"] == pytest.approx(0.0025)


def test_compare_fails_on_a_charge_past_its_limit():
    points = [cost.arcs.Point(1.5, 0.2)]
    with pytest.raises(CostError, match="fall_charge at slew 1.5 ns, load 0.2 pF is 8e-15 C in the engine and "
                                        "8.0401e-15 C alone, past 0.5% or 1e-18 C"):
        cost.compare(table(100e-12) | {"settled": [1]}, [settled(figures(100e-12, 8.0401e-15))], points)


def test_compare_fails_on_a_delay_past_its_limit():
    points = [cost.arcs.Point(1.5, 0.2)]
    with pytest.raises(CostError, match="cell_rise at slew 1.5 ns, load 0.2 pF is 1e-10 s in the engine and "
                                        "1.00501e-10 s alone, past 0.5% or 1e-13 s"):
        cost.compare(table(100e-12) | {"settled": [1]}, [settled(figures(100.501e-12))], points)


def test_compare_fails_on_an_unsettled_point():
    with pytest.raises(CostError, match="did not settle"):
        cost.compare(table(100e-12) | {"settled": [0]}, [settled(figures(100e-12))], [cost.arcs.Point(1.5, 0.2)])
