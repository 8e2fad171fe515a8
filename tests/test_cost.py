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


def figures(delay):
    return {"cell_rise": delay, "cell_fall": 20e-12, "rise_transition": 30e-12, "fall_transition": 40e-12}


def table(*delays):
    return {name: [figures(delay)[name] for delay in delays] for name in cost.COMPARED}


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
