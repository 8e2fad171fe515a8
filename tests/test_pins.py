import math

import numpy as np
import pytest
from conftest import Reader

from urchin_ring.simulation.corners import NOMINAL
from urchin_ring.simulation.engine import Job, Result
from urchin_ring.vco import pins
from urchin_ring.vco.pins import PinError

VDD = 1.8
PS = 1e-12


def sampled(knots, stop):
    """Piecewise-linear waveform sampled every picosecond, knots in ps."""
    time = np.arange(stop + 1) * PS
    times, values = zip(*knots)
    return time, np.interp(time, np.array(times) * PS, values)


# VCTRL step: levels of 16 periods of 200 ps, the step up at 3270 ps and down at 6520 ps, each over 50 ps

PERIOD = 200
SEGMENTS = ((70, 3270), (3320, 6520), (6570, 9770))
STOP = 9770
RISE_CHARGE, FALL_CHARGE = 3e-15, 2e-15


def square(rises, stop=STOP):
    """OUT crossing half the supply upwards at each rise and downwards half a period later, edges of 10 ps."""
    knots = [(0, 0.0)]
    for rise in rises:
        knots += [(rise - 5, 0.0), (rise + 5, VDD), (rise + PERIOD / 2 - 5, VDD), (rise + PERIOD / 2 + 5, 0.0)]
    return sampled(knots, stop)


def step_vectors(rises=range(100, STOP - PERIOD, PERIOD), rise_charge=RISE_CHARGE, fall_charge=FALL_CHARGE):
    time, out = square(rises)

    # triangles of charge at each step, drawn from the source going up and returned going down
    _, pulses = sampled([(0, 0.0), (3270, 0.0), (3295, -rise_charge / 25e-12), (3320, 0.0),
                         (6520, 0.0), (6545, fall_charge / 25e-12), (6570, 0.0)], STOP)

    # and a part that the ring draws each period, with no charge over a whole one
    ring = 20e-6 * np.sin(2 * math.pi * time / (PERIOD * PS))
    return {"time": time, "v(out)": out, "i(vctrl)": pulses + ring}


def step_options():
    return {"vdd": VDD, "swing": 0.1, "segments": tuple((begin * PS, end * PS) for begin, end in SEGMENTS)}


def test_vctrl_step_capacitance_is_charge_over_swing():
    found = pins.reduce_vctrl_step(Reader(step_vectors()), step_options())
    assert found["settled"] == 1
    assert found["rise_f"] == pytest.approx(30e-15, rel=1e-9, abs=0)
    assert found["fall_f"] == pytest.approx(20e-15, rel=1e-9, abs=0)
    assert found["bounds_s"] == pytest.approx([3100 * PS, 6500 * PS, 9500 * PS], rel=1e-9, abs=0)


def test_vctrl_step_with_a_drifting_period_is_not_settled():
    # the period grows by 2% a cycle through the second level
    rises, time = list(range(100, 3300, PERIOD)), 3300.0
    while time < 6520:
        rises.append(round(time))
        time += PERIOD * 1.02 ** (len(rises) - 16)
    rises += list(range(6600, STOP - PERIOD, PERIOD))
    found = pins.reduce_vctrl_step(Reader(step_vectors(rises)), step_options())
    assert found["settled"] == 0 and len(found["drifts"]) == 2
    assert found["drifts"][0] == pytest.approx(0.0, abs=1e-9) and found["drifts"][1] > 0.05


def group_periods(early, late):
    """Rising crossings of eight periods in two groups of four, each group of one period in ps."""
    rises = [0.0]
    for period in [early] * 4 + [late] * 4:
        rises.append(rises[-1] + period)
    return np.array(rises) * PS


def test_settling_is_judged_on_the_last_two_groups_of_the_segment():
    # a first level that drifts 10% over its early periods and then holds
    rises = np.concatenate(([0.0], np.cumsum([180.0] * 4 + [200.0] * 8))) * PS
    _, drift = pins.settled_rises(rises, -PS, rises[-1] + PS)
    assert drift == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("late, settled", [(200.0 * 1.0049, True), (200.0 * 1.0051, False), (200.0 / 1.0051, False)])
def test_settling_limit_is_half_a_percent(late, settled):
    _, drift = pins.settled_rises(group_periods(200.0, late), -PS, 3000 * PS)
    assert (drift < pins.measurements.DRIFT_LIMIT) is settled


def test_vctrl_step_segments_are_sixteen_periods():
    job = pins.vctrl_step_job(NOMINAL, "", 1e-9)
    segments = dict(job.options)["segments"]
    assert [end - begin for begin, end in segments] == pytest.approx([16e-9] * 3, rel=1e-12, abs=0)


class StepEngine:
    """Unsettled levels until the segments have been doubled enough times."""

    def __init__(self, needed):
        self.needed, self.jobs = needed, []

    def run(self, jobs):
        self.jobs += jobs
        doublings = len(self.jobs) - 1
        value = ({"settled": 1, "drifts": [0.0] * 3, "rise_f": 3e-14, "fall_f": 3e-14, "bounds_s": [1.0, 2.0, 3.0]}
                 if doublings >= self.needed else {"settled": 0, "drifts": [0.01]})
        return [Result(jobs[0], True, value, None, False, 1.0, None)]


def test_vctrl_step_doubles_the_segments_until_settled(monkeypatch):
    monkeypatch.setattr(pins, "vctrl_step_job", lambda corner, text, period, doublings=0: f"job{doublings}")
    engine = StepEngine(2)
    assert pins.vctrl_step(engine, NOMINAL, "", 1e-9)["segment_doublings"] == 2
    assert engine.jobs == ["job0", "job1", "job2"]


def test_vctrl_step_fails_after_its_last_doubling(monkeypatch):
    monkeypatch.setattr(pins, "vctrl_step_job", lambda corner, text, period, doublings=0: f"job{doublings}")
    engine = StepEngine(3)
    with pytest.raises(PinError, match="after 2 segment doublings"):
        pins.vctrl_step(engine, NOMINAL, "", 1e-9)
    assert len(engine.jobs) == 3


def test_vctrl_step_with_too_few_periods_is_not_settled():
    rises = list(range(100, 1500, PERIOD)) + list(range(3500, STOP - PERIOD, PERIOD))
    found = pins.reduce_vctrl_step(Reader(step_vectors(rises)), step_options())
    assert found == {"settled": 0, "drifts": [-1.0]}


@pytest.mark.parametrize("rise_charge, fall_charge", [(-RISE_CHARGE, FALL_CHARGE), (RISE_CHARGE, -FALL_CHARGE)])
def test_vctrl_step_negative_capacitance_fails(rise_charge, fall_charge):
    vectors = step_vectors(rise_charge=rise_charge, fall_charge=fall_charge)
    with pytest.raises(PinError, match="not both positive"):
        pins.reduce_vctrl_step(Reader(vectors), step_options())


# VCTRL by AC analysis

def ac(current):
    return pins.reduce_vctrl_ac(Reader({"i(vctrl)": np.array(current)}), {"frequency": 1e6})


def test_vctrl_ac_capacitance():
    assert ac([2e-9 - 1j * 2 * math.pi * 1e6 * 25e-15])["capacitance_f"] == pytest.approx(25e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("current", [[-1.6e-7], [-1j * 1.6e-7, -1j * 1.7e-7], []])
def test_vctrl_ac_garbled_current_fails(current):
    with pytest.raises(PinError, match="not one complex value"):
        ac(current)


@pytest.mark.parametrize("current", [[1j * 1.6e-7], [1e-9 + 0j]])
def test_vctrl_ac_capacitance_not_above_zero_fails(current):
    with pytest.raises(PinError, match="not above zero"):
        ac(current)


# EN driven by a ramp

RAMP = 100e-12
EN_STOP = 9000
EN_CYCLES = ((20, 3200), (5500, 8500))


def triangle(at, charge):
    """A current pulse of the given charge over 100 ps from at (ps)."""
    return [(at, 0.0), (at + 50, charge / 50e-12), (at + 100, 0.0)]


def ramp_vectors(rise, fall):
    knots = [(0, 0.0)]
    for (rise_at, fall_at), rise_f, fall_f in zip(EN_CYCLES, rise, fall):
        knots += triangle(rise_at + 20, -rise_f * VDD) + triangle(fall_at + 20, fall_f * VDD)
    time, current = sampled(knots, EN_STOP)
    return {"time": time, "v(en)": np.zeros_like(time), "i(ven)": current}


def ramp_options():
    return {"vdd": VDD, "drive": "ramp", "ramp": RAMP, "cycles": tuple((r * PS, f * PS) for r, f in EN_CYCLES)}


def test_en_ramp_charge_over_each_window():
    found = pins.reduce_en(Reader(ramp_vectors([4e-15, 5e-15], [3e-15, 2e-15])), ramp_options())
    assert found["rise_f"] == pytest.approx([4e-15, 5e-15], rel=1e-9, abs=0)
    assert found["fall_f"] == pytest.approx([3e-15, 2e-15], rel=1e-9, abs=0)


def test_en_ramp_charge_after_the_window_is_not_counted():
    vectors = ramp_vectors([4e-15, 5e-15], [3e-15, 2e-15])

    # a pulse that starts 320 ps after the first rise, past the ramp and its 200 ps of settling
    _, late = sampled([(0, 0.0)] + triangle(340, -1e-15 * VDD), EN_STOP)
    vectors["i(ven)"] = vectors["i(ven)"] + late
    assert pins.reduce_en(Reader(vectors), ramp_options())["rise_f"][0] == pytest.approx(4e-15, rel=1e-9, abs=0)


def test_en_ramp_negative_capacitance_fails():
    with pytest.raises(PinError, match="not all above zero"):
        pins.reduce_en(Reader(ramp_vectors([4e-15, -5e-15], [3e-15, 2e-15])), ramp_options())


class Engine:
    def __init__(self, value, ok=True):
        self.value, self.ok = value, ok

    def run(self, jobs):
        return [Result(job, self.ok, self.value if self.ok else None, None if self.ok else "made up", False, 1.5, None)
                for job in jobs]


def made_up_en_job(*args, **keywords):
    return Job("urchin_vco/tt_027C_1v80/EN/capacitance/ramp", "", "urchin_ring.vco.pins:reduce_en", 27.0, 1.8)


def test_en_capacitance_takes_the_largest_cycle_each_way(monkeypatch):
    monkeypatch.setattr(pins, "en_job", made_up_en_job)
    value = {"rise_f": [4e-15, 5e-15, 4.5e-15], "fall_f": [3e-15, 2e-15, 2.5e-15]}
    found = pins.en_capacitance(Engine(value), None, None, "", 1e-9, 0.12)
    assert (found["rise_f"], found["fall_f"]) == (5e-15, 3e-15)
    assert found["cycles"] == value


def test_en_capacitance_of_a_failed_run_fails(monkeypatch):
    monkeypatch.setattr(pins, "en_job", made_up_en_job)
    with pytest.raises(PinError, match="made up"):
        pins.en_capacitance(Engine(None, ok=False), None, None, "", 1e-9, 0.12)


def test_four_phases_over_one_period():
    for drive in ("ramp", "current"):
        found, stop = pins.cycles(RAMP, 1e-9, drive)
        holds = [cycle["fall_at"] - cycle["rise_end"] for cycle in found]
        assert holds == pytest.approx([3e-9, 3.25e-9, 3.5e-9, 3.75e-9], rel=1e-9, abs=0)
        assert stop == pytest.approx(found[-1]["fall_end"] + 2e-9, rel=1e-9, abs=0)


# EN driven by a constant current

def current_vectors(knots=None):
    # up: 10% at 86.67 ps, a knee at 30% and 90% at 1420 ps; down: 90% at 3100 ps, a knee at 70% and 10% at 4200 ps
    knots = knots or [(0, 0.0), (20, 0.0), (220, 0.54), (1420, 1.62), (1500, VDD), (3000, VDD), (3300, 1.26),
                      (4200, 0.18), (4300, 0.0)]
    time, en = sampled(knots, 5000)
    return {"time": time, "v(en)": en}


def current_options():
    return {"vdd": VDD, "drive": "current", "ramp": 1e-12, "cycles": ((20 * PS, 3000 * PS),)}


def test_en_current_times_the_time_between_shares():
    found = pins.reduce_en(Reader(current_vectors()), current_options())

    # 5 uA times 1333.33 ps over 1.44 V, and times 1100 ps over 1.44 V
    assert found["rise_f"] == pytest.approx([5e-6 * (1420e-12 - 260e-12 / 3) / 1.44], rel=1e-9, abs=0)
    assert found["fall_f"] == pytest.approx([5e-6 * 1100e-12 / 1.44], rel=1e-9, abs=0)
    assert found["rise_f"][0] == pytest.approx(4.6296e-15, rel=1e-4, abs=0)
    assert found["fall_f"][0] == pytest.approx(3.8194e-15, rel=1e-4, abs=0)


def test_en_current_that_never_reaches_the_upper_share_fails():
    knots = [(0, 0.0), (20, 0.0), (1500, 1.6), (3000, 1.6), (4300, 0.0)]
    with pytest.raises(PinError, match="never crosses 10% and 90% of the supply on its rise after 2e-11 s"):
        pins.reduce_en(Reader(current_vectors(knots)), current_options())


def test_en_current_that_never_falls_to_the_lower_share_fails():
    knots = [(0, 0.0), (20, 0.0), (1500, VDD), (3000, VDD), (4300, 0.2)]
    with pytest.raises(PinError, match="never crosses 90% and 10% of the supply on its fall after 3e-09 s"):
        pins.reduce_en(Reader(current_vectors(knots)), current_options())


def test_vctrl_step_with_a_level_one_percent_off_is_not_settled():
    # the second level's last four periods are 202 ps against 200 ps before them
    rises = list(range(100, 3300, PERIOD)) + [3300 + PERIOD * index for index in range(12)]
    rises += [rises[-1] + 202 * index for index in range(1, 5)] + list(range(6600, STOP - PERIOD, PERIOD))
    found = pins.reduce_vctrl_step(Reader(step_vectors(rises)), step_options())
    assert found["settled"] == 0 and found["drifts"][1] == pytest.approx(0.01, rel=1e-6)
