import dataclasses

from .template import BasaltError

SAMPLES = ("q7_after_7", "q7_after_8", "q7_after_9")


def passes(figures, vdd):
    """A period passes when the single 1 leaves the chain after exactly 8 edges, the capture edge being edge 1."""
    half = vdd / 2
    return figures["q7_after_7"] < half < figures["q7_after_8"] and figures["q7_after_9"] < half


@dataclasses.dataclass
class Search:
    fastest_pass_mhz: float
    slowest_fail_mhz: float
    runs: int
    trials: list  # (MHz, passed), in the order run


def ksection(trial, slow_mhz, fast_mhz, rounds, points, pool):
    """Highest passing clock between slow_mhz and fast_mhz, by `rounds` rounds of `points` trials run in parallel.
    trial(mhz) returns whether that clock passes. Both ends are tried first: the slow end must pass and the fast end fail."""
    if not slow_mhz < fast_mhz:
        raise BasaltError(f"the bracket {slow_mhz:g} to {fast_mhz:g} MHz is empty")
    if rounds < 1 or points < 1:
        raise BasaltError("a search needs at least one round of one trial")
    trials = []
    ends = list(pool.map(trial, (slow_mhz, fast_mhz)))
    trials += [(slow_mhz, ends[0]), (fast_mhz, ends[1])]
    if not ends[0]:
        raise BasaltError(f"the slow end of the bracket, {slow_mhz:g} MHz, fails")
    if ends[1]:
        raise BasaltError(f"the fast end of the bracket, {fast_mhz:g} MHz, passes")
    low, high = slow_mhz, fast_mhz
    for _ in range(rounds):
        step = (high - low) / (points + 1)
        clocks = [low + step * (k + 1) for k in range(points)]
        results = list(pool.map(trial, clocks))
        trials += list(zip(clocks, results))

        # a pass above a fail is not expected, and the search takes the lowest fail as its upper end
        failing = [mhz for mhz, passed in zip(clocks, results) if not passed]
        high = min(failing, default=high)
        low = max([mhz for mhz, passed in zip(clocks, results) if passed and mhz < high], default=low)
    return Search(low, high, len(trials), trials)
