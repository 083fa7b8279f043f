import math

import pytest

from elbin.neuron import sizing

POINT_SMALL = sizing.Point((2, 4), (2, 4), sizing.THRESHOLD_UNIT)
POINT_LARGE = sizing.Point((2, 16), (2, 16), sizing.THRESHOLD_UNIT)


def lines(samples):
    return "\n".join(f"sample {seed} {nfet!r} {membrane!r} {threshold!r}"
                     for seed, (nfet, membrane, threshold) in enumerate(samples, 1))


# READING

def test_samples_give_output_ratio_and_threshold():
    text = "noise\n" + lines([(1.25e-9, 0.25e-9, 0.75), (1.3e-9, 0.26e-9, 0.76), (1.2e-9, 0.24e-9, 0.74)])
    samples = sizing.read_samples(text, seeds=3)
    assert samples[0] == pytest.approx((1.25e-9, 0.2, 0.75))


@pytest.mark.parametrize("text, message", [
    ("sample 1 1e-9 2e-10", "unreadable"),
    ("sample 1 1e-9 x 0.7", "unreadable"),
    ("sample 1 1e-9 2e-10 0.7\nsample 1 1e-9 2e-10 0.7", "twice"),
    ("sample 1 -1e-9 2e-10 0.7", "wrong sense"),
    ("sample 1 1e-9 -2e-10 0.7", "wrong sense"),
    ("sample 1 1e-9 2e-10 nan", "not finite"),
    ("sample 1 1e-9 2e-10 0.7", "1 seeds read, 2 expected"),
    ("", "0 seeds read"),
])
def test_garbled_or_missing_samples_fail(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_samples(text, seeds=2)


# SPREAD

def test_spread_of_known_samples():
    samples = [(1.0, 0.2, 0.70), (1.1, 0.2, 0.80), (0.9, 0.2, 0.75)]
    result = sizing.spread(samples)
    assert result.nfet == pytest.approx(0.1)
    assert result.pfet == pytest.approx(0.0)
    assert result.threshold_v == pytest.approx(0.05)
    assert result.rate == pytest.approx(math.hypot(0.1, 0.05 / 0.75))


def test_spread_of_two_samples_fails():
    with pytest.raises(sizing.SizingError):
        sizing.spread([(1.0, 0.2, 0.7), (1.1, 0.2, 0.7)])


# CHOICE

def spread_of(rate):
    return sizing.Spread(nfet=rate, pfet=0.0, threshold_v=0.0, threshold_mean_v=0.75)


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_meeting_the_target_wins_in_either_order(order):
    results = [(POINT_SMALL, spread_of(0.045)), (POINT_LARGE, spread_of(0.02))][::order]
    assert sizing.choose(results) == POINT_SMALL


def test_a_point_just_past_the_target_is_passed_over():
    results = [(POINT_SMALL, spread_of(sizing.TARGET * 1.001)), (POINT_LARGE, spread_of(sizing.TARGET * 0.999))]
    assert sizing.choose(results) == POINT_LARGE


def test_no_point_within_the_target_fails():
    with pytest.raises(sizing.SizingError):
        sizing.choose([(POINT_SMALL, spread_of(sizing.TARGET * 1.001))])


def test_threshold_variants_are_not_chosen():
    variant = sizing.Point((2, 4), (2, 4), (1, 1))
    results = [(variant, spread_of(0.01)), (POINT_LARGE, spread_of(0.04))]
    assert sizing.choose(results) == POINT_LARGE


def test_deck_holds_the_point_sizes():
    deck = sizing.deck(POINT_LARGE, seeds=3)
    assert "XM_AO xs in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 mult=1" in deck
    assert f"mult={sizing.PFET_RATIO} m={sizing.PFET_RATIO}" in deck
    assert "vector(3)" in deck
