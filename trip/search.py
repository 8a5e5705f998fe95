# ------------------------------------------------------------------------------
# search.py           bisection of a comparator trip point
# ------------------------------------------------------------------------------

import dataclasses


class SearchError(RuntimeError):
    """The bracket does not hold the trip point, or a decision could not be read."""


@dataclasses.dataclass
class Trip:
    level: float        # midpoint of the last bracket, V
    low: float
    high: float
    steps: int


def halve(decide, low, high, resolution):
    """Halve [low, high] around the level where decide turns True; returns low, high, runs."""
    runs = 0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
        runs += 1
    return low, high, runs


def bisect(decide, low, high, resolution):
    """Trip level of decide(level), which must be False at low and True at high.

    decide returns True when the level reads above the trip point. Both ends
    are simulated first so that a comparator deciding inverted, or a trip
    point outside the bracket, fails the search instead of giving a number.
    """
    if not low < high or resolution <= 0:
        raise SearchError(f"bad bracket {low} to {high} at resolution {resolution}")
    if decide(low):
        raise SearchError(f"the low end of the bracket, {low:.6f} V, already reads above the trip point")
    if not decide(high):
        raise SearchError(f"the high end of the bracket, {high:.6f} V, still reads below the trip point")
    low, high, runs = halve(decide, low, high, resolution)
    return Trip(0.5 * (low + high), low, high, runs + 2)


def bisect_near(decide, centre, half_width, resolution, fallback):
    """Trip level of decide(level) near centre, from a narrow bracket first.

    The narrow bracket's ends are simulated only when the halving never moved
    off them. If such an end reads the wrong side, the trip point lies outside
    and the search is repeated by bisect() over centre -/+ fallback, which
    checks both of its ends.
    """
    low, high = centre - half_width, centre + half_width
    if not low < high or resolution <= 0 or fallback <= half_width:
        raise SearchError(f"bad narrow bracket -/+{half_width} around {centre} (fallback {fallback})")
    inner_low, inner_high, steps = halve(decide, low, high, resolution)
    outside = False
    if inner_low == low:
        steps += 1
        outside = decide(low)
    if not outside and inner_high == high:
        steps += 1
        outside = not decide(high)
    if outside:
        wide = bisect(decide, centre - fallback, centre + fallback, resolution)
        return Trip(wide.level, wide.low, wide.high, steps + wide.steps)
    return Trip(0.5 * (inner_low + inner_high), inner_low, inner_high, steps)


def larger_shift(first, second):
    """The shift of larger magnitude, with its sign; the first wins a tie."""
    return second if abs(second) > abs(first) else first


def error_pct(trip, nominal):
    return 100.0 * (trip - nominal) / nominal
