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


def halving(low, high, resolution):
    """Halve [low, high] around the level that reads True; yields levels, returns low, high, runs."""
    runs = 0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if (yield middle):
            high = middle
        else:
            low = middle
        runs += 1
    return low, high, runs


def checked(low, high, resolution):
    """Search of [low, high] whose ends are simulated first; yields levels, returns a Trip.

    decide must be False at low and True at high. Reading both ends first
    makes a comparator deciding inverted, or a trip point outside the
    bracket, fail the search instead of giving a number.
    """
    if not low < high or resolution <= 0:
        raise SearchError(f"bad bracket {low} to {high} at resolution {resolution}")
    if (yield low):
        raise SearchError(f"the low end of the bracket, {low:.6f} V, already reads above the trip point")
    if not (yield high):
        raise SearchError(f"the high end of the bracket, {high:.6f} V, still reads below the trip point")
    low, high, runs = yield from halving(low, high, resolution)
    return Trip(0.5 * (low + high), low, high, runs + 2)


def narrow(centre, half_width, resolution, fallback):
    """Search near centre from a narrow bracket first; yields levels, returns a Trip.

    The narrow bracket's ends are simulated only when the halving never moved
    off them. If such an end reads the wrong side, the trip point lies outside
    and the search is repeated as checked() over centre -/+ fallback.
    """
    low, high = centre - half_width, centre + half_width
    if not low < high or resolution <= 0 or fallback <= half_width:
        raise SearchError(f"bad narrow bracket -/+{half_width} around {centre} (fallback {fallback})")
    inner_low, inner_high, steps = yield from halving(low, high, resolution)
    outside = False
    if inner_low == low:
        steps += 1
        outside = yield low
    if not outside and inner_high == high:
        steps += 1
        outside = not (yield high)
    if outside:
        wide = yield from checked(centre - fallback, centre + fallback, resolution)
        return Trip(wide.level, wide.low, wide.high, steps + wide.steps)
    return Trip(0.5 * (inner_low + inner_high), inner_low, inner_high, steps)


def drive(search, decide):
    """Run one search generator with decide(level) -> bool; returns its result."""
    try:
        level = next(search)
        while True:
            level = search.send(bool(decide(level)))
    except StopIteration as done:
        return done.value


def drive_together(searches, decide_all, hold):
    """Run several searches in the same simulations; returns their results in order.

    decide_all(levels) takes one level a search and returns one decision a
    search. A search that has ended keeps the level given by hold(result)
    while the others go on, and its decisions are no longer read.
    """
    levels, results = [], [None] * len(searches)
    for index, search in enumerate(searches):
        try:
            levels.append(next(search))
        except StopIteration as done:
            results[index] = done.value
            levels.append(hold(done.value))
    running = [results[index] is None for index in range(len(searches))]
    while any(running):
        decisions = decide_all(list(levels))
        if len(decisions) != len(searches):
            raise SearchError(f"{len(decisions)} decisions for {len(searches)} searches")
        for index, search in enumerate(searches):
            if not running[index]:
                continue
            try:
                levels[index] = search.send(bool(decisions[index]))
            except StopIteration as done:
                results[index] = done.value
                levels[index] = hold(done.value)
                running[index] = False
    return results


def halve(decide, low, high, resolution):
    """Halve [low, high] around the level where decide turns True; returns low, high, runs."""
    return drive(halving(low, high, resolution), decide)


def bisect(decide, low, high, resolution):
    """Trip level of decide(level), which must be False at low and True at high."""
    return drive(checked(low, high, resolution), decide)


def bisect_near(decide, centre, half_width, resolution, fallback):
    """Trip level of decide(level) near centre, from a narrow bracket first (narrow())."""
    return drive(narrow(centre, half_width, resolution, fallback), decide)


def larger_shift(first, second):
    """The shift of larger magnitude, with its sign; the first wins a tie."""
    return second if abs(second) > abs(first) else first


def error_pct(trip, nominal):
    return 100.0 * (trip - nominal) / nominal
