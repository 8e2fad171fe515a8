import bisect
import dataclasses
import math

from ..liberty.writer import DIGITS

# a midpoint missed by more than both of these becomes a grid point
REFINE_SHARE = 0.025
REFINE_S = 1e-12

# a table still missed by more than both of these after the last refinement leaves its cell out
LEAVE_OUT_SHARE = 0.05
LEAVE_OUT_S = 2e-12

MAX_REFINEMENTS = 3


class GridError(Exception):
    pass


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def check_axis(axis, name):
    if len(axis) < 2 or not all(math.isfinite(value) for value in axis):
        raise GridError(f"{name} needs two or more finite values, not {list(axis)}")
    if any(second <= first for first, second in zip(axis, axis[1:])):
        raise GridError(f"{name} is not strictly increasing: {list(axis)}")


def interval(axis, value, name):
    """Index of the interval that holds value, the last interval for the last grid value."""
    if not axis[0] <= value <= axis[-1]:
        raise GridError(f"{name} {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation of a table, values[i][j] at index_1[i] and index_2[j]."""
    check_axis(index_1, "index_1")
    check_axis(index_2, "index_2")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GridError(f"table is not {len(index_1)} by {len(index_2)}")
    i, j = interval(index_1, x, "index_1"), interval(index_2, y, "index_2")
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def midpoints(axis):
    return [rounded((first + second) / 2) for first, second in zip(axis, axis[1:])]


def axis_midpoints(index_1, index_2):
    """The midpoint of every interval of each axis, at every grid value of the other."""
    return ([(x, y) for x in midpoints(index_1) for y in index_2]
            + [(x, y) for x in index_1 for y in midpoints(index_2)])


@dataclasses.dataclass(frozen=True)
class Miss:
    x: float
    y: float
    simulated_s: float
    interpolated_s: float

    @property
    def error_s(self):
        return self.interpolated_s - self.simulated_s

    @property
    def share(self):
        """Error as a share of the simulated value, infinite where that is zero."""
        if self.simulated_s == 0:
            return math.inf if self.error_s else 0.0
        return self.error_s / abs(self.simulated_s)

    def beyond(self, share, seconds):
        """True when the error passes both the relative and the absolute limit, and for any value that is not finite."""
        if not (math.isfinite(self.simulated_s) and math.isfinite(self.interpolated_s)):
            return True
        return abs(self.error_s) > seconds and abs(self.share) > share


def compare(index_1, index_2, values, simulated):
    """A Miss for every simulated off-grid point {(x, y): seconds} against the table (values in seconds)."""
    return [Miss(x, y, seconds, bilinear(index_1, index_2, values, x, y)) for (x, y), seconds in simulated.items()]


def worst(misses):
    """The miss that is furthest past its limits: the largest of its error over each limit, the smaller of the two."""
    if not misses:
        raise GridError("no midpoint to judge")
    def past(miss):
        if not (math.isfinite(miss.simulated_s) and math.isfinite(miss.interpolated_s)):
            return math.inf
        return min(abs(miss.error_s) / LEAVE_OUT_S, abs(miss.share) / LEAVE_OUT_SHARE)

    return max(misses, key=past)


def refinement(index_1, index_2, misses):
    """Grid values to add: each midpoint whose miss passes the refinement limits, in its own axis."""
    inner_1, inner_2 = set(midpoints(index_1)), set(midpoints(index_2))
    add_1, add_2 = set(), set()
    for miss in misses:
        if not miss.beyond(REFINE_SHARE, REFINE_S):
            continue
        if miss.x in inner_1 and miss.y in index_2:
            add_1.add(miss.x)
        elif miss.y in inner_2 and miss.x in index_1:
            add_2.add(miss.y)
        else:
            raise GridError(f"point ({miss.x:g}, {miss.y:g}) is not an axis midpoint of the grid")
    return sorted(add_1), sorted(add_2)


def left_out(misses):
    """True when any miss passes the leave-out limits."""
    return any(miss.beyond(LEAVE_OUT_SHARE, LEAVE_OUT_S) for miss in misses)
