import dataclasses

import numpy as np

MIN_PERIODS = 12
GROUP = 4
DRIFT_LIMIT = 0.005
SWING_SHARE = 0.9


class MeasureError(Exception):
    pass


def _arrays(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"waveform of {len(time)} time and {len(values)} value samples can't be measured")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time is not increasing")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which the waveform passes level, linearly interpolated between samples."""
    time, values = _arrays(time, values)
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, with both ends interpolated."""
    time, values = _arrays(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the run, {time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(knots, time, values)
    return float(np.sum(np.diff(knots) * (samples[1:] + samples[:-1]) / 2))


def edge_time(time, values, low, high, edge="rise"):
    """Time from the first low crossing to the next high crossing (rise), or high to low (fall)."""
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = crossings(time, values, first, edge)
    if not len(starts):
        raise MeasureError(f"waveform never crosses {first:g} on a {edge}")
    ends = crossings(time, values, second, edge)
    ends = ends[ends > starts[0]]
    if not len(ends):
        raise MeasureError(f"waveform never crosses {second:g} on a {edge} after {starts[0]:g} s")
    return float(ends[0] - starts[0])


@dataclasses.dataclass(frozen=True)
class Settling:
    settled: bool
    action: str
    reason: str
    drift: float | None = None
    scatter: float | None = None
    periods: tuple = ()

    @property
    def frequency(self):
        if not self.settled:
            raise MeasureError(f"not settled: {self.reason}")
        return 1 / float(np.mean(self.periods))


def judge(rise_times, swing, vdd):
    """Settled when twelve periods follow the first, the last two groups of four differ in mean by under
    0.5%, and the output swings over 90% of the supply. action says what to try next: done, window or step."""
    rise_times = np.asarray(rise_times, dtype=float)
    if not np.all(np.isfinite(rise_times)) or np.any(np.diff(rise_times) <= 0):
        raise MeasureError("crossing times are not finite and increasing")
    if not np.isfinite(swing) or vdd <= 0:
        raise MeasureError(f"swing {swing!r} or supply {vdd!r} can't be judged")
    periods = np.diff(rise_times)
    if len(periods) < MIN_PERIODS + 1:
        return Settling(False, "window", f"{len(periods)} periods, {MIN_PERIODS + 1} needed")
    if swing < SWING_SHARE * vdd:
        return Settling(False, "window", f"swing {swing:.3f} V is under {SWING_SHARE:.0%} of {vdd:g} V")

    last, before = periods[-GROUP:], periods[-2 * GROUP:-GROUP]
    used = periods[-2 * GROUP:]
    reference = float(np.mean(before))
    drift = abs(float(np.mean(last)) - reference) / reference
    spread = max(float(np.ptp(last)), float(np.ptp(before))) / reference
    if drift < DRIFT_LIMIT:
        return Settling(True, "done", "settled", drift, spread, tuple(used))

    # groups apart by more than their own spread drift; otherwise the step quantises the periods
    if drift > spread:
        return Settling(False, "window", f"mean period drifts {drift:.3%}", drift, spread, tuple(used))
    return Settling(False, "step", f"periods scatter {spread:.3%} with drift {drift:.3%}", drift, spread, tuple(used))
