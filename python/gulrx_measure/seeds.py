"""Statistics over mismatch seeds."""

import dataclasses
import math
import numbers
import statistics


@dataclasses.dataclass(frozen=True)
class SeedStatistics:
    count: int
    mean: float
    sigma: float
    worst_seed: int
    worst_value: float
    low: float | None
    high: float | None
    minimum: float | None
    maximum: float | None
    off_target: tuple

    @property
    def met(self):
        """True where the 3-sigma ends lie inside the target."""
        return (self.low is None or self.low >= self.minimum) and (self.high is None or self.high <= self.maximum)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def seed_statistics(values, minimum=None, maximum=None):
    """Return the SeedStatistics of per-seed values against a target.

    values maps each seed number to its figure, or is a sequence of
    (seed, figure) pairs. The target is a minimum, a maximum or both. sigma
    is the sample standard deviation, and low and high are mean - 3 sigma
    and mean + 3 sigma, each given only where the target has that end. The
    worst seed has the least margin to the target, the lower seed number
    winning a tie, so that the order of the values does not matter.
    """
    if minimum is None and maximum is None:
        raise ValueError("the target needs a minimum, a maximum or both")
    minimum = None if minimum is None else _number(minimum, "minimum")
    maximum = None if maximum is None else _number(maximum, "maximum")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise ValueError(f"minimum {minimum:g} lies above maximum {maximum:g}")

    # Check every pair
    pairs = list(values.items()) if hasattr(values, "items") else list(values)
    figures = {}
    for pair in pairs:
        if isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__") or len(pair) != 2:
            raise ValueError(f"expected a (seed, figure) pair, got {pair!r}")
        seed, value = pair
        if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
            raise ValueError(f"seed {seed!r} is not a whole number")
        if seed in figures:
            raise ValueError(f"seed {seed} is given twice")
        figures[int(seed)] = _number(value, f"the figure of seed {seed}")
    if len(figures) < 2:
        raise ValueError(f"a sigma needs at least two seeds, got {len(figures)}")

    # Measure the margin to the nearer end, negative outside the target
    def margin(value):
        ends = []
        if minimum is not None:
            ends.append(value - minimum)
        if maximum is not None:
            ends.append(maximum - value)
        return min(ends)

    mean = statistics.fmean(figures.values())
    sigma = statistics.stdev(figures.values())
    worst_seed = min(figures, key=lambda seed: (margin(figures[seed]), seed))
    return SeedStatistics(
        count=len(figures),
        mean=mean,
        sigma=sigma,
        worst_seed=worst_seed,
        worst_value=figures[worst_seed],
        low=None if minimum is None else mean - 3 * sigma,
        high=None if maximum is None else mean + 3 * sigma,
        minimum=minimum,
        maximum=maximum,
        off_target=tuple(sorted(seed for seed, value in figures.items() if margin(value) < 0)),
    )
