import math
from dataclasses import dataclass

CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 70)


@dataclass(frozen=True)
class Bound:
    name: str
    figure: str
    sense: str                         # max: the figure may not exceed the limit, min: not fall below
    limit: float
    supplies: tuple = (1.5,)
    points: tuple = None               # (corner, temp) pairs, None for all nine

    def holds(self, value):
        return value <= self.limit if self.sense == "max" else value >= self.limit


BOUNDS = (
    Bound("fc_lowest", "fc_lowest_hz", "max", 3.0, (1.5, 1.95)),
    Bound("gain_lowest", "gain_lowest", "min", 0.9, (1.5, 1.95)),
    Bound("fc_highest", "fc_highest_hz", "min", 750.0, (1.5, 1.95)),
    Bound("state_shift", "shift_pct", "max", 5.0),
    Bound("thd", "thd_pct", "max", 4.0),
    Bound("supply", "bias_supply_na", "max", 76.0),
    Bound("in_headroom", "in_head_v", "min", 0.2),
    Bound("step", "step_in_min_v", "min", 0.15),
    Bound("leakage", "leakage_margin", "min", 10.0, (1.5, 1.95), (("ff", 70),)),
    Bound("share", "share", "max", 0.05),
    Bound("prediction", "prediction_ratio", "max", 1.25),
    Bound("supply_shift", "supply_shift_pct", "max", 7.0),   # row supply_shift is 10%, with margin
    Bound("spread", "spread", "max", 0.07, (1.5,), (("tt", 27),)),   # row 0.08 less the error of 40 seeds
    Bound("rated_lowest", "rated_lowest_a", "min", 1e-10, (1.5,), (("tt", 27),)),    # generator's lowest
    Bound("rated_highest", "rated_highest_a", "max", 6e-8, (1.5,), (("tt", 27),)),   # generator's highest
)
RANGE = ("rated_lowest", "rated_highest")   # one figure a cell, listed at tt and 27 C
LATE = ("thd", "step", "spread")       # run only for the points that pass the screen
SCREEN = tuple(b for b in BOUNDS if b.name not in LATE)
STRETCH_SUPPLY = 1.4


class JudgeError(ValueError):
    pass


@dataclass(frozen=True)
class Verdict:
    bound: Bound
    supply: float
    worst: float
    where: tuple                       # (corner, temp, supply) of the worst figure
    holds: bool

    @property
    def margin(self):
        return (self.bound.limit - self.worst if self.bound.sense == "max"
                else self.worst - self.bound.limit)


def worst(values, sense):
    """Worst (value, key) of {key: value}; ties go to the smallest key, so order does not matter."""
    if not values:
        raise JudgeError("no figures to judge")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise JudgeError(f"figure at {key} is {value!r}")
    pick = max if sense == "max" else min
    value = pick(values.values())
    return value, min(key for key, v in values.items() if v == value)


def judge(figures, bounds=BOUNDS, supplies=None):
    """Verdicts of every bound over its points, from figures[(corner, temp, supply)][figure].

    supplies replaces the supplies of every bound (the 1.4 V figures are judged that way).
    A figure that is missing or no finite number at any point fails with a message."""
    verdicts = []
    for bound in bounds:
        points = bound.points or tuple((c, t) for c in CORNERS for t in TEMPS)
        for supply in supplies or bound.supplies:
            values = {}
            for corner, temp in points:
                key = (corner, temp, supply)
                if key not in figures or bound.figure not in figures[key]:
                    raise JudgeError(f"{bound.name}: no {bound.figure} at {corner} {temp} C {supply:g} V")
                values[key] = figures[key][bound.figure]
            try:
                value, where = worst(values, bound.sense)
            except JudgeError as error:
                raise JudgeError(f"{bound.name}: {error}") from error
            verdicts.append(Verdict(bound, supply, value, where, bound.holds(value)))
    return verdicts


def passes(verdicts):
    return all(v.holds for v in verdicts)


def failures(verdicts):
    return [f"{v.bound.name} {v.worst:.4g} at {v.where[0]} {v.where[1]} C {v.where[2]:g} V "
            f"({v.bound.sense} {v.bound.limit:g})" for v in verdicts if not v.holds]
