import numpy as np
import pytest

from urchin_ring.simulation import measurements


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 2.0])
    assert measurements.crossings(time, values, 0.75, "rise") == pytest.approx([0.75, 3.1666666666])
    assert measurements.crossings(time, values, 0.75, "fall") == pytest.approx([1.25])


def test_crossings_reject_garbled_input():
    with pytest.raises(measurements.MeasureError):
        measurements.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measurements.MeasureError):
        measurements.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measurements.MeasureError):
        measurements.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_integral_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 2.0])
    assert measurements.integral(time, values, 0.5, 1.5) == pytest.approx(0.5 * 1.5 + 0.5 * 2.0)
    with pytest.raises(measurements.MeasureError):
        measurements.integral(time, values, 0.5, 2.5)


def settled_times(count=14, period=1e-9):
    return np.cumsum(np.full(count, period))


def test_settled_wave():
    verdict = measurements.judge(settled_times(), 1.75, 1.8)
    assert verdict.settled and verdict.action == "done"
    assert verdict.frequency == pytest.approx(1e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_past_the_limit_fails_in_both_directions(sign):
    periods = np.full(13, 1e-9)
    periods[-4:] *= 1 + sign * 0.00501
    verdict = measurements.judge(np.concatenate(([0.0], np.cumsum(periods))), 1.75, 1.8)
    assert not verdict.settled and verdict.action == "window"
    assert verdict.drift == pytest.approx(0.00501, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_just_inside_the_limit_settles_in_both_directions(sign):
    periods = np.full(13, 1e-9)
    periods[-4:] *= 1 + sign * 0.00499
    verdict = measurements.judge(np.concatenate(([0.0], np.cumsum(periods))), 1.75, 1.8)
    assert verdict.settled


def test_scatter_without_drift_halves_the_step():
    periods = np.full(13, 1e-9)
    periods[-8:] *= [1.02, 0.98, 1.0, 1.0, 1.0, 1.01, 0.99, 1.0]
    periods[-4:] += 0.006e-9
    verdict = measurements.judge(np.concatenate(([0.0], np.cumsum(periods))), 1.75, 1.8)
    assert not verdict.settled and verdict.action == "step"


@pytest.mark.parametrize("before, last", [
    ([1.02, 0.98, 1.0, 1.0], [1.01] * 4),
    ([1.0] * 4, [1.03, 0.99, 1.01, 1.01]),
], ids=["spread in the earlier group", "spread in the last group"])
def test_spread_of_either_group_halves_the_step(before, last):
    periods = np.array([1.0] * 5 + before + last) * 1e-9
    verdict = measurements.judge(np.concatenate(([0.0], np.cumsum(periods))), 1.75, 1.8)
    assert not verdict.settled and verdict.action == "step"
    assert verdict.drift == pytest.approx(0.01, rel=1e-6)
    assert verdict.scatter == pytest.approx(0.04, rel=1e-6)


def test_too_few_periods_fail():
    verdict = measurements.judge(settled_times(13), 1.75, 1.8)
    assert not verdict.settled and verdict.action == "window"
    with pytest.raises(measurements.MeasureError):
        verdict.frequency


def test_no_swing_fails():
    verdict = measurements.judge(settled_times(), 0.2, 1.8)
    assert not verdict.settled
    assert measurements.judge(settled_times(), 0.9 * 1.8 - 1e-6, 1.8).settled is False
    assert measurements.judge(settled_times(), 0.9 * 1.8 + 1e-6, 1.8).settled is True


def test_garbled_crossings_fail():
    with pytest.raises(measurements.MeasureError):
        measurements.judge([0.0, 2.0, 1.0], 1.75, 1.8)
    with pytest.raises(measurements.MeasureError):
        measurements.judge(settled_times(), float("nan"), 1.8)


def test_edge_time_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert measurements.edge_time(time, time, 0.1, 0.9) == pytest.approx(0.8)
    assert measurements.edge_time(time, 1 - time, 0.1, 0.9, "fall") == pytest.approx(0.8)
    with pytest.raises(measurements.MeasureError):
        measurements.edge_time(time, 0.5 * time, 0.1, 0.9)
