import math
import random

import numpy as np
import pytest

from elbin.sim import fourier
from elbin.sizing import analysis, eq15

FREQUENCY = np.logspace(-5, 7, 241)


def lowpass(fc, frequency=FREQUENCY, gain=0.98):
    return gain / np.sqrt(1 + (frequency / fc) ** 2)


def test_corner_of_a_first_order_lowpass():
    assert analysis.corner_frequency(FREQUENCY, lowpass(100.0)) == pytest.approx(100.0, rel=0.005)


def test_corner_ignores_the_order_of_the_sweep():
    order = list(range(len(FREQUENCY)))
    random.Random(5).shuffle(order)
    forward = analysis.corner_frequency(FREQUENCY, lowpass(37.0))
    assert analysis.corner_frequency(FREQUENCY[::-1], lowpass(37.0)[::-1]) == forward
    assert analysis.corner_frequency(FREQUENCY[order], lowpass(37.0)[order]) == forward


def test_corner_near_the_sweep_start():
    start = FREQUENCY[0]
    margin = analysis.LOW_FREQUENCY_MARGIN
    analysis.corner_frequency(FREQUENCY, lowpass(1.05 * margin * start))
    with pytest.raises(analysis.AnalysisError, match="too close"):
        analysis.corner_frequency(FREQUENCY, lowpass(0.95 * margin * start))


def test_no_crossing_fails():
    with pytest.raises(analysis.AnalysisError, match="within 3 dB"):
        analysis.corner_frequency(FREQUENCY, lowpass(1e9))


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1.0])
def test_garbled_gain_fails(bad):
    gain = lowpass(100.0)
    gain[10] = bad
    with pytest.raises(analysis.AnalysisError):
        analysis.corner_frequency(FREQUENCY, gain)


def test_gain_not_flat_at_the_start_fails():
    gain = lowpass(100.0) * (1 + 0.05 * (FREQUENCY < 1.05e-5))
    with pytest.raises(analysis.AnalysisError, match="flat"):
        analysis.corner_frequency(FREQUENCY, gain)


def test_worst_ratio_either_way_in_both_orders():
    points = [(1e-9, 1.2, 1.0), (2e-9, 1.0, 1.4), (5e-9, 0.9, 1.0)]
    for ordered in (points, points[::-1]):
        worst, key, ratio = analysis.worst_ratio(ordered)
        assert worst == pytest.approx(1.4)
        assert key == 2e-9
        assert ratio == pytest.approx(1 / 1.4)
    high = [(1e-9, 1.5, 1.0), (2e-9, 1.0, 1.2)]
    for ordered in (high, high[::-1]):
        assert analysis.worst_ratio(ordered)[:2] == (1.5, 1e-9)


def test_worst_ratio_tie_goes_to_the_smallest_key():
    points = [(3e-9, 1.0, 2.0), (1e-9, 2.0, 1.0)]
    for ordered in (points, points[::-1]):
        assert analysis.worst_ratio(ordered) == (2.0, 1e-9, 2.0)


@pytest.mark.parametrize("points", [[], [(1e-9, 0.0, 1.0)], [(1e-9, 1.0, -1.0)], [(1e-9, math.inf, 1.0)]])
def test_worst_ratio_of_bad_points_fails(points):
    with pytest.raises(analysis.AnalysisError):
        analysis.worst_ratio(points)


def test_bias_for_corner_in_both_orders():
    points = [(1e-9, 50.0), (2e-9, 100.0), (5e-9, 250.0)]
    for ordered in (points, points[::-1]):
        assert analysis.bias_for_corner(ordered, 100.0) == pytest.approx(2e-9)
        assert analysis.bias_for_corner(ordered, 70.0) == pytest.approx(1e-9 * 2 ** (math.log(1.4) / math.log(2)))


def test_bias_for_corner_at_and_past_the_range():
    points = [(1e-9, 50.0), (2e-9, 100.0)]
    assert analysis.bias_for_corner(points, 100.0) == pytest.approx(2e-9)
    assert analysis.bias_for_corner(points, 50.0) == pytest.approx(1e-9)
    for target in (100.01, 49.99):
        with pytest.raises(analysis.AnalysisError, match="outside"):
            analysis.bias_for_corner(points, target)


def test_bias_for_corner_with_repeated_bias_fails():
    with pytest.raises(analysis.AnalysisError):
        analysis.bias_for_corner([(1e-9, 50.0), (1e-9, 60.0)], 55.0)


def test_harmonic_distortion_of_a_known_signal():
    periods, per_period = 8, 400
    phase = 2 * math.pi * np.arange(periods * per_period) / per_period
    signal = 10 + 5 * np.sin(phase) + 0.15 * np.sin(2 * phase) + 0.2 * np.cos(3 * phase)
    thd, mean, amplitude = fourier.harmonic_distortion(signal, periods)
    assert thd == pytest.approx(0.05, rel=1e-6)
    assert mean == pytest.approx(10)
    assert amplitude == pytest.approx(5)


def test_harmonic_distortion_with_too_few_samples_fails():
    with pytest.raises(fourier.DistortionError):
        fourier.harmonic_distortion(np.ones(10), 8)


def test_eq15_is_linear_at_unit_slope_factor():
    thd, mean = eq15.distortion(1.0, 1 / (2 * math.pi * 100), 100.0)
    assert thd < 1e-5
    assert mean == pytest.approx(1.0, abs=1e-6)


def test_eq15_distorts_and_lifts_the_mean_above_unit_slope_factor():
    thd, mean = eq15.distortion(1.4, 1 / (2 * math.pi * 100), 100.0)
    assert 0.01 < thd < 0.1
    assert mean > 1.0
