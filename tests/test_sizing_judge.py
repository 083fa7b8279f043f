import math

import pytest

from elbin.sizing import judge
from elbin.sizing.judge import BOUNDS, Bound, JudgeError

POINTS = [(c, t) for c in judge.CORNERS for t in judge.TEMPS]


def inside(bound):
    """A value that meets the bound with a little room."""
    return bound.limit * (0.9 if bound.sense == "max" else 1.1)


def passing_figures():
    figures = {}
    for corner, temp in POINTS:
        for supply in (1.4, 1.5, 1.95):
            figures[(corner, temp, supply)] = {b.figure: inside(b) for b in BOUNDS}
    return figures


def test_passing_figures_pass():
    verdicts = judge.judge(passing_figures())
    assert judge.passes(verdicts)
    assert judge.failures(verdicts) == []


@pytest.mark.parametrize("bound", BOUNDS, ids=[b.name for b in BOUNDS])
def test_just_past_each_bound_fails_and_just_inside_passes(bound):
    step = 1e-6 * bound.limit
    past = bound.limit + step if bound.sense == "max" else bound.limit - step
    within = bound.limit - step if bound.sense == "max" else bound.limit + step
    corner, temp = (bound.points or POINTS)[-1]
    for value, holds in ((past, False), (within, True), (bound.limit, True)):
        figures = passing_figures()
        figures[(corner, temp, bound.supplies[-1])][bound.figure] = value
        verdict = [v for v in judge.judge(figures, (bound,)) if v.supply == bound.supplies[-1]][0]
        assert verdict.holds is holds
        assert verdict.where == (corner, temp, bound.supplies[-1])


@pytest.mark.parametrize("sense, values, expected", [
    ("max", {("tt", 0, 1.5): 1.0, ("ss", 0, 1.5): 3.0}, (3.0, ("ss", 0, 1.5))),
    ("max", {("ss", 0, 1.5): 3.0, ("tt", 0, 1.5): 1.0}, (3.0, ("ss", 0, 1.5))),
    ("min", {("tt", 0, 1.5): 1.0, ("ss", 0, 1.5): 3.0}, (1.0, ("tt", 0, 1.5))),
    ("min", {("ss", 0, 1.5): 3.0, ("tt", 0, 1.5): 1.0}, (1.0, ("tt", 0, 1.5))),
    ("max", {("tt", 0, 1.5): 2.0, ("ff", 0, 1.5): 2.0}, (2.0, ("ff", 0, 1.5))),
    ("max", {("ff", 0, 1.5): 2.0, ("tt", 0, 1.5): 2.0}, (2.0, ("ff", 0, 1.5))),
])
def test_worst_in_both_orders(sense, values, expected):
    assert judge.worst(values, sense) == expected


def test_worst_point_is_named():
    figures = passing_figures()
    figures[("ff", 27, 1.5)]["shift_pct"] = 4.5
    figures[("ss", 70, 1.5)]["shift_pct"] = 4.9
    verdict = [v for v in judge.judge(figures) if v.bound.name == "state_shift"][0]
    assert verdict.worst == 4.9 and verdict.where == ("ss", 70, 1.5)
    assert verdict.margin == pytest.approx(0.1)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "3"])
def test_garbled_figure_fails(value):
    figures = passing_figures()
    figures[("tt", 27, 1.5)]["thd_pct"] = value
    with pytest.raises(JudgeError, match="thd"):
        judge.judge(figures)


def test_missing_figure_fails():
    figures = passing_figures()
    del figures[("ss", 0, 1.5)]["in_head_v"]
    with pytest.raises(JudgeError, match="in_headroom: no in_head_v at ss 0 C 1.5 V"):
        judge.judge(figures)


def test_missing_point_fails():
    figures = passing_figures()
    del figures[("ff", 70, 1.95)]
    with pytest.raises(JudgeError, match="ff 70 C 1.95 V"):
        judge.judge(figures)


def test_leakage_is_judged_at_ff_and_70_c_only():
    figures = passing_figures()
    figures[("tt", 27, 1.5)]["leakage_margin"] = 1.0
    assert judge.passes(judge.judge(figures))
    figures[("ff", 70, 1.5)]["leakage_margin"] = 9.99
    assert not judge.passes(judge.judge(figures))


def test_stretch_supply_replaces_the_supplies():
    figures = passing_figures()
    figures[("tt", 0, 1.4)]["in_head_v"] = 0.1
    assert judge.passes(judge.judge(figures))
    failed = judge.failures(judge.judge(figures, supplies=(1.4,)))
    assert failed == ["in_headroom 0.1 at tt 0 C 1.4 V (min 0.2)"]


def test_bound_senses():
    assert Bound("x", "f", "max", 1.0).holds(1.0)
    assert not Bound("x", "f", "max", 1.0).holds(1.01)
    assert not Bound("x", "f", "min", 1.0).holds(0.99)


# SPREAD AND SUPPLY SHIFT
def bound(name):
    return [b for b in BOUNDS if b.name == name][0]


def test_spread_is_judged_at_tt_27_c_and_1p5_v_only():
    figures = passing_figures()
    for point in figures:
        if point != ("tt", 27, 1.5):
            figures[point]["spread"] = 0.5
    assert judge.passes(judge.judge(figures))
    figures[("tt", 27, 1.5)]["spread"] = 0.0701
    assert judge.failures(judge.judge(figures)) == ["spread 0.0701 at tt 27 C 1.5 V (max 0.07)"]


@pytest.mark.parametrize("first, second", [(("ss", 0, 1.5), ("ff", 70, 1.5)),
                                           (("ff", 70, 1.5), ("ss", 0, 1.5))])
def test_worst_supply_shift_is_the_largest_in_either_order(first, second):
    figures = passing_figures()
    figures[first]["supply_shift_pct"] = 6.5
    figures[second]["supply_shift_pct"] = 3.0
    verdict = judge.judge(figures, (bound("supply_shift"),))[0]
    assert (verdict.worst, verdict.where, verdict.holds) == (6.5, first, True)
    figures[second]["supply_shift_pct"] = 7.2
    verdict = judge.judge(figures, (bound("supply_shift"),))[0]
    assert (verdict.worst, verdict.where, verdict.holds) == (7.2, second, False)


def test_supply_shift_from_1p4_v_is_judged_as_a_stretch_figure():
    figures = passing_figures()
    figures[("tt", 0, 1.4)]["supply_shift_pct"] = 8.0
    assert judge.passes(judge.judge(figures))
    assert judge.failures(judge.judge(figures, (bound("supply_shift"),), supplies=(1.4,))) == [
        "supply_shift 8 at tt 0 C 1.4 V (max 7)"]


NEW_FIGURES = [("spread", "spread", ("tt", 27, 1.5)), ("supply_shift", "supply_shift_pct", ("ss", 70, 1.5))]


@pytest.mark.parametrize("name, figure, point", NEW_FIGURES, ids=[n for n, _, _ in NEW_FIGURES])
@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.05", True])
def test_garbled_spread_or_supply_shift_fails(name, figure, point, value):
    figures = passing_figures()
    figures[point][figure] = value
    with pytest.raises(JudgeError, match=f"{name}: figure at"):
        judge.judge(figures)


@pytest.mark.parametrize("name, figure, point", NEW_FIGURES, ids=[n for n, _, _ in NEW_FIGURES])
def test_missing_spread_or_supply_shift_fails(name, figure, point):
    figures = passing_figures()
    del figures[point][figure]
    with pytest.raises(JudgeError, match=f"{name}: no {figure} at {point[0]} {point[1]} C 1.5 V"):
        judge.judge(figures)


def test_spread_and_the_transients_wait_for_the_screen():
    names = {b.name for b in judge.SCREEN}
    assert "supply_shift" in names
    assert not names & {"spread", "thd", "step"}
