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
    steps = 2
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
        steps += 1
    return Trip(0.5 * (low + high), low, high, steps)


def larger_shift(first, second):
    """The shift of larger magnitude, with its sign; the first wins a tie."""
    return second if abs(second) > abs(first) else first


def error_pct(trip, nominal):
    return 100.0 * (trip - nominal) / nominal
