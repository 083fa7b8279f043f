import math
from dataclasses import dataclass

YIELD_BAR_PCT = 95
WORST_COUNT = 5


class StatisticsError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    low: float
    low_seed: int
    high: float
    high_seed: int


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def by_seed(values, count):
    """Values keyed by seed, which must be exactly seeds 1 to count, each a finite number."""
    values = dict(values)
    if count < 1:
        raise StatisticsError("no samples")
    missing = sorted(set(range(1, count + 1)) - set(values))
    extra = sorted(set(values) - set(range(1, count + 1)))
    if missing:
        raise StatisticsError(f"no sample of seed {', '.join(map(str, missing))}")
    if extra:
        raise StatisticsError(f"seed {', '.join(map(str, extra))} outside 1 to {count}")
    garbled = [seed for seed in sorted(values) if not _finite(values[seed])]
    if garbled:
        raise StatisticsError(f"seed {garbled[0]}: {values[garbled[0]]!r} is not a finite number")
    return {seed: float(values[seed]) for seed in sorted(values)}


def gain_yield(gains, count, low, high):
    """Samples inside the window low to high, bounds included, and the count."""
    gains = by_seed(gains, count)
    return sum(1 for gain in gains.values() if low <= gain <= high), count


def passes(inside, count, bar_pct=YIELD_BAR_PCT):
    return 100 * inside >= bar_pct * count


def spread(values, count):
    """Mean, sample sigma and the extremes with their seeds; ties go to the lowest seed."""
    values = by_seed(values, count)
    mean = math.fsum(values.values()) / count
    sigma = math.sqrt(math.fsum((v - mean) ** 2 for v in values.values()) / (count - 1)) if count > 1 else 0.0
    low_seed = min(values, key=lambda seed: (values[seed], seed))
    high_seed = min(values, key=lambda seed: (-values[seed], seed))
    return Spread(count, mean, sigma, values[low_seed], low_seed, values[high_seed], high_seed)


def margin(gain, low, high):
    """Ratio to the nearer edge of the window, below 1 outside it."""
    return min(gain / low, high / gain)


def worst(gains, count, low, high, number=WORST_COUNT):
    """Seeds of the samples nearest to or furthest past the window's edges, worst first."""
    gains = by_seed(gains, count)
    return sorted(gains, key=lambda seed: (margin(gains[seed], low, high), seed))[:number]


def distinct(samples):
    """Fail where two seeds give the same figures, which would mean the seed did not reach the models."""
    seen = {}
    for seed, figures in samples:
        if figures in seen:
            raise StatisticsError(f"seeds {seen[figures]} and {seed} give the same sample {figures}")
        seen[figures] = seed


def agree(name, first, second, tolerance):
    """Relative difference of two routes' figures; fails beyond the tolerance."""
    if not (_finite(first) and _finite(second)) or first == 0:
        raise StatisticsError(f"{name}: {first!r} against {second!r}")
    difference = abs(second - first) / abs(first)
    if difference > tolerance:
        raise StatisticsError(f"{name}: {first:.9g} against {second:.9g}, {difference:.2g} apart, "
                              f"more than {tolerance:g}")
    return difference
